// ============================================================================
// size.rs    drive strengths along a path by logical effort
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;

use crate::cell::{Domain, Edge, FitFile, Rule, REFERENCE};
use crate::fit::effort;
use crate::fit::report;
use crate::kit::Kit;
use crate::model_file;
use crate::path::delay::{self, is_name, parse_load, parse_time, short, Library, Outside, Stage, StageName, Timing, PREFIX};

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// The most combinations of sizes that are timed; more is an error, not a sample.
pub const MOST_COMBINATIONS: usize = 4096;

/// Rounds of the ideal sizes, each taking g of the sizes nearest the last round's ideal.
const ROUNDS: usize = 16;

/// Most inverter pairs that --buffers appends.
const MOST_PAIRS: usize = 8;

// ----------------------------------------------------------------------------
// Path text
// ----------------------------------------------------------------------------

/// A stage as `walef size` takes it: a cell (`inv_1:A>Y`) or a family (`inv:A>Y`).
#[derive(Clone, Debug, PartialEq)]
pub struct Named {
    /// Full name of the cell or of the family (`sg13g2_inv`).
    pub name: String,
    pub sized: bool,
    pub input: String,
    pub output: String,
}

impl Named {
    pub fn label(&self) -> String {
        format!("{}:{}>{}", short(&self.name), self.input, self.output)
    }
}

/// The family of a cell name and its size, `sg13g2_inv_16` giving (`sg13g2_inv`, 16).
pub fn family_of(cell: &str) -> Option<(&str, u32)> {
    let (family, size) = cell.rsplit_once('_')?;
    let size: u32 = size.parse().ok()?;
    (!family.is_empty() && family != PREFIX.trim_end_matches('_')).then_some((family, size))
}

fn parse_named(word: &str) -> Result<Named> {
    let garbled = || anyhow!("'{word}' is not CELL:PIN>PIN or FAMILY:PIN>PIN, such as inv_1:A>Y or nand2:B>Y");
    let (name, arc) = word.split_once(':').ok_or_else(garbled)?;
    let (input, output) = arc.split_once('>').ok_or_else(garbled)?;
    if ![name, input, output].iter().all(|part| is_name(part)) || name.ends_with('_') {
        return Err(garbled());
    }
    let name = if name.starts_with(PREFIX) { name.to_string() } else { format!("{PREFIX}{name}") };
    Ok(Named { sized: family_of(&name).is_some(), name, input: input.into(), output: output.into() })
}

/// Stages separated by white space, such as `inv_1:A>Y nand2:B>Y inv:A>Y`.
pub fn parse_path(text: &str) -> Result<Vec<Named>> {
    delay::parse_stages(text, "inv_1:A>Y nand2:B>Y inv:A>Y", parse_named)
}

// ----------------------------------------------------------------------------
// Sizes
// ----------------------------------------------------------------------------

/// One size of a stage: the cell, the mean C_in of the stage's pin, and g and
/// p (tau units) of the pin's slowest side state, mean of rise and fall.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Size {
    pub cell: String,
    pub c_in: f64,
    pub g: f64,
    pub p: f64,
}

/// A stage with the sizes it may take; a fixed stage has one.
#[derive(Clone, Debug, PartialEq)]
pub struct Slot {
    pub label: String,
    pub input: String,
    pub output: String,
    pub sizes: Vec<Size>,
    pub free: bool,
    /// The output moves through an earlier stage of the cell, so that the
    /// input capacitance hardly follows the size.
    pub two_stage: bool,
}

impl Slot {
    fn name(&self, size: usize) -> StageName {
        StageName { cell: self.sizes[size].cell.clone(), input: self.input.clone(), output: self.output.clone() }
    }
}

/// g, p and C_in of one cell's pin from its fit, and whether the pin moves the
/// output through an earlier stage.
pub fn size_of(fit: &FitFile, input: &str, output: &str, tau: f64) -> Result<(Size, bool)> {
    let rows = effort::table(std::slice::from_ref(fit))?;
    let own: Vec<_> = rows.iter().filter(|row| row.arc.arc.input == input && row.arc.arc.output == output).collect();
    let slowest = own
        .iter()
        .find(|row| row.slowest[2])
        .ok_or_else(|| anyhow!("{} has no fitted arc from {input} to {output}", fit.cell))?;
    let two_stage = own.iter().any(|row| row.arc.hand_g.values().any(|hand| hand.rule == Rule::EarlierStage));
    let mean = &slowest.edges[2];
    let size = Size { cell: fit.cell.clone(), c_in: slowest.arc.c_in, g: mean.slope / tau, p: mean.intercept / tau };
    Ok((size, two_stage))
}

/// The `.subckt` names of the kit's standard-cell netlist.
pub fn kit_cells(kit: &Kit) -> Result<Vec<String>> {
    let path = kit.stdcell_spice();
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(text
        .lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            words.next().filter(|word| word.eq_ignore_ascii_case(".subckt")).and(words.next()).map(str::to_string)
        })
        .collect())
}

/// Families of a list of cells with their sizes in rising order.
fn families(cells: &[&str]) -> BTreeMap<String, Vec<(u32, String)>> {
    let mut found: BTreeMap<String, Vec<(u32, String)>> = BTreeMap::new();
    for cell in cells {
        if let Some((family, size)) = family_of(cell) {
            found.entry(family.to_string()).or_default().push((size, cell.to_string()));
        }
    }
    for sizes in found.values_mut() {
        sizes.sort();
    }
    found
}

