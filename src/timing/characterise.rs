//! Characterises one cell at one Liberty corner into a `CellModel`, on refined or committed
//! axes. A refining run starts each arc on the shipped index grid and then simulates the
//! midpoint of every interval along the first and last grid line of the other axis, where the
//! smallest and largest slews and loads bend the tables most. Where the straight line between
//! two points misses a midpoint by more than half the bound, the midpoint joins its axis and its
//! whole row or column is run, at most `ROUNDS` times. A run on committed axes runs exactly the
//! points of the grid file, with no trial points.

use std::collections::BTreeMap;

use super::axes::{GridFile, Makes, Planned, TableAxes};
use super::constraint::{self, ConstraintPoint};
use super::delay::{self, DelayMeasurement};
use super::power;
use super::grid::{insert, midpoints, needs_midpoint};
use super::{Bench, Edge, Table};
use crate::discover::function::Arc;
use crate::discover::Discovery;
use crate::liberty::model::{CellModel, NamedTable, PinModel, PowerModel, TimingModel};
use crate::liberty::{Header, Template};
use crate::sim::Pool;
use crate::{fail, Result};

/// Refinement rounds of one table.
pub const ROUNDS: usize = 3;

/// Uncertainty of a constraint value, its bisection's last bracket.
const RESOLUTION: f64 = constraint::RESOLUTION_PS * 1e-12;

/// The index grids of the shipped header, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct Grids {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub constrained: Vec<f64>,
    pub related: Vec<f64>,
}

impl Grids {
    /// Reads the delay template (input_net_transition by total_output_net_capacitance) and the
    /// two-axis constraint template of the header.
    pub fn of(header: &Header) -> Result<Grids> {
        let time = header.time_unit.si()?;
        let load = header.capacitive_load_unit.si()?;
        let find = |v1: &str, v2: &str| -> Result<&Template> {
            let found: Vec<&Template> = header
                .lu_table_template
                .iter()
                .filter(|t| t.variable_1 == v1 && t.variable_2.as_deref() == Some(v2))
                .collect();
            match found.as_slice() {
                [one] => Ok(one),
                [] => fail!("header {} has no lu_table_template of {v1} by {v2}", header.name),
                _ => fail!("header {} has {} lu_table_templates of {v1} by {v2}", header.name, found.len()),
            }
        };
        let delay = find("input_net_transition", "total_output_net_capacitance")?;
        let constraint = find("constrained_pin_transition", "related_pin_transition")?;
        let scale = |axis: &[f64], unit: f64| axis.iter().map(|x| x * unit).collect::<Vec<f64>>();
        let second = |t: &Template| -> Result<Vec<f64>> {
            match &t.index_2 {
                Some(axis) => Ok(axis.clone()),
                None => fail!("template {} has no index_2", t.name),
            }
        };
        Ok(Grids {
            slews: scale(&delay.index_1, time),
            loads: scale(&second(delay)?, load),
            constrained: scale(&constraint.index_1, time),
            related: scale(&second(constraint)?, time),
        })
    }
}

/// Table kinds of one output edge.
fn delay_kinds(edge: Edge) -> (&'static str, &'static str, &'static str) {
    match edge {
        Edge::Rise => ("cell_rise", "rise_transition", "rise_power"),
        Edge::Fall => ("cell_fall", "fall_transition", "fall_power"),
    }
}

fn key(x: f64, y: f64) -> (u64, u64) {
    (x.to_bits(), y.to_bits())
}

fn arc_label(arc: &Arc) -> String {
    let when = arc.when.as_deref().map(|w| format!(" when {w}")).unwrap_or_default();
    format!("{} from {} {}{when}", arc.pin, arc.related_pin, arc.timing_type)
}

fn ps(x: f64) -> String {
    format!("{:.4} ps", x * 1e12)
}

/// How far a midpoint lies from the straight line between the ends of its interval.
fn off_the_line(low: f64, high: f64, middle: f64) -> f64 {
    middle - 0.5 * (low + high)
}

