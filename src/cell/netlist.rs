//! The characteriser's reading of an extracted cell netlist (build/extracted/CELL.spice, written by
//! `signoff extract`): the subcircuit's ports in order, its transistors with model, W and L, and
//! its other elements (the extracted capacitors) as they stand.
//!
//! Two roads to a netlist (DR7): the characteriser's decks hold the subcircuit as this reader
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
    parse(&text, cell).with_context(|| format!("in {}", path.display()))
}

pub fn parse(text: &str, cell: &str) -> Result<Netlist> {
    // Join continuation lines.
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => bail!("a continuation line with nothing before it"),
            }
        } else {
            lines.push(line.to_string());
        }
    }
    let mut ports = None;
    let mut transistors = Vec::new();
    let mut elements = Vec::new();
    let mut inside = false;
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        if first == ".subckt" {
            if words.get(1).copied() == Some(cell) {
                inside = true;
                ports = Some(words[2..].iter().filter(|word| !word.contains('=')).map(|word| word.to_string()).collect::<Vec<_>>());
            }
            continue;
        }
        if first == ".ends" {
            inside = false;
            continue;
        }
        if !inside {
            continue;
        }
        if !(first.starts_with('x') || first.starts_with('m')) {
            elements.push(line.clone());
            continue;
        }
        let positional: Vec<&str> = words.iter().copied().filter(|word| !word.contains('=')).collect();
        if positional.len() < 6 {
            bail!("a device line with too few nets: {line}");
        }
        let model = positional[5].to_string();
        if !model.starts_with("sky130_fd_pr__") {
            bail!("a subcircuit instance that is no sky130_fd_pr device: {line}");
        }
        let parameter = |key: &str| -> Result<f64> {
            let value = words
                .iter()
                .find_map(|word| word.to_ascii_lowercase().strip_prefix(&format!("{key}=")).map(str::to_string))
                .with_context(|| format!("device {} has no {key}=", words[0]))?;
            value.parse::<f64>().with_context(|| format!("device {}: {key}={value} is not a number", words[0]))
        };
        let (w_um, l_um) = (parameter("w")?, parameter("l")?);
        if !(w_um > 0.0 && l_um > 0.0) {
            bail!("device {} has W {w_um} and L {l_um}; both must be positive", words[0]);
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
    let Some(ports) = ports else { bail!("no .subckt {cell}") };
    if transistors.is_empty() {
        bail!("subcircuit {cell} has no sky130_fd_pr transistor");
    }
    Ok(Netlist { cell: cell.to_string(), ports, transistors, elements })
}

#[cfg(test)]
mod tests {
    use super::*;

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
    }

    #[test]
    fn the_extracted_clkbuf_4() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/extracted/sky130_fd_sc_hd__clkbuf_4.spice");
        let netlist = read(&path, "sky130_fd_sc_hd__clkbuf_4").unwrap();
        assert_eq!(netlist.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
        assert_eq!(netlist.transistors.len(), 10);
    }
}
