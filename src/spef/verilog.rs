use super::{check_identifier, Terminal};
use anyhow::{bail, ensure, Result};

pub struct CellPins {
    pub cell: &'static str,
    pub inputs: &'static [&'static str],
    pub outputs: &'static [&'static str],
    // the input of the arc that report_dcalc shows for the output
    pub arc_from: &'static str,
}

// signal pins of the kit's subcircuits. Only cells with igrc's own Liberty can be linked in
// OpenSTA, but every wire driver needs a netlist for the ports of its SPEF header.
const CELLS: [CellPins; 7] = [
    CellPins { cell: "sky130_fd_sc_hd__dfrtp_4", inputs: &["CLK", "D", "RESET_B"], outputs: &["Q"], arc_from: "CLK" },
    CellPins { cell: "sky130_fd_sc_hd__clkbuf_8", inputs: &["A"], outputs: &["X"], arc_from: "A" },
    CellPins { cell: "sky130_fd_sc_hd__dlclkp_2", inputs: &["CLK", "GATE"], outputs: &["GCLK"], arc_from: "CLK" },
    CellPins { cell: "sky130_fd_sc_hd__sdlclkp_4", inputs: &["CLK", "GATE", "SCE"], outputs: &["GCLK"], arc_from: "CLK" },
    CellPins { cell: "sky130_fd_sc_hd__dfxtp_1", inputs: &["CLK", "D"], outputs: &["Q"], arc_from: "CLK" },
    CellPins { cell: "sky130_fd_sc_hd__dlxtp_1", inputs: &["D", "GATE"], outputs: &["Q"], arc_from: "GATE" },
    CellPins { cell: "sky130_fd_sc_hd__dfxbp_1", inputs: &["CLK", "D"], outputs: &["Q", "Q_N"], arc_from: "CLK" },
];

pub fn cell(name: &str) -> Result<&'static CellPins> {
    match CELLS.iter().find(|cell| cell.cell == name) {
        Some(cell) => Ok(cell),
        None => bail!("cell {name} has no pin list for the SPEF netlist (known: {})", CELLS.map(|cell| cell.cell).join(", ")),
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub module: String,
    pub ports: Vec<Port>,
    pub text: String,
}

