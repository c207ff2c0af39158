// ============================================================================
// prepare.rs    cells made ready to run: benches, logic and pin capacitance
// ============================================================================

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{Arc, Edge, Grid, HandG, HandTau, InputPin, OutputPin, REFERENCE};
use crate::fit::bench::{ArcRun, Bench, Charge, Thresholds};
use crate::fit::hand::Netlist;
use crate::kit::{classify_ports, Corner, Kit};
use crate::liberty::Header;
use crate::logic::{self, TruthTable};
use crate::spice::driver::Shape;
use crate::spice::pool::Pool;

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Electrical effort at which pin capacitance and s_ref are taken.
pub const H_REF: f64 = 4.0;
pub const FIRST_SLEW: f64 = 40e-12;
const FIRST_C_IN: f64 = 2e-15;

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

pub struct Cell {
    pub name: String,
    pub area: f64,
    pub bench: Bench,
    pub outputs: Vec<OutputPin>,
    pub arcs: Vec<Arc>,
    pub pins: Vec<InputPin>,
    pub grid: Grid,
    /// The gate network that hand g is taken from; a level shifter has none.
    pub netlist: Option<Netlist>,
    /// Drawn gate width on each input, nMOS and pMOS together (metres).
    pub gate_width: BTreeMap<String, f64>,
    /// Hand g of each arc by output edge, in the order of arcs.
    pub hand_g: Vec<BTreeMap<Edge, HandG>>,
    pub hand_tau: Option<HandTau>,
}

pub fn thresholds(header: &Header) -> Thresholds {
    let pair = |get: fn(&Header, Edge) -> f64| [get(header, Edge::Rise), get(header, Edge::Fall)];
    Thresholds {
        input: pair(Header::input_threshold),
        output: pair(Header::output_threshold),
        lower: pair(Header::slew_lower),
        upper: pair(Header::slew_upper),
        derate: header.slew_derate_from_library,
    }
}

/// The reference inverter is fitted with every list, as tau and s_ref come from it.
pub fn with_reference(mut names: Vec<String>) -> Vec<String> {
    if !names.iter().any(|name| name == REFERENCE) {
        eprintln!("walef: adding {REFERENCE}, the reference for tau and s_ref");
        names.insert(0, REFERENCE.to_string());
    }
    names
}

/// Every cell with a bench whose inputs are driven by `shape`.
pub fn prepare_all(kit: &Kit, corner: &Corner, names: &[String], shape: &Shape) -> Result<Vec<Cell>> {
    let header = Header::read(&kit.liberty(corner))?;
    names.iter().map(|name| prepare(kit, corner, name, thresholds(&header), shape)).collect()
}

pub fn prepare(kit: &Kit, corner: &Corner, name: &str, thresholds: Thresholds, shape: &Shape) -> Result<Cell> {
    let subckt = kit.subckt(name)?;
    let area = kit.area(name)?;
    let (inputs, outputs) = classify_ports(&subckt)?;
    let netlist = Netlist::new(&subckt, &inputs)?;
    let gate_width = inputs.iter().map(|pin| (pin.clone(), 1e-6 * netlist.gate_width(pin))).collect();
    let bench = Bench::new(&subckt, &inputs, &outputs, corner, &kit.models().display().to_string(), thresholds, shape)?;
    Ok(Cell::new(name, area, bench, Some(netlist), gate_width))
}

impl Cell {
    /// A cell ready for its logic runs, with no arcs, pins or grid yet.
    pub fn new(name: &str, area: f64, bench: Bench, netlist: Option<Netlist>, gate_width: BTreeMap<String, f64>) -> Cell {
        Cell {
            name: name.to_string(),
            area,
            bench,
            outputs: Vec::new(),
            arcs: Vec::new(),
            pins: Vec::new(),
            grid: Grid { slew: Vec::new(), h: Vec::new() },
            netlist,
            gate_width,
            hand_g: Vec::new(),
            hand_tau: None,
        }
    }
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

/// An arc point to run: cell, arc, input slew and load.
pub struct Job<'a> {
    pub cell: &'a Cell,
    pub arc: &'a Arc,
    pub slew: f64,
    pub load: f64,
}