/// The reason that a midpoint joins its axis, as the run's report gives it.
fn off_note(kind: &str, low: f64, high: f64, middle: f64) -> String {
    format!("{kind} {} off the line", ps(off_the_line(low, high, middle)))
}

fn quantity(x: f64, axis: &str) -> String {
    if axis == "load" {
        format!("{:.4} fF", x * 1e15)
    } else {
        ps(x)
    }
}

/// Delay, transition and energy of one arc over the refined grid.
fn delay_arc(bench: &Bench, pool: &Pool, arc: &Arc, grids: &Grids, added: &mut Vec<String>) -> Result<(TimingModel, PowerModel)> {
    let mut xs = grids.slews.clone();
    let mut ys = grids.loads.clone();
    let mut seen: BTreeMap<(u64, u64), Vec<DelayMeasurement>> = BTreeMap::new();
    let run = |points: Vec<(f64, f64)>, seen: &mut BTreeMap<(u64, u64), Vec<DelayMeasurement>>| -> Result<()> {
        let points: Vec<(f64, f64)> = points.into_iter().filter(|(x, y)| !seen.contains_key(&key(*x, *y))).collect();
        if points.is_empty() {
            return Ok(());
        }
        let measured = delay::measure_arc(bench, pool, arc, &points)?;
        if measured.len() != points.len() {
            fail!("{}: {} measurements for {} points", arc_label(arc), measured.len(), points.len())
        }
        for ((x, y), m) in points.into_iter().zip(measured) {
            if m.is_empty() {
                fail!("{}: no output edge at slew {} and load {}", arc_label(arc), ps(x), quantity(y, "load"))
            }
            seen.insert(key(x, y), m);
        }
        Ok(())
    };

    let grid = delay::grid_points;
    run(grid(&xs, &ys), &mut seen)?;

    for _ in 0..ROUNDS {
        let mid_x = midpoints(&xs);
        let mid_y = midpoints(&ys);
        let lines_y = [ys[0], ys[ys.len() - 1]];
        let lines_x = [xs[0], xs[xs.len() - 1]];
        run(grid(&mid_x, &lines_y), &mut seen)?;
        run(grid(&lines_x, &mid_y), &mut seen)?;

        // a midpoint joins its axis where any edge's delay or transition leaves the line
        let off = |a: &[DelayMeasurement], b: &[DelayMeasurement], m: &[DelayMeasurement]| -> Option<String> {
            for mm in m {
                let pick = |s: &[DelayMeasurement]| s.iter().find(|d| d.edge == mm.edge).cloned();
                let (Some(aa), Some(bb)) = (pick(a), pick(b)) else { continue };
                let (delay_kind, transition_kind, _) = delay_kinds(mm.edge);
                if needs_midpoint(aa.delay, bb.delay, mm.delay, 0.0) {
                    return Some(off_note(delay_kind, aa.delay, bb.delay, mm.delay));
                }
                if needs_midpoint(aa.transition, bb.transition, mm.transition, 0.0) {
                    return Some(off_note(transition_kind, aa.transition, bb.transition, mm.transition));
                }
            }
            None
        };
        let mut new_x = Vec::new();
        for (i, &m) in mid_x.iter().enumerate() {
            for &y in &lines_y {
                if let Some(why) = off(&seen[&key(xs[i], y)], &seen[&key(xs[i + 1], y)], &seen[&key(m, y)]) {
                    added.push(format!("{}: slew {} added, {why} at load {}", arc_label(arc), ps(m), quantity(y, "load")));
                    new_x.push(m);
                    break;
                }
            }
        }
        let mut new_y = Vec::new();
        for (j, &m) in mid_y.iter().enumerate() {
            for &x in &lines_x {
                if let Some(why) = off(&seen[&key(x, ys[j])], &seen[&key(x, ys[j + 1])], &seen[&key(x, m)]) {
                    added.push(format!("{}: load {} added, {why} at slew {}", arc_label(arc), quantity(m, "load"), ps(x)));
                    new_y.push(m);
                    break;
                }
            }
        }
        if new_x.is_empty() && new_y.is_empty() {
            break;
        }
        for x in new_x {
            insert(&mut xs, x)?;
        }
        for y in new_y {
            insert(&mut ys, y)?;
        }
        run(grid(&xs, &ys), &mut seen)?;
    }

    // tables of each output edge that every point gives
    let edges: Vec<Edge> = seen[&key(xs[0], ys[0])].iter().map(|m| m.edge).collect();
    let mut timing = TimingModel {
        related_pin: arc.related_pin.clone(),
        timing_type: arc.timing_type.clone(),
        timing_sense: arc.timing_sense.clone(),
        when: arc.when.clone(),
        tables: Vec::new(),
    };
    let mut power = PowerModel { related_pin: Some(arc.related_pin.clone()), when: arc.when.clone(), tables: Vec::new() };
    for edge in edges {
        let (delay_kind, transition_kind, power_kind) = delay_kinds(edge);
        let mut values = [Vec::new(), Vec::new(), Vec::new()];
        for &x in &xs {
            let mut rows = [Vec::new(), Vec::new(), Vec::new()];
            for &y in &ys {
                let Some(m) = seen[&key(x, y)].iter().find(|m| m.edge == edge) else {
                    fail!("{}: no {} edge at slew {} and load {}", arc_label(arc), edge.name(), ps(x), quantity(y, "load"))
                };
                rows[0].push(m.delay);
                rows[1].push(m.transition);
                rows[2].push(m.energy);
            }
            for (v, r) in values.iter_mut().zip(rows) {
                v.push(r);
            }
        }
        let [delays, transitions, energies] = values;
        let table = |v: Vec<Vec<f64>>| Table::new(xs.clone(), ys.clone(), v);
        let named = |kind: &str, variable_1: &str, table: Table| NamedTable {
            kind: kind.to_string(),
            variable_1: variable_1.to_string(),
            variable_2: Some("total_output_net_capacitance".to_string()),
            table,
        };
        timing.tables.push(named(delay_kind, "input_net_transition", table(delays)?));
        timing.tables.push(named(transition_kind, "input_net_transition", table(transitions)?));
        power.tables.push(named(power_kind, "input_transition_time", table(energies)?));
    }
    Ok((timing, power))
}

