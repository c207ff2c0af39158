// ============================================================================
// floor.rs    whole paths timed as perfect tables would time them
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{anyhow, bail, Result};

use crate::check::chain::{self, Chain, Measured, Setting};
use crate::check::gate::error;
use crate::check::study::{statistics, Statistics};
use crate::fit::bench::slot;
use crate::fit::report;
use crate::model_file::ModelFile;
use crate::path::delay::short;
use crate::spice::pool::{Outcome, Pool};

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// Loads of the model file and of the calculator may differ by this share
/// before the row is refused, which leaves room for the file's decimal digits.
const SAME_LOAD: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Loads
// ----------------------------------------------------------------------------

/// Rise and fall capacitance of every input pin of a model file, by cell and
/// pin, in farads and in the order of `slot`.
pub type Pins = BTreeMap<(String, String), [f64; 2]>;

pub fn pins(model: &ModelFile) -> Pins {
    let mut found = Pins::new();
    for (cell, entry) in &model.cells {
        for pin in &entry.inputs {
            found.insert((cell.clone(), pin.name.clone()), [pin.rise_capacitance, pin.fall_capacitance]);
        }
    }
    found
}

/// The load of each stage: the next stage's pin capacitance of the edge that
/// reaches it, and the path's load after the last stage.
pub fn loads(chain: &Chain, pins: &Pins) -> Result<Vec<f64>> {
    let mut found = Vec::new();
    for (index, pair) in chain.links.windows(2).enumerate() {
        let (link, next) = (&pair[0], &pair[1]);
        if next.in_edge != link.out_edge {
            bail!("stage {} gives an output {} edge but stage {} takes an input {} edge", index + 1, link.out_edge.name(), index + 2, next.in_edge.name());
        }
        let capacitance = pins
            .get(&(next.cell.clone(), next.input.clone()))
            .ok_or_else(|| anyhow!("the model file gives no capacitance of {} pin {} (stage {})", short(&next.cell), next.input, index + 2))?;
        found.push(capacitance[slot(link.out_edge)]);
    }
    if chain.links.is_empty() {
        bail!("the path has no stages");
    }
    found.push(chain.load);
    Ok(found)
}

/// The loads of the model file against those that the calculator took, stage by stage.
fn same_loads(floor: &[f64], calculator: &[f64]) -> Result<()> {
    if floor.len() != calculator.len() {
        bail!("{} floor loads against {} calculator loads", floor.len(), calculator.len());
    }
    for (index, (&ours, &theirs)) in floor.iter().zip(calculator).enumerate() {
        if (ours - theirs).abs() > SAME_LOAD * theirs.abs() {
            bail!("stage {} is loaded by {:.4} fF here and by {:.4} fF in the calculator", index + 1, ours / FF, theirs / FF);
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

/// One path and input edge as the check ran it.
pub struct Path<'a> {
    pub label: String,
    pub chain: &'a Chain,
    pub chained: &'a Measured,
    /// The calculator's delay and the load of each of its stages, where it timed the path.
    pub calculator: Option<(f64, Vec<f64>)>,
}

/// One stage run alone. Seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StageRun {
    pub slew_in: f64,
    pub delay: f64,
    pub slew_out: f64,
}

/// The floor of one path and input edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub label: String,
    pub edges: String,
    /// Stage labels, as the chain gives them.
    pub arcs: Vec<String>,
    pub loads: Vec<f64>,
    pub chained: Measured,
    pub calculator: Option<f64>,
    /// Every stage run, or the reason the row failed.
    pub stages: std::result::Result<Vec<StageRun>, String>,
}

impl Row {
    /// The sum of the stage delays.
    pub fn floor(&self) -> Option<f64> {
        self.stages.as_ref().ok().map(|stages| stages.iter().map(|stage| stage.delay).sum())
    }

    pub fn floor_error(&self) -> Option<f64> {
        self.floor().map(|floor| error(floor, self.chained.path))
    }

    pub fn calculator_error(&self) -> Option<f64> {
        self.calculator.map(|calculator| error(calculator, self.chained.path))
    }

    /// The calculator's error less the floor's, in points of percent.
    pub fn share(&self) -> Option<f64> {
        Some(self.calculator_error()? - self.floor_error()?)
    }
}

