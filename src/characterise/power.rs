use super::cells::{latch_close, release, ArcPlan, Kind, CLEAR_STATES};
use super::job::{charge_chgtol, list, times, Job, CHARGE_RELTOL, FINE_SOLVER, START, TABLE_SOLVER};
use super::second::Check;
use super::stimulus::{Ramp, Wave};
use super::timing::keep_larger;
use crate::model::{InternalPower, Table};
use crate::spice::measure::Point;
use crate::spice::runner::Usage;
use crate::spice::template::Params;
use anyhow::{bail, Context, Result};

// supply energy less leakage, and less CV2 on a charging edge
pub fn internal_energy(supply_charge: f64, bias_charge: f64, vdd: f64, leakage: f64, window: f64, charged_load: f64) -> f64 {
    -vdd * (supply_charge + bias_charge) - leakage * window - charged_load * vdd * vdd
}

pub fn output_power(plan: &ArcPlan, slews: &[f64], loads: &[f64], points: &[Point], vdd: f64, leakage: f64) -> Result<InternalPower> {
    let energy = |window: usize, prefix: &str, suffix: &str, charging: bool| -> Result<Table> {
        let (from, to) = plan.windows[window];
        let mut values = Vec::new();
        for (i, _) in slews.iter().enumerate() {
            let mut row = Vec::new();
            for (j, load) in loads.iter().enumerate() {
                let point = &points[i * loads.len() + j];
                let supply = point.get(&format!("{prefix}_supply_charge{suffix}")).context("supply charge missing")?;
                let bias = point.get(&format!("{prefix}_bias_charge{suffix}")).context("bias charge missing")?;
                row.push(internal_energy(*supply, *bias, vdd, leakage, to - from, if charging { *load } else { 0.0 }));
            }
            values.push(row);
        }
        Ok(Table { index_1: slews.to_vec(), index_2: loads.to_vec(), values })
    };
    if plan.timing_type == "clear" {
        // worst of the four side states
        let mut worst = energy(0, "fall", &format!("_{}", CLEAR_STATES[0]), false)?;
        for (index, state) in CLEAR_STATES.iter().enumerate().skip(1) {
            keep_larger(&mut worst, &energy(index, "fall", &format!("_{state}"), false)?);
        }
        return Ok(InternalPower { related_pin: Some(plan.related.clone()), rise_power: None, fall_power: Some(worst) });
    }

    // Q and Q_N of dfxbp_1 share each event, in which exactly one of them charges its load. Each pin writes half, so a
    // tool that adds both pins counts the event once.
    let paired = plan.pair.is_some();
    let share = if paired { 0.5 } else { 1.0 };
    let shared = |mut table: Table| {
        table.values.iter_mut().flatten().for_each(|value| *value *= share);
        table
    };
    Ok(InternalPower {
        related_pin: Some(plan.related.clone()),
        rise_power: Some(shared(energy(0, "rise", "", true)?)),
        fall_power: Some(shared(energy(1, "fall", "", paired)?)),
    })
}

// each input toggles while Q holds
pub fn input_plan(kind: &Kind, start: f64, slot: f64) -> Option<(Vec<Wave>, Vec<(String, f64)>)> {
    match kind {
        Kind::ClockGate { .. } => return gate_input_plan(kind, start, slot),
        Kind::Flop { .. } | Kind::Latch { .. } => return storage_input_plan(kind, start, slot),
        _ => {}
    }
    let Kind::FlopClear { clock, data, clear, .. } = kind else { return None };
    let at = |k: f64| start + k * slot;
    let waves = vec![
        Wave::new(clear, false).to(release(start), true, Ramp::Side).to(at(4.0), false, Ramp::Measured).to(at(5.0), true, Ramp::Measured),
        Wave::new(clock, false).to(at(0.0), true, Ramp::Measured).to(at(1.0), false, Ramp::Measured),
        Wave::new(data, false).to(at(2.0), true, Ramp::Measured).to(at(3.0), false, Ramp::Measured),
    ];
    let windows = vec![
        (format!("{clock}_rise"), at(0.0)),
        (format!("{clock}_fall"), at(1.0)),
        (format!("{data}_rise"), at(2.0)),
        (format!("{data}_fall"), at(3.0)),
        (format!("{clear}_fall"), at(4.0)),
        (format!("{clear}_rise"), at(5.0)),
    ];
    Some((waves, windows))
}

