//! The Monte Carlo gate's runs at each fixed off-grid point of an arc. First the nominal of every
//! side state on the sampled deck (mismatch off) picks, for each table kind, the slowest state,
//! as the characteriser does at a grid point. In that state we then run the samples (each with
//! its read-back draws, delay and transition from the same run) and the sensitivity path's steps
//! at the point itself, which make the paired estimate's surrogate. Everything goes through the
//! pool and its cache; `utsig check sigma` and `utsig check mean` judge the file written here.

use crate::cell::characterise::{self, Road, Setting};
use crate::cell::kinds::{describe, ArcSpec, CellKind};
use crate::cell::netlist::{self, Netlist};
use crate::cell::stimulus::{self, Conditions, Sequence};
use crate::config::{GateConfig, GatePoint, Place, SigmaConfig};
use crate::device::lut::Lut;
use crate::files::write_atomically;
use crate::kit::mismatch::MismatchKit;
use crate::liberty::{TableKind, TimingType};
use crate::mc::draws::{self, DrawPool};
use crate::mc::sample::{draw_reads, Draws};
use crate::mc::stats;
use crate::run::Context;
use crate::sigma::path::{self, Bench};
use crate::sigma::{rss, Device, KindSigma};
use crate::spice::job::{Job, Outcome};
use anyhow::{anyhow, bail, ensure, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// The nominal of one side state at a point, on the sampled deck with the mismatch switch off.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StateNominal {
    pub side_state: String,
    pub values: Vec<(TableKind, f64)>,
}

/// The samples of one side state: seeds, each sample's draws (read less nominal, in
/// `CellGate::draw_names` order) and each kind's values (library time unit).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StateSamples {
    pub side_state: String,
    pub seeds: Vec<u64>,
    pub draws: Vec<Vec<f64>>,
    pub values: Vec<(TableKind, Vec<f64>)>,
}

/// One table kind at a point: the state it takes and the sensitivity steps of its surrogate,
/// taken at `steps_at` (slew, load): the point itself, or the fixed grid point of a cell run by
/// points.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KindGate {
    pub kind: TableKind,
    pub side_state: String,
    pub steps_at: (f64, f64),
    pub sensitivity: KindSigma,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointGate {
    pub related: String,
    pub pin: String,
    pub timing_type: TimingType,
    pub place: Place,
    pub slew: f64,
    pub load: f64,
    pub nominal: Vec<StateNominal>,
    pub samples: Vec<StateSamples>,
    pub kinds: Vec<KindGate>,
}

impl PointGate {
    pub fn arc(&self) -> String {
        format!("{}->{} {}", self.related, self.pin, self.timing_type)
    }

    /// The Monte Carlo deck's own nominal of a kind (mismatch off), in the state the kind takes.
    pub fn nominal_of(&self, kind: TableKind) -> Result<f64> {
        let gate = self.kinds.iter().find(|gate| gate.kind == kind).ok_or_else(|| anyhow!("{} at slew {}, load {}: no {kind} runs", self.arc(), self.slew, self.load))?;
        self.nominal
            .iter()
            .find(|state| state.side_state == gate.side_state)
            .and_then(|state| state.values.iter().find(|(own, _)| *own == kind))
            .map(|(_, value)| *value)
            .ok_or_else(|| anyhow!("{}: no nominal {kind} in side state {:?}", self.arc(), gate.side_state))
    }

    /// The samples of a kind: its values and the draws of the same runs.
    pub fn samples_of(&self, kind: TableKind) -> Result<KindSamples<'_>> {
        let gate = self.kinds.iter().find(|gate| gate.kind == kind).ok_or_else(|| anyhow!("{} at slew {}, load {}: no {kind} runs", self.arc(), self.slew, self.load))?;
        let state = self.samples.iter().find(|state| state.side_state == gate.side_state).ok_or_else(|| anyhow!("{} {kind}: no samples in side state {:?}", self.arc(), gate.side_state))?;
        let values = state.values.iter().find(|(own, _)| *own == kind).map(|(_, values)| values).ok_or_else(|| anyhow!("{} {kind}: the samples measured no {kind}", self.arc()))?;
        ensure!(values.len() == state.draws.len(), "{} {kind}: {} values for {} samples", self.arc(), values.len(), state.draws.len());
        Ok((gate, values, &state.draws))
    }
}

