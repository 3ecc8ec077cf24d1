//! A job for a worker: one analysis on one deck, and what to measure from it. Jobs and their
//! outcomes travel as JSON lines between the parent and `utsig worker` processes.

use super::measure::{CrossingSpec, IntegralSpec};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Job {
    pub id: u64,
    /// Words that name the job in messages: cell, arc, edge and point.
    pub label: String,
    /// The expanded deck, title line first and `.end` last; loaded once per worker and kept.
    pub deck: Vec<String>,
    /// A Monte Carlo sample's seed: the worker runs `setseed N` and `mc_source` before the setup.
    /// The seed must be set before the circuit is parsed again; a `set rndseed` inside .control
    /// comes too late and was seen to give other draws on each run.
    pub seed: Option<u64>,
    /// The nominal point on a Monte Carlo deck: the worker sets the kit's mismatch switch to 0
    /// and parses the circuit again (`alterparam mc_mm_switch=0`, `reset`) before the reads. The
    /// kit's _mm section is its corner section with that switch at 1, so this gives the nominal
    /// circuit without a second model load.
    pub mismatch_off: bool,
    /// Commands run before the analysis: the `alter` lines that set this point's sources and loads. Every job sets all that it
    /// needs, since alters stay in force for the next job on the same deck.
    pub setup: Vec<String>,
    /// The analysis, e.g. `tran 1e-12 6e-9`, run in ngspice's background thread.
    pub analysis: String,
    /// The run fails past this many points: a limit by count, not by seconds.
    pub point_limit: u64,
    pub crossings: Vec<CrossingSpec>,
    pub integrals: Vec<IntegralSpec>,
    /// Values read after the seed and before the setup's alters (device parameters such as
    /// `@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]`): a Monte Carlo sample's draws.
    pub reads: Vec<String>,
    /// Vectors returned after the analysis (a DC sweep's currents, say), each at `vector_points`
    /// (the points' indices; every point when empty).
    pub vectors: Vec<String>,
    pub vector_points: Vec<usize>,
    /// Load the deck afresh before this job, so that `reads` see the deck as written and no
    /// earlier job's alters.
    #[serde(default)]
    pub fresh_load: bool,
    /// Values read after the setup's alters, before the analysis: that an alter landed.
    #[serde(default)]
    pub reads_after: Vec<String>,
}

impl Job {
    /// The SHA-256 of the deck text: jobs with one deck go to the worker that has it loaded.
    pub fn deck_hash(&self) -> String {
        deck_hash(&self.deck)
    }
}

pub fn deck_hash(deck: &[String]) -> String {
    let mut hasher = Sha256::new();
    for line in deck {
        hasher.update((line.len() as u64).to_le_bytes());
        hasher.update(line.as_bytes());
    }
    hex(&hasher.finalize())
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

/// What a job measured: each crossing's time (s), each integral, each read value, the vectors it
/// asked for, and the number of points the analysis computed.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Outcome {
    pub crossings_s: Vec<f64>,
    pub integrals: Vec<f64>,
    pub reads: Vec<f64>,
    /// Each of the job's `vectors` at its `vector_points`.
    pub vectors: Vec<Vec<f64>>,
    pub points: u64,
    /// Each of the job's `reads_after`
    #[serde(default)]
    pub reads_after: Vec<f64>,
}

/// The worker's answer to a job.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Reply {
    pub id: u64,
    pub outcome: Option<Outcome>,
    pub error: Option<String>,
    /// Whether the worker loaded the deck (and so the models) for this job.
    pub loaded_deck: bool,
    /// The worker's CPU seconds (user and system) spent on this job, the deck's load included;
    /// none where the worker could not read its own CPU time.
    #[serde(default)]
    pub cpu_s: Option<f64>,
}
