//! The step study: each candidate transient setting against a 1 ps reference, for nominal tables,
//! sensitivity steps and Monte Carlo samples. Writes reports/step-study.md.

use anyhow::{anyhow, Context as _, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;
use std::time::Instant;
use utsig::cell::characterise::{self, Road, Setting};
use utsig::cell::kinds::{describe, ArcSpec, CellKind};
use utsig::cell::netlist::{self, Netlist};
use utsig::cell::stimulus::{self, Conditions};
use utsig::config::{Place, Transient};
use utsig::kit::header::Grid;
use utsig::kit::mismatch::MismatchKit;
use utsig::liberty::TableKind;
use utsig::mc::gate::{self, StateNominal};
use utsig::mc::sample::{draw_reads, Draws};
use utsig::mc::stats;
use utsig::run::Context;
use utsig::sigma::path::{self, Bench};
use utsig::sigma::study::{self, Candidate, Runs, NOISE_RULE_SHARE, SAMPLE_SIGMA_SHARE, SIGMA_FLOOR_PS};
use utsig::spice::job::{Job, Outcome};
use utsig::spice::pool::Pool;

const CELLS: [&str; 2] = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"];
const REFERENCE: Transient = Transient { max_step_ps: 1.0, reltol: 1e-4 };
const SETTINGS: [Transient; 9] = [
    Transient { max_step_ps: 2.0, reltol: 1e-4 },
    Transient { max_step_ps: 5.0, reltol: 1e-4 },
    Transient { max_step_ps: 10.0, reltol: 1e-4 },
    Transient { max_step_ps: 5.0, reltol: 1e-5 },
    Transient { max_step_ps: 10.0, reltol: 1e-5 },
    Transient { max_step_ps: 20.0, reltol: 1e-4 },
    Transient { max_step_ps: 50.0, reltol: 1e-4 },
    Transient { max_step_ps: 20.0, reltol: 1e-3 },
    Transient { max_step_ps: 50.0, reltol: 1e-3 },
];
/// The setting whose cost the others' is given against
const BASELINE: Transient = Transient { max_step_ps: 2.0, reltol: 1e-4 };
const DEFAULT_JOBS: usize = 4;
const SAMPLES: u64 = 200;
/// Cost runs: this many step jobs at each grid corner, and samples at each gate point's state
const COST_STEPS_PER_CORNER: usize = 2;
const COST_SAMPLES_PER_STATE: usize = 4;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Purpose {
    Nominal,
    Steps,
    Samples,
}

impl Purpose {
    const ALL: [Purpose; 3] = [Purpose::Nominal, Purpose::Steps, Purpose::Samples];

    fn words(self) -> &'static str {
        match self {
            Purpose::Nominal => "nominal tables",
            Purpose::Steps => "sensitivity steps",
            Purpose::Samples => "Monte Carlo",
        }
    }

    fn run_words(self) -> &'static str {
        match self {
            Purpose::Nominal => "table job",
            Purpose::Steps => "step job",
            Purpose::Samples => "sample",
        }
    }
}

/// A cell's decks and what its jobs are made from, at one setting.
struct CellBench {
    kind: CellKind,
    netlist: Netlist,
    grids: Vec<Grid>,
    table_deck: Vec<String>,
    step_deck: Vec<String>,
    sampled_deck: Vec<String>,
    conditions: Conditions,
    draws: Draws,
}

fn cell_bench(context: &Context, cell: &'static str, transient: Transient, mismatch: &MismatchKit) -> Result<CellBench> {
    let kind = describe(cell)?;
    let netlist = netlist::read(&context.extracted(cell), cell)?;
    let (liberty, lef, models) = (context.kit.liberty(context.stem), context.kit.lef(), context.kit.combined_lib());
    let sampled_section = format!("{}_mm", context.config.corner);
    let setting = Setting { transient, ..context.setting(cell, &liberty, &lef, &models) };
    let sampled = Setting { section: &sampled_section, transient, ..context.setting(cell, &liberty, &lef, &models) };
    Ok(CellBench {
        table_deck: characterise::arc_deck(&setting, &kind, &netlist, Road::Reader)?,
        step_deck: path::sensitivity_deck(&setting, &kind, &netlist)?,
        sampled_deck: characterise::arc_deck(&sampled, &kind, &netlist, Road::Verbatim)?,
        conditions: characterise::conditions(&context.header, context.vdd, transient),
        draws: draw_reads(&netlist, mismatch)?,
        grids: utsig::kit::header::read_grids(&liberty, cell)?,
        kind,
        netlist,
    })
}