/// A kind's steps at a point, its sample values and the samples' draws.
pub type KindSamples<'p> = (&'p KindGate, &'p [f64], &'p [Vec<f64>]);

/// build/gate/CORNER/CELL.json
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellGate {
    pub cell: String,
    pub corner: String,
    /// Whether `utsig run --full` wrote it, with every configured point
    pub full: bool,
    pub k: f64,
    /// The transistors as the steps moved them: nominal delvto and sigma_i
    pub devices: Vec<Device>,
    /// Transistor and parameter of each draw ("X0 delvto", "X3 vth0")
    pub draw_names: Vec<String>,
    pub points: Vec<PointGate>,
}

impl CellGate {
    pub fn read(path: &Path) -> Result<CellGate> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {} (run `utsig run`)", path.display()))?;
        crate::files::parse_json(&text, path, "a cell's gate runs")
    }
}

/// build/gate/CORNER
pub fn folder(build: &Path, corner: &str) -> PathBuf {
    build.join("gate").join(corner)
}

/// The configured points of `cell` that a run takes: every point with --full, else those marked
/// `ci`. Every arc of the cell must have one point of each place, and at least one marked `ci`;
/// a point naming an arc the cell lacks fails.
pub fn points_of<'g>(gate: &'g GateConfig, kind: &CellKind, full: bool) -> Result<Vec<&'g GatePoint>> {
    let names: Vec<String> = kind.arcs.iter().map(arc_name).collect();
    let own: Vec<&GatePoint> = gate.point.iter().filter(|point| point.cell == kind.name).collect();
    for point in &own {
        ensure!(names.contains(&point.arc), "gate point {} {} ({}): the cell has no such arc; its arcs are {}", point.cell, point.arc, point.place.words(), names.join(", "));
    }
    for name in &names {
        for place in Place::ALL {
            ensure!(own.iter().any(|point| &point.arc == name && point.place == place), "{} {name}: [gate] has no point at its {}", kind.name, place.words());
        }
        ensure!(own.iter().any(|point| &point.arc == name && point.ci), "{} {name}: no gate point is marked ci, so CI would never judge it", kind.name);
    }
    Ok(own.into_iter().filter(|point| full || point.ci).collect())
}

pub fn arc_name(arc: &ArcSpec) -> String {
    format!("{}->{} {}", arc.related, arc.pin, arc.timing_type)
}

/// The slowest state of each kind among the states' nominals; the first where two tie.
pub fn slowest_states(nominal: &[StateNominal], kinds: &[TableKind]) -> Result<Vec<(TableKind, String)>> {
    let mut found = Vec::new();
    for kind in kinds {
        let mut best: Option<(f64, &str)> = None;
        for state in nominal {
            let value = state.values.iter().find(|(own, _)| own == kind).map(|(_, value)| *value).ok_or_else(|| anyhow!("side state {:?} has no nominal {kind}", state.side_state))?;
            ensure!(value.is_finite(), "side state {:?}: nominal {kind} {value} is not finite", state.side_state);
            if best.is_none_or(|(top, _)| value > top) {
                best = Some((value, &state.side_state));
            }
        }
        let (_, state) = best.ok_or_else(|| anyhow!("no side state to take {kind} from"))?;
        found.push((*kind, state.to_string()));
    }
    Ok(found)
}

/// What a cell's gate runs are made from.
struct Benches {
    kind: CellKind,
    netlist: Netlist,
    draws: Draws,
    sampled_deck: Vec<String>,
    sensitivity_deck: Vec<String>,
    /// The samples' and their nominal's setting, and the steps'
    conditions: Conditions,
    step_conditions: Conditions,
}

