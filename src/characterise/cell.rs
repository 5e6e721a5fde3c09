use super::between::Between;
use super::cells;
use super::grid;
use super::job::{Job, START};
use super::load_search::SearchPoint;
use super::power;
use crate::config::Config;
use crate::model::{CellResult, Constraint, InternalPower, Pin, Timing};
use crate::spice::runner::Usage;
use anyhow::{bail, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct StepUsage {
    pub cell: String,
    pub corner: String,
    pub step: String,
    pub usage: Usage,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Characterised {
    pub result: CellResult,
    pub between: Vec<Between>,
    pub search: Vec<SearchPoint>,
    pub end_load: f64,
    pub end_slew: f64,
    pub usage: Vec<StepUsage>,
}

impl<'a> Job<'a> {
    // decks before refinement
    pub fn planned_decks(&self) -> u64 {
        let input_power = power::input_plan(&self.kind, START, 1.0).is_some();
        (1 + 2 * self.timed_plans().len() + self.constraint_searches().len() + 2 + input_power as usize) as u64
    }
}

struct Found {
    capacitance: BTreeMap<String, (f64, f64)>,
    constraints: Vec<(String, Constraint)>,
    input_power: Vec<(String, InternalPower)>,
    timings: Vec<(String, Timing)>,
    output_power: Vec<(String, InternalPower)>,
}

pub fn characterise_cell(config: &Config, cell: &str, corner: &str, run_root: &Path, run: &str, command: &str) -> Result<Characterised> {
    let job = Job::new(config, cell, corner, run_root)?;
    crate::run::track(&job.folder, &format!("{cell} {corner}"), job.planned_decks());
    let grid = &config.grid;
    let mut usage = Vec::new();
    let record = |usage: &mut Vec<StepUsage>, step: &str, used: Usage| {
        usage.push(StepUsage { cell: cell.into(), corner: corner.into(), step: step.into(), usage: used })
    };

    // end load, then the grids
    let (end, search, used) = job.search_end_load()?;
    record(&mut usage, "load search", used);
    let slews = grid::geometric(grid.slew_min_ns * 1e-9, grid.slew_max_ns * 1e-9, grid.slews)?;
    let loads = grid::geometric(grid.load_min_ff * 1e-15, end, grid.loads)?;
    let mid_loads = grid::pick_evenly(&grid::midpoints(&loads), grid.between_loads);

    // input power subtracts the leakage, so it waits for it
    let plans = job.timed_plans();
    let ((arc_runs, constraint_run), (capacitance_run, power_run)) = rayon::join(
        || rayon::join(|| plans.par_iter().map(|plan| job.arc_tables(plan, &slews, &loads, &mid_loads)).collect::<Vec<_>>(), || job.constraints()),
        || {
            rayon::join(
                || job.pin_capacitance(),
                || -> Result<_> {
                    let (leakage, mean, used) = job.leakage()?;
                    let (inputs, input_used) = job.input_power(&slews, mean)?;
                    Ok((leakage, mean, used, inputs, input_used))
                },
            )
        },
    );

    // usage in step order
    let (constraints, constraint_used) = constraint_run?;
    for (step, used) in constraint_used {
        record(&mut usage, &step, used);
    }
    let (capacitance, used) = capacitance_run?;
    record(&mut usage, "pin capacitance", used);
    let (leakage, cell_leakage_power, used, input_power, input_used) = power_run?;
    record(&mut usage, "leakage", used);
    if let Some(used) = input_used {
        record(&mut usage, "input power", used);
    }

    // arcs and their output power
    let mut timings = Vec::new();
    let mut output_power = Vec::new();
    let mut between = Vec::new();
    for (plan, outcome) in plans.iter().zip(arc_runs) {
        let outcome = outcome?;
        for (step, used) in outcome.usage {
            record(&mut usage, &step, used);
        }
        between.extend(outcome.between);
        let power = power::output_power(plan, &outcome.slews, &loads, &outcome.points, job.corner.vdd, cell_leakage_power)?;
        output_power.push((plan.output.clone(), power));
        timings.push((plan.output.clone(), outcome.timing));
    }

    // end load against the tables
    let end_slew = end_slew(&timings);
    check_end_slew(end_slew, grid.max_output_slew_ns * 1e-9, grid.end_slew_pct)?;

    let found = Found { capacitance, constraints, input_power, timings, output_power };
    let result = CellResult {
        name: cell.into(),
        corner: job.corner.clone(),
        area_um2: job.cell.area_um2,
        pg_pins: cells::SUPPLIES.iter().map(|(name, kind)| (name.to_string(), kind.to_string())).collect(),
        ff: cells::flop(&job.kind),
        latch: cells::latch(&job.kind),
        pins: pins(&job, &found),
        leakage,
        cell_leakage_power: Some(cell_leakage_power),
        run: run.into(),
        command: command.into(),
    };
    Ok(Characterised { result, between, search, end_load: end, end_slew, usage })
}

// largest transition at the far corner
fn end_slew(timings: &[(String, Timing)]) -> f64 {
    timings
        .iter()
        .flat_map(|(_, timing)| [&timing.rise_transition, &timing.fall_transition])
        .flatten()
        .map(|table| table.values[table.values.len() - 1][table.values[0].len() - 1])
        .fold(0.0, f64::max)
}

fn check_end_slew(end_slew: f64, limit: f64, pct: f64) -> Result<()> {
    if !((end_slew - limit).abs() <= pct / 100.0 * limit) {
        bail!("the table gives an output slew of {end_slew:e} s at the largest slew and the end load, where the search aimed at {limit:e} s");
    }
    Ok(())
}

fn pins(job: &Job, found: &Found) -> Vec<Pin> {
    let clocks = cells::clock_pins(&job.kind);
    let of = |pairs: &[(String, InternalPower)], port: &str| -> Vec<InternalPower> {
        pairs.iter().filter(|(pin, _)| pin == port).map(|(_, power)| power.clone()).collect()
    };
    let mut pins = Vec::new();
    for port in cells::signal_ports(&job.cell) {
        if let Some((rise, fall)) = found.capacitance.get(&port) {
            pins.push(Pin {
                name: port.clone(),
                direction: "input".into(),
                clock: clocks.contains(&port),
                function: None,
                rise_capacitance: Some(*rise),
                fall_capacitance: Some(*fall),
                timing: Vec::new(),
                constraints: found.constraints.iter().filter(|(pin, _)| *pin == port).map(|(_, constraint)| constraint.clone()).collect(),
                internal_power: of(&found.input_power, &port),
            });
        } else {
            pins.push(Pin {
                name: port.clone(),
                direction: "output".into(),
                clock: false,
                function: Some(cells::function(&job.kind, &port)),
                rise_capacitance: None,
                fall_capacitance: None,
                timing: found.timings.iter().filter(|(output, _)| *output == port).map(|(_, timing)| timing.clone()).collect(),
                constraints: Vec::new(),
                internal_power: of(&found.output_power, &port),
            });
        }
    }
    pins
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::Table;

    fn transitions(rise: f64, fall: f64) -> Timing {
        let table =
            |value: f64| Some(Table { index_1: vec![1e-11, 1e-9], index_2: vec![1e-15, 1e-12], values: vec![vec![0.0, 0.0], vec![0.0, value]] });
        Timing {
            related_pin: "A".into(),
            timing_type: "combinational".into(),
            timing_sense: "positive_unate".into(),
            cell_rise: None,
            rise_transition: table(rise),
            cell_fall: None,
            fall_transition: table(fall),
        }
    }

    #[test]
    fn end_slew_is_the_larger_transition_in_both_orders() {
        let forward = [("X".to_string(), transitions(1.4e-9, 1.5e-9))];
        let backward = [("X".to_string(), transitions(1.5e-9, 1.4e-9))];
        assert_eq!(end_slew(&forward), 1.5e-9);
        assert_eq!(end_slew(&backward), 1.5e-9);
    }

    #[test]
    fn end_slew_within_its_share_of_the_limit() {
        assert!(check_end_slew(1.574e-9, 1.5e-9, 5.0).is_ok());
        assert!(check_end_slew(1.426e-9, 1.5e-9, 5.0).is_ok());
        assert!(check_end_slew(1.576e-9, 1.5e-9, 5.0).is_err());
        let error = check_end_slew(1.424e-9, 1.5e-9, 5.0).unwrap_err();
        assert!(error.to_string().contains("where the search aimed at 1.5e-9 s"), "{error}");
        assert!(check_end_slew(1.576e-9, 1.5e-9, 5.1).is_ok());
        assert!(check_end_slew(f64::NAN, 1.5e-9, 5.0).is_err());
    }
}
