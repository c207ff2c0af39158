// ============================================================================
// writer.rs    Liberty text of one cell from its fit file
// ============================================================================

use std::collections::BTreeSet;
use std::fmt;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use super::header::Header;
use super::table::Table;
use crate::cell::{ArcFit, Edge, FitFile, Model};
use crate::spice::driver::{self, Shape};

/// Tables name the template of their own size, such as `delay_template_8x8`.
pub fn template(table: &Table) -> String {
    format!("delay_template_{}x{}", table.index_1.len(), table.index_2.len())
}

const NS: f64 = 1e9;
const PF: f64 = 1e12;

/// Significant digits of written values; rounding stays within 5e-7 relative.
const DIGITS: i32 = 7;

// ----------------------------------------------------------------------------
// Timing groups
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub enum Quantity {
    Delay,
    Slew,
}

/// The four tables of a timing group, in the order group_tables returns them.
pub const TABLES: [(&str, Edge, Quantity); 4] = [
    ("cell_rise",       Edge::Rise, Quantity::Delay),
    ("cell_fall",       Edge::Fall, Quantity::Delay),
    ("rise_transition", Edge::Rise, Quantity::Slew),
    ("fall_transition", Edge::Fall, Quantity::Slew),
];

/// One side state of a related pin to one output, written as a timing group of its own.
#[derive(Debug)]
pub struct TimingGroup<'a> {
    pub arc: &'a ArcFit,
    /// The state as `when` and `sdf_cond`, set where the pin has several states.
    pub condition: Option<(String, String)>,
}

/// Every state of one related pin to one output. A miss in any state leaves out
/// every group of the pin, because STA would otherwise take a faster state.
#[derive(Debug)]
pub struct PinGroups<'a> {
    pub input: &'a str,
    pub output: &'a str,
    pub groups: Vec<TimingGroup<'a>>,
}

impl PinGroups<'_> {
    pub fn accepted(&self) -> bool {
        self.groups.iter().all(|group| group.arc.accepted())
    }

    /// `C1>Y`, as the misses name the pin.
    pub fn label(&self) -> String {
        format!("{}>{}", self.input, self.output)
    }
}

/// The groups of every related pin of an output, accepted or not, in input pin order.
pub fn pin_groups<'a>(fit: &'a FitFile, output: &'a str) -> Result<Vec<PinGroups<'a>>> {
    let mut pins = Vec::new();
    for pin in &fit.inputs {
        let arcs: Vec<&ArcFit> =
            fit.arcs.iter().filter(|arc| arc.arc.output == output && arc.arc.input == pin.name).collect();
        if arcs.is_empty() {
            continue;
        }
        let several = arcs.len() > 1;
        let groups = arcs
            .into_iter()
            .map(|arc| Ok(TimingGroup { arc, condition: if several { Some(condition(fit, arc)?) } else { None } }))
            .collect::<Result<_>>()?;
        pins.push(PinGroups { input: &pin.name, output, groups });
    }
    Ok(pins)
}

/// The side state of an arc as a `when` product such as `A2&!B1&!B2&!C1` and the
/// matching `sdf_cond`, pins in the cell's order. The state must name every
/// other input of the cell and nothing else.
pub fn condition(fit: &FitFile, arc: &ArcFit) -> Result<(String, String)> {
    let others: Vec<&str> =
        fit.inputs.iter().map(|pin| pin.name.as_str()).filter(|name| *name != arc.arc.input).collect();
    if let Some(stranger) = arc.arc.side.keys().find(|pin| !others.contains(&pin.as_str())) {
        bail!("cell {}: arc {} names {stranger}, which is not another input of the cell", fit.cell, arc.arc.label());
    }
    let mut when = Vec::new();
    let mut sdf = Vec::new();
    for pin in others {
        let level = *arc.arc.side.get(pin).ok_or_else(|| {
            anyhow!("cell {}: arc {} gives no level of input {pin}", fit.cell, arc.arc.label())
        })?;
        identifier("pin", pin)?;
        when.push(if level { pin.to_string() } else { format!("!{pin}") });
        sdf.push(format!("{pin} == 1'b{}", u8::from(level)));
    }
    if when.is_empty() {
        bail!("cell {}: arc {} has no side inputs to write a condition for", fit.cell, arc.arc.label());
    }
    Ok((when.join("&"), sdf.join(" && ")))
}

/// cell_rise, cell_fall, rise_transition and fall_transition of one side state,
/// in seconds and farads, from its fitted models at the lattice points.
pub fn group_tables(fit: &FitFile, arc: &ArcFit) -> Result<[Table; 4]> {
    let pin = fit
        .input(&arc.arc.input)
        .ok_or_else(|| anyhow!("cell {}: arc {} names no input of the cell", fit.cell, arc.arc.label()))?;
    if (arc.c_in - pin.c_in()).abs() > 1e-6 * pin.c_in().abs() {
        bail!("cell {}: arc {} has c_in {:e} F but pin {} has {:e} F", fit.cell, arc.arc.label(), arc.c_in, pin.name, pin.c_in());
    }

    // axes
    let slews = fit.grid.slew.clone();
    let loads: Vec<f64> = fit.grid.h.iter().map(|h| h * arc.c_in).collect();

    let table = |edge: Edge, quantity: Quantity| -> Result<Table> {
        let fitted = arc.edges.get(&edge).ok_or_else(|| {
            anyhow!("cell {}: arc {} has no fit of the {} edge", fit.cell, arc.arc.label(), edge.name())
        })?;
        let model: &Model = match quantity {
            Quantity::Delay => &fitted.delay,
            Quantity::Slew => &fitted.slew,
        };
        let values = slews
            .iter()
            .map(|&slew| loads.iter().map(|&load| model.eval(load, slew)).collect::<Result<Vec<f64>>>())
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("cell {}: arc {}", fit.cell, arc.arc.label()))?;
        let table = Table { index_1: slews.clone(), index_2: loads.clone(), values };
        table.check().with_context(|| format!("cell {}", fit.cell))?;
        Ok(table)
    };
    let [a, b, c, d] = TABLES.map(|(_, edge, quantity)| table(edge, quantity));
    Ok([a?, b?, c?, d?])
}

// ----------------------------------------------------------------------------
// Driver waveform
// ----------------------------------------------------------------------------

/// The template of the library's one `normalized_driver_waveform`.
pub const WAVEFORM_TEMPLATE: &str = "driver_waveform_template";

/// The name by which every input pin gives the waveform for both edges.
pub const WAVEFORM_NAME: &str = "walef_driver_edge";

/// Slews closer than this, relative, are one point of the waveform's index.
const SAME_SLEW: f64 = 1e-6;

/// The driver edge of the benches, tabulated at the library's slews.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    pub shape: Shape,
    /// Seconds, increasing.
    pub slews: Vec<f64>,
}

impl DriverWaveform {
    /// The edge of a domain file over every slew of the fit files' grids.
    pub fn read(edge_file: &Path, fits: &[FitFile]) -> Result<DriverWaveform> {
        let shape = driver::read(edge_file).context("the library declares the driver edge of the benches")?;
        DriverWaveform::over(shape, fits)
    }

