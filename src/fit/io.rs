// ============================================================================
// io.rs    walef io: the level shifters' fit and two-supply Liberty
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cell::{Domain, Edge, FitFile, Grid, REFERENCE};
use crate::files;
use crate::fit::bench::{Bench, Supplies, Thresholds};
use crate::fit::characterise::{self, drawn_points};
use crate::fit::devices::{self, io_spice, Kind};
use crate::fit::domain::{self, DomainFile};
use crate::fit::effort;
use crate::fit::forms::geometric;
use crate::fit::hand;
use crate::fit::misses;
use crate::fit::prepare::{self, Cell};
use crate::kit::{self, Corner, Kit, Subckt};
use crate::liberty::writer::{cell_library, DriverWaveform, NoAcceptedArc, Power};
use crate::liberty::{merge, Header, IoSupplies};
use crate::model_file::{self, ModelFile};
use crate::spice::driver;
use crate::spice::pool::{self, Pool};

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
// Settings
// ----------------------------------------------------------------------------

/// Points a lattice axis, as walef fit starts.
const LATTICE: usize = 8;
/// Most ngspice runs of the fit of both cells at one corner.
pub const BUDGET: usize = 3000;
/// Settle time after the input edge. The runs stop once the output is
/// settled, so only a run that fails takes it whole.
const SETTLE: f64 = 5e-9;
/// First guess of a pin's capacitance, which sets the load of the first
/// round of the pin charge.
const FIRST_C_IN: f64 = 20e-15;

// ----------------------------------------------------------------------------
// Domain
// ----------------------------------------------------------------------------

/// The level shifters' domain at a corner: h on their own C_in, and the
/// core domain's slews converted to the io header's slew thresholds.
#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct IoDomain {
    pub corner: String,
    pub section: String,
    pub vdd: f64,
    pub iovdd: f64,
    pub temp: f64,
    pub cells: Vec<String>,
    pub core_domain: String,
    /// The driver edge's 10 to 90 % interval over its 20 to 80 % one.
    pub ratio: f64,
    pub s_ref: f64,
    pub h_min: f64,
    pub h_max: f64,
    pub slew_min: f64,
    pub slew_max: f64,
}

impl IoDomain {
    pub fn domain(&self) -> Domain {
        Domain { h_min: self.h_min, h_max: self.h_max, slew_min: self.slew_min, slew_max: self.slew_max, s_ref: self.s_ref }
    }

    /// Floats in Rust's shortest exact form, so that the fit reads back the
    /// numbers that were found.
    pub fn text(&self, command: &str) -> String {
        let ps = |seconds: f64| format!("{:.2} ps", seconds * 1e12);
        let cells: Vec<String> = self.cells.iter().map(|cell| format!("    \"{cell}\",")).collect();
        format!(
            "# generated by {}: {command}; do not edit\n\
             # The level shifters' domain: h on their own C_in, and the slews of\n\
             # {} between the io header's slew thresholds, by the driver edge's ratio.\n\
             \n\
             corner      = \"{}\"\n\
             section     = \"{}\"\n\
             vdd         = {:?}\n\
             iovdd       = {:?}\n\
             temp        = {:?}\n\
             cells       = [\n{}\n]\n\
             core_domain = \"{}\"\n\
             ratio       = {:?}\n\
             \n\
             s_ref       = {:?}    # {}\n\
             h_min       = {:?}\n\
             h_max       = {:?}\n\
             slew_min    = {:?}    # {}\n\
             slew_max    = {:?}    # {}\n",
            files::generator(),
            self.core_domain,
            self.corner,
            self.section,
            self.vdd,
            self.iovdd,
            self.temp,
            cells.join("\n"),
            self.core_domain,
            self.ratio,
            self.s_ref,
            ps(self.s_ref),
            self.h_min,
            self.h_max,
            self.slew_min,
            ps(self.slew_min),
            self.slew_max,
            ps(self.slew_max),
        )
    }

    pub fn parse(text: &str, source: &str) -> Result<IoDomain> {
        let file: IoDomain = toml::from_str(text).map_err(|error| anyhow!("io domain file {source} is garbled: {error}"))?;
        let positive = [file.s_ref, file.h_min, file.h_max, file.slew_min, file.slew_max, file.ratio];
        if positive.iter().any(|value| !(value.is_finite() && *value > 0.0)) {
            bail!("io domain file {source} holds a figure that is not a positive number");
        }
        if !(file.h_min < file.h_max && file.slew_min < file.s_ref && file.s_ref < file.slew_max) {
            bail!("io domain file {source} is out of order: h {} to {}, slews {:e} < {:e} < {:e} s are needed", file.h_min, file.h_max, file.slew_min, file.s_ref, file.slew_max);
        }
        Ok(file)
    }
}

/// The committed io domain file of a corner.
pub fn committed_domain(corner: &str) -> PathBuf {
    PathBuf::from("domains").join(format!("io_{corner}.toml"))
}

