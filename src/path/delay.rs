// ============================================================================
// delay.rs    stage and path delay from a model file
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;

use crate::cell::{levels_text, ArcFit, Domain, Edge, FitFile, REFERENCE};
use crate::model_file::{self, ModelFile};
use crate::files;
use crate::fit::effort;
use crate::fit::report;
use crate::liberty::writer;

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

pub(crate) fn is_name(text: &str) -> bool {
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
    parse_stages(text, "inv_1:A>Y nand3_1:B>Y", parse_stage)
}

/// Stages separated by white space, each read by `parse`; `example` shows a
/// path where none is given.
pub(crate) fn parse_stages<T>(text: &str, example: &str, parse: fn(&str) -> Result<T>) -> Result<Vec<T>> {
    let words: Vec<&str> = text.split_whitespace().collect();
    if words.is_empty() {
        bail!("the path is empty: give its stages, such as '{example}'");
    }
    words.iter().enumerate().map(|(index, word)| parse(word).with_context(|| format!("stage {} of the path", index + 1))).collect()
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

/// The fitted cells of a corner, and tau from the reference inverter.
pub struct Library {
    pub corner: String,
    pub tau: f64,
    fits: BTreeMap<String, FitFile>,
}

impl Library {
    /// The cells of a model file, which must hold every named cell and the
    /// reference inverter.
    pub fn of_model(file: &ModelFile, source: &str, corner: &str, cells: &[&str]) -> Result<Library> {
        let wanted: Vec<&str> = cells.iter().copied().chain([REFERENCE]).collect();
        file.holds(&wanted, source)?;
        Library::new(corner, file.fits())
    }

    /// Reads a model file that serves the corner and holds every named cell.
    pub fn read(model: &Path, corner: &str, cells: &[&str]) -> Result<Library> {
        let file = ModelFile::read_for(model, corner)?;
        Library::of_model(&file, &model.display().to_string(), corner, cells)
    }

    pub fn new(corner: &str, fits: Vec<FitFile>) -> Result<Library> {
        let fits: BTreeMap<String, FitFile> = fits.into_iter().map(|fit| (fit.cell.clone(), fit)).collect();
        for fit in fits.values() {
            if fit.corner != corner {
                bail!("the model of {} is of corner {}, not {corner}", fit.cell, fit.corner);
            }
        }
        let reference = fits.get(REFERENCE).ok_or_else(|| anyhow!("there is no model of {REFERENCE}, which sets tau"))?;
        let tau = effort::tau(reference)?;
        Ok(Library { corner: corner.to_string(), tau, fits })
    }

    /// Whether the cell has a model here.
    pub fn holds(&self, cell: &str) -> bool {
        self.fits.contains_key(cell)
    }

    pub fn cells(&self) -> Vec<&str> {
        self.fits.keys().map(String::as_str).collect()
    }

    /// The corner's domain, as the reference inverter was fitted over it.
    pub fn domain(&self) -> Result<Domain> {
        Ok(self.fit(REFERENCE)?.domain)
    }

    pub fn fit(&self, cell: &str) -> Result<&FitFile> {
        self.fits.get(cell).ok_or_else(|| anyhow!("cell {cell} has no model at corner {}", self.corner))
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

/// A stage with its model and the side states left after `--state`.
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
                (None, None) => found.push(format!("{name} has no fit in the model of {}", fit.cell)),
            }
        }
    }
    found
}

/// Finds each stage's arc in its model, refuses a pin with a missed state,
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
    levels_text(&arc.arc.side)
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

/// The figure of a stage that leaves the fitted domain.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    SlewBelow,
    SlewAbove,
    HBelow,
    HAbove,
}

impl Figure {
    pub fn is_slew(self) -> bool {
        matches!(self, Figure::SlewBelow | Figure::SlewAbove)
    }

    pub fn is_below(self) -> bool {
        matches!(self, Figure::SlewBelow | Figure::HBelow)
    }
}

/// A stage whose h or input slew lies outside the fitted domain, which the
/// calculator refuses rather than extrapolate.
#[derive(Clone, Debug, PartialEq)]
pub struct Outside {
    /// Stage number, counting from 1.
    pub stage: usize,
    /// Stage, side state and edges, as the error names them.
    pub place: String,
    pub name: StageName,
    pub figure: Figure,
    /// The input slew in seconds, or the bare h.
    pub value: f64,
    pub load: f64,
    pub c_in: f64,
    pub domain: Domain,
}

impl Outside {
    /// The bound that the figure passes.
    pub fn bound(&self) -> f64 {
        match self.figure {
            Figure::SlewBelow => self.domain.slew_min,
            Figure::SlewAbove => self.domain.slew_max,
            Figure::HBelow => self.domain.h_min,
            Figure::HAbove => self.domain.h_max,
        }
    }

    /// `stage 1 xnor2_1 A>Y input slew 15.00 ps below the ss domain's 16.86 ps`.
    pub fn brief(&self, corner: &str) -> String {
        let side = if self.figure.is_below() { "below" } else { "above" };
        let (figure, value, bound) = if self.figure.is_slew() {
            ("input slew", format!("{:.2} ps", self.value / PS), format!("{:.2} ps", self.bound() / PS))
        } else {
            ("h", format!("{:.4}", self.value), format!("{}", self.bound()))
        };
        format!(
            "stage {} {} {}>{} {figure} {value} {side} the {corner} domain's {bound}",
            self.stage,
            short(&self.name.cell),
            self.name.input,
            self.name.output
        )
    }
}

