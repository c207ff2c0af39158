// ============================================================================
// forms.rs    fit of the delay and output-slew model forms
// ============================================================================

use anyhow::{anyhow, bail, Result};

use crate::cell::Model;
use crate::model::{bound, delay_terms, dot, slew_terms, BAND, DELAY_FORM, FF, PS, SLEW_FORM};

// ----------------------------------------------------------------------------
// Search ranges
// ----------------------------------------------------------------------------

/// The delay form's t0 and t1 are searched from 0 to this many s_max.
pub const TIME_RANGE: f64 = 20.0;
/// Each slew band reaches this factor past the geometric middle of the slew axis.
pub const BAND_REACH: f64 = 1.7;

// ----------------------------------------------------------------------------
// Fit
// ----------------------------------------------------------------------------

/// One simulated point: load (farads), input slew and value (seconds).
#[derive(Clone, Copy, Debug)]
pub struct Sample {
    pub load: f64,
    pub slew: f64,
    pub value: f64,
}

fn checked(samples: &[Sample], least: usize) -> Result<()> {
    if samples.len() < least {
        bail!("{} points are too few for a fit of {least} coefficients", samples.len());
    }
    if samples.iter().any(|s| !(s.load.is_finite() && s.slew.is_finite() && s.value.is_finite() && s.value > 0.0)) {
        bail!("a fit point is not a finite positive value");
    }
    Ok(())
}

/// Points in ps and fF.
fn scaled(samples: &[Sample]) -> Vec<(f64, f64, f64)> {
    samples.iter().map(|s| (s.load / FF, s.slew / PS, s.value / PS)).collect()
}

fn largest(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::NEG_INFINITY, f64::max)
}

/// Fits the delay form: t0 and t1 by search over 0 to TIME_RANGE s_max, the
/// rest by minimax linear fit. s_max and C_top are the largest slew and load
/// among the samples.
pub fn fit_delay(samples: &[Sample]) -> Result<Model> {
    checked(samples, 8)?;
    let points = scaled(samples);
    let c_top = largest(points.iter().map(|p| p.0));
    let top = TIME_RANGE * largest(points.iter().map(|p| p.1));
    let weights: Vec<f64> = points.iter().map(|p| PS / bound(p.2 * PS)).collect();
    let values: Vec<f64> = points.iter().map(|p| p.2).collect();

    let solve = |t0: f64, t1: f64| -> Option<(f64, Vec<f64>)> {
        let mut rows = Rows::new(4);
        for p in &points {
            rows.push(&delay_terms(p.0, p.1, t0, t1, c_top));
        }
        let coefficients = minimax(&rows, &values, &weights)?;
        let worst = largest((0..rows.count()).map(|i| (dot(rows.row(i), &coefficients) - values[i]).abs() * weights[i]));
        Some((worst, coefficients))
    };

    let axis = search_axis(top);
    let (t0, t1) = search2(&axis, &axis, |t0, t1| solve(t0, t1).map(|found| found.0))?;
    let (_, coefficients) = solve(t0, t1).ok_or_else(|| anyhow!("delay fit is singular"))?;
    let mut model = Model::new(DELAY_FORM, coefficients);
    model.params.extend([t0, t1, c_top]);
    for (name, value) in [("t0", t0), ("t1", t1)] {
        if value >= top * (1.0 - 1e-9) {
            model.at_range_edge.push(format!("{name} ends on the top of its range, {TIME_RANGE} s_max ({top:.1} ps)"));
        } else if value == 0.0 {
            model.at_range_edge.push(format!("{name} ends on the floor of its range, 0 ps"));
        }
    }
    Ok(model)
}

