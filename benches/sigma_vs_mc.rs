//! The sensitivity path of one point against a 200-sample Monte Carlo of the same point.

// The tests of these checks run in the sigma_vs_mc_checks and mc_pool_checks targets.
#[path = "sigma_vs_mc/checks.rs"]
#[allow(dead_code)]
mod checks;
#[path = "mc_pool/checks.rs"]
#[allow(dead_code)]
mod pool_checks;

use anyhow::{anyhow, bail, ensure, Context as _, Result};
use checks::{fixed, Cost, JobCount};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;
use utsig::cell::characterise::Setting;
use utsig::cell::stimulus::{self, Conditions, Sequence};
use utsig::config::SigmaConfig;
use utsig::device::lut::Lut;
use utsig::kit::mismatch::MismatchKit;
use utsig::liberty::{Edge, TableKind};
use utsig::mc::sample::{self, Point, Sample, Samples};
use utsig::run::Context;
use utsig::sigma::path::{self, Bench};
use utsig::sigma::rss::{self, Spread};
use utsig::spice::job::{Job, Outcome};
use utsig::spice::pool::{Counts, Pool};

const CELLS: [&str; 2] = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"];
const SAMPLES: u64 = 200;
const JOBS: usize = 2;
const DEFAULT_CORES: &str = "6,7";
const REPORT: &str = "reports/bench-sigma-vs-mc.md";

/// Where the bench's workers run: pinned to a core list, or wherever the kernel puts them.
struct Placement {
    cores: Option<Vec<usize>>,
    words: String,
}

/// Counters read at the start of a path.
struct Meter {
    started: Instant,
    own_s: f64,
    children_s: f64,
    cores: Option<(f64, f64)>,
}

/// What a path's run took beside its pool's counts.
struct Spent {
    wall_s: f64,
    process_cpu_s: f64,
    /// CPU time of other processes on the pinned cores meanwhile, and time stolen by the host
    others_s: Option<f64>,
    steal_s: Option<f64>,
}

struct EdgeResult {
    edge: Edge,
    nominal: f64,
    spread: Spread,
    monte_carlo_nominal: f64,
    monte_carlo: checks::MonteCarloSigma,
}

/// A job on which its worker loaded the deck
struct Load {
    path: &'static str,
    worker: usize,
    job: String,
    cpu_s: f64,
}

/// One job's answer and what its worker's pool counted over it
struct Ran {
    answer: Result<Outcome, String>,
    count: JobCount,
    worker: usize,
}

struct CellResult {
    cell: String,
    arc: String,
    slew: f64,
    load: f64,
    transistors: usize,
    loads: Vec<Load>,
    sensitivity: Cost,
    sensitivity_spent: Spent,
    monte_carlo: Cost,
    monte_carlo_spent: Spent,
    edges: Vec<EdgeResult>,
}

fn main() {
    if let Err(error) = bench() {
        eprintln!("sigma_vs_mc: {error:#}");
        std::process::exit(1);
    }
}

