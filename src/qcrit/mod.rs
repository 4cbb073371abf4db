//! The Qcrit search: one deck per storage node and stored value, bisected in ngspice, judged
//! here from the runs that the deck prints, and collected into the model file.

pub mod deck;
pub mod history;
pub mod pulse;
pub mod record;
pub mod replay;
pub mod scan;
pub mod state;
pub mod table;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::discover::{Discovery, SensitisingState, StorageNode};
use crate::{fail, Result};
use deck::{Mode, Models};
pub use history::History;
use history::{Clocking, Timing};
use record::{bracket, Output, Trace, Window};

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

/// A condition and the histories run there, read from `mos_tt,27,1.2:first,dss-50`. Without
/// the list the condition takes `default`.
pub fn parse_sample(text: &str, default: &[History]) -> Result<(Condition, Vec<History>)> {
    let (condition, histories) = match text.split_once(':') {
        Some((c, h)) => (c, h.split(',').map(|h| History::parse(h.trim())).collect::<Result<Vec<_>>>()?),
        None => (text, default.to_vec()),
    };
    if histories.is_empty() {
        fail!("'{text}' names no history");
    }
    Ok((Condition::parse(condition)?, histories))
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
    /// Narrow start of a later history: the share of the first history's value below it, the
    /// charge above it, and the moves out that each end may make.
    pub narrow_below: f64,
    pub narrow_above: f64,
    pub narrow_moves: u32,
    pub settling: f64,
    pub check: f64,
    pub pre_stop: f64,
    /// Added to the measured clock-to-Q delay for the settling window.
    pub margin: f64,
    pub options: String,
    pub clocking: Clocking,
}

/// Delay from the settling of every net to the strike, and from the end of the check window
/// to the next pin edge.
pub const STRIKE_DELAY: f64 = 200e-12;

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
            narrow_below: 0.1,
            narrow_above: 0.2,
            narrow_moves: 3,
            settling: 1.5e-9,
            check: 0.3e-9,
            pre_stop: 2e-9,
            margin: 0.5e-9,
            options: OPTIONS.to_string(),
            clocking: Clocking::default(),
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

/// What a row strikes: a discovered storage node, a net that the storage scan found to upset
/// the output while recovering itself, or one whose strike takes a clock gate's output across
/// mid-rail for a moment.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Storage,
    Upset,
    Glitch,
}

impl Kind {
    pub fn name(&self) -> &'static str {
        match self {
            Kind::Storage => "storage",
            Kind::Upset => "upset",
            Kind::Glitch => "glitch",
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
    /// The storage levels of the opposite state, from which a clocked history writes this one.
    pub write: Option<Write>,
}

/// Storage levels of the state before a write.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Write {
    pub holds: BTreeMap<String, u8>,
}

impl Target {
    pub fn storage(node: &StorageNode, state: &SensitisingState) -> Target {
        let write = node
            .states
            .iter()
            .find(|s| s.stored != state.stored)
            .map(|s| Write { holds: s.seeds.clone() });
        Target {
            kind: Kind::Storage,
            net: node.node.clone(),
            level: state.stored,
            pins: state.pins.clone(),
            holds: state.seeds.clone(),
            watch: node.node.clone(),
            partner: node.partner.clone(),
            output: state.output,
            write,
        }
    }

    pub fn watch_level(&self) -> u8 {
        match self.kind {
            Kind::Glitch => self.output,
            _ => self.holds.get(&self.watch).copied().unwrap_or(self.level),
        }
    }
}

/// One row to measure: a target under one history and condition.
#[derive(Debug, Clone)]
pub struct Row<'a> {
    pub found: &'a Discovery,
    pub target: Target,
    pub history: History,
    pub condition: Condition,
}

impl Row<'_> {
    pub fn label(&self) -> String {
        format!("{} {} {}", target_label(self.found, &self.target), self.history.name(), condition_label(&self.condition))
    }
}

fn condition_label(c: &Condition) -> String {
    format!("{} {}C {}V", c.corner, c.temperature, c.vdd)
}

