//! Liberty plans of the hand-written storage cases, from discovery alone. Each case's arcs are
//! planned into tables, races and delay segments, and its storage group is written, with
//! expectations read from the netlist. Nothing here runs ngspice.

mod common;

use std::collections::BTreeMap;
use std::path::PathBuf;

use nipcharge::discover::function::Arc;
use nipcharge::discover::{discover, Discovery};
use nipcharge::liberty::expr::{self, equivalent};
use nipcharge::liberty::model::{CellModel, PinModel, TimingModel};
use nipcharge::liberty::write::write_cell;
use nipcharge::liberty::{Header, Library};
use nipcharge::netlist::spice::read_cell;
use nipcharge::qcrit::deck::Models;
use nipcharge::timing::axes::Makes;
use nipcharge::timing::characterise::makes;
use nipcharge::timing::race::{Behaviour, Criterion, Event, Levels, Race, Slew};
use nipcharge::timing::stimulus::{arc_segments, gate_latch, Storage};
use nipcharge::timing::{Bench, Edge, Electrical};

use Edge::{Fall, Rise};

/// A hand-written case as discovery gives it, under the reader's test header.
struct Case {
    found: Discovery,
    netlist: PathBuf,
    decks: PathBuf,
    models: Models,
    electrical: Electrical,
    header: Header,
}

impl Case {
    fn new(name: &str) -> Case {
        let netlist = common::project().join(format!("tests/cases/discovery/{name}.sp"));
        let found = discover(&read_cell(&netlist, name).unwrap()).unwrap();
        let header = Library::read(&common::project().join("tests/cases/liberty/good_header.lib")).unwrap().header;

        // planning reads no model file, so the corner library is only named
        let models = Models::Kit { corner_lib: PathBuf::from("nokit/corner.lib") };
        Case {
            found,
            netlist,
            decks: common::project().join("decks"),
            models,
            electrical: Electrical::of("tt", &header).unwrap(),
            header,
        }
    }

    fn bench(&self) -> Bench<'_> {
        Bench { decks: &self.decks, found: &self.found, netlist: &self.netlist, models: &self.models, electrical: &self.electrical }
    }

    /// The discovered arc of `pin` from `related` of one timing type.
    fn arc(&self, pin: &str, related: &str, timing_type: &str) -> Arc {
        let found: Vec<&Arc> =
            self.found.function.arcs.iter().filter(|a| a.pin == pin && a.related_pin == related && a.timing_type == timing_type).collect();
        match found.as_slice() {
            [one] => (*one).clone(),
            _ => panic!("{}: {} arcs of {pin} from {related} {timing_type}", self.found.cell, found.len()),
        }
    }

    /// Checks the tables of every arc, and that the list names every discovered arc.
    fn check_makes(&self, expected: &[(&str, &str, &str, Makes)]) {
        let cell = &self.found.cell;
        assert_eq!(self.found.function.arcs.len(), expected.len(), "{cell}: arcs to plan");
        for (pin, related, timing_type, want) in expected {
            let made = makes(&self.bench(), &self.arc(pin, related, timing_type)).unwrap();
            assert_eq!(&made, want, "{cell}: {pin} from {related} {timing_type}");
        }
    }

    fn races(&self, pin: &str, related: &str, timing_type: &str, edge: Edge) -> Vec<Race> {
        let arc = self.arc(pin, related, timing_type);
        let races = Behaviour::of(&self.found).unwrap().races(&arc, edge).unwrap();
        for race in &races {
            self.check_race(&arc, race);
        }
        races
    }

    /// What every race must hold whatever its kind: a level for every input, and a side state
    /// that the arc's `when` allows. In a flip-flop or latch, whose output shows the stored
    /// value, the write must store the start level.
    fn check_race(&self, arc: &Arc, race: &Race) {
        let cell = &self.found.cell;
        let inputs: Vec<&String> = race.levels.keys().collect();
        let mut all: Vec<&String> = self.found.inputs.iter().collect();
        all.sort();
        assert_eq!(inputs, all, "{cell}: levels of {} {}", arc.pin, arc.timing_type);
        for (pin, level) in &race.side {
            assert_eq!(race.levels[pin], *level, "{cell}: side {pin} of {} {}", arc.pin, arc.timing_type);
        }
        if let Some(when) = &arc.when {
            assert!(expr::parse(when).unwrap().eval(&bits(&race.side)).unwrap(), "{cell}: side {} outside when {when}", race.side_name());
        }
        if let (Some(write), Some(_)) = (&race.write, &self.found.function.group) {
            assert_eq!(self.stores(write), race.start, "{cell}: write {write:?} of {} {}", arc.pin, arc.timing_type);
        }
    }

    /// The value that the clock writes under `levels`, from the group or the statetable.
    fn stores(&self, levels: &Levels) -> u8 {
        let data = match &self.found.function.group {
            Some(g) => expr::parse(g.next_state.as_ref().or(g.data_in.as_ref()).unwrap()).unwrap(),
            None => gate_latch(&self.found).unwrap().data,
        };
        u8::from(data.eval(&bits(levels)).unwrap())
    }

    /// The segments of a delay arc as (label, moving edge, output edge).
    fn segments(&self, pin: &str, related: &str, timing_type: &str) -> Vec<(String, Edge, Edge)> {
        let storage = Storage::of(&self.found).unwrap();
        let timed = arc_segments(&storage, &self.arc(pin, related, timing_type)).unwrap();
        let mut out: Vec<(String, Edge, Edge)> = timed
            .iter()
            .map(|(s, output)| {
                let (moving, edge) = s.moving.clone().unwrap();
                assert_eq!(moving, related, "{}: moving pin of {pin} from {related}", self.found.cell);
                assert_eq!(s.side[related], edge == Fall, "{}: {related} before its {}", self.found.cell, edge.name());
                (s.label.clone(), edge, *output)
            })
            .collect();
        out.sort();
        out
    }

    /// The storage part of the written cell group: the `ff`, `latch` or `statetable` group as
    /// (attribute, value) lines, under its opening line.
    fn written_storage(&self) -> (String, Vec<(String, String)>) {
        let text = write_cell(&model(&self.found), &self.header).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let start = lines
            .iter()
            .position(|l| ["    ff (", "    latch (", "    statetable ("].iter().any(|g| l.starts_with(g)))
            .unwrap_or_else(|| panic!("{}: no storage group in\n{text}", self.found.cell));
        let end = start + lines[start..].iter().position(|l| *l == "    }").unwrap();
        let body = lines[start + 1..end].join("\n");
        let fields = body
            .split(';')
            .map(str::trim)
            .filter(|f| !f.is_empty())
            .map(|f| {
                let (name, value) = f.split_once(" : ").unwrap_or_else(|| panic!("{f}"));
                (name.to_string(), value.trim_matches('"').to_string())
            })
            .collect();
        (lines[start].trim().to_string(), fields)
    }
}

