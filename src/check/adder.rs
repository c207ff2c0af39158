// ============================================================================
// adder.rs    mapped adder: SPICE deck, carry runs and sta
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::cell::Edge;
use crate::check::chain::{Setting, TripPoints};
use crate::files;
use crate::kit::{Corner, Kit};
use crate::spice::pool::{Pool, Request};
use crate::spice::wave::{self, Measure, Which};
use crate::tool::{self, canonical, is_fault, tcl_word};

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Top module and ports of the mapped adder.
pub const TOP: &str = "adder";
const CARRY_IN: &str = "cin";
const CARRY_OUT: &str = "cout";
const SUM: &str = "sum";

/// Operands held while the carry input switches: every bit of a at 1 and
/// every bit of b at 0 (a = 1111, b = 0000), so that cout follows cin.
const HELD: [(&str, bool); 2] = [("a", true), ("b", false)];

/// Liberty slew of the carry input and the load on every output.
pub const SLEW: f64 = 40e-12;
pub const LOAD: f64 = 10e-15;

/// Start of the input ramp, largest time step and the time allowed after it.
const START: f64 = 20e-12;
const STEP: f64 = 1e-12;
const WINDOW: f64 = 5e-9;

/// A run stops once every output is this share of the supply from its rail.
/// The stop is the run's settled test, so a run that reaches its end without
/// it has not settled.
const STOP: f64 = 0.02;

/// Script that the sta run file sources, in the Tcl folder.
const SCRIPT: &str = "adder.tcl";

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

// ----------------------------------------------------------------------------
// Mapped netlist
// ----------------------------------------------------------------------------

/// One bit of a Yosys netlist: a numbered net or a constant.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Bit {
    Net(u64),
    Zero,
    One,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// A top-level port with its bits from the least significant, each with
/// its Verilog index.
#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub bits: Vec<(i64, Bit)>,
}

impl Port {
    /// SPICE net of one bit of the port, such as `a_0`, or `cin` for a scalar.
    fn net(&self, index: i64) -> String {
        match self.bits.len() {
            1 => self.name.clone(),
            _ => format!("{}_{index}", self.name),
        }
    }

    /// Verilog name of one bit, such as `a[0]`, or `cin` for a scalar.
    fn verilog(&self, index: i64) -> String {
        match self.bits.len() {
            1 => self.name.clone(),
            _ => format!("{}[{index}]", self.name),
        }
    }
}

/// A cell instance with one bit on each pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: BTreeMap<String, Bit>,
}

/// The top module of a mapped netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub ports: Vec<Port>,
    pub instances: Vec<Instance>,
    /// Net name of every bit that a port holds.
    names: BTreeMap<u64, String>,
}

#[derive(Deserialize)]
struct JsonNetlist {
    modules: BTreeMap<String, JsonModule>,
}

#[derive(Deserialize)]
struct JsonModule {
    #[serde(default)]
    ports: BTreeMap<String, JsonPort>,
    #[serde(default)]
    cells: BTreeMap<String, JsonCell>,
}

#[derive(Deserialize)]
struct JsonPort {
    direction: String,
    bits: Vec<JsonBit>,
    #[serde(default)]
    offset: i64,
    #[serde(default)]
    upto: u8,
}

#[derive(Deserialize)]
struct JsonCell {
    #[serde(rename = "type")]
    cell: String,
    #[serde(default)]
    connections: BTreeMap<String, Vec<JsonBit>>,
}

#[derive(Deserialize)]
#[serde(untagged)]
enum JsonBit {
    Net(u64),
    Constant(String),
}

fn bit(json: &JsonBit) -> Result<Bit> {
    match json {
        JsonBit::Net(number) => Ok(Bit::Net(*number)),
        JsonBit::Constant(text) => match text.as_str() {
            "0" => Ok(Bit::Zero),
            "1" => Ok(Bit::One),
            other => bail!("bit \"{other}\" is neither a net nor a constant 0 or 1"),
        },
    }
}

fn is_name(text: &str) -> bool {
    text.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Internal nets are n<number>, the supplies vdd and vss.
fn is_reserved(net: &str) -> bool {
    let lower = net.to_ascii_lowercase();
    let internal = lower.strip_prefix('n').is_some_and(|digits| !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit()));
    internal || lower == "vdd" || lower == "vss"
}

impl Netlist {
    /// The module `top` of a Yosys JSON netlist (write_json).
    pub fn parse(text: &str, top: &str) -> Result<Netlist> {
        let netlist: JsonNetlist = serde_json::from_str(text).context("the mapped netlist is not a Yosys JSON netlist")?;
        let Some(module) = netlist.modules.get(top) else {
            let known: Vec<&str> = netlist.modules.keys().map(String::as_str).collect();
            bail!("the mapped netlist has no module {top} (modules: {})", known.join(", "));
        };

        // Ports
        let mut ports = Vec::new();
        for (name, json) in &module.ports {
            if !is_name(name) {
                bail!("port {name} is not a plain identifier");
            }
            let direction = match json.direction.as_str() {
                "input" => Direction::Input,
                "output" => Direction::Output,
                "inout" => Direction::Inout,
                other => bail!("port {name} has direction {other}"),
            };
            if json.bits.is_empty() {
                bail!("port {name} has no bits");
            }
            let width = json.bits.len() as i64;
            let mut bits = Vec::new();
            for (position, value) in (0..).zip(&json.bits) {
                let index = if json.upto == 0 { json.offset + position } else { json.offset + width - 1 - position };
                bits.push((index, bit(value).with_context(|| format!("port {name}"))?));
            }
            ports.push(Port { name: name.clone(), direction, bits });
        }

        // Net names, one a bit, the first port that holds a bit naming it
        let mut names = BTreeMap::new();
        let mut taken = BTreeSet::new();
        for port in &ports {
            for &(index, value) in &port.bits {
                let net = port.net(index);
                if is_reserved(&net) {
                    bail!("port bit {net} would take the name of an internal net or a supply");
                }
                if !taken.insert(net.to_ascii_lowercase()) {
                    bail!("two port bits share the SPICE name {net}");
                }
                if let Bit::Net(number) = value {
                    names.entry(number).or_insert(net);
                }
            }
        }

        // Instances
        let mut instances = Vec::new();
        for (name, json) in &module.cells {
            if json.cell.starts_with('$') {
                bail!("cell {name} is the Yosys internal cell {}, not a kit cell", json.cell);
            }
            if !is_name(&json.cell) {
                bail!("cell {name} has type {}, which is not a plain identifier", json.cell);
            }
            let mut pins = BTreeMap::new();
            for (pin, bits) in &json.connections {
                let [value] = bits.as_slice() else {
                    bail!("pin {pin} of cell {name} ({}) has {} bits, not one", json.cell, bits.len());
                };
                pins.insert(pin.clone(), bit(value).with_context(|| format!("pin {pin} of cell {name} ({})", json.cell))?);
            }
            instances.push(Instance { name: name.clone(), cell: json.cell.clone(), pins });
        }
        Ok(Netlist { ports, instances, names })
    }

