// ============================================================================
// devices.rs    walef devices: K, µCox and Vth of the lv and hv devices
// ============================================================================

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::sync::Arc;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::REFERENCE;
use crate::files;
use crate::fit::bench::{self, OPTIONS};
use crate::kit::{spice_number, Kit};
use crate::plot::{self, Panel, Series, Style};
use crate::spice::pool::{self, Pool, Request};
use crate::spice::wave::Measure;

const TEMPLATE: &str = include_str!("../../decks/device.sp");

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

pub const SWEEP_FROM: f64 = 50e-6;
pub const SWEEP_STEP: f64 = 10e-6;
pub const SWEEP_POINTS: usize = 21;
/// The two sweep currents of the formula, unless the command is given others.
pub const POINTS: &str = "100u,250u";
/// The models' TNOM.
pub const TEMP: f64 = 27.0;
const REFERENCE_W: f64 = 10e-6;
const REFERENCE_L: f64 = 0.5e-6;
/// The kinds of `walef devices` with no --devices.
pub const KINDS: &str = "lv";
/// The level shifter whose output inverter gives the hv cell geometry, and its output.
const SHIFTER: &str = "sg13g2_LevelUp";
const SHIFTER_OUTPUT: &str = "o";
/// Corners whose Vgs at the upper point lie closer than this rank equal. A DC
/// operating point at reltol 1e-4 settles Vgs to about 50 µV.
pub const TIE: f64 = 0.1e-3;
/// A sweep current may differ from its nominal value by this share of a step.
const CURRENT_SLACK: f64 = 1e-3;

pub const FILES: [&str; 4] = ["devices.csv", "sweeps.csv", "devices.md", "sqrt_id.svg"];

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

/// The low-voltage core devices or the high-voltage io devices.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Lv,
    Hv,
}

impl Kind {
    pub const ALL: [Kind; 2] = [Kind::Lv, Kind::Hv];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Lv => "lv",
            Kind::Hv => "hv",
        }
    }

    /// The corner library of the kind's models.
    pub fn models(self, kit: &Kit) -> std::path::PathBuf {
        match self {
            Kind::Lv => kit.models(),
            Kind::Hv => kit.models().with_file_name("cornerMOShv.lib"),
        }
    }

    /// Source and bulk of the pMOS; only its gate's distance below this counts.
    pub fn supply(self) -> f64 {
        match self {
            Kind::Lv => 1.2,
            Kind::Hv => 3.3,
        }
    }
}

/// `--devices`: kinds such as `lv` or `lv,hv`, in the order given, none twice.
pub fn parse_kinds(text: &str) -> Result<Vec<Kind>> {
    let known: Vec<&str> = Kind::ALL.iter().map(|kind| kind.name()).collect();
    let mut chosen = Vec::new();
    for word in text.split(',').map(str::trim) {
        let kind = Kind::ALL
            .into_iter()
            .find(|kind| kind.name() == word)
            .ok_or_else(|| anyhow!("--devices {text}: unknown device kind {word:?}; the kinds are {}", known.join(", ")))?;
        if chosen.contains(&kind) {
            bail!("--devices {text}: {word} is named twice");
        }
        chosen.push(kind);
    }
    Ok(chosen)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    /// Subcircuit of the kit's models.
    pub fn model(self, kind: Kind) -> &'static str {
        match (kind, self) {
            (Kind::Lv, Polarity::N) => "sg13_lv_nmos",
            (Kind::Lv, Polarity::P) => "sg13_lv_pmos",
            (Kind::Hv, Polarity::N) => "sg13_hv_nmos",
            (Kind::Hv, Polarity::P) => "sg13_hv_pmos",
        }
    }

    pub fn name(self, kind: Kind) -> &'static str {
        match (kind, self) {
            (Kind::Lv, Polarity::N) => "sg13g2_lv_nmos",
            (Kind::Lv, Polarity::P) => "sg13g2_lv_pmos",
            (Kind::Hv, Polarity::N) => "sg13g2_hv_nmos",
            (Kind::Hv, Polarity::P) => "sg13g2_hv_pmos",
        }
    }

    fn letter(self) -> char {
        match self {
            Polarity::N => 'n',
            Polarity::P => 'p',
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub kind: Kind,
    pub polarity: Polarity,
    /// `reference` (the note's 10 µm by 0.5 µm), `cell` (inv_1's own devices)
    /// or `shifter` (the level shifter's output inverter).
    pub geometry: &'static str,
    /// Metres.
    pub w: f64,
    pub l: f64,
}

impl Device {
    fn node(&self) -> String {
        format!("{}_{}", self.polarity.letter(), self.geometry)
    }

    fn source(&self) -> String {
        format!("i{}", self.node())
    }

    fn vth_vector(&self) -> String {
        format!("@n.x{}.n{}[vth]", self.node(), self.model())
    }

    pub fn model(&self) -> &'static str {
        self.polarity.model(self.kind)
    }

    pub fn name(&self) -> &'static str {
        self.polarity.name(self.kind)
    }

    fn lines(&self) -> [String; 2] {
        let node = self.node();
        let (model, w, l) = (self.model(), self.w, self.l);
        match self.polarity {
            Polarity::N => [
                format!("x{node} {node} {node} 0 0 {model} w={w:e} l={l:e}"),
                format!("{} 0 {node} dc {SWEEP_FROM:e}", self.source()),
            ],
            Polarity::P => [
                format!("x{node} {node} {node} supply supply {model} w={w:e} l={l:e}"),
                format!("{} {node} 0 dc {SWEEP_FROM:e}", self.source()),
            ],
        }
    }

    pub fn size(&self) -> String {
        format!("{} / {}", microns(self.w), microns(self.l))
    }
}

/// The kit's io netlist, which holds the level shifters.
pub fn io_spice(kit: &Kit) -> std::path::PathBuf {
    kit.root.join("libs.ref").join("sg13g2_io").join("spice").join("sg13g2_io.spi")
}

/// The one device of a polarity among `found`, of one finger.
fn only(found: &[&crate::kit::Device], cell: &str, model: &str, what: &str) -> Result<(f64, f64)> {
    let [device] = found else {
        bail!("{cell} holds {} {model} devices {what}, where walef takes the cell geometry from one", found.len());
    };
    if device.ng != 1 || device.m != 1 {
        bail!("{cell} {} has ng={} m={}, where walef reads one finger", device.name, device.ng, device.m);
    }
    Ok((device.w, device.l))
}

