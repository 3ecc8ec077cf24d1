//! Threshold crossings and charges found in Rust from ngspice's vectors. A crossing is found by linear interpolation between the two time points that
//! straddle the level; an absent crossing is an error for its point, never a default.

use crate::liberty::Edge;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// Which crossing of a level to take, after a start time.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Occurrence {
    First,
    Last,
}

/// A crossing of `level_v` by `vector` in the direction `edge`, at or after `after_s`.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CrossingSpec {
    pub vector: String,
    pub level_v: f64,
    pub edge: Edge,
    pub after_s: f64,
    pub occurrence: Occurrence,
}

/// The integral of `vector` over [from_s, to_s] by the trapezoid rule (a current gives a charge).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct IntegralSpec {
    pub vector: String,
    pub from_s: f64,
    pub to_s: f64,
}

/// The time, in seconds, at which `values` crosses `level` in the direction `edge`, at or after
/// `after`: linear interpolation between the straddling points. Fails when there is none.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, after: f64, occurrence: Occurrence) -> Result<f64> {
    if time.len() != values.len() || time.len() < 2 {
        bail!("a crossing needs two vectors of one length, at least 2 points (got {} and {})", time.len(), values.len());
    }
    if time.iter().chain(values).any(|value| !value.is_finite()) {
        bail!("the vectors hold a value that is not finite");
    }
    let mut found = None;
    for at in 1..time.len() {
        if time[at] < after {
            continue;
        }
        let (before, now) = (values[at - 1], values[at]);
        let crossed = match edge {
            Edge::Rise => before < level && now >= level,
            Edge::Fall => before > level && now <= level,
        };
        if crossed {
            let share = (level - before) / (now - before);
            let when = time[at - 1] + share * (time[at] - time[at - 1]);
            if when < after {
                continue;
            }
            found = Some(when);
            if occurrence == Occurrence::First {
                break;
            }
        }
    }
    match found {
        Some(when) => Ok(when),
        None => bail!("no {edge} crossing of {level:.4} V after {:.4} ns (the vector spans {:.4} to {:.4} V)", after * 1e9, min(values), max(values)),
    }
}

/// The trapezoid-rule integral of `values` over [from, to], interpolating at both ends.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> Result<f64> {
    if time.len() != values.len() || time.len() < 2 {
        bail!("an integral needs two vectors of one length, at least 2 points");
    }
    if from >= to || from < time[0] || to > time[time.len() - 1] {
        bail!("the window {from:e} to {to:e} s is not inside the run's {:e} to {:e} s", time[0], time[time.len() - 1]);
    }
    let value_at = |t: f64| -> f64 {
        let at = time.partition_point(|&x| x < t).clamp(1, time.len() - 1);
        let (t0, t1) = (time[at - 1], time[at]);
        if t1 == t0 {
            return values[at];
        }
        values[at - 1] + (values[at] - values[at - 1]) * (t - t0) / (t1 - t0)
    };
    let mut points: Vec<(f64, f64)> = vec![(from, value_at(from))];
    points.extend(time.iter().zip(values).filter(|(t, _)| **t > from && **t < to).map(|(t, v)| (*t, *v)));
    points.push((to, value_at(to)));
    let sum: f64 = points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum();
    if !sum.is_finite() {
        bail!("the integral over {from:e} to {to:e} s is {sum}: a value in the window is not finite");
    }
    Ok(sum)
}

fn min(values: &[f64]) -> f64 {
    values.iter().cloned().fold(f64::INFINITY, f64::min)
}

