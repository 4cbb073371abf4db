pub mod error;
pub mod files;
pub mod kit;
pub mod netlist;
pub mod sim;
pub mod discover;
pub mod qcrit;
pub mod liberty;
pub mod study;
pub mod timing;
pub mod bench;

pub use error::{Error, Result};
