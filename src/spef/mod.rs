pub mod reader;
pub mod sta;
pub mod verilog;
pub mod writer;

#[cfg(test)]
pub mod example;

use anyhow::{bail, ensure, Result};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub instance: String,
    pub pin: String,
}

impl Terminal {
    pub fn new(instance: &str, pin: &str) -> Terminal {
        Terminal { instance: instance.to_string(), pin: pin.to_string() }
    }
}

impl std::fmt::Display for Terminal {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "{}:{}", self.instance, self.pin)
    }
}

// the pi and the Elmore delay include the receiver pin's capacitance, because OpenSTA adds
// no pin capacitance to an *R_NET. Poles and residues follow H(s) = sum k / (s - p).
#[derive(Clone, Debug, PartialEq)]
pub struct ReducedNet {
    pub name: String,
    pub driver: Terminal,
    pub driver_cell: String,
    pub receiver: Terminal,
    pub c_near: f64,
    pub r: f64,
    pub c_far: f64,
    pub elmore: f64,
    pub poles: [f64; 2],
    pub residues: [f64; 2],
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Node {
    Driver,
    Receiver,
    Internal(u32),
}

// the wire alone, as OpenSTA adds the receiver pin's Liberty capacitance to a *D_NET itself;
// resistors are in ohm between two nodes, capacitors in farad to ground.
#[derive(Clone, Debug, PartialEq)]
pub struct DetailedNet {
    pub name: String,
    pub driver: Terminal,
    pub driver_cell: String,
    pub receiver: Terminal,
    pub nodes: Vec<Node>,
    pub resistors: Vec<(usize, usize, f64)>,
    pub capacitors: Vec<(usize, f64)>,
}

impl ReducedNet {
    pub fn capacitance(&self) -> f64 {
        self.c_near + self.c_far
    }

    pub fn check(&self) -> Result<()> {
        check_names(&self.name, &self.driver, &self.driver_cell, &self.receiver)?;
        let net = &self.name;
        for (label, value) in [("c_near", self.c_near), ("c_far", self.c_far), ("r", self.r), ("Elmore delay", self.elmore)] {
            ensure!(value.is_finite() && value > 0.0, "net {net}: {label} {value:e} must be finite and positive");
        }
        for pole in self.poles {
            ensure!(pole.is_finite() && pole < 0.0, "net {net}: pole {pole:e} must be finite and negative");
        }
        for residue in self.residues {
            ensure!(residue.is_finite(), "net {net}: residue {residue:e} is not finite");
        }
        Ok(())
    }
}

impl DetailedNet {
    pub fn capacitance(&self) -> f64 {
        self.capacitors.iter().map(|(_, value)| value).sum()
    }

    pub fn node_name(&self, index: usize) -> String {
        match self.nodes[index] {
            Node::Driver => self.driver.to_string(),
            Node::Receiver => self.receiver.to_string(),
            Node::Internal(id) => format!("{}:{id}", self.name),
        }
    }

