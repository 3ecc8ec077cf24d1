//! The project configuration, utsig.toml at the project root:
//!
//! ```toml
//! kit = "$PDK_ROOT/sky130A"        # the kit; $PDK_ROOT is expanded from the environment
//! corner = "tt"                    # the only corner now
//! cells = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"]
//! seed_base = 20261219             # Monte Carlo seeds are seed_base + sample index
//! jobs = 0                         # worker processes; 0 means the machine's cores, at most 4 x cores
//! build = "build"                  # the output folder, relative to the root
//! ```
//!
//! Every key is required except `jobs` (default 0, the cores) and `build` (default "build").
//! An unknown key, a missing key, an empty cell list, a cell name outside sky130_fd_sc_hd, a
//! duplicate cell, an unsupported kit or corner, a seed_base that ngspice's `setseed` cannot take,
//! a `jobs` above [`JOBS_PER_CORE`] x the cores and an unset environment variable in `kit` each
//! fail with a message naming the file and key.

use crate::mc::stats::SETSEED_MAX;
use anyhow::{anyhow, bail, Context};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// The prefix every configured cell name carries: the kit's sky130_fd_sc_hd library.
pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

/// Kit folder names Utsig supports (the folder `kit` names, under the PDK root).
pub const SUPPORTED_KITS: &[&str] = &["sky130A"];

/// Each supported corner: (name, Liberty file stem, supply in volts, temperature in Celsius).
/// The stem is the kit's: sky130_fd_sc_hd__<stem>.lib.
const CORNERS: &[(&str, &str, f64, f64)] = &[("tt", "tt_025C_1v80", 1.8, 25.0)];

/// Worker processes allowed for each core, by the configuration and by `--jobs` alike. Every
/// worker holds its own ngspice and models, so counts far past the cores only cost memory.
pub const JOBS_PER_CORE: usize = 4;

/// The resolved configuration.
#[derive(Clone, Debug, PartialEq)]
pub struct Config {
    /// The kit folder, `kit` with environment variables expanded (relative: from `root`),
    /// for example /opt/pdk/sky130A.
    pub kit_root: PathBuf,
    /// The folder that holds the kit (the parent of `kit_root`), for example /opt/pdk.
    pub pdk_root: PathBuf,
    /// The kit's folder name, for example sky130A.
    pub pdk: String,
    /// The corner name, for example tt.
    pub corner: String,
    /// The cells, in the order given.
    pub cells: Vec<String>,
    /// Monte Carlo seeds are seed_base + sample index (`mc::stats::sample_seed`).
    pub seed_base: u64,
    /// Worker processes, 1 to JOBS_PER_CORE x cores (`jobs = 0` or no `jobs`: the machine's cores).
    pub jobs: usize,
    /// The output folder, absolute.
    pub build: PathBuf,
    /// The project root, absolute.
    pub root: PathBuf,
    /// The device layer's sweep, from the `[device]` table (none when the file has no such table).
    pub device: Option<DeviceConfig>,
    /// The transient setting of each purpose.
    pub transient: Transients,
    /// The sensitivity path, from the `[sigma]` table (none: no sigma stage).
    pub sigma: Option<SigmaConfig>,
    /// The Monte Carlo gate, from the `[gate]` table (none: no gate stage).
    pub gate: Option<GateConfig>,
}

impl Config {
    /// Fails unless `cells` lists `cell`, naming the file and the cells it lists. Every command
    /// on one cell calls this before it reads or starts anything.
    pub fn check_cell(&self, file: &Path, cell: &str) -> anyhow::Result<()> {
        if !self.cells.iter().any(|name| name == cell) {
            bail!("cell {cell} is not configured: key `cells` of {} lists only {}", file.display(), self.cells.join(", "));
        }
        Ok(())
    }
}

/// The largest time step and reltol of a transient.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Transient {
    pub max_step_ps: f64,
    pub reltol: f64,
}

/// The `[transient]` table: one setting for each purpose, chosen by the step study.
///
/// ```toml
/// [transient.nominal]       # nominal tables and pin capacitance
/// max_step_ps = 20
/// reltol = 1e-4
/// [transient.sensitivity]   # the sensitivity steps, the order check's joint runs
/// max_step_ps = 2
/// reltol = 1e-4
/// [transient.monte_carlo]   # Monte Carlo samples and their nominal
/// max_step_ps = 20
/// reltol = 1e-4
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Transients {
    pub nominal: Transient,
    pub sensitivity: Transient,
    pub monte_carlo: Transient,
}

impl Transients {
    /// Each purpose's name and setting.
    pub fn each(&self) -> [(&'static str, Transient); 3] {
        [("nominal", self.nominal), ("sensitivity", self.sensitivity), ("monte_carlo", self.monte_carlo)]
    }
}

/// Bounds of the `[transient]` keys.
pub const MAX_STEP_PS_RANGE: (f64, f64) = (0.1, 200.0);
pub const RELTOL_RANGE: (f64, f64) = (1e-7, 1e-2);

/// The `[sigma]` table: the sensitivity path's step, its screen, and which cells are run on
/// every grid point.
///
/// ```toml
/// [sigma]
/// k = 1.0                 # steps are nominal +- k sigma
/// noise_ps = 0.015        # noise width of a delay difference at the sensitivity setting
/// transition_noise_ps = 0.02   # and of a transition difference
/// full = ["sky130_fd_sc_hd__clkbuf_4"]   # every grid point; other cells by points
/// ```
///
/// A device whose two steps both move a value by less than three noise widths is left out.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SigmaConfig {
    pub k: f64,
    pub noise_ps: f64,
    pub transition_noise_ps: f64,
    pub full: Vec<String>,
}

/// The `[gate]` table: the Monte Carlo gate on the written sigma, its fixed off-grid points,
/// and the draw-only Monte Carlo whose pools the surrogate draws from.
///
/// ```toml
/// [gate]
/// samples = 200               # Monte Carlo samples a point; sample i uses seed seed_base + i
/// pool_draws = 10000          # draws of each transistor size in the draw-only Monte Carlo
/// pool_instances = 100        # instances of each size in its deck, so 100 seeded jobs
/// pool_seed_base = 20271219   # seeds of the draw-only jobs, apart from the samples' own
/// surrogate_draws = 1000000   # draws of the surrogate's own figure
/// bootstrap_seed = 20261221
/// resamples = 1000
///
/// [[gate.point]]
/// cell = "sky130_fd_sc_hd__clkbuf_4"
/// arc = "A->X combinational"
/// place = "inside"            # or "last interval", "smallest load"
/// slew = 0.08780345           # library time unit
/// load = 0.01056963           # library capacitance unit
/// ci = true                   # `utsig run` takes it; `utsig run --full` takes every point
/// ```
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GateConfig {
    pub samples: u64,
    pub pool_draws: u64,
    pub pool_instances: u64,
    pub pool_seed_base: u64,
    pub surrogate_draws: u64,
    pub bootstrap_seed: u64,
    pub resamples: u64,
    pub point: Vec<GatePoint>,
}

