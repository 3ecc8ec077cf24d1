use anyhow::{Context, Result};
use std::path::Path;

/// Write a file by a temporary name and a rename, so no half file is ever read.
pub fn write_atomically(path: &Path, text: &str) -> Result<()> {
    let folder = path.parent().context("a file with no folder")?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let temporary = folder.join(format!(".{}.{}.tmp", path.file_name().unwrap().to_string_lossy(), std::process::id()));
    std::fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot rename {} to {}", temporary.display(), path.display()))?;
    Ok(())
}

/// Parse the JSON file at `path` as `what` ("a characterised cell"). A file cut short is named
/// as such rather than as a file of the wrong kind.
pub fn parse_json<T: serde::de::DeserializeOwned>(text: &str, path: &Path, what: &str) -> Result<T> {
    serde_json::from_str(text).map_err(|error| match error.classify() {
        serde_json::error::Category::Eof => anyhow::anyhow!("{} is cut short: its JSON ends inside an open value at line {}", path.display(), error.line()),
        _ => anyhow::anyhow!("{} is not {what}: {error}", path.display()),
    })
}
