//! `utsig check sigma`: the Monte Carlo gate. At each gate point, every written sigma_early and
//! sigma_late of a delay or transition, interpolated from the written Liberty, is held to the
//! paired estimate from the point's samples, within 10% or 0.5 ps, whichever is larger. The
//! surrogate is the sensitivity path's one-sided slopes at the point itself, and its own draws
//! come from the draw-only Monte Carlo of each transistor's size, never from the sigma the path
//! stepped by. Each transistor's sigma is then held to its size's pooled draws.

use crate::cell::kinds::describe;
use crate::check::listed::{standing, Listed, Standing};
use crate::config::{GateConfig, Place};
use crate::device::lut::Lut;
use crate::device::sweep::BINNED_ONLY;
use crate::files::write_atomically;
use crate::kit::header::{self, SigmaValues};
use crate::left_out::{self, Row};
use crate::liberty::{SigmaType, TableKind};
use crate::mc::draws::{self, DrawPool};
use crate::mc::gate::{self, CellGate, PointGate};
use crate::mc::paired::{self, Moments, Paired, Surrogate};
use crate::run::{check_library_path, Context};
use crate::sigma::Device;
use crate::write::liberty::liberty_number;
use anyhow::{anyhow, bail, ensure, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The gate's bound: 10% of the estimate or 0.5 ps, whichever is larger.
pub const BOUND_SHARE: f64 = 0.10;
pub const BOUND_PS: f64 = 0.5;

/// A transistor's sigma may differ from its size's pooled draws by this many combined standard
/// errors: the pooled sigma's own and that of sigma_i where sigma_i is itself a Monte Carlo
/// figure (special_nfet_01v8's threshold equivalent, from 200 device samples).
pub const DRAW_ERRORS: f64 = 3.0;

/// max(0.10 estimate, 0.5 ps), in the library's time unit; `ps` is one ps in that unit.
pub fn bound(estimate: f64, ps: f64) -> f64 {
    (BOUND_SHARE * estimate.abs()).max(BOUND_PS * ps)
}

/// One written sigma against its paired estimate.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Judged {
    pub cell: String,
    pub arc: String,
    pub place: Place,
    pub slew: f64,
    pub load: f64,
    pub kind: TableKind,
    pub sigma_type: SigmaType,
    pub side_state: String,
    /// The library the written value was read from, and whether the table is left out
    pub library: String,
    pub listed: bool,
    pub written: f64,
    pub estimate: f64,
    pub low: f64,
    pub high: f64,
    /// The Monte Carlo's own figure: sigma with its chi-square interval, a semi-deviation with its bootstrap interval
    pub plain: f64,
    pub plain_low: f64,
    pub plain_high: f64,
    /// The surrogate over its own draws, and the root-sum-square of the steps at the point
    pub surrogate: f64,
    pub steps: f64,
    pub residual_sigma: f64,
    pub error: f64,
    pub bound: f64,
    pub pass: bool,
}

/// One point and kind: the estimate of every statistic, for the report.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointKind {
    pub cell: String,
    pub arc: String,
    pub place: Place,
    pub slew: f64,
    pub load: f64,
    pub kind: TableKind,
    pub side_state: String,
    /// The Monte Carlo nominal (mismatch off) and the steps' nominal at the point
    pub monte_carlo_nominal: f64,
    pub steps_nominal: f64,
    pub paired: Paired,
}

/// A transistor's sigma against its size's pooled draws.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DrawJudged {
    pub cell: String,
    pub transistor: String,
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub sigma: f64,
    pub source: String,
    pub pooled: f64,
    pub draws: usize,
    /// Combined standard error of pooled - sigma (V)
    pub error: f64,
    pub pass: bool,
}

/// build/gate/CORNER/judged.json
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Judgement {
    pub corner: String,
    pub full: bool,
    pub samples: usize,
    pub surrogate_draws: u64,
    pub pool_draws: u64,
    pub judged: Vec<Judged>,
    pub points: Vec<PointKind>,
    pub draws: Vec<DrawJudged>,
}

/// Where a point lies on the written grid must match its place: `inside` strictly inside both
/// axes and on no index value, `last interval` strictly inside the last interval of both axes,
/// `smallest load` on the first load and strictly inside the slew axis, on no slew value.
pub fn check_place(place: Place, index_1: &[f64], index_2: &[f64], slew: f64, load: f64) -> Result<()> {
    let same = |a: f64, b: f64| liberty_number(a) == liberty_number(b);
    let inside = |index: &[f64], value: f64| index.len() >= 2 && value > index[0] && value < index[index.len() - 1] && !index.iter().any(|known| same(*known, value));
    let last = |index: &[f64], value: f64| index.len() >= 2 && value > index[index.len() - 2] && value < index[index.len() - 1] && !same(value, index[index.len() - 2]);
    let fits = match place {
        Place::Inside => inside(index_1, slew) && inside(index_2, load),
        Place::LastInterval => last(index_1, slew) && last(index_2, load),
        Place::SmallestLoad => inside(index_1, slew) && index_2.first().is_some_and(|first| same(*first, load)),
    };
    ensure!(fits, "slew {slew}, load {load} is not {} on the written grid (index_1 {index_1:?}, index_2 {index_2:?})", match place {
        Place::Inside => "off the grid inside the table",
        Place::LastInterval => "in the last interval of both axes",
        Place::SmallestLoad => "at the smallest load and off the grid in slew",
    });
    Ok(())
}

