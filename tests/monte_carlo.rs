//! Monte Carlo samples through the workers, with and without the result cache. These need the kit
//! ($PDK_ROOT), libngspice and the ngspice program, and fail without them.

use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};
use utsig::cache::Cache;
use utsig::cell::characterise::{self, Road, Setting};
use utsig::cell::kinds::describe;
use utsig::cell::netlist;
use utsig::cell::stimulus;
use utsig::kit::header::read_header;
use utsig::kit::mismatch::MismatchKit;
use utsig::kit::paths::Kit;
use utsig::mc::sample::{self, Samples};
use utsig::spice::pool::{KeyContext, Pool};

const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";
const SLEW_NS: f64 = 0.0878;
const LOAD_PF: f64 = 0.0106;

// Each test runs two workers; taking turns keeps the machine at two ngspice processes.
static ONE_AT_A_TIME: Mutex<()> = Mutex::new(());

struct Bench {
    pool: Pool,
    nominal: Vec<String>,
    /// The nominal deck with the subcircuit as the characteriser's reader writes it back.
    reader: Vec<String>,
    sampled: Vec<String>,
    netlist: netlist::Netlist,
    draws: sample::Draws,
    conditions: stimulus::Conditions,
    folder: PathBuf,
}

fn bench(name: &str, cache: Option<Arc<Cache>>) -> Bench {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the kit: set PDK_ROOT");
    let header = read_header(&kit.liberty("tt_025C_1v80")).unwrap();
    let extracted = root.join("tests/fixtures/extracted").join(format!("{CELL}.spice"));
    let folder = std::env::temp_dir().join(format!("utsig-mc-{name}-{}", std::process::id()));
    let pool = Pool::new(2, folder.clone(), PathBuf::from(env!("CARGO_BIN_EXE_utsig")), cache, KeyContext { ngspice_version: "45".into(), model_files: Vec::new() });
    let kind = describe(CELL).unwrap();
    let netlist = netlist::read(&extracted, CELL).unwrap();
    let (models, liberty, lef) = (kit.combined_lib(), kit.liberty("tt_025C_1v80"), kit.lef());
    let deck = |section: &str| {
        let setting = Setting {
            root,
            header: &header,
            kit_liberty: &liberty,
            kit_lef: &lef,
            models: &models,
            section,
            extracted: extracted.clone(),
            vdd: 1.8,
            temp_c: 25.0,
            transient: project_transient(),
            pool: &pool,
        };
        (characterise::arc_deck(&setting, &kind, &netlist, Road::Verbatim).unwrap(), characterise::arc_deck(&setting, &kind, &netlist, Road::Reader).unwrap())
    };
    let ((nominal, reader), (sampled, _)) = (deck("tt"), deck("tt_mm"));
    let conditions = characterise::conditions(&header, 1.8, project_transient());
    let draws = sample::draw_reads(&netlist, &MismatchKit::read(&kit, "tt_mm").unwrap()).unwrap();
    Bench { nominal, reader, sampled, netlist, draws, conditions, folder, pool }
}

fn run(bench: &Bench, seed_base: u64, count: u64) -> Samples {
    let kind = describe(CELL).unwrap();
    sample::samples(&bench.pool, &kind, &kind.arcs[0], &bench.draws, &bench.sampled, &bench.conditions, seed_base, count, SLEW_NS, LOAD_PF).unwrap()
}

