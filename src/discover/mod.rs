//! Discovery finds a cell's storage loops, pin roles, output polarity and sensitising states
//! from its transistors alone. It groups the cell into channel-connected components, derives
//! each net's pull-up and pull-down paths, and looks for even-parity cycles in the resulting
//! net graph. A switch-level evaluator on the same paths then tells, for every input vector,
//! which loops hold their value, which pins open or force them, and what each net carries.

pub mod drive;
pub mod eval;
pub mod function;
pub mod paths;

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::netlist::Subckt;
use crate::{fail, Result};
use eval::{settle, vectors, Level};
use paths::Circuit;

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Discovery {
    pub cell: String,
    pub ports: Vec<String>,
    pub vdd: String,
    pub vss: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Every net that a transistor drives, ports included.
    pub nets: Vec<String>,
    pub cccs: Vec<CccReport>,
    pub pins: Vec<PinRole>,
    pub loops: Vec<Loop>,
    pub polarity: Vec<OutputPolarity>,
    /// The non-inverted data output, on which a flip is confirmed.
    pub data_output: String,
    pub storage: Vec<StorageNode>,
    pub function: function::Function,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct CccReport {
    pub nets: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub devices: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Role {
    Clock,
    Data,
    ScanSelect,
    ScanData,
    Set,
    Reset,
    Other,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct PinRole {
    pub pin: String,
    pub role: Role,
    /// Active level of a set or reset; the level at which a clock opens its first loop.
    pub level: Option<u8>,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Loop {
    /// Nodes in cycle order; each drives the next.
    pub nodes: Vec<String>,
    /// Level of each node relative to the first (0 same, 1 inverse).
    pub phase: Vec<u8>,
    pub clocks: Vec<String>,
    /// Input vectors under which the loop holds either value.
    pub holding: Vec<BTreeMap<String, u8>>,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct OutputPolarity {
    pub port: String,
    pub node: String,
    pub inverted: bool,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct StorageNode {
    pub node: String,
    #[serde(rename = "loop")]
    pub loop_index: usize,
    pub partner: String,
    pub states: Vec<SensitisingState>,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct SensitisingState {
    pub stored: u8,
    pub pins: BTreeMap<String, u8>,
    /// True when the free pins present the opposite value at the loop's input.
    pub opposite: bool,
    /// Predicted level of the data output.
    pub output: u8,
    /// Predicted level of every storage node.
    pub seeds: BTreeMap<String, u8>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Status {
    Hold,
    Driven(bool),
    Unknown,
}

/// Signs of a dependency edge: a net appears as an inverting or a non-inverting gate condition.
#[derive(Debug, Clone, Copy, Default)]
struct Sign {
    inverting: bool,
    following: bool,
}

struct Analysis<'a> {
    c: &'a Circuit,
    deps: BTreeMap<usize, BTreeMap<usize, Sign>>,
}

impl<'a> Analysis<'a> {
    fn new(c: &'a Circuit) -> Self {
        let mut deps: BTreeMap<usize, BTreeMap<usize, Sign>> = BTreeMap::new();
        for net in c.driven() {
            let entry = deps.entry(net).or_default();
            for (paths, pulls_up) in [(&c.pull_up[net], true), (&c.pull_down[net], false)] {
                for p in paths {
                    for lit in &p.literals {
                        if lit.net == net || c.is_rail(lit.net) {
                            continue;
                        }
                        let sign = entry.entry(lit.net).or_default();
                        if lit.level == pulls_up {
                            sign.following = true;
                        } else {
                            sign.inverting = true;
                        }
                    }
                }
            }
        }
        Analysis { c, deps }
    }

    /// Edges g -> n of the net graph, restricted to driven nets.
    fn successors(&self, g: usize) -> Vec<(usize, Sign)> {
        self.deps
            .iter()
            .filter_map(|(&n, d)| d.get(&g).map(|&s| (n, s)))
            .filter(|(n, _)| self.c.ccc_of[*n].is_some())
            .collect()
    }

    /// Elementary cycles of the driven-net graph, each starting at its smallest net.
    fn cycles(&self) -> Vec<Vec<usize>> {
        let nodes: Vec<usize> = self.c.driven();
        let mut found = Vec::new();
        for &start in &nodes {
            let mut stack = vec![start];
            self.extend_cycles(start, &mut stack, &mut found);
        }
        found
    }

    fn extend_cycles(&self, start: usize, stack: &mut Vec<usize>, found: &mut Vec<Vec<usize>>) {
        let last = *stack.last().unwrap();
        for (next, _) in self.successors(last) {
            if next == start && stack.len() > 1 {
                found.push(stack.clone());
            } else if next > start && !stack.contains(&next) && stack.len() < 16 {
                stack.push(next);
                self.extend_cycles(start, stack, found);
                stack.pop();
            }
        }
    }

    fn edge(&self, from: usize, to: usize) -> Sign {
        self.deps.get(&to).and_then(|d| d.get(&from)).copied().unwrap_or_default()
    }
}

struct LoopModel {
    nodes: Vec<usize>,
    phase: Vec<bool>,
}

impl LoopModel {
    fn seed(&self, c: &Circuit, first: bool) -> Vec<Level> {
        let mut levels = vec![None; c.names.len()];
        for (i, &n) in self.nodes.iter().enumerate() {
            levels[n] = Some(first ^ self.phase[i]);
        }
        levels
    }

    fn status(&self, c: &Circuit, inputs: &BTreeMap<usize, bool>) -> Result<Status> {
        let mut holds = true;
        let mut driven: Option<Vec<Level>> = None;
        let mut same = true;
        for first in [false, true] {
            let seed = self.seed(c, first);
            let out = settle(c, inputs, &seed)?;
            let got: Vec<Level> = self.nodes.iter().map(|&n| out[n]).collect();
            let want: Vec<Level> = self.nodes.iter().map(|&n| seed[n]).collect();
            if got != want {
                holds = false;
            }
            match &driven {
                None => driven = Some(got),
                Some(prev) => same &= *prev == got,
            }
        }
        if holds {
            return Ok(Status::Hold);
        }
        let got = driven.unwrap();
        if same && got.iter().all(|l| l.is_some()) {
            Ok(Status::Driven(got[0].unwrap() ^ self.phase[0]))
        } else {
            Ok(Status::Unknown)
        }
    }
}

/// Runs discovery on one subcircuit.
pub fn discover(cell: &Subckt) -> Result<Discovery> {
    let c = Circuit::build(cell)?;
    let a = Analysis::new(&c);
    if c.inputs.len() > 12 {
        fail!("{}: {} inputs are too many to enumerate", cell.name, c.inputs.len());
    }
    let all = vectors(&c.inputs);

    // even cycles, checked for a holding vector
    let mut loop_sets: Vec<BTreeSet<usize>> = Vec::new();
    for cycle in a.cycles() {
        let mut inversions = 0;
        let mut ambiguous = false;
        for i in 0..cycle.len() {
            let s = a.edge(cycle[i], cycle[(i + 1) % cycle.len()]);
            match (s.inverting, s.following) {
                (true, false) => inversions += 1,
                (false, true) => {}
                _ => ambiguous = true,
            }
        }
        if !ambiguous && inversions % 2 == 1 {
            continue;
        }
        let set: BTreeSet<usize> = cycle.iter().copied().collect();
        let mut merged = set.clone();
        loop_sets.retain(|s| {
            if s.is_disjoint(&set) {
                true
            } else {
                merged.extend(s.iter().copied());
                false
            }
        });
        loop_sets.push(merged);
    }

    let mut loops: Vec<LoopModel> = Vec::new();
    for set in &loop_sets {
        let model = order_loop(&a, set)?;
        let mut ever_holds = false;
        for v in &all {
            if model.status(&c, v)? == Status::Hold {
                ever_holds = true;
                break;
            }
        }
        if ever_holds {
            loops.push(model);
        }
    }
    if loops.is_empty() {
        fail!("{}: no storage loop found", cell.name);
    }
    loops.sort_by_key(|l| l.nodes[0]);

    // loop status under every vector
    let mut status: Vec<Vec<Status>> = Vec::new();
    for l in &loops {
        let mut row = Vec::new();
        for v in &all {
            row.push(l.status(&c, v)?);
        }
        status.push(row);
    }
    let index_of = |v: &BTreeMap<usize, bool>| -> usize {
        c.inputs.iter().fold(0usize, |acc, n| (acc << 1) | v[n] as usize)
    };

    // set and reset
    let asynchronous = asynchronous_pins(&c, &loops, &status, &all)?;
    let inactive = |v: &BTreeMap<usize, bool>| asynchronous.iter().all(|&(p, level)| v[&p] != level);

    // clocks: a pin whose change alone opens a holding loop
    let mut clocks: Vec<Vec<usize>> = vec![Vec::new(); loops.len()];
    let mut clock_level: BTreeMap<usize, bool> = BTreeMap::new();
    for (k, row) in status.iter().enumerate() {
        for v in all.iter().filter(|v| inactive(v)) {
            if row[index_of(v)] != Status::Hold {
                continue;
            }
            for &p in &c.inputs {
                if asynchronous.iter().any(|&(q, _)| q == p) {
                    continue;
                }
                let mut flipped = v.clone();
                flipped.insert(p, !v[&p]);
                if row[index_of(&flipped)] != Status::Hold && !clocks[k].contains(&p) {
                    clocks[k].push(p);
                    clock_level.entry(p).or_insert(!v[&p]);
                }
            }
        }
    }

    // data pins: other inputs in the fan-in of a loop
    let fan_in = transitive_fan_in(&a, loops.iter().flat_map(|l| l.nodes.iter().copied()));
    let is_async = |p: usize| asynchronous.iter().any(|&(q, _)| q == p);
    let data_pins: Vec<usize> = c
        .inputs
        .iter()
        .copied()
        .filter(|&p| !is_async(p) && !clock_level.contains_key(&p) && fan_in.contains(&p))
        .collect();
    let storage_nets: BTreeSet<usize> = loops.iter().flat_map(|l| l.nodes.iter().copied()).collect();

    // output polarity and the data output
    let mut polarity = Vec::new();
    for &o in &c.outputs {
        let (node, inverted) = output_source(&a, o, &storage_nets)?;
        polarity.push(OutputPolarity { port: c.name(o).to_string(), node: c.name(node).to_string(), inverted });
    }
    let data_output = choose_data_output(&c, &a, &data_pins, &asynchronous, &polarity)?;
    let output_node = c.index[&polarity.iter().find(|p| p.port == c.name(data_output)).unwrap().node];

    // function, group and arcs
    let derived = function::derive(&function::Context {
        c: &c,
        loops: &loops,
        status: &status,
        asynchronous: &asynchronous,
        clocks: &clocks,
        data_pins: &data_pins,
        data_output,
        output_node,
    })?;

    // roles
    let mut pins = Vec::new();
    for &p in &c.inputs {
        let (role, level) = if let Some(&(_, level)) = asynchronous.iter().find(|&&(q, _)| q == p) {
            let forced = forced_output(&c, &asynchronous, p, level, data_output)?;
            (if forced { Role::Set } else { Role::Reset }, Some(level as u8))
        } else if let Some(&level) = clock_level.get(&p) {
            (Role::Clock, Some(level as u8))
        } else if let Some(&role) = derived.roles.get(&p) {
            (role, None)
        } else {
            (Role::Other, None)
        };
        pins.push(PinRole { pin: c.name(p).to_string(), role, level });
    }

    // sensitising states
    let mut storage = Vec::new();
    for (k, l) in loops.iter().enumerate() {
        for (i, &node) in l.nodes.iter().enumerate() {
            let partner = l.nodes[(i + 1) % l.nodes.len()];
            let mut states = Vec::new();
            for stored in [true, false] {
                let state = sensitise(&c, &a, &loops, &status, &asynchronous, &clocks, k, i, stored, data_output)?;
                states.push(state);
            }
            storage.push(StorageNode {
                node: c.name(node).to_string(),
                loop_index: k,
                partner: c.name(partner).to_string(),
                states,
            });
        }
    }

    let name_vector = |v: &BTreeMap<usize, bool>| -> BTreeMap<String, u8> {
        v.iter().map(|(&n, &b)| (c.name(n).to_string(), b as u8)).collect()
    };
    let loops_out = loops
        .iter()
        .enumerate()
        .map(|(k, l)| Loop {
            nodes: l.nodes.iter().map(|&n| c.name(n).to_string()).collect(),
            phase: l.phase.iter().map(|&b| b as u8).collect(),
            clocks: clocks[k].iter().map(|&p| c.name(p).to_string()).collect(),
            holding: all
                .iter()
                .enumerate()
                .filter(|(i, _)| status[k][*i] == Status::Hold)
                .map(|(_, v)| name_vector(v))
                .collect(),
        })
        .collect();
    let names = |nets: &[usize]| -> Vec<String> { nets.iter().map(|&n| c.name(n).to_string()).collect() };
    Ok(Discovery {
        cell: cell.name.clone(),
        ports: cell.ports.clone(),
        vdd: c.name(c.vdd).to_string(),
        vss: c.name(c.vss).to_string(),
        inputs: names(&c.inputs),
        outputs: names(&c.outputs),
        nets: names(&c.driven()),
        cccs: c
            .cccs
            .iter()
            .map(|k| CccReport {
                nets: names(&k.nets),
                inputs: names(&k.inputs),
                outputs: names(&k.outputs),
                devices: k.devices.iter().map(|&d| c.devices[d].name.clone()).collect(),
            })
            .collect(),
        pins,
        loops: loops_out,
        polarity,
        data_output: c.name(data_output).to_string(),
        storage,
        function: derived.function,
    })
}

/// Puts a loop's nodes in cycle order and gives each its level relative to the first.
fn order_loop(a: &Analysis, set: &BTreeSet<usize>) -> Result<LoopModel> {
    let first = *set.iter().next().unwrap();
    let mut nodes = vec![first];
    let mut phase = vec![false];
    let mut current = first;
    while nodes.len() < set.len() {
        let next = a
            .successors(current)
            .into_iter()
            .map(|(n, _)| n)
            .find(|n| set.contains(n) && !nodes.contains(n));
        match next {
            Some(n) => {
                let s = a.edge(current, n);
                phase.push(*phase.last().unwrap() ^ (s.inverting && !s.following));
                nodes.push(n);
                current = n;
            }
            None => fail!(
                "storage loop through {} is not a single cycle",
                set.iter().map(|&n| a.c.name(n)).collect::<Vec<_>>().join(" ")
            ),
        }
    }
    Ok(LoopModel { nodes, phase })
}

fn transitive_fan_in(a: &Analysis, start: impl Iterator<Item = usize>) -> BTreeSet<usize> {
    let mut seen = BTreeSet::new();
    let mut queue: VecDeque<usize> = start.collect();
    while let Some(n) = queue.pop_front() {
        if let Some(d) = a.deps.get(&n) {
            for &g in d.keys() {
                if seen.insert(g) {
                    queue.push_back(g);
                }
            }
        }
    }
    seen
}

/// Set and reset pins with their active levels. A candidate is a pin level under which no
/// loop holds. It is a set or reset when some storage node takes one level under every
/// vector with the pin at that level, once the pins already found rest. Candidates are
/// taken again until none is added, because with set and reset both asserted neither
/// alone fixes a node.
fn asynchronous_pins(
    c: &Circuit,
    loops: &[LoopModel],
    status: &[Vec<Status>],
    all: &[BTreeMap<usize, bool>],
) -> Result<Vec<(usize, bool)>> {
    let mut candidates = Vec::new();
    for &p in &c.inputs {
        for level in [false, true] {
            let none_hold = (0..all.len())
                .filter(|&i| all[i][&p] == level)
                .all(|i| status.iter().all(|row| row[i] != Status::Hold));
            if none_hold {
                candidates.push((p, level));
            }
        }
    }

    let storage: Vec<usize> = loops.iter().flat_map(|l| l.nodes.iter().copied()).collect();
    let mut found: Vec<(usize, bool)> = Vec::new();
    loop {
        let mut added = false;
        for &(p, level) in &candidates {
            if found.iter().any(|&(q, _)| q == p) {
                continue;
            }
            let mut seen: BTreeMap<usize, BTreeSet<Level>> = BTreeMap::new();
            for v in all {
                if v[&p] != level || found.iter().any(|&(q, l)| v[&q] == l) {
                    continue;
                }
                let levels = settle(c, v, &vec![None; c.names.len()])?;
                for &n in &storage {
                    seen.entry(n).or_default().insert(levels[n]);
                }
            }
            let forces = seen.values().any(|s| s.len() == 1 && !s.contains(&None));
            if forces {
                found.push((p, level));
                added = true;
            }
        }
        if !added {
            break;
        }
    }
    found.sort();
    Ok(found)
}

/// The output on which a flip is confirmed: the nearest output that follows the data pin
/// without inversion; with no data pin, the output that a set pin drives high; else the first
/// output driven from a storage node without inversion, else the first output.
fn choose_data_output(
    c: &Circuit,
    a: &Analysis,
    data_pins: &[usize],
    asynchronous: &[(usize, bool)],
    polarity: &[OutputPolarity],
) -> Result<usize> {
    if let Some(&data_pin) = data_pins.first() {
        let mut best: Option<(usize, usize)> = None;
        for &o in &c.outputs {
            if let Some((dist, inverted)) = shortest_parity(a, data_pin, o)? {
                if !inverted && best.is_none_or(|b| dist < b.0) {
                    best = Some((dist, o));
                }
            }
        }
        return match best {
            Some((_, o)) => Ok(o),
            None => fail!("{}: no output follows the data pin without inversion", c.cell),
        };
    }
    for &o in &c.outputs {
        for &(p, level) in asynchronous {
            if matches!(forced_output(c, asynchronous, p, level, o), Ok(true)) {
                return Ok(o);
            }
        }
    }
    let plain = c.outputs.iter().zip(polarity).find(|(_, p)| !p.inverted).map(|(&o, _)| o);
    match plain.or(c.outputs.first().copied()) {
        Some(o) => Ok(o),
        None => fail!("{}: the cell has no output", c.cell),
    }
}

/// The data output's level while `pin` sits at `level` and the other set and reset pins rest.
fn forced_output(c: &Circuit, asynchronous: &[(usize, bool)], pin: usize, level: bool, output: usize) -> Result<bool> {
    let mut seen = BTreeSet::new();
    for v in vectors(&c.inputs) {
        if v[&pin] != level || asynchronous.iter().any(|&(q, l)| q != pin && v[&q] == l) {
            continue;
        }
        let out = settle(c, &v, &vec![None; c.names.len()])?;
        seen.insert(out[output]);
    }
    match seen.iter().collect::<Vec<_>>().as_slice() {
        [Some(v)] => Ok(*v),
        _ => fail!("pin {} does not force output {} to one level", c.name(pin), c.name(output)),
    }
}

/// The storage node nearest an output, found backwards through the net graph, with the
/// output's inversion relative to it.
fn output_source(a: &Analysis, output: usize, storage: &BTreeSet<usize>) -> Result<(usize, bool)> {
    if storage.contains(&output) {
        return Ok((output, false));
    }
    let mut queue = VecDeque::from([(output, false)]);
    let mut seen = BTreeSet::from([output]);
    let mut found: Vec<(usize, bool)> = Vec::new();
    let mut depth_found = None;
    let mut depth = BTreeMap::from([(output, 0usize)]);
    while let Some((n, inverted)) = queue.pop_front() {
        let d = depth[&n];
        if depth_found.is_some_and(|f| d >= f) {
            break;
        }
        let Some(fan_in) = a.deps.get(&n) else { continue };
        for (&g, s) in fan_in {
            if a.c.ccc_of[g].is_none() || !seen.insert(g) {
                continue;
            }
            let inv = inverted ^ (s.inverting && !s.following);
            if storage.contains(&g) {
                found.push((g, inv));
                depth_found = Some(d + 1);
            } else {
                depth.insert(g, d + 1);
                queue.push_back((g, inv));
            }
        }
    }
    match found.as_slice() {
        [one] => Ok(*one),
        [] => fail!("output {} is not driven from a storage node", a.c.name(output)),
        _ => fail!("output {} is driven from several storage nodes at the same depth", a.c.name(output)),
    }
}

/// Length and inversion of the shortest forward path from one net to another. Paths of equal
/// length must agree on inversion.
fn shortest_parity(a: &Analysis, from: usize, to: usize) -> Result<Option<(usize, bool)>> {
    let mut frontier: BTreeSet<(usize, bool)> = BTreeSet::from([(from, false)]);
    let mut seen = BTreeSet::from([from]);
    for dist in 1..=a.c.names.len() {
        let mut next = BTreeSet::new();
        for &(n, inv) in &frontier {
            for (m, s) in a.successors(n) {
                if s.inverting && s.following {
                    continue;
                }
                next.insert((m, inv ^ s.inverting));
            }
        }
        let hits: BTreeSet<bool> = next.iter().filter(|(m, _)| *m == to).map(|&(_, i)| i).collect();
        match hits.len() {
            0 => {}
            1 => return Ok(Some((dist, *hits.iter().next().unwrap()))),
            _ => fail!("{} reaches {} both inverted and not at the same depth", a.c.name(from), a.c.name(to)),
        }
        next.retain(|(m, _)| !seen.contains(m));
        for &(m, _) in &next {
            seen.insert(m);
        }
        if next.is_empty() {
            return Ok(None);
        }
        frontier = next;
    }
    Ok(None)
}

/// Chooses the pin vector under which a node holds `stored`: its loop closed, set and reset at
/// rest, and the free pins chosen so that the loop would take the opposite value if the clock
/// opened it. Only the node that the clock gates sees the data, so every node of the loop is
/// asked what it would be driven to.
#[allow(clippy::too_many_arguments)]
fn sensitise(
    c: &Circuit,
    a: &Analysis,
    loops: &[LoopModel],
    status: &[Vec<Status>],
    asynchronous: &[(usize, bool)],
    clocks: &[Vec<usize>],
    k: usize,
    i: usize,
    stored: bool,
    data_output: usize,
) -> Result<SensitisingState> {
    let l = &loops[k];
    let node = l.nodes[i];
    let first = stored ^ l.phase[i];
    let all = vectors(&c.inputs);
    let mut chosen: Option<(BTreeMap<usize, bool>, Vec<Level>, bool)> = None;
    for (idx, v) in all.iter().enumerate() {
        if status[k][idx] != Status::Hold || asynchronous.iter().any(|&(p, level)| v[&p] == level) {
            continue;
        }
        let levels = settle(c, v, &l.seed(c, first))?;

        // the node's level if the loop's clocks turned
        let mut open = v.clone();
        for &p in &clocks[k] {
            open.insert(p, !v[&p]);
        }
        let clock_nets = settle(c, &open, &vec![None; c.names.len()])?;
        let mut probe = levels.clone();
        for n in c.driven() {
            if clock_derived(a, n, &clocks[k]) {
                probe[n] = clock_nets[n];
            }
        }
        for &p in &clocks[k] {
            probe[p] = Some(open[&p]);
        }
        let opposite = l.nodes.iter().any(|&m| match (eval::next_level(c, m, &probe), levels[m]) {
            (Some(would), Some(now)) => would != now,
            _ => false,
        });
        if chosen.is_none() || (opposite && !chosen.as_ref().unwrap().2) {
            chosen = Some((v.clone(), levels, opposite));
        }
        if opposite {
            break;
        }
    }
    let Some((v, levels, opposite)) = chosen else {
        fail!("{}: node {} holds under no vector with set and reset at rest", c.cell, c.name(node))
    };
    let Some(output) = levels[data_output] else {
        fail!("node {}: output {} is unknown in its sensitising state", c.name(node), c.name(data_output))
    };
    let mut seeds = BTreeMap::new();
    for m in loops.iter().flat_map(|m| m.nodes.iter()) {
        match levels[*m] {
            Some(level) => {
                seeds.insert(c.name(*m).to_string(), level as u8);
            }
            None => fail!(
                "node {} stores {}: storage node {} is unknown in that state",
                c.name(node),
                stored as u8,
                c.name(*m)
            ),
        }
    }
    Ok(SensitisingState {
        stored: stored as u8,
        pins: v.iter().map(|(&n, &b)| (c.name(n).to_string(), b as u8)).collect(),
        opposite,
        output: output as u8,
        seeds,
    })
}

/// True for a net whose whole fan-in comes from the given clock pins (a clock buffer).
fn clock_derived(a: &Analysis, net: usize, clock_pins: &[usize]) -> bool {
    if clock_pins.is_empty() {
        return false;
    }
    let fan_in = transitive_fan_in(a, std::iter::once(net));
    let inputs: BTreeSet<usize> = fan_in.iter().copied().filter(|n| a.c.is_input(*n)).collect();
    !inputs.is_empty()
        && inputs.iter().all(|n| clock_pins.contains(n))
        && fan_in.iter().all(|&n| a.c.is_input(n) || a.deps.get(&n).is_none_or(|d| d.keys().all(|g| fan_in.contains(g))))
}

/// Writes `DIR/discover/CELL.json` and `DIR/netlist/CELL.sp`.
pub fn write(build: &Path, cell: &Subckt, found: &Discovery, source: &Path) -> Result<()> {
    let discover_dir = build.join("discover");
    let netlist_dir = build.join("netlist");
    std::fs::create_dir_all(&discover_dir)?;
    std::fs::create_dir_all(&netlist_dir)?;
    let json = serde_json::to_string_pretty(found)? + "\n";
    crate::files::write_atomic(&discover_dir.join(format!("{}.json", cell.name)), json.as_bytes())?;
    let text = format!(
        "* {} as simulated, written by nipcharge discover from {}\n{}",
        cell.name,
        source.display(),
        cell.text
    );
    crate::files::write_atomic(&netlist_dir.join(format!("{}.sp", cell.name)), text.as_bytes())?;
    Ok(())
}

/// Reads a discovery result written by `write`.
pub fn read(build: &Path, cell: &str) -> Result<Discovery> {
    let path = build.join("discover").join(format!("{cell}.json"));
    let text = match std::fs::read_to_string(&path) {
        Ok(text) => text,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => fail!(
            "{cell} has not been discovered: run `nipcharge discover --cell {cell}` first (no {})",
            path.display()
        ),
        Err(e) => fail!("{}: {e}", path.display()),
    };
    serde_json::from_str(&text).map_err(|e| crate::Error(format!("{}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::tests::scratch;

    #[test]
    fn missing_discovery_names_the_command_that_writes_it() {
        let build = scratch("discovery-missing");
        let err = read(&build, "nokit_cell").unwrap_err();
        let path = build.join("discover/nokit_cell.json");
        assert_eq!(
            err.0,
            format!("nokit_cell has not been discovered: run `nipcharge discover --cell nokit_cell` first (no {})", path.display())
        );
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn garbled_discovery_fails_with_its_file() {
        let build = scratch("discovery-garbled");
        let path = build.join("discover/nokit_cell.json");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "{\"cell\": \"nokit_cell\", \"ports\": [\n").unwrap();
        let err = read(&build, "nokit_cell").unwrap_err();
        assert!(err.0.starts_with(&format!("{}: ", path.display())), "{err}");
        assert!(!err.0.contains("has not been discovered"), "{err}");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn unreadable_discovery_fails_with_its_file() {
        let build = scratch("discovery-folder");
        let path = build.join("discover/nokit_cell.json");
        std::fs::create_dir_all(&path).unwrap();
        let err = read(&build, "nokit_cell").unwrap_err();
        assert!(err.0.starts_with(&format!("{}: ", path.display())), "{err}");
        assert!(!err.0.contains("has not been discovered"), "{err}");
        std::fs::remove_dir_all(&build).unwrap();
    }
}
