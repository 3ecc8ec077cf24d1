//! Lookup in a two-axis Liberty table (`crate::liberty::Table2`) as Liberty readers do it:
//! bilinear interpolation inside the grid, linear extrapolation from the end interval outside it.

use crate::liberty::Table2;
use anyhow::{bail, Result};

/// Checks that a table can be looked up: both indexes non-empty, finite and strictly increasing,
/// `values` has one row per index_1 entry and one column per index_2 entry, and every value is
/// finite (a NaN or an infinity fails).
pub fn validate(table: &Table2) -> Result<()> {
    check_index("index_1", &table.index_1)?;
    check_index("index_2", &table.index_2)?;
    if table.values.len() != table.index_1.len() {
        bail!("table has {} rows of values but index_1 has {} entries", table.values.len(), table.index_1.len());
    }
    for (i, row) in table.values.iter().enumerate() {
        if row.len() != table.index_2.len() {
            bail!("table row {i} has {} values but index_2 has {} entries", row.len(), table.index_2.len());
        }
        if let Some(j) = row.iter().position(|v| !v.is_finite()) {
            bail!("table value [{i}][{j}] is not a finite number: {}", row[j]);
        }
    }
    Ok(())
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    if index.is_empty() {
        bail!("table {name} is empty");
    }
    if let Some(k) = index.iter().position(|v| !v.is_finite()) {
        bail!("table {name}[{k}] is not a finite number: {}", index[k]);
    }
    for k in 1..index.len() {
        if index[k] <= index[k - 1] {
            bail!("table {name} is not strictly increasing: entry {k} ({}) follows {}", index[k], index[k - 1]);
        }
    }
    Ok(())
}

/// The interval of `index` used for `x` and the fraction of the way along it:
/// `(k, t)` with `x = index[k] + t * (index[k + 1] - index[k])`. The interval is the one holding
/// x, or the first or last interval when x lies outside the index (then t < 0 or t > 1).
/// A one-entry index gives `(0, 0.0)`: the table does not vary along that axis.
fn locate(index: &[f64], x: f64) -> (usize, f64) {
    let n = index.len();
    if n == 1 {
        return (0, 0.0);
    }
    // Largest k in 0..=n-2 with index[k] <= x, or 0 when x is below index[0].
    let k = index[1..n - 1].iter().take_while(|&&a| a <= x).count();
    (k, (x - index[k]) / (index[k + 1] - index[k]))
}

/// The table's value at `x` along index_1 and `y` along index_2.
///
/// With `(i, tx)` and `(j, ty)` the interval and fraction along each axis (see below), the value is
/// `(1-tx)(1-ty) v[i][j] + (1-tx) ty v[i][j+1] + tx (1-ty) v[i+1][j] + tx ty v[i+1][j+1]`:
/// bilinear interpolation inside the grid. Outside the grid the end interval of that axis is used
/// with tx (or ty) below 0 or above 1, which is linear extrapolation from the end interval, as
/// OpenSTA's table models do. An axis with a single entry (a 1 x N or N x 1 table) is not
/// interpolated: the table is read along the other axis only. The table is validated first
/// ([`validate`]); a non-finite x or y fails.
pub fn at(table: &Table2, x: f64, y: f64) -> Result<f64> {
    validate(table)?;
    if !x.is_finite() || !y.is_finite() {
        bail!("table lookup point ({x}, {y}) is not finite");
    }
    let (i, tx) = locate(&table.index_1, x);
    let (j, ty) = locate(&table.index_2, y);
    let v = &table.values;
    let i1 = (i + 1).min(table.index_1.len() - 1);
    let j1 = (j + 1).min(table.index_2.len() - 1);
    Ok((1.0 - tx) * (1.0 - ty) * v[i][j]
        + (1.0 - tx) * ty * v[i][j1]
        + tx * (1.0 - ty) * v[i1][j]
        + tx * ty * v[i1][j1])
}

