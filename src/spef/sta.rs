use super::verilog::{self, CellPins, Design};
use super::{writer, DetailedNet, ReducedNet, Terminal};
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

pub const SESSION_SCRIPT: &str = "sta/session.tcl";

// digits of every OpenSTA report the check reads
const DIGITS: i32 = 6;

// OpenSTA 3.1 times an *R_NET at 0 ps with dmp_ceff_two_pole and arnoldi, so only
// dmp_ceff_elmore gates it and the other two are reported.
const REDUCED_CALCULATORS: [&str; 3] = ["dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi"];
const DETAILED_CALCULATORS: [&str; 2] = ["dmp_ceff_two_pole", "dmp_ceff_elmore"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Form {
    Reduced,
    Detailed,
}

impl Form {
    fn suffix(self) -> &'static str {
        match self {
            Form::Reduced => "rnet",
            Form::Detailed => "dnet",
        }
    }

    fn calculators(self) -> &'static [&'static str] {
        match self {
            Form::Reduced => &REDUCED_CALCULATORS,
            Form::Detailed => &DETAILED_CALCULATORS,
        }
    }
}

// files of one net

#[derive(Debug)]
pub struct NetFiles {
    pub folder: PathBuf,
    pub design: Design,
    pub verilog: PathBuf,
    pub reduced: PathBuf,
    pub detailed: PathBuf,
    pub driver: Terminal,
    pub driver_cell: String,
    pub receiver: Terminal,
    pub receiver_cell: String,
}

impl NetFiles {
    fn spef(&self, form: Form) -> &Path {
        match form {
            Form::Reduced => &self.reduced,
            Form::Detailed => &self.detailed,
        }
    }
}

// the two forms of one net go to two files, because reading an *R_NET deletes the net's
// detailed parasitics in OpenSTA and reading a *D_NET deletes its reduced ones.
pub fn write_net(folder: &Path, reduced: &ReducedNet, detailed: &DetailedNet, receiver_cell: &str) -> Result<NetFiles> {
    ensure!(
        (&reduced.name, &reduced.driver, &reduced.driver_cell, &reduced.receiver)
            == (&detailed.name, &detailed.driver, &detailed.driver_cell, &detailed.receiver),
        "the reduced net {} ({} to {}) and the detailed net {} ({} to {}) are not the same net",
        reduced.name,
        reduced.driver,
        reduced.receiver,
        detailed.name,
        detailed.driver,
        detailed.receiver
    );
    let name = &reduced.name;
    let design = verilog::netlist(name, &reduced.driver, &reduced.driver_cell, &reduced.receiver, receiver_cell)?;
    let files = NetFiles {
        folder: folder.to_path_buf(),
        verilog: folder.join(format!("{name}.v")),
        reduced: folder.join(format!("{name}.rnet.spef")),
        detailed: folder.join(format!("{name}.dnet.spef")),
        driver: reduced.driver.clone(),
        driver_cell: reduced.driver_cell.clone(),
        receiver: reduced.receiver.clone(),
        receiver_cell: receiver_cell.to_string(),
        design,
    };
    crate::run::write(&files.verilog, &files.design.text)?;
    crate::run::write(&files.reduced, &writer::reduced(reduced, &files.design)?)?;
    crate::run::write(&files.detailed, &writer::detailed(detailed, &files.design)?)?;
    Ok(files)
}

// receiver pin capacitance from igrc's Liberty

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

impl PinCapacitance {
    pub fn greater(&self) -> f64 {
        if self.rise >= self.fall {
            self.rise
        } else {
            self.fall
        }
    }
}

// text of the group whose line starts with HEADER, braces included
fn group<'a>(text: &'a str, header: &str) -> Option<&'a str> {
    let mut start = 0;
    for line in text.split_inclusive('\n') {
        if line.trim_start().starts_with(header) {
            break;
        }
        start += line.len();
    }
    if start >= text.len() {
        return None;
    }
    let open = start + text[start..].find('{')?;
    let mut depth = 0;
    for (offset, character) in text[open..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return Some(&text[open..=open + offset]);
                }
            }
            _ => {}
        }
    }
    None
}

// a simple attribute of the group itself, not of the groups it holds
fn attribute(group: &str, name: &str) -> Option<Result<f64>> {
    let mut depth = 0;
    for line in group.lines() {
        let trimmed = line.trim();
        if depth == 1 {
            if let Some((key, value)) = trimmed.split_once(':') {
                if key.trim() == name {
                    let value = value.trim().trim_end_matches(';').trim().trim_matches('"');
                    return Some(value.parse::<f64>().with_context(|| format!("{name} : {value} is not a number")));
                }
            }
        }
        depth += line.matches('{').count() as i32 - line.matches('}').count() as i32;
    }
    None
}

pub fn pin_capacitance(liberty: &Path, cell: &str, pin: &str) -> Result<PinCapacitance> {
    let text = std::fs::read_to_string(liberty).with_context(|| format!("{}: cannot read igrc's Liberty", liberty.display()))?;
    let place = || format!("{}: pin {pin} of {cell}", liberty.display());
    let unit_line = text
        .lines()
        .map(str::trim)
        .find(|line| line.starts_with("capacitive_load_unit"))
        .with_context(|| format!("{}: no capacitive_load_unit", liberty.display()))?;
    let unit = match unit_line.replace(' ', "").as_str() {
        "capacitive_load_unit(1,\"pf\");" | "capacitive_load_unit(1,pf);" => 1e-12,
        "capacitive_load_unit(1,\"ff\");" | "capacitive_load_unit(1,ff);" => 1e-15,
        _ => bail!("{}: unread capacitive load unit '{unit_line}'", liberty.display()),
    };
    let cell_group = group(&text, &format!("cell (\"{cell}\")")).with_context(|| format!("{}: no cell {cell}", liberty.display()))?;
    let pin_group = group(cell_group, &format!("pin (\"{pin}\")")).with_context(place)?;
    let read = |name: &str| attribute(pin_group, name).transpose().with_context(place);
    let plain = read("capacitance")?;
    let rise = read("rise_capacitance")?.or(plain).with_context(|| format!("{}: no capacitance", place()))?;
    let fall = read("fall_capacitance")?.or(plain).with_context(|| format!("{}: no capacitance", place()))?;
    ensure!(rise > 0.0 && fall > 0.0, "{}: capacitance must be positive", place());
    Ok(PinCapacitance { rise: rise * unit, fall: fall * unit })
}

