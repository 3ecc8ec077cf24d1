//! The parent's side of the workers: spreads jobs over `jobs` worker processes by JSON lines,
//! sends the jobs of a deck to the worker that has it loaded, serves repeated work from the cache,
//! and shows progress by count (done/total, runs, cache hits, model loads).
//!
//! A worker that dies fails the job it was running, with a message naming it; its slot starts a
//! new worker (at most [`RESTARTS`] times) and the other jobs go on.

use super::job::{deck_hash, Job, Outcome, Reply};
use crate::cache::{Cache, CacheKey, WORKER_STAMP};
use anyhow::{anyhow, Context, Result};
use std::collections::{HashMap, VecDeque};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::{Arc, Mutex};

/// How many times a slot starts a new worker after one died.
pub const RESTARTS: usize = 3;

/// A worker takes up another deck (a model load, some seconds) only while that deck has at least
/// this many jobs left for each worker that has it loaded already; else it waits for its own
/// deck's jobs or ends its turn. A run is a fraction of a second, a load several seconds.
pub const JOBS_PER_LOAD: usize = 16;

/// What the cache key holds beside the job: the ngspice version and the model files' stamps.
#[derive(Clone, Debug)]
pub struct KeyContext {
    pub ngspice_version: String,
    pub model_files: Vec<(String, u64, i64, u32)>,
}

/// Counts for the stage's report and the benchmark.
#[derive(Default, Debug)]
pub struct Counts {
    pub runs: AtomicU64,
    pub cache_hits: AtomicU64,
    pub model_loads: AtomicU64,
    pub failures: AtomicU64,
    pub worker_deaths: AtomicU64,
}

impl Counts {
    pub fn runs(&self) -> u64 {
        self.runs.load(Ordering::SeqCst)
    }
    pub fn cache_hits(&self) -> u64 {
        self.cache_hits.load(Ordering::SeqCst)
    }
    pub fn model_loads(&self) -> u64 {
        self.model_loads.load(Ordering::SeqCst)
    }
}

pub struct Pool {
    /// The worker processes, kept between calls of `run` with their decks loaded.
    pub slots: Vec<Mutex<Slot>>,
    pub runs_dir: PathBuf,
    pub executable: PathBuf,
    pub cache: Option<Arc<Cache>>,
    pub key_context: KeyContext,
    pub counts: Arc<Counts>,
    /// Print progress lines to standard error.
    pub show_progress: bool,
}

/// One job slot: its worker process, if started, and how often it died.
#[derive(Default)]
pub struct Slot {
    worker: Option<Worker>,
    restarts: usize,
}

impl Pool {
    /// `workers` empty slots.
    pub fn slots(workers: usize) -> Vec<Mutex<Slot>> {
        (0..workers.max(1)).map(|_| Mutex::new(Slot::default())).collect()
    }
}

struct Queue {
    by_deck: HashMap<String, VecDeque<usize>>,
    /// How many slots have each deck loaded.
    holders: HashMap<String, usize>,
}

impl Queue {
    /// The next job for a worker whose loaded deck is `loaded`: one of that deck if any is left;
    /// else one of the deck with the most jobs left per holder, if it has enough to pay for a load
    /// or no worker holds it.
    fn take(&mut self, loaded: Option<&str>) -> Option<usize> {
        if let Some(deck) = loaded {
            if let Some(index) = self.by_deck.get_mut(deck).and_then(|queue| queue.pop_front()) {
                return Some(index);
            }
        }
        let (deck, _) = self
            .by_deck
            .iter()
            .filter(|(_, queue)| !queue.is_empty())
            .map(|(deck, queue)| (deck, queue.len(), self.holders.get(deck).copied().unwrap_or(0)))
            .filter(|(_, left, holders)| *holders == 0 || *left >= JOBS_PER_LOAD * holders)
            .map(|(deck, left, holders)| (deck.clone(), left / (holders + 1)))
            .max_by(|a, b| a.1.cmp(&b.1).then(b.0.cmp(&a.0)))?;
        if let Some(old) = loaded {
            if let Some(count) = self.holders.get_mut(old) {
                *count = count.saturating_sub(1);
            }
        }
        *self.holders.entry(deck.clone()).or_default() += 1;
        self.by_deck.get_mut(&deck).unwrap().pop_front()
    }
}

