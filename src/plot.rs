// ============================================================================
// plot.rs    line charts written as SVG
// ============================================================================

use std::fmt::Write as _;

const WIDTH: f64 = 440.0;
const HEIGHT: f64 = 320.0;
const LEFT: f64 = 62.0;
const RIGHT: f64 = 16.0;
const TOP: f64 = 30.0;
const BOTTOM: f64 = 46.0;
const COLOURS: [&str; 6] = ["#1f5fa8", "#c23b22", "#2e8b3e", "#8a4fb0", "#d08a00", "#444444"];

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Style {
    Line,
    Dashed,
    Markers,
}

pub struct Series {
    /// Legend text; series of one colour share the first one's.
    pub name: String,
    pub colour: usize,
    pub style: Style,
    pub points: Vec<(f64, f64)>,
}

pub struct Panel {
    pub title: String,
    pub x_label: String,
    pub y_label: String,
    pub series: Vec<Series>,
}

// ----------------------------------------------------------------------------
// Axes
// ----------------------------------------------------------------------------

/// Round tick values (1, 2 or 5 times a power of ten) that span [low, high].
pub fn ticks(low: f64, high: f64, wanted: usize) -> Vec<f64> {
    if !(low.is_finite() && high.is_finite()) || high <= low || wanted < 2 {
        return vec![low, high];
    }
    let rough = (high - low) / (wanted - 1) as f64;
    let power = 10f64.powf(rough.log10().floor());
    let step = [1.0, 2.0, 5.0, 10.0].iter().map(|factor| factor * power).find(|step| *step >= rough).unwrap_or(10.0 * power);
    let first = (low / step).floor() as i64;
    let last = (high / step).ceil() as i64;
    (first..=last).map(|index| index as f64 * step).collect()
}

