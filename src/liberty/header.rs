// ============================================================================
// header.rs    library header of a kit Liberty file
// ============================================================================

use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::Edge;

// ----------------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------------

/// Threshold levels of one edge, in percent of the supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input: f64,
    pub output: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub library: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub rise: Thresholds,
    pub fall: Thresholds,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub operating_conditions: OperatingConditions,
    /// `voltage_map (name, volts)` entries in file order; the core headers have none.
    pub voltage_map: Vec<(String, f64)>,
}

/// The supplies of an io header that a level shifter spans, in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct IoSupplies {
    pub vdd: f64,
    pub iovdd: f64,
    pub vss: f64,
}

impl Header {
    pub fn read(path: &Path) -> Result<Header> {
        let file = File::open(path).with_context(|| format!("cannot open Liberty file {}", path.display()))?;
        parse(BufReader::new(file), &path.display().to_string())
    }

    /// The core, io and ground supplies of an io header's voltage_map.
    pub fn io_supplies(&self) -> Result<IoSupplies> {
        if self.voltage_map.is_empty() {
            bail!("library {} has no voltage_map, so the supplies of a level shifter are not known", self.library);
        }
        let volts = |name: &str| {
            self.voltage_map.iter().find(|(found, _)| found == name).map(|(_, value)| *value).ok_or_else(|| {
                let names: Vec<&str> = self.voltage_map.iter().map(|(found, _)| found.as_str()).collect();
                anyhow!("library {} has no voltage_map of {name}; it maps {}", self.library, names.join(", "))
            })
        };
        Ok(IoSupplies { vdd: volts("vdd")?, iovdd: volts("iovdd")?, vss: volts("vss")? })
    }

    pub fn thresholds(&self, edge: Edge) -> &Thresholds {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }

    /// Delay reference level of an input edge, as a fraction of the supply.
    pub fn input_threshold(&self, edge: Edge) -> f64 {
        self.thresholds(edge).input / 100.0
    }

    pub fn output_threshold(&self, edge: Edge) -> f64 {
        self.thresholds(edge).output / 100.0
    }

    pub fn slew_lower(&self, edge: Edge) -> f64 {
        self.thresholds(edge).slew_lower / 100.0
    }

    pub fn slew_upper(&self, edge: Edge) -> f64 {
        self.thresholds(edge).slew_upper / 100.0
    }
}

/// Reads the library header from Liberty text, up to the first cell group.
/// `source` names the text in messages.
pub fn parse(reader: impl BufRead, source: &str) -> Result<Header> {
    let mut lexer = Lexer::new(reader, source);
    let library = read_library(&mut lexer)?;
    Reader { source, library: &library }.header()
}

// ----------------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
enum Kind {
    Word(String),
    Text(String),
    Mark(char),
}

#[derive(Clone, Debug)]
struct Token {
    kind: Kind,
    line: usize,
}

impl Token {
    fn describe(&self) -> String {
        match &self.kind {
            Kind::Word(word) => format!("'{word}'"),
            Kind::Text(text) => format!("\"{text}\""),
            Kind::Mark(mark) => format!("'{mark}'"),
        }
    }
}

const MARKS: &str = "(){}:;,";

fn is_word_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || "_.+-!&|^*'[]<>=$#".contains(c)
}

/// Pulls lines from the reader only as tokens are asked for, so nothing past
/// the last token taken is ever read.
struct Lexer<'a, R: BufRead> {
    reader: R,
    source: &'a str,
    chars: Vec<char>,
    position: usize,
    line: usize,
    ended: bool,
}

impl<'a, R: BufRead> Lexer<'a, R> {
    fn new(reader: R, source: &'a str) -> Self {
        Lexer { reader, source, chars: Vec::new(), position: 0, line: 0, ended: false }
    }

    fn error(&self, line: usize, message: impl std::fmt::Display) -> anyhow::Error {
        anyhow!("{}:{}: {}", self.source, line, message)
    }

