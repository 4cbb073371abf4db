//! The load claim study sets Qcrit and clock-to-Q from a state saved at the smallest Q load and
//! restarted at a larger one against a full history run at that load. This module holds the
//! sample rows and their CSV form, the per-cell verdict, the histograms and the report.

use std::fmt::Write as _;
use std::path::Path;

use crate::discover::Discovery;
use crate::files::write_atomic;
use crate::liberty::Library;
use crate::qcrit::deck::{Mode, Models};
use crate::qcrit::{self, Condition, History, Row, Settings, Target};
use crate::sim::pool::{Job, Pool};
use crate::{fail, Result};

/// Replay bound of the Qcrit table, in fC
pub const QCRIT_BOUND_FC: f64 = 0.2;

/// Clock-to-Q bound, as a fraction of the full-history delay
pub const DELAY_BOUND: f64 = 0.02;

/// A difference of two values read back at six significant digits carries a floating-point
/// residue far below that precision, so a value this close to a bound counts as at the bound.
const RESIDUE: f64 = 1e-9;

/// Most bins in a histogram of the report
const REPORT_BINS: i64 = 40;

/// Most bins that `histogram` builds
const MOST_BINS: i64 = 1000;

const COLUMNS: [&str; 10] = [
    "cell",
    "node",
    "state",
    "load_ff",
    "qcrit_full_fc",
    "qcrit_reused_fc",
    "delay_full_ps",
    "delay_reused_ps",
    "qcrit_error",
    "delay_error",
];

/// One node, state and load of the sample, measured from the full history and from the state
/// saved at the smallest load.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub cell: String,
    pub node: String,
    pub state: u8,
    /// Q load in farads
    pub load: f64,
    /// Qcrit in fC
    pub qcrit_full: f64,
    pub qcrit_reused: f64,
    /// Clock-to-Q at the next launching edge, in seconds
    pub delay_full: f64,
    pub delay_reused: f64,
}

impl Point {
    /// Qcrit from the saved state less Qcrit from the full history, over the latter
    pub fn qcrit_error(&self) -> f64 {
        (self.qcrit_reused - self.qcrit_full) / self.qcrit_full
    }

    /// Delay from the saved state less delay from the full history, over the latter
    pub fn delay_error(&self) -> f64 {
        (self.delay_reused - self.delay_full) / self.delay_full
    }

    /// Qcrit from the saved state less Qcrit from the full history, in fC
    pub fn qcrit_difference(&self) -> f64 {
        self.qcrit_reused - self.qcrit_full
    }

    fn check(&self) -> std::result::Result<(), String> {
        for (what, name) in [("cell", &self.cell), ("node", &self.node)] {
            if name.is_empty() || name.contains([',', '"', '\n', '\r']) {
                return Err(format!("{what} name {name:?} is empty or holds a comma, quote or line break"));
            }
        }
        if self.state > 1 {
            return Err(format!("state is {}, but a node stores 0 or 1", self.state));
        }
        let values = [
            ("load", self.load),
            ("full-history Qcrit", self.qcrit_full),
            ("saved-state Qcrit", self.qcrit_reused),
            ("full-history delay", self.delay_full),
            ("saved-state delay", self.delay_reused),
        ];
        for (what, value) in values {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("{what} is {value}, which is not a positive number"));
            }
        }
        Ok(())
    }

    fn place(&self) -> String {
        format!("{} storing {} at {} fF", self.node, self.state, six(self.load * 1e15))
    }

    fn named(&self) -> String {
        format!("{} of {} storing {} at {} fF", self.node, self.cell, self.state, six(self.load * 1e15))
    }
}

/// Six significant digits, in the shortest form that reads back to them
fn six(value: f64) -> String {
    let rounded: f64 = format!("{value:.5e}")
        .parse()
        .expect("a number printed in exponent form reads back");
    format!("{rounded}")
}

pub fn write_csv(path: &Path, points: &[Point]) -> Result<()> {
    let file = path.display().to_string();
    let mut text = COLUMNS.join(",");
    text.push('\n');

    for (index, p) in points.iter().enumerate() {
        if let Err(e) = p.check() {
            fail!("{file}: row {} ({} {}): {e}", index + 1, p.cell, p.node);
        }
        let fields = [
            p.cell.clone(),
            p.node.clone(),
            p.state.to_string(),
            six(p.load * 1e15),
            six(p.qcrit_full),
            six(p.qcrit_reused),
            six(p.delay_full * 1e12),
            six(p.delay_reused * 1e12),
            six(p.qcrit_error()),
            six(p.delay_error()),
        ];
        text.push_str(&fields.join(","));
        text.push('\n');
    }

    write_atomic(path, text.as_bytes())
}

pub fn read_csv(path: &Path) -> Result<Vec<Point>> {
    let file = path.display().to_string();
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(e) => fail!("{file}: {e}"),
    };
    let mut lines = text.lines().enumerate().map(|(i, line)| (i + 1, line));
    let header = COLUMNS.join(",");
    match lines.next() {
        Some((_, first)) if first == header => {}
        Some((n, first)) => fail!("{file}:{n}: the column line is {first:?}, but must be {header}"),
        None => fail!("{file} is empty, with no column line"),
    }

    let mut points = Vec::new();
    for (n, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != COLUMNS.len() {
            fail!("{file}:{n}: {} fields where {} columns are named", fields.len(), COLUMNS.len());
        }
        let number = |column: usize| -> Result<f64> {
            match fields[column].trim().parse::<f64>() {
                Ok(v) if v.is_finite() => Ok(v),
                _ => fail!("{file}:{n}: {} {:?} is not a number", COLUMNS[column], fields[column]),
            }
        };
        let Ok(state) = fields[2].parse::<u8>() else {
            fail!("{file}:{n}: state {:?} is not 0 or 1", fields[2]);
        };
        let point = Point {
            cell: fields[0].to_string(),
            node: fields[1].to_string(),
            state,
            load: number(3)? * 1e-15,
            qcrit_full: number(4)?,
            qcrit_reused: number(5)?,
            delay_full: number(6)? * 1e-12,
            delay_reused: number(7)? * 1e-12,
        };
        if let Err(e) = point.check() {
            fail!("{file}:{n}: {e}");
        }

        // Error columns against the values they come from
        let pairs = [
            (8, number(4)?, number(5)?),
            (9, number(6)?, number(7)?),
        ];
        for (column, full, reused) in pairs {
            let printed = number(column)?;
            let computed = (reused - full) / full;
            // Rounding each value to six digits moves the ratio by at most 1e-5 of reused/full.
            let slack = 2e-5 * (reused / full).abs() + 1e-5 * printed.abs() + 1e-12;
            if (printed - computed).abs() > slack {
                fail!(
                    "{file}:{n}: {} is {printed}, but the values beside it give {}",
                    COLUMNS[column],
                    six(computed)
                );
            }
        }
        points.push(point);
    }
    Ok(points)
}

