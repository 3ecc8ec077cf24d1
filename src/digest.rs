//! The digest of every input that decides the --full library, and the report that carries it.

use crate::config::{self, Config};
use crate::kit::paths::Kit;
use crate::spice::job::hex;
use crate::spice::session::Session;
use anyhow::{bail, ensure, Context as _, Result};
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

/// The report's file name, beside the library in build/lib/CORNER-full/ and lib/CORNER-full/.
pub const REPORT: &str = "full-run.md";

const KIT_PREFIX: &str = "$PDK_ROOT/";
const NGSPICE_LIBRARY: &str = "ngspice:library";
const NGSPICE_VERSION: &str = "ngspice:version";

/// The code that decides the library's tables, with the build script and the locked crates.
pub const STAGE_SOURCES: &[&str] = &[
    // crate and command line
    "build.rs",
    "Cargo.toml",
    "Cargo.lock",
    "src/lib.rs",
    "src/main.rs",
    "src/run.rs",
    "src/config.rs",
    "src/cache.rs",
    "src/files.rs",
    "src/left_out.rs",
    "src/table.rs",

    // ngspice
    "src/spice/mod.rs",
    "src/spice/deck.rs",
    "src/spice/ffi.rs",
    "src/spice/job.rs",
    "src/spice/measure.rs",
    "src/spice/pool.rs",
    "src/spice/session.rs",
    "src/spice/warnings.rs",
    "src/spice/worker.rs",

    // Liberty names
    "src/liberty/mod.rs",
    "src/liberty/names.rs",
    "src/liberty/table.rs",

    // kit
    "src/kit/mod.rs",
    "src/kit/header.rs",
    "src/kit/lef.rs",
    "src/kit/mismatch.rs",
    "src/kit/paths.rs",

    // cells
    "src/cell/mod.rs",
    "src/cell/characterise.rs",
    "src/cell/grid.rs",
    "src/cell/kinds.rs",
    "src/cell/model.rs",
    "src/cell/netlist.rs",
    "src/cell/stimulus.rs",

    // device layer
    "src/device/mod.rs",
    "src/device/fit.rs",
    "src/device/lut.rs",
    "src/device/stats.rs",
    "src/device/sweep.rs",
    "src/device/table.rs",

    // Monte Carlo
    "src/mc/mod.rs",
    "src/mc/draws.rs",
    "src/mc/gate.rs",
    "src/mc/paired.rs",
    "src/mc/sample.rs",
    "src/mc/stats.rs",

    // sensitivity path
    "src/sigma/mod.rs",
    "src/sigma/path.rs",
    "src/sigma/rss.rs",

    // writer
    "src/write/mod.rs",
    "src/write/liberty.rs",
];

/// Files under src/ that write no table of the library: the checks, the reports, the order
/// check's and the step study's arithmetic, and this file. An entry ending in / is a folder.
pub const LEFT_OUT: &[&str] = &[
    "src/check/",
    "src/digest.rs",
    "src/report.rs",
    "src/device/report.rs",
    "src/mc/report.rs",
    "src/sigma/report.rs",
    "src/sigma/order.rs",
    "src/sigma/study.rs",
];

/// One input and the SHA-256 of its content. The name is a path from the project root, a kit
/// file under $PDK_ROOT/, or ngspice:library and ngspice:version.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Input {
    pub name: String,
    pub sha256: String,
}

/// The libngspice file this process loaded, and the version it reported.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Ngspice {
    pub library: PathBuf,
    pub version: String,
}

/// The commit a run was made from, and the inputs that differed from it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Commit {
    pub hash: String,
    pub changed: Vec<String>,
}

/// What a committed report states.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Report {
    pub commit: String,
    pub digest: String,
    pub inputs: Vec<Input>,
}

fn file_hash(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {} for the digest of the --full library's inputs", path.display()))?;
    Ok(hex(&Sha256::digest(&bytes)))
}

fn is_hex(text: &str, length: usize) -> bool {
    text.len() == length && text.bytes().all(|byte| matches!(byte, b'0'..=b'9' | b'a'..=b'f'))
}

/// Whether a name is a file of the project, which git can tell the state of.
fn in_project(name: &str) -> bool {
    !name.starts_with(KIT_PREFIX) && !name.starts_with("ngspice:") && !name.starts_with('/')
}

