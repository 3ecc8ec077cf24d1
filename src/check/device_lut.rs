//! `utsig check device-lut`: the written device table against its own Monte Carlo.
//!
//! Four judgements, all read from build/device/lut.json:
//! - at each unseen (W, L), the table's interpolated sigma_Vt,eff and threshold equivalent
//!   against the paired estimates measured there;
//! - each device's read-back draws, pooled over its sizes, against the kit's law;
//! - the nominal of each draw as ngspice reads it against the kit expression with no draw;
//! - at one size a device, sigma(Id) against the hand formula gm x sigma_Vt. A device whose hand
//!   calculation misses stands in signoff/pending as `miss:device-hand:DEVICE`; an unlisted miss,
//!   or a listed device that no longer misses, fails.
//!
//! The Pelgrom lines' errors at the unseen points are printed; the lines are a summary and feed
//! nothing.

use crate::device::lut::Quantity;
use crate::device::sweep::BINNED_ONLY;
use crate::device::table::{self, DeviceTable};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

/// The table at an unseen size may differ from the Monte Carlo there by 10%. A transistor's
/// sigma enters an arc's sigma at most in proportion, so this is the sigma bound of the
/// Liberty tables that the table feeds.
pub const UNSEEN_BOUND: f64 = 0.10;

/// Pooled read-back draws of a device may differ from the kit's law by three standard errors of
/// a pooled sigma, 1/sqrt(2 (N - k)), which a correct law passes with 99.7% odds.
pub const POOLED_STANDARD_ERRORS: f64 = 3.0;

/// sigma(Id) against gm x sigma_Vt: 10% for the 95% interval of a 200-sample sigma, and 15% for
/// what the first-order formula leaves out (the curvature of Id in Vt, and special_nfet_01v8's
/// voff draw). A factor of 2, or a swapped gm, is far outside. The formula also leaves out the
/// mobility's dependence on the threshold, which at 1.8 V is more than that.
pub const HAND_BOUND: f64 = 0.25;

/// ngspice's nominal read must equal the kit expression to a millionth of the draw's sigma.
pub const NOMINAL_SHARE: f64 = 1e-6;

/// |value| <= bound; a NaN is never within.
fn within(value: f64, bound: f64) -> bool {
    value.abs() <= bound
}

#[derive(Debug, Default)]
pub struct Verdict {
    pub lines: Vec<String>,
    pub misses: Vec<String>,
    /// Misses that signoff/pending lists
    pub listed: Vec<String>,
}

/// The size of a device that the hand calculation takes: the one the cells use most, else the
/// first of the device's grid.
pub fn hand_size(table: &DeviceTable, device: &str) -> Option<(f64, f64)> {
    let used = table.used.iter().filter(|used| used.device == device).max_by(|a, b| a.count.cmp(&b.count).then(b.w_um.total_cmp(&a.w_um)).then(b.l_um.total_cmp(&a.l_um)));
    match used {
        Some(size) => Some((size.w_um, size.l_um)),
        None => table.lut.grid.iter().find(|entry| entry.device == device).map(|entry| (entry.w_um, entry.l_um)),
    }
}

/// The hand value of sigma(Id) at an entry: gm x sigma(delvto), or for special_nfet_01v8
/// sqrt((gm sigma(vth0))^2 + (Id sigma(toxe)/toxe)^2), since Id goes as 1/toxe in strong
/// inversion.
pub fn hand_sigma(table: &DeviceTable, device: &str, w_um: f64, l_um: f64, gm_s: f64, id_a: f64) -> Result<f64> {
    let law = |parameter: &str| -> Result<(f64, f64)> {
        match table.draws.iter().find(|draw| draw.device == device && draw.w_um == w_um && draw.l_um == l_um && draw.parameter == parameter) {
            Some(draw) => Ok((draw.kit_nominal, draw.kit_sigma)),
            None => bail!("the table has no {parameter} law for {device} W {w_um} L {l_um}"),
        }
    };
    if device == BINNED_ONLY {
        let (_, vth0) = law("vth0")?;
        let (toxe, toxe_sigma) = law("toxe")?;
        Ok(((gm_s * vth0).powi(2) + (id_a * toxe_sigma / toxe).powi(2)).sqrt())
    } else {
        Ok(gm_s * law("delvto")?.1)
    }
}

