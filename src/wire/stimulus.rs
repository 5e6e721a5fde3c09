use crate::characterise::cells::signal_ports;
use crate::characterise::stimulus::{Ramp, Wave};
use crate::model::KitCell;
use anyhow::{bail, Result};

// time of the first clock or data edge, after the side inputs have settled
pub const LEAD: f64 = 0.5e-9;

#[derive(Clone, Debug, PartialEq)]
pub enum Driver {
    Flop { clock: String, data: String, reset: Option<String>, inverted: bool },
    ClockGate { clock: String, gate: String, scan: Option<String> },
    Latch { data: String, gate: String },
    Buffer { input: String },
}

impl Driver {
    // starting level of the pin where the inputs leave the operating point open, that of the first clock edge for a flop without reset
    pub fn undetermined_start(&self) -> Option<bool> {
        match self {
            Driver::Flop { reset: None, inverted, .. } => Some(*inverted),
            _ => None,
        }
    }
}

// start of a measured input edge, and whether the input rises there
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub start: f64,
    pub input_rises: bool,
}

#[derive(Clone, Debug)]
pub struct Stimulus {
    pub related: String,
    pub waves: Vec<Wave>,
    pub held: Vec<(String, bool)>,
    pub output_rise: Edge,
    pub output_fall: Edge,
    pub tstop: f64,
}

impl Stimulus {
    // the output edge that comes last, whose level must hold at the end
    pub fn final_level_high(&self) -> bool {
        self.output_rise.start > self.output_fall.start
    }
}

pub fn driver_of(cell: &KitCell, pin: &str) -> Result<Driver> {
    let ports = signal_ports(cell);
    let names: Vec<&str> = ports.iter().map(String::as_str).collect();
    let flop = |reset: Option<&str>, inverted: bool| Driver::Flop { clock: "CLK".into(), data: "D".into(), reset: reset.map(String::from), inverted };
    let driver = match (names.as_slice(), pin) {
        (["CLK", "D", "RESET_B", "Q"], "Q") => flop(Some("RESET_B"), false),
        (["CLK", "D", "Q"], "Q") | (["CLK", "D", "Q", "Q_N"], "Q") => flop(None, false),
        (["CLK", "D", "Q", "Q_N"], "Q_N") => flop(None, true),
        (["CLK", "GATE", "GCLK"], "GCLK") => Driver::ClockGate { clock: "CLK".into(), gate: "GATE".into(), scan: None },
        (["CLK", "GATE", "SCE", "GCLK"], "GCLK") => Driver::ClockGate { clock: "CLK".into(), gate: "GATE".into(), scan: Some("SCE".into()) },
        (["D", "GATE", "Q"], "Q") => Driver::Latch { data: "D".into(), gate: "GATE".into() },
        (["A", "X"], "X") => Driver::Buffer { input: "A".into() },
        _ => bail!("{} {pin}: no wire stimulus for a driver with signal ports {}", cell.name, names.join(" ")),
    };
    Ok(driver)
}

// The output rises once and falls once, each after a measured edge of the related input that
// starts a slot long enough for the far end of the wire to settle.
pub fn stimulus(driver: &Driver, slot: f64) -> Stimulus {
    let at = |k: f64| LEAD + k * slot;
    let edge = |k: f64, input_rises: bool| Edge { start: at(k), input_rises };
    match driver {
        Driver::Flop { clock, data, reset, inverted } => {
            // The DC operating point of a flop without reset leaves Q high at tt, low at ss and
            // half way at ff, so a first clock edge with D low sets Q to 0 a slot before the measured ones.
            let first = if reset.is_some() { 0.0 } else { 1.0 };
            let mut clock_wave = Wave::new(clock, false);
            let mut data_wave = Wave::new(data, reset.is_some());
            let mut waves = Vec::new();
            match reset {
                Some(reset) => waves.push(Wave::new(reset, false).to(0.2 * LEAD, true, Ramp::Side)),
                None => {
                    clock_wave = clock_wave.to(at(0.0), true, Ramp::Side).to(at(0.5), false, Ramp::Side);
                    data_wave = data_wave.to(at(0.5), true, Ramp::Side);
                }
            }
            clock_wave =
                clock_wave.to(at(first), true, Ramp::Measured).to(at(first + 0.5), false, Ramp::Side).to(at(first + 1.0), true, Ramp::Measured);
            data_wave = data_wave.to(at(first + 0.5), false, Ramp::Side);
            waves.push(data_wave);
            waves.push(clock_wave);
            let (up, down) = (edge(first, true), edge(first + 1.0, true));
            let (output_rise, output_fall) = if *inverted { (down, up) } else { (up, down) };
            Stimulus { related: clock.clone(), waves, held: Vec::new(), output_rise, output_fall, tstop: at(first + 2.0) }
        }
        Driver::ClockGate { clock, gate, scan } => {
            let mut held = vec![(gate.clone(), true)];
            if let Some(scan) = scan {
                held.push((scan.clone(), false));
            }
            toggled(clock, held, at(0.0), at(1.0), at(2.0))
        }
        Driver::Latch { data, gate } => toggled(data, vec![(gate.clone(), true)], at(0.0), at(1.0), at(2.0)),
        Driver::Buffer { input } => toggled(input, Vec::new(), at(0.0), at(1.0), at(2.0)),
    }
}

