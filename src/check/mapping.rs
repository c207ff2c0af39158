// ============================================================================
// mapping.rs    Yosys and ABC mapping with a SAT proof
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde_json::Value;

use crate::files;
use crate::liberty::merge::cell_name;
use crate::tool::{self, canonical, tcl_word};

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Scripts that the run files source, in the Tcl folder.
const MAP_SCRIPT: &str = "map.tcl";
const PROVE_SCRIPT: &str = "prove.tcl";

/// Run files, logs and results in the run folder.
const MAP_RUN: &str = "map";
const PROVE_RUN: &str = "prove";
const VERILOG: &str = "mapped.v";
const JSON: &str = "mapped.json";
const STAT: &str = "stat.json";

/// ABC hangs where TMPDIR is long and TERM is unset or dumb, so every run
/// gets a short TMPDIR. ABC also keeps its converted libraries there.
const TMPDIR: &str = "/tmp";

/// Warnings of a good run. ABC's default script runs scorr and dretime,
/// which look for registers and warn when the network has none. Any other
/// warning fails the step.
const HARMLESS: &[&str] = &["ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\")."];

/// Outcome lines of `sat -prove-asserts`.
const PROVED: &str = "SAT proof finished - no model found: SUCCESS!";
const DISPROVED: &str = "SAT proof finished - model found: FAIL!";

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

/// A design mapped onto the library and proved equal to its RTL.
#[derive(Clone, Debug)]
pub struct Mapped {
    /// Instances by library cell.
    pub cells: BTreeMap<String, usize>,
    /// Square micrometres, from the library's cell areas.
    pub area: f64,
    pub verilog: PathBuf,
    pub json: PathBuf,
    /// The proof's outcome with the size of its problem.
    pub proof: String,
    /// Harmless warnings of both runs, as logged.
    pub warnings: Vec<String>,
}

/// The outcome of one proof and the harmless warnings of its run.
#[derive(Clone, Debug)]
pub struct Proof {
    pub outcome: String,
    pub warnings: Vec<String>,
}

// ----------------------------------------------------------------------------
// Logs
// ----------------------------------------------------------------------------

/// Yosys's own count at the end of a run, such as `Warnings: 2 unique messages, 2 total`.
fn is_warning_count(line: &str) -> bool {
    line.strip_prefix("Warnings: ")
        .and_then(|rest| rest.split_once(" unique messages, "))
        .is_some_and(|(unique, total)| unique.parse::<usize>().is_ok() && total.strip_suffix(" total").is_some())
}

/// The harmless warnings of a Yosys log, in order. A line holding ERROR, or a
/// warning that is not known to be harmless, is an error.
pub fn read_log(text: &str) -> Result<Vec<String>> {
    let mut warnings = Vec::new();
    for (row, line) in (1..).zip(text.lines()) {
        let line = line.trim();
        if line.contains("ERROR") {
            bail!("Yosys reported on line {row}: {line}");
        }
        let lower = line.to_ascii_lowercase();
        if !(lower.contains("warning:") || lower.contains("warnings:")) || is_warning_count(line) {
            continue;
        }
        if !HARMLESS.contains(&line) {
            bail!("Yosys warned on line {row}: {line}");
        }
        warnings.push(line.to_string());
    }
    Ok(warnings)
}

/// The input values of the counterexample that `sat -show-ports` prints
/// after a failed proof, such as `a=8 b=7 cin=0`.
fn counterexample(text: &str) -> String {
    let table = text.lines().skip_while(|line| !line.trim_start().starts_with("Signal Name")).skip(1);
    let values: Vec<String> = table
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .take_while(|words| !words.is_empty())
        .filter_map(|words| match words.as_slice() {
            [name, decimal, ..] => name.strip_prefix("\\in_").map(|name| format!("{name}={decimal}")),
            _ => None,
        })
        .collect();
    values.join(" ")
}

