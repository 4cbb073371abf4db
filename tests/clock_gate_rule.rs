//! Setup of sg13g2_slgcp_1's GATE at tt, searched and then run again in a plain deck.
//! The failing cases run with `cargo test --test clock_gate_rule -- --ignored`.

mod common;

use std::path::{Path, PathBuf};
use std::time::Instant;

use nipcharge::discover::{self, Discovery};
use nipcharge::liberty::Library;
use nipcharge::netlist::spice;
use nipcharge::qcrit::deck::Models;
use nipcharge::sim::cache::Entry;
use nipcharge::sim::{Job, Pool};
use nipcharge::timing::constraint::{self, ConstraintPoint, BAND, PUSH_OUT};
use nipcharge::timing::{Bench, Edge, Electrical};

const CELL: &str = "sg13g2_slgcp_1";

/// Table slew of both pins, the shipped grid's first index.
const SLEW: f64 = 18.6e-12;

/// Offset of the plain reference run, far from any race.
const LONG_SETUP: f64 = 1.5e-9;

/// Crossing of GATE's race edge, and the time the clock stays high after its own crossing.
const GATE_EDGE: f64 = 3e-9;
const HIGH_PHASE: f64 = 2.5e-9;

struct Cell {
    found: Discovery,
    netlist: PathBuf,
    models: Models,
    electrical: Electrical,
    build: PathBuf,
}

impl Cell {
    fn bench<'a>(&'a self, decks: &'a Path) -> Bench<'a> {
        Bench { decks, found: &self.found, netlist: &self.netlist, models: &self.models, electrical: &self.electrical }
    }
}

/// One test at a time runs ngspice, on a single worker.
fn turn() -> std::sync::MutexGuard<'static, ()> {
    static NGSPICE: std::sync::Mutex<()> = std::sync::Mutex::new(());
    NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn cell(test: &str) -> Cell {
    let kit = common::kit();
    let build = common::scratch(&format!("gate-rule-{test}"));
    let subckt = spice::read_cell(&kit.stdcell_spice(), CELL).unwrap();
    let found = discover::discover(&subckt).unwrap();
    discover::write(&build, &subckt, &found, &kit.stdcell_spice()).unwrap();
    let library = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap();
    let electrical = Electrical::of("tt", &library.header).unwrap();
    Cell { netlist: build.join(format!("netlist/{CELL}.sp")), found, models: Models::Kit { corner_lib: kit.corner_lib() }, electrical, build }
}

/// The searched setup of GATE's `edge` at the test's slews, with the last bracket's ends in
/// seconds. The search's records are read back from the pool's cache, since the measured point
/// carries its value alone.
fn searched(cell: &Cell, edge: Edge) -> (f64, f64, String) {
    let decks = common::project().join("decks");
    let cache = cell.build.join("cache");
    let pool = Pool::new(common::kit(), cell.build.join("runs"), Some(cache.clone()), 1).unwrap();
    let arc = cell.found.function.arcs.iter().find(|a| a.pin == "GATE" && a.timing_type == "setup_rising").expect("a setup arc of GATE").clone();
    let point = ConstraintPoint::new(edge, SLEW, SLEW);
    let start = Instant::now();
    let m = constraint::measure_points(&cell.bench(&decks), &pool, &arc, &[point]).remove(0).unwrap();
    eprintln!("search of GATE {} setup: {:.4} ps, side state {}, {} runs, {:.1} s", edge.name(), m.value * 1e12, m.side, m.runs, start.elapsed().as_secs_f64());

    let mut brackets = Vec::new();
    for folder in std::fs::read_dir(&cache).unwrap() {
        for file in std::fs::read_dir(folder.unwrap().path()).unwrap() {
            let entry: Entry = serde_json::from_str(&std::fs::read_to_string(file.unwrap().path()).unwrap()).unwrap();
            if entry.name.ends_with(&format!(" point 0 {}", m.side)) {
                brackets.push(constraint::parse(&entry.stdout).unwrap().bracket.expect("the search's last bracket"));
            }
        }
    }
    assert_eq!(brackets.len(), 1, "one search deck of side state {}", m.side);
    let (low, high) = brackets[0];
    assert!((high * 1e-12 - m.value).abs() < 1e-16, "the value {:e} is the bracket's upper end {high} ps", m.value);
    (low * 1e-12, m.value, m.side)
}

/// What the clock did before the race. Each race runs after both, because the latch's stack
/// node between XP6 and XP7 floats while CLK is low and keeps what the last high phase left.
#[derive(Debug, Clone, Copy, PartialEq)]
enum History {
    /// CLK low from the start.
    Quiet,
    /// One clock pulse from 1 to 2 ns, which GCLK passes where GATE is high.
    Pulsed,
}