// the related input rises and falls, and the output follows it
fn toggled(related: &str, held: Vec<(String, bool)>, rise: f64, fall: f64, tstop: f64) -> Stimulus {
    Stimulus {
        related: related.to_string(),
        waves: vec![Wave::new(related, false).to(rise, true, Ramp::Measured).to(fall, false, Ramp::Measured)],
        held,
        output_rise: Edge { start: rise, input_rises: true },
        output_fall: Edge { start: fall, input_rises: false },
        tstop,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(name: &str, ports: &[&str]) -> KitCell {
        let mut all: Vec<String> = ports.iter().map(|port| port.to_string()).collect();
        all.extend(["VGND", "VNB", "VPB", "VPWR"].map(String::from));
        KitCell { name: name.into(), ports: all, area_um2: 1.0, netlist: String::new() }
    }

    // level of a wave just after a time
    fn level(wave: &Wave, time: f64) -> bool {
        wave.edges.iter().filter(|edge| edge.0 <= time).last().map_or(wave.high, |edge| edge.1)
    }

    fn wave<'a>(stimulus: &'a Stimulus, node: &str) -> &'a Wave {
        stimulus.waves.iter().find(|wave| wave.node == node).unwrap()
    }

    #[test]
    fn every_driver_pin_of_the_plan_has_a_stimulus() {
        let pins = [
            (cell("sky130_fd_sc_hd__dlclkp_2", &["CLK", "GATE", "GCLK"]), "GCLK", "CLK"),
            (cell("sky130_fd_sc_hd__sdlclkp_4", &["CLK", "GATE", "SCE", "GCLK"]), "GCLK", "CLK"),
            (cell("sky130_fd_sc_hd__dfxtp_1", &["CLK", "D", "Q"]), "Q", "CLK"),
            (cell("sky130_fd_sc_hd__dfrtp_4", &["CLK", "D", "RESET_B", "Q"]), "Q", "CLK"),
            (cell("sky130_fd_sc_hd__dlxtp_1", &["D", "GATE", "Q"]), "Q", "D"),
            (cell("sky130_fd_sc_hd__dfxbp_1", &["CLK", "D", "Q", "Q_N"]), "Q", "CLK"),
            (cell("sky130_fd_sc_hd__dfxbp_1", &["CLK", "D", "Q", "Q_N"]), "Q_N", "CLK"),
            (cell("sky130_fd_sc_hd__clkbuf_8", &["A", "X"]), "X", "A"),
        ];
        for (cell, pin, related) in pins {
            let stimulus = stimulus(&driver_of(&cell, pin).unwrap(), 4e-9);
            assert_eq!(stimulus.related, related, "{} {pin}", cell.name);
            let driven: Vec<&str> =
                stimulus.waves.iter().map(|wave| wave.node.as_str()).chain(stimulus.held.iter().map(|(pin, _)| pin.as_str())).collect();
            for port in signal_ports(&cell).iter().filter(|port| !["Q", "Q_N", "GCLK", "X"].contains(&port.as_str())) {
                assert_eq!(driven.iter().filter(|node| *node == port).count(), 1, "{} {pin}: {port}", cell.name);
            }
            let edges = [stimulus.output_rise, stimulus.output_fall];
            for edge in edges {
                let related = wave(&stimulus, related);
                let measured = related.edges.iter().find(|found| (found.0 - edge.start).abs() < 1e-15).unwrap();
                assert_eq!((measured.1, measured.2), (edge.input_rises, Ramp::Measured), "{} {pin}", cell.name);
            }
            assert!(edges.iter().all(|edge| edge.start + 4e-9 <= stimulus.tstop + 1e-15), "{} {pin}", cell.name);
        }
        let error = driver_of(&cell("sky130_fd_sc_hd__dfrtp_4", &["CLK", "D", "RESET_B", "Q"]), "Q_N").unwrap_err();
        assert!(error.to_string().contains("sky130_fd_sc_hd__dfrtp_4 Q_N: no wire stimulus"), "{error}");
        assert!(driver_of(&cell("sky130_fd_sc_hd__nokit_1", &["A", "B", "Y"]), "Y").is_err());
    }

    // D is set before the first measured clock edge and cleared before the second
    #[test]
    fn a_flop_clocks_a_one_and_then_a_zero() {
        let slot = 4e-9;
        for reset in [Some("RESET_B".to_string()), None] {
            let driver = Driver::Flop { clock: "CLK".into(), data: "D".into(), reset: reset.clone(), inverted: false };
            let found = stimulus(&driver, slot);
            let (data, clock) = (wave(&found, "D"), wave(&found, "CLK"));
            let rises: Vec<f64> = clock.edges.iter().filter(|edge| edge.1).map(|edge| edge.0).collect();
            let loaded: Vec<bool> = rises.iter().map(|time| level(data, *time)).collect();
            let measured = [found.output_rise.start, found.output_fall.start];
            match &reset {
                Some(reset) => {
                    assert_eq!(loaded, [true, false]);
                    assert!(level(wave(&found, reset), measured[0] - 0.2e-9));
                }
                None => assert_eq!(loaded, [false, true, false]),
            }
            assert_eq!(&rises[rises.len() - 2..], measured);
            assert!((found.tstop - measured[1] - slot).abs() < 1e-18);
            assert!(!found.final_level_high());
        }
        let inverted = stimulus(&Driver::Flop { clock: "CLK".into(), data: "D".into(), reset: None, inverted: true }, slot);
        assert!(inverted.output_rise.start > inverted.output_fall.start && inverted.final_level_high());
    }

    #[test]
    fn a_clock_gate_holds_its_enable_and_passes_the_clock() {
        let found = stimulus(&Driver::ClockGate { clock: "CLK".into(), gate: "GATE".into(), scan: Some("SCE".into()) }, 4e-9);
        assert_eq!(found.held, [("GATE".to_string(), true), ("SCE".to_string(), false)]);
        assert_eq!(found.output_rise, Edge { start: LEAD, input_rises: true });
        assert_eq!(found.output_fall, Edge { start: LEAD + 4e-9, input_rises: false });
        assert!((found.tstop - (LEAD + 8e-9)).abs() < 1e-18);
    }
}