// the module is named after the net. Every other pin of both cells, a second output of the
// driver included, is a port named INSTANCE_PIN, so the names cannot collide.
pub fn netlist(net: &str, driver: &Terminal, driver_cell: &str, receiver: &Terminal, receiver_cell: &str) -> Result<Design> {
    check_identifier("net", net)?;
    let driving = cell(driver_cell)?;
    let receiving = cell(receiver_cell)?;
    ensure!(
        driving.outputs.contains(&driver.pin.as_str()),
        "net {net}: driver pin {} is not an output of {driver_cell} ({})",
        driver.pin,
        driving.outputs.join(", ")
    );
    ensure!(receiving.inputs.contains(&receiver.pin.as_str()), "net {net}: receiver pin {} is not an input of {receiver_cell}", receiver.pin);
    for terminal in [driver, receiver] {
        check_identifier("instance", &terminal.instance)?;
    }
    ensure!(driver.instance != receiver.instance, "net {net}: driver and receiver are both instance {}", driver.instance);

    let mut ports = Vec::new();
    let mut driver_pins = Vec::new();
    for input in driving.inputs {
        let port = format!("{}_{input}", driver.instance);
        driver_pins.push(format!(".{input}({port})"));
        ports.push(Port { name: port, direction: Direction::Input });
    }
    for output in driving.outputs {
        if *output == driver.pin {
            driver_pins.push(format!(".{output}({net})"));
        } else {
            let port = format!("{}_{output}", driver.instance);
            driver_pins.push(format!(".{output}({port})"));
            ports.push(Port { name: port, direction: Direction::Output });
        }
    }

    let mut receiver_pins = Vec::new();
    for input in receiving.inputs {
        if *input == receiver.pin {
            receiver_pins.push(format!(".{input}({net})"));
        } else {
            let port = format!("{}_{input}", receiver.instance);
            receiver_pins.push(format!(".{input}({port})"));
            ports.push(Port { name: port, direction: Direction::Input });
        }
    }
    for output in receiving.outputs {
        let port = format!("{}_{output}", receiver.instance);
        receiver_pins.push(format!(".{output}({port})"));
        ports.push(Port { name: port, direction: Direction::Output });
    }
    ensure!(ports.iter().all(|port| port.name != net), "net {net} has the name of a port");

    let names: Vec<&str> = ports.iter().map(|port| port.name.as_str()).collect();
    let mut text = format!("module {net} ({});\n", names.join(", "));
    for port in &ports {
        let keyword = if port.direction == Direction::Input { "input" } else { "output" };
        text.push_str(&format!("  {keyword} {};\n", port.name));
    }
    text.push_str(&format!("  wire {net};\n\n"));
    text.push_str(&format!("  {driver_cell} {} ({});\n", driver.instance, driver_pins.join(", ")));
    text.push_str(&format!("  {receiver_cell} {} ({});\n", receiver.instance, receiver_pins.join(", ")));
    text.push_str("endmodule\n");
    Ok(Design { module: net.to_string(), ports, text })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_flop_drives_clkbuf_8_through_the_net() {
        let design = netlist(
            "wire300",
            &Terminal::new("driver", "Q"),
            "sky130_fd_sc_hd__dfrtp_4",
            &Terminal::new("receiver", "A"),
            "sky130_fd_sc_hd__clkbuf_8",
        )
        .unwrap();
        let expected = "module wire300 (driver_CLK, driver_D, driver_RESET_B, receiver_X);\n  input driver_CLK;\n  input driver_D;\n  input driver_RESET_B;\n  output receiver_X;\n  wire wire300;\n\n  sky130_fd_sc_hd__dfrtp_4 driver (.CLK(driver_CLK), .D(driver_D), .RESET_B(driver_RESET_B), .Q(wire300));\n  sky130_fd_sc_hd__clkbuf_8 receiver (.A(wire300), .X(receiver_X));\nendmodule\n";
        assert_eq!(design.text, expected);
        assert_eq!(design.ports.len(), 4);
        assert_eq!(design.ports[3], Port { name: "receiver_X".into(), direction: Direction::Output });
    }

    #[test]
    fn wrong_pins_and_unknown_cells_are_refused() {
        let driver = Terminal::new("driver", "X");
        let receiver = Terminal::new("receiver", "A");
        let clkbuf = "sky130_fd_sc_hd__clkbuf_8";
        netlist("n1", &driver, clkbuf, &receiver, clkbuf).unwrap();
        assert!(netlist("n1", &Terminal::new("driver", "A"), clkbuf, &receiver, clkbuf)
            .unwrap_err()
            .to_string()
            .contains("is not an output of sky130_fd_sc_hd__clkbuf_8 (X)"));
        assert!(netlist("n1", &driver, clkbuf, &Terminal::new("receiver", "X"), clkbuf).unwrap_err().to_string().contains("is not an input"));
        assert!(netlist("n1", &driver, "sky130_fd_sc_hd__nokit_1", &receiver, clkbuf).unwrap_err().to_string().contains("has no pin list"));
        assert!(netlist("receiver_X", &driver, clkbuf, &receiver, clkbuf).unwrap_err().to_string().contains("name of a port"));
        assert!(netlist("n1", &driver, clkbuf, &Terminal::new("driver", "A"), clkbuf).is_err());
    }

    #[test]
    fn a_second_output_of_the_driver_becomes_a_port() {
        let design =
            netlist("n1", &Terminal::new("driver", "Q_N"), "sky130_fd_sc_hd__dfxbp_1", &Terminal::new("receiver", "A"), "sky130_fd_sc_hd__clkbuf_8")
                .unwrap();
        assert!(
            design.text.contains("  sky130_fd_sc_hd__dfxbp_1 driver (.CLK(driver_CLK), .D(driver_D), .Q(driver_Q), .Q_N(n1));\n"),
            "{}",
            design.text
        );
        let outputs: Vec<&str> = design.ports.iter().filter(|port| port.direction == Direction::Output).map(|port| port.name.as_str()).collect();
        assert_eq!(outputs, ["driver_Q", "receiver_X"]);
        assert!(netlist(
            "n1",
            &Terminal::new("driver", "D"),
            "sky130_fd_sc_hd__dfxbp_1",
            &Terminal::new("receiver", "A"),
            "sky130_fd_sc_hd__clkbuf_8"
        )
        .is_err());
    }

    // the table against the subcircuit ports of the kit's netlist, less the supply pins
    #[test]
    fn every_wire_driver_has_the_pins_of_its_kit_subcircuit() {
        let config = crate::config::Config::default();
        let path = config.kit_path(&config.kit_spice).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        for driver in config.wires.drivers.iter().chain([&config.wires.receiver]) {
            let pins = cell(&driver.cell).unwrap();
            let subckt = crate::kit::netlist::extract_subckt(&text, &driver.cell, &path.display().to_string()).unwrap();
            let mut kit: Vec<&str> = subckt.ports.iter().map(String::as_str).filter(|port| !["VGND", "VNB", "VPB", "VPWR"].contains(port)).collect();
            let mut table: Vec<&str> = pins.inputs.iter().chain(pins.outputs).copied().collect();
            kit.sort_unstable();
            table.sort_unstable();
            assert_eq!(table, kit, "{}", driver.cell);
            assert!(pins.inputs.contains(&pins.arc_from), "{}", driver.cell);
        }
        for driver in &config.wires.drivers {
            netlist(
                "n1",
                &Terminal::new("driver", &driver.pin),
                &driver.cell,
                &Terminal::new("receiver", &config.wires.receiver.pin),
                &config.wires.receiver.cell,
            )
            .unwrap();
        }
    }
}