fn row_of(path: &Path, pins: &Pins) -> Row {
    let chain = path.chain;
    let links = &chain.links;
    let edges = match (links.first(), links.last()) {
        (Some(first), Some(last)) => format!("{}>{}", first.in_edge.name(), last.out_edge.name()),
        _ => "-".into(),
    };
    let loaded = loads(chain, pins).and_then(|loads| {
        if let Some((_, calculator)) = &path.calculator {
            same_loads(&loads, calculator)?;
        }
        Ok(loads)
    });
    let (loads, stages) = match loaded {
        Ok(loads) => (loads, Ok(Vec::new())),
        Err(reason) => (Vec::new(), Err(format!("{reason:#}"))),
    };
    Row {
        label: path.label.clone(),
        edges,
        arcs: links.iter().map(|link| link.label()).collect(),
        loads,
        chained: path.chained.clone(),
        calculator: path.calculator.as_ref().map(|(delay, _)| *delay),
        stages,
    }
}

/// Stage `index` of a row as a chain of its own: the stage's link, driven at
/// the slew that the stage before handed on, into its load.
fn stage_chain(row: &Row, chain: &Chain, index: usize) -> Result<Chain> {
    let stages = row.stages.as_ref().map_err(|reason| anyhow!("{reason}"))?;
    if stages.len() != index {
        bail!("stage {} of {} comes after {} stages", index + 1, row.label, stages.len());
    }
    let slew = stages.last().map_or(chain.slew, |stage| stage.slew_out);
    Ok(Chain { links: vec![chain.links[index].clone()], slew, load: row.loads[index], settle: chain.settle })
}

/// A stage run's figures added to its row, or the row failed with the reason.
fn record(row: &mut Row, index: usize, slew_in: f64, outcome: Result<Measured>) {
    let Ok(stages) = &mut row.stages else { return };
    match outcome {
        Ok(measured) => stages.push(StageRun { slew_in, delay: measured.delay[0], slew_out: measured.slew[0] }),
        Err(reason) => row.stages = Err(format!("stage {} ({}) failed: {reason:#}", index + 1, row.arcs[index])),
    }
}

/// Every stage of every path, one round a stage position, since each stage
/// takes the slew that the stage before gave in its own run.
pub fn run(pool: &Pool, setting: &Setting, pins: &Pins, paths: &[Path]) -> Vec<Row> {
    let mut rows: Vec<Row> = paths.iter().map(|path| row_of(path, pins)).collect();
    let deepest = paths.iter().map(|path| path.chain.links.len()).max().unwrap_or(0);
    for index in 0..deepest {
        let mut planned = Vec::new();
        for (at, (row, path)) in rows.iter_mut().zip(paths).enumerate() {
            if row.stages.is_err() || index >= path.chain.links.len() {
                continue;
            }
            match stage_chain(row, path.chain, index).and_then(|alone| Ok((chain::request(setting, &alone)?, alone))) {
                Ok((request, alone)) => planned.push((at, request, alone)),
                Err(reason) => record(row, index, 0.0, Err(reason)),
            }
        }
        let requests: Vec<_> = planned.iter().map(|(_, request, _)| request.clone()).collect();
        let outcomes: Vec<Outcome> = pool.run(&requests, "floor");
        if outcomes.len() != planned.len() {
            for (at, _, _) in &planned {
                let reason = anyhow!("{} runs came back of {}", outcomes.len(), planned.len());
                record(&mut rows[*at], index, 0.0, Err(reason));
            }
            continue;
        }
        for ((at, _, alone), outcome) in planned.iter().zip(outcomes) {
            let measured = outcome.map_err(|reason| anyhow!("{reason}")).and_then(|values| chain::decode(&values, setting, alone));
            record(&mut rows[*at], index, alone.slew, measured);
        }
    }
    rows
}

// ----------------------------------------------------------------------------
// Summary
// ----------------------------------------------------------------------------

/// Mean and extremes over the rows of one corner.
pub struct Summary {
    pub calculator: Option<Statistics>,
    pub floor: Option<Statistics>,
    pub share: Option<Statistics>,
    pub failed: usize,
}

pub fn summary(rows: &[Row]) -> Summary {
    let of = |figure: fn(&Row) -> Option<f64>| {
        let values: Vec<f64> = rows.iter().filter_map(figure).collect();
        statistics(&values).ok()
    };
    Summary {
        calculator: of(Row::calculator_error),
        floor: of(Row::floor_error),
        share: of(Row::share),
        failed: rows.iter().filter(|row| row.stages.is_err()).count(),
    }
}

