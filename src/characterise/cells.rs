use crate::characterise::stimulus::{Ramp, Wave};
use crate::model::{Flop, KitCell, Latch};
use anyhow::{bail, Result};

pub const SUPPLIES: [(&str, &str); 4] = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")];

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Buffer { input: String, output: String },
    FlopClear { clock: String, data: String, clear: String, output: String },
    Flop { clock: String, data: String, output: String, inverted: Option<String> },
    Latch { enable: String, data: String, output: String },
    ClockGate { clock: String, enable: String, test: Option<String>, output: String },
}

pub fn signal_ports(cell: &KitCell) -> Vec<String> {
    cell.ports.iter().filter(|port| !SUPPLIES.iter().any(|(name, _)| name == port)).cloned().collect()
}

pub fn kind_of(cell: &KitCell) -> Result<Kind> {
    let ports = signal_ports(cell);
    let names: Vec<&str> = ports.iter().map(String::as_str).collect();
    if let Some(kind) = clock_gate_kind(&names) {
        return Ok(kind);
    }
    match names.as_slice() {
        ["A", "X"] => Ok(Kind::Buffer { input: "A".into(), output: "X".into() }),
        ["CLK", "D", "RESET_B", "Q"] => Ok(Kind::FlopClear { clock: "CLK".into(), data: "D".into(), clear: "RESET_B".into(), output: "Q".into() }),
        ["CLK", "D", "Q"] => Ok(Kind::Flop { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverted: None }),
        ["CLK", "D", "Q", "Q_N"] => Ok(Kind::Flop { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverted: Some("Q_N".into()) }),
        ["D", "GATE", "Q"] => Ok(Kind::Latch { enable: "GATE".into(), data: "D".into(), output: "Q".into() }),
        _ => bail!("{}: no cell kind for signal ports {}", cell.name, names.join(" ")),
    }
}

#[derive(Clone, Debug)]
pub struct ArcPlan {
    pub name: String,
    pub template: &'static str,
    pub related: String,
    pub output: String,
    pub timing_type: &'static str,
    pub timing_sense: &'static str,
    pub waves: Vec<Wave>,
    pub slots: f64,
    pub measures: Vec<&'static str>,
    pub windows: Vec<(f64, f64)>,
    // the deck's measures look for crossings after this time
    pub measure_from: f64,
    // the complementary output, loaded alike in the deck and sharing each event's energy
    pub pair: Option<String>,
}

pub const CLEAR_STATES: [&str; 4] = ["clk1_d1", "clk1_d0", "clk0_d1", "clk0_d0"];

// reset release, before the first slot
pub fn release(start: f64) -> f64 {
    0.3 * start
}

// a latch that starts open is closed, then takes its next level, before the first slot
pub fn latch_close(start: f64) -> f64 {
    0.2 * start
}

pub fn latch_load(start: f64) -> f64 {
    0.7 * start
}

// an arc without its stimulus
fn arc(related: &str, output: &str, template: &'static str, timing_type: &'static str, timing_sense: &'static str) -> ArcPlan {
    ArcPlan {
        name: format!("{related}_to_{output}"),
        template,
        related: related.into(),
        output: output.into(),
        timing_type,
        timing_sense,
        waves: Vec::new(),
        slots: 0.0,
        measures: Vec::new(),
        windows: Vec::new(),
        measure_from: 0.0,
        pair: None,
    }
}

