//! Peak memory of a long Monte Carlo through the pool: every job built first against streamed.

// The tests of these checks run in the pool_memory_checks target, not here.
#[path = "pool_memory/checks.rs"]
#[allow(unused_imports)]
mod checks;

use anyhow::{bail, ensure, Context as _, Result};
use checks::MAX_RATIO;
use std::path::Path;
use std::process::Command;
use utsig::mc::sample;
use utsig::run::Context;
use utsig::spice::pool::{KeyContext, Pool};

const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";
const SAMPLES: u64 = 20_000;
const JOBS: usize = 2;

fn main() {
    if let Err(error) = bench() {
        eprintln!("pool_memory: {error:#}");
        std::process::exit(1);
    }
}

fn bench() -> Result<()> {
    let mut side = None;
    let mut arguments = std::env::args().skip(1);
    while let Some(argument) = arguments.next() {
        match argument.as_str() {
            "--bench" => {}
            "--side" => side = Some(arguments.next().context("--side needs built or streamed")?),
            other => bail!("unknown argument {other}"),
        }
    }
    if let Some(side) = side {
        return run_side(&side);
    }

    // Each side in a process of its own, since a peak never comes down
    println!("pool_memory: {CELL}, nominal and {SAMPLES} samples on {JOBS} stand-in workers");
    let mut peaks = Vec::new();
    for side in ["built", "streamed"] {
        let output = Command::new(std::env::current_exe()?).args(["--side", side]).output()?;
        let stdout = String::from_utf8_lossy(&output.stdout);
        ensure!(output.status.success(), "the {side} side failed ({}):\n{stdout}{}", output.status, String::from_utf8_lossy(&output.stderr));
        let peak_kb = checks::printed_peak(&stdout).with_context(|| format!("the {side} side"))?;
        peaks.push(peak_kb);
    }

    println!("{:<10} {:>14}", "side", "peak RSS MB");
    for (side, peak_kb) in ["built", "streamed"].iter().zip(&peaks) {
        println!("{side:<10} {:>14.1}", *peak_kb as f64 / 1024.0);
    }
    let (ratio, pass) = checks::bound(peaks[0], peaks[1])?;
    println!("peak ratio streamed / built {ratio:.3}");
    println!("ratio <= {MAX_RATIO}: {}", if pass { "pass" } else { "FAIL" });
    if !pass {
        bail!("the bound is missed");
    }
    Ok(())
}

/// One side: the jobs of the point either built as a list and run, or streamed, each on the
/// pool tests' stand-in worker, which answers at once, so that only the parent's memory counts.
fn run_side(side: &str) -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let context = Context::open(&root.join("utsig.toml"), Some(JOBS))?;
    let point = sample::point(&context, CELL, None, None)?;
    let folder = std::env::temp_dir().join(format!("utsig-pool-memory-{side}-{}", std::process::id()));
    let stand_in = root.join("tests/cases/pool/fake_worker.py");
    let pool = Pool::new(JOBS, folder.clone(), stand_in, None, KeyContext { ngspice_version: "45".into(), model_files: Vec::new() });
    let arc = &point.kind.arcs[0];
    let seed_base = context.config.seed_base;
    let answers = match side {
        "built" => {
            let (_, jobs) = sample::jobs(&point.kind, arc, &point.draws, &point.sampled_deck, &point.conditions, seed_base, SAMPLES, point.slew, point.load)?;
            pool.run("built", &jobs)
        }
        "streamed" => {
            let sequence = sample::sequence(&point.kind, arc, point.slew, point.load, &point.conditions)?;
            let jobs = sample::job_stream(&point.kind, arc, &sequence, &point.draws, &point.sampled_deck, &point.conditions, seed_base, SAMPLES, point.slew, point.load)?;
            pool.stream("streamed", jobs)
        }
        other => bail!("no side {other}; built or streamed"),
    };
    std::fs::remove_dir_all(&folder).ok();

    // Every job answered, in order
    ensure!(answers.len() as u64 == SAMPLES + 1, "{} answers for {} jobs", answers.len(), SAMPLES + 1);
    for (id, answer) in answers.iter().enumerate() {
        let outcome = answer.as_ref().map_err(|error| anyhow::anyhow!("job {id}: {error}"))?;
        ensure!(outcome.crossings_s == [id as f64], "job {id} came back as {:?}", outcome.crossings_s);
    }
    let status = std::fs::read_to_string("/proc/self/status").context("cannot read /proc/self/status")?;
    println!("peak_rss_kb {}", checks::peak_rss_kb(&status)?);
    Ok(())
}
