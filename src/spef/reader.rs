use super::{DetailedNet, Node, ReducedNet, Terminal};
use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::bytes::complete::{escaped_transform, is_not, tag, take_till1, take_until};
use nom::character::complete::{anychar, char, multispace1, not_line_ending};
use nom::combinator::{all_consuming, map, opt, value};
use nom::multi::many0;
use nom::number::complete::recognize_float;
use nom::sequence::{delimited, pair};
use nom::IResult;
use std::collections::BTreeSet;
use std::path::Path;

// seconds, farads, ohms and henries per unit the file states
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
    pub resistance: f64,
    pub inductance: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Parasitics {
    Reduced(ReducedNet),
    Detailed(DetailedNet),
}

#[derive(Clone, Debug, PartialEq)]
pub struct SpefFile {
    pub design: String,
    pub units: Units,
    pub ports: Vec<(String, String)>,
    pub nets: Vec<Parasitics>,
}

impl SpefFile {
    pub fn reduced(&self) -> Vec<&ReducedNet> {
        self.nets.iter().filter_map(|net| if let Parasitics::Reduced(net) = net { Some(net) } else { None }).collect()
    }

    pub fn detailed(&self) -> Vec<&DetailedNet> {
        self.nets.iter().filter_map(|net| if let Parasitics::Detailed(net) = net { Some(net) } else { None }).collect()
    }
}

pub fn read(path: &Path) -> Result<SpefFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
    parse(&text, &path.display().to_string())
}

// tokens

#[derive(Clone, Debug)]
struct Token {
    text: String,
    quoted: bool,
    line: usize,
}

impl Token {
    fn is_keyword(&self) -> bool {
        let mut characters = self.text.chars();
        !self.quoted && characters.next() == Some('*') && characters.next().is_some_and(|second| second.is_ascii_alphabetic())
    }

    fn is(&self, keyword: &str) -> bool {
        !self.quoted && self.text == keyword
    }
}

fn gap(input: &str) -> IResult<&str, ()> {
    value(
        (),
        many0(alt((
            value((), multispace1),
            value((), pair(tag("//"), not_line_ending)),
            value((), delimited(tag("/*"), take_until("*/"), tag("*/"))),
        ))),
    )(input)
}

fn quoted(input: &str) -> IResult<&str, String> {
    map(delimited(char('"'), opt(escaped_transform(is_not("\\\""), '\\', anychar)), char('"')), Option::unwrap_or_default)(input)
}

fn bare(input: &str) -> IResult<&str, &str> {
    take_till1(|next: char| next.is_whitespace() || next == '"')(input)
}

fn tokens(text: &str, file: &str) -> Result<Vec<Token>> {
    let mut found = Vec::new();
    let mut rest = text;
    let mut line = 1;
    loop {
        let Ok((after, ())) = gap(rest) else { bail!("{file}:{line}: unreadable text") };
        line += rest[..rest.len() - after.len()].matches('\n').count();
        rest = after;
        if rest.is_empty() {
            return Ok(found);
        }
        if rest.starts_with("/*") {
            bail!("{file}:{line}: comment never closed (truncated file?)");
        }
        if rest.starts_with('"') {
            let Ok((after, text)) = quoted(rest) else { bail!("{file}:{line}: quoted string never closed (truncated file?)") };
            found.push(Token { text, quoted: true, line });
            line += rest[..rest.len() - after.len()].matches('\n').count();
            rest = after;
        } else {
            let Ok((after, text)) = bare(rest) else { bail!("{file}:{line}: unreadable text") };
            found.push(Token { text: text.to_string(), quoted: false, line });
            rest = after;
        }
    }
}

// a plain decimal or exponent number, nothing after it
fn number_text(text: &str) -> Option<f64> {
    let parsed: IResult<&str, &str> = all_consuming(recognize_float)(text);
    let value: f64 = parsed.ok()?.1.parse().ok()?;
    value.is_finite().then_some(value)
}

fn is_number(token: &Token) -> bool {
    !token.quoted && number_text(&token.text).is_some()
}

fn is_triplet(token: &Token) -> bool {
    let parts: Vec<&str> = token.text.split(':').collect();
    !token.quoted && parts.len() == 3 && parts.iter().all(|part| number_text(part).is_some())
}

fn integer_text(text: &str) -> Option<u32> {
    let parsed: IResult<&str, &str> = all_consuming(nom::character::complete::digit1)(text);
    parsed.ok()?.1.parse().ok()
}

// parser

