// ============================================================================
// kit.rs    the process kit: corners, netlists, LEF and model paths
// ============================================================================

use std::ffi::OsStr;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

pub const KIT: &str = "ihp-sg13g2";

// ----------------------------------------------------------------------------
// Corners
// ----------------------------------------------------------------------------

#[derive(Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    /// Section of cornerMOSlv.lib.
    pub section: &'static str,
    /// Volts and degrees Celsius.
    pub vdd: f64,
    pub temp: f64,
    /// Kit Liberty library of the same corner, without the .lib.
    pub liberty: &'static str,
}

pub static CORNERS: [Corner; 3] = [
    Corner { name: "tt", section: "mos_tt", vdd: 1.20, temp:  25.0, liberty: "sg13g2_stdcell_typ_1p20V_25C"   },
    Corner { name: "ss", section: "mos_ss", vdd: 1.08, temp: 125.0, liberty: "sg13g2_stdcell_slow_1p08V_125C" },
    Corner { name: "ff", section: "mos_ff", vdd: 1.32, temp: -40.0, liberty: "sg13g2_stdcell_fast_1p32V_m40C" },
];

pub fn corner(name: &str) -> Result<&'static Corner> {
    match CORNERS.iter().find(|corner| corner.name == name) {
        Some(corner) => Ok(corner),
        None => {
            let known: Vec<&str> = CORNERS.iter().map(|corner| corner.name).collect();
            bail!("unknown corner {name}: the corners of {KIT} are {}", known.join(", "))
        }
    }
}

// ----------------------------------------------------------------------------
// Netlists
// ----------------------------------------------------------------------------

/// One transistor or diode of a cell netlist. Lengths in metres.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    /// In netlist order: d g s b for a transistor.
    pub nodes: Vec<String>,
    pub w: f64,
    pub l: f64,
    /// Fingers and multiplier, 1 where the netlist gives none.
    pub ng: u32,
    pub m: u32,
}

#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    /// From the .subckt line to the .ends line, exactly as in the kit netlist.
    pub text: String,
    pub devices: Vec<Device>,
}

/// Inputs drive only gates; outputs reach a drain or source.
pub fn classify_ports(subckt: &Subckt) -> Result<(Vec<String>, Vec<String>)> {
    let (mut inputs, mut outputs) = (Vec::new(), Vec::new());
    for port in &subckt.ports {
        if port == "VDD" || port == "VSS" {
            continue;
        }
        let at_gate = subckt.devices.iter().any(|device| device.nodes.get(1) == Some(port));
        let at_channel = subckt
            .devices
            .iter()
            .any(|device| device.nodes.first() == Some(port) || device.nodes.get(2) == Some(port));
        match (at_gate, at_channel) {
            (true, false) => inputs.push(port.clone()),
            (_, true) => outputs.push(port.clone()),
            (false, false) => bail!("{}: port {port} reaches no transistor", subckt.name),
        }
    }
    if inputs.is_empty() || outputs.is_empty() {
        bail!("{}: walef needs at least one input and one output", subckt.name);
    }
    Ok((inputs, outputs))
}

// ----------------------------------------------------------------------------
// Kit
// ----------------------------------------------------------------------------

pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    pub fn open(name: &str) -> Result<Kit> {
        Kit::open_at(std::env::var_os("PDK_ROOT").as_deref(), name)
    }

    /// Opens the kit under a given PDK root (None where PDK_ROOT is unset).
    pub fn open_at(pdk_root: Option<&OsStr>, name: &str) -> Result<Kit> {
        if name != KIT {
            bail!("walef characterises {KIT} only, not kit {name}");
        }
        let pdk_root = match pdk_root {
            Some(folder) if !folder.is_empty() => PathBuf::from(folder),
            _ => bail!("PDK_ROOT is not set: set it to the folder that holds {KIT}"),
        };

        let kit = Kit { root: pdk_root.join(KIT) };
        if !kit.root.is_dir() {
            bail!("kit folder {} does not exist (PDK_ROOT is {})", kit.root.display(), pdk_root.display());
        }
        for file in kit.files() {
            if !file.is_file() {
                bail!("kit file {} is missing", file.display());
            }
        }
        Ok(kit)
    }

    fn files(&self) -> Vec<PathBuf> {
        let mut files = vec![self.stdcell_spice(), self.lef(), self.spiceinit(), self.models()];
        files.extend(CORNERS.iter().map(|corner| self.liberty(corner)));
        files
    }

    fn stdcell(&self) -> PathBuf {
        self.root.join("libs.ref").join("sg13g2_stdcell")
    }

    pub fn stdcell_spice(&self) -> PathBuf {
        self.stdcell().join("spice").join("sg13g2_stdcell.spice")
    }

    pub fn lef(&self) -> PathBuf {
        self.stdcell().join("lef").join("sg13g2_stdcell.lef")
    }

    pub fn liberty(&self, corner: &Corner) -> PathBuf {
        self.stdcell().join("lib").join(format!("{}.lib", corner.liberty))
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech").join("ngspice").join(".spiceinit")
    }

    pub fn models(&self) -> PathBuf {
        self.root.join("libs.tech").join("ngspice").join("models").join("cornerMOSlv.lib")
    }

    /// The model sections of a corner library of the kit, in file order.
    pub fn sections_of(&self, path: &Path) -> Result<Vec<String>> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let sections = parse_sections(&text);
        if sections.is_empty() {
            bail!("{} holds no .LIB section", path.display());
        }
        Ok(sections)
    }

    pub fn subckt(&self, cell: &str) -> Result<Subckt> {
        let path = self.stdcell_spice();
        let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        parse_subckt(&text, cell, &path)
    }

    /// Square micrometres, from the SIZE of the cell's MACRO in the LEF.
    pub fn area(&self, cell: &str) -> Result<f64> {
        let path = self.lef();
        let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        parse_area(&text, cell, &path)
    }
}

// ----------------------------------------------------------------------------
// Netlist parser
// ----------------------------------------------------------------------------

/// A standard cell of the kit netlist, with its VDD and VSS ports.
pub(crate) fn parse_subckt(text: &str, cell: &str, source: &Path) -> Result<Subckt> {
    parse_block(text, cell, source, &["VDD", "VSS"])
}

/// A cell of a netlist whose supply ports are named otherwise, such as the io
/// cells' vdd, iovdd and vss.
pub(crate) fn parse_subckt_with(text: &str, cell: &str, source: &Path, supplies: &[&str]) -> Result<Subckt> {
    parse_block(text, cell, source, supplies)
}

fn parse_block(text: &str, cell: &str, source: &Path, supplies: &[&str]) -> Result<Subckt> {
    let at = |number: usize| format!("{}:{}", source.display(), number);

    // Block bounds
    let mut start: Option<(usize, usize)> = None;
    let mut end: Option<usize> = None;
    let mut offset = 0;
    for (index, line) in text.split_inclusive('\n').enumerate() {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("");
        if first.eq_ignore_ascii_case(".subckt") && words.next() == Some(cell) {
            if let Some((_, number)) = start {
                bail!("{}: cell {cell} is defined twice, first at line {}", at(index + 1), number);
            }
            start = Some((offset, index + 1));
        } else if start.is_some() && end.is_none() && first.eq_ignore_ascii_case(".ends") {
            end = Some(offset + line.len());
        }
        offset += line.len();
    }
    let Some((begin, first_line)) = start else {
        bail!("unknown cell {cell}: there is no .subckt {cell} in {}", source.display());
    };
    let Some(finish) = end else {
        bail!("{}: .subckt {cell} has no .ends", at(first_line));
    };
    let block = &text[begin..finish];

    // Logical lines, with continuations joined and comments dropped
    let mut statements: Vec<(usize, String)> = Vec::new();
    for (index, line) in block.lines().enumerate() {
        let number = first_line + index;
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            match statements.last_mut() {
                Some((_, statement)) => {
                    statement.push(' ');
                    statement.push_str(rest);
                }
                None => bail!("{}: continuation line before any statement", at(number)),
            }
        } else {
            statements.push((number, trimmed.to_string()));
        }
    }

    // Ports
    let (_, header) = &statements[0];
    let ports: Vec<String> = header.split_whitespace().skip(2).map(str::to_string).collect();
    if let Some(port) = ports.iter().find(|port| port.contains('=')) {
        bail!("{}: .subckt {cell} has a parameter ({port}), walef reads ports only", at(first_line));
    }
    for supply in supplies {
        if !ports.iter().any(|port| port == supply) {
            bail!("{}: .subckt {cell} has no {supply} port", at(first_line));
        }
    }

    // Devices
    let mut devices = Vec::new();
    for (number, statement) in &statements[1..statements.len() - 1] {
        let kind = statement.chars().next().unwrap_or(' ').to_ascii_uppercase();
        if kind != 'X' && kind != 'M' {
            bail!("{}: cell {cell} has a statement walef cannot read: {statement}", at(*number));
        }
        let device = parse_device(statement).with_context(|| format!("{}: cell {cell}", at(*number)))?;
        devices.push(device);
    }

    Ok(Subckt { name: cell.to_string(), ports, text: block.to_string(), devices })
}