/// The pooled sigma of a size's threshold equivalents against a transistor's sigma, within
/// DRAW_ERRORS combined standard errors: sqrt(s^2 / (2 (n - 1)) + sigma_error^2).
pub fn draw_check(pooled: &[f64], sigma: f64, sigma_error: f64) -> Result<(f64, f64, bool)> {
    let (_, spread) = crate::mc::stats::mean_sigma(pooled)?;
    ensure!(sigma.is_finite() && sigma > 0.0, "sigma {sigma} V is not a positive number");
    ensure!(sigma_error.is_finite() && sigma_error >= 0.0, "the standard error {sigma_error} V of sigma is not a number at or above 0");
    let error = (spread * spread / (2.0 * (pooled.len() as f64 - 1.0)) + sigma_error * sigma_error).sqrt();
    Ok((spread, error, (spread - sigma).abs() <= DRAW_ERRORS * error))
}

/// The written value and its judgement; the figures of the estimate are the caller's.
pub fn judge(written: f64, estimate: f64, ps: f64) -> (f64, f64, bool) {
    let error = written - estimate;
    let limit = bound(estimate, ps);
    (error, limit, error.abs() <= limit)
}

/// What fails the gate: a miss of a table that is not listed, and a listed table that passes.
pub fn failures(judged: &[Judged], ps: f64) -> Vec<String> {
    let mut found = Vec::new();
    for one in judged {
        let at = format!(
            "{} {} {} {} at slew {}, load {} ({})",
            one.cell,
            one.arc,
            one.kind,
            one.sigma_type.liberty(),
            one.slew,
            one.load,
            one.place.words()
        );
        match (one.pass, one.listed) {
            (false, false) => found.push(format!("{at}: written {:.3} ps, paired estimate {:.3} ps, off by {:.3} ps, past the bound of {:.3} ps", one.written / ps, one.estimate / ps, one.error / ps, one.bound / ps)),
            (true, true) => found.push(format!("{at}: signoff/left_out.toml lists the table, but it is within the bound now ({:.3} ps off, bound {:.3} ps); take it off the list", one.error / ps, one.bound / ps)),
            _ => {}
        }
    }
    found
}

/// Which libraries a cell's written values come from: the run's own where its LVF is there, else
/// the committed --full library, each with its check-only library for listed tables.
pub fn libraries_of(context: &Context, cell: &str, gate_full: bool) -> Result<(PathBuf, PathBuf)> {
    let main = if gate_full {
        context.library_path_of(true)
    } else if context.sigma_full(cell, false) {
        context.library_path()
    } else {
        context.config.root.join("lib").join(format!("{}-full", context.config.corner)).join(crate::write::liberty::library_file_name(context.stem))
    };
    let check = check_library_path(&main)?;
    Ok((main, check))
}

/// A transistor's draws among a sample's (their places) and the weights that make them a
/// threshold equivalent.
pub type Weights = (Vec<usize>, Vec<f64>);

/// The written LVF of a library, by cell, as the strict reader gives it.
pub type WrittenSigma = BTreeMap<String, Vec<SigmaValues>>;

/// Each transistor's weights and its size's pool of threshold equivalents, in `devices` order;
/// draw_names ("X0 delvto") say which draws are whose.
pub fn transistor_draws(devices: &[Device], draw_names: &[String], pool: &DrawPool, lut: &Lut, vdd: f64) -> Result<(Vec<Weights>, Vec<Vec<f64>>)> {
    let mut weights = Vec::new();
    let mut pools = Vec::new();
    for device in devices {
        let (at, parameters): (Vec<usize>, Vec<String>) = draw_names
            .iter()
            .enumerate()
            .filter_map(|(at, name)| name.split_once(' ').filter(|(transistor, _)| *transistor == device.name).map(|(_, parameter)| (at, parameter.to_string())))
            .unzip();
        ensure!(!at.is_empty(), "transistor {} has no draw among the samples' draws", device.name);
        let own = draws::threshold_weights(&device.model, device.w_um, device.l_um, &parameters, lut, vdd).with_context(|| format!("transistor {}", device.name))?;
        let size = pool.size(&device.model, device.w_um, device.l_um)?;
        ensure!(size.parameters == parameters, "transistor {}: the pool draws {:?}, the samples {parameters:?}", device.name, size.parameters);
        pools.push(size.draws.iter().map(|draw| draws::equivalent(&own, draw)).collect());
        weights.push((at, own));
    }
    Ok((weights, pools))
}

/// A sample's threshold equivalent of each transistor.
fn equivalents(weights: &[Weights], draw: &[f64]) -> Result<Vec<f64>> {
    weights
        .iter()
        .map(|(at, own)| {
            let values: Vec<f64> = at.iter().map(|index| draw.get(*index).copied().ok_or_else(|| anyhow!("a sample with {} draws", draw.len()))).collect::<Result<_>>()?;
            Ok(draws::equivalent(own, &values))
        })
        .collect()
}

/// The surrogate of one kind at a point: the steps at nominal +- k sigma_i.
pub fn surrogate(point: &PointGate, kind: TableKind, devices: &[Device], k: f64) -> Result<Surrogate> {
    let (gate, _, _) = point.samples_of(kind)?;
    let steps = &gate.sensitivity.steps;
    ensure!(steps.len() == devices.len(), "{} steps for {} transistors", steps.len(), devices.len());
    for (step, device) in steps.iter().zip(devices) {
        ensure!(step.device == device.name, "the steps name {} where the transistors name {}", step.device, device.name);
    }
    let plus: Vec<f64> = steps.iter().map(|step| step.plus).collect();
    let minus: Vec<f64> = steps.iter().map(|step| step.minus).collect();
    let step_v: Vec<f64> = devices.iter().map(|device| k * device.sigma).collect();
    Surrogate::from_steps(gate.sensitivity.nominal, &plus, &minus, &step_v)
}

