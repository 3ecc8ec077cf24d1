// The worker and device stamps against every file their code names, read by a scanner of its own

#[allow(dead_code)]
#[path = "../build.rs"]
mod build_script;

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

fn manifest() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn listed(list: &str) -> BTreeSet<String> {
    list.split_whitespace().map(str::to_string).collect()
}

fn cases() -> PathBuf {
    manifest().join("tests/cases/code_stamp")
}

// Comments, strings and characters

/// The text with comments, string and character literals blanked, char for char, so that an
/// index into it is an index into the text.
fn code_of(text: &str) -> Vec<char> {
    let chars: Vec<char> = text.chars().collect();
    let mut code = chars.clone();
    let at = |index: usize| chars.get(index).copied().unwrap_or('\0');
    let mut index = 0;
    let blank = |from: usize, to: usize, code: &mut Vec<char>| {
        for slot in code.iter_mut().take(to.min(chars.len())).skip(from) {
            if *slot != '\n' {
                *slot = ' ';
            }
        }
    };
    while index < chars.len() {
        let word_before = index > 0 && (at(index - 1).is_alphanumeric() || at(index - 1) == '_');
        if at(index) == '/' && at(index + 1) == '/' {
            let end = (index..chars.len()).find(|&end| chars[end] == '\n').unwrap_or(chars.len());
            blank(index, end, &mut code);
            index = end;
        } else if at(index) == '/' && at(index + 1) == '*' {
            let mut depth = 0;
            let mut end = index;
            while end < chars.len() {
                if at(end) == '/' && at(end + 1) == '*' {
                    depth += 1;
                    end += 2;
                } else if at(end) == '*' && at(end + 1) == '/' {
                    depth -= 1;
                    end += 2;
                    if depth == 0 {
                        break;
                    }
                } else {
                    end += 1;
                }
            }
            blank(index, end, &mut code);
            index = end;
        } else if at(index) == 'r' && !word_before && (at(index + 1) == '"' || at(index + 1) == '#') {
            let hashes = (index + 1..).take_while(|&next| at(next) == '#').count();
            if at(index + 1 + hashes) != '"' {
                index += 1;
                continue;
            }
            let closing: String = std::iter::once('"').chain(std::iter::repeat('#').take(hashes)).collect();
            let body = index + 2 + hashes;
            let rest: String = chars[body..].iter().collect();
            let end = rest.find(&closing).map(|found| body + rest[..found].chars().count() + closing.len()).unwrap_or(chars.len());
            blank(index, end, &mut code);
            index = end;
        } else if at(index) == '"' {
            let mut end = index + 1;
            while end < chars.len() && chars[end] != '"' {
                end += if chars[end] == '\\' { 2 } else { 1 };
            }
            blank(index, end + 1, &mut code);
            index = end + 1;
        } else if at(index) == '\'' && at(index + 1) == '\\' {
            let end = (index + 3..chars.len()).find(|&end| chars[end] == '\'').unwrap_or(chars.len());
            blank(index, end + 1, &mut code);
            index = end + 1;
        } else if at(index) == '\'' && at(index + 2) == '\'' {
            blank(index, index + 3, &mut code);
            index += 3;
        } else {
            index += 1;
        }
    }

    // Test-only items
    let text: String = code.iter().collect();
    let mut from = 0;
    while let Some(found) = text[from..].find("#[cfg(test)]") {
        let start = from + found;
        let chars_before = text[..start].chars().count();
        let mut end = chars_before;
        let mut depth = 0;
        while end < code.len() {
            match code[end] {
                ';' if depth == 0 => break,
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth == 0 {
                        break;
                    }
                }
                _ => {}
            }
            end += 1;
        }
        blank(chars_before, end + 1, &mut code);
        from = start + 1;
    }
    code
}

// Module paths

struct Reader<'a> {
    code: &'a [char],
    at: usize,
}

