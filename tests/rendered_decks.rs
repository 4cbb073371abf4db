//! Timing decks of the CI cells as rendered text, read without running ngspice.

mod common;

use std::path::PathBuf;

use nipcharge::discover::{self, Discovery};
use nipcharge::liberty::{Header, Library};
use nipcharge::netlist::spice;
use nipcharge::qcrit::deck::Models;
use nipcharge::timing::constraint::{self, ConstraintPoint};
use nipcharge::timing::{delay, Bench, Electrical};

/// A kit cell as discovery gives it, with the tt corner of the shipped header.
struct Cell {
    dir: PathBuf,
    decks: PathBuf,
    found: Discovery,
    netlist: PathBuf,
    models: Models,
    electrical: Electrical,
    header: Header,
}

impl Cell {
    fn new(name: &str, test: &str) -> Cell {
        let kit = common::kit();
        let dir = common::scratch(&format!("rendered-{test}-{name}"));
        let subckt = spice::read_cell(&kit.stdcell_spice(), name).unwrap();
        let found = discover::discover(&subckt).unwrap();
        discover::write(&dir, &subckt, &found, &kit.stdcell_spice()).unwrap();
        let header = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap().header;
        Cell {
            netlist: dir.join(format!("netlist/{name}.sp")),
            dir,
            decks: common::project().join("decks"),
            found,
            models: Models::Kit { corner_lib: kit.corner_lib() },
            electrical: Electrical::of("tt", &header).unwrap(),
            header,
        }
    }

    fn bench(&self) -> Bench<'_> {
        Bench { decks: &self.decks, found: &self.found, netlist: &self.netlist, models: &self.models, electrical: &self.electrical }
    }

    /// One axis of a shipped template in seconds or farads.
    fn axis(&self, template: &str, second: bool) -> Vec<f64> {
        let h = &self.header;
        let t = h.lu_table_template.iter().find(|t| t.name == template).unwrap_or_else(|| panic!("no template {template}"));
        let (index, unit) = if second { (t.index_2.clone().unwrap(), &h.capacitive_load_unit) } else { (t.index_1.clone(), &h.time_unit) };
        index.iter().map(|x| x * unit.value * unit.si().unwrap()).collect()
    }
}

fn number(text: &str) -> f64 {
    text.parse().unwrap_or_else(|_| panic!("'{text}' is no number"))
}

/// The `lead` parameter of a constraint deck.
fn lead(deck: &str) -> f64 {
    let line = deck.lines().find(|l| l.starts_with(".param vdd=")).expect("a .param line with lead");
    number(line.split_whitespace().find_map(|w| w.strip_prefix("lead=")).expect("lead on the .param line"))
}

/// The ramps of a deck's pin sources, each `V... pwl(0 0 {AT-A} 0 {AT+B} V)`, as the time
/// expression AT with its lead-in A and its tail B in seconds.
fn ramps(deck: &str) -> Vec<(String, f64, f64)> {
    let mut out = Vec::new();
    for line in deck.lines().filter(|l| l.starts_with('V') && l.contains(" pwl(")) {
        let inside = line.split_once(" pwl(").unwrap().1.trim_end_matches(')');
        let words: Vec<&str> = inside.split_whitespace().collect();
        assert_eq!(words.len(), 6, "{line}");
        let braced = |w: &str| w.strip_prefix('{').and_then(|w| w.strip_suffix('}')).unwrap_or_else(|| panic!("{w} in {line}")).to_string();
        let (at, tail) = braced(words[4]).split_once('+').map(|(a, b)| (a.to_string(), number(b))).unwrap_or_else(|| panic!("{line}"));
        let start = braced(words[2]);
        let lead_in = number(start.strip_prefix(&format!("{at}-")).unwrap_or_else(|| panic!("{line}")));
        out.push((at, lead_in, tail));
    }
    out
}

/// Every ramp of the `other` start's history, in the save deck of every constraint arc, edge and
/// side state at the corners of the shipped grid, starts after time 0 and ends before the
/// instant that the deck saves, from which the race restarts.
fn histories_end_before_the_saved_instant(name: &str) {
    let cell = Cell::new(name, "history-ramps");
    let slews = cell.axis("CONSTRAINT_4x4", false);
    let ends = [slews[0], slews[slews.len() - 1]];
    let mut edges = 0;
    let mut late = Vec::new();
    for arc in cell.found.function.arcs.iter().filter(|a| constraint::is_constraint(&a.timing_type)) {
        for edge in constraint::edges(&cell.bench(), arc).unwrap() {
            for (constrained_slew, related_slew) in ends.iter().flat_map(|&c| ends.iter().map(move |&r| (c, r))) {
                let point = ConstraintPoint::new(edge, constrained_slew, related_slew);
                for job in constraint::save_jobs(&cell.bench(), arc, &point).unwrap() {
                    let saved = lead(&job.deck);
                    for (at, lead_in, tail) in ramps(&job.deck) {
                        edges += 1;
                        let (start, end) = (number(&at) - lead_in, number(&at) + tail);
                        if start <= 0.0 || end >= saved {
                            late.push(format!("{}: a ramp from {:.1} to {:.1} ps, the state saved at {:.1} ps", job.name, start * 1e12, end * 1e12, saved * 1e12));
                        }
                    }
                }
            }
        }
    }
    assert!(edges > 0, "{name}: no history moves a pin");
    assert!(late.is_empty(), "{}", late.join("\n"));
    std::fs::remove_dir_all(&cell.dir).ok();
}

#[test]
fn flip_flop_histories_end_before_the_saved_instant() {
    histories_end_before_the_saved_instant("sg13g2_dfrbp_1");
}

#[test]
fn latch_histories_end_before_the_saved_instant() {
    histories_end_before_the_saved_instant("sg13g2_dlhrq_1");
}

#[test]
fn clock_to_q_decks_cap_the_step_at_ten_ps() {
    let cell = Cell::new("sg13g2_dfrbp_1", "step-cap");
    let arc = cell.found.function.arcs.iter().find(|a| a.pin == "Q" && a.related_pin == "CLK" && a.timing_type == "rising_edge").expect("Q from CLK");
    let slews = cell.axis("TIMING_DELAY_7x7ds1", false);
    let loads = cell.axis("TIMING_DELAY_7x7ds1", true);
    let points: Vec<(f64, f64)> = slews.iter().flat_map(|&s| loads.iter().map(move |&l| (s, l))).collect();
    let (decks, _) = delay::arc_decks(&cell.bench(), arc, &points).unwrap();
    assert_eq!(decks.len(), slews.len());
    let mut runs = 0;
    for deck in &decks {
        for line in deck.job.deck.lines().filter(|l| l.starts_with("tran ")) {
            runs += 1;
            let cap = number(line.split_whitespace().nth(4).unwrap_or_else(|| panic!("no step cap in '{line}'")));
            assert!((cap - 10e-12).abs() < 1e-18, "{}: {line}", deck.job.name);
        }
    }
    assert_eq!(runs, points.len(), "one transient a load");
    std::fs::remove_dir_all(&cell.dir).ok();
}
