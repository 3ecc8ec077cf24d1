//! OpenSTA 3.1.0 with our library and the kit's both read: each instance is linked to the
//! library read first and timed with the one read last.

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;
use utsig::kit::paths::Kit;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const OURS: &str = "lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib";
const CLOCK_BUFFER: &str = "sky130_fd_sc_hd__clkbuf_4";
const FLOP: &str = "sky130_fd_sc_hd__dfrtp_2";
const DATA_BUFFER: &str = "sky130_fd_sc_hd__buf_1";

/// The README's sed program that copies the kit's library without the cells of ours.
const WITHOUT_OUR_CELLS: &str = r#"/^    cell ("sky130_fd_sc_hd__\(clkbuf_4\|dfrtp_2\)")/,/^    }$/d"#;

/// The script prints six decimals, so a figure is within half a unit of the last of them.
const HALF_UNIT: f64 = 5e-7;

/// Our value and the kit's at the same point must be at least this far apart for a match to
/// name one library.
const APART: f64 = 1e-4;

struct Liberty {
    path: PathBuf,
    text: String,
}

/// One table of a Liberty group: index_1 by rows, index_2 by columns.
#[derive(Debug)]
struct Table {
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    values: Vec<Vec<f64>>,
}

impl Liberty {
    fn read(path: &Path) -> Liberty {
        let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        Liberty { path: path.to_path_buf(), text }
    }

    fn ours() -> Liberty {
        Liberty::read(&Path::new(ROOT).join(OURS))
    }

    fn kit() -> Liberty {
        Liberty::read(&Kit::from_env().expect("the kit: set PDK_ROOT").liberty("tt_025C_1v80"))
    }

    fn origin(&self) -> String {
        self.path.display().to_string()
    }

    /// The name in `library ("...")`.
    fn name(&self) -> String {
        let head = self.text.lines().next().unwrap_or_default();
        quoted(head).unwrap_or_else(|| panic!("{}: no library name in {head:?}", self.origin()))
    }

    fn cells(&self) -> BTreeSet<String> {
        groups(&self.text, "cell (")
            .iter()
            .map(|(head, _)| quoted(head).unwrap_or_else(|| panic!("{}: {head:?}", self.origin())))
            .collect()
    }

    fn cell(&self, cell: &str) -> &str {
        one(&self.text, &format!("cell (\"{cell}\")"), &self.origin())
    }

    fn pin(&self, cell: &str, pin: &str) -> &str {
        one(self.cell(cell), &format!("pin (\"{pin}\")"), &format!("{} {cell}", self.origin()))
    }

    /// The timing groups of a pin as (related_pin, timing_type, body).
    fn timing(&self, cell: &str, pin: &str) -> Vec<(String, String, &str)> {
        let origin = format!("{} {cell} {pin}", self.origin());
        groups(self.pin(cell, pin), "timing (")
            .into_iter()
            .map(|(_, body)| (attribute(body, "related_pin", &origin), attribute(body, "timing_type", &origin), body))
            .collect()
    }

    /// A table of the timing group of `pin` with this related_pin and timing_type; an
    /// ocv_sigma table when `sigma_type` is given.
    fn table(&self, cell: &str, pin: &str, related_pin: &str, timing_type: &str, name: &str, sigma_type: Option<&str>) -> Table {
        let at = format!("{} {cell} {pin} {related_pin} {timing_type} {name} {sigma_type:?}", self.origin());
        let timing = self.timing(cell, pin);
        let (_, _, body) = timing
            .iter()
            .find(|(related, kind, _)| related == related_pin && kind == timing_type)
            .unwrap_or_else(|| panic!("{at}: no such timing group"));
        let tables: Vec<&str> = groups(body, &format!("{name} ("))
            .into_iter()
            .filter(|(_, table)| sigma_type.is_none_or(|wanted| attribute(table, "sigma_type", &at) == wanted))
            .map(|(_, table)| table)
            .collect();
        match tables[..] {
            [table] => parse_table(table, &at),
            _ => panic!("{at}: {} such tables", tables.len()),
        }
    }

    /// A pin attribute as a number.
    fn pin_number(&self, cell: &str, pin: &str, name: &str) -> f64 {
        let origin = format!("{} {cell} {pin}", self.origin());
        let value = attribute(self.pin(cell, pin), name, &origin);
        value.parse().unwrap_or_else(|e| panic!("{origin}: {name} {value:?}: {e}"))
    }
}