/// The devices whose hand calculation stands in the pending list as a listed miss.
pub fn listed_hand_misses(pending: &str) -> Vec<String> {
    pending
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| key.strip_prefix("miss:device-hand:"))
        .map(str::to_string)
        .collect()
}

pub fn judge(table: &DeviceTable, listed: &[String]) -> Result<Verdict> {
    let mut verdict = Verdict::default();
    let top = *table.lut.vgs_v.last().ok_or_else(|| anyhow::anyhow!("the device table has no Vgs value"))?;
    if table.lut.unseen.is_empty() {
        bail!("the device table has no unseen point, so the table cannot be judged");
    }

    // Unseen points
    verdict.lines.push(format!("{:<32} {:>6} {:>6} {:>5} {:>10} {:>10} {:>8} {:>10} {:>10} {:>8} {:>9}", "unseen point", "W um", "L um", "Vgs", "eff table", "eff MC", "err %", "equ table", "equ MC", "err %", "line err %"));
    for entry in &table.lut.unseen {
        let measured_eff = entry.sigma_vt_eff().0;
        let measured_equivalent = entry.sigma_vt_equivalent()?.0;
        let table_eff = table.lut.lookup(&entry.device, entry.w_um, entry.l_um, entry.vgs_v, Quantity::SigmaVtEff)?;
        let table_equivalent = table.lut.lookup(&entry.device, entry.w_um, entry.l_um, entry.vgs_v, Quantity::SigmaVtEquivalent)?;
        let (error_eff, error_equivalent) = (table_eff / measured_eff - 1.0, table_equivalent / measured_equivalent - 1.0);
        let line = table.fits.iter().find(|row| row.device == entry.device && row.vgs_v == entry.vgs_v).map(|row| row.line.error(entry.w_um, entry.l_um, measured_eff));
        verdict.lines.push(format!(
            "{:<32} {:>6} {:>6} {:>5} {:>10.4} {:>10.4} {:>8.2} {:>10.4} {:>10.4} {:>8.2} {:>9}",
            entry.device, entry.w_um, entry.l_um, entry.vgs_v, 1e3 * table_eff, 1e3 * measured_eff, 100.0 * error_eff, 1e3 * table_equivalent, 1e3 * measured_equivalent, 100.0 * error_equivalent,
            line.map(|error| format!("{:.1}", 100.0 * error)).unwrap_or_else(|| "-".into())
        ));
        for (what, error) in [("sigma_Vt,eff", error_eff), ("threshold equivalent", error_equivalent)] {
            if !within(error, UNSEEN_BOUND) {
                verdict.misses.push(format!("{} W {} L {} Vgs {} V: the table's {what} is {:+.2}% from the Monte Carlo there (bound {:.0}%)", entry.device, entry.w_um, entry.l_um, entry.vgs_v, 100.0 * error, 100.0 * UNSEEN_BOUND));
            }
        }
    }

    // Pooled draws against the kit's law
    verdict.lines.push(String::new());
    verdict.lines.push(format!("{:<32} {:<7} {:>6} {:>10} {:>10} {:>8}", "draws against the kit", "param", "sizes", "pooled", "3 SE", "samples"));
    let mut groups: Vec<(String, String)> = Vec::new();
    for draw in &table.draws {
        let key = (draw.device.clone(), draw.parameter.clone());
        if !groups.contains(&key) {
            groups.push(key);
        }
    }
    for (device, parameter) in &groups {
        let rows: Vec<_> = table.draws.iter().filter(|draw| &draw.device == device && &draw.parameter == parameter).collect();
        let (mut sum, mut freedom) = (0.0, 0.0);
        for row in &rows {
            if !row.kit_sigma.is_finite() || row.kit_sigma <= 0.0 || row.samples < 2 {
                bail!("{device} W {} L {} {parameter}: a kit sigma of {} over {} samples cannot be judged", row.w_um, row.l_um, row.kit_sigma, row.samples);
            }
            let dof = (row.samples - 1) as f64;
            sum += dof * (row.sample_sigma / row.kit_sigma).powi(2);
            freedom += dof;
        }
        let pooled = (sum / freedom).sqrt();
        let standard_error = 1.0 / (2.0 * freedom).sqrt();
        verdict.lines.push(format!("{:<32} {:<7} {:>6} {:>10.4} {:>10.4} {:>8}", device, parameter, rows.len(), pooled, POOLED_STANDARD_ERRORS * standard_error, rows[0].samples));
        if !within(pooled - 1.0, POOLED_STANDARD_ERRORS * standard_error) {
            verdict.misses.push(format!("{device} {parameter}: the pooled read-back draws are {pooled:.4} of the kit's sigma, past 1 +- {:.4} (three standard errors)", POOLED_STANDARD_ERRORS * standard_error));
        }
    }

    // Nominal reads against the kit expression
    for draw in &table.draws {
        if !within(draw.read_nominal - draw.kit_nominal, NOMINAL_SHARE * draw.kit_sigma) {
            verdict.misses.push(format!("{} W {} L {} {}: ngspice's nominal {:e} is not the kit expression's {:e}", draw.device, draw.w_um, draw.l_um, draw.parameter, draw.read_nominal, draw.kit_nominal));
        }
    }

    // Hand calculation
    verdict.lines.push(String::new());
    verdict.lines.push(format!("{:<32} {:>6} {:>6} {:>5} {:>12} {:>12} {:>12} {:>8}", "hand calculation", "W um", "L um", "Vgs", "MC uA", "hand uA", "gm uS", "ratio"));
    for device in &table.lut.devices {
        let Some((w, l)) = hand_size(table, device) else { bail!("the device table has no size of {device}") };
        let Some(entry) = table.lut.grid.iter().find(|entry| &entry.device == device && entry.w_um == w && entry.l_um == l && entry.vgs_v == top) else {
            bail!("the device table has no {device} W {w} L {l} at Vgs {top} V");
        };
        let hand = hand_sigma(table, device, w, l, entry.gm_s, entry.id_a)?;
        let ratio = entry.sigma_id.plain / hand;
        verdict.lines.push(format!("{:<32} {:>6} {:>6} {:>5} {:>12.4} {:>12.4} {:>12.2} {:>8.3}", device, w, l, top, 1e6 * entry.sigma_id.plain, 1e6 * hand, 1e6 * entry.gm_s, ratio));
        let missed = !within(ratio - 1.0, HAND_BOUND);
        let is_listed = listed.contains(device);
        if missed && !is_listed {
            verdict.misses.push(format!("{device} W {w} L {l}: sigma(Id) from the Monte Carlo is {ratio:.3} of the hand value gm x sigma_Vt (bound 1 +- {HAND_BOUND}), and signoff/pending does not list it"));
        } else if !missed && is_listed {
            verdict.misses.push(format!("miss:device-hand:{device} stands in signoff/pending, but its hand calculation passes ({ratio:.3}); remove the row"));
        } else if missed {
            verdict.listed.push(format!("{device} W {w} L {l}: sigma(Id) is {ratio:.3} of gm x sigma_Vt, a listed miss"));
        }
    }
    for device in listed {
        if !table.lut.devices.contains(device) {
            verdict.misses.push(format!("miss:device-hand:{device} stands in signoff/pending, but the table has no such device"));
        }
    }
    Ok(verdict)
}