    pub fn read(path: &Path, top: &str) -> Result<Netlist> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Netlist::parse(&text, top).with_context(|| format!("netlist {}", path.display()))
    }

    /// Cell types in name order.
    pub fn cells(&self) -> BTreeSet<String> {
        self.instances.iter().map(|instance| instance.cell.clone()).collect()
    }

    pub fn port(&self, name: &str) -> Result<&Port> {
        self.ports.iter().find(|port| port.name == name).ok_or_else(|| anyhow!("the mapped netlist has no port {name}"))
    }

    /// SPICE net of a bit: its port bit, n<number> inside, or a supply.
    pub fn net(&self, value: Bit) -> String {
        match value {
            Bit::Net(number) => self.names.get(&number).cloned().unwrap_or_else(|| format!("n{number}")),
            Bit::Zero => "vss".into(),
            Bit::One => "vdd".into(),
        }
    }

    /// Instance lines of the kit subcircuits, each with its nets in the order
    /// of the subcircuit's ports (`ports` by cell) and VDD and VSS on the supplies.
    pub fn instance_lines(&self, ports: &BTreeMap<String, Vec<String>>) -> Result<Vec<String>> {
        let mut lines = Vec::new();
        for (index, instance) in (1..).zip(&self.instances) {
            let (name, cell) = (&instance.name, &instance.cell);
            let order = ports.get(cell).ok_or_else(|| anyhow!("cell {name} has type {cell}, which is not a kit subcircuit"))?;
            for pin in instance.pins.keys() {
                if !order.contains(pin) || is_supply(pin) {
                    bail!("cell {name} ({cell}) connects {pin}, which is not a signal port of the subcircuit");
                }
            }
            let mut nets = Vec::new();
            for port in order {
                if is_supply(port) {
                    nets.push(port.to_ascii_lowercase());
                } else {
                    let value = instance.pins.get(port).ok_or_else(|| anyhow!("port {port} of cell {name} ({cell}) is not connected"))?;
                    nets.push(self.net(*value));
                }
            }
            lines.push(format!("x{index} {} {cell}", nets.join(" ")));
        }
        Ok(lines)
    }
}

fn is_supply(port: &str) -> bool {
    port.eq_ignore_ascii_case("VDD") || port.eq_ignore_ascii_case("VSS")
}

// ----------------------------------------------------------------------------
// Carry bench
// ----------------------------------------------------------------------------

/// The ports of the adder, checked, and the net and level of every held
/// input bit.
struct Adder<'a> {
    netlist: &'a Netlist,
    held: Vec<(String, bool)>,
    width: usize,
}

