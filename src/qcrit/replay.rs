//! The replay bench: every table row of one condition, struck again outside the cache at the
//! table value minus and plus the bound with the full history, then the storage scan. The rows
//! of one target share a deck, which loads the models and measures clock-to-Q once.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use super::deck::{qcrit_deck, Mode, Models};
use super::record::{self, Run, Window};
use super::scan::{netlist_cells, scan_targets, Findings, Scan};
use super::table::{self, pins_text};
use super::{check_trace, check_window, condition_label, target_label, Condition, History, Row, Settings};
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

        // table rows against the expected rows
        let mut replayed = Vec::new();
        for e in &here {
            let Some(row) = expected.iter().find(|r| matches(e, r)) else {
                fig.unmatched_rows += 1;
                writeln!(log, "unmatched: {} {} {} {} [{}] [{}] {}", e.cell, e.kind, e.node, e.state, e.pins, e.holds, e.history)?;
                continue;
            };
            let (settings, value, charges) = replay_point(e)?;
            replayed.push(Replayed { row, periods: e.periods, settings, value, charges });
        }

        // one deck per target and strike settings, each row with its full history
        let keys: Vec<(&Row, &Settings)> = replayed.iter().map(|r| (r.row, &r.settings)).collect();
        let decks = shared_decks(&keys);
        let mut jobs = Vec::new();
        for deck in &decks {
            let first = &replayed[deck[0]];
            let histories: Vec<(History, Option<usize>)> = deck.iter().map(|&i| (replayed[i].row.history, replayed[i].periods)).collect();
            let charges = deck.iter().map(|&i| replayed[i].charges.to_vec()).collect();
            let text = qcrit_deck(
                &self.decks,
                first.row.found,
                &first.row.target,
                c,
                &first.settings,
                &models,
                &self.netlist,
                &histories,
                &Mode::Replay(charges),
            )?;
            let name = format!("replay/{} {}", target_label(first.row.found, &first.row.target), condition_label(c));
            jobs.push(Job { name, deck: text });
        }
        let results = pool.run_all(&jobs, |_, out| record::parse(out).map(|_| ()));

        // the window once per deck, each row's trace and runs on their own
        let mut verdicts: Vec<Option<Result<(Run, Run)>>> = replayed.iter().map(|_| None).collect();
        for (deck, result) in decks.iter().zip(results) {
            let first = &replayed[deck[0]];
            let judged = result.and_then(|o| record::parse(&o.stdout)).map(|out| (check_window(first.row.found, &first.settings, &out), out));
            for &i in deck {
                let verdict = match &judged {
                    Ok((window, out)) => judge(&replayed[i], out, window),
                    Err(e) => Err(e.clone()),
                };
                verdicts[i] = Some(verdict);
            }
        }

        // log in table order
        for (r, verdict) in replayed.iter().zip(verdicts) {
            let Some(verdict) = verdict else { fail!("replay of {} was given no deck", r.row.label()) };
            let (below, above) = verdict?;
            let value = r.value;
            if below.flipped {
                fig.below_flipped += 1;
                writeln!(log, "below flipped: {} at {:.4} fC (table {value:.4})", r.row.label(), below.charge)?;
            }
            if !above.flipped {
                fig.above_held += 1;
                writeln!(log, "above held: {} at {:.4} fC (table {value:.4})", r.row.label(), above.charge)?;
            }
        }
        Ok(fig)
    }
}

/// One table row to replay, with the expected row that it matches.
struct Replayed<'a> {
    row: &'a Row<'a>,
    periods: Option<usize>,
    settings: Settings,
    value: f64,
    charges: [f64; 2],
}

/// Checks one row's trace in its deck's output and gives its runs below and above the value.
fn judge(r: &Replayed, out: &record::Output, window: &std::result::Result<Window, String>) -> Result<(Run, Run)> {
    let checked = window
        .clone()
        .and_then(|w| out.trace(&r.row.history.name()).map(|t| (w, t)))
        .and_then(|(w, t)| check_trace(r.row, &r.settings, &w, t, r.periods).map(|_| t));
    let trace = match checked {
        Ok(t) => t,
        Err(reason) => fail!("replay of {} could not be judged: {reason}", r.row.label()),
    };
    let [below, above] = trace.runs.as_slice() else {
        fail!("replay of {} printed {} runs, not 2", r.row.label(), trace.runs.len());
    };
    Ok((below.clone(), above.clone()))
}

