//! What the sensitivity path prints per arc: the screen and the variance it keeps, and the
//! range of each kind's early and late sigma.

use super::CellSigma;
use crate::kit::header::Units;

/// Per arc and kind: points, least kept variance, devices kept at that point, and the sigma range.
pub fn screen_lines(found: &CellSigma, units: &Units) -> Vec<String> {
    let ps = units.time_s / 1e-12;
    let mut lines = vec![format!(
        "{} sensitivity: k = {}, {} devices, screen {:.4} ps for delays and {:.4} ps for transitions (three noise widths); a device is left out where both its steps stay under it",
        found.cell,
        found.k,
        found.devices.len(),
        found.screen_delay * ps,
        found.screen_transition * ps
    )];
    lines.push(format!("{:<28} {:<16} {:>6} {:>14} {:>8} {:>21} {:>21}", "arc", "table", "points", "kept variance", "devices", "sigma early ps", "sigma late ps"));
    for arc in &found.arcs {
        let kinds: Vec<_> = arc.points.first().map(|point| point.values.iter().map(|values| values.kind).collect()).unwrap_or_default();
        for kind in kinds {
            let values: Vec<_> = arc.points.iter().flat_map(|point| point.values.iter().filter(move |values| values.kind == kind)).collect();
            let least = values.iter().min_by(|a, b| a.spread.kept_variance.total_cmp(&b.spread.kept_variance));
            let range = |pick: &dyn Fn(&super::rss::Spread) -> f64| {
                let low = values.iter().map(|values| pick(&values.spread)).fold(f64::INFINITY, f64::min);
                let high = values.iter().map(|values| pick(&values.spread)).fold(f64::NEG_INFINITY, f64::max);
                format!("{:.3} to {:.3}", low * ps, high * ps)
            };
            lines.push(format!(
                "{:<28} {:<16} {:>6} {:>14} {:>8} {:>21} {:>21}",
                format!("{}->{} {}", arc.related, arc.pin, arc.timing_type),
                kind.liberty(),
                values.len(),
                least.map_or("-".to_string(), |values| format!("{:.6}", values.spread.kept_variance)),
                least.map_or("-".to_string(), |values| format!("{}/{}", values.spread.kept.iter().filter(|kept| **kept).count(), values.spread.kept.len())),
                range(&|spread| spread.early),
                range(&|spread| spread.late)
            ));
        }
    }
    lines
}

pub fn print_screen(found: &CellSigma, units: &Units) {
    for line in screen_lines(found, units) {
        println!("{line}");
    }
}

/// The heading of the hand-check section, which tests/sigma_hand.rs reads.
pub const HAND_HEADING: &str = "## Hand check";

/// The point of a cell's hand check: its first arc and first table, at the grid's middle point.
pub fn hand_point(found: &CellSigma) -> Option<(&super::ArcSigma, &super::PointSigma, &super::KindSigma)> {
    let arc = found.arcs.first()?;
    let (i, j) = (arc.index_1.len() / 2, arc.index_2.len() / 2);
    let point = arc.points.iter().find(|point| point.slew == arc.index_1[i] && point.load == arc.index_2[j])?;
    Some((arc, point, point.values.first()?))
}

/// The library's (early, late) of a value at a point, as written.
pub type WrittenAt<'w> = dyn Fn(&CellSigma, &super::ArcSigma, &super::PointSigma, &super::KindSigma) -> anyhow::Result<(String, String)> + 'w;

/// A run's stage figures, from build/run-summary.json.
#[derive(serde::Deserialize)]
pub struct StageFigures {
    pub stage: String,
    pub seconds: f64,
    pub jobs_run: u64,
    pub cache_hits: u64,
    #[serde(default)]
    pub cpu_s: f64,
}

