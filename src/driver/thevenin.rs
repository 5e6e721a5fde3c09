use super::{ArcSweep, Crossings, Edge, SHARES};
use crate::liberty::table::interpolate;
use crate::model::Table;
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

// Rd scan
const RD_LOW_OHM: f64 = 1.0;
const RD_DECADES: usize = 6;
const RD_STEPS_PER_DECADE: usize = 20;
const RD_GOLDEN_STEPS: usize = 30;
const RANGE_FACTOR: f64 = 1.1;
const RANGE_STEPS: usize = 20;

// per-point dt search
const DT_STEPS: usize = 16;
const DT_GOLDEN_STEPS: usize = 30;

// dt / tau at which the ramp ends as the response reaches 20%
const SHORT_RAMP: f64 = 0.464_212_754_378_816_7;

// crossing solver
const CROSSING_STEPS: usize = 60;
const CROSSING_PRECISION: f64 = 1e-12;

// A slew or load this close to an end of its axis, relative to the end, counts as the end. It
// absorbs the rounding of a value written and read back, and nothing more.
const AXIS_TOLERANCE: f64 = 1e-9;

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Thevenin {
    pub rd_ohm: f64,
    pub rd_range_ohm: (f64, f64),
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub t0: Vec<Vec<f64>>,
    pub dt: Vec<Vec<f64>>,
    pub residual_s: Vec<Vec<f64>>,
    pub rms_residual_s: f64,
}

// Share of the swing covered at x = t - t0 by a ramp of duration dt through Rd into C, tau = Rd C.
pub fn response(x: f64, dt: f64, tau: f64) -> f64 {
    if x <= 0.0 {
        return 0.0;
    }
    if dt <= 0.0 {
        return -(-x / tau).exp_m1();
    }
    if x <= dt {
        return (x + tau * (-x / tau).exp_m1()) / dt;
    }

    // Both exponents are kept negative, because exp(dt / tau) of the textbook form overflows for a
    // slow ramp into a light load.
    1.0 - tau / dt * (-(x - dt) / tau).exp() * -(-dt / tau).exp_m1()
}

// slope of the response in 1/s
fn slope(x: f64, dt: f64, tau: f64) -> f64 {
    if x <= 0.0 {
        return 0.0;
    }
    if dt <= 0.0 {
        return (-x / tau).exp() / tau;
    }
    if x <= dt {
        return -(-x / tau).exp_m1() / dt;
    }
    (-(x - dt) / tau).exp() * -(-dt / tau).exp_m1() / dt
}

// Time after t0 at which the response reaches a share, by bisection with Newton steps taken only
// inside the bracket. The bracket holds because the response lags both the bare ramp and the step
// through tau, and leads that step delayed by dt.
pub fn crossing(share: f64, dt: f64, tau: f64) -> Result<f64> {
    ensure!(share > 0.0 && share < 1.0, "share {share} of the swing is not between 0 and 1");
    ensure!(dt.is_finite() && dt >= 0.0, "ramp duration {dt} s is not a finite time of 0 or more");
    ensure!(tau.is_finite() && tau >= 0.0, "time constant {tau} s is not a finite time of 0 or more");

    let step = -tau * (-share).ln_1p();
    let mut low = (share * dt).max(step);
    let mut high = dt + step;
    let precision = CROSSING_PRECISION * high;
    let mut x = 0.5 * (low + high);
    for _ in 0..CROSSING_STEPS {
        if high - low <= precision {
            return Ok(x);
        }
        let error = response(x, dt, tau) - share;
        if error < 0.0 {
            low = x;
        } else {
            high = x;
        }
        let rate = slope(x, dt, tau);
        let newton = x - error / rate;
        if rate > 0.0 && newton > low && newton < high {
            if (newton - x).abs() <= precision {
                return Ok(newton);
            }
            x = newton;
        } else {
            x = 0.5 * (low + high);
        }
    }
    bail!("crossing of {share} of the swing (dt {dt:e} s, tau {tau:e} s) not found to {CROSSING_PRECISION:e} in {CROSSING_STEPS} steps")
}

#[derive(Clone, Copy, Debug, PartialEq)]
struct PointFit {
    t0: f64,
    dt: f64,
    residual: f64,
}

// t0 for a given dt is the mean offset of the three crossings
fn misfit(measured: &[f64; 3], dt: f64, tau: f64) -> Result<(f64, f64)> {
    let mut offsets = [0.0; 3];
    for (offset, (share, time)) in offsets.iter_mut().zip(fitted_shares().iter().zip(measured)) {
        *offset = time - crossing(*share, dt, tau)?;
    }
    let t0 = offsets.iter().sum::<f64>() / 3.0;
    let squares = offsets.iter().map(|offset| (offset - t0).powi(2)).sum();
    Ok((t0, squares))
}

fn fitted_shares() -> [f64; 3] {
    [SHARES[1], SHARES[2], SHARES[3]]
}

