//! Figures of the step study: a transient setting's runs against the reference setting's at the
//! same points, devices and steps.

use super::rss::{self, Step};
use anyhow::{ensure, Result};

/// The sigma floor of the noise rule, in ps: noise may add under 1% of max(sigma, 5 ps).
pub const SIGMA_FLOOR_PS: f64 = 5.0;
pub const NOISE_RULE_SHARE: f64 = 0.01;

/// One value's runs at one point: the nominal and each device's two steps.
#[derive(Clone, Debug, PartialEq)]
pub struct Runs {
    pub nominal: f64,
    pub steps: Vec<Step>,
}

/// The root mean square, over every device and both steps, of how far a setting's difference
/// D(step) - D0 lies from the reference's.
pub fn noise_width(pairs: &[(&Runs, &Runs)]) -> Result<f64> {
    let mut sum = 0.0;
    let mut count = 0usize;
    for (setting, reference) in pairs {
        ensure!(setting.steps.len() == reference.steps.len(), "{} steps against {} in the reference", setting.steps.len(), reference.steps.len());
        for (ours, theirs) in setting.steps.iter().zip(&reference.steps) {
            ensure!(ours.device == theirs.device, "device {} against {} in the reference", ours.device, theirs.device);
            for (a, b) in [(ours.plus - setting.nominal, theirs.plus - reference.nominal), (ours.minus - setting.nominal, theirs.minus - reference.nominal)] {
                ensure!(a.is_finite() && b.is_finite(), "{}: a difference is not finite", ours.device);
                sum += (a - b) * (a - b);
                count += 1;
            }
        }
    }
    ensure!(count > 0, "no step to take a noise width from");
    Ok((sum / count as f64).sqrt())
}

/// How far a setting's screened sigma lies from the reference's unscreened one, as a share of
/// max(sigma, floor), the larger of late and early. `floor` is SIGMA_FLOOR_PS in the values' unit.
pub fn sigma_share(setting: &Runs, reference: &Runs, k: f64, screen: f64, floor: f64) -> Result<f64> {
    let ours = rss::spread(setting.nominal, &setting.steps, k, screen)?;
    let theirs = rss::spread(reference.nominal, &reference.steps, k, 0.0)?;
    let late = (ours.late - theirs.late).abs() / theirs.late.max(floor);
    let early = (ours.early - theirs.early).abs() / theirs.early.max(floor);
    Ok(late.max(early))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn runs(nominal: f64, steps: &[(f64, f64)]) -> Runs {
        Runs { nominal, steps: steps.iter().enumerate().map(|(at, (plus, minus))| Step { device: format!("X{at}"), plus: *plus, minus: *minus }).collect() }
    }

    #[test]
    fn noise_width_is_the_rms_of_the_difference_errors() {
        let reference = runs(100.0, &[(101.0, 99.0), (100.0, 100.0)]);
        // errors +0.3, -0.1, 0.0, +0.4 after the nominal moved by 0.2 in both
        let setting = runs(100.2, &[(101.5, 99.1), (100.2, 100.6)]);
        let found = noise_width(&[(&setting, &reference)]).unwrap();
        assert!((found - ((0.09 + 0.01 + 0.0 + 0.16) / 4.0f64).sqrt()).abs() < 1e-12, "{found}");
        // a shifted nominal alone is no noise
        let shifted = runs(103.0, &[(104.0, 102.0), (103.0, 103.0)]);
        assert!(noise_width(&[(&shifted, &reference)]).unwrap() < 1e-12);
    }

    #[test]
    fn mismatched_or_garbled_runs_fail() {
        let reference = runs(100.0, &[(101.0, 99.0)]);
        assert!(noise_width(&[(&runs(100.0, &[(101.0, 99.0), (1.0, 1.0)]), &reference)]).is_err());
        let mut renamed = reference.clone();
        renamed.steps[0].device = "X9".into();
        assert!(noise_width(&[(&renamed, &reference)]).is_err());
        assert!(noise_width(&[(&runs(100.0, &[(f64::NAN, 99.0)]), &reference)]).is_err());
        assert!(noise_width(&[]).is_err());
    }

    #[test]
    fn sigma_share_against_the_floor_and_in_both_orders() {
        // reference late 3, early 4; the setting's late 3.04 is 0.04 / 5 = 0.8% under the floor
        let reference = runs(10.0, &[(13.0, 6.0)]);
        let setting = runs(10.0, &[(13.04, 6.0)]);
        assert!((sigma_share(&setting, &reference, 1.0, 0.0, 5.0).unwrap() - 0.008).abs() < 1e-9);
        // above the floor the share is of sigma itself: early 10 against 10.2
        let reference = runs(20.0, &[(21.0, 10.0)]);
        let setting = runs(20.0, &[(21.0, 9.8)]);
        assert!((sigma_share(&setting, &reference, 1.0, 0.0, 5.0).unwrap() - 0.02).abs() < 1e-9);
        assert!((sigma_share(&reference, &setting, 1.0, 0.0, 5.0).unwrap() - 0.2 / 10.2).abs() < 1e-9);
    }

    #[test]
    fn the_screen_acts_on_the_setting_only() {
        let reference = runs(10.0, &[(10.03, 9.98)]);
        let screened = sigma_share(&reference, &reference, 1.0, 0.05, 5.0).unwrap();
        assert!((screened - 0.03 / 5.0).abs() < 1e-9, "{screened}");
    }
}
