//! Local-mismatch laws of the kit's transistors, read from the model files of a `.lib` section.

use super::paths::Kit;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeSet, HashMap};
use std::fs;
use std::path::{Path, PathBuf};

/// One drawn parameter of a transistor at one size.
#[derive(Clone, Debug, PartialEq)]
pub struct Law {
    /// delvto on the instance line, or a model-card parameter such as vth0, voff or toxe
    pub parameter: String,
    /// value with every draw at zero
    pub nominal: f64,
    /// standard deviation in SI units (volts, metres for toxe)
    pub sigma: f64,
    /// file:line of the expression
    pub origin: String,
}

/// A model card's size range, in microns.
#[derive(Clone, Debug, PartialEq)]
pub struct Bin {
    pub model: String,
    pub l_min_um: f64,
    pub l_max_um: f64,
    pub w_min_um: f64,
    pub w_max_um: f64,
}

/// Instance sizes are given in microns (decks set `.option scale=1e-6`); bin limits are metres.
const SCALE: f64 = 1e-6;

/// A size within this fraction of a bin edge counts as on it. Without it W 0.39 would miss the bin
/// that starts there (0.39 * 1e-6 rounds below 3.9e-7), where ngspice under ngbehavior=hsa takes it.
const EDGE_TOLERANCE: f64 = 1e-9;

/// A law must be a straight line in each draw, within this fraction of its largest value.
const LINEARITY_TOLERANCE: f64 = 1e-9;

/// Functions that draw a random number. Only agauss has a law here; the others fail.
const DRAWS: &[&str] = &["agauss", "gauss", "aunif", "unif", "limit"];

/// The model files of one `.lib` section, read in order and indexed.
#[derive(Debug)]
pub struct MismatchKit {
    files: Vec<PathBuf>,
    lines: Vec<Line>,
    globals: HashMap<String, Def>,
    subckts: HashMap<String, Vec<Subckt>>,
    /// top-level `.model` lines
    models: Vec<usize>,
}

/// A logical line: continuations joined, comments removed, lowercased.
#[derive(Debug)]
struct Line {
    file: usize,
    text: String,
    /// (byte offset in text, line number in the file) of each physical line
    starts: Vec<(usize, usize)>,
}

/// `name = value` as written, with where its value starts.
#[derive(Clone, Debug)]
struct Def {
    name: String,
    value: String,
    file: usize,
    line: usize,
}

#[derive(Debug)]
struct Subckt {
    header: usize,
    /// lines directly inside, nested subckts left out
    body: Vec<usize>,
    instances: usize,
}

/// One subckt ready to evaluate.
struct Device {
    name: String,
    /// header defaults, then the `.param` lines in order
    locals: Vec<Def>,
    instance: Vec<Def>,
    model: String,
    cards: Vec<Card>,
}

struct Card {
    name: String,
    params: Vec<Def>,
    file: usize,
    line: usize,
}

impl MismatchKit {
    /// Reads `.lib <combined library> <section>` of the kit.
    pub fn read(kit: &Kit, section: &str) -> Result<MismatchKit> {
        MismatchKit::from_lib(&kit.combined_lib(), section)
    }

    /// Reads `.lib <lib> <section>`: the section's own lines and every file it includes, in the
    /// order ngspice reads them.
    pub fn from_lib(lib: &Path, section: &str) -> Result<MismatchKit> {
        let mut reader = Reader::default();
        reader
            .read(lib, Some(&section.to_ascii_lowercase()), None)
            .with_context(|| format!("reading the model files of `.lib {} {section}`", lib.display()))?;
        let mut kit = MismatchKit {
            files: reader.files,
            lines: reader.lines,
            globals: HashMap::new(),
            subckts: HashMap::new(),
            models: Vec::new(),
        };
        kit.index()?;
        Ok(kit)
    }

    /// Subckts holding exactly one transistor, sorted.
    pub fn devices(&self) -> Vec<String> {
        let mut names: Vec<String> = self
            .subckts
            .iter()
            .filter(|(_, found)| found.len() == 1 && found[0].instances == 1)
            .map(|(name, _)| name.clone())
            .collect();
        names.sort();
        names
    }

    pub fn bins(&self, device: &str) -> Result<Vec<Bin>> {
        let device = self.device(device)?;
        device.cards.iter().map(|card| self.card_bin(&device, card).map(|(bin, _)| bin)).collect()
    }

    /// The model card ngspice takes for a transistor of this size.
    pub fn bin(&self, device: &str, w_um: f64, l_um: f64) -> Result<Bin> {
        let device = self.device(device)?;
        let index = self.select(&device, w_um, l_um)?;
        Ok(self.card_bin(&device, &device.cards[index])?.0)
    }

    /// The laws of every drawn parameter of a transistor at this size: those on its instance line,
    /// then those of the model card it falls in.
    pub fn laws(&self, device: &str, w_um: f64, l_um: f64, mult: f64) -> Result<Vec<Law>> {
        let device = self.device(device)?;
        let card = &device.cards[self.select(&device, w_um, l_um)?];
        let given = [("w".to_string(), w_um), ("l".to_string(), l_um), ("mult".to_string(), mult)];
        let scope = Scope { kit: self, given: &given, locals: &device.locals };
        let drawn = scope.drawn_locals()?;

        let mut laws = Vec::new();
        for def in device.instance.iter().chain(&card.params) {
            let expr = self.parse(def)?;
            if !expr.draws() && !expr.names().iter().any(|name| scope.local_is_drawn(name, usize::MAX, &drawn)) {
                continue;
            }
            laws.push(scope.law(def, &expr).with_context(|| {
                format!("{} at W {w_um} um, L {l_um} um, mult {mult}: parameter {}", device.name, def.name)
            })?);
        }
        Ok(laws)
    }

    /// A global parameter's value; one that holds a draw fails.
    pub fn constant(&self, name: &str) -> Result<f64> {
        let name = name.to_ascii_lowercase();
        if !self.globals.contains_key(&name) {
            bail!("no global parameter {name} in the model files");
        }
        let scope = Scope { kit: self, given: &[], locals: &[] };
        let mut pass = Pass::new(HashMap::new());
        let value = scope.global(&name, &mut pass)?;
        if !pass.seen.is_empty() {
            bail!("global parameter {name} holds a random draw, so it is not a constant");
        }
        Ok(value)
    }

    fn index(&mut self) -> Result<()> {
        let mut globals = HashMap::new();
        let mut subckts: HashMap<String, Vec<Subckt>> = HashMap::new();
        let mut models = Vec::new();
        // name, header line, lines directly inside, transistor count
        let mut open: Vec<(String, usize, Vec<usize>, usize)> = Vec::new();
        for index in 0..self.lines.len() {
            let mut words = self.lines[index].text.split_whitespace();
            let word = words.next().unwrap_or("");
            match word {
                ".subckt" => {
                    let name = words
                        .next()
                        .with_context(|| format!("{}: .subckt without a name", self.place(index, 0)))?;
                    open.push((name.to_string(), index, Vec::new(), 0));
                }
                ".ends" => {
                    let (name, header, body, instances) = open
                        .pop()
                        .with_context(|| format!("{}: .ends without a .subckt", self.place(index, 0)))?;
                    if open.is_empty() {
                        subckts.entry(name).or_default().push(Subckt { header, body, instances });
                    }
                }
                _ if !open.is_empty() => {
                    let depth = open.len();
                    let top = open.last_mut().unwrap();
                    if word.starts_with('m') {
                        top.3 += 1;
                    }
                    if depth == 1 {
                        top.2.push(index);
                    }
                }
                ".param" => {
                    for def in self.assignments(index, ".param".len())?.1 {
                        globals.insert(def.name.clone(), def);
                    }
                }
                ".model" => models.push(index),
                _ => {}
            }
        }
        if let Some((name, header, _, _)) = open.pop() {
            bail!("{}: subckt {name} has no .ends", self.place(header, 0));
        }
        self.globals = globals;
        self.subckts = subckts;
        self.models = models;
        Ok(())
    }