struct Parser<'a> {
    tokens: Vec<Token>,
    at: usize,
    file: &'a str,
    last_line: usize,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn peek_is(&self, keyword: &str) -> bool {
        self.peek().is_some_and(|token| token.is(keyword))
    }

    fn at_keyword(&self) -> bool {
        self.peek().is_some_and(Token::is_keyword)
    }

    fn next(&mut self, expected: &str) -> Result<Token> {
        match self.tokens.get(self.at) {
            Some(token) => {
                self.at += 1;
                Ok(token.clone())
            }
            None => bail!("{}:{}: the file ends where {expected} was expected (truncated file?)", self.file, self.last_line),
        }
    }

    fn error(&self, line: usize, message: impl std::fmt::Display) -> anyhow::Error {
        anyhow!("{}:{line}: {message}", self.file)
    }

    fn number(&mut self, what: &str) -> Result<f64> {
        let token = self.next(what)?;
        match number_text(&token.text) {
            Some(value) if !token.quoted => Ok(value),
            _ if is_triplet(&token) => {
                Err(self.error(token.line, format!("expected {what}, found the triplet '{}', and igrc reads single values", token.text)))
            }
            _ => Err(self.error(token.line, format!("expected {what}, found '{}'", token.text))),
        }
    }

    fn word(&mut self, what: &str) -> Result<Token> {
        let token = self.next(what)?;
        if token.is_keyword() {
            return Err(self.error(token.line, format!("expected {what}, found {}", token.text)));
        }
        Ok(token)
    }

    fn quoted(&mut self, after: &Token) -> Result<String> {
        let token = self.next(&format!("a quoted string after {}", after.text))?;
        if !token.quoted {
            return Err(self.error(token.line, format!("expected a quoted string after {}, found '{}'", after.text, token.text)));
        }
        Ok(token.text)
    }
}

const TIME_UNITS: [(&str, f64); 2] = [("NS", 1e-9), ("PS", 1e-12)];
const CAPACITANCE_UNITS: [(&str, f64); 2] = [("PF", 1e-12), ("FF", 1e-15)];
const RESISTANCE_UNITS: [(&str, f64); 2] = [("OHM", 1.0), ("KOHM", 1e3)];
const INDUCTANCE_UNITS: [(&str, f64); 3] = [("HENRY", 1.0), ("MH", 1e-3), ("UH", 1e-6)];

// a unit line must be whole: a positive scale and a known unit, both on the keyword's line.
fn unit(parser: &mut Parser, keyword: &Token, known: &[(&str, f64)]) -> Result<f64> {
    let names: Vec<&str> = known.iter().map(|(name, _)| *name).collect();
    let garbled = |found: &str| {
        anyhow!(
            "{}:{}: garbled unit line: {} needs a positive scale and one of {}, found {found}",
            parser.file,
            keyword.line,
            keyword.text,
            names.join(", ")
        )
    };
    let scale = match parser.peek() {
        Some(token) if token.line == keyword.line && is_number(token) => number_text(&token.text).unwrap_or_default(),
        Some(token) if token.line == keyword.line => return Err(garbled(&format!("'{}'", token.text))),
        _ => return Err(garbled("nothing")),
    };
    parser.at += 1;
    if scale <= 0.0 {
        return Err(garbled(&format!("a scale of {scale}")));
    }
    let unit = match parser.peek() {
        Some(token) if token.line == keyword.line && !token.quoted => token.text.clone(),
        Some(token) if token.line == keyword.line => return Err(garbled(&format!("\"{}\"", token.text))),
        _ => return Err(garbled("no unit")),
    };
    parser.at += 1;
    match known.iter().find(|(name, _)| *name == unit) {
        Some((_, si)) => Ok(scale * si),
        None => Err(garbled(&format!("'{unit}'"))),
    }
}

