// ============================================================================
// paths.rs    paths timed by calculator, ngspice and sta
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{done_stamp, levels_text, read_fits, Arc, Domain, Edge, FitFile, REFERENCE};
use crate::cells;
use crate::check::adder::{self, AdderTimes, CarryRun};
use crate::check::chain::{self, Chain, Link, Measured};
use crate::check::gate::{error, within, BOUND};
use crate::check::histogram::{self, PathError};
use crate::check::mapping::{self, Mapped};
use crate::check::sta::{self, Mode, Timed};
use crate::check::floor;
use crate::check::sizing::{self, Sizing};
use crate::check::study;
use crate::files;
use crate::fit::bench::slot;
use crate::fit::{prepare, report};
use crate::kit::{self, Corner, Kit};
use crate::liberty::{merge, writer};
use crate::model_file::{self, ModelFile};
use crate::path::delay::{self, short, Library, Outside, Stage, StageName, Timing};
use crate::path::size;
use crate::spice::driver::Shape;
use crate::spice::pool::{self, Pool, Request};

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// The SDF read back by sta must give the calculator's total within this.
pub const SDF_SLACK: f64 = 0.1 * PS;

/// Chained runs that one worker takes in a row on one loaded circuit.
const SHARED_RUNS: usize = 8;

/// Paths of sample cells alone that the calculator must time on both input
/// edges, so that it is gated at a corner fitted by sample.
pub const SAMPLE_PATHS: usize = 2;

// ----------------------------------------------------------------------------
// Paths file
// ----------------------------------------------------------------------------

/// One line of the paths file: `NAME SLEW LOAD STAGE...`.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub line: usize,
    pub name: String,
    pub slew: f64,
    pub load: f64,
    pub names: Vec<StageName>,
}

impl Case {
    pub fn path(&self) -> String {
        self.names.iter().map(StageName::label).collect::<Vec<_>>().join(" ")
    }
}

pub fn parse_cases(text: &str, source: &str) -> Result<Vec<Case>> {
    let form = "NAME SLEW LOAD STAGE..., such as 'example 40ps 8fF inv_1:A>Y nand3_1:B>Y'";
    let mut cases = Vec::new();
    for sizing::Line { line, name, slew, load, rest } in sizing::case_lines(text, source, form)? {
        let names = delay::parse_path(&rest.join(" ")).with_context(|| format!("{source} line {line}"))?;
        cases.push(Case { line, name, slew, load, names });
    }
    Ok(cases)
}

// ----------------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------------

/// One stage as the chained deck and sta pass it, with every side state of its arc.
#[derive(Clone, Debug, PartialEq)]
pub struct StageStates {
    pub name: StageName,
    pub states: Vec<Arc>,
}

/// Why the calculator gives no figure of a path and input edge at this corner.
#[derive(Clone, Debug, PartialEq)]
pub enum Untimed {
    /// Cells of the path without a model at this corner.
    Unfitted(Vec<String>),
    /// A stage whose h or input slew leaves the corner's domain.
    Outside(Outside),
}

impl Untimed {
    pub fn text(&self, corner: &str) -> String {
        match self {
            Untimed::Unfitted(cells) => {
                let names: Vec<&str> = cells.iter().map(|cell| short(cell)).collect();
                format!("no model at {corner} of {}", names.join(", "))
            }
            Untimed::Outside(outside) => outside.brief(corner),
        }
    }
}

/// A path of the file with the side states of every stage and, where the
/// calculator can time it, its stages and the timing of each input edge.
pub struct Planned<'a> {
    pub case: &'a Case,
    pub passes: Vec<StageStates>,
    /// Empty where a cell of the path has no model.
    pub stages: Vec<Stage<'a>>,
    /// Rise first, then fall.
    pub timings: Vec<(Edge, Result<Timing<'a>, Untimed>)>,
}

impl Planned<'_> {
    /// Whether the calculator timed both input edges.
    pub fn timed(&self) -> bool {
        self.timings.iter().all(|(_, timing)| timing.is_ok())
    }

    pub fn cells(&self) -> BTreeSet<&str> {
        self.case.names.iter().map(|name| name.cell.as_str()).collect()
    }
}

/// Cells whose side states are read from the kit netlist's logic: every cell
/// of a path that holds a cell without a model.
pub fn logic_cells(library: &Library, cases: &[Case]) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for case in cases {
        if case.names.iter().all(|name| library.holds(&name.cell)) {
            continue;
        }
        for name in &case.names {
            if !found.contains(&name.cell) {
                found.push(name.cell.clone());
            }
        }
    }
    found
}

/// The side states of one stage from the arcs of its cell's truth table.
fn logic_states(name: &StageName, logic: &BTreeMap<String, Vec<Arc>>) -> Result<StageStates> {
    let arcs = logic.get(&name.cell).ok_or_else(|| anyhow!("{} has neither a model nor a truth table", name.cell))?;
    let states: Vec<Arc> = arcs.iter().filter(|arc| arc.input == name.input && arc.output == name.output).cloned().collect();
    if states.is_empty() {
        let inputs: BTreeSet<&str> = arcs.iter().map(|arc| arc.input.as_str()).collect();
        let outputs: BTreeSet<&str> = arcs.iter().map(|arc| arc.output.as_str()).collect();
        bail!(
            "{} has no arc from {} to {}; its inputs are {} and its outputs {}",
            name.cell,
            name.input,
            name.output,
            inputs.into_iter().collect::<Vec<_>>().join(", "),
            outputs.into_iter().collect::<Vec<_>>().join(", ")
        );
    }
    Ok(StageStates { name: name.clone(), states })
}

/// Every path of the file, before any chained run. A path whose cells are
/// all fitted is timed by the calculator on each input edge, unless a stage
/// leaves the domain; the others take their side states from `logic`. A
/// garbled stage or a missed arc is an error of the file.
pub fn plan<'a>(library: &'a Library, logic: &BTreeMap<String, Vec<Arc>>, cases: &'a [Case], source: &str) -> Result<Vec<Planned<'a>>> {
    let mut planned = Vec::new();
    for case in cases {
        let at = || format!("{source} line {} ({})", case.line, case.name);
        let mut unfitted: Vec<String> = Vec::new();
        for name in &case.names {
            if !library.holds(&name.cell) && !unfitted.contains(&name.cell) {
                unfitted.push(name.cell.clone());
            }
        }

        // a cell without a model
        if !unfitted.is_empty() {
            let passes = case
                .names
                .iter()
                .enumerate()
                .map(|(index, name)| logic_states(name, logic).with_context(|| format!("stage {} ({})", index + 1, name.label())))
                .collect::<Result<Vec<_>>>()
                .with_context(at)?;
            let timings = Edge::BOTH.into_iter().map(|edge| (edge, Err(Untimed::Unfitted(unfitted.clone())))).collect();
            planned.push(Planned { case, passes, stages: Vec::new(), timings });
            continue;
        }

        // every cell fitted
        let stages = delay::stages(library, &case.names, &[]).with_context(at)?;
        let passes = stages
            .iter()
            .map(|stage| StageStates { name: stage.name.clone(), states: stage.states.iter().map(|state| state.arc.arc.clone()).collect() })
            .collect();
        let mut timings = Vec::new();
        for edge in Edge::BOTH {
            let timing = match delay::time(&stages, edge, case.slew, case.load) {
                Ok(timing) => Ok(timing),
                Err(refusal) => match refusal.downcast::<Outside>() {
                    Ok(outside) => Err(Untimed::Outside(outside)),
                    Err(refusal) => return Err(refusal.context(format!("{}: input {}", at(), edge.name()))),
                },
            };
            timings.push((edge, timing));
        }
        planned.push(Planned { case, passes, stages, timings });
    }
    Ok(planned)
}

/// Every combination of the stages' side states, as indices into each stage's states.
pub fn combinations(counts: &[usize]) -> Vec<Vec<usize>> {
    let mut found = vec![Vec::new()];
    for &count in counts {
        found = found
            .into_iter()
            .flat_map(|head: Vec<usize>| {
                (0..count).map(move |index| {
                    let mut next = head.clone();
                    next.push(index);
                    next
                })
            })
            .collect();
    }
    found
}

