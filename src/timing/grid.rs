//! Grid refinement and the points that the unseen-point check simulates.

use super::Table;
use crate::{fail, Result};

/// The accuracy bound of check C1 at a simulated value: 5 % of it or 2 ps, whichever is larger.
pub fn bound(simulated: f64) -> f64 {
    (0.05 * simulated.abs()).max(2e-12)
}

/// The bound of a constraint against each start apart, where the table holds the greatest
/// value over the starts and lies within `bound` of it.
pub fn start_bound(simulated: f64) -> f64 {
    2.0 * bound(simulated)
}

/// A value off the grid lies within the bound of the simulated one.
pub fn within_bound(table: f64, simulated: f64) -> bool {
    (table - simulated).abs() <= bound(simulated)
}

/// Share of the bound that a linear step between grid points may use up before the midpoint is
/// added. We take half, so that the unseen points in the middle of a cell, which see both axes
/// at once, keep the other half.
pub const REFINE_SHARE: f64 = 0.5;

/// Midpoint of every interval of an axis.
pub fn midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect()
}

/// The point of the last interval that the unseen check adds beside the midpoints: three
/// quarters of the way, so that it is neither a grid point nor a midpoint.
pub fn last_interval_point(axis: &[f64]) -> f64 {
    let n = axis.len();
    axis[n - 2] + 0.75 * (axis[n - 1] - axis[n - 2])
}

/// Points at which the unseen check compares a table with direct runs: the middle of every
/// cell of the grid, and one point in the last interval of both axes. A one-axis table gives
/// its midpoints and its last-interval point with `y` at zero.
pub fn unseen_points(table: &Table) -> Vec<(f64, f64)> {
    let xs = midpoints(&table.index_1);
    if table.index_2.is_empty() {
        let mut points: Vec<(f64, f64)> = xs.into_iter().map(|x| (x, 0.0)).collect();
        points.push((last_interval_point(&table.index_1), 0.0));
        return points;
    }
    let ys = midpoints(&table.index_2);
    let mut points = Vec::with_capacity(xs.len() * ys.len() + 1);
    for &x in &xs {
        for &y in &ys {
            points.push((x, y));
        }
    }
    points.push((last_interval_point(&table.index_1), last_interval_point(&table.index_2)));
    points
}

/// Whether the midpoint value of an interval lies further from the straight line between its
/// ends than the refinement allows. `resolution` is the uncertainty of each measured value (a
/// bisection's last bracket), which the limit leaves aside so that a point is added for a bend
/// and never for the search's own rounding.
pub fn needs_midpoint(low: f64, high: f64, middle: f64, resolution: f64) -> bool {
    let line = 0.5 * (low + high);
    (line - middle).abs() > REFINE_SHARE * bound(middle) + resolution
}

/// Inserts `x` into a rising axis, returning its index; a value already there is an error.
pub fn insert(axis: &mut Vec<f64>, x: f64) -> Result<usize> {
    if !x.is_finite() {
        fail!("cannot add {x} to an axis")
    }
    let at = axis.partition_point(|&a| a < x);
    if axis.get(at).is_some_and(|&a| (a - x).abs() <= 1e-9 * x.abs().max(1e-15)) {
        fail!("{x:e} is already a point of the axis")
    }
    axis.insert(at, x);
    Ok(at)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_five_per_cent_or_two_ps() {
        assert!((bound(100e-12) - 5e-12).abs() < 1e-24);
        assert!((bound(-100e-12) - 5e-12).abs() < 1e-24);
        assert_eq!(bound(20e-12), 2e-12);
        assert!(within_bound(104.99e-12, 100e-12));
        assert!(!within_bound(105.01e-12, 100e-12));
        assert!(within_bound(94.99e-12 + 0.02e-12, 100e-12));
        assert!(!within_bound(94.99e-12, 100e-12));
        assert!(within_bound(21.99e-12, 20e-12));
        assert!(!within_bound(22.01e-12, 20e-12));
    }

    #[test]
    fn midpoint_of_the_review_setup_case_is_added() {
        // setup of the first flip-flop over the first CLK-slew interval: 117.4 and 45.1 ps at
        // the ends, 65.5 ps in the middle, where a line gives 81.25 ps
        assert!(needs_midpoint(117.4e-12, 45.1e-12, 65.5e-12, 0.5e-12));
        // a straight stretch needs nothing
        assert!(!needs_midpoint(100e-12, 200e-12, 150.5e-12, 0.0));
    }

    #[test]
    fn midpoint_limit_is_half_the_bound() {
        // the line is at 150 ps and the bound at the midpoint's value is 5 % of it
        let just_inside = 150e-12 / (1.0 + 0.025) + 1e-16;
        let just_past = 150e-12 / (1.0 + 0.025) - 1e-14;
        assert!(!needs_midpoint(100e-12, 200e-12, just_inside, 0.0));
        assert!(needs_midpoint(100e-12, 200e-12, just_past, 0.0));
    }

    #[test]
    fn midpoint_limit_leaves_the_resolution_aside() {
        // near zero the bound is 2 ps, so the limit is 1 ps plus a 0.5 ps resolution
        assert!(!needs_midpoint(0.0, 2e-12, 2.49e-12, 0.5e-12));
        assert!(needs_midpoint(0.0, 2e-12, 2.51e-12, 0.5e-12));
        assert!(needs_midpoint(0.0, 2e-12, 2.01e-12, 0.0));
    }

    #[test]
    fn unseen_points_of_a_4x4_table_are_nine_midpoints_and_one_more() {
        let t = Table::new(vec![1.0, 2.0, 4.0, 8.0], vec![1.0, 3.0, 5.0, 7.0], vec![vec![0.0; 4]; 4]).unwrap();
        let points = unseen_points(&t);
        assert_eq!(points.len(), 10);
        assert_eq!(points[0], (1.5, 2.0));
        assert_eq!(points[8], (6.0, 6.0));
        assert_eq!(points[9], (7.0, 6.5));
    }

    #[test]
    fn unseen_points_of_a_one_axis_table() {
        let t = Table::new(vec![1.0, 2.0, 4.0], vec![], vec![vec![0.0]; 3]).unwrap();
        assert_eq!(unseen_points(&t), vec![(1.5, 0.0), (3.0, 0.0), (3.5, 0.0)]);
    }

    #[test]
    fn insert_keeps_the_axis_rising_and_refuses_a_repeat() {
        let mut axis = vec![1.0, 2.0, 4.0];
        assert_eq!(insert(&mut axis, 3.0).unwrap(), 2);
        assert_eq!(axis, vec![1.0, 2.0, 3.0, 4.0]);
        assert_eq!(insert(&mut axis, 0.5).unwrap(), 0);
        assert!(insert(&mut axis, 2.0).is_err());
        assert!(insert(&mut axis, f64::NAN).is_err());
    }
}
