//! One Liberty library from characterised cells, laid out as the kit's own sky130_fd_sc_hd
//! Liberty lays out its header, pg_pin, ff, pin and timing() groups.
//!
//! The numbers are written as the model holds them: the model's times are already in the
//! library's time unit and its capacitances in the library's capacitive_load_unit (cell/model.rs),
//! so no factor is applied here. Every number is written with `SIGNIFICANT_DIGITS` significant
//! digits in fixed notation, so reading it back gives the model's value to 5e-10 relative.
//!
//! Everything is checked before a line is written; a bad model fails with an error that names
//! the cell, the pin, the timing() group and the table.
//!
//! LVF tables follow a timing group's nominal tables, each kind as early then late, on the
//! nominal table's template and grid.

use crate::cell::model::{CellModel, Direction, PgPin, PinModel, SigmaTable, TimingGroup};
use crate::kit::header::Thresholds;
use crate::liberty::{sigma_group_name, SigmaType, Table2, TableKind};
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::{BTreeSet, HashSet};
use std::fmt::Write;
use std::path::Path;
use std::process::Command;

/// Significant digits of every written number: the relative rounding error is at most
/// 0.5e-(SIGNIFICANT_DIGITS-1) = 5e-10.
pub const SIGNIFICANT_DIGITS: i32 = 10;

/// The library-level attributes. Units are written as given and must be among Liberty's
/// allowed values; the corner must be named as the kit names its corners (tt_025C_1v80) and
/// agree with `voltage` and `temperature`.
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryHeader {
    /// Library name, e.g. "utsig_sky130_fd_sc_hd__tt_025C_1v80".
    pub name: String,
    /// "1ns", as the kit writes it.
    pub time_unit: String,
    /// "1V".
    pub voltage_unit: String,
    /// "1mA".
    pub current_unit: String,
    /// "1nW".
    pub leakage_power_unit: String,
    /// "1kohm".
    pub pulling_resistance_unit: String,
    /// (1.0, "pf").
    pub capacitive_load_unit: (f64, String),
    /// The measurement thresholds and slew_derate_from_library, as the kit's header gives them.
    pub thresholds: Thresholds,
    /// operating_conditions name, e.g. "tt_025C_1v80".
    pub corner: String,
    pub process: f64,
    /// Supply voltage at the corner (voltage unit); VPWR and VPB are mapped to it.
    pub voltage: f64,
    /// Temperature at the corner, degrees Celsius.
    pub temperature: f64,
    /// One line naming the run (commit and command) that made the library.
    pub comment: String,
}

/// The files that make the tables: the code, the deck templates, the locked dependencies and
/// the configuration. The committed sample libraries are not among them.
pub const SOURCE_PATHS: [&str; 5] = ["src", "decks", "Cargo.toml", "Cargo.lock", "utsig.toml"];

/// The last commit that changed `SOURCE_PATHS` in the git work tree at `root`, with "-dirty"
/// when they differ from it now.
///
/// We name this commit rather than HEAD because a sample library is committed after the
/// sources that made it, and a rebuild at that later commit must name the same sources. A
/// folder that is not the top of a work tree (a copy of the project) gives a text saying so.
pub fn sources_commit(root: &Path) -> Result<String> {
    let git = |args: &[&str]| -> Result<(bool, String)> {
        let output = Command::new("git")
            .arg("-C")
            .arg(root)
            .args(args)
            .output()
            .with_context(|| format!("cannot run git in {} to name the commit of the sources", root.display()))?;
        Ok((output.status.success(), String::from_utf8_lossy(&output.stdout).trim().to_string()))
    };

    let (inside, top) = git(&["rev-parse", "--show-toplevel"])?;
    let same = |a: &Path, b: &Path| match (a.canonicalize(), b.canonicalize()) {
        (Ok(a), Ok(b)) => a == b,
        _ => false,
    };
    if !inside || !same(Path::new(&top), root) {
        return Ok("none, the sources are not a git work tree of their own".to_string());
    }

    let mut log = vec!["log", "-1", "--format=%H", "--"];
    log.extend(SOURCE_PATHS);
    let (ok, commit) = git(&log)?;
    ensure!(ok, "git log in {} failed", root.display());
    if commit.is_empty() {
        return Ok("none, the sources were never committed".to_string());
    }
    let mut status = vec!["status", "--porcelain", "--untracked-files=all", "--"];
    status.extend(SOURCE_PATHS);
    let (ok, changes) = git(&status)?;
    ensure!(ok, "git status in {} failed", root.display());
    Ok(if changes.is_empty() { commit } else { format!("{commit}-dirty") })
}

/// The file name of one corner's library:
/// `utsig_sky130_fd_sc_hd__<corner>.lib`, e.g. corner "tt_025C_1v80".
pub fn library_file_name(corner: &str) -> String {
    format!("utsig_sky130_fd_sc_hd__{corner}.lib")
}

/// The lu_table_template name of a delay table with `n_1` input transitions (index_1) and
/// `n_2` output loads (index_2), e.g. "utsig_delay_7x8".
pub fn template_name(n_1: usize, n_2: usize) -> String {
    format!("utsig_delay_{n_1}x{n_2}")
}

/// The Liberty text of one library holding `cells` in the given order. Fails, naming the cell,
/// pin, timing() group and table, on the first thing that cannot be written as it stands.
pub fn write_library(header: &LibraryHeader, cells: &[CellModel]) -> Result<String> {
    check_header(header)?;
    ensure!(!cells.is_empty(), "Liberty library {}: the cell list is empty", header.name);
    let mut cell_names = HashSet::new();
    for cell in cells {
        check_cell(cell)?;
        ensure!(
            cell_names.insert(cell.name.as_str()),
            "Liberty library {}: two cells named {}",
            header.name,
            cell.name
        );
    }
    let sizes: BTreeSet<(usize, usize)> = cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
        .flat_map(|group| &group.tables)
        .map(|(_, table)| (table.index_1.len(), table.index_2.len()))
        .collect();

    let default_max_transition = default_max_transition(cells)?;
    let mut limits = Vec::new();
    for cell in cells {
        let pins: Vec<(f64, Option<f64>)> =
            cell.pins.iter().map(|pin| pin_limits(cell, pin, default_max_transition)).collect::<Result<_>>()?;
        limits.push(pins);
    }

    let mut out = String::new();
    write_header(&mut out, header, &sizes, default_max_transition)?;
    for (cell, pins) in cells.iter().zip(&limits) {
        write_cell(&mut out, cell, pins)?;
    }
    out.push_str("}\n");
    Ok(out)
}

/// Slew limits, all taken from the characterised tables.
///
/// An input pin's max_transition is the largest input transition (last index_1) of the tables
/// it is related_pin of, the least one where these differ, so no table is read past its last
/// index_1. default_max_transition is the least of these over the library. An input pin that
/// is related_pin of no table takes default_max_transition, and so does every output pin,
/// because that is the slew the next stage can take.
///
/// An output pin's max_capacitance starts from the model's, the largest load all its arcs were
/// characterised at, and is lowered where needed to the load at which one of its transition
/// tables reaches the pin's max_transition. The table is read by its own bilinear
/// interpolation, at the worst input transition from its first index_1 up to the related pin's
/// max_transition. A table that is past max_transition already at its first load is an error.
pub fn default_max_transition(cells: &[CellModel]) -> Result<f64> {
    cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
        .flat_map(|group| &group.tables)
        .filter_map(|(_, table)| table.index_1.last().copied())
        .min_by(f64::total_cmp)
        .ok_or_else(|| anyhow!("no cell of the library has a table, so there is no slew to limit inputs to"))
}

/// The least last index_1 of the tables whose related_pin is `input`, if any.
fn largest_table_slew(cell: &CellModel, input: &str) -> Option<f64> {
    cell.pins
        .iter()
        .flat_map(|pin| &pin.timing)
        .filter(|group| group.related_pin == input)
        .flat_map(|group| &group.tables)
        .filter_map(|(_, table)| table.index_1.last().copied())
        .min_by(f64::total_cmp)
}

/// max_transition of a pin and, for an output, its max_capacitance.
pub fn pin_limits(cell: &CellModel, pin: &PinModel, default_max_transition: f64) -> Result<(f64, Option<f64>)> {
    if pin.direction == Direction::Input {
        let max_transition = largest_table_slew(cell, &pin.name).unwrap_or(default_max_transition);
        return Ok((max_transition, None));
    }

    let at = format!("cell {}, pin {}", cell.name, pin.name);
    let Some(mut max_capacitance) = pin.max_capacitance else { bail!("{at}: output pin without max_capacitance") };
    for group in &pin.timing {
        let related_slew = largest_table_slew(cell, &group.related_pin).unwrap_or(default_max_transition);
        for (kind, table) in group.tables.iter().filter(|(kind, _)| !kind.is_delay()) {
            let load = load_at_transition(table, related_slew, default_max_transition).with_context(|| {
                format!(
                    "{at}, timing(related_pin {}, timing_type {}), table {kind}",
                    group.related_pin, group.timing_type
                )
            })?;
            max_capacitance = max_capacitance.min(load);
        }
    }
    Ok((default_max_transition, Some(max_capacitance)))
}

/// The least load at which `table`, read at any input transition from its first index_1 up to
/// `max_slew`, reaches `max_transition`; its last index_2 when it never does.
///
/// Along one load interval the bilinear table is linear in the load at every fixed input
/// transition, and along the input transition it is linear between index_1 points, so the worst
/// transition over the input range is at an index_1 point or at `max_slew` itself.
pub fn load_at_transition(table: &Table2, max_slew: f64, max_transition: f64) -> Result<f64> {
    crate::table::validate(table)?;
    let (first, last) = (table.index_1[0], table.index_1[table.index_1.len() - 1]);
    ensure!(
        (first..=last).contains(&max_slew),
        "input transition limit {max_slew} lies outside the table's index_1 from {first} to {last}"
    );
    let mut slews: Vec<f64> = table.index_1.iter().copied().filter(|slew| *slew < max_slew).collect();
    slews.push(max_slew);
    let column = |load: f64| -> Result<Vec<f64>> { slews.iter().map(|slew| crate::table::at(table, *slew, load)).collect() };

    let loads = &table.index_2;
    let mut below = column(loads[0])?;
    if let Some((slew, transition)) = slews.iter().zip(&below).find(|(_, transition)| **transition > max_transition) {
        bail!(
            "transition {transition} at input transition {slew} and the first load {} is already past max_transition {max_transition}, so no max_capacitance can hold it",
            loads[0]
        );
    }

    for pair in loads.windows(2) {
        let above = column(pair[1])?;
        let crossing = below
            .iter()
            .zip(&above)
            .filter(|(_, high)| **high > max_transition)
            .map(|(low, high)| pair[0] + (max_transition - low) / (high - low) * (pair[1] - pair[0]))
            .min_by(f64::total_cmp);
        if let Some(load) = crossing {
            return Ok(load);
        }
        below = above;
    }
    Ok(loads[loads.len() - 1])
}