/// The note's geometry for both devices, then the cell geometry: inv_1's own
/// nMOS and pMOS for the lv kind, the level shifter's output inverter for hv.
pub fn devices(kit: &Kit, kind: Kind) -> Result<Vec<Device>> {
    let mut devices: Vec<Device> = [Polarity::N, Polarity::P]
        .into_iter()
        .map(|polarity| Device { kind, polarity, geometry: "reference", w: REFERENCE_W, l: REFERENCE_L })
        .collect();
    match kind {
        Kind::Lv => {
            let inverter = kit.subckt(REFERENCE)?;
            for polarity in [Polarity::N, Polarity::P] {
                let model = polarity.model(kind);
                let found: Vec<_> = inverter.devices.iter().filter(|device| device.model == model).collect();
                let (w, l) = only(&found, REFERENCE, model, "")?;
                devices.push(Device { kind, polarity, geometry: "cell", w, l });
            }
        }
        Kind::Hv => {
            let path = io_spice(kit);
            let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
            let shifter = crate::kit::parse_subckt_with(&text, SHIFTER, &path, &["vdd", "iovdd", "vss"])?;
            for polarity in [Polarity::N, Polarity::P] {
                let model = polarity.model(kind);
                let found: Vec<_> = shifter
                    .devices
                    .iter()
                    .filter(|device| device.model == model && [0, 2].iter().any(|&at| device.nodes.get(at).map(String::as_str) == Some(SHIFTER_OUTPUT)))
                    .collect();
                let (w, l) = only(&found, SHIFTER, model, &format!("on its output {SHIFTER_OUTPUT}"))?;
                devices.push(Device { kind, polarity, geometry: "shifter", w, l });
            }
        }
    }
    Ok(devices)
}

// ----------------------------------------------------------------------------
// Formula
// ----------------------------------------------------------------------------

/// Square-law figures of two points: Id = K (Vgs - Vth)^2 and µCox = 2 K L / W.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Extraction {
    /// Slope of sqrt(Id) against Vgs, sqrt(A)/V.
    pub m: f64,
    /// A/V^2.
    pub k: f64,
    pub vth: f64,
    /// A/V^2.
    pub ucox: f64,
}

/// The two-point formula, with no check of its inputs: the sweep is checked
/// before it is called.
pub fn extract(id1: f64, vgs1: f64, id2: f64, vgs2: f64, w: f64, l: f64) -> Extraction {
    let m = (id1.sqrt() - id2.sqrt()) / (vgs1 - vgs2);
    let k = m * m;
    Extraction { m, k, vth: vgs1 - id1.sqrt() / m, ucox: 2.0 * k * l / w }
}

// ----------------------------------------------------------------------------
// Sweep
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    /// Amperes, volts and PSP's operating-point vth, one entry a sweep point.
    pub current: Vec<f64>,
    pub vgs: Vec<f64>,
    pub vth_op: Vec<f64>,
}

fn nominal(index: usize) -> f64 {
    SWEEP_FROM + index as f64 * SWEEP_STEP
}

impl Sweep {
    /// The values of one sweep run: currents, node voltages, then PSP's vth.
    fn decode(device: &Device, values: &[f64]) -> Result<Sweep> {
        if values.len() != 3 * SWEEP_POINTS {
            bail!("a sweep run gave {} values, not {}", values.len(), 3 * SWEEP_POINTS);
        }
        let current = values[..SWEEP_POINTS].to_vec();
        for (index, &found) in current.iter().enumerate() {
            if (found - nominal(index)).abs() > CURRENT_SLACK * SWEEP_STEP {
                bail!("sweep point {index} ran at {:.4} µA, not {:.1} µA", found * 1e6, nominal(index) * 1e6);
            }
        }
        let node = &values[SWEEP_POINTS..2 * SWEEP_POINTS];
        let vgs = match device.polarity {
            Polarity::N => node.to_vec(),
            Polarity::P => node.iter().map(|volts| device.kind.supply() - volts).collect(),
        };
        Ok(Sweep { current, vgs, vth_op: values[2 * SWEEP_POINTS..].to_vec() })
    }

    /// Vgs must rise with Id over the whole sweep, or the square law has nothing to stand on.
    pub fn check(&self) -> Result<()> {
        let count = self.current.len();
        if count == 0 {
            bail!("the sweep holds no points");
        }
        if self.vgs.len() != count || self.vth_op.len() != count {
            bail!("the sweep is garbled: {count} currents, {} Vgs and {} vth values", self.vgs.len(), self.vth_op.len());
        }
        if count < 2 {
            bail!("the sweep holds one point, and the method needs two");
        }
        let values = self.current.iter().chain(&self.vgs).chain(&self.vth_op);
        if let Some(value) = values.into_iter().find(|value| !value.is_finite()) {
            bail!("the sweep holds a value that is not finite ({value})");
        }
        for index in 1..count {
            let (id0, id1) = (self.current[index - 1], self.current[index]);
            let (vgs0, vgs1) = (self.vgs[index - 1], self.vgs[index]);
            if id1 <= id0 {
                bail!("the sweep current does not rise from {:.2} µA to {:.2} µA", id0 * 1e6, id1 * 1e6);
            }
            if vgs1 <= vgs0 {
                bail!(
                    "Vgs does not rise with Id: {:.6} V at {:.2} µA, then {:.6} V at {:.2} µA",
                    vgs0,
                    id0 * 1e6,
                    vgs1,
                    id1 * 1e6
                );
            }
        }
        Ok(())
    }
}

/// Index of a sweep current; a current between sweep points is refused.
pub fn sweep_index(current: f64) -> Result<usize> {
    let position = (current - SWEEP_FROM) / SWEEP_STEP;
    let index = position.round();
    if !position.is_finite() || (position - index).abs() > CURRENT_SLACK || index < 0.0 || index >= SWEEP_POINTS as f64 {
        bail!(
            "{:.4} µA is not a point of the sweep, which runs from {:.0} to {:.0} µA in {:.0} µA steps",
            current * 1e6,
            SWEEP_FROM * 1e6,
            nominal(SWEEP_POINTS - 1) * 1e6,
            SWEEP_STEP * 1e6
        );
    }
    Ok(index as usize)
}

/// `--points`: two different sweep currents such as `100u,250u` or `100uA,250uA`.
pub fn parse_points(text: &str) -> Result<[usize; 2]> {
    let words: Vec<&str> = text.split(',').map(str::trim).collect();
    let [first, second] = words.as_slice() else {
        bail!("--points {text}: give two currents, such as 100u,250u");
    };
    let index = |word: &str| -> Result<usize> {
        let number = word.strip_suffix('A').unwrap_or(word);
        let current = spice_number(number).ok_or_else(|| anyhow!("--points {text}: {word} is not a current"))?;
        sweep_index(current).with_context(|| format!("--points {text}"))
    };
    let points = [index(first)?, index(second)?];
    if points[0] == points[1] {
        bail!("--points {text}: the two points must differ");
    }
    Ok(points)
}

