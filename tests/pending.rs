//! signoff/pending holds no accuracy check, except one of ours whose command is not built yet.

use std::path::Path;
use std::process::Command;
use utsig::check::accuracy::{classify, KeyKind, Runner};
use utsig::check::full_digest::named_commits;

const NOT_BUILT: &str = "not built yet:";

/// The rows of a pending list: (key, reason).
fn rows(text: &str) -> Result<Vec<(String, String)>, String> {
    let mut found = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).ok_or_else(|| format!("line {}: a key with no reason", number + 1))?;
        if reason.split_whitespace().count() < 3 {
            return Err(format!("line {}: {key} needs a reason of three words or more", number + 1));
        }
        found.push((key.to_string(), reason.trim().to_string()));
    }
    Ok(found)
}

/// Whether a reason speaks of a measured miss: a word "miss", "misses" or "missed", or a
/// figure in %, ps or ns.
fn states_a_miss(reason: &str) -> bool {
    let lower = reason.to_lowercase();
    let words = lower.split(|c: char| !c.is_ascii_alphanumeric());
    if words.clone().any(|word| matches!(word, "miss" | "misses" | "missed")) {
        return true;
    }

    let bytes = lower.as_bytes();
    for (index, byte) in bytes.iter().enumerate() {
        let next = bytes.get(index + 1).copied();
        if !byte.is_ascii_digit() || next.is_some_and(|c| c.is_ascii_digit() || c == b'.') {
            continue;
        }
        let after = lower[index + 1..].trim_start();
        if after.starts_with('%') {
            return true;
        }
        for unit in ["ps", "ns"] {
            if after.strip_prefix(unit).is_some_and(|tail| !tail.starts_with(|c: char| c.is_ascii_alphanumeric())) {
                return true;
            }
        }
    }
    false
}

