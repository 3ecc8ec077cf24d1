//! The sensitivity runs of a cell: for every arc point, the nominal run and two runs per
//! transistor with its delvto stepped, all on one deck through the worker pool.

use super::rss::{self, Step};
use super::{ArcSigma, CellSigma, Device, KindSigma, PointSigma};
use crate::cell::characterise::{self, Characterised, Road, Setting, TableNotes};
use crate::cell::kinds::{describe, ArcSpec, CellKind};
use crate::cell::model::{SigmaTable, TimingGroup};
use crate::cell::netlist::{self, Netlist};
use crate::cell::stimulus::{self, Conditions, Sequence};
use crate::config::SigmaConfig;
use crate::device::lut::{Lut, Quantity};
use crate::device::sweep::BINNED_ONLY;
use crate::kit::mismatch::MismatchKit;
use crate::liberty::{SigmaType, Table2, TableKind};
use crate::spice::job::{Job, Outcome};
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::BTreeMap;

/// A nominal value of the sensitivity deck must equal the characterised table's to this share:
/// both come from the same circuit, with every delvto set to the value it already had.
pub const NOMINAL_AGREEMENT: f64 = 1e-9;

/// An alter must land at the value asked for, to this many volts.
pub const ALTER_LANDING_V: f64 = 1e-12;

/// What the sensitivity runs of one cell need.
pub struct Inputs<'a> {
    /// At the sensitivity setting
    pub setting: &'a Setting<'a>,
    /// The nominal tables' setting, at which one run a point reproduces the written table
    pub nominal: crate::config::Transient,
    pub characterised: &'a Characterised,
    /// The corner's mismatch laws (the _mm section)
    pub mismatch: &'a MismatchKit,
    pub lut: &'a Lut,
    pub sigma: &'a SigmaConfig,
    pub corner: &'a str,
    /// Every grid point, else one fixed grid point per arc
    pub full: bool,
}

/// The characteriser's deck with its title line marking the sensitivity bench. Its jobs alter
/// every delvto, so it must never be the deck of a nominal table's job.
pub fn sensitivity_deck(setting: &Setting, kind: &CellKind, netlist: &Netlist) -> Result<Vec<String>> {
    let mut deck = characterise::arc_deck(setting, kind, netlist, Road::Reader)?;
    let title = deck.first_mut().context("an empty deck")?;
    ensure!(title.starts_with("* "), "the arc deck's first line is not its title: {title}");
    *title = format!("* {} sensitivity bench, {} section of the kit's models", kind.name, setting.section);
    Ok(deck)
}

/// Each transistor's sigma: the kit's delvto law, or for special_nfet_01v8, whose mismatch
/// sits in its model card, the device table's threshold equivalent at vdd.
/// A transistor's sigma (V), where it comes from, and the kit law's nominal delvto where there is one.
pub type DeviceSigma = (String, f64, String, Option<f64>);

pub fn device_sigmas(netlist: &Netlist, mismatch: &MismatchKit, lut: &Lut, vdd: f64) -> Result<Vec<DeviceSigma>> {
    let mut found = Vec::new();
    for transistor in &netlist.transistors {
        let (w, l) = (transistor.w_um, transistor.l_um);
        let what = || format!("{} transistor {} ({} W {w} L {l})", netlist.cell, transistor.name, transistor.model);
        if transistor.model == BINNED_ONLY {
            let sigma = lut.lookup(&transistor.model, w, l, vdd, Quantity::SigmaVtEquivalent).with_context(what)?;
            found.push((transistor.name.clone(), sigma, format!("device table, threshold equivalent at {vdd} V"), None));
        } else {
            let laws = mismatch.laws(&transistor.model, w, l, 1.0).with_context(what)?;
            let law = laws.iter().find(|law| law.parameter == "delvto").ok_or_else(|| anyhow!("{}: the kit's law draws no delvto", what()))?;
            found.push((transistor.name.clone(), law.sigma, "kit law".to_string(), Some(law.nominal)));
        }
        let (_, sigma, _, _) = found.last().unwrap();
        ensure!(sigma.is_finite() && *sigma > 0.0, "{}: sigma {sigma} V is not a positive number", what());
    }
    Ok(found)
}

/// The read name of a transistor's delvto on the arc deck.
fn delvto(netlist: &Netlist, at: usize) -> String {
    format!("@{}[delvto]", netlist.instance_path(&netlist.transistors[at]))
}

