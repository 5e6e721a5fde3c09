use crate::wire::extracted::WireNet;
use crate::wire::layout::Layout;
use crate::wire::tech::Tech;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Ladder {
    pub name: String,      // e.g. dfrtp_4_Q_met2_L600_200 or clkbuf_8_X_met1_s300
    pub driver: String,    // full cell name, sky130_fd_sc_hd__dfrtp_4
    pub pin: String,       // Q, Q_N, GCLK, X
    pub layer: String,     // met1 .. met4
    pub legs: Vec<Leg>,    // one leg (straight) or two (L), in order from the driver
    pub near_via_ohm: f64, // via stack and pad at the driver pin, merged
    pub far_via_ohm: f64,  // via stack and pad at clkbuf_8 A, merged
    pub near_farad: f64,   // capacitance Magic puts on the near pad and via stack
    pub far_farad: f64,    // same at the far end
    pub sections: usize,   // 20
    pub magic_ohm: f64,    // Magic's total between the two pins
    pub magic_farad: f64,  // Magic's total on those nodes
}

// A ladder as igrc wires writes it to build/wires/. The run and the netlist hash are empty in a
// ladder written before they were kept, so igrc reduce refuses it.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct LadderFile {
    #[serde(flatten)]
    pub ladder: Ladder,
    #[serde(default)]
    pub run: String,
    #[serde(default)]
    pub netlist_sha256: String,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Leg {
    pub length_um: f64,
    pub ohm: f64,
    pub farad: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub from: usize,
    pub to: usize,
    pub ohm: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub node: usize,
    pub farad: f64,
}

// node 0 is the driver pin and the last node the receiver pin
#[derive(Clone, Debug, PartialEq)]
pub struct Network {
    pub nodes: Vec<String>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
}

impl Network {
    pub fn total_ohm(&self) -> f64 {
        self.resistors.iter().map(|resistor| resistor.ohm).sum()
    }

    pub fn total_farad(&self) -> f64 {
        self.capacitors.iter().map(|capacitor| capacitor.farad).sum()
    }
}

pub const NEAR_PIN: &str = "near";
pub const FAR_PIN: &str = "far";

impl Ladder {
    pub fn check(&self) -> Result<()> {
        let name = &self.name;
        if self.legs.is_empty() || self.legs.len() > 2 {
            bail!("{name}: {} legs, where a ladder has one (straight) or two (L)", self.legs.len());
        }
        if self.sections < 1 {
            bail!("{name}: {} sections per leg, where a ladder needs one or more", self.sections);
        }
        let mut values = vec![("near_via_ohm", self.near_via_ohm, true), ("far_via_ohm", self.far_via_ohm, true)];
        values.extend([("near_farad", self.near_farad, false), ("far_farad", self.far_farad, false)]);
        for leg in &self.legs {
            values.extend([("leg length_um", leg.length_um, true), ("leg ohm", leg.ohm, true), ("leg farad", leg.farad, false)]);
        }
        for (key, value, positive) in values {
            let fits = value.is_finite() && if positive { value > 0.0 } else { value >= 0.0 };
            if !fits {
                bail!("{name}: {key} = {value} must be finite and {}", if positive { "positive" } else { "0 or more" });
            }
        }
        Ok(())
    }

    pub fn length_um(&self) -> f64 {
        self.legs.iter().map(|leg| leg.length_um).sum()
    }
}

