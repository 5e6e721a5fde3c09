use crate::characterise::{grid, ramp_factor, threshold_params, Solver};
use crate::config::{Config, Grid};
use crate::kit;
use crate::model::{Corner, Header, KitCell};
use crate::spef::ReducedNet;
use crate::spice::measure::{error_line, parse_points_with, Point};
use crate::spice::runner::{run_deck, Usage};
use crate::spice::template::{render_file, Deck, Params};
use crate::wire::ladder::Ladder;
use crate::wire::nodeset;
use crate::wire::stimulus::{self, Driver, Edge, Stimulus};
use anyhow::{bail, ensure, Context, Result};
use std::path::{Path, PathBuf};

pub const RECEIVER: &str = "sky130_fd_sc_hd__clkbuf_8";

// Second leg of a straight wire, which adds 1 fs of delay into 100 fF. At 1 mohm its uncharged section
// nodes made ngspice stop with a timestep too small under the table decks' looser tolerances.
pub const VANISHING_OHM: f64 = 1e-2;

pub const WIRE_SOLVER: Solver = Solver { reltol: "1e-3", tstep: "20p" };

// first settle after each measured edge, and how often it may double for points whose far end has not settled
pub const WIRE_SETTLE: f64 = 5e-9;
pub const SETTLE_TRIES: usize = 3;

// share of vdd that the far end may still lie off its rail before the next edge and at the end
pub const SETTLED_SHARE: f64 = 1e-3;

pub const END_EARLY: f64 = 1e-12;

pub const TIMES: [&str; 8] = [
    "input_to_near_rise", "near_to_far_rise", "input_to_far_rise", "far_slew_rise", "input_to_near_fall", "near_to_far_fall", "input_to_far_fall",
    "far_slew_fall",
];

pub const LEVELS: [&str; 3] = ["far_before_rise", "far_before_fall", "far_at_end"];

// what decides whether an edge was measured
pub const REACH: [&str; 4] = ["far_max_after_rise", "far_min_after_fall", "far_reached_rise", "far_reached_fall"];

// element values that change from point to point, in the order of point_values
pub const POINT_PARAMS: [&str; 9] =
    ["near_via_ohm", "far_via_ohm", "near_farad", "far_farad", "leg1_ohm", "leg1_farad", "leg2_ohm", "leg2_farad", "load"];

pub const MODEL_PARAMS: [&str; 7] = ["c_near", "r_pi", "c_far", "pole1", "residue1", "pole2", "residue2"];

// the poles and residues must give the far end the near end's final level
pub const MODEL_GAIN_TOLERANCE: f64 = 1e-6;

#[derive(Clone)]
pub struct WireBench<'a> {
    pub config: &'a Config,
    pub corner: Corner,
    pub header: Header,
    pub cell: KitCell,
    pub pin: String,
    pub driver: Driver,
    pub receiver: KitCell,
    pub models: String,
    pub slew: f64,
    pub solver: Solver,
    pub settle: f64,
    pub decks: PathBuf,
    pub waveforms: Option<PathBuf>,
}

#[derive(Debug)]
pub struct Measured {
    pub points: Vec<Point>,
    pub usage: Usage,
    // points whose far end was still off its rail after the last try, each with its level
    pub unsettled: Vec<String>,
}

