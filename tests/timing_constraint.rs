//! Constraint bisections of sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at tt, in ngspice.

mod common;

use std::path::PathBuf;
use std::time::Instant;

use nipcharge::discover::function::Arc;
use nipcharge::discover::{self, Discovery};
use nipcharge::liberty::Library;
use nipcharge::netlist::spice;
use nipcharge::qcrit::deck::Models;
use nipcharge::sim::{cpu, Job, Pool};
use nipcharge::timing::constraint::{self, ConstraintPoint, Measured, Start};
use nipcharge::timing::{Bench, Edge, Electrical};

struct Cell {
    decks: PathBuf,
    found: Discovery,
    netlist: PathBuf,
    models: Models,
    electrical: Electrical,
    build: PathBuf,
}

impl Cell {
    fn bench(&self) -> Bench<'_> {
        Bench { decks: &self.decks, found: &self.found, netlist: &self.netlist, models: &self.models, electrical: &self.electrical }
    }

    /// A pool of two workers; `cached` keeps the test's own cache.
    fn pool(&self, cached: bool) -> Pool {
        Pool::new(common::kit(), self.build.join("runs"), cached.then(|| self.build.join("cache")), 2).unwrap()
    }

    fn arc(&self, pin: &str, timing_type: &str) -> Arc {
        self.found.function.arcs.iter().find(|a| a.pin == pin && a.timing_type == timing_type).unwrap_or_else(|| panic!("no {timing_type} arc of {pin}")).clone()
    }
}

/// One test at a time runs ngspice, each on a pool of at most two workers, so that the file
/// keeps to two processes however many test threads cargo starts.
fn turn() -> std::sync::MutexGuard<'static, ()> {
    static NGSPICE: std::sync::Mutex<()> = std::sync::Mutex::new(());
    NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Discovery of one cell from the kit, its netlist written as discovery writes it, and the tt
/// corner from the shipped header, in a scratch folder of the test's own. Tests run side by
/// side, and one that ends removes its folder.
fn cell(name: &str, test: &str) -> Cell {
    let kit = common::kit();
    let build = common::scratch(&format!("constraint-{test}-{name}"));
    let subckt = spice::read_cell(&kit.stdcell_spice(), name).unwrap();
    let found = discover::discover(&subckt).unwrap();
    discover::write(&build, &subckt, &found, &kit.stdcell_spice()).unwrap();
    let library = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap();
    let electrical = Electrical::of("tt", &library.header).unwrap();
    Cell { decks: common::project().join("decks"), netlist: build.join(format!("netlist/{name}.sp")), found, models: Models::Kit { corner_lib: kit.corner_lib() }, electrical, build }
}

/// The shipped constraint grid's index, from the header's template.
fn grid() -> Vec<f64> {
    let kit = common::kit();
    let library = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap();
    let template = library.header.lu_table_template.iter().find(|t| t.name == "CONSTRAINT_4x4").unwrap();
    let unit = library.header.time_unit.si().unwrap();
    template.index_1.iter().map(|x| x * unit).collect()
}

fn point(edge: Edge, constrained: f64, related: f64) -> ConstraintPoint {
    ConstraintPoint::new(edge, constrained, related)
}

fn measured(cell: &Cell, pool: &Pool, arc: &Arc, points: &[ConstraintPoint]) -> Vec<Measured> {
    constraint::measure_points(&cell.bench(), pool, arc, points).into_iter().map(|m| m.unwrap()).collect()
}