fn bench() -> Result<()> {
    let (list, arguments) = options()?;
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let machine_cores = text_of(Command::new("nproc").arg("--all"))?;
    let commit = git(root, &["rev-parse", "--short", "HEAD"])?;
    let tree = if git(root, &["status", "--porcelain", "--untracked-files=no"])?.is_empty() { "clean" } else { "with changes" };
    let started = date()?;

    // Workers inherit the bench's affinity, so the bench pins itself before any pool starts.
    let placement = place(&list)?;
    println!("sigma_vs_mc: commit {commit} ({tree} tree), {}", placement.words);

    // The workers must be utsig itself, not this bench.
    let mut context = Context::open(&root.join("utsig.toml"), Some(JOBS))?;
    context.pool.executable = PathBuf::from(env!("CARGO_BIN_EXE_utsig"));
    let sigma = context.config.sigma.clone().context("utsig.toml has no [sigma] table, which the sensitivity path needs")?;
    context.ensure_extracted(&CELLS.map(String::from))?;

    // Device table, from the cache where it can
    let table = context.device_stage(false).context("the device layer")?;
    context.pool.slots = Pool::slots(JOBS);
    let section = format!("{}_mm", context.config.corner);
    context.kit.check_mismatch_section(&context.config.corner)?;
    let mismatch = MismatchKit::read(&context.kit, &section)?;

    let mut results = Vec::new();
    for cell in CELLS {
        let found = one_cell(&context, cell, &table.lut, &mismatch, &sigma, &placement).with_context(|| cell.to_string())?;
        print_cell(&found)?;
        results.push(found);
    }

    let command = std::iter::once("cargo bench --bench sigma_vs_mc".to_string()).chain((!arguments.is_empty()).then(|| format!("-- {}", arguments.join(" ")))).collect::<Vec<_>>().join(" ");
    let run = [
        ("commit", format!("{commit} ({tree} tree)")),
        ("command", format!("`{command}`")),
        ("started", started),
        ("ended", date()?),
        ("machine", format!("{machine_cores} cores")),
        ("workers", format!("{JOBS} per path, {}", placement.words)),
        ("transient", format!("sensitivity: largest step {} ps, reltol {}; Monte Carlo: {} ps, {}", context.config.transient.sensitivity.max_step_ps, context.config.transient.sensitivity.reltol, context.config.transient.monte_carlo.max_step_ps, context.config.transient.monte_carlo.reltol)),
        ("sensitivity", format!("k = {}, screen of three noise widths of {} ps", sigma.k, sigma.noise_ps)),
        ("Monte Carlo", format!("{SAMPLES} samples, seeds {} to {}", context.config.seed_base, context.config.seed_base + SAMPLES - 1)),
    ];
    let text = report(&run, &results, context.header.units.time_s)?;
    let path = root.join(REPORT);
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    println!("wrote {}", path.display());
    Ok(())
}

