//! The replay bench: every table row of one condition, struck again outside the cache at the
//! table value minus and plus the bound with the full history, then the storage scan.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use super::deck::{qcrit_deck, Mode, Models};
use super::record;
use super::scan::{netlist_cells, scan_targets, Findings, Scan};
use super::table::{self, pins_text};
use super::{check_trace, check_window, Condition, History, Row, Settings};
use crate::discover::{self, Discovery};
use crate::sim::pool::{Job, Pool};
use crate::{fail, Result};

#[derive(Debug, Default, Clone, PartialEq)]
pub struct Figures {
    pub rows: usize,
    pub below_flipped: usize,
    pub above_held: usize,
    pub missing_rows: usize,
    pub unmatched_rows: usize,
    pub unmarked_storage: usize,
    pub unlisted_storage: usize,
    pub scan_states: usize,
    pub scan_strikes: usize,
    pub floating_marks: usize,
    pub upset_nets: usize,
}

impl Figures {
    /// `name = number` lines, as signoff reads them.
    pub fn print(&self) -> String {
        format!(
            "rows = {}\nbelow_flipped = {}\nabove_held = {}\nmissing_rows = {}\nunmatched_rows = {}\n\
             unmarked_storage = {}\nunlisted_storage = {}\nscan_states = {}\nscan_strikes = {}\n\
             floating_marks = {}\nupset_nets = {}\n",
            self.rows,
            self.below_flipped,
            self.above_held,
            self.missing_rows,
            self.unmatched_rows,
            self.unmarked_storage,
            self.unlisted_storage,
            self.scan_states,
            self.scan_strikes,
            self.floating_marks,
            self.upset_nets
        )
    }
}

pub struct Replay {
    pub decks: PathBuf,
    pub build: PathBuf,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub table: PathBuf,
    pub condition: Condition,
    pub histories: Vec<History>,
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-6
}

impl Replay {
    /// Runs the bench. Lines for each failed replay and each scan finding go to `log`.
    pub fn run(&self, pool: &Pool, log: &mut dyn std::io::Write) -> Result<Figures> {
        let cells = netlist_cells(&self.netlist)?;
        if cells.is_empty() {
            fail!("{} holds no subcircuit", self.netlist.display());
        }
        let found: Vec<Discovery> = cells.iter().map(|c| discover::read(&self.build, &c.name)).collect::<Result<_>>()?;
        let entries = table::read(&self.table)?;
        let c = &self.condition;
        let here: Vec<&table::Entry> = entries
            .iter()
            .filter(|e| e.corner == c.corner && same(e.temperature, c.temperature) && same(e.vdd, c.vdd))
            .collect();
        let mut fig = Figures { rows: here.len(), ..Default::default() };

        // storage scan of every cell, which also gives the upsetting nets
        let settings = Settings::default();
        let models = Models::Header(self.header.clone());
        let scan = Scan { decks: &self.decks, models: &models, netlist: &self.netlist, condition: c, settings: &settings };
        let mut upsets = BTreeMap::new();
        for (cell, f) in cells.iter().zip(&found) {
            let findings = scan.run(pool, cell, f)?;
            report_scan(log, f, &findings)?;
            fig.scan_states += findings.states.len();
            fig.scan_strikes += findings.strikes;
            fig.unmarked_storage += findings.unmarked.len();
            fig.unlisted_storage += findings.unlisted.len();
            fig.floating_marks += findings.floating.len();
            let targets = scan_targets(f, &findings, c.vdd)?;
            fig.upset_nets += targets.iter().map(|t| &t.net).collect::<BTreeSet<_>>().len();
            upsets.insert((f.cell.clone(), 0), targets);
        }

        // expected rows against the table
        let groups = super::groups(&found, &[(c.clone(), self.histories.clone())], &upsets);
        let expected: Vec<Row> = groups.iter().flat_map(|g| g.rows()).collect();
        let matches = |e: &table::Entry, row: &Row| {
            let t = &row.target;
            e.cell == row.found.cell
                && e.node == t.net
                && e.kind == t.kind.name()
                && e.state == t.level
                && e.pins == pins_text(&t.pins)
                && e.holds == pins_text(&t.holds)
                && e.history == row.history.name()
        };
        for row in &expected {
            if !here.iter().any(|e| matches(e, row)) {
                fig.missing_rows += 1;
                writeln!(log, "missing: {}", row.label())?;
            }
        }

        // one replay deck per table row, with its full history
        let mut jobs = Vec::new();
        let mut judged: Vec<(&Row, Settings, f64, Option<usize>)> = Vec::new();
        for e in &here {
            let Some(row) = expected.iter().find(|r| matches(e, r)) else {
                fig.unmatched_rows += 1;
                writeln!(log, "unmatched: {} {} {} {} [{}] [{}] {}", e.cell, e.kind, e.node, e.state, e.pins, e.holds, e.history)?;
                continue;
            };
            let (settings, value, charges) = replay_point(e)?;
            let deck = qcrit_deck(
                &self.decks,
                row.found,
                &row.target,
                c,
                &settings,
                &Models::Header(self.header.clone()),
                &self.netlist,
                &[(row.history, e.periods)],
                &Mode::Replay(vec![charges.to_vec()]),
            )?;
            jobs.push(Job { name: format!("replay/{}", row.label()), deck });
            judged.push((row, settings, value, e.periods));
        }
        let results = pool.run_all(&jobs, |_, out| record::parse(out).map(|_| ()));
        for ((row, settings, value, periods), result) in judged.iter().zip(results) {
            let out = record::parse(&result?.stdout)?;
            let checked = check_window(row.found, settings, &out)
                .and_then(|w| out.trace(&row.history.name()).map(|t| (w, t)))
                .and_then(|(w, t)| check_trace(row, settings, &w, t, *periods).map(|_| t));
            let trace = match checked {
                Ok(t) => t,
                Err(reason) => fail!("replay of {} could not be judged: {reason}", row.label()),
            };
            let [below, above] = trace.runs.as_slice() else {
                fail!("replay of {} printed {} runs, not 2", row.label(), trace.runs.len());
            };
            if below.flipped {
                fig.below_flipped += 1;
                writeln!(log, "below flipped: {} at {:.4} fC (table {value:.4})", row.label(), below.charge)?;
            }
            if !above.flipped {
                fig.above_held += 1;
                writeln!(log, "above held: {} at {:.4} fC (table {value:.4})", row.label(), above.charge)?;
            }
        }
        Ok(fig)
    }
}

