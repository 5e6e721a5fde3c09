use crate::characterise::Solver;
use crate::config::Config;
use crate::spef::ReducedNet;
use crate::spice::measure::Point;
use crate::wire::bench::receiver_pin;
use crate::wire::check::{self, net_name, reduced_net, set_points, Bound};
use crate::wire::deck::{Measured, WireBench, WIRE_SOLVER};
use crate::wire::ladder::Ladder;
use anyhow::{bail, ensure, Context, Result};
use std::path::{Path, PathBuf};

const TIGHT: Solver = Solver { reltol: "1e-6", tstep: "0.5p" };

pub const STUDIES: [&str; 6] = ["solver", "cpu", "earlier-solver", "elmore", "settle", "every-driver"];

fn folder(config: &Config, name: &str) -> PathBuf {
    let path = config.build_dir().join("study").join(name);
    let _ = std::fs::remove_dir_all(&path);
    path
}

fn bench<'a>(config: &'a Config, cell: &str, pin: &str, corner: &str, solver: Solver) -> Result<WireBench<'a>> {
    let mut bench = WireBench::new(config, cell, pin, corner)?;
    bench.decks = std::path::absolute("decks")?;
    bench.solver = solver;
    Ok(bench)
}

// reduced here from the ladders, which is the network that igrc reduce writes
fn models(config: &Config, points: &[(Ladder, f64)]) -> Result<Vec<ReducedNet>> {
    let pin = receiver_pin(config)?;
    points.iter().map(|(ladder, load)| reduced_net(ladder, *load, pin)).collect()
}

// both decks side by side
fn both(bench: &WireBench, points: &[(Ladder, f64)], nets: &[ReducedNet], root: &Path) -> Result<(Measured, Measured)> {
    std::thread::scope(|scope| {
        let model = scope.spawn(|| bench.run_model(nets, &root.join("model")));
        let reference = bench.run_reference(points, &root.join("reference"))?;
        let model = model.join().map_err(|_| anyhow::anyhow!("the model deck's thread panicked"))??;
        Ok((model, reference))
    })
}

pub fn run(config: &Config, study: &str) -> Result<()> {
    crate::kit::verify(config)?;
    match study {
        "solver" => solver_study(config),
        "cpu" => cpu_per_driver_and_corner(config),
        "earlier-solver" => cpu_at_the_earlier_solver_settings(config),
        "elmore" => elmore_margin_of_the_unseen_points(config),
        "settle" => a_slow_far_end_runs_again_with_a_longer_settle(config),
        "every-driver" => reference_of_every_driver_and_corner(config),
        _ => bail!("wire study {study}: one of {}", STUDIES.join(", ")),
    }
}

// worst absolute (ps) and relative (%) difference of one measure over the points
fn worst(candidate: &[Point], tight: &[Point], name: &str) -> (f64, f64) {
    let mut found = (0.0f64, 0.0f64);
    for (candidate, tight) in candidate.iter().zip(tight) {
        let (value, exact) = (candidate[name], tight[name]);
        found.0 = found.0.max((value - exact).abs() * 1e12);
        found.1 = found.1.max(100.0 * (value - exact).abs() / exact);
    }
    found
}

// worst change of model minus reference against the tight settings, as a share of the wire bound
fn worst_difference(candidate: (&[Point], &[Point]), tight: (&[Point], &[Point]), name: &str) -> f64 {
    let bound = Bound { pct: 5.0, seconds: 2e-12 };
    let mut found = 0.0f64;
    for index in 0..candidate.0.len() {
        let moved = (candidate.0[index][name] - candidate.1[index][name]) - (tight.0[index][name] - tight.1[index][name]);
        found = found.max(moved.abs() / bound.at(tight.1[index][name]));
    }
    found
}

const MEASURES: [&str; 6] = ["near_to_far_rise", "near_to_far_fall", "far_slew_rise", "far_slew_fall", "input_to_far_rise", "input_to_far_fall"];

// the measures that the wire check holds to its bound
const CHECKED: [&str; 4] = ["near_to_far_rise", "near_to_far_fall", "far_slew_rise", "far_slew_fall"];

