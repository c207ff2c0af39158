// ============================================================================
// report.rs    effort and family tables, proofs and misses of a corner
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Result};

use crate::cell::{ArcFit, Edge, FitFile, InputPin, Point, PointKind, Worst};
use crate::files;
use crate::fit::effort::{self, ArcEffort};
use crate::liberty::writer::{self, Quantity};
use crate::model;

pub const FILES: [&str; 6] = ["misses.txt", "unseen.csv", "effort.csv", "effort.md", "families.csv", "accuracy.md"];

pub fn clear(folder: &Path) -> Result<()> {
    for name in FILES {
        files::remove(&folder.join(name))?;
    }
    Ok(())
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

/// Rows as text columns, each as wide as its widest cell.
pub fn columns(rows: &[Vec<String>]) -> String {
    let count = rows.iter().map(Vec::len).max().unwrap_or(0);
    let widths: Vec<usize> = (0..count).map(|i| rows.iter().map(|row| row.get(i).map_or(0, String::len)).max().unwrap_or(0)).collect();
    let mut text = String::new();
    for row in rows {
        let cells: Vec<String> = row.iter().zip(&widths).map(|(cell, width)| format!("{cell:<width$}")).collect();
        let _ = writeln!(text, "{}", cells.join("  ").trim_end());
    }
    text
}

pub fn describe(quantity: &str, worst: &Worst) -> String {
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

pub(crate) fn kind_name(kind: PointKind) -> &'static str {
    match kind {
        PointKind::Grid => "grid point",
        PointKind::Midpoint => "midpoint",
        PointKind::Drawn => "drawn point",
    }
}

/// One line an arc edge left out of the library, and one a cell left out whole.
/// Every state of a related pin is left out where one of them missed, each
/// with its own measured error.
pub fn misses(fits: &[FitFile]) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    for fit in fits {
        let mut written = false;
        for output in &fit.outputs {
            for pin in writer::pin_groups(fit, &output.name)? {
                if pin.accepted() {
                    written = true;
                    continue;
                }
                let missed = pin.groups.iter().find(|group| !group.arc.accepted()).map(|group| group.arc.arc.label());
                for group in &pin.groups {
                    let arc = group.arc;
                    for edge in Edge::BOTH {
                        let key = arc_key(fit, arc, edge);
                        if let Some(reason) = arc.unfitted.get(&edge) {
                            lines.push(format!("{key} not fitted: {reason}"));
                            continue;
                        }
                        let Some(fitted) = arc.edges.get(&edge) else {
                            lines.push(format!("{key} not fitted: no fit of this edge"));
                            continue;
                        };
                        let measured = format!("{}; {}", describe("delay", &fitted.delay_worst), describe("slew", &fitted.slew_worst));
                        if fitted.accepted {
                            let missed = missed.as_deref().unwrap_or("");
                            lines.push(format!("{key} left out with {}, which missed in {missed}; own worst {measured}", pin.label()));
                        } else {
                            lines.push(format!("{key} {measured}"));
                        }
                    }
                }
            }
        }
        if !written {
            lines.push(format!("{} no timing group of the cell met the bound", cell_key(fit)));
        }
    }
    Ok(lines)
}

// ----------------------------------------------------------------------------
// Proof results
// ----------------------------------------------------------------------------

/// One arc edge and quantity at one proof point: ngspice, the model and the written table.
pub(crate) struct Proof<'a> {
    pub(crate) cell: &'a str,
    pub(crate) arc: &'a ArcFit,
    pub(crate) edge: Edge,
    pub(crate) quantity: &'static str,
    pub(crate) point: &'a Point,
    pub(crate) load: f64,
    pub(crate) spice: f64,
    pub(crate) model: f64,
    pub(crate) table: Option<f64>,
}

pub(crate) fn proofs(fits: &[FitFile]) -> Result<Vec<Proof<'_>>> {
    let mut found = Vec::new();
    for fit in fits {
        for arc in &fit.arcs {
            let tables = if arc.edges.len() == 2 { Some(writer::group_tables(fit, arc)?) } else { None };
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
                    let table = match &tables {
                        Some(tables) => Some(tables[index].at(point.slew, load)?),
                        None => None,
                    };
                    found.push(Proof {
                        cell: &fit.cell,
                        arc,
                        edge: *edge,
                        quantity: name,
                        point,
                        load,
                        spice,
                        model: model.eval(load, point.slew)?,
                        table,
                    });
                }
            }
        }
    }
    Ok(found)
}

