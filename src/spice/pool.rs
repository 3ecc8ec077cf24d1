//! The parent's side of the workers. Jobs go as JSON lines to `jobs` worker processes, and a
//! worker keeps to the deck it has loaded until that deck has no job queued; then it moves to
//! another deck in a fresh process, so no worker waits while any job is queued. Repeated work is
//! served from the cache, and progress is shown by count (done/total, runs, cache hits, loads).
//! A Monte Carlo streams its jobs: each is built when a worker is about to need it, a few ahead.
//!
//! A worker that dies fails the job it was running, with a message naming it; its slot starts a
//! new worker (at most [`RESTARTS`] times) and the other jobs go on.

use super::job::{deck_hash, Job, Outcome, Reply};
use crate::cache::{Cache, CacheKey, WORKER_STAMP};
use anyhow::{anyhow, Context, Result};
use std::borrow::Borrow;
use std::collections::{HashMap, VecDeque};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::{Arc, Mutex};

/// How many times a slot starts a new worker after one died.
pub const RESTARTS: usize = 3;

/// Jobs a streamed run draws beyond one a worker, so a worker that finishes finds the next job
/// waiting.
pub const STREAM_QUEUE: usize = 4;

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
    pub cache_write_failures: AtomicU64,
    /// Workers' CPU time on the jobs they ran, in microseconds
    pub cpu_us: AtomicU64,
    pub cpu_unknown: AtomicU64,
}