/// The text between the first pair of double quotes.
fn quoted(text: &str) -> Option<String> {
    let (_, rest) = text.split_once('"')?;
    let (inside, _) = rest.split_once('"')?;
    Some(inside.to_string())
}

/// Each group whose header line starts with `head`, as (header line, body), in file order.
/// Groups nested in a group found are not listed.
fn groups<'t>(text: &'t str, head: &str) -> Vec<(&'t str, &'t str)> {
    let mut found = Vec::new();
    let mut searched = 0;
    for (at, _) in text.match_indices(head) {
        let line_start = text[..at].rfind('\n').map_or(0, |n| n + 1);
        if at < searched || !text[line_start..at].trim().is_empty() {
            continue;
        }
        let line_end = text[at..].find('\n').map_or(text.len(), |n| at + n);
        let Some(open) = text[at..line_end].find('{').map(|n| at + n) else { continue };
        let mut depth = 0;
        let close = text[open..]
            .char_indices()
            .find_map(|(n, c)| {
                depth += match c {
                    '{' => 1,
                    '}' => -1,
                    _ => 0,
                };
                (depth == 0).then_some(open + n)
            })
            .unwrap_or_else(|| panic!("unclosed group {:?}", &text[at..line_end]));
        found.push((&text[at..line_end], &text[open + 1..close]));
        searched = close;
    }
    found
}

fn one<'t>(text: &'t str, head: &str, origin: &str) -> &'t str {
    match groups(text, head)[..] {
        [(_, body)] => body,
        ref found => panic!("{origin}: {} groups {head}", found.len()),
    }
}

/// A simple attribute of the group itself, not of a group within it, without quotes.
fn attribute(body: &str, name: &str, origin: &str) -> String {
    let mut depth = 0;
    for line in body.lines() {
        let line = line.trim();
        if depth == 0 {
            if let Some(value) = line.strip_prefix(name).and_then(|rest| rest.trim_start().strip_prefix(':')) {
                return value.trim().trim_end_matches(';').trim().trim_matches('"').to_string();
            }
        }
        depth += line.matches('{').count() as i32 - line.matches('}').count() as i32;
    }
    panic!("{origin}: no {name}")
}

fn parse_table(body: &str, origin: &str) -> Table {
    let numbers = |row: &str| -> Vec<f64> {
        row.split(',').map(|word| word.trim().parse().unwrap_or_else(|e| panic!("{origin}: {word:?}: {e}"))).collect()
    };
    let quoted_rows = |name: &str| -> Vec<Vec<f64>> {
        let start = body.find(&format!("{name}(")).unwrap_or_else(|| panic!("{origin}: no {name}"));
        let end = start + body[start..].find(')').unwrap_or_else(|| panic!("{origin}: {name} not closed"));
        body[start..end].split('"').skip(1).step_by(2).map(numbers).collect()
    };
    let table = Table { index_1: quoted_rows("index_1").remove(0), index_2: quoted_rows("index_2").remove(0), values: quoted_rows("values") };
    assert!(
        table.values.len() == table.index_1.len() && table.values.iter().all(|row| row.len() == table.index_2.len()),
        "{origin}: values do not match the indices: {table:?}"
    );
    table
}

/// A value from a library and how far a printed figure may be from it.
#[derive(Debug, Clone, Copy)]
struct Expected {
    value: f64,
    within: f64,
}

impl Expected {
    fn exact(value: f64) -> Expected {
        Expected { value, within: HALF_UNIT }
    }

    fn holds(&self, printed: f64) -> bool {
        (printed - self.value).abs() <= self.within
    }
}

impl Table {
    /// The lookup at a point OpenSTA printed. The point itself was rounded, so the value may
    /// be anywhere the table takes over the rounding box around it.
    fn at(&self, x_1: f64, x_2: f64) -> Expected {
        let value = self.lookup(x_1, x_2);
        let corners = [(-1.0, -1.0), (-1.0, 1.0), (1.0, -1.0), (1.0, 1.0)];
        let spread = corners.iter().map(|(d_1, d_2)| (self.lookup(x_1 + d_1 * HALF_UNIT, x_2 + d_2 * HALF_UNIT) - value).abs()).fold(0.0, f64::max);
        Expected { value, within: HALF_UNIT + spread }
    }

