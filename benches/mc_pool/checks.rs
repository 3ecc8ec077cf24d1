//! The checks of the mc_pool benchmark, with their tests (cargo test --test mc_pool_checks).

use anyhow::{bail, Context as _, Result};
use std::collections::BTreeMap;
use utsig::cell::stimulus::{self, Conditions, Sequence};
use utsig::mc::sample::Sample;

pub const MIN_CPU_PER_WALL: f64 = 1.8;
pub const MAX_WALL_RATIO: f64 = 0.6;

/// Both sides draw the same samples with the same simulator, so their delays agree to the digits
/// that `meas` prints. It prints 7 significant digits, so a crossing near 3 ns is off by up to
/// 5e-7 ns.
pub const MAX_DELAY_DIFFERENCE_NS: f64 = 1e-6;

/// Whether utsig kept its workers busy, and whether it was fast enough against the plain loop.
pub fn bounds(cpu_per_wall: f64, wall_ratio: f64) -> (bool, bool) {
    (cpu_per_wall >= MIN_CPU_PER_WALL, wall_ratio <= MAX_WALL_RATIO)
}

/// The core numbers of a taskset list such as 6,7 or 4-7.
pub fn core_numbers(list: &str, count: usize) -> Result<Vec<usize>> {
    let mut found = Vec::new();
    for part in list.split(',') {
        let number = |text: &str| text.trim().parse::<usize>().with_context(|| format!("the core list {list} has {text:?}, no core number"));
        match part.split_once('-') {
            Some((first, last)) => found.extend(number(first)?..=number(last)?),
            None => found.push(number(part)?),
        }
    }
    if found.len() != count {
        bail!("the core list {list} names {} cores, and the comparison needs {count}", found.len());
    }
    Ok(found)
}

/// Busy and stolen time of the given cores, in seconds, from the text of /proc/stat.
pub fn core_times(text: &str, cores: &[usize]) -> Result<(f64, f64)> {
    // USER_HZ, the unit of /proc/stat, is 100 on Linux
    let tick_s = 0.01;
    let (mut busy, mut steal) = (0.0, 0.0);
    for core in cores {
        let name = format!("cpu{core}");
        let line = text.lines().find(|line| line.split_whitespace().next() == Some(name.as_str())).with_context(|| format!("/proc/stat has no {name}"))?;
        let fields: Vec<f64> = line.split_whitespace().skip(1).map(|field| field.parse::<f64>()).collect::<Result<_, _>>().with_context(|| format!("/proc/stat: {line}"))?;
        if fields.len() < 8 {
            bail!("/proc/stat: {line}");
        }
        // user, nice, system, irq and softirq
        busy += (fields[0] + fields[1] + fields[2] + fields[5] + fields[6]) * tick_s;
        steal += fields[7] * tick_s;
    }
    Ok((busy, steal))
}

/// Wall time and user plus system time from the `%e %U %S` line of /usr/bin/time.
pub fn times(text: &str) -> Result<(f64, f64)> {
    let figures: Vec<f64> = text
        .lines()
        .last()
        .unwrap_or("")
        .split_whitespace()
        .map(|field| field.parse::<f64>())
        .collect::<Result<_, _>>()
        .with_context(|| format!("no times in {text:?}"))?;
    let [wall_s, user_s, system_s] = figures[..] else { bail!("no three times in {text:?}") };
    if wall_s <= 0.0 || user_s < 0.0 || system_s < 0.0 {
        bail!("impossible times in {text:?}");
    }
    Ok((wall_s, user_s + system_s))
}

