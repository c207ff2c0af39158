// ============================================================================
// bench.rs    cell testbench: deck, requests and decoding
// ============================================================================

use std::collections::BTreeMap;
use std::sync::Arc as Shared;

use anyhow::{anyhow, bail, Result};

use crate::cell::{Arc, Edge};
use crate::kit::{Corner, Subckt};
use crate::spice::driver::{self, Shape};
use crate::spice::pool::Request;
use crate::spice::wave::{self, Measure, Which};

const TEMPLATE: &str = include_str!("../../decks/cell.sp");
const IO_TEMPLATE: &str = include_str!("../../decks/io.sp");

/// Simulator options of every walef run; signoff/walef.toml gives signoff the same.
pub const OPTIONS: &str = "method=gear reltol=1e-4";

/// Start of the first input edge, as in the deck.
const T1: f64 = 20e-12;
/// Time given to the output after an input edge before the next, until the
/// domain is known. An output that has not settled fails its run.
const SETTLE: f64 = 1.5e-9;
/// Once the largest output slew is known, the settle time is this many of it.
const SETTLE_SLEWS: f64 = 4.5;
const SETTLE_LEAST: f64 = 0.5e-9;
/// An arc run stops once its output is this share of the supply from its
/// rail, past every trip point that it measures. The stop is the run's settled
/// test, so a run that reaches its settle time without it has not settled.
const STOP: f64 = 0.02;
/// An edge run measures the output up to 0.99 of the swing, so it must end
/// within this share of its rail.
const EDGE_SETTLED: f64 = 0.01;
/// Largest time step, against which crossings are interpolated.
pub const STEP: f64 = 1e-12;

// ----------------------------------------------------------------------------
// Thresholds
// ----------------------------------------------------------------------------

/// Liberty thresholds as fractions of the swing, indexed by edge (rise, fall).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input: [f64; 2],
    pub output: [f64; 2],
    pub lower: [f64; 2],
    pub upper: [f64; 2],
    pub derate: f64,
}

pub fn slot(edge: Edge) -> usize {
    match edge {
        Edge::Rise => 0,
        Edge::Fall => 1,
    }
}

impl Thresholds {
    /// Shares of an edge's progress at its two slew trip points; a falling
    /// edge passes its upper level first.
    pub fn progress(&self, edge: Edge) -> (f64, f64) {
        let index = slot(edge);
        match edge {
            Edge::Rise => (self.lower[index], self.upper[index]),
            Edge::Fall => (1.0 - self.upper[index], 1.0 - self.lower[index]),
        }
    }

    /// Seconds a unit of the shape's time for an edge whose Liberty slew is
    /// `slew`: the time between the trip points is the slew times the derate.
    pub fn scale(&self, shape: &Shape, slew: f64, edge: Edge) -> f64 {
        shape.scale(slew * self.derate, self.progress(edge))
    }

    /// Time from the edge's start to its end rail.
    pub fn duration(&self, shape: &Shape, slew: f64, edge: Edge) -> f64 {
        self.scale(shape, slew, edge) * shape.span()
    }
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

pub struct Bench {
    pub cell: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Swing of the inputs.
    pub vdd: f64,
    /// Swing of the outputs: vdd, or a level shifter's io supply.
    pub output_swing: f64,
    pub thresholds: Thresholds,
    pub shape: Shape,
    settle: f64,
    /// The deck with every placeholder filled but the sources.
    template: String,
    circuit: Shared<Vec<String>>,
}

/// The supplies and models of a bench: a core cell on VDD, or a level
/// shifter between VDD and its io supply with the lv and hv models.
pub enum Supplies<'a> {
    Core { models: &'a str },
    Io { lv: &'a str, hv: &'a str, iovdd: f64 },
}

/// Whether an arc run counts the charge drawn by the switching pin. A run
/// that counts it goes on to the end of the input edge; one that does not
/// may stop once the input has crossed its measured level and the output has
/// settled, which spares the edge's slow tail.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Charge {
    Counted,
    Skipped,
}

/// The figures of one arc point by edge. A run gives one edge, and merge joins the two.
#[derive(Clone, Debug, Default)]
pub struct ArcRun {
    pub delay: BTreeMap<Edge, f64>,
    pub out_slew: BTreeMap<Edge, f64>,
    /// Charge drawn from the switching input's source, by input edge (coulombs).
    pub charge: BTreeMap<Edge, f64>,
}