fn chain_of(passes: &[StageStates], choice: &[usize], input_edge: Edge, slew: f64, load: f64, settle: f64) -> Chain {
    let mut links = Vec::new();
    let mut edge = input_edge;
    for (pass, &index) in passes.iter().zip(choice) {
        let state = &pass.states[index];
        let out_edge = state.sense.output_edge(edge);
        links.push(Link {
            cell: pass.name.cell.clone(),
            input: pass.name.input.clone(),
            output: pass.name.output.clone(),
            side: state.side.clone(),
            in_edge: edge,
            out_edge,
        });
        edge = out_edge;
    }
    Chain { links, slew, load, settle }
}

/// Time each stage of a chain is given to settle at a corner.
fn settle_time(domain: &Domain) -> f64 {
    chain::SETTLE_SLEWS * domain.slew_max
}

/// The combination that the calculator chose for its slowest path.
fn chosen(passes: &[StageStates], timing: &Timing) -> Result<Vec<usize>> {
    passes
        .iter()
        .zip(&timing.steps)
        .map(|(pass, step)| {
            pass.states
                .iter()
                .position(|state| *state == step.state.arc.arc)
                .ok_or_else(|| anyhow!("stage {} was timed in a state that it does not have", pass.name.label()))
        })
        .collect()
}

/// Paths whose cells all lie in the sample and which the calculator timed on both input edges.
pub fn sample_paths<'a>(planned: &'a [Planned], sample: &[String]) -> Vec<&'a str> {
    planned
        .iter()
        .filter(|path| path.timed() && path.cells().iter().all(|cell| sample.iter().any(|name| name == cell)))
        .map(|path| path.case.name.as_str())
        .collect()
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

/// The Liberty library that sta and Yosys read, and where it was chosen.
pub struct Chosen {
    pub path: PathBuf,
    pub given: bool,
}

impl Chosen {
    pub fn text(&self) -> String {
        let origin = if self.given { "given by --lib" } else { "the committed library of the corner" };
        format!("{} ({origin})", self.path.display())
    }
}

/// Refuses a library of another corner and one that lacks a cell of the paths.
pub fn check_library(text: &str, corner: &str, cells: &BTreeSet<&str>) -> Result<()> {
    let name = merge::library_name(text)?;
    let expected = format!("walef_sg13g2_{corner}");
    if name != expected {
        bail!("the library is {name}, not {expected} of corner {corner}");
    }
    let held = mapping::library_cells(text)?;
    let missing: Vec<&str> = cells.iter().copied().filter(|cell| !held.contains(*cell)).collect();
    if !missing.is_empty() {
        bail!(
            "the library lacks {} of the paths; at a corner fitted by sample, give the committed whole library with \
             --lib lib/{expected}.lib",
            missing.iter().map(|cell| short(cell)).collect::<Vec<_>>().join(", ")
        );
    }
    Ok(())
}

/// Arcs of cells from operating points of their kit netlists, as the fit finds them.
fn find_logic(kit: &Kit, corner: &Corner, pool: &Pool, cells: &[String]) -> Result<BTreeMap<String, Vec<Arc>>> {
    if cells.is_empty() {
        return Ok(BTreeMap::new());
    }
    // operating points only, so the edge that drives the benches plays no part
    let mut prepared = prepare::prepare_all(kit, corner, cells, &Shape::ramp())?;
    prepare::find_logic(pool, &mut prepared)?;
    Ok(prepared.into_iter().map(|cell| (cell.name, cell.arcs)).collect())
}

// ----------------------------------------------------------------------------
// Gates
// ----------------------------------------------------------------------------

/// Index of the largest error in size; the first where several tie.
pub fn worst(errors: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in errors.iter().enumerate() {
        if best.is_none_or(|at| value.abs() > errors[at].abs()) {
            best = Some(index);
        }
    }
    best
}

/// One gated figure of one path and input edge.
#[derive(Clone, Debug)]
pub struct Gate {
    pub what: &'static str,
    pub path: String,
    pub value: f64,
    pub reference: f64,
    /// Percent of the reference, or an absolute slack in seconds.
    pub bound: Bound,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bound {
    Percent(f64),
    Seconds(f64),
}

impl Gate {
    pub fn passed(&self) -> bool {
        match self.bound {
            Bound::Percent(bound) => within(self.value, self.reference, bound),
            Bound::Seconds(slack) => (self.value - self.reference).abs() <= slack,
        }
    }

    /// The difference in the unit of its bound.
    fn size(&self) -> f64 {
        match self.bound {
            Bound::Percent(_) => error(self.value, self.reference),
            Bound::Seconds(_) => (self.value - self.reference) / PS,
        }
    }

    fn difference(&self) -> String {
        match self.bound {
            Bound::Percent(_) => format!("{:+.2} %", error(self.value, self.reference)),
            Bound::Seconds(_) => format!("{:+.3} ps", (self.value - self.reference) / PS),
        }
    }

    fn bound_text(&self) -> String {
        match self.bound {
            Bound::Percent(bound) => format!("{bound} %"),
            Bound::Seconds(slack) => format!("{} ps", slack / PS),
        }
    }
}


// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

/// The calculator's figures of one path and edge.
struct Calculated<'a> {
    timing: &'a Timing<'a>,
    sdf: Timed,
    /// Table delay of each stage at its measured input slew and the calculator's load.
    table: Vec<f64>,
}

/// One path and input edge timed every way that the corner allows.
struct ThreeWays<'a> {
    planned: &'a Planned<'a>,
    input_edge: Edge,
    calculated: Option<Calculated<'a>>,
    untimed: Option<&'a Untimed>,
    /// The combination that sta and the SPICE figure take: the calculator's,
    /// else the simulator's slowest.
    states: Vec<usize>,
    chain: Chain,
    spice: Measured,
    /// The simulator's slowest combination and its run.
    slowest: (Vec<usize>, Measured),
    combinations: usize,
    disabled: Timed,
    case_only: Timed,
}

impl ThreeWays<'_> {
    fn label(&self) -> String {
        format!("{} input {}", self.planned.case.name, self.input_edge.name())
    }

    fn output_edge(&self) -> Edge {
        self.chain.links.last().map_or(self.input_edge, |link| link.out_edge)
    }

    fn edges(&self) -> String {
        format!("{}>{}", self.input_edge.name(), self.output_edge().name())
    }

    fn states_text(&self, choice: &[usize]) -> String {
        self.planned
            .passes
            .iter()
            .zip(choice)
            .enumerate()
            .map(|(index, (pass, &state))| format!("{}:{}", index + 1, state_text(&pass.states[state]).replace(' ', ",")))
            .collect::<Vec<_>>()
            .join(" ")
    }

    /// Path, edges, then the calculator, SPICE and sta totals with the errors
    /// of the calculator and of sta against SPICE.
    fn totals(&self) -> Vec<String> {
        let spice = self.spice.path;
        let calculator = self.calculated.as_ref().map(|calculated| calculated.timing.delay());
        let none = || "-".to_string();
        vec![
            self.label(),
            self.edges(),
            calculator.map_or_else(none, ps),
            ps(spice),
            calculator.map_or_else(none, |value| percent(value, spice)),
            ps(self.disabled.arrival),
            percent(self.disabled.arrival, spice),
        ]
    }

    /// Whose states sta and the SPICE figure take.
    fn states_origin(&self) -> &'static str {
        if self.calculated.is_some() {
            "calculator's"
        } else {
            "simulator's slowest"
        }
    }

    /// What the calculator did on this path and edge at the corner.
    fn status(&self, corner: &str) -> String {
        match self.untimed {
            None => "gated".into(),
            Some(untimed) => format!("not gated: {}", untimed.text(corner)),
        }
    }

    fn gates(&self) -> Vec<Gate> {
        let path = self.label();
        let sta = Gate {
            what: "sta against SPICE",
            path: path.clone(),
            value: self.disabled.arrival,
            reference: self.spice.path,
            bound: Bound::Percent(BOUND),
        };
        let Some(calculated) = &self.calculated else {
            return vec![sta];
        };
        let total = calculated.timing.delay();
        vec![
            Gate { what: "calculator against SPICE", path: path.clone(), value: total, reference: self.spice.path, bound: Bound::Percent(BOUND) },
            sta,
            Gate {
                what: "slowest against slowest",
                path: path.clone(),
                value: total,
                reference: self.slowest.1.path,
                bound: Bound::Percent(BOUND),
            },
            Gate {
                what: "SDF read back against calculator",
                path,
                value: calculated.sdf.arrival,
                reference: total,
                bound: Bound::Seconds(SDF_SLACK),
            },
        ]
    }
}

/// `A=1 C=1`, or `-` where the arc has no side inputs.
fn state_text(arc: &Arc) -> String {
    if arc.side.is_empty() {
        return "-".into();
    }
    levels_text(&arc.side)
}

