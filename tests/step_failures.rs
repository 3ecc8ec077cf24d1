//! Runs that failed in the harness while ngspice's step control was under a sync callback. These
//! need the kit ($PDK_ROOT), libngspice and the worker binary, and fail without them.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use utsig::cell::characterise::{self, Road, Setting};
use utsig::cell::kinds::describe;
use utsig::cell::netlist;
use utsig::cell::stimulus::{self, InputEdge, OutputEdge, Sequence, QUICK_SLEW_NS};
use utsig::config::Transient;
use utsig::kit::header::read_header;
use utsig::kit::paths::Kit;
use utsig::liberty::Edge;
use utsig::spice::job::{Job, Outcome};
use utsig::spice::pool::{KeyContext, Pool};

static ONE_AT_A_TIME: Mutex<()> = Mutex::new(());

/// One job of `cell`'s arc deck (the characteriser's road, the kit's tt section) at `transient`,
/// through one worker with no cache. `make` builds the job from the deck and the conditions.
fn run_one(cell: &str, name: &str, transient: Transient, make: &dyn Fn(&[String], &stimulus::Conditions) -> Job) -> (Result<Outcome, String>, Vec<String>) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the kit: set PDK_ROOT");
    let header = read_header(&kit.liberty("tt_025C_1v80")).unwrap();
    let extracted = root.join("tests/fixtures/extracted").join(format!("{cell}.spice"));
    let folder = std::env::temp_dir().join(format!("utsig-step-{name}-{}", std::process::id()));
    let pool = Pool::new(1, folder.clone(), PathBuf::from(env!("CARGO_BIN_EXE_utsig")), None, KeyContext { ngspice_version: "45".into(), model_files: Vec::new() });
    let kind = describe(cell).unwrap();
    let netlist = netlist::read(&extracted, cell).unwrap();
    let (models, liberty, lef) = (kit.combined_lib(), kit.liberty("tt_025C_1v80"), kit.lef());
    let setting = Setting { root, header: &header, kit_liberty: &liberty, kit_lef: &lef, models: &models, section: "tt", extracted: extracted.clone(), vdd: 1.8, temp_c: 25.0, transient, pool: &pool };
    let deck = characterise::arc_deck(&setting, &kind, &netlist, Road::Reader).unwrap();
    let conditions = characterise::conditions(&header, 1.8, transient);
    let job = make(&deck, &conditions);
    let plain = plain_deck(&deck, &job);
    let answer = pool.run(name, &[job]).remove(0);
    std::fs::remove_dir_all(&folder).ok();
    (answer, plain)
}

/// The job as a plain ngspice deck: the deck with a .control section of the job's alters, its
/// transient and `rusage`.
fn plain_deck(deck: &[String], job: &Job) -> Vec<String> {
    let mut lines: Vec<String> = deck[..deck.len() - 1].to_vec();
    lines.push(".control".into());
    lines.extend(job.setup.iter().cloned());
    lines.push(job.analysis.clone());
    lines.push("rusage accept rejected".into());
    lines.push(".endc".into());
    lines.push(".end".into());
    lines
}

