// nothing in the binary plays a driver into a pi yet, only the tests
#![allow(dead_code)]

use super::ceff::{near_modes, Pi};
use anyhow::{bail, ensure, Context, Result};
use nalgebra::{DMatrix, DVector};

// crossing search
const SETTLE_CONSTANTS: f64 = 30.0;
const GRID_STEPS: usize = 400;
const BISECTION_STEPS: usize = 60;

// The source, the pi and the two pole sections as one linear system, whose states are the modes of
// the near end, the two sections, the ramp and the ramp's slope. Each stretch of the ramp is then
// carried exactly by one matrix exponential, and two poles that coincide need no special case.
struct Chain {
    matrix: DMatrix<f64>,
    modes: usize,
    dt: f64,
    poles: Vec<f64>,
}

impl Chain {
    fn new(rd: f64, dt: f64, pi: &Pi, poles: [f64; 2], residues: [f64; 2]) -> Result<Chain> {
        ensure!(dt.is_finite() && dt >= 0.0, "ramp duration {dt:e} s is not a finite time of 0 or more");
        for (pole, residue) in poles.iter().zip(residues) {
            ensure!(pole.is_finite() && *pole < 0.0, "pole {pole:e} 1/s is not a finite value below 0");
            ensure!(residue.is_finite(), "residue {residue:e} 1/s of pole {pole:e} 1/s is not a number");
        }
        let near = near_modes(rd, pi)?;
        let modes = near.terms.len();
        let size = modes + 4;
        let (input, slope) = (size - 2, size - 1);

        // v(near) is the direct part of the input plus every mode
        let mut matrix = DMatrix::zeros(size, size);
        for (index, (pole, weight)) in near.terms.iter().enumerate() {
            matrix[(index, index)] = *pole;
            matrix[(index, input)] = weight * pole;
        }
        for (section, (pole, residue)) in poles.iter().zip(residues).enumerate() {
            let row = modes + section;
            matrix[(row, row)] = *pole;
            for index in 0..modes {
                matrix[(row, index)] = residue;
            }
            matrix[(row, input)] = residue * near.direct();
        }
        matrix[(input, slope)] = 1.0;

        let all = near.terms.iter().map(|(pole, _)| *pole).chain(poles).collect();
        Ok(Chain { matrix, modes, dt, poles: all })
    }

    // far end at x after the start of the ramp
    fn far(&self, x: f64) -> f64 {
        if x <= 0.0 {
            return 0.0;
        }
        let size = self.matrix.nrows();
        let (input, slope) = (size - 2, size - 1);
        let mut state = DVector::zeros(size);
        let mut left = x;
        if self.dt > 0.0 {
            let span = x.min(self.dt);
            state[slope] = 1.0 / self.dt;
            state = (&self.matrix * span).exp() * state;
            left -= span;
        }
        if left > 0.0 {
            // the ramp ends at exactly the full swing
            state[input] = 1.0;
            state[slope] = 0.0;
            state = (&self.matrix * left).exp() * state;
        }
        state[self.modes] + state[self.modes + 1]
    }
}

// the pole nearest 0, whose time constant is the longest
fn slowest(poles: &[f64]) -> Result<f64> {
    ensure!(!poles.is_empty(), "no poles to pick the slowest from");
    let mut found = poles[0];
    for pole in poles {
        ensure!(pole.is_finite() && *pole < 0.0, "pole {pole:e} 1/s is not a finite value below 0");
        if *pole > found {
            found = *pole;
        }
    }
    Ok(found)
}

// Share of the swing at the far end at time t: the ramp from t0 lasting dt behind rd drives the pi,
// and the far end is the sum over the poles of residue / (s - pole) applied to v(near).
pub fn far(rd: f64, t0: f64, dt: f64, pi: &Pi, poles: [f64; 2], residues: [f64; 2], t: f64) -> Result<f64> {
    ensure!(t0.is_finite() && t.is_finite(), "time {t:e} s or ramp start {t0:e} s is not a number");
    let value = Chain::new(rd, dt, pi, poles, residues)?.far(t - t0);
    ensure!(value.is_finite(), "far end at {t:e} s is {value}");
    Ok(value)
}