    pub fn check(&self) -> Result<()> {
        check_names(&self.name, &self.driver, &self.driver_cell, &self.receiver)?;
        let net = &self.name;
        for end in [Node::Driver, Node::Receiver] {
            let count = self.nodes.iter().filter(|&&node| node == end).count();
            ensure!(count == 1, "net {net}: {count} {end:?} nodes, expected exactly one");
        }
        let mut internal: Vec<u32> = self.nodes.iter().filter_map(|node| if let Node::Internal(id) = node { Some(*id) } else { None }).collect();
        internal.sort_unstable();
        if let Some(pair) = internal.windows(2).find(|pair| pair[0] == pair[1]) {
            bail!("net {net}: internal node {} is given twice", pair[0]);
        }

        let count = self.nodes.len();
        for &(a, b, value) in &self.resistors {
            ensure!(a < count && b < count, "net {net}: resistor between nodes {a} and {b}, but the net has {count} nodes");
            ensure!(a != b, "net {net}: resistor from node {} to itself", self.node_name(a));
            ensure!(
                value.is_finite() && value > 0.0,
                "net {net}: resistor {} to {} of {value:e} ohm must be finite and positive",
                self.node_name(a),
                self.node_name(b)
            );
        }
        for &(node, value) in &self.capacitors {
            ensure!(node < count, "net {net}: capacitor at node {node}, but the net has {count} nodes");
            ensure!(
                value.is_finite() && value >= 0.0,
                "net {net}: capacitor at {} of {value:e} F must be finite and not negative",
                self.node_name(node)
            );
        }
        ensure!(!self.resistors.is_empty(), "net {net}: no resistor joins the driver to the receiver");
        Ok(())
    }
}

// names are written unescaped into SPEF, Verilog and Tcl, so only plain identifiers pass
pub fn check_identifier(kind: &str, name: &str) -> Result<()> {
    let mut characters = name.chars();
    let plain = match characters.next() {
        Some(first) => (first.is_ascii_alphabetic() || first == '_') && characters.all(|next| next.is_ascii_alphanumeric() || next == '_'),
        None => false,
    };
    ensure!(plain, "{kind} name '{name}' must be a plain identifier (letters, digits and underscores, not starting with a digit)");
    Ok(())
}

fn check_names(net: &str, driver: &Terminal, driver_cell: &str, receiver: &Terminal) -> Result<()> {
    check_identifier("net", net)?;
    for terminal in [driver, receiver] {
        check_identifier("instance", &terminal.instance)?;
        check_identifier("pin", &terminal.pin)?;
    }
    check_identifier("cell", driver_cell)?;
    ensure!(driver.instance != receiver.instance, "net {net}: driver and receiver are both instance {}", driver.instance);
    Ok(())
}

// nine significant digits, plain decimal
pub fn number(value: f64) -> Result<String> {
    ensure!(value.is_finite(), "cannot write the value {value}");
    let rounded: f64 = format!("{value:.8e}").parse()?;
    Ok(format!("{rounded}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_nine_digits_and_no_exponent() {
        assert_eq!(number(129.6).unwrap(), "129.6");
        assert_eq!(number(1.5e-15 * 1e15).unwrap(), "1.5");
        assert_eq!(number(-0.0123456789012).unwrap(), "-0.0123456789");
        assert_eq!(number(5.0).unwrap(), "5");
        assert!(number(f64::NAN).is_err());
        assert!(number(f64::INFINITY).is_err());
    }

    #[test]
    fn identifiers_refuse_what_needs_escaping() {
        for good in ["wire300", "_n1", "driver", "sky130_fd_sc_hd__dfrtp_4"] {
            check_identifier("net", good).unwrap();
        }
        for bad in ["", "3net", "a/b", "a:b", "a b", "a[0]", "n-1"] {
            assert!(check_identifier("net", bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_detailed_net_needs_one_driver_and_one_receiver_node() {
        let mut net = example::line("wire300", example::DFRTP_4, 300.0, 20, 0.0).detailed;
        net.check().unwrap();
        net.nodes[1] = Node::Driver;
        assert!(net.check().unwrap_err().to_string().contains("2 Driver nodes"));

        let mut net = example::line("wire300", example::DFRTP_4, 300.0, 20, 0.0).detailed;
        let last = net.nodes.len() - 1;
        net.nodes[last] = Node::Internal(40);
        assert!(net.check().unwrap_err().to_string().contains("0 Receiver nodes"));

        let mut net = example::line("wire300", example::DFRTP_4, 300.0, 20, 0.0).detailed;
        net.nodes[2] = Node::Internal(1);
        assert!(net.check().unwrap_err().to_string().contains("internal node 1 is given twice"));
    }

    #[test]
    fn bad_element_values_name_the_net_and_nodes() {
        let mut net = example::line("wire300", example::DFRTP_4, 300.0, 20, 0.0).detailed;
        net.resistors[0].2 = -1.0;
        let error = net.check().unwrap_err().to_string();
        assert!(error.contains("net wire300") && error.contains("driver:Q to wire300:1"), "{error}");

        let mut net = example::line("wire300", example::DFRTP_4, 300.0, 20, 0.0).detailed;
        net.resistors[0].1 = 99;
        assert!(net.check().is_err());

        let mut net = example::line("wire300", example::DFRTP_4, 300.0, 20, 0.0).reduced;
        net.poles[1] = 1e9;
        assert!(net.check().unwrap_err().to_string().contains("must be finite and negative"));
        net.poles[1] = -1e9;
        net.r = f64::NAN;
        assert!(net.check().is_err());
    }
}
