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
use std::ops::Range;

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

/// The sample counts `utsig mc` takes. A sigma and its chi-square interval need one degree of
/// freedom, so 2 samples at least. At 100000 the 95% interval of sigma is already within 0.44% of
/// it, finer than the 1% that the Monte Carlo transient setting may move a sigma, and the samples
/// kept and written come to about 45 MB.
pub const SAMPLES_RANGE: (u64, u64) = (2, 100_000);

/// Refuse a sample count outside [`SAMPLES_RANGE`], before anything is built or written.
pub fn check_count(count: u64) -> Result<()> {
    let (least, greatest) = SAMPLES_RANGE;
    if !(least..=greatest).contains(&count) {
        bail!("--samples {count} is outside {least} to {greatest}: a sigma and its interval need at least {least} samples, and {greatest} is the most `utsig mc` runs");
    }
    Ok(())
}

/// The seeds of `count` samples, seed_base + i, each one that ngspice's `setseed` takes.
pub fn seeds(seed_base: u64, count: u64) -> Result<Range<u64>> {
    if count > 0 {
        stats::sample_seed(seed_base, 0)?;
        stats::sample_seed(seed_base, count - 1)?;
    }
    Ok(seed_base..seed_base + count)
}

/// Seeds for the screen: "seeds A..B" (both included), "seed A" or "no seeds".
pub fn seeds_text(seeds: &Range<u64>) -> String {
    match (seeds.clone().next(), seeds.clone().next_back()) {
        (Some(first), Some(last)) if first < last => format!("seeds {first}..{last}"),
        (Some(first), _) => format!("seed {first}"),
        _ => "no seeds".to_string(),
    }
}

/// The arc's one stimulus sequence at (slew, load).
pub fn sequence(kind: &CellKind, arc: &ArcSpec, slew: f64, load: f64, conditions: &Conditions) -> Result<Sequence> {
    let mut sequences = stimulus::arc_sequences(kind, arc, slew, load, conditions)?;
    if sequences.len() != 1 {
        bail!("{}: Monte Carlo of an arc with {} side states is not built yet", kind.name, sequences.len());
    }
    Ok(sequences.remove(0))
}

/// The jobs of a Monte Carlo point on `sequence`, built one at a time as they are drawn: the
/// nominal job first, then one job a sample, all on the sampled deck, each reading `draws`.
#[allow(clippy::too_many_arguments)]
pub fn job_stream<'a>(
    kind: &'a CellKind,
    arc: &'a ArcSpec,
    sequence: &'a Sequence,
    draws: &'a Draws,
    sampled_deck: &'a [String],
    conditions: &'a Conditions,
    seed_base: u64,
    count: u64,
    slew: f64,
    load: f64,
) -> Result<impl ExactSizeIterator<Item = Job> + Send + 'a> {
    let seeds = seeds(seed_base, count)?;
    let label = move |what: &str| format!("{} {}->{} at slew {slew}, load {load}, {what}", kind.name, arc.related, arc.pin);
    let samples = usize::try_from(count)?;
    let jobs = (0..samples + 1).map(move |at| {
        let index = at as u64;
        let mut job = match index.checked_sub(1) {
            None => {
                let mut nominal = stimulus::job(0, label("nominal"), sampled_deck, kind, sequence, load, conditions);
                nominal.mismatch_off = true;
                nominal
            }
            Some(sample) => {
                let seed = seeds.start + sample;
                let mut job = stimulus::job(index, label(&format!("sample {sample} (seed {seed})")), sampled_deck, kind, sequence, load, conditions);
                job.seed = Some(seed);
                job
            }
        };
        job.reads = draws.reads.clone();
        job
    });
    Ok(jobs)
}

/// The jobs of a Monte Carlo point, with the arc's sequence, built all at once.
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
    let sequence = sequence(kind, arc, slew, load, conditions)?;
    let jobs = job_stream(kind, arc, &sequence, draws, sampled_deck, conditions, seed_base, count, slew, load)?.collect();
    Ok((sequence, jobs))
}

