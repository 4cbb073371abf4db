//! Renders the Qcrit deck of one node, state and history.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::history::{self, History, Stimulus, Timing};
use super::pulse;
use super::record::Window;
use super::state::{self, SavedState};
use super::{Condition, Kind, Settings, Target};
use crate::discover::drive;
use crate::discover::Discovery;
use crate::sim::template::{load, render};
use crate::Result;

/// Where the device models come from.
#[derive(Debug, Clone)]
pub enum Models {
    /// The kit's corner file and one process section of it.
    Kit { corner_lib: PathBuf },
    /// A header that sets models, temperature and supply (signoff's, for the replay).
    Header(PathBuf),
}

impl Models {
    /// The deck's model line and its `.temp` line; a header sets the temperature itself.
    pub fn lines(&self, condition: &Condition) -> (String, String) {
        match self {
            Models::Kit { corner_lib } => (
                format!(".lib \"{}\" {}", corner_lib.display(), condition.corner),
                format!(".temp {}", condition.temperature),
            ),
            Models::Header(header) => (format!(".include \"{}\"", header.display()), String::new()),
        }
    }
}

/// What the control block does after each history: a bisection, or strikes at fixed charges
/// in fC, one list for each history in the deck's order.
#[derive(Debug, Clone)]
pub enum Mode {
    Search,
    Replay(Vec<Vec<f64>>),
    /// A run of each history without a strike on to its next launching edge, which prints
    /// every net 100 ps before the strike, with or without the bisection after it.
    Save { search: bool },
}

/// Which way the strike current flows.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    /// From the node to VSS, pulling a stored 1 down.
    NodeToVss,
    /// From VDD into the node, pulling a stored 0 up.
    VddToNode,
}

/// The strike pulls a node away from the level that it stores.
pub fn polarity(stored: bool) -> Polarity {
    if stored {
        Polarity::NodeToVss
    } else {
        Polarity::VddToNode
    }
}

/// Top-level net of a cell port; the rails get the deck's own supply nets.
pub fn port_net(found: &Discovery, port: &str) -> String {
    if port == found.vdd {
        "vdd".into()
    } else if port == found.vss {
        "vss".into()
    } else {
        port.to_lowercase()
    }
}

/// A net as ngspice names it from the deck's top level.
pub fn probe(found: &Discovery, net: &str) -> String {
    if found.ports.iter().any(|p| p == net) {
        port_net(found, net)
    } else {
        format!("xcell.{}", net.to_lowercase())
    }
}

/// Points that the strike source places in the check window.
const CHECK_POINTS: usize = 15;

fn number(x: f64) -> String {
    format!("{x:.6e}")
}

