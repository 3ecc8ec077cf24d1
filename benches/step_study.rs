//! The step study: largest time step and reltol against a 1 ps reference, at the corners of each
//! arc's kit grid, on the sensitivity path's own runs. Writes reports/step-study.md.

use anyhow::{anyhow, Context as _, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;
use utsig::cell::arc::TableKind;
use utsig::cell::characterise::{self, Setting};
use utsig::cell::kinds::describe;
use utsig::cell::netlist;
use utsig::cell::stimulus;
use utsig::config::Transient;
use utsig::kit::mismatch::MismatchKit;
use utsig::run::Context;
use utsig::sigma::path::{self, Bench};
use utsig::sigma::study::{self, Runs, NOISE_RULE_SHARE, SIGMA_FLOOR_PS};

const CELLS: [&str; 2] = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"];
const REFERENCE: Transient = Transient { max_step_ps: 1.0, reltol: 1e-4 };
const SETTINGS: [Transient; 8] = [
    Transient { max_step_ps: 2.0, reltol: 1e-4 },
    Transient { max_step_ps: 5.0, reltol: 1e-4 },
    Transient { max_step_ps: 10.0, reltol: 1e-4 },
    Transient { max_step_ps: 20.0, reltol: 1e-4 },
    Transient { max_step_ps: 50.0, reltol: 1e-4 },
    Transient { max_step_ps: 10.0, reltol: 1e-3 },
    Transient { max_step_ps: 20.0, reltol: 1e-3 },
    Transient { max_step_ps: 50.0, reltol: 1e-3 },
];
const DEFAULT_JOBS: usize = 4;
/// Runs whose CPU time gives a setting's cost: the first of a cell's sensitivity runs, on one
/// worker without the cache, after a first pass that loads the deck.
const COST_RUNS: usize = 11;

/// One value at one grid corner: (cell, arc, slew, load, kind).
type Key = (String, String, u64, u64, TableKind);

struct Measured {
    values: BTreeMap<Key, Runs>,
    /// Runs that failed of those run, and the first failure's message
    failed: usize,
    attempted: usize,
    first_failure: Option<String>,
    cpu_s: BTreeMap<String, f64>,
    runs: BTreeMap<String, u64>,
}

fn main() {
    if let Err(error) = run() {
        eprintln!("step_study: {error:#}");
        std::process::exit(1);
    }
}

fn measure(context: &Context, transient: Transient) -> Result<Measured> {
    let table = context.device_stage(false)?;
    let section = format!("{}_mm", context.config.corner);
    let mismatch = MismatchKit::read(&context.kit, &section)?;
    let (liberty, lef, models) = (context.kit.liberty(context.stem), context.kit.lef(), context.kit.combined_lib());
    let k = context.config.sigma.as_ref().context("utsig.toml has no [sigma] table")?.k;
    let mut found = Measured { values: BTreeMap::new(), failed: 0, attempted: 0, first_failure: None, cpu_s: BTreeMap::new(), runs: BTreeMap::new() };
    for cell in CELLS {
        let kind = describe(cell)?;
        let netlist = netlist::read(&context.extracted(cell), cell)?;
        let setting = Setting { transient, ..context.setting(cell, &liberty, &lef, &models) };
        let deck = path::sensitivity_deck(&setting, &kind, &netlist)?;
        let conditions = characterise::conditions(&context.header, context.vdd, transient);
        let stage = format!("study {} {} ps {:e}", cell.trim_start_matches("sky130_fd_sc_hd__"), transient.max_step_ps, transient.reltol);
        let devices = path::devices(&context.pool, &stage, &deck, &netlist, &mismatch, &table.lut, context.vdd)?;
        let bench = Bench { deck: &deck, kind: &kind, netlist: &netlist, conditions: &conditions };
        let grids = utsig::kit::header::read_grids(&liberty, cell)?;
        let mut jobs = Vec::new();
        let mut planned = Vec::new();
        for arc in &kind.arcs {
            let grid = characterise::arc_grid(&grids, &kind, arc)?;
            let (first_1, last_1) = (grid.index_1[0], *grid.index_1.last().unwrap());
            let (first_2, last_2) = (grid.index_2[0], *grid.index_2.last().unwrap());
            for (slew, load) in [(first_1, first_2), (first_1, last_2), (last_1, first_2), (last_1, last_2)] {
                // The first side state stands for the arc
                let sequence = stimulus::arc_sequences(&kind, arc, slew, load, &conditions)?.remove(0);
                let arc_name = format!("{}->{} {}", arc.related, arc.pin, arc.timing_type);
                let label = |what: &str| format!("{cell} {arc_name} at slew {slew}, load {load}, step {} ps, reltol {:e}, {what}", transient.max_step_ps, transient.reltol);
                let first = jobs.len();
                jobs.extend(path::point_jobs(&bench, &sequence, load, &devices, k, first as u64, &label));
                planned.push((arc_name, arc.tables, slew, load, sequence, first));
            }
        }
        // The nominal runs first: a setting that fails one is out, and its steps are not run
        let nominal_jobs: Vec<_> = planned.iter().map(|plan| jobs[plan.5].clone()).collect();
        let first_pass = context.pool.run(&format!("{stage} (nominal)"), &nominal_jobs);
        let failures: Vec<&String> = first_pass.iter().filter_map(|answer| answer.as_ref().err()).collect();
        if !failures.is_empty() {
            found.failed += failures.len();
            found.attempted += nominal_jobs.len();
            found.first_failure.get_or_insert_with(|| failures[0].lines().take(2).collect::<Vec<_>>().join(" "));
            continue;
        }
        let answers = context.pool.run(&stage, &jobs);
        found.attempted += jobs.len();
        for answer in &answers {
            if let Err(error) = answer {
                found.failed += 1;
                found.first_failure.get_or_insert_with(|| error.lines().take(2).collect::<Vec<_>>().join(" "));
            }
        }
        let (cpu_s, ran) = cost(context, &stage, &jobs[..COST_RUNS.min(jobs.len())])?;
        found.cpu_s.insert(cell.to_string(), cpu_s);
        found.runs.insert(cell.to_string(), ran);
        let intended = path::intended(&devices, k);
        let count = 1 + 2 * devices.len();
        for (arc_name, tables, slew, load, sequence, first) in planned {
            if answers[first..first + count].iter().any(Result::is_err) {
                continue;
            }
            for table in tables {
                let (nominal, steps) = path::collect_steps(*table, &sequence, &conditions, &devices, &answers[first..first + count], &intended)
                    .with_context(|| format!("{cell} {arc_name} {table} at slew {slew}, load {load}"))?;
                found.values.insert((cell.to_string(), arc_name.clone(), slew.to_bits(), load.to_bits(), *table), Runs { nominal, steps });
            }
        }
    }
    Ok(found)
}

/// CPU seconds and runs of `jobs` on one worker with no cache, the deck already loaded.
fn cost(context: &Context, stage: &str, jobs: &[utsig::spice::job::Job]) -> Result<(f64, u64)> {
    let pool = utsig::spice::pool::Pool::new(1, context.config.build.join("runs-cost"), context.pool.executable.clone(), None, context.pool.key_context.clone());
    pool.run(&format!("{stage} (load)"), &jobs[..1]);
    let before = pool.counts.cpu_s();
    pool.run(&format!("{stage} (cost)"), jobs);
    if pool.counts.cpu_unknown() > 0 {
        return Err(anyhow!("{} runs came back without their CPU time", pool.counts.cpu_unknown()));
    }
    Ok((pool.counts.cpu_s() - before, jobs.len() as u64))
}

struct Row {
    transient: Transient,
    cpu_per_run: BTreeMap<String, f64>,
    nominal_pct: f64,
    nominal_ps: f64,
    noise_delay_ps: f64,
    noise_transition_ps: f64,
    worst_share: f64,
    worst_at: String,
    failed: usize,
    attempted: usize,
}

fn compare(setting: &Measured, reference: &Measured, transient: Transient, k: f64, ps: f64) -> Result<Row> {
    if reference.failed > 0 {
        return Err(anyhow!("{} runs of the reference failed: {}", reference.failed, reference.first_failure.clone().unwrap_or_default()));
    }
    if setting.failed > 0 {
        let cpu_per_run = CELLS.iter().map(|cell| (cell.to_string(), f64::NAN)).collect();
        return Ok(Row { transient, cpu_per_run, nominal_pct: f64::NAN, nominal_ps: f64::NAN, noise_delay_ps: f64::NAN, noise_transition_ps: f64::NAN, worst_share: f64::NAN, worst_at: String::new(), failed: setting.failed, attempted: setting.attempted });
    }
    let pairs = |delay: bool| -> Vec<(&Runs, &Runs)> { setting.values.iter().filter(|(key, _)| key.4.is_delay() == delay).map(|(key, runs)| (runs, &reference.values[key])).collect() };
    let noise_delay = study::noise_width(&pairs(true))?;
    let noise_transition = study::noise_width(&pairs(false))?;
    let (mut nominal_pct, mut nominal_ps, mut worst_share, mut worst_at) = (0.0f64, 0.0f64, 0.0f64, String::new());
    for (key, runs) in &setting.values {
        let theirs = reference.values.get(key).ok_or_else(|| anyhow!("the reference has no {key:?}"))?;
        nominal_pct = nominal_pct.max(100.0 * (runs.nominal - theirs.nominal).abs() / theirs.nominal);
        nominal_ps = nominal_ps.max((runs.nominal - theirs.nominal).abs() * ps);
        let screen = 3.0 * if key.4.is_delay() { noise_delay } else { noise_transition };
        let share = study::sigma_share(runs, theirs, k, screen, SIGMA_FLOOR_PS / ps)?;
        if share > worst_share {
            worst_share = share;
            worst_at = format!("{} {} {} at {}, {}", key.0.trim_start_matches("sky130_fd_sc_hd__"), key.1, key.4, f64::from_bits(key.2), f64::from_bits(key.3));
        }
    }
    let cpu_per_run = setting.cpu_s.iter().map(|(cell, cpu)| (cell.clone(), cpu / setting.runs[cell].max(1) as f64)).collect();
    Ok(Row { transient, cpu_per_run, nominal_pct, nominal_ps, noise_delay_ps: noise_delay * ps, noise_transition_ps: noise_transition * ps, worst_share, worst_at, failed: setting.failed, attempted: setting.attempted })
}

/// A figure to `digits` decimals, or "-" for one not measured.
fn figure(value: f64, digits: usize) -> String {
    if value.is_nan() {
        "-".to_string()
    } else {
        format!("{value:.digits$}")
    }
}

fn commit(root: &Path) -> Result<String> {
    let head = Command::new("git").args(["rev-parse", "--short", "HEAD"]).current_dir(root).output()?;
    let status = Command::new("git").args(["status", "--porcelain", "--untracked-files=no"]).current_dir(root).output()?;
    let head = String::from_utf8(head.stdout)?.trim().to_string();
    Ok(if status.stdout.is_empty() { head } else { format!("{head} with uncommitted changes") })
}

fn run() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let jobs = std::env::var("UTSIG_STUDY_JOBS").ok().map(|text| text.parse::<usize>()).transpose()?.unwrap_or(DEFAULT_JOBS);
    let config = std::env::var("UTSIG_STUDY_CONFIG").unwrap_or_else(|_| "utsig.toml".to_string());
    let mut context = Context::open(&root.join(config), Some(jobs))?;
    context.pool.executable = Path::new(env!("CARGO_BIN_EXE_utsig")).to_path_buf();
    let k = context.config.sigma.as_ref().context("utsig.toml has no [sigma] table")?.k;
    let ps = context.header.units.time_s / 1e-12;
    println!("reference: {} ps, reltol {:e}", REFERENCE.max_step_ps, REFERENCE.reltol);
    let reference = measure(&context, REFERENCE)?;
    let mut rows = Vec::new();
    let mut failures = Vec::new();
    // UTSIG_STUDY_STEPS=5:1e-4,2:1e-4 keeps only those settings
    let kept: Option<Vec<(f64, f64)>> = std::env::var("UTSIG_STUDY_STEPS").ok().map(|text| {
        text.split(',').filter_map(|pair| pair.split_once(':')).filter_map(|(step, reltol)| Some((step.parse().ok()?, reltol.parse().ok()?))).collect()
    });
    for transient in SETTINGS.into_iter().filter(|transient| kept.as_ref().is_none_or(|kept| kept.contains(&(transient.max_step_ps, transient.reltol)))) {
        println!("setting: {} ps, reltol {:e}", transient.max_step_ps, transient.reltol);
        let found = measure(&context, transient)?;
        failures.push(found.first_failure.clone());
        rows.push(compare(&found, &reference, transient, k, ps)?);
    }
    let reference_cpu: BTreeMap<String, f64> = reference.cpu_s.iter().map(|(cell, cpu)| (cell.clone(), cpu / reference.runs[cell].max(1) as f64)).collect();
    let passing = rows.iter().filter(|row| row.failed == 0 && row.worst_share < NOISE_RULE_SHARE).min_by(|a, b| a.cpu_per_run.values().sum::<f64>().total_cmp(&b.cpu_per_run.values().sum::<f64>()));

    let mut text = String::new();
    text.push_str("# Step study\n\n");
    text.push_str(&format!(
        "Every run at the four corners of each arc's kit grid (clkbuf_4 A->X; dfrtp_2 CLK->Q and RESET_B->Q, the first side state) is repeated at each setting of the largest time step and reltol: the nominal and each of the cells' transistors at nominal + {k} and - {k} sigma, as the sensitivity path runs them. Each setting is compared with the reference, a {} ps step at reltol {:e}.\n\n",
        REFERENCE.max_step_ps, REFERENCE.reltol
    ));
    text.push_str(&format!("The CPU time of a run is that of the first {COST_RUNS} sensitivity runs of each cell (the nominal and five devices at the first grid corner) on one worker with the deck loaded and no cache.\n\n"));
    text.push_str("A setting passes only if every one of its runs completes, since a failed run is never replaced. Each setting's nominal runs at the corners go first, and a setting that fails one of them is not run further, so its figures are left blank. The noise width is the root mean square, over every device and both steps, of how far D(step) - D0 lies from the reference's. The sigma share is how far the setting's sigma (with devices under three noise widths screened out) lies from the reference's unscreened sigma, as a share of max(sigma, 5 ps), the worst over late and early, every value and corner. The rule is a share under 1%.\n\n");
    text.push_str("| step ps | reltol | CPU s a run, clkbuf_4 | CPU s a run, dfrtp_2 | failed runs | nominal, worst % | nominal, worst ps | noise width, delay ps | noise width, transition ps | sigma share, worst % | where |\n");
    text.push_str("|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|\n");
    text.push_str(&format!(
        "| {} | {:e} | {:.3} | {:.3} | 0 of {} | reference | | | | | |\n",
        REFERENCE.max_step_ps, REFERENCE.reltol, reference_cpu[CELLS[0]], reference_cpu[CELLS[1]], reference.attempted
    ));
    for row in &rows {
        text.push_str(&format!(
            "| {} | {:e} | {} | {} | {} of {} | {} | {} | {} | {} | {} | {} |\n",
            row.transient.max_step_ps,
            row.transient.reltol,
            figure(row.cpu_per_run[CELLS[0]], 3),
            figure(row.cpu_per_run[CELLS[1]], 3),
            row.failed,
            row.attempted,
            figure(row.nominal_pct, 4),
            figure(row.nominal_ps, 4),
            figure(row.noise_delay_ps, 4),
            figure(row.noise_transition_ps, 4),
            figure(100.0 * row.worst_share, 3),
            row.worst_at
        ));
    }
    text.push('\n');
    for (row, found) in rows.iter().zip(&failures) {
        if let Some(message) = found {
            text.push_str(&format!("At {} ps and reltol {:e}, {} of {} runs failed; the first: {message}\n\n", row.transient.max_step_ps, row.transient.reltol, row.failed, row.attempted));
        }
    }
    match passing {
        Some(row) => text.push_str(&format!(
            "The fastest setting that meets the rule is a {} ps step at reltol {:e}, with noise widths of {:.4} ps (delay) and {:.4} ps (transition).\n\n",
            row.transient.max_step_ps, row.transient.reltol, row.noise_delay_ps, row.noise_transition_ps
        )),
        None => text.push_str("No setting meets the rule.\n\n"),
    }
    text.push_str(&format!(
        "Run: `cargo bench --bench step_study` at commit {} on {} workers, {}.\n",
        commit(root)?,
        context.pool.slots.len(),
        String::from_utf8(Command::new("date").arg("-u").arg("+%Y-%m-%d").output()?.stdout)?.trim()
    ));
    let out = root.join("reports/step-study.md");
    std::fs::write(&out, &text).with_context(|| format!("cannot write {}", out.display()))?;
    print!("{text}");
    Ok(())
}