/// Where a gate point lies in its table.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Deserialize, serde::Serialize)]
pub enum Place {
    /// Off the grid in both axes, inside the table
    #[serde(rename = "inside")]
    Inside,
    /// In the last interval of both axes
    #[serde(rename = "last interval")]
    LastInterval,
    /// At the smallest load, off the grid in slew
    #[serde(rename = "smallest load")]
    SmallestLoad,
}

impl Place {
    pub const ALL: [Place; 3] = [Place::Inside, Place::LastInterval, Place::SmallestLoad];

    pub fn words(self) -> &'static str {
        match self {
            Place::Inside => "inside",
            Place::LastInterval => "last interval",
            Place::SmallestLoad => "smallest load",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GatePoint {
    pub cell: String,
    /// "related->pin timing_type", e.g. "CLK->Q rising_edge"
    pub arc: String,
    pub place: Place,
    pub slew: f64,
    pub load: f64,
    pub ci: bool,
}

/// Bounds of the `[gate]` counts. 200 samples is the gate's own count; fewer than 50 leave the
/// semi-deviations too few samples a side, and the upper bounds keep a run's jobs and the
/// surrogate's draws within memory.
pub const GATE_SAMPLES_RANGE: (u64, u64) = (50, 5_000);
/// A sigma needs 2 samples. The sweep builds its jobs as one list, so the top is the gate's.
pub const DEVICE_SAMPLES_RANGE: (u64, u64) = (2, 5_000);
pub const POOL_DRAWS_RANGE: (u64, u64) = (1_000, 100_000);
pub const POOL_INSTANCES_RANGE: (u64, u64) = (1, 500);
pub const SURROGATE_DRAWS_RANGE: (u64, u64) = (10_000, 10_000_000);
pub const RESAMPLES_RANGE: (u64, u64) = (100, 100_000);

/// The `[device]` table: the sizes and gate voltages of the device sweep.
///
/// ```toml
/// [device]
/// cells = [...]                  # every cell whose transistor sizes the table must hold
/// samples = 200                  # Monte Carlo samples; sample i uses seed seed_base + i
/// vgs = [0.6, 0.9, 1.2, 1.5, 1.8]  # |Vgs| in volts, evenly spaced
/// widths = [0.42, 0.64, 1.0]     # um, ascending
/// lengths = [0.15, 0.30, 1.0]    # um, ascending
/// unseen = [[0.53, 0.22]]        # (W, L) in um, inside the grid and on none of its lines
/// ```
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceConfig {
    pub cells: Vec<String>,
    pub samples: u64,
    pub vgs: Vec<f64>,
    pub widths: Vec<f64>,
    pub lengths: Vec<f64>,
    pub unseen: Vec<[f64; 2]>,
}

/// utsig.toml as written.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ConfigFile {
    kit: String,
    corner: String,
    cells: Vec<String>,
    seed_base: u64,
    jobs: Option<usize>,
    build: Option<String>,
    device: Option<DeviceConfig>,
    transient: Transients,
    sigma: Option<SigmaConfig>,
    gate: Option<GateConfig>,
}

/// The Liberty file stem of a corner: "tt" -> "tt_025C_1v80". Another corner fails, naming the
/// supported ones.
pub fn liberty_stem(corner: &str) -> anyhow::Result<&'static str> {
    Ok(corner_row(corner)?.1)
}

/// The supply (volts) and temperature (Celsius) of a corner: "tt" -> (1.8, 25.0). Another corner
/// fails, naming the supported ones.
pub fn corner_voltage_temp(corner: &str) -> anyhow::Result<(f64, f64)> {
    let row = corner_row(corner)?;
    Ok((row.2, row.3))
}

fn corner_row(corner: &str) -> anyhow::Result<&'static (&'static str, &'static str, f64, f64)> {
    CORNERS.iter().find(|row| row.0 == corner).ok_or_else(|| {
        let names: Vec<&str> = CORNERS.iter().map(|row| row.0).collect();
        anyhow!(
            "corner {corner:?} is not supported; supported corners: {}",
            names.join(", ")
        )
    })
}

/// Reads and resolves the configuration file at `path`; the project root is the file's folder.
/// Environment variables in `kit` come from the process environment.
pub fn load(path: &Path) -> anyhow::Result<Config> {
    load_with_env(path, &process_env)
}

/// Resolves configuration text as if read from `root`/utsig.toml (errors name that file).
/// Environment variables in `kit` come from the process environment.
pub fn parse(text: &str, root: &Path) -> anyhow::Result<Config> {
    parse_with_env(text, root, &root.join("utsig.toml"), &process_env)
}

fn process_env(name: &str) -> Option<String> {
    std::env::var(name).ok()
}

fn load_with_env(path: &Path, env: &dyn Fn(&str) -> Option<String>) -> anyhow::Result<Config> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("configuration file {}: cannot read it", path.display()))?;
    let root = match path.parent() {
        Some(p) if !p.as_os_str().is_empty() => p,
        _ => Path::new("."),
    };
    parse_with_env(&text, root, path, env)
}