impl Reader<'_> {
    fn space(&mut self) {
        while self.code.get(self.at).is_some_and(|c| c.is_whitespace()) {
            self.at += 1;
        }
    }

    fn name(&mut self) -> Option<String> {
        self.space();
        let start = self.at;
        while self.code.get(self.at).is_some_and(|c| c.is_alphanumeric() || *c == '_') {
            self.at += 1;
        }
        (self.at > start).then(|| self.code[start..self.at].iter().collect())
    }

    fn take(&mut self, wanted: &str) -> bool {
        let start = self.at;
        self.space();
        if self.code[self.at.min(self.code.len())..].iter().take(wanted.len()).copied().eq(wanted.chars()) {
            self.at += wanted.len();
            true
        } else {
            self.at = start;
            false
        }
    }

    /// The paths of a use tree or an expression path, after its first segment.
    fn tree(&mut self, mut prefix: String, found: &mut Vec<String>) {
        loop {
            let start = self.at;
            if !self.take("::") {
                break;
            }
            if self.take("*") {
                break;
            }
            if self.take("{") {
                while !self.take("}") && self.at < self.code.len() {
                    let before = self.at;
                    if self.take("*") {
                        found.push(prefix.clone());
                    } else if let Some(name) = self.name() {
                        let inner = if name == "self" { prefix.clone() } else { format!("{prefix}::{name}") };
                        self.tree(inner, found);
                        if self.name().as_deref() == Some("as") {
                            self.name();
                        }
                    }
                    self.take(",");
                    if self.at == before {
                        self.at += 1;
                    }
                }
                return;
            }
            match self.name() {
                Some(name) => prefix = format!("{prefix}::{name}"),
                None => {
                    self.at = start;
                    break;
                }
            }
        }
        found.push(prefix);
    }
}

/// Every `crate::`, `super::` and `self::` path in the code, with its line.
fn paths_in(code: &[char], starts: &[&str]) -> Vec<(String, usize)> {
    let mut found = Vec::new();
    for index in 0..code.len() {
        let before = index.checked_sub(1).map(|before| code[before]);
        if before.is_some_and(|c| c.is_alphanumeric() || c == '_' || c == ':') {
            continue;
        }
        for start in starts {
            let head = format!("{start}::");
            if code[index..].iter().take(head.len()).copied().eq(head.chars()) {
                let mut reader = Reader { code, at: index + start.len() };
                let mut trees = Vec::new();
                reader.tree(start.to_string(), &mut trees);
                let line = 1 + code[..index].iter().filter(|c| **c == '\n').count();
                found.extend(trees.into_iter().map(|path| (path, line)));
            }
        }
    }
    found
}

/// `mod name;` declarations, with their lines.
fn children_in(code: &[char]) -> Vec<(String, usize)> {
    let text: String = code.iter().collect();
    let mut found = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split(|c: char| c.is_whitespace() || c == ';').filter(|word| !word.is_empty()).collect();
        if let Some(position) = words.iter().position(|word| *word == "mod") {
            if line.trim_end().ends_with(';') {
                if let Some(name) = words.get(position + 1) {
                    found.push((name.to_string(), number + 1));
                }
            }
        }
    }
    found
}

/// The files of `include_str!` and `include_bytes!`, relative to the including file's folder.
fn includes_in(text: &str, code: &[char]) -> Vec<(String, usize)> {
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    for macro_name in ["include_str!(", "include_bytes!("] {
        for index in 0..code.len() {
            if code[index..].iter().take(macro_name.len()).copied().eq(macro_name.chars()) {
                let open = index + macro_name.len();
                let close = (open + 1..chars.len()).find(|&end| chars[end] == '"').expect("a closed literal");
                let line = 1 + code[..index].iter().filter(|c| **c == '\n').count();
                found.push((chars[open + 1..close].iter().collect(), line));
            }
        }
    }
    found
}

// Resolution

fn module_of(file: &str) -> Vec<String> {
    let mut segments: Vec<String> = file.trim_start_matches("src/").trim_end_matches(".rs").split('/').map(str::to_string).collect();
    if matches!(segments.last().map(String::as_str), Some("mod" | "lib")) {
        segments.pop();
    }
    segments
}

fn file_of(root: &Path, module: &[String]) -> Option<String> {
    if module.is_empty() {
        return Some("src/lib.rs".into());
    }
    let base = format!("src/{}", module.join("/"));
    [format!("{base}.rs"), format!("{base}/mod.rs")].into_iter().find(|file| root.join(file).is_file())
}

/// The file that a path as written in `file` ends in: the longest prefix that is a module file.
fn target(root: &Path, file: &str, path: &str) -> Result<String, String> {
    whole_target(root, file, path).map(|(target, _)| target)
}

