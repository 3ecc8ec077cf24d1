//! reports/monte-carlo-gate.md, from the files `utsig check sigma` and `utsig check mean` wrote.

use crate::check::mean::{MeanJudged, MEAN_ERRORS, MEAN_SHARE};
use crate::check::sigma::{DrawJudged, Judged, Judgement, PointKind, BOUND_PS, BOUND_SHARE, DRAW_ERRORS};
use crate::config::Config;
use crate::kit::header::Units;
use crate::liberty::SigmaType;
use crate::mc::gate::{self, CellGate};
use anyhow::{bail, ensure, Context as _, Result};
use serde::de::DeserializeOwned;
use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::Path;

/// Edges of the histogram of error over bound. An error of exactly the bound is within it.
pub const BOUND_EDGES: [f64; 9] = [-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0];

/// Edges of the histogram of error in percent of the estimate.
pub const PERCENT_EDGES: [f64; 9] = [-20.0, -10.0, -5.0, -2.5, 0.0, 2.5, 5.0, 10.0, 20.0];

/// What the report states beside the judged files: seeds, bootstrap and units.
#[derive(Clone, Debug, PartialEq)]
pub struct Facts {
    pub first_seed: u64,
    pub last_seed: u64,
    /// Whether every point took the same seeds
    pub shared_seeds: bool,
    pub resamples: u64,
    pub bootstrap_seed: u64,
    /// One ps in the library time unit
    pub ps: f64,
    pub slew_unit: String,
    pub load_unit: String,
}

/// Counts of `values` between ascending `edges`, with an open bin below the first edge and one
/// above the last. A value on an edge is counted in the bin above it, except on the last edge
/// when `top_closed`, where it stays in the bin below.
pub fn histogram(values: &[f64], edges: &[f64], top_closed: bool) -> Result<Vec<usize>> {
    ensure!(edges.windows(2).all(|pair| pair[0] < pair[1]), "histogram edges {edges:?} are not ascending");
    let mut counts = vec![0; edges.len() + 1];
    for value in values {
        ensure!(value.is_finite(), "a histogram value is not finite ({value})");
        let mut bin = edges.iter().filter(|edge| **edge <= *value).count();
        if top_closed && edges.last() == Some(value) {
            bin -= 1;
        }
        counts[bin] += 1;
    }
    Ok(counts)
}

/// Row names of a histogram's bins, in the order `histogram` counts them.
fn bin_names(edges: &[f64], top_closed: bool) -> Vec<String> {
    let mut names = Vec::new();
    if let (Some(first), Some(last)) = (edges.first(), edges.last()) {
        names.push(format!("below {first}"));
        names.extend(edges.windows(2).map(|pair| format!("{} to {}", pair[0], pair[1])));
        names.push(if top_closed { format!("above {last}") } else { format!("{last} or more") });
    }
    names
}

fn verdict(pass: bool, listed: bool) -> &'static str {
    match (pass, listed) {
        (true, false) => "pass",
        (false, false) => "MISS",
        (false, true) => "listed miss",
        (true, true) => "listed, passes",
    }
}

fn short(cell: &str) -> &str {
    cell.trim_start_matches("sky130_fd_sc_hd__")
}

/// The error as a share of the estimate in percent; none where the estimate is not positive.
fn percent(error: f64, estimate: f64) -> Option<f64> {
    (estimate > 0.0).then(|| 100.0 * error / estimate)
}

/// Whether two transistors share a size and every figure of its check.
fn same_size(one: &DrawJudged, other: &DrawJudged) -> bool {
    one.model == other.model && one.w_um == other.w_um && one.l_um == other.l_um && one.sigma == other.sigma && one.source == other.source && one.pooled == other.pooled && one.draws == other.draws && one.error == other.error && one.pass == other.pass
}

