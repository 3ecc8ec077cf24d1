//! `utsig check side-states`: where an arc has several side states, the written Liberty table
//! must hold at every point the largest of the states' own tables, which the characteriser
//! records in build/char/CORNER/CELL.json. The states expected are the cell description's.

use crate::cell::characterise::{conditions, Characterised, StateTable, TableNotes};
use crate::cell::kinds::{describe, CellKind};
use crate::cell::stimulus::{arc_sequences, Conditions};
use crate::config;
use crate::kit::header::{self, TableValues};
use crate::kit::paths::Kit;
use crate::write::liberty::{library_file_name, SIGNIFICANT_DIGITS};
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

/// What a passing check compared.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Compared {
    pub tables: usize,
    pub values: usize,
}

/// How far a written number may be from `value` through the writer's rounding alone.
fn rounding(value: f64) -> f64 {
    if value == 0.0 {
        return 0.0;
    }
    let exponent = value.abs().log10().floor() as i32;
    let decimals = (SIGNIFICANT_DIGITS - 1 - exponent).max(1);
    0.5 * 10f64.powi(-decimals) + 4.0 * f64::EPSILON * value.abs()
}

fn same_index(written: &[f64], own: &[f64]) -> bool {
    written.len() == own.len() && written.iter().zip(own).all(|(w, o)| (w - o).abs() <= rounding(*o))
}

fn well_formed(table: &StateTable) -> bool {
    let t = &table.table;
    t.values.len() == t.index_1.len() && t.values.iter().all(|row| row.len() == t.index_2.len() && row.iter().all(|v| v.is_finite()))
}

/// Compare the written tables of one cell with its characterised notes. Every problem is
/// listed: a missing table or state, a grid that differs, and each point whose written value
/// is not the slowest state's.
pub fn check_cell(kind: &CellKind, notes: &[TableNotes], written: &[TableValues], conditions: &Conditions) -> Result<Compared> {
    let mut problems = Vec::new();
    let mut compared = Compared::default();
    for arc in &kind.arcs {
        let arc_name = format!("{}->{} {}", arc.related, arc.pin, arc.timing_type);
        for table_kind in arc.tables {
            let at = format!("{} {arc_name} {table_kind}", kind.name);
            let Some(table) = written.iter().find(|t| {
                t.grid.pin == arc.pin && t.grid.related_pin == arc.related && t.grid.timing_type == arc.timing_type.liberty() && t.grid.table == table_kind.liberty()
            }) else {
                problems.push(format!("{at}: the written library has no such table"));
                continue;
            };
            let (Some(&slew), Some(&load)) = (table.grid.index_1.first(), table.grid.index_2.first()) else {
                problems.push(format!("{at}: the written table lacks a slew or a load axis"));
                continue;
            };
            let states: Vec<String> = arc_sequences(kind, arc, slew, load, conditions)?.into_iter().map(|sequence| sequence.side_state).collect();
            if states.len() < 2 {
                continue;
            }

            // The states' own tables
            let Some(note) = notes.iter().find(|note| note.arc == arc_name && note.table == table_kind.liberty()) else {
                problems.push(format!("{at}: the characterised cell has no notes of this table"));
                continue;
            };
            let mut own: Vec<&StateTable> = Vec::new();
            for state in &states {
                match note.state_tables.iter().filter(|found| &found.state == state).collect::<Vec<_>>()[..] {
                    [one] => own.push(one),
                    [] => problems.push(format!("{at}: no table of side state {state}")),
                    _ => problems.push(format!("{at}: side state {state} has more than one table")),
                }
            }
            for extra in note.state_tables.iter().filter(|found| !states.contains(&found.state)) {
                problems.push(format!("{at}: a table of side state {:?}, which the cell's description does not have", extra.state));
            }
            if own.len() != states.len() {
                continue;
            }
            let mut usable = true;
            for state in &own {
                if !well_formed(state) {
                    problems.push(format!("{at}: the table of side state {} is garbled (its values do not fit its indexes, or one is not finite)", state.state));
                    usable = false;
                } else if !same_index(&table.grid.index_1, &state.table.index_1) || !same_index(&table.grid.index_2, &state.table.index_2) {
                    problems.push(format!(
                        "{at}: side state {} is on another grid (index_1 {:?}, index_2 {:?}) than the written table (index_1 {:?}, index_2 {:?})",
                        state.state, state.table.index_1, state.table.index_2, table.grid.index_1, table.grid.index_2
                    ));
                    usable = false;
                }
            }
            if !usable {
                continue;
            }

            // Point by point
            for (i, slew) in table.grid.index_1.iter().enumerate() {
                for (j, load) in table.grid.index_2.iter().enumerate() {
                    let values: Vec<(&str, f64)> = own.iter().map(|state| (state.state.as_str(), state.table.values[i][j])).collect();
                    let slowest = values.iter().map(|(_, value)| *value).fold(f64::NEG_INFINITY, f64::max);
                    let found = table.values[i][j];
                    if (found - slowest).abs() > rounding(slowest) {
                        let listed: Vec<String> = values.iter().map(|(state, value)| format!("{state} {value}")).collect();
                        problems.push(format!(
                            "{at} at slew {slew}, load {load} (index {i}, {j}): written {found} is not the slowest side state's {slowest} ({})",
                            listed.join(", ")
                        ));
                    }
                    compared.values += 1;
                }
            }
            compared.tables += 1;
        }
    }
    if !problems.is_empty() {
        bail!("{} problem(s) with the side states of {}:\n{}", problems.len(), kind.name, problems.join("\n"));
    }
    Ok(compared)
}