/// The same sample run by the ngspice program: the arc deck of tt_mm with a .control section that
/// draws the sample, alters the same sources and load, and measures the delays with `meas`, and
/// the output's 20-80% rise and fall times (ns).
fn second_simulation(bench: &Bench, seed: u64) -> (f64, f64, f64, f64, f64) {
    let kind = describe(CELL).unwrap();
    let sequence = &stimulus::arc_sequences(&kind, &kind.arcs[0], SLEW_NS, LOAD_PF, &bench.conditions).unwrap()[0];
    let job = stimulus::job(0, "second".into(), &bench.sampled, &kind, sequence, LOAD_PF, &bench.conditions);
    let (rise_at, fall_at) = (sequence.edges[0].time_s, sequence.edges[1].time_s);
    let mut lines: Vec<String> = bench.sampled[..bench.sampled.len() - 1].to_vec();
    lines.push(".control".into());
    lines.push(format!("setseed {seed}"));
    lines.push("mc_source".into());
    lines.push(format!("let draw = @{}[delvto]", bench.netlist.instance_path(&bench.netlist.transistors[5])));
    lines.push("print draw".into());
    lines.extend(job.setup.iter().cloned());
    lines.push(job.analysis.clone());
    lines.push(format!("meas tran xrise when v(x)=0.9 rise=1 td={:e}", rise_at - 1e-10));
    lines.push(format!("meas tran xfall when v(x)=0.9 fall=1 td={:e}", fall_at - 1e-10));
    lines.push(format!("meas tran trise trig v(x) val=0.36 rise=1 td={:e} targ v(x) val=1.44 rise=1 td={:e}", rise_at - 1e-10, rise_at - 1e-10));
    lines.push(format!("meas tran tfall trig v(x) val=1.44 fall=1 td={:e} targ v(x) val=0.36 fall=1 td={:e}", fall_at - 1e-10, fall_at - 1e-10));
    lines.push(".endc".into());
    lines.push(".end".into());
    // Beside the workers' run folders, where the deck's .include of the netlist is named from
    let folder = bench.folder.join("second");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), utsig::spice::worker::SPICEINIT).unwrap();
    let deck = folder.join("second.sp");
    std::fs::write(&deck, lines.join("\n") + "\n").unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg(&deck).current_dir(&folder).output().expect("the ngspice program");
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let value = |name: &str| -> f64 {
        let line = text.lines().find(|line| line.trim_start().starts_with(name) && line.contains('=')).unwrap_or_else(|| panic!("no {name} in:\n{text}"));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
    };
    ((value("xrise") - rise_at) / 1e-9, (value("xfall") - fall_at) / 1e-9, value("draw"), value("trise") / 1e-9, value("tfall") / 1e-9)
}

#[test]
fn seeds_repeat_differ_and_agree_with_a_second_simulation() {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let bench = bench("plain", None);
    let first = run(&bench, 1000, 2);
    let again = run(&bench, 1000, 2);
    assert_eq!(first.samples, again.samples, "the same seeds gave other delays or draws");
    let other = run(&bench, 1002, 1);
    for sample in &first.samples {
        assert_ne!(sample.delays, other.samples[0].delays);
        assert_ne!(sample.draws, other.samples[0].draws);
    }
    // Each transistor's draw is its delvto less the nominal read with mismatch off.
    assert_eq!(first.draw_names.len(), 10);
    assert!(first.samples[0].draws.iter().all(|draw| draw.abs() > 0.0 && draw.abs() < 0.3));

    // A second simulation of sample 0 (seed 1000): rise and fall delays within 0.5%, and the
    // draw of X5 (an nfet_01v8) equal to what the worker read, less the nominal.
    let (rise, fall, delvto, rise_time, fall_time) = second_simulation(&bench, 1000);
    let sample = &first.samples[0];
    assert!((rise / sample.delays[0] - 1.0).abs() < 0.005, "rise {rise} ns by meas, {} ns by Utsig", sample.delays[0]);
    assert!((fall / sample.delays[1] - 1.0).abs() < 0.005, "fall {fall} ns by meas, {} ns by Utsig", sample.delays[1]);
    let draw = delvto - first.nominal_reads[5];
    // `print` gives 7 significant digits.
    assert!((draw - sample.draws[5]).abs() < 1e-7, "draw {draw} V by print, {} V by Utsig", sample.draws[5]);

    // The gate's transitions of the same sample: its 20-80% times over slew_derate_from_library
    // (1 in the kit), against `meas` within 0.5%, rise not taken for fall
    let kind = describe(CELL).unwrap();
    let sequence = &stimulus::arc_sequences(&kind, &kind.arcs[0], SLEW_NS, LOAD_PF, &bench.conditions).unwrap()[0];
    assert_eq!((bench.conditions.slew_lower_pct, bench.conditions.slew_upper_pct, bench.conditions.slew_derate), ([20.0, 20.0], [80.0, 80.0], 1.0));
    let mut job = stimulus::job(0, "gate sample".into(), &bench.sampled, &kind, sequence, LOAD_PF, &bench.conditions);
    job.seed = Some(1000);
    job.reads = bench.draws.reads.clone();
    let answers = bench.pool.run("gate sample", std::slice::from_ref(&job));
    let found = utsig::mc::gate::collect_samples(kind.arcs[0].tables, sequence, &bench.conditions, &[job], &answers, &first.nominal_reads).unwrap();
    let transition = |kind: utsig::liberty::TableKind| found.values.iter().find(|(own, _)| *own == kind).unwrap().1[0];
    let (gate_rise, gate_fall) = (transition(utsig::liberty::TableKind::RiseTransition), transition(utsig::liberty::TableKind::FallTransition));
    assert!((rise_time / gate_rise - 1.0).abs() < 0.005, "rise transition {rise_time} ns by meas, {gate_rise} ns by the gate");
    assert!((fall_time / gate_fall - 1.0).abs() < 0.005, "fall transition {fall_time} ns by meas, {gate_fall} ns by the gate");
    assert!((gate_rise / gate_fall - 1.0).abs() > 0.02, "rise {gate_rise} and fall {gate_fall} are too close to tell a swap");
    same_bits(&found.draws[0], &sample.draws, "the gate's draws of seed 1000");

    // The two roads to the netlist agree on the nominal delays: the reader loses nothing.
    let reads = bench.draws.reads.clone();
    let mut jobs = vec![
        stimulus::job(0, "verbatim".into(), &bench.nominal, &kind, sequence, LOAD_PF, &bench.conditions),
        stimulus::job(1, "reader".into(), &bench.reader, &kind, sequence, LOAD_PF, &bench.conditions),
        stimulus::job(2, "tt_mm, mismatch off".into(), &bench.sampled, &kind, sequence, LOAD_PF, &bench.conditions),
    ];
    jobs[0].reads = reads.clone();
    jobs[2].reads = reads;
    jobs[2].mismatch_off = true;
    let answers: Vec<_> = bench.pool.run("roads", &jobs).into_iter().map(|answer| answer.unwrap()).collect();
    for (verbatim, reader) in answers[0].crossings_s.iter().zip(&answers[1].crossings_s) {
        assert!((verbatim - reader).abs() < 1e-15, "verbatim {verbatim} s, reader {reader} s");
    }

    // The nominal that Monte Carlo takes on the tt_mm deck with mismatch off is the tt deck's, to
    // the bit, in delays and in each transistor's delvto.
    same_bits(&answers[2].crossings_s, &answers[0].crossings_s, "crossings with mismatch off on tt_mm");
    same_bits(&answers[2].reads, &answers[0].reads, "delvto with mismatch off on tt_mm");
    same_bits(&first.nominal_reads, &answers[0].reads, "the Monte Carlo nominal delvto");
    std::fs::remove_dir_all(&bench.folder).ok();
}

