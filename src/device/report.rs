//! reports/device.md: the device table's short report, tables only, from build/device/lut.json.

use super::lut::Quantity;
use super::sweep::BINNED_ONLY;
use super::table::DeviceTable;
use crate::check::device_lut::{self, HAND_BOUND, POOLED_STANDARD_ERRORS, UNSEEN_BOUND};
use anyhow::{Context, Result};
use std::fmt::Write as _;

fn short_name(device: &str) -> &str {
    device.trim_start_matches("sky130_fd_pr__")
}

fn millivolts(value: f64) -> String {
    format!("{:.2}", 1e3 * value)
}

/// The report text; `run` names the run that made the table.
pub fn text(table: &DeviceTable, listed: &[String], run: &str) -> Result<String> {
    let verdict = device_lut::judge(table, listed)?;
    let top = *table.lut.vgs_v.last().context("no Vgs")?;
    let vgs: Vec<String> = table.lut.vgs_v.iter().map(|value| format!("{value}")).collect();
    let mut out = String::new();
    let _ = writeln!(out, "# Utsig device layer at {}\n", table.corner);
    let _ = writeln!(
        out,
        "The device layer measures the drain current of single transistors at |Vds| = 1.8 V and |Vgs| of {} V, \
         nominal and over {} Monte Carlo samples of the kit's {}_mm section (seeds {} to {}). Each sample reads \
         back every instance's draw before the sweep: delvto for nfet_01v8, pfet_01v8 and pfet_01v8_hvt, and the \
         model card's vth0, voff and toxe for special_nfet_01v8. sigma(Id) is the paired estimate: the sigma of a \
         linear surrogate in the draws under the kit's own law, plus the Monte Carlo's difference from that \
         surrogate over the same samples. sigma_Vt,eff is sigma(Id)/gm, with gm from the nominal sweep.\n",
        vgs.join(", "),
        table.samples,
        table.corner,
        table.first_seed,
        table.last_seed
    );
    let _ = writeln!(out, "Made by `utsig report --device` (src/device/report.rs) from build/device/lut.json of the run: {run}. Nothing here was typed in.\n");

    // Laws at the cells' sizes
    let _ = writeln!(out, "## The kit's laws against the Monte Carlo at the cells' sizes\n");
    let _ = writeln!(out, "The kit's sigma is its own expression at the size. The read-back sigma is that of the {} draws, with its 95% chi-square interval.\n", table.samples);
    let _ = writeln!(out, "| device | W um | L um | transistors | draw | kit sigma | read-back sigma | 95% interval |");
    let _ = writeln!(out, "|---|---:|---:|---:|---|---:|---:|---|");
    for used in &table.used {
        for draw in table.draws.iter().filter(|draw| draw.device == used.device && draw.w_um == used.w_um && draw.l_um == used.l_um) {
            let (unit, scale) = if draw.parameter == "toxe" { ("pm", 1e12) } else { ("mV", 1e3) };
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} | {:.3} {unit} | {:.3} {unit} | {:.3} to {:.3} |",
                short_name(&used.device), used.w_um, used.l_um, used.count, draw.parameter, scale * draw.kit_sigma, scale * draw.sample_sigma, scale * draw.low, scale * draw.high
            );
        }
    }

    // Table at the cells' sizes
    let _ = writeln!(out, "\n## sigma_Vt,eff at the cells' sizes\n");
    let _ = writeln!(
        out,
        "Paired estimate of sigma(Id)/gm in mV at each |Vgs|, then at {top} V the plain estimate with its chi-square interval, \
         sigma(Id)/Id, the threshold equivalent sigma(Id)/|dId/dVth| with its interval, and the kit's law of the threshold \
         draw (delvto, or vth0 of special_nfet_01v8). The equivalent is the threshold step that moves Id as much as the draws \
         do; it differs from sigma(Id)/gm because a threshold shift also moves the mobility degradation. For the continuous \
         models it equals the kit's law, and for special_nfet_01v8 it is larger by what voff and toxe add.\n"
    );
    let mut header = String::from("| device | W um | L um |");
    for value in &vgs {
        let _ = write!(header, " {value} V |");
    }
    let _ = writeln!(out, "{header} plain at {top} V | 95% interval | sigma(Id)/Id % | equivalent mV | 95% interval | kit law mV |");
    let _ = writeln!(out, "|---|---:|---:|{}---:|---|---:|---:|---|---:|", "---:|".repeat(vgs.len()));
    for used in &table.used {
        let entries: Vec<_> = table.lut.grid.iter().filter(|entry| entry.device == used.device && entry.w_um == used.w_um && entry.l_um == used.l_um).collect();
        let mut row = format!("| {} | {} | {} |", short_name(&used.device), used.w_um, used.l_um);
        for value in &table.lut.vgs_v {
            let entry = entries.iter().find(|entry| entry.vgs_v == *value).with_context(|| format!("{} W {} L {} has no entry at {value} V", used.device, used.w_um, used.l_um))?;
            let _ = write!(row, " {} |", millivolts(entry.sigma_vt_eff().0));
        }
        let at_top = entries.iter().find(|entry| entry.vgs_v == top).context("no entry at the top Vgs")?;
        let plain = at_top.plain_vt_eff();
        let equivalent = at_top.sigma_vt_equivalent()?;
        let threshold = if used.device == BINNED_ONLY { "vth0" } else { "delvto" };
        let law = table
            .draws
            .iter()
            .find(|draw| draw.device == used.device && draw.w_um == used.w_um && draw.l_um == used.l_um && draw.parameter == threshold)
            .with_context(|| format!("{} W {} L {} has no {threshold} law", used.device, used.w_um, used.l_um))?;
        let _ = writeln!(
            out,
            "{row} {} | {} to {} | {:.2} | {} | {} to {} | {} |",
            millivolts(plain.0), millivolts(plain.1), millivolts(plain.2), 100.0 * at_top.sigma_id_rel().0, millivolts(equivalent.0), millivolts(equivalent.1), millivolts(equivalent.2), millivolts(law.kit_sigma)
        );
    }

    // Unseen points
    let _ = writeln!(out, "\n## The table at sizes it never saw\n");
    let _ = writeln!(
        out,
        "`utsig check device-lut` interpolates the grid at each unseen size and compares it with the Monte Carlo there, \
         for sigma_Vt,eff and for the threshold equivalent sigma(Id)/|dId/dVth|; the bound is {:.0}%. The Pelgrom line's \
         error at the same size is printed beside it and is not judged. sigma(Id)/Id is given at grid sizes only.\n",
        100.0 * UNSEEN_BOUND
    );
    let _ = writeln!(out, "| device | W um | L um | Vgs V | sigma_Vt,eff table mV | Monte Carlo mV | error % | equivalent table mV | Monte Carlo mV | error % | line error % |");
    let _ = writeln!(out, "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|");
    for entry in &table.lut.unseen {
        let measured = entry.sigma_vt_eff().0;
        let interpolated = table.lut.lookup(&entry.device, entry.w_um, entry.l_um, entry.vgs_v, Quantity::SigmaVtEff)?;
        let equivalent = entry.sigma_vt_equivalent()?.0;
        let equivalent_table = table.lut.lookup(&entry.device, entry.w_um, entry.l_um, entry.vgs_v, Quantity::SigmaVtEquivalent)?;
        let line = table.fits.iter().find(|row| row.device == entry.device && row.vgs_v == entry.vgs_v).map(|row| format!("{:.1}", 100.0 * row.line.error(entry.w_um, entry.l_um, measured))).unwrap_or_else(|| "-".into());
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {:.2} | {} | {} | {:.2} | {line} |",
            short_name(&entry.device), entry.w_um, entry.l_um, entry.vgs_v, millivolts(interpolated), millivolts(measured), 100.0 * (interpolated / measured - 1.0),
            millivolts(equivalent_table), millivolts(equivalent), 100.0 * (equivalent_table / equivalent - 1.0)
        );
    }

    // Lines
    let _ = writeln!(out, "\n## Pelgrom lines\n");
    let _ = writeln!(out, "sigma_Vt,eff = A/sqrt(W L) + B by least squares over each continuous device's grid. {} has no line, since it exists only in its bins.\n", short_name(BINNED_ONLY));
    let _ = writeln!(out, "| device | Vgs V | A mV um | B mV | residual rms mV | worst point W/L um | worst error % |");
    let _ = writeln!(out, "|---|---:|---:|---:|---:|---|---:|");
    for row in &table.fits {
        let line = &row.line;
        let _ = writeln!(out, "| {} | {} | {} | {} | {} | {}/{} | {:.1} |", short_name(&row.device), row.vgs_v, millivolts(line.a), millivolts(line.b), millivolts(line.residual_rms), line.worst.0, line.worst.1, 100.0 * line.worst.2);
    }

    // Sweep figures
    let figures = &table.figures;
    let _ = writeln!(out, "\n## The sweep\n");
    let _ = writeln!(out, "| sizes | samples | ngspice runs | cache hits | model loads | workers | seconds |");
    let _ = writeln!(out, "|---:|---:|---:|---:|---:|---:|---:|");
    let sizes = table.lut.grid.len() / table.lut.vgs_v.len() + table.lut.unseen.len() / table.lut.vgs_v.len();
    let _ = writeln!(out, "| {sizes} | {} | {} | {} | {} | {} | {:.1} |", table.samples, figures.ngspice_runs, figures.cache_hits, figures.model_loads, figures.workers, figures.seconds);

    // Hand calculation and the rest of the check
    let _ = writeln!(out, "\n## Hand calculation and draws\n");
    let _ = writeln!(
        out,
        "At one size per device (the size the cells use most), sigma(Id) of the Monte Carlo against gm x sigma_Vt of the kit's law; \
         for special_nfet_01v8 the toxe draw is added as Id x sigma(toxe)/toxe. The bound is 1 +- {HAND_BOUND}. \
         The read-back draws of each device, pooled over its sizes, must be within {POOLED_STANDARD_ERRORS} standard errors of the kit's law.\n"
    );
    let _ = writeln!(out, "```");
    let first = verdict.lines.iter().position(|line| line.starts_with("draws against the kit")).context("the check printed no draws table")?;
    for line in &verdict.lines[first..] {
        let _ = writeln!(out, "{line}");
    }
    let _ = writeln!(out, "```\n");
    for miss in &verdict.listed {
        let _ = writeln!(out, "- Listed miss: {miss}.");
    }
    if !verdict.listed.is_empty() {
        let _ = writeln!(out);
    }
    if verdict.misses.is_empty() {
        let _ = writeln!(out, "`utsig check device-lut` passes on this table; the listed misses stand in signoff/pending.");
    } else {
        let _ = writeln!(out, "`utsig check device-lut` fails on this table:\n");
        for miss in &verdict.misses {
            let _ = writeln!(out, "- {miss}");
        }
    }
    Ok(out)
}

/// `utsig report --device`: build/device/lut.json, with the listed misses of signoff/pending.
pub fn write(config: &crate::config::Config, run: &str, out: &std::path::Path) -> Result<()> {
    let table = super::table::read(&config.build.join("device").join("lut.json"))?;
    let pending = config.root.join("signoff").join("pending");
    let listed = std::fs::read_to_string(&pending).with_context(|| format!("cannot read {}", pending.display()))?;
    let text = text(&table, &device_lut::listed_hand_misses(&listed), run)?;
    crate::files::write_atomically(out, &text)?;
    println!("wrote {}", out.display());
    Ok(())
}