fn target_label(found: &Discovery, t: &Target) -> String {
    let mut label = format!("{} {} {}={}", found.cell, t.kind.name(), t.net, t.level);
    if t.kind != Kind::Storage {
        label.push_str(&format!(" [{}] [{}]", table::pins_text(&t.pins), table::pins_text(&t.holds)));
    }
    label
}

/// The rows of one deck: every history of one target under one condition.
#[derive(Debug, Clone)]
pub struct Group<'a> {
    pub found: &'a Discovery,
    pub target: Target,
    pub condition: Condition,
    pub histories: Vec<History>,
}

impl<'a> Group<'a> {
    pub fn label(&self) -> String {
        format!("{} {}", target_label(self.found, &self.target), condition_label(&self.condition))
    }

    pub fn rows(&self) -> Vec<Row<'a>> {
        self.histories
            .iter()
            .map(|&history| Row { found: self.found, target: self.target.clone(), history, condition: self.condition.clone() })
            .collect()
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

/// Every deck of the cells, one per target and condition, in a fixed order. `samples` holds
/// each condition with its histories, and `upsets`, per cell and sample index, the upsetting
/// and glitching nets that the scan found there. Their rows take the first history alone,
/// since no write leads into the state where the scan found them.
pub fn groups<'a>(
    found: &'a [Discovery],
    samples: &[(Condition, Vec<History>)],
    upsets: &BTreeMap<(String, usize), Vec<Target>>,
) -> Vec<Group<'a>> {
    let mut out = Vec::new();
    for (c, (condition, histories)) in samples.iter().enumerate() {
        for f in found {
            let extra = upsets.get(&(f.cell.clone(), c)).map(Vec::as_slice).unwrap_or(&[]);
            for target in targets(f, extra) {
                let histories: Vec<History> = match target.kind {
                    Kind::Storage => histories.clone(),
                    Kind::Upset | Kind::Glitch => histories.iter().copied().filter(|h| *h == History::First).collect(),
                };
                if !histories.is_empty() {
                    out.push(Group { found: f, target, condition: condition.clone(), histories });
                }
            }
        }
    }
    out
}

pub fn search_deck(decks: &Path, group: &Group, settings: &Settings, kit_corner_lib: &Path, netlist: &Path) -> Result<String> {
    let histories: Vec<(History, Option<usize>)> = group.histories.iter().map(|&h| (h, None)).collect();
    deck::qcrit_deck(
        decks,
        group.found,
        &group.target,
        &group.condition,
        settings,
        &Models::Kit { corner_lib: kit_corner_lib.to_path_buf() },
        netlist,
        &histories,
        &Mode::Search,
    )
}

fn close(a: f64, b: f64) -> bool {
    // the deck prints six significant figures
    (a - b).abs() <= 1e-5 * a.abs().max(b.abs()) + 1e-15
}

/// Checks the settling window that the deck measured against the rule, from the clock-to-Q
/// delays of its writes.
pub fn check_window(found: &Discovery, settings: &Settings, out: &Output) -> std::result::Result<Window, String> {
    let Some(window) = out.window else { return Err("the deck printed no settling window".into()) };
    let expected = deck::clock_writes(found).len();
    if out.writes.len() != expected {
        return Err(format!("the deck printed {} clock-to-Q writes where {expected} were planned", out.writes.len()));
    }
    let mut clock_to_q: f64 = 0.0;
    for &(level, delay) in &out.writes {
        if !(delay > 0.0 && delay < settings.clocking.write_open) {
            return Err(format!("the write of {level} took {:.4} ns from the clock edge to the output", delay * 1e9));
        }
        clock_to_q = clock_to_q.max(delay);
    }
    let settling = history::settling(settings, clock_to_q);
    if !close(window.clock_to_q, clock_to_q) || !close(window.settling, settling) || !close(window.window, settling + settings.check) {
        return Err(format!(
            "the deck's window {:.4} ns differs from the rule's {:.4} ns",
            window.window * 1e9,
            (settling + settings.check) * 1e9
        ));
    }
    Ok(window)
}