fn short(cell: &str) -> &str {
    cell.trim_start_matches("sky130_fd_sc_hd__")
}

fn arc_of<'k>(kind: &'k CellKind, name: &str) -> Result<&'k ArcSpec> {
    kind.arcs.iter().find(|arc| gate::arc_name(arc) == name).ok_or_else(|| anyhow!("{}: no arc {name}", kind.name))
}

/// The four corners (slew, load) of an arc's kit grid.
fn corners(bench: &CellBench, arc: &ArcSpec) -> Result<[(f64, f64); 4]> {
    let grid = characterise::arc_grid(&bench.grids, &bench.kind, arc)?;
    let (first_1, last_1) = (grid.index_1[0], *grid.index_1.last().unwrap());
    let (first_2, last_2) = (grid.index_2[0], *grid.index_2.last().unwrap());
    Ok([(first_1, first_2), (first_1, last_2), (last_1, first_2), (last_1, last_2)])
}

/// A side state for messages, or none for an arc with one sequence.
fn state_words(state: &str) -> &str {
    if state.is_empty() {
        "no side state"
    } else {
        state
    }
}

fn setting_words(transient: Transient) -> String {
    format!("step {} ps, reltol {:e}", transient.max_step_ps, transient.reltol)
}

/// A gate point's side state whose samples are compared, the slowest of one of the arc's kinds
/// on the reference's nominal runs.
struct SampleState {
    cell: &'static str,
    arc: String,
    place: Place,
    slew: f64,
    load: f64,
    state: String,
}

fn sample_states(context: &Context, mismatch: &MismatchKit) -> Result<Vec<SampleState>> {
    let gate_config = context.config.gate.as_ref().context("utsig.toml has no [gate] table")?;
    let mut found = Vec::new();
    for cell in CELLS {
        let bench = cell_bench(context, cell, REFERENCE, mismatch)?;
        let points = gate::points_of(gate_config, &bench.kind, false)?;
        let mut jobs = Vec::new();
        let mut planned = Vec::new();
        for point in &points {
            let arc = arc_of(&bench.kind, &point.arc)?;
            let sequences = stimulus::arc_sequences(&bench.kind, arc, point.slew, point.load, &bench.conditions)?;
            let first = jobs.len();
            for sequence in &sequences {
                let label = format!("{cell} {} at slew {}, load {}, {}, reference nominal", point.arc, point.slew, point.load, state_words(&sequence.side_state));
                let mut job = stimulus::job(jobs.len() as u64, label, &bench.sampled_deck, &bench.kind, sequence, point.load, &bench.conditions);
                job.mismatch_off = true;
                job.reads = bench.draws.reads.clone();
                jobs.push(job);
            }
            planned.push((point, arc, sequences, first));
        }
        let answers = context.pool.run(&format!("study {} side states", short(cell)), &jobs);
        for (point, arc, sequences, first) in planned {
            let mut nominal = Vec::new();
            for (at, sequence) in sequences.iter().enumerate() {
                let outcome = answers[first + at].as_ref().map_err(|error| anyhow!("{error}"))?;
                let values = arc.tables.iter().map(|kind| Ok((*kind, path::value_of(*kind, sequence, outcome, &bench.conditions)?))).collect::<Result<Vec<_>>>()?;
                nominal.push(StateNominal { side_state: sequence.side_state.clone(), values });
            }
            let mut states: Vec<String> = Vec::new();
            for (_, state) in gate::slowest_states(&nominal, arc.tables)? {
                if !states.contains(&state) {
                    states.push(state);
                }
            }
            for state in states {
                found.push(SampleState { cell, arc: point.arc.clone(), place: point.place, slew: point.slew, load: point.load, state });
            }
        }
    }
    Ok(found)
}