/// Whether one cell may restart its bisection steps from the saved state.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub cell: String,
    pub holds: bool,
    /// Row with the largest absolute Qcrit difference
    pub worst_qcrit: Point,
    /// Row with the largest absolute delay error
    pub worst_delay: Point,
    /// Why the cell fails besides its worst rows: points that could not be measured, or a
    /// restart at the first load that misses the full history by more than 0.05 fC
    pub reasons: Vec<String>,
}

/// Largest difference between a restart at the load where its state was saved and the full
/// history there, in fC (review finding DR21)
pub const SAME_LOAD_BOUND_FC: f64 = 0.05;

/// Fails each cell with a point that could not be measured, and each cell whose restart at
/// the first load misses the full history by more than `SAME_LOAD_BOUND_FC`.
pub fn mark(verdicts: &mut [Verdict], points: &[Point], misses: &[(String, String)], first_load: f64) {
    for v in verdicts.iter_mut() {
        for (_, reason) in misses.iter().filter(|(c, _)| *c == v.cell) {
            v.holds = false;
            v.reasons.push(reason.clone());
        }
        for p in points.iter().filter(|p| p.cell == v.cell && p.load == first_load) {
            if !within(p.qcrit_difference(), SAME_LOAD_BOUND_FC) {
                v.holds = false;
                v.reasons.push(format!(
                    "the restart of {} misses the full history by {:+.3} fC, beyond {SAME_LOAD_BOUND_FC} fC",
                    p.place(),
                    p.qcrit_difference()
                ));
            }
        }
    }
}

/// The row with the largest size; the first such row on a tie.
fn largest<'a>(points: impl IntoIterator<Item = &'a Point>, size: impl Fn(&Point) -> f64) -> Option<&'a Point> {
    let mut best: Option<&Point> = None;
    for p in points {
        if best.is_none_or(|b| size(p) > size(b)) {
            best = Some(p);
        }
    }
    best
}

fn within(value: f64, bound: f64) -> bool {
    value.abs() <= bound + RESIDUE
}

/// One verdict per cell, in order of first appearance.
pub fn verdicts(points: &[Point]) -> Result<Vec<Verdict>> {
    if points.is_empty() {
        fail!("the load claim sample is empty, so no cell has a verdict");
    }
    for p in points {
        if let Err(e) = p.check() {
            fail!("load claim row {} {}: {e}", p.cell, p.place());
        }
    }

    let mut cells: Vec<&str> = Vec::new();
    for p in points {
        if !cells.contains(&p.cell.as_str()) {
            cells.push(&p.cell);
        }
    }

    let mut out = Vec::new();
    for cell in cells {
        let rows = || points.iter().filter(move |p| p.cell == cell);
        let (Some(worst_qcrit), Some(worst_delay)) = (
            largest(rows(), |p| p.qcrit_difference().abs()),
            largest(rows(), |p| p.delay_error().abs()),
        ) else {
            fail!("cell {cell} has no load claim row");
        };
        out.push(Verdict {
            cell: cell.to_string(),
            holds: within(worst_qcrit.qcrit_difference(), QCRIT_BOUND_FC)
                && within(worst_delay.delay_error(), DELAY_BOUND),
            worst_qcrit: worst_qcrit.clone(),
            worst_delay: worst_delay.clone(),
            reasons: Vec::new(),
        });
    }
    Ok(out)
}

/// One line per cell, for the terminal and `verdict.txt`
pub fn verdict_text(verdicts: &[Verdict]) -> String {
    let mut out = String::new();
    for v in verdicts {
        let _ = writeln!(
            out,
            "{} {}: worst Qcrit difference {:+.3} fC at {}, worst delay error {:+.2} % at {}",
            v.cell,
            if v.holds { "holds" } else { "fails" },
            v.worst_qcrit.qcrit_difference(),
            v.worst_qcrit.place(),
            v.worst_delay.delay_error() * 100.0,
            v.worst_delay.place()
        );
        for reason in &v.reasons {
            let _ = writeln!(out, "{} fails: {reason}", v.cell);
        }
    }
    out
}

/// The cells that `verdict.txt` lets reuse their saved states: those with a line that holds
/// and none that fails. A line of any other form fails with its number.
pub fn holding_cells(text: &str, file: &str) -> Result<Vec<String>> {
    let mut holds = Vec::new();
    let mut fails = Vec::new();
    for (n, line) in text.lines().enumerate() {
        match line.split_once(' ') {
            Some((cell, rest)) if rest.starts_with("holds: ") && !cell.is_empty() => holds.push(cell.to_string()),
            Some((cell, rest)) if rest.starts_with("fails: ") && !cell.is_empty() => fails.push(cell.to_string()),
            _ => fail!("{file}:{}: not a verdict line: {line}", n + 1),
        }
    }
    if holds.is_empty() && fails.is_empty() {
        fail!("{file}: no verdict line");
    }
    holds.retain(|c| !fails.contains(c));
    Ok(holds)
}

/// Values from `low` up to but not including `high`.
#[derive(Debug, Clone, PartialEq)]
pub struct Bin {
    pub low: f64,
    pub high: f64,
    pub count: usize,
}

/// Index of the bin [k*width, (k+1)*width) that holds `value`. Dividing leaves a residue
/// (0.3 / 0.1 gives 2.9999999999999996), so a value within a billionth of a bin below an edge
/// counts as on the edge.
fn bin_index(value: f64, width: f64) -> i64 {
    (value / width + 1e-9).floor() as i64
}

/// First and last bin index of the values
fn bin_span(values: &[f64], width: f64) -> (i64, i64) {
    let indices = values.iter().map(|&v| bin_index(v, width));
    (indices.clone().min().unwrap_or(0), indices.max().unwrap_or(0))
}

/// Bins of one width aligned at zero, from the bin of the least value to that of the greatest.
pub fn histogram(values: &[f64], width: f64) -> Result<Vec<Bin>> {
    if !(width.is_finite() && width > 0.0) {
        fail!("histogram bin width {width} is not a positive number");
    }
    if values.is_empty() {
        fail!("histogram of an empty sample");
    }
    if let Some(v) = values.iter().find(|v| !v.is_finite()) {
        fail!("histogram value {v} is not a finite number");
    }

    let (first, last) = bin_span(values, width);
    if last.saturating_sub(first) >= MOST_BINS {
        fail!(
            "histogram from {} to {} in bins of {width} would need more than {MOST_BINS} bins",
            values.iter().copied().fold(f64::INFINITY, f64::min),
            values.iter().copied().fold(f64::NEG_INFINITY, f64::max)
        );
    }

    let mut bins: Vec<Bin> = (first..=last)
        .map(|k| Bin {
            low: k as f64 * width,
            high: (k + 1) as f64 * width,
            count: 0,
        })
        .collect();
    for &v in values {
        bins[(bin_index(v, width) - first) as usize].count += 1;
    }
    Ok(bins)
}

