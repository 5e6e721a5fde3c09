use crate::config::Config;
use crate::spef::ReducedNet;
use crate::spice::measure::Point;
use crate::spice::runner::Usage;
use crate::wire::check::{self, figures, Bound, Figures, Worst};
use crate::wire::deck::{Measured, WireBench};
use crate::wire::elmore::{self, ElmoreMargin};
use crate::wire::ladder::Ladder;
use anyhow::{bail, ensure, Context, Result};
use serde::Serialize;
use std::path::{Path, PathBuf};

pub const SET: &str = "unseen";
pub use crate::limits::LIMITS;

#[derive(clap::Args, Clone, Debug)]
pub struct Args {
    #[arg(long)]
    pub cell: String,
    /// output pins to check, every wire driver pin of the cell when left out
    #[arg(long = "pin")]
    pub pins: Vec<String>,
    /// $SIGNOFF_CORNER when left out
    #[arg(long)]
    pub corner: Option<String>,
    /// model header to include, $SIGNOFF_HEADER when left out
    #[arg(long)]
    pub header: Option<PathBuf>,
    /// netlist of the driver and clkbuf_8, $SIGNOFF_NETLIST when left out
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    #[arg(long)]
    pub run_dir: PathBuf,
    #[arg(long, default_value_t = 1)]
    pub jobs: usize,
    #[arg(long, default_value = LIMITS)]
    pub limits: PathBuf,
    /// print the figures and leave their verdict to signoff's spec rows, so that the status is 1 only when a run fails
    #[arg(long)]
    pub figures_only: bool,
}

// the wire bound of the specification's [vars]
pub fn bound_from(limits: &Path) -> Result<Bound> {
    let limits = crate::limits::Limits::read(limits)?;
    Bound::new(limits.var("wire_pct")?, limits.var("wire_ps")? * 1e-12).with_context(|| limits.shown().to_string())
}

// the receiver pin that igrc reduce adds to every *R_NET
pub fn receiver_pin(config: &Config) -> Result<f64> {
    let receiver = &config.wires.receiver;
    let liberty = PathBuf::from(&config.lib_out).join(crate::nets::CORNER).join(format!("{}.lib", receiver.cell));
    Ok(crate::spef::sta::pin_capacitance(&liberty, &receiver.cell, &receiver.pin)?.rise)
}

pub struct PinRun {
    pub cell: String,
    pub pin: String,
    pub corner: String,
    pub points: Vec<(Ladder, f64)>,
    pub nets: Vec<ReducedNet>,
    pub model: Measured,
    pub reference: Measured,
    pub figures: Figures,
    pub elmore: Option<ElmoreMargin>,
}

impl PinRun {
    pub fn passes(&self) -> bool {
        self.figures.passes() && self.model.unsettled.is_empty() && self.elmore.as_ref().is_none_or(|margin| margin.least.margin() >= 0.0)
    }

    pub fn cpu_seconds(&self) -> f64 {
        self.model.usage.cpu_seconds + self.reference.usage.cpu_seconds + self.elmore.as_ref().map_or(0.0, |margin| margin.usage.cpu_seconds)
    }
}

#[derive(Serialize)]
struct Kept<'a> {
    cell: &'a str,
    pin: &'a str,
    corner: &'a str,
    points: Vec<String>,
    results: &'a [Point],
    usage: &'a Usage,
}

fn keep(path: &Path, bench: &WireBench, names: &[String], measured: &Measured) -> Result<()> {
    let kept = Kept {
        cell: &bench.cell.name,
        pin: &bench.pin,
        corner: &bench.corner.name,
        points: names.to_vec(),
        results: &measured.points,
        usage: &measured.usage,
    };
    crate::run::write(path, &serde_json::to_string_pretty(&kept)?)
}