fn unseen(proofs: &[Proof]) -> Result<String> {
    let mut text = String::from(
        "cell,arc,edge,quantity,kind,h,slew_ps,load_ff,spice_ps,model_ps,model_error_pct,model_ratio,table_ps,table_error_pct,table_ratio\n",
    );
    for proof in proofs {
        let table = match proof.table {
            Some(written) => format!(
                "{:.4},{:.3},{:.4}",
                written * 1e12,
                100.0 * (written - proof.spice) / proof.spice,
                model::ratio(written, proof.spice)
            ),
            None => ",,".into(),
        };
        writeln!(
            text,
            "{},{},{},{},{},{:.5},{:.4},{:.5},{:.4},{:.4},{:.3},{:.4},{}",
            proof.cell,
            proof.arc.arc.label(),
            proof.edge.name(),
            proof.quantity,
            kind_name(proof.point.kind),
            proof.point.h,
            proof.point.slew * 1e12,
            proof.load * 1e15,
            proof.spice * 1e12,
            proof.model * 1e12,
            100.0 * (proof.model - proof.spice) / proof.spice,
            model::ratio(proof.model, proof.spice),
            table
        )?;
    }
    Ok(text)
}

/// The proof point of largest error over the bound, as "+2.33 % (+2.59 ps)".
fn worst_proof<'a>(proofs: impl Iterator<Item = (&'a Proof<'a>, f64)>) -> String {
    let worst = proofs.fold(None, |best: Option<(&Proof, f64)>, (proof, value)| {
        let ratio = model::ratio(value, proof.spice);
        match best {
            Some((held, held_value)) if model::ratio(held_value, held.spice) >= ratio => Some((held, held_value)),
            _ => Some((proof, value)),
        }
    });
    match worst {
        Some((proof, value)) => format!(
            "{:+.2} % ({:+.2} ps)",
            100.0 * (value - proof.spice) / proof.spice,
            (value - proof.spice) * 1e12
        ),
        None => "none".into(),
    }
}

/// The worst proof-point error of every arc edge, delay and slew, for the datasheet.
fn accuracy(fits: &[FitFile], proofs: &[Proof], corner: &str) -> String {
    let mut text = format!(
        "Worst error of each arc at {corner} over its proof points (every arithmetic midpoint of the \
         lattice and the drawn points), of the model and of the written table, against the acceptance \
         bound of 4.5 % or 1.8 ps. The bound column gives the largest error over grid and proof points \
         as a share of that bound.\n\n\
         | cell | arc | edge | delay, model | delay, table | slew, model | slew, table | share of bound | accepted |\n\
         |---|---|---|---|---|---|---|---|---|\n"
    );
    for fit in fits {
        for arc in &fit.arcs {
            for edge in Edge::BOTH {
                let Some(fitted) = arc.edges.get(&edge) else {
                    let reason = arc.unfitted.get(&edge).map(String::as_str).unwrap_or("no fit");
                    let _ = writeln!(text, "| {} | {} | {} | | | | | | no: {reason} |", fit.cell, arc.arc.label(), edge.name());
                    continue;
                };
                let of = |quantity: &'static str| {
                    proofs.iter().filter(move |proof| {
                        std::ptr::eq(proof.arc, arc) && proof.edge == edge && proof.quantity == quantity
                    })
                };
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | {} | {} | {} | {} | {:.3} | {} |",
                    fit.cell,
                    arc.arc.label(),
                    edge.name(),
                    worst_proof(of("delay").map(|proof| (proof, proof.model))),
                    worst_proof(of("delay").filter_map(|proof| proof.table.map(|table| (proof, table)))),
                    worst_proof(of("slew").map(|proof| (proof, proof.model))),
                    worst_proof(of("slew").filter_map(|proof| proof.table.map(|table| (proof, table)))),
                    fitted.delay_worst.ratio.max(fitted.slew_worst.ratio),
                    if fitted.accepted { "yes" } else { "no" }
                );
            }
        }
    }
    text
}

// ----------------------------------------------------------------------------
// Effort table
// ----------------------------------------------------------------------------