/// What one setting measured. Values are in the library's time unit.
#[derive(Default)]
struct Measured {
    nominal: BTreeMap<String, f64>,
    steps: BTreeMap<(String, TableKind), Runs>,
    sigma: BTreeMap<String, f64>,
    failures: Vec<String>,
    attempted: usize,
    /// CPU seconds a run, by cell and purpose
    cpu_s: BTreeMap<(&'static str, Purpose), f64>,
}

impl Measured {
    fn fail(&mut self, error: impl std::fmt::Display) {
        self.failures.push(format!("{error:#}").lines().take(2).collect::<Vec<_>>().join(" "));
    }
}

/// Where a value sits: cell, arc, kind, point and side state.
fn place_words(cell: &str, arc: &ArcSpec, kind: TableKind, slew: f64, load: f64, state: &str) -> String {
    let state = if state.is_empty() { String::new() } else { format!(", {state}") };
    format!("{} {} {kind} at slew {slew}, load {load}{state}", short(cell), gate::arc_name(arc))
}

fn measure(context: &Context, transient: Transient, states: &[SampleState], mismatch: &MismatchKit) -> Result<Measured> {
    let table = context.device_stage(false)?;
    let k = context.config.sigma.as_ref().context("utsig.toml has no [sigma] table")?.k;
    let mut found = Measured::default();
    for cell in CELLS {
        let bench = cell_bench(context, cell, transient, mismatch)?;
        let stage = format!("study {} {}", short(cell), setting_words(transient));
        let devices = path::devices(&context.pool, &stage, &bench.step_deck, &bench.netlist, mismatch, &table.lut, context.vdd)?;
        let label = |what: String| format!("{cell} {what}, {}", setting_words(transient));

        // Nominal table jobs: every side state at the grid corners
        let mut jobs: Vec<Job> = Vec::new();
        let mut tables = Vec::new();
        for arc in &bench.kind.arcs {
            for (slew, load) in corners(&bench, arc)? {
                for sequence in stimulus::arc_sequences(&bench.kind, arc, slew, load, &bench.conditions)? {
                    let name = label(format!("{} at slew {slew}, load {load}, {}, nominal table", gate::arc_name(arc), state_words(&sequence.side_state)));
                    tables.push((arc, slew, load, jobs.len(), sequence.clone()));
                    jobs.push(stimulus::job(jobs.len() as u64, name, &bench.table_deck, &bench.kind, &sequence, load, &bench.conditions));
                }
            }
        }
        let table_jobs = jobs.len();

        // Sensitivity steps: the first side state stands for the arc
        let step_bench = Bench { deck: &bench.step_deck, kind: &bench.kind, netlist: &bench.netlist, conditions: &bench.conditions };
        let mut steps = Vec::new();
        for arc in &bench.kind.arcs {
            for (slew, load) in corners(&bench, arc)? {
                let sequence = stimulus::arc_sequences(&bench.kind, arc, slew, load, &bench.conditions)?.remove(0);
                let name = |what: &str| label(format!("{} at slew {slew}, load {load}, {what}", gate::arc_name(arc)));
                let first = jobs.len();
                jobs.extend(path::point_jobs(&step_bench, &sequence, load, &devices, k, first as u64, &name));
                steps.push((arc, slew, load, first, sequence));
            }
        }
        let step_jobs = jobs.len() - table_jobs;

        // Monte Carlo samples on the reference's states
        let mut samples = Vec::new();
        for state in states.iter().filter(|state| state.cell == cell) {
            let arc = arc_of(&bench.kind, &state.arc)?;
            let sequence = stimulus::arc_sequences(&bench.kind, arc, state.slew, state.load, &bench.conditions)?
                .into_iter()
                .find(|sequence| sequence.side_state == state.state)
                .ok_or_else(|| anyhow!("{cell} {}: no side state {:?}", state.arc, state.state))?;
            let first = jobs.len();
            for index in 0..SAMPLES {
                let seed = stats::sample_seed(context.config.seed_base, index)?;
                let name = label(format!("{} at slew {}, load {}, {}, sample {index} (seed {seed})", state.arc, state.slew, state.load, state_words(&state.state)));
                let mut job = stimulus::job(jobs.len() as u64, name, &bench.sampled_deck, &bench.kind, &sequence, state.load, &bench.conditions);
                job.seed = Some(seed);
                job.reads = bench.draws.reads.clone();
                jobs.push(job);
            }
            samples.push((arc, state, first, sequence));
        }

        let answers = context.pool.run(&stage, &jobs);
        found.attempted += jobs.len();
        let failed_before = found.failures.len();
        for error in answers.iter().filter_map(|answer| answer.as_ref().err()) {
            found.fail(error);
        }
        if found.failures.len() > failed_before {
            continue;
        }
        let outcome = |at: usize| -> &Outcome { answers[at].as_ref().unwrap() };

        for (arc, slew, load, at, sequence) in &tables {
            for kind in arc.tables {
                match path::value_of(*kind, sequence, outcome(*at), &bench.conditions) {
                    Ok(value) => {
                        found.nominal.insert(place_words(cell, arc, *kind, *slew, *load, &sequence.side_state), value);
                    }
                    Err(error) => found.fail(format!("{}: {error:#}", jobs[*at].label)),
                }
            }
        }
        let intended = path::intended(&devices, k);
        let count = 1 + 2 * devices.len();
        for (arc, slew, load, first, sequence) in &steps {
            for kind in arc.tables {
                match path::collect_steps(*kind, sequence, &bench.conditions, &devices, &answers[*first..*first + count], &intended) {
                    Ok((nominal, steps)) => {
                        found.steps.insert((place_words(cell, arc, *kind, *slew, *load, ""), *kind), Runs { nominal, steps });
                    }
                    Err(error) => found.fail(format!("{}: {error:#}", jobs[*first].label)),
                }
            }
        }
        for (arc, state, first, sequence) in &samples {
            for kind in arc.tables {
                let values: Result<Vec<f64>> = (*first..*first + SAMPLES as usize).map(|at| path::value_of(*kind, sequence, outcome(at), &bench.conditions).with_context(|| jobs[at].label.clone())).collect();
                match values.and_then(|values| stats::mean_sigma(&values)) {
                    Ok((_, sigma)) => {
                        let name = format!("{} {} {kind} at the {} point, {}", short(cell), state.arc, state.place.words(), state_words(&state.state));
                        found.sigma.insert(name, sigma);
                    }
                    Err(error) => found.fail(error),
                }
            }
        }
        if found.failures.len() > failed_before {
            continue;
        }

        // Cost of each purpose on one worker
        let step_cost: Vec<Job> = steps.iter().flat_map(|(_, _, _, first, _)| jobs[first + 1..first + 1 + COST_STEPS_PER_CORNER].to_vec()).collect();
        let sample_cost: Vec<Job> = samples.iter().flat_map(|(_, _, first, _)| jobs[*first..first + COST_SAMPLES_PER_STATE].to_vec()).collect();
        for (purpose, cost_jobs) in [(Purpose::Nominal, &jobs[..table_jobs]), (Purpose::Steps, &step_cost[..]), (Purpose::Samples, &sample_cost[..])] {
            match cost(context, &format!("{stage} {}", purpose.words()), cost_jobs) {
                Ok(cpu_s) => {
                    found.cpu_s.insert((cell, purpose), cpu_s);
                }
                Err(error) => found.fail(error),
            }
        }
        println!("{cell}: {table_jobs} table jobs, {step_jobs} step jobs, {} samples", jobs.len() - table_jobs - step_jobs);
    }
    Ok(found)
}

/// CPU seconds a run of `jobs` on one worker with no cache, the deck already loaded. The run
/// folder sits at the same depth as the pool's, so that the Verbatim decks' `.include` finds
/// the extracted netlist.
fn cost(context: &Context, stage: &str, jobs: &[Job]) -> Result<f64> {
    let pool = Pool::new(1, context.config.build.join("runs-cost"), context.pool.executable.clone(), None, context.pool.key_context.clone());
    let loaded = pool.run(&format!("{stage} (load)"), &jobs[..1]);
    let before = pool.counts.cpu_s();
    let answers = pool.run(&format!("{stage} (cost)"), jobs);
    if let Some(error) = loaded.iter().chain(&answers).find_map(|answer| answer.as_ref().err()) {
        return Err(anyhow!("a cost run failed: {error}"));
    }
    if pool.counts.cpu_unknown() > 0 {
        return Err(anyhow!("{} runs came back without their CPU time", pool.counts.cpu_unknown()));
    }
    Ok((pool.counts.cpu_s() - before) / jobs.len() as f64)
}

/// A setting judged against the reference. Figures are None where a run failed.
struct Judged {
    transient: Transient,
    measured: Measured,
    /// Worst excess over the allowance (ps) and where, and the worst move (ps)
    nominal: Option<(f64, String, f64)>,
    /// Worst sigma move as a share of max(sigma, 5 ps), and where
    samples: Option<(f64, String)>,
    /// Noise widths of delay and transition (ps), worst sigma share and where
    steps: Option<(f64, f64, f64, String)>,
}

impl Judged {
    fn passes(&self, purpose: Purpose) -> bool {
        if !self.measured.failures.is_empty() {
            return false;
        }
        match purpose {
            Purpose::Nominal => self.nominal.as_ref().is_some_and(|(excess, _, _)| study::nominal_passes(*excess)),
            Purpose::Steps => self.steps.as_ref().is_some_and(|(_, _, share, _)| *share < NOISE_RULE_SHARE),
            Purpose::Samples => self.samples.as_ref().is_some_and(|(share, _)| study::sample_sigma_passes(*share)),
        }
    }