// Both decks of one driver pin and corner, and the Elmore margin when a receiver pin is given. The
// reference results stay in FOLDER/reference.json beside the deck and log, so that a later model
// of the driver can be held to the same run.
pub fn run_pin(
    bench: &WireBench,
    points: &[(Ladder, f64)],
    spef: &Path,
    folder: &Path,
    bound: Bound,
    jobs: usize,
    elmore_pin: Option<f64>,
) -> Result<PinRun> {
    let nets = check::read_models(points, spef)?;
    let names: Vec<String> = nets.iter().map(|net| net.name.clone()).collect();
    let (model, reference) = if jobs > 1 {
        std::thread::scope(|scope| {
            let model = scope.spawn(|| bench.run_model(&nets, &folder.join("model")));
            let reference = bench.run_reference(points, &folder.join("reference"));
            (model.join().unwrap_or_else(|_| Err(anyhow::anyhow!("the model deck's thread panicked"))), reference)
        })
    } else {
        let model = bench.run_model(&nets, &folder.join("model"))?;
        (Ok(model), bench.run_reference(points, &folder.join("reference")))
    };
    let (model, reference) = (model?, reference?);
    keep(&folder.join("model.json"), bench, &names, &model)?;
    keep(&folder.join("reference.json"), bench, &names, &reference)?;
    let figures = figures(&names, &model.points, &reference.points, bound)?;
    let elmore = match elmore_pin {
        Some(pin) => Some(elmore::run(points, pin, &bench.decks, &folder.join("elmore"))?),
        None => None,
    };
    Ok(PinRun {
        cell: bench.cell.name.clone(),
        pin: bench.pin.clone(),
        corner: bench.corner.name.clone(),
        points: points.to_vec(),
        nets,
        model,
        reference,
        figures,
        elmore,
    })
}

// the larger of two worst values, the first on a tie
fn larger(held: Worst, other: &Worst) -> Worst {
    if other.value > held.value {
        other.clone()
    } else {
        held
    }
}

pub fn worst_over(runs: &[PinRun]) -> Result<(Figures, Option<f64>)> {
    let Some(first) = runs.first() else { bail!("no driver pin was run") };
    let mut worst = first.figures.clone();
    for run in &runs[1..] {
        worst = Figures {
            delay: larger(worst.delay, &run.figures.delay),
            slew: larger(worst.slew, &run.figures.slew),
            input_to_far_pct: larger(worst.input_to_far_pct, &run.figures.input_to_far_pct),
        };
    }
    let margins: Vec<f64> = runs.iter().filter_map(|run| run.elmore.as_ref().map(|margin| margin.least.margin())).collect();
    let least = margins.iter().copied().reduce(f64::min);
    Ok((worst, least))
}

// An unsettled model point counts as a miss of its own, so its measures never pass unnoticed.
pub fn lines(figures: &Figures, elmore_margin: Option<f64>, unsettled: usize, cpu_seconds: f64) -> String {
    let mut text = figures.lines();
    text.push_str(&format!("wire_unsettled_points = {unsettled}\n"));
    if let Some(margin) = elmore_margin {
        text.push_str(&format!("wire_elmore_margin_ps = {:.6}\n", margin * 1e12));
    }
    text.push_str(&format!("wire_bench_cpu_s = {cpu_seconds:.1}\n"));
    text
}

// every printed figure past the bound of its spec row, with its point where it has one
pub fn misses(figures: &Figures, elmore_margin: Option<f64>, unsettled: usize) -> Vec<String> {
    let mut found = Vec::new();
    for (name, worst) in [("wire_delay_share", &figures.delay), ("wire_slew_share", &figures.slew)] {
        if !(worst.value <= 1.0) {
            found.push(format!("{name} = {:.4} is above 1 ({} {})", worst.value, worst.point, worst.edge));
        }
    }
    if unsettled > 0 {
        found.push(format!("wire_unsettled_points = {unsettled} is above 0"));
    }
    if let Some(margin) = elmore_margin.filter(|margin| !(*margin >= 0.0)) {
        found.push(format!("wire_elmore_margin_ps = {:.6} is below 0", margin * 1e12));
    }
    found
}

fn from_env(given: &Option<String>, key: &str, option: &str) -> Result<String> {
    match given {
        Some(value) => Ok(value.clone()),
        None => std::env::var(key).ok().filter(|value| !value.is_empty()).with_context(|| format!("no {option} given and ${key} is not set")),
    }
}

fn existing(given: &Option<PathBuf>, key: &str, option: &str) -> Result<PathBuf> {
    let path = PathBuf::from(from_env(&given.as_ref().map(|path| path.display().to_string()), key, option)?);
    ensure!(path.is_file(), "{}: missing ({option})", path.display());
    Ok(std::path::absolute(&path)?)
}

// signoff's corner must be the one igrc knows by that name
fn same_corner(config: &Config, corner: &str) -> Result<()> {
    let known = config.corner(corner)?;
    for (key, value) in [("SIGNOFF_VDD", known.vdd), ("SIGNOFF_TEMP", known.temp)] {
        if let Ok(text) = std::env::var(key) {
            let given: f64 = text.trim().parse().with_context(|| format!("${key} = {text} is not a number"))?;
            ensure!((given - value).abs() <= 1e-9 * value.abs().max(1.0), "${key} = {text}, where igrc's corner {corner} has {value}");
        }
    }
    Ok(())
}

