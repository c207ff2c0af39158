// ============================================================================
// merge.rs    per-cell libraries joined into one library
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Context, Result};

use super::writer::identifier;

// ----------------------------------------------------------------------------
// Layout
// ----------------------------------------------------------------------------

/// A library text cut into the header, the cell groups and the closing brace.
/// Each cell group runs from the start of its `cell` line to the end of the
/// line of its closing brace.
struct Layout<'a> {
    header: &'a str,
    cells: Vec<&'a str>,
}

fn layout(text: &str) -> Result<Layout<'_>> {
    let bytes = text.as_bytes();
    let line_of = |at: usize| 1 + bytes[..at].iter().filter(|&&b| b == b'\n').count();
    if let Some(at) = bytes.iter().position(|b| !b.is_ascii()) {
        bail!("line {}: character that is not ASCII", line_of(at));
    }
    let mut depth = 0usize;
    let mut cell: Option<usize> = None;
    let mut spans: Vec<(usize, usize)> = Vec::new();
    let mut closed = false;
    let mut at = 0;

    while at < bytes.len() {
        let b = bytes[at];
        let rest = &text[at..];

        // comments and strings
        if rest.starts_with("/*") {
            let Some(end) = rest.find("*/") else {
                bail!("line {}: comment is not closed", line_of(at));
            };
            at += end + 2;
            continue;
        }
        if rest.starts_with("//") {
            at += rest.find('\n').unwrap_or(rest.len());
            continue;
        }
        if b == b'"' {
            let Some(end) = rest[1..].find('"') else {
                bail!("line {}: string is not closed", line_of(at));
            };
            at += end + 2;
            continue;
        }
        if closed && !b.is_ascii_whitespace() {
            bail!("line {}: text after the end of the library", line_of(at));
        }

        // braces
        if b == b'{' {
            depth += 1;
        } else if b == b'}' {
            if depth == 0 {
                bail!("line {}: '}}' closes no group", line_of(at));
            }
            depth -= 1;
            if depth == 1 {
                if let Some(start) = cell.take() {
                    let end = if rest[1..].starts_with('\n') { at + 2 } else { at + 1 };
                    spans.push((start, end));
                    at = end;
                    continue;
                }
            }
            closed = depth == 0;
        }

        // words
        if b.is_ascii_alphanumeric() || b == b'_' {
            let length = rest.bytes().take_while(|c| c.is_ascii_alphanumeric() || *c == b'_').count();
            if depth == 1 && &rest[..length] == "cell" && cell.is_none() {
                let start = text[..at].rfind('\n').map_or(0, |k| k + 1);
                if !text[start..at].trim().is_empty() {
                    bail!("line {}: cell group does not begin its line", line_of(at));
                }
                if let Some(&(_, end)) = spans.last() {
                    if !text[end..start].trim().is_empty() {
                        bail!("line {}: text between cell groups", line_of(end));
                    }
                }
                cell = Some(start);
            } else if depth == 1 && !spans.is_empty() && cell.is_none() {
                bail!("line {}: library attribute after a cell group", line_of(at));
            }
            at += length;
            continue;
        }
        at += 1;
    }

    if !closed {
        bail!("library group is not closed");
    }
    let header = match spans.first() {
        Some(&(start, _)) => &text[..start],
        None => bail!("no cell group"),
    };
    Ok(Layout { header, cells: spans.iter().map(|&(start, end)| &text[start..end]).collect() })
}

/// The one cell group of a library text, from its `cell` line to its
/// closing brace and newline.
#[cfg(test)]
pub fn cell_group(text: &str) -> Result<&str> {
    match layout(text)?.cells.as_slice() {
        [one] => Ok(one),
        cells => bail!("library holds {} cell groups where one is expected", cells.len()),
    }
}

/// Every cell group of a library text, in order.
#[cfg(test)]
pub fn cell_groups(text: &str) -> Result<Vec<&str>> {
    Ok(layout(text)?.cells)
}

/// The name in `cell (name) {`.
pub fn cell_name(group: &str) -> Result<&str> {
    let line = group.lines().next().unwrap_or_default().trim();
    let name = line
        .strip_prefix("cell")
        .and_then(|rest| rest.trim_start().strip_prefix('('))
        .and_then(|rest| rest.split_once(')'))
        .map(|(name, _)| name.trim().trim_matches('"'));
    match name {
        Some(name) if !name.is_empty() => Ok(name),
        _ => bail!("cannot read the cell name from '{line}'"),
    }
}

