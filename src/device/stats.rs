//! Paired estimate of a Monte Carlo sigma, corrected by a linear surrogate in the mismatch draws.

use crate::mc::stats::sigma_interval_95;
use anyhow::{bail, ensure, Context as _, Result};
use serde::{Deserialize, Serialize};

/// Sigma of one Monte Carlo result `y`. Every field except `slopes` is in the unit of `y`.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Estimate {
    /// Sample sigma and its chi-square 95% interval
    pub plain: f64,
    pub plain_low: f64,
    pub plain_high: f64,
    /// Paired estimate and its bootstrap 95% percentile interval
    pub paired: f64,
    pub paired_low: f64,
    pub paired_high: f64,
    /// Least-squares slope of y on each draw, in the unit of y per unit of that draw
    pub slopes: Vec<f64>,
    /// sqrt(sum_j (slopes[j] law_sigma[j])^2)
    pub surrogate_law: f64,
    /// Sample sigma of sum_j slopes[j] draws[s][j]
    pub surrogate_sample: f64,
    /// Sample sigma of y minus the surrogate
    pub residual: f64,
}

/// Fixed-seed generator (splitmix64) for the bootstrap and for synthetic test data.
pub struct SplitMix64 {
    state: u64,
}

impl SplitMix64 {
    pub fn new(seed: u64) -> SplitMix64 {
        SplitMix64 { state: seed }
    }

