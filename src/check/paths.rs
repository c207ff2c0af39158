// ============================================================================
// check.rs    paths timed by calculator, ngspice and sta
// ============================================================================

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{read_fits, require_done, Edge, FitFile};
use crate::check::adder::{self, AdderTimes, CarryRun};
use crate::check::chain::{self, Chain, Measured};
use crate::check::gate::{error, within, BOUND};
use crate::check::histogram::{self, PathError};
use crate::check::mapping::{self, Mapped};
use crate::check::sta::{self, Mode, Timed};
use crate::check::study;
use crate::files;
use crate::fit::bench::slot;
use crate::fit::report;
use crate::kit::{self, Kit};
use crate::liberty::{self, writer};
use crate::path::delay::{self, short, side_text, Library, Stage, StageName, Timing};
use crate::spice::pool::{self, Pool, Request};

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// The SDF read back by sta must give the calculator's total within this.
pub const SDF_SLACK: f64 = 0.1 * PS;

/// Chained runs that one worker takes in a row on one loaded circuit.
const SHARED_RUNS: usize = 8;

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
    let mut cases: Vec<Case> = Vec::new();
    for (number, line) in (1..).zip(text.lines()) {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let at = || format!("{source} line {number}");
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 4 {
            bail!("{}: '{line}' is not NAME SLEW LOAD STAGE..., such as 'example 40ps 8fF inv_1:A>Y nand3_1:B>Y'", at());
        }
        let name = words[0].to_string();
        if !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
            bail!("{}: path name '{name}' may hold only letters, digits, '_' and '-'", at());
        }
        if let Some(earlier) = cases.iter().find(|case| case.name == name) {
            bail!("{}: path name {name} was given on line {} already", at(), earlier.line);
        }
        let slew = delay::parse_time(words[1]).with_context(|| format!("{}: slew", at()))?;
        let load = delay::parse_load(words[2]).with_context(|| format!("{}: load", at()))?;
        let names = delay::parse_path(&words[3..].join(" ")).with_context(at)?;
        cases.push(Case { line: number, name, slew, load, names });
    }
    if cases.is_empty() {
        bail!("{source} holds no path");
    }
    Ok(cases)
}

// ----------------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------------

/// A path of the file with its stages and the calculator's timing of both input edges.
pub struct Planned<'a> {
    pub case: &'a Case,
    pub stages: Vec<Stage<'a>>,
    pub timings: Vec<Timing<'a>>,
}

