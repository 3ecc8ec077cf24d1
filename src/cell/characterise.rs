//! The nominal characterisation of one cell at one corner: delay and transition tables of each
//! arc on the kit's grids, with points added where interpolation between points misses, and
//! each input's capacitance by charge over swing. The result is build/char/CORNER/CELL.json,
//! which the Liberty writer reads.

use super::grid;
use super::kinds::{describe, ArcSpec, CellKind};
use super::model::{CellModel, Direction, PgPin, PinModel, TimingGroup};
use super::netlist::{self, Netlist};
use super::stimulus::{self, Conditions, Measured, Sequence};
use crate::config::Transient;
use crate::kit::header::{Grid, Header};
use crate::liberty::{Edge, Table2, TableKind};
use crate::spice::deck;
use crate::spice::pool::Pool;
use anyhow::{anyhow, bail, Context, Result};
use sha2::Digest;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

/// What the characterisation needs besides the cell's name.
pub struct Setting<'a> {
    pub root: &'a Path,
    pub header: &'a Header,
    pub kit_liberty: &'a Path,
    pub kit_lef: &'a Path,
    pub models: &'a Path,
    pub section: &'a str,
    pub extracted: PathBuf,
    pub vdd: f64,
    pub temp_c: f64,
    pub transient: Transient,
    pub pool: &'a Pool,
}

/// How a table came about, for the report: where points were added and what is still off.
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct TableNotes {
    pub arc: String,
    pub table: String,
    pub kit_index_1: Vec<f64>,
    pub kit_index_2: Vec<f64>,
    pub added_index_1: Vec<f64>,
    pub added_index_2: Vec<f64>,
    /// The table's worst between-points miss at the end, as a share of the project's target.
    pub worst_middle_share: f64,
    /// The side states that are the slowest somewhere in the table.
    pub side_states: Vec<String>,
    /// Every side state's own table, where the arc has more than one.
    pub state_tables: Vec<StateTable>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Characterised {
    pub model: CellModel,
    pub notes: Vec<TableNotes>,
}

/// Thresholds and units of the kit's header, as the stimulus uses them.
pub fn conditions(header: &Header, vdd: f64, transient: Transient) -> Conditions {
    let t = &header.thresholds;
    Conditions {
        vdd,
        time_s: header.units.time_s,
        capacitance_f: header.units.capacitance_f,
        input_pct: [t.input_threshold_pct_rise, t.input_threshold_pct_fall],
        output_pct: [t.output_threshold_pct_rise, t.output_threshold_pct_fall],
        slew_lower_pct: [t.slew_lower_threshold_pct_rise, t.slew_lower_threshold_pct_fall],
        slew_upper_pct: [t.slew_upper_threshold_pct_rise, t.slew_upper_threshold_pct_fall],
        slew_derate: t.slew_derate_from_library,
        transient,
    }
}

/// Which road the cell's netlist takes into a deck. Reference decks never go through the
/// netlist reader, so a fault in the reader cannot reach the reference.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Road {
    /// The characteriser's decks: the subcircuit as the netlist reader writes it back.
    Reader,
    /// Reference decks (Monte Carlo and later checks): `.include` of the extracted file verbatim.
    Verbatim,
}

/// `to` as seen from the folder `from`, both taken from the current folder where relative:
/// the folders below their common part of `from` become `..`. Neither needs to exist.
pub fn relative_path(from: &Path, to: &Path) -> Result<PathBuf> {
    use std::path::Component;
    let parts = |path: &Path| -> Result<Vec<std::ffi::OsString>> {
        let absolute = std::path::absolute(path).with_context(|| format!("cannot make {} absolute", path.display()))?;
        let mut found = Vec::new();
        for part in absolute.components() {
            match part {
                Component::RootDir | Component::CurDir => {}
                Component::ParentDir => {
                    found.pop();
                }
                Component::Normal(name) => found.push(name.to_os_string()),
                Component::Prefix(_) => bail!("{} starts with a drive prefix", path.display()),
            }
        }
        Ok(found)
    };
    let (from, to) = (parts(from)?, parts(to)?);
    let common = from.iter().zip(&to).take_while(|(a, b)| a == b).count();
    let mut found = PathBuf::new();
    for _ in common..from.len() {
        found.push("..");
    }
    for part in &to[common..] {
        found.push(part);
    }
    Ok(found)
}

