use super::verilog::{Design, Direction};
use super::{number, DetailedNet, ReducedNet};
use anyhow::{ensure, Result};

// SI values of the units every file is written in
pub const TIME_UNIT: f64 = 1e-12;
pub const CAPACITANCE_UNIT: f64 = 1e-15;
pub const RESISTANCE_UNIT: f64 = 1.0;

// the standard requires *DATE, so it holds a fixed text to keep the files equal between runs.
fn header(design: &Design) -> String {
    let mut text = String::new();
    text.push_str("*SPEF \"IEEE 1481-1998\"\n");
    text.push_str(&format!("*DESIGN \"{}\"\n", design.module));
    text.push_str("*DATE \"not recorded\"\n");
    text.push_str("*VENDOR \"igrc\"\n");
    text.push_str("*PROGRAM \"igrc\"\n");
    text.push_str(&format!("*VERSION \"{}\"\n", env!("CARGO_PKG_VERSION")));
    text.push_str("*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n");
    text.push_str("*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n");
    text.push_str("*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n");
    text.push_str("*PORTS\n");
    for port in &design.ports {
        let direction = if port.direction == Direction::Input { "I" } else { "O" };
        text.push_str(&format!("{} {direction}\n", port.name));
    }
    text.push('\n');
    text
}

fn farads(value: f64) -> Result<String> {
    number(value / CAPACITANCE_UNIT)
}

fn ohms(value: f64) -> Result<String> {
    number(value / RESISTANCE_UNIT)
}

pub fn reduced(net: &ReducedNet, design: &Design) -> Result<String> {
    net.check()?;
    let mut text = header(design);
    text.push_str(&format!("*R_NET {} {}\n", net.name, farads(net.capacitance())?));
    text.push_str(&format!("*DRIVER {}\n", net.driver));
    text.push_str(&format!("*CELL {}\n", net.driver_cell));
    text.push_str(&format!("*C2_R1_C1 {} {} {}\n", farads(net.c_near)?, ohms(net.r)?, farads(net.c_far)?));
    text.push_str("*LOADS\n");
    text.push_str(&format!("*RC {} {}\n", net.receiver, number(net.elmore / TIME_UNIT)?));

    // poles and residues are per time unit
    let per_unit = |values: [f64; 2]| -> Result<String> { Ok(format!("{} {}", number(values[0] * TIME_UNIT)?, number(values[1] * TIME_UNIT)?)) };
    text.push_str(&format!("*Q 2 {}\n", per_unit(net.poles)?));
    text.push_str(&format!("*K 2 {}\n", per_unit(net.residues)?));
    text.push_str("*END\n");
    Ok(text)
}

pub fn detailed(net: &DetailedNet, design: &Design) -> Result<String> {
    net.check()?;
    let mut text = header(design);
    text.push_str(&format!("*D_NET {} {}\n", net.name, farads(net.capacitance())?));
    text.push_str("*CONN\n");
    text.push_str(&format!("*I {} O *D {}\n", net.driver, net.driver_cell));
    text.push_str(&format!("*I {} I\n", net.receiver));

    ensure!(!net.capacitors.is_empty(), "net {}: no capacitor", net.name);
    text.push_str("*CAP\n");
    for (index, &(node, value)) in net.capacitors.iter().enumerate() {
        text.push_str(&format!("{} {} {}\n", index + 1, net.node_name(node), farads(value)?));
    }
    text.push_str("*RES\n");
    for (index, &(a, b, value)) in net.resistors.iter().enumerate() {
        text.push_str(&format!("{} {} {} {}\n", index + 1, net.node_name(a), net.node_name(b), ohms(value)?));
    }
    text.push_str("*END\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spef::example::{self, DFRTP_4, RECEIVER_CELL};
    use crate::spef::verilog::netlist;

    fn design(net: &DetailedNet) -> Design {
        netlist(&net.name, &net.driver, &net.driver_cell, &net.receiver, RECEIVER_CELL).unwrap()
    }

    #[test]
    fn the_reduced_form_is_in_ohm_ff_and_ps() {
        let example = example::line("wire300", DFRTP_4, 300.0, 20, 3.417017e-15);
        let text = reduced(&example.reduced, &design(&example.detailed)).unwrap();
        let net = text.split("*R_NET").nth(1).unwrap();
        let lines: Vec<&str> = net.lines().collect();
        assert_eq!(lines[0], " wire300 33.417017");
        assert_eq!(lines[1], "*DRIVER driver:Q");
        assert_eq!(lines[2], "*CELL sky130_fd_sc_hd__dfrtp_4");
        assert!(lines[3].starts_with("*C2_R1_C1 5.58378"), "{}", lines[3]);
        assert!(lines[5].starts_with("*RC receiver:A 4.97259"), "{}", lines[5]);
        assert!(lines[6].starts_with("*Q 2 -0.245991"), "{}", lines[6]);
        assert!(lines[7].starts_with("*K 2 0.310376"), "{}", lines[7]);
        assert_eq!(lines[8], "*END");
        for unit in ["*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM"] {
            assert!(text.contains(&format!("\n{unit}\n")), "{unit}");
        }
    }

    #[test]
    fn the_detailed_form_names_internal_nodes_after_the_net() {
        let example = example::line("wire300", DFRTP_4, 300.0, 20, 3.417017e-15);
        let text = detailed(&example.detailed, &design(&example.detailed)).unwrap();
        assert!(
            text.contains(
                "\n*D_NET wire300 30\n*CONN\n*I driver:Q O *D sky130_fd_sc_hd__dfrtp_4\n*I receiver:A I\n*CAP\n1 driver:Q 0.75\n2 wire300:1 1.5\n"
            ),
            "{text}"
        );
        assert!(text.contains("\n21 receiver:A 0.75\n*RES\n1 driver:Q wire300:1 13.5\n"), "{text}");
        assert!(text.ends_with("\n20 wire300:19 receiver:A 13.5\n*END\n"), "{text}");
    }

    #[test]
    fn two_writes_give_the_same_bytes() {
        let example = example::line("wire300", DFRTP_4, 300.0, 20, 3.417017e-15);
        let first = reduced(&example.reduced, &design(&example.detailed)).unwrap();
        assert_eq!(first, reduced(&example.reduced, &design(&example.detailed)).unwrap());
        let first = detailed(&example.detailed, &design(&example.detailed)).unwrap();
        assert_eq!(first, detailed(&example.detailed, &design(&example.detailed)).unwrap());
    }

    #[test]
    fn a_net_that_fails_its_check_is_not_written() {
        let mut example = example::line("wire300", DFRTP_4, 300.0, 20, 3.417017e-15);
        let written = design(&example.detailed);
        example.reduced.c_far = 0.0;
        assert!(reduced(&example.reduced, &written).is_err());
        example.detailed.capacitors[3].1 = f64::NAN;
        assert!(detailed(&example.detailed, &written).is_err());
    }
}