    fn device(&self, name: &str) -> Result<Device> {
        let name = name.to_ascii_lowercase();
        let found = self.subckts.get(&name).with_context(|| {
            format!("no subckt {name} in the model files (transistor subckts there: {})", self.devices().join(", "))
        })?;
        if found.len() > 1 {
            let places: Vec<String> = found.iter().map(|subckt| self.place(subckt.header, 0)).collect();
            bail!("subckt {name} is defined {} times: {}", found.len(), places.join(", "));
        }
        let subckt = &found[0];

        let mut locals = self.assignments(subckt.header, ".subckt".len())?.1;
        let mut instances = Vec::new();
        let mut cards = Vec::new();
        for &index in &subckt.body {
            let text = &self.lines[index].text;
            if text.starts_with(".param") {
                locals.extend(self.assignments(index, ".param".len())?.1);
            } else if text.starts_with(".model") {
                cards.push(self.card(index)?);
            } else if text.starts_with('m') {
                instances.push(index);
            }
        }
        let [instance] = instances[..] else {
            bail!(
                "subckt {name} at {} holds {} transistors; a device subckt holds exactly one",
                self.place(subckt.header, 0),
                instances.len()
            );
        };
        let (head, params) = self.assignments(instance, 0)?;
        let model = head
            .split_whitespace()
            .last()
            .with_context(|| format!("{}: transistor line without a model", self.place(instance, 0)))?
            .to_string();

        let mut matching: Vec<Card> = cards.into_iter().filter(|card| model_matches(&model, &card.name)).collect();
        if matching.is_empty() {
            for &index in &self.models {
                let card = self.card(index)?;
                if model_matches(&model, &card.name) {
                    matching.push(card);
                }
            }
        }
        if let Some(exact) = matching.iter().position(|card| card.name == model) {
            matching = vec![matching.swap_remove(exact)];
        }
        if matching.is_empty() {
            bail!("{}: no .model card {model} or {model}.N for subckt {name}", self.place(instance, 0));
        }
        Ok(Device { name, locals, instance: params, model, cards: matching })
    }

    fn card(&self, index: usize) -> Result<Card> {
        let text = &self.lines[index].text;
        let words = word_spans(text, 3);
        let [_, (name_at, name_end), (_, kind_end)] = words[..] else {
            bail!("{}: .model needs a name and a type", self.place(index, 0));
        };
        // a parameter list in parentheses is opened up
        let rest = text[kind_end..].trim();
        let params = if rest.starts_with('(') && rest.ends_with(')') {
            let open = kind_end + text[kind_end..].find('(').unwrap();
            let close = text.rfind(')').unwrap();
            self.split(index, open + 1, close)?.1
        } else {
            self.assignments(index, kind_end)?.1
        };
        let line = self.lines[index].starts[0].1;
        Ok(Card { name: text[name_at..name_end].to_string(), params, file: self.lines[index].file, line })
    }

    /// The card's limits in metres and as a Bin; a binned card without all four fails.
    fn card_bin(&self, device: &Device, card: &Card) -> Result<(Bin, [f64; 4])> {
        let scope = Scope { kit: self, given: &[], locals: &device.locals };
        let mut limits = [0.0, f64::INFINITY, 0.0, f64::INFINITY];
        for (slot, name) in ["lmin", "lmax", "wmin", "wmax"].iter().enumerate() {
            match card.params.iter().rev().find(|def| def.name == *name) {
                Some(def) => {
                    let expr = self.parse(def)?;
                    let mut pass = Pass::new(HashMap::new());
                    limits[slot] = scope.eval(&expr, Owner::Output, def, &mut pass)?;
                    if !pass.seen.is_empty() {
                        bail!("{}: {name} of {} holds a random draw", self.at(def), card.name);
                    }
                }
                None if card.name != device.model => {
                    bail!("{}:{}: bin card {} has no {name}", self.files[card.file].display(), card.line, card.name)
                }
                None => {}
            }
        }
        let um = |metres: f64| (metres / SCALE * 1e9).round() / 1e9;
        let bin = Bin {
            model: card.name.clone(),
            l_min_um: um(limits[0]),
            l_max_um: um(limits[1]),
            w_min_um: um(limits[2]),
            w_max_um: um(limits[3]),
        };
        Ok((bin, limits))
    }

    /// Index of the card whose range holds the size: min <= size < max, on metres.
    fn select(&self, device: &Device, w_um: f64, l_um: f64) -> Result<usize> {
        if !(w_um > 0.0 && l_um > 0.0 && w_um.is_finite() && l_um.is_finite()) {
            bail!("{}: W {w_um} um and L {l_um} um must be positive numbers", device.name);
        }
        let (w, l) = (w_um * SCALE, l_um * SCALE);
        let mut bins = Vec::new();
        let mut inside = Vec::new();
        for (index, card) in device.cards.iter().enumerate() {
            let (bin, [l_min, l_max, w_min, w_max]) = self.card_bin(device, card)?;
            if in_range(l, l_min, l_max) && in_range(w, w_min, w_max) {
                inside.push(index);
            }
            bins.push(bin);
        }
        match inside[..] {
            [index] => Ok(index),
            [] => {
                let listing: Vec<String> = bins
                    .iter()
                    .map(|bin| {
                        format!(
                            "{} W {} to {} um, L {} to {} um",
                            bin.model, bin.w_min_um, bin.w_max_um, bin.l_min_um, bin.l_max_um
                        )
                    })
                    .collect();
                bail!(
                    "{} has no bin for W {w_um} um, L {l_um} um (a bin holds its lower limits but not its upper ones); its bins: {}",
                    device.name,
                    listing.join("; ")
                )
            }
            _ => {
                let names: Vec<&str> = inside.iter().map(|&index| bins[index].model.as_str()).collect();
                bail!("{} at W {w_um} um, L {l_um} um falls in more than one bin: {}", device.name, names.join(", "))
            }
        }
    }

    fn parse(&self, def: &Def) -> Result<Expr> {
        Parser::new(&def.value).and_then(|mut parser| parser.parse()).map_err(|err| {
            anyhow!("{}: cannot read the value of {} ({:?}): {err}", self.at(def), def.name, def.value)
        })
    }

    /// Splits a line after `from` into its head and its `name = value` pairs.
    fn assignments(&self, index: usize, from: usize) -> Result<(String, Vec<Def>)> {
        self.split(index, from, self.lines[index].text.len())
    }

