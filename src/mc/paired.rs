//! Paired Monte Carlo estimate of sigma, sigma_late and sigma_early against a piecewise-linear surrogate.

use crate::device::stats::{percentile, SplitMix64};
use crate::mc::stats::{mean_sigma, sigma_interval_95};
use anyhow::{bail, ensure, Context as _, Result};
use serde::{Deserialize, Serialize};

/// Mean, sigma and the one-sided sigmas of a set of values, all in the unit of the values.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Moments {
    pub mean: f64,
    pub sigma: f64,
    pub late: f64,
    pub early: f64,
}

/// One field of `Moments`.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum Statistic {
    Mean,
    Sigma,
    Late,
    Early,
}

impl Statistic {
    pub const ALL: [Statistic; 4] = [
        Statistic::Mean,
        Statistic::Sigma,
        Statistic::Late,
        Statistic::Early,
    ];

    /// The field name in `Moments` ("mean", "sigma", "late" or "early"), no unit.
    pub fn name(self) -> &'static str {
        match self {
            Statistic::Mean => "mean",
            Statistic::Sigma => "sigma",
            Statistic::Late => "late",
            Statistic::Early => "early",
        }
    }
}

impl Moments {
    /// The field that `statistic` selects, in the unit of the values.
    pub fn get(&self, statistic: Statistic) -> f64 {
        match statistic {
            Statistic::Mean => self.mean,
            Statistic::Sigma => self.sigma,
            Statistic::Late => self.late,
            Statistic::Early => self.early,
        }
    }

    fn from_fn(mut value: impl FnMut(Statistic) -> f64) -> Moments {
        Moments {
            mean: value(Statistic::Mean),
            sigma: value(Statistic::Sigma),
            late: value(Statistic::Late),
            early: value(Statistic::Early),
        }
    }

    fn check(&self, what: &str) -> Result<()> {
        for statistic in Statistic::ALL {
            let value = self.get(statistic);
            ensure!(
                value.is_finite(),
                "{} of {what} is not finite ({value})",
                statistic.name()
            );
            ensure!(
                statistic == Statistic::Mean || value >= 0.0,
                "{} of {what} is negative ({value})",
                statistic.name()
            );
        }
        Ok(())
    }
}

/// Moments of `values`, in their unit: mean = sum x / n, sigma = sqrt(sum (x - mean)^2 / (n - 1)),
/// late = sqrt(2 sum_{x > mean} (x - mean)^2 / (n - 1)) and early = the same over x < mean.
/// late^2 + early^2 = 2 sigma^2, and a side without values gives 0. Fewer than 2 values or a
/// non-finite value fails.
pub fn moments(values: &[f64]) -> Result<Moments> {
    let (mean, sigma) = mean_sigma(values)?;
    let mut above = 0.0;
    let mut below = 0.0;
    for value in values {
        let deviation = value - mean;
        if deviation > 0.0 {
            above += deviation * deviation;
        } else {
            below += deviation * deviation;
        }
    }
    let scale = 2.0 / (values.len() - 1) as f64;
    Ok(Moments {
        mean,
        sigma,
        late: (scale * above).sqrt(),
        early: (scale * below).sqrt(),
    })
}

/// Piecewise-linear model of a delay or transition in the threshold-equivalent mismatch draws of
/// its transistors. `nominal` is in the library time unit, `up` and `down` in that unit per volt.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Surrogate {
    pub nominal: f64,
    pub up: Vec<f64>,
    pub down: Vec<f64>,
}

impl Surrogate {
    /// The surrogate through the sensitivity runs, with up_i = (plus_i - nominal) / step_v_i and
    /// down_i = (nominal - minus_i) / step_v_i, in the value unit per volt. plus_i is the value
    /// with transistor i moved by +step_v_i (volts) and minus_i by -step_v_i, so the surrogate
    /// passes through both. Lengths that disagree, a step that is not positive and finite, or a
    /// non-finite value fails.
    pub fn from_steps(
        nominal: f64,
        plus: &[f64],
        minus: &[f64],
        step_v: &[f64],
    ) -> Result<Surrogate> {
        ensure!(
            plus.len() == step_v.len() && minus.len() == step_v.len(),
            "{} plus values, {} minus values and {} steps; every transistor needs all three",
            plus.len(),
            minus.len(),
            step_v.len()
        );
        ensure!(
            nominal.is_finite(),
            "nominal value is not finite ({nominal})"
        );
        for (i, ((&high, &low), &step)) in plus.iter().zip(minus).zip(step_v).enumerate() {
            ensure!(
                step.is_finite() && step > 0.0,
                "step of transistor {i} is {step} V, not a positive finite number"
            );
            ensure!(
                high.is_finite(),
                "plus value of transistor {i} is not finite ({high})"
            );
            ensure!(
                low.is_finite(),
                "minus value of transistor {i} is not finite ({low})"
            );
        }

        let surrogate = Surrogate {
            nominal,
            up: plus
                .iter()
                .zip(step_v)
                .map(|(high, step)| (high - nominal) / step)
                .collect(),
            down: minus
                .iter()
                .zip(step_v)
                .map(|(low, step)| (nominal - low) / step)
                .collect(),
        };
        surrogate.check()?;
        Ok(surrogate)
    }

