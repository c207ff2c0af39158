// ============================================================================
// effort.rs    logical-effort figures read from the fitted models
// ============================================================================

use anyhow::{anyhow, bail, Result};

use crate::cell::{ArcFit, Edge, EdgeFit, FitFile};
use crate::liberty::writer;

/// The straight line of the logical-effort figures runs over h = 1 to 8.
const LINE_H: [f64; 8] = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0];
/// Electrical effort of the slew term and the output slew.
const AT_H: f64 = 4.0;

/// Figures of one output edge, in seconds where they are times.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeEffort {
    pub slope: f64,
    pub intercept: f64,
    /// d delay / d input slew at h = 4, s_ref.
    pub slew_term: f64,
    /// o(4, s_ref) and its slope per unit h.
    pub out_slew: f64,
    pub out_slew_per_h: f64,
    /// d(4, s_ref), by which the slowest state of a pin is marked.
    pub delay: f64,
}

impl EdgeEffort {
    pub fn mean(rise: &EdgeEffort, fall: &EdgeEffort) -> EdgeEffort {
        let mean = |pick: fn(&EdgeEffort) -> f64| 0.5 * (pick(rise) + pick(fall));
        EdgeEffort {
            slope: mean(|e| e.slope),
            intercept: mean(|e| e.intercept),
            slew_term: mean(|e| e.slew_term),
            out_slew: mean(|e| e.out_slew),
            out_slew_per_h: mean(|e| e.out_slew_per_h),
            delay: mean(|e| e.delay),
        }
    }
}

/// One side state of a pin: its figures by output edge (rise, fall, mean), and
/// whether it is the slowest state of the pin on that edge.
pub struct ArcEffort<'a> {
    pub cell: &'a str,
    pub arc: &'a ArcFit,
    /// The `when` condition of the state, absent where the pin has one state.
    pub when: Option<String>,
    pub edges: [EdgeEffort; 3],
    pub slowest: [bool; 3],
}

/// The output edges of an effort row, in the order of ArcEffort::edges.
pub const EDGES: [&str; 3] = ["rise", "fall", "mean"];

/// Least-squares line through (x, y): (slope, intercept).
pub fn line(points: &[(f64, f64)]) -> Result<(f64, f64)> {
    let n = points.len() as f64;
    if points.len() < 2 {
        bail!("a line needs two points");
    }
    let (sx, sy) = points.iter().fold((0.0, 0.0), |(sx, sy), (x, y)| (sx + x, sy + y));
    let (mx, my) = (sx / n, sy / n);
    let sxx: f64 = points.iter().map(|(x, _)| (x - mx) * (x - mx)).sum();
    let sxy: f64 = points.iter().map(|(x, y)| (x - mx) * (y - my)).sum();
    if sxx == 0.0 {
        bail!("a line through points of one abscissa");
    }
    let slope = sxy / sxx;
    Ok((slope, my - slope * mx))
}

pub fn edge_effort(fit: &EdgeFit, c_in: f64, s_ref: f64) -> Result<EdgeEffort> {
    let delays = LINE_H.iter().map(|&h| Ok((h, fit.delay.eval(h * c_in, s_ref)?))).collect::<Result<Vec<_>>>()?;
    let (slope, intercept) = line(&delays)?;
    let slews = LINE_H.iter().map(|&h| Ok((h, fit.slew.eval(h * c_in, s_ref)?))).collect::<Result<Vec<_>>>()?;
    let (out_slew_per_h, _) = line(&slews)?;
    let step = 0.01 * s_ref;
    let load = AT_H * c_in;
    let slew_term = (fit.delay.eval(load, s_ref + step)? - fit.delay.eval(load, s_ref - step)?) / (2.0 * step);
    let delay = fit.delay.eval(load, s_ref)?;
    Ok(EdgeEffort { slope, intercept, slew_term, out_slew: fit.slew.eval(load, s_ref)?, out_slew_per_h, delay })
}

/// Marks the largest of the delays; every state that ties with it is marked.
pub fn slowest(delays: &[f64]) -> Vec<bool> {
    let most = delays.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    delays.iter().map(|&delay| delay >= most - 1e-9 * most.abs()).collect()
}

