//! Renders and runs the timing decks, one transient per load over a run of segments.

use std::collections::BTreeMap;

use super::record::{self, SegmentRecord};
use super::stimulus::{input_offset, pwl, waves, Layout, Segment, Storage};
use super::{Bench, Edge};
use crate::qcrit::deck::{port_net, probe};
use crate::sim::template::{load, render};
use crate::sim::{Job, Pool};
use crate::{fail, Error, Result};

/// Time step cap of every timing deck. Ramps and the preparation edges are PWL vertices, so
/// ngspice places breakpoints on them; the cap bounds the step between them.
pub const STEP_CAP: f64 = 10e-12;

/// Gap between preparation steps, and the full ramp of a preparation edge.
pub const GAP: f64 = 0.5e-9;
pub const QUICK: f64 = 30e-12;

/// Settling time after a write and after the measured ramp: a fixed part and one that grows
/// with the load. The deck checks that every output has settled by then.
pub const SETTLE: f64 = 1.5e-9;
pub const SETTLE_PER_FARAD: f64 = 30e-9 / 1e-12;

/// An output has settled when it lies within this share of the supply of a rail.
pub const SETTLED: f64 = 0.02;

/// One rendered deck and what its records mean.
#[derive(Debug, Clone)]
pub struct Deck {
    pub job: Job,
    pub segments: Vec<Segment>,
    pub loads: Vec<f64>,
    pub settles: Vec<f64>,
    pub layout: Layout,
    pub slew: f64,
    /// Whether each segment prints the crossings of every output that moved.
    pub crossings: bool,
}

fn number(x: f64) -> String {
    format!("{x:.9e}")
}

