//! signoff/left_out.toml: the LVF tables that an accuracy gate missed, each with its measured
//! error and the run that measured it. The writers leave them out of every shipped library, in
//! every mode, and write them only to the check-only library, where the gates judge them again.
//! The same rows stand in signoff/pending under `left-out:GATE:CELL/RELATED->PIN/TIMING_TYPE/TABLE`.

use crate::cell::model::CellModel;
use crate::liberty::TableKind;
use anyhow::{anyhow, bail, ensure, Context as _, Result};
use serde::Deserialize;
use std::path::Path;

/// The pending-list prefix of a left-out table.
pub const PENDING_PREFIX: &str = "left-out:";

/// The gates whose misses leave a table out.
pub const GATES: &[&str] = &["sigma"];

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ListFile {
    left_out: Vec<Row>,
}

/// One left-out table: the LVF of `table` (early and late) on one arc of one cell.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub cell: String,
    /// "related->pin timing_type", e.g. "RESET_B->Q clear"
    pub arc: String,
    /// The nominal table the LVF goes with: cell_rise, cell_fall, rise_transition or fall_transition
    pub table: String,
    pub gate: String,
    /// The measured error in words, with the point
    pub error: String,
    pub run: String,
}

impl Row {
    pub fn kind(&self) -> Result<TableKind> {
        TableKind::from_liberty(&self.table).ok_or_else(|| anyhow!("table {:?} is not cell_rise, cell_fall, rise_transition or fall_transition", self.table))
    }

    /// (related, pin, timing_type) of `arc`.
    pub fn arc_parts(&self) -> Result<(&str, &str, &str)> {
        arc_parts(&self.arc)
    }

    /// The row's key in signoff/pending.
    pub fn key(&self) -> Result<String> {
        let (related, pin, timing_type) = self.arc_parts()?;
        Ok(format!("{PENDING_PREFIX}{}:{}/{related}->{pin}/{timing_type}/{}", self.gate, self.cell, self.table))
    }

    /// Whether this row names the `kind` table of the arc.
    pub fn names(&self, cell: &str, related: &str, pin: &str, timing_type: &str, kind: TableKind) -> bool {
        self.cell == cell && self.arc_parts().is_ok_and(|parts| parts == (related, pin, timing_type)) && self.kind().is_ok_and(|own| own == kind)
    }
}

/// "CLK->Q rising_edge" as ("CLK", "Q", "rising_edge").
pub fn arc_parts(arc: &str) -> Result<(&str, &str, &str)> {
    let (pins, timing_type) = arc.split_once(' ').ok_or_else(|| anyhow!("arc {arc:?} is not \"RELATED->PIN TIMING_TYPE\""))?;
    let (related, pin) = pins.split_once("->").ok_or_else(|| anyhow!("arc {arc:?} is not \"RELATED->PIN TIMING_TYPE\""))?;
    ensure!(!related.is_empty() && !pin.is_empty() && !timing_type.is_empty() && !timing_type.contains(' '), "arc {arc:?} is not \"RELATED->PIN TIMING_TYPE\"");
    Ok((related, pin, timing_type))
}

/// The list at `path`. A missing or garbled file fails, and so does a row with an unknown
/// gate or table, an arc that is not "RELATED->PIN TIMING_TYPE", an empty error or run, or a
/// table listed twice.
pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}, the list of left-out tables (an empty list is `left_out = []`)", path.display()))?;
    parse(&text).with_context(|| path.display().to_string())
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let file: ListFile = toml::from_str(text).map_err(|error| anyhow!("{}", error.to_string().trim_end()))?;
    let mut keys: Vec<String> = Vec::new();
    for (at, row) in file.left_out.iter().enumerate() {
        let what = format!("row {at} ({} {} {})", row.cell, row.arc, row.table);
        ensure!(GATES.contains(&row.gate.as_str()), "{what}: gate {:?} is not one of {GATES:?}", row.gate);
        row.kind().with_context(|| what.clone())?;
        let key = row.key().with_context(|| what.clone())?;
        ensure!(!row.error.trim().is_empty(), "{what}: no measured error");
        ensure!(!row.run.trim().is_empty(), "{what}: no run");
        if keys.contains(&key) {
            bail!("{what}: the table is listed twice");
        }
        keys.push(key);
    }
    Ok(file.left_out)
}

/// The left-out keys of a pending list's text.
pub fn pending_keys(pending: &str) -> Vec<String> {
    pending.lines().filter_map(|line| line.split_whitespace().next()).filter(|key| key.starts_with(PENDING_PREFIX)).map(str::to_string).collect()
}

/// Every row stands in signoff/pending by its key, and every left-out key there is a row.
pub fn check_pending(rows: &[Row], pending: &str) -> Result<()> {
    let listed = pending_keys(pending);
    let mut errors = Vec::new();
    let mut keys = Vec::new();
    for row in rows {
        let key = row.key()?;
        if !listed.contains(&key) {
            errors.push(format!("{key} is left out in signoff/left_out.toml but has no row in signoff/pending"));
        }
        keys.push(key);
    }
    for key in listed.iter().filter(|key| !keys.contains(key)) {
        errors.push(format!("{key} stands in signoff/pending but signoff/left_out.toml does not list it"));
    }
    if !errors.is_empty() {
        bail!("the left-out list and signoff/pending disagree:\n{}", errors.join("\n"));
    }
    Ok(())
}

