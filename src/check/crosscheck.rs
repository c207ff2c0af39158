// ============================================================================
// crosscheck.rs    fitted figures against separate ngspice runs
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{Arc, ArcFit, Edge, FitFile};
use crate::cell::{read_fit, require_done, REFERENCE};
use crate::model_file;
use crate::check::chain;
use crate::files;
use crate::fit::bench::{slot, Bench, Charge, STEP};
use crate::fit::effort::{self, line, EdgeEffort};
use crate::fit::prepare::{self, H_REF};
use crate::fit::report;
use crate::kit::{self, Corner, Kit};
use crate::liberty::Header;
use crate::path::delay;
use crate::spice::batch::{batch, measured, run_folder, standalone};
use crate::spice::driver;
use crate::spice::pool::Request;
use crate::spice::wave::Measure;

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

const GATE: &str = "sg13g2_nand3_1";
const GATE_INPUT: &str = "B";
const LINE_H: [f64; 8] = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0];
/// The slew term is taken over s_ref -10 % to +10 %.
const SLEW_STEP: f64 = 0.1;

// Bounds in percent of the direct value. A fitted model may miss a simulated
// point by up to 4.5 %, so a figure read from the models can differ from the
// direct one by about that much. tau and g are slopes over eight points and get
// 3 % and 5 %, which still catches a factor of 2 or the rise and fall g of
// nand3_1 (about 2 apart) swapped. p and the slew term are small differences of
// larger delays and get 10 %. The output slew gets 3 %, against rise and fall
// slews some 35 % apart. The pin capacitance is the same charge integrated by
// another program, so 2 %.
const TAU_BOUND: f64 = 3.0;
const G_BOUND: f64 = 5.0;
const P_BOUND: f64 = 10.0;
const SLEW_TERM_BOUND: f64 = 10.0;
const OUT_SLEW_BOUND: f64 = 3.0;
const PIN_BOUND: f64 = 2.0;

// Example path, run whole with each input edge
const PATH: &str = "inv_1:A>Y nand3_1:B>Y mux2_1:A1>X";
const PATH_SLEW: f64 = 40e-12;
const PATH_LOAD: f64 = 8e-15;
/// Bound of the whole-path delay. Stage delays and slews are reported only.
const PATH_BOUND: f64 = 10.0;

/// A direct run goes to its settle time, where its output must lie within
/// this share of the supply from its rail.
const SETTLED: f64 = 0.02;

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

/// The fit's own bench: kit netlist, the fit's pins and the kit Liberty thresholds.
pub fn bench_of(kit: &Kit, corner: &Corner, fit: &FitFile) -> Result<Bench> {
    if fit.corner != corner.name {
        bail!("the fit file of {} is of corner {}, not {}", fit.cell, fit.corner, corner.name);
    }
    let header = Header::read(&kit.liberty(corner))?;
    let subckt = kit.subckt(&fit.cell)?;
    let inputs: Vec<String> = fit.inputs.iter().map(|pin| pin.name.clone()).collect();
    let outputs: Vec<String> = fit.outputs.iter().map(|pin| pin.name.clone()).collect();
    let shape = driver::committed()?;
    Bench::new(&subckt, &inputs, &outputs, corner, &kit.models().display().to_string(), prepare::thresholds(&header), &shape)
}

// ----------------------------------------------------------------------------
// Direct runs
// ----------------------------------------------------------------------------

/// One arc point as the fit makes it: a run for each input edge.
struct Direct<'a> {
    name: String,
    bench: &'a Bench,
    arc: &'a Arc,
    slew: f64,
    load: f64,
}

/// Delay and output slew by output edge; charge of the input source by input edge.
#[derive(Clone, Debug)]
struct Measured {
    delay: BTreeMap<Edge, f64>,
    out_slew: BTreeMap<Edge, f64>,
    charge: BTreeMap<Edge, f64>,
}

/// The bench's own charge window of a one-edge run.
fn charge_window(request: &Request) -> Result<(f64, f64)> {
    let windows: Vec<(f64, f64)> = request
        .measures
        .iter()
        .filter_map(|measure| match measure {
            Measure::Integral { from, to, .. } => Some((*from, *to)),
            _ => None,
        })
        .collect();
    match windows.as_slice() {
        [window] => Ok(*window),
        _ => bail!("an arc request holds {} charge windows, not 1", windows.len()),
    }
}

/// The bench deck with the cell's netlist block swapped for an .include of the kit netlist.
fn kit_netlist(deck: &str, cell: &str, netlist: &Path) -> Result<String> {
    let lines: Vec<&str> = deck.lines().collect();
    let opens = |line: &&str| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(cell)
    };
    let starts: Vec<usize> = (0..lines.len()).filter(|&index| opens(&lines[index])).collect();
    let [start] = starts.as_slice() else {
        bail!("the bench deck holds {} netlist blocks of {cell}, not 1", starts.len());
    };
    let length = lines[*start..]
        .iter()
        .position(|line| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".ends")))
        .ok_or_else(|| anyhow!("the netlist block of {cell} in the bench deck has no .ends"))?;
    let mut text: Vec<String> = lines[..*start].iter().map(|line| line.to_string()).collect();
    text.push(format!(".include \"{}\"", netlist.display()));
    text.extend(lines[start + length + 1..].iter().map(|line| line.to_string()));
    Ok(text.join("\n"))
}

