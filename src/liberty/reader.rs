use crate::model::{Table, Timing, Unit};
use anyhow::{anyhow, bail, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_till, take_until, take_while1};
use nom::character::complete::{char, line_ending, multispace1, space0};
use nom::combinator::{map, opt, value};
use nom::multi::{many0, separated_list0};
use nom::sequence::{delimited, tuple};
use nom::IResult;
use std::cell::Cell;
use std::collections::HashMap;
use std::path::Path;

#[derive(Clone, Debug)]
pub(crate) enum Value {
    Text(String),
    Word(String),
}

impl Value {
    fn text(&self) -> &str {
        match self {
            Value::Text(text) | Value::Word(text) => text,
        }
    }
}

#[derive(Debug)]
pub(crate) enum Body {
    Simple(Value),
    Complex(Vec<Value>),
    Group(Vec<Value>, Vec<Statement>),
}

#[derive(Debug)]
pub(crate) struct Statement {
    pub name: String,
    pub line: usize,
    pub body: Body,
}

enum Head {
    Simple(Value),
    Complex(Vec<Value>),
    Open(Vec<Value>),
}

// lexical pieces

fn blank(input: &str) -> IResult<&str, ()> {
    let comment = value((), delimited(tag("/*"), take_until("*/"), tag("*/")));
    let continuation = value((), tuple((char('\\'), space0, line_ending)));
    value((), many0(alt((value((), multispace1), comment, continuation))))(input)
}

fn identifier(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')(input)
}

fn quoted(input: &str) -> IResult<&str, Value> {
    let body = take_till(|c| c == '"' || c == '\n');
    map(delimited(char('"'), body, char('"')), |text: &str| Value::Text(text.to_string()))(input)
}

fn word(input: &str) -> IResult<&str, Value> {
    let body = take_while1(|c: char| c.is_ascii_alphanumeric() || "_.+-".contains(c));
    map(body, |text: &str| Value::Word(text.to_string()))(input)
}

fn item(input: &str) -> IResult<&str, Value> {
    alt((quoted, word))(input)
}

fn arguments(input: &str) -> IResult<&str, Vec<Value>> {
    let comma = tuple((blank, char(','), blank));
    delimited(tuple((char('('), blank)), separated_list0(comma, item), tuple((blank, char(')'))))(input)
}

// one statement up to its `;` or opening brace

fn head(input: &str) -> IResult<&str, (&str, Head)> {
    let (input, name) = identifier(input)?;
    let (input, _) = blank(input)?;
    let simple = map(tuple((char(':'), blank, item, blank, char(';'))), |(_, _, item, _, _)| Head::Simple(item));
    let bracketed = map(tuple((arguments, blank, opt(char('{')))), |(args, _, brace)| match brace {
        Some(_) => Head::Open(args),
        None => Head::Complex(args),
    });
    let (input, head) = alt((simple, bracketed))(input)?;
    match head {
        Head::Complex(args) => {
            let (input, _) = tuple((blank, char(';')))(input)?;
            Ok((input, (name, Head::Complex(args))))
        }
        other => Ok((input, (name, other))),
    }
}

// statement lists, recursing into groups

pub(crate) struct Source<'a> {
    text: &'a str,
    file: &'a str,
    end: &'a str,
    first_line: usize,
    counted: Cell<(usize, usize)>,
}

impl<'a> Source<'a> {
    // `end` names what the text runs to in messages, `first_line` is the file line of the text's start
    pub(crate) fn new(text: &'a str, file: &'a str, end: &'a str, first_line: usize) -> Self {
        Source { text, file, end, first_line, counted: Cell::new((0, first_line)) }
    }

    // The parser only moves forward, so newlines are counted on from the last lookup. Counting from
    // the start each time is quadratic in a cell group that sits tens of megabytes into a file.
    fn line(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        let (mut from, mut line) = self.counted.get();
        if offset < from {
            (from, line) = (0, self.first_line);
        }
        line += self.text.as_bytes()[from..offset].iter().filter(|byte| **byte == b'\n').count();
        self.counted.set((offset, line));
        line
    }
}