fn parse_device(statement: &str) -> Result<Device> {
    let words: Vec<&str> = statement.split_whitespace().collect();
    let Some(first_parameter) = words.iter().position(|word| word.contains('=')) else {
        bail!("device without parameters: {statement}");
    };
    if first_parameter < 3 {
        bail!("device without nodes or model: {statement}");
    }

    let mut device = Device {
        name: words[0].to_string(),
        model: words[first_parameter - 1].to_string(),
        nodes: words[1..first_parameter - 1].iter().map(|node| node.to_string()).collect(),
        w: f64::NAN,
        l: f64::NAN,
        ng: 1,
        m: 1,
    };
    for word in &words[first_parameter..] {
        let (key, text) = word.split_once('=').with_context(|| format!("{} has a garbled parameter {word}", device.name))?;
        let value = spice_number(text).with_context(|| format!("{} has a parameter {word} that is not a number", device.name))?;
        match key.to_ascii_lowercase().as_str() {
            "w" => device.w = value,
            "l" => device.l = value,
            "ng" => device.ng = count(value).with_context(|| format!("{} has ng={text}", device.name))?,
            "m" => device.m = count(value).with_context(|| format!("{} has m={text}", device.name))?,
            _ => {}
        }
    }
    if !(device.w > 0.0 && device.l > 0.0) {
        bail!("device {} lacks a positive w and l", device.name);
    }
    Ok(device)
}

fn count(value: f64) -> Option<u32> {
    (value >= 1.0 && value.fract() == 0.0 && value <= u32::MAX as f64).then_some(value as u32)
}

/// A SPICE number such as 740.00n, 1.12u or 2.176e-13.
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();

    // Significand
    let mut index = 0;
    if index < bytes.len() && (bytes[index] == b'+' || bytes[index] == b'-') {
        index += 1;
    }
    let digits_from = index;
    while index < bytes.len() && (bytes[index].is_ascii_digit() || bytes[index] == b'.') {
        index += 1;
    }
    if !lower[digits_from..index].bytes().any(|byte| byte.is_ascii_digit()) {
        return None;
    }
    let significand = &lower[..index];

    // Exponent, only where digits follow the e
    let mut exponent: i32 = 0;
    if index < bytes.len() && bytes[index] == b'e' {
        let mut end = index + 1;
        if end < bytes.len() && (bytes[end] == b'+' || bytes[end] == b'-') {
            end += 1;
        }
        let digits = end;
        while end < bytes.len() && bytes[end].is_ascii_digit() {
            end += 1;
        }
        if end > digits {
            exponent = lower[index + 1..end].parse().ok()?;
            index = end;
        }
    }

    // Scale suffix, and unit letters after it as in 0.13um, which SPICE ignores
    const SCALES: [(&str, i32); 9] = [("meg", 6), ("t", 12), ("g", 9), ("k", 3), ("m", -3), ("u", -6), ("n", -9), ("p", -12), ("f", -15)];
    let suffix = &lower[index..];
    let scale = if suffix.is_empty() {
        0
    } else {
        let (name, scale) = SCALES.iter().find(|(name, _)| suffix.starts_with(name))?;
        if !suffix[name.len()..].bytes().all(|byte| byte.is_ascii_alphabetic()) {
            return None;
        }
        *scale
    };

    // One decimal parse keeps 740.00n at the double nearest 7.4e-7.
    let value: f64 = format!("{significand}e{}", exponent + scale).parse().ok()?;
    value.is_finite().then_some(value)
}

/// The committed areas of the level shifters, which the io LEF lacks.
pub const IO_AREA: &str = "lib/io/area.toml";

