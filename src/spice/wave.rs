// ============================================================================
// wave.rs    streamed vectors, crossings and integrals
// ============================================================================

use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};

use crate::cell::Edge;

// ----------------------------------------------------------------------------
// Vectors
// ----------------------------------------------------------------------------

pub struct Waves {
    names: Vec<String>,
    data: Vec<Vec<f64>>,
}

/// ngspice streams `v(y)` as `y` and `i(vin)` as `vin#branch`.
fn canonical(name: &str) -> String {
    let lower = name.trim().to_ascii_lowercase();
    if let Some(inner) = lower.strip_prefix("v(").and_then(|rest| rest.strip_suffix(')')) {
        return inner.to_string();
    }
    if let Some(inner) = lower.strip_prefix("i(").and_then(|rest| rest.strip_suffix(')')) {
        return format!("{inner}#branch");
    }
    lower
}

impl Waves {
    pub fn new(names: Vec<String>, data: Vec<Vec<f64>>) -> Waves {
        Waves { names: names.iter().map(|name| canonical(name)).collect(), data }
    }

    pub fn get(&self, name: &str) -> Result<&[f64]> {
        let wanted = canonical(name);
        self.names
            .iter()
            .position(|name| *name == wanted)
            .map(|index| self.data[index].as_slice())
            .ok_or_else(|| anyhow!("no vector {name} among {}", self.names.join(", ")))
    }

    pub fn time(&self) -> Result<&[f64]> {
        self.get("time")
    }

