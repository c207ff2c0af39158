// ============================================================================
// misses.rs    misses of a fit against the pending list
// ============================================================================

use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{bail, Context, Result};

/// Checks and project parts that judge accuracy, which may never stand pending.
const ACCURACY: [&str; 7] = ["arcs", "reference", "unseen", "paths", "median", "accuracy", "kit-median"];

#[derive(Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// Rows of a pending list: a key, then its reason. `#` starts a comment.
pub fn parse_pending(text: &str, source: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("{source}:{}: row {key} gives no reason", index + 1);
        }
        if !key.contains(':') {
            bail!("{source}:{}: {key} is no key (NAME:CHECK or PROJECT:PART)", index + 1);
        }
        if rows.iter().any(|row: &Row| row.key == key) {
            bail!("{source}:{}: row {key} is listed twice", index + 1);
        }
        rows.push(Row { line: index + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// The key of each line of misses.txt; `#` starts a comment line.
pub fn parse_misses(text: &str, source: &str) -> Result<Vec<String>> {
    let mut keys = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = line.split_once(' ') else {
            bail!("{source}:{}: a miss gives no measured error", index + 1);
        };
        if !key.contains(':') || reason.trim().is_empty() {
            bail!("{source}:{}: garbled miss {line}", index + 1);
        }
        keys.push(key.to_string());
    }
    Ok(keys)
}

/// The check or part that a key names: CHECK of walef:CHECK:ITEM, PART of project:PART.
fn part(key: &str) -> &str {
    let mut fields = key.split(':');
    let _owner = fields.next();
    fields.next().unwrap_or("")
}

fn covers(pattern: &str, key: &str) -> bool {
    match pattern.split_once('*') {
        Some((head, tail)) => key.len() >= head.len() + tail.len() && key.starts_with(head) && key.ends_with(tail),
        None => pattern == key,
    }
}

/// Every fault of the comparison, empty where the list and the misses agree.
pub fn compare(rows: &[Row], misses: &[String], corner: &str, fitted: &BTreeSet<String>) -> Vec<String> {
    let mut faults = Vec::new();

    for row in rows {
        let name = part(&row.key);
        if ACCURACY.iter().any(|check| name == *check) {
            faults.push(format!("line {}: {} names an accuracy check, which may never stand pending", row.line, row.key));
        }
    }

    for miss in misses {
        if !rows.iter().any(|row| covers(&row.key, miss)) {
            faults.push(format!("{miss} misses its bound but the pending list does not name it"));
        }
    }

    // At a corner fitted from a sample, a row of a cell outside it is not judged.
    for row in rows {
        let key = &row.key;
        let this_corner = key.split('/').nth(1) == Some(corner);
        let cell = |prefix: &str| key.strip_prefix(prefix).and_then(|rest| rest.split('/').next());
        let of_fitted_cell = match (cell("arc:"), cell("walef:liberty:")) {
            (Some(name), _) => fitted.contains(name),
            (None, Some(name)) => key.ends_with("/present") && fitted.contains(name),
            (None, None) => false,
        };
        if this_corner && of_fitted_cell && !misses.iter().any(|miss| covers(key, miss)) {
            faults.push(format!("line {}: {key} now passes, so its row must go", row.line));
        }
    }
    faults
}

pub fn run(build: &Path, corner: &str, pending: &Path) -> Result<()> {
    let pending_text =
        std::fs::read_to_string(pending).with_context(|| format!("cannot read the pending list {}", pending.display()))?;
    let rows = parse_pending(&pending_text, &pending.display().to_string())?;
    let folder = build.join(corner);
    let misses_path = folder.join("misses.txt");
    let misses_text = std::fs::read_to_string(&misses_path)
        .with_context(|| format!("cannot read {} (run walef fit first)", misses_path.display()))?;
    let misses = parse_misses(&misses_text, &misses_path.display().to_string())?;
    let fitted: BTreeSet<String> = crate::cell::read_fits(&folder)?.into_iter().map(|fit| fit.cell).collect();

    let faults = compare(&rows, &misses, corner, &fitted);
    println!("{} misses at {corner}, {} pending rows", misses.len(), rows.len());
    if !faults.is_empty() {
        bail!(
            "{} faults between {} and {}:\n  {}",
            faults.len(),
            misses_path.display(),
            pending.display(),
            faults.join("\n  ")
        );
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn fitted() -> BTreeSet<String> {
        ["sg13g2_inv_1", "sg13g2_nand3_1"].iter().map(|name| name.to_string()).collect()
    }

    const LIST: &str = "# open items\n\
        walef:liberty:sg13g2_buf_8/tt/present  not characterised yet\n\
        arc:sg13g2_nand3_1/tt/A>Y[B=1,C=1]/rise  slew 5.2 %\n\
        walef-spec:devices  not built yet\n";

    #[test]
    fn agreeing_lists_pass() {
        let rows = parse_pending(LIST, "list").unwrap();
        let misses = vec!["arc:sg13g2_nand3_1/tt/A>Y[B=1,C=1]/rise".to_string()];
        assert!(compare(&rows, &misses, "tt", &fitted()).is_empty());
    }

    #[test]
    fn unlisted_miss_fails() {
        let rows = parse_pending(LIST, "list").unwrap();
        let misses = vec![
            "arc:sg13g2_nand3_1/tt/A>Y[B=1,C=1]/rise".to_string(),
            "arc:sg13g2_nand3_1/tt/B>Y[A=1,C=1]/fall".to_string(),
        ];
        let faults = compare(&rows, &misses, "tt", &fitted());
        assert_eq!(faults.len(), 1, "{faults:?}");
        assert!(faults[0].contains("B>Y"));
    }

    #[test]
    fn listed_miss_that_passes_fails() {
        let rows = parse_pending(LIST, "list").unwrap();
        let faults = compare(&rows, &[], "tt", &fitted());
        assert_eq!(faults.len(), 1, "{faults:?}");
        assert!(faults[0].contains("now passes"));
    }

    #[test]
    fn fitted_cell_row_that_passes_fails() {
        let text = "walef:liberty:sg13g2_nand3_1/tt/present  left out\n";
        let rows = parse_pending(text, "list").unwrap();
        assert_eq!(compare(&rows, &[], "tt", &fitted()).len(), 1);
        let missed = vec!["walef:liberty:sg13g2_nand3_1/tt/present".to_string()];
        assert!(compare(&rows, &missed, "tt", &fitted()).is_empty());
    }

    #[test]
    fn rows_of_other_corners_stand() {
        let text = "arc:sg13g2_inv_1/ss/A>Y/rise  not built at ss\nwalef:liberty:ss/present  later release\n";
        let rows = parse_pending(text, "list").unwrap();
        assert!(compare(&rows, &[], "tt", &fitted()).is_empty());
    }

    #[test]
    fn accuracy_rows_fail() {
        for key in ["walef:arcs", "walef:arcs:sg13g2_inv_1/tt/delay/A-Y/rise", "walef:reference", "walef-spec:paths", "walef-spec:unseen"] {
            let rows = parse_pending(&format!("{key}  not met\n"), "list").unwrap();
            assert_eq!(compare(&rows, &[], "tt", &fitted()).len(), 1, "{key}");
        }
    }

    fn sample() -> BTreeSet<String> {
        ["sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_xnor2_1", "sg13g2_buf_8"].iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn listed_misses_outside_the_sample_stand() {
        let text = "arc:sg13g2_a221oi_1/ss/A1>Y[A2=1,B1=0,B2=0,C1=0]/rise  slew 5.1 %\n\
                    walef:liberty:sg13g2_mux2_1/ss/present  no group met the bound\n";
        let rows = parse_pending(text, "list").unwrap();
        assert!(compare(&rows, &[], "ss", &sample()).is_empty());

        // the same rows judged against the whole library's fit
        let mut whole = sample();
        whole.extend(["sg13g2_a221oi_1".to_string(), "sg13g2_mux2_1".to_string()]);
        assert_eq!(compare(&rows, &[], "ss", &whole).len(), 2);

        // a miss of a sample cell is still named
        let misses = vec!["arc:sg13g2_nand3_1/ss/A>Y[B=1,C=1]/rise".to_string()];
        let faults = compare(&rows, &misses, "ss", &sample());
        assert_eq!(faults.len(), 1, "{faults:?}");
        assert!(faults[0].starts_with("arc:sg13g2_nand3_1/ss/A>Y"), "{faults:?}");
    }

    #[test]
    fn pending_rows_against_a_committed_miss_list_in_both_directions() {
        let mut whole = sample();
        whole.insert("sg13g2_a221oi_1".to_string());
        let list = vec!["arc:sg13g2_a221oi_1/ff/B1>Y[A1=0,A2=0,B2=1,C1=0]/fall".to_string()];
        let row = "arc:sg13g2_a221oi_1/ff/B1>Y[A1=0,A2=0,B2=1,C1=0]/fall  delay 4.9 %\n";

        // agreeing
        let rows = parse_pending(row, "list").unwrap();
        assert!(compare(&rows, &list, "ff", &whole).is_empty());

        // a row the committed list lacks
        let faults = compare(&rows, &[], "ff", &whole);
        assert!(faults.len() == 1 && faults[0].contains("now passes"), "{faults:?}");

        // a committed miss the rows lack
        let faults = compare(&[], &list, "ff", &whole);
        assert!(faults.len() == 1 && faults[0].contains("does not name it"), "{faults:?}");
    }

    /// Every corner's rows of signoff/pending against the miss list that
    /// `make libraries` committed beside its whole library.
    #[test]
    fn committed_miss_lists_match_the_pending_list() {
        let project = Path::new(env!("CARGO_MANIFEST_DIR"));
        let pending = std::fs::read_to_string(project.join("signoff/pending")).unwrap();
        let rows = parse_pending(&pending, "signoff/pending").unwrap();
        let whole: BTreeSet<String> = crate::cells::read(&project.join("tests/cases/cells.txt").display().to_string()).unwrap().into_iter().collect();
        for corner in ["tt", "ss", "ff"] {
            let path = project.join("lib/misses").join(format!("{corner}.txt"));
            let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
            let misses = parse_misses(&text, &path.display().to_string()).unwrap();
            let faults = compare(&rows, &misses, corner, &whole);
            assert!(faults.is_empty(), "signoff/pending against {}:\n  {}", path.display(), faults.join("\n  "));
        }
    }

    #[test]
    fn wildcard_rows_cover() {
        assert!(covers("arc:sg13g2_a221oi_1/tt/*", "arc:sg13g2_a221oi_1/tt/C1>Y/rise"));
        assert!(!covers("arc:sg13g2_a221oi_1/tt/*", "arc:sg13g2_mux2_1/tt/S>X/rise"));
    }

    #[test]
    fn garbled_lists_fail() {
        assert!(parse_pending("walef-spec:devices\n", "list").is_err());
        assert!(parse_pending("devices not built\n", "list").is_err());
        assert!(parse_pending("a:b one\na:b two\n", "list").is_err());
        assert!(parse_misses("arc:x/tt/A>Y/rise\n", "misses").is_err());
        assert!(parse_misses("garbled line\n", "misses").is_err());
        assert_eq!(parse_misses("# generated\narc:x/tt/A>Y/rise delay 5 %\n", "misses").unwrap(), vec!["arc:x/tt/A>Y/rise"]);
    }
}
