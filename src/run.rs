//! The stages of `utsig run` and their files under build/:
//! extracted/CELL.spice (by `signoff extract`), char/CORNER/CELL.json (the characterised cell),
//! lib/CORNER/utsig_sky130_fd_sc_hd__CORNER.lib (Liberty), mc/CORNER/CELL.json (Monte Carlo), and
//! run-summary.json (stage times and counts). Each stage reads the previous one's files.

use crate::cache::{model_stamps, Cache};
use crate::cell::characterise::{self, Characterised, Setting};
use crate::cell::kinds::{describe, KNOWN};
use crate::cell::netlist;
use crate::config::{self, Config};
use crate::files::{parse_json, write_atomically};
use crate::kit::header::{self, Header};
use crate::kit::paths::Kit;
use crate::spice::pool::{KeyContext, Pool};
use crate::spice::session::NGSPICE_VERSION;
use crate::write::liberty::{self, LibraryHeader};
use anyhow::{bail, Context as _, Result};
use serde::Serialize;
use std::path::{Path, PathBuf};
use std::sync::Arc;
use std::time::Instant;

pub struct Context {
    pub config: Config,
    pub config_path: PathBuf,
    pub kit: Kit,
    pub header: Header,
    pub pool: Pool,
    pub cache: Arc<Cache>,
    pub stem: &'static str,
    pub vdd: f64,
    pub temp_c: f64,
}

#[derive(Serialize, Default)]
pub struct StageFigures {
    pub stage: String,
    pub seconds: f64,
    pub jobs_run: u64,
    pub cache_hits: u64,
    pub model_loads: u64,
    /// Workers' CPU seconds on the runs
    pub cpu_s: f64,
}

impl Context {
    pub fn open(config_path: &Path, jobs: Option<usize>) -> Result<Context> {
        Context::open_with(config::load(config_path)?, config_path, jobs)
    }

    /// The context of a command on one cell. A cell that `cells` does not list is refused before
    /// the kit, the build folder or a worker is touched.
    pub fn open_for_cell(config_path: &Path, jobs: Option<usize>, cell: &str) -> Result<Context> {
        let config = config::load(config_path)?;
        config.check_cell(config_path, cell)?;
        Context::open_with(config, config_path, jobs)
    }

    fn open_with(config: Config, config_path: &Path, jobs: Option<usize>) -> Result<Context> {
        check_described(&config.cells).with_context(|| format!("{}: key `cells`", config_path.display()))?;
        let kit = Kit::open(&config.pdk_root, &config.pdk)?;
        let stem = config::liberty_stem(&config.corner)?;
        let (vdd, temp_c) = config::corner_voltage_temp(&config.corner)?;
        let header = header::read_header(&kit.liberty(stem))?;
        let cache = Arc::new(Cache::open(&config.build.join("cache"))?);
        let mut files: Vec<PathBuf> = kit.model_files(&config.corner)?;
        files.extend(kit.model_files(&format!("{}_mm", config.corner))?);
        files.sort();
        files.dedup();
        let library = crate::spice::session::library_path(None);
        let mut stamps = model_stamps(&files)?;
        // The ngspice library itself: a rebuilt libngspice is another key.
        if let Some(found) = resolve_library(&library) {
            stamps.extend(model_stamps(&[found])?);
        }
        let executable = std::env::current_exe().context("cannot find the utsig executable for the workers")?;
        let workers = config::flag_jobs(jobs, &config)?;
        let key_context = KeyContext { ngspice_version: NGSPICE_VERSION.to_string(), model_files: stamps };
        let mut pool = Pool::new(workers, config.build.join("runs"), executable, Some(cache.clone()), key_context);
        pool.show_progress = true;
        Ok(Context { config, config_path: config_path.to_path_buf(), kit, header, pool, cache, stem, vdd, temp_c })
    }

    /// build/extracted/CELL.spice, written by `signoff extract`.
    pub fn extracted(&self, cell: &str) -> PathBuf {
        self.config.build.join("extracted").join(format!("{cell}.spice"))
    }

    /// The C-extracted netlists by `signoff extract`. A cell with no netlist or no stamp is
    /// extracted again and stamped, and every other netlist must match its stamp.
    pub fn ensure_extracted(&self, cells: &[String]) -> Result<()> {
        check_described(cells)?;
        self.ensure_netlists(cells)
    }

    /// The same for cells that need not be described (the device layer reads only their sizes).
    pub fn ensure_netlists(&self, cells: &[String]) -> Result<()> {
        let mut missing = Vec::new();
        for cell in cells {
            let path = self.extracted(cell);
            if path.exists() && netlist::stamp_path(&path).exists() {
                netlist::check_stamp(&path)?;
            } else {
                missing.push(cell.as_str());
            }
        }
        if missing.is_empty() {
            return Ok(());
        }

        let status = std::process::Command::new("signoff")
            .current_dir(&self.config.root)
            .args(["extract", "signoff/utsig.toml"])
            .args(&missing)
            .status()
            .context("cannot run `signoff extract`, which writes the netlists Utsig characterises (is signoff on PATH?)")?;
        if !status.success() {
            bail!("`signoff extract signoff/utsig.toml {}` failed ({status})", missing.join(" "));
        }

        for cell in missing {
            let path = self.extracted(cell);
            if !path.exists() {
                bail!("`signoff extract` wrote no {}", path.display());
            }
            netlist::write_stamp(&path)?;
        }
        Ok(())
    }