/// Check every configured cell's build/char/CORNER/CELL.json against the corner's written
/// library. Comparing nothing at all fails, as that would pass whatever was written.
pub fn check_build(build: &Path, corner: &str, stem: &str, cells: &[String], conditions: &Conditions) -> Result<Compared> {
    let library = build.join("lib").join(corner).join(library_file_name(stem));
    let written = header::read_written_tables(&library)?;
    let mut total = Compared::default();
    for cell in cells {
        let path = build.join("char").join(corner).join(format!("{cell}.json"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let found: Characterised = crate::files::parse_json(&text, &path, "a characterised cell")?;
        let kind = describe(cell)?;
        let tables = written.get(cell).ok_or_else(|| anyhow!("{} has no cell {cell}", library.display()))?;
        let compared = check_cell(&kind, &found.notes, tables, conditions).with_context(|| format!("{} against {}", path.display(), library.display()))?;
        total.tables += compared.tables;
        total.values += compared.values;
    }
    if total.tables == 0 {
        bail!("no configured cell has an arc with several side states, so nothing was compared");
    }
    Ok(total)
}

/// The command: the configuration's corner and cells.
pub fn command(config_path: &Path) -> Result<()> {
    let config = config::load(config_path)?;
    let kit = Kit::open(&config.pdk_root, &config.pdk)?;
    let stem = config::liberty_stem(&config.corner)?;
    let (vdd, _) = config::corner_voltage_temp(&config.corner)?;
    let header = header::read_header(&kit.liberty(stem))?;
    let compared = check_build(&config.build, &config.corner, stem, &config.cells, &conditions(&header, vdd, config.transient.nominal))?;
    println!(
        "side states: {} written values of {} tables are the slowest of their side states",
        compared.values, compared.tables
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::characterise::StateTable;
    use crate::cell::model::CellModel;
    use crate::cell::stimulus::tests::kit_like;
    use crate::kit::header::Grid;
    use crate::liberty::{Table2, TimingType};

    const STATES: [&str; 4] = ["CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0", "CLK=1 D=1"];
    const INDEX_1: [f64; 2] = [0.01, 0.5];
    const INDEX_2: [f64; 2] = [0.001, 0.05];

    fn clear_only() -> CellKind {
        let mut kind = describe("sky130_fd_sc_hd__dfrtp_2").unwrap();
        kind.arcs.retain(|arc| arc.timing_type == TimingType::Clear);
        kind
    }

    fn table2(values: [[f64; 2]; 2]) -> Table2 {
        Table2 { index_1: INDEX_1.to_vec(), index_2: INDEX_2.to_vec(), values: values.iter().map(|row| row.to_vec()).collect() }
    }

    fn written(related: &str, timing_type: &str, table: &str, values: [[f64; 2]; 2]) -> TableValues {
        let grid = Grid { pin: "Q".into(), related_pin: related.into(), timing_type: timing_type.into(), table: table.into(), index_1: INDEX_1.to_vec(), index_2: INDEX_2.to_vec() };
        TableValues { grid, values: values.iter().map(|row| row.to_vec()).collect() }
    }

    /// The clear arc's notes and written tables, both tables alike: each state's values and the written ones.
    fn clear_case(states: [[[f64; 2]; 2]; 4], shown: [[f64; 2]; 2]) -> (Vec<TableNotes>, Vec<TableValues>) {
        let mut notes = Vec::new();
        let mut tables = Vec::new();
        for table in ["cell_fall", "fall_transition"] {
            notes.push(TableNotes {
                arc: "RESET_B->Q clear".into(),
                table: table.into(),
                state_tables: STATES.iter().zip(states).map(|(state, values)| StateTable { state: state.to_string(), table: table2(values) }).collect(),
                ..TableNotes::default()
            });
            tables.push(written("RESET_B", "clear", table, shown));
        }
        (notes, tables)
    }

    fn slowest_of(states: &[[[f64; 2]; 2]; 4]) -> [[f64; 2]; 2] {
        let mut found = [[f64::NEG_INFINITY; 2]; 2];
        for state in states {
            for i in 0..2 {
                for j in 0..2 {
                    found[i][j] = found[i][j].max(state[i][j]);
                }
            }
        }
        found
    }

    fn check(notes: &[TableNotes], tables: &[TableValues]) -> Result<Compared> {
        check_cell(&clear_only(), notes, tables, &kit_like())
    }

    // The first state is the slowest at the first point and the last state at the last point.
    const FIRST_THEN_LAST: [[[f64; 2]; 2]; 4] = [
        [[0.40, 0.50], [0.60, 0.70]],
        [[0.30, 0.55], [0.61, 0.72]],
        [[0.35, 0.45], [0.58, 0.71]],
        [[0.20, 0.52], [0.59, 0.80]],
    ];

    #[test]
    fn the_slowest_state_passes_in_either_order() {
        let (notes, tables) = clear_case(FIRST_THEN_LAST, slowest_of(&FIRST_THEN_LAST));
        assert_eq!(check(&notes, &tables).unwrap(), Compared { tables: 2, values: 8 });
        let mut reversed = FIRST_THEN_LAST;
        reversed.reverse();
        let (notes, tables) = clear_case(reversed, slowest_of(&reversed));
        assert_eq!(check(&notes, &tables).unwrap(), Compared { tables: 2, values: 8 });
        let error = format!("{:#}", check(&notes, &clear_case(reversed, reversed[3]).1).unwrap_err());
        assert!(error.contains("(index 0, 1): written 0.5 is not the slowest side state's 0.55"), "{error}");
    }

    #[test]
    fn the_first_state_where_another_is_slower_fails() {
        let (notes, tables) = clear_case(FIRST_THEN_LAST, FIRST_THEN_LAST[0]);
        let error = format!("{:#}", check(&notes, &tables).unwrap_err());
        assert!(
            error.contains("sky130_fd_sc_hd__dfrtp_2 RESET_B->Q clear cell_fall at slew 0.01, load 0.05 (index 0, 1): written 0.5 is not the slowest side state's 0.55 (CLK=0 D=0 0.5, CLK=0 D=1 0.55, CLK=1 D=0 0.45, CLK=1 D=1 0.52)"),
            "{error}"
        );
        assert!(error.contains("fall_transition at slew 0.5, load 0.05 (index 1, 1): written 0.7 is not the slowest side state's 0.8"), "{error}");
        assert!(!error.contains("(index 0, 0)"), "{error}");
        assert!(error.starts_with("6 problem(s)"), "{error}");
    }

    #[test]
    fn a_value_just_past_the_writers_rounding_fails() {
        let slowest = slowest_of(&FIRST_THEN_LAST);
        let step = rounding(slowest[1][1]);
        assert!((step - 0.5e-10).abs() < 1e-15);
        let mut shown = slowest;
        shown[1][1] += 0.99 * step;
        let (notes, tables) = clear_case(FIRST_THEN_LAST, shown);
        check(&notes, &tables).unwrap();
        shown[1][1] = slowest[1][1] - 1.01 * step;
        let (notes, tables) = clear_case(FIRST_THEN_LAST, shown);
        assert!(check(&notes, &tables).is_err());
    }

    #[test]
    fn missing_or_foreign_state_tables_fail() {
        let (mut notes, tables) = clear_case(FIRST_THEN_LAST, slowest_of(&FIRST_THEN_LAST));
        notes[0].state_tables.pop();
        notes[1].state_tables[2].state = "CLK=1 D=X".into();
        let error = format!("{:#}", check(&notes, &tables).unwrap_err());
        assert!(error.contains("clear cell_fall: no table of side state CLK=1 D=1"), "{error}");
        assert!(error.contains("clear fall_transition: no table of side state CLK=1 D=0"), "{error}");
        assert!(error.contains("a table of side state \"CLK=1 D=X\", which the cell's description does not have"), "{error}");

        let (mut notes, tables) = clear_case(FIRST_THEN_LAST, slowest_of(&FIRST_THEN_LAST));
        notes[0].state_tables.clear();
        notes[1].state_tables[0].table.index_2[1] = 0.06;
        let error = format!("{:#}", check(&notes, &tables).unwrap_err());
        assert!(error.contains("cell_fall: no table of side state CLK=0 D=0"), "{error}");
        assert!(error.contains("side state CLK=0 D=0 is on another grid"), "{error}");

        let (notes, mut tables) = clear_case(FIRST_THEN_LAST, slowest_of(&FIRST_THEN_LAST));
        tables.remove(1);
        let error = format!("{:#}", check(&notes[..1], &tables).unwrap_err());
        assert!(error.contains("fall_transition: the written library has no such table"), "{error}");
        let (notes, tables) = clear_case(FIRST_THEN_LAST, slowest_of(&FIRST_THEN_LAST));
        let error = format!("{:#}", check(&notes[1..], &tables).unwrap_err());
        assert!(error.contains("cell_fall: the characterised cell has no notes of this table"), "{error}");
        let (mut notes, tables) = clear_case(FIRST_THEN_LAST, slowest_of(&FIRST_THEN_LAST));
        notes[0].state_tables[1].table.values[1][0] = f64::NAN;
        assert!(format!("{:#}", check(&notes, &tables).unwrap_err()).contains("CLK=0 D=1 is garbled"));
    }

    /// Liberty text holding the given tables of one cell.
    fn library_text(cell: &str, tables: &[TableValues]) -> String {
        let list = |values: &[f64]| values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(", ");
        let mut text = format!("library (test) {{\n lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 (\"1, 2\"); index_2 (\"1, 2\"); }}\n cell (\"{cell}\") {{\n  pin (\"{}\") {{\n", tables[0].grid.pin);
        for table in tables {
            let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row))).collect();
            text += &format!(
                "   timing () {{ related_pin : \"{}\"; timing_type : \"{}\"; {} (t) {{ index_1 (\"{}\"); index_2 (\"{}\"); values ({}); }} }}\n",
                table.grid.related_pin,
                table.grid.timing_type,
                table.grid.table,
                list(&table.grid.index_1),
                list(&table.grid.index_2),
                rows.join(", ")
            );
        }
        text + "  }\n }\n}\n"
    }

    #[test]
    fn the_files_of_a_build_folder() {
        let build = std::env::temp_dir().join(format!("utsig-side-states-{}", std::process::id()));
        let cells = vec!["sky130_fd_sc_hd__dfrtp_2".to_string()];
        let library = build.join("lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib");
        let char_file = build.join("char/tt/sky130_fd_sc_hd__dfrtp_2.json");
        let run = || check_build(&build, "tt", "tt_025C_1v80", &cells, &kit_like());
        let _ = std::fs::remove_dir_all(&build);

        // No library, then no characterised cell, then a garbled one
        assert!(format!("{:#}", run().unwrap_err()).contains("utsig_sky130_fd_sc_hd__tt_025C_1v80.lib"));
        let (notes, mut tables) = clear_case(FIRST_THEN_LAST, slowest_of(&FIRST_THEN_LAST));
        for table in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            tables.push(written("CLK", "rising_edge", table, [[0.3, 0.4], [0.5, 0.6]]));
        }
        std::fs::create_dir_all(library.parent().unwrap()).unwrap();
        std::fs::write(&library, library_text(&cells[0], &tables)).unwrap();
        let error = format!("{:#}", run().unwrap_err());
        assert!(error.contains("cannot read") && error.contains("sky130_fd_sc_hd__dfrtp_2.json"), "{error}");
        std::fs::create_dir_all(char_file.parent().unwrap()).unwrap();
        std::fs::write(&char_file, "{\"model\": ").unwrap();
        assert!(format!("{:#}", run().unwrap_err()).contains("sky130_fd_sc_hd__dfrtp_2.json is cut short"));

        // A good pair passes; the first state written instead fails
        let model = CellModel { name: cells[0].clone(), area: 1.0, pg_pins: Vec::new(), ff: None, pins: Vec::new() };
        let found = Characterised { model, notes };
        std::fs::write(&char_file, serde_json::to_string(&found).unwrap()).unwrap();
        assert_eq!(run().unwrap(), Compared { tables: 2, values: 8 });
        tables[0].values = table2(FIRST_THEN_LAST[0]).values;
        std::fs::write(&library, library_text(&cells[0], &tables)).unwrap();
        assert!(format!("{:#}", run().unwrap_err()).contains("is not the slowest side state's"));

        // A cell whose arcs have one side state each compares nothing, which fails
        let clkbuf = vec!["sky130_fd_sc_hd__clkbuf_4".to_string()];
        let tables: Vec<TableValues> = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
            .iter()
            .map(|table| TableValues { grid: Grid { pin: "X".into(), ..written("A", "combinational", table, [[0.1, 0.2], [0.3, 0.4]]).grid }, values: vec![vec![0.1, 0.2], vec![0.3, 0.4]] })
            .collect();
        std::fs::write(&library, library_text(&clkbuf[0], &tables)).unwrap();
        let model = CellModel { name: clkbuf[0].clone(), area: 1.0, pg_pins: Vec::new(), ff: None, pins: Vec::new() };
        std::fs::write(build.join("char/tt/sky130_fd_sc_hd__clkbuf_4.json"), serde_json::to_string(&Characterised { model, notes: Vec::new() }).unwrap()).unwrap();
        let error = format!("{:#}", check_build(&build, "tt", "tt_025C_1v80", &clkbuf, &kit_like()).unwrap_err());
        assert!(error.contains("nothing was compared"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
    }
}