/// The narrowest width of 1, 2 or 5 times `least` times a power of ten that puts the values into
/// at most `REPORT_BINS` bins.
fn report_width(values: &[f64], least: f64) -> Result<f64> {
    if let Some(v) = values.iter().find(|v| !v.is_finite()) {
        fail!("histogram value {v} is not a finite number");
    }
    let mut decade = least;
    loop {
        for step in [1.0, 2.0, 5.0] {
            let width = step * decade;
            let (first, last) = bin_span(values, width);
            if last.saturating_sub(first) < REPORT_BINS {
                return Ok(width);
            }
        }
        decade *= 10.0;
    }
}

/// One line per bin, such as `  -0.20 % to -0.10 %   ###  3`.
pub fn text_histogram(bins: &[Bin], unit: &str) -> String {
    let Some(first) = bins.first() else {
        return String::new();
    };
    let width = first.high - first.low;
    let decimals = ((-width.log10()).ceil().max(2.0) as usize).min(9);
    let label = |v: f64| format!("{v:.decimals$}");
    let label_width = bins
        .iter()
        .flat_map(|b| [label(b.low).len(), label(b.high).len()])
        .max()
        .unwrap_or(0);
    let bar_width = bins.iter().map(|b| b.count).max().unwrap_or(0);

    let mut out = String::new();
    for b in bins {
        let _ = writeln!(
            out,
            "  {:>w$} {unit} to {:>w$} {unit}   {:<bar_width$}  {}",
            label(b.low),
            label(b.high),
            "#".repeat(b.count),
            b.count,
            w = label_width
        );
    }
    out
}

/// The smallest, third and largest load of the delay template's `index_2`, in farads.
pub fn load_axis(lib: &Library) -> Result<[f64; 3]> {
    let variable = "total_output_net_capacitance";
    let templates: Vec<(&str, &Vec<f64>)> = lib
        .header
        .lu_table_template
        .iter()
        .filter(|t| t.variable_2.as_deref() == Some(variable))
        .filter_map(|t| t.index_2.as_ref().map(|index| (t.name.as_str(), index)))
        .collect();

    let Some(&(name, index)) = templates.first() else {
        fail!(
            "{}: no lu_table_template has variable_2 {variable}, so the Q load axis is unknown",
            lib.file
        );
    };
    if let Some((other, _)) = templates.iter().find(|(_, i)| *i != index) {
        fail!(
            "{}: templates {name} and {other} give different index_2 for {variable}, so the Q load axis is ambiguous",
            lib.file
        );
    }
    if index.len() < 4 {
        fail!(
            "{}: template {name} has {} loads in index_2, but the study takes the third and the largest as two loads",
            lib.file,
            index.len()
        );
    }

    let unit = lib.header.capacitive_load_unit.si()?;
    let mut loads = index.clone();
    loads.sort_by(f64::total_cmp);
    Ok([loads[0] * unit, loads[2] * unit, loads[loads.len() - 1] * unit])
}

/// Figures of the run that the rows do not hold
#[derive(Debug, Clone, PartialEq)]
pub struct ReportFigures {
    /// The history and the condition of the sample, as `dss-50` and `mos_tt at 27 C and 1.2 V`
    pub history: String,
    pub condition: String,
    pub cpu_minutes: f64,
    /// CPU seconds of one DSS row's Qcrit with the saved state and with the full history
    pub reuse: Option<(f64, f64)>,
}

fn listed(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// The markdown of `reports/loadclaim.md`.
pub fn report(points: &[Point], verdicts: &[Verdict], run: &str, figures: &ReportFigures) -> Result<String> {
    if points.is_empty() || verdicts.is_empty() {
        fail!("the load claim report needs rows and verdicts, and was given none");
    }
    let mut loads: Vec<f64> = points.iter().map(|p| p.load).collect();
    loads.sort_by(f64::total_cmp);
    loads.dedup();
    let load_list: Vec<String> = loads.iter().map(|l| six(l * 1e15)).collect();
    let differences: Vec<f64> = points.iter().map(Point::qcrit_difference).collect();
    let delays: Vec<f64> = points.iter().map(|p| p.delay_error() * 100.0).collect();
    let qcrit_bins = histogram(&differences, report_width(&differences, QCRIT_BOUND_FC / 20.0)?)?;
    let delay_bins = histogram(&delays, report_width(&delays, DELAY_BOUND * 100.0 / 20.0)?)?;
    let (Some(worst_qcrit), Some(worst_delay)) = (
        largest(points, |p| p.qcrit_difference().abs()),
        largest(points, |p| p.delay_error().abs()),
    ) else {
        fail!("the load claim report was given no rows");
    };

    let mut out = String::new();
    let _ = writeln!(out, "# Load claim study\n");
    let _ = writeln!(out, "## Design\n");
    let _ = writeln!(
        out,
        "A Qcrit bisection under a running clock repeats the whole history before every strike. \
         It could restart each step from the node voltages saved 100 ps before the strike instead, \
         and \"Steady-state characterization of partially depleted SOI CMOS Gates\" (section IV) \
         claims that a steady state taken at one small load serves the whole load range. We test \
         that claim on the Q load axis of the delay template in the shipped tt library. At each \
         load, Qcrit is bisected once after the full {} history and once from the state saved \
         at {} fF and restarted at that load. Both runs also measure clock-to-Q at the next \
         launching edge, without a strike.\n",
        figures.history,
        load_list[0]
    );
    let cells = verdicts.len();
    let _ = writeln!(
        out,
        "The sample holds one storage node per loop of each cell, in both stored states, at {} fF, \
         with {}. That gives {} rows over {cells} {}. A cell may reuse the \
         saved state when every Qcrit from it lies within the replay bound of {QCRIT_BOUND_FC} fC \
         of the full history and every clock-to-Q delay within {} % of it. A value exactly at a \
         bound holds.\n",
        listed(&load_list),
        figures.condition,
        points.len(),
        if cells == 1 { "cell" } else { "cells" },
        DELAY_BOUND * 100.0
    );

    let _ = writeln!(out, "## Results\n");
    let _ = writeln!(
        out,
        "| Cell | Verdict | Worst Qcrit difference | Row | Worst delay error | Row |\n|---|---|---|---|---|---|"
    );
    for v in verdicts {
        let _ = writeln!(
            out,
            "| {} | {} | {:+.3} fC | {} | {:+.2} % | {} |",
            v.cell,
            if v.holds { "holds" } else { "fails" },
            v.worst_qcrit.qcrit_difference(),
            v.worst_qcrit.place(),
            v.worst_delay.delay_error() * 100.0,
            v.worst_delay.place()
        );
    }
    for v in verdicts {
        for reason in &v.reasons {
            let _ = writeln!(out, "\n{} fails because {reason}.", v.cell);
        }
    }
    let _ = writeln!(
        out,
        "\nThe Qcrit difference is the value from the saved state less the value from the full \
         history. Both bisections close to the same step, so two runs of one threshold can end a \
         step apart when it lies near the edge of a bracket. The delay error is the same \
         difference of clock-to-Q delays, divided by the full-history delay. The histograms below count all rows, and `build/plots/loadclaim.png` \
         draws the same two.\n"
    );
    let _ = writeln!(out, "### Qcrit difference\n\n```text\n{}```\n", text_histogram(&qcrit_bins, "fC"));
    let _ = writeln!(out, "### Clock-to-Q error\n\n```text\n{}```\n", text_histogram(&delay_bins, "%"));

    let _ = writeln!(out, "## Worst case\n");
    let _ = writeln!(
        out,
        "The largest Qcrit difference is {:+.3} fC, for {}, where the full history gives {:.3} fC \
         and the saved state {:.3} fC. The largest clock-to-Q error is {:+.2} %, for {}, where the \
         full history gives {:.2} ps and the saved state {:.2} ps.\n",
        worst_qcrit.qcrit_difference(),
        worst_qcrit.named(),
        worst_qcrit.qcrit_full,
        worst_qcrit.qcrit_reused,
        worst_delay.delay_error() * 100.0,
        worst_delay.named(),
        worst_delay.delay_full * 1e12,
        worst_delay.delay_reused * 1e12
    );

    let _ = writeln!(out, "## Cost\n");
    let _ = write!(out, "The study took {:.1} CPU-minutes. ", figures.cpu_minutes);
    match figures.reuse {
        Some((with, without)) if with > 0.0 && without > 0.0 && (without / with).is_finite() => {
            let _ = writeln!(
                out,
                "One DSS row took {with:.1} CPU-seconds with the saved state, in two decks that run \
                 the history once and then bisect from its state, and {without:.1} CPU-seconds in \
                 one deck that repeats the history before every step. The saved state thus gives \
                 {:.2} times as many rows per CPU-minute, measured outside the cache in the same run.\n",
                without / with
            );
        }
        Some((with, without)) => fail!(
            "one row took {with} CPU-seconds with the saved state and {without} without, so no ratio can be given"
        ),
        None => {
            let _ = writeln!(out, "The gain in decks per CPU-minute from the saved state was not measured.\n");
        }
    }
    let _ = writeln!(out, "This report was made by {run}.");
    Ok(out)
}

/// The sample: the first storage node of each loop of each cell, in both stored states, as
/// (index of the cell, target).
pub fn sample(found: &[Discovery]) -> Vec<(usize, Target)> {
    let mut rows = Vec::new();
    for (i, f) in found.iter().enumerate() {
        for k in 0..f.loops.len() {
            if let Some(node) = f.storage.iter().find(|s| s.loop_index == k) {
                rows.extend(node.states.iter().map(|state| (i, Target::storage(node, state))));
            }
        }
    }
    rows
}

/// What the study's decks share.
pub struct Runs<'a> {
    pub pool: &'a Pool,
    pub decks: &'a Path,
    pub models: &'a Models,
    pub netlists: &'a Path,
    /// Folder of the saved states
    pub states: &'a Path,
    pub condition: &'a Condition,
    pub settings: &'a Settings,
}