// ports of a subcircuit, with its continuation lines
pub fn subckt_ports(text: &str, cell: &str) -> Option<Vec<String>> {
    let lines: Vec<&str> = text.lines().collect();
    for (index, line) in lines.iter().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            let mut ports: Vec<String> = words[2..].iter().map(|word| word.to_string()).collect();
            for next in &lines[index + 1..] {
                let Some(rest) = next.trim_start().strip_prefix('+') else { break };
                ports.extend(rest.split_whitespace().map(str::to_string));
            }
            ports.retain(|port| !port.contains('='));
            return Some(ports);
        }
    }
    None
}

fn netlist_holds(text: &str, shown: &str, cell: &crate::model::KitCell) -> Result<()> {
    let Some(ports) = subckt_ports(text, &cell.name) else { bail!("{shown}: no .subckt {}", cell.name) };
    ensure!(ports == cell.ports, "{shown}: .subckt {} has ports {}, where igrc kit recorded {}", cell.name, ports.join(" "), cell.ports.join(" "));
    Ok(())
}

// every file is read before the first deck runs
pub fn measure(config: &Config, args: &Args) -> Result<Vec<PinRun>> {
    let corner = from_env(&args.corner, "SIGNOFF_CORNER", "--corner")?;
    same_corner(config, &corner)?;
    config.driver_cell(&args.cell)?;
    let driver_pins: Vec<String> = config.wires.drivers.iter().filter(|driver| driver.cell == args.cell).map(|driver| driver.pin.clone()).collect();
    let pins = if args.pins.is_empty() { driver_pins.clone() } else { args.pins.clone() };
    for pin in &pins {
        ensure!(driver_pins.contains(pin), "--pin {pin}: not a wire driver pin of {} in the configuration ({})", args.cell, driver_pins.join(", "));
    }
    ensure!(args.jobs >= 1, "--jobs must be 1 or more");
    let header = existing(&args.header, "SIGNOFF_HEADER", "--header")?;
    let netlist = existing(&args.netlist, "SIGNOFF_NETLIST", "--netlist")?;
    let bound = bound_from(&args.limits)?;
    crate::kit::verify(config)?;
    let elmore_pin = receiver_pin(config)?;
    let shown = netlist.display().to_string();
    let netlist_text = std::fs::read_to_string(&netlist).with_context(|| format!("{shown}: cannot read"))?;
    let spef = config.build_dir().join("spef");
    let root = std::path::absolute(&args.run_dir)?;

    let mut prepared = Vec::new();
    for pin in &pins {
        let mut bench = WireBench::new(config, &args.cell, pin, &corner)?;
        bench.models = format!(".include \"{}\"", header.display());
        bench.decks = std::path::absolute(&bench.decks)?;
        netlist_holds(&netlist_text, &shown, &bench.cell)?;
        netlist_holds(&netlist_text, &shown, &bench.receiver)?;
        bench.cell.netlist = shown.clone();
        bench.receiver.netlist = shown.clone();
        let points = check::set_points(config, SET, &args.cell, pin)?;
        check::read_models(&points, &spef)?;
        crate::nets::record::spef_holds(config, SET, &points)?;
        prepared.push((bench, points));
    }

    let mut runs = Vec::new();
    for (bench, points) in &prepared {
        let folder = root.join(format!("{}_{}", crate::wire::layout::short_name(&args.cell), bench.pin));
        let run = run_pin(bench, points, &spef, &folder, bound, args.jobs, Some(elmore_pin))?;
        eprintln!("{} {} at {corner}, {} points:\n{}", args.cell, bench.pin, run.points.len(), run.figures.describe());
        for level in &run.model.unsettled {
            eprintln!("model far end not settled: {level}");
        }
        if let Some(margin) = &run.elmore {
            eprintln!("least Elmore margin {:e} s at {} node {}", margin.least.margin(), margin.least.point, margin.least.node);
        }
        runs.push(run);
    }
    Ok(runs)
}

pub fn run(config: &Config, args: &Args) -> Result<()> {
    let runs = measure(config, args)?;
    finish(&runs, !args.figures_only, &mut std::io::stdout())
}

