//! build/device/lut.json: the look-up table with what it was made from, the read-back draws
//! against the kit's laws, and the Pelgrom lines.

use super::fit::{self, Line};
use super::lut::{Entry, Lut};
use super::stats;
use super::sweep::{CellSize, Measured, Role, Size, BINNED_ONLY};
use crate::mc::stats::{mean_sigma, sigma_interval_95};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// Bootstrap resamples of each paired estimate, and the generator's seed.
pub const RESAMPLES: usize = 1000;
pub const BOOTSTRAP_SEED: u64 = 20261220;

/// A draw of one size read back over the samples, against the kit's law.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DrawCheck {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub role: Role,
    pub parameter: String,
    /// The kit expression with no draw, and ngspice's nominal read of the same parameter
    pub kit_nominal: f64,
    pub read_nominal: f64,
    pub kit_sigma: f64,
    pub samples: usize,
    /// Sample sigma of the read-back draws and its 95% chi-square interval
    pub sample_sigma: f64,
    pub low: f64,
    pub high: f64,
}

/// A size the cells use, with how many transistors of which cells.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct UsedSize {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub count: usize,
    pub cells: Vec<String>,
}

/// The distinct sizes of the cells' transistors, in device then W then L order.
pub fn used_sizes(used: &[CellSize]) -> Vec<UsedSize> {
    let mut found: Vec<UsedSize> = Vec::new();
    for size in used {
        match found.iter_mut().find(|row| row.device == size.model && row.w_um == size.w_um && row.l_um == size.l_um) {
            Some(row) => {
                row.count += 1;
                if !row.cells.contains(&size.cell) {
                    row.cells.push(size.cell.clone());
                }
            }
            None => found.push(UsedSize { device: size.model.clone(), w_um: size.w_um, l_um: size.l_um, count: 1, cells: vec![size.cell.clone()] }),
        }
    }
    found.sort_by(|a, b| a.device.cmp(&b.device).then(a.w_um.total_cmp(&b.w_um)).then(a.l_um.total_cmp(&b.l_um)));
    found
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct FitRow {
    pub device: String,
    pub vgs_v: f64,
    pub line: Line,
}

/// The sweep's own run: wall time, ngspice runs, cache hits and model loads on its workers.
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct SweepFigures {
    pub seconds: f64,
    pub workers: usize,
    pub ngspice_runs: u64,
    pub cache_hits: u64,
    pub model_loads: u64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DeviceTable {
    /// SHA-256 of the sweep's job keys and of the code that made this file; `utsig run` makes the
    /// table again when it no longer matches
    pub stamp: String,
    pub corner: String,
    pub samples: usize,
    pub first_seed: u64,
    pub last_seed: u64,
    pub lut: Lut,
    pub used: Vec<UsedSize>,
    pub draws: Vec<DrawCheck>,
    pub fits: Vec<FitRow>,
    pub figures: SweepFigures,
}

fn entry(measured: &Measured, index: usize, vgs_index: usize) -> Result<Entry> {
    let size = &measured.sizes[index];
    let y: Vec<f64> = measured.samples.iter().map(|sample| sample.id_a[index][vgs_index]).collect();
    let draws: Vec<Vec<f64>> = measured.samples.iter().map(|sample| sample.draws[index].clone()).collect();
    let law: Vec<f64> = size.laws.iter().map(|law| law.sigma).collect();
    let sigma_id = stats::estimate(&y, &draws, &law, BOOTSTRAP_SEED, RESAMPLES)
        .with_context(|| format!("{} W {} L {} at Vgs {} V", size.device, size.w_um, size.l_um, measured.vgs_v[vgs_index]))?;
    Ok(Entry {
        device: size.device.clone(),
        w_um: size.w_um,
        l_um: size.l_um,
        vgs_v: measured.vgs_v[vgs_index],
        id_a: measured.id_a[index][vgs_index],
        gm_s: measured.gm_s[index][vgs_index],
        sigma_id,
        slopes_names: size.laws.iter().map(|law| law.parameter.clone()).collect(),
    })
}

fn draw_checks(measured: &Measured, index: usize) -> Result<Vec<DrawCheck>> {
    let size: &Size = &measured.sizes[index];
    let mut found = Vec::new();
    for (at, law) in size.laws.iter().enumerate() {
        let values: Vec<f64> = measured.samples.iter().map(|sample| sample.draws[index][at]).collect();
        let (_, sigma) = mean_sigma(&values)?;
        let (low, high) = sigma_interval_95(sigma, values.len())?;
        found.push(DrawCheck {
            device: size.device.clone(),
            w_um: size.w_um,
            l_um: size.l_um,
            role: size.role,
            parameter: law.parameter.clone(),
            kit_nominal: law.nominal,
            read_nominal: measured.nominal_reads[index][at],
            kit_sigma: law.sigma,
            samples: values.len(),
            sample_sigma: sigma,
            low,
            high,
        });
    }
    Ok(found)
}

/// The table of a measured sweep.
pub fn build(measured: &Measured, used: &[CellSize], corner: &str, stamp: &str) -> Result<DeviceTable> {
    let mut grid = Vec::new();
    let mut unseen = Vec::new();
    let mut draws = Vec::new();
    for (index, size) in measured.sizes.iter().enumerate() {
        for vgs_index in 0..measured.vgs_v.len() {
            let row = entry(measured, index, vgs_index)?;
            match size.role {
                Role::Unseen => unseen.push(row),
                Role::Grid | Role::Cell => grid.push(row),
            }
        }
        draws.extend(draw_checks(measured, index)?);
    }
    let mut devices: Vec<String> = Vec::new();
    for size in &measured.sizes {
        if !devices.contains(&size.device) {
            devices.push(size.device.clone());
        }
    }

    // Pelgrom lines on the continuous models' grid
    let mut fits = Vec::new();
    for device in devices.iter().filter(|device| device.as_str() != BINNED_ONLY) {
        for &vgs in &measured.vgs_v {
            let points: Vec<(f64, f64, f64)> = grid.iter().filter(|entry| &entry.device == device && entry.vgs_v == vgs).map(|entry| (entry.w_um, entry.l_um, entry.sigma_vt_eff().0)).collect();
            let line = fit::fit(&points).with_context(|| format!("the Pelgrom line of {device} at Vgs {vgs} V"))?;
            fits.push(FitRow { device: device.clone(), vgs_v: vgs, line });
        }
    }

    let seeds: Vec<u64> = measured.samples.iter().map(|sample| sample.seed).collect();
    if seeds.is_empty() {
        bail!("a device sweep with no sample");
    }
    Ok(DeviceTable {
        stamp: stamp.to_string(),
        corner: corner.to_string(),
        samples: seeds.len(),
        first_seed: seeds[0],
        last_seed: seeds[seeds.len() - 1],
        lut: Lut { devices, vgs_v: measured.vgs_v.clone(), grid, unseen },
        used: used_sizes(used),
        draws,
        fits,
        figures: SweepFigures::default(),
    })
}

/// SHA-256 of the sweep's job keys and of the code that turns their outcomes into the table.
pub fn stamp(keys: &[String]) -> String {
    use sha2::{Digest, Sha256};
    let mut hasher = Sha256::new();
    hasher.update(env!("UTSIG_DEVICE_STAMP").as_bytes());
    for key in keys {
        hasher.update(key.as_bytes());
    }
    crate::spice::job::hex(&hasher.finalize())
}

pub fn write(table: &DeviceTable, path: &Path) -> Result<()> {
    table.lut.check().with_context(|| format!("the device table for {}", path.display()))?;
    crate::run::write_atomically(path, &serde_json::to_string_pretty(table)?)
}

/// Read build/device/lut.json; a missing or garbled file fails, naming it.
pub fn read(path: &Path) -> Result<DeviceTable> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the device table {} (run `utsig device`)", path.display()))?;
    let table: DeviceTable = crate::run::parse_json(&text, path, "a device table")?;
    table.lut.check().with_context(|| format!("the device table {}", path.display()))?;
    Ok(table)
}