/// Resolves configuration text; `file` names the source in errors, `env` looks up environment
/// variables.
fn parse_with_env(
    text: &str,
    root: &Path,
    file: &Path,
    env: &dyn Fn(&str) -> Option<String>,
) -> anyhow::Result<Config> {
    let f = file.display();
    let raw: ConfigFile =
        toml::from_str(text).map_err(|e| anyhow!("{f}: {}", e.to_string().trim_end()))?;
    let root = std::path::absolute(root).with_context(|| {
        format!(
            "{f}: project root {}: cannot make it absolute",
            root.display()
        )
    })?;

    // kit
    let expanded = expand_env(&raw.kit, env).map_err(|e| anyhow!("{f}: key `kit`: {e}"))?;
    if expanded.is_empty() {
        bail!("{f}: key `kit`: empty path");
    }
    let kit_root: PathBuf = root.join(&expanded).components().collect();
    let pdk = kit_root
        .file_name()
        .and_then(|n| n.to_str())
        .ok_or_else(|| anyhow!("{f}: key `kit`: {} names no kit folder", kit_root.display()))?
        .to_string();
    if !SUPPORTED_KITS.contains(&pdk.as_str()) {
        bail!(
            "{f}: key `kit`: kit folder {pdk:?} ({}) is not supported; supported kits: {}",
            kit_root.display(),
            SUPPORTED_KITS.join(", ")
        );
    }
    let pdk_root = kit_root
        .parent()
        .ok_or_else(|| {
            anyhow!(
                "{f}: key `kit`: {} has no parent folder",
                kit_root.display()
            )
        })?
        .to_path_buf();

    // corner
    corner_row(&raw.corner).map_err(|e| anyhow!("{f}: key `corner`: {e}"))?;

    // cells
    if raw.cells.is_empty() {
        bail!("{f}: key `cells`: the list is empty; name at least one {CELL_PREFIX} cell");
    }
    for (i, cell) in raw.cells.iter().enumerate() {
        let rest = cell.strip_prefix(CELL_PREFIX).ok_or_else(|| {
            anyhow!("{f}: key `cells`: cell {i} ({cell:?}) does not start with {CELL_PREFIX}")
        })?;
        if rest.is_empty()
            || !rest
                .bytes()
                .all(|b| b.is_ascii_lowercase() || b.is_ascii_digit() || b == b'_')
        {
            bail!(
                "{f}: key `cells`: cell {i} ({cell:?}) is not a cell name \
                 ({CELL_PREFIX} then lowercase letters, digits and underscores)"
            );
        }
        if let Some(j) = raw.cells[..i].iter().position(|c| c == cell) {
            bail!("{f}: key `cells`: cell {cell:?} is listed twice (entries {j} and {i})");
        }
    }

    // seed_base
    if !(1..=SETSEED_MAX).contains(&raw.seed_base) {
        bail!(
            "{f}: key `seed_base`: {} is outside 1..={SETSEED_MAX}, the seeds ngspice's setseed takes",
            raw.seed_base
        );
    }

    // jobs
    let jobs = machine_cores()
        .and_then(|cores| worker_count(raw.jobs.unwrap_or(0), cores))
        .map_err(|e| anyhow!("{f}: key `jobs`: {e}"))?;

    // build
    let build = raw.build.unwrap_or_else(|| "build".to_string());
    if build.is_empty() {
        bail!("{f}: key `build`: empty path");
    }
    let build = root.join(build);

    // device
    if let Some(device) = &raw.device {
        check_device(device, raw.seed_base).map_err(|e| anyhow!("{f}: table `device`: {e}"))?;
    }

    // transient
    let transient = raw.transient;
    for (purpose, setting) in transient.each() {
        for (key, value) in [("max_step_ps", setting.max_step_ps), ("reltol", setting.reltol)] {
            finite(key, value).map_err(|e| anyhow!("{f}: table `transient.{purpose}`: {e}"))?;
        }
        if !(setting.max_step_ps >= MAX_STEP_PS_RANGE.0 && setting.max_step_ps <= MAX_STEP_PS_RANGE.1) {
            bail!("{f}: table `transient.{purpose}`: `max_step_ps` is {}; it must lie in {} to {} ps", setting.max_step_ps, MAX_STEP_PS_RANGE.0, MAX_STEP_PS_RANGE.1);
        }
        if !(setting.reltol >= RELTOL_RANGE.0 && setting.reltol <= RELTOL_RANGE.1) {
            bail!("{f}: table `transient.{purpose}`: `reltol` is {}; it must lie in {:e} to {:e}", setting.reltol, RELTOL_RANGE.0, RELTOL_RANGE.1);
        }
    }

    // sigma
    if let Some(sigma) = &raw.sigma {
        for (key, value) in [("k", sigma.k), ("noise_ps", sigma.noise_ps), ("transition_noise_ps", sigma.transition_noise_ps)] {
            finite(key, value).map_err(|e| anyhow!("{f}: table `sigma`: {e}"))?;
        }
        if !(sigma.k > 0.0 && sigma.k <= 3.0) {
            bail!("{f}: table `sigma`: `k` is {}; it must lie above 0 and at most 3", sigma.k);
        }
        for (key, value) in [("noise_ps", sigma.noise_ps), ("transition_noise_ps", sigma.transition_noise_ps)] {
            if value < 0.0 {
                bail!("{f}: table `sigma`: `{key}` is {value}; it must be at or above 0");
            }
        }
        if let Some(cell) = sigma.full.iter().find(|cell| !raw.cells.contains(cell)) {
            bail!("{f}: table `sigma`: `full` names {cell}, which `cells` does not list");
        }
    }

    // gate
    if let Some(gate) = &raw.gate {
        check_gate(gate, raw.seed_base, &raw.cells).map_err(|e| anyhow!("{f}: table `gate`: {e}"))?;
    }

    Ok(Config {
        kit_root,
        pdk_root,
        pdk,
        corner: raw.corner,
        cells: raw.cells,
        seed_base: raw.seed_base,
        jobs,
        build,
        root,
        device: raw.device,
        transient,
        sigma: raw.sigma,
        gate: raw.gate,
    })
}

/// Fails naming `key` when `value` is NaN or infinite, which no range check should report.
fn finite(key: &str, value: f64) -> anyhow::Result<()> {
    if !value.is_finite() {
        bail!("`{key}` is {value}, which is not a finite number");
    }
    Ok(())
}

fn ascending(values: &[f64], what: &str) -> anyhow::Result<()> {
    if values.is_empty() {
        bail!("`{what}` is empty");
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        bail!("`{what}` holds {bad}, which is not a finite number");
    }
    if let Some(bad) = values.iter().find(|value| **value <= 0.0) {
        bail!("`{what}` holds {bad}; every value must be above 0");
    }
    if let Some(pair) = values.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("`{what}` must be strictly ascending, but {} comes after {}", pair[1], pair[0]);
    }
    Ok(())
}

fn check_device(device: &DeviceConfig, seed_base: u64) -> anyhow::Result<()> {
    for cell in &device.cells {
        if !cell.starts_with(CELL_PREFIX) {
            bail!("`cells`: {cell:?} does not start with {CELL_PREFIX}");
        }
    }
    in_range("samples", device.samples, DEVICE_SAMPLES_RANGE)?;
    crate::mc::stats::sample_seed(seed_base, device.samples - 1).map_err(|e| anyhow!("`samples`: {e}"))?;
    ascending(&device.vgs, "vgs")?;
    ascending(&device.widths, "widths")?;
    ascending(&device.lengths, "lengths")?;

    // The samples sweep Vgs in one DC run, so the values must be evenly spaced
    if device.vgs.len() > 2 {
        let step = device.vgs[1] - device.vgs[0];
        if let Some(pair) = device.vgs.windows(2).find(|pair| ((pair[1] - pair[0]) - step).abs() > 1e-9) {
            bail!("`vgs` must be evenly spaced (one DC sweep), but {} to {} is not a step of {step}", pair[0], pair[1]);
        }
    }

    // Unseen points inside the grid and off its lines
    let (w_range, l_range) = ((device.widths[0], device.widths[device.widths.len() - 1]), (device.lengths[0], device.lengths[device.lengths.len() - 1]));
    for [w, l] in &device.unseen {
        if !(w.is_finite() && l.is_finite()) {
            bail!("`unseen` point W {w} L {l} um holds a value that is not a finite number");
        }
        if !(*w > w_range.0 && *w < w_range.1 && *l > l_range.0 && *l < l_range.1) {
            bail!("`unseen` point W {w} L {l} um is not inside the grid (W {} to {}, L {} to {} um)", w_range.0, w_range.1, l_range.0, l_range.1);
        }
        if device.widths.contains(w) || device.lengths.contains(l) {
            bail!("`unseen` point W {w} L {l} um lies on a grid line; the table would have seen it");
        }
    }
    Ok(())
}