/// Fits the slew model: each band on the samples inside it, its seven
/// coefficients by minimax on o squared, k and C1 by search.
pub fn fit_slew(samples: &[Sample]) -> Result<Model> {
    checked(samples, 2 * (BAND + 1))?;
    let points = scaled(samples);
    let least = points.iter().map(|p| p.1).fold(f64::INFINITY, f64::min);
    let most = largest(points.iter().map(|p| p.1));
    let middle = (least * most).sqrt();
    let (low, high) = (middle / BAND_REACH, middle * BAND_REACH);
    let inside = |from: f64, to: f64| -> Vec<(f64, f64, f64)> {
        points.iter().copied().filter(|p| p.1 >= from * (1.0 - 1e-9) && p.1 <= to * (1.0 + 1e-9)).collect()
    };

    let mut model = Model::new(SLEW_FORM, vec![low, high]);
    for (name, band) in [("lower band", inside(least, high)), ("upper band", inside(low, most))] {
        let (params, edges) = fit_band(&band).map_err(|error| anyhow!("slew {name}: {error}"))?;
        model.params.extend(params);
        model.at_range_edge.extend(edges.into_iter().map(|edge| format!("{name}: {edge}")));
    }
    Ok(model)
}

/// k in fF/ps and C1 in fF of one band, searched over ranges set by the band's
/// top load and slew.
fn fit_band(points: &[(f64, f64, f64)]) -> Result<(Vec<f64>, Vec<String>)> {
    if points.len() < BAND + 1 {
        bail!("{} points are too few for a fit of {BAND} parameters", points.len());
    }
    let c_top = largest(points.iter().map(|p| p.0));
    let s_top = largest(points.iter().map(|p| p.1));
    let weights: Vec<f64> = points.iter().map(|p| PS / bound(p.2 * PS) / (2.0 * p.2)).collect();
    let squares: Vec<f64> = points.iter().map(|p| p.2 * p.2).collect();

    let solve = |k: f64, c1: f64| -> Option<(f64, Vec<f64>)> {
        let mut rows = Rows::new(7);
        for p in points {
            rows.push(&slew_terms(p.0, p.1, k, c1));
        }
        let coefficients = minimax(&rows, &squares, &weights)?;
        let worst = largest(
            points.iter().enumerate().map(|(i, p)| (dot(rows.row(i), &coefficients).max(0.0).sqrt() - p.2).abs() * PS / bound(p.2 * PS)),
        );
        Some((worst, coefficients))
    };

    let k_scale = c_top / s_top;
    let ks: Vec<f64> = geometric(1e-3, 1e3, 13).into_iter().map(|k| k * k_scale).collect();
    let c1s = search_axis(SLEW_C1_RANGE * c_top);
    let (k, c1) = search2(&ks, &c1s, |k, c1| solve(k, c1).map(|found| found.0))?;
    let (_, mut params) = solve(k, c1).ok_or_else(|| anyhow!("fit is singular"))?;
    params.extend([k, c1]);
    let mut edges = Vec::new();
    if k >= ks[ks.len() - 1] * (1.0 - 1e-9) || k <= ks[0] * (1.0 + 1e-9) {
        edges.push(format!("k ends on an edge of its range, {k:.4e} fF/ps"));
    }
    if c1 >= SLEW_C1_RANGE * c_top * (1.0 - 1e-9) {
        edges.push(format!("C1 ends on the top of its range, {SLEW_C1_RANGE} C_top ({c1:.2} fF)"));
    }
    Ok((params, edges))
}

/// C1 of a slew band is searched from 0 to this many times the band's top load.
const SLEW_C1_RANGE: f64 = 20.0;

/// Zero and 12 values log-spaced from top / 10^4 to top.
fn search_axis(top: f64) -> Vec<f64> {
    std::iter::once(0.0).chain(geometric(top * 1e-4, top, 12)).collect()
}

/// `count` values from `low` to `high`, both included, in equal ratios.
pub fn geometric(low: f64, high: f64, count: usize) -> Vec<f64> {
    (0..count).map(|i| low * (high / low).powf(i as f64 / (count - 1) as f64)).collect()
}