    /// Bilinear lookup, as OpenSTA does inside the grid.
    fn lookup(&self, x_1: f64, x_2: f64) -> f64 {
        let span = |index: &[f64], x: f64| {
            let upper = index.iter().position(|&v| v >= x).unwrap_or(index.len() - 1).clamp(1, index.len() - 1);
            (upper - 1, (x - index[upper - 1]) / (index[upper] - index[upper - 1]))
        };
        let (row, t) = span(&self.index_1, x_1);
        let (column, u) = span(&self.index_2, x_2);
        let v = |r: usize, c: usize| self.values[r][c];
        (1.0 - t) * ((1.0 - u) * v(row, column) + u * v(row, column + 1)) + t * ((1.0 - u) * v(row + 1, column) + u * v(row + 1, column + 1))
    }
}

/// One sta run of tests/cases/sta/library_order.tcl.
struct Run {
    text: String,
}

fn sta(libraries: &[&Path], netlist: &str, preset_clear_arcs: bool) -> Run {
    let cases = Path::new(ROOT).join("tests/cases/sta");
    let list: Vec<String> = libraries.iter().map(|path| path.display().to_string()).collect();
    let output = Command::new("sta")
        .args(["-no_init", "-exit"])
        .arg(cases.join("library_order.tcl"))
        .env("UTSIG_LIBERTIES", list.join(" "))
        .env("UTSIG_NETLIST", cases.join(netlist))
        .env("UTSIG_PRESET_CLEAR_ARCS", if preset_clear_arcs { "1" } else { "0" })
        .output()
        .unwrap_or_else(|e| panic!("cannot run sta (OpenSTA) from PATH: {e}; this test needs it"));
    let text = format!(
        "sta library_order.tcl on {netlist}, libraries {list:?}, preset_clear_arcs {preset_clear_arcs}:\n{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(output.status.success(), "{text}");
    assert!(text.lines().any(|line| line == "utsig end"), "{text}");
    for line in text.lines().filter(|line| line.contains("Error") || line.contains("Warning")) {
        assert!(line.starts_with("Warning 1111: "), "{line}\n{text}");
    }
    Run { text }
}

/// One arc of a report_dcalc: its edges, the point of its first table, its delay or check
/// value and its delay sigmas by label.
#[derive(Debug, Default)]
struct Arc {
    edges: (char, char),
    point: Vec<(String, f64)>,
    value: Option<f64>,
    sigmas: Vec<(String, f64)>,
}

/// A report_checks row that ends on a pin: its edge, delay and the sigma row above it.
#[derive(Debug)]
struct Row {
    edge: char,
    delay: f64,
    sigma: Option<f64>,
}

fn number(word: &str, line: &str) -> f64 {
    word.parse().unwrap_or_else(|e| panic!("{word:?} in {line:?}: {e}"))
}

impl Run {
    /// The lines after `utsig <marker>` up to the next `utsig` line.
    fn section(&self, marker: &str) -> Vec<&str> {
        let head = format!("utsig {marker}");
        let mut lines = self.text.lines().skip_while(|line| *line != head);
        assert!(lines.next().is_some(), "no {head:?} in\n{}", self.text);
        lines.take_while(|line| !line.starts_with("utsig ")).collect()
    }

    fn warnings(&self) -> Vec<&str> {
        self.text.lines().filter(|line| line.starts_with("Warning 1111: ")).collect()
    }

    /// The library a report_dcalc names and its arcs; no arcs when the section is empty.
    fn dcalc(&self, marker: &str) -> (Option<String>, Vec<Arc>) {
        let mut library = None;
        let mut arcs: Vec<Arc> = Vec::new();
        for line in self.section(marker) {
            let words: Vec<&str> = line.split_whitespace().collect();
            if let Some(name) = line.strip_prefix("Library: ") {
                library = Some(name.to_string());
                continue;
            }
            if let [_, from @ ("^" | "v"), "->", _, to @ ("^" | "v")] = words[..] {
                let edge = |word: &str| word.chars().next().unwrap();
                arcs.push(Arc { edges: (edge(from), edge(to)), ..Arc::default() });
                continue;
            }
            let Some(arc) = arcs.last_mut() else { continue };
            match words[..] {
                ["-------", name, "=", value] if arc.value.is_none() => arc.point = vec![(name.to_string(), number(value, line))],
                ["|", name, "=", value] if arc.value.is_none() => arc.point.push((name.to_string(), number(value, line))),
                ["Delay" | "Check", "=", value] => arc.value = Some(number(value, line)),
                ["Delay", label, "=", value] if label.starts_with("sigma") => arc.sigmas.push((label.to_string(), number(value, line))),
                _ => {}
            }
        }
        (library, arcs)
    }

    /// The arc of a report_dcalc with these edges.
    fn arc(&self, marker: &str, edges: (char, char)) -> (String, Arc) {
        let (library, arcs) = self.dcalc(marker);
        let arc = arcs.into_iter().find(|arc| arc.edges == edges).unwrap_or_else(|| panic!("no {edges:?} arc under {marker}\n{}", self.text));
        (library.unwrap_or_else(|| panic!("no Library line under {marker}\n{}", self.text)), arc)
    }

    /// The row of a reported path that ends on `pin`, or None for "No paths found.".
    fn row(&self, marker: &str, pin: &str) -> Option<Row> {
        let lines = self.section(marker);
        if lines.iter().any(|line| line.trim() == "No paths found.") {
            return None;
        }
        let at = lines
            .iter()
            .position(|line| line.split_whitespace().any(|word| word == pin))
            .unwrap_or_else(|| panic!("no {pin} under {marker}\n{}", self.text));
        let words: Vec<&str> = lines[at].split_whitespace().collect();
        let edge = words.iter().position(|word| *word == "^" || *word == "v").unwrap_or_else(|| panic!("no edge in {:?}", lines[at]));
        let sigma = at.checked_sub(1).map(|n| lines[n].split_whitespace().collect::<Vec<_>>()).and_then(|above| match above[..] {
            [value, "sigma"] => Some(number(value, lines[at - 1])),
            _ => None,
        });
        Some(Row { edge: words[edge].chars().next().unwrap(), delay: number(words[0], lines[at]), sigma })
    }

    /// The first number of the row of a reported path whose description is `description`.
    fn figure(&self, marker: &str, description: &str) -> f64 {
        let lines = self.section(marker);
        let line = lines
            .iter()
            .find(|line| line.trim_end().ends_with(description))
            .unwrap_or_else(|| panic!("no {description} under {marker}\n{}", self.text));
        number(line.split_whitespace().next().unwrap(), line)
    }
}

#[derive(Debug, PartialEq, Clone, Copy)]
enum Source {
    Ours,
    Kit,
}

/// Two printed figures of one value.
fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 2.0 * HALF_UNIT
}

