use crate::wire::layout::{NET_LABEL, PIN_FAR, PIN_NEAR, WIRE_CORNER, WIRE_FAR, WIRE_NEAR};
use anyhow::{bail, Result};
use nalgebra::{DMatrix, DVector};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_till1, take_while};
use nom::character::complete::{alpha0, char, space0, space1};
use nom::combinator::{all_consuming, map, map_res, opt, verify};
use nom::multi::many1;
use nom::number::complete::recognize_float;
use nom::sequence::{pair, preceded, terminated, tuple};
use nom::IResult;
use std::collections::{BTreeMap, BTreeSet, VecDeque};

pub const GROUND: &str = "0";

#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub name: String,
    pub nodes: [String; 2],
    pub value: f64,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub line: usize,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Netlist {
    pub resistors: Vec<Element>,
    pub capacitors: Vec<Element>,
    pub devices: Vec<Device>,
}

enum Line {
    Blank,
    Resistor(String, String, String, f64),
    Capacitor(String, String, String, f64),
    Device(String, Vec<String>),
}

fn word(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace())(input)
}

fn scale(suffix: &str) -> Option<f64> {
    Some(match suffix.to_ascii_lowercase().as_str() {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    })
}

fn value(input: &str) -> IResult<&str, f64> {
    map_res(pair(recognize_float, alpha0), |(number, suffix): (&str, &str)| -> Result<f64, String> {
        let number: f64 = number.parse().map_err(|_| number.to_string())?;
        let factor = scale(suffix).ok_or_else(|| suffix.to_string())?;
        Ok(number * factor)
    })(input)
}

fn named(initial: char) -> impl Fn(&str) -> IResult<&str, &str> {
    move |input| verify(word, |name: &str| name.starts_with([initial, initial.to_ascii_lowercase()]))(input)
}

// Magic closes a capacitor to a substrate it cannot name with the comment **FLOATING
fn rest(input: &str) -> IResult<&str, ()> {
    map(pair(space0, opt(preceded(tag("**"), take_while(|_| true)))), |_| ())(input)
}

fn two_terminal(initial: char) -> impl Fn(&str) -> IResult<&str, (String, String, String, f64)> {
    move |input| {
        map(
            tuple((named(initial), preceded(space1, word), preceded(space1, word), preceded(space1, value), rest)),
            |(name, first, second, value, _)| (name.to_string(), first.to_string(), second.to_string(), value),
        )(input)
    }
}

fn device(input: &str) -> IResult<&str, (String, Vec<String>)> {
    let (input, name) = named('X')(input)?;
    let (input, words) = many1(preceded(space1, word))(input)?;
    let (input, _) = space0(input)?;
    let ends = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
    if ends < 2 {
        return Err(nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Verify)));
    }
    Ok((input, (name.to_string(), words[..ends - 1].iter().map(|word| word.to_string()).collect())))
}

fn line(input: &str) -> IResult<&str, Line> {
    all_consuming(alt((
        map(terminated(space0, nom::combinator::eof), |_| Line::Blank),
        map(preceded(char('*'), take_while(|_| true)), |_| Line::Blank),
        map(two_terminal('R'), |(name, first, second, value)| Line::Resistor(name, first, second, value)),
        map(two_terminal('C'), |(name, first, second, value)| Line::Capacitor(name, first, second, value)),
        map(device, |(name, nodes)| Line::Device(name, nodes)),
    )))(input)
}

pub fn parse(text: &str, file: &str) -> Result<Netlist> {
    let mut netlist = Netlist::default();
    for (index, text_line) in text.lines().enumerate() {
        let number = index + 1;
        let Ok((_, parsed)) = line(text_line.trim_end()) else {
            bail!("{file}:{number}: unknown element line: {}", text_line.trim());
        };
        match parsed {
            Line::Blank => {}
            Line::Resistor(name, first, second, value) => {
                if !(value.is_finite() && value > 0.0) {
                    bail!("{file}:{number}: resistor {name} of {value} ohm");
                }
                netlist.resistors.push(Element { name, nodes: [first, second], value, line: number });
            }
            Line::Capacitor(name, first, second, value) => {
                if !(value.is_finite() && value >= 0.0) {
                    bail!("{file}:{number}: capacitor {name} of {value} F");
                }
                netlist.capacitors.push(Element { name, nodes: [first, second], value, line: number });
            }
            Line::Device(name, nodes) => netlist.devices.push(Device { name, nodes, line: number }),
        }
    }
    Ok(netlist)
}

