use super::drive::Drive;
use super::gate::PointError;
use super::thevenin::Thevenin;
use super::Arc;
use crate::spice::runner::Usage;
use anyhow::{ensure, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

// the fitted models of one arc and edge
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ArcModel {
    pub arc: Arc,
    pub thevenin: Thevenin,
    pub drive: Drive,
}

// build/drivers/CORNER/CELL.PIN.json: the written models of one pin
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Record {
    pub cell: String,
    pub pin: String,
    pub corner: String,
    pub run: String,
    pub vdd: f64,
    pub slew_derate: f64,
    pub models: Vec<ArcModel>,
}

// gate 1 of one model against one Liberty
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Gate {
    pub median_pct: f64,
    pub worst_pct: f64,
    pub errors: Vec<PointError>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Entry {
    pub arc: Arc,
    pub written: bool,
    pub reason: Option<String>,
    pub rd_ohm: Option<f64>,
    pub rd_range_ohm: Option<(f64, f64)>,
    pub rms_residual_s: Option<f64>,
    pub drive: Option<Drive>,
    pub kit: Option<Gate>,
    pub liberty: Option<Gate>,
}

impl Entry {
    // not yet written, with nothing fitted or judged
    pub fn new(arc: &Arc) -> Entry {
        Entry {
            arc: arc.clone(),
            written: false,
            reason: None,
            rd_ohm: None,
            rd_range_ohm: None,
            rms_residual_s: None,
            drive: None,
            kit: None,
            liberty: None,
        }
    }
}

// build/drivers/CORNER/CELL.manifest.json, written after the records: every model of the cell and
// corner, written or withheld
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Manifest {
    pub cell: String,
    pub corner: String,
    pub run: String,
    pub bound_pct: f64,
    pub compared_with_kit: bool,
    pub usage: Usage,
    pub fit_cpu_seconds: f64,
    // gate 1 of the cell, none at a corner unlike the kit
    pub kit_median_pct: Option<f64>,
    pub entries: Vec<Entry>,
}

pub fn folder(build: &Path, corner: &str) -> PathBuf {
    build.join("drivers").join(corner)
}

pub fn record_path(build: &Path, corner: &str, cell: &str, pin: &str) -> PathBuf {
    folder(build, corner).join(format!("{cell}.{pin}.json"))
}

pub fn manifest_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    folder(build, corner).join(format!("{cell}.manifest.json"))
}

fn read<T: DeserializeOwned>(path: &Path, what: &str) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: missing {what}, run igrc drivers first", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{}: garbled {what}", path.display()))
}

pub fn read_manifest(build: &Path, corner: &str, cell: &str) -> Result<Manifest> {
    let path = manifest_path(build, corner, cell);
    let manifest: Manifest = read(&path, "driver manifest")?;
    ensure!(
        manifest.cell == cell && manifest.corner == corner,
        "{}: holds {} at {}, not {cell} at {corner}",
        path.display(),
        manifest.cell,
        manifest.corner
    );
    Ok(manifest)
}

// a record of the manifest's own run, so that a set never mixes two runs
pub fn read_record(build: &Path, manifest: &Manifest, pin: &str) -> Result<Record> {
    let path = record_path(build, &manifest.corner, &manifest.cell, pin);
    let record: Record = read(&path, "driver record")?;
    ensure!(
        record.cell == manifest.cell && record.corner == manifest.corner && record.pin == pin,
        "{}: holds {} {} at {}",
        path.display(),
        record.cell,
        record.pin,
        record.corner
    );
    ensure!(
        record.run == manifest.run,
        "{}: from run {}, while its manifest {} is from run {}",
        path.display(),
        record.run,
        manifest_path(build, &manifest.corner, &manifest.cell).display(),
        manifest.run
    );
    Ok(record)
}

// the model of one arc and edge, which the manifest must list as written or withheld
pub fn find<'a>(manifest: &'a Manifest, arc: &Arc) -> Result<&'a Entry> {
    manifest.entries.iter().find(|entry| &entry.arc == arc).with_context(|| {
        format!("{}: neither written nor withheld in the manifest of run {}", arc.key(&manifest.cell, &manifest.corner), manifest.run)
    })
}

// The manifest goes last, so a cell and corner whose records are not all written has none.
pub fn clear(build: &Path, corner: &str, cell: &str) -> Result<()> {
    crate::run::remove(&manifest_path(build, corner, cell))?;
    let folder = folder(build, corner);
    let Ok(entries) = std::fs::read_dir(&folder) else { return Ok(()) };
    let prefix = format!("{cell}.");
    for entry in entries.flatten() {
        let name = entry.file_name().to_string_lossy().to_string();
        if name.starts_with(&prefix) && name.ends_with(".json") {
            crate::run::remove(&entry.path())?;
        }
    }
    Ok(())
}

pub fn write(build: &Path, records: &[Record], manifest: &Manifest) -> Result<()> {
    for record in records {
        crate::run::write(&record_path(build, &record.corner, &record.cell, &record.pin), &serde_json::to_string_pretty(record)?)?;
    }
    crate::run::write(&manifest_path(build, &manifest.corner, &manifest.cell), &serde_json::to_string_pretty(manifest)?)
}