/// Checks that hold for every run of one history: the history settled in time, the node
/// stored the predicted level before each strike (and the opposite one before the write of
/// the second history), and each strike delivered its charge within 1 %. Gives the steady
/// data periods of a running clock, from the samples or, with `fixed`, as given.
pub fn check_trace(
    row: &Row,
    settings: &Settings,
    window: &Window,
    trace: &Trace,
    fixed: Option<usize>,
) -> std::result::Result<Option<usize>, String> {
    let vdd = row.condition.vdd;
    let watched = row.target.watch_level();
    let rail = if watched == 1 { vdd } else { 0.0 };
    let opposite = vdd - rail;
    let stimulus = history::stimulus(row.found, &row.target, row.history, settings, vdd)?;
    let clocking = &settings.clocking;

    let periods = match (&stimulus.timing, fixed) {
        (Timing::Running { .. }, Some(n)) => Some(n),
        (Timing::Running { .. }, None) => Some(history::steady_period(&trace.samples, clocking.tolerance, clocking.limit)?),
        _ => None,
    };
    let Some(settle) = &trace.settle else {
        return Err(match &trace.stop {
            Some(reason) => format!("the deck stopped for '{reason}' before the strike was placed"),
            None => "the deck printed no settling record".into(),
        });
    };
    match stimulus.timing {
        Timing::Dc { stop: limit } | Timing::Write { span_end: limit, .. } => {
            if settle.strike > limit + 1e-15 {
                return Err(format!(
                    "the history settled at {:.3} ns, too late for a strike 200 ps later within its {:.1} ns",
                    settle.settled * 1e9,
                    limit * 1e9
                ));
            }
        }
        Timing::Running { .. } => {
            let n = periods.expect("a running clock has a period count");
            if settle.periods != Some(n) {
                return Err(format!("the deck struck after {:?} steady data periods, the samples give {n}", settle.periods));
            }
            let next_edge = clocking.next_edge(n);
            if !settle.next_edge.is_some_and(|e| close(e, next_edge)) {
                return Err(format!("the deck's next pin edge {:?} is not the {next_edge:e} s of the stimulus", settle.next_edge));
            }
            if settle.strike < clocking.strike_cycle(n) {
                return Err(format!("the strike at {:e} s comes before its cycle", settle.strike));
            }
            history::fits(settle.strike, window.window, next_edge)?;
        }
    }
    if (settle.stored - rail).abs() > 0.01 * vdd {
        return Err(format!("{} stores {:.4} V, not within 1 % of the predicted {rail} V", row.target.watch, settle.stored));
    }
    let written_at = |written: Option<f64>, what: &str| -> std::result::Result<(), String> {
        match written {
            Some(w) if (w - opposite).abs() <= 0.01 * vdd => Ok(()),
            Some(w) => Err(format!(
                "{what}{} sat at {w:.4} V just before the write edge, not at the opposite rail {opposite} V",
                row.target.watch
            )),
            None => Err(format!("{what}the deck did not read {} before the write edge", row.target.watch)),
        }
    };
    let second = matches!(stimulus.timing, Timing::Write { .. });
    if second {
        written_at(settle.written, "")?;
    }
    for run in &trace.runs {
        if second {
            written_at(run.written, &format!("at {} fC ", run.charge))?;
        }
    }
    check_runs(row, &trace.runs)?;
    Ok(periods)
}

