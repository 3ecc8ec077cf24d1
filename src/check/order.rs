//! `utsig check order`: at each arc and kind's most asymmetric point, every device moved together
//! along the late and along the early direction in one run each, against the prediction from the
//! devices' slopes and curvatures, and the sign of the written late - early.

use crate::cell::characterise::{self, Setting};
use crate::cell::kinds::describe;
use crate::cell::netlist;
use crate::cell::stimulus;
use crate::check::listed::{standing, Listed, Standing};
use crate::liberty::{Table2, TableKind, TimingType};
use crate::run::Context;
use crate::sigma::order::{self, Move, Plan};
use crate::sigma::path::{self, Bench};
use crate::sigma::{CellSigma, Device};
use crate::spice::job::Job;
use anyhow::{anyhow, bail, ensure, Context as _, Result};
use std::path::{Path, PathBuf};

/// The sigma floor of the point choice, in ps: a point is scored by |late - early| / max(sigma, 5 ps).
pub const FLOOR_PS: f64 = 5.0;

/// One judged arc and kind, for the printout.
#[derive(Clone, Debug)]
pub struct Judged {
    pub plan: Plan,
    pub simulated: f64,
    pub written_late: f64,
    pub written_early: f64,
    pub library: PathBuf,
    /// The re-simulation's miss of the bound, where signoff/pending lists it
    pub listed_miss: Option<String>,
}

/// The pending-list prefix of a re-simulation that misses the bound on a correct arc. The sign of
/// the written late - early is never listed.
pub const LISTED_PREFIX: &str = "miss:order-bound:";

/// The item of a listed miss: cell/related->pin/timing_type/table.
pub fn miss_item(cell: &str, related: &str, pin: &str, timing_type: TimingType, kind: TableKind) -> String {
    format!("{cell}/{related}->{pin}/{timing_type}/{kind}")
}

/// The items of signoff/pending's listed order-bound misses.
pub fn listed_misses(pending: &str) -> Vec<String> {
    pending.lines().filter_map(|line| line.split_whitespace().next()).filter_map(|key| key.strip_prefix(LISTED_PREFIX)).map(str::to_string).collect()
}

/// signoff/pending's listed misses sorted for a run of the `configured` cells: those this run
/// judges, those of cells it does not run (not judged), and the rows that are wrong.
pub fn sort_listed(listed: &[String], configured: &[String], in_kit: &dyn Fn(&str) -> Result<bool>) -> (Vec<String>, Vec<String>, Vec<String>) {
    let (mut judged, mut not_judged, mut wrong) = (Vec::new(), Vec::new(), Vec::new());
    for (at, item) in listed.iter().enumerate() {
        if listed[..at].contains(item) {
            wrong.push(format!("{LISTED_PREFIX}{item} stands twice in signoff/pending"));
            continue;
        }
        match Listed::parse(item).and_then(|parts| standing(&parts, configured, in_kit)) {
            Ok(Standing::Judged) => judged.push(item.clone()),
            Ok(Standing::NotJudged) => not_judged.push(item.clone()),
            Err(error) => wrong.push(format!("{LISTED_PREFIX}{item} stands in signoff/pending, but {error:#}")),
        }
    }
    (judged, not_judged, wrong)
}

/// The early and late tables of one arc and kind in a written library.
pub type WrittenSigma<'w> = dyn Fn(&str, &str, TimingType, TableKind) -> Result<(Table2, Table2)> + 'w;

/// The written value at a grid point of the sigma stage, read exactly (no interpolation).
fn at_point(table: &Table2, slew: f64, load: f64, what: &str) -> Result<f64> {
    let (i, j) = crate::table::written_position(&table.index_1, &table.index_2, slew, load).with_context(|| what.to_string())?;
    let value = *table.values.get(i).and_then(|row| row.get(j)).ok_or_else(|| anyhow!("{what}: the written table has no value at ({i}, {j})"))?;
    ensure!(value.is_finite(), "{what}: the written value {value} is not finite");
    Ok(value)
}

/// Each device's delvto for a joint move: nominal, or nominal + x_i sigma_i where it moves.
pub fn joint_delvto(devices: &[Device], moves: &[Move]) -> Result<Vec<f64>> {
    ensure!(moves.len() == devices.len(), "{} moves for {} devices", moves.len(), devices.len());
    devices.iter().zip(moves).map(|(device, one)| one.delvto(device)).collect()
}