    /// The union of the slew axes keeps every table slew of the library on
    /// the waveform's index, where refinement has grown some cells' grids.
    pub fn over(shape: Shape, fits: &[FitFile]) -> Result<DriverWaveform> {
        let mut slews: Vec<f64> = fits.iter().flat_map(|fit| fit.grid.slew.iter().copied()).collect();
        if slews.iter().any(|slew| !(slew.is_finite() && *slew > 0.0)) {
            bail!("a fit file's grid holds a slew that is not a positive number");
        }
        slews.sort_by(f64::total_cmp);
        slews.dedup_by(|later, earlier| *later - *earlier <= SAME_SLEW * *earlier);
        if slews.len() < 2 {
            bail!("the fit files give {} slews for the driver waveform, fewer than 2", slews.len());
        }
        Ok(DriverWaveform { shape, slews })
    }

    /// Seconds from the edge's start at which the edge of each slew reaches
    /// the share of each point of the shape. One waveform serves both input
    /// edges, mirrored for a fall, so the rise thresholds scale it.
    pub fn table(&self, header: &Header) -> Result<Table> {
        let progress = (header.rise.slew_lower / 100.0, header.rise.slew_upper / 100.0);
        let points = self.shape.points();
        let mut values: Vec<Vec<f64>> = Vec::new();
        for &slew in &self.slews {
            let scale = self.shape.scale(slew * header.slew_derate_from_library, progress);
            if !(scale.is_finite() && scale > 0.0) {
                bail!(
                    "the driver edge cannot be scaled to a slew between {} % and {} % of the swing",
                    header.rise.slew_lower,
                    header.rise.slew_upper
                );
            }
            values.push(points.iter().map(|[time, _]| scale * time).collect());
        }
        let table = Table { index_1: self.slews.clone(), index_2: points.iter().map(|[_, share]| *share).collect(), values };
        table.check().context("driver waveform")?;
        Ok(table)
    }
}

// ----------------------------------------------------------------------------
// Cell without timing
// ----------------------------------------------------------------------------

/// Returned by cell_library when no timing group of the cell is accepted.
#[derive(Debug)]
pub struct NoAcceptedArc {
    pub cell: String,
}

impl fmt::Display for NoAcceptedArc {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "cell {} has no accepted timing group", self.cell)
    }
}

impl std::error::Error for NoAcceptedArc {}

// ----------------------------------------------------------------------------
// Supplies
// ----------------------------------------------------------------------------

/// Supplies closer than this, in volts, are one voltage.
const SAME_VOLTS: f64 = 1e-9;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum PgType {
    PrimaryPower,
    PrimaryGround,
}

impl PgType {
    fn name(self) -> &'static str {
        match self {
            PgType::PrimaryPower => "primary_power",
            PgType::PrimaryGround => "primary_ground",
        }
    }
}

/// One pg_pin of a cell, which names its own voltage_map entry.
#[derive(Clone, Debug, PartialEq)]
struct Supply {
    name: &'static str,
    kind: PgType,
    volts: f64,
}

/// The related_power_pin and related_ground_pin of a signal pin.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Rails {
    power: &'static str,
    ground: &'static str,
}

/// The supply pins of a cell and the rails of its inputs and outputs.
#[derive(Clone, Debug, PartialEq)]
pub struct Power {
    pins: Vec<Supply>,
    inputs: Rails,
    outputs: Rails,
    /// level_shifter_type of a level shifter, None for a core cell.
    level_shifter: Option<&'static str>,
}

impl Power {
    /// VDD and VSS, as every core cell has them.
    pub fn core(vdd: f64) -> Power {
        let rails = Rails { power: "VDD", ground: "VSS" };
        Power {
            pins: vec![
                Supply { name: "VDD", kind: PgType::PrimaryPower,  volts: vdd },
                Supply { name: "VSS", kind: PgType::PrimaryGround, volts: 0.0 },
            ],
            inputs: rails,
            outputs: rails,
            level_shifter: None,
        }
    }

    /// The core supply vdd and the io supply iovdd, both primary power, and
    /// the ground vss. Inputs sit on vdd and outputs on iovdd, low to high.
    pub fn level_shifter(vdd: f64, iovdd: f64) -> Power {
        Power {
            pins: vec![
                Supply { name: "vdd",   kind: PgType::PrimaryPower,  volts: vdd },
                Supply { name: "iovdd", kind: PgType::PrimaryPower,  volts: iovdd },
                Supply { name: "vss",   kind: PgType::PrimaryGround, volts: 0.0 },
            ],
            inputs: Rails { power: "vdd", ground: "vss" },
            outputs: Rails { power: "iovdd", ground: "vss" },
            level_shifter: Some("LH"),
        }
    }

    /// NaN for a name that is not a supply pin of the cell.
    fn volts(&self, name: &str) -> f64 {
        self.pins.iter().find(|pin| pin.name == name).map_or(f64::NAN, |pin| pin.volts)
    }

    /// The inputs' supply must be the header's operating voltage, a low to
    /// high shifter's output supply must lie above it, and a supply that the
    /// header maps by the same name must have the header's voltage.
    fn check(&self, header: &Header) -> Result<()> {
        let conditions = &header.operating_conditions;
        let core = self.volts(self.inputs.power);
        if !((core - conditions.voltage).abs() <= SAME_VOLTS) {
            bail!(
                "supply {} is at {core} V but the kit header's operating conditions {} are at {} V",
                self.inputs.power,
                conditions.name,
                conditions.voltage
            );
        }
        let output = self.volts(self.outputs.power);
        if self.level_shifter.is_some() && !(output > core) {
            bail!(
                "level shifter supply {} at {output} V is not above supply {} at {core} V",
                self.outputs.power,
                self.inputs.power
            );
        }
        for (name, volts) in &header.voltage_map {
            let own = self.volts(name);
            if !own.is_nan() && !((own - volts).abs() <= SAME_VOLTS) {
                bail!("supply {name} is at {own} V but library {} maps it to {volts} V", header.library);
            }
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Text
// ----------------------------------------------------------------------------

struct Text(String);

impl Text {
    fn line(&mut self, depth: usize, text: impl AsRef<str>) {
        for _ in 0..depth {
            self.0.push_str("  ");
        }
        self.0.push_str(text.as_ref());
        self.0.push('\n');
    }
}

/// Fixed notation with DIGITS significant digits.
fn fixed(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("value {value} is not finite");
    }
    if value == 0.0 {
        return Ok("0".into());
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (DIGITS - 1 - magnitude).max(0) as usize;
    Ok(format!("{value:.decimals$}"))
}

fn list(values: &[f64], scale: f64) -> Result<String> {
    let texts: Vec<String> = values.iter().map(|value| fixed(value * scale)).collect::<Result<_>>()?;
    Ok(texts.join(", "))
}

/// Names are written bare, so only identifiers are let through.
pub(super) fn identifier<'a>(kind: &str, name: &'a str) -> Result<&'a str> {
    let mut chars = name.chars();
    let leading = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !leading || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("{kind} name '{name}' is not a Liberty identifier");
    }
    Ok(name)
}

fn quoted<'a>(kind: &str, text: &'a str) -> Result<&'a str> {
    if text.is_empty() || !text.is_ascii() || text.contains(['"', '\\', '\n']) {
        bail!("{kind} '{text}' cannot be written as a Liberty string");
    }
    Ok(text)
}

fn write_table(text: &mut Text, name: &str, table: &Table) -> Result<()> {
    text.line(4, format!("{name} ({}) {{", template(table)));
    write_body(text, 5, table, PF)?;
    text.line(4, "}");
    Ok(())
}