// The ramp alone spreads the 20 and 80% crossings by 0.6 dt and the RC only widens that, so dt
// never exceeds the measured spread over 0.6. A ramp shorter than SHORT_RAMP tau ends before the
// 20% crossing, after which the response is the step response delayed, so every shorter dt fits
// exactly as well. The search starts there to keep dt defined and t0 smooth over the loads.
fn fit_point(measured: &[f64; 3], tau: f64) -> Result<PointFit> {
    let longest = (measured[2] - measured[0]) / 0.6;
    let shortest = (SHORT_RAMP * tau).min(longest);
    let at = |step: usize| shortest + (longest - shortest) * step as f64 / DT_STEPS as f64;
    let mut scan = Vec::with_capacity(DT_STEPS + 1);
    for step in 0..=DT_STEPS {
        scan.push(misfit(measured, at(step), tau)?.1);
    }
    let best = least(&scan)?;

    let (mut dt, mut squares) =
        golden(at(best.saturating_sub(1)), at((best + 1).min(DT_STEPS)), DT_GOLDEN_STEPS, |dt| Ok(misfit(measured, dt, tau)?.1))?;
    if scan[best] <= squares {
        dt = at(best);
        squares = scan[best];
    }
    let (t0, _) = misfit(measured, dt, tau)?;
    Ok(PointFit { t0, dt, residual: (squares / 3.0).sqrt() })
}

// least of a function on [low, high] by golden section, with the best point seen
fn golden(mut low: f64, mut high: f64, steps: usize, mut function: impl FnMut(f64) -> Result<f64>) -> Result<(f64, f64)> {
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let mut left = high - ratio * (high - low);
    let mut right = low + ratio * (high - low);
    let mut left_value = function(left)?;
    let mut right_value = function(right)?;
    for _ in 0..steps {
        if left_value <= right_value {
            high = right;
            right = left;
            right_value = left_value;
            left = high - ratio * (high - low);
            left_value = function(left)?;
        } else {
            low = left;
            left = right;
            left_value = right_value;
            right = low + ratio * (high - low);
            right_value = function(right)?;
        }
    }
    Ok(if left_value <= right_value { (left, left_value) } else { (right, right_value) })
}

// position of the least value, where any value that is not finite fails
pub fn least(values: &[f64]) -> Result<usize> {
    ensure!(!values.is_empty(), "no values to pick the least from");
    if let Some(position) = values.iter().position(|value| !value.is_finite()) {
        bail!("value {position} is {}, so no least can be picked", values[position]);
    }
    let mut best = 0;
    for (position, value) in values.iter().enumerate() {
        if *value < values[best] {
            best = position;
        }
    }
    Ok(best)
}

// Rd on each side of the least until the rms residual passes the factor times the least. Each edge
// is found by bisection in log Rd between the last scan point inside and the first outside, and a
// side that stays inside to the end of the scan ends there.
pub fn range_around(scan: &[(f64, f64)], best: (f64, f64), factor: f64, steps: usize, mut rms: impl FnMut(f64) -> Result<f64>) -> Result<(f64, f64)> {
    let (best_ohm, best_rms) = best;
    ensure!(best_ohm.is_finite() && best_ohm > 0.0 && best_rms.is_finite(), "refined Rd {best_ohm} ohm with rms residual {best_rms} s");
    for (ohm, rms) in scan {
        ensure!(ohm.is_finite() && *ohm > 0.0 && rms.is_finite(), "scan point Rd {ohm} ohm with rms residual {rms} s");
    }
    let bound = factor * best_rms;
    let mut sorted = scan.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));

    let mut edge = |side: &mut dyn Iterator<Item = &(f64, f64)>| -> Result<f64> {
        let mut inside = best_ohm;
        let mut outside = None;
        for (ohm, value) in side {
            if *value <= bound {
                inside = *ohm;
            } else {
                outside = Some(*ohm);
                break;
            }
        }
        let Some(mut outside) = outside else { return Ok(inside) };
        for _ in 0..steps {
            let middle = ((inside.ln() + outside.ln()) / 2.0).exp();
            let value = rms(middle)?;
            ensure!(value.is_finite(), "rms residual {value} s at Rd {middle:e} ohm");
            if value <= bound {
                inside = middle;
            } else {
                outside = middle;
            }
        }
        Ok(inside)
    };
    let low = edge(&mut sorted.iter().rev().filter(|(ohm, _)| *ohm < best_ohm))?;
    let high = edge(&mut sorted.iter().filter(|(ohm, _)| *ohm > best_ohm))?;
    Ok((low, high))
}

// a least at either end of the scan may lie beyond it
pub fn inside_scan(scan: &[(f64, f64)], best: usize) -> Result<()> {
    ensure!(
        best > 0 && best + 1 < scan.len(),
        "the least rms residual lies at the end of the Rd scan, {:e} ohm, so the sweep fits no Thevenin driver",
        scan.get(best).map_or(f64::NAN, |point| point.0)
    );
    Ok(())
}

fn label(sweep: &ArcSweep) -> String {
    format!("{}/{}/{}", sweep.arc.pin, sweep.arc.related, sweep.arc.edge.name())
}

// a sweep that either fit would misread fails here, by its arc and point
pub fn check_sweep(sweep: &ArcSweep) -> Result<()> {
    let arc = label(sweep);
    check_axis(&arc, "slew", &sweep.slews)?;
    check_axis(&arc, "load", &sweep.loads)?;
    ensure!(sweep.slews[0] > 0.0, "{arc}: slews start at {} s", sweep.slews[0]);
    ensure!(sweep.loads[0] > 0.0, "{arc}: loads start at {} F", sweep.loads[0]);
    ensure!(sweep.points.len() == sweep.slews.len(), "{arc}: {} rows of points for {} slews", sweep.points.len(), sweep.slews.len());
    for (row, points) in sweep.points.iter().enumerate() {
        ensure!(points.len() == sweep.loads.len(), "{arc}: slew {row} has {} points for {} loads", points.len(), sweep.loads.len());
        for (column, point) in points.iter().enumerate() {
            let at = || format!("{arc} at slew {:e} s and load {:e} F", sweep.slews[row], sweep.loads[column]);
            let times = point.times();
            if let Some(position) = times.iter().position(|time| !time.is_finite()) {
                bail!("{}: crossing of {} is {}", at(), SHARES[position], times[position]);
            }
            if let Some(position) = times.windows(2).position(|pair| pair[1] <= pair[0]) {
                bail!(
                    "{}: crossing of {} at {:e} s does not follow that of {} at {:e} s",
                    at(),
                    SHARES[position + 1],
                    times[position + 1],
                    SHARES[position],
                    times[position]
                );
            }
        }
    }
    Ok(())
}