// training wires and loads (fF): short to long, thin and thick layers, each load three times
const SOLVER_POINTS: [(&str, f64); 9] = [
    ("met1_s25", 0.0),
    ("met3_s25", 50.0),
    ("met4_s50", 10.0),
    ("met2_s100", 50.0),
    ("met1_s200", 10.0),
    ("met3_s400", 0.0),
    ("met4_s800", 10.0),
    ("met2_s1600", 0.0),
    ("met1_s1600", 50.0),
];

const CANDIDATES: [Solver; 5] = [
    Solver { reltol: "1e-4", tstep: "5p" },
    Solver { reltol: "1e-4", tstep: "20p" },
    Solver { reltol: "1e-4", tstep: "50p" },
    Solver { reltol: "1e-3", tstep: "20p" },
    Solver { reltol: "1e-3", tstep: "50p" },
];

// largest change of the checked difference, as a share of the wire bound, that a candidate may bring
pub const SOLVER_SHARE: f64 = 0.1;

// CPU within this share of the least counts as equal, because the machine is shared
pub const CPU_TIE: f64 = 0.05;

#[derive(Clone, Debug, PartialEq)]
pub struct Tried {
    pub solver: Solver,
    pub cpu_seconds: f64,
    pub share: f64,
    // the first deck that failed, which rules the candidate out
    pub failed: Option<String>,
}

// The least CPU among the candidates that ran everywhere within SOLVER_SHARE. Of those within CPU_TIE
// of the least, the one with the smallest share is taken, the first on a tie.
pub fn choose(tried: &[Tried]) -> Result<&Tried> {
    let tried: Vec<&Tried> = tried.iter().filter(|found| found.failed.is_none()).collect();
    for found in &tried {
        ensure!(
            found.cpu_seconds.is_finite() && found.cpu_seconds > 0.0 && found.share.is_finite(),
            "reltol {} step {}: CPU {} s and share {} must be finite",
            found.solver.reltol,
            found.solver.tstep,
            found.cpu_seconds,
            found.share
        );
    }
    let within: Vec<&Tried> = tried.into_iter().filter(|found| found.share <= SOLVER_SHARE).collect();
    let Some(least) = within.iter().map(|found| found.cpu_seconds).reduce(f64::min) else {
        bail!("no candidate keeps the solver within {SOLVER_SHARE} of the wire bound")
    };
    let mut held: Option<&Tried> = None;
    for found in within.into_iter().filter(|found| found.cpu_seconds <= least * (1.0 + CPU_TIE)) {
        if held.is_none_or(|kept| found.share < kept.share) {
            held = Some(found);
        }
    }
    Ok(held.expect("the least CPU is within the tie"))
}

pub fn training_points(all: &[(Ladder, f64)]) -> Result<Vec<(Ladder, f64)>> {
    SOLVER_POINTS
        .iter()
        .map(|(wire, load_ff)| {
            let load = load_ff * 1e-15;
            let suffix = format!("_{wire}");
            all.iter()
                .find(|(ladder, found)| ladder.name.ends_with(&suffix) && (found - load).abs() < 1e-20)
                .cloned()
                .with_context(|| format!("no training point {wire} at {load_ff} fF"))
        })
        .collect()
}