/// The slot of each named stage. A family with one fitted size is fixed.
/// `kit` lists the kit's cells, to tell a family the kit lacks from one whose
/// sizes are not fitted.
pub fn slots(library: &Library, names: &[Named], kit: &[String]) -> Result<Vec<Slot>> {
    let fitted = families(&library.cells());
    let mut found = Vec::new();
    for (index, named) in names.iter().enumerate() {
        let at = || format!("stage {} ({})", index + 1, named.label());
        let cells: Vec<String> = if named.sized {
            if !library.holds(&named.name) {
                if kit.iter().any(|cell| *cell == named.name) {
                    bail!("{}: {} is a kit cell without a model at {}", at(), short(&named.name), library.corner);
                }
                bail!("{}: the kit has no cell {}", at(), short(&named.name));
            }
            vec![named.name.clone()]
        } else {
            match fitted.get(&named.name) {
                Some(sizes) => sizes.iter().map(|(_, cell)| cell.clone()).collect(),
                None => {
                    let listed: Vec<&str> = fitted.keys().map(|family| short(family)).collect();
                    let kit_families = families(&kit.iter().map(String::as_str).collect::<Vec<_>>());
                    let kit_sizes: Vec<&str> = kit_families
                        .get(&named.name)
                        .map(|sizes| sizes.iter().map(|(_, cell)| short(cell)).collect())
                        .unwrap_or_default();
                    if kit_sizes.is_empty() {
                        bail!("{}: the kit has no family {}; the fitted families are {}", at(), short(&named.name), listed.join(", "));
                    }
                    bail!(
                        "{}: no size of family {} is fitted at {} (the kit has {}); the fitted families are {}",
                        at(),
                        short(&named.name),
                        library.corner,
                        kit_sizes.join(", "),
                        listed.join(", ")
                    );
                }
            }
        };
        let mut sizes = Vec::new();
        let mut two_stage = false;
        for cell in &cells {
            let name = StageName { cell: cell.clone(), input: named.input.clone(), output: named.output.clone() };
            delay::stages(library, &[name], &[]).with_context(at)?;
            let (size, later) = size_of(library.fit(cell)?, &named.input, &named.output, library.tau).with_context(at)?;
            two_stage |= later;
            sizes.push(size);
        }
        let free = sizes.len() > 1;
        found.push(Slot { label: named.label(), input: named.input.clone(), output: named.output.clone(), sizes, free, two_stage });
    }
    if found.first().is_some_and(|slot| slot.free) {
        bail!(
            "stage 1 ({}) is a family: the first stage must be a cell such as {}, whose input capacitance starts the path's effort",
            found[0].label,
            short(&found[0].sizes[0].cell)
        );
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// Effort
// ----------------------------------------------------------------------------

/// A path that no size puts inside the domain: f above the domain's top, or
/// every combination of sizes with a stage outside it. --buffers answers it.
#[derive(Debug)]
pub struct Unsized(pub String);

impl std::fmt::Display for Unsized {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for Unsized {}

fn is_unsized(error: &anyhow::Error) -> bool {
    error.downcast_ref::<Unsized>().is_some()
}

/// The index of the size whose C_in lies nearest `ideal` on a log scale.
fn nearest(sizes: &[Size], ideal: f64) -> usize {
    let distance = |size: &Size| (size.c_in / ideal).ln().abs();
    (0..sizes.len()).fold(0, |best, index| if distance(&sizes[index]) < distance(&sizes[best]) { index } else { best })
}

/// The sizes on either side of the ideal C_in, or the end size where the
/// ideal lies beyond the sizes, with the note that says so.
pub fn bracket(sizes: &[Size], ideal: f64) -> (Vec<usize>, Option<String>) {
    let below: Vec<usize> = (0..sizes.len()).filter(|&index| sizes[index].c_in <= ideal).collect();
    let above: Vec<usize> = (0..sizes.len()).filter(|&index| sizes[index].c_in >= ideal).collect();
    let pick = |list: &[usize], larger: bool| {
        list.iter().copied().fold(None, |best: Option<usize>, index| match best {
            Some(at) if (sizes[index].c_in > sizes[at].c_in) != larger => Some(at),
            _ => Some(index),
        })
    };
    match (pick(&below, true), pick(&above, false)) {
        (Some(low), Some(high)) if low == high => (vec![low], None),
        (Some(low), Some(high)) => (vec![low, high], None),
        (Some(low), None) => {
            let size = &sizes[low];
            (vec![low], Some(format!("ideal {:.3} fF lies above the largest size, {} at {:.3} fF, which is taken", ideal / FF, short(&size.cell), size.c_in / FF)))
        }
        (None, Some(high)) => {
            let size = &sizes[high];
            (vec![high], Some(format!("ideal {:.3} fF lies below the smallest size, {} at {:.3} fF, which is taken", ideal / FF, short(&size.cell), size.c_in / FF)))
        }
        (None, None) => (Vec::new(), Some("the stage has no size".into())),
    }
}

/// The best number of stages for path effort `f_path`, with the inverter's
/// parasitic delay p: n = ln F / ln rho, where p + rho (1 - ln rho) = 0.
pub fn best_stages(f_path: f64, p_inv: f64) -> Result<f64> {
    if !(p_inv.is_finite() && p_inv >= 0.0) || !(f_path.is_finite() && f_path > 0.0) {
        bail!("no best stage count for F = {f_path} and p_inv = {p_inv}");
    }
    let residue = |rho: f64| p_inv + rho * (1.0 - rho.ln());
    let (mut low, mut high) = (std::f64::consts::E, 100.0);
    if residue(high) > 0.0 {
        bail!("p_inv = {p_inv} gives a best stage effort above 100");
    }
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if residue(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(f_path.ln() / (0.5 * (low + high)).ln())
}

/// One stretch: a fixed stage and the free stages after it, up to the next
/// fixed input capacitance or the load.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Stretch {
    /// Stages from 0, first and last inclusive.
    pub first: usize,
    pub last: usize,
    pub c_start: f64,
    pub c_end: f64,
    pub g_path: f64,
    pub h_path: f64,
    pub f_path: f64,
    pub n: usize,
    /// Stage effort f = F^(1/n).
    pub f: f64,
    pub p_sum: f64,
    pub n_best: f64,
    /// Ideal C_in of each stage, the fixed one its own.
    pub ideal: Vec<f64>,
    /// Index of the size whose g and p each stage takes.
    pub sized: Vec<usize>,
    /// Candidate sizes of each stage.
    pub candidates: Vec<Vec<usize>>,
    pub notes: Vec<String>,
}

impl Stretch {
    pub fn free(&self) -> bool {
        self.n > 1
    }

    /// n f + P, tau units.
    pub fn ideal_delay(&self) -> f64 {
        self.n as f64 * self.f + self.p_sum
    }
}

/// Free stages held at one size, each with the note that says why.
type Pins = BTreeMap<usize, (usize, String)>;

fn stretch(slots: &[Slot], pins: &Pins, first: usize, last: usize, c_end: f64, p_inv: f64) -> Result<Stretch> {
    let n = last - first + 1;
    let start = pins.get(&first).map_or(0, |(size, _)| *size);
    let c_start = slots[first].sizes[start].c_in;
    let mut sized: Vec<usize> = vec![start; n];
    let mut seen: Vec<Vec<usize>> = Vec::new();
    let (mut ideal, mut f, mut g_path) = (vec![0.0; n], 0.0, 0.0);
    for _ in 0..ROUNDS {
        g_path = (0..n).map(|at| slots[first + at].sizes[sized[at]].g).product::<f64>();
        f = (g_path * c_end / c_start).powf(1.0 / n as f64);
        let mut load = c_end;
        for at in (0..n).rev() {
            let slot = &slots[first + at];
            ideal[at] = if at == 0 { c_start } else { slot.sizes[sized[at]].g * load / f };
            load = ideal[at];
        }
        seen.push(sized.clone());
        let next: Vec<usize> = (0..n).map(|at| if at == 0 { start } else { nearest(&slots[first + at].sizes, ideal[at]) }).collect();
        if seen.contains(&next) {
            break;
        }
        sized = next;
    }
    let p_sum = (0..n).map(|at| slots[first + at].sizes[sized[at]].p).sum();
    let f_path = g_path * c_end / c_start;
    let mut candidates = Vec::new();
    let mut notes = Vec::new();
    for at in 0..n {
        let slot = &slots[first + at];
        if at == 0 {
            candidates.push(vec![start]);
            if let Some((_, note)) = pins.get(&first) {
                notes.push(note.clone());
            }
        } else if slot.two_stage {
            candidates.push((0..slot.sizes.len()).collect());
        } else {
            let (chosen, note) = bracket(&slot.sizes, ideal[at]);
            if let Some(note) = note {
                notes.push(format!("stage {} ({}): {note}", first + at + 1, slot.label));
            }
            candidates.push(chosen);
        }
    }
    Ok(Stretch {
        first,
        last,
        c_start,
        c_end,
        g_path,
        h_path: c_end / c_start,
        f_path,
        n,
        f,
        p_sum,
        n_best: best_stages(f_path, p_inv)?,
        ideal,
        sized,
        candidates,
        notes,
    })
}

/// The stretches that fixed and pinned stages bound.
fn split(slots: &[Slot], pins: &Pins, load: f64, p_inv: f64) -> Result<Vec<Stretch>> {
    let starts: Vec<usize> = (0..slots.len()).filter(|index| !slots[*index].free || pins.contains_key(index)).collect();
    if starts.first() != Some(&0) {
        bail!("the first stage must be fixed");
    }
    let mut found = Vec::new();
    for (at, &first) in starts.iter().enumerate() {
        let (last, c_end) = match starts.get(at + 1) {
            Some(&next) => (next - 1, slots[next].sizes[pins.get(&next).map_or(0, |(size, _)| *size)].c_in),
            None => (slots.len() - 1, load),
        };
        found.push(stretch(slots, pins, first, last, c_end, p_inv)?);
    }
    Ok(found)
}

/// Every stretch of a path of slots into `load`. A single-stage free stage
/// whose ideal C_in lies beyond its sizes takes the end size, and since its
/// input capacitance is then known, the stretch splits there and both parts
/// are sized again; the stage furthest outside goes first.
pub fn stretches(slots: &[Slot], load: f64, p_inv: f64) -> Result<Vec<Stretch>> {
    let mut pins = Pins::new();
    loop {
        let found = split(slots, &pins, load, p_inv)?;
        let mut furthest: Option<(f64, usize, usize, String)> = None;
        for stretch in &found {
            for at in 1..stretch.n {
                let stage = stretch.first + at;
                let slot = &slots[stage];
                if !slot.free || slot.two_stage {
                    continue;
                }
                let (chosen, note) = bracket(&slot.sizes, stretch.ideal[at]);
                let (Some(note), [end]) = (note, chosen.as_slice()) else { continue };
                let beyond = (stretch.ideal[at] / slot.sizes[*end].c_in).ln().abs();
                if furthest.as_ref().is_none_or(|(most, ..)| beyond > *most) {
                    furthest = Some((beyond, stage, *end, format!("stage {} ({}): {note}, and the stretch splits there", stage + 1, slot.label)));
                }
            }
        }
        match furthest {
            Some((_, stage, end, note)) => {
                pins.insert(stage, (end, note));
            }
            None => return Ok(found),
        }
    }
}

// ----------------------------------------------------------------------------
// Buffers
// ----------------------------------------------------------------------------

/// Inverter pairs to append to the last stretch: enough that F^(1/n) lies
/// inside the domain's top, and where the best stage count exceeds n by two
/// or more, the whole pairs of that excess, so that the polarity holds.
pub fn pairs(stretch: &Stretch, g_inv: f64, p_inv: f64, h_max: f64) -> Result<usize> {
    let mut for_top = 0;
    while (stretch.f_path * g_inv.powi(2 * for_top as i32)).powf(1.0 / (stretch.n + 2 * for_top) as f64) > h_max {
        for_top += 1;
        if for_top > MOST_PAIRS {
            bail!("{MOST_PAIRS} inverter pairs do not bring f below the domain's top of {h_max}");
        }
    }
    let excess = best_stages(stretch.f_path, p_inv)? - stretch.n as f64;
    let for_count = if excess >= 2.0 { (excess / 2.0).floor() as usize } else { 0 };
    Ok(for_top.max(for_count).min(MOST_PAIRS))
}

// ----------------------------------------------------------------------------
// Combinations
// ----------------------------------------------------------------------------

/// The product of the counts, refused above MOST_COMBINATIONS.
pub fn count(counts: &[usize], what: &str) -> Result<usize> {
    let mut total: usize = 1;
    for &count in counts {
        total = total.saturating_mul(count);
    }
    if total > MOST_COMBINATIONS {
        bail!("{what}: {total} combinations of sizes, more than the {MOST_COMBINATIONS} that are timed; fix more stages");
    }
    Ok(total)
}

/// Every combination of one index a list, the last stage changing fastest.
fn each(lists: &[Vec<usize>]) -> Vec<Vec<usize>> {
    let mut found = vec![Vec::new()];
    for list in lists {
        found = found.into_iter().flat_map(|head| list.iter().map(move |&index| [head.clone(), vec![index]].concat())).collect();
    }
    found
}

/// One combination of sizes timed on both input edges.
#[derive(Clone, Debug)]
pub struct Timed {
    /// Size index of each stage.
    pub choice: Vec<usize>,
    pub names: Vec<StageName>,
    /// The slowest whole path for a rising and a falling input.
    pub delays: [f64; 2],
}

impl Timed {
    pub fn worst(&self) -> f64 {
        self.delays[0].max(self.delays[1])
    }
}

/// The index of the least of the values; the first where several tie.
pub fn fastest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, &value) in values.iter().enumerate() {
        if best.is_none_or(|at| value < values[at]) {
            best = Some(index);
        }
    }
    best
}

/// The combinations that the calculator can time, and the count of those left
/// out because a stage leaves the domain.
#[derive(Debug)]
pub struct Timings {
    pub timed: Vec<Timed>,
    pub dropped: usize,
    pub total: usize,
}

/// Times every combination of the lists; a stage outside the domain drops the
/// combination, and any other failure stops the run.
pub fn time_all(library: &Library, slots: &[Slot], lists: &[Vec<usize>], slew: f64, load: f64, what: &str) -> Result<Timings> {
    let total = count(&lists.iter().map(Vec::len).collect::<Vec<_>>(), what)?;
    let mut prepared: Vec<Vec<Stage>> = Vec::new();
    for slot in slots {
        let mut sizes = Vec::new();
        for index in 0..slot.sizes.len() {
            sizes.push(delay::stages(library, &[slot.name(index)], &[])?.remove(0));
        }
        prepared.push(sizes);
    }
    let mut timed = Vec::new();
    let mut dropped = 0;
    'combination: for choice in each(lists) {
        let stages: Vec<Stage> =
            choice.iter().enumerate().map(|(at, &index)| Stage { name: prepared[at][index].name.clone(), fit: prepared[at][index].fit, states: prepared[at][index].states.clone() }).collect();
        let mut delays = [0.0; 2];
        for edge in Edge::BOTH {
            match delay::time(&stages, edge, slew, load) {
                Ok(timing) => delays[crate::fit::bench::slot(edge)] = timing.delay(),
                Err(error) if error.downcast_ref::<Outside>().is_some() => {
                    dropped += 1;
                    continue 'combination;
                }
                Err(error) => return Err(error.context(format!("{what}: timing {}", names_text(&stages.iter().map(|stage| stage.name.clone()).collect::<Vec<_>>())))),
            }
        }
        let names = stages.iter().map(|stage| stage.name.clone()).collect();
        timed.push(Timed { choice, names, delays });
    }
    Ok(Timings { timed, dropped, total })
}

