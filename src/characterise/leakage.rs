use super::cells::Kind;
use super::job::{charge_chgtol, times, Job, CHARGE_RELTOL};
use super::second::Check;
use super::stimulus::{rail, Ramp, Wave};
use crate::model::Leakage;
use crate::spice::measure::Point;
use crate::spice::runner::Usage;
use crate::spice::template::Params;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub struct State {
    pub levels: Vec<(String, bool)>,
    pub output: (String, bool),
}

impl State {
    // log marker, RESET_B1_CLK0_D1_Q0 for example
    pub fn name(&self) -> String {
        let mut parts: Vec<String> = self.levels.iter().map(|(pin, high)| format!("{pin}{}", u8::from(*high))).collect();
        parts.push(format!("{}{}", self.output.0, u8::from(self.output.1)));
        parts.join("_")
    }

    pub fn when(&self) -> String {
        let mut terms: Vec<String> = self.levels.iter().map(|(pin, high)| format!("{}{pin}", if *high { "" } else { "!" })).collect();
        if !self.levels.iter().any(|(pin, _)| *pin == self.output.0) && matches!(self.output.0.as_str(), "Q" | "GCLK") {
            terms.push(format!("{}{}", if self.output.1 { "" } else { "!" }, self.output.0));
        }
        terms.join("&")
    }
}

// reachable states, none with a cleared one
pub fn states(kind: &Kind) -> Vec<State> {
    match kind {
        Kind::Buffer { input, output } => {
            [true, false].iter().map(|&high| State { levels: vec![(input.clone(), high)], output: (output.clone(), high) }).collect()
        }
        Kind::FlopClear { clock, data, clear, output } => {
            let mut found = Vec::new();
            for released in [true, false] {
                for clock_high in [true, false] {
                    for data_high in [true, false] {
                        for q in [true, false] {
                            if !released && q {
                                continue;
                            }
                            found.push(State {
                                levels: vec![(clear.clone(), released), (clock.clone(), clock_high), (data.clone(), data_high)],
                                output: (output.clone(), q),
                            });
                        }
                    }
                }
            }
            found
        }
        Kind::Flop { clock, data, output, .. } => {
            let mut found = Vec::new();
            for clock_high in [true, false] {
                for data_high in [true, false] {
                    for q in [true, false] {
                        found.push(State { levels: vec![(clock.clone(), clock_high), (data.clone(), data_high)], output: (output.clone(), q) });
                    }
                }
            }
            found
        }
        // an open latch shows D
        Kind::Latch { enable, data, output } => {
            let mut found = Vec::new();
            for open in [true, false] {
                for data_high in [true, false] {
                    let held: &[bool] = if open { &[data_high] } else { &[true, false] };
                    for &q in held {
                        found.push(State { levels: vec![(data.clone(), data_high), (enable.clone(), open)], output: (output.clone(), q) });
                    }
                }
            }
            found
        }
        Kind::ClockGate { .. } => gate_states(kind),
    }
}

// GCLK shows the latch while CLK is high, and the latch follows the enables while it is low
fn gate_states(kind: &Kind) -> Vec<State> {
    let Kind::ClockGate { clock, enable, test, output } = kind else { return Vec::new() };
    let enables: Vec<&String> = std::iter::once(enable).chain(test.as_ref()).collect();
    let mut found = Vec::new();
    for clock_high in [true, false] {
        for code in (0..1usize << enables.len()).rev() {
            let mut levels = vec![(clock.clone(), clock_high)];
            levels.extend(enables.iter().enumerate().map(|(index, pin)| ((*pin).clone(), (code >> (enables.len() - 1 - index)) & 1 == 1)));
            let latched: &[bool] = if clock_high { &[true, false] } else { &[false] };
            for &high in latched {
                found.push(State { levels: levels.clone(), output: (output.clone(), high) });
            }
        }
    }
    found
}