fn bits(levels: &Levels) -> BTreeMap<String, bool> {
    levels.iter().map(|(p, l)| (p.clone(), *l == 1)).collect()
}

fn levels(pairs: &[(&str, u8)]) -> Levels {
    pairs.iter().map(|(p, l)| (p.to_string(), *l)).collect()
}

fn event(pin: &str, edge: Edge, slew: Slew) -> Event {
    Event { pin: pin.into(), edge, slew }
}

/// Side state, start, expected level and criterion of each race, by side state.
fn outcomes(races: &[Race]) -> Vec<(String, u8, u8, Criterion)> {
    let mut out: Vec<_> = races.iter().map(|r| (r.side_name(), r.start, r.expected, r.criterion)).collect();
    out.sort_by(|a, b| a.0.cmp(&b.0));
    out
}

fn outcome(side: &str, start: u8, expected: u8, criterion: Criterion) -> (String, u8, u8, Criterion) {
    (side.to_string(), start, expected, criterion)
}

/// The two events of every race.
fn events(races: &[Race]) -> Vec<(Event, Event)> {
    let mut out: Vec<_> = races.iter().map(|r| (r.first.clone(), r.second.clone())).collect();
    out.dedup();
    out
}

fn labels(rows: &[(&str, Edge, Edge)]) -> Vec<(String, Edge, Edge)> {
    let mut out: Vec<_> = rows.iter().map(|(l, m, o)| (l.to_string(), *m, *o)).collect();
    out.sort();
    out
}

/// Every side state of `pins` with the stored value, as segment labels.
fn every_side(pins: &[&str], stored: u8) -> Vec<String> {
    (0..1 << pins.len())
        .map(|code: usize| {
            let mut words: Vec<String> = pins.iter().enumerate().map(|(k, p)| format!("{p}={}", code >> k & 1)).collect();
            words.push(format!("stored={stored}"));
            words.join(" ")
        })
        .collect()
}

/// A cell model with discovery's storage and output functions. Pin values come from ngspice
/// runs, so the pins carry only their names, directions, functions and internal nodes, which
/// the writer needs to check the names in the storage group.
fn model(found: &Discovery) -> CellModel {
    let mut pins: Vec<PinModel> = found
        .function
        .attributes
        .iter()
        .filter(|a| a.name == "internal_node")
        .map(|a| PinModel { internal_node: Some(a.value.clone()), ..PinModel::bare(&a.pin, "internal") })
        .collect();
    for output in &found.outputs {
        let mut pin = PinModel::bare(output, "output");
        for o in found.function.outputs.iter().filter(|o| &o.pin == output) {
            match o.attribute.as_str() {
                "function" => pin.function = Some(o.value.clone()),
                _ => pin.state_function = Some(o.value.clone()),
            }
        }
        pins.push(pin);
    }
    pins.extend(found.inputs.iter().map(|i| PinModel::bare(i, "input")));
    CellModel {
        cell: found.cell.clone(),
        corner: "tt".into(),
        area: 10e-12,
        group: found.function.group.clone(),
        clock_gating_integrated_cell: found.function.clock_gating.clone(),
        statetable: found.function.statetable.clone(),
        leakage: Vec::new(),
        pins,
        added_points: Vec::new(),
    }
}