/// The table's delay of each stage at the input slew measured in the chain.
fn table_delays(planned: &Planned, timing: &Timing, chain: &Chain, spice: &Measured) -> Result<Vec<f64>> {
    let mut found = Vec::new();
    for (index, (stage, step)) in planned.stages.iter().zip(&timing.steps).enumerate() {
        let tables = writer::group_tables(stage.fit, step.state.arc)?;
        let slot = writer::TABLES
            .iter()
            .position(|(_, edge, quantity)| *edge == step.out_edge && *quantity == writer::Quantity::Delay)
            .ok_or_else(|| anyhow!("no delay table of the output {} edge", step.out_edge.name()))?;
        let slew_in = if index == 0 { chain.slew } else { spice.slew[index - 1] };
        let delay = tables[slot]
            .at(slew_in, step.load)
            .with_context(|| format!("stage {} ({}) at its measured input slew", index + 1, stage.name.label()))?;
        found.push(delay);
    }
    Ok(found)
}

/// The adder mapped by Yosys, its carry path in ngspice and its sta figures.
struct AdderResult {
    mapped: Mapped,
    carry: CarryRun,
    times: AdderTimes,
}

impl AdderResult {
    /// sta with the arcs of the constant pins cut against ngspice, by the edge of cin.
    fn gates(&self) -> Vec<Gate> {
        Edge::BOTH
            .into_iter()
            .map(|edge| Gate {
                what: "carry path sta against SPICE",
                path: format!("adder cin {}", edge.name()),
                value: self.times.disabled.paths[slot(edge)].arrival,
                reference: self.carry.edge(edge).delay,
                bound: Bound::Percent(BOUND),
            })
            .collect()
    }

    fn text(&self) -> String {
        let mapped = &self.mapped;
        let cells: Vec<String> = mapped.cells.iter().map(|(cell, count)| format!("{count} {}", short(cell))).collect();
        let total: usize = mapped.cells.values().sum();
        let worst = &self.times.worst;
        let mut text = format!(
            "{total} cells ({}), {:.4} um2; proof: {}\nworst path {} {} to {} {}, {} ps\n",
            cells.join(", "),
            mapped.area,
            mapped.proof,
            worst.start,
            worst.start_edge.name(),
            worst.end,
            worst.end_edge.name(),
            ps(worst.arrival)
        );
        for warning in &mapped.warnings {
            let _ = writeln!(text, "harmless warning: {warning}");
        }
        let _ = writeln!(
            text,
            "carry path a = 1111, b = 0000, cin 40 ps, 10 fF on every output; {} input pins constant\n",
            self.times.disabled.constant_pins
        );
        let mut rows = vec![["cin", "SPICE", "SPICE slew", "sta", "sta slew", "error", "sta case only", "over sta"].map(String::from).to_vec()];
        for edge in Edge::BOTH {
            let (spice, cut, case) = (self.carry.edge(edge), self.times.disabled.paths[slot(edge)], self.times.case.paths[slot(edge)]);
            rows.push(vec![
                edge.name().to_string(),
                ps(spice.delay),
                ps(spice.slew),
                ps(cut.arrival),
                ps(cut.slew),
                format!("{:+.2} %", error(cut.arrival, spice.delay)),
                ps(case.arrival),
                format!("{:+.2} %", error(case.arrival, cut.arrival)),
            ]);
        }
        text.push_str(&report::columns(&rows));
        text
    }
}


// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

fn ps(value: f64) -> String {
    format!("{:.2}", value / PS)
}

fn percent(value: f64, reference: f64) -> String {
    format!("{:+.2} %", error(value, reference))
}

/// What was run and read at the corner, for the head of both reports.
struct Scope<'a> {
    corner: &'a str,
    source: &'a str,
    library: &'a Chosen,
    model: &'a Path,
    fitted: Vec<&'a str>,
    domain: Domain,
    sample_file: &'a Path,
}

impl Scope<'_> {
    fn domain_text(&self) -> String {
        let domain = &self.domain;
        format!("input slew {} ps to {} ps, h {} to {}", ps(domain.slew_min), ps(domain.slew_max), domain.h_min, domain.h_max)
    }

    fn fitted_text(&self) -> String {
        self.fitted.iter().map(|cell| short(cell)).collect::<Vec<_>>().join(", ")
    }

    fn sample_text(&self, gated: &[&str]) -> String {
        format!(
            "paths of the sample cells of {} alone that the calculator timed on both edges: {} ({}); at least {SAMPLE_PATHS} are needed",
            self.sample_file.display(),
            gated.len(),
            if gated.is_empty() { "none".to_string() } else { gated.join(", ") }
        )
    }
}

fn paths_table(results: &[ThreeWays], corner: &str) -> String {
    let mut rows = vec![["path", "edges", "SPICE", "sta", "sta states", "calculator"].map(String::from).to_vec()];
    for result in results {
        rows.push(vec![
            result.label(),
            result.edges(),
            format!("{} combinations", result.combinations),
            "gated".into(),
            result.states_origin().into(),
            result.status(corner),
        ]);
    }
    report::columns(&rows)
}

fn whole_table(results: &[ThreeWays]) -> String {
    let mut rows = vec![[
        "path", "edges", "calculator", "SPICE", "error", "sta", "error", "sta case only", "over sta", "SPICE slowest",
        "slowest error", "SDF read back",
    ]
    .map(String::from)
    .to_vec()];
    let none = || "-".to_string();
    for result in results {
        let calculator = result.calculated.as_ref().map(|calculated| calculated.timing.delay());
        let mut row = result.totals();
        row.extend([
            ps(result.case_only.arrival),
            percent(result.case_only.arrival, result.disabled.arrival),
            ps(result.slowest.1.path),
            calculator.map_or_else(none, |value| percent(value, result.slowest.1.path)),
            result.calculated.as_ref().map_or_else(none, |calculated| ps(calculated.sdf.arrival)),
        ]);
        rows.push(row);
    }
    report::columns(&rows)
}

fn stage_table(result: &ThreeWays) -> String {
    let mut rows = vec![[
        "stage", "arc", "state", "edges", "load fF", "calc delay", "SPICE delay", "sta delay", "table at SPICE slew",
        "waveform share", "calc slew", "SPICE slew", "sta slew",
    ]
    .map(String::from)
    .to_vec()];
    let none = || "-".to_string();
    let last = result.chain.links.len() - 1;
    for (index, link) in result.chain.links.iter().enumerate() {
        let spice = result.spice.delay[index];
        let sta = &result.disabled.stages[index];
        let step = result.calculated.as_ref().map(|calculated| (&calculated.timing.steps[index], calculated.table[index]));
        let load = match step {
            Some((step, _)) => format!("{:.3}", step.load / FF),
            None if index == last => format!("{:.3}", result.chain.load / FF),
            None => "next pin".into(),
        };
        rows.push(vec![
            (index + 1).to_string(),
            result.planned.passes[index].name.label(),
            state_text(&result.planned.passes[index].states[result.states[index]]),
            format!("{}>{}", link.in_edge.name(), link.out_edge.name()),
            load,
            step.map_or_else(none, |(step, _)| ps(step.delay)),
            ps(spice),
            ps(sta.delay),
            step.map_or_else(none, |(_, table)| ps(table)),
            step.map_or_else(none, |(_, table)| percent(spice, table)),
            step.map_or_else(none, |(step, _)| ps(step.out_slew)),
            ps(result.spice.slew[index]),
            ps(sta.slew),
        ]);
    }
    report::columns(&rows)
}

fn gate_table(gates: &[Gate]) -> String {
    let mut rows = vec![["gate", "path", "value ps", "reference ps", "difference", "bound", "result"].map(String::from).to_vec()];
    for gate in gates {
        rows.push(vec![
            gate.what.to_string(),
            gate.path.clone(),
            format!("{:.3}", gate.value / PS),
            format!("{:.3}", gate.reference / PS),
            gate.difference(),
            gate.bound_text(),
            if gate.passed() { "pass".into() } else { "MISS".into() },
        ]);
    }
    report::columns(&rows)
}

/// Paths and edges that the calculator did not time, each with its reason.
fn untimed_lines(results: &[ThreeWays], corner: &str) -> Vec<String> {
    results
        .iter()
        .filter_map(|result| result.untimed.map(|untimed| format!("{}: {}", result.label(), untimed.text(corner))))
        .collect()
}

