#[derive(Debug, Clone)]
pub struct Moments {
    // m0 to m3 of the voltage at each node for a unit source at node 0
    pub transfer: Vec<[f64; 4]>,
    // y1 to y3 of the driving-point admittance, with y1 the total capacitance
    pub admittance: [f64; 3],
}

impl Moments {
    pub fn new(transfer: Vec<[f64; 4]>, capacitance: &[f64]) -> Moments {
        let mut admittance = [0.0; 3];
        for (moments, &farad) in transfer.iter().zip(capacitance) {
            for order in 0..3 {
                admittance[order] += farad * moments[order];
            }
        }
        Moments { transfer, admittance }
    }

    pub fn elmore(&self) -> Vec<f64> {
        self.transfer.iter().map(|moments| -moments[1]).collect()
    }
}

// largest difference of m1..m3 and y1..y3 between two sets, each order scaled by the
// largest magnitude of that order in the first set, where a value that is not a number counts
// as an infinite difference
pub fn largest_difference(first: &Moments, second: &Moments) -> f64 {
    if first.transfer.len() != second.transfer.len() {
        return f64::INFINITY;
    }
    let relative = |a: f64, b: f64, scale: f64| {
        let difference = if a == b { 0.0 } else { (a - b).abs() / scale };
        if difference.is_nan() {
            f64::INFINITY
        } else {
            difference
        }
    };

    let mut largest: f64 = 0.0;
    for order in 1..4 {
        let scale = first.transfer.iter().map(|m| m[order].abs()).fold(0.0, f64::max);
        for (a, b) in first.transfer.iter().zip(&second.transfer) {
            largest = largest.max(relative(a[order], b[order], scale));
        }
    }
    for order in 0..3 {
        let (a, b) = (first.admittance[order], second.admittance[order]);
        largest = largest.max(relative(a, b, a.abs()));
    }
    largest
}
