//! Early and late sigma of one value (a delay or a transition) at one point, from each device's
//! two one-sided steps.

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// One device's values with its threshold at nominal + k sigma (`plus`) and nominal - k sigma
/// (`minus`), in the library's time unit.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Step {
    pub device: String,
    pub plus: f64,
    pub minus: f64,
}

/// The root-sum-square of the one-sided slopes, with each device's part.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Spread {
    pub late: f64,
    pub early: f64,
    /// late_i and early_i of each device, zero where the screen left it out
    pub late_parts: Vec<f64>,
    pub early_parts: Vec<f64>,
    /// Whether each device passed the screen
    pub kept: Vec<bool>,
    /// sigma_late^2 + sigma_early^2 of the kept devices over that of all devices (1 when all are zero)
    pub kept_variance: f64,
}

/// late_i = max(D+ - D0, D- - D0, 0) / k and early_i = max(D0 - D+, D0 - D-, 0) / k, summed in
/// squares. A device whose two steps both move the value by less than `screen` is left out.
pub fn spread(nominal: f64, steps: &[Step], k: f64, screen: f64) -> Result<Spread> {
    if !(k.is_finite() && k > 0.0) {
        bail!("step size k = {k} sigma is not a positive number");
    }
    if !(screen.is_finite() && screen >= 0.0) {
        bail!("screen {screen} is not a number at or above zero");
    }
    if !nominal.is_finite() {
        bail!("nominal value {nominal} is not finite");
    }
    let (mut late_parts, mut early_parts, mut kept) = (Vec::new(), Vec::new(), Vec::new());
    let (mut all, mut kept_sum) = (0.0, 0.0);
    for step in steps {
        if !(step.plus.is_finite() && step.minus.is_finite()) {
            bail!("{}: a step value is not finite (plus {}, minus {})", step.device, step.plus, step.minus);
        }
        let (up, down) = (step.plus - nominal, step.minus - nominal);
        let late = up.max(down).max(0.0) / k;
        let early = (-up).max(-down).max(0.0) / k;
        let keep = up.abs().max(down.abs()) >= screen;
        all += late * late + early * early;
        if keep {
            kept_sum += late * late + early * early;
        }
        late_parts.push(if keep { late } else { 0.0 });
        early_parts.push(if keep { early } else { 0.0 });
        kept.push(keep);
    }
    let late = late_parts.iter().map(|part| part * part).sum::<f64>().sqrt();
    let early = early_parts.iter().map(|part| part * part).sum::<f64>().sqrt();
    Ok(Spread { late, early, late_parts, early_parts, kept, kept_variance: if all > 0.0 { kept_sum / all } else { 1.0 } })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn step(device: &str, plus: f64, minus: f64) -> Step {
        Step { device: device.into(), plus, minus }
    }

    #[test]
    fn unequal_early_and_late_in_both_orders() {
        // X28-like: +6.46 and -5.80 ps at one sigma around 474 ps
        let found = spread(474.0, &[step("X28", 480.46, 468.20)], 1.0, 0.0).unwrap();
        assert!((found.late - 6.46).abs() < 1e-9 && (found.early - 5.80).abs() < 1e-9, "{found:?}");
        // the same device with its sense reversed: late comes from the minus step
        let found = spread(474.0, &[step("X28", 468.20, 480.46)], 1.0, 0.0).unwrap();
        assert!((found.late - 6.46).abs() < 1e-9 && (found.early - 5.80).abs() < 1e-9, "{found:?}");
        // two devices, root-sum-square: 3-4-5 on the late side, 6-8-10 on the early side
        let found = spread(10.0, &[step("a", 13.0, 4.0), step("b", 14.0, 2.0)], 1.0, 0.0).unwrap();
        assert!((found.late - 5.0).abs() < 1e-12 && (found.early - 10.0).abs() < 1e-12, "{found:?}");
    }

    #[test]
    fn a_device_whose_steps_move_the_same_way_adds_to_one_side() {
        let found = spread(100.0, &[step("same", 101.0, 100.5)], 1.0, 0.0).unwrap();
        assert_eq!((found.late, found.early), (1.0, 0.0));
        let found = spread(100.0, &[step("same", 99.0, 99.5)], 1.0, 0.0).unwrap();
        assert_eq!((found.late, found.early), (0.0, 1.0));
    }

    #[test]
    fn k_divides_the_slopes() {
        let found = spread(0.0, &[step("a", 2.0, -1.0)], 2.0, 0.0).unwrap();
        assert_eq!((found.late, found.early), (1.0, 0.5));
    }

    #[test]
    fn the_screen_just_either_side_of_a_step() {
        let steps = [step("big", 10.3, 9.7), step("small", 10.02, 9.99)];
        let kept = spread(10.0, &steps, 1.0, 0.0199).unwrap();
        assert_eq!(kept.kept, [true, true]);
        let screened = spread(10.0, &steps, 1.0, 0.0201).unwrap();
        assert_eq!(screened.kept, [true, false]);
        assert_eq!(screened.late_parts[1], 0.0);
        let all = 0.09 + 0.09 + 0.0004 + 0.0001;
        assert!((screened.kept_variance - 0.18 / all).abs() < 1e-9, "{screened:?}");
    }

    #[test]
    fn garbled_inputs_fail() {
        assert!(spread(1.0, &[step("a", f64::NAN, 1.0)], 1.0, 0.0).is_err());
        assert!(spread(f64::INFINITY, &[step("a", 1.0, 1.0)], 1.0, 0.0).is_err());
        assert!(spread(1.0, &[], 0.0, 0.0).is_err());
        assert!(spread(1.0, &[], 1.0, -1.0).is_err());
    }
}
