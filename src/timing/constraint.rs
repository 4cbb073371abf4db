//! Setup, hold, recovery, removal and minimum pulse width, each point searched in ngspice from
//! two starts. A save deck runs the history of the `other` start once for each point and side
//! state, and every race of the point restarts from the state that it prints, in full or at its
//! loop nodes alone. A race deck runs a reference race with a long offset, and then searches the
//! offset in its control block from the caller's bracket or a wide one, narrowing as the search
//! module says. Rust judges every run again from the records that the deck prints and replays
//! the narrowing, and a point's value is the least offset that was seen to work, the greatest
//! over the side states and starts.

use std::collections::BTreeMap;

use super::race::{Behaviour, Criterion, Event, Kind, Levels, Race, Slew};
use super::search::{End, Narrowing};
use super::{Bench, Edge, Table};
use crate::discover::function::Arc;
use crate::liberty::model::{NamedTable, TimingModel};
use crate::qcrit::deck::port_net;
use crate::sim::template::{load, render};
use crate::sim::{Job, Pool};
use crate::{fail, Error, Result};

/// One point of a constraint arc. The bracket, in seconds, is where the search starts (the
/// neighbouring point's value and its margins); None starts from the wide bracket.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintPoint {
    /// The constrained pin's edge; for a pulse, the edge that starts it.
    pub edge: Edge,
    pub constrained_slew: f64,
    pub related_slew: f64,
    pub bracket: Option<(f64, f64)>,
    /// Brackets of particular starts, which take the place of `bracket` for them.
    pub start_brackets: Vec<(Start, (f64, f64))>,
}

impl ConstraintPoint {
    /// A point whose searches start from the wide bracket.
    pub fn new(edge: Edge, constrained_slew: f64, related_slew: f64) -> ConstraintPoint {
        ConstraintPoint { edge, constrained_slew, related_slew, bracket: None, start_brackets: Vec::new() }
    }

    /// The point as the search of one start sees it.
    fn from(&self, start: Start) -> ConstraintPoint {
        let bracket = self.start_brackets.iter().find(|(s, _)| *s == start).map(|(_, b)| *b).or(self.bracket);
        ConstraintPoint { bracket, start_brackets: Vec::new(), ..self.clone() }
    }
}

/// Width of the last bracket in ps.
pub use super::search::RESOLUTION_PS;

/// Push-out of the output edge over the reference run that still counts as working.
pub const PUSH_OUT: f64 = 0.10;

/// Glitch, and distance from the rail at the end, as shares of VDD.
pub const BAND: f64 = 0.10;

/// Every output carries the lightest load of the delay grid.
pub const OUTPUT_LOAD: f64 = 1e-15;

/// Moves out of each end of the caller's bracket before the wide bracket takes over.
const MOVES: u32 = 3;

/// Most runs in one deck, reference included.
const RUN_LIMIT: u32 = 40;

/// Table slew of the edges that only lead up to the race.
const QUICK_SLEW: f64 = 20e-12;

/// Margin of a neighbour's bracket on either side of its value: a share of it, and at least
/// this many seconds.
const NEIGHBOUR_SHARE: f64 = 0.15;
const NEIGHBOUR_FLOOR: f64 = 10e-12;

/// The history of the `other` start: its first clock edge, and the time between its steps.
const HISTORY_EDGE: f64 = 0.5e-9;
const HISTORY_STEP: f64 = 0.8e-9;

/// Time that a save deck runs past the instant that it saves, so that a measurement at that
/// instant never falls past the end of the run by rounding.
const SAVE_PAST: f64 = 10e-12;

/// Instant from which a race restarted from a saved state may begin. The restart takes steps
/// of its own before the first ramp rather than starting on it.
const READY_RESTART: f64 = 0.1e-9;

/// Time from the later event's ramp to the end of a run, and the check window at its end.
const SETTLE: f64 = 2e-9;
const CHECK: f64 = 0.3e-9;

/// Time step and step cap. Most of a race's run is quiet, and the step cap sets its cost there.
/// Against a 20 ps cap, a 100 ps cap moved no grid value of the two CI cells' constraint tables
/// by more than 0.73 ps (doc/design.md, "Liberty budget").
const TSTEP: f64 = 1e-12;
const TMAX: f64 = 100e-12;

const OPTIONS: &str = crate::qcrit::OPTIONS;

fn number(x: f64) -> String {
    format!("{x:.6e}")
}

fn ps(x: f64) -> String {
    format!("{:.4}", x * 1e12)
}

/// One rendered deck and what the judge needs to know about it.
struct Planned {
    job: Job,
    expect: Expect,
    side: String,
    start: Start,
}

/// What the judge of a deck's records checks against.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Expect {
    pub start: u8,
    pub expected: u8,
    pub criterion: Criterion,
    pub vdd: f64,
    /// The wide bracket in ps.
    pub wide: (f64, f64),
}

/// The wide bracket of a race in seconds: a second event 1 ns clear of both ramps either way,
/// or a pulse from nothing to 1 ns more than both its ramps.
fn wide(kind: Kind, constrained_ramp: f64, related_ramp: f64) -> (f64, f64) {
    match kind {
        Kind::Pulse => (0.0, 1e-9 + 2.0 * related_ramp),
        _ => {
            let w = 1e-9 + constrained_ramp + related_ramp;
            (-w, w)
        }
    }
}

/// One ramp of a pin: the time expression at which it crosses its delay threshold, its edge,
/// its rail-to-rail time and the share of the swing made at the threshold.
#[derive(Debug, Clone, PartialEq)]
struct Ramp {
    at: String,
    edge: Edge,
    time: f64,
    share: f64,
}

/// A series chain of sources that drives one pin: a level, then one ramp for each edge, so that
/// overlapping ramps add as the pin's waveform would. The edges must alternate from the level.
fn pin_sources(pin: &str, net: &str, start: u8, ramps: &[Ramp], vdd: f64) -> Result<String> {
    let p = pin.to_lowercase();
    let mut text = String::new();
    let mut level = start;
    let mut from = net.to_string();
    for (k, r) in ramps.iter().enumerate() {
        if super::race::edge_to(1 - level) != r.edge {
            fail!("pin {pin} is at {level} before its {} edge at {}", r.edge.name(), r.at)
        }
        let to = format!("{p}_{k}");
        let sign = if level == 0 { 1.0 } else { -1.0 };
        level = 1 - level;
        text.push_str(&format!(
            "V{p}_{k} {from} {to} pwl(0 0 {{{}-{}}} 0 {{{}+{}}} {})\n",
            r.at,
            number(r.share * r.time),
            r.at,
            number((1.0 - r.share) * r.time),
            number(sign * vdd)
        ));
        from = to;
    }
    text.push_str(&format!("V{p} {from} 0 {}", number(f64::from(start) * vdd)));
    Ok(text)
}

