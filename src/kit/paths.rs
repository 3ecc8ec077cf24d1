//! Where the kit's files are: the combined ngspice model library, the sky130_fd_sc_hd Liberty
//! and LEF, and every model file a `.lib <combined> <section>` reads (their stamps go into the
//! result cache key).

use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::ffi::OsString;
use std::fs;
use std::path::{Path, PathBuf};

/// A kit on this machine: `<pdk_root>/<pdk>` (for example /opt/pdk and sky130A).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub pdk: String,
}

const COMBINED_LIB: &str = "libs.tech/combined/sky130.lib.spice";
const SC_HD: &str = "libs.ref/sky130_fd_sc_hd";

impl Kit {
    /// Opens `<pdk_root>/<pdk>` and checks that it holds the combined model library
    /// (libs.tech/combined/sky130.lib.spice) and the sky130_fd_sc_hd library folder
    /// (libs.ref/sky130_fd_sc_hd). A missing folder or file fails naming it; a missing kit
    /// folder also lists the kit folders (those with libs.tech or libs.ref) under pdk_root.
    pub fn open(pdk_root: &Path, pdk: &str) -> Result<Kit> {
        if !pdk_root.is_dir() {
            bail!("PDK root folder {} does not exist or is not a folder", pdk_root.display());
        }
        if pdk.is_empty() || pdk.contains('/') {
            bail!("kit name {pdk:?} is not a folder name under {}", pdk_root.display());
        }
        let kit_dir = pdk_root.join(pdk);
        if !kit_dir.is_dir() {
            let found = kit_folders(pdk_root)?;
            let listing = if found.is_empty() {
                "none (no folder there has libs.tech or libs.ref)".to_string()
            } else {
                found.join(", ")
            };
            bail!(
                "kit folder {} does not exist: there is no kit {pdk:?} under {}; kit folders there: {listing}",
                kit_dir.display(),
                pdk_root.display()
            );
        }
        let kit = Kit { pdk_root: pdk_root.to_path_buf(), pdk: pdk.to_string() };
        let combined = kit.combined_lib();
        if !combined.is_file() {
            bail!(
                "kit {pdk} at {} has no combined model library: {} is missing",
                kit_dir.display(),
                combined.display()
            );
        }
        let sc_hd = kit_dir.join(SC_HD);
        if !sc_hd.is_dir() {
            bail!(
                "kit {pdk} at {} has no sky130_fd_sc_hd library: folder {} is missing",
                kit_dir.display(),
                sc_hd.display()
            );
        }
        Ok(kit)
    }

    /// The kit named by the environment: $PDK_ROOT (required) and $PDK (sky130A when unset).
    pub fn from_env() -> Result<Kit> {
        from_vars(std::env::var_os("PDK_ROOT"), std::env::var_os("PDK"))
    }

    fn dir(&self) -> PathBuf {
        self.pdk_root.join(&self.pdk)
    }

    /// libs.tech/combined/sky130.lib.spice, the file decks read by `.lib <file> tt`.
    pub fn combined_lib(&self) -> PathBuf {
        self.dir().join(COMBINED_LIB)
    }

    /// libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner_stem>.lib, e.g. stem "tt_025C_1v80".
    pub fn liberty(&self, corner_stem: &str) -> PathBuf {
        self.dir().join(SC_HD).join("lib").join(format!("sky130_fd_sc_hd__{corner_stem}.lib"))
    }

    /// libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef.
    pub fn lef(&self) -> PathBuf {
        self.dir().join(SC_HD).join("lef").join("sky130_fd_sc_hd.lef")
    }

    /// Every file that `.lib <combined_lib> <section>` reads: the combined library itself, each
    /// `.include`/`.inc` file and each file of a nested `.lib FILE SECTION`, followed recursively.
    /// A relative path is taken from the folder of the file that names it (as ngspice does).
    /// Within a file read whole by `.include`, `.lib NAME ... .endl` blocks are section
    /// definitions and are not read. Paths are canonical (symbolic links resolved), sorted and
    /// deduplicated. An unknown section, a missing file, a section defined twice or left
    /// without `.endl`, and an include cycle are errors.
    pub fn model_files(&self, section: &str) -> Result<Vec<PathBuf>> {
        let mut reader = ModelReader::default();
        let combined = self.combined_lib();
        reader
            .read(&combined, Some(section), None)
            .with_context(|| format!("listing the model files of `.lib {} {section}`", combined.display()))?;
        Ok(reader.files.into_iter().collect())
    }

    /// The corner's Monte Carlo section (`<corner>_mm`) must be the corner's own section with
    /// `.param MC_MM_SWITCH=1` where the corner has 0, line for line. A Monte Carlo point then takes
    /// its nominal on the sampled deck with the switch turned off, and needs no second model load.
    pub fn check_mismatch_section(&self, corner: &str) -> Result<()> {
        let path = self.combined_lib();
        let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        mismatch_section_is_corner_plus_switch(&text, corner).with_context(|| format!("in {}", path.display()))
    }
}