/// The settings, table value and the two replay charges of one table row, in fC: the value
/// less and plus the bound.
pub fn replay_point(e: &table::Entry) -> Result<(Settings, f64, [f64; 2])> {
    let settings = Settings::with_strike(e.tau_rise_ps, e.tau_fall_ps, e.load_ff)?;
    let value = e.result.as_ref().map(|v| v.charge).map_err(|r| crate::Error(r.clone()))?;
    let bound = settings.bound();
    Ok((settings, value, [value - bound, value + bound]))
}

fn report_scan(log: &mut dyn std::io::Write, found: &Discovery, f: &Findings) -> Result<()> {
    writeln!(log, "scan {}: {} states, {} strikes, {} marked", found.cell, f.states.len(), f.strikes, f.marked.len())?;
    for n in &f.unmarked {
        writeln!(log, "  unmarked storage node: {n}")?;
    }
    for n in &f.unlisted {
        writeln!(log, "  unlisted marked net: {n}")?;
    }
    let upsets: std::collections::BTreeSet<&String> = f.upsets.iter().map(|(n, _)| n).collect();
    for n in upsets {
        writeln!(log, "  upsets the output and recovers: {n}")?;
    }
    Ok(())
}

/// The bench's default places, relative to the project root.
pub fn default_table(build: &Path) -> PathBuf {
    build.join("qcrit").join("qcrit.csv")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn replay_of_a_table_row_uses_its_strike_in_seconds_and_farads() {
        let dir = std::env::temp_dir().join(format!("nipcharge-test-replay-point-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("qcrit.csv");
        let row = "sg13g2_dlhrq_1,qint,storage,1,D=0 GATE=0 RESET_B=1,qint=1 qint_b=0,first,,,mos_tt,27,1.2,10,10,100,11.3770,0.0977,11";
        std::fs::write(&path, format!("{}\n{}\n{row}\n", table::HEADER, table::COLUMNS)).unwrap();
        let entries = table::read(&path).unwrap();
        let (settings, value, charges) = replay_point(&entries[0]).unwrap();

        // 10 ps, 100 ps and 10 fF by hand, and the table value less and plus 0.2 fC
        assert!((settings.tau_rise - 1.0e-11).abs() < 1e-24, "{}", settings.tau_rise);
        assert!((settings.tau_fall - 1.0e-10).abs() < 1e-23, "{}", settings.tau_fall);
        assert!((settings.load - 1.0e-14).abs() < 1e-27, "{}", settings.load);
        assert_eq!(Settings { tau_rise: 10e-12, tau_fall: 100e-12, load: 10e-15, ..settings.clone() }, Settings::default());
        assert_eq!(entries[0].periods, None);
        assert_eq!(value, 11.377);
        assert!((charges[0] - 11.177).abs() < 1e-9 && (charges[1] - 11.577).abs() < 1e-9, "{charges:?}");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