/// Splits the table rows to replay into decks, each a list of indices into `rows` in table
/// order, with the decks in the order of their first rows. Rows share a deck when they strike
/// the same target of the same cell under one condition with equal settings, so that a deck
/// has one strike shape and load. A deck takes each history once, since the output names each
/// trace by its history.
pub fn shared_decks(rows: &[(&Row, &Settings)]) -> Vec<Vec<usize>> {
    let mut decks: Vec<Vec<usize>> = Vec::new();
    for (i, &(row, settings)) in rows.iter().enumerate() {
        let fits = |deck: &Vec<usize>| {
            let (first, first_settings) = rows[deck[0]];
            first.found.cell == row.found.cell
                && first.target == row.target
                && first.condition == row.condition
                && first_settings == settings
                && deck.iter().all(|&j| rows[j].0.history != row.history)
        };
        match decks.iter_mut().find(|deck| fits(deck)) {
            Some(deck) => deck.push(i),
            None => decks.push(vec![i]),
        }
    }
    decks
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
    use crate::qcrit::table::tests::entry;
    use crate::qcrit::table::Value;
    use crate::qcrit::tests::{latch, qint_row, trace, window};
    use crate::qcrit::Target;

    /// A table row of qint storing 1 in sg13g2_dlhrq_1 under one history, with its load.
    fn table_row(history: &str, load_ff: f64) -> table::Entry {
        let mut e = entry(Ok(Value { charge: 11.377, step: 0.0977, iterations: 11 }));
        e.history = history.into();
        e.duty = History::parse(history).unwrap().duty();
        e.periods = e.duty.map(|_| 3);
        e.load_ff = load_ff;
        e
    }

    /// The expected row of a table row and the settings of its replay.
    fn replay_row<'a>(found: &'a Discovery, e: &table::Entry) -> (Row<'a>, Settings) {
        (qint_row(found, History::parse(&e.history).unwrap()), replay_point(e).unwrap().0)
    }

    fn decks_of(rows: &[(Row, Settings)]) -> Vec<Vec<usize>> {
        let keys: Vec<(&Row, &Settings)> = rows.iter().map(|(r, s)| (r, s)).collect();
        shared_decks(&keys)
    }

    #[test]
    fn rows_of_one_target_and_load_share_a_deck() {
        let found = latch();
        let mut renamed = found.clone();
        renamed.cell = "sg13g2_dlhrq_2".into();
        let mut rows = vec![
            replay_row(&found, &table_row("first", 10.0)),
            replay_row(&found, &table_row("second", 10.0)),
            replay_row(&found, &table_row("dss-50", 20.0)),
            replay_row(&found, &table_row("dss-50", 10.0)),
            replay_row(&found, &table_row("first", 10.0)),
            replay_row(&found, &table_row("first", 10.000001)),
            replay_row(&renamed, &table_row("second", 10.0)),
        ];
        let mut slow = table_row("dss-2", 10.0);
        slow.tau_fall_ps = 200.0;
        rows.push(replay_row(&found, &slow));

        // the same node and level under other pins, other holds and the other state
        let (first, settings) = rows[0].clone();
        let mut pins = first.clone();
        *pins.target.pins.get_mut("D").unwrap() ^= 1;
        let mut holds = first.clone();
        *holds.target.holds.get_mut("qint_b").unwrap() ^= 1;
        let node = found.storage.iter().find(|s| s.node == "qint").unwrap();
        let other = Row { target: Target::storage(node, &node.states[1]), ..first.clone() };
        assert_eq!((pins.target.net.as_str(), pins.target.level, holds.target.level), ("qint", 1, 1));
        assert_ne!(other.target.level, 1);
        for r in [pins, holds, other] {
            rows.push((r, settings.clone()));
        }
        rows.push(replay_row(&found, &table_row("dss-98", 10.0)));

        assert_eq!(
            decks_of(&rows),
            vec![vec![0, 1, 3, 11], vec![2], vec![4], vec![5], vec![6], vec![7], vec![8], vec![9], vec![10]]
        );

        // the other load first gives the same split
        let order = [2, 0, 1];
        let reordered: Vec<(Row, Settings)> = order.iter().map(|&i| rows[i].clone()).collect();
        assert_eq!(decks_of(&reordered), vec![vec![0], vec![1, 2]]);
        assert!(decks_of(&[]).is_empty());
    }

    #[test]
    fn each_row_is_judged_on_its_own_history() {
        let found = latch();
        let rows = [History::First, History::Second, History::Dss(50)].map(|h| qint_row(&found, h));
        let replayed = |row| Replayed { row, periods: None, settings: Settings::default(), value: 50.0, charges: [49.8, 50.2] };
        let window = Ok(window());

        // one deck's output: the first history flips above, the second holds there
        let mut second = trace(100.0, 1.2, 7e-9);
        second.settle.as_mut().unwrap().written = Some(0.0);
        for run in &mut second.runs {
            run.written = Some(0.0);
        }
        second.runs[1].flipped = false;
        let mut out = record::Output::default();
        out.histories.insert("first".into(), trace(100.0, 1.2, 200e-12));
        out.histories.insert("second".into(), second);

        let (below, above) = judge(&replayed(&rows[0]), &out, &window).unwrap();
        assert!(!below.flipped && above.flipped);
        let (below, above) = judge(&replayed(&rows[1]), &out, &window).unwrap();
        assert!(!below.flipped && !above.flipped);

        // a history that the deck did not print, a failed window, and a third run
        let missing = judge(&replayed(&rows[2]), &out, &window).unwrap_err().0;
        assert!(missing.contains("sg13g2_dlhrq_1 storage qint=1 dss-50") && missing.contains("printed nothing"), "{missing}");
        let failed = judge(&replayed(&rows[1]), &out, &Err("the deck printed no settling window".into())).unwrap_err().0;
        assert!(failed.contains("qint=1 second") && failed.contains("no settling window"), "{failed}");
        let mut three = out.clone();
        let extra = three.histories["first"].runs[1].clone();
        three.histories.get_mut("first").unwrap().runs.push(extra);
        assert!(judge(&replayed(&rows[0]), &three, &window).unwrap_err().0.contains("printed 3 runs, not 2"));
    }

    #[test]
    fn replay_of_a_table_row_uses_its_strike_in_seconds_and_farads() {
        let dir = std::env::temp_dir().join(format!("nipcharge-test-replay-point-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("qcrit.csv");
        let row = "sg13g2_dlhrq_1,qint,storage,1,D=0 GATE=0 RESET_B=1,qint=1 qint_b=0,first,,,mos_tt,27,1.2,10,10,100,11.3770,0.0977,11,2.2,net60=0.7123";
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