fn values<const N: usize>(pairs: [(&'static str, String); N]) -> BTreeMap<&'static str, String> {
    pairs.into_iter().collect()
}

/// How the cell comes to the state from which a race starts. Stack nodes that float or are
/// weakly driven keep for microseconds what the last writes left on them, so a race's value
/// depends on what the cell did before it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Start {
    /// The DC point at the race's levels, with every loop node held at its start level.
    Settled,
    /// The other value held from the DC point on, then the start value written by one
    /// enabling pulse or clock edge.
    Other,
}

impl Start {
    pub const ALL: [Start; 2] = [Start::Settled, Start::Other];

    pub fn name(self) -> &'static str {
        match self {
            Start::Settled => "settled",
            Start::Other => "other",
        }
    }

    pub fn parse(text: &str) -> Result<Start> {
        match text {
            "settled" => Ok(Start::Settled),
            "other" => Ok(Start::Other),
            _ => fail!("start {text} is neither settled nor other"),
        }
    }
}

/// Ramps of the `other` start, with every pin's level at time 0 and the instant from which the
/// race may begin. A latch closes on the other value and a flip-flop's edge stores it. The data
/// pins then present the start value, and one enabling pulse or clock edge writes it. A race
/// whose start value an asserted set or reset forces has no write of its own, and the pin's
/// assertion takes its place. A pin that makes one of the race's events moves with the race's
/// ramp for it, as a clock or data line of that slew would, and the other pins move quickly.
fn history_edges(bench: &Bench, race: &Race, point: &ConstraintPoint) -> Result<(BTreeMap<String, Vec<Ramp>>, Levels, f64)> {
    let t = &bench.electrical.thresholds;
    let share = |edge: Edge| if edge == Edge::Rise { t.input_rise } else { 1.0 - t.input_fall };
    let slew_of = |pin: &str| {
        let event = [&race.first, &race.second].into_iter().find(|e| e.pin == pin);
        match event.map(|e| e.slew) {
            Some(Slew::Constrained) => point.constrained_slew,
            Some(Slew::Related) => point.related_slew,
            None => QUICK_SLEW,
        }
    };
    let longest = [point.constrained_slew, point.related_slew, QUICK_SLEW].into_iter().map(|slew| t.full_ramp(slew, true).max(t.full_ramp(slew, false))).fold(0.0, f64::max);
    let step = HISTORY_STEP + longest;
    let mut edges: BTreeMap<String, Vec<Ramp>> = BTreeMap::new();
    let clock = race.clock.clone();
    let mut now: Levels = race.other.clone();
    let mut push = |pin: &str, to: u8, at: f64, now: &mut Levels| {
        if now[pin] != to {
            let edge = super::race::edge_to(to);
            edges.entry(pin.to_string()).or_default().push(Ramp { at: number(at), edge, time: t.full_ramp(slew_of(pin), edge == Edge::Rise), share: share(edge) });
            now.insert(pin.to_string(), to);
        }
    };
    let writing = race.other[&clock];
    let mut at = HISTORY_EDGE + longest;

    // the other value
    push(&clock, 1 - writing, at, &mut now);
    at += step;
    if !race.latch {
        push(&clock, writing, at, &mut now);
        at += step;
    }

    // the start value
    if let Some(write) = &race.write {
        for pin in bench.found.inputs.iter().filter(|p| **p != clock) {
            push(pin, write[pin], at, &mut now);
        }
        at += step;
        if race.latch {
            push(&clock, writing, at, &mut now);
        } else {
            push(&clock, 1 - writing, at, &mut now);
            at += step;
            push(&clock, writing, at, &mut now);
        }
        at += step;
    }

    // the race's levels
    push(&clock, race.levels[&clock], at, &mut now);
    at += step;
    for pin in &bench.found.inputs {
        push(pin, race.levels[pin], at, &mut now);
    }
    at += step;
    Ok((edges, race.other.clone(), at))
}

/// The chains of sources of every input pin.
fn all_pins(bench: &Bench, initial: &Levels, edges: &BTreeMap<String, Vec<Ramp>>) -> Result<String> {
    let found = bench.found;
    let mut pins = String::new();
    for pin in &found.inputs {
        let Some(&level) = initial.get(pin) else { fail!("pin {pin} has no level ahead of the race") };
        pins.push_str(&pin_sources(pin, &port_net(found, pin), level, edges.get(pin).map(|v| v.as_slice()).unwrap_or(&[]), bench.electrical.vdd)?);
        pins.push('\n');
    }
    Ok(pins.trim_end().to_string())
}

/// The deck of one race at one point, from a start. The saved state of the `other` start's
/// history restarts the race from where that history leaves the cell, or gives a settled start
/// the levels of its loop nodes.
fn deck(bench: &Bench, arc: &Arc, kind: Kind, race: &Race, point: &ConstraintPoint, fixed: Option<&[f64]>, start: Start, state: &State) -> Result<(String, Expect)> {
    let found = bench.found;
    let e = bench.electrical;
    let t = &e.thresholds;
    let vdd = e.vdd;
    let ramp = |slew: f64, edge: Edge| t.full_ramp(slew, edge == Edge::Rise);
    let share = |edge: Edge| if edge == Edge::Rise { t.input_rise } else { 1.0 - t.input_fall };
    let slew_of = |event: &Event| match event.slew {
        Slew::Constrained => point.constrained_slew,
        Slew::Related => point.related_slew,
    };
    for slew in [point.constrained_slew, point.related_slew] {
        if !(slew > 0.0 && slew.is_finite()) {
            fail!("slew {slew:e} s is no positive figure")
        }
    }
    let first_ramp = ramp(slew_of(&race.first), race.first.edge);
    let second_ramp = ramp(slew_of(&race.second), race.second.edge);
    let longest = first_ramp.max(second_ramp);
    let role = |slew: Slew| [&race.first, &race.second].into_iter().find(|event| event.slew == slew).map(|event| ramp(slew_of(event), event.edge)).unwrap_or(0.0);
    let (constrained_ramp, related_ramp) = (role(Slew::Constrained), role(Slew::Related));
    let (wide_low, wide_high) = wide(kind, constrained_ramp, related_ramp);

    // the start, then the race
    let held = match start {
        Start::Other => state.lines(),
        Start::Settled => state.loops(found)?.lines(),
    };
    let ready = READY_RESTART;
    let lead = ready + longest;
    let mut edges: BTreeMap<String, Vec<Ramp>> = BTreeMap::new();
    for (event, at) in [(&race.first, "ta"), (&race.second, "tb")] {
        edges.entry(event.pin.clone()).or_default().push(Ramp { at: at.to_string(), edge: event.edge, time: ramp(slew_of(event), event.edge), share: share(event.edge) });
    }
    let pins = all_pins(bench, &race.levels, &edges)?;

    // tests on the data output
    let output = port_net(found, &found.data_output);
    let high = number((1.0 - BAND) * vdd);
    let low = number(BAND * vdd);
    let at_rail = |level: u8, lo: &str, hi: &str| if level == 1 { format!("({lo} gt {high})") } else { format!("({hi} lt {low})") };
    let ready_test = if race.start == 1 { format!("(before gt {high})") } else { format!("(before lt {low})") };
    let final_test = at_rail(race.expected, "final_lo", "final_hi");
    let (delay, works) = match race.criterion {
        Criterion::PushOut { from_first } => {
            let threshold = if race.expected == 1 { t.output_rise } else { t.output_fall };
            let direction = if race.expected == 1 { "rise" } else { "fall" };
            let delay = format!(
                "  if final_ok * ready\n    meas tran crossing when v({output})={} {direction}=last from={}\n    let delay = (crossing - {}) * 1e12\n  end",
                number(threshold * vdd),
                number(ready),
                if from_first { "ta" } else { "tb" }
            );
            (delay, "final_ok * ready * (delay le $limit)".to_string())
        }
        Criterion::Glitch => (String::new(), format!("ready * {}", at_rail(race.start, "swing_lo", "swing_hi"))),
        Criterion::Ends => (String::new(), "final_ok * ready".to_string()),
    };
    let run = |record: &str| -> Result<String> {
        render(
            &load(bench.decks, "timing_constraint_run.ctl")?,
            &values([
                ("lead", number(lead)),
                ("tail", number(longest + SETTLE)),
                ("check", number(CHECK)),
                ("tstep", number(TSTEP)),
                ("tmax", number(TMAX)),
                ("output", output.clone()),
                ("ready", number(ready)),
                ("ready_test", ready_test.clone()),
                ("final_test", final_test.clone()),
                ("delay", delay.clone()),
                ("works", works.clone()),
                ("record", record.to_string()),
            ]),
        )
    };

    let search = match fixed {
        None => search(bench.decks, (wide_low, wide_high), point.bracket, matches!(race.criterion, Criterion::PushOut { .. }), run("reference")?, run("run")?)?,
        Some(offsets) => render(
            &load(bench.decks, "timing_constraint_fixed.ctl")?,
            &values([
                ("wide_high", ps(wide_high)),
                ("reference", run("reference")?),
                ("run", run("run")?),
                ("push", format!("{}", 1.0 + PUSH_OUT)),
                ("offsets", offsets.iter().map(|&o| ps(o)).collect::<Vec<_>>().join(" ")),
            ]),
        )?,
    };

    let (models, temperature) = bench.models.lines(&e.condition());
    let connections: Vec<String> = found.ports.iter().map(|p| port_net(found, p)).collect();
    let loads: Vec<String> = found.outputs.iter().map(|o| format!("Cload_{} {} 0 {}", o.to_lowercase(), port_net(found, o), number(OUTPUT_LOAD))).collect();
    let text = render(
        &load(bench.decks, "timing_constraint.sp")?,
        &values([
            ("cell", found.cell.clone()),
            ("timing_type", arc.timing_type.clone()),
            ("pin", arc.pin.clone()),
            ("related", arc.related_pin.clone()),
            ("edge", point.edge.name().to_string()),
            ("side", format!("side state {}, slews {} and {} ps", race.side_name(), ps(point.constrained_slew), ps(point.related_slew))),
            ("models", models),
            ("netlist", bench.netlist.display().to_string()),
            ("temperature", temperature),
            ("vdd", format!("{vdd}")),
            ("lead", number(lead)),
            ("options", OPTIONS.to_string()),
            ("pins", pins),
            ("state", held),
            ("connections", connections.join(" ")),
            ("loads", loads.join("\n")),
            ("search", search),
        ]),
    )?;
    let expect = Expect { start: race.start, expected: race.expected, criterion: race.criterion, vdd, wide: (wide_low * 1e12, wide_high * 1e12) };
    Ok((text, expect))
}

/// Every net's voltage where the write leaves the cell, by its name from the deck's top level.
#[derive(Debug, Clone, PartialEq)]
pub struct State(pub BTreeMap<String, f64>);

impl State {
    /// One `.ic` line a net. The restart runs without uic, so that the DC solve starts from
    /// these voltages and the devices' internal nodes follow them.
    fn lines(&self) -> String {
        let mut text = String::from("* the saved state, held through the DC solve\n");
        for (net, v) in &self.0 {
            text.push_str(&format!(".ic v({net})={v:.9e}\n"));
        }
        text.trim_end().to_string()
    }

    /// The nodes of every storage loop alone, which a settled start holds through its DC
    /// solve while every other net finds its own level.
    pub fn loops(&self, found: &crate::discover::Discovery) -> Result<State> {
        let mut held = BTreeMap::new();
        for node in found.loops.iter().flat_map(|l| &l.nodes) {
            let net = crate::qcrit::deck::probe(found, node);
            let Some(&v) = self.0.get(&net) else { fail!("the saved state holds no voltage for loop node {node}") };
            held.insert(net, v);
        }
        if held.is_empty() {
            fail!("{} has no storage loop to hold", found.cell)
        }
        Ok(State(held))
    }
}

/// The deck of a race's `other` history alone, which prints the state that its restarts begin
/// from.
fn save_deck(bench: &Bench, arc: &Arc, race: &Race, point: &ConstraintPoint) -> Result<String> {
    let found = bench.found;
    let e = bench.electrical;
    let (edges, initial, ready) = history_edges(bench, race, point)?;
    let mut nets = String::new();
    for (k, net) in crate::qcrit::state::nets(found).iter().enumerate() {
        nets.push_str(&format!("meas tran state_{k} find v({net}) at={}\necho nipcharge state net={net} v=$&state_{k}\n", number(ready)));
    }
    let control = render(
        &load(bench.decks, "timing_constraint_save.ctl")?,
        &values([("tstep", number(TSTEP)), ("tmax", number(TMAX)), ("stop", number(ready + SAVE_PAST)), ("nets", nets.trim_end().to_string())]),
    )?;
    let (models, temperature) = bench.models.lines(&e.condition());
    let connections: Vec<String> = found.ports.iter().map(|p| port_net(found, p)).collect();
    let loads: Vec<String> = found.outputs.iter().map(|o| format!("Cload_{} {} 0 {}", o.to_lowercase(), port_net(found, o), number(OUTPUT_LOAD))).collect();
    render(
        &load(bench.decks, "timing_constraint.sp")?,
        &values([
            ("cell", found.cell.clone()),
            ("timing_type", arc.timing_type.clone()),
            ("pin", arc.pin.clone()),
            ("related", arc.related_pin.clone()),
            ("edge", point.edge.name().to_string()),
            ("side", format!("side state {}, slews {} and {} ps, the other start's history alone", race.side_name(), ps(point.constrained_slew), ps(point.related_slew))),
            ("models", models),
            ("netlist", bench.netlist.display().to_string()),
            ("temperature", temperature),
            ("vdd", format!("{}", e.vdd)),
            ("lead", number(ready)),
            ("options", OPTIONS.to_string()),
            ("pins", all_pins(bench, &initial, &edges)?),
            ("connections", connections.join(" ")),
            ("loads", loads.join("\n")),
            ("state", String::new()),
            ("search", control),
        ]),
    )
}

/// Reads the state that a save deck printed. Every net of `nets` must be there once, with a
/// finite voltage, and the deck must have ended.
pub fn parse_state(stdout: &str, nets: &[String]) -> Result<State> {
    let mut voltages = BTreeMap::new();
    let mut ended = false;
    for line in stdout.lines().map(str::trim) {
        let Some(rest) = line.strip_prefix("nipcharge ") else { continue };
        if ended {
            fail!("record after the end: {line}")
        }
        let (kind, tail) = rest.split_once(' ').unwrap_or((rest, ""));
        match kind {
            "state" => {
                let map = fields(tail)?;
                let Some(net) = map.get("net") else { fail!("state record lacks net: {line}") };
                if !nets.iter().any(|n| n == net) {
                    fail!("state record of net {net}, which is no net of the cell: {line}")
                }
                if voltages.insert(net.to_string(), figure(&map, "v", line)?).is_some() {
                    fail!("net {net} is given twice: {line}")
                }
            }
            "end" => ended = true,
            _ => fail!("unknown record: {line}"),
        }
    }
    if !ended {
        fail!("the save deck printed no end record")
    }
    for net in nets {
        if !voltages.contains_key(net) {
            fail!("the saved state holds no voltage for net {net}")
        }
    }
    Ok(State(voltages))
}

/// The control lines of one bisection around the text of a run, with the wide bracket and the
/// caller's bracket in seconds.
fn search(decks: &std::path::Path, wide: (f64, f64), bracket: Option<(f64, f64)>, falsi: bool, reference: String, run: String) -> Result<String> {
    let (first_phase, middle, below, above) = match bracket {
        Some((a, b)) => {
            if !(a.is_finite() && b.is_finite() && a < b) {
                fail!("bracket {a:e} to {b:e} s does not rise")
            }
            let m = (a + b) / 2.0;
            ("1", m, m - a, b - m)
        }
        None => ("3", 0.0, 0.0, 0.0),
    };
    render(
        &load(decks, "timing_constraint_search.ctl")?,
        &values([
            ("moves", MOVES.to_string()),
            ("wide_low", ps(wide.0)),
            ("wide_high", ps(wide.1)),
            ("reference", reference),
            ("run", run),
            ("push", format!("{}", 1.0 + PUSH_OUT)),
            ("first_phase", first_phase.to_string()),
            ("middle", ps(middle)),
            ("below", ps(below)),
            ("above", ps(above)),
            ("resolution", format!("{RESOLUTION_PS}")),
            ("closing", format!("{}", super::search::CLOSING_PS)),
            ("trial_share", format!("{}", super::search::TRIAL_SHARE)),
            ("repeat_share", format!("{}", super::search::REPEAT_SHARE)),
            ("falsi", u8::from(falsi).to_string()),
            ("run_limit", RUN_LIMIT.to_string()),
        ]),
    )
}

/// One run as the deck prints it; offsets and delays in ps, levels in volts.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub offset: f64,
    pub before: f64,
    pub final_lo: f64,
    pub final_hi: f64,
    pub swing_lo: f64,
    pub swing_hi: f64,
    pub delay: f64,
    pub works: bool,
}