/// effort.csv, effort.md and families.csv.
fn effort_files(fits: &[FitFile]) -> Result<(String, String, String)> {
    let reference = fits
        .iter()
        .find(|fit| fit.cell == crate::cell::REFERENCE)
        .ok_or_else(|| anyhow!("the effort table needs {} among the fit files", crate::cell::REFERENCE))?;
    let tau = effort::tau(reference)?;
    let hand = reference
        .hand_tau
        .as_ref()
        .ok_or_else(|| anyhow!("the fit file of {} holds no hand tau; fit it again", reference.cell))?;
    let rows = effort::table(fits)?;

    let mut csv = String::from(
        "cell,pin,state,sense,edge,g,g_hand,hand_rule,p,slew_term,out_slew_ps,out_slew_per_h_ps,delay_ps,slowest,tau_ps,tau_hand_ps\n",
    );
    let mut md = format!(
        "Logical effort at {corner} from the fitted models: tau = {tau:.3} ps, the slope per unit h of {cell}'s delay at \
         s_ref = {s_ref:.2} ps over h = 1 to 8, mean of rise and fall. The hand tau is {hand_tau:.3} ps, \
         C_inv VDD / (K_n (VDD - Vth_n)^2) with C_inv = {c_inv:.3} fF, VDD = {vdd} V, and K_n = {k:.4e} A/V^2 and \
         Vth_n = {vth:.4} V of the {cell} nMOS ({w:.2} µm / {l:.2} µm) swept at {section} and {temp} °C, so tau is \
         {ratio:.3} times the hand tau.\n\n\
         g and p come from the straight line through d(h, s_ref) over h = 1 to 8, the slew term is d delay / d slew \
         at h = 4, and the output slew is o(4, s_ref) with its slope per unit h. The hand g comes from the netlist: \
         by the pin's own path, its gate width over an inverter (at {cell}'s p/n ratio) of the same pull-up or \
         pull-down, or, where the output moves only through an earlier stage, its gate width over that of the \
         output stage's switching gates times that stage's own g on the edge. Neither hand estimate is gated. \
         Each side state of a pin has its own rows, and the slowest state of each \
         pin by d(4, s_ref) is marked on each edge (every state that ties is marked). Only pins that the library \
         holds are listed.\n\n\
         | cell | pin | state | sense | edge | g | hand g | hand rule | p | slew term | out slew (ps) | out slew / h (ps) | d(4, s_ref) (ps) | slowest |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
        corner = reference.corner,
        cell = reference.cell,
        s_ref = reference.domain.s_ref * 1e12,
        hand_tau = hand.tau * 1e12,
        c_inv = hand.c_inv * 1e15,
        vdd = hand.vdd,
        k = hand.k,
        vth = hand.vth,
        w = hand.w * 1e6,
        l = hand.l * 1e6,
        section = hand.section,
        temp = hand.temp,
        ratio = tau / hand.tau,
        tau = tau * 1e12,
    );
    for row in &rows {
        let pin = format!("{}>{}", row.arc.arc.input, row.arc.arc.output);
        let state = row.when.as_deref().unwrap_or("any");
        let hand_g = effort::hand_g(row.cell, row.arc)?;
        for (((edge, figures), slowest), (g_hand, rule)) in effort::EDGES.iter().zip(&row.edges).zip(row.slowest).zip(&hand_g) {
            let (g, p) = (figures.slope / tau, figures.intercept / tau);
            let mark = if slowest { "yes" } else { "" };
            writeln!(
                csv,
                "{},{pin},{state},{},{edge},{g:.4},{g_hand:.4},{rule},{p:.4},{:.4},{:.3},{:.3},{:.3},{mark},{:.4},{:.4}",
                row.cell,
                row.arc.arc.sense.name(),
                figures.slew_term,
                figures.out_slew * 1e12,
                figures.out_slew_per_h * 1e12,
                figures.delay * 1e12,
                tau * 1e12,
                hand.tau * 1e12
            )?;
            writeln!(
                md,
                "| {} | {pin} | {state} | {} | {edge} | {g:.3} | {g_hand:.3} | {rule} | {p:.3} | {:.3} | {:.2} | {:.2} | {:.2} | {mark} |",
                row.cell,
                row.arc.arc.sense.name(),
                figures.slew_term,
                figures.out_slew * 1e12,
                figures.out_slew_per_h * 1e12,
                figures.delay * 1e12
            )?;
        }
    }
    let (families_csv, families_md) = families(fits, &rows, tau)?;
    md.push_str(&families_md);
    Ok((csv, md, families_csv))
}

// ----------------------------------------------------------------------------
// Drive-strength families
// ----------------------------------------------------------------------------

/// Columns of a family row, as headed in the markdown and in the CSV.
const FAMILY_COLUMNS: [(&str, &str); 15] = [
    ("cell", "cell"),
    ("size", "size"),
    ("pin", "pin"),
    ("state", "state"),
    ("g rise", "g_rise"),
    ("g fall", "g_fall"),
    ("g mean", "g_mean"),
    ("p rise", "p_rise"),
    ("p fall", "p_fall"),
    ("p mean", "p_mean"),
    ("hand g (mean)", "g_hand_mean"),
    ("C_in (fF)", "c_in_ff"),
    ("C_in ratio", "c_in_ratio"),
    ("gate width (µm)", "gate_width_um"),
    ("width ratio", "gate_width_ratio"),
];

/// Family and drive number of a cell (sg13g2_inv_4 is sg13g2_inv at 4), or
/// none where the name does not end in a drive number such as `_4`.
fn family(cell: &str) -> Option<(&str, u32)> {
    let (name, suffix) = cell.rsplit_once('_')?;
    let drive: u32 = suffix.parse().ok()?;
    (!name.is_empty() && drive > 0 && drive.to_string() == suffix).then_some((name, drive))
}