/// The name in the first `library (name) {` line of a library text.
pub fn library_name(text: &str) -> Result<&str> {
    for line in text.lines().map(str::trim_start) {
        let Some(rest) = line.strip_prefix("library").map(str::trim_start) else { continue };
        let Some(inner) = rest.strip_prefix('(') else { continue };
        return match inner.split_once(')').map(|(name, _)| name.trim().trim_matches('"')) {
            Some(name) if !name.is_empty() => Ok(name),
            _ => bail!("cannot read the library name from '{line}'"),
        };
    }
    bail!("the text holds no library group")
}

/// The header around its `library (...) {` line.
fn split_header(header: &str) -> Result<(&str, &str)> {
    let mut start = 0;
    for line in header.split_inclusive('\n') {
        let trimmed = line.trim_start();
        if trimmed.strip_prefix("library").is_some_and(|rest| rest.trim_start().starts_with('(')) {
            return Ok((&header[..start], &header[start + line.len()..]));
        }
        start += line.len();
    }
    bail!("header has no library line")
}

// ----------------------------------------------------------------------------
// Merge
// ----------------------------------------------------------------------------

/// The groups that end a header: its `lu_table_template` groups by name and
/// its one `normalized_driver_waveform`.
struct Tail<'a> {
    templates: BTreeMap<&'a str, &'a str>,
    waveform: Option<&'a str>,
}

/// The header before its closing groups, and those groups.
fn split_tail(header: &str) -> Result<(&str, Tail<'_>)> {
    const TEMPLATE: &str = "  lu_table_template (";
    const WAVEFORM: &str = "  normalized_driver_waveform (";
    let mut tail = Tail { templates: BTreeMap::new(), waveform: None };
    let first = [TEMPLATE, WAVEFORM].iter().filter_map(|start| header.find(&format!("\n{start}"))).min();
    let Some(first) = first.map(|at| at + 1) else {
        return Ok((header, tail));
    };
    let mut rest = &header[first..];
    while !rest.is_empty() {
        let end = |kind: &str| rest.find("\n  }\n").map(|at| at + 5).ok_or_else(|| anyhow!("{kind} is not closed"));
        if let Some(named) = rest.strip_prefix(TEMPLATE) {
            let name = named.split(')').next().unwrap_or("");
            let end = end(&format!("lu_table_template ({name})"))?;
            if tail.templates.insert(name, &rest[..end]).is_some() {
                bail!("lu_table_template ({name}) is given twice");
            }
            rest = &rest[end..];
        } else if rest.starts_with(WAVEFORM) {
            let end = end("normalized_driver_waveform")?;
            if tail.waveform.replace(&rest[..end]).is_some() {
                bail!("normalized_driver_waveform is given twice");
            }
            rest = &rest[end..];
        } else {
            bail!("header holds other text after its lu_table_template and normalized_driver_waveform groups");
        }
    }
    Ok((&header[..first], tail))
}