pub fn alters(netlist: &Netlist, values: &[f64]) -> Vec<String> {
    values.iter().enumerate().map(|(at, value)| format!("alter {} = {value:e}", delvto(netlist, at))).collect()
}

/// The fixed grid point of an arc run by points: the corner of the grid cell around `around` at
/// the cell's lower slew and lower load. The gate point `around` sits in that cell.
pub fn fixed_point(index_1: &[f64], index_2: &[f64], around: (f64, f64)) -> Result<(usize, usize)> {
    let cell_of = |index: &[f64], value: f64, axis: &str| -> Result<usize> {
        ensure!(index.len() >= 2, "the {axis} index has {} values, so no cell", index.len());
        (0..index.len() - 1)
            .find(|at| index[*at] < value && value < index[at + 1])
            .ok_or_else(|| anyhow!("{value} lies on or outside the {axis} index {index:?}, so it is not an off-grid point"))
    };
    Ok((cell_of(index_1, around.0, "slew")?, cell_of(index_2, around.1, "load")?))
}

/// The side state whose value the written nominal table holds at grid point (i, j), the first
/// where two states tie. The sigma goes with the written table, whichever state that took;
/// that it took the slowest is `utsig check side-states`'s to judge.
fn written_state(notes: &TableNotes, written: &Table2, i: usize, j: usize) -> Result<String> {
    let value = *written.values.get(i).and_then(|row| row.get(j)).ok_or_else(|| anyhow!("{} {}: the written table has no value at ({i}, {j})", notes.arc, notes.table))?;
    if notes.state_tables.is_empty() {
        return Ok(String::new());
    }
    for state in &notes.state_tables {
        let own = *state.table.values.get(i).and_then(|row| row.get(j)).ok_or_else(|| anyhow!("{} {}: side state {} has no value at ({i}, {j})", notes.arc, notes.table, state.state))?;
        if own == value {
            return Ok(state.state.clone());
        }
    }
    bail!("{} {}: the written value {value} at ({i}, {j}) is no side state's", notes.arc, notes.table)
}

/// A table with one side state names none; its state is then the arc's only sequence's.
fn only_or(state: String, sequences: &[Sequence]) -> Result<String> {
    if !state.is_empty() {
        return Ok(state);
    }
    match sequences {
        [only] => Ok(only.side_state.clone()),
        _ => bail!("a table with one side state on an arc of {} sequences", sequences.len()),
    }
}

fn written_table(group: &TimingGroup, kind: TableKind) -> Result<&Table2> {
    group.tables.iter().find(|(found, _)| *found == kind).map(|(_, table)| table).ok_or_else(|| anyhow!("{}: no nominal {kind} table", group.related_pin))
}

fn group_of<'c>(characterised: &'c Characterised, arc: &ArcSpec) -> Result<&'c TimingGroup> {
    characterised
        .model
        .pins
        .iter()
        .filter(|pin| pin.name == arc.pin)
        .flat_map(|pin| &pin.timing)
        .find(|group| group.related_pin == arc.related && group.timing_type == arc.timing_type)
        .ok_or_else(|| anyhow!("{}: the characterised cell has no {} -> {} {} group", characterised.model.name, arc.related, arc.pin, arc.timing_type))
}

/// One simulated point and side state: the nominal run, then plus and minus of each device.
struct Planned {
    arc: usize,
    point: usize,
    state: String,
    sequence: Sequence,
    first_job: usize,
    /// The run of the written table's own job, at the nominal setting and full length
    check_job: usize,
}

/// A measured value of a table kind from a run.
pub fn value_of(kind: TableKind, sequence: &Sequence, outcome: &Outcome, conditions: &Conditions) -> Result<f64> {
    let measured = stimulus::measured(sequence, &outcome.crossings_s, conditions)?;
    let at = sequence.measured.iter().position(|output| output.edge == kind.edge()).ok_or_else(|| anyhow!("the run measures no {} edge", kind.edge()))?;
    Ok(if kind.is_delay() { measured[at].delay } else { measured[at].transition })
}