fn project_name(root: &Path, path: &Path) -> String {
    match path.strip_prefix(root) {
        Ok(relative) => relative.to_string_lossy().into_owned(),
        Err(_) => path.display().to_string(),
    }
}

/// The project's own inputs: stage sources, deck templates, the configuration, the left-out
/// list and the extracted netlist of every cell the run reads.
fn project_files(config_path: &Path, config: &Config) -> Result<Vec<PathBuf>> {
    let root = &config.root;
    let mut files: Vec<PathBuf> = STAGE_SOURCES.iter().map(|name| root.join(name)).collect();

    // deck templates
    let decks = root.join("decks");
    let mut templates = Vec::new();
    for entry in std::fs::read_dir(&decks).with_context(|| format!("cannot list the deck templates in {}", decks.display()))? {
        let path = entry.with_context(|| format!("cannot list {}", decks.display()))?.path();
        ensure!(path.is_file(), "{} is not a file; the digest takes every file of decks/ and nothing else", path.display());
        templates.push(path);
    }
    ensure!(!templates.is_empty(), "{} holds no deck template", decks.display());
    files.extend(templates);

    // configuration
    files.push(std::path::absolute(config_path).with_context(|| format!("cannot make {} absolute", config_path.display()))?);
    let left_out = root.join("signoff").join("left_out.toml");
    if left_out.exists() {
        files.push(left_out);
    }

    // The device layer's sizes come from its own cells' netlists, and its table sets the
    // special_nfet_01v8 sigma, so those netlists count as well as the library's cells.
    let mut cells = config.cells.clone();
    if let Some(device) = &config.device {
        cells.extend(device.cells.iter().cloned());
    }
    cells.sort();
    cells.dedup();
    for cell in &cells {
        let path = config.build.join("extracted").join(format!("{cell}.spice"));
        ensure!(path.is_file(), "{} is missing: the digest needs the extracted netlist of {cell} (`utsig run` extracts it)", path.display());
        files.push(path);
    }
    Ok(files)
}

/// The kit's files the runs read: every model file of the corner's section and of its Monte
/// Carlo section (the list the cache key stamps), and the Liberty and LEF the library's header,
/// grids and areas come from.
fn kit_files(config: &Config) -> Result<Vec<PathBuf>> {
    let kit = Kit::open(&config.pdk_root, &config.pdk)?;
    let mut files = kit.model_files(&config.corner)?;
    files.extend(kit.model_files(&format!("{}_mm", config.corner))?);
    files.push(kit.liberty(config::liberty_stem(&config.corner)?));
    files.push(kit.lef());
    let mut canonical = Vec::new();
    for path in files {
        canonical.push(path.canonicalize().with_context(|| format!("kit file {}", path.display()))?);
    }
    canonical.sort();
    canonical.dedup();
    Ok(canonical)
}

/// Every input but ngspice, sorted by name.
pub fn file_inputs(config_path: &Path, config: &Config) -> Result<Vec<Input>> {
    let mut inputs = Vec::new();
    for path in project_files(config_path, config)? {
        inputs.push(Input { name: project_name(&config.root, &path), sha256: file_hash(&path)? });
    }

    let pdk_root = config.pdk_root.canonicalize().with_context(|| format!("PDK root {}", config.pdk_root.display()))?;
    for path in kit_files(config)? {
        let name = match path.strip_prefix(&pdk_root) {
            Ok(relative) => format!("{KIT_PREFIX}{}", relative.display()),
            Err(_) => path.display().to_string(),
        };
        inputs.push(Input { name, sha256: file_hash(&path)? });
    }
    sorted(inputs)
}

/// The two ngspice rows: the loaded file's content and the version text.
pub fn ngspice_inputs(ngspice: &Ngspice) -> Result<Vec<Input>> {
    Ok(vec![
        Input { name: NGSPICE_LIBRARY.to_string(), sha256: file_hash(&ngspice.library).context("the loaded libngspice")? },
        Input { name: NGSPICE_VERSION.to_string(), sha256: hex(&Sha256::digest(ngspice.version.as_bytes())) },
    ])
}

/// Every input, sorted by name.
pub fn inputs(config_path: &Path, config: &Config, ngspice: &Ngspice) -> Result<Vec<Input>> {
    let mut found = file_inputs(config_path, config)?;
    found.extend(ngspice_inputs(ngspice)?);
    sorted(found)
}