/// The arc bench deck of a cell: decks/arc_delay.sp filled for its ports, inputs and outputs.
pub fn arc_deck(setting: &Setting, kind: &CellKind, netlist: &Netlist, road: Road) -> Result<Vec<String>> {
    let mut values = BTreeMap::new();
    values.insert("title", format!("{} arc bench, {} section of the kit's models", kind.name, setting.section));
    values.insert("models", setting.models.display().to_string());
    values.insert("section", setting.section.to_string());
    values.insert(
        "netlist",
        match road {
            Road::Reader => netlist.subckt_lines().join("\n"),
            // The file's SHA-256 stands in the deck, so that the result cache (keyed by the deck's
            // text) sees a netlist extracted again. The file is named from the workers' run
            // folders (siblings under the pool's), so a copy of the project elsewhere, such as
            // signoff's fault copies, has the same decks and is served from the cache.
            Road::Verbatim => {
                let text = std::fs::read(&setting.extracted).with_context(|| format!("cannot read {}", setting.extracted.display()))?;
                let named = relative_path(&setting.pool.runs_dir.join("w00"), &setting.extracted)?;
                format!("* {} sha256 {}\n.include {}", named.display(), crate::spice::job::hex(&sha2::Sha256::digest(&text)), named.display())
            }
        },
    );
    values.insert("temp_c", format!("{}", setting.temp_c));
    values.insert("reltol", format!("{:e}", setting.transient.reltol));
    values.insert("vdd_v", format!("{}", setting.vdd));
    values.insert(
        "input_sources",
        kind.inputs.iter().map(|(pin, _)| format!("v{0} {0} 0 pwl(0 0 1 0)", stimulus::node(pin))).collect::<Vec<_>>().join("\n"),
    );
    values.insert(
        "output_loads",
        kind.outputs.iter().map(|(pin, _)| format!("cload_{0} {0} 0 1f", stimulus::node(pin))).collect::<Vec<_>>().join("\n"),
    );
    for port in &netlist.ports {
        let known = ["VPWR", "VGND", "VPB", "VNB"].contains(&port.as_str())
            || kind.inputs.iter().any(|(pin, _)| pin == port)
            || kind.outputs.iter().any(|(pin, _)| pin == port);
        if !known {
            bail!("{}: the extracted netlist has port {port}, which the cell's description lacks", kind.name);
        }
    }
    values.insert("ports", netlist.ports.iter().map(|port| stimulus::node(port)).collect::<Vec<_>>().join(" "));
    values.insert("cell", kind.name.to_string());
    deck::expand(&setting.root.join("decks/arc_delay.sp"), &values)
}

/// The kit's grid of an arc: all its tables must share one, with both axes.
pub fn arc_grid<'g>(grids: &'g [Grid], kind: &CellKind, arc: &ArcSpec) -> Result<&'g Grid> {
    let mut found: Option<&Grid> = None;
    for table in arc.tables {
        let grid = grids
            .iter()
            .find(|grid| grid.pin == arc.pin && grid.related_pin == arc.related && grid.timing_type == arc.timing_type.liberty() && grid.table == table.liberty())
            .ok_or_else(|| anyhow!("{}: the kit's Liberty has no {} grid for {} -> {} {}", kind.name, table, arc.related, arc.pin, arc.timing_type))?;
        if grid.index_1.is_empty() || grid.index_2.is_empty() {
            bail!(
                "{}: the kit's {} table of {} -> {} {} has {} (index_1 {:?}, index_2 {:?}); a delay arc needs a slew axis and a load axis",
                kind.name,
                table,
                arc.related,
                arc.pin,
                arc.timing_type,
                if grid.index_1.is_empty() { "no index (a scalar table)" } else { "one axis only" },
                grid.index_1,
                grid.index_2
            );
        }
        if let Some(first) = found {
            if first.index_1 != grid.index_1 || first.index_2 != grid.index_2 {
                bail!("{}: the kit's {} -> {} tables have different grids", kind.name, arc.related, arc.pin);
            }
        }
        found = Some(grid);
    }
    found.ok_or_else(|| anyhow!("{}: arc {} -> {} has no table", kind.name, arc.related, arc.pin))
}

/// At one (slew, load) point, for each table kind of the arc, every side state's value in the
/// order the stimulus gives the states. An arc without side states has one, named "".
pub type StateValues = BTreeMap<TableKind, Vec<(String, f64)>>;

/// The side state whose value goes into the written table.
fn slowest(states: &[(String, f64)]) -> Option<&(String, f64)> {
    // The largest delay, and separately the largest transition: each is then a continuous
    // function of slew and load, where the transition of the state with the largest delay
    // would jump wherever another state becomes the slowest.
    states.iter().max_by(|a, b| a.1.total_cmp(&b.1))
}

fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

/// One side state's table of an arc on its final grid.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StateTable {
    pub state: String,
    pub table: Table2,
}

/// An arc's values after points were added: the final indexes, every simulated point's values,
/// and per table kind its worst between-points share with the middle where it occurs.
struct Refined {
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    known: HashMap<(u64, u64), StateValues>,
    worst: BTreeMap<TableKind, (f64, (f64, f64))>,
}

impl Refined {
    fn states(&self, kind: TableKind, slew: f64, load: f64) -> Result<&[(String, f64)]> {
        self.known
            .get(&key(slew, load))
            .and_then(|values| values.get(&kind))
            .map(Vec::as_slice)
            .ok_or_else(|| anyhow!("no {kind} value at slew {slew}, load {load}"))
    }

