//! Figures of the sigma_vs_mc benchmark, with their tests (cargo test --test sigma_vs_mc_checks).

use anyhow::{bail, ensure, Context as _, Result};
use utsig::mc::sample::Samples;
use utsig::mc::stats;

/// What the pool counted over one job handed to it alone: its counts after the job less those
/// before.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct JobCount {
    pub runs: u64,
    pub cache_hits: u64,
    pub failures: u64,
    /// 1 where the worker loaded the deck for this job
    pub loads: u64,
    pub cpu_s: f64,
    pub cpu_unknown: u64,
}

impl JobCount {
    /// These counts less those read before the job; a counter that went down fails.
    pub fn since(&self, before: &JobCount) -> Result<JobCount> {
        let less = |name: &str, after: u64, before: u64| after.checked_sub(before).with_context(|| format!("the pool's {name} went down from {before} to {after}"));
        let cpu_s = self.cpu_s - before.cpu_s;
        ensure!(cpu_s.is_finite() && cpu_s >= 0.0, "the pool's CPU seconds went from {} to {}", before.cpu_s, self.cpu_s);
        Ok(JobCount {
            runs: less("runs", self.runs, before.runs)?,
            cache_hits: less("cache hits", self.cache_hits, before.cache_hits)?,
            failures: less("failures", self.failures, before.failures)?,
            loads: less("deck loads", self.loads, before.loads)?,
            cpu_s,
            cpu_unknown: less("jobs without CPU time", self.cpu_unknown, before.cpu_unknown)?,
        })
    }
}

/// What one path cost, as its pools and the kernel counted it.
#[derive(Clone, Debug, PartialEq)]
pub struct Cost {
    pub runs: u64,
    /// Jobs the path handed to its pools; with no cache every one must run
    pub jobs: u64,
    pub cache_hits: u64,
    pub failures: u64,
    /// Jobs whose worker loaded the deck first
    pub loads: u64,
    /// Workers' CPU seconds on the jobs that loaded the deck, each job's own run included
    pub load_cpu_s: f64,
    /// Workers' CPU seconds on the jobs that found the deck loaded
    pub run_cpu_s: f64,
    /// Jobs whose worker could not read its CPU time
    pub cpu_unknown: u64,
    /// CPU seconds of the worker processes from start to exit, from the kernel
    pub process_cpu_s: f64,
    pub wall_s: f64,
}

/// The cost of a path from the count of each of its jobs. A job that did not run exactly once,
/// came from a cache, failed, has no CPU time or loaded the deck more than once fails it.
pub fn tally(counts: &[JobCount], process_cpu_s: f64, wall_s: f64) -> Result<Cost> {
    let mut cost = Cost { runs: 0, jobs: counts.len() as u64, cache_hits: 0, failures: 0, loads: 0, load_cpu_s: 0.0, run_cpu_s: 0.0, cpu_unknown: 0, process_cpu_s, wall_s };
    for (at, count) in counts.iter().enumerate() {
        ensure!(count.cache_hits == 0, "job {at} came from a cache");
        ensure!(count.runs == 1, "job {at} ran {} times", count.runs);
        ensure!(count.failures == 0, "job {at} failed");
        ensure!(count.cpu_unknown == 0, "job {at} has no CPU time");
        ensure!(count.loads <= 1, "job {at} counts {} deck loads", count.loads);
        ensure!(count.cpu_s.is_finite() && count.cpu_s >= 0.0, "job {at} took {} CPU s", count.cpu_s);
        cost.runs += count.runs;
        cost.loads += count.loads;
        if count.loads == 1 {
            cost.load_cpu_s += count.cpu_s;
        } else {
            cost.run_cpu_s += count.cpu_s;
        }
    }
    Ok(cost)
}

