// ============================================================================
// model_file.rs    a corner's fitted models, without fit points
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use serde_json::value::RawValue;

use crate::cell::{Arc, ArcFit, Domain, Edge, EdgeFit, FitFile, Grid, HandG, HandTau, InputPin, Model, OutputPin, Worst};
use crate::files;

/// The first key of every model file, so that a fit file given in its place is refused.
pub const FORMAT: &str = "walef model 1";

/// A corner's committed model file.
pub fn committed(corner: &str) -> PathBuf {
    PathBuf::from("lib").join("model").join(format!("{corner}.json"))
}

/// The model file that walef fit writes beside the fit files.
pub fn built(folder: &Path) -> PathBuf {
    folder.join("model.json")
}

// ----------------------------------------------------------------------------
// Entries
// ----------------------------------------------------------------------------

/// Every fitted cell of a corner with the domain and driver edge it holds over.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ModelFile {
    pub format: String,
    pub generator: String,
    pub corner: String,
    pub vdd: f64,
    /// The io supply of a level shifter's model file; absent in the core ones.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub iovdd: Option<f64>,
    pub temp: f64,
    /// sha256 over the sources that the numbers come from (see `sources`).
    pub digest: String,
    /// Cells that walef liberty took from a fresh fit in place of the committed entries.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fresh: Option<Fresh>,
    pub domain: Domain,
    /// The driver edge of every bench: (time in 20 to 80 % intervals, share of the swing).
    pub edge: Vec<[f64; 2]>,
    pub cells: BTreeMap<String, CellModel>,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Fresh {
    pub file: String,
    pub digest: String,
    pub cells: Vec<String>,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellModel {
    /// Square micrometres, from the kit LEF.
    pub area: f64,
    pub inputs: Vec<PinModel>,
    pub outputs: Vec<OutputPin>,
    /// The fit lattice, which is the Liberty grid.
    pub grid: Grid,
    pub arcs: Vec<ArcModel>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub hand_tau: Option<HandTau>,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PinModel {
    pub name: String,
    /// Farads, by charge over the swing.
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// Drawn gate width on the pin, nMOS and pMOS together (metres).
    pub gate_width: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ArcModel {
    pub arc: Arc,
    pub c_in: f64,
    pub edges: BTreeMap<Edge, EdgeModel>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub unfitted: BTreeMap<Edge, String>,
    pub hand_g: BTreeMap<Edge, HandG>,
}

/// One output edge of one side state: its models, logical effort and proof.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct EdgeModel {
    /// Read from the delay model at s_ref over h = 1 to 8, in units of tau;
    /// absent where the reference inverter gave no tau.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub g: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub p: Option<f64>,
    pub delay: Model,
    pub slew: Model,
    pub delay_worst: Worst,
    pub slew_worst: Worst,
    pub accepted: bool,
}

/// g and p of one output edge of one arc, as the fit reads them.
pub type Effort<'a> = dyn Fn(&FitFile, &ArcFit, Edge) -> Option<(f64, f64)> + 'a;

impl CellModel {
    /// The entry of a fit file; `effort` gives g and p of each fitted edge.
    pub fn of_fit(fit: &FitFile, effort: &Effort<'_>) -> Result<CellModel> {
        let inputs = fit
            .inputs
            .iter()
            .map(|pin| {
                let gate_width = *fit
                    .gate_width
                    .get(&pin.name)
                    .ok_or_else(|| anyhow!("the fit of {} gives no gate width of pin {}", fit.cell, pin.name))?;
                Ok(PinModel { name: pin.name.clone(), rise_capacitance: pin.rise_capacitance, fall_capacitance: pin.fall_capacitance, gate_width })
            })
            .collect::<Result<Vec<_>>>()?;
        let arcs = fit
            .arcs
            .iter()
            .map(|arc| ArcModel {
                arc: arc.arc.clone(),
                c_in: arc.c_in,
                edges: arc
                    .edges
                    .iter()
                    .map(|(&edge, fitted)| {
                        let figures = effort(fit, arc, edge);
                        let model = EdgeModel {
                            g: figures.map(|(g, _)| g),
                            p: figures.map(|(_, p)| p),
                            delay: fitted.delay.clone(),
                            slew: fitted.slew.clone(),
                            delay_worst: fitted.delay_worst.clone(),
                            slew_worst: fitted.slew_worst.clone(),
                            accepted: fitted.accepted,
                        };
                        (edge, model)
                    })
                    .collect(),
                unfitted: arc.unfitted.clone(),
                hand_g: arc.hand_g.clone(),
            })
            .collect();
        Ok(CellModel {
            area: fit.area,
            inputs,
            outputs: fit.outputs.clone(),
            grid: fit.grid.clone(),
            arcs,
            hand_tau: fit.hand_tau.clone(),
        })
    }
}

impl ModelFile {
    /// The fit file of one cell as the calculator and the Liberty writer take
    /// it, with no points.
    pub fn fit(&self, cell: &str) -> Option<FitFile> {
        let entry = self.cells.get(cell)?;
        Some(FitFile {
            generator: files::generator(),
            cell: cell.to_string(),
            corner: self.corner.clone(),
            vdd: self.vdd,
            temp: self.temp,
            area: entry.area,
            inputs: entry
                .inputs
                .iter()
                .map(|pin| InputPin { name: pin.name.clone(), rise_capacitance: pin.rise_capacitance, fall_capacitance: pin.fall_capacitance })
                .collect(),
            outputs: entry.outputs.clone(),
            domain: self.domain,
            grid: entry.grid.clone(),
            arcs: entry
                .arcs
                .iter()
                .map(|arc| ArcFit {
                    arc: arc.arc.clone(),
                    c_in: arc.c_in,
                    edges: arc
                        .edges
                        .iter()
                        .map(|(&edge, model)| {
                            let fitted = EdgeFit {
                                delay: model.delay.clone(),
                                slew: model.slew.clone(),
                                delay_worst: model.delay_worst.clone(),
                                slew_worst: model.slew_worst.clone(),
                                accepted: model.accepted,
                            };
                            (edge, fitted)
                        })
                        .collect(),
                    unfitted: arc.unfitted.clone(),
                    hand_g: arc.hand_g.clone(),
                    points: Vec::new(),
                })
                .collect(),
            hand_tau: entry.hand_tau.clone(),
            gate_width: entry.inputs.iter().map(|pin| (pin.name.clone(), pin.gate_width)).collect(),
        })
    }

    /// Every cell as a fit file without points, in name order.
    pub fn fits(&self) -> Vec<FitFile> {
        self.cells.keys().filter_map(|cell| self.fit(cell)).collect()
    }

    /// Refuses a list of cells of which any is not in the file.
    pub fn holds(&self, cells: &[&str], source: &str) -> Result<()> {
        let lacking: BTreeSet<&str> = cells.iter().copied().filter(|cell| !self.cells.contains_key(*cell)).collect();
        if !lacking.is_empty() {
            let held: Vec<&str> = self.cells.keys().map(|cell| cell.strip_prefix("sg13g2_").unwrap_or(cell)).collect();
            bail!(
                "model file {source} has no model of {} at corner {}; it holds {}",
                lacking.into_iter().collect::<Vec<_>>().join(", "),
                self.corner,
                if held.is_empty() { "no cell".to_string() } else { held.join(", ") }
            );
        }
        Ok(())
    }

    /// The committed file with the entries of a fresh fit put in place of its own.
    pub fn merged(&self, fresh: &ModelFile, fresh_source: &str) -> Result<ModelFile> {
        if fresh.corner != self.corner {
            bail!("the fresh model file {fresh_source} is of corner {}, not {}", fresh.corner, self.corner);
        }
        if fresh.domain != self.domain || fresh.edge != self.edge {
            bail!(
                "the fresh model file {fresh_source} was fitted over another domain or driver edge than the committed one; \
                 run make libraries and commit"
            );
        }
        let mut merged = self.clone();
        merged.generator = format!("{}, with the cells of {fresh_source} put in by walef liberty", self.generator);
        for (cell, entry) in &fresh.cells {
            merged.cells.insert(cell.clone(), entry.clone());
        }
        merged.fresh = Some(Fresh { file: fresh_source.to_string(), digest: fresh.digest.clone(), cells: fresh.cells.keys().cloned().collect() });
        Ok(merged)
    }

    pub fn text(&self) -> Result<String> {
        let value = serde_json::to_value(self).context("cannot encode a model file")?;
        let mut text = String::new();
        layout(&value, 0, &mut text)?;
        text.push('\n');
        Ok(text)
    }

    pub fn parse(text: &str, source: &str) -> Result<ModelFile> {
        #[derive(Deserialize)]
        struct Head {
            format: Option<String>,
        }
        let head: Head = serde_json::from_str(text).map_err(|error| anyhow!("model file {source} is garbled: {error}"))?;
        if head.format.as_deref() != Some(FORMAT) {
            bail!("{source} is not a walef model file (its format is {:?}, not \"{FORMAT}\")", head.format.unwrap_or_default());
        }
        let file: ModelFile = serde_json::from_str(text).map_err(|error| anyhow!("model file {source} is garbled: {error}"))?;
        if file.cells.is_empty() {
            bail!("model file {source} is garbled: it holds no cell");
        }
        for (cell, entry) in &file.cells {
            if entry.grid.slew.len() < 2 || entry.grid.h.len() < 2 {
                bail!("model file {source} is garbled: {cell} has a grid of fewer than 2 points on an axis");
            }
        }
        Ok(file)
    }

    pub fn read(path: &Path) -> Result<ModelFile> {
        let text = std::fs::read_to_string(path).with_context(|| {
            format!("cannot read model file {} (make libraries commits lib/model/<corner>.json; walef fit writes build/<corner>/model.json)", path.display())
        })?;
        ModelFile::parse(&text, &path.display().to_string())
    }

    /// Refuses a file of another corner, or one whose domain or driver edge
    /// differs from the committed domain files in `domains`.
    pub fn serves(&self, corner: &str, domains: &Path, source: &str) -> Result<()> {
        if self.corner != corner {
            bail!("model file {source} is of corner {}, not {corner}", self.corner);
        }
        let own = DomainKeys::read(&domains.join(format!("{corner}.toml")))?;
        let domain = own.domain();
        if self.domain != domain {
            bail!(
                "model file {source} holds over another domain than {}: {}; run make libraries and commit",
                own.source,
                differences(&self.domain, &domain).join(", ")
            );
        }
        let edge_file = if corner == "tt" { own } else { DomainKeys::read(&domains.join("tt.toml"))? };
        let edge = edge_file.edge.as_ref().ok_or_else(|| anyhow!("{} holds no driver edge", edge_file.source))?;
        if &self.edge != edge {
            let point = self.edge.iter().zip(edge).position(|(a, b)| a != b).unwrap_or(self.edge.len().min(edge.len()));
            bail!(
                "the driver edge of model file {source} differs from that of {} at point {} ({} points against {}); run make libraries and commit",
                edge_file.source,
                point + 1,
                self.edge.len(),
                edge.len()
            );
        }
        Ok(())
    }

    /// Reads a model file and refuses it where it does not serve the corner.
    pub fn read_for(path: &Path, corner: &str) -> Result<ModelFile> {
        let file = ModelFile::read(path)?;
        file.serves(corner, Path::new("domains"), &path.display().to_string())?;
        Ok(file)
    }
}

/// JSON with an object's keys one a line and a list of numbers or of lists
/// on one line, so that a model's parameters read as a row.
fn layout(value: &serde_json::Value, depth: usize, out: &mut String) -> Result<()> {
    use serde_json::Value;
    let indent = |depth: usize| "  ".repeat(depth);
    match value {
        Value::Object(map) if map.is_empty() => out.push_str("{}"),
        Value::Object(map) => {
            out.push_str("{\n");
            for (index, (key, item)) in map.iter().enumerate() {
                if index > 0 {
                    out.push_str(",\n");
                }
                let _ = write!(out, "{}{}: ", indent(depth + 1), serde_json::to_string(key)?);
                layout(item, depth + 1, out)?;
            }
            let _ = write!(out, "\n{}}}", indent(depth));
        }
        Value::Array(items) if items.iter().any(|item| item.is_object()) => {
            out.push_str("[\n");
            for (index, item) in items.iter().enumerate() {
                if index > 0 {
                    out.push_str(",\n");
                }
                out.push_str(&indent(depth + 1));
                layout(item, depth + 1, out)?;
            }
            let _ = write!(out, "\n{}]", indent(depth));
        }
        Value::Array(items) => {
            out.push('[');
            for (index, item) in items.iter().enumerate() {
                if index > 0 {
                    out.push_str(", ");
                }
                layout(item, depth, out)?;
            }
            out.push(']');
        }
        scalar => out.push_str(&serde_json::to_string(scalar)?),
    }
    Ok(())
}

fn differences(found: &Domain, wanted: &Domain) -> Vec<String> {
    let pairs = [
        ("h_min", found.h_min, wanted.h_min),
        ("h_max", found.h_max, wanted.h_max),
        ("slew_min", found.slew_min, wanted.slew_min),
        ("slew_max", found.slew_max, wanted.slew_max),
        ("s_ref", found.s_ref, wanted.s_ref),
    ];
    pairs.iter().filter(|(_, a, b)| a != b).map(|(key, a, b)| format!("{key} {a:?} against {b:?}")).collect()
}

/// The keys of a domain file that a model file must agree with.
#[derive(Deserialize)]
struct DomainKeys {
    #[serde(skip)]
    source: String,
    corner: String,
    h_min: f64,
    h_max: f64,
    slew_min: f64,
    slew_max: f64,
    s_ref: f64,
    edge: Option<Vec<[f64; 2]>>,
}

impl DomainKeys {
    fn read(path: &Path) -> Result<DomainKeys> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read domain file {source}"))?;
        let mut keys: DomainKeys = toml::from_str(&text).map_err(|error| anyhow!("domain file {source} is garbled: {error}"))?;
        if !path.file_stem().is_some_and(|stem| stem.to_string_lossy() == keys.corner) {
            bail!("domain file {source} is of corner {}", keys.corner);
        }
        keys.source = source;
        Ok(keys)
    }

    fn domain(&self) -> Domain {
        Domain { h_min: self.h_min, h_max: self.h_max, slew_min: self.slew_min, slew_max: self.slew_max, s_ref: self.s_ref }
    }
}

// ----------------------------------------------------------------------------
// Identity of entries
// ----------------------------------------------------------------------------

/// The text of every cell entry of a model file, as it stands in the file.
pub fn entry_texts(text: &str, source: &str) -> Result<BTreeMap<String, String>> {
    #[derive(Deserialize)]
    struct Raw<'a> {
        #[serde(borrow)]
        cells: BTreeMap<String, &'a RawValue>,
    }
    let raw: Raw = serde_json::from_str(text).map_err(|error| anyhow!("model file {source} is garbled: {error}"))?;
    Ok(raw.cells.into_iter().map(|(cell, value)| (cell, value.get().to_string())).collect())
}

