// ============================================================================
// hand.rs    hand estimates of g and tau from the netlist
// ============================================================================

use std::collections::{BTreeMap, BTreeSet, VecDeque};

use anyhow::{anyhow, bail, Result};

use crate::cell::{Arc, Edge, HandG, Rule, Sense};
use crate::kit::Subckt;

const SUPPLY: &str = "VDD";
const GROUND: &str = "VSS";

/// A transistor carries current in a path where it carries more than this share of the whole.
const CARRIES: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Estimates
// ----------------------------------------------------------------------------

pub fn tau(c_inv: f64, vdd: f64, k: f64, vth: f64) -> Result<f64> {
    if !(c_inv > 0.0 && k > 0.0 && vdd.is_finite() && vth.is_finite()) {
        bail!("hand tau needs a positive C_inv and K and a finite VDD and Vth, not C_inv {c_inv:e} F, K {k:e} A/V^2");
    }
    if vth >= vdd {
        bail!("hand tau: Vth_n {vth:.4} V is not below VDD {vdd:.4} V");
    }
    Ok(c_inv * vdd / (k * (vdd - vth).powi(2)))
}

/// p/n width ratio of the reference inverter.
pub fn inverter_ratio(inverter: &Subckt) -> Result<f64> {
    let width = |wanted: Kind| -> f64 {
        inverter
            .devices
            .iter()
            .filter(|device| kind(&device.model) == Some(wanted))
            .map(|device| device.w * 1e6 * f64::from(device.m))
            .sum()
    };
    let (p, n) = (width(Kind::P), width(Kind::N));
    if !(p > 0.0 && n > 0.0) {
        bail!("{} has {p} µm of pMOS and {n} µm of nMOS, so no p/n ratio", inverter.name);
    }
    Ok(p / n)
}

// ----------------------------------------------------------------------------
// Netlist of stages
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
enum Kind {
    N,
    P,
}

/// Polarity by the model name, so that the lv and hv devices read alike.
fn kind(model: &str) -> Option<Kind> {
    if model.contains("nmos") {
        Some(Kind::N)
    } else if model.contains("pmos") {
        Some(Kind::P)
    } else {
        None
    }
}

#[derive(Debug)]
struct Transistor {
    name: String,
    kind: Kind,
    drain: String,
    gate: String,
    source: String,
    /// Micrometres, w times m.
    width: f64,
}

impl Transistor {
    fn on(&self, gate: bool) -> bool {
        match self.kind {
            Kind::N => gate,
            Kind::P => !gate,
        }
    }

    /// The channel's other end, where `net` is one end.
    fn across(&self, net: &str) -> Option<&str> {
        if self.drain == net {
            Some(&self.source)
        } else if self.source == net {
            Some(&self.drain)
        } else {
            None
        }
    }
}

/// Nets joined by channels (rails apart) and the transistors on them.
#[derive(Debug)]
struct Stage {
    nets: BTreeSet<String>,
    transistors: Vec<usize>,
}

/// A static CMOS cell as channel-connected stages in signal order. A cell
/// whose stages feed back on themselves (a latch or flip-flop) is refused.
#[derive(Debug)]
pub struct Netlist {
    cell: String,
    inputs: Vec<String>,
    ports: BTreeSet<String>,
    transistors: Vec<Transistor>,
    stages: Vec<Stage>,
    stage_of: BTreeMap<String, usize>,
}

fn rail(net: &str) -> bool {
    net == SUPPLY || net == GROUND
}

