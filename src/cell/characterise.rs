//! The nominal characterisation of one cell at one corner: delay and transition tables of each
//! arc on the kit's grids, with points added where interpolation between points misses, and
//! each input's capacitance by charge over swing. The result is build/char/CORNER/CELL.json,
//! which the Liberty writer reads.

use super::arc::{Edge, TableKind};
use super::grid;
use super::kinds::{describe, ArcSpec, CellKind};
use super::model::{CellModel, Direction, PgPin, PinModel, Table2, TimingGroup};
use super::netlist::{self, Netlist};
use super::stimulus::{self, Conditions, Measured, Sequence};
use crate::kit::header::{Grid, Header};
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
    /// The worst between-points miss at the end, as a share of the project's target.
    pub worst_middle_share: f64,
    pub side_states: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Characterised {
    pub model: CellModel,
    pub notes: Vec<TableNotes>,
}

/// Thresholds and units of the kit's header, as the stimulus uses them.
pub fn conditions(header: &Header, vdd: f64) -> Conditions {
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
    }
}

/// Which road the cell's netlist takes into a deck (DR7).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Road {
    /// The characteriser's decks: the subcircuit as the netlist reader writes it back.
    Reader,
    /// Reference decks (Monte Carlo and later checks): `.include` of the extracted file verbatim.
    Verbatim,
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
            // text) sees a netlist extracted again.
            Road::Verbatim => {
                let text = std::fs::read(&setting.extracted).with_context(|| format!("cannot read {}", setting.extracted.display()))?;
                format!("* {} sha256 {}\n.include {}", setting.extracted.display(), crate::spice::job::hex(&sha2::Sha256::digest(&text)), setting.extracted.display())
            }
        },
    );
    values.insert("temp_c", format!("{}", setting.temp_c));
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

/// The kit's grid of an arc: all its tables must share one.
pub fn arc_grid<'g>(grids: &'g [Grid], kind: &CellKind, arc: &ArcSpec) -> Result<&'g Grid> {
    let mut found: Option<&Grid> = None;
    for table in arc.tables {
        let grid = grids
            .iter()
            .find(|grid| grid.pin == arc.pin && grid.related_pin == arc.related && grid.timing_type == arc.timing_type.liberty() && grid.table == table.liberty())
            .ok_or_else(|| anyhow!("{}: the kit's Liberty has no {} grid for {} -> {} {}", kind.name, table, arc.related, arc.pin, arc.timing_type))?;
        if let Some(first) = found {
            if first.index_1 != grid.index_1 || first.index_2 != grid.index_2 {
                bail!("{}: the kit's {} -> {} tables have different grids", kind.name, arc.related, arc.pin);
            }
        }
        found = Some(grid);
    }
    found.ok_or_else(|| anyhow!("{}: arc {} -> {} has no table", kind.name, arc.related, arc.pin))
}

/// One side state's measured edges at a point: (its name, [(output edge, delay and transition)]).
type StateMeasures = (String, Vec<(Edge, Measured)>);

/// Values at one (slew, load) point: for each table kind of the arc, the slowest side state's
/// value and that state's name.
type PointValues = BTreeMap<TableKind, (f64, String)>;

struct ArcRunner<'a> {
    setting: &'a Setting<'a>,
    kind: &'a CellKind,
    arc: &'a ArcSpec,
    deck: &'a [String],
    conditions: Conditions,
    known: HashMap<(u64, u64), PointValues>,
}

fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

