use crate::config::Config;
use crate::model::Corner;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::path::{Component, Path, PathBuf};

pub const RECORD: &str = "record.json";

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Hashed {
    pub path: String,
    pub sha256: String,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MadeFor {
    pub models: String,
    pub kit_liberty_dir: String,
    pub kit_spice: String,
    pub kit_lef: String,
    pub kit_mag: String,
    pub magic_rc: String,
    pub magic_tech: String,
    pub corners: Vec<Corner>,
    pub cells: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Record {
    pub made_for: MadeFor,
    pub sources: Vec<Hashed>,
    pub written: Vec<Hashed>,
}

pub fn hash_bytes(bytes: &[u8]) -> String {
    format!("{:x}", Sha256::digest(bytes))
}

pub fn hash_file(path: &Path) -> Result<String> {
    let mut file = std::fs::File::open(path).with_context(|| format!("{}: cannot open", path.display()))?;
    let mut hasher = Sha256::new();
    std::io::copy(&mut file, &mut hasher).with_context(|| format!("{}: cannot read", path.display()))?;
    Ok(format!("{:x}", hasher.finalize()))
}

pub fn made_for(config: &Config) -> Result<MadeFor> {
    let path = |pattern: &str| -> Result<String> { Ok(normal(&config.kit_path(pattern)?).display().to_string()) };
    Ok(MadeFor {
        models: path(&config.models)?,
        kit_liberty_dir: path(&config.kit_liberty_dir)?,
        kit_spice: path(&config.kit_spice)?,
        kit_lef: path(&config.kit_lef)?,
        kit_mag: path(&config.wires.kit_mag)?,
        magic_rc: path(&config.wires.magic_rc)?,
        magic_tech: path(&config.wires.magic_tech)?,
        corners: config.corners.clone(),
        cells: config.kit_cells(),
    })
}

fn include_target(line: &str) -> Option<&str> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let keyword = words.first()?.to_ascii_lowercase();
    let target = match (keyword.as_str(), words.len()) {
        (".include" | ".inc", 2..) => words[1],
        (".lib", 3..) => words[1],
        _ => return None,
    };
    Some(target.trim_matches(|c| c == '"' || c == '\''))
}

pub fn normal(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for component in path.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir if matches!(out.components().next_back(), Some(Component::Normal(_))) => {
                out.pop();
            }
            other => out.push(other),
        }
    }
    out
}

// ngspice reads the whole include tree of a process section, so every file of it is a source
pub fn model_files(models: &Path, processes: &[String]) -> Result<Vec<PathBuf>> {
    let mut found = BTreeSet::new();
    let mut pending: Vec<(PathBuf, bool)> = vec![(normal(models), true)];
    while let Some((path, top)) = pending.pop() {
        if !found.insert(path.clone()) {
            continue;
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))?;
        let folder = path.parent().map(Path::to_path_buf).unwrap_or_default();
        let mut inside = !top;
        for (index, line) in text.lines().enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if top {
                match words.as_slice() {
                    [keyword, name] if keyword.eq_ignore_ascii_case(".lib") => {
                        inside = processes.iter().any(|process| process == name);
                        continue;
                    }
                    [keyword, ..] if keyword.eq_ignore_ascii_case(".endl") => {
                        inside = false;
                        continue;
                    }
                    _ => {}
                }
            }
            if !inside {
                continue;
            }
            if let Some(target) = include_target(line) {
                let included = normal(&folder.join(target));
                if !included.is_file() {
                    bail!("{}:{}: includes {}, which is not a file", path.display(), index + 1, included.display());
                }
                pending.push((included, false));
            }
        }
    }
    Ok(found.into_iter().collect())
}

fn record_path(kit: &Path) -> PathBuf {
    kit.join(RECORD)
}

pub fn write_record(kit: &Path, record: &Record) -> Result<()> {
    let path = record_path(kit);
    std::fs::write(&path, serde_json::to_string_pretty(record)?).with_context(|| format!("{}: cannot write", path.display()))
}

pub fn remove_record(kit: &Path) -> Result<()> {
    let path = record_path(kit);
    match std::fs::remove_file(&path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(error).with_context(|| format!("{}: cannot remove", path.display())),
        _ => Ok(()),
    }
}

