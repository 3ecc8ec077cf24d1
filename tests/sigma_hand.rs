//! The hand check of reports/sigma.md: each cell's early and late sigma recomputed from the
//! printed step differences, against the committed --full library at that point.

use std::path::Path;
use utsig::kit::header;
use utsig::liberty::{TableKind, TimingType};
use utsig::write::liberty::liberty_number;

const REPORT: &str = "reports/sigma.md";
const LIBRARY: &str = "lib/tt-full/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib";

#[derive(Debug)]
struct Hand {
    cell: String,
    related: String,
    pin: String,
    timing_type: String,
    kind: String,
    slew: f64,
    load: f64,
    k: f64,
    written_late: String,
    written_early: String,
    /// (kept, D+ - D0, D- - D0)
    rows: Vec<(bool, f64, f64)>,
}

fn field<'t>(line: &'t str, name: &str) -> Result<&'t str, String> {
    let start = line.find(&format!("{name} ")).ok_or_else(|| format!("no `{name}` in: {line}"))? + name.len() + 1;
    Ok(line[start..].split([',', ' ']).next().unwrap_or(""))
}

fn number(text: &str, what: &str) -> Result<f64, String> {
    text.trim().parse::<f64>().map_err(|_| format!("{what}: {text:?} is not a number"))
}

/// Every hand-check block of the report; a block that does not parse fails.
fn parse(text: &str) -> Result<Vec<Hand>, String> {
    let section = text.split_once(utsig::sigma::report::HAND_HEADING).ok_or("the report has no hand-check section")?.1;
    let mut found = Vec::new();
    for block in section.split("\n### ").skip(1) {
        let mut lines = block.lines();
        let title: Vec<&str> = lines.next().ok_or("an empty block")?.split_whitespace().collect();
        let [cell, arc, timing_type, kind] = title[..] else { return Err(format!("a heading of {} words: {title:?}", title.len())) };
        let (related, pin) = arc.split_once("->").ok_or_else(|| format!("arc {arc} is not A->B"))?;
        let facts = lines.find(|line| line.starts_with("slew ")).ok_or_else(|| format!("{cell}: no line of the point"))?;
        let mut rows = Vec::new();
        for line in lines.filter(|line| line.starts_with("| X")) {
            let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
            let [_, kept, plus, minus] = cells[..] else { return Err(format!("a device row of {} columns: {line}", cells.len())) };
            let kept = match kept {
                "yes" => true,
                "no" => false,
                other => return Err(format!("kept is {other:?}")),
            };
            rows.push((kept, number(plus, "D+ - D0")?, number(minus, "D- - D0")?));
        }
        if rows.is_empty() {
            return Err(format!("{cell}: no device rows"));
        }
        found.push(Hand {
            cell: cell.into(),
            related: related.into(),
            pin: pin.into(),
            timing_type: timing_type.into(),
            kind: kind.into(),
            slew: number(field(facts, "slew")?, "slew")?,
            load: number(field(facts, "load")?, "load")?,
            k: number(field(facts, "k")?, "k")?,
            written_late: field(facts, "written late")?.to_string(),
            written_early: field(facts, "written early")?.to_string(),
            rows,
        });
    }
    Ok(found)
}

/// sqrt(sum of max(D+ - D0, D- - D0, 0)^2) / k over the kept devices, and the same of the pull-ins.
fn recompute(hand: &Hand) -> (f64, f64) {
    let (mut late, mut early) = (0.0f64, 0.0f64);
    for (kept, plus, minus) in &hand.rows {
        if *kept {
            let push = plus.max(*minus).max(0.0) / hand.k;
            let pull = (-plus).max(-minus).max(0.0) / hand.k;
            late += push * push;
            early += pull * pull;
        }
    }
    (late.sqrt(), early.sqrt())
}

#[test]
fn the_report_recomputes_to_the_written_digits() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join(REPORT)).expect("reports/sigma.md");
    let hands = parse(&text).unwrap();
    assert!(hands.len() >= 2, "{} hand-check blocks; one per cell is expected", hands.len());
    let tables = header::read_written_sigma_tables(&root.join(LIBRARY)).unwrap();
    for hand in &hands {
        let (late, early) = recompute(hand);
        assert_eq!(liberty_number(late), hand.written_late, "{} late", hand.cell);
        assert_eq!(liberty_number(early), hand.written_early, "{} early", hand.cell);
        let timing_type = [TimingType::Combinational, TimingType::RisingEdge, TimingType::Clear].into_iter().find(|found| found.liberty() == hand.timing_type).unwrap();
        let kind = TableKind::from_liberty(&hand.kind).unwrap();
        let (early_table, late_table) = header::early_and_late(&tables, &hand.cell, &hand.related, &hand.pin, timing_type, kind).unwrap();
        let (i, j) = utsig::table::written_position(&late_table.grid.index_1, &late_table.grid.index_2, hand.slew, hand.load).unwrap();
        assert_eq!(liberty_number(late_table.values[i][j]), hand.written_late, "{} late in {LIBRARY}", hand.cell);
        assert_eq!(liberty_number(early_table.values[i][j]), hand.written_early, "{} early in {LIBRARY}", hand.cell);
    }
}

#[test]
fn a_garbled_hand_check_fails_to_parse() {
    let good = "## Hand check\n\n### c A->X combinational cell_rise\n\nslew 0.1 ns, load 0.01 pF, k 1, D0 0.1 ns, screen 0 ns, written late 0.003, written early 0.004\n\n| device | kept | D+ - D0 ns | D- - D0 ns |\n|---|---|---:|---:|\n| X0 | yes | 3e-3 | -4e-3 |\n";
    let hands = parse(good).unwrap();
    assert_eq!(recompute(&hands[0]), (0.003, 0.004));
    assert!(parse(&good.replace("| X0 | yes | 3e-3", "| X0 | yes | 3e-3x")).is_err());
    assert!(parse(&good.replace("| X0 | yes |", "| X0 | maybe |")).is_err());
    assert!(parse(&good.replace("k 1,", "")).is_err());
    assert!(parse(&good.replace("| X0 | yes | 3e-3 | -4e-3 |\n", "")).is_err());
    assert!(parse("no section").is_err());
    // a screened device counts on neither side
    let screened = parse(&good.replace("| X0 | yes | 3e-3 | -4e-3 |", "| X0 | yes | 3e-3 | -4e-3 |\n| X1 | no | 1e-3 | 1e-3 |")).unwrap();
    assert_eq!(recompute(&screened[0]), (0.003, 0.004));
}