// Only the library group (depth 1) may run to the end of the text, because a header is cut at the
// first cell. Every group below it must close.
pub(crate) fn statements<'a>(source: &Source, mut input: &'a str, depth: usize, opened: usize) -> Result<(&'a str, Vec<Statement>)> {
    let mut list = Vec::new();
    loop {
        input = blank(input).map(|(rest, _)| rest).unwrap_or(input);
        let line = source.line(input);

        if input.is_empty() {
            if depth > 1 {
                bail!("{}:{}: group not closed before the end of the {}", source.file, opened, source.end);
            }
            return Ok((input, list));
        }

        if let Some(rest) = input.strip_prefix('}') {
            if depth == 0 {
                bail!("{}:{}: unmatched closing brace", source.file, line);
            }
            return Ok((rest, list));
        }

        let (rest, (name, head)) = head(input).map_err(|_| {
            let text = input.lines().next().unwrap_or("").trim();
            anyhow!("{}:{}: cannot parse `{}`", source.file, line, text)
        })?;
        let body = match head {
            Head::Simple(item) => Body::Simple(item),
            Head::Complex(args) => Body::Complex(args),
            Head::Open(args) => {
                let (after, children) = statements(source, rest, depth + 1, line)?;
                input = after;
                list.push(Statement { name: name.to_string(), line, body: Body::Group(args, children) });
                continue;
            }
        };
        list.push(Statement { name: name.to_string(), line, body });
        input = rest;
    }
}

// the name and contents of the one library group at the top
pub(crate) fn library<'a>(top: &'a [Statement], file: &str) -> Result<(String, &'a [Statement])> {
    match top {
        [Statement { name, line, body: Body::Group(args, children) }] if name == "library" => match args.as_slice() {
            [Value::Text(name) | Value::Word(name)] => Ok((name.clone(), children)),
            _ => bail!("{}:{}: library needs exactly one name", file, line),
        },
        [first, ..] => bail!("{}:{}: expected a single library group", file, first.line),
        [] => bail!("{}: no library group", file),
    }
}

pub(crate) fn is_cell_start(line: &str) -> bool {
    line.trim_start().strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('('))
}

// units

fn prefix(text: &str) -> Option<f64> {
    Some(match text {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "M" => 1e6,
        _ => return None,
    })
}

// base units are matched without case because "pf" and "pF" both occur,
// while the prefix keeps its case so that m and M stay distinct
fn scale(text: &str, base: &str) -> Option<f64> {
    let split = text.len().checked_sub(base.len())?;
    if !text.is_char_boundary(split) || !text[split..].eq_ignore_ascii_case(base) {
        return None;
    }
    prefix(&text[..split])
}

pub(crate) fn unit(text: &str, base: &str) -> Option<f64> {
    let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
    let number: f64 = text[..split].parse().ok()?;
    if number <= 0.0 {
        return None;
    }
    Some(number * scale(&text[split..], base)?)
}

pub(crate) fn capacitance_unit(number: f64, text: &str) -> Option<f64> {
    if number <= 0.0 {
        return None;
    }
    Some(number * scale(text, "f")?)
}

// attribute lookup

pub(crate) struct Attributes<'a> {
    file: &'a str,
    place: String,
    found: HashMap<&'a str, Vec<&'a Statement>>,
}

impl<'a> Attributes<'a> {
    pub(crate) fn new(file: &'a str, list: &'a [Statement]) -> Self {
        Self::at(file, file.to_string(), list)
    }

    // the attributes of a group, whose line is then named when one is missing
    fn of_group(file: &'a str, group: &Statement, list: &'a [Statement]) -> Self {
        Self::at(file, format!("{}:{}", file, group.line), list)
    }

    fn at(file: &'a str, place: String, list: &'a [Statement]) -> Self {
        let mut found: HashMap<&str, Vec<&Statement>> = HashMap::new();
        for statement in list.iter().filter(|statement| !matches!(statement.body, Body::Group(..))) {
            found.entry(&statement.name).or_default().push(statement);
        }
        Attributes { file, place, found }
    }