pub fn parse(text: &str, file: &str) -> Result<SpefFile> {
    let tokens = tokens(text, file)?;
    let last_line = tokens.last().map_or(1, |token| token.line);
    let mut parser = Parser { tokens, at: 0, file, last_line };

    // header
    let mut design = None;
    let mut delimiter = ':';
    let (mut time, mut capacitance, mut resistance, mut inductance) = (None, None, None, None);
    let first = parser.next("*SPEF")?;
    if !first.is("*SPEF") {
        return Err(parser.error(first.line, format!("a SPEF file starts with *SPEF, found '{}'", first.text)));
    }
    parser.quoted(&first)?;
    let header = [
        "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT",
        "*R_UNIT", "*L_UNIT",
    ];
    let mut seen = BTreeSet::new();
    while let Some(token) = parser.peek().cloned() {
        if !header.iter().any(|keyword| token.is(keyword)) {
            break;
        }
        if !seen.insert(token.text.clone()) {
            return Err(parser.error(token.line, format!("a second {} line", token.text)));
        }
        parser.at += 1;
        match token.text.as_str() {
            "*DESIGN" => design = Some(parser.quoted(&token)?),
            "*DATE" | "*VENDOR" | "*PROGRAM" | "*VERSION" => {
                parser.quoted(&token)?;
            }
            "*DESIGN_FLOW" => {
                parser.quoted(&token)?;
                while parser.peek().is_some_and(|next| next.quoted) {
                    parser.at += 1;
                }
            }
            "*DIVIDER" | "*DELIMITER" => {
                let character = parser.word(&format!("a character after {}", token.text))?;
                let mut characters = character.text.chars();
                let (Some(single), None) = (characters.next(), characters.next()) else {
                    return Err(parser.error(character.line, format!("{} takes one character, found '{}'", token.text, character.text)));
                };
                if token.is("*DELIMITER") {
                    delimiter = single;
                }
            }
            "*BUS_DELIMITER" => {
                parser.word("a bus delimiter")?;
                if parser.peek().is_some_and(|next| !next.is_keyword() && next.line == token.line) {
                    parser.at += 1;
                }
            }
            "*T_UNIT" => time = Some(unit(&mut parser, &token, &TIME_UNITS)?),
            "*C_UNIT" => capacitance = Some(unit(&mut parser, &token, &CAPACITANCE_UNITS)?),
            "*R_UNIT" => resistance = Some(unit(&mut parser, &token, &RESISTANCE_UNITS)?),
            _ => inductance = Some(unit(&mut parser, &token, &INDUCTANCE_UNITS)?),
        }
    }
    let header_line = parser.peek().map_or(last_line, |token| token.line);
    let missing = |keyword: &str| anyhow!("{file}:{header_line}: the header has no {keyword} line");
    let units = Units {
        time: time.ok_or_else(|| missing("*T_UNIT"))?,
        capacitance: capacitance.ok_or_else(|| missing("*C_UNIT"))?,
        resistance: resistance.ok_or_else(|| missing("*R_UNIT"))?,
        inductance: inductance.ok_or_else(|| missing("*L_UNIT"))?,
    };
    let design = design.ok_or_else(|| missing("*DESIGN"))?;

    // sections before the nets
    let mut ports = Vec::new();
    while let Some(token) = parser.peek().cloned() {
        match token.text.as_str() {
            "*POWER_NETS" | "*GROUND_NETS" => {
                parser.at += 1;
                while parser.peek().is_some_and(|next| !next.is_keyword()) {
                    parser.at += 1;
                }
            }
            "*PORTS" => {
                parser.at += 1;
                while parser.peek().is_some_and(|next| !next.is_keyword()) {
                    let name = parser.word("a port name")?;
                    let direction = parser.word(&format!("the direction of port {}", name.text))?;
                    if !["I", "O", "B"].contains(&direction.text.as_str()) {
                        return Err(
                            parser.error(direction.line, format!("port {}: direction must be I, O or B, found '{}'", name.text, direction.text))
                        );
                    }
                    connection_attributes(&mut parser)?;
                    ports.push((name.text, direction.text));
                }
            }
            "*NAME_MAP" | "*PHYSICAL_PORTS" | "*DEFINE" | "*PDEFINE" => {
                return Err(parser.error(token.line, format!("{} is not read by igrc", token.text)));
            }
            _ => break,
        }
    }

    // nets
    let mut nets = Vec::new();
    while let Some(token) = parser.peek().cloned() {
        parser.at += 1;
        let net = match token.text.as_str() {
            "*D_NET" if !token.quoted => Parasitics::Detailed(detailed_net(&mut parser, &token, &units, delimiter)?),
            "*R_NET" if !token.quoted => Parasitics::Reduced(reduced_net(&mut parser, &token, &units, delimiter)?),
            _ => return Err(parser.error(token.line, format!("expected *D_NET or *R_NET, found '{}'", token.text))),
        };
        nets.push(net);
    }
    if nets.is_empty() {
        bail!("{file}:{last_line}: the file holds no net (truncated file?)");
    }
    Ok(SpefFile { design, units, ports, nets })
}

fn connection_attributes(parser: &mut Parser) -> Result<Option<String>> {
    let mut cell = None;
    loop {
        let Some(token) = parser.peek().cloned() else { return Ok(cell) };
        match token.text.as_str() {
            "*C" => {
                parser.at += 1;
                parser.number("an x coordinate")?;
                parser.number("a y coordinate")?;
            }
            "*L" => {
                parser.at += 1;
                parser.number("a load capacitance")?;
            }
            "*S" => {
                parser.at += 1;
                parser.number("a rising slew")?;
                parser.number("a falling slew")?;
                while parser.peek().is_some_and(is_number) {
                    parser.at += 1;
                }
            }
            "*D" => {
                parser.at += 1;
                cell = Some(parser.word("a driving cell")?.text);
            }
            _ => return Ok(cell),
        }
    }
}

fn total_agrees(total: f64, sum: f64) -> bool {
    (total - sum).abs() <= 1e-6 * total.abs().max(sum.abs())
}