/// The library whose value OpenSTA printed; our value and the kit's must be apart.
fn source(printed: f64, ours: Expected, kit: Expected, what: &str) -> Source {
    assert!(
        (ours.value - kit.value).abs() >= APART && ours.within.max(kit.within) < APART / 4.0,
        "{what}: ours {ours:?} and the kit's {kit:?} are too close to tell apart"
    );
    if ours.holds(printed) {
        Source::Ours
    } else if kit.holds(printed) {
        Source::Kit
    } else {
        panic!("{what}: OpenSTA gives {printed}, ours is {ours:?}, the kit's {kit:?}")
    }
}

/// The point of an arc's first table, checked against the variable names its library uses.
fn point(arc: &Arc, names: [&str; 2], run: &Run) -> (f64, f64) {
    match &arc.point[..] {
        [(first, x_1), (second, x_2)] if [first.as_str(), second.as_str()] == names => (*x_1, *x_2),
        other => panic!("arc {:?} looked up at {other:?}, not at {names:?}\n{}", arc.edges, run.text),
    }
}

/// What the figures of one run show: the library report_dcalc names for clkbuf_4, the ones
/// whose tables gave its delay and the flop's CLK->Q delay, its sigma, the library whose CLK
/// capacitance loads it, and the setup and hold on D if any.
struct Timing {
    linked: String,
    delay: Source,
    flop_delay: Source,
    sigma: f64,
    load: Source,
    setup_and_hold: Option<(f64, f64)>,
}