pub fn arcs(kind: &Kind, start: f64, slot: f64) -> Vec<ArcPlan> {
    let at = |k: f64| start + k * slot;
    let window = |k: f64| (at(k), at(k + 1.0));
    let delay_measures = vec![
        "cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_supply_charge", "rise_bias_charge", "fall_supply_charge",
        "fall_bias_charge",
    ];
    match kind {
        Kind::Buffer { input, output } => vec![ArcPlan {
            waves: vec![Wave::new(input, false).to(at(0.0), true, Ramp::Measured).to(at(1.0), false, Ramp::Measured)],
            slots: 2.0,
            measures: delay_measures,
            windows: vec![window(0.0), window(1.0)],
            ..arc(input, output, "combinational.sp", "combinational", "positive_unate")
        }],
        Kind::FlopClear { clock, data, clear, output } => {
            let clock_to_q = ArcPlan {
                waves: vec![
                    Wave::new(clear, false).to(release(start), true, Ramp::Side),
                    Wave::new(data, true).to(at(1.5), false, Ramp::Side),
                    Wave::new(clock, false).to(at(0.0), true, Ramp::Measured).to(at(1.0), false, Ramp::Side).to(at(2.0), true, Ramp::Measured),
                ],
                slots: 3.0,
                measures: delay_measures,
                windows: vec![window(0.0), window(2.0)],
                ..arc(clock, output, "clock_to_q.sp", "rising_edge", "non_unate")
            };

            // Q falls from a one in each side state of clock and data
            let mut clear_wave = Wave::new(clear, false).to(release(start), true, Ramp::Side);
            for fall in [1.0, 4.0, 7.0] {
                clear_wave = clear_wave.to(at(fall), false, Ramp::Measured).to(at(fall + 1.0), true, Ramp::Side);
            }
            let clear_wave = clear_wave.to(at(10.0), false, Ramp::Measured);
            let clock_wave = Wave::new(clock, false).toggled(&[0.0, 2.5, 3.0, 5.5, 6.0, 6.5, 8.5, 9.0].map(at));
            let data_wave = Wave::new(data, true).toggled(&[3.5, 5.25, 9.25].map(at));
            let clear_to_q = ArcPlan {
                waves: vec![clear_wave, clock_wave, data_wave],
                slots: 11.0,
                measures: vec![
                    "cell_fall_clk1_d1",
                    "fall_transition_clk1_d1",
                    "cell_fall_clk1_d0",
                    "fall_transition_clk1_d0",
                    "cell_fall_clk0_d1",
                    "fall_transition_clk0_d1",
                    "cell_fall_clk0_d0",
                    "fall_transition_clk0_d0",
                    "fall_supply_charge_clk1_d1",
                    "fall_bias_charge_clk1_d1",
                    "fall_supply_charge_clk1_d0",
                    "fall_bias_charge_clk1_d0",
                    "fall_supply_charge_clk0_d1",
                    "fall_bias_charge_clk0_d1",
                    "fall_supply_charge_clk0_d0",
                    "fall_bias_charge_clk0_d0",
                ],
                windows: vec![window(1.0), window(4.0), window(7.0), window(10.0)],
                ..arc(clear, output, "clear_to_q.sp", "clear", "positive_unate")
            };
            vec![clock_to_q, clear_to_q]
        }
        Kind::Flop { clock, data, output, inverted } => {
            // the first slot loads the level that the first measured edge replaces, as the flop has no clear
            let plan = |output: &String, loads_one: bool, pair: Option<&String>| ArcPlan {
                waves: vec![
                    Wave::new(data, !loads_one).toggled(&[0.75, 2.5].map(at)),
                    Wave::new(clock, false)
                        .to(at(0.0), true, Ramp::Side)
                        .to(at(0.5), false, Ramp::Side)
                        .to(at(1.0), true, Ramp::Measured)
                        .to(at(2.0), false, Ramp::Side)
                        .to(at(3.0), true, Ramp::Measured),
                ],
                slots: 4.0,
                measures: delay_measures.clone(),
                windows: vec![window(1.0), window(3.0)],
                measure_from: at(0.75),
                pair: pair.cloned(),
                ..arc(clock, output, "clock_to_q_preset.sp", "rising_edge", "non_unate")
            };
            let mut plans = vec![plan(output, true, inverted.as_ref())];
            plans.extend(inverted.iter().map(|inverted| plan(inverted, false, Some(output))));
            plans
        }
        Kind::Latch { enable, data, output } => {
            let transparent = ArcPlan {
                waves: vec![Wave::new(enable, true), Wave::new(data, false).to(at(0.0), true, Ramp::Measured).to(at(1.0), false, Ramp::Measured)],
                slots: 2.0,
                measures: delay_measures.clone(),
                windows: vec![window(0.0), window(1.0)],
                ..arc(data, output, "combinational.sp", "combinational", "positive_unate")
            };

            // GATE starts high with D low, so Q is low from the operating point
            let opening = ArcPlan {
                waves: vec![
                    Wave::new(enable, true)
                        .to(latch_close(start), false, Ramp::Side)
                        .to(at(0.0), true, Ramp::Measured)
                        .to(at(1.0), false, Ramp::Side)
                        .to(at(2.0), true, Ramp::Measured),
                    Wave::new(data, false).toggled(&[latch_load(start), at(1.5)]),
                ],
                slots: 3.0,
                measures: delay_measures,
                windows: vec![window(0.0), window(2.0)],
                ..arc(enable, output, "clock_to_q.sp", "rising_edge", "non_unate")
            };
            vec![transparent, opening]
        }
        Kind::ClockGate { clock, enable, output, .. } => vec![ArcPlan {
            waves: vec![Wave::new(enable, true), Wave::new(clock, false).to(at(0.0), true, Ramp::Measured).to(at(1.0), false, Ramp::Measured)],
            slots: 2.0,
            measures: delay_measures,
            windows: vec![window(0.0), window(1.0)],
            ..arc(clock, output, "combinational.sp", "combinational", "positive_unate")
        }],
    }
}

