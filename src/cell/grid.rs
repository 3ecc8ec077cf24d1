//! Points added to a kit grid where interpolation between points misses.
//!
//! signoff's between-points check takes the middle of a grid cell (the mean of neighbouring index
//! values along both axes) and allows 5% or 2 ps of ngspice there. Utsig's own target is half of
//! that, [`TARGET_PCT`] or [`TARGET_PS`], so that a table passes with room to spare: each grid
//! cell's middle is simulated and compared with the bilinear interpolation of the table; where it
//! misses, the two edge middles of that cell say which axis bends more, and that axis gets the
//! middle value as a new index point.

use crate::liberty::Table2;
use crate::table;
use anyhow::Result;

/// The project's own bound between points: half the specification's arc_error_pct (5%).
pub const TARGET_PCT: f64 = 2.5;
/// The project's own bound between points: half the specification's arc_error_ps (2 ps), in ns.
pub const TARGET_NS: f64 = 0.001;
/// Rounds of added points before the remaining misses are reported.
pub const MAX_ROUNDS: usize = 4;

/// The larger of the percentage and the absolute bound, for a value in ns.
pub fn allowed(measured: f64) -> f64 {
    (TARGET_PCT / 100.0 * measured.abs()).max(TARGET_NS)
}

/// Middles of every grid cell: ((i, j), (x, y)) for cell [i, i+1] x [j, j+1].
pub fn middles(index_1: &[f64], index_2: &[f64]) -> Vec<((usize, usize), (f64, f64))> {
    let mut found = Vec::new();
    for i in 0..index_1.len().saturating_sub(1) {
        for j in 0..index_2.len().saturating_sub(1) {
            found.push(((i, j), (0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1]))));
        }
    }
    found
}

/// How far the table's interpolation at (x, y) is from the measured value, as a share of what is allowed.
pub fn miss(table: &Table2, x: f64, y: f64, measured: f64) -> Result<f64> {
    Ok((table::at(table, x, y)? - measured).abs() / allowed(measured))
}

/// Insert a value into a sorted index, keeping it sorted and without duplicates.
pub fn insert(index: &mut Vec<f64>, value: f64) {
    if index.iter().any(|known| (known - value).abs() <= 1e-12 * value.abs().max(1e-12)) {
        return;
    }
    let at = index.partition_point(|known| *known < value);
    index.insert(at, value);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn middles_of_cells() {
        let found = middles(&[0.0, 1.0, 3.0], &[0.0, 2.0]);
        assert_eq!(found, vec![((0, 0), (0.5, 1.0)), ((1, 0), (2.0, 1.0))]);
    }

    #[test]
    fn allowed_is_the_larger_bound() {
        // 2.5% of 0.1 ns is 2.5 ps, above 1 ps; 2.5% of 0.02 ns is 0.5 ps, below it.
        assert!((allowed(0.1) - 0.0025).abs() < 1e-15);
        assert!((allowed(0.02) - 0.001).abs() < 1e-15);
    }

    #[test]
    fn a_miss_just_past_the_bound() {
        let table = Table2 { index_1: vec![0.0, 1.0], index_2: vec![0.0, 1.0], values: vec![vec![0.1, 0.2], vec![0.3, 0.4]] };
        // Interpolated 0.25 at the middle; measured 0.2439 is 0.0061 away, and 2.5% of it is 0.0061.
        assert!(miss(&table, 0.5, 0.5, 0.25 / 1.025 - 1e-6).unwrap() > 1.0);
        assert!(miss(&table, 0.5, 0.5, 0.25 / 1.025 + 1e-4).unwrap() < 1.0);
    }

    #[test]
    fn insert_keeps_order() {
        let mut index = vec![0.01, 0.05, 0.2];
        insert(&mut index, 0.03);
        insert(&mut index, 0.05);
        assert_eq!(index, vec![0.01, 0.03, 0.05, 0.2]);
    }
}
