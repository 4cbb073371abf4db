//! A Liberty table in SI units, with the bilinear interpolation that the unseen-point check and
//! the neighbour brackets use.

use serde::{Deserialize, Serialize};

use crate::{fail, Result};

/// `values[i][j]` belongs to `index_1[i]` and `index_2[j]`. A one-axis table has an empty
/// `index_2` and one value in each row.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        let table = Table { index_1, index_2, values };
        table.check()?;
        Ok(table)
    }

    /// Axes rise strictly, and there is one finite value for each pair of indices.
    pub fn check(&self) -> Result<()> {
        rising("index_1", &self.index_1)?;
        if !self.index_2.is_empty() {
            rising("index_2", &self.index_2)?;
        }
        if self.values.len() != self.index_1.len() {
            fail!("table has {} rows for {} points of index_1", self.values.len(), self.index_1.len())
        }
        let width = self.index_2.len().max(1);
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != width {
                fail!("table row {i} has {} values for {width} points of index_2", row.len())
            }
            if let Some(v) = row.iter().find(|v| !v.is_finite()) {
                fail!("table row {i} holds {v}")
            }
        }
        Ok(())
    }

    /// Bilinear interpolation at `x` on index_1 and `y` on index_2 (ignored for a one-axis
    /// table). A point outside the grid is an error, since Liberty readers extrapolate there
    /// and no run stands behind the value.
    pub fn interpolate(&self, x: f64, y: f64) -> Result<f64> {
        let (i, tx) = interval(&self.index_1, x, "index_1")?;
        if self.index_2.is_empty() {
            return Ok(self.values[i][0] * (1.0 - tx) + self.values[i + 1][0] * tx);
        }
        let (j, ty) = interval(&self.index_2, y, "index_2")?;
        let v = &self.values;
        let low = v[i][j] * (1.0 - ty) + v[i][j + 1] * ty;
        let high = v[i + 1][j] * (1.0 - ty) + v[i + 1][j + 1] * ty;
        Ok(low * (1.0 - tx) + high * tx)
    }
}

fn rising(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        fail!("{name} has {} points; a table needs at least two", axis.len())
    }
    if axis.iter().any(|x| !x.is_finite()) || axis.windows(2).any(|w| w[1] <= w[0]) {
        fail!("{name} does not rise strictly: {axis:?}")
    }
    Ok(())
}

/// The interval of `axis` that holds `x`, and the share of the way across it.
fn interval(axis: &[f64], x: f64, name: &str) -> Result<(usize, f64)> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if !(x >= first && x <= last) {
        fail!("{x:e} lies outside {name} from {first:e} to {last:e}")
    }
    let i = axis.windows(2).position(|w| x <= w[1]).unwrap_or(axis.len() - 2);
    Ok((i, (x - axis[i]) / (axis[i + 1] - axis[i])))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A 3×3 table on uneven axes whose corners all differ.
    fn uneven() -> Table {
        Table::new(
            vec![1.0, 2.0, 4.0],
            vec![10.0, 20.0, 50.0],
            vec![vec![1.0, 3.0, 4.0], vec![2.0, 7.0, 9.0], vec![5.0, 6.0, 20.0]],
        )
        .unwrap()
    }

    #[test]
    fn grid_points_give_their_own_values() {
        let t = uneven();
        assert_eq!(t.interpolate(2.0, 20.0).unwrap(), 7.0);
        assert_eq!(t.interpolate(4.0, 50.0).unwrap(), 20.0);
        assert_eq!(t.interpolate(1.0, 10.0).unwrap(), 1.0);
    }

    #[test]
    fn off_the_grid_in_both_axes() {
        // x = 1.5 is halfway, y = 12.5 a quarter of the way, in the first intervals:
        // low row 1 + 0.25 * 2 = 1.5, high row 2 + 0.25 * 5 = 3.25, mean 2.375
        assert!((uneven().interpolate(1.5, 12.5).unwrap() - 2.375).abs() < 1e-12);
    }

    #[test]
    fn off_the_grid_in_the_last_interval_of_both_axes() {
        // x = 3 is halfway through 2..4, y = 41 is 0.7 of 20..50:
        // row 2: 7 + 0.7 * 2 = 8.4, row 4: 6 + 0.7 * 14 = 15.8, mean 12.1
        assert!((uneven().interpolate(3.0, 41.0).unwrap() - 12.1).abs() < 1e-12);
    }

    #[test]
    fn off_the_grid_in_one_axis_only() {
        // on index_1 = 4, y = 35: 6 + 0.5 * 14 = 13; on index_2 = 10, x = 3: 3.5
        let t = uneven();
        assert!((t.interpolate(4.0, 35.0).unwrap() - 13.0).abs() < 1e-12);
        assert!((t.interpolate(3.0, 10.0).unwrap() - 3.5).abs() < 1e-12);
    }

    #[test]
    fn a_point_outside_the_grid_fails() {
        let t = uneven();
        assert!(t.interpolate(0.999, 20.0).is_err());
        assert!(t.interpolate(4.001, 20.0).is_err());
        assert!(t.interpolate(2.0, 50.001).is_err());
        assert!(t.interpolate(2.0, f64::NAN).is_err());
    }

    #[test]
    fn one_axis_table() {
        let t = Table::new(vec![1.0, 3.0], vec![], vec![vec![10.0], vec![30.0]]).unwrap();
        assert!((t.interpolate(2.5, 0.0).unwrap() - 25.0).abs() < 1e-12);
    }

    #[test]
    fn garbled_tables_fail() {
        assert!(Table::new(vec![1.0, 1.0], vec![], vec![vec![1.0], vec![2.0]]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, 2.0]]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![3.0]]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![], vec![vec![1.0], vec![f64::NAN]]).is_err());
        assert!(Table::new(vec![1.0], vec![], vec![vec![1.0]]).is_err());
    }
}
