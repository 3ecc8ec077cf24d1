//! The kit's Liberty header: units, thresholds, slew derate, nominal
//! conditions and driver waveforms; and the index grids of each cell's timing tables.
//!
//! From the kit, only header attributes and index values are read. A table's `values` are skipped
//! byte by byte while the cell is parsed and never become numbers (the one exception is the
//! library-level `normalized_driver_waveform`, which defines the input edge shape, not a
//! characterised result). The same parser reads the tables of a library Utsig wrote, values
//! and LVF tables included, for the checks of its own output.

use crate::liberty::{sigma_group_name, SigmaType, Table2, TableKind, TimingType};
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::io::BufRead;
use std::path::Path;

/// The library's units: each as written and as a factor to SI (seconds, farads, volts, amperes,
/// watts, ohms per library unit).
#[derive(Clone, Debug, PartialEq)]
pub struct Units {
    pub time_s: f64,
    pub capacitance_f: f64,
    pub voltage_v: f64,
    pub current_a: f64,
    pub leakage_power_w: f64,
    pub pulling_resistance_ohm: f64,
    /// time_unit as written, e.g. "1ns".
    pub time_unit: String,
    /// capacitive_load_unit's two arguments, e.g. (1.0, "pf").
    pub capacitive_load_unit: (f64, String),
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
}

/// Liberty's measurement thresholds, in percent of the supply, and slew_derate_from_library.
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

impl Thresholds {
    /// The eight thresholds by their Liberty names, in the order the kit's header gives them
    /// (slew_derate_from_library apart).
    pub fn named(&self) -> [(&'static str, f64); 8] {
        [
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_threshold_pct_rise),
            ("slew_upper_threshold_pct_rise", self.slew_upper_threshold_pct_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_threshold_pct_fall),
            ("slew_upper_threshold_pct_fall", self.slew_upper_threshold_pct_fall),
        ]
    }
}

/// A library-level `normalized_driver_waveform` group: for each input slew of index_1, the time
/// at which the edge reaches each share (normalized voltage, 0 at the start level, 1 at the end
/// level) of index_2.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    /// Its driver_waveform_name.
    pub name: String,
    /// Input slews (library time unit).
    pub index_1_slew: Vec<f64>,
    /// Shares of the swing, strictly increasing within 0..=1.
    pub index_2_share: Vec<f64>,
    /// Per slew row, the time at each share (library time unit).
    pub times: Vec<Vec<f64>>,
}

/// The library-level attributes Utsig reads from the kit's Liberty.
#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub library_name: String,
    pub units: Units,
    pub thresholds: Thresholds,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub driver_waveforms: Vec<DriverWaveform>,
    /// The library-level `driver_model` (a user-defined attribute in the kit that names the
    /// default driver waveform), or None when the library has none.
    pub default_driver_waveform: Option<String>,
}

/// The index grid of one table inside a `timing ()` group of a cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    /// The table's group name: cell_rise, rise_transition, rise_constraint ...
    pub table: String,
    pub index_1: Vec<f64>,
    /// Empty for a one-axis table.
    pub index_2: Vec<f64>,
}

impl Header {
    /// The driver waveform called `name`; none of that name fails.
    pub fn waveform(&self, name: &str) -> Result<&DriverWaveform> {
        self.driver_waveforms.iter().find(|w| w.name == name).ok_or_else(|| {
            let known: Vec<&str> = self.driver_waveforms.iter().map(|w| w.name.as_str()).collect();
            anyhow!(
                "library {} has no normalized_driver_waveform named {name:?} (it has: {})",
                self.library_name,
                if known.is_empty() { "none".to_string() } else { known.join(", ") }
            )
        })
    }
}

/// The shares at which an edge crosses the lower slew, upper slew and input thresholds.
/// For a rising edge the share is the threshold percentage / 100; for a falling edge the voltage
/// is 1 - share of the swing, so the fall thresholds apply to 1 - share.
fn edge_shares(th: &Thresholds, rising: bool) -> (f64, f64, f64) {
    if rising {
        (
            th.slew_lower_threshold_pct_rise / 100.0,
            th.slew_upper_threshold_pct_rise / 100.0,
            th.input_threshold_pct_rise / 100.0,
        )
    } else {
        (
            1.0 - th.slew_lower_threshold_pct_fall / 100.0,
            1.0 - th.slew_upper_threshold_pct_fall / 100.0,
            1.0 - th.input_threshold_pct_fall / 100.0,
        )
    }
}

/// The time at which a row reaches `share`, by linear interpolation between its points.
fn time_at_share(shares: &[f64], times: &[f64], share: f64) -> Result<f64> {
    let last = shares.len() - 1;
    if !(share >= shares[0] && share <= shares[last]) {
        bail!("share {share} lies outside the waveform's index_2 ({} to {})", shares[0], shares[last]);
    }
    let k = shares[1..last].iter().take_while(|&&s| s <= share).count().min(last - 1);
    let f = (share - shares[k]) / (shares[k + 1] - shares[k]);
    Ok(times[k] + f * (times[k + 1] - times[k]))
}

impl DriverWaveform {
    /// Checks the waveform's shape: index_1 positive and strictly increasing, index_2 strictly
    /// increasing within 0..=1 with at least two entries, one row of times per slew with one time
    /// per share, each row finite and non-decreasing.
    pub fn check(&self) -> Result<()> {
        let name = &self.name;
        strictly_increasing(&self.index_1_slew).with_context(|| format!("driver waveform {name}: index_1"))?;
        if self.index_1_slew[0] <= 0.0 {
            bail!("driver waveform {name}: index_1 slews must be positive, found {}", self.index_1_slew[0]);
        }
        strictly_increasing(&self.index_2_share).with_context(|| format!("driver waveform {name}: index_2"))?;
        let (first, last) = (self.index_2_share[0], self.index_2_share[self.index_2_share.len() - 1]);
        if self.index_2_share.len() < 2 || first < 0.0 || last > 1.0 {
            bail!(
                "driver waveform {name}: index_2 must hold at least two shares within 0..=1, found {:?}",
                self.index_2_share
            );
        }
        if self.times.len() != self.index_1_slew.len() {
            bail!("driver waveform {name}: {} rows of values for {} slews", self.times.len(), self.index_1_slew.len());
        }
        for (i, row) in self.times.iter().enumerate() {
            if row.len() != self.index_2_share.len() {
                bail!(
                    "driver waveform {name}: row {i} has {} times for {} shares",
                    row.len(),
                    self.index_2_share.len()
                );
            }
            if row.iter().any(|t| !t.is_finite()) || row.windows(2).any(|w| w[1] < w[0]) {
                bail!("driver waveform {name}: row {i} is not a finite non-decreasing list of times: {row:?}");
            }
        }
        Ok(())
    }

    /// The input edge this waveform gives for an input slew `slew` (library time unit), as the
    /// kit's Liberty defines its "ramp" driver waveform:
    /// 1. take the row whose index_1 is nearest `slew` (by |index_1 - slew|; a tie takes the smaller);
    /// 2. find the row's times t_lo, t_hi at the lower and upper slew threshold shares and t_in at
    ///    the input threshold share (linear between the row's points). For a rising edge the
    ///    shares are slew_lower/upper_threshold_pct_rise / 100 and input_threshold_pct_rise / 100;
    ///    for a falling edge the voltage is 1 - share, so they are 1 - the _fall percentages / 100;
    /// 3. return times (t - t_in) * slew * slew_derate_from_library / |t_hi - t_lo| for each point
    ///    of the row, with the row's shares: the edge crosses its slew thresholds
    ///    slew * slew_derate_from_library apart and crosses the input threshold at t = 0.
    ///
    /// The kit's "ramp" (sky130_fd_sc_hd tt_025C_1v80, the library's driver_model) has shares
    /// 0, 0.5, 1 and, for each slew s, times 0, s/1.2, s/0.6: a straight line whose 20-80 % time
    /// is 0.6 * s/0.6 = s, matching slew_derate_from_library 1.0. So for the kit an input edge of
    /// slew s is a linear ramp whose 20-80 % time is s and which crosses 50 % at t = 0; a bench
    /// writes it as a PWL source through these points.
    ///
    /// Times are in the library time unit; shares run 0..1 (for a fall the voltage is
    /// VDD * (1 - share)). Panics with the reason if the waveform or thresholds cannot give an
    /// edge ([`DriverWaveform::try_edge_shape`] returns the error instead); a waveform from
    /// [`read_header`] or [`parse_header`] was checked against its library's thresholds.
    pub fn edge_shape(&self, slew: f64, th: &Thresholds, rising: bool) -> (Vec<f64>, Vec<f64>) {
        self.try_edge_shape(slew, th, rising).unwrap_or_else(|err| panic!("{err:#}"))
    }

    /// [`DriverWaveform::edge_shape`], failing with the reason instead of panicking: a slew that
    /// is not positive and finite, a waveform that fails [`DriverWaveform::check`], a threshold
    /// share outside index_2, or a row whose slew thresholds are crossed at the same time.
    pub fn try_edge_shape(&self, slew: f64, th: &Thresholds, rising: bool) -> Result<(Vec<f64>, Vec<f64>)> {
        let edge = if rising { "rising" } else { "falling" };
        let context = || format!("driver waveform {}: {edge} edge at slew {slew}", self.name);
        if !(slew.is_finite() && slew > 0.0) {
            bail!("{}: the slew must be positive and finite", context());
        }
        self.check()?;
        let mut row = 0;
        for (i, s) in self.index_1_slew.iter().enumerate() {
            if (s - slew).abs() < (self.index_1_slew[row] - slew).abs() {
                row = i;
            }
        }
        let times = &self.times[row];
        let shares = &self.index_2_share;
        let (s_lo, s_hi, s_in) = edge_shares(th, rising);
        let t_lo =
            time_at_share(shares, times, s_lo).with_context(|| format!("{}: slew lower threshold", context()))?;
        let t_hi =
            time_at_share(shares, times, s_hi).with_context(|| format!("{}: slew upper threshold", context()))?;
        let t_in = time_at_share(shares, times, s_in).with_context(|| format!("{}: input threshold", context()))?;
        let span = (t_hi - t_lo).abs();
        if span <= 0.0 {
            bail!("{}: row {row} crosses both slew thresholds at the same time", context());
        }
        let scale = slew * th.slew_derate_from_library / span;
        Ok((times.iter().map(|t| (t - t_in) * scale).collect(), shares.clone()))
    }
}