impl Cost {
    /// Every job ran once, each with its CPU time, and the figures are possible.
    pub fn check(&self, path: &str) -> Result<()> {
        ensure!(self.jobs > 0, "{path}: no job was run");
        ensure!(self.runs == self.jobs, "{path}: {} ngspice runs for {} jobs", self.runs, self.jobs);
        ensure!(self.cache_hits == 0, "{path}: {} cache hits, where no run may come from a cache", self.cache_hits);
        ensure!(self.failures == 0, "{path}: {} runs failed", self.failures);
        ensure!(self.cpu_unknown == 0, "{path}: {} runs have no CPU time, so the CPU seconds are short", self.cpu_unknown);
        ensure!(self.loads > 0, "{path}: no deck load was counted");
        ensure!(self.loads < self.runs, "{path}: all {} runs loaded the deck, so no run is left to price", self.runs);
        for (name, value) in [("load CPU", self.load_cpu_s), ("run CPU", self.run_cpu_s), ("process CPU", self.process_cpu_s), ("wall", self.wall_s)] {
            ensure!(value.is_finite() && value > 0.0, "{path}: {name} time {value} s is not a positive number");
        }
        // Both come from the same tick counters, and the jobs are a part of each process's life.
        ensure!(
            self.cpu_s() <= self.process_cpu_s + 1e-9,
            "{path}: the jobs took {} CPU s, more than their worker processes' {} s",
            self.cpu_s(),
            self.process_cpu_s
        );
        Ok(())
    }

    /// Workers' CPU seconds on every job, the loads included
    pub fn cpu_s(&self) -> f64 {
        self.load_cpu_s + self.run_cpu_s
    }

    /// CPU of a run on a loaded deck, which leaves out every job that loaded it.
    pub fn cpu_per_run(&self) -> Result<f64> {
        ensure!(self.runs > self.loads, "CPU per run of no run on a loaded deck");
        ratio(self.run_cpu_s, (self.runs - self.loads) as f64)
    }

    /// CPU a run with one loading job taken out and the other loads left in, the way earlier
    /// reports were read with the sensitivity path's read job set aside.
    pub fn cpu_per_run_without(&self, load_cpu_s: f64) -> Result<f64> {
        ensure!(load_cpu_s.is_finite() && load_cpu_s >= 0.0 && load_cpu_s <= self.load_cpu_s, "a load of {load_cpu_s} CPU s among loads of {} s", self.load_cpu_s);
        ensure!(self.runs > 1, "CPU per run of no run beside the load");
        ratio(self.cpu_s() - load_cpu_s, (self.runs - 1) as f64)
    }
}

/// numerator / denominator, both positive and finite.
pub fn ratio(numerator: f64, denominator: f64) -> Result<f64> {
    ensure!(numerator.is_finite() && numerator > 0.0, "a ratio of {numerator} is no figure");
    ensure!(denominator.is_finite() && denominator > 0.0, "a ratio over {denominator} is no figure");
    Ok(numerator / denominator)
}

/// This process's own CPU seconds and those of the children it has waited for, from the text of
/// /proc/self/stat (utime, stime, cutime and cstime, in ticks of 10 ms).
pub fn process_times(text: &str) -> Result<(f64, f64)> {
    // The command name may hold spaces, so fields are counted from its closing parenthesis.
    let rest = text.rsplit_once(')').map(|(_, rest)| rest).with_context(|| format!("no process status in {text:?}"))?;
    let fields: Vec<&str> = rest.split_whitespace().collect();
    ensure!(fields.len() >= 15, "a short process status: {text:?}");
    let ticks: Vec<f64> = fields[11..15].iter().map(|field| field.parse::<f64>()).collect::<Result<_, _>>().with_context(|| format!("process status {text:?}"))?;
    let tick_s = 0.01;
    Ok(((ticks[0] + ticks[1]) * tick_s, (ticks[2] + ticks[3]) * tick_s))
}