/// The delays of each sample in the plain loop's output, by seed.
pub fn plain_delays(log: &str, sequence: &Sequence, conditions: &Conditions, samples: usize) -> Result<BTreeMap<u64, Vec<f64>>> {
    let crossings = 3 * sequence.measured.len();
    let mut found = BTreeMap::new();
    let mut seed: Option<u64> = None;
    let mut values: Vec<f64> = Vec::new();
    let mut finish = |seed: Option<u64>, values: &mut Vec<f64>| -> Result<()> {
        if let Some(seed) = seed {
            if values.len() != crossings {
                bail!("the plain loop gave {} crossings for seed {seed}, not {crossings}", values.len());
            }
            let delays = stimulus::measured(sequence, values, conditions)?.iter().map(|one| one.delay).collect();
            found.insert(seed, delays);
        }
        values.clear();
        Ok(())
    };
    for line in log.lines() {
        let line = line.trim();
        if let Some(number) = line.strip_prefix("sample ") {
            finish(seed, &mut values)?;
            seed = Some(number.trim().parse().with_context(|| format!("the plain loop printed {line:?}"))?);
        } else if let Some(rest) = line.strip_prefix("crossing") {
            let (name, value) = rest.split_once('=').with_context(|| format!("the plain loop printed {line:?}"))?;
            let at: usize = name.trim().parse().with_context(|| format!("the plain loop printed {line:?}"))?;
            if at != values.len() {
                bail!("the plain loop printed crossing{at} out of order for seed {seed:?}");
            }
            let number = value.split_whitespace().next().with_context(|| format!("the plain loop printed {line:?}"))?;
            values.push(number.parse().with_context(|| format!("the plain loop printed {line:?}"))?);
        }
    }
    finish(seed, &mut values)?;
    if found.len() != samples {
        bail!("the plain loop finished {} of {samples} samples", found.len());
    }
    Ok(found)
}

/// The model loads on utsig's last progress line.
pub fn model_loads(log: &str) -> Result<u64> {
    let line = log.lines().rev().find(|line| line.ends_with(" model loads")).context("utsig printed no progress line with its model loads")?;
    let words: Vec<&str> = line.split_whitespace().collect();
    words[words.len() - 3].parse().with_context(|| format!("utsig printed {line:?}"))
}

/// The largest delay difference between Utsig's samples and the plain loop's, in ns; every seed
/// must be on both sides.
pub fn largest_difference(found: &[Sample], plain: &BTreeMap<u64, Vec<f64>>) -> Result<f64> {
    if found.len() != plain.len() {
        bail!("utsig gave {} samples, the plain loop {}", found.len(), plain.len());
    }
    let mut largest: f64 = 0.0;
    for one in found {
        let other = plain.get(&one.seed).with_context(|| format!("seed {} is missing from the plain loop", one.seed))?;
        if one.delays.len() != other.len() {
            bail!("seed {}: utsig gave {} delays, the plain loop {}", one.seed, one.delays.len(), other.len());
        }
        for (mine, theirs) in one.delays.iter().zip(other) {
            let difference = (mine - theirs).abs();
            if difference.is_nan() || difference > MAX_DELAY_DIFFERENCE_NS {
                bail!("seed {}: utsig found a delay of {mine} ns, the plain loop {theirs} ns", one.seed);
            }
            largest = largest.max(difference);
        }
    }
    Ok(largest)
}

#[cfg(test)]
mod tests {
    use super::*;
    use utsig::cell::kinds::describe;

    fn conditions() -> Conditions {
        Conditions {
            vdd: 1.8,
            time_s: 1e-9,
            capacitance_f: 1e-12,
            input_pct: [50.0, 50.0],
            output_pct: [50.0, 50.0],
            slew_lower_pct: [20.0, 20.0],
            slew_upper_pct: [80.0, 80.0],
            slew_derate: 1.0,
            transient: utsig::config::Transient { max_step_ps: 5.0, reltol: 1e-4 },
        }
    }

    fn sequence() -> Sequence {
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        stimulus::arc_sequences(&kind, &kind.arcs[0], 0.06, 0.005, &conditions()).unwrap().remove(0)
    }

    /// The plain loop's lines for one seed, with crossings 80, 70 and 95 ps after the rise and
    /// 100, 120 and 90 ps after the fall.
    fn printed(seed: u64, sequence: &Sequence) -> String {
        let (rise, fall) = (sequence.edges[0].time_s, sequence.edges[1].time_s);
        let at = [rise + 80e-12, rise + 70e-12, rise + 95e-12, fall + 100e-12, fall + 120e-12, fall + 90e-12];
        let mut text = format!("sample {seed}\n@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = -1.0e-02\n");
        for (number, time) in at.iter().enumerate() {
            text.push_str(&format!("crossing{number}           =  {time:.6e}\n"));
        }
        text
    }

    fn sample(seed: u64, delays: &[f64]) -> Sample {
        Sample { seed, delays: delays.to_vec(), draws: Vec::new() }
    }

    #[test]
    fn the_bounds_hold_at_their_limits() {
        assert_eq!(bounds(1.8, 0.6), (true, true));
        assert_eq!(bounds(1.79, 0.61), (false, false));
        assert_eq!(bounds(f64::NAN, f64::NAN), (false, false));
    }

