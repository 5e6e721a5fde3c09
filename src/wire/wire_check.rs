use crate::config::{Config, Driver};
use crate::run::RunFolder;
use crate::wire::bench::{bound_from, receiver_pin, run_pin, PinRun, SET};
use crate::wire::check::{self, Bound, Worst, EDGES};
use crate::wire::deck::WireBench;
use crate::wire::histogram::{self, Class, Compared, BIN, BINS};
use crate::wire::layout::short_name;
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;

pub struct Outcome {
    pub driver: Driver,
    pub corner: String,
    pub run: Result<PinRun>,
}

// folder of the histograms beside the report
pub const HISTOGRAMS: &str = "wire_check";
pub const REPORT: &str = "wire_check.md";

// layers of the unseen set, in the order of the metal stack
pub fn layers(config: &Config) -> Vec<String> {
    let wires = config.wires.unseen.wires();
    crate::wire::tech::METALS.iter().filter(|metal| wires.iter().any(|(layer, _)| layer == *metal)).map(|metal| metal.to_string()).collect()
}

pub fn histogram_classes(outcomes: &[Outcome], layers: &[String], bound: Bound) -> Result<Vec<Class>> {
    let mut compared = Vec::new();
    for run in outcomes.iter().filter_map(|outcome| outcome.run.as_ref().ok()) {
        ensure!(
            run.nets.len() == run.points.len() && run.model.points.len() == run.points.len() && run.reference.points.len() == run.points.len(),
            "{} {} at {}: {} points, {} nets, {} model and {} reference results",
            run.cell,
            run.pin,
            run.corner,
            run.points.len(),
            run.nets.len(),
            run.model.points.len(),
            run.reference.points.len()
        );
        for (index, (ladder, _)) in run.points.iter().enumerate() {
            compared.push(Compared {
                layer: &ladder.layer,
                net: &run.nets[index].name,
                model: &run.model.points[index],
                reference: &run.reference.points[index],
            });
        }
    }
    histogram::classes(&compared, layers, bound)
}

fn write_histograms(classes: &[Class], layers: &[String], out: &Path) -> Result<()> {
    for layer in layers {
        let picked: Vec<&Class> = classes.iter().filter(|class| &class.layer == layer).collect();
        crate::run::write(&out.join(HISTOGRAMS).join(format!("{layer}.svg")), &histogram::svg(layer, &picked)?)?;
    }
    Ok(())
}

fn remove_folder(folder: &Path) -> Result<()> {
    match std::fs::remove_dir_all(folder) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(error).with_context(|| format!("{}: cannot remove", folder.display())),
        _ => Ok(()),
    }
}

// the report, the histograms and any staging folder an interrupted run left
fn clear(out: &Path) -> Result<()> {
    remove_folder(&out.join(HISTOGRAMS))?;
    crate::run::remove(&out.join(REPORT))?;
    let Ok(entries) = std::fs::read_dir(out) else { return Ok(()) };
    for entry in entries.flatten() {
        let name = entry.file_name().to_string_lossy().to_string();
        if name.starts_with(&format!(".{HISTOGRAMS}.")) && name.ends_with(".tmp") {
            remove_folder(&entry.path())?;
        }
    }
    Ok(())
}

// Both are written into a staging folder and moved into place with interrupts held back, so the
// report never stands without its histograms or the other way round.
fn publish(text: &str, classes: &[Class], layers: &[String], out: &Path) -> Result<()> {
    let staged = out.join(format!(".{HISTOGRAMS}.{}.tmp", std::process::id()));
    let moved = (|| {
        remove_folder(&staged)?;
        write_histograms(classes, layers, &staged)?;
        crate::run::write(&staged.join(REPORT), text)?;
        crate::run::uninterrupted(|| -> Result<()> {
            for name in [HISTOGRAMS, REPORT] {
                let target = out.join(name);
                std::fs::rename(staged.join(name), &target).with_context(|| format!("{}: cannot move into place", target.display()))?;
            }
            Ok(())
        })
    })();
    let _ = std::fs::remove_dir_all(&staged);
    if moved.is_err() {
        let _ = clear(out);
    }
    moved
}

