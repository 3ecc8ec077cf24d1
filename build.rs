// Stamps of the code that turns a job into numbers (for the result cache key) and of the code
// that makes the device table.

use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Component, Path, PathBuf};

// The parent side (characterise.rs, stimulus.rs, mc/) builds each job, and every job field that
// decides a result is already in the cache key, so only the worker's side is stamped: the files
// that worker.rs reaches through its module paths, and the worker's entry in main.rs. main.rs is
// hashed but not followed, because its other commands name the whole crate. Cargo.toml and
// Cargo.lock are hashed too because serde_json's version and features decide how the numbers
// cross the pipe.
pub const WORKER_ROOTS: &[&str] = &["src/spice/worker.rs"];
pub const WORKER_ALSO: &[&str] = &["src/main.rs", "Cargo.toml", "Cargo.lock"];

// The code that turns the device sweep's outcomes into build/device/lut.json, followed the same
// way; a change makes `utsig run` build the table again.
pub const DEVICE_ROOTS: &[&str] = &["src/device/sweep.rs", "src/device/table.rs", "src/device/stats.rs", "src/device/lut.rs", "src/device/fit.rs"];

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    PathSep,
    Punct(char),
}

/// What one file names outside its test-only items: module paths (made absolute), `mod x;`
/// children, included files, every identifier and the first segment of every other path, and
/// whether it imports a glob.
#[derive(Default)]
struct Scan {
    paths: Vec<(Vec<String>, usize)>,
    children: Vec<(Vec<String>, usize)>,
    includes: Vec<(String, usize)>,
    words: BTreeSet<String>,
    heads: BTreeSet<String>,
    glob: bool,
}

fn lex(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut at = 0;
    let mut line = 1;
    let peek = |index: usize| chars.get(index).copied().unwrap_or('\0');
    while at < chars.len() {
        let c = chars[at];
        if c == '\n' {
            line += 1;
            at += 1;
            continue;
        }
        if c.is_whitespace() {
            at += 1;
            continue;
        }

        // Comments
        if c == '/' && peek(at + 1) == '/' {
            while at < chars.len() && chars[at] != '\n' {
                at += 1;
            }
            continue;
        }
        if c == '/' && peek(at + 1) == '*' {
            let start = line;
            let mut depth = 0;
            loop {
                if at >= chars.len() {
                    return Err(format!("a block comment from line {start} is not closed"));
                }
                if chars[at] == '/' && peek(at + 1) == '*' {
                    depth += 1;
                    at += 2;
                } else if chars[at] == '*' && peek(at + 1) == '/' {
                    depth -= 1;
                    at += 2;
                    if depth == 0 {
                        break;
                    }
                } else {
                    line += (chars[at] == '\n') as usize;
                    at += 1;
                }
            }
            continue;
        }

        // Strings: plain, byte and raw
        let mut quote = at;
        if c == 'b' {
            quote += 1;
        }
        let raw = peek(quote) == 'r' && (c == 'r' || c == 'b');
        if raw {
            quote += 1;
        }
        let hashes = if raw { (quote..).take_while(|&index| peek(index) == '#').count() } else { 0 };
        if (quote > at || c == '"') && peek(quote + hashes) == '"' {
            let start = line;
            let mut end = quote + hashes + 1;
            let mut value = String::new();
            loop {
                if end >= chars.len() {
                    return Err(format!("a string from line {start} is not closed"));
                }
                let d = chars[end];
                if d == '"' && (0..hashes).all(|index| peek(end + 1 + index) == '#') {
                    end += 1 + hashes;
                    break;
                }
                if d == '\\' && !raw {
                    value.push(d);
                    line += (peek(end + 1) == '\n') as usize;
                    value.push(peek(end + 1));
                    end += 2;
                    continue;
                }
                line += (d == '\n') as usize;
                value.push(d);
                end += 1;
            }
            found.push((Token::Text(value), start));
            at = end;
            continue;
        }

        // Characters and lifetimes
        if c == '\'' || (c == 'b' && peek(at + 1) == '\'') {
            let open = if c == 'b' { at + 1 } else { at };
            if peek(open + 1) == '\\' {
                let mut end = open + 3;
                while end < chars.len() && chars[end] != '\'' {
                    end += 1;
                }
                at = end + 1;
            } else if peek(open + 2) == '\'' {
                at = open + 3;
            } else {
                at = open + 1;
                while peek(at).is_alphanumeric() || peek(at) == '_' {
                    at += 1;
                }
            }
            continue;
        }

        if c.is_alphabetic() || c == '_' {
            let start = at;
            while peek(at).is_alphanumeric() || peek(at) == '_' {
                at += 1;
            }
            found.push((Token::Word(chars[start..at].iter().collect()), line));
            continue;
        }
        if c.is_ascii_digit() {
            while peek(at).is_alphanumeric() || peek(at) == '_' {
                at += 1;
            }
            continue;
        }
        if c == ':' && peek(at + 1) == ':' {
            found.push((Token::PathSep, line));
            at += 2;
            continue;
        }
        found.push((Token::Punct(c), line));
        at += 1;
    }
    Ok(found)
}