fn one_cell(context: &Context, cell: &str, lut: &Lut, mismatch: &MismatchKit, sigma: &SigmaConfig, placement: &Placement) -> Result<CellResult> {
    let point = sample::point(context, cell, None, None)?;
    let Point { kind, netlist, conditions, slew, load, .. } = &point;
    let arc = &kind.arcs[0];
    let arc_name = format!("{}->{} {}", arc.related, arc.pin, arc.timing_type);
    let short = cell.trim_start_matches("sky130_fd_sc_hd__");
    println!("{cell} {arc_name} at slew {slew} ns, load {load} pF, {} transistors", netlist.transistors.len());

    let mut sequences = stimulus::arc_sequences(kind, arc, *slew, *load, conditions)?;
    ensure!(sequences.len() == 1, "{arc_name} has {} side states at the point; the Monte Carlo takes one", sequences.len());
    let sequence = sequences.remove(0);

    // Sensitivity path
    let crew = workers(context, "sensitivity")?;
    let (liberty, lef, models) = (context.kit.liberty(context.stem), context.kit.lef(), context.kit.combined_lib());
    let setting = Setting { pool: &crew[0], ..context.setting(cell, &liberty, &lef, &models) };
    let deck = path::sensitivity_deck(&setting, kind, netlist)?;
    let stage = format!("bench sigma {short}");
    let meter = Meter::start(placement)?;
    let before = snapshot(&crew[0].counts);
    let devices = path::devices(&crew[0], &stage, &deck, netlist, mismatch, lut, context.vdd)?;
    let read = snapshot(&crew[0].counts).since(&before)?;
    let label = |what: &str| format!("{cell} {arc_name} at slew {slew} ns, load {load} pF, {what}");
    let jobs = path::point_jobs(&Bench { deck: &deck, kind, netlist, conditions }, &sequence, *load, &devices, sigma.k, 0, &label);
    let ran = run_all(&crew, &stage, &jobs)?;
    drop(crew);
    let sensitivity_spent = meter.stop(placement)?;
    let counts: Vec<JobCount> = std::iter::once(read).chain(ran.iter().map(|one| one.count)).collect();
    let sensitivity = checks::tally(&counts, sensitivity_spent.process_cpu_s, sensitivity_spent.wall_s).context("the sensitivity path")?;
    let mut loads = vec![Load { path: "sensitivity", worker: 1, job: "read of every delvto (op)".to_string(), cpu_s: read.cpu_s }];
    ensure!(read.loads == 1, "the read job counts {} deck loads, where its fresh load makes one", read.loads);
    loads.extend(loads_of("sensitivity", &ran, &jobs));
    let answers = answered(ran, &jobs)?;

    let screen = 3.0 * sigma.noise_ps * 1e-12 / conditions.time_s;
    let intended = path::intended(&devices, sigma.k);
    let mut spreads = Vec::new();
    for output in &sequence.measured {
        let table = TableKind::of(output.edge, true);
        let (nominal, steps) = path::collect_steps(table, &sequence, conditions, &devices, &answers, &intended).with_context(|| format!("{arc_name} {table}"))?;
        spreads.push((output.edge, nominal, rss::spread(nominal, &steps, sigma.k, screen)?));
    }

    // Monte Carlo
    let crew = workers(context, "monte-carlo")?;
    for named in point.sampled_deck.iter().flat_map(|line| line.lines()).filter_map(|line| line.strip_prefix(".include ")) {
        let seen = crew[0].runs_dir.join("w00").join(named.trim());
        ensure!(seen.is_file(), "the Monte Carlo deck includes {named}, which is not there as seen from {}", crew[0].runs_dir.join("w00").display());
    }
    let (sampled, jobs) = sample::jobs(kind, arc, &point.draws, &point.sampled_deck, conditions, context.config.seed_base, SAMPLES, *slew, *load)?;
    let meter = Meter::start(placement)?;
    let ran = run_all(&crew, &format!("bench mc {short}"), &jobs)?;
    drop(crew);
    let monte_carlo_spent = meter.stop(placement)?;
    let counts: Vec<JobCount> = ran.iter().map(|one| one.count).collect();
    let monte_carlo = checks::tally(&counts, monte_carlo_spent.process_cpu_s, monte_carlo_spent.wall_s).context("the Monte Carlo")?;
    loads.extend(loads_of("Monte Carlo", &ran, &jobs));
    let found = gathered(&point, &arc_name, &sampled, &jobs, answered(ran, &jobs)?)?;

    let mut edges = Vec::new();
    for (edge, nominal, spread) in spreads {
        let at = found.edges.iter().position(|found| *found == edge).with_context(|| format!("the Monte Carlo measured no {edge} edge"))?;
        let monte_carlo = checks::monte_carlo_sigma(&checks::edge_delays(&found, at, SAMPLES)?)?;
        edges.push(EdgeResult { edge, nominal, spread, monte_carlo_nominal: found.nominal_delays[at], monte_carlo });
    }
    Ok(CellResult {
        cell: short.to_string(),
        arc: arc_name,
        slew: *slew,
        load: *load,
        transistors: devices.len(),
        loads,
        sensitivity,
        sensitivity_spent,
        monte_carlo,
        monte_carlo_spent,
        edges,
    })
}

/// One pool of a single slot for each worker, with no cache, so every job is simulated and each
/// job's counts are its own. The run folders must sit at the depth of build/runs/w00, because the
/// Monte Carlo deck includes the extracted netlist by a path relative to that folder.
fn workers(context: &Context, name: &str) -> Result<Vec<Pool>> {
    let mut pools = Vec::new();
    for worker in 1..=JOBS {
        let folder = context.config.build.join(format!("runs-sigma-vs-mc-{name}-{worker}"));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        std::fs::create_dir_all(folder.join("w00")).with_context(|| format!("cannot make {}", folder.display()))?;
        pools.push(Pool::new(1, folder, context.pool.executable.clone(), None, context.pool.key_context.clone()));
    }
    Ok(pools)
}

