//! Which ngspice output lines fail a job: warnings about the deck, and the short list of those
//! that correct decks print and that we accept.

use anyhow::{bail, Result};

/// A line ngspice prints on correct decks, with the reason it does no harm. `text` is the line
/// without its "stdout "/"stderr " prefix, compared ignoring case; `*` stands for any run of
/// characters.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Harmless {
    pub text: &'static str,
    pub reason: &'static str,
}

/// Phrases that mark a line as a warning, lower case. Besides "warning" itself, these are the
/// wordings ngspice uses for trouble that it does not label a warning.
pub const ALARM_WORDS: &[&str] = &[
    "warning",
    "can't find",
    "cannot find",
    "could not find",
    "unknown parameter",
    "no such parameter",
    "floating",
    "singular matrix",
    "timestep too small",
    "gmin stepping",
    "source stepping",
    "simulation(s) aborted",
];

/// What correct decks print that reads as a warning. On ngspice 45 they print none (the full
/// run of utsig.toml and a Monte Carlo of clkbuf_4 on the tt_mm deck, 839 runs), so the
/// list is empty. An entry goes in only with the deck that prints it and the reason it does no
/// harm.
pub const HARMLESS: &[Harmless] = &[];

/// A line without the prefix ngspice's SendChar puts before it.
pub fn bare(line: &str) -> &str {
    line.strip_prefix("stdout ").or_else(|| line.strip_prefix("stderr ")).unwrap_or(line).trim()
}

/// Whether a line reads as a warning, listed or not.
pub fn is_alarm(line: &str) -> bool {
    let lower = bare(line).to_ascii_lowercase();
    ALARM_WORDS.iter().any(|word| lower.contains(word))
}

/// `*` matches any run of characters; everything else matches itself, ignoring case.
pub fn matches(pattern: &str, line: &str) -> bool {
    let pattern = pattern.to_ascii_lowercase();
    let line = line.to_ascii_lowercase();
    let pieces: Vec<&str> = pattern.split('*').collect();
    if pieces.len() == 1 {
        return pattern == line;
    }
    let (first, last) = (pieces[0], pieces[pieces.len() - 1]);
    if !line.starts_with(first) || !line[first.len()..].ends_with(last) {
        return false;
    }
    let mut rest = &line[first.len()..line.len() - last.len()];
    for piece in &pieces[1..pieces.len() - 1] {
        match rest.find(piece) {
            Some(at) => rest = &rest[at + piece.len()..],
            None => return false,
        }
    }
    true
}

/// The entry of `list` that covers `line`, if any.
pub fn covering<'a>(list: &'a [Harmless], line: &str) -> Option<&'a Harmless> {
    let line = bare(line);
    list.iter().find(|entry| matches(entry.text, line))
}

/// A warning line that no entry of `list` covers: the job that printed it fails.
pub fn is_unlisted(list: &[Harmless], line: &str) -> bool {
    is_alarm(line) && covering(list, line).is_none()
}

/// Every entry has a text that reads as a warning (else it could never be needed), a reason of
/// a few words, and no other entry with the same text.
pub fn check(list: &[Harmless]) -> Result<()> {
    for (at, entry) in list.iter().enumerate() {
        if entry.text.trim().is_empty() || entry.text.trim() != entry.text {
            bail!("harmless warning {at} has an empty text or one with spaces at its ends: {:?}", entry.text);
        }
        if !is_alarm(entry.text) {
            bail!("harmless warning {:?} does not read as a warning, so it is never consulted", entry.text);
        }
        if entry.reason.split_whitespace().count() < 3 {
            bail!("harmless warning {:?} gives no reason", entry.text);
        }
        if list[..at].iter().any(|other| other.text.eq_ignore_ascii_case(entry.text)) {
            bail!("harmless warning {:?} is listed twice", entry.text);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &[Harmless] = &[Harmless { text: "Warning: * is ignored here", reason: "the sample entry of this test" }];

    #[test]
    fn the_list_is_well_formed() {
        check(HARMLESS).unwrap();
    }

    #[test]
    fn a_garbled_entry_fails() {
        let empty_reason = [Harmless { text: "Warning: something", reason: "" }];
        assert!(check(&empty_reason).is_err());
        let empty_text = [Harmless { text: "", reason: "a reason of some words" }];
        assert!(check(&empty_text).is_err());
        let not_a_warning = [Harmless { text: "Note: all good", reason: "a reason of some words" }];
        assert!(check(&not_a_warning).is_err());
        let twice = [SAMPLE[0], Harmless { text: "WARNING: * IS IGNORED HERE", reason: "the same entry again" }];
        assert!(check(&twice).is_err());
        check(SAMPLE).unwrap();
    }

    #[test]
    fn warnings_are_found_in_any_case() {
        assert!(is_alarm("stderr warning, can't find model '1.95o1e-16' from line"));
        assert!(is_alarm("stdout Warning: singular matrix:  check node fl2"));
        assert!(is_alarm("WARNING: something"));
        assert!(is_alarm("stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-20: trouble with node \"x\""));
        assert!(is_alarm("stdout Note: Starting dynamic gmin stepping"));
        assert!(!is_alarm("stdout No. of Data Rows : 954"));
        assert!(!is_alarm("stdout Note: Compatibility modes selected: hs a"));
        assert!(!is_alarm("stdout Background thread stopped with timeout = 0"));
    }

    #[test]
    fn listed_and_unlisted() {
        assert!(!is_unlisted(SAMPLE, "stdout Warning: option foo is ignored here"));
        assert!(!is_unlisted(SAMPLE, "stderr WARNING: OPTION FOO IS IGNORED HERE"));
        assert!(is_unlisted(SAMPLE, "stdout Warning: option foo is ignored here, and more"));
        assert!(is_unlisted(SAMPLE, "stderr warning, can't find model 'nosuch' from line"));
        assert!(!is_unlisted(SAMPLE, "stdout Circuit: * rc low-pass"));
    }

    #[test]
    fn patterns() {
        assert!(matches("a*c", "abc"));
        assert!(matches("a*c", "ac"));
        assert!(matches("a*b*c", "axxbyyc"));
        assert!(!matches("a*b*c", "axxc"));
        assert!(!matches("a*c", "abcd"));
        assert!(matches("abc", "ABC"));
        assert!(!matches("abc", "abcd"));
        // The two ends may not share characters.
        assert!(!matches("ab*ba", "aba"));
    }
}