impl Netlist {
    pub fn new(subckt: &Subckt, inputs: &[String]) -> Result<Netlist> {
        let cell = subckt.name.clone();

        // transistors
        let mut transistors = Vec::new();
        for device in &subckt.devices {
            let Some(kind) = kind(&device.model) else {
                bail!("{cell}: device {} is a {}, and walef reads nMOS and pMOS transistors only", device.name, device.model);
            };
            let [drain, gate, source, _bulk] = device.nodes.as_slice() else {
                bail!("{cell}: transistor {} has {} nodes, not drain, gate, source and bulk", device.name, device.nodes.len());
            };
            if rail(drain) && rail(source) {
                bail!("{cell}: transistor {} joins {drain} and {source} directly", device.name);
            }
            transistors.push(Transistor {
                name: device.name.clone(),
                kind,
                drain: drain.clone(),
                gate: gate.clone(),
                source: source.clone(),
                width: device.w * 1e6 * f64::from(device.m),
            });
        }
        if transistors.is_empty() {
            bail!("{cell} holds no transistors");
        }

        // stages: channel-connected nets
        let mut stage_of: BTreeMap<String, usize> = BTreeMap::new();
        let mut stages: Vec<Stage> = Vec::new();
        for start in transistors.iter().flat_map(|t| [&t.drain, &t.source]) {
            if rail(start) || stage_of.contains_key(start.as_str()) {
                continue;
            }
            let index = stages.len();
            let mut stage = Stage { nets: BTreeSet::new(), transistors: Vec::new() };
            let mut queue = VecDeque::from([start.clone()]);
            while let Some(net) = queue.pop_front() {
                if rail(&net) || !stage.nets.insert(net.clone()) {
                    continue;
                }
                stage_of.insert(net.clone(), index);
                for t in &transistors {
                    if let Some(other) = t.across(&net) {
                        queue.push_back(other.to_string());
                    }
                }
            }
            stage.transistors = (0..transistors.len())
                .filter(|&i| stage.nets.contains(&transistors[i].drain) || stage.nets.contains(&transistors[i].source))
                .collect();
            stages.push(stage);
        }

        // every gate is an input, a rail or a stage's net
        for t in &transistors {
            if !(inputs.contains(&t.gate) || rail(&t.gate) || stage_of.contains_key(&t.gate)) {
                bail!("{cell}: the gate of {} is net {}, which no input, rail or channel drives", t.name, t.gate);
            }
        }
        if let Some(input) = inputs.iter().find(|input| stage_of.contains_key(input.as_str())) {
            bail!("{cell}: input {input} reaches a channel");
        }

        // signal order; a stage that drives its own gates, at once or round a loop, holds state
        let driven_by = |stage: &Stage| -> BTreeSet<usize> {
            stage.transistors.iter().filter_map(|&i| stage_of.get(&transistors[i].gate).copied()).collect()
        };
        let sources: Vec<BTreeSet<usize>> = stages.iter().map(driven_by).collect();
        let mut order = Vec::new();
        let mut placed = vec![false; stages.len()];
        while order.len() < stages.len() {
            let ready = (0..stages.len()).find(|&s| !placed[s] && sources[s].iter().all(|&from| placed[from] && from != s));
            match ready {
                Some(stage) => {
                    placed[stage] = true;
                    order.push(stage);
                }
                None => {
                    let looped: Vec<String> = (0..stages.len())
                        .filter(|&s| !placed[s])
                        .flat_map(|s| stages[s].nets.iter().cloned())
                        .collect();
                    bail!(
                        "{cell} is not combinational: nets {} drive their own gates round a loop (a latch or flip-flop), \
                         and walef characterises combinational cells only",
                        looped.join(", ")
                    );
                }
            }
        }
        let mut ordered: Vec<Option<Stage>> = stages.into_iter().map(Some).collect();
        let stages: Vec<Stage> = order.iter().map(|&s| ordered[s].take().expect("each stage placed once")).collect();
        let stage_of = stages
            .iter()
            .enumerate()
            .flat_map(|(index, stage)| stage.nets.iter().map(move |net| (net.clone(), index)))
            .collect();

        Ok(Netlist {
            cell,
            inputs: inputs.to_vec(),
            ports: subckt.ports.iter().cloned().collect(),
            transistors,
            stages,
            stage_of,
        })
    }

    // ------------------------------------------------------------------------
    // Switch levels
    // ------------------------------------------------------------------------