/// Every job, each worker taking the next as it finishes one, as the pool does with a single
/// deck. Each job goes to its worker's pool alone so that we can read what it cost and whether
/// it loaded the deck.
fn run_all(crew: &[Pool], stage: &str, jobs: &[Job]) -> Result<Vec<Ran>> {
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let found: Vec<Mutex<Option<Ran>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        let (next, done, found) = (&next, &done, &found);
        let threads: Vec<_> = crew
            .iter()
            .enumerate()
            .map(|(at, pool)| {
                scope.spawn(move || -> Result<()> {
                    loop {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        let Some(job) = jobs.get(index) else { return Ok(()) };
                        let before = snapshot(&pool.counts);
                        let answer = pool.run(stage, std::slice::from_ref(job)).remove(0);
                        let count = snapshot(&pool.counts).since(&before)?;
                        *found[index].lock().unwrap() = Some(Ran { answer, count, worker: at + 1 });
                        let now = done.fetch_add(1, Ordering::SeqCst) + 1;
                        if now % 20 == 0 || now == jobs.len() {
                            eprintln!("{stage}: {now}/{} jobs done", jobs.len());
                        }
                    }
                })
            })
            .collect();
        threads.into_iter().try_for_each(|thread| thread.join().map_err(|_| anyhow!("a worker's thread panicked"))?)
    })?;
    found.into_iter().zip(jobs).map(|(ran, job)| ran.into_inner().unwrap().with_context(|| format!("{}: never ran", job.label))).collect()
}

fn snapshot(counts: &Counts) -> JobCount {
    JobCount {
        runs: counts.runs(),
        cache_hits: counts.cache_hits(),
        failures: counts.failures.load(Ordering::SeqCst),
        loads: counts.model_loads(),
        cpu_s: counts.cpu_s(),
        cpu_unknown: counts.cpu_unknown(),
    }
}

fn loads_of(path: &'static str, ran: &[Ran], jobs: &[Job]) -> Vec<Load> {
    ran.iter()
        .zip(jobs)
        .filter(|(one, _)| one.count.loads > 0)
        .map(|(one, job)| {
            let what = match job.seed {
                Some(seed) => format!("sample of seed {seed}"),
                None => job.label.rsplit_once(", ").map_or(job.label.as_str(), |(_, what)| what).to_string(),
            };
            Load { path, worker: one.worker, job: what, cpu_s: one.count.cpu_s }
        })
        .collect()
}

/// The answers in the jobs' order; the first failed job fails the bench with its own message.
fn answered(ran: Vec<Ran>, jobs: &[Job]) -> Result<Vec<Result<Outcome, String>>> {
    if let Some((one, job)) = ran.iter().zip(jobs).find(|(one, _)| one.answer.is_err()) {
        bail!("{} failed on worker {}: {}", job.label, one.worker, one.answer.as_ref().unwrap_err());
    }
    Ok(ran.into_iter().map(|one| one.answer).collect())
}

/// The Monte Carlo's delays from its answers, as `sample::samples` reads them.
fn gathered(point: &Point, arc: &str, sequence: &Sequence, jobs: &[Job], answers: Vec<Result<Outcome, String>>) -> Result<Samples> {
    let conditions: &Conditions = &point.conditions;
    let delays = |outcome: &Outcome| -> Result<Vec<f64>> { Ok(stimulus::measured(sequence, &outcome.crossings_s, conditions)?.iter().map(|found| found.delay).collect()) };
    let mut answers = answers.into_iter().map(|answer| answer.map_err(|error| anyhow!(error)));
    let nominal = answers.next().context("no nominal job")??;
    let mut samples = Vec::new();
    for (answer, job) in answers.zip(&jobs[1..]) {
        let outcome = answer?;
        let draws = outcome.reads.iter().zip(&nominal.reads).map(|(value, nominal)| value - nominal).collect();
        samples.push(Sample { seed: job.seed.with_context(|| format!("{} has no seed", job.label))?, delays: delays(&outcome).with_context(|| job.label.clone())?, draws });
    }
    Ok(Samples {
        cell: point.kind.name.to_string(),
        arc: arc.to_string(),
        slew: point.slew,
        load: point.load,
        edges: sequence.measured.iter().map(|output| output.edge).collect(),
        nominal_delays: delays(&nominal).context("the nominal run")?,
        draw_names: point.draws.names.clone(),
        nominal_reads: nominal.reads,
        samples,
    })
}