/// Everything that one deck printed.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Search {
    pub reference: Option<Run>,
    pub runs: Vec<Run>,
    pub stop: Option<String>,
    pub bracket: Option<(f64, f64)>,
    /// Where narrowing began: the runs before it, and its lower and upper ends in ps.
    pub narrow: Option<(usize, f64, f64)>,
}

impl Search {
    /// Runs of the deck, the reference included.
    pub fn count(&self) -> usize {
        self.runs.len() + usize::from(self.reference.is_some())
    }
}

fn fields(line: &str) -> Result<BTreeMap<&str, &str>> {
    let mut map = BTreeMap::new();
    for word in line.split_whitespace() {
        let Some((k, v)) = word.split_once('=') else { fail!("record word '{word}' is no name=value pair in: {line}") };
        map.insert(k, v);
    }
    Ok(map)
}

fn figure(map: &BTreeMap<&str, &str>, name: &str, line: &str) -> Result<f64> {
    let Some(text) = map.get(name) else { fail!("record lacks {name}: {line}") };
    match text.parse::<f64>() {
        Ok(v) if v.is_finite() => Ok(v),
        _ => fail!("record field {name}={text} is no number: {line}"),
    }
}

/// Reads the `nipcharge` records of one deck. A record of unknown kind, a missing field, an
/// unreadable number or a missing end is an error.
pub fn parse(stdout: &str) -> Result<Search> {
    let mut search = Search::default();
    let mut ended = false;
    for line in stdout.lines().map(str::trim) {
        let Some(rest) = line.strip_prefix("nipcharge ") else { continue };
        let (kind, tail) = rest.split_once(' ').unwrap_or((rest, ""));
        if ended {
            fail!("record after the end: {line}")
        }
        let map = fields(tail)?;
        match kind {
            "reference" | "run" => {
                let works = match map.get("works") {
                    Some(&"1") => true,
                    Some(&"0") => false,
                    _ => fail!("record works is neither 0 nor 1: {line}"),
                };
                let run = Run {
                    offset: figure(&map, "offset", line)?,
                    before: figure(&map, "before", line)?,
                    final_lo: figure(&map, "final_lo", line)?,
                    final_hi: figure(&map, "final_hi", line)?,
                    swing_lo: figure(&map, "swing_lo", line)?,
                    swing_hi: figure(&map, "swing_hi", line)?,
                    delay: figure(&map, "delay", line)?,
                    works,
                };
                if kind == "reference" {
                    if search.reference.is_some() || !search.runs.is_empty() {
                        fail!("a second reference record: {line}")
                    }
                    search.reference = Some(run);
                } else {
                    search.runs.push(run);
                }
            }
            "stop" => search.stop = Some(tail.to_string()),
            "narrow" => {
                if search.narrow.is_some() {
                    fail!("a second narrow record: {line}")
                }
                search.narrow = Some((search.runs.len(), figure(&map, "low", line)?, figure(&map, "high", line)?));
            }
            "bracket" => search.bracket = Some((figure(&map, "low", line)?, figure(&map, "high", line)?)),
            "end" => ended = true,
            _ => fail!("unknown record: {line}"),
        }
    }
    if !ended {
        fail!("the deck printed no end record")
    }
    if search.reference.is_none() {
        fail!("the deck printed no reference run")
    }
    Ok(search)
}

/// Whether a run's output left its start level and ended at the expected rail, which is when
/// the deck measures a delay.
fn output_edge(run: &Run, expect: &Expect) -> bool {
    let high = (1.0 - BAND) * expect.vdd;
    let low = BAND * expect.vdd;
    let ready = if expect.start == 1 { run.before > high } else { run.before < low };
    let ends = if expect.expected == 1 { run.final_lo > high } else { run.final_hi < low };
    ready && ends
}

/// Whether a run works by the criterion, judged again from its printed figures.
fn works(run: &Run, expect: &Expect, limit: f64) -> Result<bool> {
    let high = (1.0 - BAND) * expect.vdd;
    let low = BAND * expect.vdd;
    let ready = if expect.start == 1 { run.before > high } else { run.before < low };
    if !ready {
        fail!("the output was at {} V before the race at {} ps, not at its start level {}", run.before, run.offset, expect.start)
    }
    let ends = if expect.expected == 1 { run.final_lo > high } else { run.final_hi < low };
    Ok(match expect.criterion {
        Criterion::PushOut { .. } => ends && run.delay <= limit,
        Criterion::Glitch => if expect.start == 1 { run.swing_lo > high } else { run.swing_hi < low },
        Criterion::Ends => ends,
    })
}

/// Whether a run's verdict hangs on a level within print rounding of its threshold. The deck
/// compares the unrounded level, and ngspice prints six significant digits, so such a verdict
/// stands either way.
fn on_the_threshold(run: &Run, expect: &Expect) -> bool {
    let high = (1.0 - BAND) * expect.vdd;
    let low = BAND * expect.vdd;
    let near = |level: f64, threshold: f64| (level - threshold).abs() <= 1e-5 * threshold.abs();
    let end = if expect.expected == 1 { near(run.final_lo, high) } else { near(run.final_hi, low) };
    match expect.criterion {
        Criterion::Glitch => if expect.start == 1 { near(run.swing_lo, high) } else { near(run.swing_hi, low) },
        Criterion::PushOut { .. } | Criterion::Ends => end,
    }
}

/// A figure as ngspice prints it, to six significant digits.
fn printed(x: f64) -> f64 {
    format!("{x:.5e}").parse().expect("a formatted number")
}

/// The push-out limits that the deck may hold. The deck takes the limit from its unrounded
/// reference delay, which lies within half a unit of the printed delay's last digit, so the
/// printed limit may be either neighbour of the one that the printed delay gives.
fn deck_limits(delay: f64) -> Vec<f64> {
    let unit = if delay == 0.0 { 0.0 } else { 10f64.powf(delay.abs().log10().floor() - 5.0) };
    let mut limits = Vec::new();
    for d in [delay, delay - 0.5 * unit, delay + 0.5 * unit] {
        let limit = printed(d * (1.0 + PUSH_OUT));
        if !limits.contains(&limit) {
            limits.push(limit);
        }
    }
    limits
}

/// Replays the deck's narrowing from its narrow record on, by the rules of the search module,
/// and gives the bracket that they end in. It stands if it replays under any limit that the
/// deck may hold.
fn replay_narrowing(search: &Search, expect: &Expect, reference: &Run) -> Result<(f64, f64)> {
    let mut failed = Vec::new();
    for limit in deck_limits(reference.delay) {
        match replay_with(search, expect, reference, limit) {
            Ok(bracket) => return Ok(bracket),
            Err(e) => failed.push(e),
        }
    }
    Err(failed.remove(0))
}

fn replay_with(search: &Search, expect: &Expect, reference: &Run, limit: f64) -> Result<(f64, f64)> {
    let Some((at, low, high)) = search.narrow else { fail!("the deck printed no narrow record") };
    let falsi = matches!(expect.criterion, Criterion::PushOut { .. });

    // each excess as the deck holds it, through a printed string
    let excess = |run: &Run| (falsi && output_edge(run, expect)).then(|| printed(run.delay - limit));

    let before = || std::iter::once(reference).chain(&search.runs[..at]);
    let end = |offset: f64, worked: bool| {
        before().filter(|r| r.works == worked && (r.offset - offset).abs() < 1e-3).last().map(|r| End { offset: r.offset, excess: excess(r) })
    };
    let (Some(low_end), Some(high_end)) = (end(low, false), end(high, true)) else {
        fail!("the narrow record's ends {low} and {high} ps are not a failing and a working run before it")
    };
    let mut bracket = Narrowing::new(low_end, false, high_end, true, falsi)?;
    for run in &search.runs[at..] {
        let Some(step) = bracket.allows(run.offset) else {
            fail!("the deck ran {} ps where the search gives {} ps", run.offset, bracket.next().0)
        };
        bracket.record(run.offset, run.works, excess(run), step);
    }
    Ok((bracket.low.offset, bracket.high.offset))
}

