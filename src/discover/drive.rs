//! How firmly each net is driven at a state, from its conduction paths and the switch-level levels.
//!
//! The Qcrit deck places the strike after the last driven net of the cell has settled. A net
//! that floats, or that reaches its rail only through devices of the other polarity, creeps on
//! leakage long after an edge and has no level to settle to, so it is left out of that wait.

use std::collections::{BTreeMap, BTreeSet};

use super::eval::{self, Level};
use super::paths::{Circuit, Path};
use super::Discovery;
use crate::netlist::Subckt;
use crate::{fail, Result};

/// How a net is held at one set of levels.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Drive {
    /// A conducting path that passes the net's level well, or a level in doubt.
    Full,
    /// No pull-up or pull-down path can conduct.
    Floating,
    /// Every conducting path to the net's rail passes through a device of the other polarity:
    /// a p-channel device passing 0 or an n-channel device passing 1.
    Weak,
}

fn possible(path: &Path, levels: &[Level]) -> bool {
    path.literals.iter().all(|lit| levels[lit.net] != Some(!lit.level))
}

/// A literal's level names the device: an n-channel device conducts with its gate high.
fn passes_well(path: &Path, high: bool) -> bool {
    path.literals.iter().all(|lit| lit.level != high)
}

/// The drive of `net` at `levels`. A net with paths to both rails in doubt, or with no known
/// level, counts as fully driven.
pub fn classify(circuit: &Circuit, levels: &[Level], net: usize) -> Drive {
    let up: Vec<&Path> = circuit.pull_up[net].iter().filter(|p| possible(p, levels)).collect();
    let down: Vec<&Path> = circuit.pull_down[net].iter().filter(|p| possible(p, levels)).collect();
    match (levels[net], up.is_empty(), down.is_empty()) {
        (_, true, true) => Drive::Floating,
        (Some(true), false, true) if up.iter().all(|p| !passes_well(p, true)) => Drive::Weak,
        (Some(false), true, false) if down.iter().all(|p| !passes_well(p, false)) => Drive::Weak,
        _ => Drive::Full,
    }
}

fn index(circuit: &Circuit, net: &str) -> Result<usize> {
    match circuit.index.get(net) {
        Some(&n) => Ok(n),
        None => fail!("{}: net {net} is not in the netlist", circuit.cell),
    }
}

/// Nets that always count for the settling time: storage and loop nodes, each storage node's
/// partner, and the outputs.
pub fn always_counted(found: &Discovery) -> BTreeSet<String> {
    let mut nets: BTreeSet<String> = found.outputs.iter().cloned().collect();
    for l in &found.loops {
        nets.extend(l.nodes.iter().cloned());
    }
    for s in &found.storage {
        nets.insert(s.node.clone());
        nets.insert(s.partner.clone());
    }
    nets
}

/// The driven nets that the settling time leaves out at a row's pin and storage levels, each
/// with its drive, in the order of `found.nets`.
pub fn left_out(circuit: &Circuit, found: &Discovery, pins: &BTreeMap<String, u8>, holds: &BTreeMap<String, u8>) -> Result<Vec<(String, Drive)>> {
    let mut inputs = BTreeMap::new();
    for pin in &found.inputs {
        match pins.get(pin) {
            Some(&level) => inputs.insert(index(circuit, pin)?, level == 1),
            None => fail!("{}: pin {pin} has no level in the row", circuit.cell),
        };
    }
    let mut seed: Vec<Level> = vec![None; circuit.names.len()];
    for (net, &level) in holds {
        seed[index(circuit, net)?] = Some(level == 1);
    }
    let levels = eval::settle(circuit, &inputs, &seed)?;
    left_out_at(circuit, found, &levels)
}

/// The driven nets left out at given levels of every net.
pub fn left_out_at(circuit: &Circuit, found: &Discovery, levels: &[Level]) -> Result<Vec<(String, Drive)>> {
    let counted = always_counted(found);
    let mut out = Vec::new();
    for net in &found.nets {
        if counted.contains(net) {
            continue;
        }
        let drive = classify(circuit, levels, index(circuit, net)?);
        if drive != Drive::Full {
            out.push((net.clone(), drive));
        }
    }
    Ok(out)
}