struct Outcome<'a> {
    results: &'a [ThreeWays<'a>],
    adder: &'a AdderResult,
    gates: &'a [Gate],
    sample_gated: &'a [&'a str],
    failures: &'a [String],
    sizings: &'a [Sizing],
    sizing_source: &'a str,
}

fn report_text(scope: &Scope, outcome: &Outcome, histograms: &str, misses: &[String]) -> String {
    let Outcome { results, adder, gates, sample_gated, failures, .. } = *outcome;
    let corner = scope.corner;
    let mut text = format!(
        "walef check at {corner}: {} paths of {}, each input edge timed by ngspice on the chained kit netlists \
         (walef's engine, every combination of side states) and by sta from {}, with case analysis and the side arcs \
         disabled. The calculator times a path from the model file {} ({}) where it holds every cell and every \
         stage lies inside the {corner} domain ({}); sta takes the calculator's states there and the simulator's \
         slowest elsewhere. Times in ps.\n\n",
        results.len() / 2,
        scope.source,
        scope.library.text(),
        scope.model.display(),
        scope.fitted_text(),
        scope.domain_text()
    );
    let _ = writeln!(text, "1 Paths\n\n{}", paths_table(results, corner));
    let _ = writeln!(text, "{}\n", scope.sample_text(sample_gated));
    let _ = writeln!(text, "2 Whole paths\n\n{}", whole_table(results));
    let _ = writeln!(text, "3 Stages");
    for result in results {
        let _ = writeln!(
            text,
            "\n{} ({}), slew {} ps, load {:.3} fF\n{} states {}; simulator's slowest {} ({:.2} ps) of {} combinations\n",
            result.label(),
            result.planned.case.path(),
            ps(result.chain.slew),
            result.chain.load / FF,
            result.states_origin(),
            result.states_text(&result.states),
            result.states_text(&result.slowest.0),
            result.slowest.1.path / PS,
            result.combinations
        );
        text.push_str(&stage_table(result));
    }
    let _ = writeln!(
        text,
        "\n4 Adder\n\nmapped onto {}; its carry path is timed by sta from that library and by ngspice on the kit \
         subcircuits, so it needs no model\n\n{}",
        scope.library.text(),
        adder.text()
    );
    let _ = writeln!(text, "5 Gates\n\n{}", gate_table(gates));
    let mut kinds: Vec<&str> = Vec::new();
    for gate in gates {
        if !kinds.contains(&gate.what) {
            kinds.push(gate.what);
        }
    }
    for kind in kinds {
        let own: Vec<&Gate> = gates.iter().filter(|gate| gate.what == kind).collect();
        let sizes: Vec<f64> = own.iter().map(|gate| gate.size()).collect();
        if let Some(at) = worst(&sizes) {
            let _ = writeln!(text, "largest, {kind}: {} ({})", own[at].difference(), own[at].path);
        }
    }
    let _ = writeln!(text, "\n{}\n", result_line(gates, failures));
    let _ = writeln!(text, "6 Histograms\n\n{histograms}");
    let _ = writeln!(text, "7 Misses of the fit\n");
    if misses.is_empty() {
        text.push_str("none\n");
    }
    for line in misses {
        let _ = writeln!(text, "{line}");
    }
    text
}

fn result_line(gates: &[Gate], failures: &[String]) -> String {
    let passed = gates.iter().filter(|gate| gate.passed()).count();
    let verdict = if failures.is_empty() { "PASS" } else { "FAIL" };
    format!("result: {verdict}, {passed} of {} gates passed", gates.len())
}

/// The short report: every path and edge by its totals, what was not gated
/// and why, the sized paths, the carry path and the result.
fn summary_text(scope: &Scope, outcome: &Outcome) -> String {
    let Outcome { results, adder, gates, sample_gated, failures, sizings, sizing_source } = *outcome;
    let corner = scope.corner;
    let mut text = format!("walef check at {corner}, paths of {}\n\n", scope.source);
    let header = [
        ["library", &scope.library.text()],
        ["model file", &format!("{} ({})", scope.model.display(), scope.fitted_text())],
        ["domain", &scope.domain_text()],
    ];
    text.push_str(&report::columns(&header.iter().map(|row| row.map(String::from).to_vec()).collect::<Vec<_>>()));

    let mut rows = vec![["path", "edges", "calculator", "SPICE", "error", "sta", "error", "sta states"].map(String::from).to_vec()];
    for result in results {
        let mut row = result.totals();
        row.push(result.states_origin().into());
        rows.push(row);
    }
    let _ = writeln!(text, "\nWhole paths, times in ps\n\n{}", report::columns(&rows));

    let _ = writeln!(text, "Not timed by the calculator at {corner}\n");
    let untimed = untimed_lines(results, corner);
    if untimed.is_empty() {
        text.push_str("none\n");
    }
    for line in untimed {
        let _ = writeln!(text, "{line}");
    }
    let _ = writeln!(text, "\n{}\n", scope.sample_text(sample_gated));
    let _ = writeln!(text, "Sized paths, the effort sizing gated\n\n{}", sizing::text(sizings, sizing_source));

    let mut rows = vec![["cin", "SPICE", "sta", "error"].map(String::from).to_vec()];
    for edge in Edge::BOTH {
        let (spice, sta) = (adder.carry.edge(edge).delay, adder.times.disabled.paths[slot(edge)].arrival);
        rows.push(vec![edge.name().to_string(), ps(spice), ps(sta), percent(sta, spice)]);
    }
    let total: usize = adder.mapped.cells.values().sum();
    let _ = writeln!(text, "Carry path of the mapped adder ({total} cells), times in ps\n\n{}", report::columns(&rows));

    let _ = writeln!(text, "{}", result_line(gates, failures));
    for failure in failures {
        let _ = writeln!(text, "  {failure}");
    }
    text
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

pub struct Options<'a> {
    pub cases: &'a Path,
    pub sizing: &'a Path,
    pub adder: &'a Path,
    /// The model file of the calculator; the committed one where absent.
    pub model: Option<&'a Path>,
    /// The library that sta and Yosys read; the committed one where absent.
    pub library: Option<&'a Path>,
    pub sample: &'a Path,
    pub tcl: &'a Path,
    pub sta: &'a str,
    pub yosys: &'a str,
    pub jobs: Option<usize>,
    /// Whether the driver-edge study runs.
    pub study: bool,
}

/// The fit files whose proof points the histograms show: those of a finished
/// fit in the corner's build folder, which the model file does not carry.
fn proof_fits(folder: &Path) -> Result<(Vec<FitFile>, String)> {
    if !done_stamp(folder).is_file() {
        let text = format!(
            "{} holds no finished fit, so no proof point is counted below; make libraries draws them over the whole fit",
            folder.display()
        );
        return Ok((Vec::new(), text));
    }
    let fits = read_fits(folder)?;
    let cells: Vec<&str> = fits.iter().map(|fit| short(&fit.cell)).collect();
    let text = format!("The proof points are those of the fit files in {} ({}).", folder.join("fit").display(), cells.join(", "));
    Ok((fits, text))
}

/// The study's part of the report, or the plain statement that it was left out.
fn study_section(study: Option<&study::Study>) -> String {
    match study {
        Some(study) => study.text(),
        None => "Not run: walef check was given --no-study, so no stage was cut and no edge was compared.\n".to_string(),
    }
}