    fn char_path(&self, cell: &str) -> PathBuf {
        self.config.build.join("char").join(&self.config.corner).join(format!("{cell}.json"))
    }

    /// The characteriser's setting of a cell at the corner, on the context's pool.
    pub fn setting<'s>(&'s self, cell: &str, liberty: &'s Path, lef: &'s Path, models: &'s Path) -> Setting<'s> {
        Setting {
            root: &self.config.root,
            header: &self.header,
            kit_liberty: liberty,
            kit_lef: lef,
            models,
            section: &self.config.corner,
            extracted: self.extracted(cell),
            vdd: self.vdd,
            temp_c: self.temp_c,
            transient: self.config.transient.nominal,
            pool: &self.pool,
        }
    }

    /// build/sigma/CORNER/CELL.json
    pub fn sigma_path(&self, cell: &str) -> PathBuf {
        self.config.build.join("sigma").join(&self.config.corner).join(format!("{cell}.json"))
    }

    /// Whether a cell's sigma runs on every grid point: with --full, or when [sigma] lists it.
    pub fn sigma_full(&self, cell: &str, full: bool) -> bool {
        full || self.config.sigma.as_ref().is_some_and(|sigma| sigma.full.iter().any(|name| name == cell))
    }

    /// The sensitivity path of one cell on its characterised grid (build/char must hold the
    /// cell), written to build/sigma/CORNER/CELL.json.
    pub fn sigma_cell(&self, cell: &str, full: bool) -> Result<crate::sigma::CellSigma> {
        self.config.check_cell(&self.config_path, cell)?;
        let sigma = self.config.sigma.as_ref().context("utsig.toml has no [sigma] table, which the sensitivity path needs")?;
        let characterised = self.read_char(cell)?;
        let table = self.device_stage(false).context("the device layer")?;
        let section = format!("{}_mm", self.config.corner);
        self.kit.check_mismatch_section(&self.config.corner)?;
        let mismatch = crate::kit::mismatch::MismatchKit::read(&self.kit, &section)?;
        let (liberty, lef, models) = (self.kit.liberty(self.stem), self.kit.lef(), self.kit.combined_lib());
        let setting = Setting { transient: self.config.transient.sensitivity, ..self.setting(cell, &liberty, &lef, &models) };
        let inputs = crate::sigma::path::Inputs { setting: &setting, nominal: self.config.transient.nominal, characterised: &characterised, mismatch: &mismatch, lut: &table.lut, sigma, corner: &self.config.corner, full: self.sigma_full(cell, full) };
        let found = crate::sigma::path::sensitivity(&inputs).with_context(|| format!("the sensitivity path of {cell}"))?;
        write_atomically(&self.sigma_path(cell), &serde_json::to_string_pretty(&found)?)?;
        Ok(found)
    }

    fn read_char(&self, cell: &str) -> Result<Characterised> {
        let path = self.char_path(cell);
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {} (run `utsig char {cell}`)", path.display()))?;
        parse_json(&text, &path, "a characterised cell")
    }

    /// Characterise one cell and write build/char/CORNER/CELL.json.
    pub fn char_cell(&self, cell: &str) -> Result<Characterised> {
        self.config.check_cell(&self.config_path, cell)?;
        self.ensure_extracted(&[cell.to_string()])?;
        let (liberty, lef, models) = (self.kit.liberty(self.stem), self.kit.lef(), self.kit.combined_lib());
        let setting = self.setting(cell, &liberty, &lef, &models);
        self.check_driver_waveform()?;
        let found = characterise::characterise(&setting, cell)?;
        write_atomically(&self.char_path(cell), &serde_json::to_string_pretty(&found)?)?;
        Ok(found)
    }

    /// The written library states no driver waveform, so readers (signoff, OpenSTA) take a
    /// straight ramp; Utsig's edges are that ramp. The kit's must be one too.
    fn check_driver_waveform(&self) -> Result<()> {
        for waveform in &self.header.driver_waveforms {
            for (row, times) in waveform.times.iter().enumerate() {
                let (first, last) = (times[0], times[times.len() - 1]);
                let (low, high) = (waveform.index_2_share[0], waveform.index_2_share[times.len() - 1]);
                for (time, share) in times.iter().zip(&waveform.index_2_share) {
                    let straight = first + (last - first) * (share - low) / (high - low);
                    if (time - straight).abs() > 1e-6 * (last - first).abs().max(1e-12) {
                        bail!("the kit's driver waveform {} is not a straight ramp (row {row}); Utsig's stimulus and the written library assume one", waveform.name);
                    }
                }
            }
        }
        Ok(())
    }