impl ArcRun {
    /// The two runs of one point, one input edge each, as one.
    pub fn merge(mut self, other: ArcRun) -> Result<ArcRun> {
        for (edge, value) in other.delay {
            if self.delay.insert(edge, value).is_some() {
                bail!("two runs of one point both give the output {} edge", edge.name());
            }
        }
        self.out_slew.extend(other.out_slew);
        for (edge, value) in other.charge {
            if self.charge.insert(edge, value).is_some() {
                bail!("two runs of one point both give the input {} edge", edge.name());
            }
        }
        Ok(self)
    }
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

impl Bench {
    pub fn new(
        subckt: &Subckt,
        inputs: &[String],
        outputs: &[String],
        corner: &Corner,
        models: &str,
        thresholds: Thresholds,
        shape: &Shape,
    ) -> Result<Bench> {
        Bench::with_supplies(subckt, inputs, outputs, corner, &Supplies::Core { models }, thresholds, shape)
    }

    pub fn with_supplies(
        subckt: &Subckt,
        inputs: &[String],
        outputs: &[String],
        corner: &Corner,
        supplies: &Supplies,
        thresholds: Thresholds,
        shape: &Shape,
    ) -> Result<Bench> {
        let levels = thresholds.lower.iter().chain(&thresholds.upper).chain(&thresholds.output);
        if let Some(level) = levels.into_iter().find(|&&level| level <= STOP || level >= 1.0 - STOP) {
            bail!("an output trip point of {level} lies within {STOP} of a rail, where the arc runs stop");
        }
        for pin in inputs.iter().chain(outputs) {
            if !subckt.ports.iter().any(|port| port == pin) {
                bail!("{} has no port {pin}", subckt.name);
            }
        }
        let params: Vec<String> = inputs
            .iter()
            .map(|pin| format!(".param from_{0}=0 to_{0}=0", node(pin)))
            .chain(outputs.iter().map(|pin| format!(".param load_{}=1f", node(pin))))
            .collect();
        let loads: Vec<String> = outputs.iter().map(|pin| format!("cload_{0} {0} 0 {{load_{0}}}", node(pin))).collect();
        let ports: Vec<String> = subckt.ports.iter().map(|port| node(port)).collect();

        let (template, output_swing) = match supplies {
            Supplies::Core { models } => (TEMPLATE.replace("%MODELS%", models), corner.vdd),
            Supplies::Io { lv, hv, iovdd } => {
                if !(*iovdd > corner.vdd) {
                    bail!("{}: the io supply of {iovdd} V is not above VDD's {} V", subckt.name, corner.vdd);
                }
                if !subckt.ports.iter().any(|port| port == "iovdd") {
                    bail!("{} has no port iovdd for its io supply", subckt.name);
                }
                (IO_TEMPLATE.replace("%LV_MODELS%", lv).replace("%HV_MODELS%", hv).replace("%IOVDD%", &format!("{iovdd}")), *iovdd)
            }
        };
        let deck = template
            .replace("%CELL%", &subckt.name)
            .replace("%CORNER%", corner.name)
            .replace("%SECTION%", corner.section)
            .replace("%VDD%", &format!("{}", corner.vdd))
            .replace("%TEMP%", &format!("{}", corner.temp))
            .replace("%OPTIONS%", OPTIONS)
            .replace("%PARAMS%", &params.join("\n"))
            .replace("%NETLIST%", subckt.text.trim_end())
            .replace("%LOADS%", &loads.join("\n"))
            .replace("%PORTS%", &ports.join(" "));

        let mut bench = Bench {
            cell: subckt.name.clone(),
            inputs: inputs.to_vec(),
            outputs: outputs.to_vec(),
            vdd: corner.vdd,
            output_swing,
            thresholds,
            shape: shape.clone(),
            settle: SETTLE,
            template: deck,
            circuit: Shared::new(Vec::new()),
        };
        bench.drive(shape)?;
        Ok(bench)
    }

    /// Drives every input with `shape`, scaled by the `ramp` parameter (seconds
    /// a unit of the shape) from `t1`, between each input's from and to levels.
    pub fn drive(&mut self, shape: &Shape) -> Result<()> {
        let sources: Vec<String> = self
            .inputs
            .iter()
            .map(|pin| {
                let n = node(pin);
                format!("v{n} {n} 0 {}", shape.pwl_params("t1", "ramp", &format!("from_{n}"), &format!("to_{n}")))
            })
            .collect();
        let deck = self.template.replace("%SOURCES%", &sources.join("\n"));
        if let Some(left) = leftover(&deck) {
            bail!("deck template left the placeholder {left}");
        }
        self.shape = shape.clone();
        self.circuit = Shared::new(deck.lines().map(str::to_string).collect());
        Ok(())
    }

    /// Settle time after each input edge, in seconds.
    pub fn set_settle(&mut self, seconds: f64) {
        self.settle = seconds;
    }

    /// Shortens the runs once the largest output slew of the domain is known.
    pub fn fit_settle(&mut self, largest_slew: f64) {
        self.settle = (SETTLE_SLEWS * largest_slew).max(SETTLE_LEAST);
    }

    pub fn deck(&self) -> String {
        self.circuit.join("\n")
    }