fn benches(context: &Context, cell: &str, mismatch: &MismatchKit) -> Result<Benches> {
    let kind = describe(cell)?;
    let netlist = netlist::read(&context.extracted(cell), cell)?;
    let (liberty, lef, models) = (context.kit.liberty(context.stem), context.kit.lef(), context.kit.combined_lib());
    let sampled_section = format!("{}_mm", context.config.corner);
    let transient = context.config.transient;
    let setting = Setting { transient: transient.sensitivity, ..context.setting(cell, &liberty, &lef, &models) };
    let sampled = Setting { section: &sampled_section, transient: transient.monte_carlo, ..context.setting(cell, &liberty, &lef, &models) };
    // Reference decks take the extracted netlist verbatim
    let sampled_deck = characterise::arc_deck(&sampled, &kind, &netlist, Road::Verbatim)?;
    let sensitivity_deck = path::sensitivity_deck(&setting, &kind, &netlist)?;
    let conditions = characterise::conditions(&context.header, context.vdd, transient.monte_carlo);
    let step_conditions = characterise::conditions(&context.header, context.vdd, transient.sensitivity);
    let draws = draw_reads(&netlist, mismatch)?;
    Ok(Benches { kind, netlist, draws, sampled_deck, sensitivity_deck, conditions, step_conditions })
}

fn value_or_error(answer: &Result<Outcome, String>) -> Result<&Outcome> {
    answer.as_ref().map_err(|error| anyhow!("{error}"))
}

