//! The early/late order check: joint moves predicted from each device's curve, against a re-simulation.

use super::rss::{Spread, Step};
use super::{ArcSigma, CellSigma, Device};
use crate::liberty::TableKind;
use anyhow::{bail, ensure, Context, Result};
use std::f64::consts::SQRT_2;

// Bound on |S - P|: a quarter of |P| plus three noise widths of a difference. The per-device
// quadratics are exact at the two fitted steps and each joint move lies inside them, so what is
// left is the devices' interaction and the noise of three runs.
const INTERACTION: f64 = 0.25;
const NOISE_WIDTHS: f64 = 3.0;

/// One device's shift for a threshold move of x of its own sigmas: slope x + curvature x^2,
/// through its two steps and the nominal (c1 and c2).
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub device: String,
    pub slope: f64,
    pub curvature: f64,
}

impl Curve {
    pub fn shift(&self, x: f64) -> f64 {
        self.slope * x + self.curvature * x * x
    }
}

/// A device's threshold move in its own sigmas, signed. Zero leaves the device at its nominal.
#[derive(Clone, Debug, PartialEq)]
pub struct Move {
    pub device: String,
    pub sigmas: f64,
}

impl Move {
    /// The delvto that carries out the move (V).
    pub fn delvto(&self, device: &Device) -> Result<f64> {
        ensure!(device.name == self.device, "a move of {} cannot be applied to {}", self.device, device.name);
        Ok(device.nominal + self.sigmas * device.sigma)
    }
}

/// All devices moved together along the late and along the early direction, in step order.
#[derive(Clone, Debug, PartialEq)]
pub struct JointMoves {
    pub late: Vec<Move>,
    pub early: Vec<Move>,
}

/// Predicted shifts of the two joint moves from the nominal (L and E).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Prediction {
    pub late: f64,
    pub early: f64,
}

impl Prediction {
    /// P = L + E: the late move's size minus the early move's size
    pub fn difference(&self) -> f64 {
        self.late + self.early
    }
}

/// A point as the choice sees it: the sigma stage's late and early and the predicted P.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Candidate {
    pub late: f64,
    pub early: f64,
    pub predicted: f64,
}

/// The point of one arc and kind where the order is judged, with what the two joint runs need.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub cell: String,
    pub arc: String,
    pub kind: TableKind,
    /// Index into the arc's points
    pub point: usize,
    pub slew: f64,
    pub load: f64,
    pub side_state: String,
    /// D0 of the sigma stage at this point
    pub nominal: f64,
    pub moves: JointMoves,
    pub prediction: Prediction,
    /// Noise width of one difference D - D0
    pub noise: f64,
}

impl Plan {
    pub fn place(&self) -> String {
        format!("{} {} {} at slew {}, load {}", self.cell, self.arc, self.kind, self.slew, self.load)
    }
}

/// c1 = (D+ - D-)/2k and c2 = (D+ + D- - 2 D0)/2k^2 of every device.
pub fn curves(nominal: f64, steps: &[Step], k: f64) -> Result<Vec<Curve>> {
    check_step_size(nominal, k)?;
    steps
        .iter()
        .map(|step| {
            check_step(step)?;
            Ok(Curve {
                device: step.device.clone(),
                slope: (step.plus - step.minus) / (2.0 * k),
                curvature: (step.plus + step.minus - 2.0 * nominal) / (2.0 * k * k),
            })
        })
        .collect()
}

