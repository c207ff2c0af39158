// ============================================================================
// histogram.rs    proof and path error histograms by arc class
// ============================================================================

use std::fmt::Write as _;
use std::path::Path;
use std::sync::Mutex;

use anyhow::{anyhow, Context, Result};
use plotters::coord::Shift;
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};
use plotters::style::{register_font, FontStyle};

use crate::cell::{ArcFit, Edge, FitFile, Rule};
use crate::fit::report::{self, Proof};

/// Error bins in percent of ngspice. The fit's acceptance bound (4.5 %) and the
/// path gate (10 %) are edges, and the bins within the bound are 1 % wide and
/// centred on zero.
pub const EDGES: [f64; 14] = [-10.0, -7.5, -4.5, -3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5, 4.5, 7.5, 10.0];

const ACCEPT_PERCENT: f64 = crate::model::ACCEPT_PERCENT;
const PATH_GATE: f64      = crate::check::gate::BOUND;

pub const FONT: &str     = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
const FONT_PACKAGE: &str = "fonts-dejavu-core";
const FAMILY: &str       = "sans-serif";

const QUANTITIES: [&str; 2] = ["delay", "slew"];
const COLOURS: [RGBColor; 6] = [
    RGBColor(0x1f, 0x5f, 0xa8),
    RGBColor(0xd0, 0x8a, 0x00),
    RGBColor(0x2e, 0x8b, 0x3e),
    RGBColor(0x8a, 0x4f, 0xb0),
    RGBColor(0xc2, 0x3b, 0x22),
    RGBColor(0x44, 0x44, 0x44),
];
const BOUND_COLOUR: RGBColor = RGBColor(0xc2, 0x3b, 0x22);

/// The error of one path, from one way of timing it.
pub struct PathError {
    pub label: String,
    pub way: String,
    pub percent: f64,
}

// ----------------------------------------------------------------------------
// Classes
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub enum Class {
    SingleStage,
    TwoStage,
    BothSense,
}

impl Class {
    pub const ALL: [Class; 3] = [Class::SingleStage, Class::TwoStage, Class::BothSense];

    pub fn name(self) -> &'static str {
        match self {
            Class::SingleStage => "single-stage",
            Class::TwoStage => "two-stage",
            Class::BothSense => "both-sense",
        }
    }
}

/// Both-sense where the arcs of the same input and output have both senses,
/// two-stage where the hand g of the edge moves the output through an earlier
/// stage, and single-stage otherwise.
pub fn class(fit: &FitFile, arc: &ArcFit, edge: Edge) -> Result<Class> {
    let both = fit
        .arcs
        .iter()
        .any(|other| other.arc.input == arc.arc.input && other.arc.output == arc.arc.output && other.arc.sense != arc.arc.sense);
    if both {
        return Ok(Class::BothSense);
    }
    let hand = arc
        .hand_g
        .get(&edge)
        .ok_or_else(|| anyhow!("{} {} has no hand g of output {}; fit it again", fit.cell, arc.arc.label(), edge.name()))?;
    Ok(match hand.rule {
        Rule::EarlierStage => Class::TwoStage,
        Rule::OwnPath => Class::SingleStage,
    })
}

/// The arcs of one class as "cell input>output", with the edge where only one is in the class.
fn members(fits: &[FitFile], wanted: Class) -> Result<Vec<String>> {
    let mut names: Vec<String> = Vec::new();
    for fit in fits {
        for arc in &fit.arcs {
            let mut edges = Vec::new();
            for edge in Edge::BOTH {
                if class(fit, arc, edge)? == wanted {
                    edges.push(edge);
                }
            }
            let pin = format!("{} {}>{}", fit.cell, arc.arc.input, arc.arc.output);
            let name = match edges.as_slice() {
                [] => continue,
                [edge] => format!("{pin} {}", edge.name()),
                _ => pin,
            };
            if !names.contains(&name) {
                names.push(name);
            }
        }
    }
    Ok(names)
}

// ----------------------------------------------------------------------------
// Binning
// ----------------------------------------------------------------------------

