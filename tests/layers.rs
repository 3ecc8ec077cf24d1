// The lower floors of the crate (kit/, spice/, liberty/ and files.rs) never name a module above them.

use std::fs;
use std::path::{Path, PathBuf};

/// The stages a lower floor must not reach.
const UPPER: &[&str] = &["cell", "run", "sigma", "mc", "check", "write"];

#[derive(Clone, Copy)]
enum Floor {
    /// May use any module of the crate except these.
    Below(&'static [&'static str]),
    /// May use no module of the crate other than its own (None: no module at all).
    Alone(Option<&'static str>),
}

const FLOORS: &[(&str, Floor)] = &[
    ("src/kit", Floor::Below(UPPER)),
    ("src/spice", Floor::Below(UPPER)),
    ("src/liberty", Floor::Alone(Some("liberty"))),
    ("src/files.rs", Floor::Alone(None)),
];

impl Floor {
    fn allows(self, module: &str) -> bool {
        match self {
            Floor::Below(upper) => !upper.contains(&module),
            Floor::Alone(own) => own == Some(module),
        }
    }
}

/// How many steps of `super::` lead from a file under src/ to the crate root.
fn depth(relative: &Path) -> usize {
    let parts = relative.components().count();
    if relative.file_name().is_some_and(|name| name == "mod.rs") {
        parts - 1
    } else {
        parts
    }
}

/// The product lines of a file, numbered from 1. Test items (the line after `#[cfg(test)]` up to
/// the closing brace at its own indent) are left out, because tests may reach any module.
fn product_lines(text: &str) -> Vec<(usize, &str)> {
    let lines: Vec<&str> = text.lines().collect();
    let mut kept = Vec::new();
    let mut index = 0;
    while index < lines.len() {
        if lines[index].trim() != "#[cfg(test)]" {
            kept.push((index + 1, lines[index]));
            index += 1;
            continue;
        }
        index += 1;
        let Some(item) = lines.get(index) else { break };
        let indent = &item[..item.len() - item.trim_start().len()];
        let closing = format!("{indent}}}");
        if item.trim_end().ends_with(';') {
            index += 1;
            continue;
        }
        while index < lines.len() && lines[index].trim_end() != closing {
            index += 1;
        }
        index += 1;
    }
    kept
}

fn is_word(character: char) -> bool {
    character.is_alphanumeric() || character == '_'
}

/// Every module named from the crate root in a file's product code, with its line: `crate::x`,
/// `super::x` where super is the root, and each name of a `crate::{x, y}` group.
fn root_modules(text: &str, depth: usize) -> Vec<(usize, String)> {
    let lines = product_lines(text);
    let mut joined = String::new();
    let mut starts = Vec::new();
    for (number, line) in &lines {
        starts.push((joined.len(), *number));
        joined.push_str(line);
        joined.push('\n');
    }
    let line_at = |offset: usize| starts[starts.partition_point(|(start, _)| *start <= offset) - 1].1;

    let mut prefixes = vec!["crate::".to_string()];
    if depth > 0 {
        prefixes.push("super::".repeat(depth));
    }
    let mut found = Vec::new();
    for prefix in &prefixes {
        for (at, _) in joined.match_indices(prefix.as_str()) {
            let before = joined[..at].chars().next_back();
            if before.is_some_and(|character| is_word(character) || character == ':') {
                continue;
            }
            let rest = &joined[at + prefix.len()..];
            if rest.starts_with("super") && prefix.starts_with("super") {
                continue;
            }
            if let Some(group) = rest.strip_prefix('{') {
                let mut level = 0;
                let mut item_start = 0;
                let mut items = Vec::new();
                for (offset, character) in group.char_indices() {
                    match character {
                        '{' => level += 1,
                        '}' if level == 0 => {
                            items.push(item_start..offset);
                            break;
                        }
                        '}' => level -= 1,
                        ',' if level == 0 => {
                            items.push(item_start..offset);
                            item_start = offset + 1;
                        }
                        _ => {}
                    }
                }
                let group_at = at + prefix.len() + 1;
                for item in items {
                    let text = &group[item.clone()];
                    let lead = text.len() - text.trim_start().len();
                    let name: String = text.trim_start().chars().take_while(|c| is_word(*c)).collect();
                    if !name.is_empty() && name != "self" {
                        found.push((line_at(group_at + item.start + lead), name));
                    }
                }
            } else {
                let name: String = rest.chars().take_while(|c| is_word(*c)).collect();
                if !name.is_empty() {
                    found.push((line_at(at), name));
                }
            }
        }
    }
    found.sort();
    found
}