fn label(value: f64, step: f64) -> String {
    let decimals = if step >= 1.0 { 0 } else { (-step.log10().floor()) as usize };
    format!("{value:.decimals$}")
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

fn panel(out: &mut String, panel: &Panel, x0: f64, y0: f64) {
    let points = panel.series.iter().flat_map(|series| series.points.iter());
    let (mut x_low, mut x_high, mut y_low, mut y_high) = (f64::INFINITY, f64::NEG_INFINITY, f64::INFINITY, f64::NEG_INFINITY);
    for &(x, y) in points {
        x_low = x_low.min(x);
        x_high = x_high.max(x);
        y_low = y_low.min(y);
        y_high = y_high.max(y);
    }
    let x_ticks = ticks(x_low, x_high, 6);
    let y_ticks = ticks(y_low, y_high, 6);
    let (x_min, x_max) = (x_ticks[0], x_ticks[x_ticks.len() - 1]);
    let (y_min, y_max) = (y_ticks[0], y_ticks[y_ticks.len() - 1]);
    let (plot_w, plot_h) = (WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM);
    let sx = |x: f64| x0 + LEFT + (x - x_min) / (x_max - x_min) * plot_w;
    let sy = |y: f64| y0 + TOP + (y_max - y) / (y_max - y_min) * plot_h;

    // frame, grid and labels
    let _ = writeln!(out, r#"<text x="{:.1}" y="{:.1}" font-size="13" text-anchor="middle">{}</text>"#, x0 + LEFT + plot_w / 2.0, y0 + 18.0, escape(&panel.title));
    for &x in &x_ticks {
        let step = x_ticks.get(1).map_or(1.0, |next| next - x_ticks[0]);
        let _ = writeln!(out, r##"<line x1="{0:.1}" y1="{1:.1}" x2="{0:.1}" y2="{2:.1}" stroke="#e4e4e4"/>"##, sx(x), sy(y_min), sy(y_max));
        let _ = writeln!(out, r#"<text x="{:.1}" y="{:.1}" font-size="10" text-anchor="middle">{}</text>"#, sx(x), sy(y_min) + 14.0, label(x, step));
    }
    for &y in &y_ticks {
        let step = y_ticks.get(1).map_or(1.0, |next| next - y_ticks[0]);
        let _ = writeln!(out, r##"<line x1="{0:.1}" y1="{1:.1}" x2="{2:.1}" y2="{1:.1}" stroke="#e4e4e4"/>"##, sx(x_min), sy(y), sx(x_max));
        let _ = writeln!(out, r#"<text x="{:.1}" y="{:.1}" font-size="10" text-anchor="end">{}</text>"#, sx(x_min) - 5.0, sy(y) + 3.5, label(y, step));
    }
    let _ = writeln!(
        out,
        r##"<rect x="{:.1}" y="{:.1}" width="{plot_w:.1}" height="{plot_h:.1}" fill="none" stroke="#000"/>"##,
        x0 + LEFT,
        y0 + TOP
    );
    let _ = writeln!(out, r#"<text x="{:.1}" y="{:.1}" font-size="11" text-anchor="middle">{}</text>"#, x0 + LEFT + plot_w / 2.0, y0 + HEIGHT - 10.0, escape(&panel.x_label));
    let (ly, lx) = (y0 + TOP + plot_h / 2.0, x0 + 16.0);
    let _ = writeln!(out, r#"<text x="{lx:.1}" y="{ly:.1}" font-size="11" text-anchor="middle" transform="rotate(-90 {lx:.1} {ly:.1})">{}</text>"#, escape(&panel.y_label));

    // series
    for series in &panel.series {
        let colour = COLOURS[series.colour % COLOURS.len()];
        let path: Vec<String> = series.points.iter().map(|&(x, y)| format!("{:.1},{:.1}", sx(x), sy(y))).collect();
        match series.style {
            Style::Line | Style::Dashed => {
                let dash = if series.style == Style::Dashed { r#" stroke-dasharray="5,3""# } else { "" };
                let _ = writeln!(out, r#"<polyline points="{}" fill="none" stroke="{colour}" stroke-width="1.5"{dash}/>"#, path.join(" "));
            }
            Style::Markers => {
                for &(x, y) in &series.points {
                    let _ = writeln!(out, r#"<circle cx="{:.1}" cy="{:.1}" r="3.5" fill="none" stroke="{colour}" stroke-width="1.5"/>"#, sx(x), sy(y));
                }
            }
        }
    }

    // legend, one line a colour
    let mut shown: Vec<usize> = Vec::new();
    for series in &panel.series {
        if shown.contains(&series.colour) {
            continue;
        }
        let row = shown.len() as f64;
        shown.push(series.colour);
        let colour = COLOURS[series.colour % COLOURS.len()];
        let (x, y) = (x0 + LEFT + 8.0, y0 + TOP + 14.0 + 14.0 * row);
        let _ = writeln!(out, r#"<line x1="{x:.1}" y1="{:.1}" x2="{:.1}" y2="{:.1}" stroke="{colour}" stroke-width="2"/>"#, y - 4.0, x + 16.0, y - 4.0);
        let _ = writeln!(out, r#"<text x="{:.1}" y="{y:.1}" font-size="10">{}</text>"#, x + 20.0, escape(&series.name));
    }
}

/// Panels in rows of `columns`, with a note under them.
pub fn svg(panels: &[Panel], columns: usize, note: &str) -> String {
    let columns = columns.max(1);
    let rows = panels.len().div_ceil(columns);
    let (width, height) = (WIDTH * columns as f64, HEIGHT * rows as f64 + 24.0);
    let mut out = String::new();
    let _ = writeln!(
        out,
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" viewBox="0 0 {width} {height}" font-family="sans-serif">"#
    );
    let _ = writeln!(out, r#"<rect width="{width}" height="{height}" fill="white"/>"#);
    for (index, item) in panels.iter().enumerate() {
        let (column, row) = (index % columns, index / columns);
        panel(&mut out, item, WIDTH * column as f64, HEIGHT * row as f64);
    }
    let _ = writeln!(out, r#"<text x="10" y="{:.1}" font-size="10">{}</text>"#, height - 8.0, escape(note));
    out.push_str("</svg>\n");
    out
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn same(found: &[f64], wanted: &[f64]) -> bool {
        found.len() == wanted.len() && found.iter().zip(wanted).all(|(a, b)| (a - b).abs() < 1e-9)
    }

    #[test]
    fn ticks_are_round_and_span_the_range() {
        assert!(same(&ticks(0.0, 1.0, 6), &[0.0, 0.2, 0.4, 0.6, 0.8, 1.0]));
        // a step of 0.112 rounds up to 0.2, and the ends to its multiples
        assert!(same(&ticks(0.37, 0.93, 6), &[0.2, 0.4, 0.6, 0.8, 1.0]));
        assert!(same(&ticks(7.1, 15.8, 6), &[6.0, 8.0, 10.0, 12.0, 14.0, 16.0]));
        assert!(same(&ticks(0.0, 15.8, 6), &[0.0, 5.0, 10.0, 15.0, 20.0]));
        // a flat or empty range keeps its ends
        assert!(same(&ticks(1.0, 1.0, 6), &[1.0, 1.0]));
    }

    #[test]
    fn labels_follow_the_step() {
        assert_eq!(label(0.4, 0.1), "0.4");
        assert_eq!(label(0.35, 0.05), "0.35");
        assert_eq!(label(12.0, 2.0), "12");
    }

    #[test]
    fn chart_holds_every_series() {
        let panel = Panel {
            title: "a < b".into(),
            x_label: "x".into(),
            y_label: "y".into(),
            series: vec![
                Series { name: "one".into(), colour: 0, style: Style::Line, points: vec![(0.0, 0.0), (1.0, 1.0)] },
                Series { name: "one".into(), colour: 0, style: Style::Markers, points: vec![(0.5, 0.5)] },
                Series { name: "two".into(), colour: 1, style: Style::Dashed, points: vec![(0.0, 1.0), (1.0, 0.0)] },
            ],
        };
        let text = svg(&[panel], 2, "note");
        assert!(text.starts_with("<svg") && text.ends_with("</svg>\n"));
        assert_eq!(text.matches("<polyline").count(), 2);
        assert_eq!(text.matches("<circle").count(), 1);
        assert!(text.contains("stroke-dasharray") && text.contains("a &lt; b"));
        // one legend line a colour
        assert_eq!(text.matches(">one</text>").count(), 1);
    }

    /// The value of one attribute of an SVG element, read from its text.
    fn attribute<'a>(element: &'a str, name: &str) -> &'a str {
        let start = element.find(&format!(" {name}=\"")).unwrap_or_else(|| panic!("no {name} in {element}")) + name.len() + 3;
        let length = element[start..].find('"').unwrap();
        &element[start..start + length]
    }

    #[test]
    fn titles_sit_over_the_centre_of_their_panels() {
        // three panels in two columns, as the device plots lay them out
        let titles = ["nmos, W / L 0.72 / 0.13 µm", "pmos, W / L 1.12 / 0.13 µm", "nmos, W / L 5.00 / 0.13 µm"];
        let panels: Vec<Panel> = titles
            .iter()
            .enumerate()
            .map(|(index, title)| Panel {
                title: title.to_string(),
                x_label: "Vgs (V)".into(),
                y_label: "√Id (√µA)".into(),
                series: vec![Series {
                    name: "measured".into(),
                    colour: 0,
                    style: Style::Markers,
                    points: vec![(0.0, 0.0), (1.2, 10.0 * (index + 1) as f64)],
                }],
            })
            .collect();
        let text = svg(&panels, 2, "note");

        let plot_width = WIDTH - LEFT - RIGHT;
        for (index, title) in titles.iter().enumerate() {
            let (x0, y0) = (WIDTH * (index % 2) as f64, HEIGHT * (index / 2) as f64);
            let elements: Vec<&str> = text.lines().filter(|line| line.starts_with("<text") && line.ends_with(&format!(">{title}</text>"))).collect();
            assert_eq!(elements.len(), 1, "{title}: {elements:?}");
            let element = elements[0];

            let x: f64 = attribute(element, "x").parse().unwrap();
            let y: f64 = attribute(element, "y").parse().unwrap();
            assert_eq!(attribute(element, "text-anchor"), "middle", "{element}");
            assert!((x - (x0 + LEFT + plot_width / 2.0)).abs() < 0.05, "{title}: x {x}");
            assert!((y - (y0 + 18.0)).abs() < 0.05, "{title}: y {y}");
        }
    }
}