/// Where a grid point sits in a written table's indexes, which hold the values as the writer
/// rounded them: each axis is matched by its written digits.
pub fn written_position(index_1: &[f64], index_2: &[f64], x: f64, y: f64) -> Result<(usize, usize)> {
    use crate::write::liberty::liberty_number;
    let find = |index: &[f64], value: f64, axis: &str| -> Result<usize> {
        let mut found = index.iter().enumerate().filter(|(_, known)| liberty_number(**known) == liberty_number(value)).map(|(at, _)| at);
        match (found.next(), found.next()) {
            (Some(at), None) => Ok(at),
            (None, _) => bail!("{axis} {value} is not on the written index {index:?}"),
            (Some(_), Some(_)) => bail!("{axis} {value} is on the written index {index:?} twice"),
        }
    };
    Ok((find(index_1, x, "slew")?, find(index_2, y, "load")?))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    #[allow(clippy::excessive_precision)]
    fn a_point_is_found_by_its_written_digits() {
        let written = [0.01, 0.0009847650000, 0.5];
        assert_eq!(written_position(&written, &[1.0, 2.0], 0.0009847649999999999, 2.0).unwrap(), (1, 1));
        assert!(written_position(&written, &[1.0, 2.0], 0.000984766, 2.0).is_err());
        assert!(written_position(&written, &[1.0, 2.0], 0.5, 3.0).is_err());
        assert!(written_position(&[0.5, 0.5], &[1.0], 0.5, 1.0).is_err());
    }

    /// v(x, y) = 1 + 2x + 3y + 5xy + x^2 on index_1 = [0, 1, 3], index_2 = [0, 2, 7]:
    ///   x = 0: 1, 7, 22;   x = 1: 4, 20, 60;   x = 3: 16, 52, 142.
    /// The x^2 term is not bilinear, so interpolation differs from v between grid lines.
    fn table() -> Table2 {
        Table2 {
            index_1: vec![0.0, 1.0, 3.0],
            index_2: vec![0.0, 2.0, 7.0],
            values: vec![vec![1.0, 7.0, 22.0], vec![4.0, 20.0, 60.0], vec![16.0, 52.0, 142.0]],
        }
    }

    fn close(a: f64, b: f64) {
        assert!((a - b).abs() < 1e-12, "{a} != {b}");
    }

    #[test]
    fn first_interval_off_grid_in_both_axes() {
        // x = 0.25, y = 0.5: tx = 0.25, ty = 0.25, corners 1, 7 (y=2), 4 (x=1), 20.
        // 0.5625*1 + 0.1875*7 + 0.1875*4 + 0.0625*20 = 0.5625 + 1.3125 + 0.75 + 1.25 = 3.875
        // (v itself is 3.6875; the chord of x^2 over [0, 1] adds 0.25 - 0.0625 = 0.1875).
        close(at(&table(), 0.25, 0.5).unwrap(), 3.875);
    }

    #[test]
    fn last_interval_of_both_axes() {
        // x = 2.5, y = 6: tx = (2.5-1)/2 = 0.75, ty = (6-2)/5 = 0.8, corners 20, 60 (y=7), 52 (x=3), 142.
        // 0.25*0.2*20 + 0.25*0.8*60 + 0.75*0.2*52 + 0.75*0.8*142 = 1 + 12 + 7.8 + 85.2 = 106
        // (v itself is 105.25; the chord of x^2 over [1, 3] adds 7 - 6.25 = 0.75).
        close(at(&table(), 2.5, 6.0).unwrap(), 106.0);
    }

    #[test]
    fn exact_grid_points() {
        close(at(&table(), 1.0, 2.0).unwrap(), 20.0);
        close(at(&table(), 3.0, 7.0).unwrap(), 142.0);
        close(at(&table(), 0.0, 0.0).unwrap(), 1.0);
    }

    #[test]
    fn extrapolation_from_the_end_intervals() {
        // Above both: x = 4, y = 8 use the last intervals with tx = 1.5, ty = 1.2:
        // (-0.5)(-0.2)20 + (-0.5)(1.2)60 + (1.5)(-0.2)52 + (1.5)(1.2)142 = 2 - 36 - 15.6 + 255.6 = 206
        // (= bilinear part 1 + 8 + 24 + 160 = 193, plus the [1, 3] chord of x^2 at 4, 1 + 4*3 = 13).
        close(at(&table(), 4.0, 8.0).unwrap(), 206.0);
        // Below both: x = -0.5, y = -1 use the first intervals with tx = -0.5, ty = -0.5:
        // 2.25*1 + 1.5*(-0.5)*7 + (-0.5)*1.5*4 + 0.25*20 = 2.25 - 5.25 - 3 + 5 = -1.
        close(at(&table(), -0.5, -1.0).unwrap(), -1.0);
        // Below along index_1, inside along index_2: x = -1, y = 2 -> 7 + (-1)(20 - 7) = -6.
        close(at(&table(), -1.0, 2.0).unwrap(), -6.0);
    }

    #[test]
    fn one_row_and_one_column_tables() {
        // 1 x 3: along index_2 only; y = 4.5 lies in [2, 7] at 0.5: 7 + 0.5*(22 - 7) = 14.5, any x.
        let row = Table2 { index_1: vec![0.1], index_2: vec![0.0, 2.0, 7.0], values: vec![vec![1.0, 7.0, 22.0]] };
        close(at(&row, 5.0, 4.5).unwrap(), 14.5);
        close(at(&row, 0.0, 4.5).unwrap(), 14.5);
        // 3 x 1: along index_1 only; x = 2 lies in [1, 3] at 0.5: 4 + 0.5*(16 - 4) = 10.
        let col =
            Table2 { index_1: vec![0.0, 1.0, 3.0], index_2: vec![0.5], values: vec![vec![1.0], vec![4.0], vec![16.0]] };
        close(at(&col, 2.0, -3.0).unwrap(), 10.0);
        let one = Table2 { index_1: vec![0.1], index_2: vec![0.5], values: vec![vec![2.5]] };
        close(at(&one, 9.0, 9.0).unwrap(), 2.5);
    }

    #[test]
    fn garbled_tables_fail() {
        let mut t = table();
        t.index_1 = vec![0.0, 1.0, 1.0];
        assert!(at(&t, 0.5, 0.5).unwrap_err().to_string().contains("index_1 is not strictly increasing"));
        let mut t = table();
        t.index_2 = vec![0.0, 7.0, 2.0];
        assert!(validate(&t).unwrap_err().to_string().contains("index_2 is not strictly increasing"));
        let mut t = table();
        t.values[1].pop();
        assert!(validate(&t).unwrap_err().to_string().contains("row 1 has 2 values"));
        let mut t = table();
        t.values.pop();
        assert!(validate(&t).unwrap_err().to_string().contains("2 rows of values"));
        let mut t = table();
        t.values[2][1] = f64::NAN;
        assert!(at(&t, 0.5, 0.5).unwrap_err().to_string().contains("[2][1] is not a finite number"));
        let mut t = table();
        t.index_2[0] = f64::NAN;
        assert!(validate(&t).is_err());
        let mut t = table();
        t.index_1.clear();
        t.values.clear();
        assert!(validate(&t).unwrap_err().to_string().contains("index_1 is empty"));
        assert!(at(&table(), f64::NAN, 1.0).is_err());
    }
}
