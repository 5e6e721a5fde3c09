use crate::config::{Config, Driver};
use crate::kit::record::hash_bytes;
use crate::reduce::bench::Row;
use crate::reduce::{pick, reduce, RcNetwork, ReduceError, Reduction};
use crate::report::figure;
use crate::spef::sta::{self, DetailedCheck, NetFiles, ReducedCheck};
use crate::spef::{reader, DetailedNet, Node, ReducedNet, Terminal};
use crate::wire::ladder::{self, Ladder, LadderFile};
use crate::wire::{self, layout};
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use record::WireRecord;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub mod record;

// the receiver pin capacitance and the Liberty that OpenSTA links are those of tt
pub const CORNER: &str = "tt";
pub const OPENSTA: &str = "sta";
const DRIVER: &str = "driver";
const RECEIVER: &str = "receiver";

// half a unit of the ninth significant digit that the SPEF writer prints, plus the unit scaling
pub const PRINTED: f64 = 5e-9 + 4.0 * f64::EPSILON;

// one ladder with one load. The *R_NET form carries the receiver pin, the *D_NET form does not,
// because OpenSTA adds the Liberty pin capacitance to a *D_NET itself.
#[derive(Clone, Debug)]
pub struct Net {
    pub set: &'static str,
    pub name: String,
    pub ladder: Ladder,
    pub load: f64,
    pub network: RcNetwork,
    pub detailed: DetailedNet,
}

pub fn net_name(ladder: &str, load_ff: f64) -> String {
    format!("{ladder}_c{load_ff}")
}

fn at_far(capacitors: &[(usize, f64)], far: usize, extra: f64) -> Vec<(usize, f64)> {
    let mut summed = capacitors.to_vec();
    if extra > 0.0 {
        match summed.iter_mut().find(|(node, _)| *node == far) {
            Some(entry) => entry.1 += extra,
            None => summed.push((far, extra)),
        }
    }
    summed
}

pub fn net(set: &'static str, ladder: &Ladder, load_ff: f64, pin: f64, receiver_pin: &str) -> Result<Net> {
    let name = net_name(&ladder.name, load_ff);
    let load = load_ff * 1e-15;
    ensure!(load.is_finite() && load >= 0.0, "net {name}: load {load_ff} fF must be finite and 0 or more");
    ensure!(pin.is_finite() && pin > 0.0, "net {name}: receiver pin capacitance {pin:e} F must be finite and positive");

    let expanded = ladder::expand(ladder)?;
    let far = expanded.nodes.len() - 1;
    let resistors: Vec<(usize, usize, f64)> = expanded.resistors.iter().map(|resistor| (resistor.from, resistor.to, resistor.ohm)).collect();
    let capacitors: Vec<(usize, f64)> = expanded.capacitors.iter().map(|capacitor| (capacitor.node, capacitor.farad)).collect();
    let nodes = (0..=far)
        .map(|index| match index {
            0 => Node::Driver,
            _ if index == far => Node::Receiver,
            _ => Node::Internal(index as u32),
        })
        .collect();

    let network = RcNetwork {
        name: name.clone(),
        nodes: expanded.nodes.clone(),
        resistors: resistors.clone(),
        capacitors: at_far(&capacitors, far, load + pin),
        sinks: vec![far],
    };
    let detailed = DetailedNet {
        name: name.clone(),
        driver: Terminal::new(DRIVER, &ladder.pin),
        driver_cell: ladder.driver.clone(),
        receiver: Terminal::new(RECEIVER, receiver_pin),
        nodes,
        resistors,
        capacitors: at_far(&capacitors, far, load),
    };
    Ok(Net { set, name, ladder: ladder.clone(), load, network, detailed })
}

// ladders

