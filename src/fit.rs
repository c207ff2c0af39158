// ============================================================================
// fit.rs    delay and output-slew model forms and their fit
// ============================================================================

use anyhow::{bail, Result};

use crate::cell::Model;

// ----------------------------------------------------------------------------
// Forms
// ----------------------------------------------------------------------------

/// Delay: d = c0 + c1 C + c2 s + c3 s^2 / (s + k (C + C0)), in ps and fF.
pub const DELAY_FORM: &str = "delay.v1";
/// Output slew: o^2 = a0 + a1 C + a2 C^2 + a3 s + a4 s^2 + a5 s C + a6 s^2 C / (C + k' s).
pub const SLEW_FORM: &str = "slew.v1";

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

// ----------------------------------------------------------------------------
// Acceptance
// ----------------------------------------------------------------------------

/// walef accepts an arc at 4.5 % or 1.8 ps, whichever is larger, against the
/// specification's 5 % or 2 ps, leaving the rest for bench differences.
pub const ACCEPT_PERCENT: f64 = 4.5;
pub const ACCEPT_PS: f64 = 1.8;

/// Error over the acceptance bound: 1.0 lies on the bound.
pub fn ratio(predicted: f64, simulated: f64) -> f64 {
    (predicted - simulated).abs() / bound(simulated)
}

pub fn bound(simulated: f64) -> f64 {
    (ACCEPT_PERCENT / 100.0 * simulated.abs()).max(ACCEPT_PS * PS)
}

// ----------------------------------------------------------------------------
// Evaluation
// ----------------------------------------------------------------------------

fn delay_terms(c: f64, s: f64, k: f64, c0: f64) -> [f64; 4] {
    [1.0, c, s, s * s / (s + k * (c + c0))]
}

fn slew_terms(c: f64, s: f64, k: f64) -> [f64; 7] {
    [1.0, c, c * c, s, s * s, s * c, s * s * c / (c + k * s)]
}

impl Model {
    /// The model at a load (farads) and input slew (seconds), in seconds.
    pub fn eval(&self, load: f64, slew: f64) -> Result<f64> {
        let (c, s, p) = (load / FF, slew / PS, &self.params);
        let value = match (self.form.as_str(), p.len()) {
            (DELAY_FORM, 6) => dot(&delay_terms(c, s, p[4], p[5]), &p[..4]),
            (SLEW_FORM, 8) => dot(&slew_terms(c, s, p[7]), &p[..7]).max(0.0).sqrt(),
            (form, count) => bail!("unknown model form {form} with {count} parameters"),
        };
        if !value.is_finite() {
            bail!("model {} is not finite at load {:.4} fF, slew {:.4} ps", self.form, c, s);
        }
        Ok(value * PS)
    }
}

fn dot(terms: &[f64], coefficients: &[f64]) -> f64 {
    terms.iter().zip(coefficients).map(|(term, coefficient)| term * coefficient).sum()
}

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

/// Fits the delay form; k and C0 by search, the rest by minimax linear fit.
pub fn fit_delay(samples: &[Sample]) -> Result<Model> {
    checked(samples, 8)?;
    let points: Vec<(f64, f64, f64)> = samples.iter().map(|s| (s.load / FF, s.slew / PS, s.value / PS)).collect();
    let weights: Vec<f64> = points.iter().map(|p| 1.0 / bound(p.2 * PS) * PS).collect();
    let values: Vec<f64> = points.iter().map(|p| p.2).collect();

    let solve = |k: f64, c0: f64| -> Option<(f64, Vec<f64>)> {
        let rows: Vec<Vec<f64>> = points.iter().map(|p| delay_terms(p.0, p.1, k, c0).to_vec()).collect();
        let coefficients = minimax(&rows, &values, &weights)?;
        let worst = rows
            .iter()
            .zip(&values)
            .zip(&weights)
            .map(|((row, value), weight)| (dot(row, &coefficients) - value).abs() * weight)
            .fold(0.0, f64::max);
        Some((worst, coefficients))
    };

    let ks = geometric(0.1, 1000.0, 41);
    let c0s: Vec<f64> = (0..=20).map(|i| 1.5 * i as f64).collect();
    let (k, c0) = search2(&ks, &c0s, |k, c0| solve(k, c0).map(|found| found.0))?;
    let (_, coefficients) = solve(k, c0).ok_or_else(|| anyhow::anyhow!("delay fit is singular"))?;
    let mut params = coefficients;
    params.extend([k, c0]);
    Ok(Model { form: DELAY_FORM.into(), params })
}

