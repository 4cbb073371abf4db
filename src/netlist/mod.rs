//! Transistor-level subcircuits read from the kit's SPICE and CDL netlists.

pub mod cdl;
pub mod spice;

use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Channel {
    N,
    P,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub channel: Channel,
    /// Instance parameters in file order, as written (`w`, `l`, `ng`, `m`, ...).
    pub params: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Transistor>,
    /// The subcircuit's lines from `.subckt` to `.ends`, unchanged.
    pub text: String,
    /// Line number of the `.subckt` line in its file, counted from 1.
    pub line: usize,
}
