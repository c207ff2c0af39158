// ============================================================================
// sta.rs    OpenSTA timing of a chain from the Liberty library
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::check::chain::Chain;
use crate::files;
use crate::path::delay::{instance, short};
use crate::tool::{self, canonical, is_fault, tcl_word};

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Script that every run file sources, in the Tcl folder.
const SCRIPT: &str = "path.tcl";

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

/// How the side inputs are held.
#[derive(Clone, Debug, PartialEq)]
pub enum Mode {
    /// Case values, and the arcs from the side inputs cut.
    Disabled,
    /// Case values alone.
    Case,
    /// As disabled, with the delays of an SDF file.
    Sdf(PathBuf),
}

impl Mode {
    fn name(&self) -> &'static str {
        match self {
            Mode::Disabled => "disabled",
            Mode::Case => "case",
            Mode::Sdf(_) => "sdf",
        }
    }
}

/// Arrival at the stage output, the delay from the stage before (from 0 for
/// the first) and the output slew. Seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct StageTimed {
    pub arrival: f64,
    pub delay: f64,
    pub slew: f64,
}

/// Arrival at path_out and the stages in path order. Seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Timed {
    pub arrival: f64,
    pub stages: Vec<StageTimed>,
}

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

fn is_name(text: &str) -> bool {
    text.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Top-level port of one side input, such as `stage2_A`.
fn side_port(stage: usize, pin: &str) -> String {
    format!("{}_{pin}", instance(stage))
}

fn check(chain: &Chain) -> Result<()> {
    let links = &chain.links;
    if links.is_empty() {
        bail!("the chain has no stages");
    }
    for (stage, link) in (1..).zip(links) {
        let mut pins = [&link.input, &link.output].into_iter().chain(link.side.keys());
        if !is_name(&link.cell) || !pins.all(|pin| is_name(pin)) {
            bail!("stage {stage} ({}) holds a name that is not a Verilog identifier", link.label());
        }
        if link.input == link.output {
            bail!("stage {stage}: {} passes from {} to itself", link.cell, link.input);
        }
        if link.side.contains_key(&link.input) || link.side.contains_key(&link.output) {
            bail!("stage {stage}: {} ties a pin of the stage's own arc", link.cell);
        }
    }
    for (stage, pair) in (1..).zip(links.windows(2)) {
        if pair[1].in_edge != pair[0].out_edge {
            bail!(
                "stage {} takes an input {} edge but stage {stage} gives an output {} edge",
                stage + 1,
                pair[1].in_edge.name(),
                pair[0].out_edge.name()
            );
        }
    }
    if !(chain.slew.is_finite() && chain.slew > 0.0) {
        bail!("input slew {:e} s is not positive", chain.slew);
    }
    if !(chain.load.is_finite() && chain.load >= 0.0) {
        bail!("load {:e} F is negative", chain.load);
    }
    Ok(())
}

fn title(chain: &Chain) -> String {
    let labels: Vec<String> =
        chain.links.iter().map(|link| format!("{}:{}>{}", short(&link.cell), link.input, link.output)).collect();
    labels.join(" ")
}

/// Module `path` of the chain: path_in into stage1, the last output on
/// path_out and one input port for each side pin.
fn verilog(chain: &Chain) -> Result<String> {
    check(chain)?;
    let last = chain.links.len();
    let net = |stage: usize| match stage {
        0 => "path_in".to_string(),
        _ if stage == last => "path_out".to_string(),
        _ => format!("net{stage}"),
    };

    let mut ports = vec!["path_in".to_string(), "path_out".to_string()];
    for (stage, link) in (1..).zip(&chain.links) {
        ports.extend(link.side.keys().map(|pin| side_port(stage, pin)));
    }

    let mut text = format!("// walef sta path: {}\n", title(chain));
    let _ = writeln!(text, "module path ({});", ports.join(", "));
    let _ = writeln!(text, "  input  path_in;");
    let _ = writeln!(text, "  output path_out;");
    for port in &ports[2..] {
        let _ = writeln!(text, "  input  {port};");
    }
    for stage in 1..last {
        let _ = writeln!(text, "  wire   {};", net(stage));
    }
    text.push('\n');
    for (stage, link) in (1..).zip(&chain.links) {
        let mut pins: Vec<(&str, String)> = vec![(&link.input, net(stage - 1)), (&link.output, net(stage))];
        pins.extend(link.side.keys().map(|pin| (pin.as_str(), side_port(stage, pin))));
        pins.sort();
        let connections: Vec<String> = pins.iter().map(|(pin, net)| format!(".{pin}({net})")).collect();
        let _ = writeln!(text, "  {} {} ({});", link.cell, instance(stage), connections.join(", "));
    }
    text.push_str("endmodule\n");
    Ok(text)
}

// ----------------------------------------------------------------------------
// Run file
// ----------------------------------------------------------------------------

struct RunFiles<'a> {
    library: &'a Path,
    verilog: &'a str,
    script: &'a Path,
    sdf: Option<&'a Path>,
}