// side edges from state to state
pub fn program(kind: &Kind, states: &[State], start: f64, step: f64, settle: f64, window: f64) -> Result<(Vec<Wave>, Vec<(f64, f64)>)> {
    let inputs: Vec<String> = match kind {
        Kind::Buffer { input, .. } => vec![input.clone()],
        Kind::FlopClear { clock, data, clear, .. } => vec![clear.clone(), clock.clone(), data.clone()],
        Kind::ClockGate { clock, enable, test, .. } => std::iter::once(clock).chain([enable]).chain(test.as_ref()).cloned().collect(),
        Kind::Flop { clock, data, .. } => vec![clock.clone(), data.clone()],
        Kind::Latch { enable, data, .. } => vec![data.clone(), enable.clone()],
    };
    let mut waves: BTreeMap<String, Wave> = inputs.iter().map(|pin| (pin.clone(), Wave::new(pin, false))).collect();
    let mut level: BTreeMap<String, bool> = inputs.iter().map(|pin| (pin.clone(), false)).collect();
    let mut now = start;
    let mut windows = Vec::new();
    let set = |pin: &str, high: bool, now: &mut f64, waves: &mut BTreeMap<String, Wave>, level: &mut BTreeMap<String, bool>| {
        if level[pin] != high {
            let wave = waves.get_mut(pin).unwrap();
            *wave = wave.clone().to(*now, high, Ramp::Side);
            level.insert(pin.to_string(), high);
            *now += step;
        }
    };
    for state in states {
        let target: BTreeMap<&str, bool> = state.levels.iter().map(|(pin, high)| (pin.as_str(), *high)).collect();
        match kind {
            Kind::Buffer { input, .. } => set(input, target[input.as_str()], &mut now, &mut waves, &mut level),
            Kind::FlopClear { clock, data, clear, .. } => {
                let (clock, data, clear) = (clock.as_str(), data.as_str(), clear.as_str());
                if state.output.1 {
                    // load a one on a rising clock edge
                    set(clear, true, &mut now, &mut waves, &mut level);
                    set(data, true, &mut now, &mut waves, &mut level);
                    set(clock, false, &mut now, &mut waves, &mut level);
                    set(clock, true, &mut now, &mut waves, &mut level);
                } else {
                    // clear, then keep a zero in both latches
                    set(clear, false, &mut now, &mut waves, &mut level);
                    set(data, false, &mut now, &mut waves, &mut level);
                    if target[clear] {
                        set(clear, true, &mut now, &mut waves, &mut level);
                    }
                }
                if !target[clear] {
                    set(clear, false, &mut now, &mut waves, &mut level);
                }
                set(clock, target[clock], &mut now, &mut waves, &mut level);
                set(data, target[data], &mut now, &mut waves, &mut level);
            }
            Kind::Flop { clock, data, .. } => {
                // load Q on a rising clock edge
                set(data, state.output.1, &mut now, &mut waves, &mut level);
                set(clock, false, &mut now, &mut waves, &mut level);
                set(clock, true, &mut now, &mut waves, &mut level);
                set(clock, target[clock.as_str()], &mut now, &mut waves, &mut level);
                set(data, target[data.as_str()], &mut now, &mut waves, &mut level);
            }
            Kind::Latch { enable, data, .. } => {
                set(enable, true, &mut now, &mut waves, &mut level);
                set(data, state.output.1, &mut now, &mut waves, &mut level);
                set(enable, target[enable.as_str()], &mut now, &mut waves, &mut level);
                set(data, target[data.as_str()], &mut now, &mut waves, &mut level);
            }
            Kind::ClockGate { clock, enable, test, .. } => {
                let enables: Vec<&str> = std::iter::once(enable.as_str()).chain(test.as_deref()).collect();
                set(clock, false, &mut now, &mut waves, &mut level);
                if target[clock.as_str()] {
                    // the open latch takes the state's GCLK level, then closes on the rising clock
                    set(enable, state.output.1, &mut now, &mut waves, &mut level);
                    for other in &enables[1..] {
                        set(other, false, &mut now, &mut waves, &mut level);
                    }
                    set(clock, true, &mut now, &mut waves, &mut level);
                }
                for pin in &enables {
                    set(pin, target[pin], &mut now, &mut waves, &mut level);
                }
            }
        }
        windows.push((now + settle, now + settle + window));
        now += settle + window + step;
    }
    if windows.is_empty() {
        bail!("no leakage state to program");
    }
    Ok((waves.into_values().collect(), windows))
}

