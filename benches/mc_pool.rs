//! Monte Carlo through the pool against a plain ngspice deck that loops over the same samples.

// The tests of these checks run in the mc_pool_checks target, not here.
#[path = "mc_pool/checks.rs"]
#[allow(dead_code)]
mod checks;

use anyhow::{bail, Context as _, Result};
use checks::{MAX_WALL_RATIO, MIN_CPU_PER_WALL};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use utsig::liberty::Edge;
use utsig::mc::sample::{self, Samples};
use utsig::run::Context;
use utsig::spice::deck;
use utsig::spice::job::Job;

const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";
const SAMPLES: u64 = 200;
const JOBS: usize = 2;
const DEFAULT_CORES: &str = "6,7";

struct Options {
    cores: String,
    breakdown: bool,
}

struct Timed {
    wall_s: f64,
    cpu_s: f64,
    /// CPU time that other processes took on the same cores meanwhile, and time stolen by the host.
    others_s: f64,
    steal_s: f64,
}

fn main() {
    if let Err(error) = bench() {
        eprintln!("mc_pool: {error:#}");
        std::process::exit(1);
    }
}

fn bench() -> Result<()> {
    let options = options()?;
    let cores = checks::core_numbers(&options.cores, JOBS)?;
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let utsig = Path::new(env!("CARGO_BIN_EXE_utsig"));
    let context = Context::open(&root.join("utsig.toml"), Some(JOBS))?;
    let point = sample::point(&context, CELL, None, None)?;
    let (sequence, jobs) = sample::jobs(
        &point.kind,
        &point.kind.arcs[0],
        &point.draws,
        &point.sampled_deck,
        &point.conditions,
        context.config.seed_base,
        SAMPLES,
        point.slew,
        point.load,
    )?;
    let samples = &jobs[1..];

    // Plain deck
    // Beside the workers' run folders, where the sampled deck's .include of the netlist is named from
    let folder = context.config.build.join("runs").join("bench");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), utsig::spice::worker::SPICEINIT)?;
    let plain = write_deck(&folder, "mc_loop", plain_deck(root, samples, true)?)?;

    println!("mc_pool: {CELL} at slew {} ns, load {} pF, {SAMPLES} samples, cores {}", point.slew, point.load, options.cores);
    println!("run: commit {}, {}", git(root, &["rev-parse", "--short", "HEAD"])?, git_state(root)?);
    println!("started {}", date()?);

    // Plain loop
    let plain_log = folder.join("mc_loop.log");
    let plain_time = timed(&options.cores, &cores, &folder, Command::new("ngspice").arg("-b").arg(&plain), &plain_log)?;
    let plain_delays = checks::plain_delays(&std::fs::read_to_string(&plain_log)?, &sequence, &point.conditions, samples.len())?;

    // Utsig from an empty cache
    let cache = context.config.build.join("cache");
    if cache.exists() {
        std::fs::remove_dir_all(&cache).with_context(|| format!("cannot empty the cache {}", cache.display()))?;
        println!("emptied {}", cache.display());
    }
    let mut command = Command::new(utsig);
    command.args(["mc", CELL, "--samples", &SAMPLES.to_string(), "--jobs", &JOBS.to_string()]);
    let utsig_log = folder.join("utsig_mc.log");
    let utsig_time = timed(&options.cores, &cores, root, &mut command, &utsig_log)?;
    let loads = checks::model_loads(&std::fs::read_to_string(&utsig_log)?)?;
    let written = context.config.build.join("mc").join(&context.config.corner).join(format!("{CELL}.json"));
    let found: Samples = serde_json::from_str(&std::fs::read_to_string(&written).with_context(|| format!("cannot read {}", written.display()))?)
        .with_context(|| format!("{} is no Monte Carlo result", written.display()))?;

    // Same work on both sides
    let largest = checks::largest_difference(&found.samples, &plain_delays)?;
    println!("delays of all {} samples agree, the largest difference is {largest:.3e} ns", found.samples.len());

    // Figures
    let cpu_per_wall = utsig_time.cpu_s / utsig_time.wall_s;
    let ratio = utsig_time.wall_s / plain_time.wall_s;
    println!("{:<20} {:>8} {:>8} {:>9} {:>10} {:>8}", "side", "wall s", "cpu s", "cpu/wall", "others s", "steal s");
    for (name, time) in [("ngspice -b loop".to_string(), &plain_time), (format!("utsig mc --jobs {JOBS}"), &utsig_time)] {
        println!("{name:<20} {:>8.2} {:>8.2} {:>9.2} {:>10.2} {:>8.2}", time.wall_s, time.cpu_s, time.cpu_s / time.wall_s, time.others_s, time.steal_s);
    }
    println!("utsig loaded the models {loads} times, the plain loop once");
    println!("wall ratio utsig / plain loop {ratio:.3}");

    // Where the time goes
    if options.breakdown {
        let load_only = write_deck(&folder, "mc_load_only", plain_deck(root, &samples[..1], false)?)?;
        let draws_only = write_deck(&folder, "mc_draws_only", plain_deck(root, samples, false)?)?;
        let load = timed(&options.cores, &cores, &folder, Command::new("ngspice").arg("-b").arg(&load_only), &folder.join("mc_load_only.log"))?;
        let draws = timed(&options.cores, &cores, &folder, Command::new("ngspice").arg("-b").arg(&draws_only), &folder.join("mc_draws_only.log"))?;
        for (name, expected) in [("mc_load_only", 1), ("mc_draws_only", samples.len())] {
            let log = std::fs::read_to_string(folder.join(format!("{name}.log")))?;
            let drawn = log.lines().filter(|line| line.starts_with("sample ")).count();
            if drawn != expected || log.contains("Error") {
                bail!("{name}.sp drew {drawn} of {expected} samples, or reported an error; see {name}.log");
            }
        }
        let count = samples.len() as f64;
        let draw_s = (draws.wall_s - load.wall_s) / (count - 1.0);
        let transient_s = (plain_time.wall_s - draws.wall_s) / count;
        println!("model load {:.2} s, setseed, mc_source and reads {:.1} ms a sample, alters, tran and meas {:.1} ms a sample", load.wall_s, 1e3 * draw_s, 1e3 * transient_s);
        // Utsig loads the sampled deck once on each worker; the nominal runs on it too.
        let floor = (JOBS as f64 * load.wall_s + count * (draw_s + transient_s)) / JOBS as f64;
        println!("utsig wall with no time lost {floor:.2} s, a ratio of {:.3}", floor / plain_time.wall_s);
    }

    let (both_busy, faster) = checks::bounds(cpu_per_wall, ratio);
    println!("cpu/wall >= {MIN_CPU_PER_WALL}: {}", verdict(both_busy));
    println!("wall ratio <= {MAX_WALL_RATIO}: {}", verdict(faster));
    println!("ended {}", date()?);
    if !(both_busy && faster) {
        bail!("a bound is missed");
    }
    Ok(())
}

