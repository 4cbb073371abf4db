//! The cell's function as Liberty states it, from switch-level runs of the discovered loops. A
//! functional clock edge gives the next state, asserted set and reset give clear and preset,
//! and the pin levels that change the captured value give the `when` of each constraint.

use std::collections::{BTreeMap, BTreeSet};

use serde::{Deserialize, Serialize};

use super::eval::{settle, vectors, Level};
use super::paths::Circuit;
use super::{LoopModel, Role, Status};
use crate::liberty::expr::{self, sum_of_products};
use crate::{fail, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    Ff,
    Latch,
    ClockGate,
    /// A loop that no pin opens: storage with no clock pin.
    Storage,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Function {
    pub kind: Kind,
    pub outputs: Vec<OutputFunction>,
    pub group: Option<Group>,
    pub statetable: Option<Statetable>,
    /// `clock_gating_integrated_cell` of a clock gate.
    pub clock_gating: Option<String>,
    /// The storage node that a clock gate's statetable and state function name.
    pub internal_node: Option<String>,
    pub attributes: Vec<PinAttribute>,
    pub arcs: Vec<Arc>,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct OutputFunction {
    pub pin: String,
    /// `function`, or `state_function` for a clock gate's output.
    pub attribute: String,
    pub value: String,
}

/// An `ff` or `latch` group.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Group {
    pub kind: String,
    pub variables: [String; 2],
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

impl Group {
    /// The group's attributes by their Liberty names, in the order the kit writes them.
    pub fn fields(&self) -> [(&'static str, Option<&String>); 8] {
        [
            ("clocked_on", self.clocked_on.as_ref()),
            ("next_state", self.next_state.as_ref()),
            ("enable", self.enable.as_ref()),
            ("data_in", self.data_in.as_ref()),
            ("clear", self.clear.as_ref()),
            ("preset", self.preset.as_ref()),
            ("clear_preset_var1", self.clear_preset_var1.as_ref()),
            ("clear_preset_var2", self.clear_preset_var2.as_ref()),
        ]
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Statetable {
    pub inputs: Vec<String>,
    pub internal: String,
    /// Rows as Liberty writes them, `L H L : - : H`.
    pub rows: Vec<String>,
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct PinAttribute {
    pub pin: String,
    pub name: String,
    pub value: String,
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Arc {
    /// The pin that owns the timing group: an output for a delay arc, the constrained input
    /// for a constraint.
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
}

pub(super) struct Context<'a> {
    pub c: &'a Circuit,
    pub loops: &'a [LoopModel],
    pub status: &'a [Vec<Status>],
    pub asynchronous: &'a [(usize, bool)],
    pub clocks: &'a [Vec<usize>],
    /// Inputs in the loops' fan-in that are neither clock nor set or reset.
    pub data_pins: &'a [usize],
    pub data_output: usize,
    /// The storage node nearest the data output.
    pub output_node: usize,
}

/// What the function derivation tells discovery about the pins.
pub(super) struct Derived {
    pub function: Function,
    pub roles: BTreeMap<usize, Role>,
}

impl Context<'_> {
    fn name(&self, net: usize) -> String {
        self.c.name(net).to_string()
    }

    fn unknown(&self) -> Vec<Level> {
        vec![None; self.c.names.len()]
    }

    /// Pin levels with set and reset at rest, the clock at `clock` and the data pins from `data`.
    fn vector(&self, clock: Option<(usize, bool)>, data: &[bool]) -> BTreeMap<usize, bool> {
        let mut v: BTreeMap<usize, bool> = self.c.inputs.iter().map(|&p| (p, false)).collect();
        for &(p, level) in self.asynchronous {
            v.insert(p, !level);
        }
        if let Some((p, level)) = clock {
            v.insert(p, level);
        }
        for (&p, &level) in self.data_pins.iter().zip(data) {
            v.insert(p, level);
        }
        v
    }

    fn known(&self, levels: &[Level], net: usize, during: &str) -> Result<bool> {
        match levels[net] {
            Some(level) => Ok(level),
            None => fail!("{}: {} is unknown {during}", self.c.cell, self.c.name(net)),
        }
    }

    fn loop_of(&self, net: usize) -> usize {
        self.loops.iter().position(|l| l.nodes.contains(&net)).unwrap()
    }

    /// The level of `clock` at which loop `k` never holds, with set and reset at rest.
    fn open_level(&self, k: usize, clock: usize) -> Result<bool> {
        let all = vectors(&self.c.inputs);
        let rest = |v: &BTreeMap<usize, bool>| self.asynchronous.iter().all(|&(p, level)| v[&p] != level);
        let mut open = Vec::new();
        for level in [false, true] {
            let holds = (0..all.len()).any(|i| all[i][&clock] == level && rest(&all[i]) && self.status[k][i] == Status::Hold);
            if !holds {
                open.push(level);
            }
        }
        match open.as_slice() {
            [level] => Ok(*level),
            _ => fail!(
                "{}: {} does not open the loop through {} at one level",
                self.c.cell,
                self.c.name(clock),
                self.c.name(self.loops[k].nodes[0])
            ),
        }
    }
}

fn letter(level: bool) -> &'static str {
    if level { "H" } else { "L" }
}

fn literal(name: &str, level: bool) -> String {
    if level { name.to_string() } else { format!("!{name}") }
}

fn edge(level: bool) -> &'static str {
    if level { "rising" } else { "falling" }
}

/// Unateness of `f` in variable `i` over all assignments of the others; None when it does
/// not depend on it.
fn sense(count: usize, i: usize, f: &dyn Fn(&[bool]) -> bool) -> Option<&'static str> {
    let mut rises = false;
    let mut falls = false;
    for code in 0..(1usize << count) {
        let mut x = bits(count, code);
        if x[i] {
            continue;
        }
        let low = f(&x);
        x[i] = true;
        let high = f(&x);
        rises |= !low && high;
        falls |= low && !high;
    }
    match (rises, falls) {
        (false, false) => None,
        (true, false) => Some("positive_unate"),
        (false, true) => Some("negative_unate"),
        (true, true) => Some("non_unate"),
    }
}

/// The `count` bits of `code`, the first variable being the most significant.
fn bits(count: usize, code: usize) -> Vec<bool> {
    (0..count).map(|j| code >> (count - 1 - j) & 1 == 1).collect()
}

pub(super) fn derive(x: &Context) -> Result<Derived> {
    let c = x.c;
    let cell = &c.cell;
    let clock_pins: BTreeSet<usize> = x.clocks.iter().flatten().copied().collect();
    if clock_pins.len() > 1 {
        let names: Vec<&str> = clock_pins.iter().map(|&p| c.name(p)).collect();
        fail!("{cell}: pins {} all open loops; one clock pin is supported", names.join(" "));
    }
    let clock = clock_pins.iter().next().copied();
    let output_loop = x.loop_of(x.output_node);
    let n = x.data_pins.len();
    if n > expr::MAX_WRITTEN {
        fail!("{cell}: {n} data pins are more than the {} that a written function may take", expr::MAX_WRITTEN);
    }
    let data_names: Vec<String> = x.data_pins.iter().map(|&p| x.name(p)).collect();

    // kind, from the levels at which the clock opens each loop
    let mut kind = Kind::Storage;
    let mut open = false;
    if let Some(ck) = clock {
        let mut levels = BTreeSet::new();
        for k in 0..x.loops.len() {
            if x.clocks[k].contains(&ck) {
                levels.insert(x.open_level(k, ck)?);
            }
        }
        open = x.open_level(output_loop, ck)?;
        kind = if levels.len() == 2 { Kind::Ff } else { Kind::Latch };
        if kind == Kind::Latch {
            let mut seen = BTreeSet::new();
            for code in 0..(1usize << n) {
                let out = settle(c, &x.vector(Some((ck, open)), &bits(n, code)), &x.unknown())?;
                seen.insert(out[x.data_output]);
            }
            if seen.len() == 1 && !seen.contains(&None) {
                kind = Kind::ClockGate;
            }
        }
    }

    // captured value for every data vector
    let mut capture = Vec::new();
    if let Some(ck) = clock {
        for code in 0..(1usize << n) {
            let data = bits(n, code);
            let value = match kind {
                Kind::Ff => {
                    let before = settle(c, &x.vector(Some((ck, !open)), &data), &x.unknown())?;
                    let mut seed = x.unknown();
                    for l in x.loops {
                        for &m in &l.nodes {
                            seed[m] = before[m];
                        }
                    }
                    let after = settle(c, &x.vector(Some((ck, open)), &data), &seed)?;
                    x.known(&after, x.data_output, "after a clock edge")?
                }
                Kind::Latch => {
                    let out = settle(c, &x.vector(Some((ck, open)), &data), &x.unknown())?;
                    x.known(&out, x.data_output, "with the latch open")?
                }
                _ => {
                    let out = settle(c, &x.vector(Some((ck, open)), &data), &x.unknown())?;
                    x.known(&out, x.output_node, "with the latch open")?
                }
            };
            capture.push(value);
        }
    }
    let captured = |d: &[bool]| -> bool {
        let code = d.iter().fold(0usize, |acc, &b| (acc << 1) | b as usize);
        capture[code]
    };
    let depends: Vec<usize> = if clock.is_some() { (0..n).filter(|&i| sense(n, i, &captured).is_some()).collect() } else { Vec::new() };

    // roles of the data pins, a scan select picking one pin at each of its levels
    let mut roles = BTreeMap::new();
    for i in 0..n {
        roles.insert(x.data_pins[i], if depends.contains(&i) { Role::Data } else { Role::Other });
    }
    if kind == Kind::Ff || kind == Kind::Latch {
        for &s in &depends {
            let mut picks = Vec::new();
            for level in [false, true] {
                let restricted = |d: &[bool]| {
                    let mut full = d.to_vec();
                    full[s] = level;
                    captured(&full)
                };
                let chosen: Vec<usize> = (0..n).filter(|&i| i != s && sense(n, i, &restricted).is_some()).collect();
                let plain = chosen.len() == 1
                    && matches!(sense(n, chosen[0], &restricted), Some("positive_unate") | Some("negative_unate"));
                if plain {
                    picks.push(chosen[0]);
                }
            }
            if let [data, scan] = picks.as_slice() {
                if data != scan {
                    roles.insert(x.data_pins[s], Role::ScanSelect);
                    roles.insert(x.data_pins[*scan], Role::ScanData);
                    roles.insert(x.data_pins[*data], Role::Data);
                    break;
                }
            }
        }
    }

    // values forced by set and reset, the others at rest
    let forced = |pins: &[(usize, bool)], net: usize| -> Result<Option<bool>> {
        let mut seen = BTreeSet::new();
        for v in vectors(&c.inputs) {
            let active = |p: usize| x.asynchronous.iter().any(|&(q, l)| q == p && v[&q] == l);
            let wanted = x.asynchronous.iter().all(|&(q, l)| (v[&q] == l) == pins.iter().any(|&(r, _)| r == q));
            if !wanted || pins.iter().any(|&(p, _)| !active(p)) {
                continue;
            }
            seen.insert(settle(c, &v, &x.unknown())?[net]);
        }
        Ok(match seen.iter().collect::<Vec<_>>().as_slice() {
            [Some(level)] => Some(*level),
            _ => None,
        })
    };

    // output functions
    let mut outputs = Vec::new();
    let mut gated: BTreeMap<usize, [bool; 4]> = BTreeMap::new();
    let mut inverted_output = None;
    match kind {
        Kind::Ff | Kind::Latch => {
            let ck = clock.unwrap();
            for &o in &c.outputs {
                let mut relation = BTreeSet::new();
                for level in [false, true] {
                    for first in [false, true] {
                        let out = settle(c, &x.vector(Some((ck, !open)), &vec![level; n]), &x.loops[output_loop].seed(c, first))?;
                        relation.insert(out[o].zip(out[x.data_output]).map(|(a, b)| a == b));
                    }
                }
                let value = match relation.iter().collect::<Vec<_>>().as_slice() {
                    [Some(true)] => "IQ",
                    [Some(false)] => {
                        inverted_output = Some(o);
                        "IQN"
                    }
                    _ => fail!("{cell}: output {} follows the stored state neither directly nor inverted", c.name(o)),
                };
                outputs.push(OutputFunction { pin: x.name(o), attribute: "function".into(), value: value.into() });
            }
        }
        Kind::ClockGate => {
            let ck = clock.unwrap();
            let k = output_loop;
            let index = x.loops[k].nodes.iter().position(|&m| m == x.output_node).unwrap();
            for &o in &c.outputs {
                let mut table = [false; 4];
                for (code, entry) in table.iter_mut().enumerate() {
                    let (clock_level, stored) = (code >> 1 & 1 == 1, code & 1 == 1);
                    let seed = if clock_level == open {
                        x.unknown()
                    } else {
                        x.loops[k].seed(c, stored ^ x.loops[k].phase[index])
                    };
                    let out = settle(c, &x.vector(Some((ck, clock_level)), &vec![false; n]), &seed)?;
                    *entry = x.known(&out, o, "in the clock gate's state function")?;
                }
                let value = sum_of_products(&[x.name(ck), x.name(x.output_node)], |v: &[bool]| table[(v[0] as usize) << 1 | v[1] as usize]);
                gated.insert(o, table);
                outputs.push(OutputFunction { pin: x.name(o), attribute: "state_function".into(), value });
            }
        }
        Kind::Storage => {}
    }

    // ff or latch group
    let mut clears = Vec::new();
    let mut presets = Vec::new();
    for &(p, level) in x.asynchronous {
        match forced(&[(p, level)], x.data_output)? {
            Some(true) => presets.push((p, !level)),
            Some(false) => clears.push((p, !level)),
            None => fail!("{cell}: {} does not force {} to one level", c.name(p), c.name(x.data_output)),
        }
    }
    let active = |found: &[(usize, bool)]| -> Vec<String> { found.iter().map(|&(p, rest)| literal(c.name(p), !rest)).collect() };
    let mut group = None;
    if kind == Kind::Ff || kind == Kind::Latch {
        let next_state = sum_of_products(&data_names, captured);
        let ck = c.name(clock.unwrap());
        let (var1, var2) = if !clears.is_empty() && !presets.is_empty() {
            let both: Vec<(usize, bool)> = x.asynchronous.to_vec();
            let q = forced(&both, x.data_output)?;
            let qn = match inverted_output {
                Some(o) => forced(&both, o)?,
                None => q.map(|v| !v),
            };
            (Some(q.map_or("X", letter).to_string()), Some(qn.map_or("X", letter).to_string()))
        } else {
            (None, None)
        };
        let clear = (!clears.is_empty()).then(|| active(&clears).join("+"));
        let preset = (!presets.is_empty()).then(|| active(&presets).join("+"));
        group = Some(match kind {
            Kind::Ff => Group {
                kind: "ff".into(),
                variables: ["IQ".into(), "IQN".into()],
                clocked_on: Some(literal(ck, open)),
                next_state: Some(next_state.clone()),
                enable: None,
                data_in: None,
                clear,
                preset,
                clear_preset_var1: var1,
                clear_preset_var2: var2,
            },
            _ => Group {
                kind: "latch".into(),
                variables: ["IQ".into(), "IQN".into()],
                clocked_on: None,
                next_state: None,
                enable: Some(literal(ck, open)),
                data_in: Some(next_state.clone()),
                clear,
                preset,
                clear_preset_var1: var1,
                clear_preset_var2: var2,
            },
        });
    }

    // clock gate: statetable, kind and its pins
    let mut statetable = None;
    let mut clock_gating = None;
    let mut internal_node = None;
    let mut attributes = Vec::new();
    if let Some(ck) = clock {
        attributes.push(PinAttribute { pin: x.name(ck), name: "clock".into(), value: "true".into() });
    }
    if kind == Kind::Ff {
        for i in 0..n {
            let value = match roles[&x.data_pins[i]] {
                Role::Data => "data",
                Role::ScanData => "scan_in",
                Role::ScanSelect => "scan_enable",
                _ => continue,
            };
            attributes.push(PinAttribute { pin: data_names[i].clone(), name: "nextstate_type".into(), value: value.into() });
        }
    }
    if kind == Kind::ClockGate {
        let ck = clock.unwrap();
        let internal = x.name(x.output_node);
        let mut rows = Vec::new();
        for code in 0..(1usize << n) {
            let d = bits(n, code);
            let mut fields = vec![letter(open)];
            fields.extend(d.iter().map(|&b| letter(b)));
            rows.push(format!("{} : - : {}", fields.join(" "), letter(captured(&d))));
        }
        let mut hold = vec![letter(!open)];
        hold.extend(std::iter::repeat_n("-", n));
        rows.push(format!("{} : - : N", hold.join(" ")));
        let mut inputs = vec![x.name(ck)];
        inputs.extend(data_names.iter().cloned());
        statetable = Some(Statetable { inputs, internal: internal.clone(), rows });

        // the gate's level while the latch is open gives the edge that it passes
        let resting = settle(c, &x.vector(Some((ck, open)), &vec![false; n]), &x.unknown())?[x.data_output];
        let base = match (open, resting) {
            (false, Some(false)) => "latch_posedge",
            (true, Some(true)) => "latch_negedge",
            _ => fail!("{cell}: the clock gate's output rests at neither rail on the clock's level"),
        };
        let enables: Vec<usize> = depends.iter().map(|&i| x.data_pins[i]).collect();
        let (enable, test) = match enables.as_slice() {
            [one] => (*one, None),
            [_, _] => {
                let enable = nearest_output(c, &enables)?;
                (enable, enables.iter().copied().find(|&p| p != enable))
            }
            _ => fail!("{cell}: the clock gate has {} enable pins", enables.len()),
        };
        clock_gating = Some(if test.is_some() { format!("{base}_precontrol") } else { base.to_string() });
        attributes.push(PinAttribute { pin: x.name(ck), name: "clock_gate_clock_pin".into(), value: "true".into() });
        attributes.push(PinAttribute { pin: x.name(enable), name: "clock_gate_enable_pin".into(), value: "true".into() });
        if let Some(t) = test {
            attributes.push(PinAttribute { pin: x.name(t), name: "clock_gate_test_pin".into(), value: "true".into() });
        }
        for &o in &c.outputs {
            attributes.push(PinAttribute { pin: x.name(o), name: "clock_gate_out_pin".into(), value: "true".into() });
        }
        attributes.push(PinAttribute { pin: internal.clone(), name: "direction".into(), value: "internal".into() });
        attributes.push(PinAttribute { pin: internal.clone(), name: "internal_node".into(), value: internal.clone() });
        internal_node = Some(internal);
    }

    // arcs
    let mut arcs = Vec::new();
    let mut arc = |pin: String, related: String, timing_type: String, sense: Option<&str>, when: Option<String>| {
        arcs.push(Arc { pin, related_pin: related, timing_type, timing_sense: sense.map(str::to_string), when });
    };
    if let Some(ck) = clock {
        let ckn = x.name(ck);

        // clock to output
        for &o in &c.outputs {
            match kind {
                Kind::Ff => arc(x.name(o), ckn.clone(), format!("{}_edge", edge(open)), Some("non_unate"), None),
                Kind::Latch => arc(x.name(o), ckn.clone(), format!("{}_edge", edge(open)), Some("non_unate"), None),
                _ => {
                    let table = gated[&o];
                    let s = sense(2, 0, &|v: &[bool]| table[(v[0] as usize) << 1 | v[1] as usize]);
                    arc(x.name(o), ckn.clone(), "combinational".into(), s, None);
                }
            }
        }

        // data through the open latch
        if kind == Kind::Latch {
            for &o in &c.outputs {
                let inverted = inverted_output == Some(o);
                for &i in &depends {
                    let s = sense(n, i, &|d: &[bool]| captured(d) ^ inverted);
                    arc(x.name(o), data_names[i].clone(), "combinational".into(), s, None);
                }
            }
        }

        // setup and hold at the capturing edge: the clocked_on edge of a flip-flop, the
        // closing edge of a latch
        let capture_edge = if kind == Kind::Ff { edge(open) } else { edge(!open) };
        for &i in &depends {
            let difference = |d: &[bool]| {
                let mut low = d.to_vec();
                low[i] = false;
                let mut high = d.to_vec();
                high[i] = true;
                captured(&low) != captured(&high)
            };
            let others: Vec<String> = (0..n).filter(|&j| j != i).map(|j| data_names[j].clone()).collect();
            let reduced = |o: &[bool]| {
                let mut d = Vec::with_capacity(n);
                let mut it = o.iter();
                for j in 0..n {
                    d.push(if j == i { false } else { *it.next().unwrap() });
                }
                difference(&d)
            };
            let condition = sum_of_products(&others, reduced);
            let when = if condition == "1" { None } else { Some(condition) };
            for check in ["setup", "hold"] {
                arc(data_names[i].clone(), ckn.clone(), format!("{check}_{capture_edge}"), None, when.clone());
            }
        }

        // recovery and removal of set and reset
        for &(p, _) in x.asynchronous {
            for check in ["recovery", "removal"] {
                arc(x.name(p), ckn.clone(), format!("{check}_{capture_edge}"), None, None);
            }
        }
        arc(ckn.clone(), ckn.clone(), "min_pulse_width".into(), None, None);
    }

    // clear and preset
    for &(p, level) in x.asynchronous {
        for &o in &c.outputs {
            let Some(value) = forced(&[(p, level)], o)? else {
                fail!("{cell}: {} does not force {} to one level", c.name(p), c.name(o))
            };
            let timing_type = if value { "preset" } else { "clear" };
            let s = if value == level { "positive_unate" } else { "negative_unate" };
            arc(x.name(o), x.name(p), timing_type.into(), Some(s), None);
        }
        arc(x.name(p), x.name(p), "min_pulse_width".into(), None, None);
    }

    // set and reset released into an open loop
    for &(p, level) in x.asynchronous {
        for &o in &c.outputs {
            if let Some(value) = released(x, p, level, o)? {
                let timing_type = if value { "preset" } else { "clear" };
                let s = if value == level { "negative_unate" } else { "positive_unate" };
                arc(x.name(o), x.name(p), timing_type.into(), Some(s), None);
            }
        }
    }
    arcs.sort();
    attributes.sort();

    Ok(Derived {
        function: Function { kind, outputs, group, statetable, clock_gating, internal_node, attributes, arcs },
        roles,
    })
}

/// The level that output `o` leaves its forced level for when `pin` is released from `level`,
/// the other set and reset pins resting, or None when no pin vector moves it. A latch held
/// open with its data at the other level passes that level on at once. A flip-flop does not,
/// because at either clock level one of its loops is closed and keeps the level that the pin
/// forced on it.
///
/// The arc takes no `when`, like the data arc through the open latch, although it needs the
/// loop open and the data at the released level.
fn released(x: &Context, pin: usize, level: bool, o: usize) -> Result<Option<bool>> {
    for v in vectors(&x.c.inputs) {
        if x.asynchronous.iter().any(|&(q, active)| v[&q] == active) {
            continue;
        }
        let mut asserted = v.clone();
        asserted.insert(pin, level);
        let during = settle(x.c, &asserted, &x.unknown())?;
        let after = settle(x.c, &v, &during)?;
        match (during[o], after[o]) {
            (Some(forced), Some(free)) if forced != free => return Ok(Some(free)),
            _ => {}
        }
    }
    Ok(None)
}

/// Of two pins that gate one component, the one whose every transistor touches the
/// component's output. Cells place the later-arriving signal there, which for a clock gate is
/// the functional enable rather than the test pin.
fn nearest_output(c: &Circuit, pins: &[usize]) -> Result<usize> {
    let cell = &c.cell;
    let shared = c.cccs.iter().find(|k| pins.iter().all(|p| k.inputs.contains(p)));
    let Some(ccc) = shared else {
        fail!("{cell}: no component is gated by both enable pins");
    };
    let [output] = ccc.outputs.as_slice() else {
        fail!("{cell}: the component that joins the enable pins has {} outputs", ccc.outputs.len());
    };

    // channel hops from the output within the component
    let mut distance: BTreeMap<usize, usize> = BTreeMap::from([(*output, 0)]);
    let mut frontier = vec![*output];
    while let Some(net) = frontier.pop() {
        for &d in &ccc.devices {
            let ends = c.devices[d].ends;
            for (from, to) in [(ends[0], ends[1]), (ends[1], ends[0])] {
                if from == net && !c.is_rail(to) && !distance.contains_key(&to) {
                    distance.insert(to, distance[&net] + 1);
                    frontier.push(to);
                }
            }
        }
    }
    let mut farthest = Vec::new();
    for &p in pins {
        let far = ccc
            .devices
            .iter()
            .filter(|&&d| c.devices[d].gate == p)
            .map(|&d| c.devices[d].ends.iter().filter_map(|e| distance.get(e)).min().copied().unwrap_or(usize::MAX))
            .max()
            .unwrap_or(usize::MAX);
        farthest.push((far, p));
    }
    farthest.sort();
    if farthest[0].0 == farthest[1].0 {
        fail!("{cell}: the enable pins {} and {} sit equally near the output", c.name(pins[0]), c.name(pins[1]));
    }
    Ok(farthest[0].1)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::discover::discover;
    use crate::netlist::spice::{parse_library, read_cell};

    fn clock_gate(edit: impl Fn(String) -> String) -> Result<Function> {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/discovery/clock_gate.sp");
        let text = edit(std::fs::read_to_string(&path).unwrap());
        let cells = parse_library(&text, "clock_gate.sp")?;
        Ok(discover(&cells[0])?.function)
    }

    fn enable(f: &Function) -> &str {
        &f.attributes.iter().find(|a| a.name == "clock_gate_enable_pin").unwrap().pin
    }

    #[test]
    fn enable_is_the_pin_next_to_the_output() {
        assert_eq!(enable(&clock_gate(|t| t).unwrap()), "GATE");

        // the series pull-up the other way round
        let swapped = clock_gate(|t| {
            t.replace("XP0 net1 SCE VDD", "XP0 net1 GATE VDD").replace("XP1 enable_b GATE net1", "XP1 enable_b SCE net1")
        })
        .unwrap();
        assert_eq!(enable(&swapped), "SCE");
        assert!(swapped.attributes.iter().any(|a| a.pin == "GATE" && a.name == "clock_gate_test_pin"));
    }

    #[test]
    fn enable_pins_equally_near_the_output_fail() {
        // a pull-up stack for each order, so that neither pin is nearer
        let err = clock_gate(|t| {
            t.replace(
                "XP1 enable_b GATE net1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1\n",
                "XP1 enable_b GATE net1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1\n\
                 XP11 enable_b SCE net11 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1\n\
                 XP12 net11 GATE VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1\n",
            )
        })
        .unwrap_err();
        assert!(err.0.contains("sit equally near the output"), "{err}");
    }

    /// A latch whose data is the AND of `count` pins.
    fn wide_latch(count: usize) -> Result<Function> {
        let pins: Vec<String> = (0..count).map(|i| format!("D{i}")).collect();
        let mut text = format!(".subckt wide Q {} G VDD VSS\n", pins.join(" "));
        for (i, pin) in pins.iter().enumerate() {
            let below = if i + 1 == count { "VSS".to_string() } else { format!("stack{i}") };
            let above = if i == 0 { "nand".to_string() } else { format!("stack{}", i - 1) };
            text.push_str(&format!("XN{i} {above} {pin} {below} VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n"));
            text.push_str(&format!("XP{i} nand {pin} VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n"));
        }
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/discovery/clocked_inverter_latch.sp");
        let latch = std::fs::read_to_string(&path).unwrap();
        text.push_str("XN90 and nand VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n");
        text.push_str("XP90 and nand VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n");
        let body: String = latch.lines().filter(|l| l.starts_with('X')).map(|l| l.replace(" D ", " and ") + "\n").collect();
        text.push_str(&body);
        text.push_str(".ends\n");
        Ok(discover(&parse_library(&text, "wide.sp")?[0])?.function)
    }

    #[test]
    fn data_pins_up_to_the_written_limit() {
        let f = wide_latch(expr::MAX_WRITTEN).unwrap();
        assert_eq!(f.kind, Kind::Latch);
        let err = wide_latch(expr::MAX_WRITTEN + 1).unwrap_err();
        assert!(err.0.contains("wide: 9 data pins are more than the 8"), "{err}");
    }

    fn case(name: &str) -> Function {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/discovery/{name}.sp"));
        discover(&read_cell(&path, name).unwrap()).unwrap().function
    }

    /// Timing type and sense of every arc of `pin` from `related`.
    fn arcs_between(f: &Function, pin: &str, related: &str) -> Vec<(String, String)> {
        f.arcs
            .iter()
            .filter(|a| a.pin == pin && a.related_pin == related)
            .map(|a| (a.timing_type.clone(), a.timing_sense.clone().unwrap_or_default()))
            .collect()
    }

    fn pairs(list: &[(&str, &str)]) -> Vec<(String, String)> {
        list.iter().map(|&(t, s)| (t.to_string(), s.to_string())).collect()
    }

    #[test]
    fn set_and_reset_released_into_an_open_latch_move_the_outputs() {
        // Released with G high, RESET_B lets D at 1 through and SET_B lets D at 0 through.
        let f = case("reset_dominant_pair");
        assert_eq!(f.kind, Kind::Latch);
        let positive = [("clear", "positive_unate"), ("preset", "positive_unate")];
        let negative = [("clear", "negative_unate"), ("preset", "negative_unate")];
        assert_eq!(arcs_between(&f, "Q", "RESET_B"), pairs(&positive));
        assert_eq!(arcs_between(&f, "Q", "SET_B"), pairs(&negative));
        assert_eq!(arcs_between(&f, "QN", "RESET_B"), pairs(&negative));
        assert_eq!(arcs_between(&f, "QN", "SET_B"), pairs(&positive));

        // none of the eight with a `when`
        let forced: Vec<&Arc> = f.arcs.iter().filter(|a| a.pin.starts_with('Q') && a.related_pin.ends_with("_B")).collect();
        assert_eq!(forced.len(), 8);
        assert!(forced.iter().all(|a| a.when.is_none()));
    }

    #[test]
    fn reset_released_in_a_flip_flop_leaves_the_output() {
        let f = case("reset_flop");
        assert_eq!(f.kind, Kind::Ff);
        assert_eq!(f.group.as_ref().unwrap().clear.as_deref(), Some("!RESET_B"));
        assert_eq!(arcs_between(&f, "Q", "RESET_B"), pairs(&[("clear", "positive_unate")]));
    }

    #[test]
    fn unateness_in_both_directions() {
        let and = |x: &[bool]| x[0] && x[1];
        let not_first = |x: &[bool]| !x[0];
        let xor = |x: &[bool]| x[0] ^ x[1];
        assert_eq!(sense(2, 0, &and), Some("positive_unate"));
        assert_eq!(sense(2, 0, &not_first), Some("negative_unate"));
        assert_eq!(sense(2, 1, &not_first), None);
        assert_eq!(sense(2, 1, &xor), Some("non_unate"));
    }
}