fn word(tokens: &[(Token, usize)], index: usize) -> Option<&str> {
    match tokens.get(index) {
        Some((Token::Word(text), _)) => Some(text),
        _ => None,
    }
}

fn is(tokens: &[(Token, usize)], index: usize, wanted: Token) -> bool {
    tokens.get(index).is_some_and(|(token, _)| *token == wanted)
}

/// Index just past the `close` that matches the `open` at `index`.
fn matching(tokens: &[(Token, usize)], index: usize, open: char, close: char) -> usize {
    let mut depth = 0;
    let mut at = index;
    while at < tokens.len() {
        if is(tokens, at, Token::Punct(open)) {
            depth += 1;
        } else if is(tokens, at, Token::Punct(close)) {
            depth -= 1;
            if depth == 0 {
                return at + 1;
            }
        }
        at += 1;
    }
    tokens.len()
}

/// Index just past the item that starts at `index`: its `;` or its body's closing brace.
fn item_end(tokens: &[(Token, usize)], index: usize) -> usize {
    let mut nesting = 0i32;
    let mut at = index;
    while at < tokens.len() {
        match &tokens[at].0 {
            Token::Punct('(' | '[') => nesting += 1,
            Token::Punct(')' | ']') => nesting -= 1,
            Token::Punct(';') if nesting == 0 => return at + 1,
            Token::Punct('{') if nesting == 0 => return matching(tokens, at, '{', '}'),
            _ => {}
        }
        at += 1;
    }
    tokens.len()
}

/// The paths of one use tree or expression path from `index` (just past its first segment),
/// each with `prefix` before it; returns them and the index after the tree.
fn path_tree(tokens: &[(Token, usize)], mut index: usize, mut prefix: Vec<String>, found: &mut Vec<(Vec<String>, bool)>) -> usize {
    while is(tokens, index, Token::PathSep) {
        index += 1;
        if let Some(segment) = word(tokens, index) {
            if segment != "self" {
                prefix.push(segment.to_string());
            }
            index += 1;
        } else if is(tokens, index, Token::Punct('*')) {
            found.push((prefix, true));
            return index + 1;
        } else if is(tokens, index, Token::Punct('{')) {
            index += 1;
            while index < tokens.len() && !is(tokens, index, Token::Punct('}')) {
                if let Some(segment) = word(tokens, index) {
                    let mut inner = prefix.clone();
                    if segment != "self" {
                        inner.push(segment.to_string());
                    }
                    index = path_tree(tokens, index + 1, inner, found);
                } else if is(tokens, index, Token::Punct('*')) {
                    found.push((prefix.clone(), true));
                    index += 1;
                }
                // A rename or the separator
                while index < tokens.len() && !is(tokens, index, Token::Punct(',')) && !is(tokens, index, Token::Punct('}')) {
                    index += 1;
                }
                if is(tokens, index, Token::Punct(',')) {
                    index += 1;
                }
            }
            return index + 1;
        } else {
            break;
        }
    }
    found.push((prefix, false));
    index
}

