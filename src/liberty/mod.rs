// ============================================================================
// mod.rs    Liberty header, tables, writer and merge
// ============================================================================

pub mod header;
pub mod merge;
pub mod table;
pub mod writer;

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::files;
use crate::kit::{self, Kit};
use crate::model_file::{self, ModelFile};
use crate::spice::driver;

pub use header::{Header, IoSupplies};
pub use writer::{cell_library, DriverWaveform, NoAcceptedArc, Power};

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

/// Writes the corner's whole model file, the committed one with the entries of
/// a fresh fit in build/<corner>/ put in place of its own, to
/// build/lib/<corner>/model.json, and build/<corner>/cells/<cell>.lib from it.
pub fn run_liberty(kit_name: &str, build: &Path, corner_name: &str, model: Option<&Path>) -> Result<()> {
    let kit = Kit::open(kit_name)?;
    let corner = kit::corner(corner_name)?;
    let header = Header::read(&kit.liberty(corner))?;

    // committed model file and fresh fit
    let committed_path = model.map(Path::to_path_buf).unwrap_or_else(|| model_file::committed(corner.name));
    let committed = ModelFile::read_for(&committed_path, corner.name)?;
    let folder = build.join(corner.name);
    let merged = if crate::cell::done_stamp(&folder).is_file() {
        let fresh_path = model_file::built(&folder);
        let fresh = ModelFile::read_for(&fresh_path, corner.name)
            .with_context(|| format!("{} holds a finished fit", folder.display()))?;
        let merged = committed.merged(&fresh, &fresh_path.display().to_string())?;
        let taken: Vec<&str> = fresh.cells.keys().map(|cell| cell.as_str()).collect();
        eprintln!("walef: {} with the fresh fit of {} from {}", committed_path.display(), taken.join(", "), fresh_path.display());
        merged
    } else {
        eprintln!("walef: {} alone, since {} holds no finished fit", committed_path.display(), folder.display());
        committed
    };

    // Stale libraries of cells that no longer pass would otherwise be merged.
    files::remove(&merged_path(build, corner.name))?;
    let cells = folder.join("cells");
    if cells.exists() {
        fs::remove_dir_all(&cells).with_context(|| format!("cannot remove {}", cells.display()))?;
    }
    fs::create_dir_all(&cells).with_context(|| format!("cannot create {}", cells.display()))?;
    let model_path = merged_model_path(build, corner.name);
    if let Some(parent) = model_path.parent() {
        fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    files::write(&model_path, &merged.text()?)?;
    eprintln!("walef: wrote {} ({} cells)", model_path.display(), merged.cells.len());
    let fits = merged.fits();

    // Every per-cell file declares the same waveform, so that they merge.
    let waveform = DriverWaveform::read(Path::new(driver::EDGE_FILE), &fits)?;

    // libraries
    let power = Power::core(corner.vdd);
    for fit in &fits {
        let library = format!("walef_{}_{}", fit.cell, corner.name);
        match cell_library(&header, &waveform, fit, &library, &power) {
            Ok(text) => {
                let target = cells.join(format!("{}.lib", fit.cell));
                files::write(&target, &text)?;
                println!("wrote {}", target.display());
            }
            Err(error) if error.is::<NoAcceptedArc>() => {
                eprintln!("walef: {error}, so no Liberty file is written for it");
            }
            Err(error) => return Err(error.context(format!("cannot write Liberty of {} from {}", fit.cell, model_path.display()))),
        }
    }
    files::write(&cells.join(DONE), "walef liberty\n")
}

/// Holds every cell entry of the fresh fit's model file byte for byte to the
/// same cell's entry in the committed model file.
pub fn run_identity(build: &Path, corner_name: &str, model: Option<&Path>) -> Result<()> {
    let corner = kit::corner(corner_name)?;
    let folder = build.join(corner.name);
    crate::cell::require_done(&folder)?;
    let committed_path = model.map(Path::to_path_buf).unwrap_or_else(|| model_file::committed(corner.name));
    let fresh_path = model_file::built(&folder);
    let read = |path: &Path| -> Result<BTreeMap<String, String>> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read model file {}", path.display()))?;
        model_file::entry_texts(&text, &path.display().to_string())
    };
    let committed = read(&committed_path)?;
    let fresh = read(&fresh_path)?;
    if fresh.is_empty() {
        bail!("{} holds no cell entry", fresh_path.display());
    }
    let differences = model_file::entry_differences(&committed, &fresh);
    if !differences.is_empty() {
        bail!(
            "{} of {} fresh entries of {} differ from {}:\n  {}\nrun make libraries and commit its outputs",
            differences.len(),
            fresh.len(),
            fresh_path.display(),
            committed_path.display(),
            differences.join("\n  ")
        );
    }
    let cells: Vec<&str> = fresh.keys().map(|cell| cell.as_str()).collect();
    println!(
        "{} entries of {} equal those of {} byte for byte: {}",
        cells.len(),
        fresh_path.display(),
        committed_path.display(),
        cells.join(", ")
    );
    Ok(())
}

/// Written last by walef liberty into the per-cell folder.
const DONE: &str = "liberty.done";

pub fn merged_path(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(corner).join(format!("walef_sg13g2_{corner}.lib"))
}

/// The whole model file that walef liberty writes beside the merged library.
pub fn merged_model_path(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(corner).join("model.json")
}

/// Merges build/<corner>/cells/*.lib into build/lib/<corner>/walef_sg13g2_<corner>.lib.
pub fn run_merge(build: &Path, corner: &str) -> Result<()> {
    let folder = build.join(corner).join("cells");
    files::require(&folder.join(DONE), "walef liberty there")?;
    let paths = files::list(&folder, "lib")?;
    if paths.is_empty() {
        bail!("no per-cell Liberty files in {}", folder.display());
    }

    let mut libraries = Vec::new();
    for path in &paths {
        let cell = path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        libraries.push((cell, text));
    }
    let name = format!("walef_sg13g2_{corner}");
    let merged = merge::merge(&name, &libraries).with_context(|| format!("cannot merge {}", folder.display()))?;

    let target = merged_path(build, corner);
    if let Some(parent) = target.parent() {
        fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    files::remove(&target)?;
    files::write(&target, &merged)?;
    println!("wrote {} ({} cells)", target.display(), libraries.len());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::files::Scratch;

    /// walef liberty and walef merge on the committed model files alone, with
    /// every cell on the core supplies, give the committed libraries.
    #[test]
    fn liberty_core_supplies_write_the_committed_libraries() {
        let scratch = Scratch::new("liberty-committed");
        for corner in ["tt", "ss", "ff"] {
            run_liberty(kit::KIT, &scratch.0, corner, None).unwrap_or_else(|error| panic!("{corner}: {error:#}"));
            run_merge(&scratch.0, corner).unwrap_or_else(|error| panic!("{corner}: {error:#}"));
            let written = fs::read_to_string(merged_path(&scratch.0, corner)).unwrap();
            let committed = fs::read_to_string(format!("lib/walef_sg13g2_{corner}.lib")).unwrap();
            let line = 1 + written.lines().zip(committed.lines()).take_while(|(a, b)| a == b).count();
            assert!(written == committed, "lib/walef_sg13g2_{corner}.lib differs from the written library at line {line}");
        }
    }
}
