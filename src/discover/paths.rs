//! Channel-connected components and their conduction paths.

use std::collections::{BTreeMap, BTreeSet};

use serde::{Deserialize, Serialize};

use crate::netlist::{Channel, Subckt};
use crate::{fail, Result};

/// A gate condition: the transistor conducts when `net` is at `level`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct Literal {
    pub net: usize,
    pub level: bool,
}

/// One series path from a net to a rail, as the conjunction of its gate conditions.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Path {
    pub literals: Vec<Literal>,
    /// Nets that the path passes through, the end net excluded.
    pub through: Vec<usize>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Ccc {
    pub nets: Vec<usize>,
    pub devices: Vec<usize>,
    pub inputs: Vec<usize>,
    pub outputs: Vec<usize>,
}

/// The cell as a graph of numbered nets, with the rails found from the bulk connections.
pub struct Circuit {
    /// The subcircuit's name, for messages.
    pub cell: String,
    pub names: Vec<String>,
    pub index: BTreeMap<String, usize>,
    pub vdd: usize,
    pub vss: usize,
    pub inputs: Vec<usize>,
    pub outputs: Vec<usize>,
    pub devices: Vec<Device>,
    pub cccs: Vec<Ccc>,
    pub ccc_of: Vec<Option<usize>>,
    pub pull_up: Vec<Vec<Path>>,
    pub pull_down: Vec<Vec<Path>>,
    /// Nets that are the plain inverse of another net: `inverse[n] = Some(g)` when n = !g.
    pub inverse: Vec<Option<usize>>,
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub channel: Channel,
    pub gate: usize,
    pub ends: [usize; 2],
}

impl Circuit {
    pub fn build(cell: &Subckt) -> Result<Circuit> {
        let mut names: Vec<String> = Vec::new();
        let mut index = BTreeMap::new();
        let mut intern = |name: &str, names: &mut Vec<String>| -> usize {
            *index.entry(name.to_string()).or_insert_with(|| {
                names.push(name.to_string());
                names.len() - 1
            })
        };
        for port in &cell.ports {
            intern(port, &mut names);
        }
        let mut devices = Vec::new();
        let mut pbulk = BTreeSet::new();
        let mut nbulk = BTreeSet::new();
        for t in &cell.devices {
            let d = intern(&t.drain, &mut names);
            let g = intern(&t.gate, &mut names);
            let s = intern(&t.source, &mut names);
            let b = intern(&t.bulk, &mut names);
            match t.channel {
                Channel::P => pbulk.insert(b),
                Channel::N => nbulk.insert(b),
            };
            devices.push(Device { name: t.name.clone(), channel: t.channel, gate: g, ends: [d, s] });
        }

        // rails from the bulks
        if pbulk.len() != 1 || nbulk.len() != 1 {
            fail!(
                "{}: expected one p-channel bulk net and one n-channel bulk net, found {} and {}",
                cell.name,
                pbulk.len(),
                nbulk.len()
            );
        }
        let vdd = *pbulk.iter().next().unwrap();
        let vss = *nbulk.iter().next().unwrap();
        if vdd == vss {
            fail!("{}: both bulks are on {}", cell.name, names[vdd]);
        }

        // pin directions
        let port_ids: Vec<usize> = cell.ports.iter().map(|p| index[p]).collect();
        let on_channel: BTreeSet<usize> = devices.iter().flat_map(|d| d.ends).collect();
        let on_gate: BTreeSet<usize> = devices.iter().map(|d| d.gate).collect();
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for &p in &port_ids {
            if p == vdd || p == vss {
                continue;
            }
            if on_channel.contains(&p) {
                outputs.push(p);
            } else if on_gate.contains(&p) {
                inputs.push(p);
            } else {
                fail!("{}: port {} reaches no transistor", cell.name, names[p]);
            }
        }

        let n = names.len();
        let mut circuit = Circuit {
            cell: cell.name.clone(),
            names,
            index,
            vdd,
            vss,
            inputs,
            outputs,
            devices,
            cccs: Vec::new(),
            ccc_of: vec![None; n],
            pull_up: vec![Vec::new(); n],
            pull_down: vec![Vec::new(); n],
            inverse: vec![None; n],
        };
        circuit.group(&port_ids);
        circuit.enumerate_paths()?;
        Ok(circuit)
    }

    pub fn is_rail(&self, net: usize) -> bool {
        net == self.vdd || net == self.vss
    }

    pub fn is_input(&self, net: usize) -> bool {
        self.inputs.contains(&net)
    }

    pub fn name(&self, net: usize) -> &str {
        &self.names[net]
    }

    /// Nets driven inside the cell, in first-seen order.
    pub fn driven(&self) -> Vec<usize> {
        (0..self.names.len()).filter(|&n| self.ccc_of[n].is_some()).collect()
    }