/// Counts by bin, and the values below the lowest edge and above the highest.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Bins {
    pub counts: Vec<usize>,
    pub under: usize,
    pub over: usize,
}

impl Bins {
    pub fn total(&self) -> usize {
        self.counts.iter().sum::<usize>() + self.under + self.over
    }
}

/// Bin i holds edges[i] <= value < edges[i + 1], and the last bin also its top
/// edge. A NaN is counted as over, so that every value is counted somewhere.
pub fn bin(values: impl IntoIterator<Item = f64>, edges: &[f64]) -> Bins {
    let mut bins = Bins { counts: vec![0; edges.len().saturating_sub(1)], under: 0, over: 0 };
    let (Some(&low), Some(&high)) = (edges.first(), edges.last()) else {
        return bins;
    };
    for value in values {
        if value < low {
            bins.under += 1;
        } else if value > high || value.is_nan() || bins.counts.is_empty() {
            bins.over += 1;
        } else {
            let index = edges.partition_point(|edge| *edge <= value).min(bins.counts.len());
            bins.counts[index - 1] += 1;
        }
    }
    bins
}

fn bin_name(index: usize) -> String {
    let close = if index + 2 == EDGES.len() { ']' } else { ')' };
    format!("[{:+.1}, {:+.1}{close}", EDGES[index], EDGES[index + 1])
}

// ----------------------------------------------------------------------------
// Proof errors
// ----------------------------------------------------------------------------

fn percent(value: f64, spice: f64) -> f64 {
    100.0 * (value - spice) / spice
}

/// The largest error by size, with the proof it came from.
struct Largest<'a> {
    proof: &'a Proof<'a>,
    value: f64,
}

impl Largest<'_> {
    fn text(&self) -> String {
        let proof = self.proof;
        format!(
            "{:+.2} % ({:+.2} ps) at {} {}, {} h {:.3}, slew {:.2} ps",
            percent(self.value, proof.spice),
            (self.value - proof.spice) * 1e12,
            proof.cell,
            proof.arc.arc.label(),
            report::kind_name(proof.point.kind),
            proof.point.h,
            proof.point.slew * 1e12
        )
    }
}

fn largest<'a>(found: impl Iterator<Item = (&'a Proof<'a>, f64)>) -> Option<Largest<'a>> {
    found.fold(None, |held: Option<Largest>, (proof, value)| match held {
        Some(held) if percent(held.value, held.proof.spice).abs() >= percent(value, proof.spice).abs() => Some(held),
        _ => Some(Largest { proof, value }),
    })
}

/// The errors of one class, quantity and output edge.
struct Panel<'a> {
    quantity: &'static str,
    edge: Edge,
    points: usize,
    tabled: usize,
    model: Bins,
    table: Bins,
    model_largest: Option<Largest<'a>>,
    table_largest: Option<Largest<'a>>,
}

impl Panel<'_> {
    fn title(&self) -> String {
        format!("{}, output {}", self.quantity, self.edge.name())
    }
}