    /// nominal + sum_i (up_i max(delta_i, 0) + down_i min(delta_i, 0)), in the unit of nominal,
    /// with delta in volts. A delta of the wrong length or with a non-finite entry fails.
    pub fn value(&self, delta: &[f64]) -> Result<f64> {
        self.check()?;
        ensure!(
            delta.len() == self.up.len(),
            "delta has {} entries but the surrogate has {} transistors",
            delta.len(),
            self.up.len()
        );
        if let Some((i, v)) = delta.iter().enumerate().find(|(_, v)| !v.is_finite()) {
            bail!("delta of transistor {i} is not finite ({v})");
        }
        Ok(self.evaluate(delta))
    }

    /// The number of transistors, up.len() (no unit).
    pub fn transistors(&self) -> usize {
        self.up.len()
    }

    fn evaluate(&self, delta: &[f64]) -> f64 {
        let mut sum = 0.0;
        for ((up, down), x) in self.up.iter().zip(&self.down).zip(delta) {
            sum += up * x.max(0.0) + down * x.min(0.0);
        }
        self.nominal + sum
    }

    fn check(&self) -> Result<()> {
        ensure!(
            self.up.len() == self.down.len(),
            "surrogate has {} up slopes but {} down slopes",
            self.up.len(),
            self.down.len()
        );
        ensure!(
            self.nominal.is_finite(),
            "surrogate nominal is not finite ({})",
            self.nominal
        );
        for (i, (up, down)) in self.up.iter().zip(&self.down).enumerate() {
            ensure!(
                up.is_finite() && down.is_finite(),
                "surrogate slopes of transistor {i} are not finite (up {up}, down {down})"
            );
        }
        Ok(())
    }
}

/// Moments of each surrogate over `count` draws, in the unit of its values. Every draw takes one
/// entry of pools[i] (volts) for every transistor i, chosen uniformly by SplitMix64::new(seed),
/// and evaluates every surrogate on that same delta. The same seed gives the same result bit for
/// bit. An empty pool, a non-finite pool entry, a surrogate with other than pools.len()
/// transistors, or count < 2 fails.
pub fn law_moments(
    surrogates: &[Surrogate],
    pools: &[&[f64]],
    count: usize,
    seed: u64,
) -> Result<Vec<Moments>> {
    // Inputs
    ensure!(count >= 2, "law moments need at least 2 draws, got {count}");
    ensure!(
        !surrogates.is_empty(),
        "law moments need at least one surrogate"
    );
    ensure!(
        !pools.is_empty(),
        "law moments need at least one transistor pool"
    );
    for (i, pool) in pools.iter().enumerate() {
        ensure!(!pool.is_empty(), "pool of transistor {i} is empty");
        if let Some((j, v)) = pool.iter().enumerate().find(|(_, v)| !v.is_finite()) {
            bail!("entry {j} of the pool of transistor {i} is not finite ({v})");
        }
    }
    for (k, surrogate) in surrogates.iter().enumerate() {
        surrogate
            .check()
            .with_context(|| format!("surrogate {k}"))?;
        ensure!(
            surrogate.transistors() == pools.len(),
            "surrogate {k} has {} transistors but there are {} pools",
            surrogate.transistors(),
            pools.len()
        );
    }

    // Draws
    // The slopes are laid out by transistor and then surrogate, so the surrogates keep separate
    // sums side by side and none waits on another. Each sum adds its terms in the order that
    // Surrogate::value uses, which keeps the two equal bit for bit.
    let width = surrogates.len();
    let mut up = Vec::with_capacity(pools.len() * width);
    let mut down = Vec::with_capacity(pools.len() * width);
    for i in 0..pools.len() {
        up.extend(surrogates.iter().map(|surrogate| surrogate.up[i]));
        down.extend(surrogates.iter().map(|surrogate| surrogate.down[i]));
    }
    let mut generator = SplitMix64::new(seed);
    let mut delta = vec![0.0; pools.len()];
    let mut sums = vec![0.0; width];
    let mut values: Vec<Vec<f64>> = surrogates
        .iter()
        .map(|_| Vec::with_capacity(count))
        .collect();
    for _ in 0..count {
        for (x, pool) in delta.iter_mut().zip(pools) {
            *x = pool[generator.below(pool.len())];
        }
        sums.fill(0.0);
        for ((x, up_row), down_row) in delta
            .iter()
            .zip(up.chunks_exact(width))
            .zip(down.chunks_exact(width))
        {
            let (rise, fall) = (x.max(0.0), x.min(0.0));
            for ((sum, up), down) in sums.iter_mut().zip(up_row).zip(down_row) {
                *sum += up * rise + down * fall;
            }
        }
        for ((column, sum), surrogate) in values.iter_mut().zip(&sums).zip(surrogates) {
            column.push(surrogate.nominal + sum);
        }
    }

    values
        .iter()
        .enumerate()
        .map(|(k, column)| {
            moments(column).with_context(|| format!("surrogate {k} over {count} law draws"))
        })
        .collect()
}

