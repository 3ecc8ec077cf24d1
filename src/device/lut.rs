//! Look-up table of device mismatch over (W, L, Vgs), interpolated between grid sizes.

use crate::device::stats::Estimate;
use crate::files::write_atomically;
use anyhow::{bail, ensure, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// One device at one size and Vgs, at |Vds| = 1.8 V.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Entry {
    pub device: String,
    /// Width and length (um)
    pub w_um: f64,
    pub l_um: f64,
    /// Gate-source voltage (V)
    pub vgs_v: f64,
    /// Nominal |Id| (A)
    pub id_a: f64,
    /// Nominal |dId/dVgs| (S)
    pub gm_s: f64,
    /// Sigma of Id (A)
    pub sigma_id: Estimate,
    /// Name of the draw behind each slope of `sigma_id`
    pub slopes_names: Vec<String>,
}

impl Entry {
    /// sigma(Id) / Id, paired with its interval (no unit)
    pub fn sigma_id_rel(&self) -> (f64, f64, f64) {
        let sigma = &self.sigma_id;
        (
            sigma.paired / self.id_a,
            sigma.paired_low / self.id_a,
            sigma.paired_high / self.id_a,
        )
    }

    /// sigma(Id) / gm, paired with its interval (V)
    pub fn sigma_vt_eff(&self) -> (f64, f64, f64) {
        let sigma = &self.sigma_id;
        (
            sigma.paired / self.gm_s,
            sigma.paired_low / self.gm_s,
            sigma.paired_high / self.gm_s,
        )
    }

    /// The threshold shift with the same sigma(Id): paired sigma(Id) over |dId/dVth|, the slope
    /// of Id in the threshold draw (delvto, or vth0 of a model card), with its interval (V). It
    /// differs from sigma(Id)/gm because a threshold shift also moves the mobility degradation.
    pub fn sigma_vt_equivalent(&self) -> Result<(f64, f64, f64)> {
        let Some(at) = self.slopes_names.iter().position(|name| name == "delvto" || name == "vth0") else {
            bail!("{} W {} um L {} um has no threshold draw among {:?}", self.device, self.w_um, self.l_um, self.slopes_names);
        };
        let slope = self.sigma_id.slopes[at].abs();
        ensure!(slope > 0.0, "{} W {} um L {} um: Id does not move with its threshold draw", self.device, self.w_um, self.l_um);
        let sigma = &self.sigma_id;
        Ok((sigma.paired / slope, sigma.paired_low / slope, sigma.paired_high / slope))
    }

