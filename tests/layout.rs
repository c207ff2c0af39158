// ============================================================================
// layout.rs    source modules by folder, with no import circle
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

type Graph = BTreeMap<String, BTreeSet<String>>;

// ----------------------------------------------------------------------------
// Modules
// ----------------------------------------------------------------------------

/// Module path of a source file below src/: `fit/domain.rs` is `fit::domain`,
/// `fit/mod.rs` is `fit`, and `main.rs` is the crate root, which is left out.
fn module_name(relative: &str) -> Option<String> {
    let stem = relative.strip_suffix(".rs")?;
    let mut parts: Vec<&str> = stem.split('/').collect();
    if parts.last() == Some(&"mod") {
        parts.pop();
    }
    if parts == ["main"] || parts.is_empty() {
        return None;
    }
    Some(parts.join("::"))
}

fn read_sources(folder: &Path, relative: &str, found: &mut BTreeMap<String, String>) {
    let entries = fs::read_dir(folder).unwrap_or_else(|error| panic!("cannot read {}: {error}", folder.display()));
    for entry in entries {
        let path = entry.expect("folder entry").path();
        let name = path.file_name().unwrap().to_string_lossy().into_owned();
        let inner = if relative.is_empty() { name.clone() } else { format!("{relative}/{name}") };
        if path.is_dir() {
            read_sources(&path, &inner, found);
        } else if let Some(module) = module_name(&inner) {
            let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
            found.insert(module, text);
        }
    }
}

// ----------------------------------------------------------------------------
// Use trees
// ----------------------------------------------------------------------------

/// Every path that starts at `crate::` or `super::`, with grouped trees such as
/// `crate::fit::{bench::Bench, domain}` written out one path each.
fn paths_in(text: &str) -> Result<Vec<Vec<String>>, String> {
    let characters: Vec<char> = text.chars().collect();
    let mut paths = Vec::new();
    let mut at = 0;
    while at < characters.len() {
        let starts_word = at == 0 || !(characters[at - 1].is_alphanumeric() || characters[at - 1] == '_' || characters[at - 1] == ':');
        let rest: String = characters[at..characters.len().min(at + 7)].iter().collect();
        let root = ["crate::", "super::"].into_iter().find(|root| rest == *root);
        match root {
            Some(root) if starts_word => {
                let prefix = vec![root.trim_end_matches(':').to_string()];
                at += root.len();
                at = tree(&characters, at, &prefix, &mut paths)?;
            }
            _ => at += 1,
        }
    }
    Ok(paths)
}

/// Reads one use tree at `at` below `prefix`; gives the index after it.
fn tree(characters: &[char], mut at: usize, prefix: &[String], paths: &mut Vec<Vec<String>>) -> Result<usize, String> {
    let mut path = prefix.to_vec();
    loop {
        if characters.get(at) == Some(&'{') {
            at += 1;
            loop {
                while characters.get(at).is_some_and(|c| c.is_whitespace() || *c == ',') {
                    at += 1;
                }
                match characters.get(at) {
                    Some('}') => return Ok(at + 1),
                    Some(_) => at = tree(characters, at, &path, paths)?,
                    None => return Err(format!("unclosed use tree after {}", path.join("::"))),
                }
            }
        }
        let start = at;
        while characters.get(at).is_some_and(|c| c.is_alphanumeric() || *c == '_' || *c == '*') {
            at += 1;
        }
        if at == start {
            return Err(format!("a path ends in '::' after {}", path.join("::")));
        }
        path.push(characters[start..at].iter().collect());
        if characters.get(at) == Some(&':') && characters.get(at + 1) == Some(&':') {
            at += 2;
            continue;
        }
        // an alias names the same module
        let rest: String = characters[at..characters.len().min(at + 4)].iter().collect();
        if rest.starts_with(" as ") {
            at += 4;
            while characters.get(at).is_some_and(|c| c.is_alphanumeric() || *c == '_') {
                at += 1;
            }
        }
        paths.push(path);
        return Ok(at);
    }
}

// ----------------------------------------------------------------------------
// Graph
// ----------------------------------------------------------------------------