pub fn flop(kind: &Kind) -> Option<Flop> {
    let variables = ("IQ".to_string(), "IQ_N".to_string());
    match kind {
        Kind::FlopClear { clock, data, clear, .. } => {
            Some(Flop { variables, clocked_on: clock.clone(), next_state: data.clone(), clear: Some(format!("!{clear}")) })
        }
        Kind::Flop { clock, data, .. } => Some(Flop { variables, clocked_on: clock.clone(), next_state: data.clone(), clear: None }),
        Kind::Buffer { .. } | Kind::Latch { .. } | Kind::ClockGate { .. } => None,
    }
}

pub fn latch(kind: &Kind) -> Option<Latch> {
    let Kind::Latch { enable, data, .. } = kind else { return None };
    Some(Latch { variables: ("IQ".into(), "IQ_N".into()), enable: enable.clone(), data_in: data.clone() })
}

pub fn function(kind: &Kind, output: &str) -> String {
    match kind {
        Kind::Buffer { input, .. } => input.clone(),
        Kind::Flop { inverted: Some(inverted), .. } if inverted == output => "IQ_N".into(),
        Kind::FlopClear { .. } | Kind::Flop { .. } | Kind::Latch { .. } => "IQ".into(),
        Kind::ClockGate { clock, .. } => format!("{clock} & {GATE_STATE}"),
    }
}

pub fn clock_pins(kind: &Kind) -> Vec<String> {
    match kind {
        Kind::Buffer { .. } => vec![],
        Kind::FlopClear { clock, .. } | Kind::Flop { clock, .. } | Kind::ClockGate { clock, .. } => vec![clock.clone()],
        Kind::Latch { enable, .. } => vec![enable.clone()],
    }
}

pub fn outputs(kind: &Kind) -> Vec<String> {
    match kind {
        Kind::Buffer { output, .. } | Kind::FlopClear { output, .. } | Kind::Latch { output, .. } | Kind::ClockGate { output, .. } => {
            vec![output.clone()]
        }
        Kind::Flop { output, inverted, .. } => std::iter::once(output).chain(inverted).cloned().collect(),
    }
}

// side levels per measured input
pub fn capacitance_states(kind: &Kind) -> Vec<(String, Vec<(String, bool)>)> {
    match kind {
        Kind::Buffer { input, .. } => vec![(input.clone(), vec![])],
        Kind::FlopClear { clock, data, clear, .. } => vec![
            (clock.clone(), vec![(data.clone(), false), (clear.clone(), true)]),
            (data.clone(), vec![(clock.clone(), false), (clear.clone(), true)]),
            (clear.clone(), vec![(clock.clone(), false), (data.clone(), false)]),
        ],
        Kind::Flop { clock, data, .. } => vec![(clock.clone(), vec![(data.clone(), false)]), (data.clone(), vec![(clock.clone(), false)])],
        // D is measured with the latch shut
        Kind::Latch { enable, data, .. } => vec![(data.clone(), vec![(enable.clone(), false)]), (enable.clone(), vec![(data.clone(), false)])],
        Kind::ClockGate { clock, enable, test, .. } => {
            let mut inputs = vec![clock.clone(), enable.clone()];
            inputs.extend(test.clone());
            inputs
                .iter()
                .map(|pin| (pin.clone(), inputs.iter().filter(|other| *other != pin).map(|other| (other.clone(), false)).collect()))
                .collect()
        }
    }
}

// the latch of a clock gate, written as a statetable
pub const GATE_STATE: &str = "IQ";

