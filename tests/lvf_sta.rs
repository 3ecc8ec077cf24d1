//! OpenSTA reads the LVF tables the writer makes and, with POCV on, carries their sigma along a
//! two-stage path.

use std::path::{Path, PathBuf};
use std::process::Command;
use utsig::cell::model::{CellModel, SigmaTable};
use utsig::kit::header::Thresholds;
use utsig::liberty::{SigmaType, Table2};
use utsig::write::liberty::{library_file_name, write_library, LibraryHeader};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

/// Made-up sigma shares of the nominal value. Bilinear lookup is linear in the values, so at
/// any slew and load the looked-up sigma is exactly this share of the looked-up nominal.
const EARLY_SHARE: f64 = 0.03;
const LATE_SHARE: f64 = 0.05;

fn header() -> LibraryHeader {
    LibraryHeader {
        name: "utsig_sky130_fd_sc_hd__tt_025C_1v80".into(),
        time_unit: "1ns".into(),
        voltage_unit: "1V".into(),
        current_unit: "1mA".into(),
        leakage_power_unit: "1nW".into(),
        pulling_resistance_unit: "1kohm".into(),
        capacitive_load_unit: (1.0, "pf".into()),
        thresholds: Thresholds {
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
        },
        corner: "tt_025C_1v80".into(),
        process: 1.0,
        voltage: 1.8,
        temperature: 25.0,
        comment: "utsig LVF test library, made-up sigma, tests/lvf_sta.rs".into(),
    }
}

/// buf_1 and dfrtp_1 of tests/cases/write with early and late sigma tables on every nominal table.
fn cells_with_lvf() -> Vec<CellModel> {
    let mut cells: Vec<CellModel> = ["buf_1", "dfrtp_1"]
        .iter()
        .map(|name| {
            let path = Path::new(ROOT).join(format!("tests/cases/write/{name}.json"));
            let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
            serde_json::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
        })
        .collect();
    for group in cells.iter_mut().flat_map(|cell| &mut cell.pins).flat_map(|pin| &mut pin.timing) {
        for (kind, table) in group.tables.clone() {
            for (sigma_type, share) in [(SigmaType::Early, EARLY_SHARE), (SigmaType::Late, LATE_SHARE)] {
                let values = table.values.iter().map(|row| row.iter().map(|v| v * share).collect()).collect();
                group.sigma_tables.push(SigmaTable { kind, sigma_type, table: Table2 { values, ..table.clone() } });
            }
        }
    }
    cells
}

/// Runs tests/cases/sta/lvf_pocv.tcl on the library in one POCV mode; the whole output. A failed
/// run, or any Warning or Error line, fails.
fn run_sta(library: &Path, mode: &str) -> String {
    run_sta_on(library, "buffered_flop.v", mode)
}

fn run_sta_on(library: &Path, netlist: &str, mode: &str) -> String {
    let cases = Path::new(ROOT).join("tests/cases/sta");
    let output = Command::new("sta")
        .args(["-no_init", "-exit"])
        .arg(cases.join("lvf_pocv.tcl"))
        .env("UTSIG_LIBERTY", library)
        .env("UTSIG_NETLIST", cases.join(netlist))
        .env("UTSIG_POCV_MODE", mode)
        .output()
        .unwrap_or_else(|e| panic!("cannot run sta (OpenSTA) from PATH: {e}; this test needs it"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let report = format!("sta lvf_pocv.tcl in mode {mode} on {}:\n{text}", library.display());
    assert!(output.status.success(), "{report}");
    for line in text.lines() {
        assert!(!line.contains("Warning") && !line.contains("Error"), "{line}\n{report}");
    }
    assert!(text.lines().any(|line| line == format!("utsig pocv_mode {mode}")), "{report}");
    text
}

/// The lines after `utsig <marker>` up to the next `utsig` line.
fn section<'t>(text: &'t str, marker: &str) -> Vec<&'t str> {
    let head = format!("utsig {marker}");
    let mut lines = text.lines().skip_while(|line| *line != head);
    assert!(lines.next().is_some(), "no {head:?} in\n{text}");
    lines.take_while(|line| !line.starts_with("utsig ")).collect()
}

fn number(word: &str, line: &str) -> f64 {
    word.parse().unwrap_or_else(|e| panic!("{word:?} in {line:?}: {e}"))
}

/// One stage of a reported path with its sigma row: the pin it ends on, the pin's edge
/// ('^' or 'v') and the sigma.
#[derive(Debug)]
struct Stage {
    pin: String,
    edge: char,
    sigma: f64,
}

/// The stages with a sigma row, and the data arrival time, of a report_checks path.
fn path(lines: &[&str]) -> (Vec<Stage>, f64) {
    let mut stages = Vec::new();
    for (n, line) in lines.iter().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.last() != Some(&"sigma") {
            continue;
        }
        assert_eq!(words.len(), 2, "a sigma row holds one number: {line:?}");
        let next: Vec<&str> = lines.get(n + 1).unwrap_or_else(|| panic!("nothing after {line:?}")).split_whitespace().collect();
        let at = next.iter().position(|w| *w == "^" || *w == "v").unwrap_or_else(|| panic!("no edge in {next:?}"));
        stages.push(Stage { pin: next[at + 1].to_string(), edge: next[at].chars().next().unwrap(), sigma: number(words[0], line) });
    }
    let arrival = lines
        .iter()
        .find(|line| line.trim_end().ends_with("data arrival time"))
        .map(|line| number(line.split_whitespace().next().unwrap(), line))
        .unwrap_or_else(|| panic!("no data arrival time in\n{}", lines.join("\n")));
    (stages, arrival)
}

