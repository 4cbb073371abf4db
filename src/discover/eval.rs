//! Ternary switch-level evaluation on the conduction paths.

use std::collections::BTreeMap;

use super::paths::{Circuit, Path};
use crate::{fail, Result};

/// A net's level: `Some(true)` high, `Some(false)` low, `None` unknown.
pub type Level = Option<bool>;

/// Conduction of a set of paths: (surely one conducts, possibly one conducts).
fn conducts(paths: &[Path], levels: &[Level]) -> (bool, bool) {
    let mut sure = false;
    let mut possible = false;
    for p in paths {
        let mut all_sure = true;
        let mut any_off = false;
        for lit in &p.literals {
            match levels[lit.net] {
                Some(v) if v == lit.level => {}
                Some(_) => {
                    any_off = true;
                    break;
                }
                None => all_sure = false,
            }
        }
        if !any_off {
            possible = true;
            if all_sure {
                sure = true;
            }
        }
    }
    (sure, possible)
}

/// One net's next level from its pull paths. A net with neither path on keeps its level.
pub fn next_level(circuit: &Circuit, net: usize, levels: &[Level]) -> Level {
    let (up_sure, up_possible) = conducts(&circuit.pull_up[net], levels);
    let (down_sure, down_possible) = conducts(&circuit.pull_down[net], levels);
    if up_sure && !down_possible {
        Some(true)
    } else if down_sure && !up_possible {
        Some(false)
    } else if !up_possible && !down_possible {
        levels[net]
    } else {
        None
    }
}

/// Settles the cell under fixed inputs, starting from `seed` (unknown where `None`).
/// Inputs and rails are forced. The seeded nets are first held while the rest follow them,
/// so that an unknown clock buffer can't wash out a seeded loop before its own input has
/// reached it; then every net is updated in place until nothing changes.
pub fn settle(circuit: &Circuit, inputs: &BTreeMap<usize, bool>, seed: &[Level]) -> Result<Vec<Level>> {
    let mut levels: Vec<Level> = seed.to_vec();
    levels[circuit.vdd] = Some(true);
    levels[circuit.vss] = Some(false);
    for (&net, &v) in inputs {
        levels[net] = Some(v);
    }
    let driven = circuit.driven();
    let free: Vec<usize> = driven.iter().copied().filter(|&n| seed[n].is_none()).collect();
    let limit = 4 * circuit.names.len() + 8;
    for nets in [&free, &driven] {
        let mut settled = false;
        for _ in 0..limit {
            let mut changed = false;
            for &n in nets.iter() {
                let next = next_level(circuit, n, &levels);
                if levels[n] != next {
                    levels[n] = next;
                    changed = true;
                }
            }
            if !changed {
                settled = true;
                break;
            }
        }
        if !settled {
            let moving: Vec<&str> = nets
                .iter()
                .filter(|&&n| next_level(circuit, n, &levels) != levels[n])
                .map(|&n| circuit.name(n))
                .collect();
            let inputs_text: Vec<String> = inputs.iter().map(|(&n, &v)| format!("{}={}", circuit.name(n), v as u8)).collect();
            fail!(
                "switch-level evaluation did not settle within {} passes under {}; still moving: {}",
                limit,
                inputs_text.join(" "),
                moving.join(" ")
            );
        }
    }
    Ok(levels)
}

/// All input vectors in binary order, the first input being the most significant bit.
pub fn vectors(inputs: &[usize]) -> Vec<BTreeMap<usize, bool>> {
    let k = inputs.len();
    (0..(1usize << k))
        .map(|code| {
            inputs
                .iter()
                .enumerate()
                .map(|(i, &net)| (net, code >> (k - 1 - i) & 1 == 1))
                .collect()
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::spice::read_cell;
    use std::path::Path;

    fn clocked_inverter() -> Circuit {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/discovery/clocked_inverter.sp");
        Circuit::build(&read_cell(&path, "clocked_inverter").unwrap()).unwrap()
    }

    /// Y after settling with D at `data`, EN at `enable` (unknown where `None`) and Y seeded.
    fn output(c: &Circuit, data: bool, enable: Level, stored: Level) -> Level {
        let mut inputs = BTreeMap::from([(c.index["D"], data)]);
        if let Some(level) = enable {
            inputs.insert(c.index["EN"], level);
        }
        let mut seed = vec![None; c.names.len()];
        seed[c.index["Y"]] = stored;
        settle(c, &inputs, &seed).unwrap()[c.index["Y"]]
    }

    #[test]
    fn enable_off_keeps_the_stored_level() {
        let c = clocked_inverter();
        for data in [false, true] {
            assert_eq!(output(&c, data, Some(false), Some(true)), Some(true), "D={}", data as u8);
            assert_eq!(output(&c, data, Some(false), Some(false)), Some(false), "D={}", data as u8);
            assert_eq!(output(&c, data, Some(false), None), None, "D={}", data as u8);
        }
    }

    #[test]
    fn unknown_enable_makes_the_output_unknown() {
        let c = clocked_inverter();
        assert_eq!(output(&c, false, None, Some(false)), None);
        assert_eq!(output(&c, false, None, None), None);
        assert_eq!(output(&c, true, None, Some(true)), None);

        // A stored 1 with only its pull-up in doubt stays 1 in the circuit whichever way EN
        // resolves, but the rule is conservative: a net that some path may drive keeps no
        // level that a sure path does not give it.
        assert_eq!(output(&c, false, None, Some(true)), None);
    }

    #[test]
    fn enable_on_follows_the_data() {
        let c = clocked_inverter();
        for stored in [Some(false), Some(true), None] {
            assert_eq!(output(&c, false, Some(true), stored), Some(true));
            assert_eq!(output(&c, true, Some(true), stored), Some(false));
        }
    }

    #[test]
    fn unknown_data_with_enable_on_gives_unknown() {
        let c = clocked_inverter();
        let mut inputs = BTreeMap::from([(c.index["EN"], true)]);
        for stored in [Some(false), Some(true)] {
            let mut seed = vec![None; c.names.len()];
            seed[c.index["Y"]] = stored;
            assert_eq!(settle(&c, &inputs, &seed).unwrap()[c.index["Y"]], None);
        }
        inputs.insert(c.index["D"], true);
        assert_eq!(settle(&c, &inputs, &vec![None; c.names.len()]).unwrap()[c.index["Y"]], Some(false));
    }
}
