use super::ReduceError;
use std::collections::HashSet;

#[derive(Debug, Clone)]
pub struct RcNetwork {
    pub name: String,
    pub nodes: Vec<String>,
    pub resistors: Vec<(usize, usize, f64)>,
    pub capacitors: Vec<(usize, f64)>,
    pub sinks: Vec<usize>,
}

impl RcNetwork {
    pub fn check(&self) -> Result<(), ReduceError> {
        let net = || self.name.clone();
        let count = self.nodes.len();
        if count == 0 {
            return Err(ReduceError::Input { net: net(), detail: "no nodes".into() });
        }

        let mut names = HashSet::with_capacity(count);
        for name in &self.nodes {
            if !names.insert(name.as_str()) {
                return Err(ReduceError::Input { net: net(), detail: format!("node {name} is listed twice") });
            }
        }

        for (index, &(from, to, ohm)) in self.resistors.iter().enumerate() {
            if from >= count || to >= count {
                return Err(ReduceError::Input {
                    net: net(),
                    detail: format!("resistor {index} joins node {from} to node {to}, past the {count} nodes"),
                });
            }
            if from == to {
                return Err(ReduceError::Input { net: net(), detail: format!("resistor {index} joins node {} to itself", self.nodes[from]) });
            }
            if !(ohm.is_finite() && ohm > 0.0 && (1.0 / ohm).is_finite()) {
                return Err(ReduceError::Resistor { net: net(), from: self.nodes[from].clone(), to: self.nodes[to].clone(), ohm });
            }
        }

        for &(node, farad) in &self.capacitors {
            if node >= count {
                return Err(ReduceError::Input { net: net(), detail: format!("capacitor at node {node}, past the {count} nodes") });
            }
            if !(farad.is_finite() && farad > 0.0) {
                return Err(ReduceError::Capacitor { net: net(), node: self.nodes[node].clone(), farad });
            }
        }

        if self.sinks.is_empty() {
            return Err(ReduceError::Input { net: net(), detail: "no sink".into() });
        }
        for &sink in &self.sinks {
            if sink >= count {
                return Err(ReduceError::Input { net: net(), detail: format!("sink {sink} is past the {count} nodes") });
            }
            if sink == 0 {
                return Err(ReduceError::Input { net: net(), detail: format!("sink {} is the driving point", self.nodes[0]) });
            }
        }

        if let Some(node) = self.first_floating() {
            return Err(ReduceError::Floating { net: net(), node: self.nodes[node].clone() });
        }
        Ok(())
    }

    pub fn neighbours(&self) -> Neighbours {
        let count = self.nodes.len();
        let mut offsets = vec![0; count + 1];
        for &(from, to, _) in &self.resistors {
            offsets[from + 1] += 1;
            offsets[to + 1] += 1;
        }
        for node in 0..count {
            offsets[node + 1] += offsets[node];
        }
        let mut fill = offsets.clone();
        let mut entries = vec![(0, 0); offsets[count]];
        for (index, &(from, to, _)) in self.resistors.iter().enumerate() {
            entries[fill[from]] = (to, index);
            fill[from] += 1;
            entries[fill[to]] = (from, index);
            fill[to] += 1;
        }
        Neighbours { offsets, entries }
    }

    pub fn node_capacitance(&self) -> Vec<f64> {
        let mut total = vec![0.0; self.nodes.len()];
        for &(node, farad) in &self.capacitors {
            total[node] += farad;
        }
        total
    }

    // union-find over the resistors, lowest index first
    fn first_floating(&self) -> Option<usize> {
        fn root(parent: &mut [usize], mut node: usize) -> usize {
            while parent[node] != node {
                parent[node] = parent[parent[node]];
                node = parent[node];
            }
            node
        }
        let mut parent: Vec<usize> = (0..self.nodes.len()).collect();
        for &(from, to, _) in &self.resistors {
            let (a, b) = (root(&mut parent, from), root(&mut parent, to));
            parent[a.max(b)] = a.min(b);
        }
        (1..self.nodes.len()).find(|&node| root(&mut parent, node) != 0)
    }
}

// resistors at each node, as (other node, resistor index)
pub struct Neighbours {
    offsets: Vec<usize>,
    entries: Vec<(usize, usize)>,
}

impl Neighbours {
    pub fn of(&self, node: usize) -> &[(usize, usize)] {
        &self.entries[self.offsets[node]..self.offsets[node + 1]]
    }
}
