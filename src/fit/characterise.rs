// ============================================================================
// characterise.rs    walef fit: lattice, points, fit, acceptance and refinement
// ============================================================================

use std::collections::{BTreeMap, HashMap, HashSet};
use std::fs;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{done_stamp, Arc, ArcFit, Domain, Edge, EdgeFit, FitFile, Grid, HandG, HandTau, Point, PointKind, Worst, REFERENCE};
use crate::{cells, files};
use crate::fit::bench::{ArcRun, Charge};
use crate::fit::{devices, effort, hand, report};
use crate::fit::domain::{self, DomainFile};
use crate::fit::forms::{self, geometric, Sample};
use crate::fit::prepare::{self, arc_runs, pin_of, Cell, Job};
use crate::kit::{self, Corner, Kit};
use crate::liberty::writer;
use crate::model;
use crate::model_file::{self, CellModel, ModelFile, FORMAT};
use crate::spice::driver::{self, Shape};
use crate::spice::pool::{self, Pool};

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

pub const MAX_AXIS: usize = 11;
pub const DRAWN: usize = 8;
pub const SEED: u64 = 20261219;

// ----------------------------------------------------------------------------
// Hand estimates
// ----------------------------------------------------------------------------

fn hand_estimates(cell: &Cell, ratio: f64) -> Result<Vec<BTreeMap<Edge, HandG>>> {
    cell.arcs
        .iter()
        .map(|arc| {
            Edge::BOTH
                .iter()
                .map(|&edge| {
                    let netlist = cell.netlist.as_ref().ok_or_else(|| anyhow!("{} has no gate network for hand g", cell.name))?;
                    Ok((edge, netlist.hand_g(arc, edge, ratio).with_context(|| format!("hand g of {} {}", cell.name, arc.label()))?))
                })
                .collect()
        })
        .collect()
}

/// K_n and Vth_n of the reference inverter's nMOS at the corner's section and
/// temperature, by the sweep of walef devices, and C_inv as measured.
fn hand_tau(kit: &Kit, pool: &Pool, corner: &Corner, c_inv: f64) -> Result<HandTau> {
    let row = devices::reference_nmos(kit, pool, corner.section, corner.temp)?;
    let (k, vth) = (row.extraction.k, row.extraction.vth);
    let tau = hand::tau(c_inv, corner.vdd, k, vth)?;
    eprintln!(
        "walef: hand tau {:.3} ps from K_n {:.4e} A/V^2 and Vth_n {:.4} V of {} nMOS ({}) at {} and {} °C",
        tau * 1e12,
        k,
        vth,
        REFERENCE,
        row.device.size(),
        corner.section,
        corner.temp
    );
    Ok(HandTau {
        section: corner.section.to_string(),
        temp: corner.temp,
        w: row.device.w,
        l: row.device.l,
        k,
        vth,
        c_inv,
        vdd: corner.vdd,
        tau,
    })
}

// ----------------------------------------------------------------------------
// Lattice and proof points
// ----------------------------------------------------------------------------

pub fn midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

/// SplitMix64, so that the drawn points never depend on a crate's version.
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw(seed)
    }

    pub fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^ (z >> 31)
    }

    /// Uniform in [0, 1).
    pub fn uniform(&mut self) -> f64 {
        (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }
}

/// Points drawn uniformly in log space over the domain, the same for every arc.
pub fn drawn_points(domain: &Domain) -> Vec<(f64, f64)> {
    let mut draw = Draw::new(SEED);
    (0..DRAWN)
        .map(|_| {
            let slew = domain.slew_min * (domain.slew_max / domain.slew_min).powf(draw.uniform());
            let h = domain.h_min * (domain.h_max / domain.h_min).powf(draw.uniform());
            (slew, h)
        })
        .collect()
}

/// Every point of a lattice: grid, the arithmetic midpoints of every interval, drawn.
pub fn lattice_points(grid: &Grid, drawn: &[(f64, f64)]) -> Vec<(PointKind, f64, f64)> {
    let mut points = Vec::new();
    for &slew in &grid.slew {
        for &h in &grid.h {
            points.push((PointKind::Grid, slew, h));
        }
    }
    for slew in midpoints(&grid.slew) {
        for h in midpoints(&grid.h) {
            points.push((PointKind::Midpoint, slew, h));
        }
    }
    points.extend(drawn.iter().map(|&(slew, h)| (PointKind::Drawn, slew, h)));
    points
}

// ----------------------------------------------------------------------------
// Fit and acceptance
// ----------------------------------------------------------------------------

type Key = (usize, usize, u64, u64);

fn key(cell: usize, arc: usize, slew: f64, h: f64) -> Key {
    (cell, arc, slew.to_bits(), h.to_bits())
}

