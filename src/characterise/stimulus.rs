#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Ramp {
    Measured,
    Side,
}

#[derive(Clone, Debug)]
pub struct Wave {
    pub node: String,
    pub high: bool,
    pub edges: Vec<(f64, bool, Ramp)>,
}

impl Wave {
    pub fn new(node: &str, high: bool) -> Wave {
        Wave { node: node.into(), high, edges: Vec::new() }
    }

    pub fn to(mut self, time: f64, high: bool, ramp: Ramp) -> Wave {
        self.edges.push((time, high, ramp));
        self
    }

    pub fn source(&self, side_ramp_rise: f64, side_ramp_fall: f64) -> String {
        let level = |high: bool| if high { "{vdd}" } else { "0" };
        let mut points = vec![format!("0 {}", level(self.high))];
        let mut now = self.high;
        for &(time, high, ramp) in &self.edges {
            if high == now {
                continue;
            }
            points.push(format!("{time:.12e} {}", level(now)));
            let factor = if high { "ramp_rise" } else { "ramp_fall" };
            let end = match ramp {
                Ramp::Measured => format!("'{time:.12e}+slew*{factor}'"),
                Ramp::Side => format!("{:.12e}", time + if high { side_ramp_rise } else { side_ramp_fall }),
            };
            points.push(format!("{end} {}", level(high)));
            now = high;
        }
        format!("v{node} {node} 0 pwl({})", points.join(" "), node = self.node)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn measured_and_side_edges() {
        let wave = Wave::new("CLK", false).to(1e-9, true, Ramp::Measured).to(5e-9, false, Ramp::Side).to(6e-9, false, Ramp::Side);
        assert_eq!(
            wave.source(2e-11, 3e-11),
            "vCLK CLK 0 pwl(0 0 1.000000000000e-9 0 '1.000000000000e-9+slew*ramp_rise' {vdd} 5.000000000000e-9 {vdd} 5.030000000000e-9 0)"
        );
    }
}