/// Square micrometres of one cell of an io area file, written by lib/io/area.py.
pub fn io_area(text: &str, cell: &str, source: &str) -> Result<f64> {
    let table: toml::Table = text.parse().with_context(|| format!("{source} is not a TOML file"))?;
    let entry = table
        .get(cell)
        .and_then(toml::Value::as_table)
        .ok_or_else(|| anyhow!("{source} gives no area of {cell}; it holds {}", table.keys().cloned().collect::<Vec<_>>().join(", ")))?;
    let figure = |key: &str| -> Result<f64> {
        let value = entry.get(key).and_then(toml::Value::as_float).ok_or_else(|| anyhow!("{source}: {cell} has no number {key}"))?;
        if !(value.is_finite() && value > 0.0) {
            bail!("{source}: {cell} {key} = {value} is not a positive number");
        }
        Ok(value)
    };
    let (width, height, area) = (figure("width_um")?, figure("height_um")?, figure("area_um2")?);
    if (width * height - area).abs() > 1e-3 {
        bail!("{source}: {cell} area {area} µm² is not its width {width} µm times its height {height} µm");
    }
    Ok(area)
}

/// Names of `.LIB name` sections; a `.lib file section` line is an include, not a section.
fn parse_sections(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            [keyword, name] if keyword.eq_ignore_ascii_case(".lib") => Some(name.to_string()),
            _ => None,
        })
        .collect()
}

// ----------------------------------------------------------------------------
// LEF parser
// ----------------------------------------------------------------------------