fn edge_pair(fit: &FitFile, arc: &ArcFit) -> Result<(EdgeEffort, EdgeEffort)> {
    let edge = |edge: Edge| {
        let fitted = arc.edges.get(&edge).ok_or_else(|| anyhow!("{} {} has no {} fit", fit.cell, arc.arc.label(), edge.name()))?;
        edge_effort(fitted, arc.c_in, fit.domain.s_ref)
    };
    Ok((edge(Edge::Rise)?, edge(Edge::Fall)?))
}

/// Hand g and its rule for the columns of EDGES; the mean column takes the
/// mean of rise and fall, and names both rules where they differ.
pub fn hand_g(cell: &str, arc: &ArcFit) -> Result<[(f64, String); 3]> {
    let edge = |edge: Edge| {
        arc.hand_g.get(&edge).copied().ok_or_else(|| anyhow!("{cell} {} has no hand g of output {}", arc.arc.label(), edge.name()))
    };
    let (rise, fall) = (edge(Edge::Rise)?, edge(Edge::Fall)?);
    let mean_rule = if rise.rule == fall.rule {
        rise.rule.name().to_string()
    } else {
        format!("{} / {}", rise.rule.name(), fall.rule.name())
    };
    Ok([
        (rise.g, rise.rule.name().to_string()),
        (fall.g, fall.rule.name().to_string()),
        (0.5 * (rise.g + fall.g), mean_rule),
    ])
}

/// tau: the slope per unit h of the reference inverter's delay at s_ref, mean of rise and fall.
pub fn tau(reference: &FitFile) -> Result<f64> {
    let arc = reference.arcs.first().ok_or_else(|| anyhow!("{} has no arc", reference.cell))?;
    if !arc.accepted() {
        bail!("{} {} missed its bound, so it gives no tau", reference.cell, arc.arc.label());
    }
    let (rise, fall) = edge_pair(reference, arc)?;
    Ok(0.5 * (rise.slope + fall.slope))
}

