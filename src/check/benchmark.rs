// ============================================================================
// benchmark.rs    in-process runs against ngspice -b per deck
// ============================================================================

use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{Arc, Domain, Edge, Grid};
use crate::check::crosscheck;
use crate::files;
use crate::fit::bench::{ArcRun, Bench, Charge};
use crate::fit::characterise::{self, MAX_AXIS};
use crate::kit::{self, Kit};
use crate::spice::batch;
use crate::spice::pool::{Pool, Request};
use crate::spice::wave::Waves;

const WAVES: &str = "waves";

// ----------------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------------

/// The fit's starting lattice over a domain: grid points, then the arithmetic
/// midpoints of every interval. Pairs of (slew, h).
fn lattice_points(domain: &Domain, size: usize) -> Vec<(f64, f64)> {
    let grid = Grid {
        slew: crate::fit::forms::geometric(domain.slew_min, domain.slew_max, size),
        h: crate::fit::forms::geometric(domain.h_min, domain.h_max, size),
    };
    characterise::lattice_points(&grid, &[]).into_iter().map(|(_, slew, h)| (slew, h)).collect()
}

// ----------------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------------

/// A standalone deck of one arc run: the bench circuit with the run's values
/// fixed, the request's own stop and tran, and its saved vectors written out by wrdata.
/// wrdata writes 9 digits unless numdgt is raised, so it is raised to 15.
fn point_deck(bench: &Bench, request: &Request, name: &str) -> Result<String> {
    let mut control = vec![format!("save {}", request.save.join(" "))];
    control.extend(request.stop.iter().map(|condition| format!("stop when {condition}")));
    control.extend([
        request.analysis.clone(),
        "set numdgt=15".into(),
        "set wr_singlescale".into(),
        "set wr_vecnames".into(),
        format!("wrdata {name}.{WAVES} {}", request.save.join(" ")),
    ]);
    batch::standalone(&bench.deck(), &request.alter, &control)
}

/// A wrdata file written with wr_singlescale and wr_vecnames: a line of names, then rows.
fn parse_wrdata(text: &str) -> Result<Waves> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let names: Vec<String> = lines
        .next()
        .ok_or_else(|| anyhow!("the wrdata file is empty"))?
        .split_whitespace()
        .map(str::to_string)
        .collect();
    if names.len() < 2 {
        bail!("the wrdata file names {} vectors, not a scale and at least one more", names.len());
    }
    let mut data = vec![Vec::new(); names.len()];
    for (index, line) in lines.enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != names.len() {
            bail!("wrdata row {} has {} values, not {}", index + 1, words.len(), names.len());
        }
        for (column, word) in data.iter_mut().zip(words) {
            let value: f64 = word.parse().map_err(|_| anyhow!("wrdata row {}: {word:?} is not a number", index + 1))?;
            if !value.is_finite() {
                bail!("wrdata row {}: {word} is not finite", index + 1);
            }
            column.push(value);
        }
    }
    if data[0].is_empty() {
        bail!("the wrdata file holds no rows");
    }
    Ok(Waves::new(names, data))
}