/// The outcome line of a proof with the size of its problem, such as
/// `SAT proof finished - no model found: SUCCESS! (550 variables, 1413 clauses)`.
pub fn read_proof(text: &str) -> Result<String> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    if lines.contains(&DISPROVED) {
        let found = counterexample(text);
        let at = if found.is_empty() { String::new() } else { format!(" at {found}") };
        bail!("the proof failed: the mapped netlist differs from the RTL{at}");
    }
    match lines.iter().filter(|line| **line == PROVED).count() {
        0 => bail!("the proof was not decided: the log holds no '{PROVED}'"),
        1 => {}
        count => bail!("the log holds {count} proofs where one is expected"),
    }
    let problems: Vec<&str> = lines
        .iter()
        .filter_map(|line| line.strip_prefix("Solving problem with ").and_then(|rest| rest.strip_suffix("..")))
        .collect();
    let [problem] = problems.as_slice() else {
        bail!("the log gives {} SAT problems where one is expected", problems.len());
    };
    let size = problem.replace(" and ", ", ");
    Ok(format!("{PROVED} ({size})"))
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

/// Names of the cell groups of a Liberty library.
pub fn library_cells(text: &str) -> Result<BTreeSet<String>> {
    let mut cells = BTreeSet::new();
    for line in text.lines().map(str::trim_start) {
        if !line.strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('(')) {
            continue;
        }
        let name = cell_name(line)?;
        if !cells.insert(name.to_string()) {
            bail!("the library holds cell {name} twice");
        }
    }
    if cells.is_empty() {
        bail!("the library holds no cell group");
    }
    Ok(cells)
}

/// Instances by cell type in the top module of a Yosys JSON netlist.
pub fn netlist_cells(text: &str, top: &str) -> Result<BTreeMap<String, usize>> {
    let netlist: Value = serde_json::from_str(text).context("the netlist is not JSON")?;
    let module = netlist
        .get("modules")
        .and_then(|modules| modules.get(top))
        .ok_or_else(|| anyhow!("the netlist has no module {top}"))?;
    let mut cells = BTreeMap::new();
    let instances = module.get("cells").and_then(Value::as_object).ok_or_else(|| anyhow!("module {top} has no cells"))?;
    for (name, instance) in instances {
        let kind = instance.get("type").and_then(Value::as_str).ok_or_else(|| anyhow!("instance {name} has no type"))?;
        *cells.entry(kind.to_string()).or_insert(0) += 1;
    }
    Ok(cells)
}

/// Instances by cell type and the area of the top module, from `stat -json -liberty`.
pub fn stat_cells(text: &str, top: &str) -> Result<(BTreeMap<String, usize>, f64)> {
    let stat: Value = serde_json::from_str(text).context("the statistics are not JSON")?;
    let module = stat
        .get("modules")
        .and_then(|modules| modules.get(format!("\\{top}")).or_else(|| modules.get(top)))
        .ok_or_else(|| anyhow!("the statistics have no module {top}"))?;
    let count = |value: &Value| value.as_u64().and_then(|count| usize::try_from(count).ok());
    let types = module
        .get("num_cells_by_type")
        .and_then(Value::as_object)
        .ok_or_else(|| anyhow!("the statistics of {top} give no cells by type"))?;
    let mut cells = BTreeMap::new();
    for (kind, value) in types {
        let found = count(value).ok_or_else(|| anyhow!("the count of {kind} is not a whole number"))?;
        cells.insert(kind.clone(), found);
    }
    let total = module.get("num_cells").and_then(count).ok_or_else(|| anyhow!("the statistics of {top} give no cell count"))?;
    if cells.values().sum::<usize>() != total {
        bail!("the statistics of {top} give {total} cells but {} by type", cells.values().sum::<usize>());
    }
    let area = module.get("area").and_then(Value::as_f64).ok_or_else(|| anyhow!("the statistics of {top} give no area"))?;
    Ok((cells, area))
}