impl<'a> Adder<'a> {
    fn of(netlist: &'a Netlist) -> Result<Adder<'a>> {
        let mut expected: BTreeSet<&str> = HELD.iter().map(|(name, _)| *name).collect();
        expected.extend([CARRY_IN, CARRY_OUT, SUM]);
        let found: BTreeSet<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        if found != expected {
            let list = |set: &BTreeSet<&str>| set.iter().copied().collect::<Vec<_>>().join(", ");
            bail!("the adder has ports {}, not {}", list(&found), list(&expected));
        }

        let width = netlist.port(SUM)?.bits.len();
        for (name, direction, bits) in [
            (HELD[0].0, Direction::Input, width),
            (HELD[1].0, Direction::Input, width),
            (CARRY_IN, Direction::Input, 1),
            (SUM, Direction::Output, width),
            (CARRY_OUT, Direction::Output, 1),
        ] {
            let port = netlist.port(name)?;
            if port.direction != direction || port.bits.len() != bits {
                bail!("port {name} is {:?} of {} bits, not {direction:?} of {bits}", port.direction, port.bits.len());
            }
        }
        if width >= 64 {
            bail!("the adder is {width} bits wide, too wide to add here");
        }

        let mut held = Vec::new();
        for (name, level) in HELD {
            for &(_, value) in &netlist.port(name)?.bits {
                let net = netlist.net(value);
                if is_reserved(&net) {
                    bail!("a bit of input {name} lies on {net}");
                }
                held.push((net, level));
            }
        }
        Ok(Adder { netlist, held, width })
    }

    /// `a = 1111, b = 0000`.
    fn operands(&self) -> String {
        let text: Vec<String> =
            HELD.iter().map(|(name, high)| format!("{name} = {}", if *high { "1" } else { "0" }.repeat(self.width))).collect();
        text.join(", ")
    }

    fn operand(name: &str) -> u64 {
        match HELD.iter().find(|(held, _)| *held == name) {
            Some((_, true)) => u64::MAX,
            _ => 0,
        }
    }

    /// Every output net with its level once the carry input is at `carry`.
    fn outputs(&self, carry: bool) -> Result<Vec<(String, bool)>> {
        let mask = (1u64 << self.width) - 1;
        let total = (Adder::operand(HELD[0].0) & mask) + (Adder::operand(HELD[1].0) & mask) + u64::from(carry);
        let mut outputs = Vec::new();
        for (position, &(_, value)) in self.netlist.port(SUM)?.bits.iter().enumerate() {
            outputs.push((self.netlist.net(value), total >> position & 1 == 1));
        }
        let (_, value) = self.netlist.port(CARRY_OUT)?.bits[0];
        outputs.push((self.netlist.net(value), total >> self.width & 1 == 1));
        Ok(outputs)
    }

    fn carry_in(&self) -> Result<String> {
        Ok(self.netlist.net(self.netlist.port(CARRY_IN)?.bits[0].1))
    }

    fn carry_out(&self) -> Result<String> {
        Ok(self.netlist.net(self.netlist.port(CARRY_OUT)?.bits[0].1))
    }
}

/// The kit's side of the carry bench: port orders of the mapped cells and
/// the thresholds of the kit Liberty library.
pub fn setting(kit: &Kit, corner: &'static Corner, netlist: &Netlist) -> Result<Setting> {
    let cells = netlist.cells();
    for cell in &cells {
        kit.subckt(cell).with_context(|| format!("the mapped netlist holds {cell}, which is not a kit subcircuit"))?;
    }
    let names: Vec<&str> = cells.iter().map(String::as_str).collect();
    Setting::of_kit(kit, corner, &names)
}

/// Planned end of a carry run: the input edge, then the window.
fn end_time(setting: &Setting, edge: Edge) -> f64 {
    let (_, ramp) = setting.source(CARRY_IN, CARRY_IN, START, SLEW, edge);
    START + ramp + WINDOW
}

/// Circuit lines of one carry run, ending in .end, and the end of its transient.
fn circuit(setting: &Setting, netlist: &Netlist, edge: Edge) -> Result<(Vec<String>, f64)> {
    let adder = Adder::of(netlist)?;
    let corner = setting.corner;
    let level = |high: bool| if high { corner.vdd } else { 0.0 };
    let input = adder.carry_in()?;
    let (source, _) = setting.source(&input, &input, START, SLEW, edge);
    let end = end_time(setting, edge);

    let mut lines = vec![
        format!(
            "* walef adder carry: {CARRY_IN} {}, {}, {:.0} fF on every output, at {} ({}, {} V, {} C)",
            edge.name(),
            adder.operands(),
            LOAD / FF,
            corner.name,
            corner.section,
            corner.vdd,
            corner.temp
        ),
    ];
    lines.extend(setting.preamble());
    for (net, high) in &adder.held {
        lines.push(format!("v{net} {net} 0 {}", level(*high)));
    }
    lines.push(source);
    lines.extend(netlist.instance_lines(&setting.ports)?);
    for (net, _) in adder.outputs(true)? {
        lines.push(format!("c{net} {net} 0 {LOAD:.6e}"));
    }
    lines.push(".end".into());
    Ok((lines, end))
}

/// One run of walef's own engine for one edge of the carry input: the input
/// and output crossings, the two slew crossings of the carry output, the
/// final level of every output and the run's end. The run stops once every
/// output lies within STOP of its final rail.
pub fn carry_request(setting: &Setting, netlist: &Netlist, edge: Edge) -> Result<Request> {
    let (lines, end) = circuit(setting, netlist, edge)?;
    let adder = Adder::of(netlist)?;
    // cout follows cin, so both take the same edge
    let TripPoints { input: input_level, output: output_level, early, late } = setting.trip_points(edge, edge);
    let vdd = setting.corner.vdd;
    let cross = |net: &str, level: f64| Measure::Cross {
        vector: format!("v({net})"),
        level,
        edge,
        which: Which::First,
        from: 0.0,
        to: end,
    };

    let (input, output) = (adder.carry_in()?, adder.carry_out()?);
    let outputs = adder.outputs(edge == Edge::Rise)?;
    let mut measures = vec![
        cross(&input, input_level),
        cross(&output, output_level),
        cross(&output, early),
        cross(&output, late),
    ];
    measures.extend(outputs.iter().map(|(net, _)| Measure::At { vector: format!("v({net})"), time: None }));
    measures.push(Measure::end());
    let stop: Vec<String> = outputs
        .iter()
        .map(|(net, high)| match high {
            true => format!("v({net}) > {:.6e}", (1.0 - STOP) * vdd),
            false => format!("v({net}) < {:.6e}", STOP * vdd),
        })
        .collect();
    let mut save = vec![format!("v({input})")];
    save.extend(outputs.iter().map(|(net, _)| format!("v({net})")));

    Ok(Request {
        circuit: Arc::new(lines),
        alter: Vec::new(),
        save,
        analysis: format!("tran {STEP:e} {end:e} 0 {STEP:e}"),
        stop: Some(stop.join(" when ")),
        measures,
    })
}

/// Delay from the carry input to the carry output and the output's Liberty
/// slew, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeRun {
    pub delay: f64,
    pub slew: f64,
}

/// The carry path by the edge of the carry input.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CarryRun {
    pub rise: EdgeRun,
    pub fall: EdgeRun,
}

impl CarryRun {
    pub fn edge(&self, edge: Edge) -> EdgeRun {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
}

/// The figures of one carry run, from the values that `carry_request` asked
/// for. The run must have stopped with every output within STOP of its rail.
pub fn decode_carry(values: &[f64], setting: &Setting, netlist: &Netlist, edge: Edge) -> Result<EdgeRun> {
    let outputs = Adder::of(netlist)?.outputs(edge == Edge::Rise)?;
    if values.len() != 5 + outputs.len() {
        bail!("a carry run gave {} values, not {}", values.len(), 5 + outputs.len());
    }
    let [input, output, early, late] = values[..4] else { unreachable!() };
    let delay = output - input;
    if !(delay > 0.0) {
        bail!("{CARRY_OUT} crossed {:.3} ps after {CARRY_IN}, so it does not follow it", delay / PS);
    }
    let slew = (late - early) / setting.thresholds.derate;
    if !(slew > 0.0) {
        bail!("{CARRY_OUT} gave a slew of {slew:e} s");
    }
    let vdd = setting.corner.vdd;
    let (ended, levels) = values[4..].split_last().unwrap();
    let reached = wave::ran_to_end(*ended, end_time(setting, edge))?;
    let outside = |high: bool, level: f64| (level - if high { vdd } else { 0.0 }).abs() > STOP * vdd;
    let first = outputs.iter().zip(levels).position(|((_, high), level)| outside(*high, *level));
    let last = if reached { Some(outputs.len() - 1) } else { None };
    if let Some(index) = first.or(last) {
        let ((net, high), level) = (&outputs[index], levels[index]);
        let (target, band) = if *high { (vdd, (1.0 - STOP) * vdd) } else { (0.0, STOP * vdd) };
        let how = if reached { "reached its end" } else { "stopped" };
        bail!(
            "output {net} had not settled: the run {how} at {:.1} ps with {net} at {level:.4} V, against the rail at {target:.4} V \
             and the {} % level at {band:.4} V",
            ended * 1e12,
            STOP * 100.0
        );
    }
    Ok(EdgeRun { delay, slew })
}

/// Both edges of the carry input, one run each through the pool.
pub fn simulate_carry(pool: &Pool, setting: &Setting, netlist: &Netlist) -> Result<CarryRun> {
    let requests = Edge::BOTH.iter().map(|&edge| carry_request(setting, netlist, edge)).collect::<Result<Vec<_>>>()?;
    let outcomes = pool.run(&requests, "adder carry");
    let mut runs = Vec::new();
    for (edge, outcome) in Edge::BOTH.into_iter().zip(outcomes) {
        let values = outcome.map_err(|reason| anyhow!("the carry run with {CARRY_IN} {} failed: {reason}", edge.name()))?;
        runs.push(decode_carry(&values, setting, netlist, edge).with_context(|| format!("carry run with {CARRY_IN} {}", edge.name()))?);
    }
    Ok(CarryRun { rise: runs[0], fall: runs[1] })
}

// ----------------------------------------------------------------------------
// sta
// ----------------------------------------------------------------------------

/// What one sta run times: the worst path with no case values, or the carry
/// path under the case values, with the arcs from the constant pins cut or
/// with case analysis alone.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mode {
    Worst,
    Disabled,
    Case,
}

