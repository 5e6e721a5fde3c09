use super::gate::{self, CrossingModel, PointError};
use super::record::{self, ArcModel, Entry, Gate, Manifest, Record};
use super::thevenin::{self, Thevenin};
use super::{drive, sweep, ArcSweep, Crossings, Sweep};
use crate::characterise::job::Job;
use crate::config::{Config, JOBS_HELP};
use crate::liberty::reader::{read_cell, CellTables};
use crate::limits::{Limits, LIMITS};
use crate::run::RunFolder;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::path::{Path, PathBuf};

#[derive(clap::Args, Clone, Debug)]
pub struct Args {
    /// cells to sweep, every cell of the configuration when left out
    #[arg(long = "cell")]
    pub cells: Vec<String>,
    #[arg(long = "corner")]
    pub corners: Vec<String>,
    #[arg(long, default_value = "local")]
    pub run: String,
    #[arg(long, help = JOBS_HELP)]
    pub jobs: Option<usize>,
    /// folder of drivers.md and its histograms
    #[arg(long, default_value = "build/reports")]
    pub out: PathBuf,
    /// also write the playback subcircuit of every written model to this folder
    #[arg(long)]
    pub spice: Option<PathBuf>,
    #[arg(long, default_value = LIMITS)]
    pub limits: PathBuf,
}

impl CrossingModel for Thevenin {
    fn crossings(&self, slew: f64, load: f64) -> Result<Crossings> {
        Thevenin::crossings(self, slew, load)
    }
}

// one cell at one corner, as its manifest and records hold it
pub struct Outcome {
    pub manifest: Manifest,
    pub records: Vec<Record>,
}

// cells and corners are checked before the run folder is claimed
pub fn pairs(config: &Config, args: &Args) -> Result<Vec<(String, String)>> {
    let flow = crate::characterise::flow::Args {
        cells: args.cells.clone(),
        corners: args.corners.clone(),
        pairs: Vec::new(),
        out: None,
        merge: false,
        run: args.run.clone(),
        jobs: args.jobs,
    };
    crate::characterise::flow::pairs(config, &flow)
}

pub fn command(config: &mut Config, args: &Args) -> Result<()> {
    if let Some(jobs) = args.jobs {
        config.jobs = jobs;
    }
    let pairs = pairs(config, args)?;
    let limits = Limits::read(&args.limits)?;
    let folder = crate::run::claim(&config.build_dir(), &args.run)?;
    run(config, &pairs, &args.run, &folder, &limits, &args.out, args.spice.as_deref())
}

pub fn run(
    config: &Config,
    pairs: &[(String, String)],
    run_name: &str,
    folder: &RunFolder,
    limits: &Limits,
    out: &Path,
    spice: Option<&Path>,
) -> Result<()> {
    let report_path = out.join(super::report::REPORT);
    crate::run::remove(&report_path)?;
    crate::kit::verify(config)?;
    let bound_pct = limits.var("driver_median_pct")?;
    let root = folder.fresh("drivers")?;

    let pool = rayon::ThreadPoolBuilder::new().num_threads(config.jobs()).build()?;
    let results: Vec<((String, String), Result<Outcome>)> = pool.install(|| {
        pairs
            .par_iter()
            .map(|(cell, corner)| {
                let compared = limits.unlike_kit(corner).map(|unlike| !unlike);
                let done = compared.and_then(|compared| one(config, cell, corner, run_name, &root, bound_pct, compared));
                ((cell.clone(), corner.clone()), done.with_context(|| format!("{cell} at {corner}")))
            })
            .collect()
    });

    let mut outcomes = Vec::new();
    let mut failed = Vec::new();
    for (_, result) in results {
        match result {
            Ok(outcome) => outcomes.push(outcome),
            Err(error) => failed.push(format!("{error:#}")),
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} cells and corners failed, and each keeps no driver model:\n{}", failed.len(), pairs.len(), failed.join("\n"));
    }

    if let Some(spice) = spice {
        for outcome in &outcomes {
            for record in &outcome.records {
                write_spice(spice, record)?;
            }
        }
    }
    let command = format!("igrc drivers --run {run_name}");
    super::report::write(&outcomes, &command, out)
}

fn view(tables: &CellTables) -> Vec<(&str, &[crate::model::Timing])> {
    tables.pins.iter().map(|pin| (pin.name.as_str(), pin.timing.as_slice())).collect()
}