/// One library named `library` from (cell, per-cell library text) pairs. The
/// headers must agree apart from the library line and their templates, which
/// the merged header holds once each. Every file must declare the same
/// driver waveform, which the merged header holds once after the templates.
/// Cell groups are copied unchanged, in the order given.
pub fn merge(library: &str, libraries: &[(String, String)]) -> Result<String> {
    let library = identifier("library", library)?;
    let Some((first_cell, first_text)) = libraries.first() else {
        bail!("no per-cell library to merge");
    };
    let first = layout(first_text).with_context(|| format!("{first_cell}.lib"))?;
    let (common, first_tail) = split_tail(first.header).with_context(|| format!("{first_cell}.lib"))?;
    let (before, after) = split_header(common).with_context(|| format!("{first_cell}.lib"))?;
    let waveform = first_tail
        .waveform
        .ok_or_else(|| anyhow!("{first_cell}.lib: declares no normalized_driver_waveform; write it again with walef liberty"))?;

    let mut templates: BTreeMap<&str, (&str, &str)> = BTreeMap::new();
    let mut groups = String::new();
    let mut seen = BTreeSet::new();
    for (cell, text) in libraries {
        let file = format!("{cell}.lib");
        let layout = layout(text).with_context(|| file.clone())?;
        let [group] = layout.cells.as_slice() else {
            bail!("{file}: holds {} cell groups where one is expected", layout.cells.len());
        };
        let name = cell_name(group).with_context(|| file.clone())?;
        if name != cell {
            bail!("{file}: holds cell {name}");
        }
        if !seen.insert(cell.as_str()) {
            bail!("{file}: cell {cell} is given twice");
        }

        // header check
        let (own, tail) = split_tail(layout.header).with_context(|| file.clone())?;
        let (head, rest) = split_header(own).with_context(|| file.clone())?;
        if head != before || rest != after {
            let line = first_difference(own, common);
            bail!("{file}: header differs from that of {first_cell}.lib at line {line}");
        }
        for (name, text) in tail.templates {
            match templates.get(name) {
                Some((held, from)) if *held != text => {
                    bail!("{file}: lu_table_template ({name}) differs from that of {from}.lib")
                }
                Some(_) => {}
                None => {
                    templates.insert(name, (text, cell.as_str()));
                }
            }
        }

        // one driver waveform for the library
        match tail.waveform {
            None => bail!("{file}: declares no normalized_driver_waveform; write it again with walef liberty"),
            Some(own) if own != waveform => {
                let line = first_difference(own, waveform);
                bail!(
                    "{file}: normalized_driver_waveform differs from that of {first_cell}.lib at its line {line}; \
                     a library has one driver edge, so write every cell's file again with one walef liberty run"
                )
            }
            Some(_) => {}
        }

        groups.push_str(group);
    }
    let mut merged = format!("{before}library ({library}) {{\n{after}");
    for (text, _) in templates.values() {
        merged.push_str(text);
    }
    merged.push_str(waveform);
    merged.push_str(&groups);
    merged.push_str("}\n");
    Ok(merged)
}

