use crate::config::{Config, Driver};
use crate::run::RunFolder;
use crate::wire::bench::{bound_from, receiver_pin, run_pin, PinRun, SET};
use crate::wire::check::{self, Bound, Worst, EDGES};
use crate::wire::deck::WireBench;
use crate::wire::layout::short_name;
use anyhow::{bail, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;

pub struct Outcome {
    pub driver: Driver,
    pub corner: String,
    pub run: Result<PinRun>,
}

// The Elmore margin does not depend on the corner, so it runs with the first corner only.
pub fn run(config: &Config, cells: &[String], corners: &[String], run_name: &str, folder: &RunFolder, out: &Path, limits: &Path) -> Result<()> {
    let report_path = out.join("wire_check.md");
    crate::run::remove(&report_path)?;
    crate::kit::verify(config)?;
    let bound = bound_from(limits)?;
    let elmore_pin = receiver_pin(config)?;
    let drivers: Vec<Driver> = config.wires.drivers.iter().filter(|driver| cells.is_empty() || cells.contains(&driver.cell)).cloned().collect();
    for cell in cells {
        if !drivers.iter().any(|driver| &driver.cell == cell) {
            bail!("--cell {cell}: not a wire driver of the configuration");
        }
    }
    let corners: Vec<String> = if corners.is_empty() { config.corners.iter().map(|corner| corner.name.clone()).collect() } else { corners.to_vec() };
    for corner in &corners {
        config.corner(corner)?;
    }
    let spef = config.build_dir().join("spef");
    let root = folder.fresh("wire_check")?;

    let mut tasks = Vec::new();
    for driver in &drivers {
        for (index, corner) in corners.iter().enumerate() {
            tasks.push((driver.clone(), corner.clone(), index == 0));
        }
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(config.jobs()).build()?;
    let outcomes: Vec<Outcome> = pool.install(|| {
        tasks
            .par_iter()
            .map(|(driver, corner, first)| {
                let run = (|| {
                    let mut bench = WireBench::new(config, &driver.cell, &driver.pin, corner)?;
                    bench.decks = std::path::absolute("decks")?;
                    let points = check::set_points(config, SET, &driver.cell, &driver.pin)?;
                    let folder = root.join(corner).join(format!("{}_{}", short_name(&driver.cell), driver.pin));
                    run_pin(&bench, &points, &spef, &folder, bound, 1, first.then_some(elmore_pin))
                })();
                Outcome { driver: driver.clone(), corner: corner.clone(), run }
            })
            .collect()
    });

    let command = format!("igrc wire-check --run {run_name}");
    crate::run::write(&report_path, &report(&outcomes, bound, &command))?;
    let failed: Vec<String> = outcomes
        .iter()
        .filter_map(|outcome| {
            outcome.run.as_ref().err().map(|error| format!("{} {} at {}: {error:#}", outcome.driver.cell, outcome.driver.pin, outcome.corner))
        })
        .collect();
    let missed: Vec<String> = outcomes
        .iter()
        .filter_map(|outcome| outcome.run.as_ref().ok())
        .filter(|run| !run.passes())
        .map(|run| format!("{} {} at {}: {}", run.cell, run.pin, run.corner, run.figures.describe().replace('\n', "; ")))
        .collect();
    if !failed.is_empty() || !missed.is_empty() {
        bail!(
            "the wire check failed on {} and missed on {} of {} driver pins and corners (see {}):\n{}",
            failed.len(),
            missed.len(),
            outcomes.len(),
            report_path.display(),
            [failed, missed].concat().join("\n")
        );
    }
    Ok(())
}

fn ps(value: f64) -> String {
    format!("{:.3}", value * 1e12)
}

fn at(worst: &Worst) -> String {
    format!("{:.4} ({} {})", worst.value, worst.point, worst.edge)
}

// the worst of one figure over every run, the first on a tie
fn overall<'a>(runs: &[&'a PinRun], pick: impl Fn(&PinRun) -> &Worst) -> Option<(&'a PinRun, Worst)> {
    let mut held: Option<(&PinRun, Worst)> = None;
    for run in runs {
        let worst = pick(run);
        if held.as_ref().is_none_or(|(_, kept)| worst.value > kept.value) {
            held = Some((run, worst.clone()));
        }
    }
    held
}

