//! `utsig worker`: one process, one libngspice, one run folder, one ngspice thread.
//!
//! It reads jobs as JSON lines on standard input and answers each with one JSON line on standard
//! output. The deck of the last job stays loaded, so jobs of the same deck cost no model load.
//! A failed job is answered with its error, and the library is loaded afresh before the next
//! one. A deck that failed to load is not loaded again: its later jobs get the same error.

use super::job::{deck_hash, Job, Outcome, Reply};
use super::measure;
use super::session::{RunLimits, Session};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::HashMap;
use std::io::{BufRead, Write};
use std::path::Path;

/// The .spiceinit of every run folder: the same settings as signoff's decks.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// A run fails past this many rejected time steps, as ngspice's `rusage` counts them once the run
/// has ended. Every rejection cuts the step and ngspice ends a run whose step falls under its
/// minimum, so the point limit bounds them while the run goes on. reports/ci-budget.md gives the
/// most seen in a CI run.
pub const REJECTED_STEP_LIMIT: u64 = 2_000;

/// Make a run folder with its .spiceinit.
pub fn prepare_folder(folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make the run folder {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT).with_context(|| format!("cannot write {}/.spiceinit", folder.display()))?;
    Ok(())
}

struct Loaded {
    session: Session,
    deck: Option<String>,
    /// Whether `mc_source` has drawn a sample on the loaded deck, or the mismatch switch was
    /// turned off: a plain job then loads the deck again, so that it sees the deck as written.
    sampled: bool,
    mismatch_off: bool,
}

/// Serve jobs from `input` until it closes. ngspice reads .spiceinit from the folder it starts in,
/// so the worker moves into its run folder first.
pub fn serve(folder: &Path, input: impl BufRead, mut output: impl Write) -> Result<()> {
    prepare_folder(folder)?;
    std::env::set_current_dir(folder).with_context(|| format!("cannot enter {}", folder.display()))?;
    std::env::set_var("OMP_NUM_THREADS", "1");
    let log = folder.join("ngspice.log");
    let mut loaded: Option<Loaded> = None;
    let mut refused: HashMap<String, String> = HashMap::new();
    for line in input.lines() {
        let line = line.context("reading a job")?;
        if line.trim().is_empty() {
            continue;
        }
        let job: Job = match serde_json::from_str(&line) {
            Ok(job) => job,
            Err(error) => bail!("a job line that is not a job: {error}"),
        };
        let mut loaded_deck = false;
        let started = cpu_seconds();
        let result = run_job(&job, &mut loaded, &mut refused, &log, &mut loaded_deck);
        let cpu_s = match (started, cpu_seconds()) {
            (Some(before), Some(after)) => Some(after - before),
            _ => None,
        };
        let reply = match result {
            Ok(outcome) => Reply { id: job.id, outcome: Some(outcome), error: None, loaded_deck, cpu_s },
            Err(error) => {
                // ngspice's state after an error is not trusted
                loaded = None;
                Reply { id: job.id, outcome: None, error: Some(format!("{error:#}")), loaded_deck, cpu_s }
            }
        };
        serde_json::to_writer(&mut output, &reply)?;
        output.write_all(b"\n")?;
        output.flush()?;
    }
    Ok(())
}

fn run_job(job: &Job, loaded: &mut Option<Loaded>, refused: &mut HashMap<String, String>, log: &Path, loaded_deck: &mut bool) -> Result<Outcome> {
    let hash = deck_hash(&job.deck);
    if let Some(error) = refused.get(&hash) {
        bail!("loading the deck of {}: this deck failed to load before in this worker: {error}", job.label);
    }
    if loaded.as_ref().is_some_and(|state| state.session.is_dead()) {
        *loaded = None;
    }
    if loaded.is_none() {
        *loaded = Some(Loaded { session: Session::open(None, Some(log))?, deck: None, sampled: false, mismatch_off: false });
    }
    let state = loaded.as_mut().unwrap();
    let plain = job.seed.is_none() && !job.mismatch_off;
    if state.deck.as_deref() != Some(hash.as_str()) || ((state.sampled || state.mismatch_off) && plain) || job.fresh_load {
        if state.deck.is_some() {
            state.session.command("remcirc")?;
        }
        state.deck = None;
        *loaded_deck = true;
        if let Err(error) = state.session.load_circuit(&job.deck) {
            let error = format!("{error:#}");
            refused.insert(hash, error.clone());
            return Err(anyhow!(error).context(format!("loading the deck of {}", job.label)));
        }
        state.deck = Some(hash);
        state.sampled = false;
        state.mismatch_off = false;
    }

    // Nominal on a Monte Carlo deck
    if job.mismatch_off && job.seed.is_some() {
        bail!("{} asks for a seed with mismatch off", job.label);
    }
    if job.mismatch_off {
        state.session.command("alterparam mc_mm_switch=0").with_context(|| format!("turning mismatch off for {}", job.label))?;
        state.session.command("reset").with_context(|| format!("parsing {} again without mismatch", job.label))?;
        state.mismatch_off = true;
        state.sampled = false;
    }

    if let Some(seed) = job.seed {
        if state.mismatch_off {
            state.session.command("alterparam mc_mm_switch=1").with_context(|| format!("turning mismatch on for {}", job.label))?;
            state.mismatch_off = false;
        }
        state.session.command(&format!("setseed {seed}")).with_context(|| format!("seeding {}", job.label))?;
        state.sampled = true;
        state.session.command("mc_source").with_context(|| format!("drawing sample {seed} of {}", job.label))?;
    }
    let session = &mut state.session;
    // Draws are read before any alter
    let reads = read_values(session, &job.reads, &format!("for {}", job.label))?;
    for command in &job.setup {
        session.command(command).with_context(|| format!("setting up {}", job.label))?;
    }
    let reads_after = read_values(session, &job.reads_after, &format!("after the setup of {}", job.label))?;
    let limits = RunLimits { points: job.point_limit, rejected: REJECTED_STEP_LIMIT };
    let counts = session.run_background(&job.analysis, limits).with_context(|| format!("running {}", job.label))?;
    session.note(&format!("job {}: {} points, {} steps, {} rejected: {}", job.id, counts.points, counts.steps, counts.rejected, job.label));
    // A DC sweep has no time vector
    let time = if job.crossings.is_empty() && job.integrals.is_empty() { Vec::new() } else { session.vector("time").with_context(|| format!("after {}", job.label))? };
    let mut vectors = std::collections::HashMap::new();
    let mut crossings_s = Vec::with_capacity(job.crossings.len());
    for spec in &job.crossings {
        if !vectors.contains_key(&spec.vector) {
            vectors.insert(spec.vector.clone(), session.vector(&spec.vector)?);
        }
        let values = &vectors[&spec.vector];
        let when = measure::crossing(&time, values, spec.level_v, spec.edge, spec.after_s, spec.occurrence)
            .with_context(|| format!("{} of {} in {}", spec.edge, spec.vector, job.label))?;
        crossings_s.push(when);
    }
    let mut integrals = Vec::with_capacity(job.integrals.len());
    for spec in &job.integrals {
        if !vectors.contains_key(&spec.vector) {
            vectors.insert(spec.vector.clone(), session.vector(&spec.vector)?);
        }
        integrals.push(measure::integral(&time, &vectors[&spec.vector], spec.from_s, spec.to_s).with_context(|| format!("{} in {}", spec.vector, job.label))?);
    }
    let mut returned = Vec::with_capacity(job.vectors.len());
    for name in &job.vectors {
        let values = session.vector(name).with_context(|| format!("after {}", job.label))?;
        returned.push(pick_points(&values, &job.vector_points).with_context(|| format!("{name} in {}", job.label))?);
    }
    session.command("destroy all")?;
    Ok(Outcome { crossings_s, integrals, reads, vectors: returned, points: counts.points, reads_after })
}