/// Compares written fields, expressions by their truth tables.
fn same_fields(cell: &str, found: &[(String, String)], want: &[(&str, &str)]) {
    let names: Vec<&str> = found.iter().map(|(n, _)| n.as_str()).collect();
    let wanted: Vec<&str> = want.iter().map(|(n, _)| *n).collect();
    assert_eq!(names, wanted, "{cell}: storage group fields");
    for ((name, value), (_, w)) in found.iter().zip(want) {
        let same = if name.starts_with("clear_preset") { value == w } else { equivalent(value.as_str(), *w).unwrap() };
        assert!(same, "{cell}: {name} is {value}, expected {w}");
    }
}

fn constraint(edges: &[Edge]) -> Makes {
    Makes::Constraint { edges: edges.to_vec(), pulse: false }
}

fn pulse(edges: &[Edge]) -> Makes {
    Makes::Constraint { edges: edges.to_vec(), pulse: true }
}

fn delay(edges: &[Edge]) -> Makes {
    Makes::Delay(edges.to_vec())
}

const FROM_FIRST: Criterion = Criterion::PushOut { from_first: true };
const FROM_SECOND: Criterion = Criterion::PushOut { from_first: false };

#[test]
fn scan_flop_plans_each_data_pin_under_its_select() {
    let case = Case::new("scan_flop");
    case.check_makes(&[
        ("CLK", "CLK", "min_pulse_width", pulse(&[Rise, Fall])),
        ("D", "CLK", "hold_rising", constraint(&[Rise, Fall])),
        ("D", "CLK", "setup_rising", constraint(&[Rise, Fall])),
        ("Q", "CLK", "rising_edge", delay(&[Rise, Fall])),
        ("SCD", "CLK", "hold_rising", constraint(&[Rise, Fall])),
        ("SCD", "CLK", "setup_rising", constraint(&[Rise, Fall])),
        ("SCE", "CLK", "hold_rising", constraint(&[Rise, Fall])),
        ("SCE", "CLK", "setup_rising", constraint(&[Rise, Fall])),
    ]);
    assert_eq!(makes(&case.bench(), &case.arc("D", "CLK", "setup_rising")).unwrap().kinds(), ["rise_constraint", "fall_constraint"]);

    // D matters only while SCE is low, so both SCD levels race with SCE at 0
    let setup = case.races("D", "CLK", "setup_rising", Rise);
    assert_eq!(outcomes(&setup), [outcome("SCD=0 SCE=0", 0, 1, FROM_SECOND), outcome("SCD=1 SCE=0", 0, 1, FROM_SECOND)]);
    assert_eq!(events(&setup), [(event("D", Rise, Slew::Constrained), event("CLK", Rise, Slew::Related))]);
    assert!(setup.iter().all(|r| !r.latch && r.levels["CLK"] == 0 && r.levels["D"] == 0));
    let setup = case.races("D", "CLK", "setup_rising", Fall);
    assert_eq!(outcomes(&setup), [outcome("SCD=0 SCE=0", 1, 0, FROM_SECOND), outcome("SCD=1 SCE=0", 1, 0, FROM_SECOND)]);

    // a hold starts at the level that the late data edge would wrongly write
    let hold = case.races("D", "CLK", "hold_rising", Rise);
    assert_eq!(outcomes(&hold), [outcome("SCD=0 SCE=0", 1, 0, Criterion::Ends), outcome("SCD=1 SCE=0", 1, 0, Criterion::Ends)]);
    assert_eq!(events(&hold), [(event("CLK", Rise, Slew::Related), event("D", Rise, Slew::Constrained))]);
    let hold = case.races("D", "CLK", "hold_rising", Fall);
    assert_eq!(outcomes(&hold), [outcome("SCD=0 SCE=0", 0, 1, Criterion::Ends), outcome("SCD=1 SCE=0", 0, 1, Criterion::Ends)]);

    // SCD matters only while SCE is high
    let setup = case.races("SCD", "CLK", "setup_rising", Rise);
    assert_eq!(outcomes(&setup), [outcome("D=0 SCE=1", 0, 1, FROM_SECOND), outcome("D=1 SCE=1", 0, 1, FROM_SECOND)]);
    let hold = case.races("SCD", "CLK", "hold_rising", Fall);
    assert_eq!(outcomes(&hold), [outcome("D=0 SCE=1", 0, 1, Criterion::Ends), outcome("D=1 SCE=1", 0, 1, Criterion::Ends)]);

    // SCE matters where D and SCD differ, and its rise hands over from D to SCD
    let setup = case.races("SCE", "CLK", "setup_rising", Rise);
    assert_eq!(outcomes(&setup), [outcome("D=0 SCD=1", 0, 1, FROM_SECOND), outcome("D=1 SCD=0", 1, 0, FROM_SECOND)]);
    let hold = case.races("SCE", "CLK", "hold_rising", Fall);
    assert_eq!(outcomes(&hold), [outcome("D=0 SCD=1", 0, 1, Criterion::Ends), outcome("D=1 SCD=0", 1, 0, Criterion::Ends)]);

    // each clock pulse writes the selected data in all eight side states, the high pulse
    // timed from its rise and the low pulse from its closing rise
    for (edge, clock, criterion) in [(Rise, 0, FROM_FIRST), (Fall, 1, FROM_SECOND)] {
        let races = case.races("CLK", "CLK", "min_pulse_width", edge);
        assert_eq!(races.len(), 8, "CLK pulse {}", edge.name());
        for r in &races {
            let written = case.stores(&r.levels);
            assert_eq!((r.levels["CLK"], r.start, r.expected, r.criterion), (clock, 1 - written, written, criterion), "{}", r.side_name());
            assert_eq!(r.side.keys().collect::<Vec<_>>(), ["D", "SCD", "SCE"]);
        }
        let back = if edge == Rise { Fall } else { Rise };
        assert_eq!(events(&races), [(event("CLK", edge, Slew::Related), event("CLK", back, Slew::Related))]);
    }

    // Q rises where the selected data is 1 and falls where it is 0
    let q = case.segments("Q", "CLK", "rising_edge");
    assert_eq!(
        q,
        labels(&[
            ("D=0 SCD=0 SCE=0 stored=1", Rise, Fall),
            ("D=0 SCD=0 SCE=1 stored=1", Rise, Fall),
            ("D=0 SCD=1 SCE=0 stored=1", Rise, Fall),
            ("D=0 SCD=1 SCE=1 stored=0", Rise, Rise),
            ("D=1 SCD=0 SCE=0 stored=0", Rise, Rise),
            ("D=1 SCD=0 SCE=1 stored=1", Rise, Fall),
            ("D=1 SCD=1 SCE=0 stored=0", Rise, Rise),
            ("D=1 SCD=1 SCE=1 stored=0", Rise, Rise),
        ])
    );

    let (opening, fields) = case.written_storage();
    assert_eq!(opening, "ff (IQ, IQN) {");
    same_fields("scan_flop", &fields, &[("clocked_on", "CLK"), ("next_state", "(D*!SCE)+(SCD*SCE)")]);
}