/// The module a path names: the longest prefix that is a module. `super::`
/// in a file's own test module is that file; elsewhere it is the parent.
fn target(modules: &BTreeSet<String>, from: &str, path: &[String], in_tests: bool) -> Result<String, String> {
    let mut parts: Vec<String> = Vec::new();
    if path[0] == "super" {
        parts.extend(from.split("::").map(str::to_string));
        if !in_tests {
            parts.pop();
        }
    }
    parts.extend(path[1..].iter().filter(|part| *part != "self").cloned());
    (1..=parts.len())
        .rev()
        .map(|count| parts[..count].join("::"))
        .find(|candidate| modules.contains(candidate))
        .ok_or_else(|| format!("{from}: {} names no module of the crate", path.join("::")))
}

/// Imports between modules, the tests of each file included.
fn graph(sources: &BTreeMap<String, String>) -> Result<Graph, String> {
    let modules: BTreeSet<String> = sources.keys().cloned().collect();
    let mut edges = Graph::new();
    for (module, text) in sources {
        let split = ["#[cfg(test)]\nmod tests", "#[cfg(test)]\npub(crate) mod tests"]
            .iter()
            .filter_map(|opening| text.find(opening))
            .min()
            .unwrap_or(text.len());
        let mut targets = BTreeSet::new();
        for (part, in_tests) in [(&text[..split], false), (&text[split..], true)] {
            for path in paths_in(part).map_err(|error| format!("{module}: {error}"))? {
                let to = target(&modules, module, &path, in_tests)?;
                if &to != module {
                    targets.insert(to);
                }
            }
        }
        edges.insert(module.clone(), targets);
    }
    Ok(edges)
}

/// Imports between top-level folders and files, `fit::domain` counting as `fit`.
fn folders(edges: &Graph) -> Graph {
    let top = |module: &str| module.split("::").next().unwrap_or(module).to_string();
    let mut folded = Graph::new();
    for (from, targets) in edges {
        let entry = folded.entry(top(from)).or_default();
        entry.extend(targets.iter().map(|to| top(to)).filter(|to| *to != top(from)));
    }
    folded
}

/// The first circle found by a depth-first walk in name order, as the modules
/// along it with the first repeated at the end.
fn circle(edges: &Graph) -> Option<Vec<String>> {
    fn walk(node: &str, edges: &Graph, trail: &mut Vec<String>, done: &mut BTreeSet<String>) -> Option<Vec<String>> {
        if let Some(at) = trail.iter().position(|seen| seen == node) {
            let mut found = trail[at..].to_vec();
            found.push(node.to_string());
            return Some(found);
        }
        if done.contains(node) {
            return None;
        }
        trail.push(node.to_string());
        for next in edges.get(node).into_iter().flatten() {
            if let Some(found) = walk(next, edges, trail, done) {
                return Some(found);
            }
        }
        trail.pop();
        done.insert(node.to_string());
        None
    }
    let mut done = BTreeSet::new();
    edges.keys().find_map(|node| walk(node, edges, &mut Vec::new(), &mut done))
}

/// Folders in the flow's order; a top-level file is shared ground, below them all.
const FOLDERS: [&str; 5] = ["spice", "liberty", "fit", "path", "check"];

fn rank(top: &str) -> usize {
    FOLDERS.iter().position(|folder| *folder == top).map_or(0, |at| at + 1)
}