// the token that must close a net, with the cause when another net or the file's end comes first
fn end_of_net(parser: &mut Parser, opened: &Token, name: &str) -> Result<()> {
    match parser.peek().cloned() {
        Some(token) if token.is("*END") => {
            parser.at += 1;
            Ok(())
        }
        Some(token) if token.is("*D_NET") || token.is("*R_NET") => {
            Err(parser.error(token.line, format!("net {name} of line {} has no *END before {}", opened.line, token.text)))
        }
        Some(token) => Err(parser.error(token.line, format!("net {name}: expected *END, found '{}'", token.text))),
        None => bail!(
            "{}:{}: the file ends inside net {name} of line {}, which has no *END (truncated file?)",
            parser.file,
            parser.last_line,
            opened.line
        ),
    }
}

fn split_pin(parser: &Parser, token: &Token, delimiter: char) -> Result<Terminal> {
    match token.text.rsplit_once(delimiter) {
        Some((instance, pin)) if !instance.is_empty() && !pin.is_empty() => Ok(Terminal::new(instance, pin)),
        _ => Err(parser.error(token.line, format!("'{}' is not an instance pin (INSTANCE{delimiter}PIN)", token.text))),
    }
}

fn skip_routing_confidence(parser: &mut Parser) -> Result<()> {
    if parser.peek_is("*V") {
        parser.at += 1;
        parser.number("a routing confidence")?;
    }
    Ok(())
}

fn detailed_net(parser: &mut Parser, opened: &Token, units: &Units, delimiter: char) -> Result<DetailedNet> {
    let name = parser.word("a net name after *D_NET")?.text;
    let total = parser.number(&format!("the total capacitance of net {name}"))? * units.capacitance;
    skip_routing_confidence(parser)?;

    // pins
    let mut driver: Option<(Terminal, Option<String>)> = None;
    let mut receiver: Option<Terminal> = None;
    if parser.peek_is("*CONN") {
        parser.at += 1;
        while let Some(token) = parser.peek().cloned() {
            if token.is("*P") {
                return Err(parser.error(token.line, format!("net {name}: port connections (*P) are not read by igrc")));
            }
            if !token.is("*I") {
                break;
            }
            parser.at += 1;
            let pin_token = parser.word("an instance pin after *I")?;
            let pin = split_pin(parser, &pin_token, delimiter)?;
            let direction = parser.word(&format!("the direction of {}", pin_token.text))?;
            let cell = connection_attributes(parser)?;
            match direction.text.as_str() {
                "O" if driver.is_none() => driver = Some((pin, cell)),
                "I" if receiver.is_none() => receiver = Some(pin),
                "O" | "I" => {
                    return Err(parser
                        .error(pin_token.line, format!("net {name}: igrc reads one driver and one receiver, and {} is a second", pin_token.text)))
                }
                _ => {
                    return Err(parser
                        .error(direction.line, format!("net {name}: direction of {} must be I or O, found '{}'", pin_token.text, direction.text)))
                }
            }
        }
        while parser.peek_is("*N") {
            parser.at += 1;
            parser.word("an internal node after *N")?;
            if parser.peek_is("*C") {
                parser.at += 1;
                parser.number("an x coordinate")?;
                parser.number("a y coordinate")?;
            }
        }
    }
    let (Some((driver, driver_cell)), Some(receiver)) = (driver, receiver) else {
        return Err(parser.error(opened.line, format!("net {name}: *CONN must name one driver pin (O) and one receiver pin (I)")));
    };
    let Some(driver_cell) = driver_cell else {
        return Err(parser.error(opened.line, format!("net {name}: the driver pin {driver} has no *D cell")));
    };

    // node names resolve to the two pins or to NAME:n of this net
    let resolve = |parser: &Parser, token: &Token| -> Result<Node> {
        if token.text == driver.to_string() {
            return Ok(Node::Driver);
        }
        if token.text == receiver.to_string() {
            return Ok(Node::Receiver);
        }
        if let Some(id) = token.text.rsplit_once(delimiter).and_then(|(net, id)| if net == name { integer_text(id) } else { None }) {
            return Ok(Node::Internal(id));
        }
        Err(parser
            .error(token.line, format!("net {name}: unknown node {} (neither a *CONN pin nor an internal node {name}{delimiter}N)", token.text)))
    };

    let mut capacitors = Vec::new();
    if parser.peek_is("*CAP") {
        parser.at += 1;
        while !parser.at_keyword() && parser.peek().is_some() {
            parser.number(&format!("a capacitor number in net {name}"))?;
            let node_token = parser.word(&format!("a node in net {name}"))?;
            let node = resolve(parser, &node_token)?;
            if parser.peek().is_some_and(|next| !is_number(next) && !is_triplet(next) && !next.is_keyword()) {
                let other = parser.word("a node")?;
                return Err(parser
                    .error(other.line, format!("net {name}: coupling capacitor from {} to {} is not read by igrc", node_token.text, other.text)));
            }
            let value = parser.number(&format!("a capacitance at {} in net {name}", node_token.text))?;
            capacitors.push((node, value * units.capacitance));
        }
    }
    let mut resistors = Vec::new();
    if parser.peek_is("*RES") {
        parser.at += 1;
        while !parser.at_keyword() && parser.peek().is_some() {
            parser.number(&format!("a resistor number in net {name}"))?;
            let first = parser.word(&format!("a node in net {name}"))?;
            let a = resolve(parser, &first)?;
            let second = parser.word(&format!("a second node in net {name}"))?;
            let b = resolve(parser, &second)?;
            let value = parser.number(&format!("a resistance between {} and {} in net {name}", first.text, second.text))?;
            resistors.push((a, b, value * units.resistance));
        }
    }
    if let Some(token) = parser.peek().filter(|token| token.is("*INDUC")) {
        return Err(parser.error(token.line, format!("net {name}: inductance is not read by igrc")));
    }
    end_of_net(parser, opened, &name)?;

    // driver, receiver, then internal nodes in order of their number
    let mut ordered: BTreeSet<Node> = [Node::Driver, Node::Receiver].into_iter().collect();
    ordered.extend(capacitors.iter().map(|(node, _)| *node));
    ordered.extend(resistors.iter().flat_map(|(a, b, _)| [*a, *b]));
    let nodes: Vec<Node> = ordered.into_iter().collect();
    let positions: std::collections::BTreeMap<Node, usize> = nodes.iter().enumerate().map(|(index, node)| (*node, index)).collect();
    let index = |node: Node| positions[&node];
    let net = DetailedNet {
        name: name.clone(),
        driver,
        driver_cell,
        receiver,
        resistors: resistors.iter().map(|&(a, b, value)| (index(a), index(b), value)).collect(),
        capacitors: capacitors.iter().map(|&(node, value)| (index(node), value)).collect(),
        nodes,
    };
    if !total_agrees(total, net.capacitance()) {
        return Err(parser.error(
            opened.line,
            format!("net {name}: total capacitance {total:e} F differs from the sum {:e} F of its *CAP section", net.capacitance()),
        ));
    }
    net.check().map_err(|error| parser.error(opened.line, error))?;
    Ok(net)
}