fn check_axis(arc: &str, name: &str, axis: &[f64]) -> Result<()> {
    ensure!(axis.len() >= 2, "{arc}: {} {name}s, at least 2 are needed", axis.len());
    if let Some(position) = axis.iter().position(|value| !value.is_finite()) {
        bail!("{arc}: {name} {position} is {}", axis[position]);
    }
    if let Some(position) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!("{arc}: {name}s do not increase at {}: {:e} after {:e}", position + 1, axis[position + 1], axis[position]);
    }
    Ok(())
}

struct Fitting<'a> {
    sweep: &'a ArcSweep,
}

impl Fitting<'_> {
    fn measured(&self, row: usize, column: usize) -> [f64; 3] {
        let point = &self.sweep.points[row][column];
        [point.t20, point.t50, point.t80]
    }

    fn points(&self, rd_ohm: f64) -> Result<Vec<Vec<PointFit>>> {
        let mut rows = Vec::with_capacity(self.sweep.slews.len());
        for row in 0..self.sweep.slews.len() {
            let mut fits = Vec::with_capacity(self.sweep.loads.len());
            for (column, load) in self.sweep.loads.iter().enumerate() {
                fits.push(fit_point(&self.measured(row, column), rd_ohm * load)?);
            }
            rows.push(fits);
        }
        Ok(rows)
    }

    fn rms(&self, rd_ohm: f64) -> Result<f64> {
        Ok(rms(&self.points(rd_ohm)?))
    }
}

fn rms(fits: &[Vec<PointFit>]) -> f64 {
    let residuals: Vec<f64> = fits.iter().flatten().map(|fit| fit.residual).collect();
    (residuals.iter().map(|residual| residual * residual).sum::<f64>() / residuals.len() as f64).sqrt()
}

// One Rd over the whole sweep, and t0 and dt per point.
pub fn fit(sweep: &ArcSweep) -> Result<Thevenin> {
    check_sweep(sweep)?;
    let arc = label(sweep);
    let fitting = Fitting { sweep };

    // log scan of Rd
    let count = RD_DECADES * RD_STEPS_PER_DECADE;
    let exponent = |step: f64| RD_LOW_OHM.log10() + step / RD_STEPS_PER_DECADE as f64;
    let mut scan = Vec::with_capacity(count + 1);
    for step in 0..=count {
        let ohm = 10f64.powf(exponent(step as f64));
        let rms = fitting.rms(ohm).with_context(|| format!("{arc}: fit at Rd {ohm:e} ohm"))?;
        scan.push((ohm, rms));
    }
    let values: Vec<f64> = scan.iter().map(|(_, rms)| *rms).collect();
    let best = least(&values).with_context(|| format!("{arc}: Rd scan"))?;
    inside_scan(&scan, best).with_context(|| arc.clone())?;

    // refine between the neighbours
    let low = exponent(best.saturating_sub(1) as f64);
    let high = exponent((best + 1).min(count) as f64);
    let (mut exponent_best, mut rms_best) =
        golden(low, high, RD_GOLDEN_STEPS, |exponent| fitting.rms(10f64.powf(exponent))).with_context(|| format!("{arc}: Rd refinement"))?;
    if scan[best].1 < rms_best {
        exponent_best = scan[best].0.log10();
        rms_best = scan[best].1;
    }
    let rd_ohm = 10f64.powf(exponent_best);
    let rd_range_ohm =
        range_around(&scan, (rd_ohm, rms_best), RANGE_FACTOR, RANGE_STEPS, |ohm| fitting.rms(ohm)).with_context(|| format!("{arc}: Rd range"))?;

    let fits = fitting.points(rd_ohm)?;
    let table = |value: fn(&PointFit) -> f64| fits.iter().map(|row| row.iter().map(value).collect()).collect();
    Ok(Thevenin {
        rd_ohm,
        rd_range_ohm,
        slews: sweep.slews.clone(),
        loads: sweep.loads.clone(),
        t0: table(|fit| fit.t0),
        dt: table(|fit| fit.dt),
        residual_s: table(|fit| fit.residual),
        rms_residual_s: rms(&fits),
    })
}

fn inside(name: &str, unit: &str, value: f64, axis: &[f64]) -> Result<f64> {
    ensure!(!axis.is_empty(), "the model has no {name} axis");
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    ensure!(value.is_finite(), "{name} {value} {unit} is not a number");
    let below = value < first - AXIS_TOLERANCE * first.abs();
    let above = value > last + AXIS_TOLERANCE * last.abs();
    if below || above {
        bail!("{name} {value:e} {unit} lies outside the fitted range {first:e} to {last:e} {unit} and is not extrapolated");
    }
    Ok(value.clamp(first, last))
}