/// Grid search over two parameters, then a shrinking pattern search around the
/// best that stays inside the ranges of the grid. Steps are by factors, and a
/// parameter may also move to zero or, from zero, to the least nonzero value.
fn search2(first: &[f64], second: &[f64], objective: impl Fn(f64, f64) -> Option<f64>) -> Result<(f64, f64)> {
    let range = |axis: &[f64]| (axis.iter().copied().fold(f64::INFINITY, f64::min), largest(axis.iter().copied()));
    let least_nonzero = |axis: &[f64]| axis.iter().copied().filter(|&v| v > 0.0).fold(f64::INFINITY, f64::min);
    let ((low_a, high_a), (low_b, high_b)) = (range(first), range(second));
    let (floor_a, floor_b) = (least_nonzero(first), least_nonzero(second));
    let mut best: Option<(f64, f64, f64)> = None;
    for &a in first {
        for &b in second {
            if let Some(value) = objective(a, b) {
                if best.is_none_or(|(_, _, least)| value < least) {
                    best = Some((a, b, value));
                }
            }
        }
    }
    let Some((mut a, mut b, mut least)) = best else {
        bail!("no parameter set gave a fit");
    };

    let ratio = |axis: &[f64]| {
        let nonzero: Vec<f64> = axis.iter().copied().filter(|&v| v > 0.0).collect();
        if nonzero.len() > 1 { (nonzero[1] / nonzero[0]).max(1.01) } else { 1.0 }
    };
    let (mut step_a, mut step_b) = (ratio(first), ratio(second));
    let moves = |value: f64, step: f64, floor: f64| -> Vec<f64> {
        if value == 0.0 { vec![floor] } else { vec![value * step, value / step, 0.0] }
    };
    for _ in 0..40 {
        let mut moved = false;
        let trials: Vec<(f64, f64)> = moves(a, step_a, floor_a)
            .into_iter()
            .map(|trial| (trial, b))
            .chain(moves(b, step_b, floor_b).into_iter().map(|trial| (a, trial)))
            .collect();
        for (trial_a, trial_b) in trials {
            let (trial_a, trial_b) = (trial_a.clamp(low_a, high_a), trial_b.clamp(low_b, high_b));
            if let Some(value) = objective(trial_a, trial_b) {
                if value < least {
                    (a, b, least, moved) = (trial_a, trial_b, value, true);
                }
            }
        }
        if !moved {
            step_a = step_a.sqrt();
            step_b = step_b.sqrt();
            if step_a < 1.0005 && step_b < 1.0005 {
                break;
            }
        }
    }
    Ok((a, b))
}

// ----------------------------------------------------------------------------
// Linear algebra
// ----------------------------------------------------------------------------

/// A matrix of `columns` columns, row after row.
pub struct Rows {
    pub columns: usize,
    pub data: Vec<f64>,
}

impl Rows {
    pub fn new(columns: usize) -> Rows {
        Rows { columns, data: Vec::new() }
    }

    pub fn push(&mut self, row: &[f64]) {
        debug_assert_eq!(row.len(), self.columns);
        self.data.extend_from_slice(row);
    }

    pub fn count(&self) -> usize {
        self.data.len() / self.columns
    }

    fn row(&self, index: usize) -> &[f64] {
        &self.data[index * self.columns..(index + 1) * self.columns]
    }
}

/// Least squares of rows * x = values with each row weighted, by Householder QR
/// on scaled columns. None where the system is singular.
pub fn least_squares(rows: &Rows, values: &[f64], weights: &[f64]) -> Option<Vec<f64>> {
    let (m, n) = (rows.count(), rows.columns);
    if m < n || n == 0 {
        return None;
    }
    let mut scale = vec![0.0; n];
    for i in 0..m {
        for (j, value) in rows.row(i).iter().enumerate() {
            scale[j] = f64::max(scale[j], value.abs());
        }
    }
    if scale.iter().any(|&s| s == 0.0) {
        return None;
    }

    // column-major copy, scaled and weighted
    let mut a = vec![0.0; m * n];
    for i in 0..m {
        for (j, value) in rows.row(i).iter().enumerate() {
            a[j * m + i] = value / scale[j] * weights[i];
        }
    }
    let mut b: Vec<f64> = values.iter().zip(weights).map(|(value, w)| value * w).collect();

    let mut v = vec![0.0; m];
    for k in 0..n {
        let column = &a[k * m..(k + 1) * m];
        let norm = column[k..].iter().map(|x| x * x).sum::<f64>().sqrt();
        if norm < 1e-13 {
            return None;
        }
        let alpha = if column[k] > 0.0 { -norm } else { norm };
        v[k..].copy_from_slice(&column[k..]);
        v[k] -= alpha;
        let vnorm = v[k..].iter().map(|x| x * x).sum::<f64>();
        if vnorm == 0.0 {
            continue;
        }
        for j in k..n {
            let column = &mut a[j * m..(j + 1) * m];
            let factor = 2.0 * (k..m).map(|i| v[i] * column[i]).sum::<f64>() / vnorm;
            for i in k..m {
                column[i] -= factor * v[i];
            }
        }
        let factor = 2.0 * (k..m).map(|i| v[i] * b[i]).sum::<f64>() / vnorm;
        for i in k..m {
            b[i] -= factor * v[i];
        }
    }

    let mut x = vec![0.0; n];
    for k in (0..n).rev() {
        let sum: f64 = (k + 1..n).map(|j| a[j * m + k] * x[j]).sum();
        let diagonal = a[k * m + k];
        if diagonal.abs() < 1e-13 {
            return None;
        }
        x[k] = (b[k] - sum) / diagonal;
    }
    Some(x.iter().zip(&scale).map(|(value, s)| value / s).collect())
}

