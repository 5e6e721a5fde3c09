// nothing in the binary plays a driver into a pi yet, only the tests
#![allow(dead_code)]

use super::thevenin::{crossing, Thevenin};
use crate::spef::ReducedNet;
use anyhow::{bail, ensure, Context, Result};

// The iteration stops once the capacitance moves by at most this share of itself.
pub const CEFF_TOLERANCE: f64 = 1e-6;
pub const CEFF_ITERATIONS: usize = 100;

// c_near at the driving node, r to c_far
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pi {
    pub c_near: f64,
    pub r: f64,
    pub c_far: f64,
}

impl Pi {
    pub fn of(net: &ReducedNet) -> Pi {
        Pi { c_near: net.c_near, r: net.r, c_far: net.c_far }
    }

    pub fn total(&self) -> f64 {
        self.c_near + self.c_far
    }

    pub fn check(&self) -> Result<()> {
        for (name, value, unit) in [("c_near", self.c_near, "F"), ("r", self.r, "ohm"), ("c_far", self.c_far, "F")] {
            ensure!(value.is_finite() && value >= 0.0, "pi {name} {value:e} {unit} is not a finite value of 0 or more");
        }
        ensure!(self.total() > 0.0, "pi holds no capacitance");
        Ok(())
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Effective {
    pub farad: f64,
    pub iterations: usize,
    pub t0: f64,
    pub dt: f64,
}

// expm1(z) / z
pub(crate) fn phi(z: f64) -> f64 {
    if z == 0.0 {
        1.0
    } else {
        z.exp_m1() / z
    }
}

// The step response of (n0 + n1 s) / (1 + b s + a s^2) from rest is gain + sum of weight exp(pole x).
// Where a is 0 and n1 is not (a pi without c_near), it starts above 0, at gain plus the weights.
#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Modes {
    pub gain: f64,
    pub terms: Vec<(f64, f64)>,
}

impl Modes {
    fn new(n0: f64, n1: f64, b: f64, a: f64) -> Modes {
        // Both roots of a s^2 + b s + 1 are taken without cancellation, the slow one as 1 / q and
        // the fast one as q / a. A pi whose fast pole lies beyond the range of a double keeps one.
        let q = -0.5 * (b + (b * b - 4.0 * a).sqrt());
        let fast = q / a;
        if a > 0.0 && fast.is_finite() {
            let slow = 1.0 / q;
            let residue_slow = (n0 + n1 * slow) / (a / q - q);
            let residue_fast = (n0 + n1 * fast) / (q - a / q);
            return Modes { gain: n0, terms: vec![(slow, residue_slow / slow), (fast, residue_fast / fast)] };
        }
        let pole = -1.0 / b;
        let residue = (n0 + n1 * pole) / b;
        Modes { gain: n0, terms: vec![(pole, residue / pole)] }
    }

    // at x after the start of a ramp from 0 to 1 lasting dt
    pub fn ramp(&self, x: f64, dt: f64) -> f64 {
        if x <= 0.0 {
            return 0.0;
        }
        if dt <= 0.0 {
            return self.gain + self.terms.iter().map(|(pole, weight)| weight * (pole * x).exp()).sum::<f64>();
        }
        if x <= dt {
            return x / dt * (self.gain + self.terms.iter().map(|(pole, weight)| weight * phi(pole * x)).sum::<f64>());
        }
        self.gain + self.terms.iter().map(|(pole, weight)| weight * (pole * (x - dt)).exp() * phi(pole * dt)).sum::<f64>()
    }