    /// The level of every gate net and port for one input vector, stage by
    /// stage. A net that reaches both rails or neither is an error.
    pub fn levels(&self, inputs: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        let mut known: BTreeMap<String, bool> = BTreeMap::from([(SUPPLY.to_string(), true), (GROUND.to_string(), false)]);
        for input in &self.inputs {
            let level = inputs.get(input).ok_or_else(|| anyhow!("{}: no level for input {input}", self.cell))?;
            known.insert(input.clone(), *level);
        }
        let watched: BTreeSet<&str> =
            self.transistors.iter().map(|t| t.gate.as_str()).chain(self.ports.iter().map(String::as_str)).collect();

        for stage in &self.stages {
            let on: Vec<usize> = stage.transistors.iter().copied().filter(|&i| self.transistors[i].on(known[&self.transistors[i].gate])).collect();
            for net in stage.nets.iter().filter(|net| watched.contains(net.as_str())) {
                let reached = self.reach(net, &on);
                let level = match (reached.contains(SUPPLY), reached.contains(GROUND)) {
                    (true, false) => true,
                    (false, true) => false,
                    (true, true) => bail!("{}: net {net} reaches both rails at {}", self.cell, vector(inputs)),
                    (false, false) => bail!("{}: net {net} floats at {}", self.cell, vector(inputs)),
                };
                known.insert(net.clone(), level);
            }
        }
        Ok(known)
    }

    /// Nets and rails that `net` reaches through the given transistors; the rails end a path.
    fn reach(&self, net: &str, through: &[usize]) -> BTreeSet<String> {
        let mut seen = BTreeSet::new();
        let mut queue = VecDeque::from([net.to_string()]);
        while let Some(at) = queue.pop_front() {
            if !seen.insert(at.clone()) || rail(&at) {
                continue;
            }
            for &i in through {
                if let Some(other) = self.transistors[i].across(&at) {
                    queue.push_back(other.to_string());
                }
            }
        }
        seen
    }

    // ------------------------------------------------------------------------
    // Drive
    // ------------------------------------------------------------------------

    /// The width of one transistor that conducts as the on channels between a
    /// rail and a net of its stage do, each channel a conductance in proportion
    /// to its width, and the transistors that carry current between them.
    fn drive(&self, net: &str, to_rail: &str, levels: &BTreeMap<String, bool>) -> Result<(f64, Vec<usize>)> {
        let stage = &self.stages[self.stage_of[net]];
        let other_rail = if to_rail == SUPPLY { GROUND } else { SUPPLY };
        let on: Vec<usize> = stage
            .transistors
            .iter()
            .copied()
            .filter(|&i| {
                let t = &self.transistors[i];
                t.on(levels[&t.gate]) && t.drain != other_rail && t.source != other_rail
            })
            .collect();

        // nodes reached from the output; the rail is one of them or the output is cut off
        let reached = self.reach(net, &on);
        if !reached.contains(to_rail) {
            bail!("{}: net {net} has no on path to {to_rail}", self.cell);
        }
        let unknown: Vec<&String> = reached.iter().filter(|node| node.as_str() != net && node.as_str() != to_rail).collect();
        let index = |node: &str| unknown.iter().position(|known| known.as_str() == node);
        let voltage = |node: &str, solved: &[f64]| -> f64 {
            if node == to_rail {
                1.0
            } else if node == net {
                0.0
            } else {
                solved[index(node).expect("a reached node")]
            }
        };

        // nodal equations with the rail at 1 and the output at 0, over the
        // channels whose both ends the output reaches
        let inside: Vec<usize> = on
            .iter()
            .copied()
            .filter(|&i| reached.contains(&self.transistors[i].drain) && reached.contains(&self.transistors[i].source))
            .collect();
        let size = unknown.len();
        let mut matrix = vec![vec![0.0; size + 1]; size];
        for &i in &inside {
            let t = &self.transistors[i];
            for (here, there) in [(t.drain.as_str(), t.source.as_str()), (t.source.as_str(), t.drain.as_str())] {
                let Some(row) = index(here) else { continue };
                matrix[row][row] += t.width;
                match index(there) {
                    Some(column) => matrix[row][column] -= t.width,
                    None => matrix[row][size] += t.width * voltage(there, &[]),
                }
            }
        }
        let solved = solve(matrix).ok_or_else(|| anyhow!("{}: the on channels to {net} give a singular network", self.cell))?;

        let current = |i: usize| {
            let t = &self.transistors[i];
            t.width * (voltage(&t.drain, &solved) - voltage(&t.source, &solved)).abs()
        };
        let total: f64 = inside
            .iter()
            .filter(|&&i| self.transistors[i].drain == to_rail || self.transistors[i].source == to_rail)
            .map(|&i| current(i))
            .sum();
        if !(total > 0.0) {
            bail!("{}: no current flows from {to_rail} to {net}", self.cell);
        }
        let carrying = inside.into_iter().filter(|&i| current(i) > CARRIES * total).collect();
        Ok((total, carrying))
    }

