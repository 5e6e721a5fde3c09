use crate::reduce::{self, RcNetwork};
use crate::spef::{self, ReducedNet, Terminal};
use crate::spice::measure::Point;
use crate::wire::deck::model_values;
use crate::wire::ladder::{self, Ladder};
use anyhow::{bail, ensure, Context, Result};
use std::path::{Path, PathBuf};

pub const EDGES: [&str; 2] = ["rise", "fall"];

// the wire bound of the specification, a share of the reference or a time, whichever is larger
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub pct: f64,
    pub seconds: f64,
}

impl Bound {
    pub fn new(pct: f64, seconds: f64) -> Result<Bound> {
        ensure!(
            pct.is_finite() && pct > 0.0 && seconds.is_finite() && seconds > 0.0,
            "a wire bound of {pct}% or {seconds:e} s must be finite and positive"
        );
        Ok(Bound { pct, seconds })
    }

    pub fn at(&self, reference: f64) -> f64 {
        (self.pct / 100.0 * reference.abs()).max(self.seconds)
    }

    pub fn share(&self, model: f64, reference: f64) -> f64 {
        (model - reference).abs() / self.at(reference)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub value: f64,
    pub point: String,
    pub edge: &'static str,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub delay: Worst,
    pub slew: Worst,
    pub input_to_far_pct: Worst,
}

impl Figures {
    pub fn passes(&self) -> bool {
        self.delay.value <= 1.0 && self.slew.value <= 1.0
    }

    pub fn lines(&self) -> String {
        format!(
            "wire_delay_share = {:.4}\nwire_slew_share = {:.4}\ninput_to_far_error_pct = {:.4}\n",
            self.delay.value, self.slew.value, self.input_to_far_pct.value
        )
    }