impl Counts {
    pub fn runs(&self) -> u64 {
        self.runs.load(Ordering::SeqCst)
    }
    pub fn add_cpu(&self, seconds: Option<f64>) {
        match seconds {
            Some(seconds) if seconds.is_finite() && seconds >= 0.0 => {
                self.cpu_us.fetch_add((seconds * 1e6).round() as u64, Ordering::SeqCst);
            }
            _ => {
                self.cpu_unknown.fetch_add(1, Ordering::SeqCst);
            }
        }
    }
    /// Workers' CPU seconds on the jobs they ran (none for cache hits)
    pub fn cpu_s(&self) -> f64 {
        self.cpu_us.load(Ordering::SeqCst) as f64 * 1e-6
    }
    /// Jobs whose worker could not tell its CPU time
    pub fn cpu_unknown(&self) -> u64 {
        self.cpu_unknown.load(Ordering::SeqCst)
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

impl Slot {
    /// The hash of the deck its worker holds loaded.
    fn loaded(&self) -> Option<String> {
        self.worker.as_ref().and_then(|worker| worker.loaded.clone())
    }
}

impl Pool {
    /// A pool of `workers` slots, none started yet, with fresh counts and no progress lines.
    pub fn new(workers: usize, runs_dir: PathBuf, executable: PathBuf, cache: Option<Arc<Cache>>, key_context: KeyContext) -> Pool {
        Pool { slots: Pool::slots(workers), runs_dir, executable, cache, key_context, counts: Arc::new(Counts::default()), show_progress: false }
    }

    /// `workers` empty slots.
    pub fn slots(workers: usize) -> Vec<Mutex<Slot>> {
        (0..workers.max(1)).map(|_| Mutex::new(Slot::default())).collect()
    }
}

/// A run's jobs in hand: drawn and waiting for a worker (with the cache key), the queue of those
/// by deck, how many are drawn and not yet answered, and the answer of every job drawn so far.
struct Feed<I, J> {
    jobs: std::iter::Fuse<I>,
    queue: Queue,
    waiting: HashMap<usize, (J, String)>,
    open: usize,
    results: Vec<Option<Result<Outcome, String>>>,
}

/// The jobs not yet taken, by deck, and how many workers hold each deck loaded.
struct Queue {
    by_deck: HashMap<String, VecDeque<usize>>,
    holders: HashMap<String, usize>,
}

impl Queue {
    /// The next job for a worker that holds `loaded`, and the job's deck. A worker stays with
    /// its own deck while that has jobs queued. Otherwise it loads a deck that no worker holds,
    /// earliest job first, so a sweep's nominal job starts at once. Failing that, it joins the
    /// deck with the most jobs queued per holder. While any job is queued, every worker gets one.
    fn take(&mut self, loaded: Option<&str>) -> Option<(usize, String)> {
        if let Some(deck) = loaded {
            if let Some(index) = self.by_deck.get_mut(deck).and_then(VecDeque::pop_front) {
                return Some((index, deck.to_string()));
            }
        }
        let holders = |deck: &str| self.holders.get(deck).copied().unwrap_or(0);
        let (deck, _, _) = self
            .by_deck
            .iter()
            .filter_map(|(deck, queue)| queue.front().map(|first| (deck.clone(), queue.len(), *first)))
            .min_by(|a, b| {
                let (held_a, held_b) = (holders(&a.0), holders(&b.0));
                (held_a > 0)
                    .cmp(&(held_b > 0))
                    .then((b.1 * held_a).cmp(&(a.1 * held_b)))
                    .then(a.2.cmp(&b.2))
            })?;
        if let Some(old) = loaded {
            self.release(old);
        }
        *self.holders.entry(deck.clone()).or_default() += 1;
        let index = self.by_deck.get_mut(&deck)?.pop_front()?;
        Some((index, deck))
    }

    /// After a job on `deck`: a worker left holding something else, or nothing (its job failed
    /// or it died), no longer counts as a holder of `deck`.
    fn finish(&mut self, deck: &str, loaded: Option<&str>) {
        if loaded != Some(deck) {
            self.release(deck);
        }
    }

    fn release(&mut self, deck: &str) {
        if let Some(count) = self.holders.get_mut(deck) {
            *count = count.saturating_sub(1);
        }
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
        if job.mismatch_off {
            sweep.push("mismatch off".to_string());
        }
        if job.fresh_load {
            sweep.push("fresh load".to_string());
        }
        let measurement = serde_json::to_string(&(&job.crossings, &job.integrals, &job.reads, &job.vectors, &job.vector_points, &job.reads_after)).expect("measurements serialise");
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
    /// naming its job. Every job is in view from the start, so the deck order is chosen over the
    /// whole list.
    pub fn run(&self, stage: &str, jobs: &[Job]) -> Vec<Result<Outcome, String>> {
        self.drive(stage, jobs.iter(), usize::MAX)
    }

    /// Run jobs drawn from `jobs` as workers come free, with at most [`Pool::ahead`] drawn and
    /// not yet answered, so a long Monte Carlo never holds its jobs in memory. The answers come
    /// back in the jobs' order, as from [`Pool::run`].
    pub fn stream<J: Borrow<Job> + Send>(&self, stage: &str, jobs: impl ExactSizeIterator<Item = J> + Send) -> Vec<Result<Outcome, String>> {
        self.drive(stage, jobs, self.ahead())
    }

    /// How many jobs a streamed run draws ahead of its answers: one a worker and a short queue.
    pub fn ahead(&self) -> usize {
        self.slots.len() + STREAM_QUEUE
    }

    fn drive<J: Borrow<Job> + Send>(&self, stage: &str, jobs: impl ExactSizeIterator<Item = J> + Send, ahead: usize) -> Vec<Result<Outcome, String>> {
        let total = jobs.len();
        let done = AtomicU64::new(0);
        let step = (total / 20).max(1) as u64;
        let count_done = || {
            let now = done.fetch_add(1, Ordering::SeqCst) + 1;
            if now % step == 0 || now as usize == total {
                self.progress(stage, now, total);
            }
        };
        let mut holders: HashMap<String, usize> = HashMap::new();
        for slot in &self.slots {
            if let Some(deck) = slot.lock().unwrap().loaded() {
                *holders.entry(deck).or_default() += 1;
            }
        }
        let mut feed = Feed { jobs: jobs.fuse(), queue: Queue { by_deck: HashMap::new(), holders }, waiting: HashMap::new(), open: 0, results: Vec::new() };
        let hits = self.draw(&mut feed, ahead);
        done.fetch_add(hits as u64, Ordering::SeqCst);
        self.progress(stage, done.load(Ordering::SeqCst), total);
        let feed = Mutex::new(feed);
        std::thread::scope(|scope| {
            for (number, slot) in self.slots.iter().enumerate() {
                let (feed, count_done) = (&feed, &count_done);
                scope.spawn(move || {
                    let folder = self.runs_dir.join(format!("w{number:02}"));
                    let mut slot = slot.lock().unwrap();
                    loop {
                        // A slot whose worker died too often stops; the other slots take its share.
                        if slot.worker.is_none() && slot.restarts > RESTARTS {
                            break;
                        }
                        let loaded = slot.loaded();
                        let (index, deck, job, key) = {
                            let mut feed = feed.lock().unwrap();
                            for _ in 0..self.draw(&mut feed, ahead) {
                                count_done();
                            }
                            let Some((index, deck)) = feed.queue.take(loaded.as_deref()) else { break };
                            let (job, key) = feed.waiting.remove(&index).expect("a queued job is waiting");
                            (index, deck, job, key)
                        };
                        let job = job.borrow();
                        let answer = self.one(job, &deck, &mut slot, &folder);
                        feed.lock().unwrap().queue.finish(&deck, slot.loaded().as_deref());
                        match &answer {
                            Ok(outcome) => self.keep(&key, job, outcome),
                            Err(_) => {
                                self.counts.failures.fetch_add(1, Ordering::SeqCst);
                            }
                        }
                        {
                            let mut feed = feed.lock().unwrap();
                            feed.results[index] = Some(answer);
                            feed.open -= 1;
                        }
                        count_done();
                    }
                });
            }
        });

        // Jobs are left over only when every slot has stopped.
        let Feed { jobs, waiting, mut results, .. } = feed.into_inner().unwrap();
        let left = |job: &Job| Err(format!("{}: no worker was left to run it", job.label));
        for (index, (job, _)) in waiting {
            results[index] = Some(left(job.borrow()));
        }
        let mut answers: Vec<Result<Outcome, String>> = results.into_iter().map(|found| found.expect("every drawn job is answered")).collect();
        answers.extend(jobs.map(|job| left(job.borrow())));
        answers
    }

    /// Draw jobs until `ahead` are open or the jobs run out. A job found in the cache is answered
    /// at once and holds no place; the count of those is returned.
    fn draw<I: Iterator<Item = J>, J: Borrow<Job>>(&self, feed: &mut Feed<I, J>, ahead: usize) -> usize {
        let mut hits = 0;
        while feed.open < ahead {
            let Some(job) = feed.jobs.next() else { break };
            let index = feed.results.len();
            let key = self.key(job.borrow()).hash();
            if let Some(outcome) = self.cache.as_ref().and_then(|cache| cache.get::<Outcome>(&key)) {
                feed.results.push(Some(Ok(outcome)));
                self.counts.cache_hits.fetch_add(1, Ordering::SeqCst);
                hits += 1;
                continue;
            }
            feed.results.push(None);
            feed.queue.by_deck.entry(deck_hash(&job.borrow().deck)).or_default().push_back(index);
            feed.waiting.insert(index, (job, key));
            feed.open += 1;
        }
        hits
    }

    /// Store an outcome in the cache. A failed write costs only a later rerun, so the job keeps
    /// its outcome and we warn.
    fn keep(&self, key: &str, job: &Job, outcome: &Outcome) {
        if let Some(cache) = &self.cache {
            if let Err(error) = cache.put(key, outcome) {
                self.counts.cache_write_failures.fetch_add(1, Ordering::SeqCst);
                eprintln!("warning: cannot store {} in the cache: {error:#}", job.label);
            }
        }
    }

    fn one(&self, job: &Job, deck: &str, slot: &mut Slot, folder: &Path) -> Result<Outcome, String> {
        // Another deck goes to a fresh process. ngspice keeps something of every circuit it has
        // loaded, even after remcirc, and each later load of the kit's models is slower (in
        // ngspice -b a second load took 1.8 times the first), while a new worker starts at once.
        if slot.loaded().is_some_and(|loaded| loaded != deck) {
            slot.worker = None;
        }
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
                self.counts.add_cpu(reply.cpu_s);
                if reply.loaded_deck {
                    self.counts.model_loads.fetch_add(1, Ordering::SeqCst);
                }
                running.loaded = if reply.error.is_none() { Some(deck.to_string()) } else { None };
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
            mismatch_off: false,
            setup: Vec::new(),
            analysis: "tran 1p 1n".to_string(),
            point_limit: 10,
            crossings: Vec::new(),
            integrals: Vec::new(),
            reads: Vec::new(),
            vectors: Vec::new(),
            vector_points: Vec::new(),
            fresh_load: false,
            reads_after: Vec::new(),
        }
    }

    fn pool(workers: usize, folder: &Path) -> Pool {
        let fake_worker = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pool/fake_worker.py");
        Pool::new(workers, folder.to_path_buf(), fake_worker, None, KeyContext { ngspice_version: "45".into(), model_files: Vec::new() })
    }

    fn sample_job(id: u64) -> Job {
        use crate::liberty::Edge;
        use crate::spice::measure::{CrossingSpec, IntegralSpec, Occurrence};
        Job {
            id,
            label: format!("clkbuf_4 A->X sample {id}"),
            deck: vec!["* arc deck".into(), "xdut a x vpwr vgnd sky130_fd_sc_hd__clkbuf_4".into(), ".end".into()],
            seed: Some(20261219),
            mismatch_off: false,
            setup: vec!["alter va pwl = [ 0 0 1e-9 0 1.0878e-9 1.8 ]".into(), "alter cload 10.6f".into()],
            analysis: "tran 1e-12 6e-9".into(),
            point_limit: 200_000,
            crossings: vec![
                CrossingSpec { vector: "v(x)".into(), level_v: 0.9, edge: Edge::Rise, after_s: 1e-9, occurrence: Occurrence::First },
                CrossingSpec { vector: "v(x)".into(), level_v: 0.9, edge: Edge::Fall, after_s: 3e-9, occurrence: Occurrence::First },
            ],
            integrals: vec![IntegralSpec { vector: "i(vdd)".into(), from_s: 1e-9, to_s: 3e-9 }],
            reads: vec!["@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]".into()],
            vectors: Vec::new(),
            vector_points: Vec::new(),
            fresh_load: false,
            reads_after: Vec::new(),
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
        change("mismatch off", &|job| job.mismatch_off = true);
        change("one setup value", &|job| job.setup[1] = "alter cload 10.7f".into());
        change("setup order", &|job| job.setup.reverse());
        change("analysis", &|job| job.analysis = "tran 1e-12 7e-9".into());
        change("point limit", &|job| job.point_limit += 1);
        change("crossing level", &|job| job.crossings[0].level_v = one_ulp_up(0.9));
        change("crossing edge", &|job| job.crossings[1].edge = crate::liberty::Edge::Rise);
        change("crossing start", &|job| job.crossings[1].after_s = 3.1e-9);
        change("crossing occurrence", &|job| job.crossings[0].occurrence = crate::spice::measure::Occurrence::Last);
        change("crossing vector", &|job| job.crossings[0].vector = "v(a)".into());
        change("crossing order", &|job| job.crossings.reverse());
        change("integral window", &|job| job.integrals[0].to_s = 3.5e-9);
        change("reads", &|job| job.reads.clear());
        change("vectors", &|job| job.vectors.push("i(vd1)".into()));
        change("vector points", &|job| job.vector_points.push(3));
        change("fresh load", &|job| job.fresh_load = true);
        change("reads after the setup", &|job| job.reads_after.push("@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]".into()));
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
    fn a_stream_draws_jobs_only_as_answers_come_back() {
        let folder = std::env::temp_dir().join(format!("utsig-pool-stream-test-{}", std::process::id()));
        let pool = pool(2, &folder);
        let drawn = AtomicU64::new(0);
        let most_ahead = AtomicU64::new(0);
        let jobs = (0..200usize).map(|id| {
            // Answered jobs are counted once their reply is read, so this lead is never more than the real one.
            let answered = pool.counts.runs() + pool.counts.failures.load(Ordering::SeqCst);
            let now = drawn.fetch_add(1, Ordering::SeqCst) + 1;
            most_ahead.fetch_max(now - answered, Ordering::SeqCst);
            job(id as u64, "a job", "one deck")
        });
        let answers = pool.stream("test", jobs);
        assert_eq!(drawn.load(Ordering::SeqCst), 200);
        let lead = most_ahead.load(Ordering::SeqCst);
        assert!(lead <= pool.ahead() as u64 && pool.ahead() == 2 + STREAM_QUEUE, "{lead} jobs drawn ahead of the answers");
        for (id, answer) in answers.iter().enumerate() {
            assert_eq!(answer.as_ref().unwrap().crossings_s, vec![id as f64]);
        }

        // A slice is drawn whole before the first job runs.
        let jobs: Vec<Job> = (0..200).map(|id| job(id, "a job", "one deck")).collect();
        let runs = pool.counts.runs();
        let mut seen = 0;
        let counted = jobs.iter().inspect(|_| {
            assert_eq!(pool.counts.runs(), runs);
            seen += 1;
        });
        assert_eq!(pool.drive("test", counted, usize::MAX).len(), 200);
        assert_eq!(seen, 200);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn a_stream_with_no_worker_left_answers_every_job() {
        let folder = std::env::temp_dir().join(format!("utsig-pool-stream-dead-test-{}", std::process::id()));
        let mut pool = pool(1, &folder);
        pool.executable = folder.join("no-such-worker");
        let answers = pool.stream("test", (0..10usize).map(|id| job(id as u64, &format!("job {id}"), "one deck")));
        assert_eq!(answers.len(), 10);
        // Each start that fails fails its job, until the slot gives up and the rest are left.
        for (id, answer) in answers.iter().enumerate() {
            let error = answer.as_ref().unwrap_err();
            let expected = if id <= RESTARTS { "cannot start" } else { "no worker was left" };
            assert!(error.starts_with(&format!("job {id}: ")) && error.contains(expected), "{error}");
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn another_deck_goes_to_a_fresh_worker() {
        let folder = std::env::temp_dir().join(format!("utsig-pool-switch-test-{}", std::process::id()));
        let pool = pool(1, &folder);
        let jobs = [job(0, "a job", "deck a"), job(1, "a job", "deck a"), job(2, "a job", "deck b"), job(3, "a job", "deck b")];
        let process = |answer: &Result<Outcome, String>| answer.as_ref().unwrap().reads[0];
        let answers = pool.run("test", &jobs);
        assert_eq!(process(&answers[0]), process(&answers[1]));
        assert_ne!(process(&answers[1]), process(&answers[2]));
        assert_eq!(process(&answers[2]), process(&answers[3]));
        // The worker holding deck b stays for the next call, and a replaced worker is no death.
        let again = pool.run("test", &jobs[2..]);
        assert_eq!(process(&again[0]), process(&answers[3]));
        assert_eq!(pool.counts.worker_deaths.load(Ordering::SeqCst), 0);
        std::fs::remove_dir_all(&folder).ok();
    }

    fn queued(decks: &[(&str, std::ops::Range<usize>, usize)]) -> Queue {
        let mut queue = Queue { by_deck: HashMap::new(), holders: HashMap::new() };
        for (deck, jobs, holders) in decks {
            queue.by_deck.insert(deck.to_string(), jobs.clone().collect());
            queue.holders.insert(deck.to_string(), *holders);
        }
        queue
    }

    fn taken(index: usize, deck: &str) -> Option<(usize, String)> {
        Some((index, deck.to_string()))
    }

    #[test]
    fn jobs_of_a_loaded_deck_stay_with_its_worker() {
        let mut queue = queued(&[("a", 0..3, 1), ("b", 3..33, 1)]);
        // Deck a goes on with its holder, though b has more jobs queued.
        assert_eq!(queue.take(Some("a")), taken(0, "a"));
        assert_eq!((queue.holders["a"], queue.holders["b"]), (1, 1));
    }

    #[test]
    fn an_idle_worker_takes_a_queued_job_even_when_a_load_is_dear() {
        // Two jobs of b are left for its one holder; a worker done with a loads b rather than wait.
        let mut queue = queued(&[("a", 0..0, 1), ("b", 1..3, 1)]);
        assert_eq!(queue.take(Some("a")), taken(1, "b"));
        assert_eq!((queue.holders["a"], queue.holders["b"]), (0, 2));
        // A fresh worker joins as well, and only an empty queue sends a worker away.
        assert_eq!(queue.take(None), taken(2, "b"));
        assert_eq!(queue.take(Some("b")), None);
        assert_eq!(queue.take(None), None);
    }

    #[test]
    fn the_nominal_job_goes_first() {
        // Job 0 is the nominal on its own deck; jobs 1 to 200 are the samples on another.
        let mut queue = queued(&[("nominal", 0..1, 0), ("sampled", 1..201, 0)]);
        assert_eq!(queue.take(None), taken(0, "nominal"));
        assert_eq!(queue.take(None), taken(1, "sampled"));
        // The nominal's worker then joins the samples.
        assert_eq!(queue.take(Some("nominal")), taken(2, "sampled"));
        assert_eq!((queue.holders["nominal"], queue.holders["sampled"]), (0, 2));
        // In the other order of job lists, the earliest job of an unheld deck still comes first.
        let mut queue = queued(&[("sampled", 1..201, 0), ("nominal", 0..1, 0)]);
        assert_eq!(queue.take(Some("old")), taken(0, "nominal"));
    }

    #[test]
    fn a_busier_deck_gets_the_next_worker() {
        // 10 jobs for 2 holders against 6 for 1: b has more per holder, in either order of decks.
        let mut queue = queued(&[("a", 0..10, 2), ("b", 10..16, 1)]);
        assert_eq!(queue.take(None), taken(10, "b"));
        let mut queue = queued(&[("b", 0..6, 1), ("a", 6..16, 2)]);
        assert_eq!(queue.take(None), taken(0, "b"));
    }

    #[test]
    fn a_failed_or_dead_worker_lowers_its_decks_holder_count() {
        let mut queue = queued(&[("a", 0..10, 2), ("b", 10..16, 1)]);
        // A worker whose job on a failed (or that died) holds nothing afterwards.
        queue.finish("a", None);
        assert_eq!(queue.holders["a"], 1);
        // Now a has 10 jobs for one holder, more than b's 6, and the next worker goes there.
        assert_eq!(queue.take(None), taken(0, "a"));
        assert_eq!(queue.holders["a"], 2);
        // A job that went well leaves the count alone.
        queue.finish("a", Some("a"));
        assert_eq!(queue.holders["a"], 2);
        // A count never goes below zero.
        queue.finish("b", None);
        queue.finish("b", None);
        assert_eq!(queue.holders["b"], 0);
    }

    #[test]
    fn a_failed_cache_write_warns_and_keeps_the_outcome() {
        let folder = std::env::temp_dir().join(format!("utsig-pool-cache-test-{}", std::process::id()));
        let mut pool = pool(1, &folder.join("runs"));
        let store = folder.join("cache");
        pool.cache = Some(Arc::new(Cache::open(&store).unwrap()));
        // The cache folder turns into a file after opening, so every write fails.
        std::fs::remove_dir_all(&store).unwrap();
        std::fs::write(&store, "not a folder").unwrap();
        let jobs: Vec<Job> = (0..3).map(|id| job(id, "a job", "one deck")).collect();
        let answers = pool.run("test", &jobs);
        for (id, answer) in answers.iter().enumerate() {
            assert_eq!(answer.as_ref().unwrap().crossings_s, vec![id as f64]);
        }
        assert_eq!(pool.counts.cache_write_failures.load(Ordering::SeqCst), 3);
        std::fs::remove_dir_all(&folder).ok();
    }
}