#[test]
fn negative_latch_closes_on_the_gate_rising() {
    let case = Case::new("negative_latch");

    // the latch is open while GATE_N is low, so only a low pulse writes
    case.check_makes(&[
        ("D", "GATE_N", "hold_rising", constraint(&[Rise, Fall])),
        ("D", "GATE_N", "setup_rising", constraint(&[Rise, Fall])),
        ("GATE_N", "GATE_N", "min_pulse_width", pulse(&[Fall])),
        ("Q", "D", "combinational", delay(&[Rise, Fall])),
        ("Q", "GATE_N", "falling_edge", delay(&[Rise, Fall])),
    ]);

    // a latch's setup is the push-out of D to Q through the open latch
    let setup = case.races("D", "GATE_N", "setup_rising", Rise);
    assert_eq!(outcomes(&setup), [outcome("none", 0, 1, FROM_FIRST)]);
    assert_eq!(events(&setup), [(event("D", Rise, Slew::Constrained), event("GATE_N", Rise, Slew::Related))]);
    assert_eq!(setup[0].levels, levels(&[("D", 0), ("GATE_N", 0)]));
    assert_eq!(setup[0].write, Some(levels(&[("D", 0), ("GATE_N", 0)])));
    assert!(setup[0].latch);
    assert_eq!(outcomes(&case.races("D", "GATE_N", "setup_rising", Fall)), [outcome("none", 1, 0, FROM_FIRST)]);

    // a late data edge must leave the closed latch's output still
    let hold = case.races("D", "GATE_N", "hold_rising", Rise);
    assert_eq!(outcomes(&hold), [outcome("none", 0, 0, Criterion::Glitch)]);
    assert_eq!(events(&hold), [(event("GATE_N", Rise, Slew::Related), event("D", Rise, Slew::Constrained))]);
    assert_eq!(outcomes(&case.races("D", "GATE_N", "hold_rising", Fall)), [outcome("none", 1, 1, Criterion::Glitch)]);

    let low = case.races("GATE_N", "GATE_N", "min_pulse_width", Fall);
    assert_eq!(outcomes(&low), [outcome("D=0", 1, 0, FROM_FIRST), outcome("D=1", 0, 1, FROM_FIRST)]);
    assert_eq!(events(&low), [(event("GATE_N", Fall, Slew::Related), event("GATE_N", Rise, Slew::Related))]);
    assert!(case.races("GATE_N", "GATE_N", "min_pulse_width", Rise).is_empty());

    // D reaches Q only with GATE_N low, and the gate's fall passes D on
    assert_eq!(case.segments("Q", "D", "combinational"), labels(&[("GATE_N=0 stored=0", Rise, Rise), ("GATE_N=0 stored=1", Fall, Fall)]));
    assert_eq!(case.segments("Q", "GATE_N", "falling_edge"), labels(&[("D=0 stored=1", Fall, Fall), ("D=1 stored=0", Fall, Rise)]));

    let (opening, fields) = case.written_storage();
    assert_eq!(opening, "latch (IQ, IQN) {");
    same_fields("negative_latch", &fields, &[("enable", "!GATE_N"), ("data_in", "D")]);
}