fn first_difference(a: &str, b: &str) -> usize {
    let mut a_lines = a.lines();
    let mut b_lines = b.lines();
    let mut line = 1;
    loop {
        match (a_lines.next(), b_lines.next()) {
            (Some(x), Some(y)) if x == y || x.trim_start().starts_with("library") => line += 1,
            _ => return line,
        }
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Sense;
    use crate::liberty::writer::tests::{header, io_header, level_up, oai, waveform};
    use crate::liberty::writer::{cell_library, DriverWaveform, Power};

    const WAVEFORM: &str = "  normalized_driver_waveform (t) {\n    index_1 (\"1, 2\");\n  }\n";

    fn library(name: &str, cell: &str, extra: &str) -> String {
        format!(
            "/* test header */\nlibrary ({name}) {{\n  time_unit : \"1ns\";\n{extra}  lu_table_template (t) {{\n    \
             index_1 (\"1, 2\");\n  }}\n{WAVEFORM}  cell ({cell}) {{\n    area : 1;\n    pin (A) {{\n      \
             function : \"{{}}\";\n    }}\n  }}\n}}\n"
        )
    }

    #[test]
    fn liberty_merge_copies_cell_groups() {
        let libraries = vec![
            ("inv_a".to_string(), library("walef_inv_a_tt", "inv_a", "")),
            ("nand_b".to_string(), library("walef_nand_b_tt", "nand_b", "")),
        ];
        let merged = merge("walef_sg13g2_tt", &libraries).unwrap();
        assert!(merged.contains("\nlibrary (walef_sg13g2_tt) {\n"));
        let groups = cell_groups(&merged).unwrap();
        assert_eq!(groups.len(), 2);
        for ((cell, text), group) in libraries.iter().zip(&groups) {
            assert_eq!(*group, cell_group(text).unwrap());
            assert_eq!(cell_name(group).unwrap(), cell);
        }
        assert!(cell_group(&libraries[0].1).unwrap().starts_with("  cell (inv_a) {\n"));
        assert!(cell_group(&libraries[0].1).unwrap().ends_with("\n  }\n"));
    }

    #[test]
    fn liberty_merge_header_differs() {
        let libraries = vec![
            ("inv_a".to_string(), library("walef_inv_a_tt", "inv_a", "")),
            ("nand_b".to_string(), library("walef_nand_b_tt", "nand_b", "  nom_voltage : 1.2;\n")),
        ];
        let error = format!("{:#}", merge("walef_sg13g2_tt", &libraries).unwrap_err());
        assert!(error.contains("nand_b.lib") && error.contains("line 4"), "{error}");
    }

    fn sized(name: &str, cell: &str, sizes: &[&str]) -> String {
        let templates: String =
            sizes.iter().map(|size| format!("  lu_table_template (delay_template_{size}) {{\n    index_1 (\"{size}\");\n  }}\n")).collect();
        format!("/* test header */\nlibrary ({name}) {{\n  time_unit : \"1ns\";\n{templates}{WAVEFORM}  cell ({cell}) {{\n    area : 1;\n  }}\n}}\n")
    }

    #[test]
    fn liberty_merge_keeps_each_template_once() {
        let libraries = vec![
            ("inv_a".to_string(), sized("walef_inv_a_tt", "inv_a", &["8x8"])),
            ("mux_b".to_string(), sized("walef_mux_b_tt", "mux_b", &["9x9"])),
            ("nand_c".to_string(), sized("walef_nand_c_tt", "nand_c", &["8x8"])),
        ];
        let merged = merge("walef_sg13g2_tt", &libraries).unwrap();
        assert_eq!(merged.matches("lu_table_template (delay_template_8x8)").count(), 1, "{merged}");
        assert_eq!(merged.matches("lu_table_template (delay_template_9x9)").count(), 1, "{merged}");
        assert!(merged.find("delay_template_9x9").unwrap() < merged.find("  cell (inv_a)").unwrap(), "{merged}");
        assert_eq!(cell_groups(&merged).unwrap().len(), 3);

        // the same name with another index
        let mut clash = libraries.clone();
        clash[2].1 = clash[2].1.replace("index_1 (\"8x8\")", "index_1 (\"8x9\")");
        let error = format!("{:#}", merge("walef_sg13g2_tt", &clash).unwrap_err());
        assert!(error.contains("nand_c.lib") && error.contains("delay_template_8x8") && error.contains("inv_a.lib"), "{error}");

        // a template given twice in one library
        let twice = vec![("inv_a".to_string(), sized("walef_inv_a_tt", "inv_a", &["8x8", "8x8"]))];
        assert!(format!("{:#}", merge("walef_sg13g2_tt", &twice).unwrap_err()).contains("given twice"));
    }

    /// The made-up oai21 cell under another name, written with `waveform`.
    fn written(cell: &str, waveform: &DriverWaveform) -> (String, String) {
        let mut fit = oai();
        fit.cell = cell.into();
        (cell.to_string(), cell_library(&header(), waveform, &fit, &format!("walef_{cell}_tt"), &Power::core(1.2)).unwrap())
    }

    #[test]
    fn liberty_merge_keeps_one_driver_waveform() {
        let libraries = vec![written("oai_a", &waveform()), written("oai_b", &waveform())];
        let merged = merge("walef_test_tt", &libraries).unwrap();
        assert_eq!(merged.matches("lu_table_template (driver_waveform_template)").count(), 1, "{merged}");
        assert_eq!(merged.matches("normalized_driver_waveform (").count(), 1, "{merged}");
        assert_eq!(merged.matches("driver_waveform_rise : \"walef_driver_edge\";").count(), 6, "{merged}");
        let at = |pattern: &str| merged.find(pattern).unwrap();
        assert!(at("lu_table_template (driver_waveform_template)") < at("normalized_driver_waveform ("));
        assert!(at("normalized_driver_waveform (") < at("  cell (oai_a)"));
        for ((_, text), group) in libraries.iter().zip(cell_groups(&merged).unwrap()) {
            assert_eq!(group, cell_group(text).unwrap());
        }
        let parsed = liberty_parser::parse_lib(&merged).unwrap_or_else(|error| panic!("{error:?}"));
        assert_eq!(parsed[0].iter_subgroups_of_type("normalized_driver_waveform").count(), 1);

        // another file's waveform at other slews of the same count
        let other = DriverWaveform { slews: vec![10e-12, 200e-12], ..waveform() };
        let clash = vec![libraries[0].clone(), written("oai_b", &other)];
        let error = format!("{:#}", merge("walef_test_tt", &clash).unwrap_err());
        assert!(
            error.contains("oai_b.lib") && error.contains("normalized_driver_waveform differs") && error.contains("oai_a.lib"),
            "{error}"
        );

        // at another count of slews its template differs as well
        let longer = DriverWaveform { slews: vec![10e-12, 50e-12, 100e-12], ..waveform() };
        let clash = vec![libraries[0].clone(), written("oai_b", &longer)];
        assert!(format!("{:#}", merge("walef_test_tt", &clash).unwrap_err()).contains("oai_b.lib"));

        // a file that declares none, first or later
        let start = libraries[1].1.find("  normalized_driver_waveform (").unwrap();
        let end = start + libraries[1].1[start..].find("\n  }\n").unwrap() + 5;
        let bare = ("oai_b".to_string(), format!("{}{}", &libraries[1].1[..start], &libraries[1].1[end..]));
        for order in [vec![libraries[0].clone(), bare.clone()], vec![bare.clone(), libraries[0].clone()]] {
            let error = format!("{:#}", merge("walef_test_tt", &order).unwrap_err());
            assert!(error.contains("oai_b.lib: declares no normalized_driver_waveform"), "{error}");
        }

        // one file that declares it twice
        let twice = library("a", "inv_a", WAVEFORM);
        let error = format!("{:#}", merge("walef_test_tt", &[("inv_a".to_string(), twice)]).unwrap_err());
        assert!(error.contains("given twice"), "{error}");
    }

    /// The made-up level shifter under another name, inverting or not.
    fn shifter(cell: &str, sense: Sense) -> (String, String) {
        let mut fit = level_up();
        fit.cell = cell.into();
        fit.arcs[0].arc.sense = sense;
        fit.outputs[0].function = if sense == Sense::NegativeUnate { "!i" } else { "i" }.into();
        let power = Power::level_shifter(1.2, 3.3);
        (cell.to_string(), cell_library(&io_header(), &waveform(), &fit, &format!("walef_{cell}_tt"), &power).unwrap())
    }

    #[test]
    fn liberty_merge_level_shifters() {
        let libraries = vec![shifter("level_up", Sense::PositiveUnate), shifter("level_up_inv", Sense::NegativeUnate)];
        let merged = merge("walef_io_tt", &libraries).unwrap();
        for map in ["voltage_map (vdd, 1.2);", "voltage_map (iovdd, 3.3);", "voltage_map (vss, 0);"] {
            assert_eq!(merged.matches(map).count(), 1, "{map}: {merged}");
        }
        for ((_, text), group) in libraries.iter().zip(cell_groups(&merged).unwrap()) {
            assert_eq!(group, cell_group(text).unwrap());
        }
        let parsed = liberty_parser::parse_lib(&merged).unwrap_or_else(|error| panic!("{error:?}"));
        for cell in ["level_up", "level_up_inv"] {
            let group = parsed[0].get_cell(cell).unwrap();
            assert_eq!(group.iter_subgroups_of_type("pg_pin").count(), 3, "{cell}");
            assert!(group.simple_attribute("level_shifter_type").is_some(), "{cell}");
        }

        // a core cell's header maps VDD and VSS, so it joins neither order
        let core = written("oai_a", &waveform());
        for (order, named) in [([libraries[0].clone(), core.clone()], "oai_a.lib"), ([core, libraries[0].clone()], "level_up.lib")] {
            let error = format!("{:#}", merge("walef_io_tt", &order).unwrap_err());
            assert!(error.contains(&format!("{named}: header differs")), "{error}");
        }
    }

    #[test]
    fn liberty_merge_bad_input() {
        let good = library("walef_inv_a_tt", "inv_a", "");
        assert!(merge("walef_sg13g2_tt", &[]).is_err());
        assert!(merge("walef_sg13g2_tt", &[("nand_b".into(), good.clone())]).is_err());
        assert!(cell_group(&good[..good.len() - 2]).is_err());
        assert!(cell_group(&good.replace("  cell (inv_a) {\n    area : 1;\n", "")).is_err());
        assert!(cell_group(&format!("{good}x")).is_err());
        assert!(cell_group(&good.replace("area : 1", "area : 1\u{b5}")).is_err());
    }

    #[test]
    fn library_names() {
        assert_eq!(library_name(&library("walef_sg13g2_ss", "inv_a", "")).unwrap(), "walef_sg13g2_ss");
        assert_eq!(library_name("library (\"quoted\") {\n}\n").unwrap(), "quoted");
        assert!(library_name("/* no group */\n").is_err());
        assert!(library_name("library ( ) {\n}\n").is_err());
        assert!(library_name("library (open {\n").is_err());
    }
}
