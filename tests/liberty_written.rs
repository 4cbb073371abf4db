//! Checks of the written tt library of the CI cells, run by `make liberty-tests` after
//! `make liberty`. They read `build/lib/tt/cells/CELL.json`, so a missing model fails them.

mod common;

use nipcharge::discover;
use nipcharge::liberty::model::CellModel;
use nipcharge::liberty::Library;
use nipcharge::qcrit::deck::Models;
use nipcharge::sim::Pool;
use nipcharge::timing::constraint::{self, ConstraintPoint};
use nipcharge::timing::grid::{bound, within_bound};
use nipcharge::timing::{Bench, Edge, Electrical};

fn model(cell: &str) -> CellModel {
    let path = common::project().join(format!("build/lib/tt/cells/{cell}.json"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}; run make liberty first", path.display()));
    serde_json::from_str(&text).unwrap()
}

/// Review finding DR18: setup of sg13g2_dfrbp_1 for D rising at a D slew of 18.6 ps and the
/// midpoint of the first CLK-slew interval, 267.5 ps, where the shipped grid alone
/// interpolates about 24 % high.
#[test]
#[ignore = "needs make liberty"]
fn setup_at_the_first_clock_slew_midpoint_lies_within_the_bound_of_the_written_table() {
    let written = model("sg13g2_dfrbp_1");
    let pin = written.pins.iter().find(|p| p.name == "D").unwrap();
    let setup = pin.timing.iter().find(|t| t.timing_type == "setup_rising" && t.related_pin == "CLK").unwrap();
    let table = &setup.tables.iter().find(|t| t.kind == "rise_constraint").unwrap().table;
    let (d_slew, clk_slew) = (18.6e-12, 0.5 * (18.6e-12 + 516.36e-12));
    let from_table = table.interpolate(d_slew, clk_slew).unwrap();

    let kit = common::kit();
    let build = common::project().join("build");
    let found = discover::read(&build, "sg13g2_dfrbp_1").unwrap();
    let header = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap().header;
    let electrical = Electrical::of("tt", &header).unwrap();
    let models = Models::Kit { corner_lib: kit.corner_lib() };
    let netlist = build.join("netlist/sg13g2_dfrbp_1.sp");
    let decks = common::project().join("decks");
    let bench = Bench { decks: &decks, found: &found, netlist: &netlist, models: &models, electrical: &electrical };
    let dir = common::scratch("dr18");
    let pool = Pool::new(kit, dir.join("runs"), None, 2).unwrap();
    let arc = found.function.arcs.iter().find(|a| a.pin == "D" && a.timing_type == "setup_rising").unwrap();
    let point = ConstraintPoint::new(Edge::Rise, d_slew, clk_slew);
    let direct = constraint::measure_constraints(&bench, &pool, arc, &[point]).remove(0).unwrap();

    eprintln!("setup at D slew 18.6 ps, CLK slew 267.5 ps: table {:.2} ps, ngspice {:.2} ps, bound {:.2} ps, CLK axis {:?}",
        from_table * 1e12, direct * 1e12, bound(direct) * 1e12, table.index_2.iter().map(|x| x * 1e12).collect::<Vec<_>>());
    assert!(within_bound(from_table, direct), "table {from_table:e} s against {direct:e} s");
    std::fs::remove_dir_all(&dir).unwrap();
}
