//! The Qcrit search: one deck per storage node and stored value, bisected in ngspice, judged
//! here from the runs that the deck prints, and collected into the model file.

pub mod deck;
pub mod pulse;
pub mod record;
pub mod replay;
pub mod scan;
pub mod table;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::discover::{Discovery, SensitisingState, StorageNode};
use crate::{fail, Result};
use deck::{Mode, Models};
use record::{bracket, Output};

/// Operating point of one table column: process section, temperature and supply.
#[derive(Debug, Clone, PartialEq)]
pub struct Condition {
    pub corner: String,
    pub temperature: f64,
    pub vdd: f64,
}

impl Condition {
    /// Reads `mos_tt,27,1.2`.
    pub fn parse(text: &str) -> Result<Condition> {
        let parts: Vec<&str> = text.split(',').map(str::trim).collect();
        let [corner, temperature, vdd] = parts.as_slice() else {
            fail!("condition '{text}' is not PROCESS,TEMPERATURE,VDD")
        };
        let temperature: f64 = temperature.parse().map_err(|_| crate::Error(format!("temperature '{temperature}' in '{text}'")))?;
        let vdd: f64 = vdd.parse().map_err(|_| crate::Error(format!("supply '{vdd}' in '{text}'")))?;
        if vdd.is_nan() || vdd <= 0.0 {
            fail!("supply {vdd} V in '{text}' is not positive");
        }
        Ok(Condition { corner: corner.to_string(), temperature, vdd })
    }
}

/// Search and window settings. Times in seconds, load in farads, charges in fC.
#[derive(Debug, Clone, PartialEq)]
pub struct Settings {
    pub tau_rise: f64,
    pub tau_fall: f64,
    pub load: f64,
    pub step_cap: f64,
    pub step: f64,
    pub upper: f64,
    pub doublings: u32,
    pub settling: f64,
    pub check: f64,
    pub pre_stop: f64,
    pub options: String,
}

/// The option line of every Qcrit and replay deck, so that the threshold does not move with
/// step placement (review finding DR2).
pub const OPTIONS: &str = "reltol=1e-4 chgtol=1e-16 method=gear";

impl Default for Settings {
    fn default() -> Self {
        Settings {
            tau_rise: 10e-12,
            tau_fall: 100e-12,
            load: 10e-15,
            step_cap: 5e-12,
            step: 0.1,
            upper: 100.0,
            doublings: 3,
            settling: 1.5e-9,
            check: 0.3e-9,
            pre_stop: 2e-9,
            options: OPTIONS.to_string(),
        }
    }
}

/// Checks a strike and load given in the table's units: time constants in ps, load in fF.
pub fn check_strike(tau_rise_ps: f64, tau_fall_ps: f64, load_ff: f64) -> std::result::Result<(), String> {
    if !(tau_rise_ps > 0.0 && tau_fall_ps > tau_rise_ps && tau_fall_ps.is_finite()) {
        return Err(format!(
            "time constants {tau_rise_ps} and {tau_fall_ps} ps: the rise must be positive and shorter than the fall"
        ));
    }
    if !(load_ff > 0.0 && load_ff.is_finite()) {
        return Err(format!("load {load_ff} fF is not a positive figure"));
    }
    Ok(())
}

impl Settings {
    /// The default settings with the strike and load given in ps and fF.
    pub fn with_strike(tau_rise_ps: f64, tau_fall_ps: f64, load_ff: f64) -> Result<Settings> {
        check_strike(tau_rise_ps, tau_fall_ps, load_ff).map_err(crate::Error)?;
        Ok(Settings {
            tau_rise: tau_rise_ps * 1e-12,
            tau_fall: tau_fall_ps * 1e-12,
            load: load_ff * 1e-15,
            ..Settings::default()
        })
    }

    /// The top of the search bracket after every doubling.
    pub fn ceiling(&self) -> f64 {
        self.upper * f64::from(1u32 << self.doublings)
    }

    /// The replay bound: twice the final charge step.
    pub fn bound(&self) -> f64 {
        2.0 * self.step
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum History {
    First,
}

impl History {
    pub fn name(&self) -> &'static str {
        match self {
            History::First => "first",
        }
    }

    pub fn parse(text: &str) -> Result<History> {
        match text {
            "first" => Ok(History::First),
            _ => fail!("history '{text}' is not built; the built history is 'first'"),
        }
    }
}

/// What a row strikes: a discovered storage node, or a net that the storage scan found to
/// upset the output while recovering itself.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Storage,
    Upset,
}

impl Kind {
    pub fn name(&self) -> &'static str {
        match self {
            Kind::Storage => "storage",
            Kind::Upset => "upset",
        }
    }
}