/// `--cores LIST` for taskset and `--breakdown`; cargo bench adds `--bench`, which is skipped.
fn options() -> Result<Options> {
    let mut options = Options { cores: DEFAULT_CORES.to_string(), breakdown: false };
    let mut arguments = std::env::args().skip(1);
    while let Some(argument) = arguments.next() {
        match argument.as_str() {
            "--bench" => {}
            "--breakdown" => options.breakdown = true,
            "--cores" => options.cores = arguments.next().context("--cores needs a list such as 6,7")?,
            other => bail!("unknown argument {other} (only --cores LIST and --breakdown)"),
        }
    }
    Ok(options)
}

fn verdict(pass: bool) -> &'static str {
    if pass {
        "pass"
    } else {
        "FAIL"
    }
}

/// The sampled deck of the jobs with a .control loop that does each job's work: seed, draw,
/// reads, alters, transient and crossings. Without `transient`, the loop stops after the reads.
fn plain_deck(root: &Path, jobs: &[Job], transient: bool) -> Result<Vec<String>> {
    let first = jobs.first().context("no sample job")?;
    if jobs.iter().any(|job| job.deck != first.deck || job.setup != first.setup || job.analysis != first.analysis || job.seed.is_none()) {
        bail!("the sample jobs differ in more than their seeds, so one loop cannot stand for them");
    }
    let seeds: Vec<String> = jobs.iter().map(|job| job.seed.unwrap().to_string()).collect();
    let circuit = &first.deck[1..first.deck.len() - 1];
    let measures: Vec<String> = first
        .crossings
        .iter()
        .enumerate()
        .map(|(at, crossing)| {
            let edge = match crossing.edge {
                Edge::Rise => "rise",
                Edge::Fall => "fall",
            };
            format!("  meas tran crossing{at} when {}={:e} {edge}=1 td={:e}", crossing.vector, crossing.level_v, crossing.after_s)
        })
        .collect();
    let mut values = BTreeMap::new();
    values.insert("title", format!("{CELL} Monte Carlo loop over {} seeds", seeds.len()));
    values.insert("circuit", circuit.join("\n"));
    values.insert("seeds", seeds.join(" "));
    values.insert("reads", first.reads.iter().map(|read| format!("  print {read}")).collect::<Vec<_>>().join("\n"));
    if transient {
        values.insert("setup", first.setup.iter().map(|line| format!("  {line}")).collect::<Vec<_>>().join("\n"));
        values.insert("analysis", first.analysis.clone());
        values.insert("measures", measures.join("\n"));
    } else {
        for name in ["setup", "analysis", "measures"] {
            values.insert(name, String::new());
        }
    }
    deck::expand(&root.join("benches/mc_loop.sp"), &values)
}