// a ladder file with the checks that need no set record, and the sha256 of its text
pub fn read_ladder(path: &Path, name: &str, driver: &Driver, layer: &str, legs_um: &[f64]) -> Result<(LadderFile, String)> {
    let place = path.display();
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => bail!("{place}: no ladder"),
        Err(error) => return Err(error).with_context(|| format!("{place}: cannot read")),
    };
    let file: LadderFile = serde_json::from_str(&text).with_context(|| format!("{place}: not a ladder"))?;
    let ladder = &file.ladder;
    let lengths: Vec<f64> = ladder.legs.iter().map(|leg| leg.length_um).collect();
    ensure!(
        ladder.name == name && ladder.driver == driver.cell && ladder.pin == driver.pin && ladder.layer == layer && lengths == legs_um,
        "{place}: holds {} ({} {} on {}, legs {:?} um) where {name} ({} {} on {layer}, legs {:?} um) belongs",
        ladder.name,
        ladder.driver,
        ladder.pin,
        ladder.layer,
        lengths,
        driver.cell,
        driver.pin,
        legs_um
    );
    let network = ladder::expand(ladder).with_context(|| place.to_string())?;
    let (ohm, farad) = (network.total_ohm(), network.total_farad());
    ensure!(
        (ohm - ladder.magic_ohm).abs() <= 1e-9 * ladder.magic_ohm && (farad - ladder.magic_farad).abs() <= 1e-9 * ladder.magic_farad,
        "{place}: the ladder holds {ohm} ohm and {farad} F, where its Magic totals are {} ohm and {} F",
        ladder.magic_ohm,
        ladder.magic_farad
    );
    Ok((file, hash_bytes(text.as_bytes())))
}

// the ladder must be the one the set record lists, of the record's run, and still match Magic's netlist beside it
fn recorded(file: &LadderFile, sha256: &str, json: &Path, record: &WireRecord, record_path: &Path) -> Result<()> {
    let (place, shown, set) = (json.display(), record_path.display(), &record.set);
    if file.run.is_empty() {
        bail!("{place}: names no run, so it was written before igrc wires kept set records (run igrc wires --set {set})");
    }
    ensure!(file.run == record.run, "{place}: a ladder of run {}, where the set record {shown} is of run {}", file.run, record.run);
    let Some(listed) = record.ladders.get(&file.ladder.name) else { bail!("{place}: not in the set record {shown} of run {}", record.run) };
    ensure!(listed == sha256, "{place}: differs from the ladder that the set record {shown} of run {} lists", record.run);

    let spice = json.with_extension("spice");
    let netlist = match std::fs::read(&spice) {
        Ok(bytes) => hash_bytes(&bytes),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => bail!("{}: no Magic netlist beside {place}", spice.display()),
        Err(error) => return Err(error).with_context(|| format!("{}: cannot read", spice.display())),
    };
    ensure!(
        netlist == file.netlist_sha256,
        "{}: Magic's netlist differs from the one {place} was built from (sha256 {netlist}, where the ladder records {})",
        spice.display(),
        file.netlist_sha256
    );
    Ok(())
}