    pub fn describe(&self) -> String {
        let row = |label: &str, worst: &Worst| format!("{label} {:.4} at {} {}", worst.value, worst.point, worst.edge);
        [row("worst delay share", &self.delay), row("worst slew share", &self.slew), row("worst input-to-far error (%)", &self.input_to_far_pct)]
            .join("\n")
    }
}

fn measure(point: &Point, name: &str, label: &str, run: &str) -> Result<f64> {
    match point.get(name) {
        Some(value) if value.is_finite() && *value > 0.0 => Ok(*value),
        Some(value) => bail!("{label}: {run} {name} is {value:e} s"),
        None => bail!("{label}: {run} has no {name}"),
    }
}

// keeps the first of equal values, so the order of the points decides a tie
fn keep_larger(held: &mut Option<Worst>, value: f64, point: &str, edge: &'static str) {
    if held.as_ref().is_none_or(|worst| value > worst.value) {
        *held = Some(Worst { value, point: point.to_string(), edge });
    }
}

// model against reference
pub fn figures(names: &[String], model: &[Point], reference: &[Point], bound: Bound) -> Result<Figures> {
    ensure!(!names.is_empty(), "the wire check has no points");
    ensure!(
        model.len() == names.len() && reference.len() == names.len(),
        "the wire check has {} points, with {} model and {} reference results",
        names.len(),
        model.len(),
        reference.len()
    );
    let (mut delay, mut slew, mut input) = (None, None, None);
    for ((name, model), reference) in names.iter().zip(model).zip(reference) {
        for edge in EDGES {
            let pair = |measure_name: &str| -> Result<(f64, f64)> {
                let full = format!("{measure_name}_{edge}");
                Ok((measure(model, &full, name, "model")?, measure(reference, &full, name, "reference")?))
            };
            let (model_delay, reference_delay) = pair("near_to_far")?;
            let (model_slew, reference_slew) = pair("far_slew")?;
            let (model_input, reference_input) = pair("input_to_far")?;
            keep_larger(&mut delay, bound.share(model_delay, reference_delay), name, edge);
            keep_larger(&mut slew, bound.share(model_slew, reference_slew), name, edge);
            keep_larger(&mut input, 100.0 * (model_input - reference_input).abs() / reference_input, name, edge);
        }
    }
    Ok(Figures { delay: delay.context("no delay")?, slew: slew.context("no slew")?, input_to_far_pct: input.context("no input-to-far delay")? })
}

// net name of a ladder and its far-end load in fF (dfrtp_4_Q_met1_s300_c25)
pub fn net_name(ladder: &Ladder, load: f64) -> String {
    let femto = (load * 1e15 * 1e6).round() / 1e6;
    format!("{}_c{}", ladder.name, format!("{femto}").replace('.', "p"))
}

pub fn reduced_path(spef_folder: &Path, net: &str) -> PathBuf {
    spef_folder.join(format!("{net}.rnet.spef"))
}

// The reduction of the expanded ladder with the load and the receiver pin at the far end, as
// igrc reduce writes it to the *R_NET.
pub fn reduced_net(ladder: &Ladder, load: f64, pin: f64) -> Result<ReducedNet> {
    let network = ladder::expand(ladder)?;
    let far = network.nodes.len() - 1;
    let name = net_name(ladder, load);
    let mut capacitors: Vec<(usize, f64)> = network.capacitors.iter().map(|capacitor| (capacitor.node, capacitor.farad)).collect();
    capacitors.push((far, load + pin));
    let rc = RcNetwork {
        name: name.clone(),
        nodes: network.nodes,
        resistors: network.resistors.iter().map(|resistor| (resistor.from, resistor.to, resistor.ohm)).collect(),
        capacitors,
        sinks: vec![far],
    };
    let reduction = reduce::reduce(&rc)?;
    let sink = reduction.sinks.first().context("no sink")?;
    let fit = sink.two_pole.clone()?;
    let net = ReducedNet {
        name,
        driver: Terminal::new("driver", &ladder.pin),
        driver_cell: ladder.driver.clone(),
        receiver: Terminal::new("receiver", "A"),
        c_near: reduction.pi.c_near,
        r: reduction.pi.r,
        c_far: reduction.pi.c_far,
        elmore: reduction.elmore[far],
        poles: fit.poles,
        residues: fit.residues,
    };
    net.check()?;
    Ok(net)
}

// The model of a net as igrc reduce wrote it, read back in SI: c_near and c_far in F, r in ohm,
// the poles and residues in 1/s.
pub fn read_model(path: &Path, expected: &str) -> Result<ReducedNet> {
    let shown = path.display();
    let file = spef::reader::read(path)?;
    let reduced = file.reduced();
    ensure!(file.nets.len() == 1 && reduced.len() == 1, "{shown}: {} nets, where the reduced file of a wire holds one *R_NET", file.nets.len());
    let net = reduced[0].clone();
    ensure!(net.name == expected, "{shown}: net {}, where {expected} was expected", net.name);
    model_values(&net).with_context(|| shown.to_string())?;
    Ok(net)
}

pub fn read_models(points: &[(Ladder, f64)], spef_folder: &Path) -> Result<Vec<ReducedNet>> {
    points
        .iter()
        .map(|(ladder, load)| {
            let name = net_name(ladder, *load);
            read_model(&reduced_path(spef_folder, &name), &name)
        })
        .collect()
}

// every wire and load of a set for one driver pin
pub fn set_points(config: &crate::config::Config, set: &str, cell: &str, pin: &str) -> Result<Vec<(Ladder, f64)>> {
    let wires = match set {
        "training" => &config.wires.training,
        "unseen" => &config.wires.unseen,
        _ => bail!("wire set {set}: a wire set is training or unseen"),
    };
    let mut points = Vec::new();
    for (layer, legs) in wires.wires() {
        let name = crate::wire::layout::layout_name(cell, pin, &layer, &legs);
        let (path, _) = crate::wire::ladder_paths(&config.build_dir(), &name);
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read the ladder, run igrc wires first", path.display()))?;
        let ladder: Ladder = serde_json::from_str(&text).with_context(|| format!("{}: not a ladder", path.display()))?;
        ensure!(
            ladder.name == name && ladder.driver == cell && ladder.pin == pin,
            "{}: holds ladder {} of {} {}",
            path.display(),
            ladder.name,
            ladder.driver,
            ladder.pin
        );
        for load in &wires.loads_ff {
            points.push((ladder.clone(), load * 1e-15));
        }
    }
    Ok(points)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::wire::deck::tests::{bent, straight};
    use crate::wire::deck::{WireBench, MODEL_GAIN_TOLERANCE};

    fn bound() -> Bound {
        Bound::new(5.0, 2e-12).unwrap()
    }

    // delays and slews of both edges, the input-to-far delay 100 ps above the wire delay
    pub(crate) fn results(delay: f64, slew: f64) -> Point {
        let mut pairs = Vec::new();
        for edge in EDGES {
            pairs.push((format!("near_to_far_{edge}"), delay));
            pairs.push((format!("far_slew_{edge}"), slew));
            pairs.push((format!("input_to_far_{edge}"), delay + 100e-12));
        }
        pairs.into_iter().collect()
    }

    fn names(count: usize) -> Vec<String> {
        (0..count).map(|index| format!("net{index}")).collect()
    }

    #[test]
    fn the_bound_is_a_share_or_a_time_whichever_is_larger() {
        let bound = bound();
        assert!((bound.at(100e-12) - 5e-12).abs() < 1e-24);
        assert_eq!(bound.at(10e-12), 2e-12);
        assert_eq!(bound.at(40e-12), 2e-12);
        assert!((bound.share(105e-12, 100e-12) - 1.0).abs() < 1e-9);
        assert!((bound.share(11e-12, 10e-12) - 0.5).abs() < 1e-9);
        assert!(Bound::new(0.0, 2e-12).is_err() && Bound::new(5.0, f64::NAN).is_err() && Bound::new(-5.0, 2e-12).is_err());
    }

    #[test]
    fn a_point_just_past_the_bound_fails_and_one_just_inside_passes() {
        let reference = vec![results(100e-12, 200e-12)];
        let inside = figures(&names(1), &[results(104.99e-12, 200e-12)], &reference, bound()).unwrap();
        assert!(inside.passes() && inside.delay.value < 1.0, "{inside:?}");
        let past = figures(&names(1), &[results(105.01e-12, 200e-12)], &reference, bound()).unwrap();
        assert!(!past.passes() && past.delay.value > 1.0, "{past:?}");

        // slew 200 ps: 5% is 10 ps
        let past = figures(&names(1), &[results(100e-12, 189.99e-12)], &reference, bound()).unwrap();
        assert!(!past.passes() && past.slew.value > 1.0 && past.delay.value == 0.0, "{past:?}");
        let inside = figures(&names(1), &[results(100e-12, 190.01e-12)], &reference, bound()).unwrap();
        assert!(inside.passes(), "{inside:?}");

        // a short wire is held to 2 ps
        let short = vec![results(1e-12, 30e-12)];
        assert!(figures(&names(1), &[results(2.99e-12, 30e-12)], &short, bound()).unwrap().passes());
        assert!(!figures(&names(1), &[results(3.01e-12, 30e-12)], &short, bound()).unwrap().passes());
    }

    #[test]
    fn the_worst_point_is_found_in_either_order() {
        let reference = vec![results(100e-12, 200e-12), results(100e-12, 200e-12)];
        let model = vec![results(102e-12, 204e-12), results(103e-12, 202e-12)];
        let found = figures(&names(2), &model, &reference, bound()).unwrap();
        assert!((found.delay.value - 0.6).abs() < 1e-9 && found.delay.point == "net1", "{found:?}");
        assert!((found.slew.value - 0.4).abs() < 1e-9 && found.slew.point == "net0", "{found:?}");
        assert!((found.input_to_far_pct.value - 1.5).abs() < 1e-9 && found.input_to_far_pct.point == "net1", "{found:?}");

        let reversed: Vec<Point> = model.iter().rev().cloned().collect();
        let found = figures(&names(2), &reversed, &reference, bound()).unwrap();
        assert!((found.delay.value - 0.6).abs() < 1e-9 && found.delay.point == "net0", "{found:?}");
        assert!((found.slew.value - 0.4).abs() < 1e-9 && found.slew.point == "net1", "{found:?}");

        // the falling edge alone off
        let mut falling = results(100e-12, 200e-12);
        falling.insert("near_to_far_fall".into(), 103e-12);
        let found = figures(&names(1), &[falling], &reference[..1], bound()).unwrap();
        assert_eq!((found.delay.edge, found.delay.point.as_str()), ("fall", "net0"));
        assert!((found.delay.value - 0.6).abs() < 1e-9);
    }

    #[test]
    fn the_figures_print_as_name_and_value() {
        let found = figures(&names(1), &[results(102e-12, 204e-12)], &[results(100e-12, 200e-12)], bound()).unwrap();
        assert_eq!(found.lines(), "wire_delay_share = 0.4000\nwire_slew_share = 0.4000\ninput_to_far_error_pct = 1.0000\n");
        assert!(found.describe().contains("worst delay share 0.4000 at net0 rise"), "{}", found.describe());
    }

    #[test]
    fn missing_or_bad_results_fail() {
        let good = vec![results(100e-12, 200e-12)];
        assert!(figures(&[], &[], &[], bound()).is_err());
        assert!(figures(&names(2), &good, &good, bound()).is_err());
        let mut missing = results(100e-12, 200e-12);
        missing.remove("far_slew_fall");
        let error = figures(&names(1), &[missing], &good, bound()).unwrap_err().to_string();
        assert_eq!(error, "net0: model has no far_slew_fall");
        for bad in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
            let mut wrong = results(100e-12, 200e-12);
            wrong.insert("near_to_far_rise".into(), bad);
            assert!(figures(&names(1), &good, &[wrong], bound()).unwrap_err().to_string().starts_with("net0: reference near_to_far_rise"));
        }
    }