pub fn run(kit_name: &str, build: &Path, corner_name: &str, options: &Options) -> Result<()> {
    let corner = kit::corner(corner_name)?;
    let folder = build.join(corner.name);
    let model = options.model.map(Path::to_path_buf).unwrap_or_else(|| model_file::committed(corner.name));
    let chosen_library = match options.library {
        Some(path) => Chosen { path: path.to_path_buf(), given: true },
        None => Chosen { path: PathBuf::from("lib").join(format!("walef_sg13g2_{}.lib", corner.name)), given: false },
    };
    if !chosen_library.path.is_file() {
        bail!("the library {} cannot be found", chosen_library.text());
    }
    let liberty = chosen_library.path.clone();
    if !options.adder.is_file() {
        bail!("the adder's RTL {} cannot be found", options.adder.display());
    }
    if !options.sample.is_file() {
        bail!("the sample's cells file {} cannot be found", options.sample.display());
    }
    let sample = cells::read(&options.sample.display().to_string())?;
    let source = options.cases.display().to_string();
    let text = std::fs::read_to_string(options.cases).with_context(|| format!("cannot read {source}"))?;
    let cases = parse_cases(&text, &source)?;
    let sizing_source = options.sizing.display().to_string();
    let sizing_text = std::fs::read_to_string(options.sizing).with_context(|| format!("cannot read {sizing_source}"))?;
    let sizing_cases = sizing::parse_cases(&sizing_text, &sizing_source)?;

    // library and model file
    let cells: BTreeSet<&str> = cases.iter().flat_map(|case| case.names.iter().map(|name| name.cell.as_str())).collect();
    let library_text = std::fs::read_to_string(&liberty).with_context(|| format!("cannot read {}", liberty.display()))?;
    check_library(&library_text, corner.name, &cells).with_context(|| format!("library {}", chosen_library.text()))?;
    let model_file = ModelFile::read_for(&model, corner.name)?;
    let library = Library::of_model(&model_file, &model.display().to_string(), corner.name, &[])?;
    let fits = model_file.fits();
    let domain = library.domain()?;
    let settle = settle_time(&domain);
    let kit = Kit::open(kit_name)?;
    let setting = chain::Setting::of_kit(&kit, corner, &cells.iter().copied().collect::<Vec<_>>())?;
    let mut sizings = sizing::plan(&library, &size::kit_cells(&kit)?, &sizing_cases);

    let check_folder = folder.join("check");
    if check_folder.exists() {
        std::fs::remove_dir_all(&check_folder).with_context(|| format!("cannot clear {}", check_folder.display()))?;
    }
    let sta_folder = check_folder.join("sta");
    std::fs::create_dir_all(&sta_folder).with_context(|| format!("cannot make {}", sta_folder.display()))?;
    let jobs = pool::jobs(options.jobs)?;
    let pool = Pool::new(&check_folder.join("run"), jobs, &kit.spiceinit())?;

    // plan
    let needed = logic_cells(&library, &cases);
    if !needed.is_empty() {
        let names: Vec<&str> = needed.iter().map(|cell| short(cell)).collect();
        eprintln!("walef: check: side states of {} from the kit netlists' logic", names.join(", "));
    }
    let logic = find_logic(&kit, corner, &pool, &needed)?;
    let planned = plan(&library, &logic, &cases, &source)?;

    // SPICE, every combination of side states, one deck a path; a worker
    // takes up to SHARED_RUNS combinations of one path and edge, which share a circuit
    let mut groups: Vec<(usize, usize, Vec<Vec<usize>>)> = Vec::new();
    let mut requests = Vec::new();
    let mut chains = Vec::new();
    for (case_index, planned) in planned.iter().enumerate() {
        for (edge_index, (edge, _)) in planned.timings.iter().enumerate() {
            let counts: Vec<usize> = planned.passes.iter().map(|pass| pass.states.len()).collect();
            let choices = combinations(&counts);
            for choice in &choices {
                let chain = chain_of(&planned.passes, choice, *edge, planned.case.slew, planned.case.load, settle);
                requests.push(chain::request(&setting, &chain)?);
                chains.push(chain);
            }
            groups.push((case_index, edge_index, choices));
        }
    }
    eprintln!("walef: check: {} chained runs of {} paths on {jobs} workers", requests.len(), planned.len());
    let mut slices: Vec<&[Request]> = Vec::new();
    let mut rest = requests.as_slice();
    for (_, _, choices) in &groups {
        let (head, tail) = rest.split_at(choices.len());
        slices.extend(head.chunks(SHARED_RUNS));
        rest = tail;
    }
    let outcomes = pool.run_groups(&slices, "check").into_iter().flatten();
    let mut runs = Vec::new();
    for (outcome, chain) in outcomes.zip(&chains) {
        let label = chain.links.iter().map(|link| link.label()).collect::<Vec<_>>().join("; ");
        let values = outcome.map_err(|reason| anyhow!("chained run failed ({label}): {reason}"))?;
        let measured = chain::decode(&values, &setting, chain).with_context(|| format!("chained run {label}"))?;
        runs.push(measured);
    }
    if runs.len() != chains.len() {
        bail!("{} chained runs came back of {}", runs.len(), chains.len());
    }

    // the sized paths, one chained run a sizing and input edge
    let sized_cells = sizing::cells(&sizings);
    let sizing_setting = chain::Setting::of_kit(&kit, corner, &sized_cells.iter().map(String::as_str).collect::<Vec<_>>())?;
    sizing::run(&pool, &sizing_setting, &mut sizings);

    // sta and the figures of each path and edge
    let mut results = Vec::new();
    let mut next = 0;
    for (case_index, edge_index, choices) in &groups {
        let planned = &planned[*case_index];
        let (input_edge, timing) = &planned.timings[*edge_index];
        let first = next;
        next += choices.len();
        let paths: Vec<f64> = runs[first..next].iter().map(|run| run.path).collect();
        let slowest = delay::slowest(&paths).ok_or_else(|| anyhow!("no combination was run"))?;
        let states = match timing {
            Ok(timing) => chosen(&planned.passes, timing)?,
            Err(_) => choices[slowest].clone(),
        };
        let spot = choices.iter().position(|choice| *choice == states).ok_or_else(|| anyhow!("the states that sta takes were not run"))?;
        let spice = runs[first + spot].clone();

        let chain = chain_of(&planned.passes, &states, *input_edge, planned.case.slew, planned.case.load, settle);
        let name = format!("{}-{}", planned.case.name, input_edge.name());
        let time = |mode: &Mode, suffix: &str| {
            sta::time(options.sta, options.tcl, &sta_folder, &format!("{name}-{suffix}"), &liberty, &chain, mode)
                .with_context(|| format!("sta, {name}, {suffix}"))
        };
        let disabled = time(&Mode::Disabled, "disabled")?;
        let case_only = time(&Mode::Case, "case")?;
        let calculated = match timing {
            Ok(timing) => {
                let sdf_file = sta_folder.join(format!("{name}.sdf"));
                files::write(&sdf_file, &delay::sdf(&planned.stages, timing)?)?;
                let sdf = time(&Mode::Sdf(sdf_file), "sdf")?;
                let table = table_delays(planned, timing, &chain, &spice)?;
                Some(Calculated { timing, sdf, table })
            }
            Err(_) => None,
        };
        results.push(ThreeWays {
            planned,
            input_edge: *input_edge,
            calculated,
            untimed: timing.as_ref().err(),
            states,
            chain,
            spice,
            slowest: (choices[slowest].clone(), runs[first + slowest].clone()),
            combinations: choices.len(),
            disabled,
            case_only,
        });
    }

    // the adder mapped, proved, simulated and timed
    let map_folder = check_folder.join("map");
    let mapped = mapping::map(options.yosys, options.tcl, &map_folder, &liberty, options.adder, adder::TOP)?;
    let netlist = adder::Netlist::read(&mapped.json, adder::TOP)?;
    let carry = adder::simulate_carry(&pool, &adder::setting(&kit, corner, &netlist)?, &netlist)?;
    let times = adder::sta_adder(options.sta, options.tcl, &map_folder.join("sta"), &liberty, &mapped.verilog, &netlist)?;
    let adder = AdderResult { mapped, carry, times };

    // the floor of the table model on the same states
    let started = std::time::Instant::now();
    let floor_paths: Vec<floor::Path> = results
        .iter()
        .map(|result| floor::Path {
            label: result.label(),
            chain: &result.chain,
            chained: &result.spice,
            calculator: result
                .calculated
                .as_ref()
                .map(|calculated| (calculated.timing.delay(), calculated.timing.steps.iter().map(|step| step.load).collect())),
        })
        .collect();
    let floor_rows = floor::run(&pool, &setting, &floor::pins(&model_file), &floor_paths);
    let floor_runs: usize = floor_rows.iter().map(|row| row.stages.as_ref().map_or(0, Vec::len)).sum();
    eprintln!("walef: check: floor of the table model, {floor_runs} stage runs in {:.1} s", started.elapsed().as_secs_f64());

    // the driver edge study on the states that sta takes
    let chained: Vec<study::Chained> =
        results.iter().map(|result| study::Chained { label: result.label(), chain: &result.chain, measured: &result.spice }).collect();
    let study = if options.study {
        let reference = fits.iter().find(|fit| fit.cell == REFERENCE).ok_or_else(|| anyhow!("the model file holds no {REFERENCE}"))?;
        let study = study::run(&pool, &kit, &setting, reference, &chained)?;
        files::write(&check_folder.join("study.md"), &study.markdown())?;
        Some(study)
    } else {
        None
    };
    let study_text = study_section(study.as_ref());

    // gates and the sample rule
    let mut gates: Vec<Gate> = results.iter().flat_map(ThreeWays::gates).collect();
    gates.extend(adder.gates());
    gates.extend(sizing::gated(&sizings).into_iter().map(|gated| Gate {
        what: sizing::GATE,
        path: gated.path,
        value: gated.value,
        reference: gated.reference,
        bound: Bound::Percent(BOUND),
    }));
    let sample_gated = sample_paths(&planned, &sample);
    let mut failures: Vec<String> =
        gates.iter().filter(|gate| !gate.passed()).map(|gate| format!("{}, {}: {}", gate.path, gate.what, gate.difference())).collect();
    failures.extend(floor::failures(&floor_rows));
    failures.extend(sizing::failures(&sizings, &sizing_source));
    if sample_gated.len() < SAMPLE_PATHS {
        failures.push(format!(
            "the calculator timed {} paths of the sample cells alone on both edges at {}, fewer than {SAMPLE_PATHS}",
            sample_gated.len(),
            corner.name
        ));
    }

    // histograms and reports
    let path_errors: Vec<PathError> = gates
        .iter()
        .filter(|gate| matches!(gate.bound, Bound::Percent(_)))
        .map(|gate| PathError { label: gate.path.clone(), way: gate.what.to_string(), percent: error(gate.value, gate.reference) })
        .collect();
    let (proof_fits, proof_text) = proof_fits(&folder)?;
    let histograms = format!("{proof_text}\n\n{}", histogram::write(&check_folder, corner.name, &proof_fits, &path_errors)?);
    let misses = report::misses(&fits)?;
    let scope = Scope {
        corner: corner.name,
        source: &source,
        library: &chosen_library,
        model: &model,
        fitted: library.cells(),
        domain,
        sample_file: options.sample,
    };
    let outcome = Outcome {
        results: &results,
        adder: &adder,
        gates: &gates,
        sample_gated: &sample_gated,
        failures: &failures,
        sizings: &sizings,
        sizing_source: &sizing_source,
    };
    let report_file: PathBuf = check_folder.join("check.txt");
    let summary_file: PathBuf = check_folder.join("summary.txt");
    let mut report = report_text(&scope, &outcome, &histograms, &misses);
    let _ = write!(report, "\n8 Driver edge study\n\n{study_text}\n9 Floor of the table model\n\n{}", floor::stage_text(&floor_rows));
    let _ = write!(report, "\n10 Sizing\n\n{}", sizing::stage_text(&sizings, &sizing_source));
    files::write(&report_file, &report)?;
    let summary = format!(
        "{}\nFloor of the table model, not gated\n\n{}\nDriver edge study, not gated\n\n{study_text}",
        summary_text(&scope, &outcome),
        floor::text(&floor_rows)
    );
    files::write(&summary_file, &summary)?;
    print!("{report}");

    if !failures.is_empty() {
        bail!("the check at {} failed:\n  {}", corner.name, failures.join("\n  "));
    }
    eprintln!(
        "walef: check: {} gates passed; report in {}, summary in {}",
        gates.len(),
        report_file.display(),
        summary_file.display()
    );
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Sense;
    use crate::fit::domain::DomainFile;
    use crate::path::delay::tests::{inverter, nand2};
    use crate::path::delay::Figure;

    const CASES: &str = "\
# name  slew  load  stages
first   40ps  8fF   inv_1:A>Y nand2_1:A>Y

second  0.1ns 0.01pF  nand2_1:A>Y inv_1:A>Y   # a comment
";

    fn message<T>(result: Result<T>) -> String {
        match result {
            Ok(_) => panic!("an error was expected"),
            Err(error) => format!("{error:#}"),
        }
    }

    fn no_logic() -> BTreeMap<String, Vec<Arc>> {
        BTreeMap::new()
    }

    #[test]
    fn paths_file_is_read() {
        let cases = parse_cases(CASES, "paths.txt").unwrap();
        assert_eq!(cases.len(), 2);
        assert_eq!((cases[0].line, cases[0].name.as_str()), (2, "first"));
        assert_eq!(cases[0].path(), "inv_1:A>Y nand2_1:A>Y");
        assert!((cases[1].slew - 100e-12).abs() < 1e-18 && (cases[1].load - 10e-15).abs() < 1e-24);
        assert_eq!(cases[1].line, 4);
    }

    #[test]
    fn garbled_paths_files_fail() {
        let short = message(parse_cases("first 40ps 8fF\n", "paths.txt"));
        assert!(short.contains("paths.txt line 1") && short.contains("NAME SLEW LOAD STAGE"), "{short}");
        let unit = message(parse_cases("first 40 8fF inv_1:A>Y\n", "paths.txt"));
        assert!(unit.contains("line 1: slew") && unit.contains("'40'"), "{unit}");
        let load = message(parse_cases("first 40ps 8ff0 inv_1:A>Y\n", "paths.txt"));
        assert!(load.contains("line 1: load"), "{load}");
        let stage = message(parse_cases("first 40ps 8fF inv_1:A-Y\n", "paths.txt"));
        assert!(stage.contains("line 1") && stage.contains("stage 1"), "{stage}");
        let twice = message(parse_cases("first 40ps 8fF inv_1:A>Y\nfirst 40ps 8fF inv_1:A>Y\n", "paths.txt"));
        assert!(twice.contains("line 2") && twice.contains("line 1 already"), "{twice}");
        let name = message(parse_cases("fir/st 40ps 8fF inv_1:A>Y\n", "paths.txt"));
        assert!(name.contains("line 1: name 'fir/st' may hold only"), "{name}");
        assert!(message(parse_cases("# nothing\n\n", "paths.txt")).contains("paths.txt holds no case"));
    }

    #[test]
    fn paths_of_the_fit_and_refusals() {
        let library = Library::new("tt", vec![inverter(), nand2()]).unwrap();
        let good = parse_cases(CASES, "paths.txt").unwrap();
        let planned = plan(&library, &no_logic(), &good, "paths.txt").unwrap();
        assert_eq!(planned.len(), 2);
        assert!(planned.iter().all(Planned::timed));
        assert_eq!(planned[0].timings.iter().map(|(edge, _)| *edge).collect::<Vec<_>>(), vec![Edge::Rise, Edge::Fall]);
        assert_eq!(planned[0].passes[1].states, vec![nand2().arcs[0].arc.clone()]);

        // a cell with neither a model nor a truth table
        let unknown = parse_cases("third 40ps 8fF inv_1:A>Y nor2_1:A>Y\n", "paths.txt").unwrap();
        let error = message(plan(&library, &no_logic(), &unknown, "paths.txt"));
        assert!(error.contains("paths.txt line 1 (third)") && error.contains("has neither a model nor a truth table"), "{error}");

        // a missed arc stays an error of the file
        let mut missed = nand2();
        missed.arcs[0].edges.get_mut(&Edge::Rise).unwrap().accepted = false;
        let library = Library::new("tt", vec![inverter(), missed]).unwrap();
        let error = message(plan(&library, &no_logic(), &good, "paths.txt"));
        assert!(error.contains("line 2 (first)") && error.contains("left out of the library"), "{error}");
    }

    // ------------------------------------------------------------------------
    // A made-up corner
    // ------------------------------------------------------------------------

    /// inv_1 and nand2_1 at corner zz, whose domain runs over input slew 20 ps
    /// to 60 ps and h 0.5 to 4. inv_1 has C_in 2.1 fF, so its load runs from
    /// 1.05 fF to 8.4 fF.
    fn made_up_corner() -> Library {
        let domain = Domain { h_min: 0.5, h_max: 4.0, slew_min: 20e-12, slew_max: 60e-12, s_ref: 40e-12 };
        let fits = [inverter(), nand2()].map(|mut fit| {
            fit.corner = "zz".into();
            fit.domain = domain;
            fit
        });
        Library::new("zz", fits.to_vec()).unwrap()
    }

    fn outside<'a>(planned: &'a Planned, edge: Edge) -> &'a Outside {
        match planned.timings.iter().find(|(own, _)| *own == edge).map(|(_, timing)| timing) {
            Some(Err(Untimed::Outside(outside))) => outside,
            _ => panic!("{} input {} lies inside the domain", planned.case.name, edge.name()),
        }
    }

    /// Stage 2 of slow_second sees the first stage's output slew: input rise,
    /// sqrt(80 + 40 * 2.2 + 1.5 * 40) = 15.10 ps; input fall, sqrt(100 + 60 *
    /// 2.0 + 2 * 40) = 17.32 ps.
    #[test]
    fn paths_outside_a_made_up_domain_are_named() {
        let library = made_up_corner();
        let text = "\
inside       30ps  4fF    inv_1:A>Y
fast_input   19ps  4fF    inv_1:A>Y
slow_input   61ps  4fF    inv_1:A>Y
light        30ps  1fF    inv_1:A>Y
heavy        30ps  8.5fF  inv_1:A>Y
fast_second  40ps  4fF    inv_1:A>Y inv_1:A>Y
";
        let cases = parse_cases(text, "paths.txt").unwrap();
        let planned = plan(&library, &no_logic(), &cases, "paths.txt").unwrap();
        assert_eq!(planned.len(), 6);
        assert!(planned[0].timed());
        assert!(planned[1..].iter().all(|path| !path.timed()));
        // every path keeps its side states for SPICE and sta
        assert!(planned.iter().all(|path| path.passes.len() == path.case.names.len()));

        let named: Vec<(Figure, String)> =
            planned[1..].iter().map(|path| outside(path, Edge::Rise)).map(|found| (found.figure, found.brief("zz"))).collect();
        assert_eq!(
            named,
            vec![
                (Figure::SlewBelow, "stage 1 inv_1 A>Y input slew 19.00 ps below the zz domain's 20.00 ps".to_string()),
                (Figure::SlewAbove, "stage 1 inv_1 A>Y input slew 61.00 ps above the zz domain's 60.00 ps".to_string()),
                (Figure::HBelow, "stage 1 inv_1 A>Y h 0.4762 below the zz domain's 0.5".to_string()),
                (Figure::HAbove, "stage 1 inv_1 A>Y h 4.0476 above the zz domain's 4".to_string()),
                (Figure::SlewBelow, "stage 2 inv_1 A>Y input slew 15.10 ps below the zz domain's 20.00 ps".to_string()),
            ]
        );
        assert_eq!(outside(&planned[5], Edge::Fall).brief("zz"), "stage 2 inv_1 A>Y input slew 17.32 ps below the zz domain's 20.00 ps");
        assert_eq!(outside(&planned[5], Edge::Fall).stage, 2);
        let untimed = planned[3].timings[0].1.as_ref().unwrap_err();
        assert_eq!(untimed.text("zz"), "stage 1 inv_1 A>Y h 0.4762 below the zz domain's 0.5");
    }

    #[test]
    fn paths_just_past_each_limit() {
        let library = made_up_corner();
        let just = 1e-6;
        let (slew_min, slew_max, load_min, load_max) = (20e-12, 60e-12, 0.5 * 2.1e-15, 4.0 * 2.1e-15);
        let case = |slew: f64, load: f64| Case {
            line: 1,
            name: "edge".into(),
            slew,
            load,
            names: delay::parse_path("inv_1:A>Y").unwrap(),
        };
        let figure = |slew: f64, load: f64| {
            let cases = [case(slew, load)];
            let planned = plan(&library, &no_logic(), &cases, "paths.txt").unwrap();
            match &planned[0].timings[0].1 {
                Ok(_) => None,
                Err(Untimed::Outside(outside)) => Some(outside.figure),
                Err(other) => panic!("{other:?}"),
            }
        };

        // on each bound
        assert_eq!(figure(slew_min, 4e-15), None);
        assert_eq!(figure(slew_max, 4e-15), None);
        assert_eq!(figure(30e-12, load_min), None);
        assert_eq!(figure(30e-12, load_max), None);

        // just past each bound
        assert_eq!(figure(slew_min * (1.0 - just), 4e-15), Some(Figure::SlewBelow));
        assert_eq!(figure(slew_max * (1.0 + just), 4e-15), Some(Figure::SlewAbove));
        assert_eq!(figure(30e-12, load_min * (1.0 - just)), Some(Figure::HBelow));
        assert_eq!(figure(30e-12, load_max * (1.0 + just)), Some(Figure::HAbove));
    }

    #[test]
    fn paths_with_cells_not_fitted() {
        let library = made_up_corner();
        let nor2 = Arc { input: "A".into(), output: "Y".into(), sense: Sense::NegativeUnate, side: BTreeMap::from([("B".to_string(), false)]) };
        let inverter_arc = inverter().arcs[0].arc.clone();
        let logic = BTreeMap::from([
            ("sg13g2_inv_1".to_string(), vec![inverter_arc.clone()]),
            ("sg13g2_nor2_1".to_string(), vec![nor2.clone()]),
        ]);
        let cases = parse_cases("mixed 30ps 4fF inv_1:A>Y nor2_1:A>Y\nown 30ps 4fF inv_1:A>Y\n", "paths.txt").unwrap();

        assert_eq!(logic_cells(&library, &cases), vec!["sg13g2_inv_1".to_string(), "sg13g2_nor2_1".to_string()]);
        let planned = plan(&library, &logic, &cases, "paths.txt").unwrap();
        assert_eq!(planned[0].passes[0].states, vec![inverter_arc]);
        assert_eq!(planned[0].passes[1].states, vec![nor2]);
        assert!(planned[0].stages.is_empty());
        for (_, timing) in &planned[0].timings {
            assert_eq!(timing.as_ref().unwrap_err(), &Untimed::Unfitted(vec!["sg13g2_nor2_1".to_string()]));
            assert_eq!(timing.as_ref().unwrap_err().text("zz"), "no model at zz of nor2_1");
        }
        assert!(planned[1].timed());

        // a pin that the truth table does not hold
        let wrong = parse_cases("wrong 30ps 4fF nor2_1:C>Y\n", "paths.txt").unwrap();
        let error = message(plan(&library, &logic, &wrong, "paths.txt"));
        assert!(error.contains("line 1 (wrong)") && error.contains("stage 1 (nor2_1:C>Y)"), "{error}");
        assert!(error.contains("sg13g2_nor2_1 has no arc from C to Y; its inputs are A and its outputs Y"), "{error}");

        // chains of the simulator's combinations follow the sense of each state
        let chain = chain_of(&planned[0].passes, &[0, 0], Edge::Rise, 30e-12, 4e-15, 1e-9);
        let edges: Vec<(Edge, Edge)> = chain.links.iter().map(|link| (link.in_edge, link.out_edge)).collect();
        assert_eq!(edges, vec![(Edge::Rise, Edge::Fall), (Edge::Fall, Edge::Rise)]);
        assert_eq!(chain.links[1].side, BTreeMap::from([("B".to_string(), false)]));
    }

    #[test]
    fn sample_paths_need_every_cell_in_the_sample_and_both_edges() {
        let library = Library::new("tt", vec![inverter(), nand2()]).unwrap();
        let text = "inside 40ps 8fF inv_1:A>Y\nfast_input 5ps 8fF inv_1:A>Y\nboth 40ps 8fF inv_1:A>Y nand2_1:A>Y\n";
        let cases = parse_cases(text, "paths.txt").unwrap();
        let planned = plan(&library, &no_logic(), &cases, "paths.txt").unwrap();
        let sample = |names: &[&str]| names.iter().map(|name| format!("sg13g2_{name}")).collect::<Vec<_>>();
        assert_eq!(sample_paths(&planned, &sample(&["inv_1"])), vec!["inside"]);
        assert_eq!(sample_paths(&planned, &sample(&["inv_1", "nand2_1"])), vec!["inside", "both"]);
        assert!(sample_paths(&planned, &sample(&["nand2_1"])).is_empty());
    }

    /// The first stage's slew of at least SAMPLE_PATHS paths of sample cells
    /// alone lies inside every committed domain. Later stages and h need the
    /// fit, so the check itself fails at a corner where fewer are timed.
    #[test]
    fn sample_paths_start_inside_every_committed_domain() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("tests/cases/paths.txt")).unwrap();
        let cases = parse_cases(&text, "paths.txt").unwrap();
        let sample = cells::read(&root.join("tests/cases/sample.txt").display().to_string()).unwrap();
        let domains: Vec<Domain> = ["tt", "ss", "ff"]
            .iter()
            .map(|corner| DomainFile::read(&root.join(format!("domains/{corner}.toml"))).unwrap().domain())
            .collect();
        let inside: Vec<&str> = cases
            .iter()
            .filter(|case| case.names.iter().all(|name| sample.contains(&name.cell)))
            .filter(|case| domains.iter().all(|domain| case.slew >= domain.slew_min && case.slew <= domain.slew_max))
            .map(|case| case.name.as_str())
            .collect();
        assert!(inside.len() >= SAMPLE_PATHS, "{inside:?}");
    }

    #[test]
    fn library_of_the_corner_with_every_cell() {
        let text = "library (walef_sg13g2_zz) {\n  cell (sg13g2_inv_1) {\n  }\n  cell (sg13g2_nand2_1) {\n  }\n}\n";
        let cells = |names: &[&'static str]| names.iter().copied().collect::<BTreeSet<&str>>();
        assert!(check_library(text, "zz", &cells(&["sg13g2_inv_1", "sg13g2_nand2_1"])).is_ok());

        let error = message(check_library(text, "zz", &cells(&["sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_xnor2_1"])));
        assert!(error.contains("lacks nor2_1, xnor2_1") && error.contains("--lib lib/walef_sg13g2_zz.lib"), "{error}");
        let error = message(check_library(text, "tt", &cells(&["sg13g2_inv_1"])));
        assert!(error.contains("walef_sg13g2_zz, not walef_sg13g2_tt"), "{error}");
        assert!(check_library("/* empty */\n", "zz", &cells(&["sg13g2_inv_1"])).is_err());
        assert!(check_library("library (walef_sg13g2_zz) {\n}\n", "zz", &cells(&["sg13g2_inv_1"])).is_err());
    }

    #[test]
    fn a_study_left_out_is_said_so() {
        let text = study_section(None);
        assert!(text.starts_with("Not run") && text.contains("--no-study"), "{text}");
    }

    #[test]
    fn missing_inputs_fail_before_any_run() {
        let scratch = crate::files::Scratch::new("check");
        let build = scratch.0.clone();
        std::fs::create_dir_all(build.join("tt")).unwrap();
        let options = |model: Option<&'static Path>, library: Option<&'static Path>, sample: &'static Path| Options {
            cases: Path::new("tests/cases/paths.txt"),
            sizing: Path::new("tests/cases/sizing.txt"),
            adder: Path::new("tests/cases/adder.v"),
            model,
            library,
            sample,
            tcl: Path::new("tcl"),
            sta: "sta",
            yosys: "yosys",
            jobs: Some(1),
            study: true,
        };
        let sample = Path::new("tests/cases/sample.txt");
        let error = message(run(kit::KIT, &build, "tt", &options(None, Some(Path::new("lib/none.lib")), sample)));
        assert!(error.contains("lib/none.lib (given by --lib) cannot be found"), "{error}");
        let whole = Some(Path::new("lib/walef_sg13g2_tt.lib"));
        let error = message(run(kit::KIT, &build, "tt", &options(None, whole, Path::new("tests/cases/none.txt"))));
        assert!(error.contains("tests/cases/none.txt cannot be found"), "{error}");
        let error = message(run(kit::KIT, &build, "ss", &options(None, whole, sample)));
        assert!(error.contains("walef_sg13g2_tt, not walef_sg13g2_ss"), "{error}");
        let sizing = Options { sizing: Path::new("tests/cases/none.txt"), ..options(None, whole, sample) };
        let error = message(run(kit::KIT, &build, "tt", &sizing));
        assert!(error.contains("cannot read tests/cases/none.txt"), "{error}");

        // model files: missing, and of another corner
        let none = Some(Path::new("lib/model/none.json"));
        let error = message(run(kit::KIT, &build, "tt", &options(none, whole, sample)));
        assert!(error.contains("cannot read model file lib/model/none.json"), "{error}");
        let tt = Some(Path::new("lib/model/tt.json"));
        let error = message(run(kit::KIT, &build, "ss", &options(tt, Some(Path::new("lib/walef_sg13g2_ss.lib")), sample)));
        assert!(error.contains("lib/model/tt.json is of corner tt, not ss"), "{error}");
        assert!(!build.join("tt").join("check").exists() && !build.join("ss").join("check").exists());
    }

    #[test]
    fn combinations_in_order() {
        assert_eq!(combinations(&[1, 3, 2]).len(), 6);
        assert_eq!(combinations(&[2, 1, 2]), vec![vec![0, 0, 0], vec![0, 0, 1], vec![1, 0, 0], vec![1, 0, 1]]);
        assert_eq!(combinations(&[]), vec![Vec::<usize>::new()]);
        assert!(combinations(&[2, 0]).is_empty());
    }

    #[test]
    fn chain_edges_follow_each_state_sense() {
        let library = Library::new("tt", vec![inverter(), nand2()]).unwrap();
        let cases = parse_cases(CASES, "paths.txt").unwrap();
        let planned = plan(&library, &no_logic(), &cases, "paths.txt").unwrap();
        let chain = chain_of(&planned[0].passes, &[0, 0], Edge::Fall, 40e-12, 8e-15, 1e-9);
        let edges: Vec<(Edge, Edge)> = chain.links.iter().map(|link| (link.in_edge, link.out_edge)).collect();
        assert_eq!(edges, vec![(Edge::Fall, Edge::Rise), (Edge::Rise, Edge::Fall)]);
        assert_eq!(chain.links[1].side, BTreeMap::from([("B".to_string(), true)]));
        let timing = planned[0].timings[1].1.as_ref().unwrap();
        assert_eq!(chosen(&planned[0].passes, timing).unwrap(), vec![0, 0]);

        // the calculator's chain is the chain of its own combination
        let own = chain::of_path(&planned[0].stages, timing, 40e-12, 8e-15).unwrap();
        assert_eq!(chain_of(&planned[0].passes, &[0, 0], Edge::Fall, 40e-12, 8e-15, own.settle), own);
        assert_eq!(settle_time(&library.domain().unwrap()), own.settle);
    }

    // inv_1 twice, input rise, 40 ps, 8 fF. Stage 1 falls into the next pin's
    // fall capacitance of 2.2 fF: 6 + 2.6 * 2.2 + 0.12 * 40 = 16.52 ps. Stage 2
    // rises from the 55 ps slew simulated at stage 1, not the calculator's:
    // 8 + 3.2 * 8 + 0.15 * 55 = 41.85 ps. Both are planes, which the tables hold exactly.
    #[test]
    fn table_delay_at_the_simulated_slew() {
        let library = Library::new("tt", vec![inverter()]).unwrap();
        let cases = parse_cases("twice 40ps 8fF inv_1:A>Y inv_1:A>Y\n", "paths.txt").unwrap();
        let planned = plan(&library, &no_logic(), &cases, "paths.txt").unwrap();
        let timing = planned[0].timings[0].1.as_ref().unwrap();
        let chain = chain::of_path(&planned[0].stages, timing, 40e-12, 8e-15).unwrap();
        let spice = Measured { delay: vec![17e-12, 45e-12], slew: vec![55e-12, 60e-12], path: 62e-12 };
        let table = table_delays(&planned[0], timing, &chain, &spice).unwrap();
        assert!((table[0] / PS - 16.52).abs() < 1e-6, "{table:?}");
        assert!((table[1] / PS - 41.85).abs() < 1e-6, "{table:?}");
        // the waveform share of stage 2: 45 ps simulated against 41.85 ps
        assert!((error(spice.delay[1], table[1]) - 7.5269).abs() < 1e-3);
    }

    fn gate(value: f64, reference: f64, bound: Bound) -> Gate {
        Gate { what: "calculator against SPICE", path: "made up".into(), value, reference, bound }
    }

    #[test]
    fn path_gate_at_its_limit() {
        let percent = Bound::Percent(BOUND);
        assert!(gate(109.99, 100.0, percent).passed());
        assert!(!gate(110.01, 100.0, percent).passed());
        assert!(gate(90.01, 100.0, percent).passed());
        assert!(!gate(89.99, 100.0, percent).passed());
        // the reference is the simulated figure: 110 against 100 is +10 %, not 100 against 110
        assert!((error(110.0, 100.0) - 10.0).abs() < 1e-12);

        let slack = Bound::Seconds(SDF_SLACK);
        assert!(gate(100.09e-12, 100e-12, slack).passed());
        assert!(!gate(100.11e-12, 100e-12, slack).passed());
        assert!(gate(99.91e-12, 100e-12, slack).passed());
        assert!(!gate(99.89e-12, 100e-12, slack).passed());
    }

    #[test]
    fn worst_path_in_both_orders() {
        assert_eq!(worst(&[-7.5, 3.0]), Some(0));
        assert_eq!(worst(&[3.0, -7.5]), Some(1));
        assert_eq!(worst(&[2.0, 6.0]), Some(1));
        assert_eq!(worst(&[6.0, 2.0]), Some(0));
        assert_eq!(worst(&[4.0, -4.0]), Some(0));
        assert_eq!(worst(&[]), None);
    }
}