/// Each transistor size once, with the transistors that use it ("clkbuf_4 X1, X2").
fn draw_sizes(draws: &[DrawJudged]) -> Vec<(&DrawJudged, String)> {
    let mut sizes: Vec<Vec<&DrawJudged>> = Vec::new();
    for draw in draws {
        match sizes.iter_mut().find(|members| same_size(members[0], draw)) {
            Some(members) => members.push(draw),
            None => sizes.push(vec![draw]),
        }
    }
    sizes
        .into_iter()
        .map(|members| {
            let mut names: Vec<String> = Vec::new();
            for (at, member) in members.iter().enumerate() {
                match names.last_mut() {
                    Some(last) if members[at - 1].cell == member.cell => last.push_str(&format!(", {}", member.transistor)),
                    _ => names.push(format!("{} {}", short(&member.cell), member.transistor)),
                }
            }
            (members[0], names.join("; "))
        })
        .collect()
}

/// The judged sigma of one side at a point and table.
fn side<'j>(judgement: &'j Judgement, point: &PointKind, sigma_type: SigmaType) -> Result<&'j Judged> {
    judgement
        .judged
        .iter()
        .find(|one| one.cell == point.cell && one.arc == point.arc && one.place == point.place && one.kind == point.kind && one.sigma_type == sigma_type)
        .with_context(|| format!("the judgement has no sigma_{} of {} {} {} at the {}", sigma_type.liberty(), point.cell, point.arc, point.kind, point.place.words()))
}