fn panels<'a>(proofs: &'a [Proof<'a>], classes: &[Class], class: Class) -> Vec<Panel<'a>> {
    let mut found = Vec::new();
    for quantity in QUANTITIES {
        for edge in Edge::BOTH {
            let chosen: Vec<&Proof> = proofs
                .iter()
                .zip(classes)
                .filter(|(proof, held)| **held == class && proof.quantity == quantity && proof.edge == edge)
                .map(|(proof, _)| proof)
                .collect();
            let tabled: Vec<(&Proof, f64)> = chosen.iter().filter_map(|proof| proof.table.map(|table| (*proof, table))).collect();
            found.push(Panel {
                quantity,
                edge,
                points: chosen.len(),
                tabled: tabled.len(),
                model: bin(chosen.iter().map(|proof| percent(proof.model, proof.spice)), &EDGES),
                table: bin(tabled.iter().map(|(proof, table)| percent(*table, proof.spice)), &EDGES),
                model_largest: largest(chosen.iter().map(|proof| (*proof, proof.model))),
                table_largest: largest(tabled.into_iter()),
            });
        }
    }
    found
}

/// The class of every proof, in the same order.
fn proof_classes(fits: &[FitFile], proofs: &[Proof]) -> Result<Vec<Class>> {
    proofs
        .iter()
        .map(|proof| {
            let fit = fits
                .iter()
                .find(|fit| fit.arcs.iter().any(|arc| std::ptr::eq(arc, proof.arc)))
                .ok_or_else(|| anyhow!("{} {} is in no fit file", proof.cell, proof.arc.arc.label()))?;
            class(fit, proof.arc, proof.edge)
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Text
// ----------------------------------------------------------------------------

fn bin_rows(header: Vec<String>, series: &[&Bins]) -> String {
    let mut rows = vec![header];
    let counts = |pick: &dyn Fn(&Bins) -> usize| series.iter().map(|bins| pick(bins).to_string()).collect::<Vec<_>>();
    rows.push([vec![format!("below {:+.1}", EDGES[0])], counts(&|bins| bins.under)].concat());
    for index in 0..EDGES.len() - 1 {
        rows.push([vec![bin_name(index)], counts(&|bins| bins.counts[index])].concat());
    }
    rows.push([vec![format!("above {:+.1}", EDGES[EDGES.len() - 1])], counts(&|bins| bins.over)].concat());
    report::columns(&rows).lines().map(|line| format!("  {line}\n")).collect()
}

fn class_text(class: Class, names: &[String], panels: &[Panel]) -> String {
    let mut text = format!("{} arcs: {}\n", class.name(), if names.is_empty() { "none".into() } else { names.join(", ") });
    for panel in panels {
        let _ = writeln!(text, "\n{}, {}: {} proof points, {} with a written table", class.name(), panel.title(), panel.points, panel.tabled);
        if panel.points == 0 {
            continue;
        }
        text.push_str(&bin_rows(vec!["error (%)".into(), "model".into(), "table".into()], &[&panel.model, &panel.table]));
        for (name, found) in [("model", &panel.model_largest), ("table", &panel.table_largest)] {
            let found = found.as_ref().map_or("none".into(), Largest::text);
            let _ = writeln!(text, "  largest {name} error {found}");
        }
    }
    text
}

/// The ways of timing in the order given, each with its binned errors.
fn path_ways(paths: &[PathError]) -> Vec<(&str, Bins)> {
    let mut ways: Vec<&str> = Vec::new();
    for path in paths {
        if !ways.contains(&path.way.as_str()) {
            ways.push(&path.way);
        }
    }
    ways.into_iter()
        .map(|way| (way, bin(paths.iter().filter(|path| path.way == way).map(|path| path.percent), &EDGES)))
        .collect()
}

fn path_text(paths: &[PathError]) -> String {
    let ways = path_ways(paths);
    let counts: Vec<String> = ways.iter().map(|(way, bins)| format!("{} {way}", bins.total())).collect();
    let mut text = format!("path errors: {}\n", if counts.is_empty() { "none".into() } else { counts.join(", ") });
    if ways.is_empty() {
        return text;
    }
    let header = [vec!["error (%)".to_string()], ways.iter().map(|(way, _)| way.to_string()).collect()].concat();
    text.push_str(&bin_rows(header, &ways.iter().map(|(_, bins)| bins).collect::<Vec<_>>()));
    for (way, _) in &ways {
        let worst = paths
            .iter()
            .filter(|path| path.way == *way)
            .fold(None, |held: Option<&PathError>, path| match held {
                Some(held) if held.percent.abs() >= path.percent.abs() => Some(held),
                _ => Some(path),
            });
        if let Some(worst) = worst {
            let _ = writeln!(text, "  largest {way} error {:+.2} % at {}", worst.percent, worst.label);
        }
    }
    text
}

// ----------------------------------------------------------------------------
// Font
// ----------------------------------------------------------------------------

static REGISTERED: Mutex<bool> = Mutex::new(false);

/// Reads the font on every call, so that a missing file is reported even after
/// an earlier call registered it. Registration holds the bytes for the rest of
/// the run, so it is done once.
fn load_font(path: &Path) -> Result<()> {
    let bytes = std::fs::read(path).map_err(|error| {
        anyhow!("cannot read the font {} ({error}); it comes with the Debian package {FONT_PACKAGE}", path.display())
    })?;
    let mut registered = REGISTERED.lock().map_err(|_| anyhow!("the font lock was poisoned"))?;
    if !*registered {
        register_font(FAMILY, FontStyle::Normal, Box::leak(bytes.into_boxed_slice()))
            .map_err(|_| anyhow!("{} is not a TrueType font; reinstall the Debian package {FONT_PACKAGE}", path.display()))?;
        *registered = true;
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

const CLASS_SIZE: (u32, u32) = (1400, 1000);
const PATH_SIZE: (u32, u32) = (900, 560);

type Area<'a> = DrawingArea<BitMapBackend<'a>, Shift>;

fn drawing<E: std::error::Error + Send + Sync + 'static>(error: DrawingAreaErrorKind<E>) -> anyhow::Error {
    anyhow!("drawing failed: {error}")
}

/// Writes beside the target under a temporary name and renames it; the
/// backend picks the encoder from the extension, so the name keeps ".png".
fn write_png(path: &Path, size: (u32, u32), draw: impl FnOnce(&Area) -> Result<()>) -> Result<()> {
    let name = path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let temporary = path.with_file_name(format!("{}.tmp.png", name.trim_end_matches(".png")));
    {
        let root = BitMapBackend::new(&temporary, size).into_drawing_area();
        root.fill(&WHITE).map_err(drawing)?;
        draw(&root)?;
        root.present().map_err(drawing).with_context(|| format!("cannot write {}", temporary.display()))?;
    }
    std::fs::rename(&temporary, path).with_context(|| format!("cannot rename {} to {}", temporary.display(), path.display()))
}

/// Counts of each series side by side within every bin, over the range of the
/// A bar of EDGES that carries its count: one wholly outside the bound on
/// either side, or every bar where there is no bound.
fn marked(bin: usize, bound: Option<f64>) -> bool {
    bound.is_none_or(|bound| EDGES[bin] >= bound || EDGES[bin + 1] <= -bound)
}

/// edges. Bars outside the bound, or every bar where there is none, carry their
/// count, because a few points beside a tall peak are too short to see.
fn draw_bars(area: &Area, title: &str, y_label: &str, series: &[(String, &Bins)], bound: Option<f64>) -> Result<()> {
    let empty = series.iter().all(|(_, bins)| bins.total() == 0);
    let (low, high) = (EDGES[0], EDGES[EDGES.len() - 1]);
    let most = series.iter().flat_map(|(_, bins)| bins.counts.iter().copied()).max().unwrap_or(0);
    let top = ((most as f64 * 1.3).ceil() as usize).max(most + 2);

    let mut chart = ChartBuilder::on(area)
        .caption(title, (FAMILY, 24))
        .margin(14)
        .x_label_area_size(56)
        .y_label_area_size(76)
        .build_cartesian_2d(low..high, 0..top)
        .map_err(drawing)?;
    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_labels(11)
        .y_labels(6)
        .x_label_formatter(&|value| format!("{value:+.0}"))
        .label_style((FAMILY, 17))
        .axis_desc_style((FAMILY, 19))
        .x_desc("error (% of ngspice)")
        .y_desc(y_label)
        .draw()
        .map_err(drawing)?;

    // bars
    let share = series.len().max(1) as f64;
    let outside = |bin: usize| marked(bin, bound);
    let count_style = TextStyle::from((FAMILY, 17).into_font()).pos(Pos::new(HPos::Center, VPos::Bottom));
    for (index, (name, bins)) in series.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let shown: Vec<(f64, f64, usize, usize)> = bins
            .counts
            .iter()
            .enumerate()
            .filter(|(_, count)| **count > 0)
            .map(|(bin, &count)| {
                let width = (EDGES[bin + 1] - EDGES[bin]) / share;
                let left = EDGES[bin] + width * index as f64;
                (left, left + width, count, bin)
            })
            .collect();
        chart
            .draw_series(shown.iter().map(|&(left, right, count, _)| Rectangle::new([(left, 0), (right, count)], colour.filled())))
            .map_err(drawing)?
            .label(name.as_str())
            .legend(move |(x, y)| Rectangle::new([(x, y - 7), (x + 18, y + 7)], colour.filled()));
        let counts = shown.iter().filter(|&&(.., bin)| outside(bin)).map(|&(left, right, count, _)| {
            EmptyElement::at((0.5 * (left + right), count)) + Text::new(count.to_string(), (0, -3), count_style.color(&colour))
        });
        chart.draw_series(counts).map_err(drawing)?;
    }

    // bound
    if let Some(bound) = bound {
        let lines = [-bound, bound].map(|x| PathElement::new(vec![(x, 0), (x, top)], BOUND_COLOUR.stroke_width(2)));
        chart
            .draw_series(lines)
            .map_err(drawing)?
            .label(format!("bound ±{bound} %"))
            .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 18, y)], BOUND_COLOUR.stroke_width(2)));
    }

    if !series.is_empty() || bound.is_some() {
        chart
            .configure_series_labels()
            .position(SeriesLabelPosition::UpperLeft)
            .label_font((FAMILY, 17))
            .background_style(WHITE.mix(0.85))
            .border_style(BLACK)
            .draw()
            .map_err(drawing)?;
    }
    if empty {
        let style = TextStyle::from((FAMILY, 22).into_font()).pos(Pos::new(HPos::Center, VPos::Center));
        let text = Text::new(format!("no {y_label}"), (0.5 * (low + high), top / 2), style);
        chart.plotting_area().draw(&text).map_err(drawing)?;
    }

    // outside the range
    let style = TextStyle::from((FAMILY, 17).into_font()).pos(Pos::new(HPos::Right, VPos::Top));
    for (index, (name, bins)) in series.iter().enumerate() {
        let line = format!("{name}: {} below {low:+.0} %, {} above {high:+.0} %", bins.under, bins.over);
        let text = EmptyElement::at((high, top)) + Text::new(line, (-8, 8 + 22 * index as i32), style.clone());
        chart.plotting_area().draw(&text).map_err(drawing)?;
    }
    Ok(())
}

