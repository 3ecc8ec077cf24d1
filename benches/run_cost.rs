//! CPU of one clkbuf_4 A->X run by deck and job kind, split into the parts of the run.

use anyhow::{bail, ensure, Context as _, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use utsig::cell::characterise::{self, Road, Setting};
use utsig::cell::kinds::describe;
use utsig::cell::netlist;
use utsig::cell::stimulus::{self, Conditions, Sequence};
use utsig::config::Transient;
use utsig::kit::mismatch::MismatchKit;
use utsig::liberty::Edge;
use utsig::mc::sample;
use utsig::run::Context;
use utsig::sigma::path::{self, Bench};
use utsig::spice::job::Job;
use utsig::spice::pool::Pool;

const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";
/// (name, slew ns, load pF)
const POINTS: [(&str, f64, f64); 2] = [("gate point", 0.08780345, 0.01056963), ("grid corner", 0.01, 0.0005)];
/// Largest time step (ps) and the runs of each variant and mode at it, more where a run takes
/// few CPU ticks
const STEPS: [(f64, usize); 2] = [(2.0, 20), (20.0, 120)];
/// A shortened run stops this long after the last crossing it measures.
const CUT_MARGIN_S: f64 = 50e-12;
const REPORT: &str = "reports/run-cost.md";

/// How a job is run: to the stimulus's stop, stopped after the fall, before the fall's ramp or
/// after the rise, or with an operating point in place of the transient.
#[derive(Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Debug)]
enum Mode {
    Whole,
    Cut,
    BeforeFall,
    Rise,
    Setup,
}

const MODES: [Mode; 5] = [Mode::Whole, Mode::Cut, Mode::BeforeFall, Mode::Rise, Mode::Setup];

/// One kind of job on its own deck and worker. Its jobs are taken in turn.
struct Variant {
    name: &'static str,
    deck: &'static str,
    pool: Pool,
    jobs: Vec<Job>,
    /// The parts of a run (see `bounds`), from the first run
    bounds: [f64; 4],
    stop_s: f64,
    next_id: u64,
    /// CPU of the worker's first job, which loads the deck, and of the read job before it
    load_cpu_s: f64,
    loads: u64,
}

#[derive(Default)]
struct Tally {
    cpu_s: Vec<f64>,
    points: Vec<u64>,
    ids: Vec<u64>,
    /// Accepted points before the first edge, on each edge, between the edges and in the tail
    phases: [u64; 5],
    /// Largest shift of a crossing against the whole run of the same job, in seconds
    shift_s: f64,
}

struct Row {
    variant: &'static str,
    deck: &'static str,
    alters: usize,
    stop_s: f64,
    bounds: [f64; 4],
    load_cpu_s: f64,
    loads: u64,
    tallies: BTreeMap<Mode, Tally>,
    rejected: BTreeMap<Mode, Vec<u64>>,
}

struct Case {
    step_ps: f64,
    repeats: usize,
    point: &'static str,
    slew: f64,
    load: f64,
    rows: Vec<Row>,
}

fn main() {
    if let Err(error) = bench() {
        eprintln!("run_cost: {error:#}");
        std::process::exit(1);
    }
}

fn bench() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    // UTSIG_COST_STEPS=2:20,20:120 sets the steps and their runs
    let steps: Vec<(f64, usize)> = match std::env::var("UTSIG_COST_STEPS") {
        Ok(text) => text
            .split(',')
            .map(|pair| -> Result<(f64, usize)> {
                let (step, runs) = pair.split_once(':').context("UTSIG_COST_STEPS takes step:runs pairs such as 2:20")?;
                Ok((step.trim().parse()?, runs.trim().parse()?))
            })
            .collect::<Result<_>>()?,
        Err(_) => STEPS.to_vec(),
    };
    ensure!(steps.iter().all(|(step, runs)| *step > 0.0 && *runs > 0), "every step and its runs must be positive");
    let commit = git(root, &["rev-parse", "--short", "HEAD"])?;
    let tree = if git(root, &["status", "--porcelain", "--untracked-files=no"])?.is_empty() { "clean" } else { "with changes" };
    let started = date()?;
    let cores = allowed_cores()?;
    println!("run_cost: commit {commit} ({tree} tree), cores {cores}");

    let mut context = Context::open(&root.join("utsig.toml"), Some(1))?;
    context.pool.executable = PathBuf::from(env!("CARGO_BIN_EXE_utsig"));
    context.ensure_extracted(&[CELL.to_string()])?;
    let reltol = context.config.transient.sensitivity.reltol;
    let table = utsig::device::table::read(&context.device_table_path())?;
    let mismatch = MismatchKit::read(&context.kit, &format!("{}_mm", context.config.corner))?;
    let k = context.config.sigma.as_ref().context("utsig.toml has no [sigma] table")?.k;

    let mut cases = Vec::new();
    for (step_ps, repeats) in &steps {
        for (point, slew, load) in POINTS {
            let transient = Transient { max_step_ps: *step_ps, reltol };
            println!("{step_ps} ps, {point} (slew {slew} ns, load {load} pF)");
            let rows = one_case(&context, transient, slew, load, &mismatch, &table.lut, k, *repeats).with_context(|| format!("{step_ps} ps at the {point}"))?;
            cases.push(Case { step_ps: *step_ps, repeats: *repeats, point, slew, load, rows });
        }
    }

    let run = [
        ("commit", format!("{commit} ({tree} tree)")),
        ("command", "`taskset -c 6,7 cargo bench --bench run_cost`".to_string()),
        ("started", started),
        ("ended", date()?),
        ("cores", cores),
        ("transient", format!("reltol {reltol}, largest step {} ps", steps.iter().map(|(step, _)| step.to_string()).collect::<Vec<_>>().join(" and "))),
    ];
    let text = report(&run, &cases)?;
    let out = root.join(REPORT);
    std::fs::write(&out, &text).with_context(|| format!("cannot write {}", out.display()))?;
    print!("{text}");
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn one_case(context: &Context, transient: Transient, slew: f64, load: f64, mismatch: &MismatchKit, lut: &utsig::device::lut::Lut, k: f64, repeats: usize) -> Result<Vec<Row>> {
    let kind = describe(CELL)?;
    let arc = &kind.arcs[0];
    let netlist = netlist::read(&context.extracted(CELL), CELL)?;
    let conditions = characterise::conditions(&context.header, context.vdd, transient);
    let sequence = stimulus::arc_sequences(&kind, arc, slew, load, &conditions)?.remove(0);
    let (liberty, lef, models) = (context.kit.liberty(context.stem), context.kit.lef(), context.kit.combined_lib());
    let sampled_section = format!("{}_mm", context.config.corner);
    let folder = context.config.build.join("run-cost").join(format!("{}ps-{slew}-{load}", transient.max_step_ps));
    let label = |what: &str| format!("{CELL} A->X at slew {slew} ns, load {load} pF, {what}");

    // Decks, each on a worker of its own
    let pool_for = |name: &str| Pool::new(1, folder.join(name), context.pool.executable.clone(), None, context.pool.key_context.clone());
    let deck_on = |pool: &Pool, section: &str, road: Road| -> Result<Vec<String>> {
        let setting = Setting { pool, section, transient, ..context.setting(CELL, &liberty, &lef, &models) };
        characterise::arc_deck(&setting, &kind, &netlist, road)
    };
    let sensitivity_pool = pool_for("sensitivity");
    let sensitivity_deck = {
        let setting = Setting { pool: &sensitivity_pool, transient, ..context.setting(CELL, &liberty, &lef, &models) };
        path::sensitivity_deck(&setting, &kind, &netlist)?
    };
    let devices = path::devices(&sensitivity_pool, "run_cost read", &sensitivity_deck, &netlist, mismatch, lut, context.vdd)?;
    let point_jobs = path::point_jobs(&Bench { deck: &sensitivity_deck, kind: &kind, netlist: &netlist, conditions: &conditions }, &sequence, load, &devices, k, 0, &label);
    let plain = |deck: &[String], what: &str| stimulus::job(0, label(what), deck, &kind, &sequence, load, &conditions);

    let mut variants = Vec::new();
    let steps_pool = pool_for("steps");
    variants.push(variant("sensitivity nominal", "sensitivity", sensitivity_pool, vec![point_jobs[0].clone()]));
    variants.push(variant("sensitivity steps", "sensitivity", steps_pool, point_jobs[1..].to_vec()));
    variants.push(variant("sensitivity, no alters", "sensitivity", pool_for("no-alters"), vec![plain(&sensitivity_deck, "no delvto alters")]));
    let pool = pool_for("characteriser");
    let deck = deck_on(&pool, &context.config.corner, Road::Reader)?;
    variants.push(variant("characteriser nominal", "reader tt", pool, vec![plain(&deck, "characteriser nominal")]));
    let pool = pool_for("verbatim");
    let deck = deck_on(&pool, &context.config.corner, Road::Verbatim)?;
    variants.push(variant("verbatim tt", "verbatim tt", pool, vec![plain(&deck, "verbatim tt")]));
    let sampled_pool = pool_for("mc");
    let sampled_deck = deck_on(&sampled_pool, &sampled_section, Road::Verbatim)?;
    let draws = sample::draw_reads(&netlist, mismatch)?;
    let (_, mut sampled_jobs) = sample::jobs(&kind, arc, &draws, &sampled_deck, &conditions, context.config.seed_base, repeats as u64 + 1, slew, load)?;
    let mc_nominal = sampled_jobs.remove(0);
    variants.push(variant("Monte Carlo sample", "verbatim tt_mm", sampled_pool, sampled_jobs));
    variants.push(variant("Monte Carlo nominal", "verbatim tt_mm", pool_for("mc-nominal"), vec![mc_nominal]));

    // Decks side by side for the diff
    let decks = folder.join("decks");
    std::fs::create_dir_all(decks.join("plain"))?;
    for (name, deck) in [("sensitivity", &sensitivity_deck), ("reader-tt", &variants[3].jobs[0].deck), ("verbatim-tt", &variants[4].jobs[0].deck), ("verbatim-tt_mm", &variants[5].jobs[0].deck)] {
        std::fs::write(decks.join(format!("{name}.sp")), deck.join("\n") + "\n")?;
    }

    // A first run loads each deck and gives the cut
    for variant in &mut variants {
        // The last job, so the repeats start on the first
        let job = variant.take(variant.jobs.len() - 1, Mode::Whole, &conditions);
        write_plain_deck(&decks.join("plain").join(format!("{}.sp", variant.name.replace(", ", "-").replace(' ', "-"))), &job)?;
        let outcome = variant.pool.run("run_cost load", &[job]).remove(0).map_err(|error| anyhow::anyhow!(error)).with_context(|| format!("the first run of {}", variant.name))?;
        variant.bounds = bounds(&outcome.crossings_s, &sequence, &conditions)?;
        ensure!(variant.bounds[3] < sequence.stop_s, "{}: the fall ends at {:e} s, which leaves no tail before {:e} s", variant.name, variant.bounds[3], sequence.stop_s);
        variant.load_cpu_s = variant.pool.counts.cpu_s();
        variant.loads = variant.pool.counts.model_loads();
    }

    // Interleaved, so that drift falls on every variant alike
    let mut tallies: Vec<BTreeMap<Mode, Tally>> = variants.iter().map(|_| MODES.iter().map(|mode| (*mode, Tally::default())).collect()).collect();
    for repeat in 0..repeats {
        for (variant, tally) in variants.iter_mut().zip(&mut tallies) {
            let mut whole: Option<Vec<f64>> = None;
            for mode in MODES {
                let job = variant.take(repeat, mode, &conditions);
                let id = job.id;
                let before = variant.pool.counts.cpu_s();
                let outcome = variant.pool.run("run_cost", &[job]).remove(0).map_err(|error| anyhow::anyhow!(error)).with_context(|| format!("{} {mode:?}", variant.name))?;
                ensure!(variant.pool.counts.cpu_unknown() == 0, "{}: a run came back without its CPU time", variant.name);
                let found = tally.get_mut(&mode).unwrap();
                found.cpu_s.push(variant.pool.counts.cpu_s() - before);
                found.points.push(outcome.points);
                found.ids.push(id);
                match mode {
                    Mode::Whole => {
                        let bounds = bounds(&outcome.crossings_s, &sequence, &conditions)?;
                        for t in &outcome.vectors[0] {
                            found.phases[bounds.iter().filter(|bound| *t > **bound).count()] += 1;
                        }
                        whole = Some(outcome.crossings_s);
                    }
                    Mode::Cut | Mode::BeforeFall | Mode::Rise => {
                        let reference = whole.as_ref().context("a shortened run before its whole run")?;
                        for (cut, full) in outcome.crossings_s.iter().zip(reference) {
                            found.shift_s = found.shift_s.max((cut - full).abs());
                        }
                    }
                    Mode::Setup => {}
                }
            }
        }
        println!("  repeat {} of {repeats}", repeat + 1);
    }

    let mut rows = Vec::new();
    for (variant, tally) in variants.into_iter().zip(tallies) {
        let rejected = rejected_steps(&variant.pool.runs_dir.join("w00").join("ngspice.log"))?;
        let mut by_mode = BTreeMap::new();
        for (mode, found) in &tally {
            let counts = found.ids.iter().map(|id| rejected.get(id).copied().with_context(|| format!("{}: no step line for job {id} in its log", variant.name))).collect::<Result<Vec<u64>>>()?;
            by_mode.insert(*mode, counts);
        }
        let alters = variant.jobs[0].setup.iter().filter(|line| line.contains("[delvto]")).count();
        rows.push(Row { variant: variant.name, deck: variant.deck, alters, stop_s: sequence.stop_s, bounds: variant.bounds, load_cpu_s: variant.load_cpu_s, loads: variant.loads, tallies: tally, rejected: by_mode });
    }
    Ok(rows)
}

fn variant(name: &'static str, deck: &'static str, pool: Pool, jobs: Vec<Job>) -> Variant {
    let stop_s = jobs[0].analysis.split_whitespace().nth(2).and_then(|word| word.parse().ok()).unwrap_or(f64::NAN);
    Variant { name, deck, pool, jobs, bounds: [f64::NAN; 4], stop_s, next_id: 1, load_cpu_s: f64::NAN, loads: 0 }
}

impl Variant {
    /// The job of this repeat as a mode runs it, with an id of its own in the worker's log.
    fn take(&mut self, repeat: usize, mode: Mode, conditions: &Conditions) -> Job {
        let mut job = self.jobs[repeat % self.jobs.len()].clone();
        job.id = self.next_id;
        self.next_id += 1;
        job.label = format!("{} ({mode:?})", job.label);
        // ngspice bounds the step by a fiftieth of a run, so a shortened run is given the whole
        // run's largest step to keep its time points.
        let step = conditions.transient.max_step_ps * 1e-12;
        let largest = step.min(self.stop_s / 50.0);
        let stop = |at: f64| format!("tran {step:e} {at:.6e} 0 {largest:e}");
        match mode {
            Mode::Whole => job.vectors = vec!["time".to_string()],
            Mode::Cut => job.analysis = stop(self.bounds[3]),
            // The fall's crossings are not reached
            Mode::BeforeFall => {
                job.analysis = stop(self.bounds[2]);
                job.crossings.truncate(3);
            }
            Mode::Rise => {
                job.analysis = stop(self.bounds[1]);
                job.crossings.truncate(3);
            }
            Mode::Setup => {
                job.analysis = "op".to_string();
                job.crossings.clear();
            }
        }
        job
    }
}

/// The job as a deck for the ngspice program: the same commands in a control block, timed by
/// `rusage`. The run folder needs the workers' .spiceinit.
fn write_plain_deck(path: &Path, job: &Job) -> Result<()> {
    let mut lines: Vec<String> = job.deck.iter().filter(|line| !line.trim().eq_ignore_ascii_case(".end")).cloned().collect();
    lines.push(".control".to_string());
    if let Some(seed) = job.seed {
        lines.extend([format!("setseed {seed}"), "mc_source".to_string()]);
    }
    if job.mismatch_off {
        lines.extend(["alterparam mc_mm_switch=0".to_string(), "reset".to_string()]);
    }
    lines.extend(job.setup.iter().cloned());
    lines.extend([job.analysis.clone(), "rusage".to_string(), ".endc".to_string(), ".end".to_string()]);
    std::fs::write(path, lines.join("\n") + "\n").with_context(|| format!("cannot write {}", path.display()))
}

/// The parts of a run: the start of the rise's ramp, the end of the rise (its output's last
/// crossing plus the cut margin), the start of the fall's ramp and the end of the fall.
fn bounds(crossings_s: &[f64], sequence: &Sequence, conditions: &Conditions) -> Result<[f64; 4]> {
    ensure!(sequence.measured.len() == 2 && crossings_s.len() == 6, "a run of {} measured edges", sequence.measured.len());
    let begin = |at: usize| {
        let edge = &sequence.edges[sequence.measured[at].cause];
        edge.time_s - conditions.ramp_s(edge.slew_ns, if edge.high { Edge::Rise } else { Edge::Fall })
    };
    let end = |at: usize| crossings_s[3 * at..3 * at + 3].iter().copied().fold(f64::MIN, f64::max) + CUT_MARGIN_S;
    let found = [begin(0), end(0), begin(1), end(1)];
    ensure!(found.windows(2).all(|pair| pair[0] < pair[1]), "the parts of the run overlap: {found:?}");
    Ok(found)
}

/// Rejected steps of each job from the worker's log line "job N: P points, S steps, R rejected".
fn rejected_steps(log: &Path) -> Result<BTreeMap<u64, u64>> {
    let text = std::fs::read_to_string(log).with_context(|| format!("cannot read {}", log.display()))?;
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let Some(rest) = line.strip_prefix("utsig job ") else { continue };
        let Some((id, rest)) = rest.split_once(": ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        if words.len() >= 6 && words[5].starts_with("rejected") {
            found.insert(id.parse()?, words[4].parse()?);
        }
    }
    Ok(found)
}