    #[test]
    fn nets_are_named_after_the_ladder_and_the_load() {
        assert_eq!(net_name(&straight(), 25e-15), "dfrtp_4_Q_met1_s300_c25");
        assert_eq!(net_name(&bent(), 5e-15), "dfrtp_4_Q_met1_L150_450_c5");
        assert_eq!(net_name(&straight(), 0.0), "dfrtp_4_Q_met1_s300_c0");
        assert_eq!(net_name(&straight(), 0.5e-15), "dfrtp_4_Q_met1_s300_c0p5");
    }

    // the 300 um line of the SPEF tests, 0.9 ohm and 0.1 fF per um, gives the same model
    #[test]
    fn a_ladder_reduces_as_igrc_reduce_writes_it() {
        let pin = 3.417e-15;
        let net = reduced_net(&straight(), 25e-15, pin).unwrap();
        assert_eq!(
            (net.name.as_str(), net.driver.to_string().as_str(), net.receiver.to_string().as_str()),
            ("dfrtp_4_Q_met1_s300_c25", "driver:Q", "receiver:A")
        );
        let total = 30e-15 + 0.4e-15 + 0.6e-15 + 25e-15 + pin;
        assert!((net.c_near + net.c_far - total).abs() < 1e-9 * total, "{net:?}");
        let gain: f64 = net.poles.iter().zip(net.residues).map(|(pole, residue)| -residue / pole).sum();
        assert!((gain - 1.0).abs() < 1e-9, "{gain}");
        assert!(net.poles[0] > net.poles[1] && net.poles[1] < 0.0, "{net:?}");
        model_values(&net).unwrap();
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wire_check").join(name)
    }

