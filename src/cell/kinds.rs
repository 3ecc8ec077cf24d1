//! One description per cell kind: its pins, its Liberty function or
//! ff group, and its delay arcs with their Liberty names and the tables each has.

use crate::liberty::{TableKind, TimingSense, TimingType};
use super::model::FlipFlop;
use anyhow::{bail, Result};

/// How an arc's related-pin edge is made and what side states it has (see stimulus.rs).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Scenario {
    /// A buffer: the input rises, then falls; the output follows.
    Buffer,
    /// A rising-edge flip-flop's clock: first D = 1 is taken (Q rises), then D = 0 (Q falls).
    ClockToQ,
    /// An active-low clear: Q is loaded with 1, then the clear pin falls (Q falls), once for each
    /// side state of the clock and data pins; the table holds the slowest.
    Clear,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub related: &'static str,
    pub pin: &'static str,
    pub timing_type: TimingType,
    pub timing_sense: TimingSense,
    pub tables: &'static [TableKind],
    pub scenario: Scenario,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellKind {
    pub name: &'static str,
    /// Signal inputs, with Liberty's `clock : true` flag.
    pub inputs: &'static [(&'static str, bool)],
    /// Outputs with their Liberty function.
    pub outputs: &'static [(&'static str, &'static str)],
    pub ff: Option<FlipFlop>,
    pub arcs: Vec<ArcSpec>,
}

const ALL_FOUR: &[TableKind] = &[TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition];
const FALL_ONLY: &[TableKind] = &[TableKind::CellFall, TableKind::FallTransition];

/// The cells this release characterises; any other name is an error that lists them.
pub const KNOWN: &[&str] = &["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"];

pub fn describe(cell: &str) -> Result<CellKind> {
    Ok(match cell {
        "sky130_fd_sc_hd__clkbuf_4" => CellKind {
            name: "sky130_fd_sc_hd__clkbuf_4",
            inputs: &[("A", false)],
            outputs: &[("X", "(A)")],
            ff: None,
            arcs: vec![ArcSpec {
                related: "A",
                pin: "X",
                timing_type: TimingType::Combinational,
                timing_sense: TimingSense::PositiveUnate,
                tables: ALL_FOUR,
                scenario: Scenario::Buffer,
            }],
        },
        "sky130_fd_sc_hd__dfrtp_2" => CellKind {
            name: "sky130_fd_sc_hd__dfrtp_2",
            inputs: &[("CLK", true), ("D", false), ("RESET_B", false)],
            outputs: &[("Q", "IQ")],
            ff: Some(FlipFlop {
                variable_1: "IQ".into(),
                variable_2: "IQ_N".into(),
                clocked_on: "CLK".into(),
                next_state: "D".into(),
                clear: Some("!RESET_B".into()),
                preset: None,
            }),
            arcs: vec![
                ArcSpec {
                    related: "CLK",
                    pin: "Q",
                    timing_type: TimingType::RisingEdge,
                    timing_sense: TimingSense::NonUnate,
                    tables: ALL_FOUR,
                    scenario: Scenario::ClockToQ,
                },
                ArcSpec {
                    related: "RESET_B",
                    pin: "Q",
                    timing_type: TimingType::Clear,
                    timing_sense: TimingSense::PositiveUnate,
                    tables: FALL_ONLY,
                    scenario: Scenario::Clear,
                },
            ],
        },
        other => bail!("no description of cell {other}; this release characterises {}", KNOWN.join(", ")),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn known_cells_and_an_unknown_one() {
        let dff = describe("sky130_fd_sc_hd__dfrtp_2").unwrap();
        assert_eq!(dff.arcs[1].timing_type.liberty(), "clear");
        assert_eq!(dff.arcs[1].tables, FALL_ONLY);
        let error = describe("sky130_fd_sc_hd__nokit_1").unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__clkbuf_4"), "{error}");
    }
}