pub fn names_text(names: &[StageName]) -> String {
    names.iter().map(StageName::label).collect::<Vec<_>>().join(" ")
}

// ----------------------------------------------------------------------------
// Sizing
// ----------------------------------------------------------------------------

/// One stage of the effort sizing as chosen.
#[derive(Clone, Debug, Serialize)]
pub struct SizedStage {
    pub stage: usize,
    pub label: String,
    pub cell: String,
    pub free: bool,
    pub g: f64,
    pub p: f64,
    pub ideal_c_in_ff: f64,
    pub c_in_ff: f64,
    pub load_ff: f64,
    pub h: f64,
    pub f: f64,
    /// The stage delay on the slower input edge's path.
    pub delay_ps: f64,
}

/// A combination as the report gives it.
#[derive(Clone, Debug, Serialize)]
pub struct Figure {
    pub path: String,
    pub rise_ps: f64,
    pub fall_ps: f64,
}

impl Figure {
    fn of(timed: &Timed) -> Figure {
        Figure { path: names_text(&timed.names), rise_ps: timed.delays[0] / PS, fall_ps: timed.delays[1] / PS }
    }

    pub fn worst_ps(&self) -> f64 {
        self.rise_ps.max(self.fall_ps)
    }
}

/// A path sized by effort, beside the smallest sizes and the exhaustive best.
#[derive(Clone, Debug, Serialize)]
pub struct Sized {
    pub path: String,
    pub stretches: Vec<Stretch>,
    pub stages: Vec<SizedStage>,
    pub effort: Figure,
    pub effort_combinations: usize,
    pub effort_dropped: usize,
    pub smallest: Figure,
    pub best: Figure,
    pub all_combinations: usize,
    pub all_dropped: usize,
    /// Effort sizing less the best, ps.
    pub gap_ps: f64,
    pub ideal_tau: f64,
    pub ideal_ps: f64,
    pub tau_ps: f64,
    #[serde(skip)]
    pub names: [Vec<StageName>; 3],
}

/// The sizes of the effort sizing, the smallest allowed and the best, as stage names.
pub const EFFORT: usize = 0;
pub const SMALLEST: usize = 1;
pub const BEST: usize = 2;

