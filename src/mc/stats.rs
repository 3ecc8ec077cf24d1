//! Statistics of Monte Carlo samples (architecture section 4.5): mean and sample sigma, the
//! chi-square 95% interval of a normal sample's sigma, and the seed of each sample (section 3,
//! "Monte Carlo": seeds are a pure function of the base seed and the sample index).

use anyhow::{bail, ensure};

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

/// The p quantile of the chi-square law with `dof` degrees of freedom: the x with
/// P(dof/2, x/2) = p, P being the regularized lower incomplete gamma function, found by bracketing
/// then bisection to a relative width of 1e-13. p must lie strictly between 0 and 1 and dof must
/// be finite and above 0.
pub fn chi_square_quantile(p: f64, dof: f64) -> anyhow::Result<f64> {
    ensure!(
        p > 0.0 && p < 1.0,
        "a chi-square quantile needs 0 < p < 1, got {p}"
    );
    ensure!(
        dof.is_finite() && dof > 0.0,
        "a chi-square quantile needs finite degrees of freedom above 0, got {dof}"
    );
    let mut lo = 0.0;
    let mut hi = dof.max(1.0);
    let mut doublings = 0;
    while chi_square_cdf(hi, dof)? < p {
        lo = hi;
        hi *= 2.0;
        doublings += 1;
        ensure!(
            doublings < 1100,
            "chi-square quantile p = {p}, dof = {dof}: no upper bracket"
        );
    }
    for _ in 0..400 {
        if hi - lo <= 1e-13 * hi {
            break;
        }
        let mid = 0.5 * (lo + hi);
        if chi_square_cdf(mid, dof)? < p {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    Ok(0.5 * (lo + hi))
}

/// The chi-square distribution function with `dof` degrees of freedom at `x`:
/// P(dof/2, x/2), the regularized lower incomplete gamma function. 0 for x <= 0.
pub fn chi_square_cdf(x: f64, dof: f64) -> anyhow::Result<f64> {
    ensure!(
        dof.is_finite() && dof > 0.0,
        "the chi-square distribution needs finite degrees of freedom above 0, got {dof}"
    );
    ensure!(!x.is_nan(), "the chi-square distribution at NaN");
    if x <= 0.0 {
        return Ok(0.0);
    }
    lower_gamma_regularized(0.5 * dof, 0.5 * x)
}

/// Regularized lower incomplete gamma P(a, x) = gamma(a, x) / Gamma(a), a > 0, x > 0:
/// by its series sum_k x^k / (a (a+1) ... (a+k)) times x^a e^-x / Gamma(a) for x < a + 1,
/// otherwise 1 - Q(a, x) with Q by its continued fraction (modified Lentz), as in Numerical
/// Recipes (3rd edition), section 6.2. Fails if either does not converge in 10,000 terms.
fn lower_gamma_regularized(a: f64, x: f64) -> anyhow::Result<f64> {
    const EPS: f64 = 1e-16;
    const TINY: f64 = 1e-300;
    const TERMS: usize = 10_000;
    if x.is_infinite() {
        return Ok(1.0);
    }
    let prefactor = (-x + a * x.ln() - ln_gamma(a)).exp();
    if x < a + 1.0 {
        let mut ap = a;
        let mut term = 1.0 / a;
        let mut sum = term;
        for _ in 0..TERMS {
            ap += 1.0;
            term *= x / ap;
            sum += term;
            if term.abs() < sum.abs() * EPS {
                return Ok((sum * prefactor).min(1.0));
            }
        }
        bail!("incomplete gamma series for a = {a}, x = {x} did not converge");
    }
    let mut b = x + 1.0 - a;
    let mut c = 1.0 / TINY;
    let mut d = 1.0 / b;
    let mut h = d;
    for i in 1..=TERMS {
        let an = -(i as f64) * (i as f64 - a);
        b += 2.0;
        d = an * d + b;
        if d.abs() < TINY {
            d = TINY;
        }
        c = b + an / c;
        if c.abs() < TINY {
            c = TINY;
        }
        d = 1.0 / d;
        let del = d * c;
        h *= del;
        if (del - 1.0).abs() < EPS {
            return Ok((1.0 - prefactor * h).max(0.0));
        }
    }
    bail!("incomplete gamma continued fraction for a = {a}, x = {x} did not converge");
}

/// ln Gamma(a) for a > 0, by the Lanczos approximation (g = 7, 9 coefficients; relative error
/// about 1e-15).
fn ln_gamma(a: f64) -> f64 {
    const G: f64 = 7.0;
    const C: [f64; 9] = [
        0.999_999_999_999_809_9,
        676.520_368_121_885_1,
        -1_259.139_216_722_402_8,
        771.323_428_777_653_1,
        -176.615_029_162_140_6,
        12.507_343_278_686_905,
        -0.138_571_095_265_720_12,
        9.984_369_578_019_572e-6,
        1.505_632_735_149_311_6e-7,
    ];
    if a < 0.5 {
        // Reflection: Gamma(a) Gamma(1 - a) = pi / sin(pi a).
        let pi = std::f64::consts::PI;
        return (pi / (pi * a).sin()).ln() - ln_gamma(1.0 - a);
    }
    let z = a - 1.0;
    let mut s = C[0];
    for (i, c) in C.iter().enumerate().skip(1) {
        s += c / (z + i as f64);
    }
    let t = z + G + 0.5;
    0.5 * (2.0 * std::f64::consts::PI).ln() + (z + 0.5) * t.ln() - t + s.ln()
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
    fn chi_square_cdf_of_two_degrees_is_exponential() {
        // With 2 degrees of freedom the law is exponential: F(x) = 1 - exp(-x/2).
        for x in [0.1, 1.0, 2.5, 10.0, 40.0] {
            let f = chi_square_cdf(x, 2.0).unwrap();
            assert!(close(f, 1.0 - (-x / 2.0f64).exp(), 1e-14), "x = {x}: {f}");
        }
        assert_eq!(chi_square_cdf(0.0, 2.0).unwrap(), 0.0);
        assert_eq!(chi_square_cdf(-1.0, 2.0).unwrap(), 0.0);
        let q = chi_square_quantile(0.5, 2.0).unwrap();
        assert!(close(q, 2.0 * 2.0f64.ln(), 1e-12), "{q}");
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
