// ============================================================================
// io.rs    walef io: the level shifters' supplies, logic and domain
// ============================================================================

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use anyhow::{anyhow, bail, Context, Result};

use crate::files;
use crate::cell::Edge;
use crate::fit::bench::{slot, Thresholds, OPTIONS};
use crate::fit::devices::{io_spice, Kind};
use crate::fit::domain::{self, DomainFile};
use crate::fit::prepare;
use crate::kit::{self, Corner, Kit, Subckt};
use crate::liberty::{Header, IoSupplies};
use crate::spice::driver;
use crate::spice::pool::{self, Pool, Request};
use crate::spice::wave::{self, Measure, Which};

const PS: f64 = 1e-12;

// ----------------------------------------------------------------------------
// Cells and corners
// ----------------------------------------------------------------------------

/// The kit's level shifters, from the core supply to the io supply.
pub const CELLS: [&str; 2] = ["sg13g2_LevelUp", "sg13g2_LevelUpInv"];

/// Supply ports of an io cell, and its signal pins.
const SUPPLIES: [&str; 3] = ["vdd", "iovdd", "vss"];
const INPUT: &str = "i";
const OUTPUT: &str = "o";

/// The io Liberty file whose header serves each core corner.
pub fn io_liberty(kit: &Kit, corner: &str) -> Result<PathBuf> {
    let name = match corner {
        "tt" => "sg13g2_io_typ_1p2V_3p3V_25C",
        "ss" => "sg13g2_io_slow_1p08V_3p0V_125C",
        "ff" => "sg13g2_io_fast_1p32V_3p6V_m40C",
        _ => bail!("no io header serves corner {corner}; the level shifters have tt, ss and ff"),
    };
    Ok(kit.root.join("libs.ref").join("sg13g2_io").join("lib").join(format!("{name}.lib")))
}

/// The io header's supplies must be the core corner's VDD and an io supply
/// above it, at the corner's own temperature.
pub fn check_supplies(supplies: &IoSupplies, header: &Header, corner: &Corner) -> Result<()> {
    if (supplies.vdd - corner.vdd).abs() > 1e-9 {
        bail!("{} maps vdd to {} V, where corner {} runs at {} V", header.library, supplies.vdd, corner.name, corner.vdd);
    }
    if supplies.vss != 0.0 {
        bail!("{} maps vss to {} V, not 0 V", header.library, supplies.vss);
    }
    if !(supplies.iovdd > supplies.vdd) {
        bail!("{} maps iovdd to {} V, not above vdd's {} V", header.library, supplies.iovdd, supplies.vdd);
    }
    let temperature = header.operating_conditions.temperature;
    if (temperature - corner.temp).abs() > 1e-9 {
        bail!("{} is at {temperature} °C, where corner {} runs at {} °C", header.library, corner.name, corner.temp);
    }
    Ok(())
}