/// Sorted by name. A name twice, or one that the report's table cannot hold, is an error.
pub fn sorted(mut inputs: Vec<Input>) -> Result<Vec<Input>> {
    inputs.sort_by(|a, b| a.name.cmp(&b.name));
    for pair in inputs.windows(2) {
        ensure!(pair[0].name != pair[1].name, "input {} is listed twice", pair[0].name);
    }
    for input in &inputs {
        ensure!(!input.name.is_empty() && !input.name.contains(['|', '`', '\n', '\r']), "input name {:?} cannot stand in the report's table", input.name);
    }
    Ok(inputs)
}

/// SHA-256 over one line `SHA256  NAME` per input in name order, as sha256sum prints them.
pub fn digest(inputs: &[Input]) -> String {
    let mut ordered: Vec<&Input> = inputs.iter().collect();
    ordered.sort_by(|a, b| a.name.cmp(&b.name));
    let mut hasher = Sha256::new();
    for input in ordered {
        hasher.update(format!("{}  {}\n", input.sha256, input.name).as_bytes());
    }
    hex(&hasher.finalize())
}

/// What differs between two lists of inputs, one line per input.
pub fn changes(before: &[Input], now: &[Input]) -> Vec<String> {
    let old: BTreeMap<&str, &str> = before.iter().map(|input| (input.name.as_str(), input.sha256.as_str())).collect();
    let new: BTreeMap<&str, &str> = now.iter().map(|input| (input.name.as_str(), input.sha256.as_str())).collect();
    let names: BTreeSet<&str> = old.keys().chain(new.keys()).copied().collect();
    let mut lines = Vec::new();
    for name in names {
        match (old.get(name), new.get(name)) {
            (Some(a), Some(b)) if a != b => lines.push(format!("{name} changed")),
            (Some(_), None) => lines.push(format!("{name} is no longer an input")),
            (None, Some(_)) => lines.push(format!("{name} is a new input")),
            _ => {}
        }
    }
    lines
}

/// Loads libngspice as a worker does and names the file the dynamic loader opened for it.
pub fn loaded_ngspice() -> Result<Ngspice> {
    let session = Session::open(None, None).context("loading libngspice to name the ngspice build in the digest")?;
    let maps = std::fs::read_to_string("/proc/self/maps").context("cannot read /proc/self/maps to find the libngspice file that was loaded")?;
    let library = mapped_library(&maps)?;
    Ok(Ngspice { library, version: session.version().to_string() })
}

fn mapped_library(maps: &str) -> Result<PathBuf> {
    let mut found = BTreeSet::new();
    for line in maps.lines() {
        let Some(at) = line.find(" /") else {
            continue;
        };
        let path = line[at + 1..].trim_end();
        if !Path::new(path).file_name().is_some_and(|name| name.to_string_lossy().starts_with("libngspice")) {
            continue;
        }
        // The kernel marks a mapped file that was replaced on disk, whose content we can no
        // longer read.
        ensure!(!path.ends_with(" (deleted)"), "the loaded libngspice {path} was replaced on disk after it was loaded");
        found.insert(PathBuf::from(path));
    }
    match found.len() {
        1 => Ok(found.into_iter().next().unwrap()),
        0 => bail!("libngspice was loaded but no file of that name is mapped in this process"),
        _ => bail!("several libngspice files are mapped in this process: {}", found.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", ")),
    }
}

/// HEAD of the work tree at `root`, and the project inputs that differ from it.
pub fn commit_of(root: &Path, inputs: &[Input]) -> Result<Commit> {
    let git = |args: &[&str]| -> Result<String> {
        let output = Command::new("git")
            .arg("-C")
            .arg(root)
            .args(args)
            .output()
            .with_context(|| format!("cannot run git in {} to name the commit of the --full run", root.display()))?;
        ensure!(output.status.success(), "`git {}` in {} failed: {}", args.join(" "), root.display(), String::from_utf8_lossy(&output.stderr).trim());
        Ok(String::from_utf8_lossy(&output.stdout).into_owned())
    };

    let hash = git(&["rev-parse", "HEAD"])?.trim().to_string();
    ensure!(is_hex(&hash, 40), "`git rev-parse HEAD` in {} gave {hash:?}, not a commit", root.display());
    let mut status = vec!["status", "--porcelain", "--untracked-files=all", "--"];
    status.extend(inputs.iter().filter(|input| in_project(&input.name)).map(|input| input.name.as_str()));
    let changed = git(&status)?.lines().filter_map(|line| line.get(3..)).map(str::to_string).collect();
    Ok(Commit { hash, changed })
}