/// The cores a process may run on, from the Cpus_allowed_list line of /proc/PID/status.
pub fn allowed_cores(status: &str) -> Result<Vec<usize>> {
    let list = status
        .lines()
        .find_map(|line| line.strip_prefix("Cpus_allowed_list:"))
        .context("the process status has no Cpus_allowed_list")?
        .trim();
    let mut cores = Vec::new();
    for part in list.split(',') {
        let number = |text: &str| text.trim().parse::<usize>().with_context(|| format!("Cpus_allowed_list {list:?} has {text:?}"));
        match part.split_once('-') {
            Some((first, last)) => {
                let (first, last) = (number(first)?, number(last)?);
                ensure!(first <= last, "Cpus_allowed_list {list:?} has the range {part}");
                cores.extend(first..=last);
            }
            None => cores.push(number(part)?),
        }
    }
    Ok(cores)
}

/// The delays of one measured edge over all samples, each one there and finite.
pub fn edge_delays(found: &Samples, at: usize, count: u64) -> Result<Vec<f64>> {
    ensure!(found.samples.len() as u64 == count, "{} of {count} samples came back", found.samples.len());
    ensure!(at < found.edges.len(), "edge {at} of {} measured edges", found.edges.len());
    found
        .samples
        .iter()
        .map(|sample| match sample.delays.get(at) {
            Some(delay) if delay.is_finite() => Ok(*delay),
            Some(delay) => bail!("seed {}: delay {delay}", sample.seed),
            None => bail!("seed {}: {} delays for {} edges", sample.seed, sample.delays.len(), found.edges.len()),
        })
        .collect()
}

/// Monte Carlo sigma of one edge with its 95% interval, in the unit of the delays.
pub struct MonteCarloSigma {
    pub mean: f64,
    pub sigma: f64,
    pub low: f64,
    pub high: f64,
}

pub fn monte_carlo_sigma(delays: &[f64]) -> Result<MonteCarloSigma> {
    let (mean, sigma) = stats::mean_sigma(delays)?;
    let (low, high) = stats::sigma_interval_95(sigma, delays.len())?;
    Ok(MonteCarloSigma { mean, sigma, low, high })
}

/// A figure for the report with `decimals` places; a missing one is an error, never a blank.
pub fn fixed(value: f64, decimals: usize) -> Result<String> {
    ensure!(value.is_finite(), "a figure of {value} cannot be written");
    Ok(format!("{value:.decimals$}"))
}

/// One row of the cost table: runs, deck loads and their CPU, runs on a loaded deck and their
/// CPU, CPU per run, process CPU and wall.
pub fn cost_row(cell: &str, path: &str, cost: &Cost) -> Result<String> {
    cost.check(&format!("{cell} {path}"))?;
    Ok(format!(
        "| {cell} | {path} | {} | {} | {} | {} | {} | {} | {} | {} |",
        cost.runs,
        cost.loads,
        fixed(cost.load_cpu_s, 2)?,
        cost.runs - cost.loads,
        fixed(cost.run_cpu_s, 2)?,
        fixed(cost.cpu_per_run()?, 3)?,
        fixed(cost.process_cpu_s, 2)?,
        fixed(cost.wall_s, 2)?
    ))
}

/// Monte Carlo over sensitivity path: runs, worker CPU with the loads, CPU per run and wall.
pub fn ratios(sensitivity: &Cost, monte_carlo: &Cost) -> Result<[f64; 4]> {
    sensitivity.check("sensitivity path")?;
    monte_carlo.check("Monte Carlo")?;
    Ok([
        ratio(monte_carlo.runs as f64, sensitivity.runs as f64)?,
        ratio(monte_carlo.cpu_s(), sensitivity.cpu_s())?,
        ratio(monte_carlo.cpu_per_run()?, sensitivity.cpu_per_run()?)?,
        ratio(monte_carlo.wall_s, sensitivity.wall_s)?,
    ])
}

#[cfg(test)]
mod tests {
    use super::*;
    use utsig::liberty::Edge;
    use utsig::mc::sample::Sample;

    fn cost() -> Cost {
        Cost { runs: 22, jobs: 22, cache_hits: 0, failures: 0, loads: 2, load_cpu_s: 12.0, run_cpu_s: 10.0, cpu_unknown: 0, process_cpu_s: 22.5, wall_s: 6.0 }
    }

