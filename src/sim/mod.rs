//! Running ngspice decks, with results cached under a key of everything that a run reads.

pub mod cache;
pub mod cpu;
pub mod pool;
pub mod template;

pub use pool::{Job, Outcome, Pool};