/// A plain deck apart from the project's templates. SCE stays at 0. GATE starts low, and for
/// a disable rises at 0.5 ns to open the latch. GATE's race edge crosses mid-rail at 3 ns and
/// CLK's rise `offset` later, both straight ramps of the test's slew, and CLK then stays high
/// for 2.5 ns. Each run prints the offset, GCLK's highest level over the high phase, its lowest
/// level at the end, and CLK to GCLK where GCLK ends high.
///
/// The deck keeps the project's charge tolerance of 1e-16 C. The kit's default of 1e-14 C is
/// coarse against the charge of these nodes, and moved the disable setup by about 0.6 ps.
fn plain_deck(cell: &Cell, edge: Edge, history: History, offsets: &[f64]) -> String {
    let e = &cell.electrical;
    let t = &e.thresholds;
    let vdd = e.vdd;
    let gate_ramp = match edge {
        Edge::Rise => SLEW / t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise),
        Edge::Fall => SLEW / t.slew_derate / (t.slew_upper_fall - t.slew_lower_fall),
    };
    let clock_rise = SLEW / t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise);
    let clock_fall = SLEW / t.slew_derate / (t.slew_upper_fall - t.slew_lower_fall);
    let gate_before = match edge {
        Edge::Rise => t.input_rise * gate_ramp,
        Edge::Fall => (1.0 - t.input_fall) * gate_ramp,
    };
    let clock_before = t.input_rise * clock_rise;
    let gate = match edge {
        Edge::Rise => format!("pwl(0 0 {:e} 0 {:e} {vdd})", GATE_EDGE - gate_before, GATE_EDGE - gate_before + gate_ramp),
        Edge::Fall => format!(
            "pwl(0 0 0.5n 0 {:e} {vdd} {:e} {vdd} {:e} 0)",
            0.5e-9 + gate_ramp,
            GATE_EDGE - gate_before,
            GATE_EDGE - gate_before + gate_ramp
        ),
    };
    let pulse = match history {
        History::Quiet => String::new(),
        History::Pulsed => format!("1n 0 {:e} {vdd} 2n {vdd} {:e} 0 ", 1e-9 + clock_rise, 2e-9 + clock_fall),
    };
    let stop = GATE_EDGE + LONG_SETUP + HIGH_PHASE;
    let high = (1.0 - BAND) * vdd;
    let crossing = t.output_rise * vdd;

    let mut runs = String::new();
    for (k, offset) in std::iter::once(LONG_SETUP).chain(offsets.iter().copied()).enumerate() {
        let clock = GATE_EDGE + offset;
        runs.push_str(&format!(
            "alterparam tclk = {clock:e}\nreset\ntran 1p {stop:e} 0 5p\n\
             meas tran top_{k} max v(gclk) from={rise:e} to={stop:e}\n\
             meas tran end_{k} min v(gclk) from={tail:e} to={stop:e}\n\
             let delay = -1\nif end_{k} > {high}\n  meas tran cross_{k} when v(gclk)={crossing} rise=last from={rise:e}\n  let delay = (cross_{k} - {clock:e}) * 1e12\nend\n\
             echo plain run={k} offset={offset_ps:.4} top=$&top_{k} end=$&end_{k} delay=$&delay\ndestroy all\n",
            rise = clock - clock_before,
            tail = stop - 0.3e-9,
            offset_ps = offset * 1e12,
        ));
    }
    format!(
        "* plain clock gate runs\n.lib \"{}\" {}\n.include \"{}\"\n.temp {}\n.param tclk=4n\n.option reltol=1e-4 chgtol=1e-16 method=gear\n\
         Vdd vdd 0 {vdd}\nVss vss 0 0\nVsce sce 0 0\n\
         Vgate gate 0 {gate}\n\
         Vclk clk 0 pwl(0 0 {pulse}{{tclk-{clock_before:e}}} 0 {{tclk+{clock_after:e}}} {vdd})\n\
         Xcell gclk clk gate sce vdd vss {CELL}\nCgclk gclk 0 1f\n\
         .control\nset num_threads=1\n{runs}.endc\n.end\n",
        common::kit().corner_lib().display(),
        e.process,
        cell.netlist.display(),
        e.temperature,
        clock_after = clock_rise - clock_before,
    )
}

#[derive(Debug, Clone, Copy)]
struct Plain {
    offset: f64,
    top: f64,
    end: f64,
    /// CLK to GCLK in ps, -1 where GCLK does not end high.
    delay: f64,
}