/// The gate runs of one cell at its points of this mode, written to build/gate/CORNER/CELL.json.
pub fn run_cell(context: &Context, cell: &str, full: bool, gate: &GateConfig, sigma: &SigmaConfig, mismatch: &MismatchKit, lut: &Lut) -> Result<CellGate> {
    let bench = benches(context, cell, mismatch)?;
    let points = points_of(gate, &bench.kind, full)?;
    let stage = format!("gate {}", cell.trim_start_matches("sky130_fd_sc_hd__"));
    let pool = &context.pool;
    let devices = path::devices(pool, &stage, &bench.sensitivity_deck, &bench.netlist, mismatch, lut, context.vdd)?;

    // A cell run by points takes its surrogate from the sigma stage's fixed grid point, a corner of
    // the gate point's grid cell, in a run that is not --full. The paired estimate stays
    // consistent with any slopes; its interval only widens.
    let fixed = if !full && !context.sigma_full(cell, false) { Some(fixed_steps(&crate::sigma::CellSigma::read(&context.sigma_path(cell))?, &devices)?) } else { None };
    let intended = path::intended(&devices, sigma.k);
    let arc_of = |point: &GatePoint| bench.kind.arcs.iter().find(|arc| arc_name(arc) == point.arc).ok_or_else(|| anyhow!("{cell}: no arc {}", point.arc));
    let label = |point: &GatePoint, state: &str, what: &str| format!("{cell} {} at slew {}, load {}{}, {what}", point.arc, point.slew, point.load, if state.is_empty() { String::new() } else { format!(", {state}") });

    // Nominal of every side state
    let mut sequences: Vec<Vec<Sequence>> = Vec::new();
    let mut jobs: Vec<Job> = Vec::new();
    for point in &points {
        let found = stimulus::arc_sequences(&bench.kind, arc_of(point)?, point.slew, point.load, &bench.conditions)?;
        for sequence in &found {
            let mut job = stimulus::job(jobs.len() as u64, label(point, &sequence.side_state, "nominal"), &bench.sampled_deck, &bench.kind, sequence, point.load, &bench.conditions);
            job.mismatch_off = true;
            job.reads = bench.draws.reads.clone();
            jobs.push(job);
        }
        sequences.push(found);
    }
    let answers = pool.run(&stage, &jobs);
    let mut nominal_outcomes: Vec<Vec<Outcome>> = Vec::new();
    let mut nominal: Vec<Vec<StateNominal>> = Vec::new();
    let mut at = 0;
    for (point, found) in points.iter().zip(&sequences) {
        let arc = arc_of(point)?;
        let (mut outcomes, mut states) = (Vec::new(), Vec::new());
        for sequence in found {
            let outcome = value_or_error(&answers[at]).with_context(|| label(point, &sequence.side_state, "nominal"))?.clone();
            let values = arc.tables.iter().map(|kind| Ok((*kind, path::value_of(*kind, sequence, &outcome, &bench.conditions)?))).collect::<Result<Vec<_>>>().with_context(|| label(point, &sequence.side_state, "nominal"))?;
            states.push(StateNominal { side_state: sequence.side_state.clone(), values });
            outcomes.push(outcome);
            at += 1;
        }
        nominal_outcomes.push(outcomes);
        nominal.push(states);
    }

    // Samples and steps in each state a kind takes
    struct Planned {
        point: usize,
        state: usize,
        first_sample: usize,
        first_step: usize,
        sequence: Sequence,
    }
    let mut planned = Vec::new();
    let mut jobs: Vec<Job> = Vec::new();
    let mut chosen: Vec<Vec<(TableKind, String)>> = Vec::new();
    let sensitivity = Bench { deck: &bench.sensitivity_deck, kind: &bench.kind, netlist: &bench.netlist, conditions: &bench.step_conditions };
    for (point_at, point) in points.iter().enumerate() {
        let arc = arc_of(point)?;
        let kinds = slowest_states(&nominal[point_at], arc.tables).with_context(|| format!("{cell} {} at slew {}, load {}", point.arc, point.slew, point.load))?;
        let mut states: Vec<usize> = Vec::new();
        for (_, state) in &kinds {
            let index = sequences[point_at].iter().position(|sequence| &sequence.side_state == state).ok_or_else(|| anyhow!("{cell} {}: no sequence of side state {state:?}", point.arc))?;
            if !states.contains(&index) {
                states.push(index);
            }
        }
        for state in states {
            // Samples and steps end once the nominal's last crossing is well past
            let sequence = &stimulus::trimmed(&sequences[point_at][state], &nominal_outcomes[point_at][state].crossings_s)?;
            let first_sample = jobs.len();
            for index in 0..gate.samples {
                let seed = stats::sample_seed(context.config.seed_base, index)?;
                let mut job = stimulus::job(jobs.len() as u64, label(point, &sequence.side_state, &format!("sample {index} (seed {seed})")), &bench.sampled_deck, &bench.kind, sequence, point.load, &bench.conditions);
                job.seed = Some(seed);
                job.reads = bench.draws.reads.clone();
                jobs.push(job);
            }
            let first_step = jobs.len();
            if fixed.is_none() {
                let name = |what: &str| label(point, &sequence.side_state, what);
                jobs.extend(path::point_jobs(&sensitivity, sequence, point.load, &devices, sigma.k, first_step as u64, &name));
            }
            planned.push(Planned { point: point_at, state, first_sample, first_step, sequence: sequence.clone() });
        }
        chosen.push(kinds);
    }
    let answers = pool.run(&stage, &jobs);

    // Collect; a failed run fails its point and is never replaced
    let screen_delay = 3.0 * sigma.noise_ps * 1e-12 / bench.conditions.time_s;
    let screen_transition = 3.0 * sigma.transition_noise_ps * 1e-12 / bench.conditions.time_s;
    let runs = 1 + 2 * devices.len();
    let mut found: Vec<PointGate> = points
        .iter()
        .zip(nominal)
        .map(|(point, states)| {
            let arc = arc_of(point)?;
            Ok(PointGate { related: arc.related.into(), pin: arc.pin.into(), timing_type: arc.timing_type, place: point.place, slew: point.slew, load: point.load, nominal: states, samples: Vec::new(), kinds: Vec::new() })
        })
        .collect::<Result<_>>()?;
    let mut errors = Vec::new();
    for plan in &planned {
        let point = points[plan.point];
        let sequence = &plan.sequence;
        let arc = arc_of(point)?;
        let reference = &nominal_outcomes[plan.point][plan.state].reads;
        let result = (|| -> Result<(StateSamples, Vec<KindGate>)> {
            let range = plan.first_sample..plan.first_sample + gate.samples as usize;
            let samples = collect_samples(arc.tables, sequence, &bench.conditions, &jobs[range.clone()], &answers[range], reference)?;
            let mut kinds = Vec::new();
            for (kind, state) in &chosen[plan.point] {
                if *state != sequence.side_state {
                    continue;
                }
                if let Some(fixed) = &fixed {
                    let (at, found) = fixed.iter().find(|(arc_name, _, _)| *arc_name == point.arc).map(|(_, at, values)| (*at, values)).ok_or_else(|| anyhow!("the sigma stage has no point of {}", point.arc))?;
                    let sensitivity = found.iter().find(|values| values.kind == *kind).cloned().ok_or_else(|| anyhow!("the sigma stage's point of {} has no {kind}", point.arc))?;
                    kinds.push(KindGate { kind: *kind, side_state: state.clone(), steps_at: at, sensitivity });
                    continue;
                }
                let step_answers = &answers[plan.first_step..plan.first_step + runs];
                let (value, steps) = path::collect_steps(*kind, sequence, &bench.step_conditions, &devices, step_answers, &intended).with_context(|| format!("the steps of {kind}"))?;
                let spread = rss::spread(value, &steps, sigma.k, if kind.is_delay() { screen_delay } else { screen_transition })?;
                kinds.push(KindGate { kind: *kind, side_state: state.clone(), steps_at: (point.slew, point.load), sensitivity: KindSigma { kind: *kind, side_state: state.clone(), nominal: value, steps, spread } });
            }
            Ok((samples, kinds))
        })();
        match result {
            Ok((samples, kinds)) => {
                found[plan.point].samples.push(samples);
                found[plan.point].kinds.extend(kinds);
            }
            Err(error) => errors.push(format!("{}: {error:#}", label(point, &sequence.side_state, "gate runs"))),
        }
    }
    if !errors.is_empty() {
        bail!("{} gate point(s) of {cell} failed:\n{}", errors.len(), errors.join("\n"));
    }
    for point in &mut found {
        point.kinds.sort_by_key(|gate| gate.kind);
    }
    let made = CellGate { cell: cell.to_string(), corner: context.config.corner.clone(), full, k: sigma.k, devices, draw_names: bench.draws.names.clone(), points: found };
    write_atomically(&folder(&context.config.build, &context.config.corner).join(format!("{cell}.json")), &serde_json::to_string(&made)?)?;
    Ok(made)
}