/// A hand-written deck apart from the templates: sg13g2_dfrbp_1 stores 0, then D rises
/// `offset` before the next CLK edge, both ramps of `slew` between 20 and 80 %. It prints
/// clock-to-Q of a 1.5 ns setup and of each offset, and Q's lowest level at the end.
fn plain_setup_deck(cell: &Cell, slew: f64, offsets: &[f64]) -> String {
    let ramp = slew / 0.6;
    let edge = 5e-9;
    let kit = common::kit();
    let mut runs = String::new();
    for (k, offset) in std::iter::once(1.5e-9).chain(offsets.iter().copied()).enumerate() {
        runs.push_str(&format!(
            "alterparam dstart = {:e}\nreset\ntran 1p 8n 0 5p\nmeas tran end_{k} min v(q) from=7.7n to=8n\nlet delay = -1\n\
             if end_{k} > 0.6\n  meas tran q_{k} when v(q)=0.6 rise=last from=4n\n  let delay = (q_{k} - {edge:e}) * 1e12\nend\n\
             echo plain run={k} delay=$&delay end=$&end_{k}\ndestroy all\n",
            edge - offset - ramp / 2.0
        ));
    }
    format!(
        "* plain setup runs\n.lib \"{}\" mos_tt\n.include \"{}\"\n.temp 25\n.param dstart=0\n.option reltol=1e-4 method=gear\n\
         Vdd vdd 0 1.2\nVss vss 0 0\nVrb reset_b 0 1.2\n\
         Vclk clk 0 pwl(0 0 1n 0 {r1:e} 1.2 2n 1.2 {r2:e} 0 {c0:e} 0 {c1:e} 1.2)\n\
         Vd d 0 pwl(0 0 {{dstart}} 0 {{dstart+{ramp:e}}} 1.2)\n\
         Xcell q q_n clk d reset_b vdd vss sg13g2_dfrbp_1\nCq q 0 1f\nCqn q_n 0 1f\n\
         .control\nset num_threads=1\n{runs}.endc\n.end\n",
        kit.corner_lib().display(),
        cell.netlist.display(),
        r1 = 1e-9 + ramp,
        r2 = 2e-9 + ramp,
        c0 = edge - ramp / 2.0,
        c1 = edge + ramp / 2.0,
    )
}

/// The plain deck's clock-to-Q of each run (-1 where Q stays low) and Q's lowest level at
/// the end of it.
fn plain_runs(stdout: &str) -> Vec<(f64, f64)> {
    stdout
        .lines()
        .filter_map(|l| l.trim().strip_prefix("plain run="))
        .map(|l| {
            let words: Vec<&str> = l.split_whitespace().collect();
            let value = |name: &str| words.iter().find_map(|w| w.strip_prefix(name)).unwrap().parse::<f64>().unwrap();
            (value("delay="), value("end="))
        })
        .collect()
}

#[test]
fn setup_value_works_and_thirty_percent_short_of_it_fails() {
    let _turn = turn();
    let cell = cell("sg13g2_dfrbp_1", "thirty-percent");
    let pool = cell.pool(false);
    let slew = grid()[0];
    let arc = cell.arc("D", "setup_rising");
    let start = Instant::now();
    let m = measured(&cell, &pool, &arc, &[point(Edge::Rise, slew, slew)]).remove(0);
    eprintln!("setup D rise at {:.1} ps slews: {:.2} ps, {} runs, {:.1} s", slew * 1e12, m.value * 1e12, m.runs, start.elapsed().as_secs_f64());

    let deck = plain_setup_deck(&cell, slew, &[m.value, 0.7 * m.value]);
    let out = pool.run_all(&[Job { name: "plain setup".into(), deck }], |_, _| Ok(())).remove(0).unwrap();
    let runs = plain_runs(&out.stdout);
    assert_eq!(runs.len(), 3, "{}", out.stdout);
    let (reference, _) = runs[0];
    let works = |(delay, end): (f64, f64)| end > 1.08 && delay <= 1.1 * reference;
    eprintln!("plain runs: clock-to-Q {:.2} ps at 1.5 ns, {:.2} ps at the value, {:.2} ps (Q ends at {:.2} V) 30 % short", reference, runs[1].0, runs[2].0, runs[2].1);
    assert!(works(runs[0]), "the long setup must store 1");
    assert!(works(runs[1]), "the cell must work at the table value {:e}", m.value);
    assert!(!works(runs[2]), "the cell must be disturbed 30 % short of {:e}", m.value);
    std::fs::remove_dir_all(&cell.build).ok();
}