/// Every import of a later folder, such as `fit -> check` or `kit -> spice`;
/// shared files may import each other.
fn upward(folded: &Graph) -> Vec<String> {
    let mut found = Vec::new();
    for (from, targets) in folded {
        for to in targets {
            if rank(to) > rank(from) {
                found.push(format!("{from} -> {to}"));
            }
        }
    }
    found
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

fn made_up(files: &[(&str, &str)]) -> BTreeMap<String, String> {
    files.iter().map(|(module, text)| (module.to_string(), text.to_string())).collect()
}

#[test]
fn the_crate_has_no_import_circle() {
    let mut sources = BTreeMap::new();
    read_sources(&Path::new(env!("CARGO_MANIFEST_DIR")).join("src"), "", &mut sources);
    for folder in ["spice", "liberty", "fit", "path", "check"] {
        assert!(sources.contains_key(folder), "src/{folder}/mod.rs is missing");
    }
    let edges = graph(&sources).unwrap();
    assert_eq!(circle(&edges), None, "import circle between files");
    assert_eq!(circle(&folders(&edges)), None, "import circle between folders");

    let folded = folders(&edges);
    assert_eq!(upward(&folded), Vec::<String>::new(), "imports against the flow's order");
    assert!(folded["check"].contains("path") && folded["check"].contains("fit"), "{:?}", folded["check"]);
    assert!(folded["path"].contains("fit"), "{:?}", folded["path"]);
}

#[test]
fn grouped_trees_are_written_out() {
    let text = "use crate::fit::{bench::{self, Bench}, domain as found};\nlet x = super::writer::identifier(a);";
    let paths: Vec<String> = paths_in(text).unwrap().iter().map(|path| path.join("::")).collect();
    assert_eq!(paths, ["crate::fit::bench::self", "crate::fit::bench::Bench", "crate::fit::domain", "super::writer::identifier"]);
    assert!(paths_in("use std::path::Path; // not crate::").is_err());
    assert!(paths_in("use crate::fit::{bench, domain;").is_err());
}

#[test]
fn a_circle_between_two_files_is_named() {
    let sources = made_up(&[("a", "use crate::b::Thing;"), ("b", "fn f() { crate::a::g() }"), ("c", "use crate::a;")]);
    assert_eq!(circle(&graph(&sources).unwrap()), Some(vec!["a".into(), "b".into(), "a".into()]));
    let sources = made_up(&[("a", "use crate::b::Thing;"), ("b", "fn f() {}"), ("c", "use crate::{a, b};")]);
    assert_eq!(circle(&graph(&sources).unwrap()), None);
}

#[test]
fn a_circle_through_folders_is_named() {
    // no file imports itself back, but fit and check reach each other
    let sources = made_up(&[
        ("fit", ""),
        ("fit::report", "use crate::check::gate::BOUND;"),
        ("check", ""),
        ("check::gate", ""),
        ("check::paths", "use crate::fit::report;"),
    ]);
    let edges = graph(&sources).unwrap();
    assert_eq!(circle(&edges), None);
    assert_eq!(circle(&folders(&edges)), Some(vec!["check".into(), "fit".into(), "check".into()]));
}

#[test]
fn an_import_against_the_flow_is_named() {
    let folded: Graph = [("fit", vec!["spice", "kit"]), ("path", vec!["fit"]), ("kit", vec!["files"])]
        .into_iter()
        .map(|(from, targets)| (from.to_string(), targets.into_iter().map(str::to_string).collect()))
        .collect();
    assert!(upward(&folded).is_empty());
    let mut backwards = folded.clone();
    backwards.get_mut("fit").unwrap().insert("path".into());
    backwards.get_mut("kit").unwrap().insert("spice".into());
    assert_eq!(upward(&backwards), ["fit -> path", "kit -> spice"]);
}

#[test]
fn super_is_the_parent_outside_tests() {
    let sources = made_up(&[
        ("liberty", ""),
        ("liberty::merge", "use super::writer::identifier;\n#[cfg(test)]\nmod tests {\n    use super::*;\n}"),
        ("liberty::writer", "use super::merge;"),
    ]);
    let edges = graph(&sources).unwrap();
    assert_eq!(edges["liberty::merge"], BTreeSet::from(["liberty::writer".to_string()]));
    assert!(circle(&edges).is_some());
}

#[test]
fn tests_shared_with_the_crate_are_tests_too() {
    let sources = made_up(&[
        ("cell", ""),
        ("model_file", "use crate::cell::Arc;\n#[cfg(test)]\npub(crate) mod tests {\n    use super::*;\n}"),
    ]);
    let edges = graph(&sources).unwrap();
    assert_eq!(edges["model_file"], BTreeSet::from(["cell".to_string()]));
    let untested = made_up(&[("model_file", "pub(crate) mod tests {\n    use super::*;\n}")]);
    assert!(graph(&untested).unwrap_err().contains("super::* names no module"));
}

#[test]
fn a_path_to_no_module_fails() {
    let sources = made_up(&[("a", "use crate::nosuch::Thing;")]);
    let error = graph(&sources).unwrap_err();
    assert!(error.contains("crate::nosuch::Thing names no module"), "{error}");
}
