//! Studies over the discovered cells and the Qcrit table.

pub mod findings;
pub mod loadclaim;