/// Whether `utsig COMMAND` exists, asked of the built binary through its --help. Anything but
/// clap's help or its "unrecognized subcommand" is an error, never an answer.
fn command_exists(command: &str) -> Result<bool, String> {
    let output = Command::new(env!("CARGO_BIN_EXE_utsig"))
        .args(command.split_whitespace())
        .arg("--help")
        .output()
        .map_err(|error| format!("utsig {command} --help: {error}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    match output.status.code() {
        Some(0) if stdout.contains(&format!("Usage: utsig {command}")) => Ok(true),
        Some(2) if stderr.contains("unrecognized subcommand") => Ok(false),
        _ => Err(format!("utsig {command} --help gave {} and neither its help nor an unknown subcommand:\n{stdout}{stderr}", output.status)),
    }
}

/// The rows that break the rule, each with why.
fn wrong_rows(rows: &[(String, String)], exists: &dyn Fn(&str) -> Result<bool, String>) -> Vec<String> {
    let mut wrong = Vec::new();
    for (key, reason) in rows {
        match classify(key) {
            Err(error) => wrong.push(error),
            Ok(KeyKind::SignoffOther) | Ok(KeyKind::Bench) => {}
            Ok(KeyKind::Release) => {
                if named_commits(reason).is_empty() {
                    wrong.push(format!("{key}: a release row names the commit of the last --full run"));
                }
            }
            Ok(KeyKind::Miss) | Ok(KeyKind::LeftOut) => {
                if !states_a_miss(reason) {
                    wrong.push(format!("{key}: a listed miss states what it measured"));
                }
            }
            Ok(KeyKind::Part) => {
                if !reason.starts_with(NOT_BUILT) {
                    wrong.push(format!("{key}: a part of the specification stands here only as \"{NOT_BUILT}\""));
                }
            }
            Ok(KeyKind::Accuracy(check)) => {
                let Runner::Utsig(command) = check.runner else {
                    wrong.push(format!("{key}: {} is signoff's accuracy check and cannot be pending", check.name));
                    continue;
                };
                if !reason.starts_with(NOT_BUILT) {
                    wrong.push(format!("{key}: {} stands here only as \"{NOT_BUILT}\"", check.name));
                }
                if !reason.contains(&format!("`utsig {command}`")) {
                    wrong.push(format!("{key}: the reason must name the command `utsig {command}`"));
                }
                if states_a_miss(reason) {
                    wrong.push(format!("{key}: the reason speaks of a measured miss"));
                }
                match exists(command) {
                    Ok(false) => {}
                    Ok(true) => wrong.push(format!("{key}: `utsig {command}` exists, so {} is built and must pass", check.name)),
                    Err(error) => wrong.push(format!("{key}: {error}")),
                }
            }
        }
    }
    wrong
}

fn never_built(_: &str) -> Result<bool, String> {
    Ok(false)
}

fn always_built(_: &str) -> Result<bool, String> {
    Ok(true)
}

#[test]
fn the_pending_list_holds_no_accuracy_check() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let text = std::fs::read_to_string(&path).expect("signoff/pending");
    let rows = rows(&text).unwrap();
    assert!(!rows.is_empty());
    let wrong = wrong_rows(&rows, &command_exists);
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn rows_that_walked_round_the_old_guard_fail() {
    for line in [
        "spec:sigma-vs-monte-carlo:dfrtp_2 misses by 12%",
        "spec:sigma-vs-mc not built yet: `utsig check sigma`, the paired Monte Carlo check",
        "spec:kit-table-median not built yet: the median against the kit's tables",
        "utsig:rebuilt:lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib figures differ by 3%",
        "spec:sigma-vs-monte-carlo not built yet: though it runs and misses by 12%",
    ] {
        let wrong = wrong_rows(&rows(line).unwrap(), &command_exists);
        assert!(!wrong.is_empty(), "{line}");
    }
}

#[test]
fn an_accuracy_row_stands_only_while_its_command_is_missing() {
    let good = "spec:pocv-c-vs-monte-carlo not built yet: `utsig check pocv`, each C against the paired estimate";
    let listed = rows(good).unwrap();
    assert!(wrong_rows(&listed, &never_built).is_empty());
    assert_eq!(wrong_rows(&listed, &always_built).len(), 1);
    assert!(wrong_rows(&listed, &command_exists).is_empty());

    // Each of these breaks exactly one rule.
    for line in [
        "spec:pocv-c-vs-monte-carlo not built: `utsig check pocv`, C against Monte Carlo",
        "spec:pocv-c-vs-monte-carlo not built yet: C against the paired estimate",
        "spec:pocv-c-vs-monte-carlo not built yet: `utsig check pocv`, missed dfrtp_2",
        "spec:pocv-c-vs-monte-carlo not built yet: `utsig check pocv` gives 12 %",
        "spec:pocv-c-vs-monte-carlo not built yet: `utsig check pocv` is off by 0.6ps",
        "spec:pocv-c-vs-monte-carlo:dfrtp_2 not built yet: `utsig check pocv` 1.2 ns late",
    ] {
        let wrong = wrong_rows(&rows(line).unwrap(), &never_built);
        assert_eq!(wrong.len(), 1, "{line}: {wrong:?}");
    }
}

#[test]
fn signoff_accuracy_checks_never_stand() {
    for line in [
        "utsig:reference:tt/extracted  5% over the bound",
        "utsig:arcs:sky130_fd_sc_hd__clkbuf_4/tt/A-X/cell_rise  not built yet: the arc",
        "*:arcs  not built yet: every arc",
        "utsig:goals  not built yet: every goal",
        "utsig:spec:sigma  not built yet: the bench",
    ] {
        assert_eq!(wrong_rows(&rows(line).unwrap(), &never_built).len(), 1, "{line}");
    }
}

#[test]
fn parts_and_other_checks_pass_as_they_should() {
    let fine = rows(
        "utsig:liberty:sky130_fd_sc_hd__dlxtn_1/tt/present  not characterised yet: later\n\
         utsig:goals:runtime_s  12% over the goal\n\
         spec:device-layer  not built yet: the device sweeps\n",
    )
    .unwrap();
    assert!(wrong_rows(&fine, &never_built).is_empty());
    let part = rows("spec:device-layer  built, but the fit misses by 4%\n").unwrap();
    assert_eq!(wrong_rows(&part, &never_built).len(), 1);

    // A built check cannot stand, whatever the row says
    let built = rows("spec:sigma-vs-monte-carlo not built yet: `utsig check sigma`, LVF sigma against the paired estimate\n").unwrap();
    assert_eq!(wrong_rows(&built, &command_exists).len(), 1);

    // A left-out table states its measured error
    let left = rows("left-out:sigma:sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/fall_transition  late misses by 11.2% at slew 0.2 ns\n").unwrap();
    assert!(wrong_rows(&left, &never_built).is_empty());
    let silent = rows("left-out:sigma:sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/fall_transition  taken out for now\n").unwrap();
    assert_eq!(wrong_rows(&silent, &never_built).len(), 1);

    // A listed miss states what it measured
    let listed = rows("miss:device-hand:sky130_fd_pr__nfet_01v8  misses: sigma(Id) is 1.25 of gm x sigma_Vt\n").unwrap();
    assert!(wrong_rows(&listed, &never_built).is_empty());
    let silent = rows("miss:device-hand:sky130_fd_pr__nfet_01v8  the hand formula is first order\n").unwrap();
    assert_eq!(wrong_rows(&silent, &never_built).len(), 1);
}

#[test]
fn a_release_row_names_a_commit() {
    let named = rows("release:tt-full  lib/tt-full/ was written by `utsig run --full` at 48d7c19, before the digest existed\n").unwrap();
    assert!(wrong_rows(&named, &never_built).is_empty());
    for line in ["release:tt-full  written by an earlier run of the full library", "release:tt-full:x  written at 48d7c19 by the full run", "release  written at 48d7c19 by the full run"] {
        assert_eq!(wrong_rows(&rows(line).unwrap(), &never_built).len(), 1, "{line}");
    }
}

#[test]
fn a_garbled_list_fails() {
    assert!(rows("spec:device-layer\n").is_err());
    assert!(rows("spec:device-layer  not built\n").is_err());
    for line in ["device-layer  not built yet: the device sweeps", "spec::x  not built yet: nothing at all", "nokit:arcs:x  not built yet: anything"] {
        assert_eq!(wrong_rows(&rows(line).unwrap(), &never_built).len(), 1, "{line}");
    }
}

#[test]
fn miss_wording() {
    for reason in ["misses by 12%", "3% off", "off by 0.6 ps", "0.6ps", "1.2 ns late", "it MISSED"] {
        assert!(states_a_miss(reason), "{reason}");
    }
    for reason in ["200-sample Monte Carlo", "depths 3 and 6", "sky130_fd_sc_hd__dfrtp_2", "1 +- N*C", "2 pstates", "missing bench"] {
        assert!(!states_a_miss(reason), "{reason}");
    }
}

#[test]
fn the_probe_tells_a_command_from_none() {
    assert_eq!(command_exists("mc"), Ok(true));
    assert_eq!(command_exists("check sigma"), Ok(true));
    assert_eq!(command_exists("check nosuch-check"), Ok(false));
    assert_eq!(command_exists("nosuch"), Ok(false));
}
