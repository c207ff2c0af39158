// ============================================================================
// sizing.rs    sized paths timed by calculator and chained ngspice
// ============================================================================

use std::fmt::Write as _;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::Edge;
use crate::check::chain::{self, Chain, Measured, Setting};
use crate::check::gate::{error, BOUND};
use crate::fit::report;
use crate::path::delay::{self, short, Library, StageName};
use crate::path::size::{self, Named, Sized, BEST, EFFORT, SMALLEST};
use crate::spice::pool::{Outcome, Pool, Request};

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// The gate of the effort sizing, as the gate table names it.
pub const GATE: &str = "sized path against SPICE";

/// The one flag that a case line may end with.
const BUFFERS: &str = "buffers";

/// The three sizings, in the order of `Sized::names`.
const WAYS: [(usize, &str); 3] = [(EFFORT, "effort"), (SMALLEST, "smallest"), (BEST, "best")];

// ----------------------------------------------------------------------------
// Cases file
// ----------------------------------------------------------------------------

/// One line of the sizing file: `NAME SLEW LOAD STAGE... [buffers]`.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub line: usize,
    pub name: String,
    pub slew: f64,
    pub load: f64,
    pub names: Vec<Named>,
    pub buffers: bool,
}

impl Case {
    pub fn path(&self) -> String {
        self.names.iter().map(Named::label).collect::<Vec<_>>().join(" ")
    }
}

/// The head of one case line, shared by the paths and sizing files: its line
/// number, name, slew and load, and the words after them.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub line: usize,
    pub name: String,
    pub slew: f64,
    pub load: f64,
    pub rest: Vec<String>,
}

/// Every line of a case file that is not blank or a comment, each with at
/// least one word after its load. `form` shows a line in the error.
pub fn case_lines(text: &str, source: &str, form: &str) -> Result<Vec<Line>> {
    let mut lines: Vec<Line> = Vec::new();
    for (number, line) in (1..).zip(text.lines()) {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let at = || format!("{source} line {number}");
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 4 {
            bail!("{}: '{line}' is not {form}", at());
        }
        let name = words[0].to_string();
        if !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
            bail!("{}: name '{name}' may hold only letters, digits, '_' and '-'", at());
        }
        if let Some(earlier) = lines.iter().find(|found| found.name == name) {
            bail!("{}: name {name} was given on line {} already", at(), earlier.line);
        }
        let slew = delay::parse_time(words[1]).with_context(|| format!("{}: slew", at()))?;
        let load = delay::parse_load(words[2]).with_context(|| format!("{}: load", at()))?;
        lines.push(Line { line: number, name, slew, load, rest: words[3..].iter().map(|word| word.to_string()).collect() });
    }
    if lines.is_empty() {
        bail!("{source} holds no case");
    }
    Ok(lines)
}

pub fn parse_cases(text: &str, source: &str) -> Result<Vec<Case>> {
    let form = "NAME SLEW LOAD STAGE... [buffers], such as 'nand_inv 40ps 120fF inv_1:A>Y nand2:B>Y inv:A>Y'";
    let mut cases = Vec::new();
    for Line { line, name, slew, load, rest } in case_lines(text, source, form)? {
        let at = || format!("{source} line {line}");

        // trailing words without a pin arc are flags
        let mut stages = rest.as_slice();
        let mut buffers = false;
        while let Some((last, others)) = stages.split_last() {
            if last.contains(':') {
                break;
            }
            if last != BUFFERS {
                bail!("{}: '{last}' is neither a stage such as inv:A>Y nor the flag {BUFFERS}", at());
            }
            if buffers {
                bail!("{}: the flag {BUFFERS} is given twice", at());
            }
            buffers = true;
            stages = others;
        }
        if stages.is_empty() {
            bail!("{}: the case has no stages", at());
        }
        let names = size::parse_path(&stages.join(" ")).with_context(at)?;
        cases.push(Case { line, name, slew, load, names, buffers });
    }
    Ok(cases)
}

// ----------------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------------

/// One sizing on one input edge: the calculator's delay, the chain at its
/// side states and, once run, the chained figures.
#[derive(Clone, Debug)]
pub struct Leg {
    pub edge: Edge,
    pub calculator: f64,
    pub chain: Chain,
    pub spice: Option<Measured>,
}

/// One of the three sizings of a case, rise first, then fall.
#[derive(Clone, Debug)]
pub struct Way {
    pub names: Vec<StageName>,
    pub legs: Vec<Leg>,
}

