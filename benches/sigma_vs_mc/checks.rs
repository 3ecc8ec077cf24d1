//! Figures of the sigma_vs_mc benchmark, with their tests (cargo test --test sigma_vs_mc_checks).

use anyhow::{bail, ensure, Context as _, Result};
use utsig::mc::sample::Samples;
use utsig::mc::stats;

/// What one path cost, as its own pool and the kernel counted it.
#[derive(Clone, Debug, PartialEq)]
pub struct Cost {
    pub runs: u64,
    /// Jobs the path handed to its pool; with no cache every one must run
    pub jobs: u64,
    pub cache_hits: u64,
    pub failures: u64,
    pub model_loads: u64,
    /// Workers' CPU seconds on their jobs
    pub cpu_s: f64,
    /// Jobs whose worker could not read its CPU time
    pub cpu_unknown: u64,
    /// CPU seconds of the worker processes from start to exit, from the kernel
    pub process_cpu_s: f64,
    pub wall_s: f64,
}

impl Cost {
    /// Every job ran once, each with its CPU time, and the figures are possible.
    pub fn check(&self, path: &str) -> Result<()> {
        ensure!(self.jobs > 0, "{path}: no job was run");
        ensure!(self.runs == self.jobs, "{path}: {} ngspice runs for {} jobs", self.runs, self.jobs);
        ensure!(self.cache_hits == 0, "{path}: {} cache hits, where no run may come from a cache", self.cache_hits);
        ensure!(self.failures == 0, "{path}: {} runs failed", self.failures);
        ensure!(self.cpu_unknown == 0, "{path}: {} runs have no CPU time, so the CPU seconds are short", self.cpu_unknown);
        ensure!(self.model_loads > 0, "{path}: no model load was counted");
        for (name, value) in [("worker CPU", self.cpu_s), ("process CPU", self.process_cpu_s), ("wall", self.wall_s)] {
            ensure!(value.is_finite() && value > 0.0, "{path}: {name} time {value} s is not a positive number");
        }
        // Both come from the same tick counters, and the jobs are a part of each process's life.
        ensure!(
            self.cpu_s <= self.process_cpu_s + 1e-9,
            "{path}: the jobs took {} CPU s, more than their worker processes' {} s",
            self.cpu_s,
            self.process_cpu_s
        );
        Ok(())
    }

    pub fn cpu_per_run(&self) -> Result<f64> {
        ensure!(self.runs > 0, "CPU per run of no run");
        ratio(self.cpu_s, self.runs as f64)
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

/// One row of the cost table: runs, model loads, worker CPU, process CPU, wall and CPU per run.
pub fn cost_row(cell: &str, path: &str, cost: &Cost) -> Result<String> {
    cost.check(&format!("{cell} {path}"))?;
    Ok(format!(
        "| {cell} | {path} | {} | {} | {} | {} | {} | {} |",
        cost.runs,
        cost.model_loads,
        fixed(cost.cpu_s, 2)?,
        fixed(cost.process_cpu_s, 2)?,
        fixed(cost.wall_s, 2)?,
        fixed(cost.cpu_per_run()?, 3)?
    ))
}

/// Monte Carlo over sensitivity path: runs, worker CPU and wall.
pub fn ratios(sensitivity: &Cost, monte_carlo: &Cost) -> Result<[f64; 3]> {
    sensitivity.check("sensitivity path")?;
    monte_carlo.check("Monte Carlo")?;
    Ok([
        ratio(monte_carlo.runs as f64, sensitivity.runs as f64)?,
        ratio(monte_carlo.cpu_s, sensitivity.cpu_s)?,
        ratio(monte_carlo.wall_s, sensitivity.wall_s)?,
    ])
}

#[cfg(test)]
mod tests {
    use super::*;
    use utsig::cell::arc::Edge;
    use utsig::mc::sample::Sample;

    fn cost() -> Cost {
        Cost { runs: 22, jobs: 22, cache_hits: 0, failures: 0, model_loads: 2, cpu_s: 11.0, cpu_unknown: 0, process_cpu_s: 11.5, wall_s: 6.0 }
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
        let row = cost_row("clkbuf_4", "sensitivity", &found).unwrap();
        assert_eq!(row, "| clkbuf_4 | sensitivity | 22 | 2 | 11.00 | 11.50 | 6.00 | 0.500 |");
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
            |cost| cost.model_loads = 0,
            |cost| cost.cpu_s = 0.0,
            |cost| cost.cpu_s = f64::NAN,
            |cost| cost.wall_s = -1.0,
            |cost| cost.process_cpu_s = f64::INFINITY,
            // Just past the process CPU
            |cost| cost.cpu_s = 11.51,
        ];
        for (at, change) in cases.iter().enumerate() {
            let mut found = cost();
            change(&mut found);
            assert!(found.check("clkbuf_4").is_err(), "case {at}: {found:?}");
            assert!(cost_row("clkbuf_4", "sensitivity", &found).is_err(), "case {at}");
        }
        // At the process CPU exactly
        let mut found = cost();
        found.cpu_s = 11.5;
        found.check("clkbuf_4").unwrap();
    }

    #[test]
    fn ratios_in_both_orders() {
        let sensitivity = cost();
        let monte_carlo = Cost { runs: 201, jobs: 201, model_loads: 2, cpu_s: 44.0, process_cpu_s: 45.0, wall_s: 24.0, ..cost() };
        let [runs, cpu, wall] = ratios(&sensitivity, &monte_carlo).unwrap();
        assert!((runs - 201.0 / 22.0).abs() < 1e-12 && (cpu - 4.0).abs() < 1e-12 && (wall - 4.0).abs() < 1e-12);
        let [runs, cpu, wall] = ratios(&monte_carlo, &sensitivity).unwrap();
        assert!((runs - 22.0 / 201.0).abs() < 1e-12 && (cpu - 0.25).abs() < 1e-12 && (wall - 0.25).abs() < 1e-12);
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