/// Fits the slew form on o squared, weighted so that the error in o counts.
pub fn fit_slew(samples: &[Sample]) -> Result<Model> {
    checked(samples, 10)?;
    let points: Vec<(f64, f64, f64)> = samples.iter().map(|s| (s.load / FF, s.slew / PS, s.value / PS)).collect();
    let weights: Vec<f64> = points.iter().map(|p| PS / bound(p.2 * PS) / (2.0 * p.2)).collect();
    let squares: Vec<f64> = points.iter().map(|p| p.2 * p.2).collect();

    let solve = |k: f64| -> Option<(f64, Vec<f64>)> {
        let rows: Vec<Vec<f64>> = points.iter().map(|p| slew_terms(p.0, p.1, k).to_vec()).collect();
        let coefficients = minimax(&rows, &squares, &weights)?;
        let worst = rows
            .iter()
            .zip(&points)
            .map(|(row, p)| (dot(row, &coefficients).max(0.0).sqrt() - p.2).abs() * PS / bound(p.2 * PS))
            .fold(0.0, f64::max);
        Some((worst, coefficients))
    };

    let ks = geometric(1e-4, 10.0, 61);
    let (k, _) = search2(&ks, &[0.0], |k, _| solve(k).map(|found| found.0))?;
    let (_, coefficients) = solve(k).ok_or_else(|| anyhow::anyhow!("slew fit is singular"))?;
    let mut params = coefficients;
    params.push(k);
    Ok(Model { form: SLEW_FORM.into(), params })
}

fn geometric(low: f64, high: f64, count: usize) -> Vec<f64> {
    (0..count).map(|i| low * (high / low).powf(i as f64 / (count - 1) as f64)).collect()
}

/// Coarse grid search over two parameters, then a shrinking pattern search
/// around the best that stays inside the ranges of the grid.
fn search2(first: &[f64], second: &[f64], objective: impl Fn(f64, f64) -> Option<f64>) -> Result<(f64, f64)> {
    let range = |axis: &[f64]| (axis.iter().copied().fold(f64::INFINITY, f64::min), axis.iter().copied().fold(f64::NEG_INFINITY, f64::max));
    let ((low_a, high_a), (low_b, high_b)) = (range(first), range(second));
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

    let mut step_a = (first[first.len().min(2) - 1] / first[0]).max(1.01);
    let mut step_b = if second.len() > 1 { second[1] - second[0] } else { 0.0 };
    for _ in 0..60 {
        let mut moved = false;
        for (trial_a, trial_b) in [(a * step_a, b), (a / step_a, b), (a, b + step_b), (a, b - step_b)] {
            let (trial_a, trial_b) = (trial_a.clamp(low_a, high_a), trial_b.clamp(low_b, high_b));
            if let Some(value) = objective(trial_a, trial_b) {
                if value < least {
                    (a, b, least, moved) = (trial_a, trial_b, value, true);
                }
            }
        }
        if !moved {
            step_a = step_a.sqrt();
            step_b *= 0.5;
        }
    }
    Ok((a, b))
}

// ----------------------------------------------------------------------------
// Linear algebra
// ----------------------------------------------------------------------------