fn values<const N: usize>(pairs: [(&'static str, String); N]) -> BTreeMap<&'static str, String> {
    pairs.into_iter().collect()
}

/// Settling time at one load, at least `floor`.
pub fn settle(load: f64, floor: f64) -> f64 {
    (SETTLE + SETTLE_PER_FARAD * load).max(floor)
}

/// What a deck prints beyond each segment's supply, pin charge and output levels.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Extra {
    None,
    /// Threshold crossings of every output, so that the arcs of all outputs from one pin
    /// share a deck.
    Crossings,
    /// Every net's voltage at the start of each edge.
    Nets,
}

/// A deck that runs `segments` once for each load, every output loaded alike, with the
/// measured edges at table slew `slew`, and settling at least `floor` before and after each.
#[allow(clippy::too_many_arguments)]
pub fn deck(
    bench: &Bench,
    storage: &Storage,
    name: &str,
    segments: Vec<Segment>,
    slew: f64,
    loads: &[f64],
    extra: Extra,
    floor: f64,
) -> Result<Deck> {
    let found = bench.found;
    let e = bench.electrical;
    let t = &e.thresholds;
    if loads.is_empty() {
        fail!("{name}: no load to run")
    }
    if !(slew > 0.0 && slew.is_finite()) {
        fail!("{name}: input slew {slew:e} s")
    }
    let layout = Layout::new(GAP, QUICK, t.full_ramp(slew, true), t.full_ramp(slew, false));
    let settles: Vec<f64> = loads.iter().map(|&l| settle(l, floor)).collect();

    // Pin sources and loads
    let mut pins = Vec::new();
    for (pin, wave) in waves(storage, &layout, &segments)? {
        pins.push(pwl(&pin.to_lowercase(), &port_net(found, &pin), &wave));
    }
    let load_lines: Vec<String> = found.outputs.iter().map(|o| format!("Cload_{} {} 0 {{load}}", o.to_lowercase(), port_net(found, o))).collect();

    // One run per load
    let vdd = e.vdd;
    let segment_template = load(bench.decks, "timing_segment.ctl")?;
    let crossing_template = load(bench.decks, "timing_crossing.ctl")?;
    let run_template = load(bench.decks, "timing_run.ctl")?;
    let mut runs = Vec::new();
    for (index, (&load_value, &settle_value)) in loads.iter().zip(&settles).enumerate() {
        let mut text = Vec::new();
        for (k, segment) in segments.iter().enumerate() {
            let at = |i: super::stimulus::Instant| number(i.at(settle_value));
            let (edge, end) = (at(layout.edge(k)), at(layout.end(k)));
            let mut levels = Vec::new();
            let mut fields = String::new();
            for (j, output) in found.outputs.iter().enumerate() {
                let net = port_net(found, output);
                levels.push(format!("meas tran before_{k}_{j} find v({net}) at={edge}"));
                levels.push(format!("meas tran after_{k}_{j} find v({net}) at={end}"));
                fields.push_str(&format!(" before_{output}=$&before_{k}_{j} after_{output}=$&after_{k}_{j}"));
            }
            let crossing = match extra {
                Extra::Crossings => {
                    let mut blocks = Vec::new();
                    for (j, output) in found.outputs.iter().enumerate() {
                        blocks.push(render(
                            &crossing_template,
                            &values([
                                ("segment", k.to_string()),
                                ("name", format!("{k}_{j}")),
                                ("watched", j.to_string()),
                                ("output", output.clone()),
                                ("half", number(vdd / 2.0)),
                                ("net", port_net(found, output)),
                                ("edge", edge.clone()),
                                ("end", end.clone()),
                                ("index", index.to_string()),
                                ("rise_delay", number(t.output_rise * vdd)),
                                ("rise_lower", number(t.slew_lower_rise * vdd)),
                                ("rise_upper", number(t.slew_upper_rise * vdd)),
                                ("fall_delay", number(t.output_fall * vdd)),
                                ("fall_lower", number(t.slew_lower_fall * vdd)),
                                ("fall_upper", number(t.slew_upper_fall * vdd)),
                            ]),
                        )?);
                    }
                    blocks.join("\n")
                }
                Extra::Nets => {
                    let mut lines = Vec::new();
                    let mut words = Vec::new();
                    for (i, net) in found.nets.iter().enumerate() {
                        let probe = probe(found, net);
                        lines.push(format!("meas tran net_{k}_{i} find v({probe}) at={edge}"));
                        words.push(format!("{probe}=$&net_{k}_{i}"));
                    }
                    format!("{}\necho nipcharge nets load={index} segment={k} {}", lines.join("\n"), words.join(" "))
                }
                Extra::None => String::new(),
            };
            let pin = segment.moving.as_ref().map(|(p, _)| p.as_str()).unwrap_or(&storage.clock).to_lowercase();
            text.push(render(
                &segment_template,
                &values([
                    ("segment", k.to_string()),
                    ("label", segment.label.clone()),
                    ("edge", edge),
                    ("end", end),
                    ("quiet", at(layout.quiet(k))),
                    ("pin", pin),
                    ("levels", levels.join("\n")),
                    ("index", index.to_string()),
                    ("fields", fields),
                    ("crossing", crossing.trim_end().to_string()),
                ]),
            )?);
        }
        runs.push(render(
            &run_template,
            &values([
                ("index", index.to_string()),
                ("load", number(load_value)),
                ("settle", number(settle_value)),
                ("tstep", number(STEP_CAP / 10.0)),
                ("tmax", number(STEP_CAP)),
                ("stop", number(layout.stop(segments.len()).at(settle_value))),
                ("segments", text.join("\n")),
            ]),
        )?);
    }

    let (models, temperature) = bench.models.lines(&e.condition());
    let connections: Vec<String> = found.ports.iter().map(|p| port_net(found, p)).collect();
    let text = render(
        &load(bench.decks, "timing.sp")?,
        &values([
            ("cell", found.cell.clone()),
            ("what", format!("{name}, slew {slew:.4e} s, {} segments, {} loads", segments.len(), loads.len())),
            ("models", models),
            ("netlist", bench.netlist.display().to_string()),
            ("temperature", temperature),
            ("vdd", format!("{vdd}")),
            ("load", number(loads[0])),
            ("settle", number(settles[0])),
            ("options", crate::qcrit::OPTIONS.to_string()),
            ("pins", pins.join("\n")),
            ("connections", connections.join(" ")),
            ("loads", load_lines.join("\n")),
            ("runs", runs.join("\n")),
        ]),
    )?;
    Ok(Deck {
        job: Job { name: format!("{} {name} slew {slew:.4e}", found.cell), deck: text },
        segments,
        loads: loads.to_vec(),
        settles,
        layout,
        slew,
        crossings: extra == Extra::Crossings,
    })
}

/// Records of one deck, with every output settled at a rail at the start of each measured
/// edge and at the end of its window, and a crossing for each output that moved.
pub fn judge(bench: &Bench, deck: &Deck, stdout: &str) -> Result<Vec<Vec<SegmentRecord>>> {
    let vdd = bench.electrical.vdd;
    let records = record::parse(stdout, &bench.found.outputs, deck.loads.len(), deck.segments.len())?;
    for (i, row) in records.iter().enumerate() {
        for (k, r) in row.iter().enumerate() {
            if deck.crossings {
                check_crossings(r, vdd).map_err(|e| Error(format!("{}: segment {k} ({}), load {:e} F: {e}", deck.job.name, deck.segments[k].label, deck.loads[i])))?;
            }
            for (when, levels) in [("at the edge", &r.before), ("at the end of the window", &r.after)] {
                for (output, &v) in levels {
                    if v.abs() > SETTLED * vdd && (v - vdd).abs() > SETTLED * vdd {
                        fail!(
                            "{}: {output} is at {v:.4} V {when} of segment {k} ({}), load {:e} F; it has not settled",
                            deck.job.name,
                            deck.segments[k].label,
                            deck.loads[i]
                        )
                    }
                }
            }
        }
    }
    Ok(records)
}

/// Each output that crossed mid-rail between the edge and the end of the window has a crossing
/// in its direction, and no other output has one.
fn check_crossings(r: &SegmentRecord, vdd: f64) -> Result<()> {
    for (output, &before) in &r.before {
        let after = r.after[output];
        let moved = match (before > vdd / 2.0, after > vdd / 2.0) {
            (false, true) => Some(Edge::Rise),
            (true, false) => Some(Edge::Fall),
            _ => None,
        };
        match (moved, r.crossings.get(output)) {
            (None, None) => {}
            (Some(edge), Some(c)) if c.edge == edge => {}
            (Some(edge), None) => fail!("{output} went {} with no crossing", edge.name()),
            (moved, Some(c)) => fail!("{output} has a {} crossing but went {}", c.edge.name(), moved.map_or("nowhere", Edge::name)),
        }
    }
    Ok(())
}

/// Runs every deck on the pool and judges its records.
pub fn run(bench: &Bench, pool: &Pool, decks: &[Deck]) -> Result<Vec<Vec<Vec<SegmentRecord>>>> {
    let jobs: Vec<Job> = decks.iter().map(|d| d.job.clone()).collect();
    let outcomes = pool.run_all(&jobs, |job, stdout| {
        let deck = decks.iter().find(|d| d.job.name == job.name).ok_or_else(|| Error(format!("job {} has no deck", job.name)))?;
        judge(bench, deck, stdout).map(|_| ())
    });
    let mut all = Vec::with_capacity(decks.len());
    for (deck, outcome) in decks.iter().zip(outcomes) {
        all.push(judge(bench, deck, &outcome?.stdout)?);
    }
    Ok(all)
}

/// Energy that the supply gave over a segment's window beyond leakage, less the load's CV²
/// for each output that rose.
pub fn energy(bench: &Bench, deck: &Deck, load: usize, k: usize, r: &SegmentRecord) -> f64 {
    let vdd = bench.electrical.vdd;
    let settle = deck.settles[load];
    let window = deck.layout.end(k).at(settle) - deck.layout.edge(k).at(settle);
    let drawn = -vdd * r.supply;
    let leakage = -vdd * r.quiet * window;
    let half = vdd / 2.0;
    let rising = r.before.iter().filter(|(o, &b)| b < half && r.after[*o] > half).count();
    drawn - leakage - rising as f64 * deck.loads[load] * vdd * vdd
}

/// Delay and transition of a segment's crossing.
pub fn delay_and_transition(bench: &Bench, deck: &Deck, input: Edge, crossing: &record::Crossing) -> (f64, f64) {
    let t = &bench.electrical.thresholds;
    let start = input_offset(t, &deck.layout, input);
    (crossing.delay - start, (crossing.upper - crossing.lower).abs() * t.slew_derate)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::timing::record::Crossing;

    fn moved(q: (f64, f64), crossing: Option<Edge>) -> SegmentRecord {
        SegmentRecord {
            supply: 0.0,
            quiet: 0.0,
            pin: 0.0,
            before: [("Q".to_string(), q.0)].into(),
            after: [("Q".to_string(), q.1)].into(),
            crossings: crossing.map(|edge| ("Q".to_string(), Crossing { edge, delay: 1e-10, lower: 0.9e-10, upper: 1.1e-10 })).into_iter().collect(),
            nets: BTreeMap::new(),
        }
    }

    #[test]
    fn a_move_needs_its_crossing_and_a_crossing_its_move() {
        assert!(check_crossings(&moved((0.0, 1.2), Some(Edge::Rise)), 1.2).is_ok());
        assert!(check_crossings(&moved((1.2, 1.2), None), 1.2).is_ok());
        assert!(check_crossings(&moved((0.0, 1.2), None), 1.2).is_err());
        assert!(check_crossings(&moved((0.0, 1.2), Some(Edge::Fall)), 1.2).is_err());
        assert!(check_crossings(&moved((0.0, 0.0), Some(Edge::Rise)), 1.2).is_err());
    }
}