/// Least largest weighted error, by Lawson's iteratively reweighted least squares.
pub fn minimax(rows: &Rows, values: &[f64], weights: &[f64]) -> Option<Vec<f64>> {
    let m = rows.count();
    let mut lawson = vec![1.0 / m as f64; m];
    let mut combined = vec![0.0; m];
    let mut errors = vec![0.0; m];
    let mut best: Option<(f64, Vec<f64>)> = None;
    for _ in 0..LAWSON_ROUNDS {
        for ((c, w), u) in combined.iter_mut().zip(weights).zip(&lawson) {
            *c = w * u.sqrt();
        }
        let x = least_squares(rows, values, &combined)?;
        for (i, error) in errors.iter_mut().enumerate() {
            *error = (dot(rows.row(i), &x) - values[i]).abs() * weights[i];
        }
        let worst = largest(errors.iter().copied());
        if best.as_ref().is_none_or(|(least, _)| worst < *least) {
            best = Some((worst, x));
        }
        let total: f64 = lawson.iter().zip(&errors).map(|(u, e)| u * e).sum();
        if total <= 0.0 {
            break;
        }
        for (u, e) in lawson.iter_mut().zip(&errors) {
            *u = (*u * e / total).max(1e-12 / m as f64);
        }
    }
    best.map(|(_, x)| x)
}