/// A paired estimate and the statistics it is built from, all in the unit of y.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Paired {
    /// Moments of y, the chi-square 95% interval of its sigma and the bootstrap 95% intervals
    pub plain: Moments,
    pub plain_sigma_interval: (f64, f64),
    pub plain_low: Moments,
    pub plain_high: Moments,
    /// Surrogate over its own law draws and over the samples' draws
    pub law: Moments,
    pub on_samples: Moments,
    /// law + (plain - on_samples) and its bootstrap 95% interval
    pub estimate: Moments,
    pub low: Moments,
    pub high: Moments,
    /// Sample sigma of y minus the surrogate
    pub residual_sigma: f64,
    pub samples: usize,
}

/// The paired estimate of the moments of y (library time unit): for every statistic X,
/// estimate.X = law.X + (plain.X - on_samples.X), where plain is moments(y) and on_samples the
/// moments of surrogate.value(draws[s]) over the samples. `law` holds the surrogate's moments over
/// its own draws (see `law_moments`). `draws[s]` holds the mismatch draws of sample s in volts.
/// The bootstrap resamples the samples `resamples` times with SplitMix64::new(bootstrap_seed),
/// keeps law fixed, and gives the 2.5% and 97.5% percentiles of the estimate and of plain.
/// residual_sigma = sigma(y_s - surrogate.value(draws[s])). Fewer than 10 samples, fewer than
/// 100 resamples, lengths that disagree or a non-finite input fails.
pub fn paired(
    y: &[f64],
    draws: &[Vec<f64>],
    surrogate: &Surrogate,
    law: &Moments,
    bootstrap_seed: u64,
    resamples: usize,
) -> Result<Paired> {
    let n = y.len();
    let m = surrogate.transistors();

    // Inputs
    ensure!(
        resamples >= 100,
        "a bootstrap needs at least 100 resamples, got {resamples}"
    );
    ensure!(
        n >= 10,
        "a paired estimate needs at least 10 samples, got {n}"
    );
    ensure!(
        draws.len() == n,
        "{n} values of y but draws for {} samples; every sample needs its own draws",
        draws.len()
    );
    surrogate.check()?;
    law.check("the law")?;
    if let Some((s, row)) = draws.iter().enumerate().find(|(_, row)| row.len() != m) {
        bail!(
            "sample {s} has {} draws but the surrogate has {m} transistors (ragged draws)",
            row.len()
        );
    }
    if let Some((s, v)) = y.iter().enumerate().find(|(_, v)| !v.is_finite()) {
        bail!("y of sample {s} of {n} is not finite ({v})");
    }
    for (s, row) in draws.iter().enumerate() {
        if let Some((i, v)) = row.iter().enumerate().find(|(_, v)| !v.is_finite()) {
            bail!("draw of transistor {i} in sample {s} of {n} is not finite ({v})");
        }
    }

    // Full sample
    let modelled: Vec<f64> = draws.iter().map(|row| surrogate.evaluate(row)).collect();
    let plain = moments(y).context("moments of y")?;
    let on_samples = moments(&modelled).context("surrogate moments over the samples")?;
    let estimate = combine(law, &plain, &on_samples);
    let plain_sigma_interval = sigma_interval_95(plain.sigma, n)?;
    let left: Vec<f64> = y.iter().zip(&modelled).map(|(a, b)| a - b).collect();
    let (_, residual_sigma) = mean_sigma(&left).context("residual of y against the surrogate")?;

    // Bootstrap over samples
    let mut generator = SplitMix64::new(bootstrap_seed);
    let mut picked_y = vec![0.0; n];
    let mut picked_modelled = vec![0.0; n];
    let mut plain_resampled = Vec::with_capacity(resamples);
    let mut estimate_resampled = Vec::with_capacity(resamples);
    for index in 0..resamples {
        for (a, b) in picked_y.iter_mut().zip(picked_modelled.iter_mut()) {
            let s = generator.below(n);
            *a = y[s];
            *b = modelled[s];
        }
        let context =
            || format!("bootstrap resample {index} of {resamples} (seed {bootstrap_seed})");
        let plain_star = moments(&picked_y).with_context(context)?;
        let on_samples_star = moments(&picked_modelled).with_context(context)?;
        estimate_resampled.push(combine(law, &plain_star, &on_samples_star));
        plain_resampled.push(plain_star);
    }
    let (plain_low, plain_high) = bounds(&plain_resampled);
    let (low, high) = bounds(&estimate_resampled);

    Ok(Paired {
        plain,
        plain_sigma_interval,
        plain_low,
        plain_high,
        law: law.clone(),
        on_samples,
        estimate,
        low,
        high,
        residual_sigma,
        samples: n,
    })
}