fn compare_made_for(kit: &Path, made: &MadeFor, wanted: &MadeFor, problems: &mut Vec<String>) {
    let paths = [
        ("models", &made.models, &wanted.models),
        ("kit_liberty_dir", &made.kit_liberty_dir, &wanted.kit_liberty_dir),
        ("kit_spice", &made.kit_spice, &wanted.kit_spice),
        ("kit_lef", &made.kit_lef, &wanted.kit_lef),
        ("wires.kit_mag", &made.kit_mag, &wanted.kit_mag),
        ("wires.magic_rc", &made.magic_rc, &wanted.magic_rc),
        ("wires.magic_tech", &made.magic_tech, &wanted.magic_tech),
    ];
    for (key, was, now) in paths {
        if was != now {
            problems.push(format!("{}: made from {key} {was}, but the configuration gives {now}", kit.display()));
        }
    }
    for corner in &wanted.corners {
        match made.corners.iter().find(|made| made.name == corner.name) {
            None => problems.push(format!("{}: has no corner {}", kit.display(), corner.name)),
            Some(made) if made != corner => problems.push(format!(
                "{}: corner {} was made for process {}, {} V, {} C, but the configuration gives process {}, {} V, {} C",
                kit.display(),
                corner.name,
                made.process,
                made.vdd,
                made.temp,
                corner.process,
                corner.vdd,
                corner.temp
            )),
            Some(_) => {}
        }
    }
    for cell in &wanted.cells {
        if !made.cells.contains(cell) {
            problems.push(format!("{}: has no cell {cell}", kit.display()));
        }
    }
}

fn expected_written(made: &MadeFor) -> Vec<String> {
    let mut names = Vec::new();
    for corner in &made.corners {
        names.push(format!("{}/header.json", corner.name));
        names.push(format!("{}/models.spice", corner.name));
    }
    for cell in &made.cells {
        names.push(format!("cells/{cell}.sp"));
        names.push(format!("cells/{cell}.json"));
        names.push(format!("cells/{cell}.layout.json"));
    }
    names
}