// the sweep, the fits and gate 1 of one cell at one corner
fn one(config: &Config, cell: &str, corner: &str, run_name: &str, root: &Path, bound_pct: f64, compared: bool) -> Result<Outcome> {
    let build = config.build_dir();
    record::clear(&build, corner, cell)?;
    let job = Job::new(config, cell, corner, root)?;
    let arcs = sweep::arcs(&job.kind);
    let (ours_path, kit_path) = sweep::liberty_files(config, cell, corner)?;
    let ours = read_cell(&ours_path, cell)?;
    let kit = read_cell(&kit_path, cell)?;
    // a corner unlike the kit spans igrc's own index, as its kit tables are not compared
    let mut liberties = vec![(ours_path.as_path(), view(&ours))];
    if compared {
        liberties.push((kit_path.as_path(), view(&kit)));
    }
    let ranges = sweep::ranges(&arcs, &liberties)?;

    let folder = job.folder.join("sweep");
    let swept = sweep::run_sweep(&job, &ranges, &folder, run_name)?;

    let fitting = crate::run::cpu_seconds(libc::RUSAGE_THREAD)?;
    let mut entries = Vec::new();
    let mut models = Vec::new();
    for arc_sweep in &swept.arcs {
        let (entry, model) = judge(arc_sweep, &swept, &ours, &kit, compared);
        entries.push(entry);
        models.extend(model);
    }
    let fit_cpu_seconds = crate::run::cpu_seconds(libc::RUSAGE_THREAD)? - fitting;
    let kit_median_pct = pooled_gate(&mut entries, &mut models, bound_pct)?;

    let mut records: Vec<Record> = Vec::new();
    for model in models {
        let pin = model.arc.pin.clone();
        let position = match records.iter().position(|record| record.pin == pin) {
            Some(position) => position,
            None => {
                records.push(Record {
                    cell: cell.into(),
                    pin: pin.clone(),
                    corner: corner.into(),
                    run: run_name.into(),
                    vdd: swept.vdd,
                    slew_derate: swept.slew_derate,
                    models: Vec::new(),
                });
                records.len() - 1
            }
        };
        records[position].models.push(model);
    }
    let manifest = Manifest {
        cell: cell.into(),
        corner: corner.into(),
        run: run_name.into(),
        bound_pct,
        compared_with_kit: compared,
        usage: swept.usage.clone(),
        fit_cpu_seconds,
        kit_median_pct,
        entries,
    };
    record::write(&build, &records, &manifest)?;
    Ok(Outcome { manifest, records })
}

fn gate_of(model: &Thevenin, sweep: &ArcSweep, tables: &CellTables, derate: f64) -> Result<Gate> {
    let reference = gate::reference_timing(tables, &sweep.arc)?;
    let errors = gate::errors(model, &sweep.arc, reference, derate)?;
    Ok(Gate { median_pct: 100.0 * gate::median_abs(&errors)?, worst_pct: 100.0 * gate::worst(&errors)?.error.abs(), errors })
}

// A model that cannot be fitted or judged is withheld with its reason, and gate 1 follows for the cell.
fn judge(arc_sweep: &ArcSweep, swept: &Sweep, ours: &CellTables, kit: &CellTables, compared: bool) -> (Entry, Option<ArcModel>) {
    let mut entry = Entry::new(&arc_sweep.arc);

    // the drive figures stand apart from the Thevenin model, so a withheld model keeps them
    let drive = match drive::fit(arc_sweep) {
        Ok(drive) => drive,
        Err(error) => {
            entry.reason = Some(format!("no drive resistance: {error:#}"));
            return (entry, None);
        }
    };
    entry.drive = Some(drive.clone());
    let model = match thevenin::fit(arc_sweep) {
        Ok(model) => model,
        Err(error) => {
            entry.reason = Some(format!("no fit: {error:#}"));
            return (entry, None);
        }
    };
    entry.rd_ohm = Some(model.rd_ohm);
    entry.rd_range_ohm = Some(model.rd_range_ohm);
    entry.rms_residual_s = Some(model.rms_residual_s);

    let gates = compared
        .then(|| gate_of(&model, arc_sweep, kit, swept.slew_derate).context("against the kit's tables"))
        .transpose()
        .and_then(|against_kit| Ok((against_kit, gate_of(&model, arc_sweep, ours, swept.slew_derate).context("against igrc's Liberty")?)));
    let (against_kit, against_ours) = match gates {
        Ok(gates) => gates,
        Err(error) => {
            entry.reason = Some(format!("gate 1 cannot be judged: {error:#}"));
            return (entry, None);
        }
    };
    entry.kit = against_kit;
    entry.liberty = Some(against_ours);
    entry.written = true;
    (entry, Some(ArcModel { arc: arc_sweep.arc.clone(), thevenin: model, drive }))
}