fn combine(law: &Moments, plain: &Moments, on_samples: &Moments) -> Moments {
    Moments::from_fn(|statistic| {
        law.get(statistic) + (plain.get(statistic) - on_samples.get(statistic))
    })
}

/// 2.5% and 97.5% percentiles of every statistic over the resamples.
fn bounds(resampled: &[Moments]) -> (Moments, Moments) {
    let at = |p: f64| {
        Moments::from_fn(|statistic| {
            let mut values: Vec<f64> = resampled.iter().map(|m| m.get(statistic)).collect();
            values.sort_by(f64::total_cmp);
            percentile(&values, p)
        })
    };
    (at(0.025), at(0.975))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn normal(generator: &mut SplitMix64) -> f64 {
        let radius = (-2.0 * (1.0 - generator.uniform()).ln()).sqrt();
        radius * (std::f64::consts::TAU * generator.uniform()).cos()
    }

    /// y = truth.value(delta) + residual e, with delta_i ~ N(0, sigma_v[i]) and e ~ N(0, residual).
    fn synthetic(
        seed: u64,
        n: usize,
        truth: &Surrogate,
        sigma_v: &[f64],
        residual: f64,
    ) -> (Vec<f64>, Vec<Vec<f64>>) {
        let mut generator = SplitMix64::new(seed);
        let mut y = Vec::new();
        let mut draws = Vec::new();
        for _ in 0..n {
            let row: Vec<f64> = sigma_v.iter().map(|s| s * normal(&mut generator)).collect();
            y.push(truth.value(&row).unwrap() + residual * normal(&mut generator));
            draws.push(row);
        }
        (y, draws)
    }

    fn normal_pools(seed: u64, sigma_v: &[f64], size: usize) -> Vec<Vec<f64>> {
        let mut generator = SplitMix64::new(seed);
        sigma_v
            .iter()
            .map(|s| (0..size).map(|_| s * normal(&mut generator)).collect())
            .collect()
    }

    fn law_of(surrogate: &Surrogate, pools: &[Vec<f64>], count: usize, seed: u64) -> Moments {
        let pools: Vec<&[f64]> = pools.iter().map(Vec::as_slice).collect();
        law_moments(std::slice::from_ref(surrogate), &pools, count, seed)
            .unwrap()
            .remove(0)
    }

    fn linear(nominal: f64, slopes: &[f64]) -> Surrogate {
        Surrogate {
            nominal,
            up: slopes.to_vec(),
            down: slopes.to_vec(),
        }
    }

    fn relative(a: f64, b: f64) -> f64 {
        (a - b).abs() / b.abs()
    }

    // Delays in ps, slopes in ps/V and draws at sky130-like threshold sigmas in volts
    const SLOPES: [f64; 3] = [400.0, -250.0, 150.0];
    const SIGMA_V: [f64; 3] = [0.012, 0.008, 0.02];

    #[test]
    fn moments_of_a_small_sample() {
        // Mean 4, deviations -3, -2, -1 and 6, so sigma^2 = 50 / 3, late^2 = 2 * 36 / 3 = 24
        // and early^2 = 2 * 14 / 3.
        let found = moments(&[1.0, 2.0, 3.0, 10.0]).unwrap();
        assert_eq!(found.mean, 4.0);
        assert!(
            (found.sigma - (50.0f64 / 3.0).sqrt()).abs() < 1e-14,
            "{found:?}"
        );
        assert!((found.late - 24.0f64.sqrt()).abs() < 1e-14, "{found:?}");
        assert!(
            (found.early - (28.0f64 / 3.0).sqrt()).abs() < 1e-14,
            "{found:?}"
        );

        // The mirrored sample swaps late and early exactly.
        let mirrored = moments(&[-1.0, -2.0, -3.0, -10.0]).unwrap();
        assert_eq!(mirrored.mean, -4.0);
        assert_eq!(mirrored.sigma, found.sigma);
        assert_eq!((mirrored.late, mirrored.early), (found.early, found.late));
        assert_eq!(found.get(Statistic::Late), found.late);
        assert_eq!(mirrored.get(Statistic::Early), found.late);

        // Refused
        assert!(moments(&[1.0])
            .unwrap_err()
            .to_string()
            .contains("at least 2"));
        let error = moments(&[1.0, f64::NAN, 2.0]).unwrap_err().to_string();
        assert!(error.contains("sample 1 of 3 is not finite"), "{error}");
    }

    #[test]
    fn surrogate_passes_through_both_steps() {
        // 474 ps nominal, +6.46 ps at +55 mV and -5.80 ps at -55 mV on transistor 0, so up is
        // 117.45 ps/V and down 105.45 ps/V.
        let plus = [474.0 + 6.46, 474.0 - 1.2];
        let minus = [474.0 - 5.80, 474.0 + 0.9];
        let step_v = [0.055, 0.03];
        let surrogate = Surrogate::from_steps(474.0, &plus, &minus, &step_v).unwrap();
        assert!(
            (surrogate.up[0] - 6.46 / 0.055).abs() < 1e-9,
            "{surrogate:?}"
        );
        assert!(
            (surrogate.down[0] - 5.80 / 0.055).abs() < 1e-9,
            "{surrogate:?}"
        );
        assert_ne!(surrogate.up[0], surrogate.down[0]);

        let at = |delta: [f64; 2]| surrogate.value(&delta).unwrap();
        for (i, delta) in [[0.055, 0.0], [0.0, 0.03]].into_iter().enumerate() {
            assert!((at(delta) - plus[i]).abs() < 1e-12 * 474.0, "{i}");
            assert!(
                (at(delta.map(|x| -x)) - minus[i]).abs() < 1e-12 * 474.0,
                "{i}"
            );
        }
        assert_eq!(at([0.0, 0.0]), 474.0);

        // Refused
        let message = |result: Result<Surrogate>| result.unwrap_err().to_string();
        assert!(
            message(Surrogate::from_steps(474.0, &plus, &minus[..1], &step_v))
                .contains("1 minus values")
        );
        assert!(
            message(Surrogate::from_steps(474.0, &plus, &minus, &[0.055, 0.0]))
                .contains("step of transistor 1")
        );
        assert!(message(Surrogate::from_steps(
            474.0,
            &[f64::NAN, 474.0],
            &minus,
            &step_v
        ))
        .contains("plus value of transistor 0"));
        assert!(surrogate.value(&[0.01]).is_err());
        let error = surrogate.value(&[0.01, f64::NAN]).unwrap_err().to_string();
        assert!(error.contains("delta of transistor 1"), "{error}");
    }

    #[test]
    fn law_moments_of_a_two_point_pool() {
        // The pool [-1, 1] with up 2 and down 1 gives +2 or -1 with equal chance. With p the
        // share of +2 among N draws, mean = 3p - 1, sigma = 3 sqrt(p (1 - p) N / (N - 1)),
        // late = 3 (1 - p) sqrt(2p N / (N - 1)) and early = 3p sqrt(2 (1 - p) N / (N - 1)),
        // which are 0.5, 1.5, 1.5 and 1.5 at p = 1/2. p has a standard error of 0.5 / sqrt(N),
        // the mean 3 times that, late and early 1.5 times, and sigma is flat at p = 1/2. The
        // bounds are 4 standard errors.
        let count = 200_000;
        let pools: [&[f64]; 1] = [&[-1.0, 1.0]];
        let surrogate = Surrogate {
            nominal: 0.0,
            up: vec![2.0],
            down: vec![1.0],
        };
        let found = law_moments(std::slice::from_ref(&surrogate), &pools, count, 3).unwrap();
        let found = &found[0];
        let n = count as f64;
        let share_error = 0.5 / n.sqrt();
        let bessel = (n / (n - 1.0)).sqrt();
        assert!(
            (found.mean - 0.5).abs() < 4.0 * 3.0 * share_error,
            "{found:?}"
        );
        assert!((found.sigma - 1.5 * bessel).abs() < 1e-3, "{found:?}");
        assert!(
            (found.late - 1.5).abs() < 4.0 * 1.5 * share_error,
            "{found:?}"
        );
        assert!(
            (found.early - 1.5).abs() < 4.0 * 1.5 * share_error,
            "{found:?}"
        );

        // Exactly the formulas at the p that the mean shows
        let p = (found.mean + 1.0) / 3.0;
        assert!((found.sigma - 3.0 * (p * (1.0 - p)).sqrt() * bessel).abs() < 1e-9);
        assert!((found.late - 3.0 * (1.0 - p) * (2.0 * p).sqrt() * bessel).abs() < 1e-9);
        assert!((found.early - 3.0 * p * (2.0 * (1.0 - p)).sqrt() * bessel).abs() < 1e-9);

        // Repeatable by seed
        let again = law_moments(std::slice::from_ref(&surrogate), &pools, count, 3).unwrap();
        assert_eq!(&again[0], found);
        let other = law_moments(std::slice::from_ref(&surrogate), &pools, count, 4).unwrap();
        assert_ne!(&other[0], found);
    }

    #[test]
    fn law_moments_share_each_draw() {
        // The second surrogate is minus the first, so on shared draws late and early swap exactly.
        let pools = normal_pools(5, &[0.01, 0.02], 1000);
        let pools: Vec<&[f64]> = pools.iter().map(Vec::as_slice).collect();
        let first = Surrogate {
            nominal: 0.0,
            up: vec![300.0, 0.0],
            down: vec![100.0, 0.0],
        };
        let second = Surrogate {
            nominal: 0.0,
            up: vec![-300.0, 0.0],
            down: vec![-100.0, 0.0],
        };
        let found = law_moments(&[first, second], &pools, 10_000, 1).unwrap();
        assert_eq!(found[1].mean, -found[0].mean);
        assert_eq!(found[1].sigma, found[0].sigma);
        assert_eq!(
            (found[1].late, found[1].early),
            (found[0].early, found[0].late)
        );
        assert!(found[0].late > 1.2 * found[0].early, "{found:?}");
    }

    #[test]
    fn law_moments_match_value() {
        // Pools of one entry give the same delta on both draws, and (v + v) / 2 = v exactly.
        let surrogate = Surrogate {
            nominal: 474.0,
            up: vec![117.45, -80.0, 33.3],
            down: vec![105.45, -120.0, 41.7],
        };
        let delta = [0.013, -0.007, 0.021];
        let pools: Vec<&[f64]> = delta.iter().map(std::slice::from_ref).collect();
        let found = law_moments(std::slice::from_ref(&surrogate), &pools, 2, 1).unwrap();
        assert_eq!(found[0].mean, surrogate.value(&delta).unwrap());
        assert_eq!(
            (found[0].sigma, found[0].late, found[0].early),
            (0.0, 0.0, 0.0)
        );
    }

    #[test]
    fn law_moments_refuse_bad_input() {
        let surrogate = [linear(0.0, &[1.0])];
        let message = |pools: &[&[f64]], count| {
            law_moments(&surrogate, pools, count, 1)
                .unwrap_err()
                .to_string()
        };
        assert!(message(&[&[]], 100).contains("pool of transistor 0 is empty"));
        assert!(message(&[&[0.1, f64::NAN]], 100).contains("entry 1 of the pool of transistor 0"));
        assert!(message(&[&[0.1, 0.2]], 1).contains("at least 2 draws"));
        assert!(message(&[&[0.1], &[0.2]], 100)
            .contains("surrogate 0 has 1 transistors but there are 2 pools"));
        assert!(law_moments(&surrogate, &[&[0.1, 0.2]], 100, 1).is_ok());
    }

    #[test]
    fn paired_sigma_of_a_linear_case() {
        // sqrt(4.8^2 + 2.0^2 + 3.0^2) = 6.003 ps from the draws, and a 0.5 ps residual that
        // adds 0.35% in quadrature.
        let truth_surrogate = linear(474.0, &SLOPES);
        let residual = 0.5;
        let truth = (SLOPES
            .iter()
            .zip(SIGMA_V)
            .map(|(a, s)| (a * s).powi(2))
            .sum::<f64>()
            + residual * residual)
            .sqrt();
        let (y, draws) = synthetic(8, 200, &truth_surrogate, &SIGMA_V, residual);
        let law = law_of(
            &truth_surrogate,
            &normal_pools(2, &SIGMA_V, 10_000),
            1_000_000,
            7,
        );
        let found = paired(&y, &draws, &truth_surrogate, &law, 5, 1000).unwrap();

        assert!(
            relative(found.estimate.sigma, truth) < 0.02,
            "{found:?} truth {truth}"
        );
        assert!(relative(found.residual_sigma, residual) < 0.2, "{found:?}");
        // A fifth of the chi-square interval, which is about +-10% for 200 samples
        let (plain_low, plain_high) = found.plain_sigma_interval;
        assert!(
            found.high.sigma - found.low.sigma < 0.2 * (plain_high - plain_low),
            "{found:?}"
        );
        assert_eq!(
            found.estimate.sigma,
            law.sigma + (found.plain.sigma - found.on_samples.sigma)
        );
    }

    #[test]
    fn paired_holds_where_plain_misses() {
        // With a residual of 0.01 ps the samples' own spread error cancels, so the paired
        // estimate keeps only the law's error while plain is off by more than 2%.
        let truth_surrogate = linear(474.0, &SLOPES);
        let truth = SLOPES
            .iter()
            .zip(SIGMA_V)
            .map(|(a, s)| (a * s).powi(2))
            .sum::<f64>()
            .sqrt();
        let (y, draws) = synthetic(3, 200, &truth_surrogate, &SIGMA_V, 0.01);
        let law = law_of(
            &truth_surrogate,
            &normal_pools(2, &SIGMA_V, 10_000),
            1_000_000,
            7,
        );
        let found = paired(&y, &draws, &truth_surrogate, &law, 5, 1000).unwrap();
        assert!(
            relative(found.plain.sigma, truth) > 0.02,
            "{found:?} truth {truth}"
        );
        assert!(
            relative(found.estimate.sigma, truth) < 0.01,
            "{found:?} truth {truth}"
        );
    }

    #[test]
    fn paired_late_and_early_of_a_piecewise_case() {
        // Late comes out about a quarter above early here. The reference is the same surrogate on
        // pools of 10^6 normal draws, which stand for the normal law itself.
        let truth_surrogate = Surrogate {
            nominal: 474.0,
            up: vec![700.0, -100.0, 300.0],
            down: vec![200.0, -400.0, 100.0],
        };
        let (y, draws) = synthetic(11, 200, &truth_surrogate, &SIGMA_V, 0.05);
        let law = law_of(
            &truth_surrogate,
            &normal_pools(2, &SIGMA_V, 100_000),
            1_000_000,
            7,
        );
        let found = paired(&y, &draws, &truth_surrogate, &law, 5, 1000).unwrap();
        let reference = law_of(
            &truth_surrogate,
            &normal_pools(9, &SIGMA_V, 1_000_000),
            1_000_000,
            1,
        );
        assert!(reference.late > 1.2 * reference.early, "{reference:?}");
        for statistic in [Statistic::Sigma, Statistic::Late, Statistic::Early] {
            let (got, want) = (found.estimate.get(statistic), reference.get(statistic));
            assert!(
                relative(got, want) < 0.01,
                "{statistic:?}: {found:?} {reference:?}"
            );
        }
    }

    #[test]
    fn paired_does_not_follow_a_wrong_surrogate() {
        // The surrogate's slopes are 15% low, so its law sigma is 15% low, but the correction
        // adds back what the samples show and the estimate keeps to the truth.
        let truth_surrogate = Surrogate {
            nominal: 474.0,
            up: vec![700.0, -100.0, 300.0],
            down: vec![200.0, -400.0, 100.0],
        };
        let scale = |slopes: &[f64]| slopes.iter().map(|a| 0.85 * a).collect();
        let wrong = Surrogate {
            nominal: 474.0,
            up: scale(&truth_surrogate.up),
            down: scale(&truth_surrogate.down),
        };
        let (y, draws) = synthetic(11, 200, &truth_surrogate, &SIGMA_V, 0.05);
        let pools = normal_pools(2, &SIGMA_V, 100_000);
        let law = law_of(&wrong, &pools, 1_000_000, 7);
        let found = paired(&y, &draws, &wrong, &law, 5, 1000).unwrap();
        let reference = law_of(
            &truth_surrogate,
            &normal_pools(9, &SIGMA_V, 1_000_000),
            1_000_000,
            1,
        );
        assert!(
            relative(law.sigma / reference.sigma, 0.85) < 0.01,
            "{law:?} {reference:?}"
        );
        for statistic in [Statistic::Sigma, Statistic::Late, Statistic::Early] {
            let (got, want) = (found.estimate.get(statistic), reference.get(statistic));
            assert!(
                relative(got, want) < 0.01,
                "{statistic:?}: {found:?} {reference:?}"
            );
        }
    }

    #[test]
    fn bootstrap_is_repeatable_by_seed() {
        let truth_surrogate = linear(474.0, &SLOPES);
        let (y, draws) = synthetic(8, 200, &truth_surrogate, &SIGMA_V, 0.5);
        let law = law_of(
            &truth_surrogate,
            &normal_pools(2, &SIGMA_V, 10_000),
            100_000,
            7,
        );
        let found = paired(&y, &draws, &truth_surrogate, &law, 5, 1000).unwrap();
        assert_eq!(
            paired(&y, &draws, &truth_surrogate, &law, 5, 1000).unwrap(),
            found
        );

        let other = paired(&y, &draws, &truth_surrogate, &law, 6, 1000).unwrap();
        assert_ne!(other.low.sigma, found.low.sigma);
        assert_eq!(other.estimate, found.estimate);

        for interval in [&found, &other] {
            assert!(interval.low.sigma < interval.estimate.sigma, "{interval:?}");
            assert!(
                interval.estimate.sigma < interval.high.sigma,
                "{interval:?}"
            );
            assert!(
                interval.plain_low.sigma < interval.plain.sigma,
                "{interval:?}"
            );
            assert!(
                interval.plain.sigma < interval.plain_high.sigma,
                "{interval:?}"
            );
        }
        assert_eq!(
            found.plain_sigma_interval,
            sigma_interval_95(found.plain.sigma, 200).unwrap()
        );
    }

    #[test]
    fn paired_refuses_bad_input() {
        let surrogate = linear(474.0, &SLOPES);
        let (y, draws) = synthetic(4, 20, &surrogate, &SIGMA_V, 0.5);
        let law = moments(&y).unwrap();
        let message = |y: &[f64], draws: &[Vec<f64>], resamples| {
            paired(y, draws, &surrogate, &law, 1, resamples)
                .unwrap_err()
                .to_string()
        };
        assert!(paired(&y, &draws, &surrogate, &law, 1, 100).is_ok());

        let mut ragged = draws.clone();
        ragged[7].pop();
        assert!(message(&y, &ragged, 100)
            .contains("sample 7 has 2 draws but the surrogate has 3 transistors"));
        assert!(message(&y[..19], &draws, 100).contains("19 values of y but draws for 20"));

        let mut bad_y = y.clone();
        bad_y[3] = f64::NAN;
        assert!(message(&bad_y, &draws, 100).contains("y of sample 3 of 20 is not finite"));
        let mut bad_draws = draws.clone();
        bad_draws[12][1] = f64::INFINITY;
        assert!(message(&y, &bad_draws, 100)
            .contains("draw of transistor 1 in sample 12 of 20 is not finite"));

        assert!(message(&y[..9], &draws[..9], 100).contains("at least 10 samples, got 9"));
        assert!(message(&y, &draws, 99).contains("at least 100 resamples, got 99"));

        let bad_law = Moments {
            late: f64::NAN,
            ..law.clone()
        };
        let error = paired(&y, &draws, &surrogate, &bad_law, 1, 100).unwrap_err();
        assert!(
            error.to_string().contains("late of the law is not finite"),
            "{error}"
        );
    }

    #[test]
    #[ignore = "timing, run with --ignored in release"]
    fn law_moments_timing() {
        // 10^6 draws of 30 transistors through 4 surrogates
        let sigma_v = vec![0.01; 30];
        let pools = normal_pools(1, &sigma_v, 10_000);
        let pools: Vec<&[f64]> = pools.iter().map(Vec::as_slice).collect();
        let surrogates: Vec<Surrogate> = (0..4)
            .map(|k| Surrogate {
                nominal: 100.0,
                up: (0..30).map(|i| (i + k) as f64).collect(),
                down: (0..30).map(|i| (30 - i + k) as f64).collect(),
            })
            .collect();
        let start = std::time::Instant::now();
        let found = law_moments(&surrogates, &pools, 1_000_000, 1).unwrap();
        let elapsed = start.elapsed();
        println!("law_moments 10^6 x 30 x 4: {elapsed:?}");
        assert_eq!(found.len(), 4);
    }
}