/// Device i moves by s_i k late_i/sigma_late along the late direction, s_i being the side whose
/// step made it late, and likewise along the early direction. The spread's screened parts are
/// used, so a device the screen left out does not move.
pub fn joint_moves(nominal: f64, steps: &[Step], spread: &Spread, k: f64) -> Result<JointMoves> {
    check_step_size(nominal, k)?;
    let count = steps.len();
    ensure!(
        spread.late_parts.len() == count && spread.early_parts.len() == count && spread.kept.len() == count,
        "the spread has {} late parts, {} early parts and {} screen flags for {count} devices",
        spread.late_parts.len(),
        spread.early_parts.len(),
        spread.kept.len()
    );

    // parts against the steps
    for (index, step) in steps.iter().enumerate() {
        check_step(step)?;
        let (up, down) = (step.plus - nominal, step.minus - nominal);
        let (late, early) = if spread.kept[index] {
            (up.max(down).max(0.0) / k, (-up).max(-down).max(0.0) / k)
        } else {
            (0.0, 0.0)
        };
        let (late_part, early_part) = (spread.late_parts[index], spread.early_parts[index]);
        ensure!(
            close(late_part, late) && close(early_part, early),
            "{}: the spread's parts (late {late_part}, early {early_part}) do not follow from its steps (late {late}, early {early})",
            step.device
        );
    }
    let sigma_late = root_sum_square(&spread.late_parts);
    let sigma_early = root_sum_square(&spread.early_parts);
    ensure!(
        close(spread.late, sigma_late) && close(spread.early, sigma_early),
        "the spread's late {} and early {} are not the root-sum-square of its parts ({sigma_late}, {sigma_early})",
        spread.late,
        spread.early
    );

    let along = |parts: &[f64], sigma: f64, plus_side: &dyn Fn(&Step) -> bool| -> Vec<Move> {
        steps
            .iter()
            .zip(parts)
            .map(|(step, &part)| {
                let sigmas = if part > 0.0 {
                    let sign = if plus_side(step) { 1.0 } else { -1.0 };
                    sign * k * part / sigma
                } else {
                    0.0
                };
                Move { device: step.device.clone(), sigmas }
            })
            .collect()
    };
    Ok(JointMoves {
        late: along(&spread.late_parts, sigma_late, &|step| step.plus >= step.minus),
        early: along(&spread.early_parts, sigma_early, &|step| step.plus <= step.minus),
    })
}

/// L and E: each device's curve at its move, summed over the devices.
pub fn predict(curves: &[Curve], moves: &JointMoves) -> Result<Prediction> {
    let sum = |direction: &[Move], name: &str| -> Result<f64> {
        ensure!(
            direction.len() == curves.len(),
            "{} {name} moves for {} device curves",
            direction.len(),
            curves.len()
        );
        let mut total = 0.0;
        for (curve, movement) in curves.iter().zip(direction) {
            ensure!(curve.device == movement.device, "the {name} move of {} is paired with the curve of {}", movement.device, curve.device);
            ensure!(
                curve.slope.is_finite() && curve.curvature.is_finite() && movement.sigmas.is_finite(),
                "{}: curve ({}, {}) or {name} move {} is not finite",
                curve.device,
                curve.slope,
                curve.curvature,
                movement.sigmas
            );
            total += curve.shift(movement.sigmas);
        }
        Ok(total)
    };
    Ok(Prediction { late: sum(&moves.late, "late")?, early: sum(&moves.early, "early")? })
}

/// The point with the largest |late - early| / max(late, early, floor), leaving out points whose
/// |P| is under three noise widths of P. `noise` is the width of one difference D - D0.
pub fn choose(candidates: &[Candidate], noise: f64, floor: f64) -> Result<usize> {
    check_noise(noise)?;
    ensure!(floor.is_finite() && floor > 0.0, "floor {floor} is not a positive number");
    let least = least_prediction(noise);

    let mut best: Option<(usize, f64)> = None;
    for (index, candidate) in candidates.iter().enumerate() {
        let Candidate { late, early, predicted } = *candidate;
        ensure!(
            late.is_finite() && early.is_finite() && predicted.is_finite() && late >= 0.0 && early >= 0.0,
            "point {index}: late {late}, early {early} or predicted difference {predicted} is not a finite sigma"
        );
        if predicted.abs() < least {
            continue;
        }
        let score = (late - early).abs() / late.max(early).max(floor);
        if best.is_none_or(|(_, top)| score > top) {
            best = Some((index, score));
        }
    }
    match best {
        Some((index, _)) => Ok(index),
        None => bail!(
            "none of {} points has a predicted late - early of at least {least:.6} (three noise widths), so the order cannot be judged",
            candidates.len()
        ),
    }
}

/// Every table kind the arc's points hold, in the order first met.
pub fn kinds(arc: &ArcSigma) -> Vec<TableKind> {
    let mut found = Vec::new();
    for value in arc.points.iter().flat_map(|point| &point.values) {
        if !found.contains(&value.kind) {
            found.push(value.kind);
        }
    }
    found
}