// a session

pub fn liberty_files(liberty_folder: &Path, files: &NetFiles) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    for cell in [&files.driver_cell, &files.receiver_cell] {
        let path = liberty_folder.join(format!("{cell}.lib"));
        ensure!(path.is_file(), "{}: igrc's Liberty of {cell} is missing", path.display());
        if !found.contains(&path) {
            found.push(path);
        }
    }
    Ok(found)
}

pub(crate) fn tcl_word(text: &str) -> Result<String> {
    ensure!(!text.contains(['{', '}', '\\', '\n', '"']), "'{text}' cannot be passed to OpenSTA as a Tcl word");
    Ok(format!("{{{text}}}"))
}

// the output of OpenSTA, after its exit status and stderr are checked
pub fn run_session(program: &str, files: &NetFiles, liberty: &[PathBuf], form: Form) -> Result<String> {
    let template = std::fs::read_to_string(SESSION_SCRIPT).with_context(|| format!("{SESSION_SCRIPT}: cannot read the OpenSTA session script"))?;
    let design = &files.design;
    let driving: &CellPins = verilog::cell(&files.driver_cell)?;
    let absolute = |path: &Path| -> Result<String> { tcl_word(&std::path::absolute(path)?.display().to_string()) };
    let libraries: Vec<String> = liberty.iter().map(|path| absolute(path)).collect::<Result<_>>()?;

    let mut script = String::new();
    writeln!(script, "set libraries [list {}]", libraries.join(" "))?;
    writeln!(script, "set verilog {}", absolute(&files.verilog)?)?;
    writeln!(script, "set design {}", design.module)?;
    writeln!(script, "set spef {}", absolute(files.spef(form))?)?;
    writeln!(script, "set net {}", design.module)?;
    writeln!(script, "set driver {}", files.driver.instance)?;
    writeln!(script, "set driver_input {}", driving.arc_from)?;
    writeln!(script, "set driver_output {}", files.driver.pin)?;
    writeln!(script, "set receiver {}", files.receiver.instance)?;
    writeln!(script, "set receiver_pin {}", files.receiver.pin)?;
    writeln!(script, "set calculators {{{}}}", form.calculators().join(" "))?;
    writeln!(script, "set digits {DIGITS}")?;
    script.push_str(&template);

    let stem = format!("{}.{}", design.module, form.suffix());
    let script_path = std::path::absolute(files.folder.join(format!("{stem}.tcl")))?;
    let log_path = files.folder.join(format!("{stem}.log"));
    crate::run::remove(&log_path)?;
    crate::run::write(&script_path, &script)?;
    let output = Command::new(program)
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script_path)
        .current_dir(&files.folder)
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot start OpenSTA as '{program}'"))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    crate::run::write(&log_path, &format!("{stdout}{stderr}"))?;
    let place = format!("{} (log {})", files.spef(form).display(), log_path.display());
    ensure!(output.status.success(), "{place}: OpenSTA exited with {}", output.status);
    ensure!(stderr.trim().is_empty(), "{place}: OpenSTA wrote to stderr: {}", stderr.trim());
    Ok(stdout)
}

