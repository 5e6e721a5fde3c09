use super::thevenin::check_sweep;
use super::ArcSweep;
use anyhow::{ensure, Result};
use serde::{Deserialize, Serialize};

// per input slew, from the cell's 50% delay against lumped load
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Drive {
    pub slews: Vec<f64>,
    pub resistance_ohm: Vec<f64>,
    pub intrinsic_s: Vec<f64>,
}

// least-squares line through (load, t50), as slope and intercept
pub fn line(loads: &[f64], delays: &[f64]) -> Result<(f64, f64)> {
    ensure!(loads.len() == delays.len(), "{} loads for {} delays", loads.len(), delays.len());
    ensure!(loads.len() >= 2, "{} loads, a line needs at least 2", loads.len());
    ensure!(loads.iter().chain(delays).all(|value| value.is_finite()), "loads {loads:?} or delays {delays:?} hold a value that is not a number");

    let count = loads.len() as f64;
    let load_mean = loads.iter().sum::<f64>() / count;
    let delay_mean = delays.iter().sum::<f64>() / count;
    let spread: f64 = loads.iter().map(|load| (load - load_mean).powi(2)).sum();
    ensure!(spread > 0.0, "loads {loads:?} are all equal");
    let covariance: f64 = loads.iter().zip(delays).map(|(load, delay)| (load - load_mean) * (delay - delay_mean)).sum();
    let slope = covariance / spread;
    Ok((slope, delay_mean - slope * load_mean))
}

// The delay is taken as intrinsic + ln 2 R C, so R is the slope over ln 2. This is no Thevenin Rd.
pub fn fit(sweep: &ArcSweep) -> Result<Drive> {
    check_sweep(sweep)?;
    let mut drive = Drive { slews: sweep.slews.clone(), resistance_ohm: Vec::new(), intrinsic_s: Vec::new() };
    for (slew, points) in sweep.slews.iter().zip(&sweep.points) {
        let delays: Vec<f64> = points.iter().map(|point| point.t50).collect();
        let (slope, intercept) = line(&sweep.loads, &delays)?;
        ensure!(
            slope > 0.0,
            "{}/{}/{} at slew {slew:e} s: the 50% delay falls with load ({slope:e} s/F), so no drive resistance follows",
            sweep.arc.pin,
            sweep.arc.related,
            sweep.arc.edge.name()
        );
        drive.resistance_ohm.push(slope / std::f64::consts::LN_2);
        drive.intrinsic_s.push(intercept);
    }
    Ok(drive)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::{Arc, Crossings, Edge};

    fn sweep(delay: impl Fn(f64, f64) -> f64) -> ArcSweep {
        let slews = vec![2.0e-11, 1.0e-10, 5.0e-10];
        let loads = vec![1.0e-15, 4.0e-15, 1.6e-14, 6.4e-14];
        let points = slews
            .iter()
            .map(|slew| {
                loads
                    .iter()
                    .map(|load| {
                        let t50 = delay(*slew, *load);
                        Crossings { t10: 0.5 * t50, t20: 0.7 * t50, t50, t80: 1.5 * t50, t90: 1.8 * t50 }
                    })
                    .collect()
            })
            .collect();
        let arc = Arc { pin: "Q".into(), related: "CLK".into(), timing_type: "rising_edge".into(), edge: Edge::Fall };
        ArcSweep { arc, slews, loads, points }
    }

    fn close(actual: f64, expected: f64) {
        assert!((actual - expected).abs() <= 1e-9 * expected.abs(), "got {actual:e}, expected {expected:e}");
    }

    #[test]
    fn a_straight_delay_gives_back_its_resistance_and_intercept() {
        // 2 kohm at the fastest slew, falling to 1.2 kohm, and an intercept that grows with slew
        let resistance = |slew: f64| 2.0e3 - 1.6e12 * slew;
        let drive = fit(&sweep(|slew, load| 8.0e-11 + 0.3 * slew + std::f64::consts::LN_2 * resistance(slew) * load)).unwrap();
        assert_eq!(drive.slews, [2.0e-11, 1.0e-10, 5.0e-10]);
        for (index, slew) in drive.slews.iter().enumerate() {
            close(drive.resistance_ohm[index], resistance(*slew));
            close(drive.intrinsic_s[index], 8.0e-11 + 0.3 * slew);
        }
    }

    #[test]
    fn a_bent_delay_gets_the_least_squares_line() {
        // delays 1, 2, 4 and 3 over loads 1, 2, 3 and 4: slope 4 / 5, intercept 2.5 - 0.8 * 2.5
        let (slope, intercept) = line(&[1.0, 2.0, 3.0, 4.0], &[1.0, 2.0, 4.0, 3.0]).unwrap();
        close(slope, 0.8);
        close(intercept, 0.5);
    }

    #[test]
    fn garbled_input_fails() {
        assert!(line(&[1.0, 2.0], &[1.0]).is_err());
        assert!(line(&[1.0], &[1.0]).is_err());
        assert!(line(&[1.0, 1.0], &[1.0, 2.0]).is_err());
        assert!(line(&[1.0, f64::NAN], &[1.0, 2.0]).is_err());

        let falling = fit(&sweep(|slew, load| 1.0e-10 + slew - 1.0e3 * load)).unwrap_err().to_string();
        assert!(falling.contains("Q/CLK/fall at slew 2e-11 s: the 50% delay falls with load"), "{falling}");

        let mut missing = sweep(|_, load| 1.0e-10 + 1.0e3 * load);
        missing.points[2].pop();
        let error = fit(&missing).unwrap_err().to_string();
        assert!(error.contains("Q/CLK/fall: slew 2 has 3 points for 4 loads"), "{error}");

        let mut garbled = sweep(|_, load| 1.0e-10 + 1.0e3 * load);
        garbled.points[1][3].t50 = f64::NAN;
        let error = fit(&garbled).unwrap_err().to_string();
        assert!(error.contains("Q/CLK/fall at slew 1e-10 s and load 6.4e-14 F: crossing of 0.5 is NaN"), "{error}");
    }
}