    fn value(&self, kind: TableKind, slew: f64, load: f64) -> Result<f64> {
        let states = self.states(kind, slew, load)?;
        slowest(states).map(|(_, value)| *value).ok_or_else(|| anyhow!("no side state of {kind} at slew {slew}, load {load}"))
    }

    fn table_by(&self, kind: TableKind, index_1: &[f64], index_2: &[f64], pick: impl Fn(&[(String, f64)]) -> Result<f64>) -> Result<Table2> {
        let values = index_1
            .iter()
            .map(|slew| index_2.iter().map(|load| pick(self.states(kind, *slew, *load)?)).collect::<Result<Vec<f64>>>())
            .collect::<Result<Vec<_>>>()?;
        Ok(Table2 { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values })
    }

    /// The written table: the slowest side state at each point.
    fn table(&self, kind: TableKind, index_1: &[f64], index_2: &[f64]) -> Result<Table2> {
        self.table_by(kind, index_1, index_2, |states| slowest(states).map(|(_, value)| *value).ok_or_else(|| anyhow!("no side state of {kind}")))
    }

    /// Each side state's own table on the final grid, for a table with more than one state.
    fn state_tables(&self, kind: TableKind) -> Result<Vec<StateTable>> {
        let mut names: Vec<String> = Vec::new();
        for values in self.known.values() {
            for (state, _) in values.get(&kind).into_iter().flatten() {
                if !names.contains(state) {
                    names.push(state.clone());
                }
            }
        }
        if names.len() < 2 {
            return Ok(Vec::new());
        }
        names.sort();
        names
            .into_iter()
            .map(|state| {
                let table = self.table_by(kind, &self.index_1, &self.index_2, |states| {
                    states.iter().find(|(name, _)| *name == state).map(|(_, value)| *value).ok_or_else(|| anyhow!("no {kind} value of side state {state}"))
                })?;
                Ok(StateTable { state, table })
            })
            .collect()
    }
}

/// What simulates a list of points: their values, in their order.
type Measure<'m> = dyn FnMut(&[(f64, f64)]) -> Result<Vec<StateValues>> + 'm;

/// Add points to the kit's grid until interpolation between points meets the project's target
/// in every table, or fail after grid::MAX_ROUNDS rounds naming the tables still over it.
fn refine(arc_name: &str, tables: &[TableKind], grid: &Grid, measure: &mut Measure) -> Result<Refined> {
    let mut refined = Refined { index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), known: HashMap::new(), worst: BTreeMap::new() };
    let mut simulate = |refined: &mut Refined, points: &[(f64, f64)]| -> Result<()> {
        let mut wanted: Vec<(f64, f64)> = Vec::new();
        for point in points {
            if !refined.known.contains_key(&key(point.0, point.1)) && !wanted.contains(point) {
                wanted.push(*point);
            }
        }
        if wanted.is_empty() {
            return Ok(());
        }
        let found = measure(&wanted)?;
        if found.len() != wanted.len() {
            bail!("{arc_name}: {} points measured of {}", found.len(), wanted.len());
        }
        for (point, values) in wanted.iter().zip(found) {
            refined.known.insert(key(point.0, point.1), values);
        }
        Ok(())
    };

    for round in 0..=grid::MAX_ROUNDS {
        let all: Vec<(f64, f64)> = refined.index_1.iter().flat_map(|x| refined.index_2.iter().map(move |y| (*x, *y))).collect();
        simulate(&mut refined, &all)?;
        let middles = grid::middles(&refined.index_1, &refined.index_2);
        simulate(&mut refined, &middles.iter().map(|(_, point)| *point).collect::<Vec<_>>())?;
        let current: Vec<(TableKind, Table2)> =
            tables.iter().map(|kind| Ok((*kind, refined.table(*kind, &refined.index_1, &refined.index_2)?))).collect::<Result<_>>()?;

        // Misses at the cell middles
        let mut missed = Vec::new();
        refined.worst.clear();
        for ((i, j), (x, y)) in &middles {
            let mut over = false;
            for (kind, table) in &current {
                let share = grid::miss(table, *x, *y, refined.value(*kind, *x, *y)?)?;
                let worst = refined.worst.entry(*kind).or_insert((0.0, (*x, *y)));
                if share > worst.0 {
                    *worst = (share, (*x, *y));
                }
                over |= share > 1.0;
            }
            if over {
                missed.push((*i, *j, *x, *y));
            }
        }
        if missed.is_empty() {
            return Ok(refined);
        }
        if round == grid::MAX_ROUNDS {
            let lines: Vec<String> = refined
                .worst
                .iter()
                .filter(|(_, (share, _))| *share > 1.0)
                .map(|(kind, (share, (x, y)))| format!("{arc_name} {kind}: between points at slew {x} ns, load {y} pF, interpolation misses by {share:.3} of the target"))
                .collect();
            bail!(
                "{} after {} rounds of added points (the target is {}% or {} ps):\n{}",
                if lines.len() == 1 { "a table is still over the between-points target" } else { "tables are still over the between-points target" },
                grid::MAX_ROUNDS,
                grid::TARGET_PCT,
                grid::TARGET_NS * 1e3,
                lines.join("\n")
            );
        }

        // Which axis bends: the edge middles of each missed cell
        let (index_1, index_2) = (refined.index_1.clone(), refined.index_2.clone());
        let edges: Vec<(f64, f64)> = missed.iter().flat_map(|(i, j, x, y)| [(*x, index_2[*j]), (index_1[*i], *y)]).collect();
        simulate(&mut refined, &edges)?;
        let (mut add_1, mut add_2) = (Vec::new(), Vec::new());
        for (i, j, x, y) in &missed {
            let (mut along_1, mut along_2): (f64, f64) = (0.0, 0.0);
            for (kind, table) in &current {
                along_1 = along_1.max(grid::miss(table, *x, index_2[*j], refined.value(*kind, *x, index_2[*j])?)?);
                along_2 = along_2.max(grid::miss(table, index_1[*i], *y, refined.value(*kind, index_1[*i], *y)?)?);
            }
            if along_1 >= along_2 {
                add_1.push(*x);
            } else {
                add_2.push(*y);
            }
        }
        for x in add_1 {
            grid::insert(&mut refined.index_1, x);
        }
        for y in add_2 {
            grid::insert(&mut refined.index_2, y);
        }
    }
    unreachable!("the last round returns or fails")
}