fn point_of(kind: PointKind, slew: f64, h: f64, run: &Result<ArcRun, String>) -> Point {
    match run {
        Ok(run) => Point { kind, h, slew, delay: run.delay.clone(), out_slew: run.out_slew.clone(), failed: None },
        Err(reason) => {
            Point { kind, h, slew, delay: BTreeMap::new(), out_slew: BTreeMap::new(), failed: Some(reason.clone()) }
        }
    }
}

fn samples(points: &[Point], c_in: f64, edge: Edge, slew: bool) -> Vec<Sample> {
    points
        .iter()
        .filter(|point| point.kind == PointKind::Grid)
        .filter_map(|point| {
            let values = if slew { &point.out_slew } else { &point.delay };
            values.get(&edge).map(|&value| Sample { load: point.h * c_in, slew: point.slew, value })
        })
        .collect()
}

fn worst_of(candidates: impl Iterator<Item = Worst>) -> Option<Worst> {
    candidates.fold(None, |best: Option<Worst>, next| match best {
        Some(best) if best.ratio >= next.ratio => Some(best),
        _ => Some(next),
    })
}

fn worst_at(predicted: f64, simulated: f64, point: &Point, source: &str) -> Worst {
    Worst {
        ratio: model::ratio(predicted, simulated),
        percent: 100.0 * (predicted - simulated) / simulated,
        ps: (predicted - simulated) * 1e12,
        h: point.h,
        slew: point.slew,
        source: source.into(),
        kind: point.kind,
    }
}

/// Fits both models of both edges of one arc and checks them at every point.
fn fit_arc(arc: &Arc, c_in: f64, points: Vec<Point>) -> ArcFit {
    let mut fitted =
        ArcFit { arc: arc.clone(), c_in, edges: BTreeMap::new(), unfitted: BTreeMap::new(), hand_g: BTreeMap::new(), points };
    let failed: Vec<&Point> = fitted.points.iter().filter(|point| point.failed.is_some()).collect();
    for edge in Edge::BOTH {
        if let Some(point) = failed.first() {
            fitted.unfitted.insert(
                edge,
                format!(
                    "{} of {} runs failed, first at h {:.4}, slew {:.2} ps: {}",
                    failed.len(),
                    fitted.points.len(),
                    point.h,
                    point.slew * 1e12,
                    point.failed.as_deref().unwrap_or("")
                ),
            );
            continue;
        }
        let models = forms::fit_delay(&samples(&fitted.points, c_in, edge, false))
            .and_then(|delay| Ok((delay, forms::fit_slew(&samples(&fitted.points, c_in, edge, true))?)));
        let (delay, slew) = match models {
            Ok(models) => models,
            Err(error) => {
                fitted.unfitted.insert(edge, format!("{error:#}"));
                continue;
            }
        };
        let check = |model: &crate::cell::Model, slew_kind: bool| -> Result<Worst> {
            let mut found = Vec::new();
            for point in &fitted.points {
                let values = if slew_kind { &point.out_slew } else { &point.delay };
                let simulated = values[&edge];
                found.push(worst_at(model.eval(point.h * c_in, point.slew)?, simulated, point, "model"));
            }
            worst_of(found.into_iter()).ok_or_else(|| anyhow!("no points"))
        };
        match (check(&delay, false), check(&slew, true)) {
            (Ok(delay_worst), Ok(slew_worst)) => {
                let accepted = delay_worst.ratio <= 1.0 && slew_worst.ratio <= 1.0;
                fitted.edges.insert(edge, EdgeFit { delay, slew, delay_worst, slew_worst, accepted });
            }
            (Err(error), _) | (_, Err(error)) => {
                fitted.unfitted.insert(edge, format!("{error:#}"));
            }
        }
    }
    fitted
}

/// A proof point where a written table misses though the model holds there.
struct TableMiss {
    slew: f64,
    h: f64,
}

/// The table breaks the bound at a proof point where the model holds it. A
/// ratio of exactly 1.0 lies on the bound and passes.
fn table_misses(worst: &Worst, model_ratio: Option<f64>) -> bool {
    worst.ratio > 1.0 && model_ratio.is_some_and(|ratio| ratio <= 1.0)
}