fn mean<T: Copy + Into<f64>>(values: &[T]) -> f64 {
    values.iter().map(|value| (*value).into()).sum::<f64>() / values.len().max(1) as f64
}

fn mean_u64(values: &[u64]) -> f64 {
    values.iter().sum::<u64>() as f64 / values.len().max(1) as f64
}

fn report(run: &[(&str, String)], cases: &[Case]) -> Result<String> {
    let mut lines = vec![
        "# Cost of one arc run".to_string(),
        String::new(),
        "The bench in `benches/run_cost.rs` prices one clkbuf_4 A->X run (rise then fall of A, as `stimulus::arc_sequences` gives it) by the deck and the job that carry it. Every variant runs on a worker of its own, with no cache, after a first run that loads its deck. The variants are taken in turn, one run each, so that drift on the machine falls on all of them alike.".to_string(),
        String::new(),
        "| variant | deck | job |".to_string(),
        "|---|---|---|".to_string(),
        "| sensitivity nominal | tt, netlist as read, sensitivity title | `path::point_jobs` nominal: every delvto set by `alter` |".to_string(),
        "| sensitivity steps | same | `path::point_jobs` steps in turn: every delvto set, one stepped |".to_string(),
        "| sensitivity, no alters | same | `stimulus::job` alone |".to_string(),
        "| characteriser nominal | tt, netlist as read | `stimulus::job` alone |".to_string(),
        "| verbatim tt | tt, netlist by `.include` | `stimulus::job` alone |".to_string(),
        "| Monte Carlo sample | tt_mm, netlist by `.include` | `setseed`, `mc_source`, draws read, then `stimulus::job` |".to_string(),
        "| Monte Carlo nominal | same | mismatch switch off and `reset`, then `stimulus::job` |".to_string(),
        String::new(),
        "Every job is run in five modes. The whole run stops where the stimulus stops it. Three shortened runs stop 50 ps after the rise's last crossing, at the start of the fall's ramp, and 50 ps after the fall's last crossing. The setup run does the job's commands and an operating point in place of the transient. The shortened runs are given the whole run's largest step, because ngspice would otherwise take a fiftieth of the shorter run. The differences between the modes split the CPU of a run into its parts, and the tail is what a run spends after its last measured crossing, with the output settled. A shortened run should give the whole run's crossings, and the largest shift seen is listed.".to_string(),
        String::new(),
        "CPU is what the worker counted on the job, in ticks of 10 ms, so the figures are means over the repeats. Rejected steps come from the worker's log. The first run CPU is everything a worker did before the repeats, with its deck load, and on the sensitivity nominal's worker it also holds the job that reads every nominal delvto.".to_string(),
        String::new(),
        "```".to_string(),
        "taskset -c 6,7 cargo bench --bench run_cost   # UTSIG_COST_STEPS=2:20,20:120 (step ps:runs)".to_string(),
        "```".to_string(),
        String::new(),
        "## Run".to_string(),
        String::new(),
        "| | |".to_string(),
        "|---|---|".to_string(),
    ];
    lines.extend(run.iter().map(|(name, value)| format!("| {name} | {value} |")));

    for case in cases {
        let sample = case.rows.iter().find(|row| row.variant == "Monte Carlo sample").context("no Monte Carlo sample row")?;
        let sample_cpu = mean(&sample.tallies[&Mode::Whole].cpu_s);
        ensure!(sample_cpu > 0.0, "the Monte Carlo sample took no CPU");
        let first = &case.rows[0];
        lines.extend([
            String::new(),
            format!("## {} ps, {} (slew {} ns, load {} pF)", case.step_ps, case.point, case.slew, case.load),
            String::new(),
            format!(
                "Means over {} runs of each variant and mode. The stimulus stops at {:.3} ns. On the sensitivity nominal, the rise's ramp starts at {:.3} ns and the rise ends at {:.3} ns, and the fall's ramp starts at {:.3} ns and the fall ends at {:.3} ns.",
                case.repeats,
                first.stop_s * 1e9,
                first.bounds[0] * 1e9,
                first.bounds[1] * 1e9,
                first.bounds[2] * 1e9,
                first.bounds[3] * 1e9
            ),
            String::new(),
            "| variant | deck | delvto alters | CPU s a run | over Monte Carlo sample | points | rejected | setup CPU s | first run CPU s | deck loads |".to_string(),
            "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|".to_string(),
        ]);
        for row in &case.rows {
            let whole = &row.tallies[&Mode::Whole];
            let whole_cpu = mean(&whole.cpu_s);
            lines.push(format!(
                "| {} | {} | {} | {:.3} | {:.2} | {:.0} | {:.1} | {:.3} | {:.2} | {} |",
                row.variant,
                row.deck,
                row.alters,
                whole_cpu,
                whole_cpu / sample_cpu,
                mean_u64(&whole.points),
                mean_u64(&row.rejected[&Mode::Whole]),
                mean(&row.tallies[&Mode::Setup].cpu_s),
                row.load_cpu_s,
                row.loads
            ));
        }

        lines.extend([
            String::new(),
            "CPU of a run by part, as a share of the whole run:".to_string(),
            String::new(),
            "| variant | setup and operating point | to the end of the rise | between the edges | fall | tail | between and tail |".to_string(),
            "|---|---:|---:|---:|---:|---:|---:|".to_string(),
        ]);
        for row in &case.rows {
            let cpu = |mode: Mode| mean(&row.tallies[&mode].cpu_s);
            let whole = cpu(Mode::Whole);
            let parts = [
                cpu(Mode::Setup),
                cpu(Mode::Rise) - cpu(Mode::Setup),
                cpu(Mode::BeforeFall) - cpu(Mode::Rise),
                cpu(Mode::Cut) - cpu(Mode::BeforeFall),
                whole - cpu(Mode::Cut),
            ];
            let shares: Vec<String> = parts.iter().map(|part| format!("{:.0}%", 100.0 * part / whole)).collect();
            lines.push(format!("| {} | {} | {:.0}% |", row.variant, shares.join(" | "), 100.0 * (parts[2] + parts[4]) / whole));
        }

        lines.extend([
            String::new(),
            "Accepted points by part of the whole run, rejected steps of the run cut after the fall, and the largest shift of a crossing in each shortened run against the whole run:".to_string(),
            String::new(),
            "| variant | before the rise | rise | between | fall | tail | tail share of points | rejected, cut run | shift fs, cut after the fall | before the fall | after the rise |".to_string(),
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|".to_string(),
        ]);
        for row in &case.rows {
            let whole = &row.tallies[&Mode::Whole];
            let runs = whole.cpu_s.len().max(1) as f64;
            let parts: Vec<String> = whole.phases.iter().map(|count| format!("{:.0}", *count as f64 / runs)).collect();
            let total: u64 = whole.phases.iter().sum();
            let shifts: Vec<String> = [Mode::Cut, Mode::BeforeFall, Mode::Rise].iter().map(|mode| format!("{:.3}", row.tallies[mode].shift_s * 1e15)).collect();
            lines.push(format!(
                "| {} | {} | {:.0}% | {:.1} | {} |",
                row.variant,
                parts.join(" | "),
                100.0 * whole.phases[4] as f64 / total.max(1) as f64,
                mean_u64(&row.rejected[&Mode::Cut]),
                shifts.join(" | ")
            ));
        }
    }
    if cases.is_empty() {
        bail!("no case was run");
    }
    Ok(lines.join("\n") + "\n")
}

/// The cores this process may run on, as the kernel lists them.
fn allowed_cores() -> Result<String> {
    let status = std::fs::read_to_string("/proc/self/status")?;
    status
        .lines()
        .find_map(|line| line.strip_prefix("Cpus_allowed_list:"))
        .map(|list| list.trim().to_string())
        .context("/proc/self/status has no Cpus_allowed_list")
}

fn text_of(command: &mut Command) -> Result<String> {
    let output = command.output().with_context(|| format!("cannot run {:?}", command.get_program()))?;
    ensure!(output.status.success(), "{:?} failed ({})", command.get_program(), output.status);
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

fn git(root: &Path, arguments: &[&str]) -> Result<String> {
    text_of(Command::new("git").args(arguments).current_dir(root))
}

fn date() -> Result<String> {
    text_of(Command::new("date").args(["-u", "+%Y-%m-%d %H:%M UTC"]))
}