    /// sigma(Id) / gm from the sample sigma, with its chi-square interval (V)
    pub fn plain_vt_eff(&self) -> (f64, f64, f64) {
        let sigma = &self.sigma_id;
        (
            sigma.plain / self.gm_s,
            sigma.plain_low / self.gm_s,
            sigma.plain_high / self.gm_s,
        )
    }
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Lut {
    pub devices: Vec<String>,
    /// Gate-source voltages of every device (V)
    pub vgs_v: Vec<f64>,
    /// Full W x L rectangle of each device, used by `lookup`
    pub grid: Vec<Entry>,
    /// Sizes off the grid, kept to check the interpolation and never looked up
    pub unseen: Vec<Entry>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Quantity {
    /// Paired sigma(Id) / gm (V)
    SigmaVtEff,
    /// Paired sigma(Id) / |dId/dVth| (V)
    SigmaVtEquivalent,
    /// Paired sigma(Id) / Id (no unit), at grid sizes only: near threshold gm/Id follows the
    /// threshold's roll-off with L, which no bilinear form between grid lines follows
    SigmaIdRel,
}

impl Quantity {
    fn of(self, entry: &Entry) -> Result<f64> {
        Ok(match self {
            Quantity::SigmaVtEff => entry.sigma_vt_eff().0,
            Quantity::SigmaVtEquivalent => entry.sigma_vt_equivalent()?.0,
            Quantity::SigmaIdRel => entry.sigma_id_rel().0,
        })
    }
}

impl Lut {
    /// The paired `quantity` of `device` at (w_um, l_um) and exactly one of the table's Vgs.
    /// The product value sqrt(W L) is interpolated bilinearly in (1/W, 1/L) between the four
    /// nearest grid sizes, then divided by sqrt(W L). A size outside the grid fails.
    pub fn lookup(
        &self,
        device: &str,
        w_um: f64,
        l_um: f64,
        vgs_v: f64,
        quantity: Quantity,
    ) -> Result<f64> {
        ensure!(
            self.vgs_v.contains(&vgs_v),
            "Vgs {vgs_v} V of {device} is not in the table, whose Vgs are {:?} V",
            self.vgs_v
        );
        ensure!(
            w_um.is_finite() && w_um > 0.0 && l_um.is_finite() && l_um > 0.0,
            "size W {w_um} um, L {l_um} um of {device} is not a positive size"
        );

        // Rectangle at this Vgs
        let entries: Vec<&Entry> = self
            .grid
            .iter()
            .filter(|e| e.device == device && e.vgs_v == vgs_v)
            .collect();
        ensure!(
            !entries.is_empty(),
            "{device} has no grid entry at Vgs {vgs_v} V (devices in the table: {})",
            self.devices.join(", ")
        );
        let widths = distinct(entries.iter().map(|e| e.w_um));
        let lengths = distinct(entries.iter().map(|e| e.l_um));
        let mut missing = Vec::new();
        let mut cells = vec![vec![None; lengths.len()]; widths.len()];
        for (i, &w) in widths.iter().enumerate() {
            for (j, &l) in lengths.iter().enumerate() {
                let found: Vec<&&Entry> = entries
                    .iter()
                    .filter(|e| e.w_um == w && e.l_um == l)
                    .collect();
                match found.len() {
                    0 => missing.push(format!("W {w} um L {l} um")),
                    1 => cells[i][j] = Some(*found[0]),
                    count => bail!(
                        "{device} has {count} grid entries at W {w} um, L {l} um, Vgs {vgs_v} V"
                    ),
                }
            }
        }
        ensure!(
            missing.is_empty(),
            "the grid of {device} at Vgs {vgs_v} V is not a full W x L rectangle; missing: {}",
            missing.join(", ")
        );

        // Bracket the size
        let (w_low, w_part) = bracket(&widths, w_um).with_context(|| {
            format!(
                "W {w_um} um of {device} is outside the grid's W range {} to {} um",
                widths[0],
                widths[widths.len() - 1]
            )
        })?;
        let (l_low, l_part) = bracket(&lengths, l_um).with_context(|| {
            format!(
                "L {l_um} um of {device} is outside the grid's L range {} to {} um",
                lengths[0],
                lengths[lengths.len() - 1]
            )
        })?;

        // Exact size or bilinear
        let mut values = vec![vec![0.0; lengths.len()]; widths.len()];
        for (i, row) in cells.iter().enumerate() {
            for (j, entry) in row.iter().enumerate() {
                values[i][j] = quantity.of(entry.unwrap())?;
            }
        }
        let value = |i: usize, j: usize| values[i][j];
        let result = if w_part == 0.0 && l_part == 0.0 {
            value(w_low, l_low)
        } else if quantity == Quantity::SigmaIdRel {
            bail!("sigma(Id)/Id of {device} is given at grid sizes only, and W {w_um} um L {l_um} um is not one");
        } else {
            let w_high = (w_low + 1).min(widths.len() - 1);
            let l_high = (l_low + 1).min(lengths.len() - 1);
            let scaled = |i: usize, j: usize| value(i, j) * (widths[i] * lengths[j]).sqrt();
            let g = (1.0 - w_part) * (1.0 - l_part) * scaled(w_low, l_low)
                + w_part * (1.0 - l_part) * scaled(w_high, l_low)
                + (1.0 - w_part) * l_part * scaled(w_low, l_high)
                + w_part * l_part * scaled(w_high, l_high);
            g / (w_um * l_um).sqrt()
        };
        ensure!(
            result.is_finite(),
            "{quantity:?} of {device} at W {w_um} um, L {l_um} um, Vgs {vgs_v} V is not finite ({result})"
        );
        Ok(result)
    }

    /// Write as JSON by a temporary name and a rename.
    pub fn write(&self, path: &Path) -> Result<()> {
        self.check()
            .with_context(|| format!("look-up table for {}", path.display()))?;
        let text = serde_json::to_string_pretty(self)?;
        write_atomically(path, &text)
    }

    pub fn read(path: &Path) -> Result<Lut> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read look-up table {}", path.display()))?;
        let table: Lut = crate::files::parse_json(&text, path, "a valid look-up table")?;
        table
            .check()
            .with_context(|| format!("look-up table {}", path.display()))?;
        Ok(table)
    }

    pub fn check(&self) -> Result<()> {
        for &vgs in &self.vgs_v {
            ensure!(vgs.is_finite(), "a Vgs of the table is not finite ({vgs})");
        }
        for (list, entries) in [("grid", &self.grid), ("unseen", &self.unseen)] {
            for (index, entry) in entries.iter().enumerate() {
                check_entry(entry).with_context(|| {
                    format!(
                        "{list} entry {index} ({} W {} um L {} um Vgs {} V)",
                        entry.device, entry.w_um, entry.l_um, entry.vgs_v
                    )
                })?;
            }
        }
        Ok(())
    }
}

fn check_entry(entry: &Entry) -> Result<()> {
    let sigma = &entry.sigma_id;
    let positive = [
        ("w_um", entry.w_um),
        ("l_um", entry.l_um),
        ("id_a", entry.id_a),
        ("gm_s", entry.gm_s),
    ];
    let spreads = [
        ("plain", sigma.plain),
        ("plain_low", sigma.plain_low),
        ("plain_high", sigma.plain_high),
        ("paired", sigma.paired),
        ("paired_low", sigma.paired_low),
        ("paired_high", sigma.paired_high),
        ("surrogate_law", sigma.surrogate_law),
        ("surrogate_sample", sigma.surrogate_sample),
        ("residual", sigma.residual),
    ];
    ensure!(
        entry.vgs_v.is_finite(),
        "vgs_v is not finite ({})",
        entry.vgs_v
    );
    for (name, value) in positive {
        ensure!(
            value.is_finite() && value > 0.0,
            "{name} is {value}, not a finite value above 0"
        );
    }
    for (name, value) in spreads {
        ensure!(
            value.is_finite() && value >= 0.0,
            "sigma {name} is {value}, not a finite value of at least 0"
        );
    }
    for (j, value) in sigma.slopes.iter().enumerate() {
        ensure!(value.is_finite(), "slope {j} is not finite ({value})");
    }
    ensure!(
        entry.slopes_names.len() == sigma.slopes.len(),
        "{} slope names for {} slopes",
        entry.slopes_names.len(),
        sigma.slopes.len()
    );
    Ok(())
}

fn distinct(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut list: Vec<f64> = values.collect();
    list.sort_by(f64::total_cmp);
    list.dedup();
    list
}

/// Index of the grid value at or below `x` and the fraction of the way to the next one in 1/x.
/// A value on the grid gives a fraction of exactly 0.
fn bracket(grid: &[f64], x: f64) -> Result<(usize, f64)> {
    if let Some(index) = grid.iter().position(|&g| g == x) {
        return Ok((index, 0.0));
    }
    ensure!(x > grid[0] && x < grid[grid.len() - 1], "outside the grid");
    let index = grid.iter().rposition(|&g| g < x).unwrap();
    let (low, high) = (grid[index], grid[index + 1]);
    Ok((index, (1.0 / x - 1.0 / low) / (1.0 / high - 1.0 / low)))
}

#[cfg(test)]
mod tests {
    use super::*;