/// The report's Markdown. `run` names the run the files came from.
pub fn markdown(run: &str, judgement: &Judgement, means: &[MeanJudged], facts: &Facts) -> Result<String> {
    let ps = facts.ps;
    let (slew_unit, load_unit) = (&facts.slew_unit, &facts.load_unit);
    let mut text = String::from("# Monte Carlo gate on the written LVF\n\n");

    // Design
    let counts: BTreeSet<usize> = judgement.points.iter().map(|point| point.paired.samples).collect();
    let samples = match (counts.first(), counts.last()) {
        (Some(low), Some(high)) if low == high => format!("Each point takes {low} samples"),
        (Some(low), Some(high)) => format!("The points take {low} to {high} samples of the {} asked for", judgement.samples),
        _ => bail!("the judgement holds no point"),
    };
    let seeds = if facts.shared_seeds {
        format!("with the same seeds at every point ({} to {})", facts.first_seed, facts.last_seed)
    } else {
        format!("with seeds from {} to {}", facts.first_seed, facts.last_seed)
    };
    writeln!(
        text,
        "The gate holds the written sigma_early and sigma_late of every delay and transition to a Monte Carlo estimate at fixed points off the written grid. \
         {samples}, {seeds}. Every sample is a deck that includes the cell's extracted netlist verbatim, and each transistor's mismatch draws are read back from the run.\n"
    )?;
    writeln!(
        text,
        "The judged figure is the paired estimate. Its surrogate is piecewise linear in the transistors' threshold draws, with the sensitivity path's one-sided steps taken at the point itself. \
         Evaluated on each sample's own draws, it serves as a control variate. \
         The surrogate's own semi-deviation is taken over {} draws from the draw-only Monte Carlo pools of each transistor size ({} draws a size), not from sigma_i. \
         The estimate is that figure plus the difference between the samples and the surrogate on the same draws. \
         Its 95% interval comes from a bootstrap over the samples ({} resamples, seed {}). \
         The plain figure beside it is the semi-deviation of the samples alone, with a percentile interval from the same bootstrap.\n",
        judgement.surrogate_draws, judgement.pool_draws, facts.resamples, facts.bootstrap_seed
    )?;
    writeln!(
        text,
        "A written value passes when it is within {:.0}% of the paired estimate or {BOUND_PS} ps of it, whichever is larger. \
         A miss fails the gate unless signoff/left_out.toml lists its table. \
         A listed table that passes fails as well, so that it is taken off the list.\n",
        100.0 * BOUND_SHARE
    )?;
    let mode = if judgement.full { "`utsig run --full`, which takes every configured point" } else { "`utsig run`, which takes only the points marked ci" };
    writeln!(text, "Run: {run}. The gate files came from {mode}.\n")?;

    // Summary
    let points: BTreeSet<_> = judgement.points.iter().map(|point| (&point.cell, &point.arc, point.place)).collect();
    let tally = |pass: bool, listed: bool| judgement.judged.iter().filter(|one| one.pass == pass && one.listed == listed).count();
    let values = |count: usize| if count == 1 { "1 value".to_string() } else { format!("{count} values") };
    let mut summary = format!("Of the {} written sigmas at {} points, {} are within the bound.", judgement.judged.len(), points.len(), tally(true, false));
    if tally(false, false) > 0 {
        write!(summary, " The bound is missed by {}, which fails the gate.", values(tally(false, false)))?;
    }
    if tally(false, true) > 0 {
        write!(summary, " The bound is missed by {} in tables that signoff/left_out.toml lists.", values(tally(false, true)))?;
    }
    if tally(true, true) > 0 {
        write!(summary, " The bound now holds for {} in listed tables, which fails the gate.", values(tally(true, true)))?;
    }
    let sizes = draw_sizes(&judgement.draws);
    write!(
        summary,
        " {} of {} tables pass the mean check, and {} of {} transistor sizes pass the draw check.",
        means.iter().filter(|one| one.pass).count(),
        means.len(),
        sizes.iter().filter(|(draw, _)| draw.pass).count(),
        sizes.len()
    )?;
    writeln!(text, "{summary}\n")?;

    // Written against estimated
    writeln!(text, "## Written sigma against the paired estimate\n")?;
    let libraries = |listed: bool| judgement.judged.iter().filter(|one| one.listed == listed).map(|one| format!("`{}`", one.library)).collect::<BTreeSet<_>>().into_iter().collect::<Vec<_>>().join(" and ");
    let mut sources = String::new();
    if judgement.judged.iter().any(|one| !one.listed) {
        write!(sources, "The written values are read from {}. ", libraries(false))?;
    }
    if judgement.judged.iter().any(|one| one.listed) {
        write!(sources, "Those of listed tables come from the check-only library {}. ", libraries(true))?;
    }
    writeln!(text, "{sources}The error is the written value less the paired estimate. Slew is in {slew_unit} and load in {load_unit}.\n")?;
    writeln!(text, "| cell | arc | place | slew | load | table | side | written ps | paired ps (95%) | plain ps (95%) | error ps | error % | bound ps | verdict |")?;
    writeln!(text, "|---|---|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---|")?;
    for one in &judgement.judged {
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {:.3} | {:.3} ({:.3} to {:.3}) | {:.3} ({:.3} to {:.3}) | {:.3} | {} | {:.3} | {} |",
            short(&one.cell),
            one.arc,
            one.place.words(),
            one.slew,
            one.load,
            one.kind,
            one.sigma_type.liberty(),
            one.written / ps,
            one.estimate / ps,
            one.low / ps,
            one.high / ps,
            one.plain / ps,
            one.plain_low / ps,
            one.plain_high / ps,
            one.error / ps,
            percent(one.error, one.estimate).map_or("-".to_string(), |value| format!("{value:.2}")),
            one.bound / ps,
            verdict(one.pass, one.listed)
        )?;
    }
    writeln!(text)?;

    // Surrogate and mean per point
    writeln!(text, "## Surrogate and mean at each point\n")?;
    writeln!(
        text,
        "The residual sigma is the sigma over the samples of the value less the surrogate on the same draws. The smaller it is against the plain sigma, the narrower the paired interval. \
         The mean shift is the samples' mean less the nominal of the same deck with mismatch off. \
         The steps figure is what the sensitivity path writes at the point, the root-sum-square of the one-sided steps. \
         Because the surrogate is made from the same steps, the steps figure less the surrogate's own semi-deviation shows what the root-sum-square rule alone gains or loses. \
         The state is the side state the slowest nominal picked (- for an arc with one state).\n"
    )?;
    writeln!(text, "| cell | arc | place | table | state | residual sigma ps | mean ps | nominal ps | mean shift ps | late steps - surrogate ps | early steps - surrogate ps |")?;
    writeln!(text, "|---|---|---|---|---|---:|---:|---:|---:|---:|---:|")?;
    for point in &judgement.points {
        let late = side(judgement, point, SigmaType::Late)?;
        let early = side(judgement, point, SigmaType::Early)?;
        let mean = point.paired.plain.mean;
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} |",
            short(&point.cell),
            point.arc,
            point.place.words(),
            point.kind,
            if point.side_state.is_empty() { "-" } else { &point.side_state },
            point.paired.residual_sigma / ps,
            mean / ps,
            point.monte_carlo_nominal / ps,
            (mean - point.monte_carlo_nominal) / ps,
            (late.steps - late.surrogate) / ps,
            (early.steps - early.surrogate) / ps
        )?;
    }
    writeln!(text)?;

    // Histograms
    writeln!(text, "## Error histograms\n")?;
    writeln!(
        text,
        "Every judged value is counted once, delays apart from transitions. A value on the edge between two bins is counted in the bin above it, except that an error of exactly the bound is within it, as in the gate.\n"
    )?;
    let (delays, transitions): (Vec<&Judged>, Vec<&Judged>) = judgement.judged.iter().partition(|one| one.kind.is_delay());
    let share = |values: &[&Judged]| -> Result<Vec<f64>> {
        values
            .iter()
            .map(|one| {
                ensure!(one.bound > 0.0, "{} {} {}: the bound {} is not positive", one.cell, one.arc, one.kind, one.bound);
                Ok(one.error / one.bound)
            })
            .collect()
    };
    let in_percent = |values: &[&Judged]| -> Vec<f64> { values.iter().filter_map(|one| percent(one.error, one.estimate)).collect() };
    let tables = [
        ("error / bound", &BOUND_EDGES[..], true, share(&delays)?, share(&transitions)?),
        ("error % of estimate", &PERCENT_EDGES[..], false, in_percent(&delays), in_percent(&transitions)),
    ];
    for (title, edges, top_closed, delay_values, transition_values) in tables {
        let delay_counts = histogram(&delay_values, edges, top_closed)?;
        let transition_counts = histogram(&transition_values, edges, top_closed)?;
        writeln!(text, "| {title} | delays | transitions |\n|---|---:|---:|")?;
        for ((name, delay), transition) in bin_names(edges, top_closed).iter().zip(&delay_counts).zip(&transition_counts) {
            writeln!(text, "| {name} | {delay} | {transition} |")?;
        }
        writeln!(text)?;
    }
    let without = judgement.judged.iter().filter(|one| percent(one.error, one.estimate).is_none()).count();
    if without > 0 {
        writeln!(text, "{without} values have an estimate that is not positive, so they have no percentage.\n")?;
    }

    // Mean check
    writeln!(text, "## Mean at the smallest load\n")?;
    writeln!(
        text,
        "At each arc's smallest-load point the Monte Carlo mean of every delay and transition is held to the written nominal, interpolated from the written table. \
         The Monte Carlo decks include the extracted netlist verbatim while the nominal tables come through the characteriser's netlist reader, so a transistor read at the wrong size shows up here. \
         The bound is {MEAN_ERRORS} sigma/sqrt(n) plus {:.0}% of the written nominal, for n samples. \
         The deck nominal is the Monte Carlo deck run with mismatch off.\n",
        100.0 * MEAN_SHARE
    )?;
    writeln!(text, "| cell | arc | slew | load | table | written ps | mean ps | sigma ps | samples | deck nominal ps | error ps | error % | bound ps | verdict |")?;
    writeln!(text, "|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|")?;
    for one in means {
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.3} | {:.3} | {:.3} | {} | {:.3} | {:.3} | {} | {:.3} | {} |",
            short(&one.cell),
            one.arc,
            one.slew,
            one.load,
            one.table,
            one.written / ps,
            one.mean / ps,
            one.sigma / ps,
            one.samples,
            one.monte_carlo_nominal / ps,
            one.error / ps,
            percent(one.error, one.written).map_or("-".to_string(), |value| format!("{value:.2}")),
            one.bound / ps,
            if one.pass { "pass" } else { "MISS" }
        )?;
    }
    writeln!(text)?;

    // Draw check
    writeln!(text, "## Transistor sigma against the pooled draws\n")?;
    writeln!(
        text,
        "The sensitivity path steps each transistor by its sigma_i, so sigma_i must agree with the threshold equivalents of that size's draw-only Monte Carlo pool. \
         A size passes when the pooled sigma is within {DRAW_ERRORS} combined standard errors of sigma_i. \
         The combined standard error holds the pooled sigma's own, s/sqrt(2(n - 1)), and that of sigma_i where sigma_i is itself a Monte Carlo figure (the threshold equivalent of special_nfet_01v8).\n"
    )?;
    writeln!(text, "| model | W um | L um | transistors | sigma_i mV | source | pooled mV | draws | standard error mV | standard errors apart | verdict |")?;
    writeln!(text, "|---|---:|---:|---|---:|---|---:|---:|---:|---:|---|")?;
    for (draw, users) in &sizes {
        ensure!(draw.error > 0.0, "{} transistor {}: the combined standard error {} V is not positive", draw.cell, draw.transistor, draw.error);
        writeln!(
            text,
            "| {} | {} | {} | {users} | {:.3} | {} | {:.3} | {} | {:.3} | {:.2} | {} |",
            draw.model.trim_start_matches("sky130_fd_pr__"),
            draw.w_um,
            draw.l_um,
            1e3 * draw.sigma,
            draw.source,
            1e3 * draw.pooled,
            draw.draws,
            1e3 * draw.error,
            (draw.pooled - draw.sigma).abs() / draw.error,
            if draw.pass { "pass" } else { "MISS" }
        )?;
    }
    Ok(text)
}