fn values<const N: usize>(pairs: [(&'static str, String); N]) -> BTreeMap<&'static str, String> {
    pairs.into_iter().collect()
}

/// The writes through the loop that drives the data output, one for each level, whose
/// clock-to-Q delay sets the settling window. A cell with no single clock pin has none.
pub fn clock_writes(found: &Discovery) -> Vec<Target> {
    if history::clock_pin(found).is_err() {
        return Vec::new();
    }
    let Some(source) = found.polarity.iter().find(|p| p.port == found.data_output) else { return Vec::new() };
    let Some(node) = found.storage.iter().find(|s| s.node == source.node) else { return Vec::new() };
    node.states.iter().map(|state| Target::storage(node, state)).collect()
}

/// `alterparam` lines that set every pin and seed of a stimulus.
fn apply(found: &Discovery, stimulus: &Stimulus, vdd: f64) -> Result<String> {
    let mut text = String::new();
    for pin in &found.inputs {
        let Some(w) = stimulus.pins.get(pin) else {
            crate::fail!("pin {pin} has no waveform")
        };
        let p = pin.to_lowercase();
        for (field, value) in [("v1", w.v1), ("v2", w.v2), ("td", w.delay), ("pw", w.width), ("per", w.period)] {
            text.push_str(&format!("alterparam {p}_{field} = {}\n", number(value)));
        }
    }
    for (net, &level) in &stimulus.seeds {
        text.push_str(&format!("alterparam seed_{} = {}\n", net.to_lowercase(), number(f64::from(level) * vdd)));
    }
    Ok(text.trim_end().to_string())
}

/// Control lines that find when every counted net last moved by more than 1 % of VDD from its
/// level at `span_end` within the span, and put the strike 200 ps later. The nets in `left_out`
/// are not waited for, and each is printed at the strike, or at `last` where the strike comes
/// after it, beside its level at `span_end`.
pub fn settle(found: &Discovery, history: &str, watch: &str, band: f64, left_out: &[String], last: &str) -> String {
    let mut nets: Vec<String> = found.nets.iter().filter(|n| !left_out.contains(n)).map(|n| probe(found, n)).collect();
    for pin in &found.inputs {
        nets.push(port_net(found, pin));
    }
    let mut text = String::from("let settled = span_start\n");
    for net in &nets {
        text.push_str(&format!(
            "meas tran level find v({net}) at=$span_end\n\
             let moved = vecmax((abs(v({net}) - level) gt {band}) * (time ge span_start) * (time le span_end) * time)\n\
             if moved > settled\n  let settled = moved\nend\n",
            band = number(band)
        ));
    }
    text.push_str(&format!("let strike = settled + {}\n", number(super::STRIKE_DELAY)));
    text.push_str(&format!("meas tran stored find v({watch}) at=$span_end"));
    if !left_out.is_empty() {
        text.push_str(&format!("\nlet read_at = strike\nif read_at > {last}\n  let read_at = {last}\nend\nset read_at = \"$&read_at\""));
    }
    for net in left_out {
        let at = probe(found, net);
        text.push_str(&format!(
            "\nmeas tran left_at find v({at}) at=$read_at\nmeas tran left_end find v({at}) at=$span_end\n\
             echo nipcharge left_out history={history} net={net} at=$&read_at v=$&left_at end=$&left_end"
        ));
    }
    text
}

/// Control lines that keep one history's strike and window for its search.
fn keep(index: usize) -> String {
    format!(
        "set tstrike_{index} = \"$&strike\"\nlet stop_{index} = strike + $window\nset tstop_{index} = \"$&stop_{index}\"\n\
         let start_{index} = strike + $settling\nset wstart_{index} = \"$&start_{index}\""
    )
}

/// What every part of one deck shares: the cell, the row and the supply.
struct Frame<'a> {
    decks: &'a Path,
    found: &'a Discovery,
    target: &'a Target,
    settings: &'a Settings,
    vdd: f64,
    output: String,
    watch: String,
    /// Nets that the settling time does not wait for.
    left_out: Vec<String>,
}

impl<'a> Frame<'a> {
    fn new(decks: &'a Path, found: &'a Discovery, target: &'a Target, settings: &'a Settings, condition: &Condition) -> Frame<'a> {
        Frame {
            decks,
            found,
            target,
            settings,
            vdd: condition.vdd,
            output: port_net(found, &found.data_output),
            watch: probe(found, &target.watch),
            left_out: Vec::new(),
        }
    }

    /// One struck run of a history with its measures and its flip and hold tests.
    fn run(&self, name: &str, probes: Probes) -> Result<String> {
        let (flipped, held) = self.tests();
        let (tstep, tmax) = probes.steps;
        render(
            &load(self.decks, "qcrit_run.ctl")?,
            &values([
                ("tstep", tstep),
                ("tmax", tmax),
                ("watch", self.watch.clone()),
                ("partner", probe(self.found, &self.target.partner)),
                ("output", self.output.clone()),
                ("output_from", if self.target.kind == Kind::Glitch { "$tstrike" } else { "$wstart" }.to_string()),
                ("flipped", flipped),
                ("held", held),
                ("history", name.to_string()),
                ("written", probes.written),
                ("written_field", probes.written_field),
            ]),
        )
    }

    /// Pin sources, each a pulse whose shape every history sets, and their parameters.
    fn pins(&self) -> Result<(String, Vec<String>)> {
        let mut pins = String::new();
        let mut params = Vec::new();
        for pin in &self.found.inputs {
            let Some(&level) = self.target.pins.get(pin) else {
                crate::fail!("pin {pin} has no level in the state of {}", self.target.net)
            };
            let p = pin.to_lowercase();
            let still = history::Wave::constant(f64::from(level) * self.vdd);
            for (field, value) in [("v1", still.v1), ("v2", still.v2), ("td", still.delay), ("pw", still.width), ("per", still.period)] {
                params.push(format!("{p}_{field}={}", number(value)));
            }
            pins.push_str(&format!(
                "Vpin_{p} {} 0 pulse({{{p}_v1}} {{{p}_v2}} {{{p}_td}} {{edge}} {{edge}} {{{p}_pw}} {{{p}_per}})\n",
                port_net(self.found, pin)
            ));
        }
        Ok((pins.trim_end().to_string(), params))
    }

    /// The strike source and a few words on its direction.
    fn strike(&self) -> (&'static str, String) {
        let struck = probe(self.found, &self.target.net);
        let pwl = pulse::pwl_text(self.settings.tau_rise, self.settings.tau_fall, "qamp");
        // Zero vertices through the check window make ngspice place a point every CHECK_POINTS-th
        // of it; with a coarse step cap the window would otherwise hold no point to measure.
        let comb: String = (1..=CHECK_POINTS).map(|k| format!("\n+ {{tstrike+settle_p+{k}*dcheck}} 0")).collect();
        match polarity(self.target.level == 1) {
            Polarity::NodeToVss => ("node to VSS", format!("Vsense sense vss 0\nIstrike {struck} sense pwl(\n+ {pwl}{comb})")),
            Polarity::VddToNode => ("VDD to node", format!("Vsense vdd sense 0\nIstrike sense {struck} pwl(\n+ {pwl}{comb})")),
        }
    }

    /// Storage seeds, each its own parameter that every history sets, and the `.ic` terms.
    fn seeds(&self) -> (Vec<String>, Vec<String>) {
        let mut params = Vec::new();
        let mut initial = Vec::new();
        let mut seeded: Vec<&String> = self.target.holds.keys().collect();
        if let Some(write) = &self.target.write {
            seeded.extend(write.holds.keys());
        }
        seeded.sort();
        seeded.dedup();
        for net in seeded {
            let param = format!("seed_{}", net.to_lowercase());
            let level = self.target.holds.get(net).copied().unwrap_or(0);
            params.push(format!("{param}={}", number(f64::from(level) * self.vdd)));
            initial.push(format!("v({})={{{param}}}", probe(self.found, net)));
        }
        (params, initial)
    }

    /// Time step and step cap of a history's runs; the writes take the clocked cap.
    fn steps(&self, clocked: bool) -> (String, String) {
        let cap = if clocked { self.settings.clocking.step_cap } else { self.settings.step_cap };
        (number(cap.min(1e-12)), number(cap))
    }

    /// Runs that measure the clock-to-Q delay of both writes through the output loop.
    fn clock_to_q(&self) -> Result<String> {
        let clocking = &self.settings.clocking;
        let mut text = String::new();
        for write in clock_writes(self.found) {
            let stimulus = history::stimulus(self.found, &write, History::Second, self.settings, self.vdd).map_err(crate::Error)?;
            let Timing::Write { write_edge, span_end } = stimulus.timing else { unreachable!() };
            let (tstep, tmax) = self.steps(true);
            let v = values([
                ("level", write.output.to_string()),
                ("apply", apply(self.found, &stimulus, self.vdd)?),
                ("stop", number(span_end)),
                ("tstep", tstep),
                ("tmax", tmax),
                ("output", self.output.clone()),
                ("half", number(self.vdd / 2.0)),
                ("from", number(write_edge - clocking.edge)),
                ("edge_time", number(write_edge)),
                ("closing_time", number(write_edge + clocking.write_open)),
            ]);
            text.push_str(&render(&load(self.decks, "qcrit_clock.ctl")?, &v)?);
            text.push('\n');
        }
        Ok(text.trim_end().to_string())
    }

    /// The flip and hold tests on the check window.
    fn tests(&self) -> (String, String) {
        let half = number(self.vdd / 2.0);
        let watched = self.target.watch_level() == 1;
        let partner_stored = self.target.holds.get(&self.target.partner).copied().map(|l| l == 1).unwrap_or(!watched);
        let output_level = self.target.output == 1;
        let side = |name: &str, level: bool, crossed: bool| -> String {
            // a node that stored 1 has crossed when its maximum is below mid-rail
            match (level, crossed) {
                (true, true) | (false, false) => format!("({name}_hi lt {half})"),
                (true, false) | (false, true) => format!("({name}_lo gt {half})"),
            }
        };
        if self.target.kind == Kind::Glitch {
            // the output measured from the strike on, where one instant across mid-rail counts
            let held = side("output", output_level, false);
            return (format!("not {held}"), held);
        }
        let test = |crossed: bool| {
            format!(
                "{} and {} and {}",
                side("watch", watched, crossed),
                side("partner", partner_stored, crossed),
                side("output", output_level, crossed)
            )
        };
        (test(true), test(false))
    }

    /// The run of one history without a strike, which places its strike and window.
    fn prepare(&self, index: usize, name: &str, stimulus: &Stimulus, fixed: Option<usize>, probes: &Probes) -> Result<String> {
        let clocking = &self.settings.clocking;
        let band = 0.01 * self.vdd;
        let applied = apply(self.found, stimulus, self.vdd)?;
        let (tstep, tmax) = &probes.steps;
        match &stimulus.timing {
            Timing::Dc { stop } | Timing::Write { span_end: stop, .. } => render(
                &load(self.decks, "qcrit_prepare.ctl")?,
                &values([
                    ("history", name.to_string()),
                    ("apply", applied),
                    ("stop", number(*stop)),
                    // the run goes a little past the span, since ngspice reads no level at its last point
                    ("run_stop", number(*stop + 10e-12)),
                    ("tstep", tstep.clone()),
                    ("tmax", tmax.clone()),
                    ("settle", settle(self.found, name, &self.watch, band, &self.left_out, "span_end")),
                    ("written", probes.written.trim_start().to_string()),
                    ("written_field", probes.written_field.clone()),
                    ("keep", keep(index)),
                    ("index", index.to_string()),
                ]),
            ),
            Timing::Running { open } => {
                let detect = match fixed {
                    Some(periods) => render(
                        &load(self.decks, "qcrit_fixed.ctl")?,
                        &values([
                            ("periods", periods.to_string()),
                            ("stop", number(clocking.through(periods))),
                            ("tstep", tstep.clone()),
                            ("tmax", tmax.clone()),
                        ]),
                    )?,
                    None => detect(self.decks, self.found, clocking, name, tstep, tmax)?,
                };
                let indent = |text: String| text.lines().map(|l| format!("  {l}")).collect::<Vec<_>>().join("\n");
                render(
                    &load(self.decks, "qcrit_steady.ctl")?,
                    &values([
                        ("history", name.to_string()),
                        ("apply", applied),
                        ("detect", detect.trim_end().to_string()),
                        ("index", index.to_string()),
                        ("lead", number(clocking.lead)),
                        ("data_period", number(clocking.data_period())),
                        ("period", number(clocking.period)),
                        ("edge", number(clocking.edge)),
                        ("open", number(*open)),
                        ("toggle", number(clocking.toggle)),
                        ("span", number(self.settings.pre_stop)),
                        ("settle", indent(settle(self.found, name, &self.watch, band, &self.left_out, "next_edge"))),
                        ("keep", indent(keep(index))),
                        ("delay", number(super::STRIKE_DELAY)),
                    ]),
                )
            }
        }
    }

    /// The next launching edge after `after` and the output's crossing that it causes.
    fn launch(&self, name: &str, after: &str) -> Result<String> {
        let clock = history::clock_pin(self.found).map_err(crate::Error)?;
        render(
            &load(self.decks, "qcrit_launch.ctl")?,
            &values([
                ("output", self.output.clone()),
                ("clock", port_net(self.found, clock)),
                ("half", number(self.vdd / 2.0)),
                ("after", after.to_string()),
                ("history", name.to_string()),
            ]),
        )
    }

    /// The run of one history without a strike that prints its state just before the strike
    /// and, with a running clock, the clock-to-Q delay at its next launching edge.
    fn save(&self, index: usize, name: &str, stimulus: &Stimulus, probes: &Probes) -> Result<String> {
        let mut state = String::new();
        for (k, net) in state::nets(self.found).iter().enumerate() {
            state.push_str(&format!(
                "meas tran state_{k} find v({net}) at=$saved_at\necho nipcharge state history={name} net={net} v=$&state_{k}\n"
            ));
        }
        let (launch, horizon) = match stimulus.timing {
            Timing::Running { .. } => (self.launch(name, &format!("$tstop_{index}"))?, number(self.settings.clocking.data_period())),
            _ => (String::new(), "$window".to_string()),
        };
        let (tstep, tmax) = &probes.steps;
        render(
            &load(self.decks, "qcrit_save.ctl")?,
            &values([
                ("history", name.to_string()),
                ("index", index.to_string()),
                ("apply", apply(self.found, stimulus, self.vdd)?),
                ("horizon", horizon),
                ("lead", number(state::LEAD)),
                ("tstep", tstep.clone()),
                ("tmax", tmax.clone()),
                ("state", state.trim_end().to_string()),
                ("launch", launch.trim_end().to_string()),
            ]),
        )
    }

    /// The struck runs of one history: its bisection or its replay at fixed charges.
    fn strikes(&self, index: usize, history: History, stimulus: &Stimulus, mode: &Mode, probes: Probes) -> Result<String> {
        let name = &history.name();
        let run = self.run(name, probes)?;
        let (purpose, body) = match mode {
            Mode::Search | Mode::Save { search: true } => ("bisection", search(self.decks, self.settings, name, run, Start::of(history))?),
            Mode::Save { search: false } => return Ok(String::new()),
            Mode::Replay(lists) => {
                let Some(charges) = lists.get(index) else {
                    crate::fail!("the replay gives charges for {} histories, and {name} is number {}", lists.len(), index + 1)
                };
                let charges = charges.iter().map(|c| format!("{c:.4}")).collect::<Vec<_>>().join(" ");
                ("replay", render(&load(self.decks, "qcrit_replay.ctl")?, &values([("run", run), ("charges", charges)]))?)
            }
        };
        render(
            &load(self.decks, "qcrit_history.ctl")?,
            &values([
                ("history", name.to_string()),
                ("purpose", purpose.to_string()),
                ("index", index.to_string()),
                ("apply", apply(self.found, stimulus, self.vdd)?),
                ("body", body.trim_end().to_string()),
            ]),
        )
    }
}

/// Step settings and the read of the node before a write, shared by a history's runs.
struct Probes {
    steps: (String, String),
    written: String,
    written_field: String,
}

/// Where a bisection starts. The first history searches the full bracket and leaves its
/// value for the others, which start from a narrow bracket around it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Start {
    Full,
    Narrow,
}

