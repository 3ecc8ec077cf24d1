//! Cell sizes from the kit's LEF (sky130_fd_sc_hd.lef): `MACRO <cell> ... SIZE w BY h ; ... END <cell>`.

use anyhow::{bail, Context, Result};
use std::path::Path;

/// The (width, height) of `cell` in um, from the `SIZE w BY h ;` statement of its MACRO in the
/// LEF file `lef` (LEF gives sizes in microns). A missing MACRO, a MACRO without SIZE, a MACRO
/// defined twice, or a SIZE that is not `SIZE <number> BY <number> ;` with positive finite
/// numbers fails naming the file, the cell and the line.
pub fn cell_size_um(lef: &Path, cell: &str) -> Result<(f64, f64)> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("reading LEF file {}", lef.display()))?;
    size_in(&text, cell).with_context(|| format!("LEF file {}", lef.display()))
}

/// Whether the LEF file `lef` has a MACRO named `cell`. A file that cannot be read fails.
pub fn has_macro(lef: &Path, cell: &str) -> Result<bool> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("reading LEF file {}", lef.display()))?;
    Ok(text.lines().any(|line| {
        let mut tokens = line.split('#').next().unwrap_or("").split_whitespace();
        tokens.next() == Some("MACRO") && tokens.next() == Some(cell)
    }))
}

fn size_in(text: &str, cell: &str) -> Result<(f64, f64)> {
    // Tokens with their line numbers; `#` starts a comment to the end of the line.
    let tokens: Vec<(usize, &str)> = text
        .lines()
        .enumerate()
        .flat_map(|(i, line)| {
            let code = line.split('#').next().unwrap_or("");
            code.split_whitespace().map(move |tok| (i + 1, tok))
        })
        .collect();
    let mut found: Option<(f64, f64)> = None;
    let mut k = 0;
    while k + 1 < tokens.len() {
        if tokens[k].1 != "MACRO" || tokens[k + 1].1 != cell {
            k += 1;
            continue;
        }
        let macro_line = tokens[k].0;
        if found.is_some() {
            bail!("MACRO {cell} is defined a second time at line {macro_line}");
        }
        k += 2;
        let mut size = None;
        loop {
            let Some(&(line, tok)) = tokens.get(k) else {
                bail!("MACRO {cell} (line {macro_line}) has no `END {cell}`");
            };
            if tok == "END" && tokens.get(k + 1).map(|t| t.1) == Some(cell) {
                k += 2;
                break;
            }
            if tok == "SIZE" {
                let parts: Vec<&str> = tokens[k + 1..].iter().take(4).map(|t| t.1).collect();
                let parse = |s: &str| s.parse::<f64>().ok().filter(|v| v.is_finite() && *v > 0.0);
                let (w, h) = match parts.as_slice() {
                    [w, "BY", h, ";"] => match (parse(w), parse(h)) {
                        (Some(w), Some(h)) => (w, h),
                        _ => bail!(
                            "MACRO {cell}: line {line}: SIZE values are not positive numbers: SIZE {}",
                            parts.join(" ")
                        ),
                    },
                    _ => bail!("MACRO {cell}: line {line}: SIZE is not `SIZE <w> BY <h> ;`: SIZE {}", parts.join(" ")),
                };
                if size.is_some() {
                    bail!("MACRO {cell}: line {line}: a second SIZE");
                }
                size = Some((w, h));
                k += 5;
                continue;
            }
            k += 1;
        }
        match size {
            Some(size) => found = Some(size),
            None => bail!("MACRO {cell} (line {macro_line}) has no SIZE"),
        }
    }
    found.with_context(|| format!("no MACRO {cell}"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::paths::Kit;
    use std::path::PathBuf;

    fn case() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/cells.lef")
    }

    #[test]
    fn clkbuf_4_on_the_real_lef() {
        let kit = Kit::from_env().unwrap();
        let (w, h) = cell_size_um(&kit.lef(), "sky130_fd_sc_hd__clkbuf_4").unwrap();
        assert_eq!((w, h), (2.76, 2.72));
    }

    #[test]
    fn sizes_from_a_small_lef() {
        // cells.lef: cell_a is 1.38 x 2.72; cell_ab (whose name starts with cell_a) is 0.46 x 2.72.
        assert_eq!(cell_size_um(&case(), "cell_a").unwrap(), (1.38, 2.72));
        assert_eq!(cell_size_um(&case(), "cell_ab").unwrap(), (0.46, 2.72));
    }

    #[test]
    fn macros_of_a_small_lef() {
        assert!(has_macro(&case(), "cell_a").unwrap());
        assert!(has_macro(&case(), "cell_ab").unwrap());
        assert!(!has_macro(&case(), "cell_none").unwrap());
        assert!(!has_macro(&case(), "cell").unwrap());
        let err = format!("{:#}", has_macro(Path::new("/no/such.lef"), "cell_a").unwrap_err());
        assert!(err.contains("/no/such.lef"), "{err}");
    }

    #[test]
    fn missing_and_garbled_fail() {
        let err = format!("{:#}", cell_size_um(&case(), "cell_none").unwrap_err());
        assert!(err.contains("no MACRO cell_none") && err.contains("cells.lef"), "{err}");
        let err = format!("{:#}", cell_size_um(&case(), "cell_garbled").unwrap_err());
        assert!(err.contains("SIZE values are not positive numbers"), "{err}");
        let err = format!("{:#}", cell_size_um(&case(), "cell_noby").unwrap_err());
        assert!(err.contains("is not `SIZE <w> BY <h> ;`"), "{err}");
        let err = format!("{:#}", cell_size_um(&case(), "cell_nosize").unwrap_err());
        assert!(err.contains("has no SIZE"), "{err}");
        let err = format!("{:#}", cell_size_um(&case(), "cell_zero").unwrap_err());
        assert!(err.contains("not positive"), "{err}");
        let err = format!("{:#}", cell_size_um(Path::new("/no/such.lef"), "cell_a").unwrap_err());
        assert!(err.contains("/no/such.lef"), "{err}");
    }
}
