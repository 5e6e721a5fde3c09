use crate::reduce::{self, RcNetwork};
use crate::spice::measure::parse_points;
use crate::spice::runner::{run_deck, Usage};
use crate::spice::template::render_file;
use crate::wire::check::net_name;
use crate::wire::deck::{ladder_params, point_values};
use crate::wire::ladder::Ladder;
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;

pub const ELMORE_RELTOL: &str = "1e-6";

// the largest step is this share of the point's smallest node Elmore delay
pub const STEP_SHARE: f64 = 0.01;

// the transient runs this far past the largest node Elmore delay, which bounds every 50% crossing of an RC tree
pub const STOP_PAST_ELMORE: f64 = 1.2;

#[derive(Clone, Debug, PartialEq)]
pub struct NodeMargin {
    pub point: String,
    pub node: String,
    pub elmore: f64,
    pub crossing: f64,
}

impl NodeMargin {
    pub fn margin(&self) -> f64 {
        self.elmore - self.crossing
    }
}

pub struct ElmoreMargin {
    pub nodes: Vec<NodeMargin>,
    pub least: NodeMargin,
    pub usage: Usage,
}

impl ElmoreMargin {
    pub fn line(&self) -> String {
        format!("elmore_margin_s = {:.4e}\n", self.least.margin())
    }
}

// nodes of decks/wire_ladder.sp
pub fn deck_nodes(sections: usize) -> Vec<String> {
    let mut nodes = vec!["near".to_string()];
    nodes.extend((0..=2 * sections).map(|index| format!("wire{index}")));
    nodes.push("far".into());
    nodes
}

// The network that decks/wire_ladder.sp builds for a point, the second leg of a straight wire included,
// with the load and the receiver pin at node far.
pub fn deck_network(ladder: &Ladder, load: f64, pin: f64) -> Result<RcNetwork> {
    let [near_via, far_via, near_farad, far_farad, leg1_ohm, leg1_farad, leg2_ohm, leg2_farad, far_load] = point_values(ladder, load + pin)?;
    let sections = ladder.sections;
    ensure!(sections > 0, "{}: a leg needs one or more sections", ladder.name);
    let nodes = deck_nodes(sections);
    let far = nodes.len() - 1;
    let mut farads = vec![0.0; nodes.len()];
    let mut resistors = vec![(0, 1, near_via)];
    farads[0] += near_farad;
    for (leg, (ohm, farad)) in [(leg1_ohm, leg1_farad), (leg2_ohm, leg2_farad)].into_iter().enumerate() {
        for section in 0..sections {
            let from = 1 + leg * sections + section;
            resistors.push((from, from + 1, ohm / sections as f64));
            farads[from] += farad / (2 * sections) as f64;
            farads[from + 1] += farad / (2 * sections) as f64;
        }
    }
    resistors.push((far - 1, far, far_via));
    farads[far] += far_farad + far_load;
    Ok(RcNetwork {
        name: net_name(ladder, load),
        nodes,
        resistors,
        capacitors: farads.into_iter().enumerate().filter(|(_, farad)| *farad > 0.0).collect(),
        sinks: vec![far],
    })
}

// node Elmore delays without the driver pin
fn elmore_of(ladder: &Ladder, load: f64, pin: f64) -> Result<(String, Vec<(String, f64)>)> {
    let network = deck_network(ladder, load, pin)?;
    let reduction = reduce::reduce(&network).map_err(anyhow::Error::from)?;
    let delays = network.nodes.iter().cloned().zip(reduction.elmore).skip(1).collect();
    Ok((network.name, delays))
}

// least margin, first on a tie
pub fn least(nodes: &[NodeMargin]) -> Result<NodeMargin> {
    let mut held: Option<&NodeMargin> = None;
    for node in nodes {
        ensure!(
            node.margin().is_finite(),
            "point {} node {}: Elmore delay {:e} s and crossing {:e} s",
            node.point,
            node.node,
            node.elmore,
            node.crossing
        );
        if held.is_none_or(|least| node.margin() < least.margin()) {
            held = Some(node);
        }
    }
    held.cloned().context("no node margins")
}

// The Elmore delay bounds the 50% delay of every node of an RC tree under a step, so a negative
// margin means a wrong crossing or a wrong reduction.
pub fn judge(least: &NodeMargin) -> Result<()> {
    if !(least.margin() >= 0.0) {
        bail!(
            "point {} node {}: 50% crossing at {:e} s after the step, past its Elmore delay of {:e} s",
            least.point,
            least.node,
            least.crossing,
            least.elmore
        );
    }
    Ok(())
}

