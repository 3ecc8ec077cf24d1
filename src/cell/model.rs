//! The characterised cell as the char stage writes it (build/char/tt/CELL.json) and the
//! Liberty writer reads it. Times are in the library's time unit (ns for sky130_fd_sc_hd),
//! capacitances in its capacitive_load_unit (pF), areas in um^2: the unit conversion from
//! SPICE's seconds and farads happens once, in cell/, where the values are measured.

use crate::liberty::{SigmaType, Table2, TableKind, TimingSense, TimingType};
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Direction {
    Input,
    Output,
}

/// One Liberty timing() group of an output pin.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TimingGroup {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub timing_sense: TimingSense,
    /// The tables in Liberty's order; a clear arc has only cell_fall and fall_transition.
    pub tables: Vec<(TableKind, Table2)>,
    /// LVF: ocv_sigma_cell_rise and its kin, each early and late, on the nominal table's grid
    /// (library time unit). Empty where the cell has no LVF.
    #[serde(default)]
    pub sigma_tables: Vec<SigmaTable>,
}

/// One LVF table: the sigma of a delay or a transition (`kind` names the nominal table it goes
/// with, so CellRise is written as ocv_sigma_cell_rise) on one side.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SigmaTable {
    pub kind: TableKind,
    pub sigma_type: SigmaType,
    pub table: Table2,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinModel {
    pub name: String,
    pub direction: Direction,
    /// Liberty's `clock : true` for a clock input.
    pub clock: bool,
    /// Input pin capacitance, charge over swing, for a rising and a falling input (capacitance unit).
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    /// Output function in Liberty syntax, e.g. "(A)" or "IQ".
    pub function: Option<String>,
    /// Output max_capacitance: the largest load the tables were characterised at (capacitance
    /// unit). The writer lowers it where a transition table reaches max_transition sooner.
    pub max_capacitance: Option<f64>,
    pub timing: Vec<TimingGroup>,
}

/// Liberty's ff group.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct FlipFlop {
    pub variable_1: String,
    pub variable_2: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

/// A pg_pin group: name, pg_type (primary_power, primary_ground, nwell, pwell) and voltage_name.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    pub name: String,
    /// Area in um^2, from the kit's LEF SIZE.
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub ff: Option<FlipFlop>,
    pub pins: Vec<PinModel>,
}