/// The least working offset in seconds, from one deck's records. The runs must agree with the
/// deck's own verdicts, every failing offset must lie below every working one, the narrowing
/// must follow the search module's rules, and the last bracket must be no wider than the
/// resolution.
pub fn judge(search: &Search, expect: &Expect) -> Result<f64> {
    if let Some(reason) = &search.stop {
        fail!("no value: {reason}")
    }
    let Some(reference) = &search.reference else { fail!("no reference run") };
    if !works(reference, expect, f64::INFINITY)? || !reference.works {
        fail!("the reference run at {} ps fails", reference.offset)
    }
    let limit = reference.delay * (1.0 + PUSH_OUT);
    if matches!(expect.criterion, Criterion::PushOut { .. }) && reference.delay <= 0.0 {
        fail!("the reference run's delay is {} ps", reference.delay)
    }
    for run in &search.runs {
        let judged = works(run, expect, limit)?;
        // the deck compares the unrounded figures, so a verdict within print rounding stands
        let close = (matches!(expect.criterion, Criterion::PushOut { .. }) && (run.delay - limit).abs() < 1e-3 * limit.abs().max(1.0))
            || on_the_threshold(run, expect);
        if judged != run.works && !close {
            fail!("the deck judged the run at {} ps {}, and its figures say {}", run.offset, run.works, judged)
        }
    }
    let all = std::iter::once(reference).chain(&search.runs);
    let failing = all.clone().filter(|r| !r.works).map(|r| r.offset).fold(f64::NEG_INFINITY, f64::max);
    let working = all.filter(|r| r.works).map(|r| r.offset).fold(f64::INFINITY, f64::min);
    if failing == f64::NEG_INFINITY {
        fail!("no run failed down to {} ps", expect.wide.0)
    }
    if failing >= working {
        fail!("a run fails at {failing} ps above one that works at {working} ps")
    }
    // The wide bracket drops what the caller's ends found, so the deck's own bracket may lie
    // below a failure that they saw; it must still be two of its runs and no wider than the step.
    let Some((low, high)) = search.bracket else { fail!("the deck printed no bracket") };
    let ran = |offset: f64, worked: bool| std::iter::once(reference).chain(&search.runs).any(|r| r.works == worked && (r.offset - offset).abs() < 1e-3);
    if !ran(low, false) || !ran(high, true) || (high - working).abs() >= 1e-3 {
        fail!("the deck's bracket {low} to {high} ps is not that of its runs, which work from {working} ps")
    }
    let (replayed_low, replayed_high) = replay_narrowing(search, expect, reference)?;
    if (replayed_low - low).abs() >= 1e-3 || (replayed_high - high).abs() >= 1e-3 {
        fail!("the deck's bracket {low} to {high} ps is not the replayed one, {replayed_low} to {replayed_high} ps")
    }
    if high - low > RESOLUTION_PS * (1.0 + 1e-6) {
        fail!("the last bracket from {low} to {high} ps is wider than {RESOLUTION_PS} ps")
    }
    Ok(working * 1e-12)
}

/// A bracket around a neighbour's value.
pub fn neighbour_bracket(value: f64) -> (f64, f64) {
    let margin = (NEIGHBOUR_SHARE * value.abs()).max(NEIGHBOUR_FLOOR);
    (value - margin, value + margin)
}

/// A bracket around the value that a table interpolates at the point: the accuracy bound on
/// either side. A value outside it costs one move of an end for each doubling.
pub fn table_bracket(value: f64) -> (f64, f64) {
    let margin = super::grid::bound(value);
    (value - margin, value + margin)
}

/// The worst of the values over the side states: the greatest, and the index of its state.
/// Any failed state fails the point, since a worst over what happens to be there is no worst.
pub fn greatest(values: &[Result<f64>]) -> Result<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for (k, v) in values.iter().enumerate() {
        match v {
            Err(e) => fail!("{e}"),
            Ok(v) if best.map(|(_, b)| *v > b).unwrap_or(true) => best = Some((k, *v)),
            Ok(_) => {}
        }
    }
    best.ok_or_else(|| Error("no side state puts a value at stake".into()))
}

/// The greatest value over the side states from each start, where `of[k]` is the start of
/// `values[k]`. A start with no value fails, as any failed value does.
pub fn greatest_by_start(starts: &[Start], of: &[Start], values: &[Result<f64>]) -> Result<Vec<(Start, f64)>> {
    let mut by_start = Vec::new();
    for &start in starts {
        let from: Vec<Result<f64>> = of.iter().zip(values).filter(|(s, _)| **s == start).map(|(_, v)| v.clone()).collect();
        match greatest(&from) {
            Ok((_, value)) => by_start.push((start, value)),
            Err(e) => fail!("from {}: {e}", start.name()),
        }
    }
    Ok(by_start)
}

/// One point's value with the side state that sets it and the runs that it took.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub value: f64,
    pub side: String,
    /// The greatest value over the side states from each start, in the order of the starts.
    pub starts: Vec<(Start, f64)>,
    /// Runs over all side states and starts, references included, and not the save decks.
    pub runs: usize,
}

impl Measured {
    /// The value from one start.
    pub fn of(&self, start: Start) -> Option<f64> {
        self.starts.iter().find(|(s, _)| *s == start).map(|(_, v)| *v)
    }
}

/// The saved states of the `other` start's history by `save_key`, one for each constrained
/// edge, side state and pair of slews, from which every deck of a batch restarts.
pub type Saved = BTreeMap<String, State>;

fn save_key(point: &ConstraintPoint, race: &Race) -> String {
    format!("{} {} at slews {} and {} ps", point.edge.name(), race.side_name(), ps(point.constrained_slew), ps(point.related_slew))
}

/// The races of each point, every point with at least one.
fn races_of(bench: &Bench, arc: &Arc, points: &[ConstraintPoint]) -> Result<Vec<Vec<Race>>> {
    let behaviour = Behaviour::of(bench.found)?;
    let mut races = Vec::new();
    for point in points {
        let found = behaviour.races(arc, point.edge)?;
        if found.is_empty() {
            fail!("{} of {}: no side state gives its {} edge a job", arc.timing_type, arc.pin, point.edge.name())
        }
        races.push(found);
    }
    Ok(races)
}

fn job_name(bench: &Bench, arc: &Arc, edge: Edge, what: &str) -> String {
    format!("{} {} {} {} {} {what}", bench.found.cell, arc.pin, arc.timing_type, arc.related_pin, edge.name())
}

/// Runs the save deck of each edge, side state and pair of slews that the points' races need.
fn save_states(bench: &Bench, pool: &Pool, arc: &Arc, points: &[ConstraintPoint], races: &[Vec<Race>]) -> Result<Saved> {
    let mut saves: Vec<(String, Job)> = Vec::new();
    for (point, found) in points.iter().zip(races) {
        for race in found {
            let key = save_key(point, race);
            if !saves.iter().any(|(k, _)| *k == key) {
                let job = Job { name: job_name(bench, arc, point.edge, &format!("save {key}")), deck: save_deck(bench, arc, race, point)? };
                saves.push((key, job));
            }
        }
    }
    let nets = crate::qcrit::state::nets(bench.found);
    let jobs: Vec<Job> = saves.iter().map(|(_, job)| job.clone()).collect();
    let mut states = Saved::new();
    for ((key, job), outcome) in saves.iter().zip(pool.run_all(&jobs, |_, stdout| parse_state(stdout, &nets).map(|_| ()))) {
        let state = outcome.and_then(|o| parse_state(&o.stdout, &nets)).map_err(|e| Error(format!("{}: {e}", job.name)))?;
        states.insert(key.clone(), state);
    }
    Ok(states)
}

/// The saved state of a race at a point, from which every deck of either start begins.
fn saved_for<'a>(saved: &'a Saved, point: &ConstraintPoint, race: &Race) -> Result<&'a State> {
    let key = save_key(point, race);
    match saved.get(&key) {
        Some(state) => Ok(state),
        None => fail!("no saved state for the {key}"),
    }
}

/// The name of a side state and start, as reports give it.
fn side_and_start(race: &Race, start: Start) -> String {
    format!("{}, {}", race.side_name(), start.name())
}

fn plan(bench: &Bench, pool: &Pool, arc: &Arc, points: &[ConstraintPoint], starts: &[Start]) -> Result<Vec<Vec<Planned>>> {
    let (kind, _) = Kind::of(&arc.timing_type)?;
    if starts.is_empty() {
        fail!("{} of {}: no start to search from", arc.timing_type, arc.pin)
    }
    let races = races_of(bench, arc, points)?;
    let saved = save_states(bench, pool, arc, points, &races)?;
    let mut planned = Vec::new();
    for (k, (point, found)) in points.iter().zip(&races).enumerate() {
        let mut decks = Vec::new();
        for race in found {
            let state = saved_for(&saved, point, race)?;
            for &start in starts {
                let (text, expect) = deck(bench, arc, kind, race, &point.from(start), None, start, state)?;
                let side = side_and_start(race, start);
                decks.push(Planned { job: Job { name: job_name(bench, arc, point.edge, &format!("point {k} {side}")), deck: text }, expect, side, start });
            }
        }
        planned.push(decks);
    }
    Ok(planned)
}

/// Bisections at arbitrary points under both starts, with the side state and start that set
/// each value and the runs that it took.
pub fn measure_points(bench: &Bench, pool: &Pool, arc: &Arc, points: &[ConstraintPoint]) -> Vec<Result<Measured>> {
    measure_points_from(bench, pool, arc, points, &Start::ALL)
}

/// Bisections at arbitrary points under the given starts.
pub fn measure_points_from(bench: &Bench, pool: &Pool, arc: &Arc, points: &[ConstraintPoint], starts: &[Start]) -> Vec<Result<Measured>> {
    let planned = match plan(bench, pool, arc, points, starts) {
        Ok(p) => p,
        Err(e) => return points.iter().map(|_| Err(e.clone())).collect(),
    };
    let flat: Vec<&Planned> = planned.iter().flatten().collect();
    let jobs: Vec<Job> = flat.iter().map(|p| p.job.clone()).collect();
    let outcomes = pool.run_all(&jobs, |job, stdout| {
        let p = flat.iter().find(|p| p.job.name == job.name).expect("job of this batch");
        judge(&parse(stdout)?, &p.expect).map(|_| ())
    });
    let mut outcomes = outcomes.into_iter();
    planned
        .iter()
        .map(|decks| {
            let mut values = Vec::new();
            let mut runs = 0;
            for p in decks {
                let outcome = outcomes.next().expect("one outcome a deck");
                values.push(outcome.and_then(|o| {
                    let search = parse(&o.stdout)?;
                    runs += search.count();
                    judge(&search, &p.expect)
                }).map_err(|e| Error(format!("{}: {e}", p.job.name))));
            }
            let (k, value) = greatest(&values)?;
            let of: Vec<Start> = decks.iter().map(|p| p.start).collect();
            Ok(Measured { value, side: decks[k].side.clone(), starts: greatest_by_start(starts, &of, &values)?, runs })
        })
        .collect()
}

/// Decks that run each side state's race from one start at fixed offsets in seconds, after the
/// reference run, with no bisection: the plain check of a table value. The check restarts from
/// the states of its own save decks, `fixed_states`, at its own points.
pub fn fixed_decks(bench: &Bench, arc: &Arc, point: &ConstraintPoint, offsets: &[f64], start: Start, saved: &Saved) -> Result<Vec<(Job, Expect, String)>> {
    let (kind, _) = Kind::of(&arc.timing_type)?;
    let races = Behaviour::of(bench.found)?.races(arc, point.edge)?;
    races
        .iter()
        .map(|race| {
            let state = saved_for(saved, point, race)?;
            let (deck, expect) = deck(bench, arc, kind, race, point, Some(offsets), start, state)?;
            let name = format!(
                "{} {} {} {} fixed {} from {} at slews {} and {} ps",
                bench.found.cell,
                arc.pin,
                arc.timing_type,
                point.edge.name(),
                race.side_name(),
                start.name(),
                ps(point.constrained_slew),
                ps(point.related_slew)
            );
            Ok((Job { name, deck }, expect, race.side_name()))
        })
        .collect()
}

/// The saved states that the fixed decks need at these points.
pub fn fixed_states(bench: &Bench, pool: &Pool, arc: &Arc, points: &[ConstraintPoint]) -> Result<Saved> {
    let races = races_of(bench, arc, points)?;
    save_states(bench, pool, arc, points, &races)
}