/// Arcs and races of both set and reset pairs, which differ only in which one wins.
fn set_reset_pair(name: &str, both_asserted: (&str, &str)) {
    let case = Case::new(name);

    // each pin's own clear or preset arc, and its release into the open latch as the other
    case.check_makes(&[
        ("D", "G", "hold_falling", constraint(&[Rise, Fall])),
        ("D", "G", "setup_falling", constraint(&[Rise, Fall])),
        ("G", "G", "min_pulse_width", pulse(&[Rise])),
        ("Q", "D", "combinational", delay(&[Rise, Fall])),
        ("Q", "G", "rising_edge", delay(&[Rise, Fall])),
        ("Q", "RESET_B", "clear", delay(&[Fall])),
        ("Q", "RESET_B", "preset", delay(&[Rise])),
        ("Q", "SET_B", "clear", delay(&[Fall])),
        ("Q", "SET_B", "preset", delay(&[Rise])),
        ("QN", "D", "combinational", delay(&[Rise, Fall])),
        ("QN", "G", "rising_edge", delay(&[Rise, Fall])),
        ("QN", "RESET_B", "clear", delay(&[Fall])),
        ("QN", "RESET_B", "preset", delay(&[Rise])),
        ("QN", "SET_B", "clear", delay(&[Fall])),
        ("QN", "SET_B", "preset", delay(&[Rise])),
        ("RESET_B", "G", "recovery_falling", constraint(&[Rise])),
        ("RESET_B", "G", "removal_falling", constraint(&[Rise])),
        ("RESET_B", "RESET_B", "min_pulse_width", pulse(&[Fall])),
        ("SET_B", "G", "recovery_falling", constraint(&[Rise])),
        ("SET_B", "G", "removal_falling", constraint(&[Rise])),
        ("SET_B", "SET_B", "min_pulse_width", pulse(&[Fall])),
    ]);
    assert_eq!(makes(&case.bench(), &case.arc("Q", "RESET_B", "clear")).unwrap().kinds(), ["cell_fall", "fall_transition"]);
    assert_eq!(makes(&case.bench(), &case.arc("QN", "RESET_B", "preset")).unwrap().kinds(), ["cell_rise", "rise_transition"]);

    // data races with both set and reset at rest, and the latch open before G falls
    let resting = levels(&[("D", 0), ("G", 1), ("RESET_B", 1), ("SET_B", 1)]);
    let setup = case.races("D", "G", "setup_falling", Rise);
    assert_eq!(outcomes(&setup), [outcome("none", 0, 1, FROM_FIRST)]);
    assert_eq!(events(&setup), [(event("D", Rise, Slew::Constrained), event("G", Fall, Slew::Related))]);
    assert_eq!((&setup[0].levels, &setup[0].write), (&resting, &Some(resting.clone())));
    assert_eq!(outcomes(&case.races("D", "G", "setup_falling", Fall)), [outcome("none", 1, 0, FROM_FIRST)]);
    assert_eq!(outcomes(&case.races("D", "G", "hold_falling", Rise)), [outcome("none", 0, 0, Criterion::Glitch)]);
    assert_eq!(outcomes(&case.races("D", "G", "hold_falling", Fall)), [outcome("none", 1, 1, Criterion::Glitch)]);

    // only the high pulse of G opens the latch
    let high = case.races("G", "G", "min_pulse_width", Rise);
    assert_eq!(outcomes(&high), [outcome("D=0", 1, 0, FROM_FIRST), outcome("D=1", 0, 1, FROM_FIRST)]);
    assert!(high.iter().all(|r| r.levels["RESET_B"] == 1 && r.levels["SET_B"] == 1 && r.levels["G"] == 0));
    assert!(case.races("G", "G", "min_pulse_width", Fall).is_empty());

    // a release counts where the open latch would write the other value, the other pin at rest
    let recovery = case.races("RESET_B", "G", "recovery_falling", Rise);
    assert_eq!(outcomes(&recovery), [outcome("D=1", 0, 1, FROM_FIRST)]);
    assert_eq!(events(&recovery), [(event("RESET_B", Rise, Slew::Constrained), event("G", Fall, Slew::Related))]);
    assert_eq!(recovery[0].levels, levels(&[("D", 1), ("G", 1), ("RESET_B", 0), ("SET_B", 1)]));
    assert_eq!(recovery[0].write, None);
    let removal = case.races("RESET_B", "G", "removal_falling", Rise);
    assert_eq!(outcomes(&removal), [outcome("D=1", 0, 0, Criterion::Glitch)]);
    assert_eq!(events(&removal), [(event("G", Fall, Slew::Related), event("RESET_B", Rise, Slew::Constrained))]);
    assert_eq!(outcomes(&case.races("SET_B", "G", "recovery_falling", Rise)), [outcome("D=0", 1, 0, FROM_FIRST)]);
    assert_eq!(outcomes(&case.races("SET_B", "G", "removal_falling", Rise)), [outcome("D=0", 1, 1, Criterion::Glitch)]);

    // a set or reset pulse counts only while the latch is closed
    let reset = case.races("RESET_B", "RESET_B", "min_pulse_width", Fall);
    assert_eq!(outcomes(&reset), [outcome("D=0 G=0", 1, 0, FROM_FIRST), outcome("D=1 G=0", 1, 0, FROM_FIRST)]);
    assert!(reset.iter().all(|r| r.levels["SET_B"] == 1));
    assert!(case.races("RESET_B", "RESET_B", "min_pulse_width", Rise).is_empty());
    let set = case.races("SET_B", "SET_B", "min_pulse_width", Fall);
    assert_eq!(outcomes(&set), [outcome("D=0 G=0", 0, 1, FROM_FIRST), outcome("D=1 G=0", 0, 1, FROM_FIRST)]);

    // data and gate arcs run with set and reset at rest
    assert_eq!(
        case.segments("Q", "D", "combinational"),
        labels(&[("G=1 RESET_B=1 SET_B=1 stored=0", Rise, Rise), ("G=1 RESET_B=1 SET_B=1 stored=1", Fall, Fall)])
    );
    assert_eq!(
        case.segments("QN", "D", "combinational"),
        labels(&[("G=1 RESET_B=1 SET_B=1 stored=0", Rise, Fall), ("G=1 RESET_B=1 SET_B=1 stored=1", Fall, Rise)])
    );
    assert_eq!(
        case.segments("Q", "G", "rising_edge"),
        labels(&[("D=0 RESET_B=1 SET_B=1 stored=1", Rise, Fall), ("D=1 RESET_B=1 SET_B=1 stored=0", Rise, Rise)])
    );

    // Clear and preset arcs run every side state and let the run drop those in which the
    // output stays. Q from RESET_B clear starts from a stored 1.
    let side = |stored: u8, moving: Edge, output: Edge| -> Vec<(String, Edge, Edge)> {
        let mut rows: Vec<_> = every_side(&["D", "G", "SET_B"], stored).into_iter().map(|l| (l, moving, output)).collect();
        rows.sort();
        rows
    };
    assert_eq!(case.segments("Q", "RESET_B", "clear"), side(1, Fall, Fall));
    assert_eq!(case.segments("QN", "RESET_B", "preset"), side(1, Fall, Rise));
    assert_eq!(case.segments("Q", "RESET_B", "preset"), side(0, Rise, Rise));
    let set_side = |stored: u8, moving: Edge, output: Edge| -> Vec<(String, Edge, Edge)> {
        let mut rows: Vec<_> = every_side(&["D", "G", "RESET_B"], stored).into_iter().map(|l| (l, moving, output)).collect();
        rows.sort();
        rows
    };
    assert_eq!(case.segments("Q", "SET_B", "preset"), set_side(0, Fall, Rise));
    assert_eq!(case.segments("QN", "SET_B", "clear"), set_side(0, Fall, Fall));
    assert_eq!(case.segments("Q", "SET_B", "clear"), set_side(1, Rise, Fall));

    // both asserted give clear_preset_var1 for IQ and clear_preset_var2 for IQN
    let (opening, fields) = case.written_storage();
    assert_eq!(opening, "latch (IQ, IQN) {");
    let (var1, var2) = both_asserted;
    same_fields(
        name,
        &fields,
        &[("enable", "G"), ("data_in", "D"), ("clear", "!RESET_B"), ("preset", "!SET_B"), ("clear_preset_var1", var1), ("clear_preset_var2", var2)],
    );
}