fn run_file(chain: &Chain, mode: &Mode, files: &RunFiles) -> Result<String> {
    check(chain)?;
    let first = &chain.links[0];
    let sdf = match files.sdf {
        Some(path) => tcl_word(path)?,
        None => "{}".into(),
    };

    let mut text = format!("# walef sta run: {}, input {}\n", title(chain), first.in_edge.name());
    let _ = writeln!(text, "set library     {}", tcl_word(files.library)?);
    let _ = writeln!(text, "set verilog     {}", tcl_word(Path::new(files.verilog))?);
    let _ = writeln!(text, "set mode        {}", mode.name());
    let _ = writeln!(text, "set sdf_file    {sdf}");
    let _ = writeln!(text, "set input_edge  {}", first.in_edge.name());
    let _ = writeln!(text, "set input_slew  {:.6}", chain.slew / PS);
    let _ = writeln!(text, "set output_load {:.6}", chain.load / FF);

    text.push_str("set stages {\n");
    for (stage, link) in (1..).zip(&chain.links) {
        let _ = writeln!(text, "    {{{} {} {} {}}}", instance(stage), link.input, link.output, link.out_edge.name());
    }
    text.push_str("}\nset sides {\n");
    for (stage, link) in (1..).zip(&chain.links) {
        for (pin, value) in &link.side {
            let _ = writeln!(text, "    {{{} {} {pin} {}}}", side_port(stage, pin), instance(stage), u8::from(*value));
        }
    }
    text.push_str("}\n");
    let _ = writeln!(text, "source {}", tcl_word(files.script)?);
    Ok(text)
}

// ----------------------------------------------------------------------------
// Log
// ----------------------------------------------------------------------------