/// Every constraint arc and edge of a cell at the grid's first point, from the wide bracket,
/// and then plain runs of every side state at the value, which must all work, and 30 % short
/// of it (at least 2 ps), where the worst state must fail.
fn every_arc(name: &str) {
    let _turn = turn();
    let cell = cell(name, "every-arc");
    let pool = cell.pool(false);
    let slew = grid()[0];
    let mut misses = Vec::new();
    for arc in cell.found.function.arcs.iter().filter(|a| constraint::is_constraint(&a.timing_type)) {
        for edge in constraint::edges(&cell.bench(), arc).unwrap() {
            let at = point(edge, slew, slew);
            let m = constraint::measure_points(&cell.bench(), &pool, arc, std::slice::from_ref(&at)).remove(0).unwrap();
            let short = m.value - (0.3 * m.value.abs()).max(2e-12);
            let mut text = format!("{name} {} {} {}: {:.2} ps, worst side state {}, {} runs;", arc.pin, arc.timing_type, edge.name(), m.value * 1e12, m.side, m.runs);
            let saved = constraint::fixed_states(&cell.bench(), &pool, arc, std::slice::from_ref(&at)).unwrap();
            let decks = Start::ALL.iter().flat_map(|&start| constraint::fixed_decks(&cell.bench(), arc, &at, &[m.value, short], start, &saved).unwrap());
            for (job, expect, _) in decks {
                let out = pool.run_all(std::slice::from_ref(&job), |_, _| Ok(())).remove(0).unwrap();
                let v = constraint::verdicts(&out.stdout, &expect).unwrap();
                let worst = job.name.contains(&format!(" fixed {} at slews", m.side.replace(", ", " from ")));
                text.push_str(&format!(" {}: {} at the value, {} at {:.2} ps", job.name.rsplit(" fixed ").next().unwrap(), works(v[0].1), works(v[1].1), short * 1e12));
                if !v[0].1 || (worst && v[1].1) {
                    misses.push(job.name.clone());
                }
            }
            eprintln!("{text}");
        }
    }
    assert!(misses.is_empty(), "plain runs disagree with the table value: {misses:?}");
    std::fs::remove_dir_all(&cell.build).ok();
}

fn works(ok: bool) -> &'static str {
    if ok {
        "works"
    } else {
        "fails"
    }
}

#[test]
#[ignore = "about a minute on two cores"]
fn every_arc_of_the_flip_flop() {
    every_arc("sg13g2_dfrbp_1");
}

#[test]
#[ignore = "about a minute on two cores"]
fn every_arc_of_the_latch() {
    every_arc("sg13g2_dlhrq_1");
}

/// Review finding DR18: setup of D rising at D slew 18.6 ps over the first CLK-slew interval,
/// with the midpoint's error against the interpolation of its two ends.
#[test]
fn setup_over_the_first_clock_slew_interval() {
    let _turn = turn();
    let cell = cell("sg13g2_dfrbp_1", "interval");
    let pool = cell.pool(false);
    let index = grid();
    let middle = (index[0] + index[1]) / 2.0;
    let arc = cell.arc("D", "setup_rising");
    let points: Vec<ConstraintPoint> = [index[0], middle, index[1]].iter().map(|&clock| point(Edge::Rise, index[0], clock)).collect();
    let values: Vec<f64> = measured(&cell, &pool, &arc, &points).iter().map(|m| m.value).collect();
    let interpolated = (values[0] + values[2]) / 2.0;
    let bound = (0.05 * values[1].abs()).max(2e-12);
    eprintln!(
        "setup D rise at D slew {:.1} ps, CLK slew {:.1}, {:.1} and {:.1} ps: {:.2}, {:.2} and {:.2} ps; the midpoint interpolates to {:.2} ps, {:.1} % off, bound {:.2} ps",
        index[0] * 1e12,
        index[0] * 1e12,
        middle * 1e12,
        index[1] * 1e12,
        values[0] * 1e12,
        values[1] * 1e12,
        values[2] * 1e12,
        interpolated * 1e12,
        100.0 * (interpolated / values[1] - 1.0),
        bound * 1e12
    );
    assert!(values.iter().all(|v| v.is_finite()));
    std::fs::remove_dir_all(&cell.build).ok();
}