/// Predicts both joint moves at every point of one arc and kind of the sigma stage's output and
/// picks the point where the order is judged.
pub fn plan(sigma: &CellSigma, arc: &ArcSigma, kind: TableKind, noise: f64, floor: f64) -> Result<Plan> {
    let label = format!("{}->{} ({})", arc.related, arc.pin, arc.timing_type);
    let place = |slew: f64, load: f64| format!("{} {label} {kind} at slew {slew}, load {load}", sigma.cell);

    // both moves at every point
    let mut found = Vec::new();
    for point in &arc.points {
        let mut matching = point.values.iter().filter(|value| value.kind == kind);
        let value = match (matching.next(), matching.next()) {
            (Some(value), None) => value,
            (None, _) => bail!("{}: the sigma stage holds no value", place(point.slew, point.load)),
            (Some(_), Some(_)) => bail!("{}: the sigma stage holds more than one value", place(point.slew, point.load)),
        };
        let names = value.steps.iter().map(|step| step.device.as_str());
        ensure!(
            names.eq(sigma.devices.iter().map(|device| device.name.as_str())),
            "{}: the steps do not name the cell's {} devices in order",
            place(point.slew, point.load),
            sigma.devices.len()
        );
        let predicted = curves(value.nominal, &value.steps, sigma.k).and_then(|curves| {
            let moves = joint_moves(value.nominal, &value.steps, &value.spread, sigma.k)?;
            let prediction = predict(&curves, &moves)?;
            Ok((moves, prediction))
        });
        let (moves, prediction) = predicted.with_context(|| place(point.slew, point.load))?;
        found.push((point, value, moves, prediction));
    }

    // the point
    let candidates: Vec<Candidate> = found
        .iter()
        .map(|(_, value, _, prediction)| Candidate {
            late: value.spread.late,
            early: value.spread.early,
            predicted: prediction.difference(),
        })
        .collect();
    let chosen = choose(&candidates, noise, floor).with_context(|| format!("{} {label} {kind}", sigma.cell))?;
    let (point, value, moves, prediction) = found.swap_remove(chosen);
    Ok(Plan {
        cell: sigma.cell.clone(),
        arc: label,
        kind,
        point: chosen,
        slew: point.slew,
        load: point.load,
        side_state: value.side_state.clone(),
        nominal: value.nominal,
        moves,
        prediction,
        noise,
    })
}

/// S = (D_late - D0) + (D_early - D0) from the two joint runs.
pub fn simulated(nominal: f64, late_run: f64, early_run: f64) -> Result<f64> {
    ensure!(
        nominal.is_finite() && late_run.is_finite() && early_run.is_finite(),
        "nominal {nominal}, late run {late_run} or early run {early_run} is not finite"
    );
    Ok((late_run - nominal) + (early_run - nominal))
}

/// Largest |S - P| that passes.
pub fn bound(predicted: f64, noise: f64) -> f64 {
    INTERACTION * predicted.abs() + NOISE_WIDTHS * SQRT_2 * noise
}

/// Passes when S is within the bound of P and the written late - early has the sign of P.
pub fn verdict(plan: &Plan, simulated: f64, written_late: f64, written_early: f64) -> Result<()> {
    let place = plan.place();
    judgeable(plan, simulated, written_late, written_early)?;
    let failures: Vec<String> = [bound_miss(plan, simulated), sign_miss(plan, written_late, written_early)].into_iter().flatten().collect();
    if !failures.is_empty() {
        bail!("{place}: {}", failures.join("; "));
    }
    Ok(())
}

/// Fails where the order cannot be judged: a noise width, prediction, re-simulation or written
/// value that is not a number, or a prediction under three noise widths.
pub fn judgeable(plan: &Plan, simulated: f64, written_late: f64, written_early: f64) -> Result<()> {
    let place = plan.place();
    check_noise(plan.noise).with_context(|| place.clone())?;
    let predicted = plan.prediction.difference();
    ensure!(predicted.is_finite(), "{place}: predicted late - early {predicted} is not finite");
    ensure!(
        predicted.abs() >= least_prediction(plan.noise),
        "{place}: predicted late - early {predicted:.6} is under three noise widths, so the order cannot be judged here"
    );
    ensure!(simulated.is_finite(), "{place}: re-simulated late - early {simulated} is not finite");
    ensure!(
        written_late.is_finite() && written_early.is_finite() && written_late >= 0.0 && written_early >= 0.0,
        "{place}: written late {written_late} or early {written_early} is not a finite sigma"
    );
    Ok(())
}

/// The re-simulation's miss of the prediction past the bound, if any.
pub fn bound_miss(plan: &Plan, simulated: f64) -> Option<String> {
    let predicted = plan.prediction.difference();
    let limit = bound(predicted, plan.noise);
    ((simulated - predicted).abs() > limit).then(|| {
        format!("re-simulated late - early S = {simulated:.6} is {:.6} from the predicted P = {predicted:.6}, over the bound {limit:.6}", (simulated - predicted).abs())
    })
}