impl<'a> Job<'a> {
    pub fn leakage(&self) -> Result<(Vec<Leakage>, f64, Usage)> {
        let states = states(&self.kind);
        let (powers, levels, usage) = self.leakage_held(&states, "leakage")?;
        let mut found = Vec::new();
        for ((state, power), level) in states.iter().zip(powers).zip(levels) {
            found.push(held_state(&self.cell.name, state, power, level, self.corner.vdd, self.config.grid.leakage_level_pct)?);
        }
        let mean = found.iter().map(|leak| leak.value).sum::<f64>() / found.len() as f64;
        Ok((found, mean, usage))
    }

    pub fn leakage_held(&self, states: &[State], name: &str) -> Result<(Vec<f64>, Vec<f64>, Usage)> {
        let run = self.simulate_template("leakage.sp", name, &self.leakage_held_params(states)?)?;
        let names = measure_names(states);
        let name_refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let points = run.points(&name_refs, states.len())?;
        let shown = run.shown();
        let vdd = self.corner.vdd;
        let mut powers = Vec::new();
        let mut levels = Vec::new();
        for (state, point) in states.iter().zip(&points) {
            powers.push(state_power(state, point, vdd).with_context(|| format!("{shown}: state {}", state.when()))?);
            levels.push(point["output_level"]);
        }
        Ok((powers, levels, run.usage))
    }

    pub fn leakage_held_params(&self, states: &[State]) -> Result<Params> {
        let grid = &self.config.grid;
        let hold = grid.leakage_settle_ns * 1e-9;
        let window = grid.leakage_window_ns * 1e-9;

        // edges as slow as the hold allows, because a 50 ps edge after a 10 ms step stalls the time step
        let step = hold / 1000.0;
        let (waves, windows) = program(&self.kind, states, step, step, hold, window)?;
        let output = self.outputs().remove(0);
        if let Some(other) = states.iter().find(|state| state.output.0 != output) {
            bail!("{}: state {} names output {}", self.cell.name, other.when(), other.output.0);
        }
        let column = |pick: fn(&(f64, f64)) -> f64| times(windows.iter().map(pick));
        let mut params = self.common_params();
        params.insert("reltol".into(), CHARGE_RELTOL.into());
        params.insert("chgtol".into(), charge_chgtol(&self.kind).into());
        params.insert("sources".into(), waves.iter().map(|wave| wave.source(step / 10.0, step / 10.0)).collect::<Vec<_>>().join("\n"));
        params.insert("output".into(), output);
        params.insert("states".into(), states.iter().map(State::name).collect::<Vec<_>>().join(" "));
        params.insert("input_sources".into(), input_sources(states).join(" "));
        params.insert("window_starts".into(), column(|window| window.0));
        params.insert("window_ends".into(), column(|window| window.1));
        params.insert("tstep".into(), format!("{:.6e}", window / 10.0));
        params.insert("tstop".into(), format!("{:.6e}", windows.last().context("no state")?.1 + step));
        Ok(params)
    }

    // operating point, combinational states only
    pub fn leakage_operating_point(&self, state: &State) -> Result<(f64, Usage)> {
        let run = self.simulate_template("leakage_op.sp", "leakage_op", &self.leakage_operating_point_params(state)?)?;
        let mut names = measure_names(std::slice::from_ref(state));
        names.retain(|name| name != "output_level");
        let name_refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let point = run.points(&name_refs, 1)?.remove(0);
        Ok((state_power(state, &point, self.corner.vdd).with_context(|| run.shown())?, run.usage))
    }