impl Thevenin {
    // t0 and dt at a slew and load inside the fitted range
    pub fn source(&self, slew: f64, load: f64) -> Result<(f64, f64)> {
        let slew = inside("slew", "s", slew, &self.slews)?;
        let load = inside("load", "F", load, &self.loads)?;
        let table = |values: &Vec<Vec<f64>>| Table { index_1: self.slews.clone(), index_2: self.loads.clone(), values: values.clone() };
        let t0 = interpolate(&table(&self.t0), slew, load).context("t0 table")?;
        let dt = interpolate(&table(&self.dt), slew, load).context("dt table")?;
        Ok((t0, dt))
    }

    pub fn crossings(&self, slew: f64, load: f64) -> Result<Crossings> {
        let (t0, dt) = self.source(slew, load)?;
        ensure!(self.rd_ohm.is_finite() && self.rd_ohm > 0.0, "Rd {} ohm", self.rd_ohm);
        let mut times = [0.0; 5];
        for (time, share) in times.iter_mut().zip(SHARES) {
            *time = t0 + crossing(share, dt, self.rd_ohm * load)?;
        }
        Ok(Crossings::from_times(times))
    }
}

// The caller sets t0, the source's start in its own time (the input's 50% crossing plus the
// model's t0), and dt, as instance parameters or as .param names. Their defaults name the .param,
// so that one left unset stops ngspice instead of playing back a made-up ramp.
pub fn subcircuit(name: &str, model: &Thevenin, edge: Edge, vdd: f64) -> String {
    let (from, to) = match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let mut text = String::new();
    text.push_str(&format!("* thevenin driver, {} output, rd {:.4e} ohm\n", edge.name(), model.rd_ohm));
    text.push_str(&format!(".subckt {name} out params: t0={{t0}} dt={{dt}}\n"));

    // ngspice warns on two equal PWL times, so a step is played back as a 1 fs ramp
    text.push_str(&format!("vsource source 0 pwl(0 {from} {{t0}} {from} {{t0+max(dt,1e-15)}} {to})\n"));
    text.push_str(&format!("rdrive source out {:e}\n", model.rd_ohm));
    text.push_str(&format!(".ends {name}\n"));
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::Arc;
    use crate::spice::runner::run_deck;
    use crate::spice::template::{render_file, Params};
    use std::path::{Path, PathBuf};

    fn close(actual: f64, expected: f64, tolerance: f64) {
        assert!((actual - expected).abs() <= tolerance * expected.abs(), "got {actual:e}, expected {expected:e}");
    }

    fn arc(edge: Edge) -> Arc {
        Arc { pin: "Q".into(), related: "CLK".into(), timing_type: "rising_edge".into(), edge }
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/driver").join(name)
    }

    fn folder(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("igrc-thevenin-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        path
    }

    fn quoted(values: impl Iterator<Item = f64>) -> String {
        values.map(|value| format!("\"{value:e}\"")).collect::<Vec<_>>().join(" ")
    }

    // dt grows with slew, t0 with slew and load
    struct Known {
        rd_ohm: f64,
        dt: fn(f64) -> f64,
        t0: fn(f64, f64) -> f64,
    }

    const RISE: Known = Known { rd_ohm: 1500.0, dt: |slew| 4.0e-11 + 1.25 * slew, t0: |slew, load| 2.0e-11 + 0.15 * slew + 400.0 * load };
    const FALL: Known = Known { rd_ohm: 900.0, dt: |slew| 3.0e-11 + 1.1 * slew, t0: |slew, load| 1.5e-11 + 0.1 * slew + 300.0 * load };

    fn slews() -> Vec<f64> {
        vec![1.0e-11, 3.0e-11, 9.0e-11, 2.7e-10, 8.1e-10]
    }

    // every ramp at least twice SHORT_RAMP tau, so dt is defined at every point
    fn loads() -> Vec<f64> {
        vec![1.0e-15, 2.0e-15, 4.0e-15, 8.0e-15, 1.6e-14, 3.2e-14]
    }

    // up to 0.2 pF, where the fastest ramps end before the 20% crossing
    fn heavy_loads() -> Vec<f64> {
        vec![2.0e-15, 5.0e-15, 1.25e-14, 3.125e-14, 7.8125e-14, 1.953125e-13]
    }

    fn closed_form_sweep(known: &Known, edge: Edge, loads: Vec<f64>) -> ArcSweep {
        let mut points = Vec::new();
        for slew in slews() {
            let mut row = Vec::new();
            for load in &loads {
                let times = SHARES.map(|share| (known.t0)(slew, *load) + crossing(share, (known.dt)(slew), known.rd_ohm * load).unwrap());
                row.push(Crossings::from_times(times));
            }
            points.push(row);
        }
        ArcSweep { arc: arc(edge), slews: slews(), loads, points }
    }

    fn assert_recovered(model: &Thevenin, known: &Known, tolerance: f64) {
        close(model.rd_ohm, known.rd_ohm, tolerance);
        for (row, slew) in model.slews.iter().enumerate() {
            for (column, load) in model.loads.iter().enumerate() {
                close(model.dt[row][column], (known.dt)(*slew), tolerance);
                close(model.t0[row][column], (known.t0)(*slew, *load), tolerance);
            }
        }
        assert!(model.rd_range_ohm.0 <= model.rd_ohm && model.rd_ohm <= model.rd_range_ohm.1, "{:?}", model.rd_range_ohm);
    }

    #[test]
    fn response_by_hand() {
        // dt = tau = 1: e^-1 at the end of the ramp, 1 - (e - 1) e^-2 one tau later
        close(response(1.0, 1.0, 1.0), (-1.0f64).exp(), 1e-12);
        close(response(2.0, 1.0, 1.0), 1.0 - (1.0f64.exp() - 1.0) * (-2.0f64).exp(), 1e-12);
        close(response(0.5, 0.0, 2.0), 1.0 - (-0.25f64).exp(), 1e-12);
        assert_eq!(response(-1e-12, 1.0, 1.0), 0.0);
        assert_eq!(response(0.0, 0.0, 1.0), 0.0);

        // continuous at the end of the ramp, and a short ramp tends to the step
        close(response(1.0 + 1e-12, 1.0, 0.3), response(1.0, 1.0, 0.3), 1e-9);
        close(response(2.0, 1e-9, 1.0), 1.0 - (-2.0f64).exp(), 1e-8);

        // the shortest ramp searched ends at 20%
        close(response(SHORT_RAMP, SHORT_RAMP, 1.0), SHARES[1], 1e-12);
    }

    #[test]
    fn a_slow_ramp_into_a_light_load_stays_finite() {
        // dt / tau = 1e5, where exp(dt / tau) overflows
        close(response(1.5e-9, 1.0e-9, 1.0e-14), 1.0, 1e-12);
        close(crossing(0.5, 1.0e-9, 1.0e-14).unwrap(), 0.5e-9 + 1.0e-14, 1e-9);
    }

    #[test]
    fn crossings_land_on_their_share() {
        for (dt, tau) in [(0.0, 1.0e-10), (1.0e-10, 1.0e-10), (5.0e-10, 2.0e-11), (2.0e-11, 5.0e-10), (1.0e-10, 0.0)] {
            for share in SHARES {
                let time = crossing(share, dt, tau).unwrap();
                close(response(time, dt, tau), share, 1e-9);
            }
        }
        close(crossing(0.5, 0.0, 1.0e-10).unwrap(), 1.0e-10 * std::f64::consts::LN_2, 1e-11);
        close(crossing(0.2, 1.0e-10, 0.0).unwrap(), 2.0e-11, 1e-11);
    }

    #[test]
    fn a_crossing_of_a_bad_share_or_time_fails() {
        for (share, dt, tau) in [(0.0, 1e-10, 1e-10), (1.0, 1e-10, 1e-10), (0.5, -1e-12, 1e-10), (0.5, 1e-10, f64::NAN), (f64::NAN, 1e-10, 1e-10)] {
            assert!(crossing(share, dt, tau).is_err(), "{share} {dt} {tau}");
        }
    }

    #[test]
    fn least_of_unequal_values_in_both_orders() {
        assert_eq!(least(&[2.0e-12, 1.0e-12]).unwrap(), 1);
        assert_eq!(least(&[1.0e-12, 2.0e-12]).unwrap(), 0);
        assert_eq!(least(&[3.0, 1.0, 2.0]).unwrap(), 1);
        assert_eq!(least(&[2.0, 1.0, 3.0]).unwrap(), 1);
        assert!(least(&[]).is_err());
        assert!(least(&[1.0, f64::NAN, 0.5]).is_err());
        assert!(least(&[1.0, f64::INFINITY]).is_err());
    }

    #[test]
    fn range_around_the_least_in_both_orders() {
        // rms 1 + (log10(R / 316))^2 reaches 1.1 at 10^(+-sqrt(0.1)) of 316 ohm
        let rms = |ohm: f64| Ok(1.0 + (ohm / 316.0).log10().powi(2));
        let scan: Vec<(f64, f64)> = (0..=60).map(|step| 10f64.powf(1.0 + step as f64 / 20.0)).map(|ohm| (ohm, rms(ohm).unwrap())).collect();
        let mut reversed = scan.clone();
        reversed.reverse();
        let expected = (316.0 * 10f64.powf(-0.1f64.sqrt()), 316.0 * 10f64.powf(0.1f64.sqrt()));
        for order in [&scan, &reversed] {
            let (low, high) = range_around(order, (316.0, 1.0), 1.1, 40, rms).unwrap();
            close(low, expected.0, 1e-6);
            close(high, expected.1, 1e-6);
        }

        // 1.0999 is just inside 1.1 times the least of 1.0, 1.1001 just past it, and a point inside
        // beyond one outside is not taken in
        let flat = |_: f64| Ok(1.1001);
        let steps = [(10.0, 1.0999), (31.6, 1.1001), (100.0, 1.0999), (316.0, 1.0), (1000.0, 1.0999), (3160.0, 1.1001)];
        assert_eq!(range_around(&steps, (250.0, 1.0), 1.1, 10, flat).unwrap(), (100.0, 1000.0));

        // a side inside to the end of the scan ends there
        assert_eq!(range_around(&steps[..5], (250.0, 1.0), 1.1, 10, flat).unwrap(), (100.0, 1000.0));
        assert_eq!(range_around(&[(100.0, 1.05), (1000.0, 1.05)], (250.0, 1.0), 1.1, 10, flat).unwrap(), (100.0, 1000.0));
        assert!(range_around(&[(10.0, f64::NAN)], (400.0, 0.5), 1.1, 10, flat).is_err());
        assert!(range_around(&steps, (400.0, f64::NAN), 1.1, 10, flat).is_err());
        assert!(range_around(&steps, (250.0, 1.0), 1.1, 10, |_| Ok(f64::NAN)).is_err());
    }

    #[test]
    fn the_fit_recovers_a_closed_form_driver() {
        for (known, edge) in [(&RISE, Edge::Rise), (&FALL, Edge::Fall)] {
            let model = fit(&closed_form_sweep(known, edge, loads())).unwrap();
            assert_recovered(&model, known, 1e-6);
            assert!(model.rms_residual_s < 1e-16, "{:e}", model.rms_residual_s);
        }
    }

    #[test]
    fn a_least_at_either_end_of_the_scan_fits_no_driver() {
        let scan = [(1.0, 3.0), (10.0, 2.0), (100.0, 1.0), (1000.0, 2.0)];
        for best in [0, 3] {
            assert!(inside_scan(&scan, best).unwrap_err().to_string().contains("lies at the end of the Rd scan"));
        }
        for best in [1, 2] {
            assert!(inside_scan(&scan, best).is_ok());
        }
        assert!(inside_scan(&scan, 4).is_err());
    }

    #[test]
    fn a_ramp_ending_before_20_percent_takes_the_shortest_ramp_that_fits() {
        let sweep = closed_form_sweep(&RISE, Edge::Rise, heavy_loads());
        let model = fit(&sweep).unwrap();
        close(model.rd_ohm, RISE.rd_ohm, 1e-6);
        let mut short = 0;
        for (row, slew) in model.slews.iter().enumerate() {
            for (column, load) in model.loads.iter().enumerate() {
                let shortest = SHORT_RAMP * RISE.rd_ohm * load;
                if (RISE.dt)(*slew) < shortest {
                    short += 1;
                }
                // the misfit is flat to high order next to the shortest ramp, so dt is known to about 1e-3 there
                close(model.dt[row][column], (RISE.dt)(*slew).max(shortest), 1e-3);

                // the 10% crossing of a short ramp lies inside it and is not fitted
                let played = model.crossings(*slew, *load).unwrap().times();
                for (time, expected) in played.iter().zip(sweep.points[row][column].times()).skip(1) {
                    close(*time, expected, 1e-6);
                }
            }
        }
        assert_eq!(short, 3);
    }

    // every point of both edges in one ngspice run
    fn known_driver_sweeps() -> (ArcSweep, ArcSweep) {
        let grid: Vec<(f64, f64)> = slews().into_iter().flat_map(|slew| loads().into_iter().map(move |load| (slew, load))).collect();
        let shortest = |(slew, load): &(f64, f64)| (RISE.dt)(*slew).min((FALL.dt)(*slew)).min(FALL.rd_ohm * load);
        let reference = |slew: f64| 1.0e-11 + 0.5 * slew;
        let end = |(slew, load): &(f64, f64)| {
            reference(*slew)
                + (RISE.t0)(*slew, *load).max((FALL.t0)(*slew, *load))
                + (RISE.dt)(*slew).max((FALL.dt)(*slew))
                + 12.0 * RISE.rd_ohm * load
        };

        let mut params = Params::new();
        params.insert("reference_values".into(), quoted(grid.iter().map(|point| reference(point.0))));
        params.insert("rd_rise".into(), format!("{:e}", RISE.rd_ohm));
        params.insert("rd_fall".into(), format!("{:e}", FALL.rd_ohm));
        params.insert("slew_values".into(), quoted(grid.iter().map(|point| point.0)));
        params.insert("load_values".into(), quoted(grid.iter().map(|point| point.1)));
        params.insert("t0_rise_values".into(), quoted(grid.iter().map(|(slew, load)| (RISE.t0)(*slew, *load))));
        params.insert("dt_rise_values".into(), quoted(grid.iter().map(|(slew, _)| (RISE.dt)(*slew))));
        params.insert("t0_fall_values".into(), quoted(grid.iter().map(|(slew, load)| (FALL.t0)(*slew, *load))));
        params.insert("dt_fall_values".into(), quoted(grid.iter().map(|(slew, _)| (FALL.dt)(*slew))));
        params.insert("tstop_values".into(), quoted(grid.iter().map(end)));
        params.insert("tmax_values".into(), quoted(grid.iter().map(|point| shortest(point) / 50.0)));
        params.insert("points".into(), (1..=grid.len()).map(|point| point.to_string()).collect::<Vec<_>>().join(" "));

        let deck = render_file(&case("known_driver.sp"), &params).unwrap();
        let run = run_deck(&folder("known"), "known_driver", &deck).unwrap();
        let times = ["t10", "t20", "t50", "t80", "t90"];
        let names: Vec<String> = ["rise", "fall"].iter().flat_map(|edge| times.map(|time| format!("{edge}_{time}"))).collect();
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        let points = run.points(&names, grid.len()).unwrap();

        let sweep = |edge: Edge| {
            let rows = points
                .chunks(loads().len())
                .map(|row| row.iter().map(|point| Crossings::from_times(times.map(|time| point[&format!("{}_{time}", edge.name())]))).collect())
                .collect();
            ArcSweep { arc: arc(edge), slews: slews(), loads: loads(), points: rows }
        };
        (sweep(Edge::Rise), sweep(Edge::Fall))
    }

    #[test]
    fn the_fit_recovers_a_driver_simulated_in_ngspice() {
        let (rise, fall) = known_driver_sweeps();
        assert_recovered(&fit(&rise).unwrap(), &RISE, 0.01);
        assert_recovered(&fit(&fall).unwrap(), &FALL, 0.01);
    }

    // corners of every cell differ, in ps
    fn model() -> Thevenin {
        let ps = |rows: [[f64; 3]; 3]| rows.iter().map(|row| row.iter().map(|value| value * 1e-12).collect()).collect();
        Thevenin {
            rd_ohm: 1200.0,
            rd_range_ohm: (900.0, 1500.0),
            slews: vec![1.0e-10, 2.0e-10, 4.0e-10],
            loads: vec![1.0e-15, 3.0e-15, 9.0e-15],
            t0: ps([[10.0, 14.0, 30.0], [12.0, 17.0, 36.0], [20.0, 26.0, 50.0]]),
            dt: ps([[30.0, 33.0, 40.0], [50.0, 55.0, 61.0], [90.0, 98.0, 110.0]]),
            residual_s: vec![vec![0.0; 3]; 3],
            rms_residual_s: 0.0,
        }
    }

    #[test]
    fn t0_and_dt_interpolated_off_the_grid() {
        // first cell at a quarter of the slew interval and half the load interval
        // t0: rows 12 and 14.5 ps at the load, 12 + 0.25 * 2.5 = 12.625 ps
        // dt: rows 31.5 and 52.5 ps at the load, 31.5 + 0.25 * 21 = 36.75 ps
        let (t0, dt) = model().source(1.25e-10, 2.0e-15).unwrap();
        close(t0, 12.625e-12, 1e-12);
        close(dt, 36.75e-12, 1e-12);

        // last cell at three quarters along both axes
        // t0: rows 31.25 and 44 ps at the load, 31.25 + 0.75 * 12.75 = 40.8125 ps
        // dt: rows 59.5 and 107 ps at the load, 59.5 + 0.75 * 47.5 = 95.125 ps
        let (t0, dt) = model().source(3.5e-10, 7.5e-15).unwrap();
        close(t0, 40.8125e-12, 1e-12);
        close(dt, 95.125e-12, 1e-12);

        assert_eq!(model().source(4.0e-10, 1.0e-15).unwrap(), (20.0e-12, 90.0e-12));
    }

    #[test]
    fn crossings_from_the_tables_and_the_closed_form() {
        // at the grid point t0 = 17 ps and dt = 55 ps, into tau = 1200 ohm * 3 fF = 3.6 ps
        let crossings = model().crossings(2.0e-10, 3.0e-15).unwrap();
        for (time, share) in crossings.times().iter().zip(SHARES) {
            close(response(time - 17.0e-12, 55.0e-12, 3.6e-12), share, 1e-9);
        }

        // the 50% crossing of a ramp much longer than tau lies half way plus about tau
        close(crossings.t50, 17.0e-12 + 27.5e-12 + 3.6e-12, 1e-3);
    }

    #[test]
    fn a_slew_or_load_just_past_the_fitted_range_is_refused() {
        let model = model();
        let error = model.source(4.0e-10 * (1.0 + 1e-6), 3.0e-15).unwrap_err().to_string();
        assert!(error.contains("slew 4.000004e-10 s lies outside the fitted range 1e-10 to 4e-10 s"), "{error}");
        assert!(model.source(1.0e-10 * (1.0 - 1e-6), 3.0e-15).is_err());
        let error = model.crossings(2.0e-10, 9.0e-15 * (1.0 + 1e-6)).unwrap_err().to_string();
        assert!(error.contains("load 9.000009e-15 F lies outside the fitted range 1e-15 to 9e-15 F"), "{error}");
        assert!(model.crossings(2.0e-10, 1.0e-15 * (1.0 - 1e-6)).is_err());
        assert!(model.source(f64::NAN, 3.0e-15).is_err());

        // just inside, and past an end by rounding only
        for slew in [4.0e-10 * (1.0 - 1e-6), 1.0e-10 * (1.0 + 1e-6), 4.0e-10 * (1.0 + 1e-12), 1.0e-10 * (1.0 - 1e-12)] {
            assert!(model.crossings(slew, 3.0e-15).is_ok(), "{slew:e}");
        }
        for load in [9.0e-15 * (1.0 - 1e-6), 1.0e-15 * (1.0 + 1e-6), 9.0e-15 * (1.0 + 1e-12), 1.0e-15 * (1.0 - 1e-12)] {
            assert!(model.crossings(2.0e-10, load).is_ok(), "{load:e}");
        }
    }

    #[test]
    fn a_garbled_model_fails() {
        let mut ragged = model();
        ragged.dt[2].pop();
        assert!(ragged.source(2.0e-10, 3.0e-15).is_err());

        let mut negative = model();
        negative.rd_ohm = -1200.0;
        assert!(negative.crossings(2.0e-10, 3.0e-15).is_err());

        let text = serde_json::to_string(&model()).unwrap();
        assert!(text.contains("\"rd_range_ohm\":[900.0,1500.0]"), "{text}");
        assert_eq!(serde_json::from_str::<Thevenin>(&text).unwrap(), model());
        assert!(serde_json::from_str::<Thevenin>(&text.replace("\"rd_ohm\"", "\"rd\"")).is_err());
    }

    #[test]
    fn a_garbled_sweep_fails_by_arc_and_point() {
        let good = closed_form_sweep(&RISE, Edge::Rise, loads());

        let mut missing = good.clone();
        missing.points[3].pop();
        let error = fit(&missing).unwrap_err().to_string();
        assert!(error.contains("Q/CLK/rise: slew 3 has 5 points for 6 loads"), "{error}");

        let mut garbled = good.clone();
        garbled.points[1][2].t80 = f64::NAN;
        let error = fit(&garbled).unwrap_err().to_string();
        assert!(error.contains("Q/CLK/rise at slew 3e-11 s and load 4e-15 F: crossing of 0.8 is NaN"), "{error}");

        let mut unordered = good.clone();
        unordered.points[0][0].t50 = unordered.points[0][0].t80;
        let error = fit(&unordered).unwrap_err().to_string();
        assert!(error.contains("crossing of 0.8 at"), "{error}");

        let mut zero = good.clone();
        zero.loads[0] = 0.0;
        assert!(fit(&zero).unwrap_err().to_string().contains("loads start at 0 F"));

        let mut falling = good.clone();
        falling.slews.swap(1, 2);
        assert!(fit(&falling).unwrap_err().to_string().contains("slews do not increase at 2"));

        let mut one = good;
        one.loads.truncate(1);
        one.points.iter_mut().for_each(|row| row.truncate(1));
        assert!(fit(&one).unwrap_err().to_string().contains("1 loads, at least 2 are needed"));
    }

    #[test]
    fn the_subcircuit_text() {
        let rise = subcircuit("igrc_driver_dfrtp_4_Q_CLK_rise", &model(), Edge::Rise, 1.8);
        assert!(rise.contains(".subckt igrc_driver_dfrtp_4_Q_CLK_rise out params: t0={t0} dt={dt}\n"), "{rise}");
        assert!(rise.contains("vsource source 0 pwl(0 0 {t0} 0 {t0+max(dt,1e-15)} 1.8)\n"), "{rise}");
        assert!(rise.contains("rdrive source out 1.2e3\n"), "{rise}");
        assert!(rise.ends_with(".ends igrc_driver_dfrtp_4_Q_CLK_rise\n"), "{rise}");
        let fall = subcircuit("fall", &model(), Edge::Fall, 1.8);
        assert!(fall.contains("pwl(0 1.8 {t0} 1.8 {t0+max(dt,1e-15)} 0)"), "{fall}");
    }

    #[test]
    fn a_subcircuit_without_its_ramp_stops_ngspice() {
        let text = format!(
            "thevenin driver with its ramp duration left unset\n{}xrise out driver t0=1e-9\ncload out 0 1e-14\n.control\nrusage everything\ntran 1e-12 2e-9\n.endc\n.end\n",
            subcircuit("driver", &model(), Edge::Rise, 1.8)
        );
        let deck = crate::spice::template::render(&text, &Params::new(), "unset.sp").unwrap();
        let folder = folder("unset");
        let error = run_deck(&folder, "unset", &deck).err().expect("an unset dt must stop ngspice").to_string();
        assert!(error.contains("ngspice reports"), "{error}");
        let log = std::fs::read_to_string(folder.join("unset.log")).unwrap();
        assert!(log.contains("Undefined parameter [dt]"), "{log}");
    }

    // both edges played back in one ngspice run, at a point off the grid
    fn played_back(rise: &Thevenin, fall: &Thevenin, slew: f64, load: f64, reference: f64) -> (Crossings, Crossings) {
        let (t0_rise, dt_rise) = rise.source(slew, load).unwrap();
        let (t0_fall, dt_fall) = fall.source(slew, load).unwrap();
        let tau = rise.rd_ohm.max(fall.rd_ohm) * load;
        let shortest = dt_rise.min(dt_fall).min(rise.rd_ohm.min(fall.rd_ohm) * load);

        let mut params = Params::new();
        let subcircuits = [subcircuit("driver_rise", rise, Edge::Rise, 1.8), subcircuit("driver_fall", fall, Edge::Fall, 1.8)];
        params.insert("subcircuits".into(), subcircuits.concat());
        params.insert("rise_name".into(), "driver_rise".into());
        params.insert("fall_name".into(), "driver_fall".into());
        params.insert("load".into(), format!("{load:e}"));
        params.insert("t0_rise".into(), format!("{:e}", reference + t0_rise));
        params.insert("dt_rise".into(), format!("{dt_rise:e}"));
        params.insert("t0_fall".into(), format!("{:e}", reference + t0_fall));
        params.insert("dt_fall".into(), format!("{dt_fall:e}"));
        params.insert("tmax".into(), format!("{:e}", shortest / 200.0));
        params.insert("tstop".into(), format!("{:e}", reference + t0_rise.max(t0_fall) + dt_rise.max(dt_fall) + 12.0 * tau));

        let deck = render_file(&case("playback.sp"), &params).unwrap();
        let run = run_deck(&folder("playback"), "playback", &deck).unwrap();
        let times = ["t10", "t20", "t50", "t80", "t90"];
        let names: Vec<String> = ["rise", "fall"].iter().flat_map(|edge| times.map(|time| format!("{edge}_{time}"))).collect();
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        let point = &run.points(&names, 1).unwrap()[0];
        let crossings = |edge: &str| Crossings::from_times(times.map(|time| point[&format!("{edge}_{time}")] - reference));
        (crossings("rise"), crossings("fall"))
    }

    #[test]
    fn the_played_back_subcircuit_follows_the_closed_form() {
        let rise = Thevenin { loads: vec![2.0e-14, 6.0e-14, 1.8e-13], ..model() };
        let fall = Thevenin { rd_ohm: 700.0, ..rise.clone() };
        let (slew, load) = (3.5e-10, 1.1e-13);
        let (rise_played, fall_played) = played_back(&rise, &fall, slew, load, 1.0e-9);

        // 0.1% of each time, where twice or half the Rd moves t50 by 15% or more
        for (model, played) in [(&rise, rise_played), (&fall, fall_played)] {
            let expected = model.crossings(slew, load).unwrap();
            for (time, wanted) in played.times().iter().zip(expected.times()) {
                close(*time, wanted, 1e-3);
            }
            for factor in [0.5, 2.0] {
                let other = Thevenin { rd_ohm: factor * model.rd_ohm, ..model.clone() };
                let moved = other.crossings(slew, load).unwrap().t50 / expected.t50 - 1.0;
                assert!(moved.abs() > 0.15, "{moved}");
            }
        }
    }
}
