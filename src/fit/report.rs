// ============================================================================
// report.rs    effort table, proof results and misses of a corner
// ============================================================================

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, Result};

use crate::cell::{ArcFit, Edge, FitFile, Point, PointKind, Worst};
use crate::files;
use crate::fit::effort;
use crate::liberty::writer::{self, Quantity};
use crate::model;

pub const FILES: [&str; 5] = ["misses.txt", "unseen.csv", "effort.csv", "effort.md", "accuracy.md"];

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

fn effort_files(fits: &[FitFile]) -> Result<(String, String)> {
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
    let (csv, md) = effort_files(&fits)?;
    files::write(&folder.join("effort.csv"), &csv)?;
    files::write(&folder.join("effort.md"), &markdown(md))?;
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
        let (csv, md) = effort_files(&[inverter()]).unwrap();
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