/// The lines of `.lib NAME` ... `.endl` in a model file, trimmed, without blanks and comments.
fn section_lines<'t>(text: &'t str, name: &str) -> Result<Vec<&'t str>> {
    let mut found: Option<Vec<&str>> = None;
    let mut inside = false;
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let word = words[0].to_ascii_lowercase();
        if word == ".lib" && words.len() == 2 && words[1].eq_ignore_ascii_case(name) {
            if found.is_some() {
                bail!("section {name} is defined twice");
            }
            found = Some(Vec::new());
            inside = true;
        } else if word == ".endl" && inside {
            inside = false;
        } else if inside {
            found.as_mut().unwrap().push(line);
        }
    }
    if inside {
        bail!("section {name} has no .endl");
    }
    found.with_context(|| format!("no section {name}"))
}

/// The value of a `.param MC_MM_SWITCH=N` line, if the line is one.
fn mismatch_switch(line: &str) -> Option<&str> {
    let rest = line.strip_prefix(".param").or_else(|| line.strip_prefix(".PARAM"))?;
    let (name, value) = rest.split_once('=')?;
    name.trim().eq_ignore_ascii_case("mc_mm_switch").then(|| value.trim())
}

fn mismatch_section_is_corner_plus_switch(text: &str, corner: &str) -> Result<()> {
    let sampled = format!("{corner}_mm");
    let (plain, drawn) = (section_lines(text, corner)?, section_lines(text, &sampled)?);
    if plain.len() != drawn.len() {
        bail!("sections {corner} and {sampled} have {} and {} lines; they must differ only in MC_MM_SWITCH", plain.len(), drawn.len());
    }
    let mut switches = 0;
    for (ours, theirs) in plain.iter().zip(&drawn) {
        match (mismatch_switch(ours), mismatch_switch(theirs)) {
            (Some("0"), Some("1")) => switches += 1,
            _ if ours == theirs => {}
            _ => bail!("sections {corner} and {sampled} differ in more than MC_MM_SWITCH: {ours:?} against {theirs:?}"),
        }
    }
    if switches != 1 {
        bail!("sections {corner} and {sampled} must differ in exactly one MC_MM_SWITCH line (0 against 1); found {switches}");
    }
    Ok(())
}

fn from_vars(pdk_root: Option<OsString>, pdk: Option<OsString>) -> Result<Kit> {
    let root = match pdk_root {
        Some(root) if !root.is_empty() => PathBuf::from(root),
        _ => bail!("environment variable PDK_ROOT is not set; set it to the folder that holds the kit (e.g. the one with sky130A in it)"),
    };
    let pdk = match pdk {
        None => "sky130A".to_string(),
        Some(name) => name
            .into_string()
            .map_err(|name| anyhow::anyhow!("environment variable PDK is not valid UTF-8: {name:?}"))?,
    };
    if pdk.is_empty() {
        bail!("environment variable PDK is set but empty");
    }
    Kit::open(&root, &pdk)
}

/// Folders under `pdk_root` that hold libs.tech or libs.ref, sorted.
fn kit_folders(pdk_root: &Path) -> Result<Vec<String>> {
    let mut found = Vec::new();
    let entries = fs::read_dir(pdk_root).with_context(|| format!("listing {}", pdk_root.display()))?;
    for entry in entries {
        let entry = entry.with_context(|| format!("listing {}", pdk_root.display()))?;
        let path = entry.path();
        if path.join("libs.tech").is_dir() || path.join("libs.ref").is_dir() {
            found.push(entry.file_name().to_string_lossy().into_owned());
        }
    }
    found.sort();
    Ok(found)
}

/// One SPICE line of interest: a control word and its arguments, with the 1-based line number.
struct Control {
    line: usize,
    word: String,
    args: Vec<String>,
}

/// The dot lines of a model file that decide what it reads, split into its section
/// definitions (`.lib NAME` ... `.endl`) and the lines outside them.
struct ModelFile {
    outside: Vec<Control>,
    sections: BTreeMap<String, Vec<Control>>,
}

fn unquote(arg: &str) -> String {
    arg.trim_matches(|c| c == '"' || c == '\'').to_string()
}