struct Worker {
    child: Child,
    stdin: ChildStdin,
    stdout: BufReader<ChildStdout>,
    loaded: Option<String>,
}

impl Worker {
    fn start(executable: &Path, folder: &Path) -> Result<Worker> {
        std::fs::create_dir_all(folder)?;
        let stderr = std::fs::File::create(folder.join("worker.stderr"))?;
        let mut child = Command::new(executable)
            .arg("worker")
            .arg("--folder")
            .arg(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(stderr))
            .spawn()
            .with_context(|| format!("cannot start {} worker", executable.display()))?;
        let stdin = child.stdin.take().unwrap();
        let stdout = BufReader::new(child.stdout.take().unwrap());
        Ok(Worker { child, stdin, stdout, loaded: None })
    }

    /// Send a job and wait for its reply; an error means the worker is gone.
    fn ask(&mut self, job: &Job) -> Result<Reply> {
        let mut line = serde_json::to_string(job)?;
        line.push('\n');
        self.stdin.write_all(line.as_bytes())?;
        self.stdin.flush()?;
        let mut answer = String::new();
        if self.stdout.read_line(&mut answer)? == 0 {
            let status = self.child.wait().map(|status| status.to_string()).unwrap_or_else(|error| error.to_string());
            return Err(anyhow!("the worker ended ({status})"));
        }
        let reply: Reply = serde_json::from_str(&answer).with_context(|| format!("the worker answered a line that is no reply: {}", answer.trim()))?;
        if reply.id != job.id {
            return Err(anyhow!("the worker answered job {} for job {}", reply.id, job.id));
        }
        Ok(reply)
    }
}

impl Drop for Worker {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

impl Pool {
    /// The cache key of a job: deck, sweep (setup, analysis and point limit), measurements, seed,
    /// ngspice version, model files and the worker code's stamp. The id and label only name the
    /// job, so they are left out.
    pub fn key(&self, job: &Job) -> CacheKey {
        let mut sweep = job.setup.clone();
        sweep.push(job.analysis.clone());
        sweep.push(format!("point_limit {}", job.point_limit));
        let measurement = serde_json::to_string(&(&job.crossings, &job.integrals, &job.reads)).expect("measurements serialise");
        CacheKey {
            deck: job.deck.join("\n"),
            sweep,
            measurement,
            seed: job.seed,
            ngspice_version: self.key_context.ngspice_version.clone(),
            model_files: self.key_context.model_files.clone(),
            worker_stamp: WORKER_STAMP.to_string(),
        }
    }