impl Mode {
    pub fn name(self) -> &'static str {
        match self {
            Mode::Worst => "worst",
            Mode::Disabled => "disabled",
            Mode::Case => "case",
        }
    }
}

/// Worst path over every input and output. Seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub start: String,
    pub start_edge: Edge,
    pub end: String,
    pub end_edge: Edge,
    pub arrival: f64,
}

/// Arrival and slew at the carry output, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Carry {
    pub arrival: f64,
    pub slew: f64,
}

/// The carry path of one sta run, by the edge of the carry input (rise,
/// fall), and the number of input pins that hold a constant.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Carried {
    pub paths: [Carry; 2],
    pub constant_pins: usize,
}

/// The sta figures of the adder.
#[derive(Clone, Debug, PartialEq)]
pub struct AdderTimes {
    pub worst: Worst,
    pub disabled: Carried,
    pub case: Carried,
}

struct RunFiles {
    library: PathBuf,
    verilog: PathBuf,
    script: PathBuf,
}

fn run_file(files: &RunFiles, netlist: &Netlist, mode: Mode) -> Result<String> {
    Adder::of(netlist)?;
    let mut text = format!("# walef sta run: {TOP}, {}\n", mode.name());
    let _ = writeln!(text, "set library     {}", tcl_word(&files.library)?);
    let _ = writeln!(text, "set verilog     {}", tcl_word(&files.verilog)?);
    let _ = writeln!(text, "set top         {TOP}");
    let _ = writeln!(text, "set mode        {}", mode.name());
    let _ = writeln!(text, "set input_slew  {:.6}", SLEW / PS);
    let _ = writeln!(text, "set output_load {:.6}", LOAD / FF);
    let _ = writeln!(text, "set carry_in    {CARRY_IN}");
    let _ = writeln!(text, "set carry_out   {CARRY_OUT}");
    text.push_str("set cases {\n");
    for (name, level) in HELD {
        let port = netlist.port(name)?;
        for &(index, _) in &port.bits {
            let _ = writeln!(text, "    {{{} {}}}", port.verilog(index), u8::from(level));
        }
    }
    text.push_str("}\n");
    let _ = writeln!(text, "source {}", tcl_word(&files.script)?);
    Ok(text)
}

// ----------------------------------------------------------------------------
// sta log
// ----------------------------------------------------------------------------

enum Kind {
    Number,
    Count,
    Edge,
    Pin,
}

impl Kind {
    fn fits(&self, text: &str) -> bool {
        match self {
            Kind::Number => text.parse::<f64>().is_ok_and(f64::is_finite),
            Kind::Count => text.parse::<usize>().is_ok(),
            Kind::Edge => edge_of(text).is_some(),
            Kind::Pin => is_pin(text),
        }
    }

    fn what(&self) -> &'static str {
        match self {
            Kind::Number => "a number",
            Kind::Count => "a count",
            Kind::Edge => "rise or fall",
            Kind::Pin => "a port bit",
        }
    }
}

/// The names that a run of one mode prints, and what each holds.
fn names(mode: Mode) -> BTreeMap<String, Kind> {
    match mode {
        Mode::Worst => BTreeMap::from([
            ("worst_start".to_string(), Kind::Pin),
            ("worst_start_edge".to_string(), Kind::Edge),
            ("worst_end".to_string(), Kind::Pin),
            ("worst_end_edge".to_string(), Kind::Edge),
            ("worst_arrival".to_string(), Kind::Number),
        ]),
        Mode::Disabled | Mode::Case => {
            let mut names = BTreeMap::from([("constant_pins".to_string(), Kind::Count)]);
            for edge in Edge::BOTH {
                names.insert(format!("{}_arrival", edge.name()), Kind::Number);
                names.insert(format!("{}_edge", edge.name()), Kind::Edge);
                names.insert(format!("{}_slew", edge.name()), Kind::Number);
            }
            names
        }
    }
}

/// A Verilog port bit such as `cin` or `sum[3]`.
fn is_pin(text: &str) -> bool {
    let (name, index) = match text.split_once('[') {
        Some((name, rest)) => (name, rest.strip_suffix(']')),
        None => (text, Some("0")),
    };
    is_name(name) && index.is_some_and(|digits| !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit()))
}

fn edge_of(text: &str) -> Option<Edge> {
    Edge::BOTH.into_iter().find(|edge| edge.name() == text)
}

/// Every `name = value` line of one run, each name of its mode exactly once.
struct Printed(BTreeMap<String, String>);

impl Printed {
    fn read(text: &str, mode: Mode) -> Result<Printed> {
        let known = names(mode);
        let mut values = BTreeMap::new();
        for (row, name, written) in tool::name_values(text, |name| known.contains_key(name))? {
            if !known[name].fits(written) {
                bail!("{name} = {written} on line {row} is not {}", known[name].what());
            }
            values.insert(name.to_string(), written.to_string());
        }
        if let Some(name) = known.keys().find(|name| !values.contains_key(*name)) {
            bail!("sta printed no {name}");
        }
        Ok(Printed(values))
    }

    fn text(&self, name: &str) -> String {
        self.0[name].clone()
    }

