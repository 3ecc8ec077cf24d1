//! `utsig check full-digest`: the committed --full report's digest against this checkout's inputs.

use crate::config;
use crate::digest::{self, Ngspice, Report, REPORT};
use anyhow::{bail, ensure, Context as _, Result};
use std::path::Path;

/// The key prefix of a release row in signoff/pending.
pub const RELEASE_PREFIX: &str = "release:";

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ReleaseRow {
    pub key: String,
    pub reason: String,
}

/// The release rows of signoff/pending. A release key with no reason is an error.
pub fn release_rows(pending: &str) -> Result<Vec<ReleaseRow>> {
    let mut rows = Vec::new();
    for (index, line) in pending.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        if key.starts_with(RELEASE_PREFIX) {
            ensure!(!reason.trim().is_empty(), "line {}: release row {key} has no reason", index + 1);
            rows.push(ReleaseRow { key: key.to_string(), reason: reason.trim().to_string() });
        }
    }
    Ok(rows)
}

fn hex_words(reason: &str) -> impl Iterator<Item = String> + '_ {
    reason.split(|c: char| !c.is_ascii_alphanumeric()).filter(|word| (7..=40).contains(&word.len()) && word.chars().all(|c| c.is_ascii_hexdigit())).map(str::to_ascii_lowercase)
}

/// The commit hashes a reason names: words of 7 to 40 hex digits with at least one decimal digit.
pub fn named_commits(reason: &str) -> Vec<String> {
    hex_words(reason).filter(|word| word.chars().any(|c| c.is_ascii_digit())).collect()
}

/// Whether a reason names `commit` by its full hash or a short one of 7 digits or more.
pub fn names_commit(reason: &str, commit: &str) -> bool {
    let commit = commit.to_ascii_lowercase();
    hex_words(reason).any(|word| commit.starts_with(&word))
}

/// The verdict on a report against the inputs as they are now. A digest that differs means the
/// committed library may no longer be what the code writes, which may stand only under one
/// `release:` row naming the report's commit, and that row must come off once the digest
/// matches again. Ok carries what to print.
pub fn judge(report: &Report, shown: &str, now: &[digest::Input], rows: &[ReleaseRow]) -> Result<String> {
    if rows.len() > 1 {
        let keys: Vec<&str> = rows.iter().map(|row| row.key.as_str()).collect();
        bail!("signoff/pending holds {} release rows ({}); at most one may stand, naming commit {} of the last --full run", rows.len(), keys.join(", "), report.commit);
    }
    let computed = digest::digest(now);
    let listed: Vec<String> = digest::changes(&report.inputs, now).iter().map(|line| format!("  {line}")).collect();
    let listed = listed.join("\n");
    let short = &report.commit[..7];

    match rows.first() {
        None if computed == report.digest => Ok(format!("the digest of {} inputs, sha256:{computed}, is that of {shown} (the --full run at {short})", now.len())),
        Some(row) if computed == report.digest => {
            bail!("the digest of the inputs matches {shown}, so the committed library is what the code writes; take the row {} off signoff/pending", row.key)
        }
        None => bail!(
            "the inputs differ from those of the --full run at {} ({shown}):\n{listed}\nThe committed library may no longer be what the code writes. Run `utsig run --full` and commit its library and report, or add a `release:` row to signoff/pending that names commit {}",
            report.commit,
            short
        ),
        Some(row) if names_commit(&row.reason, &report.commit) => {
            Ok(format!("the inputs differ from those of the --full run at {short} ({shown}), and {} names that commit:\n{listed}", row.key))
        }
        Some(row) => {
            let named = named_commits(&row.reason);
            let named = if named.is_empty() { "no commit".to_string() } else { format!("commit {}", named.join(", ")) };
            bail!("{} names {named}, but {shown} was written at {}; the row must name the commit of the last --full run. The inputs that differ:\n{listed}", row.key, report.commit)
        }
    }
}

