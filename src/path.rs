// ============================================================================
// path.rs    stage and path delay from the fit files
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;

use crate::cell::{read_fit, require_done, ArcFit, Edge, FitFile, REFERENCE};
use crate::effort;
use crate::files;
use crate::liberty::writer;
use crate::report;

/// Library prefix that a path may leave off its cell names.
pub const PREFIX: &str = "sg13g2_";

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// Slack on the domain's bounds, relative to the bound, so that a figure
/// printed on a bound and read back still lies inside.
const SLACK: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Path text
// ----------------------------------------------------------------------------

/// One stage as the path names it, the cell by its full name.
#[derive(Clone, Debug, PartialEq)]
pub struct StageName {
    pub cell: String,
    pub input: String,
    pub output: String,
}

impl StageName {
    /// `nand3_1:B>Y`.
    pub fn label(&self) -> String {
        format!("{}:{}>{}", short(&self.cell), self.input, self.output)
    }
}

pub fn short(cell: &str) -> &str {
    cell.strip_prefix(PREFIX).unwrap_or(cell)
}

fn is_name(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn parse_stage(word: &str) -> Result<StageName> {
    let garbled = || anyhow!("'{word}' is not CELL:PIN>PIN, such as nand3_1:B>Y");
    let (cell, arc) = word.split_once(':').ok_or_else(garbled)?;
    let (input, output) = arc.split_once('>').ok_or_else(garbled)?;
    if ![cell, input, output].iter().all(|part| is_name(part)) {
        return Err(garbled());
    }
    let cell = if cell.starts_with(PREFIX) { cell.to_string() } else { format!("{PREFIX}{cell}") };
    Ok(StageName { cell, input: input.into(), output: output.into() })
}

/// Stages separated by white space, such as `inv_1:A>Y nand3_1:B>Y`.
pub fn parse_path(text: &str) -> Result<Vec<StageName>> {
    let words: Vec<&str> = text.split_whitespace().collect();
    if words.is_empty() {
        bail!("the path is empty: give its stages, such as 'inv_1:A>Y nand3_1:B>Y'");
    }
    words
        .iter()
        .enumerate()
        .map(|(index, word)| parse_stage(word).with_context(|| format!("stage {} of the path", index + 1)))
        .collect()
}

/// A number and one of the given units, such as `40ps` or `0.04 ns`, in SI units.
fn quantity(text: &str, what: &str, units: &[(&str, f64)]) -> Result<f64> {
    let trimmed = text.trim();
    let names: Vec<&str> = units.iter().map(|(unit, _)| *unit).collect();
    let bad = || anyhow!("{what} '{text}' is not a positive number in {}", names.join(" or "));
    for (unit, scale) in units {
        let split = trimmed.len().checked_sub(unit.len()).filter(|&at| trimmed.is_char_boundary(at));
        let Some(at) = split else { continue };
        if !trimmed[at..].eq_ignore_ascii_case(unit) {
            continue;
        }
        let value: f64 = trimmed[..at].trim().parse().map_err(|_| bad())?;
        if !(value.is_finite() && value > 0.0) {
            return Err(bad());
        }
        return Ok(value * scale);
    }
    Err(bad())
}

/// A slew: ps or ns, in seconds.
pub fn parse_time(text: &str) -> Result<f64> {
    quantity(text, "time", &[("ps", PS), ("ns", 1e-9)])
}

/// A capacitance: fF or pF, in farads.
pub fn parse_load(text: &str) -> Result<f64> {
    quantity(text, "load", &[("fF", FF), ("pF", 1e-12)])
}

/// Side inputs fixed at one stage: `3:A0=0,S=1` (stages count from 1).
#[derive(Clone, Debug, PartialEq)]
pub struct Fixed {
    pub stage: usize,
    pub levels: BTreeMap<String, bool>,
}

pub fn parse_state(text: &str) -> Result<Fixed> {
    let garbled = || anyhow!("state '{text}' is not STAGE:PIN=0|1[,PIN=0|1...], such as 3:A0=0,S=1");
    let (stage, levels) = text.trim().split_once(':').ok_or_else(garbled)?;
    let stage: usize = stage.trim().parse().map_err(|_| garbled())?;
    if stage == 0 {
        bail!("state '{text}': stages count from 1");
    }
    let mut fixed = Fixed { stage, levels: BTreeMap::new() };
    for item in levels.split(',') {
        let (pin, level) = item.trim().split_once('=').ok_or_else(garbled)?;
        let level = match level.trim() {
            "0" => false,
            "1" => true,
            _ => return Err(garbled()),
        };
        if !is_name(pin.trim()) {
            return Err(garbled());
        }
        if fixed.levels.insert(pin.trim().to_string(), level).is_some() {
            bail!("state '{text}' gives pin {} twice", pin.trim());
        }
    }
    Ok(fixed)
}

// ----------------------------------------------------------------------------
// Fit files
// ----------------------------------------------------------------------------

/// The fit files that a path needs, and tau from the reference inverter.
pub struct Library {
    pub corner: String,
    pub tau: f64,
    fits: BTreeMap<String, FitFile>,
}

impl Library {
    /// Reads the fit files of the named cells and of the reference inverter
    /// from a corner folder that a whole fit has stamped.
    pub fn read(folder: &Path, corner: &str, cells: &[&str]) -> Result<Library> {
        require_done(folder)?;
        let fit_folder = folder.join("fit");
        let mut fits = BTreeMap::new();
        for cell in cells.iter().copied().chain([REFERENCE]) {
            if fits.contains_key(cell) {
                continue;
            }
            if !fit_folder.join(format!("{cell}.json")).is_file() {
                let fitted: Vec<String> = files::list(&fit_folder, "json")?
                    .iter()
                    .filter_map(|path| path.file_stem().map(|stem| short(&stem.to_string_lossy()).to_string()))
                    .collect();
                bail!(
                    "cell {cell} has no fit file in {} at corner {corner}; the fitted cells are {}",
                    fit_folder.display(),
                    if fitted.is_empty() { "none".to_string() } else { fitted.join(", ") }
                );
            }
            fits.insert(cell.to_string(), read_fit(folder, cell)?);
        }
        Library::new(corner, fits.into_values().collect())
    }

    pub fn new(corner: &str, fits: Vec<FitFile>) -> Result<Library> {
        let fits: BTreeMap<String, FitFile> = fits.into_iter().map(|fit| (fit.cell.clone(), fit)).collect();
        for fit in fits.values() {
            if fit.corner != corner {
                bail!("the fit file of {} is of corner {}, not {corner}", fit.cell, fit.corner);
            }
        }
        let reference = fits.get(REFERENCE).ok_or_else(|| anyhow!("there is no fit file of {REFERENCE}, which sets tau"))?;
        let tau = effort::tau(reference)?;
        Ok(Library { corner: corner.to_string(), tau, fits })
    }

    fn fit(&self, cell: &str) -> Result<&FitFile> {
        self.fits.get(cell).ok_or_else(|| anyhow!("cell {cell} has no fit file at corner {}", self.corner))
    }
}

// ----------------------------------------------------------------------------
// Stages
// ----------------------------------------------------------------------------

/// One side state through which a stage may be passed.
#[derive(Clone, Debug)]
pub struct State<'a> {
    pub arc: &'a ArcFit,
    /// `when` and `sdf_cond` of the state, absent where the pin has one state.
    pub condition: Option<(String, String)>,
}