/// The level before each strike and the charge that each strike delivered.
fn check_runs(row: &Row, runs: &[record::Run]) -> std::result::Result<(), String> {
    let vdd = row.condition.vdd;
    let rail = if row.target.watch_level() == 1 { vdd } else { 0.0 };
    for run in runs {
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

/// A row's table value and steady data periods, or the reason that the row failed.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judged {
    pub bracket: record::Bracket,
    pub periods: Option<usize>,
}

/// Judges one row of a search deck's output.
pub fn judge_search(row: &Row, settings: &Settings, out: &Output) -> std::result::Result<Judged, String> {
    let window = check_window(row.found, settings, out)?;
    let trace = out.trace(&row.history.name())?;
    let periods = check_trace(row, settings, &window, trace, None)?;
    if let Some(reason) = &trace.stop {
        if reason != "no-flip" && reason != "flips-unstruck" {
            return Err(format!("the deck stopped for '{reason}'"));
        }
    }
    Ok(Judged { bracket: bracket(&trace.runs, settings.step, settings.ceiling())?, periods })
}

/// The clock-to-Q delay at the next launching edge, which must come after the check window
/// and within one data period of it.
fn check_launch(trace: &Trace, after: f64, data_period: f64) -> std::result::Result<f64, String> {
    let Some(launch) = trace.launch else { return Err("the deck printed no launching edge".into()) };
    if !(launch.clock >= after && launch.output > launch.clock && launch.output < after + data_period) {
        return Err(format!(
            "the launching edge at {:e} s and the output's crossing at {:e} s do not follow the window end at {after:e} s",
            launch.clock, launch.output
        ));
    }
    // the deck prints six figures, 10 ps near 1 us
    if (launch.output - launch.clock - launch.delay).abs() > 1e-5 * launch.output.abs() {
        return Err(format!("the launch delay {:e} s is not the difference of its edges", launch.delay));
    }
    Ok(launch.delay)
}

/// What a save deck gives for one row: the state just before the strike, the window, and the
/// clock-to-Q delay at the next launching edge for a running clock, with the bisection if it ran.
#[derive(Debug, Clone)]
pub struct Saved {
    pub state: state::SavedState,
    pub window: Window,
    pub periods: Option<usize>,
    pub delay: Option<f64>,
    pub judged: Option<Judged>,
}

/// Judges one row of a save deck.
pub fn judge_saved(row: &Row, settings: &Settings, out: &Output, search: bool) -> std::result::Result<Saved, String> {
    let window = check_window(row.found, settings, out)?;
    let trace = out.trace(&row.history.name())?;
    let (judged, periods) = if search {
        let judged = judge_search(row, settings, out)?;
        (Some(judged), judged.periods)
    } else {
        (None, check_trace(row, settings, &window, trace, None)?)
    };
    let settle = trace.settle.as_ref().ok_or("the deck printed no settling record")?;
    let stimulus = history::stimulus(row.found, &row.target, row.history, settings, row.condition.vdd)?;
    let delay = match stimulus.timing {
        Timing::Running { .. } => Some(check_launch(trace, settle.strike + window.window, settings.clocking.data_period())?),
        _ => None,
    };
    let label = format!("{}, {:.6e} F on {}", row.label(), settings.load, row.found.data_output);
    let time = trace.saved_at.ok_or("the deck printed no instant of its saved state")?;
    let state = state::SavedState { label, time, strike: settle.strike, load: settings.load, voltages: trace.state.clone() };
    let text = state.text();
    let state = state::SavedState::parse(&text, "the deck's state records", row.found).map_err(|e| e.0)?;
    Ok(Saved { state, window, periods, delay, judged })
}

/// Judges a restart deck: its bisection from the saved state and, for a running clock, the
/// clock-to-Q delay at the next launching edge.
pub fn judge_restart(row: &Row, settings: &Settings, stdout: &str) -> std::result::Result<(record::Bracket, Option<f64>), String> {
    let out = record::parse(stdout).map_err(|e| e.0)?;
    let window = out.window.ok_or("the deck printed no window")?;
    let trace = out.trace(&row.history.name())?;
    if let Some(reason) = &trace.stop {
        if reason != "no-flip" && reason != "flips-unstruck" {
            return Err(format!("the deck stopped for '{reason}'"));
        }
    }
    check_runs(row, &trace.runs)?;
    let delay = if matches!(row.history, History::Dss(_)) {
        Some(check_launch(trace, window.window, settings.clocking.data_period())?)
    } else {
        None
    };
    Ok((bracket(&trace.runs, settings.step, settings.ceiling())?, delay))
}

/// Judges every row of a search deck from its printed output.
pub fn judge_group(group: &Group, settings: &Settings, stdout: &str) -> Vec<std::result::Result<Judged, String>> {
    match record::parse(stdout) {
        Ok(out) => group.rows().iter().map(|row| judge_search(row, settings, &out)).collect(),
        Err(e) => group.rows().iter().map(|_| Err(e.0.clone())).collect(),
    }
}

/// Where each row's history put its strike, from a deck's printed output, for the table.
pub fn placements(group: &Group, stdout: &str) -> Vec<Option<table::Placement>> {
    let out = record::parse(stdout).ok();
    group
        .rows()
        .iter()
        .map(|row| {
            let trace = out.as_ref()?.trace(&row.history.name()).ok()?;
            let settle = trace.settle.as_ref()?;
            let left_out = trace.left_out.iter().map(|l| (l.net.clone(), l.voltage)).collect();
            Some(table::Placement { strike_ns: settle.strike * 1e9, left_out })
        })
        .collect()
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

    pub(super) fn latch() -> Discovery {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(Path::new(&root), "ihp-sg13g2").unwrap();
        discover(&read_cell(&kit.stdcell_spice(), "sg13g2_dlhrq_1").unwrap()).unwrap()
    }

    pub(super) fn trace(delivered: f64, before: f64, strike: f64) -> Trace {
        Trace {
            samples: Vec::new(),
            settle: Some(record::Settle {
                settled: strike - 200e-12,
                strike,
                stored: 1.2,
                span_end: 2e-9,
                written: None,
                periods: None,
                next_edge: None,
            }),
            runs: vec![
                Run { charge: 0.0, delivered: 0.0, before: 1.2, written: None, flipped: false, held: true },
                Run { charge: 100.0, delivered, before, written: None, flipped: true, held: false },
            ],
            ..Default::default()
        }
    }

    pub(super) fn window() -> Window {
        Window { clock_to_q: 0.2e-9, settling: 1.5e-9, window: 1.8e-9 }
    }

    pub(super) fn qint_row(found: &Discovery, history: History) -> Row<'_> {
        let node = found.storage.iter().find(|s| s.node == "qint").unwrap();
        Row { found, target: Target::storage(node, &node.states[0]), history, condition: Condition::parse("mos_tt,27,1.2").unwrap() }
    }

    #[test]
    fn delivered_charge_just_inside_and_past_one_percent() {
        let found = latch();
        let row = qint_row(&found, History::First);
        assert_eq!(row.target.level, 1);
        let s = Settings::default();
        let w = window();
        assert!(check_trace(&row, &s, &w, &trace(100.99, 1.2, 200e-12), None).is_ok());
        assert!(check_trace(&row, &s, &w, &trace(99.01, 1.2, 200e-12), None).is_ok());
        assert!(check_trace(&row, &s, &w, &trace(101.01, 1.2, 200e-12), None).unwrap_err().contains("off"));
        assert!(check_trace(&row, &s, &w, &trace(98.99, 1.2, 200e-12), None).unwrap_err().contains("off"));
    }

    #[test]
    fn wrong_stored_level_or_late_settling_fails() {
        let found = latch();
        let row = qint_row(&found, History::First);
        let s = Settings::default();
        let w = window();
        assert!(check_trace(&row, &s, &w, &trace(100.0, 1.189, 200e-12), None).is_ok());
        assert!(check_trace(&row, &s, &w, &trace(100.0, 1.187, 200e-12), None).unwrap_err().contains("before the strike"));
        assert!(check_trace(&row, &s, &w, &trace(100.0, 1.2, 2.001e-9), None).unwrap_err().contains("settled"));
        let mut unsettled = trace(100.0, 1.2, 200e-12);
        unsettled.settle = None;
        assert!(check_trace(&row, &s, &w, &unsettled, None).is_err());
    }

    #[test]
    fn second_history_needs_the_opposite_rail_before_the_write() {
        let found = latch();
        let row = qint_row(&found, History::Second);
        let s = Settings::default();
        let w = window();
        let mut t = trace(100.0, 1.2, 7e-9);
        for run in &mut t.runs {
            run.written = Some(0.011);
        }
        t.settle.as_mut().unwrap().written = Some(0.011);
        assert!(check_trace(&row, &s, &w, &t, None).is_ok());
        t.runs[1].written = Some(0.013);
        assert!(check_trace(&row, &s, &w, &t, None).unwrap_err().contains("opposite rail"));
        t.runs[1].written = Some(0.0);
        t.settle.as_mut().unwrap().written = Some(1.2);
        assert!(check_trace(&row, &s, &w, &t, None).unwrap_err().contains("opposite rail"));
        t.settle.as_mut().unwrap().written = None;
        assert!(check_trace(&row, &s, &w, &t, None).unwrap_err().contains("did not read"));
    }

    #[test]
    fn running_clock_row_checks_its_period_count_and_edge() {
        let found = latch();
        let row = qint_row(&found, History::Dss(50));
        let s = Settings::default();
        let w = window();
        let c = &s.clocking;
        let levels = |b: f64| [("q".to_string(), 1.2), ("xcell.qint".to_string(), b)].into_iter().collect();
        let samples: Vec<history::Sample> = [0.0, 0.3, 0.3002]
            .iter()
            .enumerate()
            .map(|(period, &b)| history::Sample { period, levels: levels(b) })
            .collect();
        let strike = c.strike_cycle(2) + 100e-9 + 1e-9;
        let mut t = trace(100.0, 1.2, strike);
        t.samples = samples;
        let settle = t.settle.as_mut().unwrap();
        settle.periods = Some(2);
        settle.next_edge = Some(c.next_edge(2));
        assert_eq!(check_trace(&row, &s, &w, &t, None), Ok(Some(2)));
        assert_eq!(check_trace(&row, &s, &w, &t, Some(4)).unwrap_err(), "the deck struck after Some(2) steady data periods, the samples give 4");
        t.settle.as_mut().unwrap().next_edge = Some(c.next_edge(2) + 1e-9);
        assert!(check_trace(&row, &s, &w, &t, None).unwrap_err().contains("next pin edge"));
        let late = c.next_edge(2) - w.window - 199e-12;
        let settle = t.settle.as_mut().unwrap();
        settle.next_edge = Some(c.next_edge(2));
        settle.strike = late;
        assert!(check_trace(&row, &s, &w, &t, None).unwrap_err().contains("200 ps"));
        t.samples.truncate(2);
        assert!(check_trace(&row, &s, &w, &t, None).unwrap_err().contains("end at data period 1"));
    }

    #[test]
    fn window_takes_the_longer_write_in_either_order() {
        let found = latch();
        let s = Settings::default();
        let output = |writes: Vec<(u8, f64)>, window: Option<Window>| Output { writes, window, ..Output::default() };
        let stretched = Window { clock_to_q: 1.2e-9, settling: 1.7e-9, window: 2.0e-9 };
        for writes in [vec![(1, 0.2e-9), (0, 1.2e-9)], vec![(1, 1.2e-9), (0, 0.2e-9)]] {
            assert_eq!(check_window(&found, &s, &output(writes, Some(stretched))), Ok(stretched));
        }
        let floor = Window { clock_to_q: 0.2e-9, settling: 1.5e-9, window: 1.8e-9 };
        assert!(check_window(&found, &s, &output(vec![(1, 0.2e-9), (0, 1.2e-9)], Some(floor))).unwrap_err().contains("differs"));
        assert!(check_window(&found, &s, &output(vec![(1, 0.2e-9), (0, 0.2e-9)], None)).unwrap_err().contains("no settling window"));
        assert!(check_window(&found, &s, &output(vec![(1, 0.2e-9)], Some(floor))).unwrap_err().contains("1 clock-to-Q writes where 2"));
        assert!(check_window(&found, &s, &output(vec![(1, -0.1e-9), (0, 0.2e-9)], Some(floor))).unwrap_err().contains("took"));
    }

    #[test]
    fn samples_take_their_own_histories_or_the_default() {
        let (c, h) = parse_sample("mos_ss,125,1.2:first", &[History::Second]).unwrap();
        assert_eq!((c.corner.as_str(), h), ("mos_ss", vec![History::First]));
        let (_, h) = parse_sample("mos_tt,27,1.2", &[History::Second]).unwrap();
        assert_eq!(h, vec![History::Second]);
        let (_, h) = parse_sample("mos_tt,27,1.2:first,dss-98", &[]).unwrap();
        assert_eq!(h, vec![History::First, History::Dss(98)]);
        assert!(parse_sample("mos_tt,27,1.2:", &[]).is_err());
        assert!(parse_sample("mos_tt,27,1.2:third", &[]).is_err());
        assert!(parse_sample("mos_tt,27,1.2", &[]).is_err());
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