    #[test]
    fn a_reduced_file_reads_back_in_si() {
        let net = read_model(&case("wire300.rnet.spef"), "wire300").unwrap();
        assert!(
            (net.c_near - 5.58378277e-15).abs() < 1e-24 && (net.r - 144.289831).abs() < 1e-9 && (net.c_far - 27.8332342e-15).abs() < 1e-24,
            "{net:?}"
        );
        assert!((net.poles[0] + 0.245991388e12).abs() < 1.0 && (net.residues[1] + 0.437480394e12).abs() < 1.0, "{net:?}");
        assert_eq!(net.driver_cell, "sky130_fd_sc_hd__dfrtp_4");
    }

    #[test]
    fn a_missing_or_garbled_reduced_file_fails_with_its_name() {
        let missing = case("nokit.rnet.spef");
        let error = format!("{:#}", read_model(&missing, "nokit").unwrap_err());
        assert!(error.contains("nokit.rnet.spef: cannot read"), "{error}");

        let error = format!("{:#}", read_model(&case("garbled.rnet.spef"), "wire300").unwrap_err());
        assert!(error.contains("garbled.rnet.spef:29:"), "{error}");

        let error = format!("{:#}", read_model(&case("wire300.rnet.spef"), "wire301").unwrap_err());
        assert!(error.contains("wire300.rnet.spef: net wire300, where wire301 was expected"), "{error}");

        // a residue twice its value leaves the far end at 2.26 times the near end
        let error = format!("{:#}", read_model(&case("doubled_residue.rnet.spef"), "wire300").unwrap_err());
        assert!(error.contains("doubled_residue.rnet.spef: net wire300: the poles and residues give a final far-end level of 2.26"), "{error}");
    }