impl Start {
    pub fn of(history: History) -> Start {
        if history == History::First {
            Start::Full
        } else {
            Start::Narrow
        }
    }
}

/// The bisection of one history, around the run text of one strike.
pub fn search(decks: &Path, settings: &Settings, name: &str, run: String, start: Start) -> Result<String> {
    // the first history's value, as the deck variable that later histories read
    let publish = match start {
        Start::Full => "        let middle = ($low + $high) / 2\n        set reference = \"$&middle\"",
        Start::Narrow => "",
    };
    render(
        &load(decks, "qcrit_search.ctl")?,
        &values([
            ("run", run),
            ("upper", format!("{}", settings.upper)),
            ("doublings", format!("{}", settings.doublings)),
            ("step", format!("{}", settings.step)),
            ("below", format!("{}", settings.narrow_below)),
            ("above", format!("{}", settings.narrow_above)),
            ("moves", format!("{}", settings.narrow_moves)),
            ("narrow", if start == Start::Narrow { "1" } else { "0" }.to_string()),
            ("publish", publish.to_string()),
            ("history", name.to_string()),
        ]),
    )
}

/// The cell's subcircuit in the netlist that the deck includes, which may itself include the
/// cell's file, as signoff's netlist does.
fn netlist_cell(netlist: &Path, cell: &str) -> Result<crate::netlist::Subckt> {
    match super::scan::netlist_cells(netlist)?.into_iter().find(|c| c.name == cell) {
        Some(found) => Ok(found),
        None => crate::fail!("{}: no subcircuit {cell} in it or in the files that it includes", netlist.display()),
    }
}