/// The clkbuf_4 rise arc and the checks on D of a run, each matched to the library it came from.
fn timing(run: &Run, ours: &Liberty, kit: &Liberty) -> Timing {
    let (linked, arc) = run.arc("dcalc clock_buffer", ('^', '^'));
    let (slew, load) = point(&arc, ["input_net_transition", "total_output_net_capacitance"], run);
    let delay = arc.value.unwrap_or_else(|| panic!("no delay\n{}", run.text));
    let table = |liberty: &Liberty| liberty.table(CLOCK_BUFFER, "X", "A", "combinational", "cell_rise", None).at(slew, load);
    let delay = source(delay, table(ours), table(kit), "clkbuf_4 A rise to X rise");

    let (_, flop) = run.arc("dcalc flop", ('^', '^'));
    let (clock_slew, flop_load) = point(&flop, ["input_net_transition", "total_output_net_capacitance"], run);
    let flop_delay = flop.value.unwrap_or_else(|| panic!("no CLK->Q delay\n{}", run.text));
    let table = |liberty: &Liberty| liberty.table(FLOP, "Q", "CLK", "rising_edge", "cell_rise", None).at(clock_slew, flop_load);
    let flop_delay = source(flop_delay, table(ours), table(kit), "dfrtp_2 CLK rise to Q rise");

    // The stage's load is the flop's CLK pin alone.
    let capacitance = |liberty: &Liberty| Expected::exact(liberty.pin_number(FLOP, "CLK", "rise_capacitance"));
    let load_source = source(load, capacitance(ours), capacitance(kit), "rise_capacitance of CLK loading clkbuf_4");

    // Sigma of the stage. report_dcalc -max prints the late table's value under both labels,
    // so only sigma(late) is compared.
    let row = run.row("path q", "clock_buffer/X").unwrap_or_else(|| panic!("no path to q\n{}", run.text));
    assert_eq!(row.edge, '^', "{}", run.text);
    let sigma = row.sigma.unwrap_or_else(|| panic!("no sigma row above clock_buffer/X\n{}", run.text));
    if arc.sigmas.is_empty() {
        assert_eq!(sigma, 0.0, "{}", run.text);
    } else {
        let late = arc.sigmas.iter().find(|(label, _)| label == "sigma(late)").map(|(_, value)| *value);
        let late = late.unwrap_or_else(|| panic!("no sigma(late) in {:?}\n{}", arc.sigmas, run.text));
        let expected = ours.table(CLOCK_BUFFER, "X", "A", "combinational", "ocv_sigma_cell_rise", Some("late")).at(slew, load);
        assert!(expected.holds(late), "sigma(late) {late}, ours {expected:?}\n{}", run.text);
        assert!(same(sigma, late), "sigma row {sigma}, sigma(late) {late}\n{}", run.text);
    }

    Timing { linked, delay, flop_delay, sigma, load: load_source, setup_and_hold: checks_on_d(run, kit) }
}

/// The setup and hold on D as the paths to D show them, each equal to the kit's table; None
/// when D has no check.
fn checks_on_d(run: &Run, kit: &Liberty) -> Option<(f64, f64)> {
    let paths = [run.row("path d max", "flop/D"), run.row("path d min", "flop/D")];
    let arcs = [run.dcalc("dcalc setup").1, run.dcalc("dcalc hold").1];
    if paths.iter().all(Option::is_none) && arcs.iter().all(Vec::is_empty) {
        return None;
    }
    let mut found = [0.0; 2];
    for (n, (side, timing_type, description, sign)) in
        [("max", "setup_rising", "library setup time", -1.0), ("min", "hold_rising", "library hold time", 1.0)].into_iter().enumerate()
    {
        let row = paths[n].as_ref().unwrap_or_else(|| panic!("no {side} path to D\n{}", run.text));
        let marker = if side == "max" { "dcalc setup" } else { "dcalc hold" };
        let (_, arc) = run.arc(marker, ('^', row.edge));
        let (related, constrained) = point(&arc, ["related_pin_transition", "constrained_pin_transition"], run);
        let name = if row.edge == '^' { "rise_constraint" } else { "fall_constraint" };
        let expected = kit.table(FLOP, "D", "CLK", timing_type, name, None).at(related, constrained);
        let check = arc.value.unwrap_or_else(|| panic!("no check value under {marker}\n{}", run.text));
        assert!(expected.holds(check), "{timing_type} {name}: {check}, the kit's {expected:?}\n{}", run.text);
        let figure = run.figure(&format!("path d {side}"), description);
        assert!(same(figure, sign * check), "{description} {figure}, check {check}\n{}", run.text);
        found[n] = check;
    }
    Some((found[0], found[1]))
}