/// A stage with its fit file and the side states left after `--state`.
pub struct Stage<'a> {
    pub name: StageName,
    pub fit: &'a FitFile,
    pub states: Vec<State<'a>>,
}

impl Stage<'_> {
    fn pin_capacitance(&self, edge: Edge) -> Result<f64> {
        let pin = self
            .fit
            .input(&self.name.input)
            .ok_or_else(|| anyhow!("{} has no input {}", self.fit.cell, self.name.input))?;
        Ok(match edge {
            Edge::Rise => pin.rise_capacitance,
            Edge::Fall => pin.fall_capacitance,
        })
    }
}

/// The arc edges of a pin that missed their bound or were never fitted, each
/// with its measured error or reason.
fn rejected(fit: &FitFile, states: &[State]) -> Vec<String> {
    let mut found = Vec::new();
    for state in states {
        let arc = state.arc;
        for edge in Edge::BOTH {
            let name = format!("{} output {}", arc.arc.label(), edge.name());
            match (arc.edges.get(&edge), arc.unfitted.get(&edge)) {
                (Some(fitted), _) if fitted.accepted => {}
                (Some(fitted), _) => found.push(format!(
                    "{name} missed its bound in the fit: {}; {}",
                    report::describe("delay", &fitted.delay_worst),
                    report::describe("slew", &fitted.slew_worst)
                )),
                (None, Some(reason)) => found.push(format!("{name} was not fitted: {reason}")),
                (None, None) => found.push(format!("{name} has no fit in {}'s fit file", fit.cell)),
            }
        }
    }
    found
}

