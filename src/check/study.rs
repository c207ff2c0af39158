// ============================================================================
// study.rs    chained stages cut and driven by other edges
// ============================================================================

use std::fmt::Write as _;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{Edge, FitFile, REFERENCE};
use crate::check::chain::{self, Chain, Measured, Setting};
use crate::check::gate::error;
use crate::fit::bench::slot;
use crate::fit::domain::{self, DomainFile};
use crate::fit::{prepare, report};
use crate::kit::Kit;
use crate::path::delay::short;
use crate::spice::driver::{self, Shape};
use crate::spice::pool::{Outcome, Pool, Request};

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

/// Electrical efforts at which the reference inverter's own edges are taken.
pub const EFFORTS: [f64; 3] = [1.0, 2.0, 4.0];

/// Rows of the one shape and of the reference inverter's edge at h = 1.
const ONE_SHAPE: usize = 1;
const OWN_EDGE: usize = 2;

// ----------------------------------------------------------------------------
// Statistics
// ----------------------------------------------------------------------------

/// Stage errors of one edge, in percent of the chained delay.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Statistics {
    pub count: usize,
    pub mean: f64,
    pub median: f64,
    pub min: f64,
    pub max: f64,
    /// Mean of the magnitudes.
    pub magnitude: f64,
}

/// Summary of a list of stage errors; an empty list has none.
pub fn statistics(errors: &[f64]) -> Result<Statistics> {
    if errors.is_empty() {
        bail!("there are no stage errors to summarise");
    }
    if let Some(value) = errors.iter().find(|value| !value.is_finite()) {
        bail!("a stage error of {value} is not a number");
    }
    let count = errors.len();
    let mut sorted = errors.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = count / 2;
    let median = if count % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) };
    Ok(Statistics {
        count,
        mean: errors.iter().sum::<f64>() / count as f64,
        median,
        min: sorted[0],
        max: sorted[count - 1],
        magnitude: errors.iter().map(|value| value.abs()).sum::<f64>() / count as f64,
    })
}

// ----------------------------------------------------------------------------
// Edges
// ----------------------------------------------------------------------------

/// One edge of the study, a shape for each direction of the driven input.
#[derive(Clone, Debug, PartialEq)]
pub struct Drive {
    pub name: String,
    /// By slot of the input edge: rise, fall.
    pub shapes: [Shape; 2],
}

impl Drive {
    fn both(name: &str, shape: &Shape) -> Drive {
        Drive { name: name.to_string(), shapes: [shape.clone(), shape.clone()] }
    }

    pub fn shape(&self, edge: Edge) -> &Shape {
        &self.shapes[slot(edge)]
    }
}

/// The straight ramp, the one shape, and the reference inverter's own edges
/// at each of EFFORTS, given as normalised (rise, fall) output edges. A stage
/// whose input rises is driven by the inverter's rising output.
pub fn drives(one: &Shape, own: &[[Vec<f64>; 2]]) -> Result<Vec<Drive>> {
    if own.len() != EFFORTS.len() {
        bail!("the study takes {} pairs of {REFERENCE} edges, not {}", EFFORTS.len(), own.len());
    }
    let mut found = vec![Drive::both("straight ramp", &Shape::ramp()), Drive::both("one shape", one)];
    for (h, [rise, fall]) in EFFORTS.iter().zip(own) {
        let shapes = [driver::average(std::slice::from_ref(rise))?, driver::average(std::slice::from_ref(fall))?];
        found.push(Drive { name: format!("{} own direction, h = {h}", short(REFERENCE)), shapes });
    }
    Ok(found)
}

/// The reference inverter's edges at the check's corner and how they were taken.
pub struct ReferenceEdges {
    pub s_ref: f64,
    pub c_in: f64,
    pub domain_file: String,
    /// (rise, fall) at each of EFFORTS, normalised.
    pub edges: Vec<[Vec<f64>; 2]>,
}