/// Run `command` pinned to `cores` under /usr/bin/time: wall time, and user plus system time of
/// the process and every child it waited for. Its output goes to `log`, its times beside it.
fn timed(list: &str, cores: &[usize], folder: &Path, command: &mut Command, log: &Path) -> Result<Timed> {
    let program = command.get_program().to_owned();
    let arguments: Vec<_> = command.get_args().map(|argument| argument.to_owned()).collect();
    let times = log.with_extension("time");
    let output = std::fs::File::create(log).with_context(|| format!("cannot write {}", log.display()))?;
    let before = checks::core_times(&std::fs::read_to_string("/proc/stat")?, cores)?;
    let status = Command::new("taskset")
        .args(["-c", list, "/usr/bin/time", "-f", "%e %U %S", "-o"])
        .arg(&times)
        .arg(&program)
        .args(&arguments)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdout(output.try_clone()?)
        .stderr(output)
        .status()
        .with_context(|| format!("cannot run {} under taskset and /usr/bin/time", PathBuf::from(&program).display()))?;
    let after = checks::core_times(&std::fs::read_to_string("/proc/stat")?, cores)?;
    if !status.success() {
        bail!("{} failed ({status}); its output is in {}", PathBuf::from(&program).display(), log.display());
    }
    let text = std::fs::read_to_string(&times).with_context(|| format!("cannot read {}", times.display()))?;
    let (wall_s, cpu_s) = checks::times(&text).with_context(|| times.display().to_string())?;
    Ok(Timed { wall_s, cpu_s, others_s: (after.0 - before.0 - cpu_s).max(0.0), steal_s: after.1 - before.1 })
}

fn write_deck(folder: &Path, name: &str, lines: Vec<String>) -> Result<PathBuf> {
    let path = folder.join(format!("{name}.sp"));
    std::fs::write(&path, lines.join("\n") + "\n").with_context(|| format!("cannot write {}", path.display()))?;
    Ok(path)
}

fn git(root: &Path, arguments: &[&str]) -> Result<String> {
    let output = Command::new("git").args(arguments).current_dir(root).output().context("cannot run git")?;
    if !output.status.success() {
        bail!("git {} failed", arguments.join(" "));
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

fn git_state(root: &Path) -> Result<&'static str> {
    Ok(if git(root, &["status", "--porcelain", "--untracked-files=no"])?.is_empty() { "clean tree" } else { "tree with changes" })
}

fn date() -> Result<String> {
    let output = Command::new("date").args(["-u", "+%Y-%m-%d %H:%M:%S UTC"]).output().context("cannot run date")?;
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}