/// The written late - early against the prediction's sign, if it has not that sign.
pub fn sign_miss(plan: &Plan, written_late: f64, written_early: f64) -> Option<String> {
    let predicted = plan.prediction.difference();
    let written = written_late - written_early;
    (written * predicted <= 0.0).then(|| {
        format!("written late - early {written:.6} (late {written_late:.6}, early {written_early:.6}) does not have the sign of the predicted P = {predicted:.6}")
    })
}

fn least_prediction(noise: f64) -> f64 {
    NOISE_WIDTHS * SQRT_2 * noise
}

fn root_sum_square(parts: &[f64]) -> f64 {
    parts.iter().map(|part| part * part).sum::<f64>().sqrt()
}

fn close(found: f64, expected: f64) -> bool {
    found.is_finite() && (found - expected).abs() <= 1e-9 * found.abs().max(expected.abs())
}

fn check_step_size(nominal: f64, k: f64) -> Result<()> {
    ensure!(k.is_finite() && k > 0.0, "step size k = {k} sigma is not a positive number");
    ensure!(nominal.is_finite(), "nominal value {nominal} is not finite");
    Ok(())
}

fn check_step(step: &Step) -> Result<()> {
    ensure!(
        step.plus.is_finite() && step.minus.is_finite(),
        "{}: a step value is not finite (plus {}, minus {})",
        step.device,
        step.plus,
        step.minus
    );
    Ok(())
}

