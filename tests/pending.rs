//! signoff/pending, the one list of unmet figures: an accuracy check never stands on it (the
//! kit-table median, the arcs at and between grid points, sigma at unseen points, timed paths).
//! A built accuracy check that misses fails CI; only one not built yet may be listed, as such.

use std::path::Path;

/// signoff's checks that judge accuracy; no row may name them.
const SIGNOFF_ACCURACY: &[&str] = &["reference", "arcs"];
/// The project's own accuracy checks: a row may stand for one only while it is not built.
const OWN_ACCURACY: &[&str] = &[
    "spec:sigma-vs-monte-carlo",
    "spec:transition-sigma-vs-monte-carlo",
    "spec:aocv-depth-3-and-6",
    "spec:opensta-two-flop-path",
];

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

/// The rows that break the rule, each with why.
fn accuracy_rows(rows: &[(String, String)]) -> Vec<String> {
    let mut wrong = Vec::new();
    for (key, reason) in rows {
        let parts: Vec<&str> = key.splitn(3, ':').collect();
        if parts.len() >= 2 && SIGNOFF_ACCURACY.contains(&parts[1]) {
            wrong.push(format!("{key}: signoff's {} check judges accuracy and cannot be pending", parts[1]));
        }
        if OWN_ACCURACY.contains(&key.as_str()) && !reason.starts_with("not built yet:") {
            wrong.push(format!("{key}: an accuracy check stands on the list for a reason other than not being built"));
        }
    }
    wrong
}

#[test]
fn no_accuracy_check_is_pending() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let text = std::fs::read_to_string(&path).expect("signoff/pending");
    let rows = rows(&text).unwrap();
    assert!(!rows.is_empty());
    let wrong = accuracy_rows(&rows);
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn the_rule_catches_each_kind_of_row() {
    let listed = rows("utsig:reference:tt/extracted  5% over the bound\nutsig:arcs:sky130_fd_sc_hd__clkbuf_4/tt/A-X/cell_rise  misses by 6%\n").unwrap();
    assert_eq!(accuracy_rows(&listed).len(), 2);
    let own = rows("spec:sigma-vs-monte-carlo  misses by 12% on dlxtn_1\nspec:aocv-depth-3-and-6  not built yet: the chain check\n").unwrap();
    assert_eq!(accuracy_rows(&own).len(), 1);
    let fine = rows("utsig:liberty:sky130_fd_sc_hd__dlxtn_1/tt/present  not characterised yet: later\n").unwrap();
    assert!(accuracy_rows(&fine).is_empty());
    // A garbled list fails: a key alone, or a reason of fewer than three words.
    assert!(rows("spec:device-layer\n").is_err());
    assert!(rows("spec:device-layer  not built\n").is_err());
}