/// Time, capacitance and voltage units are fixed: the model holds no unit of its own, cell/model.rs
/// states its numbers in ns and pF, and the corner's name gives its voltage in V. Writing them
/// under another unit would scale every table (a factor 1000 for "1ps"), so any other value fails.
const TIME_UNIT: &str = "1ns";
const VOLTAGE_UNIT: &str = "1V";
const CAPACITIVE_LOAD_UNIT: (f64, &str) = (1.0, "pf");
/// Liberty's allowed values of the units no written number is in (Liberty Reference Manual,
/// library group, unit attributes).
const CURRENT_UNITS: [&str; 5] = ["1uA", "10uA", "100uA", "1mA", "1A"];
const LEAKAGE_POWER_UNITS: [&str; 10] =
    ["1mW", "100uW", "10uW", "1uW", "100nW", "10nW", "1nW", "100pW", "10pW", "1pW"];
const RESISTANCE_UNITS: [&str; 4] = ["1ohm", "10ohm", "100ohm", "1kohm"];

/// The supply names of the library's voltage_map, with whether each is at the corner voltage
/// (true) or at 0 (false), in the order written.
const VOLTAGE_MAP: [(&str, bool); 4] = [("VPWR", true), ("VGND", false), ("VPB", true), ("VNB", false)];

/// A name or string written between double quotes: not empty, one line, no quote or backslash.
fn check_text(what: &str, text: &str) -> Result<()> {
    ensure!(!text.trim().is_empty(), "{what} is empty");
    ensure!(
        !text.contains(['"', '\\', '\n', '\r']),
        "{what} {text:?} holds a double quote, a backslash or a line break, which a Liberty string cannot hold"
    );
    Ok(())
}

fn check_unit(what: &str, unit: &str, allowed: &[&str]) -> Result<()> {
    ensure!(allowed.contains(&unit), "{what} {unit:?} is not one of Liberty's values {allowed:?}");
    Ok(())
}

/// Temperature (degrees C) and voltage (V) in a kit corner name such as "tt_025C_1v80" or
/// "ss_n40C_1v60"; None when the name is not of that form.
fn corner_conditions(corner: &str) -> Option<(f64, f64)> {
    let parts: Vec<&str> = corner.split('_').collect();
    let [process, temperature, voltage] = parts[..] else {
        return None;
    };
    let digits = |s: &str| !s.is_empty() && s.bytes().all(|b| b.is_ascii_digit());
    if !process.bytes().all(|b| b.is_ascii_lowercase()) || process.is_empty() {
        return None;
    }
    let temperature = temperature.strip_suffix('C')?;
    let (sign, magnitude) = match temperature.strip_prefix('n') {
        Some(rest) => (-1.0, rest),
        None => (1.0, temperature),
    };
    let (volts, hundredths) = voltage.split_once('v')?;
    if !digits(magnitude) || !digits(volts) || !digits(hundredths) {
        return None;
    }
    let temperature_c = sign * magnitude.parse::<f64>().ok()?;
    let voltage_v = format!("{volts}.{hundredths}").parse::<f64>().ok()?;
    Some((temperature_c, voltage_v))
}

fn check_header(h: &LibraryHeader) -> Result<()> {
    check_text("Liberty library name", &h.name)?;
    let lib = &h.name;
    ensure!(
        h.time_unit == TIME_UNIT,
        "Liberty library {lib}: time_unit {:?} is not {TIME_UNIT:?}, the unit the cell model's times are in",
        h.time_unit
    );
    ensure!(
        h.voltage_unit == VOLTAGE_UNIT,
        "Liberty library {lib}: voltage_unit {:?} is not {VOLTAGE_UNIT:?}, the unit of the corner's voltage",
        h.voltage_unit
    );
    check_unit(&format!("Liberty library {lib}: current_unit"), &h.current_unit, &CURRENT_UNITS)?;
    check_unit(
        &format!("Liberty library {lib}: leakage_power_unit"),
        &h.leakage_power_unit,
        &LEAKAGE_POWER_UNITS,
    )?;
    check_unit(
        &format!("Liberty library {lib}: pulling_resistance_unit"),
        &h.pulling_resistance_unit,
        &RESISTANCE_UNITS,
    )?;
    ensure!(
        h.capacitive_load_unit.0 == CAPACITIVE_LOAD_UNIT.0 && h.capacitive_load_unit.1 == CAPACITIVE_LOAD_UNIT.1,
        "Liberty library {lib}: capacitive_load_unit {:?} is not {CAPACITIVE_LOAD_UNIT:?}, the unit the cell model's capacitances are in",
        h.capacitive_load_unit
    );
    let t = &h.thresholds;
    for (name, pct) in t.named() {
        ensure!(
            (0.0..=100.0).contains(&pct),
            "Liberty library {lib}: {name} {pct} is not a percentage between 0 and 100"
        );
    }
    for (edge, lower, upper) in [
        ("rise", t.slew_lower_threshold_pct_rise, t.slew_upper_threshold_pct_rise),
        ("fall", t.slew_lower_threshold_pct_fall, t.slew_upper_threshold_pct_fall),
    ] {
        ensure!(
            lower < upper,
            "Liberty library {lib}: slew_lower_threshold_pct_{edge} {lower} is not below slew_upper_threshold_pct_{edge} {upper}"
        );
    }
    ensure!(
        t.slew_derate_from_library > 0.0 && t.slew_derate_from_library <= 1.0,
        "Liberty library {lib}: slew_derate_from_library {} is not in (0, 1]",
        t.slew_derate_from_library
    );
    ensure!(h.process.is_finite(), "Liberty library {lib}: process {} is not a number", h.process);
    ensure!(
        h.voltage.is_finite() && h.voltage > 0.0,
        "Liberty library {lib}: voltage {} is not a positive number",
        h.voltage
    );
    ensure!(
        h.temperature.is_finite(),
        "Liberty library {lib}: temperature {} is not a number",
        h.temperature
    );
    check_text(&format!("Liberty library {lib}: corner"), &h.corner)?;
    let Some((temperature_c, voltage_v)) = corner_conditions(&h.corner) else {
        bail!(
            "Liberty library {lib}: corner {:?} is not named as the kit names its corners (process_temperatureC_voltage, e.g. tt_025C_1v80 or ss_n40C_1v60)",
            h.corner
        )
    };
    ensure!(
        temperature_c == h.temperature && (voltage_v - h.voltage).abs() <= 1e-9 * voltage_v,
        "Liberty library {lib}: corner {} names {temperature_c} C and {voltage_v} V but the header gives temperature {} and voltage {}",
        h.corner,
        h.temperature,
        h.voltage
    );
    check_text(&format!("Liberty library {lib}: comment"), &h.comment)?;
    Ok(())
}

const PG_TYPES: [&str; 4] = ["primary_power", "primary_ground", "nwell", "pwell"];

/// The one pg_pin of `pg_type` in `cell`; an error if there is none or more than one.
fn pg_pin_of<'a>(cell: &'a CellModel, pg_type: &str) -> Result<&'a PgPin> {
    let found: Vec<&PgPin> = cell.pg_pins.iter().filter(|pg| pg.pg_type == pg_type).collect();
    match found[..] {
        [one] => Ok(one),
        [] => bail!("cell {}: no pg_pin of pg_type {pg_type}", cell.name),
        _ => bail!("cell {}: {} pg_pins of pg_type {pg_type}, one expected", cell.name, found.len()),
    }
}

fn check_cell(cell: &CellModel) -> Result<()> {
    check_text("cell name", &cell.name)?;
    let c = &cell.name;
    ensure!(
        cell.area.is_finite() && cell.area > 0.0,
        "cell {c}: area {} um^2 is not a positive number",
        cell.area
    );
    let mut pg_names = HashSet::new();
    for pg in &cell.pg_pins {
        check_text(&format!("cell {c}: pg_pin name"), &pg.name)?;
        ensure!(pg_names.insert(pg.name.as_str()), "cell {c}: two pg_pins named {}", pg.name);
        ensure!(
            PG_TYPES.contains(&pg.pg_type.as_str()),
            "cell {c}, pg_pin {}: pg_type {:?} is not one of {PG_TYPES:?}",
            pg.name,
            pg.pg_type
        );
        ensure!(
            VOLTAGE_MAP.iter().any(|(name, _)| *name == pg.voltage_name),
            "cell {c}, pg_pin {}: voltage_name {:?} is not in the library's voltage_map {:?}",
            pg.name,
            pg.voltage_name,
            VOLTAGE_MAP.map(|(name, _)| name)
        );
    }
    for pg_type in PG_TYPES {
        let pg = pg_pin_of(cell, pg_type)?;
        let at_supply = matches!(pg_type, "primary_power" | "nwell");
        ensure!(
            VOLTAGE_MAP.contains(&(pg.voltage_name.as_str(), at_supply)),
            "cell {c}, pg_pin {}: pg_type {pg_type} on voltage_name {}, which the voltage_map puts at {}",
            pg.name,
            pg.voltage_name,
            if at_supply { "0" } else { "the supply voltage" }
        );
    }
    if let Some(ff) = &cell.ff {
        let what = |attr: &str| format!("cell {c}, ff: {attr}");
        check_text(&what("variable_1"), &ff.variable_1)?;
        check_text(&what("variable_2"), &ff.variable_2)?;
        ensure!(
            ff.variable_1 != ff.variable_2,
            "cell {c}, ff: variable_1 and variable_2 are both {}",
            ff.variable_1
        );
        check_text(&what("clocked_on"), &ff.clocked_on)?;
        check_text(&what("next_state"), &ff.next_state)?;
        if let Some(clear) = &ff.clear {
            check_text(&what("clear"), clear)?;
        }
        if let Some(preset) = &ff.preset {
            check_text(&what("preset"), preset)?;
        }
    }
    ensure!(!cell.pins.is_empty(), "cell {c}: no pins");
    let mut pin_names = HashSet::new();
    for pin in &cell.pins {
        check_text(&format!("cell {c}: pin name"), &pin.name)?;
        ensure!(pin_names.insert(pin.name.as_str()), "cell {c}: two pins named {}", pin.name);
        ensure!(!pg_names.contains(pin.name.as_str()), "cell {c}: pin {} is also a pg_pin", pin.name);
    }
    for pin in &cell.pins {
        check_pin(cell, pin)?;
    }
    Ok(())
}