    /// ps as seconds.
    fn time(&self, name: &str) -> f64 {
        self.0[name].parse::<f64>().unwrap_or(f64::NAN) * PS
    }

    fn edge(&self, name: &str) -> Edge {
        edge_of(&self.0[name]).unwrap_or(Edge::Rise)
    }
}

/// The worst path from the log of a worst run.
pub fn read_worst(text: &str) -> Result<Worst> {
    let printed = Printed::read(text, Mode::Worst)?;
    let worst = Worst {
        start: printed.text("worst_start"),
        start_edge: printed.edge("worst_start_edge"),
        end: printed.text("worst_end"),
        end_edge: printed.edge("worst_end_edge"),
        arrival: printed.time("worst_arrival"),
    };
    if !(worst.arrival > 0.0) {
        bail!("the worst arrival {:.6} ps is not positive", worst.arrival / PS);
    }
    Ok(worst)
}

/// The carry paths from the log of a disabled or case run.
pub fn read_carry(text: &str, mode: Mode) -> Result<Carried> {
    if mode == Mode::Worst {
        bail!("a worst run times no carry path");
    }
    let printed = Printed::read(text, mode)?;
    let mut paths = Vec::new();
    for input in Edge::BOTH {
        let name = input.name();
        let output = printed.edge(&format!("{name}_edge"));
        if output != input {
            bail!("{CARRY_OUT} {} is the latest end of {CARRY_IN} {name}, so it does not follow it", output.name());
        }
        let carry = Carry { arrival: printed.time(&format!("{name}_arrival")), slew: printed.time(&format!("{name}_slew")) };
        if !(carry.arrival > 0.0 && carry.slew > 0.0) {
            bail!("{name}: arrival {:.6} ps and slew {:.6} ps must be positive", carry.arrival / PS, carry.slew / PS);
        }
        paths.push(carry);
    }
    Ok(Carried { paths: [paths[0], paths[1]], constant_pins: printed.text("constant_pins").parse()? })
}

// ----------------------------------------------------------------------------
// sta runs
// ----------------------------------------------------------------------------

/// Writes `adder_<mode>.tcl` into the run folder, runs sta on it and keeps
/// its output in `adder_<mode>.log`, which it gives back.
fn run_sta(program: &str, folder: &Path, files: &RunFiles, netlist: &Netlist, mode: Mode) -> Result<String> {
    let name = format!("{TOP}_{}", mode.name());
    let run = format!("{name}.tcl");
    files::write(&folder.join(&run), &run_file(files, netlist, mode)?)?;

    let output = tool::run("sta", program, &["-no_init", "-no_splash", "-exit", &run], folder, &format!("{name}.log"), &[])?;
    output.ended_well("sta", &run, is_fault)?;
    Ok(output.text)
}