/// The reference inverter's output edges at each of EFFORTS, driven by a
/// ramp of the corner's s_ref. The load is h times the C_in of the model file,
/// the value by which the calculator and the Liberty turn h into load.
pub fn reference_edges(pool: &Pool, kit: &Kit, setting: &Setting, fit: &FitFile) -> Result<ReferenceEdges> {
    let corner = setting.corner;
    let path = domain::committed(corner.name);
    let domain_file = path.display().to_string();
    let file = DomainFile::read(&path)?;
    file.serves(corner, &[REFERENCE.to_string()], &domain_file)?;
    let arc = fit.arcs.first().ok_or_else(|| anyhow!("the fit of {REFERENCE} holds no arc"))?;
    let cell = prepare::prepare(kit, corner, REFERENCE, setting.thresholds, &Shape::ramp())?;
    let loads: Vec<f64> = EFFORTS.iter().map(|h| h * arc.c_in).collect();
    let edges = domain::output_edges(pool, &cell.bench, &arc.arc, file.s_ref, &loads, "study edge")?;
    Ok(ReferenceEdges { s_ref: file.s_ref, c_in: arc.c_in, domain_file, edges })
}

// ----------------------------------------------------------------------------
// Cut stages
// ----------------------------------------------------------------------------

/// One path and input edge as the check ran it, at the calculator's states.
pub struct Chained<'a> {
    pub label: String,
    pub chain: &'a Chain,
    pub measured: &'a Measured,
}

/// Stages `first` on (from 0) of a chain, in the same side states and with
/// the same load, driven at the slew that the stage before gave in the chained run.
pub fn cut(chain: &Chain, measured: &Measured, first: usize) -> Result<Chain> {
    let count = chain.links.len();
    if measured.delay.len() != count || measured.slew.len() != count {
        bail!("a chain of {count} stages has a run of {} delays and {} slews", measured.delay.len(), measured.slew.len());
    }
    if first == 0 {
        bail!("the first stage has no driver to be cut from");
    }
    if first >= count {
        bail!("the chain has no stage {}", first + 1);
    }
    Ok(Chain { links: chain.links[first..].to_vec(), slew: measured.slew[first - 1], load: chain.load, settle: chain.settle })
}

/// One cut stage, its chained delay and its delay driven by each edge. Seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct CutStage {
    pub path: String,
    /// From 1, in the whole chain.
    pub stage: usize,
    pub label: String,
    pub slew: f64,
    pub chained: f64,
    pub delays: Vec<f64>,
}

impl CutStage {
    fn describe(&self) -> String {
        format!("{} stage {} ({})", self.path, self.stage, self.label)
    }
}

/// Every stage from the second on of every path, cut, with no delays yet.
fn cuts(paths: &[Chained]) -> Result<Vec<(CutStage, Chain)>> {
    let mut found = Vec::new();
    for path in paths {
        for first in 1..path.chain.links.len() {
            let chain = cut(path.chain, path.measured, first).with_context(|| format!("{}, stage {}", path.label, first + 1))?;
            let stage = CutStage {
                path: path.label.clone(),
                stage: first + 1,
                label: chain.links[0].label(),
                slew: chain.slew,
                chained: path.measured.delay[first],
                delays: Vec::new(),
            };
            found.push((stage, chain));
        }
    }
    Ok(found)
}

/// The setting of each drive by direction of the cut stage's input.
fn settings(setting: &Setting, drives: &[Drive]) -> Vec<[Setting; 2]> {
    drives.iter().map(|drive| Edge::BOTH.map(|edge| Setting { shape: drive.shape(edge).clone(), ..setting.clone() })).collect()
}

/// One request a cut and drive, cut by cut.
fn requests(settings: &[[Setting; 2]], cuts: &[(CutStage, Chain)]) -> Result<Vec<Request>> {
    let mut found = Vec::new();
    for (stage, chain) in cuts {
        let edge = chain.links[0].in_edge;
        for pair in settings {
            found.push(chain::request(&pair[slot(edge)], chain).with_context(|| stage.describe())?);
        }
    }
    Ok(found)
}

