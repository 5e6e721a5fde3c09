// nothing in the binary runs the second method yet, only its tests
#![allow(dead_code)]

use crate::spef::ReducedNet;
use crate::wire::check::EDGES;
use crate::wire::deck::WireBench;
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;

// The exact response of the poles must match the model deck's far end within this share or time,
// whichever is larger. It is a tenth of the wire bound.
pub const SECOND_PCT: f64 = 0.5;
pub const SECOND_SECONDS: f64 = 0.2e-12;

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub measure: String,
    pub deck: f64,
    pub exact: f64,
}

impl Row {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.deck - self.exact).abs() / self.exact.abs()
    }

    pub fn passes(&self) -> bool {
        let allowed = (SECOND_PCT / 100.0 * self.exact.abs()).max(SECOND_SECONDS);
        self.deck.is_finite() && self.exact.is_finite() && (self.deck - self.exact).abs() <= allowed
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct SecondMethod {
    pub net: String,
    pub rows: Vec<Row>,
}

impl SecondMethod {
    pub fn passes(&self) -> bool {
        !self.rows.is_empty() && self.rows.iter().all(Row::passes)
    }
}

// model deck waveforms
#[derive(Clone, Debug, PartialEq)]
pub struct Waveforms {
    pub times: Vec<f64>,
    pub near: Vec<f64>,
    pub far: Vec<f64>,
}

// ngspice's wrdata with one time column: time, v(near), v(far)
pub fn read_waveforms(path: &Path) -> Result<Waveforms> {
    let shown = path.display();
    let text = std::fs::read_to_string(path).with_context(|| format!("{shown}: cannot read the waveforms"))?;
    let mut waveforms = Waveforms { times: Vec::new(), near: Vec::new(), far: Vec::new() };
    for (index, line) in text.lines().enumerate() {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>())
            .collect::<Result<_, _>>()
            .ok()
            .filter(|values: &Vec<f64>| values.iter().all(|value| value.is_finite()))
            .with_context(|| format!("{shown}:{}: unreadable line '{line}'", index + 1))?;
        let [time, near, far] = values[..] else {
            bail!("{shown}:{}: {} columns, where time, v(near) and v(far) are written", index + 1, values.len())
        };
        if let Some(last) = waveforms.times.last() {
            ensure!(time > *last, "{shown}:{}: time {time:e} s does not follow {last:e} s", index + 1);
        }
        waveforms.times.push(time);
        waveforms.near.push(near);
        waveforms.far.push(far);
    }
    ensure!(waveforms.times.len() >= 2, "{shown}: {} time points, where a waveform needs two or more", waveforms.times.len());
    Ok(waveforms)
}

// (expm1(z) - z) / z^2, kept accurate where z is small
fn ramp_term(z: f64) -> f64 {
    if z.abs() < 1e-4 {
        0.5 + z / 6.0 + z * z / 24.0
    } else {
        (z.exp_m1() - z) / (z * z)
    }
}

// Each pole holds x' = p x + k v(near), starting at rest on the first near-end level. Between two
// time points v(near) is a straight line a + b t, whose response over a step d is
// exp(p d) x + k (a expm1(p d) / p + b d^2 (expm1(p d) - p d) / (p d)^2).
pub fn pole_response(net: &ReducedNet, times: &[f64], near: &[f64]) -> Result<Vec<f64>> {
    ensure!(times.len() == near.len() && times.len() >= 2, "{} times and {} near-end values", times.len(), near.len());
    let mut states: Vec<f64> = net.poles.iter().zip(net.residues).map(|(pole, residue)| -residue / pole * near[0]).collect();
    let mut far = vec![states.iter().sum()];
    for step in 1..times.len() {
        let span = times[step] - times[step - 1];
        ensure!(span > 0.0, "time point {step} does not follow the one before");
        let start = near[step - 1];
        let slope = (near[step] - start) / span;
        for ((state, pole), residue) in states.iter_mut().zip(net.poles).zip(net.residues) {
            let z = pole * span;
            *state = z.exp() * *state + residue * (start * z.exp_m1() / pole + slope * span * span * ramp_term(z));
        }
        far.push(states.iter().sum());
    }
    Ok(far)
}

