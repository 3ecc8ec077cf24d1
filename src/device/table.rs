//! build/device/lut.json: the look-up table with what it was made from, the read-back draws
//! against the kit's laws, and the Pelgrom lines.

use super::fit::{self, Line};
use super::lut::{Entry, Lut};
use super::stats;
use super::sweep::{CellSize, Measured, Role, Size, BINNED_ONLY};
use crate::files::{sha256, stamp_path};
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
    /// table again when it no longer matches. The file's own bytes are stamped in lut.json.sha256.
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

/// Write the table, then its content stamp. The old stamp is removed first, so a write cut short
/// leaves a table with no stamp, which is never taken as current.
pub fn write(table: &DeviceTable, path: &Path) -> Result<()> {
    table.lut.check().with_context(|| format!("the device table for {}", path.display()))?;
    let text = serde_json::to_string_pretty(table)?;
    let stamp = stamp_path(path);
    match std::fs::remove_file(&stamp) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(error).with_context(|| format!("cannot remove the old stamp {}", stamp.display())),
        _ => {}
    }
    crate::files::write_atomically(path, &text)?;
    crate::files::write_atomically(&stamp, &crate::files::stamp_line(text.as_bytes(), path))
}

/// Why a device table on disk is not taken as it is.
#[derive(Clone, Debug, PartialEq)]
pub enum Stale {
    Missing,
    Unreadable(String),
    StampMissing,
    StampGarbled,
    ContentDiffers { found: String, recorded: String },
    Unparsable(String),
    JobsChanged,
}

impl std::fmt::Display for Stale {
    fn fmt(&self, out: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Stale::Missing => write!(out, "missing"),
            Stale::Unreadable(error) => write!(out, "unreadable ({error})"),
            Stale::StampMissing => write!(out, "stamp missing"),
            Stale::StampGarbled => write!(out, "stamp garbled (not a SHA-256 line naming the table)"),
            Stale::ContentDiffers { found, recorded } => write!(out, "content differs from its stamp (SHA-256 {}..., stamp {}...)", &found[..12], &recorded[..12]),
            Stale::Unparsable(error) => write!(out, "unparsable ({error})"),
            Stale::JobsChanged => write!(out, "jobs changed (code or config)"),
        }
    }
}

/// The table at `path` if its bytes still match its content stamp and it parses.
pub fn verified(path: &Path) -> std::result::Result<DeviceTable, Stale> {
    let bytes = match std::fs::read(path) {
        Ok(bytes) => bytes,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Err(Stale::Missing),
        Err(error) => return Err(Stale::Unreadable(error.to_string())),
    };
    let line = match std::fs::read_to_string(stamp_path(path)) {
        Ok(line) => line,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Err(Stale::StampMissing),
        Err(error) if error.kind() == std::io::ErrorKind::InvalidData => return Err(Stale::StampGarbled),
        Err(error) => return Err(Stale::Unreadable(format!("{}: {error}", stamp_path(path).display()))),
    };
    let recorded = crate::files::recorded_sha256(&line, path).ok_or(Stale::StampGarbled)?;
    let found = sha256(&bytes);
    if found != recorded {
        return Err(Stale::ContentDiffers { found, recorded });
    }

    let table: DeviceTable = serde_json::from_slice(&bytes).map_err(|error| Stale::Unparsable(error.to_string()))?;
    table.lut.check().map_err(|error| Stale::Unparsable(format!("{error:#}")))?;
    Ok(table)
}

/// The table at `path` if it is current for the sweep with job stamp `stamp`, else why not.
pub fn current(path: &Path, stamp: &str) -> std::result::Result<DeviceTable, Stale> {
    let table = verified(path)?;
    if table.stamp != stamp {
        return Err(Stale::JobsChanged);
    }
    Ok(table)
}

