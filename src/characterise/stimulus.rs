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

pub fn rail(high: bool) -> &'static str {
    if high {
        "{vdd}"
    } else {
        "0"
    }
}

// times and levels are written as given, so a caller quotes its own expressions
pub fn pwl(node: &str, points: &[(String, String)]) -> String {
    let points: Vec<String> = points.iter().map(|(time, level)| format!("{time} {level}")).collect();
    format!("v{node} {node} 0 pwl({})", points.join(" "))
}

impl Wave {
    pub fn new(node: &str, high: bool) -> Wave {
        Wave { node: node.into(), high, edges: Vec::new() }
    }

    pub fn to(mut self, time: f64, high: bool, ramp: Ramp) -> Wave {
        self.edges.push((time, high, ramp));
        self
    }

    // side edges that swap the level at each time
    pub fn toggled(mut self, times: &[f64]) -> Wave {
        let mut high = self.edges.last().map_or(self.high, |edge| edge.1);
        for &time in times {
            high = !high;
            self = self.to(time, high, Ramp::Side);
        }
        self
    }

    pub fn source(&self, side_ramp_rise: f64, side_ramp_fall: f64) -> String {
        let mut points = vec![("0".to_string(), rail(self.high).to_string())];
        let mut now = self.high;
        for &(time, high, ramp) in &self.edges {
            if high == now {
                continue;
            }
            points.push((format!("{time:.12e}"), rail(now).to_string()));
            let factor = if high { "ramp_rise" } else { "ramp_fall" };
            let end = match ramp {
                Ramp::Measured => format!("'{time:.12e}+slew*{factor}'"),
                Ramp::Side => format!("{:.12e}", time + if high { side_ramp_rise } else { side_ramp_fall }),
            };
            points.push((end, rail(high).to_string()));
            now = high;
        }
        pwl(&self.node, &points)
    }
}

#[cfg(test)]
impl Wave {
    pub fn level_at(&self, time: f64) -> bool {
        self.edges.iter().rfind(|edge| edge.0 <= time).map_or(self.high, |edge| edge.1)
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

    #[test]
    fn toggles_start_from_the_last_level() {
        let wave = Wave::new("D", true).to(1e-9, true, Ramp::Side).toggled(&[2e-9, 3e-9]);
        assert_eq!(wave.edges[1..], [(2e-9, false, Ramp::Side), (3e-9, true, Ramp::Side)]);
        assert!(!wave.level_at(2.5e-9) && wave.level_at(3e-9) && wave.level_at(0.0));
    }
}