    // complex attributes such as define and voltage_map legitimately repeat, so
    // a repeat is refused only for the keys that are read
    fn find(&self, key: &str) -> Result<Option<&'a Statement>> {
        match self.found.get(key).map(Vec::as_slice) {
            Some([statement]) => Ok(Some(statement)),
            Some([first, second, ..]) => bail!("{}:{}: {} repeats line {}", self.file, second.line, key, first.line),
            _ => Ok(None),
        }
    }

    fn get(&self, key: &str) -> Result<&'a Statement> {
        match self.find(key)? {
            Some(statement) => Ok(statement),
            None => bail!("{}: missing {}", self.place, key),
        }
    }

    pub(crate) fn number(&self, key: &str) -> Result<(f64, usize)> {
        let statement = self.get(key)?;
        if let Body::Simple(Value::Word(text)) = &statement.body {
            if let Ok(number) = text.parse::<f64>() {
                return Ok((number, statement.line));
            }
        }
        bail!("{}:{}: {} is not a number", self.file, statement.line, key)
    }

    pub(crate) fn percent(&self, key: &str) -> Result<(f64, usize)> {
        let (number, line) = self.number(key)?;
        if !(0.0..=100.0).contains(&number) {
            bail!("{}:{}: {} is {}, outside 0 to 100", self.file, line, key, number);
        }
        Ok((number, line))
    }

    pub(crate) fn unit(&self, key: &str, base: &str) -> Result<Unit> {
        let statement = self.get(key)?;
        let text = match &statement.body {
            Body::Simple(Value::Text(text)) | Body::Simple(Value::Word(text)) => text,
            _ => bail!("{}:{}: {} is not a unit string", self.file, statement.line, key),
        };
        match unit(text, base) {
            Some(si) => Ok(Unit { text: text.clone(), si }),
            None => bail!("{}:{}: {} \"{}\" is not a unit of {}", self.file, statement.line, key, text, base),
        }
    }

    pub(crate) fn capacitance(&self) -> Result<Unit> {
        let key = "capacitive_load_unit";
        let statement = self.get(key)?;
        if let Body::Complex(args) = &statement.body {
            if let [Value::Word(number), Value::Text(text) | Value::Word(text)] = args.as_slice() {
                let si = number.parse().ok().and_then(|number| capacitance_unit(number, text));
                if let Some(si) = si {
                    return Ok(Unit { text: text.clone(), si });
                }
            }
        }
        bail!("{}:{}: {} is not of the form (number, \"pf\")", self.file, statement.line, key)
    }

    fn text(&self, key: &str) -> Result<Option<String>> {
        let Some(statement) = self.find(key)? else { return Ok(None) };
        match &statement.body {
            Body::Simple(value) => Ok(Some(value.text().to_string())),
            _ => bail!("{}:{}: {} is not a simple attribute", self.file, statement.line, key),
        }
    }
}

// cell tables

#[derive(Clone, Debug, PartialEq)]
pub struct CellTables {
    pub name: String,
    pub pins: Vec<PinTables>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinTables {
    pub name: String,
    pub timing: Vec<Timing>,
}

const SLEW_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

struct Library<'a> {
    file: &'a str,
    second: f64,
    farad: f64,
    templates: HashMap<&'a str, Vec<(&'a Statement, &'a [Statement])>>,
}

fn groups<'a>(list: &'a [Statement], name: &'a str) -> impl Iterator<Item = (&'a Statement, &'a [Value], &'a [Statement])> {
    list.iter().filter_map(move |statement| match &statement.body {
        Body::Group(args, children) if statement.name == name => Some((statement, args.as_slice(), children.as_slice())),
        _ => None,
    })
}

// `part` names the row of a values list, which may run over several lines
fn numbers(file: &str, statement: &Statement, part: &str, text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|number| {
            let number = number.trim();
            match number.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => bail!("{}:{}: {}{} holds `{}`, which is not a number", file, statement.line, part, statement.name, number),
            }
        })
        .collect()
}

fn index(file: &str, statement: &Statement) -> Result<Vec<f64>> {
    match &statement.body {
        Body::Complex(args) if !args.is_empty() => {
            let joined: Vec<&str> = args.iter().map(Value::text).collect();
            numbers(file, statement, "", &joined.join(","))
        }
        _ => bail!("{}:{}: {} is not a list of numbers", file, statement.line, statement.name),
    }
}

