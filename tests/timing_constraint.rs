//! Constraint bisections of sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at tt, in ngspice.

mod common;

use std::path::PathBuf;
use std::time::Instant;

use nipcharge::discover::function::Arc;
use nipcharge::discover::{self, Discovery};
use nipcharge::liberty::Library;
use nipcharge::netlist::spice;
use nipcharge::qcrit::deck::Models;
use nipcharge::sim::{cpu, Pool};
use nipcharge::timing::constraint::{self, ConstraintPoint, Measured};
use nipcharge::timing::{Bench, Edge, Electrical};

struct Cell {
    found: Discovery,
    netlist: PathBuf,
    models: Models,
    electrical: Electrical,
    build: PathBuf,
}

impl Cell {
    fn bench(&self) -> Bench<'_> {
        Bench { decks: Box::leak(common::project().join("decks").into_boxed_path()), found: &self.found, netlist: &self.netlist, models: &self.models, electrical: &self.electrical }
    }

    /// A pool of two workers; `cached` keeps the test's own cache.
    fn pool(&self, cached: bool) -> Pool {
        Pool::new(common::kit(), self.build.join("runs"), cached.then(|| self.build.join("cache")), 2).unwrap()
    }

    fn arc(&self, pin: &str, timing_type: &str) -> Arc {
        self.found.function.arcs.iter().find(|a| a.pin == pin && a.timing_type == timing_type).unwrap_or_else(|| panic!("no {timing_type} arc of {pin}")).clone()
    }
}

/// Discovery of one cell from the kit, its netlist written as discovery writes it, and the tt
/// corner from the shipped header.
fn cell(name: &str) -> Cell {
    let kit = common::kit();
    let build = common::scratch(&format!("constraint-{name}"));
    let subckt = spice::read_cell(&kit.stdcell_spice(), name).unwrap();
    let found = discover::discover(&subckt).unwrap();
    discover::write(&build, &subckt, &found, &kit.stdcell_spice()).unwrap();
    let library = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap();
    let electrical = Electrical::of("tt", &library.header).unwrap();
    Cell { netlist: build.join(format!("netlist/{name}.sp")), found, models: Models::Kit { corner_lib: kit.corner_lib() }, electrical, build }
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
    ConstraintPoint { edge, constrained_slew: constrained, related_slew: related, bracket: None }
}

fn measured(cell: &Cell, pool: &Pool, arc: &Arc, points: &[ConstraintPoint]) -> Vec<Measured> {
    constraint::measure_points(&cell.bench(), pool, arc, points).into_iter().map(|m| m.unwrap()).collect()
}

/// Plain runs of one arc's race at fixed offsets, outside the cache, with the verdict of each.
fn plain(cell: &Cell, pool: &Pool, arc: &Arc, point: &ConstraintPoint, offsets: &[f64]) -> Vec<(f64, bool)> {
    let decks = constraint::fixed_decks(&cell.bench(), arc, point, offsets).unwrap();
    assert_eq!(decks.len(), 1, "one side state");
    let (job, expect) = &decks[0];
    let out = pool.run_all(std::slice::from_ref(job), |_, _| Ok(())).remove(0).unwrap();
    constraint::verdicts(&out.stdout, expect).unwrap()
}

#[test]
fn setup_value_works_and_thirty_percent_short_of_it_fails() {
    let cell = cell("sg13g2_dfrbp_1");
    let pool = cell.pool(false);
    let slew = grid()[0];
    let arc = cell.arc("D", "setup_rising");
    let start = Instant::now();
    let m = measured(&cell, &pool, &arc, &[point(Edge::Rise, slew, slew)]).remove(0);
    eprintln!("setup D rise at {:.1} ps slews: {:.2} ps, {} runs, {:.1} s", slew * 1e12, m.value * 1e12, m.runs, start.elapsed().as_secs_f64());

    let verdicts = plain(&cell, &cell.pool(false), &arc, &point(Edge::Rise, slew, slew), &[m.value, 0.7 * m.value]);
    assert!(verdicts[0].1, "the cell must work at the table value {:e}", m.value);
    assert!(!verdicts[1].1, "the cell must be disturbed 30 % short of {:e}", m.value);
    std::fs::remove_dir_all(&cell.build).ok();
}


#[test]
#[ignore = "prints one deck for a look"]
fn print_one_deck() {
    let cell = cell("sg13g2_dfrbp_1");
    let arc = cell.arc("D", "setup_rising");
    let slew = grid()[0];
    let decks = constraint::fixed_decks(&cell.bench(), &arc, &point(Edge::Rise, slew, slew), &[120e-12]).unwrap();
    std::fs::write("/tmp/proto/rendered.sp", &decks[0].0.deck).unwrap();
    let _ = cpu::children;
}