fn same_bits(found: &[f64], expected: &[f64], what: &str) {
    let bits = |values: &[f64]| values.iter().map(|value| value.to_bits()).collect::<Vec<_>>();
    assert_eq!(bits(found), bits(expected), "{what} came back from the cache as other values: {found:?}, not {expected:?}");
}

#[test]
fn samples_come_back_from_the_cache_whole_and_distinct() {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let store = std::env::temp_dir().join(format!("utsig-mc-cache-store-{}", std::process::id()));
    std::fs::remove_dir_all(&store).ok();
    let cache = Arc::new(Cache::open(&store).unwrap());
    let bench = bench("cached", Some(cache.clone()));
    let counts = bench.pool.counts.clone();

    // A nominal job and six samples, run once and then served again
    let first = run(&bench, 3000, 6);
    assert_eq!((counts.runs(), counts.cache_hits()), (7, 0), "the first run met a filled cache");
    let again = run(&bench, 3000, 6);
    assert_eq!((counts.runs(), counts.cache_hits()), (7, 7), "the second run was not served whole from the cache");
    assert_eq!(cache.garbled(), 0);

    // Bit for bit
    same_bits(&again.nominal_delays, &first.nominal_delays, "the nominal delays");
    same_bits(&again.nominal_reads, &first.nominal_reads, "the nominal delvto");
    assert_eq!(again.samples.len(), 6);
    for (found, expected) in again.samples.iter().zip(&first.samples) {
        assert_eq!(found.seed, expected.seed);
        same_bits(&found.delays, &expected.delays, &format!("the delays of seed {}", expected.seed));
        same_bits(&found.draws, &expected.draws, &format!("the draws of seed {}", expected.seed));
    }

    // Distinct samples
    for (at, one) in again.samples.iter().enumerate() {
        for other in &again.samples[at + 1..] {
            for (edge, (a, b)) in one.delays.iter().zip(&other.delays).enumerate() {
                assert_ne!(a.to_bits(), b.to_bits(), "seeds {} and {} gave one delay of edge {edge}: {a}", one.seed, other.seed);
            }
            for (transistor, (a, b)) in one.draws.iter().zip(&other.draws).enumerate() {
                assert_ne!(a.to_bits(), b.to_bits(), "seeds {} and {} gave one draw of {}: {a}", one.seed, other.seed, first.draw_names[transistor]);
            }
        }
    }
    std::fs::remove_dir_all(&bench.folder).ok();
    std::fs::remove_dir_all(&store).ok();
}

/// The project's transient setting, from utsig.toml.
fn project_transient() -> utsig::config::Transient {
    utsig::config::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("utsig.toml")).expect("utsig.toml").transient.monte_carlo
}