    #[test]
    fn delays_from_the_plain_loop() {
        let sequence = sequence();
        let log = printed(7, &sequence) + &printed(8, &sequence);
        let found = plain_delays(&log, &sequence, &conditions(), 2).unwrap();
        for seed in [7, 8] {
            let delays = &found[&seed];
            assert!((delays[0] - 0.080).abs() < 1e-6 && (delays[1] - 0.100).abs() < 1e-6, "{delays:?}");
        }
        // A sample short of a crossing, a garbled value, a missing sample or crossings out of order fail.
        let short: String = log.lines().filter(|line| !line.starts_with("crossing5")).map(|line| format!("{line}\n")).collect();
        assert!(plain_delays(&short, &sequence, &conditions(), 2).is_err());
        assert!(plain_delays(&log.replace("crossing2           =  ", "crossing2 = x"), &sequence, &conditions(), 2).is_err());
        assert!(plain_delays(&log, &sequence, &conditions(), 3).is_err());
        assert!(plain_delays(&log.replace("crossing1", "crossing4"), &sequence, &conditions(), 2).is_err());
        assert!(plain_delays("", &sequence, &conditions(), 2).is_err());
    }

    #[test]
    fn the_largest_difference_and_its_limit() {
        let plain = BTreeMap::from([(1, vec![0.1, 0.2]), (2, vec![0.3, 0.4])]);
        // Differences of 2e-7 and 4e-7 ns, in either order of samples and of sides.
        let found = [sample(1, &[0.1 + 2e-7, 0.2]), sample(2, &[0.3, 0.4 - 4e-7])];
        assert!((largest_difference(&found, &plain).unwrap() - 4e-7).abs() < 1e-12);
        let found = [sample(2, &[0.3 + 4e-7, 0.4]), sample(1, &[0.1, 0.2 - 2e-7])];
        assert!((largest_difference(&found, &plain).unwrap() - 4e-7).abs() < 1e-12);
        // Just past the limit, a NaN, a missing seed or a missing delay fail.
        assert!(largest_difference(&[sample(1, &[0.1 + 1.1e-6, 0.2]), sample(2, &[0.3, 0.4])], &plain).is_err());
        assert!(largest_difference(&[sample(1, &[f64::NAN, 0.2]), sample(2, &[0.3, 0.4])], &plain).is_err());
        assert!(largest_difference(&[sample(1, &[0.1, 0.2]), sample(3, &[0.3, 0.4])], &plain).is_err());
        assert!(largest_difference(&[sample(1, &[0.1, 0.2])], &plain).is_err());
        assert!(largest_difference(&[sample(1, &[0.1]), sample(2, &[0.3, 0.4])], &plain).is_err());
    }

    #[test]
    fn model_loads_from_the_progress_lines() {
        let log = "mc clkbuf_4: 0/201 jobs done, 0 ngspice runs, 0 cache hits, 0 model loads\n\
                   mc clkbuf_4: 201/201 jobs done, 201 ngspice runs, 0 cache hits, 3 model loads\n\
                   edge nominal ns\n";
        assert_eq!(model_loads(log).unwrap(), 3);
        assert!(model_loads("edge nominal ns\n").is_err());
        assert!(model_loads("mc clkbuf_4: 201/201 jobs done, three model loads\n").is_err());
    }

    #[test]
    fn core_lists_and_times() {
        assert_eq!(core_numbers("6,7", 2).unwrap(), [6, 7]);
        assert_eq!(core_numbers("6-7", 2).unwrap(), [6, 7]);
        assert!(core_numbers("7", 2).is_err());
        assert!(core_numbers("5-7", 2).is_err());
        assert!(core_numbers("6,x", 2).is_err());

        let stat = "cpu 1 2 3 4 5 6 7 8 0 0\ncpu6 100 0 20 500 1 2 3 40 0 0\ncpu7 200 10 30 500 1 0 0 60 0 0\n";
        let (busy, steal) = core_times(stat, &[6, 7]).unwrap();
        assert!((busy - 3.65).abs() < 1e-9 && (steal - 1.0).abs() < 1e-9, "{busy} {steal}");
        assert!(core_times(stat, &[5]).is_err());
        assert!(core_times("cpu6 100 0 20\n", &[6]).is_err());

        assert_eq!(times("24.14 45.10 2.40\n").unwrap(), (24.14, 47.5));
        assert!(times("24.14 45.10\n").is_err());
        assert!(times("0.00 1.0 0.1\n").is_err());
        assert!(times("Command exited with non-zero status 1\n").is_err());
    }
}