    /// Loads the next line; false at the end of the text.
    fn fill(&mut self) -> Result<bool> {
        if self.ended {
            return Ok(false);
        }
        let mut text = String::new();
        let count = self
            .reader
            .read_line(&mut text)
            .map_err(|error| self.error(self.line + 1, format!("cannot read line: {error}")))?;
        if count == 0 {
            self.ended = true;
            return Ok(false);
        }
        self.line += 1;
        self.chars = text.trim_end_matches(['\n', '\r']).chars().collect();
        self.position = 0;
        Ok(true)
    }

    fn peek_char(&self, offset: usize) -> Option<char> {
        self.chars.get(self.position + offset).copied()
    }

    fn rest_is_blank(&self, from: usize) -> bool {
        self.chars[from..].iter().all(|c| c.is_whitespace())
    }

    fn next(&mut self) -> Result<Option<Token>> {
        loop {
            let Some(c) = self.peek_char(0) else {
                if !self.fill()? {
                    return Ok(None);
                }
                continue;
            };
            let line = self.line;

            // blanks, continuations and comments
            if c.is_whitespace() {
                self.position += 1;
                continue;
            }
            if c == '\\' {
                if !self.rest_is_blank(self.position + 1) {
                    return Err(self.error(line, "stray backslash"));
                }
                self.position = self.chars.len();
                continue;
            }
            if c == '/' && self.peek_char(1) == Some('/') {
                self.position = self.chars.len();
                continue;
            }
            if c == '/' && self.peek_char(1) == Some('*') {
                self.position += 2;
                self.skip_comment(line)?;
                continue;
            }

            // strings
            if c == '"' {
                self.position += 1;
                let text = self.string(line)?;
                return Ok(Some(Token { kind: Kind::Text(text), line }));
            }

            // marks and words
            if MARKS.contains(c) {
                self.position += 1;
                return Ok(Some(Token { kind: Kind::Mark(c), line }));
            }
            if is_word_char(c) {
                let start = self.position;
                while self.peek_char(0).is_some_and(is_word_char) {
                    self.position += 1;
                }
                let word = self.chars[start..self.position].iter().collect();
                return Ok(Some(Token { kind: Kind::Word(word), line }));
            }
            return Err(self.error(line, format!("unexpected character '{c}'")));
        }
    }

    fn skip_comment(&mut self, start: usize) -> Result<()> {
        loop {
            match self.peek_char(0) {
                Some('*') if self.peek_char(1) == Some('/') => {
                    self.position += 2;
                    return Ok(());
                }
                Some(_) => self.position += 1,
                None => {
                    if !self.fill()? {
                        return Err(self.error(start, "comment is not closed"));
                    }
                }
            }
        }
    }