// every ladder of the sets must be there, because build/wires/ comes from igrc wires of the same sets
pub fn ladders(config: &Config, sets: &[&'static str]) -> Result<Vec<(&'static str, Ladder)>> {
    let build = config.build_dir();
    let mut found = Vec::new();
    let mut failed = Vec::new();
    let mut planned = 0;
    for set in sets {
        let (record_path, record) = record::read_wires(&build, set)?;
        for driver in &config.wires.drivers {
            for (layer, legs_um) in wire::set_of(config, set).wires() {
                planned += 1;
                let name = layout::layout_name(&driver.cell, &driver.pin, &layer, &legs_um);
                let (path, _) = wire::ladder_paths(&build, &name);
                let checked = read_ladder(&path, &name, driver, &layer, &legs_um)
                    .and_then(|(file, sha256)| recorded(&file, &sha256, &path, &record, &record_path).map(|_| file.ladder));
                match checked {
                    Ok(ladder) => found.push((*set, ladder)),
                    Err(error) => failed.push(format!("{error:#}")),
                }
            }
        }
    }
    if !failed.is_empty() {
        bail!(
            "{} of {planned} ladders are missing or garbled, so no net was reduced (run igrc wires of the same sets first):\n{}",
            failed.len(),
            failed.join("\n")
        );
    }
    Ok(found)
}

// reduction and files of one net

#[derive(Debug)]
pub enum Model {
    Written { reduced: ReducedNet, files: NetFiles, read_back: f64 },
    Refused { moments: [f64; 4], message: String },
}

#[derive(Debug)]
pub struct Entry {
    pub net: Net,
    pub model: Model,
}

pub fn net_files(folder: &Path, name: &str) -> Vec<PathBuf> {
    ["v", "rnet.spef", "dnet.spef", "rnet.tcl", "rnet.log", "dnet.tcl", "dnet.log"]
        .iter()
        .map(|suffix| folder.join(format!("{name}.{suffix}")))
        .collect()
}

// a net whose poles are not both real and negative gets no file and no other model
pub fn reduce_net(net: Net, folder: &Path, receiver_cell: &str) -> Result<(Entry, Reduction)> {
    for path in net_files(folder, &net.name) {
        crate::run::remove(&path)?;
    }
    let reduction = reduce(&net.network)?;
    let [sink] = reduction.sinks.as_slice() else { bail!("net {}: {} sinks where the far pin is the one sink", net.name, reduction.sinks.len()) };
    let model = match &sink.two_pole {
        Err(error @ ReduceError::Poles { moments, .. }) => Model::Refused { moments: *moments, message: error.to_string() },
        Err(error) => return Err(error.clone().into()),
        Ok(fit) => {
            let reduced = ReducedNet {
                name: net.name.clone(),
                driver: net.detailed.driver.clone(),
                driver_cell: net.detailed.driver_cell.clone(),
                receiver: net.detailed.receiver.clone(),
                c_near: reduction.pi.c_near,
                r: reduction.pi.r,
                c_far: reduction.pi.c_far,
                elmore: reduction.elmore[sink.node],
                poles: fit.poles,
                residues: fit.residues,
            };
            let files = sta::write_net(folder, &reduced, &net.detailed, receiver_cell)?;
            let read_back = read_back(&files, &reduced, &net.detailed)?;
            Model::Written { reduced, files, read_back }
        }
    };
    Ok((Entry { net, model }, reduction))
}

#[derive(Default)]
struct Gaps {
    largest: f64,
    failures: Vec<String>,
}

impl Gaps {
    fn compare(&mut self, what: &str, read: f64, written: f64) {
        let gap = if read == written { 0.0 } else { (read - written).abs() / written.abs() };
        if gap <= PRINTED {
            self.largest = self.largest.max(gap);
        } else {
            self.failures.push(format!("{what} reads back as {read:e} and was written as {written:e}"));
        }
    }
}

// both files through igrc's reader, each value held to the digits the writer printed.
// Returns the largest difference as a share of the written value.
pub fn read_back(files: &NetFiles, reduced: &ReducedNet, detailed: &DetailedNet) -> Result<f64> {
    let mut gaps = Gaps::default();

    let file = reader::read(&files.reduced)?;
    let place = files.reduced.display();
    let [read] = file.reduced()[..] else { bail!("{place}: holds {} nets where one *R_NET was written", file.nets.len()) };
    ensure!(file.nets.len() == 1, "{place}: holds {} nets where one *R_NET was written", file.nets.len());
    ensure!(
        (&read.name, &read.driver, &read.driver_cell, &read.receiver) == (&reduced.name, &reduced.driver, &reduced.driver_cell, &reduced.receiver),
        "{place}: reads back as net {} from {} ({}) to {}",
        read.name,
        read.driver,
        read.driver_cell,
        read.receiver
    );
    gaps.compare("C2", read.c_near, reduced.c_near);
    gaps.compare("R1", read.r, reduced.r);
    gaps.compare("C1", read.c_far, reduced.c_far);
    gaps.compare("*RC", read.elmore, reduced.elmore);
    for index in 0..2 {
        gaps.compare(&format!("pole {}", index + 1), read.poles[index], reduced.poles[index]);
        gaps.compare(&format!("residue {}", index + 1), read.residues[index], reduced.residues[index]);
    }
    ensure!(gaps.failures.is_empty(), "{place}: {}", gaps.failures.join("; "));

    let file = reader::read(&files.detailed)?;
    let place = files.detailed.display();
    let [read] = file.detailed()[..] else { bail!("{place}: holds {} nets where one *D_NET was written", file.nets.len()) };
    ensure!(file.nets.len() == 1, "{place}: holds {} nets where one *D_NET was written", file.nets.len());
    ensure!(
        (&read.name, &read.driver, &read.driver_cell, &read.receiver)
            == (&detailed.name, &detailed.driver, &detailed.driver_cell, &detailed.receiver),
        "{place}: reads back as net {} from {} ({}) to {}",
        read.name,
        read.driver,
        read.driver_cell,
        read.receiver
    );
    ensure!(
        read.resistors.len() == detailed.resistors.len() && read.capacitors.len() == detailed.capacitors.len(),
        "{place}: reads back {} resistors and {} capacitors where {} and {} were written",
        read.resistors.len(),
        read.capacitors.len(),
        detailed.resistors.len(),
        detailed.capacitors.len()
    );
    for (found, written) in read.resistors.iter().zip(&detailed.resistors) {
        let (ends, wanted) = ((read.nodes[found.0], read.nodes[found.1]), (detailed.nodes[written.0], detailed.nodes[written.1]));
        ensure!(ends == wanted, "{place}: a resistor reads back between {ends:?} where it was written between {wanted:?}");
        gaps.compare(&format!("resistor {} to {}", detailed.node_name(written.0), detailed.node_name(written.1)), found.2, written.2);
    }
    for (found, written) in read.capacitors.iter().zip(&detailed.capacitors) {
        let (node, wanted) = (read.nodes[found.0], detailed.nodes[written.0]);
        ensure!(node == wanted, "{place}: a capacitor reads back at {node:?} where it was written at {wanted:?}");
        gaps.compare(&format!("capacitor at {}", detailed.node_name(written.0)), found.1, written.1);
    }
    ensure!(gaps.failures.is_empty(), "{place}: {}", gaps.failures.join("; "));
    Ok(gaps.largest)
}

// the command

#[derive(Clone, Debug, PartialEq)]
pub struct Machine {
    pub processors: usize,
    pub model: String,
    pub load_before: String,
    pub load_after: String,
}

#[derive(Debug)]
pub struct Timing {
    pub reduced: ReducedCheck,
    pub detailed: DetailedCheck,
}

#[derive(Debug)]
pub struct Summary {
    pub sets: Vec<&'static str>,
    pub pin: f64,
    pub entries: Vec<Entry>,
    // in the order of the entries, for the pickers
    pub reductions: Vec<Reduction>,
    pub timings: Vec<Option<Timing>>,
    pub checked: Vec<Driver>,
    pub unchecked: Vec<Driver>,
    pub reduce_cpu: f64,
    pub sta_cpu: f64,
    pub sta_wall: f64,
    pub benchmark: Vec<Row>,
    pub machine: Machine,
}

fn cpu_model() -> Result<String> {
    let text = std::fs::read_to_string("/proc/cpuinfo").context("/proc/cpuinfo: cannot read")?;
    let line = text.lines().find(|line| line.starts_with("model name")).context("/proc/cpuinfo: no model name")?;
    Ok(line.split_once(':').map_or("", |(_, model)| model).trim().to_string())
}

fn load_average() -> Result<String> {
    let text = std::fs::read_to_string("/proc/loadavg").context("/proc/loadavg: cannot read")?;
    Ok(text.split_whitespace().next().context("/proc/loadavg: empty")?.to_string())
}

pub fn linkable(liberty: &Path, driver: &Driver) -> bool {
    liberty.join(format!("{}.lib", driver.cell)).is_file()
}

// `igrc reduce`, for some drivers only when cells are given
pub fn command(config: &mut Config, given: &[String], cells: &[String], run_name: &str, out: &Path) -> Result<()> {
    for cell in cells {
        config.driver_cell(cell)?;
    }
    if !cells.is_empty() {
        config.wires.drivers.retain(|driver| cells.contains(&driver.cell));
    }
    wire::sets(given)?;
    let _folder = crate::run::claim(&config.build_dir(), run_name)?;
    run(config, given, run_name, out, crate::reduce::bench::benchmark)
}

pub fn run(config: &Config, given: &[String], run_name: &str, out: &Path, benchmark: impl FnOnce() -> Result<Vec<Row>, ReduceError>) -> Result<()> {
    let sets = wire::sets(given)?;
    let build = config.build_dir();
    let folder = record::spef_folder(&build);
    for set in &sets {
        crate::run::remove(&record::path(&folder, set))?;
    }
    crate::run::note_interrupt(&format!(
        "the SPEF of {} has no set record, so igrc bench wire and igrc wire-check will refuse it",
        listing(&sets.iter().map(|set| format!("the {set} set")).collect::<Vec<_>>())
    ));
    let report_path = out.join("reduction.md");
    crate::run::remove(&report_path)?;
    crate::kit::verify(config)?;

    let liberty = PathBuf::from(&config.lib_out).join(CORNER);
    let receiver = &config.wires.receiver;
    let pin = sta::pin_capacitance(&liberty.join(format!("{}.lib", receiver.cell)), &receiver.cell, &receiver.pin)?.rise;
    let mut nets = Vec::new();
    for (set, ladder) in ladders(config, &sets)? {
        for load_ff in &wire::set_of(config, set).loads_ff {
            nets.push(net(set, &ladder, *load_ff, pin, &receiver.pin)?);
        }
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("{}: cannot make", folder.display()))?;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(config.jobs()).build()?;

    // a net that fails keeps no files
    let count = nets.len();
    let before = crate::run::cpu_seconds(libc::RUSAGE_SELF)?;
    let results: Vec<Result<(Entry, Reduction)>> = pool.install(|| {
        nets.into_par_iter()
            .map(|net| {
                let name = net.name.clone();
                let outcome = reduce_net(net, &folder, &receiver.cell);
                if outcome.is_err() {
                    for path in net_files(&folder, &name) {
                        let _ = crate::run::remove(&path);
                    }
                }
                outcome
            })
            .collect()
    });
    let reduce_cpu = crate::run::cpu_seconds(libc::RUSAGE_SELF)? - before;
    let mut entries = Vec::new();
    let mut reductions = Vec::new();
    let mut failed = Vec::new();
    for outcome in results {
        match outcome {
            Ok((entry, reduction)) => {
                entries.push(entry);
                reductions.push(reduction);
            }
            Err(error) => failed.push(format!("{error:#}")),
        }
    }
    if !failed.is_empty() {
        bail!("{} of {count} nets failed, and no SPEF was written for them:\n{}", failed.len(), failed.join("\n"));
    }
    for entry in &entries {
        if let Model::Refused { message, .. } = &entry.model {
            println!("not written: {message}");
        }
    }

    // OpenSTA on the nets whose driver has igrc's Liberty
    let (checked, unchecked): (Vec<Driver>, Vec<Driver>) = config.wires.drivers.iter().cloned().partition(|driver| linkable(&liberty, driver));
    let children = crate::run::cpu_seconds(libc::RUSAGE_CHILDREN)?;
    let start = Instant::now();
    let timed: Vec<Option<Result<Timing>>> = pool.install(|| {
        entries
            .par_iter()
            .map(|entry| match &entry.model {
                Model::Written { reduced, files, .. }
                    if checked.iter().any(|driver| driver.cell == entry.net.ladder.driver && driver.pin == entry.net.ladder.pin) =>
                {
                    Some(
                        sta::time_files(OPENSTA, files, &liberty, reduced, &entry.net.detailed)
                            .map(|(reduced, detailed)| Timing { reduced, detailed }),
                    )
                }
                _ => None,
            })
            .collect()
    });
    let sta_wall = start.elapsed().as_secs_f64();
    let sta_cpu = crate::run::cpu_seconds(libc::RUSAGE_CHILDREN)? - children;
    let mut timings = Vec::new();
    let mut failed = Vec::new();
    for outcome in timed {
        match outcome {
            None => timings.push(None),
            Some(Ok(timing)) => timings.push(Some(timing)),
            Some(Err(error)) => {
                failed.push(format!("{error:#}"));
                timings.push(None);
            }
        }
    }
    if !failed.is_empty() {
        let sessions = timings.iter().flatten().count() + failed.len();
        bail!("the OpenSTA read check failed on {} of {sessions} nets:\n{}", failed.len(), failed.join("\n"));
    }

    // the benchmark runs alone, after the workers
    let load_before = load_average()?;
    let rows = benchmark()?;
    let machine = Machine { processors: std::thread::available_parallelism()?.get(), model: cpu_model()?, load_before, load_after: load_average()? };

    let summary = Summary { sets, pin, entries, reductions, timings, checked, unchecked, reduce_cpu, sta_cpu, sta_wall, benchmark: rows, machine };
    let text = report(&summary, config, run_name)?;
    crate::run::write(&report_path, &text)?;
    for set in &summary.sets {
        record::write(&record::path(&folder, set), &spef_record(&summary.entries, &build, set, run_name)?)?;
    }
    crate::run::note_interrupt("");
    println!("{}", report_path.display());
    Ok(())
}

// the written files of one set's nets, and the ladders as the wire set record lists them
pub fn spef_record(entries: &[Entry], build: &Path, set: &str, run_name: &str) -> Result<record::SpefRecord> {
    let (_, wires) = record::read_wires(build, set)?;
    let mut ladders = std::collections::BTreeMap::new();
    let mut names = Vec::new();
    for entry in entries.iter().filter(|entry| entry.net.set == set) {
        let ladder = &entry.net.ladder.name;
        let listed = wires.ladders.get(ladder).with_context(|| format!("{ladder}: not in the wire set record of run {}", wires.run))?;
        ladders.insert(ladder.clone(), listed.clone());
        if let Model::Written { files, .. } = &entry.model {
            for path in [&files.verilog, &files.reduced, &files.detailed] {
                names.push(path.file_name().context("a net file without a name")?.to_string_lossy().to_string());
            }
        }
    }
    let files = record::hashes(&record::spef_folder(build), names.iter().map(String::as_str))?;
    Ok(record::SpefRecord { run: run_name.into(), set: set.into(), wires_run: wires.run, ladders, files })
}

// report

fn span(values: &[f64]) -> (String, String) {
    if values.is_empty() {
        return ("-".into(), "-".into());
    }
    let least = values.iter().cloned().fold(f64::INFINITY, f64::min);
    let greatest = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    (figure(least), figure(greatest))
}

fn title(set: &str) -> &'static str {
    if set == "training" {
        "Training"
    } else {
        "Unseen"
    }
}