/// Least squares of rows * x = values with each row weighted, by Householder QR
/// on scaled columns. None where the system is singular.
pub fn least_squares(rows: &[Vec<f64>], values: &[f64], weights: &[f64]) -> Option<Vec<f64>> {
    let (m, n) = (rows.len(), rows.first()?.len());
    if m < n {
        return None;
    }
    let mut scale = vec![0.0; n];
    for row in rows {
        for (j, value) in row.iter().enumerate() {
            scale[j] = f64::max(scale[j], value.abs());
        }
    }
    if scale.iter().any(|&s| s == 0.0) {
        return None;
    }
    let mut a: Vec<Vec<f64>> = rows
        .iter()
        .zip(weights)
        .map(|(row, w)| row.iter().zip(&scale).map(|(value, s)| value / s * w).collect())
        .collect();
    let mut b: Vec<f64> = values.iter().zip(weights).map(|(value, w)| value * w).collect();

    for k in 0..n {
        let norm = (k..m).map(|i| a[i][k] * a[i][k]).sum::<f64>().sqrt();
        if norm < 1e-13 {
            return None;
        }
        let alpha = if a[k][k] > 0.0 { -norm } else { norm };
        let mut v: Vec<f64> = (k..m).map(|i| a[i][k]).collect();
        v[0] -= alpha;
        let vnorm = v.iter().map(|x| x * x).sum::<f64>();
        if vnorm == 0.0 {
            continue;
        }
        for j in k..n {
            let dot: f64 = (k..m).map(|i| v[i - k] * a[i][j]).sum();
            let factor = 2.0 * dot / vnorm;
            for i in k..m {
                a[i][j] -= factor * v[i - k];
            }
        }
        let dot: f64 = (k..m).map(|i| v[i - k] * b[i]).sum();
        let factor = 2.0 * dot / vnorm;
        for i in k..m {
            b[i] -= factor * v[i - k];
        }
    }

    let mut x = vec![0.0; n];
    for k in (0..n).rev() {
        let sum: f64 = (k + 1..n).map(|j| a[k][j] * x[j]).sum();
        if a[k][k].abs() < 1e-13 {
            return None;
        }
        x[k] = (b[k] - sum) / a[k][k];
    }
    Some(x.iter().zip(&scale).map(|(value, s)| value / s).collect())
}

/// Least largest weighted error, by Lawson's iteratively reweighted least squares.
pub fn minimax(rows: &[Vec<f64>], values: &[f64], weights: &[f64]) -> Option<Vec<f64>> {
    let m = rows.len();
    let mut lawson = vec![1.0 / m as f64; m];
    let mut best: Option<(f64, Vec<f64>)> = None;
    for _ in 0..60 {
        let combined: Vec<f64> = weights.iter().zip(&lawson).map(|(w, u)| w * u.sqrt()).collect();
        let x = least_squares(rows, values, &combined)?;
        let errors: Vec<f64> =
            rows.iter().zip(values).zip(weights).map(|((row, value), w)| (dot(row, &x) - value).abs() * w).collect();
        let worst = errors.iter().copied().fold(0.0, f64::max);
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

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_percent_or_picoseconds() {
        // 4.5 % of 100 ps is 4.5 ps; 4.5 % of 20 ps is 0.9 ps, under 1.8 ps
        assert!((bound(100e-12) - 4.5e-12).abs() < 1e-18);
        assert!((bound(20e-12) - 1.8e-12).abs() < 1e-18);
        assert!(ratio(104.4e-12, 100e-12) < 1.0);
        assert!(ratio(104.6e-12, 100e-12) > 1.0);
        assert!(ratio(95.4e-12, 100e-12) > 1.0);
        assert!(ratio(21.7e-12, 20e-12) < 1.0);
        assert!(ratio(21.9e-12, 20e-12) > 1.0);
    }

    #[test]
    fn least_squares_solves_a_line() {
        let rows = vec![vec![1.0, 0.0], vec![1.0, 1.0], vec![1.0, 2.0]];
        let x = least_squares(&rows, &[1.0, 3.0, 5.0], &[1.0; 3]).unwrap();
        assert!((x[0] - 1.0).abs() < 1e-12 && (x[1] - 2.0).abs() < 1e-12);
        assert!(least_squares(&[vec![1.0, 1.0], vec![2.0, 2.0]], &[1.0, 2.0], &[1.0; 2]).is_none());
    }

    #[test]
    fn minimax_levels_the_errors() {
        // A constant through 0, 1 and 3: least squares gives 4/3, minimax 1.5
        let rows = vec![vec![1.0]; 3];
        let x = minimax(&rows, &[0.0, 1.0, 3.0], &[1.0; 3]).unwrap();
        assert!((x[0] - 1.5).abs() < 1e-3, "{}", x[0]);
    }

    #[test]
    fn delay_form_recovers_its_own_model() {
        let truth = Model { form: DELAY_FORM.into(), params: vec![8.0, 3.5, 0.12, 0.3, 6.0, 2.0] };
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

    #[test]
    fn garbled_samples_fail() {
        let sample = Sample { load: 1e-15, slew: 1e-11, value: 1e-11 };
        assert!(fit_delay(&[sample; 4]).is_err());
        let mut samples = vec![sample; 64];
        samples[3].value = f64::NAN;
        assert!(fit_delay(&samples).is_err());
        assert!(fit_slew(&samples).is_err());
        assert!(Model { form: "delay.v0".into(), params: vec![0.0; 6] }.eval(1e-15, 1e-11).is_err());
    }
}