// The deck is Bench::deck() with the cell's block replaced by an .include of
// the kit netlist, so that walef's netlist reader is left out, the run's values
// written into its .param lines, and tran and meas lines in a .control section.
// As in the fit, each input edge is a run of its own from its DC state.
fn direct_deck(run: &Direct, netlist: &Path, in_edge: Edge) -> Result<String> {
    let (bench, arc) = (run.bench, run.arc);
    let request = bench.arc_request(arc, run.slew, run.load, in_edge, Charge::Counted)?;
    let (from, to) = charge_window(&request)?;
    let input = format!("v({})", arc.input.to_ascii_lowercase());
    let output = format!("v({})", arc.output.to_ascii_lowercase());
    let source = format!("i(v{})", arc.input.to_ascii_lowercase());
    let (th, vdd) = (&bench.thresholds, bench.vdd);

    let out_edge = arc.sense.output_edge(in_edge);
    let (lower, upper) = (th.lower[slot(out_edge)] * vdd, th.upper[slot(out_edge)] * vdd);
    let (early, late) = if out_edge == Edge::Rise { (lower, upper) } else { (upper, lower) };
    let (ie, oe) = (in_edge.name(), out_edge.name());
    let control = vec![
        request.analysis.clone(),
        format!(
            "meas tran delay_{oe} trig {input} val={:.6e} {ie}=1 targ {output} val={:.6e} {oe}=1",
            th.input[slot(in_edge)] * vdd,
            th.output[slot(out_edge)] * vdd
        ),
        format!("meas tran slew_{oe} trig {output} val={early:.6e} {oe}=1 targ {output} val={late:.6e} {oe}=1"),
        format!("meas tran charge_{ie} integ {source} from={from:.12e} to={to:.12e}"),
        format!("meas tran final_{oe} find {output} at={:.12e}", bench.arc_end(run.slew, in_edge) - STEP),
    ];
    standalone(&kit_netlist(&bench.deck(), &bench.cell, netlist)?, &request.alter, &control)
}

fn read_measures(output: &str, bench: &Bench, arc: &Arc, in_edge: Edge, into: &mut Measured) -> Result<()> {
    let out_edge = arc.sense.output_edge(in_edge);
    let name = out_edge.name();
    let level = measured(output, &format!("final_{name}"))?;
    let vdd = bench.vdd;
    let (rail, band) = if out_edge == Edge::Rise { (vdd, (1.0 - SETTLED) * vdd) } else { (0.0, SETTLED * vdd) };
    if (level - rail).abs() > SETTLED * vdd {
        bail!(
            "{} output {} had not settled at the end of the run: {level:.4} V against the rail at {rail:.4} V and the {} % level at {band:.4} V",
            bench.cell,
            arc.output,
            SETTLED * 100.0
        );
    }
    into.delay.insert(out_edge, measured(output, &format!("delay_{name}"))?);
    let slew = measured(output, &format!("slew_{name}"))? / bench.thresholds.derate;
    if slew <= 0.0 {
        bail!("slew_{name} is not positive");
    }
    into.out_slew.insert(out_edge, slew);
    into.charge.insert(in_edge, measured(output, &format!("charge_{}", in_edge.name()))?);
    Ok(())
}

fn run_direct(folder: &Path, netlist: &Path, run: &Direct) -> Result<Measured> {
    let mut result = Measured { delay: BTreeMap::new(), out_slew: BTreeMap::new(), charge: BTreeMap::new() };
    for in_edge in Edge::BOTH {
        let name = format!("{}-{}", run.name, in_edge.name());
        let deck = direct_deck(run, netlist, in_edge)?;
        let output = batch(folder, &name, &deck)?;
        read_measures(&output, run.bench, run.arc, in_edge, &mut result)
            .with_context(|| format!("run {name}"))?;
    }
    Ok(result)
}

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
enum Unit {
    Ps,
    Ff,
    Bare,
}

impl Unit {
    fn show(self, value: f64) -> String {
        match self {
            Unit::Ps => format!("{:.3} ps", value * 1e12),
            Unit::Ff => format!("{:.4} fF", value * 1e15),
            Unit::Bare => format!("{value:.4}"),
        }
    }
}

/// Difference of the walef figure from the direct one, in percent of the direct.
fn difference(walef: f64, direct: f64) -> Result<f64> {
    if !walef.is_finite() || !direct.is_finite() || direct == 0.0 {
        bail!("walef {walef:e} against direct {direct:e} gives no difference");
    }
    Ok(100.0 * (walef - direct) / direct.abs())
}

fn within(walef: f64, direct: f64, bound: f64) -> Result<bool> {
    Ok(difference(walef, direct)?.abs() <= bound)
}

struct Check {
    figure: String,
    unit: Unit,
    /// None for a figure that is reported and not gated
    bound: Option<f64>,
    /// walef and direct values
    values: Result<(f64, f64)>,
}