fn plain_runs(stdout: &str) -> Vec<Plain> {
    stdout
        .lines()
        .filter_map(|l| l.trim().strip_prefix("plain run="))
        .map(|l| {
            let words: Vec<&str> = l.split_whitespace().collect();
            let value = |name: &str| words.iter().find_map(|w| w.strip_prefix(name)).unwrap().parse::<f64>().unwrap();
            Plain { offset: value("offset="), top: value("top="), end: value("end="), delay: value("delay=") }
        })
        .collect()
}

/// The plain runs at the long setup, the value and just past it.
fn run_plain(cell: &Cell, edge: Edge, history: History, offsets: &[f64]) -> Vec<Plain> {
    let pool = Pool::new(common::kit(), cell.build.join("plain"), None, 1).unwrap();
    let job = Job { name: format!("plain GATE {} {history:?}", edge.name()), deck: plain_deck(cell, edge, history, offsets) };
    let out = pool.run_all(&[job], |_, _| Ok(())).remove(0).unwrap();
    let runs = plain_runs(&out.stdout);
    assert_eq!(runs.len(), offsets.len() + 1, "{}", out.stdout);
    runs
}

/// GCLK stays below 10 % of VDD at the disable setup and makes a runt pulse just past it.
fn disable(history: History) {
    let _turn = turn();
    let cell = cell(&format!("disable-{history:?}"));
    let (past, value, side) = searched(&cell, Edge::Fall);
    assert_eq!(side, "SCE=0");

    let runs = run_plain(&cell, Edge::Fall, history, &[value, past]);
    let vdd = cell.electrical.vdd;
    for (what, r) in ["long setup", "value", "just past"].iter().zip(&runs) {
        eprintln!("plain disable, {history:?} clock, {what}: offset {:.4} ps, GCLK highest {:.4} V over the high phase", r.offset, r.top);
    }
    let (reference, inside, outside) = (runs[0], runs[1], runs[2]);
    assert!(reference.top < BAND * vdd, "GCLK must stay low after a long disable setup");
    assert!(inside.top < BAND * vdd, "GCLK must stay below {} V at the value {:.4} ps, and reaches {:.4} V", BAND * vdd, inside.offset, inside.top);
    assert!(outside.top > BAND * vdd && outside.top < (1.0 - BAND) * vdd, "GCLK must make a runt pulse at {:.4} ps, and reaches {:.4} V", outside.offset, outside.top);
    std::fs::remove_dir_all(&cell.build).ok();
}

/// CLK to GCLK stays within the push-out at the enable setup and leaves it just past it.
fn enable(history: History) {
    let _turn = turn();
    let cell = cell(&format!("enable-{history:?}"));
    let (past, value, side) = searched(&cell, Edge::Rise);
    assert_eq!(side, "SCE=0");

    let runs = run_plain(&cell, Edge::Rise, history, &[value, past]);
    for (what, r) in ["long setup", "value", "just past"].iter().zip(&runs) {
        eprintln!("plain enable, {history:?} clock, {what}: offset {:.4} ps, CLK to GCLK {:.4} ps, GCLK ends at {:.4} V", r.offset, r.delay, r.end);
    }
    let (reference, inside, outside) = (runs[0], runs[1], runs[2]);
    assert!(reference.delay > 0.0, "GCLK must follow CLK after a long enable setup");
    let limit = reference.delay * (1.0 + PUSH_OUT);
    let passes = |r: Plain| r.delay > 0.0 && r.delay <= limit;
    assert!(passes(inside), "CLK to GCLK at the value {:.4} ps must be within {limit:.4} ps", inside.offset);
    assert!(!passes(outside), "CLK to GCLK at {:.4} ps must be later than {limit:.4} ps", outside.offset);
    std::fs::remove_dir_all(&cell.build).ok();
}

#[test]
#[ignore = "listed miss spec:R5:slgcp-setup: after a quiet clock GCLK reaches 0.059 V just past the disable setup of 94.51 ps, no runt pulse"]
fn disable_setup_after_a_quiet_clock() {
    disable(History::Quiet);
}

#[test]
#[ignore = "listed miss spec:R5:slgcp-setup: after an enabled clock pulse GCLK reaches 0.122 V at the disable setup of 94.51 ps"]
fn disable_setup_after_an_enabled_clock_pulse() {
    disable(History::Pulsed);
}

#[test]
#[ignore = "listed miss spec:R5:slgcp-setup: after a quiet clock CLK to GCLK is 78.80 ps at the enable setup of 90.27 ps, past the limit of 77.85 ps"]
fn enable_setup_after_a_quiet_clock() {
    enable(History::Quiet);
}

#[test]
#[ignore = "listed miss spec:R5:slgcp-setup: after a disabled clock pulse CLK to GCLK is 77.75 ps just past the enable setup, within the limit of 77.85 ps"]
fn enable_setup_after_a_disabled_clock_pulse() {
    enable(History::Pulsed);
}
