// ============================================================================
// effort.rs    logical-effort figures read from the fitted models
// ============================================================================

use anyhow::{anyhow, bail, Result};

use crate::cell::{ArcFit, Edge, EdgeFit, FitFile};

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
}

pub struct ArcEffort<'a> {
    pub cell: &'a str,
    pub arc: &'a ArcFit,
    pub rise: EdgeEffort,
    pub fall: EdgeEffort,
}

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
    Ok(EdgeEffort { slope, intercept, slew_term, out_slew: fit.slew.eval(load, s_ref)?, out_slew_per_h })
}

fn arc_effort<'a>(fit: &'a FitFile, arc: &'a ArcFit) -> Result<ArcEffort<'a>> {
    let edge = |edge: Edge| {
        let fitted = arc.edges.get(&edge).ok_or_else(|| anyhow!("{} {} has no {} fit", fit.cell, arc.arc.label(), edge.name()))?;
        edge_effort(fitted, arc.c_in, fit.domain.s_ref)
    };
    Ok(ArcEffort { cell: &fit.cell, arc, rise: edge(Edge::Rise)?, fall: edge(Edge::Fall)? })
}

/// tau: the slope per unit h of the reference inverter's delay at s_ref, mean of rise and fall.
pub fn tau(reference: &FitFile) -> Result<f64> {
    let arc = reference.arcs.first().ok_or_else(|| anyhow!("{} has no arc", reference.cell))?;
    if !arc.accepted() {
        bail!("{} {} missed its bound, so it gives no tau", reference.cell, arc.arc.label());
    }
    let effort = arc_effort(reference, arc)?;
    Ok(0.5 * (effort.rise.slope + effort.fall.slope))
}

/// Every accepted arc's figures.
pub fn table(fits: &[FitFile]) -> Result<Vec<ArcEffort<'_>>> {
    let mut rows = Vec::new();
    for fit in fits {
        for arc in fit.arcs.iter().filter(|arc| arc.accepted()) {
            rows.push(arc_effort(fit, arc)?);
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
    use crate::cell::{Model, PointKind, Worst};
    use crate::fit::DELAY_FORM;

    fn worst() -> Worst {
        Worst { ratio: 0.0, percent: 0.0, ps: 0.0, h: 1.0, slew: 1e-11, source: "model".into(), kind: PointKind::Grid }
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
        let delay = Model { form: DELAY_FORM.into(), params: vec![10.0, 3.0, 0.2, 0.0, 1.0, 0.0] };
        let slew = Model { form: crate::fit::SLEW_FORM.into(), params: vec![400.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0] };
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