fn max(values: &[f64]) -> f64 {
    values.iter().cloned().fold(f64::NEG_INFINITY, f64::max)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A synthetic waveform: 0 V to 1.8 V linearly over 1 to 2 ns, flat, back to 0 V over 4 to 4.5 ns.
    fn pulse() -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=60).map(|k| k as f64 * 0.1e-9).collect();
        let volts = time
            .iter()
            .map(|&t| {
                let ns = t * 1e9;
                if ns <= 1.0 {
                    0.0
                } else if ns <= 2.0 {
                    1.8 * (ns - 1.0)
                } else if ns <= 4.0 {
                    1.8
                } else if ns <= 4.5 {
                    1.8 * (1.0 - (ns - 4.0) / 0.5)
                } else {
                    0.0
                }
            })
            .collect();
        (time, volts)
    }

    #[test]
    fn rise_and_fall_crossings() {
        let (time, volts) = pulse();
        // Rising: 0.9 V is half way up, at 1.5 ns; 20% (0.36 V) at 1.2 ns.
        let rise = crossing(&time, &volts, 0.9, Edge::Rise, 0.0, Occurrence::First).unwrap();
        assert!((rise - 1.5e-9).abs() < 1e-15, "{rise}");
        let low = crossing(&time, &volts, 0.36, Edge::Rise, 0.0, Occurrence::First).unwrap();
        assert!((low - 1.2e-9).abs() < 1e-15, "{low}");
        // Falling: 0.9 V half way down, at 4.25 ns; 80% (1.44 V) at 4.1 ns.
        let fall = crossing(&time, &volts, 0.9, Edge::Fall, 0.0, Occurrence::First).unwrap();
        assert!((fall - 4.25e-9).abs() < 1e-15, "{fall}");
        let high = crossing(&time, &volts, 1.44, Edge::Fall, 0.0, Occurrence::First).unwrap();
        assert!((high - 4.1e-9).abs() < 1e-15, "{high}");
    }

    #[test]
    fn a_missing_crossing_fails() {
        let (time, volts) = pulse();
        // Nothing crosses 2.0 V, and nothing rises after 3 ns.
        assert!(crossing(&time, &volts, 2.0, Edge::Rise, 0.0, Occurrence::First).is_err());
        assert!(crossing(&time, &volts, 0.9, Edge::Rise, 3e-9, Occurrence::First).is_err());
        // A garbled input fails too.
        assert!(crossing(&time[..3], &volts, 0.9, Edge::Rise, 0.0, Occurrence::First).is_err());
        let mut bad = volts.clone();
        bad[15] = f64::NAN;
        assert!(crossing(&time, &bad, 0.9, Edge::Rise, 0.0, Occurrence::First).is_err());
    }

    #[test]
    fn first_and_last_differ_in_both_orders() {
        // Two rising crossings of 0.5 V, at 1.5 ns and at 3.5 ns.
        let time: Vec<f64> = (0..=5).map(|k| k as f64 * 1e-9).collect();
        let volts = vec![0.0, 0.0, 1.0, 0.0, 1.0, 1.0];
        let first = crossing(&time, &volts, 0.5, Edge::Rise, 0.0, Occurrence::First).unwrap();
        let last = crossing(&time, &volts, 0.5, Edge::Rise, 0.0, Occurrence::Last).unwrap();
        assert!((first - 1.5e-9).abs() < 1e-18 && (last - 3.5e-9).abs() < 1e-18);
        // Starting after the first, both find the second.
        assert!((crossing(&time, &volts, 0.5, Edge::Rise, 2e-9, Occurrence::First).unwrap() - 3.5e-9).abs() < 1e-18);
    }

    #[test]
    fn integral_of_a_ramp() {
        // i(t) = 1 mA for 1 ns (trapezoid exact): 1 pC; over half the window, 0.5 pC.
        let time = vec![0.0, 1e-9, 2e-9];
        let amps = vec![1e-3, 1e-3, 1e-3];
        assert!((integral(&time, &amps, 0.0, 1e-9).unwrap() - 1e-12).abs() < 1e-24);
        assert!((integral(&time, &amps, 0.25e-9, 0.75e-9).unwrap() - 0.5e-12).abs() < 1e-24);
        // A rising current 0 to 2 mA over 2 ns: charge 2 pC.
        let rising = vec![0.0, 1e-3, 2e-3];
        assert!((integral(&time, &rising, 0.0, 2e-9).unwrap() - 2e-12).abs() < 1e-24);
        assert!(integral(&time, &rising, 0.0, 3e-9).is_err());
        // A NaN or an infinity inside the window fails; outside it, it is never read.
        let broken = vec![1e-3, f64::NAN, 1e-3];
        assert!(integral(&time, &broken, 0.0, 2e-9).unwrap_err().to_string().contains("not finite"));
        assert!(integral(&time, &[1e-3, f64::INFINITY, 1e-3], 0.0, 2e-9).is_err());
        let late = vec![1e-3, 1e-3, f64::NAN];
        assert!((integral(&[0.0, 1e-9, 2e-9, 3e-9], &[1e-3, 1e-3, 1e-3, f64::NAN], 0.0, 1e-9).unwrap() - 1e-12).abs() < 1e-24);
        assert!(integral(&time, &late, 0.0, 2e-9).is_err());
    }
}