/// Each timing group of the kit's dfrtp_2 that ours lacks, as OpenSTA's Warning 1111 names it.
fn missing_groups(ours: &Liberty, kit: &Liberty) -> BTreeSet<String> {
    let pins = ["CLK", "D", "RESET_B", "Q"];
    let ours_groups: BTreeSet<(&str, String, String)> =
        pins.iter().flat_map(|pin| ours.timing(FLOP, pin).into_iter().map(move |(related, kind, _)| (*pin, related, kind))).collect();
    let mut missing = BTreeSet::new();
    for pin in pins {
        for (related, kind, _) in kit.timing(FLOP, pin) {
            if ours_groups.contains(&(pin, related.clone(), kind.clone())) {
                continue;
            }
            let role = match kind.as_str() {
                "min_pulse_width" => "width",
                "setup_rising" => "setup",
                "hold_rising" => "hold",
                "recovery_rising" => "recovery",
                "removal_rising" => "removal",
                other => panic!("no OpenSTA name known for timing_type {other}"),
            };
            missing.insert(format!(
                "Warning 1111: cell {}/{FLOP} {related} -> {pin} timing group {role} not found in cell {}/{FLOP}.",
                kit.name(),
                ours.name()
            ));
        }
    }
    missing
}

/// Both libraries read: every missing group is warned of exactly twice, and nothing else.
fn assert_warnings(run: &Run, ours: &Liberty, kit: &Liberty) {
    let expected = missing_groups(ours, kit);
    assert!(!expected.is_empty());
    let warnings = run.warnings();
    assert_eq!(warnings.len(), 2 * expected.len(), "{}", run.text);
    for line in &expected {
        assert_eq!(warnings.iter().filter(|warning| *warning == line).count(), 2, "{line}\n{}", run.text);
    }
}

#[test]
fn our_library_alone_times_our_cells() {
    let (ours, kit) = (Liberty::ours(), Liberty::kit());
    assert!(ours.timing(FLOP, "D").is_empty(), "our dfrtp_2 has no check on D yet");
    assert!(!kit.text.contains("ocv_sigma"), "the kit's library has no LVF");

    let run = sta(&[&ours.path], "buffered_dfrtp_2.v", false);
    assert!(run.warnings().is_empty(), "{}", run.text);
    let timing = timing(&run, &ours, &kit);
    assert_eq!(timing.linked, ours.name());
    assert_eq!([timing.delay, timing.flop_delay, timing.load], [Source::Ours; 3], "{}", run.text);
    assert!(timing.sigma > 0.0, "{}", run.text);
    assert_eq!(timing.setup_and_hold, None, "{}", run.text);
}

#[test]
fn ours_before_the_kit_links_ours_and_times_with_the_kit() {
    let (ours, kit) = (Liberty::ours(), Liberty::kit());
    let run = sta(&[&ours.path, &kit.path], "buffered_dfrtp_2.v", false);
    assert_warnings(&run, &ours, &kit);

    // report_dcalc names our library for the kit's tables
    let timing = timing(&run, &ours, &kit);
    assert_eq!(timing.linked, ours.name());
    assert_eq!([timing.delay, timing.flop_delay, timing.load], [Source::Kit; 3], "{}", run.text);
    assert_eq!(timing.sigma, 0.0, "{}", run.text);

    // Neither library's setup or hold on D is used
    assert_eq!(timing.setup_and_hold, None, "{}", run.text);
}

#[test]
fn the_kit_before_ours_links_the_kit_and_times_with_ours() {
    let (ours, kit) = (Liberty::ours(), Liberty::kit());
    let run = sta(&[&kit.path, &ours.path], "buffered_dfrtp_2.v", false);
    assert_warnings(&run, &ours, &kit);

    // report_dcalc names the kit's library for our tables
    let timing = timing(&run, &ours, &kit);
    assert_eq!(timing.linked, kit.name());
    assert_eq!([timing.delay, timing.flop_delay, timing.load], [Source::Ours; 3], "{}", run.text);
    assert!(timing.sigma > 0.0, "{}", run.text);

    // The kit's setup and hold stay on D, checked against our clock edge
    assert!(timing.setup_and_hold.is_some(), "no check on D\n{}", run.text);
}