/// An arc's name, its fixed grid point (slew, load) and each kind's steps there.
pub type FixedSteps = (String, (f64, f64), Vec<KindSigma>);

/// The steps of each arc of a cell run by points at its one fixed grid point. The sigma stage
/// must have stepped the same transistors by the same sigma.
pub fn fixed_steps(found: &crate::sigma::CellSigma, devices: &[Device]) -> Result<Vec<FixedSteps>> {
    ensure!(found.devices == devices, "{}: the sigma stage stepped other transistors or sigmas than the gate's", found.cell);
    found
        .arcs
        .iter()
        .map(|arc| {
            let name = format!("{}->{} {}", arc.related, arc.pin, arc.timing_type);
            ensure!(!arc.full && arc.points.len() == 1, "{} {name}: the sigma stage ran {} points, not one fixed grid point", found.cell, arc.points.len());
            let point = &arc.points[0];
            Ok((name, (point.slew, point.load), point.values.clone()))
        })
        .collect()
}

/// A state's samples from their runs: each kind's value and each draw (read less `reference`, the
/// nominal read). A failed run, a missing crossing or a short read fails the whole state, naming
/// every sample that failed; no sample is dropped or replaced.
pub fn collect_samples(tables: &[TableKind], sequence: &Sequence, conditions: &Conditions, jobs: &[Job], answers: &[Result<Outcome, String>], reference: &[f64]) -> Result<StateSamples> {
    ensure!(jobs.len() == answers.len(), "{} answers for {} samples", answers.len(), jobs.len());
    let mut samples = StateSamples { side_state: sequence.side_state.clone(), seeds: Vec::new(), draws: Vec::new(), values: tables.iter().map(|kind| (*kind, Vec::new())).collect() };
    let mut failed = Vec::new();
    for (job, answer) in jobs.iter().zip(answers) {
        let measured = value_or_error(answer).and_then(|outcome| {
            ensure!(outcome.reads.len() == reference.len(), "{} draws read, {} at nominal", outcome.reads.len(), reference.len());
            let values = tables.iter().map(|kind| path::value_of(*kind, sequence, outcome, conditions)).collect::<Result<Vec<f64>>>()?;
            Ok((values, outcome.reads.iter().zip(reference).map(|(value, nominal)| value - nominal).collect::<Vec<f64>>()))
        });
        match (measured, job.seed) {
            (Ok((values, draws)), Some(seed)) => {
                samples.seeds.push(seed);
                samples.draws.push(draws);
                for ((_, list), value) in samples.values.iter_mut().zip(values) {
                    list.push(value);
                }
            }
            (Ok(_), None) => failed.push(format!("{}: a sample without a seed", job.label)),
            (Err(error), _) => failed.push(format!("{}: {error:#}", job.label)),
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} samples failed; none is dropped or replaced:\n{}", failed.len(), jobs.len(), failed.join("\n"));
    }
    Ok(samples)
}

