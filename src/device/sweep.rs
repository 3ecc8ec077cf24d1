//! The device sweep: every size of the four devices as one instance of decks/device_iv.sp, the
//! nominal run (a fine Vgs sweep, for gm) and one run a Monte Carlo sample, each reading back the
//! instance draws before its DC sweep.

use crate::cell::netlist::Netlist;
use crate::config::DeviceConfig;
use crate::kit::mismatch::{Law, MismatchKit};
use crate::mc::stats;
use crate::spice::deck;
use crate::spice::job::{Job, Outcome};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// The devices of the layer, in table order.
pub const DEVICES: [&str; 4] = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"];

/// special_nfet_01v8 exists only in its two bins, so it is swept at the cells' own sizes and
/// never interpolated between grid lines or fitted.
pub const BINNED_ONLY: &str = "sky130_fd_pr__special_nfet_01v8";

/// Gate step of the nominal sweep; gm is the central difference over two steps.
pub const GM_STEP_V: f64 = 0.005;

/// Points of a DC run; the nominal sweep has 361 at 1.8 V.
const DC_POINT_LIMIT: u64 = 100_000;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Role {
    /// A line crossing of the W x L grid
    Grid,
    /// A size the table and the fit never see
    Unseen,
    /// A size of special_nfet_01v8 that a cell uses
    Cell,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Size {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub role: Role,
    /// The kit's law of each draw of this size: delvto, or vth0, voff and toxe
    pub laws: Vec<LawRow>,
    /// The model bin ngspice takes at this size
    pub bin: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LawRow {
    pub parameter: String,
    /// The kit expression at this size with no draw (V, or m for toxe)
    pub nominal: f64,
    /// The kit's sigma of the draw (V, or m for toxe)
    pub sigma: f64,
    pub origin: String,
}

impl From<&Law> for LawRow {
    fn from(law: &Law) -> LawRow {
        LawRow { parameter: law.parameter.clone(), nominal: law.nominal, sigma: law.sigma, origin: law.origin.clone() }
    }
}

/// A transistor size some cell uses.
#[derive(Clone, Debug, PartialEq)]
pub struct CellSize {
    pub cell: String,
    pub transistor: String,
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
}

/// Every transistor size of the cells; a model outside the four devices, or an instance
/// multiplier, fails.
pub fn cell_sizes(netlists: &[Netlist]) -> Result<Vec<CellSize>> {
    let mut found = Vec::new();
    for netlist in netlists {
        for transistor in &netlist.transistors {
            if !DEVICES.contains(&transistor.model.as_str()) {
                bail!("{}: transistor {} is a {}, which the device layer does not sweep (it sweeps {})", netlist.cell, transistor.name, transistor.model, DEVICES.join(", "));
            }
            if let Some((name, value)) = transistor.others.iter().find(|(name, _)| name.eq_ignore_ascii_case("m") || name.eq_ignore_ascii_case("mult")) {
                bail!("{}: transistor {} has {name}={value}; the device layer takes every instance at mult 1", netlist.cell, transistor.name);
            }
            found.push(CellSize { cell: netlist.cell.clone(), transistor: transistor.name.clone(), model: transistor.model.clone(), w_um: transistor.w_um, l_um: transistor.l_um });
        }
    }
    Ok(found)
}

/// The sizes to sweep: the W x L grid and the unseen points of each continuous device, and
/// special_nfet_01v8 at the sizes the cells use. A continuous device size of a cell that is not
/// on the grid fails, so the table always holds every size the cells use.
pub fn plan(device: &DeviceConfig, mismatch: &MismatchKit, used: &[CellSize]) -> Result<Vec<Size>> {
    let mut sizes = Vec::new();
    let mut add = |model: &str, w_um: f64, l_um: f64, role: Role| -> Result<()> {
        let bin = mismatch.bin(model, w_um, l_um)?;
        let laws = mismatch.laws(model, w_um, l_um, 1.0)?;
        sizes.push(Size { device: model.to_string(), w_um, l_um, role, laws: laws.iter().map(LawRow::from).collect(), bin: bin.model });
        Ok(())
    };
    for model in DEVICES.iter().filter(|model| **model != BINNED_ONLY) {
        for &w in &device.widths {
            for &l in &device.lengths {
                add(model, w, l, Role::Grid)?;
            }
        }
        for [w, l] in &device.unseen {
            add(model, *w, *l, Role::Unseen)?;
        }
    }

    // Every size the cells use
    let mut special: Vec<(f64, f64)> = Vec::new();
    for size in used {
        if size.model == BINNED_ONLY {
            if !special.iter().any(|(w, l)| *w == size.w_um && *l == size.l_um) {
                special.push((size.w_um, size.l_um));
            }
        } else if !device.widths.contains(&size.w_um) || !device.lengths.contains(&size.l_um) {
            bail!(
                "{} uses {} at W {} L {} um ({}), which is not on the device grid; add it to `widths` and `lengths` of [device]",
                size.cell, size.model, size.w_um, size.l_um, size.transistor
            );
        }
    }
    special.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
    for (w, l) in special {
        add(BINNED_ONLY, w, l, Role::Cell)?;
    }
    Ok(sizes)
}

fn short(value: f64) -> String {
    format!("{value}")
}

/// The instance lines of each size: `vd<k>` and `x<k>`, k from 1.
pub fn instance_lines(sizes: &[Size]) -> Vec<String> {
    let mut lines = Vec::new();
    for (index, size) in sizes.iter().enumerate() {
        let k = index + 1;
        lines.push(format!("* {} W {} L {} um", size.device, short(size.w_um), short(size.l_um)));
        if is_pfet(&size.device) {
            lines.push(format!("vd{k} d{k} 0 0"));
            lines.push(format!("x{k} d{k} gp vdd vdd {} w={} l={}", size.device, short(size.w_um), short(size.l_um)));
        } else {
            lines.push(format!("vd{k} d{k} 0 {{vdd}}"));
            lines.push(format!("x{k} d{k} gn 0 0 {} w={} l={}", size.device, short(size.w_um), short(size.l_um)));
        }
    }
    lines
}

pub fn is_pfet(device: &str) -> bool {
    device.contains("__pfet")
}

/// The name ngspice gives one draw of a transistor at `instance` (x1, or xdut.x1 inside a cell).
/// The continuous models draw into the instance's delvto; special_nfet_01v8 draws into its own
/// copy of the model card, named after the instance and the bin.
pub fn draw_read(instance: &str, device: &str, bin: &str, parameter: &str) -> String {
    match parameter {
        "delvto" => format!("@m.{instance}.m{device}[delvto]"),
        parameter => format!("@{instance}:{bin}[{parameter}]"),
    }
}

/// The names ngspice gives each draw of a size.
pub fn draw_reads(index: usize, size: &Size) -> Vec<String> {
    let instance = format!("x{}", index + 1);
    size.laws.iter().map(|law| draw_read(&instance, &size.device, &size.bin, &law.parameter)).collect()
}

/// The expanded device deck.
pub fn deck(root: &Path, models: &Path, section: &str, vdd: f64, temp_c: f64, sizes: &[Size]) -> Result<Vec<String>> {
    let mut values = BTreeMap::new();
    values.insert("title", format!("utsig device sweep, {} sizes, {section}", sizes.len()));
    values.insert("models", models.display().to_string());
    values.insert("section", section.to_string());
    values.insert("vdd_v", format!("{vdd}"));
    values.insert("temp_c", format!("{temp_c}"));
    values.insert("devices", instance_lines(sizes).join("\n"));
    deck::expand(&root.join("decks/device_iv.sp"), &values)
}

/// The index of `vgs` on the nominal sweep's grid of GM_STEP_V.
fn fine_index(vgs: f64) -> Result<usize> {
    let steps = vgs / GM_STEP_V;
    if (steps - steps.round()).abs() > 1e-6 || steps.round() < 1.0 {
        bail!("Vgs {vgs} V is not a positive multiple of the nominal sweep's step {GM_STEP_V} V");
    }
    Ok(steps.round() as usize)
}

/// The nominal job (id 0, on the sampled deck with the mismatch switch off) and one job a sample.
pub fn jobs(deck: &[String], sizes: &[Size], vgs: &[f64], vdd: f64, samples: u64, seed_base: u64) -> Result<Vec<Job>> {
    if vgs.is_empty() || vgs[vgs.len() - 1] > vdd + 1e-9 {
        bail!("the device sweep's Vgs values must lie in 0 to {vdd} V");
    }
    let reads: Vec<String> = sizes.iter().enumerate().flat_map(|(index, size)| draw_reads(index, size)).collect();
    let mut vectors = vec!["v-sweep".to_string()];
    vectors.extend((1..=sizes.len()).map(|k| format!("vd{k}#branch")));

    // Nominal: fine sweep, each Vgs with its two neighbours
    let last = fine_index(vgs[vgs.len() - 1])? + 1;
    let mut points = Vec::new();
    for &value in vgs {
        let at = fine_index(value)?;
        points.extend([at - 1, at, at + 1]);
    }
    let base = Job {
        id: 0,
        label: "device sweep nominal".to_string(),
        deck: deck.to_vec(),
        seed: None,
        mismatch_off: true,
        setup: Vec::new(),
        analysis: format!("dc vg 0 {} {GM_STEP_V}", last as f64 * GM_STEP_V),
        point_limit: DC_POINT_LIMIT,
        crossings: Vec::new(),
        integrals: Vec::new(),
        reads,
        vectors,
        vector_points: points,
        fresh_load: false,
        reads_after: Vec::new(),
    };

    // Samples: the Vgs values alone
    // Rounded to the microvolt, so the deck reads 0.3 and not 0.30000000000000004
    let step = if vgs.len() > 1 { ((vgs[1] - vgs[0]) * 1e6).round() / 1e6 } else { 1.0 };
    let sampled = format!("dc vg {} {} {}", vgs[0], vgs[vgs.len() - 1], step);
    let mut jobs = vec![base.clone()];
    for index in 0..samples {
        let seed = stats::sample_seed(seed_base, index)?;
        let mut job = base.clone();
        job.id = index + 1;
        job.label = format!("device sweep sample {index} (seed {seed})");
        job.mismatch_off = false;
        job.seed = Some(seed);
        job.analysis = sampled.clone();
        job.vector_points = Vec::new();
        jobs.push(job);
    }
    Ok(jobs)
}

/// What the sweep measured, per size in plan order.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Measured {
    pub sizes: Vec<Size>,
    pub vgs_v: Vec<f64>,
    /// Nominal |Id| (A), [size][vgs]
    pub id_a: Vec<Vec<f64>>,
    /// Nominal gm (S), [size][vgs]
    pub gm_s: Vec<Vec<f64>>,
    /// Nominal value of each draw's parameter as ngspice reads it, [size][law]
    pub nominal_reads: Vec<Vec<f64>>,
    pub samples: Vec<SampleRow>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SampleRow {
    pub seed: u64,
    /// |Id| (A), [size][vgs]
    pub id_a: Vec<Vec<f64>>,
    /// Read value minus nominal (V, or m for toxe), [size][law]
    pub draws: Vec<Vec<f64>>,
}

/// |Id| of every size at each returned point; the sign must be the device's (a pfet's drain
/// current flows into vd<k>, an nfet's out of it), else the bench is wired wrong.
fn currents(outcome: &Outcome, sizes: &[Size], label: &str) -> Result<Vec<Vec<f64>>> {
    let points = outcome.vectors[0].len();
    let mut found = Vec::with_capacity(sizes.len());
    for (size, values) in sizes.iter().zip(&outcome.vectors[1..]) {
        if values.len() != points {
            bail!("{label}: {} W {} L {} came back with {} points of a {points}-point sweep", size.device, size.w_um, size.l_um, values.len());
        }
        let sign = if is_pfet(&size.device) { 1.0 } else { -1.0 };
        if let Some(bad) = values.iter().find(|value| sign * **value <= 0.0) {
            bail!("{label}: {} W {} L {} has a drain current of {bad} A, of the wrong sign", size.device, size.w_um, size.l_um);
        }
        found.push(values.iter().map(|value| value.abs()).collect());
    }
    Ok(found)
}

fn split_reads(values: &[f64], sizes: &[Size]) -> Result<Vec<Vec<f64>>> {
    let wanted: usize = sizes.iter().map(|size| size.laws.len()).sum();
    if values.len() != wanted {
        bail!("{} draws read back, {wanted} expected", values.len());
    }
    let mut rest = values;
    let mut found = Vec::with_capacity(sizes.len());
    for size in sizes {
        let (these, more) = rest.split_at(size.laws.len());
        found.push(these.to_vec());
        rest = more;
    }
    Ok(found)
}

/// The reply's sweep vector must be the expected Vgs, and one current must follow it per size.
fn check_sweep(outcome: &Outcome, sizes: &[Size], expected: &[f64], label: &str) -> Result<()> {
    if outcome.vectors.len() != sizes.len() + 1 {
        bail!("{label}: {} vectors came back for {} sizes and the sweep", outcome.vectors.len(), sizes.len());
    }
    let values = &outcome.vectors[0];
    if values.len() != expected.len() || values.iter().zip(expected).any(|(a, b)| (a - b).abs() > 1e-9) {
        bail!("{label}: the DC sweep ran at {values:?} V, not at {expected:?} V");
    }
    Ok(())
}

/// Turn the jobs' outcomes into the measured currents and draws; any failed job fails the whole
/// sweep, and none is replaced.
pub fn collect(sizes: &[Size], vgs: &[f64], jobs: &[Job], answers: Vec<Result<Outcome, String>>) -> Result<Measured> {
    if answers.len() != jobs.len() || jobs.is_empty() {
        bail!("{} answers came back for {} device jobs", answers.len(), jobs.len());
    }
    let mut answers = answers.into_iter();
    let nominal = answers.next().context("no nominal answer")?.map_err(|error| anyhow!(error)).context("the nominal device sweep failed")?;

    // Nominal Id and gm
    let mut fine = Vec::new();
    for &value in vgs {
        let at = fine_index(value)? as f64 * GM_STEP_V;
        fine.extend([at - GM_STEP_V, at, at + GM_STEP_V]);
    }
    check_sweep(&nominal, sizes, &fine, "nominal")?;
    let three = currents(&nominal, sizes, "nominal")?;
    let id_a: Vec<Vec<f64>> = three.iter().map(|row| row.chunks(3).map(|c| c[1]).collect()).collect();
    let gm_s: Vec<Vec<f64>> = three.iter().map(|row| row.chunks(3).map(|c| (c[2] - c[0]) / (2.0 * GM_STEP_V)).collect()).collect();
    if let Some((index, _)) = gm_s.iter().enumerate().find(|(_, row)| row.iter().any(|gm| *gm <= 0.0)) {
        bail!("{} W {} L {}: gm is not positive on the nominal sweep", sizes[index].device, sizes[index].w_um, sizes[index].l_um);
    }
    let nominal_reads = split_reads(&nominal.reads, sizes).context("nominal")?;

    // Samples
    let mut samples = Vec::new();
    let mut errors = Vec::new();
    for (job, answer) in jobs[1..].iter().zip(answers) {
        let row = answer.map_err(|error| anyhow!(error)).and_then(|outcome| {
            check_sweep(&outcome, sizes, vgs, &job.label)?;
            let id_a = currents(&outcome, sizes, &job.label)?;
            let reads = split_reads(&outcome.reads, sizes).with_context(|| job.label.clone())?;
            let draws = reads.iter().zip(&nominal_reads).map(|(read, base)| read.iter().zip(base).map(|(value, nominal)| value - nominal).collect()).collect();
            Ok(SampleRow { seed: job.seed.unwrap_or_default(), id_a, draws })
        });
        match row {
            Ok(row) => samples.push(row),
            Err(error) => errors.push(format!("{error:#}")),
        }
    }
    if !errors.is_empty() {
        bail!("{} of {} device samples failed; none is replaced:\n{}", errors.len(), jobs.len() - 1, errors.join("\n"));
    }
    Ok(Measured { sizes: sizes.to_vec(), vgs_v: vgs.to_vec(), id_a, gm_s, nominal_reads, samples })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::netlist;
    use crate::kit::paths::Kit;
    use std::sync::OnceLock;

    const NFET: &str = "sky130_fd_pr__nfet_01v8";
    const PFET: &str = "sky130_fd_pr__pfet_01v8";
    const HVT: &str = "sky130_fd_pr__pfet_01v8_hvt";
    const SPECIAL: &str = "sky130_fd_pr__special_nfet_01v8";
    const VGS: [f64; 5] = [0.6, 0.9, 1.2, 1.5, 1.8];

    fn kit() -> &'static MismatchKit {
        static KIT: OnceLock<MismatchKit> = OnceLock::new();
        KIT.get_or_init(|| {
            let kit = Kit::from_env().or_else(|_| Kit::open(Path::new("/opt/pdk"), "sky130A")).unwrap();
            MismatchKit::read(&kit, "tt_mm").unwrap()
        })
    }

    fn error<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    fn config() -> DeviceConfig {
        DeviceConfig { cells: Vec::new(), samples: 2, vgs: VGS.to_vec(), widths: vec![0.42, 1.0], lengths: vec![0.15, 0.5], unseen: vec![[0.53, 0.22]] }
    }

    fn used(cell: &str, transistor: &str, model: &str, w_um: f64, l_um: f64) -> CellSize {
        CellSize { cell: cell.into(), transistor: transistor.into(), model: model.into(), w_um, l_um }
    }

    fn size(device: &str, w_um: f64, l_um: f64) -> Size {
        let laws = kit().laws(device, w_um, l_um, 1.0).unwrap();
        let bin = kit().bin(device, w_um, l_um).unwrap().model;
        Size { device: device.into(), w_um, l_um, role: Role::Grid, laws: laws.iter().map(LawRow::from).collect(), bin }
    }

    // plan

    #[test]
    fn plan_sweeps_the_grid_the_unseen_points_and_the_cells_special_sizes() {
        let cells = [
            used("cell_a", "X3", SPECIAL, 0.39, 0.15),
            used("cell_a", "X4", NFET, 0.42, 0.15),
            used("cell_b", "X0", SPECIAL, 0.36, 0.15),
            used("cell_b", "X7", SPECIAL, 0.39, 0.15),
            used("cell_b", "X8", HVT, 1.0, 0.5),
        ];
        let sizes = plan(&config(), kit(), &cells).unwrap();
        let found: Vec<(&str, f64, f64, Role)> = sizes.iter().map(|size| (size.device.as_str(), size.w_um, size.l_um, size.role)).collect();
        let mut wanted = Vec::new();
        for device in [NFET, PFET, HVT] {
            for (w, l) in [(0.42, 0.15), (0.42, 0.5), (1.0, 0.15), (1.0, 0.5)] {
                wanted.push((device, w, l, Role::Grid));
            }
            wanted.push((device, 0.53, 0.22, Role::Unseen));
        }
        wanted.push((SPECIAL, 0.36, 0.15, Role::Cell));
        wanted.push((SPECIAL, 0.39, 0.15, Role::Cell));
        assert_eq!(found, wanted);

        // Laws and bins as the kit gives them
        for size in &sizes {
            let laws: Vec<LawRow> = kit().laws(&size.device, size.w_um, size.l_um, 1.0).unwrap().iter().map(LawRow::from).collect();
            assert_eq!(size.laws, laws, "{size:?}");
            assert_eq!(size.bin, kit().bin(&size.device, size.w_um, size.l_um).unwrap().model);
            let parameters: Vec<&str> = size.laws.iter().map(|law| law.parameter.as_str()).collect();
            let expected: &[&str] = if size.device == SPECIAL { &["toxe", "vth0", "voff"] } else { &["delvto"] };
            assert_eq!(parameters, expected, "{size:?}");
        }
        assert_eq!(sizes[15].bin, "sky130_fd_pr__special_nfet_01v8__model.1");
        assert_eq!(sizes[16].bin, "sky130_fd_pr__special_nfet_01v8__model.0");

        // No special_nfet_01v8 in the cells, none swept
        let sizes = plan(&config(), kit(), &cells[1..2]).unwrap();
        assert_eq!(sizes.len(), 15);
        assert!(sizes.iter().all(|size| size.device != SPECIAL));
    }

    #[test]
    fn plan_fails_on_a_cell_size_off_the_grid() {
        for (model, w, l) in [(NFET, 0.5, 0.15), (PFET, 0.4201, 0.15), (HVT, 1.0, 0.49), (NFET, 0.42, 0.1501)] {
            let cells = [used("cell_a", "X1", NFET, 0.42, 0.15), used("cell_c", "X12", model, w, l)];
            let message = error(plan(&config(), kit(), &cells));
            assert!(message.contains(&format!("cell_c uses {model} at W {w} L {l} um (X12)")), "{message}");
            assert!(message.contains("not on the device grid"), "{message}");
        }
    }

    #[test]
    fn plan_fails_on_a_special_size_outside_the_bins() {
        let cells = [used("cell_a", "X2", SPECIAL, 1.0, 0.15)];
        let message = error(plan(&config(), kit(), &cells));
        assert!(message.contains("sky130_fd_pr__special_nfet_01v8 has no bin for W 1 um, L 0.15 um"), "{message}");
        assert!(message.contains("sky130_fd_pr__special_nfet_01v8__model.0 W 0.39 to 0.42 um"), "{message}");
        assert!(message.contains("sky130_fd_pr__special_nfet_01v8__model.1 W 0.36 to 0.39 um"), "{message}");
    }

    // cell_sizes

    fn cell(name: &str, lines: &str) -> netlist::Netlist {
        netlist::parse(&format!(".subckt {name} A VGND VNB VPB VPWR Y\n{lines}.ends\n"), name).unwrap()
    }

    #[test]
    fn cell_sizes_of_every_transistor() {
        let netlists = [
            cell("cell_a", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"),
            cell("cell_b", "X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n"),
        ];
        let found = cell_sizes(&netlists).unwrap();
        assert_eq!(
            found,
            [
                used("cell_a", "X0", NFET, 0.42, 0.15),
                used("cell_a", "X1", HVT, 1.0, 0.15),
                used("cell_b", "X0", SPECIAL, 0.36, 0.15),
            ]
        );
    }

    #[test]
    fn cell_sizes_fail_on_another_model_or_a_multiplier() {
        let other = cell("cell_a", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX5 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n");
        let message = error(cell_sizes(&[other]));
        assert!(message.contains("cell_a: transistor X5 is a sky130_fd_pr__nfet_g5v0d10v5"), "{message}");

        for parameter in ["m=2", "M=2", "mult=2"] {
            let doubled = cell("cell_b", &format!("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 {parameter} w=1 l=0.15\n"));
            let message = error(cell_sizes(&[doubled]));
            assert!(message.contains(&format!("cell_b: transistor X3 has {parameter}")), "{message}");
        }
    }

    // instance_lines and draw_reads

    #[test]
    fn instances_are_wired_by_polarity_and_read_by_kind() {
        let sizes = [size(NFET, 0.42, 0.15), size(SPECIAL, 0.36, 0.15), size(HVT, 0.64, 0.15), size(PFET, 1.0, 0.15)];
        assert_eq!(
            instance_lines(&sizes),
            [
                "* sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 um",
                "vd1 d1 0 {vdd}",
                "x1 d1 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                "* sky130_fd_pr__special_nfet_01v8 W 0.36 L 0.15 um",
                "vd2 d2 0 {vdd}",
                "x2 d2 gn 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15",
                "* sky130_fd_pr__pfet_01v8_hvt W 0.64 L 0.15 um",
                "vd3 d3 0 0",
                "x3 d3 gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15",
                "* sky130_fd_pr__pfet_01v8 W 1 L 0.15 um",
                "vd4 d4 0 0",
                "x4 d4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            ]
        );

        assert_eq!(draw_reads(0, &sizes[0]), ["@m.x1.msky130_fd_pr__nfet_01v8[delvto]"]);
        assert_eq!(
            draw_reads(1, &sizes[1]),
            [
                "@x2:sky130_fd_pr__special_nfet_01v8__model.1[toxe]",
                "@x2:sky130_fd_pr__special_nfet_01v8__model.1[vth0]",
                "@x2:sky130_fd_pr__special_nfet_01v8__model.1[voff]",
            ]
        );
        assert_eq!(draw_reads(2, &sizes[2]), ["@m.x3.msky130_fd_pr__pfet_01v8_hvt[delvto]"]);
        assert_eq!(draw_reads(1, &size(SPECIAL, 0.39, 0.15))[1], "@x2:sky130_fd_pr__special_nfet_01v8__model.0[vth0]");
    }

    // jobs

    fn two_sizes() -> Vec<Size> {
        vec![size(NFET, 0.42, 0.15), size(SPECIAL, 0.36, 0.15)]
    }

    #[test]
    fn nominal_job_sweeps_finely_and_samples_take_their_seeds() {
        let sizes = two_sizes();
        let deck = vec!["* deck".to_string(), ".end".to_string()];
        let jobs = jobs(&deck, &sizes, &VGS, 1.8, 3, 5000).unwrap();
        assert_eq!(jobs.len(), 4);

        // Nominal
        let nominal = &jobs[0];
        assert_eq!((nominal.id, nominal.seed, nominal.mismatch_off), (0, None, true));
        assert_eq!(nominal.analysis, "dc vg 0 1.805 0.005");
        assert_eq!(nominal.vector_points, [119, 120, 121, 179, 180, 181, 239, 240, 241, 299, 300, 301, 359, 360, 361]);
        assert_eq!(nominal.vectors, ["v-sweep", "vd1#branch", "vd2#branch"]);
        let reads: Vec<String> = draw_reads(0, &sizes[0]).into_iter().chain(draw_reads(1, &sizes[1])).collect();
        assert_eq!(nominal.reads, reads);
        assert_eq!(nominal.deck, deck);

        // Samples
        for (index, job) in jobs[1..].iter().enumerate() {
            assert_eq!((job.id, job.seed, job.mismatch_off), (index as u64 + 1, Some(5000 + index as u64), false));
            let words: Vec<&str> = job.analysis.split_whitespace().collect();
            assert_eq!(words[..2], ["dc", "vg"], "{}", job.analysis);
            let numbers: Vec<f64> = words[2..].iter().map(|word| word.parse().unwrap()).collect();
            assert_eq!(numbers.len(), 3, "{}", job.analysis);
            for (found, wanted) in numbers.iter().zip([0.6, 1.8, 0.3]) {
                assert!((found - wanted).abs() < 1e-12, "{}", job.analysis);
            }
            assert!(job.vector_points.is_empty());
            assert_eq!((&job.reads, &job.vectors, &job.deck), (&nominal.reads, &nominal.vectors, &deck));
        }
    }

    #[test]
    fn jobs_fail_on_a_vgs_above_vdd_or_off_the_step() {
        let sizes = two_sizes();
        let deck = vec!["* deck".to_string(), ".end".to_string()];
        let jobs = |vgs: &[f64]| jobs(&deck, &sizes, vgs, 1.8, 2, 1);

        // Above vdd
        assert!(jobs(&[0.6, 1.2, 1.8]).is_ok());
        assert!(jobs(&[0.6, 1.2, 1.8 + 0.5e-9]).is_ok());
        for last in [1.8 + 2e-9, 1.805] {
            let message = error(jobs(&[0.6, 1.2, last]));
            assert!(message.contains("must lie in 0 to 1.8 V"), "{last}: {message}");
        }
        assert!(error(jobs(&[])).contains("must lie in 0 to 1.8 V"));

        // Off the 5 mV step
        assert!(jobs(&[0.6 + 2e-9, 1.2]).is_ok());
        for first in [0.6 + 1e-8, 0.6025, 0.0] {
            let message = error(jobs(&[first, 1.2]));
            assert!(message.contains(&format!("Vgs {first} V is not a positive multiple")), "{first}: {message}");
        }
    }

    // collect

    const VT: f64 = 0.4;
    const GAIN: f64 = 2e-4;

    /// A made-up square-law |Id| (A) at |Vgs| v.
    fn made_up(v: f64) -> f64 {
        GAIN * (v - VT) * (v - VT)
    }

    fn outcome(sweep: &[f64], sizes: &[Size], reads: Vec<f64>) -> Outcome {
        let mut vectors = vec![sweep.to_vec()];
        for (index, size) in sizes.iter().enumerate() {
            let sign = if is_pfet(&size.device) { 1.0 } else { -1.0 };
            vectors.push(sweep.iter().map(|v| sign * (index as f64 + 1.0) * made_up(*v)).collect());
        }
        Outcome { crossings_s: Vec::new(), integrals: Vec::new(), reads, vectors, points: sweep.len() as u64, reads_after: Vec::new() }
    }

    struct Case {
        sizes: Vec<Size>,
        vgs: Vec<f64>,
        jobs: Vec<Job>,
        answers: Vec<Result<Outcome, String>>,
    }

    const NOMINAL_READS: [f64; 5] = [0.0, -0.0125, 4.148e-9, -0.299393, -0.20753];
    const DRAWS: [[f64; 5]; 2] = [[0.012, -0.0031, 1.5e-11, 0.0045, -0.0062], [-0.021, 0.0017, -2.5e-11, -0.0013, 0.0008]];

    /// nfet 0.42/0.15, pfet_01v8_hvt 0.64/0.15 and special_nfet_01v8 0.36/0.15 at 0.6 and 1.2 V,
    /// the nominal and two samples, each answered as it should be.
    fn case() -> Case {
        let sizes = vec![size(NFET, 0.42, 0.15), size(HVT, 0.64, 0.15), size(SPECIAL, 0.36, 0.15)];
        let vgs = vec![0.6, 1.2];
        let jobs = jobs(&["* deck".to_string(), ".end".to_string()], &sizes, &vgs, 1.8, 2, 700).unwrap();
        let fine = [0.595, 0.6, 0.605, 1.195, 1.2, 1.205];
        let mut answers = vec![Ok(outcome(&fine, &sizes, NOMINAL_READS.to_vec()))];
        for draws in DRAWS {
            let reads = NOMINAL_READS.iter().zip(draws).map(|(nominal, draw)| nominal + draw).collect();
            answers.push(Ok(outcome(&vgs, &sizes, reads)));
        }
        Case { sizes, vgs, jobs, answers }
    }

    fn run_case(case: Case) -> Result<Measured> {
        collect(&case.sizes, &case.vgs, &case.jobs, case.answers)
    }

    fn answer(case: &mut Case, index: usize) -> &mut Outcome {
        case.answers[index].as_mut().unwrap()
    }

    #[test]
    fn collect_takes_currents_gm_and_draws() {
        let measured = run_case(case()).unwrap();
        assert_eq!(measured.vgs_v, [0.6, 1.2]);
        for (index, size) in measured.sizes.iter().enumerate() {
            let scale = index as f64 + 1.0;
            for (at, v) in [0.6, 1.2].into_iter().enumerate() {
                let id = measured.id_a[index][at];
                assert!((id - scale * made_up(v)).abs() <= 1e-15 * id, "{} at {v} V: {id}", size.device);

                // (I(v+h) - I(v-h)) / 2h, which for a square law is its slope 2 GAIN (v - VT)
                let gm = measured.gm_s[index][at];
                let hand = scale * (made_up(v + 0.005) - made_up(v - 0.005)) / 0.01;
                assert!((gm - hand).abs() <= 1e-9 * hand, "{} at {v} V: gm {gm}, by hand {hand}", size.device);
                assert!((gm - scale * 2.0 * GAIN * (v - VT)).abs() <= 1e-9 * gm, "{} at {v} V: gm {gm}", size.device);
            }
        }
        assert_eq!(measured.nominal_reads, [vec![0.0], vec![-0.0125], vec![4.148e-9, -0.299393, -0.20753]]);

        assert_eq!(measured.samples.len(), 2);
        for (row, (seed, draws)) in measured.samples.iter().zip([(700, DRAWS[0]), (701, DRAWS[1])]) {
            assert_eq!(row.seed, seed);
            let found: Vec<f64> = row.draws.concat();
            for (at, (found, wanted)) in found.iter().zip(draws).enumerate() {
                let sigma = [0.055, 0.0178, 6.1e-11, 0.0144, 0.03][at];
                assert!((found - wanted).abs() <= 1e-9 * sigma, "seed {seed} draw {at}: {found} not {wanted}");
            }
            assert_eq!(row.id_a, measured.samples[0].id_a);
            assert!((row.id_a[2][1] - 3.0 * made_up(1.2)).abs() <= 1e-15 * row.id_a[2][1]);
        }
    }

    #[test]
    fn collect_fails_on_a_current_of_the_wrong_sign() {
        // An nfet current that comes out positive, in the nominal and in a sample
        for (index, point) in [(0, 4), (1, 1)] {
            let mut bad = case();
            let current = &mut answer(&mut bad, index).vectors[1][point];
            *current = -*current;
            let message = error(run_case(bad));
            assert!(message.contains("sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 has a drain current of"), "{message}");
            assert!(message.contains("of the wrong sign"), "{message}");
        }

        // A pfet current that comes out negative, and one that is zero
        for value in [-1e-9, 0.0] {
            let mut bad = case();
            answer(&mut bad, 2).vectors[2][0] = value;
            let message = error(run_case(bad));
            assert!(message.contains("sky130_fd_pr__pfet_01v8_hvt W 0.64 L 0.15 has a drain current of"), "{message}");
            assert!(message.contains("device sweep sample 1 (seed 701)"), "{message}");
        }
    }

    #[test]
    fn collect_fails_on_a_sweep_at_other_vgs() {
        let mut shifted = case();
        answer(&mut shifted, 0).vectors[0].iter_mut().for_each(|v| *v += 0.005);
        let message = error(run_case(shifted));
        assert!(message.contains("nominal: the DC sweep ran at"), "{message}");

        // Just inside and just past the 1 nV that a sweep point may be off by
        let mut close = case();
        answer(&mut close, 1).vectors[0][1] += 0.5e-9;
        assert!(run_case(close).is_ok());
        let mut off = case();
        answer(&mut off, 1).vectors[0][1] += 2e-9;
        let message = error(run_case(off));
        assert!(message.contains("device sweep sample 0 (seed 700): the DC sweep ran at"), "{message}");

        let mut longer = case();
        answer(&mut longer, 2).vectors[0].push(1.8);
        assert!(error(run_case(longer)).contains("the DC sweep ran at"));
    }

    #[test]
    fn collect_fails_when_a_sample_fails_and_replaces_none() {
        let mut failed = case();
        failed.answers[1] = Err("worker 1 died while running device sweep sample 0".to_string());
        let message = error(run_case(failed));
        assert!(message.contains("1 of 2 device samples failed; none is replaced"), "{message}");
        assert!(message.contains("worker 1 died while running device sweep sample 0"), "{message}");

        let mut nominal = case();
        nominal.answers[0] = Err("no convergence".to_string());
        let message = error(run_case(nominal));
        assert!(message.contains("the nominal device sweep failed") && message.contains("no convergence"), "{message}");

        let mut none = case();
        none.answers.clear();
        assert!(error(run_case(none)).contains("0 answers came back for 3 device jobs"));
    }

    #[test]
    fn collect_fails_on_a_reply_with_too_few_or_too_many_draws() {
        let mut few = case();
        answer(&mut few, 2).reads.pop();
        let message = error(run_case(few));
        assert!(message.contains("device sweep sample 1 (seed 701): 4 draws read back, 5 expected"), "{message}");

        let mut many = case();
        answer(&mut many, 1).reads.push(0.0);
        assert!(error(run_case(many)).contains("6 draws read back, 5 expected"));

        let mut nominal = case();
        answer(&mut nominal, 0).reads.pop();
        let message = error(run_case(nominal));
        assert!(message.contains("nominal: 4 draws read back, 5 expected"), "{message}");
    }

    #[test]
    fn collect_fails_on_a_flat_nominal_current_or_a_missing_vector() {
        // gm of nfet 0.42/0.15 at 1.2 V comes out zero
        let mut flat = case();
        let current = &mut answer(&mut flat, 0).vectors[1];
        current[5] = current[3];
        let message = error(run_case(flat));
        assert!(message.contains("sky130_fd_pr__nfet_01v8 W 0.42 L 0.15: gm is not positive"), "{message}");

        let mut missing = case();
        answer(&mut missing, 1).vectors.pop();
        let message = error(run_case(missing));
        assert!(message.contains("device sweep sample 0 (seed 700): 3 vectors came back for 3 sizes"), "{message}");
    }

    #[test]
    fn collect_fails_on_fewer_answers_than_jobs() {
        let mut short = case();
        short.answers.pop();
        let result = run_case(short);
        assert!(result.is_err(), "a sweep with one answer missing came back as {:?} samples", result.map(|measured| measured.samples.len()));
    }

    #[test]
    fn collect_fails_without_vectors_in_a_reply() {
        for index in [0, 1] {
            let mut empty = case();
            answer(&mut empty, index).vectors.clear();
            let result = std::panic::catch_unwind(|| run_case(empty).map(|_| ()));
            assert!(matches!(result, Ok(Err(_))), "a reply without vectors (answer {index}) did not give an error");
        }
    }

    #[test]
    fn collect_fails_on_a_current_with_points_missing() {
        for (index, point) in [(0, 5), (1, 1)] {
            let mut short = case();
            answer(&mut short, index).vectors[1].remove(point);
            let result = std::panic::catch_unwind(|| run_case(short).map(|_| ()));
            assert!(matches!(result, Ok(Err(_))), "a current with a point missing (answer {index}) did not give an error");
        }
    }
}