#[test]
fn set_dominant_pair_plans_set_and_reset() {
    // SET_B low pulls latch high through XP4 and opens XN4, so Q is high and QN low
    set_reset_pair("set_dominant_pair", ("H", "L"));
}

#[test]
fn reset_dominant_pair_plans_set_and_reset() {
    // RESET_B low makes reset high, and XN4 holds latch low whatever SET_B does
    set_reset_pair("reset_dominant_pair", ("L", "H"));
}

#[test]
fn clock_gate_plans_its_enable_against_the_closing_clock() {
    let case = Case::new("clock_gate");
    case.check_makes(&[
        ("CLK", "CLK", "min_pulse_width", pulse(&[Fall])),
        ("GATE", "CLK", "hold_rising", constraint(&[Rise, Fall])),
        ("GATE", "CLK", "setup_rising", constraint(&[Rise, Fall])),
        ("GCLK", "CLK", "combinational", delay(&[Rise, Fall])),
        ("SCE", "CLK", "hold_rising", constraint(&[Rise, Fall])),
        ("SCE", "CLK", "setup_rising", constraint(&[Rise, Fall])),
    ]);
    assert_eq!(
        makes(&case.bench(), &case.arc("GCLK", "CLK", "combinational")).unwrap().kinds(),
        ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    );

    // GCLK is low while CLK is low, so every race starts low. An enable must pass the next
    // CLK rise with a flip-flop's push-out, and a disable must keep GCLK low (DR16).
    for (pin, other) in [("GATE", "SCE"), ("SCE", "GATE")] {
        let side = format!("{other}=0");
        let enable = case.races(pin, "CLK", "setup_rising", Rise);
        assert_eq!(outcomes(&enable), [outcome(&side, 0, 1, FROM_SECOND)], "{pin}");
        assert_eq!(events(&enable), [(event(pin, Rise, Slew::Constrained), event("CLK", Rise, Slew::Related))]);
        assert_eq!(enable[0].levels, levels(&[("CLK", 0), (pin, 0), (other, 0)]));
        assert_eq!(case.stores(enable[0].write.as_ref().unwrap()), 0, "{pin}: the latch holds the disable before the enable");
        let disable = case.races(pin, "CLK", "setup_rising", Fall);
        assert_eq!(outcomes(&disable), [outcome(&side, 0, 0, Criterion::Glitch)], "{pin}");
        assert_eq!(case.stores(disable[0].write.as_ref().unwrap()), 1, "{pin}: the latch holds the enable before it is taken away");

        // a held enable must still give the pulse, a held disable no glitch
        let held_enable = case.races(pin, "CLK", "hold_rising", Fall);
        assert_eq!(outcomes(&held_enable), [outcome(&side, 0, 1, Criterion::Ends)], "{pin}");
        assert_eq!(events(&held_enable), [(event("CLK", Rise, Slew::Related), event(pin, Fall, Slew::Constrained))]);
        assert_eq!(case.stores(held_enable[0].write.as_ref().unwrap()), 1, "{pin}");
        let held_disable = case.races(pin, "CLK", "hold_rising", Rise);
        assert_eq!(outcomes(&held_disable), [outcome(&side, 0, 0, Criterion::Glitch)], "{pin}");
        assert_eq!(case.stores(held_disable[0].write.as_ref().unwrap()), 0, "{pin}");
    }

    // the low pulse writes GATE or SCE; the high pulse holds the closed latch and has no race
    let low = case.races("CLK", "CLK", "min_pulse_width", Fall);
    assert_eq!(
        outcomes(&low),
        [
            outcome("GATE=0 SCE=0", 1, 0, FROM_FIRST),
            outcome("GATE=0 SCE=1", 0, 1, FROM_SECOND),
            outcome("GATE=1 SCE=0", 0, 1, FROM_SECOND),
            outcome("GATE=1 SCE=1", 0, 1, FROM_SECOND),
        ]
    );
    assert_eq!(events(&low), [(event("CLK", Fall, Slew::Related), event("CLK", Rise, Slew::Related))]);
    assert!(case.races("CLK", "CLK", "min_pulse_width", Rise).is_empty());

    // GCLK rises with CLK only where the open latch took a 1, and falls from a stored 1 always
    assert_eq!(
        case.segments("GCLK", "CLK", "combinational"),
        labels(&[
            ("GATE=0 SCE=0 stored=1", Fall, Fall),
            ("GATE=0 SCE=1 stored=1", Fall, Fall),
            ("GATE=0 SCE=1 stored=1", Rise, Rise),
            ("GATE=1 SCE=0 stored=1", Fall, Fall),
            ("GATE=1 SCE=0 stored=1", Rise, Rise),
            ("GATE=1 SCE=1 stored=1", Fall, Fall),
            ("GATE=1 SCE=1 stored=1", Rise, Rise),
        ])
    );

    // latch takes NOT enable_b, GATE or SCE, while CLK is low and holds while it is high
    let text = write_cell(&model(&case.found), &case.header).unwrap();
    assert!(text.contains("    clock_gating_integrated_cell : \"latch_posedge_precontrol\";\n"), "{text}");
    assert!(text.contains("    pin (latch) {\n      direction : internal;\n      internal_node : \"latch\";\n    }\n"), "{text}");
    assert!(!text.contains("    ff (") && !text.contains("    latch ("), "{text}");
    let (opening, fields) = case.written_storage();
    assert_eq!(opening, "statetable (\"CLK GATE SCE\", \"latch\") {");
    let [(name, table)] = fields.as_slice() else { panic!("{fields:?}") };
    let rows: Vec<&str> = table.split(",\\").map(str::trim).collect();
    assert_eq!((name.as_str(), rows), ("table", vec!["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]));
}

#[test]
fn arcs_that_cannot_be_planned_fail() {
    let flop = Case::new("scan_flop");
    let bench = flop.bench();
    let arc = |pin: &str, related: &str, timing_type: &str, when: Option<&str>| Arc {
        pin: pin.into(),
        related_pin: related.into(),
        timing_type: timing_type.into(),
        timing_sense: None,
        when: when.map(str::to_string),
    };

    // a constraint on an output, a related pin that is not the clock, and the wrong clock edge
    let message = makes(&bench, &arc("Q", "CLK", "setup_rising", None)).unwrap_err().0;
    assert_eq!(message, "arc setup_rising of Q: Q or CLK is no input of the cell");
    let message = makes(&bench, &arc("D", "SCE", "setup_rising", Some("!SCE"))).unwrap_err().0;
    assert_eq!(message, "arc setup_rising of D is related to SCE, and the cell's clock is CLK");
    let message = makes(&bench, &arc("D", "CLK", "setup_falling", Some("!SCE"))).unwrap_err().0;
    assert_eq!(message, "arc setup_falling of D: the clock stores on its rise edge");
    assert!(makes(&bench, &arc("Q", "CLK", "setup", None)).is_err());

    // a delay arc onto an input, and a garbled or unknown when of a delay arc
    let storage = Storage::of(&flop.found).unwrap();
    let with_sense = |mut a: Arc| {
        a.timing_sense = Some("non_unate".into());
        a
    };
    assert_eq!(arc_segments(&storage, &with_sense(arc("D", "CLK", "rising_edge", None))).unwrap_err().0, "D is not an output");
    assert!(arc_segments(&storage, &with_sense(arc("Q", "CLK", "rising_edge", Some("!(SCE")))).is_err());
    assert!(arc_segments(&storage, &with_sense(arc("Q", "CLK", "rising_edge", Some("!SE")))).is_err());

    // the writer is the first to read a constraint's when, after every run
    for (when, error) in [("!(SCE", "when of pin D !(SCE"), ("!SE", "when of pin D !SE names SE, which is no pin of the cell")] {
        let mut written = model(&flop.found);
        let timing = TimingModel { related_pin: "CLK".into(), timing_type: "setup_rising".into(), timing_sense: None, when: Some(when.into()), tables: Vec::new() };
        written.pins.iter_mut().find(|p| p.name == "D").unwrap().timing.push(timing);
        let message = write_cell(&written, &flop.header).unwrap_err().0;
        assert!(message.starts_with(&format!("cell scan_flop: {error}")), "{message}");
    }

    // a clock gate has no set or reset, and only its clock has a pulse width
    let gate = Case::new("clock_gate");
    assert!(makes(&gate.bench(), &arc("GATE", "GATE", "min_pulse_width", None)).is_err());
    assert!(makes(&gate.bench(), &arc("GATE", "CLK", "recovery_rising", None)).is_err());
    assert!(makes(&gate.bench(), &arc("CLK", "CLK", "setup_rising", None)).is_err());
}

#[test]
#[ignore = "listed miss spec:R5:constraint-when: constraint planning does not read the arc's when, so a garbled or unknown when passes makes and races and fails only when the written cell is checked"]
fn a_garbled_constraint_when_fails_the_plan() {
    let flop = Case::new("scan_flop");
    for when in ["!(SCE", "!SE"] {
        let mut arc = flop.arc("D", "CLK", "setup_rising");
        arc.when = Some(when.into());
        assert!(makes(&flop.bench(), &arc).is_err(), "when {when} is planned");
    }
}
