//! A garbled capacitor value (`1.9501e-16` read as `1.95O1e-16` in clkbuf_4's
//! extracted netlist) fails every job at the deck load, quoting ngspice's warning and the deck
//! line, with one load per worker and no transient. The correct deck then runs in the same
//! workers. Needs the kit ($PDK_ROOT) and libngspice.

use std::path::{Path, PathBuf};
use utsig::cell::characterise::{self, Road, Setting};
use utsig::cell::kinds::describe;
use utsig::cell::netlist;
use utsig::cell::stimulus;
use utsig::kit::header::read_header;
use utsig::kit::paths::Kit;
use utsig::spice::pool::{KeyContext, Pool};

const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";

#[test]
fn garbled_capacitor_value_fails_at_load() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the kit: set PDK_ROOT");
    let header = read_header(&kit.liberty("tt_025C_1v80")).unwrap();
    let extracted = root.join("tests/fixtures/extracted").join(format!("{CELL}.spice"));
    let folder = std::env::temp_dir().join(format!("utsig-garbled-test-{}", std::process::id()));
    let pool = Pool::new(2, folder.clone(), PathBuf::from(env!("CARGO_BIN_EXE_utsig")), None, KeyContext { ngspice_version: "45".into(), model_files: Vec::new() });
    let counts = pool.counts.clone();
    let (models, liberty, lef) = (kit.combined_lib(), kit.liberty("tt_025C_1v80"), kit.lef());
    let setting = Setting {
        root,
        header: &header,
        kit_liberty: &liberty,
        kit_lef: &lef,
        models: &models,
        section: "tt",
        extracted: extracted.clone(),
        vdd: 1.8,
        temp_c: 25.0,
            transient: project_transient(),
        pool: &pool,
    };
    let kind = describe(CELL).unwrap();
    let text = std::fs::read_to_string(&extracted).unwrap();
    assert_eq!(text.matches("Cw5 A a_27_47 1.9501e-16").count(), 1, "the fixture changed: Cw5 is not where this test garbles it");
    let garbled_text = text.replace("Cw5 A a_27_47 1.9501e-16", "Cw5 A a_27_47 1.95O1e-16");
    let good = characterise::arc_deck(&setting, &kind, &netlist::parse(&text, CELL).unwrap(), Road::Reader).unwrap();
    let garbled = characterise::arc_deck(&setting, &kind, &netlist::parse(&garbled_text, CELL).unwrap(), Road::Reader).unwrap();

    // Six points of the arc on the garbled deck
    let conditions = characterise::conditions(&header, 1.8, project_transient());
    let mut jobs = Vec::new();
    for (at, load) in [0.0005, 0.0016, 0.005, 0.016, 0.05, 0.16].iter().enumerate() {
        let sequence = &stimulus::arc_sequences(&kind, &kind.arcs[0], 0.01, *load, &conditions).unwrap()[0];
        jobs.push(stimulus::job(at as u64, format!("garbled, load {load} pF"), &garbled, &kind, sequence, *load, &conditions));
    }
    let answers = pool.run("garbled", &jobs);
    for answer in &answers {
        let error = answer.as_ref().expect_err("a job on the garbled deck passed");
        assert!(error.contains("warning, can't find model '1.95o1e-16' from line"), "{error}");
        assert!(error.contains("cw5 a a_27_47 1.95o1e-16"), "{error}");
        assert!(error.contains("loading the deck"), "{error}");
    }
    // One load a worker at most, no worker lost, and no transient started.
    assert!(answers.iter().filter(|answer| answer.as_ref().unwrap_err().contains("failed to load before in this worker")).count() >= answers.len() - 2);
    assert!(counts.model_loads() <= 2, "{} model loads for a deck that fails at load", counts.model_loads());
    assert_eq!(counts.worker_deaths.load(std::sync::atomic::Ordering::SeqCst), 0);
    for worker in ["w00", "w01"] {
        let log = std::fs::read_to_string(folder.join(worker).join("ngspice.log")).unwrap_or_default();
        assert!(!log.contains("Initial Transient Solution") && !log.contains("utsig job"), "{worker} ran a transient:\n{log}");
    }

    // The correct deck runs in the same workers afterwards.
    let sequence = &stimulus::arc_sequences(&kind, &kind.arcs[0], 0.01, 0.005, &conditions).unwrap()[0];
    let job = stimulus::job(10, "correct".into(), &good, &kind, sequence, 0.005, &conditions);
    let outcome = pool.run("correct", &[job]).remove(0).expect("the correct deck runs after the garbled one");
    assert_eq!(outcome.crossings_s.len(), 6);
    std::fs::remove_dir_all(&folder).ok();
}

/// The project's transient setting, from utsig.toml.
fn project_transient() -> utsig::config::Transient {
    utsig::config::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("utsig.toml")).expect("utsig.toml").transient.nominal
}