fn measure_deck(folder: &Path, name: &str, bench: &Bench, arc: &Arc, edge: Edge, slew: f64, request: &Request) -> Result<ArcRun> {
    batch::batch_file(folder, name)?;
    let path = folder.join(format!("{name}.{WAVES}"));
    let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let waves = parse_wrdata(&text).with_context(|| format!("{}", path.display()))?;
    let values = request.measures.iter().map(|measure| waves.measure(measure)).collect::<Result<Vec<f64>>>()?;
    bench.decode_arc(arc, edge, Charge::Skipped, slew, &values)
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// The runs of each point, one an input edge and in the order made, as one.
fn points(runs: Vec<ArcRun>) -> Result<Vec<ArcRun>> {
    if runs.len() % 2 != 0 {
        bail!("{} runs are not whole points of two runs", runs.len());
    }
    let mut runs = runs.into_iter();
    let mut merged = Vec::new();
    while let (Some(first), Some(second)) = (runs.next(), runs.next()) {
        merged.push(first.merge(second)?);
    }
    Ok(merged)
}

/// Largest difference of delay and of output slew between two lists of points, seconds.
fn largest_differences(first: &[ArcRun], second: &[ArcRun]) -> Result<(f64, f64)> {
    if first.len() != second.len() {
        bail!("{} runs against {}", first.len(), second.len());
    }
    let (mut delay, mut slew) = (0.0_f64, 0.0_f64);
    for (index, (one, other)) in first.iter().zip(second).enumerate() {
        for edge in Edge::BOTH {
            let pick = |run: &ArcRun, delays: bool| {
                let values = if delays { &run.delay } else { &run.out_slew };
                values.get(&edge).copied().ok_or_else(|| anyhow!("run {index} has no {} value", edge.name()))
            };
            delay = delay.max((pick(one, true)? - pick(other, true)?).abs());
            slew = slew.max((pick(one, false)? - pick(other, false)?).abs());
        }
    }
    Ok((delay, slew))
}

struct Timing {
    method: &'static str,
    runs: usize,
    seconds: f64,
}

impl Timing {
    fn rate(&self) -> f64 {
        self.runs as f64 / self.seconds
    }
}

fn report(cell: &str, corner: &str, lattice: usize, timings: &[Timing; 2], cores: usize, differences: (f64, f64)) -> String {
    let ratio = timings[0].rate() / timings[1].rate();
    let mut text = format!("# walef benchmark: {cell} at {corner}\n\n## 1. Method\n\n");
    let _ = write!(
        text,
        "The same arc runs of {cell} were made two ways. The points are the fit lattice of {lattice} points an axis \
         over the domain of the cell's fit file, grid points and arithmetic midpoints, two transients each (one an input edge from its DC state). In process, \
         one walef worker loads the bench circuit once and changes it by alterparam and reset, and the time runs from \
         the start of the pool run to its end. Per deck, every run has its own deck with its values fixed, run by \
         `ngspice -b` one after the other, so the time includes every process start and model load. Both methods \
         measure with the same crossing and integral code.\n\n\
         ## 2. Speed\n\n\
         The table gives the time of each method on a machine of {cores} cores.\n\n\
         | method | runs | seconds | runs per second |\n\
         |---|---|---|---|\n"
    );
    for timing in timings {
        let _ = writeln!(text, "| {} | {} | {:.2} | {:.2} |", timing.method, timing.runs, timing.seconds, timing.rate());
    }
    let _ = write!(
        text,
        "\nThe in-process engine made {ratio:.2} times as many runs per second.\n\n\
         ## 3. Agreement\n\n\
         The table gives the largest difference between the two methods over every point and both output edges.\n\n\
         | quantity | largest difference (ps) |\n\
         |---|---|\n\
         | delay | {:.3e} |\n\
         | output slew | {:.3e} |\n",
        differences.0 * 1e12,
        differences.1 * 1e12
    );
    text
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

pub fn run(kit_name: &str, build: &Path, cell: &str, corner_name: &str, lattice: usize) -> Result<()> {
    if !(2..=MAX_AXIS).contains(&lattice) {
        bail!("--lattice {lattice}: a lattice has 2 to {MAX_AXIS} points an axis");
    }
    let kit = Kit::open(kit_name)?;
    let corner = kit::corner(corner_name)?;
    let corner_folder = build.join(corner.name);
    crate::cell::require_done(&corner_folder)?;
    let fit = crate::cell::read_fit(&corner_folder, cell)?;
    let mut bench = crosscheck::bench_of(&kit, corner, &fit)?;
    bench.fit_settle(fit.domain.slew_max);

    let folder = build.join("benchmark");
    let report_path = folder.join("benchmark.md");
    let decks = folder.join("decks");
    fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    files::remove(&report_path)?;
    if decks.exists() {
        fs::remove_dir_all(&decks).with_context(|| format!("cannot remove {}", decks.display()))?;
    }

    // points
    let mut jobs = Vec::new();
    for arc in &fit.arcs {
        for (slew, h) in lattice_points(&fit.domain, lattice) {
            for edge in Edge::BOTH {
                jobs.push((&arc.arc, edge, slew, bench.arc_request(&arc.arc, slew, h * arc.c_in, edge, Charge::Skipped)?));
            }
        }
    }
    let requests: Vec<Request> = jobs.iter().map(|(_, _, _, request)| request.clone()).collect();
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    eprintln!("walef: benchmark: {} points of {cell} at {}", jobs.len(), corner.name);

    // in process
    let pool = Pool::new(&folder.join("run"), 1, &kit.spiceinit())?;
    let start = Instant::now();
    let outcomes = pool.run(&requests, "benchmark, in process");
    let in_process_seconds = start.elapsed().as_secs_f64();
    let in_process = jobs
        .iter()
        .zip(outcomes)
        .enumerate()
        .map(|(index, ((arc, edge, slew, _), outcome))| {
            outcome
                .map_err(|reason| anyhow!(reason))
                .and_then(|values| bench.decode_arc(arc, *edge, Charge::Skipped, *slew, &values))
                .with_context(|| format!("in-process point {index}"))
        })
        .collect::<Result<Vec<ArcRun>>>()?;

    // per deck
    batch::run_folder(&decks, &kit)?;
    let mut names = Vec::new();
    for (index, (_, _, _, request)) in jobs.iter().enumerate() {
        let name = format!("point-{index:04}");
        let deck = point_deck(&bench, request, &name)?;
        let path = decks.join(format!("{name}.sp"));
        fs::write(&path, deck).with_context(|| format!("cannot write {}", path.display()))?;
        names.push(name);
    }
    let start = Instant::now();
    let mut per_deck = Vec::new();
    for (name, (arc, edge, slew, request)) in names.iter().zip(&jobs) {
        let run = measure_deck(&decks, name, &bench, arc, *edge, *slew, request).with_context(|| format!("deck {name}"))?;
        per_deck.push(run);
    }
    let per_deck_seconds = start.elapsed().as_secs_f64();

    // report
    let timings = [
        Timing { method: "in process, 1 worker", runs: in_process.len(), seconds: in_process_seconds },
        Timing { method: "ngspice -b per deck", runs: per_deck.len(), seconds: per_deck_seconds },
    ];
    let differences = largest_differences(&points(in_process)?, &points(per_deck)?)?;
    for timing in &timings {
        println!("{:<22} {:>5} points {:>9.2} s {:>9.2} points/s", timing.method, timing.runs, timing.seconds, timing.rate());
    }
    println!("speed ratio            {:.2}", timings[0].rate() / timings[1].rate());
    println!("cores                  {cores}");
    println!("largest difference     delay {:.3e} ps, slew {:.3e} ps", differences.0 * 1e12, differences.1 * 1e12);
    files::write(&report_path, &report(cell, corner.name, lattice, &timings, cores, differences))?;
    eprintln!("walef: wrote {}", report_path.display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    #[test]
    fn reads_wrdata() {
        let text = " time            v(a)            v(y)            i(va)          \n \
                    0.00000000e+00  0.00000000e+00  1.19999996e+00  1.84563854e-11 \n \
                    1.00000000e-12  6.00000000e-01  1.10000000e+00 -2.00000000e-06 \n \
                    2.00000000e-12  1.20000000e+00  6.00000000e-01 -1.00000000e-06 \n";
        let waves = parse_wrdata(text).unwrap();
        assert_eq!(waves.time().unwrap(), &[0.0, 1e-12, 2e-12]);
        assert_eq!(waves.get("v(y)").unwrap(), &[1.19999996, 1.1, 0.6]);
        assert_eq!(waves.get("i(va)").unwrap()[1], -2e-6);
    }

    fn failure(text: &str) -> String {
        match parse_wrdata(text) {
            Ok(_) => panic!("{text:?} was read"),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn rejects_bad_wrdata() {
        let header = " time  v(a)  v(y)\n";
        let short = format!("{header} 0.0 0.0 1.2\n 1e-12 0.6\n");
        assert!(failure(&short).contains("row 2 has 2 values"));
        let garbled = format!("{header} 0.0 0.0 1.2\n 1e-12 0.6 1.1O\n");
        assert!(failure(&garbled).contains("not a number"));
        let nan = format!("{header} 0.0 0.0 nan\n");
        assert!(failure(&nan).contains("not finite"));
        assert!(failure(header).contains("no rows"));
        assert!(failure("").contains("empty"));
    }

    #[test]
    fn lattice_has_grid_and_midpoints() {
        let domain = Domain { h_min: 0.25, h_max: 8.0, slew_min: 10e-12, slew_max: 160e-12, s_ref: 40e-12 };
        let points = lattice_points(&domain, 3);
        assert_eq!(points.len(), 9 + 4);
        assert!((points[0].0 - 10e-12).abs() < 1e-24 && (points[0].1 - 0.25).abs() < 1e-12);
        assert!((points[8].0 - 160e-12).abs() < 1e-24 && (points[8].1 - 8.0).abs() < 1e-12);
        // slew axis 10, 40, 160 ps and h axis 0.25, 1.41, 8: first midpoint 25 ps, 0.83
        assert!((points[9].0 - 25e-12).abs() < 1e-24);
        assert!((points[9].1 - 0.5 * (0.25 + 2f64.sqrt())).abs() < 1e-12);
    }

    fn run_of(delay: [f64; 2], slew: [f64; 2]) -> ArcRun {
        ArcRun {
            delay: BTreeMap::from([(Edge::Rise, delay[0]), (Edge::Fall, delay[1])]),
            out_slew: BTreeMap::from([(Edge::Rise, slew[0]), (Edge::Fall, slew[1])]),
            charge: BTreeMap::new(),
        }
    }

    #[test]
    fn largest_difference_either_order() {
        let first = vec![run_of([10e-12, 20e-12], [30e-12, 40e-12]), run_of([11e-12, 21e-12], [31e-12, 41e-12])];
        let second = vec![run_of([10.5e-12, 20e-12], [30e-12, 39.8e-12]), run_of([11e-12, 20.9e-12], [31.3e-12, 41e-12])];
        for (one, other) in [(&first, &second), (&second, &first)] {
            let (delay, slew) = largest_differences(one, other).unwrap();
            assert!((delay - 0.5e-12).abs() < 1e-18, "{delay}");
            assert!((slew - 0.3e-12).abs() < 1e-18, "{slew}");
        }
        assert!(largest_differences(&first, &second[..1]).is_err());
        let mut missing = second.clone();
        missing[1].delay.remove(&Edge::Fall);
        assert!(largest_differences(&first, &missing).is_err());
    }
}