impl std::fmt::Display for Outside {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        let domain = &self.domain;
        if self.figure.is_slew() {
            write!(
                formatter,
                "{}: input slew {:.3} ps lies outside the fitted domain, {:.3} ps to {:.3} ps; nothing is extrapolated",
                self.place,
                self.value / PS,
                domain.slew_min / PS,
                domain.slew_max / PS
            )
        } else {
            write!(
                formatter,
                "{}: h {:.4} ({:.4} fF over C_in {:.4} fF) lies outside the fitted domain, h {} to {}; nothing is \
                 extrapolated",
                self.place,
                self.value,
                self.load / FF,
                self.c_in / FF,
                domain.h_min,
                domain.h_max
            )
        }
    }
}

impl std::error::Error for Outside {}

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
                let figure = if !inside(h, domain.h_min, domain.h_max) {
                    Some(if h < domain.h_min { Figure::HBelow } else { Figure::HAbove })
                } else if !inside(candidate.slew, domain.slew_min, domain.slew_max) {
                    Some(if candidate.slew < domain.slew_min { Figure::SlewBelow } else { Figure::SlewAbove })
                } else {
                    None
                };
                if let Some(figure) = figure {
                    return Err(Outside {
                        stage: index + 1,
                        place: at(),
                        name: stage.name.clone(),
                        figure,
                        value: if figure.is_slew() { candidate.slew } else { h },
                        load: stage_load,
                        c_in: arc.c_in,
                        domain: *domain,
                    }
                    .into());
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
            text.push_str(&report::columns(&rows));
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
    /// Model file (default: the committed one of the corner).
    pub model: Option<&'a Path>,
    pub path: &'a str,
    pub slew: &'a str,
    pub load: &'a str,
    pub states: &'a [String],
    pub sdf: Option<&'a Path>,
    pub json: bool,
}