/// One of the gate's JSON files, failing with the command that writes it.
fn read_json<T: DeserializeOwned>(path: &Path, what: &str, command: &str) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}, which `{command}` writes", path.display()))?;
    crate::files::parse_json(&text, path, what).map_err(|error| anyhow::anyhow!("{error}; run `{command}` again"))
}

/// build/gate/CORNER/judged.json
pub fn read_judgement(path: &Path) -> Result<Judgement> {
    read_json(path, "the Monte Carlo gate's judgement", "utsig check sigma")
}

/// build/gate/CORNER/mean.json
pub fn read_means(path: &Path) -> Result<Vec<MeanJudged>> {
    read_json(path, "the mean check's judgement", "utsig check mean")
}

/// The cells a file names, in order, must be the configured ones.
pub fn check_cells<'c>(found: impl Iterator<Item = &'c str>, cells: &[String], path: &Path, command: &str) -> Result<()> {
    let mut named: Vec<&str> = Vec::new();
    for cell in found {
        if !named.contains(&cell) {
            named.push(cell);
        }
    }
    ensure!(named == cells.iter().map(String::as_str).collect::<Vec<_>>(), "{} judges the cells {named:?}, where the configuration lists {cells:?}; run `{command}` again", path.display());
    Ok(())
}

/// "1ns" as "ns", and (1, "pf") as "pF".
fn unit_names(units: &Units) -> (String, String) {
    let time = units.time_unit.strip_prefix('1').unwrap_or(&units.time_unit).to_string();
    let (scale, name) = &units.capacitive_load_unit;
    let name = match name.to_ascii_lowercase().as_str() {
        "pf" => "pF".to_string(),
        "ff" => "fF".to_string(),
        _ => name.clone(),
    };
    (time, if *scale == 1.0 { name } else { format!("{scale} {name}") })
}

