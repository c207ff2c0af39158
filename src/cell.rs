// ============================================================================
// cell.rs    edges, senses, arcs and fit files of a cell
// ============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

// ----------------------------------------------------------------------------
// Edges and senses
// ----------------------------------------------------------------------------

#[derive(Serialize, Deserialize, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Debug)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

#[derive(Serialize, Deserialize, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Debug)]
#[serde(rename_all = "snake_case")]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn name(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }

    /// The output edge that an input edge gives.
    pub fn output_edge(self, input: Edge) -> Edge {
        match self {
            Sense::PositiveUnate => input,
            Sense::NegativeUnate => input.other(),
        }
    }
}

// ----------------------------------------------------------------------------
// Arcs
// ----------------------------------------------------------------------------

/// One input to one output in one side state (the levels of the other inputs).
#[derive(Serialize, Deserialize, Clone, PartialEq, Eq, Debug)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub side: BTreeMap<String, bool>,
}

impl Arc {
    /// A short name such as `B>Y A=1 C=1`.
    pub fn label(&self) -> String {
        if self.side.is_empty() {
            return format!("{}>{}", self.input, self.output);
        }
        format!("{}>{} {}", self.input, self.output, levels_text(&self.side))
    }
}

/// Side levels such as `A=1 C=1`, empty where there are none.
pub fn levels_text(side: &BTreeMap<String, bool>) -> String {
    let levels: Vec<String> = side.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
    levels.join(" ")
}

// ----------------------------------------------------------------------------
// Fit files
// ----------------------------------------------------------------------------

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct InputPin {
    pub name: String,
    /// Farads, by charge over the swing.
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

impl InputPin {
    /// C_in, the mean of rise and fall, which turns electrical effort into load.
    pub fn c_in(&self) -> f64 {
        0.5 * (self.rise_capacitance + self.fall_capacitance)
    }
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct OutputPin {
    pub name: String,
    /// Liberty function string, a minimal sum of products.
    pub function: String,
}

/// The fitted domain: electrical effort and input slew (seconds).
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq)]
pub struct Domain {
    pub h_min: f64,
    pub h_max: f64,
    pub slew_min: f64,
    pub slew_max: f64,
    pub s_ref: f64,
}

/// The fit lattice, which is also the Liberty grid. Slews in seconds, h bare.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Grid {
    pub slew: Vec<f64>,
    pub h: Vec<f64>,
}

#[derive(Serialize, Deserialize, Clone, Copy, PartialEq, Eq, Debug)]
#[serde(rename_all = "lowercase")]
pub enum PointKind {
    Grid,
    Midpoint,
    Drawn,
}

/// One simulated point of one arc: both output edges, each from a run of its own.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Point {
    pub kind: PointKind,
    pub h: f64,
    pub slew: f64,
    /// Seconds, by output edge; absent where the run failed.
    pub delay: BTreeMap<Edge, f64>,
    pub out_slew: BTreeMap<Edge, f64>,
    /// Why the run gave no value.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub failed: Option<String>,
}

/// A fitted model; the meaning of `params` belongs to the form.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Model {
    pub form: String,
    pub params: Vec<f64>,
    /// Searched parameters that ended on an edge of their range.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub at_range_edge: Vec<String>,
}

/// The worst error of one quantity of one edge, as a share of the bound.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Worst {
    /// Error over the acceptance bound at that point; 1.0 is on the bound.
    pub ratio: f64,
    /// Error in percent of the simulated value, and in picoseconds.
    pub percent: f64,
    pub ps: f64,
    pub h: f64,
    pub slew: f64,
    /// model or table, and the kind of point.
    pub source: String,
    pub kind: PointKind,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct EdgeFit {
    pub delay: Model,
    pub slew: Model,
    pub delay_worst: Worst,
    pub slew_worst: Worst,
    pub accepted: bool,
}

/// How the hand g of one state and output edge was found.
#[derive(Serialize, Deserialize, Clone, Copy, PartialEq, Eq, Debug)]
#[serde(rename_all = "snake_case")]
pub enum Rule {
    /// The pin's own transistors lie in the path that moves the output: its gate
    /// width over that of an inverter with the same pull-up or pull-down.
    OwnPath,
    /// The output moves only through an earlier stage: the pin's gate width over
    /// the gate width of the output stage that the earlier stage switches, times
    /// the output stage's own g on that edge.
    EarlierStage,
}

impl Rule {
    pub fn name(self) -> &'static str {
        match self {
            Rule::OwnPath => "own path",
            Rule::EarlierStage => "earlier stage",
        }
    }
}

#[derive(Serialize, Deserialize, Clone, Copy, PartialEq, Debug)]
pub struct HandG {
    pub g: f64,
    pub rule: Rule,
}