/// One side state's measured edges at a point: (its name, [(output edge, delay and transition)]).
type StateMeasures = (String, Vec<(Edge, Measured)>);

/// The simulation of one arc's points on the arc bench.
struct ArcRunner<'a> {
    setting: &'a Setting<'a>,
    kind: &'a CellKind,
    arc: &'a ArcSpec,
    deck: &'a [String],
    conditions: Conditions,
}

impl ArcRunner<'_> {
    /// Every side state of every point; a failed point is an error naming it.
    fn measure(&self, points: &[(f64, f64)]) -> Result<Vec<StateValues>> {
        let mut jobs = Vec::new();
        let mut plan: Vec<(usize, Sequence)> = Vec::new();
        for (at, (slew, load)) in points.iter().enumerate() {
            for sequence in stimulus::arc_sequences(self.kind, self.arc, *slew, *load, &self.conditions)? {
                let label = format!(
                    "{} {}->{} {} at slew {slew} ns, load {load} pF{}",
                    self.kind.name,
                    self.arc.related,
                    self.arc.pin,
                    self.arc.timing_type,
                    if sequence.side_state.is_empty() { String::new() } else { format!(", {}", sequence.side_state) }
                );
                jobs.push(stimulus::job(jobs.len() as u64, label, self.deck, self.kind, &sequence, *load, &self.conditions));
                plan.push((at, sequence));
            }
        }
        let stage = format!("char {} {}->{}", self.kind.name.trim_start_matches("sky130_fd_sc_hd__"), self.arc.related, self.arc.pin);
        let answers = self.setting.pool.run(&stage, &jobs);
        let mut errors = Vec::new();
        let mut by_point: Vec<Vec<StateMeasures>> = vec![Vec::new(); points.len()];
        for ((at, sequence), answer) in plan.iter().zip(answers) {
            match answer.map_err(|error| anyhow!(error)).and_then(|outcome| stimulus::measured(sequence, &outcome.crossings_s, &self.conditions)) {
                Ok(measured) => by_point[*at].push((sequence.side_state.clone(), sequence.measured.iter().map(|output| output.edge).zip(measured).collect())),
                Err(error) => errors.push(format!("{:#}", error)),
            }
        }
        if !errors.is_empty() {
            bail!("{} point(s) failed:\n{}", errors.len(), errors.join("\n"));
        }
        let mut found = Vec::new();
        for states in by_point {
            let mut values = StateValues::new();
            for table in self.arc.tables {
                let edge = table.edge();
                let mut of_table = Vec::new();
                for (state, edges) in &states {
                    let (_, measured) = edges
                        .iter()
                        .find(|(found, _)| *found == edge)
                        .ok_or_else(|| anyhow!("{}: no {} edge was measured for {} in side state {state:?}", self.kind.name, edge, table))?;
                    of_table.push((state.clone(), if table.is_delay() { measured.delay } else { measured.transition }));
                }
                values.insert(*table, of_table);
            }
            found.push(values);
        }
        Ok(found)
    }
}