/// Deck text for every history of one target. A history given with a period count runs that
/// many steady data periods instead of detecting them.
#[allow(clippy::too_many_arguments)]
pub fn qcrit_deck(
    decks: &Path,
    found: &Discovery,
    target: &Target,
    condition: &Condition,
    settings: &Settings,
    models: &Models,
    netlist: &Path,
    histories: &[(History, Option<usize>)],
    mode: &Mode,
) -> Result<String> {
    let mut frame = Frame::new(decks, found, target, settings, condition);
    let cell = netlist_cell(netlist, &found.cell)?;
    frame.left_out = drive::left_out_of(&cell, found, &target.pins, &target.holds)?.into_iter().map(|(net, _)| net).collect();
    let (pins, pin_params) = frame.pins()?;
    let (polarity_text, strike) = frame.strike();
    let (seed_params, initial) = frame.seeds();
    let clock_to_q = frame.clock_to_q()?;

    // each history: its run without a strike, then its search or replay
    let mut prepare = String::new();
    let mut strikes = String::new();
    let mut names = Vec::new();
    for (index, &(history, fixed)) in histories.iter().enumerate() {
        let name = history.name();
        names.push(name.clone());
        let stimulus = history::stimulus(found, target, history, settings, condition.vdd).map_err(|e| crate::Error(format!("{name}: {e}")))?;
        let (written, written_field) = match stimulus.timing {
            Timing::Write { write_edge, .. } => (
                format!("  meas tran written find v({}) at={}", frame.watch, number(write_edge - settings.clocking.edge)),
                " written=$&written".to_string(),
            ),
            _ => (String::new(), String::new()),
        };
        let probes = Probes { steps: frame.steps(history.clocked()), written, written_field };
        prepare.push_str(&frame.prepare(index, &name, &stimulus, fixed, &probes)?);
        prepare.push('\n');
        if let Mode::Save { .. } = mode {
            prepare.push_str(&frame.save(index, &name, &stimulus, &probes)?);
            prepare.push('\n');
        }
        strikes.push_str(&frame.strikes(index, history, &stimulus, mode, probes)?);
        strikes.push('\n');
    }

    let (models_text, temperature) = models.lines(condition);
    let connections: Vec<String> = found.ports.iter().map(|p| port_net(found, p)).collect();
    let v = values([
        ("cell", found.cell.clone()),
        ("kind", target.kind.name().to_string()),
        ("node", target.net.clone()),
        ("level", target.level.to_string()),
        ("histories", format!("histories {}", names.join(" "))),
        ("watch", frame.watch.clone()),
        ("models", models_text),
        ("netlist", netlist.display().to_string()),
        ("temperature", temperature),
        ("vdd", format!("{}", condition.vdd)),
        ("parked", number(settings.pre_stop)),
        ("dcheck", number(settings.check / CHECK_POINTS as f64)),
        ("edge", number(settings.clocking.edge)),
        ("pin_params", format!(".param {}", pin_params.join(" "))),
        ("seed_params", format!(".param {}", seed_params.join(" "))),
        ("options", settings.options.clone()),
        ("pins", pins),
        ("connections", connections.join(" ")),
        ("output", frame.output.clone()),
        ("load", number(settings.load)),
        ("polarity", polarity_text.to_string()),
        ("strike", strike),
        ("initial", format!(".ic {}", initial.join(" "))),
        ("clock_to_q", clock_to_q),
        ("settling", number(history::settling(settings, 0.0))),
        ("margin", number(settings.margin)),
        ("check", number(settings.check)),
        ("prepare", prepare.trim_end().to_string()),
        ("search", strikes.trim_end().to_string()),
    ]);
    render(&load(decks, "qcrit.sp")?, &v)
}