fn in_range(key: &str, value: u64, range: (u64, u64)) -> anyhow::Result<()> {
    if !(range.0..=range.1).contains(&value) {
        bail!("`{key}` is {value}; it must lie in {} to {}", range.0, range.1);
    }
    Ok(())
}

/// The seeded jobs of the draw-only Monte Carlo: pool_draws / pool_instances, rounded up.
pub fn pool_jobs(gate: &GateConfig) -> u64 {
    gate.pool_draws.div_ceil(gate.pool_instances)
}

fn check_gate(gate: &GateConfig, seed_base: u64, cells: &[String]) -> anyhow::Result<()> {
    in_range("samples", gate.samples, GATE_SAMPLES_RANGE)?;
    in_range("pool_draws", gate.pool_draws, POOL_DRAWS_RANGE)?;
    in_range("pool_instances", gate.pool_instances, POOL_INSTANCES_RANGE)?;
    in_range("surrogate_draws", gate.surrogate_draws, SURROGATE_DRAWS_RANGE)?;
    in_range("resamples", gate.resamples, RESAMPLES_RANGE)?;

    // Seeds ngspice takes, the pool's apart from the samples'
    crate::mc::stats::sample_seed(seed_base, gate.samples - 1).map_err(|e| anyhow!("`samples`: {e}"))?;
    let jobs = pool_jobs(gate);
    crate::mc::stats::sample_seed(gate.pool_seed_base, jobs - 1).map_err(|e| anyhow!("`pool_seed_base`: {e}"))?;
    let (samples_end, pool_end) = (seed_base + gate.samples, gate.pool_seed_base + jobs);
    if gate.pool_seed_base < samples_end && seed_base < pool_end {
        bail!(
            "`pool_seed_base`: the pool's seeds {}..{} overlap the samples' seeds {seed_base}..{}",
            gate.pool_seed_base,
            pool_end - 1,
            samples_end - 1
        );
    }

    // Points
    if gate.point.is_empty() {
        bail!("`point` is empty; the gate needs at least one point");
    }
    for (at, point) in gate.point.iter().enumerate() {
        let what = format!("point {at} ({} {}, {})", point.cell, point.arc, point.place.words());
        if !cells.contains(&point.cell) {
            bail!("{what}: `cells` does not list {}", point.cell);
        }
        for (key, value) in [("slew", point.slew), ("load", point.load)] {
            finite(key, value).map_err(|e| anyhow!("{what}: {e}"))?;
            if value <= 0.0 {
                bail!("{what}: `{key}` is {value}; it must be above 0");
            }
        }
        if let Some(other) = gate.point[..at].iter().position(|earlier| earlier.cell == point.cell && earlier.arc == point.arc && earlier.place == point.place) {
            bail!("{what}: point {other} has the same cell, arc and place");
        }
    }
    Ok(())
}

/// The worker count that `--jobs` asks for, or the configuration's when the flag is not given.
pub fn flag_jobs(flag: Option<usize>, config: &Config) -> anyhow::Result<usize> {
    match flag {
        None => Ok(config.jobs),
        Some(requested) => machine_cores()
            .and_then(|cores| worker_count(requested, cores))
            .map_err(|e| anyhow!("--jobs {requested}: {e}")),
    }
}

fn machine_cores() -> anyhow::Result<usize> {
    std::thread::available_parallelism()
        .map(|cores| cores.get())
        .map_err(|e| anyhow!("the number of cores is unknown ({e}), so the worker count cannot be checked"))
}

/// Workers for a requested count on `cores` cores: 0 is the cores, and more than
/// JOBS_PER_CORE x cores fails.
pub fn worker_count(requested: usize, cores: usize) -> anyhow::Result<usize> {
    let limit = JOBS_PER_CORE * cores;
    match requested {
        0 => Ok(cores),
        count if count > limit => bail!(
            "{count} worker processes is more than {JOBS_PER_CORE} x the machine's {cores} cores; ask for at most {limit} (0 means one a core)"
        ),
        count => Ok(count),
    }
}