    fn split(&self, index: usize, from: usize, to: usize) -> Result<(String, Vec<Def>)> {
        let line = &self.lines[index];
        let bytes = &line.text.as_bytes()[..to];
        let mut depth: Vec<u8> = Vec::new();
        let mut quoted = false;
        // byte offset of each top-level `=` and the start of the name before it
        let mut equals: Vec<(usize, usize)> = Vec::new();
        let name_before = |at: usize| -> Option<usize> {
            let mut end = at;
            while end > from && bytes[end - 1].is_ascii_whitespace() {
                end -= 1;
            }
            let mut start = end;
            while start > from && (bytes[start - 1].is_ascii_alphanumeric() || bytes[start - 1] == b'_') {
                start -= 1;
            }
            (start < end && !bytes[start].is_ascii_digit()).then_some(start)
        };
        let last_name = |equals: &[(usize, usize)]| match equals.last() {
            Some(&(at, start)) => format!(" in the value of {}", line.text[start..at].trim()),
            None => String::new(),
        };

        for at in from..to {
            let byte = bytes[at];
            if quoted {
                quoted = byte != b'\'';
                continue;
            }
            match byte {
                b'\'' => quoted = true,
                b'{' | b'(' => depth.push(byte),
                b'}' | b')' => {
                    let wanted = if byte == b'}' { b'{' } else { b'(' };
                    if depth.pop() != Some(wanted) {
                        bail!("{}: unbalanced '{}'{}", self.place(index, at), byte as char, last_name(&equals));
                    }
                }
                b'=' if depth.is_empty() => {
                    let pair = matches!(bytes.get(at + 1), Some(b'='))
                        || (at > from && matches!(bytes[at - 1], b'=' | b'<' | b'>' | b'!'));
                    if pair {
                        continue;
                    }
                    let start = name_before(at)
                        .with_context(|| format!("{}: '=' without a parameter name before it", self.place(index, at)))?;
                    equals.push((at, start));
                }
                _ => {}
            }
        }
        if quoted {
            bail!("{}: unclosed quote{}", self.place(index, to), last_name(&equals));
        }
        if let Some(&open) = depth.last() {
            bail!("{}: unbalanced '{}'{}", self.place(index, to), open as char, last_name(&equals));
        }

        let head_end = equals.first().map_or(to, |&(_, start)| start);
        let head = line.text[from..head_end].trim().to_string();
        let mut defs = Vec::new();
        for (slot, &(at, start)) in equals.iter().enumerate() {
            let end = equals.get(slot + 1).map_or(to, |&(_, next)| next);
            let name = line.text[start..at].trim().to_string();
            let raw = &line.text[at + 1..end];
            let value = raw.trim();
            if value.is_empty() {
                bail!("{}: no value for {name}", self.place(index, at));
            }
            let value_at = at + 1 + (raw.len() - raw.trim_start().len());
            defs.push(Def { name, value: unwrap_value(value).to_string(), file: line.file, line: line.line_at(value_at) });
        }
        Ok((head, defs))
    }

    fn place(&self, index: usize, offset: usize) -> String {
        let line = &self.lines[index];
        format!("{}:{}", self.files[line.file].display(), line.line_at(offset))
    }

    fn at(&self, def: &Def) -> String {
        format!("{}:{}", self.files[def.file].display(), def.line)
    }
}

impl Line {
    fn line_at(&self, offset: usize) -> usize {
        let slot = self.starts.partition_point(|&(start, _)| start <= offset);
        self.starts[slot.saturating_sub(1)].1
    }
}

/// `{expr}` or `'expr'` around a whole value is dropped; braces inside stay as grouping.
fn unwrap_value(value: &str) -> &str {
    for (open, close) in [(b'{', b'}'), (b'\'', b'\'')] {
        let bytes = value.as_bytes();
        if bytes.len() >= 2 && bytes[0] == open && bytes[bytes.len() - 1] == close {
            let inner = &value[1..value.len() - 1];
            let mut depth = 0i32;
            let whole = inner.bytes().all(|byte| {
                if open == b'{' {
                    depth += (byte == b'{') as i32 - (byte == b'}') as i32;
                    depth >= 0
                } else {
                    byte != b'\''
                }
            });
            if whole {
                return inner;
            }
        }
    }
    value
}

/// Byte spans of the first `count` words.
fn word_spans(text: &str, count: usize) -> Vec<(usize, usize)> {
    let mut spans = Vec::new();
    let mut start = None;
    for (at, byte) in text.bytes().enumerate().chain([(text.len(), b' ')]) {
        match (byte.is_ascii_whitespace(), start) {
            (true, Some(begin)) => {
                spans.push((begin, at));
                start = None;
                if spans.len() == count {
                    break;
                }
            }
            (false, None) => start = Some(at),
            _ => {}
        }
    }
    spans
}

/// `base` itself, or `base.N` as ngspice names the bins of a model.
fn model_matches(base: &str, card: &str) -> bool {
    card == base
        || card
            .strip_prefix(base)
            .and_then(|rest| rest.strip_prefix('.'))
            .is_some_and(|digits| !digits.is_empty() && digits.bytes().all(|byte| byte.is_ascii_digit()))
}

fn in_range(size: f64, min: f64, max: f64) -> bool {
    size >= min - EDGE_TOLERANCE * min.abs() && (max == f64::INFINITY || size < max - EDGE_TOLERANCE * max.abs())
}

fn is_linear(minus: f64, zero: f64, plus: f64) -> bool {
    let largest = minus.abs().max(zero.abs()).max(plus.abs());
    (plus - 2.0 * zero + minus).abs() <= LINEARITY_TOLERANCE * largest
}

// Reading the files

#[derive(Default)]
struct Reader {
    files: Vec<PathBuf>,
    lines: Vec<Line>,
    /// reads in progress, to catch include cycles
    stack: Vec<(PathBuf, Option<String>)>,
}

