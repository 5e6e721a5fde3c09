use super::gate::{self, PointError};
use super::record::{self, Manifest};
use super::sweep;
use crate::characterise::cells;
use crate::config::Config;
use crate::liberty::reader::read_cell;
use crate::limits::{Limits, LIMITS};
use anyhow::{ensure, Context, Result};
use std::path::PathBuf;

#[derive(clap::Args, Clone, Debug)]
pub struct Args {
    #[arg(long)]
    pub cell: String,
    /// $SIGNOFF_CORNER when left out
    #[arg(long)]
    pub corner: Option<String>,
    #[arg(long, default_value = LIMITS)]
    pub limits: PathBuf,
    /// print the figures and leave their verdict to signoff's spec rows, so that the status is 1 only when the bench cannot judge
    #[arg(long)]
    pub figures_only: bool,
}

pub struct Judged {
    pub written: usize,
    pub withheld: usize,
    pub median_pct: f64,
    pub worst: PointError,
    pub worst_model: String,
    pub bound_pct: f64,
    pub compared: bool,
}

impl Judged {
    pub fn lines(&self) -> String {
        format!(
            "driver_models_written = {}\ndriver_models_withheld = {}\ndriver_median_pct = {:.4}\ndriver_median_share = {:.4}\ndriver_worst_pct = {:.4}\n",
            self.written,
            self.withheld,
            self.median_pct,
            self.median_pct / self.bound_pct,
            100.0 * self.worst.error.abs()
        )
    }
}

// Every model of the cell that the configuration names must stand in the manifest, and every written
// one is judged again against the kit's tables from its record.
pub fn judge(config: &Config, cell: &str, corner: &str, limits: &Limits) -> Result<Judged> {
    config.cell(cell)?;
    config.corner(corner)?;
    let bound_pct = limits.var("driver_median_pct")?;
    let compared = !limits.unlike_kit(corner)?;
    let build = config.build_dir();
    let kit_cell = crate::kit::load_cell(&build, cell)?;
    let arcs = sweep::arcs(&cells::kind_of(&kit_cell)?);
    let manifest: Manifest = record::read_manifest(&build, corner, cell)?;
    let (_, kit_path) = sweep::liberty_files(config, cell, corner)?;
    let kit = read_cell(&kit_path, cell)?;

    let mut errors: Vec<PointError> = Vec::new();
    let mut worst: Option<(PointError, String)> = None;
    let (mut written, mut withheld) = (0, 0);
    for arc in &arcs {
        let entry = record::find(&manifest, arc)?;
        if !entry.written {
            withheld += 1;
            continue;
        }
        written += 1;
        let record = record::read_record(&build, &manifest, &arc.pin)?;
        let key = arc.key(cell, corner);
        let model = record.models.iter().find(|model| &model.arc == arc).with_context(|| {
            format!("{key}: written in the manifest but missing from {}", record::record_path(&build, corner, cell, &arc.pin).display())
        })?;
        let found = gate::errors(&model.thevenin, arc, gate::reference_timing(&kit, arc)?, record.slew_derate).with_context(|| key.clone())?;
        let largest = *gate::worst(&found)?;
        if worst.as_ref().is_none_or(|(held, _)| largest.error.abs() > held.error.abs()) {
            worst = Some((largest, key));
        }
        errors.extend(found);
    }
    ensure!(written > 0, "{cell} at {corner}: every model is withheld in the manifest of run {}, so gate 1 has nothing to judge", manifest.run);
    let (worst, worst_model) = worst.context("no worst point")?;
    Ok(Judged { written, withheld, median_pct: 100.0 * gate::median_abs(&errors)?, worst, worst_model, bound_pct, compared })
}

pub fn run(config: &Config, args: &Args) -> Result<()> {
    let corner = match &args.corner {
        Some(corner) => corner.clone(),
        None => {
            std::env::var("SIGNOFF_CORNER").ok().filter(|corner| !corner.is_empty()).context("no --corner given and $SIGNOFF_CORNER is not set")?
        }
    };
    let limits = Limits::read(&args.limits)?;
    let judged = judge(config, &args.cell, &corner, &limits)?;
    print!("{}", judged.lines());
    eprintln!(
        "igrc: worst point {:.2}% ({:?} at slew {:e} s and load {:e} F) in {}",
        100.0 * judged.worst.error,
        judged.worst.quantity,
        judged.worst.slew,
        judged.worst.load,
        judged.worst_model
    );
    let missed = judged.compared && !(judged.median_pct <= judged.bound_pct);
    if missed {
        eprintln!("igrc: the driver bench missed: driver_median_pct = {:.4} is above {}", judged.median_pct, judged.bound_pct);
    }
    ensure!(args.figures_only || !missed, "the driver bench missed gate 1 of {} at {corner}", args.cell);
    Ok(())
}