/// Run the nominal point and `count` samples of `arc` at (slew, load). The jobs are streamed to
/// the pool, so only the answers are held.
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
    let sequence = &sequence(kind, arc, slew, load, conditions)?;
    let jobs = job_stream(kind, arc, sequence, draws, sampled_deck, conditions, seed_base, count, slew, load)?;
    let answers = pool.stream(&format!("mc {}", kind.name.trim_start_matches("sky130_fd_sc_hd__")), jobs);
    let mut answers = answers.into_iter();
    let nominal = answers.next().context("the pool gave no answer for the nominal job")?.map_err(|error| anyhow!(error))?;
    let nominal_delays: Vec<f64> = stimulus::measured(sequence, &nominal.crossings_s, conditions)?.iter().map(|found| found.delay).collect();
    let mut found = Vec::new();
    let mut errors = Vec::new();
    for (index, answer) in answers.enumerate() {
        match answer.map_err(|error| anyhow!(error)).and_then(|outcome| Ok((stimulus::measured(sequence, &outcome.crossings_s, conditions)?, outcome.reads))) {
            Ok((measured, values)) => found.push(Sample {
                seed: stats::sample_seed(seed_base, index as u64)?,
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

/// A --slew or --load must be a finite value inside the arc's own index, where the kit's table
/// has values to compare with.
pub fn check_within(flag: &str, value: f64, index: &[f64], unit: &str) -> Result<()> {
    let (Some(&first), Some(&last)) = (index.first(), index.last()) else { bail!("{flag}: the arc's index is empty") };
    if !value.is_finite() {
        bail!("{flag} {value} is not a finite number");
    }
    if value < first || value > last {
        bail!("{flag} {value} {unit} is outside the arc's index, {first} to {last} {unit}");
    }
    Ok(())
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
    check_within("--slew", slew, &grid.index_1, "ns")?;
    check_within("--load", load, &grid.index_2, "pF")?;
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
    check_count(count)?;
    let seeds = seeds(context.config.seed_base, count)?;
    let Point { kind, draws, sampled_deck, conditions, slew, load, .. } = point(context, cell, slew, load)?;
    let found = samples(&context.pool, &kind, &kind.arcs[0], &draws, &sampled_deck, &conditions, context.config.seed_base, count, slew, load)?;

    // Figures before the file, so a failure leaves none
    let ps = 1e3 * context.header.units.time_s / 1e-9;
    let mut rows = Vec::new();
    for (at, edge) in found.edges.iter().enumerate() {
        let delays: Vec<f64> = found.samples.iter().map(|sample| sample.delays[at]).collect();
        let (mean, sigma) = stats::mean_sigma(&delays)?;
        let (low, high) = stats::sigma_interval_95(sigma, delays.len())?;
        rows.push(format!("{:<6} {:>12.5} {:>12.5} {:>12.3} {:>11.3} to {:<10.3}", edge.liberty(), found.nominal_delays[at], mean, sigma * ps, low * ps, high * ps));
    }

    let path = context.config.build.join("mc").join(&context.config.corner).join(format!("{cell}.json"));
    write_atomically(&path, &serde_json::to_string_pretty(&found)?)?;
    println!("{} {} at slew {slew} ns, load {load} pF (off the grid), {count} samples, {}", cell, found.arc, seeds_text(&seeds));
    println!("{:<6} {:>12} {:>12} {:>12} {:>24}", "edge", "nominal ns", "mean ns", "sigma ps", "sigma 95% interval ps");
    for row in rows {
        println!("{row}");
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

    #[test]
    fn slew_and_load_inside_the_index_only() {
        let index = [0.01, 0.5, 1.5];
        for value in [0.01, 0.7, 1.5] {
            check_within("--slew", value, &index, "ns").unwrap();
        }
        for (value, words) in [(0.0099, "outside the arc's index, 0.01 to 1.5 ns"), (1.5001, "outside"), (-0.1, "outside"), (f64::NAN, "not a finite"), (f64::INFINITY, "not a finite"), (f64::NEG_INFINITY, "not a finite")] {
            let error = check_within("--slew", value, &index, "ns").unwrap_err().to_string();
            assert!(error.starts_with("--slew") && error.contains(words), "{value}: {error}");
        }
        assert!(check_within("--load", 0.01, &[], "pF").unwrap_err().to_string().contains("empty"));
    }

    #[test]
    fn sample_counts_at_and_past_each_end() {
        let (least, greatest) = SAMPLES_RANGE;
        assert_eq!((least, greatest), (2, 100_000));
        for count in [least, 200, greatest] {
            check_count(count).unwrap();
        }
        for count in [0, 1, greatest + 1, u64::MAX] {
            let error = check_count(count).unwrap_err().to_string();
            assert!(error.contains(&format!("--samples {count} is outside 2 to 100000")), "{error}");
        }
    }

    #[test]
    fn seeds_read_forwards_for_every_count() {
        assert_eq!(seeds_text(&seeds(20261219, 200).unwrap()), "seeds 20261219..20261418");
        assert_eq!(seeds_text(&seeds(20261219, 2).unwrap()), "seeds 20261219..20261220");
        assert_eq!(seeds_text(&seeds(20261219, 1).unwrap()), "seed 20261219");
        assert_eq!(seeds_text(&seeds(20261219, 0).unwrap()), "no seeds");
        // The last seed must be one setseed takes, and so must the first.
        assert_eq!(seeds(stats::SETSEED_MAX - 1, 2).unwrap(), stats::SETSEED_MAX - 1..stats::SETSEED_MAX + 1);
        assert!(seeds(stats::SETSEED_MAX - 1, 3).is_err());
        assert!(seeds(0, 2).is_err());
    }
}