fn solver_study(config: &Config) -> Result<()> {
    let mut totals: Vec<Tried> = CANDIDATES.iter().map(|solver| Tried { solver: *solver, cpu_seconds: 0.0, share: 0.0, failed: None }).collect();
    for (cell, pin, corner) in [("sky130_fd_sc_hd__dfrtp_4", "Q", "tt"), ("sky130_fd_sc_hd__sdlclkp_4", "GCLK", "ss")] {
        let points = training_points(&set_points(config, "training", cell, pin)?)?;
        let nets = models(config, &points)?;
        let root = folder(config, &format!("solver_{corner}_{cell}"));
        let tight = both(&bench(config, cell, pin, corner, TIGHT)?, &points, &nets, &root.join("tight"))?;
        println!(
            "{cell} {pin} at {corner}, {} training points; tight settings reltol {} step {}: model {:.1} s, reference {:.1} s",
            points.len(),
            TIGHT.reltol,
            TIGHT.tstep,
            tight.0.usage.cpu_seconds,
            tight.1.usage.cpu_seconds
        );
        println!("reltol\tstep\tmodel_s\treference_s\tmeasure\tmodel_ps\tmodel_pct\treference_ps\treference_pct\tdifference_share");
        for (solver, total) in CANDIDATES.iter().zip(&mut totals) {
            let found =
                match both(&bench(config, cell, pin, corner, *solver)?, &points, &nets, &root.join(format!("{}_{}", solver.reltol, solver.tstep))) {
                    Ok(found) => found,
                    Err(error) => {
                        println!("{}\t{}\tfailed: {error:#}", solver.reltol, solver.tstep);
                        total.failed.get_or_insert(format!("{cell} {pin} at {corner}: {error:#}"));
                        continue;
                    }
                };
            total.cpu_seconds += found.0.usage.cpu_seconds + found.1.usage.cpu_seconds;
            for name in MEASURES {
                let (model_ps, model_pct) = worst(&found.0.points, &tight.0.points, name);
                let (reference_ps, reference_pct) = worst(&found.1.points, &tight.1.points, name);
                let share = worst_difference((&found.0.points, &found.1.points), (&tight.0.points, &tight.1.points), name);
                if CHECKED.contains(&name) {
                    total.share = total.share.max(share);
                }
                println!(
                    "{}\t{}\t{:.1}\t{:.1}\t{name}\t{model_ps:.4}\t{model_pct:.4}\t{reference_ps:.4}\t{reference_pct:.4}\t{share:.4}",
                    solver.reltol, solver.tstep, found.0.usage.cpu_seconds, found.1.usage.cpu_seconds
                );
            }
        }
        for (index, (ladder, load)) in points.iter().enumerate() {
            let value = |run: &[Point], name: &str| run[index][name] * 1e12;
            println!(
                "tight {}: near_to_far {:.3} / {:.3} ps, far_slew {:.2} / {:.2} ps (rise / fall, reference)",
                net_name(ladder, *load),
                value(&tight.1.points, "near_to_far_rise"),
                value(&tight.1.points, "near_to_far_fall"),
                value(&tight.1.points, "far_slew_rise"),
                value(&tight.1.points, "far_slew_fall")
            );
        }
    }
    println!("reltol\tstep\tcpu_s\tchecked_share");
    for total in &totals {
        match &total.failed {
            Some(error) => println!("{}\t{}\tfailed\t{error}", total.solver.reltol, total.solver.tstep),
            None => println!("{}\t{}\t{:.1}\t{:.4}", total.solver.reltol, total.solver.tstep, total.cpu_seconds, total.share),
        }
    }
    let chosen = choose(&totals)?;
    println!(
        "chosen on these points: reltol {} step {} ({:.1} CPU s, share {:.4}), which must also run every deck of every-driver; the decks run reltol {} step {}",
        chosen.solver.reltol, chosen.solver.tstep, chosen.cpu_seconds, chosen.share, WIRE_SOLVER.reltol, WIRE_SOLVER.tstep
    );
    Ok(())
}

// model and reference of every unseen point, per driver and corner
fn cpu_per_driver_and_corner(config: &Config) -> Result<()> {
    let bound = Bound::new(5.0, 2e-12)?;
    println!("driver\tcorner\tpoints\tmodel_s\treference_s\ttotal_s\tmodel_decks\treference_decks\tdelay_share\tslew_share\tinput_to_far_pct");
    for (cell, pin) in [("sky130_fd_sc_hd__dfrtp_4", "Q"), ("sky130_fd_sc_hd__sdlclkp_4", "GCLK")] {
        let points = set_points(config, "unseen", cell, pin)?;
        let nets = models(config, &points)?;
        for corner in ["tt", "ss", "ff"] {
            let bench = bench(config, cell, pin, corner, crate::wire::deck::WIRE_SOLVER)?;
            let (model, reference) = both(&bench, &points, &nets, &folder(config, &format!("cpu_{corner}_{cell}")))?;
            let names: Vec<String> = nets.iter().map(|net| net.name.clone()).collect();
            let figures = check::figures(&names, &model.points, &reference.points, bound)?;
            println!(
                "{cell} {pin}\t{corner}\t{}\t{:.1}\t{:.1}\t{:.1}\t{}\t{}\t{:.4}\t{:.4}\t{:.4}",
                points.len(),
                model.usage.cpu_seconds,
                reference.usage.cpu_seconds,
                model.usage.cpu_seconds + reference.usage.cpu_seconds,
                model.usage.processes,
                reference.usage.processes,
                figures.delay.value,
                figures.slew.value,
                figures.input_to_far_pct.value
            );
            println!("{}", figures.describe());
        }
    }
    Ok(())
}