/// The paired estimates of every kind at one point.
pub fn estimate_point(cell: &CellGate, point: &PointGate, weights: &[Weights], pools: &[Vec<f64>], gate: &GateConfig) -> Result<Vec<(TableKind, Paired)>> {
    let kinds: Vec<TableKind> = point.kinds.iter().map(|kind| kind.kind).collect();
    let surrogates: Vec<Surrogate> = kinds.iter().map(|kind| surrogate(point, *kind, &cell.devices, cell.k)).collect::<Result<_>>()?;
    let pool_slices: Vec<&[f64]> = pools.iter().map(Vec::as_slice).collect();
    let laws = paired::law_moments(&surrogates, &pool_slices, gate.surrogate_draws as usize, gate.bootstrap_seed)?;
    let mut found = Vec::new();
    for ((kind, surrogate), law) in kinds.iter().zip(&surrogates).zip(&laws) {
        let (_, values, draws) = point.samples_of(*kind)?;
        let deltas: Vec<Vec<f64>> = draws.iter().map(|draw| equivalents(weights, draw)).collect::<Result<_>>()?;
        let estimate = paired::paired(values, &deltas, surrogate, law, gate.bootstrap_seed, gate.resamples as usize).with_context(|| format!("{kind}"))?;
        found.push((*kind, estimate));
    }
    Ok(found)
}

/// The written early and late value at a point.
fn written_at(tables: &BTreeMap<String, Vec<SigmaValues>>, cell: &str, point: &PointGate, kind: TableKind) -> Result<(f64, f64)> {
    let (early, late) = header::early_and_late(tables, cell, &point.related, &point.pin, point.timing_type, kind)?;
    check_place(point.place, &early.grid.index_1, &early.grid.index_2, point.slew, point.load)?;
    let at = |table: &SigmaValues| crate::table::at(&table.table(), point.slew, point.load);
    Ok((at(early)?, at(late)?))
}

/// The semi-deviation a statistic of the estimate stands for.
fn of(moments: &Moments, sigma_type: SigmaType) -> f64 {
    match sigma_type {
        SigmaType::Early => moments.early,
        SigmaType::Late => moments.late,
    }
}

/// Judge every point of one cell; gives what was judged and the errors of what could not be.
#[allow(clippy::too_many_arguments)]
pub fn judge_cell(cell: &CellGate, gate: &GateConfig, rows: &[Row], libraries: (&Path, &Path), read: &mut dyn FnMut(&Path) -> Result<WrittenSigma>, weights: &[Weights], pools: &[Vec<f64>], ps: f64, root: &Path) -> Result<(Vec<Judged>, Vec<PointKind>)> {
    let mut judged = Vec::new();
    let mut points = Vec::new();
    for point in &cell.points {
        let arc = point.arc();
        let estimates = estimate_point(cell, point, weights, pools, gate).with_context(|| format!("{} {arc} at slew {}, load {}", cell.cell, point.slew, point.load))?;
        for (kind, estimate) in estimates {
            let listed = rows.iter().any(|row| row.names(&cell.cell, &point.related, &point.pin, point.timing_type.liberty(), kind));
            let library = if listed { libraries.1 } else { libraries.0 };
            let tables = read(library).with_context(|| format!("the LVF of {} {arc}", cell.cell))?;
            let (early, late) = written_at(&tables, &cell.cell, point, kind).with_context(|| format!("{} {arc} {kind} in {}", cell.cell, library.display()))?;
            let (gate_kind, _, _) = point.samples_of(kind)?;
            let spread = &gate_kind.sensitivity.spread;
            for (sigma_type, written, steps) in [(SigmaType::Early, early, spread.early), (SigmaType::Late, late, spread.late)] {
                let value = of(&estimate.estimate, sigma_type);
                let (error, limit, pass) = judge(written, value, ps);
                let (plain, plain_low, plain_high) = (of(&estimate.plain, sigma_type), of(&estimate.plain_low, sigma_type), of(&estimate.plain_high, sigma_type));
                judged.push(Judged {
                    cell: cell.cell.clone(),
                    arc: arc.clone(),
                    place: point.place,
                    slew: point.slew,
                    load: point.load,
                    kind,
                    sigma_type,
                    side_state: gate_kind.side_state.clone(),
                    library: library.strip_prefix(root).unwrap_or(library).display().to_string(),
                    listed,
                    written,
                    estimate: value,
                    low: of(&estimate.low, sigma_type),
                    high: of(&estimate.high, sigma_type),
                    plain,
                    plain_low,
                    plain_high,
                    surrogate: of(&estimate.law, sigma_type),
                    steps,
                    residual_sigma: estimate.residual_sigma,
                    error,
                    bound: limit,
                    pass,
                });
            }
            let monte_carlo_nominal = point.nominal_of(kind).with_context(|| cell.cell.clone())?;
            points.push(PointKind { cell: cell.cell.clone(), arc: arc.clone(), place: point.place, slew: point.slew, load: point.load, kind, side_state: gate_kind.side_state.clone(), monte_carlo_nominal, steps_nominal: gate_kind.sensitivity.nominal, paired: estimate });
        }
    }
    Ok((judged, points))
}

/// Each transistor's sigma against its size's pooled draws. For special_nfet_01v8 the sigma is
/// the device table's threshold equivalent, whose 95% interval gives its standard error.
pub fn judge_draws(cell: &CellGate, pools: &[Vec<f64>], lut: &Lut, vdd: f64) -> Result<Vec<DrawJudged>> {
    let mut found = Vec::new();
    for (device, pool) in cell.devices.iter().zip(pools) {
        let sigma_error = if device.model == BINNED_ONLY {
            let entry = lut
                .grid
                .iter()
                .find(|entry| entry.device == device.model && entry.w_um == device.w_um && entry.l_um == device.l_um && entry.vgs_v == vdd)
                .ok_or_else(|| anyhow!("the device table has no {} W {} L {} at {vdd} V", device.model, device.w_um, device.l_um))?;
            let (_, low, high) = entry.sigma_vt_equivalent()?;
            (high - low) / (2.0 * 1.959_963_984_540_054)
        } else {
            0.0
        };
        let (pooled, error, pass) = draw_check(pool, device.sigma, sigma_error).with_context(|| format!("{} transistor {}", cell.cell, device.name))?;
        found.push(DrawJudged { cell: cell.cell.clone(), transistor: device.name.clone(), model: device.model.clone(), w_um: device.w_um, l_um: device.l_um, sigma: device.sigma, source: device.source.clone(), pooled, draws: pool.len(), error, pass });
    }
    Ok(found)
}