    /// CPU seconds of one run of each cell for a purpose; NaN where one was not measured.
    fn cpu_s(&self, purpose: Purpose) -> f64 {
        CELLS.iter().map(|cell| self.measured.cpu_s.get(&(*cell, purpose)).copied().unwrap_or(f64::NAN)).sum()
    }
}

fn judge(measured: Measured, reference: &Measured, transient: Transient, k: f64, ps: f64) -> Result<Judged> {
    let judged = Judged { transient, measured, nominal: None, samples: None, steps: None };
    if !judged.measured.failures.is_empty() {
        return Ok(judged);
    }
    let setting = &judged.measured;

    let (excess, at) = study::worst(&setting.nominal, &reference.nominal, |ours, theirs| study::nominal_excess_ps(ours, theirs, ps)).context("nominal tables")?;
    let (moved, _) = study::worst(&setting.nominal, &reference.nominal, |ours, theirs| Ok((ours - theirs).abs() * ps))?;
    let nominal = Some((excess, at, moved));

    let (share, at) = study::worst(&setting.sigma, &reference.sigma, |ours, theirs| study::sample_sigma_share(ours, theirs, SIGMA_FLOOR_PS / ps)).context("Monte Carlo sigma")?;
    let samples = Some((share, at));

    let pairs = |delay: bool| -> Result<Vec<(&Runs, &Runs)>> {
        setting.steps.iter().filter(|(key, _)| key.1.is_delay() == delay).map(|(key, runs)| Ok((runs, reference.steps.get(key).ok_or_else(|| anyhow!("the reference has no steps at {}", key.0))?))).collect()
    };
    let noise_delay = study::noise_width(&pairs(true)?)?;
    let noise_transition = study::noise_width(&pairs(false)?)?;
    let mut worst = (0.0f64, String::new());
    for (key, runs) in &setting.steps {
        let theirs = &reference.steps[key];
        let screen = 3.0 * if key.1.is_delay() { noise_delay } else { noise_transition };
        let share = study::sigma_share(runs, theirs, k, screen, SIGMA_FLOOR_PS / ps)?;
        if share > worst.0 || worst.1.is_empty() {
            worst = (share, key.0.clone());
        }
    }
    let steps = Some((noise_delay * ps, noise_transition * ps, worst.0, worst.1));
    Ok(Judged { nominal, samples, steps, ..judged })
}

/// A figure to `digits` decimals, or "-" for one not measured.
fn figure(value: f64, digits: usize) -> String {
    if value.is_nan() {
        "-".to_string()
    } else {
        format!("{value:.digits$}")
    }
}

fn verdict(judged: &Judged, purpose: Purpose) -> &'static str {
    if !judged.measured.failures.is_empty() {
        "fails (runs failed)"
    } else if judged.passes(purpose) {
        "passes"
    } else {
        "fails"
    }
}

