//! The characteriser's reading of an extracted cell netlist (build/extracted/CELL.spice, written by
//! `signoff extract`): the subcircuit's ports in order, its transistors with model, W and L, and
//! its other elements (the extracted capacitors) as they stand.
//!
//! Two roads to a netlist: the characteriser's decks hold the subcircuit as this reader
//! writes it back ([`Netlist::subckt_lines`]), so a fault in the reader reaches the characterised
//! tables; every reference deck (Monte Carlo, later chain, path, playback) `.include`s the
//! extracted file verbatim and never goes through this reader.

use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    /// The instance name in the subcircuit, e.g. "X0".
    pub name: String,
    /// The kit model, e.g. "sky130_fd_pr__nfet_01v8".
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    /// Drain, gate, source and bulk nets.
    pub nets: [String; 4],
    /// The instance's other parameters (ad, pd, as, ps ...), in order, as written.
    pub others: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub cell: String,
    pub ports: Vec<String>,
    pub transistors: Vec<Transistor>,
    /// The subcircuit's other element lines (capacitors), as written.
    pub elements: Vec<String>,
}

impl Netlist {
    /// The ngspice path of a transistor's model instance inside `xdut`, for `@...[delvto]` reads:
    /// the kit's models are subcircuits whose MOSFET is named m<model>.
    pub fn instance_path(&self, transistor: &Transistor) -> String {
        format!("m.xdut.{}.m{}", transistor.name.to_ascii_lowercase(), transistor.model)
    }

    /// The subcircuit as the reader understood it: ports, each transistor with its W and L as
    /// read, and the other elements as they stood.
    pub fn subckt_lines(&self) -> Vec<String> {
        let mut lines = vec![format!("* {} as read by Utsig's netlist reader (cell/netlist.rs)", self.cell), format!(".subckt {} {}", self.cell, self.ports.join(" "))];
        for transistor in &self.transistors {
            let mut words = vec![transistor.name.clone(), transistor.nets.join(" "), transistor.model.clone()];
            words.extend(transistor.others.iter().map(|(key, value)| format!("{key}={value}")));
            words.push(format!("w={}", transistor.w_um));
            words.push(format!("l={}", transistor.l_um));
            lines.push(words.join(" "));
        }
        lines.extend(self.elements.iter().cloned());
        lines.push(format!(".ends {}", self.cell));
        lines
    }
}

pub fn read(path: &Path, cell: &str) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the extracted netlist {} (run `signoff extract signoff/utsig.toml {cell}`)", path.display()))?;
    parse(&text, cell).with_context(|| format!("extracted netlist {}", path.display()))
}

/// CELL.spice.sha256 beside CELL.spice. Utsig writes it right after `signoff extract` has written
/// the netlist, and every later use compares the two.
pub use crate::files::stamp_path;

fn read_bytes(path: &Path) -> Result<Vec<u8>> {
    std::fs::read(path).with_context(|| format!("cannot read the extracted netlist {}", path.display()))
}

pub fn write_stamp(netlist: &Path) -> Result<()> {
    crate::files::write_atomically(&stamp_path(netlist), &crate::files::stamp_line(&read_bytes(netlist)?, netlist))
}

/// Fails unless the netlist still has the SHA-256 recorded in its stamp.
pub fn check_stamp(netlist: &Path) -> Result<()> {
    let stamp = stamp_path(netlist);
    let again = format!("delete {} and Utsig will have `signoff extract` write it again", netlist.display());
    let text = std::fs::read_to_string(&stamp).with_context(|| format!("cannot read {}, the stamp of {} ({again})", stamp.display(), netlist.display()))?;
    let Some(recorded) = crate::files::recorded_sha256(&text, netlist) else {
        bail!("{} is not a SHA-256 line for {} ({again})", stamp.display(), crate::files::file_name(netlist))
    };
    let found = crate::files::sha256(&read_bytes(netlist)?);
    if found != recorded {
        bail!(
            "the extracted netlist {} no longer matches what `signoff extract` wrote: its SHA-256 is {found}, and {} recorded {recorded} ({again})",
            netlist.display(),
            stamp.display()
        );
    }
    Ok(())
}