/// The arcs of a report_dcalc: output edge, mean delay and the delay sigma under `label`.
fn dcalc(lines: &[&str], label: &str) -> Vec<(char, f64, f64)> {
    let mut arcs = Vec::new();
    let mut edge = None;
    let mut delay = None;
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            [_, "^" | "v", "->", _, out @ ("^" | "v")] => edge = out.chars().next(),
            ["Delay", "=", value] => delay = Some(number(value, line)),
            ["Delay", name, "=", value] if name == label => {
                let (Some(edge), Some(delay)) = (edge.take(), delay.take()) else { panic!("{line:?} before its arc and delay") };
                arcs.push((edge, delay, number(value, line)));
            }
            _ => {}
        }
    }
    arcs
}

fn temporary_folder() -> PathBuf {
    let folder = std::env::temp_dir().join(format!("utsig-lvf-sta-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Digits the script asks OpenSTA for; a printed number is within half a unit of the last.
const PRINTED: f64 = 1e-6;

#[test]
fn opensta_carries_the_written_sigma_along_the_path() {
    let folder = temporary_folder();
    let library = folder.join(library_file_name("tt_025C_1v80"));
    std::fs::write(&library, write_library(&header(), &cells_with_lvf()).unwrap()).unwrap();

    // Without POCV there is no sigma row.
    let scalar = run_sta(&library, "scalar");
    for side in ["max", "min"] {
        let (stages, _) = path(&section(&scalar, &format!("path {side}")));
        assert!(stages.is_empty(), "{side} path in scalar mode: {stages:?}\n{scalar}");
    }

    // With POCV each stage shows the sigma of its side's table, and the arrival is the sum of
    // the means moved by the quantile times the root-sum-square of the sigmas.
    let normal = run_sta(&library, "normal");
    let quantile: f64 = normal
        .lines()
        .find_map(|line| line.strip_prefix("utsig pocv_quantile "))
        .map(|value| number(value, value))
        .unwrap_or_else(|| panic!("no quantile in\n{normal}"));
    assert!(quantile > 0.0, "{quantile}");
    for (side, label, share, sign) in [("max", "sigma(late)", LATE_SHARE, 1.0), ("min", "sigma(early)", EARLY_SHARE, -1.0)] {
        let (stages, arrival) = path(&section(&normal, &format!("path {side}")));
        let pins: Vec<&str> = stages.iter().map(|stage| stage.pin.as_str()).collect();
        assert_eq!(pins, ["clock_buffer/X", "flop/Q"], "{side} path, stages with a sigma row\n{normal}");
        let (mut mean, mut variance) = (0.0, 0.0);
        for stage in &stages {
            let instance = stage.pin.split('/').next().unwrap();
            let arcs = dcalc(&section(&normal, &format!("dcalc {side} {instance}")), label);
            let &(_, delay, sigma) = arcs
                .iter()
                .find(|(edge, _, _)| *edge == stage.edge)
                .unwrap_or_else(|| panic!("{side}: no {} arc of {instance} in {arcs:?}\n{normal}", stage.edge));
            let at = format!("{side} path, {} {}: delay {delay}, {label} {sigma}, sigma row {}", stage.pin, stage.edge, stage.sigma);
            assert!(stage.sigma > 0.0, "{at}\n{normal}");
            assert!((stage.sigma - sigma).abs() <= PRINTED, "{at}\n{normal}");
            assert!((sigma - share * delay).abs() <= PRINTED, "{at}: not {share} of the delay\n{normal}");
            mean += delay;
            variance += sigma * sigma;
        }
        let expected = mean + sign * quantile * variance.sqrt();
        assert!((arrival - expected).abs() <= 4.0 * PRINTED, "{side} arrival {arrival}, expected {expected}\n{normal}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

/// The stages of a path that carry sigma in a committed library, each equal to its arc's sigma.
/// OpenSTA shows a zero sigma row for a stage whose cell has no LVF.
fn committed_stages(library: &str, side: &str, label: &str) -> Vec<String> {
    let library = Path::new(ROOT).join(library);
    let normal = run_sta_on(&library, "buffered_dfrtp_2.v", "normal");
    let (stages, _) = path(&section(&normal, &format!("path {side}")));
    // A stage of a cell without LVF shows a zero sigma row
    let stages: Vec<Stage> = stages.into_iter().filter(|stage| stage.sigma != 0.0).collect();
    for stage in &stages {
        let instance = stage.pin.split('/').next().unwrap();
        let arcs = dcalc(&section(&normal, &format!("dcalc {side} {instance}")), label);
        let &(_, _, sigma) = arcs.iter().find(|(edge, _, _)| *edge == stage.edge).unwrap_or_else(|| panic!("{side}: no {} arc of {instance}\n{normal}", stage.edge));
        assert!(stage.sigma > 0.0 && (stage.sigma - sigma).abs() <= PRINTED, "{side} {}: sigma row {}, {label} {sigma}\n{normal}", stage.pin, stage.sigma);
    }
    stages.into_iter().map(|stage| stage.pin).collect()
}

#[test]
fn opensta_reads_the_committed_libraries_with_pocv() {
    for (side, label) in [("max", "sigma(late)"), ("min", "sigma(early)")] {
        // The --full library: both stages carry sigma
        assert_eq!(committed_stages("lib/tt-full/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib", side, label), ["clock_buffer/X", "flop/Q"], "{side}");
        // CI's library: dfrtp_2 has no LVF there
        assert_eq!(committed_stages("lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib", side, label), ["clock_buffer/X"], "{side}");
    }
}