/// A level shifter read from the io netlist, with its supplies and pins.
pub fn shifter(text: &str, cell: &str, source: &Path) -> Result<Subckt> {
    let found = kit::parse_subckt_with(text, cell, source, &SUPPLIES)?;
    for pin in [INPUT, OUTPUT] {
        if !found.ports.iter().any(|port| port == pin) {
            bail!("{}: {cell} has no pin {pin}; its ports are {}", source.display(), found.ports.join(" "));
        }
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// Logic
// ----------------------------------------------------------------------------

/// The deck of one level shifter: both corner libraries at the section, the
/// io netlist as the kit writes it, the three supplies and the input on a
/// source whose level each run sets.
fn deck(kit: &Kit, corner: &Corner, supplies: &IoSupplies, cell: &Subckt, source: &str, load: f64) -> Arc<Vec<String>> {
    let instance: Vec<String> = cell.ports.iter().map(|port| port.to_string()).collect();
    Arc::new(vec![
        format!("* walef io bench: {} at {}", cell.name, corner.section),
        format!(".lib {} {}", Kind::Lv.models(kit).display(), corner.section),
        format!(".lib {} {}", Kind::Hv.models(kit).display(), corner.section),
        format!(".temp {}", corner.temp),
        format!(".option {OPTIONS}"),
        format!(".include \"{}\"", io_spice(kit).display()),
        ".param level=0".into(),
        format!("vvdd vdd 0 {}", supplies.vdd),
        format!("viovdd iovdd 0 {}", supplies.iovdd),
        "vvss vss 0 0".into(),
        source.to_string(),
        format!("x1 {} {}", instance.join(" "), cell.name),
        format!("cload {OUTPUT} 0 {load:e}"),
        ".end".into(),
    ])
}

/// The input source of the operating points, whose level each run sets.
fn held_source() -> String {
    format!("vi {INPUT} 0 {{level}}")
}

fn op_request(circuit: &Arc<Vec<String>>, volts: f64) -> Request {
    let output = format!("v({OUTPUT})");
    Request {
        circuit: circuit.clone(),
        alter: vec![("level".into(), volts)],
        save: vec![output.clone()],
        analysis: "op".into(),
        stop: None,
        measures: vec![Measure::At { vector: output, time: None }],
    }
}

/// `i` or `!i` from the output at input 0 and 1; any other truth table is refused.
pub fn function(low: bool, high: bool) -> Result<&'static str> {
    match (low, high) {
        (false, true) => Ok(INPUT),
        (true, false) => Ok("!i"),
        _ => bail!("the output is {} for both input levels, so the cell shifts no signal", u8::from(low)),
    }
}

// ----------------------------------------------------------------------------
// Transients
// ----------------------------------------------------------------------------

/// The edge starts this long into a transient.
const START: f64 = 20e-12;
const STEP: f64 = 1e-12;
/// A transient stops once the output lies this share of the io supply from
/// its rail; one that reaches its planned end has not settled.
const STOP: f64 = 0.02;
/// Planned end of a transient past the input edge.
const SETTLE: f64 = 5e-9;

/// Crossing levels in volts of an arc whose input swings to `input_supply`
/// and whose output swings to `output_supply`: the input's trip point, the
/// output's, and the output's early and late slew levels.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Levels {
    pub input: f64,
    pub output: f64,
    pub early: f64,
    pub late: f64,
}

pub fn levels(thresholds: &Thresholds, in_edge: Edge, out_edge: Edge, input_supply: f64, output_supply: f64) -> Levels {
    let (ie, oe) = (slot(in_edge), slot(out_edge));
    let (lower, upper) = (thresholds.lower[oe] * output_supply, thresholds.upper[oe] * output_supply);
    let (early, late) = if out_edge == Edge::Rise { (lower, upper) } else { (upper, lower) };
    Levels { input: thresholds.input[ie] * input_supply, output: thresholds.output[oe] * output_supply, early, late }
}

/// One input edge of a level shifter: the driver edge of Liberty slew `slew`
/// between 0 and VDD, into `load` at the output.
pub struct Point {
    pub in_edge: Edge,
    pub out_edge: Edge,
    pub slew: f64,
    pub load: f64,
}

/// The input source of one transient and the time at which its edge ends.
fn edge_source(shape: &driver::Shape, thresholds: &Thresholds, supplies: &IoSupplies, point: &Point) -> (String, f64) {
    let scale = thresholds.scale(shape, point.slew, point.in_edge);
    let (from, to) = if point.in_edge == Edge::Rise { (0.0, supplies.vdd) } else { (supplies.vdd, 0.0) };
    (format!("vi {INPUT} 0 {}", shape.pwl(START, scale, from, to)), START + scale * shape.span())
}

fn tran_request(circuit: &Arc<Vec<String>>, levels: &Levels, supplies: &IoSupplies, point: &Point, end: f64) -> Request {
    let cross = |vector: &str, level: f64, edge: Edge| Measure::Cross { vector: format!("v({vector})"), level, edge, which: Which::First, from: 0.0, to: end };
    let stop = match point.out_edge {
        Edge::Rise => format!("v({OUTPUT}) > {:.6e}", (1.0 - STOP) * supplies.iovdd),
        Edge::Fall => format!("v({OUTPUT}) < {:.6e}", STOP * supplies.iovdd),
    };
    Request {
        circuit: circuit.clone(),
        alter: Vec::new(),
        save: vec![format!("v({INPUT})"), format!("v({OUTPUT})")],
        analysis: format!("tran {STEP:e} {end:e} 0 {STEP:e}"),
        stop: Some(stop),
        measures: vec![
            cross(INPUT, levels.input, point.in_edge),
            cross(OUTPUT, levels.output, point.out_edge),
            cross(OUTPUT, levels.early, point.out_edge),
            cross(OUTPUT, levels.late, point.out_edge),
            Measure::At { vector: format!("v({OUTPUT})"), time: None },
            Measure::end(),
        ],
    }
}