fn parse_model_file(path: &Path, text: &str) -> Result<ModelFile> {
    let mut outside = Vec::new();
    let mut sections: BTreeMap<String, Vec<Control>> = BTreeMap::new();
    // (name, line where it opened, its lines)
    let mut open: Option<(String, usize, Vec<Control>)> = None;
    for (i, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if !line.starts_with('.') {
            continue;
        }
        let mut parts = line.split_whitespace();
        let word = parts.next().unwrap_or("").to_ascii_lowercase();
        let args: Vec<String> = parts.map(unquote).collect();
        let control = Control { line: i + 1, word, args };
        match control.word.as_str() {
            ".lib" if control.args.len() == 1 => {
                if let Some((name, at, _)) = &open {
                    bail!(
                        "{}:{}: section {} opens inside section {name} (opened at line {at})",
                        path.display(),
                        control.line,
                        control.args[0]
                    );
                }
                open = Some((control.args[0].to_ascii_lowercase(), control.line, Vec::new()));
            }
            ".endl" => {
                let Some((name, _, lines)) = open.take() else {
                    bail!("{}:{}: .endl without an open .lib section", path.display(), control.line);
                };
                if sections.insert(name.clone(), lines).is_some() {
                    bail!("{}: section {name} is defined twice", path.display());
                }
            }
            ".include" | ".inc" | ".lib" => {
                let wanted = if control.word == ".lib" { 2 } else { 1 };
                if control.args.len() != wanted {
                    bail!(
                        "{}:{}: {} needs {wanted} argument(s), found {}: {raw:?}",
                        path.display(),
                        control.line,
                        control.word,
                        control.args.len()
                    );
                }
                match &mut open {
                    Some((_, _, lines)) => lines.push(control),
                    None => outside.push(control),
                }
            }
            _ => {}
        }
    }
    if let Some((name, at, _)) = open {
        bail!("{}:{at}: section {name} has no .endl", path.display());
    }
    Ok(ModelFile { outside, sections })
}

#[derive(Default)]
struct ModelReader {
    files: BTreeSet<PathBuf>,
    /// (file, section) pairs already read; None is the whole file.
    done: BTreeSet<(PathBuf, Option<String>)>,
    /// The chain of reads in progress, to catch cycles.
    stack: Vec<(PathBuf, Option<String>)>,
}

impl ModelReader {
    fn read(&mut self, path: &Path, section: Option<&str>, from: Option<(&Path, usize)>) -> Result<()> {
        let canon = fs::canonicalize(path).map_err(|err| match from {
            Some((file, line)) => {
                anyhow::anyhow!("model file {} named at {}:{line} is missing ({err})", path.display(), file.display())
            }
            None => anyhow::anyhow!("model file {} is missing ({err})", path.display()),
        })?;
        let key = (canon.clone(), section.map(|s| s.to_ascii_lowercase()));
        if self.done.contains(&key) {
            return Ok(());
        }
        if self.stack.contains(&key) {
            bail!("include cycle: {} is read again while it is being read", canon.display());
        }
        self.files.insert(canon.clone());
        let bytes = fs::read(&canon).with_context(|| format!("reading model file {}", canon.display()))?;
        let model = parse_model_file(path, &String::from_utf8_lossy(&bytes))?;
        let lines = match &key.1 {
            None => &model.outside,
            Some(name) => match model.sections.get(name) {
                Some(lines) => lines,
                None => {
                    let known: Vec<&str> = model.sections.keys().map(String::as_str).collect();
                    bail!(
                        "section {:?} is not defined in {} (sections there: {})",
                        section.unwrap_or_default(),
                        path.display(),
                        if known.is_empty() { "none".to_string() } else { known.join(", ") }
                    );
                }
            },
        };
        self.stack.push(key.clone());
        let folder = path.parent().unwrap_or(Path::new("."));
        for control in lines {
            let target = folder.join(&control.args[0]);
            let nested = if control.word == ".lib" { Some(control.args[1].as_str()) } else { None };
            self.read(&target, nested, Some((path, control.line)))?;
        }
        self.stack.pop();
        self.done.insert(key);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit")
    }

    #[test]
    fn unknown_kit_fails_naming_it_and_listing_kits() {
        let kit = Kit::from_env().expect("the kit named by PDK_ROOT/PDK must open");
        let err = Kit::open(&kit.pdk_root, "nokit").unwrap_err().to_string();
        assert!(err.contains("nokit"), "{err}");
        assert!(err.contains("kit folders there:"), "{err}");
        assert!(err.contains(&kit.pdk), "{err}");
    }

    #[test]
    fn missing_pdk_root_fails() {
        let err = from_vars(None, None).unwrap_err().to_string();
        assert!(err.contains("PDK_ROOT is not set"), "{err}");
        let err = Kit::open(&cases().join("no_such_root"), "sky130A").unwrap_err().to_string();
        assert!(err.contains("no_such_root"), "{err}");
    }