/// Reads the committed report and signoff/pending under the project root and judges them.
/// `ngspice` is asked only once both have been read.
pub fn check(config_path: &Path, ngspice: &dyn Fn() -> Result<Ngspice>) -> Result<String> {
    let config = config::load(config_path)?;
    let folder = format!("{}-full", config.corner);
    let shown = format!("lib/{folder}/{REPORT}");
    let path = config.root.join("lib").join(&folder).join(REPORT);
    let text = match std::fs::read_to_string(&path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => bail!(
            "{shown} does not exist, so nothing tells what the committed library was made from. `utsig run --full` writes it as build/lib/{folder}/{REPORT}; commit it to lib/{folder}/ with the library (a release row does not stand in for it)"
        ),
        Err(error) => return Err(error).with_context(|| format!("cannot read {}", path.display())),
    };
    let report = digest::parse_report(&text).with_context(|| format!("{shown} is not a report of `utsig run --full`"))?;

    let pending_path = config.root.join("signoff").join("pending");
    let pending = std::fs::read_to_string(&pending_path).with_context(|| format!("cannot read {}", pending_path.display()))?;
    let rows = release_rows(&pending).context("signoff/pending")?;

    let now = digest::inputs(config_path, &config, &ngspice()?)?;
    judge(&report, &shown, &now, &rows)
}

