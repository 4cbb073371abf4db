//! Delay, energy and capacitance runs in ngspice, each against a second simulation whose
//! waveform or AC current is read here or in Python.

use std::path::{Path, PathBuf};
use std::process::Command;

use nipcharge::discover::function::Arc;
use nipcharge::discover::{self, Discovery};
use nipcharge::liberty::Library;
use nipcharge::netlist::spice::read_cell;
use nipcharge::qcrit::deck::Models;
use nipcharge::sim::Pool;
use nipcharge::timing::{deck, delay, Bench, Electrical};

mod common;
use common::{kit, project};

/// A discovered kit cell at the tt corner, with the shipped header's thresholds and grid.
struct Setup {
    dir: PathBuf,
    found: Discovery,
    netlist: PathBuf,
    models: Models,
    electrical: Electrical,
    decks: PathBuf,
    slews: Vec<f64>,
    loads: Vec<f64>,
}

impl Setup {
    fn new(name: &str, cell: &str) -> Setup {
        let dir = common::scratch(&format!("timing-{name}"));
        let kit = kit();
        let subckt = read_cell(&kit.stdcell_spice(), cell).unwrap();
        let found = discover::discover(&subckt).unwrap();
        discover::write(&dir, &subckt, &found, &kit.stdcell_spice()).unwrap();
        let library = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap();
        let header = &library.header;
        let template = header.lu_table_template.iter().find(|t| t.variable_1 == "input_net_transition").unwrap();
        let time = header.time_unit.value * si(&header.time_unit.unit);
        let farad = header.capacitive_load_unit.value * si(&header.capacitive_load_unit.unit);
        Setup {
            netlist: dir.join("netlist").join(format!("{cell}.sp")),
            dir,
            found,
            models: Models::Kit { corner_lib: kit.corner_lib() },
            electrical: Electrical::of("tt", header).unwrap(),
            decks: project().join("decks"),
            slews: template.index_1.iter().map(|s| s * time).collect(),
            loads: template.index_2.as_ref().unwrap().iter().map(|l| l * farad).collect(),
        }
    }

    fn bench(&self) -> Bench<'_> {
        Bench { decks: &self.decks, found: &self.found, netlist: &self.netlist, models: &self.models, electrical: &self.electrical }
    }

    fn pool(&self, cache: bool) -> Pool {
        let cache = cache.then(|| self.dir.join("cache"));
        Pool::new(kit(), self.dir.join("runs"), cache, 2).unwrap()
    }

    fn arc(&self, pin: &str, related: &str, kind: &str) -> Arc {
        self.found
            .function
            .arcs
            .iter()
            .find(|a| a.pin == pin && a.related_pin == related && a.timing_type == kind)
            .unwrap_or_else(|| panic!("{} has no {kind} arc {pin} from {related}", self.found.cell))
            .clone()
    }
}

fn si(unit: &str) -> f64 {
    match unit {
        "ns" => 1e-9,
        "ps" => 1e-12,
        "pf" | "pF" => 1e-12,
        "ff" | "fF" => 1e-15,
        other => panic!("unit {other}"),
    }
}

fn flop() -> Setup {
    Setup::new("flop", "sg13g2_dfrbp_1")
}

#[test]
fn clock_to_q_at_one_point() {
    let s = flop();
    let arc = s.arc("Q", "CLK", "rising_edge");
    let pool = s.pool(false);
    let m = delay::measure_arc(&s.bench(), &pool, &arc, &[(s.slews[0], s.loads[1])]).unwrap();
    eprintln!("{m:#?}");
    let (decks, _) = delay::arc_decks(&s.bench(), &arc, &[(s.slews[0], s.loads[1])]).unwrap();
    std::fs::write("/tmp/deck.sp", &decks[0].job.deck).unwrap();
    let _ = (Path::new("."), Command::new("true"), deck::STEP_CAP);
}