/// All tables of one arc on its grid with added points.
fn arc_tables(setting: &Setting, kind: &CellKind, arc: &ArcSpec, deck: &[String], grid: &Grid) -> Result<(TimingGroup, Vec<TableNotes>)> {
    let runner = ArcRunner { setting, kind, arc, deck, conditions: conditions(setting.header, setting.vdd, setting.transient) };
    let arc_name = format!("{} {}->{} {}", kind.name, arc.related, arc.pin, arc.timing_type);
    let refined = refine(&arc_name, arc.tables, grid, &mut |points| runner.measure(points))?;
    let mut group = TimingGroup { related_pin: arc.related.to_string(), timing_type: arc.timing_type, timing_sense: arc.timing_sense, tables: Vec::new(), sigma_tables: Vec::new() };
    let mut notes = Vec::new();
    for table_kind in arc.tables {
        group.tables.push((*table_kind, refined.table(*table_kind, &refined.index_1, &refined.index_2)?));
        let mut side_states: Vec<String> = refined
            .known
            .values()
            .filter_map(|values| values.get(table_kind))
            .filter_map(|states| slowest(states))
            .map(|(state, _)| state.clone())
            .filter(|state| !state.is_empty())
            .collect();
        side_states.sort();
        side_states.dedup();
        notes.push(TableNotes {
            arc: format!("{}->{} {}", arc.related, arc.pin, arc.timing_type),
            table: table_kind.liberty().to_string(),
            kit_index_1: grid.index_1.clone(),
            kit_index_2: grid.index_2.clone(),
            added_index_1: refined.index_1.iter().filter(|x| !grid.index_1.contains(x)).copied().collect(),
            added_index_2: refined.index_2.iter().filter(|y| !grid.index_2.contains(y)).copied().collect(),
            worst_middle_share: refined.worst.get(table_kind).map_or(0.0, |(share, _)| *share),
            side_states,
            state_tables: refined.state_tables(*table_kind)?,
        });
    }
    Ok((group, notes))
}

/// Rise and fall capacitance of a pin from the charge its source delivered on each edge.
/// ngspice counts a source's branch current from its + node through the source, so a source
/// that charges the pin (a rising input) gives a negative charge and a falling input a positive
/// one. Either sign the other way round, or no charge, is an error.
pub fn pin_capacitance(cell: &str, pin: &str, rise_charge: f64, fall_charge: f64, vdd: f64, capacitance_f: f64) -> Result<(f64, f64)> {
    let mut wrong = Vec::new();
    if rise_charge.is_nan() || rise_charge >= 0.0 {
        wrong.push(format!("on the rising edge the source gave {rise_charge:e} C, where a charge into the pin is negative"));
    }
    if fall_charge.is_nan() || fall_charge <= 0.0 {
        wrong.push(format!("on the falling edge the source gave {fall_charge:e} C, where a charge out of the pin is positive"));
    }
    if !wrong.is_empty() {
        bail!("{cell} pin {pin}: {}", wrong.join("; "));
    }
    Ok((-rise_charge / vdd / capacitance_f, fall_charge / vdd / capacitance_f))
}

/// Rise and fall capacitance of an input pin: charge over swing, in the library's capacitance unit.
fn capacitance(setting: &Setting, kind: &CellKind, pin: &'static str, deck: &[String], light_load: f64) -> Result<(f64, f64)> {
    let conditions = conditions(setting.header, setting.vdd, setting.transient);
    let sequence = stimulus::capacitance_sequence(kind, pin, &conditions)?;
    let label = format!("{} capacitance of {pin}", kind.name);
    let job = stimulus::capacitance_job(0, label.clone(), deck, kind, pin, &sequence, light_load, &conditions);
    let outcome = setting.pool.run(&format!("char {} capacitance {pin}", kind.name.trim_start_matches("sky130_fd_sc_hd__")), &[job]).remove(0).map_err(|error| anyhow!(error))?;
    let [rise, fall] = outcome.integrals[..] else { bail!("{label}: expected two charges, got {}", outcome.integrals.len()) };
    pin_capacitance(kind.name, pin, rise, fall, setting.vdd, conditions.capacitance_f)
}

