//! Pelgrom line sigma = A / sqrt(W L) + B, fitted by least squares.

use anyhow::{ensure, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Line {
    /// Area coefficient (V um)
    pub a: f64,
    /// Offset (V)
    pub b: f64,
    /// RMS of predict - measured over the points (V)
    pub residual_rms: f64,
    /// W (um), L (um) and relative error of the point with the largest |relative error|
    pub worst: (f64, f64, f64),
    pub points: usize,
}

impl Line {
    /// Sigma at W, L in um (V)
    pub fn predict(&self, w_um: f64, l_um: f64) -> f64 {
        self.a / (w_um * l_um).sqrt() + self.b
    }

    /// (predict - measured) / measured
    pub fn error(&self, w_um: f64, l_um: f64, measured: f64) -> f64 {
        (self.predict(w_um, l_um) - measured) / measured
    }
}

/// Least squares of sigma on x = 1/sqrt(W L) over points (w_um, l_um, sigma in V).
pub fn fit(points: &[(f64, f64, f64)]) -> Result<Line> {
    ensure!(
        points.len() >= 3,
        "a Pelgrom fit needs at least 3 points, got {}",
        points.len()
    );
    for (index, &(w, l, sigma)) in points.iter().enumerate() {
        ensure!(
            w.is_finite() && l.is_finite() && sigma.is_finite(),
            "point {index} (W {w} um, L {l} um, sigma {sigma} V) is not finite"
        );
        ensure!(
            w > 0.0 && l > 0.0 && sigma > 0.0,
            "point {index} (W {w} um, L {l} um, sigma {sigma} V) needs W, L and sigma above 0"
        );
    }

    // Centred least squares
    let x: Vec<f64> = points
        .iter()
        .map(|(w, l, _)| 1.0 / (w * l).sqrt())
        .collect();
    let x_low = x.iter().copied().fold(f64::INFINITY, f64::min);
    let x_high = x.iter().copied().fold(0.0, f64::max);
    ensure!(
        x_high - x_low > 1e-9 * x_high,
        "all {} points of the Pelgrom fit have the same W L ({} um2), so A and B cannot be separated",
        points.len(),
        1.0 / (x_high * x_high)
    );
    let count = points.len() as f64;
    let x_mean = x.iter().sum::<f64>() / count;
    let y_mean = points.iter().map(|p| p.2).sum::<f64>() / count;
    let spread: f64 = x.iter().map(|v| (v - x_mean) * (v - x_mean)).sum();
    let cross: f64 = x
        .iter()
        .zip(points)
        .map(|(v, p)| (v - x_mean) * (p.2 - y_mean))
        .sum();
    let a = cross / spread;
    let b = y_mean - a * x_mean;

    // Residuals and worst point
    let mut line = Line {
        a,
        b,
        residual_rms: 0.0,
        worst: (0.0, 0.0, 0.0),
        points: points.len(),
    };
    let mut squares = 0.0;
    for (index, &(w, l, sigma)) in points.iter().enumerate() {
        let difference = line.predict(w, l) - sigma;
        squares += difference * difference;
        let relative = line.error(w, l, sigma);
        if index == 0 || relative.abs() > line.worst.2.abs() {
            line.worst = (w, l, relative);
        }
    }
    line.residual_rms = (squares / count).sqrt();
    ensure!(
        line.a.is_finite() && line.b.is_finite() && line.residual_rms.is_finite(),
        "the Pelgrom fit of {} points overflows (A {}, B {})",
        points.len(),
        line.a,
        line.b
    );
    Ok(line)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SIZES: [(f64, f64); 8] = [
        (0.42, 0.15),
        (0.42, 0.5),
        (1.0, 0.15),
        (1.0, 1.0),
        (2.0, 0.5),
        (5.0, 0.15),
        (5.0, 2.0),
        (7.0, 4.0),
    ];

    fn on_line(a: f64, b: f64) -> Vec<(f64, f64, f64)> {
        SIZES
            .iter()
            .map(|&(w, l)| (w, l, a / (w * l).sqrt() + b))
            .collect()
    }

    #[test]
    fn recovers_a_known_line() {
        let line = fit(&on_line(4.5e-3, 2.0e-4)).unwrap();
        assert!((line.a - 4.5e-3).abs() < 1e-12 * 4.5e-3, "{line:?}");
        assert!((line.b - 2.0e-4).abs() < 1e-10 * 2.0e-4, "{line:?}");
        assert!(line.residual_rms < 1e-17, "{line:?}");
        assert!(line.worst.2.abs() < 1e-12, "{line:?}");
        assert_eq!(line.points, 8);
        assert!((line.predict(1.0, 0.25) - (9.0e-3 + 2.0e-4)).abs() < 1e-15);
        assert!((line.error(1.0, 0.25, 9.2e-3 / 1.1) - 0.1).abs() < 1e-12);
    }

    #[test]
    fn worst_point_in_either_order() {
        // One point 6% high and one 2% low; the 6% point is the worst wherever it is placed.
        let mut points = on_line(4.5e-3, 2.0e-4);
        points[1].2 *= 1.06;
        points[6].2 *= 0.98;
        let big = (points[1].0, points[1].1);
        for order in 0..2 {
            if order == 1 {
                points.swap(1, 7);
                points.swap(6, 0);
            }
            let line = fit(&points).unwrap();
            assert_eq!((line.worst.0, line.worst.1), big, "order {order}: {line:?}");
            assert!(line.worst.2 < -0.03, "order {order}: {line:?}");
            let measured = points.iter().find(|p| (p.0, p.1) == big).unwrap().2;
            assert_eq!(line.worst.2, line.error(big.0, big.1, measured));
            let rms = (points
                .iter()
                .map(|p| (line.predict(p.0, p.1) - p.2).powi(2))
                .sum::<f64>()
                / 8.0)
                .sqrt();
            assert!((line.residual_rms - rms).abs() < 1e-15, "{line:?}");
        }
    }

    #[test]
    fn three_points_is_the_least() {
        let points = on_line(4.5e-3, 2.0e-4);
        assert!(fit(&points[..3]).is_ok());
        let error = fit(&points[..2]).unwrap_err();
        assert!(
            error.to_string().contains("at least 3 points, got 2"),
            "{error}"
        );
    }

    #[test]
    fn refuses_bad_points() {
        let message = |points: &[(f64, f64, f64)]| fit(points).unwrap_err().to_string();

        // Same W L everywhere, then just apart
        let same = [(1.0, 4.0, 3e-3), (2.0, 2.0, 2e-3), (4.0, 1.0, 1e-3)];
        assert!(message(&same).contains("same W L (4 um2)"));
        assert!(fit(&[(1.0, 4.0, 3e-3), (2.0, 2.0, 2e-3), (4.0, 1.000001, 1e-3)]).is_ok());

        // Non-finite
        for bad in [f64::NAN, f64::INFINITY] {
            for position in 0..3 {
                let mut points = on_line(4.5e-3, 2.0e-4);
                match position {
                    0 => points[2].0 = bad,
                    1 => points[2].1 = bad,
                    _ => points[2].2 = bad,
                }
                assert!(
                    message(&points).contains("point 2") && message(&points).contains("not finite")
                );
            }
        }

        // Non-positive
        for bad in [0.0, -1.0] {
            for position in 0..3 {
                let mut points = on_line(4.5e-3, 2.0e-4);
                match position {
                    0 => points[5].0 = bad,
                    1 => points[5].1 = bad,
                    _ => points[5].2 = bad,
                }
                assert!(
                    message(&points).contains("point 5") && message(&points).contains("above 0")
                );
            }
        }
    }
}