/// A case sized at the corner: the path that was sized and its three sizings.
#[derive(Clone, Debug)]
pub struct Planned {
    pub sized: Sized,
    /// Inverters that --buffers appended.
    pub appended: usize,
    pub ways: Vec<Way>,
}

/// A case with its sizing, or the reason it failed.
#[derive(Clone, Debug)]
pub struct Sizing {
    pub case: Case,
    pub outcome: std::result::Result<Planned, String>,
}

fn plan_case(library: &Library, kit: &[String], case: &Case) -> Result<Planned> {
    let outcome = size::outcome(library, &case.names, case.slew, case.load, case.buffers, kit)?;
    let sized = match (outcome.last(), &outcome.given) {
        (Some(sized), _) => sized.clone(),
        (None, Err(reason)) => bail!("{reason}"),
        (None, Ok(_)) => bail!("the sizing gave no path"),
    };
    let appended = if outcome.buffered.is_some() { outcome.appended } else { 0 };
    let mut ways = Vec::new();
    for (index, name) in WAYS {
        let names = sized.names[index].clone();
        let stages = delay::stages(library, &names, &[]).with_context(|| format!("the {name} sizing"))?;
        let mut legs = Vec::new();
        for edge in Edge::BOTH {
            let at = || format!("the {name} sizing, input {}", edge.name());
            let timing = delay::time(&stages, edge, case.slew, case.load).with_context(at)?;
            let chain = chain::of_path(&stages, &timing, case.slew, case.load).with_context(at)?;
            legs.push(Leg { edge, calculator: timing.delay(), chain, spice: None });
        }
        ways.push(Way { names, legs });
    }
    Ok(Planned { sized, appended, ways })
}

/// Every case sized and timed by the calculator; a case that cannot be sized
/// keeps the reason.
pub fn plan(library: &Library, kit: &[String], cases: &[Case]) -> Vec<Sizing> {
    cases
        .iter()
        .map(|case| Sizing {
            case: case.clone(),
            outcome: plan_case(library, kit, case).map_err(|reason| format!("not sized at {}: {reason:#}", library.corner)),
        })
        .collect()
}

/// The cells of every sized path, for the decks' port orders.
pub fn cells(sizings: &[Sizing]) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for planned in sizings.iter().filter_map(|sizing| sizing.outcome.as_ref().ok()) {
        for name in planned.ways.iter().flat_map(|way| &way.names) {
            if !found.contains(&name.cell) {
                found.push(name.cell.clone());
            }
        }
    }
    found
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

fn leg_label(way: usize, edge: Edge) -> String {
    format!("the {} sizing, input {}", WAYS[way].1, edge.name())
}

/// One chained run a sizing and input edge. A run that fails, or that
/// cannot be written, fails its case with the reason.
pub fn run(pool: &Pool, setting: &Setting, sizings: &mut [Sizing]) {
    let mut planned: Vec<(usize, usize, usize)> = Vec::new();
    let mut requests: Vec<Request> = Vec::new();
    for (at, sizing) in sizings.iter_mut().enumerate() {
        let Ok(case) = &sizing.outcome else { continue };
        let mut written = Vec::new();
        let mut refused = None;
        for (way, own) in case.ways.iter().enumerate() {
            for (leg, found) in own.legs.iter().enumerate() {
                match chain::request(setting, &found.chain) {
                    Ok(request) => written.push(((at, way, leg), request)),
                    Err(reason) => refused = refused.or(Some(format!("{}: {reason:#}", leg_label(way, found.edge)))),
                }
            }
        }
        match refused {
            Some(reason) => sizing.outcome = Err(reason),
            None => {
                for (place, request) in written {
                    planned.push(place);
                    requests.push(request);
                }
            }
        }
    }

    let outcomes: Vec<Outcome> = pool.run(&requests, "sizing");
    record(setting, sizings, &planned, outcomes);
}