/// Each point is two runs, one input edge each from its own DC state.
pub fn arc_runs(pool: &Pool, jobs: &[Job], label: &str, charge: Charge) -> Result<Vec<Result<ArcRun, String>>> {
    let mut requests = Vec::new();
    for job in jobs {
        for edge in Edge::BOTH {
            requests.push(job.cell.bench.arc_request(job.arc, job.slew, job.load, edge, charge)?);
        }
    }
    let outcomes = pool.run(&requests, label);
    let mut decoded = jobs.iter().flat_map(|job| Edge::BOTH.map(|edge| (job, edge))).zip(outcomes).map(|((job, edge), outcome)| {
        outcome.map_err(|reason| anyhow!(reason)).and_then(|values| job.cell.bench.decode_arc(job.arc, edge, charge, job.slew, &values))
    });
    let mut runs = Vec::new();
    while let (Some(first), Some(second)) = (decoded.next(), decoded.next()) {
        let run = first.and_then(|first| first.merge(second?));
        runs.push(run.map_err(|error| format!("{error:#}")));
    }
    Ok(runs)
}

/// Runs that a later step can't do without: any failure stops the fit.
pub fn required(runs: Vec<Result<ArcRun, String>>, jobs: &[Job], what: &str) -> Result<Vec<ArcRun>> {
    runs.into_iter()
        .zip(jobs)
        .map(|(run, job)| {
            run.map_err(|reason| {
                anyhow!("{what} of {} {} failed: {reason}", job.cell.name, job.arc.label())
            })
        })
        .collect()
}

pub fn mean_slew(run: &ArcRun) -> f64 {
    run.out_slew.values().sum::<f64>() / run.out_slew.len() as f64
}

pub fn pin_of<'a>(cell: &'a Cell, name: &str) -> Result<&'a InputPin> {
    cell.pins.iter().find(|pin| pin.name == name).ok_or_else(|| anyhow!("{} has no input {name}", cell.name))
}

// ----------------------------------------------------------------------------
// Logic
// ----------------------------------------------------------------------------

/// An output must settle within 10 % of a rail; 1 above half the supply.
pub fn logic_level(volts: f64, vdd: f64) -> Result<bool> {
    if !volts.is_finite() || (volts > 0.1 * vdd && volts < 0.9 * vdd) {
        bail!("sits at {volts:.3} V, not within 10 % of a rail");
    }
    Ok(volts > 0.5 * vdd)
}