// the same 44 points at the solver settings of the earlier deck, reltol 1e-4 and a 5 ps step
fn cpu_at_the_earlier_solver_settings(config: &Config) -> Result<()> {
    let (cell, pin) = ("sky130_fd_sc_hd__dfrtp_4", "Q");
    let points = set_points(config, "unseen", cell, pin)?;
    let nets = models(config, &points)?;
    let bench = bench(config, cell, pin, "tt", Solver { reltol: "1e-4", tstep: "5p" })?;
    let (model, reference) = both(&bench, &points, &nets, &folder(config, "cpu_earlier_tt"))?;
    println!("{cell} {pin} at tt, reltol 1e-4, step 5p: model {:.1} s, reference {:.1} s", model.usage.cpu_seconds, reference.usage.cpu_seconds);
    Ok(())
}

// the Elmore margin of every unseen point, and the crossings against a ten times finer step at reltol 1e-8
fn elmore_margin_of_the_unseen_points(config: &Config) -> Result<()> {
    let pin = receiver_pin(config)?;
    let decks = std::path::absolute("decks")?;
    for (cell, driver_pin) in [("sky130_fd_sc_hd__dfrtp_4", "Q"), ("sky130_fd_sc_hd__sdlclkp_4", "GCLK")] {
        let points = set_points(config, "unseen", cell, driver_pin)?;
        let margin = crate::wire::elmore::run(&points, pin, &decks, &folder(config, &format!("elmore_{cell}")))?;
        let share = margin.nodes.iter().map(|node| node.margin() / node.elmore).fold(f64::INFINITY, f64::min);
        print!("{cell} {driver_pin}: {}", margin.line());
        println!(
            "least margin at {} node {}, Elmore {:e} s; least margin over Elmore delay {share:.4}; {:.1} CPU s",
            margin.least.point, margin.least.node, margin.least.elmore, margin.usage.cpu_seconds
        );
        let finer = crate::wire::elmore::run_with(
            &points,
            pin,
            &decks,
            &folder(config, &format!("elmore_fine_{cell}")),
            "1e-8",
            0.1 * crate::wire::elmore::STEP_SHARE,
            crate::wire::elmore::STOP_PAST_ELMORE,
        )?;
        let worst =
            margin.nodes.iter().zip(&finer.nodes).map(|(node, fine)| ((node.crossing - fine.crossing) / fine.crossing).abs()).fold(0.0, f64::max);
        let worst_seconds = margin.nodes.iter().zip(&finer.nodes).map(|(node, fine)| (node.crossing - fine.crossing).abs()).fold(0.0, f64::max);
        println!(
            "crossings against the finer run: at most {:.2e} of the crossing, {worst_seconds:.2e} s; finer run {:.1} CPU s",
            worst, finer.usage.cpu_seconds
        );
    }
    Ok(())
}