/// Finds each stage's arc in its fit file, refuses a pin with a missed state,
/// and keeps the side states that `--state` allows.
pub fn stages<'a>(library: &'a Library, names: &[StageName], fixed: &[Fixed]) -> Result<Vec<Stage<'a>>> {
    for entry in fixed {
        if entry.stage > names.len() {
            bail!("--state names stage {}, but the path has {} stages", entry.stage, names.len());
        }
    }
    let mut found = Vec::new();
    for (index, name) in names.iter().enumerate() {
        let at = || format!("stage {} ({})", index + 1, name.label());
        let fit = library.fit(&name.cell).with_context(at)?;
        let inputs: Vec<&str> = fit.inputs.iter().map(|pin| pin.name.as_str()).collect();
        let outputs: Vec<&str> = fit.outputs.iter().map(|pin| pin.name.as_str()).collect();
        if !inputs.contains(&name.input.as_str()) {
            bail!("{}: {} has no input {}; its inputs are {}", at(), fit.cell, name.input, inputs.join(", "));
        }
        let Some(output) = fit.outputs.iter().find(|pin| pin.name == name.output) else {
            bail!("{}: {} has no output {}; its outputs are {}", at(), fit.cell, name.output, outputs.join(", "));
        };
        let pin = writer::pin_groups(fit, &output.name)
            .with_context(at)?
            .into_iter()
            .find(|pin| pin.input == name.input)
            .ok_or_else(|| anyhow!("{}: {} has no arc from {} to {}", at(), fit.cell, name.input, name.output))?;
        let pin_label = pin.label();
        let mut states: Vec<State> =
            pin.groups.into_iter().map(|group| State { arc: group.arc, condition: group.condition }).collect();

        let misses = rejected(fit, &states);
        if !misses.is_empty() {
            bail!(
                "{}: {} is left out of the library because an arc edge of the pin missed, so no path is timed \
                 through it:\n  {}",
                at(),
                pin_label,
                misses.join("\n  ")
            );
        }

        for entry in fixed.iter().filter(|entry| entry.stage == index + 1) {
            for pin in entry.levels.keys() {
                if *pin == name.input {
                    bail!("{}: --state fixes {pin}, the stage's own input", at());
                }
                if !inputs.contains(&pin.as_str()) {
                    bail!("{}: --state fixes {pin}, which is not an input of {}", at(), fit.cell);
                }
            }
            let every: Vec<String> = states.iter().map(|state| side_text(state.arc)).collect();
            states.retain(|state| entry.levels.iter().all(|(pin, level)| state.arc.arc.side.get(pin) == Some(level)));
            if states.is_empty() {
                let asked: Vec<String> = entry.levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
                bail!("{}: no side state of {pin_label} has {}; its states are {}", at(), asked.join(" "), every.join(", "));
            }
        }
        found.push(Stage { name: name.clone(), fit, states });
    }
    Ok(found)
}

/// `A0=0 S=1`, or `-` for an arc with no side inputs.
pub fn side_text(arc: &ArcFit) -> String {
    if arc.arc.side.is_empty() {
        return "-".into();
    }
    let levels: Vec<String> = arc.arc.side.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
    levels.join(" ")
}

// ----------------------------------------------------------------------------
// Timing
// ----------------------------------------------------------------------------

/// One stage of a timed path. Times in seconds, load in farads.
#[derive(Clone, Debug)]
pub struct Step<'a> {
    pub state: State<'a>,
    pub in_edge: Edge,
    pub out_edge: Edge,
    pub load: f64,
    pub h: f64,
    pub in_slew: f64,
    pub delay: f64,
    pub out_slew: f64,
    pub arrival: f64,
}