// the net between the two pins, without the cells' li1 beyond them
#[derive(Clone, Debug, PartialEq)]
pub struct WireNet {
    pub nodes: Vec<String>,
    pub resistors: Vec<Element>,
    pub capacitors: Vec<Element>,
    pub magic_ohm: f64,
    pub magic_farad: f64,
    // near stack, each leg, far stack
    pub pieces_ohm: Vec<f64>,
}

fn neighbours(resistors: &[Element]) -> BTreeMap<&str, Vec<&str>> {
    let mut graph: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for resistor in resistors {
        let [first, second] = &resistor.nodes;
        graph.entry(first).or_default().push(second);
        graph.entry(second).or_default().push(first);
    }
    graph
}

fn reach<'a>(graph: &BTreeMap<&'a str, Vec<&'a str>>, start: &'a str, walls: &[&str]) -> BTreeSet<&'a str> {
    let mut seen = BTreeSet::from([start]);
    let mut queue = VecDeque::from([start]);
    while let Some(node) = queue.pop_front() {
        if walls.contains(&node) {
            continue;
        }
        for next in graph.get(node).into_iter().flatten() {
            if seen.insert(next) {
                queue.push_back(next);
            }
        }
    }
    seen
}

// effective resistance, with `to` grounded
pub fn resistance_between(nodes: &[String], resistors: &[Element], from: &str, to: &str) -> Result<f64> {
    let index: BTreeMap<&str, usize> =
        nodes.iter().filter(|node| node.as_str() != to).enumerate().map(|(index, node)| (node.as_str(), index)).collect();
    let Some(&source) = index.get(from) else { bail!("no node {from} in the network") };
    if !nodes.iter().any(|node| node == to) {
        bail!("no node {to} in the network");
    }
    let size = index.len();
    let mut matrix = DMatrix::<f64>::zeros(size, size);
    for resistor in resistors {
        let conductance = 1.0 / resistor.value;
        let [first, second] = &resistor.nodes;
        let (a, b) = (index.get(first.as_str()), index.get(second.as_str()));
        if let Some(&a) = a {
            matrix[(a, a)] += conductance;
        }
        if let Some(&b) = b {
            matrix[(b, b)] += conductance;
        }
        if let (Some(&a), Some(&b)) = (a, b) {
            matrix[(a, b)] -= conductance;
            matrix[(b, a)] -= conductance;
        }
    }
    let mut current = DVector::<f64>::zeros(size);
    current[source] = 1.0;
    match matrix.lu().solve(&current) {
        Some(voltage) if voltage[source].is_finite() && voltage[source] > 0.0 => Ok(voltage[source]),
        _ => bail!("{from} and {to} are not joined through resistors"),
    }
}

