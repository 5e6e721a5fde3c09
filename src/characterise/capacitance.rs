use super::cells;
use super::job::{list, times, Job, CHARGE_RELTOL, START};
use super::second::Check;
use super::stimulus::{Ramp, Wave};
use crate::spice::measure::Point;
use crate::spice::runner::Usage;
use crate::spice::template::Params;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

const BIAS_STEPS: usize = 12;

impl<'a> Job<'a> {
    pub fn pin_capacitance(&self) -> Result<(BTreeMap<String, (f64, f64)>, Usage)> {
        let (params, pins) = self.pin_capacitance_params()?;
        let run = self.simulate_template("pin_capacitance.sp", "pin_capacitance", &params)?;
        let points = run.points(&["rise_charge", "fall_charge"], pins.len())?;
        let capacitance = capacitance_of(&pins, &points, self.corner.vdd).with_context(|| run.shown())?;
        Ok((capacitance, run.usage))
    }

    // three slots per input
    pub fn pin_capacitance_params(&self) -> Result<(Params, Vec<String>)> {
        let grid = &self.config.grid;
        let slew = grid.capacitance_slew_ns * 1e-9;
        let slot = self.slot(slew, grid.settle_ns * 1e-9);
        let states = cells::capacitance_states(&self.kind);
        let pins: Vec<String> = states.iter().map(|(pin, _)| pin.clone()).collect();
        let mut waves: BTreeMap<String, Wave> = pins.iter().map(|pin| (pin.clone(), Wave::new(pin, false))).collect();
        for (index, (pin, side)) in states.iter().enumerate() {
            let window = START + 3.0 * index as f64 * slot;
            for (other, high) in side {
                let wave = waves.get_mut(other).context("side pin is no input")?;
                *wave = wave.clone().to(window, *high, Ramp::Side);
            }
            let wave = waves.get_mut(pin).unwrap();
            *wave = wave.clone().to(window, false, Ramp::Side).to(window + slot, true, Ramp::Measured).to(window + 2.0 * slot, false, Ramp::Measured);
        }
        let windows = charge_windows(pins.len(), START, slot);
        let column = |pick: fn(&[(f64, f64); 2]) -> f64| times(windows.iter().map(pick));
        let waves: Vec<Wave> = waves.into_values().collect();

        let mut params = self.common_params();
        params.insert("reltol".into(), CHARGE_RELTOL.into());
        params.insert("sources".into(), self.sources(&waves));
        params.insert("slew".into(), format!("{slew:e}"));
        params.insert("pins".into(), pins.join(" "));
        params.insert("rise_starts".into(), column(|window| window[0].0));
        params.insert("rise_ends".into(), column(|window| window[0].1));
        params.insert("fall_starts".into(), column(|window| window[1].0));
        params.insert("fall_ends".into(), column(|window| window[1].1));
        params.insert("tstop".into(), format!("{:.6e}", START + 3.0 * pins.len() as f64 * slot));
        Ok((params, pins))
    }

    // small-signal second method
    pub fn check_capacitance(&self, pin: &str) -> Result<(Check, Vec<Usage>)> {
        let (capacitance, used) = self.pin_capacitance()?;
        let (rise, fall) = *capacitance.get(pin).with_context(|| format!("{pin} is no input of {}", self.cell.name))?;
        let vdd = self.corner.vdd;
        let biases: Vec<f64> = (0..=BIAS_STEPS).map(|k| vdd * k as f64 / BIAS_STEPS as f64).collect();
        let mut params = self.common_params();
        params.insert("pin".into(), pin.into());
        params.insert("sources".into(), self.held_inputs(&[pin]));
        params.insert("biases".into(), list(&biases));
        let run = self.simulate_template("pin_capacitance_ac.sp", "check_capacitance", &params)?;
        let points = run.points(&["small_signal_capacitance"], biases.len())?;

        let values: Vec<f64> = points.iter().map(|point| point["small_signal_capacitance"]).collect();
        let integral: f64 = values.windows(2).map(|pair| 0.5 * (pair[0] + pair[1]) * vdd / BIAS_STEPS as f64).sum();
        let check = Check {
            name: format!("{} {pin} capacitance", self.cell.name),
            product: 0.5 * (rise + fall),
            second: integral / vdd,
            unit: "F".into(),
            bound_pct: self.config.check.capacitance_pct,
            method: "charge over swing against the small-signal capacitance integrated over the swing".into(),
        };
        Ok((check, vec![used, run.usage]))
    }

    fn held_inputs(&self, except: &[&str]) -> String {
        cells::signal_ports(&self.cell)
            .into_iter()
            .filter(|port| !except.contains(&port.as_str()) && !self.outputs().contains(port))
            .map(|port| format!("v{port} {port} 0 0"))
            .collect::<Vec<_>>()
            .join("\n")
    }
}

// the slot after each edge
pub fn charge_windows(pins: usize, start: f64, slot: f64) -> Vec<[(f64, f64); 2]> {
    (0..pins)
        .map(|index| {
            let window = start + 3.0 * index as f64 * slot;
            [(window + slot, window + 2.0 * slot), (window + 2.0 * slot, window + 3.0 * slot)]
        })
        .collect()
}