impl ArcRunner<'_> {
    /// Simulate every point not known yet; a failed point is an error naming it.
    fn simulate(&mut self, points: &[(f64, f64)]) -> Result<()> {
        let mut wanted: Vec<(f64, f64)> = Vec::new();
        for point in points {
            if !self.known.contains_key(&key(point.0, point.1)) && !wanted.contains(point) {
                wanted.push(*point);
            }
        }
        let mut jobs = Vec::new();
        let mut plan: Vec<(usize, Sequence)> = Vec::new();
        for (at, (slew, load)) in wanted.iter().enumerate() {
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
        let mut by_point: Vec<Vec<StateMeasures>> = vec![Vec::new(); wanted.len()];
        for ((at, sequence), answer) in plan.iter().zip(answers) {
            match answer.map_err(|error| anyhow!(error)).and_then(|outcome| stimulus::measured(sequence, &outcome.crossings_s, &self.conditions)) {
                Ok(measured) => by_point[*at].push((sequence.side_state.clone(), sequence.measured.iter().map(|output| output.edge).zip(measured).collect())),
                Err(error) => errors.push(format!("{:#}", error)),
            }
        }
        if !errors.is_empty() {
            bail!("{} point(s) failed:\n{}", errors.len(), errors.join("\n"));
        }
        for (at, states) in by_point.into_iter().enumerate() {
            let mut values = PointValues::new();
            for table in self.arc.tables {
                let edge = table.edge();
                // The slowest side state: the largest delay, and the largest transition, each a
                // continuous function of slew and load (the transition of the state with the
                // largest delay jumps where another state becomes the slowest).
                let value = |measured: &Measured| if table.is_delay() { measured.delay } else { measured.transition };
                let slowest = states
                    .iter()
                    .filter_map(|(state, edges)| edges.iter().find(|(found, _)| *found == edge).map(|(_, measured)| (state, value(measured))))
                    .max_by(|a, b| a.1.total_cmp(&b.1))
                    .ok_or_else(|| anyhow!("{}: no {} edge was measured for {}", self.kind.name, edge, table))?;
                values.insert(*table, (slowest.1, slowest.0.clone()));
            }
            self.known.insert(key(wanted[at].0, wanted[at].1), values);
        }
        Ok(())
    }

    fn table(&self, kind: TableKind, index_1: &[f64], index_2: &[f64]) -> Result<Table2> {
        let values = index_1
            .iter()
            .map(|slew| {
                index_2
                    .iter()
                    .map(|load| self.known.get(&key(*slew, *load)).and_then(|values| values.get(&kind)).map(|(value, _)| *value).ok_or_else(|| anyhow!("no value at {slew}, {load}")))
                    .collect::<Result<Vec<f64>>>()
            })
            .collect::<Result<Vec<_>>>()?;
        Ok(Table2 { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values })
    }

    fn value(&self, kind: TableKind, slew: f64, load: f64) -> f64 {
        self.known[&key(slew, load)][&kind].0
    }
}