impl<'a> WireBench<'a> {
    pub fn new(config: &'a Config, cell: &str, pin: &str, corner: &str) -> Result<WireBench<'a>> {
        let build = config.build_dir();
        let context = || format!("wire driver {cell} {pin} at {corner}");
        let corner = config.corner(corner).with_context(context)?.clone();
        let header = kit::load_header(&build, &corner.name).with_context(context)?;
        let models_file = build.join("kit").join(&corner.name).join("models.spice");
        let models = std::fs::read_to_string(&models_file)
            .with_context(|| format!("{}: missing, run igrc kit first", models_file.display()))
            .with_context(context)?;
        let kit_cell = kit::load_cell(&build, cell).with_context(context)?;
        if !kit_cell.ports.iter().any(|port| port == pin) {
            bail!("wire driver {cell} has no pin {pin}");
        }
        let driver = stimulus::driver_of(&kit_cell, pin).with_context(context)?;
        let receiver = kit::load_cell(&build, RECEIVER).with_context(|| format!("wire receiver {RECEIVER}"))?;
        for port in ["A", "X"] {
            if !receiver.ports.iter().any(|name| name == port) {
                bail!("wire receiver {RECEIVER} has no port {port}");
            }
        }
        Ok(WireBench {
            config,
            corner,
            header,
            cell: kit_cell,
            pin: pin.to_string(),
            driver,
            receiver,
            models: models.trim().to_string(),
            slew: middle_slew(&config.grid)?,
            solver: WIRE_SOLVER,
            settle: WIRE_SETTLE,
            decks: PathBuf::from("decks"),
            waveforms: None,
        })
    }

    fn ramp_factor(&self, rising: bool) -> f64 {
        ramp_factor(&self.header, rising)
    }

    // a slot holds the measured ramp and the settle behind it
    pub fn stimulus(&self, settle: f64) -> Stimulus {
        let ramp = self.slew * self.ramp_factor(true).max(self.ramp_factor(false));
        stimulus::stimulus(&self.driver, ramp + settle)
    }

    fn sources(&self, stimulus: &Stimulus) -> String {
        let side = self.config.grid.side_slew_ns * 1e-9;
        let mut lines: Vec<String> =
            stimulus.waves.iter().map(|wave| wave.source(side * self.ramp_factor(true), side * self.ramp_factor(false))).collect();
        for (pin, high) in &stimulus.held {
            lines.push(format!("v{pin} {pin} 0 {}", if *high { "{vdd}" } else { "0" }));
        }
        lines.join("\n")
    }

    // shared by both decks
    fn common_params(&self, settle: f64, driver_netlist: &str) -> Result<Params> {
        let stimulus = self.stimulus(settle);
        let mut params = threshold_params(&self.header, self.corner.vdd);
        params.insert("models".into(), self.models.clone());
        params.insert("temp".into(), format!("{}", self.corner.temp));
        params.insert("vdd".into(), format!("{}", self.corner.vdd));
        params.insert("slew".into(), format!("{:e}", self.slew));
        params.insert("ramp_rise".into(), format!("{:.9}", self.ramp_factor(true)));
        params.insert("ramp_fall".into(), format!("{:.9}", self.ramp_factor(false)));
        params.insert("reltol".into(), self.solver.reltol.into());
        params.insert("tstep".into(), self.solver.tstep.into());
        params.insert("sources".into(), self.sources(&stimulus));
        params.insert("driver".into(), instance("xdriver", &self.cell, &[(&self.pin, "near")]));
        params.insert("nodeset".into(), self.nodeset()?);
        params.insert("saved".into(), format!("near far {}", stimulus.related));

        let (rise, fall) = (trigger(&stimulus.related, stimulus.output_rise, &params)?, trigger(&stimulus.related, stimulus.output_fall, &params)?);
        params.insert("rise_trigger".into(), rise);
        params.insert("fall_trigger".into(), fall);
        for (rising, edge) in [(true, "rise"), (false, "fall")] {
            let (low, high) = self.far_span(rising);
            params.insert(format!("far_{edge}_low"), format!("{low:.6}"));
            params.insert(format!("far_{edge}_high"), format!("{high:.6}"));
        }
        params.insert("rise_start".into(), format!("{:.6e}", stimulus.output_rise.start));
        params.insert("fall_start".into(), format!("{:.6e}", stimulus.output_fall.start));
        params.insert("tstop".into(), format!("{:.6e}", stimulus.tstop));
        // The last time point can fall short of tstop by rounding, which leaves a find at tstop out of
        // the interval, so the end level is read one END_EARLY before it.
        params.insert("end_at".into(), format!("{:.6e}", stimulus.tstop - END_EARLY));
        params.insert("includes".into(), format!(".include \"{driver_netlist}\""));

        // the second method reads the near and far end of one point at the simulator's own time points
        let waveforms = match &self.waveforms {
            Some(path) => format!("set wr_singlescale\nwrdata {} v(near) v(far)", path.display()),
            None => String::new(),
        };
        params.insert("waveforms".into(), waveforms);
        Ok(params)
    }

    // lowest and highest of the thresholds that the far-end measures of one edge cross
    fn far_span(&self, rising: bool) -> (f64, f64) {
        let header = &self.header;
        let percents = if rising {
            [header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise]
        } else {
            [header.output_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall]
        };
        let volts = |pct: f64| self.corner.vdd * pct / 100.0;
        (volts(percents.iter().copied().fold(f64::INFINITY, f64::min)), volts(percents.iter().copied().fold(f64::NEG_INFINITY, f64::max)))
    }

    // A nodeset holds the slave latch of a flop without reset at the level that its first clock edge loads.
    // Without it the operating point of dfxbp_1 at ff left Q at 1.157 V, and the transient of some points
    // stopped with a timestep too small at that edge.
    fn nodeset(&self) -> Result<String> {
        match self.driver.undetermined_start() {
            Some(pin_high) => nodeset::nodeset_line("xdriver", &self.cell, &self.pin, pin_high, self.corner.vdd),
            None => Ok(String::new()),
        }
    }

    fn driver_netlist(&self) -> Result<String> {
        absolute(&self.cell.netlist).with_context(|| format!("{}: driver netlist missing, run igrc kit first", self.cell.netlist))
    }

    pub fn reference_params(&self, points: &[(Ladder, f64)], settle: f64) -> Result<Params> {
        for (ladder, _) in points {
            if ladder.driver != self.cell.name || ladder.pin != self.pin {
                bail!("{}: wire of {} {}, where this deck drives from {} {}", ladder.name, ladder.driver, ladder.pin, self.cell.name, self.pin);
            }
        }
        let netlist = self.driver_netlist()?;
        let mut params = self.common_params(settle, &netlist)?;
        params.extend(ladder_params(points)?);
        let receiver_netlist =
            absolute(&self.receiver.netlist).with_context(|| format!("{}: receiver netlist missing, run igrc kit first", self.receiver.netlist))?;
        if receiver_netlist != netlist {
            params.insert("includes".into(), format!(".include \"{netlist}\"\n.include \"{receiver_netlist}\""));
        }
        params.insert("receiver_load".into(), format!("{:e}", self.config.grid.load_min_ff * 1e-15));
        params.insert("receiver".into(), instance("xreceiver", &self.receiver, &[("A", "far"), ("X", "receiver_x")]));
        Ok(params)
    }

    pub fn model_params(&self, nets: &[ReducedNet], settle: f64) -> Result<Params> {
        for net in nets {
            if net.driver_cell != self.cell.name || net.driver.pin != self.pin {
                bail!(
                    "net {}: driven from {} {}, where this deck drives from {} {}",
                    net.name,
                    net.driver_cell,
                    net.driver.pin,
                    self.cell.name,
                    self.pin
                );
            }
        }
        let mut params = self.common_params(settle, &self.driver_netlist()?)?;
        params.extend(model_params(nets)?);
        Ok(params)
    }

    pub fn reference_deck(&self, points: &[(Ladder, f64)], settle: f64) -> Result<Deck> {
        render_file(&self.decks.join("wire.sp"), &self.reference_params(points, settle)?)
    }

    pub fn model_deck(&self, nets: &[ReducedNet], settle: f64) -> Result<Deck> {
        render_file(&self.decks.join("wire_model.sp"), &self.model_params(nets, settle)?)
    }

    fn point_name(&self, wire: &str) -> String {
        format!("{} {} at {}, {wire}", self.cell.name, self.pin, self.corner.name)
    }

    pub fn run_reference(&self, points: &[(Ladder, f64)], folder: &Path) -> Result<Measured> {
        let names: Vec<String> =
            points.iter().map(|(ladder, load)| self.point_name(&format!("wire {} at {} fF", ladder.name, femtofarads(*load)))).collect();
        self.run_settled("wire", folder, &names, false, |chosen, settle| {
            let picked: Vec<(Ladder, f64)> = chosen.iter().map(|&index| points[index].clone()).collect();
            self.reference_deck(&picked, settle)
        })
    }

    pub fn run_model(&self, nets: &[ReducedNet], folder: &Path) -> Result<Measured> {
        let names: Vec<String> = nets.iter().map(|net| self.point_name(&format!("net {}", net.name))).collect();
        self.run_settled("wire_model", folder, &names, true, |chosen, settle| {
            let picked: Vec<ReducedNet> = chosen.iter().map(|&index| nets[index].clone()).collect();
            self.model_deck(&picked, settle)
        })
    }

    // Points whose far end has not settled, or has not crossed the thresholds of an edge, run again in a
    // deck of their own with twice the settle. A reference that never settles fails. A model that never
    // settles keeps the measures of its last try and is named, because that is an error of the model for
    // the check to judge, but one that never crosses gives no measure and fails.
    fn run_settled(
        &self,
        name: &str,
        folder: &Path,
        names: &[String],
        keep_unsettled: bool,
        render: impl Fn(&[usize], f64) -> Result<Deck>,
    ) -> Result<Measured> {
        let mut found: Vec<Option<Point>> = vec![None; names.len()];
        let mut pending: Vec<usize> = (0..names.len()).collect();
        let mut usage = Usage::default();
        let mut settle = self.settle;
        let mut last = Vec::new();
        let required: Vec<&str> = LEVELS.iter().chain(&REACH).copied().collect();
        for attempt in 1..=SETTLE_TRIES {
            let deck = render(&pending, settle)?;
            let label = if attempt == 1 { name.to_string() } else { format!("{name}_settle{attempt}") };
            let run_folder = folder.join(&label);
            let run = run_deck(&run_folder, &label, &deck).with_context(|| {
                let log = std::fs::read_to_string(run_folder.join(format!("{label}.log"))).unwrap_or_default();
                match stopped_at(&log) {
                    Some((number, edge)) => {
                        let point = pending.get(number - 1).map_or_else(|| format!("point {number}"), |&index| names[index].clone());
                        format!("{label} stopped at {point}{}", edge.map(|edge| format!(", {edge}")).unwrap_or_default())
                    }
                    None => format!("{label} failed before its first point or after its last"),
                }
            })?;
            usage.add(&run.usage);
            let shown = run.deck.display().to_string();
            let points = parse_points_with(&run.log, &shown, &required, &TIMES, pending.len())?;

            let stimulus = self.stimulus(settle);
            last.clear();
            let mut unsettled = Vec::new();
            for (&index, point) in pending.iter().zip(points) {
                let unreached = check_times(&point).with_context(|| format!("{shown}: point {}", names[index]))?;
                let shortfall: Vec<String> = unreached.iter().map(|edge| self.shortfall(&point, edge)).collect();
                match unsettled_level(&point, &stimulus, self.corner.vdd) {
                    Some(level) => {
                        last.push([format!("{}: {level}", names[index])].into_iter().chain(shortfall.iter().cloned()).collect::<Vec<_>>().join(", "));
                        unsettled.push(index);
                        if attempt == SETTLE_TRIES && keep_unsettled {
                            ensure!(
                                shortfall.is_empty(),
                                "{name}: {}: the far end still missed the thresholds of an edge after {SETTLE_TRIES} tries, the last with a settle of {settle:e} s: {}",
                                names[index],
                                shortfall.join(", ")
                            );
                            found[index] = Some(point);
                        }
                    }
                    None if shortfall.is_empty() => found[index] = Some(point),
                    None => bail!("{shown}: point {}: the far end settled but missed its thresholds: {}", names[index], shortfall.join(", ")),
                }
            }
            if unsettled.is_empty() || (attempt == SETTLE_TRIES && keep_unsettled) {
                let points = found.into_iter().map(|point| point.expect("every point measured")).collect();
                let unsettled = if unsettled.is_empty() { Vec::new() } else { last.clone() };
                return Ok(Measured { points, usage, unsettled });
            }
            pending = unsettled;
            settle *= 2.0;
        }
        bail!(
            "{name}: the far end did not settle within {SETTLED_SHARE} of vdd after {SETTLE_TRIES} tries, the last with a settle of {:e} s: {}",
            settle / 2.0,
            last.join("; ")
        )
    }

    // the far-end levels that kept an edge from being measured
    fn shortfall(&self, point: &Point, edge: &str) -> String {
        let (low, high) = self.far_span(edge == "rise");
        let level = |name: &str| point.get(name).copied().unwrap_or(f64::NAN);
        let checks = if edge == "rise" {
            [
                ("far_before_rise", "below", low, level("far_before_rise") < low),
                ("far_max_after_rise", "above", high, level("far_max_after_rise") > high),
            ]
        } else {
            [
                ("far_before_fall", "above", high, level("far_before_fall") > high),
                ("far_min_after_fall", "below", low, level("far_min_after_fall") < low),
            ]
        };
        let failed: Vec<String> = checks
            .iter()
            .filter(|(_, _, _, held)| !held)
            .map(|(name, side, threshold, _)| format!("{name} = {:.6} V is not {side} {threshold:.6} V", level(name)))
            .collect();
        format!("{edge} not measured ({})", failed.join(", "))
    }
}

// load in fF as the net names give it
fn femtofarads(load: f64) -> f64 {
    (load * 1e21).round() / 1e6
}

// Number of the point that was running when ngspice reported its first error, and the edge of the failed
// measure. A deck that ends without an error line but before its last point gives the point it stopped in.
pub fn stopped_at(log: &str) -> Option<(usize, Option<&'static str>)> {
    let lines: Vec<&str> = log.lines().collect();
    let mut point = None;
    for (index, line) in lines.iter().enumerate() {
        if let Some(number) = line.trim().strip_prefix("igrc_point ") {
            point = number.trim().parse::<usize>().ok().filter(|&number| number >= 1);
            continue;
        }
        if error_line(line) {
            let edge = lines[index..].iter().take(2).flat_map(|line| line.split_whitespace()).find_map(|word| {
                let word = word.trim_end_matches(':');
                if word.ends_with("_rise") {
                    Some("rise")
                } else if word.ends_with("_fall") {
                    Some("fall")
                } else {
                    None
                }
            });
            return point.map(|number| (number, edge));
        }
    }
    if lines.iter().any(|line| line.trim() == "igrc_done") {
        return None;
    }
    point.map(|number| (number, None))
}

fn absolute(path: &str) -> Result<String> {
    Ok(std::fs::canonicalize(path)?.display().to_string())
}

// the middle of the geometric slew grid, or the midpoint of its two middle slews
pub fn middle_slew(grid: &Grid) -> Result<f64> {
    let slews = grid::geometric(grid.slew_min_ns * 1e-9, grid.slew_max_ns * 1e-9, grid.slews)?;
    let half = slews.len() / 2;
    if slews.len() % 2 == 1 {
        Ok(slews[half])
    } else {
        Ok(grid::midpoints(&slews)[half - 1])
    }
}

// ports keep their own names as nodes unless mapped
fn instance(name: &str, cell: &KitCell, mapped: &[(&str, &str)]) -> String {
    let nodes: Vec<&str> =
        cell.ports.iter().map(|port| mapped.iter().find(|(pin, _)| pin == port).map_or(port.as_str(), |(_, node)| *node)).collect();
    format!("{name} {} {}", nodes.join(" "), cell.name)
}

// the related input's threshold crossing of the edge, searched from the edge's start on
pub fn trigger(related: &str, edge: Edge, thresholds: &Params) -> Result<String> {
    let (threshold, direction) = if edge.input_rises { ("in_rise", "rise") } else { ("in_fall", "fall") };
    let volts = thresholds.get(threshold).with_context(|| format!("no {threshold} threshold"))?;
    Ok(format!("v({related}) val={volts} td={:.6e} {direction}=1", edge.start))
}

// leg resistances and capacitances in order from the driver
fn legs(ladder: &Ladder) -> Result<[(f64, f64); 2]> {
    match ladder.legs.as_slice() {
        [only] => Ok([(only.ohm, only.farad), (VANISHING_OHM, 0.0)]),
        [first, second] => Ok([(first.ohm, first.farad), (second.ohm, second.farad)]),
        legs => bail!("{}: {} legs, where a wire has one or two", ladder.name, legs.len()),
    }
}

pub fn point_values(ladder: &Ladder, load: f64) -> Result<[f64; 9]> {
    let [first, second] = legs(ladder)?;
    let values = [ladder.near_via_ohm, ladder.far_via_ohm, ladder.near_farad, ladder.far_farad, first.0, first.1, second.0, second.1, load];
    for (name, value) in POINT_PARAMS.iter().zip(values) {
        if name.ends_with("_ohm") && !(value > 0.0 && value.is_finite()) {
            bail!("{}: {name} = {value:e} ohm, where a resistance must be positive", ladder.name);
        }
        if !(value >= 0.0 && value.is_finite()) {
            bail!("{}: {name} = {value:e} F, where a capacitance must not be negative", ladder.name);
        }
    }
    Ok(values)
}

// Each leg is a chain of pi sections, a series resistor with half the section's capacitance at either end.
fn section_lines(sections: usize) -> String {
    let mut lines = Vec::new();
    for leg in 1..=2 {
        for section in 1..=sections {
            let from = (leg - 1) * sections + section - 1;
            let to = from + 1;
            lines.push(format!("r{leg}_{section} wire{from} wire{to} {{leg{leg}_ohm/{sections}}}"));
            lines.push(format!("c{leg}_{section}_a wire{from} 0 {{leg{leg}_farad/{}}}", 2 * sections));
            lines.push(format!("c{leg}_{section}_b wire{to} 0 {{leg{leg}_farad/{}}}", 2 * sections));
        }
    }
    lines.join("\n")
}

// the first point's value as the .param, and every point's value as a quoted list for the loop
fn columns(params: &mut Params, names: &[&str], rows: &[Vec<f64>]) {
    for (column, name) in names.iter().enumerate() {
        params.insert(name.to_string(), format!("{:e}", rows[0][column]));
        params.insert(format!("{name}_values"), rows.iter().map(|row| format!("\"{:e}\"", row[column])).collect::<Vec<_>>().join(" "));
    }
    params.insert("points".into(), (1..=rows.len()).map(|number| number.to_string()).collect::<Vec<_>>().join(" "));
}

pub fn ladder_params(points: &[(Ladder, f64)]) -> Result<Params> {
    let Some((first, _)) = points.first() else { bail!("the wire deck needs one or more points") };
    let sections = first.sections;
    if sections == 0 {
        bail!("{}: a leg needs one or more sections", first.name);
    }
    let mut rows = Vec::new();
    for (ladder, load) in points {
        if ladder.sections != sections {
            bail!("{}: {} sections, where {} has {sections} and one deck holds one topology", ladder.name, ladder.sections, first.name);
        }
        rows.push(point_values(ladder, *load).with_context(|| format!("point {} at {load:e} F", ladder.name))?.to_vec());
    }
    let mut params = Params::new();
    columns(&mut params, &POINT_PARAMS, &rows);
    params.insert("sections".into(), section_lines(sections));
    params.insert("last_wire_node".into(), format!("wire{}", 2 * sections));
    Ok(params)
}

pub fn model_values(net: &ReducedNet) -> Result<[f64; 7]> {
    net.check()?;
    let gain: f64 = net.poles.iter().zip(net.residues).map(|(pole, residue)| -residue / pole).sum();
    ensure!(
        (gain - 1.0).abs() <= MODEL_GAIN_TOLERANCE,
        "net {}: the poles and residues give a final far-end level of {gain} times the near end, where it must be 1",
        net.name
    );
    Ok([net.c_near, net.r, net.c_far, net.poles[0], net.residues[0], net.poles[1], net.residues[1]])
}

pub fn model_params(nets: &[ReducedNet]) -> Result<Params> {
    ensure!(!nets.is_empty(), "the model deck needs one or more nets");
    let rows = nets.iter().map(|net| model_values(net).map(|values| values.to_vec())).collect::<Result<Vec<_>>>()?;
    let mut params = Params::new();
    columns(&mut params, &MODEL_PARAMS, &rows);
    Ok(params)
}

// The deck measures an edge only when its far end crossed every threshold and flags the edge, so a flag
// that disagrees with the measures present means a broken deck.
fn far_reached(point: &Point, edge: &str) -> Result<bool> {
    let flag = point.get(&format!("far_reached_{edge}")).copied().unwrap_or(f64::NAN);
    let measured = TIMES.iter().filter(|name| name.ends_with(edge) && point.contains_key(**name)).count();
    match (flag, measured) {
        (1.0, 4) => Ok(true),
        (0.0, 0) => Ok(false),
        _ => bail!("far_reached_{edge} is {flag} with {measured} of the 4 measures of the edge"),
    }
}

// Every time is a delay or a slew, so one at or below zero comes from a wrong crossing. Returns the edges
// that were not measured.
fn check_times(point: &Point) -> Result<Vec<&'static str>> {
    let mut unreached = Vec::new();
    for edge in crate::wire::check::EDGES {
        if !far_reached(point, edge)? {
            unreached.push(edge);
        }
    }
    for name in TIMES {
        if unreached.iter().any(|edge| name.ends_with(edge)) {
            continue;
        }
        let value = point.get(name).copied().unwrap_or(f64::NAN);
        if value.is_nan() || value <= 0.0 {
            bail!("{name} is {value:e} s");
        }
    }
    Ok(unreached)
}