// run once per command, ahead of any deck
pub fn verify(config: &Config) -> Result<()> {
    let build = config.build_dir();
    let kit = build.join("kit");
    if !kit.is_dir() {
        bail!("{} does not exist, so igrc kit has not been run for the build folder {}", kit.display(), build.display());
    }
    let path = record_path(&kit);
    let text = match std::fs::read_to_string(&path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            bail!("{}: missing, so {} was not completed by igrc kit; run igrc kit again", path.display(), kit.display())
        }
        Err(error) => return Err(error).with_context(|| format!("{}: cannot read; run igrc kit again", path.display())),
    };
    let record: Record = serde_json::from_str(&text).with_context(|| format!("{}: not a valid kit record; run igrc kit again", path.display()))?;

    let mut problems = Vec::new();
    compare_made_for(&kit, &record.made_for, &made_for(config)?, &mut problems);
    for name in expected_written(&record.made_for) {
        if !record.written.iter().any(|file| file.path == name) {
            problems.push(format!("{}: lists no {name}", path.display()));
        }
    }
    let made = &record.made_for;
    for source in [&made.models, &made.kit_spice, &made.kit_lef, &made.magic_rc, &made.magic_tech] {
        if !record.sources.iter().any(|file| &file.path == source) {
            problems.push(format!("{}: lists no source {source}", path.display()));
        }
    }

    for source in &record.sources {
        match hash_file(Path::new(&source.path)) {
            Err(_) => problems.push(format!("{}: cannot be read, and {} was made from it", source.path, kit.display())),
            Ok(hash) if hash != source.sha256 => {
                problems.push(format!("{}: changed since igrc kit read it (sha256 {hash}, recorded {})", source.path, source.sha256))
            }
            Ok(_) => {}
        }
    }
    for written in &record.written {
        let file = kit.join(&written.path);
        match hash_file(&file) {
            Err(_) if !file.exists() => problems.push(format!("{}: missing", file.display())),
            Err(error) => problems.push(format!("{error:#}")),
            Ok(hash) if hash != written.sha256 => problems.push(format!("{}: differs from the file igrc kit wrote", file.display())),
            Ok(_) => {}
        }
    }

    if !problems.is_empty() {
        bail!("{} does not match its record, so run igrc kit again:\n{}", kit.display(), problems.join("\n"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::run;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("igrc_record_{}_{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        dir
    }

    fn made(name: &str) -> (PathBuf, Config) {
        assert!(std::env::var("PDK_ROOT").is_ok(), "PDK_ROOT must point at the PDK install");
        let build = scratch(name);
        let config = Config { build: build.display().to_string(), ..Config::default() };
        run(&config).unwrap();
        (build, config)
    }

    fn refusal(config: &Config) -> String {
        format!("{:#}", verify(config).unwrap_err())
    }

    fn read_record(build: &Path) -> Record {
        serde_json::from_str(&std::fs::read_to_string(build.join("kit").join(RECORD)).unwrap()).unwrap()
    }

    fn case(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(path)
    }

    #[test]
    fn fresh_kit_passes() {
        let (build, config) = made("fresh");
        verify(&config).unwrap();

        let record = read_record(&build);
        let sources: Vec<&str> = record.sources.iter().map(|file| file.path.as_str()).collect();
        for ending in [
            "libs.tech/combined/sky130.lib.spice",
            "libs.tech/combined/continuous/models_fet.spice",
            "sky130_fd_sc_hd__tt_025C_1v80.lib",
            "sky130_fd_sc_hd__ss_100C_1v60.lib",
            "sky130_fd_sc_hd__ff_n40C_1v95.lib",
            "spice/sky130_fd_sc_hd.spice",
            "lef/sky130_fd_sc_hd.lef",
        ] {
            assert!(sources.iter().any(|path| path.ends_with(ending)), "{ending} not in {sources:?}");
        }
        assert!(!sources.iter().any(|path| path.ends_with("_ccsnoise.lib")));
        for ending in ["libs.tech/magic/sky130A.magicrc", "libs.tech/magic/sky130A.tech", "mag/sky130_fd_sc_hd__dlclkp_2.mag"] {
            assert!(sources.iter().any(|path| path.ends_with(ending)), "{ending} not in {sources:?}");
        }
        assert_eq!(record.written.len(), 3 * 2 + 11 * 3);
        let netlist = std::fs::read(build.join("kit/cells/sky130_fd_sc_hd__clkbuf_8.sp")).unwrap();
        let entry = record.written.iter().find(|file| file.path == "cells/sky130_fd_sc_hd__clkbuf_8.sp").unwrap();
        assert_eq!(entry.sha256, hash_bytes(&netlist));
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn deleted_transistor_line_is_refused() {
        let (build, config) = made("transistor");
        let path = build.join("kit/cells/sky130_fd_sc_hd__clkbuf_8.sp");
        let text = std::fs::read_to_string(&path).unwrap();
        let kept: Vec<&str> = text.lines().filter(|line| !line.starts_with("X0 ")).collect();
        assert_eq!(kept.len() + 1, text.lines().count());
        std::fs::write(&path, kept.join("\n") + "\n").unwrap();

        let error = refusal(&config);
        assert!(error.contains("cells/sky130_fd_sc_hd__clkbuf_8.sp: differs from the file igrc kit wrote"), "{error}");
        assert!(error.contains("run igrc kit again"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn changed_source_hash_is_refused() {
        let (build, config) = made("source");
        let mut record = read_record(&build);
        let spice = record.sources.iter_mut().find(|file| file.path.ends_with("sky130_fd_sc_hd.spice")).unwrap();
        spice.sha256 = "0".repeat(64);
        let shown = spice.path.clone();
        write_record(&build.join("kit"), &record).unwrap();

        let error = refusal(&config);
        assert!(error.contains(&format!("{shown}: changed since igrc kit read it")), "{error}");
        assert!(error.contains("run igrc kit again"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn changed_kit_netlist_is_refused() {
        let build = scratch("pdk");
        let copy = build.join("pdk/sky130_fd_sc_hd.spice");
        let mut config = Config { build: build.join("out").display().to_string(), ..Config::default() };
        std::fs::create_dir_all(copy.parent().unwrap()).unwrap();
        std::fs::copy(config.kit_path(&config.kit_spice).unwrap(), &copy).unwrap();
        config.kit_spice = copy.display().to_string();
        run(&config).unwrap();
        verify(&config).unwrap();

        let text = std::fs::read_to_string(&copy).unwrap();
        let start = text.find(".subckt sky130_fd_sc_hd__clkbuf_8 ").unwrap();
        let line = start + text[start..].find("\nX0 ").unwrap() + 1;
        let end = line + text[line..].find('\n').unwrap() + 1;
        std::fs::write(&copy, format!("{}{}", &text[..line], &text[end..])).unwrap();

        let error = refusal(&config);
        assert!(error.contains(&format!("{}: changed since igrc kit read it", copy.display())), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn missing_or_garbled_record_is_refused() {
        let (build, config) = made("record");
        let path = build.join("kit").join(RECORD);
        std::fs::remove_file(&path).unwrap();
        let error = refusal(&config);
        assert!(error.contains("kit/record.json: missing"), "{error}");
        assert!(error.contains("run igrc kit again"), "{error}");

        std::fs::write(&path, "{ \"made_for\": ").unwrap();
        let error = refusal(&config);
        assert!(error.contains("kit/record.json: not a valid kit record; run igrc kit again"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn missing_kit_folder_says_kit_was_not_run() {
        let build = scratch("never");
        let config = Config { build: build.display().to_string(), ..Config::default() };
        let error = refusal(&config);
        assert!(error.contains(&format!("igrc kit has not been run for the build folder {}", build.display())), "{error}");
    }

    #[test]
    fn missing_or_unlisted_written_file_is_refused() {
        let (build, config) = made("written");
        std::fs::remove_file(build.join("kit/tt/models.spice")).unwrap();
        let error = refusal(&config);
        assert!(error.contains("kit/tt/models.spice: missing"), "{error}");

        let mut record = read_record(&build);
        record.written.retain(|file| file.path != "tt/models.spice");
        write_record(&build.join("kit"), &record).unwrap();
        let error = refusal(&config);
        assert!(error.contains("record.json: lists no tt/models.spice"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn other_configuration_is_refused() {
        let (build, config) = made("configuration");
        let mut other = config.clone();
        other.corners[0].vdd = 1.75;
        other.cells.push("sky130_fd_sc_hd__nokit_1".into());
        other.kit_lef = "{pdk}/libs.ref/sky130_fd_sc_hd/lef/nokit.lef".into();
        let error = refusal(&other);
        assert!(error.contains("corner tt was made for process tt, 1.8 V, 25 C, but the configuration gives process tt, 1.75 V"), "{error}");
        assert!(error.contains("has no cell sky130_fd_sc_hd__nokit_1"), "{error}");
        assert!(error.contains("but the configuration gives") && error.contains("lef/nokit.lef"), "{error}");

        let mut fewer = config.clone();
        fewer.cells.truncate(1);
        fewer.corners.truncate(1);
        verify(&fewer).unwrap();
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn failed_kit_step_keeps_the_record() {
        let (build, mut config) = made("failed");
        let before = read_record(&build);
        config.cells.push("sky130_fd_sc_hd__nokit_1".into());
        assert!(run(&config).is_err());
        assert_eq!(read_record(&build), before);
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn model_tree_of_the_chosen_sections() {
        let top = case("models/top.lib.spice");
        let files = model_files(&top, &["tt".into()]).unwrap();
        let expected = [case("models/common/params.spice"), case("models/top.lib.spice"), case("models/tt/devices.spice")];
        assert_eq!(files, expected.iter().map(|path| normal(path)).collect::<Vec<_>>());

        let error = model_files(&top, &["ss".into()]).unwrap_err().to_string();
        assert!(error.contains("top.lib.spice:8: includes") && error.contains("ss_missing.spice"), "{error}");
        assert!(model_files(&case("models/nokit.lib.spice"), &["tt".into()]).is_err());
    }

    #[test]
    fn paths_are_normalised() {
        assert_eq!(normal(Path::new("/a/b/../c/./d.spice")), PathBuf::from("/a/c/d.spice"));
        assert_eq!(normal(Path::new("../a/../../b")), PathBuf::from("../../b"));
    }
}
