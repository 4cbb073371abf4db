//! The storage scan, an independent check of discovery by simulation. It takes its pin states
//! from the port list alone and strikes every internal net of each state with the top of the
//! search bracket. A net still on the far side of mid-rail at the end of the check window is
//! marked, and must be a discovered storage node or be joined to one whose loop holds there.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use super::deck::{polarity, port_net, probe, Models, Polarity};
use super::{pulse, Condition, Kind, Settings, Target};
use crate::discover::Discovery;
use crate::netlist::{Channel, Subckt};
use crate::sim::pool::{Job, Pool};
use crate::sim::template::{load, render};
use crate::{fail, Result};

/// Input edge, strike time and edge ramp of every scan run.
const EDGE: f64 = 1e-9;
const RAMP: f64 = 20e-12;
const STRIKE: f64 = 3e-9;

/// Pin levels by pin name.
type Pins = BTreeMap<String, u8>;

/// A state deck with the (before, after) pin vectors of each of its pairs.
type StateDeck = (String, Vec<(Pins, Pins)>);

/// Pairs of input vectors in one state deck. ngspice keeps every plot of a deck in memory, so
/// the 4096 pairs of a six-input cell in one deck grew past 2 GB; 64 pairs keep a three-input
/// cell in one deck.
const PAIRS_PER_DECK: usize = 64;

#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub before: BTreeMap<String, u8>,
    pub pins: BTreeMap<String, u8>,
    /// Every net's level at the strike instant, in volts.
    pub levels: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Strike {
    pub net: String,
    pub delivered: f64,
    /// Every net's level at the end of the check window, in volts.
    pub levels: BTreeMap<String, f64>,
    /// The data output's least and greatest level from the strike to the end of the window.
    pub output_low: f64,
    pub output_high: f64,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Findings {
    pub states: Vec<State>,
    pub strikes: usize,
    /// (net, state index) of every marked strike.
    pub marked: Vec<(String, usize)>,
    pub unmarked: BTreeSet<String>,
    pub unlisted: BTreeSet<String>,
    pub floating: Vec<(String, usize)>,
    /// Nets whose strike flipped the data output while the net itself recovered.
    pub upsets: Vec<(String, usize)>,
    /// Nets whose strike took a clock gate's output across mid-rail at any instant, whether
    /// or not the net or the output recovered.
    pub glitches: Vec<(String, usize)>,
}

pub struct Scan<'a> {
    pub decks: &'a Path,
    pub models: &'a Models,
    pub netlist: &'a Path,
    pub condition: &'a Condition,
    pub settings: &'a Settings,
}

fn number(x: f64) -> String {
    format!("{x:.6e}")
}