/// Reads the header of the Liberty file at `path`: only the text up to the first `cell` group
/// is read from disk (for the kit's 13 MB tt library, its first 163 lines). See [`parse_header`].
pub fn read_header(path: &Path) -> Result<Header> {
    let file = std::fs::File::open(path).with_context(|| format!("opening Liberty file {}", path.display()))?;
    let mut reader = std::io::BufReader::new(file);
    let mut text = String::new();
    let mut cell_at: Option<usize> = None;
    loop {
        let start = text.len();
        let n = reader.read_line(&mut text).with_context(|| format!("reading Liberty file {}", path.display()))?;
        if n == 0 {
            break;
        }
        let line = text[start..].trim_start();
        if let Some(rest) = line.strip_prefix("cell") {
            if rest.starts_with(|c: char| c == '(' || c.is_whitespace()) {
                cell_at = Some(start);
            }
        }
        // Stop once the first cell group's `{` has been read.
        if cell_at.is_some_and(|at| text[at..].contains('{')) {
            break;
        }
    }
    parse_header(&text, &path.display().to_string())
}

/// Parses the library-level attributes of the Liberty text `text` (a whole file, or its start
/// up to and including the first `cell` group's opening line; parsing stops there). `origin`
/// names the text in errors. Required: the library name, time_unit, capacitive_load_unit,
/// voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit, the eight
/// *_threshold_pct_* attributes, slew_derate_from_library, nom_voltage and nom_temperature.
/// A missing one, one given twice, or a garbled value fails naming it. Thresholds must lie
/// strictly between 0 and 100 with lower < upper; slew_derate_from_library within (0, 1];
/// nom_voltage positive. Each normalized_driver_waveform needs a driver_waveform_name and must
/// give an edge for both directions at the library's thresholds.
pub fn parse_header(text: &str, origin: &str) -> Result<Header> {
    let library = parse_library(text, origin, |_, _| Ok(CellAction::Stop))?;
    header_from(&library, origin)
}

/// The index grids of every table inside the `timing ()` groups of `cell` in the Liberty file
/// at `path` (internal_power groups are not read). A table without its own index_1 (or index_2)
/// takes its lu_table_template's; a "scalar" table has empty indexes. Missing related_pin or
/// timing_type, an unknown template, a garbled or non-increasing index, a table with groups in
/// it (CCS) or an index_3 fails; so does a cell that is absent or defined twice.
pub fn read_grids(path: &Path, cell: &str) -> Result<Vec<Grid>> {
    let origin = path.display().to_string();
    let bytes = std::fs::read(path).with_context(|| format!("reading Liberty file {origin}"))?;
    let text = std::str::from_utf8(&bytes).with_context(|| format!("Liberty file {origin} is not UTF-8"))?;
    let mut found: Option<Group> = None;
    let library = parse_library(text, &origin, |lx, head| {
        if head.args.first().map(String::as_str) != Some(cell) {
            lx.skip_group_body(&label("cell", &head.args), head.line)?;
            return Ok(CellAction::Continue);
        }
        if let Some(first) = &found {
            bail!("{origin}:{}: cell {cell} is defined a second time (first at line {})", head.line, first.line);
        }
        let items = parse_body(lx, head.line, &label("cell", &head.args), true)?;
        found = Some(Group { name: "cell".into(), args: head.args.clone(), line: head.line, items });
        Ok(CellAction::Continue)
    })?;
    let Some(group) = found else {
        bail!("cell {cell} is not in Liberty file {origin}");
    };
    let templates = templates_from(&library.items, &origin)?;
    grids_of_cell(&group, &templates, &origin).with_context(|| format!("{origin}: cell {cell}"))
}

// ---------------------------------------------------------------------------------------------
// Liberty syntax: tokens, statements, groups.

#[derive(Clone, Debug, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    Punct(u8),
    Eof,
}

struct Lexer<'a> {
    src: &'a [u8],
    pos: usize,
    line: usize,
    origin: &'a str,
}

impl<'a> Lexer<'a> {
    fn new(text: &'a str, origin: &'a str) -> Self {
        Lexer { src: text.as_bytes(), pos: 0, line: 1, origin }
    }

    fn err(&self, line: usize, msg: impl std::fmt::Display) -> anyhow::Error {
        anyhow!("{}:{line}: {msg}", self.origin)
    }

    /// The error of a text that ends inside `group`, opened at `open_line`, at the text's last
    /// line; `after` adds what was read last.
    fn ends_inside(&self, group: &str, open_line: usize, after: &str) -> anyhow::Error {
        let last = if self.src.ends_with(b"\n") { self.line - 1 } else { self.line };
        self.err(last.max(1), format!("the file ends inside group {group}, opened at line {open_line} and never closed{after}"))
    }

    /// Skips white space, `/* */` comments and `\` line continuations.
    fn skip_trivia(&mut self) -> Result<()> {
        while self.pos < self.src.len() {
            match self.src[self.pos] {
                b'\n' => {
                    self.line += 1;
                    self.pos += 1;
                }
                b' ' | b'\t' | b'\r' => self.pos += 1,
                b'\\' => {
                    let mut p = self.pos + 1;
                    while p < self.src.len() && matches!(self.src[p], b' ' | b'\t' | b'\r') {
                        p += 1;
                    }
                    if p < self.src.len() && self.src[p] == b'\n' {
                        self.pos = p;
                    } else {
                        return Err(self.err(self.line, "a backslash that does not end the line"));
                    }
                }
                b'/' if self.src.get(self.pos + 1) == Some(&b'*') => self.skip_comment()?,
                _ => break,
            }
        }
        Ok(())
    }

    fn skip_comment(&mut self) -> Result<()> {
        let start = self.line;
        self.pos += 2;
        while self.pos + 1 < self.src.len() {
            if self.src[self.pos] == b'*' && self.src[self.pos + 1] == b'/' {
                self.pos += 2;
                return Ok(());
            }
            if self.src[self.pos] == b'\n' {
                self.line += 1;
            }
            self.pos += 1;
        }
        Err(self.err(start, "a comment that is never closed"))
    }

    /// Skips a quoted string whose opening quote is at self.pos.
    fn skip_string(&mut self) -> Result<()> {
        let start = self.line;
        self.pos += 1;
        while self.pos < self.src.len() {
            match self.src[self.pos] {
                b'"' => {
                    self.pos += 1;
                    return Ok(());
                }
                b'\\' => self.pos += 1,
                b'\n' => self.line += 1,
                _ => {}
            }
            self.pos += 1;
        }
        Err(self.err(start, "a string that is never closed"))
    }

    fn next(&mut self) -> Result<(Tok, usize)> {
        self.skip_trivia()?;
        let line = self.line;
        let Some(&c) = self.src.get(self.pos) else {
            return Ok((Tok::Eof, line));
        };
        match c {
            b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' => {
                self.pos += 1;
                Ok((Tok::Punct(c), line))
            }
            b'"' => {
                let start = self.pos + 1;
                self.skip_string()?;
                let s = String::from_utf8_lossy(&self.src[start..self.pos - 1]).into_owned();
                Ok((Tok::Str(s), line))
            }
            _ => {
                let start = self.pos;
                while self.pos < self.src.len() {
                    let b = self.src[self.pos];
                    if b.is_ascii_whitespace()
                        || matches!(b, b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' | b'"' | b'\\')
                        || (b == b'/' && self.src.get(self.pos + 1) == Some(&b'*'))
                    {
                        break;
                    }
                    self.pos += 1;
                }
                Ok((Tok::Word(String::from_utf8_lossy(&self.src[start..self.pos]).into_owned()), line))
            }
        }
    }

    /// Skips the arguments of a complex attribute (after its `(`) up to the matching `)`, without
    /// reading them: used for tables' `values`.
    fn skip_args(&mut self, open_line: usize) -> Result<()> {
        while self.pos < self.src.len() {
            match self.src[self.pos] {
                b')' => {
                    self.pos += 1;
                    return Ok(());
                }
                b'"' => {
                    self.skip_string()?;
                    continue;
                }
                b'/' if self.src.get(self.pos + 1) == Some(&b'*') => {
                    self.skip_comment()?;
                    continue;
                }
                b'\n' => self.line += 1,
                b'(' | b'{' | b'}' | b';' => {
                    return Err(self.err(
                        self.line,
                        format!(
                            "unexpected `{}` inside values( opened at line {open_line}",
                            self.src[self.pos] as char
                        ),
                    ))
                }
                _ => {}
            }
            self.pos += 1;
        }
        Err(self.err(open_line, "values( is never closed"))
    }

    /// Skips a group body (after its `{`) to the matching `}`, without reading it.
    fn skip_group_body(&mut self, group: &str, open_line: usize) -> Result<()> {
        let mut depth = 1usize;
        while self.pos < self.src.len() {
            match self.src[self.pos] {
                b'"' => {
                    self.skip_string()?;
                    continue;
                }
                b'/' if self.src.get(self.pos + 1) == Some(&b'*') => {
                    self.skip_comment()?;
                    continue;
                }
                b'\n' => self.line += 1,
                b'{' => depth += 1,
                b'}' => {
                    depth -= 1;
                    if depth == 0 {
                        self.pos += 1;
                        return Ok(());
                    }
                }
                _ => {}
            }
            self.pos += 1;
        }
        Err(self.ends_inside(group, open_line, ""))
    }
}

fn show(tok: &Tok) -> String {
    match tok {
        Tok::Word(w) => format!("`{w}`"),
        Tok::Str(s) => format!("\"{s}\""),
        Tok::Punct(p) => format!("`{}`", *p as char),
        Tok::Eof => "the end of the text".to_string(),
    }
}

#[derive(Clone, Debug)]
struct Group {
    name: String,
    args: Vec<String>,
    line: usize,
    items: Vec<Item>,
}

#[derive(Clone, Debug)]
enum Item {
    Simple { name: String, value: String, line: usize },
    Complex { name: String, args: Vec<String>, line: usize },
    Group(Group),
}

/// The start of a statement.
enum Head {
    Simple {
        name: String,
        value: String,
        line: usize,
    },
    Complex {
        name: String,
        args: Vec<String>,
        line: usize,
    },
    /// `name (args) {` with the `{` consumed.
    Open(GroupHead),
    /// A `}` (consumed).
    Close,
    Eof,
}

struct GroupHead {
    name: String,
    args: Vec<String>,
    line: usize,
}

