//! `utsig check full-points`: the committed --full library against this run. Every sigma the
//! run computed must equal the full library's entry at that point to the written digits, and
//! every nominal table of the full library must equal the run's own library.

use crate::cell::arc::SigmaType;
use crate::kit::header::{self, SigmaValues, TableValues};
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
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {} (run `utsig run`)", path.display()))?;
        let sigma: CellSigma = serde_json::from_str(&text).with_context(|| format!("{} is not a cell's sigma", path.display()))?;
        let entries = compare_sigma(&sigma, &full_sigma)?;
        let points: usize = sigma.arcs.iter().map(|arc| arc.points.len()).sum();
        println!("{cell}: {entries} sigma entries at {points} points of this run equal the full library's to the written digits");
        compared.entries += entries;
    }
    compared.nominal_tables = compare_nominal(&own_nominal, &full_nominal, &config.cells)?;
    println!("{} nominal tables of {} equal the run's library", compared.nominal_tables, full_path.strip_prefix(&config.root).unwrap_or(&full_path).display());
    Ok(())
}