impl Reader {
    fn read(&mut self, path: &Path, section: Option<&str>, from: Option<(&Path, usize)>) -> Result<()> {
        let canon = fs::canonicalize(path).map_err(|err| match from {
            Some((file, line)) => anyhow!("model file {} named at {}:{line} is missing ({err})", path.display(), file.display()),
            None => anyhow!("model file {} is missing ({err})", path.display()),
        })?;
        let key = (canon.clone(), section.map(str::to_string));
        if self.stack.contains(&key) {
            bail!("include cycle: {} is read again while it is being read", canon.display());
        }
        let bytes = fs::read(&canon).with_context(|| format!("reading model file {}", canon.display()))?;
        let text = String::from_utf8_lossy(&bytes);
        let file = self.files.len();
        self.files.push(canon.clone());
        self.stack.push(key);

        let folder = path.parent().unwrap_or(Path::new(".")).to_path_buf();
        let mut pending: Option<Line> = None;
        // inside the wanted section, or in a whole file outside its section definitions
        let mut active = section.is_none();
        let mut found = false;
        let mut skipping: Option<(String, usize)> = None;
        for (slot, raw) in text.lines().enumerate() {
            let number = slot + 1;
            let line = strip_comment(raw).trim();
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            let lower = line.to_ascii_lowercase();
            let mut words = line.split_whitespace();
            let word = words.next().unwrap_or("").to_ascii_lowercase();
            let args: Vec<&str> = words.collect();

            if word == ".endl" {
                if section.is_some() && active {
                    self.flush(&mut pending);
                    active = false;
                } else if section.is_none() && skipping.take().is_none() {
                    bail!("{}:{number}: .endl without an open .lib section", canon.display());
                }
                continue;
            }
            if word == ".lib" && args.len() == 1 {
                let name = args[0].to_ascii_lowercase();
                match section {
                    Some(wanted) if active => {
                        bail!("{}:{number}: section {name} opens inside section {wanted}", canon.display())
                    }
                    Some(wanted) if name == wanted => {
                        if found {
                            bail!("{}: section {wanted} is defined twice", canon.display());
                        }
                        found = true;
                        active = true;
                    }
                    Some(_) => {}
                    None => {
                        if let Some((open, at)) = &skipping {
                            bail!("{}:{number}: section {name} opens inside section {open} (line {at})", canon.display());
                        }
                        self.flush(&mut pending);
                        skipping = Some((name, number));
                    }
                }
                continue;
            }
            if !active || skipping.is_some() {
                continue;
            }

            if let Some(rest) = line.strip_prefix('+') {
                let Some(open) = pending.as_mut() else {
                    bail!("{}:{number}: continuation line with no line before it", canon.display());
                };
                open.text.push(' ');
                open.starts.push((open.text.len(), number));
                open.text.push_str(&rest.to_ascii_lowercase());
                continue;
            }
            self.flush(&mut pending);

            if matches!(word.as_str(), ".include" | ".inc" | ".lib") {
                let wanted = if word == ".lib" { 2 } else { 1 };
                if args.len() != wanted {
                    bail!("{}:{number}: {word} needs {wanted} argument(s): {line:?}", canon.display());
                }
                let target = folder.join(args[0].trim_matches(|c| c == '"' || c == '\''));
                let nested = (word == ".lib").then(|| args[1].to_ascii_lowercase());
                self.read(&target, nested.as_deref(), Some((&canon, number)))?;
                continue;
            }
            pending = Some(Line { file, text: lower, starts: vec![(0, number)] });
        }
        self.flush(&mut pending);

        if let Some((name, number)) = skipping {
            bail!("{}:{number}: section {name} has no .endl", canon.display());
        }
        if let Some(wanted) = section {
            if !found {
                bail!("section {wanted:?} is not defined in {}", canon.display());
            }
            if active {
                bail!("{}: section {wanted} has no .endl", canon.display());
            }
        }
        self.stack.pop();
        Ok(())
    }

    fn flush(&mut self, pending: &mut Option<Line>) {
        if let Some(line) = pending.take() {
            self.lines.push(line);
        }
    }
}

/// A line without its `;` comment and its `$` comment (a `$` after a blank).
fn strip_comment(raw: &str) -> &str {
    let mut end = raw.find(';').unwrap_or(raw.len());
    let bytes = raw.as_bytes();
    for at in 0..end {
        if bytes[at] == b'$' && (at == 0 || bytes[at - 1].is_ascii_whitespace()) {
            end = at;
            break;
        }
    }
    &raw[..end]
}

// Expressions

#[derive(Clone, Debug)]
enum Expr {
    Number(f64),
    Name(String),
    Negate(Box<Expr>),
    Binary(char, Box<Expr>, Box<Expr>),
    /// function, arguments, draw number within the expression for random draws
    Call(String, Vec<Expr>, Option<usize>),
}

impl Expr {
    fn draws(&self) -> bool {
        match self {
            Expr::Number(_) | Expr::Name(_) => false,
            Expr::Negate(inner) => inner.draws(),
            Expr::Binary(_, left, right) => left.draws() || right.draws(),
            Expr::Call(_, args, site) => site.is_some() || args.iter().any(Expr::draws),
        }
    }

    fn names(&self) -> Vec<String> {
        let mut found = Vec::new();
        self.collect_names(&mut found);
        found
    }