fn check_pin(cell: &CellModel, pin: &PinModel) -> Result<()> {
    let at = format!("cell {}, pin {}", cell.name, pin.name);
    match pin.direction {
        Direction::Input => {
            for (name, cap) in
                [("rise_capacitance", pin.rise_capacitance), ("fall_capacitance", pin.fall_capacitance)]
            {
                let Some(cap) = cap else { bail!("{at}: input pin without {name}") };
                ensure!(cap.is_finite() && cap > 0.0, "{at}: {name} {cap} is not a positive number");
            }
            ensure!(pin.function.is_none(), "{at}: input pin with a function");
            ensure!(pin.max_capacitance.is_none(), "{at}: input pin with max_capacitance");
            ensure!(
                pin.timing.is_empty(),
                "{at}: input pin with {} timing() groups; this writer writes delay tables on output pins only",
                pin.timing.len()
            );
        }
        Direction::Output => {
            let Some(function) = &pin.function else { bail!("{at}: output pin without function") };
            check_text(&format!("{at}: function"), function)?;
            let Some(max_cap) = pin.max_capacitance else {
                bail!("{at}: output pin without max_capacitance")
            };
            ensure!(
                max_cap.is_finite() && max_cap > 0.0,
                "{at}: max_capacitance {max_cap} is not a positive number"
            );
            for group in &pin.timing {
                for (kind, table) in &group.tables {
                    let Some(&heaviest) = table.index_2.last() else { continue };
                    ensure!(
                        max_cap <= heaviest,
                        "{at}: max_capacitance {max_cap} is above the largest load {heaviest} of the {kind} table related to {}",
                        group.related_pin
                    );
                }
            }
            ensure!(!pin.clock, "{at}: output pin marked clock");
            ensure!(
                pin.rise_capacitance.is_none() && pin.fall_capacitance.is_none(),
                "{at}: output pin with rise_capacitance or fall_capacitance, which this writer does not write"
            );
            let mut arcs = HashSet::new();
            for group in &pin.timing {
                check_timing(cell, &at, group)?;
                ensure!(
                    arcs.insert((group.related_pin.as_str(), group.timing_type)),
                    "{at}: two timing() groups with related_pin {} and timing_type {}",
                    group.related_pin,
                    group.timing_type
                );
            }
        }
    }
    Ok(())
}

fn check_timing(cell: &CellModel, at: &str, group: &TimingGroup) -> Result<()> {
    let at = format!("{at}, timing(related_pin {}, timing_type {})", group.related_pin, group.timing_type);
    ensure!(
        cell.pins.iter().any(|p| p.name == group.related_pin && p.direction == Direction::Input),
        "{at}: related_pin {} is not an input pin of the cell",
        group.related_pin
    );
    ensure!(!group.tables.is_empty(), "{at}: timing group with no table");
    let mut kinds = HashSet::new();
    for (kind, table) in &group.tables {
        ensure!(kinds.insert(*kind), "{at}: two {kind} tables");
        let what = if kind.is_delay() { "delay" } else { "transition" };
        check_table(&format!("{at}, table {kind}"), what, table)?;
    }
    check_sigma_tables(&at, group)
}

/// Seconds per unit of a Liberty time_unit: "1ns" is 1e-9, "100ps" 1e-10, "1ps" 1e-12.
pub fn time_unit_s(unit: &str) -> Result<f64> {
    let (count, scale) = match unit {
        _ if unit.ends_with("ns") => (&unit[..unit.len() - 2], 1e-9),
        _ if unit.ends_with("ps") => (&unit[..unit.len() - 2], 1e-12),
        _ => bail!("time_unit {unit:?} is neither ns nor ps"),
    };
    ensure!(["1", "10", "100"].contains(&count), "time_unit {unit:?} is not 1, 10 or 100 of ns or ps");
    Ok(count.parse::<f64>()? * scale)
}

/// LVF tables whose values are in units of `from_s` seconds, in the library's `time_unit`:
/// value * from_s / time_unit_s(time_unit).
pub fn lvf_in_library_unit(mut tables: Vec<SigmaTable>, from_s: f64, time_unit: &str) -> Result<Vec<SigmaTable>> {
    ensure!(from_s.is_finite() && from_s > 0.0, "an LVF table in units of {from_s} s");
    let factor = from_s / time_unit_s(time_unit)?;
    for table in &mut tables {
        for value in table.table.values.iter_mut().flatten() {
            *value *= factor;
        }
    }
    Ok(tables)
}

fn check_sigma_tables(at: &str, group: &TimingGroup) -> Result<()> {
    let mut sides = BTreeSet::new();
    for sigma in &group.sigma_tables {
        let name = sigma_group_name(sigma.kind);
        let table_at = format!("{at}, table {name} (sigma_type {})", sigma.sigma_type.liberty());
        ensure!(sides.insert((sigma.kind, sigma.sigma_type)), "{at}: two {name} tables with sigma_type {}", sigma.sigma_type.liberty());
        let Some((_, nominal)) = group.tables.iter().find(|(kind, _)| *kind == sigma.kind) else {
            bail!("{table_at}: the timing group has no {} table for it to go with", sigma.kind);
        };
        check_table(&table_at, "sigma", &sigma.table)?;
        ensure!(
            sigma.table.index_1 == nominal.index_1 && sigma.table.index_2 == nominal.index_2,
            "{table_at}: its grid (index_1 {:?}, index_2 {:?}) is not the {} table's (index_1 {:?}, index_2 {:?})",
            sigma.table.index_1,
            sigma.table.index_2,
            sigma.kind,
            nominal.index_1,
            nominal.index_2
        );
    }
    for &(kind, side) in &sides {
        let other = match side {
            SigmaType::Early => SigmaType::Late,
            SigmaType::Late => SigmaType::Early,
        };
        ensure!(
            sides.contains(&(kind, other)),
            "{at}: table {} has sigma_type {} but no {}",
            sigma_group_name(kind),
            side.liberty(),
            other.liberty()
        );
    }
    Ok(())
}

/// Index points must be finite, not negative and strictly increasing.
fn check_index(at: &str, name: &str, index: &[f64]) -> Result<()> {
    ensure!(!index.is_empty(), "{at}: {name} is empty");
    for (i, x) in index.iter().enumerate() {
        ensure!(x.is_finite() && *x >= 0.0, "{at}: {name}[{i}] = {x} is not a finite, non-negative number");
    }
    for (i, pair) in index.windows(2).enumerate() {
        ensure!(
            pair[1] > pair[0],
            "{at}: {name} is not increasing: {name}[{}] = {} after {name}[{i}] = {}",
            i + 1,
            pair[1],
            pair[0]
        );
    }
    Ok(())
}

/// `what` names the values in errors: delay, transition or sigma.
fn check_table(at: &str, what: &str, table: &Table2) -> Result<()> {
    check_index(at, "index_1", &table.index_1)?;
    check_index(at, "index_2", &table.index_2)?;
    ensure!(
        table.values.len() == table.index_1.len(),
        "{at}: {} rows of values for {} index_1 points",
        table.values.len(),
        table.index_1.len()
    );
    for (i, row) in table.values.iter().enumerate() {
        ensure!(
            row.len() == table.index_2.len(),
            "{at}: values row {i} has {} values for {} index_2 points",
            row.len(),
            table.index_2.len()
        );
        for (j, v) in row.iter().enumerate() {
            ensure!(
                v.is_finite() && *v >= 0.0,
                "{at}: {what} values[{i}][{j}] = {v} is NaN, infinite or negative"
            );
        }
    }
    Ok(())
}

/// `x` in fixed notation with SIGNIFICANT_DIGITS significant digits, trailing zeros trimmed
/// down to one decimal: 0.1234 -> "0.1234", 25 -> "25.0", 0.00178812345678 -> "0.001788123457".
pub fn liberty_number(x: f64) -> String {
    if x == 0.0 {
        return "0.0".to_string();
    }
    let exponent = x.abs().log10().floor() as i32;
    let decimals = (SIGNIFICANT_DIGITS - 1 - exponent).max(1) as usize;
    let mut text = format!("{x:.decimals$}");
    while text.ends_with('0') && !text.ends_with(".0") {
        text.pop();
    }
    text
}

/// `x` as `liberty_number` writes it, one step lower in the last digit where that reads back
/// above `x`: 0.00178812345678 -> "0.001788123456".
pub fn liberty_number_at_most(x: f64) -> String {
    let text = liberty_number(x);
    let read: f64 = text.parse().unwrap_or(f64::INFINITY);
    if read <= x {
        return text;
    }
    let exponent = x.abs().log10().floor() as i32;
    liberty_number(read - 10f64.powi(exponent + 1 - SIGNIFICANT_DIGITS))
}

fn number_list(xs: &[f64]) -> String {
    xs.iter().map(|x| liberty_number(*x)).collect::<Vec<_>>().join(", ")
}

fn write_header(
    out: &mut String,
    h: &LibraryHeader,
    sizes: &BTreeSet<(usize, usize)>,
    default_max_transition: f64,
) -> Result<()> {
    let n = liberty_number;
    writeln!(out, "library (\"{}\") {{", h.name)?;
    writeln!(out, "    technology(\"cmos\");")?;
    writeln!(out, "    delay_model : \"table_lookup\";")?;
    writeln!(out, "    comment : \"{}\";", h.comment)?;
    writeln!(out, "    time_unit : \"{}\";", h.time_unit)?;
    writeln!(out, "    voltage_unit : \"{}\";", h.voltage_unit)?;
    writeln!(out, "    current_unit : \"{}\";", h.current_unit)?;
    writeln!(out, "    leakage_power_unit : \"{}\";", h.leakage_power_unit)?;
    writeln!(out, "    pulling_resistance_unit : \"{}\";", h.pulling_resistance_unit)?;
    writeln!(
        out,
        "    capacitive_load_unit({}, \"{}\");",
        n(h.capacitive_load_unit.0),
        h.capacitive_load_unit.1
    )?;
    writeln!(out, "    default_max_transition : {};", n(default_max_transition))?;
    writeln!(out, "    nom_process : {};", n(h.process))?;
    writeln!(out, "    nom_voltage : {};", n(h.voltage))?;
    writeln!(out, "    nom_temperature : {};", n(h.temperature))?;
    writeln!(out, "    operating_conditions (\"{}\") {{", h.corner)?;
    writeln!(out, "        process : {};", n(h.process))?;
    writeln!(out, "        voltage : {};", n(h.voltage))?;
    writeln!(out, "        temperature : {};", n(h.temperature))?;
    writeln!(out, "    }}")?;
    writeln!(out, "    default_operating_conditions : \"{}\";", h.corner)?;
    for (name, value) in h.thresholds.named().into_iter().chain([("slew_derate_from_library", h.thresholds.slew_derate_from_library)]) {
        writeln!(out, "    {name} : {};", n(value))?;
    }
    for (name, at_supply) in VOLTAGE_MAP {
        writeln!(out, "    voltage_map(\"{name}\", {});", n(if at_supply { h.voltage } else { 0.0 }))?;
    }
    for &(n_1, n_2) in sizes {
        let ordinals = |len: usize| (1..=len).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
        writeln!(out, "    lu_table_template (\"{}\") {{", template_name(n_1, n_2))?;
        writeln!(out, "        variable_1 : \"input_net_transition\";")?;
        writeln!(out, "        variable_2 : \"total_output_net_capacitance\";")?;
        writeln!(out, "        index_1(\"{}\");", ordinals(n_1))?;
        writeln!(out, "        index_2(\"{}\");", ordinals(n_2))?;
        writeln!(out, "    }}")?;
    }
    Ok(())
}

