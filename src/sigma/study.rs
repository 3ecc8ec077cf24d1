//! Figures of the step study: a transient setting's runs against the reference setting's at the
//! same points, devices, steps and seeds, and the choice of the fastest setting that passes.

use super::rss::{self, Step};
use anyhow::{anyhow, bail, ensure, Result};
use std::collections::BTreeMap;
use std::fmt::Debug;

/// The sigma floor of the noise rule, in ps: noise may add under 1% of max(sigma, 5 ps).
pub const SIGMA_FLOOR_PS: f64 = 5.0;
pub const NOISE_RULE_SHARE: f64 = 0.01;

/// A nominal delay or transition may move from the reference's by 0.5% of it or 0.25 ps,
/// whichever is larger.
pub const NOMINAL_SHARE: f64 = 0.005;
pub const NOMINAL_FLOOR_PS: f64 = 0.25;

/// A Monte Carlo sigma may move from the reference's on the same seeds by under 1% of
/// max(sigma, 5 ps).
pub const SAMPLE_SIGMA_SHARE: f64 = 0.01;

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

/// How far a nominal value lies past its allowance, max(NOMINAL_SHARE of |reference|,
/// NOMINAL_FLOOR_PS), in ps. At or under zero it passes. `ps` is ps per unit of the values.
pub fn nominal_excess_ps(value: f64, reference: f64, ps: f64) -> Result<f64> {
    ensure!(value.is_finite() && reference.is_finite(), "value {value} or reference {reference} is not finite");
    ensure!(ps.is_finite() && ps > 0.0, "{ps} ps a unit is not a positive number");
    let allowance = (NOMINAL_SHARE * reference.abs() * ps).max(NOMINAL_FLOOR_PS);
    Ok((value - reference).abs() * ps - allowance)
}

pub fn nominal_passes(excess_ps: f64) -> bool {
    excess_ps <= 0.0
}

/// How far a sample sigma lies from the reference's, as a share of max(reference, floor). Under
/// SAMPLE_SIGMA_SHARE it passes. `floor` is SIGMA_FLOOR_PS in the sigmas' unit.
pub fn sample_sigma_share(sigma: f64, reference: f64, floor: f64) -> Result<f64> {
    ensure!(sigma.is_finite() && sigma >= 0.0, "sigma {sigma} is not a finite number at or above zero");
    ensure!(reference.is_finite() && reference >= 0.0, "reference sigma {reference} is not a finite number at or above zero");
    ensure!(floor.is_finite() && floor > 0.0, "sigma floor {floor} is not a positive number");
    Ok((sigma - reference).abs() / reference.max(floor))
}

pub fn sample_sigma_passes(share: f64) -> bool {
    share < SAMPLE_SIGMA_SHARE
}

/// The worst figure over every key, where `figure` takes (setting, reference). Both sides must
/// hold exactly the same keys; an empty comparison fails.
pub fn worst<K: Ord + Clone + Debug>(setting: &BTreeMap<K, f64>, reference: &BTreeMap<K, f64>, figure: impl Fn(f64, f64) -> Result<f64>) -> Result<(f64, K)> {
    if let Some(key) = reference.keys().find(|key| !setting.contains_key(key)) {
        bail!("the setting has no value at {key:?}");
    }
    if let Some(key) = setting.keys().find(|key| !reference.contains_key(key)) {
        bail!("the reference has no value at {key:?}");
    }
    let mut found: Option<(f64, K)> = None;
    for (key, value) in setting {
        let own = figure(*value, reference[key]).map_err(|error| anyhow!("at {key:?}: {error:#}"))?;
        ensure!(!own.is_nan(), "at {key:?}: the figure is not a number");
        if found.as_ref().is_none_or(|(top, _)| own > *top) {
            found = Some((own, key.clone()));
        }
    }
    found.ok_or_else(|| anyhow!("nothing to compare"))
}

/// A candidate setting for one purpose: its CPU time a run, and whether it passed that purpose's
/// rule with every run complete.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Candidate {
    pub cpu_s: f64,
    pub passed: bool,
}

