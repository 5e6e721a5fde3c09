pub mod bench;
pub mod mna;
pub mod moments;
pub mod network;
pub mod pi;
pub mod pick;
pub mod tree;
pub mod two_pole;

pub use moments::Moments;
pub use network::RcNetwork;
pub use pi::Pi;
pub use two_pole::TwoPole;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum ReduceError {
    Input { net: String, detail: String },
    Resistor { net: String, from: String, to: String, ohm: f64 },
    Capacitor { net: String, node: String, farad: f64 },
    Floating { net: String, node: String },
    Factor { net: String, detail: String },
    Accuracy { net: String, node: String, m0: f64 },
    Overflow { net: String, node: String },
    Mesh { net: String, from: String, to: String },
    Poles { net: String, sink: String, moments: [f64; 4] },
    Admittance { net: String, y: [f64; 3] },
    Pick { detail: String },
}

impl fmt::Display for ReduceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ReduceError::Input { net, detail } => write!(f, "net {net}: {detail}"),
            ReduceError::Resistor { net, from, to, ohm } => {
                write!(f, "net {net}: resistor {from} to {to} has {ohm} ohm, which must be finite and positive")
            }
            ReduceError::Capacitor { net, node, farad } => {
                write!(f, "net {net}: capacitor at {node} has {farad} F, which must be finite and positive")
            }
            ReduceError::Floating { net, node } => {
                write!(f, "net {net}: node {node} has no resistive path to the driving point, so G is singular")
            }
            ReduceError::Factor { net, detail } => write!(f, "net {net}: {detail}"),
            ReduceError::Accuracy { net, node, m0 } => {
                write!(f, "net {net}: the solve gives m0 = {m0} at node {node} where 1 is exact, so G is too ill-conditioned to reduce")
            }
            ReduceError::Overflow { net, node } => {
                write!(f, "net {net}: the moments at node {node} are not finite, so R and C are out of range")
            }
            ReduceError::Mesh { net, from, to } => {
                write!(f, "net {net}: resistor {from} to {to} closes a loop, so the net is not a tree")
            }
            ReduceError::Poles { net, sink, moments } => write!(
                f,
                "net {net} sink {sink}: the two poles are not both real, negative and distinct \
                 (m0 = {:e}, m1 = {:e} s, m2 = {:e} s^2, m3 = {:e} s^3)",
                moments[0], moments[1], moments[2], moments[3]
            ),
            ReduceError::Admittance { net, y } => write!(
                f,
                "net {net}: admittance moments give no pi model with non-negative elements \
                 (y1 = {:e} F, y2 = {:e} F s, y3 = {:e} F s^2)",
                y[0], y[1], y[2]
            ),
            ReduceError::Pick { detail } => write!(f, "{detail}"),
        }
    }
}

impl std::error::Error for ReduceError {}

#[derive(Debug)]
pub struct SinkResponse {
    pub node: usize,
    pub name: String,
    pub two_pole: Result<TwoPole, ReduceError>,
}

#[derive(Debug)]
pub struct Reduction {
    pub net: String,
    pub moments: Moments,
    pub elmore: Vec<f64>,
    pub pi: Pi,
    pub sinks: Vec<SinkResponse>,
}

// a connected net with one resistor fewer than nodes is a tree and takes the traversal,
// any other net the solves
pub fn reduce(network: &RcNetwork) -> Result<Reduction, ReduceError> {
    let moments = if network.resistors.len() + 1 == network.nodes.len() { tree::moments(network)? } else { mna::moments(network)? };
    Reduction::new(network, moments)
}

impl Reduction {
    pub fn new(network: &RcNetwork, moments: Moments) -> Result<Reduction, ReduceError> {
        if let Some(node) = moments.transfer.iter().position(|node| !node.iter().all(|m| m.is_finite())) {
            return Err(ReduceError::Overflow { net: network.name.clone(), node: network.nodes[node].clone() });
        }
        let elmore = moments.elmore();
        let pi = pi::fit(&network.name, moments.admittance)?;
        let sinks = network
            .sinks
            .iter()
            .map(|&node| SinkResponse {
                node,
                name: network.nodes[node].clone(),
                two_pole: two_pole::fit(&network.name, &network.nodes[node], moments.transfer[node]),
            })
            .collect();
        Ok(Reduction { net: network.name.clone(), moments, elmore, pi, sinks })
    }
}

#[cfg(test)]
mod tests;