impl Meter {
    fn start(placement: &Placement) -> Result<Meter> {
        let (own_s, children_s) = checks::process_times(&std::fs::read_to_string("/proc/self/stat")?)?;
        let cores = match &placement.cores {
            Some(cores) => Some(pool_checks::core_times(&std::fs::read_to_string("/proc/stat")?, cores)?),
            None => None,
        };
        Ok(Meter { started: Instant::now(), own_s, children_s, cores })
    }

    /// Call after the path's pool is dropped, which ends and reaps its workers.
    fn stop(self, placement: &Placement) -> Result<Spent> {
        let wall_s = self.started.elapsed().as_secs_f64();
        let (own_s, children_s) = checks::process_times(&std::fs::read_to_string("/proc/self/stat")?)?;
        let process_cpu_s = children_s - self.children_s;
        let (others_s, steal_s) = match (&placement.cores, self.cores) {
            (Some(cores), Some((busy, steal))) => {
                let (busy_after, steal_after) = pool_checks::core_times(&std::fs::read_to_string("/proc/stat")?, cores)?;
                let ours = process_cpu_s + own_s - self.own_s;
                (Some((busy_after - busy - ours).max(0.0)), Some(steal_after - steal))
            }
            _ => (None, None),
        };
        Ok(Spent { wall_s, process_cpu_s, others_s, steal_s })
    }
}

/// Pin this process, all its threads, to `list` with taskset and read the affinity back.
fn place(list: &str) -> Result<Placement> {
    let wanted = pool_checks::core_numbers(list, JOBS)?;
    let pinned = Command::new("taskset").args(["-a", "-c", "-p", list, &std::process::id().to_string()]).output();
    let allowed = checks::allowed_cores(&std::fs::read_to_string("/proc/self/status")?)?;
    match pinned {
        Ok(output) if output.status.success() && allowed == wanted => Ok(Placement { cores: Some(wanted), words: format!("pinned to cores {list} by taskset") }),
        Ok(output) => {
            let why = String::from_utf8_lossy(&output.stderr).trim().to_string();
            eprintln!("sigma_vs_mc: cannot pin to cores {list} ({why}); the workers run unpinned on {allowed:?}");
            Ok(Placement { cores: None, words: format!("unpinned, since taskset could not pin to cores {list}") })
        }
        Err(error) => {
            eprintln!("sigma_vs_mc: cannot run taskset ({error}); the workers run unpinned");
            Ok(Placement { cores: None, words: "unpinned, since taskset could not be run".to_string() })
        }
    }
}

fn print_cell(found: &CellResult) -> Result<()> {
    let [runs, cpu, per_run, wall] = checks::ratios(&found.sensitivity, &found.monte_carlo)?;
    for (path, cost) in [("sensitivity", &found.sensitivity), ("Monte Carlo", &found.monte_carlo)] {
        println!(
            "{} {path}: {} runs, {} deck loads taking {:.2} CPU s, {:.2} CPU s in the other runs, {:.3} CPU s a run, {:.2} wall s",
            found.cell,
            cost.runs,
            cost.loads,
            cost.load_cpu_s,
            cost.run_cpu_s,
            cost.cpu_per_run()?,
            cost.wall_s
        );
    }
    println!("{} Monte Carlo over sensitivity: runs {runs:.2}, CPU {cpu:.2}, CPU a run {per_run:.2}, wall {wall:.2}", found.cell);
    Ok(())
}