pub fn find_logic(pool: &Pool, cells: &mut [Cell]) -> Result<()> {
    let mut requests = Vec::new();
    let mut owners = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        for vector in 0..1usize << cell.bench.inputs.len() {
            requests.push(cell.bench.op_request(&logic::levels(&cell.bench.inputs, vector)));
            owners.push((index, vector));
        }
    }
    let outcomes = pool.run(&requests, "logic");

    let mut rows: Vec<Vec<Vec<bool>>> =
        cells.iter().map(|cell| vec![Vec::new(); 1 << cell.bench.inputs.len()]).collect();
    for ((index, vector), outcome) in owners.into_iter().zip(outcomes) {
        let cell = &cells[index];
        let volts = outcome.map_err(|reason| anyhow!("operating point of {} failed: {reason}", cell.name))?;
        for (pin, &value) in cell.bench.outputs.iter().zip(&volts) {
            let level = logic_level(value, cell.bench.output_swing).with_context(|| {
                format!("{} output {pin} for inputs {:?}", cell.name, logic::levels(&cell.bench.inputs, vector))
            })?;
            rows[index][vector].push(level);
        }
    }

    for (cell, rows) in cells.iter_mut().zip(rows) {
        let table = TruthTable::new(cell.bench.inputs.clone(), cell.bench.outputs.clone(), rows)?;
        cell.outputs = cell
            .bench
            .outputs
            .iter()
            .map(|pin| Ok(OutputPin { name: pin.clone(), function: logic::function(&table, pin)? }))
            .collect::<Result<_>>()?;
        cell.arcs = logic::arcs(&table).with_context(|| format!("cell {}", cell.name))?;
        let functions: Vec<String> = cell.outputs.iter().map(|pin| format!("{} = {}", pin.name, pin.function)).collect();
        eprintln!("walef: {}: {}, {} arcs", cell.name, functions.join(", "), cell.arcs.len());
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Pin capacitance
// ----------------------------------------------------------------------------

/// C_in by the charge over the swing, rise and fall, at load H_REF * C_in.
pub fn measure_pins(pool: &Pool, cells: &mut [Cell], slew: f64, guess: f64) -> Result<()> {
    let mut estimates: Vec<Vec<f64>> = cells.iter().map(|cell| vec![guess; cell.bench.inputs.len()]).collect();
    let mut found: Vec<Vec<InputPin>> = Vec::new();
    for round in 0..2 {
        let mut jobs = Vec::new();
        for (index, cell) in cells.iter().enumerate() {
            for (pin_index, pin) in cell.bench.inputs.iter().enumerate() {
                let arc = cell
                    .arcs
                    .iter()
                    .find(|arc| &arc.input == pin)
                    .ok_or_else(|| anyhow!("{} input {pin} has no arc", cell.name))?;
                jobs.push(Job { cell, arc, slew, load: H_REF * estimates[index][pin_index] });
            }
        }
        let runs = required(arc_runs(pool, &jobs, &format!("pin capacitance, round {}", round + 1), Charge::Counted)?, &jobs, "pin capacitance")?;
        found = cells.iter().map(|_| Vec::new()).collect();
        let mut at = 0;
        for (index, cell) in cells.iter().enumerate() {
            for pin_index in 0..cell.bench.inputs.len() {
                let run = &runs[at];
                at += 1;
                let swing = cell.bench.vdd;
                let pin = InputPin {
                    name: cell.bench.inputs[pin_index].clone(),
                    rise_capacitance: run.charge[&Edge::Rise].abs() / swing,
                    fall_capacitance: run.charge[&Edge::Fall].abs() / swing,
                };
                estimates[index][pin_index] = pin.c_in();
                found[index].push(pin);
            }
        }
    }
    for (cell, pins) in cells.iter_mut().zip(found) {
        cell.pins = pins;
    }
    Ok(())
}

/// Pins of the reference inverter at the first slew; its C_in is the first
/// guess of every pin's load.
pub fn reference_pins(pool: &Pool, cells: &mut [Cell]) -> Result<usize> {
    let reference = cells
        .iter()
        .position(|cell| cell.name == REFERENCE)
        .ok_or_else(|| anyhow!("the cell list lacks {REFERENCE}, the reference for tau and s_ref"))?;
    // The guess is taken with a ramp, as the domain step takes it before the
    // driver edge is known, so that the fit loads every pin as the domain did.
    let cell = &mut cells[reference];
    let shape = cell.bench.shape.clone();
    cell.bench.drive(&Shape::ramp())?;
    measure_pins(pool, std::slice::from_mut(cell), FIRST_SLEW, FIRST_C_IN)?;
    cell.bench.drive(&shape)?;
    Ok(reference)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn logic_levels_near_the_rails() {
        assert!(!logic_level(0.119, 1.2).unwrap());
        assert!(logic_level(1.081, 1.2).unwrap());
        assert!(logic_level(0.121, 1.2).is_err());
        assert!(logic_level(1.079, 1.2).is_err());
        assert!(logic_level(f64::NAN, 1.2).is_err());
    }
}
