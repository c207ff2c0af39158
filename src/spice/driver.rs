// ============================================================================
// driver.rs    the driver edge: shape, scaling and PWL sources
// ============================================================================

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::Edge;
use crate::spice::wave::Which;

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Shares of the swing at which a measured edge is sampled. The last is
/// where the edge lies within 1 % of its end rail, and is written as the rail.
pub const SHARES: [f64; 41] = [
    0.0, 0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.275, 0.3, 0.325, 0.35, 0.375, 0.4, 0.425,
    0.45, 0.475, 0.5, 0.525, 0.55, 0.575, 0.6, 0.625, 0.65, 0.675, 0.7, 0.725, 0.75, 0.775, 0.8, 0.825, 0.85, 0.875,
    0.9, 0.925, 0.95, 0.975, 0.99,
];

/// Decimals of the written times, in units of the 20 to 80 % interval.
pub const DECIMALS: usize = 4;

/// The domain file that holds the edge every corner uses.
pub const EDGE_FILE: &str = "domains/tt.toml";

// ----------------------------------------------------------------------------
// Shape
// ----------------------------------------------------------------------------

/// An edge from 0 to 1 of the swing: (time, share) points, time from the
/// edge's start in any unit, since every use scales it by its own slew.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    points: Vec<[f64; 2]>,
}

impl Shape {
    pub fn new(points: Vec<[f64; 2]>, source: &str) -> Result<Shape> {
        if points.len() < 2 {
            bail!("the driver edge of {source} has {} points, fewer than 2", points.len());
        }
        if points.iter().flatten().any(|value| !value.is_finite()) {
            bail!("the driver edge of {source} holds a value that is not a number");
        }
        let (first, last) = (points[0], points[points.len() - 1]);
        if first != [0.0, 0.0] {
            bail!("the driver edge of {source} starts at {first:?}, not at [0, 0]");
        }
        if last[1] != 1.0 {
            bail!("the driver edge of {source} ends at share {}, not 1", last[1]);
        }
        for (index, pair) in points.windows(2).enumerate() {
            if pair[1][0] <= pair[0][0] || pair[1][1] <= pair[0][1] {
                bail!(
                    "the driver edge of {source} is not monotonic at point {}: {:?} after {:?}",
                    index + 2,
                    pair[1],
                    pair[0]
                );
            }
        }
        Ok(Shape { points })
    }

    /// A straight ramp, the first releases' edge and the one that s_ref and
    /// the driver edge itself are measured with.
    pub fn ramp() -> Shape {
        Shape { points: vec![[0.0, 0.0], [1.0, 1.0]] }
    }

    pub fn points(&self) -> &[[f64; 2]] {
        &self.points
    }

    /// Time at which the edge reaches a share of the swing.
    pub fn time_at(&self, share: f64) -> f64 {
        let points = &self.points;
        let index = points.windows(2).position(|pair| share <= pair[1][1]).unwrap_or(points.len() - 2);
        let ([t0, s0], [t1, s1]) = (points[index], points[index + 1]);
        t0 + (share - s0) * (t1 - t0) / (s1 - s0)
    }

    pub fn span(&self) -> f64 {
        self.points[self.points.len() - 1][0]
    }

    /// Seconds per unit of the shape's time, so that the shares `progress`
    /// are `interval` seconds apart.
    pub fn scale(&self, interval: f64, progress: (f64, f64)) -> f64 {
        interval / (self.time_at(progress.1) - self.time_at(progress.0))
    }

    /// The edge's time between the shares `to` over its time between the
    /// shares `from`, such as its 10 to 90 % interval over its 20 to 80 % one.
    pub fn interval_ratio(&self, from: (f64, f64), to: (f64, f64)) -> f64 {
        (self.time_at(to.1) - self.time_at(to.0)) / (self.time_at(from.1) - self.time_at(from.0))
    }

    /// Slews measured between the shares `from` as slews of the same edge
    /// measured between the shares `to`.
    pub fn convert_slews(&self, slews: &[f64], from: (f64, f64), to: (f64, f64)) -> Vec<f64> {
        let ratio = self.interval_ratio(from, to);
        slews.iter().map(|slew| slew * ratio).collect()
    }

