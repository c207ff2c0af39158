// ============================================================================
// model.rs    delay and output-slew model forms, evaluation and acceptance
// ============================================================================

use anyhow::{bail, Result};

use crate::cell::Model;

// ----------------------------------------------------------------------------
// Forms
// ----------------------------------------------------------------------------

/// Delay: d = c0 + c1 C + c2 s + c3 s^2 / (s + t0 + t1 C / C_top), in ps and fF.
/// Parameters c0 to c3, t0, t1, and the arc's top load C_top, which is not fitted.
pub const DELAY_FORM: &str = "delay.v2";
/// Output slew in two slew bands blended across their overlap, each band
/// o^2 = a0 + a1 C + a2 C^2 + a3 s + a4 s^2 + a5 s C + a6 s^2 C / (C + k s + C1).
/// Parameters: the overlap's low and high slew, then a0 to a6, k and C1 of each band.
pub const SLEW_FORM: &str = "slew.v2";

pub const BAND: usize = 9;
pub const PS: f64 = 1e-12;
pub const FF: f64 = 1e-15;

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

pub fn delay_terms(c: f64, s: f64, t0: f64, t1: f64, c_top: f64) -> [f64; 4] {
    [1.0, c, s, s * s / (s + t0 + t1 * c / c_top)]
}

pub fn slew_terms(c: f64, s: f64, k: f64, c1: f64) -> [f64; 7] {
    [1.0, c, c * c, s, s * s, s * c, s * s * c / (c + k * s + c1)]
}

/// One band's output slew, in ps.
fn band_value(p: &[f64], c: f64, s: f64) -> f64 {
    dot(&slew_terms(c, s, p[7], p[8]), &p[..7]).max(0.0).sqrt()
}

/// Share of the upper band, linear in log s across the overlap.
pub fn blend_weight(s: f64, low: f64, high: f64) -> f64 {
    if s <= low {
        0.0
    } else if s >= high {
        1.0
    } else {
        (s / low).ln() / (high / low).ln()
    }
}

impl Model {
    pub fn new(form: &str, params: Vec<f64>) -> Model {
        Model { form: form.into(), params, at_range_edge: Vec::new() }
    }

    /// The model at a load (farads) and input slew (seconds), in seconds.
    pub fn eval(&self, load: f64, slew: f64) -> Result<f64> {
        let (c, s, p) = (load / FF, slew / PS, &self.params);
        let value = match (self.form.as_str(), p.len()) {
            (DELAY_FORM, 7) => dot(&delay_terms(c, s, p[4], p[5], p[6]), &p[..4]),
            (SLEW_FORM, 20) => {
                let (low, high) = (&p[2..2 + BAND], &p[2 + BAND..]);
                match blend_weight(s, p[0], p[1]) {
                    0.0 => band_value(low, c, s),
                    1.0 => band_value(high, c, s),
                    w => (1.0 - w) * band_value(low, c, s) + w * band_value(high, c, s),
                }
            }
            (form, count) => bail!("unknown model form {form} with {count} parameters"),
        };
        if !value.is_finite() {
            bail!("model {} is not finite at load {:.4} fF, slew {:.4} ps", self.form, c, s);
        }
        Ok(value * PS)
    }
}

pub fn dot(terms: &[f64], coefficients: &[f64]) -> f64 {
    terms.iter().zip(coefficients).map(|(term, coefficient)| term * coefficient).sum()
}

/// Delay c0 + c1 C + c2 s (ps, fF), a line whose values a test can state exactly.
#[cfg(test)]
pub fn delay_line(c0: f64, c1: f64, c2: f64) -> Model {
    Model::new(DELAY_FORM, vec![c0, c1, c2, 0.0, 1.0, 0.0, 1.0])
}

/// Output slew with o^2 = a0 + a2 C^2 in both bands (ps, fF).
#[cfg(test)]
pub fn slew_square(a0: f64, a2: f64) -> Model {
    let band = [a0, 0.0, a2, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0];
    Model::new(SLEW_FORM, [&[10.0, 20.0][..], &band, &band].concat())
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
    fn blend_weight_in_log_slew() {
        assert_eq!(blend_weight(10.0, 20.0, 80.0), 0.0);
        assert_eq!(blend_weight(20.0, 20.0, 80.0), 0.0);
        assert_eq!(blend_weight(80.0, 20.0, 80.0), 1.0);
        assert_eq!(blend_weight(100.0, 20.0, 80.0), 1.0);
        // 40 ps is the geometric middle of 20 and 80 ps
        assert!((blend_weight(40.0, 20.0, 80.0) - 0.5).abs() < 1e-12);
    }

    #[test]
    fn blended_slew_has_no_step() {
        // lower band 20 ps and upper band 30 ps flat, blended from 30 to 80 ps
        let band = |value: f64| [value * value, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0];
        let model = Model::new(SLEW_FORM, [&[30.0, 80.0][..], &band(20.0), &band(30.0)].concat());
        let at = |slew_ps: f64| model.eval(2e-15, slew_ps * 1e-12).unwrap() * 1e12;

        // both ends of the overlap and the band edge at their geometric middle, 48.99 ps
        assert!((at(30.0) - 20.0).abs() < 1e-9);
        assert!((at(80.0) - 30.0).abs() < 1e-9);
        assert!((at((30.0f64 * 80.0).sqrt()) - 25.0).abs() < 1e-9);
        for edge in [30.0, (30.0f64 * 80.0).sqrt(), 80.0] {
            let step = at(edge * (1.0 + 1e-9)) - at(edge * (1.0 - 1e-9));
            assert!(step.abs() < 1e-6, "step of {step} ps at {edge} ps");
        }
    }
}
