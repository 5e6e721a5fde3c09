use super::cell::Characterised;
use super::constraints::PointCheck;
use super::job::Job;
use super::second::Check;
use super::toggling::Toggling;
use crate::config::Config;
use crate::kit;
use crate::model::Constraint;
use crate::nets::OPENSTA;
use crate::report;
use crate::run::{self, RunFolder};
use crate::spice::runner::Usage;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::path::Path;

const BUFFER: &str = "sky130_fd_sc_hd__clkbuf_8";
const FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";
const GATE: &str = "sky130_fd_sc_hd__dlclkp_2";
const PAIRED: &str = "sky130_fd_sc_hd__dfxbp_1";
const CORNER: &str = "tt";
const ENERGY_SLEW: f64 = 1e-10;
const ENERGY_LOAD: f64 = 10e-15;
const TOGGLING_PERIOD: f64 = 10e-9;
const CONSTRAINTS: [&str; 5] = ["setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"];
const GATE_CONSTRAINTS: [&str; 3] = ["setup_rising", "hold_rising", "min_pulse_width"];

pub fn check(config: &Config, run_name: &str, out: &Path, folder: &RunFolder) -> Result<()> {
    let report_path = out.join("checks.md");
    run::remove(&report_path)?;
    kit::verify(config)?;
    let written = [written_constraints(config, FLOP)?, written_constraints(config, GATE)?];
    let decks = folder.fresh("check")?;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(config.jobs()).build()?;
    let (checks, points) = pool.install(|| -> Result<_> {
        let buffer = Job::new(config, BUFFER, CORNER, &decks)?;
        let paired = Job::new(config, PAIRED, CORNER, &decks)?;
        let ((capacitance, leakage), (energy, report_power)) = rayon::join(
            || rayon::join(|| buffer.check_capacitance("A"), || buffer.check_leakage(0)),
            || rayon::join(|| buffer.check_energy(ENERGY_SLEW, ENERGY_LOAD), || check_report_power(config, &paired)),
        );
        let mut checks = vec![capacitance?.0, leakage?.0];
        checks.extend(energy?.0);
        checks.push(report_power?.0);

        let flop = Job::new(config, FLOP, CORNER, &decks)?;
        let gate = Job::new(config, GATE, CORNER, &decks)?;
        let chosen: Vec<(&Job, &str)> =
            CONSTRAINTS.iter().map(|kind| (&flop, *kind)).chain(GATE_CONSTRAINTS.iter().map(|kind| (&gate, *kind))).collect();
        let tables = |job: &Job| if job.cell.name == FLOP { &written[0] } else { &written[1] };
        let found: Vec<Result<_>> = chosen.par_iter().map(|(job, kind)| job.check_point(kind, tables(job))).collect();
        let mut points = Vec::new();
        for ((job, _), outcome) in chosen.iter().zip(found) {
            points.extend(outcome?.0.into_iter().map(|point| PointCheck { name: format!("{} {}", job.cell.name, point.name), ..point }));
        }
        Ok((checks, points))
    })?;

    let text = report::checks(&checks, &points, run_name);
    print!("{text}");
    run::write(&report_path, &text)?;
    let mut failed: Vec<&str> = checks.iter().filter(|check| !check.passes()).map(|check| check.name.as_str()).collect();
    failed.extend(points.iter().filter(|point| !point.holds()).map(|point| point.name.as_str()));
    if !failed.is_empty() {
        bail!("second simulations disagree: {}", failed.join(", "));
    }
    Ok(())
}

// CI rebuilds no dfxbp_1, so the committed Liberty is the one judged
fn check_report_power(config: &Config, job: &Job) -> Result<(Check, Usage)> {
    let point = Toggling { period: TOGGLING_PERIOD, slew: config.grid.slew_min_ns * 1e-9, load: config.grid.load_min_ff * 1e-15 };
    let liberty = Path::new("lib").join(CORNER).join(format!("{PAIRED}.lib"));
    job.check_report_power(OPENSTA, &liberty, &point, config.check.report_power_pct)
}

// the constraints that the characterise step wrote for the cell at tt
fn written_constraints(config: &Config, cell: &str) -> Result<Vec<(String, Constraint)>> {
    let path = config.build_dir().join("char").join(CORNER).join(format!("{cell}.json"));
    let text =
        std::fs::read_to_string(&path).with_context(|| format!("{}: missing, run igrc characterise of {cell} at {CORNER} first", path.display()))?;
    let found: Characterised = serde_json::from_str(&text).with_context(|| format!("{}: not a characterised cell", path.display()))?;
    if found.result.name != cell || found.result.corner.name != CORNER {
        bail!("{}: holds {} at {}", path.display(), found.result.name, found.result.corner.name);
    }
    Ok(found.result.pins.iter().flat_map(|pin| pin.constraints.iter().map(|constraint| (pin.name.clone(), constraint.clone()))).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_missing_or_garbled_characterised_file_fails_with_its_path() {
        let build = std::env::temp_dir().join(format!("igrc-check-{}-written", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        let config = Config { build: build.display().to_string(), ..Config::default() };
        let refusal = || format!("{:#}", written_constraints(&config, FLOP).unwrap_err());
        let path = build.join("char/tt").join(format!("{FLOP}.json"));

        assert!(refusal().contains("missing, run igrc characterise of sky130_fd_sc_hd__dfrtp_4 at tt first"), "{}", refusal());
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "{\"result\": ").unwrap();
        assert!(refusal().contains("not a characterised cell"), "{}", refusal());
        let _ = std::fs::remove_dir_all(&build);
    }
}