/// Expands `$NAME` and `${NAME}` (NAME: a letter or underscore, then letters, digits and
/// underscores) from `env`. An unset or empty variable, a `$` with no name after it and an
/// unclosed `${` fail.
fn expand_env(value: &str, env: &dyn Fn(&str) -> Option<String>) -> anyhow::Result<String> {
    let mut out = String::with_capacity(value.len());
    let mut rest = value;
    while let Some(at) = rest.find('$') {
        out.push_str(&rest[..at]);
        let after = &rest[at + 1..];
        let (name, next) = if let Some(braced) = after.strip_prefix('{') {
            let end = braced
                .find('}')
                .ok_or_else(|| anyhow!("unclosed ${{ in {value:?}"))?;
            (&braced[..end], &braced[end + 1..])
        } else {
            let end = after
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        let valid = name
            .chars()
            .next()
            .is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
            && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !valid {
            bail!("a '$' in {value:?} is not followed by a variable name");
        }
        match env(name) {
            Some(v) if !v.is_empty() => out.push_str(&v),
            Some(_) => bail!("${name} in {value:?} is set but empty"),
            None => bail!("${name} in {value:?} is not set in the environment"),
        }
        rest = next;
    }
    out.push_str(rest);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/config")
    }

    fn pdk_env(name: &str) -> Option<String> {
        (name == "PDK_ROOT").then(|| "/opt/pdk".to_string())
    }

    fn no_env(_: &str) -> Option<String> {
        None
    }

    const GOOD: &str = r#"
kit = "$PDK_ROOT/sky130A"
corner = "tt"
cells = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"]
seed_base = 20261219
jobs = 3
build = "out/b"

[transient.nominal]
max_step_ps = 5
reltol = 1e-4
[transient.sensitivity]
max_step_ps = 2
reltol = 1e-4
[transient.monte_carlo]
max_step_ps = 20
reltol = 1e-3
"#;

    fn parse_good(text: &str) -> anyhow::Result<Config> {
        parse_with_env(
            text,
            Path::new("/proj"),
            Path::new("/proj/utsig.toml"),
            &pdk_env,
        )
    }

    /// The error of `text`, checked to name the file and `words`.
    fn error_of(text: &str, words: &[&str]) -> String {
        let e = format!("{:#}", parse_good(text).unwrap_err());
        assert!(e.contains("/proj/utsig.toml"), "{e}");
        for w in words {
            assert!(e.contains(w), "{w:?} not in: {e}");
        }
        e
    }

    #[test]
    fn file_with_every_key() {
        let path = cases().join("good.toml");
        let c = load_with_env(&path, &pdk_env).unwrap();
        assert_eq!(c.kit_root, PathBuf::from("/opt/pdk/sky130A"));
        assert_eq!(c.pdk_root, PathBuf::from("/opt/pdk"));
        assert_eq!(c.pdk, "sky130A");
        assert_eq!(c.corner, "tt");
        assert_eq!(
            c.cells,
            vec!["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"]
        );
        assert_eq!(c.seed_base, 20261219);
        assert_eq!(c.jobs, 2);
        assert_eq!(c.root, cases());
        assert_eq!(c.build, cases().join("build"));
    }

    #[test]
    fn file_without_jobs_and_build() {
        let c = load_with_env(&cases().join("minimal.toml"), &pdk_env).unwrap();
        let cores = std::thread::available_parallelism().unwrap().get();
        assert_eq!(c.jobs, cores);
        assert!(c.jobs >= 1);
        assert_eq!(c.build, cases().join("build"));
        assert_eq!(c.cells, vec!["sky130_fd_sc_hd__dlclkp_1"]);
    }

    #[test]
    fn jobs_zero_is_the_cores_and_one_is_one() {
        let cores = std::thread::available_parallelism().unwrap().get();
        assert_eq!(
            parse_good(&GOOD.replace("jobs = 3", "jobs = 0"))
                .unwrap()
                .jobs,
            cores
        );
        assert_eq!(
            parse_good(&GOOD.replace("jobs = 3", "jobs = 1"))
                .unwrap()
                .jobs,
            1
        );
        error_of(&GOOD.replace("jobs = 3", "jobs = -1"), &["jobs"]);
    }

    #[test]
    fn jobs_bound_is_four_a_core() {
        assert_eq!(worker_count(0, 8).unwrap(), 8);
        assert_eq!(worker_count(1, 8).unwrap(), 1);
        assert_eq!(worker_count(32, 8).unwrap(), 32);
        let e = worker_count(33, 8).unwrap_err().to_string();
        assert!(e.contains("33") && e.contains("8 cores") && e.contains("at most 32"), "{e}");
        assert_eq!(worker_count(4, 1).unwrap(), 4);
        assert!(worker_count(5, 1).is_err());
        assert!(worker_count(usize::MAX, 8).is_err());

        // This machine, in the file and on the command line
        let cores = std::thread::available_parallelism().unwrap().get();
        let limit = 4 * cores;
        let at = parse_good(&GOOD.replace("jobs = 3", &format!("jobs = {limit}"))).unwrap();
        assert_eq!(at.jobs, limit);
        error_of(
            &GOOD.replace("jobs = 3", &format!("jobs = {}", limit + 1)),
            &["`jobs`", &format!("{}", limit + 1), &format!("at most {limit}")],
        );
        assert_eq!(flag_jobs(None, &at).unwrap(), limit);
        assert_eq!(flag_jobs(Some(limit), &at).unwrap(), limit);
        assert_eq!(flag_jobs(Some(0), &at).unwrap(), cores);
        let e = flag_jobs(Some(limit + 1), &at).unwrap_err().to_string();
        assert!(e.contains(&format!("--jobs {}", limit + 1)) && e.contains(&format!("at most {limit}")), "{e}");
    }

    #[test]
    fn a_hundred_billion_jobs_fails() {
        let e = format!(
            "{:#}",
            load_with_env(&cases().join("huge_jobs.toml"), &pdk_env).unwrap_err()
        );
        assert!(
            e.contains("huge_jobs.toml") && e.contains("`jobs`") && e.contains("100000000000"),
            "{e}"
        );
    }

    #[test]
    fn inline_text_resolves_paths_from_the_root() {
        let c = parse_good(GOOD).unwrap();
        assert_eq!(c.root, PathBuf::from("/proj"));
        assert_eq!(c.build, PathBuf::from("/proj/out/b"));
        assert_eq!(c.jobs, 3);
        // A relative kit is under the root; braces and a trailing slash are accepted.
        let c = parse_good(&GOOD.replace("$PDK_ROOT/sky130A", "pdk/sky130A/")).unwrap();
        assert_eq!(
            (c.kit_root.as_path(), c.pdk_root.as_path()),
            (Path::new("/proj/pdk/sky130A"), Path::new("/proj/pdk"))
        );
        let c = parse_good(&GOOD.replace("$PDK_ROOT", "${PDK_ROOT}")).unwrap();
        assert_eq!(c.kit_root, PathBuf::from("/opt/pdk/sky130A"));
    }

    #[test]
    fn public_load_and_parse_read_a_literal_kit() {
        // No environment variable, so the process environment does not matter.
        let c = load(&cases().join("literal_kit.toml")).unwrap();
        assert_eq!(c.kit_root, PathBuf::from("/opt/pdk/sky130A"));
        let c = parse(&GOOD.replace("$PDK_ROOT", "/opt/pdk"), Path::new("/proj")).unwrap();
        assert_eq!(c.pdk, "sky130A");
        let e = format!("{:#}", parse("kit = ", Path::new("/proj")).unwrap_err());
        assert!(e.contains("/proj/utsig.toml"), "{e}");
    }

    #[test]
    fn missing_and_garbled_files_fail() {
        let e = format!(
            "{:#}",
            load_with_env(&cases().join("absent.toml"), &pdk_env).unwrap_err()
        );
        assert!(
            e.contains("absent.toml") && e.contains("cannot read"),
            "{e}"
        );
        let e = format!(
            "{:#}",
            load_with_env(&cases().join("garbled.toml"), &pdk_env).unwrap_err()
        );
        assert!(e.contains("garbled.toml"), "{e}");
    }

    #[test]
    fn unknown_key_fails() {
        let e = format!(
            "{:#}",
            load_with_env(&cases().join("unknown_key.toml"), &pdk_env).unwrap_err()
        );
        assert!(
            e.contains("unknown_key.toml") && e.contains("unknown field `corners`"),
            "{e}"
        );
    }

    #[test]
    fn each_required_key_missing_fails() {
        for key in ["kit", "corner", "cells", "seed_base"] {
            let text: String = GOOD
                .lines()
                .filter(|l| !l.starts_with(&format!("{key} =")))
                .map(|l| format!("{l}\n"))
                .collect();
            error_of(&text, &[&format!("missing field `{key}`")]);
        }
    }

    #[test]
    fn unset_or_malformed_environment_variable_fails() {
        let e = format!(
            "{:#}",
            parse_with_env(
                GOOD,
                Path::new("/proj"),
                Path::new("/proj/utsig.toml"),
                &no_env
            )
            .unwrap_err()
        );
        assert!(
            e.contains("/proj/utsig.toml")
                && e.contains("`kit`")
                && e.contains("$PDK_ROOT")
                && e.contains("not set"),
            "{e}"
        );
        let empty = |_: &str| Some(String::new());
        let e = format!(
            "{:#}",
            parse_with_env(
                GOOD,
                Path::new("/proj"),
                Path::new("/proj/utsig.toml"),
                &empty
            )
            .unwrap_err()
        );
        assert!(e.contains("set but empty"), "{e}");
        error_of(
            &GOOD.replace("$PDK_ROOT", "$/x"),
            &["`kit`", "not followed by a variable name"],
        );
        error_of(
            &GOOD.replace("$PDK_ROOT", "${PDK_ROOT"),
            &["`kit`", "unclosed"],
        );
        error_of(
            &GOOD.replace("$PDK_ROOT/sky130A", ""),
            &["`kit`", "empty path"],
        );
    }

    #[test]
    fn wrong_kit_fails() {
        error_of(
            &GOOD.replace("sky130A", "nokit"),
            &["`kit`", "\"nokit\"", "supported kits: sky130A"],
        );
    }

    #[test]
    fn unsupported_corner_fails_naming_the_supported() {
        error_of(
            &GOOD.replace("\"tt\"", "\"ss\""),
            &["`corner`", "\"ss\"", "supported corners: tt"],
        );
        error_of(
            &GOOD.replace("\"tt\"", "\"TT\""),
            &["`corner`", "supported corners: tt"],
        );
    }

    #[test]
    fn bad_cell_lists_fail() {
        let cells = "cells = [\"sky130_fd_sc_hd__clkbuf_4\", \"sky130_fd_sc_hd__dfrtp_2\"]";
        error_of(&GOOD.replace(cells, "cells = []"), &["`cells`", "empty"]);
        error_of(
            &GOOD.replace(
                cells,
                "cells = [\"sky130_fd_sc_hd__clkbuf_4\", \"sky130_fd_sc_hdll__clkbuf_4\"]",
            ),
            &["`cells`", "cell 1", "does not start with sky130_fd_sc_hd__"],
        );
        error_of(
            &GOOD.replace(cells, "cells = [\"sky130_fd_sc_hd__\"]"),
            &["`cells`", "not a cell name"],
        );
        error_of(
            &GOOD.replace(cells, "cells = [\"sky130_fd_sc_hd__clkbuf_4 \"]"),
            &["`cells`", "not a cell name"],
        );
        error_of(
            &GOOD.replace(cells, "cells = [\"sky130_fd_sc_hd__../x\"]"),
            &["`cells`", "not a cell name"],
        );
        error_of(
            &GOOD.replace(cells, "cells = \"sky130_fd_sc_hd__clkbuf_4\""),
            &["cells"],
        );
        // Duplicates are found wherever they stand.
        for list in [
            "[\"sky130_fd_sc_hd__clkbuf_4\", \"sky130_fd_sc_hd__clkbuf_4\"]",
            "[\"sky130_fd_sc_hd__dfrtp_2\", \"sky130_fd_sc_hd__clkbuf_4\", \"sky130_fd_sc_hd__dfrtp_2\"]",
        ] {
            error_of(&GOOD.replace(cells, &format!("cells = {list}")), &["`cells`", "listed twice"]);
        }
    }

    #[test]
    fn only_a_configured_cell_passes_the_cell_check() {
        let config = parse_good(GOOD).unwrap();
        let file = Path::new("/proj/utsig.toml");
        config.check_cell(file, "sky130_fd_sc_hd__clkbuf_4").unwrap();
        config.check_cell(file, "sky130_fd_sc_hd__dfrtp_2").unwrap();
        for cell in ["nokit_cell", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_", "", "SKY130_FD_SC_HD__CLKBUF_4"] {
            let error = config.check_cell(file, cell).unwrap_err().to_string();
            let words = [&format!("cell {cell} is not configured"), "/proj/utsig.toml", "lists only sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dfrtp_2"];
            assert!(words.iter().all(|words| error.contains(*words)), "{error}");
        }
    }

    #[test]
    fn seed_base_limits() {
        assert_eq!(
            parse_good(&GOOD.replace("20261219", "1"))
                .unwrap()
                .seed_base,
            1
        );
        assert_eq!(
            parse_good(&GOOD.replace("20261219", "2147483647"))
                .unwrap()
                .seed_base,
            2147483647
        );
        for bad in ["0", "2147483648"] {
            error_of(
                &GOOD.replace("20261219", bad),
                &["`seed_base`", "outside 1..=2147483647"],
            );
        }
        error_of(&GOOD.replace("20261219", "-5"), &["seed_base"]);
        error_of(&GOOD.replace("20261219", "\"20261219\""), &["seed_base"]);
    }

    #[test]
    fn empty_build_fails() {
        error_of(&GOOD.replace("out/b", ""), &["`build`", "empty path"]);
    }

    #[test]
    fn corners() {
        assert_eq!(liberty_stem("tt").unwrap(), "tt_025C_1v80");
        assert_eq!(corner_voltage_temp("tt").unwrap(), (1.8, 25.0));
        for bad in ["ss", "ff", ""] {
            let e = liberty_stem(bad).unwrap_err().to_string();
            assert!(e.contains("supported corners: tt"), "{e}");
            assert!(corner_voltage_temp(bad).is_err());
        }
        // Each stem spells its own temperature and supply: <corner>_<ttt>C_<v>v<vv>.
        for (name, stem, volts, celsius) in CORNERS {
            assert_eq!(
                *stem,
                format!(
                    "{name}_{:03}C_{}v{:02}",
                    *celsius as i64,
                    *volts as i64,
                    ((volts.fract() * 100.0).round()) as i64
                )
            );
        }
    }

    #[test]
    fn transient_settings_at_and_past_their_bounds() {
        let c = parse_good(GOOD).unwrap();
        assert_eq!(c.transient.nominal, Transient { max_step_ps: 5.0, reltol: 1e-4 });
        assert_eq!(c.transient.sensitivity, Transient { max_step_ps: 2.0, reltol: 1e-4 });
        assert_eq!(c.transient.monte_carlo, Transient { max_step_ps: 20.0, reltol: 1e-3 });
        for (from, to) in [("max_step_ps = 5", "max_step_ps = 200"), ("max_step_ps = 5", "max_step_ps = 0.1"), ("reltol = 1e-4", "reltol = 1e-2"), ("reltol = 1e-4", "reltol = 1e-7")] {
            assert!(parse_good(&GOOD.replacen(from, to, 1)).is_ok(), "{to}");
        }
        for (from, to, purpose) in [
            ("max_step_ps = 5", "max_step_ps = 200.5", "nominal"),
            ("max_step_ps = 2", "max_step_ps = 0.09", "sensitivity"),
            ("reltol = 1e-3", "reltol = 0.011", "monte_carlo"),
            ("reltol = 1e-4", "reltol = 9.9e-8", "nominal"),
        ] {
            error_of(&GOOD.replacen(from, to, 1), &[&format!("`transient.{purpose}`")]);
        }
        error_of(&GOOD.replace("max_step_ps = 5\n", ""), &["max_step_ps"]);
        error_of(&GOOD.replace("[transient.monte_carlo]\nmax_step_ps = 20\nreltol = 1e-3\n", ""), &["monte_carlo"]);
        error_of(&GOOD.replace("[transient.nominal]", "[transient.nominals]"), &["transient"]);
    }

    #[test]
    fn sigma_table_at_and_past_its_bounds() {
        let sigma = "\n[sigma]\nk = 1.0\nnoise_ps = 0.015\ntransition_noise_ps = 0.02\nfull = [\"sky130_fd_sc_hd__clkbuf_4\"]\n";
        let c = parse_good(&format!("{GOOD}{sigma}")).unwrap();
        assert_eq!(c.sigma, Some(SigmaConfig { k: 1.0, noise_ps: 0.015, transition_noise_ps: 0.02, full: vec!["sky130_fd_sc_hd__clkbuf_4".into()] }));
        assert!(parse_good(GOOD).unwrap().sigma.is_none());
        assert!(parse_good(&format!("{GOOD}{}", sigma.replace("k = 1.0", "k = 3.0"))).is_ok());
        error_of(&format!("{GOOD}{}", sigma.replace("k = 1.0", "k = 3.01")), &["`sigma`", "`k`"]);
        error_of(&format!("{GOOD}{}", sigma.replace("k = 1.0", "k = 0.0")), &["`sigma`", "`k`"]);
        error_of(&format!("{GOOD}{}", sigma.replace("noise_ps = 0.015", "noise_ps = -0.001")), &["`sigma`", "noise_ps"]);
        error_of(&format!("{GOOD}{}", sigma.replace("transition_noise_ps = 0.02", "transition_noise_ps = nan")), &["`sigma`", "transition_noise_ps"]);
        error_of(&format!("{GOOD}{}", sigma.replace("clkbuf_4", "dlxtn_1")), &["`sigma`", "sky130_fd_sc_hd__dlxtn_1"]);
        error_of(&format!("{GOOD}{}screen = 1\n", sigma), &["screen"]);
    }

    /// The error of `text`, checked to say that `key` is not a finite number and to give no range.
    fn not_finite(text: &str, table: &str, key: &str) {
        let error = error_of(text, &[&format!("table `{table}`"), &format!("`{key}`"), "not a finite number"]);
        assert!(!error.contains("must"), "{error}");
    }

    #[test]
    fn non_finite_numbers_are_named_as_such() {
        let sigma = "\n[sigma]\nk = 1.0\nnoise_ps = 0.015\ntransition_noise_ps = 0.02\nfull = []\n";
        for bad in ["inf", "-inf", "nan", "+inf", "-nan"] {
            for (from, to, key, purpose) in [
                ("max_step_ps = 5\n", "max_step_ps = BAD\n", "max_step_ps", "nominal"),
                ("max_step_ps = 2\n", "max_step_ps = BAD\n", "max_step_ps", "sensitivity"),
                ("max_step_ps = 20\n", "max_step_ps = BAD\n", "max_step_ps", "monte_carlo"),
                ("max_step_ps = 5\nreltol = 1e-4", "max_step_ps = 5\nreltol = BAD", "reltol", "nominal"),
                ("max_step_ps = 2\nreltol = 1e-4", "max_step_ps = 2\nreltol = BAD", "reltol", "sensitivity"),
                ("reltol = 1e-3", "reltol = BAD", "reltol", "monte_carlo"),
            ] {
                not_finite(&GOOD.replacen(from, &to.replace("BAD", bad), 1), &format!("transient.{purpose}"), key);
            }
            for key in ["k = 1.0", "noise_ps = 0.015", "transition_noise_ps = 0.02"] {
                let name = key.split(' ').next().unwrap();
                not_finite(&format!("{GOOD}{}", sigma.replace(key, &format!("{name} = {bad}"))), "sigma", name);
            }
            for (from, to, key) in [
                ("vgs = [0.6, 0.9, 1.2]", format!("vgs = [0.6, {bad}, 1.2]"), "vgs"),
                ("widths = [0.42, 0.64, 1.0]", format!("widths = [0.42, 0.64, {bad}]"), "widths"),
                ("lengths = [0.15, 0.30]", format!("lengths = [{bad}, 0.30]"), "lengths"),
                ("unseen = [[0.53, 0.22]]", format!("unseen = [[{bad}, 0.22]]"), "unseen"),
                ("unseen = [[0.53, 0.22]]", format!("unseen = [[0.53, {bad}]]"), "unseen"),
            ] {
                not_finite(&format!("{GOOD}{}", DEVICE.replace(from, &to)), "device", key);
            }
            for key in ["slew = 0.08780345", "load = 0.01056963"] {
                let name = key.split(' ').next().unwrap();
                not_finite(&format!("{GOOD}{}", GATE.replace(key, &format!("{name} = {bad}"))), "gate", name);
            }
        }
    }

    #[test]
    fn sigma_numbers_just_inside_and_past_their_limits() {
        let sigma = "\n[sigma]\nk = 1.0\nnoise_ps = 0.015\ntransition_noise_ps = 0.02\nfull = []\n";
        let good = |from: &str, to: &str| assert!(parse_good(&format!("{GOOD}{}", sigma.replace(from, to))).is_ok(), "{to}");
        let bad = |from: &str, to: &str, words: &[&str]| {
            error_of(&format!("{GOOD}{}", sigma.replace(from, to)), words);
        };
        good("k = 1.0", "k = 1e-9");
        bad("k = 1.0", "k = -1e-9", &["`k` is -0.000000001", "above 0 and at most 3"]);
        good("k = 1.0", "k = 3.0");
        bad("k = 1.0", "k = 3.000001", &["`k` is 3.000001", "above 0 and at most 3"]);
        good("\nnoise_ps = 0.015", "\nnoise_ps = 0.0");
        good("transition_noise_ps = 0.02", "transition_noise_ps = 0.0");
        bad("\nnoise_ps = 0.015", "\nnoise_ps = -1e-9", &["`noise_ps` is -0.000000001", "at or above 0"]);
        bad("transition_noise_ps = 0.02", "transition_noise_ps = -1e-9", &["`transition_noise_ps` is -0.000000001", "at or above 0"]);
    }

    const DEVICE: &str = r#"
[device]
cells = ["sky130_fd_sc_hd__clkbuf_4"]
samples = 200
vgs = [0.6, 0.9, 1.2]
widths = [0.42, 0.64, 1.0]
lengths = [0.15, 0.30]
unseen = [[0.53, 0.22]]
"#;

    #[test]
    fn device_table() {
        let config = parse_good(&format!("{GOOD}{DEVICE}")).unwrap();
        let device = config.device.unwrap();
        assert_eq!(device.unseen, vec![[0.53, 0.22]]);
        assert!(parse_good(GOOD).unwrap().device.is_none());

        // Each limit, and one past it
        let bad = |from: &str, to: &str, needle: &str| {
            let text = format!("{GOOD}{}", DEVICE.replace(from, to));
            let error = format!("{:#}", parse_good(&text).expect_err(to));
            assert!(error.contains("table `device`") && error.contains(needle), "{to}: {error}");
        };
        for samples in ["samples = 2", "samples = 5000"] {
            assert!(parse_good(&format!("{GOOD}{}", DEVICE.replace("samples = 200", samples))).is_ok(), "{samples}");
        }
        bad("samples = 200", "samples = 1", "must lie in 2 to 5000");
        bad("samples = 200", "samples = 5001", "must lie in 2 to 5000");
        bad("vgs = [0.6, 0.9, 1.2]", "vgs = [0.6, 0.9, 1.3]", "evenly spaced");
        bad("widths = [0.42, 0.64, 1.0]", "widths = [0.42, 1.0, 0.64]", "strictly ascending");
        bad("lengths = [0.15, 0.30]", "lengths = []", "empty");
        bad("lengths = [0.15, 0.30]", "lengths = [0.0, 0.30]", "above 0");
        bad("unseen = [[0.53, 0.22]]", "unseen = [[0.64, 0.22]]", "grid line");
        bad("unseen = [[0.53, 0.22]]", "unseen = [[0.53, 0.30]]", "not inside");
        bad("unseen = [[0.53, 0.22]]", "unseen = [[1.01, 0.22]]", "not inside");
        bad("cells = [\"sky130_fd_sc_hd__clkbuf_4\"]", "cells = [\"clkbuf_4\"]", "does not start");
        let unknown = format!("{GOOD}{DEVICE}extra = 1\n");
        assert!(parse_good(&unknown).is_err());
    }

    const GATE: &str = r#"
[gate]
samples = 200
pool_draws = 10000
pool_instances = 100
pool_seed_base = 20271219
surrogate_draws = 1000000
bootstrap_seed = 20261221
resamples = 1000

[[gate.point]]
cell = "sky130_fd_sc_hd__clkbuf_4"
arc = "A->X combinational"
place = "inside"
slew = 0.08780345
load = 0.01056963
ci = true
"#;

    #[test]
    fn gate_table_at_and_past_its_bounds() {
        let config = parse_good(&format!("{GOOD}{GATE}")).unwrap();
        let gate = config.gate.unwrap();
        assert_eq!((gate.point.len(), gate.point[0].place, pool_jobs(&gate)), (1, Place::Inside, 100));
        assert!(parse_good(GOOD).unwrap().gate.is_none());

        let good = |from: &str, to: &str| assert!(parse_good(&format!("{GOOD}{}", GATE.replace(from, to))).is_ok(), "{to}");
        let bad = |from: &str, to: &str, needle: &str| {
            let error = format!("{:#}", parse_good(&format!("{GOOD}{}", GATE.replace(from, to))).expect_err(to));
            assert!(error.contains("table `gate`") && error.contains(needle), "{to}: {error}");
        };
        // counts at each end of their range and one past
        good("samples = 200", "samples = 50");
        good("samples = 200", "samples = 5000");
        bad("samples = 200", "samples = 49", "`samples`");
        bad("samples = 200", "samples = 5001", "`samples`");
        good("pool_draws = 10000", "pool_draws = 1000");
        bad("pool_draws = 10000", "pool_draws = 999", "`pool_draws`");
        bad("pool_instances = 100", "pool_instances = 0", "`pool_instances`");
        bad("surrogate_draws = 1000000", "surrogate_draws = 9999", "`surrogate_draws`");
        bad("resamples = 1000", "resamples = 99", "`resamples`");
        good("pool_draws = 10000", "pool_draws = 100000");
        bad("pool_draws = 10000", "pool_draws = 100001", "`pool_draws`");
        good("pool_instances = 100", "pool_instances = 1");
        good("pool_instances = 100", "pool_instances = 500");
        bad("pool_instances = 100", "pool_instances = 501", "`pool_instances`");
        good("surrogate_draws = 1000000", "surrogate_draws = 10000");
        good("surrogate_draws = 1000000", "surrogate_draws = 10000000");
        bad("surrogate_draws = 1000000", "surrogate_draws = 10000001", "`surrogate_draws`");
        good("resamples = 1000", "resamples = 100");
        good("resamples = 1000", "resamples = 100000");
        bad("resamples = 1000", "resamples = 100001", "`resamples`");
        // 10001 draws of 100 instances take 101 jobs
        let config = parse_good(&format!("{GOOD}{}", GATE.replace("pool_draws = 10000", "pool_draws = 10001"))).unwrap();
        assert_eq!(pool_jobs(&config.gate.unwrap()), 101);

        // the pool's seeds apart from the samples', touching at either end
        let samples_end = 20261219 + 200;
        good("pool_seed_base = 20271219", &format!("pool_seed_base = {samples_end}"));
        bad("pool_seed_base = 20271219", &format!("pool_seed_base = {}", samples_end - 1), "overlap");
        good("pool_seed_base = 20271219", &format!("pool_seed_base = {}", 20261219 - 100));
        bad("pool_seed_base = 20271219", &format!("pool_seed_base = {}", 20261219 - 99), "overlap");
        bad("pool_seed_base = 20271219", "pool_seed_base = 2147483600", "`pool_seed_base`");

        // points
        bad("cell = \"sky130_fd_sc_hd__clkbuf_4\"", "cell = \"sky130_fd_sc_hd__dlxtn_1\"", "does not list");
        bad("slew = 0.08780345", "slew = 0.0", "`slew`");
        bad("load = 0.01056963", "load = 0.0", "`load`");
        bad("slew = 0.08780345", "slew = -1e-9", "`slew`");
        good("load = 0.01056963", "load = 1e-9");
        let unknown = format!("{:#}", parse_good(&format!("{GOOD}{}", GATE.replace("place = \"inside\"", "place = \"middle\""))).unwrap_err());
        assert!(unknown.contains("middle") && unknown.contains("smallest load"), "{unknown}");
        let twice = format!("{GOOD}{GATE}{}", &GATE[GATE.find("[[gate.point]]").unwrap()..]);
        let error = format!("{:#}", parse_good(&twice).unwrap_err());
        assert!(error.contains("same cell, arc and place"), "{error}");
        let none = format!("{GOOD}{}", &GATE[..GATE.find("[[gate.point]]").unwrap()]);
        assert!(parse_good(&none).is_err());
    }
}