    const WIDTHS: [f64; 3] = [1.0, 2.0, 4.0];
    const LENGTHS: [f64; 3] = [0.5, 1.0, 2.0];

    /// g = sigma_vt_eff sqrt(W L) at each grid size (V um), every one different.
    const G: [[f64; 3]; 3] = [[10.0, 12.0, 13.0], [14.0, 17.0, 19.0], [20.0, 24.0, 29.0]];

    fn estimate(paired: f64) -> Estimate {
        Estimate {
            plain: 1.1 * paired,
            plain_low: paired,
            plain_high: 1.2 * paired,
            paired,
            paired_low: 0.98 * paired,
            paired_high: 1.02 * paired,
            slopes: vec![-2.5e-4],
            surrogate_law: paired,
            surrogate_sample: 1.05 * paired,
            residual: 0.01 * paired,
        }
    }

    /// gm = 1e-4 S and Id = 1e-5 A, so sigma_vt_eff = sigma_id / 1e-4 and sigma_id_rel = sigma_id / 1e-5.
    fn entry(device: &str, w_um: f64, l_um: f64, vgs_v: f64, sigma_vt_eff: f64) -> Entry {
        Entry {
            device: device.to_string(),
            w_um,
            l_um,
            vgs_v,
            id_a: 1e-5,
            gm_s: 1e-4,
            sigma_id: estimate(sigma_vt_eff * 1e-4),
            slopes_names: vec!["delvto".to_string()],
        }
    }