/// The kit's pg_pin groups of a sky130_fd_sc_hd cell.
fn pg_pins() -> Vec<PgPin> {
    [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
        .into_iter()
        .map(|(name, pg_type)| PgPin { name: name.into(), pg_type: pg_type.into(), voltage_name: name.into() })
        .collect()
}

/// Characterise one cell: every arc's tables and every input's capacitance.
pub fn characterise(setting: &Setting, cell: &str) -> Result<Characterised> {
    let kind = describe(cell)?;
    let netlist = netlist::read(&setting.extracted, cell)?;
    let deck = arc_deck(setting, &kind, &netlist, Road::Reader)?;
    let grids = crate::kit::header::read_grids(setting.kit_liberty, cell)?;
    let (width, height) = crate::kit::lef::cell_size_um(setting.kit_lef, cell)?;
    let mut pins: Vec<PinModel> = Vec::new();
    let mut notes = Vec::new();
    let mut light_load = f64::INFINITY;
    let mut groups: Vec<(&str, TimingGroup, f64)> = Vec::new();
    for arc in &kind.arcs {
        let grid = arc_grid(&grids, &kind, arc)?;
        light_load = light_load.min(grid.index_2[0]);
        let (group, arc_notes) = arc_tables(setting, &kind, arc, &deck, grid).with_context(|| format!("{cell} {}->{}", arc.related, arc.pin))?;
        let heaviest = *group.tables[0].1.index_2.last().context("a table with no load axis")?;
        groups.push((arc.pin, group, heaviest));
        notes.extend(arc_notes);
    }
    for (pin, clock) in kind.inputs {
        let (rise, fall) = capacitance(setting, &kind, pin, &deck, light_load)?;
        pins.push(PinModel {
            name: pin.to_string(),
            direction: Direction::Input,
            clock: *clock,
            rise_capacitance: Some(rise),
            fall_capacitance: Some(fall),
            function: None,
            max_capacitance: None,
            timing: Vec::new(),
        });
    }
    for (pin, function) in kind.outputs {
        let timing: Vec<TimingGroup> = groups.iter().filter(|(of, _, _)| of == pin).map(|(_, group, _)| group.clone()).collect();
        // max_capacitance: the largest load every arc of the pin was characterised at.
        let max_capacitance = groups.iter().filter(|(of, _, _)| of == pin).map(|(_, _, heaviest)| *heaviest).fold(f64::INFINITY, f64::min);
        pins.push(PinModel {
            name: pin.to_string(),
            direction: Direction::Output,
            clock: false,
            rise_capacitance: None,
            fall_capacitance: None,
            function: Some(function.to_string()),
            max_capacitance: Some(max_capacitance),
            timing,
        });
    }
    Ok(Characterised { model: CellModel { name: cell.to_string(), area: width * height, pg_pins: pg_pins(), ff: kind.ff.clone(), pins }, notes })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::pool::KeyContext;

    fn test_pool(folder: &Path) -> Pool {
        Pool::new(1, folder.to_path_buf(), PathBuf::from("utsig"), None, KeyContext { ngspice_version: "45".into(), model_files: Vec::new() })
    }

    fn unit_grid() -> Grid {
        Grid { pin: "X".into(), related_pin: "A".into(), timing_type: "combinational".into(), table: "cell_rise".into(), index_1: vec![0.0, 1.0], index_2: vec![0.0, 1.0] }
    }

    type StateFunction = (&'static str, fn(f64, f64) -> f64);

    /// A stand-in for the arc bench: each state's cell_rise is its function of (slew, load).
    fn measure_with(states: Vec<StateFunction>) -> impl FnMut(&[(f64, f64)]) -> Result<Vec<StateValues>> {
        move |points| {
            Ok(points
                .iter()
                .map(|(x, y)| StateValues::from([(TableKind::CellRise, states.iter().map(|(name, function)| (name.to_string(), function(*x, *y))).collect())]))
                .collect())
        }
    }

    #[test]
    fn a_bilinear_table_needs_no_added_point() {
        let mut measure = measure_with(vec![("", |x, y| 0.1 + 0.2 * x + 0.3 * y + 0.4 * x * y)]);
        let refined = refine("test arc", &[TableKind::CellRise], &unit_grid(), &mut measure).unwrap();
        assert_eq!((refined.index_1.len(), refined.index_2.len()), (2, 2));
        assert!(refined.worst[&TableKind::CellRise].0 < 1e-9);
        assert!(refined.state_tables(TableKind::CellRise).unwrap().is_empty());
    }

    // v = k x^2 is refined along slew only. After grid::MAX_ROUNDS rounds the first cell is
    // [0, 1/16]: its middle misses by k / 1024 ns against the 1 ps bound, a share of k / 1.024.
    #[test]
    fn a_table_just_under_the_target_after_the_last_round_passes() {
        let mut measure = measure_with(vec![("", |x, _| 0.99 * 1.024 * x * x)]);
        let refined = refine("test arc", &[TableKind::CellRise], &unit_grid(), &mut measure).unwrap();
        let (share, _) = refined.worst[&TableKind::CellRise];
        assert!((share - 0.99).abs() < 1e-6, "{share}");
        assert_eq!(refined.index_1[1], 0.0625);
        assert_eq!(refined.index_2, [0.0, 1.0]);
    }

    #[test]
    fn a_table_just_past_the_target_after_the_last_round_fails() {
        let mut measure = measure_with(vec![("", |x, _| 1.01 * 1.024 * x * x)]);
        let error = format!("{:#}", refine("sky130_fd_sc_hd__clkbuf_4 A->X combinational", &[TableKind::CellRise], &unit_grid(), &mut measure).err().unwrap());
        assert!(error.contains("sky130_fd_sc_hd__clkbuf_4 A->X combinational cell_rise: between points at slew 0."), "{error}");
        assert!(error.contains("misses by 1.010 of the target") && error.contains("after 4 rounds"), "{error}");
    }

    #[test]
    fn the_written_table_is_the_slowest_state_in_either_order() {
        // "a" is the slower state where slew is below 0.5 and "b" above it.
        let mut measure = measure_with(vec![("a", |x, y| 0.3 - 0.1 * x + 0.05 * y), ("b", |x, y| 0.2 + 0.1 * x + 0.05 * y)]);
        let refined = refine("test arc", &[TableKind::CellRise], &unit_grid(), &mut measure).unwrap();
        let (index_1, index_2) = (refined.index_1.clone(), refined.index_2.clone());
        let table = refined.table(TableKind::CellRise, &index_1, &index_2).unwrap();
        let states = refined.state_tables(TableKind::CellRise).unwrap();
        assert_eq!(states.iter().map(|state| state.state.as_str()).collect::<Vec<_>>(), ["a", "b"]);
        for (i, x) in index_1.iter().enumerate() {
            for (j, y) in index_2.iter().enumerate() {
                let (a, b) = (0.3 - 0.1 * x + 0.05 * y, 0.2 + 0.1 * x + 0.05 * y);
                assert_eq!(table.values[i][j], a.max(b), "at {x}, {y}");
                assert_eq!((states[0].table.values[i][j], states[1].table.values[i][j]), (a, b));
            }
        }
        assert_eq!(table.values[0][0], 0.3);
        assert!((table.values.last().unwrap().last().unwrap() - 0.35).abs() < 1e-12);
    }

    #[test]
    fn a_missing_state_at_a_point_fails() {
        let both = |a: f64| StateValues::from([(TableKind::CellRise, vec![("a".to_string(), a), ("b".to_string(), 0.5)])]);
        let mut known = HashMap::new();
        known.insert(key(0.0, 0.0), StateValues::from([(TableKind::CellRise, vec![("a".to_string(), 0.1)])]));
        known.insert(key(0.0, 1.0), both(0.2));
        known.insert(key(1.0, 0.0), both(0.3));
        known.insert(key(1.0, 1.0), both(0.4));
        let refined = Refined { index_1: vec![0.0, 1.0], index_2: vec![0.0, 1.0], known, worst: BTreeMap::new() };
        let error = refined.state_tables(TableKind::CellRise).unwrap_err().to_string();
        assert!(error.contains("no cell_rise value of side state b"), "{error}");
    }

    #[test]
    fn pin_capacitance_takes_the_sign_of_each_edge() {
        // 1.8 fC into the pin on the rise and back out on the fall, over 1.8 V: 1 fF each, 0.001 pF.
        let (rise, fall) = pin_capacitance("sky130_fd_sc_hd__clkbuf_4", "A", -1.8e-15, 1.8e-15, 1.8, 1e-12).unwrap();
        assert!((rise - 0.001).abs() < 1e-15 && (fall - 0.001).abs() < 1e-15);
        let error = pin_capacitance("sky130_fd_sc_hd__clkbuf_4", "A", 1.8e-15, 1.8e-15, 1.8, 1e-12).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__clkbuf_4 pin A: on the rising edge") && !error.contains("falling"), "{error}");
        let error = pin_capacitance("sky130_fd_sc_hd__dfrtp_2", "CLK", -1.8e-15, -1.8e-15, 1.8, 1e-12).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__dfrtp_2 pin CLK: on the falling edge") && !error.contains("rising"), "{error}");
        assert!(pin_capacitance("sky130_fd_sc_hd__clkbuf_4", "A", 0.0, 1.8e-15, 1.8, 1e-12).is_err());
        assert!(pin_capacitance("sky130_fd_sc_hd__clkbuf_4", "A", -1.8e-15, f64::NAN, 1.8, 1e-12).is_err());
    }

    #[test]
    fn a_one_axis_kit_table_is_an_error_not_a_panic() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let liberty = root.join("tests/cases/kit/one_axis.lib");
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        let grids = crate::kit::header::read_grids(&liberty, kind.name).unwrap();
        let error = arc_grid(&grids, &kind, &kind.arcs[0]).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__clkbuf_4: the kit's cell_rise table of A -> X combinational has one axis only"), "{error}");

        // The whole characterisation stops there, before any simulation.
        let header = crate::kit::header::read_header(&root.join("tests/cases/kit/good_header.lib")).unwrap();
        let folder = std::env::temp_dir().join(format!("utsig-one-axis-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let pool = test_pool(&folder);
        let lef = crate::kit::paths::Kit::from_env().unwrap().lef();
        let setting = Setting {
            root,
            header: &header,
            kit_liberty: &liberty,
            kit_lef: &lef,
            models: Path::new("/models/sky130.lib.spice"),
            section: "tt",
            extracted: root.join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice"),
            vdd: 1.8,
            temp_c: 25.0,
            transient: Transient { max_step_ps: 5.0, reltol: 1e-4 },
            pool: &pool,
        };
        let error = format!("{:#}", characterise(&setting, kind.name).err().unwrap());
        assert!(error.contains("cell_rise table of A -> X combinational has one axis only"), "{error}");
        assert_eq!(pool.counts.runs(), 0);
        std::fs::remove_dir_all(&folder).ok();
    }

    /// Largest step and reltol come from the configuration alone, and a job made under another
    /// setting has another cache key.
    #[test]
    fn another_transient_setting_of_any_purpose_misses_the_cache() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = crate::config::load(&root.join("utsig.toml")).unwrap();
        let header = crate::kit::header::read_header(&root.join("tests/cases/kit/good_header.lib")).unwrap();
        let folder = std::env::temp_dir().join(format!("utsig-transient-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let pool = test_pool(&folder);
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        let extracted = root.join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice");
        let netlist = netlist::read(&extracted, kind.name).unwrap();
        let key = |transient: Transient| {
            let setting = Setting {
                root,
                header: &header,
                kit_liberty: Path::new("unused"),
                kit_lef: Path::new("unused"),
                models: Path::new("/models/sky130.lib.spice"),
                section: "tt",
                extracted: extracted.clone(),
                vdd: 1.8,
                temp_c: 25.0,
                transient,
                pool: &pool,
            };
            let deck = arc_deck(&setting, &kind, &netlist, Road::Reader).unwrap();
            let conditions = conditions(&header, 1.8, transient);
            let sequence = stimulus::arc_sequences(&kind, &kind.arcs[0], 0.1, 0.01, &conditions).unwrap().remove(0);
            let job = stimulus::job(0, "test".into(), &deck, &kind, &sequence, 0.01, &conditions);
            (pool.key(&job).hash(), deck, job.analysis)
        };
        for (purpose, transient) in config.transient.each() {
            let (base, deck, analysis) = key(transient);
            assert!(deck.iter().any(|line| line.contains(&format!("reltol={:e}", transient.reltol))), "the deck does not carry the {purpose} reltol");
            assert!(analysis.starts_with(&format!("tran {:e} ", transient.max_step_ps * 1e-12)), "{purpose}: {analysis}");
            let step = Transient { max_step_ps: transient.max_step_ps * 2.0, ..transient };
            let reltol = Transient { reltol: transient.reltol * 10.0, ..transient };
            assert_ne!(key(step).0, base, "{purpose}");
            assert_ne!(key(reltol).0, base, "{purpose}");
            assert_eq!(key(transient).0, base, "{purpose}");
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    /// A netlist extracted again with one capacitor changed gives another deck text by both roads,
    /// so the result cache, keyed by the deck's text, cannot serve the old results.
    #[test]
    fn a_changed_netlist_changes_both_decks() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let header = crate::kit::header::read_header(&root.join("tests/cases/kit/good_header.lib")).unwrap();
        let folder = std::env::temp_dir().join(format!("utsig-deck-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let original = std::fs::read_to_string(root.join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice")).unwrap();
        let pool = test_pool(&folder);
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        let decks = |text: &str| {
            let extracted = folder.join("sky130_fd_sc_hd__clkbuf_4.spice");
            std::fs::write(&extracted, text).unwrap();
            let netlist = netlist::read(&extracted, kind.name).unwrap();
            let setting = Setting {
                root,
                header: &header,
                kit_liberty: Path::new("unused"),
                kit_lef: Path::new("unused"),
                models: Path::new("/models/sky130.lib.spice"),
                section: "tt",
                extracted,
                vdd: 1.8,
                temp_c: 25.0,
                transient: Transient { max_step_ps: 5.0, reltol: 1e-4 },
                pool: &pool,
            };
            (arc_deck(&setting, &kind, &netlist, Road::Reader).unwrap(), arc_deck(&setting, &kind, &netlist, Road::Verbatim).unwrap())
        };
        let (reader, verbatim) = decks(&original);
        let (reader_again, verbatim_again) = decks(&original.replace("Cw0 A VGND 4.309e-17", "Cw0 A VGND 4.409e-17"));
        assert_ne!(reader, reader_again);
        assert_ne!(verbatim, verbatim_again);
        assert!(verbatim.iter().any(|line| line.starts_with(".include ")));
        assert!(reader.iter().any(|line| line.starts_with(".subckt sky130_fd_sc_hd__clkbuf_4 ")));
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn a_path_as_seen_from_a_run_folder() {
        assert_eq!(relative_path(Path::new("/p/build/runs/w00"), Path::new("/p/build/extracted/c.spice")).unwrap(), Path::new("../../extracted/c.spice"));
        assert_eq!(relative_path(Path::new("/p/build/runs/w00"), Path::new("/p/build/runs/w00/x.sp")).unwrap(), Path::new("x.sp"));
        assert_eq!(relative_path(Path::new("/tmp/a/./b/../c"), Path::new("/work/d.spice")).unwrap(), Path::new("../../../work/d.spice"));
        // two copies of a project give the same name
        assert_eq!(relative_path(Path::new("/var/tmp/copy/x/build/runs/w00"), Path::new("/var/tmp/copy/x/build/extracted/c.spice")).unwrap(), relative_path(Path::new("/work/main/build/runs/w00"), Path::new("/work/main/build/extracted/c.spice")).unwrap());
    }
}