/// What a restart deck starts from: the saved state, the file that holds it, and the window
/// of a full-history deck at the restart's own load.
pub struct Restart<'a> {
    pub state: &'a SavedState,
    pub file: &'a Path,
    pub window: Window,
}

/// A bisection of one history from a saved state instead of the whole history. Its pins are
/// the history's waves from the saved instant on, and it first runs on without a strike to
/// the next launching edge to measure clock-to-Q there.
#[allow(clippy::too_many_arguments)]
pub fn restart_deck(
    decks: &Path,
    found: &Discovery,
    target: &Target,
    condition: &Condition,
    settings: &Settings,
    models: &Models,
    netlist: &Path,
    history: History,
    restart: &Restart,
) -> Result<String> {
    let frame = Frame::new(decks, found, target, settings, condition);
    let name = history.name();
    let stimulus = history::stimulus(found, target, history, settings, condition.vdd).map_err(|e| crate::Error(format!("{name}: {e}")))?;
    let clocked = matches!(stimulus.timing, Timing::Running { .. });
    let horizon = if clocked { settings.clocking.data_period() } else { restart.window.window } + state::LEAD;

    // pins from the saved instant on
    let from = restart.state.time;
    let strike_at = restart.state.strike - from;
    if !(strike_at > 0.0) {
        crate::fail!("the saved state at {from:e} s does not come before its strike at {:e} s", restart.state.strike);
    }
    let mut pins = String::new();
    for pin in &found.inputs {
        let Some(wave) = stimulus.pins.get(pin) else { crate::fail!("pin {pin} has no waveform") };
        let points: Vec<String> =
            wave.shifted(settings.clocking.edge, from, from + horizon).iter().map(|(t, v)| format!("{} {}", number(*t), number(*v))).collect();
        pins.push_str(&format!("Vpin_{} {} 0 pwl({})\n", pin.to_lowercase(), port_net(found, pin), points.join(" ")));
    }

    let (tstep, tmax) = frame.steps(history.clocked());
    let probes = Probes { steps: (tstep.clone(), tmax.clone()), written: String::new(), written_field: String::new() };
    let run = frame.run(&name, probes)?;
    let launch = if clocked { frame.launch(&name, &number(strike_at + restart.window.window))? } else { String::new() };
    let (polarity_text, strike) = frame.strike();
    let (models_text, temperature) = models.lines(condition);
    let connections: Vec<String> = found.ports.iter().map(|p| port_net(found, p)).collect();
    let v = values([
        ("cell", found.cell.clone()),
        ("kind", target.kind.name().to_string()),
        ("node", target.net.clone()),
        ("level", target.level.to_string()),
        ("history", name.clone()),
        ("state_label", restart.state.label.clone()),
        ("models", models_text),
        ("netlist", netlist.display().to_string()),
        ("temperature", temperature),
        ("vdd", format!("{}", condition.vdd)),
        ("edge", number(settings.clocking.edge)),
        ("dcheck", number(settings.check / CHECK_POINTS as f64)),
        ("options", settings.options.clone()),
        ("pins", pins.trim_end().to_string()),
        ("connections", connections.join(" ")),
        ("output", frame.output.clone()),
        ("load", number(settings.load)),
        ("polarity", polarity_text.to_string()),
        ("strike", strike),
        ("state", restart.file.display().to_string()),
        ("clock_to_q", number(restart.window.clock_to_q)),
        ("settling", number(restart.window.settling)),
        ("window", number(restart.window.window)),
        ("strike_at", number(strike_at)),
        ("stop", number(strike_at + restart.window.window)),
        ("window_start", number(strike_at + restart.window.settling)),
        ("tstep", tstep),
        ("tmax", tmax),
        ("horizon", number(horizon)),
        ("launch", launch.trim_end().to_string()),
        ("search", search(decks, settings, &name, run, Start::Full)?.trim_end().to_string()),
    ]);
    render(&load(decks, "qcrit_restart.sp")?, &v)
}

