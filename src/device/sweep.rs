//! The device sweep: every size of the four devices as one instance of decks/device_iv.sp, the
//! nominal run (a fine Vgs sweep, for gm) and one run a Monte Carlo sample, each reading back the
//! instance draws before its DC sweep.

use crate::cell::netlist::Netlist;
use crate::config::DeviceConfig;
use crate::kit::mismatch::{Law, MismatchKit};
use crate::mc::stats;
use crate::spice::deck;
use crate::spice::job::{Job, Outcome};
use crate::spice::pool::Pool;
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

/// The names ngspice gives each draw of a size. The continuous models draw into the instance's
/// delvto; special_nfet_01v8 draws into its own copy of the model card, named after the instance
/// and the bin.
pub fn draw_reads(index: usize, size: &Size) -> Vec<String> {
    let k = index + 1;
    size.laws
        .iter()
        .map(|law| match law.parameter.as_str() {
            "delvto" => format!("@m.x{k}.m{}[delvto]", size.device),
            parameter => format!("@x{k}:{}[{parameter}]", size.bin),
        })
        .collect()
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
    };

    // Samples: the Vgs values alone
    let step = if vgs.len() > 1 { vgs[1] - vgs[0] } else { 1.0 };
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
    if outcome.vectors.len() != sizes.len() + 1 {
        bail!("{label}: {} vectors came back for {} sizes", outcome.vectors.len(), sizes.len());
    }
    let mut found = Vec::with_capacity(sizes.len());
    for (size, values) in sizes.iter().zip(&outcome.vectors[1..]) {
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

fn check_sweep(values: &[f64], expected: &[f64], label: &str) -> Result<()> {
    if values.len() != expected.len() || values.iter().zip(expected).any(|(a, b)| (a - b).abs() > 1e-9) {
        bail!("{label}: the DC sweep ran at {values:?} V, not at {expected:?} V");
    }
    Ok(())
}

/// Turn the jobs' outcomes into the measured currents and draws; any failed job fails the whole
/// sweep, and none is replaced.
pub fn collect(sizes: &[Size], vgs: &[f64], jobs: &[Job], answers: Vec<Result<Outcome, String>>) -> Result<Measured> {
    let mut answers = answers.into_iter();
    let nominal = answers.next().context("no nominal answer")?.map_err(|error| anyhow!(error)).context("the nominal device sweep failed")?;

    // Nominal Id and gm
    let mut fine = Vec::new();
    for &value in vgs {
        let at = fine_index(value)? as f64 * GM_STEP_V;
        fine.extend([at - GM_STEP_V, at, at + GM_STEP_V]);
    }
    check_sweep(&nominal.vectors[0], &fine, "nominal")?;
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
            check_sweep(&outcome.vectors[0], vgs, &job.label)?;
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

/// Run the sweep through the pool.
pub fn run(pool: &Pool, deck: &[String], sizes: &[Size], device: &DeviceConfig, vdd: f64, seed_base: u64) -> Result<Measured> {
    let jobs = jobs(deck, sizes, &device.vgs, vdd, device.samples, seed_base)?;
    let answers = pool.run("device", &jobs);
    collect(sizes, &device.vgs, &jobs, answers)
}
