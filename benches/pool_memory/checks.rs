//! Reading the peaks of the pool_memory benchmark and its bound.

use anyhow::{ensure, Context as _, Result};

/// The streamed side must peak at no more than this share of the built side.
pub const MAX_RATIO: f64 = 0.5;

/// VmHWM of a /proc status text, in kB.
pub fn peak_rss_kb(status: &str) -> Result<u64> {
    let line = status.lines().find(|line| line.starts_with("VmHWM:")).context("no VmHWM line in the process status")?;
    let words: Vec<&str> = line.split_whitespace().collect();
    ensure!(words.len() == 3 && words[2] == "kB", "an unexpected VmHWM line {line:?}");
    words[1].parse().with_context(|| format!("a VmHWM that is no count: {line:?}"))
}

/// The peak a side printed as "peak_rss_kb N".
pub fn printed_peak(stdout: &str) -> Result<u64> {
    let value = stdout.lines().find_map(|line| line.strip_prefix("peak_rss_kb ")).with_context(|| format!("no peak printed:\n{stdout}"))?;
    let peak: u64 = value.trim().parse().with_context(|| format!("a printed peak that is no count: {value:?}"))?;
    ensure!(peak > 0, "a printed peak of 0 kB");
    Ok(peak)
}

/// The ratio streamed / built and whether it keeps to [`MAX_RATIO`].
pub fn bound(built_kb: u64, streamed_kb: u64) -> Result<(f64, bool)> {
    ensure!(built_kb > 0 && streamed_kb > 0, "a peak of 0 kB (built {built_kb}, streamed {streamed_kb})");
    let ratio = streamed_kb as f64 / built_kb as f64;
    Ok((ratio, ratio <= MAX_RATIO))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_peak_from_a_status_text() {
        let status = "Name:\tpool_memory\nVmPeak:\t  912340 kB\nVmHWM:\t   48212 kB\nVmRSS:\t   40100 kB\n";
        assert_eq!(peak_rss_kb(status).unwrap(), 48212);
        assert!(peak_rss_kb("Name:\tpool_memory\nVmRSS:\t 40100 kB\n").is_err());
        assert!(peak_rss_kb("VmHWM:\t 48x12 kB\n").is_err());
        assert!(peak_rss_kb("VmHWM:\t 48212 MB\n").is_err());
        assert!(peak_rss_kb("VmHWM:\t\n").is_err());
    }

    #[test]
    fn the_printed_peak() {
        assert_eq!(printed_peak("pool_memory side\npeak_rss_kb 48212\n").unwrap(), 48212);
        assert!(printed_peak("pool_memory side\n").is_err());
        assert!(printed_peak("peak_rss_kb many\n").is_err());
        assert!(printed_peak("peak_rss_kb 0\n").is_err());
    }

    #[test]
    fn the_bound_at_and_just_past_its_limit() {
        assert_eq!(bound(100_000, 50_000).unwrap(), (0.5, true));
        assert!(!bound(100_000, 50_001).unwrap().1);
        // A streamed side above the built one fails, and so does a missing peak.
        assert!(!bound(50_000, 100_000).unwrap().1);
        assert!(bound(0, 50_000).is_err());
        assert!(bound(100_000, 0).is_err());
    }
}