/// Run a plain deck with the ngspice program in a folder of its own; Err holds the reason it failed.
fn run_plain(name: &str, lines: &[String]) -> Result<(), String> {
    let folder = std::env::temp_dir().join(format!("utsig-step-plain-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), utsig::spice::worker::SPICEINIT).unwrap();
    std::fs::write(folder.join("plain.sp"), lines.join("\n") + "\n").unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg("plain.sp").current_dir(&folder).output().expect("the ngspice program");
    std::fs::remove_dir_all(&folder).ok();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if let Some(line) = text.lines().find(|line| line.contains("Timestep too small") || line.contains("aborted")) {
        return Err(line.trim().to_string());
    }
    if !text.contains("Accepted timepoints") {
        return Err(format!("no rusage counts in the output:\n{text}"));
    }
    Ok(())
}

/// clkbuf_4 at slew 0.01 ns and 0.0005 pF, where every run from 10 ps up failed with "Timestep
/// too small" on va#branch at its stop time (4.28667 ns).
#[test]
fn clkbuf_4_corner_runs_at_10_and_20_ps() {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let cell = "sky130_fd_sc_hd__clkbuf_4";
    let kind = describe(cell).unwrap();
    let mut delays = BTreeMap::new();
    for step in [2.0, 10.0, 20.0] {
        let transient = Transient { max_step_ps: step, reltol: 1e-4 };
        let make = |deck: &[String], conditions: &stimulus::Conditions| {
            // The sequence as it was when these runs failed: 2 ns + 20 ns/pF after each ramp
            let mut sequence = stimulus::arc_sequences(&kind, &kind.arcs[0], 0.01, 0.0005, conditions).unwrap().remove(0);
            let ramp = conditions.ramp_s(0.01, Edge::Rise);
            let window = ramp + 2.0e-9 + 20.0e-9 * 0.0005;
            sequence.edges[1].time_s = sequence.edges[0].time_s + window + ramp;
            sequence.stop_s = sequence.edges[1].time_s + window;
            assert!((sequence.stop_s - 4.28667e-9).abs() < 1e-14, "not the failing run's stop time: {}", sequence.stop_s);
            stimulus::job(0, format!("clkbuf_4 at 0.01 ns, 0.0005 pF, {step} ps"), deck, &kind, &sequence, 0.0005, conditions)
        };
        let outcome = run_one(cell, &format!("clkbuf-{step}"), transient, &make).0.unwrap_or_else(|error| panic!("{step} ps: {error}"));
        delays.insert(step as u64, outcome.crossings_s[0]);
    }

    // The 50% crossing moves by well under a picosecond from 2 to 20 ps
    for step in [10, 20] {
        let moved = (delays[&step] - delays[&2]).abs();
        assert!(moved < 1e-12, "{step} ps: the rise crossing moved {moved:e} s from the 2 ps run");
    }
}

/// dfrtp_2's setup probe with D rising 125 ps ahead of CLK, both at 1.5 ns, close to the capture
/// boundary; with the sync callback it failed at 2 ps on vreset_b#branch at the end of D's ramp.
#[test]
fn dfrtp_2_setup_probe_at_2_ps_in_the_harness_and_a_plain_deck() {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let cell = "sky130_fd_sc_hd__dfrtp_2";
    let kind = describe(cell).unwrap();
    let transient = Transient { max_step_ps: 2.0, reltol: 1e-4 };
    let make = |deck: &[String], conditions: &stimulus::Conditions| {
        let ramp = conditions.ramp_s(1.5, Edge::Rise);
        let released = 0.3e-9;
        let clock = released + 1.0e-9 + 2.0 * ramp;
        let sequence = Sequence {
            side_state: "RESET_B=1".into(),
            start: [("CLK", false), ("D", false), ("RESET_B", false)].into_iter().collect(),
            edges: vec![
                InputEdge { pin: "RESET_B", time_s: released, high: true, slew_ns: QUICK_SLEW_NS },
                InputEdge { pin: "D", time_s: clock - 125.0e-12, high: true, slew_ns: 1.5 },
                InputEdge { pin: "CLK", time_s: clock, high: true, slew_ns: 1.5 },
            ],
            measured: vec![OutputEdge { cause: 2, pin: "Q", edge: Edge::Rise }],
            stop_s: clock + conditions.window_s(1.5, 0.0005),
        };
        let mut job = stimulus::job(0, "dfrtp_2 setup probe, D 125 ps ahead of CLK, 1.5 ns".into(), deck, &kind, &sequence, 0.0005, conditions);
        // Captured or not, the probe is read from Q's last level
        job.crossings.clear();
        job.vectors = vec!["v(q)".into()];
        job
    };
    let (harness, plain) = run_one(cell, "dfrtp-setup", transient, &make);
    let plain = run_plain("dfrtp-setup", &plain);

    // The harness and a plain deck agree; while both fail, the probe is a listed miss
    let row = listed_miss(PROBE_MISS);
    match (&harness, &plain) {
        (Ok(outcome), Ok(())) => {
            let q = outcome.vectors[0].last().copied().expect("Q's values");
            assert!(q < 0.1 || q > 1.7, "Q settles at {q} V, neither level");
            assert!(row.is_none(), "the probe runs, so {PROBE_MISS} must come off signoff/pending");
        }
        (Err(harness), Err(plain)) => {
            assert!(harness.contains("Timestep too small") && plain.contains("Timestep too small"), "the probe failed otherwise:\nharness: {harness}\nplain: {plain}");
            let row = row.unwrap_or_else(|| panic!("the probe fails in the harness and in a plain deck, and signoff/pending has no {PROBE_MISS} row:\n{harness}"));
            assert!(row.contains("Timestep too small"), "{PROBE_MISS}'s reason does not quote the failure: {row}");
        }
        _ => panic!("the harness and a plain ngspice deck disagree on the probe:\nharness: {harness:?}\nplain: {plain:?}"),
    }
}

const PROBE_MISS: &str = "miss:step-probe:sky130_fd_sc_hd__dfrtp_2";

/// The reason of a pending row, if the row stands.
fn listed_miss(key: &str) -> Option<String> {
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).expect("signoff/pending");
    text.lines().find_map(|line| line.trim().strip_prefix(key).filter(|rest| rest.starts_with(char::is_whitespace)).map(|rest| rest.trim().to_string()))
}