    pub fn next_u64(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// An index in 0..n (multiply and shift, no modulo).
    pub fn below(&mut self, n: usize) -> usize {
        ((self.next_u64() as u128 * n as u128) >> 64) as usize
    }

    /// A uniform value in [0, 1) with 53 random bits.
    pub fn uniform(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 / (1u64 << 53) as f64
    }
}

/// The paired estimate of the sigma of `y` over its Monte Carlo samples. `draws[s]` holds the
/// mismatch draws of sample s, one for each entry of `law_sigma` (the sigma the kit's law gives
/// that draw). paired = surrogate_law + (plain - surrogate_sample). The bootstrap resamples the
/// samples `resamples` times with a generator seeded by `bootstrap_seed` and refits the slopes
/// on each resample.
pub fn estimate(
    y: &[f64],
    draws: &[Vec<f64>],
    law_sigma: &[f64],
    bootstrap_seed: u64,
    resamples: usize,
) -> Result<Estimate> {
    let n = y.len();
    let m = law_sigma.len();

    // Inputs
    ensure!(
        resamples >= 100,
        "a bootstrap needs at least 100 resamples, got {resamples}"
    );
    ensure!(
        m >= 1,
        "a paired estimate needs at least one draw a sample, got no law sigma"
    );
    ensure!(
        draws.len() == n,
        "{n} values of y but draws for {} samples; every sample needs its own draws",
        draws.len()
    );
    if let Some((s, row)) = draws.iter().enumerate().find(|(_, row)| row.len() != m) {
        bail!(
            "sample {s} has {} draws but there are {m} law sigmas (ragged draws)",
            row.len()
        );
    }
    ensure!(
        n >= m + 3,
        "{n} samples are too few for {m} draws: a paired estimate needs at least {} (draws + 3)",
        m + 3
    );
    for (j, &sigma) in law_sigma.iter().enumerate() {
        ensure!(
            sigma.is_finite() && sigma >= 0.0,
            "law sigma of draw {j} is {sigma}, not a finite value of at least 0"
        );
    }
    if let Some((s, v)) = y.iter().enumerate().find(|(_, v)| !v.is_finite()) {
        bail!("y of sample {s} of {n} is not finite ({v})");
    }
    for (s, row) in draws.iter().enumerate() {
        if let Some((j, v)) = row.iter().enumerate().find(|(_, v)| !v.is_finite()) {
            bail!("draw {j} of sample {s} of {n} is not finite ({v})");
        }
    }

    // Full-sample fit
    let all: Vec<usize> = (0..n).collect();
    let full = fit(y, draws, &all)?;
    let (plain_low, plain_high) = sigma_interval_95(full.plain, n)?;
    let surrogate_law = law_spread(&full.slopes, law_sigma);
    let paired = surrogate_law + (full.plain - full.surrogate_sample);

    // Bootstrap over samples
    let mut generator = SplitMix64::new(bootstrap_seed);
    let mut rows = vec![0; n];
    let mut resampled = Vec::with_capacity(resamples);
    for index in 0..resamples {
        for row in rows.iter_mut() {
            *row = generator.below(n);
        }
        let part = fit(y, draws, &rows).with_context(|| {
            format!("bootstrap resample {index} of {resamples} (seed {bootstrap_seed})")
        })?;
        resampled.push(law_spread(&part.slopes, law_sigma) + (part.plain - part.surrogate_sample));
    }
    resampled.sort_by(f64::total_cmp);

    Ok(Estimate {
        plain: full.plain,
        plain_low,
        plain_high,
        paired,
        paired_low: percentile(&resampled, 0.025),
        paired_high: percentile(&resampled, 0.975),
        slopes: full.slopes,
        surrogate_law,
        surrogate_sample: full.surrogate_sample,
        residual: full.residual,
    })
}

struct Fit {
    slopes: Vec<f64>,
    plain: f64,
    surrogate_sample: f64,
    residual: f64,
}

fn law_spread(slopes: &[f64], law_sigma: &[f64]) -> f64 {
    slopes
        .iter()
        .zip(law_sigma)
        .map(|(c, s)| (c * s) * (c * s))
        .sum::<f64>()
        .sqrt()
}

/// Least squares of y on the draws over the samples `rows` (repeats allowed), with a constant.
fn fit(y: &[f64], draws: &[Vec<f64>], rows: &[usize]) -> Result<Fit> {
    let n = rows.len();
    let m = draws[0].len();
    let count = n as f64;

    // Centre
    let y_mean = rows.iter().map(|&s| y[s]).sum::<f64>() / count;
    let draw_mean: Vec<f64> = (0..m)
        .map(|j| rows.iter().map(|&s| draws[s][j]).sum::<f64>() / count)
        .collect();
    let y_centred: Vec<f64> = rows.iter().map(|&s| y[s] - y_mean).collect();
    let draws_centred: Vec<Vec<f64>> = rows
        .iter()
        .map(|&s| (0..m).map(|j| draws[s][j] - draw_mean[j]).collect())
        .collect();

    // Normal equations
    let mut matrix = vec![vec![0.0; m]; m];
    let mut right = vec![0.0; m];
    for (row, &yc) in draws_centred.iter().zip(&y_centred) {
        for j in 0..m {
            right[j] += row[j] * yc;
            for k in 0..m {
                matrix[j][k] += row[j] * row[k];
            }
        }
    }
    // A constant draw can centre to rounding noise instead of zero, so its spread is compared
    // with its size.
    for j in 0..m {
        let size = rows.iter().map(|&s| draws[s][j].abs()).fold(0.0, f64::max);
        ensure!(
            (matrix[j][j] / count).sqrt() > 1e-12 * size,
            "draw {j} has zero spread over {n} samples, so its slope cannot be fitted (singular fit)"
        );
    }

    // Draws of very different units (volts, metres) are scaled to unit spread first, so one
    // pivot limit fits all of them.
    let scale: Vec<f64> = (0..m).map(|j| matrix[j][j].sqrt()).collect();
    for j in 0..m {
        right[j] /= scale[j];
        for k in 0..m {
            matrix[j][k] /= scale[j] * scale[k];
        }
    }
    let solution = solve(matrix, right).with_context(|| {
        let mut distinct = rows.to_vec();
        distinct.sort_unstable();
        distinct.dedup();
        format!(
            "the {m} draws are collinear over {n} samples, {} of them distinct (singular fit)",
            distinct.len()
        )
    })?;
    let slopes: Vec<f64> = solution.iter().zip(&scale).map(|(z, s)| z / s).collect();

    // Spreads
    let surrogate: Vec<f64> = draws_centred
        .iter()
        .map(|row| row.iter().zip(&slopes).map(|(d, c)| d * c).sum())
        .collect();
    let left: Vec<f64> = y_centred
        .iter()
        .zip(&surrogate)
        .map(|(a, b)| a - b)
        .collect();
    let fitted = Fit {
        plain: centred_sigma(&y_centred),
        surrogate_sample: centred_sigma(&surrogate),
        residual: centred_sigma(&left),
        slopes,
    };
    ensure!(
        fitted.plain.is_finite()
            && fitted.surrogate_sample.is_finite()
            && fitted.residual.is_finite()
            && fitted.slopes.iter().all(|c| c.is_finite()),
        "the fit over {n} samples overflows"
    );
    Ok(fitted)
}

/// Sample sigma of values whose mean is zero up to rounding.
fn centred_sigma(values: &[f64]) -> f64 {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    (values.iter().map(|v| (v - mean) * (v - mean)).sum::<f64>() / (count - 1.0)).sqrt()
}

/// Gaussian elimination with partial pivoting. A pivot below 1e-10 of a matrix with a unit
/// diagonal means the columns are dependent.
fn solve(mut matrix: Vec<Vec<f64>>, mut right: Vec<f64>) -> Result<Vec<f64>> {
    let m = right.len();
    for column in 0..m {
        let pivot = (column..m)
            .max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))
            .unwrap();
        ensure!(
            matrix[pivot][column].abs() > 1e-10,
            "pivot {column} is {:e}",
            matrix[pivot][column]
        );
        matrix.swap(column, pivot);
        right.swap(column, pivot);
        let (done, rest) = matrix.split_at_mut(column + 1);
        let pivot_line = &done[column];
        for (offset, line) in rest.iter_mut().enumerate() {
            let factor = line[column] / pivot_line[column];
            for (value, above) in line[column..].iter_mut().zip(&pivot_line[column..]) {
                *value -= factor * above;
            }
            right[column + 1 + offset] -= factor * right[column];
        }
    }
    let mut solution = vec![0.0; m];
    for row in (0..m).rev() {
        let known: f64 = (row + 1..m).map(|k| matrix[row][k] * solution[k]).sum();
        solution[row] = (right[row] - known) / matrix[row][row];
    }
    Ok(solution)
}

