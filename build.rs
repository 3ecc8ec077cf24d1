// Stamps of the code that turns a job into numbers (for the result cache key) and of the code
// that makes the device table.

use sha2::{Digest, Sha256};
use std::fs;

// The parent side (characterise.rs, stimulus.rs, mc/) builds each job, and every job field that
// decides a result is already in the cache key, so only the worker's side is hashed here: the
// worker loop, the ngspice binding, the list of harmless warnings (which decides whether a run
// fails), the crossing and integral search, the job and outcome types, the Edge they use and the
// worker's entry in main.rs. Cargo.toml and Cargo.lock are hashed too
// because serde_json's version and features decide how the numbers cross the pipe.
const WORKER_SOURCES: &[&str] = &[
    "src/spice/worker.rs",
    "src/spice/session.rs",
    "src/spice/warnings.rs",
    "src/spice/ffi.rs",
    "src/spice/measure.rs",
    "src/spice/job.rs",
    "src/liberty/names.rs",
    "src/main.rs",
    "Cargo.toml",
    "Cargo.lock",
];

// The code that turns the device sweep's outcomes into build/device/lut.json; a change makes
// `utsig run` build the table again.
const DEVICE_SOURCES: &[&str] = &["src/device/sweep.rs", "src/device/table.rs", "src/device/stats.rs", "src/device/lut.rs", "src/device/fit.rs", "src/kit/mismatch.rs", "src/mc/stats.rs"];

fn stamp(sources: &[&str]) -> String {
    let mut hasher = Sha256::new();
    for path in sources {
        println!("cargo:rerun-if-changed={path}");
        let bytes = fs::read(path).unwrap_or_else(|error| panic!("cannot read {path} for a code stamp: {error}"));
        hasher.update((path.len() as u64).to_le_bytes());
        hasher.update(path.as_bytes());
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(&bytes);
    }
    hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

fn main() {
    println!("cargo:rustc-env=UTSIG_WORKER_STAMP={}", stamp(WORKER_SOURCES));
    println!("cargo:rustc-env=UTSIG_DEVICE_STAMP={}", stamp(DEVICE_SOURCES));
}