    /// A read job and a second worker's first job load the deck; the other 20 find it loaded.
    fn counts() -> Vec<JobCount> {
        let run = JobCount { runs: 1, cpu_s: 0.5, ..JobCount::default() };
        let mut counts = vec![JobCount { loads: 1, cpu_s: 5.5, ..run }, JobCount { loads: 1, cpu_s: 6.5, ..run }];
        counts.extend(std::iter::repeat_n(run, 20));
        counts
    }

    fn samples(delays: &[&[f64]]) -> Samples {
        Samples {
            cell: "sky130_fd_sc_hd__clkbuf_4".into(),
            arc: "A->X combinational".into(),
            slew: 0.085,
            load: 0.0105,
            edges: vec![Edge::Rise, Edge::Fall],
            nominal_delays: vec![0.2, 0.21],
            draw_names: Vec::new(),
            nominal_reads: Vec::new(),
            samples: delays.iter().enumerate().map(|(at, delays)| Sample { seed: 20261219 + at as u64, delays: delays.to_vec(), draws: Vec::new() }).collect(),
        }
    }

    #[test]
    fn a_sound_cost_and_its_figures() {
        let found = cost();
        found.check("clkbuf_4").unwrap();
        assert!((found.cpu_per_run().unwrap() - 0.5).abs() < 1e-12);
        assert!((found.cpu_per_run_without(5.5).unwrap() - 16.5 / 21.0).abs() < 1e-12);
        let row = cost_row("clkbuf_4", "sensitivity", &found).unwrap();
        assert_eq!(row, "| clkbuf_4 | sensitivity | 22 | 2 | 12.00 | 20 | 10.00 | 0.500 | 22.50 | 6.00 |");
    }

    #[test]
    fn a_cost_with_a_hole_fails() {
        let cases: Vec<fn(&mut Cost)> = vec![
            |cost| cost.runs = 21,
            |cost| cost.runs = 23,
            |cost| {
                cost.runs = 0;
                cost.jobs = 0
            },
            |cost| cost.cache_hits = 1,
            |cost| cost.failures = 1,
            |cost| cost.cpu_unknown = 1,
            |cost| cost.loads = 0,
            // Every run a load
            |cost| cost.loads = 22,
            |cost| cost.run_cpu_s = 0.0,
            |cost| cost.load_cpu_s = f64::NAN,
            |cost| cost.wall_s = -1.0,
            |cost| cost.process_cpu_s = f64::INFINITY,
            // Just past the process CPU
            |cost| cost.run_cpu_s = 10.51,
        ];
        for (at, change) in cases.iter().enumerate() {
            let mut found = cost();
            change(&mut found);
            assert!(found.check("clkbuf_4").is_err(), "case {at}: {found:?}");
            assert!(cost_row("clkbuf_4", "sensitivity", &found).is_err(), "case {at}");
        }
        // At the process CPU exactly, and one run left beside the loads
        let mut found = cost();
        found.run_cpu_s = 10.5;
        found.check("clkbuf_4").unwrap();
        found.loads = 21;
        found.check("clkbuf_4").unwrap();
        assert!((found.cpu_per_run().unwrap() - 10.5).abs() < 1e-12);
    }

    #[test]
    fn a_run_with_one_load_set_aside() {
        let found = cost();
        assert!((found.cpu_per_run_without(12.0).unwrap() - 10.0 / 21.0).abs() < 1e-12);
        assert!((found.cpu_per_run_without(0.0).unwrap() - 22.0 / 21.0).abs() < 1e-12);
        // Just past the loads' CPU, below zero, garbled, and a path of one run
        assert!(found.cpu_per_run_without(12.01).is_err());
        assert!(found.cpu_per_run_without(-0.01).is_err());
        assert!(found.cpu_per_run_without(f64::NAN).is_err());
        assert!(Cost { runs: 1, jobs: 1, ..cost() }.cpu_per_run_without(5.5).is_err());
    }

