use crate::config::Config;
use crate::kit::record::hash_file;
use crate::wire::check::{net_name, reduced_path};
use crate::wire::ladder::Ladder;
use anyhow::{bail, ensure, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// A set is complete only while its record is there. igrc wires and igrc reduce remove the record of
// a set before they write any of its files and write it again last, so an interrupted or failed
// run leaves a set without one.
pub fn path(folder: &Path, set: &str) -> PathBuf {
    folder.join(format!("{set}.set.json"))
}

// ladder names against the sha256 of their JSON
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct WireRecord {
    pub run: String,
    pub set: String,
    pub ladders: BTreeMap<String, String>,
}

// file names in build/spef/ against their sha256, with the ladders the nets were reduced from
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SpefRecord {
    pub run: String,
    pub set: String,
    pub wires_run: String,
    pub ladders: BTreeMap<String, String>,
    pub files: BTreeMap<String, String>,
}

pub fn wires_folder(build: &Path) -> PathBuf {
    build.join("wires")
}

pub fn spef_folder(build: &Path) -> PathBuf {
    build.join("spef")
}

pub fn write<T: Serialize>(path: &Path, record: &T) -> Result<()> {
    crate::run::write(path, &serde_json::to_string_pretty(record)?)
}

fn read<T: DeserializeOwned>(path: &Path, what: &str, again: &str) -> Result<T> {
    let shown = path.display();
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            bail!("{shown}: no set record, so {what} is unfinished or was left by an interrupted or failed run ({again})")
        }
        Err(error) => return Err(error).with_context(|| format!("{shown}: cannot read")),
    };
    serde_json::from_str(&text).with_context(|| format!("{shown}: not a set record"))
}

fn same_set(path: &Path, found: &str, set: &str) -> Result<()> {
    ensure!(found == set, "{}: a record of the {found} set, where it must be of the {set} set", path.display());
    Ok(())
}

pub fn read_wires(build: &Path, set: &str) -> Result<(PathBuf, WireRecord)> {
    let path = path(&wires_folder(build), set);
    let record: WireRecord = read(&path, &format!("the wire set {set}"), &format!("run igrc wires --set {set}"))?;
    same_set(&path, &record.set, set)?;
    Ok((path, record))
}

pub fn read_spef(build: &Path, set: &str) -> Result<(PathBuf, SpefRecord)> {
    let path = path(&spef_folder(build), set);
    let record: SpefRecord = read(&path, &format!("the SPEF of the {set} set"), &format!("run igrc reduce --set {set}"))?;
    same_set(&path, &record.set, set)?;
    Ok((path, record))
}

// hashes of named files of one folder, in the form both records keep
pub fn hashes<'a>(folder: &Path, names: impl IntoIterator<Item = &'a str>) -> Result<BTreeMap<String, String>> {
    names.into_iter().map(|name| Ok((name.to_string(), hash_file(&folder.join(name))?))).collect()
}

fn file_name(path: &Path) -> Result<&str> {
    path.file_name().and_then(|name| name.to_str()).with_context(|| format!("{}: no file name", path.display()))
}

// The reduced SPEF of every point, and the ladder it was reduced from, must be the files that the
// set's record lists. igrc bench wire and igrc wire-check call this before any deck runs.
pub fn spef_holds(config: &Config, set: &str, points: &[(Ladder, f64)]) -> Result<()> {
    let build = config.build_dir();
    let (record_path, record) = read_spef(&build, set)?;
    let shown = record_path.display();
    for (ladder, load) in points {
        let spef = reduced_path(&spef_folder(&build), &net_name(ladder, *load));
        let Some(listed) = record.files.get(file_name(&spef)?) else {
            bail!("{}: not in the set record {shown} of run {}", spef.display(), record.run)
        };
        ensure!(&hash_file(&spef)? == listed, "{}: differs from the file that the set record {shown} of run {} lists", spef.display(), record.run);

        let json = wires_folder(&build).join(format!("{}.json", ladder.name));
        let Some(listed) = record.ladders.get(&ladder.name) else {
            bail!("{}: no net of this ladder is in the set record {shown} of run {}", json.display(), record.run)
        };
        ensure!(
            &hash_file(&json)? == listed,
            "{}: differs from the ladder that run {} reduced into {shown}, so its SPEF belongs to another ladder",
            json.display(),
            record.run
        );
    }
    Ok(())
}