/// The struck net of a row, its state, and the loop on which a flip is judged.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Target {
    pub kind: Kind,
    pub net: String,
    /// Level of the struck net before the strike.
    pub level: u8,
    pub pins: BTreeMap<String, u8>,
    /// Level of every storage node, which the deck seeds.
    pub holds: BTreeMap<String, u8>,
    /// Loop node whose crossing, with its partner's, makes a flip.
    pub watch: String,
    pub partner: String,
    /// Predicted level of the data output.
    pub output: u8,
}

impl Target {
    pub fn storage(node: &StorageNode, state: &SensitisingState) -> Target {
        Target {
            kind: Kind::Storage,
            net: node.node.clone(),
            level: state.stored,
            pins: state.pins.clone(),
            holds: state.seeds.clone(),
            watch: node.node.clone(),
            partner: node.partner.clone(),
            output: state.output,
        }
    }

    pub fn watch_level(&self) -> u8 {
        self.holds.get(&self.watch).copied().unwrap_or(self.level)
    }
}

/// One row to measure.
#[derive(Debug, Clone)]
pub struct Row<'a> {
    pub found: &'a Discovery,
    pub target: Target,
    pub history: History,
    pub condition: Condition,
}

impl Row<'_> {
    pub fn label(&self) -> String {
        let t = &self.target;
        let mut label = format!("{} {} {}={}", self.found.cell, t.kind.name(), t.net, t.level);
        if t.kind == Kind::Upset {
            label.push_str(&format!(" [{}] [{}]", table::pins_text(&t.pins), table::pins_text(&t.holds)));
        }
        format!(
            "{label} {} {} {}C {}V",
            self.history.name(),
            self.condition.corner,
            self.condition.temperature,
            self.condition.vdd
        )
    }
}

/// The targets of one cell: every sensitised storage node and state, then the upsetting nets.
pub fn targets(found: &Discovery, upsets: &[Target]) -> Vec<Target> {
    let mut out: Vec<Target> = found
        .storage
        .iter()
        .flat_map(|node| node.states.iter().map(move |state| Target::storage(node, state)))
        .collect();
    out.extend(upsets.iter().cloned());
    out
}

/// Every row of the cells under the conditions, in a fixed order. `upsets` holds, per cell and
/// condition index, the upsetting nets that the scan found there.
pub fn rows<'a>(
    found: &'a [Discovery],
    conditions: &[Condition],
    histories: &[History],
    upsets: &BTreeMap<(String, usize), Vec<Target>>,
) -> Vec<Row<'a>> {
    let mut out = Vec::new();
    for (c, condition) in conditions.iter().enumerate() {
        for f in found {
            let extra = upsets.get(&(f.cell.clone(), c)).map(Vec::as_slice).unwrap_or(&[]);
            for target in targets(f, extra) {
                for &history in histories {
                    out.push(Row { found: f, target: target.clone(), history, condition: condition.clone() });
                }
            }
        }
    }
    out
}

pub fn search_deck(decks: &Path, row: &Row, settings: &Settings, kit_corner_lib: &Path, netlist: &Path) -> Result<String> {
    deck::qcrit_deck(
        decks,
        row.found,
        &row.target,
        &row.condition,
        settings,
        &Models::Kit { corner_lib: kit_corner_lib.to_path_buf() },
        netlist,
        &Mode::Search,
    )
}

/// Checks that hold for every run of a deck: the history settled in time, the node stored the
/// predicted level before each strike, and each strike delivered its charge within 1 %.
pub fn check_runs(row: &Row, settings: &Settings, out: &Output) -> std::result::Result<(), String> {
    let vdd = row.condition.vdd;
    let rail = if row.target.watch_level() == 1 { vdd } else { 0.0 };
    let (Some(settled), Some(strike), Some(level)) = (out.settled, out.strike, out.stored) else {
        return Err("the deck printed no settling record".into());
    };
    if strike > settings.pre_stop {
        return Err(format!(
            "the history settled at {:.3} ns, too late for a strike 200 ps later within its {:.1} ns",
            settled * 1e9,
            settings.pre_stop * 1e9
        ));
    }
    if (level - rail).abs() > 0.01 * vdd {
        return Err(format!("{} stores {level:.4} V, not within 1 % of the predicted {rail} V", row.target.watch));
    }
    for run in &out.runs {
        if (run.before - rail).abs() > 0.01 * vdd {
            return Err(format!(
                "at {} fC {} sat at {:.4} V before the strike, not at {rail} V",
                run.charge, row.target.watch, run.before
            ));
        }
        let error = (run.delivered - run.charge).abs();
        if run.charge == 0.0 {
            if error > 1e-6 {
                return Err(format!("the unstruck run delivered {:.3e} fC", run.delivered));
            }
        } else if error > 0.01 * run.charge {
            return Err(format!(
                "at {} fC the strike delivered {:.4} fC, {:.2} % off",
                run.charge,
                run.delivered,
                100.0 * error / run.charge
            ));
        }
    }
    Ok(())
}

