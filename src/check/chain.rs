// ============================================================================
// chain.rs    chained path deck of kit netlists
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{levels_text, ArcFit, Edge};
use crate::fit::bench::{slot, Thresholds, OPTIONS};
use crate::fit::prepare;
use crate::kit::{Corner, Kit};
use crate::liberty::Header;
use crate::path::delay::{short, Stage, Timing};
use crate::spice::batch::{batch, measured, standalone};
use crate::spice::driver::{self, Shape};
use crate::spice::pool::Request;
use crate::spice::wave::{self, Measure, Which};

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Start of the input ramp and largest time step, as in the cell bench.
const START: f64 = 20e-12;
const STEP: f64 = 1e-12;

/// Each stage gets this many of the largest fitted input slew to settle.
pub const SETTLE_SLEWS: f64 = 4.0;
/// A stage output of a deck that runs to its end counts as settled this share
/// of the supply from its rail.
const SETTLED: f64 = 0.02;
/// An engine run stops once every stage output is this share from its rail,
/// past every trip point that it measures. The stop is the run's settled test,
/// so a run that reaches its end without it has not settled.
const STOP: f64 = 0.02;

// ----------------------------------------------------------------------------
// Chain
// ----------------------------------------------------------------------------

/// One stage: a kit cell passed from one input to one output, the other inputs tied.
#[derive(Clone, Debug, PartialEq)]
pub struct Link {
    pub cell: String,
    pub input: String,
    pub output: String,
    pub side: BTreeMap<String, bool>,
    pub in_edge: Edge,
    pub out_edge: Edge,
}

impl Link {
    /// `nand3_1 B>Y A=1 C=1, fall>rise`.
    pub fn label(&self) -> String {
        let mut text = format!("{} {}>{}", short(&self.cell), self.input, self.output);
        if !self.side.is_empty() {
            let _ = write!(text, " {}", levels_text(&self.side));
        }
        let _ = write!(text, ", {}>{}", self.in_edge.name(), self.out_edge.name());
        text
    }
}

/// Stages in path order with the input slew, the load on the last output and
/// the time each stage is given to settle. Seconds and farads.
#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub links: Vec<Link>,
    pub slew: f64,
    pub load: f64,
    pub settle: f64,
}

/// One stage passed in the side state of `arc` by an input edge.
pub fn link(stage: &Stage, arc: &ArcFit, in_edge: Edge) -> Link {
    Link {
        cell: stage.fit.cell.clone(),
        input: stage.name.input.clone(),
        output: stage.name.output.clone(),
        side: arc.arc.side.clone(),
        in_edge,
        out_edge: arc.arc.sense.output_edge(in_edge),
    }
}

/// Time each stage of a chain is given, from the largest fitted input slew.
pub fn settle_time(stages: &[Stage]) -> f64 {
    SETTLE_SLEWS * stages.iter().map(|stage| stage.fit.domain.slew_max).fold(0.0, f64::max)
}

/// The chain of one timed path, each stage in the side state that the timing chose.
pub fn of_path(stages: &[Stage], timing: &Timing, slew: f64, load: f64) -> Result<Chain> {
    if stages.len() != timing.steps.len() {
        bail!("the path has {} stages but its timing {}", stages.len(), timing.steps.len());
    }
    let links = stages.iter().zip(&timing.steps).map(|(stage, step)| link(stage, step.state.arc, step.in_edge)).collect();
    Ok(Chain { links, slew, load, settle: settle_time(stages) })
}

/// Crossing levels of one stage, in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TripPoints {
    pub input: f64,
    pub output: f64,
    pub early: f64,
    pub late: f64,
}

/// What a chain deck takes from the kit.
#[derive(Clone)]
pub struct Setting {
    pub corner: &'static Corner,
    pub models: String,
    pub netlist: PathBuf,
    pub thresholds: Thresholds,
    /// The edge that drives the path's input.
    pub shape: Shape,
    /// Subcircuit port order by cell.
    pub ports: BTreeMap<String, Vec<String>>,
}

impl Setting {
    pub fn of_kit(kit: &Kit, corner: &'static Corner, cells: &[&str]) -> Result<Setting> {
        let header = Header::read(&kit.liberty(corner))?;
        let mut ports = BTreeMap::new();
        for cell in cells {
            ports.insert(cell.to_string(), kit.subckt(cell)?.ports);
        }
        Ok(Setting {
            corner,
            models: kit.models().display().to_string(),
            netlist: kit.stdcell_spice(),
            thresholds: prepare::thresholds(&header),
            shape: driver::committed()?,
            ports,
        })
    }