/// The constrained-pin edge of a constraint table kind.
fn constraint_edge(kind: &str) -> Result<Edge> {
    match kind {
        "rise_constraint" => Ok(Edge::Rise),
        "fall_constraint" => Ok(Edge::Fall),
        other => fail!("constraint table of kind {other}"),
    }
}

/// Refines the tables of one constraint arc in the same way, each point a bisection that starts
/// from the value that the grid interpolates there.
fn constraint_arc(bench: &Bench, pool: &Pool, arc: &Arc, grids: &Grids, added: &mut Vec<String>) -> Result<TimingModel> {
    let mut timing = constraint::constraint_tables(bench, pool, arc, &grids.constrained, &grids.related)?;
    for named in timing.tables.iter_mut() {
        let edge = constraint_edge(&named.kind)?;
        let one_axis = named.table.index_2.is_empty();
        let mut xs = named.table.index_1.clone();
        let mut ys = if one_axis { vec![0.0] } else { named.table.index_2.clone() };
        let mut seen: BTreeMap<(u64, u64), f64> = BTreeMap::new();
        for (i, &x) in xs.iter().enumerate() {
            for (j, &y) in ys.iter().enumerate() {
                seen.insert(key(x, y), named.table.values[i][j]);
            }
        }
        let label = format!("{} {}", arc_label(arc), named.kind);
        let run = |points: Vec<(f64, f64, f64)>, seen: &mut BTreeMap<(u64, u64), f64>| -> Result<()> {
            let points: Vec<(f64, f64, f64)> = points.into_iter().filter(|(x, y, _)| !seen.contains_key(&key(*x, *y))).collect();
            let requests: Vec<ConstraintPoint> = points
                .iter()
                .map(|&(x, y, guess)| {
                    // a pulse has one slew, which both pins of the arc take
                    let (constrained_slew, related_slew) = if one_axis { (x, x) } else { (x, y) };
                    ConstraintPoint { bracket: Some(constraint::table_bracket(guess)), ..ConstraintPoint::new(edge, constrained_slew, related_slew) }
                })
                .collect();
            let results = constraint::measure_constraints(bench, pool, arc, &requests);
            for ((x, y, _), result) in points.into_iter().zip(results) {
                let value = result.map_err(|e| crate::Error(format!("{label} at {} and {}: {e}", ps(x), ps(y))))?;
                seen.insert(key(x, y), value);
            }
            Ok(())
        };
        for _ in 0..ROUNDS {
            let lines_y: Vec<f64> = if one_axis { vec![0.0] } else { vec![ys[0], ys[ys.len() - 1]] };
            let lines_x = vec![xs[0], xs[xs.len() - 1]];
            let mid_x = midpoints(&xs);
            let mid_y = if one_axis { Vec::new() } else { midpoints(&ys) };
            let mut trial = Vec::new();
            for &m in &mid_x {
                for &y in &lines_y {
                    trial.push((m, y, interpolated_partial(&seen, &xs, &ys, m, y, one_axis)?));
                }
            }
            for &m in &mid_y {
                for &x in &lines_x {
                    trial.push((x, m, interpolated_partial(&seen, &xs, &ys, x, m, one_axis)?));
                }
            }
            run(trial, &mut seen)?;

            let mut new_x = Vec::new();
            for (i, &m) in mid_x.iter().enumerate() {
                if let Some(&y) = lines_y.iter().find(|&&y| needs_midpoint(seen[&key(xs[i], y)], seen[&key(xs[i + 1], y)], seen[&key(m, y)], RESOLUTION)) {
                    let axis = if one_axis { "slew" } else { "constrained slew" };
                    let off = off_the_line(seen[&key(xs[i], y)], seen[&key(xs[i + 1], y)], seen[&key(m, y)]);
                    added.push(format!("{label}: {axis} {} added, {} off the line", ps(m), ps(off)));
                    new_x.push(m);
                }
            }
            let mut new_y = Vec::new();
            for (j, &m) in mid_y.iter().enumerate() {
                if let Some(&x) = lines_x.iter().find(|&&x| needs_midpoint(seen[&key(x, ys[j])], seen[&key(x, ys[j + 1])], seen[&key(x, m)], RESOLUTION)) {
                    let off = off_the_line(seen[&key(x, ys[j])], seen[&key(x, ys[j + 1])], seen[&key(x, m)]);
                    added.push(format!("{label}: related slew {} added, {} off the line at constrained slew {}", ps(m), ps(off), ps(x)));
                    new_y.push(m);
                }
            }
            if new_x.is_empty() && new_y.is_empty() {
                break;
            }

            // the rest of each new row and column, guessed from the grid before it grew
            let (old_x, old_y) = (xs.clone(), ys.clone());
            for x in new_x {
                insert(&mut xs, x)?;
            }
            for y in new_y {
                insert(&mut ys, y)?;
            }
            let mut fill = Vec::new();
            for &x in &xs {
                for &y in &ys {
                    if !seen.contains_key(&key(x, y)) {
                        fill.push((x, y, interpolated_partial(&seen, &old_x, &old_y, x, y, one_axis)?));
                    }
                }
            }
            run(fill, &mut seen)?;
        }

        let values: Vec<Vec<f64>> = xs.iter().map(|&x| ys.iter().map(|&y| seen[&key(x, y)]).collect()).collect();
        named.table = if one_axis { Table::new(xs, vec![], values)? } else { Table::new(xs, ys, values)? };
    }
    Ok(timing)
}