pub fn wire_net(netlist: &Netlist, file: &str, turned: bool) -> Result<WireNet> {
    let graph = neighbours(&netlist.resistors);
    let mut chain = vec![PIN_NEAR, WIRE_NEAR];
    if turned {
        chain.push(WIRE_CORNER);
    }
    chain.extend([WIRE_FAR, PIN_FAR]);
    for label in chain.iter().chain([&NET_LABEL]) {
        if !graph.contains_key(label) {
            bail!("{file}: no resistor reaches node {label}, so Magic did not extract the wire as laid out");
        }
    }

    let net = reach(&graph, PIN_NEAR, &[]);
    if !net.contains(PIN_FAR) {
        bail!("{file}: the wire net does not join {PIN_NEAR} to {PIN_FAR}");
    }
    let inner = reach(&graph, WIRE_NEAR, &[PIN_NEAR, PIN_FAR]);
    for label in &chain {
        if !inner.contains(label) {
            bail!("{file}: the wire net does not join {WIRE_NEAR} to {label}");
        }
    }

    // devices only beyond the pins
    let terminals: BTreeMap<&str, &Device> =
        netlist.devices.iter().flat_map(|device| device.nodes.iter().map(move |node| (node.as_str(), device))).collect();
    let walls = [PIN_NEAR, PIN_FAR];
    for node in inner.iter().filter(|node| !walls.contains(node)) {
        if let Some(device) = terminals.get(node) {
            bail!("{file}:{}: device {} sits on wire node {node}, so the wire joins more than the two pins", device.line, device.name);
        }
    }

    let nodes: Vec<String> = inner.iter().map(|node| node.to_string()).collect();
    let kept = |node: &str| inner.contains(node);
    let resistors: Vec<Element> = netlist.resistors.iter().filter(|resistor| resistor.nodes.iter().all(|node| kept(node))).cloned().collect();
    let mut capacitors = Vec::new();
    for capacitor in &netlist.capacitors {
        let [first, second] = &capacitor.nodes;
        match (kept(first), kept(second)) {
            (true, true) => bail!("{file}:{}: capacitor {} joins two nodes of the wire", capacitor.line, capacitor.name),
            (false, false) => {}
            _ => capacitors.push(capacitor.clone()),
        }
    }

    // Magic leaves the ground capacitance of the whole net on the node that carries the net's name
    let grounded = |capacitor: &&Element| capacitor.nodes.contains(&NET_LABEL.to_string()) && capacitor.nodes.contains(&GROUND.to_string());
    if !capacitors.iter().any(|capacitor| grounded(&capacitor) && capacitor.value > 0.0) {
        bail!("{file}: no capacitor from node {NET_LABEL} to ground, so Magic dropped the net's ground capacitance");
    }

    let magic_ohm = resistance_between(&nodes, &resistors, PIN_NEAR, PIN_FAR).map_err(|error| error.context(file.to_string()))?;
    let pieces_ohm = chain
        .windows(2)
        .map(|pair| resistance_between(&nodes, &resistors, pair[0], pair[1]))
        .collect::<Result<Vec<f64>>>()
        .map_err(|error| error.context(file.to_string()))?;
    let sum: f64 = pieces_ohm.iter().sum();
    if (sum - magic_ohm).abs() > 1e-9 * magic_ohm {
        bail!(
            "{file}: the pieces between the labelled nodes add up to {sum} ohm, not to the {magic_ohm} ohm between the pins, so a label is bypassed"
        );
    }
    let magic_farad = capacitors.iter().map(|capacitor| capacitor.value).sum();
    Ok(WireNet { nodes, resistors, capacitors, magic_ohm, magic_farad, pieces_ohm })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn case(name: &str) -> (String, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join(name);
        (std::fs::read_to_string(&path).unwrap(), path.display().to_string())
    }

    #[test]
    fn reads_every_element_magic_writes() {
        let text = "* SPICE3 file created from wire.ext - technology: sky130A\n\nX0 a.t0 b c d sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\nR1 wire wire_far 22.04\nC4 wire 0 5.00129f **FLOATING\nC5 wire a_1# 0\nr2 a b 1.5k\n";
        let netlist = parse(text, "w.spice").unwrap();
        assert_eq!(netlist.devices, [Device { name: "X0".into(), nodes: vec!["a.t0".into(), "b".into(), "c".into(), "d".into()], line: 3 }]);
        assert_eq!(netlist.resistors[0].nodes, ["wire", "wire_far"]);
        assert_eq!(netlist.resistors[1].value, 1500.0);
        assert!((netlist.capacitors[0].value - 5.00129e-15).abs() < 1e-24);
        assert_eq!(netlist.capacitors[1].value, 0.0);
        assert_eq!(netlist.capacitors[0].line, 5);
    }

    #[test]
    fn unknown_or_garbled_lines_fail_with_file_and_line() {
        let (text, file) = case("cases/wires/unknown_element.spice");
        let error = parse(&text, &file).unwrap_err().to_string();
        assert!(error.starts_with(&format!("{file}:4: unknown element line: L1 wire_near wire_far 1n")), "{error}");
        for bad in ["R1 a b", "R1 a b 1.2.3", "C1 a b 5q", "R1 a b 5 extra", "X1 nfet", ".end", "+ continued"] {
            let error = parse(bad, "w.spice").unwrap_err().to_string();
            assert!(error.starts_with("w.spice:1: unknown element line"), "{bad}: {error}");
        }
        let error = parse("R7 a b 0", "w.spice").unwrap_err().to_string();
        assert_eq!(error, "w.spice:1: resistor R7 of 0 ohm");
    }

    fn element(name: &str, first: &str, second: &str, value: f64) -> Element {
        Element { name: name.into(), nodes: [first.into(), second.into()], value, line: 0 }
    }

    #[test]
    fn resistance_of_series_and_parallel_pieces() {
        let nodes: Vec<String> = ["a", "b", "c"].iter().map(|node| node.to_string()).collect();
        let resistors = [element("R1", "a", "b", 10.0), element("R2", "b", "c", 30.0), element("R3", "b", "c", 60.0)];
        assert!((resistance_between(&nodes, &resistors, "a", "c").unwrap() - 30.0).abs() < 1e-12);
        assert!((resistance_between(&nodes, &resistors, "c", "a").unwrap() - 30.0).abs() < 1e-12);
        let error = resistance_between(&nodes, &resistors[..1], "a", "c").unwrap_err().to_string();
        assert_eq!(error, "a and c are not joined through resistors");
        assert!(resistance_between(&nodes, &resistors, "a", "z").is_err());
    }

    fn straight(extra: &str) -> String {
        format!(
            "X0 pin_near.n1 g s b nfet w=1\nX1 pin_far.n2 g2 s2 b2 nfet w=1\nR0 pin_near.n1 pin_near 20\nR1 pin_near wire_near 9.3\nR2 wire_near wire 20\nR3 wire wire_far 25\nR4 wire_far pin_far 9.3\nR5 pin_far pin_far.n2 170\nC0 wire 0 4f\nC1 wire_near 0 0.2f\nC2 pin_near.n1 0 1f\nC3 pin_far a_5# 0.1f\n{extra}"
        )
    }

    #[test]
    fn keeps_the_net_between_the_pins() {
        let net = wire_net(&parse(&straight(""), "w.spice").unwrap(), "w.spice", false).unwrap();
        assert_eq!(net.nodes, ["pin_far", "pin_near", "wire", "wire_far", "wire_near"]);
        assert_eq!(net.resistors.len(), 4);
        assert!((net.magic_ohm - 63.6).abs() < 1e-9);
        assert_eq!(net.pieces_ohm.len(), 3);
        assert!((net.pieces_ohm[1] - 45.0).abs() < 1e-9);
        assert!((net.magic_farad - 4.3e-15).abs() < 1e-24, "{}", net.magic_farad);
    }

    #[test]
    fn a_net_that_does_not_join_the_two_pins_fails() {
        let (text, file) = case("cases/wires/open_wire.spice");
        let error = wire_net(&parse(&text, &file).unwrap(), &file, false).unwrap_err().to_string();
        assert_eq!(error, format!("{file}: the wire net does not join pin_near to pin_far"));

        let text = straight("R6 wire_far a_9.n0 3\nX2 a_9.n0 g3 s3 b3 nfet w=1\n");
        let error = wire_net(&parse(&text, "w.spice").unwrap(), "w.spice", false).unwrap_err().to_string();
        assert_eq!(error, "w.spice:14: device X2 sits on wire node a_9.n0, so the wire joins more than the two pins");

        let text = straight("").replace("R1 pin_near wire_near 9.3\n", "");
        let error = wire_net(&parse(&text, "w.spice").unwrap(), "w.spice", false).unwrap_err().to_string();
        assert_eq!(error, "w.spice: the wire net does not join pin_near to pin_far");

        let error = wire_net(&parse(&straight(""), "w.spice").unwrap(), "w.spice", true).unwrap_err().to_string();
        assert_eq!(error, "w.spice: no resistor reaches node wire_corner, so Magic did not extract the wire as laid out");
    }

    #[test]
    fn lost_ground_capacitance_and_inner_capacitors_fail() {
        let text = straight("").replace("C0 wire 0 4f\n", "");
        let error = wire_net(&parse(&text, "w.spice").unwrap(), "w.spice", false).unwrap_err().to_string();
        assert!(error.contains("no capacitor from node wire to ground"), "{error}");
        let text = straight("C9 wire wire_far 1f\n");
        let error = wire_net(&parse(&text, "w.spice").unwrap(), "w.spice", false).unwrap_err().to_string();
        assert_eq!(error, "w.spice:13: capacitor C9 joins two nodes of the wire");
    }

    #[test]
    fn a_label_bypassed_by_a_parallel_path_fails() {
        let text = straight("R6 pin_near wire 1000\n");
        let error = wire_net(&parse(&text, "w.spice").unwrap(), "w.spice", false).unwrap_err().to_string();
        assert!(error.contains("so a label is bypassed"), "{error}");
    }
}