/// Percentile of sorted values, linear between order statistics.
pub(crate) fn percentile(sorted: &[f64], p: f64) -> f64 {
    let position = (sorted.len() - 1) as f64 * p;
    let below = position.floor() as usize;
    let above = (below + 1).min(sorted.len() - 1);
    sorted[below] + (position - below as f64) * (sorted[above] - sorted[below])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn normal(generator: &mut SplitMix64) -> f64 {
        let radius = (-2.0 * (1.0 - generator.uniform()).ln()).sqrt();
        radius * (std::f64::consts::TAU * generator.uniform()).cos()
    }

    /// y = 5 + sum_j slopes[j] d_j + noise, with d_j drawn at sigma law[j].
    fn synthetic(
        seed: u64,
        n: usize,
        slopes: &[f64],
        law: &[f64],
        noise: f64,
    ) -> (Vec<f64>, Vec<Vec<f64>>) {
        let mut generator = SplitMix64::new(seed);
        let mut y = Vec::new();
        let mut draws = Vec::new();
        for _ in 0..n {
            let row: Vec<f64> = law.iter().map(|s| s * normal(&mut generator)).collect();
            let linear: f64 = row.iter().zip(slopes).map(|(d, c)| d * c).sum();
            y.push(5.0 + linear + noise * normal(&mut generator));
            draws.push(row);
        }
        (y, draws)
    }

    fn relative(a: f64, b: f64) -> f64 {
        (a - b).abs() / b.abs()
    }

    #[test]
    fn splitmix64_reference_values() {
        let mut generator = SplitMix64::new(0);
        assert_eq!(generator.next_u64(), 0xe220_a839_7b1d_cdaf);
        assert_eq!(generator.next_u64(), 0x6e78_9e6a_a1b9_65f4);
        assert_eq!(generator.next_u64(), 0x06c4_5d18_8009_454f);
    }

    #[test]
    fn one_draw_slope_and_paired_sigma() {
        let law = [0.01];
        let (y, draws) = synthetic(7, 200, &[2.0], &law, 1e-4);
        let found = estimate(&y, &draws, &law, 11, 1000).unwrap();
        assert!(relative(found.slopes[0], 2.0) < 1e-2, "{:?}", found.slopes);

        // The true sigma of y is sqrt(0.02^2 + 1e-4^2).
        let truth = (0.02f64.powi(2) + 1e-8).sqrt();
        assert!(
            relative(found.paired, truth) < 0.01,
            "paired {} truth {truth}",
            found.paired
        );
        assert!(
            relative(found.plain, truth) > 0.02,
            "plain {} truth {truth}",
            found.plain
        );
        assert!(found.residual < 2e-4, "{}", found.residual);
    }

    #[test]
    fn three_draws_slopes_and_paired_sigma() {
        let slopes = [2.0, -3.0, 0.5];
        let law = [0.01, 0.004, 0.03];
        let (y, draws) = synthetic(3, 200, &slopes, &law, 1e-4);
        let found = estimate(&y, &draws, &law, 5, 1000).unwrap();
        for (got, want) in found.slopes.iter().zip(slopes) {
            assert!(relative(*got, want) < 2e-3, "{:?}", found.slopes);
        }
        let truth = (law
            .iter()
            .zip(slopes)
            .map(|(s, c)| (s * c).powi(2))
            .sum::<f64>()
            + 1e-8)
            .sqrt();
        assert!(
            relative(found.paired, truth) < 0.01,
            "paired {} truth {truth}",
            found.paired
        );
        assert!(
            relative(found.plain, truth) > 0.02,
            "plain {} truth {truth}",
            found.plain
        );
        let law_value = law_spread(&found.slopes, &law);
        assert_eq!(found.surrogate_law, law_value);
        assert_eq!(
            found.paired,
            law_value + (found.plain - found.surrogate_sample)
        );
    }

    #[test]
    fn plain_interval_is_the_chi_square_interval() {
        let law = [0.01, 0.004];
        let (y, draws) = synthetic(21, 200, &[2.0, -3.0], &law, 1e-4);
        let found = estimate(&y, &draws, &law, 1, 100).unwrap();
        assert_eq!(
            (found.plain_low, found.plain_high),
            sigma_interval_95(found.plain, 200).unwrap()
        );
    }

    #[test]
    fn bootstrap_interval_is_tight_and_repeatable() {
        let law = [0.01, 0.004, 0.03];
        let (y, draws) = synthetic(3, 200, &[2.0, -3.0, 0.5], &law, 1e-4);
        let found = estimate(&y, &draws, &law, 5, 1000).unwrap();
        assert!(
            found.paired_low < found.paired && found.paired < found.paired_high,
            "{found:?}"
        );
        // Far narrower than the plain chi-square interval of about +-10%.
        assert!(
            found.paired_high - found.paired_low < 0.2 * (found.plain_high - found.plain_low),
            "{found:?}"
        );
        assert_eq!(estimate(&y, &draws, &law, 5, 1000).unwrap(), found);
        let other = estimate(&y, &draws, &law, 6, 1000).unwrap();
        assert_ne!(other.paired_low, found.paired_low);
        assert_eq!(other.paired, found.paired);
    }

    #[test]
    fn paired_follows_the_law_it_is_given() {
        // The paired estimate trusts the law's sigmas: a law 19% low moves it by 19%, which the
        // samples alone cannot reveal.
        let law = [0.01, 0.004, 0.03];
        let (y, draws) = synthetic(3, 200, &[2.0, -3.0, 0.5], &law, 1e-4);
        let found = estimate(&y, &draws, &law, 5, 1000).unwrap();
        let low_law: Vec<f64> = law.iter().map(|s| 0.81 * s).collect();
        let scaled = estimate(&y, &draws, &low_law, 5, 1000).unwrap();
        assert!(
            relative(scaled.paired / found.paired, 0.81) < 1e-3,
            "{} {}",
            scaled.paired,
            found.paired
        );
        assert_eq!(scaled.plain, found.plain);
    }

    #[test]
    fn least_samples_for_the_draws() {
        let law = [0.01, 0.004, 0.03];
        let (y, draws) = synthetic(9, 12, &[2.0, -3.0, 0.5], &law, 1e-4);
        assert!(estimate(&y, &draws, &law, 1, 100).is_ok());

        // Six samples pass the count, but a resample of six often holds three distinct
        // samples or fewer, and the fit of three draws on those fails.
        let error = format!(
            "{:#}",
            estimate(&y[..6], &draws[..6], &law, 1, 100).unwrap_err()
        );
        assert!(
            error.contains("bootstrap resample") && error.contains("collinear over 6 samples"),
            "{error}"
        );

        let error = estimate(&y[..5], &draws[..5], &law, 1, 100).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("5 samples are too few for 3 draws"),
            "{error}"
        );
    }

    #[test]
    fn refuses_bad_input() {
        let law = [0.01, 0.004];
        let (y, draws) = synthetic(4, 20, &[2.0, -3.0], &law, 1e-4);
        let message = |result: Result<Estimate>| result.unwrap_err().to_string();

        // Resamples
        assert!(estimate(&y, &draws, &law, 1, 100).is_ok());
        assert!(message(estimate(&y, &draws, &law, 1, 99)).contains("at least 100 resamples"));

        // Ragged draws and counts
        let mut ragged = draws.clone();
        ragged[7].pop();
        assert!(message(estimate(&y, &ragged, &law, 1, 100))
            .contains("sample 7 has 1 draws but there are 2 law sigmas"));
        assert!(message(estimate(&y[..19], &draws, &law, 1, 100))
            .contains("19 values of y but draws for 20 samples"));
        assert!(message(estimate(&y, &draws, &[], 1, 100)).contains("no law sigma"));

        // Non-finite values
        for bad in [f64::NAN, f64::INFINITY] {
            let mut bad_y = y.clone();
            bad_y[3] = bad;
            assert!(message(estimate(&bad_y, &draws, &law, 1, 100))
                .contains("y of sample 3 of 20 is not finite"));
            let mut bad_draws = draws.clone();
            bad_draws[12][1] = bad;
            assert!(message(estimate(&y, &bad_draws, &law, 1, 100))
                .contains("draw 1 of sample 12 of 20 is not finite"));
        }

        // Law sigmas
        for bad in [-1e-12, f64::NAN, f64::INFINITY] {
            assert!(
                message(estimate(&y, &draws, &[0.01, bad], 1, 100)).contains("law sigma of draw 1")
            );
        }
        assert!(estimate(&y, &draws, &[0.01, 0.0], 1, 100).is_ok());

        // Zero spread and collinear draws
        for level in [0.0, 0.25, 0.1] {
            let mut flat = draws.clone();
            for row in flat.iter_mut() {
                row[1] = level;
            }
            assert!(message(estimate(&y, &flat, &law, 1, 100))
                .contains("draw 1 has zero spread over 20 samples"));
        }
        let mut narrow = draws.clone();
        for row in narrow.iter_mut() {
            row[1] = 0.1 + 1e-9 * row[1] / 0.004;
        }
        assert!(estimate(&y, &narrow, &law, 1, 100).is_ok());
        let mut twins = draws.clone();
        for row in twins.iter_mut() {
            row[1] = -2.0 * row[0];
        }
        let error = estimate(&y, &twins, &law, 1, 100).unwrap_err();
        assert!(format!("{error:#}").contains("collinear"), "{error:#}");
    }

    #[test]
    fn solve_swaps_a_zero_pivot() {
        // 3y + z = 10, x + 2y = 7 and z = 1, so x = 1 and y = 3.
        let matrix = vec![
            vec![0.0, 3.0, 1.0],
            vec![1.0, 2.0, 0.0],
            vec![0.0, 0.0, 1.0],
        ];
        let solution = solve(matrix, vec![10.0, 7.0, 1.0]).unwrap();
        assert_eq!(solution, vec![1.0, 3.0, 1.0]);
        let dependent = vec![vec![1.0, 2.0], vec![0.5, 1.0]];
        assert!(solve(dependent, vec![1.0, 0.5])
            .unwrap_err()
            .to_string()
            .contains("pivot 1"));
    }

    #[test]
    fn percentile_between_order_statistics() {
        let sorted = [1.0, 2.0, 4.0, 8.0, 16.0];
        assert_eq!(percentile(&sorted, 0.0), 1.0);
        assert_eq!(percentile(&sorted, 1.0), 16.0);
        assert_eq!(percentile(&sorted, 0.5), 4.0);
        assert_eq!(percentile(&sorted, 0.625), 6.0);
    }
}