    pub fn leakage_operating_point_params(&self, state: &State) -> Result<Params> {
        if !matches!(self.kind, Kind::Buffer { .. }) {
            bail!("{}: the operating point holds a state only where the inputs decide it", self.cell.name);
        }
        let sources: Vec<String> = state.levels.iter().map(|(pin, high)| format!("v{pin} {pin} 0 {}", rail(*high))).collect();
        let mut params = self.common_params();
        params.insert("sources".into(), sources.join("\n"));
        params.insert("state".into(), state.name());
        params.insert("input_sources".into(), input_sources(std::slice::from_ref(state)).join(" "));
        Ok(params)
    }

    // held transient against operating point
    pub fn check_leakage(&self, state_index: usize) -> Result<(Check, Vec<Usage>)> {
        let (leakage, _, used) = self.leakage()?;
        let states = states(&self.kind);
        let state = states.get(state_index).context("no such leakage state")?;
        let (second, operating_point_used) = self.leakage_operating_point(state)?;
        let check = Check {
            name: format!("{} leakage when {}", self.cell.name, state.when()),
            product: leakage[state_index].value,
            second,
            unit: "W".into(),
            bound_pct: self.config.check.leakage_pct,
            method: "transient average at the end of a held state against the operating point".into(),
        };
        Ok((check, vec![used, operating_point_used]))
    }
}

// state reached and drawing power
pub fn held_state(cell: &str, state: &State, power: f64, level: f64, vdd: f64, level_pct: f64) -> Result<Leakage> {
    let expected = if state.output.1 { vdd } else { 0.0 };
    if (level - expected).abs() > level_pct / 100.0 * vdd {
        bail!("{cell}: state {} was not reached, {} is at {level:.3} V", state.when(), state.output.0);
    }
    if !(power.is_finite() && power > 0.0) {
        bail!("{cell}: state {} draws {power:e} W, not a leakage", state.when());
    }
    Ok(Leakage { when: state.when(), value: power })
}

// input sources, measured after vpwr and vpb
pub fn input_sources(states: &[State]) -> Vec<String> {
    states.first().map(|state| state.levels.iter().map(|(pin, _)| format!("v{pin}")).collect()).unwrap_or_default()
}

// measure names of a held point
pub fn measure_names(states: &[State]) -> Vec<String> {
    let mut names = vec!["vpwr_current".to_string(), "vpb_current".to_string()];
    names.extend(input_sources(states).iter().map(|source| format!("{source}_current")));
    names.push("output_level".into());
    names
}