/// Every path found in the fit and timed by the calculator, before any
/// simulation. A missed arc or a stage outside the domain is an error of the file.
pub fn plan<'a>(library: &'a Library, cases: &'a [Case], source: &str) -> Result<Vec<Planned<'a>>> {
    let mut planned = Vec::new();
    for case in cases {
        let at = || format!("{source} line {} ({})", case.line, case.name);
        let stages = delay::stages(library, &case.names, &[]).with_context(at)?;
        let mut timings = Vec::new();
        for edge in Edge::BOTH {
            let timing = delay::time(&stages, edge, case.slew, case.load)
                .with_context(|| format!("{}: input {}", at(), edge.name()))?;
            timings.push(timing);
        }
        planned.push(Planned { case, stages, timings });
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

fn chain_of(stages: &[Stage], choice: &[usize], input_edge: Edge, slew: f64, load: f64) -> Chain {
    let mut links = Vec::new();
    let mut edge = input_edge;
    for (stage, &index) in stages.iter().zip(choice) {
        let link = chain::link(stage, stage.states[index].arc, edge);
        edge = link.out_edge;
        links.push(link);
    }
    Chain { links, slew, load, settle: chain::settle_time(stages) }
}

/// The combination that the calculator chose for its slowest path.
fn chosen(stages: &[Stage], timing: &Timing) -> Result<Vec<usize>> {
    stages
        .iter()
        .zip(&timing.steps)
        .map(|(stage, step)| {
            stage
                .states
                .iter()
                .position(|state| std::ptr::eq(state.arc, step.state.arc))
                .ok_or_else(|| anyhow!("stage {} was timed in a state that it does not have", stage.name.label()))
        })
        .collect()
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

/// One path and input edge timed every way.
struct ThreeWays<'a> {
    planned: &'a Planned<'a>,
    timing: &'a Timing<'a>,
    chain: Chain,
    spice: Measured,
    /// The simulator's slowest combination and its run.
    slowest: (Vec<usize>, Measured),
    combinations: usize,
    disabled: Timed,
    case_only: Timed,
    sdf: Timed,
    /// Table delay of each stage at its measured input slew and the calculator's load.
    table: Vec<f64>,
}

impl ThreeWays<'_> {
    fn label(&self) -> String {
        format!("{} input {}", self.planned.case.name, self.timing.input_edge.name())
    }

    fn states_text(&self, choice: &[usize]) -> String {
        let stages = &self.planned.stages;
        stages
            .iter()
            .zip(choice)
            .enumerate()
            .map(|(index, (stage, &state))| format!("{}:{}", index + 1, side_text(stage.states[state].arc).replace(' ', ",")))
            .collect::<Vec<_>>()
            .join(" ")
    }

    fn gates(&self) -> Vec<Gate> {
        let path = self.label();
        vec![
            Gate {
                what: "calculator against SPICE",
                path: path.clone(),
                value: self.timing.delay(),
                reference: self.spice.path,
                bound: Bound::Percent(BOUND),
            },
            Gate {
                what: "sta against SPICE",
                path: path.clone(),
                value: self.disabled.arrival,
                reference: self.spice.path,
                bound: Bound::Percent(BOUND),
            },
            Gate {
                what: "slowest against slowest",
                path: path.clone(),
                value: self.timing.delay(),
                reference: self.slowest.1.path,
                bound: Bound::Percent(BOUND),
            },
            Gate {
                what: "SDF read back against calculator",
                path,
                value: self.sdf.arrival,
                reference: self.timing.delay(),
                bound: Bound::Seconds(SDF_SLACK),
            },
        ]
    }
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

fn whole_table(results: &[ThreeWays]) -> String {
    let mut rows = vec![[
        "path", "edges", "calculator", "SPICE", "error", "sta", "error", "sta case only", "over sta", "SPICE slowest",
        "slowest error", "SDF read back",
    ]
    .map(String::from)
    .to_vec()];
    for result in results {
        let (calculator, spice) = (result.timing.delay(), result.spice.path);
        rows.push(vec![
            result.label(),
            format!("{}>{}", result.timing.input_edge.name(), result.timing.output_edge().name()),
            ps(calculator),
            ps(spice),
            format!("{:+.2} %", error(calculator, spice)),
            ps(result.disabled.arrival),
            format!("{:+.2} %", error(result.disabled.arrival, spice)),
            ps(result.case_only.arrival),
            format!("{:+.2} %", error(result.case_only.arrival, result.disabled.arrival)),
            ps(result.slowest.1.path),
            format!("{:+.2} %", error(calculator, result.slowest.1.path)),
            ps(result.sdf.arrival),
        ]);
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
    for (index, (stage, step)) in result.planned.stages.iter().zip(&result.timing.steps).enumerate() {
        let spice = result.spice.delay[index];
        let table = result.table[index];
        let sta = &result.disabled.stages[index];
        rows.push(vec![
            (index + 1).to_string(),
            stage.name.label(),
            side_text(step.state.arc),
            format!("{}>{}", step.in_edge.name(), step.out_edge.name()),
            format!("{:.3}", step.load / FF),
            ps(step.delay),
            ps(spice),
            ps(sta.delay),
            ps(table),
            format!("{:+.2} %", error(spice, table)),
            ps(step.out_slew),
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

fn report_text(corner: &str, source: &str, results: &[ThreeWays], adder: &AdderResult, gates: &[Gate], histograms: &str, misses: &[String]) -> String {
    let mut text = format!(
        "walef check at {corner}: {} paths of {source}, each input edge timed by the calculator, by ngspice on the \
         chained kit netlists (walef's engine), and by sta from the merged Liberty with case analysis at the \
         calculator's states and the side arcs disabled. Times in ps.\n\n",
        results.len() / 2
    );
    let _ = writeln!(text, "1 Whole paths\n\n{}", whole_table(results));
    let _ = writeln!(text, "2 Stages");
    for result in results {
        let _ = writeln!(
            text,
            "\n{} ({}), slew {} ps, load {:.3} fF\ncalculator's states {}; simulator's slowest {} ({:.2} ps) of {} combinations\n",
            result.label(),
            result.planned.case.path(),
            ps(result.chain.slew),
            result.chain.load / FF,
            result.states_text(&chosen(&result.planned.stages, result.timing).unwrap_or_default()),
            result.states_text(&result.slowest.0),
            result.slowest.1.path / PS,
            result.combinations
        );
        text.push_str(&stage_table(result));
    }
    let _ = writeln!(text, "\n3 Adder\n\n{}", adder.text());
    let _ = writeln!(text, "4 Gates\n\n{}", gate_table(gates));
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
    let _ = writeln!(text, "5 Histograms\n\n{histograms}");
    let _ = writeln!(text, "6 Misses of the fit\n");
    if misses.is_empty() {
        text.push_str("none\n");
    }
    for line in misses {
        let _ = writeln!(text, "{line}");
    }
    text
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

pub struct Options<'a> {
    pub cases: &'a Path,
    pub adder: &'a Path,
    pub tcl: &'a Path,
    pub sta: &'a str,
    pub yosys: &'a str,
    pub jobs: Option<usize>,
}

pub fn run(kit_name: &str, build: &Path, corner_name: &str, options: &Options) -> Result<()> {
    let corner = kit::corner(corner_name)?;
    let folder = build.join(corner.name);
    require_done(&folder)?;
    let liberty = liberty::merged_path(build, corner.name);
    files::require(&liberty, "walef merge")?;
    if !options.adder.is_file() {
        bail!("the adder's RTL {} cannot be found", options.adder.display());
    }
    let source = options.cases.display().to_string();
    let text = std::fs::read_to_string(options.cases).with_context(|| format!("cannot read {source}"))?;
    let cases = parse_cases(&text, &source)?;

    // plan
    let cells: BTreeSet<&str> = cases.iter().flat_map(|case| case.names.iter().map(|name| name.cell.as_str())).collect();
    let library = Library::read(&folder, corner.name, &cells.iter().copied().collect::<Vec<_>>())?;
    let planned = plan(&library, &cases, &source)?;
    let kit = Kit::open(kit_name)?;
    let setting = chain::Setting::of_kit(&kit, corner, &cells.iter().copied().collect::<Vec<_>>())?;

    let check_folder = folder.join("check");
    if check_folder.exists() {
        std::fs::remove_dir_all(&check_folder).with_context(|| format!("cannot clear {}", check_folder.display()))?;
    }
    let sta_folder = check_folder.join("sta");
    std::fs::create_dir_all(&sta_folder).with_context(|| format!("cannot make {}", sta_folder.display()))?;

    // SPICE, every combination of side states, one deck a path; a worker
    // takes up to SHARED_RUNS combinations of one path and edge, which share a circuit
    let mut groups: Vec<(usize, usize, Vec<Vec<usize>>)> = Vec::new();
    let mut requests = Vec::new();
    let mut chains = Vec::new();
    for (case_index, planned) in planned.iter().enumerate() {
        for (edge_index, timing) in planned.timings.iter().enumerate() {
            let counts: Vec<usize> = planned.stages.iter().map(|stage| stage.states.len()).collect();
            let choices = combinations(&counts);
            for choice in &choices {
                let chain = chain_of(&planned.stages, choice, timing.input_edge, planned.case.slew, planned.case.load);
                requests.push(chain::request(&setting, &chain)?);
                chains.push(chain);
            }
            groups.push((case_index, edge_index, choices));
        }
    }
    let jobs = pool::jobs(options.jobs)?;
    eprintln!("walef: check: {} chained runs of {} paths on {jobs} workers", requests.len(), planned.len());
    let pool = Pool::new(&check_folder.join("run"), jobs, &kit.spiceinit())?;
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

    // sta and the figures of each path and edge
    let mut results = Vec::new();
    let mut next = 0;
    for (case_index, edge_index, choices) in &groups {
        let planned = &planned[*case_index];
        let timing = &planned.timings[*edge_index];
        let first = next;
        next += choices.len();
        let own = chosen(&planned.stages, timing)?;
        let spot = choices.iter().position(|choice| *choice == own).ok_or_else(|| anyhow!("the calculator's states were not run"))?;
        let spice = runs[first + spot].clone();
        let paths: Vec<f64> = runs[first..next].iter().map(|run| run.path).collect();
        let slowest = delay::slowest(&paths).ok_or_else(|| anyhow!("no combination was run"))?;

        let chain = chain::of_path(&planned.stages, timing, planned.case.slew, planned.case.load)?;
        let name = format!("{}-{}", planned.case.name, timing.input_edge.name());
        let time = |mode: &Mode, suffix: &str| {
            sta::time(options.sta, options.tcl, &sta_folder, &format!("{name}-{suffix}"), &liberty, &chain, mode)
                .with_context(|| format!("sta, {name}, {suffix}"))
        };
        let sdf_file = sta_folder.join(format!("{name}.sdf"));
        files::write(&sdf_file, &delay::sdf(&planned.stages, timing)?)?;
        let disabled = time(&Mode::Disabled, "disabled")?;
        let case_only = time(&Mode::Case, "case")?;
        let sdf = time(&Mode::Sdf(sdf_file), "sdf")?;
        let table = table_delays(planned, timing, &chain, &spice)?;
        results.push(ThreeWays {
            planned,
            timing,
            chain,
            spice,
            slowest: (choices[slowest].clone(), runs[first + slowest].clone()),
            combinations: choices.len(),
            disabled,
            case_only,
            sdf,
            table,
        });
    }

    // the adder mapped, proved, simulated and timed
    let map_folder = check_folder.join("map");
    let mapped = mapping::map(options.yosys, options.tcl, &map_folder, &liberty, options.adder, adder::TOP)?;
    let netlist = adder::Netlist::read(&mapped.json, adder::TOP)?;
    let carry = adder::simulate_carry(&pool, &adder::setting(&kit, corner, &netlist)?, &netlist)?;
    let times = adder::sta_adder(options.sta, options.tcl, &map_folder.join("sta"), &liberty, &mapped.verilog, &netlist)?;
    let adder = AdderResult { mapped, carry, times };

    // the driver edge study on the calculator's states
    let chained: Vec<study::Chained> =
        results.iter().map(|result| study::Chained { label: result.label(), chain: &result.chain, measured: &result.spice }).collect();
    let study = study::run(&pool, &kit, &setting, &folder, &chained)?;
    files::write(&check_folder.join("study.md"), &study.markdown())?;

    // gates, histograms and report
    let mut gates: Vec<Gate> = results.iter().flat_map(ThreeWays::gates).collect();
    gates.extend(adder.gates());
    let path_errors: Vec<PathError> = gates
        .iter()
        .filter(|gate| matches!(gate.bound, Bound::Percent(_)))
        .map(|gate| PathError { label: gate.path.clone(), way: gate.what.to_string(), percent: error(gate.value, gate.reference) })
        .collect();
    let fits: Vec<FitFile> = read_fits(&folder)?;
    let histograms = histogram::write(&check_folder, corner.name, &fits, &path_errors)?;
    let misses = report::misses(&fits)?;
    let mut report = report_text(corner.name, &source, &results, &adder, &gates, &histograms, &misses);
    let _ = write!(report, "\n7 Driver edge study\n\n{}", study.text());
    let report_file: PathBuf = check_folder.join("check.txt");
    files::write(&report_file, &report)?;
    print!("{report}");

    let missed: Vec<&Gate> = gates.iter().filter(|gate| !gate.passed()).collect();
    if !missed.is_empty() {
        let list: Vec<String> = missed.iter().map(|gate| format!("{}, {}: {}", gate.path, gate.what, gate.difference())).collect();
        bail!("{} of {} gates missed:\n  {}", missed.len(), gates.len(), list.join("\n  "));
    }
    eprintln!("walef: check: {} gates passed; report in {}", gates.len(), report_file.display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::path::delay::tests::{inverter, nand2};
    use std::collections::BTreeMap;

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
        assert!(name.contains("path name"), "{name}");
        assert!(message(parse_cases("# nothing\n\n", "paths.txt")).contains("holds no path"));
    }

    #[test]
    fn paths_outside_the_fit_fail_before_any_run() {
        let library = Library::new("tt", vec![inverter(), nand2()]).unwrap();
        let good = parse_cases(CASES, "paths.txt").unwrap();
        let planned = plan(&library, &good, "paths.txt").unwrap();
        assert_eq!(planned.len(), 2);
        assert_eq!(planned[0].timings.iter().map(|timing| timing.input_edge).collect::<Vec<_>>(), vec![Edge::Rise, Edge::Fall]);

        let unknown = parse_cases("third 40ps 8fF inv_1:A>Y nor2_1:A>Y\n", "paths.txt").unwrap();
        let error = message(plan(&library, &unknown, "paths.txt"));
        assert!(error.contains("paths.txt line 1 (third)") && error.contains("sg13g2_nor2_1"), "{error}");

        // the made-up domain runs from 10 ps to 400 ps
        let slow = parse_cases("fourth 450ps 8fF inv_1:A>Y\n", "paths.txt").unwrap();
        let error = message(plan(&library, &slow, "paths.txt"));
        assert!(error.contains("line 1 (fourth)") && error.contains("outside the fitted domain"), "{error}");

        let mut missed = nand2();
        missed.arcs[0].edges.get_mut(&Edge::Rise).unwrap().accepted = false;
        let library = Library::new("tt", vec![inverter(), missed]).unwrap();
        let error = message(plan(&library, &good, "paths.txt"));
        assert!(error.contains("line 2 (first)") && error.contains("left out of the library"), "{error}");
    }

    #[test]
    fn missing_fit_stamp_fails_before_any_run() {
        let scratch = crate::files::Scratch::new("check");
        let build = scratch.0.clone();
        std::fs::create_dir_all(build.join("tt")).unwrap();
        let options = Options {
            cases: Path::new("tests/cases/paths.txt"),
            adder: Path::new("tests/cases/adder.v"),
            tcl: Path::new("tcl"),
            sta: "sta",
            yosys: "yosys",
            jobs: Some(1),
        };
        let error = message(run(kit::KIT, &build, "tt", &options));
        assert!(error.contains("fit.done"), "{error}");
        assert!(!build.join("tt").join("check").exists());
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
        let planned = plan(&library, &cases, "paths.txt").unwrap();
        let chain = chain_of(&planned[0].stages, &[0, 0], Edge::Fall, 40e-12, 8e-15);
        let edges: Vec<(Edge, Edge)> = chain.links.iter().map(|link| (link.in_edge, link.out_edge)).collect();
        assert_eq!(edges, vec![(Edge::Fall, Edge::Rise), (Edge::Rise, Edge::Fall)]);
        assert_eq!(chain.links[1].side, BTreeMap::from([("B".to_string(), true)]));
        assert_eq!(chosen(&planned[0].stages, &planned[0].timings[1]).unwrap(), vec![0, 0]);
    }

    // inv_1 twice, input rise, 40 ps, 8 fF. Stage 1 falls into the next pin's
    // fall capacitance of 2.2 fF: 6 + 2.6 * 2.2 + 0.12 * 40 = 16.52 ps. Stage 2
    // rises from the 55 ps slew simulated at stage 1, not the calculator's:
    // 8 + 3.2 * 8 + 0.15 * 55 = 41.85 ps. Both are planes, which the tables hold exactly.
    #[test]
    fn table_delay_at_the_simulated_slew() {
        let library = Library::new("tt", vec![inverter()]).unwrap();
        let cases = parse_cases("twice 40ps 8fF inv_1:A>Y inv_1:A>Y\n", "paths.txt").unwrap();
        let planned = plan(&library, &cases, "paths.txt").unwrap();
        let timing = &planned[0].timings[0];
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