    #[test]
    fn loads_are_kept_apart_from_runs() {
        let found = tally(&counts(), 22.5, 6.0).unwrap();
        assert_eq!(found, cost());
        // A load on a later job moves its CPU, whatever its place.
        let mut moved = counts();
        moved[1].loads = 0;
        moved[21].loads = 1;
        let found = tally(&moved, 22.5, 6.0).unwrap();
        assert!((found.load_cpu_s - 6.0).abs() < 1e-12 && (found.run_cpu_s - 16.0).abs() < 1e-12);
        // A job of no CPU counts, as a tick of 10 ms can round one down to zero.
        let mut idle = counts();
        idle[5].cpu_s = 0.0;
        assert!((tally(&idle, 22.5, 6.0).unwrap().run_cpu_s - 9.5).abs() < 1e-12);
    }

    #[test]
    fn a_job_counted_wrongly_fails() {
        let cases: Vec<fn(&mut JobCount)> = vec![
            |count| count.runs = 0,
            |count| count.runs = 2,
            |count| count.cache_hits = 1,
            |count| count.failures = 1,
            |count| count.cpu_unknown = 1,
            // Just past one load a job
            |count| count.loads = 2,
            |count| count.cpu_s = -0.01,
            |count| count.cpu_s = f64::NAN,
            |count| count.cpu_s = f64::INFINITY,
        ];
        for (at, change) in cases.iter().enumerate() {
            let mut found = counts();
            change(&mut found[7]);
            assert!(tally(&found, 22.5, 6.0).is_err(), "case {at}: {:?}", found[7]);
        }
        // A cache hit that also ran is still a cache hit.
        let mut found = counts();
        found[0] = JobCount { cache_hits: 1, runs: 1, ..found[0] };
        assert!(tally(&found, 22.5, 6.0).is_err());
        // No jobs give a cost that fails its check.
        assert!(tally(&[], 22.5, 6.0).unwrap().check("clkbuf_4").is_err());
    }

    #[test]
    fn the_counts_of_one_job() {
        let before = JobCount { runs: 3, cache_hits: 0, failures: 0, loads: 1, cpu_s: 6.25, cpu_unknown: 0 };
        let after = JobCount { runs: 4, loads: 2, cpu_s: 13.5, ..before };
        assert_eq!(after.since(&before).unwrap(), JobCount { runs: 1, loads: 1, cpu_s: 7.25, ..JobCount::default() });
        assert_eq!(before.since(&before).unwrap(), JobCount::default());
        // Counters that went down, just past equal, and a garbled CPU time
        assert!(JobCount { runs: 2, ..before }.since(&before).is_err());
        assert!(JobCount { loads: 0, ..before }.since(&before).is_err());
        assert!(JobCount { cpu_s: 6.24, ..before }.since(&before).is_err());
        assert!(JobCount { cpu_s: f64::NAN, ..before }.since(&before).is_err());
        assert!(before.since(&JobCount { failures: 1, ..before }).is_err());
    }

    #[test]
    fn ratios_in_both_orders() {
        let sensitivity = cost();
        let monte_carlo = Cost { runs: 202, jobs: 202, load_cpu_s: 10.0, run_cpu_s: 100.0, process_cpu_s: 111.0, wall_s: 24.0, ..cost() };
        let [runs, cpu, per_run, wall] = ratios(&sensitivity, &monte_carlo).unwrap();
        assert!((runs - 202.0 / 22.0).abs() < 1e-12 && (cpu - 5.0).abs() < 1e-12 && (per_run - 1.0).abs() < 1e-12 && (wall - 4.0).abs() < 1e-12);
        let [runs, cpu, per_run, wall] = ratios(&monte_carlo, &sensitivity).unwrap();
        assert!((runs - 22.0 / 202.0).abs() < 1e-12 && (cpu - 0.2).abs() < 1e-12 && (per_run - 1.0).abs() < 1e-12 && (wall - 0.25).abs() < 1e-12);
        // A side with a failed figure gives no ratio.
        assert!(ratios(&sensitivity, &Cost { cpu_unknown: 3, ..monte_carlo.clone() }).is_err());
        assert!(ratios(&Cost { runs: 21, ..sensitivity }, &monte_carlo).is_err());
    }