// supplies and inputs held at vdd
pub fn state_power(state: &State, point: &Point, vdd: f64) -> Result<f64> {
    let current = |name: String| point.get(&name).copied().with_context(|| format!("{name} missing"));
    let mut power = -vdd * (current("vpwr_current".into())? + current("vpb_current".into())?);
    for (pin, high) in &state.levels {
        if *high {
            power -= vdd * current(format!("v{pin}_current"))?;
        }
    }
    Ok(power)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::testing::{bare_job, buffer, flop, gate, kit_build, latch, needs_each, paired_flop, plain_flop, scan_gate};
    use crate::config::Config;

    #[test]
    fn state_power_counts_every_source_at_its_level() {
        let state = State { levels: vec![("A".into(), true), ("B".into(), false)], output: ("X".into(), true) };
        let point: Point = [("vpwr_current", -10e-12), ("vpb_current", -1e-12), ("vA_current", -2e-12), ("vB_current", 5e-12)]
            .into_iter()
            .map(|(name, value)| (name.to_string(), value))
            .collect();
        let power = state_power(&state, &point, 2.0).unwrap();
        assert!((power - 26e-12).abs() < 1e-24, "{power:e}");
        let mut missing = point.clone();
        missing.remove("vA_current");
        assert!(state_power(&state, &missing, 2.0).is_err());
    }

    #[test]
    fn flop_has_twelve_states_and_no_cleared_one() {
        let found = states(&flop());
        assert_eq!(found.len(), 12);
        assert!(found.iter().all(|state| state.levels[0].1 || !state.output.1));
        assert_eq!(found[0].when(), "RESET_B&CLK&D&Q");
        assert_eq!(found[found.len() - 1].when(), "!RESET_B&!CLK&!D&!Q");
    }

    // a behavioural flop run over the programmed edges must sit in each state in its window
    #[test]
    fn program_reaches_every_state() {
        let found = states(&flop());
        let (waves, windows) = program(&flop(), &found, 1e-9, 1e-9, 5e-9, 5e-9).unwrap();
        let wave = |pin: &str| waves.iter().find(|wave| wave.node == pin).unwrap();
        let mut events: Vec<f64> = waves.iter().flat_map(|wave| wave.edges.iter().map(|edge| edge.0)).collect();
        events.sort_by(|a, b| a.total_cmp(b));
        events.dedup();
        for &time in &events {
            for ((from, to), state) in windows.iter().zip(&found) {
                assert!(time <= *from || time >= *to, "an edge at {time:e} falls in the window of {}", state.when());
            }
        }
        for ((_, to), state) in windows.iter().zip(&found) {
            let mut q_at = false;
            let mut last_clock = false;
            for &time in events.iter().filter(|t| **t <= *to) {
                let now_clock = wave("CLK").level_at(time);
                if !wave("RESET_B").level_at(time) {
                    q_at = false;
                } else if now_clock && !last_clock {
                    q_at = wave("D").level_at(time);
                }
                last_clock = now_clock;
            }
            for (pin, high) in &state.levels {
                assert_eq!(wave(pin).level_at(*to), *high, "{} in {}", pin, state.when());
            }
            assert_eq!(q_at, state.output.1, "Q in {}", state.when());
        }
    }

    #[test]
    fn clock_gates_have_every_reachable_state_once() {
        let plain: Vec<String> = states(&gate()).iter().map(State::when).collect();
        assert_eq!(plain, ["CLK&GATE&GCLK", "CLK&GATE&!GCLK", "CLK&!GATE&GCLK", "CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "!CLK&!GATE&!GCLK"]);
        let scan = states(&scan_gate());
        assert_eq!(scan.len(), 12);
        assert_eq!(scan[0].name(), "CLK1_GATE1_SCE1_GCLK1");
        assert_eq!(scan[11].when(), "!CLK&!GATE&!SCE&!GCLK");
        let mut names: Vec<String> = scan.iter().map(State::name).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), 12);
        assert!(scan.iter().all(|state| state.levels[0].1 || !state.output.1), "GCLK is low while CLK is low");
    }

    // a behavioural clock gate run over the programmed edges must sit in each state in its window
    #[test]
    fn program_reaches_every_clock_gate_state() {
        for kind in [gate(), scan_gate()] {
            let found = states(&kind);
            let (waves, windows) = program(&kind, &found, 1e-9, 1e-9, 5e-9, 5e-9).unwrap();
            let level = |pin: &str, time: f64| waves.iter().find(|wave| wave.node == pin).is_some_and(|wave| wave.level_at(time));
            let mut events: Vec<f64> = waves.iter().flat_map(|wave| wave.edges.iter().map(|edge| edge.0)).collect();
            events.sort_by(|a, b| a.total_cmp(b));
            events.dedup();
            for ((from, to), state) in windows.iter().zip(&found) {
                assert!(events.iter().all(|time| time <= from || time >= to), "an edge falls in the window of {}", state.when());
                let mut latched = false;
                for &time in events.iter().filter(|time| **time <= *to) {
                    if !level("CLK", time) {
                        latched = level("GATE", time) || level("SCE", time);
                    }
                }
                for (pin, high) in &state.levels {
                    assert_eq!(level(pin, *to), *high, "{pin} in {}", state.when());
                }
                assert_eq!(level("CLK", *to) && latched, state.output.1, "GCLK in {}", state.when());
            }
        }
    }

    #[test]
    fn flops_without_clear_and_the_latch_have_every_state_once() {
        let flop: Vec<String> = states(&plain_flop()).iter().map(State::when).collect();
        assert_eq!(flop.len(), 8);
        assert_eq!((flop[0].as_str(), flop[7].as_str()), ("CLK&D&Q", "!CLK&!D&!Q"));
        assert_eq!(states(&paired_flop()), states(&plain_flop()));
        let open: Vec<String> = states(&latch()).iter().map(State::when).collect();
        assert_eq!(open, ["D&GATE&Q", "!D&GATE&!Q", "D&!GATE&Q", "D&!GATE&!Q", "!D&!GATE&Q", "!D&!GATE&!Q"]);
    }

    // behavioural models run over the programmed edges must sit in each state in its window
    #[test]
    fn program_reaches_every_flop_and_latch_state() {
        for kind in [plain_flop(), latch()] {
            let found = states(&kind);
            let (waves, windows) = program(&kind, &found, 1e-9, 1e-9, 5e-9, 5e-9).unwrap();
            let level = |pin: &str, time: f64| waves.iter().find(|wave| wave.node == pin).unwrap().level_at(time);
            let mut events: Vec<f64> = waves.iter().flat_map(|wave| wave.edges.iter().map(|edge| edge.0)).collect();
            events.sort_by(|a, b| a.total_cmp(b));
            events.dedup();
            for ((from, to), state) in windows.iter().zip(&found) {
                assert!(events.iter().all(|time| time <= from || time >= to), "an edge falls in the window of {}", state.when());
                let mut q = false;
                let mut last_clock = false;
                for &time in events.iter().filter(|time| **time <= *to) {
                    match kind {
                        Kind::Latch { .. } => {
                            if level("GATE", time) {
                                q = level("D", time);
                            }
                        }
                        _ => {
                            let clock = level("CLK", time);
                            if clock && !last_clock {
                                q = level("D", time);
                            }
                            last_clock = clock;
                        }
                    }
                }
                for (pin, high) in &state.levels {
                    assert_eq!(level(pin, *to), *high, "{pin} in {}", state.when());
                }
                assert_eq!(q, state.output.1, "Q in {}", state.when());
            }
        }
    }

    #[test]
    fn state_names_give_every_level() {
        let found = states(&flop());
        assert_eq!(found[0].name(), "RESET_B1_CLK1_D1_Q1");
        assert_eq!(found[found.len() - 1].name(), "RESET_B0_CLK0_D0_Q0");
        let mut names: Vec<String> = found.iter().map(State::name).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), found.len());
        let names: Vec<String> = states(&buffer()).iter().map(State::name).collect();
        assert_eq!(names, ["A1_X1", "A0_X0"]);
    }

    #[test]
    fn held_deck_lists_each_state_and_its_window() {
        let config = Config::default();
        let job = bare_job(&config, flop());
        let found = states(&flop());
        let params = job.leakage_held_params(&found).unwrap();
        let starts: Vec<&str> = params["window_starts"].split(' ').collect();
        let ends: Vec<&str> = params["window_ends"].split(' ').collect();
        assert_eq!((starts.len(), ends.len(), params["states"].split(' ').count()), (12, 12, 12));
        assert_eq!((starts[0], ends[0]), ("1.004000e-2", "1.104000e-2"));
        assert_eq!((starts[1], ends[1]), ("2.109000e-2", "2.209000e-2"));
        assert_eq!((starts[11], ends[11]), ("1.314400e-1", "1.324400e-1"));
        assert_eq!(params["input_sources"], "vRESET_B vCLK vD");
        assert_eq!(params["output"], "Q");
        assert_eq!((params["tstep"].as_str(), params["tstop"].as_str(), params["reltol"].as_str()), ("1.000000e-4", "1.324500e-1", "1e-4"));
        let keys = ["states", "window_starts", "window_ends", "input_sources", "output", "reltol", "chgtol", "tstep", "tstop", "sources"];
        let text = needs_each("leakage.sp", &params, &keys);
        assert!(text.contains("foreach source vpwr vpb vRESET_B vCLK vD\n"), "{text}");
        assert!(text.contains("reltol=1e-4 abstol=1e-16 chgtol=1e-18"), "{text}");
        assert_eq!(measure_names(&found), ["vpwr_current", "vpb_current", "vRESET_B_current", "vCLK_current", "vD_current", "output_level"]);

        let held = bare_job(&config, buffer()).leakage_held_params(&states(&buffer())).unwrap();
        assert_eq!((held["states"].as_str(), held["input_sources"].as_str()), ("A1_X1 A0_X0", "vA"));
        needs_each("leakage.sp", &held, &keys);
    }

    #[test]
    fn held_deck_needs_a_state_on_the_cell_output() {
        let config = Config::default();
        let mut found = states(&flop());
        found[3].output.0 = "X".into();
        let error = bare_job(&config, flop()).leakage_held_params(&found).unwrap_err();
        assert!(error.to_string().contains("names output X"), "{error}");
        assert!(bare_job(&config, flop()).leakage_held_params(&[]).is_err());
    }

    #[test]
    fn operating_point_deck_holds_the_inputs_of_its_state() {
        let config = Config::default();
        let job = bare_job(&config, buffer());
        let found = states(&buffer());
        let high = job.leakage_operating_point_params(&found[0]).unwrap();
        assert_eq!((high["state"].as_str(), high["input_sources"].as_str(), high["sources"].as_str()), ("A1_X1", "vA", "vA A 0 {vdd}"));
        let low = job.leakage_operating_point_params(&found[1]).unwrap();
        assert_eq!(low["sources"], "vA A 0 0");
        let text = needs_each("leakage_op.sp", &high, &["state", "input_sources", "sources"]);
        assert!(text.contains("foreach source vpwr vpb vA\n"), "{text}");
        let error = bare_job(&config, flop()).leakage_operating_point_params(&states(&flop())[0]).unwrap_err();
        assert!(error.to_string().contains("only where the inputs decide it"), "{error}");
    }

    #[test]
    fn held_state_within_its_level_and_drawing_power() {
        let high = State { levels: vec![("A".into(), true)], output: ("X".into(), true) };
        let low = State { levels: vec![("A".into(), false)], output: ("X".into(), false) };
        assert!(held_state("c", &high, 1e-9, 1.8 - 0.179, 1.8, 10.0).is_ok());
        let error = held_state("c", &high, 1e-9, 1.8 - 0.181, 1.8, 10.0).unwrap_err();
        assert!(error.to_string().contains("c: state A was not reached, X is at 1.619 V"), "{error}");
        assert!(held_state("c", &low, 1e-9, 0.179, 1.8, 10.0).is_ok());
        assert!(held_state("c", &low, 1e-9, 0.181, 1.8, 10.0).is_err());
        assert!(held_state("c", &low, 1e-9, 0.181, 1.8, 10.1).is_ok());
        for power in [0.0, -1e-12, f64::NAN] {
            assert!(held_state("c", &low, power, 0.0, 1.8, 10.0).unwrap_err().to_string().contains("not a leakage"));
        }
    }

    // leakage decks in ngspice
    #[test]
    fn leakage_decks_run_in_ngspice() {
        let config = kit_build("leakage");
        let job = Job::new(&config, "sky130_fd_sc_hd__clkbuf_8", "tt", &config.build_dir().join("run")).unwrap();
        let (leakage, _, _) = job.leakage().unwrap();
        assert_eq!(leakage.iter().map(|leak| leak.when.as_str()).collect::<Vec<_>>(), ["A", "!A"]);
        let state = &states(&job.kind)[0];
        let (held, _) = job.leakage_operating_point(state).unwrap();
        assert!((held - leakage[0].value).abs() < 0.02 * held, "{held:e} {:e}", leakage[0].value);
        let _ = std::fs::remove_dir_all(config.build_dir());
    }
}