fn rust_files(path: &Path) -> Vec<PathBuf> {
    if path.is_file() {
        return vec![path.to_path_buf()];
    }
    let entries = fs::read_dir(path).unwrap_or_else(|error| panic!("cannot list {}: {error}", path.display()));
    let mut files = Vec::new();
    for entry in entries {
        let entry = entry.unwrap_or_else(|error| panic!("cannot list {}: {error}", path.display()));
        let found = entry.path();
        if found.is_dir() {
            files.extend(rust_files(&found));
        } else if found.extension().is_some_and(|extension| extension == "rs") {
            files.push(found);
        }
    }
    files.sort();
    files
}

/// The crossings of one floor, each as "file:line: crate::module".
fn crossings(root: &Path, floor_path: &str, floor: Floor) -> Vec<String> {
    let files = rust_files(&root.join(floor_path));
    assert!(!files.is_empty(), "{floor_path} holds no Rust file to check");
    let mut crossings = Vec::new();
    for file in files {
        let text = fs::read_to_string(&file).unwrap_or_else(|error| panic!("cannot read {}: {error}", file.display()));
        let relative = file.strip_prefix(root.join("src")).expect("every checked file is under src/");
        for (line, module) in root_modules(&text, depth(relative)) {
            if !floor.allows(&module) {
                crossings.push(format!("src/{}:{line}: crate::{module}", relative.display()));
            }
        }
    }
    crossings
}

#[test]
fn lower_floors_name_no_upper_module() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let found: Vec<String> = FLOORS.iter().flat_map(|(path, floor)| crossings(root, path, *floor)).collect();
    assert!(
        found.is_empty(),
        "kit/ and spice/ must not use {UPPER:?}, liberty/ uses only itself and files.rs nothing of the crate:\n{}",
        found.join("\n")
    );
}

#[test]
fn plain_grouped_and_inline_paths_are_found() {
    let text = "use crate::cache::Cache;\nuse crate::{\n    kit::paths::Kit,\n    write::liberty::{self, LibraryHeader},\n};\nfn f() { crate::mc::stats::mean(&[]); }\n";
    let found = root_modules(text, 2);
    assert_eq!(found, [(1, "cache".into()), (3, "kit".into()), (4, "write".into()), (6, "mc".into())]);
}

#[test]
fn super_is_the_root_only_at_the_file_depth() {
    let nested = "use super::paths::Kit;\nuse super::super::run::Context;\n";
    assert_eq!(root_modules(nested, 2), [(2, "run".to_string())]);
    assert_eq!(depth(Path::new("kit/header.rs")), 2);

    let folder = "mod paths;\nuse super::cell::model::CellModel;\n";
    assert_eq!(root_modules(folder, 1), [(2, "cell".to_string())]);
    assert_eq!(depth(Path::new("kit/mod.rs")), 1);
    assert_eq!(depth(Path::new("files.rs")), 1);
}

#[test]
fn names_are_whole_words() {
    let text = "use crate::cellular::Grid;\nuse my_crate::cell::Thing;\nlet x = other::crate::run;\n";
    let found = root_modules(text, 2);
    assert_eq!(found, [(1, "cellular".to_string())]);
    assert!(Floor::Below(UPPER).allows("cellular"));
    assert!(!Floor::Below(UPPER).allows("cell"));
}

#[test]
fn tests_are_skipped_and_code_after_them_is_not() {
    let text = "use crate::liberty::Edge;\n\n#[cfg(test)]\nmod tests {\n    use crate::cell::model::CellModel;\n    fn f() {\n    }\n}\n\n#[cfg(test)]\nuse crate::write::liberty;\nuse crate::check::order;\n";
    assert_eq!(root_modules(text, 2), [(1, "liberty".into()), (12, "check".into())]);
}

#[test]
fn each_floor_keeps_its_own_rule() {
    assert!(Floor::Alone(Some("liberty")).allows("liberty"));
    assert!(!Floor::Alone(Some("liberty")).allows("cache"));
    assert!(!Floor::Alone(None).allows("liberty"));
    for upper in UPPER {
        assert!(!Floor::Below(UPPER).allows(upper));
    }
    assert!(Floor::Below(UPPER).allows("cache"));
}

#[test]
fn a_missing_floor_fails() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let missing = std::panic::catch_unwind(|| crossings(root, "src/nowhere", Floor::Below(UPPER)));
    assert!(missing.is_err());
    let empty = std::env::temp_dir().join(format!("utsig-layers-{}", std::process::id()));
    fs::create_dir_all(empty.join("src/hollow")).unwrap();
    let hollow = std::panic::catch_unwind(|| crossings(&empty, "src/hollow", Floor::Below(UPPER)));
    fs::remove_dir_all(&empty).unwrap();
    assert!(hollow.is_err());
}
