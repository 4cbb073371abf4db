//! The characterised model of one cell at one corner, as the writer turns it into a Liberty
//! cell group. Values are in SI units; the writer converts them to the header's units.

use serde::{Deserialize, Serialize};

use crate::discover::function::Group;
use crate::timing::Table;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    pub cell: String,
    /// Liberty corner name (`tt`).
    pub corner: String,
    /// Square metres, from the kit's LEF.
    pub area: f64,
    pub group: Option<Group>,
    /// Leakage power per state in watts; `when` is None for the cell's average.
    pub leakage: Vec<Leakage>,
    pub pins: Vec<PinModel>,
    /// Grid points added to the shipped grids, and why, for the run's report.
    pub added_points: Vec<String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Leakage {
    pub when: Option<String>,
    pub watts: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PinModel {
    pub name: String,
    /// `input` or `output`.
    pub direction: String,
    pub function: Option<String>,
    pub clock: bool,
    pub nextstate_type: Option<String>,
    /// Charge over swing in farads, rising and falling; `capacitance` is their mean.
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub min_capacitance: Option<f64>,
    pub timing: Vec<TimingModel>,
    pub internal_power: Vec<PowerModel>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TimingModel {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    /// `cell_rise`, `rise_transition`, `cell_fall`, `fall_transition`, `rise_constraint` or
    /// `fall_constraint`, each with its table in seconds.
    pub tables: Vec<NamedTable>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NamedTable {
    pub kind: String,
    /// Liberty names of the axes, as in a template (`input_net_transition`,
    /// `total_output_net_capacitance`, `constrained_pin_transition`, `related_pin_transition`).
    pub variable_1: String,
    pub variable_2: Option<String>,
    pub table: Table,
}

/// Energy of one `internal_power` group in joules, `rise_power` and `fall_power`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PowerModel {
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub tables: Vec<NamedTable>,
}