/// The report of a --full run of `corner`.
pub fn report_text(corner: &str, library: &str, commit: &Commit, ngspice: &Ngspice, inputs: &[Input]) -> String {
    let folder = format!("{corner}-full");
    let changed = if commit.changed.is_empty() { "none".to_string() } else { commit.changed.join(", ") };
    let mut text = format!(
        "# Inputs of the {corner} --full library\n\n\
         Generated by `utsig run --full` beside {library} in build/lib/{folder}/, and committed \
         with it to lib/{folder}/. It names the commit the run was made from and the SHA-256 of \
         every input that decides the library. `utsig check full-digest` computes the digest \
         again from a checkout and fails when it differs while signoff/pending holds no \
         `release:` row naming this commit.\n\n\
         commit: {}\n\
         uncommitted changes to the inputs: {changed}\n\
         ngspice: {}, loaded from {}\n\n\
         digest: sha256:{}\n\n\
         The digest is the SHA-256 of one line `SHA256  NAME` per input below, in name order, as \
         sha256sum prints them. $PDK_ROOT stands for the folder that holds the kit, \
         ngspice:library is the libngspice file the run loaded and ngspice:version the version \
         it reported.\n\n\
         | input | SHA-256 |\n\
         |---|---|\n",
        commit.hash,
        ngspice.version,
        ngspice.library.display(),
        digest(inputs)
    );
    for input in inputs {
        text.push_str(&format!("| `{}` | {} |\n", input.name, input.sha256));
    }
    text
}

/// Reads a report. A missing or malformed commit or digest line, a table row that does not
/// parse, and a digest that is not its own table's are errors.
pub fn parse_report(text: &str) -> Result<Report> {
    let mut commit = None;
    let mut stated = None;
    let mut table = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if let Some(value) = line.strip_prefix("commit:") {
            ensure!(commit.is_none(), "line {number}: a second commit line");
            let value = value.trim();
            ensure!(is_hex(value, 40), "line {number}: the commit {value:?} is not a 40-digit hash");
            commit = Some(value.to_string());
        } else if let Some(value) = line.strip_prefix("digest:") {
            ensure!(stated.is_none(), "line {number}: a second digest line");
            let value = value.trim();
            let hash = value.strip_prefix("sha256:").filter(|hash| is_hex(hash, 64));
            let Some(hash) = hash else {
                bail!("line {number}: the digest {value:?} is not sha256: and 64 hex digits");
            };
            stated = Some(hash.to_string());
        } else if line.starts_with('|') {
            table.push((number, line));
        }
    }
    let commit = commit.context("the report has no commit line")?;
    let stated = stated.context("the report has no digest line")?;

    // table
    let mut rows = table.into_iter();
    let header: Vec<String> = rows.next().map(|(_, line)| cells(line)).unwrap_or_default();
    ensure!(header == ["input", "SHA-256"], "the report has no table of inputs with the header | input | SHA-256 |");
    let (number, line) = rows.next().context("the table of inputs stops at its header")?;
    ensure!(cells(line).iter().all(|cell| !cell.is_empty() && cell.chars().all(|c| c == '-')), "line {number}: no separator under the table's header");
    let mut inputs = Vec::new();
    for (number, line) in rows {
        let parts = cells(line);
        let [name, sha256] = parts.as_slice() else {
            bail!("line {number}: a table row is | `NAME` | SHA256 |, not {line:?}");
        };
        let name = name.strip_prefix('`').and_then(|name| name.strip_suffix('`')).filter(|name| !name.is_empty());
        let Some(name) = name else {
            bail!("line {number}: the input's name is not in backticks: {line:?}");
        };
        ensure!(is_hex(sha256, 64), "line {number}: {sha256:?} is not a SHA-256 of 64 hex digits");
        inputs.push(Input { name: name.to_string(), sha256: sha256.to_string() });
    }
    ensure!(!inputs.is_empty(), "the table of inputs is empty");
    let inputs = sorted(inputs)?;
    let computed = digest(&inputs);
    ensure!(computed == stated, "the stated digest sha256:{stated} is not that of the report's own table (sha256:{computed})");
    Ok(Report { commit, digest: stated, inputs })
}