    /// Run every job; the answers come back in the jobs' order, each an outcome or an error
    /// naming its job.
    pub fn run(&self, stage: &str, jobs: &[Job]) -> Vec<Result<Outcome, String>> {
        let total = jobs.len();
        let mut results: Vec<Option<Result<Outcome, String>>> = vec![None; total];
        let mut keys = vec![String::new(); total];
        let done = AtomicU64::new(0);
        let mut by_deck: HashMap<String, VecDeque<usize>> = HashMap::new();
        for (index, job) in jobs.iter().enumerate() {
            keys[index] = self.key(job).hash();
            if let Some(cache) = &self.cache {
                if let Some(outcome) = cache.get::<Outcome>(&keys[index]) {
                    results[index] = Some(Ok(outcome));
                    self.counts.cache_hits.fetch_add(1, Ordering::SeqCst);
                    done.fetch_add(1, Ordering::SeqCst);
                    continue;
                }
            }
            by_deck.entry(deck_hash(&job.deck)).or_default().push_back(index);
        }
        let mut holders: HashMap<String, usize> = HashMap::new();
        for slot in &self.slots {
            if let Some(deck) = slot.lock().unwrap().worker.as_ref().and_then(|worker| worker.loaded.clone()) {
                *holders.entry(deck).or_default() += 1;
            }
        }
        let queue = Mutex::new(Queue { by_deck, holders });
        let results = Mutex::new(results);
        let step = (total / 20).max(1) as u64;
        self.progress(stage, done.load(Ordering::SeqCst), total);
        std::thread::scope(|scope| {
            for (number, slot) in self.slots.iter().enumerate() {
                let (queue, results, keys, done) = (&queue, &results, &keys, &done);
                scope.spawn(move || {
                    let folder = self.runs_dir.join(format!("w{number:02}"));
                    let mut slot = slot.lock().unwrap();
                    loop {
                        if slot.worker.is_none() && slot.restarts > RESTARTS {
                            // This slot gives up; the jobs left go to the others, or fail below.
                            break;
                        }
                        let loaded = slot.worker.as_ref().and_then(|worker| worker.loaded.clone());
                        let Some(index) = queue.lock().unwrap().take(loaded.as_deref()) else { break };
                        let job = &jobs[index];
                        let answer = self.one(job, &mut slot, &folder);
                        if let (Ok(outcome), Some(cache)) = (&answer, &self.cache) {
                            if let Err(error) = cache.put(&keys[index], outcome) {
                                eprintln!("warning: cannot store {} in the cache: {error:#}", job.label);
                            }
                        }
                        if answer.is_err() {
                            self.counts.failures.fetch_add(1, Ordering::SeqCst);
                        }
                        results.lock().unwrap()[index] = Some(answer);
                        let now = done.fetch_add(1, Ordering::SeqCst) + 1;
                        if now % step == 0 || now as usize == total {
                            self.progress(stage, now, total);
                        }
                    }
                });
            }
        });
        // Jobs that no slot would take (every holder busy elsewhere, a deck too short to load
        // twice) are run by the first slot able to.
        let left: Vec<usize> = queue.into_inner().unwrap().by_deck.into_values().flatten().collect();
        let mut results = results;
        for index in left {
            let mut taken = None;
            for (number, slot) in self.slots.iter().enumerate() {
                let mut slot = slot.lock().unwrap();
                if slot.worker.is_some() || slot.restarts <= RESTARTS {
                    taken = Some(self.one(&jobs[index], &mut slot, &self.runs_dir.join(format!("w{number:02}"))));
                    break;
                }
            }
            if let (Some(Ok(outcome)), Some(cache)) = (&taken, &self.cache) {
                let _ = cache.put(&keys[index], outcome);
            }
            results.get_mut().unwrap()[index] = taken;
        }
        results
            .into_inner()
            .unwrap()
            .into_iter()
            .enumerate()
            .map(|(index, found)| found.unwrap_or_else(|| Err(format!("{}: no worker was left to run it", jobs[index].label))))
            .collect()
    }

    fn one(&self, job: &Job, slot: &mut Slot, folder: &Path) -> Result<Outcome, String> {
        if slot.worker.is_none() {
            if slot.restarts > RESTARTS {
                return Err(format!("{}: the worker in {} died {} times", job.label, folder.display(), slot.restarts));
            }
            match Worker::start(&self.executable, folder) {
                Ok(started) => slot.worker = Some(started),
                Err(error) => {
                    slot.restarts += 1;
                    return Err(format!("{}: {error:#}", job.label));
                }
            }
        }
        let running = slot.worker.as_mut().unwrap();
        match running.ask(job) {
            Ok(reply) => {
                self.counts.runs.fetch_add(1, Ordering::SeqCst);
                if reply.loaded_deck {
                    self.counts.model_loads.fetch_add(1, Ordering::SeqCst);
                }
                running.loaded = if reply.error.is_none() { Some(deck_hash(&job.deck)) } else { None };
                match (reply.outcome, reply.error) {
                    (Some(outcome), None) => Ok(outcome),
                    (_, Some(error)) => Err(format!("{}: {error}", job.label)),
                    (None, None) => Err(format!("{}: the worker answered neither an outcome nor an error", job.label)),
                }
            }
            Err(error) => {
                slot.worker = None;
                slot.restarts += 1;
                self.counts.worker_deaths.fetch_add(1, Ordering::SeqCst);
                Err(format!("{}: the worker in {} died while running it: {error:#}", job.label, folder.display()))
            }
        }
    }