/// One search's cost from the wide bracket and from a neighbour's bracket 20 % off, on one
/// worker, at the grid's first point.
fn search_costs(name: &str, pin: &str, timing_type: &str, edge: Edge) {
    let _turn = turn();
    let cell = cell(name, &format!("costs-{timing_type}"));
    let pool = Pool::new(common::kit(), cell.build.join("runs"), None, 1).unwrap();
    let slew = grid()[0];
    let arc = cell.arc(pin, timing_type);
    let before = cpu::children().unwrap();
    let wide = measured(&cell, &pool, &arc, &[point(edge, slew, slew)]).remove(0);
    let middle = cpu::children().unwrap();
    let near = ConstraintPoint { bracket: Some(constraint::neighbour_bracket(wide.value * 1.2)), ..point(edge, slew, slew) };
    let narrow = measured(&cell, &pool, &arc, &[near]).remove(0);
    let after = cpu::children().unwrap();
    eprintln!(
        "{name} {pin} {timing_type} {}: wide bracket {} runs, {:.1} CPU s; neighbour bracket 20 % off, {} runs, {:.1} CPU s; values {:.2} and {:.2} ps",
        edge.name(),
        wide.runs,
        middle - before,
        narrow.runs,
        after - middle,
        wide.value * 1e12,
        narrow.value * 1e12
    );
    assert!((wide.value - narrow.value).abs() <= constraint::RESOLUTION_PS * 1e-12 * 1.001);
    std::fs::remove_dir_all(&cell.build).ok();
}

#[test]
fn one_bisection_costs() {
    search_costs("sg13g2_dfrbp_1", "D", "setup_rising", Edge::Rise);
}

#[test]
fn one_hold_search_of_the_latch_costs() {
    search_costs("sg13g2_dlhrq_1", "D", "hold_falling", Edge::Rise);
}

/// Every constraint table of sg13g2_dfrbp_1 on the shipped 4×4 grid, on two workers, with the
/// CPU time that they take.
#[test]
#[ignore = "about ten minutes on two cores"]
fn flip_flop_tables_on_the_shipped_grid() {
    let _turn = turn();
    let cell = cell("sg13g2_dfrbp_1", "tables");
    let pool = cell.pool(true);
    let index = grid();
    let start = Instant::now();
    let before = cpu::children().unwrap();
    let mut runs = 0;
    for arc in cell.found.function.arcs.iter().filter(|a| constraint::is_constraint(&a.timing_type)) {
        let begun = Instant::now();
        let filled = constraint::fill(&cell.bench(), &pool, arc, &index, &index).unwrap();
        for f in &filled {
            runs += f.runs;
            let rows: Vec<String> = f.table.values.iter().map(|row| row.iter().map(|v| format!("{:8.2}", v * 1e12)).collect::<Vec<_>>().join(" ")).collect();
            let sides: Vec<&String> = f.sides.iter().flatten().collect();
            eprintln!("{} {} {} ({} runs, {:.0} s):\n  {}\n  worst side states {:?}", arc.pin, arc.timing_type, f.edge.name(), f.runs, begun.elapsed().as_secs_f64(), rows.join("\n  "), sides);
        }
        let model = constraint::constraint_tables(&cell.bench(), &pool, arc, &index, &index).unwrap();
        assert_eq!(model.tables.len(), filled.len(), "the cached tables come back whole");
    }
    let cpu = cpu::children().unwrap() - before;
    eprintln!("all constraint tables: {runs} runs, {:.1} CPU-minutes, {:.1} minutes on two workers", cpu / 60.0, start.elapsed().as_secs_f64() / 60.0);
    std::fs::remove_dir_all(&cell.build).ok();
}

