//! `utsig check mean`: at each arc's smallest-load gate point, the Monte Carlo mean of every delay
//! and transition against the written nominal, interpolated from the written Liberty. The Monte
//! Carlo decks include the extracted netlist verbatim while the nominal tables come through the
//! characteriser's reader, so a fault in the reader (a transistor read at the wrong size) shows
//! here, where the load is smallest and a cell's own devices weigh most.

use crate::config::Place;
use crate::files::write_atomically;
use crate::kit::header::{self, TableValues};
use crate::mc::gate::{self, CellGate, PointGate};
use crate::run::Context;
use anyhow::{anyhow, bail, ensure, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// The bound: 3 standard errors of the mean plus 2% of the written nominal. The standard errors
/// cover the 200 samples' own scatter. The 2% covers what moves a correct cell's mean off the
/// written table at an off-grid slew: the table's interpolation along slew at its first load
/// column and the mean's shift from the response's curvature (both measured in reports/).
/// A clock inverter of twice its length moves sdfxtp_1's CLK->Q by 8% at 0.5 fF, far past it.
pub const MEAN_ERRORS: f64 = 3.0;
pub const MEAN_SHARE: f64 = 0.02;

/// MEAN_ERRORS sigma / sqrt(n) + MEAN_SHARE |nominal|, in the unit of the values.
pub fn bound(sigma: f64, samples: usize, nominal: f64) -> f64 {
    MEAN_ERRORS * sigma / (samples as f64).sqrt() + MEAN_SHARE * nominal.abs()
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct MeanJudged {
    pub cell: String,
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    pub table: String,
    pub side_state: String,
    pub written: f64,
    pub mean: f64,
    pub sigma: f64,
    pub samples: usize,
    /// The Monte Carlo deck's own nominal (mismatch off)
    pub monte_carlo_nominal: f64,
    pub error: f64,
    pub bound: f64,
    pub pass: bool,
}

/// The written nominal of a table at a point, by the table's own interpolation.
pub fn written_nominal(tables: &BTreeMap<String, Vec<TableValues>>, cell: &str, point: &PointGate, table: &str) -> Result<f64> {
    let found = tables
        .get(cell)
        .ok_or_else(|| anyhow!("the written library has no cell {cell}"))?
        .iter()
        .find(|one| one.grid.pin == point.pin && one.grid.related_pin == point.related && one.grid.timing_type == point.timing_type.liberty() && one.grid.table == table)
        .ok_or_else(|| anyhow!("the written library has no {table} table of {cell} {}", point.arc()))?;
    let values = crate::liberty::Table2 { index_1: found.grid.index_1.clone(), index_2: found.grid.index_2.clone(), values: found.values.clone() };
    crate::table::at(&values, point.slew, point.load)
}

/// Judge every smallest-load point of a cell.
pub fn judge_cell(cell: &CellGate, tables: &BTreeMap<String, Vec<TableValues>>) -> Result<Vec<MeanJudged>> {
    let mut found = Vec::new();
    for point in cell.points.iter().filter(|point| point.place == Place::SmallestLoad) {
        for kind_gate in &point.kinds {
            let kind = kind_gate.kind;
            let (_, values, _) = point.samples_of(kind)?;
            let (mean, sigma) = crate::mc::stats::mean_sigma(values)?;
            let written = written_nominal(tables, &cell.cell, point, kind.liberty())?;
            let monte_carlo_nominal = point.nominal_of(kind).with_context(|| cell.cell.clone())?;
            let limit = bound(sigma, values.len(), written);
            let error = mean - written;
            found.push(MeanJudged {
                cell: cell.cell.clone(),
                arc: point.arc(),
                slew: point.slew,
                load: point.load,
                table: kind.liberty().to_string(),
                side_state: kind_gate.side_state.clone(),
                written,
                mean,
                sigma,
                samples: values.len(),
                monte_carlo_nominal,
                error,
                bound: limit,
                pass: error.abs() <= limit,
            });
        }
    }
    Ok(found)
}

pub fn command(config_path: &Path) -> Result<()> {
    let context = Context::open(config_path, None)?;
    context.config.gate.as_ref().context("utsig.toml has no [gate] table, whose smallest-load points the mean check judges")?;
    let ps = 1e-12 / context.header.units.time_s;
    let folder = gate::folder(&context.config.build, &context.config.corner);
    let mut judged = Vec::new();
    let mut unjudged: Vec<String> = Vec::new();
    let mut library_path = None;
    for cell in &context.config.cells {
        let found = CellGate::read(&folder.join(format!("{cell}.json")))?;
        let path = context.library_path_of(found.full);
        ensure!(library_path.as_ref().is_none_or(|known| *known == path), "the gate files come from different runs: some from `utsig run --full`, some from `utsig run`");
        let tables = header::read_written_tables(&path).with_context(|| format!("the run's library {}", path.display()))?;
        let own = judge_cell(&found, &tables)?;
        // CI takes one point of a cell run by points, inside its table
        if own.is_empty() {
            ensure!(!found.full, "{cell}: the --full run has no smallest-load point");
            unjudged.push(cell.clone());
        }
        judged.extend(own);
        library_path = Some(path);
    }
    ensure!(!judged.is_empty(), "no cell of this run has a smallest-load point, so no mean is judged");
    println!("{:<10} {:<20} {:>9} {:>8} {:<16} {:>11} {:>11} {:>11} {:>9} {:>9} {:>9}  verdict", "cell", "arc", "slew", "load", "table", "written ps", "mean ps", "mm off ps", "error ps", "error %", "bound ps");
    for one in &judged {
        println!(
            "{:<10} {:<20} {:>9.5} {:>8.5} {:<16} {:>11.3} {:>11.3} {:>11.3} {:>9.3} {:>9.2} {:>9.3}  {}",
            one.cell.trim_start_matches("sky130_fd_sc_hd__"),
            one.arc,
            one.slew,
            one.load,
            one.table,
            one.written / ps,
            one.mean / ps,
            one.monte_carlo_nominal / ps,
            one.error / ps,
            100.0 * one.error / one.written,
            one.bound / ps,
            if one.pass { "pass" } else { "MISS" }
        );
    }
    write_atomically(&folder.join("mean.json"), &serde_json::to_string_pretty(&judged)?)?;
    let misses: Vec<String> = judged
        .iter()
        .filter(|one| !one.pass)
        .map(|one| format!("{} {} {} at slew {}, load {}: Monte Carlo mean {:.3} ps against the written nominal {:.3} ps, {:.3} ps off, past the bound of {:.3} ps", one.cell, one.arc, one.table, one.slew, one.load, one.mean / ps, one.written / ps, one.error / ps, one.bound / ps))
        .collect();
    if !misses.is_empty() {
        bail!("the Monte Carlo mean misses the written nominal:\n{}", misses.join("\n"));
    }
    println!("Monte Carlo mean: {} tables at the smallest load within 3 standard errors plus 2% of the written nominal", judged.len());
    if !unjudged.is_empty() {
        println!("not judged in this run: {}, whose one gate point in `utsig run` lies inside its tables; `utsig run --full` judges its smallest-load points", unjudged.join(", "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::model::CellModel;
    use crate::liberty::{TableKind, TimingType};
    use crate::mc::gate::{KindGate, StateNominal, StateSamples};
    use crate::sigma::rss::Spread;
    use crate::sigma::KindSigma;

    const CELL: &str = "sky130_fd_sc_hd__buf_1";

    fn tables() -> BTreeMap<String, Vec<TableValues>> {
        let model: CellModel = serde_json::from_str(include_str!("../../tests/cases/write/buf_1.json")).unwrap();
        let text = crate::write::liberty::write_library(&crate::write::liberty::tests::header(), &[model]).unwrap();
        header::parse_written_tables(&text, "test").unwrap()
    }

    /// Samples at slew 0.1, the smallest load, spread +-1 around `centre`: sigma of 200 values
    /// alternating centre - 1 and centre + 1 is sqrt(200 / 199).
    fn cell(centre: f64, place: Place) -> CellGate {
        let values: Vec<f64> = (0..200).map(|at| centre + if at % 2 == 0 { -1e-3 } else { 1e-3 }).collect();
        let spread = Spread { late: 0.0, early: 0.0, late_parts: Vec::new(), early_parts: Vec::new(), kept: Vec::new(), kept_variance: 1.0 };
        let kind = KindGate { kind: TableKind::CellRise, side_state: String::new(), steps_at: (0.1, 0.0005), sensitivity: KindSigma { kind: TableKind::CellRise, side_state: String::new(), nominal: centre, steps: Vec::new(), spread } };
        let point = PointGate {
            related: "A".into(),
            pin: "X".into(),
            timing_type: TimingType::Combinational,
            place,
            slew: 0.1,
            load: 0.0005,
            nominal: vec![StateNominal { side_state: String::new(), values: vec![(TableKind::CellRise, centre)] }],
            samples: vec![StateSamples { side_state: String::new(), seeds: (1..=200).collect(), draws: vec![vec![0.0]; 200], values: vec![(TableKind::CellRise, values)] }],
            kinds: vec![kind],
        };
        CellGate { cell: CELL.into(), corner: "tt".into(), full: false, k: 1.0, devices: Vec::new(), draw_names: Vec::new(), points: vec![point] }
    }

    #[test]
    fn the_bound_just_either_side() {
        let tables = tables();
        let written = written_nominal(&tables, CELL, &cell(0.0, Place::SmallestLoad).points[0], "cell_rise").unwrap();
        let sigma = 1e-3 * (200.0f64 / 199.0).sqrt();
        let limit = bound(sigma, 200, written);
        assert!((limit - (3.0 * sigma / 200.0f64.sqrt() + 0.02 * written)).abs() < 1e-15);
        for sign in [1.0, -1.0] {
            assert!(judge_cell(&cell(written + sign * 0.99 * limit, Place::SmallestLoad), &tables).unwrap()[0].pass, "{sign}");
            assert!(!judge_cell(&cell(written + sign * 1.01 * limit, Place::SmallestLoad), &tables).unwrap()[0].pass, "{sign}");
        }
        // a clock inverter of twice its length: 8% slow
        assert!(!judge_cell(&cell(1.08 * written, Place::SmallestLoad), &tables).unwrap()[0].pass);
    }

    #[test]
    fn the_written_nominal_by_interpolation_along_slew() {
        // buf_1's cell_rise at the first load column, read at slew 0.1 between 0.01 and 0.2
        let tables = tables();
        let found = tables[CELL].iter().find(|one| one.grid.table == "cell_rise").unwrap();
        let (low, high) = (found.values[0][0], found.values[1][0]);
        let share = (0.1 - 0.01) / (0.2 - 0.01);
        let written = written_nominal(&tables, CELL, &cell(0.0, Place::SmallestLoad).points[0], "cell_rise").unwrap();
        assert!((written - (low + share * (high - low))).abs() < 1e-12, "{written}");
    }

    #[test]
    fn only_the_smallest_load_is_judged_and_a_missing_table_fails() {
        let tables = tables();
        assert!(judge_cell(&cell(0.1, Place::Inside), &tables).unwrap().is_empty());
        let mut other = tables.clone();
        other.get_mut(CELL).unwrap().retain(|one| one.grid.table != "cell_rise");
        assert!(judge_cell(&cell(0.1, Place::SmallestLoad), &other).is_err());
        assert!(judge_cell(&cell(0.1, Place::SmallestLoad), &BTreeMap::new()).is_err());
    }
}