fn parse_area(text: &str, cell: &str, source: &Path) -> Result<f64> {
    let at = |number: usize| format!("{}:{}", source.display(), number);
    let mut macro_line: Option<usize> = None;
    let mut size: Option<(f64, f64)> = None;
    let mut closed = false;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split('#').next().unwrap_or("").split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] if *name == cell => {
                if let Some(first) = macro_line {
                    bail!("{}: MACRO {cell} is defined twice, first at line {first}", at(number));
                }
                macro_line = Some(number);
            }
            ["END", name] if *name == cell && macro_line.is_some() && !closed => closed = true,
            ["SIZE", ..] if macro_line.is_some() && !closed => {
                if size.is_some() {
                    bail!("{}: MACRO {cell} has a second SIZE", at(number));
                }
                let (width, height) = match words.as_slice() {
                    ["SIZE", width, "BY", height, ";"] => (width.parse::<f64>(), height.parse::<f64>()),
                    _ => bail!("{}: garbled SIZE of MACRO {cell}: {}", at(number), line.trim()),
                };
                match (width, height) {
                    (Ok(width), Ok(height)) if width > 0.0 && height > 0.0 => size = Some((width, height)),
                    _ => bail!("{}: garbled SIZE of MACRO {cell}: {}", at(number), line.trim()),
                }
            }
            _ => {}
        }
    }

    let Some(first) = macro_line else {
        bail!("no MACRO {cell} in {}", source.display());
    };
    if !closed {
        bail!("{}: MACRO {cell} has no END {cell}", at(first));
    }
    match size {
        Some((width, height)) => Ok(width * height),
        None => bail!("{}: MACRO {cell} has no SIZE", at(first)),
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::files::Scratch;

    // Kit in place
    fn kit() -> Kit {
        Kit::open(KIT).unwrap_or_else(|error| panic!("the kit tests need the kit in place: {error:#}"))
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }


    /// A kit tree of empty files, all but the one named.
    fn fake_kit(tag: &str, without: &str) -> Scratch {
        let scratch = Scratch::new(&format!("kit-{tag}"));
        let kit = Kit { root: scratch.0.join(KIT) };
        for file in kit.files() {
            if file.file_name().unwrap() != without {
                fs::create_dir_all(file.parent().unwrap()).unwrap();
                fs::write(&file, "").unwrap();
            }
        }
        scratch
    }

    fn message(outcome: Result<Kit>) -> String {
        match outcome {
            Ok(kit) => panic!("kit opened at {}", kit.root.display()),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn kit_corners() {
        let ss = corner("ss").unwrap();
        assert_eq!((ss.section, ss.vdd, ss.temp), ("mos_ss", 1.08, 125.0));
        assert_eq!(ss.liberty, "sg13g2_stdcell_slow_1p08V_125C");
        let error = format!("{:#}", corner("typ").unwrap_err());
        assert!(error.contains("typ") && error.contains("tt, ss, ff"), "{error}");
    }

    #[test]
    fn kit_inv_1_netlist() {
        let inv = kit().subckt("sg13g2_inv_1").unwrap();
        assert_eq!(inv.ports, ["Y", "A", "VDD", "VSS"]);
        assert!(inv.text.starts_with(".subckt sg13g2_inv_1 Y A VDD VSS\n"), "{}", inv.text);
        assert!(inv.text.trim_end().ends_with(".ends"), "{}", inv.text);
        assert_eq!(inv.devices.len(), 2);

        let nmos = inv.devices.iter().find(|device| device.model == "sg13_lv_nmos").unwrap();
        let pmos = inv.devices.iter().find(|device| device.model == "sg13_lv_pmos").unwrap();
        assert_eq!(nmos.nodes, ["Y", "A", "VSS", "VSS"]);
        assert_eq!(pmos.nodes, ["Y", "A", "VDD", "VDD"]);
        assert!(close(nmos.w, 0.74e-6), "nMOS w {}", nmos.w);
        assert!(close(pmos.w, 1.12e-6), "pMOS w {}", pmos.w);
        assert!(close(nmos.l, 0.13e-6) && close(pmos.l, 0.13e-6));
        assert_eq!((nmos.ng, nmos.m), (1, 1));
    }

    #[test]
    fn kit_nand3_1_area() {
        // LEF: SIZE 2.4 BY 3.78, so 9.072 square micrometres
        let area = kit().area("sg13g2_nand3_1").unwrap();
        assert!(close(area, 9.072), "area {area}");
    }

    #[test]
    fn kit_every_cell() {
        let kit = kit();
        let text = fs::read_to_string(kit.stdcell_spice()).unwrap();
        let cells: Vec<&str> = text.lines().filter_map(|line| line.strip_prefix(".subckt ")?.split(' ').next()).collect();
        assert!(cells.len() > 50, "{} cells", cells.len());
        for cell in cells {
            let subckt = kit.subckt(cell).unwrap_or_else(|error| panic!("{error:#}"));
            assert!(subckt.devices.iter().all(|device| device.w > 0.0 && device.l > 0.0));
            kit.area(cell).unwrap_or_else(|error| panic!("{error:#}"));
        }
    }

    #[test]
    fn kit_unknown_cell() {
        let error = format!("{:#}", kit().subckt("sg13g2_nocell_1").unwrap_err());
        assert!(error.contains("sg13g2_nocell_1") && error.contains("sg13g2_stdcell.spice"), "{error}");
        let error = format!("{:#}", kit().area("sg13g2_nocell_1").unwrap_err());
        assert!(error.contains("sg13g2_nocell_1") && error.contains("sg13g2_stdcell.lef"), "{error}");
    }

    #[test]
    fn kit_pdk_root_unset() {
        let error = message(Kit::open_at(None, KIT));
        assert!(error.contains("PDK_ROOT is not set"), "{error}");
    }

    #[test]
    fn kit_wrong_name() {
        let scratch = fake_kit("nokit", "");
        let error = message(Kit::open_at(Some(scratch.0.as_os_str()), "nokit"));
        assert!(error.contains("nokit"), "{error}");
    }

    #[test]
    fn kit_missing_files() {
        for file in ["sg13g2_stdcell.lef", "sg13g2_stdcell.spice"] {
            let scratch = fake_kit("missing", file);
            let error = message(Kit::open_at(Some(scratch.0.as_os_str()), KIT));
            assert!(error.contains(file) && error.contains("missing"), "{error}");
        }
        let scratch = Scratch::new("kit-empty");
        let error = message(Kit::open_at(Some(scratch.0.as_os_str()), KIT));
        assert!(error.contains("does not exist"), "{error}");
    }

    #[test]
    fn kit_netlist_forms() {
        let source = Path::new("cells.spice");
        let text = "\
.subckt cell_a Y A
+ VDD VSS
XN0 Y A VSS VSS
+ sg13_lv_nmos w=1u l=130n ng=2
.ends
.subckt cell_b Y A VDD
XN0 Y A VDD VDD sg13_lv_nmos w=1u l=130n
.ends
";
        let cell = parse_subckt(text, "cell_a", source).unwrap();
        assert_eq!(cell.ports, ["Y", "A", "VDD", "VSS"]);
        assert_eq!(cell.text, text.split(".subckt cell_b").next().unwrap());
        assert_eq!(cell.devices[0].nodes, ["Y", "A", "VSS", "VSS"]);
        assert_eq!(cell.devices[0].ng, 2);

        let error = format!("{:#}", parse_subckt(text, "cell_b", source).unwrap_err());
        assert!(error.contains("no VSS port"), "{error}");
        let garbled = text.replace("w=1u l=130n ng=2", "w=1x l=130n");
        assert!(parse_subckt(&garbled, "cell_a", source).is_err());
    }

    #[test]
    fn kit_model_sections() {
        let text = ".LIB mos_tt\n  .include mod.lib\n.ENDL mos_tt\n.lib other.lib mos_ss\n.lib mos_ff\n.endl\n";
        assert_eq!(parse_sections(text), ["mos_tt", "mos_ff"]);
        let sections = kit().sections_of(&kit().models()).unwrap();
        for wanted in ["mos_tt", "mos_ss", "mos_ff"] {
            assert!(sections.iter().any(|section| section == wanted), "{wanted} not among {sections:?}");
        }
    }

    #[test]
    fn io_area_file() {
        let text = "[sg13g2_LevelUp]\nwidth_um = 4.75\nheight_um = 20.04\narea_um2 = 95.19\n";
        assert_eq!(io_area(text, "sg13g2_LevelUp", "area.toml").unwrap(), 95.19);
        let missing = io_area(text, "sg13g2_LevelUpInv", "area.toml").unwrap_err().to_string();
        assert!(missing.contains("gives no area of sg13g2_LevelUpInv; it holds sg13g2_LevelUp"), "{missing}");
        assert!(io_area(&text.replace("95.19", "96.19"), "sg13g2_LevelUp", "area.toml").is_err());
        assert!(io_area(&text.replace("4.75", "\"4.75\""), "sg13g2_LevelUp", "area.toml").is_err());
        assert!(io_area(&text.replace("20.04", "-20.04"), "sg13g2_LevelUp", "area.toml").is_err());
        assert!(io_area("[sg13g2_LevelUp\n", "sg13g2_LevelUp", "area.toml").is_err());
    }

    /// The committed area file against the bounding boxes of the GDS cells,
    /// read here by a klayout script of the test's own.
    #[test]
    fn io_area_against_the_gds() {
        let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| panic!("PYTHON_EXE must name the Python that has klayout"));
        let gds = kit().root.join("libs.ref/sg13g2_io/gds/sg13g2_io.gds");
        let script = format!(
            "import klayout.db as db\nl = db.Layout()\nl.read({:?})\nfor n in ['sg13g2_LevelUp', 'sg13g2_LevelUpInv']:\n    b = l.cell(n).dbbox()\n    print(n, b.width(), b.height())\n",
            gds.display().to_string()
        );
        let output = std::process::Command::new(&python).arg("-c").arg(&script).output().expect("the Python of PYTHON_EXE must run");
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let committed = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(IO_AREA)).unwrap();
        let printed = String::from_utf8_lossy(&output.stdout);
        assert_eq!(printed.lines().count(), 2, "{printed}");
        for line in printed.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let (width, height): (f64, f64) = (words[1].parse().unwrap(), words[2].parse().unwrap());
            let area = io_area(&committed, words[0], IO_AREA).unwrap();
            assert!((area - width * height).abs() < 1e-3, "{}: {area} µm² committed, {width} by {height} µm in the GDS", words[0]);
        }
    }

    /// A level shifter read without its io supply is refused.
    #[test]
    fn io_cell_without_its_io_supply() {
        let text = ".subckt shifter vdd vss i o\nXn o i vss vss sg13_hv_nmos l=0.45um w=1.9um\n.ends shifter\n";
        let source = Path::new("io.spi");
        let error = parse_subckt_with(text, "shifter", source, &["vdd", "iovdd", "vss"]).unwrap_err().to_string();
        assert!(error.contains(".subckt shifter has no iovdd port"), "{error}");
        let found = parse_subckt_with(&text.replace("vdd vss", "vdd iovdd vss"), "shifter", source, &["vdd", "iovdd", "vss"]).unwrap();
        assert_eq!((found.devices[0].w, found.devices[0].l), (1.9e-6, 0.45e-6));
    }

    #[test]
    fn kit_spice_numbers() {
        assert_eq!(spice_number("740.00n"), Some(740e-9));
        assert_eq!(spice_number("1.12u"), Some(1.12e-6));
        assert_eq!(spice_number("2.176e-13"), Some(2.176e-13));
        assert_eq!(spice_number("5m"), Some(5e-3));
        assert_eq!(spice_number("3F"), Some(3e-15));
        assert_eq!(spice_number("16"), Some(16.0));
        // unit letters after the scale, as the io netlist writes lengths
        assert_eq!(spice_number("0.13um"), Some(0.13e-6));
        assert_eq!(spice_number("1.9UM"), Some(1.9e-6));
        assert_eq!(spice_number("2megohm"), Some(2e6));
        for garbled in ["", "u", "1x", "1.2.3", "1e", "{w}", "1u2", "1um2"] {
            assert_eq!(spice_number(garbled), None, "{garbled}");
        }
    }
}