    // value of the step response at 0+
    pub fn direct(&self) -> f64 {
        self.gain + self.terms.iter().map(|(_, weight)| weight).sum::<f64>()
    }
}

// denominator 1 + b s + a s^2 of the source and pi
fn denominator(rd: f64, pi: &Pi) -> Result<(f64, f64)> {
    ensure!(rd.is_finite() && rd > 0.0, "Rd {rd:e} ohm is not a finite resistance above 0");
    pi.check()?;
    let b = rd * pi.total() + pi.r * pi.c_far;
    let a = rd * pi.c_near * pi.r * pi.c_far;
    Ok((b, a))
}

// v(near) / v(source) = (1 + s r c_far) / (1 + b s + a s^2)
pub(crate) fn near_modes(rd: f64, pi: &Pi) -> Result<Modes> {
    let (b, a) = denominator(rd, pi)?;
    Ok(Modes::new(1.0, pi.r * pi.c_far, b, a))
}

// charge / v(source) = (c_near + c_far + s r c_near c_far) / (1 + b s + a s^2)
fn charge_modes(rd: f64, pi: &Pi) -> Result<Modes> {
    let (b, a) = denominator(rd, pi)?;
    Ok(Modes::new(pi.total(), pi.r * pi.c_near * pi.c_far, b, a))
}

fn ramp_input(t0: f64, dt: f64, t: f64) -> Result<()> {
    ensure!(t0.is_finite() && t.is_finite(), "time {t:e} s or ramp start {t0:e} s is not a number");
    ensure!(dt.is_finite() && dt >= 0.0, "ramp duration {dt:e} s is not a finite time of 0 or more");
    Ok(())
}

// Share of the swing at the driving node at time t, for a ramp from t0 lasting dt behind rd. An Rd,
// pi or time that is not a valid circuit gives NaN.
pub fn near(rd: f64, t0: f64, dt: f64, pi: &Pi, t: f64) -> f64 {
    ramp_input(t0, dt, t).and_then(|_| near_modes(rd, pi)).map_or(f64::NAN, |modes| modes.ramp(t - t0, dt))
}

// charge delivered into the pi up to time t, in share of the swing times farad
pub fn charge(rd: f64, t0: f64, dt: f64, pi: &Pi, t: f64) -> f64 {
    ramp_input(t0, dt, t).and_then(|_| charge_modes(rd, pi)).map_or(f64::NAN, |modes| modes.ramp(t - t0, dt))
}

pub fn effective(model: &Thevenin, slew: f64, pi: &Pi, name: &str) -> Result<Effective> {
    settle(model, slew, pi, name, CEFF_ITERATIONS)
}

// Each pass reads the source at the capacitance, finds the 50% time of that source into it, and
// takes the charge into the pi by then over half the swing as the next capacitance.
fn settle(model: &Thevenin, slew: f64, pi: &Pi, name: &str, limit: usize) -> Result<Effective> {
    pi.check().with_context(|| format!("net {name}"))?;
    let rd = model.rd_ohm;
    ensure!(rd.is_finite() && rd > 0.0, "net {name}: driver Rd {rd:e} ohm is not a finite resistance above 0");

    let mut farad = pi.total();
    for iteration in 1..=limit {
        let (t0, dt) = model.source(slew, farad).with_context(|| format!("net {name}: effective capacitance at pass {iteration}"))?;
        let half = t0 + crossing(0.5, dt, rd * farad).with_context(|| format!("net {name}: 50% time into {farad:e} F"))?;
        let next = charge(rd, t0, dt, pi, half) / 0.5;
        ensure!(next.is_finite() && next > 0.0, "net {name}: charge into the pi gives a capacitance of {next:e} F");
        if (next - farad).abs() <= CEFF_TOLERANCE * farad {
            return Ok(Effective { farad, iterations: iteration, t0, dt });
        }
        farad = next;
    }
    bail!("net {name}: the effective capacitance does not settle to {CEFF_TOLERANCE:e} of itself in {limit} passes (last {farad:e} F)")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::thevenin::response;

    fn close(actual: f64, expected: f64, tolerance: f64) {
        assert!((actual - expected).abs() <= tolerance * expected.abs(), "got {actual:e}, expected {expected:e}");
    }

    const PI: Pi = Pi { c_near: 12e-15, r: 400.0, c_far: 30e-15 };

    // source ramp as a share of the swing
    fn source(t0: f64, dt: f64, t: f64) -> f64 {
        if t <= t0 {
            0.0
        } else if dt <= 0.0 || t >= t0 + dt {
            1.0
        } else {
            (t - t0) / dt
        }
    }

    // Runge-Kutta on v(near), v(far) and the charge, with the ramp's corners on the steps
    fn integrated(rd: f64, t0: f64, dt: f64, pi: &Pi, times: &[f64]) -> Vec<(f64, f64)> {
        let mut stops: Vec<f64> = times.iter().copied().chain([t0, t0 + dt]).collect();
        stops.sort_by(f64::total_cmp);
        stops.dedup();

        let mut state = [0.0; 3];
        let mut start = 0.0;
        let mut found = Vec::new();
        for stop in stops {
            // the source is one straight line between two stops
            let middle = 0.5 * (start + stop);
            let slope = if dt > 0.0 && middle > t0 && middle < t0 + dt { 1.0 / dt } else { 0.0 };
            let rate = |t: f64, state: [f64; 3]| {
                let [near, far, _] = state;
                let current = (source(t0, dt, middle) + slope * (t - middle) - near) / rd;
                let into_far = (near - far) / pi.r;
                [(current - into_far) / pi.c_near, into_far / pi.c_far, current]
            };
            let steps = ((stop - start) / 1e-15).ceil().max(1.0) as usize;
            let h = (stop - start) / steps as f64;
            let add = |state: [f64; 3], slope: [f64; 3], scale: f64| [0, 1, 2].map(|index| state[index] + scale * slope[index]);
            for step in 0..steps {
                let t = start + h * step as f64;
                let k1 = rate(t, state);
                let k2 = rate(t + h / 2.0, add(state, k1, h / 2.0));
                let k3 = rate(t + h / 2.0, add(state, k2, h / 2.0));
                let k4 = rate(t + h, add(state, k3, h));
                state = [0, 1, 2].map(|index| state[index] + h / 6.0 * (k1[index] + 2.0 * k2[index] + 2.0 * k3[index] + k4[index]));
            }
            if times.contains(&stop) {
                found.push((state[0], state[2]));
            }
            start = stop;
        }
        found
    }

    #[test]
    fn near_end_and_charge_follow_a_fine_integration() {
        let times = [25e-12, 45e-12, 70e-12, 90e-12, 150e-12, 400e-12];
        for dt in [50e-12, 0.0] {
            let integrated = integrated(1500.0, 20e-12, dt, &PI, &times);
            for (time, (near_end, charged)) in times.iter().zip(integrated) {
                close(near(1500.0, 20e-12, dt, &PI, *time), near_end, 1e-9);
                close(charge(1500.0, 20e-12, dt, &PI, *time), charged, 1e-9);
            }
        }
    }

    #[test]
    fn without_r_the_pi_is_one_capacitor() {
        let lumped = Pi { r: 0.0, ..PI };
        let tau = 1500.0 * lumped.total();
        for dt in [0.0, 1e-11, 5e-11, 4e-10] {
            for x in [-1e-12, 0.0, 1e-12, 1e-11, 6e-11, 2e-10, 1e-9] {
                let expected = response(x, dt, tau);
                let found = near(1500.0, 3e-11, dt, &lumped, 3e-11 + x);
                assert!((found - expected).abs() <= 1e-12, "dt {dt:e}, x {x:e}: {found} against {expected}");
                let charged = charge(1500.0, 3e-11, dt, &lumped, 3e-11 + x);
                assert!((charged - expected * lumped.total()).abs() <= 1e-12 * lumped.total(), "dt {dt:e}, x {x:e}");
            }
        }
    }

    #[test]
    fn a_pi_without_near_capacitance_divides_at_once() {
        // v(near) = (r v(source) + Rd v(far)) / (Rd + r), where v(far) charges through Rd + r
        let bare = Pi { c_near: 0.0, ..PI };
        let tau = (1500.0 + bare.r) * bare.c_far;
        for x in [1e-13, 1e-11, 3e-11, 5e-11, 2e-10] {
            let far = response(x, 5e-11, tau);
            let expected = (bare.r * source(0.0, 5e-11, x) + 1500.0 * far) / (1500.0 + bare.r);
            close(near(1500.0, 0.0, 5e-11, &bare, x), expected, 1e-9);
            close(charge(1500.0, 0.0, 5e-11, &bare, x), far * bare.c_far, 1e-9);
        }
        let step = near_modes(1500.0, &bare).unwrap();
        close(step.direct(), bare.r / (1500.0 + bare.r), 1e-12);
        assert!(near_modes(1500.0, &PI).unwrap().direct().abs() < 1e-12);
    }

    #[test]
    fn a_short_ramp_tends_to_the_step_and_the_end_is_the_swing() {
        for x in [1e-12, 2e-11, 1e-10] {
            close(near(1500.0, 0.0, 1e-20, &PI, x), near(1500.0, 0.0, 0.0, &PI, x), 1e-8);
            close(charge(1500.0, 0.0, 1e-20, &PI, x), charge(1500.0, 0.0, 0.0, &PI, x), 1e-8);
        }
        close(near(1500.0, 0.0, 5e-11, &PI, 1e-8), 1.0, 1e-12);
        close(charge(1500.0, 0.0, 5e-11, &PI, 1e-8), PI.total(), 1e-12);
        assert_eq!(near(1500.0, 1e-11, 5e-11, &PI, 1e-11), 0.0);

        // a resistance so small that the fast pole leaves the range of a double
        let tiny = Pi { r: 1e-300, ..PI };
        close(near(1500.0, 0.0, 5e-11, &tiny, 4e-11), response(4e-11, 5e-11, 1500.0 * PI.total()), 1e-12);
    }

    #[test]
    fn a_garbled_circuit_gives_no_number() {
        for (rd, pi) in [
            (0.0, PI),
            (-1500.0, PI),
            (f64::NAN, PI),
            (1500.0, Pi { c_near: -1e-15, ..PI }),
            (1500.0, Pi { r: f64::NAN, ..PI }),
            (1500.0, Pi { c_far: f64::INFINITY, ..PI }),
            (1500.0, Pi { c_near: 0.0, r: 100.0, c_far: 0.0 }),
        ] {
            assert!(near(rd, 0.0, 5e-11, &pi, 4e-11).is_nan(), "{rd} {pi:?}");
            assert!(charge(rd, 0.0, 5e-11, &pi, 4e-11).is_nan(), "{rd} {pi:?}");
        }
        assert!(near(1500.0, 0.0, -1e-12, &PI, 4e-11).is_nan());
        assert!(charge(1500.0, f64::NAN, 5e-11, &PI, 4e-11).is_nan());
        assert!(near(1500.0, 0.0, 5e-11, &PI, f64::INFINITY).is_nan());
    }

    // t0 and dt grow with load, so the source moves with each pass
    fn model() -> Thevenin {
        let slews = vec![1e-10, 4e-10];
        let loads = vec![1e-15, 3e-15, 9e-15, 27e-15, 81e-15, 243e-15];
        let table = |base: f64, per_slew: f64, per_farad: f64| -> Vec<Vec<f64>> {
            slews.iter().map(|slew| loads.iter().map(|load| base + per_slew * slew + per_farad * load).collect()).collect()
        };
        Thevenin {
            rd_ohm: 1200.0,
            rd_range_ohm: (900.0, 1500.0),
            t0: table(20e-12, 0.1, 300.0),
            dt: table(30e-12, 1.2, 900.0),
            residual_s: vec![vec![0.0; loads.len()]; slews.len()],
            rms_residual_s: 0.0,
            slews,
            loads,
        }
    }

    #[test]
    fn a_pi_without_r_takes_its_whole_capacitance() {
        let lumped = Pi { c_near: 12e-15, r: 0.0, c_far: 30e-15 };
        let found = effective(&model(), 2e-10, &lumped, "wire_lumped").unwrap();
        assert_eq!(found.farad, lumped.total());
        assert_eq!(found.iterations, 1);
        assert_eq!((found.t0, found.dt), model().source(2e-10, lumped.total()).unwrap());
    }

    #[test]
    fn a_pi_behind_a_large_r_takes_its_near_capacitance() {
        let shielded = Pi { c_near: 12e-15, r: 1e9, c_far: 30e-15 };
        let found = effective(&model(), 2e-10, &shielded, "wire_shielded").unwrap();
        close(found.farad, shielded.c_near, 1e-4);
    }

    #[test]
    fn the_effective_capacitance_holds_its_own_charge() {
        let found = effective(&model(), 2e-10, &PI, "wire_middle").unwrap();
        assert!(found.farad > PI.c_near && found.farad < PI.total(), "{found:?}");
        assert!(found.iterations >= 3, "{found:?}");
        let half = found.t0 + crossing(0.5, found.dt, 1200.0 * found.farad).unwrap();
        close(charge(1200.0, found.t0, found.dt, &PI, half), 0.5 * found.farad, 2e-6);
        assert_eq!((found.t0, found.dt), model().source(2e-10, found.farad).unwrap());
    }

    #[test]
    fn a_count_limit_just_reached_fails_by_name() {
        let needed = effective(&model(), 2e-10, &PI, "wire_middle").unwrap();
        let error = settle(&model(), 2e-10, &PI, "wire_middle", needed.iterations - 1).unwrap_err().to_string();
        assert!(error.contains("net wire_middle: the effective capacitance does not settle"), "{error}");
        assert!(error.contains(&format!("in {} passes", needed.iterations - 1)), "{error}");
        assert_eq!(settle(&model(), 2e-10, &PI, "wire_middle", needed.iterations).unwrap(), needed);
    }

    #[test]
    fn a_capacitance_outside_the_fitted_loads_is_refused_by_name() {
        // the pi's total lies inside the loads, and its near capacitance below them
        let shielded = Pi { c_near: 0.5e-15, r: 1e9, c_far: 30e-15 };
        let error = format!("{:#}", effective(&model(), 2e-10, &shielded, "wire_below").unwrap_err());
        assert!(error.contains("net wire_below: effective capacitance at pass 2"), "{error}");
        assert!(error.contains("lies outside the fitted range 1e-15 to 2.43e-13 F"), "{error}");

        let heavy = Pi { c_near: 200e-15, r: 0.0, c_far: 50e-15 };
        let error = format!("{:#}", effective(&model(), 2e-10, &heavy, "wire_above").unwrap_err());
        assert!(error.contains("net wire_above: effective capacitance at pass 1"), "{error}");

        let error = format!("{:#}", effective(&model(), 5e-10, &PI, "wire_slow").unwrap_err());
        assert!(error.contains("net wire_slow") && error.contains("slew 5e-10 s lies outside"), "{error}");
    }

    #[test]
    fn a_garbled_pi_or_driver_fails_by_name() {
        let error = format!("{:#}", effective(&model(), 2e-10, &Pi { r: -1.0, ..PI }, "wire_bad").unwrap_err());
        assert!(error.contains("net wire_bad: pi r -1e0 ohm is not a finite value"), "{error}");
        let broken = Thevenin { rd_ohm: f64::NAN, ..model() };
        assert!(effective(&broken, 2e-10, &PI, "wire_nan").unwrap_err().to_string().contains("net wire_nan: driver Rd"));
    }
}