/// The steps of one kind at one point from its runs: the nominal, then plus and minus of each
/// device in order. A failed run fails the point; nothing stands in for it.
pub fn collect_steps(
    kind: TableKind,
    sequence: &Sequence,
    conditions: &Conditions,
    devices: &[Device],
    answers: &[Result<Outcome, String>],
    intended: &[(f64, f64)],
) -> Result<(f64, Vec<Step>)> {
    ensure!(answers.len() == 1 + 2 * devices.len(), "{} runs for {} devices", answers.len(), devices.len());
    let outcome = |at: usize| answers[at].as_ref().map_err(|error| anyhow!("{error}"));
    let nominal = value_of(kind, sequence, outcome(0).context("the nominal run")?, conditions).context("the nominal run")?;
    let mut steps = Vec::with_capacity(devices.len());
    for (at, device) in devices.iter().enumerate() {
        let side = |offset: usize, sign: &str, value: f64| -> Result<f64> {
            let found = outcome(1 + 2 * at + offset).with_context(|| format!("{} at nominal {sign} k sigma", device.name))?;
            match found.reads_after.as_slice() {
                [landed] if (landed - value).abs() <= ALTER_LANDING_V => {}
                other => bail!("{}: delvto read {other:?} V after the alter, where {value:e} V was set", device.name),
            }
            value_of(kind, sequence, found, conditions).with_context(|| format!("{} at nominal {sign} k sigma", device.name))
        };
        let plus = side(0, "+", intended[at].0)?;
        let minus = side(1, "-", intended[at].1)?;
        steps.push(Step { device: device.name.clone(), plus, minus });
    }
    Ok((nominal, steps))
}

/// The deck of a cell's sensitivity runs and what its jobs are made from.
pub struct Bench<'b> {
    pub deck: &'b [String],
    pub kind: &'b CellKind,
    pub netlist: &'b Netlist,
    pub conditions: &'b Conditions,
}

/// Each device's delvto at nominal + k sigma and nominal - k sigma.
pub fn intended(devices: &[Device], k: f64) -> Vec<(f64, f64)> {
    devices.iter().map(|device| (device.nominal + k * device.sigma, device.nominal - k * device.sigma)).collect()
}

/// The runs of one point and side state: nominal, then plus and minus of each device. Every job
/// sets every delvto, since alters stay in force for the next job on the same deck.
pub fn point_jobs(bench: &Bench, sequence: &Sequence, load: f64, devices: &[Device], k: f64, first_id: u64, label: &dyn Fn(&str) -> String) -> Vec<Job> {
    let nominal_values: Vec<f64> = devices.iter().map(|device| device.nominal).collect();
    let steps = intended(devices, k);
    let mut jobs = Vec::with_capacity(1 + 2 * devices.len());
    let mut nominal = stimulus::job(first_id, label("nominal"), bench.deck, bench.kind, sequence, load, bench.conditions);
    nominal.setup.extend(alters(bench.netlist, &nominal_values));
    jobs.push(nominal);
    for (device_at, device) in devices.iter().enumerate() {
        for (sign, value) in [("+", steps[device_at].0), ("-", steps[device_at].1)] {
            let mut values = nominal_values.clone();
            values[device_at] = value;
            let mut job = stimulus::job(first_id + jobs.len() as u64, label(&format!("{} at nominal {sign} {k} sigma", device.name)), bench.deck, bench.kind, sequence, load, bench.conditions);
            job.setup.extend(alters(bench.netlist, &values));
            job.reads_after = vec![delvto(bench.netlist, device_at)];
            jobs.push(job);
        }
    }
    jobs
}

/// Each transistor as the sensitivity path steps it: its sigma, and its delvto read on the
/// deck by a job that loads it afresh, before any alter.
pub fn devices(pool: &crate::spice::pool::Pool, stage: &str, deck: &[String], netlist: &Netlist, mismatch: &MismatchKit, lut: &Lut, vdd: f64) -> Result<Vec<Device>> {
    let cell = netlist.cell.as_str();
    let reads: Vec<String> = (0..netlist.transistors.len()).map(|at| delvto(netlist, at)).collect();
    let read_job = Job {
        id: 0,
        label: format!("{cell} nominal delvto of every transistor"),
        deck: deck.to_vec(),
        seed: None,
        mismatch_off: false,
        setup: Vec::new(),
        analysis: "op".to_string(),
        point_limit: stimulus::POINT_LIMIT,
        crossings: Vec::new(),
        integrals: Vec::new(),
        reads,
        vectors: Vec::new(),
        vector_points: Vec::new(),
        fresh_load: true,
        reads_after: Vec::new(),
    };
    let nominal_reads = pool.run(stage, &[read_job]).remove(0).map_err(|error| anyhow!(error))?.reads;
    ensure!(nominal_reads.len() == netlist.transistors.len(), "{cell}: {} delvto reads for {} transistors", nominal_reads.len(), netlist.transistors.len());
    let sigmas = device_sigmas(netlist, mismatch, lut, vdd)?;
    let mut devices = Vec::new();
    for ((transistor, (name, sigma, source, law_nominal)), nominal) in netlist.transistors.iter().zip(sigmas).zip(&nominal_reads) {
        if let Some(expected) = law_nominal {
            ensure!(
                (nominal - expected).abs() <= 1e-6 * sigma,
                "{cell} {name}: delvto reads {nominal:e} V on the deck, where the kit's law gives {expected:e} V"
            );
        }
        devices.push(Device { name, model: transistor.model.clone(), w_um: transistor.w_um, l_um: transistor.l_um, nominal: *nominal, sigma, source });
    }
    Ok(devices)
}

