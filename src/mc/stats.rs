//! Monte Carlo statistics: mean, sigma and its chi-square interval, and the sample seeds.

use anyhow::{anyhow, bail, ensure};
use statrs::distribution::{ChiSquared, ContinuousCDF};

/// Mean and sample standard deviation of `x`, in the unit of `x`:
/// mean = sum(x_i) / n, sigma = sqrt(sum((x_i - mean)^2) / (n - 1)) (two passes).
/// Fewer than 2 samples, a non-finite sample, or a sum that overflows fails.
pub fn mean_sigma(x: &[f64]) -> anyhow::Result<(f64, f64)> {
    ensure!(
        x.len() >= 2,
        "mean and sigma need at least 2 samples, got {}",
        x.len()
    );
    if let Some((i, v)) = x.iter().enumerate().find(|(_, v)| !v.is_finite()) {
        bail!("sample {i} of {} is not finite ({v})", x.len());
    }
    let n = x.len() as f64;
    let mean = x.iter().sum::<f64>() / n;
    let sigma = (x.iter().map(|v| (v - mean) * (v - mean)).sum::<f64>() / (n - 1.0)).sqrt();
    ensure!(
        mean.is_finite() && sigma.is_finite(),
        "mean or sigma of {} samples overflows (mean {mean}, sigma {sigma})",
        x.len()
    );
    Ok((mean, sigma))
}

/// The 95% confidence interval of the standard deviation of a normal law, from a sample sigma
/// `sigma` of `n` samples (chi-square interval, n - 1 degrees of freedom):
/// [sigma sqrt((n-1) / q(0.975)), sigma sqrt((n-1) / q(0.025))], where q(p) is the p quantile of
/// chi-square with n - 1 degrees of freedom. In the unit of `sigma`; for n = 200 it is about
/// [0.911 sigma, 1.109 sigma]. n < 2, or a sigma that is negative or not finite, fails.
pub fn sigma_interval_95(sigma: f64, n: usize) -> anyhow::Result<(f64, f64)> {
    ensure!(n >= 2, "a sigma interval needs at least 2 samples, got {n}");
    ensure!(
        sigma.is_finite() && sigma >= 0.0,
        "a sigma interval needs a finite sigma of at least 0, got {sigma}"
    );
    let dof = (n - 1) as f64;
    let q_low = chi_square_quantile(0.025, dof)?;
    let q_high = chi_square_quantile(0.975, dof)?;
    Ok((sigma * (dof / q_high).sqrt(), sigma * (dof / q_low).sqrt()))
}

/// The largest seed ngspice's `setseed` takes: a positive C `int`. ngspice 45 ignores 0 or a
/// negative seed with only a warning, and on this machine `setseed 4294967297` was taken without
/// a warning and left $rndseed at 1, so a seed outside 1..=2147483647 must never reach it.
pub const SETSEED_MAX: u64 = i32::MAX as u64;

/// The seed of Monte Carlo sample `index`: seed_base + index, given to ngspice by `setseed`
/// before the circuit is parsed. A pure function of (seed_base, index). A sum that is 0 or above
/// `SETSEED_MAX` (2147483647, what `setseed` takes) fails, overflow of u64 included.
pub fn sample_seed(seed_base: u64, index: u64) -> anyhow::Result<u64> {
    match seed_base.checked_add(index) {
        Some(seed) if (1..=SETSEED_MAX).contains(&seed) => Ok(seed),
        _ => bail!(
            "Monte Carlo seed of seed_base {seed_base} + sample index {index} is outside 1..={SETSEED_MAX}, \
             the seeds ngspice's setseed takes"
        ),
    }
}