// The clock or GATE toggles with D low, then D toggles with the clock low or the latch shut, so Q stays low.
// A flop without clear is loaded with that zero by a clock pulse ahead of the first window, and a latch that starts open holds it.
fn storage_input_plan(kind: &Kind, start: f64, slot: f64) -> Option<(Vec<Wave>, Vec<(String, f64)>)> {
    let at = |k: f64| start + k * slot;
    let (clock, data, opening) = match kind {
        Kind::Flop { clock, data, .. } => (clock, data, Wave::new(clock, false).toggled(&[0.1 * start, 0.35 * start])),
        Kind::Latch { enable, data, .. } => (enable, data, Wave::new(enable, true).to(latch_close(start), false, Ramp::Side)),
        _ => return None,
    };
    let waves = vec![
        opening.to(at(0.0), true, Ramp::Measured).to(at(1.0), false, Ramp::Measured),
        Wave::new(data, false).to(at(2.0), true, Ramp::Measured).to(at(3.0), false, Ramp::Measured),
    ];
    let windows = vec![
        (format!("{clock}_rise"), at(0.0)),
        (format!("{clock}_fall"), at(1.0)),
        (format!("{data}_rise"), at(2.0)),
        (format!("{data}_fall"), at(3.0)),
    ];
    Some((waves, windows))
}

// with every enable low the clock edges leave the latch at zero, and the enables toggle while the clock is low
fn gate_input_plan(kind: &Kind, start: f64, slot: f64) -> Option<(Vec<Wave>, Vec<(String, f64)>)> {
    let Kind::ClockGate { clock, enable, test, .. } = kind else { return None };
    let at = |k: f64| start + k * slot;
    let mut waves = Vec::new();
    let mut windows = Vec::new();
    for (index, pin) in std::iter::once(clock).chain([enable]).chain(test.as_ref()).enumerate() {
        let rise = 2.0 * index as f64;
        waves.push(Wave::new(pin, false).to(at(rise), true, Ramp::Measured).to(at(rise + 1.0), false, Ramp::Measured));
        windows.push((format!("{pin}_rise"), at(rise)));
        windows.push((format!("{pin}_fall"), at(rise + 1.0)));
    }
    Some((waves, windows))
}

// output swing, then two charges per edge
pub fn input_measure_names(edges: &[(String, f64)]) -> Vec<String> {
    let mut names = vec!["output_swing_during_inputs".to_string()];
    for (edge, _) in edges {
        names.push(format!("{edge}_supply_charge"));
        names.push(format!("{edge}_bias_charge"));
    }
    names
}

pub struct InputPlan {
    pub params: Params,
    pub pins: Vec<String>,
    pub edges: Vec<(String, f64)>,
    pub slot: f64,
    pub output: String,
}

impl<'a> Job<'a> {
    pub fn input_power(&self, slews: &[f64], leakage: f64) -> Result<(Vec<(String, InternalPower)>, Option<Usage>)> {
        let Some(InputPlan { params, pins, edges, slot, output }) = self.input_power_params(slews)? else { return Ok((Vec::new(), None)) };
        let run = self.simulate_template("input_power.sp", "input_power", &params)?;
        let names = input_measure_names(&edges);
        let name_refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let points = run.points(&name_refs, slews.len())?;
        let vdd = self.corner.vdd;
        for (point, slew) in points.iter().zip(slews) {
            held_low(point["output_swing_during_inputs"], vdd, self.config.grid.input_swing_pct)
                .with_context(|| format!("{}: {output} at slew {slew:e} s", run.shown()))?;
        }

        let mut found = Vec::new();
        for pin in pins {
            let column = |edge: &str| -> Table {
                let values = points
                    .iter()
                    .map(|point| {
                        vec![internal_energy(
                            point[&format!("{pin}_{edge}_supply_charge")],
                            point[&format!("{pin}_{edge}_bias_charge")],
                            vdd,
                            leakage,
                            slot,
                            0.0,
                        )]
                    })
                    .collect();
                Table { index_1: slews.to_vec(), index_2: Vec::new(), values }
            };
            found.push((pin.clone(), InternalPower { related_pin: None, rise_power: Some(column("rise")), fall_power: Some(column("fall")) }));
        }
        Ok((found, Some(run.usage)))
    }