pub fn command(config_path: &Path) -> Result<()> {
    let context = Context::open(config_path, None)?;
    let gate = context.config.gate.as_ref().context("utsig.toml has no [gate] table, which the Monte Carlo gate needs")?;
    let ps = 1e-12 / context.header.units.time_s;
    let root = context.config.root.clone();

    // Left-out list and pending agree
    let rows = left_out::read(&context.left_out_path())?;
    let pending_path = root.join("signoff/pending");
    let pending = std::fs::read_to_string(&pending_path).with_context(|| format!("cannot read {}", pending_path.display()))?;
    left_out::check_pending(&rows, &pending)?;

    let lut = crate::device::table::read(&context.device_table_path())?.lut;
    let folder = gate::folder(&context.config.build, &context.config.corner);
    let pool = DrawPool::read(&folder.join("draws.json"))?;
    let mut cache: BTreeMap<PathBuf, BTreeMap<String, Vec<SigmaValues>>> = BTreeMap::new();
    let mut read = |path: &Path| -> Result<BTreeMap<String, Vec<SigmaValues>>> {
        if let Some(found) = cache.get(path) {
            return Ok(found.clone());
        }
        let found = header::read_written_sigma_tables(path)?;
        cache.insert(path.to_path_buf(), found.clone());
        Ok(found)
    };

    let mut judgement = Judgement { corner: context.config.corner.clone(), full: false, samples: gate.samples as usize, surrogate_draws: gate.surrogate_draws, pool_draws: gate.pool_draws, judged: Vec::new(), points: Vec::new(), draws: Vec::new() };
    let mut modes = Vec::new();
    for cell in &context.config.cells {
        let found = CellGate::read(&folder.join(format!("{cell}.json")))?;
        ensure!(found.cell == *cell && found.corner == context.config.corner, "{}: the gate file of {cell} holds {} at {}", folder.display(), found.cell, found.corner);

        // The file holds exactly the points of its mode
        let kind = describe(cell)?;
        let wanted = gate::points_of(gate, &kind, found.full)?;
        let held: Vec<(String, Place, f64, f64)> = found.points.iter().map(|point| (point.arc(), point.place, point.slew, point.load)).collect();
        let asked: Vec<(String, Place, f64, f64)> = wanted.iter().map(|point| (point.arc.clone(), point.place, point.slew, point.load)).collect();
        ensure!(held == asked, "{cell}: the gate file holds the points {held:?}, where [gate] asks for {asked:?} (run `utsig run{}`)", if found.full { " --full" } else { "" });
        modes.push(found.full);

        let (weights, pools) = transistor_draws(&found.devices, &found.draw_names, &pool, &lut, context.vdd).with_context(|| cell.clone())?;
        let (main, check) = libraries_of(&context, cell, found.full)?;
        let (judged, points) = judge_cell(&found, gate, &rows, (&main, &check), &mut read, &weights, &pools, ps, &root)?;
        judgement.judged.extend(judged);
        judgement.points.extend(points);
        judgement.draws.extend(judge_draws(&found, &pools, &lut, context.vdd)?);
    }
    ensure!(modes.iter().all(|mode| *mode == modes[0]), "the gate files come from different runs: some from `utsig run --full`, some from `utsig run`");
    judgement.full = modes.first().copied().unwrap_or(false);

    // Every listed table of this run's cells was judged
    let mut failed = failures(&judgement.judged, ps);
    let lef = context.kit.lef();
    let in_kit = |cell: &str| crate::kit::lef::has_macro(&lef, cell);
    let (wrong, not_judged) = listed_rows(&rows, &judgement.judged, &context.config.cells, &in_kit)?;
    failed.extend(wrong);
    for draw in judgement.draws.iter().filter(|draw| !draw.pass) {
        failed.push(format!(
            "{} transistor {} ({} W {} L {}): sigma {:.3} mV ({}) against its size's pooled draws at {:.3} mV, {:.1} combined standard errors apart (at most {DRAW_ERRORS})",
            draw.cell,
            draw.transistor,
            draw.model,
            draw.w_um,
            draw.l_um,
            draw.sigma * 1e3,
            draw.source,
            draw.pooled * 1e3,
            (draw.pooled - draw.sigma).abs() / draw.error
        ));
    }
    print(&judgement, ps);
    for key in &not_judged {
        println!("not judged in this run: {key}, whose cell is not configured");
    }
    write_atomically(&folder.join("judged.json"), &serde_json::to_string_pretty(&judgement)?)?;
    if !failed.is_empty() {
        bail!("the Monte Carlo gate failed:\n{}", failed.join("\n"));
    }
    let listed = judgement.judged.iter().filter(|one| one.listed).count();
    println!(
        "Monte Carlo gate: {} written sigmas at {} points within 10% or 0.5 ps of the paired estimate{}; {} transistors' sigma within {DRAW_ERRORS} standard errors of their pooled draws",
        judgement.judged.len() - listed,
        judgement.points.iter().map(|point| (&point.cell, &point.arc, point.place)).collect::<std::collections::BTreeSet<_>>().len(),
        if listed == 0 { String::new() } else { format!(", {listed} listed tables judged in the check-only library") },
        judgement.draws.len()
    );
    Ok(())
}