pub fn run(corner: &str, request: &Request) -> Result<()> {
    crate::kit::corner(corner)?;
    let names = parse_path(request.path)?;
    let slew = parse_time(request.slew).context("--slew")?;
    let load = parse_load(request.load).context("--load")?;
    let fixed = request.states.iter().map(|text| parse_state(text)).collect::<Result<Vec<_>>>()?;

    let cells: Vec<&str> = names.iter().map(|name| name.cell.as_str()).collect();
    let model = request.model.map(Path::to_path_buf).unwrap_or_else(|| model_file::committed(corner));
    let library = Library::read(&model, corner, &cells)?;
    eprintln!("walef: models of {}", model.display());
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

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::cell::{made_up_arc, made_up_fit, Domain, EdgeFit, Grid, InputPin, Model, PointKind, Sense, Worst};
    use crate::model::{delay_line, slew_square, DELAY_FORM, SLEW_FORM};

    // ------------------------------------------------------------------------
    // Made-up fit files
    // ------------------------------------------------------------------------

    fn worst(ratio: f64) -> Worst {
        Worst { ratio, percent: 5.4 * ratio, ps: 3.1, h: 2.39, slew: 66e-12, source: "table".into(), kind: PointKind::Midpoint }
    }

    pub(crate) fn edge(delay: Model, slew: Model) -> EdgeFit {
        EdgeFit { delay, slew, delay_worst: worst(0.5), slew_worst: worst(0.4), accepted: true }
    }

    /// The delay form with every coefficient given (ps, fF).
    fn delay(params: [f64; 7]) -> Model {
        Model::new(DELAY_FORM, params.to_vec())
    }

    /// Output slew with o^2 = a0 + a1 C + a3 s in both bands (ps, fF).
    fn slew(a0: f64, a1: f64, a3: f64) -> Model {
        let band = [a0, a1, 0.0, a3, 0.0, 0.0, 0.0, 1.0, 0.0];
        Model::new(SLEW_FORM, [&[10.0, 20.0][..], &band, &band].concat())
    }

    /// A constant delay and output slew on both edges (ps).
    fn constant(delay: f64, slew: f64) -> (EdgeFit, EdgeFit) {
        constants(delay, delay, slew)
    }

    /// Constant delays of the output rise and fall, and one output slew (ps).
    fn constants(rise: f64, fall: f64, slew: f64) -> (EdgeFit, EdgeFit) {
        let out = slew_square(slew * slew, 0.0);
        (edge(delay_line(rise, 0.0, 0.0), out.clone()), edge(delay_line(fall, 0.0, 0.0), out))
    }

    pub(crate) fn arc(input: &str, sense: Sense, side: &[(&str, bool)], c_in_ff: f64, (rise, fall): (EdgeFit, EdgeFit)) -> ArcFit {
        made_up_arc(input, sense, side, rise, fall, c_in_ff * FF)
    }

    /// A fit file at tt over h 0.25 to 8 and slew 10 ps to 400 ps, s_ref 40 ps.
    /// Inputs as (name, rise fF, fall fF).
    pub(crate) fn fit_file(cell: &str, inputs: &[(&str, f64, f64)], arcs: Vec<ArcFit>) -> FitFile {
        let pins = inputs
            .iter()
            .map(|(name, rise, fall)| InputPin { name: name.to_string(), rise_capacitance: rise * FF, fall_capacitance: fall * FF })
            .collect();
        let mut fit = made_up_fit(cell, pins, "!A", arcs);
        fit.domain = Domain { h_min: 0.25, h_max: 8.0, slew_min: 10e-12, slew_max: 400e-12, s_ref: 40e-12 };
        fit.grid = Grid { slew: vec![10e-12, 400e-12], h: vec![0.25, 8.0] };
        fit
    }

    /// inv_1 at C_in 2.1 fF (2.0 rise, 2.2 fall) with straight delays, so tau is
    /// (3.2 + 2.6) / 2 * 2.1 = 6.09 ps. Rise d = 8 + 3.2 C + 0.15 s, o^2 = 100 +
    /// 60 C + 2 s; fall d = 6 + 2.6 C + 0.12 s, o^2 = 80 + 40 C + 1.5 s.
    pub(crate) fn inverter() -> FitFile {
        let rise = edge(delay([8.0, 3.2, 0.15, 0.0, 1.0, 0.0, 16.8]), slew(100.0, 60.0, 2.0));
        let fall = edge(delay([6.0, 2.6, 0.12, 0.0, 1.0, 0.0, 16.8]), slew(80.0, 40.0, 1.5));
        fit_file(REFERENCE, &[("A", 2.0, 2.2)], vec![arc("A", Sense::NegativeUnate, &[], 2.1, (rise, fall))])
    }

    /// nand2_1 A at C_in 2.4 fF (2.5 rise, 2.3 fall), B = 1. Rise d = 10 + 4 C +
    /// 0.2 s + 0.3 s^2 / (s + 60), o^2 = 150 + 90 C + 3 s; fall d = 12 + 5 C +
    /// 0.18 s + 0.35 s^2 / (s + 70), o^2 = 120 + 110 C + 2.5 s.
    pub(crate) fn nand2() -> FitFile {
        let rise = edge(delay([10.0, 4.0, 0.2, 0.3, 60.0, 0.0, 19.2]), slew(150.0, 90.0, 3.0));
        let fall = edge(delay([12.0, 5.0, 0.18, 0.35, 70.0, 0.0, 19.2]), slew(120.0, 110.0, 2.5));
        let arcs = vec![arc("A", Sense::NegativeUnate, &[("B", true)], 2.4, (rise, fall))];
        fit_file("sg13g2_nand2_1", &[("A", 2.5, 2.3), ("B", 2.6, 2.6)], arcs)
    }

    fn library(fits: Vec<FitFile>) -> Library {
        Library::new("tt", fits).unwrap()
    }

    fn names(text: &str) -> Vec<StageName> {
        parse_path(text).unwrap()
    }

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance
    }

    fn assert_ps(value: f64, expected_ps: f64) {
        assert!(close(value / PS, expected_ps, 0.01), "{} ps against {expected_ps} ps", value / PS);
    }

    fn assert_bare(value: f64, expected: f64) {
        assert!(close(value, expected, 1e-5), "{value} against {expected}");
    }

    /// Load (fF), h, input slew, delay and output slew (ps) of one step.
    fn assert_step(step: &Step, [load, h, in_slew, delay, out_slew]: [f64; 5]) {
        assert!(close(step.load / FF, load, 1e-9), "load {} fF against {load} fF", step.load / FF);
        assert_bare(step.h, h);
        assert_ps(step.in_slew, in_slew);
        assert_ps(step.delay, delay);
        assert_ps(step.out_slew, out_slew);
    }

    // ------------------------------------------------------------------------
    // Path text and units
    // ------------------------------------------------------------------------

    #[test]
    fn path_text() {
        let stages = names(" inv_1:A>Y  sg13g2_nand3_1:B>Y\tmux2_1:A1>X ");
        assert_eq!(stages.len(), 3);
        assert_eq!(stages[0], StageName { cell: "sg13g2_inv_1".into(), input: "A".into(), output: "Y".into() });
        assert_eq!(stages[1].cell, "sg13g2_nand3_1");
        assert_eq!(stages[2].label(), "mux2_1:A1>X");
        for garbled in ["", "   ", "inv_1", "inv_1:A", "inv_1:A>", ":A>Y", "inv_1:>Y", "inv_1:A>Y>Z", "inv_1:A:B>Y", "inv-1:A>Y", "inv_1:A>Y,"] {
            assert!(parse_path(garbled).is_err(), "{garbled:?}");
        }
        let error = format!("{:#}", parse_path("inv_1:A>Y nand3_1-B>Y").unwrap_err());
        assert!(error.contains("stage 2") && error.contains("nand3_1-B>Y"), "{error}");
    }

    #[test]
    fn units() {
        assert_eq!(parse_time("40ps").unwrap(), 40.0 * PS);
        assert!(close(parse_time("0.04 ns").unwrap(), 40.0 * PS, 1e-24));
        assert_eq!(parse_time("40PS").unwrap(), 40.0 * PS);
        assert_eq!(parse_load("8fF").unwrap(), 8.0 * FF);
        assert!(close(parse_load("0.008pF").unwrap(), 8.0 * FF, 1e-27));
        for bad in ["40", "40 s", "40 ms", "40fF", "ps", "-40ps", "0ps", "nanps", "infps", "4 0ps", "40 ps ps"] {
            assert!(parse_time(bad).is_err(), "{bad:?}");
        }
        for bad in ["8", "8F", "8uF", "8ps", "-8fF", "0fF", "fF", "8 f F"] {
            assert!(parse_load(bad).is_err(), "{bad:?}");
        }
    }

    #[test]
    fn state_text() {
        let fixed = parse_state("3:A0=0,S=1").unwrap();
        assert_eq!(fixed.stage, 3);
        assert_eq!(fixed.levels, BTreeMap::from([("A0".to_string(), false), ("S".to_string(), true)]));
        for garbled in ["", "3", "3:", "A0=0", "0:A0=0", "x:A0=0", "3:A0=2", "3:A0", "3:A0=0,", "3:A0=0,A0=1", "3:A-0=1"] {
            assert!(parse_state(garbled).is_err(), "{garbled:?}");
        }
    }

    // ------------------------------------------------------------------------
    // Calculation
    // ------------------------------------------------------------------------

    #[test]
    fn two_stages_by_hand() {
        let library = library(vec![inverter(), nand2()]);
        let stages = stages(&library, &names("inv_1:A>Y nand2_1:A>Y"), &[]).unwrap();
        assert_ps(library.tau, 6.09);

        // Input rise. Stage 1 falls into nand2_1 A's fall capacitance, 2.3 fF:
        // h = 2.3 / 2.1 = 1.095238, d = 6 + 2.6 * 2.3 + 0.12 * 40 = 16.78 ps,
        // slew sqrt(80 + 40 * 2.3 + 1.5 * 40) = sqrt(232) = 15.231546 ps.
        // Stage 2 rises into 10 fF: h = 10 / 2.4 = 4.166667, d = 10 + 40 +
        // 0.2 * 15.231546 + 0.3 * 232 / 75.231546 = 53.971453 ps, slew
        // sqrt(150 + 900 + 3 * 15.231546) = 33.101279 ps. Total 70.751453 ps.
        let rise = time(&stages, Edge::Rise, 40.0 * PS, 10.0 * FF).unwrap();
        let [first, second] = rise.steps.as_slice() else { panic!("two steps") };
        assert_eq!((first.in_edge, first.out_edge, second.out_edge), (Edge::Rise, Edge::Fall, Edge::Rise));
        assert_step(first, [2.3, 1.095238, 40.0, 16.78, 15.231546]);
        assert_step(second, [10.0, 4.166667, 15.231546, 53.971453, 33.101279]);
        assert_ps(rise.delay(), 70.751453);
        assert_ps(rise.slew(), 33.101279);

        // g1 = 2.6 * 2.1 / 6.09 = 0.896552, p1 = (6 + 0.12 * 40) / 6.09 = 1.773399,
        // f1 = g1 h1 = 0.981938; g2 = 4 * 2.4 / 6.09 = 1.576355, p2 = (10 + 0.2 * 40
        // + 0.3 * 1600 / 100) / 6.09 = 3.743842, f2 = 6.568144; F = 6.449508 and
        // P = 5.517241.
        let first_effort = stage_effort(&library, &stages[0], first).unwrap();
        let second_effort = stage_effort(&library, &stages[1], second).unwrap();
        assert_bare(first_effort.g, 0.896552);
        assert_bare(first_effort.p, 1.773399);
        assert_bare(first_effort.f, 0.981938);
        assert_bare(second_effort.g, 1.576355);
        assert_bare(second_effort.p, 3.743842);
        assert_bare(second_effort.f, 6.568144);
        let (effort, parasitic) = path_effort(&[first_effort, second_effort]);
        assert_bare(effort, 6.449508);
        assert_bare(parasitic, 5.517241);

        // Input fall. Stage 1 rises into A's rise capacitance, 2.5 fF: h = 1.190476,
        // d = 8 + 3.2 * 2.5 + 0.15 * 40 = 22 ps, slew sqrt(100 + 150 + 80) = 18.165902 ps.
        // Stage 2 falls: d = 12 + 50 + 0.18 * 18.165902 + 0.35 * 330 / 88.165902 =
        // 66.579893 ps, slew sqrt(120 + 1100 + 2.5 * 18.165902) = 35.572669 ps.
        let fall = time(&stages, Edge::Fall, 40.0 * PS, 10.0 * FF).unwrap();
        let [first, second] = fall.steps.as_slice() else { panic!("two steps") };
        assert_eq!((first.out_edge, second.out_edge), (Edge::Rise, Edge::Fall));
        assert_step(first, [2.5, 1.190476, 40.0, 22.0, 18.165902]);
        assert_step(second, [10.0, 4.166667, 18.165902, 66.579893, 35.572669]);
        assert_ps(fall.delay(), 88.579893);
        assert_ps(fall.slew(), 35.572669);
    }

    /// Review case 2.1: the first stage has both senses, 52 ps into a rise and
    /// 50 ps into a fall; the second takes 35 ps after a rise and 90 ps after a fall.
    #[test]
    fn locally_slowest_edge_is_not_on_the_slowest_path() {
        let xnor = fit_file(
            "sg13g2_xnor2_1",
            &[("A", 2.0, 2.0), ("B", 2.0, 2.0)],
            vec![
                arc("A", Sense::PositiveUnate, &[("B", true)], 2.0, constant(52.0, 40.0)),
                arc("A", Sense::NegativeUnate, &[("B", false)], 2.0, constant(50.0, 40.0)),
            ],
        );
        let (rise, fall) = constant(0.0, 40.0);
        let rise = EdgeFit { delay: delay_line(90.0, 0.0, 0.0), ..rise };
        let fall = EdgeFit { delay: delay_line(35.0, 0.0, 0.0), ..fall };
        let second = fit_file("sg13g2_inv_2", &[("A", 2.0, 2.0)], vec![arc("A", Sense::NegativeUnate, &[], 2.0, (rise, fall))]);
        let library = library(vec![inverter(), xnor, second]);
        let stages = stages(&library, &names("xnor2_1:A>Y inv_2:A>Y"), &[]).unwrap();

        let timing = time(&stages, Edge::Rise, 40.0 * PS, 4.0 * FF).unwrap();
        assert_ps(timing.delay(), 140.0);
        assert_eq!(timing.steps[0].out_edge, Edge::Fall);
        assert_eq!(timing.steps[0].state.arc.arc.side, BTreeMap::from([("B".to_string(), false)]));
        assert_eq!(timing.steps[0].state.condition.as_ref().unwrap().0, "!B");
        assert_eq!(timing.output_edge(), Edge::Rise);
        assert_eq!((timing.carried.clone(), timing.dropped), (vec![2, 2], 0));

        // the input fall takes the other state: 52 ps to a fall, then 90 ps
        let timing = time(&stages, Edge::Fall, 40.0 * PS, 4.0 * FF).unwrap();
        assert_ps(timing.delay(), 142.0);
        assert_eq!(timing.steps[0].state.arc.arc.side, BTreeMap::from([("B".to_string(), true)]));

        // fixing B = 1 leaves the locally slower state alone: 52 + 35 ps
        let fixed = [parse_state("1:B=1").unwrap()];
        let stages = super::stages(&library, &names("xnor2_1:A>Y inv_2:A>Y"), &fixed).unwrap();
        assert_ps(time(&stages, Edge::Rise, 40.0 * PS, 4.0 * FF).unwrap().delay(), 87.0);
    }

    /// Review case 3.3: a221oi_1 A1 rising into an inverter that adds 0.386 ps a
    /// ps of slew. A2&!B1&!B2&!C1 gives 69.9 ps and hands on 58.2 ps; A2&B1&!B2&!C1
    /// is faster at 68.2 ps but hands on 67.6 ps, and makes the slower path. A
    /// third state, 60 ps and 50 ps, is dominated by the first and dropped.
    #[test]
    fn faster_state_with_larger_slew_makes_the_slower_path() {
        let a221oi = |states: &[(bool, bool, f64, f64)]| {
            let arcs = states
                .iter()
                .map(|&(b1, b2, delay, slew)| {
                    let side = [("A2", true), ("B1", b1), ("B2", b2), ("C1", false)];
                    arc("A1", Sense::NegativeUnate, &side, 2.0, constant(delay, slew))
                })
                .collect();
            let pins = [("A1", 2.0, 2.0), ("A2", 2.0, 2.0), ("B1", 2.0, 2.0), ("B2", 2.0, 2.0), ("C1", 2.0, 2.0)];
            fit_file("sg13g2_a221oi_1", &pins, arcs)
        };
        let follower = {
            let rise = edge(delay_line(10.0, 0.0, 0.386), slew_square(900.0, 0.0));
            let fall = edge(delay_line(10.0, 0.0, 0.386), slew_square(900.0, 0.0));
            fit_file("sg13g2_inv_2", &[("A", 2.0, 2.0)], vec![arc("A", Sense::NegativeUnate, &[], 2.0, (rise, fall))])
        };
        let states = [(false, false, 69.9, 58.2), (true, false, 68.2, 67.6), (false, true, 60.0, 50.0)];

        // in either order of the states in the fit file
        for order in [[0, 1, 2], [2, 1, 0], [1, 2, 0]] {
            let fit = a221oi(&order.map(|i| states[i]));
            let library = library(vec![inverter(), fit, follower.clone()]);
            let stages = stages(&library, &names("a221oi_1:A1>Y inv_2:A>Y"), &[]).unwrap();
            let timing = time(&stages, Edge::Rise, 40.0 * PS, 4.0 * FF).unwrap();

            // 68.2 + 10 + 0.386 * 67.6 = 104.2936 ps against 69.9 + 10 + 0.386 * 58.2 = 102.3652 ps
            assert_ps(timing.delay(), 104.2936);
            assert_eq!(timing.steps[0].state.condition.as_ref().unwrap().0, "A2&B1&!B2&!C1", "order {order:?}");
            // the third state is dropped after the first stage, and the faster path after the second
            assert_eq!(timing.carried, vec![2, 1], "order {order:?}");
            assert_eq!(timing.dropped, 2, "order {order:?}");
        }
    }

    #[test]
    fn dominated_candidates() {
        use Edge::{Fall, Rise};
        // larger arrival and larger slew dominate, in either order
        assert_eq!(keep(&[(Rise, 50.0, 40.0), (Rise, 52.0, 41.0)]), [false, true]);
        assert_eq!(keep(&[(Rise, 52.0, 41.0), (Rise, 50.0, 40.0)]), [true, false]);
        // one larger, the other smaller: both stay
        assert_eq!(keep(&[(Rise, 50.0, 45.0), (Rise, 52.0, 41.0)]), [true, true]);
        // equal in one figure, larger in the other
        assert_eq!(keep(&[(Rise, 50.0, 40.0), (Rise, 50.0, 41.0)]), [false, true]);
        assert_eq!(keep(&[(Rise, 52.0, 40.0), (Rise, 50.0, 40.0)]), [true, false]);
        // equal candidates: the first stays
        assert_eq!(keep(&[(Rise, 50.0, 40.0), (Rise, 50.0, 40.0)]), [true, false]);
        // other edges never dominate each other
        assert_eq!(keep(&[(Rise, 50.0, 40.0), (Fall, 60.0, 50.0)]), [true, true]);
        assert!(keep(&[]).is_empty());
    }

    #[test]
    fn slowest_in_either_order() {
        assert_eq!(slowest(&[140e-12, 87e-12]), Some(0));
        assert_eq!(slowest(&[87e-12, 140e-12]), Some(1));
        assert_eq!(slowest(&[87e-12, 140e-12, 139e-12]), Some(1));
        assert_eq!(slowest(&[140e-12, 140e-12]), Some(0));
        assert_eq!(slowest(&[]), None);
    }

    // ------------------------------------------------------------------------
    // Refusals
    // ------------------------------------------------------------------------

    #[test]
    fn rejected_arc_stops_the_run() {
        let mut missed = nand2();
        let fall = missed.arcs[0].edges.get_mut(&Edge::Fall).unwrap();
        fall.accepted = false;
        fall.delay_worst = worst(1.2);
        let library = library(vec![inverter(), missed]);
        let error = format!("{:#}", stages(&library, &names("inv_1:A>Y nand2_1:A>Y"), &[]).err().unwrap());
        assert!(error.contains("stage 2 (nand2_1:A>Y)"), "{error}");
        assert!(error.contains("A>Y B=1 output fall missed its bound"), "{error}");
        assert!(error.contains("delay +6.48 % (+3.10 ps) at h 2.390, slew 66.00 ps (table, midpoint)"), "{error}");
        assert!(!error.contains("output rise"), "{error}");

        // an edge that was never fitted
        let mut unfitted = nand2();
        unfitted.arcs[0].edges.remove(&Edge::Rise);
        unfitted.arcs[0].unfitted.insert(Edge::Rise, "3 of 64 runs failed".into());
        let library = super::tests::library(vec![inverter(), unfitted]);
        let error = format!("{:#}", stages(&library, &names("nand2_1:A>Y"), &[]).err().unwrap());
        assert!(error.contains("A>Y B=1 output rise was not fitted: 3 of 64 runs failed"), "{error}");

        // the inverter alone still times
        assert!(stages(&library, &names("inv_1:A>Y"), &[]).is_ok());
    }

    /// The inverter's domain runs over h 0.25 to 8 at C_in 2.1 fF (0.525 fF to
    /// 16.8 fF) and slew 10 ps to 400 ps.
    #[test]
    fn domain_bounds() {
        let library = library(vec![inverter()]);
        let stages = stages(&library, &names("inv_1:A>Y"), &[]).unwrap();
        let run = |slew: f64, load: f64| time(&stages, Edge::Rise, slew, load).map(|timing| timing.delay());
        let just = 1e-6;

        // the bounds themselves
        assert!(run(10.0 * PS, 16.8 * FF).is_ok());
        assert!(run(400.0 * PS, 0.525 * FF).is_ok());

        // h just past the upper bound, and just under the lower one
        let error = format!("{:#}", run(40.0 * PS, 16.8 * FF * (1.0 + just)).unwrap_err());
        assert!(error.contains("stage 1 (inv_1:A>Y") && error.contains("h 8.0000") && error.contains("outside the fitted domain"), "{error}");
        assert!(run(40.0 * PS, 0.525 * FF * (1.0 - just)).is_err());

        // slew just below the lower bound, and just past the upper one
        let error = format!("{:#}", run(10.0 * PS * (1.0 - just), 4.0 * FF).unwrap_err());
        assert!(error.contains("input slew 10.000 ps lies outside the fitted domain, 10.000 ps to 400.000 ps"), "{error}");
        assert!(run(400.0 * PS * (1.0 + just), 4.0 * FF).is_err());
    }

    /// A later stage that leaves the domain is named with its own figure.
    #[test]
    fn later_stage_outside_the_domain() {
        // nand2_1 A rises into a 20 fF load: h = 8.33 at C_in 2.4 fF
        let library = library(vec![inverter(), nand2()]);
        let stages = stages(&library, &names("inv_1:A>Y nand2_1:A>Y"), &[]).unwrap();
        let error = format!("{:#}", time(&stages, Edge::Rise, 40.0 * PS, 20.0 * FF).unwrap_err());
        assert!(error.contains("stage 2 (nand2_1:A>Y, B=1, input fall, output rise): h 8.3333"), "{error}");
    }

    #[test]
    fn unknown_cells_pins_and_states() {
        let library = library(vec![inverter(), nand2()]);
        let refused = |path: &str, fixed: &[Fixed]| format!("{:#}", stages(&library, &names(path), fixed).err().unwrap());
        assert!(refused("nand9_1:A>Y", &[]).contains("sg13g2_nand9_1 has no model"));
        assert!(refused("inv_1:A>Y nand2_1:C>Y", &[]).contains("stage 2 (nand2_1:C>Y): sg13g2_nand2_1 has no input C; its inputs are A, B"));
        assert!(refused("inv_1:A>X", &[]).contains("has no output X"));
        // B is an input with no arc in this made-up file
        assert!(refused("nand2_1:B>Y", &[]).contains("has no arc from B to Y"));
        assert!(refused("nand2_1:A>Y", &[parse_state("1:B=0").unwrap()]).contains("no side state of A>Y has B=0; its states are B=1"));
        assert!(refused("nand2_1:A>Y", &[parse_state("1:A=1").unwrap()]).contains("the stage's own input"));
        assert!(refused("nand2_1:A>Y", &[parse_state("1:C=1").unwrap()]).contains("C, which is not an input"));
        assert!(refused("nand2_1:A>Y", &[parse_state("2:B=1").unwrap()]).contains("the path has 1 stages"));
        assert!(stages(&library, &names("nand2_1:A>Y"), &[parse_state("1:B=1").unwrap()]).is_ok());
    }

    #[test]
    fn library_needs_the_reference_and_one_corner() {
        assert!(Library::new("tt", vec![nand2()]).is_err());
        let mut other = nand2();
        other.corner = "ss".into();
        assert!(Library::new("tt", vec![inverter(), other]).is_err());
    }

    /// A model file of the fits, each pin given a made-up gate width.
    fn model_file_of(fits: &[FitFile]) -> ModelFile {
        let fits: Vec<FitFile> = fits
            .iter()
            .cloned()
            .map(|mut fit| {
                fit.gate_width = fit.inputs.iter().map(|pin| (pin.name.clone(), 1.12e-6)).collect();
                fit
            })
            .collect();
        crate::model_file::tests::file_of(&fits)
    }

    #[test]
    fn library_from_a_model_file_names_a_cell_it_lacks() {
        let file = model_file_of(&[inverter(), nand2()]);
        let library = Library::of_model(&file, "m.json", "tt", &["sg13g2_nand2_1"]).unwrap();
        assert_ps(library.tau, 6.09);
        let error = format!("{:#}", Library::of_model(&file, "m.json", "tt", &["sg13g2_nor2_1"]).err().unwrap());
        assert!(error.contains("m.json has no model of sg13g2_nor2_1") && error.contains("it holds inv_1, nand2_1"), "{error}");

        let without = model_file_of(&[nand2()]);
        let error = format!("{:#}", Library::of_model(&without, "m.json", "tt", &["sg13g2_nand2_1"]).err().unwrap());
        assert!(error.contains("no model of sg13g2_inv_1"), "{error}");
    }

    #[test]
    fn a_model_file_times_a_path_as_its_fit_files_do() {
        // xnor2_1 A has two side states, and every output slew has two bands
        let (xnor, names) = xnor_path();
        let mut fits: Vec<FitFile> = xnor.cells().iter().map(|cell| xnor.fit(cell).unwrap().clone()).collect();
        for fit in &mut fits {
            for arc in &mut fit.arcs {
                for fitted in arc.edges.values_mut() {
                    let lower = [38.0 * 38.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0];
                    let upper = [44.0 * 44.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0];
                    fitted.slew = Model::new(SLEW_FORM, [&[30.0, 60.0][..], &lower, &upper].concat());
                }
            }
        }
        let from_fits = library(fits.clone());
        let file = model_file_of(&fits);
        let text = file.text().unwrap();
        let back = ModelFile::parse(&text, "m.json").unwrap();
        let from_model = Library::of_model(&back, "m.json", "tt", &["sg13g2_xnor2_1"]).unwrap();
        assert_eq!(from_model.tau.to_bits(), from_fits.tau.to_bits());

        let report_of = |library: &Library| {
            let stages = stages(library, &names, &[]).unwrap();
            let timings: Vec<Timing> = Edge::BOTH.iter().map(|&edge| time(&stages, edge, 37.0 * PS, 5.5 * FF).unwrap()).collect();
            let report = report(library, &stages, &timings, 37.0 * PS, 5.5 * FF).unwrap();
            (report.text(), serde_json::to_string(&report).unwrap())
        };
        let (fit_text, fit_json) = report_of(&from_fits);
        let (model_text, model_json) = report_of(&from_model);
        assert_eq!(model_text, fit_text);
        assert_eq!(model_json, fit_json);
        assert!(fit_text.contains("B=1") && fit_text.contains("B=0"), "{fit_text}");
    }

    // ------------------------------------------------------------------------
    // Output
    // ------------------------------------------------------------------------

    /// inv_1 into xnor2_1 A: B = 1 passes A's edge on in 52 ps, and B = 0
    /// inverts it, 50 ps into a rise and 58 ps into a fall. The xnor2_1 pins
    /// load inv_1 with 2 fF on either edge.
    fn xnor_path() -> (Library, Vec<StageName>) {
        let xnor = fit_file(
            "sg13g2_xnor2_1",
            &[("A", 2.0, 2.0), ("B", 2.0, 2.0)],
            vec![
                arc("A", Sense::PositiveUnate, &[("B", true)], 2.0, constant(52.0, 40.0)),
                arc("A", Sense::NegativeUnate, &[("B", false)], 2.0, constants(50.0, 58.0, 40.0)),
            ],
        );
        (library(vec![inverter(), xnor]), names("inv_1:A>Y xnor2_1:A>Y"))
    }

    #[test]
    fn sdf_of_each_input_edge() {
        let (library, names) = xnor_path();
        let stages = stages(&library, &names, &[]).unwrap();

        // input rise: inv_1 falls in 6 + 2.6 * 2 + 0.12 * 40 = 16 ps, and xnor2_1 A
        // falls, slowest with B = 1 at 52 ps to a fall
        let rise = time(&stages, Edge::Rise, 40.0 * PS, 4.0 * FF).unwrap();
        let text = sdf(&stages, &rise).unwrap();
        assert!(text.starts_with("(DELAYFILE\n  (SDFVERSION \"3.0\")\n"), "{text}");
        assert!(text.contains("(TIMESCALE 1ps)"), "{text}");
        assert!(text.contains("(CELLTYPE \"sg13g2_inv_1\")\n    (INSTANCE stage1)"), "{text}");
        assert!(text.contains("        (IOPATH A Y () (16.0000))\n"), "{text}");
        assert!(text.contains("(CELLTYPE \"sg13g2_xnor2_1\")\n    (INSTANCE stage2)"), "{text}");
        assert!(text.contains("        (COND B == 1'b1 (IOPATH A Y () (52.0000)))\n"), "{text}");
        assert_eq!(text.matches("(IOPATH").count(), 2);
        assert_eq!(text.matches('(').count(), text.matches(')').count());

        // input fall: inv_1 rises in 8 + 3.2 * 2 + 0.15 * 40 = 20.4 ps, and xnor2_1 A
        // rises, slowest with B = 0 at 58 ps to a fall
        let fall = time(&stages, Edge::Fall, 40.0 * PS, 4.0 * FF).unwrap();
        let text = sdf(&stages, &fall).unwrap();
        assert!(text.contains("        (IOPATH A Y (20.4000) ())\n"), "{text}");
        assert!(text.contains("        (COND B == 1'b0 (IOPATH A Y () (58.0000)))\n"), "{text}");

        assert!(sdf(&stages[..1], &fall).is_err());
        assert_eq!(sdf_file(Path::new("out/path.sdf"), Edge::Rise), PathBuf::from("out/path.rise.sdf"));
        assert_eq!(sdf_file(Path::new("out/path"), Edge::Fall), PathBuf::from("out/path.fall.sdf"));
    }

    #[test]
    fn report_as_text_and_json() {
        let (library, names) = xnor_path();
        let stages = stages(&library, &names, &[]).unwrap();
        let timings: Vec<Timing> = Edge::BOTH.iter().map(|&edge| time(&stages, edge, 40.0 * PS, 4.0 * FF).unwrap()).collect();
        let report = report(&library, &stages, &timings, 40.0 * PS, 4.0 * FF).unwrap();

        let text = report.text();
        assert!(text.contains("Input rise: slowest whole path 68.00 ps, output fall with slew 40.00 ps"), "{text}");
        assert!(text.contains("Input fall: slowest whole path 78.40 ps, output fall with slew 40.00 ps"), "{text}");
        assert!(text.contains("2      xnor2_1  A>Y  fall>fall  B=1"), "{text}");
        assert!(text.contains("2      xnor2_1  A>Y  rise>fall  B=0"), "{text}");

        let json: serde_json::Value = serde_json::from_str(&serde_json::to_string(&report).unwrap()).unwrap();
        let edges = json["edges"].as_array().unwrap();
        assert_eq!(edges.len(), 2);
        assert_eq!(edges[0]["input_edge"], "rise");
        assert!(close(edges[0]["delay_ps"].as_f64().unwrap(), 68.0, 1e-9));
        assert_eq!(edges[1]["stages"][1]["when"], "!B");
        let stage = &edges[0]["stages"][1];
        assert_eq!(stage["instance"], "stage2");
        assert_eq!(stage["when"], "B");
        assert_eq!(stage["side_state"]["B"], 1);
        assert!(close(stage["h"].as_f64().unwrap(), 2.0, 1e-12));
        assert_eq!(json["corner"], "tt");
    }
}