/// Times the mapped adder in sta, one fresh run a mode. The Verilog and the
/// JSON netlist must be the same mapping.
pub fn sta_adder(program: &str, tcl_folder: &Path, folder: &Path, liberty: &Path, verilog: &Path, netlist: &Netlist) -> Result<AdderTimes> {
    let files = RunFiles {
        library: canonical(liberty, "the Liberty library")?,
        verilog: canonical(verilog, "the mapped Verilog")?,
        script: canonical(&tcl_folder.join(SCRIPT), "the sta script")?,
    };
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let log = |mode: Mode| run_sta(program, folder, &files, netlist, mode);
    let context = |mode: Mode| format!("sta run {TOP}_{}.tcl: see {}", mode.name(), folder.join(format!("{TOP}_{}.log", mode.name())).display());
    Ok(AdderTimes {
        worst: read_worst(&log(Mode::Worst)?).with_context(|| context(Mode::Worst))?,
        disabled: read_carry(&log(Mode::Disabled)?, Mode::Disabled).with_context(|| context(Mode::Disabled))?,
        case: read_carry(&log(Mode::Case)?, Mode::Case).with_context(|| context(Mode::Case))?,
    })
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::sta::tests::{capacitance, parsed, step, timing};
    use crate::files::Scratch;
    use crate::fit::bench::slot;
    use crate::fit::bench::Thresholds;

    fn source(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn order(list: &[&str]) -> Vec<String> {
        list.iter().map(|port| port.to_string()).collect()
    }

    /// Subcircuit port orders of the kit netlist.
    fn kit_ports() -> BTreeMap<String, Vec<String>> {
        BTreeMap::from([
            ("sg13g2_inv_1".to_string(), order(&["Y", "A", "VDD", "VSS"])),
            ("sg13g2_nand2_1".to_string(), order(&["Y", "A", "B", "VDD", "VSS"])),
            ("sg13g2_mux2_1".to_string(), order(&["X", "A0", "A1", "S", "VDD", "VSS"])),
            ("sg13g2_xnor2_1".to_string(), order(&["Y", "A", "B", "VDD", "VSS"])),
        ])
    }

    fn message<T: std::fmt::Debug>(outcome: Result<T>) -> String {
        format!("{:#}", outcome.unwrap_err())
    }

    // ------------------------------------------------------------------------
    // Netlist
    // ------------------------------------------------------------------------

    // nand2_1 of a[1] and a constant 1, then inv_1 onto y; z is tied low.
    // Each cell lists its pins in another order than its subcircuit.
    const TWO_CELLS: &str = r#"{
  "creator": "Yosys",
  "modules": {
    "sg13g2_inv_1": {
      "attributes": { "blackbox": "00000000000000000000000000000001" },
      "ports": { "A": { "direction": "input", "bits": [ 2 ] }, "Y": { "direction": "output", "bits": [ 3 ] } },
      "cells": { }
    },
    "adder": {
      "attributes": { "top": "00000000000000000000000000000001" },
      "ports": {
        "a": { "direction": "input", "bits": [ 2, 3 ] },
        "y": { "direction": "output", "bits": [ 5 ] },
        "z": { "direction": "output", "bits": [ "0" ] }
      },
      "cells": {
        "$abc$91$auto$blifparse.cc:397:parse_blif$92": {
          "hide_name": 1,
          "type": "sg13g2_nand2_1",
          "port_directions": { "B": "input", "Y": "output", "A": "input" },
          "connections": { "B": [ "1" ], "Y": [ 4 ], "A": [ 3 ] }
        },
        "$abc$91$auto$blifparse.cc:397:parse_blif$93": {
          "hide_name": 1,
          "type": "sg13g2_inv_1",
          "port_directions": { "A": "input", "Y": "output" },
          "connections": { "A": [ 4 ], "Y": [ 5 ] }
        }
      },
      "netnames": { }
    }
  }
}"#;

    #[test]
    fn instance_lines_in_kit_order() {
        let netlist = Netlist::parse(TWO_CELLS, TOP).unwrap();
        let lines = netlist.instance_lines(&kit_ports()).unwrap();
        assert_eq!(lines, vec!["x1 n4 a_1 vdd vdd vss sg13g2_nand2_1", "x2 y n4 vdd vss sg13g2_inv_1"]);
        let z = netlist.port("z").unwrap();
        assert_eq!(netlist.net(z.bits[0].1), "vss");
        assert_eq!(netlist.cells().into_iter().collect::<Vec<_>>(), vec!["sg13g2_inv_1", "sg13g2_nand2_1"]);
    }

    #[test]
    fn unknown_cells_fail() {
        let unknown = TWO_CELLS.replace("\"type\": \"sg13g2_inv_1\"", "\"type\": \"sg13g2_nor3_1\"");
        let error = message(Netlist::parse(&unknown, TOP).unwrap().instance_lines(&kit_ports()));
        assert!(error.contains("sg13g2_nor3_1, which is not a kit subcircuit"), "{error}");
        let internal = TWO_CELLS.replace("\"type\": \"sg13g2_inv_1\"", "\"type\": \"$_NOT_\"");
        assert!(message(Netlist::parse(&internal, TOP)).contains("Yosys internal cell $_NOT_"));

        let stray = TWO_CELLS.replace("\"A\": [ 4 ], \"Y\": [ 5 ]", "\"A\": [ 4 ], \"B\": [ 2 ], \"Y\": [ 5 ]");
        assert!(message(Netlist::parse(&stray, TOP).unwrap().instance_lines(&kit_ports())).contains("connects B"));
        let open = TWO_CELLS.replace("\"A\": [ 4 ], \"Y\": [ 5 ]", "\"Y\": [ 5 ]");
        assert!(message(Netlist::parse(&open, TOP).unwrap().instance_lines(&kit_ports())).contains("port A of cell"));
    }

    #[test]
    fn garbled_netlists_fail() {
        assert!(message(Netlist::parse(&TWO_CELLS[..TWO_CELLS.len() / 2], TOP)).contains("not a Yosys JSON netlist"));
        assert!(message(Netlist::parse("{\"modules\": 3}", TOP)).contains("not a Yosys JSON netlist"));
        assert!(message(Netlist::parse(TWO_CELLS, "other")).contains("no module other"));
        let undriven = TWO_CELLS.replace("\"A\": [ 4 ]", "\"A\": [ \"x\" ]");
        assert!(message(Netlist::parse(&undriven, TOP)).contains("bit \"x\""));
        let wide = TWO_CELLS.replace("\"A\": [ 4 ]", "\"A\": [ 4, 2 ]");
        assert!(message(Netlist::parse(&wide, TOP)).contains("2 bits, not one"));
        let clash = TWO_CELLS.replace("\"z\":", "\"n4\":");
        assert!(message(Netlist::parse(&clash, TOP)).contains("n4"));
    }

    // ------------------------------------------------------------------------
    // Two-bit adder
    // ------------------------------------------------------------------------

    // Each bit: p = a xnor b, carry out = p ? a : carry in, sum = p xnor carry in.
    // With a = 11 and b = 00 both p are 0 and the carry runs from A0 to X of
    // c0, then of c1.
    const ADDER_JSON: &str = r#"{
  "modules": {
    "adder": {
      "ports": {
        "a": { "direction": "input", "bits": [ 2, 3 ] },
        "b": { "direction": "input", "bits": [ 4, 5 ] },
        "cin": { "direction": "input", "bits": [ 6 ] },
        "sum": { "direction": "output", "bits": [ 7, 8 ] },
        "cout": { "direction": "output", "bits": [ 9 ] }
      },
      "cells": {
        "p0": { "type": "sg13g2_xnor2_1", "connections": { "A": [ 2 ], "B": [ 4 ], "Y": [ 10 ] } },
        "c0": { "type": "sg13g2_mux2_1", "connections": { "A0": [ 6 ], "A1": [ 2 ], "S": [ 10 ], "X": [ 11 ] } },
        "s0": { "type": "sg13g2_xnor2_1", "connections": { "A": [ 10 ], "B": [ 6 ], "Y": [ 7 ] } },
        "p1": { "type": "sg13g2_xnor2_1", "connections": { "A": [ 3 ], "B": [ 5 ], "Y": [ 12 ] } },
        "c1": { "type": "sg13g2_mux2_1", "connections": { "A0": [ 11 ], "A1": [ 3 ], "S": [ 12 ], "X": [ 9 ] } },
        "s1": { "type": "sg13g2_xnor2_1", "connections": { "A": [ 12 ], "B": [ 11 ], "Y": [ 8 ] } }
      }
    }
  }
}"#;

    const ADDER_VERILOG: &str = "\
module adder (a, b, cin, sum, cout);
  input  [1:0] a;
  input  [1:0] b;
  input  cin;
  output [1:0] sum;
  output cout;
  wire   x0, x1, c;

  sg13g2_xnor2_1 p0 (.A(a[0]), .B(b[0]), .Y(x0));
  sg13g2_mux2_1  c0 (.A0(cin), .A1(a[0]), .S(x0), .X(c));
  sg13g2_xnor2_1 s0 (.A(x0), .B(cin), .Y(sum[0]));
  sg13g2_xnor2_1 p1 (.A(a[1]), .B(b[1]), .Y(x1));
  sg13g2_mux2_1  c1 (.A0(c), .A1(a[1]), .S(x1), .X(cout));
  sg13g2_xnor2_1 s1 (.A(x1), .B(c), .Y(sum[1]));