/// The save deck of every side state at a point, as the pool would run it.
pub fn save_jobs(bench: &Bench, arc: &Arc, point: &ConstraintPoint) -> Result<Vec<Job>> {
    let races = races_of(bench, arc, std::slice::from_ref(point))?;
    races[0].iter().map(|race| Ok(Job { name: job_name(bench, arc, point.edge, &format!("save {}", save_key(point, race))), deck: save_deck(bench, arc, race, point)? })).collect()
}

/// The verdict of each run of a fixed deck, judged from its figures: offset in seconds and
/// whether the cell worked.
pub fn verdicts(stdout: &str, expect: &Expect) -> Result<Vec<(f64, bool)>> {
    let search = parse(stdout)?;
    let Some(reference) = &search.reference else { fail!("no reference run") };
    if !works(reference, expect, f64::INFINITY)? {
        fail!("the reference run at {} ps fails", reference.offset)
    }
    let limit = reference.delay * (1.0 + PUSH_OUT);
    search.runs.iter().map(|r| Ok((r.offset * 1e-12, works(r, expect, limit)?))).collect()
}

/// One side state and start of a point, run at the table value less the start bound, less
/// the bound, and plus the bound.
#[derive(Debug, Clone, PartialEq)]
pub struct SideVerdict {
    pub side: String,
    pub start: Start,
    pub works_start_below: bool,
    pub works_below: bool,
    pub works_above: bool,
}

/// Runs each point at its value less the start bound, less the bound and plus the bound, in
/// every side state that gives its edge a job and from each start. Three runs a side state
/// and start and its reference replace a search of six to nine.
pub fn check_points(bench: &Bench, pool: &Pool, arc: &Arc, points: &[ConstraintPoint], values: &[f64], starts: &[Start]) -> Vec<Result<Vec<SideVerdict>>> {
    let saved = match fixed_states(bench, pool, arc, points) {
        Ok(saved) => saved,
        Err(e) => return points.iter().map(|_| Err(e.clone())).collect(),
    };
    let mut planned: Vec<Result<Vec<(Job, Expect, String, Start)>>> = Vec::new();
    for (point, &value) in points.iter().zip(values) {
        let offsets = [value - super::grid::start_bound(value), value - super::grid::bound(value), value + super::grid::bound(value)];
        let mut decks = Vec::new();
        let mut failed = None;
        for &start in starts {
            match fixed_decks(bench, arc, point, &offsets, start, &saved) {
                Ok(found) => decks.extend(found.into_iter().map(|(job, expect, side)| (job, expect, side, start))),
                Err(e) => failed = Some(e),
            }
        }
        planned.push(match (failed, starts.is_empty()) {
            (Some(e), _) => Err(e),
            (None, true) => Err(Error(format!("{} of {}: no start to check from", arc.timing_type, arc.pin))),
            (None, false) => Ok(decks),
        });
    }
    let jobs: Vec<Job> = planned.iter().flatten().flatten().map(|(job, _, _, _)| job.clone()).collect();
    let expects: BTreeMap<String, Expect> = planned.iter().flatten().flatten().map(|(job, expect, _, _)| (job.name.clone(), *expect)).collect();
    let mut outcomes = pool.run_all(&jobs, |job, stdout| verdicts(stdout, &expects[&job.name]).map(|_| ())).into_iter();
    planned
        .into_iter()
        .map(|decks| {
            let decks = decks?;
            let mut sides = Vec::new();
            for (job, expect, side, start) in decks {
                let outcome = outcomes.next().expect("one outcome a deck");
                let runs = outcome.and_then(|o| verdicts(&o.stdout, &expect)).map_err(|e| Error(format!("{}: {e}", job.name)))?;
                let [(_, works_start_below), (_, works_below), (_, works_above)] = runs[..] else { fail!("{}: {} runs for three offsets", job.name, runs.len()) };
                sides.push(SideVerdict { side, start, works_start_below, works_below, works_above });
            }
            Ok(sides)
        })
        .collect()
}

/// Direct bisections at arbitrary points of one constraint arc (timing_type setup_*, hold_*,
/// recovery_*, removal_*, min_pulse_width).
pub fn measure_constraints(bench: &Bench, pool: &Pool, arc: &Arc, points: &[ConstraintPoint]) -> Vec<Result<f64>> {
    measure_points(bench, pool, arc, points).into_iter().map(|m| m.map(|m| m.value)).collect()
}

/// Whether a timing type is one of the constraints that this module measures.
pub fn is_constraint(timing_type: &str) -> bool {
    Kind::of(timing_type).is_ok()
}

/// The constrained edges that a constraint arc's tables hold: both data edges for setup and
/// hold, the release for recovery and removal, and each pulse that gives the cell a job.
pub fn edges(bench: &Bench, arc: &Arc) -> Result<Vec<Edge>> {
    let behaviour = Behaviour::of(bench.found)?;
    let candidates = match Kind::of(&arc.timing_type)?.0 {
        Kind::Recovery | Kind::Removal => match behaviour.release(&arc.pin) {
            Some(edge) => vec![edge],
            None => fail!("{} of {}, which is no set or reset pin", arc.timing_type, arc.pin),
        },
        _ => vec![Edge::Rise, Edge::Fall],
    };
    let mut found = Vec::new();
    for edge in candidates {
        if !behaviour.races(arc, edge)?.is_empty() {
            found.push(edge);
        }
    }
    if found.is_empty() {
        fail!("{} of {}: no edge has a job", arc.timing_type, arc.pin)
    }
    Ok(found)
}

/// A table of one arc and edge as the neighbour searches fill it, with the worst side state
/// of each point.
#[derive(Debug, Clone, PartialEq)]
pub struct Filled {
    pub edge: Edge,
    pub table: Table,
    /// `sides[i][j]` names the side state and start that set `values[i][j]`.
    pub sides: Vec<Vec<String>>,
    /// `starts[i][j]` holds the value from each start.
    pub starts: Vec<Vec<Vec<(Start, f64)>>>,
    pub runs: usize,
}

impl Filled {
    /// The point where the starts lie furthest apart: its place, the difference in seconds,
    /// its share of the start bound, and the start that gives the greater value.
    pub fn widest_apart(&self) -> Option<(usize, usize, f64, f64, Start)> {
        let mut widest: Option<(usize, usize, f64, f64, Start)> = None;
        for (i, row) in self.starts.iter().enumerate() {
            for (j, values) in row.iter().enumerate() {
                let (Some(high), Some(low)) = (values.iter().max_by(|a, b| a.1.total_cmp(&b.1)), values.iter().min_by(|a, b| a.1.total_cmp(&b.1))) else { continue };
                let difference = high.1 - low.1;
                let share = difference / super::grid::start_bound(high.1);
                if widest.map(|w| share > w.3).unwrap_or(true) {
                    widest = Some((i, j, difference, share, high.0));
                }
            }
        }
        widest
    }
}

/// The axes of one constrained edge's table. A pulse width has one axis of slews, which both
/// pins of the arc take, and an empty `index_2`.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeAxes {
    pub edge: Edge,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

/// One point of a fill: its table in the caller's list, its place and slews, and the neighbour
/// of an earlier wave whose value brackets its search.
#[derive(Debug, Clone, PartialEq)]
pub struct Step {
    pub table: usize,
    pub i: usize,
    pub j: usize,
    pub constrained_slew: f64,
    pub related_slew: f64,
    pub neighbour: Option<(usize, usize)>,
}

/// The waves of a fill. Points run along the anti-diagonals of each table, so that the points
/// that predict each one are known before it runs. Each also names its neighbour one step back
/// along the second axis, or along the first at the start of a row, whose bracket serves where
/// nothing predicts it. The tables of one wave run together.
pub fn schedule(tables: &[EdgeAxes]) -> Vec<Vec<Step>> {
    let columns = |t: &EdgeAxes| t.index_2.len().max(1);
    let count = tables.iter().map(|t| t.index_1.len() + columns(t) - 1).max().unwrap_or(0);
    let mut waves = Vec::with_capacity(count);
    for wave in 0..count {
        let mut steps = Vec::new();
        for (e, t) in tables.iter().enumerate() {
            for (i, &x) in t.index_1.iter().enumerate() {
                let Some(j) = wave.checked_sub(i) else { continue };
                if j >= columns(t) {
                    continue;
                }
                let neighbour = if j > 0 { Some((i, j - 1)) } else if i > 0 { Some((i - 1, j)) } else { None };
                let related_slew = if t.index_2.is_empty() { x } else { t.index_2[j] };
                steps.push(Step { table: e, i, j, constrained_slew: x, related_slew, neighbour });
            }
        }
        waves.push(steps);
    }
    waves
}

/// Fills the tables of every edge of one arc on one grid. A pulse width takes the related
/// slews as its one axis.
pub fn fill(bench: &Bench, pool: &Pool, arc: &Arc, constrained: &[f64], related: &[f64]) -> Result<Vec<Filled>> {
    let (kind, _) = Kind::of(&arc.timing_type)?;
    let pulse = kind == Kind::Pulse;
    let tables: Vec<EdgeAxes> = edges(bench, arc)?
        .into_iter()
        .map(|edge| EdgeAxes { edge, index_1: if pulse { related.to_vec() } else { constrained.to_vec() }, index_2: if pulse { vec![] } else { related.to_vec() } })
        .collect();
    fill_on(bench, pool, arc, &tables)
}

/// The value that the points of earlier waves predict at (i, j): the parallelogram of the three
/// neighbours below and to the left, which a plane meets exactly, or else a straight line
/// through the last two points of the row or the column. None where fewer are known, and the
/// neighbour's own bracket serves.
pub fn predicted(axes: &EdgeAxes, i: usize, j: usize, known: impl Fn(usize, usize) -> Option<f64>) -> Option<f64> {
    let line = |near: f64, far: f64, step: f64, back: f64| near + (near - far) * step / back;
    if i > 0 && j > 0 {
        if let (Some(left), Some(below), Some(corner)) = (known(i, j - 1), known(i - 1, j), known(i - 1, j - 1)) {
            return Some(left + below - corner);
        }
    }
    if j > 1 {
        if let (Some(near), Some(far)) = (known(i, j - 1), known(i, j - 2)) {
            let y = &axes.index_2;
            return Some(line(near, far, y[j] - y[j - 1], y[j - 1] - y[j - 2]));
        }
    }
    if i > 1 {
        if let (Some(near), Some(far)) = (known(i - 1, j), known(i - 2, j)) {
            let x = &axes.index_1;
            return Some(line(near, far, x[i] - x[i - 1], x[i - 1] - x[i - 2]));
        }
    }
    None
}