/// Interpolation on a grid whose every point is known.
fn interpolated_partial(seen: &BTreeMap<(u64, u64), f64>, xs: &[f64], ys: &[f64], x: f64, y: f64, one_axis: bool) -> Result<f64> {
    let values: Vec<Vec<f64>> = xs.iter().map(|&a| ys.iter().map(|&b| seen[&key(a, b)]).collect()).collect();
    let table = if one_axis { Table::new(xs.to_vec(), vec![], values)? } else { Table::new(xs.to_vec(), ys.to_vec(), values)? };
    table.interpolate(x, y)
}

/// Where the axes of each table come from.
#[derive(Debug, Clone, Copy)]
pub enum Axes<'a> {
    /// The shipped grid, refined by trial midpoints.
    Refined,
    /// A committed grid file, run as it stands.
    Committed(&'a GridFile),
}

/// A cell's model with the axes of every table that was run, left-out tables included.
#[derive(Debug, Clone, PartialEq)]
pub struct Characterised {
    pub model: CellModel,
    pub axes: Vec<TableAxes>,
}

/// The tables that one arc makes, known before any run.
pub fn makes(bench: &Bench, arc: &Arc) -> Result<Makes> {
    if constraint::is_constraint(&arc.timing_type) {
        Ok(Makes::Constraint { edges: constraint::edges(bench, arc)?, pulse: constraint::one_axis(&arc.timing_type) })
    } else {
        Ok(Makes::Delay(delay::output_edges(arc)?))
    }
}

