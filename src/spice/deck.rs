//! SPICE deck templates (decks/*.sp) with named placeholders `{{name}}`, filled from the cell and
//! grid. A placeholder left unfilled, or a value given for a name the template lacks, is an error.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Fill every `{{name}}` of `template` from `values`.
pub fn fill(template: &str, values: &BTreeMap<&str, String>, origin: &str) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else { bail!("{origin}: a `{{{{` with no closing `}}}}`") };
        let name = after[..end].trim();
        let Some(value) = values.get(name) else { bail!("{origin}: the placeholder {{{{{name}}}}} has no value") };
        out.push_str(value);
        used.insert(name);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    if let Some(unused) = values.keys().find(|name| !used.contains(*name)) {
        bail!("{origin}: a value is given for {{{{{unused}}}}}, which the template does not have");
    }
    Ok(out)
}

/// Read a template from decks/ and fill it; the deck comes back as lines, title first.
pub fn expand(path: &Path, values: &BTreeMap<&str, String>) -> Result<Vec<String>> {
    let template = std::fs::read_to_string(path).with_context(|| format!("cannot read the deck template {}", path.display()))?;
    let text = fill(&template, values, &path.display().to_string())?;
    let lines: Vec<String> = text.lines().map(str::to_string).collect();
    if lines.last().map(|line| line.trim()) != Some(".end") {
        bail!("{}: a deck ends with .end", path.display());
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_and_refuses() {
        let mut values = BTreeMap::new();
        values.insert("cell", "sky130_fd_sc_hd__clkbuf_4".to_string());
        values.insert("vdd_v", "1.8".to_string());
        assert_eq!(fill("x {{cell}} {{ vdd_v }}", &values, "t").unwrap(), "x sky130_fd_sc_hd__clkbuf_4 1.8");
        // A placeholder with no value, a value with no placeholder, an unclosed brace: errors.
        assert!(fill("{{cell}} {{load}} {{vdd_v}}", &values, "t").is_err());
        assert!(fill("{{cell}}", &values, "t").is_err());
        assert!(fill("{{cell}} {{vdd_v", &values, "t").is_err());
    }
}