/// Reads one statement's start. With `skip_values`, a complex attribute named `values` is
/// skipped unread and comes back with no arguments.
fn head(lx: &mut Lexer, skip_values: bool) -> Result<Head> {
    let (tok, line) = lx.next()?;
    let name = match tok {
        Tok::Word(w) => w,
        Tok::Punct(b'}') => return Ok(Head::Close),
        Tok::Eof => return Ok(Head::Eof),
        other => return Err(lx.err(line, format!("expected an attribute or group name, found {}", show(&other)))),
    };
    match lx.next()? {
        (Tok::Punct(b':'), _) => {
            let mut parts = Vec::new();
            loop {
                match lx.next()? {
                    (Tok::Word(w), _) | (Tok::Str(w), _) => parts.push(w),
                    (Tok::Punct(b';'), _) => break,
                    (tok, l) => {
                        return Err(
                            lx.err(l, format!("attribute {name}: expected its value and `;`, found {}", show(&tok)))
                        )
                    }
                }
            }
            if parts.is_empty() {
                return Err(lx.err(line, format!("attribute {name} has no value")));
            }
            Ok(Head::Simple { name, value: parts.join(" "), line })
        }
        (Tok::Punct(b'('), _) => {
            let mut args = Vec::new();
            if skip_values && name == "values" {
                lx.skip_args(line)?;
            } else {
                loop {
                    match lx.next()? {
                        (Tok::Word(w), _) | (Tok::Str(w), _) => args.push(w),
                        (Tok::Punct(b','), _) => {}
                        (Tok::Punct(b')'), _) => break,
                        (tok, l) => {
                            return Err(lx.err(l, format!("{name}(: expected an argument or `)`, found {}", show(&tok))))
                        }
                    }
                }
            }
            match lx.next()? {
                (Tok::Punct(b';'), _) => Ok(Head::Complex { name, args, line }),
                (Tok::Punct(b'{'), _) => Ok(Head::Open(GroupHead { name, args, line })),
                (tok, l) => Err(lx.err(l, format!("{name}(...): expected `;` or `{{`, found {}", show(&tok)))),
            }
        }
        (tok, l) => Err(lx.err(l, format!("after {name}: expected `:` or `(`, found {}", show(&tok)))),
    }
}

/// A group as errors name it: `timing`, `cell (sky130_fd_sc_hd__buf_1)`.
fn label(name: &str, args: &[String]) -> String {
    if args.is_empty() {
        name.to_string()
    } else {
        format!("{name} ({})", args.join(", "))
    }
}

/// Parses a group body (after its `{`) up to and including its `}`; `group` names it in errors.
fn parse_body(lx: &mut Lexer, open_line: usize, group: &str, skip_values: bool) -> Result<Vec<Item>> {
    let mut items = Vec::new();
    loop {
        match head(lx, skip_values)? {
            Head::Simple { name, value, line } => items.push(Item::Simple { name, value, line }),
            Head::Complex { name, args, line } => items.push(Item::Complex { name, args, line }),
            Head::Open(g) => {
                let inner = parse_body(lx, g.line, &label(&g.name, &g.args), skip_values)?;
                items.push(Item::Group(Group { name: g.name, args: g.args, line: g.line, items: inner }));
            }
            Head::Close => return Ok(items),
            Head::Eof => return Err(lx.ends_inside(group, open_line, "")),
        }
    }
}

enum CellAction {
    /// Stop reading the library here (the header is complete).
    Stop,
    /// The handler consumed the cell's body; go on.
    Continue,
}

/// Parses `library (name) { ... }`, handing each library-level `cell` group (its `{` consumed)
/// to `on_cell`. Returns the library group without its cells.
fn parse_library(
    text: &str,
    origin: &str,
    mut on_cell: impl FnMut(&mut Lexer, &GroupHead) -> Result<CellAction>,
) -> Result<Group> {
    let mut lx = Lexer::new(text, origin);
    let lib = match head(&mut lx, false)? {
        Head::Open(g) if g.name == "library" => g,
        Head::Eof => bail!("{origin}: no library group (the text is empty)"),
        _ => bail!("{origin}: the text does not start with a library (name) {{ group"),
    };
    let Some(name) = lib.args.first().cloned() else {
        bail!("{origin}:{}: the library group has no name", lib.line);
    };
    let mut items = Vec::new();
    let mut last_cell: Option<(String, usize)> = None;
    loop {
        match head(&mut lx, false)? {
            Head::Simple { name, value, line } => items.push(Item::Simple { name, value, line }),
            Head::Complex { name, args, line } => items.push(Item::Complex { name, args, line }),
            Head::Open(g) if g.name == "cell" => match on_cell(&mut lx, &g)? {
                CellAction::Stop => break,
                CellAction::Continue => last_cell = Some((g.args.join(", "), g.line)),
            },
            Head::Open(g) => {
                let inner = parse_body(&mut lx, g.line, &label(&g.name, &g.args), false)?;
                items.push(Item::Group(Group { name: g.name, args: g.args, line: g.line, items: inner }));
            }
            Head::Close => {
                if let (tok @ (Tok::Word(_) | Tok::Str(_) | Tok::Punct(_)), line) = lx.next()? {
                    bail!("{origin}:{line}: {} after the end of library {name}", show(&tok));
                }
                break;
            }
            Head::Eof => {
                let after = last_cell.map(|(cell, line)| format!(", after cell {cell} at line {line}")).unwrap_or_default();
                return Err(lx.ends_inside(&label("library", &lib.args), lib.line, &after));
            }
        }
    }
    Ok(Group { name: "library".into(), args: vec![name], line: lib.line, items })
}

// ---------------------------------------------------------------------------------------------
// Attribute values.

/// The one simple attribute `name` among `items`: None when absent, an error when given twice.
fn simple<'g>(items: &'g [Item], name: &str, origin: &str) -> Result<Option<(&'g str, usize)>> {
    let mut found = None;
    for item in items {
        if let Item::Simple { name: n, value, line } = item {
            if n == name {
                if let Some((_, first)) = found {
                    bail!("{origin}:{line}: {name} is given a second time (first at line {first})");
                }
                found = Some((value.as_str(), *line));
            }
        }
    }
    Ok(found)
}

fn required<'g>(items: &'g [Item], name: &str, origin: &str, group: &str) -> Result<(&'g str, usize)> {
    simple(items, name, origin)?.ok_or_else(|| anyhow!("{origin}: {group} has no {name} attribute"))
}

fn complex<'g>(items: &'g [Item], name: &str, origin: &str) -> Result<Option<(&'g [String], usize)>> {
    let mut found = None;
    for item in items {
        if let Item::Complex { name: n, args, line } = item {
            if n == name {
                if let Some((_, first)) = found {
                    bail!("{origin}:{line}: {name} is given a second time (first at line {first})");
                }
                found = Some((args.as_slice(), *line));
            }
        }
    }
    Ok(found)
}

fn groups<'g>(items: &'g [Item], name: &'g str) -> impl Iterator<Item = &'g Group> + 'g {
    items.iter().filter_map(move |item| match item {
        Item::Group(g) if g.name == name => Some(g),
        _ => None,
    })
}

fn number(value: &str, name: &str, origin: &str, line: usize) -> Result<f64> {
    match value.trim().parse::<f64>() {
        Ok(v) if v.is_finite() => Ok(v),
        Ok(_) => bail!("{origin}:{line}: {name} is {:?}, which is not a finite number", value.trim()),
        _ => bail!("{origin}:{line}: {name} is not a number: {value:?}"),
    }
}

/// The SI factor of a unit written as an optional prefix (f p n u m k M) and `base`, e.g.
/// "ns" with base "s" is 1e-9. The base is matched without regard to case.
fn unit_factor(unit: &str, base: &str) -> Option<f64> {
    let split = unit.len().checked_sub(base.len())?;
    if !unit.is_char_boundary(split) || !unit[split..].eq_ignore_ascii_case(base) {
        return None;
    }
    match &unit[..split] {
        "f" => Some(1e-15),
        "p" => Some(1e-12),
        "n" => Some(1e-9),
        "u" => Some(1e-6),
        "m" => Some(1e-3),
        "" => Some(1.0),
        "k" => Some(1e3),
        "M" => Some(1e6),
        _ => None,
    }
}

/// A unit attribute such as time_unit : "1ns": a positive number and a unit of `base`; the SI size.
fn unit_value(items: &[Item], name: &str, base: &str, origin: &str) -> Result<(String, f64)> {
    let (value, line) = required(items, name, origin, "the library group")?;
    let digits = value.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(value.len());
    let count = value[..digits].parse::<f64>().ok().filter(|n| *n > 0.0);
    match (count, unit_factor(&value[digits..], base)) {
        (Some(n), Some(f)) => Ok((value.to_string(), n * f)),
        _ => bail!("{origin}:{line}: {name} is not a positive number and a unit of {base}: {value:?}"),
    }
}

fn index_values(args: &[String], what: &str, origin: &str, line: usize) -> Result<Vec<f64>> {
    let mut out = Vec::new();
    for piece in args.iter().flat_map(|a| a.split(',')) {
        let words: Vec<&str> = piece.split_whitespace().collect();
        if words.is_empty() {
            bail!("{origin}:{line}: {what} has an empty entry: {args:?}");
        }
        for w in words {
            out.push(number(w, what, origin, line)?);
        }
    }
    if out.is_empty() {
        bail!("{origin}:{line}: {what} is empty");
    }
    Ok(out)
}

