//! Liberty's own names as types: each value prints the exact Liberty string, so
//! `TimingType::Clear` can only ever be written as "clear".

use serde::{Deserialize, Serialize};
use std::fmt;

/// The direction an output (or an input) moves: Liberty's "rise" and "fall".
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn liberty(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.liberty())
    }
}

/// Liberty's timing_type values that Utsig writes.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum TimingType {
    Combinational,
    RisingEdge,
    FallingEdge,
    Clear,
    Preset,
    SetupRising,
    HoldRising,
    SetupFalling,
    HoldFalling,
    RecoveryRising,
    RemovalRising,
    MinPulseWidth,
}

impl TimingType {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::FallingEdge => "falling_edge",
            TimingType::Clear => "clear",
            TimingType::Preset => "preset",
            TimingType::SetupRising => "setup_rising",
            TimingType::HoldRising => "hold_rising",
            TimingType::SetupFalling => "setup_falling",
            TimingType::HoldFalling => "hold_falling",
            TimingType::RecoveryRising => "recovery_rising",
            TimingType::RemovalRising => "removal_rising",
            TimingType::MinPulseWidth => "min_pulse_width",
        }
    }
}

impl fmt::Display for TimingType {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.liberty())
    }
}

/// Liberty's timing_sense values.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl TimingSense {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
}

impl fmt::Display for TimingSense {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.liberty())
    }
}

/// Liberty's sigma_type values of LVF tables (ocv_sigma_cell_rise and its kin).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum SigmaType {
    Early,
    Late,
}

impl SigmaType {
    pub fn liberty(self) -> &'static str {
        match self {
            SigmaType::Early => "early",
            SigmaType::Late => "late",
        }
    }
}

/// The kind of a delay-arc table, by its Liberty group name.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum TableKind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl TableKind {
    pub fn liberty(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }
    /// The table kind of a delay or a transition for an output edge.
    pub fn of(edge: Edge, delay: bool) -> TableKind {
        match (edge, delay) {
            (Edge::Rise, true) => TableKind::CellRise,
            (Edge::Fall, true) => TableKind::CellFall,
            (Edge::Rise, false) => TableKind::RiseTransition,
            (Edge::Fall, false) => TableKind::FallTransition,
        }
    }
    pub fn from_liberty(name: &str) -> Option<TableKind> {
        [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition]
            .into_iter()
            .find(|kind| kind.liberty() == name)
    }
    pub fn edge(self) -> Edge {
        match self {
            TableKind::CellRise | TableKind::RiseTransition => Edge::Rise,
            TableKind::CellFall | TableKind::FallTransition => Edge::Fall,
        }
    }
    pub fn is_delay(self) -> bool {
        matches!(self, TableKind::CellRise | TableKind::CellFall)
    }
}

impl fmt::Display for TableKind {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.liberty())
    }
}

/// The Liberty group name of an LVF table, e.g. ocv_sigma_cell_rise.
pub fn sigma_group_name(kind: TableKind) -> String {
    format!("ocv_sigma_{}", kind.liberty())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_are_liberty_strings() {
        assert_eq!(TimingType::Clear.to_string(), "clear");
        assert_eq!(TimingType::RisingEdge.to_string(), "rising_edge");
        assert_eq!(TimingSense::NonUnate.to_string(), "non_unate");
        assert_eq!(SigmaType::Late.liberty(), "late");
        assert_eq!(TableKind::of(Edge::Fall, false).to_string(), "fall_transition");
        assert_eq!(TableKind::from_liberty("cell_rise"), Some(TableKind::CellRise));
        assert_eq!(TableKind::from_liberty("cell_rose"), None);
        assert_eq!(sigma_group_name(TableKind::FallTransition), "ocv_sigma_fall_transition");
    }
}