/// Run the sensitivity path of one cell.
pub fn sensitivity(inputs: &Inputs) -> Result<CellSigma> {
    let setting = inputs.setting;
    let cell = inputs.characterised.model.name.as_str();
    let kind = describe(cell)?;
    let netlist = netlist::read(&setting.extracted, cell)?;
    let deck = sensitivity_deck(setting, &kind, &netlist)?;
    let conditions = characterise::conditions(setting.header, setting.vdd, setting.transient);
    let check_deck = sensitivity_deck(&Setting { transient: inputs.nominal, extracted: setting.extracted.clone(), ..*setting }, &kind, &netlist)?;
    let check_conditions = characterise::conditions(setting.header, setting.vdd, inputs.nominal);
    let k = inputs.sigma.k;
    let screen_delay = 3.0 * inputs.sigma.noise_ps * 1e-12 / conditions.time_s;
    let screen_transition = 3.0 * inputs.sigma.transition_noise_ps * 1e-12 / conditions.time_s;

    let stage = format!("sigma {}", cell.trim_start_matches("sky130_fd_sc_hd__"));
    let devices = devices(setting.pool, &stage, &deck, &netlist, inputs.mismatch, inputs.lut, setting.vdd)?;
    let intended = intended(&devices, k);

    // Jobs of every arc, point and side state
    let grids = crate::kit::header::read_grids(setting.kit_liberty, cell)?;
    let mut arcs = Vec::new();
    let mut planned: Vec<Planned> = Vec::new();
    let mut check_jobs: Vec<Job> = Vec::new();
    for (arc_at, arc) in kind.arcs.iter().enumerate() {
        let group = group_of(inputs.characterised, arc)?;
        let (index_1, index_2) = (group.tables[0].1.index_1.clone(), group.tables[0].1.index_2.clone());
        let kit_grid = characterise::arc_grid(&grids, &kind, arc)?;
        let around = crate::mc::sample::off_grid(&kit_grid.index_1, &kit_grid.index_2)?;
        let points: Vec<(usize, usize)> = if inputs.full { (0..index_1.len()).flat_map(|i| (0..index_2.len()).map(move |j| (i, j))).collect() } else { vec![fixed_point(&index_1, &index_2, around)?] };
        let arc_name = format!("{}->{} {}", arc.related, arc.pin, arc.timing_type);
        let notes: Vec<&TableNotes> = arc.tables.iter().map(|table| inputs.characterised.notes.iter().find(|notes| notes.arc == arc_name && notes.table == table.liberty()).ok_or_else(|| anyhow!("{cell} {arc_name}: no notes of its {table} table"))).collect::<Result<_>>()?;
        let mut point_list = Vec::new();
        for (point_at, (i, j)) in points.iter().enumerate() {
            let (slew, load) = (index_1[*i], index_2[*j]);
            point_list.push(PointSigma { slew, load, values: Vec::new() });
            let sequences = stimulus::arc_sequences(&kind, arc, slew, load, &conditions)?;
            let mut states: Vec<String> = Vec::new();
            for (table, table_notes) in arc.tables.iter().zip(&notes) {
                let state = only_or(written_state(table_notes, written_table(group, *table)?, *i, *j)?, &sequences)?;
                if !states.contains(&state) {
                    states.push(state);
                }
            }
            for state in states {
                let sequence = sequences.iter().find(|sequence| sequence.side_state == state).ok_or_else(|| anyhow!("{cell} {arc_name}: no sequence for side state {state:?}"))?.clone();
                let label = |what: &str| format!("{cell} {arc_name} at slew {slew} ns, load {load} pF{}, {what}", if state.is_empty() { String::new() } else { format!(", {state}") });
                let check_job = check_jobs.len();
                let mut check = stimulus::job(check_job as u64, label("nominal, as the table ran it"), &check_deck, &kind, &sequence, load, &check_conditions);
                check.setup.extend(alters(&netlist, &devices.iter().map(|device| device.nominal).collect::<Vec<f64>>()));
                check_jobs.push(check);
                planned.push(Planned { arc: arc_at, point: point_at, state, sequence, first_job: 0, check_job });
            }
        }
        arcs.push((ArcSigma { related: arc.related.into(), pin: arc.pin.into(), timing_type: arc.timing_type, index_1, index_2, full: inputs.full, around, points: point_list }, points, notes));
    }
    let checks = setting.pool.run(&stage, &check_jobs);

    // The steps, each run ending once the table's run is well past its last crossing
    let mut jobs: Vec<Job> = Vec::new();
    let mut errors = Vec::new();
    for plan in &mut planned {
        let trimmed = checks[plan.check_job].as_ref().map_err(|error| anyhow!("{error}")).and_then(|outcome| stimulus::trimmed(&plan.sequence, &outcome.crossings_s));
        let arc = &kind.arcs[plan.arc];
        let (slew, load) = (arcs[plan.arc].0.points[plan.point].slew, arcs[plan.arc].0.points[plan.point].load);
        let sequence = match trimmed {
            Ok(sequence) => sequence,
            Err(error) => {
                errors.push(format!("{cell} {}->{} {} at slew {slew} ns, load {load} pF: the nominal run as the table ran it: {error:#}", arc.related, arc.pin, arc.timing_type));
                continue;
            }
        };
        let label = |what: &str| format!("{cell} {}->{} {} at slew {slew} ns, load {load} pF{}, {what}", arc.related, arc.pin, arc.timing_type, if plan.state.is_empty() { String::new() } else { format!(", {}", plan.state) });
        plan.first_job = jobs.len();
        jobs.extend(point_jobs(&Bench { deck: &deck, kind: &kind, netlist: &netlist, conditions: &conditions }, &sequence, load, &devices, k, plan.first_job as u64, &label));
        plan.sequence = sequence;
    }
    if !errors.is_empty() {
        bail!("{} sensitivity point(s) failed; none is replaced:\n{}", errors.len(), errors.join("\n"));
    }
    let answers = setting.pool.run(&stage, &jobs);

    // Spreads, with the table's own run held against the written value
    let runs = 1 + 2 * devices.len();
    for plan in &planned {
        let (arc_sigma, points, notes) = &mut arcs[plan.arc];
        let arc = &kind.arcs[plan.arc];
        let (i, j) = points[plan.point];
        let group = group_of(inputs.characterised, arc)?;
        for (table, table_notes) in arc.tables.iter().zip(notes.iter()) {
            if only_or(written_state(table_notes, written_table(group, *table)?, i, j)?, std::slice::from_ref(&plan.sequence))? != plan.state {
                continue;
            }
            let found = collect_steps(*table, &plan.sequence, &conditions, &devices, &answers[plan.first_job..plan.first_job + runs], &intended).and_then(|(nominal, steps)| {
                let written = group.tables.iter().find(|(kind, _)| kind == table).map(|(_, table)| table.values[i][j]).ok_or_else(|| anyhow!("no nominal {table} table"))?;
                let check = checks[plan.check_job].as_ref().map_err(|error| anyhow!("{error}")).and_then(|outcome| value_of(*table, &plan.sequence, outcome, &check_conditions)).context("the nominal run as the table ran it")?;
                ensure!(
                    (check - written).abs() <= NOMINAL_AGREEMENT * written.abs(),
                    "the nominal run at the tables' setting gives {check} where the characterised {table} table holds {written}"
                );
                let spread = rss::spread(nominal, &steps, k, if table.is_delay() { screen_delay } else { screen_transition })?;
                Ok(KindSigma { kind: *table, side_state: plan.state.clone(), nominal, steps, spread })
            });
            let point = &mut arc_sigma.points[plan.point];
            match found {
                Ok(values) => point.values.push(values),
                Err(error) => errors.push(format!("{cell} {}->{} {} {table} at slew {} ns, load {} pF: {error:#}", arc.related, arc.pin, arc.timing_type, point.slew, point.load)),
            }
        }
    }
    if !errors.is_empty() {
        bail!("{} sensitivity point(s) failed; none is replaced:\n{}", errors.len(), errors.join("\n"));
    }
    let mut arcs: Vec<ArcSigma> = arcs.into_iter().map(|(arc, _, _)| arc).collect();
    for arc in &mut arcs {
        for point in &mut arc.points {
            point.values.sort_by_key(|values| values.kind);
        }
    }
    Ok(CellSigma { cell: cell.to_string(), corner: inputs.corner.to_string(), k, screen_delay, screen_transition, devices, arcs })
}