impl Scan<'_> {
    fn stop(&self) -> f64 {
        let s = self.settings;
        STRIKE + s.settling.max(pulse::duration(s.tau_rise, s.tau_fall)) + s.check
    }

    fn charge(&self) -> f64 {
        self.settings.ceiling()
    }

    /// Every net whose level the scan records: driven nets, then input ports.
    fn recorded(found: &Discovery) -> Vec<String> {
        let mut nets = found.nets.clone();
        nets.extend(found.inputs.iter().cloned());
        nets
    }

    fn frame(&self, found: &Discovery, purpose: &str, params: Vec<String>, strikes: String, body: String) -> Result<String> {
        let (models, temperature) = self.models.lines(self.condition);
        let mut pins = String::new();
        for pin in &found.inputs {
            let p = pin.to_lowercase();
            pins.push_str(&format!(
                "Vpin_{p} {} 0 pwl(0 {{before_{p}*vdd}} {} {{before_{p}*vdd}} {} {{after_{p}*vdd}})\n",
                port_net(found, pin),
                number(EDGE),
                number(EDGE + RAMP)
            ));
        }
        let mut v = BTreeMap::new();
        v.insert("cell", found.cell.clone());
        v.insert("purpose", purpose.to_string());
        v.insert("models", models);
        v.insert("netlist", self.netlist.display().to_string());
        v.insert("temperature", temperature);
        v.insert("vdd", format!("{}", self.condition.vdd));
        v.insert("strike", number(STRIKE));
        v.insert("params", if params.is_empty() { String::new() } else { format!(".param {}", params.join(" ")) });
        v.insert("options", self.settings.options.clone());
        v.insert("pins", pins.trim_end().to_string());
        v.insert("connections", found.ports.iter().map(|p| port_net(found, p)).collect::<Vec<_>>().join(" "));
        v.insert("output", port_net(found, &found.data_output));
        v.insert("load", number(self.settings.load));
        v.insert("strikes", strikes);
        v.insert("body", body);
        render(&load(self.decks, "scan.sp")?, &v)
    }

    fn tran(&self, stop: f64) -> String {
        format!("tran {} {} 0 {}", number(self.settings.step_cap.min(1e-12)), number(stop), number(self.settings.step_cap))
    }

    fn levels_echo(found: &Discovery, head: &str) -> String {
        let mut text = String::new();
        let mut echo = format!("echo nipcharge {head}");
        for (i, net) in Self::recorded(found).iter().enumerate() {
            text.push_str(&format!("let level_{i} = v({})[length(time)-1]\n", probe(found, net)));
            echo.push_str(&format!(" {net}=$&level_{i}"));
        }
        text + &echo + "\n"
    }

    /// Decks that apply every ordered pair of input vectors, `PAIRS_PER_DECK` to a deck, and
    /// print the levels at the strike instant. Each pair keeps its index over the whole set.
    pub fn states_decks(&self, found: &Discovery) -> Result<Vec<StateDeck>> {
        let vectors = input_vectors(&found.inputs);
        let all: Vec<(&Pins, &Pins)> =
            vectors.iter().flat_map(|b| vectors.iter().map(move |a| (b, a))).collect();
        all.chunks(PAIRS_PER_DECK).enumerate().map(|(i, chunk)| self.states_deck(found, i * PAIRS_PER_DECK, chunk)).collect()
    }

    fn states_deck(
        &self,
        found: &Discovery,
        first: usize,
        chunk: &[(&Pins, &Pins)],
    ) -> Result<StateDeck> {
        let mut pairs = Vec::new();
        let mut body = String::new();
        for &(before, after) in chunk {
            let k = first + pairs.len();
            for pin in &found.inputs {
                let p = pin.to_lowercase();
                body.push_str(&format!("alterparam before_{p} = {}\nalterparam after_{p} = {}\n", before[pin], after[pin]));
            }
            body.push_str("reset\n");
            body.push_str(&self.tran(STRIKE));
            body.push('\n');
            body.push_str(&Self::levels_echo(found, &format!("state pair={k}")));
            pairs.push((before.clone(), after.clone()));
        }
        let params: Vec<String> = found
            .inputs
            .iter()
            .flat_map(|p| [format!("before_{}=0", p.to_lowercase()), format!("after_{}=0", p.to_lowercase())])
            .collect();
        Ok((self.frame(found, "states", params, String::new(), body)?, pairs))
    }

    /// One deck that strikes every internal net of one state in turn.
    pub fn strike_deck(&self, found: &Discovery, state: &State) -> Result<String> {
        let half = self.condition.vdd / 2.0;
        let mut params = Vec::new();
        for pin in &found.inputs {
            let p = pin.to_lowercase();
            params.push(format!("before_{p}={}", state.before[pin]));
            params.push(format!("after_{p}={}", state.pins[pin]));
        }
        let mut strikes = String::new();
        let mut body = String::new();
        let stop = self.stop();
        body.push_str(&self.tran(stop));
        body.push('\n');
        body.push_str(&Self::levels_echo(found, "unstruck"));
        for (k, net) in internal_nets(found).iter().enumerate() {
            let level = state.levels[net];
            let amplitude = format!("charge_{k}");
            params.push(format!("{amplitude}=0"));
            let pwl = pulse::pwl_text(self.settings.tau_rise, self.settings.tau_fall, &amplitude);
            let target = probe(found, net);
            match polarity(level > half) {
                Polarity::NodeToVss => strikes.push_str(&format!(
                    "Vsense_{k} sense_{k} vss 0\nIstrike_{k} {target} sense_{k} pwl(\n+ {pwl})\n"
                )),
                Polarity::VddToNode => strikes.push_str(&format!(
                    "Vsense_{k} vdd sense_{k} 0\nIstrike_{k} sense_{k} {target} pwl(\n+ {pwl})\n"
                )),
            }
            body.push_str(&format!("alterparam {amplitude} = {}\nreset\n{}\n", self.charge(), self.tran(stop)));
            body.push_str(&format!(
                "meas tran delivered integ i(vsense_{k}) from={} to={}\n",
                number(STRIKE),
                number(stop)
            ));
            let output = port_net(found, &found.data_output);
            for (name, function) in [("output_low", "min"), ("output_high", "max")] {
                body.push_str(&format!("meas tran {name} {function} v({output}) from={} to={}\n", number(STRIKE), number(stop)));
            }
            body.push_str(&Self::levels_echo(
                found,
                &format!("strike net={net} delivered=$&delivered output_low=$&output_low output_high=$&output_high"),
            ));
            body.push_str(&format!("alterparam {amplitude} = 0\n"));
        }
        self.frame(found, "strikes", params, strikes.trim_end().to_string(), body)
    }

    /// Runs both stages on the pool and classifies the marks.
    pub fn run(&self, pool: &Pool, cell: &Subckt, found: &Discovery) -> Result<Findings> {
        let decks = self.states_decks(found)?;
        let mut jobs = Vec::new();
        let mut pairs = Vec::new();
        let mut firsts = Vec::new();
        for (i, (deck, chunk)) in decks.into_iter().enumerate() {
            // the first deck keeps the name that a single deck had
            let name = if i == 0 { format!("scan/{}/states", found.cell) } else { format!("scan/{}/states{i}", found.cell) };
            jobs.push(Job { name, deck });
            firsts.push(pairs.len());
            pairs.extend(chunk);
        }
        let first_of = |job: &Job| firsts[jobs.iter().position(|j| j.name == job.name).unwrap()];
        let accept = |job: &Job, out: &str| parse_states(out, found, first_of(job)).map(|_| ());
        let mut levels = Vec::new();
        for (job, result) in jobs.iter().zip(pool.run_all(&jobs, accept)) {
            levels.extend(parse_states(&result?.stdout, found, first_of(job))?);
        }
        if levels.len() != pairs.len() {
            fail!("{}: the state decks printed {} of {} pairs", found.cell, levels.len(), pairs.len());
        }

        // Distinct states, by pins and the logic levels of the nets that conduct to a rail. A
        // floating stack node keeps whatever level the last transition left, and would
        // otherwise split one state into several.
        let half = self.condition.vdd / 2.0;
        let mut seen = BTreeSet::new();
        let mut states = Vec::new();
        for ((before, after), lv) in pairs.into_iter().zip(levels) {
            let mut driven = Vec::new();
            for (net, &x) in &lv {
                if found.inputs.contains(net) || channel_group(cell, found, &lv, half, net)?.1 {
                    driven.push((net.clone(), x > half));
                }
            }
            let key = (after.clone(), driven);
            if seen.insert(key) {
                states.push(State { before, pins: after, levels: lv });
            }
        }

        let jobs: Vec<Job> = states
            .iter()
            .enumerate()
            .map(|(i, s)| Ok(Job { name: format!("scan/{}/state{i}", found.cell), deck: self.strike_deck(found, s)? }))
            .collect::<Result<_>>()?;
        let expected = internal_nets(found).len();
        let charge = self.charge();
        let accept = |_: &Job, out: &str| -> Result<()> {
            let strikes = parse_strikes(out, found)?;
            check_strikes(&strikes, expected, charge)
        };
        let mut all = Vec::new();
        for result in pool.run_all(&jobs, accept) {
            let out = result?;
            all.push(parse_strikes(&out.stdout, found)?);
        }
        classify(cell, found, self.condition.vdd, &states, &all)
    }
}