    /// A PWL source's points from `from` to `to` volts, the edge starting at
    /// `start` and `scale` seconds a unit.
    pub fn pwl(&self, start: f64, scale: f64, from: f64, to: f64) -> String {
        let mut words = vec!["0".to_string(), format!("{from}")];
        for [time, share] in &self.points {
            words.push(format!("{:.6e}", start + scale * time));
            words.push(format!("{}", from + (to - from) * share));
        }
        format!("pwl({})", words.join(" "))
    }

    /// The same source with the start, scale and levels as `.param` names,
    /// so that alterparam serves every point of one circuit.
    pub fn pwl_params(&self, start: &str, scale: &str, from: &str, to: &str) -> String {
        let mut words = vec!["0".to_string(), format!("{{{from}}}")];
        for [time, share] in &self.points {
            words.push(format!("{{{start}+{scale}*{time}}}"));
            words.push(format!("{{{from}+({to}-{from})*{share}}}"));
        }
        format!("pwl({})", words.join(" "))
    }

    /// The shape as the TOML array that the domain file and signoff take.
    pub fn toml(&self) -> String {
        let rows: Vec<String> =
            self.points.iter().map(|[time, share]| format!("    [{time:.DECIMALS$}, {share:?}],")).collect();
        format!("[\n{}\n]", rows.join("\n"))
    }
}

// ----------------------------------------------------------------------------
// Measured edges
// ----------------------------------------------------------------------------

/// Level in volts and crossing of each share of SHARES on an output edge. A
/// falling edge is the mirror of a rising one, and every crossing is the
/// last, so that the wrong-way dip before the edge is left out.
pub fn levels(edge: Edge, vdd: f64) -> Vec<(f64, Edge, Which)> {
    SHARES
        .iter()
        .map(|&share| {
            let volts = match edge {
                Edge::Rise => share * vdd,
                Edge::Fall => (1.0 - share) * vdd,
            };
            (volts, edge, Which::Last)
        })
        .collect()
}

/// Times at SHARES, relative to the 50 % crossing and in units of the
/// interval between the shares `progress`.
pub fn normalised(times: &[f64], progress: (f64, f64)) -> Result<Vec<f64>> {
    if times.len() != SHARES.len() {
        bail!("a measured edge has {} crossings, not {}", times.len(), SHARES.len());
    }
    let points: Vec<[f64; 2]> = times.iter().zip(SHARES).map(|(&time, share)| [time, share]).collect();
    for (index, pair) in points.windows(2).enumerate() {
        if !(pair[1][0] > pair[0][0]) {
            bail!("a measured edge reaches share {} no later than share {}", SHARES[index + 1], SHARES[index]);
        }
    }
    let at = |share: f64| Shape { points: points.clone() }.time_at(share);
    let interval = at(progress.1) - at(progress.0);
    let middle = at(0.5);
    Ok(times.iter().map(|time| (time - middle) / interval).collect())
}

/// The mean of normalised edges, shifted to start at 0 and rounded to the
/// written digits, with the last share written as the rail.
pub fn average(edges: &[Vec<f64>]) -> Result<Shape> {
    if edges.is_empty() || edges.iter().any(|edge| edge.len() != SHARES.len()) {
        bail!("the driver edge is averaged from edges of {} points each", SHARES.len());
    }
    let mean: Vec<f64> = (0..SHARES.len()).map(|index| edges.iter().map(|edge| edge[index]).sum::<f64>() / edges.len() as f64).collect();
    let round = |value: f64| {
        let factor = 10f64.powi(DECIMALS as i32);
        (value * factor).round() / factor
    };
    let mut points: Vec<[f64; 2]> = mean.iter().zip(SHARES).map(|(time, share)| [round(time - mean[0]), share]).collect();
    let last = points.len() - 1;
    points[last][1] = 1.0;
    points[0][0] = 0.0;
    Shape::new(points, "the measured edges")
}

/// Largest time difference at equal share between two normalised edges.
pub fn largest_difference(first: &[f64], second: &[f64]) -> f64 {
    first.iter().zip(second).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max)
}