/// The reason of every failed row.
pub fn failures(rows: &[Row]) -> Vec<String> {
    rows.iter().filter_map(|row| row.stages.as_ref().err().map(|reason| format!("{}, floor of the table model: {reason}", row.label))).collect()
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

fn percent(value: Option<f64>) -> String {
    value.map_or_else(|| "-".into(), |value| format!("{value:+.2} %"))
}

fn points(value: Option<f64>) -> String {
    value.map_or_else(|| "-".into(), |value| format!("{value:+.2}"))
}

fn ps(value: Option<f64>) -> String {
    value.map_or_else(|| "-".into(), |value| format!("{:.2}", value / PS))
}

const METHOD: &str = "Each stage of each path and input edge is run alone in walef's engine at the side states of the \
chained run, driven by the driver edge at the 20 to 80 % slew that the stage before gave in this same sum (the \
path's slew for the first), into a capacitor of the next pin's rise or fall capacitance from the model file by the \
edge that reaches it, the last stage into the path's load. The sum of the stage delays is the path as a calculator \
of perfect tables would time it, and its error against the chained run is the floor of the table model. The fit's \
share is the calculator's error less the floor's, in points. Not gated; a failed stage run fails its row and the check.";

fn rows_table(rows: &[Row]) -> String {
    let mut table = vec![["path", "edges", "SPICE", "calculator", "floor", "calculator error", "floor error", "fit's share"]
        .map(String::from)
        .to_vec()];
    for row in rows {
        let floor = match &row.stages {
            Ok(_) => ps(row.floor()),
            Err(_) => "failed".into(),
        };
        table.push(vec![
            row.label.clone(),
            row.edges.clone(),
            ps(Some(row.chained.path)),
            ps(row.calculator),
            floor,
            percent(row.calculator_error()),
            percent(row.floor_error()),
            points(row.share()),
        ]);
    }
    report::columns(&table)
}

fn summary_table(summary: &Summary, rows: usize) -> String {
    let line = |name: &str, statistics: &Option<Statistics>, unit: fn(Option<f64>) -> String| match statistics {
        Some(found) => vec![
            name.to_string(),
            unit(Some(found.mean)),
            format!("{} to {}", unit(Some(found.min)), unit(Some(found.max))),
            format!("{} of {rows}", found.count),
        ],
        None => vec![name.to_string(), "-".into(), "-".into(), format!("0 of {rows}")],
    };
    let table = vec![
        ["figure", "mean", "extremes", "rows"].map(String::from).to_vec(),
        line("calculator error", &summary.calculator, percent),
        line("floor error", &summary.floor, percent),
        line("fit's share, points", &summary.share, points),
    ];
    report::columns(&table)
}

/// The rows and their summary, for the short report.
pub fn text(rows: &[Row]) -> String {
    let summary = summary(rows);
    let mut text = format!("{METHOD} Times in ps.\n\n{}\n{}", rows_table(rows), summary_table(&summary, rows.len()));
    let _ = writeln!(text, "\nfailed rows: {}", if summary.failed == 0 { "none".to_string() } else { summary.failed.to_string() });
    for line in failures(rows) {
        let _ = writeln!(text, "  {line}");
    }
    text
}

/// The short report with every stage run, for the long report.
pub fn stage_text(rows: &[Row]) -> String {
    let mut text = text(rows);
    for row in rows {
        let _ = writeln!(text, "\n{}", row.label);
        let Ok(stages) = &row.stages else {
            let _ = writeln!(text, "{}", row.stages.as_ref().err().map_or("", String::as_str));
            continue;
        };
        let mut table = vec![["stage", "arc", "load fF", "slew in", "floor delay", "SPICE delay", "error", "floor slew", "SPICE slew"]
            .map(String::from)
            .to_vec()];
        for (index, stage) in stages.iter().enumerate() {
            let chained = row.chained.delay.get(index).copied();
            table.push(vec![
                (index + 1).to_string(),
                row.arcs[index].clone(),
                format!("{:.3}", row.loads[index] / FF),
                ps(Some(stage.slew_in)),
                ps(Some(stage.delay)),
                ps(chained),
                percent(chained.map(|chained| error(stage.delay, chained))),
                ps(Some(stage.slew_out)),
                ps(row.chained.slew.get(index).copied()),
            ]);
        }
        text.push_str(&report::columns(&table));
    }
    text
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::chain::tests::{link, setting};
    use crate::cell::Edge;
    use crate::check::chain::Link;
    use crate::kit::Kit;
    use crate::spice::batch::{batch, measured, run_folder};

    fn close(value: f64, wanted: f64) -> bool {
        (value - wanted).abs() < 1e-9
    }

    // nand2_1 B>Y with A=1, then nor2_1 A>Y with B=0; input rise
    fn chain() -> Chain {
        Chain {
            links: vec![link("sg13g2_nand2_1", "B", ("A", true), Edge::Rise), link("sg13g2_nor2_1", "A", ("B", false), Edge::Fall)],
            slew: 40e-12,
            load: 8e-15,
            settle: 1e-9,
        }
    }

    fn pins_of(rise: f64, fall: f64) -> Pins {
        Pins::from([
            (("sg13g2_nor2_1".to_string(), "A".to_string()), [rise, fall]),
            (("sg13g2_nand2_1".to_string(), "B".to_string()), [5e-15, 6e-15]),
        ])
    }

    fn made_up_row(delays: &[f64], chained: &[f64], calculator: Option<f64>) -> Row {
        let stages = delays.iter().map(|&delay| StageRun { slew_in: 30e-12, delay, slew_out: 40e-12 }).collect();
        Row {
            label: "made up input rise".into(),
            edges: "rise>rise".into(),
            arcs: delays.iter().map(|_| "inv_1 A>Y, rise>fall".to_string()).collect(),
            loads: delays.iter().map(|_| 3e-15).collect(),
            chained: Measured { delay: chained.to_vec(), slew: chained.iter().map(|_| 40e-12).collect(), path: chained.iter().sum() },
            calculator,
            stages: Ok(stages),
        }
    }

    #[test]
    fn next_pin_by_the_edge_that_reaches_it() {
        // stage 1 falls into nor2_1 A, so its load is the fall capacitance
        let whole = chain();
        for (rise, fall) in [(3e-15, 4e-15), (4e-15, 3e-15)] {
            assert_eq!(loads(&whole, &pins_of(rise, fall)).unwrap(), vec![fall, 8e-15]);
        }
        let mut falling = chain();
        falling.links[0].in_edge = Edge::Fall;
        falling.links[0].out_edge = Edge::Rise;
        falling.links[1].in_edge = Edge::Rise;
        falling.links[1].out_edge = Edge::Fall;
        for (rise, fall) in [(3e-15, 4e-15), (4e-15, 3e-15)] {
            assert_eq!(loads(&falling, &pins_of(rise, fall)).unwrap(), vec![rise, 8e-15]);
        }

        // a pin the model file lacks, and edges that do not meet
        let error = loads(&whole, &Pins::new()).unwrap_err().to_string();
        assert!(error.contains("nor2_1 pin A (stage 2)"), "{error}");
        let mut broken = chain();
        broken.links[1].in_edge = Edge::Rise;
        assert!(loads(&broken, &pins_of(3e-15, 4e-15)).unwrap_err().to_string().contains("stage 2 takes an input rise"));
        assert!(loads(&Chain { links: Vec::new(), ..chain() }, &Pins::new()).is_err());
    }

    #[test]
    fn loads_that_differ_from_the_calculator_fail_the_row() {
        let chained = Measured { delay: vec![20e-12, 30e-12], slew: vec![35e-12, 45e-12], path: 50e-12 };
        let whole = chain();
        let path = |calculator: Vec<f64>| Path { label: "made up input rise".into(), chain: &whole, chained: &chained, calculator: Some((48e-12, calculator)) };
        let pins = pins_of(3e-15, 4e-15);
        assert_eq!(row_of(&path(vec![4e-15, 8e-15]), &pins).stages, Ok(Vec::new()));
        let row = row_of(&path(vec![3e-15, 8e-15]), &pins);
        let reason = row.stages.unwrap_err();
        assert!(reason.contains("stage 1 is loaded by 4.0000 fF here and by 3.0000 fF in the calculator"), "{reason}");
        // the limit of the decimal digits, just inside and just past
        let load = 4e-15;
        assert!(same_loads(&[load * (1.0 + 0.9e-9), 8e-15], &[load, 8e-15]).is_ok());
        assert!(same_loads(&[load * (1.0 + 1.1e-9), 8e-15], &[load, 8e-15]).is_err());
        assert!(same_loads(&[load * (1.0 - 1.1e-9), 8e-15], &[load, 8e-15]).is_err());
        assert!(same_loads(&[load], &[load, 8e-15]).unwrap_err().to_string().contains("1 floor loads against 2"));

        let missing = row_of(&Path { calculator: None, ..path(Vec::new()) }, &Pins::new());
        assert!(missing.stages.unwrap_err().contains("no capacitance of nor2_1 pin A"));
    }

    #[test]
    fn floor_sum_and_error_on_made_up_stages() {
        // floor 30 + 52 = 82 ps against a chained 32 + 48 = 80 ps: +2.5 %; the
        // calculator's 84 ps is +5 %, so the fit's share is 2.5 points
        for (delays, chained) in [([30e-12, 52e-12], [32e-12, 48e-12]), ([52e-12, 30e-12], [48e-12, 32e-12])] {
            let row = made_up_row(&delays, &chained, Some(84e-12));
            assert!(close(row.floor().unwrap() / PS, 82.0), "{:?}", row.floor());
            assert!(close(row.floor_error().unwrap(), 2.5), "{:?}", row.floor_error());
            assert!(close(row.calculator_error().unwrap(), 5.0));
            assert!(close(row.share().unwrap(), 2.5));
        }

        // unequal rows in both orders: the extremes and means do not depend on the order
        let fast = made_up_row(&[20e-12, 70e-12], &[25e-12, 75e-12], Some(95e-12));
        let slow = made_up_row(&[40e-12, 66e-12], &[40e-12, 60e-12], None);
        for rows in [[fast.clone(), slow.clone()], [slow, fast]] {
            let summary = summary(&rows);
            let floor = summary.floor.unwrap();
            assert!(close(floor.min, -10.0) && close(floor.max, 6.0) && close(floor.mean, -2.0), "{floor:?}");
            let calculator = summary.calculator.unwrap();
            assert_eq!(calculator.count, 1);
            assert!(close(calculator.mean, -5.0));
            assert!(close(summary.share.unwrap().mean, 5.0));
            assert_eq!(summary.failed, 0);
        }
    }

    #[test]
    fn a_failed_stage_run_fails_the_row() {
        let mut row = made_up_row(&[], &[20e-12, 30e-12], Some(48e-12));
        row.arcs = vec!["nand2_1 B>Y A=1, rise>fall".into(), "nor2_1 A>Y B=0, fall>rise".into()];
        row.loads = vec![4e-15, 8e-15];
        record(&mut row, 0, 40e-12, Ok(Measured { delay: vec![21e-12], slew: vec![36e-12], path: 21e-12 }));
        record(&mut row, 1, 36e-12, Err(anyhow!("ngspice stopped")));
        let reason = row.stages.clone().unwrap_err();
        assert_eq!(reason, "stage 2 (nor2_1 A>Y B=0, fall>rise) failed: ngspice stopped");
        assert_eq!((row.floor(), row.floor_error(), row.share()), (None, None, None));
        assert!(close(row.calculator_error().unwrap(), -4.0));

        let summary = summary(std::slice::from_ref(&row));
        assert_eq!((summary.failed, summary.floor.is_none()), (1, true));
        let listed = failures(std::slice::from_ref(&row));
        assert_eq!(listed, vec![format!("made up input rise, floor of the table model: {reason}")]);
        let text = text(std::slice::from_ref(&row));
        let line = text.lines().find(|line| line.starts_with("made up input rise")).unwrap();
        assert_eq!(line.split_whitespace().nth(7), Some("failed"), "{text}");
        assert!(text.contains("failed rows: 1\n") && text.contains("ngspice stopped"), "{text}");

        // a later round leaves a failed row alone
        record(&mut row, 1, 36e-12, Ok(Measured { delay: vec![30e-12], slew: vec![40e-12], path: 30e-12 }));
        assert!(row.stages.is_err());
    }

    #[test]
    fn each_stage_takes_the_slew_handed_on() {
        let whole = chain();
        let chained = Measured { delay: vec![20e-12, 30e-12], slew: vec![35e-12, 45e-12], path: 50e-12 };
        let path = Path { label: "made up input rise".into(), chain: &whole, chained: &chained, calculator: None };
        let mut row = row_of(&path, &pins_of(3e-15, 4e-15));
        let first = stage_chain(&row, &whole, 0).unwrap();
        assert_eq!((first.links.len(), first.slew, first.load), (1, 40e-12, 4e-15));
        record(&mut row, 0, 40e-12, Ok(Measured { delay: vec![21e-12], slew: vec![37e-12], path: 21e-12 }));
        let second = stage_chain(&row, &whole, 1).unwrap();
        assert_eq!(second.links, vec![whole.links[1].clone()]);
        assert_eq!((second.slew, second.load, second.settle), (37e-12, 8e-15, 1e-9));
        assert!(stage_chain(&row, &whole, 0).is_err());

        // the request of the second stage drives it at 37 ps
        let request = chain::request(&setting(), &second).unwrap();
        assert!(request.circuit.iter().any(|line| line == "cload n1 0 8.000000e-15"), "{:?}", request.circuit);
    }

    // nand2_1 B>Y, A = 1, input fall and output rise, 60 ps into 5 fF: the
    // engine's floor stage against a deck written here and run by ngspice -b
    #[test]
    fn one_floor_stage_against_ngspice_batch() {
        let kit = Kit::open(crate::kit::KIT).unwrap_or_else(|error| panic!("this test runs the kit's netlists: {error:#}"));
        let corner = crate::kit::corner("tt").unwrap();
        let setting = Setting::of_kit(&kit, corner, &["sg13g2_nand2_1"]).unwrap();
        let stage = Link {
            cell: "sg13g2_nand2_1".into(),
            input: "B".into(),
            output: "Y".into(),
            side: BTreeMap::from([("A".to_string(), true)]),
            in_edge: Edge::Fall,
            out_edge: Edge::Rise,
        };
        let whole = Chain { links: vec![stage], slew: 60e-12, load: 5e-15, settle: 1.5e-9 };
        let chained = Measured { delay: vec![25e-12], slew: vec![50e-12], path: 25e-12 };
        let path = Path { label: "one stage input fall".into(), chain: &whole, chained: &chained, calculator: None };

        let scratch = crate::files::Scratch::new("floor");
        let pool = Pool::for_tests(&scratch.0.join("run"), 1, &kit.spiceinit()).unwrap();
        let rows = run(&pool, &setting, &Pins::new(), &[path]);
        let runs = rows[0].stages.clone().unwrap();
        assert_eq!(pool.runs(), 1);

        // the deck: the kit subcircuit with ports Y A B VDD VSS, the same PWL edge
        let vdd = corner.vdd;
        let th = &setting.thresholds;
        let (fall, rise) = (slot(Edge::Fall), slot(Edge::Rise));
        let (source, span) = setting.source("in", "b", 20e-12, 60e-12, Edge::Fall);
        let ports = &setting.ports["sg13g2_nand2_1"];
        assert_eq!(ports, &["Y", "A", "B", "VDD", "VSS"]);
        let deck = [
            "* floor stage: nand2_1 B>Y, A = 1, input fall into 5 fF".to_string(),
            format!(".lib {} {}", setting.models, corner.section),
            format!(".temp {}", corner.temp),
            ".option method=gear reltol=1e-4".into(),
            format!(".include \"{}\"", setting.netlist.display()),
            format!("vvdd vdd 0 {vdd}"),
            "vvss vss 0 0".into(),
            format!("va a 0 {vdd}"),
            source,
            "x1 y a b vdd vss sg13g2_nand2_1".into(),
            "c1 y 0 5e-15".into(),
            ".control".into(),
            "set num_threads=1".into(),
            format!("tran 0.1p {:e}", 20e-12 + span + 1.5e-9),
            format!("meas tran delay trig v(b) val={} fall=1 targ v(y) val={} rise=1", th.input[fall] * vdd, th.output[rise] * vdd),
            format!("meas tran slew trig v(y) val={} rise=1 targ v(y) val={} rise=1", th.lower[rise] * vdd, th.upper[rise] * vdd),
            ".endc".into(),
            ".end".into(),
        ]
        .join("\n");
        let folder = scratch.0.join("batch");
        run_folder(&folder, &kit).unwrap();
        let output = batch(&folder, "floor", &(deck + "\n")).unwrap();
        let (delay, slew) = (measured(&output, "delay").unwrap(), measured(&output, "slew").unwrap() / th.derate);
        assert!((runs[0].delay - delay).abs() < 0.5e-12, "{:e} s in the engine, {delay:e} s in ngspice -b", runs[0].delay);
        assert!((runs[0].slew_out - slew).abs() < 0.5e-12, "{:e} s in the engine, {slew:e} s in ngspice -b", runs[0].slew_out);
        assert!(delay > 5e-12 && delay < 100e-12, "{delay:e}");
    }
}