/// The left-out rows against this run: the failures of rows that this run should judge and did
/// not, or that name a wrong cell, arc or table, and the keys of rows of cells outside the run.
pub fn listed_rows(rows: &[Row], judged: &[Judged], configured: &[String], in_kit: &dyn Fn(&str) -> Result<bool>) -> Result<(Vec<String>, Vec<String>)> {
    let (mut wrong, mut not_judged) = (Vec::new(), Vec::new());
    for row in rows {
        let key = row.key()?;
        let (related, pin, timing_type) = row.arc_parts()?;
        let parts = Listed { cell: row.cell.clone(), related: related.into(), pin: pin.into(), timing_type: timing_type.into(), table: row.table.clone() };
        match standing(&parts, configured, in_kit) {
            Ok(Standing::Judged) => {
                let seen = judged.iter().any(|one| one.listed && one.cell == row.cell && one.arc == format!("{related}->{pin} {timing_type}") && one.kind.liberty() == row.table);
                if !seen {
                    wrong.push(format!("{key}: signoff/left_out.toml lists it, but no gate point of this run judges it"));
                }
            }
            Ok(Standing::NotJudged) => not_judged.push(key),
            Err(error) => wrong.push(format!("{key}: signoff/left_out.toml lists it, but {error:#}")),
        }
    }
    Ok((wrong, not_judged))
}