/// The model sections asked for, each a section of `file`, none twice.
pub fn choose_sections(known: &[String], text: &str, file: &str) -> Result<Vec<String>> {
    let mut chosen: Vec<String> = Vec::new();
    for word in text.split(',').map(str::trim) {
        if word.is_empty() {
            bail!("--corner {text}: an empty model section");
        }
        if !known.iter().any(|section| section == word) {
            bail!("unknown model section {word}: {file} holds {}", known.join(", "));
        }
        if chosen.iter().any(|section| section == word) {
            bail!("--corner {text}: {word} is named twice");
        }
        chosen.push(word.to_string());
    }
    Ok(chosen)
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub section: String,
    pub device: Device,
    pub temp: f64,
    pub id: [f64; 2],
    pub vgs: [f64; 2],
    /// PSP's own vth at the two points, for comparison only.
    pub vth_op: [f64; 2],
    pub extraction: Extraction,
}

impl Row {
    pub fn new(section: &str, device: &Device, temp: f64, sweep: &Sweep, points: [usize; 2]) -> Result<Row> {
        sweep.check()?;
        let [first, second] = points;
        if first.max(second) >= sweep.current.len() {
            bail!("the sweep holds {} points, so no point {}", sweep.current.len(), first.max(second));
        }
        let id = [sweep.current[first], sweep.current[second]];
        let vgs = [sweep.vgs[first], sweep.vgs[second]];
        Ok(Row {
            section: section.to_string(),
            device: device.clone(),
            temp,
            id,
            vgs,
            vth_op: [sweep.vth_op[first], sweep.vth_op[second]],
            extraction: extract(id[0], vgs[0], id[1], vgs[1], device.w, device.l),
        })
    }

    /// Vgs at the larger of the two currents.
    pub fn upper_vgs(&self) -> f64 {
        if self.id[1] >= self.id[0] {
            self.vgs[1]
        } else {
            self.vgs[0]
        }
    }
}

// ----------------------------------------------------------------------------
// Corners
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Ranking {
    /// Names in name order; more than one where they tie within TIE.
    pub fastest: Vec<String>,
    pub slowest: Vec<String>,
}

/// The current at the upper point is forced, so the corner that needs the
/// lowest Vgs there holds the strongest device.
pub fn rank(corners: &[(String, f64)]) -> Result<Ranking> {
    if corners.len() < 2 {
        bail!("a ranking needs two corners or more, not {}", corners.len());
    }
    if let Some((name, value)) = corners.iter().find(|(_, value)| !value.is_finite()) {
        bail!("corner {name} has a Vgs that is not finite ({value})");
    }
    let lowest = corners.iter().map(|(_, value)| *value).fold(f64::INFINITY, f64::min);
    let highest = corners.iter().map(|(_, value)| *value).fold(f64::NEG_INFINITY, f64::max);
    let named = |near: &dyn Fn(f64) -> bool| -> Vec<String> {
        let set: BTreeSet<&String> = corners.iter().filter(|(_, value)| near(*value)).map(|(name, _)| name).collect();
        set.into_iter().cloned().collect()
    };
    Ok(Ranking { fastest: named(&|value| value - lowest < TIE), slowest: named(&|value| highest - value < TIE) })
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

fn micro(amperes: f64) -> String {
    format!("{:.1}", amperes * 1e6)
}

/// Metres in µm, to the nanometre, without trailing zeros.
fn microns(metres: f64) -> String {
    let text = format!("{:.3}", metres * 1e6);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Indices of the rows of each device and geometry, in section order.
fn groups(rows: &[Row]) -> Vec<Vec<usize>> {
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        match groups.iter_mut().find(|group| rows[group[0]].device == row.device) {
            Some(group) => group.push(index),
            None => groups.push(vec![index]),
        }
    }
    groups
}

pub fn report(rows: &[Row]) -> Result<String> {
    let Some(first) = rows.first() else {
        bail!("no device rows to report");
    };
    let mut text = String::new();
    writeln!(
        text,
        "walef devices: diode-connected sweep {} to {} µA in {} µA steps at {} °C, points {} and {} µA",
        micro(SWEEP_FROM),
        micro(nominal(SWEEP_POINTS - 1)),
        micro(SWEEP_STEP),
        first.temp,
        micro(first.id[0]),
        micro(first.id[1])
    )?;
    writeln!(text)?;
    writeln!(
        text,
        "{:<8}  {:<14}  {:<11}  {:>8}  {:>8}  {:>8}  {:>8}  {:>11}  {:>12}  {:>8}  {:>17}",
        "section", "device", "W / L (µm)", "Id1 (µA)", "Vgs1 (V)", "Id2 (µA)", "Vgs2 (V)", "K (A/V²)", "µCox (A/V²)", "Vth (V)", "PSP vth (V) 1 / 2"
    )?;
    for row in rows {
        let figures = &row.extraction;
        writeln!(
            text,
            "{:<8}  {:<14}  {:<11}  {:>8}  {:>8.4}  {:>8}  {:>8.4}  {:>11.4e}  {:>12.4e}  {:>8.4}  {:>8.4} / {:.4}",
            row.section,
            row.device.name(),
            row.device.size(),
            micro(row.id[0]),
            row.vgs[0],
            micro(row.id[1]),
            row.vgs[1],
            figures.k,
            figures.ucox,
            figures.vth,
            row.vth_op[0],
            row.vth_op[1]
        )?;
    }
    writeln!(text)?;
    writeln!(text, "PSP vth is the simulator's operating-point threshold at the two points, given as a comparison only.")?;

    let sections: Vec<&str> = groups(rows).first().map(|group| group.iter().map(|&index| rows[index].section.as_str()).collect()).unwrap_or_default();
    if sections.len() < 2 {
        return Ok(text);
    }
    writeln!(text)?;
    writeln!(text, "Spread over {}; fastest and slowest by Vgs at the upper point, the lowest being the fastest.", sections.join(", "))?;
    writeln!(text)?;
    writeln!(text, "{:<14}  {:<11}  {:<12}  {:>11}  {:>11}  {:>10}", "device", "W / L (µm)", "figure", "min", "max", "spread")?;
    for indices in groups(rows) {
        let group: Vec<&Row> = indices.iter().map(|&index| &rows[index]).collect();
        let device = &group[0].device;
        let figures: [(&str, fn(&Row) -> f64, bool); 4] = [
            ("K (A/V²)", |row| row.extraction.k, true),
            ("µCox (A/V²)", |row| row.extraction.ucox, true),
            ("Vth (V)", |row| row.extraction.vth, false),
            ("Vgs2 (V)", Row::upper_vgs, false),
        ];
        for (index, (figure, value, relative)) in figures.iter().enumerate() {
            let values: Vec<f64> = group.iter().map(|row| value(row)).collect();
            let low = values.iter().copied().fold(f64::INFINITY, f64::min);
            let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let mean = values.iter().sum::<f64>() / values.len() as f64;
            let (name, size) = if index == 0 { (device.name(), device.size()) } else { ("", String::new()) };
            let spread = if *relative {
                format!("{:.1} %", 100.0 * (high - low) / mean)
            } else {
                format!("{:.1} mV", 1e3 * (high - low))
            };
            if *relative {
                writeln!(text, "{name:<14}  {size:<11}  {figure:<12}  {low:>11.4e}  {high:>11.4e}  {spread:>10}")?;
            } else {
                writeln!(text, "{name:<14}  {size:<11}  {figure:<12}  {low:>11.4}  {high:>11.4}  {spread:>10}")?;
            }
        }
        let corners: Vec<(String, f64)> = group.iter().map(|row| (row.section.clone(), row.upper_vgs())).collect();
        let ranking = rank(&corners)?;
        writeln!(text, "{:<14}  {:<11}  fastest {}, slowest {}", "", "", ranking.fastest.join(" = "), ranking.slowest.join(" = "))?;
    }
    Ok(text)
}

fn rows_csv(rows: &[Row]) -> String {
    let mut text = String::from(
        "section,temp_c,device,geometry,w_um,l_um,id1_ua,vgs1_v,id2_ua,vgs2_v,m_sqrt_a_per_v,k_a_per_v2,ucox_a_per_v2,vth_v,psp_vth1_v,psp_vth2_v\n",
    );
    for row in rows {
        let figures = &row.extraction;
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{:.9},{},{:.9},{:.9e},{:.9e},{:.9e},{:.9},{:.9},{:.9}",
            row.section,
            row.temp,
            row.device.name(),
            row.device.geometry,
            microns(row.device.w),
            microns(row.device.l),
            micro(row.id[0]),
            row.vgs[0],
            micro(row.id[1]),
            row.vgs[1],
            figures.m,
            figures.k,
            figures.ucox,
            figures.vth,
            row.vth_op[0],
            row.vth_op[1]
        );
    }
    text
}

