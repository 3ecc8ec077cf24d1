//! The accuracy checks, with what runs each, and the other keys signoff/pending may hold.

/// What runs an accuracy check.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Runner {
    /// One of signoff's own checks, judged by `signoff run`.
    Signoff,
    /// A `utsig` subcommand, by its words after `utsig` (for example `check sigma`).
    Utsig(&'static str),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct AccuracyCheck {
    pub name: &'static str,
    /// Every pending key that starts with this one belongs to the check.
    pub key: &'static str,
    pub runner: Runner,
}

const fn signoff(name: &'static str, key: &'static str) -> AccuracyCheck {
    AccuracyCheck { name, key, runner: Runner::Signoff }
}

const fn utsig(name: &'static str, key: &'static str, command: &'static str) -> AccuracyCheck {
    AccuracyCheck { name, key, runner: Runner::Utsig(command) }
}

/// An accuracy check may stand on signoff/pending only as not built yet, and only while its
/// command does not exist. signoff's never can.
pub const ACCURACY_CHECKS: &[AccuracyCheck] = &[
    // signoff's
    signoff("delays, slews, constraints, capacitance, energy and leakage against ngspice", "utsig:arcs"),
    signoff("kit-table median", "utsig:reference"),
    signoff("committed Liberty against the library just built", "utsig:rebuilt"),
    signoff("specification rows over mismatch", "utsig:spec"),
    signoff("kit-table median bound on constraints", "utsig:goals:kit_median_error"),
    signoff("kit-table median, under the project's own key", "spec:kit-table-median"),

    // our own
    utsig("device LUT at unseen (W, L) points", "spec:device-lut-at-unseen-points", "check device-lut"),
    utsig("LVF sigma against Monte Carlo", "spec:sigma-vs-monte-carlo", "check sigma"),
    utsig("transition sigma against Monte Carlo", "spec:transition-sigma-vs-monte-carlo", "check sigma"),
    utsig("Monte Carlo mean against the Liberty nominal", "spec:mean-vs-nominal", "check mean"),
    utsig("early/late order", "spec:early-late-order", "check order"),
    utsig("AOCV at depths 3 and 6", "spec:aocv-depth-3-and-6", "check aocv"),
    utsig("AOCV formula against a hand calculation of derate(4)", "spec:aocv-formula", "check aocv-formula"),
    utsig("POCV C against Monte Carlo", "spec:pocv-c-vs-monte-carlo", "check pocv"),
    utsig("SDC derates against a hand calculation", "spec:sdc-derates", "check sdc"),
    utsig("timed OpenSTA path against ngspice", "spec:opensta-two-flop-path", "check path"),
];

/// signoff's checks of a models library that judge no accuracy.
pub const SIGNOFF_OTHER_CHECKS: &[&str] = &["lock", "logic", "liberty", "goals", "faults"];

/// The project's own keys that are not accuracy checks, each matched exactly.
pub const SPEC_PARTS: &[&str] = &[
    // stages and writers
    "spec:device-layer",
    "spec:sensitivity-sigma",
    "spec:lvf-tables",
    "spec:dfrtp_2-constraints",
    "spec:constraint-outcome-search",
    "spec:pocv-file",
    "spec:aocv-table",
    "spec:unit-test-144ps",
    "spec:yosys-mapping",

    // planted faults
    "spec:fault-early-late-swapped",
    "spec:fault-sigma-ns-as-ps",
    "spec:fault-sqrt-n-as-n",
    "spec:fault-clock-inverter-long",

    // corners and more cells
    "spec:corner-ss",
    "spec:corner-ff",
    "spec:hdll-twins",
    "spec:path-based-depth",

    // run cost
    "spec:ci-budget-seven-cells",
];

/// Bounds of the benchmarks in benches/ that are not met yet, each matched exactly. A benchmark
/// judges speed, never accuracy.
pub const BENCH_BOUNDS: &[&str] = &["bench:mc-pool-wall-ratio"];

/// Self-made cases that miss and stay in as listed misses, by key prefix; the item after the
/// prefix names what missed (`miss:device-hand:sky130_fd_pr__nfet_01v8`). The check that runs
/// the case reads the row, and fails on a miss that is not listed and on a row under which
/// nothing misses.
pub const LISTED_MISSES: &[&str] = &["miss:device-hand:", "miss:order-bound:", "miss:step-probe:"];

/// A table left out of the shipped library after a gate missed it (`left-out:sigma:...`), as
/// signoff/left_out.toml lists it.
pub const LEFT_OUT_PREFIX: &str = crate::left_out::PENDING_PREFIX;

/// The row that lets the --full library stand while its inputs differ from its report's
/// (`release:tt-full`); `utsig check full-digest` judges it.
pub const RELEASE_PREFIX: &str = crate::check::full_digest::RELEASE_PREFIX;