// the far-end level furthest off the rail it must hold before each edge and at the end, if past SETTLED_SHARE
fn unsettled_level(point: &Point, stimulus: &Stimulus, vdd: f64) -> Option<String> {
    let end = if stimulus.final_level_high() { vdd } else { 0.0 };
    let expected = [("far_before_rise", 0.0), ("far_before_fall", vdd), ("far_at_end", end)];
    let mut worst: Option<(f64, String)> = None;
    for (name, rail) in expected {
        let level = point.get(name).copied().unwrap_or(f64::NAN);
        let off = (level - rail).abs();
        if !(off <= SETTLED_SHARE * vdd) && worst.as_ref().is_none_or(|(held, _)| !(off <= *held)) {
            worst = Some((off, format!("{name} = {level:.6} V, where the rail is {rail} V")));
        }
    }
    worst.map(|(_, text)| text)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::characterise::testing::needs_each;
    use crate::kit::header::parse_header;
    use crate::spice::measure::parse_points;
    use crate::wire::ladder::Leg;

    pub(crate) const FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";

    pub(crate) fn scratch(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("igrc-wire-deck-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        path
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wire_deck").join(name)
    }

    // met1 of about 0.9 ohm and 0.1 fF per um, with vias of a few ohm
    pub(crate) fn met1(name: &str, driver: &str, pin: &str, lengths: &[f64]) -> Ladder {
        let legs: Vec<Leg> = lengths.iter().map(|&length| Leg { length_um: length, ohm: 0.9 * length, farad: 0.1e-15 * length }).collect();
        let (near_via_ohm, far_via_ohm, near_farad, far_farad) = (4.0, 3.0, 0.4e-15, 0.6e-15);
        Ladder {
            name: name.into(),
            driver: driver.into(),
            pin: pin.into(),
            layer: "met1".into(),
            magic_ohm: near_via_ohm + far_via_ohm + legs.iter().map(|leg| leg.ohm).sum::<f64>(),
            magic_farad: near_farad + far_farad + legs.iter().map(|leg| leg.farad).sum::<f64>(),
            legs,
            near_via_ohm,
            far_via_ohm,
            near_farad,
            far_farad,
            sections: 20,
        }
    }

    pub(crate) fn straight() -> Ladder {
        met1("dfrtp_4_Q_met1_s300", FLOP, "Q", &[300.0])
    }

    pub(crate) fn bent() -> Ladder {
        met1("dfrtp_4_Q_met1_L150_450", FLOP, "Q", &[150.0, 450.0])
    }

    fn smoke_points() -> Vec<(Ladder, f64)> {
        vec![(straight(), 5e-15), (straight(), 25e-15), (bent(), 5e-15), (bent(), 25e-15)]
    }

    pub(crate) fn decks() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("decks")
    }

    // a bench at tt from the fixture header, with no kit behind it
    pub(crate) fn bare_bench<'a>(config: &'a Config, cell: &str, ports: &[&str], pin: &str) -> WireBench<'a> {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/tt_025C_1v80_header.lib");
        let header = parse_header(&std::fs::read_to_string(&path).unwrap(), &path.display().to_string()).unwrap();
        let fixture = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/cells.spice").display().to_string();
        let kit_cell = |name: &str, ports: &[&str]| KitCell {
            name: name.into(),
            ports: ports.iter().map(|port| port.to_string()).collect(),
            area_um2: 1.0,
            netlist: fixture.clone(),
        };
        let cell = kit_cell(cell, ports);
        WireBench {
            config,
            corner: config.corner("tt").unwrap().clone(),
            header,
            driver: stimulus::driver_of(&cell, pin).unwrap(),
            cell,
            pin: pin.into(),
            receiver: kit_cell(RECEIVER, &["A", "VGND", "VNB", "VPB", "VPWR", "X"]),
            models: ".lib \"models.spice\" tt".into(),
            slew: middle_slew(&config.grid).unwrap(),
            solver: WIRE_SOLVER,
            settle: WIRE_SETTLE,
            decks: decks(),
            waveforms: None,
        }
    }

    pub(crate) fn flop_bench(config: &Config) -> WireBench<'_> {
        bare_bench(config, FLOP, &["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], "Q")
    }

    pub(crate) fn point(pairs: &[(&str, f64)]) -> Point {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn middle_slew_of_odd_and_even_grids() {
        let mut grid = Config::default().grid;
        let slews = grid::geometric(5e-12, 1.5e-9, 8).unwrap();
        let middle = middle_slew(&grid).unwrap();
        assert_eq!(middle, grid::round_significant((slews[3] * slews[4]).sqrt(), 4));
        assert_eq!(middle, 8.661e-11);

        grid.slews = 3;
        grid.slew_min_ns = 0.01;
        grid.slew_max_ns = 1.0;
        assert_eq!(middle_slew(&grid).unwrap(), 1e-10);
        grid.slews = 2;
        assert_eq!(middle_slew(&grid).unwrap(), 1e-10);
        grid.slews = 1;
        assert!(middle_slew(&grid).is_err());
    }

    #[test]
    fn triggers_search_from_the_start_of_their_edge() {
        let config = Config::default();
        let bench = flop_bench(&config);
        let thresholds = threshold_params(&bench.header, 1.8);
        let rise = trigger("CLK", Edge { start: 5e-10, input_rises: true }, &thresholds).unwrap();
        assert_eq!(rise, "v(CLK) val=0.900000 td=5.000000e-10 rise=1");
        let fall = trigger("A", Edge { start: 5.6e-9, input_rises: false }, &thresholds).unwrap();
        assert_eq!(fall, "v(A) val=0.900000 td=5.600000e-9 fall=1");
        assert!(trigger("A", Edge { start: 0.0, input_rises: false }, &Params::new()).is_err());
    }

    #[test]
    fn rendered_deck_holds_the_ladder_of_every_point() {
        let config = Config::default();
        let bench = flop_bench(&config);
        let points = smoke_points();
        let params = bench.reference_params(&points, 4e-9).unwrap();
        let keys: Vec<String> = [
            "models", "includes", "temp", "vdd", "slew", "ramp_rise", "ramp_fall", "receiver_load", "reltol", "sources", "driver", "receiver",
            "nodeset", "points", "tstep", "tstop", "end_at", "rise_trigger", "fall_trigger", "rise_start", "fall_start", "saved", "out_rise",
            "out_fall", "slew_lower_rise", "slew_upper_rise", "slew_lower_fall", "slew_upper_fall", "sections", "last_wire_node", "waveforms",
            "far_rise_low", "far_rise_high", "far_fall_low", "far_fall_high",
        ]
        .into_iter()
        .map(String::from)
        .chain(POINT_PARAMS.iter().flat_map(|name| [name.to_string(), format!("{name}_values")]))
        .collect();
        let keys: Vec<&str> = keys.iter().map(String::as_str).collect();
        let text = needs_each("wire.sp", &params, &keys);

        // two legs of 20 sections between the vias
        let starting = |prefix: &str| text.lines().filter(|line| line.starts_with(prefix)).count();
        assert_eq!((starting("r1_"), starting("r2_")), (20, 20));
        assert_eq!((starting("c1_"), starting("c2_")), (40, 40));
        assert!(text.contains("\nrnear near wire0 {near_via_ohm}\n"), "{text}");
        assert!(text.contains("\nr1_1 wire0 wire1 {leg1_ohm/20}\nc1_1_a wire0 0 {leg1_farad/40}\nc1_1_b wire1 0 {leg1_farad/40}\n"), "{text}");
        assert!(text.contains("\nr2_20 wire39 wire40 {leg2_ohm/20}\n"), "{text}");
        assert!(text.contains("\nrfar wire40 far {far_via_ohm}\n"), "{text}");
        assert!(text.contains("\nxdriver CLK D RESET_B VGND VNB VPB VPWR near sky130_fd_sc_hd__dfrtp_4\n"), "{text}");
        assert!(!text.contains(".nodeset"), "a flop with reset needs no nodeset: {text}");
        assert!(text.contains("\nxreceiver far VGND VNB VPB VPWR receiver_x sky130_fd_sc_hd__clkbuf_8\n"), "{text}");
        assert_eq!(text.matches(".include ").count(), 1, "the fixture holds both cells: {text}");
        assert!(text.contains(".param receiver_load=5e-16\n"), "{text}");
        assert!(text.contains(".param vdd=1.8 slew=8.661e-11\n"), "{text}");

        // the straight wire of the first point keeps a second leg of 10 mohm and no capacitance
        assert!(text.contains(".param leg1_ohm=2.7e2 leg1_farad=3e-14\n"), "{text}");
        assert!(text.contains(".param leg2_ohm=1e-2 leg2_farad=0e0\n"), "{text}");
        assert!(text.contains("set leg2_ohm_values = ( \"1e-2\" \"1e-2\" \"4.05e2\" \"4.05e2\" )\n"), "{text}");
        assert!(text.contains("set leg2_farad_values = ( \"0e0\" \"0e0\" \"4.5e-14\" \"4.5e-14\" )\n"), "{text}");
        assert!(text.contains("set load_values = ( \"5e-15\" \"2.5e-14\" \"5e-15\" \"2.5e-14\" )\n"), "{text}");
        assert!(text.contains("foreach point 1 2 3 4\n"), "{text}");
        assert!(text.contains("  alterparam leg2_farad=$leg2_farad_values[$point]\n"), "{text}");

        // reset held low over the operating point, clock rising into each slot of 4 ns and the ramp
        let slot = 4e-9 + 8.661e-11 / 0.6;
        assert!(text.contains("\nvRESET_B RESET_B 0 pwl(0 0 1.000000000000e-10 0 1.833333333333e-10 {vdd})\n"), "{text}");
        assert!(text.contains(&format!("  tran 20p {:.6e}\n", 5e-10 + 2.0 * slot)), "{text}");
        assert!(
            text.contains(
                "  meas tran input_to_near_rise trig v(CLK) val=0.900000 td=5.000000e-10 rise=1 targ v(near) val=0.900000 td=5.000000e-10 rise=1\n"
            ),
            "{text}"
        );
        let fall_start = format!("{:.6e}", 5e-10 + slot);
        assert!(
            text.contains(&format!(
                "  meas tran input_to_far_fall trig v(CLK) val=0.900000 td={fall_start} rise=1 targ v(far) val=0.900000 td={fall_start} fall=1\n"
            )),
            "{text}"
        );
        assert!(
            text.contains(&format!(
                "  meas tran far_slew_fall trig v(far) val=1.440000 td={fall_start} fall=1 targ v(far) val=0.360000 td={fall_start} fall=1\n"
            )),
            "{text}"
        );
        assert!(text.contains(&format!("  meas tran far_before_fall find v(far) at={fall_start}\n")), "{text}");
        assert!(text.contains("  save near far CLK\n"), "{text}");
        for name in TIMES.iter().chain(&LEVELS).chain(&REACH[..2]) {
            assert_eq!(text.matches(&format!("meas tran {name} ")).count(), 1, "{name}");
        }

        // an edge is measured only once the far end has left its lowest threshold behind and passed its highest
        assert!(text.contains("  if far_before_rise < 0.360000 & far_max_after_rise > 1.440000\n"), "{text}");
        assert!(text.contains("  if far_before_fall > 1.440000 & far_min_after_fall < 0.360000\n"), "{text}");

        let unknown = render_file(&case("unknown_parameter.sp"), &params).unwrap_err();
        assert!(unknown.to_string().contains("unknown_parameter.sp:3: unknown template parameter leg3_ohm"), "{unknown}");
    }

    #[test]
    fn a_clkbuf_8_driver_includes_its_netlist_once() {
        let config = Config::default();
        let folder = scratch("clkbuf");
        std::fs::create_dir_all(&folder).unwrap();
        let netlist = folder.join("sky130_fd_sc_hd__clkbuf_8.sp");
        std::fs::write(&netlist, "* stand-in\n").unwrap();
        let mut bench = bare_bench(&config, RECEIVER, &["A", "VGND", "VNB", "VPB", "VPWR", "X"], "X");
        bench.cell.netlist = netlist.display().to_string();
        bench.receiver.netlist = netlist.display().to_string();
        let points: Vec<(Ladder, f64)> = smoke_points()
            .into_iter()
            .map(|(mut ladder, load)| {
                ladder.driver = RECEIVER.into();
                ladder.pin = "X".into();
                (ladder, load)
            })
            .collect();
        let text = bench.reference_deck(&points, 4e-9).unwrap().text;
        assert_eq!(text.matches(".include ").count(), 1, "{text}");
        assert!(text.contains("\nxdriver A VGND VNB VPB VPWR near sky130_fd_sc_hd__clkbuf_8\n"), "{text}");
        assert!(text.contains("trig v(A) val=0.900000 td=4.644350e-9 fall=1 targ v(near)"), "{text}");

        // a ladder drawn from another cell or pin
        let error = bench.reference_deck(&smoke_points(), 4e-9).unwrap_err().to_string();
        assert!(error.contains("wire of sky130_fd_sc_hd__dfrtp_4 Q, where this deck drives from sky130_fd_sc_hd__clkbuf_8 X"), "{error}");
        let mut other_pin = points.clone();
        other_pin[3].0.pin = "Q".into();
        assert!(bench.reference_deck(&other_pin, 4e-9).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_clock_gate_holds_gate_high_and_scan_low() {
        let config = Config::default();
        let bench = bare_bench(&config, "sky130_fd_sc_hd__sdlclkp_4", &["CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"], "GCLK");
        let params = bench.common_params(4e-9, "stand-in.sp").unwrap();
        assert_eq!(params["sources"].lines().collect::<Vec<_>>()[1..], ["vGATE GATE 0 {vdd}", "vSCE SCE 0 0"]);
        assert!(
            params["sources"].starts_with("vCLK CLK 0 pwl(0 0 5.000000000000e-10 0 '5.000000000000e-10+slew*ramp_rise' {vdd} "),
            "{}",
            params["sources"]
        );
        assert_eq!(params["driver"], "xdriver CLK GATE SCE VGND VNB VPB VPWR near sky130_fd_sc_hd__sdlclkp_4");
        assert_eq!(params["fall_trigger"], "v(CLK) val=0.900000 td=4.644350e-9 fall=1");
    }

    #[test]
    fn ladders_that_do_not_fit_the_deck_fail() {
        let good = straight();
        assert!(ladder_params(&[]).is_err());
        let mut three = bent();
        three.legs.push(three.legs[0].clone());
        assert!(format!("{:#}", ladder_params(&[(three, 5e-15)]).unwrap_err()).contains("3 legs"));
        let mut none = good.clone();
        none.legs.clear();
        assert!(ladder_params(&[(none, 5e-15)]).is_err());
        let mut finer = bent();
        finer.sections = 21;
        let error = ladder_params(&[(good.clone(), 5e-15), (finer, 5e-15)]).unwrap_err().to_string();
        assert!(error.contains("dfrtp_4_Q_met1_L150_450: 21 sections"), "{error}");
        let mut empty = good.clone();
        empty.sections = 0;
        assert!(ladder_params(&[(empty, 5e-15)]).is_err());
        let mut one = good.clone();
        one.sections = 1;
        assert_eq!(ladder_params(&[(one, 5e-15)]).unwrap()["sections"].lines().count(), 6);

        // a resistance must be above zero and a capacitance at or above it
        let with = |change: fn(&mut Ladder)| {
            let mut ladder = straight();
            change(&mut ladder);
            point_values(&ladder, 5e-15)
        };
        assert!(with(|ladder| ladder.near_via_ohm = 0.0).unwrap_err().to_string().contains("near_via_ohm = 0e0 ohm"));
        assert!(with(|ladder| ladder.far_via_ohm = 1e-9).is_ok());
        assert!(with(|ladder| ladder.legs[0].ohm = -1e-9).is_err());
        assert!(with(|ladder| ladder.far_farad = -1e-30).unwrap_err().to_string().contains("far_farad = -1e-30 F"));
        assert!(with(|ladder| ladder.far_farad = 0.0).is_ok());
        assert!(with(|ladder| ladder.legs[0].farad = f64::NAN).is_err());
        assert!(with(|ladder| ladder.near_via_ohm = f64::INFINITY).is_err());
        assert!(point_values(&straight(), -1e-30).is_err());
        assert!(point_values(&straight(), 0.0).is_ok());
        let error = ladder_params(&[(straight(), f64::NAN)]).unwrap_err();
        assert!(format!("{error:#}").contains("point dfrtp_4_Q_met1_s300 at NaN F"), "{error:#}");
    }

    fn good_times() -> Point {
        let mut found = point(&TIMES.map(|name| (name, 1e-10)));
        found.extend(point(&[("far_reached_rise", 1.0), ("far_reached_fall", 1.0)]));
        found
    }

    #[test]
    fn a_time_at_or_below_zero_fails() {
        assert!(check_times(&good_times()).is_ok());
        let mut smallest = good_times();
        smallest.insert("near_to_far_fall".into(), 1e-18);
        assert!(check_times(&smallest).is_ok());
        for bad in [0.0, -1e-18, f64::NAN] {
            let mut found = good_times();
            found.insert("near_to_far_fall".into(), bad);
            let error = check_times(&found).unwrap_err().to_string();
            assert!(error.starts_with("near_to_far_fall is"), "{error}");
        }
        let mut missing = good_times();
        missing.remove("far_slew_rise");
        assert!(check_times(&missing).unwrap_err().to_string().contains("far_reached_rise is 1 with 3 of the 4"));
    }

    #[test]
    fn an_edge_left_out_carries_none_of_its_measures() {
        let unreached = |edge: &str| {
            let mut found = good_times();
            found.retain(|name, _| !(TIMES.contains(&name.as_str()) && name.ends_with(edge)));
            found.insert(format!("far_reached_{edge}"), 0.0);
            found
        };
        assert_eq!(check_times(&good_times()).unwrap(), Vec::<&str>::new());
        assert_eq!(check_times(&unreached("rise")).unwrap(), ["rise"]);
        assert_eq!(check_times(&unreached("fall")).unwrap(), ["fall"]);

        // the other edge is still held to every measure
        let mut short = unreached("rise");
        short.remove("input_to_near_fall");
        assert!(check_times(&short).unwrap_err().to_string().contains("far_reached_fall is 1 with 3 of the 4"));

        // a flag that disagrees with the measures, or is missing or garbled
        let mut measured_anyway = good_times();
        measured_anyway.insert("far_reached_fall".into(), 0.0);
        assert!(check_times(&measured_anyway).unwrap_err().to_string().contains("far_reached_fall is 0 with 4 of the 4"));
        for flag in [0.5, 2.0, f64::NAN] {
            let mut odd = good_times();
            odd.insert("far_reached_rise".into(), flag);
            assert!(check_times(&odd).is_err(), "{flag}");
        }
        let mut unflagged = good_times();
        unflagged.remove("far_reached_fall");
        assert!(check_times(&unflagged).is_err());
    }

    #[test]
    fn a_stop_is_traced_to_its_point_and_edge() {
        let measure = "igrc_point 1\nnear_to_far_rise = 1e-11\nigrc_point 2\nError: measure  far_slew_fall  trig(TARG) : out of interval\n meas tran far_slew_fall trig v(far) failed!\nigrc_point 3\nigrc_done\n";
        assert_eq!(stopped_at(measure), Some((2, Some("fall"))));
        let timestep = "igrc_point 1\nigrc_point 2\nigrc_point 3\ndoAnalyses: TRAN:  Timestep too small; time = 5.8e-10\n";
        assert_eq!(stopped_at(timestep), Some((3, None)));
        assert_eq!(stopped_at("Circuit: wire\nError: unknown subckt\nigrc_point 1\n"), None);
        assert_eq!(stopped_at("igrc_point 1\nigrc_point 2\n"), Some((2, None)));
        assert_eq!(stopped_at("igrc_point 1\nigrc_point 2\nigrc_done\n"), None);
    }

    #[test]
    fn the_far_end_must_settle_on_its_rail() {
        let driver = Driver::Buffer { input: "A".into() };
        let stimulus = stimulus::stimulus(&driver, 4e-9);
        let vdd = 1.8;
        let limit = SETTLED_SHARE * vdd;
        let levels = |before_rise: f64, before_fall: f64, end: f64| {
            point(&[("far_before_rise", before_rise), ("far_before_fall", before_fall), ("far_at_end", end)])
        };
        assert_eq!(unsettled_level(&levels(0.0, vdd, 0.0), &stimulus, vdd), None);
        assert_eq!(unsettled_level(&levels(0.999 * limit, vdd - 0.999 * limit, -0.999 * limit), &stimulus, vdd), None);
        let found = unsettled_level(&levels(1.001 * limit, vdd, 0.0), &stimulus, vdd).unwrap();
        assert!(found.starts_with("far_before_rise = 0.001802 V"), "{found}");
        assert!(unsettled_level(&levels(0.0, vdd - 1.001 * limit, 0.0), &stimulus, vdd).unwrap().starts_with("far_before_fall"));
        assert!(unsettled_level(&levels(0.0, vdd, -1.001 * limit), &stimulus, vdd).unwrap().starts_with("far_at_end"));

        // the level furthest off is named, whichever comes first
        let found = unsettled_level(&levels(0.01, vdd, 0.02), &stimulus, vdd).unwrap();
        assert!(found.starts_with("far_at_end = 0.020000"), "{found}");
        let found = unsettled_level(&levels(0.02, vdd, 0.01), &stimulus, vdd).unwrap();
        assert!(found.starts_with("far_before_rise = 0.020000"), "{found}");
        assert!(unsettled_level(&levels(0.0, f64::NAN, 0.0), &stimulus, vdd).is_some());

        // Q_N of dfxbp_1 ends high
        let inverted = stimulus::stimulus(&Driver::Flop { clock: "CLK".into(), data: "D".into(), reset: None, inverted: true }, 4e-9);
        assert_eq!(unsettled_level(&levels(0.0, vdd, vdd), &inverted, vdd), None);
        assert!(unsettled_level(&levels(0.0, vdd, 0.0), &inverted, vdd).is_some());
    }

    // header, models and cell records as igrc kit writes them, for drivers the kit does not hold
    fn small_kit(build: &Path, cells: &[(&str, &[&str])]) {
        let fixture = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/tt_025C_1v80_header.lib");
        let header = parse_header(&std::fs::read_to_string(&fixture).unwrap(), &fixture.display().to_string()).unwrap();
        std::fs::create_dir_all(build.join("kit/tt")).unwrap();
        std::fs::create_dir_all(build.join("kit/cells")).unwrap();
        std::fs::write(build.join("kit/tt/header.json"), serde_json::to_string(&header).unwrap()).unwrap();
        std::fs::write(build.join("kit/tt/models.spice"), ".lib \"models.spice\" tt\n").unwrap();
        for (name, ports) in cells {
            let netlist = build.join(format!("kit/cells/{name}.sp")).display().to_string();
            let cell = KitCell { name: name.to_string(), ports: ports.iter().map(|port| port.to_string()).collect(), area_um2: 1.0, netlist };
            std::fs::write(build.join(format!("kit/cells/{name}.json")), serde_json::to_string(&cell).unwrap()).unwrap();
        }
    }

    #[test]
    fn missing_drivers_pins_receivers_and_corners_fail_by_name() {
        let build = scratch("kinds");
        let clock_gate = "sky130_fd_sc_hd__dlclkp_2";
        small_kit(
            &build,
            &[
                (clock_gate, &["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]),
                (FLOP, &["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]),
            ],
        );
        let config = Config { build: build.display().to_string(), ..Config::default() };

        let error =
            format!("{:#}", WireBench::new(&config, "sky130_fd_sc_hd__dfxtp_1", "Q", "tt").err().expect("a driver outside the kit must fail"));
        assert!(error.contains("wire driver sky130_fd_sc_hd__dfxtp_1 Q at tt"), "{error}");
        let error = format!("{:#}", WireBench::new(&config, clock_gate, "Q", "tt").err().expect("a pin the cell lacks must fail"));
        assert!(error.contains("wire driver sky130_fd_sc_hd__dlclkp_2 has no pin Q"), "{error}");
        let error = format!("{:#}", WireBench::new(&config, clock_gate, "GCLK", "tt").err().expect("a kit without the receiver must fail"));
        assert!(error.contains("wire receiver sky130_fd_sc_hd__clkbuf_8"), "{error}");
        let error = format!("{:#}", WireBench::new(&config, FLOP, "Q", "nokit").err().expect("an unknown corner must fail"));
        assert!(error.contains("unknown corner nokit"), "{error}");
        let _ = std::fs::remove_dir_all(&build);
    }

    // Elmore delay of the far pin under a step at the near pin, summed resistor by resistor
    fn elmore(ladder: &Ladder, load: f64) -> f64 {
        let values = point_values(ladder, load).unwrap();
        let [near_via, far_via, _, far_farad, leg1_ohm, leg1_farad, leg2_ohm, leg2_farad, load] = values;
        let end = far_farad + load;
        let n = ladder.sections as f64;
        let mut delay = near_via * (leg1_farad + leg2_farad + end) + far_via * end;
        for (ohm, farad, beyond) in [(leg1_ohm, leg1_farad, leg2_farad + end), (leg2_ohm, leg2_farad, end)] {
            for k in 1..=ladder.sections {
                let downstream = farad / (2.0 * n) + (n - k as f64) * farad / n + beyond;
                delay += ohm / n * downstream;
            }
        }
        delay
    }

    #[test]
    fn elmore_of_a_straight_wire_by_hand() {
        // 4 ohm into 55.6 fF, 270 ohm into 15 + 25.6 fF, 10 mohm and 3 ohm into 25.6 fF
        let hand = 4.0 * 55.6e-15 + 270.0 * 40.6e-15 + 1e-2 * 25.6e-15 + 3.0 * 25.6e-15;
        let summed = elmore(&straight(), 25e-15);
        assert!((summed - hand).abs() < 1e-9 * hand, "{summed:e} {hand:e}");
    }

    // The 50% delay of an RC line's far end under a step lies between ln 2 and 1 times its Elmore delay.
    // The upper bound holds for RC trees, and the lower one because the line's impulse response is a sum of
    // exponential delays, a distribution of increasing failure rate whose median is at least ln 2 of its mean.
    #[test]
    fn bare_ladder_delay_lies_within_its_elmore_bounds() {
        let points = smoke_points();
        let deck = render_file(&case("bare_ladder.sp"), &ladder_params(&points).unwrap()).unwrap();
        let folder = scratch("bare");
        let run = run_deck(&folder, "bare_ladder", &deck).unwrap();
        let found = parse_points(&run.log, "bare_ladder.sp", &["near_to_far_rise"], points.len()).unwrap();
        for ((ladder, load), point) in points.iter().zip(&found) {
            let delay = point["near_to_far_rise"];
            let bound = elmore(ladder, *load);
            assert!(delay < bound && delay > std::f64::consts::LN_2 * bound, "{} at {load:e} F: {delay:e} s, Elmore {bound:e} s", ladder.name);
        }
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn an_alterparam_on_an_undeclared_parameter_fails() {
        let deck = render_file(&case("skipped_alterparam.sp"), &ladder_params(&smoke_points()).unwrap()).unwrap();
        let folder = scratch("skipped");
        let outcome = run_deck(&folder, "skipped", &deck).and_then(|run| parse_points(&run.log, "skipped.sp", &["near_to_far_rise"], 4));
        let error = outcome.expect_err("a skipped alterparam must fail").to_string();
        assert!(error.contains("parameter 'leg3_ohm' not found"), "{error}");
        let _ = std::fs::remove_dir_all(&folder);
    }

    fn slow() -> Ladder {
        let path = case("dfrtp_4_Q_slow.json");
        serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
    }

    // 1 kohm and 1.5 pF in all. The far end is still below 80% of vdd when the first settle ends and lies
    // within 0.1% of vdd only in the third deck.
    #[test]
    fn a_far_end_slower_than_the_first_settle_is_measured_in_a_later_deck() {
        let build = scratch("slow");
        let config = Config { build: build.display().to_string(), ..Config::default() };
        kit::run(&config).unwrap();
        let mut bench = WireBench::new(&config, FLOP, "Q", "tt").unwrap();
        bench.decks = decks();
        let points = vec![(slow(), 0.5e-12)];
        let net = crate::wire::check::reduced_net(&points[0].0, 0.5e-12, crate::wire::check::tests::clkbuf_8_pin()).unwrap();
        for (label, measured) in
            [("wire", bench.run_reference(&points, &build.join("run/reference"))), ("wire_model", bench.run_model(&[net], &build.join("run/model")))]
        {
            let measured = measured.unwrap();
            let first =
                std::fs::read_to_string(build.join(format!("run/{}/{label}/{label}.log", if label == "wire" { "reference" } else { "model" })))
                    .unwrap();
            assert!(first.contains("far_reached_rise = 0"), "{label}: the first deck must leave the rise unmeasured");
            assert!(measured.usage.processes == 3 && measured.unsettled.is_empty(), "{label}: {:?} {:?}", measured.usage, measured.unsettled);
            check_times(&measured.points[0]).unwrap();
            assert!(measured.points[0]["far_slew_rise"] > 4e-9, "{label}: {:?}", measured.points[0]);
        }
        let _ = std::fs::remove_dir_all(&build);
    }

    // The far-end measures of tests/cases/wire_deck/unguarded_measures.sp are made whether or not the far end
    // crossed, so the slow ladder stops the deck with a failed measure at its second point.
    #[test]
    fn a_stop_names_the_point_and_the_edge() {
        let build = scratch("stop");
        let config = Config { build: build.display().to_string(), ..Config::default() };
        kit::run(&config).unwrap();
        let unguarded = build.join("decks");
        std::fs::create_dir_all(&unguarded).unwrap();
        for entry in std::fs::read_dir(decks()).unwrap() {
            let path = entry.unwrap().path();
            std::fs::copy(&path, unguarded.join(path.file_name().unwrap())).unwrap();
        }
        std::fs::copy(case("unguarded_measures.sp"), unguarded.join("wire_measures.sp")).unwrap();
        let mut bench = WireBench::new(&config, FLOP, "Q", "tt").unwrap();
        bench.decks = unguarded;
        let error = format!("{:#}", bench.run_reference(&[(straight(), 5e-15), (slow(), 0.5e-12)], &build.join("run/unguarded")).unwrap_err());
        assert!(error.contains("wire stopped at sky130_fd_sc_hd__dfrtp_4 Q at tt, wire dfrtp_4_Q_slow at 500 fF, rise:"), "{error}");
        assert!(error.contains("far_slew_rise"), "{error}");

        // a model whose far end still crosses nothing in its last deck
        bench.decks = decks();
        bench.settle = 0.25e-9;
        let net = crate::wire::check::reduced_net(&slow(), 0.5e-12, crate::wire::check::tests::clkbuf_8_pin()).unwrap();
        let error = format!("{:#}", bench.run_model(&[net], &build.join("run/short")).unwrap_err());
        assert!(
            error.contains("wire_model: sky130_fd_sc_hd__dfrtp_4 Q at tt, net dfrtp_4_Q_slow_c500: the far end still missed the thresholds of an edge after 3 tries")
                && error.contains("rise not measured (far_max_after_rise = ")
                && error.contains("fall not measured (far_before_fall = "),
            "{error}"
        );
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn wire_deck_runs_in_ngspice() {
        let build = scratch("smoke");
        let config = Config { build: build.display().to_string(), ..Config::default() };
        kit::run(&config).unwrap();
        let mut bench = WireBench::new(&config, FLOP, "Q", "tt").unwrap();
        bench.decks = decks();
        let points = smoke_points();
        let measured = bench.run_reference(&points, &build.join("run/wire")).unwrap();
        let found = &measured.points;
        assert_eq!((measured.usage.processes, measured.usage.simulations), (1, 4));

        for edge in ["rise", "fall"] {
            let wire = |index: usize| found[index][&format!("near_to_far_{edge}")];
            assert!(wire(1) > wire(0) && wire(3) > wire(2), "{edge}: the wire delay must grow with load");
            assert!(wire(2) > wire(0) && wire(3) > wire(1), "{edge}: the wire delay must grow with length");
            for (index, point) in found.iter().enumerate() {
                let value = |name: &str| point[&format!("{name}_{edge}")];
                let sum = value("input_to_near") + value("near_to_far");
                assert!((value("input_to_far") - sum).abs() < 1e-15, "point {index} {edge}: {point:?}");
            }
        }
        let _ = std::fs::remove_dir_all(&build);
    }

    // every driver pin of the plan on one short wire, each in its own deck
    #[test]
    fn every_driver_pin_runs_at_tt() {
        let build = scratch("drivers");
        let config = Config { build: build.display().to_string(), ..Config::default() };
        kit::run(&config).unwrap();
        for driver in &config.wires.drivers {
            let mut bench = WireBench::new(&config, &driver.cell, &driver.pin, "tt").unwrap();
            bench.decks = decks();
            let short = crate::wire::layout::layout_name(&driver.cell, &driver.pin, "met1", &[100.0]);
            let ladder = met1(&short, &driver.cell, &driver.pin, &[100.0]);
            let measured = bench.run_reference(&[(ladder, 5e-15)], &build.join("run").join(&short)).unwrap();
            let point = &measured.points[0];
            assert_eq!(point.len(), TIMES.len() + LEVELS.len() + REACH.len(), "{short}: {point:?}");
            assert_eq!(measured.usage.processes, 1, "{short}: the far end of a short wire settles in the first slot");
            for edge in ["rise", "fall"] {
                let wire = point[&format!("near_to_far_{edge}")];
                assert!(wire > 0.0 && wire < 5e-12, "{short} {edge}: {wire:e} s");
            }
        }
        let _ = std::fs::remove_dir_all(&build);
    }

    // Without the nodeset the operating point of dfxbp_1 at ff leaves its slave latch between the rails,
    // which a second instance in the same deck shows.
    #[test]
    fn a_flop_without_reset_starts_at_the_level_of_its_first_clock_edge() {
        let build = scratch("nodeset");
        let config = Config { build: build.display().to_string(), ..Config::default() };
        kit::run(&config).unwrap();
        let cell = "sky130_fd_sc_hd__dfxbp_1";
        let mut bench = WireBench::new(&config, cell, "Q", "ff").unwrap();
        bench.decks = decks();
        let vdd = bench.corner.vdd;
        let set = format!(".nodeset v(xdriver.a_1059_315#)={vdd} v(xdriver.a_891_413#)=0\n");
        let ladder = met1("dfxbp_1_Q_met1_s100", cell, "Q", &[100.0]);
        let net = crate::wire::check::reduced_net(&ladder, 5e-15, 1e-15).unwrap();
        assert!(bench.reference_deck(&[(ladder, 5e-15)], bench.settle).unwrap().text.contains(&set));
        assert!(bench.model_deck(&[net], bench.settle).unwrap().text.contains(&set));

        let params = bench.common_params(bench.settle, &bench.driver_netlist().unwrap()).unwrap();
        let deck = render_file(&case("operating_point.sp"), &params).unwrap();
        let run = run_deck(&build.join("run/operating_point"), "operating_point", &deck).unwrap();
        let levels = parse_points(&run.log, "operating_point.sp", &["set_q", "set_q_n", "bare_q", "bare_q_n"], 1).unwrap().remove(0);
        assert!(levels["set_q"].abs() < SETTLED_SHARE * vdd && (levels["set_q_n"] - vdd).abs() < SETTLED_SHARE * vdd, "{levels:?}");
        assert!(levels["bare_q"] > 0.1 * vdd && levels["bare_q"] < 0.9 * vdd, "{levels:?}");
        let _ = std::fs::remove_dir_all(&build);
    }

    // the ladder's own expansion written out with numbers, element by element
    fn written_out(ladder: &Ladder, load: f64) -> String {
        let network = crate::wire::ladder::expand(ladder).unwrap();
        let node = |index: usize| network.nodes[index].clone();
        let mut lines: Vec<String> = network
            .resistors
            .iter()
            .enumerate()
            .map(|(index, resistor)| format!("r{index} {} {} {:e}", node(resistor.from), node(resistor.to), resistor.ohm))
            .collect();
        lines.extend(
            network.capacitors.iter().enumerate().map(|(index, capacitor)| format!("c{index} {} 0 {:e}", node(capacitor.node), capacitor.farad)),
        );
        lines.push(format!("cload far 0 {load:e}"));
        lines.join("\n")
    }

    // The second point runs on altered values only, so a lost alterparam shows there. The first is a
    // straight wire, written out without the second leg that the deck keeps for it.
    #[test]
    fn parametric_deck_matches_a_written_out_ladder() {
        let build = scratch("explicit");
        let config = Config { build: build.display().to_string(), ..Config::default() };
        kit::run(&config).unwrap();
        let mut bench = WireBench::new(&config, FLOP, "Q", "tt").unwrap();
        bench.decks = decks();
        let header = &bench.header;
        assert_eq!((bench.corner.vdd, header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise), (1.8, 50.0, 20.0));
        let points = vec![(straight(), 5e-15), (bent(), 25e-15)];
        let found = bench.run_reference(&points, &build.join("run/parametric")).unwrap().points;

        let names = ["near_to_far_rise", "far_slew_rise", "near_to_far_fall", "far_slew_fall"];
        for (index, (ladder, load)) in points.iter().enumerate() {
            let mut params = bench.reference_params(&points, bench.settle).unwrap();
            params.insert("elements".into(), written_out(ladder, *load));
            let deck = render_file(&case("explicit.sp"), &params).unwrap();
            assert!(!deck.text.contains("{leg") && !deck.text.contains("{near") && !deck.text.contains("{far"), "{}", deck.text);
            let name = format!("explicit{index}");
            let run = run_deck(&build.join("run").join(&name), &name, &deck).unwrap();
            let written = parse_points(&run.log, "explicit.sp", &names, 1).unwrap();
            for name in names {
                let (parametric, explicit) = (found[index][name], written[0][name]);
                assert!(
                    (parametric - explicit).abs() < 1e-3 * explicit,
                    "{} {name}: parametric {parametric:e} s, written out {explicit:e} s",
                    ladder.name
                );
            }
        }
        let _ = std::fs::remove_dir_all(&build);
    }
}