/// A table's indices and values at one depth; index_2 is scaled by
/// `index_2_scale`, index_1 and the values are times in ns.
fn write_body(text: &mut Text, depth: usize, table: &Table, index_2_scale: f64) -> Result<()> {
    text.line(depth, format!("index_1 (\"{}\");", list(&table.index_1, NS)?));
    text.line(depth, format!("index_2 (\"{}\");", list(&table.index_2, index_2_scale)?));
    text.line(depth, "values ( \\");
    for (i, row) in table.values.iter().enumerate() {
        let end = if i + 1 < table.values.len() { "," } else { "" };
        text.line(depth + 1, format!("\"{}\"{end} \\", list(row, NS)?));
    }
    text.line(depth, ");");
    Ok(())
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

fn write_header(text: &mut Text, header: &Header, power: &Power, generator: &str, library: &str) -> Result<()> {
    let conditions = &header.operating_conditions;
    let generator = quoted("generator", generator)?;
    if generator.contains("*/") {
        bail!("generator '{generator}' would close the comment");
    }

    text.line(0, format!("/* Generated by {generator} (walef liberty, merged by walef merge) from its model file. */"));
    text.line(0, "/* Every table comes from walef's own ngspice runs; edit the fit, not this file. */");
    text.line(0, format!("library ({}) {{", identifier("library", library)?));

    // units
    text.line(1, format!("delay_model : {};", header.delay_model));
    text.line(1, "time_unit : \"1ns\";");
    text.line(1, "voltage_unit : \"1V\";");
    text.line(1, format!("current_unit : \"{}\";", quoted("current_unit", &header.current_unit)?));
    text.line(
        1,
        format!("pulling_resistance_unit : \"{}\";", quoted("pulling_resistance_unit", &header.pulling_resistance_unit)?),
    );
    text.line(1, format!("leakage_power_unit : \"{}\";", quoted("leakage_power_unit", &header.leakage_power_unit)?));
    text.line(1, "capacitive_load_unit (1,pf);");

    // thresholds
    for (name, rise, fall) in [
        ("input_threshold_pct",       header.rise.input,      header.fall.input),
        ("output_threshold_pct",      header.rise.output,     header.fall.output),
        ("slew_lower_threshold_pct",  header.rise.slew_lower, header.fall.slew_lower),
        ("slew_upper_threshold_pct",  header.rise.slew_upper, header.fall.slew_upper),
    ] {
        text.line(1, format!("{name}_rise : {rise};"));
        text.line(1, format!("{name}_fall : {fall};"));
    }
    text.line(1, format!("slew_derate_from_library : {};", header.slew_derate_from_library));

    // nominal and operating conditions
    text.line(1, format!("nom_process : {};", header.nom_process));
    text.line(1, format!("nom_temperature : {};", header.nom_temperature));
    text.line(1, format!("nom_voltage : {};", header.nom_voltage));
    text.line(1, format!("operating_conditions ({}) {{", identifier("operating_conditions", &conditions.name)?));
    text.line(2, format!("process : {};", conditions.process));
    text.line(2, format!("temperature : {};", conditions.temperature));
    text.line(2, format!("voltage : {};", conditions.voltage));
    text.line(1, "}");
    text.line(1, format!("default_operating_conditions : {};", conditions.name));
    for supply in &power.pins {
        text.line(1, format!("voltage_map ({}, {});", supply.name, supply.volts));
    }

    Ok(())
}

/// One template a table size. ABC requires a template's index to have as
/// many points as the tables that name it; the values are placeholders,
/// because each table carries its own index.
fn write_templates(text: &mut Text, sizes: &BTreeSet<(usize, usize)>) {
    for &(rows, columns) in sizes {
        text.line(1, format!("lu_table_template (delay_template_{rows}x{columns}) {{"));
        text.line(2, "variable_1 : input_net_transition;");
        text.line(2, "variable_2 : total_output_net_capacitance;");
        text.line(2, format!("index_1 (\"{}\");", placeholders(rows)));
        text.line(2, format!("index_2 (\"{}\");", placeholders(columns)));
        text.line(1, "}");
    }
}

fn placeholders(count: usize) -> String {
    (1..=count).map(|k| format!("{:.3}", k as f64 * 0.001)).collect::<Vec<_>>().join(", ")
}

/// The waveform's template and the waveform itself, times in ns from the
/// edge's start. OpenSTA warns unless variable_2 is normalized_voltage.
fn write_waveform(text: &mut Text, table: &Table) -> Result<()> {
    text.line(1, format!("lu_table_template ({WAVEFORM_TEMPLATE}) {{"));
    text.line(2, "variable_1 : input_net_transition;");
    text.line(2, "variable_2 : normalized_voltage;");
    text.line(2, format!("index_1 (\"{}\");", placeholders(table.index_1.len())));
    text.line(2, format!("index_2 (\"{}\");", placeholders(table.index_2.len())));
    text.line(1, "}");

    text.line(1, format!("normalized_driver_waveform ({WAVEFORM_TEMPLATE}) {{"));
    text.line(2, format!("driver_waveform_name : \"{WAVEFORM_NAME}\";"));
    write_body(text, 2, table, 1.0)?;
    text.line(1, "}");
    Ok(())
}

/// One library holding the header, the driver waveform and one cell, or
/// NoAcceptedArc where no timing group of the cell is accepted.
pub fn cell_library(header: &Header, waveform: &DriverWaveform, fit: &FitFile, library: &str, power: &Power) -> Result<String> {
    let cell = identifier("cell", &fit.cell)?;
    let waveform_table = waveform.table(header)?;
    power.check(header).with_context(|| format!("cell {cell}"))?;
    let conditions = &header.operating_conditions;
    if (fit.vdd - conditions.voltage).abs() > 1e-9 || (fit.temp - conditions.temperature).abs() > 1e-9 {
        bail!(
            "cell {cell} was fitted at {} V and {} C but the kit header is at {} V and {} C",
            fit.vdd,
            fit.temp,
            conditions.voltage,
            conditions.temperature
        );
    }
    for arc in &fit.arcs {
        let known = |pin: &String| fit.input(pin).is_some();
        if !known(&arc.arc.input) || !arc.arc.side.keys().all(known) {
            bail!("cell {cell}: arc {} names a pin that is not an input of the cell", arc.arc.label());
        }
        if !fit.outputs.iter().any(|pin| pin.name == arc.arc.output) {
            bail!("cell {cell}: arc {} names a pin that is not an output of the cell", arc.arc.label());
        }
    }

    // tables
    let mut outputs = Vec::new();
    for pin in &fit.outputs {
        let mut groups = Vec::new();
        for pin_groups in pin_groups(fit, &pin.name)? {
            if !pin_groups.accepted() {
                continue;
            }
            for group in pin_groups.groups {
                let tables = group_tables(fit, group.arc)?;
                groups.push((group, tables));
            }
        }
        outputs.push(groups);
    }

    let mut text = Text(String::new());
    write_header(&mut text, header, power, &fit.generator, library)?;
    let sizes: BTreeSet<(usize, usize)> = outputs
        .iter()
        .flatten()
        .flat_map(|(_, tables)| tables.iter().map(|table| (table.index_1.len(), table.index_2.len())))
        .collect();
    write_templates(&mut text, &sizes);
    write_waveform(&mut text, &waveform_table)?;

    // cell and power pins
    text.line(1, format!("cell ({cell}) {{"));
    text.line(2, format!("area : {};", fixed(fit.area)?));
    if let Some(kind) = power.level_shifter {
        text.line(2, "is_level_shifter : true;");
        text.line(2, format!("level_shifter_type : {kind};"));
    }
    for supply in &power.pins {
        text.line(2, format!("pg_pin ({}) {{", supply.name));
        text.line(3, format!("pg_type : {};", supply.kind.name()));
        text.line(3, format!("voltage_name : {};", supply.name));
        text.line(2, "}");
    }

    // inputs
    for pin in &fit.inputs {
        text.line(2, format!("pin ({}) {{", identifier("pin", &pin.name)?));
        text.line(3, "direction : input;");
        text.line(3, format!("related_power_pin : {};", power.inputs.power));
        text.line(3, format!("related_ground_pin : {};", power.inputs.ground));
        if power.level_shifter.is_some() {
            text.line(3, "level_shifter_data_pin : true;");
        }
        text.line(3, format!("capacitance : {};", fixed(pin.c_in() * PF)?));
        text.line(3, format!("rise_capacitance : {};", fixed(pin.rise_capacitance * PF)?));
        text.line(3, format!("fall_capacitance : {};", fixed(pin.fall_capacitance * PF)?));
        text.line(3, format!("driver_waveform_rise : \"{WAVEFORM_NAME}\";"));
        text.line(3, format!("driver_waveform_fall : \"{WAVEFORM_NAME}\";"));
        text.line(2, "}");
    }

    // outputs
    let mut written = 0;
    for (pin, groups) in fit.outputs.iter().zip(&outputs) {
        written += groups.len();
        text.line(2, format!("pin ({}) {{", identifier("pin", &pin.name)?));
        text.line(3, "direction : output;");
        text.line(3, format!("related_power_pin : {};", power.outputs.power));
        text.line(3, format!("related_ground_pin : {};", power.outputs.ground));
        text.line(3, format!("function : \"{}\";", quoted("function", &pin.function)?));
        let top = groups.iter().map(|(_, tables)| tables[0].index_2[tables[0].index_2.len() - 1]).reduce(f64::min);
        if let Some(top) = top {
            text.line(3, format!("max_capacitance : {};", fixed(top * PF)?));
        }
        for (group, tables) in groups {
            text.line(3, "timing () {");
            text.line(4, format!("related_pin : \"{}\";", group.arc.arc.input));
            text.line(4, format!("timing_sense : {};", group.arc.arc.sense.name()));
            text.line(4, "timing_type : combinational;");
            if let Some((when, sdf_cond)) = &group.condition {
                text.line(4, format!("when : \"{when}\";"));
                text.line(4, format!("sdf_cond : \"{sdf_cond}\";"));
            }
            for ((name, _, _), table) in TABLES.iter().zip(tables) {
                write_table(&mut text, name, table)?;
            }
            text.line(3, "}");
        }
        text.line(2, "}");
    }
    text.line(1, "}");
    text.line(0, "}");

    if written == 0 {
        return Err(NoAcceptedArc { cell: cell.to_string() }.into());
    }
    Ok(text.0)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::cell::{made_up_arc as arc, made_up_fit as fit_file, EdgeFit, InputPin, PointKind, Sense, Worst};
    use crate::files::Scratch;
    use crate::liberty::header::{self, OperatingConditions, Thresholds};
    use crate::model::{delay_line, slew_square};
    use crate::tool;
    use liberty_parser::Value;

    /// A tt header at 1.2 V and 25 C with 50 % trip points and 20 % to 80 % slews.
    pub(crate) fn header() -> Header {
        let thresholds = Thresholds { input: 50.0, output: 50.0, slew_lower: 20.0, slew_upper: 80.0 };
        Header {
            library: "test_lib".into(),
            delay_model: "table_lookup".into(),
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1uA".into(),
            pulling_resistance_unit: "1kohm".into(),
            leakage_power_unit: "1pW".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            rise: thresholds,
            fall: thresholds,
            slew_derate_from_library: 1.0,
            nom_process: 1.0,
            nom_temperature: 25.0,
            nom_voltage: 1.2,
            operating_conditions: OperatingConditions {
                name: "test_typ".into(),
                process: 1.0,
                temperature: 25.0,
                voltage: 1.2,
            },
            voltage_map: vec![("VDD".into(), 1.2), ("VSS".into(), 0.0)],
        }
    }

    pub(crate) fn worst() -> Worst {
        Worst { ratio: 0.5, percent: 1.0, ps: 0.1, h: 1.0, slew: 1e-11, source: "model".into(), kind: PointKind::Grid }
    }

    /// A made-up edge whose 10 % and 70 % points lie 3 units apart and whose
    /// 20 % and 80 % points 4, at the made-up fit's two slews.
    pub(crate) fn waveform() -> DriverWaveform {
        let points = vec![[0.0, 0.0], [1.0, 0.1], [2.0, 0.2], [2.5, 0.5], [4.0, 0.7], [6.0, 0.8], [7.0, 1.0]];
        DriverWaveform { shape: Shape::new(points, "test").unwrap(), slews: vec![10e-12, 100e-12] }
    }

    /// Delay c0 + c1 C + c2 s (ps, fF) and output slew sqrt(a) C.
    fn edge(delay: [f64; 3], square: f64, accepted: bool) -> EdgeFit {
        EdgeFit {
            delay: delay_line(delay[0], delay[1], delay[2]),
            slew: slew_square(0.0, square),
            delay_worst: worst(),
            slew_worst: worst(),
            accepted,
        }
    }

    fn pin(name: &str, rise: f64, fall: f64) -> InputPin {
        InputPin { name: name.into(), rise_capacitance: rise, fall_capacitance: fall }
    }

    /// Y = !(A&(B|C)). A has two side states; the B arc fails on its fall edge.
    pub(crate) fn oai() -> FitFile {
        let inputs = vec![pin("A", 1.9e-15, 2.1e-15), pin("B", 3.0e-15, 3.0e-15), pin("C", 3.0e-15, 3.0e-15)];
        let (a, b) = (inputs[0].c_in(), inputs[1].c_in());
        let negative = Sense::NegativeUnate;
        let arcs = vec![
            arc("A", negative, &[("B", true), ("C", false)], edge([10.0, 3.0, 0.1], 9.0, true), edge([40.0, 1.0, 0.2], 36.0, true), a),
            arc("A", negative, &[("B", false), ("C", true)], edge([15.0, 1.0, 0.1], 16.0, true), edge([30.0, 2.0, 0.2], 25.0, true), a),
            arc("B", negative, &[("A", true), ("C", false)], edge([10.0, 1.0, 0.1], 9.0, true), edge([10.0, 1.0, 0.1], 9.0, false), b),
        ];
        fit_file("test_oai21", inputs, "!(A&(B|C))", arcs)
    }

    fn cell(text: &str, name: &str) -> liberty_parser::liberty::Group {
        let libraries = liberty_parser::parse_lib(text).unwrap_or_else(|error| panic!("{error:?}"));
        libraries[0].get_cell(name).unwrap().clone()
    }

    fn number(group: &liberty_parser::liberty::Group, name: &str) -> f64 {
        group.simple_attribute(name).unwrap().float()
    }

    fn rows(group: &liberty_parser::liberty::Group, name: &str) -> Vec<Vec<f64>> {
        let table = group.iter_subgroups_of_type(name).next().unwrap();
        table.complex_attribute("values").unwrap().iter().map(Value::float_group).collect()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs()
    }

    #[test]
    fn liberty_writer_template_of_each_size() {
        // a 2 x 3 lattice: two slews, three loads
        let mut fit = oai();
        fit.grid.h = vec![1.0, 2.0, 4.0];
        let text = cell_library(&header(), &waveform(), &fit, "walef_test_oai21_tt", &Power::core(1.2)).unwrap();
        let template = "  lu_table_template (delay_template_2x3) {\n    variable_1 : input_net_transition;\n    \
                        variable_2 : total_output_net_capacitance;\n    index_1 (\"0.001, 0.002\");\n    \
                        index_2 (\"0.001, 0.002, 0.003\");\n  }\n";
        assert!(text.contains(template), "{text}");
        assert_eq!(text.matches("lu_table_template (delay_template").count(), 1, "{text}");
        let named = text.lines().filter(|line| line.trim_end().ends_with("(delay_template_2x3) {")).count();
        // two accepted A groups of four tables, and the template itself
        assert_eq!(named, 2 * 4 + 1, "{text}");
        assert!(!text.contains("delay_template_2x2"), "{text}");
        assert!(text.find(template).unwrap() < text.find("  cell (test_oai21)").unwrap());
    }

    #[test]
    fn liberty_writer_tables_by_hand() {
        let fit = oai();
        let [cell_rise, cell_fall, rise_transition, fall_transition] = group_tables(&fit, &fit.arcs[0]).unwrap();

        // slew 100 ps, load 2 fF: 10 + 3 * 2 + 0.1 * 100 = 26 ps; at 8 fF 44 ps
        assert!(close(cell_rise.values[1][0], 26e-12));
        assert!(close(cell_rise.values[1][1], 44e-12));
        // fall at 2 fF: 40 + 2 + 0.2 * 100 = 62 ps
        assert!(close(cell_fall.values[1][0], 62e-12));
        // transitions at 8 fF: rise 3 C = 24 ps, fall 6 C = 48 ps
        assert!(close(rise_transition.values[0][1], 24e-12));
        assert!(close(fall_transition.values[0][1], 48e-12));
        assert!(close(cell_rise.index_2[1], 8e-15));
        assert_eq!(cell_rise.index_1, vec![10e-12, 100e-12]);

        // the other state's own tables: 15 + 1 * 8 + 10 = 33 ps
        let [other_rise, ..] = group_tables(&fit, &fit.arcs[1]).unwrap();
        assert!(close(other_rise.values[1][1], 33e-12));
    }

    #[test]
    fn liberty_writer_arc_c_in_just_inside_its_pin() {
        // 0.9e-6 of the pin's C_in above and below: written, loads on the arc's own C_in
        for share in [0.9e-6, -0.9e-6] {
            let mut fit = oai();
            let pin = fit.input("A").unwrap().c_in();
            fit.arcs[0].c_in = pin * (1.0 + share);
            let c_in = fit.arcs[0].c_in;
            assert_ne!(c_in, pin);

            let tables = group_tables(&fit, &fit.arcs[0]).unwrap_or_else(|error| panic!("{share}: {error:#}"));
            let loads: Vec<f64> = fit.grid.h.iter().map(|h| h * c_in).collect();
            for table in &tables {
                assert_eq!(table.index_2, loads, "{share}");
            }
            cell_library(&header(), &waveform(), &fit, "walef_test_oai21_tt", &Power::core(1.2))
                .unwrap_or_else(|error| panic!("{share}: {error:#}"));
        }
    }

    #[test]
    fn liberty_writer_refuses_arc_c_in_just_past_its_pin() {
        // 1.1e-6 of the pin's C_in above and below; a `>=` in place of `>` in
        // the limit would differ only at exact equality, which is not tested
        for share in [1.1e-6, -1.1e-6] {
            let mut fit = oai();
            let pin = fit.input("A").unwrap().c_in();
            fit.arcs[0].c_in = pin * (1.0 + share);
            let arc = &fit.arcs[0];

            let error = format!("{:#}", group_tables(&fit, arc).unwrap_err());
            for part in [
                "cell test_oai21".to_string(),
                format!("arc {} ", arc.arc.label()),
                format!("c_in {:e} F", arc.c_in),
                format!("pin A has {:e} F", pin),
            ] {
                assert!(error.contains(&part), "{share}: {part} not in {error}");
            }
            assert!(cell_library(&header(), &waveform(), &fit, "walef_test_oai21_tt", &Power::core(1.2)).is_err(), "{share}");
        }
    }

    #[test]
    fn liberty_writer_max_capacitance_is_the_least_top_load() {
        // A (2 fF) and B (3 fF) both accepted: the top loads are 8 and 12 fF, so 0.008 pF in either order
        for order in [["A", "B"], ["B", "A"]] {
            let inputs: Vec<InputPin> =
                order.iter().map(|name| if *name == "A" { pin("A", 2e-15, 2e-15) } else { pin("B", 3e-15, 3e-15) }).collect();
            let arcs: Vec<ArcFit> = order
                .iter()
                .map(|name| {
                    let (other, c_in) = if *name == "A" { ("B", 2e-15) } else { ("A", 3e-15) };
                    arc(name, Sense::NegativeUnate, &[(other, true)], edge([10.0, 1.0, 0.1], 9.0, true), edge([10.0, 1.0, 0.1], 9.0, true), c_in)
                })
                .collect();
            let fit = fit_file("test_nand2", inputs, "!A | !B", arcs);
            let text = cell_library(&header(), &waveform(), &fit, "walef_test_nand2_tt", &Power::core(1.2)).unwrap();
            let y = cell(&text, "test_nand2").get_pin("Y").unwrap().clone();
            assert!(close(number(&y, "max_capacitance"), 0.008), "{order:?}");
        }
    }

    fn timings(text: &str, cell_name: &str) -> Vec<liberty_parser::liberty::Group> {
        cell(text, cell_name).get_pin("Y").unwrap().iter_subgroups_of_type("timing").cloned().collect()
    }

    fn attribute(group: &liberty_parser::liberty::Group, name: &str) -> Option<String> {
        group.simple_attribute(name).map(|value| match value {
            Value::String(text) | Value::Expression(text) => text.clone(),
            other => format!("{other:?}"),
        })
    }

    #[test]
    fn liberty_writer_cell() {
        let fit = oai();
        let text = cell_library(&header(), &waveform(), &fit, "walef_test_oai21_tt", &Power::core(1.2)).unwrap();
        assert_eq!(text, cell_library(&header(), &waveform(), &fit, "walef_test_oai21_tt", &Power::core(1.2)).unwrap());
        assert!(text.starts_with("/* Generated by walef test (walef liberty, merged by walef merge) from its model file. */\n"));
        let cell = cell(&text, "test_oai21");

        // capacitance in pF: 0.5 * (1.9 + 2.1) fF = 0.002 pF
        let a = cell.get_pin("A").unwrap();
        assert!(close(number(a, "capacitance"), 0.002));
        assert!(close(number(a, "rise_capacitance"), 0.0019));
        assert!(close(number(a, "fall_capacitance"), 0.0021));

        // A's two states each in a group of its own; B missed its fall edge and is left out
        let y = cell.get_pin("Y").unwrap();
        let groups = timings(&text, "test_oai21");
        assert_eq!(groups.len(), 2);
        for timing in &groups {
            assert_eq!(attribute(timing, "related_pin").as_deref(), Some("A"));
        }
        assert_eq!(attribute(&groups[0], "when").as_deref(), Some("B&!C"));
        assert_eq!(attribute(&groups[0], "sdf_cond").as_deref(), Some("B == 1'b1 && C == 1'b0"));
        assert_eq!(attribute(&groups[1], "when").as_deref(), Some("!B&C"));
        assert!(close(number(y, "max_capacitance"), 0.008));

        // values read back in ns, rise and fall apart, each state its own
        assert!(close(rows(&groups[0], "cell_rise")[1][0], 0.026));
        assert!(close(rows(&groups[0], "cell_fall")[1][0], 0.062));
        assert!(close(rows(&groups[1], "cell_rise")[1][1], 0.033));
        assert!(close(rows(&groups[0], "rise_transition")[0][1], 0.024));
        assert!(close(rows(&groups[0], "fall_transition")[0][1], 0.048));
        for (timing, arc) in groups.iter().zip(&fit.arcs) {
            let tables = group_tables(&fit, arc).unwrap();
            for ((name, _, _), table) in TABLES.iter().zip(&tables) {
                for (read, row) in rows(timing, name).iter().zip(&table.values) {
                    for (read, value) in read.iter().zip(row) {
                        assert!((read - value * NS).abs() <= 1e-6 * (value * NS).abs(), "{name}: {read} against {value}");
                    }
                }
            }
        }

        // our own reader takes the written header back
        let mut read = header::parse(text.as_bytes(), "written").unwrap();
        read.library = "test_lib".into();
        assert_eq!(read, header());
    }

    #[test]
    fn liberty_writer_one_missed_state_leaves_out_the_pin() {
        // A's second state misses on its rise edge, B now holds
        let mut fit = oai();
        fit.arcs[1].edges.get_mut(&Edge::Rise).unwrap().accepted = false;
        fit.arcs[2].edges.get_mut(&Edge::Fall).unwrap().accepted = true;
        let text = cell_library(&header(), &waveform(), &fit, "walef_test_oai21_tt", &Power::core(1.2)).unwrap();
        let groups = timings(&text, "test_oai21");
        assert_eq!(groups.len(), 1);
        assert_eq!(attribute(&groups[0], "related_pin").as_deref(), Some("B"));
        assert_eq!(attribute(&groups[0], "when"), None);
        assert_eq!(attribute(&groups[0], "sdf_cond"), None);

        // the same with the missed state first
        fit.arcs.swap(0, 1);
        let text = cell_library(&header(), &waveform(), &fit, "walef_test_oai21_tt", &Power::core(1.2)).unwrap();
        let pins: Vec<_> = timings(&text, "test_oai21").iter().map(|timing| attribute(timing, "related_pin")).collect();
        assert_eq!(pins, vec![Some("B".to_string())]);
    }

    #[test]
    fn liberty_writer_both_senses() {
        // xnor2_1 A: positive with B = 1, negative with B = 0, each group with its
        // own state's sense, whichever state the fit file gives first
        let inputs = vec![pin("A", 2e-15, 2e-15), pin("B", 2e-15, 2e-15)];
        let c_in = inputs[0].c_in();
        let positive = arc("A", Sense::PositiveUnate, &[("B", true)], edge([10.0, 1.0, 0.1], 9.0, true), edge([12.0, 1.0, 0.1], 9.0, true), c_in);
        let negative = arc("A", Sense::NegativeUnate, &[("B", false)], edge([11.0, 1.0, 0.1], 9.0, true), edge([13.0, 1.0, 0.1], 9.0, true), c_in);
        let some = |text: &str| Some(text.to_string());
        let positive_group = (some("positive_unate"), some("B"), some("B == 1'b1"));
        let negative_group = (some("negative_unate"), some("!B"), some("B == 1'b0"));
        for (arcs, expected) in [
            (vec![positive.clone(), negative.clone()], vec![positive_group.clone(), negative_group.clone()]),
            (vec![negative, positive], vec![negative_group, positive_group]),
        ] {
            let fit = fit_file("test_xnor2", inputs.clone(), "(A&B) | (!A&!B)", arcs);
            let text = cell_library(&header(), &waveform(), &fit, "walef_test_xnor2_tt", &Power::core(1.2)).unwrap();
            let found: Vec<(Option<String>, Option<String>, Option<String>)> = timings(&text, "test_xnor2")
                .iter()
                .map(|timing| (attribute(timing, "timing_sense"), attribute(timing, "when"), attribute(timing, "sdf_cond")))
                .collect();
            assert_eq!(found, expected);
        }
    }

    #[test]
    fn liberty_writer_conditions_of_mux2_s() {
        // S falls the output with A0 = 1, A1 = 0 and raises it with A0 = 0, A1 = 1
        let inputs: Vec<InputPin> = ["A0", "A1", "S"].iter().map(|name| pin(name, 2e-15, 2e-15)).collect();
        let fitted = || edge([10.0, 1.0, 0.1], 9.0, true);
        let negative = arc("S", Sense::NegativeUnate, &[("A0", true), ("A1", false)], fitted(), fitted(), 2e-15);
        let positive = arc("S", Sense::PositiveUnate, &[("A0", false), ("A1", true)], fitted(), fitted(), 2e-15);
        let fit = fit_file("test_mux2", inputs, "(A0&!S) | (A1&S)", vec![negative, positive]);
        assert_eq!(condition(&fit, &fit.arcs[0]).unwrap(), ("A0&!A1".to_string(), "A0 == 1'b1 && A1 == 1'b0".to_string()));
        assert_eq!(condition(&fit, &fit.arcs[1]).unwrap(), ("!A0&A1".to_string(), "A0 == 1'b0 && A1 == 1'b1".to_string()));
        let text = cell_library(&header(), &waveform(), &fit, "walef_test_mux2_tt", &Power::core(1.2)).unwrap();
        let senses: Vec<(Option<String>, Option<String>)> =
            timings(&text, "test_mux2").iter().map(|timing| (attribute(timing, "timing_sense"), attribute(timing, "when"))).collect();
        assert_eq!(
            senses,
            vec![(Some("negative_unate".into()), Some("A0&!A1".into())), (Some("positive_unate".into()), Some("!A0&A1".into()))]
        );
    }

    #[test]
    fn liberty_writer_conditions_of_a221oi() {
        let inputs: Vec<InputPin> = ["A1", "A2", "B1", "B2", "C1"].iter().map(|name| pin(name, 2e-15, 2e-15)).collect();
        let negative = Sense::NegativeUnate;
        let fitted = || edge([10.0, 1.0, 0.1], 9.0, true);
        let c1 = arc("C1", negative, &[("A1", false), ("A2", true), ("B1", true), ("B2", false)], fitted(), fitted(), 2e-15);
        let a1 = arc("A1", negative, &[("A2", true), ("B1", false), ("B2", false), ("C1", false)], fitted(), fitted(), 2e-15);
        let fit = fit_file("test_a221oi", inputs, "!((A1&A2) | (B1&B2) | C1)", vec![c1, a1]);

        let (when, sdf_cond) = condition(&fit, &fit.arcs[0]).unwrap();
        assert_eq!(when, "!A1&A2&B1&!B2");
        assert_eq!(sdf_cond, "A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0");
        let (when, sdf_cond) = condition(&fit, &fit.arcs[1]).unwrap();
        assert_eq!(when, "A2&!B1&!B2&!C1");
        assert_eq!(sdf_cond, "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0");

        // a state that names a pin the cell lacks, or leaves one out
        let mut stranger = fit.arcs[1].clone();
        stranger.arc.side.insert("D1".into(), true);
        let error = format!("{:#}", condition(&fit, &stranger).unwrap_err());
        assert!(error.contains("D1"), "{error}");
        let mut short = fit.arcs[1].clone();
        short.arc.side.remove("C1");
        let error = format!("{:#}", condition(&fit, &short).unwrap_err());
        assert!(error.contains("C1"), "{error}");
        let mut itself = fit.arcs[1].clone();
        itself.arc.side.insert("A1".into(), true);
        assert!(condition(&fit, &itself).is_err());
    }

    fn library_group(text: &str) -> liberty_parser::liberty::Group {
        let libraries = liberty_parser::parse_lib(text).unwrap_or_else(|error| panic!("{error:?}"));
        libraries[0].clone()
    }

    fn floats(group: &liberty_parser::liberty::Group, name: &str) -> Vec<Vec<f64>> {
        group.complex_attribute(name).unwrap().iter().map(Value::float_group).collect()
    }

    #[test]
    fn liberty_writer_driver_waveform_by_hand() {
        // rise slews from 10 % to 70 %, fall slews from 20 % to 80 %, derate 0.5
        let mut header = header();
        header.rise.slew_lower = 10.0;
        header.rise.slew_upper = 70.0;
        header.slew_derate_from_library = 0.5;
        let waveform = DriverWaveform { slews: vec![30e-12, 90e-12], ..waveform() };
        let text = cell_library(&header, &waveform, &oai(), "walef_test_oai21_tt", &Power::core(1.2)).unwrap();
        let library = library_group(&text);
        let group = library.iter_subgroups_of_type("normalized_driver_waveform").next().unwrap();
        let slews = &floats(group, "index_1")[0];
        let shares = &floats(group, "index_2")[0];
        let values = floats(group, "values");
        assert_eq!(shares, &vec![0.0, 0.1, 0.2, 0.5, 0.7, 0.8, 1.0]);
        assert_eq!(values.len(), 2);

        // 90 ps derated to 45 ps between 10 % (time 1) and 70 % (time 4) is
        // 15 ps a unit, so 50 % (time 2.5) comes 37.5 ps after the start
        let row = slews.iter().position(|slew| close(*slew, 0.09)).unwrap();
        let column = shares.iter().position(|share| *share == 0.5).unwrap();
        assert!(close(values[row][column], 0.0375), "{values:?}");
        assert_eq!(values[row][0], 0.0);
        // the 30 ps row is a third of it, the end at 7 units
        assert!(close(values[1 - row][column], 0.0125), "{values:?}");
        assert!(close(values[row][6], 0.105), "{values:?}");
    }

    #[test]
    fn liberty_writer_pins_name_the_driver_waveform() {
        let text = cell_library(&header(), &waveform(), &oai(), "walef_test_oai21_tt", &Power::core(1.2)).unwrap();
        let library = library_group(&text);

        // template of the waveform's own size
        let template =
            library.iter_subgroups_of_type("lu_table_template").find(|group| group.name == WAVEFORM_TEMPLATE).unwrap();
        assert_eq!(attribute(template, "variable_1").as_deref(), Some("input_net_transition"));
        assert_eq!(attribute(template, "variable_2").as_deref(), Some("normalized_voltage"));
        assert_eq!(floats(template, "index_1")[0].len(), 2);
        assert_eq!(floats(template, "index_2")[0].len(), 7);

        // one waveform, by name, after its template and before the cell
        let groups: Vec<_> = library.iter_subgroups_of_type("normalized_driver_waveform").collect();
        assert_eq!(groups.len(), 1);
        assert_eq!(groups[0].name, WAVEFORM_TEMPLATE);
        assert_eq!(attribute(groups[0], "driver_waveform_name").as_deref(), Some(WAVEFORM_NAME));
        assert!(close(floats(groups[0], "index_1")[0][1], 0.1));
        let at = |pattern: &str| text.find(pattern).unwrap();
        assert!(at("lu_table_template (driver_waveform_template)") < at("normalized_driver_waveform ("));
        assert!(at("normalized_driver_waveform (") < at("  cell (test_oai21)"));

        // every input pin names it for both edges, the output none
        let cell = cell(&text, "test_oai21");
        let mut inputs = 0;
        for pin in cell.iter_pins() {
            let named = (attribute(pin, "driver_waveform_rise"), attribute(pin, "driver_waveform_fall"));
            if attribute(pin, "direction").as_deref() == Some("input") {
                inputs += 1;
                assert_eq!(named, (Some(WAVEFORM_NAME.to_string()), Some(WAVEFORM_NAME.to_string())), "pin {}", pin.name);
            } else {
                assert_eq!(named, (None, None), "pin {}", pin.name);
            }
        }
        assert_eq!(inputs, 3);
    }

    #[test]
    fn liberty_writer_waveform_slews_are_the_union() {
        let mut refined = oai();
        refined.grid.slew = vec![10e-12, 55e-12, 100e-12 * (1.0 + 1e-9)];
        let waveform = DriverWaveform::over(waveform().shape, &[oai(), refined]).unwrap();
        assert_eq!(waveform.slews, vec![10e-12, 55e-12, 100e-12]);
        assert!(DriverWaveform::over(waveform.shape.clone(), &[]).is_err());
    }

    #[test]
    fn liberty_writer_refuses_a_missing_or_garbled_edge() {
        let scratch = Scratch::new("waveform");
        let path = scratch.0.join("tt.toml");
        let fits = [oai()];
        let error = format!("{:#}", DriverWaveform::read(&path, &fits).unwrap_err());
        assert!(error.contains("driver edge") && error.contains("tt.toml"), "{error}");
        for (text, says) in [
            ("corner = \"tt\"\n", "holds no driver edge"),
            ("edge = [[0.0, 0.0], [1.0]]\n", "garbled"),
            ("edge = [[0.0, 0.0], [2.0, 0.5], [1.0, 1.0]]\n", "not monotonic"),
        ] {
            std::fs::write(&path, text).unwrap();
            let error = format!("{:#}", DriverWaveform::read(&path, &fits).unwrap_err());
            assert!(error.contains("driver edge") && error.contains(says), "{text}: {error}");
        }
        std::fs::write(&path, "edge = [[0.0, 0.0], [1.0, 0.5], [2.0, 1.0]]\n").unwrap();
        assert_eq!(DriverWaveform::read(&path, &fits).unwrap().slews, vec![10e-12, 100e-12]);

        // thresholds that bound no interval, or slews out of order, fail the library
        let mut swapped = header();
        swapped.rise.slew_lower = 80.0;
        swapped.rise.slew_upper = 20.0;
        let error = format!("{:#}", cell_library(&swapped, &waveform(), &oai(), "walef_test_oai21_tt", &Power::core(1.2)).unwrap_err());
        assert!(error.contains("cannot be scaled"), "{error}");
        let unordered = DriverWaveform { slews: vec![100e-12, 10e-12], ..waveform() };
        let error = format!("{:#}", cell_library(&header(), &unordered, &oai(), "walef_test_oai21_tt", &Power::core(1.2)).unwrap_err());
        assert!(error.contains("driver waveform"), "{error}");
    }

    #[test]
    fn liberty_writer_no_accepted_group() {
        let mut fit = oai();
        for arc in &mut fit.arcs {
            arc.edges.get_mut(&Edge::Rise).unwrap().accepted = false;
        }
        let error = cell_library(&header(), &waveform(), &fit, "walef_test_oai21_tt", &Power::core(1.2)).unwrap_err();
        assert_eq!(error.downcast_ref::<NoAcceptedArc>().unwrap().cell, "test_oai21");
    }

    // ------------------------------------------------------------------------
    // Supplies
    // ------------------------------------------------------------------------

    #[test]
    fn liberty_writer_core_supplies_as_before() {
        let text = cell_library(&header(), &waveform(), &oai(), "walef_test_oai21_tt", &Power::core(1.2)).unwrap();
        let pg_pins = "    area : 7.257600;\n    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n    \
                       pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n    pin (A) {\n";
        for part in [
            "  default_operating_conditions : test_typ;\n  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0);\n  lu_table_template (",
            pg_pins,
            "      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      capacitance : ",
            "      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      function : ",
        ] {
            assert!(text.contains(part), "{part} not in {text}");
        }
        assert_eq!(text.matches("related_power_pin : VDD;").count(), 4, "{text}");
        assert_eq!(text.matches("voltage_map").count(), 2, "{text}");
        assert!(!text.contains("level_shifter"), "{text}");
    }

    /// o = i from vdd to iovdd.
    pub(crate) fn level_up() -> FitFile {
        let input = pin("i", 2e-15, 2e-15);
        let c_in = input.c_in();
        let mut shifter = arc("i", Sense::PositiveUnate, &[], edge([40.0, 2.0, 0.2], 25.0, true), edge([50.0, 3.0, 0.2], 16.0, true), c_in);
        shifter.arc.output = "o".into();
        let mut fit = fit_file("test_level_up", vec![input], "i", vec![shifter]);
        fit.outputs[0].name = "o".into();
        fit
    }

    /// The test header with the supplies of the kit's io header at tt.
    pub(crate) fn io_header() -> Header {
        let map = [("vdd", 1.2), ("iovdd", 3.3), ("iovss", 0.0), ("vss", 0.0), ("GND", 0.0)];
        Header { voltage_map: map.iter().map(|(name, volts)| (name.to_string(), *volts)).collect(), ..header() }
    }

    fn shifter_library(header: &Header, power: &Power) -> Result<String> {
        cell_library(header, &waveform(), &level_up(), "walef_test_level_up_tt", power)
    }

    #[test]
    fn liberty_writer_level_shifter() {
        let text = shifter_library(&io_header(), &Power::level_shifter(1.2, 3.3)).unwrap();
        let cell = cell(&text, "test_level_up");
        assert_eq!(attribute(&cell, "is_level_shifter").as_deref(), Some("Bool(true)"));
        assert_eq!(attribute(&cell, "level_shifter_type").as_deref(), Some("LH"));

        // pg pins in order, each naming its own voltage_map entry
        let pg_pins: Vec<(String, Option<String>, Option<String>)> = cell
            .iter_subgroups_of_type("pg_pin")
            .map(|pin| (pin.name.clone(), attribute(pin, "pg_type"), attribute(pin, "voltage_name")))
            .collect();
        let some = |text: &str| Some(text.to_string());
        assert_eq!(
            pg_pins,
            vec![
                ("vdd".to_string(),   some("primary_power"),  some("vdd")),
                ("iovdd".to_string(), some("primary_power"),  some("iovdd")),
                ("vss".to_string(),   some("primary_ground"), some("vss")),
            ]
        );
        let read = header::parse(text.as_bytes(), "written").unwrap();
        assert_eq!(read.voltage_map, vec![("vdd".to_string(), 1.2), ("iovdd".to_string(), 3.3), ("vss".to_string(), 0.0)]);
        assert_eq!(read.io_supplies().unwrap(), header::IoSupplies { vdd: 1.2, iovdd: 3.3, vss: 0.0 });

        // the input on the core supply, the output on the io supply
        let rails = |name: &str| {
            let pin = cell.get_pin(name).unwrap();
            (attribute(pin, "related_power_pin"), attribute(pin, "related_ground_pin"), attribute(pin, "level_shifter_data_pin"))
        };
        assert_eq!(rails("i"), (some("vdd"), some("vss"), some("Bool(true)")));
        assert_eq!(rails("o"), (some("iovdd"), some("vss"), None));
        assert_eq!(attribute(cell.get_pin("o").unwrap(), "function").as_deref(), Some("i"));
        assert_eq!(cell.get_pin("o").unwrap().iter_subgroups_of_type("timing").count(), 1);
    }

    #[test]
    fn liberty_writer_refuses_supplies_that_disagree() {
        let refused = |header: &Header, power: &Power, says: &str| {
            let error = format!("{:#}", shifter_library(header, power).unwrap_err());
            assert!(error.contains("cell test_level_up") && error.contains(says), "{power:?}: {error}");
        };

        // core supply 0.5e-9 V off the operating conditions is one voltage, 2e-9 V is not, either way
        for off in [0.5e-9, -0.5e-9] {
            shifter_library(&header(), &Power::core(1.2 + off)).unwrap_or_else(|error| panic!("{off}: {error:#}"));
            shifter_library(&header(), &Power::level_shifter(1.2 + off, 3.3)).unwrap_or_else(|error| panic!("{off}: {error:#}"));
        }
        for off in [2e-9, -2e-9] {
            refused(&header(), &Power::core(1.2 + off), "supply VDD is at");
            refused(&io_header(), &Power::level_shifter(1.2 + off, 3.3), "supply vdd is at");
        }
        refused(&header(), &Power::core(1.08), "supply VDD is at 1.08 V but the kit header's operating conditions test_typ are at 1.2 V");
        refused(&header(), &Power::core(f64::NAN), "supply VDD is at NaN V");

        // an io supply at or below the core supply, or none at all
        for iovdd in [1.2, 1.1, f64::NAN] {
            refused(&header(), &Power::level_shifter(1.2, iovdd), "supply iovdd at");
        }
        shifter_library(&header(), &Power::level_shifter(1.2, 1.2 + 1e-6)).unwrap();

        // a supply that the header maps elsewhere, by its own name only
        refused(&io_header(), &Power::level_shifter(1.2, 3.3 + 2e-9), "supply iovdd is at");
        let mut mapped = header();
        mapped.voltage_map[0].1 = 1.3;
        refused(&mapped, &Power::core(1.2), "supply VDD is at 1.2 V but library test_lib maps it to 1.3 V");
        shifter_library(&mapped, &Power::level_shifter(1.2, 3.3)).unwrap();
    }

    #[test]
    fn liberty_writer_level_shifter_read_by_sta_and_yosys() {
        let scratch = Scratch::new("level-shifter-tools");
        let text = shifter_library(&io_header(), &Power::level_shifter(1.2, 3.3)).unwrap();
        std::fs::write(scratch.0.join("shifter.lib"), &text).unwrap();
        let clean = |tool: &str, output: &tool::Output| {
            assert!(output.status.success(), "{tool} ended with {}: {}", output.status, output.text);
            let faults: Vec<&str> = output.text.lines().filter(|line| tool::is_fault(line)).collect();
            assert!(faults.is_empty(), "{tool} printed {faults:?}");
        };

        // sta
        let run = "read.tcl";
        let script = "read_liberty shifter.lib\nforeach pin [get_lib_pins walef_test_level_up_tt/test_level_up/*] {\n  \
                      puts \"[get_name $pin] [get_property $pin direction]\"\n}\n";
        std::fs::write(scratch.0.join(run), script).unwrap();
        let output = tool::run("sta", "sta", &["-no_init", "-no_splash", "-exit", run], &scratch.0, "sta.log", &[]).unwrap();
        clean("sta", &output);
        assert_eq!(output.text, "i input\no output\n");

        // yosys
        let output = tool::run("yosys", "yosys", &["-Q", "-p", "read_liberty -lib shifter.lib"], &scratch.0, "yosys.log", &[]).unwrap();
        clean("yosys", &output);
        assert!(output.text.contains("Imported 1 cell types from liberty file."), "{}", output.text);
    }

    #[test]
    fn liberty_writer_number_format() {
        assert_eq!(fixed(0.002).unwrap(), "0.002000000");
        assert_eq!(fixed(0.0123456789).unwrap(), "0.01234568");
        assert_eq!(fixed(-2.5).unwrap(), "-2.500000");
        assert_eq!(fixed(0.0).unwrap(), "0");
        assert!(fixed(f64::NAN).is_err());
    }
}