fn pin_name(driver: &Driver) -> String {
    format!("{} {}", driver.cell, driver.pin)
}

fn listing(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [first @ .., last] => format!("{} and {last}", first.join(", ")),
    }
}

pub fn report(summary: &Summary, config: &Config, run_name: &str) -> Result<String> {
    let entries = &summary.entries;
    let written = entries.iter().filter(|entry| matches!(entry.model, Model::Written { .. })).count();
    let refused: Vec<&Entry> = entries.iter().filter(|entry| matches!(entry.model, Model::Refused { .. })).collect();
    let receiver = &config.wires.receiver;

    let mut text = String::from("# Reduction\n\n");
    writeln!(text, "Written by `igrc reduce` (src/reduce/ and src/spef/) in run {run_name}.\n")?;
    let counts: Vec<String> = summary
        .sets
        .iter()
        .map(|set| {
            let nets = entries.iter().filter(|entry| entry.net.set == *set).count();
            let loads: Vec<String> = wire::set_of(config, set).loads_ff.iter().map(|load| format!("{load}")).collect();
            format!("{nets} of the {set} set (loads {} fF)", listing(&loads))
        })
        .collect();
    writeln!(
        text,
        "{} nets were reduced, {}, each a ladder of build/wires/ with one load at its far end. \
         The *R_NET form also carries the {} pin capacitance of {} fF (rise_capacitance in igrc's Liberty at {CORNER}), \
         and the *D_NET form leaves it to OpenSTA. {written} nets were written as SPEF and {} were refused for their poles. \
         Reduction, writing and reading back took {:.2} CPU-seconds of igrc.\n",
        entries.len(),
        counts.join(" and "),
        pin_name(receiver),
        figure(summary.pin * 1e15),
        refused.len(),
        summary.reduce_cpu
    )?;
    text.push_str(
        "Each row gives the least and the greatest value over the driver pins and loads of one wire, for the nets written. \
         Elmore is the delay at the receiver pin, and p1 (the dominant pole) and p2 are the poles of its two-pole response. \
         The pi is set against the values of a uniform line, C/6, 12R/25 and 5C/6, where R and C are Magic's totals of the wire alone, \
         so the load and the pin move the ratios away from 1.\n",
    );

    let mut start = 0;
    for set in &summary.sets {
        let length = entries[start..].iter().take_while(|entry| entry.net.set == *set).count();
        let range = start..start + length;
        start += length;
        writeln!(text, "\n## {} set\n", title(set))?;
        text.push_str("| layer | wire | Elmore least (ps) | Elmore greatest (ps) | p1 least (1/ns) | p1 greatest (1/ns) | p2 least (1/ns) | p2 greatest (1/ns) |\n");
        text.push_str("| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |\n");
        let mut ratios = String::new();
        ratios.push_str("| layer | wire | c_near / (C/6) least | greatest | r / (12R/25) least | greatest | c_far / (5C/6) least | greatest |\n");
        ratios.push_str("| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |\n");
        for (layer, legs_um) in wire::set_of(config, set).wires() {
            let models: Vec<(&Ladder, &ReducedNet)> = entries[range.clone()]
                .iter()
                .filter(|entry| {
                    entry.net.ladder.layer == layer && entry.net.ladder.legs.iter().map(|leg| leg.length_um).collect::<Vec<_>>() == legs_um
                })
                .filter_map(|entry| match &entry.model {
                    Model::Written { reduced, .. } => Some((&entry.net.ladder, reduced)),
                    Model::Refused { .. } => None,
                })
                .collect();
            let column = |value: &dyn Fn(&Ladder, &ReducedNet) -> f64| {
                span(&models.iter().map(|(ladder, reduced)| value(ladder, reduced)).collect::<Vec<_>>())
            };
            let elmore = column(&|_, reduced| reduced.elmore * 1e12);
            let dominant = column(&|_, reduced| reduced.poles[0] * 1e-9);
            let other = column(&|_, reduced| reduced.poles[1] * 1e-9);
            let shape = wire::shape(&legs_um);
            writeln!(text, "| {layer} | {shape} | {} | {} | {} | {} | {} | {} |", elmore.0, elmore.1, dominant.0, dominant.1, other.0, other.1)?;
            let near = column(&|ladder, reduced| reduced.c_near / (ladder.magic_farad / 6.0));
            let resistance = column(&|ladder, reduced| reduced.r / (12.0 * ladder.magic_ohm / 25.0));
            let far = column(&|ladder, reduced| reduced.c_far / (5.0 * ladder.magic_farad / 6.0));
            writeln!(ratios, "| {layer} | {shape} | {} | {} | {} | {} | {} | {} |", near.0, near.1, resistance.0, resistance.1, far.0, far.1)?;
        }
        text.push_str("\nThe pi against the uniform line:\n\n");
        text.push_str(&ratios);

        let reductions = &summary.reductions[range];
        text.push_str("\nThe largest values at a receiver pin, over every net of the set (reduce::pick):\n\n");
        text.push_str("| value | net | node | largest |\n| --- | --- | --- | ---: |\n");
        let worst = pick::worst_sink_elmore(reductions)?;
        writeln!(text, "| Elmore delay | {} | {} | {} ps |", worst.reduction.net, worst.sink, figure(worst.value * 1e12))?;
        for (order, unit) in [(1, "s"), (2, "s^2"), (3, "s^3")] {
            let largest = pick::largest_sink_moment(reductions, order)?;
            writeln!(text, "| \\|m{order}\\| | {} | {} | {:.4e} {unit} |", largest.reduction.net, largest.sink, largest.value)?;
        }
    }

    text.push_str("\n## Nets refused for their poles\n\n");
    if refused.is_empty() {
        text.push_str("None. Every net has two real, negative and distinct poles at its receiver pin.\n");
    } else {
        text.push_str("These nets have no two-pole model, so neither of their SPEF files was written.\n\n");
        text.push_str("| net | load (fF) | m0 | m1 (s) | m2 (s^2) | m3 (s^3) |\n| --- | ---: | ---: | ---: | ---: | ---: |\n");
        for entry in &refused {
            if let Model::Refused { moments, .. } = &entry.model {
                let load = figure(entry.net.load * 1e15);
                writeln!(
                    text,
                    "| {} | {load} | {:.6e} | {:.6e} | {:.6e} | {:.6e} |",
                    entry.net.name, moments[0], moments[1], moments[2], moments[3]
                )?;
            }
        }
    }

    let largest_gap = entries
        .iter()
        .filter_map(|entry| match &entry.model {
            Model::Written { read_back, .. } => Some(*read_back),
            Model::Refused { .. } => None,
        })
        .fold(0.0, f64::max);
    text.push_str("\n## Read-back\n\n");
    writeln!(
        text,
        "Both files of each of the {written} nets written were read back with igrc's SPEF reader. \
         Every value agreed with the written one within {PRINTED:.3e} of it, and the largest difference was {largest_gap:.3e} of the value.",
    )?;

    text.push_str(&opensta(summary)?);
    text.push_str(&benchmark(summary));
    Ok(text)
}