    fn progress(&self, stage: &str, done: u64, total: usize) {
        if self.show_progress {
            eprintln!(
                "{stage}: {done}/{total} jobs done, {} ngspice runs, {} cache hits, {} model loads",
                self.counts.runs(),
                self.counts.cache_hits(),
                self.counts.model_loads()
            );
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::job::Job;

    fn job(id: u64, label: &str, deck: &str) -> Job {
        Job {
            id,
            label: label.to_string(),
            deck: vec![format!("* {deck}"), ".end".to_string()],
            seed: None,
            setup: Vec::new(),
            analysis: "tran 1p 1n".to_string(),
            point_limit: 10,
            crossings: Vec::new(),
            integrals: Vec::new(),
            reads: Vec::new(),
        }
    }

    fn pool(workers: usize, folder: &Path) -> Pool {
        Pool {
            slots: Pool::slots(workers),
            runs_dir: folder.to_path_buf(),
            executable: Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pool/fake_worker.py"),
            cache: None,
            key_context: KeyContext { ngspice_version: "45".into(), model_files: Vec::new() },
            counts: Arc::new(Counts::default()),
            show_progress: false,
        }
    }

    fn sample_job(id: u64) -> Job {
        use crate::cell::arc::Edge;
        use crate::spice::measure::{CrossingSpec, IntegralSpec, Occurrence};
        Job {
            id,
            label: format!("clkbuf_4 A->X sample {id}"),
            deck: vec!["* arc deck".into(), "xdut a x vpwr vgnd sky130_fd_sc_hd__clkbuf_4".into(), ".end".into()],
            seed: Some(20261219),
            setup: vec!["alter va pwl = [ 0 0 1e-9 0 1.0878e-9 1.8 ]".into(), "alter cload 10.6f".into()],
            analysis: "tran 1e-12 6e-9".into(),
            point_limit: 200_000,
            crossings: vec![
                CrossingSpec { vector: "v(x)".into(), level_v: 0.9, edge: Edge::Rise, after_s: 1e-9, occurrence: Occurrence::First },
                CrossingSpec { vector: "v(x)".into(), level_v: 0.9, edge: Edge::Fall, after_s: 3e-9, occurrence: Occurrence::First },
            ],
            integrals: vec![IntegralSpec { vector: "i(vdd)".into(), from_s: 1e-9, to_s: 3e-9 }],
            reads: vec!["@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]".into()],
        }
    }

    #[test]
    fn equal_jobs_give_equal_keys() {
        let pool = pool(1, Path::new("unused"));
        let key = pool.key(&sample_job(1));
        // Id and label only name a job.
        assert_eq!(pool.key(&sample_job(7)), key);
        assert_eq!(pool.key(&sample_job(7)).hash(), key.hash());
        assert_eq!(key.seed, Some(20261219));
        assert_eq!(key.worker_stamp, WORKER_STAMP);
        assert_eq!(key.ngspice_version, "45");
    }

    #[test]
    fn jobs_that_differ_in_one_thing_give_different_keys() {
        let ours = pool(1, Path::new("unused"));
        let base = sample_job(1);
        let one_ulp_up = |value: f64| f64::from_bits(value.to_bits() + 1);
        let mut changes: Vec<(&str, Job)> = Vec::new();
        let mut change = |what, edit: &dyn Fn(&mut Job)| {
            let mut job = base.clone();
            edit(&mut job);
            changes.push((what, job));
        };
        change("seed", &|job| job.seed = Some(20261220));
        change("seed (none)", &|job| job.seed = None);
        change("one setup value", &|job| job.setup[1] = "alter cload 10.7f".into());
        change("setup order", &|job| job.setup.reverse());
        change("analysis", &|job| job.analysis = "tran 1e-12 7e-9".into());
        change("point limit", &|job| job.point_limit += 1);
        change("crossing level", &|job| job.crossings[0].level_v = one_ulp_up(0.9));
        change("crossing edge", &|job| job.crossings[1].edge = crate::cell::arc::Edge::Rise);
        change("crossing start", &|job| job.crossings[1].after_s = 3.1e-9);
        change("crossing occurrence", &|job| job.crossings[0].occurrence = crate::spice::measure::Occurrence::Last);
        change("crossing vector", &|job| job.crossings[0].vector = "v(a)".into());
        change("crossing order", &|job| job.crossings.reverse());
        change("integral window", &|job| job.integrals[0].to_s = 3.5e-9);
        change("reads", &|job| job.reads.clear());
        change("deck", &|job| job.deck[1] = "xdut a x vpwr vgnd sky130_fd_sc_hd__clkbuf_2".into());
        let base_hash = ours.key(&base).hash();
        let mut seen = vec![base_hash.clone()];
        for (what, job) in &changes {
            let hash = ours.key(job).hash();
            assert_ne!(hash, base_hash, "jobs that differ only in {what} share a cache key");
            assert!(!seen.contains(&hash), "{what}: a key met before");
            seen.push(hash);
        }

        // Another ngspice or model file, same job.
        let mut other = pool(1, Path::new("unused"));
        other.key_context.ngspice_version = "44".into();
        assert_ne!(other.key(&base).hash(), base_hash);
        other.key_context = ours.key_context.clone();
        other.key_context.model_files.push(("/kit/sky130.lib.spice".into(), 1, 2, 3));
        assert_ne!(other.key(&base).hash(), base_hash);
    }

    #[test]
    fn a_dead_worker_fails_its_job_and_the_rest_go_on() {
        let folder = std::env::temp_dir().join(format!("utsig-pool-test-{}", std::process::id()));
        let pool = pool(2, &folder);
        let jobs: Vec<Job> = (0..12).map(|id| job(id, if id == 5 { "job 5 (die)" } else { "a job" }, "one deck")).collect();
        let answers = pool.run("test", &jobs);
        for (id, answer) in answers.iter().enumerate() {
            if id == 5 {
                let error = answer.as_ref().unwrap_err();
                assert!(error.contains("job 5 (die)") && error.contains("died"), "{error}");
            } else {
                assert_eq!(answer.as_ref().unwrap().crossings_s, vec![id as f64]);
            }
        }
        assert_eq!(pool.counts.worker_deaths.load(Ordering::SeqCst), 1);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn jobs_of_a_loaded_deck_stay_with_its_worker() {
        let mut queue = Queue { by_deck: HashMap::new(), holders: HashMap::new() };
        queue.by_deck.insert("a".into(), (0..3).collect());
        queue.by_deck.insert("b".into(), (3..33).collect());
        queue.holders.insert("a".into(), 1);
        queue.holders.insert("b".into(), 1);
        // A worker holding deck a takes a's jobs first, though b has more left.
        assert_eq!(queue.take(Some("a")), Some(0));
        // A fresh worker joins b, which has enough jobs for a second load (30 >= 16 x 1).
        assert_eq!(queue.take(None), Some(3));
        assert_eq!(queue.holders["b"], 2);
        // With 29 left and two holders, a third load is not worth it (29 < 16 x 2): nothing.
        assert_eq!(queue.take(Some("c")), None);
        // A deck no worker holds is taken up whatever its length.
        queue.by_deck.insert("d".into(), VecDeque::from(vec![99]));
        assert_eq!(queue.take(Some("c")), Some(99));
    }
}