    // ------------------------------------------------------------------------
    // Hand g
    // ------------------------------------------------------------------------

    /// Micrometres of gate, nMOS and pMOS, that a net drives.
    pub fn gate_width(&self, net: &str) -> f64 {
        self.transistors.iter().filter(|t| t.gate == net).map(|t| t.width).sum()
    }

    /// The hand g of one side state and output edge, by the devices that move
    /// the output in that state. `ratio` is the p/n width ratio of the reference inverter.
    pub fn hand_g(&self, arc: &Arc, output_edge: Edge, ratio: f64) -> Result<HandG> {
        let rises = output_edge == Edge::Rise;
        let after_level = rises == (arc.sense == Sense::PositiveUnate);
        let at = |level: bool| {
            let mut vector = arc.side.clone();
            vector.insert(arc.input.clone(), level);
            vector
        };
        let (before_vector, after_vector) = (at(!after_level), at(after_level));
        let before = self.levels(&before_vector)?;
        let after = self.levels(&after_vector)?;
        let output = &arc.output;
        if before.get(output) != Some(&!rises) || after.get(output) != Some(&rises) {
            bail!(
                "{}: switch levels give {output} = {:?} at {} and {:?} at {}, where {} {} should make it {}",
                self.cell,
                before.get(output),
                vector(&before_vector),
                after.get(output),
                vector(&after_vector),
                arc.label(),
                arc.sense.name(),
                output_edge.name()
            );
        }

        let pin_width = self.gate_width(&arc.input);
        let to_rail = if rises { SUPPLY } else { GROUND };
        let (conductance, carrying) = self.drive(output, to_rail, &after)?;
        let inverter = if rises { conductance * (1.0 + 1.0 / ratio) } else { conductance * (1.0 + ratio) };
        let g = pin_width / inverter;
        if carrying.iter().any(|&i| self.transistors[i].gate == arc.input) {
            return Ok(HandG { g, rule: Rule::OwnPath });
        }

        let stage = &self.stages[self.stage_of[output.as_str()]];
        let moved: f64 = stage
            .transistors
            .iter()
            .map(|&i| &self.transistors[i])
            .filter(|t| self.stage_of.contains_key(&t.gate) && before[&t.gate] != after[&t.gate])
            .map(|t| t.width)
            .sum();
        if moved <= 0.0 {
            bail!("{}: {} output {}: neither the pin nor an earlier stage moves the output stage", self.cell, arc.label(), output_edge.name());
        }

        // The pin's width over the output stage's switching gates (moved), times
        // that stage's own g (moved / inverter), is the same pin_width / inverter.
        Ok(HandG { g, rule: Rule::EarlierStage })
    }
}