/// The points of the sample, and each point that could not be measured with its cell and reason.
pub struct Measured {
    pub points: Vec<Point>,
    pub misses: Vec<(String, String)>,
}

/// The history of the study.
pub const HISTORY: History = History::Dss(50);

impl Runs<'_> {
    fn netlist(&self, cell: &str) -> std::path::PathBuf {
        self.netlists.join(format!("{cell}.sp"))
    }

    fn loaded(&self, load: f64) -> Settings {
        Settings { load, ..self.settings.clone() }
    }

    fn full_deck(&self, found: &Discovery, target: &Target, load: f64, search: bool) -> Result<String> {
        qcrit::deck::qcrit_deck(
            self.decks,
            found,
            target,
            self.condition,
            &self.loaded(load),
            self.models,
            &self.netlist(&found.cell),
            &[(HISTORY, None)],
            &Mode::Save { search },
        )
    }

    fn restart(&self, found: &Discovery, target: &Target, load: f64, saved: &qcrit::Saved, file: &Path) -> Result<String> {
        let restart = qcrit::deck::Restart { state: &saved.state, file, window: saved.window };
        qcrit::deck::restart_deck(
            self.decks,
            found,
            target,
            self.condition,
            &self.loaded(load),
            self.models,
            &self.netlist(&found.cell),
            HISTORY,
            &restart,
        )
    }

    fn row<'f>(&self, found: &'f Discovery, target: &Target) -> Row<'f> {
        Row { found, target: target.clone(), history: HISTORY, condition: self.condition.clone() }
    }

    /// The state file of one sample row.
    pub fn state_file(&self, found: &Discovery, target: &Target) -> std::path::PathBuf {
        self.states.join(format!("{}-{}-{}.ic", found.cell, target.net, target.level))
    }

    /// Bisects every sample row at every load from the full history, then from the state
    /// saved at the first load, and measures clock-to-Q at the next launching edge in both.
    pub fn measure(&self, found: &[Discovery], loads: [f64; 3]) -> Result<Measured> {
        let rows = sample(found);
        if rows.is_empty() {
            fail!("the load claim sample is empty");
        }
        std::fs::create_dir_all(self.states)?;

        // full histories, each saving its state
        let mut jobs = Vec::new();
        for (i, target) in &rows {
            for &load in &loads {
                let f = &found[*i];
                let name = format!("{} at {} fF", self.row(f, target).label(), load * 1e15);
                jobs.push(Job { name, deck: self.full_deck(f, target, load, true)? });
            }
        }
        let mut accepted = Vec::new();
        {
            let judge = |k: usize, stdout: &str| -> std::result::Result<qcrit::Saved, String> {
                let (i, target) = &rows[k / loads.len()];
                let settings = self.loaded(loads[k % loads.len()]);
                let out = qcrit::record::parse(stdout).map_err(|e| e.0)?;
                let saved = qcrit::judge_saved(&self.row(&found[*i], target), &settings, &out, true)?;
                if saved.delay.is_none() {
                    return Err("the full history gave no clock-to-Q at the next launching edge".into());
                }
                Ok(saved)
            };
            let accept = |job: &Job, stdout: &str| -> Result<()> {
                let k = jobs.iter().position(|j| j.name == job.name).expect("job of the study");
                judge(k, stdout).map(|_| ()).map_err(crate::Error)
            };
            for (k, result) in self.pool.run_all_keeping(&jobs, accept).into_iter().enumerate() {
                accepted.push(match result {
                    Ok(out) => judge(k, &out.stdout),
                    Err(e) => Err(e.0),
                });
            }
        }

        // restarts from the state saved at the first load
        let mut misses = Vec::new();
        let mut restarts = Vec::new();
        let mut places = Vec::new();
        for (r, (i, target)) in rows.iter().enumerate() {
            let f = &found[*i];
            let saved_first = &accepted[r * loads.len()];
            let file = self.state_file(f, target);
            if let Ok(saved) = saved_first {
                crate::files::write_atomic(&file, saved.state.text().as_bytes())?;
            }
            for (l, &load) in loads.iter().enumerate() {
                let k = r * loads.len() + l;
                let label = &jobs[k].name;
                match (saved_first, &accepted[k]) {
                    (Ok(first), Ok(full)) => {
                        let saved = qcrit::Saved { window: full.window, ..first.clone() };
                        restarts.push(Job { name: format!("restart {label}"), deck: self.restart(f, target, load, &saved, &file)? });
                        places.push(k);
                    }
                    (_, Err(reason)) => misses.push((f.cell.clone(), format!("{label}: full history: {reason}"))),
                    (Err(reason), Ok(_)) => misses.push((f.cell.clone(), format!("{label}: no saved state at the first load: {reason}"))),
                }
            }
        }
        let judge = |k: usize, stdout: &str| {
            let (i, target) = &rows[k / loads.len()];
            qcrit::judge_restart(&self.row(&found[*i], target), &self.loaded(loads[k % loads.len()]), stdout)
        };
        let accept = |job: &Job, stdout: &str| -> Result<()> {
            let n = restarts.iter().position(|j| j.name == job.name).expect("restart of the study");
            judge(places[n], stdout).map(|_| ()).map_err(crate::Error)
        };
        let mut points = Vec::new();
        for (n, result) in self.pool.run_all_keeping(&restarts, accept).into_iter().enumerate() {
            let k = places[n];
            let (i, target) = &rows[k / loads.len()];
            let outcome = result.map_err(|e| e.0).and_then(|out| judge(k, &out.stdout));
            match (outcome, &accepted[k]) {
                (Ok((bracket, Some(delay))), Ok(full)) => points.push(Point {
                    cell: found[*i].cell.clone(),
                    node: target.net.clone(),
                    state: target.level,
                    load: loads[k % loads.len()],
                    qcrit_full: full.judged.expect("a searched full history").bracket.value(),
                    qcrit_reused: bracket.value(),
                    delay_full: full.delay.expect("a checked delay"),
                    delay_reused: delay,
                }),
                (Ok((_, None)), _) => misses.push((found[*i].cell.clone(), format!("{}: the restart gave no clock-to-Q", restarts[n].name))),
                (Err(reason), _) => misses.push((found[*i].cell.clone(), format!("{}: {reason}", restarts[n].name))),
                (_, Err(_)) => unreachable!("a restart runs only after its full history"),
            }
        }
        Ok(Measured { points, misses })
    }

    /// CPU seconds of one DSS row's Qcrit with the full history before every step, and with
    /// the history once and every step from its saved state. Each batch runs alone and
    /// outside the cache, so the CPU time of the finished runs is the row's.
    pub fn reuse_cost(&self, found: &Discovery, target: &Target) -> Result<(f64, f64)> {
        let row = self.row(found, target);
        let load = self.settings.load;

        let before = crate::sim::cpu::children()?;
        let history = Job { name: format!("cost of {}, the history once", row.label()), deck: self.full_deck(found, target, load, false)? };
        let deck = qcrit::deck::qcrit_deck(
            self.decks,
            found,
            target,
            self.condition,
            self.settings,
            self.models,
            &self.netlist(&found.cell),
            &[(HISTORY, None)],
            &Mode::Search,
        )?;
        let search = Job { name: format!("cost of {} from the full history", row.label()), deck };
        let out = self.pool.run_all(&[search], |_, _| Ok(())).remove(0)?;
        let judged = qcrit::judge_search(&row, self.settings, &qcrit::record::parse(&out.stdout)?).map_err(crate::Error)?;
        let without = child_seconds(before, crate::sim::cpu::children()?);

        let before = crate::sim::cpu::children()?;
        let out = self.pool.run_all(&[history], |_, _| Ok(())).remove(0)?;
        let saved = qcrit::judge_saved(&row, self.settings, &qcrit::record::parse(&out.stdout)?, false).map_err(crate::Error)?;
        let file = self.states.join(format!("cost-{}-{}-{}.ic", found.cell, target.net, target.level));
        crate::files::write_atomic(&file, saved.state.text().as_bytes())?;
        let restart = Job { name: format!("cost of {} from its saved state", row.label()), deck: self.restart(found, target, load, &saved, &file)? };
        let out = self.pool.run_all(&[restart], |_, _| Ok(())).remove(0)?;
        let (bracket, _) = qcrit::judge_restart(&row, self.settings, &out.stdout).map_err(crate::Error)?;
        let with = child_seconds(before, crate::sim::cpu::children()?);

        if (bracket.value() - judged.bracket.value()).abs() > QCRIT_BOUND_FC {
            fail!(
                "{}: the saved state gives {:.4} fC against {:.4} fC from the full history, so its cost is not comparable",
                row.label(),
                bracket.value(),
                judged.bracket.value()
            );
        }
        if !(with > 0.0 && without > 0.0) {
            fail!("the cost runs took {with} s and {without} s of CPU time, which no ratio can use");
        }
        Ok((with, without))
    }
}