/// Sizes a path of slots into `load` from `slew`.
pub fn size(library: &Library, slots: &[Slot], slew: f64, load: f64) -> Result<Sized> {
    let domain = library.domain()?;
    let (_, p_inv) = reference_effort(library)?;
    let stretches = stretches(slots, load, p_inv)?;
    for stretch in stretches.iter().filter(|stretch| stretch.free()) {
        if stretch.f > domain.h_max {
            return Err(Unsized(format!(
                "stages {} to {} bear f = {:.3} each (F = {:.2} over {} stages), above the domain's top of {}; --buffers appends inverter pairs",
                stretch.first + 1,
                stretch.last + 1,
                stretch.f,
                stretch.f_path,
                stretch.n,
                domain.h_max
            ))
            .into());
        }
    }
    domain_of_load(slots, load, &domain)?;

    // effort candidates, then every size
    let mut lists = Vec::new();
    for stretch in &stretches {
        lists.extend(stretch.candidates.iter().cloned());
    }
    let effort = time_all(library, slots, &lists, slew, load, "the effort sizing")?;
    let all_lists: Vec<Vec<usize>> = slots.iter().map(|slot| (0..slot.sizes.len()).collect()).collect();
    count(&all_lists.iter().map(Vec::len).collect::<Vec<_>>(), "every size")?;
    let chosen = pick(&effort.timed).ok_or_else(|| {
        let efforts: Vec<String> = stretches.iter().filter(|stretch| stretch.free()).map(|stretch| format!("{:.3}", stretch.f)).collect();
        Unsized(format!(
            "no combination of the effort sizing lies inside the domain ({} of {} left out, f = {} against the top of {}); \
             --buffers appends inverter pairs",
            effort.dropped,
            effort.total,
            efforts.join(", "),
            domain.h_max
        ))
    })?;
    let all = time_all(library, slots, &all_lists, slew, load, "every size")?;
    let best = pick(&all.timed).ok_or_else(|| anyhow!("no combination of sizes lies inside the domain"))?;
    let smallest = smallest(slots, &all.timed).ok_or_else(|| anyhow!("no combination of sizes lies inside the domain"))?;

    let stages = sized_stages(library, slots, &stretches, chosen, slew, load)?;
    let ideal_tau: f64 = stretches.iter().map(Stretch::ideal_delay).sum();
    Ok(Sized {
        path: slots.iter().map(|slot| slot.label.clone()).collect::<Vec<_>>().join(" "),
        effort: Figure::of(chosen),
        effort_combinations: effort.total,
        effort_dropped: effort.dropped,
        smallest: Figure::of(smallest),
        best: Figure::of(best),
        all_combinations: all.total,
        all_dropped: all.dropped,
        gap_ps: (chosen.worst() - best.worst()) / PS,
        ideal_tau,
        ideal_ps: ideal_tau * library.tau / PS,
        tau_ps: library.tau / PS,
        names: [chosen.names.clone(), smallest.names.clone(), best.names.clone()],
        stretches,
        stages,
    })
}

/// g and p of the reference inverter, mean of rise and fall.
fn reference_effort(library: &Library) -> Result<(f64, f64)> {
    let (size, _) = size_of(library.fit(REFERENCE)?, "A", "Y", library.tau)?;
    Ok((size.g, size.p))
}

/// The fastest of the timed combinations by the slower input edge.
fn pick(timed: &[Timed]) -> Option<&Timed> {
    fastest(&timed.iter().map(Timed::worst).collect::<Vec<_>>()).map(|at| &timed[at])
}

/// The timed combination whose free stages have the least sum of size
/// ranks (sizes in order of drive strength), the first where several tie.
fn smallest<'a>(slots: &[Slot], timed: &'a [Timed]) -> Option<&'a Timed> {
    let total = |combination: &Timed| -> f64 {
        combination.choice.iter().zip(slots).filter(|(_, slot)| slot.free).map(|(&index, _)| index as f64).sum()
    };
    fastest(&timed.iter().map(total).collect::<Vec<_>>()).map(|at| &timed[at])
}

/// A load that no size of the last stage can drive inside the domain's h.
fn domain_of_load(slots: &[Slot], load: f64, domain: &Domain) -> Result<()> {
    let Some(last) = slots.last() else { bail!("the path has no stages") };
    let efforts: Vec<f64> = last.sizes.iter().map(|size| load / size.c_in).collect();
    if efforts.iter().any(|&h| h >= domain.h_min * (1.0 - 1e-9) && h <= domain.h_max * (1.0 + 1e-9)) {
        return Ok(());
    }
    let (low, high) = efforts.iter().fold((f64::INFINITY, 0.0_f64), |(low, high), &h| (low.min(h), high.max(h)));
    Err(Unsized(format!(
        "a load of {:.3} fF puts the last stage ({}) at h {:.3} to {:.3} over its sizes, outside the domain's {} to {}",
        load / FF,
        last.label,
        low,
        high,
        domain.h_min,
        domain.h_max
    ))
    .into())
}