    fn group(&mut self, port_ids: &[usize]) {
        let n = self.names.len();
        let mut parent: Vec<usize> = (0..n).collect();
        fn root(parent: &mut Vec<usize>, mut x: usize) -> usize {
            while parent[x] != x {
                parent[x] = parent[parent[x]];
                x = parent[x];
            }
            x
        }
        for d in &self.devices {
            let [a, b] = d.ends;
            if self.is_rail(a) || self.is_rail(b) {
                continue;
            }
            let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
            parent[ra] = rb;
        }

        // components in first-net order
        let mut by_root: BTreeMap<usize, usize> = BTreeMap::new();
        for net in 0..n {
            let on_channel = self.devices.iter().any(|d| d.ends.contains(&net));
            if !on_channel || self.is_rail(net) {
                continue;
            }
            let r = root(&mut parent, net);
            let k = *by_root.entry(r).or_insert_with(|| {
                self.cccs.push(Ccc { nets: Vec::new(), devices: Vec::new(), inputs: Vec::new(), outputs: Vec::new() });
                self.cccs.len() - 1
            });
            self.cccs[k].nets.push(net);
            self.ccc_of[net] = Some(k);
        }
        for (i, d) in self.devices.iter().enumerate() {
            let net = if self.is_rail(d.ends[0]) { d.ends[1] } else { d.ends[0] };
            if let Some(k) = self.ccc_of[net] {
                let ccc = &mut self.cccs[k];
                ccc.devices.push(i);
                if !ccc.inputs.contains(&d.gate) {
                    ccc.inputs.push(d.gate);
                }
            }
        }
        for k in 0..self.cccs.len() {
            let mut outputs = Vec::new();
            for &net in &self.cccs[k].nets {
                let gates_elsewhere = self
                    .devices
                    .iter()
                    .enumerate()
                    .any(|(i, d)| d.gate == net && !self.cccs[k].devices.contains(&i));
                let gates_here = self.cccs[k].inputs.contains(&net);
                if gates_elsewhere || gates_here || port_ids.contains(&net) {
                    outputs.push(net);
                }
            }
            self.cccs[k].outputs = outputs;
        }
    }

    /// Enumerates the simple series paths from each net to each rail. A path whose gate
    /// conditions contradict each other through an inverter chain (a clock and its own
    /// inverse both on, say) can never conduct and is dropped, which keeps a transmission
    /// gate's two halves from looking like an extra feedback path.
    fn enumerate_paths(&mut self) -> Result<()> {
        // inverters first, from the raw paths of one-net components
        let raw_up: Vec<Vec<Path>> = (0..self.names.len()).map(|n| self.walk(n, self.vdd)).collect();
        let raw_down: Vec<Vec<Path>> = (0..self.names.len()).map(|n| self.walk(n, self.vss)).collect();
        for k in 0..self.cccs.len() {
            if self.cccs[k].nets.len() != 1 {
                continue;
            }
            let net = self.cccs[k].nets[0];
            let (up, down) = (&raw_up[net], &raw_down[net]);
            let single = |paths: &Vec<Path>| -> Option<Literal> {
                let lits: BTreeSet<Literal> = paths.iter().flat_map(|p| p.literals.iter().copied()).collect();
                if paths.iter().all(|p| p.literals.len() == 1) && lits.len() == 1 {
                    lits.into_iter().next()
                } else {
                    None
                }
            };
            if let (Some(u), Some(d)) = (single(up), single(down)) {
                if u.net == d.net && !u.level && d.level {
                    self.inverse[net] = Some(u.net);
                }
            }
        }

        for net in 0..self.names.len() {
            if self.ccc_of[net].is_none() {
                continue;
            }
            let up: Vec<Path> = raw_up[net].iter().filter(|p| self.feasible(&p.literals)).cloned().collect();
            let down: Vec<Path> = raw_down[net].iter().filter(|p| self.feasible(&p.literals)).cloned().collect();
            if up.is_empty() && down.is_empty() {
                fail!("net {} has no path to either rail", self.names[net]);
            }
            self.pull_up[net] = up;
            self.pull_down[net] = down;
        }
        Ok(())
    }

    /// The net and level that a literal reduces to through inverter chains.
    pub fn canonical(&self, lit: Literal) -> Literal {
        let mut cur = lit;
        let mut steps = 0;
        while let Some(g) = self.inverse[cur.net] {
            cur = Literal { net: g, level: !cur.level };
            steps += 1;
            if steps > self.names.len() {
                break;
            }
        }
        cur
    }

    fn feasible(&self, literals: &[Literal]) -> bool {
        let mut seen: BTreeMap<usize, bool> = BTreeMap::new();
        for &lit in literals {
            let c = self.canonical(lit);
            if let Some(&level) = seen.get(&c.net) {
                if level != c.level {
                    return false;
                }
            }
            seen.insert(c.net, c.level);
        }
        true
    }

    fn walk(&self, start: usize, rail: usize) -> Vec<Path> {
        let mut out = Vec::new();
        if self.ccc_of[start].is_none() {
            return out;
        }
        let mut visited = vec![false; self.names.len()];
        let mut literals = Vec::new();
        let mut through = Vec::new();
        self.walk_from(start, rail, &mut visited, &mut literals, &mut through, &mut out);
        out
    }

    fn walk_from(
        &self,
        net: usize,
        rail: usize,
        visited: &mut Vec<bool>,
        literals: &mut Vec<Literal>,
        through: &mut Vec<usize>,
        out: &mut Vec<Path>,
    ) {
        visited[net] = true;
        through.push(net);
        for d in &self.devices {
            let other = if d.ends[0] == net {
                d.ends[1]
            } else if d.ends[1] == net {
                d.ends[0]
            } else {
                continue;
            };
            let lit = Literal { net: d.gate, level: d.channel == Channel::N };
            if other == rail {
                let mut lits = literals.clone();
                lits.push(lit);
                lits.sort();
                lits.dedup();
                out.push(Path { literals: lits, through: through.clone() });
            } else if !self.is_rail(other) && !visited[other] {
                literals.push(lit);
                self.walk_from(other, rail, visited, literals, through, out);
                literals.pop();
            }
        }
        through.pop();
        visited[net] = false;
    }
}
