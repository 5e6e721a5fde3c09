use super::{mna, moments::largest_difference, tree, Moments, RcNetwork, ReduceError, Reduction};
use nalgebra::DMatrix;
use std::hint::black_box;
use std::time::Instant;

pub const SEED: u64 = 9;
pub const LARGE: usize = 10_000;
pub const SMALL: usize = 1_000;
pub const REPEATS: usize = 21;

// agreement demanded between methods on the same net
pub const AGREEMENT: f64 = 1e-9;

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub shape: &'static str,
    pub nodes: usize,
    pub method: &'static str,
    pub median_ms: f64,
    // dense LU time over this method's time, at the small size only
    pub dense_ratio: Option<f64>,
}

pub fn benchmark() -> Result<Vec<Row>, ReduceError> {
    run(LARGE, SMALL, REPEATS)
}

pub fn run(large: usize, small: usize, repeats: usize) -> Result<Vec<Row>, ReduceError> {
    let mut rows = Vec::new();

    for (shape, network) in [("tree", tree_net(large, SEED)), ("mesh", mesh_net(large, SEED))] {
        if shape == "tree" {
            let (time, reduction) = time(repeats, || tree::moments(&network).and_then(|m| whole(&network, m)))?;
            agree(&network, &reduction.moments, &mna::moments(&network)?)?;
            rows.push(Row { shape, nodes: large, method: "path traversal", median_ms: time, dense_ratio: None });
        }
        let (time, _) = time(repeats, || mna::moments(&network).and_then(|m| whole(&network, m)))?;
        rows.push(Row { shape, nodes: large, method: "sparse Cholesky", median_ms: time, dense_ratio: None });
    }

    for (shape, network) in [("tree", tree_net(small, SEED)), ("mesh", mesh_net(small, SEED))] {
        let (dense, dense_reduction) = time(repeats, || dense(&network).and_then(|m| whole(&network, m)))?;
        agree(&network, &dense_reduction.moments, &mna::moments(&network)?)?;
        if shape == "tree" {
            let (time, _) = time(repeats, || tree::moments(&network).and_then(|m| whole(&network, m)))?;
            rows.push(Row { shape, nodes: small, method: "path traversal", median_ms: time, dense_ratio: Some(dense / time) });
        }
        let (time, _) = time(repeats, || mna::moments(&network).and_then(|m| whole(&network, m)))?;
        rows.push(Row { shape, nodes: small, method: "sparse Cholesky", median_ms: time, dense_ratio: Some(dense / time) });
        rows.push(Row { shape, nodes: small, method: "dense LU", median_ms: dense, dense_ratio: Some(1.0) });
    }
    Ok(rows)
}

// Elmore, pi and two-pole fits on top
fn whole(network: &RcNetwork, moments: Moments) -> Result<Reduction, ReduceError> {
    Reduction::new(network, moments)
}

fn time<T>(repeats: usize, mut work: impl FnMut() -> Result<T, ReduceError>) -> Result<(f64, T), ReduceError> {
    let mut times = Vec::with_capacity(repeats);
    let mut last = None;
    for _ in 0..repeats.max(1) {
        let start = Instant::now();
        let result = black_box(work()?);
        times.push(start.elapsed().as_secs_f64() * 1e3);
        last = Some(result);
    }
    times.sort_by(|a, b| a.total_cmp(b));
    Ok((times[times.len() / 2], last.unwrap()))
}

fn agree(network: &RcNetwork, first: &Moments, second: &Moments) -> Result<(), ReduceError> {
    let difference = largest_difference(first, second);
    if difference <= AGREEMENT {
        return Ok(());
    }
    Err(ReduceError::Input {
        net: network.name.clone(),
        detail: format!("methods differ by {difference:e} of the largest moment, more than {AGREEMENT:e}"),
    })
}

// natural order and nalgebra's LU, as the reference for the sparse solve
pub fn dense(network: &RcNetwork) -> Result<Moments, ReduceError> {
    network.check()?;
    let unknowns = network.nodes.len() - 1;
    let mut conductance = DMatrix::<f64>::zeros(unknowns, unknowns);
    let mut drive = DMatrix::<f64>::zeros(unknowns, 1);
    for &(from, to, ohm) in &network.resistors {
        let siemens = 1.0 / ohm;
        for (node, other) in [(from, to), (to, from)] {
            if node == 0 {
                continue;
            }
            conductance[(node - 1, node - 1)] += siemens;
            if other == 0 {
                drive[node - 1] += siemens;
            } else {
                conductance[(node - 1, other - 1)] -= siemens;
            }
        }
    }

    let capacitance = network.node_capacitance();
    let lu = conductance.lu();
    let failed = || ReduceError::Factor { net: network.name.clone(), detail: "dense LU is singular".into() };
    let m0 = lu.solve(&drive).ok_or_else(failed)?;
    if let Some(unknown) = m0.iter().position(|value: &f64| !((value - 1.0).abs() <= mna::UNITY)) {
        return Err(ReduceError::Accuracy { net: network.name.clone(), node: network.nodes[unknown + 1].clone(), m0: m0[unknown] });
    }

    let mut transfer = vec![[1.0, 0.0, 0.0, 0.0]; network.nodes.len()];
    let mut previous = DMatrix::from_element(unknowns, 1, 1.0);
    for order in 1..4 {
        let right = DMatrix::from_fn(unknowns, 1, |row, _| -capacitance[row + 1] * previous[row]);
        previous = lu.solve(&right).ok_or_else(failed)?;
        for unknown in 0..unknowns {
            transfer[unknown + 1][order] = previous[unknown];
        }
    }
    Ok(Moments::new(transfer, &capacitance))
}

struct SplitMix(u64);

impl SplitMix {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    fn uniform(&mut self, low: f64, high: f64) -> f64 {
        low + (high - low) * (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }
}

fn names(count: usize) -> Vec<String> {
    (0..count).map(|node| format!("n{node}")).collect()
}

// each node continues the previous one four times in five and otherwise hangs from any
// earlier node, which gives long branches
pub fn tree_net(count: usize, seed: u64) -> RcNetwork {
    let mut random = SplitMix(seed);
    let mut resistors = Vec::with_capacity(count);
    let mut capacitors = Vec::with_capacity(count);
    let mut has_child = vec![false; count];
    for node in 1..count {
        let parent = if random.uniform(0.0, 1.0) < 0.8 { node - 1 } else { (random.next() % node as u64) as usize };
        has_child[parent] = true;
        resistors.push((parent, node, random.uniform(1.0, 50.0)));
        capacitors.push((node, random.uniform(0.05e-15, 2e-15)));
    }
    let sinks = (1..count).filter(|&node| !has_child[node]).collect();
    RcNetwork { name: format!("tree{count}"), nodes: names(count), resistors, capacitors, sinks }
}

// grid of width ceil(sqrt(count)) driven at one corner, last row cut short
pub fn mesh_net(count: usize, seed: u64) -> RcNetwork {
    let mut random = SplitMix(seed);
    let width = (count as f64).sqrt().ceil() as usize;
    let mut resistors = Vec::with_capacity(2 * count);
    let mut capacitors = Vec::with_capacity(count);
    for node in 0..count {
        if node % width > 0 {
            resistors.push((node - 1, node, random.uniform(1.0, 50.0)));
        }
        if node >= width {
            resistors.push((node - width, node, random.uniform(1.0, 50.0)));
        }
        capacitors.push((node, random.uniform(0.05e-15, 2e-15)));
    }
    RcNetwork { name: format!("mesh{count}"), nodes: names(count), resistors, capacitors, sinks: vec![count - 1] }
}