    /// A quoted string may run onto the next line only after a backslash.
    fn string(&mut self, start: usize) -> Result<String> {
        let mut text = String::new();
        loop {
            match self.peek_char(0) {
                Some('"') => {
                    self.position += 1;
                    return Ok(text);
                }
                Some('\\') if self.rest_is_blank(self.position + 1) => {
                    if !self.fill()? {
                        return Err(self.error(start, "string is not closed"));
                    }
                }
                Some(c) => {
                    text.push(c);
                    self.position += 1;
                }
                None => return Err(self.error(start, "string is not closed")),
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Statements
// ----------------------------------------------------------------------------

#[derive(Debug)]
enum Body {
    Simple(String),
    Complex(Vec<String>),
    Group(Vec<String>, Vec<Statement>),
}

#[derive(Debug)]
struct Statement {
    name: String,
    line: usize,
    body: Body,
}

fn value(token: Option<Token>) -> Option<String> {
    match token?.kind {
        Kind::Word(word) => Some(word),
        Kind::Text(text) => Some(text),
        Kind::Mark(_) => None,
    }
}

/// The library group, cut off at its first cell group.
fn read_library<R: BufRead>(lexer: &mut Lexer<R>) -> Result<Statement> {
    let Some(first) = lexer.next()? else {
        bail!("{}: no library group", lexer.source);
    };
    if first.kind != Kind::Word("library".into()) {
        return Err(lexer.error(first.line, format!("expected 'library', found {}", first.describe())));
    }
    let Some(Token { kind: Kind::Mark('('), .. }) = lexer.next()? else {
        return Err(lexer.error(first.line, "expected '(' after 'library'"));
    };
    let arguments = arguments(lexer, first.line)?;
    match lexer.next()? {
        Some(Token { kind: Kind::Mark('{'), .. }) => {}
        _ => return Err(lexer.error(first.line, "expected '{' after the library name")),
    }
    let items = body(lexer, "library", first.line, true)?;
    Ok(Statement { name: "library".into(), line: first.line, body: Body::Group(arguments, items) })
}

/// Values up to the closing parenthesis, separated by commas.
fn arguments<R: BufRead>(lexer: &mut Lexer<R>, start: usize) -> Result<Vec<String>> {
    let mut values = Vec::new();
    loop {
        let Some(token) = lexer.next()? else {
            return Err(lexer.error(start, "parenthesis is not closed"));
        };
        match &token.kind {
            Kind::Mark(')') if values.is_empty() => return Ok(values),
            Kind::Word(text) | Kind::Text(text) => values.push(text.clone()),
            Kind::Mark(_) => {
                return Err(lexer.error(token.line, format!("expected a value, found {}", token.describe())))
            }
        }
        match lexer.next()? {
            Some(Token { kind: Kind::Mark(')'), .. }) => return Ok(values),
            Some(Token { kind: Kind::Mark(','), .. }) => {}
            Some(token) => {
                return Err(lexer.error(token.line, format!("expected ',' or ')', found {}", token.describe())))
            }
            None => return Err(lexer.error(start, "parenthesis is not closed")),
        }
    }
}

/// Statements up to the closing brace. At library level, reading stops at
/// the word `cell` and the rest of the text is never read.
fn body<R: BufRead>(lexer: &mut Lexer<R>, group: &str, start: usize, library: bool) -> Result<Vec<Statement>> {
    let mut items = Vec::new();
    loop {
        let Some(token) = lexer.next()? else {
            return Err(lexer.error(start, format!("group {group} is not closed")));
        };
        let name = match token.kind {
            Kind::Mark('}') => return Ok(items),
            Kind::Word(ref word) if library && word == "cell" => return Ok(items),
            Kind::Word(word) => word,
            _ => {
                return Err(lexer.error(
                    token.line,
                    format!("expected an attribute or group name, found {}", token.describe()),
                ))
            }
        };
        items.push(statement(lexer, name, token.line)?);
    }
}

fn statement<R: BufRead>(lexer: &mut Lexer<R>, name: String, line: usize) -> Result<Statement> {
    let garbled = |lexer: &Lexer<R>, found: Option<Token>, expected: &str| {
        let found = found.map_or("end of text".to_string(), |token| token.describe());
        lexer.error(line, format!("{name}: expected {expected}, found {found}"))
    };
    match lexer.next()? {
        Some(Token { kind: Kind::Mark(':'), .. }) => {
            let token = lexer.next()?;
            let Some(text) = value(token.clone()) else {
                return Err(garbled(lexer, token, "a value"));
            };
            match lexer.next()? {
                Some(Token { kind: Kind::Mark(';'), .. }) => Ok(Statement { name, line, body: Body::Simple(text) }),
                other => Err(garbled(lexer, other, "';'")),
            }
        }
        Some(Token { kind: Kind::Mark('('), .. }) => {
            let values = arguments(lexer, line)?;
            match lexer.next()? {
                Some(Token { kind: Kind::Mark(';'), .. }) => Ok(Statement { name, line, body: Body::Complex(values) }),
                Some(Token { kind: Kind::Mark('{'), .. }) => {
                    let items = body(lexer, &name, line, false)?;
                    Ok(Statement { name, line, body: Body::Group(values, items) })
                }
                other => Err(garbled(lexer, other, "';' or '{'")),
            }
        }
        other => Err(garbled(lexer, other, "':' or '('")),
    }
}

// ----------------------------------------------------------------------------
// Attributes
// ----------------------------------------------------------------------------

struct Reader<'a> {
    source: &'a str,
    library: &'a Statement,
}

impl Reader<'_> {
    fn items(&self) -> &[Statement] {
        match &self.library.body {
            Body::Group(_, items) => items,
            _ => &[],
        }
    }

    fn error(&self, line: usize, message: impl std::fmt::Display) -> anyhow::Error {
        anyhow!("{}:{}: {}", self.source, line, message)
    }

    fn only<'b>(&self, items: &'b [Statement], name: &str, group: &str, line: usize) -> Result<&'b Statement> {
        let mut found = items.iter().filter(|item| item.name == name);
        let Some(first) = found.next() else {
            return Err(self.error(line, format!("{group} has no {name}")));
        };
        if let Some(second) = found.next() {
            return Err(self.error(second.line, format!("{name} is given twice in {group}")));
        }
        Ok(first)
    }