/// Value, runs and CPU time of each point of the fixed speed set of one cell, one point at a
/// time on one worker, from the wide bracket and then from a neighbour's bracket.
fn fixed_set(name: &str, arcs: &[(&str, &str, Option<Edge>, &[(usize, usize)])]) {
    let _turn = turn();
    let cell = cell(name, "fixed-set");
    let pool = Pool::new(common::kit(), cell.build.join("runs"), None, 1).unwrap();
    let index = grid();
    let mut total = 0.0;
    for &(pin, timing_type, only, points) in arcs {
        let arc = cell.arc(pin, timing_type);
        for edge in constraint::edges(&cell.bench(), &arc).unwrap().into_iter().filter(|e| only.map_or(true, |o| o == *e)) {
            for &(i, j) in points {
                let before = cpu::children().unwrap();
                let m = measured(&cell, &pool, &arc, &[point(edge, index[i], index[j])]).remove(0);
                let spent = cpu::children().unwrap() - before;
                // a neighbour 10 % off, as the table fill gives one
                let near = ConstraintPoint { bracket: Some(constraint::neighbour_bracket(m.value * 1.1)), ..point(edge, index[i], index[j]) };
                let before = cpu::children().unwrap();
                let n = measured(&cell, &pool, &arc, &[near]).remove(0);
                let near_spent = cpu::children().unwrap() - before;
                total += spent + near_spent;
                eprintln!(
                    "fixed set: {name} {timing_type} {pin} {} at ({:.2}, {:.2}) ps: wide {:.3} ps, {} runs, {:.2} CPU s; neighbour {:.3} ps, {} runs, {:.2} CPU s",
                    edge.name(),
                    index[i] * 1e12,
                    index[j] * 1e12,
                    m.value * 1e12,
                    m.runs,
                    spent,
                    n.value * 1e12,
                    n.runs,
                    near_spent
                );
            }
        }
    }
    eprintln!("fixed set: {name} all points {total:.2} CPU s");
    std::fs::remove_dir_all(&cell.build).ok();
}

#[test]
#[ignore = "about a minute on one core"]
fn fixed_set_of_the_flip_flop() {
    let points: &[(usize, usize)] = &[(0, 0), (0, 2), (3, 1)];
    fixed_set("sg13g2_dfrbp_1", &[("D", "setup_rising", Some(Edge::Rise), points), ("D", "hold_rising", Some(Edge::Fall), points)]);
}

#[test]
#[ignore = "about a minute on one core"]
fn fixed_set_of_the_latch() {
    let points: &[(usize, usize)] = &[(0, 0)];
    fixed_set("sg13g2_dlhrq_1", &[("D", "setup_falling", None, points), ("RESET_B", "removal_falling", None, points)]);
}

/// A hand-written deck apart from the templates: sg13g2_dlhrq_1 holds 1 with GATE falling and
/// D falling `offset` after it, ramps of slew / 0.6 through the 50 % points. From `other` the
/// latch holds 0 from the DC point until one enabling pulse writes 1: GATE falls 10 ns before
/// the race's closing edge, D rises 7.5 ns before it and GATE rises 5 ns before it, with 100 ps
/// edges. Otherwise the DC point has GATE and D high. It prints Q's lowest level from the
/// closing edge on and its level at the end.
fn plain_hold_deck(netlist: &std::path::Path, other: bool, d_slew: f64, gate_slew: f64, offset: f64) -> String {
    let kit = common::kit();
    let (d_ramp, gate_ramp, edge) = (d_slew / 0.6, gate_slew / 0.6, 12e-9);
    let close = (edge - gate_ramp / 2.0, edge + gate_ramp / 2.0);
    let fall = (edge + offset - d_ramp / 2.0, edge + offset + d_ramp / 2.0);
    let (gate, d) = if other {
        let e = 100e-12;
        (
            format!("pwl(0 1.2 {:e} 1.2 {:e} 0 {:e} 0 {:e} 1.2 {:e} 1.2 {:e} 0)", edge - 10e-9 - e / 2.0, edge - 10e-9 + e / 2.0, edge - 5e-9 - e / 2.0, edge - 5e-9 + e / 2.0, close.0, close.1),
            format!("pwl(0 0 {:e} 0 {:e} 1.2 {:e} 1.2 {:e} 0)", edge - 7.5e-9 - e / 2.0, edge - 7.5e-9 + e / 2.0, fall.0, fall.1),
        )
    } else {
        (format!("pwl(0 1.2 {:e} 1.2 {:e} 0)", close.0, close.1), format!("pwl(0 1.2 {:e} 1.2 {:e} 0)", fall.0, fall.1))
    };
    format!(
        "* plain hold run\n.lib \"{}\" mos_tt\n.include \"{}\"\n.temp 25\n.option reltol=1e-4 method=gear\n\
         Vdd vdd 0 1.2\nVss vss 0 0\nVrb reset_b 0 1.2\nVgate gate 0 {gate}\nVd d 0 {d}\n\
         Xcell q d gate reset_b vdd vss sg13g2_dlhrq_1\nCq q 0 1f\n\
         .control\nset num_threads=1\ntran 1p {stop:e} 0 1p\nmeas tran low min v(q) from={from:e} to={stop:e}\nmeas tran end find v(q) at={end:e}\n\
         echo plain low=$&low end=$&end\n.endc\n.end\n",
        kit.corner_lib().display(),
        netlist.display(),
        from = close.0,
        stop = fall.1 + 3e-9,
        end = fall.1 + 2.9e-9,
    )
}

