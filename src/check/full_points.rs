//! `utsig check full-points`: the committed --full library against this run. Every sigma the
//! run computed must equal the full library's entry at that point to the written digits, and
//! every nominal table of the full library must equal the run's own library.

use crate::kit::header::{self, SigmaValues, TableValues};
use crate::liberty::SigmaType;
use crate::sigma::CellSigma;
use crate::write::liberty::liberty_number;
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Points compared and entries that differ, for the printout.
#[derive(Debug, Default, PartialEq)]
pub struct Compared {
    pub entries: usize,
    pub nominal_tables: usize,
}

/// Each computed early and late sigma of `sigma` against the full library's tables.
pub fn compare_sigma(sigma: &CellSigma, full: &BTreeMap<String, Vec<SigmaValues>>) -> Result<usize> {
    let mut errors = Vec::new();
    let mut entries = 0;
    for arc in &sigma.arcs {
        for point in &arc.points {
            for values in &point.values {
                let found = header::early_and_late(full, &sigma.cell, &arc.related, &arc.pin, arc.timing_type, values.kind);
                let (early, late) = match found {
                    Ok(pair) => pair,
                    Err(error) => {
                        errors.push(format!("{error:#}"));
                        continue;
                    }
                };
                for (table, sigma_type, ours) in [(early, SigmaType::Early, values.spread.early), (late, SigmaType::Late, values.spread.late)] {
                    let at = format!("{} {}->{} {} {} {} at slew {}, load {}", sigma.cell, arc.related, arc.pin, arc.timing_type, values.kind, sigma_type.liberty(), point.slew, point.load);
                    let Ok((i, j)) = crate::table::written_position(&table.grid.index_1, &table.grid.index_2, point.slew, point.load) else {
                        errors.push(format!("{at}: the point is not on the full library's grid"));
                        continue;
                    };
                    let theirs = table.values[i][j];
                    entries += 1;
                    if liberty_number(ours) != liberty_number(theirs) {
                        errors.push(format!("{at}: this run gives {}, the full library holds {}", liberty_number(ours), liberty_number(theirs)));
                    }
                }
            }
        }
    }
    if !errors.is_empty() {
        bail!("{} of the full library's entries are not reproduced:\n{}", errors.len(), errors.join("\n"));
    }
    Ok(entries)
}

/// Every nominal table of the full library against the run's own library, value by value.
pub fn compare_nominal(ours: &BTreeMap<String, Vec<TableValues>>, full: &BTreeMap<String, Vec<TableValues>>, cells: &[String]) -> Result<usize> {
    let mut errors = Vec::new();
    let mut count = 0;
    for cell in cells {
        let mine = ours.get(cell).ok_or_else(|| anyhow!("the run's library has no cell {cell}"))?;
        let theirs = full.get(cell).ok_or_else(|| anyhow!("the full library has no cell {cell}"))?;
        if mine.len() != theirs.len() {
            errors.push(format!("{cell}: {} nominal tables in the run's library, {} in the full library", mine.len(), theirs.len()));
            continue;
        }
        for table in mine {
            count += 1;
            let same = theirs.iter().find(|other| other.grid == table.grid);
            match same {
                Some(other) if other.values == table.values => {}
                Some(_) => errors.push(format!("{cell} {}->{} {} {}: the values differ", table.grid.related_pin, table.grid.pin, table.grid.timing_type, table.grid.table)),
                None => errors.push(format!("{cell} {}->{} {} {}: the full library has no table on this grid", table.grid.related_pin, table.grid.pin, table.grid.timing_type, table.grid.table)),
            }
        }
    }
    if !errors.is_empty() {
        bail!("the full library's nominal tables are not the run's:\n{}", errors.join("\n"));
    }
    Ok(count)
}