/// What a pending key stands for.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum KeyKind {
    Accuracy(&'static AccuracyCheck),
    /// A signoff check that judges no accuracy (`utsig:liberty:...`).
    SignoffOther,
    /// A part not built yet (`spec:lvf-tables`).
    Part,
    /// A benchmark bound not met yet (`bench:mc-pool-wall-ratio`).
    Bench,
    /// A self-made case that misses (`miss:device-hand:...`).
    Miss,
    /// A table left out after a gate missed it (`left-out:sigma:CELL/ARC/TIMING_TYPE/TABLE`).
    LeftOut,
    /// A --full library older than its inputs, named by the commit of its run (`release:tt-full`).
    Release,
}

/// Sorts a pending key. signoff's keys are NAME:CHECK or NAME:CHECK:ITEM with * allowed in NAME
/// and ITEM, so a key with a * or one that stops short of an accuracy key is taken as covering
/// it. A key that names no known check or part is an error, so a near-spelling cannot pass.
pub fn classify(key: &str) -> Result<KeyKind, String> {
    let (name, rest) = key.split_once(':').ok_or_else(|| format!("{key}: a key is NAME:CHECK or NAME:CHECK:ITEM"))?;
    if rest.is_empty() || rest.split(':').any(str::is_empty) {
        return Err(format!("{key}: a key has no empty part"));
    }

    if name == "miss" {
        return match LISTED_MISSES.iter().find(|prefix| key.starts_with(*prefix)) {
            Some(prefix) if key.len() > prefix.len() && !key[prefix.len()..].contains(':') => Ok(KeyKind::Miss),
            _ => Err(format!("{key}: no such listed miss (known: {})", LISTED_MISSES.join(", "))),
        };
    }

    if name == "left-out" {
        let mut parts = rest.splitn(2, ':');
        let (gate, item) = (parts.next().unwrap_or_default(), parts.next().unwrap_or_default());
        return if crate::left_out::GATES.contains(&gate) && item.split('/').count() == 4 && !item.split('/').any(str::is_empty) {
            Ok(KeyKind::LeftOut)
        } else {
            Err(format!("{key}: a left-out table is left-out:GATE:CELL/RELATED->PIN/TIMING_TYPE/TABLE with GATE one of {:?}", crate::left_out::GATES))
        };
    }

    if name == "release" {
        return if rest.contains(':') { Err(format!("{key}: a release row is release:ITEM, for example {RELEASE_PREFIX}tt-full")) } else { Ok(KeyKind::Release) };
    }

    if name == "bench" {
        return if BENCH_BOUNDS.contains(&key) { Ok(KeyKind::Bench) } else { Err(format!("{key}: no such benchmark bound")) };
    }

    let full = if name == "spec" {
        key.to_string()
    } else if glob_matches(name, "utsig") {
        format!("utsig:{rest}")
    } else {
        return Err(format!("{key}: {name} is neither utsig, the name signoff runs under, nor spec, bench, miss, left-out or release"));
    };

    if let Some(check) = ACCURACY_CHECKS.iter().find(|check| covers(&full, check.key)) {
        return Ok(KeyKind::Accuracy(check));
    }
    if name == "spec" {
        return if SPEC_PARTS.contains(&key) {
            Ok(KeyKind::Part)
        } else {
            Err(format!("{key}: no such part or check of the specification"))
        };
    }
    let check = rest.split(':').next().unwrap_or_default();
    if SIGNOFF_OTHER_CHECKS.contains(&check) {
        Ok(KeyKind::SignoffOther)
    } else {
        Err(format!("{key}: {check} is not a check of signoff's models kind"))
    }
}

/// Whether pending key `row` can stand for anything under accuracy key `key`.
fn covers(row: &str, key: &str) -> bool {
    let mut row_chars = row.chars();
    let mut key_chars = key.chars();
    loop {
        match (row_chars.next(), key_chars.next()) {
            (Some('*'), _) => return true,
            (_, None) => return true,
            (None, Some(next)) => return next == ':',
            (Some(a), Some(b)) if a != b => return false,
            _ => {}
        }
    }
}

