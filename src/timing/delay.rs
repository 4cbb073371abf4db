//! Delay, output transition and energy of the discovered delay arcs. One deck per arc and input
//! slew runs every side state that the arc's `when` allows, for each of its output edges, at
//! every load; per point and output edge the slowest side state stands for the arc. A side
//! state in which the output does not move does not constrain the arc.

use super::deck::{self, Deck};
use super::stimulus::{arc_edges, arc_segments, Storage};
use super::{Bench, Edge, Table};
use crate::discover::function::Arc;
use crate::liberty::model::{NamedTable, PowerModel, TimingModel};
use crate::sim::Pool;
use crate::{fail, Result};

/// One output edge of an arc at one point, from the side state that was slowest.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayMeasurement {
    /// Output edge.
    pub edge: Edge,
    pub delay: f64,
    pub transition: f64,
    /// Joules beyond leakage and the loads' CV², over the segment's window.
    pub energy: f64,
    /// Side state that was slowest.
    pub side: String,
}

/// The candidate with the longest delay; the first of equals.
pub fn slowest(candidates: &[DelayMeasurement]) -> Option<&DelayMeasurement> {
    let mut best: Option<&DelayMeasurement> = None;
    for c in candidates {
        if best.is_none_or(|b| c.delay > b.delay) {
            best = Some(c);
        }
    }
    best
}

fn arc_name(arc: &Arc) -> String {
    format!("{} from {} ({})", arc.pin, arc.related_pin, arc.timing_type)
}

/// Distinct slews of `points` in first-seen order, each with its distinct loads.
fn by_slew(points: &[(f64, f64)]) -> Vec<(f64, Vec<f64>)> {
    let mut groups: Vec<(f64, Vec<f64>)> = Vec::new();
    for &(slew, load) in points {
        match groups.iter_mut().find(|(s, _)| *s == slew) {
            Some((_, loads)) => {
                if !loads.contains(&load) {
                    loads.push(load)
                }
            }
            None => groups.push((slew, vec![load])),
        }
    }
    groups
}

/// The output edges of an arc, rise before fall; each point of the arc measures every one.
pub fn output_edges(arc: &Arc) -> Result<Vec<Edge>> {
    let mut outputs: Vec<Edge> = arc_edges(arc)?.into_iter().map(|(_, o)| o).collect();
    outputs.sort();
    outputs.dedup();
    Ok(outputs)
}

/// Every slew by every load, slew by slew.
pub fn grid_points(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    slews.iter().flat_map(|&s| loads.iter().map(move |&l| (s, l))).collect()
}

/// The decks of one arc, one per distinct slew of `points`.
pub fn arc_decks(bench: &Bench, arc: &Arc, points: &[(f64, f64)]) -> Result<(Vec<Deck>, Vec<Edge>)> {
    let storage = Storage::of(bench.found)?;
    let timed = arc_segments(&storage, arc)?;
    let outputs = output_edges(arc)?;
    let segments: Vec<_> = timed.iter().map(|(s, _)| s.clone()).collect();
    // The deck names the moving pin only, so that the arcs of every output from that pin
    // render the same deck and the cache runs it once.
    let name = format!("edges of {}", arc.related_pin);
    let mut decks = Vec::new();
    for (slew, loads) in by_slew(points) {
        decks.push(deck::deck(bench, &storage, &name, segments.clone(), slew, &loads, deck::Extra::Crossings, 0.0)?);
    }
    Ok((decks, outputs))
}

/// Direct runs at arbitrary (input slew, load) points of one arc, one deck per distinct slew;
/// for each point one measurement per output edge of the arc, rise before fall.
pub fn measure_arc(bench: &Bench, pool: &Pool, arc: &Arc, points: &[(f64, f64)]) -> Result<Vec<Vec<DelayMeasurement>>> {
    let sides = measure_sides(bench, pool, arc, points)?;
    let mut out = Vec::with_capacity(points.len());
    for (&(slew, load), edges) in points.iter().zip(sides) {
        let mut measured = Vec::new();
        for (edge, candidates) in edges {
            match slowest(&candidates) {
                Some(m) => measured.push(m.clone()),
                None => fail!("arc {} at slew {slew:e} s, load {load:e} F: no side state makes {} {}", arc_name(arc), arc.pin, edge.name()),
            }
        }
        out.push(measured);
    }
    Ok(out)
}

/// Every side state in which the output moved, for one output edge at one point.
pub type Sides = (Edge, Vec<DelayMeasurement>);