/// A module's path from its file: src/a/b.rs and src/a/b/mod.rs are [a, b], src/lib.rs is [].
fn module_of(file: &str) -> Vec<String> {
    let inner = file.strip_prefix("src/").unwrap_or(file).trim_end_matches(".rs");
    let mut segments: Vec<String> = inner.split('/').map(str::to_string).collect();
    if segments.last().is_some_and(|last| last == "mod" || last == "lib") {
        segments.pop();
    }
    segments
}

fn module_file(root: &Path, module: &[String]) -> Option<String> {
    if module.is_empty() {
        return Some("src/lib.rs".to_string());
    }
    let base = format!("src/{}", module.join("/"));
    [format!("{base}.rs"), format!("{base}/mod.rs")].into_iter().find(|candidate| root.join(candidate).is_file())
}

fn scan(root: &Path, file: &str) -> Result<Scan, String> {
    let text = fs::read_to_string(root.join(file)).map_err(|error| format!("cannot read {file}: {error}"))?;
    let tokens = lex(&text).map_err(|error| format!("{file}: {error}"))?;
    let mut found = Scan::default();

    // A test-only file
    if is(&tokens, 0, Token::Punct('#')) && is(&tokens, 1, Token::Punct('!')) && attribute_is_test(&tokens, 2) {
        return Ok(found);
    }

    let module = module_of(file);
    let mut inline: Vec<(String, usize)> = Vec::new();
    let mut depth = 0;
    let mut index = 0;
    while index < tokens.len() {
        let (token, line) = &tokens[index];
        let line = *line;
        match token {
            Token::Punct('#') if is(&tokens, index + 1, Token::Punct('[')) => {
                let end = matching(&tokens, index + 1, '[', ']');
                if let Some(name @ ("path" | "macro_use")) = word(&tokens, index + 2) {
                    return Err(format!("{file}:{line}: a #[{name}] module cannot be followed for the code stamp"));
                }
                index = if attribute_is_test(&tokens, index + 1) { item_end(&tokens, end) } else { end };
                continue;
            }
            Token::Punct('{') => depth += 1,
            Token::Punct('}') => {
                depth -= 1;
                if inline.last().is_some_and(|(_, open)| depth < *open) {
                    inline.pop();
                }
            }
            Token::Word(name) if name == "mod" => {
                if let Some(child) = word(&tokens, index + 1) {
                    let mut path: Vec<String> = inline.iter().map(|(name, _)| name.clone()).collect();
                    path.push(child.to_string());
                    if is(&tokens, index + 2, Token::Punct(';')) {
                        found.children.push((path, line));
                    } else if is(&tokens, index + 2, Token::Punct('{')) {
                        inline.push((child.to_string(), depth + 1));
                    }
                }
            }
            Token::Word(name) if name == "include" && is(&tokens, index + 1, Token::Punct('!')) => {
                return Err(format!("{file}:{line}: include! cannot be followed for the code stamp"));
            }
            Token::Word(name) if name == "include_str" || name == "include_bytes" => {
                if is(&tokens, index + 1, Token::Punct('!')) {
                    let literal = match tokens.get(index + 3) {
                        Some((Token::Text(value), _)) if is(&tokens, index + 2, Token::Punct('(')) && is(&tokens, index + 4, Token::Punct(')')) => Some(value),
                        _ => None,
                    };
                    match literal {
                        Some(value) => found.includes.push((value.clone(), line)),
                        None => return Err(format!("{file}:{line}: {name}! without one plain string literal cannot be followed for the code stamp")),
                    }
                }
                found.words.insert(name.clone());
            }
            Token::Word(name) => {
                found.words.insert(name.clone());
                let starts_path = matches!(name.as_str(), "crate" | "super" | "self")
                    && is(&tokens, index + 1, Token::PathSep)
                    && !(index > 0 && is(&tokens, index - 1, Token::PathSep));
                let visibility = index >= 2 && word(&tokens, index - 1) == Some("in") && is(&tokens, index - 2, Token::Punct('('));
                if starts_path && !visibility {
                    let mut trees = Vec::new();
                    let end = path_tree(&tokens, index + 1, vec![name.clone()], &mut trees);
                    let context: Vec<String> = module.iter().cloned().chain(inline.iter().map(|(name, _)| name.clone())).collect();
                    for (relative, glob) in trees {
                        let absolute = absolute(&relative, &context).ok_or_else(|| format!("{file}:{line}: {} goes above the crate root", relative.join("::")))?;
                        found.glob |= glob;
                        found.paths.push((absolute, line));
                    }
                    for (token, _) in &tokens[index + 1..end] {
                        if let Token::Word(name) = token {
                            found.words.insert(name.clone());
                        }
                    }
                    index = end;
                    continue;
                }
                if is(&tokens, index + 1, Token::PathSep) && !(index > 0 && is(&tokens, index - 1, Token::PathSep)) {
                    found.heads.insert(name.clone());
                }
            }
            _ => {}
        }
        index += 1;
    }
    Ok(found)
}