/// Checks the written tables of every side state against its own runs at every
/// proof point, and folds the result into each arc edge.
fn check_tables(fit: &mut FitFile) -> Result<Vec<TableMiss>> {
    let mut misses = Vec::new();
    let mut verdicts: Vec<(usize, Edge, bool, Worst)> = Vec::new();
    for (index, arc) in fit.arcs.iter().enumerate() {
        if !(arc.unfitted.is_empty() && arc.edges.len() == 2) {
            continue;
        }
        let tables = writer::group_tables(fit, arc)?;
        for (table, (_, edge, quantity)) in tables.iter().zip(writer::TABLES.iter()) {
            let is_slew = *quantity == writer::Quantity::Slew;
            let model = if is_slew { &arc.edges[edge].slew } else { &arc.edges[edge].delay };
            let mut found = Vec::new();
            for point in arc.points.iter().filter(|point| point.kind != PointKind::Grid) {
                let simulated = if is_slew { point.out_slew[edge] } else { point.delay[edge] };
                let load = point.h * arc.c_in;
                let worst = worst_at(table.at(point.slew, load)?, simulated, point, "table");
                let model_ratio = model.eval(load, point.slew).ok().map(|m| model::ratio(m, simulated));
                if table_misses(&worst, model_ratio) {
                    misses.push(TableMiss { slew: point.slew, h: point.h });
                }
                found.push(worst);
            }
            let worst = worst_of(found.into_iter()).ok_or_else(|| anyhow!("{}: no proof points", fit.cell))?;
            verdicts.push((index, *edge, is_slew, worst));
        }
    }

    for (index, edge, is_slew, worst) in verdicts {
        let Some(edge_fit) = fit.arcs.get_mut(index).and_then(|arc| arc.edges.get_mut(&edge)) else {
            continue;
        };
        let slot = if is_slew { &mut edge_fit.slew_worst } else { &mut edge_fit.delay_worst };
        if worst.ratio > slot.ratio {
            *slot = worst;
        }
        edge_fit.accepted = edge_fit.delay_worst.ratio <= 1.0 && edge_fit.slew_worst.ratio <= 1.0;
    }
    Ok(misses)
}

/// Adds the arithmetic midpoint of every interval that holds one of `values`,
/// as far as the axis limit allows.
fn refine(axis: &mut Vec<f64>, values: &[f64]) -> bool {
    let mut intervals: Vec<usize> = values
        .iter()
        .filter_map(|&value| axis.windows(2).position(|pair| value > pair[0] && value < pair[1]))
        .collect();
    intervals.sort_unstable();
    intervals.dedup();
    intervals.truncate(MAX_AXIS.saturating_sub(axis.len()));
    for (inserted, index) in intervals.iter().enumerate() {
        let at = index + inserted;
        axis.insert(at + 1, 0.5 * (axis[at] + axis[at + 1]));
    }
    !intervals.is_empty()
}

// ----------------------------------------------------------------------------
// Run budget
// ----------------------------------------------------------------------------

/// Two transients a point, one for each input edge.
const RUNS_A_POINT: usize = 2;

/// Refuses a round that would take the fit past its budget of runs, naming
/// the arcs that took them, most runs first.
fn within_budget(needed: usize, budget: usize, corner: &str, round: usize, takers: &BTreeMap<String, usize>) -> Result<()> {
    if needed <= budget {
        return Ok(());
    }
    let mut ranked: Vec<(&String, &usize)> = takers.iter().filter(|(_, count)| **count > 0).collect();
    ranked.sort_by(|a, b| b.1.cmp(a.1).then(a.0.cmp(b.0)));
    let what = if round > 1 { "runs of refinement" } else { "runs of the starting lattice" };
    let lines: Vec<String> = ranked.iter().map(|(arc, count)| format!("{arc}: {count} {what}")).collect();
    bail!(
        "the fit at {corner} needs {needed} runs by round {round}, past its budget of {budget}; the arcs that took them:\n  {}",
        lines.join("\n  ")
    )
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

pub struct Options<'a> {
    pub cells: &'a str,
    pub corner: &'a str,
    pub domain: Option<&'a Path>,
    pub jobs: Option<usize>,
    pub lattice: usize,
    pub budget: usize,
}