    #[test]
    fn kit_without_combined_lib_or_sc_hd_fails_naming_it() {
        // tests/cases/kit/pdk_root/partkit has libs.tech/combined but no sky130.lib.spice;
        // tests/cases/kit/pdk_root/halfkit has the combined library but no libs.ref/sky130_fd_sc_hd.
        let root = cases().join("pdk_root");
        let err = Kit::open(&root, "partkit").unwrap_err().to_string();
        assert!(err.contains("sky130.lib.spice is missing"), "{err}");
        let err = Kit::open(&root, "halfkit").unwrap_err().to_string();
        assert!(err.contains("sky130_fd_sc_hd is missing"), "{err}");
        let err = Kit::open(&root, "nokit").unwrap_err().to_string();
        assert!(err.contains("kit folders there: halfkit, partkit"), "{err}");
    }

    #[test]
    fn paths_of_the_kit() {
        let kit = Kit { pdk_root: PathBuf::from("/r"), pdk: "k".into() };
        assert_eq!(kit.combined_lib(), PathBuf::from("/r/k/libs.tech/combined/sky130.lib.spice"));
        assert_eq!(
            kit.liberty("tt_025C_1v80"),
            PathBuf::from("/r/k/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
        );
        assert_eq!(kit.lef(), PathBuf::from("/r/k/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"));
    }

    #[test]
    fn the_mismatch_section_is_the_corner_with_the_switch_on() {
        Kit::from_env().unwrap().check_mismatch_section("tt").unwrap();
        let good = ".lib tt\n.param MC_MM_SWITCH=0\n.include a.spice\n.endl tt\n* sampled\n.lib tt_mm\n.param mc_mm_switch = 1\n.include a.spice\n.endl tt_mm\n";
        mismatch_section_is_corner_plus_switch(good, "tt").unwrap();
        let fails = |text: &str, words: &str| {
            let error = format!("{:#}", mismatch_section_is_corner_plus_switch(text, "tt").unwrap_err());
            assert!(error.contains(words), "{words:?} not in: {error}");
        };
        fails(&good.replace("tt_mm\n.param mc_mm_switch = 1\n.include a.spice", "tt_mm\n.param mc_mm_switch = 1\n.include b.spice"), "differ in more than MC_MM_SWITCH");
        fails(&good.replace(".param mc_mm_switch = 1", ".param MC_MM_SWITCH=0"), "found 0");
        fails(&good.replace(".include a.spice\n.endl tt_mm", ".endl tt_mm"), "have 2 and 1 lines");
        fails(&good.replace(".endl tt_mm\n", ""), "section tt_mm has no .endl");
        fails(&good.replace(".lib tt_mm", ".lib ss_mm"), "no section tt_mm");
        fails(&format!("{good}{good}"), "defined twice");
    }

    #[test]
    fn model_files_of_the_real_kit() {
        let kit = Kit::from_env().unwrap();
        for section in ["tt", "tt_mm"] {
            let files = kit.model_files(section).unwrap();
            assert!(files.iter().any(|f| f.ends_with("continuous/models_fet.spice")), "{section}: {files:?}");
            assert!(files.iter().any(|f| f.ends_with("combined/sky130.lib.spice")));
            let mut sorted = files.clone();
            sorted.sort();
            sorted.dedup();
            assert_eq!(sorted, files);
        }
        let err = format!("{:#}", kit.model_files("nosection").unwrap_err());
        assert!(err.contains("\"nosection\" is not defined"), "{err}");
        assert!(err.contains("tt_mm"), "{err}");
    }

    #[test]
    fn model_files_follow_includes_and_nested_sections() {
        // tests/cases/kit/pdk_root/halfkit/libs.tech/combined/sky130.lib.spice: section good
        // includes a.spice, which includes sub/b.spice (relative to a.spice) and reads section
        // inner of sub/c.spice; a.spice's own section unused (naming missing.spice) is not read.
        let kit = Kit { pdk_root: cases().join("pdk_root"), pdk: "halfkit".into() };
        let files = kit.model_files("good").unwrap();
        let names: Vec<String> = files
            .iter()
            .map(|f| f.strip_prefix(fs::canonicalize(kit.dir()).unwrap()).unwrap().display().to_string())
            .collect();
        assert_eq!(
            names,
            [
                "libs.tech/combined/a.spice",
                "libs.tech/combined/sky130.lib.spice",
                "libs.tech/combined/sub/b.spice",
                "libs.tech/combined/sub/c.spice",
            ]
        );
        let err = format!("{:#}", kit.model_files("broken").unwrap_err());
        assert!(err.contains("missing.spice") && err.contains("is missing"), "{err}");
        let err = format!("{:#}", kit.model_files("loop").unwrap_err());
        assert!(err.contains("include cycle"), "{err}");
        let err = format!("{:#}", kit.model_files("badinner").unwrap_err());
        assert!(err.contains("\"nosuchinner\" is not defined"), "{err}");
    }
}