/// The draw-only Monte Carlo of every transistor size of the configured cells, written to
/// build/gate/CORNER/draws.json.
pub fn run_pool(context: &Context, gate: &GateConfig, mismatch: &MismatchKit) -> Result<DrawPool> {
    let mut netlists = Vec::new();
    for cell in &context.config.cells {
        netlists.push(netlist::read(&context.extracted(cell), cell)?);
    }
    let sizes = draws::sizes(&netlists, mismatch)?;
    let section = format!("{}_mm", context.config.corner);
    let deck = draws::deck(&context.config.root, &context.kit.combined_lib(), &section, context.vdd, context.temp_c, &sizes, gate.pool_instances)?;
    let count = crate::config::pool_jobs(gate);
    let jobs = draws::jobs(&deck, &sizes, gate.pool_instances, count, gate.pool_seed_base)?;
    let answers = context.pool.run("gate draws", &jobs);
    let pool = draws::collect(&context.config.corner, &sizes, gate.pool_instances, &jobs, answers, gate.pool_draws)?;
    write_atomically(&folder(&context.config.build, &context.config.corner).join("draws.json"), &serde_json::to_string(&pool)?)?;
    Ok(pool)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(name: &str, rise: f64, fall: f64) -> StateNominal {
        StateNominal { side_state: name.into(), values: vec![(TableKind::CellFall, rise), (TableKind::FallTransition, fall)] }
    }

    #[test]
    fn the_slowest_state_of_each_kind_in_either_order() {
        let kinds = [TableKind::CellFall, TableKind::FallTransition];
        let states = [state("CLK=0 D=0", 0.30, 0.12), state("CLK=1 D=1", 0.31, 0.11)];
        let found = slowest_states(&states, &kinds).unwrap();
        assert_eq!(found, [(TableKind::CellFall, "CLK=1 D=1".to_string()), (TableKind::FallTransition, "CLK=0 D=0".to_string())]);
        let reversed = [states[1].clone(), states[0].clone()];
        assert_eq!(slowest_states(&reversed, &kinds).unwrap(), found);
        // a tie goes to the first state listed
        let tie = [state("a", 0.3, 0.1), state("b", 0.3, 0.1)];
        assert_eq!(slowest_states(&tie, &kinds).unwrap()[0].1, "a");
        assert!(slowest_states(&[state("a", f64::NAN, 0.1)], &kinds).is_err());
        assert!(slowest_states(&[], &kinds).is_err());
        assert!(slowest_states(&states, &[TableKind::CellRise]).is_err());
    }

    fn point(arc: &str, place: Place, ci: bool) -> GatePoint {
        GatePoint { cell: "sky130_fd_sc_hd__dfrtp_2".into(), arc: arc.into(), place, slew: 0.1, load: 0.01, ci }
    }

    fn gate(points: Vec<GatePoint>) -> GateConfig {
        GateConfig { samples: 200, pool_draws: 10_000, pool_instances: 100, pool_seed_base: 1, surrogate_draws: 1_000_000, bootstrap_seed: 1, resamples: 1000, point: points }
    }

    #[test]
    fn points_of_a_mode_and_their_gaps() {
        let kind = describe("sky130_fd_sc_hd__dfrtp_2").unwrap();
        let mut points = Vec::new();
        for arc in ["CLK->Q rising_edge", "RESET_B->Q clear"] {
            for place in Place::ALL {
                points.push(point(arc, place, place == Place::Inside));
            }
        }
        assert_eq!(points_of(&gate(points.clone()), &kind, true).unwrap().len(), 6);
        let configured = gate(points.clone());
        let ci = points_of(&configured, &kind, false).unwrap();
        assert_eq!(ci.len(), 2);
        assert!(ci.iter().all(|point| point.place == Place::Inside));

        // a missing place, an arc with no ci point, an unknown arc
        assert!(points_of(&gate(points[1..].to_vec()), &kind, true).unwrap_err().to_string().contains("no point at its inside"));
        let mut no_ci = points.clone();
        no_ci[0].ci = false;
        assert!(points_of(&gate(no_ci), &kind, false).unwrap_err().to_string().contains("marked ci"));
        let mut unknown = points;
        unknown.push(point("D->Q combinational", Place::Inside, true));
        assert!(points_of(&gate(unknown), &kind, true).unwrap_err().to_string().contains("no such arc"));
    }

    fn buffer_sample(sequence: &Sequence, rise_ns: f64, fall_ns: f64, draw: f64) -> Result<Outcome, String> {
        let mut crossings = Vec::new();
        for (output, delay) in sequence.measured.iter().zip([rise_ns, fall_ns]) {
            let at = sequence.edges[output.cause].time_s + delay * 1e-9;
            crossings.extend([at, at - 0.02e-9, at + 0.02e-9]);
        }
        Ok(Outcome { crossings_s: crossings, integrals: Vec::new(), reads: vec![draw], vectors: Vec::new(), points: 100, reads_after: Vec::new() })
    }

    fn buffer() -> (CellKind, Sequence, Conditions) {
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        let conditions = crate::cell::stimulus::tests::kit_like();
        let sequence = stimulus::arc_sequences(&kind, &kind.arcs[0], 0.1, 0.01, &conditions).unwrap().remove(0);
        (kind, sequence, conditions)
    }

    fn sample_jobs(kind: &CellKind, sequence: &Sequence, conditions: &Conditions, count: u64) -> Vec<Job> {
        (0..count)
            .map(|index| {
                let mut job = stimulus::job(index, format!("sample {index}"), &["* t".to_string(), ".end".to_string()], kind, sequence, 0.01, conditions);
                job.seed = Some(100 + index);
                job
            })
            .collect()
    }

    #[test]
    fn samples_keep_delay_transition_and_draw_of_the_same_run() {
        let (kind, sequence, conditions) = buffer();
        let jobs = sample_jobs(&kind, &sequence, &conditions, 2);
        let answers = vec![buffer_sample(&sequence, 0.14, 0.17, 0.012), buffer_sample(&sequence, 0.15, 0.16, 0.002)];
        let found = collect_samples(kind.arcs[0].tables, &sequence, &conditions, &jobs, &answers, &[0.002]).unwrap();
        assert_eq!(found.seeds, [100, 101]);
        assert!((found.draws[0][0] - 0.010).abs() < 1e-15 && found.draws[1][0] == 0.0);
        let rise = &found.values.iter().find(|(kind, _)| *kind == TableKind::CellRise).unwrap().1;
        assert!((rise[0] - 0.14).abs() < 1e-9 && (rise[1] - 0.15).abs() < 1e-9, "{rise:?}");
        // transitions: 0.04 ns between the 20% and 80% crossings, over slew_derate_from_library
        let transition = &found.values.iter().find(|(kind, _)| *kind == TableKind::FallTransition).unwrap().1;
        assert!((transition[0] - 0.04 / conditions.slew_derate).abs() < 1e-9, "{transition:?}");
    }

    #[test]
    fn a_sample_with_no_crossing_or_a_short_read_fails_the_state() {
        let (kind, sequence, conditions) = buffer();
        let jobs = sample_jobs(&kind, &sequence, &conditions, 3);
        let good = || buffer_sample(&sequence, 0.14, 0.17, 0.01);
        let no_crossing = Err("fall of v(x) in sample 1: no crossing of 0.9 V after 3e-9 s".to_string());
        let error = format!("{:#}", collect_samples(kind.arcs[0].tables, &sequence, &conditions, &jobs, &[good(), no_crossing, good()], &[0.0]).unwrap_err());
        assert!(error.contains("1 of 3 samples failed") && error.contains("no crossing"), "{error}");
        let mut short = good().unwrap();
        short.crossings_s.pop();
        assert!(collect_samples(kind.arcs[0].tables, &sequence, &conditions, &jobs, &[good(), Ok(short), good()], &[0.0]).is_err());
        let mut unread = good().unwrap();
        unread.reads.clear();
        assert!(collect_samples(kind.arcs[0].tables, &sequence, &conditions, &jobs, &[good(), good(), Ok(unread)], &[0.0]).unwrap_err().to_string().contains("draws read"));
        assert!(collect_samples(kind.arcs[0].tables, &sequence, &conditions, &jobs, &[good(), good()], &[0.0]).is_err());
    }

    #[test]
    fn a_missing_truncated_or_garbled_gate_file_fails() {
        let folder = std::env::temp_dir().join(format!("utsig-gate-file-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let made = CellGate { cell: "sky130_fd_sc_hd__clkbuf_4".into(), corner: "tt".into(), full: false, k: 1.0, devices: Vec::new(), draw_names: vec!["X0 delvto".into()], points: Vec::new() };
        let text = serde_json::to_string(&made).unwrap();
        let path = folder.join("cell.json");
        std::fs::write(&path, &text).unwrap();
        assert_eq!(CellGate::read(&path).unwrap(), made);
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert!(CellGate::read(&path).is_err());
        std::fs::write(&path, text.replace("\"k\":1.0", "\"k\":\"one\"")).unwrap();
        assert!(CellGate::read(&path).is_err());
        assert!(CellGate::read(&folder.join("none.json")).unwrap_err().to_string().contains("run `utsig run`"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn by_points(points: usize, sigma: f64) -> crate::sigma::CellSigma {
        use crate::sigma::{rss, ArcSigma, CellSigma, PointSigma};
        let spread = rss::spread(0.3, &[], 1.0, 0.0).unwrap();
        let point = |slew: f64| PointSigma { slew, load: 0.012694, values: vec![KindSigma { kind: TableKind::CellFall, side_state: "CLK=0 D=0".into(), nominal: 0.3, steps: Vec::new(), spread: spread.clone() }] };
        let device = Device { name: "X0".into(), model: "sky130_fd_pr__nfet_01v8".into(), w_um: 0.42, l_um: 0.15, nominal: 0.0, sigma, source: "kit law".into() };
        let arc = ArcSigma { related: "RESET_B".into(), pin: "Q".into(), timing_type: TimingType::Clear, index_1: vec![0.0531329, 0.122474], index_2: vec![0.012694], full: false, around: (0.0878, 0.0085), points: (0..points).map(|at| point(0.0531329 + 0.01 * at as f64)).collect() };
        CellSigma { cell: "sky130_fd_sc_hd__dfrtp_2".into(), corner: "tt".into(), k: 1.0, screen_delay: 0.0, screen_transition: 0.0, devices: vec![device], arcs: vec![arc] }
    }

    #[test]
    fn fixed_steps_come_from_the_one_grid_point_of_the_same_transistors() {
        let found = by_points(1, 0.055);
        let steps = fixed_steps(&found, &found.devices).unwrap();
        assert_eq!(steps[0].0, "RESET_B->Q clear");
        assert_eq!(steps[0].1, (0.0531329, 0.012694));
        assert_eq!(steps[0].2[0].kind, TableKind::CellFall);
        // other sigmas than the gate's, or more than one point, fail
        let other = by_points(1, 0.044);
        assert!(fixed_steps(&other, &found.devices).unwrap_err().to_string().contains("other transistors or sigmas"));
        assert!(fixed_steps(&by_points(4, 0.055), &found.devices).unwrap_err().to_string().contains("4 points"));
    }
}