pub fn run(kit_name: &str, build: &Path, options: &Options) -> Result<()> {
    let kit = Kit::open(kit_name)?;
    let corner = kit::corner(options.corner)?;
    let lattice = options.lattice;
    if !(2..=MAX_AXIS).contains(&lattice) {
        bail!("--lattice {lattice}: a lattice has 2 to {MAX_AXIS} points an axis");
    }
    let names = prepare::with_reference(cells::read(options.cells)?);
    let shape = driver::committed()?;
    let mut cells = prepare::prepare_all(&kit, corner, &names, &shape)?;
    let domain_path = options.domain.map(Path::to_path_buf).unwrap_or_else(|| domain::committed(corner.name));
    let domain_source = domain_path.display().to_string();
    let domain_file = DomainFile::read(&domain_path)?;
    domain_file.serves(corner, &names, &domain_source)?;
    let domain = domain_file.domain();
    let jobs = pool::jobs(options.jobs)?;
    // Taken before any run, so that a fit started outside the project's root fails at once.
    let digest = model_file::digest(Path::new("."), corner.name).context("walef fit runs from the project's root")?;

    let folder = build.join(corner.name);
    let fit_folder = folder.join("fit");
    fs::create_dir_all(&fit_folder).with_context(|| format!("cannot make {}", fit_folder.display()))?;
    files::remove(&done_stamp(&folder))?;
    files::remove(&model_file::built(&folder))?;
    for cell in &cells {
        files::remove(&fit_folder.join(format!("{}.json", cell.name)))?;
    }
    report::clear(&folder)?;
    let pool = Pool::new(&folder.join("run"), jobs, &kit.spiceinit())?;
    eprintln!(
        "walef: fit {} at {} on {jobs} workers, budget {} runs: {}",
        cells.len(),
        corner.name,
        options.budget,
        names.join(", ")
    );

    // logic, capacitance and the domain's probe
    prepare::find_logic(&pool, &mut cells)?;
    let ratio = hand::inverter_ratio(&kit.subckt(REFERENCE)?)?;
    for cell in &mut cells {
        cell.hand_g = hand_estimates(cell, ratio)?;
    }
    let reference = prepare::reference_pins(&pool, &mut cells)?;
    let guess = cells[reference].pins[0].c_in();
    prepare::measure_pins(&pool, &mut cells, domain.s_ref, guess)?;
    let c_inv = cells[reference].pins[0].c_in();
    cells[reference].hand_tau = Some(hand_tau(&kit, &pool, corner, c_inv)?);
    let probes = domain::probe(&pool, &cells, domain_file.s_max_drive, "s_max probe")?;
    domain::refuse_outside(&probes, domain.slew_max, &domain_source)?;
    eprintln!(
        "walef: domain of {domain_source}: s_ref {:.2} ps, h {} to {}, slew {:.2} to {:.2} ps (s_max from {})",
        domain.s_ref * 1e12,
        domain.h_min,
        domain.h_max,
        domain.slew_min * 1e12,
        domain.slew_max * 1e12,
        domain_file.s_max_arc
    );
    for cell in &mut cells {
        cell.bench.fit_settle(domain.slew_max);
        cell.grid = Grid {
            slew: geometric(domain.slew_min, domain.slew_max, lattice),
            h: geometric(domain.h_min, domain.h_max, lattice),
        };
    }
    let drawn = drawn_points(&domain);

    // points, fit and refinement
    let fits = fit_rounds(&pool, &mut cells, corner, &domain, &drawn, options.budget, jobs)?;

    // results
    for fit in &fits {
        for arc in &fit.arcs {
            for (edge, fitted) in &arc.edges {
                for note in fitted.delay.at_range_edge.iter().map(|note| ("delay", note)).chain(fitted.slew.at_range_edge.iter().map(|note| ("slew", note))) {
                    eprintln!("walef: {} {} output {}: {} {}", fit.cell, arc.arc.label(), edge.name(), note.0, note.1);
                }
            }
        }
        write_json(&fit_folder.join(format!("{}.json", fit.cell)), fit)?;
    }
    report::write(&folder, corner.name)?;
    let fitted = fits;
    let command = format!("walef fit --cells {} --corner {}", options.cells, corner.name);
    let model = model_of(corner, &domain, &shape, &fitted, &command, &digest)?;
    let model_path = model_file::built(&folder);
    files::write(&model_path, &model.text()?)?;
    eprintln!("walef: wrote {} ({} cells)", model_path.display(), model.cells.len());
    eprintln!("walef: the fit at {} made {} runs of its budget of {}", corner.name, pool.runs(), options.budget);
    files::write(&done_stamp(&folder), &format!("{} fit {} at {}\n", files::generator(), names.join(" "), corner.name))?;
    Ok(())
}

