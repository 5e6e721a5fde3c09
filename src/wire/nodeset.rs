use crate::kit::netlist::{extract_subckt, Subckt};
use crate::model::KitCell;
use anyhow::{bail, Context, Result};

const POWER: &str = "VPWR";
const GROUND: &str = "VGND";

#[derive(Clone, Debug, PartialEq)]
struct Transistor {
    drain: String,
    gate: String,
    source: String,
    pull_up: bool,
}

impl Transistor {
    fn touches(&self, node: &str) -> bool {
        self.drain.eq_ignore_ascii_case(node) || self.source.eq_ignore_ascii_case(node)
    }

    fn far_side(&self, node: &str) -> &str {
        if self.drain.eq_ignore_ascii_case(node) {
            &self.source
        } else {
            &self.drain
        }
    }

    fn rail(&self) -> &'static str {
        if self.pull_up {
            POWER
        } else {
            GROUND
        }
    }
}

// continuation lines joined, the header and .ends left out
fn transistors(subckt: &Subckt) -> Result<Vec<Transistor>> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in subckt.text.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some((_, last)) = lines.last_mut() else { bail!("{} line {}: continuation before the first line", subckt.name, index + 1) };
            last.push(' ');
            last.push_str(rest.trim());
            continue;
        }
        lines.push((index + 1, trimmed.to_string()));
    }

    let mut found = Vec::new();
    for (number, line) in lines.into_iter().skip(1) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.starts_with('*') || first.eq_ignore_ascii_case(".ends") {
            continue;
        }
        let device = first.chars().next().map(|letter| letter.to_ascii_lowercase());
        if !matches!(device, Some('x') | Some('m')) || words.len() < 6 {
            bail!("{} line {number}: not a transistor: {line}", subckt.name);
        }
        let model = words[5].to_ascii_lowercase();
        let pull_up = match (model.contains("pfet"), model.contains("nfet")) {
            (true, false) => true,
            (false, true) => false,
            _ => bail!("{} line {number}: model {} is neither a pfet nor an nfet", subckt.name, words[5]),
        };
        found.push(Transistor { drain: words[1].into(), gate: words[2].into(), source: words[3].into(), pull_up });
    }
    Ok(found)
}

// the input of the plain inverter that drives a node, with every pull-up from VPWR and every pull-down to VGND on one gate
fn inverter_input<'a>(devices: &'a [Transistor], node: &str) -> Option<&'a str> {
    let touching: Vec<&Transistor> = devices.iter().filter(|device| device.touches(node)).collect();
    let first = touching.first()?;
    let plain =
        touching.iter().all(|device| device.gate.eq_ignore_ascii_case(&first.gate) && device.far_side(node).eq_ignore_ascii_case(device.rail()));
    let both = touching.iter().any(|device| device.pull_up) && touching.iter().any(|device| !device.pull_up);
    (plain && both).then_some(first.gate.as_str())
}

// The inverters behind an output pin, walked back from the pin until a node that no plain inverter drives,
// which is the storage node of the cell's last latch. Each node comes with its level when the pin is at PIN_HIGH.
pub fn inverter_chain(subckt: &Subckt, pin: &str, pin_high: bool) -> Result<Vec<(String, bool)>> {
    if !subckt.ports.iter().any(|port| port == pin) {
        bail!("{} has no pin {pin}", subckt.name);
    }
    let devices = transistors(subckt)?;
    let mut chain: Vec<(String, bool)> = Vec::new();
    let (mut node, mut high) = (pin.to_string(), pin_high);
    while let Some(input) = inverter_input(&devices, &node) {
        let known = chain.iter().any(|(held, _)| held.eq_ignore_ascii_case(input)) || input.eq_ignore_ascii_case(pin);
        if known || subckt.ports.iter().any(|port| port.eq_ignore_ascii_case(input)) {
            break;
        }
        high = !high;
        chain.push((input.to_string(), high));
        node = input.to_string();
    }
    if chain.is_empty() {
        bail!("{} {pin}: no plain inverter drives the pin, so its storage node is unknown", subckt.name);
    }
    Ok(chain)
}