    pub fn input_power_params(&self, slews: &[f64]) -> Result<Option<InputPlan>> {
        let slot = self.slot(slews.iter().copied().fold(0.0, f64::max), self.config.grid.settle_ns * 1e-9);
        let Some((waves, edges)) = input_plan(&self.kind, START, slot) else { return Ok(None) };
        let output = self.outputs().remove(0);
        let column = |end: f64| times(edges.iter().map(|(_, from)| from + end));
        let mut params = self.common_params();
        params.insert("reltol".into(), CHARGE_RELTOL.into());
        params.insert("chgtol".into(), charge_chgtol(&self.kind).into());
        params.insert("sources".into(), self.sources(&waves));
        params.insert("output".into(), output.clone());
        params.insert("load".into(), format!("{:e}", self.config.grid.load_min_ff * 1e-15));
        params.insert("slews".into(), list(slews));
        params.insert("edges".into(), edges.iter().map(|(edge, _)| edge.as_str()).collect::<Vec<_>>().join(" "));
        params.insert("edge_starts".into(), column(0.0));
        params.insert("edge_ends".into(), column(slot));
        params.insert("first".into(), format!("{:.6e}", edges[0].1));
        params.insert("tstop".into(), format!("{:.6e}", START + edges.len() as f64 * slot));
        let pins = waves.iter().map(|wave| wave.node.clone()).collect();
        Ok(Some(InputPlan { params, pins, edges, slot, output }))
    }
}

impl<'a> Job<'a> {
    // fine solver second method
    pub fn check_energy(&self, slew: f64, load: f64) -> Result<(Vec<Check>, Vec<Usage>)> {
        let plan = self.timed_plans().into_iter().next().context("cell has no arc")?;
        let settle = self.config.grid.settle_ns * 1e-9;
        let coarse = self.arc_deck_with(&plan, &[slew], &[load], settle, TABLE_SOLVER)?;
        let fine = self.arc_deck_with(&plan, &[slew], &[load], settle, FINE_SOLVER)?;
        if fine.text == coarse.text {
            bail!("{}: the fine energy deck renders as the coarse one, so the template takes no solver parameters", plan.template);
        }
        let mut usage = Vec::new();
        let mut energies = Vec::new();
        for (name, deck) in [("coarse", coarse), ("fine", fine)] {
            let run = self.simulate(&format!("check_energy_{name}"), &deck)?;
            let points = run.points(&plan.measures, 1)?;
            usage.push(run.usage);
            energies.push(output_power(&plan, &[slew], &[load], &points, self.corner.vdd, 0.0)?);
        }

        let mut found = Vec::new();
        for (edge, rising) in [("rise", true), ("fall", false)] {
            let value = |power: &InternalPower| {
                let table = if rising { &power.rise_power } else { &power.fall_power };
                table.as_ref().map(|table| table.values[0][0])
            };
            let (Some(product), Some(second)) = (value(&energies[0]), value(&energies[1])) else { continue };
            found.push(Check {
                name: format!("{} {} {edge}_power at slew {slew:e} s, load {load:e} F", self.cell.name, plan.name),
                product,
                second,
                unit: "J".into(),
                bound_pct: self.config.check.energy_pct,
                method: "supply charge at the 50 ps print step against a 1 ps step with reltol 1e-5".into(),
            });
        }
        Ok((found, usage))
    }
}

