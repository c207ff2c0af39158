// ============================================================================
// mod.rs    Liberty header, tables, writer and merge
// ============================================================================

pub mod header;
pub mod merge;
pub mod table;
pub mod writer;

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::cell::FitFile;
use crate::files;
use crate::kit::{self, Kit};
use crate::spice::driver;

pub use header::Header;
pub use writer::{cell_library, DriverWaveform, NoAcceptedArc};

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

/// Writes build/<corner>/cells/<cell>.lib from every fit file of the corner.
pub fn run_liberty(kit_name: &str, build: &Path, corner_name: &str) -> Result<()> {
    let kit = Kit::open(kit_name)?;
    let corner = kit::corner(corner_name)?;
    let header = Header::read(&kit.liberty(corner))?;

    crate::cell::require_done(&build.join(corner.name))?;
    let folder = build.join(corner.name).join("fit");
    let paths = files::list(&folder, "json")?;
    if paths.is_empty() {
        bail!("no fit files in {}", folder.display());
    }

    // Stale libraries of cells that no longer pass would otherwise be merged.
    files::remove(&merged_path(build, corner.name))?;
    let cells = build.join(corner.name).join("cells");
    if cells.exists() {
        fs::remove_dir_all(&cells).with_context(|| format!("cannot remove {}", cells.display()))?;
    }
    fs::create_dir_all(&cells).with_context(|| format!("cannot create {}", cells.display()))?;

    // fit files
    let mut seen = BTreeSet::new();
    let mut fits = Vec::new();
    for path in &paths {
        let fit = FitFile::read(path)?;
        if fit.corner != corner.name {
            bail!("fit file {} is of corner {}, not {}", path.display(), fit.corner, corner.name);
        }
        if !seen.insert(fit.cell.clone()) {
            bail!("fit file {} repeats cell {}", path.display(), fit.cell);
        }
        fits.push(fit);
    }

    // Every per-cell file declares the same waveform, so that they merge.
    let waveform = DriverWaveform::read(Path::new(driver::EDGE_FILE), &fits)?;

    // libraries
    for (path, fit) in paths.iter().zip(&fits) {
        let library = format!("walef_{}_{}", fit.cell, corner.name);
        match cell_library(&header, &waveform, fit, &library) {
            Ok(text) => {
                let target = cells.join(format!("{}.lib", fit.cell));
                files::write(&target, &text)?;
                println!("wrote {}", target.display());
            }
            Err(error) if error.is::<NoAcceptedArc>() => {
                eprintln!("walef: {error}, so no Liberty file is written for it");
            }
            Err(error) => return Err(error.context(format!("cannot write Liberty from {}", path.display()))),
        }
    }
    files::write(&cells.join(DONE), "walef liberty\n")
}

/// Written last by walef liberty into the per-cell folder.
const DONE: &str = "liberty.done";

pub fn merged_path(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(corner).join(format!("walef_sg13g2_{corner}.lib"))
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