/// C_in and drawn gate width of an input pin, in farads and metres.
fn pin_size(fit: &FitFile, pin: &str) -> Result<(f64, f64)> {
    let c_in = fit
        .input(pin)
        .map(InputPin::c_in)
        .filter(|c_in| *c_in > 0.0)
        .ok_or_else(|| anyhow!("the fit file of {} gives no C_in of pin {pin}", fit.cell))?;
    let width = fit
        .gate_width
        .get(pin)
        .copied()
        .filter(|width| *width > 0.0)
        .ok_or_else(|| anyhow!("the fit file of {} gives no gate width of pin {pin}; fit it again", fit.cell))?;
    Ok((c_in, width))
}

/// Largest and smallest of the values, and their spread as a percentage of the first.
fn spread(values: &[f64]) -> (f64, f64, f64) {
    let low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    (low, high, 100.0 * (high - low) / values[0].abs())
}

/// families.csv and the family section of effort.md: every size of a family
/// side by side, pin by pin, in the slowest state of the pin on the mean edge.
fn families(fits: &[FitFile], rows: &[ArcEffort], tau: f64) -> Result<(String, String)> {
    let header: Vec<&str> = FAMILY_COLUMNS.iter().map(|(_, name)| *name).collect();
    let mut csv = format!("family,{}\n", header.join(","));

    // sizes of each family, by drive number
    let mut sizes: BTreeMap<&str, Vec<(u32, &FitFile)>> = BTreeMap::new();
    for fit in fits {
        if let Some((name, drive)) = family(&fit.cell) {
            sizes.entry(name).or_default().push((drive, fit));
        }
    }
    sizes.retain(|_, members| members.len() > 1);
    if sizes.is_empty() {
        return Ok((csv, String::new()));
    }

    // slowest state of each pin on the mean edge, the first where states tie
    let mut slowest: BTreeMap<(&str, String), &ArcEffort> = BTreeMap::new();
    for row in rows.iter().filter(|row| row.slowest[2]) {
        slowest.entry((row.cell, format!("{}>{}", row.arc.arc.input, row.arc.arc.output))).or_insert(row);
    }

    let mut md = String::from(
        "\nLogical effort takes g and p to be the same at every drive strength, and the tables below set the \
         sizes of each family side by side to show how far that holds. A family is the cell name without its \
         final drive number (sg13g2_inv_4 is size 4 of sg13g2_inv), and every family of two or more fitted \
         sizes is listed in order of drive. A cell whose name does not end in a drive number belongs to no \
         family. Each pin is taken in its slowest state by the mean d(4, s_ref), as marked above, and its hand \
         g is the mean of the rise and fall estimates. C_in is the library's pin capacitance and the gate width \
         is that of every nMOS and pMOS gate on the pin in the kit netlist, each also as a ratio to the smallest \
         size's. The spread under each table is the largest less the smallest g or p on the mean edge, as a \
         percentage of the smallest size's value. A pin that the library holds in some sizes but not in all is \
         left out of the table and named.\n",
    );
    for (name, mut members) in sizes {
        members.sort_by_key(|(drive, _)| *drive);
        if let Some(pair) = members.windows(2).find(|pair| pair[0].0 == pair[1].0) {
            bail!("{} and {} are both size {} of {name}", pair[0].1.cell, pair[1].1.cell, pair[0].0);
        }
        let smallest = &members[0].1.cell;
        let drives: Vec<String> = members.iter().map(|(drive, _)| drive.to_string()).collect();
        let pins: BTreeSet<&String> =
            slowest.keys().filter(|(cell, _)| members.iter().any(|(_, fit)| fit.cell == *cell)).map(|(_, pin)| pin).collect();

        let mut table = Vec::new();
        let mut notes = Vec::new();
        for pin in pins {
            let found: Vec<Option<&&ArcEffort>> = members.iter().map(|(_, fit)| slowest.get(&(fit.cell.as_str(), pin.clone()))).collect();
            let lacking: Vec<&str> = members.iter().zip(&found).filter(|(_, row)| row.is_none()).map(|((_, fit), _)| fit.cell.as_str()).collect();
            if !lacking.is_empty() {
                notes.push(format!("{pin} is left out, as the library does not hold it in {}.", lacking.join(", ")));
                continue;
            }

            let found: Vec<&ArcEffort> = found.into_iter().flatten().copied().collect();
            let (c_in_first, width_first) = pin_size(members[0].1, &found[0].arc.arc.input)?;
            let (mut g, mut p) = (Vec::new(), Vec::new());
            for ((drive, fit), row) in members.iter().zip(found) {
                let (c_in, width) = pin_size(fit, &row.arc.arc.input)?;
                let hand_g = effort::hand_g(row.cell, row.arc)?[2].0;
                let mut cells = vec![fit.cell.clone(), drive.to_string(), pin.clone(), row.when.clone().unwrap_or_else(|| "any".into())];
                cells.extend(row.edges.iter().map(|edge| format!("{:.3}", edge.slope / tau)));
                cells.extend(row.edges.iter().map(|edge| format!("{:.3}", edge.intercept / tau)));
                cells.extend([
                    format!("{hand_g:.3}"),
                    format!("{:.3}", c_in * 1e15),
                    format!("{:.3}", c_in / c_in_first),
                    format!("{:.2}", width * 1e6),
                    format!("{:.3}", width / width_first),
                ]);
                g.push(row.edges[2].slope / tau);
                p.push(row.edges[2].intercept / tau);
                writeln!(csv, "{name},{}", cells.join(","))?;
                table.push(cells);
            }
            let ((g_low, g_high, g_spread), (p_low, p_high, p_spread)) = (spread(&g), spread(&p));
            notes.push(format!(
                "At {pin}, g runs from {g_low:.3} to {g_high:.3} ({g_spread:.1} % of {smallest}'s), \
                 and p from {p_low:.3} to {p_high:.3} ({p_spread:.1} % of {smallest}'s)."
            ));
        }

        let (last, rest) = drives.split_last().expect("a family has two or more sizes");
        let drives = format!("{} and {last}", rest.join(", "));
        if table.is_empty() {
            writeln!(md, "\nNo pin of {name} is held at every one of sizes {drives}. {}", notes.join(" "))?;
            continue;
        }
        let headings: Vec<&str> = FAMILY_COLUMNS.iter().map(|(heading, _)| *heading).collect();
        write!(md, "\nSizes {drives} of {name} are given in the following table.\n\n")?;
        writeln!(md, "| {} |\n|{}", headings.join(" | "), "---|".repeat(headings.len()))?;
        for cells in &table {
            writeln!(md, "| {} |", cells.join(" | "))?;
        }
        writeln!(md, "\n{}", notes.join(" "))?;
    }
    Ok((csv, md))
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

/// Writes the corner's summaries from every fit file in its folder.
pub fn write(folder: &Path, corner: &str) -> Result<()> {
    let fits = crate::cell::read_fits(folder)?;
    let generated = format!("generated by {} fit at {corner}; do not edit", crate::files::generator());
    let mut misses_text = format!("# {generated}; one arc edge or cell a line, with its measured error\n");
    for line in misses(&fits)? {
        misses_text.push_str(&line);
        misses_text.push('\n');
    }
    let proofs = proofs(&fits)?;
    files::write(&folder.join("unseen.csv"), &unseen(&proofs)?)?;
    let markdown = |text: String| format!("<!-- {generated} -->\n\n{text}");
    files::write(&folder.join("accuracy.md"), &markdown(accuracy(&fits, &proofs, corner)))?;
    let (csv, md, families_csv) = effort_files(&fits)?;
    files::write(&folder.join("effort.csv"), &csv)?;
    files::write(&folder.join("effort.md"), &markdown(md))?;
    files::write(&folder.join("families.csv"), &families_csv)?;
    files::write(&folder.join("misses.txt"), &misses_text)?;
    let count = misses_text.lines().filter(|line| !line.starts_with('#')).count();
    eprintln!("walef: {} misses written to {}", count, folder.join("misses.txt").display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Arc, Domain, EdgeFit, Grid, InputPin, OutputPin, Sense};
    use std::collections::BTreeMap;

    fn worst(ratio: f64) -> Worst {
        Worst { ratio, percent: 5.2, ps: 2.6, h: 4.0, slew: 5e-11, source: "table".into(), kind: PointKind::Midpoint }
    }

    fn point() -> Point {
        Point { kind: PointKind::Midpoint, h: 1.0, slew: 1e-11, delay: BTreeMap::new(), out_slew: BTreeMap::new(), failed: None }
    }

    fn nand3(accepted: bool) -> FitFile {
        let model = crate::model::delay_line(10.0, 1.0, 0.1);
        let fitted = |ratio: f64| EdgeFit {
            delay: model.clone(),
            slew: model.clone(),
            delay_worst: worst(ratio),
            slew_worst: worst(0.5),
            accepted: ratio <= 1.0,
        };
        let side: BTreeMap<String, bool> = [("B".to_string(), true), ("C".to_string(), true)].into_iter().collect();
        let arc = ArcFit {
            arc: Arc { input: "A".into(), output: "Y".into(), sense: Sense::NegativeUnate, side },
            c_in: 2e-15,
            edges: [(Edge::Rise, fitted(if accepted { 0.9 } else { 1.2 })), (Edge::Fall, fitted(0.8))].into_iter().collect(),
            unfitted: BTreeMap::new(),
            hand_g: BTreeMap::new(),
            points: vec![point()],
        };
        FitFile {
            generator: "walef test".into(),
            cell: "sg13g2_nand3_1".into(),
            corner: "tt".into(),
            vdd: 1.2,
            temp: 25.0,
            area: 9.072,
            inputs: ["A", "B", "C"]
                .iter()
                .map(|name| InputPin { name: name.to_string(), rise_capacitance: 2e-15, fall_capacitance: 2e-15 })
                .collect(),
            outputs: vec![OutputPin { name: "Y".into(), function: "!A | !B | !C".into() }],
            domain: Domain { h_min: 0.25, h_max: 8.0, slew_min: 1e-11, slew_max: 2e-10, s_ref: 4e-11 },
            grid: Grid { slew: vec![1e-11, 2e-10], h: vec![0.25, 8.0] },
            arcs: vec![arc],
            hand_tau: None,
            gate_width: BTreeMap::new(),
        }
    }

    #[test]
    fn miss_keys_name_cell_corner_arc_and_edge() {
        let fit = nand3(false);
        assert_eq!(arc_key(&fit, &fit.arcs[0], Edge::Rise), "arc:sg13g2_nand3_1/tt/A>Y[B=1,C=1]/rise");
        let lines = misses(&[fit]).unwrap();
        assert_eq!(lines.len(), 3, "{lines:?}");
        assert!(lines[0].starts_with("arc:sg13g2_nand3_1/tt/A>Y[B=1,C=1]/rise delay +5.20 % (+2.60 ps)"), "{}", lines[0]);
        assert!(
            lines[1].starts_with("arc:sg13g2_nand3_1/tt/A>Y[B=1,C=1]/fall left out with A>Y, which missed in A>Y B=1 C=1; own worst delay"),
            "{}",
            lines[1]
        );
        assert!(lines[2].starts_with("walef:liberty:sg13g2_nand3_1/tt/present"), "{}", lines[2]);
        assert!(misses(&[nand3(true)]).unwrap().is_empty());
    }

    /// inv_1 with d = 10 ps + 3 ps/fF C on both edges at C_in = 2 fF, so tau is 6 ps.
    fn inverter() -> FitFile {
        use crate::cell::{HandG, HandTau, Rule};
        let mut fit = nand3(true);
        fit.cell = crate::cell::REFERENCE.into();
        fit.inputs.truncate(1);
        fit.outputs[0].function = "!A".into();
        let arc = &mut fit.arcs[0];
        arc.arc.side.clear();
        for edge in arc.edges.values_mut() {
            edge.delay = crate::model::delay_line(10.0, 3.0, 0.0);
            edge.slew = crate::model::slew_square(400.0, 0.0);
        }
        arc.hand_g = [(Edge::Rise, HandG { g: 1.0, rule: Rule::OwnPath }), (Edge::Fall, HandG { g: 0.8, rule: Rule::OwnPath })]
            .into_iter()
            .collect();
        fit.hand_tau = Some(HandTau {
            section: "mos_tt".into(),
            temp: 25.0,
            w: 0.74e-6,
            l: 0.13e-6,
            k: 5e-4,
            vth: 0.4,
            c_inv: 2e-15,
            vdd: 1.2,
            tau: 12e-12,
        });
        fit
    }

    #[test]
    fn effort_table_gives_hand_figures_beside_fitted() {
        let (csv, md, _) = effort_files(&[inverter()]).unwrap();
        // g = 6 ps / 6 ps per h = 1 on both edges; hand g 1.0, 0.8 and their mean 0.9
        let rows: Vec<&str> = csv.lines().skip(1).collect();
        assert_eq!(rows.len(), 3, "{csv}");
        assert!(rows[0].starts_with("sg13g2_inv_1,A>Y,any,negative_unate,rise,1.0000,1.0000,own path,"), "{}", rows[0]);
        assert!(rows[1].starts_with("sg13g2_inv_1,A>Y,any,negative_unate,fall,1.0000,0.8000,own path,"), "{}", rows[1]);
        assert!(rows[2].starts_with("sg13g2_inv_1,A>Y,any,negative_unate,mean,1.0000,0.9000,own path,"), "{}", rows[2]);
        assert!(rows.iter().all(|row| row.ends_with(",6.0000,12.0000")), "{csv}");
        assert!(md.contains("tau = 6.000 ps") && md.contains("hand tau is 12.000 ps") && md.contains("0.500 times the hand tau"), "{md}");
    }

    #[test]
    fn effort_table_needs_hand_figures() {
        let mut without_tau = inverter();
        without_tau.hand_tau = None;
        let error = format!("{:#}", effort_files(&[without_tau]).unwrap_err());
        assert!(error.contains("holds no hand tau"), "{error}");

        let mut without_g = inverter();
        without_g.arcs[0].hand_g.remove(&Edge::Fall);
        let error = format!("{:#}", effort_files(&[without_g]).unwrap_err());
        assert!(error.contains("has no hand g of output fall"), "{error}");
    }

    /// A size of sg13g2_inv with C_in and gate width as given and d = c0 + c1 C
    /// on both edges (fF, µm, ps).
    fn inverter_size(drive: u32, c_in: f64, width: f64, c0: f64, c1: f64) -> FitFile {
        let mut fit = inverter();
        fit.cell = format!("sg13g2_inv_{drive}");
        fit.inputs[0].rise_capacitance = c_in * 1e-15;
        fit.inputs[0].fall_capacitance = c_in * 1e-15;
        fit.gate_width = [("A".to_string(), width * 1e-6)].into_iter().collect();
        fit.arcs[0].c_in = c_in * 1e-15;
        for edge in fit.arcs[0].edges.values_mut() {
            edge.delay = crate::model::delay_line(c0, c1, 0.0);
        }
        fit
    }

    /// inv_1 sets tau at 6 ps. g is 1.000, 0.950 and 1.050 (6 ps, 3 fF * 1.9 ps/fF
    /// and 7 fF * 0.9 ps/fF over tau), and p is 1.667, 2.000 and 1.500.
    fn inverters() -> Vec<FitFile> {
        vec![
            inverter_size(1, 2.0, 1.86, 10.0, 3.0),
            inverter_size(2, 3.0, 3.72, 12.0, 1.9),
            inverter_size(4, 7.0, 7.44, 9.0, 0.9),
        ]
    }

    fn family_section(md: &str) -> &str {
        &md[md.find("Logical effort takes").expect("a family section")..]
    }

    #[test]
    fn family_ratios_in_either_order() {
        let (_, md, csv) = effort_files(&inverters()).unwrap();
        // C_in 3 fF / 2 fF = 1.500 and 7 fF / 2 fF = 3.500; width 3.72 / 1.86 = 2.000, 7.44 / 1.86 = 4.000
        let rows: Vec<&str> = csv.lines().skip(1).collect();
        assert_eq!(
            rows,
            [
                "sg13g2_inv,sg13g2_inv_1,1,A>Y,any,1.000,1.000,1.000,1.667,1.667,1.667,0.900,2.000,1.000,1.86,1.000",
                "sg13g2_inv,sg13g2_inv_2,2,A>Y,any,0.950,0.950,0.950,2.000,2.000,2.000,0.900,3.000,1.500,3.72,2.000",
                "sg13g2_inv,sg13g2_inv_4,4,A>Y,any,1.050,1.050,1.050,1.500,1.500,1.500,0.900,7.000,3.500,7.44,4.000",
            ],
            "{csv}"
        );
        assert!(csv.starts_with("family,cell,size,pin,state,g_rise,"), "{csv}");
        assert!(md.contains("Sizes 1, 2 and 4 of sg13g2_inv are given in the following table."), "{md}");
        assert!(md.contains("| sg13g2_inv_4 | 4 | A>Y | any | 1.050 | 1.050 | 1.050 | 1.500 |"), "{md}");

        let reversed: Vec<FitFile> = inverters().into_iter().rev().collect();
        let (_, reversed_md, reversed_csv) = effort_files(&reversed).unwrap();
        assert_eq!(reversed_csv, csv);
        assert_eq!(family_section(&reversed_md), family_section(&md));
    }

    #[test]
    fn family_spread_against_hand() {
        // g runs 0.950 to 1.050, 0.100 over inv_1's 1.000; p runs 1.500 to 2.000, 0.500 over 1.667
        let spread_text = "At A>Y, g runs from 0.950 to 1.050 (10.0 % of sg13g2_inv_1's), \
                           and p from 1.500 to 2.000 (30.0 % of sg13g2_inv_1's).";
        for fits in [inverters(), inverters().into_iter().rev().collect()] {
            let (_, md, _) = effort_files(&fits).unwrap();
            assert!(md.contains(spread_text), "{md}");
        }
        let (low, high, percent) = spread(&[2.0, 1.0, 3.0]);
        assert_eq!((low, high), (1.0, 3.0));
        assert!((percent - 100.0).abs() < 1e-12);
    }

    /// A size of sg13g2_nand2 holding the arcs of the given pins.
    fn nand2(drive: u32, pins: &[&str]) -> FitFile {
        let mut fit = inverter_size(drive, 2.0 * f64::from(drive), 1.86 * f64::from(drive), 10.0, 3.0);
        fit.cell = format!("sg13g2_nand2_{drive}");
        fit.hand_tau = None;
        fit.outputs[0].function = "!A | !B".into();
        fit.inputs.push(InputPin { name: "B".into(), ..fit.inputs[0].clone() });
        fit.gate_width.insert("B".into(), fit.gate_width["A"]);
        let template = fit.arcs.remove(0);
        for pin in pins {
            let mut arc = template.clone();
            arc.arc.input = pin.to_string();
            arc.arc.side.insert(if *pin == "A" { "B" } else { "A" }.into(), true);
            fit.arcs.push(arc);
        }
        fit
    }

    #[test]
    fn family_of_one_size_or_a_missing_pin() {
        // inv_1 and nand2_1 are each the one size of their family
        let (_, md, csv) = effort_files(&[inverter(), nand2(1, &["A", "B"])]).unwrap();
        assert_eq!(csv.lines().count(), 1, "{csv}");
        assert!(!md.contains("Logical effort takes"), "{md}");

        // nand2_2 lacks B, which is named and left out
        let mut unnumbered = nand2(1, &["A", "B"]);
        unnumbered.cell = "sg13g2_nand2".into();
        let fits = [nand2(2, &["A"]), inverter(), unnumbered, nand2(1, &["A", "B"])];
        let (_, md, csv) = effort_files(&fits).unwrap();
        let cells: Vec<&str> = csv.lines().skip(1).map(|row| row.split(',').nth(1).unwrap()).collect();
        assert_eq!(cells, ["sg13g2_nand2_1", "sg13g2_nand2_2"], "{csv}");
        assert!(csv.lines().skip(1).all(|row| row.starts_with("sg13g2_nand2,") && row.contains(",A>Y,any,")), "{csv}");
        assert!(md.contains("B>Y is left out, as the library does not hold it in sg13g2_nand2_2."), "{md}");
        assert!(!md.contains("of sg13g2_inv are given"), "{md}");

        // neither size holds a pin of the other
        let (_, md, csv) = effort_files(&[inverter(), nand2(1, &["B"]), nand2(2, &["A"])]).unwrap();
        assert_eq!(csv.lines().count(), 1, "{csv}");
        assert!(md.contains("No pin of sg13g2_nand2 is held at every one of sizes 1 and 2."), "{md}");
    }

    #[test]
    fn family_names_by_drive_number() {
        assert_eq!(family("sg13g2_inv_4"), Some(("sg13g2_inv", 4)));
        assert_eq!(family("sg13g2_a221oi_1"), Some(("sg13g2_a221oi", 1)));
        assert_eq!(family("sg13g2_inv_16"), Some(("sg13g2_inv", 16)));
        for name in ["sg13g2_inv", "sg13g2_inv_01", "sg13g2_inv_0", "sg13g2_inv_x4", "test_oai21", "_4", "inv"] {
            assert_eq!(family(name), None, "{name}");
        }
    }

    #[test]
    fn family_refuses_garbled_fit_files() {
        // two fit files of one size
        let mut twice = inverters();
        twice.push(inverter_size(4, 7.0, 7.44, 9.0, 0.9));
        let error = format!("{:#}", effort_files(&twice).unwrap_err());
        assert!(error.contains("sg13g2_inv_4 and sg13g2_inv_4 are both size 4 of sg13g2_inv"), "{error}");

        // no C_in
        let mut no_c_in = inverters();
        no_c_in[1].inputs[0].rise_capacitance = f64::NAN;
        let error = format!("{:#}", effort_files(&no_c_in).unwrap_err());
        assert!(error.contains("the fit file of sg13g2_inv_2 gives no C_in of pin A"), "{error}");

        // a fit file written before gate widths were kept
        let mut text = serde_json::to_value(&inverters()[2]).unwrap();
        assert!(text.as_object_mut().unwrap().remove("gate_width").is_some());
        let old: FitFile = serde_json::from_value(text).unwrap();
        assert!(old.gate_width.is_empty());
        let error = format!("{:#}", effort_files(&[inverters()[0].clone(), old]).unwrap_err());
        assert!(error.contains("the fit file of sg13g2_inv_4 gives no gate width of pin A; fit it again"), "{error}");
    }

    #[test]
    fn worst_proof_in_either_order() {
        let fit = nand3(true);
        let (first, second) = (point(), point());
        let proof = |point| Proof {
            cell: "sg13g2_nand3_1",
            arc: &fit.arcs[0],
            edge: Edge::Rise,
            quantity: "delay",
            point,
            load: 2e-15,
            spice: 100e-12,
            model: 100e-12,
            table: None,
        };
        let (a, b) = (proof(&first), proof(&second));
        // 102 ps is 2 % off, 96 ps is 4 % off
        assert_eq!(worst_proof([(&a, 102e-12), (&b, 96e-12)].into_iter()), "-4.00 % (-4.00 ps)");
        assert_eq!(worst_proof([(&b, 96e-12), (&a, 102e-12)].into_iter()), "-4.00 % (-4.00 ps)");
        assert_eq!(worst_proof(std::iter::empty()), "none");
    }
}