/// reports/sigma.md: the screen, sigma over the nominal at three points of every arc and table,
/// runs and CPU seconds per arc-point, and the hand check's steps beside the written values.
/// `written` gives the library's (early, late) at a point.
pub fn markdown(
    run: &str,
    cells: &[CellSigma],
    stages: &[StageFigures],
    units: &Units,
    written: &WrittenAt,
) -> anyhow::Result<String> {
    let ps = units.time_s / 1e-12;
    let mut text = String::from("# Sensitivity sigma and LVF\n\n");
    text.push_str("Each transistor's delvto is stepped to its nominal plus and minus k sigma, one run each, at every grid point of every arc, and the nominal run goes with them. The late sigma is the root-sum-square of each device's larger push-out over k, the early sigma the same of its larger pull-in, for the delay and for the transition. The threshold sigma is the kit's delvto law for nfet_01v8, pfet_01v8 and pfet_01v8_hvt, and the device table's threshold equivalent at 1.8 V for special_nfet_01v8. Where a `when` allows several side states, the slowest state of the nominal table is run.\n\n");
    text.push_str(&format!("Run: {run}.\n\n"));

    text.push_str("## Screen\n\nA device whose two steps both move a value by less than three noise widths is left out of that value. The kept variance is the least over the arc's points.\n\n```\n");
    for found in cells {
        for line in screen_lines(found, units) {
            text.push_str(&line);
            text.push('\n');
        }
    }
    text.push_str("```\n\n");

    text.push_str("## Sigma over the nominal\n\nAt the first, middle and last grid point of each arc (slew in ns, load in pF), late and early sigma as a share of the nominal value.\n\n");
    text.push_str("| cell | arc | table | slew | load | nominal ps | late % | early % |\n|---|---|---|---:|---:|---:|---:|---:|\n");
    for found in cells {
        for arc in &found.arcs {
            let last = (arc.index_1.len() - 1, arc.index_2.len() - 1);
            for (i, j) in [(0, 0), (last.0 / 2, last.1 / 2), last] {
                let Some(point) = arc.points.iter().find(|point| point.slew == arc.index_1[i] && point.load == arc.index_2[j]) else { continue };
                for values in &point.values {
                    text.push_str(&format!(
                        "| {} | {}->{} {} | {} | {} | {} | {:.2} | {:.3} | {:.3} |\n",
                        found.cell.trim_start_matches("sky130_fd_sc_hd__"),
                        arc.related,
                        arc.pin,
                        arc.timing_type,
                        values.kind,
                        point.slew,
                        point.load,
                        values.nominal * ps,
                        100.0 * values.spread.late / values.nominal,
                        100.0 * values.spread.early / values.nominal
                    ));
                }
            }
        }
    }
    text.push('\n');

    text.push_str("## Cost\n\nRuns of each cell's sigma stage over its arc-points (each arc's grid points; a point whose tables take two side states counts twice), and worker CPU seconds per run over the runs that ngspice ran (results served from the cache are left out of the mean).\n\n");
    text.push_str("| cell | devices | arc-points | jobs | jobs per arc-point | runs | cache hits | CPU s per run | CPU s per arc-point | wall s |\n|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n");
    for found in cells {
        let arc_points: usize = found.arcs.iter().flat_map(|arc| &arc.points).map(|point| {
            let mut states: Vec<&str> = point.values.iter().map(|values| values.side_state.as_str()).collect();
            states.dedup();
            states.len()
        }).sum();
        let stage = stages.iter().find(|stage| stage.stage.starts_with(&format!("sigma {}", found.cell))).ok_or_else(|| anyhow::anyhow!("the run summary has no sigma stage of {}", found.cell))?;
        anyhow::ensure!(stage.jobs_run > 0, "the sigma stage of {} ran no ngspice, so its cost is not measured; run it on an empty cache", found.cell);
        let jobs = stage.jobs_run + stage.cache_hits;
        let per_run = stage.cpu_s / stage.jobs_run as f64;
        text.push_str(&format!(
            "| {} | {} | {} | {} | {:.1} | {} | {} | {:.3} | {:.1} | {:.0} |\n",
            found.cell.trim_start_matches("sky130_fd_sc_hd__"),
            found.devices.len(),
            arc_points,
            jobs,
            jobs as f64 / arc_points as f64,
            stage.jobs_run,
            stage.cache_hits,
            per_run,
            per_run * jobs as f64 / arc_points as f64,
            stage.seconds
        ));
    }
    text.push('\n');

    text.push_str(&format!("{HAND_HEADING}\n\nAt one point of each cell, each device's step differences D+ - D0 and D- - D0 (ns, as computed), k, and the early and late sigma the library holds there. Recomputed by hand, sqrt(sum of max(D+ - D0, D- - D0, 0)^2)/k must give the written late, and the same of the pull-ins the written early.\n\n"));
    for found in cells {
        let Some((arc, point, values)) = hand_point(found) else { anyhow::bail!("{}: no hand-check point", found.cell) };
        let (early, late) = written(found, arc, point, values)?;
        text.push_str(&format!(
            "### {} {}->{} {} {}\n\nslew {} ns, load {} pF, k {}, D0 {} ns, screen {} ns, written late {late}, written early {early}\n\n| device | kept | D+ - D0 ns | D- - D0 ns |\n|---|---|---:|---:|\n",
            found.cell,
            arc.related,
            arc.pin,
            arc.timing_type,
            values.kind,
            point.slew,
            point.load,
            found.k,
            values.nominal,
            if values.kind.is_delay() { found.screen_delay } else { found.screen_transition }
        ));
        for (step, kept) in values.steps.iter().zip(&values.spread.kept) {
            text.push_str(&format!("| {} | {} | {:e} | {:e} |\n", step.device, if *kept { "yes" } else { "no" }, step.plus - values.nominal, step.minus - values.nominal));
        }
        text.push('\n');
    }
    Ok(text)
}

/// `utsig report --sigma`: reports/sigma.md from build/sigma, build/run-summary.json and the
/// --full library the run wrote.
pub fn write(context: &crate::run::Context, run: &str, out: &std::path::Path) -> anyhow::Result<()> {
    use anyhow::Context as _;
    let mut cells = Vec::new();
    for cell in &context.config.cells {
        let path = context.sigma_path(cell);
        let found = CellSigma::read(&path)?;
        anyhow::ensure!(found.arcs.iter().all(|arc| arc.full), "{}: its sigma was run by points; the report needs `utsig run --full`", cell);
        cells.push(found);
    }
    let summary = context.config.build.join("run-summary.json");
    let stages: Vec<StageFigures> = crate::files::parse_json(&std::fs::read_to_string(&summary).with_context(|| format!("cannot read {}", summary.display()))?, &summary, "a run summary")?;
    let library = context.library_path_of(true);
    let tables = crate::kit::header::read_written_sigma_tables(&library).with_context(|| format!("the --full library {}", library.display()))?;
    let written = |found: &CellSigma, arc: &super::ArcSigma, point: &super::PointSigma, values: &super::KindSigma| -> anyhow::Result<(String, String)> {
        let (early, late) = crate::kit::header::early_and_late(&tables, &found.cell, &arc.related, &arc.pin, arc.timing_type, values.kind)?;
        let at = |table: &crate::kit::header::SigmaValues| -> anyhow::Result<String> {
            let (i, j) = crate::table::written_position(&table.grid.index_1, &table.grid.index_2, point.slew, point.load)?;
            Ok(crate::write::liberty::liberty_number(table.values[i][j]))
        };
        Ok((at(early)?, at(late)?))
    };
    let text = markdown(run, &cells, &stages, &context.header.units, &written)?;
    crate::files::write_atomically(out, &text)?;
    println!("wrote {}", out.display());
    Ok(())
}