#[test]
fn the_clear_arc_times_only_with_preset_clear_arcs_enabled() {
    let (ours, kit) = (Liberty::ours(), Liberty::kit());
    let delays: Vec<Option<f64>> = [false, true]
        .into_iter()
        .map(|enabled| {
            let run = sta(&[&ours.path], "buffered_dfrtp_2.v", enabled);
            assert!(run.text.lines().any(|line| line == "utsig preset_clear_arcs default 0"), "{}", run.text);

            // The arc is in the library either way
            let (_, arc) = run.arc("dcalc clear", ('v', 'v'));
            let (slew, load) = point(&arc, ["input_net_transition", "total_output_net_capacitance"], &run);
            let delay = arc.value.unwrap_or_else(|| panic!("no delay\n{}", run.text));
            let table = |liberty: &Liberty| liberty.table(FLOP, "Q", "RESET_B", "clear", "cell_fall", None).at(slew, load);
            assert_eq!(source(delay, table(&ours), table(&kit), "dfrtp_2 RESET_B fall to Q fall"), Source::Ours);

            let row = run.row("path reset_b", "flop/Q");
            if let Some(row) = &row {
                assert_eq!(row.edge, 'v', "{}", run.text);
                assert!(same(row.delay, delay), "path {}, arc {delay}\n{}", row.delay, run.text);
            }
            row.map(|row| row.delay)
        })
        .collect();
    assert!(delays[0].is_none(), "a path through RESET_B to Q with the clear arcs disabled: {delays:?}");
    assert!(delays[1].is_some(), "no path through RESET_B to Q with the clear arcs enabled");
}

#[test]
fn a_kit_copy_without_our_cells_leaves_our_cells_to_ours() {
    let (ours, kit) = (Liberty::ours(), Liberty::kit());
    let folder = std::env::temp_dir().join(format!("utsig-library-order-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let copy_path = folder.join("sky130_fd_sc_hd__tt_025C_1v80_without_utsig.lib");
    let output = Command::new("sed")
        .arg(WITHOUT_OUR_CELLS)
        .arg(&kit.path)
        .output()
        .unwrap_or_else(|e| panic!("cannot run sed: {e}"));
    assert!(output.status.success(), "sed: {}", String::from_utf8_lossy(&output.stderr));
    std::fs::write(&copy_path, &output.stdout).unwrap();
    let copy = Liberty::read(&copy_path);

    // The README gives this program, and exactly our cells are gone
    let readme = std::fs::read_to_string(Path::new(ROOT).join("README.md")).unwrap();
    assert!(readme.contains(&format!("sed '{WITHOUT_OUR_CELLS}'")), "README.md does not give the sed program {WITHOUT_OUR_CELLS}");
    let our_cells = ours.cells();
    assert!(our_cells.is_subset(&kit.cells()), "{our_cells:?}");
    assert_eq!(copy.cells(), kit.cells().difference(&our_cells).cloned().collect::<BTreeSet<_>>());
    assert_eq!(copy.name(), kit.name());

    for libraries in [[&ours.path, &copy.path], [&copy.path, &ours.path]] {
        let run = sta(&[libraries[0], libraries[1]], "mixed_cells.v", false);
        assert!(run.warnings().is_empty(), "{}", run.text);
        let timing = timing(&run, &ours, &kit);
        assert_eq!(timing.linked, ours.name());
        assert_eq!([timing.delay, timing.flop_delay, timing.load], [Source::Ours; 3], "{}", run.text);
        assert!(timing.sigma > 0.0, "{}", run.text);
        assert_eq!(timing.setup_and_hold, None, "{}", run.text);

        // The kit's other cells come from the copy
        let (linked, arc) = run.arc("dcalc data_buffer", ('^', '^'));
        assert_eq!(linked, kit.name());
        let (slew, load) = point(&arc, ["input_net_transition", "total_output_net_capacitance"], &run);
        let expected = kit.table(DATA_BUFFER, "X", "A", "combinational", "cell_rise", None).at(slew, load);
        let delay = arc.value.unwrap_or_else(|| panic!("no delay\n{}", run.text));
        assert!(expected.holds(delay), "buf_1 {delay}, the kit's {expected:?}\n{}", run.text);
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