/// Read build/device/lut.json; a missing, garbled or edited file fails, naming it.
pub fn read(path: &Path) -> Result<DeviceTable> {
    match verified(path) {
        Ok(table) => Ok(table),
        Err(Stale::Missing) => bail!("cannot read the device table {} (run `utsig device`)", path.display()),
        Err(stale) => bail!("the device table {} cannot be used: {stale} (run `utsig device`)", path.display()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::stats::Estimate;
    use std::path::PathBuf;

    const NFET: &str = "sky130_fd_pr__nfet_01v8";
    const PFET: &str = "sky130_fd_pr__pfet_01v8";
    const JOBS: &str = "167024dfd53c97a8546f49c84efdd833122f5f542ade10c01234ff6aa94f5ebc";

    fn row(device: &str, w_um: f64, l_um: f64, vgs_v: f64) -> Entry {
        let paired = 1e-7 * vgs_v / (w_um * l_um).sqrt();
        Entry {
            device: device.into(),
            w_um,
            l_um,
            vgs_v,
            id_a: 1.25e-5 * vgs_v * w_um / l_um,
            gm_s: 4e-5 * w_um / l_um,
            sigma_id: Estimate { plain: 1.1 * paired, plain_low: paired, plain_high: 1.2 * paired, paired, paired_low: 0.98 * paired, paired_high: 1.02 * paired, slopes: vec![-2.5e-4], surrogate_law: paired, surrogate_sample: paired, residual: 0.01 * paired },
            slopes_names: vec!["delvto".into()],
        }
    }

    /// 200 grid rows of nfet_01v8 (8 W x 5 L x 5 Vgs), as many as the written table has, and a
    /// few of pfet_01v8.
    fn sample() -> DeviceTable {
        let vgs_v = vec![0.6, 0.9, 1.2, 1.5, 1.8];
        let mut grid = Vec::new();
        for w in [0.42, 0.55, 0.65, 0.75, 1.0, 2.0, 4.0, 7.0] {
            for l in [0.15, 0.18, 0.25, 0.5, 1.0] {
                for &vgs in &vgs_v {
                    grid.push(row(NFET, w, l, vgs));
                }
            }
        }
        for &vgs in &vgs_v {
            grid.push(row(PFET, 1.0, 0.15, vgs));
        }
        DeviceTable {
            stamp: JOBS.into(),
            corner: "tt".into(),
            samples: 200,
            first_seed: 20261219,
            last_seed: 20261418,
            lut: Lut { devices: vec![NFET.into(), PFET.into()], vgs_v, grid, unseen: vec![row(NFET, 1.5, 0.3, 1.8)] },
            used: vec![UsedSize { device: NFET.into(), w_um: 0.65, l_um: 0.15, count: 4, cells: vec!["sky130_fd_sc_hd__clkbuf_4".into()] }],
            draws: Vec::new(),
            fits: Vec::new(),
            figures: SweepFigures::default(),
        }
    }

    /// A fresh folder with the sample table written as lut.json.
    fn written(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("utsig-table-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("lut.json");
        write(&sample(), &path).unwrap();
        path
    }

    fn reason(path: &Path) -> String {
        current(path, JOBS).unwrap_err().to_string()
    }

    fn done(path: &Path) {
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn an_untouched_table_is_current() {
        let path = written("untouched");
        assert_eq!(current(&path, JOBS).unwrap(), sample());
        assert_eq!(read(&path).unwrap(), sample());
        let text = std::fs::read(&path).unwrap();
        assert_eq!(std::fs::read_to_string(stamp_path(&path)).unwrap(), format!("{}  lut.json\n", sha256(&text)));
        done(&path);
    }

    #[test]
    fn other_jobs_are_not_current() {
        let path = written("jobs");
        let other = JOBS.replace('1', "2");
        assert_eq!(current(&path, &other).unwrap_err(), Stale::JobsChanged);
        assert_eq!(current(&path, &other).unwrap_err().to_string(), "jobs changed (code or config)");
        assert!(read(&path).is_ok());
        done(&path);
    }

    #[test]
    fn removed_rows_are_not_current() {
        let path = written("removed");
        let mut edited: DeviceTable = serde_json::from_slice(&std::fs::read(&path).unwrap()).unwrap();
        edited.lut.grid.retain(|entry| entry.device != NFET);
        assert_eq!(edited.lut.grid.len(), 5);
        std::fs::write(&path, serde_json::to_string_pretty(&edited).unwrap()).unwrap();

        // The edited file parses, passes the table's own checks and keeps the job stamp.
        assert!(edited.lut.check().is_ok() && edited.stamp == JOBS);
        assert!(matches!(current(&path, JOBS), Err(Stale::ContentDiffers { .. })));
        assert!(reason(&path).starts_with("content differs from its stamp (SHA-256 "), "{}", reason(&path));
        done(&path);
    }

    #[test]
    fn a_table_cut_in_half_is_not_current() {
        let path = written("half");
        let text = std::fs::read(&path).unwrap();
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert!(reason(&path).starts_with("content differs from its stamp"), "{}", reason(&path));
        done(&path);
    }

    #[test]
    fn one_changed_value_is_not_current() {
        let path = written("value");
        let text = std::fs::read_to_string(&path).unwrap();
        let at = text.find("\"gm_s\": ").unwrap() + "\"gm_s\": ".len();
        let digit = text[at..].chars().next().unwrap();
        assert!(digit.is_ascii_digit() && digit != '9');
        let mut edited = text.clone();
        edited.replace_range(at..at + 1, &char::from(digit as u8 + 1).to_string());
        std::fs::write(&path, &edited).unwrap();
        assert!(serde_json::from_str::<DeviceTable>(&edited).unwrap().lut.check().is_ok());
        assert!(reason(&path).starts_with("content differs from its stamp"), "{}", reason(&path));
        done(&path);
    }

    #[test]
    fn missing_or_garbled_stamp_is_not_current() {
        let path = written("stamp");
        let stamp = stamp_path(&path);
        let good = std::fs::read_to_string(&stamp).unwrap();
        std::fs::remove_file(&stamp).unwrap();
        assert_eq!(reason(&path), "stamp missing");

        let digest = good.split_whitespace().next().unwrap();
        let other_name = format!("{digest}  other.json\n");
        let short = format!("{}  lut.json\n", &digest[1..]);
        let not_hex = format!("{}g  lut.json\n", &digest[1..]);
        for garbled in ["", "\n", "garbled text\n", &other_name, &short, &not_hex, digest] {
            std::fs::write(&stamp, garbled).unwrap();
            assert_eq!(reason(&path), "stamp garbled (not a SHA-256 line naming the table)", "{garbled:?}");
        }
        std::fs::write(&stamp, [0xff, 0xfe, 0x00]).unwrap();
        assert_eq!(current(&path, JOBS).unwrap_err(), Stale::StampGarbled);

        // Written again, the table is current
        write(&sample(), &path).unwrap();
        assert!(current(&path, JOBS).is_ok());
        done(&path);
    }

    #[test]
    fn missing_and_unparsable_tables() {
        let path = written("unparsable");
        let folder = path.parent().unwrap();
        assert_eq!(current(&folder.join("none.json"), JOBS).unwrap_err().to_string(), "missing");

        // Bytes that match their stamp but are no device table, or a table that fails its checks
        let mut bad = sample();
        bad.lut.grid[7].gm_s = -1e-5;
        for text in ["{\"stamp\": ".to_string(), serde_json::to_string_pretty(&bad).unwrap()] {
            std::fs::write(&path, &text).unwrap();
            std::fs::write(stamp_path(&path), format!("{}  lut.json\n", sha256(text.as_bytes()))).unwrap();
            assert!(reason(&path).starts_with("unparsable ("), "{}", reason(&path));
        }
        assert!(reason(&path).contains("grid entry 7") && reason(&path).contains("gm_s is -0.00001"), "{}", reason(&path));
        done(&path);
    }

    #[test]
    fn read_names_the_file_and_the_reason() {
        let path = written("read");
        let text = std::fs::read(&path).unwrap();
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        let error = read(&path).unwrap_err().to_string();
        assert!(error.starts_with(&format!("the device table {} cannot be used: content differs from its stamp", path.display())) && error.ends_with("(run `utsig device`)"), "{error}");
        let missing = path.with_file_name("none.json");
        assert!(read(&missing).unwrap_err().to_string().starts_with("cannot read the device table"));

        // A refused table leaves the written one and its stamp as they were
        write(&sample(), &path).unwrap();
        let mut bad = sample();
        bad.lut.grid[0].id_a = f64::NAN;
        assert!(write(&bad, &path).is_err());
        assert_eq!(read(&path).unwrap(), sample());
        done(&path);
    }
}