/// The target, and whether the path names its module as a whole.
fn whole_target(root: &Path, file: &str, path: &str) -> Result<(String, bool), String> {
    let mut segments = path.split("::");
    let mut module = match segments.next() {
        Some("crate") => Vec::new(),
        _ => module_of(file),
    };
    let rest: Vec<&str> = segments.collect();
    let mut rest = rest.as_slice();
    if path.starts_with("super") {
        module.pop().ok_or(format!("{path} in {file} is above the crate root"))?;
        while rest.first() == Some(&"super") {
            module.pop().ok_or(format!("{path} in {file} is above the crate root"))?;
            rest = &rest[1..];
        }
    }
    module.extend(rest.iter().map(|segment| segment.to_string()));
    (0..=module.len())
        .rev()
        .find_map(|length| file_of(root, &module[..length]).map(|target| (target, length == module.len())))
        .ok_or(format!("{path} in {file} resolves to no file"))
}

fn normal(path: &Path) -> String {
    let mut parts: Vec<String> = Vec::new();
    for part in path.iter() {
        match part.to_str() {
            Some("..") => {
                parts.pop();
            }
            Some(".") => {}
            Some(other) => parts.push(other.to_string()),
            None => {}
        }
    }
    parts.join("/")
}

/// Each file of `set` that another file of the set names but the set lacks.
fn missing(root: &Path, set: &BTreeSet<String>, name: &str) -> Vec<String> {
    let mut errors = Vec::new();
    let mut named = Vec::new();
    let mut whole = BTreeSet::new();
    for file in set.iter().filter(|file| file.starts_with("src/") && file.ends_with(".rs") && *file != "src/main.rs") {
        let text = match fs::read_to_string(root.join(file)) {
            Ok(text) => text,
            Err(error) => {
                errors.push(format!("cannot read {file} of the {name} stamp: {error}"));
                continue;
            }
        };
        let code = code_of(&text);
        for (path, line) in paths_in(&code, &["crate", "super", "self"]) {
            match whole_target(root, file, &path) {
                Ok((target, exact)) => {
                    if exact {
                        whole.insert(target.clone());
                    }
                    named.push((target, file.clone(), line, path));
                }
                Err(error) => errors.push(error),
            }
        }
        for (child, line) in children_in(&code) {
            let module: Vec<String> = module_of(file).into_iter().chain([child.clone()]).collect();
            match file_of(root, &module) {
                Some(target) => named.push((target, file.clone(), line, format!("mod {child}"))),
                None => errors.push(format!("mod {child} in {file} has no file")),
            }
        }
        let folder = Path::new(file).parent().unwrap();
        for (included, line) in includes_in(&text, &code) {
            named.push((normal(&folder.join(&included)), file.clone(), line, included));
        }
    }

    // A directory module's children that its own code does not name are not used by being an ancestor
    for (target, file, line, what) in named {
        let unnamed = what.strip_prefix("mod ").is_some_and(|child| !names_head(root, &file, child));
        let child_of_ancestor = unnamed && (file.ends_with("/mod.rs") || file == "src/lib.rs") && !whole.contains(&file);
        if !set.contains(&target) && !child_of_ancestor {
            errors.push(format!("{target} is missing from the {name} stamp: {file} line {line} names {what}"));
        }
    }
    errors
}

/// Whether the code of `file` starts a path with `head::`, as in `pub use names::Edge;`.
fn names_head(root: &Path, file: &str, head: &str) -> bool {
    let code = code_of(&fs::read_to_string(root.join(file)).unwrap());
    let wanted: Vec<char> = format!("{head}::").chars().collect();
    (0..code.len()).any(|index| {
        let before = index.checked_sub(1).map(|before| code[before]);
        code[index..].starts_with(&wanted) && !before.is_some_and(|c| c.is_alphanumeric() || c == '_' || c == ':')
    })
}

/// The files under src/ that define `pub enum NAME`.
fn definition_of(root: &Path, name: &str) -> Vec<String> {
    let mut found = Vec::new();
    let mut folders = vec![root.join("src")];
    while let Some(folder) = folders.pop() {
        for entry in fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                folders.push(path);
            } else if path.extension().is_some_and(|extension| extension == "rs") {
                let code: String = code_of(&fs::read_to_string(&path).unwrap()).into_iter().collect();
                if code.contains(&format!("pub enum {name} ")) || code.contains(&format!("pub enum {name}{{")) {
                    found.push(path.strip_prefix(root).unwrap().to_string_lossy().into_owned());
                }
            }
        }
    }
    found
}

fn assert_closed(root: &Path, set: &BTreeSet<String>, name: &str) {
    let errors = missing(root, set, name);
    assert!(errors.is_empty(), "{}", errors.join("\n"));
}