    /// Planned end of a one-edge run: the input edge, then the settle time.
    pub fn arc_end(&self, slew: f64, edge: Edge) -> f64 {
        T1 + self.thresholds.duration(&self.shape, slew, edge) + self.settle
    }

    fn levels(&self, levels: &BTreeMap<String, (f64, f64)>, loads: f64) -> Vec<(String, f64)> {
        let mut alter = Vec::new();
        for pin in &self.inputs {
            let (from, to) = levels.get(pin).copied().unwrap_or((0.0, 0.0));
            alter.push((format!("from_{}", node(pin)), from));
            alter.push((format!("to_{}", node(pin)), to));
        }
        for pin in &self.outputs {
            alter.push((format!("load_{}", node(pin)), loads));
        }
        alter
    }

    // ------------------------------------------------------------------------
    // Operating points
    // ------------------------------------------------------------------------

    /// Output voltages with the inputs held at the given logic levels.
    pub fn op_request(&self, levels: &BTreeMap<String, bool>) -> Request {
        let held: BTreeMap<String, (f64, f64)> = levels
            .iter()
            .map(|(pin, &level)| {
                let volts = if level { self.vdd } else { 0.0 };
                (pin.clone(), (volts, volts))
            })
            .collect();
        Request {
            circuit: self.circuit.clone(),
            alter: self.levels(&held, 1e-15),
            save: self.outputs.iter().map(|pin| format!("v({})", node(pin))).collect(),
            analysis: "op".into(),
            stop: None,
            measures: self.outputs.iter().map(|pin| Measure::At { vector: format!("v({})", node(pin)), time: None }).collect(),
        }
    }

    // ------------------------------------------------------------------------
    // Arc transients
    // ------------------------------------------------------------------------

    /// One input edge of the arc from the DC state before it, with the other
    /// inputs held at the side state and `load` on the output. The run stops
    /// once the output is within STOP of its rail, and one that reaches the
    /// settle time instead fails as unsettled.
    pub fn arc_request(&self, arc: &Arc, slew: f64, load: f64, edge: Edge, charge: Charge) -> Result<Request> {
        if !self.inputs.contains(&arc.input) || !self.outputs.contains(&arc.output) {
            bail!("{} has no arc {}", self.cell, arc.label());
        }
        let mut levels: BTreeMap<String, (f64, f64)> = BTreeMap::new();
        for (pin, &level) in &arc.side {
            let volts = if level { self.vdd } else { 0.0 };
            levels.insert(pin.clone(), (volts, volts));
        }
        let swing = if edge == Edge::Rise { (0.0, self.vdd) } else { (self.vdd, 0.0) };
        levels.insert(arc.input.clone(), swing);

        let scale = self.thresholds.scale(&self.shape, slew, edge);
        let ramp = scale * self.shape.span();
        let end = self.arc_end(slew, edge);
        let mut alter = self.levels(&levels, load);
        alter.push(("ramp".into(), scale));

        let input = format!("v({})", node(&arc.input));
        let output = format!("v({})", node(&arc.output));
        let source = format!("i(v{})", node(&arc.input));
        let th = &self.thresholds;
        let out_edge = arc.sense.output_edge(edge);
        let swing = self.output_swing;
        let (lower, upper) = (th.lower[slot(out_edge)] * swing, th.upper[slot(out_edge)] * swing);
        let (early, late) = if out_edge == Edge::Rise { (lower, upper) } else { (upper, lower) };
        let mut measures = vec![Measure::Cross {
            vector: input.clone(),
            level: th.input[slot(edge)] * self.vdd,
            edge,
            which: Which::First,
            from: T1,
            to: end,
        }];
        for level in [th.output[slot(out_edge)] * swing, early, late] {
            measures.push(Measure::Cross { vector: output.clone(), level, edge: out_edge, which: Which::Last, from: T1, to: end });
        }
        // Pin charge is counted over the input's own edge, to within 1 % of its
        // rail, where it loads the driver.
        if charge == Charge::Counted {
            measures.push(Measure::Integral { vector: source.clone(), from: T1, to: T1 + ramp });
        }
        measures.push(Measure::At { vector: output.clone(), time: None });
        measures.push(Measure::end());
        // The run may stop only after the input edge, over which the charge is
        // taken, or without the charge after the input's measured crossing, and
        // two steps later, so that rounding never ends it before that point.
        let input_share = match edge {
            Edge::Rise => th.input[slot(edge)],
            Edge::Fall => 1.0 - th.input[slot(edge)],
        };
        let floor = match charge {
            Charge::Counted => T1 + ramp,
            Charge::Skipped => T1 + scale * self.shape.time_at(input_share),
        };
        let settled = if out_edge == Edge::Rise {
            format!("{output} > {:.6e}", (1.0 - STOP) * swing)
        } else {
            format!("{output} < {:.6e}", STOP * swing)
        };
        let stop = format!("time > {:.9e} when {settled}", floor + 2.0 * STEP);

        Ok(Request {
            circuit: self.circuit.clone(),
            alter,
            save: vec![input, output, source],
            analysis: format!("tran {STEP:e} {end:e} 0 {STEP:e}"),
            stop: Some(stop),
            measures,
        })
    }