/// The level shifter's slew axis: the core domain's 20 to 80 % slews as
/// slews between the io header's thresholds of the same driver edge.
pub fn slews(core: &DomainFile, shape: &driver::Shape, core_progress: (f64, f64), io_progress: (f64, f64)) -> [f64; 3] {
    let converted = shape.convert_slews(&[core.slew_min, core.s_ref, core.slew_max], core_progress, io_progress);
    [converted[0], converted[1], converted[2]]
}

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

pub fn folder(build: &Path, corner: &str) -> PathBuf {
    build.join("io").join(corner)
}

pub fn library_name(corner: &str) -> String {
    format!("walef_sg13g2_io_{corner}")
}

/// The committed model file of the level shifters at a corner.
pub fn committed_model(corner: &str) -> PathBuf {
    PathBuf::from("lib").join("model").join(format!("io_{corner}.json"))
}

/// The pending row of a level shifter left out of a corner's library.
pub fn pending_key(cell: &str, corner: &str) -> String {
    format!("walef_io:liberty:{cell}/{corner}/present")
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

fn prepare_cell(kit: &Kit, corner: &Corner, iovdd: f64, thresholds: Thresholds, shape: &driver::Shape, subckt: &Subckt, area: f64) -> Result<Cell> {
    let inputs = vec![INPUT.to_string()];
    let outputs = vec![OUTPUT.to_string()];
    let lv = Kind::Lv.models(kit).display().to_string();
    let hv = Kind::Hv.models(kit).display().to_string();
    let supplies = Supplies::Io { lv: &lv, hv: &hv, iovdd };
    let mut bench = Bench::with_supplies(subckt, &inputs, &outputs, corner, &supplies, thresholds, shape)?;
    bench.set_settle(SETTLE);
    // The cross-coupled pair is no gate network of hand g, so only the gate width is taken.
    let width: f64 = subckt.devices.iter().filter(|device| device.nodes.get(1).map(String::as_str) == Some(INPUT)).map(|device| device.w * f64::from(device.m)).sum();
    if !(width > 0.0) {
        bail!("{}: no device has its gate on {INPUT}", subckt.name);
    }
    Ok(Cell::new(&subckt.name, area, bench, None, [(INPUT.to_string(), width)].into_iter().collect()))
}

// ----------------------------------------------------------------------------
// Hand estimates
// ----------------------------------------------------------------------------

/// The output inverter's hv device of one output edge, by the square law at
/// the io supply: seconds a farad of load, C V / (K (V - Vth)^2) as hand tau.
#[derive(Debug)]
pub struct HandSlope {
    pub device: String,
    pub k: f64,
    pub vth: f64,
    pub slope: f64,
}

pub fn hand_slopes(rows: &[devices::Row], iovdd: f64) -> Result<[HandSlope; 2]> {
    let of = |edge: Edge| -> Result<HandSlope> {
        // A rising output is pulled up by the pMOS, a falling one down by the nMOS.
        let polarity = if edge == Edge::Rise { devices::Polarity::P } else { devices::Polarity::N };
        let row = rows
            .iter()
            .find(|row| row.device.kind == Kind::Hv && row.device.geometry == "shifter" && row.device.polarity == polarity)
            .ok_or_else(|| anyhow!("no hv {} of the level shifter's output among the device rows", polarity.name(Kind::Hv)))?;
        let slope = hand::tau(1.0, iovdd, row.extraction.k, row.extraction.vth.abs())?;
        Ok(HandSlope { device: format!("{} {}", row.device.name(), row.device.size()), k: row.extraction.k, vth: row.extraction.vth, slope })
    };
    Ok([of(Edge::Rise)?, of(Edge::Fall)?])
}

// ----------------------------------------------------------------------------
// Misses
// ----------------------------------------------------------------------------

/// Each level shifter left out of the library must stand on the pending
/// list, and no row may stand for one that is written.
pub fn compare_pending(rows: &[misses::Row], left_out: &[String], written: &[String], corner: &str, source: &str) -> Result<()> {
    let mut faults = Vec::new();
    for cell in left_out {
        let key = pending_key(cell, corner);
        if !rows.iter().any(|row| row.key == key) {
            faults.push(format!("{cell} misses at {corner} but {source} has no row {key}"));
        }
    }
    for cell in written {
        let key = pending_key(cell, corner);
        if let Some(row) = rows.iter().find(|row| row.key == key) {
            faults.push(format!("{source}:{}: {key} stands, but {cell} is written at {corner}; remove the row", row.line));
        }
    }
    if !faults.is_empty() {
        bail!("the level shifters and {source} disagree:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

/// A fitted level shifter's figures for the report.
pub struct Shifter {
    pub fit: FitFile,
    pub function: String,
    /// g and p of each output edge against the core tau, then hand g.
    pub effort: [(f64, f64, f64); 2],
    pub written: bool,
}

fn report(corner: &Corner, header: &Header, supplies: &IoSupplies, thresholds: &Thresholds, io_domain: &IoDomain, core: &DomainFile, tau: f64, hand: &[HandSlope; 2], shifters: &[Shifter], runs: usize) -> String {
    let mut text = format!(
        "<!-- generated by {}: walef io --corner {}; do not edit -->\n\nwalef io at {}: the level shifters of sg13g2_io.spi under {} ({} and {} at {})\n\n",
        files::generator(),
        corner.name,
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
        "domain      h {} to {} on each cell's own C_in; slews {:.2} ps to {:.2} ps, s_ref {:.2} ps: the core domain's {:.2} ps to {:.2} ps (s_ref {:.2} ps) times the driver edge's ratio {:.4}",
        io_domain.h_min,
        io_domain.h_max,
        io_domain.slew_min / PS,
        io_domain.slew_max / PS,
        io_domain.s_ref / PS,
        core.slew_min / PS,
        core.slew_max / PS,
        core.s_ref / PS,
        io_domain.ratio
    );
    let _ = writeln!(text, "fit         {runs} ngspice runs of a budget of {BUDGET}; tau {:.3} ps of the core model file's {REFERENCE}", tau / PS);

    let _ = writeln!(text, "\n1  Cells\n");
    let _ = writeln!(text, "cell               function  area (µm², GDS)  C_in rise (fF)  C_in fall (fF)  lattice  library");
    for shifter in shifters {
        let pin = &shifter.fit.inputs[0];
        let _ = writeln!(
            text,
            "{:<17}  {:<8}  {:>15.4}  {:>14.4}  {:>14.4}  {:>7}  {}",
            shifter.fit.cell,
            shifter.function,
            shifter.fit.area,
            pin.rise_capacitance / 1e-15,
            pin.fall_capacitance / 1e-15,
            format!("{}x{}", shifter.fit.grid.slew.len(), shifter.fit.grid.h.len()),
            if shifter.written { "written" } else { "left out" }
        );
    }

    let _ = writeln!(text, "\n2  Accuracy: worst of model and tables over every point, against the bound of 5 % or 2 ps\n");
    let _ = writeln!(text, "cell               output  delay worst                          slew worst                           accepted");
    for shifter in shifters {
        for arc in &shifter.fit.arcs {
            for edge in Edge::BOTH {
                match arc.edges.get(&edge) {
                    Some(fitted) => {
                        let worst = |worst: &crate::cell::Worst| format!("{:+.2} % ({:+.2} ps), {:.3} of bound", worst.percent, worst.ps, worst.ratio);
                        let _ = writeln!(
                            text,
                            "{:<17}  {:<6}  {:<35}  {:<35}  {}",
                            shifter.fit.cell,
                            edge.name(),
                            worst(&fitted.delay_worst),
                            worst(&fitted.slew_worst),
                            if fitted.accepted { "yes" } else { "no" }
                        );
                    }
                    None => {
                        let reason = arc.unfitted.get(&edge).map(String::as_str).unwrap_or("not fitted");
                        let _ = writeln!(text, "{:<17}  {:<6}  unfitted: {reason}", shifter.fit.cell, edge.name());
                    }
                }
            }
        }
    }

    let _ = writeln!(text, "\n3  Logical effort against tau, and the hand estimate of the output inverter's hv device\n");
    let _ = writeln!(text, "cell               output  g        p         hand g   hand device          K (A/V²)     Vth (V)");
    for shifter in shifters {
        for (at, edge) in Edge::BOTH.iter().enumerate() {
            let (g, p, hand_g) = shifter.effort[at];
            let device = &hand[at];
            let _ = writeln!(
                text,
                "{:<17}  {:<6}  {:>7.3}  {:>8.3}  {:>7.3}  {:<19}  {:>11.4e}  {:>7.4}",
                shifter.fit.cell,
                edge.name(),
                g,
                p,
                hand_g,
                device.device,
                device.k,
                device.vth
            );
        }
    }
    let _ = writeln!(
        text,
        "\ng and p are the fitted delay's slope and intercept in h at s_ref over tau. The hand g is C_in times C V / (K (V - Vth)^2) \
         of the device at the io supply, over the same tau; it leaves out the cross-coupled stage before the output, whose delay falls in p."
    );
    text
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

pub struct Options<'a> {
    pub corner: &'a str,
    pub jobs: Option<usize>,
    /// Leaves out the comparison with the committed domain and model files,
    /// for make libraries, which writes them.
    pub fresh: bool,
}

pub fn run(kit_name: &str, build: &Path, options: &Options) -> Result<()> {
    let kit = Kit::open(kit_name)?;
    let corner = kit::corner(options.corner)?;
    let digest = model_file::digest(Path::new("."), corner.name).context("walef io runs from the project's root")?;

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
    let subckts: Vec<Subckt> = CELLS.iter().map(|cell| shifter(&text, cell, &netlist)).collect::<Result<_>>()?;

    // domain from the core domain and the driver edge
    let core_path = domain::committed(corner.name);
    let core = DomainFile::read(&core_path)?;
    let shape = driver::committed()?;
    let core_progress = prepare::thresholds(&Header::read(&kit.liberty(corner))?).progress(Edge::Rise);
    let io_progress = thresholds.progress(Edge::Rise);
    let ratio = shape.interval_ratio(core_progress, io_progress);
    let axis = slews(&core, &shape, core_progress, io_progress);
    let io_domain = IoDomain {
        corner: corner.name.to_string(),
        section: corner.section.to_string(),
        vdd: supplies.vdd,
        iovdd: supplies.iovdd,
        temp: corner.temp,
        cells: CELLS.iter().map(|cell| cell.to_string()).collect(),
        core_domain: core_path.display().to_string(),
        ratio,
        s_ref: axis[1],
        h_min: core.h_min,
        h_max: core.h_max,
        slew_min: axis[0],
        slew_max: axis[2],
    };
    let domain = io_domain.domain();

    // core tau, for g and p
    let core_model_path = model_file::committed(corner.name);
    let core_model = ModelFile::read(&core_model_path)?;
    let reference = core_model.fit(REFERENCE).ok_or_else(|| anyhow!("{} holds no {REFERENCE}, whose tau g and p are taken against", core_model_path.display()))?;
    let tau = effort::tau(&reference).with_context(|| format!("tau of {}", core_model_path.display()))?;

    // outputs of an earlier run
    let folder = folder(build, corner.name);
    let cells_folder = folder.join("cells");
    if cells_folder.exists() {
        fs::remove_dir_all(&cells_folder).with_context(|| format!("cannot remove {}", cells_folder.display()))?;
    }
    fs::create_dir_all(cells_folder.join("fit")).with_context(|| format!("cannot make {}", cells_folder.display()))?;
    let library_path = folder.join(format!("{}.lib", library_name(corner.name)));
    for stale in [library_path.clone(), folder.join("model.json"), folder.join("domain.toml"), folder.join("io.md")] {
        files::remove(&stale)?;
    }
    let command = format!("walef io --corner {}", corner.name);
    files::write(&folder.join("domain.toml"), &io_domain.text(&command))?;

    // logic and pin capacitance
    let jobs = pool::jobs(options.jobs)?;
    let pool = Pool::new(&folder.join("run"), jobs, &kit.spiceinit())?;
    let mut cells: Vec<Cell> = subckts
        .iter()
        .map(|subckt| {
            let area = kit::io_area(&areas, &subckt.name, kit::IO_AREA)?;
            prepare_cell(&kit, corner, supplies.iovdd, thresholds, &shape, subckt, area)
        })
        .collect::<Result<_>>()?;
    prepare::find_logic(&pool, &mut cells)?;
    for cell in &mut cells {
        if cell.arcs.len() != 1 {
            bail!("{} has {} arcs, where a level shifter has one from {INPUT} to {OUTPUT}", cell.name, cell.arcs.len());
        }
        cell.hand_g = vec![BTreeMap::new(); cell.arcs.len()];
    }
    prepare::measure_pins(&pool, &mut cells, domain.s_ref, FIRST_C_IN)?;

    // lattice, fit and refinement
    for cell in &mut cells {
        cell.grid = Grid { slew: geometric(domain.slew_min, domain.slew_max, LATTICE), h: geometric(domain.h_min, domain.h_max, LATTICE) };
    }
    let drawn = drawn_points(&domain);
    let fits = characterise::fit_rounds(&pool, &mut cells, corner, &domain, &drawn, BUDGET, jobs)?;
    let mut model = characterise::model_with_tau(corner, &domain, &shape, &fits, &command, &digest, Some(tau))?;
    model.iovdd = Some(supplies.iovdd);
    for fit in &fits {
        let text = serde_json::to_string_pretty(fit).context("cannot encode a fit file")?;
        files::write(&cells_folder.join("fit").join(format!("{}.json", fit.cell)), &text)?;
    }
    files::write(&folder.join("model.json"), &model.text()?)?;

    // hand estimates of the output devices
    let rows = devices::shifter_rows(&kit, &pool, corner.section, corner.temp)?;
    let hand = hand_slopes(&rows, supplies.iovdd)?;

    // Liberty
    let waveform = DriverWaveform::read(Path::new(driver::EDGE_FILE), &fits)?;
    let power = Power::level_shifter(supplies.vdd, supplies.iovdd);
    let mut libraries = Vec::new();
    let mut shifters = Vec::new();
    for (fit, cell) in fits.iter().zip(&cells) {
        let written = match cell_library(&header, &waveform, fit, &format!("walef_{}_{}", fit.cell, corner.name), &power) {
            Ok(text) => {
                files::write(&cells_folder.join(format!("{}.lib", fit.cell)), &text)?;
                libraries.push((fit.cell.clone(), text));
                true
            }
            Err(error) if error.is::<NoAcceptedArc>() => false,
            Err(error) => return Err(error.context(format!("cannot write Liberty of {}", fit.cell))),
        };
        let arc = &fit.arcs[0];
        let mut effort = [(f64::NAN, f64::NAN, f64::NAN); 2];
        for (at, edge) in Edge::BOTH.iter().enumerate() {
            if let Some(fitted) = arc.edges.get(edge) {
                let found = effort::edge_effort(fitted, arc.c_in, domain.s_ref)?;
                effort[at] = (found.slope / tau, found.intercept / tau, arc.c_in * hand[at].slope / tau);
            }
        }
        let function = cell.outputs.first().map(|pin| pin.function.clone()).unwrap_or_default();
        shifters.push(Shifter { fit: fit.clone(), function, effort, written });
    }
    if !libraries.is_empty() {
        let merged = merge::merge(&library_name(corner.name), &libraries).context("cannot merge the level shifters' libraries")?;
        files::write(&library_path, &merged)?;
    }

    let report = report(corner, &header, &supplies, &thresholds, &io_domain, &core, tau, &hand, &shifters, pool.runs());
    files::write(&folder.join("io.md"), &report)?;
    print!("{report}");
    eprintln!("walef: wrote {}", folder.join("io.md").display());
    if !libraries.is_empty() {
        eprintln!("walef: wrote {} ({} cells)", library_path.display(), libraries.len());
    }

    // misses against the pending list
    let pending_path = Path::new("signoff/pending");
    let pending = fs::read_to_string(pending_path).with_context(|| format!("cannot read {}", pending_path.display()))?;
    let rows = misses::parse_pending(&pending, &pending_path.display().to_string())?;
    let written: Vec<String> = shifters.iter().filter(|shifter| shifter.written).map(|shifter| shifter.fit.cell.clone()).collect();
    let left_out: Vec<String> = shifters.iter().filter(|shifter| !shifter.written).map(|shifter| shifter.fit.cell.clone()).collect();
    compare_pending(&rows, &left_out, &written, corner.name, &pending_path.display().to_string())?;

    // the committed domain and model files
    if !options.fresh {
        compare_committed(&folder, corner.name)?;
    }
    Ok(())
}

/// The fresh domain file equals the committed one, and every fresh model
/// entry the committed entry byte for byte.
fn compare_committed(folder: &Path, corner: &str) -> Result<()> {
    let read = |path: &Path| fs::read_to_string(path).with_context(|| format!("cannot read {} (make libraries commits it)", path.display()));
    let committed = committed_domain(corner);
    let fresh = folder.join("domain.toml");
    let (wanted, found) = (IoDomain::parse(&read(&committed)?, &committed.display().to_string())?, IoDomain::parse(&read(&fresh)?, &fresh.display().to_string())?);
    if wanted != found {
        bail!("{} differs from the committed {}; run make libraries and commit", fresh.display(), committed.display());
    }
    let committed = committed_model(corner);
    let fresh = folder.join("model.json");
    let wanted = model_file::entry_texts(&read(&committed)?, &committed.display().to_string())?;
    let found = model_file::entry_texts(&read(&fresh)?, &fresh.display().to_string())?;
    let differences = model_file::entry_differences(&wanted, &found);
    if !differences.is_empty() || wanted.len() != found.len() {
        bail!(
            "the level shifters' fresh model {} differs from the committed {}:\n  {}\nrun make libraries and commit",
            fresh.display(),
            committed.display(),
            differences.join("\n  ")
        );
    }
    println!("{} entries of {} equal those of {} byte for byte", found.len(), fresh.display(), committed.display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Arc, Sense};
    use crate::fit::bench::Charge;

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
        for (name, vdd, iovdd) in [("tt", 1.2, 3.3), ("ss", 1.08, 3.0), ("ff", 1.32, 3.6)] {
            let corner = kit::corner(name).unwrap();
            let header = Header::read(&io_liberty(&kit, name).unwrap()).unwrap();
            let supplies = header.io_supplies().unwrap();
            assert_eq!(supplies, IoSupplies { vdd, iovdd, vss: 0.0 }, "{name}");
            check_supplies(&supplies, &header, corner).unwrap();
            assert_eq!((header.time_unit.as_str(), header.capacitive_load_unit.1.as_str()), ("1ns", "pf"));
            let thresholds = prepare::thresholds(&header);
            assert_eq!((thresholds.input, thresholds.output), ([0.5, 0.5], [0.5, 0.5]), "{name}");
            assert_eq!((thresholds.lower, thresholds.upper), ([0.1, 0.1], [0.9, 0.9]), "{name}");
        }
        assert!(io_liberty(&kit, "nokit_corner").is_err());
    }

    fn made_up_shifter() -> Subckt {
        Subckt {
            name: "shifter".into(),
            ports: ["vdd", "iovdd", "vss", "i", "o"].iter().map(|port| port.to_string()).collect(),
            text: ".subckt shifter vdd iovdd vss i o\n.ends shifter\n".into(),
            devices: Vec::new(),
        }
    }

    fn io_bench(subckt: &Subckt, iovdd: f64) -> Result<Bench> {
        let thresholds = Thresholds { input: [0.5, 0.5], output: [0.5, 0.5], lower: [0.1, 0.1], upper: [0.9, 0.9], derate: 1.0 };
        let supplies = Supplies::Io { lv: "lv.lib", hv: "hv.lib", iovdd };
        Bench::with_supplies(subckt, &["i".into()], &["o".into()], kit::corner("tt").unwrap(), &supplies, thresholds, &driver::Shape::ramp())
    }

    #[test]
    fn bench_of_two_supplies() {
        let bench = io_bench(&made_up_shifter(), 3.3).unwrap();
        let deck = bench.deck();
        assert!(deck.contains(".lib lv.lib mos_tt\n.lib hv.lib mos_tt\n"), "{deck}");
        assert!(deck.contains("vvdd vdd 0 1.2\nviovdd iovdd 0 3.3\nvvss vss 0 0\n"), "{deck}");
        assert!(deck.contains("xdut vdd iovdd vss i o shifter"), "{deck}");

        // refusals: no io supply above vdd, and a cell without the iovdd port
        let error = io_bench(&made_up_shifter(), 1.2).err().unwrap().to_string();
        assert!(error.contains("io supply of 1.2 V is not above VDD's 1.2 V"), "{error}");
        let mut no_io = made_up_shifter();
        no_io.ports.retain(|port| port != "iovdd");
        assert!(io_bench(&no_io, 3.3).err().unwrap().to_string().contains("has no port iovdd"));
    }

    // A rising input swings 0 to 1.2 V and crosses 0.6 V at 20 ps. The falling
    // output of the 3.3 V supply crosses 1.65 V at 150 ps, 2.97 V (90 %) at
    // 110 ps and 0.33 V (10 %) at 190 ps: 130 ps of delay, an 80 ps slew.
    #[test]
    fn delay_between_two_supplies() {
        let bench = io_bench(&made_up_shifter(), 3.3).unwrap();
        let arc = Arc { input: "i".into(), output: "o".into(), sense: Sense::NegativeUnate, side: BTreeMap::new() };
        let request = bench.arc_request(&arc, 40e-12, 20e-15, Edge::Rise, Charge::Skipped).unwrap();
        let levels: Vec<f64> = request
            .measures
            .iter()
            .filter_map(|measure| match measure {
                crate::spice::wave::Measure::Cross { level, .. } => Some(*level),
                _ => None,
            })
            .collect();
        let wanted = [0.6, 1.65, 2.97, 0.33];
        assert!(levels.iter().zip(wanted).all(|(found, wanted)| (found - wanted).abs() < 1e-12), "{levels:?}");
        assert!(request.alter.contains(&("to_i".to_string(), 1.2)), "{:?}", request.alter);
        assert!(request.stop.as_deref().unwrap().ends_with("v(o) < 6.600000e-2"), "{:?}", request.stop);

        // 2 % of 3.3 V is 66 mV: 60 mV settles, 70 mV does not
        let values = |settled: f64| vec![20e-12, 150e-12, 110e-12, 190e-12, settled, 400e-12];
        let run = bench.decode_arc(&arc, Edge::Rise, Charge::Skipped, 40e-12, &values(0.06)).unwrap();
        assert!((run.delay[&Edge::Fall] - 130e-12).abs() < 1e-18 && (run.out_slew[&Edge::Fall] - 80e-12).abs() < 1e-18, "{run:?}");
        assert!(bench.decode_arc(&arc, Edge::Rise, Charge::Skipped, 40e-12, &values(0.07)).is_err());
        // a rising output must reach 3.3 V, not the input's 1.2 V
        let rising = vec![20e-12, 150e-12, 110e-12, 190e-12, 3.25, 400e-12];
        assert!(bench.decode_arc(&arc, Edge::Fall, Charge::Skipped, 40e-12, &rising).is_ok());
        let low = vec![20e-12, 150e-12, 110e-12, 190e-12, 1.2, 400e-12];
        assert!(bench.decode_arc(&arc, Edge::Fall, Charge::Skipped, 40e-12, &low).is_err());
        assert!(bench.decode_arc(&arc, Edge::Rise, Charge::Skipped, 40e-12, &values(0.06)[..5]).is_err());
    }

    #[test]
    fn io_domain_written_and_read_back() {
        let domain = IoDomain {
            corner: "tt".into(),
            section: "mos_tt".into(),
            vdd: 1.2,
            iovdd: 3.3,
            temp: 25.0,
            cells: CELLS.iter().map(|cell| cell.to_string()).collect(),
            core_domain: "domains/tt.toml".into(),
            ratio: 1.5101987,
            s_ref: 69.0123e-12,
            h_min: 0.25,
            h_max: 8.0,
            slew_min: 17.25e-12,
            slew_max: 604.4e-12,
        };
        let text = domain.text("walef io --corner tt");
        assert_eq!(IoDomain::parse(&text, "io.toml").unwrap(), domain);
        assert!(IoDomain::parse(&text.replace("ratio", "ration"), "io.toml").unwrap_err().to_string().contains("garbled"));
        let swapped = text.replace("h_min       = 0.25", "h_min       = 9.0");
        assert!(IoDomain::parse(&swapped, "io.toml").unwrap_err().to_string().contains("out of order"));
        assert!(IoDomain::parse("", "io.toml").is_err());
    }

    #[test]
    fn committed_io_domains_parse() {
        for corner in ["tt", "ss", "ff"] {
            let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(committed_domain(corner));
            let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
            let domain = IoDomain::parse(&text, &path.display().to_string()).unwrap();
            assert_eq!((domain.corner.as_str(), domain.h_min, domain.h_max), (corner, 0.25, 8.0));
        }
    }

    // K 2e-4 A/V², Vth 0.5 V at 3.3 V: 3.3 / (2e-4 x 2.8²) = 2104.59 s/F, 37.88 ps on 18 fF.
    #[test]
    fn hand_slopes_of_the_output_devices() {
        let device = |polarity, w| devices::Device { kind: Kind::Hv, polarity, geometry: "shifter", w, l: 0.45e-6 };
        let row = |polarity, w, k: f64, vth: f64| devices::Row {
            section: "mos_tt".into(),
            device: device(polarity, w),
            temp: 25.0,
            id: [1e-5, 2e-5],
            vgs: [1.0, 1.2],
            vth_op: [vth, vth],
            extraction: devices::Extraction { m: k.sqrt(), k, vth, ucox: 0.0 },
        };
        let rows = [row(devices::Polarity::N, 1.9e-6, 2e-4, 0.5), row(devices::Polarity::P, 3.9e-6, 1e-4, 0.6)];
        for ordered in [rows.to_vec(), rows.iter().rev().cloned().collect()] {
            let [rise, fall] = hand_slopes(&ordered, 3.3).unwrap();
            assert!((fall.slope - 2104.59).abs() < 0.01 && (fall.slope * 18e-15 - 37.883e-12).abs() < 0.001e-12, "{}", fall.slope);
            assert!((rise.slope - 3.3 / (1e-4 * 2.7f64.powi(2))).abs() < 1e-6, "{}", rise.slope);
            assert!(rise.device.starts_with("sg13g2_hv_pmos") && fall.device.starts_with("sg13g2_hv_nmos"));
        }
        assert!(hand_slopes(&rows[..1], 3.3).unwrap_err().to_string().contains("no hv"));
        let high = [row(devices::Polarity::N, 1.9e-6, 2e-4, 3.4), rows[1].clone()];
        assert!(hand_slopes(&high, 3.3).is_err());
    }

    #[test]
    fn pending_rows_of_left_out_cells() {
        let text = "walef_io:liberty:sg13g2_LevelUp/tt/present  not characterised\nwalef-spec:other  a part\n";
        let rows = misses::parse_pending(text, "pending").unwrap();
        let (up, inv) = ("sg13g2_LevelUp".to_string(), "sg13g2_LevelUpInv".to_string());
        compare_pending(&rows, &[up.clone()], &[inv.clone()], "tt", "pending").unwrap();
        let error = compare_pending(&rows, &[inv.clone()], &[up.clone()], "tt", "pending").unwrap_err().to_string();
        assert!(error.contains("sg13g2_LevelUpInv misses at tt but pending has no row walef_io:liberty:sg13g2_LevelUpInv/tt/present"), "{error}");
        assert!(error.contains("pending:1: walef_io:liberty:sg13g2_LevelUp/tt/present stands, but sg13g2_LevelUp is written at tt"), "{error}");
        assert!(compare_pending(&rows, &[up.clone()], &[], "ss", "pending").is_err());
        compare_pending(&rows, &[], &[inv], "ss", "pending").unwrap();
    }

    /// Each level shifter at the point of its pin capacitance (s_ref of the
    /// committed io domain at tt, four times its committed C_in), both input
    /// edges, in the engine against a deck written here and run by ngspice -b.
    /// The delay agrees within 0.5 ps, the charge over the input edge within
    /// 0.5 %, the committed pin capacitance with that charge over VDD within
    /// 0.5 %, and the committed delay model within the fit's bound of 5 % or 2 ps.
    #[test]
    fn each_shifter_against_ngspice_batch() {
        let kit = Kit::open(kit::KIT).unwrap_or_else(|error| panic!("this test runs the kit's io netlist: {error:#}"));
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let corner = kit::corner("tt").unwrap();
        let domain_path = root.join(committed_domain("tt"));
        let io_domain = IoDomain::parse(&fs::read_to_string(&domain_path).unwrap(), "io_tt.toml").unwrap();
        let model = ModelFile::read(&root.join(committed_model("tt"))).unwrap();
        let thresholds = Thresholds { input: [0.5, 0.5], output: [0.5, 0.5], lower: [0.1, 0.1], upper: [0.9, 0.9], derate: 1.0 };
        let netlist = io_spice(&kit);
        let text = fs::read_to_string(&netlist).unwrap();
        let shape = driver::committed().unwrap();
        let scratch = crate::files::Scratch::new("io");
        let pool = Pool::for_tests(&scratch.0.join("run"), 1, &kit.spiceinit()).unwrap();
        let folder = scratch.0.join("batch");
        crate::spice::batch::run_folder(&folder, &kit).unwrap();
        let slew = io_domain.s_ref;

        for (cell, sense) in [("sg13g2_LevelUp", Sense::PositiveUnate), ("sg13g2_LevelUpInv", Sense::NegativeUnate)] {
            let fit = model.fit(cell).unwrap_or_else(|| panic!("the committed io model holds no {cell}"));
            let pin = &fit.inputs[0];
            let load = prepare::H_REF * pin.c_in();
            let subckt = shifter(&text, cell, &netlist).unwrap();
            let bench = prepare_cell(&kit, corner, 3.3, thresholds, &shape, &subckt, 95.19).unwrap().bench;
            let arc = Arc { input: "i".into(), output: "o".into(), sense, side: BTreeMap::new() };

            for in_edge in Edge::BOTH {
                let what = format!("{cell} input {}", in_edge.name());
                let request = bench.arc_request(&arc, slew, load, in_edge, Charge::Counted).unwrap();
                let values = pool.run(&[request], "io test").remove(0).unwrap();
                let run = bench.decode_arc(&arc, in_edge, Charge::Counted, slew, &values).unwrap();
                let out_edge = sense.output_edge(in_edge);
                let (delay, charge) = (run.delay[&out_edge], run.charge[&in_edge]);

                // the same point, written out
                let scale = thresholds.scale(&shape, slew, in_edge);
                let edge_end = 20e-12 + scale * shape.span();
                let (from, to) = if in_edge == Edge::Rise { (0.0, 1.2) } else { (1.2, 0.0) };
                let deck = [
                    format!("* {cell} against the engine"),
                    format!(".lib {} mos_tt", Kind::Lv.models(&kit).display()),
                    format!(".lib {} mos_tt", Kind::Hv.models(&kit).display()),
                    ".temp 25".into(),
                    format!(".option {}", crate::fit::bench::OPTIONS),
                    format!(".include \"{}\"", netlist.display()),
                    "vvdd vdd 0 1.2".into(),
                    "viovdd iovdd 0 3.3".into(),
                    "vvss vss 0 0".into(),
                    format!("vi i 0 {}", shape.pwl(20e-12, scale, from, to)),
                    format!("x1 vdd iovdd vss i o {cell}"),
                    format!("cload o 0 {load:e}"),
                    ".control".into(),
                    "set num_threads=1".into(),
                    format!("tran 0.1p {:e}", edge_end + 3e-9),
                    format!("meas tran delay trig v(i) val=0.6 {}=1 targ v(o) val=1.65 {}=1", in_edge.name(), out_edge.name()),
                    format!("meas tran charge integ i(vi) from=20p to={edge_end:e}"),
                    ".endc".into(),
                    ".end".into(),
                ]
                .join("\n");
                let output = crate::spice::batch::batch(&folder, &format!("{cell}_{}", in_edge.name()), &(deck + "\n")).unwrap();
                let second = crate::spice::batch::measured(&output, "delay").unwrap();
                let drawn = -crate::spice::batch::measured(&output, "charge").unwrap();
                assert!((delay - second).abs() < 0.5e-12, "{what}: {delay:e} s in the engine, {second:e} s in ngspice -b");
                assert!((charge - drawn).abs() < 0.005 * drawn.abs(), "{what}: {charge:e} C in the engine, {drawn:e} C in ngspice -b");

                let committed = if in_edge == Edge::Rise { pin.rise_capacitance } else { pin.fall_capacitance };
                let separate = drawn.abs() / 1.2;
                let modelled = fit.arcs[0].edges[&out_edge].delay.eval(load, slew).unwrap();
                println!(
                    "{what}: delay {:.3} ps in the engine, {:.3} ps in ngspice -b, {:.3} ps by the committed model; C_in {:.4} fF committed, {:.4} fF by ngspice -b",
                    delay / PS,
                    second / PS,
                    modelled / PS,
                    committed / 1e-15,
                    separate / 1e-15
                );
                assert!((committed - separate).abs() < 0.005 * separate, "{what}: C_in {committed:e} F committed, {separate:e} F from ngspice -b");
                let bound = (0.05 * second).max(2e-12);
                assert!((modelled - second).abs() <= bound, "{what}: the committed model gives {modelled:e} s, ngspice -b {second:e} s");
                assert!(second > 300e-12 && second < 1.5e-9 && separate > 10e-15 && separate < 30e-15, "{what}: {second:e} s, {separate:e} F");
            }
        }
    }
}
