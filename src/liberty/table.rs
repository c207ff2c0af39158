// ============================================================================
// table.rs    two-axis lookup table and its bilinear interpolation
// ============================================================================

use anyhow::{bail, Result};

/// Slack on the grid bounds, relative to the larger bound.
const SLACK: f64 = 1e-9;

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i][j] is the value at index_1[i], index_2[j].
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self) -> Result<()> {
        check_index("index_1", &self.index_1)?;
        check_index("index_2", &self.index_2)?;
        if self.values.len() != self.index_1.len() {
            bail!("table has {} rows for {} points of index_1", self.values.len(), self.index_1.len());
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                bail!("table row {i} has {} values for {} points of index_2", row.len(), self.index_2.len());
            }
        }
        Ok(())
    }

    /// Bilinear interpolation at (x1, x2); a point off the grid is an error.
    pub fn at(&self, x1: f64, x2: f64) -> Result<f64> {
        self.check()?;
        let (i, t) = locate("index_1", &self.index_1, x1)?;
        let (j, u) = locate("index_2", &self.index_2, x2)?;
        let v = &self.values;
        Ok((1.0 - t) * (1.0 - u) * v[i][j]
            + t * (1.0 - u) * v[i + 1][j]
            + (1.0 - t) * u * v[i][j + 1]
            + t * u * v[i + 1][j + 1])
    }
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    if index.len() < 2 {
        bail!("table {name} has {} points, fewer than 2", index.len());
    }
    if index.iter().any(|x| !x.is_finite()) {
        bail!("table {name} holds a value that is not finite");
    }
    if let Some(k) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!("table {name} is not increasing at point {}", k + 1);
    }
    Ok(())
}

/// The interval that holds x, and the share of the way across it.
fn locate(name: &str, index: &[f64], x: f64) -> Result<(usize, f64)> {
    let (first, last) = (index[0], index[index.len() - 1]);
    let slack = SLACK * first.abs().max(last.abs());
    if !(x >= first - slack && x <= last + slack) {
        bail!("{x:e} is off the table {name}, which runs from {first:e} to {last:e}");
    }
    let x = x.clamp(first, last);
    let k = index[1..index.len() - 1].iter().take_while(|&&point| point <= x).count();
    Ok((k, (x - index[k]) / (index[k + 1] - index[k])))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // The four corners of each cell differ (1, 2, 4, 8 in the first)
    fn table() -> Table {
        Table {
            index_1: vec![1.0, 3.0, 7.0],
            index_2: vec![10.0, 20.0],
            values: vec![vec![1.0, 4.0], vec![2.0, 8.0], vec![6.0, 5.0]],
        }
    }

    fn transpose(table: &Table) -> Table {
        Table {
            index_1: table.index_2.clone(),
            index_2: table.index_1.clone(),
            values: (0..table.index_2.len())
                .map(|j| table.values.iter().map(|row| row[j]).collect())
                .collect(),
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1.0)
    }

    #[test]
    fn liberty_table_inside_both_axes() {
        // x1 = 2 is halfway over [1, 3], x2 = 12.5 a quarter over [10, 20]:
        // 0.375*1 + 0.375*2 + 0.125*4 + 0.125*8 = 2.625
        let table = table();
        assert!(close(table.at(2.0, 12.5).unwrap(), 2.625));
        assert!(close(transpose(&table).at(12.5, 2.0).unwrap(), 2.625));
    }

    #[test]
    fn liberty_table_last_interval() {
        // x1 = 6 is 3/4 over [3, 7], x2 = 18 is 4/5 over [10, 20]:
        // 0.05*2 + 0.15*6 + 0.2*8 + 0.6*5 = 5.6
        let table = table();
        assert!(close(table.at(6.0, 18.0).unwrap(), 5.6));
        assert!(close(transpose(&table).at(18.0, 6.0).unwrap(), 5.6));

        // on the top bounds
        assert!(close(table.at(7.0, 20.0).unwrap(), 5.0));
        assert!(close(table.at(7.0 * (1.0 + 1e-12), 20.0).unwrap(), 5.0));
    }

    #[test]
    fn liberty_table_grid_point() {
        let table = table();
        assert_eq!(table.at(3.0, 20.0).unwrap(), 8.0);
        assert_eq!(table.at(1.0, 10.0).unwrap(), 1.0);
        assert_eq!(transpose(&table).at(20.0, 3.0).unwrap(), 8.0);
    }

    #[test]
    fn liberty_table_off_grid() {
        let table = table();
        assert!(table.at(0.5, 15.0).is_err());
        assert!(table.at(7.1, 15.0).is_err());
        assert!(table.at(2.0, 9.0).is_err());
        assert!(table.at(2.0, 21.0).is_err());
        assert!(table.at(f64::NAN, 15.0).is_err());

        // inside one axis order only
        assert!(table.at(15.0, 2.0).is_err());
        assert!(transpose(&table).at(2.0, 15.0).is_err());
    }

    #[test]
    fn liberty_table_bad_index() {
        let mut unsorted = table();
        unsorted.index_1 = vec![1.0, 7.0, 3.0];
        assert!(unsorted.at(2.0, 15.0).is_err());

        let mut short = table();
        short.index_2 = vec![10.0];
        short.values = vec![vec![1.0], vec![2.0], vec![6.0]];
        assert!(short.at(2.0, 10.0).is_err());

        let mut ragged = table();
        ragged.values[1].pop();
        assert!(ragged.at(2.0, 15.0).is_err());
    }
}
