//! The device sweep through the workers on the kit's tt_mm models. These need the kit ($PDK_ROOT)
//! and libngspice, and fail without them.

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;
use utsig::config::DeviceConfig;
use utsig::device::sweep::{self, CellSize, Size};
use utsig::kit::mismatch::MismatchKit;
use utsig::kit::paths::Kit;
use utsig::spice::job::Job;
use utsig::spice::pool::{KeyContext, Pool};

const NFET: &str = "sky130_fd_pr__nfet_01v8";
const HVT: &str = "sky130_fd_pr__pfet_01v8_hvt";
const SPECIAL: &str = "sky130_fd_pr__special_nfet_01v8";
const VGS: [f64; 5] = [0.6, 0.9, 1.2, 1.5, 1.8];
const SEED_A: u64 = 4100;
const SEED_B: u64 = 4101;

// Each test runs up to two workers; taking turns keeps the machine at two ngspice processes.
static ONE_AT_A_TIME: Mutex<()> = Mutex::new(());

struct Bench {
    pool: Pool,
    sizes: Vec<Size>,
    deck: Vec<String>,
    folder: PathBuf,
}

/// nfet_01v8 0.42/0.15, pfet_01v8_hvt 0.64/0.15 and special_nfet_01v8 at 0.36/0.15 and 0.39/0.15,
/// picked from a plan of a two-point grid and two cell sizes, on decks/device_iv.sp with tt_mm.
fn bench(name: &str, workers: usize) -> Bench {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("the kit: set PDK_ROOT");
    let mismatch = MismatchKit::read(&kit, "tt_mm").unwrap();
    let device = DeviceConfig { cells: Vec::new(), samples: 2, vgs: VGS.to_vec(), widths: vec![0.42, 0.64], lengths: vec![0.15], unseen: Vec::new() };
    let used: Vec<CellSize> = [0.36, 0.39]
        .iter()
        .map(|&w_um| CellSize { cell: "cell_a".into(), transistor: "X0".into(), model: SPECIAL.into(), w_um, l_um: 0.15 })
        .collect();
    let sizes: Vec<Size> = sweep::plan(&device, &mismatch, &used)
        .unwrap()
        .into_iter()
        .filter(|size| matches!((size.device.as_str(), size.w_um), (NFET, 0.42) | (HVT, 0.64) | (SPECIAL, _)))
        .collect();
    assert_eq!(sizes.len(), 4, "{sizes:?}");
    let deck = sweep::deck(root, &kit.combined_lib(), "tt_mm", 1.8, 25.0, &sizes).unwrap();
    let folder = std::env::temp_dir().join(format!("utsig-device-{name}-{}", std::process::id()));
    let pool = Pool::new(workers, folder.clone(), PathBuf::from(env!("CARGO_BIN_EXE_utsig")), None, KeyContext { ngspice_version: "45".into(), model_files: Vec::new() });
    Bench { pool, sizes, deck, folder }
}

fn bits(rows: &[Vec<f64>]) -> Vec<Vec<u64>> {
    rows.iter().map(|row| row.iter().map(|value| value.to_bits()).collect()).collect()
}

