use crate::characterise::cells::Kind;
use crate::characterise::stimulus::{Ramp, Wave};
use crate::characterise::Job;
use crate::model::Leakage;
use crate::spice::measure::parse_points;
use crate::spice::runner::{run_deck, Usage};
use crate::spice::template::render_file;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub struct State {
    pub levels: Vec<(String, bool)>,
    pub output: (String, bool),
}

impl State {
    pub fn when(&self) -> String {
        let mut terms: Vec<String> = self.levels.iter().map(|(pin, high)| format!("{}{pin}", if *high { "" } else { "!" })).collect();
        if !self.levels.iter().any(|(pin, _)| *pin == self.output.0) && matches!(self.output.0.as_str(), "Q") {
            terms.push(format!("{}{}", if self.output.1 { "" } else { "!" }, self.output.0));
        }
        terms.join("&")
    }
}

// every reachable state: a cleared flop cannot hold a one
pub fn states(kind: &Kind) -> Vec<State> {
    match kind {
        Kind::Buffer { input, output } => [true, false]
            .iter()
            .map(|&high| State { levels: vec![(input.clone(), high)], output: (output.clone(), high) })
            .collect(),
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
    }
}

// side edges that bring the cell from any state into the next, one edge per step
pub fn program(kind: &Kind, states: &[State], start: f64, step: f64, settle: f64, window: f64) -> Result<(Vec<Wave>, Vec<(f64, f64)>)> {
    let inputs: Vec<String> = match kind {
        Kind::Buffer { input, .. } => vec![input.clone()],
        Kind::FlopClear { clock, data, clear, .. } => vec![clear.clone(), clock.clone(), data.clone()],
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
    // every state held long enough for its nodes to reach their dc levels, currents averaged at the end of each hold
    pub fn leakage(&self) -> Result<(Vec<Leakage>, f64, Usage)> {
        let states = states(&self.kind);
        let (powers, levels, usage) = self.leakage_held(&states, "leakage")?;
        let vdd = self.corner.vdd;
        let mut found = Vec::new();
        for ((state, power), level) in states.iter().zip(powers).zip(levels) {
            let expected = if state.output.1 { vdd } else { 0.0 };
            if (level - expected).abs() > 0.1 * vdd {
                bail!("{}: state {} was not reached, {} is at {level:.3} V", self.cell.name, state.when(), state.output.0);
            }
            if !(power.is_finite() && power > 0.0) {
                bail!("{}: state {} draws {power:e} W, not a leakage", self.cell.name, state.when());
            }
            found.push(Leakage { when: state.when(), value: power });
        }
        let mean = found.iter().map(|leak| leak.value).sum::<f64>() / found.len() as f64;
        Ok((found, mean, usage))
    }

    pub fn leakage_held(&self, states: &[State], name: &str) -> Result<(Vec<f64>, Vec<f64>, Usage)> {
        let grid = &self.config.grid;
        let hold = grid.leakage_settle_ns * 1e-9;
        let window = grid.leakage_window_ns * 1e-9;

        // edges as slow as the hold allows, because a 50 ps edge after a 10 ms step stalls the time step
        let step = hold / 1000.0;
        let (waves, windows) = program(&self.kind, states, step, step, hold, window)?;
        let inputs: Vec<String> = states[0].levels.iter().map(|(pin, _)| pin.clone()).collect();
        let mut measures = Vec::new();
        let mut names = Vec::new();
        for (index, (&(from, to), state)) in windows.iter().zip(states).enumerate() {
            for source in ["vpwr", "vpb"].iter().map(|s| s.to_string()).chain(inputs.iter().map(|pin| format!("v{pin}"))) {
                measures.push(format!("meas tran state{index}_{source}_current avg i({source}) from={from:.6e} to={to:.6e}"));
                names.push(format!("state{index}_{source}_current"));
            }
            measures.push(format!("meas tran state{index}_output_level find v({}) at={to:.6e}", state.output.0));
            names.push(format!("state{index}_output_level"));
        }
        let mut params = self.common_params();
        params.insert("sources".into(), waves.iter().map(|wave| wave.source(step / 10.0, step / 10.0)).collect::<Vec<_>>().join("\n"));
        params.insert("measures".into(), measures.join("\n"));
        params.insert("tstep".into(), format!("{:.6e}", window / 10.0));
        params.insert("tstop".into(), format!("{:.6e}", windows.last().context("no state")?.1 + step));
        let deck = render_file(&self.decks.join("leakage.sp"), &params)?;
        let run = run_deck(&self.folder.join(name), name, &deck)?;
        let shown = run.deck.display().to_string();
        let name_refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let point = parse_points(&run.log, &shown, &name_refs, 1)?.remove(0);
        let vdd = self.corner.vdd;
        let mut powers = Vec::new();
        let mut levels = Vec::new();
        for (index, state) in states.iter().enumerate() {
            let prefix = format!("state{index}_");
            let own: crate::spice::measure::Point = point
                .iter()
                .filter_map(|(key, value)| key.strip_prefix(&prefix).map(|rest| (rest.to_string(), *value)))
                .collect();
            powers.push(state_power(state, &own, vdd).with_context(|| format!("{shown}: state {}", state.when()))?);
            levels.push(own["output_level"]);
        }
        Ok((powers, levels, run.usage))
    }

    // a combinational state at the operating point, the second method for the held transient
    pub fn leakage_operating_point(&self, state: &State) -> Result<(f64, Usage)> {
        if !matches!(self.kind, Kind::Buffer { .. }) {
            bail!("{}: the operating point holds a state only where the inputs decide it", self.cell.name);
        }
        let vdd = self.corner.vdd;
        let mut sources = Vec::new();
        let mut lines = Vec::new();
        let mut names = Vec::new();
        for (pin, high) in &state.levels {
            sources.push(format!("v{pin} {pin} 0 {}", if *high { "{vdd}" } else { "0" }));
        }
        for source in ["vpwr", "vpb"].iter().map(|s| s.to_string()).chain(state.levels.iter().map(|(pin, _)| format!("v{pin}"))) {
            lines.push(format!("let {source}_current = i({source})\nprint {source}_current"));
            names.push(format!("{source}_current"));
        }
        let mut params = self.common_params();
        params.insert("sources".into(), sources.join("\n"));
        params.insert("measures".into(), lines.join("\n"));
        let deck = render_file(&self.decks.join("leakage_op.sp"), &params)?;
        let run = run_deck(&self.folder.join("leakage_op"), "leakage_op", &deck)?;
        let shown = run.deck.display().to_string();
        let name_refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let point = parse_points(&run.log, &shown, &name_refs, 1)?.remove(0);
        Ok((state_power(state, &point, vdd)?, run.usage))
    }
}

// power drawn from every source: supplies, and inputs held at vdd
pub fn state_power(state: &State, point: &crate::spice::measure::Point, vdd: f64) -> Result<f64> {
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

    fn flop() -> Kind {
        Kind::FlopClear { clock: "CLK".into(), data: "D".into(), clear: "RESET_B".into(), output: "Q".into() }
    }

    fn level(wave: &Wave, time: f64) -> bool {
        wave.edges.iter().filter(|edge| edge.0 <= time).last().map(|edge| edge.1).unwrap_or(wave.high)
    }

    #[test]
    fn state_power_counts_every_source_at_its_level() {
        let state = State { levels: vec![("A".into(), true), ("B".into(), false)], output: ("X".into(), true) };
        let point: crate::spice::measure::Point = [
            ("vpwr_current", -10e-12),
            ("vpb_current", -1e-12),
            ("vA_current", -2e-12),
            ("vB_current", 5e-12),
        ]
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
                let now_clock = level(wave("CLK"), time);
                if !level(wave("RESET_B"), time) {
                    q_at = false;
                } else if now_clock && !last_clock {
                    q_at = level(wave("D"), time);
                }
                last_clock = now_clock;
            }
            for (pin, high) in &state.levels {
                assert_eq!(level(wave(pin), *to), *high, "{} in {}", pin, state.when());
            }
            assert_eq!(q_at, state.output.1, "Q in {}", state.when());
        }
    }
}
