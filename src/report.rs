//! `utsig report`: the short report of a run, tables only (plots would be bulk output), from the files the run left:
//! signoff's report.json and models/reference.CORNER.csv, utsig's run summaries of the first
//! (empty cache) and second run, and the stage times tests/ci.sh wrote.
//!
//! Per arc and table, the kit-table error of each entry is |own / kit - 1| (own and kit in ps, as
//! signoff's reference.csv gives them), and the table's figure is the median over its entries.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// The median of values; an empty list fails.
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("the median of no value");
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("a value that is not finite");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// (cell, arc, timing_type, table) of signoff's reference.csv.
pub type TableName = (String, String, String, String);

/// Per (cell, arc, timing_type, table): the entries' errors in percent, from reference.CORNER.csv.
pub fn reference_errors(text: &str, origin: &str) -> Result<BTreeMap<TableName, Vec<f64>>> {
    let mut lines = text.lines();
    let header = lines.next().with_context(|| format!("{origin} is empty"))?;
    if header.trim() != "cell,arc,timing_type,table,index,own_ps,kit_ps" {
        bail!("{origin}: an unknown header {header:?}");
    }
    let mut found: BTreeMap<_, Vec<f64>> = BTreeMap::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 {
            bail!("{origin} line {}: {} fields, not 7", number + 2, fields.len());
        }
        let own: f64 = fields[5].parse().with_context(|| format!("{origin} line {}: own_ps {:?}", number + 2, fields[5]))?;
        let kit: f64 = fields[6].parse().with_context(|| format!("{origin} line {}: kit_ps {:?}", number + 2, fields[6]))?;
        if kit.is_nan() || kit <= 0.0 || !own.is_finite() {
            bail!("{origin} line {}: kit {kit} ps, own {own} ps", number + 2);
        }
        let key = (fields[0].to_string(), fields[1].to_string(), fields[2].to_string(), fields[3].to_string());
        found.entry(key).or_default().push(100.0 * (own / kit - 1.0).abs());
    }
    if found.is_empty() {
        bail!("{origin} has no entry");
    }
    Ok(found)
}

fn read_json(path: &Path) -> Result<serde_json::Value> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    crate::files::parse_json(&text, path, "JSON")
}

fn stages_table(out: &mut String, title: &str, path: &Path) -> Result<(u64, u64, u64, f64)> {
    let stages = read_json(path)?;
    let stages = stages.as_array().with_context(|| format!("{} holds no list of stages", path.display()))?;
    writeln!(out, "\n{title}\n\n| stage | seconds | ngspice runs | cache hits | model loads |\n|---|---:|---:|---:|---:|")?;
    let (mut runs, mut hits, mut loads, mut seconds) = (0, 0, 0, 0.0);
    for stage in stages {
        let field = |name: &str| stage.get(name).with_context(|| format!("{}: a stage without {name}", path.display()));
        let (name, time) = (field("stage")?.as_str().context("stage name")?, field("seconds")?.as_f64().context("seconds")?);
        let (r, h, l) = (field("jobs_run")?.as_u64().context("jobs_run")?, field("cache_hits")?.as_u64().context("cache_hits")?, field("model_loads")?.as_u64().context("model_loads")?);
        writeln!(out, "| {name} | {time:.1} | {r} | {h} | {l} |")?;
        runs += r;
        hits += h;
        loads += l;
        seconds += time;
    }
    Ok((runs, hits, loads, seconds))
}