/// The check on a written table: prints the tables and fails on any miss that `pending` does not
/// list.
pub fn check(path: &Path, pending: &Path) -> Result<()> {
    let found = table::read(path)?;
    let listed = std::fs::read_to_string(pending).with_context(|| format!("cannot read the pending list {}", pending.display()))?;
    let verdict = judge(&found, &listed_hand_misses(&listed))?;
    let mut text = String::new();
    for line in &verdict.lines {
        let _ = writeln!(text, "{line}");
    }
    print!("{text}");
    if !verdict.misses.is_empty() {
        bail!("device-lut: {} misses:\n{}", verdict.misses.len(), verdict.misses.join("\n"));
    }
    for miss in &verdict.listed {
        println!("listed miss: {miss}");
    }
    println!("device-lut: pass ({} unseen entries, {} draw laws, {} hand calculations, {} of them listed misses)", found.lut.unseen.len(), found.draws.len(), found.lut.devices.len(), verdict.listed.len());
    Ok(())
}

pub fn command(config_path: &Path) -> Result<()> {
    let config = crate::config::load(config_path)?;
    check(&config.build.join("device").join("lut.json"), &config.root.join("signoff").join("pending"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::lut::{Entry, Lut};
    use crate::device::stats::Estimate;
    use crate::device::sweep::Role;
    use crate::device::table::{DrawCheck, SweepFigures, UsedSize};

    const NFET: &str = "sky130_fd_pr__nfet_01v8";
    const GM: f64 = 1e-4;
    const KIT: f64 = 0.01;

    /// g = sigma_Vt,eff sqrt(W L) = 10 mV um at every grid size, so the table interpolates exactly.
    fn sigma_at(w: f64, l: f64) -> f64 {
        0.01 / (w * l).sqrt()
    }

    fn entry(w: f64, l: f64, sigma_vt: f64, plain_ratio: f64) -> Entry {
        let paired = sigma_vt * GM;
        let plain = plain_ratio * GM * KIT;
        Entry {
            device: NFET.into(),
            w_um: w,
            l_um: l,
            vgs_v: 1.8,
            id_a: 1e-5,
            gm_s: GM,
            sigma_id: Estimate { plain, plain_low: 0.9 * plain, plain_high: 1.1 * plain, paired, paired_low: 0.99 * paired, paired_high: 1.01 * paired, slopes: vec![-GM], surrogate_law: paired, surrogate_sample: paired, residual: 0.0 },
            slopes_names: vec!["delvto".into()],
        }
    }

    fn draw(w: f64, l: f64, sample: f64, read_nominal: f64) -> DrawCheck {
        DrawCheck { device: NFET.into(), w_um: w, l_um: l, role: Role::Grid, parameter: "delvto".into(), kit_nominal: 0.0, read_nominal, kit_sigma: KIT, samples: 200, sample_sigma: sample, low: 0.9 * sample, high: 1.1 * sample }
    }

    /// A 2 x 2 grid, one unseen size off by `unseen_error`, draws at `draw_ratio` of the kit, and a
    /// hand ratio of `hand` at W 1 L 0.5.
    fn table(unseen_error: f64, draw_ratio: f64, hand: f64) -> DeviceTable {
        let mut grid = Vec::new();
        let mut draws = Vec::new();
        for (w, l) in [(1.0, 0.5), (2.0, 0.5), (1.0, 1.0), (2.0, 1.0)] {
            let ratio = if (w, l) == (1.0, 0.5) { hand } else { 1.0 };
            grid.push(entry(w, l, sigma_at(w, l), ratio));
            draws.push(draw(w, l, draw_ratio * KIT, 0.0));
        }
        let (w, l) = (1.5, 0.7);
        let unseen = vec![entry(w, l, sigma_at(w, l) / (1.0 + unseen_error), 1.0)];
        DeviceTable {
            stamp: "s".into(),
            corner: "tt".into(),
            samples: 200,
            first_seed: 1,
            last_seed: 200,
            lut: Lut { devices: vec![NFET.into()], vgs_v: vec![1.8], grid, unseen },
            used: vec![UsedSize { device: NFET.into(), w_um: 1.0, l_um: 0.5, count: 3, cells: vec!["c".into()] }],
            draws,
            fits: Vec::new(),
            figures: SweepFigures::default(),
        }
    }

    fn misses(table: &DeviceTable, listed: &[&str]) -> Vec<String> {
        let listed: Vec<String> = listed.iter().map(|device| device.to_string()).collect();
        judge(table, &listed).unwrap().misses
    }

    #[test]
    fn a_good_table_passes() {
        let verdict = judge(&table(0.0, 1.0, 1.0), &[]).unwrap();
        assert!(verdict.misses.is_empty() && verdict.listed.is_empty(), "{:?}", verdict.misses);
    }

    #[test]
    fn unseen_sizes_just_inside_and_past_the_bound() {
        // The table reads 1 + error of the Monte Carlo there, for both quantities
        for error in [0.0999, -0.0999] {
            assert!(misses(&table(error, 1.0, 1.0), &[]).is_empty(), "{error}");
        }
        for error in [0.1001, -0.1001] {
            let found = misses(&table(error, 1.0, 1.0), &[]);
            assert_eq!(found.len(), 2, "{error}: {found:?}");
            assert!(found[0].contains("sigma_Vt,eff") && found[1].contains("threshold equivalent"), "{found:?}");
        }
    }

    #[test]
    fn pooled_draws_within_three_standard_errors() {
        // Four sizes of 200 samples: 796 degrees of freedom
        let three = 3.0 / (2.0 * 796.0_f64).sqrt();
        for ratio in [1.0 + 0.99 * three, 1.0 - 0.99 * three] {
            assert!(misses(&table(0.0, ratio, 1.0), &[]).is_empty(), "{ratio}");
        }
        for ratio in [1.0 + 1.01 * three, 1.0 - 1.01 * three] {
            let found = misses(&table(0.0, ratio, 1.0), &[]);
            assert!(found.len() == 1 && found[0].contains("pooled"), "{ratio}: {found:?}");
        }
    }

    #[test]
    fn nominal_reads_against_the_kit() {
        let mut good = table(0.0, 1.0, 1.0);
        good.draws[2].read_nominal = 0.9e-6 * KIT;
        assert!(misses(&good, &[]).is_empty());
        let mut bad = table(0.0, 1.0, 1.0);
        bad.draws[2].read_nominal = -1.1e-6 * KIT;
        let found = misses(&bad, &[]);
        assert!(found.len() == 1 && found[0].contains("nominal"), "{found:?}");
    }

    #[test]
    fn hand_calculation_and_its_listed_misses() {
        for ratio in [1.249, 0.751] {
            assert!(misses(&table(0.0, 1.0, ratio), &[]).is_empty(), "{ratio}");
        }
        for ratio in [1.251, 0.749] {
            let found = misses(&table(0.0, 1.0, ratio), &[]);
            assert!(found.len() == 1 && found[0].contains("does not list it"), "{ratio}: {found:?}");

            // Listed, it passes and is reported
            let verdict = judge(&table(0.0, 1.0, ratio), &[NFET.to_string()]).unwrap();
            assert!(verdict.misses.is_empty() && verdict.listed.len() == 1, "{ratio}: {verdict:?}");
        }

        // A listed device that passes, or that the table lacks, fails
        let found = misses(&table(0.0, 1.0, 1.0), &[NFET]);
        assert!(found.len() == 1 && found[0].contains("remove the row"), "{found:?}");
        let found = misses(&table(0.0, 1.0, 1.0), &["sky130_fd_pr__nokit_fet"]);
        assert!(found.len() == 1 && found[0].contains("no such device"), "{found:?}");
        assert_eq!(listed_hand_misses("# a comment\nmiss:device-hand:a  misses by 3%\nspec:x  not built yet: y\n"), vec!["a".to_string()]);
    }

    #[test]
    fn the_hand_size_is_the_most_used_in_either_order() {
        let mut found = table(0.0, 1.0, 1.0);
        let few = UsedSize { device: NFET.into(), w_um: 2.0, l_um: 1.0, count: 2, cells: vec!["c".into()] };
        let many = UsedSize { device: NFET.into(), w_um: 1.0, l_um: 1.0, count: 5, cells: vec!["c".into()] };
        found.used = vec![few.clone(), many.clone()];
        assert_eq!(hand_size(&found, NFET), Some((1.0, 1.0)));
        found.used = vec![many, few];
        assert_eq!(hand_size(&found, NFET), Some((1.0, 1.0)));

        // No cell uses the device: the first grid size
        found.used.clear();
        assert_eq!(hand_size(&found, NFET), Some((1.0, 0.5)));
    }

    #[test]
    fn hand_value_by_hand() {
        // gm 1e-4 S x 10 mV = 1 uA
        let found = table(0.0, 1.0, 1.0);
        assert!((hand_sigma(&found, NFET, 1.0, 0.5, GM, 1e-5).unwrap() - 1e-6).abs() < 1e-15);
        assert!(hand_sigma(&found, NFET, 3.0, 0.5, GM, 1e-5).is_err());
    }

    #[test]
    fn missing_or_garbled_input_fails() {
        let folder = std::env::temp_dir().join(format!("utsig-device-lut-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (lut, pending) = (folder.join("lut.json"), folder.join("pending"));
        std::fs::write(&pending, "").unwrap();
        assert!(check(&lut, &pending).unwrap_err().to_string().contains("cannot read the device table"));
        std::fs::write(&lut, "{\"stamp\": ").unwrap();
        assert!(format!("{:#}", check(&lut, &pending).unwrap_err()).contains("lut.json is cut short"));
        crate::device::table::write(&table(0.0, 1.0, 1.0), &lut).unwrap();
        check(&lut, &pending).unwrap();
        assert!(check(&lut, &folder.join("no-pending")).unwrap_err().to_string().contains("cannot read the pending list"));

        // A table with no unseen size cannot be judged
        let mut bare = table(0.0, 1.0, 1.0);
        bare.lut.unseen.clear();
        assert!(judge(&bare, &[]).is_err());
        std::fs::remove_dir_all(&folder).ok();
    }
}