/// The detection runs of a running-clock history, which print every net at each sample.
fn detect(decks: &Path, found: &Discovery, clocking: &history::Clocking, name: &str, tstep: &str, tmax: &str) -> Result<String> {
    let mut nets: Vec<String> = found.nets.iter().map(|n| probe(found, n)).collect();
    for pin in &found.inputs {
        nets.push(port_net(found, pin));
    }
    let mut clear = String::new();
    let mut sample = String::new();
    let mut printed = String::new();
    for (i, net) in nets.iter().enumerate() {
        clear.push_str(&format!("    let last_{i} = 0\n"));
        sample.push_str(&format!(
            "      meas tran now_{i} find v({net}) at=$at\n      let change = abs(now_{i} - last_{i})\n      \
             if change > worst\n        let worst = change\n      end\n      let last_{i} = now_{i}\n"
        ));
        printed.push_str(&format!(" {net}=$&now_{i}"));
    }
    let spans = if clocking.look < clocking.limit { format!("{} {}", clocking.look, clocking.limit) } else { clocking.limit.to_string() };
    render(
        &load(decks, "qcrit_detect.ctl")?,
        &values([
            ("spans", spans),
            ("lead", number(clocking.lead)),
            ("period", number(clocking.period)),
            ("tstep", tstep.to_string()),
            ("tmax", tmax.to_string()),
            ("history", name.to_string()),
            ("clear", clear.trim_end().to_string()),
            ("first_sample", number(clocking.sample_time(0))),
            ("data_period", number(clocking.data_period())),
            ("sample", sample.trim_end().to_string()),
            ("values", printed),
            ("tolerance", number(clocking.tolerance)),
        ]),
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::qcrit::record;

    /// Runs the bisection template in ngspice around a stand-in strike that flips every charge
    /// above `threshold`, with `reference` as the first history's value. Gives the runs and the
    /// value that the search leaves for later histories.
    fn searched(reference: f64, threshold: f64, start: Start) -> (Vec<record::Run>, f64) {
        let run = format!(
            "  let flipped = $charge gt {threshold}\n  let held = flipped eq 0\n  let delivered = $charge * 1e-15\n  \
             echo nipcharge run history=dss-50 charge=$charge delivered=$&delivered before=1.2 flipped=$&flipped held=$&held"
        );
        let decks = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        let body = search(&decks, &Settings::default(), "dss-50", run, start).unwrap();
        let deck = format!(
            "* bisection template\nV1 1 0 1\nR1 1 0 1k\n.control\nset reference = {reference}\n{body}\n\
             echo nipcharge end\necho published $reference\n.endc\n.end\n"
        );
        let dir = std::env::temp_dir().join(format!("nipcharge-test-search-{}-{threshold}-{reference}-{start:?}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("search.sp"), deck).unwrap();
        let output = std::process::Command::new("ngspice").arg("-b").arg("search.sp").current_dir(&dir).output().unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout);
        let published = stdout.lines().find_map(|l| l.trim().strip_prefix("published ")).unwrap().parse().unwrap();
        let out = record::parse(&stdout).unwrap();
        (out.trace("dss-50").unwrap().runs.clone(), published)
    }

    fn charges(runs: &[record::Run]) -> Vec<f64> {
        runs.iter().map(|r| r.charge).collect()
    }

    /// The bracket that the judge takes from the runs, which must hold the threshold.
    fn judged(runs: &[record::Run], threshold: f64) -> record::Bracket {
        let b = record::bracket(runs, 0.1, 800.0).unwrap();
        assert!(b.low <= threshold && threshold < b.high, "{b:?} misses {threshold}");
        b
    }

    #[test]
    fn narrow_start_checks_both_ends_first() {
        let (runs, _) = searched(11.3, 11.1, Start::Narrow);
        assert_eq!(charges(&runs)[..3], [0.0, 10.17, 11.5]);
        judged(&runs, 11.1);
        assert!(runs.len() <= 8, "{} runs", runs.len());
    }

    #[test]
    fn lower_end_that_flips_moves_down_and_bounds_the_search() {
        let (runs, _) = searched(11.3, 9.9, Start::Narrow);
        assert_eq!(charges(&runs)[..3], [0.0, 10.17, 9.04]);
        assert!(!charges(&runs).contains(&11.5), "the flip at 10.17 fC already bounds the search");
        judged(&runs, 9.9);
    }

    #[test]
    fn history_above_the_first_event_moves_the_upper_end_up() {
        let (runs, _) = searched(11.3, 11.6, Start::Narrow);
        assert_eq!(charges(&runs)[..4], [0.0, 10.17, 11.5, 11.7]);
        judged(&runs, 11.6);
    }

    #[test]
    fn three_moves_then_the_full_bracket_in_each_direction() {
        // the third move up, 1.6 fC above, just flips and just holds
        let (runs, _) = searched(11.3, 12.85, Start::Narrow);
        assert_eq!(charges(&runs)[..6], [0.0, 10.17, 11.5, 11.7, 12.1, 12.9]);
        assert!(!charges(&runs).contains(&100.0));
        judged(&runs, 12.85);
        let (runs, _) = searched(11.3, 12.95, Start::Narrow);
        assert_eq!(charges(&runs)[..7], [0.0, 10.17, 11.5, 11.7, 12.1, 12.9, 100.0]);
        judged(&runs, 12.95);

        // the third move down, 80 % below, just holds and just flips
        let (runs, _) = searched(11.3, 2.3, Start::Narrow);
        assert_eq!(charges(&runs)[..5], [0.0, 10.17, 9.04, 6.78, 2.26]);
        assert!(!charges(&runs).contains(&100.0));
        judged(&runs, 2.3);
        let (runs, _) = searched(11.3, 2.2, Start::Narrow);
        assert_eq!(charges(&runs)[..6], [0.0, 10.17, 9.04, 6.78, 2.26, 100.0]);
        judged(&runs, 2.2);
    }

    #[test]
    fn first_history_searches_the_full_bracket_and_leaves_its_value() {
        let (runs, published) = searched(11.3, 11.1, Start::Full);
        assert_eq!(charges(&runs)[..3], [0.0, 100.0, 50.0]);
        let b = judged(&runs, 11.1);
        assert!((published - b.value()).abs() < 1e-4, "{published} against {}", b.value());
    }

    #[test]
    fn later_history_without_a_first_value_searches_the_full_bracket() {
        let (runs, published) = searched(0.0, 11.1, Start::Narrow);
        assert_eq!(charges(&runs)[..3], [0.0, 100.0, 50.0]);
        judged(&runs, 11.1);
        assert_eq!(published, 0.0);
    }

    #[test]
    fn glitch_counts_one_instant_of_the_output_across_mid_rail() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(Path::new(&root), "ihp-sg13g2").unwrap();
        let found = crate::discover::discover(&crate::netlist::spice::read_cell(&kit.stdcell_spice(), "sg13g2_slgcp_1").unwrap()).unwrap();
        let node = &found.storage[0];
        let settings = Settings::default();
        let tests = |output: u8| {
            let target = Target { kind: Kind::Glitch, watch: "GCLK".into(), partner: "GCLK".into(), output, ..Target::storage(node, &node.states[0]) };
            let frame = Frame {
                decks: Path::new("decks"),
                found: &found,
                target: &target,
                settings: &settings,
                vdd: 1.2,
                output: "gclk".into(),
                watch: "gclk".into(),
                left_out: Vec::new(),
            };
            frame.tests()
        };
        assert_eq!(tests(1), ("not (output_lo gt 6.000000e-1)".into(), "(output_lo gt 6.000000e-1)".into()));
        assert_eq!(tests(0), ("not (output_hi lt 6.000000e-1)".into(), "(output_hi lt 6.000000e-1)".into()));
    }

    #[test]
    fn deck_reads_its_cell_through_an_included_netlist() {
        // signoff hands the replay a netlist that only includes the cells' files
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(Path::new(&root), "ihp-sg13g2").unwrap();
        let cell = crate::netlist::spice::read_cell(&kit.stdcell_spice(), "sg13g2_dlhrq_1").unwrap();
        let found = crate::discover::discover(&cell).unwrap();
        let node = found.storage.iter().find(|s| s.node == "qint").unwrap();
        let target = Target::storage(node, node.states.iter().find(|s| s.stored == 1).unwrap());
        let dir = std::env::temp_dir().join(format!("nipcharge-test-included-netlist-{}", std::process::id()));
        crate::discover::write(&dir, &cell, &found, &kit.stdcell_spice()).unwrap();
        let condition = Condition { corner: "mos_tt".into(), temperature: 27.0, vdd: 1.2 };
        let render = |netlist: &Path| {
            qcrit_deck(
                &Path::new(env!("CARGO_MANIFEST_DIR")).join("decks"),
                &found,
                &target,
                &condition,
                &Settings::default(),
                &Models::Header(dir.join("header.sp")),
                netlist,
                &[(History::First, None)],
                &Mode::Replay(vec![vec![0.0]]),
            )
        };

        let cells = dir.join("cells.spice");
        std::fs::write(&cells, format!("* cells\n.include \"{}\"\n", dir.join("netlist/sg13g2_dlhrq_1.sp").display())).unwrap();
        let deck = render(&cells).unwrap();
        assert!(deck.contains("echo nipcharge left_out history=first net=net89 "), "{deck}");
        assert!(deck.contains("echo nipcharge left_out history=first net=net60 "), "{deck}");

        let other = dir.join("other.spice");
        let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/discovery/clocked_inverter_latch.sp");
        std::fs::write(&other, format!("* cells\n.include \"{}\"\n", case.display())).unwrap();
        let err = render(&other).unwrap_err().0;
        assert!(err.contains("no subcircuit sg13g2_dlhrq_1"), "{err}");
        assert!(render(&dir.join("absent.spice")).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn strike_pulls_away_from_the_stored_level() {
        assert_eq!(polarity(true), Polarity::NodeToVss);
        assert_eq!(polarity(false), Polarity::VddToNode);
    }
}