fn opensta(summary: &Summary) -> Result<String> {
    let mut text = String::from("\n## OpenSTA read check\n\n");
    let timed: Vec<(&Entry, &Timing)> =
        summary.entries.iter().zip(&summary.timings).filter_map(|(entry, timing)| timing.as_ref().map(|timing| (entry, timing))).collect();
    let checked: Vec<String> = summary.checked.iter().map(pin_name).collect();
    let unchecked: Vec<String> = summary.unchecked.iter().map(pin_name).collect();
    writeln!(
        text,
        "Nets driven by {} were read by OpenSTA, each form in its own session with igrc's Liberty at {CORNER}, and every session passed. \
         That is {} nets and {} sessions, which took {:.1} CPU-seconds of OpenSTA and {:.1} s of wall time.",
        if checked.is_empty() { "no driver".to_string() } else { listing(&checked) },
        timed.len(),
        2 * timed.len(),
        summary.sta_cpu,
        summary.sta_wall
    )?;
    if !unchecked.is_empty() {
        writeln!(
            text,
            "The nets of {} are not read, because their cells have no Liberty of igrc's yet, so OpenSTA cannot link them.",
            listing(&unchecked)
        )?;
    }
    if timed.is_empty() {
        return Ok(text);
    }

    text.push_str("\nThe first calculator of each form gates it, and the others are reported only. Delays are the wire delays from the driver pin to the receiver pin.\n\n");
    text.push_str("| form | calculator | gates | rising pi shown | wire rise least (ps) | wire rise greatest (ps) | wire fall least (ps) | wire fall greatest (ps) |\n");
    text.push_str("| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |\n");
    for form in ["R_NET", "D_NET"] {
        let sessions: Vec<&Vec<sta::Calculation>> =
            timed.iter().map(|(_, timing)| if form == "R_NET" { &timing.reduced.calculations } else { &timing.detailed.calculations }).collect();
        for (index, calculation) in sessions[0].iter().enumerate() {
            let found: Vec<&sta::Calculation> = sessions.iter().map(|calculations| &calculations[index]).collect();
            let shown = found.iter().filter(|calculation| calculation.rise.pi.is_some()).count();
            let rise = span(&found.iter().map(|calculation| calculation.wire_rise * 1e12).collect::<Vec<_>>());
            let fall = span(&found.iter().map(|calculation| calculation.wire_fall * 1e12).collect::<Vec<_>>());
            writeln!(
                text,
                "| {form} | {} | {} | {shown} of {} | {} | {} | {} | {} |",
                calculation.calculator,
                if index == 0 { "yes" } else { "no" },
                found.len(),
                rise.0,
                rise.1,
                fall.0,
                fall.1
            )?;
        }
    }

    let reduced_written: Vec<f64> = timed.iter().map(|(_, timing)| timing.reduced.load_written * 1e15).collect();
    let reduced_gap = timed.iter().map(|(_, timing)| (timing.reduced.load_reported - timing.reduced.load_written).abs() * 1e15).fold(0.0, f64::max);
    let detailed_written: Vec<f64> = timed.iter().map(|(_, timing)| (timing.detailed.network + timing.detailed.pin.greater()) * 1e15).collect();
    let detailed_gap = timed
        .iter()
        .map(|(_, timing)| (timing.detailed.total_reported - timing.detailed.network - timing.detailed.pin.greater()).abs() * 1e15)
        .fold(0.0, f64::max);
    let (reduced_span, detailed_span) = (span(&reduced_written), span(&detailed_written));
    text.push_str("\nThe total that report_net gives against the load igrc wrote (the pi of the *R_NET, and the network of the *D_NET plus the greater Liberty pin capacitance):\n\n");
    text.push_str("| form | written least (fF) | written greatest (fF) | largest difference (fF) |\n| --- | ---: | ---: | ---: |\n");
    writeln!(text, "| R_NET | {} | {} | {reduced_gap:.6} |", reduced_span.0, reduced_span.1)?;
    writeln!(text, "| D_NET | {} | {} | {detailed_gap:.6} |", detailed_span.0, detailed_span.1)?;
    Ok(text)
}

fn benchmark(summary: &Summary) -> String {
    let machine = &summary.machine;
    let mut text = String::from("\n## Benchmark\n\n");
    let _ = writeln!(
        text,
        "reduce::bench::benchmark() ran after the nets, on a machine with {} processors ({}). \
         The one-minute load average was {} before it and {} after it, so the times depend on what else ran.\n",
        machine.processors, machine.model, machine.load_before, machine.load_after
    );
    text.push_str("| net | nodes | method | median (ms) | dense LU over method |\n| --- | ---: | --- | ---: | ---: |\n");
    for row in &summary.benchmark {
        let ratio = row.dense_ratio.map_or("-".to_string(), |ratio| format!("{ratio:.1}"));
        let _ = writeln!(text, "| {} | {} | {} | {:.3} | {ratio} |", row.shape, row.nodes, row.method, row.median_ms);
    }
    text
}

#[cfg(test)]
mod tests;