// every training point of the weakest driver at ss, whose longest met1 wires need more than the first settle
fn a_slow_far_end_runs_again_with_a_longer_settle(config: &Config) -> Result<()> {
    let (cell, pin) = ("sky130_fd_sc_hd__dfxtp_1", "Q");
    let points = set_points(config, "training", cell, pin)?;
    let nets = models(config, &points)?;
    let bench = bench(config, cell, pin, "ss", WIRE_SOLVER)?;
    let root = folder(config, "settle_ss_dfxtp_1");
    let (model, reference) = both(&bench, &points, &nets, &root)?;
    println!("net\tnear_to_far_rise_model_ps\tnear_to_far_rise_reference_ps\tfar_slew_rise_model_ps\tfar_slew_rise_reference_ps\tfar_slew_fall_reference_ps");
    for (index, net) in nets.iter().enumerate() {
        let value = |run: &Measured, name: &str| run.points[index][name] * 1e12;
        println!(
            "{}\t{:.3}\t{:.3}\t{:.1}\t{:.1}\t{:.1}",
            net.name,
            value(&model, "near_to_far_rise"),
            value(&reference, "near_to_far_rise"),
            value(&model, "far_slew_rise"),
            value(&reference, "far_slew_rise"),
            value(&reference, "far_slew_fall")
        );
    }
    for (name, run) in [("model", &model), ("reference", &reference)] {
        let mut decks: Vec<String> = Vec::new();
        for label in ["wire", "wire_model"] {
            for attempt in 1..=crate::wire::deck::SETTLE_TRIES {
                let deck = if attempt == 1 { label.to_string() } else { format!("{label}_settle{attempt}") };
                let log = root.join(name).join(&deck).join(format!("{deck}.log"));
                if let Ok(text) = std::fs::read_to_string(&log) {
                    let count = text.lines().filter(|line| line.starts_with("igrc_point ")).count();
                    decks.push(format!("{deck} {count} points"));
                }
            }
        }
        println!(
            "{name}: {} decks ({}), {} unsettled, {:.1} CPU s",
            run.usage.processes,
            decks.join(", "),
            run.unsettled.len(),
            run.usage.cpu_seconds
        );
    }
    Ok(())
}