fn cells(line: &str) -> Vec<String> {
    let inner = line.trim().strip_prefix('|').unwrap_or(line);
    let inner = inner.strip_suffix('|').unwrap_or(inner);
    inner.split('|').map(|cell| cell.trim().to_string()).collect()
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub const CLKBUF: &str = "sky130_fd_sc_hd__clkbuf_4";
    pub const COMMIT: &str = "48d7c19535730ab907a1df1d6c9e1b1d1e6a76bf";

    fn manifest() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// A checkout in a temporary folder: the stage sources and decks of this one, a utsig.toml
    /// for clkbuf_4 on the kit at $PDK_ROOT, its extracted netlist and a made-up libngspice.
    pub fn project(name: &str) -> (PathBuf, Ngspice) {
        let folder = std::env::temp_dir().join(format!("utsig-digest-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let copy = |relative: &str, to: &Path| {
            std::fs::create_dir_all(to.parent().unwrap()).unwrap();
            std::fs::copy(manifest().join(relative), to).unwrap();
        };
        for source in STAGE_SOURCES {
            copy(source, &folder.join(source));
        }
        for entry in std::fs::read_dir(manifest().join("decks")).unwrap() {
            let name = entry.unwrap().file_name();
            let relative = format!("decks/{}", name.to_string_lossy());
            copy(&relative, &folder.join(&relative));
        }
        copy("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice", &folder.join("build/extracted").join(format!("{CLKBUF}.spice")));
        std::fs::write(folder.join("utsig.toml"), format!("kit = \"$PDK_ROOT/sky130A\"\ncorner = \"tt\"\ncells = [\"{CLKBUF}\"]\nseed_base = 20261219\njobs = 2\n[transient.nominal]\nmax_step_ps = 2\nreltol = 1e-4\n[transient.sensitivity]\nmax_step_ps = 2\nreltol = 1e-4\n[transient.monte_carlo]\nmax_step_ps = 2\nreltol = 1e-4\n# clkbuf_4 alone\n")).unwrap();
        std::fs::create_dir_all(folder.join("ngspice")).unwrap();
        let library = folder.join("ngspice/libngspice.so.0");
        std::fs::write(&library, b"a made-up ngspice build\n").unwrap();
        (folder, Ngspice { library, version: "45".to_string() })
    }

    pub fn inputs_of(folder: &Path, ngspice: &Ngspice) -> Result<Vec<Input>> {
        let path = folder.join("utsig.toml");
        inputs(&path, &config::load(&path)?, ngspice)
    }

    /// Writes lib/tt-full/full-run.md as a --full run at COMMIT would.
    pub fn commit_report(folder: &Path, ngspice: &Ngspice) {
        let found = inputs_of(folder, ngspice).unwrap();
        let commit = Commit { hash: COMMIT.to_string(), changed: Vec::new() };
        let text = report_text("tt", "utsig_sky130_fd_sc_hd__tt_025C_1v80.lib", &commit, ngspice, &found);
        std::fs::create_dir_all(folder.join("lib/tt-full")).unwrap();
        std::fs::write(folder.join("lib/tt-full").join(REPORT), text).unwrap();
    }

    /// The byte before the last newline, so utsig.toml stays readable.
    pub fn flip_one_byte(path: &Path) {
        let mut bytes = std::fs::read(path).unwrap();
        let at = bytes.len() - 2;
        bytes[at] ^= 1;
        std::fs::write(path, bytes).unwrap();
    }

    #[test]
    fn every_source_file_is_classified() {
        let mut unclassified = Vec::new();
        let mut stack = vec![manifest().join("src")];
        while let Some(folder) = stack.pop() {
            for entry in std::fs::read_dir(&folder).unwrap() {
                let path = entry.unwrap().path();
                if path.is_dir() {
                    stack.push(path);
                    continue;
                }
                let name = project_name(&manifest(), &path);
                let digested = STAGE_SOURCES.contains(&name.as_str());
                let left_out = LEFT_OUT.iter().any(|entry| if entry.ends_with('/') { name.starts_with(entry) } else { name == *entry });
                assert!(!(digested && left_out), "{name} is both a stage source and left out");
                if !digested && !left_out {
                    unclassified.push(name);
                }
            }
        }
        assert!(unclassified.is_empty(), "put each of these in STAGE_SOURCES or LEFT_OUT (src/digest.rs): {unclassified:?}");
        for name in STAGE_SOURCES.iter().chain(LEFT_OUT) {
            assert!(manifest().join(name).exists(), "{name} is listed but does not exist");
        }
    }

    #[test]
    fn the_inputs_of_a_checkout() {
        let (folder, ngspice) = project("inputs");
        let found = inputs_of(&folder, &ngspice).unwrap();
        let names: Vec<&str> = found.iter().map(|input| input.name.as_str()).collect();
        for name in ["src/run.rs", "Cargo.lock", "build.rs", "decks/arc_delay.sp", "utsig.toml", "build/extracted/sky130_fd_sc_hd__clkbuf_4.spice", "ngspice:library", "ngspice:version"] {
            assert!(names.contains(&name), "{name} not in {names:?}");
        }
        for name in ["$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"] {
            assert!(names.contains(&name), "{name} not in {names:?}");
        }
        assert!(!names.iter().any(|name| name.starts_with("src/check/") || *name == "src/digest.rs" || name.starts_with("signoff/")), "{names:?}");
        let mut in_order = names.clone();
        in_order.sort();
        assert_eq!(names, in_order);

        // signoff/left_out.toml counts where it exists
        std::fs::create_dir_all(folder.join("signoff")).unwrap();
        std::fs::write(folder.join("signoff/left_out.toml"), "left_out = []\n").unwrap();
        assert!(inputs_of(&folder, &ngspice).unwrap().iter().any(|input| input.name == "signoff/left_out.toml"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn one_byte_of_one_input_changes_the_digest_and_is_named() {
        let (folder, mut ngspice) = project("one-byte");
        let before = inputs_of(&folder, &ngspice).unwrap();
        for name in ["src/sigma/rss.rs", "decks/arc_delay.sp", "utsig.toml", "build/extracted/sky130_fd_sc_hd__clkbuf_4.spice", "ngspice/libngspice.so.0"] {
            let path = folder.join(name);
            flip_one_byte(&path);
            let now = inputs_of(&folder, &ngspice).unwrap();
            assert_ne!(digest(&now), digest(&before), "{name}");
            let shown = if name.starts_with("ngspice/") { "ngspice:library" } else { name };
            assert_eq!(changes(&before, &now), [format!("{shown} changed")]);
            flip_one_byte(&path);
            assert_eq!(digest(&inputs_of(&folder, &ngspice).unwrap()), digest(&before), "{name}");
        }
        ngspice.version = "44".to_string();
        assert_eq!(changes(&before, &inputs_of(&folder, &ngspice).unwrap()), ["ngspice:version changed"]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_extracted_netlist_is_named() {
        let (folder, ngspice) = project("no-netlist");
        std::fs::remove_file(folder.join("build/extracted").join(format!("{CLKBUF}.spice"))).unwrap();
        let error = format!("{:#}", inputs_of(&folder, &ngspice).unwrap_err());
        assert!(error.contains(&format!("{CLKBUF}.spice is missing")) && error.contains(&format!("netlist of {CLKBUF}")), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_report_reads_back_as_written() {
        let inputs = vec![
            Input { name: "src/run.rs".into(), sha256: "1".repeat(64) },
            Input { name: "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice".into(), sha256: "a".repeat(64) },
            Input { name: "ngspice:version".into(), sha256: "f".repeat(64) },
        ];
        let inputs = sorted(inputs).unwrap();
        let commit = Commit { hash: COMMIT.into(), changed: vec!["src/run.rs".into()] };
        let ngspice = Ngspice { library: "/usr/local/lib/libngspice.so.0.0.13".into(), version: "45".into() };
        let text = report_text("tt", "utsig_sky130_fd_sc_hd__tt_025C_1v80.lib", &commit, &ngspice, &inputs);
        assert!(text.contains("Generated by `utsig run --full`") && text.contains("uncommitted changes to the inputs: src/run.rs"), "{text}");
        assert_eq!(parse_report(&text).unwrap(), Report { commit: COMMIT.into(), digest: digest(&inputs), inputs });
    }

    #[test]
    fn a_garbled_report_is_refused() {
        let inputs = vec![Input { name: "src/run.rs".into(), sha256: "1".repeat(64) }];
        let ngspice = Ngspice { library: "/usr/local/lib/libngspice.so.0".into(), version: "45".into() };
        let good = report_text("tt", "x.lib", &Commit { hash: COMMIT.into(), changed: Vec::new() }, &ngspice, &inputs);
        let digest_line = format!("digest: sha256:{}", digest(&inputs));
        let row = format!("| `src/run.rs` | {} |", "1".repeat(64));
        for (garbled, says) in [
            (good.replace(&digest_line, ""), "no digest line"),
            (good.replace(&digest_line, &format!("{digest_line}0")), "is not sha256: and 64 hex digits"),
            (good.replace(&digest_line, &format!("digest: sha256:{}", digest(&inputs).to_uppercase())), "is not sha256: and 64 hex digits"),
            (good.replace(&format!("commit: {COMMIT}"), "commit: 48d7c19"), "not a 40-digit hash"),
            (good.replace(&format!("commit: {COMMIT}"), ""), "no commit line"),
            (good.replace(&row, &format!("| src/run.rs | {} |", "1".repeat(64))), "not in backticks"),
            (good.replace(&row, &format!("| `src/run.rs` | {} | extra |", "1".repeat(64))), "a table row is"),
            (good.replace(&row, &format!("| `src/run.rs` | {} |", "1".repeat(63))), "is not a SHA-256"),
            (good.replace(&row, &format!("| `src/run.rs` | {} |", "2".repeat(64))), "is not that of the report's own table"),
            (good.replace(&row, ""), "table of inputs is empty"),
            (good.replace("| input | SHA-256 |", "| name | hash |"), "no table of inputs"),
            (format!("{good}{row}\n"), "listed twice"),
        ] {
            let error = format!("{:#}", parse_report(&garbled).unwrap_err());
            assert!(error.contains(says), "{says:?} not in: {error}");
        }
        parse_report(&good).unwrap();
    }

    #[test]
    fn the_loaded_library_is_read_from_the_maps() {
        let line = |path: &str| format!("7f3a1c000000-7f3a1c100000 r-xp 00000000 08:01 1234567                    {path}\n");
        let one = format!("{}{}{}", line("/usr/lib/x86_64-linux-gnu/libc.so.6"), line("/usr/local/lib/libngspice.so.0.0.13"), line("/usr/local/lib/libngspice.so.0.0.13"));
        assert_eq!(mapped_library(&format!("{one}7ffd0000-7ffd1000 rw-p 00000000 00:00 0                          [stack]\n")).unwrap(), PathBuf::from("/usr/local/lib/libngspice.so.0.0.13"));
        assert!(mapped_library(&line("/usr/lib/x86_64-linux-gnu/libc.so.6")).unwrap_err().to_string().contains("no file of that name"));
        assert!(mapped_library(&format!("{one}{}", line("/opt/nokit/libngspice.so.0"))).unwrap_err().to_string().contains("several"));
        assert!(mapped_library(&line("/usr/local/lib/libngspice.so.0.0.13 (deleted)")).unwrap_err().to_string().contains("replaced on disk"));
    }

    #[test]
    fn the_commit_and_the_changed_inputs() {
        let (folder, ngspice) = project("commit");
        let git = |args: &[&str]| {
            let output = Command::new("git").arg("-C").arg(&folder).args(args).output().unwrap();
            assert!(output.status.success(), "git {args:?}: {}", String::from_utf8_lossy(&output.stderr));
            String::from_utf8_lossy(&output.stdout).trim().to_string()
        };
        git(&["init", "-q"]);
        git(&["-c", "user.name=utsig", "-c", "user.email=utsig@localhost", "add", "."]);
        git(&["-c", "user.name=utsig", "-c", "user.email=utsig@localhost", "commit", "-q", "-m", "sources"]);
        let found = inputs_of(&folder, &ngspice).unwrap();
        let head = git(&["rev-parse", "HEAD"]);
        assert_eq!(commit_of(&folder, &found).unwrap(), Commit { hash: head.clone(), changed: Vec::new() });
        flip_one_byte(&folder.join("decks/arc_delay.sp"));
        std::fs::write(folder.join("README.md"), "not an input\n").unwrap();
        assert_eq!(commit_of(&folder, &found).unwrap(), Commit { hash: head, changed: vec!["decks/arc_delay.sp".to_string()] });
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
