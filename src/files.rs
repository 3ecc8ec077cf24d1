use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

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

/// FILE.sha256 beside FILE, in sha256sum's format: the SHA-256 of FILE's bytes as written.
pub fn stamp_path(file: &Path) -> PathBuf {
    let mut name = file.as_os_str().to_owned();
    name.push(".sha256");
    PathBuf::from(name)
}

pub fn sha256(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|byte| format!("{byte:02x}")).collect()
}

/// The line of FILE.sha256 for `bytes` written as `file`.
pub fn stamp_line(bytes: &[u8], file: &Path) -> String {
    format!("{}  {}\n", sha256(bytes), file_name(file))
}

/// The SHA-256 a stamp line records for `file`, or None when the line is not one naming it.
pub fn recorded_sha256(line: &str, file: &Path) -> Option<String> {
    match line.trim_end().split_once("  ") {
        Some((digest, name)) if digest.len() == 64 && digest.bytes().all(|byte| byte.is_ascii_hexdigit()) && name == file_name(file) => Some(digest.to_ascii_lowercase()),
        _ => None,
    }
}

pub fn file_name(path: &Path) -> String {
    path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default()
}