fn strictly_increasing(v: &[f64]) -> Result<()> {
    if v.is_empty() {
        bail!("is empty");
    }
    for k in 1..v.len() {
        // partial_cmp is None for a NaN, which fails here too.
        if v[k].partial_cmp(&v[k - 1]) != Some(std::cmp::Ordering::Greater) {
            bail!("is not strictly increasing: entry {k} ({}) follows {}", v[k], v[k - 1]);
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------------------------
// Header.

fn header_from(library: &Group, origin: &str) -> Result<Header> {
    let items = &library.items;
    let lib = "the library group";
    let (time_unit, time_s) = unit_value(items, "time_unit", "s", origin)?;
    let (voltage_unit, voltage_v) = unit_value(items, "voltage_unit", "V", origin)?;
    let (current_unit, current_a) = unit_value(items, "current_unit", "A", origin)?;
    let (leakage_power_unit, leakage_power_w) = unit_value(items, "leakage_power_unit", "W", origin)?;
    let (pulling_resistance_unit, pulling_resistance_ohm) =
        unit_value(items, "pulling_resistance_unit", "ohm", origin)?;
    let (cap_args, cap_line) = complex(items, "capacitive_load_unit", origin)?
        .ok_or_else(|| anyhow!("{origin}: {lib} has no capacitive_load_unit attribute"))?;
    let (capacitive_load_unit, capacitance_f) = match cap_args {
        [n, unit] => match (n.parse::<f64>().ok().filter(|n| n.is_finite() && *n > 0.0), unit_factor(unit, "f")) {
            (Some(n), Some(f)) if unit.eq_ignore_ascii_case("pf") || unit.eq_ignore_ascii_case("ff") => {
                ((n, unit.clone()), n * f)
            }
            _ => bail!(
                "{origin}:{cap_line}: capacitive_load_unit is not (positive number, \"pf\" or \"ff\"): {cap_args:?}"
            ),
        },
        _ => bail!("{origin}:{cap_line}: capacitive_load_unit needs two arguments, found {cap_args:?}"),
    };
    let units = Units {
        time_s,
        capacitance_f,
        voltage_v,
        current_a,
        leakage_power_w,
        pulling_resistance_ohm,
        time_unit,
        capacitive_load_unit,
        voltage_unit,
        current_unit,
        leakage_power_unit,
        pulling_resistance_unit,
    };

    let num = |name: &str| -> Result<f64> {
        let (value, line) = required(items, name, origin, lib)?;
        number(value, name, origin, line)
    };
    let pct = |name: &str| -> Result<f64> {
        let v = num(name)?;
        if !(v > 0.0 && v < 100.0) {
            let (_, line) = required(items, name, origin, lib)?;
            bail!("{origin}:{line}: {name} is {v}, not strictly between 0 and 100 (percent)");
        }
        Ok(v)
    };
    let thresholds = Thresholds {
        input_threshold_pct_rise: pct("input_threshold_pct_rise")?,
        input_threshold_pct_fall: pct("input_threshold_pct_fall")?,
        output_threshold_pct_rise: pct("output_threshold_pct_rise")?,
        output_threshold_pct_fall: pct("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: pct("slew_lower_threshold_pct_rise")?,
        slew_upper_threshold_pct_rise: pct("slew_upper_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: pct("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_fall: pct("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: num("slew_derate_from_library")?,
    };
    for (edge, lower, upper) in [
        ("rise", thresholds.slew_lower_threshold_pct_rise, thresholds.slew_upper_threshold_pct_rise),
        ("fall", thresholds.slew_lower_threshold_pct_fall, thresholds.slew_upper_threshold_pct_fall),
    ] {
        if lower >= upper {
            bail!("{origin}: slew_lower_threshold_pct_{edge} ({lower}) is not below slew_upper_threshold_pct_{edge} ({upper})");
        }
    }
    let derate = thresholds.slew_derate_from_library;
    if !(derate > 0.0 && derate <= 1.0) {
        bail!("{origin}: slew_derate_from_library is {derate}, outside (0, 1]");
    }
    let nom_voltage = num("nom_voltage")?;
    if nom_voltage <= 0.0 {
        bail!("{origin}: nom_voltage is {nom_voltage}, not positive");
    }
    let nom_temperature = num("nom_temperature")?;

    let templates = templates_from(items, origin)?;
    let mut driver_waveforms: Vec<DriverWaveform> = Vec::new();
    for g in groups(items, "normalized_driver_waveform") {
        let at = format!("normalized_driver_waveform at line {}", g.line);
        let (name, _) = simple(&g.items, "driver_waveform_name", origin)?.ok_or_else(|| {
            anyhow!("{origin}: {at} has no driver_waveform_name (a nameless library default waveform is not supported)")
        })?;
        let (index_1_slew, index_2_share) =
            table_indexes(g, &templates, origin).with_context(|| format!("{origin}: {at}"))?;
        let (rows, line) =
            complex(&g.items, "values", origin)?.ok_or_else(|| anyhow!("{origin}: {at} has no values"))?;
        let times = rows
            .iter()
            .map(|row| index_values(std::slice::from_ref(row), "normalized_driver_waveform values", origin, line))
            .collect::<Result<Vec<_>>>()?;
        let waveform = DriverWaveform { name: name.to_string(), index_1_slew, index_2_share, times };
        if driver_waveforms.iter().any(|w| w.name == waveform.name) {
            bail!("{origin}: {at}: driver waveform {} is defined a second time", waveform.name);
        }
        waveform.check().with_context(|| format!("{origin}: {at}"))?;
        // Every row must give an edge in both directions at the library's thresholds.
        for slew in &waveform.index_1_slew {
            for rising in [true, false] {
                waveform.try_edge_shape(*slew, &thresholds, rising).with_context(|| format!("{origin}: {at}"))?;
            }
        }
        driver_waveforms.push(waveform);
    }
    let default_driver_waveform = match simple(items, "driver_model", origin)? {
        None => None,
        Some((name, line)) => {
            if !driver_waveforms.iter().any(|w| w.name == name) {
                bail!("{origin}:{line}: driver_model names {name:?}, but no normalized_driver_waveform has that driver_waveform_name");
            }
            Some(name.to_string())
        }
    };
    Ok(Header {
        library_name: library.args[0].clone(),
        units,
        thresholds,
        nom_voltage,
        nom_temperature,
        driver_waveforms,
        default_driver_waveform,
    })
}

// ---------------------------------------------------------------------------------------------
// Templates and grids.

/// An lu_table_template's indexes (None where it gives none), and whether it has a third axis
/// (variable_3 or index_3: a table using it fails, as Grid has two axes).
struct Template {
    index_1: Option<Vec<f64>>,
    index_2: Option<Vec<f64>>,
    third_axis: bool,
}

fn templates_from(items: &[Item], origin: &str) -> Result<BTreeMap<String, Template>> {
    let mut out = BTreeMap::new();
    for g in groups(items, "lu_table_template") {
        let Some(name) = g.args.first() else {
            bail!("{origin}:{}: lu_table_template has no name", g.line);
        };
        let index = |which: &str| -> Result<Option<Vec<f64>>> {
            complex(&g.items, which, origin)?
                .map(|(args, line)| index_values(args, &format!("lu_table_template {name} {which}"), origin, line))
                .transpose()
        };
        let third_axis =
            complex(&g.items, "index_3", origin)?.is_some() || simple(&g.items, "variable_3", origin)?.is_some();
        let template = Template { index_1: index("index_1")?, index_2: index("index_2")?, third_axis };
        if out.insert(name.clone(), template).is_some() {
            bail!("{origin}:{}: lu_table_template {name} is defined a second time", g.line);
        }
    }
    Ok(out)
}

/// A table group's index_1 and index_2: its own, else its template's (named by its argument);
/// a "scalar" table has none. index_2 is empty for a one-axis table. Both must be finite and
/// strictly increasing.
fn table_indexes(g: &Group, templates: &BTreeMap<String, Template>, origin: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    if complex(&g.items, "index_3", origin)?.is_some() {
        bail!("{} has an index_3, which Utsig does not read", g.name);
    }
    let own = |which: &str| -> Result<Option<Vec<f64>>> {
        complex(&g.items, which, origin)?
            .map(|(args, line)| index_values(args, &format!("{} {which}", g.name), origin, line))
            .transpose()
    };
    let own_1 = own("index_1")?;
    let own_2 = own("index_2")?;
    let template_name = g.args.first().map(String::as_str);
    if template_name == Some("scalar") {
        if own_1.is_some() || own_2.is_some() {
            bail!("{} uses the scalar template but has an index", g.name);
        }
        return Ok((Vec::new(), Vec::new()));
    }
    let template = match template_name {
        Some(name) => Some(templates.get(name).ok_or_else(|| {
            anyhow!("{} names template {name:?}, which is not an lu_table_template of the library", g.name)
        })?),
        None => None,
    };
    if template.is_some_and(|t| t.third_axis) {
        bail!(
            "{} uses template {:?}, which has a third axis that Utsig does not read",
            g.name,
            template_name.unwrap_or_default()
        );
    }
    let index_1 = match (own_1, template.and_then(|t| t.index_1.clone())) {
        (Some(v), _) | (None, Some(v)) => v,
        (None, None) => bail!("{} has no index_1 and its template gives none", g.name),
    };
    let index_2 = own_2.or_else(|| template.and_then(|t| t.index_2.clone())).unwrap_or_default();
    strictly_increasing(&index_1).with_context(|| format!("{} index_1", g.name))?;
    if !index_2.is_empty() {
        strictly_increasing(&index_2).with_context(|| format!("{} index_2", g.name))?;
    }
    Ok((index_1, index_2))
}

/// Every table group inside the timing groups of a cell, with its grid and where it stands.
fn tables_of_cell<'g>(cell: &'g Group, templates: &BTreeMap<String, Template>, origin: &str) -> Result<Vec<(Grid, &'g Group, String)>> {
    // (pin name, group holding its timing groups); a bus or bundle's own timing uses its name.
    let mut pins: Vec<(String, &Group)> = Vec::new();
    for item in &cell.items {
        let Item::Group(g) = item else { continue };
        match g.name.as_str() {
            "pin" => pins.extend(g.args.iter().map(|a| (a.clone(), g))),
            "bus" | "bundle" => {
                pins.extend(g.args.iter().map(|a| (a.clone(), g)));
                for p in groups(&g.items, "pin") {
                    pins.extend(p.args.iter().map(|a| (a.clone(), p)));
                }
            }
            _ => {}
        }
    }
    let mut out = Vec::new();
    for (pin, group) in pins {
        for timing in groups(&group.items, "timing") {
            let at = format!("pin {pin}: timing group at line {}", timing.line);
            let (related_pin, _) = required(&timing.items, "related_pin", origin, &at)?;
            let (timing_type, _) = required(&timing.items, "timing_type", origin, &at)?;
            for item in &timing.items {
                let Item::Group(table) = item else { continue };
                let at = format!("{at}: table {} at line {}", table.name, table.line);
                if table.items.iter().any(|i| matches!(i, Item::Group(_))) {
                    bail!("{at} holds groups (a CCS or noise table), which Utsig does not read");
                }
                let (index_1, index_2) = table_indexes(table, templates, origin).with_context(|| at.clone())?;
                let grid = Grid {
                    pin: pin.clone(),
                    related_pin: related_pin.to_string(),
                    timing_type: timing_type.to_string(),
                    table: table.name.clone(),
                    index_1,
                    index_2,
                };
                out.push((grid, table, at));
            }
        }
    }
    Ok(out)
}

fn grids_of_cell(cell: &Group, templates: &BTreeMap<String, Template>, origin: &str) -> Result<Vec<Grid>> {
    Ok(tables_of_cell(cell, templates, origin)?.into_iter().map(|(grid, _, _)| grid).collect())
}

/// A timing table of a library Utsig wrote, with its values: values[i][j] at index_1[i] and
/// index_2[j], or one row along index_1 for a one-axis table.
#[derive(Clone, Debug, PartialEq)]
pub struct TableValues {
    pub grid: Grid,
    pub values: Vec<Vec<f64>>,
}

/// An LVF table of a library Utsig wrote: one side of the sigma of the `kind` table of the same
/// timing group, on that table's grid. `grid.table` is the Liberty group name
/// (ocv_sigma_cell_rise ...), values[i][j] is at index_1[i] and index_2[j].
#[derive(Clone, Debug, PartialEq)]
pub struct SigmaValues {
    pub grid: Grid,
    pub kind: TableKind,
    pub sigma_type: SigmaType,
    pub values: Vec<Vec<f64>>,
}

impl SigmaValues {
    /// The table for lookup with `crate::table::at`.
    pub fn table(&self) -> Table2 {
        Table2 { index_1: self.grid.index_1.clone(), index_2: self.grid.index_2.clone(), values: self.values.clone() }
    }
}

/// The nominal and the LVF tables of every cell of a written library, by cell.
type WrittenTables = (BTreeMap<String, Vec<TableValues>>, BTreeMap<String, Vec<SigmaValues>>);

/// The timing tables of every cell of a Liberty file that Utsig wrote, values included, by cell.
/// LVF tables are not among them (see [`read_written_sigma_tables`]), but a garbled one fails
/// here too. This reads results back for Utsig's own checks. It must never be pointed at the
/// kit's Liberty, whose values are not ours to use.
pub fn read_written_tables(path: &Path) -> Result<BTreeMap<String, Vec<TableValues>>> {
    Ok(read_written(path)?.0)
}

/// [`read_written_tables`] on a text; `origin` names it in errors.
pub fn parse_written_tables(text: &str, origin: &str) -> Result<BTreeMap<String, Vec<TableValues>>> {
    Ok(parse_written(text, origin)?.0)
}

/// The LVF tables (ocv_sigma_cell_rise and its kin) of every cell of a Liberty file that Utsig
/// wrote, by cell; a cell without LVF has none.
///
/// Every LVF table must have its own index_1, index_2 and values, a sigma_type of early or late,
/// no negative value, and the grid of the nominal table of its kind in the same timing group.
/// Each kind must come as early and late, once each. Anything else fails naming the cell, the
/// timing group and the table, and so does an ocv_ table of a kind Utsig does not write.
pub fn read_written_sigma_tables(path: &Path) -> Result<BTreeMap<String, Vec<SigmaValues>>> {
    Ok(read_written(path)?.1)
}

/// [`read_written_sigma_tables`] on a text; `origin` names it in errors.
pub fn parse_written_sigma_tables(text: &str, origin: &str) -> Result<BTreeMap<String, Vec<SigmaValues>>> {
    Ok(parse_written(text, origin)?.1)
}

/// The early and the late LVF table of `kind` on one arc of `cell`, from the tables that
/// [`read_written_sigma_tables`] gives. A missing cell, arc side or table fails.
pub fn early_and_late<'t>(
    sigma: &'t BTreeMap<String, Vec<SigmaValues>>,
    cell: &str,
    related_pin: &str,
    pin: &str,
    timing_type: TimingType,
    kind: TableKind,
) -> Result<(&'t SigmaValues, &'t SigmaValues)> {
    let at = format!("cell {cell}, pin {pin}, timing(related_pin {related_pin}, timing_type {timing_type})");
    let tables = sigma.get(cell).ok_or_else(|| anyhow!("the written library has no cell {cell}"))?;
    let side = |sigma_type: SigmaType| {
        tables
            .iter()
            .find(|t| {
                t.grid.pin == pin
                    && t.grid.related_pin == related_pin
                    && t.grid.timing_type == timing_type.liberty()
                    && t.kind == kind
                    && t.sigma_type == sigma_type
            })
            .ok_or_else(|| anyhow!("{at}: the written library has no {} table with sigma_type {}", sigma_group_name(kind), sigma_type.liberty()))
    };
    Ok((side(SigmaType::Early)?, side(SigmaType::Late)?))
}

fn read_written(path: &Path) -> Result<WrittenTables> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path).with_context(|| format!("reading Liberty file {origin}"))?;
    parse_written(&text, &origin)
}

fn parse_written(text: &str, origin: &str) -> Result<WrittenTables> {
    let mut cells: Vec<Group> = Vec::new();
    let library = parse_library(text, origin, |lx, head| {
        let Some(name) = head.args.first() else {
            bail!("{origin}:{}: a cell group with no name", head.line);
        };
        if let Some(first) = cells.iter().find(|cell| cell.args.first() == Some(name)) {
            bail!("{origin}:{}: cell {name} is defined a second time (first at line {})", head.line, first.line);
        }
        let items = parse_body(lx, head.line, &label("cell", &head.args), false)?;
        cells.push(Group { name: "cell".into(), args: head.args.clone(), line: head.line, items });
        Ok(CellAction::Continue)
    })?;
    let templates = templates_from(&library.items, origin)?;
    let mut nominal = BTreeMap::new();
    let mut sigma = BTreeMap::new();
    for cell in &cells {
        let name = &cell.args[0];
        let mut tables = Vec::new();
        let mut sigma_tables = Vec::new();
        for (grid, table, at) in tables_of_cell(cell, &templates, origin).with_context(|| format!("{origin}: cell {name}"))? {
            let (rows, line) = complex(&table.items, "values", origin)?.ok_or_else(|| anyhow!("{origin}: cell {name}, {at} has no values"))?;
            let values = rows
                .iter()
                .map(|row| index_values(std::slice::from_ref(row), &format!("cell {name}, {at}: values"), origin, line))
                .collect::<Result<Vec<_>>>()?;
            let (rows_wanted, columns_wanted) = if grid.index_2.is_empty() { (1, grid.index_1.len().max(1)) } else { (grid.index_1.len(), grid.index_2.len()) };
            if values.len() != rows_wanted || values.iter().any(|row| row.len() != columns_wanted) {
                bail!(
                    "{origin}:{line}: cell {name}, {at}: values have rows of {:?} numbers, where the indexes want {rows_wanted} rows of {columns_wanted}",
                    values.iter().map(Vec::len).collect::<Vec<_>>()
                );
            }
            if grid.table.starts_with("ocv_") {
                let found = sigma_values(grid, table, values, origin).with_context(|| format!("{origin}: cell {name}, {at}"))?;
                sigma_tables.push(found);
            } else {
                tables.push(TableValues { grid, values });
            }
        }
        check_sigma_tables(&tables, &sigma_tables).with_context(|| format!("{origin}: cell {name}"))?;
        nominal.insert(name.clone(), tables);
        sigma.insert(name.clone(), sigma_tables);
    }
    Ok((nominal, sigma))
}

/// One LVF table group, its grid and values already read.
fn sigma_values(grid: Grid, table: &Group, values: Vec<Vec<f64>>, origin: &str) -> Result<SigmaValues> {
    let kind = grid
        .table
        .strip_prefix("ocv_sigma_")
        .and_then(TableKind::from_liberty)
        .ok_or_else(|| anyhow!("{} is not one of the LVF tables Utsig writes (ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition or ocv_sigma_fall_transition)", grid.table))?;
    // A written table always carries its own axes; the template's are only its sizes.
    for axis in ["index_1", "index_2"] {
        ensure!(complex(&table.items, axis, origin)?.is_some(), "{} has no {axis} of its own", grid.table);
    }
    let sigma_type = match simple(&table.items, "sigma_type", origin)? {
        Some(("early", _)) => SigmaType::Early,
        Some(("late", _)) => SigmaType::Late,
        Some((other, line)) => bail!("{origin}:{line}: {} has sigma_type {other:?}, which is neither early nor late", grid.table),
        None => bail!("{} has no sigma_type", grid.table),
    };
    for (i, row) in values.iter().enumerate() {
        if let Some(j) = row.iter().position(|v| *v < 0.0) {
            bail!("{} values[{i}][{j}] = {} is a negative sigma", grid.table, row[j]);
        }
    }
    Ok(SigmaValues { grid, kind, sigma_type, values })
}

/// Each LVF table of a cell once, paired with its other side and on its nominal table's grid.
fn check_sigma_tables(nominal: &[TableValues], sigma: &[SigmaValues]) -> Result<()> {
    for (n, table) in sigma.iter().enumerate() {
        let g = &table.grid;
        let at = format!(
            "pin {}, timing(related_pin {}, timing_type {}), table {} (sigma_type {})",
            g.pin,
            g.related_pin,
            g.timing_type,
            g.table,
            table.sigma_type.liberty()
        );
        let same_arc = |other: &Grid| other.pin == g.pin && other.related_pin == g.related_pin && other.timing_type == g.timing_type;
        ensure!(
            !sigma[..n].iter().any(|t| same_arc(&t.grid) && t.kind == table.kind && t.sigma_type == table.sigma_type),
            "{at}: given a second time"
        );
        let other_side = match table.sigma_type {
            SigmaType::Early => SigmaType::Late,
            SigmaType::Late => SigmaType::Early,
        };
        ensure!(
            sigma.iter().any(|t| same_arc(&t.grid) && t.kind == table.kind && t.sigma_type == other_side),
            "{at}: there is no {} table with sigma_type {}",
            g.table,
            other_side.liberty()
        );
        let Some(twin) = nominal.iter().find(|t| same_arc(&t.grid) && t.grid.table == table.kind.liberty()) else {
            bail!("{at}: the timing group has no {} table for it to go with", table.kind);
        };
        ensure!(
            twin.grid.index_1 == g.index_1 && twin.grid.index_2 == g.index_2,
            "{at}: its grid (index_1 {:?}, index_2 {:?}) is not the {} table's (index_1 {:?}, index_2 {:?})",
            g.index_1,
            g.index_2,
            table.kind,
            twin.grid.index_1,
            twin.grid.index_2
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::model::{CellModel, SigmaTable};
    use crate::kit::paths::Kit;
    use crate::write::liberty::{write_library, LibraryHeader};
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
    }

    fn good_text() -> String {
        std::fs::read_to_string(case("good_header.lib")).unwrap()
    }

    fn close(a: &[f64], b: &[f64], tol: f64) {
        assert_eq!(a.len(), b.len(), "{a:?} vs {b:?}");
        for (x, y) in a.iter().zip(b) {
            assert!((x - y).abs() <= tol, "{a:?} vs {b:?}");
        }
    }

    #[test]
    fn good_header_snippet() {
        let h = read_header(&case("good_header.lib")).unwrap();
        assert_eq!(h.library_name, "utsig_test_lib");
        assert_eq!(h.units.time_unit, "1ps");
        assert_eq!(h.units.time_s, 1e-12);
        assert_eq!(h.units.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(h.units.capacitance_f, 1e-15);
        assert_eq!(h.units.voltage_v, 1e-3);
        assert_eq!(h.units.current_a, 1e-6);
        assert_eq!(h.units.leakage_power_w, 1e-12);
        assert_eq!(h.units.pulling_resistance_ohm, 1e3);
        assert_eq!(h.units.pulling_resistance_unit, "1kohm");
        let th = &h.thresholds;
        assert_eq!((th.input_threshold_pct_rise, th.input_threshold_pct_fall), (40.0, 50.0));
        assert_eq!((th.output_threshold_pct_rise, th.output_threshold_pct_fall), (45.0, 55.0));
        assert_eq!((th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise), (10.0, 90.0));
        assert_eq!((th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall), (20.0, 90.0));
        assert_eq!(th.slew_derate_from_library, 0.8);
        assert_eq!((h.nom_voltage, h.nom_temperature), (1.8, -40.0));
        assert_eq!(h.default_driver_waveform.as_deref(), Some("bent"));
        let bent = h.waveform("bent").unwrap();
        assert_eq!(bent.index_1_slew, vec![0.05, 0.3]);
        assert_eq!(bent.index_2_share, vec![0.0, 0.2, 0.5, 0.8, 1.0]);
        assert_eq!(bent.times[1], vec![0.0, 0.1, 0.16, 0.3, 0.5]);
        assert!(h.waveform("nosuch").is_err());
        // parse_header on the whole text stops at the first cell, whose values are not numbers.
        assert_eq!(parse_header(&good_text(), "good").unwrap(), h);
    }

    #[test]
    fn real_kit_header_and_clkbuf_4_grids() {
        let kit = Kit::from_env().unwrap();
        let lib = kit.liberty("tt_025C_1v80");
        let h = read_header(&lib).unwrap();
        assert_eq!(h.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(h.units.time_s, 1e-9);
        assert_eq!(h.units.capacitance_f, 1e-12);
        let th = &h.thresholds;
        for v in [
            th.input_threshold_pct_rise,
            th.input_threshold_pct_fall,
            th.output_threshold_pct_rise,
            th.output_threshold_pct_fall,
        ] {
            assert_eq!(v, 50.0);
        }
        for v in [th.slew_lower_threshold_pct_rise, th.slew_lower_threshold_pct_fall] {
            assert_eq!(v, 20.0);
        }
        for v in [th.slew_upper_threshold_pct_rise, th.slew_upper_threshold_pct_fall] {
            assert_eq!(v, 80.0);
        }
        assert_eq!(th.slew_derate_from_library, 1.0);
        assert_eq!(h.nom_voltage, 1.8);
        assert_eq!(h.default_driver_waveform.as_deref(), Some("ramp"));

        let grids = read_grids(&lib, "sky130_fd_sc_hd__clkbuf_4").unwrap();
        let g = grids.iter().find(|g| g.table == "cell_rise" && g.pin == "X" && g.related_pin == "A").unwrap();
        assert_eq!(g.timing_type, "combinational");
        assert_eq!((g.index_1.len(), g.index_2.len()), (7, 7));
        assert_eq!((g.index_1[0], g.index_2[0]), (0.01, 0.0005));
        // Four tables in one timing group; internal_power's rise_power/fall_power are not read.
        assert_eq!(grids.len(), 4);
        let err = read_grids(&lib, "sky130_fd_sc_hd__nocell_1").unwrap_err().to_string();
        assert!(err.contains("sky130_fd_sc_hd__nocell_1") && err.contains("tt_025C_1v80.lib"), "{err}");
    }

    #[test]
    fn kit_ramp_is_a_straight_line() {
        // The kit's ramp row nearest 0.1 is index_1 0.1224745 (|0.0225| against |0.0469| for
        // 0.0531329): times 0, 0.10206207, 0.20412415 at shares 0, 0.5, 1.
        // t(0.2) = 0.4 * 0.10206207 = 0.040824828; t(0.8) = 0.10206207 + 0.6 * 0.10206208 = 0.163299318;
        // span 0.12247449; scale = 0.1 * 1.0 / 0.12247449 = 0.81649656; t_in = t(0.5) = 0.10206207.
        // Times: -0.10206207 * 0.81649656 = -0.0833333293, 0, 0.10206208 * 0.81649656 = 0.0833333374.
        // These are +-1/12 ns to 4.1e-9 ns: the kit writes its row to 10 decimals, and its middle
        // time 0.1020620700 is 5e-9 short of half of 0.2041241500.
        let kit = Kit::from_env().unwrap();
        let h = read_header(&kit.liberty("tt_025C_1v80")).unwrap();
        let ramp = h.waveform("ramp").unwrap();
        for rising in [true, false] {
            let (t, s) = ramp.edge_shape(0.1, &h.thresholds, rising);
            assert_eq!(s, vec![0.0, 0.5, 1.0]);
            close(&t, &[-0.0833333293, 0.0, 0.0833333374], 1e-9);
            close(&t, &[-1.0 / 12.0, 0.0, 1.0 / 12.0], 1e-8);
        }
    }

    fn bent_thresholds() -> Thresholds {
        Thresholds {
            input_threshold_pct_rise: 40.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 45.0,
            output_threshold_pct_fall: 55.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_fall: 90.0,
            slew_derate_from_library: 0.8,
        }
    }

    #[test]
    fn non_linear_waveform_is_rescaled() {
        // Made-up waveform "bent": index_1 = [0.05, 0.3], shares [0, 0.2, 0.5, 0.8, 1];
        // row 0.3: times 0, 0.1, 0.16, 0.3, 0.5. Slew 0.35 takes row 0.3 (0.05 away, against 0.3).
        // Rising, thresholds 10/90 and input 40, derate 0.8:
        //   t(0.1) = 0.05, t(0.9) = 0.3 + 0.5 * 0.2 = 0.4, span 0.35; t(0.4) = 0.1 + (0.2/0.3) * 0.06 = 0.14;
        //   scale = 0.35 * 0.8 / 0.35 = 0.8; times (t - 0.14) * 0.8 = -0.112, -0.032, 0.016, 0.128, 0.288.
        // Falling, fall thresholds 20/90 and input 50: shares 1 - 0.2 = 0.8, 1 - 0.9 = 0.1, 1 - 0.5 = 0.5:
        //   t(0.8) = 0.3, t(0.1) = 0.05, span 0.25; t(0.5) = 0.16; scale = 0.28 / 0.25 = 1.12;
        //   times (t - 0.16) * 1.12 = -0.1792, -0.0672, 0, 0.1568, 0.3808.
        let h = read_header(&case("good_header.lib")).unwrap();
        let bent = h.waveform("bent").unwrap();
        let th = bent_thresholds();
        assert_eq!(th, h.thresholds);
        let (t, s) = bent.edge_shape(0.35, &th, true);
        assert_eq!(s, vec![0.0, 0.2, 0.5, 0.8, 1.0]);
        close(&t, &[-0.112, -0.032, 0.016, 0.128, 0.288], 1e-12);
        let (t, _) = bent.edge_shape(0.35, &th, false);
        close(&t, &[-0.1792, -0.0672, 0.0, 0.1568, 0.3808], 1e-12);
        // Slew 0.1 takes row 0.05 (0.05 away, against 0.2): times 0, 0.02, 0.05, 0.08, 0.1, a
        // straight line (time = 0.1 * share). Rising: t(0.1) = 0.01, t(0.9) = 0.09, span 0.08;
        // t(0.4) = 0.04; scale = 0.1 * 0.8 / 0.08 = 1; times -0.04, -0.02, 0.01, 0.04, 0.06.
        let (t, _) = bent.edge_shape(0.1, &th, true);
        close(&t, &[-0.04, -0.02, 0.01, 0.04, 0.06], 1e-12);
        // A threshold outside the shares, and a bad slew, fail.
        let mut cut = bent.clone();
        cut.index_2_share = vec![0.15, 0.2, 0.5, 0.8, 1.0];
        let err = format!("{:#}", cut.try_edge_shape(0.35, &th, true).unwrap_err());
        assert!(err.contains("slew lower threshold") && err.contains("outside"), "{err}");
        assert!(bent.try_edge_shape(0.0, &th, true).is_err());
        assert!(bent.try_edge_shape(f64::NAN, &th, true).is_err());
    }

    #[test]
    fn garbled_values_fail_naming_the_attribute() {
        let good = good_text();
        for (from, to, name) in [
            ("time_unit : \"1ps\"", "time_unit : \"1nz\"", "time_unit"),
            ("time_unit : \"1ps\"", "time_unit : \"ns\"", "time_unit"),
            ("voltage_unit : \"1mV\"", "voltage_unit : \"1mA\"", "voltage_unit"),
            ("slew_derate_from_library : 0.8", "slew_derate_from_library : abc", "slew_derate_from_library"),
            ("capacitive_load_unit(1, \"ff\")", "capacitive_load_unit(1, \"pv\")", "capacitive_load_unit"),
            ("capacitive_load_unit(1, \"ff\")", "capacitive_load_unit(\"ff\")", "capacitive_load_unit"),
            ("nom_voltage : 1.8", "nom_voltage : 1.8.1", "nom_voltage"),
            ("input_threshold_pct_rise : 40", "input_threshold_pct_rise : forty", "input_threshold_pct_rise"),
        ] {
            assert!(good.contains(from), "{from}");
            let text = good.replacen(from, to, 1);
            let err = format!("{:#}", parse_header(&text, "garbled").unwrap_err());
            assert!(err.contains(name) && err.contains("garbled:"), "{to}: {err}");
        }
        for bad in ["inf", "-inf", "NaN", "infinity"] {
            for (from, name) in [("nom_voltage : 1.8", "nom_voltage"), ("input_threshold_pct_rise : 40", "input_threshold_pct_rise"), ("slew_derate_from_library : 0.8", "slew_derate_from_library")] {
                let text = good.replacen(from, &format!("{name} : {bad}"), 1);
                let err = format!("{:#}", parse_header(&text, "garbled").unwrap_err());
                assert!(err.contains(&format!("{name} is \"{bad}\", which is not a finite number")) && !err.contains("must"), "{bad}: {err}");
            }
        }
    }

    #[test]
    fn limits_of_thresholds_and_derate() {
        let good = good_text();
        let fails = |from: &str, to: &str| {
            assert!(good.contains(from), "{from}");
            parse_header(&good.replacen(from, to, 1), "limits").is_err()
        };
        // Just past each limit fails; just inside passes.
        assert!(fails("slew_derate_from_library : 0.8", "slew_derate_from_library : 1.0000001"));
        assert!(!fails("slew_derate_from_library : 0.8", "slew_derate_from_library : 1.0"));
        assert!(fails("slew_derate_from_library : 0.8", "slew_derate_from_library : 0"));
        assert!(fails("input_threshold_pct_rise : 40", "input_threshold_pct_rise : 100"));
        assert!(fails("input_threshold_pct_rise : 40", "input_threshold_pct_rise : 0"));
        assert!(!fails("input_threshold_pct_rise : 40", "input_threshold_pct_rise : 99.9"));
        // lower >= upper fails, in both orders of the attributes' values.
        assert!(fails("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 90"));
        assert!(fails("slew_upper_threshold_pct_fall : 90", "slew_upper_threshold_pct_fall : 15"));
        assert!(fails("nom_voltage : 1.8", "nom_voltage : 0"));
        // driver_model naming no waveform, and a waveform without a name, fail.
        assert!(fails("driver_model : \"bent\"", "driver_model : \"nosuch\""));
        assert!(fails("driver_waveform_name : \"bent\";", ""));
    }

    #[test]
    fn each_missing_attribute_fails_naming_it() {
        let good = good_text();
        for name in [
            "time_unit",
            "voltage_unit",
            "current_unit",
            "leakage_power_unit",
            "pulling_resistance_unit",
            "capacitive_load_unit",
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "nom_voltage",
            "nom_temperature",
        ] {
            let text: String =
                good.lines().filter(|l| !l.trim_start().starts_with(name)).map(|l| format!("{l}\n")).collect();
            assert!(text.len() < good.len(), "{name} not in the snippet");
            let err = parse_header(&text, "missing").unwrap_err().to_string();
            assert!(err.contains(&format!("no {name} attribute")), "{name}: {err}");
        }
        let twice = good.replacen("nom_voltage : 1.8;", "nom_voltage : 1.8; nom_voltage : 1.7;", 1);
        assert!(parse_header(&twice, "twice").unwrap_err().to_string().contains("second time"));
        assert!(parse_header("", "empty").is_err());
        assert!(parse_header("library (x) {\n time_unit : \"1ns\" \n}", "nosemicolon").is_err());
        let trailing = format!("{}\n}}\n", good.split("    cell (").next().unwrap());
        assert!(parse_header(&trailing, "closed").is_ok());
        let err = parse_header(&format!("{trailing} junk ;"), "junk").unwrap_err().to_string();
        assert!(err.contains("after the end of library"), "{err}");
    }

    #[test]
    fn grids_of_the_snippet_cell() {
        // good_header.lib's cell test_ff: its values are words, never read as numbers.
        let grids = read_grids(&case("good_header.lib"), "test_ff").unwrap();
        let find = |pin: &str, tt: &str, table: &str| {
            grids
                .iter()
                .find(|g| g.pin == pin && g.timing_type == tt && g.table == table)
                .unwrap_or_else(|| panic!("{pin} {tt} {table}: {grids:?}"))
        };
        // Own indexes.
        let g = find("Q", "rising_edge", "cell_rise");
        assert_eq!(
            (g.related_pin.as_str(), g.index_1.clone(), g.index_2.clone()),
            ("CLK", vec![0.01, 0.1, 1.0], vec![0.001, 0.01])
        );
        // No index inside: the template's.
        let g = find("Q", "rising_edge", "rise_transition");
        assert_eq!((g.index_1.clone(), g.index_2.clone()), (vec![0.02, 0.2, 2.0], vec![0.002, 0.02]));
        // Own index_1, template's index_2.
        let g = find("Q", "rising_edge", "cell_fall");
        assert_eq!((g.index_1.clone(), g.index_2.clone()), (vec![0.03, 0.3], vec![0.002, 0.02]));
        // One-axis constraint table from a one-axis template.
        let g = find("CLK", "min_pulse_width", "rise_constraint");
        assert_eq!((g.index_1.clone(), g.index_2.clone()), (vec![0.01, 0.5, 1.5], vec![]));
        let g = find("D", "setup_rising", "fall_constraint");
        assert_eq!(g.index_2, vec![0.01, 0.5, 1.5]);
        // internal_power is not read.
        assert!(grids.iter().all(|g| !g.table.ends_with("_power")));
        assert_eq!(grids.len(), 7);
    }

    /// The two cells of tests/cases/write and the library the writer makes of them.
    fn written(cells: Vec<CellModel>) -> (Vec<CellModel>, String) {
        let header = LibraryHeader {
            name: "utsig_sky130_fd_sc_hd__tt_025C_1v80".into(),
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            leakage_power_unit: "1nW".into(),
            pulling_resistance_unit: "1kohm".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            thresholds: read_header(&case("good_header.lib")).unwrap().thresholds,
            corner: "tt_025C_1v80".into(),
            process: 1.0,
            voltage: 1.8,
            temperature: 25.0,
            comment: "header.rs read-back test".into(),
        };
        let text = write_library(&header, &cells).unwrap();
        (cells, text)
    }

    fn write_cases() -> Vec<CellModel> {
        let cases = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/write");
        ["buf_1", "dfrtp_1"]
            .iter()
            .map(|name| serde_json::from_str(&std::fs::read_to_string(cases.join(format!("{name}.json"))).unwrap()).unwrap())
            .collect()
    }

    #[test]
    fn written_tables_read_back_with_their_values() {
        let (cells, text) = written(write_cases());
        let read = parse_written_tables(&text, "written").unwrap();
        let mut compared = 0;
        for cell in &cells {
            let tables = &read[&cell.name];
            for pin in &cell.pins {
                for group in &pin.timing {
                    for (kind, table) in &group.tables {
                        let found = tables
                            .iter()
                            .find(|t| t.grid.pin == pin.name && t.grid.related_pin == group.related_pin && t.grid.timing_type == group.timing_type.liberty() && t.grid.table == kind.liberty())
                            .unwrap_or_else(|| panic!("{} {} {kind}", cell.name, group.related_pin));
                        close(&found.grid.index_1, &table.index_1, 1e-12);
                        close(&found.grid.index_2, &table.index_2, 1e-12);
                        for (row, own) in found.values.iter().zip(&table.values) {
                            for (value, model) in row.iter().zip(own) {
                                assert!((value - model).abs() <= 5e-10 * model.abs(), "{value} against {model}");
                                compared += 1;
                            }
                        }
                    }
                }
            }
        }
        assert!(compared > 100, "{compared}");

        // A row one value short, and a cell given twice, fail naming the cell and the table.
        let short = text.replacen("\"0.053051, 0.09012, 0.36326, 1.4168\"", "\"0.053051, 0.09012, 0.36326\"", 1);
        assert_ne!(short, text);
        let error = format!("{:#}", parse_written_tables(&short, "short").unwrap_err());
        assert!(error.contains("cell sky130_fd_sc_hd__buf_1") && error.contains("table cell_rise") && error.contains("[3, 4, 4]"), "{error}");
        let twice = text.replacen("cell (\"sky130_fd_sc_hd__dfrtp_1\")", "cell (\"sky130_fd_sc_hd__buf_1\")", 1);
        assert!(format!("{:#}", parse_written_tables(&twice, "twice").unwrap_err()).contains("defined a second time"));
        let garbled = text.replacen("0.09012", "0.0g012", 1);
        assert!(format!("{:#}", parse_written_tables(&garbled, "garbled").unwrap_err()).contains("is not a number"));
        assert!(read_written_tables(Path::new("/nonexistent/utsig.lib")).is_err());
    }

    // LVF tables

    fn small_lvf() -> String {
        std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/write/lvf_small.lib")).unwrap()
    }

    /// The small LVF library with `old` (which must be in it) replaced once by `new`.
    fn small_lvf_with(old: &str, new: &str) -> String {
        let text = small_lvf();
        assert!(text.contains(old), "{old:?} is not in lvf_small.lib");
        text.replacen(old, new, 1)
    }

    fn sigma_error(text: &str) -> String {
        format!("{:#}", parse_written_sigma_tables(text, "garbled").expect_err("a garbled LVF table must fail"))
    }

    #[test]
    fn lvf_tables_are_read_with_their_arc_and_side() {
        let text = small_lvf();
        let sigma = parse_written_sigma_tables(&text, "small").unwrap();
        let (early, late) = early_and_late(&sigma, "small_buf", "A", "X", TimingType::Combinational, TableKind::CellRise).unwrap();
        for (table, side, values) in [
            (early, SigmaType::Early, [[0.001, 0.008], [0.004, 0.012]]),
            (late, SigmaType::Late, [[0.0015, 0.01], [0.005, 0.015]]),
        ] {
            assert_eq!((table.grid.pin.as_str(), table.grid.related_pin.as_str(), table.grid.timing_type.as_str()), ("X", "A", "combinational"));
            assert_eq!(table.grid.table, "ocv_sigma_cell_rise");
            assert_eq!((table.kind, table.sigma_type), (TableKind::CellRise, side));
            assert_eq!(table.grid.index_1, [0.01, 0.5]);
            assert_eq!(table.grid.index_2, [0.001, 0.1]);
            assert_eq!(table.values, values.map(|row| row.to_vec()));
        }
        let middle = crate::table::at(&late.table(), 0.255, 0.0505).unwrap();
        assert!((middle - 0.007875).abs() < 1e-15, "{middle}");

        // The nominal reader leaves LVF tables out.
        let nominal = parse_written_tables(&text, "small").unwrap();
        let names: Vec<&str> = nominal["small_buf"].iter().map(|t| t.grid.table.as_str()).collect();
        assert_eq!(names, ["cell_rise"]);
    }

    #[test]
    fn a_missing_lvf_table_fails_the_lookup() {
        let sigma = parse_written_sigma_tables(&small_lvf(), "small").unwrap();
        let lookup = |cell: &str, related: &str, timing_type: TimingType, kind: TableKind| {
            format!("{:#}", early_and_late(&sigma, cell, related, "X", timing_type, kind).unwrap_err())
        };
        assert!(lookup("big_buf", "A", TimingType::Combinational, TableKind::CellRise).contains("no cell big_buf"));
        let error = lookup("small_buf", "A", TimingType::Combinational, TableKind::CellFall);
        assert!(error.contains("cell small_buf, pin X, timing(related_pin A, timing_type combinational): the written library has no ocv_sigma_cell_fall table with sigma_type early"), "{error}");
        assert!(lookup("small_buf", "B", TimingType::Combinational, TableKind::CellRise).contains("related_pin B"));
        assert!(lookup("small_buf", "A", TimingType::RisingEdge, TableKind::CellRise).contains("no ocv_sigma_cell_rise"));

        // A cell without LVF reads as one with no sigma table, and its lookup fails.
        let text = small_lvf();
        let start = text.find("                ocv_sigma_cell_rise").unwrap();
        let end = text.rfind("            }\n        }\n    }\n}").unwrap();
        let plain = format!("{}{}", &text[..start], &text[end..]);
        let sigma = parse_written_sigma_tables(&plain, "plain").unwrap();
        assert!(sigma["small_buf"].is_empty());
        let error = format!("{:#}", early_and_late(&sigma, "small_buf", "A", "X", TimingType::Combinational, TableKind::CellRise).unwrap_err());
        assert!(error.contains("no ocv_sigma_cell_rise table with sigma_type early"), "{error}");
    }

    #[test]
    fn garbled_lvf_tables_fail() {
        let early = "sigma_type : \"early\";";
        let late = "sigma_type : \"late\";";
        let cases = [
            (small_lvf_with(early, ""), "table ocv_sigma_cell_rise at line 27: ocv_sigma_cell_rise has no sigma_type"),
            (small_lvf_with(early, "sigma_type : \"early_and_late\";"), "has sigma_type \"early_and_late\", which is neither early nor late"),
            (small_lvf_with(late, "sigma_type : \"Late\";"), "has sigma_type \"Late\", which is neither early nor late"),
            (small_lvf_with("\"0.001, 0.008\"", "\"0.001\""), "values have rows of [1, 2] numbers, where the indexes want 2 rows of 2"),
            (small_lvf_with("\"0.005, 0.015\"", "\"0.005, 0.015, 0.02\""), "values have rows of [2, 3] numbers"),
            (small_lvf_with("0.012", "0.0l2"), "values is not a number: \"0.0l2\""),
            (small_lvf_with("0.012", "-0.012"), "ocv_sigma_cell_rise values[1][1] = -0.012 is a negative sigma"),
            (small_lvf_with(&format!("{early}\n                    index_1(\"0.01, 0.5\");"), early), "ocv_sigma_cell_rise has no index_1 of its own"),
            (small_lvf_with(&format!("{late}\n                    index_1(\"0.01, 0.5\");\n                    index_2(\"0.001, 0.1\");"), &format!("{late}\n                    index_1(\"0.01, 0.5\");")), "ocv_sigma_cell_rise has no index_2 of its own"),
            (small_lvf_with(late, early), "table ocv_sigma_cell_rise (sigma_type early): there is no ocv_sigma_cell_rise table with sigma_type late"),
            (small_lvf_with(early, late), "(sigma_type late): there is no ocv_sigma_cell_rise table with sigma_type early"),
            (small_lvf_with(&format!("{late}\n                    index_1(\"0.01, 0.5\");"), &format!("{late}\n                    index_1(\"0.01, 0.6\");")), "(sigma_type late): its grid (index_1 [0.01, 0.6], index_2 [0.001, 0.1]) is not the cell_rise table's (index_1 [0.01, 0.5]"),
            (small_lvf_with("cell_rise (\"utsig", "cell_fall (\"utsig"), "table ocv_sigma_cell_rise (sigma_type early): the timing group has no cell_rise table for it to go with"),
            (small_lvf_with("ocv_sigma_cell_rise", "ocv_sigma_cell_rose"), "ocv_sigma_cell_rose is not one of the LVF tables Utsig writes"),
            (small_lvf_with("ocv_sigma_cell_rise", "ocv_std_dev_cell_rise"), "ocv_std_dev_cell_rise is not one of the LVF tables Utsig writes"),
        ];
        for (text, expected) in cases {
            let error = sigma_error(&text);
            assert!(error.contains(expected), "{error}\ndoes not hold\n{expected}");
            assert!(error.contains("cell small_buf"), "{error}");
            assert!(parse_written_tables(&text, "garbled").is_err(), "the nominal reader must fail too: {expected}");
        }

        // A table given twice.
        let text = small_lvf();
        let start = text.find("                ocv_sigma_cell_rise").unwrap();
        let end = text[start..].find("                }\n").unwrap() + start + "                }\n".len();
        let twice = format!("{}{}", &text[..end], &text[start..]);
        let error = sigma_error(&twice);
        assert!(error.contains("table ocv_sigma_cell_rise (sigma_type early): given a second time"), "{error}");
    }

    #[test]
    fn written_lvf_tables_read_back() {
        let mut cells = write_cases();
        for group in cells.iter_mut().flat_map(|cell| &mut cell.pins).flat_map(|pin| &mut pin.timing) {
            for (kind, table) in group.tables.clone() {
                for (sigma_type, share) in [(SigmaType::Early, 0.02), (SigmaType::Late, 0.07)] {
                    let values = table.values.iter().map(|row| row.iter().map(|v| v * share).collect()).collect();
                    group.sigma_tables.push(SigmaTable { kind, sigma_type, table: Table2 { values, ..table.clone() } });
                }
            }
        }
        let (cells, text) = written(cells);
        let sigma = parse_written_sigma_tables(&text, "written").unwrap();
        let mut compared = 0;
        for cell in &cells {
            for pin in &cell.pins {
                for group in &pin.timing {
                    for (kind, _) in &group.tables {
                        let (early, late) = early_and_late(&sigma, &cell.name, &group.related_pin, &pin.name, group.timing_type, *kind).unwrap();
                        for read in [early, late] {
                            let model = group.sigma_tables.iter().find(|s| s.kind == *kind && s.sigma_type == read.sigma_type).unwrap();
                            close(&read.grid.index_1, &model.table.index_1, 1e-12);
                            close(&read.grid.index_2, &model.table.index_2, 1e-12);
                            for (row, own) in read.values.iter().zip(&model.table.values) {
                                for (value, model) in row.iter().zip(own) {
                                    assert!((value - model).abs() <= 5e-10 * model.abs(), "{} {kind} {:?}: {value} against {model}", cell.name, read.sigma_type);
                                    compared += 1;
                                }
                            }
                        }
                    }
                }
            }
        }
        assert_eq!(compared, 2 * (4 * 12 + 4 * 56 + 2 * 30));
        assert_eq!(sigma.values().map(Vec::len).sum::<usize>(), 2 * 10);
    }

    /// The error of a read that must fail on a cut file: it names the file's end, the group
    /// left open and the line that opened it, and never claims a missing cell.
    fn cut_error(error: anyhow::Error, words: &[&str]) {
        let error = format!("{error:#}");
        for words in words.iter().chain(&["the file ends inside group", "never closed"]) {
            assert!(error.contains(words), "{words:?} not in: {error}");
        }
        assert!(!error.contains("has no cell") && !error.contains("is not in"), "{error}");
    }

    #[test]
    fn a_library_cut_after_its_first_cell_fails_naming_the_open_group() {
        let path = case("cut_after_first_cell.lib");
        let origin = path.display().to_string();
        let words = [&format!("{origin}:21:"), "group library (cut), opened at line 2", "after cell first at line 10"];
        for cell in ["first", "second"] {
            cut_error(read_grids(&path, cell).unwrap_err(), &words);
        }
        cut_error(read_written_tables(&path).unwrap_err(), &words);

        // The kit's library cut before its second cell; its header is still whole
        let kit = std::fs::read_to_string(Kit::from_env().unwrap().liberty("tt_025C_1v80")).unwrap();
        let second = kit.match_indices("\n    cell (").nth(1).unwrap().0 + 1;
        let folder = std::env::temp_dir().join(format!("utsig-cut-kit-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let cut = folder.join("sky130_fd_sc_hd__tt_025C_1v80.lib");
        std::fs::write(&cut, &kit[..second]).unwrap();
        assert_eq!(read_header(&cut).unwrap().library_name, "sky130_fd_sc_hd__tt_025C_1v80");
        let words = ["group library (sky130_fd_sc_hd__tt_025C_1v80), opened at line 1", "after cell sky130_fd_sc_hd__a2111o_1 at line 163"];
        for cell in ["sky130_fd_sc_hd__a2111o_1", "sky130_fd_sc_hd__clkbuf_4"] {
            cut_error(read_grids(&cut, cell).unwrap_err(), &words);
        }

        // One of our libraries cut before its second cell, and inside its first
        let (_, text) = written(write_cases());
        let second = text.match_indices("\n    cell (").nth(1).unwrap().0 + 1;
        cut_error(parse_written_tables(&text[..second], "written").unwrap_err(), &["group library (utsig_sky130_fd_sc_hd__tt_025C_1v80)", "after cell sky130_fd_sc_hd__buf_1"]);
        let timing = text.find("timing () {").unwrap();
        let inside = timing + text[timing..].find("cell_rise").unwrap();
        let line = text[..timing].matches('\n').count() + 1;
        cut_error(parse_written_sigma_tables(&text[..inside], "written").unwrap_err(), &[&format!("group timing, opened at line {line}")]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn bad_grids_fail() {
        let err = format!("{:#}", read_grids(&case("good_header.lib"), "no_such_cell").unwrap_err());
        assert!(err.contains("no_such_cell") && err.contains("good_header.lib"), "{err}");
        let err = format!("{:#}", read_grids(&case("bad_grids.lib"), "no_index").unwrap_err());
        assert!(err.contains("names template \"nowhere\""), "{err}");
        let err = format!("{:#}", read_grids(&case("bad_grids.lib"), "garbled_index").unwrap_err());
        assert!(err.contains("index_1 is not a number"), "{err}");
        let err = format!("{:#}", read_grids(&case("bad_grids.lib"), "decreasing_index").unwrap_err());
        assert!(err.contains("not strictly increasing"), "{err}");
        let err = format!("{:#}", read_grids(&case("bad_grids.lib"), "no_timing_type").unwrap_err());
        assert!(err.contains("no timing_type attribute"), "{err}");
        let err = format!("{:#}", read_grids(&case("bad_grids.lib"), "three_axes").unwrap_err());
        assert!(err.contains("third axis"), "{err}");
        // A header with a three-axis template still parses; only a table using it fails.
        let head = std::fs::read_to_string(case("bad_grids.lib")).unwrap();
        assert!(templates_from(&parse_library(&head, "t3", |_, _| Ok(CellAction::Stop)).unwrap().items, "t3").is_ok());
        let err = format!("{:#}", read_grids(&case("bad_grids.lib"), "twice").unwrap_err());
        assert!(err.contains("defined a second time"), "{err}");
        for cell in ["unclosed", "other"] {
            cut_error(read_grids(&case("unclosed.lib"), cell).unwrap_err(), &["unclosed.lib:7:", "group cell (unclosed), opened at line 4"]);
        }
    }
}