// a .nodeset line for the chain behind PIN of INSTANCE, or an error when the netlist holds no such chain
pub fn nodeset_line(instance: &str, cell: &KitCell, pin: &str, pin_high: bool, vdd: f64) -> Result<String> {
    let text = std::fs::read_to_string(&cell.netlist).with_context(|| format!("{}: cannot read the netlist of {}", cell.netlist, cell.name))?;
    let subckt = extract_subckt(&text, &cell.name, &cell.netlist)?;
    let chain = inverter_chain(&subckt, pin, pin_high).with_context(|| cell.netlist.clone())?;
    let levels: Vec<String> = chain.iter().map(|(node, high)| format!("v({instance}.{node})={}", if *high { vdd } else { 0.0 })).collect();
    Ok(format!(".nodeset {}", levels.join(" ")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::{Path, PathBuf};

    const DFXBP: &str = "sky130_fd_sc_hd__dfxbp_1";
    const DFXTP: &str = "sky130_fd_sc_hd__dfxtp_1";

    fn fixture() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/flops.spice")
    }

    fn subckt(cell: &str) -> Subckt {
        extract_subckt(&std::fs::read_to_string(fixture()).unwrap(), cell, "flops.spice").unwrap()
    }

    fn made_up(lines: &[&str]) -> Subckt {
        let text = format!(".subckt sky130_fd_sc_hd__nokit_1 A VGND VNB VPB VPWR Y\n{}\n.ends\n", lines.join("\n"));
        extract_subckt(&text, "sky130_fd_sc_hd__nokit_1", "nokit.spice").unwrap()
    }

    fn named(chain: &[(String, bool)]) -> Vec<(&str, bool)> {
        chain.iter().map(|(node, high)| (node.as_str(), *high)).collect()
    }

    #[test]
    fn the_chain_of_a_flop_without_reset_ends_at_its_slave_latch() {
        let slave = [("a_1059_315#", true), ("a_891_413#", false)];
        assert_eq!(named(&inverter_chain(&subckt(DFXBP), "Q", false).unwrap()), slave);
        assert_eq!(named(&inverter_chain(&subckt(DFXTP), "Q", false).unwrap()), slave);
        assert_eq!(
            named(&inverter_chain(&subckt(DFXBP), "Q_N", true).unwrap()),
            [("a_1490_369#", false), ("a_1059_315#", true), ("a_891_413#", false)]
        );
        assert_eq!(named(&inverter_chain(&subckt(DFXBP), "Q", true).unwrap()), [("a_1059_315#", false), ("a_891_413#", true)]);
    }

    #[test]
    fn the_nodeset_names_the_instance_and_the_corner_supply() {
        let cell = KitCell { name: DFXBP.into(), ports: subckt(DFXBP).ports, area_um2: 1.0, netlist: fixture().display().to_string() };
        let line = nodeset_line("xdriver", &cell, "Q_N", true, 1.95).unwrap();
        assert_eq!(line, ".nodeset v(xdriver.a_1490_369#)=0 v(xdriver.a_1059_315#)=1.95 v(xdriver.a_891_413#)=0");
        let missing = KitCell { netlist: "nokit.spice".into(), ..cell.clone() };
        assert!(nodeset_line("xdriver", &missing, "Q", false, 1.95).unwrap_err().to_string().contains("nokit.spice: cannot read"));
        let other = KitCell { name: "sky130_fd_sc_hd__nokit_1".into(), ..cell };
        assert!(nodeset_line("xdriver", &other, "Q", false, 1.95).is_err());
    }

    #[test]
    fn a_walk_stops_at_ports_and_loops() {
        // two inverters from the input pin
        let buffer = made_up(&[
            "X0 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
            "X1 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1",
            "X2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
            "X3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1",
        ]);
        assert_eq!(named(&inverter_chain(&buffer, "Y", true).unwrap()), [("n1", false)]);

        // a latch of two plain inverters, written with the rail on the drain side and in lower case
        let latch = made_up(&[
            "X0 vpwr n1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
            "X1 vgnd n1 Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1",
            "X2 n1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
            "+ ",
            "X3 n1 Y VGND VNB sky130_fd_pr__nfet_01v8",
            "+ w=1 l=1",
        ]);
        assert_eq!(named(&inverter_chain(&latch, "Y", false).unwrap()), [("n1", true)]);
    }

    #[test]
    fn a_pin_without_an_inverter_fails() {
        let pass = made_up(&["X0 Y n1 A VNB sky130_fd_pr__nfet_01v8 w=1 l=1", "X1 Y n1 A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1"]);
        let error = inverter_chain(&pass, "Y", false).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__nokit_1 Y: no plain inverter drives the pin"), "{error}");
        let pull_up_only = made_up(&["X0 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1"]);
        assert!(inverter_chain(&pull_up_only, "Y", false).is_err());
        let two_gates = made_up(&["X0 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1", "X1 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1"]);
        assert!(inverter_chain(&two_gates, "Y", false).is_err());
        assert!(inverter_chain(&subckt(DFXBP), "Q_X", false).unwrap_err().to_string().contains("has no pin Q_X"));
    }

    #[test]
    fn an_unknown_line_or_device_fails() {
        let short = made_up(&["X0 Y n1 VPWR VPB"]);
        assert!(inverter_chain(&short, "Y", false).unwrap_err().to_string().contains("line 2: not a transistor"));
        let resistor = made_up(&["R0 Y VPWR 1k"]);
        assert!(inverter_chain(&resistor, "Y", false).is_err());
        let diode = made_up(&["X0 Y n1 VPWR VPB sky130_fd_pr__diode_pw2nd_05v5 area=1"]);
        assert!(inverter_chain(&diode, "Y", false).unwrap_err().to_string().contains("neither a pfet nor an nfet"));
    }
}