/// Runs every cell's lattice, fits it and refines the lattice where a table
/// misses between grid points, until no cell's lattice grows.
pub fn fit_rounds(
    pool: &Pool,
    cells: &mut [Cell],
    corner: &Corner,
    domain: &Domain,
    drawn: &[(f64, f64)],
    budget: usize,
    jobs: usize,
) -> Result<Vec<FitFile>> {
    let mut runs: HashMap<Key, Result<ArcRun, String>> = HashMap::new();
    let mut settled = vec![false; cells.len()];
    let mut fits: Vec<Option<FitFile>> = vec![None; cells.len()];
    let mut refinement: BTreeMap<String, usize> = BTreeMap::new();
    for round in 1.. {
        let mut jobs_wanted = Vec::new();
        let mut keys = Vec::new();
        let mut wanted = HashSet::new();
        for (index, cell) in cells.iter().enumerate() {
            if settled[index] {
                continue;
            }
            for (arc_index, arc) in cell.arcs.iter().enumerate() {
                let c_in = pin_of(cell, &arc.input)?.c_in();
                for (_, slew, h) in lattice_points(&cell.grid, drawn) {
                    let key = key(index, arc_index, slew, h);
                    if !runs.contains_key(&key) && wanted.insert(key) {
                        keys.push(key);
                        jobs_wanted.push(Job { cell, arc, slew, load: h * c_in });
                    }
                }
            }
        }
        if jobs_wanted.is_empty() {
            break;
        }
        let mut asked: BTreeMap<String, usize> = BTreeMap::new();
        for job in &jobs_wanted {
            *asked.entry(format!("{} {}", job.cell.name, job.arc.label())).or_default() += RUNS_A_POINT;
        }
        if round > 1 {
            for (arc, count) in &asked {
                *refinement.entry(arc.clone()).or_default() += count;
            }
        }
        let needed = pool.runs() + RUNS_A_POINT * jobs_wanted.len();
        let takers = if round > 1 { &refinement } else { &asked };
        within_budget(needed, budget, corner.name, round, takers)?;
        let outcomes = arc_runs(pool, &jobs_wanted, &format!("arcs, round {round}"), Charge::Skipped)?;
        runs.extend(keys.into_iter().zip(outcomes));

        // every arc of the cells still refining, fitted side by side
        let mut tasks = Vec::new();
        for (index, cell) in cells.iter().enumerate().filter(|(index, _)| !settled[*index]) {
            for (arc_index, (c_in, points)) in arc_points(index, cell, drawn, &runs)?.into_iter().enumerate() {
                tasks.push((index, arc_index, c_in, points));
            }
        }
        let fitted = parallel(&tasks, jobs, |(index, arc_index, c_in, points)| {
            let mut fitted = fit_arc(&cells[*index].arcs[*arc_index], *c_in, points.clone());
            fitted.hand_g = cells[*index].hand_g[*arc_index].clone();
            fitted
        })?;
        let mut by_cell: Vec<Vec<ArcFit>> = cells.iter().map(|_| Vec::new()).collect();
        for ((index, _, _, _), arc) in tasks.iter().zip(fitted) {
            by_cell[*index].push(arc);
        }

        for ((index, cell), arcs) in cells.iter_mut().enumerate().zip(by_cell) {
            if settled[index] {
                continue;
            }
            let mut fit = fit_file(cell, corner, domain, arcs);
            let misses = check_tables(&mut fit)?;
            let slews: Vec<f64> = misses.iter().map(|miss| miss.slew).collect();
            let efforts: Vec<f64> = misses.iter().map(|miss| miss.h).collect();
            let grew = refine(&mut cell.grid.slew, &slews) | refine(&mut cell.grid.h, &efforts);
            if grew {
                eprintln!(
                    "walef: {}: tables miss between grid points, lattice now {} x {}",
                    cell.name,
                    cell.grid.slew.len(),
                    cell.grid.h.len()
                );
            } else {
                settled[index] = true;
            }
            fits[index] = Some(fit);
        }
    }

    Ok(fits.into_iter().flatten().collect())
}

/// The points of every arc of a cell on its present lattice.
fn arc_points(
    index: usize,
    cell: &Cell,
    drawn: &[(f64, f64)],
    runs: &HashMap<Key, Result<ArcRun, String>>,
) -> Result<Vec<(f64, Vec<Point>)>> {
    let mut arcs = Vec::new();
    for (arc_index, arc) in cell.arcs.iter().enumerate() {
        let c_in = pin_of(cell, &arc.input)?.c_in();
        let points: Vec<Point> = lattice_points(&cell.grid, drawn)
            .into_iter()
            .map(|(kind, slew, h)| {
                let run = runs
                    .get(&key(index, arc_index, slew, h))
                    .ok_or_else(|| anyhow!("{} {}: a point was never run", cell.name, arc.label()))?;
                Ok(point_of(kind, slew, h, run))
            })
            .collect::<Result<_>>()?;
        arcs.push((c_in, points));
    }
    Ok(arcs)
}

fn fit_file(cell: &Cell, corner: &Corner, domain: &Domain, arcs: Vec<ArcFit>) -> FitFile {
    FitFile {
        generator: files::generator(),
        cell: cell.name.clone(),
        corner: corner.name.to_string(),
        vdd: corner.vdd,
        temp: corner.temp,
        area: cell.area,
        inputs: cell.pins.clone(),
        outputs: cell.outputs.clone(),
        domain: *domain,
        grid: cell.grid.clone(),
        arcs,
        hand_tau: cell.hand_tau.clone(),
        gate_width: cell.pins.iter().filter_map(|pin| Some((pin.name.clone(), *cell.gate_width.get(&pin.name)?))).collect(),
    }
}

/// Maps items on up to `threads` threads, keeping their order.
fn parallel<T: Sync, R: Send>(items: &[T], threads: usize, work: impl Fn(&T) -> R + Sync) -> Result<Vec<R>> {
    let next = AtomicUsize::new(0);
    let mut slots: Vec<Option<R>> = items.iter().map(|_| None).collect();
    let done = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..threads.clamp(1, items.len().max(1)))
            .map(|_| {
                scope.spawn(|| {
                    let mut done = Vec::new();
                    loop {
                        let index = next.fetch_add(1, Ordering::Relaxed);
                        let Some(item) = items.get(index) else { break };
                        done.push((index, work(item)));
                    }
                    done
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join()).collect::<Vec<_>>()
    });
    for outcome in done {
        let outcome = outcome.map_err(|_| anyhow!("a fit thread panicked"))?;
        for (index, result) in outcome {
            slots[index] = Some(result);
        }
    }
    slots.into_iter().map(|slot| slot.ok_or_else(|| anyhow!("a fit was never made"))).collect()
}

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