/// Like `measure_arc`, but every side state in which the output moved, for each point and
/// output edge.
pub fn measure_sides(bench: &Bench, pool: &Pool, arc: &Arc, points: &[(f64, f64)]) -> Result<Vec<Vec<Sides>>> {
    if points.is_empty() {
        fail!("arc {}: no point to measure", arc_name(arc))
    }
    let storage = Storage::of(bench.found)?;
    let timed = arc_segments(&storage, arc)?;
    let (decks, outputs) = arc_decks(bench, arc, points)?;
    let records = deck::run(bench, pool, &decks).map_err(|e| crate::Error(format!("arc {}: {e}", arc_name(arc))))?;

    let mut out = Vec::with_capacity(points.len());
    for &(slew, load) in points {
        let d = decks.iter().position(|d| d.slew == slew).unwrap();
        let deck = &decks[d];
        let i = deck.loads.iter().position(|&l| l == load).unwrap();
        let mut measured = Vec::new();
        for &edge in &outputs {
            let mut candidates = Vec::new();
            for (k, ((segment, expected), r)) in timed.iter().zip(&records[d][i]).enumerate() {
                if *expected != edge {
                    continue;
                }
                let Some(crossing) = r.crossings.get(&arc.pin) else { continue };
                if crossing.edge != edge {
                    fail!(
                        "arc {} at slew {slew:e} s, load {load:e} F: {} went {} where the side state {} should make it {}",
                        arc_name(arc),
                        arc.pin,
                        crossing.edge.name(),
                        segment.label,
                        edge.name()
                    )
                }
                let input = segment.moving.as_ref().map(|(_, e)| *e).unwrap();
                let (delay, transition) = deck::delay_and_transition(bench, deck, input, crossing);
                if !(delay > 0.0 && transition > 0.0) {
                    fail!(
                        "arc {} at slew {slew:e} s, load {load:e} F, {}: delay {delay:e} s and transition {transition:e} s must both be positive",
                        arc_name(arc),
                        segment.label
                    )
                }
                candidates.push(DelayMeasurement { edge, delay, transition, energy: deck::energy(bench, deck, i, k, r), side: segment.label.clone() });
            }
            measured.push((edge, candidates));
        }
        out.push(measured);
    }
    Ok(out)
}

/// A table on the grid. Timing tables index the input slew as `input_net_transition`, power
/// tables as `input_transition_time`, as the kit's templates do.
fn named(kind: &str, slews: &[f64], loads: &[f64], values: Vec<Vec<f64>>) -> Result<NamedTable> {
    let slew = if kind.ends_with("_power") { "input_transition_time" } else { "input_net_transition" };
    Ok(NamedTable {
        kind: kind.to_string(),
        variable_1: slew.to_string(),
        variable_2: Some("total_output_net_capacitance".to_string()),
        table: Table::new(slews.to_vec(), loads.to_vec(), values)?,
    })
}

/// The timing group and its internal_power group of one arc on a grid.
pub fn delay_tables(bench: &Bench, pool: &Pool, arc: &Arc, slews: &[f64], loads: &[f64]) -> Result<(TimingModel, PowerModel)> {
    let points = grid_points(slews, loads);
    let measured = measure_arc(bench, pool, arc, &points)?;
    let edges: Vec<Edge> = measured[0].iter().map(|m| m.edge).collect();

    let mut timing = Vec::new();
    let mut power = Vec::new();
    for (e, edge) in edges.iter().enumerate() {
        let grid = |pick: &dyn Fn(&DelayMeasurement) -> f64| -> Vec<Vec<f64>> {
            slews.iter().enumerate().map(|(i, _)| (0..loads.len()).map(|j| pick(&measured[i * loads.len() + j][e])).collect()).collect()
        };
        let name = edge.name();
        timing.push(named(&format!("cell_{name}"), slews, loads, grid(&|m| m.delay))?);
        timing.push(named(&format!("{name}_transition"), slews, loads, grid(&|m| m.transition))?);
        power.push(named(&format!("{name}_power"), slews, loads, grid(&|m| m.energy))?);
    }
    Ok((
        TimingModel {
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: arc.timing_sense.clone(),
            when: arc.when.clone(),
            tables: timing,
        },
        PowerModel { related_pin: Some(arc.related_pin.clone()), when: arc.when.clone(), tables: power },
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn m(delay: f64, side: &str) -> DelayMeasurement {
        DelayMeasurement { edge: Edge::Fall, delay, transition: 1e-11, energy: 1e-15, side: side.into() }
    }

    #[test]
    fn the_slowest_side_state_wins_in_either_order() {
        let a = [m(1.1e-10, "fast"), m(1.4e-10, "slow")];
        assert_eq!(slowest(&a).unwrap().side, "slow");
        let b = [m(1.4e-10, "slow"), m(1.1e-10, "fast")];
        assert_eq!(slowest(&b).unwrap().side, "slow");
        assert!(slowest(&[]).is_none());
    }

    #[test]
    fn power_tables_name_their_slew_axis_as_power_templates_do() {
        let values = vec![vec![1.0, 2.0], vec![3.0, 4.0]];
        assert_eq!(named("rise_power", &[1.0, 2.0], &[1.0, 2.0], values.clone()).unwrap().variable_1, "input_transition_time");
        assert_eq!(named("cell_rise", &[1.0, 2.0], &[1.0, 2.0], values).unwrap().variable_1, "input_net_transition");
    }

    #[test]
    fn points_group_by_slew_with_distinct_loads() {
        let g = by_slew(&[(1.0, 5.0), (2.0, 5.0), (1.0, 7.0), (1.0, 5.0)]);
        assert_eq!(g, vec![(1.0, vec![5.0, 7.0]), (2.0, vec![5.0])]);
    }
}