const LAWSON_ROUNDS: usize = 60;

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::ratio;

    #[test]
    fn least_squares_solves_a_line() {
        let rows = Rows { columns: 2, data: vec![1.0, 0.0, 1.0, 1.0, 1.0, 2.0] };
        let x = least_squares(&rows, &[1.0, 3.0, 5.0], &[1.0; 3]).unwrap();
        assert!((x[0] - 1.0).abs() < 1e-12 && (x[1] - 2.0).abs() < 1e-12);
        let singular = Rows { columns: 2, data: vec![1.0, 1.0, 2.0, 2.0] };
        assert!(least_squares(&singular, &[1.0, 2.0], &[1.0; 2]).is_none());
    }

    #[test]
    fn minimax_levels_the_errors() {
        // A constant through 0, 1 and 3: least squares gives 4/3, minimax 1.5
        let rows = Rows { columns: 1, data: vec![1.0; 3] };
        let x = minimax(&rows, &[0.0, 1.0, 3.0], &[1.0; 3]).unwrap();
        assert!((x[0] - 1.5).abs() < 1e-3, "{}", x[0]);
    }

    #[test]
    fn delay_form_recovers_its_own_model() {
        let truth = Model::new(DELAY_FORM, vec![8.0, 3.5, 0.12, 0.3, 12.0, 60.0, 13.0]);
        let mut samples = Vec::new();
        for i in 0..8 {
            for j in 0..8 {
                let load = 0.5e-15 * 1.6f64.powi(i);
                let slew = 10e-12 * 1.5f64.powi(j);
                samples.push(Sample { load, slew, value: truth.eval(load, slew).unwrap() });
            }
        }
        let model = fit_delay(&samples).unwrap();
        for sample in &samples {
            assert!(ratio(model.eval(sample.load, sample.slew).unwrap(), sample.value) < 0.05);
        }
    }

    /// An 8 x 8 lattice over 11.4 to 366 ps and loads up to `c_top`, from a model.
    fn lattice(truth: &Model, c_top: f64) -> Vec<Sample> {
        let mut samples = Vec::new();
        for i in 0..8 {
            for j in 0..8 {
                let load = c_top / 32.0 * 32f64.powf(i as f64 / 7.0);
                let slew = 11.4e-12 * (366.0f64 / 11.4).powf(j as f64 / 7.0);
                samples.push(Sample { load, slew, value: truth.eval(load, slew).unwrap() });
            }
        }
        samples
    }

    fn worst_ratio(model: &Model, samples: &[Sample]) -> f64 {
        samples.iter().map(|sample| ratio(model.eval(sample.load, sample.slew).unwrap(), sample.value)).fold(0.0, f64::max)
    }

    #[test]
    fn delay_time_constant_far_past_a_fixed_capacitance() {
        // t0 = 3 ns and t1 = 0.5 ns at C_top = 24 fF: as k (C + C0) that is C0 = 144 fF,
        // far past the 30 fF that bounded C0 before
        let truth = Model::new(DELAY_FORM, vec![30.0, 2.0, 0.05, 1.0, 3000.0, 500.0, 24.0]);
        let samples = lattice(&truth, 24e-15);
        let model = fit_delay(&samples).unwrap();
        assert!(worst_ratio(&model, &samples) < 0.02, "{model:?}");
        assert!((model.params[6] - 24.0).abs() < 1e-9);
        assert!(model.at_range_edge.iter().all(|note| !note.contains("top")), "{:?}", model.at_range_edge);
    }

    #[test]
    fn delay_time_constant_past_the_range_is_named() {
        // t0 = 30 s_max, past the top of 20 s_max (7.32 ns)
        let truth = Model::new(DELAY_FORM, vec![30.0, 2.0, 0.05, 3.0, 30.0 * 366.0, 0.0, 24.0]);
        let samples = lattice(&truth, 24e-15);
        let model = fit_delay(&samples).unwrap();
        assert!((model.params[4] - 20.0 * 366.0).abs() < 1e-6, "{model:?}");
        assert!(model.at_range_edge.iter().any(|note| note.starts_with("t0 ends on the top of its range")), "{:?}", model.at_range_edge);
    }

    #[test]
    fn slew_form_recovers_its_own_model() {
        // the same band on both sides, so the blend is that band everywhere
        let band = [90.0, 20.0, 4.0, 0.5, 0.02, 0.3, 0.01, 0.05, 2.0];
        let truth = Model::new(SLEW_FORM, [&[30.0, 80.0][..], &band, &band].concat());
        let samples = lattice(&truth, 16e-15);
        let model = fit_slew(&samples).unwrap();
        assert!(worst_ratio(&model, &samples) < 0.05, "{model:?}");
        // the overlap reaches 1.7 times either side of the geometric middle of 11.4 and 366 ps
        let middle = (11.4f64 * 366.0).sqrt();
        assert!((model.params[0] - middle / 1.7).abs() < 1e-6 && (model.params[1] - middle * 1.7).abs() < 1e-6);
    }

    #[test]
    fn slew_band_constant_past_its_range_is_named() {
        // C1 = 60 C_top in both bands, past the top of 20 C_top
        let band = [90.0, 20.0, 4.0, 0.5, 0.02, 0.3, 5.0, 0.05, 60.0 * 16.0];
        let truth = Model::new(SLEW_FORM, [&[30.0, 80.0][..], &band, &band].concat());
        let model = fit_slew(&lattice(&truth, 16e-15)).unwrap();
        assert!(
            model.at_range_edge.iter().any(|note| note.contains("C1 ends on the top of its range")),
            "{:?}",
            model.at_range_edge
        );
    }

    #[test]
    fn garbled_samples_fail() {
        let sample = Sample { load: 1e-15, slew: 1e-11, value: 1e-11 };
        assert!(fit_delay(&[sample; 4]).is_err());
        let mut samples = vec![sample; 64];
        samples[3].value = f64::NAN;
        assert!(fit_delay(&samples).is_err());
        assert!(fit_slew(&samples).is_err());
        assert!(Model::new("delay.v0", vec![0.0; 7]).eval(1e-15, 1e-11).is_err());
        assert!(Model::new(DELAY_FORM, vec![0.0; 6]).eval(1e-15, 1e-11).is_err());
    }
}