/// All tables of one arc on its grid with added points.
fn arc_tables(setting: &Setting, kind: &CellKind, arc: &ArcSpec, deck: &[String], grid: &Grid) -> Result<(TimingGroup, Vec<TableNotes>)> {
    let mut runner = ArcRunner { setting, kind, arc, deck, conditions: conditions(setting.header, setting.vdd), known: HashMap::new() };
    let (mut index_1, mut index_2) = (grid.index_1.clone(), grid.index_2.clone());
    let mut worst = f64::INFINITY;
    for round in 0..=grid::MAX_ROUNDS {
        let all: Vec<(f64, f64)> = index_1.iter().flat_map(|x| index_2.iter().map(move |y| (*x, *y))).collect();
        runner.simulate(&all)?;
        let middles = grid::middles(&index_1, &index_2);
        runner.simulate(&middles.iter().map(|(_, point)| *point).collect::<Vec<_>>())?;
        let tables: Vec<(TableKind, Table2)> = arc.tables.iter().map(|kind| Ok((*kind, runner.table(*kind, &index_1, &index_2)?))).collect::<Result<_>>()?;
        let mut missed = Vec::new();
        worst = 0.0;
        for ((i, j), (x, y)) in &middles {
            let mut share: f64 = 0.0;
            for (table_kind, table) in &tables {
                share = share.max(grid::miss(table, *x, *y, runner.value(*table_kind, *x, *y))?);
            }
            worst = worst.max(share);
            if share > 1.0 {
                missed.push((*i, *j, *x, *y));
            }
        }
        if missed.is_empty() || round == grid::MAX_ROUNDS {
            break;
        }
        // Which axis bends: the edge middles of each missed cell.
        let edges: Vec<(f64, f64)> = missed.iter().flat_map(|(i, j, x, y)| [(*x, index_2[*j]), (index_1[*i], *y)]).collect();
        runner.simulate(&edges)?;
        let (mut add_1, mut add_2) = (Vec::new(), Vec::new());
        for (i, j, x, y) in &missed {
            let (mut along_1, mut along_2): (f64, f64) = (0.0, 0.0);
            for (table_kind, table) in &tables {
                along_1 = along_1.max(grid::miss(table, *x, index_2[*j], runner.value(*table_kind, *x, index_2[*j]))?);
                along_2 = along_2.max(grid::miss(table, index_1[*i], *y, runner.value(*table_kind, index_1[*i], *y))?);
            }
            if along_1 >= along_2 {
                add_1.push(*x);
            } else {
                add_2.push(*y);
            }
        }
        for x in add_1 {
            grid::insert(&mut index_1, x);
        }
        for y in add_2 {
            grid::insert(&mut index_2, y);
        }
    }
    let mut group = TimingGroup { related_pin: arc.related.to_string(), timing_type: arc.timing_type, timing_sense: arc.timing_sense, tables: Vec::new() };
    let mut notes = Vec::new();
    for table_kind in arc.tables {
        group.tables.push((*table_kind, runner.table(*table_kind, &index_1, &index_2)?));
        let mut side_states: Vec<String> = runner.known.values().filter_map(|values| values.get(table_kind)).map(|(_, state)| state.clone()).filter(|state| !state.is_empty()).collect();
        side_states.sort();
        side_states.dedup();
        notes.push(TableNotes {
            arc: format!("{}->{} {}", arc.related, arc.pin, arc.timing_type),
            table: table_kind.liberty().to_string(),
            kit_index_1: grid.index_1.clone(),
            kit_index_2: grid.index_2.clone(),
            added_index_1: index_1.iter().filter(|x| !grid.index_1.contains(x)).copied().collect(),
            added_index_2: index_2.iter().filter(|y| !grid.index_2.contains(y)).copied().collect(),
            worst_middle_share: worst,
            side_states,
        });
    }
    Ok((group, notes))
}

/// Rise and fall capacitance of an input pin: |charge| drawn from its source over each edge,
/// divided by the swing (vdd), in the library's capacitance unit.
fn capacitance(setting: &Setting, kind: &CellKind, pin: &'static str, deck: &[String], light_load: f64) -> Result<(f64, f64)> {
    let conditions = conditions(setting.header, setting.vdd);
    let sequence = stimulus::capacitance_sequence(kind, pin, &conditions)?;
    let label = format!("{} capacitance of {pin}", kind.name);
    let job = stimulus::capacitance_job(0, label.clone(), deck, kind, pin, &sequence, light_load, &conditions);
    let outcome = setting.pool.run(&format!("char {} capacitance {pin}", kind.name.trim_start_matches("sky130_fd_sc_hd__")), &[job]).remove(0).map_err(|error| anyhow!(error))?;
    let [rise, fall] = outcome.integrals[..] else { bail!("{label}: expected two charges, got {}", outcome.integrals.len()) };
    let farads = |charge: f64| charge.abs() / setting.vdd / conditions.capacitance_f;
    Ok((farads(rise), farads(fall)))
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
        let heaviest = *group.tables[0].1.index_2.last().unwrap();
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
    use crate::spice::pool::{Counts, KeyContext};
    use std::sync::Arc;

    /// A netlist extracted again with one capacitor changed gives another deck text by both roads,
    /// so the result cache, keyed by the deck's text, cannot serve the old results.
    #[test]
    fn a_changed_netlist_changes_both_decks() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let header = crate::kit::header::read_header(&root.join("tests/cases/kit/good_header.lib")).unwrap();
        let folder = std::env::temp_dir().join(format!("utsig-deck-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let original = std::fs::read_to_string(root.join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice")).unwrap();
        let pool = Pool {
            slots: Pool::slots(1),
            runs_dir: folder.clone(),
            executable: PathBuf::from("utsig"),
            cache: None,
            key_context: KeyContext { ngspice_version: "45".into(), model_files: Vec::new() },
            counts: Arc::new(Counts::default()),
            show_progress: false,
        };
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
}
