//! The characterised model of one cell at one corner, as the writer turns it into a Liberty
//! cell group. Values are in SI units; the writer converts them to the header's units.

use serde::{Deserialize, Serialize};

use crate::discover::function::{Group, Statetable};
use crate::timing::Table;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    pub cell: String,
    /// Liberty corner name (`tt`).
    pub corner: String,
    /// Square metres, from the kit's LEF.
    pub area: f64,
    pub group: Option<Group>,
    /// `clock_gating_integrated_cell` of a clock gate (`latch_posedge_precontrol`).
    #[serde(default)]
    pub clock_gating_integrated_cell: Option<String>,
    /// A clock gate's statetable, which stands in place of the `ff` or `latch` group.
    #[serde(default)]
    pub statetable: Option<Statetable>,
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
    /// `input`, `output`, or `internal` for the storage node of a statetable.
    pub direction: String,
    pub function: Option<String>,
    /// A clock gate's output function, which may name its internal pin.
    #[serde(default)]
    pub state_function: Option<String>,
    /// The statetable node of an internal pin.
    #[serde(default)]
    pub internal_node: Option<String>,
    pub clock: bool,
    #[serde(default)]
    pub clock_gate_clock_pin: bool,
    #[serde(default)]
    pub clock_gate_enable_pin: bool,
    #[serde(default)]
    pub clock_gate_test_pin: bool,
    #[serde(default)]
    pub clock_gate_out_pin: bool,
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

impl PinModel {
    /// A pin with no attribute, value or arc but its name and direction.
    pub fn bare(name: &str, direction: &str) -> PinModel {
        PinModel {
            name: name.to_string(),
            direction: direction.to_string(),
            function: None,
            state_function: None,
            internal_node: None,
            clock: false,
            clock_gate_clock_pin: false,
            clock_gate_enable_pin: false,
            clock_gate_test_pin: false,
            clock_gate_out_pin: false,
            nextstate_type: None,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
            min_capacitance: None,
            timing: Vec::new(),
            internal_power: Vec::new(),
        }
    }

    /// The clock gate attributes by their Liberty names.
    pub fn clock_gate_flags(&self) -> [(&'static str, bool); 4] {
        [
            ("clock_gate_clock_pin", self.clock_gate_clock_pin),
            ("clock_gate_enable_pin", self.clock_gate_enable_pin),
            ("clock_gate_test_pin", self.clock_gate_test_pin),
            ("clock_gate_out_pin", self.clock_gate_out_pin),
        ]
    }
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
