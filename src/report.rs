// ============================================================================
// report.rs    effort table, proof results and misses of a corner
// ============================================================================

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, Result};

use crate::cell::{ArcFit, Edge, FitFile, PointKind, Worst};
use crate::files;
use crate::effort::{self, EdgeEffort};
use crate::fit;
use crate::liberty::writer::{self, Quantity};

pub const FILES: [&str; 5] = ["misses.txt", "unseen.csv", "effort.csv", "effort.md", "accuracy.md"];

pub fn clear(folder: &Path) -> Result<()> {
    for name in FILES {
        files::remove(&folder.join(name))?;
    }
    Ok(())
}

/// Every fit file of a corner, in name order.
pub fn read_fits(folder: &Path) -> Result<Vec<FitFile>> {
    let fit_folder = folder.join("fit");
    let paths = files::list(&fit_folder, "json")?;
    if paths.is_empty() {
        return Err(anyhow!("no fit files in {}", fit_folder.display()));
    }
    paths.iter().map(|path| FitFile::read(path)).collect()
}

// ----------------------------------------------------------------------------
// Misses
// ----------------------------------------------------------------------------

/// The pending-list key of one arc edge, e.g. `arc:sg13g2_nand3_1/tt/A>Y[B=1,C=1]/rise`.
pub fn arc_key(fit: &FitFile, arc: &ArcFit, edge: Edge) -> String {
    let side: Vec<String> = arc.arc.side.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
    let side = if side.is_empty() { String::new() } else { format!("[{}]", side.join(",")) };
    format!("arc:{}/{}/{}>{}{}/{}", fit.cell, fit.corner, arc.arc.input, arc.arc.output, side, edge.name())
}

pub fn cell_key(fit: &FitFile) -> String {
    format!("walef:liberty:{}/{}/present", fit.cell, fit.corner)
}

fn describe(quantity: &str, worst: &Worst) -> String {
    format!(
        "{quantity} {:+.2} % ({:+.2} ps) at h {:.3}, slew {:.2} ps ({}, {})",
        worst.percent,
        worst.ps,
        worst.h,
        worst.slew * 1e12,
        worst.source,
        kind_name(worst.kind)
    )
}

fn kind_name(kind: PointKind) -> &'static str {
    match kind {
        PointKind::Grid => "grid point",
        PointKind::Midpoint => "midpoint",
        PointKind::Drawn => "drawn point",
    }
}

/// One line a missed arc edge, and one a cell left out whole.
pub fn misses(fits: &[FitFile]) -> Vec<String> {
    let mut lines = Vec::new();
    for fit in fits {
        for arc in &fit.arcs {
            for edge in Edge::BOTH {
                if let Some(reason) = arc.unfitted.get(&edge) {
                    lines.push(format!("{} not fitted: {reason}", arc_key(fit, arc, edge)));
                    continue;
                }
                let Some(fitted) = arc.edges.get(&edge) else { continue };
                if fitted.accepted {
                    continue;
                }
                let mut parts = Vec::new();
                if fitted.delay_worst.ratio > 1.0 {
                    parts.push(describe("delay", &fitted.delay_worst));
                }
                if fitted.slew_worst.ratio > 1.0 {
                    parts.push(describe("slew", &fitted.slew_worst));
                }
                lines.push(format!("{} {}", arc_key(fit, arc, edge), parts.join("; ")));
            }
        }
        let written = fit
            .outputs
            .iter()
            .any(|pin| writer::timing_groups(fit, &pin.name).is_ok_and(|groups| groups.iter().any(|g| g.accepted())));
        if !written {
            lines.push(format!("{} no timing group of the cell met the bound", cell_key(fit)));
        }
    }
    lines
}

// ----------------------------------------------------------------------------
// Proof results
// ----------------------------------------------------------------------------

fn unseen(fits: &[FitFile]) -> Result<String> {
    let mut text = String::from(
        "cell,arc,edge,quantity,kind,h,slew_ps,load_ff,spice_ps,model_ps,model_error_pct,model_ratio,table_ps,table_error_pct,table_ratio\n",
    );
    for fit in fits {
        for pin in &fit.outputs {
            for group in writer::timing_groups(fit, &pin.name)? {
                let complete = group.arcs.iter().all(|arc| arc.edges.len() == 2);
                let tables = if complete { Some(writer::group_tables(fit, &group.arcs)?) } else { None };
                for arc in &group.arcs {
                    for (index, (_, edge, quantity)) in writer::TABLES.iter().enumerate() {
                        let Some(fitted) = arc.edges.get(edge) else { continue };
                        let (model, name) = match quantity {
                            Quantity::Delay => (&fitted.delay, "delay"),
                            Quantity::Slew => (&fitted.slew, "slew"),
                        };
                        for point in arc.points.iter().filter(|point| point.kind != PointKind::Grid) {
                            let values = if *quantity == Quantity::Slew { &point.out_slew } else { &point.delay };
                            let Some(&spice) = values.get(edge) else { continue };
                            let load = point.h * arc.c_in;
                            let predicted = model.eval(load, point.slew)?;
                            let table = match &tables {
                                Some(tables) => {
                                    let written = tables[index].at(point.slew, load)?;
                                    format!(
                                        "{:.4},{:.3},{:.4}",
                                        written * 1e12,
                                        100.0 * (written - spice) / spice,
                                        fit::ratio(written, spice)
                                    )
                                }
                                None => ",,".into(),
                            };
                            writeln!(
                                text,
                                "{},{},{},{},{},{:.5},{:.4},{:.5},{:.4},{:.4},{:.3},{:.4},{}",
                                fit.cell,
                                arc.arc.label(),
                                edge.name(),
                                name,
                                kind_name(point.kind),
                                point.h,
                                point.slew * 1e12,
                                load * 1e15,
                                spice * 1e12,
                                predicted * 1e12,
                                100.0 * (predicted - spice) / spice,
                                fit::ratio(predicted, spice),
                                table
                            )?;
                        }
                    }
                }
            }
        }
    }
    Ok(text)
}