// interpolated crossing after a time
pub fn crossing(times: &[f64], values: &[f64], level: f64, rising: bool, after: f64) -> Result<f64> {
    for index in 1..times.len() {
        if times[index] < after {
            continue;
        }
        let (before, now) = (values[index - 1] - level, values[index] - level);
        let crossed = if rising { before < 0.0 && now >= 0.0 } else { before > 0.0 && now <= 0.0 };
        if crossed {
            return Ok(times[index - 1] + (times[index] - times[index - 1]) * before / (before - now));
        }
    }
    bail!("no {} crossing of {level} V after {after:e} s", if rising { "rising" } else { "falling" })
}

// levels of the rising and the falling edge, the slew from the first of its two levels to the second
pub struct Levels {
    pub delay: [f64; 2],
    pub slew_from: [f64; 2],
    pub slew_to: [f64; 2],
}

// exact delays and slews of both edges
pub fn exact_measures(net: &ReducedNet, waveforms: &Waveforms, starts: [f64; 2], levels: &Levels) -> Result<Vec<(String, f64)>> {
    let far = pole_response(net, &waveforms.times, &waveforms.near)?;
    let times = &waveforms.times;
    let mut found = Vec::new();
    for (index, edge) in EDGES.iter().enumerate() {
        let rising = index == 0;
        let start = starts[index];
        let near_delay = crossing(times, &waveforms.near, levels.delay[index], rising, start).context("near end")?;
        let far_delay = crossing(times, &far, levels.delay[index], rising, start).context("exact far end")?;
        let from = crossing(times, &far, levels.slew_from[index], rising, start).context("exact far end")?;
        let to = crossing(times, &far, levels.slew_to[index], rising, start).context("exact far end")?;
        found.push((format!("near_to_far_{edge}"), far_delay - near_delay));
        found.push((format!("far_slew_{edge}"), to - from));
    }
    Ok(found)
}