/// `utsig report --gate`: the report from build/gate/CORNER.
pub fn write(config: &Config, run: &str, out: &Path) -> Result<()> {
    let gate = config.gate.as_ref().context("the configuration has no [gate] table, so there is no Monte Carlo gate to report")?;
    let kit = crate::kit::paths::Kit::open(&config.pdk_root, &config.pdk)?;
    let header = crate::kit::header::read_header(&kit.liberty(crate::config::liberty_stem(&config.corner)?))?;
    let folder = gate::folder(&config.build, &config.corner);

    // Judged files
    let judged_path = folder.join("judged.json");
    let judgement = read_judgement(&judged_path)?;
    ensure!(judgement.corner == config.corner, "{} judges corner {}, where the configuration has {}", judged_path.display(), judgement.corner, config.corner);
    check_cells(judgement.judged.iter().map(|one| one.cell.as_str()), &config.cells, &judged_path, "utsig check sigma")?;
    check_cells(judgement.points.iter().map(|one| one.cell.as_str()), &config.cells, &judged_path, "utsig check sigma")?;
    check_cells(judgement.draws.iter().map(|one| one.cell.as_str()), &config.cells, &judged_path, "utsig check sigma")?;
    let mean_path = folder.join("mean.json");
    let means = read_means(&mean_path)?;
    check_cells(means.iter().map(|one| one.cell.as_str()), &config.cells, &mean_path, "utsig check mean")?;

    // Seeds of the samples
    let mut seeds: Vec<&[u64]> = Vec::new();
    let gates: Vec<CellGate> = config.cells.iter().map(|cell| CellGate::read(&folder.join(format!("{cell}.json")))).collect::<Result<_>>()?;
    for found in &gates {
        ensure!(found.full == judgement.full, "{}: the gate file of {} and judged.json come from different runs; run `utsig check sigma` again", folder.display(), found.cell);
        seeds.extend(found.points.iter().flat_map(|point| &point.samples).map(|state| state.seeds.as_slice()));
    }
    let all = seeds.iter().flat_map(|own| own.iter());
    let (Some(first_seed), Some(last_seed)) = (all.clone().min(), all.max()) else { bail!("the gate files in {} hold no sample", folder.display()) };

    let (slew_unit, load_unit) = unit_names(&header.units);
    let facts = Facts {
        first_seed: *first_seed,
        last_seed: *last_seed,
        shared_seeds: seeds.iter().all(|own| *own == seeds[0]),
        resamples: gate.resamples,
        bootstrap_seed: gate.bootstrap_seed,
        ps: 1e-12 / header.units.time_s,
        slew_unit,
        load_unit,
    };
    let text = markdown(run, &judgement, &means, &facts)?;
    crate::files::write_atomically(out, &text)?;
    println!("wrote {}", out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Place;
    use crate::liberty::TableKind;
    use crate::mc::paired::{Moments, Paired};

    fn moments(sigma: f64) -> Moments {
        Moments { mean: 0.1, sigma, late: sigma, early: sigma }
    }

    fn judged(place: Place, sigma_type: SigmaType, written: f64, listed: bool) -> Judged {
        let estimate = 0.010;
        let (error, bound, pass) = crate::check::sigma::judge(written, estimate, 1e-3);
        Judged {
            cell: "sky130_fd_sc_hd__clkbuf_4".into(),
            arc: "A->X combinational".into(),
            place,
            slew: 0.0878,
            load: 0.0106,
            kind: TableKind::CellRise,
            sigma_type,
            side_state: String::new(),
            library: "build/lib/tt/utsig.lib".into(),
            listed,
            written,
            estimate,
            low: 0.0098,
            high: 0.0102,
            plain: 0.0099,
            plain_low: 0.0090,
            plain_high: 0.0108,
            surrogate: 0.0101,
            steps: 0.0100,
            residual_sigma: 0.0003,
            error,
            bound,
            pass,
        }
    }

    fn point(place: Place) -> PointKind {
        let paired = Paired {
            plain: moments(0.0099),
            plain_sigma_interval: (0.009, 0.0108),
            plain_low: moments(0.009),
            plain_high: moments(0.0108),
            law: moments(0.0101),
            on_samples: moments(0.0100),
            estimate: moments(0.010),
            low: moments(0.0098),
            high: moments(0.0102),
            residual_sigma: 0.0003,
            samples: 200,
        };
        PointKind { cell: "sky130_fd_sc_hd__clkbuf_4".into(), arc: "A->X combinational".into(), place, slew: 0.0878, load: 0.0106, kind: TableKind::CellRise, side_state: String::new(), monte_carlo_nominal: 0.0995, steps_nominal: 0.0995, paired }
    }

    fn facts() -> Facts {
        Facts { first_seed: 20261219, last_seed: 20261418, shared_seeds: true, resamples: 1000, bootstrap_seed: 20261221, ps: 1e-3, slew_unit: "ns".into(), load_unit: "pF".into() }
    }

    #[test]
    fn listed_miss_shows_with_its_verdict() {
        let judgement = Judgement {
            corner: "tt".into(),
            full: true,
            samples: 200,
            surrogate_draws: 1_000_000,
            pool_draws: 10_000,
            judged: vec![
                judged(Place::Inside, SigmaType::Early, 0.0101, false),
                judged(Place::Inside, SigmaType::Late, 0.0099, false),
                judged(Place::LastInterval, SigmaType::Early, 0.0100, false),
                judged(Place::LastInterval, SigmaType::Late, 0.0125, true),
            ],
            points: vec![point(Place::Inside), point(Place::LastInterval)],
            draws: vec![DrawJudged { cell: "sky130_fd_sc_hd__clkbuf_4".into(), transistor: "X1".into(), model: "sky130_fd_pr__nfet_01v8".into(), w_um: 0.42, l_um: 0.15, sigma: 0.0554, source: "kit law".into(), pooled: 0.0557, draws: 10_000, error: 0.0004, pass: true }],
        };
        let text = markdown("`utsig run --full` at commit abc1234", &judgement, &[], &facts()).unwrap();
        assert!(text.contains("| clkbuf_4 | A->X combinational | last interval | 0.0878 | 0.0106 | cell_rise | late | 12.500 | 10.000 (9.800 to 10.200) | 9.900 (9.000 to 10.800) | 2.500 | 25.00 | 1.000 | listed miss |"), "{text}");
        assert!(text.contains("Of the 4 written sigmas at 2 points, 3 are within the bound. The bound is missed by 1 value in tables that signoff/left_out.toml lists."), "{text}");
        assert!(!text.contains("MISS"), "{text}");
        assert!(text.contains("Run: `utsig run --full` at commit abc1234. The gate files came from `utsig run --full`"), "{text}");
        assert!(text.contains("| nfet_01v8 | 0.42 | 0.15 | clkbuf_4 X1 | 55.400 | kit law | 55.700 | 10000 | 0.400 | 0.75 | pass |"), "{text}");
    }

    #[test]
    fn histogram_counts_by_hand() {
        let values = [-1.2, -1.0, -0.75, -0.1, 0.0, 0.25, 0.9, 1.0, 1.3];
        // Edges go to the bin above, and exactly 1 stays within the bound
        assert_eq!(histogram(&values, &BOUND_EDGES, true).unwrap(), [1, 1, 1, 0, 1, 1, 1, 0, 2, 1]);
        assert_eq!(histogram(&values, &BOUND_EDGES, false).unwrap(), [1, 1, 1, 0, 1, 1, 1, 0, 1, 2]);
        assert_eq!(bin_names(&BOUND_EDGES, true).first().unwrap(), "below -1");
        assert_eq!(bin_names(&BOUND_EDGES, true)[8], "0.75 to 1");
        assert_eq!(bin_names(&BOUND_EDGES, true).last().unwrap(), "above 1");
        assert!(histogram(&[f64::NAN], &BOUND_EDGES, true).is_err());
    }

    #[test]
    fn missing_or_garbled_file_fails() {
        let folder = std::env::temp_dir().join(format!("utsig-gate-report-{}", std::process::id()));
        let error = read_judgement(&folder.join("judged.json")).unwrap_err().to_string();
        assert!(error.contains("judged.json") && error.contains("`utsig check sigma`"), "{error}");
        let error = read_means(&folder.join("mean.json")).unwrap_err().to_string();
        assert!(error.contains("mean.json") && error.contains("`utsig check mean`"), "{error}");

        std::fs::create_dir_all(&folder).unwrap();
        let garbled = folder.join("judged.json");
        std::fs::write(&garbled, "{\"corner\": \"tt\"").unwrap();
        let error = read_judgement(&garbled).unwrap_err().to_string();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(error.contains("judged.json") && error.contains("`utsig check sigma`"), "{error}");
    }

    #[test]
    fn other_cells_fail() {
        let cells = vec!["sky130_fd_sc_hd__clkbuf_4".to_string(), "sky130_fd_sc_hd__dfrtp_2".to_string()];
        let path = Path::new("build/gate/tt/judged.json");
        assert!(check_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"].into_iter(), &cells, path, "utsig check sigma").is_ok());
        let error = check_cells(["sky130_fd_sc_hd__clkbuf_4"].into_iter(), &cells, path, "utsig check sigma").unwrap_err().to_string();
        assert!(error.contains("judged.json") && error.contains("dfrtp_2"), "{error}");
    }
}
