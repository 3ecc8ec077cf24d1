//! OpenSTA's slew and load checks on the committed sample library.

use std::path::Path;
use std::process::Command;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const LIBRARY: &str = "lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib";

fn library_text() -> String {
    let path = Path::new(ROOT).join(LIBRARY);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// The number after `name :` on the first line that holds it at or after `from`.
fn attribute(text: &str, from: &str, name: &str) -> f64 {
    let start = text.find(from).unwrap_or_else(|| panic!("{LIBRARY} has no {from}"));
    let value = text[start..]
        .lines()
        .find_map(|line| line.trim().strip_prefix(&format!("{name} :")))
        .unwrap_or_else(|| panic!("{LIBRARY} has no {name} after {from}"));
    value.trim().trim_end_matches(';').trim().parse().unwrap_or_else(|e| panic!("{LIBRARY}: {name} {value:?}: {e}"))
}

/// The library's default_max_transition, which is also the max_transition of D on dfrtp_2.
fn default_max_transition() -> f64 {
    attribute(&library_text(), "library (", "default_max_transition")
}

/// OpenSTA on one of the netlists under tests/cases/sta with `settings` as environment: the
/// violation counts the script prints, by name, and the whole output. Any Warning or Error
/// line fails.
fn sta(script: &str, netlist: &str, settings: &[(&str, f64)]) -> (Vec<(String, usize)>, String) {
    let cases = Path::new(ROOT).join("tests/cases/sta");
    let mut command = Command::new("sta");
    command
        .args(["-no_init", "-exit"])
        .arg(cases.join(script))
        .env("UTSIG_LIBERTY", Path::new(ROOT).join(LIBRARY))
        .env("UTSIG_NETLIST", cases.join(netlist));
    for (name, value) in settings {
        command.env(name, value.to_string());
    }
    let output = command.output().unwrap_or_else(|e| panic!("cannot run sta (OpenSTA) from PATH: {e}; this test needs it"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let report = format!("sta {script} on {netlist} with {settings:?}:\n{text}");
    assert!(output.status.success(), "{report}");
    assert!(!text.lines().any(|l| l.contains("Warning") || l.contains("Error")), "{report}");
    let counts: Vec<(String, usize)> = text
        .lines()
        .filter_map(|l| l.strip_prefix("utsig "))
        .map(|l| {
            let (name, count) = l.split_once(' ').unwrap_or_else(|| panic!("{l:?}\n{report}"));
            (name.to_string(), count.trim().parse().unwrap_or_else(|e| panic!("{l:?}: {e}\n{report}")))
        })
        .collect();
    assert!(!counts.is_empty(), "no violation count in the output\n{report}");
    (counts, report)
}

fn two_flops(input_transition: f64) -> (usize, String) {
    let (counts, report) = sta("max_slew.tcl", "two_flops.v", &[("UTSIG_INPUT_TRANSITION", input_transition)]);
    assert_eq!(counts.len(), 1, "{report}");
    (counts[0].1, report)
}

#[test]
fn a_slow_input_edge_on_d_is_a_max_slew_violation() {
    let limit = default_max_transition();
    assert_eq!(limit, 1.5, "the sample's slew limit is the kit grid's largest input transition");

    let (count, report) = two_flops(3.0);
    assert_eq!(count, 1, "{report}");
    let row: Vec<&str> = report
        .lines()
        .find(|l| l.trim_start().starts_with("first/D "))
        .unwrap_or_else(|| panic!("first/D is not reported\n{report}"))
        .split_whitespace()
        .collect();
    assert_eq!(row, ["first/D", "1.50", "3.00", "-1.50", "(VIOLATED)"], "{report}");

    let (count, report) = two_flops(limit + 0.01);
    assert_eq!(count, 1, "{report}");
}

#[test]
fn an_input_edge_within_the_limit_is_no_violation() {
    for input_transition in [1.0, default_max_transition()] {
        let (count, report) = two_flops(input_transition);
        assert_eq!(count, 0, "{report}");
        assert!(!report.contains("VIOLATED"), "{report}");
    }
}

/// At max_capacitance and the slowest input edge the pins allow, Q's transition stays within
/// its max_transition; one percent more load passes both limits.
#[test]
fn max_capacitance_and_max_transition_agree_on_q() {
    let text = library_text();
    let max_capacitance = attribute(&text, "cell (\"sky130_fd_sc_hd__dfrtp_2\")", "max_capacitance");
    let limit = default_max_transition();
    let counts = |load: f64| {
        sta("load_limit.tcl", "one_flop.v", &[("UTSIG_INPUT_TRANSITION", limit), ("UTSIG_LOAD", load)])
    };

    let (found, report) = counts(max_capacitance);
    assert_eq!(
        found,
        [("max_slew_violations".to_string(), 0), ("max_capacitance_violations".to_string(), 0)],
        "{report}"
    );
    let (found, report) = counts(1.01 * max_capacitance);
    assert_eq!(
        found,
        [("max_slew_violations".to_string(), 1), ("max_capacitance_violations".to_string(), 1)],
        "{report}"
    );
    assert!(report.lines().any(|l| l.trim_start().starts_with("flop/Q ") && l.contains("VIOLATED")), "{report}");
}