    /// Source `v<name>` on `node`, whose edge of Liberty slew `slew` starts at
    /// `start` between the rails, and the time that the edge takes.
    pub fn source(&self, name: &str, node: &str, start: f64, slew: f64, edge: Edge) -> (String, f64) {
        let vdd = self.corner.vdd;
        let (from, to) = if edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        let scale = self.thresholds.scale(&self.shape, slew, edge);
        (format!("v{name} {node} 0 {}", self.shape.pwl(start, scale, from, to)), scale * self.shape.span())
    }

    fn volts(&self, fraction: f64) -> f64 {
        fraction * self.corner.vdd
    }

    /// The input level of `in_edge`, the output level of `out_edge`, and the
    /// early and late slew levels of the output, in volts.
    pub fn trip_points(&self, in_edge: Edge, out_edge: Edge) -> TripPoints {
        let th = &self.thresholds;
        let (ie, oe) = (slot(in_edge), slot(out_edge));
        let (lower, upper) = (self.volts(th.lower[oe]), self.volts(th.upper[oe]));
        let (early, late) = if out_edge == Edge::Rise { (lower, upper) } else { (upper, lower) };
        TripPoints { input: self.volts(th.input[ie]), output: self.volts(th.output[oe]), early, late }
    }

    /// Models, temperature, options, the kit netlist and the supplies of a deck.
    pub fn preamble(&self) -> Vec<String> {
        let corner = self.corner;
        vec![
            format!(".lib {} {}", self.models, corner.section),
            format!(".temp {}", corner.temp),
            format!(".option {OPTIONS}"),
            format!(".include \"{}\"", self.netlist.display()),
            format!("vvdd vdd 0 {}", corner.vdd),
            "vvss vss 0 0".into(),
        ]
    }
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

fn net(index: usize) -> String {
    format!("n{index}")
}

/// Net and parameter of one side input, so that every combination of side
/// states of a chain is one circuit that alterparam sets.
fn side_net(index: usize, pin: &str) -> String {
    format!("s{index}_{}", pin.to_ascii_lowercase())
}

fn side_parameter(index: usize, pin: &str) -> String {
    format!("side_{index}_{}", pin.to_ascii_lowercase())
}

/// The level of every side input of the chain, in volts.
fn side_levels(setting: &Setting, chain: &Chain) -> Vec<(String, f64)> {
    let mut levels = Vec::new();
    for (index, link) in (1..).zip(&chain.links) {
        for (pin, &level) in &link.side {
            levels.push((side_parameter(index, pin), if level { setting.corner.vdd } else { 0.0 }));
        }
    }
    levels
}

/// Nets of one instance in its subcircuit's port order.
fn connections(link: &Link, ports: &[String], index: usize) -> Result<Vec<String>> {
    if link.input == link.output {
        bail!("{} passes from {} to itself", link.cell, link.input);
    }
    for pin in link.side.keys() {
        if *pin == link.input || *pin == link.output {
            bail!("{} ties {pin}, a pin of the stage's own arc", link.cell);
        }
        if !ports.contains(pin) {
            bail!("{} has no port {pin} to tie", link.cell);
        }
    }
    for pin in [&link.input, &link.output] {
        if !ports.contains(pin) {
            bail!("{} has no port {pin}", link.cell);
        }
    }
    ports
        .iter()
        .map(|port| {
            if *port == link.input {
                Ok(net(index - 1))
            } else if *port == link.output {
                Ok(net(index))
            } else if link.side.contains_key(port) {
                Ok(side_net(index, port))
            } else if port.eq_ignore_ascii_case("VDD") || port.eq_ignore_ascii_case("VSS") {
                Ok(port.to_ascii_lowercase())
            } else {
                Err(anyhow!("port {port} of {} is neither a pin of the stage, a tied side input nor a supply", link.cell))
            }
        })
        .collect()
}

/// `meas` of the time from one net's crossing to another's.
fn time_between(name: &str, from: (usize, f64, Edge), to: (usize, f64, Edge)) -> String {
    format!(
        "meas tran {name} trig v({}) val={:.6e} {}=1 targ v({}) val={:.6e} {}=1",
        net(from.0),
        from.1,
        from.2.name(),
        net(to.0),
        to.1,
        to.2.name()
    )
}

/// Circuit lines of a chain, ending in .end, and the end time of its transient.
fn circuit(setting: &Setting, chain: &Chain) -> Result<(Vec<String>, f64)> {
    let links = &chain.links;
    let Some(first) = links.first() else { bail!("the chain has no stages") };
    for (index, pair) in links.windows(2).enumerate() {
        if pair[1].in_edge != pair[0].out_edge {
            bail!(
                "stage {} takes an input {} edge but stage {} gives an output {} edge",
                index + 2,
                pair[1].in_edge.name(),
                index + 1,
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
    if !(chain.settle.is_finite() && chain.settle > 0.0) {
        bail!("settle time {:e} s is not positive", chain.settle);
    }

    let corner = setting.corner;
    let (source, _) = setting.source("in", "n0", START, chain.slew, first.in_edge);
    let end = end_time(setting, chain)?;
    let labels: Vec<String> = links.iter().map(|link| format!("{}:{}>{}", short(&link.cell), link.input, link.output)).collect();

    let mut lines = vec![
        format!(
            "* walef chain: {} at {} ({}, {} V, {} C), input {}",
            labels.join(" "),
            corner.name,
            corner.section,
            corner.vdd,
            corner.temp,
            first.in_edge.name()
        ),
    ];
    lines.extend(setting.preamble());
    lines.push(source);
    let parameters: Vec<String> = side_levels(setting, chain).into_iter().map(|(name, _)| format!("{name}=0")).collect();
    if !parameters.is_empty() {
        lines.push(format!(".param {}", parameters.join(" ")));
    }
    for (index, link) in (1..).zip(links) {
        let ports = setting.ports.get(&link.cell).ok_or_else(|| anyhow!("no port order of {} is known", link.cell))?;
        let nets = connections(link, ports, index).with_context(|| format!("stage {index}"))?;
        lines.push(format!("* stage {index}: {} {}>{}", short(&link.cell), link.input, link.output));
        for pin in link.side.keys() {
            let net = side_net(index, pin);
            lines.push(format!("v{net} {net} 0 {{{}}}", side_parameter(index, pin)));
        }
        lines.push(format!("x{index} {} {}", nets.join(" "), link.cell));
    }
    lines.push(format!("cload {} 0 {:.6e}", net(links.len()), chain.load));
    lines.push(".end".into());
    Ok((lines, end))
}

/// Planned end of a chain's transient: the input edge, then the settle time of every stage.
fn end_time(setting: &Setting, chain: &Chain) -> Result<f64> {
    let Some(first) = chain.links.first() else { bail!("the chain has no stages") };
    let (_, ramp) = setting.source("in", "n0", START, chain.slew, first.in_edge);
    Ok(START + ramp + chain.settle * chain.links.len() as f64)
}

/// Trip points of one stage in volts.
fn levels(setting: &Setting, link: &Link) -> TripPoints {
    setting.trip_points(link.in_edge, link.out_edge)
}

/// The ngspice -b deck of a chain: kit netlists in series from a ramp on n0
/// to the load on nN, with .meas of each stage and of the whole path.
pub fn deck(setting: &Setting, chain: &Chain) -> Result<String> {
    let (lines, end) = circuit(setting, chain)?;
    let links = &chain.links;
    let mut control = vec![format!("tran {STEP:e} {end:e} 0 {STEP:e}")];
    for (index, link) in (1..).zip(links) {
        let TripPoints { input, output, early, late } = levels(setting, link);
        control.push(time_between(&format!("delay_{index}"), (index - 1, input, link.in_edge), (index, output, link.out_edge)));
        control.push(time_between(&format!("slew_{index}"), (index, early, link.out_edge), (index, late, link.out_edge)));
        control.push(format!("meas tran final_{index} find v({}) at={:.6e}", net(index), end - STEP));
    }
    let (first, last) = (&links[0], &links[links.len() - 1]);
    control.push(time_between(
        "delay_path",
        (0, levels(setting, first).input, first.in_edge),
        (links.len(), levels(setting, last).output, last.out_edge),
    ));
    standalone(&(lines.join("\n") + "\n"), &side_levels(setting, chain), &control)
}

/// The same chain as one run of walef's own engine: for each stage the input
/// and output crossings, the two slew crossings and the final level, then the
/// run's end. The run stops once every stage output lies within STOP of its
/// rail. Chains that differ only in their side states share one circuit.
pub fn request(setting: &Setting, chain: &Chain) -> Result<Request> {
    let th = &setting.thresholds;
    if let Some(level) = th.lower.iter().chain(&th.upper).chain(&th.output).find(|&&level| level <= STOP || level >= 1.0 - STOP) {
        bail!("an output trip point of {level} lies within {STOP} of a rail, where the chain runs stop");
    }
    let (lines, end) = circuit(setting, chain)?;
    let cross = |index: usize, level: f64, edge: Edge| Measure::Cross {
        vector: format!("v({})", net(index)),
        level,
        edge,
        which: Which::First,
        from: 0.0,
        to: end,
    };
    let mut measures = Vec::new();
    for (index, link) in (1..).zip(&chain.links) {
        let TripPoints { input, output, early, late } = levels(setting, link);
        measures.push(cross(index - 1, input, link.in_edge));
        measures.push(cross(index, output, link.out_edge));
        measures.push(cross(index, early, link.out_edge));
        measures.push(cross(index, late, link.out_edge));
        measures.push(Measure::At { vector: format!("v({})", net(index)), time: None });
    }
    measures.push(Measure::end());
    let vdd = setting.corner.vdd;
    let stop: Vec<String> = (1..)
        .zip(&chain.links)
        .map(|(index, link)| match link.out_edge {
            Edge::Rise => format!("v({}) > {:.6e}", net(index), (1.0 - STOP) * vdd),
            Edge::Fall => format!("v({}) < {:.6e}", net(index), STOP * vdd),
        })
        .collect();
    Ok(Request {
        circuit: std::sync::Arc::new(lines),
        alter: side_levels(setting, chain),
        save: (0..=chain.links.len()).map(|index| format!("v({})", net(index))).collect(),
        analysis: format!("tran {STEP:e} {end:e} 0 {STEP:e}"),
        stop: Some(stop.join(" when ")),
        measures,
    })
}

// ----------------------------------------------------------------------------
// Measures
// ----------------------------------------------------------------------------

/// Delay and output slew of each stage and the delay of the whole chain, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub delay: Vec<f64>,
    pub slew: Vec<f64>,
    pub path: f64,
}

/// The final level of a stage output must lie within `within` of its rail.
fn settled(setting: &Setting, link: &Link, index: usize, level: f64, within: f64) -> Result<()> {
    if outside(setting, link, level, within) {
        bail!("stage {index} ({}) had not settled at the end of the run: {}", link.label(), final_level(setting, link, index, level, within));
    }
    Ok(())
}

fn outside(setting: &Setting, link: &Link, level: f64, within: f64) -> bool {
    let vdd = setting.corner.vdd;
    let target = if link.out_edge == Edge::Rise { vdd } else { 0.0 };
    (level - target).abs() > within * vdd
}

/// `n2 at 1.1748 V against the rail at 1.2000 V and the 2 % level at 1.1760 V`.
fn final_level(setting: &Setting, link: &Link, index: usize, level: f64, within: f64) -> String {
    let vdd = setting.corner.vdd;
    let (target, band) = match link.out_edge {
        Edge::Rise => (vdd, (1.0 - within) * vdd),
        Edge::Fall => (0.0, within * vdd),
    };
    format!("{} at {level:.4} V against the rail at {target:.4} V and the {} % level at {band:.4} V", net(index), within * 100.0)
}

pub fn read(output: &str, setting: &Setting, chain: &Chain) -> Result<Measured> {
    let mut result = Measured { delay: Vec::new(), slew: Vec::new(), path: 0.0 };
    for (index, link) in (1..).zip(&chain.links) {
        result.delay.push(measured(output, &format!("delay_{index}"))?);
        let slew = measured(output, &format!("slew_{index}"))? / setting.thresholds.derate;
        if slew <= 0.0 {
            bail!("slew_{index} is not positive");
        }
        result.slew.push(slew);
        settled(setting, link, index, measured(output, &format!("final_{index}"))?, SETTLED)?;
    }
    result.path = measured(output, "delay_path")?;
    Ok(result)
}

/// The figures of an engine run, from the values that `request` asked for.
/// The run must have stopped with every stage output within STOP of its rail.
pub fn decode(values: &[f64], setting: &Setting, chain: &Chain) -> Result<Measured> {
    const EACH: usize = 5;
    let count = EACH * chain.links.len() + 1;
    if chain.links.is_empty() || values.len() != count {
        bail!("a chain run of {} stages gave {} values, not {count}", chain.links.len(), values.len());
    }
    let (ended, stages) = values.split_last().unwrap();
    let levels: Vec<f64> = stages.chunks(EACH).map(|stage| stage[EACH - 1]).collect();

    // unstopped runs
    if wave::ran_to_end(*ended, end_time(setting, chain)?)? {
        let index = (1..=chain.links.len())
            .find(|&index| outside(setting, &chain.links[index - 1], levels[index - 1], STOP))
            .unwrap_or(chain.links.len());
        bail!(
            "stage {index} ({}) had not settled: the run reached its end at {:.1} ps without stopping, with {}",
            chain.links[index - 1].label(),
            ended * 1e12,
            final_level(setting, &chain.links[index - 1], index, levels[index - 1], STOP)
        );
    }

    let mut result = Measured { delay: Vec::new(), slew: Vec::new(), path: 0.0 };
    for ((index, link), stage) in (1..).zip(&chain.links).zip(stages.chunks(EACH)) {
        let [t_in, t_out, early, late, level] = stage else { unreachable!() };
        result.delay.push(t_out - t_in);
        let slew = (late - early) / setting.thresholds.derate;
        if !(slew > 0.0) {
            bail!("stage {index} ({}) gave a slew of {slew:e} s", link.label());
        }
        result.slew.push(slew);
        settled(setting, link, index, *level, STOP)?;
    }
    result.path = stages[EACH * (chain.links.len() - 1) + 1] - stages[0];
    Ok(result)
}

/// Writes `<name>.sp` in a run folder, runs ngspice -b on it and reads its measures.
pub fn simulate(folder: &Path, name: &str, setting: &Setting, chain: &Chain) -> Result<Measured> {
    let text = deck(setting, chain)?;
    let output = batch(folder, name, &text)?;
    read(&output, setting, chain).with_context(|| format!("run {name}"))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    // Unequal rise and fall thresholds, so that a slot taken from the wrong edge shows.
    pub(crate) fn setting() -> Setting {
        let thresholds = Thresholds { input: [0.4, 0.6], output: [0.45, 0.55], lower: [0.2, 0.1], upper: [0.8, 0.9], derate: 0.5 };
        let ports = |list: &[&str]| list.iter().map(|port| port.to_string()).collect::<Vec<_>>();
        Setting {
            corner: crate::kit::corner("tt").unwrap(),
            models: "/kit/models.lib".into(),
            netlist: PathBuf::from("/kit/cells.spice"),
            thresholds,
            shape: Shape::ramp(),
            ports: BTreeMap::from([
                ("sg13g2_nand2_1".to_string(), ports(&["Y", "A", "B", "VDD", "VSS"])),
                ("sg13g2_nor2_1".to_string(), ports(&["Y", "A", "B", "VDD", "VSS"])),
            ]),
        }
    }

    pub(crate) fn link(cell: &str, input: &str, side: (&str, bool), in_edge: Edge) -> Link {
        Link {
            cell: cell.into(),
            input: input.into(),
            output: "Y".into(),
            side: BTreeMap::from([(side.0.to_string(), side.1)]),
            in_edge,
            out_edge: in_edge.other(),
        }
    }

    // nand2_1 B>Y with A=1, then nor2_1 A>Y with B=0
    fn chain(in_edge: Edge) -> Chain {
        Chain {
            links: vec![link("sg13g2_nand2_1", "B", ("A", true), in_edge), link("sg13g2_nor2_1", "A", ("B", false), in_edge.other())],
            slew: 40e-12,
            load: 8e-15,
            settle: 1e-9,
        }
    }

    #[test]
    fn deck_of_two_stages() {
        let text = deck(&setting(), &chain(Edge::Rise)).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[0].starts_with("* walef chain: nand2_1:B>Y nor2_1:A>Y at tt"), "{text}");
        assert!(lines.contains(&".lib /kit/models.lib mos_tt"), "{text}");
        assert!(lines.contains(&".include \"/kit/cells.spice\""), "{text}");
        assert!(lines.contains(&".option method=gear reltol=1e-4"), "{text}");
        // ports Y A B VDD VSS: each side input on a source at its level, A = 1 and B = 0
        assert!(lines.contains(&"x1 n1 s1_a n0 vdd vss sg13g2_nand2_1"), "{text}");
        assert!(lines.contains(&"x2 n2 n1 s2_b vdd vss sg13g2_nor2_1"), "{text}");
        assert!(lines.contains(&"vs1_a s1_a 0 {side_1_a}") && lines.contains(&"vs2_b s2_b 0 {side_2_b}"), "{text}");
        assert!(lines.contains(&".param side_1_a=1.200000000000e0 side_2_b=0.000000000000e0"), "{text}");
        // 40 ps derated by 0.5 over 20 to 80 %: a 33.3 ps ramp from 20 ps
        assert!(lines.contains(&"vin n0 0 pwl(0 0 2.000000e-11 0 5.333333e-11 1.2)"), "{text}");
        assert!(lines.contains(&"cload n2 0 8.000000e-15"), "{text}");
        // ends after two settle times
        let end = format!("tran 1e-12 {:e} 0 1e-12", START + 20e-12 / 0.6 + 2.0 * 1e-9);
        assert!(lines.contains(&end.as_str()), "{end}\n{text}");

        // stage 1 input rise at 40 %, output fall at 55 %, slew 90 % to 10 % of 1.2 V
        let delay_1 = "meas tran delay_1 trig v(n0) val=4.800000e-1 rise=1 targ v(n1) val=6.600000e-1 fall=1";
        let slew_1 = "meas tran slew_1 trig v(n1) val=1.080000e0 fall=1 targ v(n1) val=1.200000e-1 fall=1";
        // stage 2 input fall at 60 %, output rise at 45 %, slew 20 % to 80 %
        let delay_2 = "meas tran delay_2 trig v(n1) val=7.200000e-1 fall=1 targ v(n2) val=5.400000e-1 rise=1";
        let slew_2 = "meas tran slew_2 trig v(n2) val=2.400000e-1 rise=1 targ v(n2) val=9.600000e-1 rise=1";
        let whole = "meas tran delay_path trig v(n0) val=4.800000e-1 rise=1 targ v(n2) val=5.400000e-1 rise=1";
        for line in [delay_1, slew_1, delay_2, slew_2, whole] {
            assert!(lines.contains(&line), "{line}\n{text}");
        }
        assert!(lines.contains(&"meas tran final_2 find v(n2) at=2.052333e-9"), "{text}");
        assert!(text.ends_with(".endc\n.end\n"), "{text}");
        assert!(lines.contains(&"set num_threads=1"), "{text}");
    }

    #[test]
    fn side_states_share_one_circuit() {
        let setting = setting();
        let first = chain(Edge::Rise);
        let mut second = chain(Edge::Rise);
        second.links[0].side.insert("A".into(), false);
        let (one, two) = (request(&setting, &first).unwrap(), request(&setting, &second).unwrap());
        assert_eq!(one.circuit, two.circuit);
        assert!(one.circuit.contains(&".param side_1_a=0 side_2_b=0".to_string()), "{:?}", one.circuit);
        assert_eq!(one.alter, vec![("side_1_a".to_string(), 1.2), ("side_2_b".to_string(), 0.0)]);
        assert_eq!(two.alter, vec![("side_1_a".to_string(), 0.0), ("side_2_b".to_string(), 0.0)]);
        // every stage output within 2 % (24 mV) of its rail: n1 falls, n2 rises
        assert_eq!(one.stop.as_deref(), Some("v(n1) < 2.400000e-2 when v(n2) > 1.176000e0"));
        assert_eq!(one.measures.len(), 11);
        assert_eq!(one.measures.last(), Some(&Measure::end()));
        assert_eq!(one.analysis, format!("tran 1e-12 {:e} 0 1e-12", end_time(&setting, &first).unwrap()));
    }

    #[test]
    fn swapped_edges_show_in_the_deck() {
        let text = deck(&setting(), &chain(Edge::Fall)).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        // 40 ps derated by 0.5 over 10 to 90 %: a 25 ps ramp down
        assert!(lines.contains(&"vin n0 0 pwl(0 1.2 2.000000e-11 1.2 4.500000e-11 0)"), "{text}");
        let delay_1 = "meas tran delay_1 trig v(n0) val=7.200000e-1 fall=1 targ v(n1) val=5.400000e-1 rise=1";
        let whole = "meas tran delay_path trig v(n0) val=7.200000e-1 fall=1 targ v(n2) val=6.600000e-1 fall=1";
        assert!(lines.contains(&delay_1) && lines.contains(&whole), "{text}");
        assert!(!text.contains("trig v(n0) val=4.800000e-1 rise=1"), "{text}");
    }

    #[test]
    fn garbled_chains_fail() {
        let setting = setting();
        let mut broken = chain(Edge::Rise);
        broken.links[1].in_edge = Edge::Rise;
        let error = format!("{:#}", deck(&setting, &broken).unwrap_err());
        assert!(error.contains("stage 2 takes an input rise edge"), "{error}");

        let mut untied = chain(Edge::Rise);
        untied.links[0].side.clear();
        let error = format!("{:#}", deck(&setting, &untied).unwrap_err());
        assert!(error.contains("port A of sg13g2_nand2_1"), "{error}");

        let mut stray = chain(Edge::Rise);
        stray.links[0].side.insert("C".into(), true);
        assert!(format!("{:#}", deck(&setting, &stray).unwrap_err()).contains("no port C"));

        let mut own = chain(Edge::Rise);
        own.links[0].side.insert("B".into(), true);
        assert!(deck(&setting, &own).is_err());

        let mut unknown = chain(Edge::Rise);
        unknown.links[1].cell = "sg13g2_nor3_1".into();
        assert!(format!("{:#}", deck(&setting, &unknown).unwrap_err()).contains("sg13g2_nor3_1"));

        assert!(deck(&setting, &Chain { links: Vec::new(), ..chain(Edge::Rise) }).is_err());
        assert!(deck(&setting, &Chain { slew: 0.0, ..chain(Edge::Rise) }).is_err());
        assert!(deck(&setting, &Chain { load: -1e-15, ..chain(Edge::Rise) }).is_err());
    }

    // Input rise: stage 1 output falls, stage 2 output rises and settles at 1.2 V.
    const PRINTED: &str = "\
delay_1             =  2.512000e-11 targ=  7.212000e-11 trig=  4.700000e-11
slew_1              =  1.500000e-11 targ=  8.000000e-11 trig=  6.500000e-11
final_1             =  1.000000e-05
delay_2             =  3.300000e-11 targ=  1.051200e-10 trig=  7.212000e-11
slew_2              =  2.000000e-11 targ=  1.200000e-10 trig=  1.000000e-10
final_2             =  1.199000e+00
delay_path          =  5.812000e-11 targ=  1.051200e-10 trig=  4.700000e-11
";

    #[test]
    fn reads_a_good_run() {
        let found = read(PRINTED, &setting(), &chain(Edge::Rise)).unwrap();
        assert_eq!(found.delay, vec![2.512e-11, 3.3e-11]);
        // the derate of 0.5 doubles the slews
        assert_eq!(found.slew, vec![3.0e-11, 4.0e-11]);
        assert_eq!(found.path, 5.812e-11);
    }

    // inv_1 A>Y, then nand3_1 B>Y with A = C = 1: input rise, 40 ps, 8 fF.
    // At tt the Liberty trips are 50 % and the slew runs from 20 % to 80 %
    // with a derate of 1, so the ramp takes 40 / 0.6 = 66.667 ps from 0 to 1.2 V.
    const BATCH: &str = "\
* inv_1 then nand3_1 B, input rise
.lib MODELS mos_tt
.temp 25
.option method=gear reltol=1e-4
.include \"NETLIST\"
vvdd vdd 0 1.2
vvss vss 0 0
vin a 0 pwl(0 0 20p 0 86.6667p 1.2)
x1 y1 a vdd vss sg13g2_inv_1
x2 y2 vdd y1 vdd vdd vss sg13g2_nand3_1
cload y2 0 8f
.control
set num_threads=1
tran 1p 3n 0 1p
meas tran in_1 when v(a)=0.6 rise=1
meas tran out_1 when v(y1)=0.6 fall=1
meas tran early_1 when v(y1)=0.96 fall=1
meas tran late_1 when v(y1)=0.24 fall=1
meas tran out_2 when v(y2)=0.6 rise=1
meas tran early_2 when v(y2)=0.24 rise=1
meas tran late_2 when v(y2)=0.96 rise=1
.endc
.end
";

    #[test]
    fn engine_run_agrees_with_a_batch_deck() {
        let kit = Kit::open(crate::kit::KIT).unwrap_or_else(|error| panic!("this test runs the kit's netlists: {error:#}"));
        let corner = crate::kit::corner("tt").unwrap();
        let scratch = crate::files::Scratch::new("chain");
        let folder = scratch.0.join("runs");
        crate::spice::batch::run_folder(&folder, &kit).unwrap();

        // the separate deck
        let deck = BATCH
            .replace("MODELS", &kit.models().display().to_string())
            .replace("NETLIST", &kit.stdcell_spice().display().to_string());
        let output = batch(&folder, "batch", &deck).unwrap();
        let at = |name: &str| measured(&output, name).unwrap();
        let batch_delay = [at("out_1") - at("in_1"), at("out_2") - at("out_1")];
        let batch_slew = [at("late_1") - at("early_1"), at("late_2") - at("early_2")];

        // the same chain through a walef worker, driven by the same ramp
        let mut setting = Setting::of_kit(&kit, corner, &["sg13g2_inv_1", "sg13g2_nand3_1"]).unwrap();
        setting.shape = Shape::ramp();
        let links = vec![
            Link { cell: "sg13g2_inv_1".into(), input: "A".into(), output: "Y".into(), side: BTreeMap::new(), in_edge: Edge::Rise, out_edge: Edge::Fall },
            Link {
                cell: "sg13g2_nand3_1".into(),
                input: "B".into(),
                output: "Y".into(),
                side: BTreeMap::from([("A".to_string(), true), ("C".to_string(), true)]),
                in_edge: Edge::Fall,
                out_edge: Edge::Rise,
            },
        ];
        let chain = Chain { links, slew: 40e-12, load: 8e-15, settle: 1.5e-9 };
        let pool = crate::spice::pool::Pool::for_tests(&folder.join("run"), 1, &kit.spiceinit()).unwrap();
        let outcome = pool.run(&[request(&setting, &chain).unwrap()], "test").remove(0);
        let engine = decode(&outcome.unwrap(), &setting, &chain).unwrap();

        for stage in 0..2 {
            let (delay, slew) = (engine.delay[stage], engine.slew[stage]);
            assert!((delay - batch_delay[stage]).abs() < 0.5e-12, "stage {}: {delay:e} against {:e}", stage + 1, batch_delay[stage]);
            assert!((slew - batch_slew[stage]).abs() < 0.5e-12, "stage {}: {slew:e} against {:e}", stage + 1, batch_slew[stage]);
        }
        let whole = at("out_2") - at("in_1");
        assert!((engine.path - whole).abs() < 0.5e-12, "{:e} against {whole:e}", engine.path);
    }

    #[test]
    fn bad_runs_fail() {
        let (setting, chain) = (setting(), chain(Edge::Rise));
        let failed = PRINTED.replace("delay_2             =  3.300000e-11", "delay_2             =  failed");
        assert!(format!("{:#}", read(&failed, &setting, &chain).unwrap_err()).contains("delay_2 failed"));
        let missing = PRINTED.replace("delay_path", "delay_other");
        assert!(format!("{:#}", read(&missing, &setting, &chain).unwrap_err()).contains("no measure delay_path"));
        let garbled = PRINTED.replace("2.000000e-11 targ", "2.0000O0e-11 targ");
        assert!(format!("{:#}", read(&garbled, &setting, &chain).unwrap_err()).contains("not a number"));
        let negative = PRINTED.replace("slew_1              =  1.5", "slew_1              =  -1.5");
        assert!(read(&negative, &setting, &chain).is_err());

        // 2 % of 1.2 V is 24 mV
        let near = PRINTED.replace("1.199000e+00", "1.177000e+00");
        assert!(read(&near, &setting, &chain).is_ok());
        let short = PRINTED.replace("1.199000e+00", "1.175000e+00");
        let error = format!("{:#}", read(&short, &setting, &chain).unwrap_err());
        assert!(error.contains("stage 2") && error.contains("not settled"), "{error}");
        let high = PRINTED.replace("final_1             =  1.000000e-05", "final_1             =  2.500000e-02");
        assert!(read(&high, &setting, &chain).is_err());
    }

    // Stage 1 crossings from 10 to 25 ps and stage 2 from 20 to 35 ps, each output at its final level.
    fn engine_values(first: f64, second: f64, ended: f64) -> Vec<f64> {
        vec![10e-12, 20e-12, 15e-12, 25e-12, first, 20e-12, 30e-12, 25e-12, 35e-12, second, ended]
    }

    #[test]
    fn only_stopped_engine_runs_within_two_percent_settle() {
        let setting = setting();
        // n2 rises after an input rise and falls after an input fall; 2 % of 1.2 V is 24 mV
        for (in_edge, rail, toward) in [(Edge::Rise, 1.2, -1.0), (Edge::Fall, 0.0, 1.0)] {
            let chain = chain(in_edge);
            let planned = end_time(&setting, &chain).unwrap();
            assert!((planned - (START + 2e-9)).abs() < 40e-12, "{planned:e}");
            let first = if in_edge == Edge::Rise { 0.0 } else { 1.2 };
            let level = |share: f64| rail + toward * share * 1.2;
            let decode_at = |share: f64, ended: f64| decode(&engine_values(first, level(share), ended), &setting, &chain);

            let found = decode_at(0.019, 400e-12).unwrap();
            assert_eq!(found.delay.len(), 2);
            assert!((found.path - 20e-12).abs() < 1e-18, "{:e}", found.path);
            for (share, ended) in [(0.021, 400e-12), (0.019, planned), (0.021, planned)] {
                let error = format!("{:#}", decode_at(share, ended).unwrap_err());
                assert!(error.contains("stage 2 (nor2_1 A>Y") && error.contains("had not settled"), "{error}");
                let text = format!("n2 at {:.4} V against the rail at {rail:.4} V and the 2 % level at {:.4} V", level(share), level(0.02));
                assert!(error.contains(&text), "{error}");
                let reached = format!("reached its end at {:.1} ps without stopping", planned * 1e12);
                assert_eq!(error.contains(&reached), ended == planned, "{error}");
            }

            // an unstopped run names the first stage outside the band
            let error = format!("{:#}", decode(&engine_values(0.6, level(0.0), planned), &setting, &chain).unwrap_err());
            assert!(error.contains("stage 1 (nand2_1 B>Y") && error.contains("n1 at 0.6000 V"), "{error}");
        }
    }

    #[test]
    fn garbled_engine_runs_fail() {
        let (setting, chain) = (setting(), chain(Edge::Rise));
        let good = engine_values(0.0, 1.2, 400e-12);
        assert!(decode(&good, &setting, &chain).is_ok());
        assert!(format!("{:#}", decode(&good[..10], &setting, &chain).unwrap_err()).contains("gave 10 values, not 11"));
        assert!(decode(&[good.clone(), vec![400e-12]].concat(), &setting, &chain).is_err());
        let past = engine_values(0.0, 1.2, 3e-9);
        assert!(format!("{:#}", decode(&past, &setting, &chain).unwrap_err()).contains("past its planned end"));
        assert!(decode(&engine_values(0.0, 1.2, f64::NAN), &setting, &chain).is_err());
        assert!(decode(&[400e-12], &setting, &Chain { links: Vec::new(), ..chain.clone() }).is_err());
    }

    #[test]
    fn trip_points_near_a_rail_are_refused() {
        let mut setting = setting();
        setting.thresholds.upper = [0.8, 0.979];
        setting.thresholds.lower = [0.021, 0.1];
        assert!(request(&setting, &chain(Edge::Rise)).is_ok());
        setting.thresholds.upper = [0.8, 0.981];
        let error = format!("{:#}", request(&setting, &chain(Edge::Rise)).unwrap_err());
        assert!(error.contains("trip point of 0.981 lies within 0.02"), "{error}");
        setting.thresholds.upper = [0.8, 0.9];
        setting.thresholds.lower = [0.019, 0.1];
        assert!(request(&setting, &chain(Edge::Rise)).is_err());
    }
}