/// Fills each edge's table on its own axes, in the waves of `schedule`. Each point's search
/// starts from the value that `predicted` gives with the accuracy bound on either side, or from
/// its neighbour's bracket where nothing predicts it.
pub fn fill_on(bench: &Bench, pool: &Pool, arc: &Arc, tables: &[EdgeAxes]) -> Result<Vec<Filled>> {
    let (kind, _) = Kind::of(&arc.timing_type)?;
    let pulse = kind == Kind::Pulse;
    for t in tables {
        if t.index_1.is_empty() || (!pulse && t.index_2.is_empty()) {
            fail!("an empty constraint grid")
        }
        if pulse && !t.index_2.is_empty() {
            fail!("{} of {} has one axis, not {} points of index_2", arc.timing_type, arc.pin, t.index_2.len())
        }
    }
    let mut values: Vec<Vec<Vec<Option<Measured>>>> = tables.iter().map(|t| vec![vec![None; t.index_2.len().max(1)]; t.index_1.len()]).collect();
    for wave in schedule(tables) {
        let points: Vec<ConstraintPoint> = wave
            .iter()
            .map(|s| {
                let neighbour = s.neighbour.map(|(i, j)| values[s.table][i][j].as_ref().expect("neighbour of an earlier wave"));
                let bracket_of = |value: &dyn Fn(&Measured) -> Option<f64>| {
                    let known = |i: usize, j: usize| values[s.table][i][j].as_ref().and_then(value);
                    match predicted(&tables[s.table], s.i, s.j, known) {
                        Some(v) => Some(table_bracket(v)),
                        None => neighbour.and_then(value).map(neighbour_bracket),
                    }
                };
                let bracket = bracket_of(&|m: &Measured| Some(m.value));
                let start_brackets = Start::ALL.iter().filter_map(|&start| bracket_of(&|m: &Measured| m.of(start)).map(|b| (start, b))).collect();
                ConstraintPoint { edge: tables[s.table].edge, constrained_slew: s.constrained_slew, related_slew: s.related_slew, bracket, start_brackets }
            })
            .collect();
        for (result, s) in measure_points(bench, pool, arc, &points).into_iter().zip(&wave) {
            let m = result.map_err(|err| {
                Error(format!("{} of {} {} at slews {} and {} ps: {err}", arc.timing_type, arc.pin, tables[s.table].edge.name(), ps(s.constrained_slew), ps(s.related_slew)))
            })?;
            values[s.table][s.i][s.j] = Some(m);
        }
    }
    tables
        .iter()
        .zip(values)
        .map(|(t, values)| {
            let grid: Vec<Vec<Measured>> = values.into_iter().map(|row| row.into_iter().map(|m| m.expect("every point measured")).collect()).collect();
            let table = Table::new(t.index_1.clone(), t.index_2.clone(), grid.iter().map(|row| row.iter().map(|m| m.value).collect()).collect())?;
            let filled = Filled {
                edge: t.edge,
                table,
                sides: grid.iter().map(|row| row.iter().map(|m| m.side.clone()).collect()).collect(),
                starts: grid.iter().map(|row| row.iter().map(|m| m.starts.clone()).collect()).collect(),
                runs: grid.iter().flatten().map(|m| m.runs).sum(),
            };
            if let Some((i, j, difference, share, greater)) = filled.widest_apart() {
                let related = if t.index_2.is_empty() { String::new() } else { format!(" and {} ps", ps(t.index_2[j])) };
                eprintln!(
                    "{}: {} of {} {}: the starts lie at most {} ps apart, {:.2} of the start bound, at {} ps{related}, {} greater",
                    bench.found.cell,
                    arc.timing_type,
                    arc.pin,
                    t.edge.name(),
                    ps(difference),
                    share,
                    ps(t.index_1[i]),
                    greater.name()
                );
            }
            Ok(filled)
        })
        .collect()
}

/// The timing group of one constraint arc on a grid, neighbour brackets included.
pub fn constraint_tables(bench: &Bench, pool: &Pool, arc: &Arc, constrained: &[f64], related: &[f64]) -> Result<TimingModel> {
    let filled = fill(bench, pool, arc, constrained, related)?;
    timing_group(arc, filled)
}

/// The timing group of one constraint arc with each edge's table on its own axes.
pub fn constraint_tables_on(bench: &Bench, pool: &Pool, arc: &Arc, tables: &[EdgeAxes]) -> Result<TimingModel> {
    let filled = fill_on(bench, pool, arc, tables)?;
    timing_group(arc, filled)
}

fn timing_group(arc: &Arc, filled: Vec<Filled>) -> Result<TimingModel> {
    let (kind, _) = Kind::of(&arc.timing_type)?;
    let tables = filled
        .into_iter()
        .map(|f| NamedTable {
            kind: format!("{}_constraint", f.edge.name()),
            variable_1: "constrained_pin_transition".into(),
            variable_2: (kind != Kind::Pulse).then(|| "related_pin_transition".into()),
            table: f.table,
        })
        .collect();
    Ok(TimingModel { related_pin: arc.related_pin.clone(), timing_type: arc.timing_type.clone(), timing_sense: None, when: arc.when.clone(), tables })
}