    fn simple_in(&self, items: &[Statement], name: &str, group: &str, line: usize) -> Result<(String, usize)> {
        let item = self.only(items, name, group, line)?;
        match &item.body {
            Body::Simple(text) => Ok((text.clone(), item.line)),
            _ => Err(self.error(item.line, format!("{name} is not a simple attribute"))),
        }
    }

    fn number_in(&self, items: &[Statement], name: &str, group: &str, line: usize) -> Result<f64> {
        let (text, line) = self.simple_in(items, name, group, line)?;
        number(&text).ok_or_else(|| self.error(line, format!("{name} '{text}' is not a number")))
    }

    fn simple(&self, name: &str) -> Result<(String, usize)> {
        self.simple_in(self.items(), name, &self.group(), self.library.line)
    }

    fn text(&self, name: &str) -> Result<String> {
        Ok(self.simple(name)?.0)
    }

    fn number(&self, name: &str) -> Result<f64> {
        self.number_in(self.items(), name, &self.group(), self.library.line)
    }

    fn name(&self) -> String {
        match &self.library.body {
            Body::Group(arguments, _) => arguments.first().cloned().unwrap_or_default(),
            _ => String::new(),
        }
    }

    fn group(&self) -> String {
        format!("library {}", self.name())
    }

    fn percent(&self, name: &str) -> Result<f64> {
        let value = self.number(name)?;
        if !(value > 0.0 && value < 100.0) {
            let (_, line) = self.simple(name)?;
            return Err(self.error(line, format!("{name} {value} is not between 0 and 100")));
        }
        Ok(value)
    }

    fn thresholds(&self, edge: Edge) -> Result<Thresholds> {
        let edge = edge.name();
        let thresholds = Thresholds {
            input: self.percent(&format!("input_threshold_pct_{edge}"))?,
            output: self.percent(&format!("output_threshold_pct_{edge}"))?,
            slew_lower: self.percent(&format!("slew_lower_threshold_pct_{edge}"))?,
            slew_upper: self.percent(&format!("slew_upper_threshold_pct_{edge}"))?,
        };
        if thresholds.slew_lower >= thresholds.slew_upper {
            let (_, line) = self.simple(&format!("slew_upper_threshold_pct_{edge}"))?;
            return Err(self.error(line, format!("slew thresholds of the {edge} edge are not in order")));
        }
        Ok(thresholds)
    }

    fn unit(&self, name: &str, expected: &str) -> Result<String> {
        let (text, line) = self.simple(name)?;
        if text != expected {
            return Err(self.error(line, format!("{name} is \"{text}\"; walef writes \"{expected}\" and reads no other")));
        }
        Ok(text)
    }

    fn capacitive_load_unit(&self) -> Result<(f64, String)> {
        let item = self.only(self.items(), "capacitive_load_unit", &self.group(), self.library.line)?;
        let Body::Complex(values) = &item.body else {
            return Err(self.error(item.line, "capacitive_load_unit is not a complex attribute"));
        };
        let [scale, unit] = values.as_slice() else {
            return Err(self.error(item.line, "capacitive_load_unit does not have two values"));
        };
        let scale = number(scale).ok_or_else(|| self.error(item.line, "capacitive_load_unit scale is not a number"))?;
        if scale != 1.0 || !unit.eq_ignore_ascii_case("pf") {
            return Err(self.error(item.line, format!("capacitive_load_unit is ({scale},{unit}); walef writes (1,pf)")));
        }
        Ok((scale, unit.clone()))
    }