/// Judges a search deck's output: the table value, or the reason that the row failed.
pub fn judge_search(row: &Row, settings: &Settings, stdout: &str) -> std::result::Result<record::Bracket, String> {
    let out = record::parse(stdout).map_err(|e| e.0)?;
    check_runs(row, settings, &out)?;
    if let Some(reason) = &out.stop {
        if reason != "no-flip" && reason != "flips-unstruck" {
            return Err(format!("the deck stopped for '{reason}'"));
        }
    }
    bracket(&out.runs, settings.step, settings.ceiling())
}

/// Locations of the project's inputs and outputs.
#[derive(Debug, Clone)]
pub struct Layout {
    pub decks: PathBuf,
    pub build: PathBuf,
}

impl Layout {
    pub fn netlist(&self, cell: &str) -> PathBuf {
        self.build.join("netlist").join(format!("{cell}.sp"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::discover::discover;
    use crate::netlist::spice::read_cell;
    use record::Run;

    fn latch() -> Discovery {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(Path::new(&root), "ihp-sg13g2").unwrap();
        discover(&read_cell(&kit.stdcell_spice(), "sg13g2_dlhrq_1").unwrap()).unwrap()
    }

    fn output(delivered: f64, before: f64, strike: f64) -> Output {
        Output {
            settled: Some(strike - 200e-12),
            strike: Some(strike),
            stored: Some(1.2),
            runs: vec![
                Run { charge: 0.0, delivered: 0.0, before: 1.2, flipped: false, held: true },
                Run { charge: 100.0, delivered, before, flipped: true, held: false },
            ],
            stop: None,
            ended: true,
        }
    }

    #[test]
    fn delivered_charge_just_inside_and_past_one_percent() {
        let found = latch();
        let node = found.storage.iter().find(|s| s.node == "qint").unwrap();
        let row = Row { found: &found, target: Target::storage(node, &node.states[0]), history: History::First, condition: Condition::parse("mos_tt,27,1.2").unwrap() };
        assert_eq!(row.target.level, 1);
        let s = Settings::default();
        assert!(check_runs(&row, &s, &output(100.99, 1.2, 200e-12)).is_ok());
        assert!(check_runs(&row, &s, &output(99.01, 1.2, 200e-12)).is_ok());
        assert!(check_runs(&row, &s, &output(101.01, 1.2, 200e-12)).unwrap_err().contains("off"));
        assert!(check_runs(&row, &s, &output(98.99, 1.2, 200e-12)).unwrap_err().contains("off"));
    }

    #[test]
    fn wrong_stored_level_or_late_settling_fails() {
        let found = latch();
        let node = found.storage.iter().find(|s| s.node == "qint").unwrap();
        let row = Row { found: &found, target: Target::storage(node, &node.states[0]), history: History::First, condition: Condition::parse("mos_tt,27,1.2").unwrap() };
        let s = Settings::default();
        assert!(check_runs(&row, &s, &output(100.0, 1.189, 200e-12)).is_ok());
        assert!(check_runs(&row, &s, &output(100.0, 1.187, 200e-12)).unwrap_err().contains("before the strike"));
        assert!(check_runs(&row, &s, &output(100.0, 1.2, 2.001e-9)).unwrap_err().contains("settled"));
        let mut unsettled = output(100.0, 1.2, 200e-12);
        unsettled.settled = None;
        assert!(check_runs(&row, &s, &unsettled).is_err());
    }

    #[test]
    fn conditions_parse_or_fail() {
        assert_eq!(Condition::parse("mos_ss, 125, 1.08").unwrap(), Condition { corner: "mos_ss".into(), temperature: 125.0, vdd: 1.08 });
        assert!(Condition::parse("mos_tt,27").is_err());
        assert!(Condition::parse("mos_tt,hot,1.2").is_err());
        assert!(Condition::parse("mos_tt,27,0").is_err());
    }

    #[test]
    fn strike_out_of_range_fails() {
        assert!(Settings::with_strike(10.0, 10.000001, 10.0).is_ok());
        assert!(Settings::with_strike(10.0, 10.0, 10.0).is_err());
        assert!(Settings::with_strike(100.0, 10.0, 10.0).is_err());
        assert!(Settings::with_strike(0.0, 100.0, 10.0).is_err());
        assert!(Settings::with_strike(10.0, f64::INFINITY, 10.0).is_err());
        assert!(Settings::with_strike(10.0, 100.0, 0.0).is_err());
        assert!(Settings::with_strike(10.0, 100.0, f64::NAN).is_err());
        assert!(Settings::with_strike(f64::NAN, 100.0, 10.0).is_err());
    }

    #[test]
    fn bound_and_ceiling_follow_the_settings() {
        let s = Settings::default();
        assert_eq!(s.bound(), 0.2);
        assert_eq!(s.ceiling(), 800.0);
    }
}