/// One finite value of each name; `when` says which read it is in errors.
fn read_values(session: &Session, names: &[String], when: &str) -> Result<Vec<f64>> {
    let mut found = Vec::with_capacity(names.len());
    for name in names {
        let values = session.vector(name).with_context(|| format!("reading {name} {when}"))?;
        match values.as_slice() {
            [value] if value.is_finite() => found.push(*value),
            _ => bail!("{name} read {} values {when}, not one finite value", values.len()),
        }
    }
    Ok(found)
}

/// This process's CPU seconds so far, user and system, all threads (ngspice runs in its own);
/// none where /proc/self/stat cannot be read.
fn cpu_seconds() -> Option<f64> {
    let text = std::fs::read_to_string("/proc/self/stat").ok()?;
    parse_cpu_seconds(&text)
}

/// utime and stime of a /proc/PID/stat line (fields 14 and 15), in USER_HZ ticks, which Linux
/// fixes at 100 a second for user space.
fn parse_cpu_seconds(text: &str) -> Option<f64> {
    let (_, rest) = text.rsplit_once(')')?;
    let fields: Vec<&str> = rest.split_whitespace().collect();
    let user: u64 = fields.get(11)?.parse().ok()?;
    let system: u64 = fields.get(12)?.parse().ok()?;
    Some((user + system) as f64 / 100.0)
}

/// The values at `points` (every value when empty); a point past the end or a non-finite value fails.
pub fn pick_points(values: &[f64], points: &[usize]) -> Result<Vec<f64>> {
    let picked: Vec<f64> = if points.is_empty() {
        values.to_vec()
    } else {
        let mut picked = Vec::with_capacity(points.len());
        for &point in points {
            match values.get(point) {
                Some(value) => picked.push(*value),
                None => bail!("point {point} asked for, but the vector has {} points", values.len()),
            }
        }
        picked
    };
    if let Some(at) = picked.iter().position(|value| !value.is_finite()) {
        bail!("value {at} is not finite ({})", picked[at]);
    }
    Ok(picked)
}

#[cfg(test)]
mod tests {
    use super::pick_points;

    #[test]
    fn points_of_a_vector() {
        let values = [1.0, 2.0, 3.0, 4.0];
        assert_eq!(pick_points(&values, &[]).unwrap(), values.to_vec());
        assert_eq!(pick_points(&values, &[3, 0]).unwrap(), vec![4.0, 1.0]);
        // One past the end, and a non-finite value
        assert!(pick_points(&values, &[4]).unwrap_err().to_string().contains("has 4 points"));
        assert!(pick_points(&[1.0, f64::NAN], &[1]).is_err());
    }

    #[test]
    fn cpu_time_of_a_stat_line() {
        let line = "4242 (utsig worker) R 1 2 3 4 5 6 7 8 9 10 250 37 0 0 20 0 2 0 99 1000 200";
        assert_eq!(super::parse_cpu_seconds(line), Some(2.87));
        assert_eq!(super::parse_cpu_seconds("4242 (utsig) R 1 2 3 4 5 6 7 8 9 10 x 37"), None);
        assert_eq!(super::parse_cpu_seconds("4242 (utsig) R 1 2"), None);
        assert_eq!(super::parse_cpu_seconds(""), None);
        assert!(super::cpu_seconds().is_some());
    }
}