    /// build/lib/CORNER/..., or build/lib/CORNER-full/... for the library with every cell's LVF.
    pub fn library_path_of(&self, full: bool) -> PathBuf {
        let folder = if full { format!("{}-full", self.config.corner) } else { self.config.corner.clone() };
        self.config.build.join("lib").join(folder).join(liberty::library_file_name(self.stem))
    }

    pub fn library_path(&self) -> PathBuf {
        self.library_path_of(false)
    }

    /// Read each configured cell's build/char file, and its build/sigma file where the cell's
    /// sigma covers every grid point, and write the corner's Liberty library. A cell whose sigma
    /// was run by points gets no LVF.
    pub fn write_library(&self, made_by: &str) -> Result<PathBuf> {
        self.write_library_to(made_by, &self.library_path())
    }

    pub fn write_library_to(&self, made_by: &str, path: &Path) -> Result<PathBuf> {
        let left_out = if self.config.sigma.is_some() { crate::left_out::read(&self.left_out_path())? } else { Vec::new() };
        let mut cells = Vec::new();
        for cell in &self.config.cells {
            let mut model = self.read_char(cell)?.model;
            let sigma_path = self.sigma_path(cell);
            if self.config.sigma.is_some() && sigma_path.exists() {
                let found = crate::sigma::CellSigma::read(&sigma_path)?;
                for arc in found.arcs.iter().filter(|arc| arc.full) {
                    let tables = crate::sigma::path::sigma_tables(arc).with_context(|| format!("{cell}: LVF from {}", sigma_path.display()))?;
                    let tables = liberty::lvf_in_library_unit(tables, self.header.units.time_s, &self.header.units.time_unit)?;
                    let group = model
                        .pins
                        .iter_mut()
                        .filter(|pin| pin.name == arc.pin)
                        .flat_map(|pin| pin.timing.iter_mut())
                        .find(|group| group.related_pin == arc.related && group.timing_type == arc.timing_type)
                        .with_context(|| format!("{cell}: the sigma of {}->{} {} has no nominal group", arc.related, arc.pin, arc.timing_type))?;
                    group.sigma_tables = tables;
                }
            }
            cells.push(model);
        }

        let check_header = self.library_header(&format!("check-only library, never shipped, that keeps the tables signoff/left_out.toml lists; {made_by}"), "_check_only");
        write_libraries(&self.library_header(made_by, ""), &check_header, cells, &left_out, path)?;
        Ok(path.to_path_buf())
    }

    /// signoff/left_out.toml
    pub fn left_out_path(&self) -> PathBuf {
        self.config.root.join("signoff").join("left_out.toml")
    }

    fn library_header(&self, comment: &str, suffix: &str) -> LibraryHeader {
        let units = &self.header.units;
        LibraryHeader {
            name: format!("utsig_sky130_fd_sc_hd__{}{suffix}", self.stem),
            time_unit: units.time_unit.clone(),
            voltage_unit: units.voltage_unit.clone(),
            current_unit: units.current_unit.clone(),
            leakage_power_unit: units.leakage_power_unit.clone(),
            pulling_resistance_unit: units.pulling_resistance_unit.clone(),
            capacitive_load_unit: units.capacitive_load_unit.clone(),
            thresholds: self.header.thresholds.clone(),
            corner: self.stem.to_string(),
            process: 1.0,
            voltage: self.vdd,
            temperature: self.temp_c,
            comment: comment.to_string(),
        }
    }

    fn figures(&self, stage: &str, started: Instant, before: (u64, u64, u64, f64)) -> StageFigures {
        let counts = &self.pool.counts;
        StageFigures {
            stage: stage.to_string(),
            seconds: started.elapsed().as_secs_f64(),
            jobs_run: counts.runs() - before.0,
            cache_hits: counts.cache_hits() - before.1,
            model_loads: counts.model_loads() - before.2,
            cpu_s: counts.cpu_s() - before.3,
        }
    }

    fn counts(&self) -> (u64, u64, u64, f64) {
        let counts = &self.pool.counts;
        (counts.runs(), counts.cache_hits(), counts.model_loads(), counts.cpu_s())
    }