// one point per pin, in deck order
pub fn capacitance_of(pins: &[String], points: &[Point], vdd: f64) -> Result<BTreeMap<String, (f64, f64)>> {
    if pins.len() != points.len() {
        bail!("{} pins and {} points of charge", pins.len(), points.len());
    }
    let mut capacitance = BTreeMap::new();
    for (pin, point) in pins.iter().zip(points) {
        let charge = |name: &str| point.get(name).copied().with_context(|| format!("pin {pin}: {name} missing"));

        // the source takes current out of the pin while it charges, so ngspice's branch current is negative on a rise
        let rise = -charge("rise_charge")? / vdd;
        let fall = charge("fall_charge")? / vdd;
        if !(rise > 0.0 && fall > 0.0) {
            bail!("pin {pin} took charge {rise:e} F rising and {fall:e} F falling, not a capacitance");
        }
        capacitance.insert(pin.clone(), (rise, fall));
    }
    Ok(capacitance)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::testing::{bare_job, buffer, flop, kit_build, needs_each};
    use crate::config::Config;

    #[test]
    fn pin_capacitance_deck_lists_each_pin_and_its_windows() {
        let config = Config::default();
        let job = bare_job(&config, flop());
        let (params, pins) = job.pin_capacitance_params().unwrap();
        assert_eq!(pins, ["CLK", "D", "RESET_B"]);
        assert_eq!(params["pins"], "CLK D RESET_B");
        assert_eq!(params["rise_starts"], "7.166667e-9 2.566667e-8 4.416667e-8");
        assert_eq!(params["rise_ends"], "1.333333e-8 3.183333e-8 5.033333e-8");
        assert_eq!(params["fall_starts"], params["rise_ends"]);
        assert_eq!(params["fall_ends"], "1.950000e-8 3.800000e-8 5.650000e-8");
        assert_eq!(params["tstop"], "5.650000e-8");
        assert_eq!(params["reltol"], "1e-4");
        let keys = ["pins", "rise_starts", "rise_ends", "fall_starts", "fall_ends", "reltol", "tstep", "tstop", "slew", "sources"];
        let text = needs_each("pin_capacitance.sp", &params, &keys);
        assert!(text.contains("foreach pin CLK D RESET_B\n"), "{text}");
        assert!(text.contains("compose rise_starts values 7.166667e-9 2.566667e-8 4.416667e-8 0\n"), "{text}");
        assert!(text.contains("reltol=1e-4 chgtol=1e-16"), "{text}");

        let (params, pins) = bare_job(&config, buffer()).pin_capacitance_params().unwrap();
        assert_eq!(pins, ["A"]);
        assert_eq!(params["rise_starts"].split(' ').count(), 1);
        needs_each("pin_capacitance.sp", &params, &keys);
    }

    fn point(pairs: &[(&str, f64)]) -> Point {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn pin_charge_turns_into_capacitance_in_pin_order() {
        let pins = vec!["CLK".to_string(), "D".to_string()];
        let points =
            vec![point(&[("rise_charge", -3.6e-15), ("fall_charge", 3.24e-15)]), point(&[("rise_charge", -1.8e-15), ("fall_charge", 1.8e-15)])];
        let found = capacitance_of(&pins, &points, 1.8).unwrap();
        assert!((found["CLK"].0 - 2e-15).abs() < 1e-27 && (found["CLK"].1 - 1.8e-15).abs() < 1e-27, "{found:?}");
        assert!((found["D"].0 - 1e-15).abs() < 1e-27 && (found["D"].1 - 1e-15).abs() < 1e-27, "{found:?}");

        let reversed: Vec<_> = points.iter().rev().cloned().collect();
        let swapped = capacitance_of(&pins, &reversed, 1.8).unwrap();
        assert!((swapped["CLK"].0 - 1e-15).abs() < 1e-27 && (swapped["D"].0 - 2e-15).abs() < 1e-27, "{swapped:?}");

        let wrong_sign = vec![point(&[("rise_charge", 3.6e-15), ("fall_charge", 3.24e-15)]), points[1].clone()];
        let error = capacitance_of(&pins, &wrong_sign, 1.8).unwrap_err();
        assert!(error.to_string().contains("pin CLK took charge"), "{error}");
        let zero = vec![points[0].clone(), point(&[("rise_charge", -1.8e-15), ("fall_charge", 0.0)])];
        assert!(capacitance_of(&pins, &zero, 1.8).is_err());
        assert!(capacitance_of(&pins, &points[..1], 1.8).is_err());
        let missing = vec![points[0].clone(), point(&[("rise_charge", -1.8e-15)])];
        let error = capacitance_of(&pins, &missing, 1.8).unwrap_err();
        assert!(error.to_string().contains("pin D: fall_charge missing"), "{error}");
    }

    // charge deck in ngspice
    #[test]
    fn pin_capacitance_deck_runs_in_ngspice() {
        let config = kit_build("capacitance");
        let buffer = Job::new(&config, "sky130_fd_sc_hd__clkbuf_8", "tt", &config.build_dir().join("run")).unwrap();
        let (capacitance, _) = buffer.pin_capacitance().unwrap();
        assert_eq!(capacitance.keys().collect::<Vec<_>>(), ["A"]);
        let (rise, fall) = capacitance["A"];
        assert!(rise > 1e-15 && rise < 1e-14 && fall > 1e-15 && fall < 1e-14, "{rise:e} {fall:e}");
        let _ = std::fs::remove_dir_all(config.build_dir());
    }
}