/// Write the report from the build folder; `run` names the run (commit and command).
pub fn write(build: &Path, corner: &str, run: &str, out: &Path) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Utsig at {corner}: first cells\n")?;
    writeln!(text, "Made by `utsig report` (src/report.rs) from the files of the run: {run}.")?;
    writeln!(text, "Figures come from that run alone; nothing here was typed in.\n")?;
    let signoff = build.join("signoff/utsig/report.json");
    let report = read_json(&signoff)?;
    let verdict = report.get("verdict").and_then(|v| v.as_str()).with_context(|| format!("{} has no verdict", signoff.display()))?;
    let median_all = report
        .pointer(&format!("/figures/kit_median_error_{corner}_extracted_pct"))
        .and_then(|v| v.as_f64())
        .with_context(|| format!("{} has no kit_median_error_{corner}_extracted_pct", signoff.display()))?;
    writeln!(text, "## Kit-table error (signoff's reference check)\n")?;
    writeln!(text, "signoff's verdict: {verdict}. Median over all entries: {median_all:.2}% (bound 10%, the specification's reference_extracted_pct).\n")?;
    let csv = build.join(format!("signoff/utsig/models/reference.{corner}.csv"));
    let errors = reference_errors(&std::fs::read_to_string(&csv).with_context(|| format!("cannot read {}", csv.display()))?, &csv.display().to_string())?;
    writeln!(text, "| cell | arc | timing_type | table | entries | median error % | largest % |\n|---|---|---|---|---:|---:|---:|")?;
    let mut all = Vec::new();
    for ((cell, arc, timing_type, table), values) in &errors {
        let largest = values.iter().cloned().fold(0.0, f64::max);
        writeln!(text, "| {} | {arc} | {timing_type} | {table} | {} | {:.2} | {largest:.2} |", cell.trim_start_matches("sky130_fd_sc_hd__"), values.len(), median(values)?)?;
        all.extend(values);
    }
    let own_median = median(&all)?;
    if (own_median - median_all).abs() > 0.01 {
        bail!("the median of reference.{corner}.csv is {own_median:.3}%, report.json says {median_all:.3}%: the error is not defined as here");
    }
    writeln!(text, "\n## Runs\n")?;
    let (runs, _, loads, seconds) = stages_table(&mut text, "First `utsig run`, empty cache:", &build.join("run-summary.first.json"))?;
    let (again_runs, again_hits, _, _) = stages_table(&mut text, "Second `utsig run`, same inputs:", &build.join("run-summary.json"))?;
    writeln!(text, "\n| figure | value |\n|---|---:|")?;
    writeln!(text, "| ngspice runs, first run | {runs} |")?;
    writeln!(text, "| model loads per 1000 runs | {:.1} |", if runs > 0 { 1000.0 * loads as f64 / runs as f64 } else { 0.0 })?;
    writeln!(text, "| runs per second of the first run's wall time | {:.2} |", if seconds > 0.0 { runs as f64 / seconds } else { 0.0 })?;
    writeln!(text, "| cache hits on the second run | {again_hits} of {} |", again_hits + again_runs)?;
    let times = build.join("ci-stage-times.txt");
    if times.exists() {
        writeln!(text, "\n## Stage times of tests/ci.sh\n\n| stage | seconds |\n|---|---:|")?;
        for line in std::fs::read_to_string(&times)?.lines().filter(|line| !line.trim().is_empty()) {
            let (name, seconds) = line.rsplit_once(' ').with_context(|| format!("{}: a line without its seconds: {line}", times.display()))?;
            let seconds: u64 = seconds.trim().parse().with_context(|| format!("{}: {line}", times.display()))?;
            writeln!(text, "| {} | {seconds} |", name.trim())?;
        }
    } else {
        writeln!(text, "\nNo stage times: {} was not written by this run.", times.display())?;
    }
    crate::files::write_atomically(out, &text)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_in_both_orders() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[1.0, 3.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0]).unwrap(), 2.5);
        assert_eq!(median(&[1.0, 4.0]).unwrap(), 2.5);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn reference_rows() {
        // 110 against 100 is 10%; 95 against 100 is 5%: the median of the two is 7.5%.
        let text = "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-X,combinational,cell_fall,0 0,110,100\nc,A-X,combinational,cell_fall,0 1,95,100\n";
        let found = reference_errors(text, "t").unwrap();
        let values = &found[&("c".into(), "A-X".into(), "combinational".into(), "cell_fall".into())];
        assert!((median(values).unwrap() - 7.5).abs() < 1e-12);
        // A garbled line, a wrong header, a zero kit value and an empty file fail.
        assert!(reference_errors(&text.replace(",95,", ",x,"), "t").is_err());
        assert!(reference_errors(&text.replace("own_ps", "ours"), "t").is_err());
        assert!(reference_errors(&text.replace(",110,100", ",110,0"), "t").is_err());
        assert!(reference_errors("cell,arc,timing_type,table,index,own_ps,kit_ps\n", "t").is_err());
        assert!(reference_errors("", "t").is_err());
    }

    /// A whole report from a made-up build folder; a report.json without the median fails.
    #[test]
    fn a_report_from_a_build_folder() {
        let build = std::env::temp_dir().join(format!("utsig-report-test-{}", std::process::id()));
        let signoff = build.join("signoff/utsig/models");
        std::fs::create_dir_all(&signoff).unwrap();
        std::fs::write(build.join("signoff/utsig/report.json"), r#"{"verdict": "OPEN", "figures": {"kit_median_error_tt_extracted_pct": 7.5}}"#).unwrap();
        std::fs::write(signoff.join("reference.tt.csv"), "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-X,combinational,cell_fall,0 0,110,100\nc,A-X,combinational,cell_fall,0 1,95,100\n").unwrap();
        let stages = r#"[{"stage": "char c", "seconds": 2.0, "jobs_run": 10, "cache_hits": 0, "model_loads": 2}]"#;
        std::fs::write(build.join("run-summary.first.json"), stages).unwrap();
        std::fs::write(build.join("run-summary.json"), r#"[{"stage": "char c", "seconds": 0.1, "jobs_run": 0, "cache_hits": 10, "model_loads": 0}]"#).unwrap();
        let out = build.join("report.md");
        write(&build, "tt", "a test run", &out).unwrap();
        let text = std::fs::read_to_string(&out).unwrap();
        assert!(text.contains("| c | A-X | combinational | cell_fall | 2 | 7.50 | 10.00 |"), "{text}");
        assert!(text.contains("| model loads per 1000 runs | 200.0 |"), "{text}");
        assert!(text.contains("| cache hits on the second run | 10 of 10 |"), "{text}");
        // The median that report.json gives must be the one the entries give.
        std::fs::write(build.join("signoff/utsig/report.json"), r#"{"verdict": "OPEN", "figures": {"kit_median_error_tt_extracted_pct": 9.0}}"#).unwrap();
        assert!(write(&build, "tt", "a test run", &out).is_err());
        std::fs::write(build.join("signoff/utsig/report.json"), r#"{"verdict": "OPEN", "figures": {}}"#).unwrap();
        assert!(write(&build, "tt", "a test run", &out).is_err());
        std::fs::remove_dir_all(&build).ok();
    }
}