/// Whether the attribute whose `[` is at `index` is exactly `cfg(test)`.
fn attribute_is_test(tokens: &[(Token, usize)], index: usize) -> bool {
    is(tokens, index, Token::Punct('['))
        && word(tokens, index + 1) == Some("cfg")
        && is(tokens, index + 2, Token::Punct('('))
        && word(tokens, index + 3) == Some("test")
        && is(tokens, index + 4, Token::Punct(')'))
        && is(tokens, index + 5, Token::Punct(']'))
}

fn absolute(relative: &[String], context: &[String]) -> Option<Vec<String>> {
    let mut base = match relative[0].as_str() {
        "crate" => Vec::new(),
        _ => context.to_vec(),
    };
    let mut rest = &relative[1..];
    if relative[0] == "super" {
        base.pop()?;
        while rest.first().is_some_and(|segment| segment == "super") {
            base.pop()?;
            rest = &rest[1..];
        }
    }
    base.extend(rest.iter().cloned());
    Some(base)
}

/// The file of a path's longest module prefix, and what is left of the path after it.
fn resolve(root: &Path, path: &[String]) -> (String, Vec<String>) {
    (0..=path.len())
        .rev()
        .find_map(|length| module_file(root, &path[..length]).map(|file| (file, path[length..].to_vec())))
        .expect("src/lib.rs is the crate root")
}

fn normal(path: &Path) -> String {
    let mut parts: Vec<String> = Vec::new();
    for component in path.components() {
        match component {
            Component::ParentDir => {
                parts.pop();
            }
            Component::Normal(part) => parts.push(part.to_string_lossy().into_owned()),
            _ => {}
        }
    }
    parts.join("/")
}