// Q held low
pub fn held_low(swing: f64, vdd: f64, swing_pct: f64) -> Result<()> {
    if !(swing <= swing_pct / 100.0 * vdd) {
        bail!("left its low rail, reaching {swing:.3} V while the inputs toggled");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::testing::{bare_job, buffer, flop, gate, kit_build, latch, needs_each, paired_flop, plain_flop, scan_gate};
    use crate::config::Config;

    #[test]
    fn internal_energy_removes_leakage_and_the_charged_load() {
        // 1 pC from a 1.8 V supply is 1.8 pJ, of which a 0.5 pF load charged to 1.8 V takes 1.62 pJ
        let energy = internal_energy(-1e-12, 0.0, 1.8, 1e-9, 10e-9, 0.5e-12);
        assert!((energy - (1.8e-12 - 1e-17 - 1.62e-12)).abs() < 1e-20, "{energy:e}");
        let falling = internal_energy(-1e-12, -1e-15, 1.8, 0.0, 10e-9, 0.0);
        assert!((falling - 1.8018e-12).abs() < 1e-20, "{falling:e}");
    }

    // supply charges of one grid point, by window
    fn charges(rise: f64, fall: f64) -> Point {
        [("rise_supply_charge", rise), ("rise_bias_charge", -1e-17), ("fall_supply_charge", fall), ("fall_bias_charge", -1e-17)]
            .into_iter()
            .map(|(name, value)| (name.to_string(), value))
            .collect()
    }

    #[test]
    fn paired_outputs_count_each_event_once() {
        let (vdd, leakage, load) = (1.8, 2e-11, 1e-15);
        let plans = crate::characterise::cells::arcs(&paired_flop(), 1e-9, 1e-8);
        let slot = plans[0].windows[0].1 - plans[0].windows[0].0;
        let event = |charge: f64| internal_energy(charge, -1e-17, vdd, leakage, slot, load);

        // Q rising is Q_N falling, so the Q deck's first window and the Q_N deck's second see one kind of event
        let (q_rises, q_falls) = (-3.1e-14, -2.9e-14);
        let q = output_power(&plans[0], &[5e-12], &[load], &[charges(q_rises, q_falls)], vdd, leakage).unwrap();
        let q_n = output_power(&plans[1], &[5e-12], &[load], &[charges(q_falls, q_rises)], vdd, leakage).unwrap();
        let value = |table: &Option<Table>| table.as_ref().unwrap().values[0][0];
        let rising = value(&q.rise_power) + value(&q_n.fall_power);
        let falling = value(&q.fall_power) + value(&q_n.rise_power);
        assert!((rising - event(q_rises)).abs() < 1e-21, "{rising:e} against {:e}", event(q_rises));
        assert!((falling - event(q_falls)).abs() < 1e-21, "{falling:e} against {:e}", event(q_falls));
        assert_eq!(q_n.related_pin.as_deref(), Some("CLK"));

        // a single output keeps the whole event, and charges its load only when it rises
        let plain = &crate::characterise::cells::arcs(&plain_flop(), 1e-9, 1e-8)[0];
        let alone = output_power(plain, &[5e-12], &[load], &[charges(q_rises, q_falls)], vdd, leakage).unwrap();
        assert_eq!(value(&alone.rise_power), event(q_rises));
        assert_eq!(value(&alone.fall_power), internal_energy(q_falls, -1e-17, vdd, leakage, slot, 0.0));
    }

    #[test]
    fn inputs_toggle_with_the_output_held() {
        let (waves, windows) = input_plan(&flop(), 1e-9, 1e-8).unwrap();
        let level = |pin: &str, time: f64| waves.iter().find(|wave| wave.node == pin).unwrap().level_at(time);
        for (edge, from) in &windows {
            let pin = edge.rsplit_once('_').unwrap().0;
            let others: Vec<&str> = ["CLK", "D", "RESET_B"].into_iter().filter(|other| *other != pin).collect();
            for other in others {
                assert_eq!(level(other, *from - 1e-12), level(other, *from + 1e-9 + 1e-12), "{other} moves in {edge}");
            }
            if pin == "CLK" {
                assert!(!level("D", *from), "a clock edge with D high would load a one");
            }
            if pin == "D" {
                assert!(!level("CLK", *from), "D must toggle with the master open and the slave holding");
            }
        }
        assert!(input_plan(&buffer(), 1e-9, 1e-8).is_none());
    }

    // Q is loaded low ahead of the first window and never sees D high at a clock edge or through the open latch
    #[test]
    fn flop_and_latch_inputs_toggle_with_q_held_low() {
        let (start, slot) = (1e-9, 1e-8);
        for (kind, clock) in [(plain_flop(), "CLK"), (latch(), "GATE")] {
            let (waves, windows) = input_plan(&kind, start, slot).unwrap();
            let wave = |pin: &str| waves.iter().find(|wave| wave.node == pin).unwrap();
            let names: Vec<&str> = windows.iter().map(|(edge, _)| edge.as_str()).collect();
            assert_eq!(names, [format!("{clock}_rise"), format!("{clock}_fall"), "D_rise".into(), "D_fall".into()]);
            let (clock_wave, data) = (wave(clock), wave("D"));
            assert!(clock_wave.edges.iter().all(|edge| !data.level_at(edge.0)), "{clock} moves with D high");
            assert!(data.edges.iter().all(|edge| !clock_wave.level_at(edge.0)), "D moves with {clock} high");
            let before: Vec<&(f64, bool, Ramp)> = clock_wave.edges.iter().filter(|edge| edge.0 < start).collect();
            assert!(!before.is_empty() && !clock_wave.level_at(start - 1e-12), "{clock} must load Q low before the first window");
            assert!(before.iter().all(|edge| edge.2 == Ramp::Side));
        }
        assert!(wave_starts_high(&latch()) && !wave_starts_high(&plain_flop()));
    }

    fn wave_starts_high(kind: &Kind) -> bool {
        input_plan(kind, 1e-9, 1e-8).unwrap().0[0].high
    }

    // no edge may open the latch to a one while CLK is high, which would pulse GCLK
    #[test]
    fn clock_gate_inputs_toggle_with_gclk_held_low() {
        for kind in [gate(), scan_gate()] {
            let (waves, windows) = input_plan(&kind, 1e-9, 1e-8).unwrap();
            let level = |pin: &str, time: f64| waves.iter().find(|wave| wave.node == pin).unwrap().level_at(time);
            let pins: Vec<&str> = waves.iter().map(|wave| wave.node.as_str()).collect();
            assert_eq!(windows.len(), 2 * pins.len());
            for (edge, from) in &windows {
                let pin = edge.rsplit_once('_').unwrap().0;
                for other in pins.iter().filter(|other| **other != pin) {
                    assert!(!level(other, *from - 1e-12) && !level(other, *from + 1e-9 + 1e-12), "{other} is high or moves in {edge}");
                }
            }
            let names: Vec<&str> = windows.iter().map(|(edge, _)| edge.as_str()).collect();
            assert_eq!(names[..4], ["CLK_rise", "CLK_fall", "GATE_rise", "GATE_fall"]);
        }
    }

    #[test]
    fn input_deck_lists_each_edge_and_its_window() {
        let config = Config::default();
        let slews = crate::characterise::grid::geometric(5e-12, 1.5e-9, 8).unwrap();
        let plan = bare_job(&config, flop()).input_power_params(&slews).unwrap().unwrap();
        let params = &plan.params;
        assert_eq!(plan.pins, ["RESET_B", "CLK", "D"]);
        assert_eq!(plan.output, "Q");
        assert_eq!(params["edges"], "CLK_rise CLK_fall D_rise D_fall RESET_B_fall RESET_B_rise");
        assert_eq!(params["edge_starts"], "1.000000e-9 9.500000e-9 1.800000e-8 2.650000e-8 3.500000e-8 4.350000e-8");
        assert_eq!(params["edge_ends"], "9.500000e-9 1.800000e-8 2.650000e-8 3.500000e-8 4.350000e-8 5.200000e-8");
        assert_eq!(params["slews"], "5e-12 1.129e-11 2.551e-11 5.762e-11 1.302e-10 2.94e-10 6.641e-10 1.5e-9");
        assert_eq!((params["first"].as_str(), params["tstop"].as_str(), params["reltol"].as_str()), ("1.000000e-9", "5.200000e-8", "1e-4"));
        let keys = ["edges", "edge_starts", "edge_ends", "slews", "first", "output", "load", "reltol", "chgtol", "tstep", "tstop", "sources"];
        let text = needs_each("input_power.sp", params, &keys);
        assert!(text.contains("  foreach edge CLK_rise CLK_fall D_rise D_fall RESET_B_fall RESET_B_rise\n"), "{text}");
        assert!(text.contains("reltol=1e-4 chgtol=1e-18"), "{text}");

        let names = input_measure_names(&plan.edges);
        assert_eq!(names.len(), 13);
        assert_eq!(names[..3], ["output_swing_during_inputs", "CLK_rise_supply_charge", "CLK_rise_bias_charge"]);
        assert_eq!(names[12], "RESET_B_rise_bias_charge");
        assert!(bare_job(&config, buffer()).input_power_params(&slews).unwrap().is_none());
    }

    #[test]
    fn output_held_low_up_to_its_swing_limit() {
        assert!(held_low(0.179, 1.8, 10.0).is_ok());
        assert!(held_low(-0.5, 1.8, 10.0).is_ok());
        let error = held_low(0.181, 1.8, 10.0).unwrap_err();
        assert!(error.to_string().contains("left its low rail, reaching 0.181 V"), "{error}");
        assert!(held_low(0.181, 1.8, 10.1).is_ok());
        assert!(held_low(f64::NAN, 1.8, 10.0).is_err());
    }

    // input power deck in ngspice
    #[test]
    fn input_power_deck_runs_in_ngspice() {
        let config = kit_build("input-power");
        let flop = Job::new(&config, "sky130_fd_sc_hd__dfrtp_4", "tt", &config.build_dir().join("run")).unwrap();
        let (inputs, _) = flop.input_power(&[5e-12, 1.5e-9], 0.0).unwrap();
        assert_eq!(inputs.iter().map(|(pin, _)| pin.as_str()).collect::<Vec<_>>(), ["RESET_B", "CLK", "D"]);
        for (pin, power) in &inputs {
            for table in [&power.rise_power, &power.fall_power] {
                let values = &table.as_ref().unwrap().values;
                assert_eq!(values.len(), 2, "{pin}");
                assert!(values.iter().all(|row| row[0].is_finite() && row[0] != 0.0), "{pin}: {values:?}");
            }
        }
        let _ = std::fs::remove_dir_all(config.build_dir());
    }
}