fn check_strikes(strikes: &[Strike], expected: usize, charge: f64) -> Result<()> {
    if strikes.len() != expected {
        fail!("{} strikes printed where {expected} were planned", strikes.len());
    }
    for s in strikes {
        if (s.delivered - charge).abs() > 0.01 * charge {
            fail!("the strike on {} delivered {:.2} fC of {charge} fC", s.net, s.delivered);
        }
    }
    Ok(())
}

/// Rows for the nets that upset the data output and recovered, and for those that glitch a
/// clock gate's output, one per net, level, pins and stored state. The flip is judged on a
/// loop that holds in that state, the one that drives the output where it holds, since the
/// struck net itself recovers.
pub fn scan_targets(found: &Discovery, findings: &Findings, vdd: f64) -> Result<Vec<Target>> {
    let half = vdd / 2.0;
    let output_source = found.polarity.iter().find(|p| p.port == found.data_output).map(|p| p.node.clone());
    let mut out = BTreeSet::new();
    let struck = findings.upsets.iter().map(|u| (Kind::Upset, u)).chain(findings.glitches.iter().map(|g| (Kind::Glitch, g)));
    for (kind, (net, i)) in struck {
        let state = &findings.states[*i];
        let mut holds = BTreeMap::new();
        for s in &found.storage {
            holds.insert(s.node.clone(), (state.levels[&s.node] > half) as u8);
        }
        let holding: Vec<&crate::discover::Loop> =
            found.loops.iter().filter(|l| l.holding.contains(&state.pins)).collect();
        let chosen = holding
            .iter()
            .find(|l| output_source.as_ref().is_some_and(|o| l.nodes.contains(o)))
            .or(holding.first());

        // A glitch is judged on the output alone, so its row watches the output, which may
        // follow no holding loop.
        let (watch, partner) = match (kind, chosen) {
            (Kind::Glitch, _) => (found.data_output.clone(), found.data_output.clone()),
            (_, Some(l)) => (l.nodes[0].clone(), l.nodes[1 % l.nodes.len()].clone()),
            (_, None) => fail!(
                "{}: {net} upset the output under {} where no discovered loop holds",
                found.cell,
                super::table::pins_text(&state.pins)
            ),
        };
        out.insert(Target {
            kind,
            net: net.clone(),
            level: (state.levels[net] > half) as u8,
            pins: state.pins.clone(),
            holds,
            watch,
            partner,
            output: (state.levels[&found.data_output] > half) as u8,
            write: None,
        });
    }
    Ok(out.into_iter().collect())
}