endmodule
";

    fn adder() -> Netlist {
        Netlist::parse(ADDER_JSON, TOP).unwrap()
    }

    // Liberty trips at 40 % in and 60 % out, slews from 10 to 90 % with a
    // derate of 0.5, so that a level taken from the wrong slot shows
    fn setting() -> Setting {
        Setting {
            corner: crate::kit::corner("tt").unwrap(),
            models: "/kit/models.lib".into(),
            netlist: PathBuf::from("/kit/cells.spice"),
            thresholds: Thresholds { input: [0.4, 0.45], output: [0.6, 0.55], lower: [0.1, 0.2], upper: [0.9, 0.8], derate: 0.5 },
            shape: crate::spice::driver::Shape::ramp(),
            ports: kit_ports(),
        }
    }

    #[test]
    fn carry_deck() {
        let request = carry_request(&setting(), &adder(), Edge::Fall).unwrap();
        let lines: Vec<&str> = request.circuit.iter().map(String::as_str).collect();
        let text = lines.join("\n");
        assert!(lines[0].starts_with("* walef adder carry: cin fall, a = 11, b = 00, 10 fF on every output, at tt"), "{text}");
        assert!(lines.contains(&".lib /kit/models.lib mos_tt") && lines.contains(&".include \"/kit/cells.spice\""), "{text}");
        for line in ["va_0 a_0 0 1.2", "va_1 a_1 0 1.2", "vb_0 b_0 0 0", "vb_1 b_1 0 0", "csum_1 sum_1 0 1.000000e-14", "ccout cout 0 1.000000e-14"] {
            assert!(lines.contains(&line), "{line}\n{text}");
        }
        // 40 ps derated by 0.5 over 20 to 80 %: a 33.3 ps ramp down from 20 ps
        assert!(lines.contains(&"vcin cin 0 pwl(0 1.2 2.000000e-11 1.2 5.333333e-11 0)"), "{text}");
        // cells in name order, the carry on n11
        assert!(lines.contains(&"x1 n11 cin a_0 n10 vdd vss sg13g2_mux2_1"), "{text}");
        assert!(lines.contains(&"x2 cout n11 a_1 n12 vdd vss sg13g2_mux2_1"), "{text}");
        assert!(lines.contains(&"x6 sum_1 n12 n11 vdd vss sg13g2_xnor2_1"), "{text}");
        assert_eq!(lines.last(), Some(&".end"));

        // cin falls to 0: 11 + 00 + 0 leaves sum = 11 and cout = 0
        assert_eq!(request.stop.as_deref(), Some("v(sum_0) > 1.176000e0 when v(sum_1) > 1.176000e0 when v(cout) < 2.400000e-2"));
        assert_eq!(request.measures.len(), 8);
        assert_eq!(request.measures.last(), Some(&Measure::end()));
        assert_eq!(request.analysis, format!("tran 1e-12 {:e} 0 1e-12", end_time(&setting(), Edge::Fall)));
        let levels: Vec<f64> = request
            .measures
            .iter()
            .take(4)
            .map(|measure| match measure {
                Measure::Cross { level, edge: Edge::Fall, .. } => *level,
                other => panic!("{other:?}"),
            })
            .collect();
        assert_eq!(levels, vec![0.45 * 1.2, 0.55 * 1.2, 0.8 * 1.2, 0.2 * 1.2]);
    }

    #[test]
    fn carry_runs_decoded() {
        let (setting, netlist) = (setting(), adder());
        // cin rises at 40 ps, cout at 90 ps; sum falls to 0 and cout rises to 1.2 V, and the run stops at 400 ps
        let good = [40e-12, 90e-12, 85e-12, 97e-12, 0.001, 0.002, 1.199, 400e-12];
        let run = decode_carry(&good, &setting, &netlist, Edge::Rise).unwrap();
        assert!((run.delay - 50e-12).abs() < 1e-18 && (run.slew - 24e-12).abs() < 1e-18, "{run:?}");
        let early = [90e-12, 40e-12, 35e-12, 47e-12, 0.001, 0.002, 1.199, 400e-12];
        assert!(message(decode_carry(&early, &setting, &netlist, Edge::Rise)).contains("does not follow"));
        assert!(message(decode_carry(&good[..7], &setting, &netlist, Edge::Rise)).contains("gave 7 values, not 8"));
        let past = [40e-12, 90e-12, 85e-12, 97e-12, 0.001, 0.002, 1.199, 6e-9];
        assert!(message(decode_carry(&past, &setting, &netlist, Edge::Rise)).contains("past its planned end"));

        // 2 % of 1.2 V is 24 mV: sum_1 at 1.9 % and 2.1 % from 0 V, cout at 1.9 % and 2.1 % from 1.2 V
        let planned = end_time(&setting, Edge::Rise);
        let values = |sum: f64, cout: f64, ended: f64| [40e-12, 90e-12, 85e-12, 97e-12, 0.001, sum, cout, ended];
        assert!(decode_carry(&values(0.0228, 1.1772, 400e-12), &setting, &netlist, Edge::Rise).is_ok());
        let cases = [
            (values(0.0252, 1.1772, 400e-12), "output sum_1 had not settled: the run stopped at 400.0 ps with sum_1 at 0.0252 V"),
            (values(0.0228, 1.1748, 400e-12), "output cout had not settled: the run stopped at 400.0 ps with cout at 1.1748 V"),
            (values(0.0252, 1.1772, planned), "output sum_1 had not settled: the run reached its end"),
            (values(0.0228, 1.1748, planned), "output cout had not settled: the run reached its end"),
            (values(0.0228, 1.1772, planned), "output cout had not settled: the run reached its end"),
        ];
        for (case, text) in cases {
            let error = message(decode_carry(&case, &setting, &netlist, Edge::Rise));
            assert!(error.contains(text), "{error}");
        }
        let error = message(decode_carry(&values(0.0228, 1.1748, 400e-12), &setting, &netlist, Edge::Rise));
        assert!(error.contains("against the rail at 1.2000 V and the 2 % level at 1.1760 V"), "{error}");
    }

    #[test]
    fn carry_ports_checked() {
        let narrow = ADDER_JSON.replace("\"bits\": [ 7, 8 ]", "\"bits\": [ 7 ]");
        let error = message(carry_request(&setting(), &Netlist::parse(&narrow, TOP).unwrap(), Edge::Rise));
        assert!(error.contains("port a is Input of 2 bits, not Input of 1"), "{error}");
        let extra = ADDER_JSON.replace("\"cout\":", "\"carry\":");
        assert!(message(carry_request(&setting(), &Netlist::parse(&extra, TOP).unwrap(), Edge::Rise)).contains("not a, b, cin, cout, sum"));
    }

    // ------------------------------------------------------------------------
    // sta log
    // ------------------------------------------------------------------------

    const WORST: &str = "\
worst_start = a[0]
worst_start_edge = fall
worst_end = cout
worst_end_edge = fall
worst_arrival = 452.256348
";

    const CARRY: &str = "\
constant_pins = 10
rise_arrival = 215.904510
rise_edge = rise
rise_slew = 55.138680
fall_arrival = 270.688354
fall_edge = fall
fall_slew = 56.079880
";

    #[test]
    fn adder_sta_log_good() {
        let worst = read_worst(WORST).unwrap();
        assert_eq!((worst.start.as_str(), worst.start_edge, worst.end.as_str(), worst.end_edge), ("a[0]", Edge::Fall, "cout", Edge::Fall));
        assert!((worst.arrival - 452.256348e-12).abs() < 1e-21);
        let carried = read_carry(CARRY, Mode::Disabled).unwrap();
        assert_eq!(carried.constant_pins, 10);
        assert!((carried.paths[1].arrival - 270.688354e-12).abs() < 1e-21);
        assert!((carried.paths[0].slew - 55.138680e-12).abs() < 1e-21);
    }

    #[test]
    fn adder_sta_log_bad() {
        let warned = format!("Warning: adder.v line 3, module sg13g2_nand2_1 not found.\n{CARRY}");
        assert!(message(read_carry(&warned, Mode::Case)).contains("sta reported on line 1"));
        let missing = CARRY.replace("fall_arrival = 270.688354\n", "");
        assert!(message(read_carry(&missing, Mode::Case)).contains("no fall_arrival"));
        let garbled = CARRY.replace("215.904510", "215.9O4510");
        assert!(message(read_carry(&garbled, Mode::Case)).contains("rise_arrival = 215.9O4510 on line 2 is not a number"));
        let stray = format!("{CARRY}Startpoint: cin (input port)\n");
        assert!(message(read_carry(&stray, Mode::Case)).contains("not `name = value`"));
        let twice = format!("{CARRY}constant_pins = 10\n");
        assert!(message(read_carry(&twice, Mode::Case)).contains("constant_pins twice"));
        let inverted = CARRY.replace("rise_edge = rise", "rise_edge = fall");
        assert!(message(read_carry(&inverted, Mode::Disabled)).contains("does not follow"));
        let other = format!("{CARRY}worst_arrival = 452.256348\n");
        assert!(message(read_carry(&other, Mode::Disabled)).contains("known name"));
        let pin = WORST.replace("worst_end = cout", "worst_end = cout[");
        assert!(message(read_worst(&pin)).contains("not a port bit"));
        assert!(message(read_worst("")).contains("no worst_arrival"));
    }

    // ------------------------------------------------------------------------
    // sta against the tables
    // ------------------------------------------------------------------------

    // With a = 11 and b = 00 the carry passes A0 to X of c0 and of c1, each
    // delay from the group `A1&!S`. OpenSTA takes the slew at X as the
    // largest over the A0 groups, so that of `!A1&!S` counts as well. The
    // carry net between the muxes is loaded by c1/A0 and s1/B, cout by 10 fF.
    // At the committed library the sums are 102.43 + 113.47 = 215.90 ps
    // rising and 128.97 + 141.72 = 270.69 ps falling, where the falling slew
    // of 47.40 ps between the stages comes from the other group.
    #[test]
    fn sta_carry_against_the_tables() {
        let parsed = parsed();
        let held = timing(&parsed, "mux2_1", "A0>X", Some("A1&!S"));
        let other = timing(&parsed, "mux2_1", "A0>X", Some("!A1&!S"));
        let mut sums = Vec::new();
        for edge in Edge::BOTH {
            let load = capacitance(&parsed, "mux2_1", "A0", edge) + capacitance(&parsed, "xnor2_1", "B", edge);
            let (first, slew) = step(held, edge, SLEW / 1e-9, load);
            let slew = slew.max(step(other, edge, SLEW / 1e-9, load).1);
            let (second, _) = step(held, edge, slew, LOAD / 1e-12);
            sums.push((first + second) * 1e3);
        }

        let scratch = Scratch::new("adder-sta");
        let verilog = scratch.0.join("adder.v");
        fs::write(&verilog, ADDER_VERILOG).unwrap();
        let times = sta_adder("sta", &source("tcl"), &scratch.0, &source("lib/walef_sg13g2_tt.lib"), &verilog, &adder()).unwrap();
        for (edge, sum) in Edge::BOTH.into_iter().zip(&sums) {
            let arrival = times.disabled.paths[slot(edge)].arrival / PS;
            assert!((arrival - sum).abs() < 0.1, "{}: {arrival:.4} ps against {sum:.4} ps", edge.name());
        }
        // each bit holds A and B of the xnor2_1 of a and b, A1 and S of the
        // mux and A of the sum xnor2_1
        assert_eq!((times.disabled.constant_pins, times.case.constant_pins), (10, 10));
        assert_eq!((times.worst.start.as_str(), times.worst.end.as_str()), ("a[0]", "cout"));
    }

    // ------------------------------------------------------------------------
    // Carry runs
    // ------------------------------------------------------------------------

    // The two-bit adder through a walef worker on the kit netlists, against
    // sta on the committed library
    #[test]
    fn carry_runs_against_sta() {
        let kit = Kit::open(crate::kit::KIT).unwrap_or_else(|error| panic!("this test runs the kit's netlists: {error:#}"));
        let corner = crate::kit::corner("tt").unwrap();
        let netlist = adder();
        let setting = super::setting(&kit, corner, &netlist).unwrap();

        let scratch = Scratch::new("adder-carry");
        let pool = Pool::for_tests(&scratch.0.join("run"), 2, &kit.spiceinit()).unwrap();
        let run = simulate_carry(&pool, &setting, &netlist).unwrap();

        let verilog = scratch.0.join("adder.v");
        fs::write(&verilog, ADDER_VERILOG).unwrap();
        let times = sta_adder("sta", &source("tcl"), &scratch.0, &source("lib/walef_sg13g2_tt.lib"), &verilog, &netlist).unwrap();
        for edge in Edge::BOTH {
            let (sta, spice) = (times.disabled.paths[slot(edge)].arrival, run.edge(edge).delay);
            assert!(crate::check::gate::within(sta, spice, crate::check::gate::BOUND), "{edge:?}: {sta:e} against {spice:e}");
        }
    }
}