fn write_cell(out: &mut String, cell: &CellModel, limits: &[(f64, Option<f64>)]) -> Result<()> {
    writeln!(out)?;
    writeln!(out, "    cell (\"{}\") {{", cell.name)?;
    writeln!(out, "        area : {};", liberty_number(cell.area))?;
    if let Some(ff) = &cell.ff {
        writeln!(out, "        ff (\"{}\", \"{}\") {{", ff.variable_1, ff.variable_2)?;
        writeln!(out, "            clocked_on : \"{}\";", ff.clocked_on)?;
        writeln!(out, "            next_state : \"{}\";", ff.next_state)?;
        if let Some(clear) = &ff.clear {
            writeln!(out, "            clear : \"{clear}\";")?;
        }
        if let Some(preset) = &ff.preset {
            writeln!(out, "            preset : \"{preset}\";")?;
        }
        writeln!(out, "        }}")?;
    }
    let nwell = &pg_pin_of(cell, "nwell")?.name;
    let pwell = &pg_pin_of(cell, "pwell")?.name;
    for pg in &cell.pg_pins {
        writeln!(out, "        pg_pin (\"{}\") {{", pg.name)?;
        writeln!(out, "            pg_type : \"{}\";", pg.pg_type)?;
        match pg.pg_type.as_str() {
            "primary_power" => writeln!(out, "            related_bias_pin : \"{nwell}\";")?,
            "primary_ground" => writeln!(out, "            related_bias_pin : \"{pwell}\";")?,
            _ => writeln!(out, "            physical_connection : \"device_layer\";")?,
        }
        writeln!(out, "            voltage_name : \"{}\";", pg.voltage_name)?;
        writeln!(out, "        }}")?;
    }
    let power = &pg_pin_of(cell, "primary_power")?.name;
    let ground = &pg_pin_of(cell, "primary_ground")?.name;
    for (pin, limits) in cell.pins.iter().zip(limits) {
        write_pin(out, pin, *limits, power, ground)?;
    }
    writeln!(out, "    }}")?;
    Ok(())
}

fn write_pin(
    out: &mut String,
    pin: &PinModel,
    (max_transition, max_capacitance): (f64, Option<f64>),
    power: &str,
    ground: &str,
) -> Result<()> {
    writeln!(out, "        pin (\"{}\") {{", pin.name)?;
    match pin.direction {
        Direction::Input => {
            let (Some(rise), Some(fall)) = (pin.rise_capacitance, pin.fall_capacitance) else {
                bail!("pin {}: input pin without capacitance", pin.name)
            };
            writeln!(out, "            direction : \"input\";")?;
            writeln!(out, "            capacitance : {};", liberty_number(0.5 * (rise + fall)))?;
            writeln!(out, "            rise_capacitance : {};", liberty_number(rise))?;
            writeln!(out, "            fall_capacitance : {};", liberty_number(fall))?;
            writeln!(out, "            clock : \"{}\";", pin.clock)?;
            writeln!(out, "            max_transition : {};", liberty_number(max_transition))?;
        }
        Direction::Output => {
            let (Some(function), Some(max_cap)) = (&pin.function, max_capacitance) else {
                bail!("pin {}: output pin without function or max_capacitance", pin.name)
            };
            writeln!(out, "            direction : \"output\";")?;
            writeln!(out, "            function : \"{function}\";")?;
            // Round down so that the transition at the written load stays within max_transition.
            writeln!(out, "            max_capacitance : {};", liberty_number_at_most(max_cap))?;
            writeln!(out, "            max_transition : {};", liberty_number(max_transition))?;
        }
    }
    writeln!(out, "            related_power_pin : \"{power}\";")?;
    writeln!(out, "            related_ground_pin : \"{ground}\";")?;
    for group in &pin.timing {
        writeln!(out, "            timing () {{")?;
        writeln!(out, "                related_pin : \"{}\";", group.related_pin)?;
        writeln!(out, "                timing_type : \"{}\";", group.timing_type)?;
        writeln!(out, "                timing_sense : \"{}\";", group.timing_sense)?;
        let mut tables: Vec<&(TableKind, Table2)> = group.tables.iter().collect();
        tables.sort_by_key(|(kind, _)| *kind);
        for (kind, table) in tables {
            write_table(out, kind.liberty(), None, table)?;
        }
        let mut sigmas: Vec<&SigmaTable> = group.sigma_tables.iter().collect();
        sigmas.sort_by_key(|sigma| (sigma.kind, sigma.sigma_type));
        for sigma in sigmas {
            write_table(out, &sigma_group_name(sigma.kind), Some(sigma.sigma_type), &sigma.table)?;
        }
        writeln!(out, "            }}")?;
    }
    writeln!(out, "        }}")?;
    Ok(())
}