/// Nets of the cell that are not ports.
pub fn internal_nets(found: &Discovery) -> Vec<String> {
    found.nets.iter().filter(|n| !found.ports.contains(n)).cloned().collect()
}

fn input_vectors(inputs: &[String]) -> Vec<BTreeMap<String, u8>> {
    let k = inputs.len();
    (0..(1usize << k))
        .map(|code| inputs.iter().enumerate().map(|(i, p)| (p.clone(), (code >> (k - 1 - i) & 1) as u8)).collect())
        .collect()
}

fn levels_of(fields: &BTreeMap<&str, &str>, found: &Discovery, line: &str) -> Result<BTreeMap<String, f64>> {
    let mut levels = BTreeMap::new();
    for net in Scan::recorded(found) {
        let Some(text) = fields.get(net.as_str()) else { fail!("net {net} is missing from: {line}") };
        let Ok(v) = text.parse::<f64>() else { fail!("level {net}={text} is not a number in: {line}") };
        levels.insert(net, v);
    }
    Ok(levels)
}

fn record_fields(line: &str) -> Result<BTreeMap<&str, &str>> {
    let mut map = BTreeMap::new();
    for token in line.split_whitespace().skip(2) {
        let Some((k, v)) = token.split_once('=') else { fail!("field '{token}' is not name=value in: {line}") };
        map.insert(k, v);
    }
    Ok(map)
}

fn ended(out: &str) -> Result<()> {
    if out.lines().any(|l| l.trim() == "nipcharge end") {
        Ok(())
    } else {
        fail!("the deck ended before its last record")
    }
}

/// Levels printed by one state deck whose first pair has index `first`.
pub fn parse_states(out: &str, found: &Discovery, first: usize) -> Result<Vec<BTreeMap<String, f64>>> {
    ended(out)?;
    let mut states = Vec::new();
    for line in out.lines().map(str::trim).filter(|l| l.starts_with("nipcharge state ")) {
        let f = record_fields(line)?;
        let pair: usize = f.get("pair").and_then(|p| p.parse().ok()).ok_or_else(|| crate::Error(format!("no pair in: {line}")))?;
        if pair != first + states.len() {
            fail!("pair {pair} printed out of order");
        }
        states.push(levels_of(&f, found, line)?);
    }
    Ok(states)
}

pub fn parse_strikes(out: &str, found: &Discovery) -> Result<Vec<Strike>> {
    ended(out)?;
    let mut strikes = Vec::new();
    for line in out.lines().map(str::trim).filter(|l| l.starts_with("nipcharge strike ")) {
        let f = record_fields(line)?;
        let Some(net) = f.get("net") else { fail!("no net in: {line}") };
        let delivered: f64 = f
            .get("delivered")
            .and_then(|d| d.parse().ok())
            .ok_or_else(|| crate::Error(format!("no delivered charge in: {line}")))?;
        let output = |name: &str| -> Result<f64> {
            f.get(name).and_then(|v| v.parse().ok()).ok_or_else(|| crate::Error(format!("no {name} in: {line}")))
        };
        strikes.push(Strike {
            net: net.to_string(),
            delivered: delivered * 1e15,
            levels: levels_of(&f, found, line)?,
            output_low: output("output_low")?,
            output_high: output("output_high")?,
        });
    }
    Ok(strikes)
}