// Gate 1 pools the delays and slews of every fitted model of the cell at the corner, as the bench and
// its spec rows do, and a cell that misses withholds all of them.
fn pooled_gate(entries: &mut [Entry], models: &mut Vec<ArcModel>, bound_pct: f64) -> Result<Option<f64>> {
    let errors: Vec<PointError> =
        entries.iter().filter(|entry| entry.written).filter_map(|entry| entry.kit.as_ref()).flat_map(|gate| gate.errors.clone()).collect();
    if errors.is_empty() {
        return Ok(None);
    }
    let median_pct = 100.0 * gate::median_abs(&errors)?;
    if !(median_pct <= bound_pct) {
        for entry in entries.iter_mut().filter(|entry| entry.written) {
            let own = entry.kit.as_ref().map_or(f64::NAN, |gate| gate.median_pct);
            entry.written = false;
            entry.reason = Some(format!(
                "gate 1: the cell's median error {median_pct:.1}% against the kit's tables is above the specification's {bound_pct}% (this model's own {own:.1}%)"
            ));
        }
        models.clear();
    }
    Ok(Some(median_pct))
}

// subcircuit names follow the model's key
pub fn subcircuit_name(cell: &str, model: &ArcModel) -> String {
    let short = cell.rsplit("__").next().unwrap_or(cell);
    format!("igrc_{short}_{}_{}_{}", model.arc.pin, model.arc.related, model.arc.edge.name()).to_lowercase()
}

fn write_spice(folder: &Path, record: &Record) -> Result<()> {
    let mut text = format!("* playback drivers of {} {} at {}, igrc drivers run {}\n", record.cell, record.pin, record.corner, record.run);
    for model in &record.models {
        text.push_str(&thevenin::subcircuit(&subcircuit_name(&record.cell, model), &model.thevenin, model.arc.edge, record.vdd));
    }
    crate::run::write(&folder.join(&record.corner).join(format!("{}.{}.sp", record.cell, record.pin)), &text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::gate::Quantity;
    use crate::driver::{Arc, Edge};

    fn entry(edge: Edge, errors: &[f64]) -> Entry {
        let errors: Vec<PointError> = errors
            .iter()
            .map(|error| PointError {
                quantity: Quantity::Delay,
                slew: 1e-10,
                load: 1e-14,
                reference: 1e-10,
                model: 1e-10 * (1.0 + error),
                error: *error,
            })
            .collect();
        Entry {
            arc: Arc { pin: "Q".into(), related: "CLK".into(), timing_type: "rising_edge".into(), edge },
            written: true,
            reason: None,
            rd_ohm: None,
            rd_range_ohm: None,
            rms_residual_s: None,
            drive: None,
            kit: Some(Gate { median_pct: 100.0 * errors[errors.len() / 2].error.abs(), worst_pct: 0.0, errors }),
            liberty: None,
        }
    }

    // the rise alone would miss and the fall alone pass, and the pool decides for both
    #[test]
    fn gate_one_pools_the_cell_and_withholds_all_or_none() {
        let rise = [0.30, -0.31];
        for (fall, expected, passes) in [([0.10, -0.2499, 0.05], 24.99, true), ([0.10, -0.2501, 0.05], 25.01, false)] {
            for order in [[Edge::Rise, Edge::Fall], [Edge::Fall, Edge::Rise]] {
                let mut entries: Vec<Entry> = order.iter().map(|edge| entry(*edge, if *edge == Edge::Rise { &rise } else { &fall })).collect();
                let mut models = vec![];
                let median = pooled_gate(&mut entries, &mut models, 25.0).unwrap().unwrap();
                assert!((median - expected).abs() < 1e-9, "{median}");
                assert!(entries.iter().all(|entry| entry.written == passes), "{entries:?}");
                if !passes {
                    let reason = entries[0].reason.as_deref().unwrap();
                    assert!(reason.contains("the cell's median error 25.0% against the kit's tables is above the specification's 25%"), "{reason}");
                }
            }
        }

        // a model withheld for its own reason stays out of the pool, and no pool is none
        let mut entries = vec![entry(Edge::Rise, &[0.9]), entry(Edge::Fall, &[0.1])];
        entries[0].written = false;
        assert_eq!(pooled_gate(&mut entries, &mut vec![], 25.0).unwrap(), Some(10.0));
        entries[1].written = false;
        assert_eq!(pooled_gate(&mut entries, &mut vec![], 25.0).unwrap(), None);
    }
}