/// The cut stage's delay from each run, in the order of `requests`. A failed
/// run or a missing crossing fails the study.
fn delays(outcomes: Vec<Outcome>, drives: &[Drive], settings: &[[Setting; 2]], cuts: Vec<(CutStage, Chain)>) -> Result<Vec<CutStage>> {
    if outcomes.len() != cuts.len() * drives.len() {
        bail!("the study asked for {} runs and got {} results", cuts.len() * drives.len(), outcomes.len());
    }
    let mut outcomes = outcomes.into_iter();
    let mut found = Vec::new();
    for (mut stage, chain) in cuts {
        let edge = chain.links[0].in_edge;
        for ((drive, pair), outcome) in drives.iter().zip(settings).zip(outcomes.by_ref()) {
            let at = || format!("study run of {} driven by the {}", stage.describe(), drive.name);
            let values = outcome.map_err(|reason| anyhow!("{} failed: {reason}", at()))?;
            let measured = chain::decode(&values, &pair[slot(edge)], &chain).with_context(at)?;
            stage.delays.push(measured.delay[0]);
        }
        found.push(stage);
    }
    Ok(found)
}

/// Every cut stage of the paths driven by every edge.
pub fn cut_stages(pool: &Pool, setting: &Setting, drives: &[Drive], paths: &[Chained]) -> Result<Vec<CutStage>> {
    let settings = settings(setting, drives);
    let cuts = cuts(paths)?;
    let requests = requests(&settings, &cuts)?;
    let outcomes = pool.run(&requests, "study");
    delays(outcomes, drives, &settings, cuts)
}

// ----------------------------------------------------------------------------
// Study
// ----------------------------------------------------------------------------

pub struct Row {
    pub name: String,
    pub statistics: Statistics,
}

pub struct Study {
    pub corner: &'static str,
    pub reference: ReferenceEdges,
    pub stages: Vec<CutStage>,
    pub rows: Vec<Row>,
    pub runs: usize,
    /// Largest difference between the one shape and the mean of the h = 1
    /// edges measured here, in 20 to 80 % intervals.
    pub against_one: f64,
}

fn rows(drives: &[Drive], stages: &[CutStage]) -> Result<Vec<Row>> {
    drives
        .iter()
        .enumerate()
        .map(|(index, drive)| {
            let errors: Vec<f64> = stages.iter().map(|stage| error(stage.delays[index], stage.chained)).collect();
            let statistics = statistics(&errors).with_context(|| format!("the study of the {}", drive.name))?;
            Ok(Row { name: drive.name.clone(), statistics })
        })
        .collect()
}