/// Judge every arc and kind of one cell: `simulate` runs the two joint moves at the plan's point
/// and gives (late run, early run); `written` reads the library. A bound miss named in `listed`
/// passes as a listed miss, and a listed item that does not miss fails.
#[allow(clippy::too_many_arguments)]
pub fn judge_cell(
    sigma: &CellSigma,
    noise: &dyn Fn(TableKind) -> f64,
    floor: f64,
    simulate: &mut dyn FnMut(&Plan) -> Result<(f64, f64)>,
    written: &WrittenSigma,
    library: &Path,
    listed: &[String],
) -> (Vec<Judged>, Vec<String>) {
    let mut judged = Vec::new();
    let mut errors = Vec::new();
    for arc in &sigma.arcs {
        let timing_type = arc.timing_type.liberty();
        for kind in order::kinds(arc) {
            let found = (|| -> Result<Judged> {
                let plan = order::plan(sigma, arc, kind, noise(kind), floor)?;
                let (early, late) = written(&arc.related, &arc.pin, arc.timing_type, kind)?;
                let what = format!("{} {}->{} {timing_type} {kind} sigma", sigma.cell, arc.related, arc.pin);
                let written_late = at_point(&late, plan.slew, plan.load, &format!("{what} late"))?;
                let written_early = at_point(&early, plan.slew, plan.load, &format!("{what} early"))?;
                let (late_run, early_run) = simulate(&plan)?;
                let simulated = order::simulated(plan.nominal, late_run, early_run)?;
                order::judgeable(&plan, simulated, written_late, written_early)?;
                let item = miss_item(&sigma.cell, &arc.related, &arc.pin, arc.timing_type, kind);
                let is_listed = listed.contains(&item);
                let bound = order::bound_miss(&plan, simulated);
                let sign = order::sign_miss(&plan, written_late, written_early);
                let mut failures: Vec<String> = sign.into_iter().collect();
                match (&bound, is_listed) {
                    (Some(miss), false) => failures.push(miss.clone()),
                    (None, true) => failures.push(format!("{LISTED_PREFIX}{item} stands in signoff/pending, but the re-simulation is within the bound; remove the row")),
                    _ => {}
                }
                if !failures.is_empty() {
                    bail!("{}: {}", plan.place(), failures.join("; "));
                }
                Ok(Judged { plan, simulated, written_late, written_early, library: library.to_path_buf(), listed_miss: bound })
            })();
            match found {
                Ok(one) => judged.push(one),
                Err(error) => errors.push(format!("{} {}->{} {timing_type} {kind}: {error:#}", sigma.cell, arc.related, arc.pin)),
            }
        }
    }
    (judged, errors)
}

/// The library whose LVF a cell's check reads: the run's own where the cell's sigma covers every
/// grid point, else the committed --full library.
pub fn library_for(context: &Context, sigma: &CellSigma) -> PathBuf {
    if sigma.arcs.iter().all(|arc| arc.full) {
        context.library_path()
    } else {
        context.config.root.join("lib").join(format!("{}-full", context.config.corner)).join(crate::write::liberty::library_file_name(context.stem))
    }
}