    fn collect_names(&self, found: &mut Vec<String>) {
        match self {
            Expr::Number(_) => {}
            Expr::Name(name) => found.push(name.clone()),
            Expr::Negate(inner) => inner.collect_names(found),
            Expr::Binary(_, left, right) => {
                left.collect_names(found);
                right.collect_names(found);
            }
            Expr::Call(_, args, _) => args.iter().for_each(|arg| arg.collect_names(found)),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Operator(char),
    Power,
    Open,
    Close,
    Comma,
}

struct Parser {
    tokens: Vec<Token>,
    next: usize,
    draws: usize,
}

impl Parser {
    fn new(text: &str) -> Result<Parser> {
        Ok(Parser { tokens: lex(text)?, next: 0, draws: 0 })
    }

    fn parse(&mut self) -> Result<Expr> {
        if self.tokens.is_empty() {
            bail!("empty expression");
        }
        let expr = self.sum()?;
        if let Some(token) = self.tokens.get(self.next) {
            bail!("unexpected {token:?} after the expression");
        }
        Ok(expr)
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next)
    }

    fn sum(&mut self) -> Result<Expr> {
        let mut left = self.product()?;
        while let Some(Token::Operator(op @ ('+' | '-'))) = self.peek().cloned() {
            self.next += 1;
            left = Expr::Binary(op, Box::new(left), Box::new(self.product()?));
        }
        Ok(left)
    }

    fn product(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while let Some(Token::Operator(op @ ('*' | '/'))) = self.peek().cloned() {
            self.next += 1;
            left = Expr::Binary(op, Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        match self.peek() {
            Some(Token::Operator('-')) => {
                self.next += 1;
                Ok(Expr::Negate(Box::new(self.unary()?)))
            }
            Some(Token::Operator('+')) => {
                self.next += 1;
                self.unary()
            }
            _ => self.power(),
        }
    }

    fn power(&mut self) -> Result<Expr> {
        let base = self.primary()?;
        if self.peek() == Some(&Token::Power) {
            self.next += 1;
            return Ok(Expr::Binary('^', Box::new(base), Box::new(self.unary()?)));
        }
        Ok(base)
    }

    fn primary(&mut self) -> Result<Expr> {
        let token = self.tokens.get(self.next).cloned().context("the expression ends too early")?;
        self.next += 1;
        match token {
            Token::Number(value) => Ok(Expr::Number(value)),
            Token::Open => {
                let inner = self.sum()?;
                self.expect(Token::Close)?;
                Ok(inner)
            }
            Token::Name(name) if self.peek() == Some(&Token::Open) => {
                self.next += 1;
                let site = DRAWS.contains(&name.as_str()).then(|| {
                    self.draws += 1;
                    self.draws - 1
                });
                let mut args = Vec::new();
                if self.peek() != Some(&Token::Close) {
                    args.push(self.sum()?);
                    while self.peek() == Some(&Token::Comma) {
                        self.next += 1;
                        args.push(self.sum()?);
                    }
                }
                self.expect(Token::Close)?;
                Ok(Expr::Call(name, args, site))
            }
            Token::Name(name) => Ok(Expr::Name(name)),
            other => bail!("unexpected {other:?}"),
        }
    }

    fn expect(&mut self, wanted: Token) -> Result<()> {
        match self.tokens.get(self.next) {
            Some(token) if *token == wanted => {
                self.next += 1;
                Ok(())
            }
            found => bail!("expected {wanted:?}, found {found:?}"),
        }
    }
}

fn lex(text: &str) -> Result<Vec<Token>> {
    let bytes = text.as_bytes();
    let mut tokens = Vec::new();
    let mut at = 0;
    while at < bytes.len() {
        let byte = bytes[at];
        let start = at;
        match byte {
            b' ' | b'\t' => at += 1,
            b'0'..=b'9' | b'.' => {
                while at < bytes.len() && (bytes[at].is_ascii_digit() || bytes[at] == b'.') {
                    at += 1;
                }
                if at < bytes.len() && bytes[at] == b'e' {
                    let mut exponent = at + 1;
                    if exponent < bytes.len() && matches!(bytes[exponent], b'+' | b'-') {
                        exponent += 1;
                    }
                    if exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
                        at = exponent;
                        while at < bytes.len() && bytes[at].is_ascii_digit() {
                            at += 1;
                        }
                    }
                }
                // a number runs into letters, dots or more digits: a scale suffix or a typo
                let mut end = at;
                while end < bytes.len() && (bytes[end].is_ascii_alphanumeric() || matches!(bytes[end], b'.' | b'_')) {
                    end += 1;
                }
                let word = &text[start..end];
                let value: f64 = match (end == at, text[start..at].parse()) {
                    (true, Ok(value)) => value,
                    _ => bail!("unknown token {word:?}"),
                };
                tokens.push(Token::Number(value));
                at = end;
            }
            b'a'..=b'z' | b'_' => {
                while at < bytes.len() && (bytes[at].is_ascii_alphanumeric() || bytes[at] == b'_') {
                    at += 1;
                }
                tokens.push(Token::Name(text[start..at].to_string()));
            }
            b'*' if bytes.get(at + 1) == Some(&b'*') => {
                tokens.push(Token::Power);
                at += 2;
            }
            b'^' => {
                tokens.push(Token::Power);
                at += 1;
            }
            b'+' | b'-' | b'*' | b'/' => {
                tokens.push(Token::Operator(byte as char));
                at += 1;
            }
            b'(' | b'{' => {
                tokens.push(Token::Open);
                at += 1;
            }
            b')' | b'}' => {
                tokens.push(Token::Close);
                at += 1;
            }
            b',' => {
                tokens.push(Token::Comma);
                at += 1;
            }
            _ => {
                let end = text[at..].find([' ', '\t']).map_or(text.len(), |gap| at + gap);
                bail!("unknown token {:?}", &text[at..end]);
            }
        }
    }
    Ok(tokens)
}

// Evaluation

/// One random draw: the expression that holds it and its number there. A global parameter or a
/// subckt parameter is worked out once, so every use of it shares its draws.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
enum Site {
    Global(String, usize),
    Local(usize, usize),
    Output(usize),
}

#[derive(Clone, Copy, Debug)]
enum Owner<'n> {
    Global(&'n str),
    Local(usize),
    Output,
}

/// One evaluation with fixed draws.
struct Pass {
    draws: HashMap<Site, f64>,
    seen: BTreeSet<Site>,
    globals: HashMap<String, f64>,
    locals: HashMap<usize, f64>,
    open: Vec<String>,
}

impl Pass {
    fn new(draws: HashMap<Site, f64>) -> Pass {
        Pass { draws, seen: BTreeSet::new(), globals: HashMap::new(), locals: HashMap::new(), open: Vec::new() }
    }
}

struct Scope<'k> {
    kit: &'k MismatchKit,
    given: &'k [(String, f64)],
    locals: &'k [Def],
}

impl Scope<'_> {
    /// The local parameter a name means when read before local number `limit`.
    fn local(&self, name: &str, limit: usize) -> Option<usize> {
        if self.given.iter().any(|(given, _)| given == name) {
            return None;
        }
        self.locals[..limit.min(self.locals.len())].iter().rposition(|def| def.name == name)
    }

    /// Which local parameters hold a draw, directly or through an earlier local.
    fn drawn_locals(&self) -> Result<Vec<bool>> {
        let mut drawn = Vec::with_capacity(self.locals.len());
        for (index, def) in self.locals.iter().enumerate() {
            let expr = self.kit.parse(def)?;
            let through = expr.names().iter().any(|name| self.local_is_drawn(name, index, &drawn));
            drawn.push(expr.draws() || through);
        }
        Ok(drawn)
    }

    fn local_is_drawn(&self, name: &str, limit: usize, drawn: &[bool]) -> bool {
        self.local(name, limit).is_some_and(|index| drawn[index])
    }

    fn law(&self, def: &Def, expr: &Expr) -> Result<Law> {
        let evaluate = |draws: HashMap<Site, f64>| -> Result<(f64, BTreeSet<Site>)> {
            let mut pass = Pass::new(draws);
            let value = self.eval(expr, Owner::Output, def, &mut pass)?;
            Ok((value, pass.seen))
        };
        let (nominal, sites) = evaluate(HashMap::new())?;

        let mut variance = 0.0;
        let mut slopes = Vec::new();
        for site in &sites {
            let (plus, _) = evaluate(HashMap::from([(site.clone(), 1.0)]))?;
            let (minus, _) = evaluate(HashMap::from([(site.clone(), -1.0)]))?;
            if !is_linear(minus, nominal, plus) {
                bail!(
                    "{}: {} is not linear in its draw {} ({minus:e}, {nominal:e}, {plus:e} at -1, 0, +1 sigma)",
                    self.kit.at(def),
                    def.name,
                    self.describe(site)
                );
            }
            let slope = (plus - minus) / 2.0;
            if let Site::Global(name, _) = site {
                if slope.abs() > LINEARITY_TOLERANCE * nominal.abs().max(plus.abs()) {
                    bail!(
                        "{}: {} moves with the draw of global parameter {name}, which every device shares; \
                         a local law cannot hold it (is a process switch on?)",
                        self.kit.at(def),
                        def.name
                    );
                }
                continue;
            }
            variance += slope * slope;
            slopes.push(slope);
        }

        // every draw at once: catches products of two draws
        if sites.len() > 1 {
            for sign in [1.0, -1.0] {
                let (joint, _) = evaluate(sites.iter().map(|site| (site.clone(), sign)).collect())?;
                let expected = nominal + sign * slopes.iter().sum::<f64>();
                let largest = nominal.abs() + slopes.iter().map(|slope| slope.abs()).sum::<f64>();
                if (joint - expected).abs() > LINEARITY_TOLERANCE * largest {
                    bail!(
                        "{}: {} is not a sum of its draws (all at {sign:+}: {joint:e}, expected {expected:e})",
                        self.kit.at(def),
                        def.name
                    );
                }
            }
        }

        Ok(Law { parameter: def.name.clone(), nominal, sigma: variance.sqrt(), origin: self.kit.at(def) })
    }

    fn describe(&self, site: &Site) -> String {
        match site {
            Site::Global(name, number) => format!("number {} in global parameter {name}", number + 1),
            Site::Local(index, number) => format!("number {} in parameter {}", number + 1, self.locals[*index].name),
            Site::Output(number) => format!("number {} in the expression itself", number + 1),
        }
    }