/// CPU seconds of the children that finished between two readings of their count.
fn child_seconds(before: f64, after: f64) -> f64 {
    after - before
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::tests::{kit, scratch};

    fn point(cell: &str, node: &str, load_ff: f64, qcrit: (f64, f64), delay_ps: (f64, f64)) -> Point {
        Point {
            cell: cell.to_string(),
            node: node.to_string(),
            state: 1,
            load: load_ff * 1e-15,
            qcrit_full: qcrit.0,
            qcrit_reused: qcrit.1,
            delay_full: delay_ps.0 * 1e-12,
            delay_reused: delay_ps.1 * 1e-12,
        }
    }

    fn sample() -> Vec<Point> {
        vec![
            point("sg13g2_dlhrq_1", "qint", 1.0, (11.2034, 11.2034), (95.25, 95.25)),
            point("sg13g2_dlhrq_1", "qint", 39.0, (11.2617, 11.2812), (143.7, 143.1)),
            point("sg13g2_dlhrq_1", "qint_b", 300.0, (42.9412, 42.8891), (412.0, 414.6)),
            point("sg13g2_dfrbp_1", "net6", 39.0, (11.6803, 11.7455), (160.2, 160.5)),
        ]
    }

    fn failure<T: std::fmt::Debug>(result: Result<T>) -> String {
        match result {
            Ok(value) => panic!("expected a failure, got {value:?}"),
            Err(e) => e.0,
        }
    }

    #[test]
    fn relative_errors_by_hand() {
        // 0.28 / 11.20 = 0.025; the swapped reference would give 0.02439 and a sign error -0.025
        let p = point("sg13g2_dlhrq_1", "qint", 39.0, (11.20, 11.48), (100.0, 97.0));
        assert!((p.qcrit_error() - 0.025).abs() < 1e-12, "{}", p.qcrit_error());
        assert!((p.qcrit_difference() - 0.28).abs() < 1e-12);
        // -3 / 100 = -0.03; swapped -0.03093
        assert!((p.delay_error() + 0.03).abs() < 1e-12, "{}", p.delay_error());
    }

    #[test]
    fn cost_interval_holds_the_later_child_alone() {
        // stat lines after a 0.3 s child (20 + 10 ticks) and after a further 0.1 s child
        let stat = |user: u32, system: u32| format!("4242 (nipcharge) S 1 4242 4242 0 -1 4194304 900 0 0 0 250 30 {user} {system} 20 0 9 0 100 1000 200");
        let before = crate::sim::cpu::seconds(&stat(20, 10)).unwrap().1;
        let after = crate::sim::cpu::seconds(&stat(28, 12)).unwrap().1;
        let spent = child_seconds(before, after);
        assert!((spent - 0.1).abs() < 1e-9, "{spent} s");
    }

    #[test]
    fn csv_round_trip() {
        let dir = scratch("loadclaim-round-trip");
        let path = dir.join("loadclaim.csv");
        let points = sample();
        write_csv(&path, &points).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with(&format!("{}\n", COLUMNS.join(","))), "{text}");
        assert!(text.contains("\nsg13g2_dlhrq_1,qint,1,39,11.2617,11.2812,143.7,143.1,"), "{text}");

        let back = read_csv(&path).unwrap();
        assert_eq!(back.len(), points.len());
        for (a, b) in points.iter().zip(&back) {
            assert_eq!((&a.cell, &a.node, a.state), (&b.cell, &b.node, b.state));
            for (x, y) in [
                (a.load, b.load),
                (a.qcrit_full, b.qcrit_full),
                (a.qcrit_reused, b.qcrit_reused),
                (a.delay_full, b.delay_full),
                (a.delay_reused, b.delay_reused),
            ] {
                assert!((x - y).abs() <= 1e-6 * x.abs(), "{x} read back as {y}");
            }
        }
        write_csv(&path, &back).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), text);
    }

    #[test]
    fn garbled_csv_fails_with_its_line() {
        let dir = scratch("loadclaim-garbled");
        let path = dir.join("loadclaim.csv");
        write_csv(&path, &sample()).unwrap();
        let good = std::fs::read_to_string(&path).unwrap();
        let third = good.lines().nth(2).unwrap().to_string();

        let cases = [
            (third.replacen(",39,", ",39,,", 1), ":3: 11 fields where 10 columns"),
            (third.replacen(",11.2617,", ",eleven,", 1), ":3: qcrit_full_fc \"eleven\" is not a number"),
            (third.replacen(",1,39,", ",2,39,", 1), ":3: state is 2"),
            (third.replacen(",1,39,", ",one,39,", 1), ":3: state \"one\" is not 0 or 1"),
            (third.replacen(",143.7,", ",-143.7,", 1), ":3: full-history delay is"),
        ];
        for (line, expected) in cases {
            std::fs::write(&path, good.replacen(&third, &line, 1)).unwrap();
            let message = failure(read_csv(&path));
            assert!(message.contains(&format!("loadclaim.csv{expected}")), "{message}");
        }

        std::fs::write(&path, good.replacen("load_ff", "load_pf", 1)).unwrap();
        assert!(failure(read_csv(&path)).contains("loadclaim.csv:1: the column line"));
        std::fs::write(&path, "").unwrap();
        assert!(failure(read_csv(&path)).contains("is empty, with no column line"));
        let missing = dir.join("none.csv");
        assert!(failure(read_csv(&missing)).starts_with(&missing.display().to_string()));
    }

    #[test]
    fn error_columns_must_agree_with_their_values() {
        let dir = scratch("loadclaim-errors");
        let path = dir.join("loadclaim.csv");
        let p = point("sg13g2_dlhrq_1", "qint", 39.0, (11.20, 11.48), (100.0, 97.0));
        write_csv(&path, std::slice::from_ref(&p)).unwrap();
        let good = std::fs::read_to_string(&path).unwrap();
        assert!(good.ends_with(",0.025,-0.03\n"), "{good}");
        read_csv(&path).unwrap();

        // Swapped reference and sign error, in each error column
        for (from, to, column) in [
            (",0.025,", ",0.0243902,", "qcrit_error"),
            (",0.025,", ",-0.025,", "qcrit_error"),
            (",-0.03\n", ",-0.0309278\n", "delay_error"),
            (",-0.03\n", ",0.03\n", "delay_error"),
        ] {
            std::fs::write(&path, good.replacen(from, to, 1)).unwrap();
            let message = failure(read_csv(&path));
            assert!(message.contains(&format!("loadclaim.csv:2: {column} is")), "{message}");
        }
    }

    #[test]
    fn unwritable_rows_fail() {
        let dir = scratch("loadclaim-unwritable");
        let path = dir.join("loadclaim.csv");
        let mut p = point("sg13g2_dlhrq_1", "qint", 39.0, (11.2, 11.3), (100.0, 101.0));
        p.node = "qint,qint_b".to_string();
        assert!(failure(write_csv(&path, &[p.clone()])).contains("row 1 (sg13g2_dlhrq_1 qint,qint_b): node name"));
        p.node = "qint".to_string();
        p.qcrit_full = 0.0;
        assert!(failure(write_csv(&path, &[p.clone()])).contains("full-history Qcrit is 0"));
        p.qcrit_full = f64::NAN;
        assert!(failure(verdicts(&[p])).contains("full-history Qcrit is NaN"));
        assert!(!path.exists());
    }

    #[test]
    fn verdict_at_the_qcrit_bound() {
        let cell = |reused: f64| vec![point("sg13g2_dlhrq_1", "qint", 39.0, (11.2, reused), (100.0, 100.0))];
        for (reused, holds) in [
            (11.4, true),
            (11.3999, true),
            (11.4001, false),
            (11.0, true),
            (10.9999, false),
        ] {
            let v = verdicts(&cell(reused)).unwrap();
            assert_eq!(v[0].holds, holds, "Qcrit {reused} against 11.2");
        }
    }

    #[test]
    fn verdict_at_the_delay_bound() {
        let cell = |reused: f64| vec![point("sg13g2_dlhrq_1", "qint", 39.0, (11.2, 11.2), (100.0, reused))];
        for (reused, holds) in [
            (102.0, true),
            (101.999, true),
            (102.001, false),
            (98.0, true),
            (97.999, false),
        ] {
            let v = verdicts(&cell(reused)).unwrap();
            assert_eq!(v[0].holds, holds, "delay {reused} ps against 100 ps");
        }
    }

    #[test]
    fn verdict_through_the_csv_at_the_bound() {
        let dir = scratch("loadclaim-bound-csv");
        let path = dir.join("loadclaim.csv");
        let points = vec![
            point("sg13g2_dlhrq_1", "qint", 39.0, (11.2, 11.4), (143.7, 146.574)),
            point("sg13g2_dfrbp_1", "net6", 39.0, (11.68, 11.8801), (160.0, 160.0)),
        ];
        write_csv(&path, &points).unwrap();
        let v = verdicts(&read_csv(&path).unwrap()).unwrap();
        assert_eq!((v[0].holds, v[1].holds), (true, false));
    }

    #[test]
    fn worst_rows_in_either_order() {
        let small = point("sg13g2_dlhrq_1", "qint", 39.0, (11.2, 11.25), (100.0, 103.0));
        let large = point("sg13g2_dlhrq_1", "qint_b", 300.0, (42.9, 42.6), (400.0, 401.0));
        for rows in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let v = verdicts(&rows).unwrap();
            assert_eq!(v.len(), 1);
            assert_eq!(v[0].worst_qcrit.node, "qint_b");
            assert_eq!(v[0].worst_delay.node, "qint");
            assert!(!v[0].holds);
        }
    }

    #[test]
    fn verdicts_per_cell_in_order_of_appearance() {
        let v = verdicts(&sample()).unwrap();
        let cells: Vec<&str> = v.iter().map(|v| v.cell.as_str()).collect();
        assert_eq!(cells, ["sg13g2_dlhrq_1", "sg13g2_dfrbp_1"]);
        assert_eq!(v[0].worst_qcrit.node, "qint_b");
        assert!(v[0].holds);
        assert_eq!(v[1].worst_qcrit.node, "net6");

        let text = verdict_text(&v);
        assert!(
            text.starts_with(
                "sg13g2_dlhrq_1 holds: worst Qcrit difference -0.052 fC at qint_b storing 1 at 300 fF, \
                 worst delay error +0.63 % at qint_b storing 1 at 300 fF\n"
            ),
            "{text}"
        );
    }

    #[test]
    fn empty_sample_has_no_verdict() {
        assert!(failure(verdicts(&[])).contains("sample is empty"));
    }

    #[test]
    fn value_just_past_a_bin_edge_lands_in_the_next_bin() {
        let bins = histogram(&[0.1, 0.1000001, 0.0999999, 0.3, -0.1, -0.1000001], 0.1).unwrap();
        let counts: Vec<(String, usize)> = bins.iter().map(|b| (format!("{:.1}", b.low), b.count)).collect();
        let expected = [("-0.2", 1), ("-0.1", 1), ("0.0", 1), ("0.1", 2), ("0.2", 0), ("0.3", 1)];
        let expected: Vec<(String, usize)> = expected.iter().map(|(l, c)| (l.to_string(), *c)).collect();
        assert_eq!(counts, expected);
        for b in &bins {
            assert!((b.high - b.low - 0.1).abs() < 1e-12);
        }
    }

    #[test]
    fn histogram_runs_from_least_to_greatest_in_either_order() {
        for values in [[0.05, 0.26], [0.26, 0.05]] {
            let bins = histogram(&values, 0.1).unwrap();
            assert_eq!(bins.len(), 3);
            assert_eq!((bins[0].low, bins[0].count), (0.0, 1));
            assert_eq!(bins[2].count, 1);
        }
    }

    #[test]
    fn histogram_limits() {
        assert!(failure(histogram(&[], 0.1)).contains("empty sample"));
        assert!(failure(histogram(&[0.1, f64::NAN], 0.1)).contains("NaN is not a finite number"));
        assert!(failure(histogram(&[0.1, f64::INFINITY], 0.1)).contains("not a finite number"));
        assert!(failure(histogram(&[0.1], 0.0)).contains("width 0 is not a positive number"));
        assert_eq!(histogram(&[0.0, 999.5], 1.0).unwrap().len(), 1000);
        assert!(failure(histogram(&[0.0, 1000.5], 1.0)).contains("more than 1000 bins"));
    }

    #[test]
    fn report_width_steps_up_past_forty_bins() {
        for (values, expected) in [
            ([0.0, 0.395], 0.01),
            ([0.0, 0.405], 0.02),
            ([0.6, -0.3], 0.05),
            ([-3.0, 6.0], 0.5),
            ([-500.0, 500.0], 50.0),
        ] {
            let width = report_width(&values, 0.01).unwrap();
            assert!((width - expected).abs() < 1e-12 * expected, "{values:?} in bins of {width}");
        }
        assert!(failure(report_width(&[0.1, f64::NAN], 0.01)).contains("not a finite number"));
    }

    #[test]
    fn text_histogram_lines() {
        let bins = histogram(&[-0.15, -0.12, -0.11, 0.02], 0.1).unwrap();
        let text = text_histogram(&bins, "%");
        assert_eq!(
            text,
            "  -0.20 % to -0.10 %   ###  3\n  -0.10 % to  0.00 %        0\n   0.00 % to  0.10 %   #    1\n"
        );
        assert_eq!(text_histogram(&[], "fC"), "");
    }

    fn shipped_tt() -> Library {
        Library::read(&kit().stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap()
    }

    #[test]
    fn load_axis_of_the_shipped_tt_library() {
        let axis = load_axis(&shipped_tt()).unwrap();
        for (got, expected) in axis.iter().zip([1e-15, 39e-15, 300e-15]) {
            assert!((got - expected).abs() < 1e-9 * expected, "{got} against {expected}");
        }
    }

    fn good_header() -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/good_header.lib");
        std::fs::read_to_string(path).unwrap()
    }

    /// good_header.lib with its delay template at four loads and one more line replaced
    fn header_with(from: &str, to: &str) -> Result<Library> {
        let text = good_header().replacen(THREE_LOADS, FOUR_LOADS, 1);
        assert!(text.contains(from), "good_header.lib has no {from}");
        Library::parse(&text.replacen(from, to, 1), "edited.lib")
    }

    const THREE_LOADS: &str = "index_2 (\"0.001, 0.01, 0.1\")";
    const FOUR_LOADS: &str = "index_2 (\"0.001, 0.01, 0.05, 0.1\")";

    const DELAY_TEMPLATE: &str = "  lu_table_template (delay_3x3) {";

    #[test]
    fn load_axis_of_small_libraries() {
        // four loads give three, while the three of good_header.lib would take the largest twice
        let axis = load_axis(&header_with("time_unit", "time_unit").unwrap()).unwrap();
        for (got, expected) in axis.iter().zip([1e-15, 50e-15, 100e-15]) {
            assert!((got - expected).abs() < 1e-9 * expected, "{got} against {expected}");
        }
        let message = failure(load_axis(&Library::parse(&good_header(), "good.lib").unwrap()));
        assert!(message.contains("template delay_3x3 has 3 loads in index_2"), "{message}");

        let femto = header_with("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)").unwrap();
        let axis = load_axis(&femto).unwrap();
        assert!((axis[0] - 1e-18).abs() < 1e-27, "{axis:?}");

        let message = failure(load_axis(
            &header_with("variable_2 : total_output_net_capacitance", "variable_2 : related_pin_transition").unwrap(),
        ));
        assert!(message.starts_with("edited.lib: no lu_table_template has variable_2"), "{message}");

        let message = failure(load_axis(&header_with(FOUR_LOADS, "index_2 (\"0.001, 0.01\")").unwrap()));
        assert!(message.contains("template delay_3x3 has 2 loads in index_2"), "{message}");
    }

    #[test]
    fn load_axis_from_two_templates() {
        let second = |index: &str| {
            format!(
                "  lu_table_template (delay_wide) {{\n    variable_1 : input_net_transition;\n    \
                 variable_2 : total_output_net_capacitance;\n    index_1 (\"0.02, 0.5\");\n    \
                 index_2 (\"{index}\");\n  }}\n{DELAY_TEMPLATE}"
            )
        };
        let same = header_with(DELAY_TEMPLATE, &second("0.001, 0.01, 0.05, 0.1")).unwrap();
        assert!(load_axis(&same).is_ok());
        let other = header_with(DELAY_TEMPLATE, &second("0.001, 0.02, 0.05, 0.1")).unwrap();
        let message = failure(load_axis(&other));
        assert!(message.contains("templates delay_wide and delay_3x3 give different index_2"), "{message}");
    }

    #[test]
    fn report_names_the_worst_case_and_the_run() {
        let points = sample();
        let v = verdicts(&points).unwrap();
        let figures = ReportFigures { history: "dss-50".into(), condition: "mos_tt at 27 C and 1.2 V".into(), cpu_minutes: 6.2, reuse: None };
        let text = report(&points, &v, "make loadclaim at commit 0000000", &figures).unwrap();
        assert!(text.starts_with("# Load claim study\n\n## Design\n"), "{text}");
        assert!(text.contains("saved at 1 fF"), "{text}");
        assert!(text.contains("at 1, 39 and 300 fF"), "{text}");
        assert!(text.contains("That gives 4 rows over 2 cells."), "{text}");
        assert!(text.contains("| sg13g2_dfrbp_1 | holds | +0.065 fC | net6 storing 1 at 39 fF | +0.19 % |"), "{text}");
        assert!(
            text.contains("The largest Qcrit difference is +0.065 fC, for net6 of sg13g2_dfrbp_1 storing 1 at 39 fF,"),
            "{text}"
        );
        assert!(text.contains("The largest clock-to-Q error is +0.63 %, for qint_b of sg13g2_dlhrq_1 storing 1 at 300 fF,"));
        assert!(text.contains("was not measured"));
        assert!(text.ends_with("This report was made by make loadclaim at commit 0000000.\n"));

        let figures = ReportFigures { history: "dss-50".into(), condition: "mos_tt at 27 C and 1.2 V".into(), cpu_minutes: 6.2, reuse: Some((4.0, 12.0)) };
        let text = report(&points, &v, "a run", &figures).unwrap();
        assert!(text.contains("One DSS row took 4.0 CPU-seconds with the saved state"), "{text}");
        assert!(text.contains("and 12.0 CPU-seconds in one deck"), "{text}");
        assert!(text.contains("3.00 times as many rows per CPU-minute"), "{text}");

        for reuse in [(12.0, 0.0), (0.0, 4.0), (f64::NAN, 4.0)] {
            let figures = ReportFigures { history: "dss-50".into(), condition: "mos_tt at 27 C and 1.2 V".into(), cpu_minutes: 6.2, reuse: Some(reuse) };
            assert!(failure(report(&points, &v, "a run", &figures)).contains("no ratio can be given"));
        }
        assert!(failure(report(&[], &v, "a run", &figures)).contains("given none"));
    }

    #[test]
    fn sample_takes_the_first_node_of_each_loop_in_both_states() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(Path::new(&root), "ihp-sg13g2").unwrap();
        let found: Vec<Discovery> = ["sg13g2_dfrbp_1", "sg13g2_dlhrq_1"]
            .iter()
            .map(|c| crate::discover::discover(&crate::netlist::spice::read_cell(&kit.stdcell_spice(), c).unwrap()).unwrap())
            .collect();
        let rows: Vec<(usize, String, u8)> = super::sample(&found).into_iter().map(|(i, t)| (i, t.net, t.level)).collect();
        let expected: Vec<(usize, String, u8)> =
            [(0, "net2", 1), (0, "net2", 0), (0, "net6", 1), (0, "net6", 0), (1, "qint_b", 1), (1, "qint_b", 0)]
                .iter()
                .map(|&(i, n, l)| (i, n.to_string(), l))
                .collect();
        assert_eq!(rows, expected);
    }

    #[test]
    fn holding_cells_read_from_the_verdicts() {
        let points = sample();
        let text = verdict_text(&verdicts(&points).unwrap());
        assert_eq!(holding_cells(&text, "v.txt").unwrap(), vec!["sg13g2_dlhrq_1".to_string(), "sg13g2_dfrbp_1".to_string()]);

        // the restart at the first load: 0.04 fC off holds, 0.06 fC off fails
        let first = points[0].load;
        for (off, holding) in [(0.04, vec!["sg13g2_dlhrq_1".to_string(), "sg13g2_dfrbp_1".to_string()]), (0.06, vec!["sg13g2_dfrbp_1".to_string()])] {
            let mut shifted = sample();
            shifted[0].qcrit_reused = shifted[0].qcrit_full + off;
            let mut v = verdicts(&shifted).unwrap();
            mark(&mut v, &shifted, &[], first);
            assert_eq!(holding_cells(&verdict_text(&v), "v.txt").unwrap(), holding, "{off} fC off");
        }

        // a point that could not be measured takes its cell out
        let mut v = verdicts(&points).unwrap();
        mark(&mut v, &points, &[("sg13g2_dfrbp_1".into(), "net6 at 300 fF: the deck stopped".into())], first);
        let text = verdict_text(&v);
        assert!(text.contains("sg13g2_dfrbp_1 fails: net6 at 300 fF: the deck stopped"), "{text}");
        assert_eq!(holding_cells(&text, "v.txt").unwrap(), vec!["sg13g2_dlhrq_1".to_string()]);

        assert_eq!(holding_cells("sg13g2_dfrbp_1 holds: x\ngarbled\n", "v.txt").unwrap_err().0, "v.txt:2: not a verdict line: garbled");
        assert_eq!(holding_cells("", "v.txt").unwrap_err().0, "v.txt: no verdict line");
    }

    #[test]
    fn report_marks_a_failing_cell() {
        let mut points = sample();
        points[1].qcrit_reused = 11.5;
        let v = verdicts(&points).unwrap();
        let figures = ReportFigures { history: "dss-50".into(), condition: "mos_tt at 27 C and 1.2 V".into(), cpu_minutes: 6.2, reuse: None };
        let text = report(&points, &v, "a run", &figures).unwrap();
        assert!(text.contains("| sg13g2_dlhrq_1 | fails | +0.238 fC | qint storing 1 at 39 fF |"), "{text}");
    }
}