fn capital(text: &str) -> String {
    let mut letters = text.chars();
    letters.next().map_or(String::new(), |first| first.to_uppercase().chain(letters).collect())
}

fn draw_class(path: &Path, corner: &str, class: Class, panels: &[Panel]) -> Result<()> {
    write_png(path, CLASS_SIZE, |root| {
        let title = format!("{} arcs at {corner}: proof-point error of model and written table", capital(class.name()));
        let body = root.margin(8, 0, 0, 0).titled(&title, (FAMILY, 30)).map_err(drawing)?;
        for (area, panel) in body.split_evenly((2, 2)).iter().zip(panels) {
            let title = format!("{} ({} points)", panel.title(), panel.points);
            let series = [("model".to_string(), &panel.model), ("written table".to_string(), &panel.table)];
            draw_bars(area, &title, "proof points", &series, Some(ACCEPT_PERCENT))?;
        }
        Ok(())
    })
}

fn draw_paths(path: &Path, corner: &str, paths: &[PathError]) -> Result<()> {
    let ways = path_ways(paths);
    write_png(path, PATH_SIZE, |root| {
        let title = format!("Path errors at {corner}, gate ±{PATH_GATE} %");
        let series: Vec<(String, &Bins)> = ways.iter().map(|(way, bins)| (format!("{way} ({})", bins.total()), bins)).collect();
        draw_bars(&root.margin(8, 0, 0, 0), &title, "paths", &series, None)
    })
}

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------