/// A shape's times relative to its 50 % crossing, at SHARES, for comparing
/// with a normalised edge; the last share is taken where the shape is 1.
pub fn centred(shape: &Shape, progress: (f64, f64)) -> Vec<f64> {
    let interval = shape.time_at(progress.1) - shape.time_at(progress.0);
    let middle = shape.time_at(0.5);
    let last = SHARES.len() - 1;
    (0..SHARES.len())
        .map(|index| {
            let share = if index == last { 1.0 } else { SHARES[index] };
            (shape.time_at(share) - middle) / interval
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

/// The `edge` array of a domain file's text.
pub fn parse(text: &str, source: &str) -> Result<Shape> {
    let table: toml::Table = toml::from_str(text).map_err(|error| anyhow!("{source} is garbled: {error}"))?;
    let value = table
        .get("edge")
        .ok_or_else(|| anyhow!("{source} holds no driver edge (edge = [[time, share], ...]); run walef domain --corner tt"))?;
    let points: Vec<[f64; 2]> = value
        .clone()
        .try_into()
        .map_err(|error| anyhow!("the driver edge of {source} is garbled: {error}"))?;
    Shape::new(points, source)
}

/// The edge of the committed tt domain, which every corner uses.
pub fn committed() -> Result<Shape> {
    read(Path::new(EDGE_FILE))
}

pub fn read(path: &Path) -> Result<Shape> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read {} for the driver edge (walef domain --corner tt writes it)", path.display()))?;
    parse(&text, &path.display().to_string())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::wave::crossing;

    /// A made-up rising edge: a dip of 4 % to 10 ps, then a rise whose 20,
    /// 50 and 80 % crossings are at 30, 45 and 70 ps, and a tail to the rail.
    fn made_up(vdd: f64) -> (Vec<f64>, Vec<f64>) {
        let corners = [
            (0.0, 0.0),
            (5.0, -0.04),
            (10.0, 0.0),
            (30.0, 0.2),
            (45.0, 0.5),
            (70.0, 0.8),
            (100.0, 0.95),
            (140.0, 1.0),
            (200.0, 1.0),
        ];
        let mut time = Vec::new();
        let mut values = Vec::new();
        for pair in corners.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            for step in 0..100 {
                let part = step as f64 / 100.0;
                time.push((t0 + part * (t1 - t0)) * 1e-12);
                values.push((v0 + part * (v1 - v0)) * vdd);
            }
        }
        time.push(200e-12);
        values.push(vdd);
        (time, values)
    }

    fn crossings(time: &[f64], values: &[f64], edge: Edge, vdd: f64) -> Vec<f64> {
        levels(edge, vdd)
            .into_iter()
            .map(|(level, edge, which)| crossing(time, values, level, edge, which, 0.0, 1.0).unwrap())
            .collect()
    }

    #[test]
    fn made_up_edge_lands_on_its_crossings() {
        let vdd = 1.2;
        let (time, values) = made_up(vdd);
        let rise = normalised(&crossings(&time, &values, Edge::Rise, vdd), (0.2, 0.8)).unwrap();
        // 20 to 80 % is 40 ps, centred on 45 ps
        let share = |wanted: f64| SHARES.iter().position(|&share| share == wanted).unwrap();
        assert!((rise[share(0.2)] - (30.0 - 45.0) / 40.0).abs() < 1e-9, "{rise:?}");
        assert!(rise[share(0.5)].abs() < 1e-9);
        assert!((rise[share(0.8)] - (70.0 - 45.0) / 40.0).abs() < 1e-9);
        // the dip is left out: share 0 is the last crossing of 0 V, at 10 ps
        assert!((rise[0] - (10.0 - 45.0) / 40.0).abs() < 1e-9);
        // 99 % lies at 140 - 40 * 0.01 / 0.05 = 132 ps
        assert!((rise[40] - (132.0 - 45.0) / 40.0).abs() < 1e-9);

        // the mirrored edge falls through the same normalised times
        let mirrored: Vec<f64> = values.iter().map(|value| vdd - value).collect();
        let fall = normalised(&crossings(&time, &mirrored, Edge::Fall, vdd), (0.2, 0.8)).unwrap();
        assert!(largest_difference(&rise, &fall) < 1e-9);

        // averaged into a shape from 0 whose 20 to 80 % interval is 1
        let shape = average(&[rise.clone(), fall]).unwrap();
        assert_eq!(shape.points()[0], [0.0, 0.0]);
        assert_eq!(shape.points()[40][1], 1.0);
        assert!((shape.time_at(0.8) - shape.time_at(0.2) - 1.0).abs() < 1e-4);
        assert!((shape.time_at(0.5) - 35.0 / 40.0).abs() < 1e-4);
    }

    #[test]
    fn average_lies_between_unequal_edges() {
        let early: Vec<f64> = SHARES.iter().map(|share| share * 2.0).collect();
        let late: Vec<f64> = SHARES.iter().map(|share| share * 3.0).collect();
        for edges in [[early.clone(), late.clone()], [late.clone(), early.clone()]] {
            let shape = average(&edges).unwrap();
            assert!((shape.time_at(0.5) - 1.25).abs() < 1e-9);
            assert!((largest_difference(&edges[0], &edges[1]) - 0.99).abs() < 1e-9);
        }
    }

    #[test]
    fn scale_puts_the_slew_between_the_shares() {
        let shape = Shape::new(vec![[0.0, 0.0], [1.0, 0.2], [2.0, 0.8], [5.0, 1.0]], "test").unwrap();
        assert!((shape.scale(40e-12, (0.2, 0.8)) - 40e-12).abs() < 1e-24);
        // a straight ramp of 20 to 80 % = 40 ps runs 66.7 ps from rail to rail
        let ramp = Shape::ramp();
        assert!((ramp.scale(40e-12, (0.2, 0.8)) * ramp.span() - 40e-12 / 0.6).abs() < 1e-24);
        // off a point, in the last interval
        assert!((shape.time_at(0.9) - 3.5).abs() < 1e-12);
    }

    #[test]
    fn pwl_sources() {
        let shape = Shape::new(vec![[0.0, 0.0], [1.0, 0.25], [2.5, 1.0]], "test").unwrap();
        assert_eq!(shape.pwl(20e-12, 10e-12, 1.2, 0.0), "pwl(0 1.2 2.000000e-11 1.2 3.000000e-11 0.8999999999999999 4.500000e-11 0)");
        assert_eq!(
            shape.pwl_params("t1", "ramp", "from_a", "to_a"),
            "pwl(0 {from_a} {t1+ramp*0} {from_a+(to_a-from_a)*0} {t1+ramp*1} {from_a+(to_a-from_a)*0.25} \
             {t1+ramp*2.5} {from_a+(to_a-from_a)*1})"
        );
    }

    #[test]
    fn refuses_bad_edges() {
        let text = |edge: &str| format!("corner = \"tt\"\nedge = {edge}\n");
        assert!(parse(&text("[[0.0, 0.0], [1.0, 0.5], [2.0, 1.0]]"), "t").is_ok());
        for (edge, says) in [
            ("[[0.0, 0.0], [2.0, 0.5], [1.0, 1.0]]", "not monotonic"),
            ("[[0.0, 0.0], [1.0, 0.6], [2.0, 0.5], [3.0, 1.0]]", "not monotonic"),
            ("[[0.1, 0.0], [1.0, 1.0]]", "starts at"),
            ("[[0.0, 0.0], [1.0, 0.9]]", "not 1"),
            ("[[0.0, 0.0]]", "fewer than 2"),
            ("[[0.0, 0.0], [1.0]]", "garbled"),
            ("\"ramp\"", "garbled"),
        ] {
            let error = parse(&text(edge), "t").unwrap_err().to_string();
            assert!(error.contains(says), "{edge}: {error}");
        }
        let error = parse("corner = \"tt\"\n", "t").unwrap_err().to_string();
        assert!(error.contains("holds no driver edge"), "{error}");
        assert!(parse("corner = \n", "t").unwrap_err().to_string().contains("garbled"));
    }

    /// The `[models] waveform` of a signoff configuration's text.
    fn signoff_waveform(text: &str, source: &str) -> Result<Shape> {
        let table: toml::Table = toml::from_str(text).map_err(|error| anyhow!("{source} is garbled: {error}"))?;
        let value = table
            .get("models")
            .and_then(|models| models.get("waveform"))
            .ok_or_else(|| anyhow!("{source} gives signoff no [models] waveform"))?;
        let points: Vec<[f64; 2]> =
            value.clone().try_into().map_err(|error| anyhow!("the [models] waveform of {source} is garbled: {error}"))?;
        Shape::new(points, source)
    }

    /// The first point at which two shapes differ, if any.
    fn differs(first: &Shape, second: &Shape) -> Option<String> {
        if first.points.len() != second.points.len() {
            return Some(format!("{} points against {}", first.points.len(), second.points.len()));
        }
        first
            .points
            .iter()
            .zip(&second.points)
            .position(|(a, b)| a != b)
            .map(|index| format!("point {}: {:?} against {:?}", index + 1, first.points[index], second.points[index]))
    }

    #[test]
    fn signoff_drives_with_the_domain_edge() {
        let root = env!("CARGO_MANIFEST_DIR");
        let domain = read(&Path::new(root).join(EDGE_FILE)).unwrap();
        for name in ["signoff/walef.toml", "signoff/walef_io.toml"] {
            let text = std::fs::read_to_string(Path::new(root).join(name)).unwrap_or_else(|error| panic!("{name}: {error}"));
            let signoff = signoff_waveform(&text, name).unwrap();
            assert_eq!(differs(&signoff, &domain), None, "{name} [models] waveform is not the edge of {EDGE_FILE}");
        }

        // one point moved in the last decimal is found
        let mut moved = domain.points().to_vec();
        moved[20][0] += 1e-4;
        let moved = Shape::new(moved, "moved").unwrap();
        assert!(differs(&moved, &domain).unwrap().starts_with("point 21"));
        assert!(differs(&domain, &moved).unwrap().starts_with("point 21"));
        let short = Shape::new(domain.points()[..2].to_vec().into_iter().chain([[9.0, 1.0]]).collect(), "short").unwrap();
        assert!(differs(&short, &domain).unwrap().contains("points against"));

        // a configuration without the waveform, or with a garbled one, fails
        assert!(signoff_waveform("[spice]\noptions = \"x\"\n", "t").unwrap_err().to_string().contains("no [models] waveform"));
        assert!(signoff_waveform("[models]\nwaveform = [[0, 0], [1]]\n", "t").unwrap_err().to_string().contains("garbled"));
        assert!(signoff_waveform("[models]\nwaveform = [[0, 0], [2, 0.6], [1, 1]]\n", "t").unwrap_err().to_string().contains("monotonic"));
    }

    #[test]
    fn written_shape_reads_back() {
        let shape = Shape::new(vec![[0.0, 0.0], [0.12345678, 0.5], [2.0, 1.0]], "test").unwrap();
        let back = parse(&format!("edge = {}\n", shape.toml()), "t").unwrap();
        assert_eq!(back.points()[1], [0.1235, 0.5]);
    }

    // A made-up edge with crossings at known times: 10 % at 1, 20 % at 2,
    // 80 % at 5 and 90 % at 6, so 10 to 90 % takes 5 units where 20 to 80 %
    // takes 3, a ratio of 5/3.
    #[test]
    fn slews_from_20_80_to_10_90() {
        let edge = Shape::new(vec![[0.0, 0.0], [1.0, 0.1], [2.0, 0.2], [5.0, 0.8], [6.0, 0.9], [8.0, 1.0]], "test").unwrap();
        let (core, io) = ((0.2, 0.8), (0.1, 0.9));
        assert!((edge.interval_ratio(core, io) - 5.0 / 3.0).abs() < 1e-12);
        assert!((edge.interval_ratio(io, core) - 3.0 / 5.0).abs() < 1e-12);
        // both ends of a domain's slew axis, 10 ps and 400 ps
        let converted = edge.convert_slews(&[10e-12, 400e-12], core, io);
        assert!((converted[0] - 16.6667e-12).abs() < 1e-16 && (converted[1] - 666.667e-12).abs() < 1e-15, "{converted:?}");
        // a straight ramp stretches by 0.8 / 0.6
        assert!((Shape::ramp().interval_ratio(core, io) - 0.8 / 0.6).abs() < 1e-12);
        // the committed driver edge, whose upper tail is longer than a ramp's
        let ratio = committed().unwrap().interval_ratio(core, io);
        assert!(ratio > 1.45 && ratio < 1.6, "{ratio}");
    }
}