pub fn command(config_path: &Path, jobs: Option<usize>) -> Result<()> {
    let context = Context::open(config_path, jobs)?;
    let config = context.config.sigma.as_ref().context("utsig.toml has no [sigma] table, which the order check needs")?;
    let ps = context.header.units.time_s / 1e-12;
    let noise = |kind: TableKind| if kind.is_delay() { config.noise_ps / ps } else { config.transition_noise_ps / ps };
    let (liberty, lef, models) = (context.kit.liberty(context.stem), context.kit.lef(), context.kit.combined_lib());
    let pending_path = context.config.root.join("signoff/pending");
    let pending = std::fs::read_to_string(&pending_path).with_context(|| format!("cannot read {}", pending_path.display()))?;
    let in_kit = |cell: &str| crate::kit::lef::has_macro(&lef, cell);
    let (listed, not_judged, wrong) = sort_listed(&listed_misses(&pending), &context.config.cells, &in_kit);
    if !wrong.is_empty() {
        bail!("the early/late order check cannot run on {}:\n{}", pending_path.display(), wrong.join("\n"));
    }
    let mut failed = Vec::new();
    let mut items = Vec::new();
    println!("{:<28} {:<24} {:<16} {:>8} {:>9} {:>10} {:>10} {:>10} {:>14}  library", "cell", "arc", "table", "slew", "load", "P ps", "S ps", "bound ps", "written l-e ps");
    for cell in &context.config.cells {
        let sigma = CellSigma::read(&context.sigma_path(cell))?;
        let library = library_for(&context, &sigma);
        let kind = describe(cell)?;
        let netlist = netlist::read(&context.extracted(cell), cell)?;
        let setting = Setting { transient: context.config.transient.sensitivity, ..context.setting(cell, &liberty, &lef, &models) };
        let deck = path::sensitivity_deck(&setting, &kind, &netlist)?;
        let conditions = characterise::conditions(&context.header, context.vdd, context.config.transient.sensitivity);
        let bench = Bench { deck: &deck, kind: &kind, netlist: &netlist, conditions: &conditions };
        let mut simulate = |plan: &Plan| -> Result<(f64, f64)> {
            let arc = kind.arcs.iter().find(|arc| format!("{}->{} ({})", arc.related, arc.pin, arc.timing_type) == plan.arc).ok_or_else(|| anyhow!("{cell}: no arc {}", plan.arc))?;
            let sequence = stimulus::arc_sequences(&kind, arc, plan.slew, plan.load, &conditions)?
                .into_iter()
                .find(|sequence| sequence.side_state == plan.side_state)
                .ok_or_else(|| anyhow!("{cell} {}: no side state {:?}", plan.arc, plan.side_state))?;
            let mut jobs: Vec<Job> = Vec::new();
            for (side, moves) in [("late", &plan.moves.late), ("early", &plan.moves.early)] {
                let values = joint_delvto(&sigma.devices, moves)?;
                let mut job = stimulus::job(jobs.len() as u64, format!("{cell} {} {} at slew {}, load {}, every device along the {side} direction", plan.arc, plan.kind, plan.slew, plan.load), bench.deck, bench.kind, &sequence, plan.load, bench.conditions);
                job.setup.extend(path::alters(bench.netlist, &values));
                jobs.push(job);
            }
            let answers = context.pool.run(&format!("order {}", cell.trim_start_matches("sky130_fd_sc_hd__")), &jobs);
            let mut values = Vec::new();
            for answer in answers {
                let outcome = answer.map_err(|error| anyhow!(error))?;
                values.push(path::value_of(plan.kind, &sequence, &outcome, &conditions)?);
            }
            Ok((values[0], values[1]))
        };
        let tables = crate::kit::header::read_written_sigma_tables(&library).with_context(|| format!("the LVF of {cell}"));
        let written = |related: &str, pin: &str, timing_type: TimingType, kind: TableKind| -> Result<(Table2, Table2)> {
            let tables = tables.as_ref().map_err(|error| anyhow!("{error:#}"))?;
            let (early, late) = crate::kit::header::early_and_late(tables, cell, related, pin, timing_type, kind)?;
            Ok((early.table(), late.table()))
        };
        for arc in &sigma.arcs {
            items.extend(order::kinds(arc).into_iter().map(|kind| miss_item(cell, &arc.related, &arc.pin, arc.timing_type, kind)));
        }
        let (judged, errors) = judge_cell(&sigma, &noise, FLOOR_PS / ps, &mut simulate, &written, &library, &listed);
        failed.extend(errors);
        for one in judged {
            println!(
                "{:<28} {:<24} {:<16} {:>8} {:>9} {:>10.4} {:>10.4} {:>10.4} {:>14.4}  {}{}",
                cell.trim_start_matches("sky130_fd_sc_hd__"),
                one.plan.arc,
                one.plan.kind.liberty(),
                one.plan.slew,
                one.plan.load,
                one.plan.prediction.difference() * ps,
                one.simulated * ps,
                order::bound(one.plan.prediction.difference(), one.plan.noise) * ps,
                (one.written_late - one.written_early) * ps,
                one.library.strip_prefix(&context.config.root).unwrap_or(&one.library).display(),
                if one.listed_miss.is_some() { "  (listed miss of the bound)" } else { "" }
            );
        }
    }
    for item in listed.iter().filter(|item| !items.contains(item)) {
        failed.push(format!("{LISTED_PREFIX}{item} stands in signoff/pending, but names no arc and table of the sigma stage"));
    }
    for item in &not_judged {
        println!("not judged in this run: {LISTED_PREFIX}{item}, whose cell is not configured");
    }
    if !failed.is_empty() {
        bail!("the early/late order check failed:\n{}", failed.join("\n"));
    }
    let listed_count = listed.len();
    if listed_count == 0 {
        println!("early/late order: every arc and table passes");
    } else {
        println!("early/late order: every arc and table passes, {listed_count} of them with a listed miss of the bound (signoff/pending)");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::rss::{spread, Step};
    use crate::sigma::{ArcSigma, KindSigma, PointSigma};

    const LIBRARY: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/write/lvf_small.lib");
    const NOISE: f64 = 0.015e-3;

    fn device(at: usize) -> Device {
        Device { name: format!("X{at}"), model: "sky130_fd_pr__nfet_01v8".into(), w_um: 0.42, l_um: 0.15, nominal: 0.0, sigma: 0.055, source: "kit law".into() }
    }

    /// Four devices shaped like X28 (+6.46 and -5.80 ps at one sigma), scaled by `scale` at each point.
    fn cell_sigma() -> CellSigma {
        let mut points = Vec::new();
        for (slew, load, scale) in [(0.01, 0.001, 0.3), (0.01, 0.1, 1.0), (0.5, 0.001, 0.35), (0.5, 0.1, 0.38)] {
            let nominal = 0.474;
            let steps: Vec<Step> = (0..4).map(|at| Step { device: format!("X{at}"), plus: nominal + scale * 6.46e-3, minus: nominal - scale * 5.80e-3 }).collect();
            let found = spread(nominal, &steps, 1.0, 0.0).unwrap();
            points.push(PointSigma { slew, load, values: vec![KindSigma { kind: TableKind::CellRise, side_state: String::new(), nominal, steps, spread: found }] });
        }
        CellSigma {
            cell: "small_buf".into(),
            corner: "tt".into(),
            k: 1.0,
            screen_delay: 0.0,
            screen_transition: 0.0,
            devices: (0..4).map(device).collect(),
            arcs: vec![ArcSigma { related: "A".into(), pin: "X".into(), timing_type: TimingType::Combinational, index_1: vec![0.01, 0.5], index_2: vec![0.001, 0.1], full: true, around: (0.1, 0.01), points }],
        }
    }

    /// The joint runs of devices that each follow their own quadratic and do not interact, with
    /// `error` added to the late run.
    fn quadratic(sigma: &CellSigma, error: f64) -> impl FnMut(&Plan) -> Result<(f64, f64)> + '_ {
        move |plan: &Plan| {
            let point = sigma.arcs[0].points.iter().find(|point| point.slew == plan.slew && point.load == plan.load).unwrap();
            let values = &point.values[0];
            let curves = order::curves(values.nominal, &values.steps, sigma.k)?;
            let run = |moves: &[Move]| values.nominal + curves.iter().zip(moves).map(|(curve, one)| curve.shift(one.sigmas)).sum::<f64>();
            Ok((run(&plan.moves.late) + error, run(&plan.moves.early)))
        }
    }

    fn from_file(text: String) -> impl Fn(&str, &str, TimingType, TableKind) -> Result<(Table2, Table2)> {
        move |related, pin, timing_type, kind| {
            let tables = crate::kit::header::parse_written_sigma_tables(&text, "test library")?;
            let (early, late) = crate::kit::header::early_and_late(&tables, "small_buf", related, pin, timing_type, kind)?;
            Ok((early.table(), late.table()))
        }
    }

    fn judge(text: String, error: f64) -> Result<Vec<Judged>> {
        judge_listed(text, error, &[])
    }

    fn judge_listed(text: String, error: f64, listed: &[String]) -> Result<Vec<Judged>> {
        let sigma = cell_sigma();
        let written = from_file(text);
        let mut simulate = quadratic(&sigma, error);
        let (judged, errors) = judge_cell(&sigma, &|_| NOISE, 0.005, &mut simulate, &written, Path::new("lvf_small.lib"), listed);
        if errors.is_empty() {
            Ok(judged)
        } else {
            bail!("{}", errors.join("\n"))
        }
    }

    fn library() -> String {
        std::fs::read_to_string(LIBRARY).unwrap()
    }

    #[test]
    fn x28_like_devices_pass_at_the_most_asymmetric_point() {
        let judged = judge(library(), 0.0).unwrap();
        assert_eq!(judged.len(), 1);
        // the largest |late - early| / max(sigma, 5 ps) is at scale 1.0, where sigma is above the floor
        assert_eq!((judged[0].plan.slew, judged[0].plan.load), (0.01, 0.1));
        assert!((judged[0].simulated - 4.0 * 2.0 * 0.33e-3 * 0.25).abs() < 1e-9, "{}", judged[0].simulated);
    }

    #[test]
    fn swapped_tables_fail_on_the_sign() {
        let swapped = library().replace("\"early\"", "\"swap\"").replace("\"late\"", "\"early\"").replace("\"swap\"", "\"late\"");
        let error = format!("{:#}", judge(swapped, 0.0).unwrap_err());
        assert!(error.contains("small_buf A->X combinational cell_rise"), "{error}");
    }

    #[test]
    fn a_missing_or_garbled_sigma_table_fails() {
        let text = library();
        let late_start = text.find("                ocv_sigma_cell_rise (\"utsig_delay_2x2\") {\n                    sigma_type : \"late\"").unwrap();
        let late_end = late_start + text[late_start..].find("                }\n").unwrap() + "                }\n".len();
        let missing = format!("{}{}", &text[..late_start], &text[late_end..]);
        assert!(judge(missing, 0.0).is_err());
        let garbled = text.replace("values(\"0.0015, 0.01\"", "values(\"0.0015, O.01\"");
        let error = format!("{:#}", judge(garbled, 0.0).unwrap_err());
        assert!(error.contains("small_buf"), "{error}");
        assert!(judge(text.replace("sigma_type : \"early\";", ""), 0.0).is_err());
    }

    #[test]
    fn a_re_simulation_past_the_bound_fails_on_either_side() {
        // P = 0.66 ps at the chosen point; the bound is 0.25 P + 3 sqrt(2) n
        let predicted = 4.0 * 2.0 * 0.33e-3 * 0.25;
        let limit = order::bound(predicted, NOISE);
        for sign in [1.0, -1.0] {
            assert!(judge(library(), sign * limit * 0.99).is_ok(), "inside, sign {sign}");
            assert!(judge(library(), sign * limit * 1.01).is_err(), "outside, sign {sign}");
        }
    }

    #[test]
    fn a_listed_bound_miss_passes_but_never_a_sign_miss() {
        let item = miss_item("small_buf", "A", "X", TimingType::Combinational, TableKind::CellRise);
        assert_eq!(item, "small_buf/A->X/combinational/cell_rise");
        let listed = vec![item];
        let limit = order::bound(4.0 * 2.0 * 0.33e-3 * 0.25, NOISE);
        // past the bound and listed: passes, marked
        let judged = judge_listed(library(), limit * 1.5, &listed).unwrap();
        assert!(judged[0].listed_miss.is_some());
        // listed but within the bound: the row must go
        let error = format!("{:#}", judge_listed(library(), 0.0, &listed).unwrap_err());
        assert!(error.contains("remove the row"), "{error}");
        // a listed bound miss does not cover a swap
        let swapped = library().replace("\"early\"", "\"swap\"").replace("\"late\"", "\"early\"").replace("\"swap\"", "\"late\"");
        let error = format!("{:#}", judge_listed(swapped, limit * 1.5, &listed).unwrap_err());
        assert!(error.contains("does not have the sign"), "{error}");
        // another arc's row covers nothing here
        assert!(judge_listed(library(), limit * 1.5, &["small_buf/A->X/combinational/cell_fall".to_string()]).is_err());
    }

    #[test]
    fn listed_rows_are_read_from_the_pending_list() {
        let pending = "# comment\nmiss:order-bound:c/A->X/combinational/cell_fall  misses: S 0.2 against P 0.6\nmiss:device-hand:d  misses\n";
        assert_eq!(listed_misses(pending), ["c/A->X/combinational/cell_fall"]);
    }

    const CLKBUF: &str = "sky130_fd_sc_hd__clkbuf_4";
    const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_2";

    fn kit(cell: &str) -> Result<bool> {
        Ok([CLKBUF, DFRTP].contains(&cell))
    }

    fn cells(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn rows_of_cells_out_of_the_run_are_not_judged() {
        let buffer = format!("{CLKBUF}/A->X/combinational/cell_fall");
        let clear = format!("{DFRTP}/RESET_B->Q/clear/cell_fall");
        for listed in [vec![buffer.clone(), clear.clone()], vec![clear.clone(), buffer.clone()]] {
            let (judged, not_judged, wrong) = sort_listed(&listed, &cells(&[CLKBUF]), &kit);
            assert_eq!((judged, not_judged), (vec![buffer.clone()], vec![clear.clone()]), "{listed:?}");
            assert!(wrong.is_empty(), "{wrong:?}");
            let (judged, not_judged, _) = sort_listed(&listed, &cells(&[DFRTP]), &kit);
            assert_eq!((judged, not_judged), (vec![clear.clone()], vec![buffer.clone()]), "{listed:?}");
            let (judged, not_judged, _) = sort_listed(&listed, &cells(&[DFRTP, CLKBUF]), &kit);
            assert_eq!((judged, not_judged.len()), (listed.clone(), 0));
        }
    }

    #[test]
    fn a_wrong_row_fails_whether_its_cell_runs_or_not() {
        let configured = cells(&[CLKBUF]);
        for (item, wanted) in [
            ("sky130_fd_sc_hd__nokit_1/A->X/combinational/cell_fall", "neither configured in this run nor a cell of the kit"),
            ("sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/cell_rise", "has no table cell_rise"),
            ("sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/cell_fall", "is not CELL/RELATED->PIN/TIMING_TYPE/TABLE"),
            ("sky130_fd_sc_hd__clkbuf_4/A->X combinational/cell_fall", "is not CELL/RELATED->PIN/TIMING_TYPE/TABLE"),
        ] {
            let (judged, not_judged, wrong) = sort_listed(&[item.to_string()], &configured, &kit);
            assert!(judged.is_empty() && not_judged.is_empty(), "{item}");
            assert!(wrong.len() == 1 && wrong[0].contains(wanted) && wrong[0].starts_with(LISTED_PREFIX), "{item}: {wrong:?}");
        }
        let twice = vec![format!("{DFRTP}/RESET_B->Q/clear/cell_fall"); 2];
        let (_, not_judged, wrong) = sort_listed(&twice, &configured, &kit);
        assert_eq!(not_judged.len(), 1);
        assert!(wrong.len() == 1 && wrong[0].contains("stands twice"), "{wrong:?}");
    }

    #[test]
    fn the_pending_list_with_clkbuf_4_alone() {
        let pending = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/pending")).unwrap();
        let lef = crate::kit::paths::Kit::from_env().unwrap().lef();
        let in_kit = |cell: &str| crate::kit::lef::has_macro(&lef, cell);
        let listed = listed_misses(&pending);
        let (judged, not_judged, wrong) = sort_listed(&listed, &cells(&[CLKBUF]), &in_kit);
        assert!(wrong.is_empty(), "{wrong:?}");
        assert_eq!(judged.len() + not_judged.len(), listed.len());
        assert!(judged.iter().all(|item| item.starts_with(&format!("{CLKBUF}/"))), "{judged:?}");
        assert!(not_judged.iter().all(|item| !item.starts_with(&format!("{CLKBUF}/"))), "{not_judged:?}");
        let (judged, not_judged, wrong) = sort_listed(&listed, &cells(&[CLKBUF, DFRTP]), &in_kit);
        assert_eq!((judged, not_judged.len(), wrong.len()), (listed, 0, 0));
    }

    #[test]
    fn joint_delvto_moves_about_each_nominal() {
        let mut devices: Vec<Device> = (0..2).map(device).collect();
        devices[1].nominal = -0.014;
        let moves = vec![Move { device: "X0".into(), sigmas: 0.5 }, Move { device: "X1".into(), sigmas: -1.0 }];
        let found = joint_delvto(&devices, &moves).unwrap();
        assert!((found[0] - 0.0275).abs() < 1e-15 && (found[1] + 0.069).abs() < 1e-15, "{found:?}");
        assert!(joint_delvto(&devices, &moves[..1]).is_err());
    }
}