    fn eval(&self, expr: &Expr, owner: Owner, def: &Def, pass: &mut Pass) -> Result<f64> {
        let value = match expr {
            Expr::Number(value) => *value,
            Expr::Name(name) => self.name(name, owner, def, pass)?,
            Expr::Negate(inner) => -self.eval(inner, owner, def, pass)?,
            Expr::Binary(op, left, right) => {
                let (left, right) = (self.eval(left, owner, def, pass)?, self.eval(right, owner, def, pass)?);
                match op {
                    '+' => left + right,
                    '-' => left - right,
                    '*' => left * right,
                    '/' => left / right,
                    _ => left.powf(right),
                }
            }
            Expr::Call(function, args, site) => {
                let mut values = Vec::with_capacity(args.len());
                for arg in args {
                    values.push(self.eval(arg, owner, def, pass)?);
                }
                let wrong_count = |wanted: usize| {
                    anyhow!("{}: {function} takes {wanted} argument(s), found {}", self.kit.at(def), values.len())
                };
                match (function.as_str(), &values[..]) {
                    ("agauss", [nominal, spread, sigmas]) => {
                        let site = match owner {
                            Owner::Global(name) => Site::Global(name.to_string(), site.unwrap()),
                            Owner::Local(index) => Site::Local(index, site.unwrap()),
                            Owner::Output => Site::Output(site.unwrap()),
                        };
                        let z = pass.draws.get(&site).copied().unwrap_or(0.0);
                        pass.seen.insert(site);
                        nominal + spread / sigmas * z
                    }
                    ("agauss", _) => return Err(wrong_count(3)),
                    ("sqrt", [x]) => x.sqrt(),
                    ("abs", [x]) => x.abs(),
                    ("exp", [x]) => x.exp(),
                    ("log", [x]) => x.ln(),
                    ("min", [a, b]) => a.min(*b),
                    ("max", [a, b]) => a.max(*b),
                    ("sqrt" | "abs" | "exp" | "log", _) => return Err(wrong_count(1)),
                    ("min" | "max", _) => return Err(wrong_count(2)),
                    _ if site.is_some() => {
                        bail!("{}: draw function {function} has no law here; only agauss is read", self.kit.at(def))
                    }
                    _ => bail!("{}: unknown function {function}", self.kit.at(def)),
                }
            }
        };
        if !value.is_finite() {
            bail!("{}: the value of {} is not a finite number ({value})", self.kit.at(def), def.name);
        }
        Ok(value)
    }

    fn name(&self, name: &str, owner: Owner, def: &Def, pass: &mut Pass) -> Result<f64> {
        if !matches!(owner, Owner::Global(_)) {
            if let Some((_, value)) = self.given.iter().find(|(given, _)| given == name) {
                return Ok(*value);
            }
            let limit = match owner {
                Owner::Local(index) => index,
                _ => usize::MAX,
            };
            if let Some(index) = self.local(name, limit) {
                if let Some(value) = pass.locals.get(&index) {
                    return Ok(*value);
                }
                let local = &self.locals[index];
                let expr = self.kit.parse(local)?;
                let value = self.eval(&expr, Owner::Local(index), local, pass)?;
                pass.locals.insert(index, value);
                return Ok(value);
            }
        }
        if self.kit.globals.contains_key(name) {
            return self.global(name, pass);
        }
        bail!("{}: unknown parameter {name} in the value of {}", self.kit.at(def), def.name)
    }

    fn global(&self, name: &str, pass: &mut Pass) -> Result<f64> {
        if let Some(value) = pass.globals.get(name) {
            return Ok(*value);
        }
        if pass.open.iter().any(|open| open == name) {
            bail!("global parameter {name} depends on itself (through {})", pass.open.join(", "));
        }
        let def = &self.kit.globals[name];
        let expr = self.kit.parse(def)?;
        pass.open.push(name.to_string());
        let value = self.eval(&expr, Owner::Global(name), def, pass);
        pass.open.pop();
        let value = value?;
        pass.globals.insert(name.to_string(), value);
        Ok(value)
    }
}