    /// The main job: every configured cell, then the library; stage times and counts are printed
    /// and written to build/run-summary.json.
    pub fn run(&self, full: bool) -> Result<()> {
        // The sources the runs are made from, taken before they start
        let sources = liberty::sources_commit(&self.config.root)?;
        let mut stages = Vec::new();
        let started = Instant::now();
        self.ensure_extracted(&self.config.cells)?;
        stages.push(self.figures("extract", started, self.counts()));
        if self.config.device.is_some() {
            let (before, started) = (self.counts(), Instant::now());
            self.device_stage(false).context("the device layer")?;
            stages.push(self.figures("device", started, before));
        }

        // The --full report's inputs and commit, taken once every netlist is in place. An earlier
        // run's report is removed first, so that a run that fails leaves none beside its library.
        let started_from = if full {
            let stale = self.library_path_of(true).with_file_name(crate::digest::REPORT);
            if stale.exists() {
                std::fs::remove_file(&stale).with_context(|| format!("cannot remove the earlier {}", stale.display()))?;
            }
            let inputs = crate::digest::file_inputs(&self.config_path, &self.config).context("the digest of the --full library's inputs")?;
            let commit = crate::digest::commit_of(&self.config.root, &inputs)?;
            Some((inputs, commit))
        } else {
            None
        };
        for cell in &self.config.cells {
            let (before, started) = (self.counts(), Instant::now());
            self.char_cell(cell).with_context(|| format!("characterising {cell}"))?;
            stages.push(self.figures(&format!("char {cell}"), started, before));
        }
        let mut by_points = Vec::new();
        if self.config.sigma.is_some() {
            for cell in &self.config.cells {
                let (before, started) = (self.counts(), Instant::now());
                let found = self.sigma_cell(cell, full)?;
                crate::sigma::report::print_screen(&found, &self.header.units);
                if !self.sigma_full(cell, full) {
                    by_points.push(cell.clone());
                }
                stages.push(self.figures(&format!("sigma {cell}{}", if self.sigma_full(cell, full) { "" } else { " (by points)" }), started, before));
            }
        }
        let (before, started) = (self.counts(), Instant::now());
        let lvf = if self.config.sigma.is_none() {
            "no LVF".to_string()
        } else if by_points.is_empty() {
            "LVF of every cell".to_string()
        } else {
            format!("no LVF for {}, whose sigma was run only at one fixed grid point per arc (its full LVF is in the --full library)", by_points.join(", "))
        };
        let made_by = format!(
            "Utsig {} nominal tables at the {} corner by `utsig run{}`, {lvf}, sources of commit {}",
            env!("CARGO_PKG_VERSION"),
            self.config.corner,
            if full { " --full" } else { "" },
            sources
        );
        let path = self.write_library_to(&made_by, &self.library_path_of(full))?;
        stages.push(self.figures("write liberty", started, before));
        println!("wrote {}", path.display());
        if let (Some(gate), Some(sigma)) = (&self.config.gate, &self.config.sigma) {
            self.kit.check_mismatch_section(&self.config.corner)?;
            let mismatch = crate::kit::mismatch::MismatchKit::read(&self.kit, &format!("{}_mm", self.config.corner))?;
            let table = self.device_stage(false).context("the device layer")?;
            let (before, started) = (self.counts(), Instant::now());
            crate::mc::gate::run_pool(self, gate, &mismatch).context("the gate's draw pool")?;
            stages.push(self.figures("gate draw pool", started, before));
            for cell in &self.config.cells {
                let (before, started) = (self.counts(), Instant::now());
                let found = crate::mc::gate::run_cell(self, cell, full, gate, sigma, &mismatch, &table.lut).with_context(|| format!("the gate runs of {cell}"))?;
                stages.push(self.figures(&format!("gate {cell} ({} points)", found.points.len()), started, before));
            }
        }
        if let Some((inputs, commit)) = started_from {
            let path = self.write_full_report(inputs, &commit)?;
            println!("wrote {}", path.display());
        }
        let counts = &self.pool.counts;
        println!("{:<40} {:>9} {:>9} {:>11} {:>11} {:>9}", "stage", "seconds", "runs", "cache hits", "model loads", "CPU s");
        for stage in &stages {
            println!("{:<40} {:>9.1} {:>9} {:>11} {:>11} {:>9.1}", stage.stage, stage.seconds, stage.jobs_run, stage.cache_hits, stage.model_loads, stage.cpu_s);
        }
        if counts.runs() == 0 {
            println!("every result came from the cache: no ngspice run ({} cache hits)", counts.cache_hits());
        } else {
            println!("{} ngspice runs, {} cache hits, {} model loads", counts.runs(), counts.cache_hits(), counts.model_loads());
        }
        write_atomically(&self.config.build.join("run-summary.json"), &serde_json::to_string_pretty(&stages)?)?;
        Ok(())
    }

    /// build/lib/CORNER-full/full-run.md: the commit and the digest of the inputs the run
    /// started from. An input that changed while the run went on fails it, since the library
    /// may then come from either version.
    fn write_full_report(&self, started: Vec<crate::digest::Input>, commit: &crate::digest::Commit) -> Result<PathBuf> {
        use crate::digest;
        let now = digest::file_inputs(&self.config_path, &self.config).context("the digest of the --full library's inputs")?;
        let changed = digest::changes(&started, &now);
        if !changed.is_empty() {
            bail!("inputs of the --full library changed during the run, so no report is written:\n  {}", changed.join("\n  "));
        }
        let ngspice = digest::loaded_ngspice()?;
        let mut inputs = now;
        inputs.extend(digest::ngspice_inputs(&ngspice)?);
        let inputs = digest::sorted(inputs)?;
        let library = self.library_path_of(true);
        let name = library.file_name().context("a library with no file name")?.to_string_lossy().into_owned();
        let path = library.with_file_name(digest::REPORT);
        write_atomically(&path, &digest::report_text(&self.config.corner, &name, commit, &ngspice, &inputs))?;
        Ok(path)
    }