pub fn command(config_path: &Path) -> Result<()> {
    let config = crate::config::load(config_path)?;
    let stem = crate::config::liberty_stem(&config.corner)?;
    let name = crate::write::liberty::library_file_name(stem);
    let full_path = config.root.join("lib").join(format!("{}-full", config.corner)).join(&name);
    let own_path = config.build.join("lib").join(&config.corner).join(&name);
    let full_sigma = header::read_written_sigma_tables(&full_path).with_context(|| format!("the committed full library {}", full_path.display()))?;
    let full_nominal = header::read_written_tables(&full_path)?;
    let own_nominal = header::read_written_tables(&own_path).with_context(|| format!("the run's library {}", own_path.display()))?;
    let mut compared = Compared::default();
    for cell in &config.cells {
        let path = config.build.join("sigma").join(&config.corner).join(format!("{cell}.json"));
        let sigma = CellSigma::read(&path)?;
        let entries = compare_sigma(&sigma, &full_sigma)?;
        let points: usize = sigma.arcs.iter().map(|arc| arc.points.len()).sum();
        println!("{cell}: {entries} sigma entries at {points} points of this run equal the full library's to the written digits");
        compared.entries += entries;
    }
    compared.nominal_tables = compare_nominal(&own_nominal, &full_nominal, &config.cells)?;
    println!("{} nominal tables of {} equal the run's library", compared.nominal_tables, full_path.strip_prefix(&config.root).unwrap_or(&full_path).display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::header::Grid;
    use crate::liberty::{TableKind, TimingType};
    use crate::sigma::rss::Spread;
    use crate::sigma::{ArcSigma, KindSigma, PointSigma};

    fn grid(table: &str) -> Grid {
        Grid { pin: "Q".into(), related_pin: "CLK".into(), timing_type: "rising_edge".into(), table: table.into(), index_1: vec![0.01, 0.0984765], index_2: vec![0.001, 0.1] }
    }

    fn full(late: f64) -> BTreeMap<String, Vec<SigmaValues>> {
        let table = |sigma_type, corner| SigmaValues { grid: grid("ocv_sigma_cell_fall"), kind: TableKind::CellFall, sigma_type, values: vec![vec![0.1, 0.2], vec![0.3, corner]] };
        BTreeMap::from([("sky130_fd_sc_hd__dfrtp_2".to_string(), vec![table(SigmaType::Early, 0.0012345678912), table(SigmaType::Late, late)])])
    }

    #[allow(clippy::excessive_precision)]
    fn by_points(early: f64, late: f64, slew: f64) -> CellSigma {
        let spread = Spread { late, early, late_parts: Vec::new(), early_parts: Vec::new(), kept: Vec::new(), kept_variance: 1.0 };
        let point = PointSigma { slew, load: 0.1, values: vec![KindSigma { kind: TableKind::CellFall, side_state: String::new(), nominal: 0.4, steps: Vec::new(), spread }] };
        CellSigma {
            cell: "sky130_fd_sc_hd__dfrtp_2".into(),
            corner: "tt".into(),
            k: 1.0,
            screen_delay: 0.0,
            screen_transition: 0.0,
            devices: Vec::new(),
            arcs: vec![ArcSigma { related: "CLK".into(), pin: "Q".into(), timing_type: TimingType::RisingEdge, index_1: vec![0.01, 0.09847649999999999], index_2: vec![0.001, 0.1], full: false, around: (0.05, 0.05), points: vec![point] }],
        }
    }

    #[test]
    #[allow(clippy::excessive_precision)]
    fn a_point_reproduces_the_full_library_to_the_written_digits() {
        // 0.0012345678912 is written 0.001234567891; the slew matches by its written digits
        let sigma = by_points(0.00123456789104, 0.0023456789012, 0.09847649999999999);
        assert_eq!(compare_sigma(&sigma, &full(0.0023456789012)).unwrap(), 2);
    }

    #[test]
    fn an_entry_one_digit_off_fails_in_either_side() {
        let error = compare_sigma(&by_points(0.001234567892, 0.0023456789012, 0.0984765), &full(0.0023456789012)).unwrap_err().to_string();
        assert!(error.contains("cell_fall early") && error.contains("0.001234567892"), "{error}");
        let error = compare_sigma(&by_points(0.0012345678912, 0.0023456789012, 0.0984765), &full(0.002345678902)).unwrap_err().to_string();
        assert!(error.contains("cell_fall late"), "{error}");
    }

    #[test]
    fn a_point_off_the_full_grid_or_a_missing_cell_fails() {
        assert!(compare_sigma(&by_points(0.0012345678912, 0.0023456789012, 0.05), &full(0.0023456789012)).unwrap_err().to_string().contains("not on the full library's grid"));
        assert!(compare_sigma(&by_points(0.0012345678912, 0.0023456789012, 0.0984765), &BTreeMap::new()).is_err());
    }

    #[test]
    fn nominal_tables_must_match_value_for_value() {
        let table = |value: f64| TableValues { grid: grid("cell_fall"), values: vec![vec![0.1, 0.2], vec![0.3, value]] };
        let cells = ["sky130_fd_sc_hd__dfrtp_2".to_string()];
        let ours = BTreeMap::from([(cells[0].clone(), vec![table(0.4)])]);
        assert_eq!(compare_nominal(&ours, &ours.clone(), &cells).unwrap(), 1);
        let other = BTreeMap::from([(cells[0].clone(), vec![table(0.41)])]);
        assert!(compare_nominal(&ours, &other, &cells).unwrap_err().to_string().contains("values differ"));
        assert!(compare_nominal(&ours, &BTreeMap::new(), &cells).is_err());
        let more = BTreeMap::from([(cells[0].clone(), vec![table(0.4), table(0.4)])]);
        assert!(compare_nominal(&ours, &more, &cells).is_err());
    }
}
