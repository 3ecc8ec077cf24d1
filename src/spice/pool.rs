//! The parent's side of the workers: spreads jobs over `jobs` worker processes by JSON lines,
//! sends the jobs of a deck to the worker that has it loaded, serves repeated work from the cache,
//! and shows progress by count (done/total, runs, cache hits, model loads).
//!
//! A worker that dies fails the job it was running, with a message naming it; its slot starts a
//! new worker (at most [`RESTARTS`] times) and the other jobs go on.

use super::job::{deck_hash, Job, Outcome, Reply};
use crate::cache::{Cache, CacheKey};
use anyhow::{anyhow, Context, Result};
use std::collections::{HashMap, VecDeque};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::{Arc, Mutex};

/// How many times a slot starts a new worker after one died.
pub const RESTARTS: usize = 3;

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
    pub workers: usize,
    pub runs_dir: PathBuf,
    pub executable: PathBuf,
    pub cache: Option<Arc<Cache>>,
    pub key_context: KeyContext,
    pub counts: Arc<Counts>,
    /// Print progress lines to standard error.
    pub show_progress: bool,
}

struct Queue {
    by_deck: HashMap<String, VecDeque<usize>>,
    left: usize,
}

impl Queue {
    /// The next job for a worker whose loaded deck is `loaded`: one of that deck if any is left,
    /// else one of the deck with the most jobs left.
    fn take(&mut self, loaded: Option<&str>) -> Option<usize> {
        if let Some(deck) = loaded {
            if let Some(index) = self.by_deck.get_mut(deck).and_then(|queue| queue.pop_front()) {
                self.left -= 1;
                return Some(index);
            }
        }
        let deck = self.by_deck.iter().filter(|(_, queue)| !queue.is_empty()).max_by(|a, b| a.1.len().cmp(&b.1.len()).then(b.0.cmp(a.0)))?.0.clone();
        self.left -= 1;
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
    /// The cache key of a job: deck, sweep (seed, setup and analysis), measurements, seed,
    /// ngspice version and model files.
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
        let left = by_deck.values().map(|queue| queue.len()).sum();
        let queue = Mutex::new(Queue { by_deck, left });
        let results = Mutex::new(results);
        let slots = self.workers.max(1).min(left.max(1));
        let step = (total / 20).max(1) as u64;
        self.progress(stage, done.load(Ordering::SeqCst), total);
        std::thread::scope(|scope| {
            for slot in 0..slots {
                let (queue, results, keys, done) = (&queue, &results, &keys, &done);
                scope.spawn(move || {
                    let folder = self.runs_dir.join(format!("w{slot:02}"));
                    let mut worker: Option<Worker> = None;
                    let mut restarts = 0;
                    loop {
                        let loaded = worker.as_ref().and_then(|worker| worker.loaded.clone());
                        let Some(index) = queue.lock().unwrap().take(loaded.as_deref()) else { break };
                        let job = &jobs[index];
                        let answer = self.one(job, &mut worker, &folder, &mut restarts);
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
                        if worker.is_none() && restarts > RESTARTS {
                            // This slot gives up; the jobs left go to the others, or fail below.
                            break;
                        }
                    }
                });
            }
        });
        results
            .into_inner()
            .unwrap()
            .into_iter()
            .enumerate()
            .map(|(index, found)| found.unwrap_or_else(|| Err(format!("{}: no worker was left to run it", jobs[index].label))))
            .collect()
    }

    fn one(&self, job: &Job, worker: &mut Option<Worker>, folder: &Path, restarts: &mut usize) -> Result<Outcome, String> {
        if worker.is_none() {
            if *restarts > RESTARTS {
                return Err(format!("{}: the worker in {} died {} times", job.label, folder.display(), *restarts));
            }
            match Worker::start(&self.executable, folder) {
                Ok(started) => *worker = Some(started),
                Err(error) => {
                    *restarts += 1;
                    return Err(format!("{}: {error:#}", job.label));
                }
            }
        }
        let running = worker.as_mut().unwrap();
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
                *worker = None;
                *restarts += 1;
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