/// The per-run figure read off earlier reports, the sensitivity path's worker CPU less the read
/// job over the other runs, with the second worker's deck load that it still holds.
fn old_figure(found: &CellResult) -> Result<(f64, f64)> {
    let cost = &found.sensitivity;
    let read = found.loads.iter().find(|load| load.path == "sensitivity" && load.job.starts_with("read")).context("no read job among the loads")?;
    let others: Vec<&Load> = found.loads.iter().filter(|load| load.path == "sensitivity" && !std::ptr::eq(*load, read)).collect();
    ensure!(others.len() == 1, "{}: {} deck loads beside the read job, where the second worker makes one", found.cell, others.len());
    Ok((cost.cpu_per_run_without(read.cpu_s)?, others[0].cpu_s))
}

fn report(run: &[(&str, String)], results: &[CellResult], time_s: f64) -> Result<String> {
    let ps = time_s / 1e-12;
    let mut lines = vec![
        "# Sensitivity path against Monte Carlo".to_string(),
        String::new(),
        "The benchmark in `benches/sigma_vs_mc.rs` prices the two ways we have of finding the local sigma of a delay, at the point of each cell that `utsig mc` samples (the middle of the third slew and load cell of the kit's grid). The sensitivity path reads each transistor's nominal delvto in one job on the tt deck, then runs the nominal and each of the N transistors at nominal plus and minus k sigma, 1 + 2N transients. The Monte Carlo runs the nominal and 200 samples on the tt_mm deck. Every transient measures both output edges of the arc, so one set of runs gives rise and fall.".to_string(),
        String::new(),
        "Each path runs on two workers of its own with no cache, so every job is simulated and every worker loads the deck once. A worker is a pool of one slot that is handed one job at a time and takes the next job as it finishes, which is how the pool shares the jobs of a single deck. The pool's counts over a job are then that job's own: its worker CPU and whether the worker loaded the deck for it. A load costs several CPU seconds, so we count every job that loaded the deck apart, with its own run, and CPU per run covers only the runs on a deck that was already loaded. Process CPU is the whole life of the worker processes as the kernel counted it, so it also holds start-up and the time between jobs. The bench fails when a job ran twice or not at all, came from a cache, failed, or has no CPU time.".to_string(),
        String::new(),
        "The workers run in build/runs-sigma-vs-mc-sensitivity-1/w00 and its siblings. They must sit at the depth of build/runs/w00, because the Monte Carlo deck includes the extracted netlist by a path relative to a run folder at that depth.".to_string(),
        String::new(),
        "```".to_string(),
        "cargo bench --bench sigma_vs_mc      # -- --cores LIST pins elsewhere (default 6,7)".to_string(),
        "```".to_string(),
        String::new(),
        "## Run".to_string(),
        String::new(),
        "| | |".to_string(),
        "|---|---|".to_string(),
    ];
    lines.extend(run.iter().map(|(name, value)| format!("| {name} | {value} |")));

    // Cost
    lines.extend(
        [
            "",
            "## Cost",
            "",
            "| cell | path | ngspice runs | deck loads | load CPU s | runs on a loaded deck | run CPU s | CPU s per run | process CPU s | wall s | others s | steal s |",
            "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
        ]
        .map(String::from),
    );
    for found in results {
        for (path, cost, spent) in [("sensitivity", &found.sensitivity, &found.sensitivity_spent), ("Monte Carlo", &found.monte_carlo, &found.monte_carlo_spent)] {
            let shared = match (spent.others_s, spent.steal_s) {
                (Some(others), Some(steal)) => format!(" {} | {} |", fixed(others, 2)?, fixed(steal, 2)?),
                _ => " unpinned | unpinned |".to_string(),
            };
            lines.push(checks::cost_row(&found.cell, path, cost)? + &shared);
        }
    }
    lines.push(String::new());
    lines.push("Load CPU is the worker CPU of the jobs that loaded the deck, each with the run it then made. Others is the CPU time that other processes took on the pinned cores while the path ran, and steal the time the host took from them. Both stretch the wall time and leave the CPU seconds much as they are.".to_string());

    // Loads
    lines.extend(["", "## Deck loads", "", "| cell | path | worker | job | CPU s |", "|---|---|---:|---|---:|"].map(String::from));
    for found in results {
        for load in &found.loads {
            lines.push(format!("| {} | {} | {} | {} | {} |", found.cell, load.path, load.worker, load.job, fixed(load.cpu_s, 2)?));
        }
    }
    let first = results.first().context("no cell was run")?;
    let (old, second) = old_figure(first)?;
    lines.push(String::new());
    lines.push(format!(
        "The per-run figure read off earlier reports, the sensitivity path's worker CPU less the read job over the other {} runs, comes to {} CPU s on {} in this run against {} for a Monte Carlo sample. Its excess over the sample came from the second worker's deck load ({} CPU s), which those runs carry, and not from the runs, which take {} CPU s each once every load is left out.",
        first.sensitivity.runs - 1,
        fixed(old, 3)?,
        first.cell,
        fixed(first.monte_carlo.cpu_per_run()?, 3)?,
        fixed(second, 2)?,
        fixed(first.sensitivity.cpu_per_run()?, 3)?
    ));

    // Ratios
    lines.extend(["", "## Monte Carlo over the sensitivity path", "", "| cell | transistors | runs | worker CPU | CPU per run | wall |", "|---|---:|---:|---:|---:|---:|"].map(String::from));
    for found in results {
        let [runs, cpu, per_run, wall] = checks::ratios(&found.sensitivity, &found.monte_carlo)?;
        lines.push(format!("| {} | {} | {} | {} | {} | {} |", found.cell, found.transistors, fixed(runs, 2)?, fixed(cpu, 2)?, fixed(per_run, 2)?, fixed(wall, 2)?));
    }
    lines.push(String::new());
    lines.push("Worker CPU holds the loads, so it is what one point costs from a cold start, and at a single point the loads weigh most on the path with fewer runs. CPU per run leaves them out and is the figure to scale by when a worker runs many points on a deck that stays loaded. Neither depends on how many workers share the jobs.".to_string());

    // Sigma
    lines.extend([
        "",
        "## Sigma at the point",
        "",
        "A plain side-by-side, not a gate. The sensitivity nominal comes from the tt deck with every delvto set to the value it already had, the Monte Carlo nominal from the tt_mm deck with the kit's mismatch switch off. Devices kept are those whose larger step passes the screen.",
        "",
        "| cell | arc | slew ns | load pF | edge | sensitivity nominal ns | early ps | late ps | devices kept | Monte Carlo nominal ns | mean ns | sigma ps | 95% interval ps |",
        "|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    .map(String::from));
    for found in results {
        for edge in &found.edges {
            let kept = edge.spread.kept.iter().filter(|kept| **kept).count();
            let sampled = &edge.monte_carlo;
            lines.push(format!(
                "| {} | {} | {} | {} | {} | {} | {} | {} | {kept}/{} | {} | {} | {} | {} to {} |",
                found.cell,
                found.arc,
                found.slew,
                found.load,
                edge.edge,
                fixed(edge.nominal, 5)?,
                fixed(edge.spread.early * ps, 3)?,
                fixed(edge.spread.late * ps, 3)?,
                edge.spread.kept.len(),
                fixed(edge.monte_carlo_nominal, 5)?,
                fixed(sampled.mean, 5)?,
                fixed(sampled.sigma * ps, 3)?,
                fixed(sampled.low * ps, 3)?,
                fixed(sampled.high * ps, 3)?
            ));
        }
    }
    Ok(lines.join("\n") + "\n")
}

/// `--cores LIST` for taskset; cargo bench adds `--bench`, which is skipped.
fn options() -> Result<(String, Vec<String>)> {
    let mut cores = DEFAULT_CORES.to_string();
    let mut given = Vec::new();
    let mut arguments = std::env::args().skip(1);
    while let Some(argument) = arguments.next() {
        match argument.as_str() {
            "--bench" => {}
            "--cores" => {
                cores = arguments.next().context("--cores needs a list such as 6,7")?;
                given.extend(["--cores".to_string(), cores.clone()]);
            }
            other => bail!("unknown argument {other} (only --cores LIST)"),
        }
    }
    Ok((cores, given))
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