/// The least offset of D's fall after GATE's at which Q keeps 1, within 10 % of VDD from the
/// closing edge on, bisected to 0.1 ps between an offset that loses it and one that keeps it.
fn plain_hold(pool: &Pool, netlist: &std::path::Path, other: bool, d_slew: f64, gate_slew: f64) -> f64 {
    let keeps = |offset: f64| {
        let deck = plain_hold_deck(netlist, other, d_slew, gate_slew, offset);
        let out = pool.run_all(&[Job { name: format!("plain hold at {offset:e}"), deck }], |_, _| Ok(())).remove(0).unwrap();
        let line = out.stdout.lines().find_map(|l| l.trim().strip_prefix("plain ")).unwrap_or_else(|| panic!("no plain record: {}", out.stdout));
        let figure = |name: &str| line.split_whitespace().find_map(|w| w.strip_prefix(name)).unwrap().parse::<f64>().unwrap();
        figure("low=") > 1.08 && figure("end=") > 1.08
    };
    let (mut lost, mut kept) = (-60e-12, 80e-12);
    assert!(!keeps(lost) && keeps(kept), "the bracket must hold the hold value");
    while kept - lost > 0.1e-12 {
        let middle = 0.5 * (lost + kept);
        if keeps(middle) {
            kept = middle;
        } else {
            lost = middle;
        }
    }
    kept
}

/// Review finding DR39: the hold of D falling of sg13g2_dlhrq_1 at D 100 ps and GATE 350 ps, off
/// the grid, searched from each start and bisected in plain decks of that start. The two
/// starts lie about 2.8 ps apart there, so a start swapped or lost shows.
#[test]
fn latch_hold_from_either_start_agrees_with_a_plain_deck() {
    let _turn = turn();
    let cell = cell("sg13g2_dlhrq_1", "dr39");
    let pool = cell.pool(false);
    let (d_slew, gate_slew) = (100e-12, 350e-12);
    let arc = cell.arc("D", "hold_falling");
    let searched = measured(&cell, &pool, &arc, &[point(Edge::Fall, d_slew, gate_slew)]).remove(0);
    let plain: Vec<f64> = std::thread::scope(|scope| {
        let runs: Vec<_> = [true, false]
            .into_iter()
            .map(|other| {
                let cell = &cell;
                scope.spawn(move || {
                    let pool = Pool::new(common::kit(), cell.build.join(format!("plain-{other}")), None, 1).unwrap();
                    plain_hold(&pool, &cell.netlist, other, d_slew, gate_slew)
                })
            })
            .collect();
        runs.into_iter().map(|r| r.join().unwrap()).collect()
    });
    let of = |start: Start| searched.of(start).unwrap();
    eprintln!(
        "hold at D 100 ps, GATE 350 ps: searched {:.2} ps from other and {:.2} ps settled, plain decks {:.2} and {:.2} ps",
        of(Start::Other) * 1e12,
        of(Start::Settled) * 1e12,
        plain[0] * 1e12,
        plain[1] * 1e12
    );
    assert!((of(Start::Other) - plain[0]).abs() < 0.5e-12, "other: searched {:e} s, plain {:e} s", of(Start::Other), plain[0]);
    assert!((of(Start::Settled) - plain[1]).abs() < 0.5e-12, "settled: searched {:e} s, plain {:e} s", of(Start::Settled), plain[1]);
    assert_eq!(searched.value, of(Start::Other).max(of(Start::Settled)));
    std::fs::remove_dir_all(&cell.build).ok();
}