/// Take the listed LVF tables (early and late) out of a cell's model; gives the keys of what was
/// taken out. A listed table of this cell whose arc has no timing group fails; one whose group
/// carries no LVF (a cell run by points) has nothing to take out.
pub fn apply(rows: &[Row], model: &mut CellModel) -> Result<Vec<String>> {
    let mut removed = Vec::new();
    for row in rows.iter().filter(|row| row.cell == model.name) {
        let (related, pin, timing_type) = row.arc_parts()?;
        let kind = row.kind()?;
        let group = model
            .pins
            .iter_mut()
            .filter(|own| own.name == pin)
            .flat_map(|own| own.timing.iter_mut())
            .find(|group| group.related_pin == related && group.timing_type.liberty() == timing_type)
            .ok_or_else(|| anyhow!("{}: signoff/left_out.toml lists {} {}, which has no timing group", model.name, row.arc, row.table))?;
        let before = group.sigma_tables.len();
        group.sigma_tables.retain(|table| table.kind != kind);
        if group.sigma_tables.len() != before {
            removed.push(row.key()?);
        }
    }
    Ok(removed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::model::{SigmaTable, TimingGroup};
    use crate::liberty::{SigmaType, Table2, TimingSense, TimingType};

    const ROW: &str = "[[left_out]]\ncell = \"sky130_fd_sc_hd__dfrtp_2\"\narc = \"RESET_B->Q clear\"\ntable = \"fall_transition\"\ngate = \"sigma\"\nerror = \"late 11.2% past 10% at slew 0.2, load 0.03\"\nrun = \"utsig run --full at abc1234\"\n";

    #[test]
    fn a_row_and_its_pending_key() {
        let rows = parse(ROW).unwrap();
        assert_eq!(rows[0].key().unwrap(), "left-out:sigma:sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/fall_transition");
        assert!(rows[0].names("sky130_fd_sc_hd__dfrtp_2", "RESET_B", "Q", "clear", TableKind::FallTransition));
        assert!(!rows[0].names("sky130_fd_sc_hd__dfrtp_2", "RESET_B", "Q", "clear", TableKind::CellFall));
        assert!(parse("left_out = []").unwrap().is_empty());
    }

    #[test]
    fn garbled_lists_fail() {
        assert!(parse("").is_err());
        assert!(parse(&ROW.replace("fall_transition", "fall_slew")).is_err());
        assert!(parse(&ROW.replace("\"sigma\"", "\"pocv\"")).is_err());
        assert!(parse(&ROW.replace("RESET_B->Q clear", "RESET_B Q clear")).is_err());
        assert!(parse(&ROW.replace("late 11.2% past 10% at slew 0.2, load 0.03", " ")).is_err());
        assert!(parse(&format!("{ROW}{ROW}")).unwrap_err().to_string().contains("listed twice"));
        assert!(parse(&format!("{ROW}colour = \"red\"\n")).is_err());
        assert!(read(Path::new("/nonexistent/left_out.toml")).unwrap_err().to_string().contains("left_out = []"));
    }

    #[test]
    fn the_list_and_pending_must_agree_both_ways() {
        let rows = parse(ROW).unwrap();
        let pending = "# rows\nleft-out:sigma:sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/fall_transition  late 11.2% past 10%\n";
        check_pending(&rows, pending).unwrap();
        assert!(check_pending(&rows, "# none\n").unwrap_err().to_string().contains("has no row in signoff/pending"));
        assert!(check_pending(&[], pending).unwrap_err().to_string().contains("does not list it"));
        check_pending(&[], "spec:pocv-file  not built\n").unwrap();
    }

    fn model() -> CellModel {
        let table = Table2 { index_1: vec![0.1, 0.2], index_2: vec![0.01], values: vec![vec![0.3], vec![0.4]] };
        let sigma = |kind, sigma_type| SigmaTable { kind, sigma_type, table: table.clone() };
        let group = TimingGroup {
            related_pin: "RESET_B".into(),
            timing_type: TimingType::Clear,
            timing_sense: TimingSense::PositiveUnate,
            tables: vec![(TableKind::CellFall, table.clone()), (TableKind::FallTransition, table.clone())],
            sigma_tables: vec![
                sigma(TableKind::CellFall, SigmaType::Early),
                sigma(TableKind::CellFall, SigmaType::Late),
                sigma(TableKind::FallTransition, SigmaType::Early),
                sigma(TableKind::FallTransition, SigmaType::Late),
            ],
        };
        let mut model: CellModel = serde_json::from_str(include_str!("../tests/cases/write/dfrtp_1.json")).unwrap();
        model.name = "sky130_fd_sc_hd__dfrtp_2".into();
        let q = model.pins.iter_mut().find(|pin| pin.name == "Q").unwrap();
        q.timing = vec![group];
        model
    }

    #[test]
    fn apply_takes_out_both_sides_of_the_listed_table_only() {
        let rows = parse(ROW).unwrap();
        let mut cell = model();
        assert_eq!(apply(&rows, &mut cell).unwrap(), ["left-out:sigma:sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/fall_transition"]);
        let left: Vec<_> = cell.pins.iter().flat_map(|pin| &pin.timing).flat_map(|group| &group.sigma_tables).map(|table| (table.kind, table.sigma_type)).collect();
        assert_eq!(left, [(TableKind::CellFall, SigmaType::Early), (TableKind::CellFall, SigmaType::Late)]);

        // another cell's row takes nothing; a row whose arc the cell lacks fails
        let mut other = model();
        other.name = "sky130_fd_sc_hd__clkbuf_4".into();
        assert!(apply(&rows, &mut other).unwrap().is_empty());
        let wrong = parse(&ROW.replace("RESET_B->Q clear", "CLK->Q rising_edge")).unwrap();
        assert!(apply(&wrong, &mut model()).unwrap_err().to_string().contains("has no timing group"));
    }
}