/// The study of the check's own paths at the setting's corner. `reference`
/// is the model of the reference inverter.
pub fn run(pool: &Pool, kit: &Kit, setting: &Setting, reference: &FitFile, paths: &[Chained]) -> Result<Study> {
    let started = Instant::now();
    let reference = reference_edges(pool, kit, setting, reference)?;
    let drives = drives(&setting.shape, &reference.edges)?;
    let stages = cut_stages(pool, setting, &drives, paths)?;
    let rows = rows(&drives, &stages)?;
    let runs = 2 * EFFORTS.len() + stages.len() * drives.len();
    eprintln!("walef: check: driver edge study, {runs} runs in {:.1} s", started.elapsed().as_secs_f64());

    let progress = setting.thresholds.progress(Edge::Rise);
    let [rise, fall] = &reference.edges[0];
    let own = driver::average(&[rise.clone(), fall.clone()])?;
    let against_one = driver::largest_difference(&driver::centred(&own, progress), &driver::centred(&setting.shape, progress));
    Ok(Study { corner: setting.corner.name, reference, stages, rows, runs, against_one })
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

fn percent(value: f64) -> String {
    format!("{value:+.2} %")
}

impl Row {
    fn cells(&self) -> Vec<String> {
        let found = &self.statistics;
        vec![
            self.name.clone(),
            percent(found.mean),
            percent(found.median),
            format!("{} to {}", percent(found.min), percent(found.max)),
            format!("{:.2} %", found.magnitude),
            found.count.to_string(),
        ]
    }
}

const HEADINGS: [&str; 6] = ["edge", "mean", "median", "extremes", "mean of magnitudes", "stages"];

impl Study {
    /// The one shape's mean and mean of magnitudes less those of an edge of
    /// its own for each direction, in points of percent.
    pub fn cost(&self) -> (f64, f64) {
        let (one, own) = (&self.rows[ONE_SHAPE].statistics, &self.rows[OWN_EDGE].statistics);
        (one.mean - own.mean, one.magnitude - own.magnitude)
    }

    fn cost_line(&self) -> String {
        let (one, own) = (&self.rows[ONE_SHAPE].statistics, &self.rows[OWN_EDGE].statistics);
        let (mean, magnitude) = self.cost();
        format!(
            "cost of the one shape against an edge of its own for each direction: mean {} against {} ({mean:+.2} points), \
             mean of magnitudes {:.2} % against {:.2} % ({magnitude:+.2} points)",
            percent(one.mean),
            percent(own.mean),
            one.magnitude,
            own.magnitude
        )
    }

    fn method(&self) -> String {
        let reference = &self.reference;
        format!(
            "Every stage from the second on is cut from its driver and driven alone, the rest of its chain kept as its \
             load, by each edge at the 20 to 80 % slew measured at its input in the chained run at the calculator's \
             states. The {} rows use {}'s output edge that moves as the cut stage's input does, taken at load h times \
             C_in of A from the model file ({:.3} fF) and driven by a ramp of s_ref = {:.2} ps from {}. Each stage delay \
             is given against the chained one and is not gated. The mean of the h = 1 edges lies within {:.4} intervals \
             of the one shape. {} stages, {} runs.",
            short(REFERENCE),
            short(REFERENCE),
            reference.c_in / FF,
            reference.s_ref / PS,
            reference.domain_file,
            self.against_one,
            self.stages.len(),
            self.runs
        )
    }

    /// The study as a section of the check's text report.
    pub fn text(&self) -> String {
        let mut rows = vec![HEADINGS.map(String::from).to_vec()];
        rows.extend(self.rows.iter().map(Row::cells));
        format!("{}\n\n{}{}\n", self.method(), report::columns(&rows), self.cost_line())
    }

    pub fn markdown(&self) -> String {
        let mut text = format!("# walef driver edge study at {}\n\n## 1. Method\n\n{}\n\n", self.corner, self.method());
        text.push_str("## 2. Summary\n\nThe table gives the stage errors of each edge in percent of the chained stage delay.\n\n");
        let _ = writeln!(text, "| {} |\n|{}", HEADINGS.join(" | "), "---|".repeat(HEADINGS.len()));
        for row in &self.rows {
            let _ = writeln!(text, "| {} |", row.cells().join(" | "));
        }
        let _ = writeln!(text, "\nThe {}.", self.cost_line());

        text.push_str("\n## 3. Stages\n\nThe table gives each cut stage with its input slew and chained delay in ps, and the error of each edge.\n\n");
        let mut headings = vec!["path".to_string(), "stage".into(), "arc".into(), "input slew".into(), "chained".into()];
        headings.extend(self.rows.iter().map(|row| row.name.clone()));
        let _ = writeln!(text, "| {} |\n|{}", headings.join(" | "), "---|".repeat(headings.len()));
        for stage in &self.stages {
            let mut cells = vec![
                stage.path.clone(),
                stage.stage.to_string(),
                stage.label.clone(),
                format!("{:.2}", stage.slew / PS),
                format!("{:.2}", stage.chained / PS),
            ];
            cells.extend(stage.delays.iter().map(|&delay| percent(error(delay, stage.chained))));
            let _ = writeln!(text, "| {} |", cells.join(" | "));
        }
        text
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::chain::tests::{link, setting};
    use crate::check::chain::Link;
    use crate::spice::driver::SHARES;
    use std::collections::BTreeMap;

    fn close(value: f64, wanted: f64) -> bool {
        (value - wanted).abs() < 1e-9
    }

    #[test]
    fn statistics_of_unequal_errors_in_both_orders() {
        let odd = [-4.0, 7.5, 1.0];
        for errors in [odd, [1.0, 7.5, -4.0]] {
            let found = statistics(&errors).unwrap();
            assert_eq!(found.count, 3);
            assert!(close(found.mean, 1.5), "{found:?}");
            assert!(close(found.median, 1.0), "{found:?}");
            assert_eq!((found.min, found.max), (-4.0, 7.5));
            assert!(close(found.magnitude, 12.5 / 3.0), "{found:?}");
        }

        // an even count takes the mean of the two middle values
        let even = [-6.0, 2.0, 3.0, 9.0];
        for errors in [even, [9.0, 3.0, 2.0, -6.0]] {
            let found = statistics(&errors).unwrap();
            assert!(close(found.median, 2.5), "{found:?}");
            assert!(close(found.mean, 2.0), "{found:?}");
            assert!(close(found.magnitude, 5.0), "{found:?}");
            assert_eq!((found.min, found.max), (-6.0, 9.0));
        }
    }

    #[test]
    fn statistics_of_nothing_fail() {
        assert!(statistics(&[]).unwrap_err().to_string().contains("no stage errors"));
        assert!(statistics(&[1.0, f64::NAN]).is_err());
        assert!(statistics(&[f64::INFINITY]).is_err());
    }

    // nand2_1 B>Y with A=1, nor2_1 A>Y with B=0, nand2_1 A>Y with B=1; input rise
    fn chain() -> Chain {
        Chain {
            links: vec![
                link("sg13g2_nand2_1", "B", ("A", true), Edge::Rise),
                link("sg13g2_nor2_1", "A", ("B", false), Edge::Fall),
                link("sg13g2_nand2_1", "A", ("B", true), Edge::Rise),
            ],
            slew: 40e-12,
            load: 8e-15,
            settle: 1e-9,
        }
    }

    fn measured() -> Measured {
        Measured { delay: vec![20e-12, 30e-12, 25e-12], slew: vec![35e-12, 55e-12, 45e-12], path: 75e-12 }
    }

    #[test]
    fn cut_keeps_the_rest_of_the_chain() {
        let (whole, run) = (chain(), measured());
        for first in [1, 2] {
            let part = cut(&whole, &run, first).unwrap();
            assert_eq!(part.links, whole.links[first..].to_vec());
            assert_eq!(part.slew, run.slew[first - 1]);
            assert_eq!((part.load, part.settle), (whole.load, whole.settle));
        }
        assert_eq!(cut(&whole, &run, 1).unwrap().links[0].side, BTreeMap::from([("B".to_string(), false)]));

        assert!(cut(&whole, &run, 0).unwrap_err().to_string().contains("no driver"));
        assert!(cut(&whole, &run, 3).unwrap_err().to_string().contains("no stage 4"));
        let short_run = Measured { delay: vec![20e-12], slew: vec![35e-12], path: 20e-12 };
        assert!(cut(&whole, &short_run, 1).is_err());

        // stages 2 and 3 of the chain, with the chained delay of each
        let paths = [Chained { label: "made up input rise".into(), chain: &whole, measured: &run }];
        let found = cuts(&paths).unwrap();
        let stages: Vec<(usize, f64, f64)> = found.iter().map(|(stage, _)| (stage.stage, stage.slew, stage.chained)).collect();
        assert_eq!(stages, vec![(2, 35e-12, 30e-12), (3, 55e-12, 25e-12)]);
        assert_eq!(found[0].0.label, "nor2_1 A>Y B=0, fall>rise");
    }

    /// The (time, volts) points of the input source of a request's circuit.
    fn source_points(request: &Request) -> Vec<(f64, f64)> {
        let line = request.circuit.iter().find(|line| line.starts_with("vin n0 0 pwl(")).expect("no input source");
        let inner = line.trim_start_matches("vin n0 0 pwl(").trim_end_matches(')');
        let values: Vec<f64> = inner.split_whitespace().map(|word| word.parse().unwrap()).collect();
        values.chunks(2).map(|pair| (pair[0], pair[1])).collect()
    }

    #[test]
    fn each_drive_sets_its_own_source() {
        let base = setting();
        let vdd = base.corner.vdd;
        // made-up normalised edges, a rising one with a slow tail and a falling one without
        let rise: Vec<f64> = SHARES.iter().map(|share| share * share * 2.0).collect();
        let fall: Vec<f64> = SHARES.iter().map(|share| share * 1.5).collect();
        let one = Shape::new(vec![[0.0, 0.0], [1.0, 0.3], [2.0, 0.8], [4.0, 1.0]], "test").unwrap();
        let own = vec![[rise.clone(), fall.clone()]; EFFORTS.len()];
        let drives = drives(&one, &own).unwrap();
        let names: Vec<&str> = drives.iter().map(|drive| drive.name.as_str()).collect();
        assert_eq!(names, ["straight ramp", "one shape", "inv_1 own direction, h = 1", "inv_1 own direction, h = 2", "inv_1 own direction, h = 4"]);
        assert_eq!(drives[ONE_SHAPE].shapes, [one.clone(), one.clone()]);
        assert_eq!(drives[OWN_EDGE].shape(Edge::Rise), &driver::average(&[rise]).unwrap());
        assert_eq!(drives[OWN_EDGE].shape(Edge::Fall), &driver::average(&[fall]).unwrap());
        assert_ne!(drives[OWN_EDGE].shapes[0], drives[OWN_EDGE].shapes[1]);
        assert!(super::drives(&one, &own[..2]).is_err());

        // stage 2 of the chain takes a falling input, so each request holds the
        // falling shape of its drive, mirrored and scaled to the measured 35 ps
        let settings = settings(&base, &drives);
        let cuts = cuts(&[Chained { label: "made up".into(), chain: &chain(), measured: &measured() }]).unwrap();
        let requests = requests(&settings, &cuts[..1]).unwrap();
        assert_eq!(requests.len(), drives.len());
        for (drive, request) in drives.iter().zip(&requests) {
            let shape = drive.shape(Edge::Fall);
            let points = source_points(request);
            assert_eq!(points.len(), shape.points().len() + 1, "{}", drive.name);
            assert_eq!(points[0], (0.0, vdd));
            let scale = base.thresholds.scale(shape, 35e-12, Edge::Fall);
            let start = points[1].0;
            for ([time, share], (at, volts)) in shape.points().iter().zip(&points[1..]) {
                assert!(((at - start) / scale - time).abs() < 1e-4 * (1.0 + time), "{}: {at:e} against {time}", drive.name);
                assert!((volts - vdd * (1.0 - share)).abs() < 1e-9, "{}: {volts} against share {share}", drive.name);
            }
        }
        assert_ne!(source_points(&requests[OWN_EDGE]), source_points(&requests[ONE_SHAPE]));
    }

    // Stage 2 of the chain cut, input fall, output rise: input 60 % crossing
    // at 100 ps, output 45 % at 130 ps, 20 to 80 % from 140 to 160 ps, and
    // the run stopped at 400 ps.
    fn values(delay: f64) -> Vec<f64> {
        vec![100e-12, 100e-12 + delay, 140e-12, 160e-12, 1.2, 400e-12]
    }

    #[test]
    fn failed_runs_fail_the_study() {
        let base = setting();
        let drives = vec![Drive::both("straight ramp", &Shape::ramp()), Drive::both("one shape", &Shape::ramp())];
        let settings = settings(&base, &drives);
        let whole = Chain { links: chain().links[..2].to_vec(), ..chain() };
        let run = Measured { delay: vec![20e-12, 30e-12], slew: vec![35e-12, 55e-12], path: 50e-12 };
        let paths = [Chained { label: "made up input rise".into(), chain: &whole, measured: &run }];

        let found = delays(vec![Ok(values(28e-12)), Ok(values(33e-12))], &drives, &settings, cuts(&paths).unwrap()).unwrap();
        assert_eq!(found.len(), 1);
        assert!(close(found[0].delays[0] / PS, 28.0) && close(found[0].delays[1] / PS, 33.0), "{:?}", found[0].delays);
        let summary = rows(&drives, &found).unwrap();
        assert!(close(summary[1].statistics.mean, 10.0), "{:?}", summary[1].statistics);

        let failed = delays(vec![Ok(values(28e-12)), Err("ngspice stopped".into())], &drives, &settings, cuts(&paths).unwrap());
        let error = format!("{:#}", failed.unwrap_err());
        assert!(error.contains("made up input rise stage 2") && error.contains("one shape failed: ngspice stopped"), "{error}");

        let mut unsettled = values(28e-12);
        unsettled[4] = 0.6;
        let error = format!("{:#}", delays(vec![Ok(unsettled), Ok(values(33e-12))], &drives, &settings, cuts(&paths).unwrap()).unwrap_err());
        assert!(error.contains("not settled"), "{error}");
        assert!(delays(vec![Ok(values(28e-12))], &drives, &settings, cuts(&paths).unwrap()).is_err());

        // a study with no stage from the second on
        let single = Chain { links: chain().links[..1].to_vec(), ..chain() };
        let one_stage = Measured { delay: vec![20e-12], slew: vec![35e-12], path: 20e-12 };
        let paths = [Chained { label: "single".into(), chain: &single, measured: &one_stage }];
        let none = delays(Vec::new(), &drives, &settings, cuts(&paths).unwrap()).unwrap();
        assert!(rows(&drives, &none).is_err());
    }

    #[test]
    fn one_cut_stage_in_the_engine() {
        let kit = Kit::open(crate::kit::KIT).unwrap_or_else(|error| panic!("this test runs the kit's netlists: {error:#}"));
        let corner = crate::kit::corner("tt").unwrap();
        let setting = Setting::of_kit(&kit, corner, &["sg13g2_inv_1"]).unwrap();
        let inverter = |in_edge: Edge| Link {
            cell: "sg13g2_inv_1".into(),
            input: "A".into(),
            output: "Y".into(),
            side: BTreeMap::new(),
            in_edge,
            out_edge: in_edge.other(),
        };
        let whole = Chain { links: vec![inverter(Edge::Rise), inverter(Edge::Fall)], slew: 40e-12, load: 4e-15, settle: 1.5e-9 };
        let run = Measured { delay: vec![12e-12, 25e-12], slew: vec![30e-12, 40e-12], path: 37e-12 };
        let paths = [Chained { label: "twice input rise".into(), chain: &whole, measured: &run }];

        let scratch = crate::files::Scratch::new("study");
        let pool = Pool::for_tests(&scratch.0.join("run"), 1, &kit.spiceinit()).unwrap();
        let drives = [Drive::both("one shape", &setting.shape)];
        let found = cut_stages(&pool, &setting, &drives, &paths).unwrap();
        assert_eq!(pool.runs(), 1);
        assert_eq!((found.len(), found[0].stage, found[0].slew), (1, 2, 30e-12));
        // the same cut as a separate ngspice -b deck
        let folder = scratch.0.join("batch");
        crate::spice::batch::run_folder(&folder, &kit).unwrap();
        let second = chain::simulate(&folder, "cut", &setting, &cut(&whole, &run, 1).unwrap()).unwrap();
        let delay = found[0].delays[0];
        assert!((delay - second.delay[0]).abs() < 0.5e-12, "{delay:e} s in the engine, {:e} s in ngspice -b", second.delay[0]);
    }
}