fn check_noise(noise: f64) -> Result<()> {
    ensure!(noise.is_finite() && noise > 0.0, "noise width {noise} is not a positive number");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::TimingType;
    use crate::sigma::rss::spread;
    use crate::sigma::{KindSigma, PointSigma};

    // values in ns, the library's time unit
    fn ps(value: f64) -> f64 {
        value * 1e-3
    }

    const D0: f64 = 474.0;
    const NOISE: f64 = 0.015;
    const FLOOR: f64 = 5.0;

    // shift a x + b x^2 for a move of x sigmas (a and b in ps), with no interaction between devices
    #[derive(Clone, Copy)]
    struct Quadratic {
        a: f64,
        b: f64,
    }

    impl Quadratic {
        fn shift(self, x: f64) -> f64 {
            ps(self.a * x + self.b * x * x)
        }
    }

    // +6.46 and -5.80 ps at one sigma
    const X28: Quadratic = Quadratic { a: 6.13, b: 0.33 };
    const HALF_X28: Quadratic = Quadratic { a: 3.065, b: 0.165 };

    fn name(index: usize) -> String {
        format!("X{}", 28 + index)
    }

    fn steps_of(devices: &[Quadratic], k: f64) -> Vec<Step> {
        devices
            .iter()
            .enumerate()
            .map(|(index, device)| Step { device: name(index), plus: ps(D0) + device.shift(k), minus: ps(D0) + device.shift(-k) })
            .collect()
    }

    fn resimulate(devices: &[Quadratic], moves: &JointMoves) -> f64 {
        let run = |direction: &[Move]| ps(D0) + devices.iter().zip(direction).map(|(device, step)| device.shift(step.sigmas)).sum::<f64>();
        simulated(ps(D0), run(&moves.late), run(&moves.early)).unwrap()
    }

    fn device(index: usize) -> Device {
        Device {
            name: name(index),
            model: "sky130_fd_pr__nfet_01v8".into(),
            w_um: 0.42,
            l_um: 0.15,
            nominal: 0.0,
            sigma: 0.055,
            source: "kit law".into(),
        }
    }

    fn value(kind: TableKind, steps: Vec<Step>, screen: f64) -> KindSigma {
        let spread = spread(ps(D0), &steps, 1.0, screen).unwrap();
        KindSigma { kind, side_state: "D=1 RESET_B=1".into(), nominal: ps(D0), steps, spread }
    }

    fn cell(count: usize, points: Vec<PointSigma>) -> CellSigma {
        CellSigma {
            cell: "sky130_fd_sc_hd__dfrtp_2".into(),
            corner: "tt".into(),
            k: 1.0,
            screen_delay: 0.0,
            screen_transition: 0.0,
            devices: (0..count).map(device).collect(),
            arcs: vec![ArcSigma {
                related: "CLK".into(),
                pin: "Q".into(),
                timing_type: TimingType::RisingEdge,
                index_1: vec![0.01, 0.5],
                index_2: vec![0.0005, 0.02],
                full: true,
                around: (0.1, 0.01),
                points,
            }],
        }
    }

    fn one_point(devices: &[Quadratic]) -> CellSigma {
        let point = PointSigma { slew: 0.1, load: 0.02, values: vec![value(TableKind::CellFall, steps_of(devices, 1.0), 0.0)] };
        cell(devices.len(), vec![point])
    }

    fn plan_of(sigma: &CellSigma) -> Plan {
        plan(sigma, &sigma.arcs[0], TableKind::CellFall, ps(NOISE), ps(FLOOR)).unwrap()
    }

    fn written(sigma: &CellSigma, plan: &Plan) -> (f64, f64) {
        let spread = &sigma.arcs[0].points[plan.point].values[0].spread;
        (spread.late, spread.early)
    }

    #[test]
    fn curves_recover_each_quadratic_at_any_step() {
        for k in [1.0, 2.0] {
            let found = curves(ps(D0), &steps_of(&[X28, HALF_X28], k), k).unwrap();
            assert!((found[0].slope - ps(6.13)).abs() < 1e-12 && (found[0].curvature - ps(0.33)).abs() < 1e-12, "{found:?}");
            assert!((found[1].slope - ps(3.065)).abs() < 1e-12 && (found[1].curvature - ps(0.165)).abs() < 1e-12, "{found:?}");
        }
    }

    #[test]
    fn four_equal_x28_devices_pass_and_fail_when_swapped() {
        let devices = [X28; 4];
        let sigma = one_point(&devices);
        let plan = plan_of(&sigma);

        // each device at half a sigma
        assert!(plan.moves.late.iter().all(|step| (step.sigmas - 0.5).abs() < 1e-12), "{plan:?}");
        assert!(plan.moves.early.iter().all(|step| (step.sigmas + 0.5).abs() < 1e-12), "{plan:?}");
        assert!((plan.prediction.late - ps(12.59)).abs() < 1e-12 && (plan.prediction.early + ps(11.93)).abs() < 1e-12);

        let resimulated = resimulate(&devices, &plan.moves);
        let (late, early) = written(&sigma, &plan);
        assert!(((late - early) / resimulated - 2.0).abs() < 1e-9, "{late} {early} {resimulated}");
        verdict(&plan, resimulated, late, early).unwrap();

        let error = verdict(&plan, resimulated, early, late).unwrap_err().to_string();
        assert!(error.contains("sign") && error.contains("dfrtp_2") && error.contains("CLK->Q") && error.contains("cell_fall"), "{error}");
        assert!(error.contains("slew 0.1, load 0.02") && !error.contains("bound"), "{error}");
    }

    #[test]
    fn x28_and_three_at_half_its_slope_pass_at_1_68_times() {
        let devices = [X28, HALF_X28, HALF_X28, HALF_X28];
        let sigma = one_point(&devices);
        let plan = plan_of(&sigma);
        let resimulated = resimulate(&devices, &plan.moves);
        let (late, early) = written(&sigma, &plan);
        assert!(((late - early) / resimulated - 1.684).abs() < 0.001, "{late} {early} {resimulated}");
        verdict(&plan, resimulated, late, early).unwrap();
        assert!(verdict(&plan, resimulated, early, late).is_err());
    }

    #[test]
    fn early_above_late_keeps_its_sign() {
        // curvature reversed: -6.46 and +5.80 ps, so early exceeds late and P is negative
        let devices = [Quadratic { a: 6.13, b: -0.33 }; 4];
        let sigma = one_point(&devices);
        let plan = plan_of(&sigma);
        assert!(plan.prediction.difference() < 0.0, "{plan:?}");
        let resimulated = resimulate(&devices, &plan.moves);
        let (late, early) = written(&sigma, &plan);
        verdict(&plan, resimulated, late, early).unwrap();
        assert!(verdict(&plan, resimulated, early, late).is_err());
    }

    #[test]
    fn resimulation_either_side_of_the_bound() {
        let plan = plan_of(&one_point(&[X28; 4]));
        let predicted = plan.prediction.difference();
        let limit = bound(predicted, plan.noise);
        assert!((limit - (0.25 * ps(0.66) + 3.0 * SQRT_2 * ps(NOISE))).abs() < 1e-12, "{limit}");

        for side in [1.0, -1.0] {
            let inside = predicted + side * limit * (1.0 - 1e-6);
            verdict(&plan, inside, ps(12.92), ps(11.60)).unwrap();
            let outside = predicted + side * limit * (1.0 + 1e-6);
            let error = verdict(&plan, outside, ps(12.92), ps(11.60)).unwrap_err().to_string();
            assert!(error.contains("bound") && error.contains("S =") && error.contains("P =") && !error.contains("sign"), "{error}");
        }

        // both failures in one message
        let error = verdict(&plan, predicted + 2.0 * limit, ps(11.60), ps(12.92)).unwrap_err().to_string();
        assert!(error.contains("bound") && error.contains("sign"), "{error}");
    }

    #[test]
    fn a_written_difference_of_zero_fails() {
        let plan = plan_of(&one_point(&[X28; 4]));
        assert!(verdict(&plan, plan.prediction.difference(), ps(12.0), ps(12.0)).is_err());
    }

    fn candidate(late: f64, early: f64, predicted: f64) -> Candidate {
        Candidate { late: ps(late), early: ps(early), predicted: ps(predicted) }
    }

    #[test]
    fn the_most_asymmetric_point_in_both_orders() {
        let (flat, steep) = (candidate(12.92, 11.60, 0.66), candidate(8.0, 6.0, 0.9));
        assert_eq!(choose(&[flat, steep], ps(NOISE), ps(FLOOR)).unwrap(), 1);
        assert_eq!(choose(&[steep, flat], ps(NOISE), ps(FLOOR)).unwrap(), 0);

        // early above late counts the same
        let reversed = candidate(6.0, 8.0, -0.9);
        assert_eq!(choose(&[flat, reversed], ps(NOISE), ps(FLOOR)).unwrap(), 1);

        // under the floor 2 - 1 scores 1/5, not 1/2
        let small = candidate(2.0, 1.0, 0.5);
        assert_eq!(choose(&[small, steep], ps(NOISE), ps(FLOOR)).unwrap(), 1);
        assert_eq!(choose(&[steep, small], ps(NOISE), ps(FLOOR)).unwrap(), 0);
        assert_eq!(choose(&[small, steep], ps(NOISE), ps(1.0)).unwrap(), 0);
    }

    #[test]
    fn points_under_three_noise_widths_are_left_out() {
        let noise = 0.1;
        let least = 3.0 * SQRT_2 * noise;
        let flat = candidate(12.92, 11.60, 0.66);
        for predicted in [least, -least] {
            let under = candidate(8.0, 6.0, predicted * (1.0 - 1e-6));
            assert_eq!(choose(&[under, flat], ps(noise), ps(FLOOR)).unwrap(), 1);
            let over = candidate(8.0, 6.0, predicted * (1.0 + 1e-6));
            assert_eq!(choose(&[over, flat], ps(noise), ps(FLOOR)).unwrap(), 0);
        }

        let quiet = [candidate(8.0, 6.0, 0.4), candidate(12.92, 11.60, -0.3)];
        let error = choose(&quiet, ps(noise), ps(FLOOR)).unwrap_err().to_string();
        assert!(error.contains("cannot be judged"), "{error}");
        assert!(choose(&[], ps(noise), ps(FLOOR)).is_err());
    }

    #[test]
    fn plan_picks_its_point_and_fails_when_none_is_left() {
        let at = |slew: f64, devices: &[Quadratic]| PointSigma {
            slew,
            load: 0.02,
            values: vec![
                value(TableKind::RiseTransition, steps_of(devices, 1.0), 0.0),
                value(TableKind::CellFall, steps_of(devices, 1.0), 0.0),
            ],
        };
        // a lopsided point next to a balanced one with the larger sigma
        let lopsided = [Quadratic { a: 2.0, b: 1.0 }; 4];
        let balanced = [Quadratic { a: 9.0, b: 0.2 }; 4];
        let orders = [(vec![at(0.01, &balanced), at(0.5, &lopsided)], 1), (vec![at(0.5, &lopsided), at(0.01, &balanced)], 0)];
        for (points, chosen) in orders {
            let sigma = cell(4, points);
            let plan = plan(&sigma, &sigma.arcs[0], TableKind::CellFall, ps(NOISE), ps(FLOOR)).unwrap();
            assert_eq!((plan.point, plan.slew), (chosen, 0.5));
            assert_eq!(plan.side_state, "D=1 RESET_B=1");
            assert_eq!(kinds(&sigma.arcs[0]), [TableKind::RiseTransition, TableKind::CellFall]);
        }

        let symmetric = [Quadratic { a: 6.0, b: 0.0 }; 4];
        let sigma = cell(4, vec![at(0.01, &symmetric), at(0.5, &symmetric)]);
        let error = format!("{:#}", plan(&sigma, &sigma.arcs[0], TableKind::CellFall, ps(NOISE), ps(FLOOR)).unwrap_err());
        assert!(error.contains("CLK->Q (rising_edge) cell_fall") && error.contains("cannot be judged"), "{error}");
    }

    #[test]
    fn a_device_whose_steps_move_the_value_the_same_way() {
        let one = |plus: f64, minus: f64| Step { device: "same".into(), plus: ps(D0 + plus), minus: ps(D0 + minus) };
        let x28 = steps_of(&[X28], 1.0).remove(0);
        let moves_of = |step: Step| {
            let steps = [x28.clone(), step];
            let spread = spread(ps(D0), &steps, 1.0, 0.0).unwrap();
            let moves = joint_moves(ps(D0), &steps, &spread, 1.0).unwrap();
            (moves.late[1].sigmas, moves.early[1].sigmas)
        };

        // both later: a late move on the plus side, no early move
        let (late, early) = moves_of(one(1.0, 0.5));
        assert!(late > 0.0 && early == 0.0, "{late} {early}");
        // both earlier, the plus step the earlier
        let (late, early) = moves_of(one(-1.0, -0.5));
        assert!(late == 0.0 && early > 0.0, "{late} {early}");
        // both earlier, the minus step the earlier
        let (late, early) = moves_of(one(-0.5, -1.0));
        assert!(late == 0.0 && early < 0.0, "{late} {early}");

        let found = curves(ps(D0), &[one(1.0, 0.5)], 1.0).unwrap();
        assert!((found[0].slope - ps(0.25)).abs() < 1e-12 && (found[0].curvature - ps(0.75)).abs() < 1e-12);
    }

    #[test]
    fn a_device_of_the_opposite_sense_moves_the_other_way() {
        let steps = [Step { device: "XP".into(), plus: ps(D0 - 5.80), minus: ps(D0 + 6.46) }];
        let spread = spread(ps(D0), &steps, 1.0, 0.0).unwrap();
        let moves = joint_moves(ps(D0), &steps, &spread, 1.0).unwrap();
        assert_eq!((moves.late[0].sigmas, moves.early[0].sigmas), (-1.0, 1.0));
        let prediction = predict(&curves(ps(D0), &steps, 1.0).unwrap(), &moves).unwrap();
        assert!((prediction.late - ps(6.46)).abs() < 1e-12 && (prediction.early + ps(5.80)).abs() < 1e-12, "{prediction:?}");
    }

    #[test]
    fn a_device_the_screen_left_out_does_not_move() {
        let mut steps = steps_of(&[X28; 2], 1.0);
        steps.push(Step { device: "quiet".into(), plus: ps(D0 + 0.02), minus: ps(D0 - 0.01) });
        let screened = spread(ps(D0), &steps, 1.0, ps(0.05)).unwrap();
        let moves = joint_moves(ps(D0), &steps, &screened, 1.0).unwrap();
        assert_eq!((moves.late[2].sigmas, moves.early[2].sigmas), (0.0, 0.0));

        // the other two take the whole step between them
        let share = 1.0 / 2.0_f64.sqrt();
        assert!(moves.late[..2].iter().all(|step| (step.sigmas - share).abs() < 1e-12), "{moves:?}");
        let with = predict(&curves(ps(D0), &steps, 1.0).unwrap(), &moves).unwrap();
        let without = 2.0 * (X28.shift(share) + X28.shift(-share));
        assert!((with.difference() - without).abs() < 1e-13, "{with:?}");
    }

    #[test]
    fn moves_become_delvto_about_the_nominal() {
        let mut hvt = device(0);
        hvt.nominal = -0.0125;
        let found = Move { device: name(0), sigmas: -0.5 }.delvto(&hvt).unwrap();
        assert!((found - (-0.0125 - 0.0275)).abs() < 1e-15, "{found}");
        assert!(Move { device: "X99".into(), sigmas: 0.5 }.delvto(&hvt).is_err());
    }

    #[test]
    fn garbled_inputs_fail() {
        let steps = steps_of(&[X28; 2], 1.0);
        let good = spread(ps(D0), &steps, 1.0, 0.0).unwrap();

        // curves
        let mut broken = steps.clone();
        broken[1].minus = f64::NAN;
        assert!(curves(ps(D0), &broken, 1.0).is_err());
        assert!(curves(ps(D0), &steps, 0.0).is_err());
        assert!(curves(f64::INFINITY, &steps, 1.0).is_err());

        // moves
        assert!(joint_moves(ps(D0), &broken, &good, 1.0).is_err());
        for cut in 0..3 {
            let mut short = good.clone();
            match cut {
                0 => short.late_parts.truncate(1),
                1 => short.early_parts.truncate(1),
                _ => short.kept.truncate(1),
            }
            assert!(joint_moves(ps(D0), &steps, &short, 1.0).is_err());
        }
        let mut swapped = good.clone();
        std::mem::swap(&mut swapped.late_parts, &mut swapped.early_parts);
        assert!(joint_moves(ps(D0), &steps, &swapped, 1.0).is_err());
        let mut total = good.clone();
        total.late *= 1.01;
        assert!(joint_moves(ps(D0), &steps, &total, 1.0).is_err());
        let mut unscreened = good.clone();
        unscreened.kept[0] = false;
        assert!(joint_moves(ps(D0), &steps, &unscreened, 1.0).is_err());

        // prediction
        let moves = joint_moves(ps(D0), &steps, &good, 1.0).unwrap();
        let found = curves(ps(D0), &steps, 1.0).unwrap();
        assert!(predict(&found[..1], &moves).is_err());
        let mut renamed = moves.clone();
        renamed.early[1].device = "X99".into();
        assert!(predict(&found, &renamed).is_err());
        let mut infinite = moves.clone();
        infinite.late[0].sigmas = f64::INFINITY;
        assert!(predict(&found, &infinite).is_err());

        // point choice
        let flat = candidate(12.92, 11.60, 0.66);
        assert!(choose(&[candidate(f64::NAN, 1.0, 0.66), flat], ps(NOISE), ps(FLOOR)).is_err());
        assert!(choose(&[candidate(-1.0, 1.0, 0.66), flat], ps(NOISE), ps(FLOOR)).is_err());
        assert!(choose(&[flat], 0.0, ps(FLOOR)).is_err());
        assert!(choose(&[flat], f64::NAN, ps(FLOOR)).is_err());
        assert!(choose(&[flat], ps(NOISE), 0.0).is_err());

        // re-simulation and verdict
        assert!(simulated(ps(D0), f64::NAN, ps(D0)).is_err());
        let plan = plan_of(&one_point(&[X28; 4]));
        let predicted = plan.prediction.difference();
        assert!(verdict(&plan, f64::NAN, ps(12.92), ps(11.60)).is_err());
        assert!(verdict(&plan, predicted, f64::NAN, ps(11.60)).is_err());
        assert!(verdict(&plan, predicted, ps(12.92), -ps(11.60)).is_err());
        let mut quiet = plan.clone();
        quiet.noise = predicted;
        assert!(verdict(&quiet, predicted, ps(12.92), ps(11.60)).is_err());
    }

    #[test]
    fn plan_fails_on_a_garbled_sigma_stage() {
        let mut sigma = one_point(&[X28; 4]);
        sigma.devices.pop();
        assert!(plan(&sigma, &sigma.arcs[0], TableKind::CellFall, ps(NOISE), ps(FLOOR)).is_err());

        let mut sigma = one_point(&[X28; 4]);
        sigma.devices[2].name = "X99".into();
        assert!(plan(&sigma, &sigma.arcs[0], TableKind::CellFall, ps(NOISE), ps(FLOOR)).is_err());

        let sigma = one_point(&[X28; 4]);
        assert!(plan(&sigma, &sigma.arcs[0], TableKind::CellRise, ps(NOISE), ps(FLOOR)).is_err());

        let mut sigma = one_point(&[X28; 4]);
        let twice = sigma.arcs[0].points[0].values[0].clone();
        sigma.arcs[0].points[0].values.push(twice);
        assert!(plan(&sigma, &sigma.arcs[0], TableKind::CellFall, ps(NOISE), ps(FLOOR)).is_err());

        let mut sigma = one_point(&[X28; 4]);
        sigma.arcs[0].points[0].values[0].steps[1].plus = f64::NAN;
        assert!(plan(&sigma, &sigma.arcs[0], TableKind::CellFall, ps(NOISE), ps(FLOOR)).is_err());
    }
}