/// The cheapest candidate that passed, the first listed where two cost the same; none when no
/// candidate passed. A passing candidate without a positive, finite cost fails the choice.
pub fn fastest(candidates: &[Candidate]) -> Result<Option<usize>> {
    ensure!(!candidates.is_empty(), "no candidate setting to choose from");
    let mut found: Option<usize> = None;
    for (at, candidate) in candidates.iter().enumerate() {
        if !candidate.passed {
            continue;
        }
        ensure!(candidate.cpu_s.is_finite() && candidate.cpu_s > 0.0, "candidate {at} passed with a CPU time of {} s a run", candidate.cpu_s);
        if found.is_none_or(|best| candidate.cpu_s < candidates[best].cpu_s) {
            found = Some(at);
        }
    }
    Ok(found)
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

    #[test]
    fn nominal_allowance_just_inside_and_just_past() {
        // 100 ps allows 0.5 ps, 20 ps the 0.25 ps floor; values in ns at 1000 ps a unit
        for (reference, allowed) in [(0.100, 0.5), (0.020, 0.25)] {
            for sign in [1.0, -1.0] {
                let inside = nominal_excess_ps(reference + sign * (allowed - 0.01) * 1e-3, reference, 1000.0).unwrap();
                let past = nominal_excess_ps(reference + sign * (allowed + 0.01) * 1e-3, reference, 1000.0).unwrap();
                assert!(nominal_passes(inside) && (inside + 0.01).abs() < 1e-9, "{reference} {sign}: {inside}");
                assert!(!nominal_passes(past) && (past - 0.01).abs() < 1e-9, "{reference} {sign}: {past}");
            }
        }
        assert!(nominal_passes(nominal_excess_ps(0.1, 0.1, 1000.0).unwrap()));
    }

    #[test]
    fn nominal_of_a_missing_or_garbled_value_fails() {
        assert!(nominal_excess_ps(f64::NAN, 0.1, 1000.0).is_err());
        assert!(nominal_excess_ps(0.1, f64::INFINITY, 1000.0).is_err());
        assert!(nominal_excess_ps(0.1, 0.1, 0.0).is_err());
    }

    #[test]
    fn sample_sigma_just_inside_and_just_past() {
        // 20 ps moves by under 0.2 ps, 2 ps by under 0.05 ps (the 5 ps floor); either way round
        for (reference, allowed) in [(20.0, 0.2), (2.0, 0.05)] {
            for sign in [1.0, -1.0] {
                let inside = sample_sigma_share(reference + sign * allowed * 0.99, reference, SIGMA_FLOOR_PS).unwrap();
                let past = sample_sigma_share(reference + sign * allowed * 1.01, reference, SIGMA_FLOOR_PS).unwrap();
                assert!(sample_sigma_passes(inside), "{reference} {sign}: {inside}");
                assert!(!sample_sigma_passes(past), "{reference} {sign}: {past}");
            }
        }
        assert!(sample_sigma_share(f64::NAN, 2.0, SIGMA_FLOOR_PS).is_err());
        assert!(sample_sigma_share(2.0, f64::INFINITY, SIGMA_FLOOR_PS).is_err());
        assert!(sample_sigma_share(-1.0, 2.0, SIGMA_FLOOR_PS).is_err());
    }

    #[test]
    fn the_worst_over_the_same_keys() {
        let reference = BTreeMap::from([("a", 10.0), ("b", 20.0)]);
        let setting = BTreeMap::from([("a", 10.5), ("b", 19.0)]);
        let (figure, at) = worst(&setting, &reference, |ours, theirs| Ok((ours - theirs).abs())).unwrap();
        assert_eq!((figure, at), (1.0, "b"));
        let (figure, at) = worst(&reference, &setting, |ours, theirs| Ok((ours - theirs).abs())).unwrap();
        assert_eq!((figure, at), (1.0, "b"));

        // a key on one side only, a bad value, or nothing at all
        let short = BTreeMap::from([("a", 10.5)]);
        assert!(worst(&short, &reference, |_, _| Ok(0.0)).unwrap_err().to_string().contains("no value at \"b\""));
        assert!(worst(&reference, &short, |_, _| Ok(0.0)).unwrap_err().to_string().contains("reference has no value"));
        let garbled = BTreeMap::from([("a", f64::NAN), ("b", 20.0)]);
        assert!(worst(&garbled, &reference, |ours, theirs| nominal_excess_ps(ours, theirs, 1.0)).is_err());
        assert!(worst(&reference, &reference, |_, _| Ok(f64::NAN)).is_err());
        assert!(worst(&BTreeMap::<&str, f64>::new(), &BTreeMap::new(), |_, _| Ok(0.0)).is_err());
    }

    #[test]
    fn the_fastest_passing_setting_in_either_order() {
        let slow = Candidate { cpu_s: 0.30, passed: true };
        let quick = Candidate { cpu_s: 0.20, passed: true };
        assert_eq!(fastest(&[slow, quick]).unwrap(), Some(1));
        assert_eq!(fastest(&[quick, slow]).unwrap(), Some(0));

        // a quicker setting that failed is passed over; none passing chooses none
        let failed = Candidate { cpu_s: 0.10, passed: false };
        assert_eq!(fastest(&[failed, slow]).unwrap(), Some(1));
        assert_eq!(fastest(&[slow, failed]).unwrap(), Some(0));
        assert_eq!(fastest(&[failed]).unwrap(), None);
        assert_eq!(fastest(&[Candidate { cpu_s: f64::NAN, passed: false }, quick]).unwrap(), Some(1));

        // a passing setting with no cost, or no candidate at all
        assert!(fastest(&[quick, Candidate { cpu_s: f64::NAN, passed: true }]).is_err());
        assert!(fastest(&[Candidate { cpu_s: 0.0, passed: true }]).is_err());
        assert!(fastest(&[]).is_err());
    }
}