impl Check {
    fn new(figure: impl Into<String>, unit: Unit, bound: f64, values: Result<(f64, f64)>) -> Check {
        Check { figure: figure.into(), unit, bound: Some(bound), values }
    }

    /// A figure without a bound. It still fails where it has no values.
    fn reported(figure: impl Into<String>, unit: Unit, values: Result<(f64, f64)>) -> Check {
        Check { figure: figure.into(), unit, bound: None, values }
    }

    /// Walef value, direct value, difference and verdict, or the reason there are none.
    fn cells(&self) -> [String; 4] {
        match &self.values {
            Ok((walef, direct)) => match difference(*walef, *direct) {
                Ok(percent) => [
                    self.unit.show(*walef),
                    self.unit.show(*direct),
                    format!("{percent:+.2} %"),
                    match self.bound {
                        Some(bound) if percent.abs() <= bound => "pass".into(),
                        Some(_) => "fail".into(),
                        None => "-".into(),
                    },
                ],
                Err(error) => [self.unit.show(*walef), self.unit.show(*direct), "-".into(), format!("fail: {error:#}")],
            },
            Err(error) => ["-".into(), "-".into(), "-".into(), format!("fail: {error:#}")],
        }
    }

    fn passes(&self) -> bool {
        self.values.as_ref().is_ok_and(|(walef, direct)| match self.bound {
            Some(bound) => within(*walef, *direct, bound).unwrap_or(false),
            None => difference(*walef, *direct).is_ok(),
        })
    }
}

type Runs = BTreeMap<String, Result<Measured, String>>;

fn taken<'a>(runs: &'a Runs, name: &str) -> Result<&'a Measured> {
    match runs.get(name) {
        Some(Ok(measured)) => Ok(measured),
        Some(Err(reason)) => Err(anyhow!("direct run {name} failed: {reason}")),
        None => Err(anyhow!("direct run {name} was never made")),
    }
}

/// Slope and intercept of the delay over LINE_H, by output edge.
fn direct_line(runs: &Runs, prefix: &str, edge: Edge) -> Result<(f64, f64)> {
    let points = LINE_H
        .iter()
        .map(|&h| Ok((h, taken(runs, &format!("{prefix}-h{h}"))?.delay[&edge])))
        .collect::<Result<Vec<_>>>()?;
    line(&points)
}

fn direct_tau(runs: &Runs, prefix: &str) -> Result<f64> {
    let rise = direct_line(runs, prefix, Edge::Rise)?.0;
    let fall = direct_line(runs, prefix, Edge::Fall)?.0;
    Ok(0.5 * (rise + fall))
}

fn arc_of<'a>(fit: &'a FitFile, input: &str) -> Result<&'a ArcFit> {
    fit.arcs.iter().find(|arc| arc.arc.input == input).ok_or_else(|| anyhow!("{} has no arc from {input}", fit.cell))
}

/// The effort table's figures of one arc, rise and fall.
fn table_row(fit: &FitFile, input: &str) -> Result<(EdgeEffort, EdgeEffort)> {
    let rows = effort::table(std::slice::from_ref(fit))?;
    let row = rows
        .iter()
        .find(|row| row.arc.arc.input == input)
        .ok_or_else(|| anyhow!("the effort table has no accepted {} arc from {input}", fit.cell))?;
    Ok((row.edges[0], row.edges[1]))
}

/// A shared result once more, for a figure that needs it.
fn again<T: Copy>(value: &Result<T>) -> Result<T> {
    value.as_ref().copied().map_err(|error| anyhow!("{error:#}"))
}

fn by_edge(pair: (EdgeEffort, EdgeEffort), edge: Edge) -> EdgeEffort {
    match edge {
        Edge::Rise => pair.0,
        Edge::Fall => pair.1,
    }
}

// ----------------------------------------------------------------------------
// Chained path
// ----------------------------------------------------------------------------

/// Stage rows of one input edge and its whole-path row, from walef's timing
/// and the chained run. A failed run fails every row.
fn path_rows(timing: &delay::Timing, chain: &chain::Chain, run: &Result<chain::Measured>) -> Vec<Check> {
    let edge = timing.input_edge.name();
    let taken = |pick: &dyn Fn(&chain::Measured) -> f64, walef: f64| match run {
        Ok(measured) => Ok((walef, pick(measured))),
        Err(error) => Err(anyhow!("the run of input {edge} failed: {error:#}")),
    };
    let mut checks = Vec::new();
    for (index, (link, step)) in chain.links.iter().zip(&timing.steps).enumerate() {
        let figure = format!("path input {edge}, stage {} {}", index + 1, link.label());
        let delay = taken(&|measured| measured.delay.get(index).copied().unwrap_or(f64::NAN), step.delay);
        let slew = taken(&|measured| measured.slew.get(index).copied().unwrap_or(f64::NAN), step.out_slew);
        checks.push(Check::reported(format!("{figure}, delay"), Unit::Ps, delay));
        checks.push(Check::reported(format!("{figure}, output slew"), Unit::Ps, slew));
    }
    let whole = format!("path input {edge}, whole path, {edge}>{}, delay", timing.output_edge().name());
    checks.push(Check::new(whole, Unit::Ps, PATH_BOUND, taken(&|measured| measured.path, timing.delay())));
    checks
}