/// A way through the stages so far: the edge and slew it hands on.
#[derive(Clone, Debug)]
struct Candidate<'a> {
    edge: Edge,
    arrival: f64,
    slew: f64,
    steps: Vec<Step<'a>>,
}

/// Which candidates to keep: one is dropped where another on the same edge has
/// an arrival and a slew both no smaller. Of equal candidates the first is kept.
pub fn keep(candidates: &[(Edge, f64, f64)]) -> Vec<bool> {
    let dominated = |j: usize| {
        let (edge, arrival, slew) = candidates[j];
        candidates.iter().enumerate().any(|(k, &(other_edge, other_arrival, other_slew))| {
            k != j
                && other_edge == edge
                && other_arrival >= arrival
                && other_slew >= slew
                && (other_arrival > arrival || other_slew > slew || k < j)
        })
    };
    (0..candidates.len()).map(|j| !dominated(j)).collect()
}

fn inside(value: f64, low: f64, high: f64) -> bool {
    value >= low * (1.0 - SLACK) && value <= high * (1.0 + SLACK)
}

/// The path timed for one input edge: its slowest whole path, and how many
/// candidates each stage carried on.
#[derive(Clone, Debug)]
pub struct Timing<'a> {
    pub input_edge: Edge,
    pub steps: Vec<Step<'a>>,
    pub carried: Vec<usize>,
    pub dropped: usize,
}

impl Timing<'_> {
    pub fn delay(&self) -> f64 {
        self.steps.last().map_or(0.0, |step| step.arrival)
    }

    pub fn slew(&self) -> f64 {
        self.steps.last().map_or(0.0, |step| step.out_slew)
    }

    pub fn output_edge(&self) -> Edge {
        self.steps.last().map_or(self.input_edge, |step| step.out_edge)
    }
}

/// Carries every (edge, state) candidate through the stages, drops the
/// dominated ones after each stage, and gives the slowest whole path.
pub fn time<'a>(stages: &[Stage<'a>], input_edge: Edge, slew: f64, load: f64) -> Result<Timing<'a>> {
    if stages.is_empty() {
        bail!("the path has no stages");
    }
    let mut candidates = vec![Candidate { edge: input_edge, arrival: 0.0, slew, steps: Vec::new() }];
    let mut carried = Vec::new();
    let mut dropped = 0;

    for (index, stage) in stages.iter().enumerate() {
        let domain = &stage.fit.domain;
        let mut next = Vec::new();
        for candidate in &candidates {
            for state in &stage.states {
                let arc = state.arc;
                let out_edge = arc.arc.sense.output_edge(candidate.edge);
                let at = || {
                    format!(
                        "stage {} ({}, {}, input {}, output {})",
                        index + 1,
                        stage.name.label(),
                        side_text(arc),
                        candidate.edge.name(),
                        out_edge.name()
                    )
                };
                let stage_load = match stages.get(index + 1) {
                    Some(following) => following.pin_capacitance(out_edge)?,
                    None => load,
                };
                let h = stage_load / arc.c_in;
                if !inside(h, domain.h_min, domain.h_max) {
                    bail!(
                        "{}: h {h:.4} ({:.4} fF over C_in {:.4} fF) lies outside the fitted domain, h {} to {}; \
                         nothing is extrapolated",
                        at(),
                        stage_load / FF,
                        arc.c_in / FF,
                        domain.h_min,
                        domain.h_max
                    );
                }
                if !inside(candidate.slew, domain.slew_min, domain.slew_max) {
                    bail!(
                        "{}: input slew {:.3} ps lies outside the fitted domain, {:.3} ps to {:.3} ps; nothing is \
                         extrapolated",
                        at(),
                        candidate.slew / PS,
                        domain.slew_min / PS,
                        domain.slew_max / PS
                    );
                }
                let fitted = arc.edges.get(&out_edge).ok_or_else(|| anyhow!("{}: no fit of this edge", at()))?;
                let delay = fitted.delay.eval(stage_load, candidate.slew).with_context(at)?;
                let out_slew = fitted.slew.eval(stage_load, candidate.slew).with_context(at)?;
                let step = Step {
                    state: state.clone(),
                    in_edge: candidate.edge,
                    out_edge,
                    load: stage_load,
                    h,
                    in_slew: candidate.slew,
                    delay,
                    out_slew,
                    arrival: candidate.arrival + delay,
                };
                let mut steps = candidate.steps.clone();
                steps.push(step);
                next.push(Candidate { edge: out_edge, arrival: candidate.arrival + delay, slew: out_slew, steps });
            }
        }
        let marks = keep(&next.iter().map(|c| (c.edge, c.arrival, c.slew)).collect::<Vec<_>>());
        dropped += marks.iter().filter(|kept| !**kept).count();
        candidates = next.into_iter().zip(marks).filter(|(_, kept)| *kept).map(|(candidate, _)| candidate).collect();
        carried.push(candidates.len());
    }

    let slowest = slowest(&candidates.iter().map(|c| c.arrival).collect::<Vec<_>>())
        .ok_or_else(|| anyhow!("no candidate reached the end of the path"))?;
    Ok(Timing { input_edge, steps: candidates.swap_remove(slowest).steps, carried, dropped })
}