    #[test]
    fn a_ratio_of_no_figure_fails() {
        assert!((ratio(3.0, 1.5).unwrap() - 2.0).abs() < 1e-12);
        assert!((ratio(1.5, 3.0).unwrap() - 0.5).abs() < 1e-12);
        for (numerator, denominator) in [(1.0, 0.0), (0.0, 1.0), (f64::NAN, 1.0), (1.0, f64::NAN), (-1.0, 2.0), (1.0, f64::INFINITY)] {
            assert!(ratio(numerator, denominator).is_err(), "{numerator} / {denominator}");
        }
    }

    #[test]
    fn figures_are_written_only_when_finite() {
        assert_eq!(fixed(1.23456, 3).unwrap(), "1.235");
        assert_eq!(fixed(-0.5, 1).unwrap(), "-0.5");
        assert!(fixed(f64::NAN, 2).is_err());
        assert!(fixed(f64::NEG_INFINITY, 2).is_err());
    }

    #[test]
    fn times_of_this_process_and_its_children() {
        let line = "4242 (sigma vs) mc) S 1 2 3 4 5 6 7 8 9 10 150 25 300 45 20 0 1 0 77";
        let (own, children) = process_times(line).unwrap();
        assert!((own - 1.75).abs() < 1e-12 && (children - 3.45).abs() < 1e-12, "{own} {children}");
        assert!(process_times("4242 (utsig) S 1 2 3 4 5 6 7 8 9 10 150 25 300").is_err());
        assert!(process_times("4242 (utsig) S 1 2 3 4 5 6 7 8 9 10 150 x 300 45 20").is_err());
        assert!(process_times("").is_err());
        let (own, _) = process_times(&std::fs::read_to_string("/proc/self/stat").unwrap()).unwrap();
        assert!(own >= 0.0);
    }

    #[test]
    fn allowed_core_lists() {
        assert_eq!(allowed_cores("Name:\tx\nCpus_allowed_list:\t6-7\n").unwrap(), [6, 7]);
        assert_eq!(allowed_cores("Cpus_allowed_list:\t0,2-3,7\n").unwrap(), [0, 2, 3, 7]);
        assert!(allowed_cores("Cpus_allowed:\tff\n").is_err());
        assert!(allowed_cores("Cpus_allowed_list:\t6-x\n").is_err());
        assert!(allowed_cores("Cpus_allowed_list:\t7-6\n").is_err());
        assert!(allowed_cores("Cpus_allowed_list:\t\n").is_err());
    }

    #[test]
    fn delays_of_an_edge() {
        let found = samples(&[&[0.20, 0.30], &[0.22, 0.34], &[0.18, 0.32]]);
        assert_eq!(edge_delays(&found, 1, 3).unwrap(), [0.30, 0.34, 0.32]);
        let sigma = monte_carlo_sigma(&edge_delays(&found, 0, 3).unwrap()).unwrap();
        assert!((sigma.mean - 0.20).abs() < 1e-12 && (sigma.sigma - 0.02).abs() < 1e-12);
        assert!(sigma.low < sigma.sigma && sigma.sigma < sigma.high);
        // A sample short of a delay, a NaN, an edge that was not measured or a missing sample fail.
        assert!(edge_delays(&samples(&[&[0.20, 0.30], &[0.22]]), 1, 2).is_err());
        assert!(edge_delays(&samples(&[&[0.20, 0.30], &[f64::NAN, 0.3]]), 0, 2).is_err());
        assert!(edge_delays(&found, 2, 3).is_err());
        assert!(edge_delays(&found, 0, 4).is_err());
        assert!(monte_carlo_sigma(&[0.2]).is_err());
    }
}