// what OpenSTA printed, in SI

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pi {
    pub c_near: f64,
    pub r: f64,
    pub c_far: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ReportUnits {
    pub time: f64,
    pub capacitance: f64,
    pub resistance: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Arc {
    pub pi: Option<Pi>,
    pub delay: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Calculation {
    pub calculator: String,
    pub rise: Arc,
    pub fall: Arc,
    pub wire_rise: f64,
    pub wire_fall: f64,
    pub net: NetLoad,
}

// (min, max) as report_net prints them
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NetLoad {
    pub pin: (f64, f64),
    pub wire: (f64, f64),
    pub total: (f64, f64),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Session {
    pub units: ReportUnits,
    pub calculations: Vec<Calculation>,
}

fn unit_value(text: &str, base: &str) -> Option<f64> {
    let split = text.find(|next: char| !(next.is_ascii_digit() || next == '.'))?;
    let (number, unit) = text.split_at(split);
    let prefix = unit.strip_suffix(base)?;
    let scale = match prefix {
        "" => 1.0,
        "M" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    Some(number.parse::<f64>().ok()? * scale)
}

fn value(text: &str) -> Option<f64> {
    text.trim().trim_end_matches(',').parse::<f64>().ok().filter(|value| value.is_finite())
}

// "a-b" or "a", as (min, max)
fn range(text: &str) -> Option<(f64, f64)> {
    match text.trim().split_once('-') {
        Some((low, high)) => Some((value(low)?, value(high)?)),
        None => value(text).map(|single| (single, single)),
    }
}

fn is_warning(line: &str) -> bool {
    let first = line.trim_start().to_ascii_lowercase();
    first.starts_with("warning") || first.starts_with("error")
}

fn parse_units(lines: &[&str]) -> Result<ReportUnits> {
    let find = |quantity: &str, base: &str| -> Result<f64> {
        let line = lines
            .iter()
            .find_map(|line| line.trim().strip_prefix(quantity).filter(|rest| rest.starts_with(' ')))
            .with_context(|| format!("report_units has no {quantity} line"))?;
        unit_value(line.trim(), base).with_context(|| format!("report_units: unread {quantity} unit '{}'", line.trim()))
    };
    Ok(ReportUnits { time: find("time", "s")?, capacitance: find("capacitance", "F")?, resistance: find("resistance", "ohm")? })
}

fn parse_pi(line: &str, units: &ReportUnits) -> Result<Pi> {
    let mut found = [None; 3];
    for word in line.split_whitespace().skip(2) {
        let Some((key, text)) = word.split_once('=') else { bail!("unread pi line '{line}'") };
        let slot = match key {
            "C2" => 0,
            "Rpi" => 1,
            "C1" => 2,
            "Ceff" => continue,
            _ => bail!("unread pi line '{line}'"),
        };
        found[slot] = Some(value(text).with_context(|| format!("unread pi line '{line}'"))?);
    }
    let [Some(c_near), Some(r), Some(c_far)] = found else { bail!("pi line '{line}' lacks C2, Rpi or C1") };
    Ok(Pi { c_near: c_near * units.capacitance, r: r * units.resistance, c_far: c_far * units.capacitance })
}

// report_dcalc of one arc: a block per output edge, headed "FROM ^ -> TO v"
fn parse_dcalc(lines: &[&str], units: &ReportUnits) -> Result<(Arc, Arc)> {
    let mut blocks: Vec<(bool, Option<Pi>, Option<f64>)> = Vec::new();
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [_, from, "->", _, to] = words.as_slice() {
            if ["^", "v"].contains(from) && ["^", "v"].contains(to) {
                blocks.push((*to == "^", None, None));
                continue;
            }
        }
        let Some(block) = blocks.last_mut() else { continue };
        if line.trim_start().starts_with("Pi model") {
            ensure!(block.1.is_none(), "two pi lines in one arc");
            block.1 = Some(parse_pi(line.trim(), units)?);
        } else if let Some(text) = line.trim().strip_prefix("Delay =") {
            ensure!(block.2.is_none(), "two delays in one arc");
            block.2 = Some(value(text).with_context(|| format!("unread delay line '{}'", line.trim()))? * units.time);
        }
    }
    let arc = |rising: bool| -> Result<Arc> {
        let edge = if rising { "rising" } else { "falling" };
        let mut matching = blocks.iter().filter(|block| block.0 == rising);
        let Some(&(_, pi, delay)) = matching.next() else { bail!("report_dcalc has no {edge} output") };
        ensure!(matching.next().is_none(), "report_dcalc has two {edge} outputs");
        Ok(Arc { pi, delay: delay.with_context(|| format!("report_dcalc gives no delay for the {edge} output"))? })
    };
    Ok((arc(true)?, arc(false)?))
}

// report_edges of the wire: "^ -> ^ min:max" and "v -> v min:max"
fn parse_wire(lines: &[&str], units: &ReportUnits) -> Result<(f64, f64)> {
    let mut rise = None;
    let mut fall = None;
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [_, "->", _, "wire"] => {}
            [from, "->", to, delays] if from == to && (*from == "^" || *from == "v") => {
                let max = delays.rsplit(':').next().and_then(value).with_context(|| format!("unread wire delay '{}'", line.trim()))?;
                let slot = if *from == "^" { &mut rise } else { &mut fall };
                ensure!(slot.is_none(), "report_edges gives two {from} wire delays");
                *slot = Some(max * units.time);
            }
            [] => {}
            _ => bail!("unread report_edges line '{}'", line.trim()),
        }
    }
    Ok((rise.context("report_edges has no rising wire delay")?, fall.context("report_edges has no falling wire delay")?))
}

fn parse_net(lines: &[&str], units: &ReportUnits) -> Result<NetLoad> {
    let find = |label: &str| -> Result<(f64, f64)> {
        let text = lines.iter().find_map(|line| line.trim().strip_prefix(label)).with_context(|| format!("report_net has no '{label}' line"))?;
        let (low, high) = range(text).with_context(|| format!("unread report_net line '{label}{text}'"))?;
        Ok((low * units.capacitance, high * units.capacitance))
    };
    Ok(NetLoad { pin: find("Pin capacitance:")?, wire: find("Wire capacitance:")?, total: find("Total capacitance:")? })
}

// every line before the first marker, and every warning or error anywhere, fails the session.
pub fn parse_session(output: &str, calculators: &[&str]) -> Result<Session> {
    let warnings: Vec<&str> = output.lines().filter(|line| is_warning(line)).collect();
    ensure!(warnings.is_empty(), "OpenSTA warned or failed:\n{}", warnings.join("\n"));

    let mut sections: Vec<(String, Vec<&str>)> = Vec::new();
    for line in output.lines() {
        if let Some(marker) = line.strip_prefix("igrc ") {
            sections.push((marker.trim().to_string(), Vec::new()));
        } else if let Some((_, lines)) = sections.last_mut() {
            lines.push(line);
        } else if !line.trim().is_empty() {
            bail!("OpenSTA printed '{}' before its reports", line.trim());
        }
    }
    let mut expected = vec!["units".to_string()];
    for calculator in calculators {
        expected.push(format!("calculator {calculator}"));
        expected.push(format!("wire {calculator}"));
        expected.push(format!("net {calculator}"));
    }
    expected.push("end".to_string());
    let found: Vec<String> = sections.iter().map(|(marker, _)| marker.clone()).collect();
    ensure!(found == expected, "OpenSTA's reports are incomplete: expected sections {expected:?}, found {found:?}");

    let units = parse_units(&sections[0].1)?;
    let mut calculations = Vec::new();
    for (index, calculator) in calculators.iter().enumerate() {
        let (rise, fall) = parse_dcalc(&sections[1 + 3 * index].1, &units).with_context(|| format!("{calculator}: report_dcalc"))?;
        let (wire_rise, wire_fall) = parse_wire(&sections[2 + 3 * index].1, &units).with_context(|| format!("{calculator}: report_edges"))?;
        let net = parse_net(&sections[3 + 3 * index].1, &units).with_context(|| format!("{calculator}: report_net"))?;
        calculations.push(Calculation { calculator: calculator.to_string(), rise, fall, wire_rise, wire_fall, net });
    }
    Ok(Session { units, calculations })
}

// half a unit of the last printed digit, plus the rounding of OpenSTA's single-precision floats.
pub fn allowance(value: f64, unit: f64, printed_values: u32) -> f64 {
    printed_values as f64 * 0.5 * 10f64.powi(-DIGITS) * unit + f64::from(f32::EPSILON) * value.abs()
}

fn agrees(reported: f64, written: f64, unit: f64, printed_values: u32) -> bool {
    (reported - written).abs() <= allowance(written, unit, printed_values)
}

// checks

#[derive(Clone, Debug, PartialEq)]
pub struct ReducedCheck {
    pub net: String,
    pub written: Pi,
    pub elmore: f64,
    pub load_written: f64,
    pub load_reported: f64,
    pub calculations: Vec<Calculation>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct DetailedCheck {
    pub net: String,
    pub network: f64,
    pub pin: PinCapacitance,
    pub wire_reported: f64,
    pub total_reported: f64,
    pub calculations: Vec<Calculation>,
}

fn gating<'a>(session: &'a Session, calculator: &str) -> Result<&'a Calculation> {
    session
        .calculations
        .first()
        .filter(|found| found.calculator == calculator)
        .with_context(|| format!("the session was not timed with {calculator} first"))
}

// a single pole driven by a ramp delays the 50% point by between ln 2 RC (a step) and RC (a slow ramp).
pub fn wire_delay_follows(delay: f64, elmore: f64, time_unit: f64) -> bool {
    let slack = allowance(elmore, time_unit, 1);
    delay > 0.0 && delay >= std::f64::consts::LN_2 * elmore - slack && delay <= elmore + slack
}

// the rising output must carry the written pi, as OpenSTA 3.1 keeps an *R_NET for rise only.
pub fn check_reduced(session: &Session, net: &ReducedNet) -> Result<ReducedCheck> {
    let timed = gating(session, "dmp_ceff_elmore")?;
    let units = &session.units;
    let written = Pi { c_near: net.c_near, r: net.r, c_far: net.c_far };
    let mut failures = Vec::new();
    match timed.rise.pi {
        None => failures.push("report_dcalc shows no pi on the rising output".to_string()),
        Some(pi) => {
            for (label, reported, expected, unit) in [
                ("C2", pi.c_near, written.c_near, units.capacitance),
                ("Rpi", pi.r, written.r, units.resistance),
                ("C1", pi.c_far, written.c_far, units.capacitance),
            ] {
                if !agrees(reported, expected, unit, 1) {
                    failures.push(format!("{label} is {reported:e} in report_dcalc and {expected:e} as written"));
                }
            }
        }
    }
    if !wire_delay_follows(timed.wire_rise, net.elmore, units.time) {
        failures.push(format!("rising wire delay {:e} s does not lie between ln 2 and 1 times the written *RC {:e} s", timed.wire_rise, net.elmore));
    }
    let load_written = net.capacitance();
    let load_reported = timed.net.total.1;
    if !agrees(load_reported, load_written, units.capacitance, 1) {
        failures.push(format!("report_net gives a total of {load_reported:e} F and the pi holds {load_written:e} F"));
    }
    ensure!(failures.is_empty(), "net {} (*R_NET): {}", net.name, failures.join("; "));
    Ok(ReducedCheck { net: net.name.clone(), written, elmore: net.elmore, load_written, load_reported, calculations: session.calculations.clone() })
}

// OpenSTA adds the receiver's Liberty pin capacitance per edge to the written network
pub fn check_detailed(session: &Session, net: &DetailedNet, pin: PinCapacitance) -> Result<DetailedCheck> {
    let timed = gating(session, "dmp_ceff_two_pole")?;
    let units = &session.units;
    let network = net.capacitance();
    let mut failures = Vec::new();
    for (edge, delay) in [("rising", timed.wire_rise), ("falling", timed.wire_fall)] {
        if delay <= 0.0 {
            failures.push(format!("{edge} wire delay is {delay:e} s"));
        }
    }
    for (edge, arc, pin) in [("rising", timed.rise, pin.rise), ("falling", timed.fall, pin.fall)] {
        match arc.pi {
            None => failures.push(format!("report_dcalc shows no pi on the {edge} output")),
            Some(pi) if !agrees(pi.c_near + pi.c_far, network + pin, units.capacitance, 2) => {
                failures.push(format!("the {edge} pi holds {:e} F and the network plus the pin {:e} F", pi.c_near + pi.c_far, network + pin))
            }
            Some(_) => {}
        }
    }
    let load = timed.net;
    if !agrees(load.wire.1, network, units.capacitance, 1) {
        failures.push(format!("report_net gives {:e} F of wire and the network holds {network:e} F", load.wire.1));
    }
    if !agrees(load.total.1, network + pin.greater(), units.capacitance, 1) {
        failures.push(format!("report_net gives a total of {:e} F and the network plus the pin is {:e} F", load.total.1, network + pin.greater()));
    }
    ensure!(failures.is_empty(), "net {} (*D_NET): {}", net.name, failures.join("; "));
    Ok(DetailedCheck {
        net: net.name.clone(),
        network,
        pin,
        wire_reported: load.wire.1,
        total_reported: load.total.1,
        calculations: session.calculations.clone(),
    })
}

// both forms of one net, each in its own session

#[cfg(test)]
#[derive(Debug)]
pub struct NetTiming {
    pub reduced: ReducedCheck,
    pub detailed: DetailedCheck,
}

#[cfg(test)]
pub fn time_net(
    program: &str,
    folder: &Path,
    liberty_folder: &Path,
    reduced: &ReducedNet,
    detailed: &DetailedNet,
    receiver_cell: &str,
) -> Result<NetTiming> {
    let files = write_net(folder, reduced, detailed, receiver_cell)?;
    let (reduced_check, detailed_check) = time_files(program, &files, liberty_folder, reduced, detailed)?;
    Ok(NetTiming { reduced: reduced_check, detailed: detailed_check })
}

// the sessions of a net whose files write_net has made
pub fn time_files(
    program: &str,
    files: &NetFiles,
    liberty_folder: &Path,
    reduced: &ReducedNet,
    detailed: &DetailedNet,
) -> Result<(ReducedCheck, DetailedCheck)> {
    let liberty = liberty_files(liberty_folder, files)?;
    let receiver_cell = &files.receiver_cell;
    let pin = pin_capacitance(&liberty_folder.join(format!("{receiver_cell}.lib")), receiver_cell, &reduced.receiver.pin)?;

    let output = run_session(program, files, &liberty, Form::Reduced)?;
    let session = parse_session(&output, Form::Reduced.calculators()).with_context(|| files.reduced.display().to_string())?;
    let reduced_check = check_reduced(&session, reduced).with_context(|| files.reduced.display().to_string())?;

    let output = run_session(program, files, &liberty, Form::Detailed)?;
    let session = parse_session(&output, Form::Detailed.calculators()).with_context(|| files.detailed.display().to_string())?;
    let detailed_check = check_detailed(&session, detailed, pin).with_context(|| files.detailed.display().to_string())?;
    Ok((reduced_check, detailed_check))
}

#[cfg(test)]
impl NetTiming {
    // one row per form and calculator, in fF, ohm and ps; the first row of each form is the gating one
    pub fn summary(&self) -> String {
        let pi = |pi: Option<Pi>| match pi {
            Some(pi) => format!("{:.3} / {:.2} / {:.3}", pi.c_near * 1e15, pi.r, pi.c_far * 1e15),
            None => "none".to_string(),
        };
        let reduced = &self.reduced;
        let detailed = &self.detailed;
        let mut text = String::new();
        let _ = writeln!(
            text,
            "| net | form | calculator | rising pi (fF / ohm / fF) | falling pi | wire rise (ps) | wire fall (ps) | report_net total (fF) |"
        );
        let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- |");
        for (form, name, calculations) in [("R_NET", &reduced.net, &reduced.calculations), ("D_NET", &detailed.net, &detailed.calculations)] {
            for found in calculations {
                let _ = writeln!(
                    text,
                    "| {name} | {form} | {} | {} | {} | {:.3} | {:.3} | {:.3} |",
                    found.calculator,
                    pi(found.rise.pi),
                    pi(found.fall.pi),
                    found.wire_rise * 1e12,
                    found.wire_fall * 1e12,
                    found.net.total.1 * 1e15
                );
            }
        }
        let _ = writeln!(
            text,
            "\n{}: written pi {}, *RC {:.3} ps; *D_NET network {:.3} fF and Liberty pin {:.3} fF",
            reduced.net,
            pi(Some(reduced.written)),
            reduced.elmore * 1e12,
            detailed.network * 1e15,
            detailed.pin.greater() * 1e15
        );
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spef::example::{self, CLKBUF_8, DFRTP_4, RECEIVER_CELL};

    const NS: ReportUnits = ReportUnits { time: 1e-9, capacitance: 1e-12, resistance: 1e3 };

    fn folder(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("igrc-sta-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        path
    }

    fn liberty_tt() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/tt")
    }

    fn clkbuf_pin() -> PinCapacitance {
        pin_capacitance(&liberty_tt().join("sky130_fd_sc_hd__clkbuf_8.lib"), RECEIVER_CELL, "A").unwrap()
    }

    // report text in the shape OpenSTA 3.1 prints, for a pi of 5 fF, 129.6 ohm, 28.417 fF and an *RC of 50 ps
    fn reduced_output() -> String {
        let dcalc = "Library: sky130_fd_sc_hd__dfrtp_4_tt_025C_1v80\nCell: sky130_fd_sc_hd__dfrtp_4\nArc sense: non_unate\nArc type: Reg Clk to Q\nCLK ^ -> Q ^\nPi model C2=0.005000 Rpi=0.129600 C1=0.028417, Ceff=0.032462\nP = 1.000000 V = 1.800000 T = 25.000000\n|       total_output_net_capacitance = 0.032462\nTable value = 0.307778\nDelay = 0.307778\n\n.........\n\nCLK ^ -> Q v\nP = 1.000000 V = 1.800000 T = 25.000000\nDelay = 0.298289\n\n";
        let mut text = "igrc units\n time 1ns\n capacitance 1pF\n resistance 1kohm\n voltage 1v\n".to_string();
        for (calculator, rise) in [("dmp_ceff_elmore", "0.045225"), ("dmp_ceff_two_pole", "0.000000"), ("arnoldi", "0.000000")] {
            text.push_str(&format!("igrc calculator {calculator}\n{dcalc}igrc wire {calculator}\ndriver/Q -> receiver/A wire\n  ^ -> ^ 0.000000:{rise}\n  v -> v 0.000000:0.000000\n"));
            text.push_str(&format!("igrc net {calculator}\nNet n1\n Pin capacitance: 0.003417-0.003417\n Wire capacitance: 0.000000-0.030000\n Total capacitance: 0.003417-0.033417\n Number of drivers: 1\n"));
        }
        text.push_str("igrc end\n");
        text
    }

    fn reduced_net() -> ReducedNet {
        let mut net = example::line("n1", DFRTP_4, 300.0, 20, 3.417017e-15).reduced;
        net.c_near = 5e-15;
        net.r = 129.6;
        net.c_far = 28.417e-15;
        net.elmore = 50e-12;
        net
    }

    #[test]
    fn a_clean_reduced_session_passes() {
        let session = parse_session(&reduced_output(), &REDUCED_CALCULATORS).unwrap();
        assert_eq!(session.units, NS);
        assert_eq!(session.calculations.len(), 3);
        assert!(session.calculations[0].fall.pi.is_none());
        let check = check_reduced(&session, &reduced_net()).unwrap();
        assert!((check.calculations[0].wire_rise - 45.225e-12).abs() < 1e-18);
        assert_eq!(check.calculations[1].wire_rise, 0.0);
    }

    #[test]
    fn warnings_stray_lines_and_missing_sections_fail() {
        let good = reduced_output();
        for (text, message) in [
            (good.replace("igrc end\n", "Warning 1647: n1.rnet.spef line 27, pin receiver:B not found.\nigrc end\n"), "warned"),
            (good.replace("igrc units\n", "Error: n1.tcl, 2 invalid command name\nigrc units\n"), "warned"),
            (format!("Reading n1\n{good}"), "before its reports"),
            (good.replace("igrc end\n", ""), "incomplete"),
            (good.replace("igrc wire arnoldi\n", ""), "incomplete"),
            (good.replace("CLK ^ -> Q v\nP = 1.000000 V = 1.800000 T = 25.000000\nDelay = 0.298289\n", ""), "no falling output"),
            (good.replace("CLK ^ -> Q v\n", ""), "two delays in one arc"),
            (good.replace("C2=0.005000", "C2=garbled"), "unread pi line"),
            (good.replace("Rpi=0.129600 ", ""), "lacks C2, Rpi or C1"),
            (good.replace("  v -> v 0.000000:0.000000\n", ""), "no falling wire delay"),
            (good.replace("0.000000:0.045225", "0.000000:x"), "unread wire delay"),
            (good.replace(" time 1ns\n", " time 1fortnight\n"), "unread time unit"),
            (good.replacen(" Total capacitance: 0.003417-0.033417\n", "", 1), "Total capacitance"),
        ] {
            let error = format!("{:#}", parse_session(&text, &REDUCED_CALCULATORS).unwrap_err());
            assert!(error.contains(message), "{message}: {error}");
        }
    }

    #[test]
    fn a_pi_just_past_its_allowance_fails() {
        let session = parse_session(&reduced_output(), &REDUCED_CALCULATORS).unwrap();
        let step = allowance(5e-15, 1e-12, 1);
        let mut net = reduced_net();
        net.c_near = 5e-15 + 0.9 * step;
        net.c_far = 28.417e-15 - 0.9 * step;
        check_reduced(&session, &net).unwrap();
        net.c_near = 5e-15 + 1.1 * step;
        let error = check_reduced(&session, &net).unwrap_err().to_string();
        assert!(error.contains("C2 is"), "{error}");

        let mut net = reduced_net();
        net.r = 129.6 * 1e3;
        assert!(check_reduced(&session, &net).unwrap_err().to_string().contains("Rpi is"));
        let mut net = reduced_net();
        net.c_far = 28.417e-15 + 1.1 * allowance(28.417e-15, 1e-12, 1);
        let error = check_reduced(&session, &net).unwrap_err().to_string();
        assert!(error.contains("C1 is") && error.contains("report_net gives a total"), "{error}");
    }

    #[test]
    fn the_wire_delay_must_lie_between_ln2_rc_and_rc() {
        let (elmore, unit) = (50e-12, 1e-9);
        let slack = allowance(elmore, unit, 1);
        let lowest = std::f64::consts::LN_2 * elmore - slack;
        assert!(wire_delay_follows(lowest, elmore, unit));
        assert!(!wire_delay_follows(lowest - 1e-16, elmore, unit));
        assert!(wire_delay_follows(elmore + slack, elmore, unit));
        assert!(!wire_delay_follows(elmore + slack + 1e-16, elmore, unit));
        assert!(!wire_delay_follows(0.0, 1e-16, unit));

        let session = parse_session(&reduced_output(), &REDUCED_CALCULATORS).unwrap();
        let mut net = reduced_net();
        net.elmore = 45.225e-12 / 0.69;
        assert!(check_reduced(&session, &net).unwrap_err().to_string().contains("rising wire delay"));
        net.elmore = 40e-12;
        assert!(check_reduced(&session, &net).unwrap_err().to_string().contains("rising wire delay"));
    }

    #[test]
    fn only_dmp_ceff_elmore_gates_the_reduced_form() {
        let text = reduced_output().replace("dmp_ceff_elmore", "dmp_ceff_two_pole_first");
        let session = parse_session(&text, &["dmp_ceff_two_pole_first", "dmp_ceff_two_pole", "arnoldi"]).unwrap();
        assert!(check_reduced(&session, &reduced_net()).unwrap_err().to_string().contains("not timed with dmp_ceff_elmore"));
    }

    // the 300 um line as a *D_NET, which OpenSTA reduces to 5.584 fF, 144.291 ohm and 27.833 fF with the pin
    fn detailed_output() -> String {
        let mut text = "igrc units\n time 1ns\n capacitance 1pF\n resistance 1kohm\n".to_string();
        for calculator in DETAILED_CALCULATORS {
            text.push_str(&format!("igrc calculator {calculator}\nCLK ^ -> Q ^\nPi model C2=0.005584 Rpi=0.144291 C1=0.027833, Ceff=0.032398\nDelay = 0.307652\nCLK ^ -> Q v\nPi model C2=0.005584 Rpi=0.144289 C1=0.027833, Ceff=0.032153\nDelay = 0.361308\n"));
            text.push_str(&format!("igrc wire {calculator}\ndriver/Q -> receiver/A wire\n  ^ -> ^ 0.004973:0.004973\n  v -> v 0.004973:0.004973\n"));
            text.push_str(&format!("igrc net {calculator}\nNet wire300\n Pin capacitance: 0.003417-0.003417\n Wire capacitance: 0.030000\n Total capacitance: 0.033417-0.033417\n"));
        }
        text.push_str("igrc end\n");
        text
    }

    #[test]
    fn the_detailed_form_holds_the_network_plus_the_pin() {
        let net = example::line("wire300", DFRTP_4, 300.0, 20, 0.0).detailed;
        let session = parse_session(&detailed_output(), &DETAILED_CALCULATORS).unwrap();
        let pin = PinCapacitance { rise: 3.417e-15, fall: 3.417e-15 };
        let check = check_detailed(&session, &net, pin).unwrap();
        assert!((check.total_reported - 33.417e-15).abs() < 1e-24);

        // a pin that is not the greater one moves only its own edge
        let step = allowance(33.417e-15, 1e-12, 2);
        check_detailed(&session, &net, PinCapacitance { rise: 3.417e-15, fall: 3.417e-15 - 0.9 * step }).unwrap();
        let error = check_detailed(&session, &net, PinCapacitance { rise: 3.417e-15, fall: 3.417e-15 - 1.1 * step }).unwrap_err().to_string();
        assert!(error.contains("the falling pi holds") && !error.contains("rising"), "{error}");
        let error = check_detailed(&session, &net, PinCapacitance { rise: 3.417e-15 + 1.1 * step, fall: 3.417e-15 }).unwrap_err().to_string();
        assert!(error.contains("the rising pi holds") && error.contains("report_net gives a total"), "{error}");

        let zero = detailed_output().replacen("  ^ -> ^ 0.004973:0.004973", "  ^ -> ^ 0.000000:0.000000", 1);
        let error = check_detailed(&parse_session(&zero, &DETAILED_CALCULATORS).unwrap(), &net, pin).unwrap_err().to_string();
        assert!(error.contains("rising wire delay is 0"), "{error}");
        let smallest = detailed_output().replacen("  v -> v 0.004973:0.004973", "  v -> v 0.000000:0.000001", 1);
        check_detailed(&parse_session(&smallest, &DETAILED_CALCULATORS).unwrap(), &net, pin).unwrap();

        let mut wider = net.clone();
        wider.capacitors[0].1 += 1.1 * allowance(30e-15, 1e-12, 1);
        let error = check_detailed(&session, &wider, pin).unwrap_err().to_string();
        assert!(error.contains("of wire and the network holds"), "{error}");

        let first = detailed_output().replace("dmp_ceff_two_pole", "two_pole_later");
        let session = parse_session(&first, &["two_pole_later", "dmp_ceff_elmore"]).unwrap();
        assert!(check_detailed(&session, &net, pin).unwrap_err().to_string().contains("not timed with dmp_ceff_two_pole"));
    }

    #[test]
    fn units_take_their_prefix() {
        assert_eq!(unit_value("1ns", "s"), Some(1e-9));
        assert_eq!(unit_value("1ps", "s"), Some(1e-12));
        assert_eq!(unit_value("1fF", "F"), Some(1e-15));
        assert_eq!(unit_value("1kohm", "ohm"), Some(1e3));
        assert_eq!(unit_value("1ohm", "ohm"), Some(1.0));
        assert_eq!(unit_value("1xohm", "ohm"), None);
        assert_eq!(unit_value("ns", "s"), None);
        assert_eq!(range("0.003417-0.033417"), Some((0.003417, 0.033417)));
        assert_eq!(range("0.030000"), Some((0.03, 0.03)));
        assert_eq!(range("0.03-"), None);
    }

    #[test]
    fn the_pin_capacitance_comes_from_igrcs_liberty() {
        let close = |found: f64, expected: f64| (found - expected).abs() <= 1e-12 * expected;
        let pin = clkbuf_pin();
        assert!(close(pin.rise, 3.417306e-15) && close(pin.fall, 3.416728e-15), "{pin:?}");
        let flop = pin_capacitance(&liberty_tt().join("sky130_fd_sc_hd__dfrtp_4.lib"), "sky130_fd_sc_hd__dfrtp_4", "CLK").unwrap();
        assert!(close(flop.rise, 1.331139e-15) && close(flop.fall, 1.330833e-15), "{flop:?}");

        let library = liberty_tt().join("sky130_fd_sc_hd__clkbuf_8.lib");
        assert!(pin_capacitance(&library, RECEIVER_CELL, "B").is_err());
        assert!(pin_capacitance(&library, "sky130_fd_sc_hd__nokit_1", "A").is_err());
        assert!(pin_capacitance(&liberty_tt().join("sky130_fd_sc_hd__nokit_1.lib"), RECEIVER_CELL, "A").is_err());

        let scratch = folder("liberty");
        std::fs::create_dir_all(&scratch).unwrap();
        let text = std::fs::read_to_string(&library).unwrap();
        for (from, to, message) in [
            ("capacitive_load_unit(1, \"pf\");", "capacitive_load_unit(1, \"nf\");", "unread capacitive load unit"),
            ("            rise_capacitance : 0.003417306;", "            rise_capacitance : garbled;", "not a number"),
        ] {
            let edited = scratch.join("edited.lib");
            assert!(text.contains(from), "{from}");
            std::fs::write(&edited, text.replace(from, to)).unwrap();
            let error = format!("{:#}", pin_capacitance(&edited, RECEIVER_CELL, "A").unwrap_err());
            assert!(error.contains(message), "{error}");
        }
        let _ = std::fs::remove_dir_all(&scratch);
    }

    #[test]
    fn the_greater_pin_capacitance_is_taken_in_either_order() {
        assert_eq!(PinCapacitance { rise: 2.0, fall: 1.0 }.greater(), 2.0);
        assert_eq!(PinCapacitance { rise: 1.0, fall: 2.0 }.greater(), 2.0);
    }

    #[test]
    fn a_missing_opensta_fails_the_check() {
        let scratch = folder("missing");
        let example = example::line("wire300", DFRTP_4, 300.0, 20, clkbuf_pin().rise);
        let error = format!("{:#}", time_net("sta_nokit", &scratch, &liberty_tt(), &example.reduced, &example.detailed, RECEIVER_CELL).unwrap_err());
        assert!(error.contains("cannot start OpenSTA as 'sta_nokit'"), "{error}");
        let error = format!("{:#}", time_net("sta", &scratch, &scratch, &example.reduced, &example.detailed, RECEIVER_CELL).unwrap_err());
        assert!(error.contains("igrc's Liberty of sky130_fd_sc_hd__dfrtp_4 is missing"), "{error}");
        let _ = std::fs::remove_dir_all(&scratch);
    }

    #[test]
    fn forms_of_different_nets_are_refused() {
        let scratch = folder("mismatch");
        let one = example::line("wire300", DFRTP_4, 300.0, 20, 0.0);
        let other = example::line("wire2000", DFRTP_4, 2000.0, 20, 0.0);
        assert!(write_net(&scratch, &one.reduced, &other.detailed, RECEIVER_CELL).unwrap_err().to_string().contains("not the same net"));
        let _ = std::fs::remove_dir_all(&scratch);
    }

    // OpenSTA 3.1 must be on PATH as sta

    #[test]
    fn opensta_reads_both_forms_of_the_example_lines() {
        let pin = clkbuf_pin();
        for (name, driver, length) in [("wire300", DFRTP_4, 300.0), ("wire2000", CLKBUF_8, 2000.0)] {
            let scratch = folder(name);
            let example = example::line(name, driver, length, 20, pin.rise);
            let timing = time_net("sta", &scratch, &liberty_tt(), &example.reduced, &example.detailed, RECEIVER_CELL).unwrap();
            println!("{}", timing.summary());

            // *R_NET: the pi holds the pin, and OpenSTA adds none
            let reduced = &timing.reduced;
            assert!((reduced.load_written - (length * example::FARAD_PER_UM + pin.rise)).abs() < 1e-24);
            assert!(agrees(reduced.load_reported, reduced.load_written, 1e-12, 1), "{} {}", reduced.load_reported, reduced.load_written);
            assert!(reduced.calculations[0].wire_rise > 0.0);

            // *D_NET: the wire alone, and OpenSTA adds the Liberty pin
            let detailed = &timing.detailed;
            assert!((detailed.network - length * example::FARAD_PER_UM).abs() < 1e-24);
            assert!(agrees(detailed.total_reported, detailed.network + pin.greater(), 1e-12, 1));
            assert!(detailed.calculations[0].wire_rise > 0.0 && detailed.calculations[0].wire_fall > 0.0);
            let _ = std::fs::remove_dir_all(&scratch);
        }
    }

    // a file whose resistance unit was changed to KOHM after it was written
    #[test]
    fn opensta_exposes_a_pi_read_in_the_wrong_unit() {
        let scratch = folder("kohm");
        let example = example::line("wire300", DFRTP_4, 300.0, 20, clkbuf_pin().rise);
        let files = write_net(&scratch, &example.reduced, &example.detailed, RECEIVER_CELL).unwrap();
        let text = std::fs::read_to_string(&files.reduced).unwrap();
        std::fs::write(&files.reduced, text.replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")).unwrap();
        let liberty = liberty_files(&liberty_tt(), &files).unwrap();
        let output = run_session("sta", &files, &liberty, Form::Reduced).unwrap();
        let session = parse_session(&output, &REDUCED_CALCULATORS).unwrap();
        let error = check_reduced(&session, &example.reduced).unwrap_err().to_string();
        assert!(error.contains("Rpi is"), "{error}");
        let _ = std::fs::remove_dir_all(&scratch);
    }

    // a pin the netlist lacks makes OpenSTA warn, and the warning fails the session
    #[test]
    fn an_opensta_warning_fails_the_session() {
        let scratch = folder("warning");
        let example = example::line("wire300", DFRTP_4, 300.0, 20, clkbuf_pin().rise);
        let files = write_net(&scratch, &example.reduced, &example.detailed, RECEIVER_CELL).unwrap();
        let text = std::fs::read_to_string(&files.detailed).unwrap();
        std::fs::write(&files.detailed, text.replace("*I receiver:A I", "*I receiver:A I\n*I receiver:B I")).unwrap();
        let liberty = liberty_files(&liberty_tt(), &files).unwrap();
        let output = run_session("sta", &files, &liberty, Form::Detailed).unwrap();
        let error = parse_session(&output, &DETAILED_CALCULATORS).unwrap_err().to_string();
        assert!(error.contains("OpenSTA warned or failed") && error.contains("receiver:B"), "{error}");
        let _ = std::fs::remove_dir_all(&scratch);
    }
}