/// Index of the largest arrival; the first where several tie.
pub fn slowest(arrivals: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, &arrival) in arrivals.iter().enumerate() {
        if best.is_none_or(|at| arrival > arrivals[at]) {
            best = Some(index);
        }
    }
    best
}

// ----------------------------------------------------------------------------
// Logical effort of a path
// ----------------------------------------------------------------------------

/// g and p of a stage's state on its output edge, read from the fit at s_ref,
/// and its effort f = g h.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StageEffort {
    pub g: f64,
    pub p: f64,
    pub f: f64,
}

pub fn stage_effort(library: &Library, stage: &Stage, step: &Step) -> Result<StageEffort> {
    let arc = step.state.arc;
    let fitted = arc
        .edges
        .get(&step.out_edge)
        .ok_or_else(|| anyhow!("{} {} has no fit of output {}", stage.fit.cell, arc.arc.label(), step.out_edge.name()))?;
    let figures = effort::edge_effort(fitted, arc.c_in, stage.fit.domain.s_ref)?;
    let g = figures.slope / library.tau;
    Ok(StageEffort { g, p: figures.intercept / library.tau, f: g * step.h })
}

/// Path effort F, the product of the stage efforts, and the parasitic sum P.
pub fn path_effort(efforts: &[StageEffort]) -> (f64, f64) {
    (efforts.iter().map(|e| e.f).product(), efforts.iter().map(|e| e.p).sum())
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

/// The instance name of a stage (counting from 1) in the path's SDF and netlist.
pub fn instance(stage: usize) -> String {
    format!("stage{stage}")
}

#[derive(Serialize)]
struct StageRow {
    stage: usize,
    instance: String,
    cell: String,
    arc: String,
    input_edge: &'static str,
    output_edge: &'static str,
    side_state: BTreeMap<String, u8>,
    when: Option<String>,
    load_ff: f64,
    h: f64,
    input_slew_ps: f64,
    delay_ps: f64,
    output_slew_ps: f64,
    arrival_ps: f64,
    g: f64,
    p: f64,
    f: f64,
}

#[derive(Serialize)]
struct EdgeReport {
    input_edge: &'static str,
    output_edge: &'static str,
    delay_ps: f64,
    slew_ps: f64,
    path_effort: f64,
    parasitic_sum: f64,
    candidates_carried: Vec<usize>,
    candidates_dropped: usize,
    stages: Vec<StageRow>,
}

#[derive(Serialize)]
pub struct Report {
    corner: String,
    path: String,
    input_slew_ps: f64,
    load_ff: f64,
    tau_ps: f64,
    edges: Vec<EdgeReport>,
}

pub fn report(library: &Library, stages: &[Stage], timings: &[Timing], slew: f64, load: f64) -> Result<Report> {
    let mut edges = Vec::new();
    for timing in timings {
        let mut rows = Vec::new();
        let mut efforts = Vec::new();
        for (index, (stage, step)) in stages.iter().zip(&timing.steps).enumerate() {
            let effort = stage_effort(library, stage, step)?;
            efforts.push(effort);
            rows.push(StageRow {
                stage: index + 1,
                instance: instance(index + 1),
                cell: stage.fit.cell.clone(),
                arc: format!("{}>{}", stage.name.input, stage.name.output),
                input_edge: step.in_edge.name(),
                output_edge: step.out_edge.name(),
                side_state: step.state.arc.arc.side.iter().map(|(pin, level)| (pin.clone(), u8::from(*level))).collect(),
                when: step.state.condition.as_ref().map(|(when, _)| when.clone()),
                load_ff: step.load / FF,
                h: step.h,
                input_slew_ps: step.in_slew / PS,
                delay_ps: step.delay / PS,
                output_slew_ps: step.out_slew / PS,
                arrival_ps: step.arrival / PS,
                g: effort.g,
                p: effort.p,
                f: effort.f,
            });
        }
        let (path_effort, parasitic_sum) = path_effort(&efforts);
        edges.push(EdgeReport {
            input_edge: timing.input_edge.name(),
            output_edge: timing.output_edge().name(),
            delay_ps: timing.delay() / PS,
            slew_ps: timing.slew() / PS,
            path_effort,
            parasitic_sum,
            candidates_carried: timing.carried.clone(),
            candidates_dropped: timing.dropped,
            stages: rows,
        });
    }
    let path: Vec<String> = stages.iter().map(|stage| stage.name.label()).collect();
    Ok(Report {
        corner: library.corner.clone(),
        path: path.join(" "),
        input_slew_ps: slew / PS,
        load_ff: load / FF,
        tau_ps: library.tau / PS,
        edges,
    })
}

const HEADINGS: [&str; 14] = [
    "stage", "cell", "arc", "edges", "side state", "load fF", "h", "slew in ps", "delay ps", "slew out ps",
    "arrival ps", "g", "p", "f",
];

fn columns(rows: &[Vec<String>]) -> String {
    let count = rows.iter().map(Vec::len).max().unwrap_or(0);
    let widths: Vec<usize> = (0..count).map(|i| rows.iter().map(|row| row.get(i).map_or(0, String::len)).max().unwrap_or(0)).collect();
    let mut text = String::new();
    for row in rows {
        let cells: Vec<String> = row.iter().zip(&widths).map(|(cell, width)| format!("{cell:<width$}")).collect();
        let _ = writeln!(text, "{}", cells.join("  ").trim_end());
    }
    text
}

impl Report {
    pub fn text(&self) -> String {
        let mut text = format!(
            "walef delay at {}: {}\ninput slew {:.2} ps, load {:.3} fF, tau {:.3} ps\n",
            self.corner, self.path, self.input_slew_ps, self.load_ff, self.tau_ps
        );
        for edge in &self.edges {
            let _ = writeln!(
                text,
                "\nInput {}: slowest whole path {:.2} ps, output {} with slew {:.2} ps",
                edge.input_edge, edge.delay_ps, edge.output_edge, edge.slew_ps
            );
            let mut rows = vec![HEADINGS.iter().map(|heading| heading.to_string()).collect::<Vec<_>>()];
            for row in &edge.stages {
                let side: Vec<String> = row.side_state.iter().map(|(pin, level)| format!("{pin}={level}")).collect();
                rows.push(vec![
                    row.stage.to_string(),
                    short(&row.cell).to_string(),
                    row.arc.clone(),
                    format!("{}>{}", row.input_edge, row.output_edge),
                    if side.is_empty() { "-".into() } else { side.join(" ") },
                    format!("{:.3}", row.load_ff),
                    format!("{:.3}", row.h),
                    format!("{:.2}", row.input_slew_ps),
                    format!("{:.2}", row.delay_ps),
                    format!("{:.2}", row.output_slew_ps),
                    format!("{:.2}", row.arrival_ps),
                    format!("{:.3}", row.g),
                    format!("{:.3}", row.p),
                    format!("{:.3}", row.f),
                ]);
            }
            text.push_str(&columns(&rows));
            let carried: Vec<String> = edge.candidates_carried.iter().map(usize::to_string).collect();
            let _ = writeln!(
                text,
                "total delay {:.2} ps, final slew {:.2} ps, path effort F {:.3}, parasitic sum P {:.3}\n\
                 candidates carried after each stage: {}; dropped as dominated: {}",
                edge.delay_ps,
                edge.slew_ps,
                edge.path_effort,
                edge.parasitic_sum,
                carried.join(", "),
                edge.candidates_dropped
            );
        }
        text
    }
}

// ----------------------------------------------------------------------------
// SDF
// ----------------------------------------------------------------------------

/// SDF 3.0 of one input edge's path: one IOPATH a stage, with the `COND` of its
/// state where the pin has several. Each stage passes one output edge, so the
/// other edge's value is left empty and keeps the library's.
pub fn sdf(stages: &[Stage], timing: &Timing) -> Result<String> {
    if stages.len() != timing.steps.len() {
        bail!("the path has {} stages but its timing {}", stages.len(), timing.steps.len());
    }
    let mut text = String::new();
    let _ = writeln!(text, "(DELAYFILE");
    let _ = writeln!(text, "  (SDFVERSION \"3.0\")");
    let _ = writeln!(text, "  (DESIGN \"path\")");
    let _ = writeln!(text, "  (VENDOR \"walef\")");
    let _ = writeln!(text, "  (PROGRAM \"walef delay\")");
    let _ = writeln!(text, "  (VERSION \"{}\")", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(text, "  (DIVIDER /)");
    let _ = writeln!(text, "  (TIMESCALE 1ps)");
    for (index, (stage, step)) in stages.iter().zip(&timing.steps).enumerate() {
        let value = format!("({:.4})", step.delay / PS);
        let (rise, fall) = match step.out_edge {
            Edge::Rise => (value.as_str(), "()"),
            Edge::Fall => ("()", value.as_str()),
        };
        let iopath = format!("(IOPATH {} {} {rise} {fall})", stage.name.input, stage.name.output);
        let line = match &step.state.condition {
            Some((_, sdf_cond)) => format!("(COND {sdf_cond} {iopath})"),
            None => iopath,
        };
        let _ = writeln!(text, "  (CELL");
        let _ = writeln!(text, "    (CELLTYPE \"{}\")", stage.fit.cell);
        let _ = writeln!(text, "    (INSTANCE {})", instance(index + 1));
        let _ = writeln!(text, "    (DELAY");
        let _ = writeln!(text, "      (ABSOLUTE");
        let _ = writeln!(text, "        {line}");
        let _ = writeln!(text, "      )");
        let _ = writeln!(text, "    )");
        let _ = writeln!(text, "  )");
    }
    text.push_str(")\n");
    Ok(text)
}

/// The SDF file of one input edge: `path.sdf` gives `path.rise.sdf`.
pub fn sdf_file(given: &Path, edge: Edge) -> PathBuf {
    let stem = given.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    let extension = given.extension().map(|extension| extension.to_string_lossy().into_owned()).unwrap_or_else(|| "sdf".into());
    given.with_file_name(format!("{stem}.{}.{extension}", edge.name()))
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

pub struct Request<'a> {
    pub path: &'a str,
    pub slew: &'a str,
    pub load: &'a str,
    pub states: &'a [String],
    pub sdf: Option<&'a Path>,
    pub json: bool,
}

pub fn run(build: &Path, corner: &str, request: &Request) -> Result<()> {
    crate::kit::corner(corner)?;
    let names = parse_path(request.path)?;
    let slew = parse_time(request.slew).context("--slew")?;
    let load = parse_load(request.load).context("--load")?;
    let fixed = request.states.iter().map(|text| parse_state(text)).collect::<Result<Vec<_>>>()?;

    let cells: Vec<&str> = names.iter().map(|name| name.cell.as_str()).collect();
    let library = Library::read(&build.join(corner), corner, &cells)?;
    let stages = stages(&library, &names, &fixed)?;
    let timings = [Edge::Rise, Edge::Fall]
        .into_iter()
        .map(|edge| time(&stages, edge, slew, load).with_context(|| format!("input {}", edge.name())))
        .collect::<Result<Vec<_>>>()?;
    let report = report(&library, &stages, &timings, slew, load)?;

    if let Some(given) = request.sdf {
        for timing in &timings {
            let file = sdf_file(given, timing.input_edge);
            files::write(&file, &sdf(&stages, timing)?)?;
            eprintln!("walef: wrote {} (input {})", file.display(), timing.input_edge.name());
        }
    }
    if request.json {
        println!("{}", serde_json::to_string_pretty(&report)?);
    } else {
        print!("{}", report.text());
    }
    Ok(())
}
