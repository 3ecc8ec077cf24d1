//! Listed tables (signoff/pending's misses, signoff/left_out.toml's rows) against the cells of one run.

use crate::cell::kinds::describe;
use anyhow::{anyhow, bail, ensure, Result};

/// One listed table, CELL/RELATED->PIN/TIMING_TYPE/TABLE.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Listed {
    pub cell: String,
    pub related: String,
    pub pin: String,
    pub timing_type: String,
    pub table: String,
}

impl Listed {
    pub fn parse(item: &str) -> Result<Listed> {
        let form = || anyhow!("{item:?} is not CELL/RELATED->PIN/TIMING_TYPE/TABLE");
        let [cell, arc, timing_type, table] = item.split('/').collect::<Vec<_>>()[..] else { bail!(form()) };
        let (related, pin) = arc.split_once("->").ok_or_else(form)?;
        let parts = [cell, related, pin, timing_type, table];
        ensure!(parts.iter().all(|part| !part.is_empty() && !part.contains(char::is_whitespace)), form());
        Ok(Listed { cell: cell.into(), related: related.into(), pin: pin.into(), timing_type: timing_type.into(), table: table.into() })
    }
}

/// Whether this run judges a listed table.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Standing {
    Judged,
    NotJudged,
}

/// A table of a configured cell is judged by the check's own rules. A table of any other cell is
/// not judged in this run, provided the kit has the cell (`in_kit`) and Utsig's description of it
/// has the arc and the table. Every other row fails, so a misspelt row cannot pass as not judged.
pub fn standing(listed: &Listed, configured: &[String], in_kit: &dyn Fn(&str) -> Result<bool>) -> Result<Standing> {
    let cell = &listed.cell;
    if configured.contains(cell) {
        return Ok(Standing::Judged);
    }
    ensure!(in_kit(cell)?, "{cell} is neither configured in this run nor a cell of the kit");
    let kind = describe(cell).map_err(|error| anyhow!("{cell} is not configured in this run, and there is {error}"))?;
    let arc = kind
        .arcs
        .iter()
        .find(|arc| arc.related == listed.related && arc.pin == listed.pin && arc.timing_type.liberty() == listed.timing_type)
        .ok_or_else(|| anyhow!("{cell} has no arc {}->{} {}", listed.related, listed.pin, listed.timing_type))?;
    ensure!(
        arc.tables.iter().any(|table| table.liberty() == listed.table),
        "{cell} {}->{} {} has no table {} (it has {})",
        listed.related,
        listed.pin,
        listed.timing_type,
        listed.table,
        arc.tables.iter().map(|table| table.liberty()).collect::<Vec<_>>().join(", ")
    );
    Ok(Standing::NotJudged)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLKBUF: &str = "sky130_fd_sc_hd__clkbuf_4";
    const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_2";

    fn kit(cell: &str) -> Result<bool> {
        Ok([CLKBUF, DFRTP, "sky130_fd_sc_hd__inv_1"].contains(&cell))
    }

    fn of(item: &str, configured: &[&str]) -> Result<Standing> {
        let configured: Vec<String> = configured.iter().map(|cell| cell.to_string()).collect();
        standing(&Listed::parse(item)?, &configured, &kit)
    }

    #[test]
    fn a_row_splits_into_its_parts() {
        let listed = Listed::parse("sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/cell_fall").unwrap();
        assert_eq!((listed.cell.as_str(), listed.related.as_str(), listed.pin.as_str()), (DFRTP, "RESET_B", "Q"));
        assert_eq!((listed.timing_type.as_str(), listed.table.as_str()), ("clear", "cell_fall"));
        for garbled in ["", "c/A->X/combinational", "c/A->X/combinational/cell_rise/x", "c/AX/combinational/cell_rise", "c/->X/combinational/cell_rise", "c/A->X//cell_rise", "c/A->X/combinational/cell rise"] {
            let error = Listed::parse(garbled).unwrap_err().to_string();
            assert!(error.contains("is not CELL/RELATED->PIN/TIMING_TYPE/TABLE"), "{garbled:?}: {error}");
        }
    }

    #[test]
    fn cells_in_and_out_of_the_run() {
        let clear = "sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/cell_fall";
        let buffer = "sky130_fd_sc_hd__clkbuf_4/A->X/combinational/cell_fall";
        for configured in [&[CLKBUF][..], &[CLKBUF, DFRTP][..], &[DFRTP, CLKBUF][..], &[DFRTP][..]] {
            let expect = |cell: &str| if configured.contains(&cell) { Standing::Judged } else { Standing::NotJudged };
            assert_eq!(of(clear, configured).unwrap(), expect(DFRTP), "{configured:?}");
            assert_eq!(of(buffer, configured).unwrap(), expect(CLKBUF), "{configured:?}");
        }
        // a configured cell's row is left to the check, which knows its tables
        assert_eq!(of("sky130_fd_sc_hd__clkbuf_4/A->X/combinational/cel_fall", &[CLKBUF]).unwrap(), Standing::Judged);
    }

    #[test]
    fn a_row_out_of_the_run_must_name_a_described_arc_and_table() {
        let fails = |item: &str, wanted: &str| {
            let error = format!("{:#}", of(item, &[CLKBUF]).unwrap_err());
            assert!(error.contains(wanted), "{item}: {error}");
        };
        fails("sky130_fd_sc_hd__nokit_1/A->X/combinational/cell_fall", "neither configured in this run nor a cell of the kit");
        fails("sky130_fd_sc_hd__dfrtp2/RESET_B->Q/clear/cell_fall", "neither configured in this run nor a cell of the kit");
        fails("sky130_fd_sc_hd__inv_1/A->Y/combinational/cell_fall", "no description of cell sky130_fd_sc_hd__inv_1");
        fails("sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/preset/cell_fall", "has no arc RESET_B->Q preset");
        fails("sky130_fd_sc_hd__dfrtp_2/CLK->QN/rising_edge/cell_rise", "has no arc CLK->QN rising_edge");
        fails("sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/cell_rise", "has no table cell_rise (it has cell_fall, fall_transition)");
        fails("sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/cel_fall", "has no table cel_fall");
    }

    #[test]
    fn an_unreadable_kit_fails() {
        let broken = |_: &str| -> Result<bool> { bail!("reading LEF file /no/such.lef") };
        let listed = Listed::parse("sky130_fd_sc_hd__dfrtp_2/RESET_B->Q/clear/cell_fall").unwrap();
        assert!(standing(&listed, &[CLKBUF.to_string()], &broken).is_err());
    }
}