// near pin, near via, N pi sections per leg (ohm/N in series, farad/2N at each end), far via, far pin
pub fn expand(ladder: &Ladder) -> Result<Network> {
    ladder.check()?;
    let sections = ladder.sections;
    let mut nodes = vec![NEAR_PIN.to_string()];
    let mut resistors = Vec::new();
    let mut farads = vec![ladder.near_farad];

    let mut add = |name: String, from: usize, ohm: f64, farads: &mut Vec<f64>, nodes: &mut Vec<String>| -> usize {
        nodes.push(name);
        farads.push(0.0);
        let to = nodes.len() - 1;
        resistors.push(Resistor { from, to, ohm });
        to
    };

    let mut last = add("leg1_0".into(), 0, ladder.near_via_ohm, &mut farads, &mut nodes);
    for (number, leg) in ladder.legs.iter().enumerate() {
        let each = leg.farad / (2 * sections) as f64;
        for section in 1..=sections {
            let next = add(format!("leg{}_{section}", number + 1), last, leg.ohm / sections as f64, &mut farads, &mut nodes);
            farads[last] += each;
            farads[next] += each;
            last = next;
        }
    }
    let far = add(FAR_PIN.into(), last, ladder.far_via_ohm, &mut farads, &mut nodes);
    farads[far] += ladder.far_farad;

    let capacitors = farads.iter().enumerate().filter(|(_, farad)| **farad > 0.0).map(|(node, farad)| Capacitor { node, farad: *farad }).collect();
    Ok(Network { nodes, resistors, capacitors })
}

pub fn drawn_farad(tech: &Tech, layer: &str, length_um: f64, width_um: f64) -> Result<f64> {
    let metal = tech.metal(layer)?;
    Ok((length_um * width_um * metal.area_af_per_um2 + 2.0 * (length_um + width_um) * metal.perimeter_af_per_um) * 1e-18)
}