/// Every file the code of `roots` uses: the files its module paths, `mod` children and include
/// macros reach, followed to the end, with each reached module's ancestor files. An ancestor can
/// hold re-exports, so its own paths and the children its code names are followed too, but not
/// its other children.
pub fn module_tree(root: &Path, roots: &[&str]) -> Result<BTreeSet<String>, String> {
    let mut scans: BTreeMap<String, Scan> = BTreeMap::new();
    let mut files: BTreeSet<String> = BTreeSet::new();
    let mut whole: BTreeSet<String> = BTreeSet::new();
    let mut queue: Vec<(String, bool)> = roots.iter().rev().map(|root| (root.to_string(), true)).collect();
    while let Some((file, children)) = queue.pop() {
        if whole.contains(&file) || (!children && files.contains(&file)) {
            continue;
        }
        if !scans.contains_key(&file) {
            scans.insert(file.clone(), scan(root, &file)?);
        }
        let module = module_of(&file);

        // Paths, included files and ancestors
        if files.insert(file.clone()) {
            for (path, line) in scans[&file].paths.clone() {
                let (target, rest) = resolve(root, &path);
                if !scans.contains_key(&target) {
                    scans.insert(target.clone(), scan(root, &target)?);
                }
                let named = &scans[&target];
                if let Some(first) = rest.first() {
                    if !named.words.contains(first) && !named.glob {
                        return Err(format!("{file}:{line}: crate::{} resolves to no module file, and {target} names no {first}", path.join("::")));
                    }
                }
                queue.push((target, true));
            }
            let folder = Path::new(&file).parent().unwrap_or(Path::new(""));
            for (included, line) in &scans[&file].includes {
                let path = normal(&folder.join(included));
                if !root.join(&path).is_file() {
                    return Err(format!("{file}:{line}: the included file {path} does not exist"));
                }
                files.insert(path);
            }
            for length in 0..module.len() {
                if let Some(ancestor) = module_file(root, &module[..length]) {
                    queue.push((ancestor, false));
                }
            }
        }

        // Children, of an ancestor only those its code names (`pub use names::Edge;`)
        for (child, line) in &scans[&file].children {
            if children || scans[&file].heads.contains(&child[child.len() - 1]) {
                let path: Vec<String> = module.iter().chain(child).cloned().collect();
                let target = module_file(root, &path).ok_or_else(|| format!("{file}:{line}: mod {} has no file src/{}.rs or src/{1}/mod.rs", child.join("::"), path.join("/")))?;
                queue.push((target, true));
            }
        }
        if children {
            whole.insert(file);
        }
    }
    Ok(files)
}

pub fn stamp(root: &Path, files: &BTreeSet<String>) -> String {
    let mut hasher = Sha256::new();
    for path in files {
        let bytes = fs::read(root.join(path)).unwrap_or_else(|error| panic!("cannot read {path} for a code stamp: {error}"));
        hasher.update((path.len() as u64).to_le_bytes());
        hasher.update(path.as_bytes());
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(&bytes);
    }
    hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

fn files_of(root: &Path, name: &str, roots: &[&str], also: &[&str]) -> BTreeSet<String> {
    let mut files = module_tree(root, roots).unwrap_or_else(|error| {
        eprintln!("error: the {name} stamp cannot follow the code: {error}");
        std::process::exit(1);
    });
    files.extend(also.iter().map(|file| file.to_string()));

    // The list goes out space-separated
    if let Some(file) = files.iter().find(|file| file.contains(char::is_whitespace)) {
        eprintln!("error: the {name} stamp cannot list {file:?}, whose name holds white space");
        std::process::exit(1);
    }
    files
}

fn main() {
    let root = PathBuf::from(std::env::var("CARGO_MANIFEST_DIR").expect("cargo sets CARGO_MANIFEST_DIR"));

    // A new file under src/ can be named by an edited one
    println!("cargo:rerun-if-changed=src");
    let worker = files_of(&root, "worker", WORKER_ROOTS, WORKER_ALSO);
    let device = files_of(&root, "device", DEVICE_ROOTS, &[]);
    for file in worker.union(&device) {
        println!("cargo:rerun-if-changed={file}");
    }

    let list = |files: &BTreeSet<String>| files.iter().cloned().collect::<Vec<_>>().join(" ");
    println!("cargo:rustc-env=UTSIG_WORKER_STAMP={}", stamp(&root, &worker));
    println!("cargo:rustc-env=UTSIG_WORKER_FILES={}", list(&worker));
    println!("cargo:rustc-env=UTSIG_DEVICE_STAMP={}", stamp(&root, &device));
    println!("cargo:rustc-env=UTSIG_DEVICE_FILES={}", list(&device));
}