/// `left_out` for a cell read from its netlist.
pub fn left_out_of(cell: &Subckt, found: &Discovery, pins: &BTreeMap<String, u8>, holds: &BTreeMap<String, u8>) -> Result<Vec<(String, Drive)>> {
    if cell.name != found.cell {
        fail!("the netlist holds {}, the discovery {}", cell.name, found.cell);
    }
    left_out(&Circuit::build(cell)?, found, pins, holds)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::spice::read_cell;

    fn kit_cell(name: &str) -> (Subckt, Discovery) {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(std::path::Path::new(&root), "ihp-sg13g2").unwrap();
        let cell = read_cell(&kit.stdcell_spice(), name).unwrap();
        let found = super::super::discover(&cell).unwrap();
        (cell, found)
    }

    fn case(name: &str) -> (Subckt, Discovery) {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/discovery/{name}.sp"));
        let cell = read_cell(&path, name).unwrap();
        let found = super::super::discover(&cell).unwrap();
        (cell, found)
    }

    /// The nets left out of the row of `node` storing `stored`.
    fn row(cell: &Subckt, found: &Discovery, node: &str, stored: u8) -> Vec<(String, Drive)> {
        let storage = found.storage.iter().find(|s| s.node == node).unwrap();
        let state = storage.states.iter().find(|s| s.stored == stored).unwrap();
        left_out_of(cell, found, &state.pins, &state.seeds).unwrap()
    }

    /// Levels of the named nets, every other net unknown.
    fn levels_at(c: &Circuit, known: &[(&str, bool)]) -> Vec<Level> {
        let mut levels = vec![None; c.names.len()];
        for &(net, level) in known {
            levels[c.index[net]] = Some(level);
        }
        levels
    }

    fn owned(nets: &[(&str, Drive)]) -> Vec<(String, Drive)> {
        nets.iter().map(|(n, d)| (n.to_string(), *d)).collect()
    }

    #[test]
    fn clocked_inverter_latch_leaves_out_its_stack_nodes() {
        // latch at 1 with G and D low, labelled by reading the netlist: XN1 and XN2 are both off
        // around net1, and net4 reaches latch_b, which is low, only through XP5
        let (cell, found) = case("clocked_inverter_latch");
        assert_eq!(row(&cell, &found, "latch", 1), owned(&[("net1", Drive::Floating), ("net4", Drive::Weak)]));
        assert_eq!(row(&cell, &found, "latch", 0), owned(&[("net2", Drive::Floating), ("net3", Drive::Weak)]));
    }

    #[test]
    fn sdfbbp_master_stack_nodes_are_weak() {
        // the nets that held back the four dss rows of sg13g2_sdfbbp_1 (review DR28 and DR33)
        let (cell, found) = kit_cell("sg13g2_sdfbbp_1");
        let weak = |node: &str, stored: u8| -> Vec<String> {
            row(&cell, &found, node, stored).into_iter().filter(|(_, d)| *d == Drive::Weak).map(|(n, _)| n).collect()
        };
        for net in ["net1", "net10"] {
            assert!(weak("DbLatchM", 1).contains(&net.to_string()), "{net} in {:?}", weak("DbLatchM", 1));
            assert!(weak("DbbTG", 0).contains(&net.to_string()), "{net} in {:?}", weak("DbbTG", 0));
        }
        for net in ["net2", "net3"] {
            assert!(weak("pre_q", 0).contains(&net.to_string()), "{net} in {:?}", weak("pre_q", 0));
            assert!(weak("DbbLatch2", 1).contains(&net.to_string()), "{net} in {:?}", weak("DbbLatch2", 1));
        }
    }

    #[test]
    fn latch_rows_of_the_kit() {
        // qint at 1 with GATE low: net60 sits between XP4 and XP3, both off, and net89 meets
        // qint through XN5 alone, an n-channel device passing 1
        let (cell, found) = kit_cell("sg13g2_dlhrq_1");
        assert_eq!(row(&cell, &found, "qint", 1), owned(&[("net89", Drive::Weak), ("net60", Drive::Floating)]));
        assert_eq!(row(&cell, &found, "qint", 0), owned(&[("net61", Drive::Floating), ("net92", Drive::Weak)]));
    }

    #[test]
    fn loop_nodes_partners_and_outputs_always_count() {
        // G and G_B both low, as for a moment in a clock edge, with D high and latch at 1: both
        // halves of the input stack and XN5 of the feedback are off, and XP4 is off, so latch_b
        // floats. Still it counts.
        let (cell, found) = case("clocked_inverter_latch");
        let c = Circuit::build(&cell).unwrap();
        let levels = levels_at(&c, &[("VDD", true), ("VSS", false), ("D", true), ("G", false), ("G_B", false), ("latch", true)]);
        assert_eq!(classify(&c, &levels, c.index["latch_b"]), Drive::Floating);
        let out = left_out_at(&c, &found, &levels).unwrap();
        // net2 and net4 reach no rail but through latch_b, and net1 is pulled down by XN1
        assert_eq!(out, owned(&[("net2", Drive::Floating), ("net4", Drive::Floating)]));

        for name in ["sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"] {
            let (_, found) = kit_cell(name);
            let counted = always_counted(&found);
            for net in found.outputs.iter().chain(found.loops.iter().flat_map(|l| &l.nodes)) {
                assert!(counted.contains(net), "{name}: {net}");
            }
            for s in &found.storage {
                assert!(counted.contains(&s.node) && counted.contains(&s.partner), "{name}: {}", s.node);
            }
        }
    }

    #[test]
    fn polarity_of_the_passing_device_decides() {
        // net4 of the latch at 1 reaches latch_b through XP5: weak while latch_b is low, fully
        // driven while it is high
        let (cell, _) = case("clocked_inverter_latch");
        let c = Circuit::build(&cell).unwrap();
        let mut levels = levels_at(&c, &[("VDD", true), ("VSS", false), ("D", false), ("G", false), ("G_B", true), ("latch", true), ("latch_b", false), ("net4", false)]);
        assert_eq!(classify(&c, &levels, c.index["net4"]), Drive::Weak);
        levels[c.index["latch_b"]] = Some(true);
        levels[c.index["net4"]] = Some(true);
        assert_eq!(classify(&c, &levels, c.index["net4"]), Drive::Full);

        // net3 reaches VSS through XN4 and XN5, n-channel devices passing 0
        levels[c.index["latch_b"]] = Some(false);
        levels[c.index["net3"]] = Some(false);
        assert_eq!(classify(&c, &levels, c.index["net3"]), Drive::Full);
        // with latch low, XN4 is off and net3 meets latch_b through XN5: weak at 1, full at 0
        levels[c.index["latch"]] = Some(false);
        levels[c.index["latch_b"]] = Some(true);
        levels[c.index["net3"]] = Some(true);
        assert_eq!(classify(&c, &levels, c.index["net3"]), Drive::Weak);
        levels[c.index["latch_b"]] = Some(false);
        levels[c.index["net3"]] = Some(false);
        assert_eq!(classify(&c, &levels, c.index["net3"]), Drive::Full);
    }

    #[test]
    fn a_level_in_doubt_counts() {
        let (cell, found) = case("clocked_inverter_latch");
        let c = Circuit::build(&cell).unwrap();
        let levels = levels_at(&c, &[("VDD", true), ("VSS", false), ("G", false), ("G_B", true), ("latch", true), ("latch_b", false)]);
        // D unknown: net1 and net2 may each conduct
        assert_eq!(classify(&c, &levels, c.index["net1"]), Drive::Full);
        assert_eq!(classify(&c, &levels, c.index["net2"]), Drive::Full);
        // net4 with no known level
        assert_eq!(classify(&c, &levels, c.index["net4"]), Drive::Full);
        assert!(left_out_at(&c, &found, &levels).unwrap().is_empty());
    }

    #[test]
    fn a_row_without_a_pin_or_with_a_foreign_net_fails() {
        let (cell, found) = case("clocked_inverter_latch");
        let seeds = BTreeMap::from([("latch".to_string(), 1), ("latch_b".to_string(), 0)]);
        let pins = BTreeMap::from([("G".to_string(), 0)]);
        assert!(left_out_of(&cell, &found, &pins, &seeds).unwrap_err().0.contains("pin D"));
        let pins = BTreeMap::from([("G".to_string(), 0), ("D".to_string(), 0)]);
        let foreign = BTreeMap::from([("nokit_net".to_string(), 1)]);
        assert!(left_out_of(&cell, &found, &pins, &foreign).unwrap_err().0.contains("nokit_net"));
        let (other, _) = kit_cell("sg13g2_dlhrq_1");
        assert!(left_out_of(&other, &found, &pins, &seeds).unwrap_err().0.contains("sg13g2_dlhrq_1"));
    }
}