/// A row for every side state of every pin that the library holds, with the
/// slowest state of each pin marked on each output edge.
pub fn table(fits: &[FitFile]) -> Result<Vec<ArcEffort<'_>>> {
    let mut rows = Vec::new();
    for fit in fits {
        for output in &fit.outputs {
            for pin in writer::pin_groups(fit, &output.name)?.into_iter().filter(|pin| pin.accepted()) {
                let first = rows.len();
                for group in &pin.groups {
                    let (rise, fall) = edge_pair(fit, group.arc)?;
                    let mean = EdgeEffort::mean(&rise, &fall);
                    rows.push(ArcEffort {
                        cell: &fit.cell,
                        arc: group.arc,
                        when: group.condition.as_ref().map(|(when, _)| when.clone()),
                        edges: [rise, fall, mean],
                        slowest: [false; 3],
                    });
                }
                for edge in 0..3 {
                    let delays: Vec<f64> = rows[first..].iter().map(|row: &ArcEffort| row.edges[edge].delay).collect();
                    for (row, marked) in rows[first..].iter_mut().zip(slowest(&delays)) {
                        row.slowest[edge] = marked;
                    }
                }
            }
        }
    }
    Ok(rows)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{PointKind, Worst};
    use crate::model::{delay_line, slew_square};

    fn worst() -> Worst {
        Worst { ratio: 0.0, percent: 0.0, ps: 0.0, h: 1.0, slew: 1e-11, source: "model".into(), kind: PointKind::Grid }
    }

    #[test]
    fn slowest_state_in_either_order() {
        assert_eq!(slowest(&[60.8e-12, 58.0e-12]), [true, false]);
        assert_eq!(slowest(&[58.0e-12, 60.8e-12]), [false, true]);
        assert_eq!(slowest(&[58.0e-12, 60.8e-12, 59.0e-12]), [false, true, false]);
        // equal delays mark every state that ties
        assert_eq!(slowest(&[60.8e-12, 60.8e-12]), [true, true]);
        assert_eq!(slowest(&[70e-12]), [true]);
        assert!(slowest(&[]).is_empty());
    }

    /// Y = !(A&(B|C)) with A's two states given (rise, fall) delay lines c0 + 1 ps/fF C.
    fn two_states(first: [f64; 2], second: [f64; 2]) -> FitFile {
        use crate::cell::{Arc, Domain, Grid, InputPin, OutputPin, Sense};
        let fitted = |c0: f64| EdgeFit { delay: delay_line(c0, 1.0, 0.0), slew: slew_square(400.0, 0.0), delay_worst: worst(), slew_worst: worst(), accepted: true };
        let arc = |side: [(&str, bool); 2], delays: [f64; 2]| ArcFit {
            arc: Arc {
                input: "A".into(),
                output: "Y".into(),
                sense: Sense::NegativeUnate,
                side: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
            },
            c_in: 2e-15,
            edges: [(Edge::Rise, fitted(delays[0])), (Edge::Fall, fitted(delays[1]))].into_iter().collect(),
            unfitted: Default::default(),
            hand_g: Default::default(),
            points: Vec::new(),
        };
        FitFile {
            generator: "walef test".into(),
            cell: "test_oai21".into(),
            corner: "tt".into(),
            vdd: 1.2,
            temp: 25.0,
            area: 7.0,
            inputs: ["A", "B", "C"].iter().map(|name| InputPin { name: name.to_string(), rise_capacitance: 2e-15, fall_capacitance: 2e-15 }).collect(),
            outputs: vec![OutputPin { name: "Y".into(), function: "!(A&(B|C))".into() }],
            domain: Domain { h_min: 0.25, h_max: 8.0, slew_min: 1e-11, slew_max: 2e-10, s_ref: 4e-11 },
            grid: Grid { slew: vec![1e-11, 2e-10], h: vec![0.25, 8.0] },
            arcs: vec![arc([("B", true), ("C", false)], first), arc([("B", false), ("C", true)], second)],
            hand_tau: None,
            gate_width: Default::default(),
        }
    }

    fn marks(fit: &FitFile) -> Vec<(String, [bool; 3])> {
        table(std::slice::from_ref(fit)).unwrap().iter().map(|row| (row.when.clone().unwrap(), row.slowest)).collect()
    }

    #[test]
    fn slowest_state_marked_in_the_table() {
        // B&!C is slower on the rise (60 against 58 ps), !B&C on the fall (45 against 40 ps),
        // and on the mean (51.5 against 50 ps)
        let fit = two_states([60.0, 40.0], [58.0, 45.0]);
        assert_eq!(marks(&fit), [("B&!C".to_string(), [true, false, false]), ("!B&C".to_string(), [false, true, true])]);
        let mut swapped = fit.clone();
        swapped.arcs.swap(0, 1);
        assert_eq!(marks(&swapped), [("!B&C".to_string(), [false, true, true]), ("B&!C".to_string(), [true, false, false])]);

        // equal delays mark both states
        let tied = two_states([60.0, 40.0], [60.0, 40.0]);
        assert_eq!(marks(&tied), [("B&!C".to_string(), [true; 3]), ("!B&C".to_string(), [true; 3])]);

        // a pin with a missed state has no rows
        let mut missed = fit;
        missed.arcs[1].edges.get_mut(&Edge::Fall).unwrap().accepted = false;
        assert!(table(std::slice::from_ref(&missed)).unwrap().is_empty());
    }

    #[test]
    fn line_through_points() {
        let (slope, intercept) = line(&[(1.0, 5.0), (2.0, 7.0), (3.0, 9.0)]).unwrap();
        assert!((slope - 2.0).abs() < 1e-12 && (intercept - 3.0).abs() < 1e-12);
        assert!(line(&[(1.0, 1.0)]).is_err());
        assert!(line(&[(1.0, 1.0), (1.0, 2.0)]).is_err());
    }

    #[test]
    fn effort_of_a_plain_line_by_hand() {
        // d = 10 ps + 3 ps/fF * C + 0.2 s (c3 = 0), with C_in = 2 fF: slope per h 6 ps, intercept 10 ps + 0.2 s_ref.
        let delay = delay_line(10.0, 3.0, 0.2);
        let slew = slew_square(400.0, 0.0);
        let fit = EdgeFit { delay, slew, delay_worst: worst(), slew_worst: worst(), accepted: true };
        let effort = edge_effort(&fit, 2e-15, 40e-12).unwrap();
        assert!((effort.slope - 6e-12).abs() < 1e-18, "{}", effort.slope);
        assert!((effort.intercept - 18e-12).abs() < 1e-18, "{}", effort.intercept);
        assert!((effort.slew_term - 0.2).abs() < 1e-9);
        // o^2 = 400 ps^2 everywhere
        assert!((effort.out_slew - 20e-12).abs() < 1e-18);
        assert!(effort.out_slew_per_h.abs() < 1e-18);
    }
}