/// One table group as the kit writes it: its template, its own index_1 and index_2, and one
/// quoted values row per index_1 point, rows joined by `, \` and a line break. An LVF table
/// also gets its sigma_type.
fn write_table(out: &mut String, name: &str, sigma_type: Option<SigmaType>, table: &Table2) -> Result<()> {
    let pad = " ".repeat(20);
    writeln!(
        out,
        "{}{name} (\"{}\") {{",
        &pad[4..],
        template_name(table.index_1.len(), table.index_2.len())
    )?;
    if let Some(sigma_type) = sigma_type {
        writeln!(out, "{pad}sigma_type : \"{}\";", sigma_type.liberty())?;
    }
    writeln!(out, "{pad}index_1(\"{}\");", number_list(&table.index_1))?;
    writeln!(out, "{pad}index_2(\"{}\");", number_list(&table.index_2))?;
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", number_list(row))).collect();
    writeln!(out, "{pad}values({});", rows.join(&format!(", \\\n{pad}    ")))?;
    writeln!(out, "{}}}", &pad[4..])?;
    Ok(())
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::liberty::{TimingSense, TimingType};

    const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/write");

    pub(crate) fn header() -> LibraryHeader {
        LibraryHeader {
            name: "utsig_sky130_fd_sc_hd__tt_025C_1v80".into(),
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            leakage_power_unit: "1nW".into(),
            pulling_resistance_unit: "1kohm".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            thresholds: Thresholds {
                input_threshold_pct_rise: 50.0,
                input_threshold_pct_fall: 50.0,
                output_threshold_pct_rise: 50.0,
                output_threshold_pct_fall: 50.0,
                slew_lower_threshold_pct_rise: 20.0,
                slew_upper_threshold_pct_rise: 80.0,
                slew_lower_threshold_pct_fall: 20.0,
                slew_upper_threshold_pct_fall: 80.0,
                slew_derate_from_library: 1.0,
            },
            corner: "tt_025C_1v80".into(),
            process: 1.0,
            voltage: 1.8,
            temperature: 25.0,
            comment: "utsig test sample, commit 0000000, cargo test --lib write".into(),
        }
    }

    /// The two test cells, as the char stage writes build/char/tt/CELL.json.
    fn cells() -> Vec<CellModel> {
        ["buf_1", "dfrtp_1"]
            .iter()
            .map(|name| {
                let path = format!("{CASES}/{name}.json");
                let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
                serde_json::from_str(&text).unwrap_or_else(|e| panic!("{path}: {e}"))
            })
            .collect()
    }

    /// A Liberty group read back: group name, its arguments, attributes in order, subgroups.
    #[derive(Debug, Default)]
    struct Group {
        kind: String,
        args: Vec<String>,
        attrs: Vec<(String, Vec<String>)>,
        groups: Vec<Group>,
    }

    impl Group {
        fn all(&self, kind: &str) -> impl Iterator<Item = &Group> {
            let kind = kind.to_string();
            self.groups.iter().filter(move |g| g.kind == kind)
        }
        fn group(&self, kind: &str, arg: &str) -> &Group {
            self.all(kind)
                .find(|g| g.args.first().map_or("", String::as_str) == arg)
                .unwrap_or_else(|| panic!("no {kind} ({arg}) in {} {:?}", self.kind, self.args))
        }
        fn attr(&self, name: &str) -> Vec<&str> {
            let found: Vec<_> = self.attrs.iter().filter(|(n, _)| n == name).collect();
            assert_eq!(found.len(), 1, "attribute {name} in {} {:?}", self.kind, self.args);
            found[0].1.iter().map(String::as_str).collect()
        }
        fn one(&self, name: &str) -> &str {
            self.attr(name)[0]
        }
    }

    /// A small reader of the Liberty subset the writer emits: groups, simple attributes
    /// (`name : value ;`) and complex attributes (`name ( a, b ) ;`), strings in double quotes,
    /// `\` line continuations.
    fn parse(text: &str) -> Group {
        let mut tokens = Vec::new();
        let mut chars = text.chars().peekable();
        while let Some(c) = chars.next() {
            match c {
                c if c.is_whitespace() || c == '\\' => {}
                '"' => {
                    tokens.push(format!("\"{}", chars.by_ref().take_while(|&c| c != '"').collect::<String>()))
                }
                '(' | ')' | '{' | '}' | ':' | ';' | ',' => tokens.push(c.to_string()),
                _ => {
                    let mut word = c.to_string();
                    while let Some(&next) = chars.peek() {
                        if next.is_whitespace() || "\"(){}:;,".contains(next) {
                            break;
                        }
                        word.push(next);
                        chars.next();
                    }
                    tokens.push(word);
                }
            }
        }
        let value = |t: &str| t.strip_prefix('"').unwrap_or(t).to_string();
        let mut pos = 0;
        fn body(tokens: &[String], pos: &mut usize, value: &dyn Fn(&str) -> String) -> Group {
            let mut group = Group::default();
            while *pos < tokens.len() && tokens[*pos] != "}" {
                let name = tokens[*pos].clone();
                *pos += 1;
                if tokens[*pos] == ":" {
                    group.attrs.push((name, vec![value(&tokens[*pos + 1])]));
                    assert_eq!(tokens[*pos + 2], ";", "after {}", tokens[*pos + 1]);
                    *pos += 3;
                    continue;
                }
                assert_eq!(tokens[*pos], "(", "after {name}");
                *pos += 1;
                let mut args = Vec::new();
                while tokens[*pos] != ")" {
                    if tokens[*pos] != "," {
                        args.push(value(&tokens[*pos]));
                    }
                    *pos += 1;
                }
                *pos += 1;
                if tokens[*pos] == "{" {
                    *pos += 1;
                    let mut sub = body(tokens, pos, value);
                    assert_eq!(tokens[*pos], "}");
                    *pos += 1;
                    sub.kind = name;
                    sub.args = args;
                    group.groups.push(sub);
                } else {
                    assert_eq!(tokens[*pos], ";", "after {name}(...)");
                    *pos += 1;
                    group.attrs.push((name, args));
                }
            }
            group
        }
        let mut top = body(&tokens, &mut pos, &value);
        assert_eq!(pos, tokens.len(), "text after the library group");
        assert_eq!(top.groups.len(), 1, "one library group");
        top.groups.remove(0)
    }

    fn numbers(list: &str) -> Vec<f64> {
        list.split(',').map(|x| x.trim().parse::<f64>().unwrap_or_else(|e| panic!("{x:?}: {e}"))).collect()
    }

    fn assert_close(read: f64, model: f64, what: &str) {
        let rel = if model == 0.0 { read.abs() } else { ((read - model) / model).abs() };
        assert!(rel <= 1e-9, "{what}: read {read}, model {model}");
    }

    #[test]
    fn two_cells_read_back() {
        let cells = cells();
        let text = write_library(&header(), &cells).unwrap();
        let lib = parse(&text);
        assert_eq!(lib.kind, "library");
        assert_eq!(lib.args, ["utsig_sky130_fd_sc_hd__tt_025C_1v80"]);
        assert_eq!(lib.attr("technology"), ["cmos"]);
        assert_eq!(lib.one("delay_model"), "table_lookup");
        assert_eq!(lib.one("time_unit"), "1ns");
        assert_eq!(lib.one("voltage_unit"), "1V");
        assert_eq!(lib.one("current_unit"), "1mA");
        assert_eq!(lib.one("leakage_power_unit"), "1nW");
        assert_eq!(lib.one("pulling_resistance_unit"), "1kohm");
        assert_eq!(lib.attr("capacitive_load_unit"), ["1.0", "pf"]);
        assert_eq!(lib.one("comment"), header().comment);
        assert_eq!(lib.one("default_operating_conditions"), "tt_025C_1v80");
        let oc = lib.group("operating_conditions", "tt_025C_1v80");
        assert_eq!((oc.one("process"), oc.one("voltage"), oc.one("temperature")), ("1.0", "1.8", "25.0"));
        assert_eq!((lib.one("nom_voltage"), lib.one("nom_temperature")), ("1.8", "25.0"));
        assert_eq!(lib.one("slew_upper_threshold_pct_fall"), "80.0");
        assert_eq!(lib.one("default_max_transition"), "1.5");
        let maps: Vec<_> =
            lib.attrs.iter().filter(|(n, _)| n == "voltage_map").map(|(_, a)| a.join(" ")).collect();
        assert_eq!(maps, ["VPWR 1.8", "VGND 0.0", "VPB 1.8", "VNB 0.0"]);

        // One template per table size, each with the index lengths in its name and axes.
        let templates: Vec<_> = lib.all("lu_table_template").map(|t| t.args[0].as_str()).collect();
        assert_eq!(templates, ["utsig_delay_3x4", "utsig_delay_5x6", "utsig_delay_7x8"]);
        let t = lib.group("lu_table_template", "utsig_delay_3x4");
        assert_eq!(t.one("variable_1"), "input_net_transition");
        assert_eq!(t.one("variable_2"), "total_output_net_capacitance");
        assert_eq!((numbers(t.one("index_1")).len(), numbers(t.one("index_2")).len()), (3, 4));

        let names: Vec<_> = lib.all("cell").map(|c| c.args[0].as_str()).collect();
        assert_eq!(names, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfrtp_1"]);
        for model in &cells {
            let cell = lib.group("cell", &model.name);
            assert_eq!(cell.one("area").parse::<f64>().unwrap(), model.area);
            let vpwr = cell.group("pg_pin", "VPWR");
            assert_eq!(
                (vpwr.one("pg_type"), vpwr.one("related_bias_pin"), vpwr.one("voltage_name")),
                ("primary_power", "VPB", "VPWR")
            );
            let vgnd = cell.group("pg_pin", "VGND");
            assert_eq!((vgnd.one("pg_type"), vgnd.one("related_bias_pin")), ("primary_ground", "VNB"));
            for well in ["VPB", "VNB"] {
                assert_eq!(cell.group("pg_pin", well).one("physical_connection"), "device_layer");
            }
            let pins: Vec<_> = cell.all("pin").map(|p| p.args[0].as_str()).collect();
            let model_pins: Vec<_> = model.pins.iter().map(|p| p.name.as_str()).collect();
            assert_eq!(pins, model_pins, "pins in model order");
            for mp in &model.pins {
                let pin = cell.group("pin", &mp.name);
                assert_eq!((pin.one("related_power_pin"), pin.one("related_ground_pin")), ("VPWR", "VGND"));
                if mp.direction == Direction::Input {
                    let (rise, fall) = (mp.rise_capacitance.unwrap(), mp.fall_capacitance.unwrap());
                    assert_eq!(pin.one("direction"), "input");
                    assert_close(pin.one("capacitance").parse().unwrap(), 0.5 * (rise + fall), "capacitance");
                    assert_close(pin.one("rise_capacitance").parse().unwrap(), rise, "rise_capacitance");
                    assert_close(pin.one("fall_capacitance").parse().unwrap(), fall, "fall_capacitance");
                    assert_eq!(pin.one("clock"), if mp.clock { "true" } else { "false" });
                    assert_eq!(pin.one("max_transition"), "1.5");
                    continue;
                }
                assert_eq!(pin.one("direction"), "output");
                assert_eq!(pin.one("function"), mp.function.as_deref().unwrap());
                assert_eq!(pin.one("max_transition"), "1.5");
                let max_capacitance: f64 = pin.one("max_capacitance").parse().unwrap();
                assert!(max_capacitance <= mp.max_capacitance.unwrap(), "{} max_capacitance", model.name);
                let groups: Vec<_> = pin.all("timing").collect();
                assert_eq!(groups.len(), mp.timing.len());
                for (g, mg) in groups.iter().zip(&mp.timing) {
                    assert_eq!(g.one("related_pin"), mg.related_pin);
                    assert_eq!(g.one("timing_type"), mg.timing_type.liberty());
                    assert_eq!(g.one("timing_sense"), mg.timing_sense.liberty());
                    assert_eq!(g.groups.len(), mg.tables.len());
                    for (tg, (kind, mt)) in g.groups.iter().zip(&mg.tables) {
                        let at = format!("{} {} {kind}", model.name, mg.related_pin);
                        assert_eq!(tg.kind, kind.liberty(), "{at}: table order");
                        assert_eq!(tg.args, [template_name(mt.index_1.len(), mt.index_2.len())], "{at}");
                        let index_1 = numbers(tg.one("index_1"));
                        let index_2 = numbers(tg.one("index_2"));
                        assert_eq!(
                            (index_1.len(), index_2.len()),
                            (mt.index_1.len(), mt.index_2.len()),
                            "{at}: axes"
                        );
                        index_1.iter().zip(&mt.index_1).for_each(|(r, m)| assert_close(*r, *m, &at));
                        index_2.iter().zip(&mt.index_2).for_each(|(r, m)| assert_close(*r, *m, &at));
                        let rows = tg.attr("values");
                        assert_eq!(rows.len(), mt.values.len(), "{at}: one row per index_1 point");
                        for (row, mrow) in rows.iter().zip(&mt.values) {
                            let row = numbers(row);
                            assert_eq!(row.len(), mrow.len(), "{at}: one value per index_2 point");
                            row.iter().zip(mrow).for_each(|(r, m)| assert_close(*r, *m, &at));
                        }
                    }
                }
            }
        }

        // The arcs of the two test cells, by their Liberty strings.
        let q = lib.group("cell", "sky130_fd_sc_hd__dfrtp_1").group("pin", "Q");
        let arcs: Vec<_> = q
            .all("timing")
            .map(|g| {
                let tables: Vec<_> = g.groups.iter().map(|t| t.kind.as_str()).collect();
                (g.one("related_pin"), g.one("timing_type"), g.one("timing_sense"), tables.join(" "))
            })
            .collect();
        assert_eq!(
            arcs,
            [
                (
                    "CLK",
                    "rising_edge",
                    "non_unate",
                    "cell_rise cell_fall rise_transition fall_transition".into()
                ),
                ("RESET_B", "clear", "positive_unate", "cell_fall fall_transition".to_string()),
            ]
        );
        let ff = lib.group("cell", "sky130_fd_sc_hd__dfrtp_1").group("ff", "IQ");
        assert_eq!(ff.args, ["IQ", "IQ_N"]);
        assert_eq!((ff.one("clocked_on"), ff.one("next_state"), ff.one("clear")), ("CLK", "D", "!RESET_B"));
        let buf_x = lib.group("cell", "sky130_fd_sc_hd__buf_1").group("pin", "X");
        let arc = buf_x.group("timing", "");
        assert_eq!((arc.one("timing_type"), arc.one("timing_sense")), ("combinational", "positive_unate"));

        // 0.1234 ns in the model is 0.1234 in the ns library, in row 1 (the second input
        // transition, 0.2 ns) and column 2 (the third load, 0.08 pF) of the 3 x 4 table.
        let cell_rise = &arc.groups[0];
        assert_eq!(cell_rise.kind, "cell_rise");
        assert_eq!(cells[0].pins[1].timing[0].tables[0].1.values[1][2], 0.1234);
        assert_eq!(numbers(cell_rise.one("index_1")), [0.01, 0.2, 1.5]);
        assert_eq!(numbers(cell_rise.one("index_2")), [0.0005, 0.01, 0.08, 0.35]);
        let row_1: Vec<&str> = cell_rise.attr("values")[1].split(", ").collect();
        assert_eq!(row_1[2], "0.1234");
        // The values rows as the kit writes them: `values("...", \` then one row per line.
        assert!(text.contains("values(\"0.053051, 0.09012, 0.36326, 1.4168\", \\\n"), "{text}");
        assert!(text.contains("\", \\\n                        \"0.0"), "{text}");
    }

    /// A 2 x 3 transition table: input transitions 0.1 and 1.0, loads 0, 0.1 and 0.3.
    fn transition_table() -> Table2 {
        Table2 {
            index_1: vec![0.1, 1.0],
            index_2: vec![0.0, 0.1, 0.3],
            values: vec![vec![0.2, 0.6, 1.4], vec![0.5, 0.9, 1.7]],
        }
    }

    #[test]
    fn load_limit_is_interpolated_at_the_worst_input_transition() {
        // Half way along index_1 the column is 0.35, 0.75, 1.55, which reaches 1.0 at
        // 0.1 + 0.2 * (1.0 - 0.75) / (1.55 - 0.75) = 0.1625. The row at 0.1 reaches it later,
        // at 0.1 + 0.2 * 0.4 / 0.8 = 0.2.
        let load = load_at_transition(&transition_table(), 0.55, 1.0).unwrap();
        assert!((load - 0.1625).abs() < 1e-12, "{load}");
        let load = load_at_transition(&transition_table(), 1.0, 1.0).unwrap();
        assert!((load - 0.125).abs() < 1e-12, "{load}");
        let load = load_at_transition(&transition_table(), 0.1, 1.0).unwrap();
        assert!((load - 0.2).abs() < 1e-12, "{load}");
    }

    #[test]
    fn an_interior_input_transition_can_be_the_worst() {
        let mut table = transition_table();
        table.index_1 = vec![0.1, 0.5, 1.0];
        table.values.insert(1, vec![0.3, 0.8, 1.6]);
        let load = load_at_transition(&table, 1.0, 1.0).unwrap();
        assert!((load - 0.125).abs() < 1e-12, "{load}");

        // With the last row lowered the row at 0.5 is the worst, and it reaches 1.0 at
        // 0.1 + 0.2 * 0.2 / 0.8 = 0.15.
        table.values[2] = vec![0.25, 0.5, 1.2];
        let load = load_at_transition(&table, 1.0, 1.0).unwrap();
        assert!((load - 0.15).abs() < 1e-12, "{load}");
    }

    #[test]
    fn a_transition_that_never_reaches_the_limit_keeps_the_last_load() {
        assert_eq!(load_at_transition(&transition_table(), 1.0, 1.7).unwrap(), 0.3);
        assert_eq!(load_at_transition(&transition_table(), 1.0, 2.5).unwrap(), 0.3);
        let load = load_at_transition(&transition_table(), 1.0, 1.7 - 1e-9).unwrap();
        assert!(load < 0.3 && load > 0.3 - 1e-8, "{load}");
    }

    #[test]
    fn a_transition_past_the_limit_at_the_first_load_fails() {
        assert_eq!(load_at_transition(&transition_table(), 1.0, 0.5).unwrap(), 0.0);
        let err = format!("{:#}", load_at_transition(&transition_table(), 1.0, 0.499).unwrap_err());
        assert!(
            err.contains("transition 0.5 at input transition 1 and the first load 0 is already past max_transition 0.499"),
            "{err}"
        );
        let mut c = cells();
        buf_table(&mut c, 2).values[2][0] = 1.6;
        fails(
            &c,
            &[BUF_ARC, "table rise_transition", "transition 1.6 at input transition 1.5 and the first load 0.0005"],
        );
    }

    #[test]
    fn a_slew_limit_outside_the_table_fails() {
        let err = format!("{:#}", load_at_transition(&transition_table(), 1.5, 1.0).unwrap_err());
        assert!(err.contains("input transition limit 1.5 lies outside the table's index_1 from 0.1 to 1"), "{err}");
        let mut table = transition_table();
        table.values[1][2] = f64::NAN;
        let err = format!("{:#}", load_at_transition(&table, 1.0, 1.0).unwrap_err());
        assert!(err.contains("table value [1][2] is not a finite number"), "{err}");
        table.index_2.clear();
        assert!(load_at_transition(&table, 1.0, 1.0).is_err());
    }

    fn pin<'a>(lib: &'a Group, cell: &str, pin: &str) -> &'a Group {
        lib.group("cell", &format!("sky130_fd_sc_hd__{cell}")).group("pin", pin)
    }

    #[test]
    fn the_least_largest_slew_is_picked_in_either_order() {
        for (clock_slew, reset_slew) in [(1.2, 1.5), (1.5, 1.2)] {
            let mut c = cells();
            let q = &mut c[1].pins[3];
            for (group, slew) in q.timing.iter_mut().zip([clock_slew, reset_slew]) {
                for (_, table) in &mut group.tables {
                    *table.index_1.last_mut().unwrap() = slew;
                }
            }
            let lib = parse(&write_library(&header(), &c).unwrap());
            assert_eq!(lib.one("default_max_transition"), "1.2");
            assert_eq!(pin(&lib, "dfrtp_1", "CLK").one("max_transition"), liberty_number(clock_slew));
            assert_eq!(pin(&lib, "dfrtp_1", "RESET_B").one("max_transition"), liberty_number(reset_slew));
            assert_eq!(pin(&lib, "dfrtp_1", "D").one("max_transition"), "1.2");
            assert_eq!(pin(&lib, "dfrtp_1", "Q").one("max_transition"), "1.2");
            assert_eq!(pin(&lib, "buf_1", "A").one("max_transition"), "1.5");
            assert_eq!(pin(&lib, "buf_1", "X").one("max_transition"), "1.2");
        }
        for (first, second) in [(1.3, 1.5), (1.5, 1.3)] {
            let mut c = cells();
            for (table, slew) in [(0, first), (2, second)] {
                *buf_table(&mut c, table).index_1.last_mut().unwrap() = slew;
            }
            let lib = parse(&write_library(&header(), &c).unwrap());
            assert_eq!(lib.one("default_max_transition"), "1.3");
            assert_eq!(pin(&lib, "buf_1", "A").one("max_transition"), "1.3");
            assert_eq!(pin(&lib, "dfrtp_1", "CLK").one("max_transition"), "1.5");
        }
    }

    #[test]
    fn the_least_load_limit_is_picked_in_either_order() {
        // Flat transition tables reach 1.5 where they are set to: 0.1 and 0.2 pF.
        let ramp = |load_at_limit: f64| move |load: f64| 1.5 * load / load_at_limit;
        for (rise_at, fall_at) in [(0.1, 0.2), (0.2, 0.1)] {
            let mut c = cells();
            for (table, shape) in [(2, ramp(rise_at)), (3, ramp(fall_at))] {
                let table = buf_table(&mut c, table);
                let loads = table.index_2.clone();
                for row in &mut table.values {
                    *row = loads.iter().map(|load| shape(*load)).collect();
                }
            }
            let lib = parse(&write_library(&header(), &c).unwrap());
            let max_capacitance: f64 = pin(&lib, "buf_1", "X").one("max_capacitance").parse().unwrap();
            assert!((max_capacitance - 0.1).abs() < 1e-9, "{max_capacitance}");
        }
    }

    #[test]
    fn the_written_max_capacitance_meets_its_transition_limit() {
        let c = cells();
        let lib = parse(&write_library(&header(), &c).unwrap());
        for (cell, name, model) in [("buf_1", "X", &c[0].pins[1]), ("dfrtp_1", "Q", &c[1].pins[3])] {
            let max_capacitance: f64 = pin(&lib, cell, name).one("max_capacitance").parse().unwrap();
            let worst = model
                .timing
                .iter()
                .flat_map(|group| &group.tables)
                .filter(|(kind, _)| !kind.is_delay())
                .flat_map(|(_, table)| {
                    table.index_1.iter().map(|slew| crate::table::at(table, *slew, max_capacitance).unwrap())
                })
                .fold(0.0, f64::max);
            assert!((worst - 1.5).abs() < 1e-8, "{cell}: transition {worst} at max_capacitance {max_capacitance}");
            assert!(max_capacitance < model.max_capacitance.unwrap(), "{cell}: {max_capacitance}");
        }
    }

    #[test]
    fn tables_are_written_in_liberty_order_whatever_the_model_order() {
        let mut cells = cells();
        cells[0].pins[1].timing[0].tables.reverse();
        let lib = parse(&write_library(&header(), &cells).unwrap());
        let arc = lib.group("cell", "sky130_fd_sc_hd__buf_1").group("pin", "X").group("timing", "");
        let kinds: Vec<_> = arc.groups.iter().map(|t| t.kind.as_str()).collect();
        assert_eq!(kinds, ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]);
    }

    #[test]
    fn numbers_keep_ten_significant_digits() {
        for (x, text) in [
            (0.1234, "0.1234"),
            (25.0, "25.0"),
            (1.8, "1.8"),
            (0.0, "0.0"),
            (-40.0, "-40.0"),
            (0.0005, "0.0005"),
        ] {
            assert_eq!(liberty_number(x), text);
        }
        assert_eq!(liberty_number(0.00178812345678), "0.001788123457");
        for x in [
            0.00178812345678,
            1.2345678901234e-7,
            12345.678901234,
            0.0099999999999,
            0.99999999996,
            1e-3,
            7.0 / 3.0,
        ] {
            let read: f64 = liberty_number(x).parse().unwrap();
            assert!(((read - x) / x).abs() <= 5e-10, "{x} written as {}", liberty_number(x));
        }
    }

    #[test]
    fn max_capacitance_is_rounded_down() {
        assert_eq!(liberty_number_at_most(0.00178812345678), "0.001788123456");
        assert_eq!(liberty_number_at_most(0.00178812345638), "0.001788123456");
        assert_eq!(liberty_number_at_most(0.99999999996), "0.9999999999");
        assert_eq!(liberty_number_at_most(0.517283), "0.517283");
        assert_eq!(liberty_number_at_most(0.35), "0.35");
    }

    #[test]
    fn file_name_names_the_corner() {
        assert_eq!(library_file_name("tt_025C_1v80"), "utsig_sky130_fd_sc_hd__tt_025C_1v80.lib");
    }

    #[test]
    fn the_comment_names_the_last_commit_of_the_sources() {
        let folder = std::env::temp_dir().join(format!("utsig-sources-commit-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("src")).unwrap();
        let git = |args: &[&str]| {
            let output = Command::new("git")
                .arg("-C")
                .arg(&folder)
                .args(["-c", "user.name=utsig test", "-c", "user.email=test@example.invalid"])
                .args(args)
                .output()
                .unwrap();
            assert!(output.status.success(), "git {args:?}: {}", String::from_utf8_lossy(&output.stderr));
            String::from_utf8_lossy(&output.stdout).trim().to_string()
        };
        assert_eq!(sources_commit(&folder).unwrap(), "none, the sources are not a git work tree of their own");

        git(&["init", "-q"]);
        std::fs::write(folder.join("README.md"), "notes\n").unwrap();
        git(&["add", "."]);
        git(&["commit", "-q", "-m", "notes"]);
        assert_eq!(sources_commit(&folder).unwrap(), "none, the sources were never committed");

        std::fs::write(folder.join("src/lib.rs"), "// one\n").unwrap();
        git(&["add", "."]);
        git(&["commit", "-q", "-m", "sources"]);
        let sources = git(&["rev-parse", "HEAD"]);
        assert_eq!(sources_commit(&folder).unwrap(), sources);

        // A sample committed after its sources still names them.
        std::fs::create_dir_all(folder.join("lib/tt")).unwrap();
        std::fs::write(folder.join("lib/tt/sample.lib"), "library\n").unwrap();
        git(&["add", "."]);
        git(&["commit", "-q", "-m", "sample"]);
        assert_ne!(git(&["rev-parse", "HEAD"]), sources);
        assert_eq!(sources_commit(&folder).unwrap(), sources);

        std::fs::write(folder.join("src/lib.rs"), "// two\n").unwrap();
        assert_eq!(sources_commit(&folder).unwrap(), format!("{sources}-dirty"));
        git(&["checkout", "-q", "src/lib.rs"]);
        std::fs::write(folder.join("utsig.toml"), "cells = []\n").unwrap();
        assert_eq!(sources_commit(&folder).unwrap(), format!("{sources}-dirty"));
        std::fs::remove_file(folder.join("utsig.toml")).unwrap();
        std::fs::write(folder.join("README.md"), "more notes\n").unwrap();
        assert_eq!(sources_commit(&folder).unwrap(), sources);

        // A folder inside another work tree is not one of its own.
        assert_eq!(
            sources_commit(&folder.join("src")).unwrap(),
            "none, the sources are not a git work tree of their own"
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn corner_names_are_read_as_the_kit_writes_them() {
        assert_eq!(corner_conditions("tt_025C_1v80"), Some((25.0, 1.8)));
        assert_eq!(corner_conditions("ss_n40C_1v60"), Some((-40.0, 1.6)));
        for bad in ["tt", "tt_025_1v80", "tt_025C_180", "tt_x25C_1v80", "tt_025C_1v80_x", "_025C_1v80"] {
            assert_eq!(corner_conditions(bad), None, "{bad}");
        }
    }

    fn fails(cells: &[CellModel], expected: &[&str]) {
        fails_with(&header(), cells, expected)
    }

    fn fails_with(header: &LibraryHeader, cells: &[CellModel], expected: &[&str]) {
        let err = format!("{:#}", write_library(header, cells).expect_err("a bad model must fail"));
        for part in expected {
            assert!(err.contains(part), "error {err:?} does not name {part:?}");
        }
    }

    const BUF_ARC: &str =
        "cell sky130_fd_sc_hd__buf_1, pin X, timing(related_pin A, timing_type combinational)";
    const CLEAR_ARC: &str =
        "cell sky130_fd_sc_hd__dfrtp_1, pin Q, timing(related_pin RESET_B, timing_type clear)";

    fn buf_table(cells: &mut [CellModel], n: usize) -> &mut Table2 {
        &mut cells[0].pins[1].timing[0].tables[n].1
    }

    #[test]
    fn empty_cell_list_fails() {
        fails(&[], &["utsig_sky130_fd_sc_hd__tt_025C_1v80", "the cell list is empty"]);
    }

    #[test]
    fn values_not_matching_the_index_lengths_fail() {
        let mut c = cells();
        buf_table(&mut c, 0).values.pop();
        fails(&c, &[BUF_ARC, "table cell_rise", "2 rows of values for 3 index_1 points"]);
        let mut c = cells();
        buf_table(&mut c, 1).values.push(vec![0.2; 4]);
        fails(&c, &[BUF_ARC, "table cell_fall", "4 rows of values for 3 index_1 points"]);
        let mut c = cells();
        buf_table(&mut c, 2).values[2].pop();
        fails(&c, &[BUF_ARC, "table rise_transition", "values row 2 has 3 values for 4 index_2 points"]);
        let mut c = cells();
        buf_table(&mut c, 3).values[0].push(0.3);
        fails(&c, &[BUF_ARC, "table fall_transition", "values row 0 has 5 values for 4 index_2 points"]);
    }

    #[test]
    fn non_increasing_index_fails() {
        let mut c = cells();
        let t = buf_table(&mut c, 0);
        t.index_1[2] = t.index_1[1];
        fails(
            &c,
            &[
                BUF_ARC,
                "table cell_rise",
                "index_1 is not increasing",
                "index_1[2] = 0.2 after index_1[1] = 0.2",
            ],
        );
        let mut c = cells();
        buf_table(&mut c, 1).index_2.swap(0, 1);
        fails(&c, &[BUF_ARC, "table cell_fall", "index_2 is not increasing"]);
        let mut c = cells();
        buf_table(&mut c, 1).index_2[0] = f64::NAN;
        fails(&c, &[BUF_ARC, "index_2[0] = NaN is not a finite, non-negative number"]);
        let mut c = cells();
        buf_table(&mut c, 1).index_2 = vec![];
        fails(&c, &[BUF_ARC, "index_2 is empty"]);
    }

    #[test]
    fn nan_or_negative_values_fail_and_zero_passes() {
        let mut c = cells();
        buf_table(&mut c, 0).values[0][0] = f64::NAN;
        fails(&c, &[BUF_ARC, "table cell_rise", "delay values[0][0] = NaN"]);
        let mut c = cells();
        buf_table(&mut c, 1).values[2][3] = -1e-12;
        fails(&c, &[BUF_ARC, "table cell_fall", "delay values[2][3] = -0.000000000001"]);
        let mut c = cells();
        c[1].pins[3].timing[1].tables[1].1.values[4][5] = -1e-12;
        fails(&c, &[CLEAR_ARC, "table fall_transition", "transition values[4][5]"]);
        let mut c = cells();
        buf_table(&mut c, 3).values[1][1] = f64::INFINITY;
        fails(&c, &[BUF_ARC, "table fall_transition", "transition values[1][1] = inf"]);
        let mut c = cells();
        buf_table(&mut c, 0).values[0][0] = 0.0;
        buf_table(&mut c, 3).values[0][0] = 0.0;
        write_library(&header(), &c).unwrap();
    }

    #[test]
    fn timing_group_without_tables_fails() {
        let mut c = cells();
        c[1].pins[3].timing[1].tables.clear();
        fails(&c, &[CLEAR_ARC, "timing group with no table"]);
    }

    #[test]
    fn output_pin_without_function_fails() {
        let mut c = cells();
        c[1].pins[3].function = None;
        fails(&c, &["cell sky130_fd_sc_hd__dfrtp_1, pin Q: output pin without function"]);
    }

    #[test]
    fn input_pin_without_capacitance_fails() {
        let mut c = cells();
        c[1].pins[1].rise_capacitance = None;
        fails(&c, &["cell sky130_fd_sc_hd__dfrtp_1, pin D: input pin without rise_capacitance"]);
        let mut c = cells();
        c[0].pins[0].fall_capacitance = None;
        fails(&c, &["cell sky130_fd_sc_hd__buf_1, pin A: input pin without fall_capacitance"]);
    }

    #[test]
    fn two_pins_of_one_name_fail() {
        let mut c = cells();
        c[1].pins[2].name = "D".into();
        fails(&c, &["cell sky130_fd_sc_hd__dfrtp_1: two pins named D"]);
    }

    /// A change that makes a good model or header bad.
    type CellGarble = fn(&mut Vec<CellModel>);
    type HeaderGarble = fn(&mut LibraryHeader);

    #[test]
    fn other_garbled_models_fail() {
        let cases: Vec<(CellGarble, &str)> = vec![
            (|c| c[1].name = c[0].name.clone(), "two cells named sky130_fd_sc_hd__buf_1"),
            (
                |c| c[0].pins[1].timing[0].related_pin = "B".into(),
                "related_pin B is not an input pin of the cell",
            ),
            (
                |c| c[0].pins[1].timing[0].related_pin = "X".into(),
                "related_pin X is not an input pin of the cell",
            ),
            (
                |c| c[0].pins[1].timing[0].tables[1].0 = TableKind::CellRise,
                "timing(related_pin A, timing_type combinational): two cell_rise tables",
            ),
            (
                |c| {
                    let twin = c[1].pins[3].timing[0].clone();
                    c[1].pins[3].timing.push(twin)
                },
                "two timing() groups with related_pin CLK and timing_type rising_edge",
            ),
            (
                |c| c[0].pg_pins.retain(|p| p.name != "VPB"),
                "cell sky130_fd_sc_hd__buf_1: no pg_pin of pg_type nwell",
            ),
            (|c| c[0].pg_pins[0].pg_type = "ground".into(), "pg_pin VGND: pg_type \"ground\""),
            (
                |c| c[0].pg_pins[0].voltage_name = "VSS".into(),
                "voltage_name \"VSS\" is not in the library's voltage_map",
            ),
            (
                |c| c[0].pg_pins[0].voltage_name = "VPWR".into(),
                "pg_pin VGND: pg_type primary_ground on voltage_name VPWR, which the voltage_map puts at the supply voltage",
            ),
            (
                |c| c[0].pg_pins[2].voltage_name = "VNB".into(),
                "pg_pin VPB: pg_type nwell on voltage_name VNB, which the voltage_map puts at 0",
            ),
            (|c| c[0].area = 0.0, "cell sky130_fd_sc_hd__buf_1: area 0 um^2"),
            (|c| c[0].pins[1].max_capacitance = None, "pin X: output pin without max_capacitance"),
            (
                |c| c[0].pins[1].max_capacitance = Some(0.35 * (1.0 + 1e-12)),
                "pin X: max_capacitance 0.35000000000035003 is above the largest load 0.35 of the cell_rise table related to A",
            ),
            (
                |c| c[0].pins[0].fall_capacitance = Some(-1e-6),
                "pin A: fall_capacitance -0.000001 is not a positive number",
            ),
            (|c| c[0].pins[1].function = Some("A\"".into()), "holds a double quote"),
            (
                |c| {
                    let arc = c[0].pins[1].timing[0].clone();
                    c[0].pins[0].timing.push(arc)
                },
                "pin A: input pin with 1 timing() groups",
            ),
            (
                |c| c[1].ff.as_mut().unwrap().next_state = String::new(),
                "cell sky130_fd_sc_hd__dfrtp_1, ff: next_state is empty",
            ),
        ];
        for (garble, expected) in cases {
            let mut c = cells();
            garble(&mut c);
            fails(&c, &[expected]);
        }
    }

    #[test]
    fn garbled_headers_fail() {
        let cases: Vec<(HeaderGarble, &str)> = vec![
            (|h| h.time_unit = "1ps".into(), "time_unit \"1ps\" is not \"1ns\", the unit the cell model's times are in"),
            (|h| h.voltage_unit = "1mV".into(), "voltage_unit \"1mV\" is not \"1V\""),
            (|h| h.capacitive_load_unit.1 = "ff".into(), "capacitive_load_unit (1.0, \"ff\") is not (1.0, \"pf\")"),
            (|h| h.capacitive_load_unit.0 = 1000.0, "capacitive_load_unit (1000.0, \"pf\") is not"),
            (|h| h.current_unit = "1nA".into(), "current_unit \"1nA\" is not one of Liberty's values"),
            (|h| h.thresholds.slew_upper_threshold_pct_rise = 100.000001, "slew_upper_threshold_pct_rise 100.000001 is not a percentage"),
            (|h| h.thresholds.slew_lower_threshold_pct_fall = 80.0, "slew_lower_threshold_pct_fall 80 is not below slew_upper_threshold_pct_fall 80"),
            (|h| h.thresholds.slew_derate_from_library = 0.0, "slew_derate_from_library 0 is not in (0, 1]"),
            (|h| h.voltage = 1.6, "corner tt_025C_1v80 names 25 C and 1.8 V but the header gives temperature 25 and voltage 1.6"),
            (|h| h.temperature = -40.0, "but the header gives temperature -40"),
            (|h| h.corner = "typical".into(), "corner \"typical\" is not named as the kit names its corners"),
            (|h| h.comment = "two\nlines".into(), "comment \"two\\nlines\" holds"),
            (|h| h.comment = String::new(), "comment is empty"),
        ];
        for (garble, expected) in cases {
            let mut h = header();
            garble(&mut h);
            fails_with(&h, &cells(), &[expected]);
        }
        let mut h = header();
        h.thresholds.slew_upper_threshold_pct_rise = 100.0;
        write_library(&h, &cells()).unwrap();
    }

    #[test]
    fn timing_names_are_the_enums_liberty_strings() {
        let c = cells();
        assert_eq!(c[0].pins[1].timing[0].timing_type, TimingType::Combinational);
        assert_eq!(c[1].pins[3].timing[0].timing_sense, TimingSense::NonUnate);
        assert_eq!(c[1].pins[3].timing[1].timing_type, TimingType::Clear);
    }

    // LVF

    const EARLY_SHARE: f64 = 0.03;
    const LATE_SHARE: f64 = 0.05;

    fn scaled(table: &Table2, share: f64) -> Table2 {
        Table2 { values: table.values.iter().map(|row| row.iter().map(|v| v * share).collect()).collect(), ..table.clone() }
    }

    /// The test cells with made-up sigma tables on every nominal table: early 3% and late 5%
    /// of the nominal value.
    fn cells_with_lvf() -> Vec<CellModel> {
        let mut cells = cells();
        for group in cells.iter_mut().flat_map(|cell| &mut cell.pins).flat_map(|pin| &mut pin.timing) {
            for (kind, table) in &group.tables {
                for (sigma_type, share) in [(SigmaType::Early, EARLY_SHARE), (SigmaType::Late, LATE_SHARE)] {
                    group.sigma_tables.push(SigmaTable { kind: *kind, sigma_type, table: scaled(table, share) });
                }
            }
        }
        cells
    }

    fn buf_sigma(cells: &mut [CellModel], kind: TableKind, sigma_type: SigmaType) -> &mut SigmaTable {
        cells[0].pins[1].timing[0]
            .sigma_tables
            .iter_mut()
            .find(|sigma| sigma.kind == kind && sigma.sigma_type == sigma_type)
            .unwrap()
    }

    #[test]
    fn lvf_tables_read_back() {
        let cells = cells_with_lvf();
        let lib = parse(&write_library(&header(), &cells).unwrap());
        let mut compared = 0;
        for model in &cells {
            let cell = lib.group("cell", &model.name);
            for mp in model.pins.iter().filter(|pin| pin.direction == Direction::Output) {
                for (g, mg) in cell.group("pin", &mp.name).all("timing").zip(&mp.timing) {
                    let (nominal, sigmas) = g.groups.split_at(mg.tables.len());
                    let expected: Vec<String> = mg
                        .tables
                        .iter()
                        .flat_map(|(kind, _)| ["early", "late"].map(|side| format!("{} {side}", sigma_group_name(*kind))))
                        .collect();
                    let found: Vec<String> = sigmas.iter().map(|t| format!("{} {}", t.kind, t.one("sigma_type"))).collect();
                    assert_eq!(found, expected, "{} {}: LVF tables after the nominal ones", model.name, mg.related_pin);
                    for sigma in sigmas {
                        let at = format!("{} {} {} {}", model.name, mg.related_pin, sigma.kind, sigma.one("sigma_type"));
                        let twin = nominal.iter().find(|t| sigma.kind == format!("ocv_sigma_{}", t.kind)).unwrap();
                        assert_eq!(sigma.args, twin.args, "{at}: template");
                        assert_eq!(sigma.one("index_1"), twin.one("index_1"), "{at}");
                        assert_eq!(sigma.one("index_2"), twin.one("index_2"), "{at}");
                        let share = if sigma.one("sigma_type") == "early" { EARLY_SHARE } else { LATE_SHARE };
                        for (row, nominal_row) in sigma.attr("values").iter().zip(twin.attr("values")) {
                            for (value, nominal) in numbers(row).iter().zip(numbers(nominal_row)) {
                                assert_close(*value, nominal * share, &at);
                                compared += 1;
                            }
                        }
                    }
                }
            }
        }
        let points: usize = cells
            .iter()
            .flat_map(|cell| &cell.pins)
            .flat_map(|pin| &pin.timing)
            .flat_map(|group| &group.tables)
            .map(|(_, table)| table.index_1.len() * table.index_2.len())
            .sum();
        assert_eq!(compared, 2 * points, "every sigma value, early and late");
        assert_eq!(points, 4 * 12 + 4 * 56 + 2 * 30);
    }

    #[test]
    fn lvf_tables_are_written_in_liberty_order_whatever_the_model_order() {
        let mut cells = cells_with_lvf();
        cells[0].pins[1].timing[0].sigma_tables.reverse();
        let lib = parse(&write_library(&header(), &cells).unwrap());
        let arc = lib.group("cell", "sky130_fd_sc_hd__buf_1").group("pin", "X").group("timing", "");
        let kinds: Vec<String> = arc.groups[4..].iter().map(|t| format!("{} {}", t.kind, t.one("sigma_type"))).collect();
        assert_eq!(
            kinds,
            [
                "ocv_sigma_cell_rise early",
                "ocv_sigma_cell_rise late",
                "ocv_sigma_cell_fall early",
                "ocv_sigma_cell_fall late",
                "ocv_sigma_rise_transition early",
                "ocv_sigma_rise_transition late",
                "ocv_sigma_fall_transition early",
                "ocv_sigma_fall_transition late",
            ]
        );
    }

    #[test]
    fn a_sigma_table_off_its_nominal_grid_fails() {
        let mut c = cells_with_lvf();
        let index = &mut buf_sigma(&mut c, TableKind::CellRise, SigmaType::Late).table.index_1;
        index[1] *= 1.0 + f64::EPSILON;
        fails(&c, &[BUF_ARC, "table ocv_sigma_cell_rise (sigma_type late)", "is not the cell_rise table's"]);

        let mut c = cells_with_lvf();
        let table = &mut buf_sigma(&mut c, TableKind::FallTransition, SigmaType::Early).table;
        table.index_2.pop();
        table.values.iter_mut().for_each(|row| { row.pop(); });
        fails(&c, &[BUF_ARC, "table ocv_sigma_fall_transition (sigma_type early)", "index_2 [0.0005, 0.01, 0.08]", "is not the fall_transition table's"]);
    }

    #[test]
    fn one_side_without_the_other_fails() {
        for (gone, kept) in [(SigmaType::Late, "early"), (SigmaType::Early, "late")] {
            let mut c = cells_with_lvf();
            c[1].pins[3].timing[1].sigma_tables.retain(|sigma| !(sigma.kind == TableKind::CellFall && sigma.sigma_type == gone));
            fails(&c, &[CLEAR_ARC, &format!("table ocv_sigma_cell_fall has sigma_type {kept} but no {}", gone.liberty())]);
        }
    }

    #[test]
    fn a_sigma_table_without_its_nominal_table_fails() {
        let mut c = cells_with_lvf();
        let rise = c[1].pins[3].timing[0].tables[0].1.clone();
        for sigma_type in [SigmaType::Early, SigmaType::Late] {
            c[1].pins[3].timing[1].sigma_tables.push(SigmaTable { kind: TableKind::CellRise, sigma_type, table: scaled(&rise, 0.04) });
        }
        fails(&c, &[CLEAR_ARC, "table ocv_sigma_cell_rise (sigma_type early): the timing group has no cell_rise table"]);
    }

    #[test]
    fn a_duplicate_sigma_table_fails() {
        let mut c = cells_with_lvf();
        let twin = buf_sigma(&mut c, TableKind::RiseTransition, SigmaType::Late).clone();
        c[0].pins[1].timing[0].sigma_tables.push(twin);
        fails(&c, &[BUF_ARC, "two ocv_sigma_rise_transition tables with sigma_type late"]);
    }

    #[test]
    fn negative_or_non_finite_sigma_fails_and_zero_passes() {
        for (bad, shown) in [(-1e-15, "-0.000000000000001"), (f64::NAN, "NaN"), (f64::INFINITY, "inf")] {
            let mut c = cells_with_lvf();
            buf_sigma(&mut c, TableKind::CellFall, SigmaType::Early).table.values[2][1] = bad;
            fails(&c, &[BUF_ARC, "table ocv_sigma_cell_fall (sigma_type early)", &format!("sigma values[2][1] = {shown} is NaN, infinite or negative")]);
        }
        let mut c = cells_with_lvf();
        buf_sigma(&mut c, TableKind::CellFall, SigmaType::Early).table.values[2][1] = 0.0;
        write_library(&header(), &c).unwrap();
    }

    #[test]
    fn sigma_values_not_matching_the_grid_fail() {
        let mut c = cells_with_lvf();
        buf_sigma(&mut c, TableKind::CellRise, SigmaType::Early).table.values[1].push(0.001);
        fails(&c, &[BUF_ARC, "table ocv_sigma_cell_rise (sigma_type early)", "values row 1 has 5 values for 4 index_2 points"]);
        let mut c = cells_with_lvf();
        buf_sigma(&mut c, TableKind::CellRise, SigmaType::Late).table.values.pop();
        fails(&c, &[BUF_ARC, "table ocv_sigma_cell_rise (sigma_type late)", "2 rows of values for 3 index_1 points"]);
    }

    /// OpenSTA (`sta` on PATH) reads the written sample with no Warning or Error line. A
    /// missing `sta` fails this test.
    #[test]
    fn opensta_reads_the_sample() {
        let text = write_library(&header(), &cells()).unwrap();
        let dir = std::env::temp_dir().join(format!("utsig-write-liberty-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let lib = dir.join(library_file_name("tt_025C_1v80"));
        std::fs::write(&lib, &text).unwrap();
        let script = format!("{CASES}/read_liberty.tcl");
        let output = std::process::Command::new("sta")
            .args(["-no_init", "-exit", &script])
            .env("UTSIG_LIBERTY", &lib)
            .output()
            .unwrap_or_else(|e| panic!("cannot run sta (OpenSTA) from PATH: {e}; this test needs it"));
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        let report = format!("sta on {}:\nstdout:\n{stdout}\nstderr:\n{stderr}", lib.display());
        assert!(output.status.success(), "{report}");
        for line in stdout.lines().chain(stderr.lines()) {
            assert!(!line.contains("Warning") && !line.contains("Error"), "{report}");
        }
        assert!(stdout.lines().any(|l| l.trim() == "utsig lib_cells 2"), "{report}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn lvf_goes_into_the_library_time_unit() {
        assert_eq!(time_unit_s("1ns").unwrap(), 1e-9);
        assert_eq!(time_unit_s("100ps").unwrap(), 1e-10);
        assert_eq!(time_unit_s("1ps").unwrap(), 1e-12);
        for bad in ["1us", "ns", "2ns", "1 ns", ""] {
            assert!(time_unit_s(bad).is_err(), "{bad}");
        }
        let table = |value: f64| SigmaTable { kind: TableKind::CellRise, sigma_type: SigmaType::Late, table: Table2 { index_1: vec![0.1], index_2: vec![0.01], values: vec![vec![value]] } };
        // ns to ns leaves each value as it is, to the bit
        let same = lvf_in_library_unit(vec![table(0.0076271)], 1e-9, "1ns").unwrap();
        assert_eq!(same[0].table.values[0][0], 0.0076271);
        // 7.6271 ps held in ps is 0.0076271 in a ns library, and 0.0076271 ns is 7.6271 in a ps one
        let from_ps = lvf_in_library_unit(vec![table(7.6271)], 1e-12, "1ns").unwrap();
        assert!((from_ps[0].table.values[0][0] - 0.0076271).abs() < 1e-15);
        let into_ps = lvf_in_library_unit(vec![table(0.0076271)], 1e-9, "1ps").unwrap();
        assert!((into_ps[0].table.values[0][0] - 7.6271).abs() < 1e-12);
        assert!(lvf_in_library_unit(vec![table(1.0)], 0.0, "1ns").is_err());
    }
}