/// The chained figures of each run put in their place; a failed run or a
/// missing result fails its case with the reason.
fn record(setting: &Setting, sizings: &mut [Sizing], planned: &[(usize, usize, usize)], outcomes: Vec<Outcome>) {
    if outcomes.len() != planned.len() {
        for &(at, _, _) in planned {
            sizings[at].outcome = Err(format!("{} chained runs came back of {}", outcomes.len(), planned.len()));
        }
        return;
    }
    for (&(at, way, leg), outcome) in planned.iter().zip(outcomes) {
        let Ok(case) = &mut sizings[at].outcome else { continue };
        let found = &mut case.ways[way].legs[leg];
        let measured = outcome.map_err(|reason| anyhow!("{reason}")).and_then(|values| chain::decode(&values, setting, &found.chain));
        match measured {
            Ok(measured) => found.spice = Some(measured),
            Err(reason) => {
                let label = leg_label(way, found.edge);
                sizings[at].outcome = Err(format!("{label}: chained run failed: {reason:#}"));
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------

/// Calculator and SPICE delays of the three sizings on one input edge, in
/// the order of `Sized::names`. Seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub calculator: [f64; 3],
    pub spice: [f64; 3],
}

impl Figures {
    /// The effort sizing's calculator error against SPICE, percent.
    pub fn error(&self) -> f64 {
        error(self.calculator[EFFORT], self.spice[EFFORT])
    }

    /// The effort sizing less the best in SPICE.
    pub fn gap(&self) -> f64 {
        self.spice[EFFORT] - self.spice[BEST]
    }

    /// The gap in percent of the best in SPICE.
    pub fn gap_percent(&self) -> f64 {
        error(self.spice[EFFORT], self.spice[BEST])
    }

    /// Calculator and SPICE of each sizing side by side, the effort error and the gap.
    pub fn cells(&self) -> Vec<String> {
        let mut row = Vec::new();
        for (way, _) in WAYS {
            row.push(ps(self.calculator[way]));
            row.push(ps(self.spice[way]));
            if way == EFFORT {
                row.push(percent(self.error()));
            }
        }
        row.push(format!("{:+.2}", self.gap() / PS));
        row.push(percent(self.gap_percent()));
        row
    }
}

impl Planned {
    /// The figures of the input edge at `leg`, once every sizing has run.
    pub fn figures(&self, leg: usize) -> Option<Figures> {
        let mut figures = Figures { calculator: [0.0; 3], spice: [0.0; 3] };
        for (way, own) in self.ways.iter().enumerate() {
            let found = own.legs.get(leg)?;
            figures.calculator[way] = found.calculator;
            figures.spice[way] = found.spice.as_ref()?.path;
        }
        Some(figures)
    }

}

impl Leg {
    /// `rise>fall`, the input edge and the output edge of the chain.
    fn edges(&self) -> String {
        match (self.chain.links.first(), self.chain.links.last()) {
            (Some(first), Some(last)) => format!("{}>{}", first.in_edge.name(), last.out_edge.name()),
            _ => "-".into(),
        }
    }
}

/// The gated figure of one case and input edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Gated {
    pub path: String,
    pub value: f64,
    pub reference: f64,
}

/// The effort sizing's calculator against SPICE, each case and input edge.
pub fn gated(sizings: &[Sizing]) -> Vec<Gated> {
    let mut found = Vec::new();
    for sizing in sizings {
        let Ok(planned) = &sizing.outcome else { continue };
        for (leg, found_leg) in planned.ways[EFFORT].legs.iter().enumerate() {
            if let Some(figures) = planned.figures(leg) {
                found.push(Gated {
                    path: format!("{} input {}", sizing.case.name, found_leg.edge.name()),
                    value: figures.calculator[EFFORT],
                    reference: figures.spice[EFFORT],
                });
            }
        }
    }
    found
}

/// The reason of every case that was not sized or whose runs failed.
pub fn failures(sizings: &[Sizing], source: &str) -> Vec<String> {
    sizings
        .iter()
        .filter_map(|sizing| {
            let reason = sizing.outcome.as_ref().err()?;
            Some(format!("{} ({source} line {}), sizing: {reason}", sizing.case.name, sizing.case.line))
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

fn ps(value: f64) -> String {
    format!("{:.2}", value / PS)
}

fn percent(value: f64) -> String {
    format!("{value:+.2} %")
}

const METHOD: &str = "Each case is sized as walef size sizes it, on the check's own model file (with --buffers where \
the line says buffers): the effort sizing, the smallest sizes that the domain allows and the best of every \
combination of sizes by the calculator. Each of the three paths is timed by the calculator on both input edges \
and run once in walef's engine on the chained kit netlists at the calculator's side states. The effort sizing is \
gated against SPICE within the specification's 10 %; the smallest and best paths and the gap of the effort \
sizing to the best in SPICE are reported and not gated. A case that cannot be sized at the corner, or whose \
chained run fails, fails the check.";

/// The three sizings side by side, a row a case and input edge.
fn side_table(sizings: &[Sizing]) -> String {
    let mut rows = vec![[
        "case", "effort edges", "effort calc", "effort SPICE", "error", "smallest calc", "smallest SPICE", "best calc", "best SPICE",
        "gap to best", "gap",
    ]
    .map(String::from)
    .to_vec()];
    for sizing in sizings {
        let Ok(planned) = &sizing.outcome else {
            rows.push(vec![sizing.case.name.clone(), "failed".into()]);
            continue;
        };
        for (leg, own) in planned.ways[EFFORT].legs.iter().enumerate() {
            let mut row = vec![format!("{} input {}", sizing.case.name, own.edge.name()), own.edges()];
            match planned.figures(leg) {
                Some(figures) => row.extend(figures.cells()),
                None => row.push("not run".into()),
            }
            rows.push(row);
        }
    }
    report::columns(&rows)
}

fn failed_lines(sizings: &[Sizing], source: &str) -> String {
    let lines = failures(sizings, source);
    let mut text = format!("failed cases: {}\n", if lines.is_empty() { "none".to_string() } else { lines.len().to_string() });
    for line in lines {
        let _ = writeln!(text, "  {line}");
    }
    text
}

/// The side-by-side table for the short report.
pub fn text(sizings: &[Sizing], source: &str) -> String {
    format!(
        "Cases of {source}. The gap to the best is the effort sizing less the best in SPICE, in ps and in percent of the best. Times in ps.\n\n{}\n{}",
        side_table(sizings),
        failed_lines(sizings, source)
    )
}

/// Every stage's cell in the three sizings beside the effort sizing's figures.
fn stage_table(planned: &Planned) -> String {
    let mut rows = vec![["stage", "arc", "sized", "ideal C_in fF", "effort C_in fF", "effort load fF", "effort h", "effort", "smallest", "best"]
        .map(String::from)
        .to_vec()];
    for (index, stage) in planned.sized.stages.iter().enumerate() {
        let cell = |way: usize| planned.ways[way].names.get(index).map_or("-", |name| short(&name.cell)).to_string();
        rows.push(vec![
            stage.stage.to_string(),
            stage.label.clone(),
            if stage.free { "free".into() } else { "fixed".into() },
            format!("{:.3}", stage.ideal_c_in_ff),
            format!("{:.3}", stage.c_in_ff),
            format!("{:.3}", stage.load_ff),
            format!("{:.3}", stage.h),
            cell(EFFORT),
            cell(SMALLEST),
            cell(BEST),
        ]);
    }
    report::columns(&rows)
}

/// Each sizing on each input edge with its calculator error against SPICE.
fn figure_table(planned: &Planned) -> String {
    let mut rows = vec![["sizing", "input", "edges", "calculator", "SPICE", "error", "gate"].map(String::from).to_vec()];
    for (way, name) in WAYS {
        for own in &planned.ways[way].legs {
            let spice = own.spice.as_ref().map(|measured| measured.path);
            rows.push(vec![
                name.to_string(),
                own.edge.name().to_string(),
                own.edges(),
                ps(own.calculator),
                spice.map_or_else(|| "-".into(), ps),
                spice.map_or_else(|| "-".into(), |spice| percent(error(own.calculator, spice))),
                if way == EFFORT { format!("{BOUND} %") } else { "not gated".into() },
            ]);
        }
    }
    report::columns(&rows)
}

/// The long report: the method, the table, then every case stage by stage.
pub fn stage_text(sizings: &[Sizing], source: &str) -> String {
    let mut text = format!("{METHOD} Times in ps.\n\n{}", text(sizings, source));
    for sizing in sizings {
        let case = &sizing.case;
        let _ = writeln!(
            text,
            "\n{} ({source} line {}), input slew {} ps, load {:.3} fF{}\ngiven: {}",
            case.name,
            case.line,
            ps(case.slew),
            case.load / FF,
            if case.buffers { ", buffers" } else { "" },
            case.path()
        );
        let planned = match &sizing.outcome {
            Ok(planned) => planned,
            Err(reason) => {
                let _ = writeln!(text, "failed: {reason}");
                continue;
            }
        };
        if planned.appended > 0 {
            let _ = writeln!(text, "path sized: {} ({} inverters appended)\n", planned.sized.path, planned.appended);
        } else {
            let _ = writeln!(text, "path sized: {}\n", planned.sized.path);
        }
        text.push_str(&stage_table(planned));
        for note in planned.sized.stretches.iter().flat_map(|stretch| &stretch.notes) {
            let _ = writeln!(text, "{note}");
        }
        let _ = writeln!(text);
        for (way, name) in WAYS {
            let _ = writeln!(text, "{name}: {}", size::names_text(&planned.ways[way].names));
        }
        let _ = writeln!(text);
        text.push_str(&figure_table(planned));
        for leg in 0..planned.ways[EFFORT].legs.len() {
            if let Some(figures) = planned.figures(leg) {
                let edge = planned.ways[EFFORT].legs[leg].edge;
                let _ = writeln!(
                    text,
                    "input {}: the effort sizing lies {:+.2} ps ({}) from the best in SPICE",
                    edge.name(),
                    figures.gap() / PS,
                    percent(figures.gap_percent())
                );
            }
        }
    }
    text
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::path::delay::tests::{inverter, nand2};

    const CASES: &str = "\
# name   slew  load    stages
first    40ps  120fF   inv_1:A>Y nand2:B>Y inv:A>Y

second   0.1ns 0.2pF   inv_1:A>Y inv:A>Y  buffers   # a comment
";

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    fn close(value: f64, wanted: f64) -> bool {
        (value - wanted).abs() < 1e-9
    }

    #[test]
    fn sizing_file_is_read() {
        let cases = parse_cases(CASES, "sizing.txt").unwrap();
        assert_eq!(cases.len(), 2);
        assert_eq!((cases[0].line, cases[0].name.as_str(), cases[0].buffers), (2, "first", false));
        assert_eq!(cases[0].path(), "inv_1:A>Y nand2:B>Y inv:A>Y");
        assert_eq!(cases[0].names.iter().map(|name| name.sized).collect::<Vec<_>>(), vec![true, false, false]);
        assert_eq!((cases[1].line, cases[1].buffers), (4, true));
        assert_eq!(cases[1].path(), "inv_1:A>Y inv:A>Y");
        assert!(close(cases[1].slew / PS, 100.0) && close(cases[1].load / FF, 200.0));
    }

    #[test]
    fn garbled_sizing_files_fail_naming_the_line() {
        let garbled = message(parse_cases("first 40ps 120fF\n", "sizing.txt"));
        assert!(garbled.contains("sizing.txt line 1") && garbled.contains("NAME SLEW LOAD STAGE"), "{garbled}");
        let flag = message(parse_cases("# head\nfirst 40ps 120fF inv_1:A>Y inv:A>Y buffer\n", "sizing.txt"));
        assert!(flag.contains("sizing.txt line 2") && flag.contains("'buffer' is neither a stage"), "{flag}");
        let twice = message(parse_cases("first 40ps 120fF inv_1:A>Y inv:A>Y buffers buffers\n", "sizing.txt"));
        assert!(twice.contains("line 1") && twice.contains("given twice"), "{twice}");
        let load = message(parse_cases("first 40ps 120 inv_1:A>Y inv:A>Y\n", "sizing.txt"));
        assert!(load.contains("sizing.txt line 1: load") && load.contains("'120'"), "{load}");
        let slew = message(parse_cases("first -40ps 120fF inv_1:A>Y inv:A>Y\n", "sizing.txt"));
        assert!(slew.contains("line 1: slew"), "{slew}");
        let stage = message(parse_cases("first 40ps 120fF inv_1:A>Y inv:A-Y\n", "sizing.txt"));
        assert!(stage.contains("line 1") && stage.contains("stage 2"), "{stage}");
        let alone = message(parse_cases("first 40ps 120fF buffers\n", "sizing.txt"));
        assert!(alone.contains("line 1") && alone.contains("no stages"), "{alone}");
        let again = message(parse_cases("first 40ps 120fF inv_1:A>Y\nfirst 40ps 120fF inv_1:A>Y\n", "sizing.txt"));
        assert!(again.contains("line 2") && again.contains("line 1 already"), "{again}");
        assert!(message(parse_cases("# nothing\n\n", "sizing.txt")).contains("holds no case"));
    }

    // effort 110 ps against 100 ps in SPICE, +10 %; best 96 ps in SPICE, so
    // the effort sizing lies 4 ps, 4 / 96 = 4.17 %, above it
    #[test]
    fn side_by_side_figures_on_made_up_delays() {
        let figures = Figures { calculator: [110e-12, 130e-12, 105e-12], spice: [100e-12, 125e-12, 96e-12] };
        assert!(close(figures.error(), 10.0));
        assert!(close(figures.gap() / PS, 4.0));
        assert!(close(figures.gap_percent(), 100.0 * 4.0 / 96.0));
        let row = ["110.00", "100.00", "+10.00 %", "130.00", "125.00", "105.00", "96.00", "+4.00", "+4.17 %"];
        assert_eq!(figures.cells(), row.map(String::from).to_vec());

        // the best by the calculator may be slower in SPICE: the gap turns negative
        let swapped = Figures { calculator: [105e-12, 130e-12, 110e-12], spice: [96e-12, 125e-12, 100e-12] };
        assert!(close(swapped.gap() / PS, -4.0));
        assert!(close(swapped.gap_percent(), -4.0));
        assert!(close(swapped.error(), 100.0 * 9.0 / 96.0));
        assert_eq!(swapped.cells()[7..], ["-4.00", "-4.00 %"].map(String::from));
    }

    #[test]
    fn cases_that_cannot_be_sized_fail_with_the_reason() {
        let library = Library::new("tt", vec![inverter(), nand2()]).unwrap();
        let kit: Vec<String> = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_nor2_2"].map(String::from).to_vec();
        let text = "\
slow  500ps  8fF  inv_1:A>Y nand2:A>Y
nor   40ps   8fF  inv_1:A>Y nor2:A>Y
none  40ps   8fF  inv_1:A>Y xor2:A>Y
";
        let cases = parse_cases(text, "sizing.txt").unwrap();
        let sizings = plan(&library, &kit, &cases);
        let reasons: Vec<&str> = sizings.iter().map(|sizing| sizing.outcome.as_ref().unwrap_err().as_str()).collect();
        assert!(reasons[0].starts_with("not sized at tt: input slew 500.00 ps lies outside the tt domain's 10.00 ps to 400.00 ps"), "{}", reasons[0]);
        assert!(reasons[1].contains("stage 2 (nor2:A>Y): no size of family nor2 is fitted at tt (the kit has nor2_1, nor2_2)"), "{}", reasons[1]);
        assert!(reasons[2].contains("the kit has no family xor2"), "{}", reasons[2]);

        // each is a failure of the check, and none is gated
        let listed = failures(&sizings, "sizing.txt");
        assert_eq!(listed.len(), 3);
        assert!(listed[1].starts_with("nor (sizing.txt line 2), sizing: not sized at tt:"), "{}", listed[1]);
        assert!(gated(&sizings).is_empty() && cells(&sizings).is_empty());
        let summary = text_of(&sizings);
        assert!(summary.contains("failed cases: 3") && summary.contains("no size of family nor2"), "{summary}");
    }

    #[test]
    fn a_failed_chained_run_fails_its_case() {
        let library = Library::new("tt", vec![inverter()]).unwrap();
        let kit = vec!["sg13g2_inv_1".to_string()];
        let cases = parse_cases("twice 40ps 8fF inv_1:A>Y inv_1:A>Y\nonce 40ps 4fF inv_1:A>Y\n", "sizing.txt").unwrap();
        let mut sizings = plan(&library, &kit, &cases);
        assert!(sizings.iter().all(|sizing| sizing.outcome.is_ok()));
        let setting = crate::check::chain::tests::setting();
        // the first case's effort sizing on a rising input fails; the second case's runs never came back
        let planned = vec![(0, EFFORT, 0)];
        record(&setting, &mut sizings, &planned, vec![Err("ngspice stopped".into())]);
        let reason = sizings[0].outcome.as_ref().unwrap_err();
        assert_eq!(reason, "the effort sizing, input rise: chained run failed: ngspice stopped");
        assert!(sizings[1].outcome.is_ok());
        assert!(gated(&sizings).is_empty());
        let listed = failures(&sizings, "sizing.txt");
        assert_eq!(listed, vec![format!("twice (sizing.txt line 1), sizing: {reason}")]);

        // fewer results than runs fail every case that was run
        let mut sizings = plan(&library, &kit, &cases);
        record(&setting, &mut sizings, &[(0, EFFORT, 0), (1, EFFORT, 0)], vec![Err("ngspice stopped".into())]);
        assert!(sizings.iter().all(|sizing| sizing.outcome.as_ref().unwrap_err() == "1 chained runs came back of 2"));
        assert_eq!(failures(&sizings, "sizing.txt").len(), 2);
    }

    fn text_of(sizings: &[Sizing]) -> String {
        text(sizings, "sizing.txt")
    }
}