// Magic puts the ground capacitance of the whole net on one node, so the ladder keeps Magic's total
// and shares it over the two pad stacks and the legs in proportion to their drawn capacitance.
pub fn build(layout: &Layout, net: &WireNet, tech: &Tech, sections: usize) -> Result<Ladder> {
    let legs_count = layout.legs_um.len();
    if net.pieces_ohm.len() != legs_count + 2 {
        bail!("{}: {} resistance pieces for {} legs", layout.name, net.pieces_ohm.len(), legs_count);
    }
    let mut pad = 0.0;
    for (layer, side) in &layout.pads_um {
        pad += drawn_farad(tech, layer, *side, *side)?;
    }
    let mut shares = vec![pad];
    for length in &layout.legs_um {
        shares.push(drawn_farad(tech, &layout.layer, *length, layout.width_um)?);
    }
    shares.push(pad);
    let drawn: f64 = shares.iter().sum();
    let farads: Vec<f64> = shares.iter().map(|share| net.magic_farad * share / drawn).collect();

    let legs = layout
        .legs_um
        .iter()
        .enumerate()
        .map(|(index, length)| Leg { length_um: *length, ohm: net.pieces_ohm[index + 1], farad: farads[index + 1] })
        .collect();
    let ladder = Ladder {
        name: layout.name.clone(),
        driver: layout.driver.clone(),
        pin: layout.pin.clone(),
        layer: layout.layer.clone(),
        legs,
        near_via_ohm: net.pieces_ohm[0],
        far_via_ohm: net.pieces_ohm[legs_count + 1],
        near_farad: farads[0],
        far_farad: farads[legs_count + 1],
        sections,
        magic_ohm: net.magic_ohm,
        magic_farad: net.magic_farad,
    };
    let network = expand(&ladder)?;
    let (ohm, farad) = (network.total_ohm(), network.total_farad());
    if (ohm - ladder.magic_ohm).abs() > 1e-9 * ladder.magic_ohm || (farad - ladder.magic_farad).abs() > 1e-9 * ladder.magic_farad {
        bail!("{}: the ladder holds {ohm} ohm and {farad} F, where Magic gives {} ohm and {} F", ladder.name, ladder.magic_ohm, ladder.magic_farad);
    }
    Ok(ladder)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ladder(legs: &[(f64, f64, f64)], sections: usize) -> Ladder {
        let legs: Vec<Leg> = legs.iter().map(|(length_um, ohm, farad)| Leg { length_um: *length_um, ohm: *ohm, farad: *farad }).collect();
        let magic_ohm = 9.3 + 17.2 + legs.iter().map(|leg| leg.ohm).sum::<f64>();
        let magic_farad = 0.3e-15 + 0.4e-15 + legs.iter().map(|leg| leg.farad).sum::<f64>();
        Ladder {
            name: "dfrtp_4_Q_met2_L600_200".into(),
            driver: "sky130_fd_sc_hd__dfrtp_4".into(),
            pin: "Q".into(),
            layer: "met2".into(),
            legs,
            near_via_ohm: 9.3,
            far_via_ohm: 17.2,
            near_farad: 0.3e-15,
            far_farad: 0.4e-15,
            sections,
            magic_ohm,
            magic_farad,
        }
    }

    #[test]
    fn an_l_expands_into_two_legs_of_sections() {
        let l = ladder(&[(600.0, 540.0, 60e-15), (200.0, 180.0, 20e-15)], 20);
        let network = expand(&l).unwrap();
        assert_eq!(network.nodes.len(), 1 + 1 + 20 + 20 + 1);
        assert_eq!(network.nodes.first().unwrap(), NEAR_PIN);
        assert_eq!(network.nodes.last().unwrap(), FAR_PIN);
        assert_eq!(network.nodes[21], "leg1_20");
        assert_eq!(network.resistors.len(), 42);
        assert_eq!(network.resistors[0], Resistor { from: 0, to: 1, ohm: 9.3 });
        assert!((network.resistors[1].ohm - 27.0).abs() < 1e-12);
        assert!((network.resistors[21].ohm - 9.0).abs() < 1e-12);
        assert_eq!(network.resistors[41], Resistor { from: 41, to: 42, ohm: 17.2 });
        assert!((network.total_ohm() - l.magic_ohm).abs() < 1e-9);
        assert!((network.total_farad() - l.magic_farad).abs() < 1e-27);

        // the corner node takes half a section of each leg
        let corner = network.capacitors.iter().find(|capacitor| capacitor.node == 21).unwrap();
        assert!((corner.farad - (1.5e-15 + 0.5e-15)).abs() < 1e-27);
        let inner = network.capacitors.iter().find(|capacitor| capacitor.node == 10).unwrap();
        assert!((inner.farad - 3e-15).abs() < 1e-27);
        assert_eq!(network.capacitors[0], Capacitor { node: 0, farad: 0.3e-15 });
        assert_eq!(network.capacitors.iter().map(|capacitor| capacitor.node).collect::<Vec<_>>(), (0..43).collect::<Vec<_>>());
    }

    #[test]
    fn one_section_is_a_single_pi() {
        let network = expand(&ladder(&[(300.0, 270.0, 30e-15)], 1)).unwrap();
        assert_eq!(network.nodes, ["near", "leg1_0", "leg1_1", "far"]);
        let farads: Vec<f64> = network.capacitors.iter().map(|capacitor| capacitor.farad).collect();
        assert_eq!(farads, [0.3e-15, 15e-15, 15e-15, 0.4e-15]);
    }

    #[test]
    fn bad_ladders_fail_with_their_name() {
        let error = expand(&ladder(&[], 20)).unwrap_err().to_string();
        assert_eq!(error, "dfrtp_4_Q_met2_L600_200: 0 legs, where a ladder has one (straight) or two (L)");
        let error = expand(&ladder(&[(300.0, 270.0, 30e-15)], 0)).unwrap_err().to_string();
        assert!(error.contains("0 sections per leg"), "{error}");
        let mut zero = ladder(&[(300.0, 270.0, 30e-15)], 20);
        zero.near_via_ohm = 0.0;
        assert!(expand(&zero).unwrap_err().to_string().contains("near_via_ohm = 0 must be finite and positive"));
        let mut negative = ladder(&[(300.0, 270.0, 30e-15)], 20);
        negative.legs[0].farad = -1e-15;
        assert!(expand(&negative).unwrap_err().to_string().contains("leg farad = -0.000000000000001 must be finite and 0 or more"));
        let mut bare = ladder(&[(300.0, 270.0, 0.0)], 20);
        bare.near_farad = 0.0;
        assert!(expand(&bare).is_ok());
    }

    #[test]
    fn round_trips_through_json() {
        let l = ladder(&[(600.0, 540.0, 60e-15), (200.0, 180.0, 20e-15)], 20);
        let text = serde_json::to_string_pretty(&l).unwrap();
        assert_eq!(serde_json::from_str::<Ladder>(&text).unwrap(), l);
        assert!(text.contains("\"near_via_ohm\": 9.3"));
    }
}
