//! Monte Carlo samples of an arc at one point.
//!
//! A sample is one job on the tt_mm deck with its own seed, seed_base + i: the worker runs
//! `setseed`, then `mc_source`, which parses the circuit again with fresh draws, then reads each
//! transistor's draws, then sets the point's sources and load by `alter` and runs the transient.
//! The drawn parameters are those of the kit's law for each transistor: [delvto] of nfet_01v8,
//! pfet_01v8 and pfet_01v8_hvt, and toxe, vth0 and voff of special_nfet_01v8's own copy of its
//! model card. Each draw is the read value minus the same parameter's nominal, read before any
//! alter (pfet_01v8_hvt's nominal delvto is not zero). The nominal job runs on the same tt_mm deck
//! with the kit's mismatch switch turned off, which is the tt circuit without a second model load.

use super::stats;
use crate::cell::characterise::{self, Road, Setting};
use crate::cell::kinds::{describe, ArcSpec, CellKind};
use crate::cell::netlist::{self, Netlist};
use crate::device::sweep::draw_read;
use crate::files::write_atomically;
use crate::kit::mismatch::MismatchKit;
use crate::cell::stimulus::{self, Conditions, Sequence};
use crate::liberty::Edge;
use crate::run::Context;
use crate::spice::job::Job;
use crate::spice::pool::Pool;
use anyhow::{anyhow, bail, Context as _, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Sample {
    pub seed: u64,
    /// Delay of each measured output edge, in the library's time unit, in the arc's edge order.
    pub delays: Vec<f64>,
    /// Each draw (V, or m for toxe), in the order of `Samples::draw_names`.
    pub draws: Vec<f64>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Samples {
    pub cell: String,
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    pub edges: Vec<Edge>,
    pub nominal_delays: Vec<f64>,
    /// Transistor and parameter of each draw, in netlist order ("X0 delvto", "X1 vth0", ...)
    pub draw_names: Vec<String>,
    /// The nominal value of each drawn parameter (V, or m for toxe)
    pub nominal_reads: Vec<f64>,
    pub samples: Vec<Sample>,
}

/// Every draw of the cell's transistors, named "X0 delvto", and the name ngspice gives it, in the
/// parameters and order of the kit's law for each transistor's model and size.
pub fn draw_reads(netlist: &Netlist, mismatch: &MismatchKit) -> Result<Draws> {
    let mut names = Vec::new();
    let mut reads = Vec::new();
    for transistor in &netlist.transistors {
        let (w, l) = (transistor.w_um, transistor.l_um);
        let found = mismatch.bin(&transistor.model, w, l).and_then(|bin| Ok((bin, mismatch.laws(&transistor.model, w, l, 1.0)?)));
        let (bin, laws) = found.with_context(|| format!("{}: the draws of transistor {} ({})", netlist.cell, transistor.name, transistor.model))?;
        let instance = format!("xdut.{}", transistor.name.to_ascii_lowercase());
        for law in laws {
            names.push(format!("{} {}", transistor.name, law.parameter));
            reads.push(draw_read(&instance, &transistor.model, &bin.model, &law.parameter));
        }
    }
    Ok(Draws { names, reads })
}

/// The draws of a cell: names ("X0 delvto") and what ngspice calls them.
#[derive(Clone, Debug, PartialEq)]
pub struct Draws {
    pub names: Vec<String>,
    pub reads: Vec<String>,
}

/// The jobs of a Monte Carlo point, with the arc's sequence: the nominal job first, then one job
/// a sample, all on the sampled deck, each reading `draws`.
#[allow(clippy::too_many_arguments)]
pub fn jobs(
    kind: &CellKind,
    arc: &ArcSpec,
    draws: &Draws,
    sampled_deck: &[String],
    conditions: &Conditions,
    seed_base: u64,
    count: u64,
    slew: f64,
    load: f64,
) -> Result<(Sequence, Vec<Job>)> {
    let mut sequences = stimulus::arc_sequences(kind, arc, slew, load, conditions)?;
    if sequences.len() != 1 {
        bail!("{}: Monte Carlo of an arc with {} side states is not built yet", kind.name, sequences.len());
    }
    let sequence = sequences.remove(0);
    let reads = &draws.reads;
    let label = |what: &str| format!("{} {}->{} at slew {slew}, load {load}, {what}", kind.name, arc.related, arc.pin);
    let mut jobs = Vec::new();
    let mut nominal = stimulus::job(0, label("nominal"), sampled_deck, kind, &sequence, load, conditions);
    nominal.mismatch_off = true;
    nominal.reads = reads.clone();
    jobs.push(nominal);
    for index in 0..count {
        let seed = stats::sample_seed(seed_base, index)?;
        let mut job: Job = stimulus::job(index + 1, label(&format!("sample {index} (seed {seed})")), sampled_deck, kind, &sequence, load, conditions);
        job.seed = Some(seed);
        job.reads = reads.clone();
        jobs.push(job);
    }
    Ok((sequence, jobs))
}

/// Run the nominal point and `count` samples of `arc` at (slew, load).
#[allow(clippy::too_many_arguments)]
pub fn samples(
    pool: &Pool,
    kind: &CellKind,
    arc: &ArcSpec,
    draws: &Draws,
    sampled_deck: &[String],
    conditions: &Conditions,
    seed_base: u64,
    count: u64,
    slew: f64,
    load: f64,
) -> Result<Samples> {
    let (sequence, jobs) = jobs(kind, arc, draws, sampled_deck, conditions, seed_base, count, slew, load)?;
    let sequence = &sequence;
    let answers = pool.run(&format!("mc {}", kind.name.trim_start_matches("sky130_fd_sc_hd__")), &jobs);
    let mut answers = answers.into_iter();
    let nominal = answers.next().unwrap().map_err(|error| anyhow!(error))?;
    let nominal_delays: Vec<f64> = stimulus::measured(sequence, &nominal.crossings_s, conditions)?.iter().map(|found| found.delay).collect();
    let mut found = Vec::new();
    let mut errors = Vec::new();
    for (index, answer) in answers.enumerate() {
        match answer.map_err(|error| anyhow!(error)).and_then(|outcome| Ok((stimulus::measured(sequence, &outcome.crossings_s, conditions)?, outcome.reads))) {
            Ok((measured, values)) => found.push(Sample {
                seed: jobs[index + 1].seed.unwrap(),
                delays: measured.iter().map(|one| one.delay).collect(),
                draws: values.iter().zip(&nominal.reads).map(|(value, nominal)| value - nominal).collect(),
            }),
            Err(error) => errors.push(format!("{error:#}")),
        }
    }
    if !errors.is_empty() {
        bail!("{} of {count} samples failed; none is replaced:\n{}", errors.len(), errors.join("\n"));
    }
    Ok(Samples {
        cell: kind.name.to_string(),
        arc: format!("{}->{} {}", arc.related, arc.pin, arc.timing_type),
        slew,
        load,
        edges: sequence.measured.iter().map(|output| output.edge).collect(),
        nominal_delays,
        draw_names: draws.names.clone(),
        nominal_reads: nominal.reads,
        samples: found,
    })
}

/// An off-grid point inside a grid: the middle of the cell between the third and fourth index
/// values of each axis (or the last cell where an axis is shorter).
pub fn off_grid(index_1: &[f64], index_2: &[f64]) -> Result<(f64, f64)> {
    let middle = |index: &[f64]| -> Result<f64> {
        if index.len() < 2 {
            bail!("an index of {} values has no cell", index.len());
        }
        let at = 2.min(index.len() - 2);
        Ok(0.5 * (index[at] + index[at + 1]))
    };
    Ok((middle(index_1)?, middle(index_2)?))
}

/// The Monte Carlo point of a cell's first arc, with its deck on the corner's _mm section.
pub struct Point {
    pub kind: CellKind,
    pub netlist: Netlist,
    pub draws: Draws,
    pub sampled_deck: Vec<String>,
    pub conditions: Conditions,
    pub slew: f64,
    pub load: f64,
}

/// The point of `utsig mc CELL`: the given slew and load, else an off-grid point of the kit's grid.
pub fn point(context: &Context, cell: &str, slew: Option<f64>, load: Option<f64>) -> Result<Point> {
    let kind = describe(cell)?;
    let arc = kind.arcs.first().context("a cell with no arc")?;
    context.ensure_extracted(&[cell.to_string()])?;
    let extracted = context.extracted(cell);
    let netlist = netlist::read(&extracted, cell)?;
    let liberty = context.kit.liberty(context.stem);
    let grids = crate::kit::header::read_grids(&liberty, cell)?;
    let grid = characterise::arc_grid(&grids, &kind, arc)?;
    let (default_slew, default_load) = off_grid(&grid.index_1, &grid.index_2)?;
    let (slew, load) = (slew.unwrap_or(default_slew), load.unwrap_or(default_load));
    let models = context.kit.combined_lib();
    let lef = context.kit.lef();
    let sampled_section = format!("{}_mm", context.config.corner);
    context.kit.check_mismatch_section(&context.config.corner)?;
    let setting = Setting { section: &sampled_section, ..context.setting(cell, &liberty, &lef, &models) };
    // Reference decks take the extracted netlist verbatim
    let sampled_deck = characterise::arc_deck(&setting, &kind, &netlist, Road::Verbatim)?;
    let conditions = characterise::conditions(&context.header, context.vdd, context.config.transient.monte_carlo);
    let mismatch = MismatchKit::read(&context.kit, &sampled_section)?;
    let draws = draw_reads(&netlist, &mismatch)?;
    Ok(Point { kind, netlist, draws, sampled_deck, conditions, slew, load })
}

/// `utsig mc CELL`: samples of the cell's first arc, printed as mean and sigma with the 95%
/// chi-square interval of sigma, and written to build/mc/CORNER/CELL.json.
pub fn command(context: &Context, cell: &str, count: u64, slew: Option<f64>, load: Option<f64>) -> Result<()> {
    let Point { kind, draws, sampled_deck, conditions, slew, load, .. } = point(context, cell, slew, load)?;
    let found = samples(&context.pool, &kind, &kind.arcs[0], &draws, &sampled_deck, &conditions, context.config.seed_base, count, slew, load)?;
    let path = context.config.build.join("mc").join(&context.config.corner).join(format!("{cell}.json"));
    write_atomically(&path, &serde_json::to_string_pretty(&found)?)?;
    println!("{} {} at slew {slew} ns, load {load} pF (off the grid), {count} samples, seeds {}..{}", cell, found.arc, context.config.seed_base, context.config.seed_base + count - 1);
    println!("{:<6} {:>12} {:>12} {:>12} {:>24}", "edge", "nominal ns", "mean ns", "sigma ps", "sigma 95% interval ps");
    for (at, edge) in found.edges.iter().enumerate() {
        let delays: Vec<f64> = found.samples.iter().map(|sample| sample.delays[at]).collect();
        let (mean, sigma) = stats::mean_sigma(&delays)?;
        let (low, high) = stats::sigma_interval_95(sigma, delays.len())?;
        let ps = 1e3 * context.header.units.time_s / 1e-9;
        println!("{:<6} {:>12.5} {:>12.5} {:>12.3} {:>11.3} to {:<10.3}", edge.liberty(), found.nominal_delays[at], mean, sigma * ps, low * ps, high * ps);
    }
    println!("wrote {}", path.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_off_grid_point() {
        let (x, y) = off_grid(&[0.01, 0.02, 0.05, 0.12, 0.28], &[0.0005, 0.0016, 0.005, 0.016]).unwrap();
        assert!((x - 0.085).abs() < 1e-12 && (y - 0.0105).abs() < 1e-12);
        // A two-point axis uses its only cell; a one-point axis fails.
        assert!((off_grid(&[0.1, 0.3], &[1.0, 2.0]).unwrap().0 - 0.2).abs() < 1e-12);
        assert!(off_grid(&[0.1], &[1.0, 2.0]).is_err());
    }
}