/// Every fresh entry that is not byte for byte the committed one, with the
/// first line where it differs.
pub fn entry_differences(committed: &BTreeMap<String, String>, fresh: &BTreeMap<String, String>) -> Vec<String> {
    let mut differences = Vec::new();
    for (cell, text) in fresh {
        let Some(held) = committed.get(cell) else {
            differences.push(format!("{cell}: the committed file has no entry of it"));
            continue;
        };
        if held == text {
            continue;
        }
        let mut line = String::new();
        let (mut old, mut new) = (held.lines(), text.lines());
        for number in 1.. {
            match (old.next(), new.next()) {
                (Some(a), Some(b)) if a == b => continue,
                (a, b) => {
                    let _ = write!(line, "line {number} of its entry: committed `{}`, fresh `{}`", a.unwrap_or("(end)").trim(), b.unwrap_or("(end)").trim());
                    break;
                }
            }
        }
        differences.push(format!("{cell}: {line}"));
    }
    differences
}

// ----------------------------------------------------------------------------
// Source digest
// ----------------------------------------------------------------------------

/// Sources that the numbers of a model file come from, below the project
/// root; a folder stands for every file in it. The corner's domain file and
/// tt's, which holds the driver edge, are added by `sources`.
pub const SOURCES: [&str; 17] = [
    "decks",
    "src/cell.rs",
    "src/cells.rs",
    "src/files.rs",
    "src/fit",
    "src/kit.rs",
    "src/liberty",
    "src/logic.rs",
    "src/model.rs",
    "src/model_file.rs",
    "src/spice/driver.rs",
    "src/spice/engine.rs",
    "src/spice/ffi.rs",
    "src/spice/mod.rs",
    "src/spice/pool.rs",
    "src/spice/wave.rs",
    "tests/cases/cells.txt",
];