// every point is a ladder and its far-end load, to which the receiver pin is added
pub fn run(points: &[(Ladder, f64)], pin: f64, decks: &Path, folder: &Path) -> Result<ElmoreMargin> {
    run_with(points, pin, decks, folder, ELMORE_RELTOL, STEP_SHARE, STOP_PAST_ELMORE)
}

pub fn run_with(
    points: &[(Ladder, f64)],
    pin: f64,
    decks: &Path,
    folder: &Path,
    reltol: &str,
    step_share: f64,
    stop_past: f64,
) -> Result<ElmoreMargin> {
    ensure!(pin.is_finite() && pin > 0.0, "receiver pin capacitance {pin:e} F must be positive");
    let loaded: Vec<(Ladder, f64)> = points.iter().map(|(ladder, load)| (ladder.clone(), load + pin)).collect();
    let mut params = ladder_params(&loaded)?;
    let mut delays = Vec::new();
    for (ladder, load) in points {
        delays.push(elmore_of(ladder, *load, pin).with_context(|| format!("point {} at {load:e} F", ladder.name))?);
    }

    let mut tmax = Vec::new();
    let mut tstop = Vec::new();
    for (name, nodes) in &delays {
        let smallest = nodes.iter().map(|(_, delay)| *delay).fold(f64::INFINITY, f64::min);
        let largest = nodes.iter().map(|(_, delay)| *delay).fold(0.0, f64::max);
        ensure!(smallest > 0.0 && smallest.is_finite(), "net {name}: smallest node Elmore delay {smallest:e} s");
        tmax.push(format!("\"{:e}\"", step_share * smallest));
        tstop.push(format!("\"{:e}\"", stop_past * largest));
    }
    let nodes: Vec<String> = delays[0].1.iter().map(|(node, _)| node.clone()).collect();
    let measures: Vec<String> = nodes.iter().map(|node| format!("half_{node}")).collect();
    let crossings: Vec<String> =
        nodes.iter().zip(&measures).map(|(node, measure)| format!("  meas tran {measure} when v({node})=0.5 rise=1")).collect();
    params.insert("reltol".into(), reltol.into());
    params.insert("tmax_values".into(), tmax.join(" "));
    params.insert("tstop_values".into(), tstop.join(" "));
    params.insert("crossings".into(), crossings.join("\n"));

    let deck = render_file(&decks.join("elmore_step.sp"), &params)?;
    let run = run_deck(folder, "elmore_step", &deck)?;
    let shown = run.deck.display().to_string();
    let names: Vec<&str> = measures.iter().map(String::as_str).collect();
    let found = parse_points(&run.log, &shown, &names, points.len())?;

    let mut margins = Vec::new();
    for ((name, nodes), point) in delays.iter().zip(&found) {
        for ((node, elmore), measure) in nodes.iter().zip(&names) {
            margins.push(NodeMargin { point: name.clone(), node: node.clone(), elmore: *elmore, crossing: point[*measure] });
        }
    }
    let least = least(&margins)?;
    judge(&least).with_context(|| shown.clone())?;
    Ok(ElmoreMargin { nodes: margins, least, usage: run.usage })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::wire::deck::tests::{decks, scratch, straight};
    use crate::wire::ladder::expand;

    fn node(point: &str, elmore: f64, crossing: f64) -> NodeMargin {
        NodeMargin { point: point.into(), node: "wire3".into(), elmore, crossing }
    }

    #[test]
    fn the_least_margin_is_found_in_either_order() {
        let nodes = vec![node("a", 10e-12, 7e-12), node("b", 10e-12, 8e-12), node("c", 10e-12, 6e-12)];
        assert_eq!(least(&nodes).unwrap().point, "b");
        let reversed: Vec<NodeMargin> = nodes.iter().rev().cloned().collect();
        assert_eq!(least(&reversed).unwrap().point, "b");
        let tied = vec![node("a", 10e-12, 8e-12), node("b", 10e-12, 8e-12)];
        assert_eq!(least(&tied).unwrap().point, "a");
        assert!(least(&[]).is_err());
        assert!(least(&[node("a", 10e-12, f64::NAN)]).is_err());
    }

    #[test]
    fn a_crossing_past_the_elmore_delay_fails() {
        assert!(judge(&node("a", 10e-12, 10e-12)).is_ok());
        assert!(judge(&node("a", 10e-12, 9.999e-12)).is_ok());
        let error = judge(&node("a", 10e-12, 10.001e-12)).unwrap_err().to_string();
        assert!(error.starts_with("point a node wire3: 50% crossing at 1.0001e-11 s"), "{error}");
        assert!(judge(&node("a", f64::NAN, 1e-12)).is_err());
    }

    // the deck's network carries the ladder's totals, the second leg of a straight wire and the far load
    #[test]
    fn the_deck_network_holds_the_ladder_and_the_far_load() {
        let ladder = straight();
        let network = deck_network(&ladder, 25e-15, 3.417e-15).unwrap();
        assert_eq!(network.name, "dfrtp_4_Q_met1_s300_c25");
        assert_eq!(network.nodes.len(), 2 * 20 + 3);
        assert_eq!((network.nodes[1].as_str(), network.nodes[41].as_str(), network.nodes[42].as_str()), ("wire0", "wire40", "far"));
        let ohm: f64 = network.resistors.iter().map(|resistor| resistor.2).sum();
        let farad: f64 = network.capacitors.iter().map(|capacitor| capacitor.1).sum();
        let expanded = expand(&ladder).unwrap();
        assert!((ohm - expanded.total_ohm() - 1e-2).abs() < 1e-9, "{ohm}");
        assert!((farad - expanded.total_farad() - 28.417e-15).abs() < 1e-27, "{farad:e}");

        // the far-end Elmore delay of the deck and of the ladder's own expansion differ by the 10 mohm leg
        let (_, delays) = elmore_of(&ladder, 25e-15, 3.417e-15).unwrap();
        let far = delays.last().unwrap().1;
        let mut plain = RcNetwork {
            name: "plain".into(),
            nodes: expanded.nodes.clone(),
            resistors: expanded.resistors.iter().map(|resistor| (resistor.from, resistor.to, resistor.ohm)).collect(),
            capacitors: expanded.capacitors.iter().map(|capacitor| (capacitor.node, capacitor.farad)).collect(),
            sinks: vec![expanded.nodes.len() - 1],
        };
        plain.capacitors.push((expanded.nodes.len() - 1, 28.417e-15));
        let reference = reduce::reduce(&plain).unwrap().elmore[expanded.nodes.len() - 1];
        assert!((far - reference - 1e-2 * (0.6e-15 + 28.417e-15)).abs() < 1e-9 * reference, "{far:e} {reference:e}");
    }

    fn fixture(name: &str) -> Ladder {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/wires").join(format!("{name}.json"));
        serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
    }

    // the 70 um met1 ladder of a real run, at both unseen loads, with clkbuf_8 A of igrc's tt Liberty
    #[test]
    fn every_node_of_a_short_ladder_keeps_a_clear_margin() {
        let liberty = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/tt/sky130_fd_sc_hd__clkbuf_8.lib");
        let pin = crate::spef::sta::pin_capacitance(&liberty, "sky130_fd_sc_hd__clkbuf_8", "A").unwrap().rise;
        let ladder = fixture("dfrtp_4_Q_met1_s70");
        let folder = scratch("elmore");
        let margin = run(&[(ladder.clone(), 5e-15), (ladder, 25e-15)], pin, &decks(), &folder).unwrap();
        assert_eq!(margin.nodes.len(), 2 * 42);
        for node in &margin.nodes {
            assert!(node.margin() > 0.2 * node.elmore, "{node:?}");
        }
        assert_eq!(margin.line(), format!("elmore_margin_s = {:.4e}\n", margin.least.margin()));
        let _ = std::fs::remove_dir_all(&folder);
    }

    // a transient that stops before the far end reaches 50% leaves its measure failed
    #[test]
    fn a_crossing_not_reached_fails_the_deck() {
        let folder = scratch("elmore_short");
        let outcome = run_with(&[(fixture("dfrtp_4_Q_met1_s70"), 5e-15)], 3.417e-15, &decks(), &folder, ELMORE_RELTOL, STEP_SHARE, 0.3);
        let error = format!("{:#}", outcome.err().expect("a crossing past the stop must fail"));
        assert!(error.contains("elmore_step.sp") && error.contains("half_"), "{error}");
        let _ = std::fs::remove_dir_all(&folder);
    }
}
