//! Input-pin energy, pin capacitance and leakage. An input's own energy and capacitance come
//! from its edges that switch no output, taken over every side state and stored value and
//! averaged. Leakage is the supply power of each held state at its DC operating point.

use std::collections::BTreeMap;

use super::deck::{self, Deck};
use super::record::{parse_held, SegmentRecord};
use super::stimulus::{leakage_segments, pin_segments, Segment, Storage};
use super::{Bench, Edge, Table};
use crate::liberty::model::{Leakage, NamedTable, PowerModel};
use crate::qcrit::deck::port_net;
use crate::sim::template::{load, render};
use crate::sim::{Job, Pool};
use crate::{fail, Result};

/// Load on every output while an input moves alone.
pub const QUIET_LOAD: f64 = 1e-15;

/// Input slew of the capacitance runs: the smallest slew of the kit's index grid.
pub const CAPACITANCE_SLEW: f64 = 18.6e-12;

/// Settling time of a leakage state before its supply current is taken.
pub const LEAKAGE_SETTLE: f64 = 10e-9;

/// Whether no output crossed mid-rail between the edge and the end of the window.
fn quiet(r: &SegmentRecord, vdd: f64) -> bool {
    r.before.iter().all(|(o, &b)| (b > vdd / 2.0) == (r.after[o] > vdd / 2.0))
}

/// Energy and charge of each quiet edge of `pin` at one slew, by edge.
struct PinEdges {
    energy: BTreeMap<Edge, Vec<f64>>,
    charge: BTreeMap<Edge, Vec<f64>>,
}

/// The deck that moves `pin` alone from every side state and stored value, at `slew`.
pub fn pin_deck(bench: &Bench, storage: &Storage, pin: &str, slew: f64) -> Result<Deck> {
    deck::deck(bench, storage, &format!("input {pin}"), pin_segments(storage, pin)?, slew, &[QUIET_LOAD], deck::Extra::None, 0.0)
}