/// The file of one class, or of the path errors with None.
pub fn file_name(class: Option<Class>) -> String {
    format!("histogram-{}.png", class.map_or("paths", Class::name))
}

/// Writes one PNG for each class and one for the path errors into the folder,
/// and returns the same histograms as text.
pub fn write(folder: &Path, corner: &str, fits: &[FitFile], paths: &[PathError]) -> Result<String> {
    write_with_font(folder, corner, fits, paths, Path::new(FONT))
}

fn write_with_font(folder: &Path, corner: &str, fits: &[FitFile], paths: &[PathError], font: &Path) -> Result<String> {
    load_font(font)?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make folder {}", folder.display()))?;
    let proofs = report::proofs(fits)?;
    let classes = proof_classes(fits, &proofs)?;

    let mut text = format!(
        "Proof-point errors at {corner} by arc class, in % of ngspice. Bin [a, b) holds a <= error < b, and the \
         last bin also its top edge.\n\n"
    );
    for class in Class::ALL {
        let panels = panels(&proofs, &classes, class);
        text.push_str(&class_text(class, &members(fits, class)?, &panels));
        text.push('\n');
        draw_class(&folder.join(file_name(Some(class))), corner, class, &panels)?;
    }
    text.push_str(&path_text(paths));
    draw_paths(&folder.join(file_name(None)), corner, paths)?;
    Ok(text)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{made_up_arc, made_up_fit, EdgeFit, HandG, InputPin, Point, PointKind, Sense, Worst};
    use crate::model::{delay_line, slew_square};

    const SMALL: [f64; 4] = [-1.0, 0.0, 1.0, 2.0];

    #[test]
    fn value_on_an_edge_goes_to_the_bin_above() {
        let bins = bin([0.0, 1.0, -1e-12, 1e-12], &SMALL);
        assert_eq!(bins.counts, vec![1, 2, 1]);
        assert_eq!((bins.under, bins.over), (0, 0));
    }

    /// Bars 1 and 11 ([-7.5, -4.5] and [4.5, 7.5]) lie just past the fit's
    /// bound of 4.5 %, bars 2 and 10 ([-4.5, -3.5] and [3.5, 4.5]) just inside
    /// it; at the path gate of 10 % no bar lies past it.
    #[test]
    fn bars_past_the_bound_carry_their_count() {
        assert!(!marked(2, Some(4.5)) && !marked(10, Some(4.5)));
        assert!(marked(1, Some(4.5)) && marked(11, Some(4.5)));
        let past: Vec<usize> = (0..EDGES.len() - 1).filter(|&bin| marked(bin, Some(4.5))).collect();
        assert_eq!(past, [0, 1, 11, 12]);
        assert!((0..EDGES.len() - 1).all(|bin| !marked(bin, Some(10.0))));
        assert!((0..EDGES.len() - 1).all(|bin| marked(bin, None)));
    }

    #[test]
    fn range_ends_are_counted() {
        let bins = bin([-1.0, -1.000001, 2.0, 2.000001, f64::NAN], &SMALL);
        assert_eq!(bins.counts, vec![1, 0, 1]);
        assert_eq!((bins.under, bins.over), (1, 2));
        assert_eq!(bins.total(), 5);
    }

    fn edge() -> EdgeFit {
        let worst = Worst { ratio: 0.5, percent: 1.0, ps: 0.1, h: 1.0, slew: 1e-11, source: "model".into(), kind: PointKind::Grid };
        EdgeFit { delay: delay_line(10.0, 1.0, 0.1), slew: slew_square(400.0, 0.0), delay_worst: worst.clone(), slew_worst: worst, accepted: true }
    }

    fn arc(input: &str, sense: Sense, side: &[(&str, bool)], rule: Rule) -> ArcFit {
        let mut arc = made_up_arc(input, sense, side, edge(), edge(), 2e-15);
        arc.hand_g = Edge::BOTH.into_iter().map(|edge| (edge, HandG { g: 1.0, rule })).collect();
        arc
    }

    fn fit(cell: &str, arcs: Vec<ArcFit>) -> FitFile {
        let pins = ["A", "B"].map(|name| InputPin { name: name.into(), rise_capacitance: 2e-15, fall_capacitance: 2e-15 });
        made_up_fit(cell, pins.to_vec(), "A ^ B", arcs)
    }

    #[test]
    fn class_of_made_up_arcs() {
        let negative = arc("A", Sense::NegativeUnate, &[("B", false)], Rule::OwnPath);
        let positive = arc("A", Sense::PositiveUnate, &[("B", true)], Rule::EarlierStage);
        for arcs in [vec![negative.clone(), positive.clone()], vec![positive, negative]] {
            let both = fit("sg13g2_xnor2_1", arcs);
            for arc in &both.arcs {
                for edge in Edge::BOTH {
                    assert_eq!(class(&both, arc, edge).unwrap(), Class::BothSense);
                }
            }
        }

        let two = fit("sg13g2_buf_8", vec![arc("A", Sense::PositiveUnate, &[], Rule::EarlierStage)]);
        assert_eq!(class(&two, &two.arcs[0], Edge::Fall).unwrap(), Class::TwoStage);

        let single = fit("sg13g2_nand2_1", vec![arc("A", Sense::NegativeUnate, &[("B", true)], Rule::OwnPath)]);
        assert_eq!(class(&single, &single.arcs[0], Edge::Rise).unwrap(), Class::SingleStage);
    }

    /// An inverter with two proof points, both 2 % slow in the model on every edge and quantity.
    fn inverter() -> FitFile {
        let mut inverter = fit("sg13g2_inv_1", vec![arc("A", Sense::NegativeUnate, &[], Rule::OwnPath)]);
        let arc = &inverter.arcs[0];
        let points: Vec<Point> = [(2.0, 30e-12), (3.0, 60e-12)]
            .into_iter()
            .map(|(h, slew)| {
                let load = h * arc.c_in;
                let value = |model: &crate::cell::Model| model.eval(load, slew).unwrap() / 1.02;
                let edge = &arc.edges[&Edge::Rise];
                let (delay, out_slew) = (value(&edge.delay), value(&edge.slew));
                Point {
                    kind: PointKind::Midpoint,
                    h,
                    slew,
                    delay: Edge::BOTH.into_iter().map(|edge| (edge, delay)).collect(),
                    out_slew: Edge::BOTH.into_iter().map(|edge| (edge, out_slew)).collect(),
                    failed: None,
                }
            })
            .collect();
        inverter.arcs[0].points = points;
        inverter
    }

    fn scratch(tag: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("walef-histogram-{tag}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn empty_class_prints_zero_points() {
        let fits = [inverter()];
        let proofs = report::proofs(&fits).unwrap();
        let classes = proof_classes(&fits, &proofs).unwrap();
        let text = class_text(Class::TwoStage, &members(&fits, Class::TwoStage).unwrap(), &panels(&proofs, &classes, Class::TwoStage));
        assert!(text.starts_with("two-stage arcs: none\n"), "{text}");
        assert_eq!(text.matches(": 0 proof points, 0 with a written table").count(), 4, "{text}");

        let text = class_text(Class::SingleStage, &members(&fits, Class::SingleStage).unwrap(), &panels(&proofs, &classes, Class::SingleStage));
        assert!(text.contains("single-stage, delay, output rise: 2 proof points"), "{text}");
        assert!(text.contains("[+1.5, +2.5)   2      2\n"), "{text}");
        assert!(text.contains("largest model error +2.00 %"), "{text}");
    }

    #[test]
    fn writes_png_files() {
        let folder = scratch("png");
        let paths = [
            PathError { label: "inv_1 nand3_1 mux2_1 rise".into(), way: "calculator".into(), percent: -4.61 },
            PathError { label: "inv_1 nand3_1 mux2_1 fall".into(), way: "calculator".into(), percent: -12.0 },
        ];
        let text = write(&folder, "tt", &[inverter()], &paths).unwrap();
        assert!(text.contains("path errors: 2 calculator\n") && text.contains("largest calculator error -12.00 %"), "{text}");
        for name in Class::ALL.map(Some).into_iter().chain([None]).map(file_name) {
            let bytes = std::fs::read(folder.join(&name)).unwrap();
            assert_eq!(&bytes[..8], b"\x89PNG\r\n\x1a\n", "{name}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_font_is_named() {
        let folder = scratch("font");
        let missing = folder.join("DejaVuSans.ttf");
        let error = format!("{:#}", write_with_font(&folder, "tt", &[], &[], &missing).unwrap_err());
        assert!(error.contains(&missing.display().to_string()) && error.contains("fonts-dejavu-core"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