    /// build/device/lut.json.
    pub fn device_table_path(&self) -> PathBuf {
        self.config.build.join("device").join("lut.json")
    }

    /// The device layer: sweep, table and lines, written to build/device/lut.json. Unless forced,
    /// a table whose stamps match the sweep's jobs, this build's code and the file's own bytes is
    /// kept as it is; otherwise the reason is printed on stderr and the table is built again.
    pub fn device_stage(&self, force: bool) -> Result<crate::device::table::DeviceTable> {
        use crate::device::{sweep, table};
        let device = self.config.device.as_ref().context("utsig.toml has no [device] table, which the device layer needs")?;
        self.ensure_netlists(&device.cells)?;
        let mut netlists = Vec::new();
        for cell in &device.cells {
            netlists.push(netlist::read(&self.extracted(cell), cell)?);
        }
        let used = sweep::cell_sizes(&netlists)?;
        let section = format!("{}_mm", self.config.corner);
        self.kit.check_mismatch_section(&self.config.corner)?;
        let mismatch = crate::kit::mismatch::MismatchKit::read(&self.kit, &section)?;
        let sizes = sweep::plan(device, &mismatch, &used)?;
        let deck = sweep::deck(&self.config.root, &self.kit.combined_lib(), &section, self.vdd, self.temp_c, &sizes)?;
        let jobs = sweep::jobs(&deck, &sizes, &device.vgs, self.vdd, device.samples, self.config.seed_base)?;
        let keys: Vec<String> = jobs.iter().map(|job| self.pool.key(job).hash()).collect();
        let stamp = table::stamp(&keys);

        let path = self.device_table_path();
        let why = if force {
            "asked for by --force".to_string()
        } else {
            match table::current(&path, &stamp) {
                Ok(found) => {
                    println!("device table {} is current ({} sizes, {} samples)", path.display(), sizes.len(), found.samples);
                    return Ok(found);
                }
                Err(stale) => stale.to_string(),
            }
        };
        eprintln!("device table {} is built again: {why}", path.display());
        println!("device sweep: {} sizes of {} devices, {} Vgs values, nominal and {} samples (seeds {}..{})", sizes.len(), sweep::DEVICES.len(), device.vgs.len(), device.samples, self.config.seed_base, self.config.seed_base + device.samples - 1);
        let (before, started) = (self.counts(), Instant::now());
        let answers = self.pool.run("device", &jobs);
        let measured = sweep::collect(&sizes, &device.vgs, &jobs, answers)?;
        let mut made = table::build(&measured, &used, &self.config.corner, &stamp)?;
        let figures = self.figures("device", started, before);
        made.figures = table::SweepFigures { seconds: figures.seconds, workers: self.pool.slots.len(), ngspice_runs: figures.jobs_run, cache_hits: figures.cache_hits, model_loads: figures.model_loads };
        table::write(&made, &path)?;
        println!("wrote {}", path.display());
        Ok(made)
    }

    /// `utsig mc CELL`: see mc/sample.rs.
    pub fn monte_carlo(&self, cell: &str, samples: u64, slew: Option<f64>, load: Option<f64>) -> Result<()> {
        self.config.check_cell(&self.config_path, cell)?;
        crate::mc::sample::command(self, cell, samples, slew, load)
    }
}

/// Write the shipped library without the tables `left_out` lists, and the check-only library beside
/// it with every table. Both texts are made before either file is written, so a listed table the
/// cells lack writes neither; an empty list removes a stale check-only library.
pub fn write_libraries(shipped: &LibraryHeader, check: &LibraryHeader, cells: Vec<crate::cell::model::CellModel>, left_out: &[crate::left_out::Row], path: &Path) -> Result<()> {
    let check_path = check_library_path(path)?;
    let check_text = if left_out.is_empty() { None } else { Some(liberty::write_library(check, &cells)?) };
    let mut kept = cells;
    for model in &mut kept {
        crate::left_out::apply(left_out, model)?;
    }
    let text = liberty::write_library(shipped, &kept)?;

    match check_text {
        Some(check_text) => write_atomically(&check_path, &check_text)?,
        None if check_path.exists() => std::fs::remove_file(&check_path).with_context(|| format!("cannot remove the stale {}", check_path.display()))?,
        None => {}
    }
    write_atomically(path, &text)
}

/// The check-only library beside a shipped one: build/lib/tt-check/... for build/lib/tt/...
pub fn check_library_path(library: &Path) -> Result<PathBuf> {
    let folder = library.parent().context("a library with no folder")?;
    let name = folder.file_name().context("a library folder with no name")?.to_string_lossy();
    let top = folder.parent().context("a library folder with no parent")?;
    Ok(top.join(format!("{name}-check")).join(library.file_name().context("a library with no file name")?))
}

