use super::{Moments, RcNetwork, ReduceError};
use std::collections::VecDeque;

// two passes per order, leaves to root summing C m(k-1) downstream of each resistor and
// then root to leaves subtracting R times that sum
pub fn moments(network: &RcNetwork) -> Result<Moments, ReduceError> {
    network.check()?;
    let count = network.nodes.len();
    let neighbours = network.neighbours();

    // breadth-first order from the driving point
    let mut parent = vec![usize::MAX; count];
    let mut parent_resistor = vec![usize::MAX; count];
    let mut visited = vec![false; count];
    let mut order = Vec::with_capacity(count);
    let mut queue = VecDeque::from([0]);
    visited[0] = true;
    while let Some(node) = queue.pop_front() {
        order.push(node);
        for &(next, resistor) in neighbours.of(node) {
            if resistor == parent_resistor[node] {
                continue;
            }
            if visited[next] {
                let (from, to, _) = network.resistors[resistor];
                return Err(ReduceError::Mesh { net: network.name.clone(), from: network.nodes[from].clone(), to: network.nodes[to].clone() });
            }
            visited[next] = true;
            parent[next] = node;
            parent_resistor[next] = resistor;
            queue.push_back(next);
        }
    }

    let capacitance = network.node_capacitance();
    let mut transfer = vec![[1.0, 0.0, 0.0, 0.0]; count];
    let mut downstream = vec![0.0; count];
    for target in 1..4 {
        // leaves to root
        for &node in &order {
            downstream[node] = capacitance[node] * transfer[node][target - 1];
        }
        for &node in order.iter().skip(1).rev() {
            downstream[parent[node]] += downstream[node];
        }

        // root to leaves
        for &node in order.iter().skip(1) {
            let ohm = network.resistors[parent_resistor[node]].2;
            transfer[node][target] = transfer[parent[node]][target] - ohm * downstream[node];
        }
    }

    Ok(Moments::new(transfer, &capacitance))
}