#[test]
fn draws_repeat_by_seed_and_nominal_reads_match_the_kit() {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let started = Instant::now();
    let bench = bench("draws", 2);
    let sizes = &bench.sizes;

    // Nominal, seed A, seed B and seed A again
    let mut jobs: Vec<Job> = sweep::jobs(&bench.deck, sizes, &VGS, 1.8, 2, SEED_A).unwrap();
    let mut again = jobs[1].clone();
    again.id = 3;
    again.label = format!("{} again", again.label);
    jobs.push(again);
    let answers = bench.pool.run("device", &jobs);
    let measured = sweep::collect(sizes, &VGS, &jobs, answers).unwrap();
    let [first, other, repeat] = &measured.samples[..] else { panic!("{} samples came back", measured.samples.len()) };
    assert_eq!((first.seed, other.seed, repeat.seed), (SEED_A, SEED_B, SEED_A));

    // One seed, one sample
    assert_eq!(bits(&repeat.draws), bits(&first.draws), "seed {SEED_A} gave other draws on its second run");
    assert_eq!(bits(&repeat.id_a), bits(&first.id_a), "seed {SEED_A} gave other currents on its second run");
    for (index, size) in sizes.iter().enumerate() {
        for (law, (a, b)) in size.laws.iter().zip(first.draws[index].iter().zip(&other.draws[index])) {
            assert_ne!(a.to_bits(), b.to_bits(), "{} W {}: seeds {SEED_A} and {SEED_B} drew one {} of {a}", size.device, size.w_um, law.parameter);
            assert!(*a != 0.0, "{} W {}: seed {SEED_A} drew no {}", size.device, size.w_um, law.parameter);
        }
        for (at, (a, b)) in first.id_a[index].iter().zip(&other.id_a[index]).enumerate() {
            assert_ne!(a.to_bits(), b.to_bits(), "{} W {} at {} V: seeds {SEED_A} and {SEED_B} gave one |Id| of {a} A", size.device, size.w_um, VGS[at]);
        }
    }

    // The two special_nfet_01v8 instances draw apart
    let vth0 = |index: usize| sizes[index].laws.iter().position(|law| law.parameter == "vth0").unwrap();
    let (small, large) = (sizes.len() - 2, sizes.len() - 1);
    assert_eq!((sizes[small].w_um, sizes[large].w_um), (0.36, 0.39));
    assert_ne!(first.draws[small][vth0(small)], first.draws[large][vth0(large)], "both special_nfet_01v8 instances drew one vth0");

    // Nominal reads, mismatch off, are the kit's nominals
    for (index, size) in sizes.iter().enumerate() {
        for (law, read) in size.laws.iter().zip(&measured.nominal_reads[index]) {
            assert!(
                (read - law.nominal).abs() <= 1e-6 * law.sigma,
                "{} W {} {} read {read}, the kit's nominal is {} (sigma {})",
                size.device,
                size.w_um,
                law.parameter,
                law.nominal,
                law.sigma
            );
        }
    }
    let hvt = sizes.iter().position(|size| size.device == HVT).unwrap();
    assert!((measured.nominal_reads[hvt][0] + 0.0125).abs() < 1e-9, "pfet_01v8_hvt delvto read {}", measured.nominal_reads[hvt][0]);
    assert_eq!((sizes[small].bin.as_str(), sizes[large].bin.as_str()), ("sky130_fd_pr__special_nfet_01v8__model.1", "sky130_fd_pr__special_nfet_01v8__model.0"));
    let (one, zero) = (measured.nominal_reads[small][vth0(small)], measured.nominal_reads[large][vth0(large)]);
    assert!((one + 0.2993931675).abs() < 1e-9 && (zero + 1.55277).abs() < 1e-5, "vth0 of model.1 {one}, of model.0 {zero}");

    std::fs::remove_dir_all(&bench.folder).ok();
    eprintln!("device draws: {} jobs in {:.1} s", jobs.len(), started.elapsed().as_secs_f64());
}

#[test]
fn nominal_fine_sweep_agrees_with_a_coarse_run() {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let started = Instant::now();
    let bench = bench("coarse", 1);

    // The first sample's job with the mismatch switch off
    let mut jobs = sweep::jobs(&bench.deck, &bench.sizes, &VGS, 1.8, 1, SEED_A).unwrap();
    jobs[1].seed = None;
    jobs[1].mismatch_off = true;
    let answers: Vec<_> = bench.pool.run("coarse", &jobs).into_iter().map(|answer| answer.unwrap()).collect();
    let nominal = sweep::collect(&bench.sizes, &VGS, &jobs[..1], answers[..1].iter().cloned().map(Ok).collect()).unwrap();

    let nfet = bench.sizes.iter().position(|size| size.device == NFET && size.w_um == 0.42).unwrap();
    let coarse = answers[1].vectors[nfet + 1][VGS.len() - 1].abs();
    let fine = nominal.id_a[nfet][VGS.len() - 1];
    assert!((coarse / fine - 1.0).abs() < 1e-3, "nfet_01v8 0.42/0.15 |Id| at 1.8 V: {fine} A on the fine sweep, {coarse} A on the coarse one");

    std::fs::remove_dir_all(&bench.folder).ok();
    eprintln!("device coarse: {} jobs in {:.1} s, |Id| coarse/fine - 1 = {:.2e}", jobs.len(), started.elapsed().as_secs_f64(), coarse / fine - 1.0);
}