fn print(judgement: &Judgement, ps: f64) {
    println!("{:<10} {:<20} {:<14} {:>9} {:>9} {:<16} {:<5} {:>9} {:>9} {:>19} {:>9} {:>8} {:>8}  verdict", "cell", "arc", "place", "slew", "load", "table", "side", "written", "paired", "95% interval", "plain", "error", "bound");
    for one in &judgement.judged {
        println!(
            "{:<10} {:<20} {:<14} {:>9.5} {:>9.5} {:<16} {:<5} {:>9.3} {:>9.3} {:>9.3} to {:<6.3} {:>9.3} {:>8.3} {:>8.3}  {}",
            one.cell.trim_start_matches("sky130_fd_sc_hd__"),
            one.arc,
            one.place.words(),
            one.slew,
            one.load,
            one.kind.liberty(),
            one.sigma_type.liberty(),
            one.written / ps,
            one.estimate / ps,
            one.low / ps,
            one.high / ps,
            one.plain / ps,
            one.error / ps,
            one.bound / ps,
            match (one.pass, one.listed) {
                (true, false) => "pass",
                (false, false) => "MISS",
                (false, true) => "listed miss",
                (true, true) => "listed, passes",
            }
        );
    }
    println!("{:<10} {:<10} {:<28} {:>6} {:>6} {:>10} {:>10} {:>8}  verdict", "cell", "transistor", "model", "W", "L", "sigma mV", "pooled mV", "se mV");
    for draw in &judgement.draws {
        println!(
            "{:<10} {:<10} {:<28} {:>6} {:>6} {:>10.3} {:>10.3} {:>8.3}  {}",
            draw.cell.trim_start_matches("sky130_fd_sc_hd__"),
            draw.transistor,
            draw.model.trim_start_matches("sky130_fd_pr__"),
            draw.w_um,
            draw.l_um,
            draw.sigma * 1e3,
            draw.pooled * 1e3,
            draw.error * 1e3,
            if draw.pass { "pass" } else { "MISS" }
        );
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::model::{CellModel, SigmaTable};
    use crate::device::stats::SplitMix64;
    use crate::liberty::{Table2, TimingType};
    use crate::mc::gate::{KindGate, StateNominal, StateSamples};
    use crate::sigma::rss::{self, Step};
    use crate::sigma::KindSigma;

    const PS: f64 = 1e-3;
    const SIGMA_V: f64 = 0.05;
    const CELL: &str = "sky130_fd_sc_hd__buf_1";

    fn normal(generator: &mut SplitMix64) -> f64 {
        let radius = (-2.0 * (1.0 - generator.uniform()).ln()).sqrt();
        radius * (std::f64::consts::TAU * generator.uniform()).cos()
    }

    /// A kind, its nominal and each transistor's slopes up and down.
    type Slopes = (TableKind, f64, [(f64, f64); 2]);

    /// Each kind's slopes up and down (ns per V) of X0 and X1 and its nominal (ns). cell_rise is
    /// late-heavy and cell_fall early-heavy; rise_transition (10 ps) and fall_transition (22 ps)
    /// differ most.
    fn slopes() -> Vec<Slopes> {
        vec![
            (TableKind::CellRise, 0.14, [(0.20, 0.08), (0.02, 0.02)]),
            (TableKind::CellFall, 0.17, [(0.03, 0.12), (0.03, 0.03)]),
            (TableKind::RiseTransition, 0.047, [(0.2, 0.2), (0.0, 0.0)]),
            (TableKind::FallTransition, 0.041, [(0.0, 0.0), (0.44, 0.44)]),
        ]
    }

    fn device(name: &str) -> Device {
        Device { name: name.into(), model: "sky130_fd_pr__nfet_01v8".into(), w_um: 0.42, l_um: 0.15, nominal: 0.0, sigma: SIGMA_V, source: "kit law".into() }
    }

    fn gate_config() -> GateConfig {
        GateConfig { samples: 200, pool_draws: 10_000, pool_instances: 100, pool_seed_base: 1, surrogate_draws: 200_000, bootstrap_seed: 5, resamples: 1000, point: Vec::new() }
    }

    /// 200 samples of a cell whose values follow its piecewise slopes plus 0.05 ps of noise, at
    /// slew 0.0575, load 0.045 (inside buf_1's grid), with pools of 10^4 normal draws.
    fn synthetic() -> (CellGate, Vec<Weights>, Vec<Vec<f64>>) {
        let mut generator = SplitMix64::new(11);
        let pools: Vec<Vec<f64>> = (0..2).map(|_| (0..10_000).map(|_| SIGMA_V * normal(&mut generator)).collect()).collect();
        let draws: Vec<Vec<f64>> = (0..200).map(|_| (0..2).map(|_| SIGMA_V * normal(&mut generator)).collect()).collect();
        let value = |nominal: f64, slopes: &[(f64, f64); 2], draw: &[f64]| nominal + slopes.iter().zip(draw).map(|((up, down), x)| up * x.max(0.0) + down * x.min(0.0)).sum::<f64>();
        let mut values = Vec::new();
        let mut kinds = Vec::new();
        let mut nominal = Vec::new();
        for (kind, centre, own) in slopes() {
            values.push((kind, draws.iter().map(|draw| value(centre, &own, draw) + 0.05 * PS * normal(&mut generator)).collect()));
            let steps: Vec<Step> = own.iter().enumerate().map(|(at, (up, down))| Step { device: format!("X{at}"), plus: centre + up * SIGMA_V, minus: centre - down * SIGMA_V }).collect();
            let spread = rss::spread(centre, &steps, 1.0, 0.0).unwrap();
            kinds.push(KindGate { kind, side_state: String::new(), steps_at: (0.0575, 0.045), sensitivity: KindSigma { kind, side_state: String::new(), nominal: centre, steps, spread } });
            nominal.push((kind, centre));
        }
        let point = PointGate {
            related: "A".into(),
            pin: "X".into(),
            timing_type: TimingType::Combinational,
            place: Place::Inside,
            slew: 0.0575,
            load: 0.045,
            nominal: vec![StateNominal { side_state: String::new(), values: nominal }],
            samples: vec![StateSamples { side_state: String::new(), seeds: (1..=200).collect(), draws, values }],
            kinds,
        };
        let cell = CellGate { cell: CELL.into(), corner: "tt".into(), full: false, k: 1.0, devices: vec![device("X0"), device("X1")], draw_names: vec!["X0 delvto".into(), "X1 delvto".into()], points: vec![point] };
        let weights = vec![(vec![0], vec![1.0]), (vec![1], vec![1.0])];
        (cell, weights, pools)
    }

    /// The true early and late of each kind: the surrogate over 10^6 fresh normal draws.
    fn truth(cell: &CellGate) -> BTreeMap<TableKind, (f64, f64)> {
        let mut generator = SplitMix64::new(99);
        let pools: Vec<Vec<f64>> = (0..2).map(|_| (0..100_000).map(|_| SIGMA_V * normal(&mut generator)).collect()).collect();
        let slices: Vec<&[f64]> = pools.iter().map(Vec::as_slice).collect();
        let point = &cell.points[0];
        let surrogates: Vec<Surrogate> = point.kinds.iter().map(|kind| surrogate(point, kind.kind, &cell.devices, 1.0).unwrap()).collect();
        let laws = paired::law_moments(&surrogates, &slices, 1_000_000, 3).unwrap();
        point.kinds.iter().zip(laws).map(|(kind, law)| (kind.kind, (law.early, law.late))).collect()
    }

    /// buf_1's library with every LVF table filled by `value(kind, sigma_type, i, j)`.
    fn library(value: &dyn Fn(TableKind, SigmaType, usize, usize) -> f64) -> String {
        let mut model: CellModel = serde_json::from_str(include_str!("../../tests/cases/write/buf_1.json")).unwrap();
        let group = &mut model.pins.iter_mut().find(|pin| pin.name == "X").unwrap().timing[0];
        let mut tables = Vec::new();
        for (kind, nominal) in &group.tables {
            for sigma_type in [SigmaType::Early, SigmaType::Late] {
                let values = (0..nominal.index_1.len()).map(|i| (0..nominal.index_2.len()).map(|j| value(*kind, sigma_type, i, j)).collect()).collect();
                tables.push(SigmaTable { kind: *kind, sigma_type, table: Table2 { index_1: nominal.index_1.clone(), index_2: nominal.index_2.clone(), values } });
            }
        }
        group.sigma_tables = tables;
        crate::write::liberty::write_library(&crate::write::liberty::tests::header(), &[model]).unwrap()
    }

    fn judged_with(text: String, rows: &[Row]) -> Vec<Judged> {
        let (cell, weights, pools) = synthetic();
        let mut read = |_: &Path| header::parse_written_sigma_tables(&text, "test library");
        let (judged, _) = judge_cell(&cell, &gate_config(), rows, (Path::new("main.lib"), Path::new("check.lib")), &mut read, &weights, &pools, PS, Path::new("/")).unwrap();
        judged
    }

    fn truthful(scale: &dyn Fn(TableKind, SigmaType) -> f64) -> String {
        let (cell, _, _) = synthetic();
        let known = truth(&cell);
        library(&|kind, sigma_type, _, _| {
            let (early, late) = known[&kind];
            scale(kind, sigma_type) * if sigma_type == SigmaType::Early { early } else { late }
        })
    }

    fn missed(judged: &[Judged]) -> Vec<(TableKind, SigmaType)> {
        judged.iter().filter(|one| !one.pass).map(|one| (one.kind, one.sigma_type)).collect()
    }

    #[test]
    fn the_true_sigma_passes_and_the_estimate_is_close() {
        let judged = judged_with(truthful(&|_, _| 1.0), &[]);
        assert_eq!(judged.len(), 8);
        assert!(missed(&judged).is_empty(), "{judged:#?}");
        for one in &judged {
            assert!((one.error).abs() < 0.02 * one.estimate + 0.02 * PS, "{one:#?}");
            assert!(one.low < one.estimate && one.estimate < one.high);
        }
        // cell_rise is late-heavy and cell_fall early-heavy
        let of = |kind, sigma_type| judged.iter().find(|one| one.kind == kind && one.sigma_type == sigma_type).unwrap().estimate;
        assert!(of(TableKind::CellRise, SigmaType::Late) > 1.15 * of(TableKind::CellRise, SigmaType::Early));
        assert!(of(TableKind::CellFall, SigmaType::Early) > 1.15 * of(TableKind::CellFall, SigmaType::Late));
    }

    #[test]
    fn early_and_late_swapped_fail_in_both_orders() {
        let (cell, _, _) = synthetic();
        let known = truth(&cell);
        let swapped = library(&|kind, sigma_type, _, _| {
            let (early, late) = known[&kind];
            if sigma_type == SigmaType::Early { late } else { early }
        });
        let misses = missed(&judged_with(swapped, &[]));
        for kind in [TableKind::CellRise, TableKind::CellFall] {
            assert!(misses.contains(&(kind, SigmaType::Early)) && misses.contains(&(kind, SigmaType::Late)), "{kind}: {misses:?}");
        }
    }

    #[test]
    fn transition_tables_swapped_or_one_doubled_fail() {
        let (cell, _, _) = synthetic();
        let known = truth(&cell);
        let other = |kind| match kind {
            TableKind::RiseTransition => TableKind::FallTransition,
            TableKind::FallTransition => TableKind::RiseTransition,
            kind => kind,
        };
        let swapped = library(&|kind, sigma_type, _, _| {
            let (early, late) = known[&other(kind)];
            if sigma_type == SigmaType::Early { early } else { late }
        });
        let misses = missed(&judged_with(swapped, &[]));
        assert_eq!(misses.len(), 4, "{misses:?}");
        assert!(misses.iter().all(|(kind, _)| !kind.is_delay()));
        for doubled in [TableKind::RiseTransition, TableKind::FallTransition] {
            let misses = missed(&judged_with(truthful(&|kind, _| if kind == doubled { 2.0 } else { 1.0 }), &[]));
            assert_eq!(misses, [(doubled, SigmaType::Early), (doubled, SigmaType::Late)]);
        }
    }

    #[test]
    fn sigma_in_ns_as_ps_and_a_model_15_percent_low_fail() {
        assert_eq!(missed(&judged_with(truthful(&|_, _| 1000.0), &[])).len(), 8);
        // 15% low misses wherever 10% decides: every table but the 3.4 ps cell_fall
        let misses = missed(&judged_with(truthful(&|_, _| 0.85), &[]));
        assert!(misses.contains(&(TableKind::CellRise, SigmaType::Late)) && misses.contains(&(TableKind::FallTransition, SigmaType::Early)), "{misses:?}");
    }

    #[test]
    fn a_listed_table_is_read_from_the_check_library_and_must_still_miss() {
        let row = left_out::parse("[[left_out]]\ncell = \"sky130_fd_sc_hd__buf_1\"\narc = \"A->X combinational\"\ntable = \"cell_rise\"\ngate = \"sigma\"\nerror = \"late 15% low\"\nrun = \"test\"\n").unwrap();
        let judged = judged_with(truthful(&|_, _| 1.0), &row);
        let listed: Vec<&Judged> = judged.iter().filter(|one| one.listed).collect();
        assert_eq!(listed.len(), 2);
        assert!(listed.iter().all(|one| one.library == "check.lib" && one.kind == TableKind::CellRise));
        let found = failures(&judged, PS);
        assert_eq!(found.len(), 2, "{found:?}");
        assert!(found[0].contains("take it off the list"));
        // a listed miss passes, an unlisted one fails
        let low = truthful(&|kind, _| if kind == TableKind::CellRise { 0.8 } else { 1.0 });
        assert!(failures(&judged_with(low.clone(), &row), PS).is_empty());
        assert_eq!(failures(&judged_with(low, &[]), PS).len(), 2);
    }

    fn left_out_row(cell: &str, arc: &str, table: &str) -> Row {
        Row { cell: cell.into(), arc: arc.into(), table: table.into(), gate: "sigma".into(), error: "late 15% low".into(), run: "test".into() }
    }

    #[test]
    fn left_out_rows_of_cells_out_of_the_run_are_not_judged() {
        let kit = |cell: &str| Ok(["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfrtp_2"].contains(&cell));
        let configured = vec!["sky130_fd_sc_hd__buf_1".to_string()];
        let own = left_out_row("sky130_fd_sc_hd__buf_1", "A->X combinational", "cell_rise");
        let other = left_out_row("sky130_fd_sc_hd__dfrtp_2", "RESET_B->Q clear", "fall_transition");
        let judged = judged_with(truthful(&|_, _| 1.0), std::slice::from_ref(&own));
        for rows in [vec![own.clone(), other.clone()], vec![other.clone(), own.clone()]] {
            let (wrong, not_judged) = listed_rows(&rows, &judged, &configured, &kit).unwrap();
            assert!(wrong.is_empty(), "{wrong:?}");
            assert_eq!(not_judged, [other.key().unwrap()]);
        }

        // a run cell's row that no point judged, and rows of a cell or table that cannot be
        let wrong_of = |row: Row| listed_rows(&[row], &judged, &configured, &kit).unwrap().0;
        let unjudged = wrong_of(left_out_row("sky130_fd_sc_hd__buf_1", "A->X combinational", "cell_fall"));
        assert!(unjudged.len() == 1 && unjudged[0].contains("no gate point of this run judges it"), "{unjudged:?}");
        let nokit = wrong_of(left_out_row("sky130_fd_sc_hd__nokit_1", "RESET_B->Q clear", "fall_transition"));
        assert!(nokit.len() == 1 && nokit[0].contains("neither configured in this run nor a cell of the kit"), "{nokit:?}");
        let table = wrong_of(left_out_row("sky130_fd_sc_hd__dfrtp_2", "RESET_B->Q clear", "rise_transition"));
        assert!(table.len() == 1 && table[0].contains("has no table rise_transition"), "{table:?}");
        let arc = wrong_of(left_out_row("sky130_fd_sc_hd__dfrtp_2", "D->Q rising_edge", "cell_rise"));
        assert!(arc.len() == 1 && arc[0].contains("has no arc D->Q rising_edge"), "{arc:?}");
    }

    #[test]
    fn the_bound_just_either_side() {
        // 3 ps: 0.5 ps decides; 20 ps: 10% (2 ps) decides
        for (estimate, limit) in [(3.0 * PS, 0.5 * PS), (20.0 * PS, 2.0 * PS)] {
            assert!((bound(estimate, PS) - limit).abs() < 1e-15);
            for sign in [1.0, -1.0] {
                assert!(judge(estimate + sign * 0.99 * limit, estimate, PS).2, "{estimate} {sign}");
                assert!(!judge(estimate + sign * 1.01 * limit, estimate, PS).2, "{estimate} {sign}");
            }
        }
        // at exactly 5 ps both rules give 0.5 ps
        assert!((bound(5.0 * PS, PS) - 0.5 * PS).abs() < 1e-15);
    }

    #[test]
    fn the_written_table_off_the_grid_and_in_its_last_interval() {
        // buf_1's grid: index_1 0.01, 0.2, 1.5 and index_2 0.0005, 0.01, 0.08, 0.35, every value distinct
        let grid = [[1.0, 2.0, 3.0, 7.0], [4.0, 5.0, 11.0, 13.0], [6.0, 8.0, 17.0, 29.0]];
        let tables = header::parse_written_sigma_tables(&library(&|_, sigma_type, i, j| grid[i][j] * if sigma_type == SigmaType::Late { 2.0 } else { 1.0 }), "test").unwrap();
        let (mut cell, _, _) = synthetic();
        let point = &mut cell.points[0];
        // inside: tx = 0.25 in [0.01, 0.2], ty = 0.5 in [0.01, 0.08], corners 2, 3, 5, 11:
        // 0.375 2 + 0.375 3 + 0.125 5 + 0.125 11 = 3.875
        let (early, late) = written_at(&tables, CELL, point, TableKind::CellRise).unwrap();
        assert!((early - 3.875).abs() < 1e-12 && (late - 7.75).abs() < 1e-12, "{early} {late}");
        // last interval: slew 1.175 (tx = 0.75 in [0.2, 1.5]), load 0.134 (ty = 0.2 in [0.08, 0.35]),
        // corners 11, 13, 17, 29: 0.2 11 + 0.05 13 + 0.6 17 + 0.15 29 = 17.4
        point.place = Place::LastInterval;
        (point.slew, point.load) = (1.175, 0.134);
        let (early, _) = written_at(&tables, CELL, point, TableKind::CellFall).unwrap();
        assert!((early - 17.4).abs() < 1e-12, "{early}");
        // a point whose place is wrong fails
        point.place = Place::Inside;
        assert!(written_at(&tables, CELL, point, TableKind::CellFall).is_ok());
        point.place = Place::SmallestLoad;
        assert!(written_at(&tables, CELL, point, TableKind::CellFall).unwrap_err().to_string().contains("smallest load"));
    }

    #[test]
    fn places_on_and_off_the_grid() {
        let (index_1, index_2) = ([0.01, 0.2, 1.5], [0.0005, 0.01, 0.08, 0.35]);
        check_place(Place::Inside, &index_1, &index_2, 0.1, 0.03).unwrap();
        assert!(check_place(Place::Inside, &index_1, &index_2, 0.2, 0.03).is_err());
        assert!(check_place(Place::Inside, &index_1, &index_2, 0.1, 0.35).is_err());
        assert!(check_place(Place::Inside, &index_1, &index_2, 1.6, 0.03).is_err());
        check_place(Place::LastInterval, &index_1, &index_2, 1.0, 0.2).unwrap();
        assert!(check_place(Place::LastInterval, &index_1, &index_2, 0.1, 0.2).is_err());
        assert!(check_place(Place::LastInterval, &index_1, &index_2, 1.0, 0.05).is_err());
        check_place(Place::SmallestLoad, &index_1, &index_2, 0.1, 0.0005).unwrap();
        // the smallest load by its written digits
        check_place(Place::SmallestLoad, &index_1, &index_2, 0.1, 0.000500000000001).unwrap();
        assert!(check_place(Place::SmallestLoad, &index_1, &index_2, 0.1, 0.0006).is_err());
        assert!(check_place(Place::SmallestLoad, &index_1, &index_2, 0.01, 0.0005).is_err());
    }

    #[test]
    fn the_draw_check_just_either_side_and_a_sigma_19_percent_low() {
        let mut generator = SplitMix64::new(7);
        let pool: Vec<f64> = (0..10_000).map(|_| 0.055 * normal(&mut generator)).collect();
        let (pooled, error, pass) = draw_check(&pool, 0.055, 0.0).unwrap();
        assert!(pass && (error - pooled / (2.0 * 9999.0f64).sqrt()).abs() < 1e-15);
        for (sigma, expected) in [(pooled + 0.99 * 3.0 * error, true), (pooled + 1.01 * 3.0 * error, false), (pooled - 0.99 * 3.0 * error, true), (pooled - 1.01 * 3.0 * error, false)] {
            assert_eq!(draw_check(&pool, sigma, 0.0).unwrap().2, expected, "{sigma}");
        }
        assert!(!draw_check(&pool, 0.81 * 0.055, 0.0).unwrap().2);
        // sigma_i's own standard error widens the bound: 5% of a special_nfet_01v8 sigma
        let (_, wide, pass) = draw_check(&pool, 1.1 * pooled, 0.05 * pooled).unwrap();
        assert!(pass && wide > 0.05 * pooled);
        assert!(draw_check(&pool[..1], 0.055, 0.0).is_err());
        assert!(draw_check(&pool, 0.0, 0.0).is_err());
        assert!(draw_check(&[0.01, f64::NAN, 0.02], 0.055, 0.0).is_err());
    }
}