fn commit(root: &Path) -> Result<String> {
    let head = Command::new("git").args(["rev-parse", "--short", "HEAD"]).current_dir(root).output()?;
    let status = Command::new("git").args(["status", "--porcelain", "--untracked-files=no"]).current_dir(root).output()?;
    let head = String::from_utf8(head.stdout)?.trim().to_string();
    Ok(if status.stdout.is_empty() { head } else { format!("{head} with uncommitted changes") })
}

fn main() {
    if let Err(error) = run() {
        eprintln!("step_study: {error:#}");
        std::process::exit(1);
    }
}

fn run() -> Result<()> {
    let started = Instant::now();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let jobs = std::env::var("UTSIG_STUDY_JOBS").ok().map(|text| text.parse::<usize>()).transpose()?.unwrap_or(DEFAULT_JOBS);
    let config = std::env::var("UTSIG_STUDY_CONFIG").unwrap_or_else(|_| "utsig.toml".to_string());
    let mut context = Context::open(&root.join(config), Some(jobs))?;
    context.pool.executable = Path::new(env!("CARGO_BIN_EXE_utsig")).to_path_buf();
    let k = context.config.sigma.as_ref().context("utsig.toml has no [sigma] table")?.k;
    let ps = context.header.units.time_s / 1e-12;
    let mismatch = MismatchKit::read(&context.kit, &format!("{}_mm", context.config.corner))?;

    // UTSIG_STUDY_STEPS=5:1e-4,2:1e-4 keeps only those settings
    let kept: Option<Vec<(f64, f64)>> = std::env::var("UTSIG_STUDY_STEPS").ok().map(|text| {
        text.split(',').filter_map(|pair| pair.split_once(':')).filter_map(|(step, reltol)| Some((step.parse().ok()?, reltol.parse().ok()?))).collect()
    });
    let settings: Vec<Transient> = SETTINGS.into_iter().filter(|transient| kept.as_ref().is_none_or(|kept| kept.contains(&(transient.max_step_ps, transient.reltol)))).collect();
    anyhow::ensure!(!settings.is_empty(), "UTSIG_STUDY_STEPS keeps no candidate setting");

    println!("reference: {}", setting_words(REFERENCE));
    let states = sample_states(&context, &mismatch)?;
    let reference = measure(&context, REFERENCE, &states, &mismatch)?;
    if let Some(first) = reference.failures.first() {
        return Err(anyhow!("{} runs of the reference failed; the first: {first}", reference.failures.len()));
    }
    let mut judged = Vec::new();
    for transient in settings {
        println!("setting: {}", setting_words(transient));
        let measured = measure(&context, transient, &states, &mismatch)?;
        judged.push(judge(measured, &reference, transient, k, ps)?);
    }
    let baseline = judged.iter().find(|row| row.transient == BASELINE);
    let ratio = |cpu_s: f64, cell: &str, purpose: Purpose| -> f64 { baseline.and_then(|row| row.measured.cpu_s.get(&(cell, purpose))).map_or(f64::NAN, |base| cpu_s / base) };
    let mut chosen = BTreeMap::new();
    for purpose in Purpose::ALL {
        let candidates: Vec<Candidate> = judged.iter().map(|row| Candidate { cpu_s: row.cpu_s(purpose), passed: row.passes(purpose) }).collect();
        chosen.insert(purpose, study::fastest(&candidates)?);
    }
    let both = study::fastest(&judged.iter().map(|row| Candidate { cpu_s: row.cpu_s(Purpose::Nominal) + row.cpu_s(Purpose::Samples), passed: row.passes(Purpose::Nominal) && row.passes(Purpose::Samples) }).collect::<Vec<_>>())?;
    let name = |transient: Transient| format!("{} ps at reltol {:e}", transient.max_step_ps, transient.reltol);
    let wall_min = started.elapsed().as_secs_f64() / 60.0;

    let mut text = String::new();
    text.push_str("# Step study\n\n");
    text.push_str(&format!(
        "We pick the largest time step and reltol of the arc runs separately for each purpose: nominal tables, sensitivity steps and Monte Carlo samples. Each candidate setting repeats the same runs as a reference at {}, and a setting passes a purpose's rule only if every one of its runs completes, because a failed run is never replaced. Of the settings that pass, the one with the least CPU time a run is chosen.\n\n",
        name(REFERENCE)
    ));
    text.push_str("| purpose | runs compared | rule |\n|---|---|---|\n");
    text.push_str("| nominal tables | the characteriser's own jobs (arc deck of the tt section, netlist through the reader) at the four corners of each arc's kit grid, in every side state | every delay and transition within max(0.5% of the reference, 0.25 ps) of the reference |\n");
    text.push_str(&format!(
        "| Monte Carlo | {SAMPLES} samples (seeds seed_base + 0 to {}) on the tt_mm deck at each gate point marked `ci`, in each side state that is the slowest of some table at the reference | every delay's and transition's sample sigma moves by under 1% of max(sigma, 5 ps) |\n",
        SAMPLES - 1
    ));
    text.push_str(&format!(
        "| sensitivity steps | the nominal and every transistor at nominal + {k} and - {k} sigma, at the four corners of each arc's grid, first side state | the sigma share stays under 1% |\n\n"
    ));
    text.push_str("The noise width is the root mean square, over every device and both steps, of how far a setting's D(step) - D0 lies from the reference's. The sigma share is how far the setting's sigma (with devices under three noise widths screened out) lies from the reference's unscreened sigma, as a share of max(sigma, 5 ps), the worst over late and early, every value and corner.\n\n");
    text.push_str(&format!(
        "The CPU time of a run is measured on one worker with no cache, after a first run that loads the deck: for nominal tables every table job above, for steps the first {COST_STEPS_PER_CORNER} step jobs at each corner, and for Monte Carlo the first {COST_SAMPLES_PER_STATE} samples of each gate point and state. A sample includes the new draw (`mc_source`) that precedes its transient. The figure used in the choice is the sum of one run of each cell.\n\n"
    ));

    text.push_str("## Cost\n\nCPU seconds a run, with the ratio to the 2 ps setting in parentheses.\n\n");
    text.push_str("| step ps | reltol | failed runs |");
    for cell in CELLS {
        for purpose in Purpose::ALL {
            text.push_str(&format!(" {}, {} |", short(cell), purpose.run_words()));
        }
    }
    text.push_str("\n|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n");
    let mut cost_row = |transient: Transient, measured: &Measured| {
        text.push_str(&format!("| {} | {:e} | {} of {} |", transient.max_step_ps, transient.reltol, measured.failures.len(), measured.attempted));
        for cell in CELLS {
            for purpose in Purpose::ALL {
                let cpu_s = measured.cpu_s.get(&(cell, purpose)).copied().unwrap_or(f64::NAN);
                text.push_str(&format!(" {} ({}) |", figure(cpu_s, 3), figure(ratio(cpu_s, cell, purpose), 2)));
            }
        }
        text.push('\n');
    };
    cost_row(REFERENCE, &reference);
    for row in &judged {
        cost_row(row.transient, &row.measured);
    }
    text.push('\n');

    text.push_str("## Nominal tables\n\nThe excess is the worst |value - reference| less its allowance, so a setting passes at or under zero.\n\n");
    text.push_str(&format!("| step ps | reltol | worst move ps | worst excess ps | where | verdict |\n|---:|---:|---:|---:|---|---|\n| {} | {:e} | reference | | | |\n", REFERENCE.max_step_ps, REFERENCE.reltol));
    for row in &judged {
        let (excess, at, moved) = row.nominal.clone().unwrap_or((f64::NAN, String::new(), f64::NAN));
        text.push_str(&format!("| {} | {:e} | {} | {} | {at} | {} |\n", row.transient.max_step_ps, row.transient.reltol, figure(moved, 4), figure(excess, 4), verdict(row, Purpose::Nominal)));
    }
    text.push_str(&format!("\nThe {} values compared at each setting are delay and transition of every measured edge.\n\n", reference.nominal.len()));

    text.push_str(&format!("## Monte Carlo\n\nThe share is |sigma - reference sigma| / max(reference sigma, 5 ps), the worst over every value, and passes under {}%.\n\n", 100.0 * SAMPLE_SIGMA_SHARE));
    text.push_str("| step ps | reltol | worst share % | where | verdict |\n|---:|---:|---:|---|---|\n");
    for row in &judged {
        let (share, at) = row.samples.clone().unwrap_or((f64::NAN, String::new()));
        text.push_str(&format!("| {} | {:e} | {} | {at} | {} |\n", row.transient.max_step_ps, row.transient.reltol, figure(100.0 * share, 3), verdict(row, Purpose::Samples)));
    }
    text.push_str("\nThe sample sigma of each value in ps, at each setting:\n\n| value |");
    text.push_str(&format!(" {} ps, {:e} |", REFERENCE.max_step_ps, REFERENCE.reltol));
    for row in &judged {
        text.push_str(&format!(" {} ps, {:e} |", row.transient.max_step_ps, row.transient.reltol));
    }
    text.push_str(&format!("\n|---|{}\n", "---:|".repeat(judged.len() + 1)));
    for (at, sigma) in &reference.sigma {
        text.push_str(&format!("| {at} | {} |", figure(sigma * ps, 3)));
        for row in &judged {
            text.push_str(&format!(" {} |", figure(row.measured.sigma.get(at).map_or(f64::NAN, |sigma| sigma * ps), 3)));
        }
        text.push('\n');
    }
    text.push('\n');

    text.push_str("## Sensitivity steps\n\n| step ps | reltol | noise width, delay ps | noise width, transition ps | sigma share, worst % | where | verdict |\n|---:|---:|---:|---:|---:|---|---|\n");
    for row in &judged {
        let (delay, transition, share, at) = row.steps.clone().unwrap_or((f64::NAN, f64::NAN, f64::NAN, String::new()));
        text.push_str(&format!(
            "| {} | {:e} | {} | {} | {} | {at} | {} |\n",
            row.transient.max_step_ps,
            row.transient.reltol,
            figure(delay, 4),
            figure(transition, 4),
            figure(100.0 * share, 3),
            verdict(row, Purpose::Steps)
        ));
    }
    text.push('\n');

    let failed: Vec<&Judged> = judged.iter().filter(|row| !row.measured.failures.is_empty()).collect();
    if !failed.is_empty() {
        text.push_str("## Failed runs\n\n");
        for row in failed {
            text.push_str(&format!(
                "At {}, {} of {} runs failed. The first: {}\n\n",
                name(row.transient),
                row.measured.failures.len(),
                row.measured.attempted,
                row.measured.failures[0]
            ));
        }
    }

    text.push_str("## Choice\n\n| purpose | chosen | CPU s a run, both cells | ratio to 2 ps | deciding figure |\n|---|---|---:|---:|---|\n");
    for purpose in Purpose::ALL {
        match chosen[&purpose] {
            Some(at) => {
                let row = &judged[at];
                let cpu_s = row.cpu_s(purpose);
                let base = baseline.map_or(f64::NAN, |base| base.cpu_s(purpose));
                let deciding = match purpose {
                    Purpose::Nominal => row.nominal.as_ref().map(|(excess, at, _)| format!("worst excess {excess:.4} ps ({at})")),
                    Purpose::Samples => row.samples.as_ref().map(|(share, at)| format!("worst sigma share {:.3}% ({at})", 100.0 * share)),
                    Purpose::Steps => row.steps.as_ref().map(|(_, _, share, at)| format!("worst sigma share {:.3}% ({at})", 100.0 * share)),
                };
                text.push_str(&format!("| {} | {} | {cpu_s:.3} | {} | {} |\n", purpose.words(), name(row.transient), figure(cpu_s / base, 2), deciding.unwrap_or_default()));
            }
            None => text.push_str(&format!("| {} | none passes | | | |\n", purpose.words())),
        }
    }
    text.push('\n');
    for purpose in Purpose::ALL {
        let Some(at) = chosen[&purpose] else { continue };
        let limit = judged[at].cpu_s(purpose);
        let faster: Vec<String> = judged.iter().filter(|row| !row.passes(purpose) && (row.cpu_s(purpose) < limit || row.cpu_s(purpose).is_nan())).map(|row| name(row.transient)).collect();
        if !faster.is_empty() {
            text.push_str(&format!("For {}, the settings that fail and are faster or were not costed are {}.\n", purpose.words(), faster.join(", ")));
        }
    }
    let same = chosen[&Purpose::Nominal] == chosen[&Purpose::Samples];
    text.push_str(&match (same, both) {
        (true, Some(at)) => format!("\nNominal tables and Monte Carlo take the same setting, {}.\n\n", name(judged[at].transient)),
        (false, Some(at)) => format!("\nNominal tables and Monte Carlo take different settings, since one rule passes where the other misses. One setting for both would be {}, the fastest that passes both rules.\n\n", name(judged[at].transient)),
        (_, None) => "\nNo setting passes both the nominal and the Monte Carlo rule.\n\n".to_string(),
    });
    let left_out: Vec<String> = SETTINGS.iter().filter(|transient| !judged.iter().any(|row| row.transient == **transient)).map(|transient| name(*transient)).collect();
    if !left_out.is_empty() {
        text.push_str(&format!("This run left out the candidates {}.\n\n", left_out.join(", ")));
    }
    let switch = std::env::var("UTSIG_STUDY_STEPS").map(|steps| format!("UTSIG_STUDY_STEPS={steps} ")).unwrap_or_default();
    text.push_str(&format!(
        "Run: `{switch}cargo bench --bench step_study` at commit {} on {} workers, {}, {wall_min:.0} minutes wall time.\n",
        commit(root)?,
        context.pool.slots.len(),
        String::from_utf8(Command::new("date").arg("-u").arg("+%Y-%m-%d").output()?.stdout)?.trim()
    ));
    let out = root.join("reports/step-study.md");
    std::fs::write(&out, &text).with_context(|| format!("cannot write {}", out.display()))?;
    print!("{text}");
    Ok(())
}