/// The files of the digest of one corner, relative to the root, in byte order.
pub fn sources(root: &Path, corner: &str) -> Result<Vec<String>> {
    let mut found = BTreeSet::new();
    let domains = [format!("domains/{corner}.toml"), "domains/tt.toml".to_string()];
    for entry in SOURCES.iter().map(|entry| entry.to_string()).chain(domains) {
        let path = root.join(&entry);
        if path.is_dir() {
            let listing = std::fs::read_dir(&path).with_context(|| format!("cannot read source folder {}", path.display()))?;
            for item in listing {
                let item = item.with_context(|| format!("cannot read source folder {}", path.display()))?.path();
                if item.is_file() {
                    let name = item.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
                    found.insert(format!("{entry}/{name}"));
                }
            }
        } else if path.is_file() {
            found.insert(entry);
        } else {
            bail!("source {} of the model digest cannot be found", path.display());
        }
    }
    Ok(found.into_iter().collect())
}

/// sha256 of the lines `<sha256 of file>  <path>`, one a source in byte
/// order, which is what `sha256sum FILES | sha256sum` prints from the root.
pub fn digest(root: &Path, corner: &str) -> Result<String> {
    use sha2::{Digest, Sha256};
    let mut listing = String::new();
    for path in sources(root, corner)? {
        let bytes = std::fs::read(root.join(&path)).with_context(|| format!("cannot read source {path} of the model digest"))?;
        let _ = writeln!(listing, "{:x}  {path}", Sha256::digest(&bytes));
    }
    Ok(format!("sha256:{:x}", Sha256::digest(listing.as_bytes())))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::cell::{made_up_arc, made_up_fit, PointKind, Rule, Sense};
    use crate::files::Scratch;
    use crate::model::{delay_line, slew_square};

    fn worst(ratio: f64) -> Worst {
        Worst { ratio, percent: 2.0 * ratio, ps: 1.5, h: 2.0, slew: 30e-12, source: "table".into(), kind: PointKind::Midpoint }
    }

    fn edge(delay: f64, slope: f64, slew: f64) -> EdgeFit {
        EdgeFit {
            delay: delay_line(delay, slope, 0.0),
            slew: slew_square(slew * slew, 0.0),
            delay_worst: worst(0.4),
            slew_worst: worst(0.3),
            accepted: true,
        }
    }

    /// A made-up nand2 whose pin A has two side states; every arc has a hand g.
    pub(crate) fn made_up() -> FitFile {
        let hand: BTreeMap<Edge, HandG> =
            [(Edge::Rise, HandG { g: 1.0, rule: Rule::OwnPath }), (Edge::Fall, HandG { g: 2.0, rule: Rule::OwnPath })].into_iter().collect();
        let mut first = made_up_arc("A", Sense::NegativeUnate, &[("B", true)], edge(20.0, 3.0, 15.0), edge(25.0, 4.0, 18.0), 2e-15);
        let mut second = made_up_arc("A", Sense::NegativeUnate, &[("B", false)], edge(21.0, 3.0, 16.0), edge(24.0, 4.0, 17.0), 2e-15);
        first.hand_g = hand.clone();
        second.hand_g = hand;
        let pins = vec![
            InputPin { name: "A".into(), rise_capacitance: 1.9e-15, fall_capacitance: 2.1e-15 },
            InputPin { name: "B".into(), rise_capacitance: 2.0e-15, fall_capacitance: 2.0e-15 },
        ];
        let mut fit = made_up_fit("sg13g2_nand2_1", pins, "!(A&B)", vec![first, second]);
        fit.generator = files::generator();
        fit.gate_width = [("A".to_string(), 1.86e-6), ("B".to_string(), 1.86e-6)].into_iter().collect();
        fit
    }

    pub(crate) fn file_of(fits: &[FitFile]) -> ModelFile {
        let effort = |_: &FitFile, _: &ArcFit, edge: Edge| Some(if edge == Edge::Rise { (1.25, 2.5) } else { (1.5, 3.0) });
        ModelFile {
            format: FORMAT.into(),
            generator: "walef test".into(),
            corner: "tt".into(),
            vdd: 1.2,
            iovdd: None,
            temp: 25.0,
            digest: "sha256:0".into(),
            fresh: None,
            domain: fits[0].domain,
            edge: vec![[0.0, 0.0], [1.0, 0.5], [2.0, 1.0]],
            cells: fits.iter().map(|fit| (fit.cell.clone(), CellModel::of_fit(fit, &effort).unwrap())).collect(),
        }
    }

    #[test]
    fn model_file_reads_back_as_the_fit_without_points() {
        let fit = made_up();
        let file = file_of(&[fit.clone()]);
        let back = ModelFile::parse(&file.text().unwrap(), "test").unwrap();
        assert_eq!(back, file);
        let again = back.fit("sg13g2_nand2_1").unwrap();
        assert_eq!(serde_json::to_string(&again).unwrap(), serde_json::to_string(&fit).unwrap());
        let edge = &back.cells["sg13g2_nand2_1"].arcs[0].edges[&Edge::Fall];
        assert_eq!((edge.g, edge.p), (Some(1.5), Some(3.0)));
        assert!(!file.text().unwrap().contains("\"points\""));
    }

    #[test]
    fn model_file_keeps_every_bit() {
        let mut fit = made_up();
        fit.inputs[0].rise_capacitance = 1.9000000000000003e-15;
        fit.arcs[0].edges.get_mut(&Edge::Rise).unwrap().delay.params[0] = 20.000000000000004;
        let file = file_of(&[fit]);
        let back = ModelFile::parse(&file.text().unwrap(), "test").unwrap();
        let cell = &back.cells["sg13g2_nand2_1"];
        assert_eq!(cell.inputs[0].rise_capacitance.to_bits(), 1.9000000000000003e-15f64.to_bits());
        assert_eq!(cell.arcs[0].edges[&Edge::Rise].delay.params[0].to_bits(), 20.000000000000004f64.to_bits());
    }

    #[test]
    fn a_missing_gate_width_is_refused() {
        let mut fit = made_up();
        fit.gate_width.remove("B");
        let error = format!("{:#}", CellModel::of_fit(&fit, &|_: &FitFile, _: &ArcFit, _: Edge| None).unwrap_err());
        assert!(error.contains("no gate width of pin B"), "{error}");
    }

    #[test]
    fn missing_garbled_and_foreign_model_files_are_refused() {
        let scratch = Scratch::new("model-refusals");
        let missing = format!("{:#}", ModelFile::read(&scratch.0.join("none.json")).unwrap_err());
        assert!(missing.contains("cannot read model file") && missing.contains("none.json"), "{missing}");

        let text = file_of(&[made_up()]).text().unwrap();
        let cut = &text[..text.len() / 2];
        let garbled = format!("{:#}", ModelFile::parse(cut, "cut.json").unwrap_err());
        assert!(garbled.contains("cut.json is garbled"), "{garbled}");

        let fit_text = serde_json::to_string_pretty(&made_up()).unwrap();
        let foreign = format!("{:#}", ModelFile::parse(&fit_text, "fit.json").unwrap_err());
        assert!(foreign.contains("fit.json is not a walef model file"), "{foreign}");

        let unknown = text.replacen("\"digest\"", "\"digests\"", 1);
        assert!(ModelFile::parse(&unknown, "unknown.json").is_err());
    }

    /// Domain files tt and ss in a scratch folder, tt holding the edge.
    fn domains(scratch: &Scratch, domain: &Domain, edge: &[[f64; 2]]) -> PathBuf {
        let folder = scratch.0.join("domains");
        std::fs::create_dir_all(&folder).unwrap();
        let points: Vec<String> = edge.iter().map(|[time, share]| format!("[{time:?}, {share:?}]")).collect();
        for corner in ["tt", "ss"] {
            let mut text = format!(
                "corner = \"{corner}\"\ncells = [\"sg13g2_inv_1\"]\nh_min = {:?}\nh_max = {:?}\nslew_min = {:?}\nslew_max = {:?}\ns_ref = {:?}\nruns = 1\n",
                domain.h_min, domain.h_max, domain.slew_min, domain.slew_max, domain.s_ref
            );
            if corner == "tt" {
                text.push_str(&format!("edge = [{}]\n", points.join(", ")));
            }
            std::fs::write(folder.join(format!("{corner}.toml")), text).unwrap();
        }
        folder
    }

    #[test]
    fn a_model_file_of_another_corner_domain_or_edge_is_refused() {
        let scratch = Scratch::new("model-serves");
        let file = file_of(&[made_up()]);
        let folder = domains(&scratch, &file.domain, &file.edge);
        file.serves("tt", &folder, "m.json").unwrap();

        let corner = format!("{:#}", file.serves("ss", &folder, "m.json").unwrap_err());
        assert!(corner.contains("m.json is of corner tt, not ss"), "{corner}");

        let mut other = file.clone();
        other.domain.slew_max *= 1.0 + f64::EPSILON;
        let domain = format!("{:#}", other.serves("tt", &folder, "m.json").unwrap_err());
        assert!(domain.contains("another domain") && domain.contains("slew_max"), "{domain}");

        let mut bent = file.clone();
        bent.edge[1][0] = 1.0001;
        let edge = format!("{:#}", bent.serves("tt", &folder, "m.json").unwrap_err());
        assert!(edge.contains("driver edge") && edge.contains("at point 2"), "{edge}");

        let mut ss = file.clone();
        ss.corner = "ss".into();
        ss.serves("ss", &folder, "m.json").unwrap();
        ss.edge[2][0] = 2.5;
        let edge = format!("{:#}", ss.serves("ss", &folder, "m.json").unwrap_err());
        assert!(edge.contains("tt.toml") && edge.contains("at point 3"), "{edge}");
    }

    #[test]
    fn a_cell_that_the_file_lacks_is_named() {
        let file = file_of(&[made_up()]);
        file.holds(&["sg13g2_nand2_1"], "m.json").unwrap();
        let error = format!("{:#}", file.holds(&["sg13g2_nand2_1", "sg13g2_nor2_1"], "m.json").unwrap_err());
        assert!(error.contains("no model of sg13g2_nor2_1") && error.contains("it holds nand2_1"), "{error}");
    }

    #[test]
    fn a_fresh_entry_takes_the_place_of_the_committed_one_alone() {
        let nand = made_up();
        let mut inverter = made_up();
        inverter.cell = "sg13g2_inv_1".into();
        let committed = file_of(&[nand.clone(), inverter.clone()]);
        let mut refit = inverter.clone();
        refit.area = 3.6288;
        let mut fresh = file_of(&[refit]);
        fresh.digest = "sha256:1".into();

        let merged = committed.merged(&fresh, "build/tt/model.json").unwrap();
        assert_eq!(merged.cells["sg13g2_inv_1"].area, 3.6288);
        assert_eq!(merged.cells["sg13g2_nand2_1"], committed.cells["sg13g2_nand2_1"]);
        assert_eq!(merged.cells.len(), 2);
        assert_eq!(merged.digest, "sha256:0");
        let taken = merged.fresh.as_ref().unwrap();
        assert_eq!((taken.digest.as_str(), taken.cells.clone()), ("sha256:1", vec!["sg13g2_inv_1".to_string()]));

        let mut elsewhere = fresh.clone();
        elsewhere.domain.s_ref *= 1.01;
        assert!(format!("{:#}", committed.merged(&elsewhere, "f").unwrap_err()).contains("another domain"));
        elsewhere = fresh.clone();
        elsewhere.corner = "ff".into();
        assert!(format!("{:#}", committed.merged(&elsewhere, "f").unwrap_err()).contains("corner ff"));
    }

    #[test]
    fn identity_fails_on_an_entry_changed_in_one_digit() {
        let mut inverter = made_up();
        inverter.cell = "sg13g2_inv_1".into();
        let committed = file_of(&[made_up(), inverter.clone()]).text().unwrap();
        let fresh_file = file_of(&[inverter.clone()]);
        let fresh = fresh_file.text().unwrap();
        let held = entry_texts(&committed, "c").unwrap();
        assert!(entry_differences(&held, &entry_texts(&fresh, "f").unwrap()).is_empty());

        let mut changed = fresh_file.clone();
        let next = f64::from_bits(2e-15f64.to_bits() + 1);
        changed.cells.get_mut("sg13g2_inv_1").unwrap().arcs[1].c_in = next;
        let text = changed.text().unwrap();
        let found = entry_differences(&held, &entry_texts(&text, "f").unwrap());
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].starts_with("sg13g2_inv_1: line") && found[0].contains("committed `\"c_in\": 2e-15,`, fresh `\"c_in\": 2.0000000000000"), "{found:?}");

        let mut stranger = made_up();
        stranger.cell = "sg13g2_nor2_1".into();
        let text = file_of(&[stranger]).text().unwrap();
        let found = entry_differences(&held, &entry_texts(&text, "f").unwrap());
        assert_eq!(found, vec!["sg13g2_nor2_1: the committed file has no entry of it".to_string()]);
        assert!(entry_texts("{\"cells\": [", "g").is_err());
    }

    /// The sources of the digest and a file of the check, copied into a scratch root.
    fn copied_sources(scratch: &Scratch) -> PathBuf {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let copy = scratch.0.join("root");
        let mut paths = sources(root, "ss").unwrap();
        paths.push("src/check/paths.rs".into());
        for path in paths {
            let target = copy.join(&path);
            std::fs::create_dir_all(target.parent().unwrap()).unwrap();
            std::fs::copy(root.join(&path), target).unwrap();
        }
        copy
    }

    #[test]
    fn digest_moves_with_a_bench_byte_and_not_with_the_check() {
        let scratch = Scratch::new("model-digest");
        let root = copied_sources(&scratch);
        let first = digest(&root, "ss").unwrap();
        assert!(first.starts_with("sha256:") && first.len() == 7 + 64, "{first}");
        assert_eq!(digest(&root, "ss").unwrap(), first);

        let check = root.join("src/check/paths.rs");
        let mut text = std::fs::read(&check).unwrap();
        text.push(b'\n');
        std::fs::write(&check, &text).unwrap();
        assert_eq!(digest(&root, "ss").unwrap(), first);

        let bench = root.join("src/fit/bench.rs");
        let mut bytes = std::fs::read(&bench).unwrap();
        let last = bytes.len() - 2;
        bytes[last] ^= 1;
        std::fs::write(&bench, &bytes).unwrap();
        assert_ne!(digest(&root, "ss").unwrap(), first);

        std::fs::remove_file(root.join("domains/ss.toml")).unwrap();
        assert!(format!("{:#}", digest(&root, "ss").unwrap_err()).contains("domains/ss.toml"));
    }

    #[test]
    fn digest_is_that_of_sha256sum() {
        let scratch = Scratch::new("model-sha");
        let root = copied_sources(&scratch);
        let listing: String = sources(&root, "ss")
            .unwrap()
            .iter()
            .map(|path| {
                use sha2::{Digest, Sha256};
                format!("{:x}  {path}\n", Sha256::digest(std::fs::read(root.join(path)).unwrap()))
            })
            .collect();
        assert!(listing.contains("  domains/ss.toml\n") && listing.contains("  domains/tt.toml\n") && listing.contains("  decks/cell.sp\n"));
        // sha256 of "abc", the test vector of FIPS 180-2
        use sha2::{Digest, Sha256};
        assert_eq!(format!("{:x}", Sha256::digest(b"abc")), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
        assert_eq!(digest(&root, "ss").unwrap(), format!("sha256:{:x}", Sha256::digest(listing.as_bytes())));
    }

    /// Sources left out of the digest: the command line, the calculator, the
    /// check and its separate ngspice runs, plots and tool runs.
    const OUTSIDE: [&str; 6] = ["src/check", "src/main.rs", "src/path", "src/plot.rs", "src/spice/batch.rs", "src/tool.rs"];

    /// Every source file under src/ is either a source of the digest or named as outside it.
    #[test]
    fn every_source_is_in_or_out_of_the_digest() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let inside = sources(root, "tt").unwrap();
        let mut stray = Vec::new();
        let mut folders = vec![PathBuf::from("src")];
        while let Some(folder) = folders.pop() {
            for item in std::fs::read_dir(root.join(&folder)).unwrap() {
                let path = folder.join(item.unwrap().file_name());
                let name = path.to_string_lossy().into_owned();
                if root.join(&path).is_dir() {
                    folders.push(path);
                } else if !inside.contains(&name) && !OUTSIDE.iter().any(|out| name == *out || name.starts_with(&format!("{out}/"))) {
                    stray.push(name);
                }
            }
        }
        assert!(stray.is_empty(), "sources neither in nor out of the model digest: {stray:?}");
    }

    /// The committed model files name the digest of the checked-out sources.
    #[test]
    fn committed_model_files_name_the_sources_digest() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut stale = Vec::new();
        for corner in ["tt", "ss", "ff"] {
            let path = root.join(committed(corner));
            let file = ModelFile::read(&path).unwrap();
            let now = digest(root, corner).unwrap();
            if file.digest != now {
                stale.push(format!("{} names {} but the sources give {now}", path.display(), file.digest));
            }
        }
        assert!(stale.is_empty(), "run make libraries and commit its outputs:\n  {}", stale.join("\n  "));
    }
}