// one point of the model deck against its exact far end
pub fn second_method(bench: &WireBench, net: &ReducedNet, folder: &Path) -> Result<(SecondMethod, Waveforms)> {
    std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make run folder", folder.display()))?;
    let path = std::path::absolute(folder.join("waveforms.txt"))?;
    crate::run::remove(&path)?;
    let writing = WireBench { waveforms: Some(path.clone()), ..bench.clone() };
    let measured = writing.run_model(std::slice::from_ref(net), folder)?;
    ensure!(measured.usage.processes == 1, "net {}: the far end settled only in a second deck, whose waveforms replace the first", net.name);
    let waveforms = read_waveforms(&path)?;

    let stimulus = bench.stimulus(bench.settle);
    let header = &bench.header;
    let volts = |pct: f64| bench.corner.vdd * pct / 100.0;
    let levels = Levels {
        delay: [volts(header.output_threshold_pct_rise), volts(header.output_threshold_pct_fall)],
        slew_from: [volts(header.slew_lower_threshold_pct_rise), volts(header.slew_upper_threshold_pct_fall)],
        slew_to: [volts(header.slew_upper_threshold_pct_rise), volts(header.slew_lower_threshold_pct_fall)],
    };
    let exact = exact_measures(net, &waveforms, [stimulus.output_rise.start, stimulus.output_fall.start], &levels)
        .with_context(|| format!("net {}", net.name))?;
    let point = &measured.points[0];
    let rows = exact.into_iter().map(|(measure, exact)| Row { deck: point[&measure], measure, exact }).collect();
    Ok((SecondMethod { net: net.name.clone(), rows }, waveforms))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spef::Terminal;
    use crate::wire::check::reduced_net;
    use crate::wire::check::tests::{clkbuf_8_pin, fixture};
    use crate::wire::deck::tests::{decks, scratch};

    fn net(poles: [f64; 2], residues: [f64; 2]) -> ReducedNet {
        ReducedNet {
            name: "wire300".into(),
            driver: Terminal::new("driver", "Q"),
            driver_cell: "sky130_fd_sc_hd__dfrtp_4".into(),
            receiver: Terminal::new("receiver", "A"),
            c_near: 5e-15,
            r: 144.0,
            c_far: 28e-15,
            elmore: 5e-12,
            poles,
            residues,
        }
    }

    // uneven steps from 0 to 60 ps, with a unit ramp from 10 to 30 ps on them
    fn ramp() -> (Vec<f64>, Vec<f64>) {
        let mut times: Vec<f64> = vec![0.0];
        while *times.last().unwrap() < 60e-12 {
            let last = *times.last().unwrap();
            times.push(last + if times.len() % 3 == 0 { 0.37e-12 } else { 1.1e-12 });
        }
        for corner in [10e-12f64, 30e-12] {
            if !times.iter().any(|time| (time - corner).abs() < 1e-18) {
                times.push(corner);
            }
        }
        times.sort_by(|a, b| a.partial_cmp(b).unwrap());
        let near = times.iter().map(|time: &f64| ((time - 10e-12) / 20e-12).clamp(0.0, 1.0)).collect();
        (times, near)
    }

    // a single pole of unit gain after a ramp of length T from t0: t/T - tau (1 - exp(-t/tau)) / T during
    // the ramp, and 1 - tau (exp(T/tau) - 1) exp(-t/tau) / T after it, with t counted from t0
    #[test]
    fn one_pole_follows_its_closed_form_ramp_response() {
        let tau = 4e-12;
        let single = net([-1.0 / tau, -1e13], [1.0 / tau, 0.0]);
        let (times, near) = ramp();
        let far = pole_response(&single, &times, &near).unwrap();
        let (start, length) = (10e-12, 20e-12);
        for (time, value) in times.iter().zip(&far) {
            let t = time - start;
            let exact = if t <= 0.0 {
                0.0
            } else if t <= length {
                t / length - tau * (1.0 - (-t / tau).exp()) / length
            } else {
                1.0 - tau * ((length / tau).exp() - 1.0) * (-t / tau).exp() / length
            };
            assert!((value - exact).abs() < 1e-12, "{time:e}: {value} against {exact}");
        }
    }

    #[test]
    fn the_response_is_linear_in_the_poles_and_rests_on_a_level_input() {
        let (times, near) = ramp();
        let both = pole_response(&net([-0.25e12, -1.7e12], [0.31e12, -0.44e12]), &times, &near).unwrap();
        let first = pole_response(&net([-0.25e12, -1.7e12], [0.31e12, 0.0]), &times, &near).unwrap();
        let second = pole_response(&net([-0.25e12, -1.7e12], [0.0, -0.44e12]), &times, &near).unwrap();
        for index in 0..times.len() {
            assert!((both[index] - first[index] - second[index]).abs() < 1e-12);
        }
        let level = vec![1.8; times.len()];
        let unit = net([-0.25e12, -1.7e12], [0.25e12 * 1.2, -1.7e12 * 0.2]);
        assert!(pole_response(&unit, &times, &level).unwrap().iter().all(|value| (value - 1.8).abs() < 1e-12));
        assert!(pole_response(&unit, &times[..1], &level[..1]).is_err());
        assert!(pole_response(&unit, &times, &level[1..]).is_err());
        let mut repeated = times.clone();
        repeated[5] = repeated[4];
        assert!(pole_response(&unit, &repeated, &level).is_err());
    }

    #[test]
    fn crossings_are_taken_after_a_start_in_one_direction() {
        let times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let values = [0.0, 1.0, 0.0, 0.0, 1.0, 0.0];
        assert_eq!(crossing(&times, &values, 0.5, true, 0.0).unwrap(), 0.5);
        assert_eq!(crossing(&times, &values, 0.5, true, 1.5).unwrap(), 3.5);
        assert_eq!(crossing(&times, &values, 0.25, false, 0.0).unwrap(), 1.75);
        assert!(crossing(&times, &values, 0.5, true, 4.5).is_err());
        assert!(crossing(&times, &values, 2.0, true, 0.0).is_err());
    }

    #[test]
    fn the_second_method_bound_is_a_share_or_a_time() {
        let row = |deck: f64, exact: f64| Row { measure: "near_to_far_rise".into(), deck, exact };
        assert!(row(100.49e-12, 100e-12).passes() && !row(100.51e-12, 100e-12).passes());
        assert!(row(99.51e-12, 100e-12).passes() && !row(99.49e-12, 100e-12).passes());
        assert!(row(10.19e-12, 10e-12).passes() && !row(10.21e-12, 10e-12).passes());
        assert!(!row(f64::NAN, 10e-12).passes());
        assert!(!SecondMethod { net: "wire300".into(), rows: Vec::new() }.passes());
    }

    #[test]
    fn waveforms_read_back_or_fail_with_file_and_line() {
        let folder = scratch("waveforms");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("waveforms.txt");
        std::fs::write(&path, " 0.000000e+00  0.0 0.0\n 1.0e-12 0.5 0.1\n 2.0e-12 1.0 0.4\n").unwrap();
        let found = read_waveforms(&path).unwrap();
        assert_eq!((found.times.len(), found.near[1], found.far[2]), (3, 0.5, 0.4));
        for (text, expected) in [
            ("0 0 0\n1e-12 0.5\n", "waveforms.txt:2: 2 columns"),
            ("0 0 0\n1e-12 0.5 x\n", "waveforms.txt:2: unreadable line"),
            ("0 0 0\n0 0.5 0.1\n", "waveforms.txt:2: time 0e0 s does not follow"),
            ("0 0 0\n", "1 time points"),
        ] {
            std::fs::write(&path, text).unwrap();
            let error = read_waveforms(&path).unwrap_err().to_string();
            assert!(error.contains(expected), "{error}");
        }
        assert!(read_waveforms(&folder.join("nokit.txt")).unwrap_err().to_string().contains("nokit.txt: cannot read"));
        let _ = std::fs::remove_dir_all(&folder);
    }

    // the deck's far end against the exact one on a 1200 um met1 wire from a real run, and the faults it must catch
    #[test]
    fn the_exact_response_matches_the_model_deck() {
        let build = scratch("second");
        let config = crate::config::Config { build: build.display().to_string(), ..Default::default() };
        crate::kit::run(&config).unwrap();
        let mut bench = WireBench::new(&config, "sky130_fd_sc_hd__dfrtp_4", "Q", "tt").unwrap();
        bench.decks = decks();
        let net = reduced_net(&fixture("dfrtp_4_Q_met1_s1200"), 25e-15, clkbuf_8_pin()).unwrap();
        let (found, waveforms) = second_method(&bench, &net, &build.join("run/second")).unwrap();
        for row in &found.rows {
            println!("{} {}: deck {:.4} ps, exact {:.4} ps, {:.4}%", found.net, row.measure, row.deck * 1e12, row.exact * 1e12, row.error_pct());
        }
        println!("{} time points", waveforms.times.len());
        assert!(found.passes(), "{found:?}");
        assert!(waveforms.times.len() > 200, "{} time points", waveforms.times.len());

        let stimulus = bench.stimulus(bench.settle);
        let volts = |pct: f64| bench.corner.vdd * pct / 100.0;
        let levels = Levels { delay: [volts(50.0), volts(50.0)], slew_from: [volts(20.0), volts(80.0)], slew_to: [volts(80.0), volts(20.0)] };
        let caught = |faulty: ReducedNet| -> String {
            match exact_measures(&faulty, &waveforms, [stimulus.output_rise.start, stimulus.output_fall.start], &levels) {
                Err(error) => format!("no result ({error:#})"),
                Ok(exact) => {
                    let rows: Vec<Row> =
                        exact.into_iter().zip(&found.rows).map(|((measure, exact), row)| Row { measure, deck: row.deck, exact }).collect();
                    let shown: Vec<String> = rows.iter().map(|row| format!("{} {:.2}%", row.measure, row.error_pct())).collect();
                    assert!(!SecondMethod { net: net.name.clone(), rows }.passes(), "{faulty:?}: {shown:?}");
                    shown.join(", ")
                }
            }
        };
        let mut swapped = net.clone();
        swapped.residues.swap(0, 1);
        println!("residues swapped between the poles: {}", caught(swapped));
        let mut crossed = net.clone();
        (crossed.poles[0], crossed.residues[0]) = (net.residues[0], net.poles[0]);
        println!("first pole and residue swapped: {}", caught(crossed));
        let mut doubled = net.clone();
        doubled.residues = net.residues.map(|residue| 2.0 * residue);
        println!("residues doubled: {}", caught(doubled));
        let mut faster = net.clone();
        faster.poles = net.poles.map(|pole| 2.0 * pole);
        faster.residues = net.residues.map(|residue| 2.0 * residue);
        println!("poles and residues doubled: {}", caught(faster));
        let _ = std::fs::remove_dir_all(&build);
    }
}