// Every line is printed before a miss fails the bench. signoff reads no figure from a command that
// exits non-zero, so its entries pass --figures-only and its spec rows judge the figures.
pub fn finish(runs: &[PinRun], judged: bool, out: &mut impl std::io::Write) -> Result<()> {
    let (worst, margin) = worst_over(runs)?;
    let cpu: f64 = runs.iter().map(PinRun::cpu_seconds).sum();
    let unsettled: usize = runs.iter().map(|run| run.model.unsettled.len()).sum();
    write!(out, "{}", lines(&worst, margin, unsettled, cpu))?;
    out.flush()?;
    let missed = misses(&worst, margin, unsettled);
    if !missed.is_empty() {
        eprintln!("igrc: the wire bench missed: {}", missed.join("; "));
    }
    ensure!(!judged || missed.is_empty(), "the wire bench missed: {}", missed.join("; "));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn worst(value: f64, point: &str) -> Worst {
        Worst { value, point: point.into(), edge: "rise" }
    }

    #[test]
    fn the_bound_is_read_from_the_specification() {
        let bound = bound_from(&Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS)).unwrap();
        assert_eq!((bound.pct, bound.seconds), (5.0, 2e-12));
        let folder = std::env::temp_dir().join(format!("igrc-bench-limits-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("limits.toml");
        for (text, expected) in [
            ("[vars]\nwire_pct = \"5\"\n", "no wire_ps"),
            ("[vars]\nwire_pct = \"five\"\nwire_ps = \"2\"\n", "wire_pct = \"five\" is not a number"),
            ("[vars]\nwire_pct = \"0\"\nwire_ps = \"2\"\n", "must be finite and positive"),
            ("kind = \"models\"\n", "no [vars]"),
            ("[vars\n", "not TOML"),
        ] {
            std::fs::write(&path, text).unwrap();
            let error = format!("{:#}", bound_from(&path).unwrap_err());
            assert!(error.contains(expected), "{error}");
        }
        std::fs::write(&path, "[vars]\nwire_pct = 4\nwire_ps = 1.5\n").unwrap();
        assert_eq!(bound_from(&path).unwrap(), Bound { pct: 4.0, seconds: 1.5e-12 });
        assert!(bound_from(&folder.join("nokit.toml")).unwrap_err().to_string().contains("cannot read"));
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn subcircuit_ports_are_read_with_continuations() {
        let text = "* cells\n.subckt other A Y\n.ends\n.SUBCKT sky130_fd_sc_hd__dfxbp_1 CLK D VGND\n+ VNB VPB VPWR Q Q_N\nX0 a b c d nfet\n.ends\n";
        assert_eq!(subckt_ports(text, "sky130_fd_sc_hd__dfxbp_1").unwrap(), ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]);
        assert_eq!(subckt_ports(text, "other").unwrap(), ["A", "Y"]);
        assert!(subckt_ports(text, "nokit").is_none());
        let cell = crate::model::KitCell { name: "other".into(), ports: vec!["Y".into(), "A".into()], area_um2: 1.0, netlist: String::new() };
        assert!(netlist_holds(text, "cells.spice", &cell)
            .unwrap_err()
            .to_string()
            .contains("cells.spice: .subckt other has ports A Y, where igrc kit recorded Y A"));
        let missing = crate::model::KitCell { name: "nokit".into(), ..cell };
        assert!(netlist_holds(text, "cells.spice", &missing).unwrap_err().to_string().contains("no .subckt nokit"));
    }

    fn figures_of(delay: f64, slew: f64, input: f64, point: &str) -> Figures {
        Figures { delay: worst(delay, point), slew: worst(slew, point), input_to_far_pct: worst(input, point) }
    }

    #[test]
    fn the_worst_over_pins_is_found_in_either_order() {
        let a = figures_of(0.3, 0.5, 1.0, "a");
        let b = figures_of(0.4, 0.2, 1.0, "b");
        for (first, second) in [(&a, &b), (&b, &a)] {
            let found = [first, second].iter().fold(first.clone(), |held, run| Figures {
                delay: larger(held.delay, &run.delay),
                slew: larger(held.slew, &run.slew),
                input_to_far_pct: larger(held.input_to_far_pct, &run.input_to_far_pct),
            });
            assert_eq!((found.delay.point.as_str(), found.slew.point.as_str()), ("b", "a"));
            assert_eq!(found.input_to_far_pct.point, first.input_to_far_pct.point);
        }
        assert!(worst_over(&[]).is_err());
    }

    // every file is read before a deck runs, so nothing is left in the run folder
    #[test]
    fn the_bench_stops_on_a_missing_or_garbled_file_before_any_deck() {
        use crate::wire::check::tests::{bench_args, prepared};
        let prepared = prepared("bench_files", &[("met1", vec![70.0])]);
        let (config, build) = (&prepared.config, &prepared.build);
        let args = bench_args(&prepared);
        let fails = |args: &Args| format!("{:#}", measure(config, args).err().expect("the bench must fail"));

        let error = fails(&Args { header: Some(build.join("nokit.spice")), ..args.clone() });
        assert!(error.contains("nokit.spice: missing (--header)"), "{error}");
        let error = fails(&Args { netlist: Some(build.join("kit/cells/sky130_fd_sc_hd__dfrtp_4.sp")), ..args.clone() });
        assert!(error.contains("no .subckt sky130_fd_sc_hd__clkbuf_8"), "{error}");
        let error = fails(&Args { cell: "nokit".into(), ..args.clone() });
        assert!(error.starts_with("--cell nokit: not a wire driver of the configuration (sky130_fd_sc_hd__dlclkp_2, "), "{error}");
        let error = fails(&Args { pins: vec!["Q_N".into()], ..args.clone() });
        assert_eq!(error, "--pin Q_N: not a wire driver pin of sky130_fd_sc_hd__dfrtp_4 in the configuration (Q)");
        let error = fails(&Args { corner: Some("typ".into()), ..args.clone() });
        assert!(error.starts_with("unknown corner typ (the configuration has tt"), "{error}");

        let spef = build.join("spef/dfrtp_4_Q_met1_s70_c25.rnet.spef");
        let written = std::fs::read_to_string(&spef).unwrap();
        std::fs::remove_file(&spef).unwrap();
        let error = fails(&args);
        assert!(error.contains("dfrtp_4_Q_met1_s70_c25.rnet.spef: cannot read"), "{error}");
        let garbled = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wire_check/garbled.rnet.spef")).unwrap();
        std::fs::write(&spef, garbled.replace("wire300", "dfrtp_4_Q_met1_s70_c25")).unwrap();
        let error = fails(&args);
        assert!(error.contains("dfrtp_4_Q_met1_s70_c25.rnet.spef:29:"), "{error}");
        std::fs::write(&spef, written).unwrap();

        let ladder = build.join("wires/dfrtp_4_Q_met1_s70.json");
        std::fs::remove_file(&ladder).unwrap();
        let error = fails(&args);
        assert!(error.contains("dfrtp_4_Q_met1_s70.json: cannot read the ladder"), "{error}");
        assert!(!args.run_dir.exists());
        let _ = std::fs::remove_dir_all(build);
    }

    #[test]
    fn a_figure_just_past_its_bound_is_a_miss_and_one_just_inside_is_not() {
        let inside = figures_of(1.0, 1.0, 40.0, "a");
        assert!(misses(&inside, Some(0.0), 0).is_empty());
        assert!(misses(&inside, None, 0).is_empty());

        let past_delay = figures_of(1.0001, 0.5, 1.0, "a");
        assert_eq!(misses(&past_delay, Some(1e-13), 0), ["wire_delay_share = 1.0001 is above 1 (a rise)"]);
        let past_slew = figures_of(0.5, 1.0001, 1.0, "b");
        assert_eq!(misses(&past_slew, Some(1e-13), 0), ["wire_slew_share = 1.0001 is above 1 (b rise)"]);
        assert_eq!(misses(&figures_of(0.5, 0.5, 1.0, "a"), Some(1e-13), 1), ["wire_unsettled_points = 1 is above 0"]);
        assert_eq!(misses(&figures_of(0.5, 0.5, 1.0, "a"), Some(-1e-18), 0), ["wire_elmore_margin_ps = -0.000001 is below 0"]);
        assert_eq!(misses(&figures_of(f64::NAN, 0.5, 1.0, "a"), Some(f64::NAN), 0).len(), 2);
        assert_eq!(misses(&figures_of(2.0, 3.0, 1.0, "a"), Some(-1e-12), 4).len(), 4);
    }

    #[test]
    fn the_figures_print_as_name_and_value() {
        let text = lines(&figures_of(0.25, 0.5, 1.5, "a"), Some(1.406e-13), 2, 81.44);
        assert_eq!(
            text,
            "wire_delay_share = 0.2500\nwire_slew_share = 0.5000\ninput_to_far_error_pct = 1.5000\nwire_unsettled_points = 2\nwire_elmore_margin_ps = 0.140600\nwire_bench_cpu_s = 81.4\n"
        );
    }
}