/// Whether a constraint's tables have one axis, as a pulse width's do.
pub fn one_axis(timing_type: &str) -> bool {
    matches!(Kind::of(timing_type), Ok((Kind::Pulse, _)))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn record(kind: &str, offset: f64, delay: f64, works: bool) -> String {
        let (lo, hi) = if works { (1.19, 1.2) } else { (0.0, 0.01) };
        format!(
            "nipcharge {kind} offset={offset} before=0.001 final_lo={lo} final_hi={hi} swing_lo=0 swing_hi=1.2 delay={delay} works={}",
            u8::from(works)
        )
    }

    fn setup() -> Expect {
        Expect { start: 0, expected: 1, criterion: Criterion::PushOut { from_first: false }, vdd: 1.2, wide: (-1062.0, 1062.0) }
    }

    fn deck_output(runs: &[(f64, f64, bool)], tail: &str) -> String {
        let mut text = record("reference", 1062.0, 178.9, true) + "\n";
        for &(offset, delay, works) in runs {
            text.push_str(&record("run", offset, delay, works));
            text.push('\n');
        }
        text + tail
    }

    /// Runs the search template in ngspice around a stand-in run, on a wide bracket of -1000 to
    /// 1000 ps. Gives the offsets run and the judged value or its error.
    fn searched_with(run: &dyn Fn(&str) -> String, criterion: Criterion, bracket: Option<(f64, f64)>, name: &str) -> (Vec<f64>, Result<f64>) {
        let decks = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        let falsi = matches!(criterion, Criterion::PushOut { .. });
        let body = search(&decks, (-1000e-12, 1000e-12), bracket, falsi, run("reference"), run("run")).unwrap();
        let deck = format!("* search template\nV1 1 0 1\nR1 1 0 1k\n.control\n{body}\necho nipcharge end\n.endc\n.end\n");
        let dir = std::env::temp_dir().join(format!("nipcharge-test-constraint-search-{}-{name}-{bracket:?}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("search.sp"), deck).unwrap();
        let output = std::process::Command::new("ngspice").arg("-b").arg("search.sp").current_dir(&dir).output().unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout);
        let found = parse(&stdout).unwrap();
        let expect = Expect { start: 0, expected: 1, criterion, vdd: 1.2, wide: (-1000.0, 1000.0) };
        (found.runs.iter().map(|r| r.offset).collect(), judge(&found, &expect))
    }

    /// A stand-in that works at every offset from `threshold` ps up.
    fn searched(threshold: f64, bracket: Option<(f64, f64)>) -> (Vec<f64>, Result<f64>) {
        let run = |record: &str| {
            format!(
                "  let works = $offset ge {threshold}\n  let ready = 1\n  let final_ok = works\n  let level = works * 1.2\n  let delay = 0\n  \
                 echo nipcharge {record} offset=$offset before=0 final_lo=$&level final_hi=$&level swing_lo=0 swing_hi=$&level delay=0 works=$&works"
            )
        };
        searched_with(&run, Criterion::Ends, bracket, &format!("ends-{threshold}"))
    }

    /// A setup-like stand-in: no output edge up to `lost` ps, and above it a delay of
    /// 100 + `scale` / (offset - `lost`) ps, which works within 10 % of the reference's.
    fn searched_push_out(lost: f64, scale: f64, bracket: Option<(f64, f64)>) -> (Vec<f64>, Result<f64>) {
        let run = |record: &str| {
            format!(
                "  let ready = 1\n  let final_ok = $offset gt {lost}\n  let level = final_ok * 1.2\n  let delay = 0\n  \
                 if final_ok\n    let delay = 100 + {scale} / ($offset - {lost})\n  end\n  let works = final_ok * (delay le $limit)\n  \
                 echo nipcharge {record} offset=$offset before=0 final_lo=$&level final_hi=$&level swing_lo=0 swing_hi=$&level delay=$&delay works=$&works"
            )
        };
        searched_with(&run, Criterion::PushOut { from_first: false }, bracket, &format!("push-{lost}-{scale}"))
    }

    fn close_above(value: f64, threshold: f64) {
        assert!(value * 1e12 >= threshold && value * 1e12 - threshold <= RESOLUTION_PS, "{value:e} against {threshold} ps");
    }

    #[test]
    fn a_caller_bracket_that_holds_the_edge_checks_both_ends_and_halves() {
        let (offsets, value) = searched(117.3, Some((100e-12, 140e-12)));
        assert_eq!(offsets[..2], [100.0, 140.0]);
        assert_eq!(offsets.len(), 2 + 9, "{offsets:?}");
        close_above(value.unwrap(), 117.3);
    }

    #[test]
    fn a_lower_end_that_works_moves_out_and_bounds_the_search() {
        // the lower end works twice, so 100 ps bounds the search and 140 ps is never run
        let (offsets, value) = searched(75.0, Some((100e-12, 140e-12)));
        assert_eq!(offsets[..3], [100.0, 80.0, 40.0]);
        assert!(!offsets.contains(&140.0));
        close_above(value.unwrap(), 75.0);
    }

    #[test]
    fn three_moves_then_the_wide_bracket() {
        // the third move up, 160 ps above the middle, just works; one more edge and the wide
        // bracket takes over
        let (offsets, value) = searched(279.9, Some((100e-12, 140e-12)));
        assert_eq!(offsets[..5], [100.0, 140.0, 160.0, 200.0, 280.0]);
        assert!(!offsets.contains(&-1000.0));
        close_above(value.unwrap(), 279.9);
        let (offsets, value) = searched(280.1, Some((100e-12, 140e-12)));
        assert_eq!(offsets[..6], [100.0, 140.0, 160.0, 200.0, 280.0, -1000.0]);
        close_above(value.unwrap(), 280.1);
    }

    #[test]
    fn no_bracket_starts_wide_and_a_cell_that_never_fails_is_an_error() {
        let (offsets, value) = searched(-12.0, None);
        assert_eq!(offsets[0], -1000.0);
        close_above(value.unwrap(), -12.0);
        let (_, value) = searched(-1200.0, Some((100e-12, 140e-12)));
        assert!(value.unwrap_err().0.contains("wide-low-works"));
        let (_, value) = searched(1200.0, None);
        assert!(value.unwrap_err().0.contains("reference-fails"));
    }

    #[test]
    fn records_parse() {
        let out = deck_output(&[(100.0, 0.0, false), (130.0, 190.0, true)], "nipcharge bracket low=100 high=130\nnipcharge end\n");
        let s = parse(&out).unwrap();
        assert_eq!(s.count(), 3);
        assert_eq!(s.runs[1].delay, 190.0);
        assert_eq!(s.bracket, Some((100.0, 130.0)));
    }

    #[test]
    fn missing_or_garbled_records_fail() {
        let good = deck_output(&[(100.0, 0.0, false)], "nipcharge end\n");
        assert!(parse(&good.replace("nipcharge end\n", "")).is_err(), "no end");
        assert!(parse(&good.replace("delay=0 ", "")).is_err(), "no delay");
        assert!(parse(&good.replace("delay=0 ", "delay=abc ")).is_err(), "garbled delay");
        assert!(parse(&good.replace("works=0", "works=2")).is_err(), "garbled verdict");
        assert!(parse(&good.replace("nipcharge run", "nipcharge rum")).is_err(), "unknown record");
        assert!(parse(&good.replace("offset=100 ", "offset 100 ")).is_err(), "no pair");
        assert!(parse("nipcharge end\n").is_err(), "no reference");
        assert!(parse(&format!("{good}nipcharge run offset=1\n")).is_err(), "after the end");
    }

    /// Records of a setup search that halves from a failing run with no output edge at 100 ps
    /// and a working one at 120 ps, down to `trials` runs, around an edge at 119.42 ps.
    fn halving_output(trials: usize) -> (String, (f64, f64)) {
        let limit = 178.9 * 1.1;
        let mut runs = vec![(100.0, 0.0, false), (120.0, limit - 1.0, true)];
        let mut bracket = Narrowing::new(End { offset: 100.0, excess: None }, false, End { offset: 120.0, excess: Some(-1.0) }, true, true).unwrap();
        for _ in 0..trials {
            let (x, step) = bracket.next();
            let works = x >= 119.42;
            runs.push((x, if works { limit - 1.0 } else { 0.0 }, works));
            bracket.record(x, works, None, step);
        }
        let (low, high) = (bracket.low.offset, bracket.high.offset);
        let mut text = deck_output(&runs[..2], "nipcharge narrow low=100 high=120\n");
        for &(offset, delay, works) in &runs[2..] {
            text.push_str(&record("run", offset, delay, works));
            text.push('\n');
        }
        (text + &format!("nipcharge bracket low={low} high={high}\nnipcharge end\n"), (low, high))
    }

    #[test]
    fn a_search_that_ends_just_past_its_resolution_is_refused() {
        // eight halvings leave 0.078 ps: taken; seven leave 0.156 ps: the deck stopped too early
        let (out, (_, high)) = halving_output(8);
        assert!((judge(&parse(&out).unwrap(), &setup()).unwrap() - high * 1e-12).abs() < 1e-18);
        let (out, _) = halving_output(7);
        assert!(judge(&parse(&out).unwrap(), &setup()).unwrap_err().0.contains("wider"));
    }

    #[test]
    fn a_deck_that_strays_from_the_search_rules_is_refused() {
        let (out, (low, high)) = halving_output(8);
        // a bracket end that no run gave
        let moved = out.replace(&format!("bracket low={low}"), "bracket low=119.3");
        assert!(judge(&parse(&moved).unwrap(), &setup()).unwrap_err().0.contains("not that of its runs"));
        // the first halving run somewhere else
        let strayed = out.replace("offset=110 ", "offset=111 ");
        assert!(judge(&parse(&strayed).unwrap(), &setup()).unwrap_err().0.contains("where the search gives 110 ps"));
        // narrow ends that are not runs, a second narrow record, and none
        let ends = out.replace("narrow low=100 high=120", "narrow low=101 high=120");
        assert!(judge(&parse(&ends).unwrap(), &setup()).unwrap_err().0.contains("not a failing and a working run"));
        assert!(parse(&out.replace("nipcharge narrow low=100 high=120\n", "nipcharge narrow low=100 high=120\nnipcharge narrow low=100 high=120\n")).is_err());
        assert!(parse(&out.replace("narrow low=100 high=120", "narrow low=100 high=x")).is_err(), "garbled");
        let none = out.replace("nipcharge narrow low=100 high=120\n", "");
        assert!(judge(&parse(&none).unwrap(), &setup()).unwrap_err().0.contains("no narrow record"));
        assert!((high - low) < RESOLUTION_PS);
    }

    #[test]
    fn a_push_out_search_narrows_by_false_position_in_the_deck() {
        // reference delay at 1000 ps and the offset where the delay reaches 1.1 times it
        let reference = 100.0 + 200.0 / 950.0;
        let root = 50.0 + 200.0 / (1.1 * reference - 100.0);
        let (offsets, value) = searched_push_out(50.0, 200.0, Some((60e-12, 80e-12)));
        close_above(value.unwrap(), root);
        let (halved, value) = searched(root, Some((60e-12, 80e-12)));
        close_above(value.unwrap(), root);
        assert!(offsets.len() < halved.len(), "{offsets:?} against {halved:?}");
        // the lower end loses the output edge, so the narrowing starts by halving
        let (offsets, value) = searched_push_out(62.0, 50.0, Some((60e-12, 80e-12)));
        close_above(value.unwrap(), 62.0 + 50.0 / (1.1 * (100.0 + 50.0 / 938.0) - 100.0));
        assert_eq!(offsets[2], 70.0, "{offsets:?}");
    }

    #[test]
    fn a_search_whose_upper_end_never_fails_is_an_error() {
        // hold-like: every run works, down to the wide lower end
        let out = deck_output(&[(10.0, 180.0, true), (-1062.0, 180.0, true)], "nipcharge stop reason=wide-low-works offset=-1062\nnipcharge end\n");
        assert!(judge(&parse(&out).unwrap(), &setup()).unwrap_err().0.contains("wide-low-works"));
        // the same runs with no stop record still give no value
        let out = deck_output(&[(10.0, 180.0, true), (9.6, 180.0, true)], "nipcharge bracket low=9.6 high=10\nnipcharge end\n");
        assert!(judge(&parse(&out).unwrap(), &setup()).unwrap_err().0.contains("no run failed"));
    }

    #[test]
    fn verdicts_that_disagree_with_the_figures_fail() {
        let limit = 178.9 * 1.1;
        let out = deck_output(&[(100.0, limit + 20.0, true), (99.6, 0.0, false)], "nipcharge bracket low=99.6 high=100\nnipcharge end\n");
        assert!(judge(&parse(&out).unwrap(), &setup()).unwrap_err().0.contains("judged"));
        // a failure above a working offset
        let out = deck_output(&[(100.0, 0.0, false), (90.0, 180.0, true)], "nipcharge bracket low=100 high=90\nnipcharge end\n");
        assert!(judge(&parse(&out).unwrap(), &setup()).unwrap_err().0.contains("above"));
        // the output not at its start level
        let out = deck_output(&[(100.0, 0.0, false)], "nipcharge end\n").replace("before=0.001", "before=0.6");
        assert!(judge(&parse(&out).unwrap(), &setup()).unwrap_err().0.contains("start level"));
    }

    #[test]
    fn a_trial_under_the_neighbouring_printed_limit_replays() {
        // the reference delay printed as 185.375 ps gives a limit of 203.913 ps, and the deck's
        // unrounded one gave 203.912 ps, which moves the first false-position trial by 0.0034 ps
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/pulse_search_ff.txt");
        let search = parse(&std::fs::read_to_string(path).unwrap()).unwrap();
        let expect = Expect { start: 0, expected: 1, criterion: Criterion::PushOut { from_first: true }, vdd: 1.32, wide: (0.0, 1062.0) };
        assert!((judge(&search, &expect).unwrap() - 67.1083e-12).abs() < 1e-18);
        let reference = search.reference.as_ref().unwrap();
        let own = replay_with(&search, &expect, reference, printed(185.375 * 1.1)).unwrap_err().0;
        assert!(own.contains("the deck ran 70.5375 ps"), "{own}");
        assert_eq!(deck_limits(185.375), vec![203.913, 203.912]);
        // a trial that no limit explains still fails
        let text = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/pulse_search_ff.txt")).unwrap();
        let moved = parse(&text.replace("offset=70.5375", "offset=70.5475")).unwrap();
        assert!(judge(&moved, &expect).unwrap_err().0.contains("where the search gives"));
    }

    #[test]
    fn a_glitch_verdict_on_the_printed_threshold_stands() {
        // a latch hold whose Q dipped to just above 90 % of VDD, which ngspice prints as 1.08
        let hold = Expect { start: 1, expected: 1, criterion: Criterion::Glitch, vdd: 1.2, wide: (-1000.0, 1000.0) };
        let glitch = |offset: f64, swing_lo: f64, works: bool| {
            format!(
                "nipcharge run offset={offset} before=1.2 final_lo=1.2 final_hi=1.2 swing_lo={swing_lo} swing_hi=1.25 delay=0 works={}\n",
                u8::from(works)
            )
        };
        let out = |swing_lo: f64, works: bool| {
            glitch(1000.0, 1.2, true).replace("nipcharge run", "nipcharge reference")
                + &glitch(-200.0, 0.3, false)
                + &glitch(-145.06, swing_lo, works)
                + &glitch(-145.16, 0.4, false)
                + "nipcharge bracket low=-145.16 high=-145.06\nnipcharge end\n"
        };
        // the stand-in's runs follow no narrowing, so only the verdict check is asked for here
        let verdict = |swing_lo: f64, works: bool| judge(&parse(&out(swing_lo, works)).unwrap(), &hold).err().map(|e| e.0).unwrap_or_default();
        assert!(!verdict(1.08, true).contains("judged"), "{}", verdict(1.08, true));
        assert!(!verdict(1.08, false).contains("judged"));
        assert!(verdict(1.079, true).contains("judged"));
        assert!(verdict(1.081, false).contains("judged"));
    }

    #[test]
    fn the_greatest_side_state_is_taken_in_either_order() {
        assert_eq!(greatest(&[Ok(3e-11), Ok(5e-11)]).unwrap(), (1, 5e-11));
        assert_eq!(greatest(&[Ok(5e-11), Ok(3e-11)]).unwrap(), (0, 5e-11));
        assert_eq!(greatest(&[Ok(-5e-11), Ok(-3e-11)]).unwrap(), (1, -3e-11));
        assert!(greatest(&[Ok(5e-11), Err(Error("no value".into()))]).is_err());
        assert!(greatest(&[]).is_err());
    }

    #[test]
    fn the_greatest_of_each_start_is_taken_in_either_order() {
        use Start::{Other, Settled};
        let starts = [Settled, Other];
        let found = greatest_by_start(&starts, &[Settled, Other, Settled, Other], &[Ok(2e-11), Ok(7e-11), Ok(4e-11), Ok(5e-11)]).unwrap();
        assert_eq!(found, vec![(Settled, 4e-11), (Other, 7e-11)]);
        let found = greatest_by_start(&starts, &[Other, Settled, Other, Settled], &[Ok(5e-11), Ok(4e-11), Ok(7e-11), Ok(2e-11)]).unwrap();
        assert_eq!(found, vec![(Settled, 4e-11), (Other, 7e-11)]);

        // a failed run of either start fails the point, naming the start
        let failed = greatest_by_start(&starts, &[Settled, Other], &[Ok(2e-11), Err(Error("the reference run fails".into()))]).unwrap_err();
        assert!(failed.0.contains("from other"), "{}", failed.0);
        assert!(greatest_by_start(&starts, &[Settled, Settled], &[Ok(2e-11), Ok(3e-11)]).unwrap_err().0.contains("from other"));
    }

    #[test]
    fn starts_read_back_by_name() {
        for start in Start::ALL {
            assert_eq!(Start::parse(start.name()).unwrap(), start);
        }
        assert!(Start::parse("same").is_err());
        assert!(Start::parse("").is_err());
    }

    #[test]
    fn a_settled_start_holds_the_loop_nodes_alone() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/discovery/clocked_inverter_latch.sp");
        let found = crate::discover::discover(&crate::netlist::spice::read_cell(&path, "clocked_inverter_latch").unwrap()).unwrap();
        let loop_nets: Vec<String> = found.loops.iter().flat_map(|l| &l.nodes).map(|n| crate::qcrit::deck::probe(&found, n)).collect();
        assert_eq!(loop_nets.len(), 2);
        let mut voltages: BTreeMap<String, f64> = crate::qcrit::state::nets(&found).into_iter().map(|n| (n, 0.6)).collect();
        assert!(voltages.len() > 2, "the cell has nets outside its loop");
        voltages.insert(loop_nets[0].clone(), 1.2);
        voltages.insert(loop_nets[1].clone(), 0.0);
        let held = State(voltages.clone()).loops(&found).unwrap();
        let mut expected = loop_nets.clone();
        expected.sort();
        assert_eq!(held.0.keys().cloned().collect::<Vec<_>>(), expected);
        assert_eq!((held.0[&loop_nets[0]], held.0[&loop_nets[1]]), (1.2, 0.0));
        voltages.remove(&loop_nets[1]);
        assert!(State(voltages).loops(&found).unwrap_err().0.contains("no voltage for loop node"));
    }

    #[test]
    fn the_widest_apart_is_found_in_either_order() {
        use Start::{Other, Settled};
        let table = Table::new(vec![1e-11, 2e-11], vec![], vec![vec![0.0], vec![0.0]]).unwrap();
        let filled = |a: Vec<(Start, f64)>, b: Vec<(Start, f64)>| Filled { edge: Edge::Rise, table: table.clone(), sides: vec![], starts: vec![vec![a], vec![b]], runs: 0 };
        // 3 ps apart at 100 ps is 0.3 of its 10 ps start bound, 2 ps apart at 10 ps is 0.5 of 4 ps
        let wide = vec![(Settled, 97e-12), (Other, 100e-12)];
        let narrow = vec![(Settled, 10e-12), (Other, 8e-12)];
        let (i, _, difference, share, greater) = filled(wide.clone(), narrow.clone()).widest_apart().unwrap();
        assert_eq!((i, greater), (1, Settled));
        assert!((difference - 2e-12).abs() < 1e-18 && (share - 0.5).abs() < 1e-9);
        let (i, _, _, _, greater) = filled(narrow, wide).widest_apart().unwrap();
        assert_eq!((i, greater), (0, Settled));
    }

    #[test]
    fn table_brackets_are_the_bound_either_side() {
        let close = |(a, b): (f64, f64), (c, d): (f64, f64)| (a - c).abs() < 1e-18 && (b - d).abs() < 1e-18;
        assert!(close(table_bracket(100e-12), (95e-12, 105e-12)));
        assert!(close(table_bracket(-10e-12), (-12e-12, -8e-12)));
    }

    #[test]
    fn a_schedule_runs_each_table_on_its_own_axes_in_anti_diagonal_waves() {
        let tables = [
            EdgeAxes { edge: Edge::Rise, index_1: vec![1.0, 2.0, 3.0], index_2: vec![10.0, 20.0] },
            EdgeAxes { edge: Edge::Fall, index_1: vec![4.0, 5.0], index_2: vec![40.0, 50.0, 60.0, 70.0] },
        ];
        let waves = schedule(&tables);
        assert_eq!(waves.len(), 5);
        let place = |s: &Step| (s.table, s.i, s.j);
        assert_eq!(waves[1].iter().map(place).collect::<Vec<_>>(), [(0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0)]);
        assert_eq!(waves[4].iter().map(place).collect::<Vec<_>>(), [(1, 1, 3)]);

        // every point once, at its own slews, after the neighbour that brackets it
        let mut seen = Vec::new();
        for (w, wave) in waves.iter().enumerate() {
            for s in wave {
                let t = &tables[s.table];
                assert_eq!((s.constrained_slew, s.related_slew), (t.index_1[s.i], t.index_2[s.j]));
                assert_eq!(s.i + s.j, w);
                let expected = if s.j > 0 { Some((s.i, s.j - 1)) } else if s.i > 0 { Some((s.i - 1, s.j)) } else { None };
                assert_eq!(s.neighbour, expected);
                if let Some((i, j)) = s.neighbour {
                    assert!(seen.contains(&(s.table, i, j)));
                }
                assert!(!seen.contains(&place(s)));
                seen.push(place(s));
            }
        }
        assert_eq!(seen.len(), 3 * 2 + 2 * 4);
    }

    #[test]
    fn a_pulse_schedule_gives_both_pins_the_one_slew() {
        let waves = schedule(&[EdgeAxes { edge: Edge::Rise, index_1: vec![1.0, 2.0, 3.0], index_2: vec![] }]);
        let slews: Vec<(f64, f64)> = waves.iter().flatten().map(|s| (s.constrained_slew, s.related_slew)).collect();
        assert_eq!(slews, [(1.0, 1.0), (2.0, 2.0), (3.0, 3.0)]);
        assert_eq!(waves.iter().flatten().map(|s| s.neighbour).collect::<Vec<_>>(), [None, Some((0, 0)), Some((1, 0))]);
        assert!(schedule(&[]).is_empty());
    }

    #[test]
    fn a_plane_is_predicted_exactly_and_lines_along_the_edges() {
        let axes = EdgeAxes { edge: Edge::Rise, index_1: vec![10.0, 20.0, 40.0], index_2: vec![1.0, 3.0, 7.0] };
        let plane = |i: usize, j: usize| 5.0 + 2.0 * axes.index_1[i] - 3.0 * axes.index_2[j];
        let all = |i: usize, j: usize| Some(plane(i, j));
        for (i, j) in [(1, 1), (2, 2), (1, 2), (2, 1)] {
            assert!((predicted(&axes, i, j, all).unwrap() - plane(i, j)).abs() < 1e-9, "({i}, {j})");
        }

        // along the first row and the first column, with the rest unknown
        let edges = |i: usize, j: usize| (i == 0 || j == 0).then(|| plane(i, j));
        assert!((predicted(&axes, 0, 2, edges).unwrap() - plane(0, 2)).abs() < 1e-9);
        assert!((predicted(&axes, 2, 0, edges).unwrap() - plane(2, 0)).abs() < 1e-9);

        // too few points: the neighbour's bracket serves
        assert_eq!(predicted(&axes, 0, 1, edges), None);
        assert_eq!(predicted(&axes, 1, 0, edges), None);
        assert_eq!(predicted(&axes, 0, 0, all), None);
    }

    #[test]
    fn a_bent_table_is_predicted_by_its_three_neighbours_in_either_order() {
        let axes = EdgeAxes { edge: Edge::Fall, index_1: vec![10.0, 20.0], index_2: vec![1.0, 3.0] };
        let table = [[100.0, 60.0], [80.0, 45.0]];
        let known = |i: usize, j: usize| (i + j < 2).then(|| table[i][j]);
        assert_eq!(predicted(&axes, 1, 1, known), Some(40.0));
        let mirrored = [[100.0, 80.0], [60.0, 45.0]];
        let known = |i: usize, j: usize| (i + j < 2).then(|| mirrored[i][j]);
        assert_eq!(predicted(&axes, 1, 1, known), Some(40.0));
    }

    #[test]
    fn neighbour_brackets_keep_a_floor() {
        assert_eq!(neighbour_bracket(100e-12), (85e-12, 115e-12));
        let (a, b) = neighbour_bracket(-20e-12);
        assert!((a + 30e-12).abs() < 1e-24 && (b - -10e-12).abs() < 1e-24);
    }

    #[test]
    fn pins_are_chains_of_ramps() {
        let ramp = |at: &str, edge| Ramp { at: at.into(), edge, time: 40e-12, share: 0.5 };
        let text = pin_sources("CLK", "clk", 0, &[ramp("5.0e-10", Edge::Rise), ramp("tb", Edge::Fall)], 1.2).unwrap();
        assert_eq!(
            text,
            "Vclk_0 clk clk_0 pwl(0 0 {5.0e-10-2.000000e-11} 0 {5.0e-10+2.000000e-11} 1.200000e0)\n\
             Vclk_1 clk_0 clk_1 pwl(0 0 {tb-2.000000e-11} 0 {tb+2.000000e-11} -1.200000e0)\n\
             Vclk clk_1 0 0.000000e0"
        );
        // a second rise from the high level is a planning fault
        assert!(pin_sources("CLK", "clk", 0, &[ramp("5.0e-10", Edge::Rise), ramp("tb", Edge::Rise)], 1.2).is_err());
        assert!(pin_sources("CLK", "clk", 1, &[ramp("5.0e-10", Edge::Rise)], 1.2).is_err());
    }

    #[test]
    fn a_saved_state_needs_every_net_once() {
        let nets = vec!["d".to_string(), "xcell.a".to_string()];
        let good = "nipcharge state net=d v=1.2\nnipcharge state net=xcell.a v=3.5e-3\nnipcharge end\n";
        let state = parse_state(good, &nets).unwrap();
        assert_eq!(state.0["xcell.a"], 3.5e-3);
        assert_eq!(state.lines().lines().nth(2), Some(".ic v(xcell.a)=3.500000000e-3"));
        assert!(parse_state(&good.replace("nipcharge state net=d v=1.2\n", ""), &nets).unwrap_err().0.contains("no voltage for net d"));
        assert!(parse_state(&good.replace("nipcharge end\n", ""), &nets).is_err(), "no end");
        assert!(parse_state(&good.replace("v=1.2", "v=abc"), &nets).is_err(), "garbled voltage");
        assert!(parse_state(&good.replace("v=1.2", "v=nan"), &nets).is_err(), "no number");
        assert!(parse_state(&good.replace("net=xcell.a", "net=d"), &nets).unwrap_err().0.contains("twice"));
        assert!(parse_state(&good.replace("net=xcell.a", "net=xcell.b"), &nets).unwrap_err().0.contains("no net of the cell"));
        assert!(parse_state(&format!("{good}nipcharge state net=d v=0\n"), &nets).is_err(), "after the end");
        assert!(parse_state(&good.replace("nipcharge state net=d", "nipcharge stat net=d"), &nets).is_err(), "unknown record");
    }
}