/// Every instance must be of a library cell.
pub fn check_cells(cells: &BTreeMap<String, usize>, library: &BTreeSet<String>) -> Result<()> {
    let strangers: Vec<String> =
        cells.iter().filter(|(kind, _)| !library.contains(*kind)).map(|(kind, count)| format!("{count} {kind}")).collect();
    if !strangers.is_empty() {
        bail!("the netlist holds cells that are not in the library: {}", strangers.join(", "));
    }
    if cells.is_empty() {
        bail!("the netlist holds no cell");
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

fn identifier(top: &str) -> Result<&str> {
    let mut chars = top.chars();
    let leading = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !leading || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("top module '{top}' is not a plain Verilog identifier");
    }
    Ok(top)
}

/// One finished Yosys run and its kept log.
struct Run {
    output: tool::Output,
    file: String,
}

impl Run {
    /// The harmless warnings of a run that ended well.
    fn finished(&self) -> Result<Vec<String>> {
        self.output.ended_well("yosys", &self.file, |line| line.contains("ERROR"))?;
        read_log(&self.output.text).with_context(|| format!("yosys run {}: see {}", self.file, self.output.log.display()))
    }
}

/// Writes `<name>.tcl`, which sets each setting and sources the script, runs
/// Yosys on it in the folder and keeps its output in `<name>.log`.
fn run(program: &str, folder: &Path, name: &str, settings: &[(&str, String)], script: &Path) -> Result<Run> {
    let file = format!("{name}.tcl");
    let log = format!("{name}.log");
    files::remove(&folder.join(&log))?;

    let mut text = format!("# walef yosys run: {name}\n");
    for (setting, value) in settings {
        let _ = writeln!(text, "set {setting:<8} {value}");
    }
    let _ = writeln!(text, "source {}", tcl_word(script)?);
    files::write(&folder.join(&file), &text)?;

    let output = tool::run("yosys", program, &["-Q", "-c", &file], folder, &log, &[("TMPDIR", TMPDIR)])?;
    Ok(Run { output, file })
}

fn read_output(folder: &Path, name: &str) -> Result<(PathBuf, String)> {
    let path = folder.join(name);
    let text = fs::read_to_string(&path).with_context(|| format!("yosys wrote no {}", path.display()))?;
    Ok((path, text))
}

/// Proves the netlist `gate` equal to the RTL `gold`, both with top module
/// `top`, by SAT on a miter, with the cells read as logic from the library.
/// The run files go into `folder` as prove.tcl and prove.log.
pub fn prove(program: &str, tcl_folder: &Path, folder: &Path, liberty: &Path, gold: &Path, gate: &Path, top: &str) -> Result<Proof> {
    let script = canonical(&tcl_folder.join(PROVE_SCRIPT), "the proof script")?;
    let settings = [
        ("library", tcl_word(&canonical(liberty, "the Liberty library")?)?),
        ("gold", tcl_word(&canonical(gold, "the RTL")?)?),
        ("gate", tcl_word(&canonical(gate, "the mapped netlist")?)?),
        ("top", identifier(top)?.to_string()),
    ];
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let run = run(program, folder, PROVE_RUN, &settings, &script)?;
    let see = || format!("proof of {} against {}: see {}", gate.display(), gold.display(), run.output.log.display());

    // A failed proof ends the run with an error, so its own message comes first.
    if run.output.text.lines().any(|line| line.trim() == DISPROVED) {
        let error = read_proof(&run.output.text).err().unwrap_or_else(|| anyhow!("the proof failed"));
        return Err(error.context(see()));
    }
    let warnings = run.finished()?;
    let outcome = read_proof(&run.output.text).with_context(see)?;
    Ok(Proof { outcome, warnings })
}

/// Maps the RTL `rtl` with top module `top` onto the library by Yosys and
/// ABC, checks that only library cells remain and proves the netlist equal
/// to the RTL. Run files, logs and results go into `folder`.
pub fn map(program: &str, tcl_folder: &Path, folder: &Path, liberty: &Path, rtl: &Path, top: &str) -> Result<Mapped> {
    let script = canonical(&tcl_folder.join(MAP_SCRIPT), "the mapping script")?;
    let library_path = canonical(liberty, "the Liberty library")?;
    let library_text =
        fs::read_to_string(&library_path).with_context(|| format!("cannot read {}", library_path.display()))?;
    let library = library_cells(&library_text).with_context(|| format!("Liberty library {}", library_path.display()))?;

    // stale results
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    for name in [VERILOG, JSON, STAT] {
        files::remove(&folder.join(name))?;
    }

    // mapping
    let settings = [
        ("library", tcl_word(&library_path)?),
        ("rtl", tcl_word(&canonical(rtl, "the RTL")?)?),
        ("top", identifier(top)?.to_string()),
        ("verilog", VERILOG.to_string()),
        ("json", JSON.to_string()),
        ("stat", STAT.to_string()),
    ];
    let run = run(program, folder, MAP_RUN, &settings, &script)?;
    let mut warnings = run.finished()?;
    let see = || format!("yosys run {}: see {}", run.file, run.output.log.display());

    // results
    let (verilog, _) = read_output(folder, VERILOG)?;
    let (json, netlist) = read_output(folder, JSON)?;
    let (_, stat) = read_output(folder, STAT)?;
    let cells = netlist_cells(&netlist, top).with_context(|| format!("netlist {}", json.display()))?;
    check_cells(&cells, &library).with_context(|| format!("netlist {}", json.display()))?;
    let (counted, area) = stat_cells(&stat, top).with_context(|| format!("statistics {}", folder.join(STAT).display()))?;
    if counted != cells {
        return Err(anyhow!("the statistics count {counted:?} but the netlist holds {cells:?}")).with_context(see);
    }

    // proof
    let proof = prove(program, tcl_folder, folder, &library_path, rtl, &verilog, top)?;
    warnings.extend(proof.warnings);
    Ok(Mapped { cells, area, verilog, json, proof: proof.outcome, warnings })
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{made_up_arc, made_up_fit, EdgeFit, FitFile, InputPin, Sense};
    use crate::files::Scratch;
    use crate::liberty::{cell_library, merge, Power};
    use crate::liberty::writer::tests::{header, waveform, worst};
    use crate::model::{delay_line, slew_square};

    // ------------------------------------------------------------------------
    // Made-up library
    // ------------------------------------------------------------------------

    /// Delay c0 + c1 C + 0.1 s and output slew sqrt(100 + 9 C^2) (ps, fF).
    fn edge(c0: f64, c1: f64) -> EdgeFit {
        EdgeFit { delay: delay_line(c0, c1, 0.1), slew: slew_square(100.0, 9.0), delay_worst: worst(), slew_worst: worst(), accepted: true }
    }

    /// A made-up cell with output Y and every pin at 2 fF, its delays scaled
    /// by `scale`. Arcs as (pin, sense, side).
    fn cell(name: &str, function: &str, area: f64, scale: f64, arcs: &[(&str, Sense, &[(&str, bool)])]) -> FitFile {
        let mut pins: Vec<&str> = arcs.iter().map(|(pin, _, _)| *pin).collect();
        pins.dedup();
        let inputs = pins.iter().map(|pin| InputPin { name: pin.to_string(), rise_capacitance: 2e-15, fall_capacitance: 2e-15 }).collect();
        let arcs = arcs
            .iter()
            .map(|(pin, sense, side)| made_up_arc(pin, *sense, side, edge(8.0 * scale, 3.0 * scale), edge(6.0 * scale, 2.5 * scale), 2e-15))
            .collect();
        let mut fit = made_up_fit(name, inputs, function, arcs);
        fit.area = area;
        fit
    }

    fn inverter() -> FitFile {
        cell("sg13g2_inv_1", "!A", 5.4432, 1.0, &[("A", Sense::NegativeUnate, &[])])
    }

    fn buffer() -> FitFile {
        cell("sg13g2_buf_1", "A", 7.2576, 1.8, &[("A", Sense::PositiveUnate, &[])])
    }

    fn nand2() -> FitFile {
        let negative = Sense::NegativeUnate;
        cell("sg13g2_nand2_1", "!A | !B", 7.2576, 1.3, &[("A", negative, &[("B", true)]), ("B", negative, &[("A", true)])])
    }

    fn nor2() -> FitFile {
        let negative = Sense::NegativeUnate;
        cell("sg13g2_nor2_1", "!A&!B", 7.2576, 1.6, &[("A", negative, &[("B", false)]), ("B", negative, &[("A", false)])])
    }

    fn xnor2() -> FitFile {
        let (positive, negative) = (Sense::PositiveUnate, Sense::NegativeUnate);
        cell(
            "sg13g2_xnor2_1",
            "(A&B) | (!A&!B)",
            14.5152,
            2.2,
            &[
                ("A", negative, &[("B", false)]),
                ("A", positive, &[("B", true)]),
                ("B", negative, &[("A", false)]),
                ("B", positive, &[("A", true)]),
            ],
        )
    }

    /// The merged library of made-up cells, written by walef's own writer.
    fn library(fits: &[FitFile]) -> String {
        let power = Power::core(1.2);
        let libraries: Vec<(String, String)> = fits
            .iter()
            .map(|fit| (fit.cell.clone(), cell_library(&header(), &waveform(), fit, &format!("walef_{}_tt", fit.cell), &power).unwrap()))
            .collect();
        merge::merge("walef_test_tt", &libraries).unwrap()
    }

    fn source(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn message<T: std::fmt::Debug>(outcome: Result<T>) -> String {
        format!("{:#}", outcome.unwrap_err())
    }

    fn write(folder: &Path, name: &str, text: &str) -> PathBuf {
        let path = folder.join(name);
        fs::write(&path, text).unwrap();
        path
    }

    /// The five made-up cells that the adder maps onto.
    fn adder_cells() -> Vec<FitFile> {
        vec![inverter(), buffer(), nand2(), nor2(), xnor2()]
    }

    // ------------------------------------------------------------------------
    // Logs
    // ------------------------------------------------------------------------

    const LOG: &str = "\
4.1. Extracting gate netlist of module `\\adder' to `<abc-temp-dir>/input.blif'..
ABC: + scorr
ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").
ABC: + dc2

7. Executing SAT pass (solving SAT problems in the circuit).
Using SAT solver `minisat`.
Imported 128 cells to SAT database.

Solving problem with 550 variables and 1413 clauses..
SAT proof finished - no model found: SUCCESS!

End of script. Logfile hash: 8fcdd965bb, time: 0.07s, user: 0.06s, system: 0.02s, MEM: 32.76 MB peak
";

    const FAILED: &str = "\
Solving problem with 552 variables and 1419 clauses..
ERROR: Called with -verify and proof did fail!
SAT proof finished - model found: FAIL!

  Signal Name             Dec       Hex           Bin
  --------------- ----------- --------- -------------
  \\in_a                     8         8          1000
  \\in_b                     7         7          0111
  \\in_cin                   0         0             0
  \\trigger                  1         1             1

";

    #[test]
    fn mapping_log_good() {
        assert_eq!(read_log(LOG).unwrap(), vec![HARMLESS[0].to_string()]);
        assert_eq!(read_proof(LOG).unwrap(), "SAT proof finished - no model found: SUCCESS! (550 variables, 1413 clauses)");
        let counted = format!("{LOG}Warnings: 1 unique messages, 1 total\n");
        assert_eq!(read_log(&counted).unwrap().len(), 1);
    }

    #[test]
    fn mapping_log_errors() {
        let error = format!("{LOG}ERROR: ABC failed with status 6\n");
        assert!(message(read_log(&error)).contains("line 14: ERROR: ABC failed with status 6"));
        let undriven = LOG.replace("ABC: + dc2", "Warning: Wire adder.\\w is used but has no driver.");
        assert!(message(read_log(&undriven)).contains("Yosys warned on line 4: Warning: Wire adder.\\w"));
        let scl = LOG.replace("ABC: + dc2", "Warning: ABC: merged SCL conversion failed, falling back to liberty format");
        assert!(message(read_log(&scl)).contains("merged SCL conversion failed"));
        let genlib = LOG.replace("ABC: + dc2", "Warnings: genlib library reader cannot detect the buffer gate.");
        assert!(message(read_log(&genlib)).contains("cannot detect the buffer gate"));
    }

    #[test]
    fn mapping_proof_log() {
        let error = message(read_proof(FAILED));
        assert!(error.contains("the proof failed") && error.ends_with("at a=8 b=7 cin=0"), "{error}");
        let timed_out = LOG.replace("SAT proof finished - no model found: SUCCESS!", "SAT solving timed out.");
        assert!(message(read_proof(&timed_out)).contains("the proof was not decided"));
        assert!(message(read_proof("")).contains("the proof was not decided"));
        let twice = format!("{LOG}{LOG}");
        assert!(message(read_proof(&twice)).contains("2 proofs"));
        let sizeless = LOG.replace("Solving problem with 550 variables and 1413 clauses..\n", "");
        assert!(message(read_proof(&sizeless)).contains("0 SAT problems"));
    }

    // ------------------------------------------------------------------------
    // Cells
    // ------------------------------------------------------------------------

    #[test]
    fn mapping_library_cells() {
        let cells = library_cells(&library(&adder_cells())).unwrap();
        let expected = ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_xnor2_1"];
        assert_eq!(cells, expected.iter().map(|name| name.to_string()).collect());
        assert!(library_cells("library (empty) {\n}\n").is_err());
    }

    const NETLIST: &str = r#"{
  "modules": {
    "sg13g2_inv_1": { "attributes": { "blackbox": "00000000000000000000000000000001" }, "cells": {} },
    "adder": {
      "cells": {
        "u1": { "type": "sg13g2_inv_1" },
        "u2": { "type": "sg13g2_nand2_1" },
        "u3": { "type": "sg13g2_inv_1" }
      }
    }
  }
}"#;

    const STAT: &str = r#"{
  "modules": {
    "\\adder": {
      "num_cells": 3,
      "area": 18.144,
      "num_cells_by_type": { "sg13g2_inv_1": 2, "sg13g2_nand2_1": 1 }
    }
  }
}"#;

    #[test]
    fn mapping_netlist_and_statistics() {
        let library: BTreeSet<String> = ["sg13g2_inv_1", "sg13g2_nand2_1"].iter().map(|name| name.to_string()).collect();
        let cells = netlist_cells(NETLIST, "adder").unwrap();
        assert_eq!(cells, BTreeMap::from([("sg13g2_inv_1".to_string(), 2), ("sg13g2_nand2_1".to_string(), 1)]));
        check_cells(&cells, &library).unwrap();
        let (counted, area) = stat_cells(STAT, "adder").unwrap();
        assert_eq!(counted, cells);
        assert!((area - 18.144).abs() < 1e-9);

        // a Yosys gate left in the netlist
        let kept = NETLIST.replace(r#""u3": { "type": "sg13g2_inv_1" }"#, r#""u3": { "type": "$_AND_" }"#);
        let error = message(check_cells(&netlist_cells(&kept, "adder").unwrap(), &library));
        assert!(error.contains("not in the library: 1 $_AND_"), "{error}");

        assert!(netlist_cells(NETLIST, "subtractor").is_err());
        assert!(check_cells(&BTreeMap::new(), &library).is_err());
        assert!(message(stat_cells(&STAT.replace("\"num_cells\": 3", "\"num_cells\": 4"), "adder")).contains("4 cells but 3"));
    }

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    const TWO_GATES: &str = "\
module two (
    input  a,
    input  b,
    input  c,
    output y,
    output z
);
    assign y = ~(a & b);
    assign z = ~c;
endmodule
";

    // ABC reads the library and maps a nand and an inverter onto it. The
    // buffer is there because ABC fails on a library without one.
    #[test]
    fn mapping_two_gates_on_written_library() {
        let scratch = Scratch::new("mapping-two");
        let liberty = write(&scratch.0, "test.lib", &library(&[inverter(), buffer(), nand2()]));
        let rtl = write(&scratch.0, "two.v", TWO_GATES);
        let mapped = map("yosys", &source("tcl"), &scratch.0.join("run"), &liberty, &rtl, "two").unwrap();
        let expected = BTreeMap::from([("sg13g2_inv_1".to_string(), 1), ("sg13g2_nand2_1".to_string(), 1)]);
        assert_eq!(mapped.cells, expected);
        assert!((mapped.area - (5.4432 + 7.2576)).abs() < 1e-3, "{}", mapped.area);
        assert!(mapped.proof.starts_with(PROVED), "{}", mapped.proof);
        assert!(mapped.warnings.iter().all(|warning| HARMLESS.contains(&warning.as_str())));
    }

    #[test]
    fn mapping_adder_on_written_library() {
        let scratch = Scratch::new("mapping-adder");
        let liberty = write(&scratch.0, "test.lib", &library(&adder_cells()));
        let folder = scratch.0.join("run");
        let mapped = map("yosys", &source("tcl"), &folder, &liberty, &source("tests/cases/adder.v"), "adder").unwrap();
        let known = library_cells(&fs::read_to_string(&liberty).unwrap()).unwrap();
        assert!(mapped.cells.keys().all(|cell| known.contains(cell)), "{:?}", mapped.cells);
        assert!(mapped.cells.values().sum::<usize>() > 8, "{:?}", mapped.cells);
        assert!(mapped.proof.starts_with(PROVED), "{}", mapped.proof);
        for file in [&mapped.verilog, &mapped.json, &folder.join("map.log"), &folder.join("prove.log")] {
            assert!(file.is_file(), "{}", file.display());
        }
        assert!(fs::read_to_string(&mapped.verilog).unwrap().contains("sg13g2_xnor2_1"));
    }

    #[test]
    fn mapping_wrong_adder_fails_the_proof() {
        let scratch = Scratch::new("mapping-wrong");
        let liberty = write(&scratch.0, "test.lib", &library(&adder_cells()));
        let folder = scratch.0.join("run");
        let mapped = map("yosys", &source("tcl"), &folder, &liberty, &source("tests/cases/adder.v"), "adder").unwrap();
        let wrong = source("tests/cases/adder_wrong.v");
        let error = message(prove("yosys", &source("tcl"), &folder, &liberty, &wrong, &mapped.verilog, "adder"));
        assert!(error.contains("the proof failed: the mapped netlist differs from the RTL at a="), "{error}");
        assert!(fs::read_to_string(folder.join("prove.log")).unwrap().contains(DISPROVED));
    }

    // The library has no flip-flop, so the register stays a Yosys cell.
    #[test]
    fn mapping_register_keeps_a_yosys_cell() {
        let scratch = Scratch::new("mapping-register");
        let liberty = write(&scratch.0, "test.lib", &library(&adder_cells()));
        let rtl = write(
            &scratch.0,
            "register.v",
            "module register (input clock, input d, output reg q);\n    always @(posedge clock) q <= ~d;\nendmodule\n",
        );
        let error = message(map("yosys", &source("tcl"), &scratch.0.join("run"), &liberty, &rtl, "register"));
        assert!(error.contains("yosys ended with exit status 1 on map.tcl (ERROR: Assertion failed: selection is not empty"), "{error}");
    }

    #[test]
    fn mapping_library_without_buffer() {
        let scratch = Scratch::new("mapping-buffer");
        let liberty = write(&scratch.0, "test.lib", &library(&[inverter(), nand2(), nor2()]));
        let rtl = source("tests/cases/adder.v");
        let error = message(map("yosys", &source("tcl"), &scratch.0.join("run"), &liberty, &rtl, "adder"));
        assert!(error.contains("yosys ended with exit status 1 on map.tcl (ERROR: ABC"), "{error}");
    }

    #[test]
    fn mapping_yosys_missing() {
        let scratch = Scratch::new("mapping-missing");
        let liberty = write(&scratch.0, "test.lib", &library(&adder_cells()));
        let rtl = source("tests/cases/adder.v");
        let error = message(map("walef-no-such-yosys", &source("tcl"), &scratch.0, &liberty, &rtl, "adder"));
        assert!(error.contains("yosys was not found"), "{error}");
    }

    #[test]
    fn mapping_yosys_fails() {
        let scratch = Scratch::new("mapping-fails");
        let liberty = write(&scratch.0, "test.lib", &library(&adder_cells()));
        let rtl = source("tests/cases/adder.v");
        let program = |name: &str, body: &str| {
            let path = write(&scratch.0, name, &format!("#!/bin/sh\necho '1. Executing Liberty frontend.'\n{body}\n"));
            fs::set_permissions(&path, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
            path.to_str().unwrap().to_string()
        };
        let folder = scratch.0.join("run");
        let mapping = |program: &str| message(map(program, &source("tcl"), &folder, &liberty, &rtl, "adder"));

        let exits = program("exits", "echo 'ERROR: Can not open input file `adder.v'\"'\"'.'\nexit 1");
        let error = mapping(&exits);
        assert!(error.contains("yosys ended with exit status 1 on map.tcl (ERROR: Can not open input file"), "{error}");
        assert!(fs::read_to_string(folder.join("map.log")).unwrap().starts_with("1. Executing Liberty frontend.\n"));

        let crashes = program("crashes", "kill -SEGV $$");
        assert!(mapping(&crashes).contains("yosys crashed on signal 11"));

        let quiet_error = program("quiet", "echo 'ERROR: ABC failed with status 6'");
        assert!(mapping(&quiet_error).contains("Yosys reported on line 2: ERROR: ABC failed"));

        let warns = program("warns", "echo 'Warning: Replacing memory \\mem with list of registers.'");
        assert!(mapping(&warns).contains("Yosys warned on line 2"));

        let silent = program("silent", "");
        let error = mapping(&silent);
        assert!(error.contains("yosys wrote no") && error.contains("mapped.v"), "{error}");

        // a netlist that the script's own check let through
        let netlist = NETLIST.replace(r#""u3": { "type": "sg13g2_inv_1" }"#, r#""u3": { "type": "$_AND_" }"#);
        let body = format!("touch mapped.v\ncat > mapped.json <<'END'\n{netlist}\nEND\ncat > stat.json <<'END'\n{STAT}\nEND");
        let kept = program("kept", &body);
        let error = mapping(&kept);
        assert!(error.contains("not in the library: 1 $_AND_"), "{error}");
    }
}