fn sweeps_csv(rows: &[Row], sweeps: &[Sweep]) -> String {
    let mut text = String::from("section,device,geometry,id_ua,vgs_v,psp_vth_v\n");
    for (row, sweep) in rows.iter().zip(sweeps) {
        for index in 0..sweep.current.len() {
            let _ = writeln!(
                text,
                "{},{},{},{},{:.9},{:.9}",
                row.section,
                row.device.name(),
                row.device.geometry,
                micro(sweep.current[index]),
                sweep.vgs[index],
                sweep.vth_op[index]
            );
        }
    }
    text
}

/// sqrt(Id) against Vgs for each device, a colour a section, with the two points
/// and the line through them down to Vth, as the note draws them.
fn chart(rows: &[Row], sweeps: &[Sweep]) -> String {
    let mut panels = Vec::new();
    for indices in groups(rows) {
        let device = &rows[indices[0]].device;
        let mut series = Vec::new();
        for (colour, &index) in indices.iter().enumerate() {
            let (row, sweep) = (&rows[index], &sweeps[index]);
            let root = |amperes: f64| (amperes * 1e6).sqrt();
            let curve = sweep.vgs.iter().zip(&sweep.current).map(|(&vgs, &id)| (vgs, root(id))).collect();
            let chosen = (0..2).map(|index| (row.vgs[index], root(row.id[index]))).collect();
            let top = sweep.vgs.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let figures = &row.extraction;
            let line = vec![(figures.vth, 0.0), (top, 1e3 * figures.m * (top - figures.vth))];
            for (style, points) in [(Style::Line, curve), (Style::Markers, chosen), (Style::Dashed, line)] {
                series.push(Series { name: row.section.clone(), colour, style, points });
            }
        }
        panels.push(Panel {
            title: format!("{}, W / L {} µm", device.name(), device.size()),
            x_label: "Vgs (V)".into(),
            y_label: "√Id (√µA)".into(),
            series,
        });
    }
    let first = &rows[0];
    let note = format!(
        "walef devices at {} °C: sweep (line), points at {} and {} µA (circles), line through them to Vth (dashed)",
        first.temp,
        micro(first.id[0]),
        micro(first.id[1])
    );
    plot::svg(&panels, 2, &note)
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

/// The model sections of a kind's corner library, in file order.
pub fn sections(kit: &Kit, kind: Kind) -> Result<Vec<String>> {
    kit.sections_of(&kind.models(kit))
}

/// The file name of a kind's corner library, for messages.
fn models_name(kit: &Kit, kind: Kind) -> String {
    kind.models(kit).file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default()
}

fn deck(kit: &Kit, kind: Kind, section: &str, temp: f64, devices: &[Device]) -> Result<Arc<Vec<String>>> {
    if let Some(stray) = devices.iter().find(|device| device.kind != kind) {
        bail!("a {} deck cannot hold the {} device {}", kind.name(), stray.kind.name(), stray.name());
    }
    let lines: Vec<String> = devices.iter().flat_map(Device::lines).collect();
    let deck = TEMPLATE
        .replace("%KIND%", kind.name())
        .replace("%SECTION%", section)
        .replace("%TEMP%", &format!("{temp}"))
        .replace("%MODELS%", &kind.models(kit).display().to_string())
        .replace("%OPTIONS%", OPTIONS)
        .replace("%SUPPLY%", &format!("{}", kind.supply()))
        .replace("%DEVICES%", &lines.join("\n"));
    if let Some(left) = bench::leftover(&deck) {
        bail!("device deck template left the placeholder {left}");
    }
    Ok(Arc::new(deck.lines().map(str::to_string).collect()))
}

fn sweep_request(circuit: &Arc<Vec<String>>, device: &Device, devices: &[Device]) -> Request {
    let node = format!("v({})", device.node());
    let mut measures = Vec::new();
    for vector in ["i-sweep".to_string(), node, device.vth_vector()] {
        measures.extend((0..SWEEP_POINTS).map(|index| Measure::Sample { vector: vector.clone(), index }));
    }
    Request {
        stop: None,
        circuit: circuit.clone(),
        alter: Vec::new(),
        save: devices.iter().flat_map(|device| [format!("v({})", device.node()), device.vth_vector()]).collect(),
        analysis: format!("dc {} {SWEEP_FROM:e} {:e} {SWEEP_STEP:e}", device.source(), nominal(SWEEP_POINTS - 1)),
        measures,
    }
}

/// K and Vth of the reference inverter's nMOS at one model section and
/// temperature, by the same sweep and points as the command, on the caller's pool.
pub fn reference_nmos(kit: &Kit, pool: &Pool, section: &str, temp: f64) -> Result<Row> {
    let device = devices(kit, Kind::Lv)?
        .into_iter()
        .find(|device| device.polarity == Polarity::N && device.geometry == "cell")
        .ok_or_else(|| anyhow!("no nMOS of {REFERENCE} among the devices"))?;
    let circuit = deck(kit, Kind::Lv, section, temp, std::slice::from_ref(&device))?;
    let request = sweep_request(&circuit, &device, std::slice::from_ref(&device));
    let outcome = pool.run(&[request], "hand tau sweep").into_iter().next().ok_or_else(|| anyhow!("the sweep gave no outcome"))?;
    let values = outcome.map_err(|reason| anyhow!("sweep of the {REFERENCE} nMOS at {section} failed: {reason}"))?;
    let sweep = Sweep::decode(&device, &values)?;
    Row::new(section, &device, temp, &sweep, parse_points(POINTS)?)
}

/// K and Vth of the level shifter's output devices, hv nMOS and pMOS, at one
/// model section and temperature, by the same sweep and points as the command.
pub fn shifter_rows(kit: &Kit, pool: &Pool, section: &str, temp: f64) -> Result<Vec<Row>> {
    let devices: Vec<Device> = devices(kit, Kind::Hv)?.into_iter().filter(|device| device.geometry == "shifter").collect();
    let circuit = deck(kit, Kind::Hv, section, temp, &devices)?;
    let requests: Vec<Request> = devices.iter().map(|device| sweep_request(&circuit, device, &devices)).collect();
    let outcomes = pool.run(&requests, "hand sweeps of the hv devices");
    let points = parse_points(POINTS)?;
    devices
        .iter()
        .zip(outcomes)
        .map(|(device, outcome)| {
            let values = outcome.map_err(|reason| anyhow!("sweep of the {} of {SHIFTER} at {section} failed: {reason}", device.name()))?;
            Row::new(section, device, temp, &Sweep::decode(device, &values)?, points)
        })
        .collect()
}

/// The report of every kind: the lv devices alone as before, each kind under
/// a heading of its own where hv is asked for.
pub fn report_kinds(kit: &Kit, kinds: &[Kind], rows: &[Row]) -> Result<String> {
    if kinds == [Kind::Lv] {
        return report(rows);
    }
    let mut text = String::new();
    for (index, &kind) in kinds.iter().enumerate() {
        let own: Vec<Row> = rows.iter().filter(|row| row.device.kind == kind).cloned().collect();
        if index > 0 {
            text.push('\n');
        }
        writeln!(
            text,
            "{} devices ({}, pMOS source and bulk at {} V)\n",
            kind.name(),
            models_name(kit, kind),
            kind.supply()
        )?;
        text.push_str(&report(&own)?);
    }
    Ok(text)
}

pub fn run(kit_name: &str, build: &Path, kinds: &str, corners: &str, points: &str, temp: f64, jobs: Option<usize>) -> Result<()> {
    let kinds = parse_kinds(kinds)?;
    let kit = Kit::open(kit_name)?;
    let mut sections = Vec::new();
    for &kind in &kinds {
        let chosen = choose_sections(&self::sections(&kit, kind)?, corners, &models_name(&kit, kind))?;
        if sections.is_empty() {
            sections = chosen;
        }
    }
    let points = parse_points(points)?;
    if !(temp.is_finite() && temp > -273.15) {
        bail!("--temp {temp}: not a temperature in degrees Celsius");
    }
    let mut circuits = Vec::new();
    for &kind in &kinds {
        let devices = devices(&kit, kind)?;
        for section in &sections {
            circuits.push((kind, section.clone(), devices.clone()));
        }
    }
    let jobs = pool::jobs(jobs)?.min(circuits.len());

    let folder = build.join("devices");
    fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    for name in FILES {
        files::remove(&folder.join(name))?;
    }
    let pool = Pool::new(&folder.join("run"), jobs, &kit.spiceinit())?;
    let names: Vec<&str> = kinds.iter().map(|kind| kind.name()).collect();
    eprintln!("walef: {} devices at {} and {temp} °C on {jobs} workers", names.join(" and "), sections.join(", "));

    // one circuit a kind and section, loaded once for its four sweeps
    let mut requests = Vec::new();
    for (kind, section, devices) in &circuits {
        let circuit = deck(&kit, *kind, section, temp, devices)?;
        requests.push(devices.iter().map(|device| sweep_request(&circuit, device, devices)).collect::<Vec<_>>());
    }
    let groups: Vec<&[Request]> = requests.iter().map(Vec::as_slice).collect();
    let outcomes = pool.run_groups(&groups, "devices");

    let mut rows = Vec::new();
    let mut sweeps = Vec::new();
    let mut failures = Vec::new();
    let total: usize = circuits.iter().map(|(_, _, devices)| devices.len()).sum();
    for ((_, section, devices), outcomes) in circuits.iter().zip(outcomes) {
        for (device, outcome) in devices.iter().zip(outcomes) {
            let measured = outcome
                .map_err(|reason| anyhow!(reason))
                .and_then(|values| Sweep::decode(device, &values))
                .and_then(|sweep| Ok((Row::new(section, device, temp, &sweep, points)?, sweep)));
            match measured {
                Ok((row, sweep)) => {
                    rows.push(row);
                    sweeps.push(sweep);
                }
                Err(error) => failures.push(format!(
                    "{} {} ({} µm) at {section}: {error:#}",
                    device.name(),
                    device.geometry,
                    device.size()
                )),
            }
        }
    }
    if !failures.is_empty() {
        bail!("{} of {total} device sweeps failed, and no figure was written:\n  {}", failures.len(), failures.join("\n  "));
    }

    let text = report_kinds(&kit, &kinds, &rows)?;
    files::write(&folder.join("devices.csv"), &rows_csv(&rows))?;
    files::write(&folder.join("sweeps.csv"), &sweeps_csv(&rows, &sweeps))?;
    files::write(&folder.join("devices.md"), &text)?;
    files::write(&folder.join("sqrt_id.svg"), &chart(&rows, &sweeps))?;
    print!("{text}");
    eprintln!("walef: wrote {}", folder.join("devices.csv").display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn corners(list: &[(&str, f64)]) -> Vec<(String, f64)> {
        list.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    // Worked cases of "Estimating Hand Calculation Parameters (K, µCox, Vth)",
    // printed there to ten significant digits. Each tolerance is half a unit of
    // the tenth digit, so a changed tenth digit fails.

    #[test]
    fn worked_pmos_case() {
        let figures = extract(89.3257e-6, 1.5 - 0.926157, 245.615e-6, 1.5 - 0.680814, 10e-6, 0.5e-6);
        assert!((figures.k - 0.0006429193863).abs() <= 0.5e-13, "K of the worked pMOS case is {:.12e}", figures.k);
        assert!(
            (figures.vth - 0.2010996077).abs() <= 0.5e-10,
            "Vth of the worked pMOS case moved: {:.10} V, not 0.2010996077 V",
            figures.vth
        );
        assert!((figures.ucox - 6.429193863e-5).abs() <= 0.5e-14, "µCox of the worked pMOS case is {:.12e}", figures.ucox);
    }

    #[test]
    fn worked_nmos_case() {
        let figures = extract(121.603e-6, 404.311e-3, 244.195e-6, 484.484e-3, 10e-6, 0.5e-6);
        assert!((figures.k - 0.003291087727).abs() <= 0.5e-12, "K {:.12e}", figures.k);
        assert!((figures.vth - 0.2120892994).abs() <= 0.5e-10, "Vth {:.12}", figures.vth);
        assert!((figures.ucox - 0.0003291087727).abs() <= 0.5e-13, "µCox {:.12e}", figures.ucox);
    }

    #[test]
    fn either_point_gives_the_same_vth() {
        let (id1, vgs1, id2, vgs2) = (89.3257e-6, 0.573843, 245.615e-6, 0.819186);
        let forward = extract(id1, vgs1, id2, vgs2, 10e-6, 0.5e-6);
        let backward = extract(id2, vgs2, id1, vgs1, 10e-6, 0.5e-6);
        assert!((forward.vth - backward.vth).abs() < 1e-12 && (forward.k - backward.k).abs() < 1e-15);
        assert!(forward.m > 0.0);
    }

    // Ranking

    #[test]
    fn ranking_in_both_orders() {
        // Vgs at 250 µA of a review run: ff 0.483 V, tt 0.530 V, ss 0.579 V
        let given = corners(&[("mos_tt", 0.530), ("mos_ff", 0.483), ("mos_ss", 0.579)]);
        let mut reversed = given.clone();
        reversed.reverse();
        for list in [given, reversed] {
            let ranking = rank(&list).unwrap();
            assert_eq!(ranking.fastest, names(&["mos_ff"]), "{list:?}");
            assert_eq!(ranking.slowest, names(&["mos_ss"]), "{list:?}");
        }
        let pair = rank(&corners(&[("mos_ss", 0.579), ("mos_ff", 0.483)])).unwrap();
        assert_eq!((pair.fastest, pair.slowest), (names(&["mos_ff"]), names(&["mos_ss"])));
    }

    #[test]
    fn ranking_ties() {
        // Equal values tie and are named together, in name order, whatever the order given.
        for list in [[("mos_tt", 0.5), ("mos_ff", 0.5)], [("mos_ff", 0.5), ("mos_tt", 0.5)]] {
            let ranking = rank(&corners(&list)).unwrap();
            assert_eq!(ranking.fastest, names(&["mos_ff", "mos_tt"]));
            assert_eq!(ranking.slowest, names(&["mos_ff", "mos_tt"]));
        }

        // just inside and just past the tie limit of 0.1 mV
        let inside = rank(&corners(&[("mos_tt", 0.50009), ("mos_ff", 0.5), ("mos_ss", 0.6)])).unwrap();
        assert_eq!(inside.fastest, names(&["mos_ff", "mos_tt"]));
        let past = rank(&corners(&[("mos_tt", 0.50011), ("mos_ff", 0.5), ("mos_ss", 0.6)])).unwrap();
        assert_eq!(past.fastest, names(&["mos_ff"]));
        assert_eq!(past.slowest, names(&["mos_ss"]));
    }

    #[test]
    fn ranking_refuses_bad_input() {
        assert!(rank(&corners(&[("mos_tt", 0.5)])).is_err());
        assert!(rank(&[]).is_err());
        assert!(rank(&corners(&[("mos_tt", 0.5), ("mos_ff", f64::NAN)])).is_err());
    }

    // Sweeps

    fn sweep(vgs: &[f64]) -> Sweep {
        Sweep {
            current: (0..vgs.len()).map(nominal).collect(),
            vgs: vgs.to_vec(),
            vth_op: vec![0.25; vgs.len()],
        }
    }

    fn message(outcome: Result<()>) -> String {
        format!("{:#}", outcome.expect_err("the sweep was accepted"))
    }

    #[test]
    fn rising_sweep_passes() {
        assert!(sweep(&[0.36, 0.38, 0.39]).check().is_ok());
    }

    #[test]
    fn falling_sweep_fails() {
        let error = message(sweep(&[0.36, 0.38, 0.37, 0.40]).check());
        assert!(error.contains("Vgs does not rise with Id") && error.contains("70.00 µA"), "{error}");
        // a flat step is no rise either
        assert!(sweep(&[0.36, 0.36]).check().is_err());
    }

    #[test]
    fn empty_and_garbled_sweeps_fail() {
        assert!(message(sweep(&[]).check()).contains("no points"));
        assert!(message(sweep(&[0.4]).check()).contains("one point"));
        let mut short = sweep(&[0.36, 0.38]);
        short.vth_op.pop();
        assert!(message(short.check()).contains("garbled"));
        assert!(message(sweep(&[0.36, f64::NAN]).check()).contains("not finite"));
        let mut falling_current = sweep(&[0.36, 0.38]);
        falling_current.current.reverse();
        assert!(message(falling_current.check()).contains("current does not rise"));
    }

    fn device(polarity: Polarity) -> Device {
        Device { kind: Kind::Lv, polarity, geometry: "reference", w: REFERENCE_W, l: REFERENCE_L }
    }

    fn hv(polarity: Polarity) -> Device {
        Device { kind: Kind::Hv, ..device(polarity) }
    }

    fn values(node: impl Fn(usize) -> f64) -> Vec<f64> {
        let mut values: Vec<f64> = (0..SWEEP_POINTS).map(nominal).collect();
        values.extend((0..SWEEP_POINTS).map(node));
        values.extend(vec![0.3; SWEEP_POINTS]);
        values
    }

    #[test]
    fn decoded_vgs_follows_the_polarity() {
        let rising = |index: usize| 0.4 + 0.01 * index as f64;
        let nmos = Sweep::decode(&device(Polarity::N), &values(rising)).unwrap();
        assert!((nmos.vgs[5] - 0.45).abs() < 1e-12);
        assert!(nmos.check().is_ok());

        // the pMOS gate falls below its 1.2 V source as the current rises
        let falling = |index: usize| 0.8 - 0.01 * index as f64;
        let pmos = Sweep::decode(&device(Polarity::P), &values(falling)).unwrap();
        assert!((pmos.vgs[5] - 0.45).abs() < 1e-12);
        assert!(pmos.check().is_ok());
        let wrong = Sweep::decode(&device(Polarity::P), &values(rising)).unwrap();
        assert!(wrong.check().is_err());

        // the hv pMOS source sits at 3.3 V
        let high = |index: usize| 2.5 - 0.01 * index as f64;
        let pmos = Sweep::decode(&hv(Polarity::P), &values(high)).unwrap();
        assert!((pmos.vgs[5] - 0.85).abs() < 1e-12, "{}", pmos.vgs[5]);
    }

    #[test]
    fn decode_refuses_garbled_runs() {
        let rising = |index: usize| 0.4 + 0.01 * index as f64;
        let mut values = values(rising);
        assert!(Sweep::decode(&device(Polarity::N), &values[..values.len() - 1]).is_err());
        values[3] += 0.002 * SWEEP_STEP;
        let error = format!("{:#}", Sweep::decode(&device(Polarity::N), &values).unwrap_err());
        assert!(error.contains("sweep point 3"), "{error}");
    }

    #[test]
    fn row_takes_the_two_points() {
        let data = Sweep {
            current: (0..SWEEP_POINTS).map(nominal).collect(),
            vgs: (0..SWEEP_POINTS).map(|index| 0.2 + (nominal(index) / 1e-3).sqrt()).collect(),
            vth_op: (0..SWEEP_POINTS).map(|index| 0.25 + 1e-3 * index as f64).collect(),
        };
        // Id = 1e-3 (Vgs - 0.2)^2 exactly, so K = 1 mA/V^2 and Vth = 0.2 V at any two points
        let row = Row::new("mos_tt", &device(Polarity::N), 27.0, &data, [5, 20]).unwrap();
        assert_eq!(row.id, [100e-6, 250e-6]);
        assert!((row.extraction.k - 1e-3).abs() < 1e-12, "{}", row.extraction.k);
        assert!((row.extraction.vth - 0.2).abs() < 1e-9, "{}", row.extraction.vth);
        assert!((row.extraction.ucox - 1e-4).abs() < 1e-12);
        assert!((row.vth_op[0] - 0.255).abs() < 1e-12 && (row.vth_op[1] - 0.27).abs() < 1e-12, "{:?}", row.vth_op);
        assert_eq!(row.upper_vgs(), row.vgs[1]);
        let swapped = Row::new("mos_tt", &device(Polarity::N), 27.0, &data, [20, 5]).unwrap();
        assert_eq!(swapped.upper_vgs(), row.vgs[1]);
        assert!(Row::new("mos_tt", &device(Polarity::N), 27.0, &data, [5, 21]).is_err());
    }

    // Points, sections and deck

    #[test]
    fn sweep_points() {
        assert_eq!(sweep_index(50e-6).unwrap(), 0);
        assert_eq!(sweep_index(100e-6).unwrap(), 5);
        assert_eq!(sweep_index(250e-6).unwrap(), 20);
        for outside in [40e-6, 260e-6, 105e-6, 250.5e-6, f64::NAN] {
            assert!(sweep_index(outside).is_err(), "{outside}");
        }
        // the refusal names the sweep that it was held to, in µA
        let error = format!("{:#}", sweep_index(40e-6).unwrap_err());
        assert_eq!(error, "40.0000 µA is not a point of the sweep, which runs from 50 to 250 µA in 10 µA steps");
        assert_eq!(parse_points("100u,250u").unwrap(), [5, 20]);
        assert_eq!(parse_points("250uA, 100uA").unwrap(), [20, 5]);
        assert_eq!(parse_points("1e-4,1.5e-4").unwrap(), [5, 10]);
        for garbled in ["", "100u", "100u,100u", "100u,250u,200u", "100u,x", "100u,255u", "100u,260u"] {
            assert!(parse_points(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn sections_are_the_kit_files() {
        let known = names(&["mos_tt", "mos_ss", "mos_ff"]);
        let file = "cornerMOSlv.lib";
        assert_eq!(choose_sections(&known, "mos_tt,mos_ff, mos_ss", file).unwrap(), names(&["mos_tt", "mos_ff", "mos_ss"]));
        let error = format!("{:#}", choose_sections(&known, "mos_tt,mos_xx", file).unwrap_err());
        assert!(error.contains("unknown model section mos_xx: cornerMOSlv.lib holds mos_tt, mos_ss, mos_ff"), "{error}");
        let error = format!("{:#}", choose_sections(&known, "mos_xx", "cornerMOShv.lib").unwrap_err());
        assert!(error.contains("cornerMOShv.lib holds"), "{error}");
        assert!(choose_sections(&known, "mos_tt,mos_tt", file).is_err());
        assert!(choose_sections(&known, "", file).is_err());
        assert!(choose_sections(&known, "mos_tt,", file).is_err());
    }

    #[test]
    fn one_output_device_of_each_polarity() {
        let made = |name: &str, ng: u32| crate::kit::Device {
            name: name.into(),
            model: "sg13_hv_nmos".into(),
            nodes: ["vss", "a", "o", "vss"].map(String::from).to_vec(),
            w: 1.9e-6,
            l: 0.45e-6,
            ng,
            m: 1,
        };
        let (first, second) = (made("Xn_out", 1), made("Xn_other", 1));
        assert_eq!(only(&[&first], SHIFTER, "sg13_hv_nmos", "on its output o").unwrap(), (1.9e-6, 0.45e-6));
        let error = only(&[&first, &second], SHIFTER, "sg13_hv_nmos", "on its output o").unwrap_err().to_string();
        assert!(error.contains("sg13g2_LevelUp holds 2 sg13_hv_nmos devices on its output o"), "{error}");
        assert!(only(&[], SHIFTER, "sg13_hv_nmos", "on its output o").unwrap_err().to_string().contains("holds 0"));
        assert!(only(&[&made("Xn_fingers", 2)], SHIFTER, "sg13_hv_nmos", "").unwrap_err().to_string().contains("ng=2"));
    }

    #[test]
    fn device_kinds() {
        assert_eq!(parse_kinds("lv").unwrap(), vec![Kind::Lv]);
        assert_eq!(parse_kinds("lv,hv").unwrap(), vec![Kind::Lv, Kind::Hv]);
        assert_eq!(parse_kinds("hv, lv").unwrap(), vec![Kind::Hv, Kind::Lv]);
        let error = format!("{:#}", parse_kinds("xv").unwrap_err());
        assert!(error.contains("unknown device kind \"xv\"; the kinds are lv, hv"), "{error}");
        assert!(parse_kinds("lv,lv").unwrap_err().to_string().contains("named twice"));
        assert!(parse_kinds("").is_err() && parse_kinds("lv,").is_err());
        assert_eq!((Kind::Lv.supply(), Kind::Hv.supply()), (1.2, 3.3));
        assert_eq!((hv(Polarity::N).name(), hv(Polarity::P).model()), ("sg13g2_hv_nmos", "sg13_hv_pmos"));
    }

    #[test]
    fn sizes_in_microns() {
        assert_eq!(microns(10e-6), "10");
        assert_eq!(microns(0.74e-6), "0.74");
        assert_eq!(microns(0.13e-6), "0.13");
        assert_eq!(device(Polarity::N).size(), "10 / 0.5");
    }

    #[test]
    fn device_lines() {
        let [nmos, source] = device(Polarity::N).lines();
        assert_eq!(nmos, "xn_reference n_reference n_reference 0 0 sg13_lv_nmos w=1e-5 l=5e-7");
        assert_eq!(source, "in_reference 0 n_reference dc 5e-5");
        let [pmos, source] = device(Polarity::P).lines();
        assert_eq!(pmos, "xp_reference p_reference p_reference supply supply sg13_lv_pmos w=1e-5 l=5e-7");
        assert_eq!(source, "ip_reference p_reference 0 dc 5e-5");
        assert_eq!(device(Polarity::P).vth_vector(), "@n.xp_reference.nsg13_lv_pmos[vth]");
        let [pmos, _] = hv(Polarity::P).lines();
        assert_eq!(pmos, "xp_reference p_reference p_reference supply supply sg13_hv_pmos w=1e-5 l=5e-7");
        assert_eq!(hv(Polarity::N).vth_vector(), "@n.xn_reference.nsg13_hv_nmos[vth]");
        let request = sweep_request(&Arc::new(Vec::new()), &device(Polarity::N), &[device(Polarity::N)]);
        assert_eq!(request.analysis, "dc in_reference 5e-5 2.5e-4 1e-5");
        assert_eq!(request.measures.len(), 3 * SWEEP_POINTS);
    }

    // Report

    fn row(section: &str, vgs2: f64, k: f64) -> Row {
        Row {
            section: section.into(),
            device: device(Polarity::N),
            temp: 27.0,
            id: [100e-6, 250e-6],
            vgs: [vgs2 - 0.1, vgs2],
            vth_op: [0.25, 0.25],
            extraction: Extraction { m: k.sqrt(), k, vth: 0.2, ucox: k / 10.0 },
        }
    }

    #[test]
    fn chart_draws_each_device_and_section() {
        let data = Sweep {
            current: (0..SWEEP_POINTS).map(nominal).collect(),
            vgs: (0..SWEEP_POINTS).map(|index| 0.2 + (nominal(index) / 1e-3).sqrt()).collect(),
            vth_op: vec![0.25; SWEEP_POINTS],
        };
        let tt = Row::new("mos_tt", &device(Polarity::N), 27.0, &data, [5, 20]).unwrap();
        let ff = Row::new("mos_ff", &device(Polarity::N), 27.0, &data, [5, 20]).unwrap();
        let text = chart(&[tt, ff], &[data.clone(), data]);
        assert_eq!(text.matches("sg13g2_lv_nmos, W / L 10 / 0.5 µm").count(), 1, "{text}");
        // a sweep and a dashed line a section, and two circles
        assert_eq!(text.matches("<polyline").count(), 4);
        assert_eq!(text.matches("stroke-dasharray").count(), 2);
        assert_eq!(text.matches("<circle").count(), 4);
        assert!(text.contains(">mos_tt<") && text.contains(">mos_ff<"));
    }

    // hv nMOS Vgs at 250 µA, made up around a review run's 1.079 V at tt
    #[test]
    fn hv_corners_in_either_order() {
        let hv_row = |section: &str, vgs2: f64, k: f64| Row { device: hv(Polarity::N), ..row(section, vgs2, k) };
        let rows = vec![hv_row("mos_tt", 1.079, 1.3e-3), hv_row("mos_ss", 1.142, 1.1e-3), hv_row("mos_ff", 1.021, 1.5e-3)];
        let mut reversed = rows.clone();
        reversed.reverse();
        for list in [rows, reversed] {
            let text = report(&list).unwrap();
            assert!(text.contains("sg13g2_hv_nmos") && text.contains("fastest mos_ff, slowest mos_ss"), "{text}");
            assert!(text.contains("121.0 mV"), "{text}");
        }
    }

    #[test]
    fn report_names_corners_in_either_order() {
        let rows = vec![row("mos_tt", 0.530, 3.2e-3), row("mos_ff", 0.483, 3.6e-3), row("mos_ss", 0.579, 2.8e-3)];
        let mut reversed = rows.clone();
        reversed.reverse();
        for list in [rows, reversed] {
            let text = report(&list).unwrap();
            assert!(text.contains("fastest mos_ff, slowest mos_ss"), "{text}");
            // (3.6 - 2.8) / 3.2 of K; 579 - 483 mV of Vgs
            assert!(text.contains("25.0 %") && text.contains("96.0 mV"), "{text}");
        }
        let single = report(&[row("mos_tt", 0.530, 3.2e-3)]).unwrap();
        assert!(!single.contains("fastest") && single.contains("comparison only"), "{single}");
        assert!(report(&[]).is_err());
    }
}