    fn table() -> Lut {
        let mut grid = Vec::new();
        for vgs in [0.9, 1.8] {
            for (i, w) in WIDTHS.iter().enumerate() {
                for (j, l) in LENGTHS.iter().enumerate() {
                    grid.push(entry(
                        "nfet_01v8",
                        *w,
                        *l,
                        vgs,
                        1e-3 * G[i][j] / (w * l).sqrt(),
                    ));
                }
            }
        }
        grid.push(entry("pfet_01v8", 1.0, 0.15, 1.8, 9e-3));
        Lut {
            devices: vec!["nfet_01v8".to_string(), "pfet_01v8".to_string()],
            vgs_v: vec![0.9, 1.8],
            grid,
            unseen: vec![entry("nfet_01v8", 1.5, 0.75, 1.8, 1.0)],
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    #[test]
    fn exact_grid_size_returns_the_entry() {
        let lut = table();
        for entry in &lut.grid {
            let found = lut
                .lookup(
                    &entry.device,
                    entry.w_um,
                    entry.l_um,
                    entry.vgs_v,
                    Quantity::SigmaVtEff,
                )
                .unwrap();
            assert_eq!(found.to_bits(), entry.sigma_vt_eff().0.to_bits());
            let found = lut
                .lookup(
                    &entry.device,
                    entry.w_um,
                    entry.l_um,
                    entry.vgs_v,
                    Quantity::SigmaIdRel,
                )
                .unwrap();
            assert_eq!(found.to_bits(), entry.sigma_id_rel().0.to_bits());
        }
    }

    #[test]
    fn middle_of_the_first_interval_of_both_axes() {
        // 1/W = 0.75 is halfway between W 1 and 2, 1/L = 1.5 halfway between L 0.5 and 1.
        let (w, l) = (4.0 / 3.0, 2.0 / 3.0);
        let g = (10.0 + 12.0 + 14.0 + 17.0) / 4.0;
        let found = table()
            .lookup("nfet_01v8", w, l, 1.8, Quantity::SigmaVtEff)
            .unwrap();
        assert!(close(found, 1e-3 * g / (w * l).sqrt()), "{found}");
    }

    #[test]
    fn last_interval_of_both_axes() {
        // 1/W = 0.3125 is three quarters of the way from W 2 (0.5) to W 4 (0.25); 1/L = 0.875 is
        // a quarter of the way from L 1 (1.0) to L 2 (0.5).
        let (w, l) = (3.2, 8.0 / 7.0);
        let g = 0.25 * 0.75 * 17.0 + 0.75 * 0.75 * 24.0 + 0.25 * 0.25 * 19.0 + 0.75 * 0.25 * 29.0;
        let found = table()
            .lookup("nfet_01v8", w, l, 1.8, Quantity::SigmaVtEff)
            .unwrap();
        assert!(
            close(found, 1e-3 * g / (w * l).sqrt()),
            "{found} {}",
            1e-3 * g / (w * l).sqrt()
        );
        // The threshold equivalent is sigma_id / 2.5e-4 (the slope) = 0.4 sigma_vt_eff.
        let equivalent = table().lookup("nfet_01v8", w, l, 1.8, Quantity::SigmaVtEquivalent).unwrap();
        assert!(close(equivalent, 0.4 * found), "{equivalent} {found}");

        // sigma_id_rel only at grid sizes, where it is sigma_vt_eff gm / Id = 10 sigma_vt_eff.
        let error = table().lookup("nfet_01v8", w, l, 1.8, Quantity::SigmaIdRel).unwrap_err().to_string();
        assert!(error.contains("grid sizes only"), "{error}");
        let relative = table().lookup("nfet_01v8", 4.0, 2.0, 1.8, Quantity::SigmaIdRel).unwrap();
        let at_grid = table().lookup("nfet_01v8", 4.0, 2.0, 1.8, Quantity::SigmaVtEff).unwrap();
        assert!(close(relative, 10.0 * at_grid), "{relative} {at_grid}");
    }

    #[test]
    fn grid_order_does_not_matter() {
        let lut = table();
        let mut reversed = table();
        reversed.grid.reverse();
        for (w, l) in [(4.0 / 3.0, 2.0 / 3.0), (3.2, 8.0 / 7.0), (2.0, 1.0)] {
            let forward = lut
                .lookup("nfet_01v8", w, l, 1.8, Quantity::SigmaVtEff)
                .unwrap();
            let backward = reversed
                .lookup("nfet_01v8", w, l, 1.8, Quantity::SigmaVtEff)
                .unwrap();
            assert_eq!(forward.to_bits(), backward.to_bits(), "W {w} L {l}");
        }
        let error = reversed
            .lookup("nfet_01v8", 5.0, 1.0, 1.8, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            format!("{error:#}").contains("W range 1 to 4 um"),
            "{error:#}"
        );
    }

    #[test]
    fn on_a_grid_line_in_one_axis() {
        // W 2 exactly, 1/L = 0.75 halfway between L 1 and L 2: only the two W 2 entries count.
        let (w, l) = (2.0, 4.0 / 3.0);
        let found = table()
            .lookup("nfet_01v8", w, l, 0.9, Quantity::SigmaVtEff)
            .unwrap();
        assert!(close(found, 1e-3 * 18.0 / (w * l).sqrt()), "{found}");
    }

    #[test]
    fn unseen_entries_are_never_looked_up() {
        let found = table()
            .lookup("nfet_01v8", 1.5, 0.75, 1.8, Quantity::SigmaVtEff)
            .unwrap();
        assert!(found < 0.05, "{found}");
        let unseen_only = Lut {
            grid: Vec::new(),
            ..table()
        };
        let error = unseen_only
            .lookup("nfet_01v8", 1.5, 0.75, 1.8, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("nfet_01v8 has no grid entry at Vgs 1.8 V"),
            "{error}"
        );
    }

    #[test]
    fn outside_the_grid_fails() {
        let lut = table();
        for (w, l, text) in [
            (
                0.99,
                1.0,
                "W 0.99 um of nfet_01v8 is outside the grid's W range 1 to 4 um",
            ),
            (
                4.01,
                1.0,
                "W 4.01 um of nfet_01v8 is outside the grid's W range 1 to 4 um",
            ),
            (
                2.0,
                0.49,
                "L 0.49 um of nfet_01v8 is outside the grid's L range 0.5 to 2 um",
            ),
            (
                2.0,
                2.01,
                "L 2.01 um of nfet_01v8 is outside the grid's L range 0.5 to 2 um",
            ),
        ] {
            let error = lut
                .lookup("nfet_01v8", w, l, 1.8, Quantity::SigmaVtEff)
                .unwrap_err();
            assert!(format!("{error:#}").contains(text), "{error:#}");
        }
        for (w, l) in [(0.0, 1.0), (1.0, -1.0), (f64::NAN, 1.0)] {
            assert!(lut
                .lookup("nfet_01v8", w, l, 1.8, Quantity::SigmaVtEff)
                .is_err());
        }
    }

    #[test]
    fn single_size_only_at_that_size() {
        let lut = table();
        assert!(close(
            lut.lookup("pfet_01v8", 1.0, 0.15, 1.8, Quantity::SigmaVtEff)
                .unwrap(),
            9e-3
        ));
        let error = lut
            .lookup("pfet_01v8", 1.01, 0.15, 1.8, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            format!("{error:#}")
                .contains("W 1.01 um of pfet_01v8 is outside the grid's W range 1 to 1 um"),
            "{error:#}"
        );
        let error = lut
            .lookup("pfet_01v8", 1.0, 0.16, 1.8, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            format!("{error:#}").contains("L 0.16 um of pfet_01v8"),
            "{error:#}"
        );
    }

    #[test]
    fn vgs_must_be_a_table_value() {
        let error = table()
            .lookup("nfet_01v8", 2.0, 1.0, 0.9 + 1e-12, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("is not in the table, whose Vgs are [0.9, 1.8] V"),
            "{error}"
        );
        // pfet_01v8 has no entry at 0.9 V.
        let error = table()
            .lookup("pfet_01v8", 1.0, 0.15, 0.9, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("pfet_01v8 has no grid entry at Vgs 0.9 V"),
            "{error}"
        );
        let error = table()
            .lookup("nokit_fet", 1.0, 0.15, 0.9, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            error.to_string().contains("nokit_fet has no grid entry"),
            "{error}"
        );
    }

    #[test]
    fn missing_or_doubled_rectangle_entry_fails() {
        let mut lut = table();
        lut.grid
            .retain(|e| !(e.vgs_v == 1.8 && e.w_um == 2.0 && e.l_um == 0.5));
        let error = lut
            .lookup("nfet_01v8", 1.5, 0.75, 1.8, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("not a full W x L rectangle; missing: W 2 um L 0.5 um"),
            "{error}"
        );
        // The other Vgs is still whole.
        assert!(lut
            .lookup("nfet_01v8", 1.5, 0.75, 0.9, Quantity::SigmaVtEff)
            .is_ok());

        let mut lut = table();
        lut.grid.push(entry("nfet_01v8", 4.0, 2.0, 1.8, 1e-3));
        let error = lut
            .lookup("nfet_01v8", 1.5, 0.75, 1.8, Quantity::SigmaVtEff)
            .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("2 grid entries at W 4 um, L 2 um"),
            "{error}"
        );
    }

    fn folder(name: &str) -> std::path::PathBuf {
        let path = std::env::temp_dir().join(format!("utsig-lut-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        path
    }

    #[test]
    fn write_then_read_gives_equal_bits() {
        let path = folder("round").join("lut.json");
        let mut lut = table();
        lut.grid[0].sigma_id.paired = 0.1 + 0.2;
        lut.grid[1].id_a = 1.0 / 3.0 * 1e-7;
        lut.unseen[0].sigma_id.slopes = vec![std::f64::consts::PI * 1e-9];
        lut.write(&path).unwrap();
        let back = Lut::read(&path).unwrap();
        assert_eq!(back, lut);
        assert_eq!(
            back.grid[0].sigma_id.paired.to_bits(),
            (0.1f64 + 0.2).to_bits()
        );
        assert_eq!(
            back.unseen[0].sigma_id.slopes[0].to_bits(),
            (std::f64::consts::PI * 1e-9).to_bits()
        );
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn read_refuses_missing_garbled_and_bad_files() {
        let base = folder("bad");
        std::fs::create_dir_all(&base).unwrap();

        let missing = base.join("missing.json");
        let error = Lut::read(&missing).unwrap_err();
        assert!(
            error.to_string().contains("cannot read look-up table")
                && error.to_string().contains("missing.json"),
            "{error}"
        );

        let garbled = base.join("garbled.json");
        let text = serde_json::to_string_pretty(&table()).unwrap();
        std::fs::write(&garbled, &text[..text.len() / 2]).unwrap();
        let error = Lut::read(&garbled).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("garbled.json is cut short"),
            "{error}"
        );

        // A NaN is written by serde_json as null, which does not parse as a number.
        let mut lut = table();
        lut.grid[4].gm_s = f64::NAN;
        let null = base.join("null.json");
        std::fs::write(&null, serde_json::to_string_pretty(&lut).unwrap()).unwrap();
        let error = Lut::read(&null).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("null.json is not a valid look-up table"),
            "{error}"
        );

        // serde_json refuses an overflowing literal rather than reading infinity.
        let infinite = base.join("infinite.json");
        std::fs::write(
            &infinite,
            text.replacen("\"w_um\": 1.0", "\"w_um\": 1e999", 1),
        )
        .unwrap();
        let error = Lut::read(&infinite).unwrap_err();
        assert!(
            format!("{error:#}")
                .contains("infinite.json is not a valid look-up table: number out of range"),
            "{error:#}"
        );

        let mut lut = table();
        lut.unseen[0].sigma_id.paired_low = -1e-9;
        let negative = base.join("negative.json");
        std::fs::write(&negative, serde_json::to_string_pretty(&lut).unwrap()).unwrap();
        let message = format!("{:#}", Lut::read(&negative).unwrap_err());
        assert!(
            message.contains("negative.json")
                && message.contains("unseen entry 0 (nfet_01v8 W 1.5 um L 0.75 um Vgs 1.8 V)")
                && message.contains("sigma paired_low is -0.000000001"),
            "{message}"
        );

        // The same tables are refused on write, before any file is made.
        let refused = base.join("refused.json");
        assert!(lut.write(&refused).is_err());
        let mut lut = table();
        lut.grid[4].gm_s = f64::NAN;
        let message = format!("{:#}", lut.write(&refused).unwrap_err());
        assert!(
            message.contains("refused.json")
                && message.contains("grid entry 4")
                && message.contains("gm_s is NaN"),
            "{message}"
        );
        assert!(!refused.exists());
        std::fs::remove_dir_all(&base).unwrap();
    }
}