// driver pins and corners to check, taken before the run folder is claimed so that a typo leaves no folder or lock behind
pub struct Selection {
    pub drivers: Vec<Driver>,
    pub corners: Vec<String>,
}

pub fn select(config: &Config, cells: &[String], corners: &[String]) -> Result<Selection> {
    for cell in cells {
        config.driver_cell(cell)?;
    }
    for corner in corners {
        config.corner(corner)?;
    }
    let drivers = config.wires.drivers.iter().filter(|driver| cells.is_empty() || cells.contains(&driver.cell)).cloned().collect();
    let given = if corners.is_empty() { config.corners.iter().map(|corner| corner.name.clone()).collect() } else { corners.to_vec() };

    // a corner given twice would put two workers in one folder
    let mut corners: Vec<String> = Vec::new();
    for corner in given {
        if !corners.contains(&corner) {
            corners.push(corner);
        }
    }
    Ok(Selection { drivers, corners })
}

// The Elmore margin does not depend on the corner, so it runs with the first corner only.
pub fn run(config: &Config, selection: &Selection, run_name: &str, folder: &RunFolder, out: &Path, limits: &Path) -> Result<()> {
    let report_path = out.join(REPORT);
    let layers = layers(config);
    clear(out)?;
    crate::run::note_interrupt(&format!("the wire check left neither its report nor its histograms in {}", out.display()));
    crate::kit::verify(config)?;
    let bound = bound_from(limits)?;
    let elmore_pin = receiver_pin(config)?;
    let spef = config.build_dir().join("spef");
    let root = folder.fresh("wire_check")?;

    let mut tasks = Vec::new();
    for driver in &selection.drivers {
        for (index, corner) in selection.corners.iter().enumerate() {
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
                    crate::nets::record::spef_holds(config, SET, &points)?;
                    let folder = root.join(corner).join(format!("{}_{}", short_name(&driver.cell), driver.pin));
                    run_pin(&bench, &points, &spef, &folder, bound, 1, first.then_some(elmore_pin))
                })();
                Outcome { driver: driver.clone(), corner: corner.clone(), run }
            })
            .collect()
    });

    let command = format!("igrc wire-check --run {run_name}");
    let classes = histogram_classes(&outcomes, &layers, bound)?;
    publish(&report(&outcomes, bound, &command, &classes), &classes, &layers, out)?;
    crate::run::note_interrupt("");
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