pub fn report(outcomes: &[Outcome], bound: Bound, command: &str) -> String {
    let mut text = String::new();
    let runs: Vec<&PinRun> = outcomes.iter().filter_map(|outcome| outcome.run.as_ref().ok()).collect();
    let _ = writeln!(text, "# Wire check\n");
    let _ = writeln!(
        text,
        "Written by `{command}`. Each unseen wire and load of every driver pin and corner runs in the model deck (the pi and the two poles read back from build/spef/) and in the reference deck (the full ladder into clkbuf_8's transistor netlist). The bound is {}% or {} ps, whichever is larger, and a share of at most 1 passes. Times are in ps.\n",
        bound.pct,
        bound.seconds * 1e12
    );

    let _ = writeln!(text, "## Worst case\n");
    match (overall(&runs, |run| &run.figures.delay), overall(&runs, |run| &run.figures.slew)) {
        (Some((delay_run, delay)), Some((slew_run, slew))) => {
            let _ = writeln!(
                text,
                "The worst near-to-far delay share is {:.4}, on {} {} at {} ({} {}).",
                delay.value, delay_run.cell, delay_run.pin, delay_run.corner, delay.point, delay.edge
            );
            let _ = writeln!(
                text,
                "The worst far-slew share is {:.4}, on {} {} at {} ({} {}).",
                slew.value, slew_run.cell, slew_run.pin, slew_run.corner, slew.point, slew.edge
            );
        }
        _ => {
            let _ = writeln!(text, "No driver pin and corner ran.");
        }
    }
    let margins: Vec<(&PinRun, f64)> = runs.iter().filter_map(|run| run.elmore.as_ref().map(|margin| (*run, margin.least.margin()))).collect();
    if let Some((run, margin)) = margins.iter().copied().reduce(|held, next| if next.1 < held.1 { next } else { held }) {
        let least = &run.elmore.as_ref().expect("a margin was found").least;
        let _ = writeln!(
            text,
            "The least Elmore margin is {:.4e} s, at {} node {} (Elmore delay {:.4e} s).",
            margin, least.point, least.node, least.elmore
        );
    }
    let failed: Vec<&Outcome> = outcomes.iter().filter(|outcome| outcome.run.is_err()).collect();
    if !failed.is_empty() {
        let _ = writeln!(text, "\n## Failed runs\n");
        for outcome in failed {
            let error = outcome.run.as_ref().err().map(|error| format!("{error:#}")).unwrap_or_default();
            let _ = writeln!(text, "- {} {} at {}: {}", outcome.driver.cell, outcome.driver.pin, outcome.corner, error.replace('\n', " "));
        }
    }

    let _ = writeln!(text, "\n## Drivers and corners\n");
    let _ = writeln!(text, "| driver | pin | corner | points | delay share | slew share | input-to-far error (%) | Elmore margin (s) | CPU model, reference, Elmore (s) | outcome |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |");
    for run in &runs {
        let (margin, elmore_cpu) = match &run.elmore {
            Some(margin) => (format!("{:.4e}", margin.least.margin()), format!("{:.1}", margin.usage.cpu_seconds)),
            None => ("".into(), "".into()),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {margin} | {:.1}, {:.1}, {elmore_cpu} | {} |",
            short_name(&run.cell),
            run.pin,
            run.corner,
            run.points.len(),
            at(&run.figures.delay),
            at(&run.figures.slew),
            at(&run.figures.input_to_far_pct),
            run.model.usage.cpu_seconds,
            run.reference.usage.cpu_seconds,
            if run.passes() {
                "pass".to_string()
            } else if run.model.unsettled.is_empty() {
                "miss".to_string()
            } else {
                format!("miss, {} model points unsettled", run.model.unsettled.len())
            }
        );
    }
    let cpu: f64 = runs.iter().map(|run| run.cpu_seconds()).sum();
    let _ = writeln!(text, "\nThe runs took {:.1} CPU-seconds of ngspice ({:.1} CPU-minutes).", cpu, cpu / 60.0);

    let _ = writeln!(text, "\n## Every wire and load\n");
    let _ = writeln!(text, "Each cell gives the reference, the model and the error as a share of the bound, for the near-to-far delay and the far slew of the rising and the falling far end.\n");
    for run in &runs {
        let _ = writeln!(text, "### {} {} at {}\n", short_name(&run.cell), run.pin, run.corner);
        let mut header = "| net |".to_string();
        let mut rule = "| --- |".to_string();
        for edge in EDGES {
            let _ = write!(header, " delay {edge} | slew {edge} |");
            rule.push_str(" --- | --- |");
        }
        let _ = writeln!(text, "{header}\n{rule}");
        for (index, net) in run.nets.iter().enumerate() {
            let model = &run.model.points[index];
            let reference = &run.reference.points[index];
            let mut row = format!("| {} |", net.name.strip_prefix(&format!("{}_{}_", short_name(&run.cell), run.pin)).unwrap_or(&net.name));
            for edge in EDGES {
                for measure in ["near_to_far", "far_slew"] {
                    let name = format!("{measure}_{edge}");
                    let (found, expected) = (model[&name], reference[&name]);
                    let _ = write!(row, " {}, {}, {:.3} |", ps(expected), ps(found), bound.share(found, expected));
                }
            }
            let _ = writeln!(text, "{row}");
        }
        let _ = writeln!(text);
    }
    text
}