fn values(parser: &mut Parser, keyword: &str, net: &str, (what, one): (&str, &str)) -> Result<[f64; 2]> {
    let token = parser.next(&format!("{keyword} in net {net}"))?;
    if !token.is(keyword) {
        return Err(parser.error(token.line, format!("net {net}: expected {keyword}, found '{}'", token.text)));
    }
    let count = parser.number(&format!("the number of {what} in net {net}"))?;
    if count != 2.0 {
        return Err(parser.error(token.line, format!("net {net}: igrc reads exactly two {what}, found {count}")));
    }
    Ok([parser.number(&format!("a real {one} in net {net}"))?, parser.number(&format!("a real {one} in net {net}"))?])
}

fn reduced_net(parser: &mut Parser, opened: &Token, units: &Units, delimiter: char) -> Result<ReducedNet> {
    let name = parser.word("a net name after *R_NET")?.text;
    let total = parser.number(&format!("the total capacitance of net {name}"))? * units.capacitance;
    skip_routing_confidence(parser)?;

    let expect = |parser: &mut Parser, keyword: &str| -> Result<()> {
        let token = parser.next(&format!("{keyword} in net {name}"))?;
        if !token.is(keyword) {
            return Err(parser.error(token.line, format!("net {name}: expected {keyword}, found '{}'", token.text)));
        }
        Ok(())
    };
    if parser.peek_is("*END") || parser.peek().is_none() {
        return Err(parser.error(opened.line, format!("net {name}: igrc reads one *DRIVER with one load, and this net has none")));
    }
    expect(parser, "*DRIVER")?;
    let driver_token = parser.word("the driver pin")?;
    let driver = split_pin(parser, &driver_token, delimiter)?;
    expect(parser, "*CELL")?;
    let driver_cell = parser.word("the driver cell")?.text;
    expect(parser, "*C2_R1_C1")?;
    let c_near = parser.number(&format!("C2 of net {name}"))? * units.capacitance;
    let r = parser.number(&format!("R1 of net {name}"))? * units.resistance;
    let c_far = parser.number(&format!("C1 of net {name}"))? * units.capacitance;
    expect(parser, "*LOADS")?;
    expect(parser, "*RC")?;
    let receiver_token = parser.word("the load pin")?;
    let receiver = split_pin(parser, &receiver_token, delimiter)?;
    let elmore = parser.number(&format!("the *RC delay of net {name}"))? * units.time;

    // poles and residues are per time unit
    let poles = values(parser, "*Q", &name, ("poles", "pole"))?.map(|pole| pole / units.time);
    let residues = values(parser, "*K", &name, ("residues", "residue"))?.map(|residue| residue / units.time);
    if let Some(token) = parser.peek().filter(|token| token.is("*RC") || token.is("*DRIVER")) {
        return Err(parser.error(token.line, format!("net {name}: igrc reads one driver with one load, and this net has more")));
    }
    end_of_net(parser, opened, &name)?;

    let net = ReducedNet { name: name.clone(), driver, driver_cell, receiver, c_near, r, c_far, elmore, poles, residues };
    if !total_agrees(total, net.capacitance()) {
        return Err(parser.error(opened.line, format!("net {name}: total capacitance {total:e} F differs from C2 + C1 = {:e} F", net.capacitance())));
    }
    net.check().map_err(|error| parser.error(opened.line, error))?;
    Ok(net)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spef::example::{self, CLKBUF_8, DFRTP_4, RECEIVER_CELL};
    use crate::spef::{verilog, writer};

    const CASES: &str = "tests/cases/spef";

    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(CASES).join(name)
    }

    // nine significant digits are written
    fn agrees(found: f64, expected: f64) -> bool {
        (found - expected).abs() <= 5e-9 * expected.abs()
    }

    fn same_reduced(found: &ReducedNet, expected: &ReducedNet) {
        assert_eq!(
            (&found.name, &found.driver, &found.driver_cell, &found.receiver),
            (&expected.name, &expected.driver, &expected.driver_cell, &expected.receiver)
        );
        let pairs = [
            (found.c_near, expected.c_near),
            (found.r, expected.r),
            (found.c_far, expected.c_far),
            (found.elmore, expected.elmore),
            (found.poles[0], expected.poles[0]),
            (found.poles[1], expected.poles[1]),
            (found.residues[0], expected.residues[0]),
            (found.residues[1], expected.residues[1]),
        ];
        for (index, (a, b)) in pairs.iter().enumerate() {
            assert!(agrees(*a, *b), "value {index}: {a:e} read, {b:e} expected");
        }
    }

    fn same_detailed(found: &DetailedNet, expected: &DetailedNet) {
        assert_eq!(
            (&found.name, &found.driver, &found.driver_cell, &found.receiver, &found.nodes),
            (&expected.name, &expected.driver, &expected.driver_cell, &expected.receiver, &expected.nodes)
        );
        assert_eq!(found.resistors.len(), expected.resistors.len());
        for (a, b) in found.resistors.iter().zip(&expected.resistors) {
            assert_eq!((a.0, a.1), (b.0, b.1));
            assert!(agrees(a.2, b.2), "{a:?} read, {b:?} expected");
        }
        assert_eq!(found.capacitors.len(), expected.capacitors.len());
        for (a, b) in found.capacitors.iter().zip(&expected.capacitors) {
            assert_eq!(a.0, b.0);
            assert!(agrees(a.1, b.1), "{a:?} read, {b:?} expected");
        }
    }

    fn error_of(name: &str) -> String {
        format!("{:#}", read(&case(name)).unwrap_err())
    }

    // the line n3 of the fixtures by hand: 10, 20 and 30 ohm in a chain with 1, 2, 3 and 4 fF at
    // its four nodes. The pi, Elmore delay and poles are those of the chain with clkbuf_8 A
    // (3.417017 fF) added at the receiver.
    fn n3() -> (ReducedNet, DetailedNet) {
        let detailed = DetailedNet {
            name: "n3".into(),
            driver: Terminal::new("driver", "Q"),
            driver_cell: "sky130_fd_sc_hd__dfrtp_4".into(),
            receiver: Terminal::new("receiver", "A"),
            nodes: vec![Node::Driver, Node::Receiver, Node::Internal(1), Node::Internal(2)],
            resistors: vec![(0, 2, 10.0), (2, 3, 20.0), (3, 1, 30.0)],
            capacitors: vec![(0, 1e-15), (2, 2e-15), (3, 3e-15), (1, 4e-15)],
        };
        let reduced = ReducedNet {
            name: "n3".into(),
            driver: Terminal::new("driver", "Q"),
            driver_cell: "sky130_fd_sc_hd__dfrtp_4".into(),
            receiver: Terminal::new("receiver", "A"),
            c_near: 2.55469430e-15,
            r: 45.4485104,
            c_far: 10.8623227e-15,
            elmore: 0.55502102e-12,
            poles: [-2.00548638e12, -21.2464164e12],
            residues: [2.25591986e12, -2.65312901e12],
        };
        (reduced, detailed)
    }

    #[test]
    fn the_hand_values_of_n3_are_those_of_its_chain() {
        let (reduced, detailed) = n3();
        let resistances = [10.0, 20.0, 30.0];
        let capacitances = [1e-15, 2e-15, 3e-15, 4e-15 + 3.417017e-15];
        let computed = example::reduce_chain(&detailed, &resistances, &capacitances);
        for (found, expected) in [
            (reduced.c_near, computed.c_near),
            (reduced.r, computed.r),
            (reduced.c_far, computed.c_far),
            (reduced.elmore, computed.elmore),
            (reduced.poles[0], computed.poles[0]),
            (reduced.poles[1], computed.poles[1]),
            (reduced.residues[0], computed.residues[0]),
            (reduced.residues[1], computed.residues[1]),
        ] {
            assert!((found - expected).abs() <= 1e-8 * expected.abs(), "{found:e} against {expected:e}");
        }
        // Elmore at the receiver: 10 (2 + 3 + 7.417017) + 20 (3 + 7.417017) + 30 (7.417017) ohm fF
        assert!((reduced.elmore - 555.02102e-15).abs() < 1e-22);
    }

    #[test]
    fn ohm_and_kohm_fixtures_read_back_the_same_net() {
        let (reduced, detailed) = n3();
        for name in ["n3_ohm.rnet.spef", "n3_kohm.rnet.spef"] {
            let file = read(&case(name)).unwrap();
            assert_eq!(file.reduced().len(), 1, "{name}");
            same_reduced(file.reduced()[0], &reduced);
        }
        for name in ["n3_ohm.dnet.spef", "n3_kohm.dnet.spef"] {
            let file = read(&case(name)).unwrap();
            assert_eq!(file.detailed().len(), 1, "{name}");
            same_detailed(file.detailed()[0], &detailed);
        }
        let ohm = read(&case("n3_ohm.rnet.spef")).unwrap().units;
        let kohm = read(&case("n3_kohm.rnet.spef")).unwrap().units;
        assert_eq!((ohm.time, ohm.capacitance, ohm.resistance), (1e-12, 1e-15, 1.0));
        assert_eq!((kohm.time, kohm.capacitance, kohm.resistance), (1e-9, 1e-12, 1e3));
    }

    #[test]
    fn a_unit_scale_other_than_one_multiplies_every_value() {
        let text = std::fs::read_to_string(case("n3_ohm.dnet.spef")).unwrap().replace("*R_UNIT 1 OHM", "*R_UNIT 2 OHM");
        let net = parse(&text, "scaled").unwrap().detailed()[0].clone();
        assert_eq!(net.resistors[0].2, 20.0);
        assert_eq!(net.capacitors[0].1, 1e-15);
    }

    #[test]
    fn written_nets_read_back() {
        for (name, driver, length) in [("wire300", DFRTP_4, 300.0), ("wire2000", CLKBUF_8, 2000.0)] {
            let example = example::line(name, driver, length, 20, 3.417017e-15);
            let design =
                verilog::netlist(name, &example.detailed.driver, &example.detailed.driver_cell, &example.detailed.receiver, RECEIVER_CELL).unwrap();
            let reduced = parse(&writer::reduced(&example.reduced, &design).unwrap(), "reduced").unwrap();
            assert_eq!(reduced.design, name);
            assert_eq!(reduced.ports.len(), design.ports.len());
            same_reduced(reduced.reduced()[0], &example.reduced);
            let detailed = parse(&writer::detailed(&example.detailed, &design).unwrap(), "detailed").unwrap();
            assert_eq!(detailed.nets.len(), 1);

            // the reader puts the receiver second, ahead of the internal nodes
            let mut expected = example.detailed.clone();
            let receiver = expected.nodes.len() - 1;
            let order: Vec<usize> = std::iter::once(0).chain(std::iter::once(receiver)).chain(1..receiver).collect();
            let moved = |index: usize| order.iter().position(|&old| old == index).unwrap();
            expected.nodes = order.iter().map(|&old| example.detailed.nodes[old]).collect();
            expected.resistors = expected.resistors.iter().map(|&(a, b, value)| (moved(a), moved(b), value)).collect();
            expected.capacitors = expected.capacitors.iter().map(|&(node, value)| (moved(node), value)).collect();
            same_detailed(detailed.detailed()[0], &expected);
        }
    }

    #[test]
    fn a_total_agrees_within_a_millionth() {
        assert!(total_agrees(10.0, 10.0 + 0.9e-5));
        assert!(!total_agrees(10.0, 10.0 + 1.1e-5));
        assert!(total_agrees(10.0 + 0.9e-5, 10.0));
        assert!(!total_agrees(10.0 + 1.1e-5, 10.0));
        assert!(total_agrees(0.0, 0.0));
    }

    #[test]
    fn a_garbled_unit_line_fails_at_its_line() {
        let error = error_of("garbled_unit.spef");
        assert!(error.contains("garbled_unit.spef:13: garbled unit line: *R_UNIT"), "{error}");
        for (from, to) in [
            ("*R_UNIT 1 OHM", "*R_UNIT 1"),
            ("*R_UNIT 1 OHM", "*R_UNIT OHM"),
            ("*R_UNIT 1 OHM", "*R_UNIT 0 OHM"),
            ("*R_UNIT 1 OHM", "*R_UNIT -1 OHM"),
            ("*R_UNIT 1 OHM", "*R_UNIT 1 \"OHM\""),
            ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"),
            ("*T_UNIT 1 PS", "*T_UNIT 1 FS"),
            ("*C_UNIT 1 FF", "*C_UNIT 1 NF"),
        ] {
            let text = std::fs::read_to_string(case("n3_ohm.dnet.spef")).unwrap().replace(from, to);
            let error = format!("{:#}", parse(&text, "edited").unwrap_err());
            let line = text.lines().position(|line| line.starts_with(to)).unwrap() + 1;
            assert!(error.starts_with(&format!("edited:{line}: garbled unit line")), "{to}: {error}");
        }
        let text = std::fs::read_to_string(case("n3_ohm.dnet.spef")).unwrap().replace("*L_UNIT 1 HENRY\n", "");
        assert!(format!("{:#}", parse(&text, "edited").unwrap_err()).contains("the header has no *L_UNIT line"));
        let text = std::fs::read_to_string(case("n3_ohm.dnet.spef")).unwrap().replace("*L_UNIT 1 HENRY\n", "*L_UNIT 1 HENRY\n*R_UNIT 1 KOHM\n");
        assert!(format!("{:#}", parse(&text, "edited").unwrap_err()).starts_with("edited:15: a second *R_UNIT line"));
    }

    #[test]
    fn comments_and_line_breaks_keep_line_numbers() {
        let text = std::fs::read_to_string(case("unknown_node.spef")).unwrap();
        let commented = text.replacen("*DESIGN \"n3\"\n", "// a line comment\n*DESIGN \"n3\" /* a block\ncomment */\n", 1);
        let error = format!("{:#}", parse(&commented, "commented").unwrap_err());
        assert!(error.starts_with("commented:35: net n3: unknown node n4:2"), "{error}");
    }

    #[test]
    fn a_net_without_end_fails_at_the_next_net() {
        let error = error_of("missing_end.spef");
        assert!(error.contains("missing_end.spef:36: net n3 of line 22 has no *END before *R_NET"), "{error}");
    }

    #[test]
    fn a_resistor_to_an_unknown_node_fails_at_its_line() {
        let error = error_of("unknown_node.spef");
        assert!(error.contains("unknown_node.spef:33: net n3: unknown node n4:2"), "{error}");
        let text = std::fs::read_to_string(case("n3_ohm.dnet.spef")).unwrap().replace("3 n3:2 receiver:A 30", "3 n3:2 receiver:B 30");
        assert!(format!("{:#}", parse(&text, "edited").unwrap_err()).contains("unknown node receiver:B"));
    }

    #[test]
    fn a_truncated_file_fails_at_its_last_line() {
        let error = error_of("truncated.spef");
        assert!(error.contains("truncated.spef:33: the file ends where a resistance between n3:1 and n3:2 in net n3 was expected"), "{error}");

        // cut after every line in turn, each shorter file must fail
        for name in ["n3_ohm.rnet.spef", "n3_kohm.dnet.spef"] {
            let text = std::fs::read_to_string(case(name)).unwrap();
            let lines: Vec<&str> = text.lines().collect();
            for kept in 0..lines.len() - 1 {
                let cut = lines[..kept].join("\n");
                assert!(parse(&cut, "cut").is_err(), "{name} cut after {kept} lines was read");
            }
        }
    }

    #[test]
    fn unread_forms_are_refused_not_skipped() {
        let dnet = std::fs::read_to_string(case("n3_ohm.dnet.spef")).unwrap();
        let rnet = std::fs::read_to_string(case("n3_ohm.rnet.spef")).unwrap();
        for (text, message) in [
            (dnet.replace("2 n3:1 2", "2 n3:1 n3:2 2"), "coupling capacitor"),
            (dnet.replace("1 driver:Q 1\n", "1 driver:Q 1:1:1\n"), "found the triplet '1:1:1'"),
            (dnet.replace("*I receiver:A I", "*I receiver:A I\n*I other:A I"), "is a second"),
            (dnet.replace(" *D sky130_fd_sc_hd__dfrtp_4", ""), "has no *D cell"),
            (dnet.replace("*D_NET n3 10", "*D_NET n3 11"), "differs from the sum"),
            (dnet.replace("*PORTS", "*NAME_MAP\n*1 n3\n*PORTS"), "*NAME_MAP is not read"),
            (rnet.replace("*Q 2", "*Q 3"), "exactly two poles"),
            (rnet.replace("*K 2 ", "*K 2 (1 0) "), "expected a real residue"),
            (rnet.replace("*END", "*RC other:A 1\n*END"), "has more"),
            (rnet.replace("*C2_R1_C1 2.5546943 45.4485104 10.8623227", "*C2_R1_C1 2.5546943 45.4485104 11"), "differs from C2 + C1"),
            (rnet.replace("-2.00548638", "2.00548638"), "must be finite and negative"),
        ] {
            let error = format!("{:#}", parse(&text, "edited").unwrap_err());
            assert!(error.contains(message), "{message}: {error}");
        }
    }
}