pub fn clock_gate_kind(names: &[&str]) -> Option<Kind> {
    let test = match names {
        ["CLK", "GATE", "GCLK"] => None,
        ["CLK", "GATE", "SCE", "GCLK"] => Some("SCE".to_string()),
        _ => return None,
    };
    Some(Kind::ClockGate { clock: "CLK".into(), enable: "GATE".into(), test, output: "GCLK".into() })
}

#[derive(Clone, Debug, PartialEq)]
pub struct Gating {
    pub style: &'static str,
    pub clock: String,
    pub enable: String,
    pub test: Option<String>,
    pub output: String,
    pub inputs: Vec<String>,
    pub rows: Vec<String>,
}

impl Gating {
    // clock_gate_clock_pin, clock_gate_enable_pin and so on
    pub fn role(&self, pin: &str) -> Option<&'static str> {
        if pin == self.clock {
            Some("clock")
        } else if pin == self.enable {
            Some("enable")
        } else if self.test.as_deref() == Some(pin) {
            Some("test")
        } else if pin == self.output {
            Some("out")
        } else {
            None
        }
    }
}

// SCE is ORed with GATE ahead of the latch in sdlclkp, hence precontrol
pub fn clock_gate(kind: &Kind) -> Option<Gating> {
    let Kind::ClockGate { clock, enable, test, output } = kind else { return None };
    let mut inputs = vec![clock.clone(), enable.clone()];
    inputs.extend(test.clone());
    let rows = match test {
        None => vec!["L L : - : L".to_string(), "L H : - : H".into(), "H - : - : N".into()],
        Some(_) => vec!["L L L : - : L".to_string(), "L H - : - : H".into(), "L - H : - : H".into(), "H - - : - : N".into()],
    };
    Some(Gating {
        style: if test.is_some() { "latch_posedge_precontrol" } else { "latch_posedge" },
        clock: clock.clone(),
        enable: enable.clone(),
        test: test.clone(),
        output: output.clone(),
        inputs,
        rows,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(ports: &[&str]) -> KitCell {
        KitCell {
            name: "sky130_fd_sc_hd__nokit_1".into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            area_um2: 1.0,
            netlist: String::new(),
        }
    }

    #[test]
    fn kinds_from_ports() {
        assert!(matches!(kind_of(&cell(&["A", "VGND", "VNB", "VPB", "VPWR", "X"])).unwrap(), Kind::Buffer { .. }));
        assert!(matches!(kind_of(&cell(&["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])).unwrap(), Kind::FlopClear { .. }));
        assert!(kind_of(&cell(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])).is_err());
    }

    fn kit_cell(name: &str) -> Result<KitCell> {
        let config = crate::config::Config::default();
        let path = config.kit_path(&config.kit_spice).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let subckt = crate::kit::netlist::extract_subckt(&text, name, &path.display().to_string())?;
        Ok(KitCell { name: name.into(), ports: subckt.ports, area_um2: 1.0, netlist: subckt.text })
    }

    // (drain, gate, source, model) of every device
    fn devices(netlist: &str) -> Vec<[String; 4]> {
        netlist
            .lines()
            .filter(|line| line.starts_with('X'))
            .map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                [words[1], words[2], words[3], words[5]].map(String::from)
            })
            .collect()
    }

    fn gated_by<'a>(devices: &'a [[String; 4]], gate: &str) -> Vec<&'a [String; 4]> {
        devices.iter().filter(|device| device[1] == gate).collect()
    }

    #[test]
    fn clock_gates_from_the_kit_netlist() {
        let plain = kit_cell("sky130_fd_sc_hd__dlclkp_2").unwrap();
        assert_eq!(signal_ports(&plain), ["CLK", "GATE", "GCLK"]);
        let kind = kind_of(&plain).unwrap();
        assert_eq!(kind, Kind::ClockGate { clock: "CLK".into(), enable: "GATE".into(), test: None, output: "GCLK".into() });
        let scan = kit_cell("sky130_fd_sc_hd__sdlclkp_4").unwrap();
        assert_eq!(signal_ports(&scan), ["CLK", "GATE", "SCE", "GCLK"]);
        let scan_kind = kind_of(&scan).unwrap();
        assert!(matches!(&scan_kind, Kind::ClockGate { test: Some(test), .. } if test == "SCE"));

        // GCLK is an inverter on one node, and CLK drives that node too, so GCLK is CLK ANDed with the latch
        for cell in [&plain, &scan] {
            let found = devices(&cell.netlist);
            let output: Vec<&[String; 4]> = found.iter().filter(|device| device[0] == "GCLK" || device[2] == "GCLK").collect();
            assert!(output.len() >= 4 && output.iter().all(|device| device[1] == output[0][1]), "{}", cell.name);
            let nand = &output[0][1];
            assert!(gated_by(&found, "CLK").iter().any(|device| &device[0] == nand || &device[2] == nand), "{}", cell.name);
        }

        // GATE and SCE share a node ahead of the latch only in sdlclkp_4, which is latch_posedge_precontrol
        let shared = |cell: &KitCell| {
            let found = devices(&cell.netlist);
            let nodes = |pin: &str| gated_by(&found, pin).iter().flat_map(|device| [device[0].clone(), device[2].clone()]).collect::<Vec<_>>();
            let gate_nodes = nodes("GATE");
            nodes("SCE").iter().any(|node| !node.starts_with('V') && gate_nodes.contains(node))
        };
        assert!(shared(&scan));
        assert_eq!(clock_gate(&scan_kind).unwrap().style, "latch_posedge_precontrol");
        assert_eq!(clock_gate(&kind).unwrap().style, "latch_posedge");

        assert!(kit_cell("sky130_fd_sc_hd__nokit").unwrap_err().to_string().contains("no subckt sky130_fd_sc_hd__nokit"));
        assert!(clock_gate_kind(&["CLK", "GATE", "SCE", "SCD", "GCLK"]).is_none());
        assert!(kind_of(&cell(&["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"])).is_err());
    }

    // the node that drives an output pin's inverter
    fn stage_input(found: &[[String; 4]], pin: &str) -> String {
        let stage: Vec<&[String; 4]> = found.iter().filter(|device| device[0] == pin || device[2] == pin).collect();
        if stage.len() == 2 && stage[0][1] == stage[1][1] {
            stage[0][1].clone()
        } else {
            String::new()
        }
    }

    // nodes that the devices gated by a node drive, supplies aside
    fn driven_by(found: &[[String; 4]], gate: &str) -> Vec<String> {
        let mut nodes: Vec<String> =
            gated_by(found, gate).iter().flat_map(|device| [device[0].clone(), device[2].clone()]).filter(|node| !node.starts_with('V')).collect();
        nodes.sort();
        nodes.dedup();
        nodes
    }

    #[test]
    fn flops_and_latch_from_the_kit_netlist() {
        let plain = kit_cell("sky130_fd_sc_hd__dfxtp_1").unwrap();
        assert_eq!(signal_ports(&plain), ["CLK", "D", "Q"]);
        assert_eq!(kind_of(&plain).unwrap(), crate::characterise::testing::plain_flop());
        let paired = kit_cell("sky130_fd_sc_hd__dfxbp_1").unwrap();
        assert_eq!(signal_ports(&paired), ["CLK", "D", "Q", "Q_N"]);
        assert_eq!(kind_of(&paired).unwrap(), crate::characterise::testing::paired_flop());
        let latched = kit_cell("sky130_fd_sc_hd__dlxtp_1").unwrap();
        assert_eq!(signal_ports(&latched), ["D", "GATE", "Q"]);
        assert_eq!(kind_of(&latched).unwrap(), crate::characterise::testing::latch());

        // Q_N's inverter takes its input from an inverter of Q's input, so Q_N is the inverse of Q
        let found = devices(&paired.netlist);
        let q_input = stage_input(&found, "Q");
        let q_n_input = stage_input(&found, "Q_N");
        assert!(!q_input.is_empty() && !q_n_input.is_empty() && q_input != q_n_input);
        assert_eq!(stage_input(&found, &q_n_input), q_input);

        // D enters the latch through an nfet whose gate follows GATE through two inverters, so the latch is open while GATE is high
        let found = devices(&latched.netlist);
        let inverter_of = |input: &str| -> String {
            let nodes = driven_by(&found, input);
            let outputs: Vec<&String> = nodes.iter().filter(|node| stage_input(&found, node) == input).collect();
            assert_eq!(outputs.len(), 1, "{input}");
            outputs[0].clone()
        };
        let gate_follower = inverter_of(&inverter_of("GATE"));
        let data_side = driven_by(&found, &inverter_of("D"));
        let pass = gated_by(&found, &gate_follower);
        assert!(
            pass.iter().any(|device| device[3].contains("nfet") && (data_side.contains(&device[0]) || data_side.contains(&device[2]))),
            "{pass:?}"
        );

        assert!(kind_of(&cell(&["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q_N"])).is_err());
        assert!(kind_of(&cell(&["GATE", "D", "VGND", "VNB", "VPB", "VPWR", "Q"])).is_err());
        assert!(kit_cell("sky130_fd_sc_hd__nokit_1").unwrap_err().to_string().contains("no subckt sky130_fd_sc_hd__nokit_1"));
    }

    #[test]
    fn flop_arcs_follow_a_preset_edge() {
        let (start, slot) = (1.0, 10.0);
        for kind in [crate::characterise::testing::plain_flop(), crate::characterise::testing::paired_flop()] {
            let plans = arcs(&kind, start, slot);
            assert_eq!(plans.len(), outputs(&kind).len());
            for plan in &plans {
                assert_eq!((plan.related.as_str(), plan.timing_type, plan.timing_sense), ("CLK", "rising_edge", "non_unate"));
                assert_eq!((plan.template, plan.slots), ("clock_to_q_preset.sp", 4.0));
                assert_eq!(plan.windows, [(11.0, 21.0), (31.0, 41.0)]);
                let wave = |pin: &str| plan.waves.iter().find(|wave| wave.node == pin).unwrap();
                let clock = wave("CLK");
                let rises: Vec<(f64, Ramp)> = clock.edges.iter().filter(|edge| edge.1).map(|edge| (edge.0, edge.2)).collect();
                assert_eq!(rises, [(1.0, Ramp::Side), (11.0, Ramp::Measured), (31.0, Ramp::Measured)]);
                assert!(plan.measure_from > 6.0 && plan.measure_from < 11.0, "{}", plan.measure_from);

                // D at the preset edge is the inverse of D at the first measured edge, and the output rises on the first measured edge
                let data = wave("D");
                assert_ne!(data.level_at(1.0), data.level_at(11.0));
                assert_ne!(data.level_at(11.0), data.level_at(31.0));
                let rises_first = plan.output == "Q";
                assert_eq!(data.level_at(11.0), rises_first, "{}", plan.name);
            }
            assert_eq!(plans[0].name, "CLK_to_Q");
            assert_eq!(function(&kind, "Q"), "IQ");
            assert_eq!(clock_pins(&kind), ["CLK"]);
            let flop = flop(&kind).unwrap();
            assert_eq!((flop.clocked_on.as_str(), flop.next_state.as_str(), flop.clear), ("CLK", "D", None));
            assert!(latch(&kind).is_none());
        }
        let paired = crate::characterise::testing::paired_flop();
        let plans = arcs(&paired, start, slot);
        assert_eq!(plans[1].name, "CLK_to_Q_N");
        assert_eq!((plans[0].pair.as_deref(), plans[1].pair.as_deref()), (Some("Q_N"), Some("Q")));
        assert_eq!(arcs(&crate::characterise::testing::plain_flop(), start, slot)[0].pair, None);
        assert_eq!(function(&paired, "Q_N"), "IQ_N");
        assert_eq!(outputs(&paired), ["Q", "Q_N"]);
    }

    #[test]
    fn latch_arcs_pass_d_while_open_and_load_on_the_opening_edge() {
        let kind = crate::characterise::testing::latch();
        let plans = arcs(&kind, 1.0, 10.0);
        let names: Vec<&str> = plans.iter().map(|plan| plan.name.as_str()).collect();
        assert_eq!(names, ["D_to_Q", "GATE_to_Q"]);

        let transparent = &plans[0];
        assert_eq!(
            (transparent.timing_type, transparent.timing_sense, transparent.template),
            ("combinational", "positive_unate", "combinational.sp")
        );
        let gate = transparent.waves.iter().find(|wave| wave.node == "GATE").unwrap();
        assert!(gate.high && gate.edges.is_empty());

        let opening = &plans[1];
        assert_eq!((opening.timing_type, opening.timing_sense, opening.template), ("rising_edge", "non_unate", "clock_to_q.sp"));
        let wave = |pin: &str| opening.waves.iter().find(|wave| wave.node == pin).unwrap();
        let (gate, data) = (wave("GATE"), wave("D"));
        assert!(gate.high && !data.high, "Q starts low from the operating point");
        let rises: Vec<f64> = gate.edges.iter().filter(|edge| edge.1).map(|edge| edge.0).collect();
        assert_eq!(rises, [1.0, 21.0]);
        assert!(data.level_at(1.0) && !data.level_at(21.0));
        for edge in &data.edges {
            assert!(!gate.level_at(edge.0), "D moves at {} with the latch open", edge.0);
        }

        assert_eq!(function(&kind, "Q"), "IQ");
        assert_eq!(clock_pins(&kind), ["GATE"]);
        assert!(flop(&kind).is_none());
        let latch = latch(&kind).unwrap();
        assert_eq!((latch.enable.as_str(), latch.data_in.as_str()), ("GATE", "D"));
        let states = capacitance_states(&kind);
        assert_eq!(states[0], ("D".to_string(), vec![("GATE".to_string(), false)]));
    }

    #[test]
    fn clock_gate_arc_passes_both_clock_edges_with_the_gate_open() {
        for kind in [crate::characterise::testing::gate(), crate::characterise::testing::scan_gate()] {
            let plans = arcs(&kind, 1.0, 10.0);
            assert_eq!(plans.len(), 1);
            let plan = &plans[0];
            assert_eq!((plan.name.as_str(), plan.related.as_str(), plan.output.as_str()), ("CLK_to_GCLK", "CLK", "GCLK"));
            assert_eq!((plan.timing_type, plan.timing_sense, plan.template), ("combinational", "positive_unate", "combinational.sp"));
            assert_eq!(plan.windows, [(1.0, 11.0), (11.0, 21.0)]);
            let wave = |pin: &str| plan.waves.iter().find(|wave| wave.node == pin).unwrap();
            assert_eq!(wave("CLK").edges, [(1.0, true, Ramp::Measured), (11.0, false, Ramp::Measured)]);
            assert!(wave("GATE").high && wave("GATE").edges.is_empty());
            // SCE has no wave, so the deck ties it low
            assert!(plan.waves.iter().all(|wave| wave.node != "SCE"));
            assert_eq!(function(&kind, "GCLK"), "CLK & IQ");
            assert_eq!(clock_pins(&kind), ["CLK"]);
            assert!(flop(&kind).is_none());
        }
        let gating = clock_gate(&crate::characterise::testing::scan_gate()).unwrap();
        assert_eq!(["CLK", "GATE", "SCE", "GCLK", "D"].map(|pin| gating.role(pin)), [Some("clock"), Some("enable"), Some("test"), Some("out"), None]);
        assert!(clock_gate(&crate::characterise::testing::flop()).is_none());
    }

    #[test]
    fn clock_gate_capacitance_holds_every_other_input_low() {
        let states = capacitance_states(&crate::characterise::testing::scan_gate());
        let pins: Vec<&str> = states.iter().map(|(pin, _)| pin.as_str()).collect();
        assert_eq!(pins, ["CLK", "GATE", "SCE"]);
        for (pin, side) in &states {
            assert_eq!(side.len(), 2, "{pin}");
            assert!(side.iter().all(|(other, high)| other != pin && !high), "{pin}");
        }
    }

    #[test]
    fn clear_deck_falls_from_one_in_each_state() {
        let kind = kind_of(&cell(&["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])).unwrap();
        let plans = arcs(&kind, 1.0, 1.0);
        let clear = &plans[1];
        let (reset, clock, data) = (&clear.waves[0], &clear.waves[1], &clear.waves[2]);
        let falls: Vec<f64> = reset.edges.iter().filter(|edge| !edge.1).map(|edge| edge.0).collect();
        let states: Vec<(bool, bool)> = falls.iter().map(|&t| (clock.level_at(t), data.level_at(t))).collect();
        assert_eq!(states, vec![(true, true), (true, false), (false, true), (false, false)]);
        for &fall in &falls {
            let last_rise = clock.edges.iter().filter(|edge| edge.1 && edge.0 < fall).last().unwrap().0;
            assert!(data.level_at(last_rise), "data must be one at the clock edge before the clear at {fall}");
            assert!(reset.level_at(last_rise), "clear must be released before the clock edge at {last_rise}");
        }
    }
}