    /// The group that default_operating_conditions names, else the only one.
    fn operating_conditions(&self) -> Result<OperatingConditions> {
        let groups: Vec<&Statement> = self.items().iter().filter(|item| item.name == "operating_conditions").collect();
        let default = self.items().iter().find(|item| item.name == "default_operating_conditions");
        let chosen = match default {
            Some(_) => {
                let (name, line) = self.simple("default_operating_conditions")?;
                let found = groups.iter().find(|group| matches!(&group.body, Body::Group(arguments, _) if arguments.first() == Some(&name)));
                *found.ok_or_else(|| self.error(line, format!("no operating_conditions group is named {name}")))?
            }
            None => match groups.as_slice() {
                [only] => *only,
                [] => return Err(self.error(self.library.line, format!("{} has no operating_conditions", self.group()))),
                _ => {
                    return Err(self.error(
                        self.library.line,
                        "several operating_conditions groups and no default_operating_conditions",
                    ))
                }
            },
        };
        let Body::Group(arguments, items) = &chosen.body else {
            return Err(self.error(chosen.line, "operating_conditions is not a group"));
        };
        let [name] = arguments.as_slice() else {
            return Err(self.error(chosen.line, "operating_conditions does not have one name"));
        };
        let group = format!("operating_conditions {name}");
        Ok(OperatingConditions {
            name: name.clone(),
            process: self.number_in(items, "process", &group, chosen.line)?,
            temperature: self.number_in(items, "temperature", &group, chosen.line)?,
            voltage: self.number_in(items, "voltage", &group, chosen.line)?,
        })
    }

    /// Every `voltage_map (name, volts)` of the library group.
    fn voltage_map(&self) -> Result<Vec<(String, f64)>> {
        let mut found: Vec<(String, f64)> = Vec::new();
        for item in self.items().iter().filter(|item| item.name == "voltage_map") {
            let Body::Complex(values) = &item.body else {
                return Err(self.error(item.line, "voltage_map is not a complex attribute"));
            };
            let [name, volts] = values.as_slice() else {
                return Err(self.error(item.line, "voltage_map does not have a name and a voltage"));
            };
            let volts = number(volts).ok_or_else(|| self.error(item.line, format!("voltage_map of {name}: '{volts}' is not a number")))?;
            if found.iter().any(|(earlier, _)| earlier == name) {
                return Err(self.error(item.line, format!("voltage_map of {name} is given twice")));
            }
            found.push((name.clone(), volts));
        }
        Ok(found)
    }

    fn header(&self) -> Result<Header> {
        let library = self.name();
        if library.is_empty() {
            return Err(self.error(self.library.line, "library has no name"));
        }

        // units
        let delay_model = self.unit("delay_model", "table_lookup")?;
        let time_unit = self.unit("time_unit", "1ns")?;
        let voltage_unit = self.unit("voltage_unit", "1V")?;
        let capacitive_load_unit = self.capacitive_load_unit()?;

        // derate
        let slew_derate_from_library = self.number("slew_derate_from_library")?;
        if !(slew_derate_from_library > 0.0 && slew_derate_from_library <= 1.0) {
            let (_, line) = self.simple("slew_derate_from_library")?;
            return Err(self.error(line, format!("slew_derate_from_library {slew_derate_from_library} is not in (0, 1]")));
        }

        Ok(Header {
            library,
            delay_model,
            time_unit,
            voltage_unit,
            current_unit: self.text("current_unit")?,
            pulling_resistance_unit: self.text("pulling_resistance_unit")?,
            leakage_power_unit: self.text("leakage_power_unit")?,
            capacitive_load_unit,
            rise: self.thresholds(Edge::Rise)?,
            fall: self.thresholds(Edge::Fall)?,
            slew_derate_from_library,
            nom_process: self.number("nom_process")?,
            nom_temperature: self.number("nom_temperature")?,
            nom_voltage: self.number("nom_voltage")?,
            operating_conditions: self.operating_conditions()?,
            voltage_map: self.voltage_map()?,
        })
    }
}