/// Fails naming every cell that has no description, before any of them is extracted or run.
fn check_described(cells: &[String]) -> Result<()> {
    let unknown: Vec<&str> = cells.iter().filter(|cell| describe(cell).is_err()).map(String::as_str).collect();
    match unknown.as_slice() {
        [] => Ok(()),
        [cell] => bail!("cell {cell} has no description (pins, function and arcs), so Utsig cannot characterise it; the described cells are {}", KNOWN.join(", ")),
        _ => bail!("cells {} have no description (pins, function and arcs), so Utsig cannot characterise them; the described cells are {}", unknown.join(", "), KNOWN.join(", ")),
    }
}

/// The file the dynamic loader would open for a bare library name, searched in the usual folders.
fn resolve_library(name: &Path) -> Option<PathBuf> {
    if name.components().count() > 1 {
        return name.exists().then(|| name.to_path_buf());
    }
    ["/usr/local/lib", "/usr/lib/x86_64-linux-gnu", "/usr/lib", "/lib/x86_64-linux-gnu"].iter().map(|folder| Path::new(folder).join(name)).find(|path| path.exists())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLKBUF: &str = "sky130_fd_sc_hd__clkbuf_4";
    const TRANSIENT: &str = "[transient.nominal]\nmax_step_ps = 5\nreltol = 1e-4\n[transient.sensitivity]\nmax_step_ps = 5\nreltol = 1e-4\n[transient.monte_carlo]\nmax_step_ps = 5\nreltol = 1e-4\n";

    fn fixture() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice")
    }

    /// A project folder with its own utsig.toml for `cells`, and the kit from $PDK_ROOT.
    fn project(name: &str, cells: &[&str]) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("utsig-run-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let list: Vec<String> = cells.iter().map(|cell| format!("{cell:?}")).collect();
        let text = format!("kit = \"$PDK_ROOT/sky130A\"\ncorner = \"tt\"\ncells = [{}]\nseed_base = 20261219\njobs = 2\n{}", list.join(", "), TRANSIENT);
        std::fs::write(folder.join("utsig.toml"), text).unwrap();
        folder
    }

    #[test]
    fn every_known_cell_is_described() {
        for cell in KNOWN {
            assert_eq!(describe(cell).unwrap().name, *cell);
        }
        check_described(&KNOWN.iter().map(|cell| cell.to_string()).collect::<Vec<_>>()).unwrap();
    }

    #[test]
    fn a_configuration_with_undescribed_cells_fails_before_anything_runs() {
        let folder = project("undescribed", &[CLKBUF, "sky130_fd_sc_hd__nosuchcell_1", "sky130_fd_sc_hd__dlclkp_1"]);
        let error = format!("{:#}", Context::open(&folder.join("utsig.toml"), None).err().unwrap());
        for words in ["utsig.toml: key `cells`", "cells sky130_fd_sc_hd__nosuchcell_1, sky130_fd_sc_hd__dlclkp_1", "described cells are sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dfrtp_2"] {
            assert!(error.contains(words), "{words:?} not in: {error}");
        }
        assert!(!error.split("have no").next().unwrap().contains(CLKBUF), "{error}");
        assert!(!folder.join("build").exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn an_undescribed_cell_fails_before_anything_runs() {
        let folder = project("nosuchcell", &[CLKBUF]);
        let context = Context::open(&folder.join("utsig.toml"), None).unwrap();
        let error = format!("{:#}", context.ensure_extracted(&["nosuchcell".to_string()]).err().unwrap());
        assert!(error.contains("nosuchcell") && !error.contains("signoff"), "{error}");
        assert!(!folder.join("build/extracted").exists() && !folder.join("build/runs").exists());
        assert_eq!(context.pool.counts.runs(), 0);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// A cell that `cells` does not list, one made up and one the kit has, is refused by every
    /// command on one cell even with a build/char file of its own on disk.
    #[test]
    fn an_unconfigured_cell_is_refused_by_every_command() {
        let folder = project("unconfigured", &[CLKBUF, "sky130_fd_sc_hd__dfrtp_2"]);
        let path = folder.join("utsig.toml");
        let char_folder = folder.join("build/char/tt");
        std::fs::create_dir_all(&char_folder).unwrap();
        for cell in ["nokit_cell", "sky130_fd_sc_hd__inv_1"] {
            std::fs::write(char_folder.join(format!("{cell}.json")), "{}").unwrap();
        }
        let refused = |error: anyhow::Error, cell: &str| {
            let error = format!("{error:#}");
            let words = [&format!("cell {cell} is not configured"), &path.display().to_string(), "lists only sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dfrtp_2"];
            assert!(words.iter().all(|words| error.contains(*words)), "{error}");
        };

        for cell in ["nokit_cell", "sky130_fd_sc_hd__inv_1"] {
            refused(Context::open_for_cell(&path, None, cell).err().unwrap(), cell);
            assert!(!folder.join("build/cache").exists());
        }
        let context = Context::open(&path, None).unwrap();
        for cell in ["nokit_cell", "sky130_fd_sc_hd__inv_1"] {
            refused(context.char_cell(cell).err().unwrap(), cell);
            refused(context.sigma_cell(cell, false).err().unwrap(), cell);
            refused(context.sigma_cell(cell, true).err().unwrap(), cell);
            refused(context.monte_carlo(cell, 50, None, None).err().unwrap(), cell);
        }
        for made in ["extracted", "runs", "sigma", "mc", "device"] {
            assert!(!folder.join("build").join(made).exists(), "{made}");
        }
        assert_eq!(context.pool.counts.runs(), 0);

        // A configured cell passes
        for cell in [CLKBUF, "sky130_fd_sc_hd__dfrtp_2"] {
            assert_eq!(Context::open_for_cell(&path, None, cell).unwrap().config.cells.len(), 2);
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_cut_json_file_is_named_cut_short() {
        use crate::cell::model::CellModel;
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/write/buf_1.json");
        let text = std::fs::read_to_string(&path).unwrap();
        let whole: CellModel = parse_json(&text, &path, "a cell model").unwrap();
        assert_eq!(whole.name, "sky130_fd_sc_hd__buf_1");

        let half = text.len() / 2;
        let line = text[..half].matches('\n').count() + 1;
        for cut in [&text[..half], &text[..text.len() - 2], ""] {
            let error = parse_json::<CellModel>(cut, &path, "a cell model").unwrap_err().to_string();
            assert!(error.contains(&format!("{} is cut short", path.display())) && !error.contains("is not"), "{error}");
        }
        let error = parse_json::<CellModel>(&text[..half], &path, "a cell model").unwrap_err().to_string();
        assert!(error.ends_with(&format!("inside an open value at line {line}")), "{error}");

        // Whole JSON of another kind, and garbled JSON, are not called cut
        for (other, words) in [("{\"name\": \"x\"}", "missing field"), ("{\"name\": x}", "expected value"), (&format!("{text}}}"), "trailing characters")] {
            let error = parse_json::<CellModel>(other, &path, "a cell model").unwrap_err().to_string();
            assert!(error.contains("is not a cell model") && error.contains(words) && !error.contains("cut short"), "{error}");
        }
    }

    /// Every reader of a JSON file Utsig wrote names a cut file as cut short. The device table's
    /// reader refuses a cut file on its content stamp first (src/device/table.rs).
    #[test]
    fn readers_of_our_json_files_name_a_cut_file() {
        let folder = project("cut-json", &[CLKBUF]);
        let context = Context::open(&folder.join("utsig.toml"), None).unwrap();
        let cut = "{\n  \"cell\": \"sky130_fd_sc_hd__clkbuf_4\",\n  \"arcs\": [\n";
        let path = context.char_path(CLKBUF);
        write_atomically(&path, cut).unwrap();
        let errors = [
            context.read_char(CLKBUF).err().unwrap(),
            crate::sigma::CellSigma::read(&path).err().unwrap(),
            crate::device::lut::Lut::read(&path).err().unwrap(),
            crate::mc::gate::CellGate::read(&path).err().unwrap(),
            crate::mc::draws::DrawPool::read(&path).err().unwrap(),
        ];
        for error in errors {
            let error = format!("{error:#}");
            assert!(error.contains(&format!("{} is cut short", path.display())) && error.contains("at line 4") && !error.contains("is not"), "{error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn jobs_flag_at_and_past_the_bound() {
        let folder = project("jobs", &[CLKBUF]);
        let limit = config::JOBS_PER_CORE * std::thread::available_parallelism().unwrap().get();
        let context = Context::open(&folder.join("utsig.toml"), Some(limit)).unwrap();
        assert_eq!(context.pool.slots.len(), limit);
        let error = format!("{:#}", Context::open(&folder.join("utsig.toml"), Some(limit + 1)).err().unwrap());
        assert!(error.contains(&format!("--jobs {}", limit + 1)) && error.contains(&format!("at most {limit}")), "{error}");
        assert_eq!(Context::open(&folder.join("utsig.toml"), None).unwrap().pool.slots.len(), 2);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// Both cuts of the clkbuf_4 netlist stop `utsig char` before any ngspice run: by the stamp
    /// when the file was cut after it was stamped, by the reader when it was stamped cut.
    #[test]
    fn cut_netlists_stop_the_characteriser() {
        let folder = project("cut", &[CLKBUF]);
        let context = Context::open(&folder.join("utsig.toml"), None).unwrap();
        let extracted = context.extracted(CLKBUF);
        let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/netlist");
        std::fs::create_dir_all(extracted.parent().unwrap()).unwrap();
        for cut in ["clkbuf_4_first_8_lines.spice", "clkbuf_4_first_20_lines.spice"] {
            std::fs::copy(fixture(), &extracted).unwrap();
            netlist::write_stamp(&extracted).unwrap();
            context.ensure_extracted(&[CLKBUF.to_string()]).unwrap();
            std::fs::copy(cases.join(cut), &extracted).unwrap();
            let error = format!("{:#}", context.char_cell(CLKBUF).err().unwrap());
            assert!(error.contains(&extracted.display().to_string()) && error.contains("no longer matches"), "{error}");

            netlist::write_stamp(&extracted).unwrap();
            let error = format!("{:#}", context.char_cell(CLKBUF).err().unwrap());
            assert!(error.contains(&extracted.display().to_string()) && error.contains("is not closed"), "{error}");
        }
        assert_eq!(context.pool.counts.runs(), 0);
        assert!(!folder.join("build/char").exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn library_header(name: &str) -> LibraryHeader {
        LibraryHeader { name: name.into(), ..crate::write::liberty::tests::header() }
    }

    /// dfrtp_1 of tests/cases/write, renamed dfrtp_2, with early and late sigma on every table.
    fn cell_with_lvf() -> crate::cell::model::CellModel {
        use crate::cell::model::SigmaTable;
        use crate::liberty::{SigmaType, Table2};
        let mut model: crate::cell::model::CellModel = serde_json::from_str(include_str!("../tests/cases/write/dfrtp_1.json")).unwrap();
        model.name = "sky130_fd_sc_hd__dfrtp_2".into();
        for group in model.pins.iter_mut().flat_map(|pin| &mut pin.timing) {
            for (kind, table) in group.tables.clone() {
                for (sigma_type, share) in [(SigmaType::Early, 0.03), (SigmaType::Late, 0.05)] {
                    let values = table.values.iter().map(|row| row.iter().map(|value| value * share).collect()).collect();
                    group.sigma_tables.push(SigmaTable { kind, sigma_type, table: Table2 { values, ..table.clone() } });
                }
            }
        }
        model
    }

    /// The text of the timing group of `related` in a written library, up to the next timing group.
    fn group_text<'a>(library: &'a str, related: &str) -> &'a str {
        let start = library.find(&format!("related_pin : \"{related}\"")).unwrap_or_else(|| panic!("no timing group of {related}"));
        let rest = &library[start..];
        &rest[..rest[1..].find("timing ()").map_or(rest.len(), |end| end + 1)]
    }

    #[test]
    fn a_listed_table_is_written_to_the_check_library_alone() {
        let folder = std::env::temp_dir().join(format!("utsig-run-left-out-{}", std::process::id()));
        let path = folder.join("lib/tt/library.lib");
        let check_path = check_library_path(&path).unwrap();
        assert_eq!(check_path, folder.join("lib/tt-check/library.lib"));
        let (shipped, check) = (library_header("utsig_test"), library_header("utsig_test_check_only"));
        let row = "[[left_out]]\ncell = \"sky130_fd_sc_hd__dfrtp_2\"\narc = \"RESET_B->Q clear\"\ntable = \"fall_transition\"\ngate = \"sigma\"\nerror = \"late 11.2% past 10% at slew 0.2, load 0.03\"\nrun = \"utsig run --full at abc1234\"\n";
        let rows = crate::left_out::parse(row).unwrap();

        // listed: the clear group keeps its fall_transition LVF in the check library alone
        write_libraries(&shipped, &check, vec![cell_with_lvf()], &rows, &path).unwrap();
        let (shipped_text, check_text) = (std::fs::read_to_string(&path).unwrap(), std::fs::read_to_string(&check_path).unwrap());
        assert!(check_text.contains("library (\"utsig_test_check_only\")"));
        let (shipped_clear, check_clear) = (group_text(&shipped_text, "RESET_B"), group_text(&check_text, "RESET_B"));
        assert!(shipped_clear.contains("timing_type : \"clear\"") && check_clear.contains("timing_type : \"clear\""));
        assert_eq!(shipped_clear.matches("ocv_sigma_fall_transition").count(), 0);
        assert_eq!(check_clear.matches("ocv_sigma_fall_transition").count(), 2);
        assert_eq!(shipped_clear.matches("ocv_sigma_cell_fall").count(), 2);
        for library in [&shipped_text, &check_text] {
            assert_eq!(group_text(library, "CLK").matches("ocv_sigma_fall_transition").count(), 2, "the CLK->Q group is not listed");
        }

        // an empty list writes the same cells whole and removes the stale check library
        write_libraries(&shipped, &check, vec![cell_with_lvf()], &[], &path).unwrap();
        assert!(!check_path.exists());
        assert_eq!(group_text(&std::fs::read_to_string(&path).unwrap(), "RESET_B").matches("ocv_sigma_fall_transition").count(), 2);

        // a listed arc the cell lacks writes neither library
        std::fs::remove_dir_all(&folder).unwrap();
        let wrong = crate::left_out::parse(&row.replace("RESET_B->Q clear", "CLK->Q falling_edge")).unwrap();
        let error = write_libraries(&shipped, &check, vec![cell_with_lvf()], &wrong, &path).unwrap_err();
        assert!(error.to_string().contains("has no timing group"), "{error}");
        assert!(!path.exists() && !check_path.exists());
    }
}