fn pin_edges(bench: &Bench, deck: &Deck, records: &[Vec<SegmentRecord>], pin: &str) -> Result<PinEdges> {
    let vdd = bench.electrical.vdd;
    let mut edges = PinEdges { energy: BTreeMap::new(), charge: BTreeMap::new() };
    for (k, (segment, r)) in deck.segments.iter().zip(&records[0]).enumerate() {
        if !quiet(r, vdd) {
            continue;
        }
        let (_, edge) = segment.moving.clone().unwrap();
        edges.energy.entry(edge).or_default().push(deck::energy(bench, deck, 0, k, r));
        edges.charge.entry(edge).or_default().push(r.pin.abs());
    }
    for edge in [Edge::Rise, Edge::Fall] {
        if !edges.energy.contains_key(&edge) {
            fail!("{}: every {} of {pin} at slew {:e} s switches an output", bench.found.cell, edge.name(), deck.slew)
        }
    }
    Ok(edges)
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

/// Each input's own energy, rise and fall over the input slews, as an internal_power group
/// of the pin: the mean over its edges that switch no output.
pub fn input_power(bench: &Bench, pool: &Pool, slews: &[f64]) -> Result<Vec<(String, PowerModel)>> {
    let storage = Storage::of(bench.found)?;
    let mut decks = Vec::new();
    for pin in &storage.inputs {
        for &slew in slews {
            decks.push(pin_deck(bench, &storage, pin, slew)?);
        }
    }
    let records = deck::run(bench, pool, &decks)?;

    let mut out = Vec::new();
    for (p, pin) in storage.inputs.iter().enumerate() {
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        for s in 0..slews.len() {
            let d = p * slews.len() + s;
            let edges = pin_edges(bench, &decks[d], &records[d], pin)?;
            rise.push(vec![mean(&edges.energy[&Edge::Rise])]);
            fall.push(vec![mean(&edges.energy[&Edge::Fall])]);
        }
        let table = |kind: &str, values| -> Result<NamedTable> {
            Ok(NamedTable { kind: kind.into(), variable_1: "input_transition_time".into(), variable_2: None, table: Table::new(slews.to_vec(), vec![], values)? })
        };
        out.push((pin.clone(), PowerModel { related_pin: None, when: None, tables: vec![table("rise_power", rise)?, table("fall_power", fall)?] }));
    }
    Ok(out)
}

/// Pin capacitance of every input as charge over swing, rising and falling, at `slew`: the
/// mean over the pin's edges that switch no output.
pub fn pin_capacitance_at(bench: &Bench, pool: &Pool, slew: f64) -> Result<Vec<(String, f64, f64)>> {
    let storage = Storage::of(bench.found)?;
    let decks: Vec<Deck> = storage.inputs.iter().map(|pin| pin_deck(bench, &storage, pin, slew)).collect::<Result<_>>()?;
    let records = deck::run(bench, pool, &decks)?;
    let vdd = bench.electrical.vdd;
    let mut out = Vec::new();
    for ((pin, deck), records) in storage.inputs.iter().zip(&decks).zip(&records) {
        let edges = pin_edges(bench, deck, records, pin)?;
        out.push((pin.clone(), mean(&edges.charge[&Edge::Rise]) / vdd, mean(&edges.charge[&Edge::Fall]) / vdd));
    }
    Ok(out)
}

/// Pin capacitance of every input at the smallest slew of the kit's index grid.
pub fn pin_capacitance(bench: &Bench, pool: &Pool) -> Result<Vec<(String, f64, f64)>> {
    pin_capacitance_at(bench, pool, CAPACITANCE_SLEW)
}

/// Liberty `when` of a held state over the inputs and then the outputs, in discovery's order.
pub fn state_when(inputs: &[(String, bool)], outputs: &[(String, bool)]) -> String {
    inputs.iter().chain(outputs).map(|(p, l)| if *l { p.clone() } else { format!("!{p}") }).collect::<Vec<_>>().join("&")
}

/// Leakage power of every input vector with each stored value that it can hold, and their
/// mean as the cell's figure. A vector that cannot hold both values gives one state; both of
/// its runs are averaged.
pub fn leakage(bench: &Bench, pool: &Pool) -> Result<Vec<Leakage>> {
    leakage_after(bench, pool, LEAKAGE_SETTLE)
}

/// Leakage states as `leakage` gives them, each seeded from the transient `settle` after its
/// pins last moved.
///
/// A transient leaves stack nodes charging through subthreshold current for far longer than
/// any window we could afford, so the supply current there is several times the leakage. The
/// transient only reaches each state; a DC operating point of every state, seeded with
/// `.nodeset` from the transient's nets, gives the power.
pub fn leakage_after(bench: &Bench, pool: &Pool, settle: f64) -> Result<Vec<Leakage>> {
    let found = bench.found;
    let storage = Storage::of(found)?;
    let segments: Vec<Segment> = leakage_segments(&storage)?;
    let deck = deck::deck(bench, &storage, "leakage", segments, CAPACITANCE_SLEW, &[QUIET_LOAD], deck::Extra::Nets, settle)?;
    let records = deck::run(bench, pool, std::slice::from_ref(&deck))?.remove(0).remove(0);
    let vdd = bench.electrical.vdd;

    // One copy of the cell per state, all solved in one operating point
    let mut states = String::new();
    let mut prints = String::new();
    for (k, (segment, r)) in deck.segments.iter().zip(&records).enumerate() {
        let net = |n: &str| format!("{}_{k}", port_net(found, n));
        states.push_str(&format!("* state {k}: {}\nVdd_{k} {} 0 {{vdd}}\nVss_{k} {} 0 0\n", segment.label, net(&found.vdd), net(&found.vss)));
        for pin in &storage.inputs {
            states.push_str(&format!("Vpin_{k}_{} {} 0 {}\n", pin.to_lowercase(), net(pin), if segment.side[pin] { "{vdd}" } else { "0" }));
        }
        let ports: Vec<String> = found.ports.iter().map(|p| net(p)).collect();
        states.push_str(&format!("Xcell_{k} {} {}\n", ports.join(" "), found.cell));
        let seeds: Vec<String> = r
            .nets
            .iter()
            .map(|(probe, v)| match probe.strip_prefix("xcell.") {
                Some(inner) => format!("v(xcell_{k}.{inner})={v:.6e}"),
                None => format!("v({probe}_{k})={v:.6e}"),
            })
            .collect();
        if seeds.is_empty() {
            fail!("{}: leakage state {} has no net voltages to seed", found.cell, segment.label)
        }
        states.push_str(&format!(".nodeset {}\n", seeds.join(" ")));
        let mut words = format!("let supply_{k} = i(vdd_{k})\n");
        let mut fields = format!("state={k} supply=$&supply_{k}");
        for (j, output) in storage.outputs.iter().enumerate() {
            words.push_str(&format!("let out_{k}_{j} = v({})\n", net(output)));
            fields.push_str(&format!(" out_{output}=$&out_{k}_{j}"));
        }
        prints.push_str(&format!("{words}echo nipcharge held {fields}\n"));
    }
    let (models, temperature) = bench.models.lines(&bench.electrical.condition());
    let pairs: [(&'static str, String); 9] = [
        ("cell", found.cell.clone()),
        ("count", deck.segments.len().to_string()),
        ("models", models),
        ("netlist", bench.netlist.display().to_string()),
        ("temperature", temperature),
        ("vdd", format!("{vdd}")),
        ("options", crate::qcrit::OPTIONS.to_string()),
        ("states", states.trim_end().to_string()),
        ("prints", prints.trim_end().to_string()),
    ];
    let text = render(&load(bench.decks, "timing_leakage.sp")?, &pairs.into_iter().collect())?;
    let job = Job { name: format!("{} leakage operating points", found.cell), deck: text };
    let outputs = &storage.outputs;
    let count = deck.segments.len();
    let outcome = pool.run_all(std::slice::from_ref(&job), |_, stdout| parse_held(stdout, outputs, count).map(|_| ())).remove(0)?;
    let held = parse_held(&outcome.stdout, outputs, count)?;

    let mut found_states: Vec<(String, Vec<f64>)> = Vec::new();
    for ((segment, r), h) in deck.segments.iter().zip(&records).zip(&held) {
        for output in outputs {
            let (before, after) = (r.before[output] > vdd / 2.0, h.outputs[output] > vdd / 2.0);
            if before != after {
                fail!("{}: the operating point of leakage state {} loses {output}, which the transient held at {:.3} V", found.cell, segment.label, r.before[output])
            }
        }
        let watts = -vdd * h.supply;
        if watts.is_nan() || watts <= 0.0 {
            fail!("{}: leakage state {} draws {watts:e} W from the supply", found.cell, segment.label)
        }
        let inputs: Vec<(String, bool)> = storage.inputs.iter().map(|p| (p.clone(), segment.side[p])).collect();
        let levels: Vec<(String, bool)> = outputs.iter().map(|o| (o.clone(), h.outputs[o] > vdd / 2.0)).collect();
        let when = state_when(&inputs, &levels);
        match found_states.iter_mut().find(|(w, _)| *w == when) {
            Some((_, list)) => list.push(watts),
            None => found_states.push((when, vec![watts])),
        }
    }
    let mut out: Vec<Leakage> = found_states.iter().map(|(w, list)| Leakage { when: Some(w.clone()), watts: mean(list) }).collect();
    let average = mean(&out.iter().map(|l| l.watts).collect::<Vec<_>>());
    out.push(Leakage { when: None, watts: average });
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_state_is_written_over_inputs_then_outputs() {
        let inputs = [("CLK".to_string(), false), ("D".to_string(), true), ("RESET_B".to_string(), true)];
        let outputs = [("Q".to_string(), true), ("Q_N".to_string(), false)];
        assert_eq!(state_when(&inputs, &outputs), "!CLK&D&RESET_B&Q&!Q_N");
    }

    #[test]
    fn an_output_that_crosses_mid_rail_is_not_quiet() {
        let record = |before: f64, after: f64| SegmentRecord {
            supply: 0.0,
            quiet: 0.0,
            pin: 0.0,
            before: [("Q".to_string(), before)].into(),
            after: [("Q".to_string(), after)].into(),
            crossings: BTreeMap::new(),
            nets: BTreeMap::new(),
        };
        assert!(quiet(&record(0.0, 0.01), 1.2));
        assert!(quiet(&record(1.2, 1.19), 1.2));
        assert!(!quiet(&record(0.0, 1.2), 1.2));
        assert!(!quiet(&record(1.2, 0.0), 1.2));
    }
}