pub fn report(outcomes: &[Outcome], bound: Bound, command: &str, classes: &[Class]) -> String {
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

    let _ = writeln!(text, "\n## Error histograms\n");
    let _ = writeln!(
        text,
        "Each histogram counts the points of one layer (every driver pin, corner, wire and load that ran) by their error in one arc class as a share of the bound, in bins of {BIN} up to 1 and one bin past it. A share on a bin edge counts in the bin below.\n"
    );
    let _ = writeln!(text, "| layer | arc class | points | past the bound | bin of the worst |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- |");
    for class in classes {
        let greatest = match class.counts.iter().rposition(|count| *count > 0) {
            Some(bin) if bin == BINS => "past 1".to_string(),
            Some(bin) => format!("{:.2} to {:.2}", bin as f64 * BIN, histogram::upper_edge(bin)),
            None => "none".to_string(),
        };
        let measure = if class.measure == "near_to_far" { "delay" } else { "slew" };
        let _ = writeln!(text, "| {} | {measure} {} | {} | {} | {greatest} |", class.layer, class.edge, class.points(), class.past_bound());
    }
    let mut layers: Vec<&str> = classes.iter().map(|class| class.layer.as_str()).collect();
    layers.dedup();
    let _ = writeln!(text);
    for layer in layers {
        let _ = writeln!(text, "![{layer}]({HISTOGRAMS}/{layer}.svg)\n");
    }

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::measure::Point;
    use crate::spice::runner::Usage;
    use crate::wire::check::tests::results;
    use crate::wire::check::{net_name, reduced_net};
    use crate::wire::deck::tests::met1;
    use crate::wire::deck::Measured;
    use crate::wire::ladder::Ladder;

    #[test]
    fn cells_and_corners_are_checked_and_taken_once() {
        let config = Config::default();
        let names = |strings: &[&str]| strings.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        let all = select(&config, &[], &[]).unwrap();
        assert_eq!((all.drivers.len(), all.corners.clone()), (8, names(&["tt", "ss", "ff"])));
        let some = select(&config, &names(&["sky130_fd_sc_hd__dfxbp_1"]), &names(&["ff", "tt", "ff"])).unwrap();
        let pins: Vec<&str> = some.drivers.iter().map(|driver| driver.pin.as_str()).collect();
        assert_eq!((pins, some.corners), (vec!["Q", "Q_N"], names(&["ff", "tt"])));

        let error = select(&config, &names(&["nokit"]), &[]).err().unwrap().to_string();
        assert!(error.starts_with("--cell nokit: not a wire driver of the configuration (sky130_fd_sc_hd__dlclkp_2, "), "{error}");
        let error = select(&config, &[], &names(&["tt", "typ"])).err().unwrap().to_string();
        assert_eq!(error, "unknown corner typ (the configuration has tt, ss, ff)");
    }

    fn measured(points: Vec<Point>) -> Measured {
        Measured { points, usage: Usage::default(), unsettled: Vec::new() }
    }

    fn pin_run(points: Vec<(Ladder, f64)>, model: Vec<Point>, reference: Vec<Point>) -> PinRun {
        let nets: Vec<_> = points.iter().map(|(ladder, load)| reduced_net(ladder, *load, 3.4e-15).unwrap()).collect();
        let names: Vec<String> = points.iter().map(|(ladder, load)| net_name(ladder, *load)).collect();
        let bound = Bound::new(5.0, 2e-12).unwrap();
        let figures = check::figures(&names, &model, &reference, bound)
            .unwrap_or_else(|_| check::figures(&names[..1], &model[..1], &reference[..1], bound).unwrap());
        PinRun {
            cell: "sky130_fd_sc_hd__dfrtp_4".into(),
            pin: "Q".into(),
            corner: "tt".into(),
            points,
            nets,
            model: measured(model),
            reference: measured(reference),
            figures,
            elmore: None,
        }
    }

    fn outcome(run: Result<PinRun>) -> Outcome {
        Outcome { driver: Driver { cell: "sky130_fd_sc_hd__dfrtp_4".into(), pin: "Q".into() }, corner: "tt".into(), run }
    }

    fn two_layers() -> Vec<(Ladder, f64)> {
        let thin = met1("dfrtp_4_Q_met1_s300", "sky130_fd_sc_hd__dfrtp_4", "Q", &[300.0]);
        let mut thick = met1("dfrtp_4_Q_met3_s300", "sky130_fd_sc_hd__dfrtp_4", "Q", &[300.0]);
        thick.layer = "met3".into();
        vec![(thin.clone(), 5e-15), (thin, 25e-15), (thick, 5e-15)]
    }

    #[test]
    fn the_report_counts_every_layer_and_links_its_histogram() {
        let bound = Bound::new(5.0, 2e-12).unwrap();
        let reference = vec![results(100e-12, 400e-12); 3];
        // delay shares 0.12, 0.48 and 1.1, slew shares 0.275, 0.02 and 0.575
        let model = vec![results(100.6e-12, 405.5e-12), results(102.4e-12, 400.4e-12), results(105.5e-12, 411.5e-12)];
        let outcomes = vec![outcome(Ok(pin_run(two_layers(), model, reference))), outcome(Err(anyhow::anyhow!("no deck")))];
        let layers: Vec<String> = ["met1", "met2", "met3", "met4"].iter().map(|layer| layer.to_string()).collect();
        let classes = histogram_classes(&outcomes, &layers, bound).unwrap();
        assert_eq!(classes.len(), 16);

        let text = report(&outcomes, bound, "igrc wire-check --run test", &classes);
        for row in [
            "| met1 | delay rise | 2 | 0 | 0.45 to 0.50 |",
            "| met1 | slew fall | 2 | 0 | 0.25 to 0.30 |",
            "| met2 | delay fall | 0 | 0 | none |",
            "| met3 | delay rise | 1 | 1 | past 1 |",
            "| met3 | slew rise | 1 | 0 | 0.55 to 0.60 |",
            "| met4 | slew fall | 0 | 0 | none |",
            "![met1](wire_check/met1.svg)",
            "![met4](wire_check/met4.svg)",
        ] {
            assert!(text.contains(row), "{row}\n{text}");
        }

        let out = std::env::temp_dir().join(format!("igrc-wire-check-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&out);
        write_histograms(&classes, &layers, &out).unwrap();
        let mut total = 0;
        for layer in &layers {
            let svg = std::fs::read_to_string(out.join(HISTOGRAMS).join(format!("{layer}.svg"))).unwrap();
            assert!(svg.starts_with("<svg") && svg.contains(&format!("{layer}: error as a share of the wire bound")), "{layer}");
            total += svg.len();
        }
        assert!(total < 40_000, "{total} bytes");
        let _ = std::fs::remove_dir_all(&out);
    }

    fn entries(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into()).collect();
        names.sort();
        names
    }

    #[test]
    fn report_and_histograms_are_put_in_place_together_or_not_at_all() {
        let out = std::env::temp_dir().join(format!("igrc-wire-check-publish-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&out);
        let stale = out.join(".wire_check.1.tmp");
        std::fs::create_dir_all(out.join(HISTOGRAMS)).unwrap();
        std::fs::create_dir_all(&stale).unwrap();
        for path in [out.join(REPORT), out.join("wire_check/met1.svg"), out.join("wire_check/met4.svg"), stale.join(REPORT)] {
            std::fs::write(path, "left by an earlier run").unwrap();
        }
        std::fs::write(out.join("kit_median.md"), "another report").unwrap();
        clear(&out).unwrap();
        assert_eq!(entries(&out), ["kit_median.md"]);

        let bound = Bound::new(5.0, 2e-12).unwrap();
        let layers = vec!["met1".to_string(), "met3".to_string()];
        let outcomes = vec![outcome(Ok(pin_run(two_layers(), vec![results(100e-12, 400e-12); 3], vec![results(100e-12, 400e-12); 3])))];
        let classes = histogram_classes(&outcomes, &layers, bound).unwrap();
        publish("# Wire check\n", &classes, &layers, &out).unwrap();
        assert_eq!(entries(&out), ["kit_median.md", "wire_check", "wire_check.md"]);
        assert_eq!(entries(&out.join(HISTOGRAMS)), ["met1.svg", "met3.svg"]);

        // a layer without its classes fails the histograms after the first was written
        clear(&out).unwrap();
        let error = publish("# Wire check\n", &classes, &["met1".to_string(), "met2".to_string()], &out).unwrap_err().to_string();
        assert!(error.contains("met2: a histogram needs the 4 arc classes"), "{error}");
        assert_eq!(entries(&out), ["kit_median.md"]);

        // the report's place taken by a folder fails the second move
        std::fs::create_dir_all(out.join(REPORT).join("inside")).unwrap();
        assert!(publish("# Wire check\n", &classes, &layers, &out).is_err());
        assert_eq!(entries(&out), ["kit_median.md", "wire_check.md"]);
        assert!(out.join(REPORT).is_dir());
        let _ = std::fs::remove_dir_all(&out);
    }

    #[test]
    fn a_run_with_a_result_short_fails_the_histograms() {
        let bound = Bound::new(5.0, 2e-12).unwrap();
        let layers = vec!["met1".to_string(), "met3".to_string()];
        let run = pin_run(two_layers(), vec![results(100e-12, 400e-12); 3], vec![results(100e-12, 400e-12); 2]);
        let error = histogram_classes(&[outcome(Ok(run))], &layers, bound).unwrap_err().to_string();
        assert_eq!(error, "sky130_fd_sc_hd__dfrtp_4 Q at tt: 3 points, 3 nets, 3 model and 2 reference results");

        let mut reference = vec![results(100e-12, 400e-12); 3];
        reference[2].remove("far_slew_fall");
        let run = pin_run(two_layers(), vec![results(100e-12, 400e-12); 3], reference);
        let error = format!("{:#}", histogram_classes(&[outcome(Ok(run))], &layers, bound).unwrap_err());
        assert_eq!(error, "dfrtp_4_Q_met3_s300_c5: the reference gives no far_slew_fall");
    }
}