pub fn parse(text: &str, cell: &str) -> Result<Netlist> {
    // Join continuation lines
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, last)) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => bail!("line {}: a continuation line with nothing before it", index + 1),
            }
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }

    let mut ports = None;
    let mut transistors = Vec::new();
    let mut elements = Vec::new();
    // The line of the cell's .subckt while its .ends is still to come
    let mut open: Option<usize> = None;
    for (number, line) in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        let is_cell = |word: Option<&&str>| word.is_some_and(|name| name.eq_ignore_ascii_case(cell));

        // Subcircuit bounds
        if first == ".subckt" {
            let name = words.get(1).copied().unwrap_or("");
            if let Some(start) = open {
                bail!("line {number}: .subckt {name} opens inside subcircuit {cell} (line {start}), which is not closed");
            }
            if is_cell(words.get(1)) {
                if ports.is_some() {
                    bail!("line {number}: a second .subckt {cell}");
                }
                open = Some(*number);
                ports = Some(words[2..].iter().filter(|word| !word.contains('=')).map(|word| word.to_string()).collect::<Vec<_>>());
            }
            continue;
        }
        if first == ".ends" {
            if let Some(start) = open {
                if words.len() > 1 && !is_cell(words.get(1)) {
                    bail!("line {number}: .ends {} closes subcircuit {cell} (line {start})", words[1]);
                }
                open = None;
            }
            continue;
        }
        let Some(start) = open else { continue };
        if first == ".end" {
            bail!("line {number}: .end inside subcircuit {cell} (line {start}), which is not closed");
        }

        // Devices
        if !(first.starts_with('x') || first.starts_with('m')) {
            elements.push(line.clone());
            continue;
        }
        let positional: Vec<&str> = words.iter().copied().filter(|word| !word.contains('=')).collect();
        if positional.len() < 6 {
            bail!("line {number}: a device line with too few nets: {line}");
        }
        let model = positional[5].to_string();
        if !model.starts_with("sky130_fd_pr__") {
            bail!("line {number}: a subcircuit instance that is no sky130_fd_pr device: {line}");
        }
        let parameter = |key: &str| -> Result<f64> {
            let value = words
                .iter()
                .find_map(|word| word.to_ascii_lowercase().strip_prefix(&format!("{key}=")).map(str::to_string))
                .with_context(|| format!("line {number}: device {} has no {key}=", words[0]))?;
            let found = value.parse::<f64>().with_context(|| format!("line {number}: device {}: {key}={value} is not a number", words[0]))?;
            if !found.is_finite() {
                bail!("line {number}: device {}: {key}={value} is not a finite number", words[0]);
            }
            Ok(found)
        };
        let (w_um, l_um) = (parameter("w")?, parameter("l")?);
        if !(w_um > 0.0 && l_um > 0.0) {
            bail!("line {number}: device {} has W {w_um} and L {l_um}; both must be positive", words[0]);
        }
        transistors.push(Transistor {
            name: words[0].to_string(),
            model,
            w_um,
            l_um,
            nets: [positional[1].to_string(), positional[2].to_string(), positional[3].to_string(), positional[4].to_string()],
            others: words
                .iter()
                .filter_map(|word| word.split_once('='))
                .filter(|(key, _)| !matches!(key.to_ascii_lowercase().as_str(), "w" | "l"))
                .map(|(key, value)| (key.to_string(), value.to_string()))
                .collect(),
        });
    }

    if let Some(start) = open {
        bail!("subcircuit {cell} (line {start}) is not closed: the file ends before its .ends, so it may have been cut short");
    }
    let Some(ports) = ports else { bail!("no .subckt {cell}") };
    if transistors.is_empty() {
        bail!("subcircuit {cell} has no sky130_fd_pr transistor");
    }
    Ok(Netlist { cell: cell.to_string(), ports, transistors, elements })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::job::hex;
    use sha2::{Digest, Sha256};
    use std::path::PathBuf;

    const TEXT: &str = "* test\n.subckt buf A VGND VNB VPB VPWR X\nX0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=1 l=0.15\nX1 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.42\n+ l=0.15\nCw0 A VGND 1e-17\n.ends buf\n";

    #[test]
    fn ports_and_devices() {
        let netlist = parse(TEXT, "buf").unwrap();
        assert_eq!(netlist.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
        assert_eq!(netlist.transistors.len(), 2);
        assert_eq!(netlist.transistors[1].model, "sky130_fd_pr__nfet_01v8");
        assert_eq!((netlist.transistors[1].w_um, netlist.transistors[1].l_um), (0.42, 0.15));
        assert_eq!(netlist.instance_path(&netlist.transistors[0]), "m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt");
        assert_eq!(netlist.elements, ["Cw0 A VGND 1e-17"]);
        let written = netlist.subckt_lines();
        assert_eq!(written[1], ".subckt buf A VGND VNB VPB VPWR X");
        assert_eq!(written[2], "X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=1 l=0.15");
        assert_eq!(written[4], "Cw0 A VGND 1e-17");
        // Read back, the written subcircuit is the same netlist.
        assert_eq!(parse(&written.join("\n"), "buf").unwrap(), netlist);
    }

    #[test]
    fn garbled_and_missing_fail() {
        assert!(parse(TEXT, "other").is_err());
        assert!(parse(&TEXT.replace("w=1 ", "w=one "), "buf").is_err());
        assert!(parse(&TEXT.replace("w=1 ", ""), "buf").is_err());
        assert!(parse(".subckt buf A X\n.ends\n", "buf").is_err());
        for (from, bad) in [("w=1 ", "w=inf "), ("w=1 ", "w=NaN "), ("\n+ l=0.15", "\n+ l=-inf"), ("\n+ l=0.15", "\n+ l=infinity")] {
            let error = parse(&TEXT.replacen(from, bad, 1), "buf").unwrap_err().to_string();
            assert!(error.contains(&format!("{} is not a finite number", bad.trim_start_matches("\n+ ").trim().to_lowercase())) && !error.contains("must"), "{error}");
        }
    }

    #[test]
    fn subcircuit_bounds() {
        let cases = [
            (".subckt buf A X\nX0 A A X A sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "line 1", "not closed"),
            (".subckt buf A X\nX0 A A X A sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n", "line 3", "not closed"),
            (".subckt buf A X\n.subckt inner A\n.ends inner\n.ends buf\n", "line 2", "opens inside subcircuit buf"),
            (".subckt buf A X\nX0 A A X A sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends other\n", "line 3", ".ends other"),
            (&format!("{TEXT}{TEXT}"), "line 9", "a second .subckt buf"),
            (&TEXT.replace(".ends buf", ".ENDS\n.SUBCKT BUF A X"), "line 8", "a second .subckt buf"),
        ];
        for (text, line, words) in cases {
            let error = parse(text, "buf").unwrap_err().to_string();
            assert!(error.contains(line) && error.contains(words), "{error}");
        }

        // Other subcircuits around the cell's own are fine, and so are a bare .ends and any case
        let around = format!(".subckt inv A Y\n.ends inv\n{}.subckt tail B\n.ends\n", TEXT.replace(".ends buf", ".ENDS"));
        assert_eq!(parse(&around, "buf").unwrap(), parse(TEXT, "buf").unwrap());
    }

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    const CUTS: [(&str, usize); 2] = [("clkbuf_4_first_8_lines.spice", 8), ("clkbuf_4_first_20_lines.spice", 20)];

    #[test]
    fn cut_netlists_are_refused_by_the_reader() {
        let whole = std::fs::read_to_string(root().join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice")).unwrap();
        for (name, kept) in CUTS {
            let path = root().join("tests/cases/netlist").join(name);
            let text = std::fs::read_to_string(&path).unwrap();
            let first: Vec<&str> = whole.lines().take(kept).collect();
            assert_eq!(text, first.join("\n") + "\n", "{name} is no longer the fixture's first {kept} lines");

            let error = format!("{:#}", read(&path, "sky130_fd_sc_hd__clkbuf_4").unwrap_err());
            assert!(error.contains(&path.display().to_string()) && error.contains("is not closed"), "{error}");
        }
    }

    #[test]
    fn cut_netlists_are_refused_by_the_stamp() {
        let folder = std::env::temp_dir().join(format!("utsig-netlist-stamp-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let netlist = folder.join("sky130_fd_sc_hd__clkbuf_4.spice");
        std::fs::copy(root().join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice"), &netlist).unwrap();
        write_stamp(&netlist).unwrap();
        check_stamp(&netlist).unwrap();
        let digest = hex(&Sha256::digest(std::fs::read(&netlist).unwrap()));
        assert_eq!(std::fs::read_to_string(stamp_path(&netlist)).unwrap(), format!("{digest}  sky130_fd_sc_hd__clkbuf_4.spice\n"));

        for (name, _) in CUTS {
            std::fs::copy(root().join("tests/cases/netlist").join(name), &netlist).unwrap();
            let error = format!("{:#}", check_stamp(&netlist).unwrap_err());
            assert!(error.contains(&netlist.display().to_string()) && error.contains("no longer matches") && error.contains("delete"), "{error}");
        }

        // One changed byte is enough
        let whole = std::fs::read_to_string(root().join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice")).unwrap();
        std::fs::write(&netlist, whole.replace("4.309e-17", "4.308e-17")).unwrap();
        assert!(check_stamp(&netlist).is_err());
        std::fs::write(&netlist, &whole).unwrap();
        check_stamp(&netlist).unwrap();

        // A stamp that is missing, garbled or another file's fails
        let stamp = stamp_path(&netlist);
        let good = std::fs::read_to_string(&stamp).unwrap();
        for bad in [good.replace("  sky130_fd_sc_hd__clkbuf_4", "  sky130_fd_sc_hd__clkbuf_8"), good[1..].to_string(), good.replacen(|c: char| c.is_ascii_hexdigit(), "g", 1), String::new()] {
            std::fs::write(&stamp, bad).unwrap();
            let error = format!("{:#}", check_stamp(&netlist).unwrap_err());
            assert!(error.contains(&stamp.display().to_string()), "{error}");
        }
        std::fs::remove_file(&stamp).unwrap();
        let error = format!("{:#}", check_stamp(&netlist).unwrap_err());
        assert!(error.contains("cannot read") && error.contains(&stamp.display().to_string()), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_extracted_clkbuf_4() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice");
        let netlist = read(&path, "sky130_fd_sc_hd__clkbuf_4").unwrap();
        assert_eq!(netlist.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
        assert_eq!(netlist.transistors.len(), 10);
    }
}