fn vector(levels: &BTreeMap<String, bool>) -> String {
    levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

/// Gaussian elimination with partial pivoting of an augmented matrix.
fn solve(mut matrix: Vec<Vec<f64>>) -> Option<Vec<f64>> {
    let size = matrix.len();
    for column in 0..size {
        let pivot = (column..size).max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))?;
        if matrix[pivot][column].abs() < 1e-12 {
            return None;
        }
        matrix.swap(column, pivot);
        for row in column + 1..size {
            let factor = matrix[row][column] / matrix[column][column];
            for k in column..=size {
                matrix[row][k] -= factor * matrix[column][k];
            }
        }
    }
    let mut solution = vec![0.0; size];
    for row in (0..size).rev() {
        let known: f64 = (row + 1..size).map(|k| matrix[row][k] * solution[k]).sum();
        solution[row] = (matrix[row][size] - known) / matrix[row][row];
    }
    Some(solution)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::classify_ports;
    use crate::kit::{parse_subckt, Kit, KIT};
    use std::path::Path;

    fn kit_cell(name: &str) -> (Netlist, Vec<String>) {
        let kit = Kit::open(KIT).unwrap_or_else(|error| panic!("the hand tests read the kit's netlists: {error:#}"));
        let subckt = kit.subckt(name).unwrap();
        let (inputs, _) = classify_ports(&subckt).unwrap();
        (Netlist::new(&subckt, &inputs).unwrap(), inputs)
    }

    fn ratio() -> f64 {
        let kit = Kit::open(KIT).unwrap();
        inverter_ratio(&kit.subckt("sg13g2_inv_1").unwrap()).unwrap()
    }

    fn arc(input: &str, output: &str, sense: Sense, side: &[(&str, bool)]) -> Arc {
        Arc {
            input: input.into(),
            output: output.into(),
            sense,
            side: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
        }
    }

    fn made_up(text: &str) -> Result<Netlist> {
        let name = text.split_whitespace().nth(1).unwrap().to_string();
        let subckt = parse_subckt(text, &name, Path::new("made-up.spice"))?;
        let (inputs, _) = classify_ports(&subckt)?;
        Netlist::new(&subckt, &inputs)
    }

    fn close(found: HandG, g: f64, rule: Rule) {
        assert!((found.g - g).abs() < 1e-3, "hand g {} against {g}", found.g);
        assert_eq!(found.rule, rule);
    }

    #[test]
    fn inverter_ratio_of_inv_1() {
        // pMOS 1.12 µm over nMOS 0.74 µm
        assert!((ratio() - 1.12 / 0.74).abs() < 1e-9);
    }

    #[test]
    fn hand_g_of_nand3_b() {
        // B drives 1.12 + 0.74 = 1.86 µm. Rise: P1 alone pulls up, and the inverter
        // of that pull-up is 1.12 + 0.74 = 1.86 µm, so g = 1.0. Fall: three 0.74 µm
        // nMOS in series are 0.2467 µm, and the inverter 0.2467 (1 + 1.12/0.74) = 0.62 µm,
        // so g = 3.0.
        let (netlist, _) = kit_cell("sg13g2_nand3_1");
        let b = arc("B", "Y", Sense::NegativeUnate, &[("A", true), ("C", true)]);
        close(netlist.hand_g(&b, Edge::Rise, ratio()).unwrap(), 1.0, Rule::OwnPath);
        close(netlist.hand_g(&b, Edge::Fall, ratio()).unwrap(), 3.0, Rule::OwnPath);
    }

    #[test]
    fn hand_g_of_nand2_a() {
        // A drives 1.12 + 0.74 = 1.86 µm. Rise: P0 alone pulls up, and the inverter of
        // that pull-up is 1.86 µm, so g = 1.0. Fall: two 0.74 µm nMOS in series are
        // 0.37 µm, and the inverter 0.37 (1 + 1.12/0.74) = 0.93 µm, so g = 2.0.
        let (netlist, _) = kit_cell("sg13g2_nand2_1");
        let a = arc("A", "Y", Sense::NegativeUnate, &[("B", true)]);
        assert!((netlist.gate_width("A") - 1.86).abs() < 1e-9);
        close(netlist.hand_g(&a, Edge::Rise, ratio()).unwrap(), 1.0, Rule::OwnPath);
        close(netlist.hand_g(&a, Edge::Fall, ratio()).unwrap(), 2.0, Rule::OwnPath);
    }

    #[test]
    fn hand_g_of_inv_4() {
        // A drives 4.48 + 2.96 = 7.44 µm. Rise: the inverter of a 4.48 µm pull-up at
        // inv_1's ratio is 4.48 (1 + 0.74/1.12) = 7.44 µm, so g = 1.0. Fall: that of a
        // 2.96 µm pull-down is 2.96 (1 + 1.12/0.74) = 7.44 µm, so g = 1.0 again.
        let (netlist, _) = kit_cell("sg13g2_inv_4");
        let a = arc("A", "Y", Sense::NegativeUnate, &[]);
        close(netlist.hand_g(&a, Edge::Rise, ratio()).unwrap(), 1.0, Rule::OwnPath);
        close(netlist.hand_g(&a, Edge::Fall, ratio()).unwrap(), 1.0, Rule::OwnPath);
    }

    #[test]
    fn hand_g_of_nand2_2_a() {
        // A drives 2.24 + 1.44 = 3.68 µm. Rise: P0 alone pulls up, and the inverter of a
        // 2.24 µm pull-up is 2.24 + 1.48 = 3.72 µm, so g = 3.68 / 3.72 = 0.9892. Fall: two
        // 1.44 µm nMOS in series are 0.72 µm, and the inverter 0.72 (1 + 1.12/0.74) =
        // 1.8097 µm, so g = 2.0335. Its nMOS are 1.44 µm, not twice nand2_1's 0.74 µm, so
        // neither edge is exactly nand2_1's.
        let (netlist, _) = kit_cell("sg13g2_nand2_2");
        let a = arc("A", "Y", Sense::NegativeUnate, &[("B", true)]);
        close(netlist.hand_g(&a, Edge::Rise, ratio()).unwrap(), 3.68 / 3.72, Rule::OwnPath);
        close(netlist.hand_g(&a, Edge::Fall, ratio()).unwrap(), 3.68 / (0.72 * (1.0 + 1.12 / 0.74)), Rule::OwnPath);
        assert!((3.68_f64 / (0.72 * (1.0 + 1.12 / 0.74)) - 2.0335).abs() < 1e-4);
    }

    #[test]
    fn hand_g_of_nor2_b() {
        // B drives 1.12 + 0.74 = 1.86 µm. Rise: two 1.12 µm pMOS in series are 0.56 µm,
        // and the inverter 0.56 (1 + 0.74/1.12) = 0.93 µm, so g = 2.0. Fall: N1 alone
        // pulls down, an inverter's pull-down of 1.86 µm, so g = 1.0.
        let (netlist, _) = kit_cell("sg13g2_nor2_1");
        let b = arc("B", "Y", Sense::NegativeUnate, &[("A", false)]);
        close(netlist.hand_g(&b, Edge::Rise, ratio()).unwrap(), 2.0, Rule::OwnPath);
        close(netlist.hand_g(&b, Edge::Fall, ratio()).unwrap(), 1.0, Rule::OwnPath);
    }

    #[test]
    fn hand_g_of_buf_8() {
        // A drives 2.22 + 3.36 = 5.58 µm, and net1 drives 5.92 + 8.96 = 14.88 µm
        let (netlist, _) = kit_cell("sg13g2_buf_8");
        let a = arc("A", "X", Sense::PositiveUnate, &[]);
        assert!((netlist.gate_width("A") - 5.58).abs() < 1e-9);
        assert!((netlist.gate_width("net1") - 14.88).abs() < 1e-9);
        for edge in Edge::BOTH {
            close(netlist.hand_g(&a, edge, ratio()).unwrap(), 0.375, Rule::EarlierStage);
        }
    }

    #[test]
    fn hand_g_of_xnor2_a() {
        // A drives P2 1.12, P0 0.84, N1 0.64 and N2 0.74, 3.34 µm. With B = 1, P3 is
        // off and Y moves through the stage of P4 and N3 once net1 moves, whose gates
        // are 1.12 + 0.74 = 1.86 µm. Y rises through P4 alone, an inverter's pull-up,
        // so g = 3.34 / 1.86 = 1.796. Y falls through N3 and N4 in series, 0.37 µm,
        // whose inverter is 0.93 µm, so that stage's own g is 1.86 / 0.93 = 2 and
        // g = 1.796 * 2 = 3.591. With B = 0, P2 and P3 in series are 0.56 µm of
        // pull-up, whose inverter is 0.56 + 0.37 = 0.93 µm, and N2 and N3 in series
        // are 0.37 µm of pull-down, whose inverter is also 0.93 µm, so g = 3.591.
        let (netlist, _) = kit_cell("sg13g2_xnor2_1");
        let positive = arc("A", "Y", Sense::PositiveUnate, &[("B", true)]);
        close(netlist.hand_g(&positive, Edge::Rise, ratio()).unwrap(), 3.34 / 1.86, Rule::EarlierStage);
        close(netlist.hand_g(&positive, Edge::Fall, ratio()).unwrap(), 3.34 / 0.93, Rule::EarlierStage);
        assert!((netlist.hand_g(&positive, Edge::Rise, ratio()).unwrap().g - 1.80).abs() < 0.005);
        let negative = arc("A", "Y", Sense::NegativeUnate, &[("B", false)]);
        close(netlist.hand_g(&negative, Edge::Rise, ratio()).unwrap(), 3.34 / 0.93, Rule::OwnPath);
        close(netlist.hand_g(&negative, Edge::Fall, ratio()).unwrap(), 3.34 / 0.93, Rule::OwnPath);
    }

    #[test]
    fn hand_g_of_mux2() {
        // A0 drives P2 1.00 and N1 0.74, 1.74 µm; the output inverter's gates on net6
        // are 1.12 + 0.74 = 1.86 µm, so g = 0.9355 in either state of A1. S drives
        // P1 1.00, P0 0.84, N4 0.74 and N0 0.55, 3.13 µm, so g = 1.683 in both senses.
        let (netlist, _) = kit_cell("sg13g2_mux2_1");
        for a1 in [false, true] {
            let a0 = arc("A0", "X", Sense::PositiveUnate, &[("A1", a1), ("S", false)]);
            for edge in Edge::BOTH {
                close(netlist.hand_g(&a0, edge, ratio()).unwrap(), 1.74 / 1.86, Rule::EarlierStage);
            }
        }
        let falling = arc("S", "X", Sense::NegativeUnate, &[("A0", true), ("A1", false)]);
        let rising = arc("S", "X", Sense::PositiveUnate, &[("A0", false), ("A1", true)]);
        for (s, edge) in [(&falling, Edge::Rise), (&falling, Edge::Fall), (&rising, Edge::Rise), (&rising, Edge::Fall)] {
            close(netlist.hand_g(s, edge, ratio()).unwrap(), 3.13 / 1.86, Rule::EarlierStage);
        }
    }

    #[test]
    fn hand_g_of_a221oi_a1_counts_parallel_paths() {
        // A1 drives 1.86 µm. Output rise with B1 = B2 = 0: P0, then P1 and P4 side by
        // side, then P2, 1 / (1/1.12 + 1/2.24 + 1/1.12) = 0.448 µm, whose inverter is
        // 1.86 / 2.5 µm, so g = 2.5. With B1 = 1, P1 is off and the three 1.12 µm
        // pMOS in series give g = 3.0. Output fall: N0 and N1 in series, g = 2.0.
        let (netlist, _) = kit_cell("sg13g2_a221oi_1");
        let open = arc("A1", "Y", Sense::NegativeUnate, &[("A2", true), ("B1", false), ("B2", false), ("C1", false)]);
        let one = arc("A1", "Y", Sense::NegativeUnate, &[("A2", true), ("B1", true), ("B2", false), ("C1", false)]);
        close(netlist.hand_g(&open, Edge::Rise, ratio()).unwrap(), 2.5, Rule::OwnPath);
        close(netlist.hand_g(&one, Edge::Rise, ratio()).unwrap(), 3.0, Rule::OwnPath);
        close(netlist.hand_g(&open, Edge::Fall, ratio()).unwrap(), 2.0, Rule::OwnPath);
    }

    #[test]
    fn hand_g_refuses_a_state_that_does_not_move_the_output() {
        let (netlist, _) = kit_cell("sg13g2_nand3_1");
        let blocked = arc("B", "Y", Sense::NegativeUnate, &[("A", false), ("C", true)]);
        let error = format!("{:#}", netlist.hand_g(&blocked, Edge::Fall, ratio()).unwrap_err());
        assert!(error.contains("switch levels give Y"), "{error}");
        // the sense swapped
        let swapped = arc("B", "Y", Sense::PositiveUnate, &[("A", true), ("C", true)]);
        assert!(netlist.hand_g(&swapped, Edge::Rise, ratio()).is_err());
    }

    #[test]
    fn switch_levels_of_xnor2() {
        let (netlist, _) = kit_cell("sg13g2_xnor2_1");
        for (a, b) in [(false, false), (false, true), (true, false), (true, true)] {
            let levels = netlist.levels(&BTreeMap::from([("A".to_string(), a), ("B".to_string(), b)])).unwrap();
            assert_eq!(levels["Y"], a == b, "A={a} B={b}");
            assert_eq!(levels["net1"], !(a && b));
        }
        assert!(netlist.levels(&BTreeMap::from([("A".to_string(), true)])).is_err(), "B has no level");
    }

    #[test]
    fn flip_flop_is_refused() {
        let kit = Kit::open(KIT).unwrap();
        let subckt = kit.subckt("sg13g2_dfrbp_1").unwrap();
        let inputs = vec!["CLK".to_string(), "D".to_string(), "RESET_B".to_string()];
        let error = format!("{:#}", Netlist::new(&subckt, &inputs).unwrap_err());
        assert!(error.contains("sg13g2_dfrbp_1 is not combinational"), "{error}");
    }

    #[test]
    fn made_up_netlists() {
        // cross-coupled NAND2 latch
        let latch = "\
.subckt test_latch Q QB S R VDD VSS
MP0 Q S VDD VDD sg13_lv_pmos w=1u l=0.13u
MP1 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u
MN0 Q S n0 VSS sg13_lv_nmos w=1u l=0.13u
MN1 n0 QB VSS VSS sg13_lv_nmos w=1u l=0.13u
MP2 QB R VDD VDD sg13_lv_pmos w=1u l=0.13u
MP3 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
MN2 QB R n1 VSS sg13_lv_nmos w=1u l=0.13u
MN3 n1 Q VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
";
        let error = format!("{:#}", made_up(latch).unwrap_err());
        assert!(error.contains("not combinational") && error.contains("Q") && error.contains("QB"), "{error}");

        // an inverter whose output holds itself through a keeper gate
        let keeper = "\
.subckt test_keeper Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
MN1 Y Y VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends
";
        assert!(format!("{:#}", made_up(keeper).unwrap_err()).contains("not combinational"));

        // a gate that nothing drives, and a resistor
        let undriven = ".subckt test_undriven Y A VDD VSS\nMP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\nMN0 Y floating VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";
        assert!(format!("{:#}", made_up(undriven).unwrap_err()).contains("which no input, rail or channel drives"));
        let resistor = ".subckt test_res Y A VDD VSS\nMP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\nXR0 Y VSS x rppd w=1u l=1u\n.ends\n";
        assert!(format!("{:#}", made_up(resistor).unwrap_err()).contains("nMOS and pMOS transistors only"));

        // a transistor without its bulk
        let short = ".subckt test_short Y A VDD VSS\nMP0 Y A VDD sg13_lv_pmos w=1u l=0.13u\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";
        assert!(format!("{:#}", made_up(short).unwrap_err()).contains("has 3 nodes"));

        // pMOS on B and nMOS on A: both rails at A=1 B=0, neither at A=0 B=1
        let broken = ".subckt test_broken Y A B VDD VSS\nMP0 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";
        let netlist = made_up(broken).unwrap();
        let at = |a: bool, b: bool| netlist.levels(&BTreeMap::from([("A".to_string(), a), ("B".to_string(), b)]));
        assert!(format!("{:#}", at(true, false).unwrap_err()).contains("reaches both rails"));
        assert!(format!("{:#}", at(false, true).unwrap_err()).contains("floats"));
        assert!(!at(true, true).unwrap()["Y"]);
    }

    #[test]
    fn hand_tau_by_hand() {
        // 2.894 fF * 1.2 V / (1.0e-3 A/V^2 * (1.2 - 0.35)^2 V^2) = 3.4728e-15 / 7.225e-4 = 4.8066 ps
        let found = tau(2.894e-15, 1.2, 1.0e-3, 0.35).unwrap();
        assert!((found - 4.80664e-12).abs() < 1e-16, "{found:e}");
        assert!(tau(2.894e-15, 1.2, 1.0e-3, 1.2).is_err());
        assert!(tau(2.894e-15, 1.2, 1.0e-3, 1.1999).is_ok());
        assert!(tau(2.894e-15, 1.2, 0.0, 0.35).is_err());
        assert!(tau(0.0, 1.2, 1.0e-3, 0.35).is_err());
        assert!(tau(2.894e-15, 1.2, f64::NAN, 0.35).is_err());
    }
}