/// Delay and output slew of a transient from its measures, seconds. The run
/// must have stopped with the output within STOP of its rail.
pub fn decode(values: &[f64], supplies: &IoSupplies, point: &Point, derate: f64, end: f64) -> Result<(f64, f64)> {
    let [t_in, t_out, early, late, level, ended] = values else {
        bail!("a level shifter run gave {} values, not 6", values.len());
    };
    let rail = if point.out_edge == Edge::Rise { supplies.iovdd } else { 0.0 };
    if wave::ran_to_end(*ended, end)? || (level - rail).abs() > STOP * supplies.iovdd {
        bail!("the output had not settled: {level:.4} V at {:.1} ps against the rail at {rail} V", ended / PS);
    }
    let slew = (late - early) / derate;
    if !(slew > 0.0) {
        bail!("the output slew {slew:e} s is not positive");
    }
    Ok((t_out - t_in, slew))
}

// ----------------------------------------------------------------------------
// Domain
// ----------------------------------------------------------------------------

/// The level shifter's slew axis: the core domain's 20 to 80 % slews as
/// slews between the io header's thresholds of the same driver edge.
pub fn slews(core: &DomainFile, shape: &driver::Shape, core_progress: (f64, f64), io_progress: (f64, f64)) -> [f64; 3] {
    let converted = shape.convert_slews(&[core.slew_min, core.s_ref, core.slew_max], core_progress, io_progress);
    [converted[0], converted[1], converted[2]]
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

pub struct Shifter {
    pub cell: String,
    pub area: f64,
    pub function: &'static str,
    /// Output volts at input 0 and at VDD.
    pub output: [f64; 2],
    /// Delay and output slew for a rising and a falling input, seconds.
    pub edges: [(f64, f64); 2],
}

/// The load of the first transients, that of architecture section 4.9's review run.
pub const LOAD: f64 = 20e-15;

fn report(corner: &Corner, header: &Header, supplies: &IoSupplies, thresholds: &Thresholds, ratio: f64, axis: [f64; 3], core: &DomainFile, shifters: &[Shifter]) -> String {
    let mut text = format!(
        "walef io at {}: the level shifters of sg13g2_io.spi under {} ({} and {} at {})\n\n",
        corner.name,
        header.library,
        Kind::Lv.name(),
        Kind::Hv.name(),
        corner.section
    );
    let _ = writeln!(text, "supplies    vdd {} V, iovdd {} V, vss {} V, {} °C", supplies.vdd, supplies.iovdd, supplies.vss, corner.temp);
    let _ = writeln!(
        text,
        "thresholds  input {} %, output {} % of each pin's own supply, slews {} % to {} % (rise), {} % to {} % (fall)",
        100.0 * thresholds.input[0],
        100.0 * thresholds.output[0],
        100.0 * thresholds.lower[0],
        100.0 * thresholds.upper[0],
        100.0 * thresholds.lower[1],
        100.0 * thresholds.upper[1]
    );
    let _ = writeln!(
        text,
        "slew axis   {:.2} ps to {:.2} ps, s_ref {:.2} ps: the core domain's {:.2} ps to {:.2} ps (s_ref {:.2} ps) times the driver edge's ratio {:.4}",
        axis[0] / PS,
        axis[2] / PS,
        axis[1] / PS,
        core.slew_min / PS,
        core.slew_max / PS,
        core.s_ref / PS,
        ratio
    );
    let _ = writeln!(text, "\ncell               function  area (µm², GDS)  o at i = 0 (V)  o at i = vdd (V)");
    for shifter in shifters {
        let _ = writeln!(
            text,
            "{:<17}  {:<8}  {:>15.4}  {:>14.4}  {:>16.4}",
            shifter.cell, shifter.function, shifter.area, shifter.output[0], shifter.output[1]
        );
    }
    let _ = writeln!(
        text,
        "\nOne transient each input edge, driven by the driver edge at s_ref on the slew axis above into {:.0} fF, \
         delay from 50 % of vdd at i to 50 % of iovdd at o, slew between the thresholds of iovdd. Not a fit, and not gated.\n",
        LOAD / 1e-15
    );
    let _ = writeln!(text, "cell               input  output  delay (ps)  output slew (ps)");
    for shifter in shifters {
        for (edge, (delay, slew)) in Edge::BOTH.iter().zip(&shifter.edges) {
            let out_edge = if shifter.function == INPUT { *edge } else { edge.other() };
            let _ = writeln!(text, "{:<17}  {:<5}  {:<6}  {:>10.2}  {:>16.2}", shifter.cell, edge.name(), out_edge.name(), delay / PS, slew / PS);
        }
    }
    text
}

pub fn run(kit_name: &str, build: &Path, corner_name: &str, jobs: Option<usize>) -> Result<()> {
    let kit = Kit::open(kit_name)?;
    let corner = kit::corner(corner_name)?;

    // header and supplies
    let path = io_liberty(&kit, corner.name)?;
    let header = Header::read(&path)?;
    let supplies = header.io_supplies().with_context(|| path.display().to_string())?;
    check_supplies(&supplies, &header, corner)?;
    let thresholds = prepare::thresholds(&header);

    // cells and areas
    let netlist = io_spice(&kit);
    let text = fs::read_to_string(&netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    let areas = fs::read_to_string(kit::IO_AREA).with_context(|| format!("cannot read {}", kit::IO_AREA))?;
    let cells: Vec<Subckt> = CELLS.iter().map(|cell| shifter(&text, cell, &netlist)).collect::<Result<_>>()?;

    // slew axis from the core domain and the driver edge
    let core_path = domain::committed(corner.name);
    let core = DomainFile::read(&core_path)?;
    let shape = driver::committed()?;
    let core_progress = prepare::thresholds(&Header::read(&kit.liberty(corner))?).progress(Edge::Rise);
    let io_progress = thresholds.progress(Edge::Rise);
    let ratio = shape.interval_ratio(core_progress, io_progress);
    let axis = slews(&core, &shape, core_progress, io_progress);

    // logic by operating points
    let folder = build.join("io").join(corner.name);
    fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let jobs = pool::jobs(jobs)?.min(2 * CELLS.len());
    let pool = Pool::new(&folder.join("run"), jobs, &kit.spiceinit())?;
    let mut requests = Vec::new();
    for cell in &cells {
        let circuit = deck(&kit, corner, &supplies, cell, &held_source(), 1e-15);
        requests.push(op_request(&circuit, 0.0));
        requests.push(op_request(&circuit, supplies.vdd));
    }
    let outcomes = pool.run(&requests, "io logic");
    let mut found = Vec::new();
    for (cell, pair) in cells.iter().zip(outcomes.chunks(2)) {
        let mut output = [0.0; 2];
        for (at, outcome) in pair.iter().enumerate() {
            let values = outcome.as_ref().map_err(|reason| anyhow!("operating point of {} failed: {reason}", cell.name))?;
            output[at] = *values.first().ok_or_else(|| anyhow!("operating point of {} gave no output", cell.name))?;
        }
        let levels = [prepare::logic_level(output[0], supplies.iovdd)?, prepare::logic_level(output[1], supplies.iovdd)?];
        let function = function(levels[0], levels[1]).with_context(|| format!("{} at {}", cell.name, corner.name))?;
        let area = kit::io_area(&areas, &cell.name, kit::IO_AREA)?;
        found.push((cell, Shifter { cell: cell.name.clone(), area, function, output, edges: [(0.0, 0.0); 2] }));
    }

    // one transient each cell and input edge at s_ref into LOAD
    let mut planned = Vec::new();
    for (cell, shifter) in &found {
        for in_edge in Edge::BOTH {
            let out_edge = if shifter.function == INPUT { in_edge } else { in_edge.other() };
            let point = Point { in_edge, out_edge, slew: axis[1], load: LOAD };
            let (source, edge_end) = edge_source(&shape, &thresholds, &supplies, &point);
            let end = edge_end + SETTLE;
            let circuit = deck(&kit, corner, &supplies, cell, &source, point.load);
            let levels = levels(&thresholds, in_edge, out_edge, supplies.vdd, supplies.iovdd);
            planned.push((tran_request(&circuit, &levels, &supplies, &point, end), point, end));
        }
    }
    let requests: Vec<Request> = planned.iter().map(|(request, _, _)| request.clone()).collect();
    let outcomes = pool.run(&requests, "io transients");
    for ((index, (_, point, end)), outcome) in planned.iter().enumerate().zip(outcomes) {
        let shifter = &mut found[index / 2].1;
        let at = || format!("{} input {}", shifter.cell, point.in_edge.name());
        let values = outcome.map_err(|reason| anyhow!("{} failed: {reason}", at()))?;
        shifter.edges[index % 2] = decode(&values, &supplies, point, thresholds.derate, *end).with_context(at)?;
    }
    let shifters: Vec<Shifter> = found.into_iter().map(|(_, shifter)| shifter).collect();

    let text = report(corner, &header, &supplies, &thresholds, ratio, axis, &core, &shifters);
    files::write(&folder.join("io.md"), &text)?;
    print!("{text}");
    eprintln!("walef: wrote {}", folder.join("io.md").display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn function_from_two_levels() {
        assert_eq!(function(false, true).unwrap(), "i");
        assert_eq!(function(true, false).unwrap(), "!i");
        assert!(function(true, true).unwrap_err().to_string().contains("output is 1 for both"));
        assert!(function(false, false).unwrap_err().to_string().contains("output is 0 for both"));
    }

    fn header_at(library: &str, temperature: f64) -> Header {
        let mut header = crate::liberty::writer::tests::header();
        header.library = library.into();
        header.operating_conditions.temperature = temperature;
        header
    }

    #[test]
    fn supplies_of_the_corner() {
        let tt = kit::corner("tt").unwrap();
        let header = header_at("io_tt", 25.0);
        let good = IoSupplies { vdd: 1.2, iovdd: 3.3, vss: 0.0 };
        assert!(check_supplies(&good, &header, tt).is_ok());
        let error = check_supplies(&IoSupplies { vdd: 1.5, ..good }, &header, tt).unwrap_err().to_string();
        assert!(error.contains("maps vdd to 1.5 V, where corner tt runs at 1.2 V"), "{error}");
        assert!(check_supplies(&IoSupplies { iovdd: 1.2, ..good }, &header, tt).unwrap_err().to_string().contains("not above"));
        assert!(check_supplies(&IoSupplies { vss: 0.1, ..good }, &header, tt).is_err());
        assert!(check_supplies(&good, &header_at("io_tt", 125.0), tt).unwrap_err().to_string().contains("125 °C"));
    }

    #[test]
    fn shifter_needs_its_pins_and_supplies() {
        let source = Path::new("io.spi");
        let text = ".subckt shifter vdd iovdd vss i o\nXn o i vss vss sg13_hv_nmos l=0.45um w=1.9um\n.ends shifter\n";
        assert_eq!(shifter(text, "shifter", source).unwrap().ports, ["vdd", "iovdd", "vss", "i", "o"]);
        let no_io = text.replace("vdd iovdd vss", "vdd vss");
        assert!(shifter(&no_io, "shifter", source).unwrap_err().to_string().contains("has no iovdd port"));
        let no_output = text.replace("vss i o\n", "vss i z\n");
        assert!(shifter(&no_output, "shifter", source).unwrap_err().to_string().contains("has no pin o"));
    }

    // A made-up edge whose 10 to 90 % interval is 5/3 of its 20 to 80 % one
    // takes a core axis of 10 ps (s_ref 40 ps) to 400 ps to 16.67 ps, 66.67 ps
    // and 666.67 ps.
    #[test]
    fn slew_axis_converted_at_both_ends() {
        let edge = driver::Shape::new(vec![[0.0, 0.0], [1.0, 0.1], [2.0, 0.2], [5.0, 0.8], [6.0, 0.9], [8.0, 1.0]], "test").unwrap();
        let core = DomainFile::read(&domain::committed("tt")).unwrap();
        let made = DomainFile { slew_min: 10e-12, s_ref: 40e-12, slew_max: 400e-12, ..core };
        let axis = slews(&made, &edge, (0.2, 0.8), (0.1, 0.9));
        for (found, wanted) in axis.iter().zip([16.6667e-12, 66.6667e-12, 666.667e-12]) {
            assert!((found - wanted).abs() < 1e-15, "{axis:?}");
        }
    }

    #[test]
    fn io_headers_of_the_corners() {
        let kit = Kit::open(kit::KIT).unwrap_or_else(|error| panic!("this test reads the kit's io headers: {error:#}"));
        for name in ["tt", "ss", "ff"] {
            let corner = kit::corner(name).unwrap();
            let header = Header::read(&io_liberty(&kit, name).unwrap()).unwrap();
            check_supplies(&header.io_supplies().unwrap(), &header, corner).unwrap();
        }
        assert!(io_liberty(&kit, "nokit_corner").is_err());
    }

    // Made-up crossings: the input crosses 0.6 V at 20 ps, the output 1.65 V
    // at 150 ps, 2.97 V at 110 ps and 0.33 V at 190 ps, a falling output of a
    // 1.2 V to 3.3 V shifter: 130 ps of delay and an 80 ps slew.
    #[test]
    fn delay_between_two_supplies() {
        let thresholds = Thresholds { input: [0.5, 0.5], output: [0.5, 0.5], lower: [0.1, 0.1], upper: [0.9, 0.9], derate: 1.0 };
        let supplies = IoSupplies { vdd: 1.2, iovdd: 3.3, vss: 0.0 };
        let found = levels(&thresholds, Edge::Rise, Edge::Fall, supplies.vdd, supplies.iovdd);
        assert_eq!((found.input, found.output), (0.6, 1.65));
        assert!((found.early - 2.97).abs() < 1e-12 && (found.late - 0.33).abs() < 1e-12, "{found:?}");
        let rising = levels(&thresholds, Edge::Fall, Edge::Rise, supplies.vdd, supplies.iovdd);
        assert!((rising.early - 0.33).abs() < 1e-12 && (rising.late - 2.97).abs() < 1e-12, "{rising:?}");

        let point = Point { in_edge: Edge::Rise, out_edge: Edge::Fall, slew: 40e-12, load: LOAD };
        let end = 2e-9;
        let values = [20e-12, 150e-12, 110e-12, 190e-12, 0.01, 400e-12];
        let (delay, slew) = decode(&values, &supplies, &point, 1.0, end).unwrap();
        assert!((delay - 130e-12).abs() < 1e-18 && (slew - 80e-12).abs() < 1e-18, "{delay:e} {slew:e}");

        // unsettled, run to its end, or garbled
        let mut high = values;
        high[4] = 0.2;
        assert!(decode(&high, &supplies, &point, 1.0, end).unwrap_err().to_string().contains("not settled"));
        let mut ended = values;
        ended[5] = end;
        assert!(decode(&ended, &supplies, &point, 1.0, end).is_err());
        assert!(decode(&values[..5], &supplies, &point, 1.0, end).is_err());
    }

    /// One transient of LevelUp at tt in the engine against a deck written
    /// here and run by ngspice -b, within 0.5 ps of delay.
    #[test]
    fn one_transient_against_ngspice_batch() {
        let kit = Kit::open(kit::KIT).unwrap_or_else(|error| panic!("this test runs the kit's io netlist: {error:#}"));
        let corner = kit::corner("tt").unwrap();
        let supplies = IoSupplies { vdd: 1.2, iovdd: 3.3, vss: 0.0 };
        let thresholds = Thresholds { input: [0.5, 0.5], output: [0.5, 0.5], lower: [0.1, 0.1], upper: [0.9, 0.9], derate: 1.0 };
        let text = fs::read_to_string(io_spice(&kit)).unwrap();
        let cell = shifter(&text, "sg13g2_LevelUp", &io_spice(&kit)).unwrap();
        let shape = driver::committed().unwrap();
        let point = Point { in_edge: Edge::Rise, out_edge: Edge::Rise, slew: 70e-12, load: LOAD };
        let (source, edge_end) = edge_source(&shape, &thresholds, &supplies, &point);
        let end = edge_end + SETTLE;
        let circuit = deck(&kit, corner, &supplies, &cell, &source, point.load);
        let levels = levels(&thresholds, point.in_edge, point.out_edge, supplies.vdd, supplies.iovdd);

        let scratch = crate::files::Scratch::new("io");
        let pool = Pool::for_tests(&scratch.0.join("run"), 1, &kit.spiceinit()).unwrap();
        let outcome = pool.run(&[tran_request(&circuit, &levels, &supplies, &point, end)], "io test").remove(0).unwrap();
        let (delay, _) = decode(&outcome, &supplies, &point, 1.0, end).unwrap();

        // the deck of the same circuit with its own measures
        let folder = scratch.0.join("batch");
        crate::spice::batch::run_folder(&folder, &kit).unwrap();
        let mut lines: Vec<String> = circuit.iter().filter(|line| !line.eq_ignore_ascii_case(".end")).cloned().collect();
        lines.extend([
            ".control".to_string(),
            "set num_threads=1".into(),
            format!("tran 0.1p {end:e}"),
            "meas tran delay trig v(i) val=0.6 rise=1 targ v(o) val=1.65 rise=1".into(),
            ".endc".into(),
            ".end".into(),
        ]);
        let output = crate::spice::batch::batch(&folder, "levelup", &(lines.join("\n") + "\n")).unwrap();
        let second = crate::spice::batch::measured(&output, "delay").unwrap();
        assert!((delay - second).abs() < 0.5e-12, "{delay:e} s in the engine, {second:e} s in ngspice -b");
        assert!(delay > 300e-12 && delay < 1e-9, "{delay:e}");
    }
}
