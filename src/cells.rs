// ============================================================================
// cells.rs    cells files and cell names
// ============================================================================

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};

const PREFIX: &str = "sg13g2_";

/// The kit name of a cell: inv_1 is sg13g2_inv_1.
pub fn full_name(name: &str) -> String {
    if name.starts_with(PREFIX) {
        name.to_string()
    } else {
        format!("{PREFIX}{name}")
    }
}

/// The cells of a cells file, or of a comma-separated list, as full names.
pub fn read(argument: &str) -> Result<Vec<String>> {
    let path = Path::new(argument);
    if path.is_file() {
        return read_file(path);
    }
    if path.exists() {
        bail!("cells file {argument} is not a file");
    }
    if argument.contains('/') || argument.ends_with(".txt") {
        bail!("cells file {argument} does not exist");
    }
    read_list(argument)
}

fn read_file(path: &Path) -> Result<Vec<String>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read cells file {}", path.display()))?;
    let mut cells = Cells::default();
    for (index, line) in text.lines().enumerate() {
        let at = format!("{}:{}", path.display(), index + 1);
        let content = line.split('#').next().unwrap_or("");
        let words: Vec<&str> = content.split_whitespace().collect();
        match words.as_slice() {
            [] => {}
            [name] => cells.add(name, &at, &format!("line {}", index + 1))?,
            _ => bail!("{at}: one cell a line, found {}", content.trim()),
        }
    }
    if cells.names.is_empty() {
        bail!("cells file {}: no cells", path.display());
    }
    Ok(cells.names)
}

fn read_list(argument: &str) -> Result<Vec<String>> {
    let mut cells = Cells::default();
    for (index, name) in argument.split(',').enumerate() {
        let at = format!("cell list {argument}, name {}", index + 1);
        let name = name.trim();
        if name.is_empty() {
            bail!("{at}: empty name");
        }
        cells.add(name, &at, &format!("name {}", index + 1))?;
    }
    Ok(cells.names)
}

// ----------------------------------------------------------------------------
// Names in order, with where each was read
// ----------------------------------------------------------------------------

#[derive(Default)]
struct Cells {
    names: Vec<String>,
    places: BTreeMap<String, String>,
}

impl Cells {
    fn add(&mut self, name: &str, at: &str, place: &str) -> Result<()> {
        if !name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_') {
            bail!("{at}: {name} is not a cell name (letters, digits and _ only)");
        }
        let full = full_name(name);
        if let Some(first) = self.places.get(&full) {
            bail!("{at}: cell {full} is listed twice, first at {first}");
        }
        self.places.insert(full.clone(), place.to_string());
        self.names.push(full);
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::files::Scratch;

    fn file(scratch: &Scratch, text: &str) -> String {
        let path = scratch.0.join("cells.txt");
        fs::write(&path, text).unwrap();
        path.to_str().unwrap().to_string()
    }

    fn error(argument: &str) -> String {
        match read(argument) {
            Ok(cells) => panic!("{argument} gave {cells:?}"),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn cells_full_name() {
        assert_eq!(full_name("inv_1"), "sg13g2_inv_1");
        assert_eq!(full_name("sg13g2_nand2_1"), "sg13g2_nand2_1");
    }

    #[test]
    fn cells_list() {
        assert_eq!(read("inv_1, nand2_1,sg13g2_nor2_1").unwrap(), ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]);
        assert_eq!(read("a221oi_1").unwrap(), ["sg13g2_a221oi_1"]);
        assert!(error("inv_1,,nand2_1").contains("name 2: empty name"));
        assert!(error("inv_1,nand2-1").contains("nand2-1 is not a cell name"));
        assert!(error("inv_1,sg13g2_inv_1").contains("listed twice, first at name 1"));
    }

    #[test]
    fn cells_file() {
        let scratch = Scratch::new("cells");
        let path = file(&scratch, "# inverters\ninv_1\n\n  nand3_1   # three inputs\nsg13g2_xnor2_1\n");
        assert_eq!(read(&path).unwrap(), ["sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_xnor2_1"]);
    }

    #[test]
    fn cells_missing_file() {
        let scratch = Scratch::new("cells");
        let path = scratch.0.join("none");
        let message = error(path.to_str().unwrap());
        assert!(message.contains("does not exist") && message.contains("none"), "{message}");
        let message = error("walef_no_such_cells.txt");
        assert!(message.contains("walef_no_such_cells.txt does not exist"), "{message}");
    }

    #[test]
    fn cells_no_cells() {
        let scratch = Scratch::new("cells");
        for text in ["", "\n\n", "# none yet\n   # still none\n"] {
            let path = file(&scratch, text);
            let message = error(&path);
            assert!(message.contains(&path) && message.contains("no cells"), "{message}");
        }
    }

    #[test]
    fn cells_garbled_line() {
        let scratch = Scratch::new("cells");
        let path = file(&scratch, "inv_1\nnand2_1 nor2_1\n");
        let message = error(&path);
        assert!(message.contains(&format!("{path}:2: one cell a line")), "{message}");
        let path = file(&scratch, "inv_1\n\nnand2.1\n");
        let message = error(&path);
        assert!(message.contains(&format!("{path}:3: nand2.1 is not a cell name")), "{message}");
    }

    #[test]
    fn cells_listed_twice() {
        let scratch = Scratch::new("cells");
        let path = file(&scratch, "inv_1\nnand2_1\nsg13g2_inv_1\n");
        let message = error(&path);
        assert!(message.contains(&format!("{path}:3: cell sg13g2_inv_1 is listed twice, first at line 1")), "{message}");
    }
}