impl Library<'_> {
    fn template(&self, table: &Statement, name: &str) -> Result<(&Statement, &[Statement])> {
        match self.templates.get(name).map(Vec::as_slice) {
            Some([template]) => Ok(*template),
            Some([first, second, ..]) => bail!("{}:{}: lu_table_template {} repeats line {}", self.file, second.0.line, name, first.0.line),
            _ => bail!("{}:{}: {} uses template {}, which the header does not define", self.file, table.line, table.name, name),
        }
    }

    // Indexes that the table leaves out come from its template. The project's tables put slew on
    // index_1 and load on index_2, so a template in the other order is refused rather than transposed.
    fn table(&self, statement: &Statement, args: &[Value], children: &[Statement]) -> Result<Table> {
        let file = self.file;
        let here = Attributes::of_group(file, statement, children);
        let template = match args {
            [name] => name.text(),
            _ => bail!("{}:{}: {} needs one template name", file, statement.line, statement.name),
        };
        let values = here.get("values")?;
        let Body::Complex(rows) = &values.body else { bail!("{}:{}: values is not a list of rows", file, values.line) };
        let rows = rows.iter().enumerate().map(|(row, text)| numbers(file, values, &format!("row {} of ", row + 1), text.text()));
        let rows = rows.collect::<Result<Vec<_>>>()?;

        if template == "scalar" {
            return match rows.as_slice() {
                [row] if row.len() == 1 => Ok(Table { index_1: vec![], index_2: vec![], values: vec![vec![row[0] * self.second]] }),
                _ => bail!("{}:{}: a scalar {} holds more than one value", file, values.line, statement.name),
            };
        }

        let (group, template_children) = self.template(statement, template)?;
        let defaults = Attributes::of_group(file, group, template_children);
        let first = defaults.text("variable_1")?.ok_or_else(|| anyhow!("{}:{}: template {} has no variable_1", file, group.line, template))?;
        let second = defaults.text("variable_2")?;
        if first != SLEW_VARIABLE || second.as_deref().is_some_and(|second| second != LOAD_VARIABLE) {
            let order = [Some(first.as_str()), second.as_deref()].into_iter().flatten().collect::<Vec<_>>().join(", ");
            bail!(
                "{}:{}: template {} has variables ({}), but a timing table is read as {} by {}",
                file,
                group.line,
                template,
                order,
                SLEW_VARIABLE,
                LOAD_VARIABLE
            );
        }

        let axis = |key: &str| -> Result<Option<Vec<f64>>> {
            match (here.find(key)?, defaults.find(key)?) {
                (Some(own), _) => index(file, own).map(Some),
                (None, Some(default)) => index(file, default).map(Some),
                (None, None) => Ok(None),
            }
        };
        let index_1 = axis("index_1")?.ok_or_else(|| anyhow!("{}:{}: {} has no index_1", file, statement.line, statement.name))?;
        let index_2 = match (second.is_some(), axis("index_2")?) {
            (true, Some(index_2)) => index_2,
            (true, None) => bail!("{}:{}: {} has no index_2", file, statement.line, statement.name),
            (false, None) => vec![],
            (false, Some(_)) => bail!("{}:{}: {} has an index_2, but template {} has one variable", file, statement.line, statement.name, template),
        };

        let matches = if index_2.is_empty() {
            matches!(rows.as_slice(), [row] if row.len() == index_1.len())
        } else {
            rows.len() == index_1.len() && rows.iter().all(|row| row.len() == index_2.len())
        };
        if !matches {
            let lengths = rows.iter().map(|row| row.len().to_string()).collect::<Vec<_>>().join(", ");
            bail!(
                "{}:{}: {} has rows of ({}) values for {} points of index_1 and {} of index_2",
                file,
                values.line,
                statement.name,
                lengths,
                index_1.len(),
                index_2.len()
            );
        }

        let values = if index_2.is_empty() { rows[0].iter().map(|value| vec![*value]).collect() } else { rows };
        Ok(Table {
            index_1: index_1.iter().map(|slew| slew * self.second).collect(),
            index_2: index_2.iter().map(|load| load * self.farad).collect(),
            values: values.iter().map(|row| row.iter().map(|time| time * self.second).collect()).collect(),
        })
    }

    fn timing(&self, group: &Statement, children: &[Statement]) -> Result<Timing> {
        let attributes = Attributes::of_group(self.file, group, children);
        let related_pin = attributes.text("related_pin")?.ok_or_else(|| anyhow!("{}:{}: missing related_pin", self.file, group.line))?;

        // Liberty's default timing_type, while a constraint group has no timing_sense at all
        let timing_type = attributes.text("timing_type")?.unwrap_or_else(|| "combinational".to_string());
        let timing_sense = attributes.text("timing_sense")?.unwrap_or_default();

        let table = |name: &str| -> Result<Option<Table>> {
            let mut found = groups(children, name);
            let Some((statement, args, rows)) = found.next() else { return Ok(None) };
            if let Some((repeat, _, _)) = found.next() {
                bail!("{}:{}: {} repeats line {}", self.file, repeat.line, name, statement.line);
            }
            self.table(statement, args, rows).map(Some)
        };
        Ok(Timing {
            related_pin,
            timing_type,
            timing_sense,
            cell_rise: table("cell_rise")?,
            rise_transition: table("rise_transition")?,
            cell_fall: table("cell_fall")?,
            fall_transition: table("fall_transition")?,
        })
    }
}