/// The p quantile of the chi-square law with `dof` degrees of freedom. p must lie strictly
/// between 0 and 1 and dof must be finite and above 0.
pub fn chi_square_quantile(p: f64, dof: f64) -> anyhow::Result<f64> {
    ensure!(
        p > 0.0 && p < 1.0,
        "a chi-square quantile needs 0 < p < 1, got {p}"
    );
    ensure!(
        dof.is_finite() && dof > 0.0,
        "a chi-square quantile needs finite degrees of freedom above 0, got {dof}"
    );
    let law = ChiSquared::new(dof).map_err(|error| anyhow!("chi-square law with {dof} degrees of freedom: {error}"))?;
    Ok(law.inverse_cdf(p))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tol: f64) -> bool {
        (a - b).abs() <= tol
    }

    #[test]
    fn mean_sigma_of_a_known_sample() {
        // Mean 5, sum of squared deviations 32, n - 1 = 7.
        let (m, s) = mean_sigma(&[2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]).unwrap();
        assert!(close(m, 5.0, 1e-15), "{m}");
        assert!(close(s, (32.0f64 / 7.0).sqrt(), 1e-15), "{s}");
        // Two samples, the least allowed: sigma = |a - b| / sqrt(2), in either order.
        for x in [[1.0, 3.0], [3.0, 1.0]] {
            let (m, s) = mean_sigma(&x).unwrap();
            assert!(
                close(m, 2.0, 1e-15) && close(s, 2.0f64.sqrt(), 1e-15),
                "{m} {s}"
            );
        }
        // Small spread on a large offset (delays in seconds): no cancellation loss.
        let (m, s) = mean_sigma(&[1.0e-10 + 1.0e-13, 1.0e-10 - 1.0e-13]).unwrap();
        assert!(
            close(m, 1.0e-10, 1e-24) && close(s, 2.0f64.sqrt() * 1.0e-13, 1e-24),
            "{m} {s}"
        );
    }

    #[test]
    fn mean_sigma_refuses_bad_samples() {
        for x in [&[][..], &[1.0][..]] {
            let e = mean_sigma(x).unwrap_err();
            assert!(e.to_string().contains("at least 2 samples"), "{e}");
        }
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let e = mean_sigma(&[1.0, bad, 2.0]).unwrap_err();
            assert!(e.to_string().contains("sample 1 of 3 is not finite"), "{e}");
        }
        let e = mean_sigma(&[f64::MAX, f64::MAX]).unwrap_err();
        assert!(e.to_string().contains("overflows"), "{e}");
    }

    #[test]
    fn chi_square_median_of_two_degrees() {
        // With 2 degrees of freedom the law is exponential, so its median is 2 ln 2.
        let q = chi_square_quantile(0.5, 2.0).unwrap();
        assert!(close(q, 2.0 * 2.0f64.ln(), 1e-12), "{q}");
    }

    #[test]
    fn chi_square_quantiles_of_50_and_200_samples() {
        // Quantiles of 49 and 199 degrees of freedom at 0.025 and 0.975, from mpmath's findroot on
        // its regularized incomplete gamma at 60 digits.
        let reference = [
            (0.025, 49.0, 31.554_916_462_667_13),
            (0.975, 49.0, 70.222_413_566_434_53),
            (0.025, 199.0, 161.826_182_393_646_86),
            (0.975, 199.0, 239.959_681_827_644_23),
        ];
        for (p, dof, exact) in reference {
            let q = chi_square_quantile(p, dof).unwrap();
            assert!(close(q, exact, 1e-14 * exact), "p = {p}, dof = {dof}: {q}");
        }
    }

    #[test]
    fn chi_square_quantiles_against_table_values() {
        // Table values (chi-square percentage points): 199 degrees of freedom at 0.025 and
        // 0.975, 10 at 0.95, 1 at 0.025 and 0.975.
        let q = chi_square_quantile(0.025, 199.0).unwrap();
        assert!(close(q, 161.826, 0.01), "{q}");
        let q = chi_square_quantile(0.975, 199.0).unwrap();
        assert!(close(q, 239.960, 0.01), "{q}");
        let q = chi_square_quantile(0.95, 10.0).unwrap();
        assert!(close(q, 18.307, 0.001), "{q}");
        let q = chi_square_quantile(0.975, 1.0).unwrap();
        assert!(close(q, 5.024, 0.001), "{q}");
        let q = chi_square_quantile(0.025, 1.0).unwrap();
        assert!(close(q, 0.000982, 0.000001), "{q}");
    }

    #[test]
    fn chi_square_quantile_refuses_bad_arguments() {
        for p in [0.0, 1.0, -0.1, 1.1, f64::NAN] {
            assert!(chi_square_quantile(p, 10.0).is_err(), "p = {p}");
        }
        for dof in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(chi_square_quantile(0.5, dof).is_err(), "dof = {dof}");
        }
    }

    #[test]
    fn sigma_interval_of_200_samples() {
        let (lo, hi) = sigma_interval_95(1.0, 200).unwrap();
        assert!(close(lo, 0.911, 0.001), "{lo}");
        assert!(close(hi, 1.109, 0.001), "{hi}");
        // Proportional to sigma.
        let (lo2, hi2) = sigma_interval_95(2.5e-12, 200).unwrap();
        assert!(close(lo2, 2.5e-12 * lo, 1e-24) && close(hi2, 2.5e-12 * hi, 1e-24));
        assert_eq!(sigma_interval_95(0.0, 200).unwrap(), (0.0, 0.0));
    }

    #[test]
    fn sigma_interval_at_and_past_the_least_n() {
        // n = 2: one degree of freedom, sqrt(1 / 5.024) and sqrt(1 / 0.000982).
        let (lo, hi) = sigma_interval_95(1.0, 2).unwrap();
        assert!(close(lo, 0.4462, 0.0001), "{lo}");
        assert!(close(hi, 31.91, 0.01), "{hi}");
        for n in [0, 1] {
            let e = sigma_interval_95(1.0, n).unwrap_err();
            assert!(e.to_string().contains("at least 2 samples"), "{e}");
        }
        for s in [-1e-15, f64::NAN, f64::INFINITY] {
            assert!(sigma_interval_95(s, 200).is_err(), "sigma = {s}");
        }
    }

    #[test]
    fn sample_seed_is_base_plus_index() {
        assert_eq!(sample_seed(20261219, 0).unwrap(), 20261219);
        assert_eq!(sample_seed(20261219, 199).unwrap(), 20261418);
        assert_eq!(sample_seed(0, 1).unwrap(), 1);
        assert_eq!(sample_seed(SETSEED_MAX - 1, 1).unwrap(), 2147483647);
        for (base, index) in [
            (SETSEED_MAX - 1, 2),
            (SETSEED_MAX, 1),
            (0, 0),
            (u64::MAX, 1),
            (1, u64::MAX),
        ] {
            let e = sample_seed(base, index).unwrap_err();
            assert!(e.to_string().contains("outside 1..=2147483647"), "{e}");
            assert!(
                e.to_string().contains(&format!("sample index {index}")),
                "{e}"
            );
        }
    }
}