/// The model file of the cells of one fit. g and p are left out where the
/// reference inverter gives no tau, which a missed arc of it would cause.
pub fn model_of(corner: &Corner, domain: &Domain, shape: &Shape, fits: &[FitFile], command: &str, digest: &str) -> Result<ModelFile> {
    let tau = fits.iter().find(|fit| fit.cell == REFERENCE).and_then(|reference| effort::tau(reference).ok());
    model_with_tau(corner, domain, shape, fits, command, digest, tau)
}

/// The model file of fits whose g and p are taken against `tau`.
pub fn model_with_tau(
    corner: &Corner,
    domain: &Domain,
    shape: &Shape,
    fits: &[FitFile],
    command: &str,
    digest: &str,
    tau: Option<f64>,
) -> Result<ModelFile> {
    let figures = |fit: &FitFile, arc: &ArcFit, edge: Edge| {
        let tau = tau?;
        let found = effort::edge_effort(arc.edges.get(&edge)?, arc.c_in, fit.domain.s_ref).ok()?;
        Some((found.slope / tau, found.intercept / tau))
    };
    let cells = fits.iter().map(|fit| Ok((fit.cell.clone(), CellModel::of_fit(fit, &figures)?))).collect::<Result<_>>()?;
    Ok(ModelFile {
        format: FORMAT.to_string(),
        generator: format!("{}: {command}", files::generator()),
        corner: corner.name.to_string(),
        vdd: corner.vdd,
        iovdd: None,
        temp: corner.temp,
        digest: digest.to_string(),
        fresh: None,
        domain: *domain,
        edge: shape.points().to_vec(),
        cells,
    })
}