/// Channel groups: the nets that conducting transistors join to `net` at the given levels,
/// without passing through a rail, and whether the group reaches a rail.
fn channel_group(
    cell: &Subckt,
    found: &Discovery,
    levels: &BTreeMap<String, f64>,
    half: f64,
    net: &str,
) -> Result<(BTreeSet<String>, bool)> {
    let rail = |n: &str| n == found.vdd || n == found.vss;
    let gate_high = |gate: &str| -> Result<bool> {
        if gate == found.vdd {
            Ok(true)
        } else if gate == found.vss {
            Ok(false)
        } else {
            match levels.get(gate) {
                Some(&v) => Ok(v > half),
                None => fail!("gate net {gate} has no recorded level"),
            }
        }
    };
    let mut group = BTreeSet::from([net.to_string()]);
    let mut reaches_rail = false;
    let mut stack = vec![net.to_string()];
    while let Some(n) = stack.pop() {
        for t in &cell.devices {
            let other = if t.drain == n {
                &t.source
            } else if t.source == n {
                &t.drain
            } else {
                continue;
            };
            if gate_high(&t.gate)? != (t.channel == Channel::N) {
                continue;
            }
            if rail(other) {
                reaches_rail = true;
            } else if group.insert(other.clone()) {
                stack.push(other.clone());
            }
        }
    }
    Ok((group, reaches_rail))
}

/// Classifies the strikes of every state. Pure, so that the rules have their own tests.
pub fn classify(cell: &Subckt, found: &Discovery, vdd: f64, states: &[State], strikes: &[Vec<Strike>]) -> Result<Findings> {
    let half = vdd / 2.0;
    let mut f = Findings { states: states.to_vec(), ..Default::default() };
    let storage: BTreeMap<&str, usize> = found.storage.iter().map(|s| (s.node.as_str(), s.loop_index)).collect();
    let mut marked_nets = BTreeSet::new();

    // A clock gate's output that crosses mid-rail at any instant clocks every register behind
    // it, so such a strike gives a glitch row beside any mark or upset.
    let gate = found.function.kind == crate::discover::function::Kind::ClockGate;
    for (i, (state, list)) in states.iter().zip(strikes).enumerate() {
        for s in list {
            f.strikes += 1;
            let before = state.levels[&s.net] > half;
            let after = s.levels[&s.net] > half;
            let out_before = state.levels.get(&found.data_output).map(|&v| v > half);
            let crossed = match out_before {
                Some(true) => s.output_low < half,
                Some(false) => s.output_high > half,
                None => false,
            };
            if crossed && gate {
                f.glitches.push((s.net.clone(), i));
            }
            if before == after {
                let out_after = s.levels.get(&found.data_output).map(|&v| v > half);
                if out_before != out_after {
                    f.upsets.push((s.net.clone(), i));
                }
                continue;
            }
            f.marked.push((s.net.clone(), i));
            marked_nets.insert(s.net.clone());
            let (group, reaches_rail) = channel_group(cell, found, &state.levels, half, &s.net)?;
            let listed = group.iter().any(|n| {
                storage
                    .get(n.as_str())
                    .is_some_and(|&k| found.loops[k].holding.contains(&state.pins))
            });
            if listed {
                continue;
            }
            if reaches_rail {
                f.unlisted.insert(s.net.clone());
            } else {
                f.floating.push((s.net.clone(), i));
            }
        }
    }
    for s in &found.storage {
        if !marked_nets.contains(&s.node) {
            f.unmarked.insert(s.node.clone());
        }
    }
    Ok(f)
}

/// Cells named by the subcircuits of a netlist file and the files that it includes.
pub fn netlist_cells(path: &Path) -> Result<Vec<Subckt>> {
    let text = std::fs::read_to_string(path).map_err(|e| crate::Error(format!("{}: {e}", path.display())))?;
    let mut cells = crate::netlist::spice::parse_library(&strip_includes(&text), &path.display().to_string())?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 2 && words[0].eq_ignore_ascii_case(".include") {
            let name = words[1].trim_matches(|c| c == '"' || c == '\'');
            let mut included = PathBuf::from(name);
            if included.is_relative() {
                included = path.parent().unwrap_or(Path::new(".")).join(included);
            }
            cells.extend(netlist_cells(&included)?);
        }
    }
    Ok(cells)
}