    pub fn measure(&self, measure: &Measure) -> Result<f64> {
        match measure {
            Measure::Cross { vector, level, edge, which, from, to } => {
                crossing(self.time()?, self.get(vector)?, *level, *edge, *which, *from, *to)
                    .map_err(|error| anyhow!("{vector}: {error}"))
            }
            Measure::Integral { vector, from, to } => integral(self.time()?, self.get(vector)?, *from, *to),
            Measure::At { vector, time } => {
                let values = self.get(vector)?;
                match time {
                    None => values.last().copied().ok_or_else(|| anyhow!("vector {vector} is empty")),
                    Some(time) => value_at(self.time()?, values, *time),
                }
            }
            Measure::Sample { vector, index } => {
                let values = self.get(vector)?;
                match values.get(*index) {
                    Some(value) if value.is_finite() => Ok(*value),
                    Some(value) => bail!("point {index} of vector {vector} is {value}"),
                    None => bail!("vector {vector} has {} points, so no point {index}", values.len()),
                }
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------------

#[derive(Serialize, Deserialize, Clone, Copy, PartialEq, Eq, Debug)]
#[serde(rename_all = "lowercase")]
pub enum Which {
    First,
    Last,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(rename_all = "lowercase")]
pub enum Measure {
    /// Time at which a vector crosses a level on an edge, inside [from, to].
    Cross { vector: String, level: f64, edge: Edge, which: Which, from: f64, to: f64 },
    /// Time integral of a vector over [from, to], by trapezoids.
    Integral { vector: String, from: f64, to: f64 },
    /// Value at a time, or the last value of an operating point or transient.
    At { vector: String, time: Option<f64> },
    /// Value at one point of a sweep, counted from 0.
    Sample { vector: String, index: usize },
}

impl Measure {
    /// The run's end, its last accepted time point.
    pub fn end() -> Measure {
        Measure::At { vector: "time".into(), time: None }
    }
}

fn check_lengths(time: &[f64], values: &[f64]) -> Result<()> {
    if time.len() != values.len() {
        bail!("time has {} points and the vector {}", time.len(), values.len());
    }
    if time.len() < 2 {
        bail!("fewer than 2 time points");
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("the vector holds a value that is not finite");
    }
    Ok(())
}

/// Linear interpolation between accepted time points.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, which: Which, from: f64, to: f64) -> Result<f64> {
    check_lengths(time, values)?;
    let crosses = |index: usize| {
        let (before, after) = (values[index], values[index + 1]);
        match edge {
            Edge::Rise => before < level && after >= level,
            Edge::Fall => before > level && after <= level,
        }
    };
    let at = |index: usize| {
        let (t0, t1, v0, v1) = (time[index], time[index + 1], values[index], values[index + 1]);
        t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    };
    let inside = |time: f64| time >= from && time <= to;
    let mut found = (0..values.len() - 1).filter(|&index| crosses(index)).map(at).filter(|&time| inside(time));
    let time = match which {
        Which::First => found.next(),
        Which::Last => found.last(),
    };
    time.ok_or_else(|| {
        anyhow!("no {} crossing of {level:.4} V between {:.4e} s and {:.4e} s", edge.name(), from, to)
    })
}

pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> Result<f64> {
    check_lengths(time, values)?;
    let (from, to) = (within(time, from), within(time, to));
    if !(from < to) || from < time[0] || to > time[time.len() - 1] {
        bail!("integral window {from:.4e} s to {to:.4e} s lies outside the run");
    }
    let mut sum = 0.0;
    for index in 0..time.len() - 1 {
        let (t0, t1) = (time[index].max(from), time[index + 1].min(to));
        if t1 <= t0 {
            continue;
        }
        let v0 = value_at(time, values, t0)?;
        let v1 = value_at(time, values, t1)?;
        sum += 0.5 * (v0 + v1) * (t1 - t0);
    }
    Ok(sum)
}

/// Share of a run's length by which a time may miss the run's end through
/// the rounding of the stop time alone.
pub const ROUNDING: f64 = 1e-9;

/// A time that misses the run's ends only by the rounding of the stop time is taken as the end.
fn within(time: &[f64], at: f64) -> f64 {
    let (first, last) = (time[0], time[time.len() - 1]);
    let slack = ROUNDING * (last - first).abs();
    if at < first && at >= first - slack {
        first
    } else if at > last && at <= last + slack {
        last
    } else {
        at
    }
}

/// Whether a run from time 0 whose last accepted point is `last` went on to
/// its planned `end` rather than stopping early on its stop condition. A last
/// point that misses the end only by rounding is the end, and one past it fails.
pub fn ran_to_end(last: f64, end: f64) -> Result<bool> {
    let slack = ROUNDING * end;
    if !(last.is_finite() && last > 0.0 && end > 0.0) {
        bail!("a run that was planned to end at {end:.4e} s ended at {last:.4e} s");
    }
    if last > end + slack {
        bail!("the run ended at {last:.4e} s, past its planned end at {end:.4e} s");
    }
    Ok(last >= end - slack)
}

pub fn value_at(time: &[f64], values: &[f64], at: f64) -> Result<f64> {
    check_lengths(time, values)?;
    let at = within(time, at);
    if at < time[0] || at > time[time.len() - 1] {
        bail!("time {at:.4e} s lies outside the run");
    }
    let index = time.partition_point(|&t| t <= at).clamp(1, time.len() - 1) - 1;
    let (t0, t1) = (time[index], time[index + 1]);
    if t1 == t0 {
        return Ok(values[index + 1]);
    }
    Ok(values[index] + (values[index + 1] - values[index]) * (at - t0) / (t1 - t0))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // Rises 0 to 1.2 V over 10 to 20 ps, falls over 50 to 70 ps, rises again over 100 to 110 ps.
    fn pulses() -> (Vec<f64>, Vec<f64>) {
        let time = vec![0.0, 10e-12, 20e-12, 50e-12, 70e-12, 100e-12, 110e-12, 130e-12];
        let values = vec![0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2];
        (time, values)
    }

    #[test]
    fn first_rising_crossing() {
        let (time, values) = pulses();
        // 0.6 V is half way up 10 to 20 ps
        let at = crossing(&time, &values, 0.6, Edge::Rise, Which::First, 0.0, 1.0).unwrap();
        assert!((at - 15e-12).abs() < 1e-18);
    }

    #[test]
    fn last_rising_crossing() {
        let (time, values) = pulses();
        // 0.3 V is a quarter of the way up 100 to 110 ps
        let at = crossing(&time, &values, 0.3, Edge::Rise, Which::Last, 0.0, 1.0).unwrap();
        assert!((at - 102.5e-12).abs() < 1e-18);
    }

    #[test]
    fn falling_crossing() {
        let (time, values) = pulses();
        // 0.9 V is a quarter of the way down 50 to 70 ps
        let at = crossing(&time, &values, 0.9, Edge::Fall, Which::First, 0.0, 1.0).unwrap();
        assert!((at - 55e-12).abs() < 1e-18);
        let last = crossing(&time, &values, 0.9, Edge::Fall, Which::Last, 0.0, 1.0).unwrap();
        assert_eq!(at, last);
    }

    #[test]
    fn window_picks_second_edge() {
        let (time, values) = pulses();
        let at = crossing(&time, &values, 0.6, Edge::Rise, Which::First, 30e-12, 1.0).unwrap();
        assert!((at - 105e-12).abs() < 1e-18);
    }

    #[test]
    fn missing_crossing_fails() {
        let (time, values) = pulses();
        assert!(crossing(&time, &values, 1.5, Edge::Rise, Which::First, 0.0, 1.0).is_err());
        assert!(crossing(&time, &values, 0.6, Edge::Fall, Which::First, 75e-12, 1.0).is_err());
    }

    #[test]
    fn garbled_vectors_fail() {
        let (time, mut values) = pulses();
        assert!(crossing(&time, &values[..3], 0.6, Edge::Rise, Which::First, 0.0, 1.0).is_err());
        values[2] = f64::NAN;
        assert!(crossing(&time, &values, 0.6, Edge::Rise, Which::First, 0.0, 1.0).is_err());
        assert!(crossing(&[0.0], &[0.0], 0.6, Edge::Rise, Which::First, 0.0, 1.0).is_err());
    }

    #[test]
    fn integral_of_a_trapezoid() {
        let (time, values) = pulses();
        // 0 to 20 ps: a triangle of 10 ps by 1.2, area 6e-12
        let area = integral(&time, &values, 0.0, 20e-12).unwrap();
        assert!((area - 6e-12).abs() < 1e-24);
        // 15 to 50 ps: half the rise (5 ps, 0.6 to 1.2, area 4.5e-12) then 30 ps at 1.2 (36e-12)
        let area = integral(&time, &values, 15e-12, 50e-12).unwrap();
        assert!((area - 40.5e-12).abs() < 1e-24);
        assert!(integral(&time, &values, 0.0, 1.0).is_err());
    }

    #[test]
    fn times_within_the_slack_are_the_run_ends() {
        let time = vec![10e-12, 20e-12, 130e-12];
        let values = vec![0.3, 0.6, 1.2];
        let (first, last) = (time[0], time[2]);
        let slack = 1e-9 * (last - first);

        // before the first sample
        assert_eq!(value_at(&time, &values, first - slack).unwrap(), 0.3);
        assert_eq!(value_at(&time, &values, first - 0.9 * slack).unwrap(), 0.3);
        assert!(value_at(&time, &values, first - 1.1 * slack).is_err());

        // after the last sample
        assert_eq!(value_at(&time, &values, last + slack).unwrap(), 1.2);
        assert_eq!(value_at(&time, &values, last + 0.9 * slack).unwrap(), 1.2);
        assert!(value_at(&time, &values, last + 1.1 * slack).is_err());

        // a window that starts and ends just outside the run
        let area = integral(&time, &values, first - 0.9 * slack, last + 0.9 * slack).unwrap();
        assert_eq!(area, integral(&time, &values, first, last).unwrap());
        assert!(integral(&time, &values, first - 1.1 * slack, last).is_err());
    }

    #[test]
    fn run_ends_within_the_slack_are_the_planned_end() {
        let end = 1.62e-9;
        let slack = ROUNDING * end;
        assert!(ran_to_end(end, end).unwrap());
        assert!(ran_to_end(end - 0.9 * slack, end).unwrap());
        assert!(ran_to_end(end + 0.9 * slack, end).unwrap());
        assert!(!ran_to_end(end - 1.1 * slack, end).unwrap());
        assert!(!ran_to_end(end - 1e-12, end).unwrap());
        assert!(!ran_to_end(0.4e-9, end).unwrap());
        assert!(ran_to_end(end + 1.1 * slack, end).is_err());
        assert!(ran_to_end(0.0, end).is_err());
        assert!(ran_to_end(f64::NAN, end).is_err());
    }

    #[test]
    fn samples_of_a_sweep() {
        let waves = Waves::new(vec!["i-sweep".into(), "dn".into()], vec![vec![50e-6, 60e-6], vec![0.36, f64::NAN]]);
        let sample = |vector: &str, index| waves.measure(&Measure::Sample { vector: vector.into(), index });
        assert_eq!(sample("i-sweep", 1).unwrap(), 60e-6);
        assert_eq!(sample("v(dn)", 0).unwrap(), 0.36);
        assert!(sample("v(dn)", 1).is_err());
        assert!(sample("v(dn)", 2).is_err());
        assert!(sample("v(dp)", 0).is_err());
    }

    #[test]
    fn end_is_the_last_time_point() {
        let (time, values) = pulses();
        let waves = Waves::new(vec!["time".into(), "y".into()], vec![time[..6].to_vec(), values[..6].to_vec()]);
        assert_eq!(waves.measure(&Measure::end()).unwrap(), 100e-12);
        let empty = Waves::new(vec!["time".into()], vec![Vec::new()]);
        assert!(empty.measure(&Measure::end()).is_err());
    }

    #[test]
    fn names_are_canonical() {
        let waves = Waves::new(vec!["time".into(), "y".into(), "vin#branch".into()], vec![vec![0.0]; 3]);
        assert!(waves.get("v(Y)").is_ok());
        assert!(waves.get("i(vin)").is_ok());
        assert!(waves.get("v(z)").is_err());
    }
}