fn write_json(path: &Path, fit: &FitFile) -> Result<()> {
    let text = serde_json::to_string_pretty(fit).context("cannot encode a fit file")?;
    files::write(path, &text)?;
    eprintln!("walef: wrote {}", path.display());
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{InputPin, Model, OutputPin, Sense};
    use crate::fit::domain::{H_MAX, H_MIN};

    fn worst(ratio: f64) -> Worst {
        Worst { ratio, percent: 0.0, ps: 0.0, h: 1.0, slew: 1e-11, source: "model".into(), kind: PointKind::Grid }
    }

    #[test]
    fn parallel_keeps_the_order() {
        let items: Vec<usize> = (0..10).collect();
        for threads in [1, 3, 16] {
            assert_eq!(parallel(&items, threads, |item| item * item).unwrap(), items.iter().map(|i| i * i).collect::<Vec<_>>());
        }
        assert!(parallel(&[] as &[usize], 4, |item| *item).unwrap().is_empty());
    }

    #[test]
    fn worst_is_the_largest_in_either_order() {
        let found = worst_of([worst(0.4), worst(1.2)].into_iter()).unwrap();
        assert_eq!(found.ratio, 1.2);
        let found = worst_of([worst(1.2), worst(0.4)].into_iter()).unwrap();
        assert_eq!(found.ratio, 1.2);
        assert!(worst_of(std::iter::empty()).is_none());
    }

    #[test]
    fn worst_error_by_hand_in_both_signs() {
        let point =
            Point { kind: PointKind::Midpoint, h: 2.5, slew: 30e-12, delay: BTreeMap::new(), out_slew: BTreeMap::new(), failed: None };

        // 105 ps against 100 ps is 5 ps over, against a bound of 4.5 ps
        let over = worst_at(105e-12, 100e-12, &point, "table");
        assert!((over.percent - 5.0).abs() < 1e-9 && (over.ps - 5.0).abs() < 1e-9, "{over:?}");
        assert!((over.ratio - 5.0 / 4.5).abs() < 1e-9, "{over:?}");
        assert!(over.h == 2.5 && over.slew == 30e-12 && over.source == "table" && over.kind == PointKind::Midpoint);

        // 95 ps against 100 ps
        let under = worst_at(95e-12, 100e-12, &point, "model");
        assert!((under.percent + 5.0).abs() < 1e-9 && (under.ps + 5.0).abs() < 1e-9, "{under:?}");
        assert!((under.ratio - 5.0 / 4.5).abs() < 1e-9, "{under:?}");
    }

    #[test]
    fn table_on_the_bound_is_accepted_and_not_refined() {
        // on the bound and just past it
        let past = 1.0 + 1e-9;
        assert!(!table_misses(&worst(1.0), Some(0.5)));
        assert!(table_misses(&worst(past), Some(0.5)));

        // a model on its own bound holds, and one past it or failed does not
        assert!(table_misses(&worst(past), Some(1.0)));
        assert!(!table_misses(&worst(past), Some(past)));
        assert!(!table_misses(&worst(past), None));

        // tables of a line are exact, so the model's worst decides acceptance
        let line = model::delay_line(10.0, 2.0, 0.1);
        for (ratio, accepted) in [(1.0, true), (past, false)] {
            let mut fit = made_up_fit(line.clone());
            for edge in fit.arcs[0].edges.values_mut() {
                edge.delay_worst.ratio = ratio;
            }
            let misses = check_tables(&mut fit).unwrap();
            assert!(misses.is_empty());
            assert_eq!(fit.arcs[0].accepted(), accepted, "worst ratio {ratio}");
            assert!(fit.arcs[0].edges.values().all(|edge| edge.delay_worst.ratio == ratio));
        }
    }

    #[test]
    fn refinement_stops_at_the_axis_limit() {
        // two misses in one interval add one point; a miss outside the axis adds none
        let mut axis = vec![1.0, 2.0, 4.0, 8.0];
        assert!(refine(&mut axis, &[2.5, 3.5, 9.0]));
        assert_eq!(axis, vec![1.0, 2.0, 3.0, 4.0, 8.0]);

        // misses in two intervals, given in either order
        let mut forward = vec![1.0, 2.0, 4.0, 8.0];
        let mut backward = forward.clone();
        refine(&mut forward, &[1.5, 6.0]);
        refine(&mut backward, &[6.0, 1.5]);
        assert_eq!(forward, vec![1.0, 1.5, 2.0, 4.0, 6.0, 8.0]);
        assert_eq!(forward, backward);

        // one short of the limit takes one more point, then none
        let mut axis = geometric(1.0, 8.0, MAX_AXIS - 1);
        let (first, second) = (0.5 * (axis[2] + axis[3]) + 1e-6, 0.5 * (axis[8] + axis[9]));
        assert!(refine(&mut axis, &[first, second]));
        assert_eq!(axis.len(), MAX_AXIS);
        let inside = 0.5 * (axis[5] + axis[6]);
        assert!(!refine(&mut axis, &[inside]));
        assert_eq!(axis.len(), MAX_AXIS);
    }

    /// One arc of a made-up cell on a full slew axis whose last interval is wide,
    /// with every run equal to the models.
    fn made_up_fit(delay: Model) -> FitFile {
        // the slew model is flat at 20 ps
        let flat = model::slew_square(400.0, 0.0);
        let mut slews: Vec<f64> = (10..19).map(|ps| ps as f64 * 1e-12).collect();
        slews.extend([19e-12, 400e-12]);
        assert_eq!(slews.len(), MAX_AXIS);
        let grid = Grid { slew: slews, h: vec![1.0, 4.0] };
        let c_in = 2e-15;
        let at = |kind, slew: f64, h: f64| {
            let value = |model: &Model| Edge::BOTH.iter().map(|&edge| (edge, model.eval(h * c_in, slew).unwrap())).collect();
            Point { kind, h, slew, delay: value(&delay), out_slew: value(&flat), failed: None }
        };
        let mut points: Vec<Point> = Vec::new();
        for &s in &grid.slew {
            for &h in &grid.h {
                points.push(at(PointKind::Grid, s, h));
            }
        }
        points.push(at(PointKind::Midpoint, 0.5 * (19e-12 + 400e-12), 2.5));
        let worst = Worst { ratio: 0.0, percent: 0.0, ps: 0.0, h: 1.0, slew: 1e-11, source: "model".into(), kind: PointKind::Grid };
        let edge = EdgeFit { delay: delay.clone(), slew: flat.clone(), delay_worst: worst.clone(), slew_worst: worst, accepted: true };
        let arc = ArcFit {
            arc: Arc { input: "A".into(), output: "Y".into(), sense: Sense::NegativeUnate, side: BTreeMap::new() },
            c_in,
            edges: Edge::BOTH.iter().map(|&e| (e, edge.clone())).collect(),
            unfitted: BTreeMap::new(),
            hand_g: BTreeMap::new(),
            points,
        };
        FitFile {
            generator: "walef test".into(),
            cell: "test_inv".into(),
            corner: "tt".into(),
            vdd: 1.2,
            temp: 25.0,
            area: 4.0,
            inputs: vec![InputPin { name: "A".into(), rise_capacitance: c_in, fall_capacitance: c_in }],
            outputs: vec![OutputPin { name: "Y".into(), function: "!A".into() }],
            domain: Domain { h_min: 1.0, h_max: 4.0, slew_min: 10e-12, slew_max: 400e-12, s_ref: 40e-12 },
            grid,
            arcs: vec![arc],
            hand_tau: None,
            gate_width: BTreeMap::new(),
        }
    }

    /// d = 10 ps + s^2 / (s + 1000 ps) on both edges, curved in slew.
    fn curved_fit() -> FitFile {
        made_up_fit(Model::new(model::DELAY_FORM, vec![10.0, 0.0, 0.0, 1.0, 1000.0, 0.0, 8.0]))
    }

    #[test]
    fn table_that_still_misses_at_the_axis_limit_is_listed() {
        let mut fit = curved_fit();
        let misses = check_tables(&mut fit).unwrap();

        // at 209.5 ps the model gives 46.3 ps and the table line from 19 to 400 ps 67.3 ps
        assert_eq!(misses.len(), 2, "one miss a delay table");
        assert!(misses.iter().all(|miss| (miss.slew - 209.5e-12).abs() < 1e-18));
        let edge = &fit.arcs[0].edges[&Edge::Rise];
        assert!(!edge.accepted && edge.delay_worst.source == "table", "{:?}", edge.delay_worst);
        assert!((edge.delay_worst.percent - 100.0 * (67.27 - 46.25) / 46.25).abs() < 0.5, "{:?}", edge.delay_worst);

        // the slew axis is full, so the lattice does not grow and the arc is listed
        let slews: Vec<f64> = misses.iter().map(|miss| miss.slew).collect();
        assert!(!refine(&mut fit.grid.slew, &slews));
        assert_eq!(fit.grid.slew.len(), MAX_AXIS);
        let lines = report::misses(&[fit]).unwrap();
        assert!(lines.iter().any(|line| line.starts_with("arc:test_inv/tt/A>Y/rise delay") && line.contains("(table, midpoint)")), "{lines:?}");
    }

    #[test]
    fn lattice_holds_grid_midpoints_and_drawn_points() {
        let domain = Domain { h_min: H_MIN, h_max: H_MAX, slew_min: 10e-12, slew_max: 300e-12, s_ref: 40e-12 };
        let grid = Grid { slew: geometric(10e-12, 300e-12, 8), h: geometric(H_MIN, H_MAX, 8) };
        let drawn = drawn_points(&domain);
        let points = lattice_points(&grid, &drawn);
        let count = |kind| points.iter().filter(|point| point.0 == kind).count();
        assert_eq!((count(PointKind::Grid), count(PointKind::Midpoint), count(PointKind::Drawn)), (64, 49, 8));
        assert!((grid.h[7] - 8.0).abs() < 1e-12 && (grid.slew[0] - 10e-12).abs() < 1e-24);

        // the last interval's arithmetic midpoint of each axis is a proof point
        let last = (0.5 * (grid.slew[6] + grid.slew[7]), 0.5 * (grid.h[6] + grid.h[7]));
        assert!(points.iter().any(|p| p.0 == PointKind::Midpoint && p.1 == last.0 && p.2 == last.1));

        // drawn points repeat, and lie inside the domain
        assert_eq!(drawn, drawn_points(&domain));
        for (slew, h) in drawn {
            assert!((10e-12..=300e-12).contains(&slew) && (H_MIN..=H_MAX).contains(&h));
        }
    }

    #[test]
    fn run_budget_holds_at_its_limit_and_names_the_arcs_past_it() {
        let mut takers = BTreeMap::new();
        takers.insert("sg13g2_nand3_1 A>Y B&C".to_string(), 40);
        takers.insert("sg13g2_xnor2_1 A>Y B=0".to_string(), 120);
        takers.insert("sg13g2_inv_1 A>Y".to_string(), 0);
        within_budget(3000, 3000, "ss", 2, &takers).unwrap();

        let error = within_budget(3001, 3000, "ss", 2, &takers).unwrap_err().to_string();
        assert!(error.contains("the fit at ss needs 3001 runs by round 2, past its budget of 3000"), "{error}");
        let lines: Vec<&str> = error.lines().skip(1).map(str::trim).collect();
        assert_eq!(
            lines,
            vec!["sg13g2_xnor2_1 A>Y B=0: 120 runs of refinement", "sg13g2_nand3_1 A>Y B&C: 40 runs of refinement"],
            "most runs first, and an arc that took none is left out"
        );

        // the larger count first in name order too
        let mut other = BTreeMap::new();
        other.insert("sg13g2_a221oi_1 C1>Y".to_string(), 300);
        other.insert("sg13g2_mux2_1 S>X".to_string(), 30);
        let error = within_budget(3001, 3000, "ff", 3, &other).unwrap_err().to_string();
        let first = error.lines().nth(1).unwrap_or_default();
        assert!(first.contains("sg13g2_a221oi_1 C1>Y: 300"), "{error}");

        // a starting lattice past the budget names its own arcs
        let error = within_budget(17_401, 17_400, "tt", 1, &takers).unwrap_err().to_string();
        assert!(error.contains("120 runs of the starting lattice"), "{error}");
    }

    #[test]
    fn draws_are_fixed_by_the_seed() {
        let mut first = Draw::new(SEED);
        let mut second = Draw::new(SEED);
        let a: Vec<u64> = (0..4).map(|_| first.next()).collect();
        let b: Vec<u64> = (0..4).map(|_| second.next()).collect();
        assert_eq!(a, b);
        assert_ne!(a[0], Draw::new(SEED + 1).next());
    }
}