pub fn command(config_path: &Path) -> Result<()> {
    println!("{}", check(config_path, &digest::loaded_ngspice)?);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::digest::tests::{commit_report, flip_one_byte, project, COMMIT};
    use std::path::PathBuf;

    fn with_pending(folder: &Path, rows: &str) -> PathBuf {
        std::fs::create_dir_all(folder.join("signoff")).unwrap();
        std::fs::write(folder.join("signoff/pending"), format!("# rows\nspec:pocv-file  not built yet: the POCV file\n{rows}")).unwrap();
        folder.join("utsig.toml")
    }

    fn verdict(folder: &Path, ngspice: &Ngspice, rows: &str) -> Result<String> {
        let config = with_pending(folder, rows);
        let ngspice = ngspice.clone();
        check(&config, &move || Ok(ngspice.clone()))
    }

    const ROW: &str = "release:tt-full  lib/tt-full/ was written by `utsig run --full` at 48d7c19; the deck change after it moves no written digit\n";

    #[test]
    fn a_matching_digest_and_no_release_row_pass() {
        let (folder, ngspice) = project("match");
        commit_report(&folder, &ngspice);
        let said = verdict(&folder, &ngspice, "").unwrap();
        assert!(said.contains("is that of lib/tt-full/full-run.md") && said.contains("48d7c19"), "{said}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_changed_input_passes_under_a_row_naming_the_commit() {
        let (folder, ngspice) = project("differ-row");
        commit_report(&folder, &ngspice);
        flip_one_byte(&folder.join("decks/arc_delay.sp"));
        let said = verdict(&folder, &ngspice, ROW).unwrap();
        assert!(said.contains("decks/arc_delay.sp changed") && said.contains("release:tt-full names that commit"), "{said}");
        let full = ROW.replace("48d7c19", COMMIT);
        verdict(&folder, &ngspice, &full).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_changed_input_and_no_row_fail() {
        let (folder, ngspice) = project("differ");
        commit_report(&folder, &ngspice);
        flip_one_byte(&folder.join("src/sigma/rss.rs"));
        let error = format!("{:#}", verdict(&folder, &ngspice, "").unwrap_err());
        for words in ["src/sigma/rss.rs changed", "Run `utsig run --full`", "`release:` row", "names commit 48d7c19", COMMIT] {
            assert!(error.contains(words), "{words:?} not in: {error}");
        }
        assert!(!error.contains("decks/"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_row_while_the_digest_matches_fails() {
        let (folder, ngspice) = project("row-match");
        commit_report(&folder, &ngspice);
        let error = format!("{:#}", verdict(&folder, &ngspice, ROW).unwrap_err());
        assert!(error.contains("take the row release:tt-full off"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_row_naming_another_commit_or_none_fails() {
        let (folder, ngspice) = project("row-other");
        commit_report(&folder, &ngspice);
        flip_one_byte(&folder.join("utsig.toml"));
        let error = format!("{:#}", verdict(&folder, &ngspice, &ROW.replace("48d7c19", "9b17956")).unwrap_err());
        assert!(error.contains("names commit 9b17956") && error.contains(COMMIT) && error.contains("utsig.toml changed"), "{error}");
        let error = format!("{:#}", verdict(&folder, &ngspice, "release:tt-full  written by an earlier run\n").unwrap_err());
        assert!(error.contains("names no commit"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn two_release_rows_fail() {
        let (folder, ngspice) = project("two-rows");
        commit_report(&folder, &ngspice);
        flip_one_byte(&folder.join("decks/arc_delay.sp"));
        let error = format!("{:#}", verdict(&folder, &ngspice, &format!("{ROW}{}", ROW.replace("tt-full", "tt-full-again"))).unwrap_err());
        assert!(error.contains("2 release rows") && error.contains("release:tt-full-again"), "{error}");
        let error = format!("{:#}", verdict(&folder, &ngspice, "release:tt-full\n").unwrap_err());
        assert!(error.contains("has no reason"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_report_fails_even_under_a_row() {
        let (folder, ngspice) = project("no-report");
        for rows in ["", ROW] {
            let error = format!("{:#}", verdict(&folder, &ngspice, rows).unwrap_err());
            assert!(error.contains("lib/tt-full/full-run.md does not exist") && error.contains("build/lib/tt-full/full-run.md"), "{error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_garbled_report_fails_even_under_a_row() {
        let (folder, ngspice) = project("garbled");
        commit_report(&folder, &ngspice);
        let path = folder.join("lib/tt-full/full-run.md");
        let text = std::fs::read_to_string(&path).unwrap();
        let row = text.lines().find(|line| line.starts_with("| `decks/")).unwrap().to_string();
        std::fs::write(&path, text.replace(&row, &row.replace(" |", " |  |"))).unwrap();
        let error = format!("{:#}", verdict(&folder, &ngspice, ROW).unwrap_err());
        assert!(error.contains("is not a report of `utsig run --full`") && error.contains("a table row is"), "{error}");
        std::fs::write(&path, text.lines().filter(|line| !line.starts_with("digest:")).collect::<Vec<_>>().join("\n")).unwrap();
        let error = format!("{:#}", verdict(&folder, &ngspice, ROW).unwrap_err());
        assert!(error.contains("no digest line"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_netlist_fails_the_check() {
        let (folder, ngspice) = project("check-no-netlist");
        commit_report(&folder, &ngspice);
        std::fs::remove_file(folder.join("build/extracted/sky130_fd_sc_hd__clkbuf_4.spice")).unwrap();
        let error = format!("{:#}", verdict(&folder, &ngspice, ROW).unwrap_err());
        assert!(error.contains("extracted netlist of sky130_fd_sc_hd__clkbuf_4"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn commits_in_a_reason() {
        assert!(names_commit("written at 48d7c19 before the digest", COMMIT));
        assert!(names_commit(&format!("written at {COMMIT}"), COMMIT));
        assert!(names_commit("written at 48D7C19", COMMIT));
        assert!(!names_commit("written at 48d7c1", COMMIT));
        assert!(!names_commit("written at 48d7c19x", COMMIT));
        assert!(!names_commit("written at 9b17956", COMMIT));
        assert_eq!(named_commits("at 48d7c19, not 9b17956 (defaced)"), ["48d7c19", "9b17956"]);
        assert!(named_commits("the accessed deck").is_empty());
    }
}