fn number(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"/* small header
   written for this test */
library (small_lib) {
  // units
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pF);
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_process : 1.5;
  nom_temperature : -10;
  nom_voltage : 0.9;
  operating_conditions (slow) {
    process : 2;
    temperature : 100;
    voltage : 0.8;
  }
  operating_conditions ("fast") {
    process : 0.5;
    temperature : -10;
    voltage : 0.9;
  }
  default_operating_conditions : fast;
  note : "a \
continued string";
  wire_load_from_area (0, 635, 0_1k);
  lu_table_template (delay) {
    index_1 ("0.1, 0.2");
    values ( \
      "1, 2", \
      "3, 4" \
    );
  }
}
"#;

    fn small(text: &str) -> Result<Header> {
        parse(text.as_bytes(), "small.lib")
    }

    #[test]
    fn liberty_header_small_in_full() {
        let header = small(SMALL).unwrap();
        let expected = Header {
            library: "small_lib".into(),
            delay_model: "table_lookup".into(),
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            pulling_resistance_unit: "1ohm".into(),
            leakage_power_unit: "1nW".into(),
            capacitive_load_unit: (1.0, "pF".into()),
            rise: Thresholds { input: 40.0, output: 45.0, slew_lower: 10.0, slew_upper: 90.0 },
            fall: Thresholds { input: 60.0, output: 55.0, slew_lower: 30.0, slew_upper: 70.0 },
            slew_derate_from_library: 0.5,
            nom_process: 1.5,
            nom_temperature: -10.0,
            nom_voltage: 0.9,
            operating_conditions: OperatingConditions {
                name: "fast".into(),
                process: 0.5,
                temperature: -10.0,
                voltage: 0.9,
            },
            voltage_map: Vec::new(),
        };
        assert_eq!(header, expected);

        // fractions
        assert_eq!(header.input_threshold(Edge::Fall), 0.6);
        assert_eq!(header.output_threshold(Edge::Rise), 0.45);
        assert_eq!(header.slew_lower(Edge::Fall), 0.3);
        assert_eq!(header.slew_upper(Edge::Rise), 0.9);
    }

    #[test]
    fn liberty_header_kit_tt() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set to read the kit Liberty header");
        let path = Path::new(&root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let header = Header::read(&path).unwrap();
        assert_eq!(header.library, "sg13g2_stdcell_typ_1p20V_25C");
        assert_eq!(header.operating_conditions.name, "sg13g2_stdcell_typ_1p20V_25C");
        assert_eq!(header.operating_conditions.voltage, 1.2);
        assert_eq!(header.operating_conditions.temperature, 25.0);
        assert_eq!(header.nom_voltage, 1.2);
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.rise, Thresholds { input: 50.0, output: 50.0, slew_lower: 20.0, slew_upper: 80.0 });
        assert_eq!(header.fall, header.rise);
        assert_eq!(header.slew_derate_from_library, 1.0);
    }

    #[test]
    fn liberty_header_missing_threshold() {
        let text = SMALL.replace("  slew_upper_threshold_pct_fall : 70;\n", "");
        let error = format!("{:#}", small(&text).unwrap_err());
        assert!(error.contains("small.lib:3:") && error.contains("slew_upper_threshold_pct_fall"), "{error}");
    }

    #[test]
    fn liberty_header_unterminated_group() {
        let text = &SMALL[..SMALL.rfind('}').unwrap()];
        let error = format!("{:#}", small(text).unwrap_err());
        assert!(error.contains("small.lib:3:") && error.contains("not closed"), "{error}");

        let text = SMALL.replace("    voltage : 0.8;\n  }\n", "    voltage : 0.8;\n");
        assert!(small(&text).is_err());
    }

    #[test]
    fn liberty_header_unterminated_string() {
        let error = format!("{:#}", small(&SMALL.replace("\"1mA\"", "\"1mA")).unwrap_err());
        assert!(error.contains("small.lib:8:") && error.contains("string"), "{error}");
    }

    #[test]
    fn liberty_header_garbled_line() {
        let text = SMALL.replace("nom_voltage : 0.9;", "nom_voltage 0.9;");
        let error = format!("{:#}", small(&text).unwrap_err());
        assert!(error.contains("small.lib:23:"), "{error}");

        let text = SMALL.replace("nom_process : 1.5;", "nom_process : 1.5");
        let error = format!("{:#}", small(&text).unwrap_err());
        assert!(error.contains("small.lib:21:"), "{error}");

        let text = SMALL.replace("nom_voltage : 0.9;", "nom_voltage : 0.9v;");
        let error = format!("{:#}", small(&text).unwrap_err());
        assert!(error.contains("small.lib:23:") && error.contains("not a number"), "{error}");
    }

    #[test]
    fn liberty_header_units_checked() {
        assert!(small(&SMALL.replace("\"1ns\"", "\"1ps\"")).is_err());
        assert!(small(&SMALL.replace("(1, pF)", "(1, ff)")).is_err());
        assert!(small(&SMALL.replace("(1, pF)", "(1000, ff)")).is_err());
    }

    #[test]
    fn liberty_header_stops_at_cell() {
        let end = SMALL.rfind('}').unwrap();
        let text = format!("{}  cell (inv) {{\n    area : @@ garbled\n  \"open string\n", &SMALL[..end]);
        assert_eq!(small(&text).unwrap(), small(SMALL).unwrap());
    }

    /// The io header of the tt corner: 10 % and 90 % slews, 50 % trip points,
    /// the units walef writes, and the core, io and ground supplies.
    #[test]
    fn io_header_at_tt() {
        let kit = crate::kit::Kit::open(crate::kit::KIT).unwrap_or_else(|error| panic!("this test reads the kit's io header: {error:#}"));
        let path = kit.root.join("libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let header = Header::read(&path).unwrap();
        for edge in [Edge::Rise, Edge::Fall] {
            let found = header.thresholds(edge);
            assert_eq!((found.slew_lower, found.slew_upper, found.input, found.output), (10.0, 90.0, 50.0, 50.0), "{edge:?}");
        }
        assert_eq!((header.time_unit.as_str(), header.voltage_unit.as_str()), ("1ns", "1V"));
        assert_eq!(header.capacitive_load_unit.0, 1.0);
        assert_eq!(header.io_supplies().unwrap(), IoSupplies { vdd: 1.2, iovdd: 3.3, vss: 0.0 });
        assert_eq!(header.operating_conditions.temperature, 25.0);
    }

    #[test]
    fn io_supplies_refused_without_voltage_map() {
        let header = small(SMALL).unwrap();
        assert!(header.voltage_map.is_empty());
        let error = header.io_supplies().unwrap_err().to_string();
        assert!(error.contains("library small_lib has no voltage_map"), "{error}");

        let mapped = SMALL.replace("  // units", "  voltage_map (vdd, 1.2);\n  voltage_map (vss, 0);\n  // units");
        let header = small(&mapped).unwrap();
        assert_eq!(header.voltage_map, vec![("vdd".to_string(), 1.2), ("vss".to_string(), 0.0)]);
        let error = header.io_supplies().unwrap_err().to_string();
        assert!(error.contains("has no voltage_map of iovdd; it maps vdd, vss"), "{error}");

        let twice = SMALL.replace("  // units", "  voltage_map (vdd, 1.2);\n  voltage_map (vdd, 1.3);\n  // units");
        assert!(format!("{:#}", small(&twice).unwrap_err()).contains("voltage_map of vdd is given twice"));
        let garbled = SMALL.replace("  // units", "  voltage_map (vdd, high);\n  // units");
        assert!(format!("{:#}", small(&garbled).unwrap_err()).contains("'high' is not a number"));
    }
}