// Times at which the far end first covers each share of the swing. The search steps over the ramp
// and 30 of the longest time constants, then bisects the first step that passes the share.
pub fn far_crossings(rd: f64, t0: f64, dt: f64, pi: &Pi, poles: [f64; 2], residues: [f64; 2], shares: &[f64]) -> Result<Vec<f64>> {
    ensure!(t0.is_finite(), "ramp start {t0:e} s is not a number");
    for share in shares {
        ensure!(*share > 0.0 && *share < 1.0, "share {share} of the swing is not between 0 and 1");
    }
    let chain = Chain::new(rd, dt, pi, poles, residues)?;
    let slowest = slowest(&chain.poles).context("far end crossings")?;
    let horizon = dt + SETTLE_CONSTANTS / -slowest;

    let mut grid = Vec::with_capacity(GRID_STEPS + 1);
    for step in 0..=GRID_STEPS {
        let x = horizon * step as f64 / GRID_STEPS as f64;
        let value = chain.far(x);
        ensure!(value.is_finite(), "far end at {x:e} s after the ramp's start is {value}");
        grid.push((x, value));
    }

    let mut times = Vec::with_capacity(shares.len());
    for share in shares {
        let Some(index) = grid.iter().position(|(_, value)| value >= share) else {
            let reached = grid.iter().map(|(_, value)| *value).fold(f64::NEG_INFINITY, f64::max);
            bail!("the far end reaches {reached:.6} of the swing by {horizon:e} s after the ramp's start and never {share}");
        };
        let (mut low, mut high) = (grid[index - 1].0, grid[index].0);
        for _ in 0..BISECTION_STEPS {
            let middle = 0.5 * (low + high);
            if chain.far(middle) >= *share {
                high = middle;
            } else {
                low = middle;
            }
        }
        times.push(t0 + 0.5 * (low + high));
    }
    Ok(times)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::ceff::near;
    use crate::driver::SHARES;
    use crate::spef::example::{line, DFRTP_4};
    use crate::spice::runner::run_deck;
    use crate::spice::template::{render_file, Params};
    use crate::wire::second::{SECOND_PCT, SECOND_SECONDS};
    use std::path::Path;

    const PI: Pi = Pi { c_near: 12e-15, r: 400.0, c_far: 30e-15 };
    const POLES: [f64; 2] = [-8e10, -6e11];
    const RESIDUES: [f64; 2] = [9e10, -1e11 * 0.6];

    fn close(actual: f64, expected: f64, tolerance: f64) {
        assert!((actual - expected).abs() <= tolerance * expected.abs(), "got {actual:e}, expected {expected:e}");
    }

    // Runge-Kutta on v(near), v(pi far) and both sections, with the ramp's corners on the steps
    fn integrated(rd: f64, dt: f64, pi: &Pi, poles: [f64; 2], residues: [f64; 2], times: &[f64]) -> Vec<f64> {
        let mut stops: Vec<f64> = times.iter().copied().chain([dt]).collect();
        stops.sort_by(f64::total_cmp);
        stops.dedup();

        let mut state = [0.0; 4];
        let mut start = 0.0;
        let mut found = Vec::new();
        for stop in stops {
            let ramp = |t: f64| if dt > 0.0 && stop <= dt { t / dt } else { 1.0 };
            let rate = |t: f64, state: [f64; 4]| {
                let [near, pi_far, first, second] = state;
                let (near_rate, far_rate) = if pi.r == 0.0 {
                    let rate = (ramp(t) - near) / (rd * pi.total());
                    (rate, rate)
                } else {
                    let into_far = (near - pi_far) / pi.r;
                    (((ramp(t) - near) / rd - into_far) / pi.c_near, into_far / pi.c_far)
                };
                [near_rate, far_rate, poles[0] * first + residues[0] * near, poles[1] * second + residues[1] * near]
            };
            let steps = ((stop - start) / 1e-15).ceil().max(1.0) as usize;
            let h = (stop - start) / steps as f64;
            let add = |state: [f64; 4], slope: [f64; 4], scale: f64| [0, 1, 2, 3].map(|index| state[index] + scale * slope[index]);
            for step in 0..steps {
                let t = start + h * step as f64;
                let k1 = rate(t, state);
                let k2 = rate(t + h / 2.0, add(state, k1, h / 2.0));
                let k3 = rate(t + h / 2.0, add(state, k2, h / 2.0));
                let k4 = rate(t + h, add(state, k3, h));
                state = [0, 1, 2, 3].map(|index| state[index] + h / 6.0 * (k1[index] + 2.0 * k2[index] + 2.0 * k3[index] + k4[index]));
            }
            if times.contains(&stop) {
                found.push(state[2] + state[3]);
            }
            start = stop;
        }
        found
    }

    #[test]
    fn the_far_end_follows_a_fine_integration() {
        let times = [5e-12, 20e-12, 50e-12, 80e-12, 150e-12, 300e-12];
        for dt in [50e-12, 0.0] {
            for (time, expected) in times.iter().zip(integrated(1500.0, dt, &PI, POLES, RESIDUES, &times)) {
                close(far(1500.0, 10e-12, dt, &PI, POLES, RESIDUES, 10e-12 + time).unwrap(), expected, 1e-8);
            }
        }
    }

    #[test]
    fn unit_sections_far_faster_than_the_pi_leave_the_near_end() {
        let poles = [-1e17, -3e17];
        let residues = [1e17, 0.0];
        let bare = Pi { c_near: 0.0, ..PI };
        for (pi, dt) in [(PI, 0.0), (PI, 50e-12), (bare, 50e-12)] {
            let times = far_crossings(1500.0, 0.0, dt, &pi, poles, residues, &SHARES).unwrap();
            for (time, share) in times.iter().zip(SHARES) {
                close(near(1500.0, 0.0, dt, &pi, *time), share, 1e-5);
            }
        }

        // a step into a pi without c_near jumps at once to r / (Rd + r) = 0.21 of the swing
        let times = far_crossings(1500.0, 0.0, 0.0, &bare, poles, residues, &SHARES).unwrap();
        assert!(times[0] < 1e-16 && times[1] < 1e-16 && times[2] > 1e-12, "{times:?}");
    }

    #[test]
    fn without_r_and_with_a_step_the_response_stays_finite() {
        let lumped = Pi { r: 0.0, ..PI };
        let times = [5e-12, 40e-12, 200e-12];
        let expected = integrated(1500.0, 0.0, &lumped, POLES, RESIDUES, &times);
        for (time, expected) in times.iter().zip(expected) {
            close(far(1500.0, 0.0, 0.0, &lumped, POLES, RESIDUES, *time).unwrap(), expected, 1e-6);
        }
        let crossings = far_crossings(1500.0, 0.0, 0.0, &lumped, POLES, RESIDUES, &SHARES).unwrap();
        assert!(crossings.windows(2).all(|pair| pair[1] > pair[0]), "{crossings:?}");
    }

    #[test]
    fn a_pole_of_the_pi_may_equal_a_pole_of_the_wire() {
        let pole = near_modes(1500.0, &PI).unwrap().terms[0].0;
        let poles = [pole, -6e11];
        let residues = [-0.5 * pole, -0.5 * -6e11];
        let at = far_crossings(1500.0, 0.0, 50e-12, &PI, poles, residues, &SHARES).unwrap();
        let apart = far_crossings(1500.0, 0.0, 50e-12, &PI, [pole * (1.0 + 1e-7), -6e11], residues, &SHARES).unwrap();
        for (time, other) in at.iter().zip(apart) {
            close(*time, other, 1e-6);
        }
    }

    #[test]
    fn the_slowest_pole_in_both_orders() {
        assert_eq!(slowest(&[-1e9, -1e12]).unwrap(), -1e9);
        assert_eq!(slowest(&[-1e12, -1e9]).unwrap(), -1e9);
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[-1e9, 0.0]).is_err());
        assert!(slowest(&[f64::NAN, -1e9]).is_err());

        // a wire pole far slower than the pi must set the search's end, whichever place it takes
        let residues = [2e9 * 0.9, 2e12 * 0.1];
        let first = far_crossings(1500.0, 0.0, 50e-12, &PI, [-2e9, -2e12], residues, &SHARES).unwrap();
        let second = far_crossings(1500.0, 0.0, 50e-12, &PI, [-2e12, -2e9], [residues[1], residues[0]], &SHARES).unwrap();
        assert_eq!(first, second);
        assert!(first[4] > 1e-9, "{first:?}");
    }

    #[test]
    fn a_garbled_input_or_a_far_end_short_of_the_share_fails() {
        let crossings = |rd: f64, dt: f64, pi: &Pi, poles: [f64; 2], residues: [f64; 2], shares: &[f64]| {
            far_crossings(rd, 0.0, dt, pi, poles, residues, shares).unwrap_err().to_string()
        };
        assert!(crossings(0.0, 5e-11, &PI, POLES, RESIDUES, &SHARES).contains("Rd 0e0 ohm"));
        assert!(crossings(1500.0, -1e-12, &PI, POLES, RESIDUES, &SHARES).contains("ramp duration"));
        assert!(crossings(1500.0, 5e-11, &Pi { c_far: -1e-15, ..PI }, POLES, RESIDUES, &SHARES).contains("pi c_far"));
        assert!(crossings(1500.0, 5e-11, &PI, [1e10, -6e11], RESIDUES, &SHARES).contains("pole 1e10 1/s"));
        assert!(crossings(1500.0, 5e-11, &PI, POLES, [f64::NAN, 1e10], &SHARES).contains("residue NaN"));
        assert!(crossings(1500.0, 5e-11, &PI, POLES, RESIDUES, &[0.5, 1.0]).contains("share 1 of the swing"));
        assert!(far_crossings(1500.0, f64::NAN, 5e-11, &PI, POLES, RESIDUES, &SHARES).is_err());
        assert!(far(1500.0, 0.0, 5e-11, &PI, POLES, RESIDUES, f64::NAN).is_err());

        // a wire whose far end settles at 0.85 of the swing
        let short = [0.85 * 8e10, 0.0];
        let error = crossings(1500.0, 5e-11, &PI, POLES, short, &[0.5, 0.9]);
        assert!(error.contains("the far end reaches 0.85") && error.contains("never 0.9"), "{error}");
        assert!(far_crossings(1500.0, 0.0, 5e-11, &PI, POLES, short, &[0.5, 0.8]).is_ok());
    }

    struct Ramp {
        rd: f64,
        t0: f64,
        dt: f64,
    }

    fn deck_params(rise: &Ramp, fall: &Ramp, pi: &Pi, poles: [f64; 2], residues: [f64; 2]) -> Params {
        let section_farad = 1e-12;
        let mut params = Params::new();
        for (edge, ramp) in [("rise", rise), ("fall", fall)] {
            params.insert(format!("rd_{edge}"), format!("{:e}", ramp.rd));
            params.insert(format!("start_{edge}"), format!("{:e}", ramp.t0));
            params.insert(format!("end_{edge}"), format!("{:e}", ramp.t0 + ramp.dt));
        }
        params.insert("c_near".into(), format!("{:e}", pi.c_near));
        params.insert("r_pi".into(), format!("{:e}", pi.r));
        params.insert("c_far".into(), format!("{:e}", pi.c_far));
        for (index, (pole, residue)) in poles.iter().zip(residues).enumerate() {
            params.insert(format!("gain{}", index + 1), format!("{:e}", residue * section_farad));
            params.insert(format!("resistance{}", index + 1), format!("{:e}", -1.0 / (pole * section_farad)));
        }
        params.insert("tmax".into(), "1e-13".into());
        params.insert("tstop".into(), "3e-9".into());
        params
    }

    // one point of both edges, the same elements written out as numbers
    #[test]
    fn the_far_end_matches_a_deck_of_the_same_elements() {
        let net = line("wire_met1_1200", DFRTP_4, 1200.0, 40, 2.5e-15).reduced;
        let pi = Pi::of(&net);
        let rise = Ramp { rd: 1680.0, t0: 60e-12, dt: 90e-12 };
        let fall = Ramp { rd: 590.0, t0: 45e-12, dt: 70e-12 };

        let template = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/driver/pi_poles.sp");
        let deck = render_file(&template, &deck_params(&rise, &fall, &pi, net.poles, net.residues)).unwrap();
        let folder = std::env::temp_dir().join(format!("igrc-second-{}", std::process::id()));
        let run = run_deck(&folder, "pi_poles", &deck).unwrap();
        assert_eq!(run.usage.processes, 1);
        let labels = ["t10", "t20", "t50", "t80", "t90"];
        let names: Vec<String> = ["rise", "fall"].iter().flat_map(|edge| labels.map(|label| format!("far_{edge}_{label}"))).collect();
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        let point = &run.points(&names, 1).unwrap()[0];

        // each time from the start of its ramp, as (share, deck, exact)
        let compared = |ramp: &Ramp, edge: &str, played: &Ramp, residues: [f64; 2]| -> Vec<(&str, f64, f64)> {
            let exact = far_crossings(played.rd, played.t0, played.dt, &pi, net.poles, residues, &SHARES).unwrap();
            labels.iter().zip(exact).map(|(label, time)| (*label, point[&format!("far_{edge}_{label}")] - ramp.t0, time - played.t0)).collect()
        };
        let within = |deck: f64, exact: f64| (deck - exact).abs() <= (SECOND_PCT / 100.0 * exact).max(SECOND_SECONDS);
        let misses = |rows: Vec<(&str, f64, f64)>| rows.iter().filter(|(_, deck, exact)| !within(*deck, *exact)).count();
        for (ramp, edge) in [(&rise, "rise"), (&fall, "fall")] {
            let rows = compared(ramp, edge, ramp, net.residues);
            for (label, deck, exact) in &rows {
                println!("far {edge} {label}: deck {:.4} ps, exact {:.4} ps", deck * 1e12, exact * 1e12);
            }
            assert_eq!(misses(rows), 0, "{edge}");
        }

        // swapped edges, twice or half the Rd, and doubled residues
        for (ramp, edge, other) in [(&rise, "rise", &fall), (&fall, "fall", &rise)] {
            assert_eq!(misses(compared(ramp, edge, other, net.residues)), 5, "{edge} swapped");
            for factor in [0.5, 2.0] {
                let scaled = Ramp { rd: factor * ramp.rd, ..*ramp };
                assert!(misses(compared(ramp, edge, &scaled, net.residues)) >= 3, "{edge} rd times {factor}");
            }
            assert_eq!(misses(compared(ramp, edge, ramp, net.residues.map(|residue| 2.0 * residue))), 5, "{edge} doubled");
        }
        let _ = std::fs::remove_dir_all(&folder);
    }
}
