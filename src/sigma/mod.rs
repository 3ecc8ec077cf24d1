//! The sensitivity path: each transistor's threshold stepped to nominal + k sigma and nominal -
//! k sigma at every point of an arc, and the early and late sigma of each delay and transition
//! from those one-sided steps.

pub mod order;
pub mod path;
pub mod report;
pub mod rss;
pub mod study;

use crate::liberty::{TableKind, TimingType};
use serde::{Deserialize, Serialize};

/// A transistor as the sensitivity path steps it: `nominal` is its delvto read from the loaded
/// deck before any alter, `sigma` the threshold sigma it is stepped by (both V).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub nominal: f64,
    pub sigma: f64,
    /// Where sigma comes from: "kit law" or "device table, threshold equivalent at 1.8 V"
    pub source: String,
}

/// One table kind of an arc at one point: the side state the nominal table takes there, its
/// value, each device's two steps (in `CellSigma::devices` order) and the spread they give.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KindSigma {
    pub kind: TableKind,
    pub side_state: String,
    pub nominal: f64,
    pub steps: Vec<rss::Step>,
    pub spread: rss::Spread,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointSigma {
    pub slew: f64,
    pub load: f64,
    pub values: Vec<KindSigma>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ArcSigma {
    pub related: String,
    pub pin: String,
    pub timing_type: TimingType,
    /// The nominal tables' grid
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Whether every grid point was run (else only the fixed grid point at a corner of the grid
    /// cell around `around`)
    pub full: bool,
    /// The arc's gate point, off the grid, whose grid cell holds the fixed grid point
    pub around: (f64, f64),
    pub points: Vec<PointSigma>,
}

/// build/sigma/CORNER/CELL.json
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellSigma {
    pub cell: String,
    pub corner: String,
    /// Steps are k sigma
    pub k: f64,
    /// Devices whose two steps both stay under this are left out of a delay's sigma, and under
    /// the second of a transition's (library time unit)
    pub screen_delay: f64,
    pub screen_transition: f64,
    pub devices: Vec<Device>,
    pub arcs: Vec<ArcSigma>,
}

impl CellSigma {
    /// A cell's sigma as the sigma stage wrote it.
    pub fn read(path: &std::path::Path) -> anyhow::Result<CellSigma> {
        use anyhow::Context as _;
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {} (run `utsig run` or `utsig sigma`)", path.display()))?;
        crate::files::parse_json(&text, path, "a cell's sigma")
    }
}