/// The worst error of every arc edge, delay and slew, for the datasheet.
fn accuracy(fits: &[FitFile], corner: &str) -> String {
    let mut text = format!(
        "Worst error of each arc at {corner} over its grid and proof points, model and written table, \
         as a share of the acceptance bound (4.5 % or 1.8 ps) and in percent.\n\n\
         | cell | arc | edge | delay ratio | delay error | slew ratio | slew error | accepted |\n\
         |---|---|---|---|---|---|---|---|\n"
    );
    for fit in fits {
        for arc in &fit.arcs {
            for edge in Edge::BOTH {
                match arc.edges.get(&edge) {
                    Some(fitted) => {
                        let _ = writeln!(
                            text,
                            "| {} | {} | {} | {:.3} | {:+.2} % ({:+.2} ps, {} {}) | {:.3} | {:+.2} % ({:+.2} ps, {} {}) | {} |",
                            fit.cell,
                            arc.arc.label(),
                            edge.name(),
                            fitted.delay_worst.ratio,
                            fitted.delay_worst.percent,
                            fitted.delay_worst.ps,
                            fitted.delay_worst.source,
                            kind_name(fitted.delay_worst.kind),
                            fitted.slew_worst.ratio,
                            fitted.slew_worst.percent,
                            fitted.slew_worst.ps,
                            fitted.slew_worst.source,
                            kind_name(fitted.slew_worst.kind),
                            if fitted.accepted { "yes" } else { "no" }
                        );
                    }
                    None => {
                        let reason = arc.unfitted.get(&edge).map(String::as_str).unwrap_or("no fit");
                        let _ = writeln!(text, "| {} | {} | {} | | | | | no: {reason} |", fit.cell, arc.arc.label(), edge.name());
                    }
                }
            }
        }
    }
    text
}

// ----------------------------------------------------------------------------
// Effort table
// ----------------------------------------------------------------------------

fn effort_files(fits: &[FitFile]) -> Result<(String, String)> {
    let reference = fits
        .iter()
        .find(|fit| fit.cell == crate::characterise::REFERENCE)
        .ok_or_else(|| anyhow!("the effort table needs {} among the fit files", crate::characterise::REFERENCE))?;
    let tau = effort::tau(reference)?;
    let rows = effort::table(fits)?;

    let mut csv = String::from("cell,arc,sense,edge,g,p,slew_term,out_slew_ps,out_slew_per_h_ps,tau_ps\n");
    let mut md = format!(
        "Logical effort at {} from the fitted models: tau = {:.3} ps, the slope per unit h of {}'s delay at \
         s_ref = {:.2} ps over h = 1 to 8, mean of rise and fall. g and p come from the straight line through \
         d(h, s_ref) over h = 1 to 8, the slew term is d delay / d slew at h = 4, and the output slew is o(4, s_ref) \
         with its slope per unit h. Only accepted arcs are listed.\n\n\
         | cell | arc | sense | edge | g | p | slew term | out slew (ps) | out slew / h (ps) |\n\
         |---|---|---|---|---|---|---|---|---|\n",
        reference.corner,
        tau * 1e12,
        reference.cell,
        reference.domain.s_ref * 1e12
    );
    for row in &rows {
        let mean = EdgeEffort {
            slope: 0.5 * (row.rise.slope + row.fall.slope),
            intercept: 0.5 * (row.rise.intercept + row.fall.intercept),
            slew_term: 0.5 * (row.rise.slew_term + row.fall.slew_term),
            out_slew: 0.5 * (row.rise.out_slew + row.fall.out_slew),
            out_slew_per_h: 0.5 * (row.rise.out_slew_per_h + row.fall.out_slew_per_h),
        };
        for (edge, figures) in [("rise", row.rise), ("fall", row.fall), ("mean", mean)] {
            let (g, p) = (figures.slope / tau, figures.intercept / tau);
            writeln!(
                csv,
                "{},{},{},{edge},{g:.4},{p:.4},{:.4},{:.3},{:.3},{:.4}",
                row.cell,
                row.arc.arc.label(),
                row.arc.arc.sense.name(),
                figures.slew_term,
                figures.out_slew * 1e12,
                figures.out_slew_per_h * 1e12,
                tau * 1e12
            )?;
            writeln!(
                md,
                "| {} | {} | {} | {edge} | {g:.3} | {p:.3} | {:.3} | {:.2} | {:.2} |",
                row.cell,
                row.arc.arc.label(),
                row.arc.arc.sense.name(),
                figures.slew_term,
                figures.out_slew * 1e12,
                figures.out_slew_per_h * 1e12
            )?;
        }
    }
    Ok((csv, md))
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

/// Writes the corner's summaries from every fit file in its folder.
pub fn write(folder: &Path, corner: &str) -> Result<()> {
    let fits = read_fits(folder)?;
    let mut misses_text = String::new();
    for line in misses(&fits) {
        misses_text.push_str(&line);
        misses_text.push('\n');
    }
    files::write(&folder.join("unseen.csv"), &unseen(&fits)?)?;
    files::write(&folder.join("accuracy.md"), &accuracy(&fits, corner))?;
    let (csv, md) = effort_files(&fits)?;
    files::write(&folder.join("effort.csv"), &csv)?;
    files::write(&folder.join("effort.md"), &md)?;
    files::write(&folder.join("misses.txt"), &misses_text)?;
    let count = misses_text.lines().count();
    eprintln!("walef: {} misses written to {}", count, folder.join("misses.txt").display());
    Ok(())
}