/// One timing group to run: its arc, name, dropped tables and, on committed axes, its points.
struct Group<'a> {
    arc: &'a Arc,
    label: String,
    dropped: Vec<String>,
    planned: Option<Planned>,
}

/// Every arc, pin and state of one cell at one corner, less what `leave_out` names: a whole
/// timing group by its name (`Q_N from RESET_B preset`), or one table of it by its name and
/// kind (`D from CLK setup_rising fall_constraint`).
pub fn characterise(bench: &Bench, pool: &Pool, header: &Header, area: f64, leave_out: &[String], axes: Axes) -> Result<Characterised> {
    let found = bench.found;
    let grids = Grids::of(header)?;
    let names_table = |l: &str, a: &Arc| l.strip_prefix(arc_label(a).as_str()).and_then(|k| k.strip_prefix(' ')).map(str::to_string);
    if let Some(l) = leave_out.iter().find(|l| !found.function.arcs.iter().any(|a| arc_label(a) == **l || names_table(l, a).is_some())) {
        fail!("{}: no timing group or table to leave out is named '{l}'", found.cell)
    }

    // every group's tables, and on committed axes its points, before any run
    let mut groups = Vec::new();
    let mut known = Vec::new();
    for arc in &found.function.arcs {
        let label = arc_label(arc);
        if leave_out.contains(&label) {
            eprintln!("{}: {label} left out", found.cell);
            known.push((label, None));
            continue;
        }
        let made = makes(bench, arc)?;
        let dropped: Vec<String> = leave_out.iter().filter_map(|l| names_table(l, arc)).collect();
        if let Some(kind) = dropped.iter().find(|k| !made.kinds().contains(k)) {
            fail!("{}: {label} has no {kind} table to leave out", found.cell)
        }
        let planned = match axes {
            Axes::Refined => None,
            Axes::Committed(grid) => Some(grid.plan(&label, &made, &dropped)?),
        };
        known.push((label.clone(), Some(made)));
        groups.push(Group { arc, label, dropped, planned });
    }
    if let Axes::Committed(grid) = axes {
        grid.check_known(&known)?;
    }

    let mut added = Vec::new();
    let mut ran = Vec::new();
    let mut timing: BTreeMap<String, Vec<TimingModel>> = BTreeMap::new();
    let mut power: BTreeMap<String, Vec<PowerModel>> = BTreeMap::new();
    for Group { arc, label, dropped, planned } in groups {
        let start = crate::sim::cpu::own_and_children()?;
        let before = added.len();
        let mut t = match planned {
            None if constraint::is_constraint(&arc.timing_type) => constraint_arc(bench, pool, arc, &grids, &mut added)?,
            None => {
                let (t, p) = delay_arc(bench, pool, arc, &grids, &mut added)?;
                power.entry(arc.pin.clone()).or_default().push(p);
                t
            }
            Some(Planned::Constraint(tables)) => constraint::constraint_tables_on(bench, pool, arc, &tables)?,
            Some(Planned::Delay { slews, loads }) => {
                let (t, p) = delay::delay_tables(bench, pool, arc, &slews, &loads)?;
                power.entry(arc.pin.clone()).or_default().push(p);
                t
            }
        };
        ran.extend(t.tables.iter().map(|n| TableAxes { group: label.clone(), kind: n.kind.clone(), index_1: n.table.index_1.clone(), index_2: n.table.index_2.clone() }));
        t.tables.retain(|n| !dropped.contains(&n.kind));
        for kind in &dropped {
            eprintln!("{}: {label} {kind} left out", found.cell);
        }
        timing.entry(arc.pin.clone()).or_default().push(t);
        let seconds = crate::sim::cpu::own_and_children()? - start;
        eprintln!("{}: {label}, {} points added, {seconds:.0} CPU-seconds", found.cell, added.len() - before);
    }

    for (pin, p) in power::input_power(bench, pool, &grids.slews)? {
        power.entry(pin).or_default().push(p);
    }
    let capacitance: BTreeMap<String, (f64, f64)> =
        power::pin_capacitance_at(bench, pool, grids.slews[0])?.into_iter().map(|(pin, rise, fall)| (pin, (rise, fall))).collect();
    let leakage = power::leakage(bench, pool)?;

    let pins = pin_models(found, &grids, &capacitance, &mut timing, &mut power)?;
    if let Some(pin) = timing.keys().chain(power.keys()).next() {
        fail!("{}: arcs on {pin}, which is no port of the cell", found.cell)
    }

    let model = CellModel {
        cell: found.cell.clone(),
        corner: bench.electrical.name.clone(),
        area,
        group: found.function.group.clone(),
        clock_gating_integrated_cell: found.function.clock_gating.clone(),
        statetable: found.function.statetable.clone(),
        leakage,
        pins,
        added_points: added,
    };
    Ok(Characterised { model, axes: ran })
}