/// The `name = value` lines of the script, in ps, as seconds.
pub fn read_log(text: &str, stages: usize) -> Result<Timed> {
    let mut known = BTreeSet::from(["arrival".to_string()]);
    for stage in 1..=stages {
        known.insert(format!("{}_arrival", instance(stage)));
        known.insert(format!("{}_slew", instance(stage)));
    }

    let mut values = BTreeMap::new();
    for (row, name, written) in tool::name_values(text, |name| known.contains(name))? {
        let value = written
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(|| anyhow!("{name} = {written} on line {row} is not a number"))?;
        values.insert(name, value * PS);
    }

    let value = |name: &str, what: &str| {
        values.get(name).copied().ok_or_else(|| anyhow!("sta printed no {name} ({what})"))
    };
    let arrival = value("arrival", "the arrival at path_out")?;
    let mut timed = Timed { arrival, stages: Vec::new() };
    let mut before = 0.0;
    for stage in 1..=stages {
        let name = instance(stage);
        let arrival = value(&format!("{name}_arrival"), &format!("the arrival at the {name} output"))?;
        let slew = value(&format!("{name}_slew"), &format!("the slew at the {name} output"))?;
        if slew <= 0.0 {
            bail!("{name}_slew is {:.6} ps, not positive", slew / PS);
        }
        timed.stages.push(StageTimed { arrival, delay: arrival - before, slew });
        before = arrival;
    }
    Ok(timed)
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

/// Writes `<name>.v` and `<name>.tcl` into the run folder, runs sta on them,
/// keeps its output in `<name>.log` and reads the arrival and slews.
pub fn time(
    program: &str,
    tcl_folder: &Path,
    folder: &Path,
    name: &str,
    liberty: &Path,
    chain: &Chain,
    mode: &Mode,
) -> Result<Timed> {
    check(chain)?;
    let script = canonical(&tcl_folder.join(SCRIPT), "the sta script")?;
    let library = canonical(liberty, "the Liberty library")?;
    let sdf = match mode {
        Mode::Sdf(file) => Some(canonical(file, "the SDF file")?),
        Mode::Disabled | Mode::Case => None,
    };

    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let netlist = format!("{name}.v");
    let run = format!("{name}.tcl");
    let names = RunFiles { library: &library, verilog: &netlist, script: &script, sdf: sdf.as_deref() };
    files::write(&folder.join(&netlist), &verilog(chain)?)?;
    files::write(&folder.join(&run), &run_file(chain, mode, &names)?)?;

    let output = tool::run("sta", program, &["-no_init", "-no_splash", "-exit", &run], folder, &format!("{name}.log"), &[])?;
    output.ended_well("sta", &run, is_fault)?;
    let (text, log) = (&output.text, &output.log);
    read_log(text, chain.links.len()).with_context(|| format!("sta run {run}: see {}", log.display()))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::cell::Edge;
    use crate::check::chain::Link;
    use crate::files::Scratch;
    use crate::liberty::table::Table;
    use liberty_parser::liberty::Group;


    fn source(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn library() -> PathBuf {
        source("lib/walef_sg13g2_tt.lib")
    }

    fn link(cell: &str, arc: &str, side: &[(&str, bool)], in_edge: Edge, out_edge: Edge) -> Link {
        let (input, output) = arc.split_once('>').unwrap();
        Link {
            cell: format!("sg13g2_{cell}"),
            input: input.into(),
            output: output.into(),
            side: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
            in_edge,
            out_edge,
        }
    }

    fn chain(links: Vec<Link>) -> Chain {
        Chain { links, slew: 40e-12, load: 8e-15, settle: 1e-9 }
    }

    fn run(tag: &str, chain: &Chain, mode: &Mode) -> Result<Timed> {
        let scratch = Scratch::new(&format!("sta-{tag}"));
        time("sta", &source("tcl"), &scratch.0, tag, &library(), chain, mode)
    }

    fn message<T: std::fmt::Debug>(outcome: Result<T>) -> String {
        format!("{:#}", outcome.unwrap_err())
    }

    // ------------------------------------------------------------------------
    // Log
    // ------------------------------------------------------------------------

    const LOG: &str = "\
arrival = 142.194534
stage1_arrival = 31.051041
stage1_slew = 16.638805
stage2_arrival = 79.660744
stage2_slew = 50.599552
stage3_arrival = 142.194534
stage3_slew = 14.499747
";

    #[test]
    fn sta_log_good() {
        let timed = read_log(LOG, 3).unwrap();
        let close = |value: f64, ps: f64| (value - ps * PS).abs() < 1e-9 * PS;
        assert!(close(timed.arrival, 142.194534));
        assert_eq!(timed.stages.len(), 3);
        assert!(close(timed.stages[0].delay, 31.051041));
        assert!(close(timed.stages[1].arrival, 79.660744));
        assert!(close(timed.stages[1].delay, 79.660744 - 31.051041));
        assert!(close(timed.stages[2].slew, 14.499747));
    }

    #[test]
    fn sta_log_bad() {
        let warned = format!("Warning: path.v line 4, module sg13g2_nand9 not found.\n{LOG}");
        assert!(message(read_log(&warned, 3)).contains("sta reported on line 1: Warning: path.v line 4"));
        let failed = format!("{LOG}Error: run.tcl, 17 found 0 paths\n");
        assert!(message(read_log(&failed, 3)).contains("Error: run.tcl"));

        let missing = LOG.strip_prefix("arrival = 142.194534\n").unwrap();
        assert!(message(read_log(missing, 3)).contains("no arrival (the arrival at path_out)"));
        let stage = LOG.replace("stage2_slew = 50.599552\n", "");
        assert!(message(read_log(&stage, 3)).contains("no stage2_slew"));
        assert!(message(read_log(LOG, 4)).contains("no stage4_arrival"));

        let garbled = LOG.replace("79.660744", "79.66O744");
        assert!(message(read_log(&garbled, 3)).contains("stage2_arrival = 79.66O744 on line 4 is not a number"));
        let unknown = LOG.replace("stage3_slew", "stage3_transition");
        assert!(message(read_log(&unknown, 3)).contains("line 7 of the sta output is not `name = value`"));
        let stray = format!("{LOG}Startpoint: path_in (input port)\n");
        assert!(message(read_log(&stray, 3)).contains("Startpoint: path_in"));
        let twice = format!("{LOG}arrival = 1.0\n");
        assert!(message(read_log(&twice, 3)).contains("arrival twice"));
        let zero = LOG.replace("16.638805", "0.000000");
        assert!(message(read_log(&zero, 3)).contains("not positive"));
    }

    // ------------------------------------------------------------------------
    // Netlist
    // ------------------------------------------------------------------------

    #[test]
    fn sta_verilog_of_two_stages() {
        let two = chain(vec![
            link("inv_1", "A>Y", &[], Edge::Rise, Edge::Fall),
            link("mux2_1", "A0>X", &[("A1", true), ("S", false)], Edge::Fall, Edge::Fall),
        ]);
        let expected = "\
// walef sta path: inv_1:A>Y mux2_1:A0>X
module path (path_in, path_out, stage2_A1, stage2_S);
  input  path_in;
  output path_out;
  input  stage2_A1;
  input  stage2_S;
  wire   net1;

  sg13g2_inv_1 stage1 (.A(path_in), .Y(net1));
  sg13g2_mux2_1 stage2 (.A0(net1), .A1(stage2_A1), .S(stage2_S), .X(path_out));
endmodule
";
        assert_eq!(verilog(&two).unwrap(), expected);
    }

    #[test]
    fn sta_refuses_bad_chains() {
        let good = || vec![link("inv_1", "A>Y", &[], Edge::Rise, Edge::Fall), link("inv_1", "A>Y", &[], Edge::Fall, Edge::Rise)];
        let mut edges = good();
        edges[1].in_edge = Edge::Rise;
        assert!(message(verilog(&chain(edges))).contains("stage 2 takes an input rise edge but stage 1 gives an output fall edge"));
        let mut own = good();
        own[0].side.insert("A".into(), true);
        assert!(message(verilog(&chain(own))).contains("ties a pin of the stage's own arc"));
        assert!(verilog(&chain(Vec::new())).is_err());
        assert!(verilog(&Chain { slew: 0.0, ..chain(good()) }).is_err());
    }

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    #[test]
    fn sta_program_missing() {
        let scratch = Scratch::new("sta-missing");
        let one = chain(vec![link("inv_1", "A>Y", &[], Edge::Rise, Edge::Fall)]);
        let error = message(time("walef-no-such-sta", &source("tcl"), &scratch.0, "one", &library(), &one, &Mode::Disabled));
        assert!(error.contains("sta was not found"), "{error}");
    }

    #[test]
    fn sta_program_fails_or_crashes() {
        let scratch = Scratch::new("sta-fails");
        let one = chain(vec![link("inv_1", "A>Y", &[], Edge::Rise, Edge::Fall)]);
        let program = |name: &str, body: &str| {
            let path = scratch.0.join(name);
            fs::write(&path, format!("#!/bin/sh\necho 'arrival = 1.0'\n{body}\n")).unwrap();
            fs::set_permissions(&path, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
            path.to_str().unwrap().to_string()
        };
        let folder = scratch.0.join("run");

        let exits = program("exits", "echo 'Error: cannot read file x.lib.'\nexit 1");
        let error = message(time(&exits, &source("tcl"), &folder, "one", &library(), &one, &Mode::Disabled));
        assert!(error.contains("sta ended with exit status 1") && error.contains("Error: cannot read file x.lib."), "{error}");
        assert!(fs::read_to_string(folder.join("one.log")).unwrap().starts_with("arrival = 1.0\n"));

        let crashes = program("crashes", "kill -SEGV $$");
        let error = message(time(&crashes, &source("tcl"), &folder, "one", &library(), &one, &Mode::Disabled));
        assert!(error.contains("sta crashed on signal 11"), "{error}");
    }

    // ------------------------------------------------------------------------
    // Liberty tables
    // ------------------------------------------------------------------------

    pub(crate) fn parsed() -> liberty_parser::liberty::Liberty {
        let text = fs::read_to_string(library()).unwrap();
        liberty_parser::parse_lib(&text).unwrap_or_else(|error| panic!("{error:?}"))
    }

    pub(crate) fn text(group: &Group, name: &str) -> Option<String> {
        group.simple_attribute(name).map(|value| match value {
            liberty_parser::Value::String(text) | liberty_parser::Value::Expression(text) => text.clone(),
            other => format!("{other:?}"),
        })
    }

    pub(crate) fn cell<'a>(parsed: &'a liberty_parser::liberty::Liberty, name: &str) -> &'a Group {
        parsed[0].get_cell(&format!("sg13g2_{name}")).unwrap_or_else(|| panic!("no cell {name}"))
    }

    /// Timing group of one arc, with its `when` if the pin has several states.
    pub(crate) fn timing<'a>(parsed: &'a liberty_parser::liberty::Liberty, name: &str, arc: &str, when: Option<&str>) -> &'a Group {
        let (input, output) = arc.split_once('>').unwrap();
        let pin = cell(parsed, name).get_pin(output).unwrap();
        let mut found = pin
            .iter_subgroups_of_type("timing")
            .filter(|group| text(group, "related_pin").as_deref() == Some(input) && text(group, "when").as_deref() == when);
        let group = found.next().unwrap_or_else(|| panic!("no timing {name} {arc} {when:?}"));
        assert!(found.next().is_none());
        group
    }

    pub(crate) fn table(group: &Group, name: &str) -> Table {
        let table = group.iter_subgroups_of_type(name).next().unwrap();
        let index = |name: &str| table.complex_attribute(name).unwrap()[0].float_group();
        let values = table.complex_attribute("values").unwrap().iter().map(liberty_parser::Value::float_group).collect();
        Table { index_1: index("index_1"), index_2: index("index_2"), values }
    }

    /// Pin capacitance on one edge, in pF.
    pub(crate) fn capacitance(parsed: &liberty_parser::liberty::Liberty, name: &str, pin: &str, edge: Edge) -> f64 {
        let pin = cell(parsed, name).get_pin(pin).unwrap();
        pin.simple_attribute(&format!("{}_capacitance", edge.name())).unwrap().float()
    }

    /// Delay and output slew of one single-state arc, in ns, from a slew in ns
    /// and a load in pF.
    pub(crate) fn step(group: &Group, edge: Edge, slew: f64, load: f64) -> (f64, f64) {
        let cell = table(group, &format!("cell_{}", edge.name())).at(slew, load).unwrap();
        let transition = table(group, &format!("{}_transition", edge.name())).at(slew, load).unwrap();
        (cell, transition)
    }

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    fn assert_ps(value: f64, ps: f64, what: &str) {
        assert!((value / PS - ps).abs() < 0.1, "{what}: {:.4} ps against {ps:.4} ps", value / PS);
    }

    // Input rise, 40 ps, 8 fF: inv_1 A>Y fall into nand3_1 B, nand3_1 B>Y rise
    // into buf_8 A, buf_8 A>X rise into 8 fF. Each stage is loaded by the next
    // pin on its own output edge, the capacitance that OpenSTA also takes.
    #[test]
    fn sta_disabled_against_the_tables() {
        let parsed = parsed();
        let first_load = capacitance(&parsed, "nand3_1", "B", Edge::Fall);
        let (first, first_slew) = step(timing(&parsed, "inv_1", "A>Y", None), Edge::Fall, 0.040, first_load);
        let second_load = capacitance(&parsed, "buf_8", "A", Edge::Rise);
        let (second, second_slew) = step(timing(&parsed, "nand3_1", "B>Y", None), Edge::Rise, first_slew, second_load);
        let (third, third_slew) = step(timing(&parsed, "buf_8", "A>X", None), Edge::Rise, second_slew, 0.008);
        let (delays, slews) = ([first, second, third], [first_slew, second_slew, third_slew]);

        let path = chain(vec![
            link("inv_1", "A>Y", &[], Edge::Rise, Edge::Fall),
            link("nand3_1", "B>Y", &[("A", true), ("C", true)], Edge::Fall, Edge::Rise),
            link("buf_8", "A>X", &[], Edge::Rise, Edge::Rise),
        ]);
        let timed = run("tables", &path, &Mode::Disabled).unwrap();
        assert_ps(timed.arrival, delays.iter().sum::<f64>() * 1e3, "path");
        for (index, stage) in timed.stages.iter().enumerate() {
            assert_ps(stage.delay, delays[index] * 1e3, &format!("stage {} delay", index + 1));
            assert_ps(stage.slew, slews[index] * 1e3, &format!("stage {} slew", index + 1));
        }
    }

    // inv_1 falls in 17 ps, then xnor2_1 A falls to Y in 29 ps with B = 1. The
    // group of B = 0, at 89 ps, must be left out by the condition. Any warning
    // from read_sdf fails the run.
    #[test]
    fn sta_sdf_delays() {
        let parsed = parsed();
        let held = text(timing(&parsed, "xnor2_1", "A>Y", Some("B")), "sdf_cond").unwrap();
        let other = text(timing(&parsed, "xnor2_1", "A>Y", Some("!B")), "sdf_cond").unwrap();
        assert_eq!(held, "B == 1'b1");
        let sdf = format!(
            "\
(DELAYFILE
  (SDFVERSION \"3.0\")
  (DESIGN \"path\")
  (VENDOR \"walef\")
  (PROGRAM \"walef delay\")
  (VERSION \"0.1.0\")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE \"sg13g2_inv_1\")
    (INSTANCE stage1)
    (DELAY (ABSOLUTE (IOPATH A Y () (17.0))))
  )
  (CELL
    (CELLTYPE \"sg13g2_xnor2_1\")
    (INSTANCE stage2)
    (DELAY
      (ABSOLUTE
        (COND {held} (IOPATH A Y () (29.0)))
        (COND {other} (IOPATH A Y () (89.0)))
      )
    )
  )
)
"
        );
        let scratch = Scratch::new("sta-sdf");
        let file = scratch.0.join("path.sdf");
        fs::write(&file, sdf).unwrap();

        let path = chain(vec![
            link("inv_1", "A>Y", &[], Edge::Rise, Edge::Fall),
            link("xnor2_1", "A>Y", &[("B", true)], Edge::Fall, Edge::Fall),
        ]);
        let timed = time("sta", &source("tcl"), &scratch.0, "sdf", &library(), &path, &Mode::Sdf(file)).unwrap();
        assert_ps(timed.arrival, 46.0, "path");
        assert_ps(timed.stages[0].delay, 17.0, "stage 1");
        assert_ps(timed.stages[1].delay, 29.0, "stage 2");
    }

    // xnor2_1 A falls to Y with B = 1, the same delay either way, but case
    // analysis alone lets the constant B's own arc into the slew at Y. With the
    // arcs from B cut, the slew still comes from the B = 0 group (A rise to Y
    // fall), not from the group that holds: 40.12 ps against 33.94 ps in the
    // tables at the committed tt library's stage-1 slew and mux2_1 A0 load.
    #[test]
    fn sta_case_against_disabled() {
        let parsed = parsed();
        let first_load = capacitance(&parsed, "xnor2_1", "A", Edge::Fall);
        let (_, first_slew) = step(timing(&parsed, "inv_1", "A>Y", None), Edge::Fall, 0.040, first_load);
        let load = capacitance(&parsed, "mux2_1", "A0", Edge::Fall);
        let fall = |when: &str| table(timing(&parsed, "xnor2_1", "A>Y", Some(when)), "fall_transition").at(first_slew, load).unwrap() * 1e3;
        let (held, other) = (fall("B"), fall("!B"));
        assert!(other > held + 2.0, "the B = 0 group falls in {other:.2} ps, the holding one in {held:.2} ps");

        let path = chain(vec![
            link("inv_1", "A>Y", &[], Edge::Rise, Edge::Fall),
            link("xnor2_1", "A>Y", &[("B", true)], Edge::Fall, Edge::Fall),
            link("mux2_1", "A0>X", &[("A1", false), ("S", false)], Edge::Fall, Edge::Fall),
        ]);
        let disabled = run("disabled", &path, &Mode::Disabled).unwrap();
        let case = run("case", &path, &Mode::Case).unwrap();
        assert_ps(case.stages[1].delay, disabled.stages[1].delay / PS, "stage 2 delay");
        assert!((disabled.stages[1].slew / PS - other).abs() < 0.5, "stage 2 slew, arcs from B cut: {:.2} ps against {other:.2} ps", disabled.stages[1].slew / PS);
        assert!(case.stages[1].slew > disabled.stages[1].slew + 0.2 * PS, "stage 2 slew, case analysis alone: {:.2} ps", case.stages[1].slew / PS);
    }
}