fn assert_holds(set: &BTreeSet<String>, name: &str, files: &[&str]) {
    for file in files {
        assert!(set.contains(*file), "{file} is missing from the {name} stamp, which lists {set:?}");
    }
}

// The product's stamps

#[test]
fn the_worker_stamp_covers_every_file_the_worker_uses() {
    let root = manifest();
    let worker = listed(env!("UTSIG_WORKER_FILES"));
    assert_closed(&root, &worker, "worker");

    let edge = definition_of(&root, "Edge");
    assert_eq!(edge.len(), 1, "Edge is defined in {edge:?}");
    assert_holds(&worker, "worker", &[&edge[0]]);
    assert_holds(
        &worker,
        "worker",
        &["src/spice/worker.rs", "src/spice/session.rs", "src/spice/ffi.rs", "src/spice/warnings.rs", "src/spice/measure.rs", "src/spice/job.rs", "src/main.rs", "Cargo.toml", "Cargo.lock"],
    );

    // The worker command's entry
    let main: String = code_of(&fs::read_to_string(root.join("src/main.rs")).unwrap()).into_iter().collect();
    let body = &main[main.find("fn main").expect("main.rs has fn main")..];
    let arm = &body[body.find("Command::Worker").expect("main.rs runs Command::Worker")..];
    let arm = &arm[..arm[1..].find("Command::").map_or(arm.len(), |end| end + 1)];
    let entries = paths_in(&arm.chars().collect::<Vec<_>>(), &["utsig"]);
    assert!(!entries.is_empty(), "the worker command names no utsig:: path: {arm}");
    for (path, _) in entries {
        let file = target(&root, "src/main.rs", &path.replacen("utsig", "crate", 1)).unwrap();
        assert_holds(&worker, "worker", &[&file]);
    }
}

#[test]
fn the_device_stamp_covers_every_file_the_device_table_uses() {
    let root = manifest();
    let device = listed(env!("UTSIG_DEVICE_FILES"));
    assert_closed(&root, &device, "device");
    assert_holds(
        &device,
        "device",
        &["src/device/sweep.rs", "src/device/table.rs", "src/device/stats.rs", "src/device/lut.rs", "src/device/fit.rs", "src/kit/mismatch.rs", "src/mc/stats.rs"],
    );
}

#[test]
fn the_stamps_are_the_build_scripts() {
    let root = manifest();
    let mut worker = build_script::module_tree(&root, build_script::WORKER_ROOTS).unwrap();
    worker.extend(build_script::WORKER_ALSO.iter().map(|file| file.to_string()));
    assert_eq!(worker, listed(env!("UTSIG_WORKER_FILES")));
    assert_eq!(build_script::stamp(&root, &worker), env!("UTSIG_WORKER_STAMP"));
    let device = build_script::module_tree(&root, build_script::DEVICE_ROOTS).unwrap();
    assert_eq!(device, listed(env!("UTSIG_DEVICE_FILES")));
    assert_eq!(build_script::stamp(&root, &device), env!("UTSIG_DEVICE_STAMP"));
}

#[test]
fn a_file_left_out_of_the_worker_stamp_is_found() {
    let root = manifest();
    let worker = listed(env!("UTSIG_WORKER_FILES"));
    for file in ["src/spice/measure.rs", "src/spice/ffi.rs", &definition_of(&root, "Edge")[0]] {
        let mut cut = worker.clone();
        cut.remove(file);
        let errors = missing(&root, &cut, "worker");
        assert!(errors.iter().any(|error| error.starts_with(&format!("{file} is missing"))), "{file}: {errors:?}");
    }
}

#[test]
fn an_edit_to_the_crossing_search_changes_the_worker_stamp() {
    let root = manifest();
    let copy = std::env::temp_dir().join(format!("utsig-code-stamp-{}", std::process::id()));
    let _ = fs::remove_dir_all(&copy);
    copy_tree(&root.join("src"), &copy.join("src"));
    for file in ["Cargo.toml", "Cargo.lock"] {
        fs::copy(root.join(file), copy.join(file)).unwrap();
    }
    let stamp = || {
        let mut files = build_script::module_tree(&copy, build_script::WORKER_ROOTS).unwrap();
        files.extend(build_script::WORKER_ALSO.iter().map(|file| file.to_string()));
        build_script::stamp(&copy, &files)
    };
    let before = stamp();

    // The parent side is not in the stamp
    let characterise = copy.join("src/cell/characterise.rs");
    let text = fs::read_to_string(&characterise).unwrap();
    fs::write(&characterise, format!("{text}\nconst _EDITED: u8 = 1;\n")).unwrap();
    assert_eq!(stamp(), before);

    // The interpolation inside the crossing search
    let measure = copy.join("src/spice/measure.rs");
    let text = fs::read_to_string(&measure).unwrap();
    let start = text.find("pub fn crossing").expect("measure.rs has pub fn crossing");
    let body = start + text[start..].find('{').unwrap() + 1;
    fs::write(&measure, format!("{}\n    let _edited = 1;{}", &text[..body], &text[body..])).unwrap();
    let after = stamp();
    fs::remove_dir_all(&copy).unwrap();
    assert_ne!(after, before);
}

