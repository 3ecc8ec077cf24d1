//! A job that fails in its measurement, after a whole transient, makes the worker load libngspice
//! afresh for the next one. Sixteen such jobs in a row leave the worker alive, with one load each.

use std::path::PathBuf;
use std::sync::atomic::Ordering;
use utsig::liberty::Edge;
use utsig::spice::job::Job;
use utsig::spice::measure::{CrossingSpec, Occurrence};
use utsig::spice::pool::{KeyContext, Pool};

const JOBS: u64 = 16;

#[test]
fn failed_measurements_reload_without_a_crash() {
    let folder = std::env::temp_dir().join(format!("utsig-reload-test-{}", std::process::id()));
    let pool = Pool::new(1, folder.clone(), PathBuf::from(env!("CARGO_BIN_EXE_utsig")), None, KeyContext { ngspice_version: "45".into(), model_files: Vec::new() });
    let counts = pool.counts.clone();
    let deck: Vec<String> = ["* rc low-pass", "vin in 0 pwl(0 0 1p 1)", "r1 in out 1k", "c1 out 0 1p", ".end"].iter().map(|line| line.to_string()).collect();

    // v(out) never reaches 2 V, so every job fails after its transient.
    let jobs: Vec<Job> = (0..JOBS)
        .map(|id| Job {
            id,
            label: format!("unreachable crossing {id}"),
            deck: deck.clone(),
            seed: None,
            mismatch_off: false,
            setup: Vec::new(),
            analysis: "tran 1p 4n".into(),
            point_limit: 1_000_000,
            crossings: vec![CrossingSpec { vector: "v(out)".into(), level_v: 2.0, edge: Edge::Rise, after_s: 0.0, occurrence: Occurrence::First }],
            integrals: Vec::new(),
            reads: Vec::new(),
            vectors: Vec::new(),
            vector_points: Vec::new(),
            fresh_load: false,
            reads_after: Vec::new(),
        })
        .collect();
    let answers = pool.run("reload", &jobs);
    for answer in &answers {
        let error = answer.as_ref().expect_err("a job with an unreachable crossing passed");
        assert!(error.contains("no rise crossing"), "{error}");
    }
    assert_eq!(counts.worker_deaths.load(Ordering::SeqCst), 0, "a worker crashed while loading libngspice afresh");
    assert_eq!(counts.model_loads(), JOBS);
    std::fs::remove_dir_all(&folder).ok();
}
