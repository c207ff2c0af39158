// ============================================================================
// writer.rs    Liberty text of one cell from its fit file
// ============================================================================

use std::collections::BTreeMap;
use std::fmt;

use anyhow::{anyhow, bail, Context, Result};

use super::header::Header;
use super::table::Table;
use crate::cell::{ArcFit, Edge, FitFile, Model, Sense};

pub const TEMPLATE: &str = "delay_template";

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

/// The arcs of one related pin and sense to one output.
#[derive(Debug)]
pub struct TimingGroup<'a> {
    pub input: &'a str,
    pub sense: Sense,
    pub arcs: Vec<&'a ArcFit>,
    /// Side-state condition, set where the related pin has arcs of both senses.
    pub when: Option<String>,
}

impl TimingGroup<'_> {
    pub fn accepted(&self) -> bool {
        self.arcs.iter().all(|arc| arc.accepted())
    }
}

/// Every timing group of an output, accepted or not, by input pin order and sense.
pub fn timing_groups<'a>(fit: &'a FitFile, output: &str) -> Result<Vec<TimingGroup<'a>>> {
    let mut groups = Vec::new();
    for pin in &fit.inputs {
        let mut senses: BTreeMap<Sense, Vec<&ArcFit>> = BTreeMap::new();
        for arc in fit.arcs.iter().filter(|arc| arc.arc.output == output && arc.arc.input == pin.name) {
            senses.entry(arc.arc.sense).or_default().push(arc);
        }
        let both = senses.len() > 1;
        for (sense, arcs) in senses {
            let when = if both { Some(when(fit, &arcs)?) } else { None };
            groups.push(TimingGroup { input: &pin.name, sense, arcs, when });
        }
    }
    Ok(groups)
}

/// The side states of a group as a minimal sum of products, such as `(A0&!A1) | (!A0&A1)`.
pub fn when(fit: &FitFile, arcs: &[&ArcFit]) -> Result<String> {
    let Some(first) = arcs.first() else {
        bail!("cell {}: a timing group has no arcs", fit.cell);
    };
    let others: Vec<String> =
        fit.inputs.iter().map(|pin| pin.name.clone()).filter(|name| *name != first.arc.input).collect();
    let sides: Vec<BTreeMap<String, bool>> = arcs.iter().map(|arc| arc.arc.side.clone()).collect();
    crate::logic::when(&others, &sides).with_context(|| format!("cell {}: when of {}", fit.cell, first.arc.label()))
}