pub fn read_cell(path: &Path, cell: &str) -> Result<CellTables> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| anyhow!("{}: cannot read ({})", file, error))?;
    parse_cell(&text, &file, cell)
}

// The kit's files run to tens of megabytes, so only the header and the one cell group are parsed.
pub(crate) fn parse_cell(text: &str, file: &str, cell: &str) -> Result<CellTables> {
    let mut header_end = None;
    let mut starts = Vec::new();
    let mut offset = 0;
    for (index, line) in text.split_inclusive('\n').enumerate() {
        if is_cell_start(line) {
            header_end.get_or_insert(offset);
            if line.contains(cell) {
                let start = offset + line.len() - line.trim_start().len();
                starts.push((start, index + 1));
            }
        }
        offset += line.len();
    }

    // header
    let header = &text[..header_end.unwrap_or(text.len())];
    let (_, top) = statements(&Source::new(header, file, "header", 1), header, 0, 0)?;
    let (_, children) = library(&top, file)?;
    let attributes = Attributes::new(file, children);
    let mut library = Library { file, second: attributes.unit("time_unit", "s")?.si, farad: attributes.capacitance()?.si, templates: HashMap::new() };
    for (statement, args, body) in groups(children, "lu_table_template") {
        if let [name] = args {
            library.templates.entry(name.text()).or_default().push((statement, body));
        }
    }

    // the cell's group, told apart from cells whose names contain it
    let mut found = Vec::new();
    for (start, line) in starts {
        let source = Source::new(&text[start..], file, "file", line);
        let (rest, (_, head)) = head(&text[start..]).map_err(|_| anyhow!("{}:{}: cannot parse the cell's opening line", file, line))?;
        let Head::Open(args) = head else { bail!("{}:{}: cell does not open a group", file, line) };
        if matches!(args.as_slice(), [name] if name.text() == cell) {
            found.push((source, rest, line));
        }
    }
    let (source, rest, line) = match found.as_slice() {
        [one] => one,
        [] => bail!("{}: no cell {}", file, cell),
        [first, second, ..] => bail!("{}:{}: cell {} repeats line {}", file, second.2, cell, first.2),
    };
    let (_, children) = statements(source, rest, 2, *line)?;

    let mut pins = Vec::new();
    for (_, names, pin_children) in groups(&children, "pin") {
        let timing = groups(pin_children, "timing").map(|(group, _, body)| library.timing(group, body)).collect::<Result<Vec<_>>>()?;
        for name in names {
            pins.push(PinTables { name: name.text().to_string(), timing: timing.clone() });
        }
    }
    Ok(CellTables { name: cell.to_string(), pins })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_4";

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
    }

    fn kit_liberty(corner: &str) -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install");
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib").join(format!("sky130_fd_sc_hd__{corner}.lib"))
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs()
    }

    fn same(actual: &[f64], expected: &[f64]) -> bool {
        actual.len() == expected.len() && actual.iter().zip(expected).all(|(a, b)| close(*a, *b))
    }

    fn timing<'a>(cell: &'a CellTables, pin: &str, related: &str) -> &'a Timing {
        let pin = cell.pins.iter().find(|found| found.name == pin).unwrap();
        pin.timing.iter().find(|timing| timing.related_pin == related).unwrap()
    }

    fn small_text() -> String {
        std::fs::read_to_string(case("small.lib")).unwrap()
    }

    fn error_of(text: &str, cell: &str) -> String {
        parse_cell(text, "edited.lib", cell).unwrap_err().to_string()
    }

    #[test]
    fn kit_dfrtp_4_in_seconds_and_farads() {
        let cell = read_cell(&kit_liberty("tt_025C_1v80"), DFRTP).unwrap();
        assert_eq!(cell.name, DFRTP);
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["CLK", "D", "Q", "RESET_B"]);

        // cell_rise ("del_1_7_7") of the rising_edge group: index_2 point 7 and values row 1
        let clock = timing(&cell, "Q", "CLK");
        assert_eq!((clock.timing_type.as_str(), clock.timing_sense.as_str()), ("rising_edge", "non_unate"));
        let rise = clock.cell_rise.as_ref().unwrap();
        assert_eq!((rise.index_1.len(), rise.index_2.len(), rise.values.len(), rise.values[0].len()), (7, 7, 7, 7));
        assert!(close(rise.index_1[6], 1.5e-9) && close(rise.index_2[6], 0.551157e-12), "{rise:?}");
        assert!(close(rise.values[0][0], 0.357283e-9) && close(rise.values[0][6], 1.4371371e-9), "{rise:?}");
        assert!(close(clock.fall_transition.as_ref().unwrap().values[6][6], 0.6793409e-9));

        // cell_fall of the clear group, whose last row is "0.9124713000, ... 1.5207570000"
        let clear = timing(&cell, "Q", "RESET_B");
        assert_eq!((clear.timing_type.as_str(), clear.timing_sense.as_str()), ("clear", "positive_unate"));
        assert!(clear.cell_rise.is_none() && clear.rise_transition.is_none());
        let fall = clear.cell_fall.as_ref().unwrap();
        assert!(close(fall.values[6][0], 0.9124713e-9) && close(fall.values[6][6], 1.520757e-9), "{fall:?}");
        assert!(close(clear.fall_transition.as_ref().unwrap().values[0][0], 0.0516987e-9));

        let setup = timing(&cell, "D", "CLK");
        assert_eq!((setup.timing_type.as_str(), setup.timing_sense.as_str()), ("setup_rising", ""));
        assert!(setup.cell_rise.is_none());
    }

    #[test]
    fn own_dfrtp_4_in_seconds_and_farads() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/tt").join(format!("{DFRTP}.lib"));
        let cell = read_cell(&path, DFRTP).unwrap();

        let rise = timing(&cell, "Q", "CLK").cell_rise.clone().unwrap();
        assert_eq!((rise.index_1.len(), rise.index_2.len()), (8, 8));
        assert!(close(rise.index_1[0], 0.005e-9) && close(rise.index_2[7], 0.567e-12), "{rise:?}");
        assert!(close(rise.values[0][0], 0.221021e-9) && close(rise.values[7][7], 1.420945e-9), "{rise:?}");

        let fall = timing(&cell, "Q", "RESET_B").cell_fall.clone().unwrap();
        assert_eq!((fall.index_1.len(), fall.index_2.len()), (9, 8));
        assert!(close(fall.index_1[6], 0.4419e-9) && close(fall.values[8][7], 1.370894e-9), "{fall:?}");
    }

    #[test]
    fn every_driver_cell_of_the_kit_reads() {
        let cells = ["dfrtp_4", "dfxtp_1", "dfxbp_1", "dlxtp_1", "dlclkp_2", "sdlclkp_4", "clkbuf_1", "clkbuf_16"];
        for corner in ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"] {
            let text = std::fs::read_to_string(kit_liberty(corner)).unwrap();
            for cell in cells {
                let name = format!("sky130_fd_sc_hd__{cell}");
                let tables = parse_cell(&text, corner, &name).unwrap();
                let timed = tables.pins.iter().flat_map(|pin| &pin.timing).filter(|timing| timing.cell_rise.is_some() || timing.cell_fall.is_some());
                assert!(timed.count() > 0, "{corner} {cell}");
            }
        }
    }

    #[test]
    fn small_library_in_its_own_units() {
        let cell = read_cell(&case("small.lib"), "small_buf").unwrap();
        assert_eq!(cell.pins.len(), 2);
        assert!(cell.pins[0].timing.is_empty());
        let buffer = timing(&cell, "X", "A");
        assert_eq!(buffer.timing_type, "combinational");
        let rise = buffer.cell_rise.as_ref().unwrap();
        assert!(same(&rise.index_1, &[10e-12, 40e-12, 100e-12]) && same(&rise.index_2, &[2e-15, 4e-15]), "{rise:?}");
        assert!(same(&rise.values.concat(), &[24e-12, 30e-12, 27e-12, 33e-12, 35e-12, 41e-12]), "{rise:?}");
        assert!(same(&buffer.fall_transition.as_ref().unwrap().values[2], &[14e-12, 16e-12]));

        // the decoy cell small_buf_2 holds 124 ps here
        let decoy = read_cell(&case("small.lib"), "small_buf_2").unwrap();
        assert!(close(timing(&decoy, "X", "A").cell_rise.as_ref().unwrap().values[0][0], 124e-12));
    }

    #[test]
    fn template_index_one_variable_and_scalar_tables() {
        let cell = read_cell(&case("small.lib"), "small_flop").unwrap();
        let clock = timing(&cell, "Q", "CLK");
        let rise = clock.cell_rise.as_ref().unwrap();
        assert!(same(&rise.index_1, &[10e-12, 100e-12]) && same(&rise.index_2, &[2e-15, 8e-15]), "{rise:?}");
        let slew = clock.rise_transition.as_ref().unwrap();
        assert!(same(&slew.index_1, &[10e-12, 40e-12]) && slew.index_2.is_empty(), "{slew:?}");
        assert!(slew.values.iter().all(|row| row.len() == 1) && same(&slew.values.concat(), &[60e-12, 66e-12]), "{slew:?}");

        let clear = timing(&cell, "Q", "RESET_B");
        assert!(same(&clear.cell_fall.as_ref().unwrap().index_2, &[3e-15, 9e-15]));
        let scalar = clear.fall_transition.as_ref().unwrap();
        assert!(scalar.index_1.is_empty() && scalar.index_2.is_empty() && same(&scalar.values.concat(), &[45e-12]), "{scalar:?}");

        let setup = timing(&cell, "D", "CLK");
        assert_eq!(setup.timing_type, "setup_rising");
        assert!(setup.cell_rise.is_none() && setup.rise_transition.is_none());
    }

    #[test]
    fn missing_cell_fails_with_the_path() {
        let error = read_cell(&case("small.lib"), "small_bu").unwrap_err().to_string();
        assert!(error.ends_with("small.lib: no cell small_bu"), "{error}");
        let error = read_cell(&case("absent.lib"), "small_buf").unwrap_err().to_string();
        assert!(error.contains("absent.lib: cannot read"), "{error}");
        let error = read_cell(&kit_liberty("tt_025C_1v80"), "sky130_fd_sc_hd__nokit_1").unwrap_err().to_string();
        assert!(error.ends_with("tt_025C_1v80.lib: no cell sky130_fd_sc_hd__nokit_1"), "{error}");
    }

    #[test]
    fn garbled_line_is_named() {
        let error = read_cell(&case("garbled.lib"), "small_buf").unwrap_err().to_string();
        assert!(error.contains("garbled.lib:63: cannot parse `values (\"11, 12\" \\`"), "{error}");

        // a line of another cell is never parsed
        assert!(read_cell(&case("garbled.lib"), "small_flop").is_ok());
    }

    #[test]
    fn values_off_their_indexes_fail() {
        let error = read_cell(&case("mismatch.lib"), "small_buf").unwrap_err().to_string();
        assert!(error.contains("mismatch.lib:56: cell_rise has rows of (2, 3, 2) values for 3 points of index_1 and 2 of index_2"), "{error}");

        let text = small_text();
        let short = text.replace("\"35, 41\");", "\"35\");");
        assert!(error_of(&short, "small_buf").contains("rows of (2, 2, 1) values"));
        let rows = text.replace("values (\"124, 130\", \"127, 133\", \"135, 141\");", "values (\"124, 130\", \"127, 133\");");
        assert!(error_of(&rows, "small_buf_2").contains("rows of (2, 2) values for 3 points of index_1"));
        let one = text.replace("values (\"60, 66\");", "values (\"60, 66, 72\");");
        assert!(error_of(&one, "small_flop").contains("rise_transition has rows of (3) values for 2 points of index_1 and 0 of index_2"));
        let scalar = text.replace("values (\"45\");", "values (\"45, 46\");");
        assert!(error_of(&scalar, "small_flop").contains("a scalar fall_transition holds more than one value"));
        let number = text.replace("\"9, 11\"", "\"9, 1l\"");
        assert!(error_of(&number, "small_buf").contains("edited.lib:77: row 2 of values holds `1l`, which is not a number"));
        let index = text.replace(
            "index_1 (\"10, 40, 100\");\n                    index_2 (\"2, 4\");\n                    values (\"21",
            "index_1 (\"10, 40,\");\n                    index_2 (\"2, 4\");\n                    values (\"21",
        );
        assert!(error_of(&index, "small_buf").contains("index_1 holds ``, which is not a number"));
    }

    #[test]
    fn missing_units_fail() {
        let error = read_cell(&case("missing_unit.lib"), "small_buf").unwrap_err().to_string();
        assert!(error.ends_with("missing_unit.lib: missing time_unit"), "{error}");
        let text = small_text();
        let no_load = text.replace("    capacitive_load_unit (1, \"ff\");\n", "");
        assert_eq!(error_of(&no_load, "small_buf"), "edited.lib: missing capacitive_load_unit");
        let wrong = text.replace("\"1ps\"", "\"1pV\"");
        assert_eq!(error_of(&wrong, "small_buf"), "edited.lib:4: time_unit \"1pV\" is not a unit of s");
    }

    #[test]
    fn templates_and_groups_are_checked() {
        let text = small_text();
        let swapped = text.replacen(
            "variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";",
            "variable_1 : \"total_output_net_capacitance\";\n        variable_2 : \"input_net_transition\";",
            1,
        );
        assert!(error_of(&swapped, "small_buf")
            .contains("edited.lib:7: template delay_3x2 has variables (total_output_net_capacitance, input_net_transition)"));
        let unknown = text.replace("cell_fall (\"flop_2x2\")", "cell_fall (\"flop_3x3\")");
        assert!(error_of(&unknown, "small_flop").contains("cell_fall uses template flop_3x3, which the header does not define"));
        let no_index = text.replace("        index_1 (\"10, 40\");\n", "");
        assert!(error_of(&no_index, "small_flop").contains("rise_transition has no index_1"));
        let twice = text.replace("fall_transition (\"scalar\")", "cell_fall (\"scalar\")");
        assert!(error_of(&twice, "small_flop").contains("cell_fall repeats line"));
        let related = text.replace("related_pin : \"RESET_B\";", "");
        assert!(error_of(&related, "small_flop").contains("edited.lib:112: missing related_pin"));
        let repeated = text.replace("cell (\"small_buf_2\")", "cell (\"small_buf\")");
        assert!(error_of(&repeated, "small_buf").contains("edited.lib:40: cell small_buf repeats line 27"));
        let open = text.trim_end().strip_suffix('}').unwrap().trim_end().strip_suffix('}').unwrap().to_string();
        assert!(error_of(&open, "small_flop").contains("group not closed before the end of the file"));
    }
}