/// tau = C_inv VDD / (K_n (VDD - Vth_n)^2), with the nMOS of the reference
/// inverter swept at the corner's own model section and temperature.
#[derive(Serialize, Deserialize, Clone, PartialEq, Debug)]
pub struct HandTau {
    pub section: String,
    pub temp: f64,
    /// nMOS width and length, metres.
    pub w: f64,
    pub l: f64,
    /// A/V^2 and volts.
    pub k: f64,
    pub vth: f64,
    /// Farads and volts.
    pub c_inv: f64,
    pub vdd: f64,
    pub tau: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct ArcFit {
    pub arc: Arc,
    /// C_in of the input pin (farads); load = h * c_in.
    pub c_in: f64,
    /// By output edge. An edge whose fit could not be made is absent, with its reason.
    pub edges: BTreeMap<Edge, EdgeFit>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub unfitted: BTreeMap<Edge, String>,
    /// Hand g by output edge, from the netlist; reported beside the fitted g, not gated.
    pub hand_g: BTreeMap<Edge, HandG>,
    pub points: Vec<Point>,
}

impl ArcFit {
    pub fn accepted(&self) -> bool {
        Edge::BOTH.iter().all(|edge| self.edges.get(edge).is_some_and(|fit| fit.accepted))
    }
}

/// A made-up arc to output Y with both edges fitted and no points.
#[cfg(test)]
pub fn made_up_arc(input: &str, sense: Sense, side: &[(&str, bool)], rise: EdgeFit, fall: EdgeFit, c_in: f64) -> ArcFit {
    ArcFit {
        arc: Arc {
            input: input.into(),
            output: "Y".into(),
            sense,
            side: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
        },
        c_in,
        edges: [(Edge::Rise, rise), (Edge::Fall, fall)].into_iter().collect(),
        unfitted: BTreeMap::new(),
        hand_g: BTreeMap::new(),
        points: Vec::new(),
    }
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct FitFile {
    pub generator: String,
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    /// Square micrometres, from the kit LEF.
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub domain: Domain,
    pub grid: Grid,
    pub arcs: Vec<ArcFit>,
    /// The reference inverter's hand tau; absent in the other cells' files.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub hand_tau: Option<HandTau>,
    /// Drawn gate width on each input pin, nMOS and pMOS together (metres),
    /// from the kit netlist. Fit files written before it was kept lack it.
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub gate_width: BTreeMap<String, f64>,
}

/// A made-up fit file at tt with output Y, over h 1 to 4 and slew 10 ps to 100 ps.
#[cfg(test)]
pub fn made_up_fit(cell: &str, inputs: Vec<InputPin>, function: &str, arcs: Vec<ArcFit>) -> FitFile {
    FitFile {
        generator: "walef test".into(),
        cell: cell.into(),
        corner: "tt".into(),
        vdd: 1.2,
        temp: 25.0,
        area: 7.2576,
        inputs,
        outputs: vec![OutputPin { name: "Y".into(), function: function.into() }],
        domain: Domain { h_min: 1.0, h_max: 4.0, slew_min: 1e-11, slew_max: 1e-10, s_ref: 5e-11 },
        grid: Grid { slew: vec![10e-12, 100e-12], h: vec![1.0, 4.0] },
        arcs,
        hand_tau: None,
        gate_width: BTreeMap::new(),
    }
}

impl FitFile {
    pub fn read(path: &Path) -> Result<FitFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read fit file {}", path.display()))?;
        let fit: FitFile =
            serde_json::from_str(&text).with_context(|| format!("fit file {} is not a walef fit file", path.display()))?;
        if fit.grid.slew.len() < 2 || fit.grid.h.len() < 2 {
            bail!("fit file {} has a grid of fewer than 2 points on an axis", path.display());
        }
        Ok(fit)
    }

    pub fn input(&self, name: &str) -> Option<&InputPin> {
        self.inputs.iter().find(|pin| pin.name == name)
    }
}

// ----------------------------------------------------------------------------
// Fit folder
// ----------------------------------------------------------------------------

/// The inverter that sets tau and s_ref.
pub const REFERENCE: &str = "sg13g2_inv_1";

/// Written last by a fit that finished; the later steps refuse to start without it.
pub fn done_stamp(folder: &Path) -> PathBuf {
    folder.join("fit.done")
}

pub fn require_done(folder: &Path) -> Result<()> {
    crate::files::require(&done_stamp(folder), "walef fit there")
}

/// The fit file of one cell in a corner folder.
pub fn read_fit(folder: &Path, cell: &str) -> Result<FitFile> {
    FitFile::read(&folder.join("fit").join(format!("{cell}.json")))
}

/// Every fit file of a corner folder, in name order.
pub fn read_fits(folder: &Path) -> Result<Vec<FitFile>> {
    let fit_folder = folder.join("fit");
    let paths = crate::files::list(&fit_folder, "json")?;
    if paths.is_empty() {
        bail!("no fit files in {}", fit_folder.display());
    }
    paths.iter().map(|path| FitFile::read(path)).collect()
}