fn copy_tree(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        let destination = to.join(path.file_name().unwrap());
        if path.is_dir() {
            copy_tree(&path, &destination);
        } else {
            fs::copy(&path, &destination).unwrap();
        }
    }
}

// The two scanners on small trees

#[test]
fn the_build_script_follows_every_path_form() {
    let root = cases().join("tree");
    let files = build_script::module_tree(&root, &["src/a/root.rs"]).unwrap();
    let expected: BTreeSet<String> = [
        "data/table.txt",
        "src/a/helper.rs",
        "src/a/mod.rs",
        "src/a/root.rs",
        "src/a/root/child.rs",
        "src/a/up.rs",
        "src/b/after_quote.rs",
        "src/b/deep/extra.rs",
        "src/b/deep/inner.rs",
        "src/b/deep/mod.rs",
        "src/b/expression.rs",
        "src/b/grouped.rs",
        "src/b/mod.rs",
        "src/b/reexported.rs",
        "src/lib.rs",
    ]
    .into_iter()
    .map(str::to_string)
    .collect();
    assert_eq!(files, expected);
    assert_closed(&root, &files, "tree");
}

#[test]
fn the_scanner_reads_every_path_form() {
    let text = fs::read_to_string(cases().join("tree/src/a/root.rs")).unwrap();
    let code = code_of(&text);
    let mut paths: Vec<String> = paths_in(&code, &["crate", "super", "self"]).into_iter().map(|(path, _)| path).collect();
    paths.sort();
    assert_eq!(
        paths,
        [
            "crate::b::after_quote::f",
            "crate::b::deep",
            "crate::b::deep::inner::Value",
            "crate::b::expression::value",
            "crate::b::grouped",
            "self::child::twice",
            "super::helper",
            "super::helper::Named",
        ]
    );
    assert_eq!(children_in(&code), [("child".to_string(), 12)]);
    assert_eq!(includes_in(&text, &code), [("../../data/table.txt".to_string(), 28)]);
}

#[test]
fn each_file_left_out_of_a_tree_is_found() {
    let root = cases().join("tree");
    let files = build_script::module_tree(&root, &["src/a/root.rs"]).unwrap();
    for file in &files {
        if file == "src/a/root.rs" || file.ends_with("mod.rs") || file == "src/lib.rs" {
            continue;
        }
        let mut cut = files.clone();
        cut.remove(file);
        let errors = missing(&root, &cut, "tree");
        assert!(errors.iter().any(|error| error.starts_with(&format!("{file} is missing from the tree stamp"))), "{file}: {errors:?}");
    }

    // A listed file that is not there
    let mut extra = files.clone();
    extra.insert("src/a/gone.rs".into());
    assert!(missing(&root, &extra, "tree").iter().any(|error| error.contains("cannot read src/a/gone.rs")));
}

#[test]
fn the_build_fails_on_a_path_it_cannot_follow() {
    let root = cases().join("broken");
    let error = build_script::module_tree(&root, &["src/unresolved.rs"]).unwrap_err();
    assert_eq!(error, "src/unresolved.rs:2: crate::gone::g resolves to no module file, and src/lib.rs names no gone");
    let error = build_script::module_tree(&root, &["src/no_child.rs"]).unwrap_err();
    assert_eq!(error, "src/no_child.rs:1: mod absent has no file src/no_child/absent.rs or src/no_child/absent/mod.rs");
    let error = build_script::module_tree(&root, &["src/no_include.rs"]).unwrap_err();
    assert_eq!(error, "src/no_include.rs:1: the included file src/missing.txt does not exist");
    let error = build_script::module_tree(&root, &["src/absent.rs"]).unwrap_err();
    assert!(error.starts_with("cannot read src/absent.rs"), "{error}");
}