    // the models are read before any deck runs, so a bad file stops the check at once
    #[test]
    fn the_check_stops_on_a_missing_or_garbled_reduced_file() {
        let config = crate::config::Config::default();
        let bench = crate::wire::deck::tests::flop_bench(&config);
        let folder = crate::wire::deck::tests::scratch("spef_cases");
        std::fs::create_dir_all(&folder).unwrap();
        let points = vec![(straight(), 25e-15)];
        let error = format!(
            "{:#}",
            crate::wire::bench::run_pin(&bench, &points, &folder, &folder.join("run"), bound(), 1, None).err().expect("a missing file must fail")
        );
        assert!(error.contains("dfrtp_4_Q_met1_s300_c25.rnet.spef: cannot read"), "{error}");

        let garbled = std::fs::read_to_string(case("garbled.rnet.spef")).unwrap().replace("wire300", "dfrtp_4_Q_met1_s300_c25");
        std::fs::write(reduced_path(&folder, "dfrtp_4_Q_met1_s300_c25"), garbled).unwrap();
        let error = format!(
            "{:#}",
            crate::wire::bench::run_pin(&bench, &points, &folder, &folder.join("run"), bound(), 1, None).err().expect("a garbled file must fail")
        );
        assert!(error.contains("dfrtp_4_Q_met1_s300_c25.rnet.spef:29:"), "{error}");
        assert!(!folder.join("run").exists());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn the_gain_of_the_poles_is_held_to_one() {
        let net = read_model(&case("wire300.rnet.spef"), "wire300").unwrap();
        let moved = |share: f64| {
            let mut moved = net.clone();
            moved.residues[0] -= share * MODEL_GAIN_TOLERANCE * net.poles[0];
            model_values(&moved)
        };
        assert!(moved(0.9).is_ok() && moved(-0.9).is_ok());
        assert!(moved(1.1).is_err() && moved(-1.1).is_err());
    }

    pub(crate) fn fixture(name: &str) -> Ladder {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/wires").join(format!("{name}.json"));
        serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
    }

    pub(crate) fn clkbuf_8_pin() -> f64 {
        let liberty = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/tt/sky130_fd_sc_hd__clkbuf_8.lib");
        spef::sta::pin_capacitance(&liberty, "sky130_fd_sc_hd__clkbuf_8", "A").unwrap().rise
    }

    // the reduced form as igrc reduce writes it, into a folder of SPEF files
    pub(crate) fn write_models(points: &[(Ladder, f64)], folder: &Path) -> Vec<ReducedNet> {
        std::fs::create_dir_all(folder).unwrap();
        let pin = clkbuf_8_pin();
        points
            .iter()
            .map(|(ladder, load)| {
                let net = reduced_net(ladder, *load, pin).unwrap();
                let design = spef::verilog::Design { module: net.name.clone(), ports: Vec::new(), text: String::new() };
                std::fs::write(reduced_path(folder, &net.name), spef::writer::reduced(&net, &design).unwrap()).unwrap();
                net
            })
            .collect()
    }

    // The pi and both pole sections of one net with numbers, element by element. Names and order are
    // those of decks/wire_model.sp, so that both decks give ngspice the same matrix.
    fn written_out(net: &ReducedNet) -> String {
        let unit = 1e-12;
        let mut lines =
            vec![format!("cnear near 0 {:e}", net.c_near), format!("rpi near pi_far {:e}", net.r), format!("cfar pi_far 0 {:e}", net.c_far)];
        for (index, (pole, residue)) in net.poles.iter().zip(net.residues).enumerate() {
            let number = index + 1;
            lines.push(format!("gsection{number} 0 section{number} near 0 {:e}", residue * unit));
            lines.push(format!("csection{number} section{number} 0 {unit:e}"));
            lines.push(format!("rsection{number} section{number} 0 {:e}", -1.0 / (pole * unit)));
        }
        lines.push("bfar far 0 v=v(section1)+v(section2)".into());
        lines.join("\n")
    }

    // A scratch build as CI leaves it for the bench: igrc kit, the ladders of a small unseen set in
    // build/wires and their reduced SPEF in build/spef, with a model header and a netlist of both
    // cells as signoff writes them.
    pub(crate) struct Prepared {
        pub build: PathBuf,
        pub config: crate::config::Config,
        pub header: PathBuf,
        pub netlist: PathBuf,
    }

    pub(crate) fn prepared(name: &str, wires: &[(&str, Vec<f64>)]) -> Prepared {
        use crate::config::{Shapes, WireSet};
        let build = crate::wire::deck::tests::scratch(name);
        let mut config = crate::config::Config { build: build.display().to_string(), ..Default::default() };
        config.wires.unseen = WireSet {
            loads_ff: vec![5.0, 25.0],
            shapes: wires.iter().map(|(layer, legs)| Shapes { layers: vec![layer.to_string()], legs_um: vec![legs.clone()] }).collect(),
        };
        crate::kit::run(&config).unwrap();
        let mut points = Vec::new();
        std::fs::create_dir_all(build.join("wires")).unwrap();
        for (layer, legs) in wires {
            let ladder_name = crate::wire::layout::layout_name(FLOP, "Q", layer, legs);
            let ladder = fixture(&ladder_name);
            std::fs::write(build.join("wires").join(format!("{ladder_name}.json")), serde_json::to_string(&ladder).unwrap()).unwrap();
            for load in &config.wires.unseen.loads_ff {
                points.push((ladder.clone(), load * 1e-15));
            }
        }
        write_models(&points, &build.join("spef"));
        write_spef_record(&build, &points);
        let models = std::fs::read_to_string(build.join("kit/tt/models.spice")).unwrap();
        let header = build.join("header.spice");
        std::fs::write(&header, format!("* tt\n{models}\n.temp 25\n.param vdd=1.8\n")).unwrap();
        let mut cells = String::from("* the cells of the bench\n");
        for cell in [FLOP, crate::wire::deck::RECEIVER] {
            cells.push_str(&std::fs::read_to_string(build.join(format!("kit/cells/{cell}.sp"))).unwrap());
        }
        let netlist = build.join("cells.spice");
        std::fs::write(&netlist, cells).unwrap();
        Prepared { build, config, header, netlist }
    }

    // the record that igrc reduce writes last, over the ladders and reduced files of the points
    pub(crate) fn write_spef_record(build: &Path, points: &[(Ladder, f64)]) {
        use crate::kit::record::hash_file;
        use crate::nets::record::{self, SpefRecord};
        let mut written =
            SpefRecord { run: "test".into(), set: "unseen".into(), wires_run: "test".into(), ladders: Default::default(), files: Default::default() };
        for (ladder, load) in points {
            let json = build.join("wires").join(format!("{}.json", ladder.name));
            written.ladders.insert(ladder.name.clone(), hash_file(&json).unwrap());
            let spef = reduced_path(&build.join("spef"), &net_name(ladder, *load));
            written.files.insert(spef.file_name().unwrap().to_string_lossy().into(), hash_file(&spef).unwrap());
        }
        record::write(&record::path(&build.join("spef"), "unseen"), &written).unwrap();
    }

    pub(crate) fn bench_args(prepared: &Prepared) -> crate::wire::bench::Args {
        crate::wire::bench::Args {
            cell: FLOP.into(),
            pins: Vec::new(),
            corner: Some("tt".into()),
            header: Some(prepared.header.clone()),
            netlist: Some(prepared.netlist.clone()),
            run_dir: prepared.build.join("run/bench"),
            jobs: 1,
            limits: Path::new(env!("CARGO_MANIFEST_DIR")).join(crate::wire::bench::LIMITS),
            figures_only: false,
        }
    }

    const FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";

    // The bench as signoff runs it, on the 70 um met1 and the L 600+200 um met2 wire of a real run at
    // 5 and 25 fF, against decks of the same models written out with numbers. The last point runs on
    // altered values only, so a lost alterparam shows there.
    #[test]
    fn the_bench_matches_a_hand_built_deck() {
        let prepared = prepared("model", &[("met1", vec![70.0]), ("met2", vec![600.0, 200.0])]);
        let config = &prepared.config;
        let runs = crate::wire::bench::measure(config, &bench_args(&prepared)).unwrap();
        let [checked] = runs.as_slice() else { panic!("{} runs", runs.len()) };
        let measured = &checked.model;
        assert_eq!((measured.usage.processes, measured.usage.simulations), (1, 4));
        assert_eq!((checked.reference.usage.processes, checked.reference.usage.simulations), (1, 4));
        assert!(checked.figures.passes(), "{}", checked.figures.describe());
        let margin = checked.elmore.as_ref().unwrap();
        assert_eq!(margin.nodes.len(), 4 * 42);
        assert!(margin.least.margin() > 0.0, "{:?}", margin.least);
        let kept = std::fs::read_to_string(prepared.build.join("run/bench/dfrtp_4_Q/reference.json")).unwrap();
        assert!(kept.contains("dfrtp_4_Q_met2_L600_200_c25") && kept.contains("far_slew_fall"), "{kept}");

        let mut bench = WireBench::new(config, FLOP, "Q", "tt").unwrap();
        bench.decks = crate::wire::deck::tests::decks();
        bench.models = format!(".include \"{}\"", prepared.header.display());
        bench.cell.netlist = prepared.netlist.display().to_string();
        let nets = &checked.nets;
        let names = ["near_to_far_rise", "far_slew_rise", "input_to_far_rise", "near_to_far_fall", "far_slew_fall", "input_to_far_fall"];
        for index in [0, 3] {
            let net = &nets[index];
            let mut params = bench.model_params(nets, bench.settle).unwrap();
            params.insert("elements".into(), written_out(net));
            let deck = crate::spice::template::render_file(&case("hand_model.sp"), &params).unwrap();
            assert!(!deck.text.contains("{c_near") && !deck.text.contains("{pole") && !deck.text.contains("{residue"), "{}", deck.text);
            assert!(deck.text.contains("header.spice") && deck.text.contains("cells.spice"), "{}", deck.text);
            let name = format!("hand{index}");
            let run = crate::spice::runner::run_deck(&prepared.build.join("run").join(&name), &name, &deck).unwrap();
            let hand = crate::spice::measure::parse_points(&run.log, "hand_model.sp", &names, 1).unwrap();
            for name in names {
                let (deck, hand) = (measured.points[index][name], hand[0][name]);
                assert!((deck - hand).abs() < 1e-3 * hand, "{} {name}: model deck {deck:e} s, hand-built {hand:e} s", net.name);
            }
        }

        // a slot too short for the edges of the 600+200 um wire leaves them unmeasured in every deck
        bench.settle = 0.05e-9;
        let outcome = crate::wire::bench::run_pin(
            &bench,
            &checked.points[3..],
            &prepared.build.join("spef"),
            &prepared.build.join("run/short"),
            bound(),
            1,
            None,
        );
        let error = format!("{:#}", outcome.err().expect("an edge never measured must fail the bench"));
        assert!(
            error.contains("wire_model: sky130_fd_sc_hd__dfrtp_4 Q at tt, net dfrtp_4_Q_met2_L600_200_c25: the far end still missed")
                && error.contains("rise not measured (far_max_after_rise = "),
            "{error}"
        );

        // every line is printed, and a figure just past its bound then fails the bench
        let mut runs = runs;
        let mut printed = Vec::new();
        crate::wire::bench::finish(&runs, true, &mut printed).unwrap();
        let text = String::from_utf8(printed).unwrap();
        assert!(text.lines().count() == 6 && text.contains("wire_unsettled_points = 0\n"), "{text}");
        runs[0].figures.slew.value = 1.0001;
        let mut printed = Vec::new();
        let error = crate::wire::bench::finish(&runs, true, &mut printed).unwrap_err().to_string();
        assert!(error.contains("wire_slew_share = 1.0001 is above 1"), "{error}");
        let text = String::from_utf8(printed).unwrap();
        assert!(text.lines().count() == 6 && text.contains("wire_slew_share = 1.0001\n"), "{text}");

        // with --figures-only the same miss prints the same lines and leaves the verdict to signoff
        let mut printed = Vec::new();
        crate::wire::bench::finish(&runs, false, &mut printed).unwrap();
        assert_eq!(String::from_utf8(printed).unwrap(), text);
        let _ = std::fs::remove_dir_all(&prepared.build);
    }
}
