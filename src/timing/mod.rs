//! Liberty characterisation: deck templates and measurements for delay, slew, constraints, pin
//! capacitance, leakage and energy. Every value is held in SI units (seconds, farads, joules,
//! watts) until the writer converts it to the header's units.

pub mod axes;
pub mod characterise;
pub mod constraint;
pub mod deck;
pub mod delay;
pub mod grid;
pub mod power;
pub mod race;
pub mod search;
pub mod record;
pub mod stimulus;
pub mod table;
pub mod unseen;

pub use delay::{delay_tables, measure_arc, DelayMeasurement};
pub use power::{input_power, leakage, pin_capacitance};
pub use table::Table;

use std::path::Path;

use crate::discover::Discovery;
use crate::liberty::Header;
use crate::qcrit::deck::Models;
use crate::qcrit::Condition;
use crate::{fail, Result};

/// What every characterisation deck of one cell at one corner needs.
#[derive(Debug, Clone, Copy)]
pub struct Bench<'a> {
    /// The project's `decks/` folder.
    pub decks: &'a Path,
    pub found: &'a Discovery,
    /// The cell's SPICE subcircuit, `build/netlist/CELL.sp` or signoff's netlist.
    pub netlist: &'a Path,
    pub models: &'a Models,
    pub electrical: &'a Electrical,
}

/// Direction of a pin's transition.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// The electrical side of one Liberty corner: the process section of the corner library, the
/// supply and temperature of the shipped header, and its thresholds as shares of the supply.
#[derive(Debug, Clone, PartialEq)]
pub struct Electrical {
    /// Liberty corner name (`tt`).
    pub name: String,
    /// Section of the corner library (`mos_tt`).
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub thresholds: Thresholds,
}

impl Electrical {
    /// A Liberty corner's section of the corner library (`mos_` and its name), with the supply,
    /// temperature and thresholds of its shipped header.
    pub fn of(corner: &str, header: &Header) -> Result<Electrical> {
        let vdd = header.nom_voltage;
        if !(vdd > 0.0 && vdd.is_finite()) {
            fail!("header {}: nom_voltage is {vdd}", header.name)
        }
        Ok(Electrical {
            name: corner.to_string(),
            process: format!("mos_{corner}"),
            vdd,
            temperature: header.nom_temperature,
            thresholds: Thresholds::of(header)?,
        })
    }

    /// The model section, temperature and supply as the Qcrit decks take them.
    pub fn condition(&self) -> Condition {
        Condition { corner: self.process.clone(), temperature: self.temperature, vdd: self.vdd }
    }
}

/// Delay and slew thresholds as shares of the supply, rising and falling.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn of(header: &Header) -> Result<Thresholds> {
        let share = |name: &str, pct: f64| -> Result<f64> {
            if !(pct > 0.0 && pct < 100.0) {
                fail!("header {}: {name} is {pct} %, outside 0 to 100", header.name)
            }
            Ok(pct / 100.0)
        };
        let t = Thresholds {
            input_rise: share("input_threshold_pct_rise", header.input_threshold_pct_rise)?,
            input_fall: share("input_threshold_pct_fall", header.input_threshold_pct_fall)?,
            output_rise: share("output_threshold_pct_rise", header.output_threshold_pct_rise)?,
            output_fall: share("output_threshold_pct_fall", header.output_threshold_pct_fall)?,
            slew_lower_rise: share("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise)?,
            slew_upper_rise: share("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise)?,
            slew_lower_fall: share("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall)?,
            slew_upper_fall: share("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall)?,
            slew_derate: header.slew_derate_from_library,
        };
        if t.slew_upper_rise <= t.slew_lower_rise || t.slew_upper_fall <= t.slew_lower_fall {
            fail!("header {}: an upper slew threshold is not above the lower one", header.name)
        }
        if !(t.slew_derate > 0.0 && t.slew_derate <= 1.0) {
            fail!("header {}: slew_derate_from_library is {}", header.name, t.slew_derate)
        }
        Ok(t)
    }

    /// Time of a straight ramp from rail to rail whose table slew is `slew`. The table slew is
    /// the time between the slew thresholds, times the derate.
    pub fn full_ramp(&self, slew: f64, rising: bool) -> f64 {
        let span = if rising { self.slew_upper_rise - self.slew_lower_rise } else { self.slew_upper_fall - self.slew_lower_fall };
        slew / self.slew_derate / span
    }
}

/// A straight ramp on a pin, as PWL points: level `from` until `start`, then a ramp to `to`
/// whose table slew is `slew`.
pub fn ramp(thresholds: &Thresholds, start: f64, slew: f64, from: f64, to: f64) -> Vec<(f64, f64)> {
    let rising = to > from;
    vec![(start, from), (start + thresholds.full_ramp(slew, rising), to)]
}

/// The instant at which a ramp that starts at `start` crosses its input delay threshold.
pub fn ramp_threshold_time(thresholds: &Thresholds, start: f64, slew: f64, rising: bool) -> f64 {
    let share = if rising { thresholds.input_rise } else { 1.0 - thresholds.input_fall };
    start + share * thresholds.full_ramp(slew, rising)
}

/// The shipped tt header's thresholds, for unit tests.
#[cfg(test)]
pub(crate) fn shipped_thresholds() -> Thresholds {
    Thresholds {
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        slew_lower_rise: 0.2,
        slew_upper_rise: 0.8,
        slew_lower_fall: 0.2,
        slew_upper_fall: 0.8,
        slew_derate: 1.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn shipped() -> Thresholds {
        shipped_thresholds()
    }

    #[test]
    fn a_ramp_of_the_table_slew_spans_it_between_the_slew_thresholds() {
        // 60 ps between 20 and 80 % is 100 ps from rail to rail
        let t = shipped();
        let points = ramp(&t, 1e-9, 60e-12, 0.0, 1.2);
        assert_eq!(points[0], (1e-9, 0.0));
        assert!((points[1].0 - 1.1e-9).abs() < 1e-18);
        assert!((ramp_threshold_time(&t, 1e-9, 60e-12, true) - 1.05e-9).abs() < 1e-18);
    }

    #[test]
    fn a_derated_slew_stretches_the_ramp() {
        let t = Thresholds { slew_derate: 0.5, ..shipped() };
        assert!((t.full_ramp(60e-12, false) - 200e-12).abs() < 1e-18);
    }
}