#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::OnceLock;
    use Owner::Output;

    const NFET: &str = "sky130_fd_pr__nfet_01v8";
    const PFET: &str = "sky130_fd_pr__pfet_01v8";
    const HVT: &str = "sky130_fd_pr__pfet_01v8_hvt";
    const SPECIAL: &str = "sky130_fd_pr__special_nfet_01v8";

    fn kit() -> &'static MismatchKit {
        static KIT: OnceLock<MismatchKit> = OnceLock::new();
        KIT.get_or_init(|| {
            let kit = Kit::from_env().or_else(|_| Kit::open(Path::new("/opt/pdk"), "sky130A")).unwrap();
            MismatchKit::read(&kit, "tt_mm").unwrap()
        })
    }

    fn cases() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/mismatch")
    }

    fn fixture(section: &str) -> MismatchKit {
        MismatchKit::from_lib(&cases().join("lib.spice"), section).unwrap()
    }

    fn only(laws: &[Law], parameter: &str) -> Law {
        let found: Vec<&Law> = laws.iter().filter(|law| law.parameter == parameter).collect();
        assert_eq!(found.len(), 1, "{parameter} in {laws:?}");
        found[0].clone()
    }

    fn close(found: f64, wanted: f64) {
        assert!((found - wanted).abs() <= 1e-9 * wanted.abs().max(1e-30), "{found:e} against {wanted:e}");
    }

    fn error(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn nfet_01v8_at_0p42_by_0p15() {
        // swx_vth = sw_mm_vth0 * AGAUSS / sqrt(l*w*mult), then delvto scales it by three W/L factors:
        // 3.356e-3/sqrt(0.42*0.15) * (0.008*8/0.15+0.992) * (0.035*7/0.42+0.965)
        //   * (0.001*56/(0.42*0.15)+0.999) = 13.37 mV * 1.4187 * 1.5483 * 1.8879 = 55.45 mV
        let laws = kit().laws(NFET, 0.42, 0.15, 1.0).unwrap();
        assert_eq!(laws.len(), 1, "{laws:?}");
        let (w, l): (f64, f64) = (0.42, 0.15);
        let hand = 3.356e-3 / (w * l).sqrt()
            * (0.008 * 8.0 / l + 0.992)
            * (0.035 * 7.0 / w + 0.965)
            * (0.001 * 56.0 / (w * l) + 0.999);
        let law = only(&laws, "delvto");
        close(law.sigma, hand);
        assert!((law.sigma - 0.05545).abs() < 0.00001, "{law:?}");
        assert_eq!(law.nominal, 0.0);
        assert!(law.origin.ends_with("continuous/models_fet.spice:10047"), "{}", law.origin);
    }

    #[test]
    fn pfet_01v8_hvt_at_0p64_by_0p15() {
        // The draw sits in delvto itself, without the W/L factors: 5.5e-3/sqrt(0.64*0.15) = 17.75 mV.
        // The nominal is -0.0025/0.15 + 4e-4/(0.15*0.64) = -12.5 mV; ngspice reads the same with the
        // switch off (a deck with `.lib .../sky130.lib.spice tt`, `.option scale=1e-6`,
        // `xp d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15`, `op` and
        // `print @m.xp.msky130_fd_pr__pfet_01v8_hvt[delvto]`, run by `ngspice -b`, printed -1.25000e-02).
        let law = only(&kit().laws(HVT, 0.64, 0.15, 1.0).unwrap(), "delvto");
        close(law.sigma, 5.5e-3 / (0.64f64 * 0.15).sqrt());
        assert!((law.sigma - 0.01775).abs() < 0.00001, "{law:?}");
        close(law.nominal, -0.0125);
    }

    #[test]
    fn pfet_01v8_at_1p0_by_0p15() {
        // 5.856e-3/sqrt(1.0*0.15) = 15.12 mV; mult 2 takes sqrt(2) off it
        let law = only(&kit().laws(PFET, 1.0, 0.15, 1.0).unwrap(), "delvto");
        close(law.sigma, 5.856e-3 / 0.15f64.sqrt());
        assert_eq!(law.nominal, 0.0);
        let doubled = only(&kit().laws(PFET, 1.0, 0.15, 2.0).unwrap(), "delvto");
        close(doubled.sigma, 5.856e-3 / 0.3f64.sqrt());
    }

    #[test]
    fn special_nfet_01v8_at_0p36_by_0p15() {
        // vth0 3.356e-3/sqrt(0.054), voff 0.007/sqrt(0.054), toxe 4.148e-9*3.443e-3/sqrt(0.054), in the
        // card of model.1; the nominals are that card's own values (showmod with MC_MM_SWITCH=0
        // printed vth0 -0.299393 at this size)
        let laws = kit().laws(SPECIAL, 0.36, 0.15, 1.0).unwrap();
        assert_eq!(laws.len(), 3, "{laws:?}");
        let area = (0.36f64 * 0.15).sqrt();
        let vth0 = only(&laws, "vth0");
        close(vth0.sigma, 3.356e-3 / area);
        close(vth0.nominal, -2.993931675e-01);
        let voff = only(&laws, "voff");
        close(voff.sigma, 0.007 / area);
        close(voff.nominal, -0.20753);
        let toxe = only(&laws, "toxe");
        close(toxe.sigma, 4.148e-9 * 3.443e-3 / area);
        close(toxe.nominal, 4.148e-9);
        assert!(vth0.origin.ends_with("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice:340"), "{}", vth0.origin);
    }

    #[test]
    fn special_nfet_01v8_bins() {
        // Bins as ngspice takes them under ngbehavior=hsa, each seen in a deck with the two
        // special_nfet_01v8 files, `.option scale=1e-6` and `showmod ... : vth0` (model.0 has vth0
        // -1.55277, model.1 -0.299393): W 0.36 and 0.38999 took model.1; W 0.39 and 0.41999 model.0;
        // W 0.3591, 0.42 and 1, L 0.1491 and 0.18 found no model; L 0.1799 took model.0.
        let model = |w: f64, l: f64| kit().bin(SPECIAL, w, l).map(|bin| bin.model);
        let zero = "sky130_fd_pr__special_nfet_01v8__model.0";
        let one = "sky130_fd_pr__special_nfet_01v8__model.1";
        assert_eq!(model(0.36, 0.15).unwrap(), one);
        assert_eq!(model(0.38999, 0.15).unwrap(), one);
        assert_eq!(model(0.39, 0.15).unwrap(), zero);
        assert_eq!(model(0.41999, 0.15).unwrap(), zero);
        assert_eq!(model(0.39, 0.1799).unwrap(), zero);
        for (w, l) in [(0.3591, 0.15), (0.42, 0.15), (0.39, 0.1491), (0.39, 0.18)] {
            let message = error(model(w, l));
            assert!(message.contains("has no bin"), "{w}/{l}: {message}");
        }

        let message = error(kit().bin(SPECIAL, 1.0, 0.15));
        assert!(message.contains("sky130_fd_pr__special_nfet_01v8 has no bin for W 1 um, L 0.15 um"), "{message}");
        assert!(message.contains(&format!("{zero} W 0.39 to 0.42 um, L 0.15 to 0.18 um")), "{message}");
        assert!(message.contains(&format!("{one} W 0.36 to 0.39 um, L 0.15 to 0.18 um")), "{message}");
        assert!(kit().laws(SPECIAL, 1.0, 0.15, 1.0).is_err());
        assert_eq!(kit().bins(SPECIAL).unwrap().len(), 2);
    }

    #[test]
    fn continuous_bins_of_the_kit() {
        assert_eq!(kit().bins(NFET).unwrap().len(), 48);
        let bin = kit().bin(NFET, 0.42, 0.15).unwrap();
        assert_eq!((bin.w_min_um, bin.l_min_um), (0.42, 0.15), "{bin:?}");
        for device in [NFET, PFET, HVT, SPECIAL] {
            assert!(kit().devices().contains(&device.to_string()), "{device}");
        }
        close(kit().constant("sw_mm_vth0_sky130_fd_pr__nfet_01v8").unwrap(), 3.356e-3);
        assert!(error(kit().constant("sw_nothing_like_it")).contains("sw_nothing_like_it"));
        assert!(error(kit().laws("nodevice", 1.0, 0.15, 1.0)).contains("no subckt nodevice"));
    }

    #[test]
    fn fixture_laws() {
        let good = fixture("good");

        // swx_vth is one draw used twice, so its slopes add: 4e-3/sqrt(0.2*0.5*2) * (0.5 + 0.02/0.2)
        let law = only(&good.laws("tiny_nfet", 0.5, 0.2, 2.0).unwrap(), "delvto");
        close(law.sigma, 4e-3 / 0.2f64.sqrt() * 0.6);
        assert_eq!(law.nominal, 0.0);
        assert!(law.origin.ends_with("mismatch/devices.spice:9"), "{}", law.origin);

        // the later tiny_mm_vth0_pfet (6e-3) replaces the earlier (9.9e-3)
        close(good.constant("tiny_mm_vth0_pfet").unwrap(), 6e-3);
        let law = only(&good.laws("tiny_pfet", 0.5, 0.15, 1.0).unwrap(), "delvto");
        close(law.sigma, 6e-3 / 0.075f64.sqrt());
        close(law.nominal, -0.01 - 0.0025 / 0.15);

        let laws = good.laws("tiny_special", 0.36, 0.15, 1.0).unwrap();
        let names: Vec<&str> = laws.iter().map(|law| law.parameter.as_str()).collect();
        assert_eq!(names, ["vth0", "toxe"]);
        close(laws[0].sigma, 5e-3 / 0.054f64.sqrt());
        close(laws[0].nominal, 0.4);
        close(laws[1].sigma, 4.1e-9 * 2e-3 / 0.054f64.sqrt());
        close(laws[1].nominal, 4.1e-9);
        assert_eq!(good.devices(), ["tiny_nfet", "tiny_pfet", "tiny_special"]);

        // with the switch off every law is still there, with no spread
        let off = fixture("off");
        for (device, w) in [("tiny_nfet", 0.5), ("tiny_pfet", 0.5), ("tiny_special", 0.4)] {
            let laws = off.laws(device, w, 0.15, 1.0).unwrap();
            assert!(!laws.is_empty() && laws.iter().all(|law| law.sigma == 0.0), "{laws:?}");
        }
        close(only(&off.laws("tiny_pfet", 0.5, 0.15, 1.0).unwrap(), "delvto").nominal, -0.01 - 0.0025 / 0.15);
    }

    #[test]
    fn fixture_bins() {
        let good = fixture("good");
        let model = |w: f64, l: f64| good.bin("tiny_nfet", w, l).map(|bin| bin.model);
        // W 1.0 is the edge between the two bins; the lower limit is inside, the upper one is not
        assert_eq!(model(0.42, 0.15).unwrap(), "tiny_nmos.1");
        assert_eq!(model(0.9999, 0.15).unwrap(), "tiny_nmos.1");
        assert_eq!(model(1.0, 0.15).unwrap(), "tiny_nmos.2");
        assert_eq!(model(9.999, 0.999).unwrap(), "tiny_nmos.2");
        for (w, l) in [(0.4199, 0.15), (10.0, 0.15), (0.5, 0.1499), (0.5, 1.0)] {
            let message = error(model(w, l));
            assert!(message.contains(&format!("tiny_nfet has no bin for W {w} um, L {l} um")), "{message}");
            assert!(message.contains("tiny_nmos.1 W 0.42 to 1 um, L 0.15 to 1 um"), "{message}");
            assert!(message.contains("tiny_nmos.2 W 1 to 10 um, L 0.15 to 1 um"), "{message}");
        }
        assert!(error(model(0.0, 0.15)).contains("must be positive"));
        assert!(error(model(f64::NAN, 0.15)).contains("must be positive"));

        // an unbinned card takes every size
        let bin = good.bin("tiny_pfet", 123.0, 0.01).unwrap();
        assert_eq!((bin.model.as_str(), bin.w_max_um), ("tiny_pmos", f64::INFINITY));
    }

    #[test]
    fn edges_and_linearity_just_past_the_limits() {
        assert!(in_range(1.0 - 0.5e-9, 1.0, 2.0));
        assert!(!in_range(1.0 - 2e-9, 1.0, 2.0));
        assert!(in_range(2.0 - 2e-9 * 2.0, 1.0, 2.0));
        assert!(!in_range(2.0 - 0.5e-9 * 2.0, 1.0, 2.0));
        assert!(!in_range(2.0, 1.0, 2.0));

        assert!(is_linear(-1.0, 0.0, 1.0 + 0.9e-9));
        assert!(!is_linear(-1.0, 0.0, 1.0 + 1.1e-9 * (1.0 + 1.1e-9)));
        assert!(is_linear(-1.0 - 0.9e-9, 0.0, 1.0));
        assert!(!is_linear(-1.0 - 1.1e-9 * (1.0 + 1.1e-9), 0.0, 1.0));
        assert!(is_linear(0.0, 0.0, 0.0));
    }

    #[test]
    fn missing_parameter_fails_naming_it() {
        let missing = fixture("missing");
        let message = error(missing.laws("tiny_nfet", 0.5, 0.15, 1.0));
        assert!(message.contains("unknown parameter tiny_mm_vth0_nfet"), "{message}");
        assert!(message.contains("mismatch/devices.spice:5"), "{message}");
        assert!(message.contains("tiny_nfet at W 0.5 um, L 0.15 um"), "{message}");
        assert!(error(missing.constant("tiny_mm_vth0_nfet")).contains("no global parameter tiny_mm_vth0_nfet"));
    }

    #[test]
    fn garbled_files_fail_naming_the_line_and_the_name() {
        let path = cases().join("lib.spice");
        let message = error(MismatchKit::from_lib(&path, "brace"));
        assert!(message.contains("mismatch/brace.spice:3"), "{message}");
        assert!(message.contains("unbalanced '{' in the value of tiny_broken"), "{message}");

        let token = fixture("token");
        let message = error(token.laws("tiny_nfet", 0.5, 0.15, 1.0));
        assert!(message.contains("mismatch/token.spice:5"), "{message}");
        assert!(message.contains("tiny_mm_vth0_nfet"), "{message}");
        assert!(message.contains("unknown token \"4.0.0e-03\""), "{message}");

        let message = error(MismatchKit::from_lib(&path, "nofile"));
        assert!(message.contains("nosuchfile.spice") && message.contains("lib.spice:42"), "{message}");
        let message = error(MismatchKit::from_lib(&path, "nosection"));
        assert!(message.contains("\"nosection\" is not defined"), "{message}");
    }

    #[test]
    fn draws_without_a_normal_local_law_fail() {
        let draws = fixture("draws");
        let message = error(draws.laws("tiny_square", 1.0, 1.0, 1.0));
        assert!(message.contains("delvto is not linear in its draw number 1 in parameter swx"), "{message}");
        assert!(message.contains("mismatch/draws.spice:8"), "{message}");
        let message = error(draws.laws("tiny_product", 1.0, 1.0, 1.0));
        assert!(message.contains("not a sum of its draws"), "{message}");
        let message = error(draws.laws("tiny_shared", 1.0, 1.0, 1.0));
        assert!(message.contains("global parameter tiny_process, which every device shares"), "{message}");
        let message = error(draws.laws("tiny_uniform", 1.0, 1.0, 1.0));
        assert!(message.contains("draw function aunif has no law here"), "{message}");
    }

    fn value(text: &str) -> Result<f64> {
        let text = text.to_ascii_lowercase();
        let def = Def { name: "x".into(), value: unwrap_value(&text).into(), file: 0, line: 1 };
        let kit = MismatchKit {
            files: vec![PathBuf::from("inline.spice")],
            lines: Vec::new(),
            globals: HashMap::from([("two".to_string(), Def { name: "two".into(), value: "2".into(), file: 0, line: 1 })]),
            subckts: HashMap::new(),
            models: Vec::new(),
        };
        let expr = kit.parse(&def)?;
        let scope = Scope { kit: &kit, given: &[], locals: &[] };
        scope.eval(&expr, Output, &def, &mut Pass::new(HashMap::new()))
    }

    #[test]
    fn expressions() {
        close(value("{1e-3+4.148E-9*two}").unwrap(), 1e-3 + 8.296e-9);
        close(value("'-two**3 - -1'").unwrap(), -7.0);
        close(value("2^3^2").unwrap(), 512.0);
        close(value("{(1+two)*3/4}").unwrap(), 2.25);
        close(value("sqrt(4)+abs(-1)+exp(0)+log(1)").unwrap(), 4.0);
        close(value("min(1,two)+min(two,1)").unwrap(), 2.0);
        close(value("max(1,two)+max(two,1)").unwrap(), 4.0);
        close(value("{two} + agauss(1,0.5,1)").unwrap(), 3.0);
        close(value(".5+1.").unwrap(), 1.5);
        for (text, words) in [
            ("2u", "unknown token \"2u\""),
            ("1+#", "unknown token \"#\""),
            ("three+1", "unknown parameter three"),
            ("ternary(1,2,3)", "unknown function ternary"),
            ("sqrt(1,2)", "sqrt takes 1 argument"),
            ("agauss(0,1)", "agauss takes 3 argument"),
            ("sqrt(-1)", "not a finite number"),
            ("1/0", "not a finite number"),
            ("(1+2", "expected Close"),
            ("1 2", "unexpected Number"),
        ] {
            let message = error(value(text));
            assert!(message.contains(words), "{text}: {message}");
            assert!(message.contains("inline.spice:1"), "{text}: {message}");
        }
    }
}