/// The example path timed by walef and run whole, one deck per input edge.
fn path_checks(model: &Path, runs_folder: &Path, kit: &Kit, corner: &'static Corner) -> Result<Vec<Check>> {
    let names = delay::parse_path(PATH)?;
    let cells: Vec<&str> = names.iter().map(|name| name.cell.as_str()).collect();
    let library = delay::Library::read(model, corner.name, &cells)?;
    let stages = delay::stages(&library, &names, &[])?;
    let setting = chain::Setting::of_kit(kit, corner, &cells)?;

    let mut checks = Vec::new();
    for edge in Edge::BOTH {
        let timing = match delay::time(&stages, edge, PATH_SLEW, PATH_LOAD) {
            Ok(timing) => timing,
            Err(error) => {
                let figure = format!("path input {}, whole path, delay", edge.name());
                checks.push(Check::new(figure, Unit::Ps, PATH_BOUND, Err(error.context("walef delay"))));
                continue;
            }
        };
        let chain = chain::of_path(&stages, &timing, PATH_SLEW, PATH_LOAD)?;
        let name = format!("path-{}", edge.name());
        let run = chain::simulate(runs_folder, &name, &setting, &chain);
        if let Err(error) = &run {
            eprintln!("walef: crosscheck: run {name} failed: {error:#}");
        }
        checks.extend(path_rows(&timing, &chain, &run));
    }
    Ok(checks)
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

const HEADINGS: [&str; 6] = ["figure", "walef", "direct", "difference", "bound", "result"];

fn rows<'a>(checks: impl IntoIterator<Item = &'a Check>) -> Vec<[String; 6]> {
    checks
        .into_iter()
        .map(|check| {
            let [walef, direct, difference, verdict] = check.cells();
            let bound = check.bound.map_or("-".into(), |bound| format!("{bound} %"));
            [check.figure.clone(), walef, direct, difference, bound, verdict]
        })
        .collect()
}

fn console(checks: &[&Check]) -> String {
    let table: Vec<Vec<String>> =
        std::iter::once(HEADINGS.map(String::from)).chain(rows(checks.iter().copied())).map(Vec::from).collect();
    report::columns(&table)
}