fn strip_includes(text: &str) -> String {
    text.lines()
        .map(|l| if l.trim_start().to_lowercase().starts_with(".include") { "" } else { l })
        .collect::<Vec<_>>()
        .join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::discover::discover;
    use crate::netlist::spice::read_cell;

    fn latch() -> (Subckt, Discovery) {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(Path::new(&root), "ihp-sg13g2").unwrap();
        let cell = read_cell(&kit.stdcell_spice(), "sg13g2_dlhrq_1").unwrap();
        let found = discover(&cell).unwrap();
        (cell, found)
    }

    /// The latch closed with qint high, levels labelled by reading the netlist: net89 follows
    /// qint through XN5, net92 sits at VDD through XP5, net60 floats between XP4 and XP3.
    fn closed_high() -> State {
        let pins: BTreeMap<String, u8> = [("D", 0), ("GATE", 0), ("RESET_B", 1)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        let levels: BTreeMap<String, f64> = [
            ("Q", 1.2),
            ("qint", 1.2),
            ("qint_b", 0.0),
            ("GATE_B", 1.2),
            ("GATE_BB", 0.0),
            ("Db", 1.2),
            ("net116", 0.0),
            ("net89", 1.2),
            ("net92", 1.2),
            ("net60", 0.7),
            ("net61", 0.0),
            ("D", 0.0),
            ("GATE", 0.0),
            ("RESET_B", 1.2),
        ]
        .iter()
        .map(|(k, v)| (k.to_string(), *v))
        .collect();
        State { before: pins.clone(), pins, levels }
    }

    fn struck(state: &State, net: &str, changes: &[(&str, f64)]) -> Strike {
        let mut levels = state.levels.clone();
        for (n, v) in changes {
            levels.insert(n.to_string(), *v);
        }
        // Q, the data output, moves straight from its level to the one at the end of the window
        let (start, end) = (state.levels["Q"], levels["Q"]);
        Strike { net: net.to_string(), delivered: 800.0, levels, output_low: start.min(end), output_high: start.max(end) }
    }

    fn flipped(state: &State, net: &str) -> Strike {
        struck(state, net, &[(net, 1.2 - state.levels[net]), ("qint", 0.0), ("qint_b", 1.2), ("Q", 0.0)])
    }

    fn clock_gate() -> (Subckt, Discovery) {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(Path::new(&root), "ihp-sg13g2").unwrap();
        let cell = read_cell(&kit.stdcell_spice(), "sg13g2_slgcp_1").unwrap();
        let found = discover(&cell).unwrap();
        (cell, found)
    }

    /// CLK high with int_GATE at 1, so GCLK is high; net5 and net2 sit low, as the scan of
    /// `make qcrit` printed them.
    fn gate_passing_clock() -> State {
        let pins: BTreeMap<String, u8> = [("CLK", 1), ("GATE", 0), ("SCE", 0)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        let levels = [("GCLK", 1.2), ("net5", 0.0), ("net2", 0.0)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        State { before: pins.clone(), pins, levels }
    }

    /// A strike after which every net is back, while GCLK dipped to `low` on the way.
    fn dip(state: &State, net: &str, low: f64) -> Strike {
        Strike { net: net.to_string(), delivered: 800.0, levels: state.levels.clone(), output_low: low, output_high: 1.2 }
    }

    #[test]
    fn clock_gate_output_across_mid_rail_for_a_moment_is_a_glitch() {
        let (cell, found) = clock_gate();
        let s = gate_passing_clock();
        let deep = dip(&s, "net5", 0.3);
        let shallow = dip(&s, "net2", 0.7);
        for strikes in [vec![deep.clone(), shallow.clone()], vec![shallow, deep]] {
            let f = classify(&cell, &found, 1.2, &[s.clone()], &[strikes]).unwrap();
            assert_eq!(f.glitches, vec![("net5".to_string(), 0)]);
            assert!(f.upsets.is_empty() && f.marked.is_empty());
        }
    }

    #[test]
    fn clock_gate_node_that_flips_gives_a_glitch_row_too() {
        // CLK high with int_GATE low, every net as the scan of make qcrit-all printed it
        let (cell, found) = clock_gate();
        let pins: BTreeMap<String, u8> = [("CLK", 1), ("GATE", 0), ("SCE", 0)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        let levels: BTreeMap<String, f64> = [
            ("GCLK", 0.0),
            ("net5", 1.2),
            ("net1", 1.2),
            ("CLKbb", 1.2),
            ("net6", 1.2),
            ("CLKb", 0.0),
            ("int_GATE", 0.0),
            ("net3", 1.2),
            ("net4", 1.2),
            ("net2", 0.0),
            ("net7", 0.83),
            ("CLK", 1.2),
            ("GATE", 0.0),
            ("SCE", 0.0),
        ]
        .iter()
        .map(|(k, v)| (k.to_string(), *v))
        .collect();
        let s = State { before: pins.clone(), pins, levels };
        let mut after = s.levels.clone();
        after.extend([("int_GATE", 1.2), ("net6", 0.0), ("net5", 0.0), ("GCLK", 1.2)].map(|(k, v)| (k.to_string(), v)));
        let flipped = Strike { net: "int_GATE".into(), delivered: 800.0, levels: after, output_low: 0.0, output_high: 1.2 };
        let f = classify(&cell, &found, 1.2, &[s], &[vec![flipped]]).unwrap();
        assert_eq!(f.marked, vec![("int_GATE".to_string(), 0)]);
        assert_eq!(f.glitches, vec![("int_GATE".to_string(), 0)]);
        assert!(f.unlisted.is_empty());
    }

    #[test]
    fn glitch_just_past_and_just_short_of_mid_rail() {
        let (cell, found) = clock_gate();
        let s = gate_passing_clock();
        let f = classify(&cell, &found, 1.2, &[s.clone()], &[vec![dip(&s, "net5", 0.5999)]]).unwrap();
        assert_eq!(f.glitches.len(), 1);
        let f = classify(&cell, &found, 1.2, &[s.clone()], &[vec![dip(&s, "net5", 0.6001)]]).unwrap();
        assert!(f.glitches.is_empty());
    }

    #[test]
    fn latch_output_dip_is_no_glitch() {
        let (cell, found) = latch();
        let s = closed_high();
        let dipped = Strike { output_low: 0.3, ..struck(&s, "GATE_B", &[]) };
        let f = classify(&cell, &found, 1.2, &[s.clone()], &[vec![dipped]]).unwrap();
        assert!(f.glitches.is_empty() && f.upsets.is_empty());
    }

    #[test]
    fn glitch_rows_watch_the_output_in_any_state() {
        let (cell, found) = clock_gate();
        let mut s = gate_passing_clock();
        // CLK low opens the loop of int_GATE, so no loop holds
        s.pins.insert("CLK".into(), 0);
        s.levels.insert("GCLK".into(), 0.0);
        for node in &found.storage {
            s.levels.insert(node.node.clone(), 0.0);
        }
        let raised = Strike { output_high: 0.9, ..dip(&s, "net5", 0.0) };
        let f = classify(&cell, &found, 1.2, &[s.clone()], &[vec![raised]]).unwrap();
        let targets = scan_targets(&found, &f, 1.2).unwrap();
        assert_eq!(targets.len(), 1);
        let t = &targets[0];
        assert_eq!((t.kind, t.watch.as_str(), t.output, t.watch_level()), (Kind::Glitch, "GCLK", 0, 0));
    }

    #[test]
    fn discovered_node_and_its_stack_are_listed() {
        let (cell, found) = latch();
        let s = closed_high();
        let strikes = vec![flipped(&s, "qint"), flipped(&s, "net89"), flipped(&s, "qint_b")];
        let f = classify(&cell, &found, 1.2, &[s], &[strikes]).unwrap();
        assert_eq!(f.marked.len(), 3);
        assert!(f.unlisted.is_empty() && f.unmarked.is_empty() && f.floating.is_empty());
    }

    #[test]
    fn node_that_discovery_left_out_is_unlisted() {
        let (cell, mut found) = latch();
        found.storage.retain(|n| n.node != "qint" && n.node != "qint_b");
        let s = closed_high();
        let f = classify(&cell, &found, 1.2, &[s.clone()], &[vec![flipped(&s, "qint")]]).unwrap();
        assert_eq!(f.unlisted, BTreeSet::from(["qint".to_string()]));
    }

    #[test]
    fn marked_node_outside_its_holding_state_is_unlisted() {
        let (cell, found) = latch();
        let mut s = closed_high();
        // GATE high opens the loop, so a mark there is not the loop holding
        s.pins.insert("GATE".into(), 1);
        let f = classify(&cell, &found, 1.2, &[s.clone()], &[vec![flipped(&s, "qint")]]).unwrap();
        assert!(f.unlisted.contains("qint"));
    }

    #[test]
    fn floating_stack_node_is_not_storage() {
        let (cell, found) = latch();
        let s = closed_high();
        let f = classify(&cell, &found, 1.2, &[s.clone()], &[vec![struck(&s, "net60", &[("net60", 0.1)])]]).unwrap();
        assert_eq!(f.floating, vec![("net60".to_string(), 0)]);
        assert!(f.unlisted.is_empty());
    }

    #[test]
    fn unmarked_node_and_upset_are_counted() {
        let (cell, found) = latch();
        let s = closed_high();
        let upset = struck(&s, "GATE_B", &[("qint", 0.0), ("qint_b", 1.2), ("Q", 0.0)]);
        let f = classify(&cell, &found, 1.2, &[s.clone()], &[vec![upset, flipped(&s, "qint")]]).unwrap();
        assert_eq!(f.upsets, vec![("GATE_B".to_string(), 0)]);
        assert_eq!(f.unmarked, BTreeSet::from(["qint_b".to_string()]));
    }

    #[test]
    fn just_past_mid_rail_marks_and_just_short_does_not() {
        let (cell, found) = latch();
        let s = closed_high();
        let past = struck(&s, "qint_b", &[("qint_b", 0.6001)]);
        let short = struck(&s, "qint_b", &[("qint_b", 0.5999)]);
        let f = classify(&cell, &found, 1.2, &[s.clone(), s.clone()], &[vec![past], vec![short]]).unwrap();
        assert_eq!(f.marked, vec![("qint_b".to_string(), 0)]);
    }

    #[test]
    fn missing_gate_level_fails() {
        let (cell, found) = latch();
        let mut s = closed_high();
        let strike = flipped(&s, "net89");
        s.levels.remove("GATE_B");
        assert!(classify(&cell, &found, 1.2, &[s], &[vec![strike]]).is_err());
    }

    #[test]
    fn upset_row_watches_the_holding_loop() {
        let (cell, found) = latch();
        let s = closed_high();
        let upset = struck(&s, "GATE_B", &[("qint", 0.0), ("qint_b", 1.2), ("Q", 0.0)]);
        let f = classify(&cell, &found, 1.2, &[s.clone(), s.clone()], &[vec![upset.clone()], vec![upset]]).unwrap();
        let targets = scan_targets(&found, &f, 1.2).unwrap();
        assert_eq!(targets.len(), 1, "the same net, level, pins and holds make one row");
        let t = &targets[0];
        assert_eq!((t.kind, t.net.as_str(), t.level, t.output), (Kind::Upset, "GATE_B", 1, 1));
        assert_eq!(t.watch_level(), t.holds[&t.watch]);
        assert_eq!(t.holds, BTreeMap::from([("qint".to_string(), 1), ("qint_b".to_string(), 0)]));
    }

    #[test]
    fn upset_where_no_loop_holds_fails() {
        let (cell, found) = latch();
        let mut s = closed_high();
        s.pins.insert("GATE".into(), 1);
        let upset = struck(&s, "GATE_B", &[("Q", 0.0)]);
        let f = classify(&cell, &found, 1.2, &[s], &[vec![upset]]).unwrap();
        assert!(scan_targets(&found, &f, 1.2).unwrap_err().0.contains("no discovered loop holds"));
    }

    #[test]
    fn garbled_records_fail() {
        let (_, found) = latch();
        assert!(parse_strikes("nipcharge strike net=qint delivered=8e-13 qint=1.2\nnipcharge end\n", &found).is_err());
        assert!(parse_states("nipcharge state pair=1 Q=1\nnipcharge end\n", &found, 0).is_err());
        assert!(parse_states("nipcharge state pair=64 Q=1\nnipcharge end\n", &found, 65).is_err());
        assert!(parse_states("", &found, 0).is_err());
        let levels: String = closed_high().levels.iter().map(|(n, v)| format!(" {n}={v}")).collect();
        let line = format!("nipcharge strike net=qint delivered=8e-13{levels}");
        assert!(parse_strikes(&format!("{line} output_low=0 output_high=1.2\nnipcharge end\n"), &found).is_ok());
        let missing = parse_strikes(&format!("{line} output_high=1.2\nnipcharge end\n"), &found).unwrap_err();
        assert!(missing.0.contains("no output_low"), "{missing}");
        assert!(parse_strikes(&format!("{line} output_low=low output_high=1.2\nnipcharge end\n"), &found).is_err());
        let strikes = vec![Strike { net: "qint".into(), delivered: 808.1, levels: BTreeMap::new(), output_low: 0.0, output_high: 0.0 }];
        assert!(check_strikes(&strikes, 1, 800.0).is_err());
        let strikes = vec![Strike { net: "qint".into(), delivered: 807.9, levels: BTreeMap::new(), output_low: 0.0, output_high: 0.0 }];
        assert!(check_strikes(&strikes, 1, 800.0).is_ok());
        assert!(check_strikes(&strikes, 2, 800.0).is_err());
    }
}