// the reference deck of every driver pin and corner on the training points, at each candidate of reltol 1e-3
fn reference_of_every_driver_and_corner(config: &Config) -> Result<()> {
    let mut tasks = Vec::new();
    for solver in CANDIDATES.iter().filter(|solver| solver.reltol == "1e-3") {
        for driver in &config.wires.drivers {
            for corner in &config.corners {
                tasks.push((*solver, driver.clone(), corner.name.clone()));
            }
        }
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(config.jobs()).build()?;
    let outcomes: Vec<Result<Measured>> = pool.install(|| {
        use rayon::prelude::*;
        tasks
            .par_iter()
            .map(|(solver, driver, corner)| {
                let points = set_points(config, "training", &driver.cell, &driver.pin)?;
                let root = folder(config, &format!("every_{}_{}_{corner}_{}_{}", solver.reltol, solver.tstep, driver.cell, driver.pin));
                bench(config, &driver.cell, &driver.pin, corner, *solver)?.run_reference(&points, &root)
            })
            .collect()
    });
    println!("reltol\tstep\tdriver\tpin\tcorner\treference_s\tdecks\toutcome");
    for ((solver, driver, corner), outcome) in tasks.iter().zip(&outcomes) {
        let (cpu, decks, text) = match outcome {
            Ok(run) => (format!("{:.1}", run.usage.cpu_seconds), run.usage.processes.to_string(), "ran".to_string()),
            Err(error) => (String::new(), String::new(), format!("failed: {error:#}")),
        };
        println!("{}\t{}\t{}\t{}\t{corner}\t{cpu}\t{decks}\t{text}", solver.reltol, solver.tstep, driver.cell, driver.pin);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::wire::deck::tests::met1;
    use crate::wire::layout::layout_name;

    fn tried(reltol: &'static str, cpu_seconds: f64, share: f64) -> Tried {
        Tried { solver: Solver { reltol, tstep: "20p" }, cpu_seconds, share, failed: None }
    }

    #[test]
    fn the_cheapest_candidate_within_the_share_is_chosen_in_either_order() {
        let cheap = tried("1e-3", 50.0, 0.08);
        let dear = tried("1e-4", 80.0, 0.02);
        for order in [vec![cheap.clone(), dear.clone()], vec![dear.clone(), cheap.clone()]] {
            assert_eq!(choose(&order).unwrap(), &cheap);
        }
    }

    #[test]
    fn a_share_just_past_the_limit_is_refused() {
        let past = tried("1e-3", 50.0, SOLVER_SHARE * (1.0 + 1e-9));
        let inside = tried("1e-4", 80.0, SOLVER_SHARE);
        for order in [vec![past.clone(), inside.clone()], vec![inside.clone(), past.clone()]] {
            assert_eq!(choose(&order).unwrap(), &inside);
        }
        let error = choose(&[past]).unwrap_err().to_string();
        assert_eq!(error, "no candidate keeps the solver within 0.1 of the wire bound");
        assert!(choose(&[]).is_err());
    }

    #[test]
    fn within_the_cpu_tie_the_smaller_share_is_taken() {
        let least = tried("1e-3", 100.0, 0.07);
        let tied = tried("5e-4", 100.0 * (1.0 + CPU_TIE), 0.03);
        let past_tie = tried("1e-4", 100.0 * (1.0 + CPU_TIE) + 0.01, 0.01);
        for order in [vec![least.clone(), tied.clone(), past_tie.clone()], vec![past_tie.clone(), tied.clone(), least.clone()]] {
            assert_eq!(choose(&order).unwrap(), &tied);
        }
        let equal = tried("1e-2", 100.0, 0.07);
        assert_eq!(choose(&[least.clone(), equal.clone()]).unwrap(), &least);
        assert_eq!(choose(&[equal.clone(), least.clone()]).unwrap(), &equal);
    }

    #[test]
    fn a_candidate_whose_deck_failed_is_never_chosen() {
        let failed = Tried { failed: Some("Timestep too small".into()), ..tried("1e-3", 10.0, 0.01) };
        let ran = tried("1e-4", 80.0, 0.02);
        for order in [vec![failed.clone(), ran.clone()], vec![ran.clone(), failed.clone()]] {
            assert_eq!(choose(&order).unwrap(), &ran);
        }
        assert!(choose(&[failed]).is_err());
    }

    #[test]
    fn a_missing_or_non_finite_figure_fails() {
        for bad in [tried("1e-3", f64::NAN, 0.05), tried("1e-3", 50.0, f64::NAN), tried("1e-3", 0.0, 0.05), tried("1e-3", 50.0, f64::INFINITY)] {
            let error = choose(&[tried("1e-4", 80.0, 0.02), bad]).unwrap_err().to_string();
            assert!(error.starts_with("reltol 1e-3 step 20p: CPU"), "{error}");
        }
    }

    fn set_of_ladders(set: &crate::config::WireSet) -> Vec<(Ladder, f64)> {
        let cell = "sky130_fd_sc_hd__dfrtp_4";
        let mut points = Vec::new();
        for (layer, legs) in set.wires() {
            let mut ladder = met1(&layout_name(cell, "Q", &layer, &legs), cell, "Q", &legs);
            ladder.layer = layer;
            for load in &set.loads_ff {
                points.push((ladder.clone(), load * 1e-15));
            }
        }
        points
    }

    #[test]
    fn the_solver_points_are_training_points_over_every_layer_and_load() {
        let config = Config::default();
        let points = training_points(&set_of_ladders(&config.wires.training)).unwrap();
        assert_eq!(points.len(), SOLVER_POINTS.len());
        let unseen = config.wires.unseen.wires();
        for (ladder, _) in &points {
            let legs: Vec<f64> = ladder.legs.iter().map(|leg| leg.length_um).collect();
            assert!(!unseen.contains(&(ladder.layer.clone(), legs)), "{}", ladder.name);
        }
        for layer in ["met1", "met2", "met3", "met4"] {
            assert!(points.iter().any(|(ladder, _)| ladder.layer == layer), "{layer}");
        }
        for load in &config.wires.training.loads_ff {
            assert_eq!(points.iter().filter(|(_, found)| (found - load * 1e-15).abs() < 1e-20).count(), 3, "{load} fF");
        }
        let lengths: Vec<f64> = points.iter().map(|(ladder, _)| ladder.length_um()).collect();
        assert_eq!(lengths.iter().cloned().fold(f64::INFINITY, f64::min), 25.0);
        assert_eq!(lengths.iter().cloned().fold(0.0, f64::max), 1600.0);

        let error = format!("{:#}", training_points(&set_of_ladders(&config.wires.unseen)).unwrap_err());
        assert_eq!(error, "no training point met1_s25 at 0 fF");
        let mut short = set_of_ladders(&config.wires.training);
        short.retain(|(ladder, load)| !(ladder.name.ends_with("_met1_s1600") && *load > 40e-15));
        let error = format!("{:#}", training_points(&short).unwrap_err());
        assert_eq!(error, "no training point met1_s1600 at 50 fF");
    }
}