/// The figures of every stage of the chosen combination.
fn sized_stages(library: &Library, slots: &[Slot], stretches: &[Stretch], chosen: &Timed, slew: f64, load: f64) -> Result<Vec<SizedStage>> {
    let stages = delay::stages(library, &chosen.names, &[])?;
    let slower = if chosen.delays[0] >= chosen.delays[1] { Edge::Rise } else { Edge::Fall };
    let timing: Timing = delay::time(&stages, slower, slew, load)?;
    let mut found = Vec::new();
    for (index, slot) in slots.iter().enumerate() {
        let size = &slot.sizes[chosen.choice[index]];
        let stretch = stretches.iter().find(|stretch| (stretch.first..=stretch.last).contains(&index)).ok_or_else(|| anyhow!("stage {} lies in no stretch", index + 1))?;
        let c_load = match slots.get(index + 1) {
            Some(next) => next.sizes[chosen.choice[index + 1]].c_in,
            None => load,
        };
        let h = c_load / size.c_in;
        found.push(SizedStage {
            stage: index + 1,
            label: slot.label.clone(),
            cell: size.cell.clone(),
            free: slot.free,
            g: size.g,
            p: size.p,
            ideal_c_in_ff: stretch.ideal[index - stretch.first] / FF,
            c_in_ff: size.c_in / FF,
            load_ff: c_load / FF,
            h,
            f: size.g * h,
            delay_ps: timing.steps[index].delay / PS,
        });
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

/// The path as given and, where --buffers appended inverters, the buffered path.
#[derive(Debug, Serialize)]
pub struct Outcome {
    pub corner: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    /// The given path sized, or why it could not be.
    pub given: std::result::Result<Sized, String>,
    pub appended: usize,
    pub buffered: Option<Sized>,
}

impl Outcome {
    /// The path to use: the buffered one where there is one.
    pub fn last(&self) -> Option<&Sized> {
        self.buffered.as_ref().or(self.given.as_ref().ok())
    }
}

/// Slots of the path with `pairs` inverter pairs of the family appended.
fn with_pairs(library: &Library, names: &[Named], pairs: usize, kit: &[String]) -> Result<Vec<Slot>> {
    let inverter = Named { name: format!("{PREFIX}inv"), sized: false, input: "A".into(), output: "Y".into() };
    let mut longer = names.to_vec();
    longer.extend(std::iter::repeat_n(inverter, 2 * pairs));
    slots(library, &longer, kit)
}

/// Sizes the path, and with `buffers` the path with inverter pairs appended:
/// those that `pairs` asks for, and where the path as given has no size
/// inside the domain, one pair more at a time until it has.
pub fn outcome(library: &Library, names: &[Named], slew: f64, load: f64, buffers: bool, kit: &[String]) -> Result<Outcome> {
    let domain = library.domain()?;
    if slew < domain.slew_min * (1.0 - 1e-9) || slew > domain.slew_max * (1.0 + 1e-9) {
        bail!("input slew {:.2} ps lies outside the {} domain's {:.2} ps to {:.2} ps", slew / PS, library.corner, domain.slew_min / PS, domain.slew_max / PS);
    }
    let slots = slots(library, names, kit)?;
    let given = size(library, &slots, slew, load);
    let finish = |given: Result<Sized>, appended: usize, buffered: Option<Sized>| Outcome {
        corner: library.corner.clone(),
        slew_ps: slew / PS,
        load_ff: load / FF,
        given: given.map_err(|error| format!("{error:#}")),
        appended,
        buffered,
    };
    if !buffers {
        return Ok(finish(Ok(given?), 0, None));
    }
    if let Err(error) = &given {
        if !is_unsized(error) {
            bail!("{error:#}");
        }
    }

    let (g_inv, p_inv) = reference_effort(library)?;
    let stretches = stretches(&slots, load, p_inv)?;
    let last = stretches.last().ok_or_else(|| anyhow!("the path has no stretch"))?;
    for stretch in &stretches[..stretches.len() - 1] {
        if stretch.free() && stretch.f > domain.h_max {
            bail!(
                "stages {} to {} bear f = {:.3}, above the domain's top of {}, and --buffers appends inverters only at the end of the path",
                stretch.first + 1,
                stretch.last + 1,
                stretch.f,
                domain.h_max
            );
        }
    }
    let mut count = pairs(last, g_inv, p_inv, domain.h_max)?;
    if count == 0 && given.is_err() {
        count = 1;
    }
    if count == 0 {
        return Ok(finish(given, 0, None));
    }
    loop {
        match size(library, &with_pairs(library, names, count, kit)?, slew, load) {
            Ok(buffered) => return Ok(finish(given, 2 * count, Some(buffered))),
            Err(error) if is_unsized(&error) && count < MOST_PAIRS => count += 1,
            Err(error) => return Err(error.context(format!("the path with {} inverters appended", 2 * count))),
        }
    }
}

pub struct Request<'a> {
    pub model: Option<&'a Path>,
    pub path: &'a str,
    pub slew: &'a str,
    pub load: &'a str,
    pub buffers: bool,
    pub json: bool,
}

pub fn run(kit_name: &str, corner: &str, request: &Request) -> Result<()> {
    crate::kit::corner(corner)?;
    let names = parse_path(request.path)?;
    let slew = parse_time(request.slew).context("--slew")?;
    let load = parse_load(request.load).context("--load")?;
    let model = request.model.map(Path::to_path_buf).unwrap_or_else(|| model_file::committed(corner));
    let library = Library::read(&model, corner, &[])?;
    let kit = kit_cells(&Kit::open(kit_name)?)?;
    eprintln!("walef: models of {}", model.display());
    let outcome = outcome(&library, &names, slew, load, request.buffers, &kit)?;
    if request.json {
        println!("{}", serde_json::to_string_pretty(&outcome)?);
    } else {
        print!("{}", outcome.text());
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

impl Sized {
    pub fn text(&self) -> String {
        let mut rows = vec![["stage", "arc", "cell", "sized", "g", "p", "ideal C_in fF", "C_in fF", "load fF", "h", "f", "delay ps"]
            .map(String::from)
            .to_vec()];
        for stage in &self.stages {
            rows.push(vec![
                stage.stage.to_string(),
                stage.label.clone(),
                short(&stage.cell).to_string(),
                if stage.free { "free".into() } else { "fixed".into() },
                format!("{:.3}", stage.g),
                format!("{:.3}", stage.p),
                format!("{:.3}", stage.ideal_c_in_ff),
                format!("{:.3}", stage.c_in_ff),
                format!("{:.3}", stage.load_ff),
                format!("{:.3}", stage.h),
                format!("{:.3}", stage.f),
                format!("{:.2}", stage.delay_ps),
            ]);
        }
        let mut text = report::columns(&rows);
        let mut stretch_rows = vec![["stretch", "stages", "G", "H", "F", "n", "n best", "f", "P", "n f + P (tau)"].map(String::from).to_vec()];
        for (index, stretch) in self.stretches.iter().enumerate() {
            stretch_rows.push(vec![
                (index + 1).to_string(),
                format!("{} to {}", stretch.first + 1, stretch.last + 1),
                format!("{:.3}", stretch.g_path),
                format!("{:.3}", stretch.h_path),
                format!("{:.3}", stretch.f_path),
                stretch.n.to_string(),
                format!("{:.2}", stretch.n_best),
                format!("{:.3}", stretch.f),
                format!("{:.3}", stretch.p_sum),
                format!("{:.3}", stretch.ideal_delay()),
            ]);
        }
        let _ = write!(text, "\n{}", report::columns(&stretch_rows));
        for note in self.stretches.iter().flat_map(|stretch| &stretch.notes) {
            let _ = writeln!(text, "{note}");
        }
        let _ = writeln!(text, "ideal delay n f + P: {:.3} tau, {:.2} ps at tau = {:.3} ps", self.ideal_tau, self.ideal_ps, self.tau_ps);
        let figure = |name: &str, figure: &Figure| {
            format!("{name}: {}, input rise {:.2} ps, input fall {:.2} ps", figure.path, figure.rise_ps, figure.fall_ps)
        };
        let _ = writeln!(text, "{} ({} combinations, {} outside the domain)", figure("effort sizing", &self.effort), self.effort_combinations, self.effort_dropped);
        let _ = writeln!(text, "{}", figure("smallest sizes", &self.smallest));
        let _ = writeln!(
            text,
            "{}; the effort sizing lies {:.2} ps ({:.2} %) above it ({} combinations, {} outside the domain)",
            figure("best of every size", &self.best),
            self.gap_ps,
            100.0 * self.gap_ps / self.best.worst_ps(),
            self.all_combinations,
            self.all_dropped
        );
        text
    }
}

impl Outcome {
    pub fn text(&self) -> String {
        let mut text = format!("walef size at {}: input slew {:.2} ps, load {:.3} fF\n\n", self.corner, self.slew_ps, self.load_ff);
        match &self.given {
            Ok(sized) => {
                let _ = write!(text, "Path as given: {}\n\n{}", sized.path, sized.text());
            }
            Err(reason) => {
                let _ = writeln!(text, "Path as given: not sized: {reason}");
            }
        }
        if let Some(buffered) = &self.buffered {
            let _ = write!(text, "\nWith {} inverters appended: {}\n\n{}", self.appended, buffered.path, buffered.text());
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
    use crate::cell::{ArcFit, HandG, Sense};
    use crate::model::{delay_line, slew_square};
    use crate::path::delay::tests::{arc, edge, fit_file, inverter};

    fn close(value: f64, wanted: f64, tolerance: f64) -> bool {
        (value - wanted).abs() <= tolerance
    }

    fn sizes(c_in_ff: &[f64], g: f64, p: f64) -> Vec<Size> {
        c_in_ff.iter().enumerate().map(|(index, c)| Size { cell: format!("sg13g2_made_{}", index + 1), c_in: c * FF, g, p }).collect()
    }

    fn slot(label: &str, sizes: Vec<Size>) -> Slot {
        Slot { label: label.into(), input: "A".into(), output: "Y".into(), free: sizes.len() > 1, two_stage: false, sizes }
    }

    // A straight delay c0 + c1 C (ps, fF) on both edges with a 30 ps output slew.
    fn straight(c0: f64, c1: f64) -> (crate::cell::EdgeFit, crate::cell::EdgeFit) {
        let out = slew_square(900.0, 0.0);
        (edge(delay_line(c0, c1, 0.0), out.clone()), edge(delay_line(c0, c1, 0.0), out))
    }

    /// A made-up cell of pin A to output Y at `c_in_ff`, its g taken through an
    /// earlier stage where `two_stage`.
    fn cell(name: &str, c_in_ff: f64, (c0, c1): (f64, f64), sense: Sense, two_stage: bool) -> FitFile {
        let mut made: ArcFit = arc("A", sense, &[], c_in_ff, straight(c0, c1));
        if two_stage {
            let hand = HandG { g: 1.0, rule: Rule::EarlierStage };
            made.hand_g = Edge::BOTH.into_iter().map(|edge| (edge, hand)).collect();
        }
        fit_file(name, &[("A", c_in_ff, c_in_ff)], vec![made])
    }

    fn names(text: &str) -> Vec<Named> {
        parse_path(text).unwrap()
    }

    fn kit() -> Vec<String> {
        ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_mux2_1", "sg13g2_mux2_2", "sg13g2_and2_1", "sg13g2_and2_2"].map(String::from).to_vec()
    }

    // ------------------------------------------------------------------------
    // Effort by hand
    // ------------------------------------------------------------------------

    // A fixed stage of 2 fF (g 1, p 1) and three free single-stage stages, g
    // 4/3, 5/3 and 1 with p 2, 2 and 1, into 200 fF. G = 20/9, H = 100, F =
    // 2000/9 = 222.22, f = F^(1/4) = 3.86097. From the end: stage 4 200 / f =
    // 51.800 fF, stage 3 (5/3) 51.800 / f = 22.361 fF, stage 2 (4/3) 22.361 / f
    // = 7.7219 fF, and stage 1 would be 7.7219 / f = 2.000 fF, its own C_in.
    // Delay n f + P = 4 (3.86097) + 6 = 21.444 tau. With p_inv = 1, rho =
    // 3.59112 and n best = ln F / ln rho = 4.2267. The candidates bracket each ideal.
    #[test]
    fn three_free_stages_by_hand() {
        let slots = vec![
            slot("fixed:A>Y", sizes(&[2.0], 1.0, 1.0)),
            slot("first:A>Y", sizes(&[2.5, 5.0, 10.0, 20.0], 4.0 / 3.0, 2.0)),
            slot("second:A>Y", sizes(&[3.0, 6.0, 12.0, 24.0, 48.0], 5.0 / 3.0, 2.0)),
            slot("third:A>Y", sizes(&[4.0, 8.0, 16.0, 32.0, 64.0], 1.0, 1.0)),
        ];
        let found = stretches(&slots, 200.0 * FF, 1.0).unwrap();
        assert_eq!(found.len(), 1);
        let stretch = &found[0];
        assert_eq!((stretch.first, stretch.last, stretch.n), (0, 3, 4));
        assert!(close(stretch.g_path, 20.0 / 9.0, 1e-12) && close(stretch.h_path, 100.0, 1e-9), "{stretch:?}");
        assert!(close(stretch.f_path, 222.2222, 1e-3) && close(stretch.f, 3.86097, 1e-5), "{stretch:?}");
        let ideal: Vec<f64> = stretch.ideal.iter().map(|c| c / FF).collect();
        for (found, wanted) in ideal.iter().zip([2.0, 7.7219, 22.361, 51.800]) {
            assert!(close(*found, wanted, 1e-3), "{ideal:?}");
        }
        assert!(close(stretch.p_sum, 6.0, 1e-12) && close(stretch.ideal_delay(), 21.444, 1e-3), "{stretch:?}");
        assert!(close(stretch.n_best, 4.2267, 1e-4), "{}", stretch.n_best);
        assert_eq!(stretch.candidates, vec![vec![0], vec![1, 2], vec![2, 3], vec![3, 4]]);
        assert!(stretch.notes.is_empty());
    }

    #[test]
    fn stretches_split_at_fixed_stages() {
        // a fixed stage in the middle ends the first stretch at its C_in
        let slots = vec![
            slot("fixed:A>Y", sizes(&[2.0], 1.0, 1.0)),
            slot("free:A>Y", sizes(&[2.0, 4.0, 8.0], 1.0, 1.0)),
            slot("middle:A>Y", sizes(&[8.0], 2.0, 3.0)),
            slot("free:A>Y", sizes(&[2.0, 4.0, 8.0, 16.0], 1.0, 1.0)),
        ];
        let found = stretches(&slots, 64.0 * FF, 1.0).unwrap();
        assert_eq!(found.iter().map(|s| (s.first, s.last)).collect::<Vec<_>>(), vec![(0, 1), (2, 3)]);
        // 2 fF to 8 fF over g 1 and 1: f = 2, stage 2 ideal 4 fF; 8 fF to 64 fF over g 2 and 1: f = 4, stage 4 ideal 16 fF
        assert!(close(found[0].f, 2.0, 1e-12) && close(found[0].ideal[1] / FF, 4.0, 1e-9));
        assert!(close(found[1].f, 4.0, 1e-12) && close(found[1].ideal[1] / FF, 16.0, 1e-9));
        assert_eq!(found[0].candidates, vec![vec![0], vec![1]]);

        // a stretch with no free stage is the fixed stage alone into the next
        let fixed = vec![slot("fixed:A>Y", sizes(&[2.0], 1.0, 1.0)), slot("middle:A>Y", sizes(&[8.0], 2.0, 3.0))];
        let found = stretches(&fixed, 40.0 * FF, 1.0).unwrap();
        assert_eq!(found.len(), 2);
        assert!(!found[0].free() && found[0].n == 1 && close(found[0].f, 4.0, 1e-12), "{:?}", found[0]);
        assert!(close(found[1].f, 10.0, 1e-12) && found[1].candidates == vec![vec![0]]);

        assert!(stretches(&[slot("free:A>Y", sizes(&[2.0, 4.0], 1.0, 1.0))], 8.0 * FF, 1.0).is_err());
    }

    #[test]
    fn ideal_past_the_end_sizes() {
        let range = sizes(&[2.0, 4.0, 8.0], 1.0, 1.0);
        let (chosen, note) = bracket(&range, 20.0 * FF);
        assert_eq!(chosen, vec![2]);
        assert!(note.unwrap().contains("lies above the largest size, made_3 at 8.000 fF"));
        let (chosen, note) = bracket(&range, 1.0 * FF);
        assert_eq!(chosen, vec![0]);
        assert!(note.unwrap().contains("lies below the smallest size, made_1 at 2.000 fF"));
        assert_eq!(bracket(&range, 5.0 * FF), (vec![1, 2], None));
        assert_eq!(bracket(&range, 4.0 * FF), (vec![1], None));
        // the sizes in another order give the same cells
        let reversed: Vec<Size> = range.iter().rev().cloned().collect();
        assert_eq!(bracket(&reversed, 5.0 * FF), (vec![1, 0], None));

        // the stage takes its largest size and starts a stretch of its own
        let slots = vec![slot("fixed:A>Y", sizes(&[2.0], 1.0, 1.0)), slot("free:A>Y", range)];
        let found = stretches(&slots, 200.0 * FF, 1.0).unwrap();
        assert_eq!(found.iter().map(|s| (s.first, s.last)).collect::<Vec<_>>(), vec![(0, 0), (1, 1)]);
        assert!(close(found[0].c_end / FF, 8.0, 1e-9) && close(found[1].c_start / FF, 8.0, 1e-9));
        assert_eq!(found[1].candidates, vec![vec![2]]);
        let note = &found[1].notes[0];
        assert!(note.starts_with("stage 2 (free:A>Y): ideal") && note.ends_with("which is taken, and the stretch splits there"), "{note}");
    }

    // A fixed stage of 2 fF, a free stage of g 2 and p 2 at 2 or 4 fF, and a
    // free inverter of 4 to 64 fF, into 100 fF. Sized whole, G = 2, H = 50, F
    // = 100 and f = 4.6416: the inverter's ideal is 100 / f = 21.544 fF and
    // the middle stage's 2 (21.544) / f = 9.283 fF, above its 4 fF. That stage
    // takes 4 fF and the rest is sized again from it: F = 2 (100 / 4) = 50,
    // f = 7.0711, and the inverter's ideal is 100 / f = 14.142 fF, between
    // 8 and 16 fF, where whole it lay between 16 and 32 fF.
    #[test]
    fn a_stage_past_its_sizes_splits_the_stretch() {
        let slots = vec![
            slot("fixed:A>Y", sizes(&[2.0], 1.0, 1.0)),
            slot("middle:A>Y", sizes(&[2.0, 4.0], 2.0, 2.0)),
            slot("last:A>Y", sizes(&[4.0, 8.0, 16.0, 32.0, 64.0], 1.0, 1.0)),
        ];
        let whole = stretch(&slots, &Pins::new(), 0, 2, 100.0 * FF, 1.0).unwrap();
        assert!(close(whole.f, 4.6416, 1e-4) && close(whole.ideal[2] / FF, 21.544, 1e-3) && close(whole.ideal[1] / FF, 9.283, 1e-3));
        assert_eq!(whole.candidates[2], vec![2, 3]);

        let found = stretches(&slots, 100.0 * FF, 1.0).unwrap();
        assert_eq!(found.iter().map(|s| (s.first, s.last)).collect::<Vec<_>>(), vec![(0, 0), (1, 2)]);
        assert!(close(found[0].f, 2.0, 1e-12), "{:?}", found[0]);
        assert!(close(found[1].f_path, 50.0, 1e-9) && close(found[1].f, 7.0711, 1e-4), "{:?}", found[1]);
        assert!(close(found[1].ideal[1] / FF, 14.142, 1e-3));
        assert_eq!(found[1].candidates, vec![vec![1], vec![1, 2]]);
        assert!(found[1].notes[0].starts_with("stage 2 (middle:A>Y): ideal 9.283 fF lies above the largest size"), "{:?}", found[1].notes);
    }

    // ------------------------------------------------------------------------
    // Two-stage family
    // ------------------------------------------------------------------------

    // mux2_1 and mux2_2 at the same 2.9 fF: d = 40 + 4 C against 50 + 2 C (ps,
    // fF), equal at 5 fF. Into 2 fF mux2_1 gives 48 ps against 54 ps; into
    // 20 fF mux2_2 gives 90 ps against 120 ps.
    #[test]
    fn two_stage_family_by_the_load() {
        let fits = vec![
            inverter(),
            cell("sg13g2_mux2_1", 2.9, (40.0, 4.0), Sense::PositiveUnate, true),
            cell("sg13g2_mux2_2", 2.9, (50.0, 2.0), Sense::PositiveUnate, true),
        ];
        let library = Library::new("tt", fits).unwrap();
        let path = names("inv_1:A>Y mux2:A>Y");
        let slots = slots(&library, &path, &kit()).unwrap();
        assert!(slots[1].free && slots[1].two_stage);
        let heavy = outcome(&library, &path, 40e-12, 20.0 * FF, false, &kit()).unwrap();
        let heavy = heavy.given.unwrap();
        assert_eq!(heavy.stages[1].cell, "sg13g2_mux2_2");
        assert_eq!(heavy.effort_combinations, 2);
        let light = outcome(&library, &path, 40e-12, 2.0 * FF, false, &kit()).unwrap().given.unwrap();
        assert_eq!(light.stages[1].cell, "sg13g2_mux2_1");
        // the stage delays of the choice, 90 ps and 48 ps
        assert!(close(heavy.stages[1].delay_ps, 90.0, 1e-6) && close(light.stages[1].delay_ps, 48.0, 1e-6));
        assert!(close(heavy.gap_ps, 0.0, 1e-9));
    }

    // ------------------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------------------

    /// inv_1 of 2.1 fF, and the free family big of two sizes.
    fn family_library(big: &[(f64, (f64, f64))]) -> Library {
        let mut fits = vec![inverter()];
        for (index, (c_in, line)) in big.iter().enumerate() {
            fits.push(cell(&format!("sg13g2_big_{}", index + 1), *c_in, *line, Sense::NegativeUnate, false));
        }
        Library::new("tt", fits).unwrap()
    }

    #[test]
    fn h_on_the_domain_top_is_kept_and_past_it_dropped() {
        // inv_1 (2.1 fF) drives big_1 at exactly h = 8.0 and big_2 at 8.01
        let library = family_library(&[(16.8, (10.0, 1.0)), (16.821, (10.0, 1.0))]);
        let slots = slots(&library, &names("inv_1:A>Y big:A>Y"), &kit()).unwrap();
        let timings = time_all(&library, &slots, &[vec![0], vec![0, 1]], 40e-12, 20.0 * FF, "test").unwrap();
        assert_eq!((timings.total, timings.dropped, timings.timed.len()), (2, 1, 1));
        assert_eq!(timings.timed[0].names[1].cell, "sg13g2_big_1");
    }

    #[test]
    fn at_most_4096_combinations() {
        assert_eq!(count(&[64, 64], "test").unwrap(), 4096);
        assert!(count(&[17, 241], "test").unwrap_err().to_string().contains("4097 combinations"));
        assert!(count(&[usize::MAX, 2], "test").is_err());

        // twelve free stages of two sizes: 4096 combinations, all timed
        let library = family_library(&[(2.1, (10.0, 1.0)), (4.2, (10.0, 0.5))]);
        let text = ["inv_1:A>Y"].into_iter().chain(std::iter::repeat_n("big:A>Y", 12)).collect::<Vec<_>>().join(" ");
        let slots = slots(&library, &names(&text), &kit()).unwrap();
        let mut lists: Vec<Vec<usize>> = vec![vec![0]];
        lists.extend(std::iter::repeat_n(vec![0, 1], 12));
        let timings = time_all(&library, &slots, &lists, 40e-12, 4.2 * FF, "test").unwrap();
        assert_eq!((timings.total, timings.timed.len(), timings.dropped), (4096, 4096, 0));

        // one more combination is refused before any timing
        let over: Vec<Vec<usize>> = vec![(0..17).collect(), (0..241).collect()];
        let error = time_all(&library, &slots[..2], &over, 40e-12, 4.2 * FF, "test").unwrap_err().to_string();
        assert!(error.contains("4097 combinations"), "{error}");
    }

    #[test]
    fn nearest_size_in_either_order() {
        let range = sizes(&[2.0, 4.0, 8.0], 1.0, 1.0);
        assert_eq!(nearest(&range, 3.5 * FF), 1);
        assert_eq!(nearest(&range, 6.0 * FF), 2);
        let reversed: Vec<Size> = range.iter().rev().cloned().collect();
        assert_eq!(nearest(&reversed, 3.5 * FF), 1);
        assert_eq!(nearest(&reversed, 6.0 * FF), 0);
    }

    // The stage furthest outside its sizes is held first. Into 1000 fF from a
    // fixed 2 fF through A and B of g 1: sized whole, f = 500^(1/3) = 7.937, B's
    // ideal is 126.0 fF and A's 15.87 fF.
    #[test]
    fn the_stage_furthest_outside_is_held_first() {
        // A and B of 2 or 4 fF: B lies further out (126 / 4) and takes 4 fF;
        // from there A's ideal is 4 / sqrt(2) = 2.83 fF, inside its sizes
        let near = vec![
            slot("fixed:A>Y", sizes(&[2.0], 1.0, 1.0)),
            slot("a:A>Y", sizes(&[2.0, 4.0], 1.0, 1.0)),
            slot("b:A>Y", sizes(&[2.0, 4.0], 1.0, 1.0)),
        ];
        let found = stretches(&near, 1000.0 * FF, 1.0).unwrap();
        assert_eq!(found.iter().map(|s| (s.first, s.last)).collect::<Vec<_>>(), vec![(0, 1), (2, 2)]);
        assert!(close(found[0].ideal[1] / FF, 8f64.sqrt(), 1e-9) && found[0].candidates[1] == vec![0, 1], "{:?}", found[0]);
        assert_eq!(found[1].candidates, vec![vec![1]]);

        // A of 0.5 or 1 fF lies further out (15.87 / 1) than B of 50 or 100 fF
        // (126 / 100): A takes 1 fF, and from it B's ideal is 1000 / 31.62 =
        // 31.62 fF, below 50 fF, where B would take 100 fF if it went first
        let far = vec![
            slot("fixed:A>Y", sizes(&[2.0], 1.0, 1.0)),
            slot("a:A>Y", sizes(&[0.5, 1.0], 1.0, 1.0)),
            slot("b:A>Y", sizes(&[50.0, 100.0], 1.0, 1.0)),
        ];
        let found = stretches(&far, 1000.0 * FF, 1.0).unwrap();
        assert_eq!(found.iter().map(|s| (s.first, s.last)).collect::<Vec<_>>(), vec![(0, 0), (1, 1), (2, 2)]);
        assert_eq!((found[1].candidates.clone(), found[2].candidates.clone()), (vec![vec![1]], vec![vec![0]]));
        assert!(found[2].notes[0].contains("lies below the smallest size"), "{:?}", found[2].notes);
    }

    #[test]
    fn smallest_sizes_in_either_order() {
        let slots = vec![
            slot("fixed:A>Y", sizes(&[2.0], 1.0, 1.0)),
            slot("free:A>Y", sizes(&[2.0, 4.0, 8.0], 1.0, 1.0)),
            slot("free:A>Y", sizes(&[2.0, 4.0, 8.0], 1.0, 1.0)),
        ];
        let timed = |choice: [usize; 3]| Timed { choice: choice.to_vec(), names: Vec::new(), delays: [1e-10, 1e-10] };
        let list = vec![timed([0, 1, 2]), timed([0, 2, 0]), timed([0, 0, 1])];
        assert_eq!(smallest(&slots, &list).unwrap().choice, vec![0, 0, 1]);
        let reversed: Vec<Timed> = list.iter().rev().cloned().collect();
        assert_eq!(smallest(&slots, &reversed).unwrap().choice, vec![0, 0, 1]);
        // equal sums keep the first
        let tied = vec![timed([0, 2, 0]), timed([0, 1, 1]), timed([0, 0, 2])];
        assert_eq!(smallest(&slots, &tied).unwrap().choice, vec![0, 2, 0]);
        assert!(smallest(&slots, &[]).is_none());
    }

    #[test]
    fn fastest_in_either_order() {
        assert_eq!(fastest(&[5.0, 3.0, 4.0]), Some(1));
        assert_eq!(fastest(&[4.0, 3.0, 5.0]), Some(1));
        assert_eq!(fastest(&[3.0, 5.0]), Some(0));
        assert_eq!(fastest(&[5.0, 3.0]), Some(1));
        assert_eq!(fastest(&[3.0, 3.0]), Some(0));
        assert_eq!(fastest(&[]), None);
    }

    // ------------------------------------------------------------------------
    // Buffers
    // ------------------------------------------------------------------------

    fn stretch_of(f_path: f64, n: usize) -> Stretch {
        Stretch {
            first: 0,
            last: n - 1,
            c_start: 1.0,
            c_end: f_path,
            g_path: 1.0,
            h_path: f_path,
            f_path,
            n,
            f: f_path.powf(1.0 / n as f64),
            p_sum: n as f64,
            n_best: 0.0,
            ideal: vec![1.0; n],
            sized: vec![0; n],
            candidates: vec![vec![0]; n],
            notes: Vec::new(),
        }
    }

    #[test]
    fn pairs_for_the_domain_top_and_the_best_count() {
        // two stages at f = 8.01 and 7.99, h_max = 8: one pair and none
        assert_eq!(pairs(&stretch_of(8.01 * 8.01, 2), 1.0, 1.0, 8.0).unwrap(), 1);
        assert_eq!(pairs(&stretch_of(7.99 * 7.99, 2), 1.0, 1.0, 8.0).unwrap(), 0);
        // n best exceeding n = 2 by 1.5, 2.5, 3.5 and 4.5 (rho = 3.59112 for
        // p_inv = 1, F = rho^(n + k)), with a top that does not bind
        let rho: f64 = 3.591121476668622;
        let appended: Vec<usize> = [1.5, 2.5, 3.5, 4.5].iter().map(|k| pairs(&stretch_of(rho.powf(2.0 + k), 2), 1.0, 1.0, 1e6).unwrap()).collect();
        assert_eq!(appended, vec![0, 1, 1, 2]);
        // a g below 1 on the appended inverters needs fewer
        assert_eq!(pairs(&stretch_of(8.01 * 8.01, 2), 0.9, 1.0, 8.0).unwrap(), 1);
        assert!(pairs(&stretch_of(1e40, 1), 1.0, 1.0, 8.0).is_err());
    }

    #[test]
    fn best_stage_count() {
        // p_inv = 0 gives rho = e, so n = ln F
        assert!(close(best_stages(std::f64::consts::E.powi(3), 0.0).unwrap(), 3.0, 1e-9));
        assert!(close(best_stages(2000.0 / 9.0, 1.0).unwrap(), 4.2267, 1e-4));
        assert!(best_stages(-1.0, 1.0).is_err() && best_stages(10.0, f64::NAN).is_err());
    }

    #[test]
    fn buffers_where_no_size_fits() {
        // inv_1 (2.1 fF) then an inverter into 200 fF: only inv_16 drives the
        // load at h 8 or less (5.95), and inv_1 drives it at h = 16, so no
        // combination is timed without buffers
        let mut fits = vec![inverter()];
        for (size, c_in) in [(2, 4.2), (4, 8.4), (8, 16.8), (16, 33.6)] {
            fits.push(cell(&format!("sg13g2_inv_{size}"), c_in, (8.0, 6.0 / c_in), Sense::NegativeUnate, false));
        }
        let library = Library::new("tt", fits).unwrap();
        let path = names("inv_1:A>Y inv:A>Y");
        let error = format!("{:#}", outcome(&library, &path, 40e-12, 200.0 * FF, false, &kit()).unwrap_err());
        assert!(error.contains("--buffers"), "{error}");
        let found = outcome(&library, &path, 40e-12, 200.0 * FF, true, &kit()).unwrap();
        assert!(found.given.as_ref().unwrap_err().contains("above the domain's top of 8"), "{:?}", found.given);
        assert_eq!(found.appended, 2);
        let buffered = found.buffered.as_ref().unwrap();
        assert_eq!(found.appended % 2, 0);
        assert_eq!(buffered.stages.len(), 2 + found.appended);
        assert!(buffered.stages.iter().all(|stage| stage.h <= 8.0 + 1e-9));
        assert_eq!(found.last().unwrap().path, buffered.path);
    }

    // ------------------------------------------------------------------------
    // Bad input
    // ------------------------------------------------------------------------

    #[test]
    fn bad_paths_are_refused() {
        let library = family_library(&[(2.1, (10.0, 1.0)), (4.2, (10.0, 0.5))]);
        let error = |text: &str| format!("{:#}", slots(&library, &names(text), &kit()).unwrap_err());
        let unknown = error("inv_1:A>Y nand9:A>Y");
        assert!(unknown.contains("stage 2") && unknown.contains("the kit has no family nand9") && unknown.contains("big"), "{unknown}");
        let unfitted = error("inv_1:A>Y and2:A>X");
        assert!(unfitted.contains("no size of family and2 is fitted at tt (the kit has and2_1, and2_2)"), "{unfitted}");
        assert!(error("inv_1:A>Y and2_1:A>X").contains("and2_1 is a kit cell without a model at tt"));
        assert!(error("inv_1:A>Y inv_3:A>Y").contains("the kit has no cell inv_3"));
        assert!(error("big:A>Y inv_1:A>Y").contains("the first stage must be a cell"));
        assert!(error("inv_1:A>Y big:B>Y").contains("stage 2"));
        for garbled in ["", "inv_1", "inv_1:A", "inv:A>", "inv_:A>Y", ":A>Y", "inv-1:A>Y", "inv_1:A>Y nand2:B>Y>Z"] {
            assert!(parse_path(garbled).is_err(), "{garbled:?}");
        }
        assert_eq!(names("inv:A>Y")[0], Named { name: "sg13g2_inv".into(), sized: false, input: "A".into(), output: "Y".into() });
        assert!(names("sg13g2_inv_16:A>Y")[0].sized);
        assert_eq!(family_of("sg13g2_inv_16"), Some(("sg13g2_inv", 16)));
        assert_eq!(family_of("sg13g2_inv"), None);

        // a load that no size of the last stage drives inside h 0.25 to 8
        let path = names("inv_1:A>Y big:A>Y");
        let far = format!("{:#}", outcome(&library, &path, 40e-12, 100.0 * FF, false, &kit()).unwrap_err());
        assert!(far.contains("a load of 100.000 fF puts the last stage (big:A>Y) at h 23.810 to 47.619"), "{far}");
        let near = format!("{:#}", outcome(&library, &path, 40e-12, 0.4 * FF, false, &kit()).unwrap_err());
        assert!(near.contains("outside the domain's 0.25 to 8"), "{near}");
        let slow = format!("{:#}", outcome(&library, &path, 500e-12, 4.0 * FF, false, &kit()).unwrap_err());
        assert!(slow.contains("input slew 500.00 ps lies outside"), "{slow}");
    }
}