fn markdown(checks: &[Check], path_checks: &[Check], corner: &str, s_ref: f64, tau: Option<f64>, model: &Path) -> String {
    let mut text = format!("# walef crosscheck at {corner}\n\n## 1. Method\n\n");
    text.push_str(&format!(
        "Every figure that the sign-off tool does not simulate again is compared at one point with separate \
         `ngspice -b` runs of the kit netlist on the walef bench. Delay and slew are measured by `.meas` trig and \
         targ at the Liberty thresholds and pin charge by `.meas integ` of the input source current. The walef \
         figures are computed from the fit files by the effort module at s_ref = {:.2} ps. The direct tau, g and p \
         come from least-squares lines through the delays at h = 1 to 8, the direct slew term from the delays at \
         s_ref -10 % and +10 % with h = 4, and the direct output slew and pin capacitance from the run at h = 4.\n\n",
        s_ref * 1e12
    ));
    if let Some(tau) = tau {
        text.push_str(&format!("The direct tau of {:.3} ps turns the direct slopes and intercepts into g and p.\n\n", tau * 1e12));
    }
    text.push_str("## 2. Results\n\nThe table gives each figure with its difference from the direct value in percent of the direct value.\n\n");
    text.push_str("| figure | walef | direct | difference | bound | result |\n|---|---|---|---|---|---|\n");
    for row in rows(checks) {
        let _ = writeln!(text, "| {} |", row.join(" | "));
    }

    text.push_str("\n## 3. Chained path\n\n");
    text.push_str(&format!(
        "The path {PATH} is timed by `walef delay` from the model file {} with a {:.0} ps input slew and {:.0} fF on \
         the last output, and is run whole for each input edge as one `ngspice -b` deck of the chained kit \
         netlists. Each side input is tied to a rail at the state that walef chose for that edge, and the state is \
         named with its stage in the table. The path input is the driver edge of the same slew, and the deck has \
         the bench's models, options and 1 ps largest step. Stage delays and output slews are measured at the \
         Liberty thresholds on the chained nets and are reported only. The whole-path delay must lie within \
         {PATH_BOUND} % of the ngspice value.\n\n",
        model.display(),
        PATH_SLEW * 1e12,
        PATH_LOAD * 1e15
    ));
    text.push_str("The table gives each stage and the whole path with the difference in percent of the ngspice value.\n\n");
    text.push_str("| figure | walef | ngspice | difference | bound | result |\n|---|---|---|---|---|---|\n");
    for row in rows(path_checks) {
        let _ = writeln!(text, "| {} |", row.join(" | "));
    }
    text
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

/// The figures of the fit files of build/<corner>/, and the example path from
/// a model file (the committed one where none is given).
pub fn run(kit_name: &str, build: &Path, corner_name: &str, model: Option<&Path>) -> Result<()> {
    let kit = Kit::open(kit_name)?;
    let corner = kit::corner(corner_name)?;
    let model = model.map(Path::to_path_buf).unwrap_or_else(|| model_file::committed(corner.name));
    let folder = build.join(corner.name);
    require_done(&folder)?;
    let report: PathBuf = folder.join("crosscheck.md");
    files::remove(&report)?;

    let inverter = read_fit(&folder, REFERENCE)?;
    let gate = read_fit(&folder, GATE)?;
    let inverter_bench = bench_of(&kit, corner, &inverter)?;
    let gate_bench = bench_of(&kit, corner, &gate)?;
    let inverter_arc = inverter.arcs.first().ok_or_else(|| anyhow!("{REFERENCE} has no arc"))?;
    let gate_arc = arc_of(&gate, GATE_INPUT)?;
    let s_ref = inverter.domain.s_ref;

    // direct runs
    let mut plan = Vec::new();
    for h in LINE_H {
        for (prefix, bench, arc) in [("inv", &inverter_bench, inverter_arc), ("gate", &gate_bench, gate_arc)] {
            plan.push(Direct { name: format!("{prefix}-h{h}"), bench, arc: &arc.arc, slew: s_ref, load: h * arc.c_in });
        }
    }
    for (name, factor) in [("inv-fast", 1.0 - SLEW_STEP), ("inv-slow", 1.0 + SLEW_STEP)] {
        plan.push(Direct {
            name: name.into(),
            bench: &inverter_bench,
            arc: &inverter_arc.arc,
            slew: factor * s_ref,
            load: H_REF * inverter_arc.c_in,
        });
    }
    let runs_folder = folder.join("crosscheck");
    run_folder(&runs_folder, &kit)?;
    eprintln!("walef: crosscheck: {} ngspice -b runs in {}", plan.len(), runs_folder.display());
    let mut runs: Runs = BTreeMap::new();
    for run in &plan {
        let outcome = run_direct(&runs_folder, &kit.stdcell_spice(), run).map_err(|error| format!("{error:#}"));
        if let Err(reason) = &outcome {
            eprintln!("walef: crosscheck: run {} failed: {reason}", run.name);
        }
        runs.insert(run.name.clone(), outcome);
    }

    // figures
    let tau = effort::tau(&inverter);
    let tau_direct = direct_tau(&runs, "inv");
    let gate_table = table_row(&gate, GATE_INPUT);
    let inverter_table = table_row(&inverter, &inverter_arc.arc.input);
    let mut checks = Vec::new();

    let tau_pair = || Ok((again(&tau)?, again(&tau_direct)?));
    checks.push(Check::new(format!("tau, {REFERENCE} A>Y"), Unit::Ps, TAU_BOUND, tau_pair()));

    let label = gate_arc.arc.label();
    for edge in [Edge::Fall, Edge::Rise] {
        let effort = || -> Result<((f64, f64), (f64, f64))> {
            let (tau, tau_direct) = (again(&tau)?, again(&tau_direct)?);
            let walef = by_edge(again(&gate_table)?, edge);
            let (slope, intercept) = direct_line(&runs, "gate", edge)?;
            Ok(((walef.slope / tau, slope / tau_direct), (walef.intercept / tau, intercept / tau_direct)))
        };
        let (g, p) = match effort() {
            Ok((g, p)) => (Ok(g), Ok(p)),
            Err(error) => (Err(anyhow!("{error:#}")), Err(error)),
        };
        checks.push(Check::new(format!("g, {GATE} {label}, output {}", edge.name()), Unit::Bare, G_BOUND, g));
        checks.push(Check::new(format!("p, {GATE} {label}, output {}", edge.name()), Unit::Bare, P_BOUND, p));
    }

    let slew_term = || -> Result<(f64, f64)> {
        let walef = by_edge(again(&inverter_table)?, Edge::Fall).slew_term;
        let slow = taken(&runs, "inv-slow")?.delay[&Edge::Fall];
        let fast = taken(&runs, "inv-fast")?.delay[&Edge::Fall];
        Ok((walef, (slow - fast) / (2.0 * SLEW_STEP * s_ref)))
    };
    checks.push(Check::new(format!("slew term, {REFERENCE} A>Y, output fall"), Unit::Bare, SLEW_TERM_BOUND, slew_term()));

    let at_h_ref = format!("inv-h{H_REF}");
    for edge in Edge::BOTH {
        let out_slew = || -> Result<(f64, f64)> {
            let walef = by_edge(again(&inverter_table)?, edge).out_slew;
            Ok((walef, taken(&runs, &at_h_ref)?.out_slew[&edge]))
        };
        let figure = format!("output slew, {REFERENCE} A>Y, output {}", edge.name());
        checks.push(Check::new(figure, Unit::Ps, OUT_SLEW_BOUND, out_slew()));
    }

    let pin = inverter
        .input(&inverter_arc.arc.input)
        .ok_or_else(|| anyhow!("{REFERENCE} has no input {}", inverter_arc.arc.input))?;
    for edge in Edge::BOTH {
        let capacitance = || -> Result<(f64, f64)> {
            let stored = if edge == Edge::Rise { pin.rise_capacitance } else { pin.fall_capacitance };
            // The source current is negative while it charges the pin on a rise, positive on a fall.
            let charge = taken(&runs, &at_h_ref)?.charge[&edge];
            let into_pin = if edge == Edge::Rise { -charge } else { charge };
            if into_pin <= 0.0 {
                bail!("the input source charge on the {} edge has the wrong sign ({charge:e} C)", edge.name());
            }
            Ok((stored, into_pin / inverter_bench.vdd))
        };
        checks.push(Check::new(format!("{} capacitance, {REFERENCE} {}", edge.name(), pin.name), Unit::Ff, PIN_BOUND, capacitance()));
    }

    // chained path
    eprintln!("walef: crosscheck: the path {PATH} run whole, one deck per input edge");
    let path_checks = path_checks(&model, &runs_folder, &kit, corner)
        .unwrap_or_else(|error| vec![Check::new("path, whole path, delay", Unit::Ps, PATH_BOUND, Err(error))]);

    // report
    let every: Vec<&Check> = checks.iter().chain(&path_checks).collect();
    print!("{}", console(&every));
    files::write(&report, &markdown(&checks, &path_checks, corner.name, s_ref, tau_direct.as_ref().ok().copied(), &model))?;
    eprintln!("walef: wrote {}", report.display());
    let failed: Vec<&str> = every.iter().filter(|check| !check.passes()).map(|check| check.figure.as_str()).collect();
    if !failed.is_empty() {
        bail!("crosscheck failed for {}", failed.join("; "));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;


    #[test]
    fn bounds_both_ways() {
        for bound in [TAU_BOUND, G_BOUND, P_BOUND, SLEW_TERM_BOUND, OUT_SLEW_BOUND, PIN_BOUND] {
            for direct in [7.5e-12, -2.0] {
                for sign in [1.0, -1.0] {
                    let inside = direct * (1.0 + sign * (bound - 0.01) / 100.0);
                    let past = direct * (1.0 + sign * (bound + 0.01) / 100.0);
                    assert!(within(inside, direct, bound).unwrap(), "{inside} {direct} {bound}");
                    assert!(!within(past, direct, bound).unwrap(), "{past} {direct} {bound}");
                }
            }
        }
        assert!(within(2.0 * 7.5e-12, 7.5e-12, TAU_BOUND).is_ok_and(|pass| !pass));
        assert!(within(1.0, 0.0, TAU_BOUND).is_err());
        assert!(within(f64::NAN, 1.0, TAU_BOUND).is_err());
    }

    #[test]
    fn check_verdicts() {
        let pass = Check::new("tau", Unit::Ps, TAU_BOUND, Ok((7.6e-12, 7.5e-12)));
        assert!(pass.passes());
        assert_eq!(pass.cells()[3], "pass");
        let fail = Check::new("tau", Unit::Ps, TAU_BOUND, Ok((7.5e-12, 7.8e-12)));
        assert!(!fail.passes());
        assert_eq!(fail.cells()[3], "fail");
        let missing = Check::new("tau", Unit::Ps, TAU_BOUND, Err(anyhow!("measure delay_fall failed")));
        assert!(!missing.passes());
        assert!(missing.cells()[3].contains("delay_fall"));
    }

    #[test]
    fn path_gate_both_ways() {
        let ngspice = 174.2e-12;
        for sign in [1.0, -1.0] {
            let inside = ngspice * (1.0 + sign * 0.0999);
            let past = ngspice * (1.0 + sign * 0.1001);
            assert!(Check::new("path", Unit::Ps, PATH_BOUND, Ok((inside, ngspice))).passes(), "{inside}");
            let missed = Check::new("path", Unit::Ps, PATH_BOUND, Ok((past, ngspice)));
            assert!(!missed.passes(), "{past}");
            assert_eq!(missed.cells()[3], "fail");
        }
    }

    #[test]
    fn reported_rows_fail_only_without_values() {
        for values in [(100e-12, 150e-12), (150e-12, 100e-12)] {
            let row = Check::reported("stage 3 delay", Unit::Ps, Ok(values));
            assert!(row.passes());
            assert_eq!(row.cells()[3], "-");
            assert_eq!(rows([&row])[0][4], "-");
        }
        assert!(!Check::reported("stage 3 delay", Unit::Ps, Err(anyhow!("measure delay_3 failed"))).passes());
        assert!(!Check::reported("stage 3 delay", Unit::Ps, Ok((1e-12, 0.0))).passes());
        assert!(!Check::reported("stage 3 delay", Unit::Ps, Ok((1e-12, f64::NAN))).passes());
    }

    fn arc_fit(input: &str, side: &[(&str, bool)]) -> ArcFit {
        ArcFit {
            arc: Arc {
                input: input.into(),
                output: "Y".into(),
                sense: crate::cell::Sense::NegativeUnate,
                side: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
            },
            c_in: 3e-15,
            edges: BTreeMap::new(),
            unfitted: BTreeMap::new(),
            hand_g: BTreeMap::new(),
            points: Vec::new(),
        }
    }

    fn step(arc: &ArcFit, in_edge: Edge, delay: f64, out_slew: f64, arrival: f64) -> delay::Step<'_> {
        delay::Step {
            state: delay::State { arc, condition: None },
            in_edge,
            out_edge: in_edge.other(),
            load: 3e-15,
            h: 1.0,
            in_slew: 40e-12,
            delay,
            out_slew,
            arrival,
        }
    }

    #[test]
    fn path_rows_pair_each_stage() {
        // inv_1 A>Y then nand3_1 B>Y with A=1 C=1, input rise
        let (inverter, gate) = (arc_fit("A", &[]), arc_fit("B", &[("A", true), ("C", true)]));
        let timing = delay::Timing {
            input_edge: Edge::Rise,
            steps: vec![step(&inverter, Edge::Rise, 30e-12, 20e-12, 30e-12), step(&gate, Edge::Fall, 60e-12, 40e-12, 90e-12)],
            carried: vec![1, 1],
            dropped: 0,
        };
        let link = |cell: &str, arc: &ArcFit, in_edge: Edge| chain::Link {
            cell: cell.into(),
            input: arc.arc.input.clone(),
            output: "Y".into(),
            side: arc.arc.side.clone(),
            in_edge,
            out_edge: in_edge.other(),
        };
        let chained = chain::Chain {
            links: vec![link("sg13g2_inv_1", &inverter, Edge::Rise), link("sg13g2_nand3_1", &gate, Edge::Fall)],
            slew: 40e-12,
            load: 8e-15,
            settle: 1e-9,
        };
        let run = |path: f64| Ok(chain::Measured { delay: vec![31e-12, 66e-12], slew: vec![21e-12, 44e-12], path });

        let checks = path_rows(&timing, &chained, &run(97e-12));
        assert_eq!(checks.len(), 5);
        let values: Vec<(f64, f64)> = checks.iter().map(|check| *check.values.as_ref().unwrap()).collect();
        assert_eq!(values, vec![(30e-12, 31e-12), (20e-12, 21e-12), (60e-12, 66e-12), (40e-12, 44e-12), (90e-12, 97e-12)]);
        assert!(checks[2].figure.contains("stage 2 nand3_1 B>Y A=1 C=1, fall>rise, delay"), "{}", checks[2].figure);
        assert!(checks[4].figure.contains("whole path, rise>rise"), "{}", checks[4].figure);
        assert!(checks.iter().all(Check::passes));
        assert_eq!((checks[2].bound, checks[4].bound), (None, Some(PATH_BOUND)));

        // 90 ps against 100.1 ps is -10.09 %, against 81.8 ps +10.02 %
        for ngspice in [100.1e-12, 81.8e-12] {
            let checks = path_rows(&timing, &chained, &run(ngspice));
            assert!(!checks[4].passes(), "{ngspice}");
            assert!(checks[..4].iter().all(Check::passes));
        }

        let failed: Result<chain::Measured> = Err(anyhow!("measure delay_path failed"));
        let checks = path_rows(&timing, &chained, &failed);
        assert!(checks.iter().all(|check| !check.passes()));
        assert!(checks[4].cells()[3].contains("delay_path"), "{:?}", checks[4].cells());

        let short = Ok(chain::Measured { delay: vec![31e-12], slew: vec![21e-12], path: 97e-12 });
        let checks = path_rows(&timing, &chained, &short);
        assert!(checks[0].passes() && !checks[2].passes() && !checks[3].passes());
    }

    #[test]
    fn line_by_hand() {
        // 7 h + 28 with residuals +1, -1, -1, +1, whose sum and h-weighted sum are zero
        let points = [(1.0, 36.0), (2.0, 41.0), (3.0, 48.0), (4.0, 57.0)];
        let (slope, intercept) = line(&points).unwrap();
        assert!((slope - 7.0).abs() < 1e-12 && (intercept - 28.0).abs() < 1e-12, "{slope} {intercept}");
        // 1, 3, 2, 5 over x = 0 to 3: slope 1.1, intercept 1.1
        let (slope, intercept) = line(&[(0.0, 1.0), (1.0, 3.0), (2.0, 2.0), (3.0, 5.0)]).unwrap();
        assert!((slope - 1.1).abs() < 1e-12 && (intercept - 1.1).abs() < 1e-12, "{slope} {intercept}");
        assert!(line(&[(1.0, 2.0)]).is_err());
        assert!(line(&[(2.0, 1.0), (2.0, 3.0)]).is_err());
    }

    #[test]
    fn tau_is_the_mean_of_both_slopes() {
        let mut runs: Runs = BTreeMap::new();
        for h in LINE_H {
            let delay = BTreeMap::from([(Edge::Rise, 8e-12 * h + 20e-12), (Edge::Fall, 6e-12 * h + 25e-12)]);
            let measured = Measured { delay, out_slew: BTreeMap::new(), charge: BTreeMap::new() };
            runs.insert(format!("inv-h{h}"), Ok(measured));
        }
        assert!((direct_tau(&runs, "inv").unwrap() - 7e-12).abs() < 1e-20);
        runs.insert("inv-h3".into(), Err("measure delay_fall failed".into()));
        assert!(direct_tau(&runs, "inv").unwrap_err().to_string().contains("inv-h3"));
        runs.remove("inv-h3");
        assert!(direct_tau(&runs, "inv").is_err());
    }

    fn inverter() -> (Bench, Arc) {
        let subckt = crate::kit::Subckt {
            name: "sg13g2_inv_1".into(),
            ports: ["Y", "A", "VDD", "VSS"].iter().map(|port| port.to_string()).collect(),
            text: ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n".into(),
            devices: Vec::new(),
        };
        let thresholds = crate::fit::bench::Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [0.2; 2], upper: [0.8; 2], derate: 1.0 };
        let corner = crate::kit::corner("tt").unwrap();
        let shape = crate::spice::driver::Shape::ramp();
        let bench = Bench::new(&subckt, &["A".into()], &["Y".into()], corner, "models.lib", thresholds, &shape).unwrap();
        let arc = Arc { input: "A".into(), output: "Y".into(), sense: crate::cell::Sense::NegativeUnate, side: BTreeMap::new() };
        (bench, arc)
    }

    #[test]
    fn direct_decks_measure_the_final_level() {
        let (bench, arc) = inverter();
        let run = Direct { name: "inv".into(), bench: &bench, arc: &arc, slew: 60e-12, load: 4e-15 };
        let deck = direct_deck(&run, Path::new("/kit/cells.spice"), Edge::Rise).unwrap();
        // a 100 ps ramp from 20 ps and 1500 ps to settle, measured a step before the end
        assert!(deck.contains("meas tran final_fall find v(y) at=1.619000000000e-9"), "{deck}");
        assert!(deck.contains(&format!("tran 1e-12 {:e} 0 1e-12", bench.arc_end(60e-12, Edge::Rise))), "{deck}");
        assert!((bench.arc_end(60e-12, Edge::Rise) - 1.62e-9).abs() < 1e-21);
    }

    #[test]
    fn direct_runs_must_settle_within_two_percent() {
        let (bench, arc) = inverter();
        let printed = |edge: &str, level: f64| {
            format!(
                "delay_{edge}            =  3.000000e-11 targ=  1.300000e-10 trig=  1.000000e-10\n\
                 slew_{edge}             =  2.000000e-11 targ=  1.400000e-10 trig=  1.200000e-10\n\
                 charge_rise           = -3.600000e-15\n\
                 charge_fall           =  3.400000e-15\n\
                 final_{edge}            =  {level:.6e}\n"
            )
        };
        let read = |in_edge: Edge, text: &str| {
            let mut into = Measured { delay: BTreeMap::new(), out_slew: BTreeMap::new(), charge: BTreeMap::new() };
            read_measures(text, &bench, &arc, in_edge, &mut into).map(|_| into)
        };
        // 2 % of 1.2 V is 24 mV: 1.9 % passes and 2.1 % fails, for both output edges
        let found = read(Edge::Rise, &printed("fall", 0.0228)).unwrap();
        assert_eq!((found.delay[&Edge::Fall], found.out_slew[&Edge::Fall], found.charge[&Edge::Rise]), (3e-11, 2e-11, -3.6e-15));
        let error = format!("{:#}", read(Edge::Rise, &printed("fall", 0.0252)).unwrap_err());
        assert!(error.contains("sg13g2_inv_1 output Y had not settled") && error.contains("0.0252 V against the rail at 0.0000 V"), "{error}");
        assert!(read(Edge::Fall, &printed("rise", 1.1772)).is_ok());
        let error = format!("{:#}", read(Edge::Fall, &printed("rise", 1.1748)).unwrap_err());
        assert!(error.contains("1.1748 V against the rail at 1.2000 V and the 2 % level at 1.1760 V"), "{error}");
        // a final level that is missing or failed fails the run
        let missing = printed("fall", 0.0).replace("final_fall", "final_other");
        assert!(format!("{:#}", read(Edge::Rise, &missing).unwrap_err()).contains("no measure final_fall"));
        let failed = printed("fall", 0.0).replace("=  0.000000e0", "=  failed");
        assert!(format!("{:#}", read(Edge::Rise, &failed).unwrap_err()).contains("final_fall failed"));
    }

    #[test]
    fn deck_includes_the_kit_netlist() {
        let deck = "* title\n.subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS n\n.ends\nxdut y a vdd vss sg13g2_inv_1\n.end";
        let text = kit_netlist(deck, "sg13g2_inv_1", Path::new("/kit/cells.spice")).unwrap();
        assert_eq!(text, "* title\n.include \"/kit/cells.spice\"\nxdut y a vdd vss sg13g2_inv_1\n.end");
        assert!(kit_netlist(deck, "sg13g2_inv_2", Path::new("/kit/cells.spice")).is_err());
        assert!(kit_netlist("* title\n.subckt sg13g2_inv_1 Y A\n.end", "sg13g2_inv_1", Path::new("x")).is_err());
    }

}