/// cell_rise, cell_fall, rise_transition and fall_transition of one group, in
/// seconds and farads. Each entry is the largest over the arcs of the group.
pub fn group_tables(fit: &FitFile, arcs: &[&ArcFit]) -> Result<[Table; 4]> {
    let Some(first) = arcs.first() else {
        bail!("cell {}: a timing group has no arcs", fit.cell);
    };
    let pin = fit
        .input(&first.arc.input)
        .ok_or_else(|| anyhow!("cell {}: arc {} names no input of the cell", fit.cell, first.arc.label()))?;
    for arc in arcs {
        if arc.arc.input != first.arc.input || arc.arc.output != first.arc.output {
            bail!("cell {}: arcs {} and {} share a timing group", fit.cell, first.arc.label(), arc.arc.label());
        }
        if (arc.c_in - pin.c_in()).abs() > 1e-6 * pin.c_in().abs() {
            bail!(
                "cell {}: arc {} has c_in {:e} F but pin {} has {:e} F",
                fit.cell,
                arc.arc.label(),
                arc.c_in,
                pin.name,
                pin.c_in()
            );
        }
    }

    // axes
    let slews = fit.grid.slew.clone();
    let loads: Vec<f64> = fit.grid.h.iter().map(|h| h * first.c_in).collect();

    // slowest over the side states
    let table = |edge: Edge, quantity: Quantity| -> Result<Table> {
        let mut values = vec![vec![f64::NEG_INFINITY; loads.len()]; slews.len()];
        for arc in arcs {
            let fitted = arc.edges.get(&edge).ok_or_else(|| {
                anyhow!("cell {}: arc {} has no fit of the {} edge", fit.cell, arc.arc.label(), edge.name())
            })?;
            let model: &Model = match quantity {
                Quantity::Delay => &fitted.delay,
                Quantity::Slew => &fitted.slew,
            };
            for (row, &slew) in values.iter_mut().zip(&slews) {
                for (entry, &load) in row.iter_mut().zip(&loads) {
                    let value = model
                        .eval(load, slew)
                        .with_context(|| format!("cell {}: arc {}", fit.cell, arc.arc.label()))?;
                    *entry = entry.max(value);
                }
            }
        }
        let table = Table { index_1: slews.clone(), index_2: loads.clone(), values };
        table.check().with_context(|| format!("cell {}", fit.cell))?;
        Ok(table)
    };
    let [a, b, c, d] = TABLES.map(|(_, edge, quantity)| table(edge, quantity));
    Ok([a?, b?, c?, d?])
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
    text.line(4, format!("{name} ({TEMPLATE}) {{"));
    text.line(5, format!("index_1 (\"{}\");", list(&table.index_1, NS)?));
    text.line(5, format!("index_2 (\"{}\");", list(&table.index_2, PF)?));
    text.line(5, "values ( \\");
    for (i, row) in table.values.iter().enumerate() {
        let end = if i + 1 < table.values.len() { "," } else { "" };
        text.line(6, format!("\"{}\"{end} \\", list(row, NS)?));
    }
    text.line(5, ");");
    text.line(4, "}");
    Ok(())
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

fn write_header(text: &mut Text, header: &Header, generator: &str, library: &str) -> Result<()> {
    let conditions = &header.operating_conditions;
    let generator = quoted("generator", generator)?;
    if generator.contains("*/") {
        bail!("generator '{generator}' would close the comment");
    }

    text.line(0, format!("/* Generated by {generator} (walef liberty, merged by walef merge) from its fit files. */"));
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
    text.line(1, format!("voltage_map (VDD, {});", conditions.voltage));
    text.line(1, "voltage_map (VSS, 0);");

    // The template axes are placeholders, so that every cell of a corner
    // shares one header. Each table carries its own index.
    text.line(1, format!("lu_table_template ({TEMPLATE}) {{"));
    text.line(2, "variable_1 : input_net_transition;");
    text.line(2, "variable_2 : total_output_net_capacitance;");
    text.line(2, "index_1 (\"0.01, 1\");");
    text.line(2, "index_2 (\"0.001, 0.1\");");
    text.line(1, "}");
    Ok(())
}

/// One library holding the header and one cell, or NoAcceptedArc where no
/// timing group of the cell is accepted.
pub fn cell_library(header: &Header, fit: &FitFile, library: &str) -> Result<String> {
    let cell = identifier("cell", &fit.cell)?;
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

    let mut text = Text(String::new());
    write_header(&mut text, header, &fit.generator, library)?;

    // cell and power pins
    text.line(1, format!("cell ({cell}) {{"));
    text.line(2, format!("area : {};", fixed(fit.area)?));
    for (name, kind) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        text.line(2, format!("pg_pin ({name}) {{"));
        text.line(3, format!("pg_type : {kind};"));
        text.line(3, format!("voltage_name : {name};"));
        text.line(2, "}");
    }

    // inputs
    for pin in &fit.inputs {
        text.line(2, format!("pin ({}) {{", identifier("pin", &pin.name)?));
        text.line(3, "direction : input;");
        text.line(3, "related_power_pin : VDD;");
        text.line(3, "related_ground_pin : VSS;");
        text.line(3, format!("capacitance : {};", fixed(pin.c_in() * PF)?));
        text.line(3, format!("rise_capacitance : {};", fixed(pin.rise_capacitance * PF)?));
        text.line(3, format!("fall_capacitance : {};", fixed(pin.fall_capacitance * PF)?));
        text.line(2, "}");
    }

    // outputs
    let mut written = 0;
    for pin in &fit.outputs {
        let mut groups = Vec::new();
        for group in timing_groups(fit, &pin.name)? {
            if group.accepted() {
                let tables = group_tables(fit, &group.arcs)?;
                groups.push((group, tables));
            }
        }
        written += groups.len();

        text.line(2, format!("pin ({}) {{", identifier("pin", &pin.name)?));
        text.line(3, "direction : output;");
        text.line(3, "related_power_pin : VDD;");
        text.line(3, "related_ground_pin : VSS;");
        text.line(3, format!("function : \"{}\";", quoted("function", &pin.function)?));
        let top = groups.iter().map(|(_, tables)| tables[0].index_2[tables[0].index_2.len() - 1]).reduce(f64::min);
        if let Some(top) = top {
            text.line(3, format!("max_capacitance : {};", fixed(top * PF)?));
        }
        for (group, tables) in &groups {
            text.line(3, "timing () {");
            text.line(4, format!("related_pin : \"{}\";", group.input));
            text.line(4, format!("timing_sense : {};", group.sense.name()));
            text.line(4, "timing_type : combinational;");
            if let Some(when) = &group.when {
                text.line(4, format!("when : \"{when}\";"));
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
mod tests {
    use super::*;
    use crate::cell::{Arc, Domain, EdgeFit, Grid, InputPin, OutputPin, PointKind, Worst};
    use crate::fit::{DELAY_FORM, SLEW_FORM};
    use crate::liberty::header::{self, OperatingConditions, Thresholds};
    use liberty_parser::Value;

    fn header() -> Header {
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
        }
    }

    fn worst() -> Worst {
        Worst { ratio: 0.5, percent: 1.0, ps: 0.1, h: 1.0, slew: 1e-11, source: "model".into(), kind: PointKind::Grid }
    }

    /// Delay c0 + c1 C + c2 s (ps, fF) and output slew sqrt(a) C.
    fn edge(delay: [f64; 3], square: f64, accepted: bool) -> EdgeFit {
        EdgeFit {
            delay: Model { form: DELAY_FORM.into(), params: vec![delay[0], delay[1], delay[2], 0.0, 1.0, 0.0] },
            slew: Model { form: SLEW_FORM.into(), params: vec![0.0, 0.0, square, 0.0, 0.0, 0.0, 0.0, 1.0] },
            delay_worst: worst(),
            slew_worst: worst(),
            accepted,
        }
    }

    fn arc(input: &str, sense: Sense, side: &[(&str, bool)], rise: EdgeFit, fall: EdgeFit, c_in: f64) -> ArcFit {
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
            points: Vec::new(),
        }
    }

    fn pin(name: &str, rise: f64, fall: f64) -> InputPin {
        InputPin { name: name.into(), rise_capacitance: rise, fall_capacitance: fall }
    }

    fn fit_file(cell: &str, inputs: Vec<InputPin>, function: &str, arcs: Vec<ArcFit>) -> FitFile {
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
        }
    }

    /// Y = !(A&(B|C)). A has two side states; the B arc fails on its fall edge.
    fn oai() -> FitFile {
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
    fn liberty_writer_tables_by_hand() {
        let fit = oai();
        let arcs: Vec<&ArcFit> = fit.arcs[..2].iter().collect();
        let [cell_rise, cell_fall, rise_transition, fall_transition] = group_tables(&fit, &arcs).unwrap();

        // slew 100 ps, load 2 fF: max(10+6+10, 15+2+10) = 27 ps
        assert!(close(cell_rise.values[1][0], 27e-12));
        // slew 100 ps, load 8 fF: max(10+24+10, 15+8+10) = 44 ps, the other arc
        assert!(close(cell_rise.values[1][1], 44e-12));
        // fall at 2 fF: max(40+2+20, 30+4+20) = 62 ps
        assert!(close(cell_fall.values[1][0], 62e-12));
        // transitions at 8 fF: rise max(3C, 4C) = 32 ps, fall max(6C, 5C) = 48 ps
        assert!(close(rise_transition.values[0][1], 32e-12));
        assert!(close(fall_transition.values[0][1], 48e-12));
        assert!(close(cell_rise.index_2[1], 8e-15));
        assert_eq!(cell_rise.index_1, vec![10e-12, 100e-12]);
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
            let text = cell_library(&header(), &fit, "walef_test_nand2_tt").unwrap();
            let y = cell(&text, "test_nand2").get_pin("Y").unwrap().clone();
            assert!(close(number(&y, "max_capacitance"), 0.008), "{order:?}");
        }
    }

    #[test]
    fn liberty_writer_cell() {
        let fit = oai();
        let text = cell_library(&header(), &fit, "walef_test_oai21_tt").unwrap();
        assert_eq!(text, cell_library(&header(), &fit, "walef_test_oai21_tt").unwrap());
        assert!(text.starts_with("/* Generated by walef test (walef liberty, merged by walef merge) from its fit files. */\n"));
        let cell = cell(&text, "test_oai21");

        // capacitance in pF: 0.5 * (1.9 + 2.1) fF = 0.002 pF
        let a = cell.get_pin("A").unwrap();
        assert!(close(number(a, "capacitance"), 0.002));
        assert!(close(number(a, "rise_capacitance"), 0.0019));
        assert!(close(number(a, "fall_capacitance"), 0.0021));

        // only the accepted group of A
        let y = cell.get_pin("Y").unwrap();
        let timings: Vec<_> = y.iter_subgroups_of_type("timing").collect();
        assert_eq!(timings.len(), 1);
        assert_eq!(timings[0].simple_attribute("related_pin"), Some(&Value::String("A".into())));
        assert!(timings[0].simple_attribute("when").is_none());
        assert!(close(number(y, "max_capacitance"), 0.008));

        // values read back in ns, rise and fall apart
        assert!(close(rows(timings[0], "cell_rise")[1][0], 0.027));
        assert!(close(rows(timings[0], "cell_fall")[1][0], 0.062));
        assert!(close(rows(timings[0], "rise_transition")[0][1], 0.032));
        assert!(close(rows(timings[0], "fall_transition")[0][1], 0.048));
        let arcs: Vec<&ArcFit> = fit.arcs[..2].iter().collect();
        let tables = group_tables(&fit, &arcs).unwrap();
        for ((name, _, _), table) in TABLES.iter().zip(&tables) {
            for (read, row) in rows(timings[0], name).iter().zip(&table.values) {
                for (read, value) in read.iter().zip(row) {
                    assert!((read - value * NS).abs() <= 1e-6 * (value * NS).abs(), "{name}: {read} against {value}");
                }
            }
        }

        // our own reader takes the written header back
        let mut read = header::parse(text.as_bytes(), "written").unwrap();
        read.library = "test_lib".into();
        assert_eq!(read, header());
    }

    #[test]
    fn liberty_writer_both_senses() {
        let inputs = vec![pin("A", 2e-15, 2e-15), pin("B", 2e-15, 2e-15)];
        let c_in = inputs[0].c_in();
        let arcs = vec![
            arc("A", Sense::PositiveUnate, &[("B", true)], edge([10.0, 1.0, 0.1], 9.0, true), edge([12.0, 1.0, 0.1], 9.0, true), c_in),
            arc("A", Sense::NegativeUnate, &[("B", false)], edge([11.0, 1.0, 0.1], 9.0, true), edge([13.0, 1.0, 0.1], 9.0, true), c_in),
        ];
        let fit = fit_file("test_xnor2", inputs, "!(A^B)", arcs);
        let text = cell_library(&header(), &fit, "walef_test_xnor2_tt").unwrap();
        let cell = cell(&text, "test_xnor2");
        let y = cell.get_pin("Y").unwrap();
        let found: Vec<(Value, Value)> = y
            .iter_subgroups_of_type("timing")
            .map(|timing| (timing.simple_attribute("timing_sense").unwrap().clone(), timing.simple_attribute("when").unwrap().clone()))
            .collect();
        assert_eq!(
            found,
            vec![
                (Value::Expression("positive_unate".into()), Value::String("B".into())),
                (Value::Expression("negative_unate".into()), Value::String("!B".into())),
            ]
        );
    }

    #[test]
    fn liberty_writer_when() {
        let fit = oai();
        assert_eq!(when(&fit, &[&fit.arcs[0]]).unwrap(), "(B&!C)");
        assert_eq!(when(&fit, &[&fit.arcs[0], &fit.arcs[1]]).unwrap(), "(B&!C) | (!B&C)");
        let mut single = fit.arcs[0].clone();
        single.arc.side.remove("C");
        assert!(when(&fit, &[&single]).is_err());
    }

    #[test]
    fn liberty_writer_no_accepted_group() {
        let mut fit = oai();
        for arc in &mut fit.arcs {
            arc.edges.get_mut(&Edge::Rise).unwrap().accepted = false;
        }
        let error = cell_library(&header(), &fit, "walef_test_oai21_tt").unwrap_err();
        assert_eq!(error.downcast_ref::<NoAcceptedArc>().unwrap().cell, "test_oai21");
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
