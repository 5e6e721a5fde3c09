use crate::model::{Corner, Header, Unit};
use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_till, take_until, take_while1};
use nom::character::complete::{char, line_ending, multispace1, space0};
use nom::combinator::{map, opt, value};
use nom::multi::{many0, separated_list0};
use nom::sequence::{delimited, tuple};
use nom::IResult;
use std::collections::HashMap;
use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};

const LIBRARY: &str = "sky130_fd_sc_hd";

#[derive(Clone, Debug)]
enum Value {
    Text(String),
    Word(String),
}

#[derive(Debug)]
enum Body {
    Simple(Value),
    Complex(Vec<Value>),
    Group(Vec<Value>, Vec<Statement>),
}

#[derive(Debug)]
struct Statement {
    name: String,
    line: usize,
    body: Body,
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

struct Source<'a> {
    text: &'a str,
    file: &'a str,
}

impl Source<'_> {
    fn line(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        self.text[..offset].matches('\n').count() + 1
    }
}

// the header is cut at the first cell, so only the library group (depth 1)
// may run to the end of the text
fn statements<'a>(source: &Source, mut input: &'a str, depth: usize, opened: usize) -> Result<(&'a str, Vec<Statement>)> {
    let mut list = Vec::new();
    loop {
        input = blank(input).map(|(rest, _)| rest).unwrap_or(input);
        let line = source.line(input);

        if input.is_empty() {
            if depth > 1 {
                bail!("{}:{}: group not closed before the end of the header", source.file, opened);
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

fn unit(text: &str, base: &str) -> Option<f64> {
    let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
    let number: f64 = text[..split].parse().ok()?;
    if number <= 0.0 {
        return None;
    }
    Some(number * scale(&text[split..], base)?)
}

fn capacitance_unit(number: f64, text: &str) -> Option<f64> {
    if number <= 0.0 {
        return None;
    }
    Some(number * scale(text, "f")?)
}

// attribute lookup

struct Attributes<'a> {
    file: &'a str,
    found: HashMap<&'a str, Vec<&'a Statement>>,
}

impl<'a> Attributes<'a> {
    fn new(file: &'a str, list: &'a [Statement]) -> Self {
        let mut found: HashMap<&str, Vec<&Statement>> = HashMap::new();
        for statement in list.iter().filter(|statement| !matches!(statement.body, Body::Group(..))) {
            found.entry(&statement.name).or_default().push(statement);
        }
        Attributes { file, found }
    }

    // complex attributes such as define and voltage_map legitimately repeat, so
    // a repeat is refused only for the keys that are read
    fn get(&self, key: &str) -> Result<&'a Statement> {
        match self.found.get(key).map(Vec::as_slice) {
            Some([statement]) => Ok(statement),
            Some([first, second, ..]) => bail!("{}:{}: {} repeats line {}", self.file, second.line, key, first.line),
            _ => bail!("{}: missing {}", self.file, key),
        }
    }

    fn number(&self, key: &str) -> Result<(f64, usize)> {
        let statement = self.get(key)?;
        if let Body::Simple(Value::Word(text)) = &statement.body {
            if let Ok(number) = text.parse::<f64>() {
                return Ok((number, statement.line));
            }
        }
        bail!("{}:{}: {} is not a number", self.file, statement.line, key)
    }

    fn percent(&self, key: &str) -> Result<(f64, usize)> {
        let (number, line) = self.number(key)?;
        if !(0.0..=100.0).contains(&number) {
            bail!("{}:{}: {} is {}, outside 0 to 100", self.file, line, key, number);
        }
        Ok((number, line))
    }

    fn unit(&self, key: &str, base: &str) -> Result<Unit> {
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

    fn capacitance(&self) -> Result<Unit> {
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
}

// header

pub fn parse_header(text: &str, file: &str) -> Result<Header> {
    let source = Source { text, file };
    let (_, top) = statements(&source, text, 0, 0)?;

    let library = match top.as_slice() {
        [Statement { name, line, body: Body::Group(args, children) }] if name == "library" => match args.as_slice() {
            [Value::Text(name) | Value::Word(name)] => (name.clone(), children),
            _ => bail!("{}:{}: library needs exactly one name", file, line),
        },
        [first, ..] => bail!("{}:{}: expected a single library group", file, first.line),
        [] => bail!("{}: no library group", file),
    };
    let (name, children) = library;
    let attributes = Attributes::new(file, children);

    let number = |key: &str| attributes.number(key).map(|(number, _)| number);
    let percent = |key: &str| attributes.percent(key).map(|(number, _)| number);

    for edge in ["rise", "fall"] {
        let lower_key = format!("slew_lower_threshold_pct_{edge}");
        let upper_key = format!("slew_upper_threshold_pct_{edge}");
        let (lower, line) = attributes.percent(&lower_key)?;
        let (upper, _) = attributes.percent(&upper_key)?;
        if lower >= upper {
            bail!("{}:{}: {} ({}) is not below {} ({})", file, line, lower_key, lower, upper_key, upper);
        }
    }

    let (derate, line) = attributes.number("slew_derate_from_library")?;
    if !(derate > 0.0 && derate <= 1.0) {
        bail!("{}:{}: slew_derate_from_library is {}, outside (0, 1]", file, line, derate);
    }

    Ok(Header {
        file: file.to_string(),
        library: name,
        nom_process: number("nom_process")?,
        nom_voltage: number("nom_voltage")?,
        nom_temperature: number("nom_temperature")?,
        input_threshold_pct_rise: percent("input_threshold_pct_rise")?,
        input_threshold_pct_fall: percent("input_threshold_pct_fall")?,
        output_threshold_pct_rise: percent("output_threshold_pct_rise")?,
        output_threshold_pct_fall: percent("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: percent("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: percent("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: percent("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: percent("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: derate,
        time_unit: attributes.unit("time_unit", "s")?,
        voltage_unit: attributes.unit("voltage_unit", "V")?,
        current_unit: attributes.unit("current_unit", "A")?,
        pulling_resistance_unit: attributes.unit("pulling_resistance_unit", "ohm")?,
        leakage_power_unit: attributes.unit("leakage_power_unit", "W")?,
        capacitive_load_unit: attributes.capacitance()?,
    })
}

fn is_cell_start(line: &str) -> bool {
    line.trim_start().strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('('))
}

// kit libraries run to tens of megabytes, so read lines only up to the first cell
pub fn read_header(path: &Path) -> Result<Header> {
    let file = File::open(path).with_context(|| format!("{}: cannot open", path.display()))?;
    let mut text = String::new();
    for (index, line) in BufReader::new(file).lines().enumerate() {
        let line = line.with_context(|| format!("{}:{}: cannot read", path.display(), index + 1))?;
        if is_cell_start(&line) {
            break;
        }
        text.push_str(&line);
        text.push('\n');
    }
    parse_header(&text, &path.display().to_string())
}

// corner selection

pub fn find_corner_liberty(dir: &Path, corner: &Corner) -> Result<PathBuf> {
    let prefix = format!("{}__{}_", LIBRARY, corner.process);
    let entries = std::fs::read_dir(dir).with_context(|| format!("{}: cannot list", dir.display()))?;

    let mut matches = Vec::new();
    for entry in entries {
        let path = entry.with_context(|| format!("{}: cannot list", dir.display()))?.path();
        let name = path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
        if !name.starts_with(&prefix) || !name.ends_with(".lib") {
            continue;
        }
        let header = read_header(&path)?;
        let voltage = (header.nom_voltage - corner.vdd).abs() < 1e-6;
        let temperature = (header.nom_temperature - corner.temp).abs() < 1e-6;
        if voltage && temperature {
            matches.push(name);
        }
    }

    // variants such as _ccsnoise carry the same library name as the plain
    // file, which is taken by its shorter file name
    let shortest = matches.iter().map(String::len).min();
    matches.retain(|name| Some(name.len()) == shortest);
    matches.sort();
    match matches.as_slice() {
        [name] => Ok(dir.join(name)),
        [] => bail!(
            "corner {}: no {}*.lib in {} has nom_voltage {} and nom_temperature {}",
            corner.name,
            prefix,
            dir.display(),
            corner.vdd,
            corner.temp
        ),
        several => bail!("corner {}: several kit libraries match ({})", corner.name, several.join(", ")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn input(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join(path)
    }

    fn kit_lib() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install");
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib")
    }

    fn corner(name: &str, vdd: f64, temp: f64) -> Corner {
        Corner { name: name.into(), process: name.into(), vdd, temp }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1e-30)
    }

    #[test]
    fn reads_kit_header() {
        let header = read_header(&input("fixtures/kit/tt_025C_1v80_header.lib")).unwrap();
        assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(header.nom_process, 1.0);
        assert_eq!(header.nom_voltage, 1.8);
        assert_eq!(header.nom_temperature, 25.0);
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.output_threshold_pct_fall, 50.0);
        assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.time_unit.text, "1ns");
        assert!(close(header.time_unit.si, 1e-9));
        assert!(close(header.voltage_unit.si, 1.0));
        assert!(close(header.current_unit.si, 1e-3));
        assert!(close(header.pulling_resistance_unit.si, 1e3));
        assert!(close(header.leakage_power_unit.si, 1e-9));
        assert_eq!(header.capacitive_load_unit.text, "pf");
        assert!(close(header.capacitive_load_unit.si, 1e-12));
    }

    #[test]
    fn garbled_line_is_named() {
        let error = read_header(&input("cases/kit/garbled_header.lib")).unwrap_err().to_string();
        assert!(error.contains("garbled_header.lib:152:"), "{error}");
    }

    #[test]
    fn missing_key_is_named() {
        let error = read_header(&input("cases/kit/missing_key_header.lib")).unwrap_err().to_string();
        assert!(error.contains("missing_key_header.lib"), "{error}");
        assert!(error.contains("missing nom_temperature"), "{error}");
    }

    #[test]
    fn reads_other_thresholds() {
        let header = read_header(&input("cases/kit/thresholds_header.lib")).unwrap();
        assert_eq!(header.slew_lower_threshold_pct_rise, 30.0);
        assert_eq!(header.slew_lower_threshold_pct_fall, 30.0);
        assert_eq!(header.slew_upper_threshold_pct_rise, 70.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 70.0);
        assert_eq!(header.input_threshold_pct_rise, 40.0);
        assert_eq!(header.input_threshold_pct_fall, 40.0);
        assert_eq!(header.output_threshold_pct_rise, 60.0);
        assert_eq!(header.output_threshold_pct_fall, 60.0);
    }

    #[test]
    fn bad_thresholds_are_refused() {
        let text = std::fs::read_to_string(input("fixtures/kit/tt_025C_1v80_header.lib")).unwrap();
        let over = text.replace("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : 150.0;");
        let error = parse_header(&over, "over.lib").unwrap_err().to_string();
        assert!(error.starts_with("over.lib:148:"), "{error}");

        let crossed = text.replace("slew_lower_threshold_pct_rise : 20.000000000;", "slew_lower_threshold_pct_rise : 90.0;");
        let error = parse_header(&crossed, "crossed.lib").unwrap_err().to_string();
        assert!(error.starts_with("crossed.lib:158:"), "{error}");
    }

    #[test]
    fn units() {
        assert!(close(unit("1ns", "s").unwrap(), 1e-9));
        assert!(close(unit("1ps", "s").unwrap(), 1e-12));
        assert!(close(unit("1kohm", "ohm").unwrap(), 1e3));
        assert!(close(unit("1ohm", "ohm").unwrap(), 1.0));
        assert!(close(unit("1mA", "A").unwrap(), 1e-3));
        assert!(close(capacitance_unit(1.0, "ff").unwrap(), 1e-15));
        assert!(close(capacitance_unit(1.0, "pf").unwrap(), 1e-12));
        assert_eq!(unit("1xs", "s"), None);
        assert_eq!(unit("ns", "s"), None);
        assert_eq!(unit("1nV", "s"), None);
        assert_eq!(capacitance_unit(1.0, "pV"), None);

        let text = std::fs::read_to_string(input("fixtures/kit/tt_025C_1v80_header.lib")).unwrap();
        let femto = text.replace("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(1, \"ff\")");
        let header = parse_header(&femto, "femto.lib").unwrap();
        assert_eq!(header.capacitive_load_unit.text, "ff");
        assert!(close(header.capacitive_load_unit.si, 1e-15));

        let garbled = text.replace("time_unit : \"1ns\";", "time_unit : \"1 nanosecond\";");
        let error = parse_header(&garbled, "garbled.lib").unwrap_err().to_string();
        assert!(error.starts_with("garbled.lib:15:"), "{error}");
    }

    #[test]
    fn picks_kit_corners() {
        let dir = kit_lib();
        let pick = |corner: Corner| find_corner_liberty(&dir, &corner).unwrap();
        assert_eq!(pick(corner("tt", 1.8, 25.0)), dir.join("sky130_fd_sc_hd__tt_025C_1v80.lib"));
        assert_eq!(pick(corner("ss", 1.6, 100.0)), dir.join("sky130_fd_sc_hd__ss_100C_1v60.lib"));
        assert_eq!(pick(corner("ff", 1.95, -40.0)), dir.join("sky130_fd_sc_hd__ff_n40C_1v95.lib"));
    }

    #[test]
    fn unmatched_corner_fails() {
        let error = find_corner_liberty(&kit_lib(), &corner("tt", 1.23, 25.0)).unwrap_err().to_string();
        assert!(error.contains("corner tt"), "{error}");
    }
}