    /// The output edge of an arc at one point, as the time of every share of
    /// driver::SHARES, and the output's last value. It runs to the settle time.
    pub fn edge_request(&self, arc: &Arc, slew: f64, load: f64, edge: Edge) -> Result<Request> {
        let mut request = self.arc_request(arc, slew, load, edge, Charge::Skipped)?;
        let end = self.arc_end(slew, edge);
        let output = format!("v({})", node(&arc.output));
        let out_edge = arc.sense.output_edge(edge);
        request.measures = driver::levels(out_edge, self.output_swing)
            .into_iter()
            .map(|(level, edge, which)| Measure::Cross { vector: output.clone(), level, edge, which, from: T1, to: end })
            .collect();
        request.measures.push(Measure::At { vector: output.clone(), time: None });
        request.save = vec![output];
        request.stop = None;
        Ok(request)
    }

    /// Crossing times of an edge request, after the output has settled.
    pub fn decode_edge(&self, arc: &Arc, edge: Edge, values: &[f64]) -> Result<Vec<f64>> {
        let Some((settled, times)) = values.split_last() else {
            bail!("an edge run gave no values");
        };
        let rail = if arc.sense.output_edge(edge) == Edge::Rise { self.output_swing } else { 0.0 };
        if (settled - rail).abs() > EDGE_SETTLED * self.output_swing {
            bail!("{} output {} had not settled after the input {} edge: {settled:.4} V", self.cell, arc.output, edge.name());
        }
        if times.len() != driver::SHARES.len() {
            bail!("an edge run gave {} crossings, not {}", times.len(), driver::SHARES.len());
        }
        Ok(times.to_vec())
    }