/// An arc's LVF tables on its grid, early and late of each kind; only a run on every grid point
/// gives them.
pub fn sigma_tables(arc: &ArcSigma) -> Result<Vec<SigmaTable>> {
    ensure!(arc.full, "{}->{} {}: sigma was run only around one point, so it has no table", arc.related, arc.pin, arc.timing_type);
    let mut found: BTreeMap<(TableKind, SigmaType), Vec<Vec<Option<f64>>>> = BTreeMap::new();
    for point in &arc.points {
        let i = arc.index_1.iter().position(|x| *x == point.slew).ok_or_else(|| anyhow!("slew {} is not on the grid", point.slew))?;
        let j = arc.index_2.iter().position(|y| *y == point.load).ok_or_else(|| anyhow!("load {} is not on the grid", point.load))?;
        for values in &point.values {
            for (sigma_type, value) in [(SigmaType::Early, values.spread.early), (SigmaType::Late, values.spread.late)] {
                let table = found.entry((values.kind, sigma_type)).or_insert_with(|| vec![vec![None; arc.index_2.len()]; arc.index_1.len()]);
                ensure!(table[i][j].is_none(), "two {} values at slew {}, load {}", values.kind, point.slew, point.load);
                table[i][j] = Some(value);
            }
        }
    }
    found
        .into_iter()
        .map(|((kind, sigma_type), rows)| {
            let values = rows
                .into_iter()
                .enumerate()
                .map(|(i, row)| row.into_iter().enumerate().map(|(j, value)| value.ok_or_else(|| anyhow!("{}->{} {kind}: no sigma at slew {}, load {}", arc.related, arc.pin, arc.index_1[i], arc.index_2[j]))).collect::<Result<Vec<f64>>>())
                .collect::<Result<Vec<_>>>()?;
            Ok(SigmaTable { kind, sigma_type, table: Table2 { index_1: arc.index_1.clone(), index_2: arc.index_2.clone(), values } })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::characterise::StateTable;
    use crate::cell::stimulus::tests::kit_like;

    fn device(name: &str) -> Device {
        Device { name: name.into(), model: "sky130_fd_pr__nfet_01v8".into(), w_um: 0.42, l_um: 0.15, nominal: 0.0, sigma: 0.05, source: "kit law".into() }
    }

    fn buffer() -> (CellKind, Sequence) {
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        let sequence = stimulus::arc_sequences(&kind, &kind.arcs[0], 0.1, 0.01, &kit_like()).unwrap().remove(0);
        (kind, sequence)
    }

    /// A run's crossings for a rise delay and a fall delay (ns) after the sequence's two edges.
    fn outcome(sequence: &Sequence, rise_ns: f64, fall_ns: f64, landed: Option<f64>) -> Outcome {
        let mut crossings = Vec::new();
        for (output, delay) in sequence.measured.iter().zip([rise_ns, fall_ns]) {
            let at = sequence.edges[output.cause].time_s + delay * 1e-9;
            crossings.extend([at, at - 0.02e-9, at + 0.02e-9]);
        }
        Outcome { crossings_s: crossings, integrals: Vec::new(), reads: Vec::new(), vectors: Vec::new(), points: 100, reads_after: landed.into_iter().collect() }
    }

    #[test]
    fn steps_come_from_the_runs_in_order() {
        let (_, sequence) = buffer();
        let devices = [device("X0"), device("X1")];
        let intended = intended(&devices, 1.0);
        let answers = vec![
            Ok(outcome(&sequence, 0.100, 0.200, None)),
            Ok(outcome(&sequence, 0.104, 0.200, Some(0.05))),
            Ok(outcome(&sequence, 0.097, 0.200, Some(-0.05))),
            Ok(outcome(&sequence, 0.100, 0.201, Some(0.05))),
            Ok(outcome(&sequence, 0.100, 0.199, Some(-0.05))),
        ];
        let (nominal, steps) = collect_steps(TableKind::CellRise, &sequence, &kit_like(), &devices, &answers, &intended).unwrap();
        assert!((nominal - 0.1).abs() < 1e-12);
        assert!((steps[0].plus - 0.104).abs() < 1e-12 && (steps[0].minus - 0.097).abs() < 1e-12 && (steps[1].plus - 0.1).abs() < 1e-12, "{steps:?}");
        let (_, steps) = collect_steps(TableKind::CellFall, &sequence, &kit_like(), &devices, &answers, &intended).unwrap();
        assert!((steps[1].plus - 0.201).abs() < 1e-12 && (steps[1].minus - 0.199).abs() < 1e-12, "{steps:?}");
    }

    #[test]
    fn a_perturbed_run_without_a_crossing_fails_the_point() {
        let (_, sequence) = buffer();
        let devices = [device("X0")];
        let intended = intended(&devices, 1.0);
        let answers = vec![
            Ok(outcome(&sequence, 0.100, 0.200, None)),
            Err("rise of v(x) in X0 at nominal + 1 sigma: no crossing of 0.9 V after 2e-10 s".to_string()),
            Ok(outcome(&sequence, 0.097, 0.200, Some(-0.05))),
        ];
        let error = format!("{:#}", collect_steps(TableKind::CellRise, &sequence, &kit_like(), &devices, &answers, &intended).unwrap_err());
        assert!(error.contains("X0 at nominal + k sigma") && error.contains("no crossing"), "{error}");
        // one crossing short
        let mut short = outcome(&sequence, 0.104, 0.200, Some(0.05));
        short.crossings_s.pop();
        let answers = vec![Ok(outcome(&sequence, 0.100, 0.200, None)), Ok(short), Ok(outcome(&sequence, 0.097, 0.200, Some(-0.05)))];
        assert!(collect_steps(TableKind::CellRise, &sequence, &kit_like(), &devices, &answers, &intended).is_err());
    }

    #[test]
    fn an_alter_that_did_not_land_fails_the_point() {
        let (_, sequence) = buffer();
        let devices = [device("X0")];
        let intended = intended(&devices, 1.0);
        for landed in [Some(0.0), Some(0.05 + 2e-12), None] {
            let answers = vec![Ok(outcome(&sequence, 0.100, 0.200, None)), Ok(outcome(&sequence, 0.104, 0.200, landed)), Ok(outcome(&sequence, 0.097, 0.200, Some(-0.05)))];
            let error = format!("{:#}", collect_steps(TableKind::CellRise, &sequence, &kit_like(), &devices, &answers, &intended).unwrap_err());
            assert!(error.contains("after the alter"), "{error}");
        }
        let answers = vec![Ok(outcome(&sequence, 0.100, 0.200, None)), Ok(outcome(&sequence, 0.104, 0.200, Some(0.05 + 5e-13))), Ok(outcome(&sequence, 0.097, 0.200, Some(-0.05)))];
        assert!(collect_steps(TableKind::CellRise, &sequence, &kit_like(), &devices, &answers, &intended).is_ok());
    }

    #[test]
    fn steps_go_about_the_read_nominal() {
        // pfet_01v8_hvt sits at -14 mV nominal; its steps are nominal +- k sigma, not +- k sigma
        let mut hvt = device("X0");
        hvt.nominal = -0.014;
        hvt.sigma = 0.0177;
        let found = intended(&[hvt], 2.0);
        assert!((found[0].0 - 0.0214).abs() < 1e-15 && (found[0].1 + 0.0494).abs() < 1e-15, "{found:?}");
    }

    #[test]
    fn the_fixed_point_of_an_off_grid_point() {
        let index_1 = [0.01, 0.05, 0.2, 0.5];
        let index_2 = [0.001, 0.01, 0.1];
        assert_eq!(fixed_point(&index_1, &index_2, (0.3, 0.05)).unwrap(), (2, 1));
        assert_eq!(fixed_point(&index_1, &index_2, (0.02, 0.002)).unwrap(), (0, 0));
        // just inside the last interval of both axes, and on or past the grid
        assert_eq!(fixed_point(&index_1, &index_2, (0.4999, 0.0999)).unwrap(), (2, 1));
        assert!(fixed_point(&index_1, &index_2, (0.05, 0.05)).is_err());
        assert!(fixed_point(&index_1, &index_2, (0.3, 0.1)).is_err());
        assert!(fixed_point(&index_1, &index_2, (0.6, 0.05)).is_err());
        assert!(fixed_point(&[0.1], &index_2, (0.1, 0.05)).is_err());
    }

    #[test]
    fn the_state_the_written_table_holds_in_either_order() {
        let table = |value: f64| Table2 { index_1: vec![0.1], index_2: vec![0.01, 0.02], values: vec![vec![value, 0.5]] };
        let mut notes = TableNotes { arc: "RESET_B->Q clear".into(), table: "cell_fall".into(), ..Default::default() };
        notes.state_tables = vec![StateTable { state: "CLK=0 D=0".into(), table: table(0.3) }, StateTable { state: "CLK=1 D=1".into(), table: table(0.4) }];
        assert_eq!(written_state(&notes, &table(0.4), 0, 0).unwrap(), "CLK=1 D=1");
        assert_eq!(written_state(&notes, &table(0.3), 0, 0).unwrap(), "CLK=0 D=0");
        notes.state_tables.reverse();
        assert_eq!(written_state(&notes, &table(0.4), 0, 0).unwrap(), "CLK=1 D=1");
        // a tie goes to the first state listed
        assert_eq!(written_state(&notes, &table(0.4), 0, 1).unwrap(), "CLK=1 D=1");
        assert!(written_state(&notes, &table(0.35), 0, 0).unwrap_err().to_string().contains("no side state's"));
        assert!(written_state(&notes, &table(0.4), 1, 0).is_err());
        notes.state_tables.clear();
        assert_eq!(written_state(&notes, &table(0.4), 0, 0).unwrap(), "");
    }

    #[test]
    fn a_single_state_table_takes_the_arcs_only_sequence() {
        let kind = describe("sky130_fd_sc_hd__dfrtp_2").unwrap();
        let clock = stimulus::arc_sequences(&kind, &kind.arcs[0], 0.1, 0.01, &kit_like()).unwrap();
        assert_eq!(only_or(String::new(), &clock).unwrap(), "RESET_B=1");
        let clear = stimulus::arc_sequences(&kind, &kind.arcs[1], 0.1, 0.01, &kit_like()).unwrap();
        assert!(only_or(String::new(), &clear).is_err());
        assert_eq!(only_or("CLK=1 D=0".into(), &clear).unwrap(), "CLK=1 D=0");
    }

    fn arc_with(points: Vec<PointSigma>, full: bool) -> ArcSigma {
        ArcSigma { related: "A".into(), pin: "X".into(), timing_type: crate::liberty::TimingType::Combinational, index_1: vec![0.1, 0.2], index_2: vec![0.01], full, around: (0.15, 0.005), points }
    }

    fn point(slew: f64, late: f64, early: f64) -> PointSigma {
        let spread = rss::Spread { late, early, late_parts: vec![late], early_parts: vec![early], kept: vec![true], kept_variance: 1.0 };
        PointSigma { slew, load: 0.01, values: vec![KindSigma { kind: TableKind::CellRise, side_state: String::new(), nominal: 0.1, steps: Vec::new(), spread }] }
    }

    #[test]
    fn lvf_tables_take_each_point_in_its_place() {
        let tables = sigma_tables(&arc_with(vec![point(0.2, 0.004, 0.003), point(0.1, 0.002, 0.001)], true)).unwrap();
        assert_eq!(tables.len(), 2);
        let early = tables.iter().find(|table| table.sigma_type == SigmaType::Early).unwrap();
        let late = tables.iter().find(|table| table.sigma_type == SigmaType::Late).unwrap();
        assert_eq!(early.table.values, [[0.001], [0.003]]);
        assert_eq!(late.table.values, [[0.002], [0.004]]);
    }

    #[test]
    fn lvf_tables_need_every_point_of_a_full_run() {
        assert!(sigma_tables(&arc_with(vec![point(0.1, 0.002, 0.001)], true)).unwrap_err().to_string().contains("no sigma at slew 0.2"));
        assert!(sigma_tables(&arc_with(vec![point(0.1, 0.002, 0.001), point(0.2, 0.004, 0.003)], false)).is_err());
        assert!(sigma_tables(&arc_with(vec![point(0.1, 0.002, 0.001), point(0.1, 0.002, 0.001), point(0.2, 0.004, 0.003)], true)).is_err());
        assert!(sigma_tables(&arc_with(vec![point(0.1, 0.002, 0.001), point(0.3, 0.004, 0.003)], true)).is_err());
    }
}