/// A glob with * only, as signoff reads the NAME of a key.
fn glob_matches(pattern: &str, text: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == text,
        Some((head, tail)) => {
            let Some(remainder) = text.strip_prefix(head) else {
                return false;
            };
            (0..=remainder.len()).any(|start| remainder.is_char_boundary(start) && glob_matches(tail, &remainder[start..]))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn accuracy_key(key: &str) -> &'static str {
        match classify(key) {
            Ok(KeyKind::Accuracy(check)) => check.key,
            other => panic!("{key}: {other:?}"),
        }
    }

    #[test]
    fn keys_are_unique() {
        for (index, check) in ACCURACY_CHECKS.iter().enumerate() {
            for other in &ACCURACY_CHECKS[index + 1..] {
                assert!(!covers(check.key, other.key) && !covers(other.key, check.key), "{} and {}", check.key, other.key);
            }
        }
        // `utsig check sigma` judges the delay and the transition sigma in the same runs
        let sigma: Vec<&str> = ACCURACY_CHECKS.iter().filter(|check| check.runner == Runner::Utsig("check sigma")).map(|check| check.key).collect();
        assert_eq!(sigma, ["spec:sigma-vs-monte-carlo", "spec:transition-sigma-vs-monte-carlo"]);
    }

    #[test]
    fn left_out_keys() {
        assert_eq!(classify("left-out:sigma:sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/fall_transition"), Ok(KeyKind::LeftOut));
        for wrong in ["left-out:sigma", "left-out:pocv:c/A->X/combinational/cell_rise", "left-out:sigma:c/A->X/cell_rise", "left-out:sigma:c/A->X//cell_rise"] {
            assert!(classify(wrong).is_err(), "{wrong}");
        }
    }

    #[test]
    fn release_keys() {
        assert_eq!(classify("release:tt-full"), Ok(KeyKind::Release));
        for wrong in ["release", "release:", "release:tt-full:x", "releases:tt-full", "spec:release"] {
            assert!(classify(wrong).is_err(), "{wrong}");
        }
        assert!(!SPEC_PARTS.iter().any(|part| part.contains("digest")));
    }

    #[test]
    fn no_part_falls_under_an_accuracy_check() {
        for part in SPEC_PARTS {
            assert_eq!(classify(part), Ok(KeyKind::Part), "{part}");
        }
        for check in SIGNOFF_OTHER_CHECKS {
            assert_eq!(classify(&format!("utsig:{check}:x")), Ok(KeyKind::SignoffOther), "{check}");
        }
        for bound in BENCH_BOUNDS {
            assert_eq!(classify(bound), Ok(KeyKind::Bench), "{bound}");
        }
        assert!(classify("bench:mc-pool-ratio").is_err());
        assert!(classify("bench:sigma-vs-monte-carlo").is_err());

        // Listed misses: a known prefix and one item after it
        assert_eq!(classify("miss:device-hand:sky130_fd_pr__nfet_01v8"), Ok(KeyKind::Miss));
        for wrong in ["miss:device-hand:", "miss:device-hand", "miss:device-hands:x", "miss:device-hand:x:y", "miss:sigma-vs-monte-carlo"] {
            assert!(classify(wrong).is_err(), "{wrong}");
        }
    }

    #[test]
    fn accuracy_by_prefix() {
        assert_eq!(accuracy_key("spec:sigma-vs-monte-carlo"), "spec:sigma-vs-monte-carlo");
        assert_eq!(accuracy_key("spec:sigma-vs-monte-carlo:dfrtp_2"), "spec:sigma-vs-monte-carlo");
        assert_eq!(accuracy_key("spec:sigma-vs-monte-carlo-early"), "spec:sigma-vs-monte-carlo");
        assert_eq!(accuracy_key("spec:transition-sigma-vs-monte-carlo"), "spec:transition-sigma-vs-monte-carlo");
        assert_eq!(accuracy_key("utsig:rebuilt:lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib"), "utsig:rebuilt");
        assert_eq!(accuracy_key("utsig:arcs:sky130_fd_sc_hd__clkbuf_4/tt/A-X/cell_rise"), "utsig:arcs");
        assert_eq!(accuracy_key("utsig:goals:kit_median_error_tt_constraints_pct"), "utsig:goals:kit_median_error");
        assert_eq!(accuracy_key("spec:kit-table-median"), "spec:kit-table-median");
    }

    #[test]
    fn wildcards_and_whole_checks_cover_accuracy() {
        assert_eq!(accuracy_key("*:arcs:x"), "utsig:arcs");
        assert_eq!(accuracy_key("ut*:reference"), "utsig:reference");
        assert_eq!(accuracy_key("utsig:goals"), "utsig:goals:kit_median_error");
        assert_eq!(accuracy_key("utsig:goals:*"), "utsig:goals:kit_median_error");
        assert_eq!(accuracy_key("spec:sigma-vs-*"), "spec:sigma-vs-monte-carlo");
        assert_eq!(classify("utsig:goals:runtime_s"), Ok(KeyKind::SignoffOther));
        assert_eq!(classify("*:liberty:x/tt/present"), Ok(KeyKind::SignoffOther));
    }

    #[test]
    fn near_spellings_and_garbled_keys_fail() {
        for key in [
            "spec:sigma-vs-mc",
            "spec:sigma_vs_monte_carlo",
            "spec:device-layers",
            "spec:device-layer:lut",
            "utsig:arc:x",
            "utsig:rebuild",
            "utsig-tt:liberty:x",
            "other:liberty:x",
            "spec",
            "spec:",
            "utsig::x",
            "",
        ] {
            assert!(classify(key).is_err(), "{key}: {:?}", classify(key));
        }
    }

    #[test]
    fn globs() {
        assert!(glob_matches("utsig", "utsig"));
        assert!(glob_matches("*", "utsig"));
        assert!(glob_matches("u*g", "utsig"));
        assert!(glob_matches("*sig*", "utsig"));
        assert!(!glob_matches("utsig*x", "utsig"));
        assert!(!glob_matches("utsi", "utsig"));
    }
}