    /// The figures of an arc request made at `input_slew`. The run must have
    /// stopped with its output within STOP of the rail.
    pub fn decode_arc(&self, arc: &Arc, edge: Edge, charge: Charge, input_slew: f64, values: &[f64]) -> Result<ArcRun> {
        let (t_in, t_out, t_early, t_late, drawn, settled, ended) = match (charge, values) {
            (Charge::Counted, &[t_in, t_out, t_early, t_late, drawn, settled, ended]) => {
                (t_in, t_out, t_early, t_late, Some(drawn), settled, ended)
            }
            (Charge::Skipped, &[t_in, t_out, t_early, t_late, settled, ended]) => (t_in, t_out, t_early, t_late, None, settled, ended),
            _ => bail!("an arc run gave {} values, not {}", values.len(), if charge == Charge::Counted { 7 } else { 6 }),
        };
        let out_edge = arc.sense.output_edge(edge);
        let swing = self.output_swing;
        let rail = if out_edge == Edge::Rise { swing } else { 0.0 };
        let level = if out_edge == Edge::Rise { (1.0 - STOP) * swing } else { STOP * swing };
        let reached = wave::ran_to_end(ended, self.arc_end(input_slew, edge))
            .map_err(|error| anyhow!("{} output {} after the input {} edge: {error:#}", self.cell, arc.output, edge.name()))?;
        if reached || (settled - rail).abs() > STOP * swing {
            let how = if reached { "reached its settle time" } else { "stopped" };
            bail!(
                "{} output {} had not settled after the input {} edge: the run {how} at {:.1} ps with the output at {settled:.4} V, \
                 against the rail at {rail:.4} V and the {} % level at {level:.4} V",
                self.cell,
                arc.output,
                edge.name(),
                ended * 1e12,
                STOP * 100.0
            );
        }
        let slew = (t_late - t_early) / self.thresholds.derate;
        if slew <= 0.0 {
            bail!("{} output {} slew is not positive", self.cell, arc.output);
        }
        let mut run = ArcRun::default();
        run.delay.insert(out_edge, t_out - t_in);
        run.out_slew.insert(out_edge, slew);
        // The source current flows into its positive node, so the charge into the pin is its negative.
        if let Some(drawn) = drawn {
            run.charge.insert(edge, -drawn);
        }
        Ok(run)
    }
}

/// A `%NAME%` placeholder that no value replaced.
pub fn leftover(deck: &str) -> Option<String> {
    let mut parts = deck.split('%');
    parts.next();
    parts
        .find(|part| !part.is_empty() && part.chars().all(|c| c.is_ascii_uppercase() || c == '_'))
        .map(|part| format!("%{part}%"))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ramp_of_a_slew() {
        // 20 to 80 % with no derate: 60 ps of slew is a 100 ps ramp
        let ramp = Shape::ramp();
        let plain = Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [0.2; 2], upper: [0.8; 2], derate: 1.0 };
        assert!((plain.duration(&ramp, 60e-12, Edge::Rise) - 100e-12).abs() < 1e-24);
        // a table slew of 40 ps derated by 0.5 is 20 ps between 10 and 90 %, so 25 ps of ramp;
        // the fall edge's 30 to 70 % makes it 50 ps
        let derated = Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [0.1, 0.3], upper: [0.9, 0.7], derate: 0.5 };
        assert!((derated.duration(&ramp, 40e-12, Edge::Rise) - 25e-12).abs() < 1e-24);
        assert!((derated.duration(&ramp, 40e-12, Edge::Fall) - 50e-12).abs() < 1e-24);
    }

    #[test]
    fn falling_edges_are_scaled_between_their_own_levels() {
        // the shape reaches 10 % at 1, 30 % at 2, 70 % at 4 and 90 % at 7
        let shape = Shape::new(vec![[0.0, 0.0], [1.0, 0.1], [2.0, 0.3], [4.0, 0.7], [7.0, 0.9], [9.0, 1.0]], "test").unwrap();
        let skewed = Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [0.1, 0.1], upper: [0.7, 0.7], derate: 1.0 };
        // rising: 10 % to 70 % is 3 units, so 30 ps of slew is 10 ps a unit
        assert!((skewed.scale(&shape, 30e-12, Edge::Rise) - 10e-12).abs() < 1e-24);
        // falling: 70 % to 10 % of the voltage is progress 30 % to 90 %, 5 units
        assert!((skewed.scale(&shape, 30e-12, Edge::Fall) - 6e-12).abs() < 1e-24);
        assert!((skewed.duration(&shape, 30e-12, Edge::Fall) - 54e-12).abs() < 1e-24);
    }

    fn inverter() -> (Bench, Arc) {
        let subckt = Subckt {
            name: "sg13g2_inv_1".into(),
            ports: ["Y", "A", "VDD", "VSS"].iter().map(|port| port.to_string()).collect(),
            text: ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n".into(),
            devices: Vec::new(),
        };
        let thresholds = Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [0.2; 2], upper: [0.8; 2], derate: 1.0 };
        let corner = crate::kit::corner("tt").unwrap();
        let bench = Bench::new(&subckt, &["A".into()], &["Y".into()], corner, "models.lib", thresholds, &Shape::ramp()).unwrap();
        let arc = Arc { input: "A".into(), output: "Y".into(), sense: crate::cell::Sense::NegativeUnate, side: BTreeMap::new() };
        (bench, arc)
    }

    // Input rise at 100 ps, output falls (50 % at 130 ps, 80 % to 20 % over 120 to 140 ps);
    // input fall at 100 ps from the other DC state, output rises (50 % at 140 ps, 20 % to 80 % over 130 to 155 ps).
    // The runs are made at 60 ps of slew, so they are planned to end at 20 + 100 + 1500 ps.
    const SLEW: f64 = 60e-12;
    const PLANNED: f64 = 1.62e-9;
    const STOPPED: f64 = 400e-12;

    fn rise_values(settled: f64, ended: f64) -> Vec<f64> {
        vec![100e-12, 130e-12, 120e-12, 140e-12, -3.6e-15, settled, ended]
    }

    fn fall_values(settled: f64, ended: f64) -> Vec<f64> {
        vec![100e-12, 140e-12, 130e-12, 155e-12, 3.4e-15, settled, ended]
    }

    #[test]
    fn decoded_edges_follow_the_sense() {
        let (bench, arc) = inverter();
        assert_eq!(bench.arc_end(SLEW, Edge::Rise), PLANNED);
        let rise = bench.decode_arc(&arc, Edge::Rise, Charge::Counted, SLEW, &rise_values(0.0, STOPPED)).unwrap();
        let fall = bench.decode_arc(&arc, Edge::Fall, Charge::Counted, SLEW, &fall_values(1.2, STOPPED)).unwrap();
        assert_eq!((rise.delay.len(), fall.delay.len()), (1, 1));
        let run = rise.merge(fall).unwrap();
        assert!((run.delay[&Edge::Fall] - 30e-12).abs() < 1e-18);
        assert!((run.out_slew[&Edge::Fall] - 20e-12).abs() < 1e-18);
        assert!((run.delay[&Edge::Rise] - 40e-12).abs() < 1e-18);
        assert!((run.out_slew[&Edge::Rise] - 25e-12).abs() < 1e-18);
        // the source delivers charge on the input's rise, so its current integral is negative
        assert!((run.charge[&Edge::Rise] - 3.6e-15).abs() < 1e-24);
        assert!((run.charge[&Edge::Fall] + 3.4e-15).abs() < 1e-24);

        // two runs of the same edge are not one point
        let once = bench.decode_arc(&arc, Edge::Rise, Charge::Counted, SLEW, &rise_values(0.0, STOPPED)).unwrap();
        let twice = bench.decode_arc(&arc, Edge::Rise, Charge::Counted, SLEW, &rise_values(0.0, STOPPED)).unwrap();
        assert!(once.merge(twice).is_err());
    }

    #[test]
    fn only_stopped_runs_within_two_percent_settle() {
        let (bench, arc) = inverter();
        // 2 % of 1.2 V is 24 mV: 1.9 % is 22.8 mV and 2.1 % is 25.2 mV from the rail
        for (edge, rail, toward) in [(Edge::Rise, 0.0, 1.0), (Edge::Fall, 1.2, -1.0)] {
            let values = |share: f64, ended: f64| {
                let settled = rail + toward * share * 1.2;
                match edge {
                    Edge::Rise => rise_values(settled, ended),
                    Edge::Fall => fall_values(settled, ended),
                }
            };
            let decode = |share: f64, ended: f64| bench.decode_arc(&arc, edge, Charge::Counted, SLEW, &values(share, ended));
            assert!(decode(0.019, STOPPED).is_ok(), "input {}", edge.name());
            for (share, ended) in [(0.021, STOPPED), (0.019, PLANNED), (0.021, PLANNED)] {
                let error = format!("{:#}", decode(share, ended).unwrap_err());
                assert!(error.contains("sg13g2_inv_1 output Y had not settled after the input"), "{error}");
                assert!(error.contains(&format!("input {} edge", edge.name())), "{error}");
                assert!(error.contains(&format!("{:.4} V", rail + toward * share * 1.2)), "{error}");
                assert!(error.contains(&format!("rail at {rail:.4} V")), "{error}");
                assert!(error.contains(&format!("2 % level at {:.4} V", rail + toward * 0.024)), "{error}");
                let how = if ended == PLANNED { "reached its settle time at 1620.0 ps" } else { "stopped at 400.0 ps" };
                assert!(error.contains(how), "{error}");
            }
        }
    }

    #[test]
    fn run_ends_are_taken_with_their_rounding() {
        let (bench, arc) = inverter();
        let slack = wave::ROUNDING * PLANNED;
        let decode = |ended: f64| bench.decode_arc(&arc, Edge::Rise, Charge::Counted, SLEW, &rise_values(0.0, ended));
        // an end that misses the planned one only by rounding is that end, and one a step earlier a stop
        assert!(decode(PLANNED - 0.9 * slack).is_err());
        assert!(decode(PLANNED + 0.9 * slack).is_err());
        assert!(decode(PLANNED - STEP).is_ok());
        let error = format!("{:#}", decode(PLANNED + 1.1 * slack).unwrap_err());
        assert!(error.contains("past its planned end"), "{error}");
        assert!(decode(f64::NAN).is_err());
        // the planned end follows the slew of the request
        assert!(bench.decode_arc(&arc, Edge::Rise, Charge::Counted, 30e-12, &rise_values(0.0, PLANNED)).is_err());
        assert!(bench.decode_arc(&arc, Edge::Rise, Charge::Counted, 30e-12, &rise_values(0.0, PLANNED - 50e-12)).is_err());
        assert!(bench.decode_arc(&arc, Edge::Rise, Charge::Counted, 30e-12, &rise_values(0.0, PLANNED - 51e-12)).is_ok());
    }

    #[test]
    fn garbled_arc_runs_fail() {
        let (bench, arc) = inverter();
        let garbled = format!("{:#}", bench.decode_arc(&arc, Edge::Rise, Charge::Counted, SLEW, &rise_values(0.0, STOPPED)[..6]).unwrap_err());
        assert!(garbled.contains("gave 6 values, not 7"), "{garbled}");
        let longer = [rise_values(0.0, STOPPED), vec![STOPPED]].concat();
        assert!(bench.decode_arc(&arc, Edge::Rise, Charge::Counted, SLEW, &longer).is_err());
        // a run without the charge gives six values, and seven are refused
        let without: Vec<f64> = rise_values(0.0, STOPPED).into_iter().enumerate().filter(|(at, _)| *at != 4).map(|(_, value)| value).collect();
        let run = bench.decode_arc(&arc, Edge::Rise, Charge::Skipped, SLEW, &without).unwrap();
        assert!((run.delay[&Edge::Fall] - 30e-12).abs() < 1e-18);
        assert!(run.charge.is_empty());
        let garbled = format!("{:#}", bench.decode_arc(&arc, Edge::Rise, Charge::Skipped, SLEW, &rise_values(0.0, STOPPED)).unwrap_err());
        assert!(garbled.contains("not 6"), "{garbled}");
        assert!(bench.decode_arc(&arc, Edge::Rise, Charge::Skipped, SLEW, &without[..5]).is_err());
    }

    #[test]
    fn trip_points_near_a_rail_are_refused() {
        let subckt = Subckt {
            name: "sg13g2_inv_1".into(),
            ports: ["Y", "A", "VDD", "VSS"].iter().map(|port| port.to_string()).collect(),
            text: ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n".into(),
            devices: Vec::new(),
        };
        let corner = crate::kit::corner("tt").unwrap();
        let bench = |lower: f64, upper: f64| {
            let thresholds = Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [lower; 2], upper: [upper; 2], derate: 1.0 };
            Bench::new(&subckt, &["A".into()], &["Y".into()], corner, "models.lib", thresholds, &Shape::ramp())
        };
        assert!(bench(0.021, 0.979).is_ok());
        let error = format!("{:#}", bench(0.019, 0.8).err().unwrap());
        assert!(error.contains("trip point of 0.019 lies within 0.02"), "{error}");
        assert!(bench(0.02, 0.8).is_err());
        assert!(bench(0.2, 0.981).is_err());
        assert!(bench(0.2, 0.98).is_err());
    }

    #[test]
    fn requests_name_the_arc_pins() {
        let (bench, arc) = inverter();
        let request = bench.arc_request(&arc, 60e-12, 4e-15, Edge::Fall, Charge::Counted).unwrap();
        assert_eq!(request.measures.len(), 7);
        assert_eq!(request.measures.last(), Some(&Measure::end()));
        assert!(request.alter.contains(&("from_a".to_string(), 1.2)));
        assert!(request.alter.contains(&("to_a".to_string(), 0.0)));
        assert!(request.alter.contains(&("load_y".to_string(), 4e-15)));
        // 60 ps of 20 to 80 % slew is a 100 ps ramp, so the run ends at 20 + 100 + 1500 ps at most,
        // and stops early once the rising output is within 24 mV of 1.2 V
        assert_eq!(request.analysis, format!("tran {STEP:e} {:e} 0 {STEP:e}", 20e-12 + 100e-12 + 1.5e-9));
        assert_eq!(request.stop.as_deref(), Some("time > 1.220000000e-10 when v(y) > 1.176000e0"));
        let falling = bench.arc_request(&arc, 60e-12, 4e-15, Edge::Rise, Charge::Counted).unwrap();
        assert_eq!(falling.stop.as_deref(), Some("time > 1.220000000e-10 when v(y) < 2.400000e-2"));
        // without the charge the run may stop after the input's 50 % crossing,
        // at 20 + 50 ps on the ramp, and two steps
        let skipped = bench.arc_request(&arc, 60e-12, 4e-15, Edge::Rise, Charge::Skipped).unwrap();
        assert_eq!(skipped.measures.len(), 6);
        assert!(!skipped.measures.iter().any(|measure| matches!(measure, Measure::Integral { .. })));
        assert_eq!(skipped.stop.as_deref(), Some("time > 7.200000000e-11 when v(y) < 2.400000e-2"));
        let skipped = bench.arc_request(&arc, 60e-12, 4e-15, Edge::Fall, Charge::Skipped).unwrap();
        assert_eq!(skipped.stop.as_deref(), Some("time > 7.200000000e-11 when v(y) > 1.176000e0"));
        let wrong = Arc { input: "B".into(), ..arc.clone() };
        assert!(bench.arc_request(&wrong, 40e-12, 4e-15, Edge::Rise, Charge::Skipped).is_err());
        // an edge run goes to the settle time and has no end measure
        let edge = bench.edge_request(&arc, 60e-12, 4e-15, Edge::Rise).unwrap();
        assert!(edge.stop.is_none() && !edge.measures.contains(&Measure::end()));
    }

    #[test]
    fn arc_runs_in_the_engine_stop_or_fail() {
        let kit = crate::kit::Kit::open(crate::kit::KIT).unwrap_or_else(|error| panic!("this test runs the kit's inv_1: {error:#}"));
        let corner = crate::kit::corner("tt").unwrap();
        let thresholds = Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [0.2; 2], upper: [0.8; 2], derate: 1.0 };
        let subckt = kit.subckt("sg13g2_inv_1").unwrap();
        let models = kit.models().display().to_string();
        let mut bench = Bench::new(&subckt, &["A".into()], &["Y".into()], corner, &models, thresholds, &driver::committed().unwrap()).unwrap();
        let arc = Arc { input: "A".into(), output: "Y".into(), sense: crate::cell::Sense::NegativeUnate, side: BTreeMap::new() };
        let scratch = crate::files::Scratch::new("stop");
        let pool = crate::spice::pool::Pool::for_tests(&scratch.0.join("run"), 1, &kit.spiceinit()).unwrap();

        // Each run is made once with the full settle time, where it stops, and
        // once with a settle time that ends it between its 80 % crossing and that stop.
        let cases = [(Edge::Rise, Charge::Skipped), (Edge::Fall, Charge::Skipped), (Edge::Rise, Charge::Counted), (Edge::Fall, Charge::Counted)];
        for (edge, charge) in cases {
            let what = format!("input {}, {charge:?}", edge.name());
            let run = |bench: &Bench| {
                let request = bench.arc_request(&arc, 40e-12, 20e-15, edge, charge).unwrap();
                let values = pool.run(&[request], "test").remove(0).unwrap();
                let decoded = bench.decode_arc(&arc, edge, charge, 40e-12, &values);
                (values, decoded)
            };

            bench.settle = SETTLE;
            let (values, decoded) = run(&bench);
            let (late, ended) = (values[3], values[values.len() - 1]);
            assert!(decoded.is_ok(), "{what}: {:#}", decoded.unwrap_err());
            assert!(ended < bench.arc_end(40e-12, edge) - 100e-12, "{what}: ended at {ended:e} s");

            let floor = T1 + bench.thresholds.duration(&bench.shape, 40e-12, edge);
            bench.settle = 0.5 * (late + ended) - floor;
            assert!(bench.settle > 0.0 && late < ended - 2.0 * STEP, "{what}: 80 % at {late:e} s, stopped at {ended:e} s");
            let (values, decoded) = run(&bench);
            assert!(wave::ran_to_end(values[values.len() - 1], bench.arc_end(40e-12, edge)).unwrap(), "{what}");
            let error = format!("{:#}", decoded.unwrap_err());
            assert!(error.contains("reached its settle time"), "{what}: {error}");
        }
    }

    #[test]
    fn driver_edge_source_alone_in_the_engine() {
        let kit = crate::kit::Kit::open(crate::kit::KIT).unwrap_or_else(|error| panic!("this test runs ngspice with the kit's spiceinit: {error:#}"));
        let shape = driver::committed().unwrap();
        let thresholds = Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [0.2; 2], upper: [0.8; 2], derate: 1.0 };
        let circuit = vec![
            "* driver edge alone".to_string(),
            ".param t1=20p ramp=1p from_a=0 to_a=1.2".to_string(),
            format!("va a 0 {}", shape.pwl_params("t1", "ramp", "from_a", "to_a")),
            "ra a 0 1k".to_string(),
            ".end".to_string(),
        ];
        let scratch = crate::files::Scratch::new("edge");
        let pool = crate::spice::pool::Pool::for_tests(&scratch.0.join("run"), 1, &kit.spiceinit()).unwrap();
        let circuit = Shared::new(circuit);
        for (slew, edge) in [(40e-12, Edge::Rise), (160e-12, Edge::Rise), (40e-12, Edge::Fall)] {
            let (from, to) = if edge == Edge::Rise { (0.0, 1.2) } else { (1.2, 0.0) };
            let end = T1 + thresholds.duration(&shape, slew, edge) + 20e-12;
            let levels = match edge {
                Edge::Rise => [0.24, 0.96],
                Edge::Fall => [0.96, 0.24],
            };
            let request = Request {
                circuit: circuit.clone(),
                alter: vec![("ramp".into(), thresholds.scale(&shape, slew, edge)), ("from_a".into(), from), ("to_a".into(), to)],
                save: vec!["v(a)".into()],
                analysis: format!("tran {STEP:e} {end:e} 0 {STEP:e}"),
                stop: None,
                measures: levels
                    .iter()
                    .map(|&level| Measure::Cross { vector: "v(a)".into(), level, edge, which: Which::First, from: 0.0, to: end })
                    .chain([Measure::At { vector: "v(a)".into(), time: None }])
                    .collect(),
            };
            let values = pool.run(&[request], "test").remove(0).unwrap();
            let interval = values[1] - values[0];
            assert!((interval - slew).abs() < 0.05e-12, "{} edge of {slew:e} s: 20 to 80 % took {interval:e} s", edge.name());
            assert!((values[2] - to).abs() < 1e-9, "the edge ends at {} V", values[2]);
        }
    }

    #[test]
    fn signoff_simulates_with_the_same_options() {
        for name in ["signoff/walef.toml", "signoff/walef_io.toml"] {
            let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(name);
            let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{name} must be readable: {error}"));
            let section = text.split("[spice]").nth(1).unwrap_or_else(|| panic!("{name} has no [spice] table"));
            let line = section
                .lines()
                .find(|line| line.trim_start().starts_with("options"))
                .unwrap_or_else(|| panic!("the [spice] table of {name} has no options"));
            let value = line.split_once('=').map(|(_, value)| value.trim().trim_matches('"')).unwrap_or("");
            assert_eq!(value, OPTIONS, "{name}");
        }
    }

    #[test]
    fn leftover_placeholders_are_found() {
        assert_eq!(leftover("vdd 1.2 %VDD% x"), Some("%VDD%".into()));
        assert_eq!(leftover("a 50% b 20% c"), None);
        assert_eq!(leftover("no placeholder"), None);
    }
}