/// Pin attributes of discovery that the model takes.
const PIN_ATTRIBUTES: [&str; 8] = [
    "clock",
    "nextstate_type",
    "clock_gate_clock_pin",
    "clock_gate_enable_pin",
    "clock_gate_test_pin",
    "clock_gate_out_pin",
    "direction",
    "internal_node",
];

/// The cell's internal pins, outputs and inputs with discovery's attributes, each taking its
/// timing and power groups out of the maps.
fn pin_models(
    found: &Discovery,
    grids: &Grids,
    capacitance: &BTreeMap<String, (f64, f64)>,
    timing: &mut BTreeMap<String, Vec<TimingModel>>,
    power: &mut BTreeMap<String, Vec<PowerModel>>,
) -> Result<Vec<PinModel>> {
    let cell = &found.cell;
    let attributes = &found.function.attributes;
    let internal: Vec<&str> =
        attributes.iter().filter(|a| a.name == "direction" && a.value == "internal").map(|a| a.pin.as_str()).collect();
    for a in attributes {
        let port = found.inputs.contains(&a.pin) || found.outputs.contains(&a.pin);
        if !PIN_ATTRIBUTES.contains(&a.name.as_str()) {
            fail!("{cell}: attribute {} of {} is none that a cell model takes", a.name, a.pin)
        }
        if !port && !internal.contains(&a.pin.as_str()) {
            fail!("{cell}: attribute {} names {}, which is neither a port nor an internal pin", a.name, a.pin)
        }
        if a.name == "direction" && (port || a.value != "internal") {
            fail!("{cell}: direction {} of {} is not that of an internal pin", a.value, a.pin)
        }
    }
    let attribute = |pin: &str, name: &str| attributes.iter().find(|a| a.pin == pin && a.name == name).map(|a| a.value.clone());
    let flag = |pin: &str, name: &str| -> Result<bool> {
        match attribute(pin, name).as_deref() {
            None | Some("false") => Ok(false),
            Some("true") => Ok(true),
            Some(other) => fail!("{cell}: {name} of {pin} is {other}, but must be true or false"),
        }
    };
    let flagged = |pin: PinModel| -> Result<PinModel> {
        Ok(PinModel {
            clock: flag(&pin.name, "clock")?,
            clock_gate_clock_pin: flag(&pin.name, "clock_gate_clock_pin")?,
            clock_gate_enable_pin: flag(&pin.name, "clock_gate_enable_pin")?,
            clock_gate_test_pin: flag(&pin.name, "clock_gate_test_pin")?,
            clock_gate_out_pin: flag(&pin.name, "clock_gate_out_pin")?,
            nextstate_type: attribute(&pin.name, "nextstate_type"),
            ..pin
        })
    };
    if let Some(o) = found.function.outputs.iter().find(|o| !found.outputs.contains(&o.pin)) {
        fail!("{cell}: {} is given for {}, which is no output", o.attribute, o.pin)
    }

    let mut pins = Vec::new();
    for name in internal {
        let Some(node) = attribute(name, "internal_node") else { fail!("{cell}: internal pin {name} has no internal_node") };
        pins.push(flagged(PinModel { internal_node: Some(node), ..PinModel::bare(name, "internal") })?);
    }
    for output in &found.outputs {
        let mut pin = PinModel {
            max_capacitance: grids.loads.last().copied(),
            min_capacitance: grids.loads.first().copied(),
            timing: timing.remove(output).unwrap_or_default(),
            internal_power: power.remove(output).unwrap_or_default(),
            ..PinModel::bare(output, "output")
        };
        for o in found.function.outputs.iter().filter(|o| &o.pin == output) {
            let slot = match o.attribute.as_str() {
                "function" => &mut pin.function,
                "state_function" => &mut pin.state_function,
                other => fail!("{cell}: {other} of {output} is neither function nor state_function"),
            };
            if slot.replace(o.value.clone()).is_some() {
                fail!("{cell}: {} of {output} is given twice", o.attribute)
            }
        }
        pins.push(flagged(pin)?);
    }
    for input in &found.inputs {
        let Some(&(rise, fall)) = capacitance.get(input) else { fail!("{cell}: no capacitance of input {input}") };
        pins.push(flagged(PinModel {
            capacitance: Some(0.5 * (rise + fall)),
            rise_capacitance: Some(rise),
            fall_capacitance: Some(fall),
            max_transition: grids.slews.last().copied(),
            timing: timing.remove(input).unwrap_or_default(),
            internal_power: power.remove(input).unwrap_or_default(),
            ..PinModel::bare(input, "input")
        })?);
    }
    Ok(pins)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::discover::function::PinAttribute;

    #[test]
    fn a_midpoint_note_gives_its_distance_from_the_line() {
        // ends of 100 and 140 ps put the line at 120 ps
        assert_eq!(off_note("rise_transition", 100e-12, 140e-12, 140e-12), "rise_transition 20.0000 ps off the line");
        assert_eq!(off_note("cell_fall", 140e-12, 100e-12, 110e-12), "cell_fall -10.0000 ps off the line");
    }

    fn discovered(cell: &str) -> Discovery {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(std::path::Path::new(&root), "ihp-sg13g2").unwrap();
        crate::discover::discover(&crate::netlist::spice::read_cell(&kit.stdcell_spice(), cell).unwrap()).unwrap()
    }

    /// Made-up grids and input capacitances, and no arcs.
    fn pins_of(found: &Discovery) -> Result<Vec<PinModel>> {
        let grids = Grids { slews: vec![1e-11, 1e-9], loads: vec![1e-15, 1e-13], constrained: vec![], related: vec![] };
        let capacitance = found.inputs.iter().map(|i| (i.clone(), (2e-15, 1e-15))).collect();
        pin_models(found, &grids, &capacitance, &mut BTreeMap::new(), &mut BTreeMap::new())
    }

    #[test]
    fn clock_gate_pins_take_discovery_attributes() {
        let found = discovered("sg13g2_slgcp_1");
        let pins = pins_of(&found).unwrap();
        let names: Vec<(&str, &str)> = pins.iter().map(|p| (p.name.as_str(), p.direction.as_str())).collect();
        assert_eq!(names, [("int_GATE", "internal"), ("GCLK", "output"), ("CLK", "input"), ("GATE", "input"), ("SCE", "input")]);
        assert_eq!(pins[0], PinModel { internal_node: Some("int_GATE".into()), ..PinModel::bare("int_GATE", "internal") });
        assert_eq!((pins[1].function.as_deref(), pins[1].state_function.as_deref()), (None, Some("CLK*int_GATE")));
        let flags = |p: &PinModel| (p.clock, p.clock_gate_flags().map(|(_, f)| f));
        assert_eq!(flags(&pins[1]), (false, [false, false, false, true]));
        assert_eq!(flags(&pins[2]), (true, [true, false, false, false]));
        assert_eq!(flags(&pins[3]), (false, [false, true, false, false]));
        assert_eq!(flags(&pins[4]), (false, [false, false, true, false]));
        assert!((pins[2].capacitance.unwrap() - 1.5e-15).abs() < 1e-27, "{:?}", pins[2].capacitance);
        assert_eq!((pins[2].rise_capacitance, pins[2].fall_capacitance, pins[2].max_transition), (Some(2e-15), Some(1e-15), Some(1e-9)));

        // a flip-flop keeps its function, clock and nextstate_type and has no internal pin
        let flop = discovered("sg13g2_sdfbbp_1");
        let pins = pins_of(&flop).unwrap();
        assert!(pins.iter().all(|p| p.direction != "internal" && p.state_function.is_none() && p.clock_gate_flags().iter().all(|(_, f)| !f)));
        assert_eq!(pins.iter().find(|p| p.name == "Q").unwrap().function.as_deref(), Some("IQ"));
        assert!(pins.iter().find(|p| p.name == "CLK").unwrap().clock);
        assert_eq!(pins.iter().find(|p| p.name == "SCE").unwrap().nextstate_type.as_deref(), Some("scan_enable"));
    }

    #[test]
    fn garbled_discovery_attributes_fail() {
        let found = discovered("sg13g2_slgcp_1");
        let attribute = |pin: &str, name: &str, value: &str| PinAttribute { pin: pin.into(), name: name.into(), value: value.into() };
        type Change = Box<dyn Fn(&mut Discovery)>;
        let cases: [(&str, Change); 6] = [
            ("clock_gate_test_pin of SCE is yes, but must be true or false", Box::new(|f| f.function.attributes[4].value = "yes".into())),
            ("attribute signal_type of SCE is none that a cell model takes", Box::new(move |f| f.function.attributes.push(attribute("SCE", "signal_type", "test_scan_enable")))),
            ("attribute clock names net6, which is neither a port nor an internal pin", Box::new(move |f| f.function.attributes.push(attribute("net6", "clock", "true")))),
            ("internal pin int_GATE has no internal_node", Box::new(|f| f.function.attributes.retain(|a| a.name != "internal_node"))),
            ("next_state of GCLK is neither function nor state_function", Box::new(|f| f.function.outputs[0].attribute = "next_state".into())),
            ("state_function of GCLK is given twice", Box::new(|f| f.function.outputs.push(f.function.outputs[0].clone()))),
        ];
        for (expected, change) in cases {
            let mut garbled = found.clone();
            change(&mut garbled);
            let message = pins_of(&garbled).unwrap_err().0;
            assert_eq!(message, format!("sg13g2_slgcp_1: {expected}"));
        }
    }

    #[test]
    fn constraint_kinds_give_the_constrained_edge() {
        assert_eq!(constraint_edge("rise_constraint").unwrap(), Edge::Rise);
        assert_eq!(constraint_edge("fall_constraint").unwrap(), Edge::Fall);
        assert!(constraint_edge("cell_rise").is_err());
    }
}
