use super::cell::{characterise_cell, Characterised};
use crate::config::Config;
use crate::kit;
use crate::liberty;
use crate::run::{self, RunFolder};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::path::{Path, PathBuf};

#[derive(clap::Args)]
pub struct Args {
    #[arg(long = "cell")]
    pub cells: Vec<String>,
    #[arg(long = "corner")]
    pub corners: Vec<String>,
    /// one cell at one corner, as CELL@CORNER, in place of --cell and --corner
    #[arg(long = "pair")]
    pub pairs: Vec<String>,
    #[arg(long)]
    pub out: Option<PathBuf>,
    #[arg(long)]
    pub merge: bool,
    #[arg(long, default_value = "local")]
    pub run: String,
    #[arg(long, help = crate::config::JOBS_HELP)]
    pub jobs: Option<usize>,
}

// Pairs in the given order, each once. Every name is checked here, before the run folder is claimed,
// so a typo leaves no folder or lock behind.
pub fn pairs(config: &Config, args: &Args) -> Result<Vec<(String, String)>> {
    let mut given = Vec::new();
    if args.pairs.is_empty() {
        let cells = if args.cells.is_empty() { config.cells.clone() } else { args.cells.clone() };
        let corners = if args.corners.is_empty() { config.corners.iter().map(|corner| corner.name.clone()).collect() } else { args.corners.clone() };
        for cell in &cells {
            config.cell(cell)?;
        }
        for corner in &corners {
            config.corner(corner)?;
        }
        for corner in &corners {
            given.extend(cells.iter().map(|cell| (cell.clone(), corner.clone())));
        }
    } else {
        if !args.cells.is_empty() || !args.corners.is_empty() {
            bail!("--pair takes the place of --cell and --corner");
        }
        for pair in &args.pairs {
            let Some((cell, corner)) = pair.split_once('@') else { bail!("--pair {pair}: expected CELL@CORNER") };
            config.cell(cell)?;
            config.corner(corner)?;
            given.push((cell.to_string(), corner.to_string()));
        }
    }

    // two workers on one pair would share its run folder
    let mut pairs: Vec<(String, String)> = Vec::new();
    for pair in given {
        if pairs.contains(&pair) {
            eprintln!("igrc: {}@{} is given more than once and runs once", pair.0, pair.1);
        } else {
            pairs.push(pair);
        }
    }
    Ok(pairs)
}

pub fn characterise(config: &Config, args: &Args, pairs: &[(String, String)], command_line: &str, folder: &RunFolder) -> Result<()> {
    let out = args.out.clone().unwrap_or_else(|| PathBuf::from(&config.lib_out));
    let build = config.build_dir();
    let usage_path = build.join("bench").join(format!("characterise-{}.json", args.run));
    run::remove(&usage_path)?;
    let decks = folder.fresh("characterise")?;

    // a kit that fails its record fails every pair, so each loses its earlier results too
    let results: Vec<Result<Characterised>> = match kit::verify(config) {
        Err(error) => {
            let reason = format!("{error:#}");
            pairs.iter().map(|(cell, corner)| Err(anyhow::anyhow!("{cell} at {corner}: {reason}"))).collect()
        }
        Ok(()) => {
            let pool = rayon::ThreadPoolBuilder::new().num_threads(config.jobs()).build()?;
            pool.install(|| {
                pairs
                    .par_iter()
                    .map(|(cell, corner)| {
                        let outcome =
                            characterise_cell(config, cell, corner, &decks, &args.run, command_line).with_context(|| format!("{cell} at {corner}"));
                        run::finish(&run::pair_folder(&decks, corner, cell), outcome.is_ok());
                        outcome
                    })
                    .collect()
            })
        }
    };

    let (done, failed) = publish(config, pairs, results, &out)?;
    if args.merge {
        let mut corners: Vec<&String> = Vec::new();
        for (_, corner) in pairs {
            if !corners.contains(&corner) {
                corners.push(corner);
            }
        }
        for corner in corners {
            merge(config, corner, &done)?;
        }
    }

    let usage: Vec<_> = done.iter().flat_map(|found| found.usage.clone()).collect();
    if !usage.is_empty() {
        run::write(&usage_path, &serde_json::to_string_pretty(&usage)?)?;
    }
    if !failed.is_empty() {
        bail!("{} of {} cell and corner pairs failed, and no Liberty was written for them:\n{}", failed.len(), pairs.len(), failed.join("\n"));
    }
    Ok(())
}

// a failed pair also loses the JSON and Liberty of an earlier run
fn publish(
    config: &Config,
    pairs: &[(String, String)],
    results: Vec<Result<Characterised>>,
    out: &Path,
) -> Result<(Vec<Characterised>, Vec<String>)> {
    let build = config.build_dir();
    let mut done = Vec::new();
    let mut failed = Vec::new();
    for ((cell, corner), outcome) in pairs.iter().zip(results) {
        let json = build.join("char").join(corner).join(format!("{cell}.json"));
        let liberty = out.join(corner).join(format!("{cell}.lib"));
        let written = outcome.and_then(|found| {
            let result = &found.result;
            let header = kit::load_header(&build, corner)?;
            let name = format!("{}_{}", result.name, liberty::writer::operating_conditions_name(&result.corner)?);
            let text = liberty::writer::cell_library(result, &header, &name)?;
            run::write(&json, &serde_json::to_string_pretty(&found)?)?;
            run::write(&liberty, &text)?;
            Ok(found)
        });
        match written {
            Ok(found) => {
                println!("{}", liberty.display());
                done.push(found);
            }
            Err(error) => {
                run::remove(&json)?;
                run::remove(&liberty)?;
                failed.push(format!("{error:#}"));
            }
        }
    }
    Ok((done, failed))
}

// a corner with no passing cell keeps no merged library from an earlier run
fn merge(config: &Config, corner: &str, done: &[Characterised]) -> Result<()> {
    let members: Vec<_> = done.iter().filter(|found| found.result.corner.name == corner).map(|found| found.result.clone()).collect();
    let name = format!("igrc_sky130_fd_sc_hd_{}", liberty::writer::operating_conditions_name(config.corner(corner)?)?);
    let path = config.build_dir().join("merged").join(format!("{name}.lib"));
    if members.is_empty() {
        return run::remove(&path);
    }
    let header = kit::load_header(&config.build_dir(), corner)?;
    run::write(&path, &liberty::writer::merged_library(&members, &header, &name)?)?;
    println!("{}", path.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::cell::StepUsage;

    const CLKBUF: &str = "sky130_fd_sc_hd__clkbuf_8";

    fn args(cell: &str, corner: &str) -> Args {
        Args { cells: vec![cell.into()], corners: vec![corner.into()], pairs: vec![], out: None, merge: false, run: "test".into(), jobs: Some(1) }
    }

    fn paired(pairs: &[&str]) -> Args {
        Args { cells: vec![], corners: vec![], pairs: pairs.iter().map(|pair| pair.to_string()).collect(), ..args("", "") }
    }

    fn claim(config: &Config, name: &str) -> Result<RunFolder> {
        RunFolder::claim(&run::run_root(&config.build_dir(), name)?)
    }

    fn scratch(name: &str) -> PathBuf {
        let build = std::env::temp_dir().join(format!("igrc-main-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        build
    }

    fn plant(path: &Path) {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, "left by an earlier run").unwrap();
    }

    fn temporaries(folder: &Path) -> Vec<PathBuf> {
        std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().path()).filter(|path| path.to_string_lossy().ends_with(".tmp")).collect()
    }

    #[test]
    fn unknown_cell_and_corner_are_refused_with_the_names_of_the_configuration() {
        let config = Config::default();
        let error = pairs(&config, &args("sky130_fd_sc_hd__nokit_1", "tt")).unwrap_err().to_string();
        assert!(error.starts_with("unknown cell sky130_fd_sc_hd__nokit_1 (the configuration has sky130_fd_sc_hd__dlclkp_2,"), "{error}");
        let error = pairs(&config, &args(CLKBUF, "typ")).unwrap_err().to_string();
        assert_eq!(error, "unknown corner typ (the configuration has tt, ss, ff)");
        for (pair, message) in [
            ("sky130_fd_sc_hd__clkbuf_8@nokit", "unknown corner nokit (the configuration has tt, ss, ff)"),
            ("sky130_fd_sc_hd__nokit_1@tt", "unknown cell sky130_fd_sc_hd__nokit_1 (the configuration has "),
            ("sky130_fd_sc_hd__clkbuf_8", "expected CELL@CORNER"),
        ] {
            let error = pairs(&config, &paired(&[pair])).unwrap_err().to_string();
            assert!(error.contains(message), "{error}");
        }
    }

    #[test]
    fn a_pair_given_twice_runs_once() {
        let config = Config::default();
        let flop = "sky130_fd_sc_hd__dfrtp_4";
        let found =
            pairs(&config, &paired(&[&format!("{CLKBUF}@tt"), &format!("{flop}@tt"), &format!("{CLKBUF}@tt"), &format!("{CLKBUF}@ff")])).unwrap();
        let expected = [(CLKBUF, "tt"), (flop, "tt"), (CLKBUF, "ff")].map(|(cell, corner)| (cell.to_string(), corner.to_string()));
        assert_eq!(found, expected);

        let repeated = Args { cells: vec![CLKBUF.into(), CLKBUF.into()], corners: vec!["tt".into(), "ff".into(), "tt".into()], ..args("", "") };
        let found = pairs(&config, &repeated).unwrap();
        assert_eq!(found, [(CLKBUF, "tt"), (CLKBUF, "ff")].map(|(cell, corner)| (cell.to_string(), corner.to_string())));
    }

    // no kit, so the pair fails before any ngspice starts
    #[test]
    fn an_all_failed_run_leaves_no_result_and_no_usage_record() {
        let build = scratch("failed");
        let config = Config { build: build.display().to_string(), ..Config::default() };
        let out = build.join("lib");
        let json = build.join("char/tt").join(format!("{CLKBUF}.json"));
        let liberty = out.join("tt").join(format!("{CLKBUF}.lib"));
        let merged = build.join("merged/igrc_sky130_fd_sc_hd_tt_025C_1v80.lib");
        let usage = build.join("bench/characterise-test.json");
        let old_deck = build.join("run/test/characterise/tt").join(CLKBUF).join("search_A_to_X/search_A_to_X.log");
        let other_run = build.join("bench/characterise-other.json");
        let other_cell = build.join("char/tt/sky130_fd_sc_hd__dfrtp_4.json");
        for path in [&json, &liberty, &merged, &usage, &old_deck, &other_run, &other_cell] {
            plant(path);
        }

        let folder = claim(&config, "test").unwrap();
        let mut failing = paired(&[&format!("{CLKBUF}@tt")]);
        failing.out = Some(out.clone());
        failing.merge = true;
        let error = format!("{:#}", characterise(&config, &failing, &pairs(&config, &failing).unwrap(), "igrc", &folder).unwrap_err());
        assert!(error.contains("1 of 1 cell and corner pairs failed") && error.contains(&format!("{CLKBUF} at tt")), "{error}");
        for gone in [&json, &liberty, &merged, &usage, &old_deck] {
            assert!(!gone.exists(), "{} is left", gone.display());
        }
        for kept in [&other_run, &other_cell] {
            assert!(kept.exists(), "{} is removed", kept.display());
        }
        assert!(!build.join("bench").read_dir().unwrap().any(|entry| entry.unwrap().file_name() == "characterise-test.json"));
        let _ = std::fs::remove_dir_all(&build);
    }

    // clkbuf_8 passes at tt and fails at a corner that has no kit
    #[test]
    fn a_failed_pair_after_a_passing_one_leaves_neither_json_nor_liberty() {
        let build = scratch("mixed");
        // clkbuf_8's slower edge reaches a 1.5 ns slew near 1045 fF at ss and 1137 fF at tt, so a search up to 1090 fF fails at tt only
        let mut config = Config { build: build.display().to_string(), jobs: 1, ..Config::default() };
        config.grid.search_load_max_ff = 1090.0;
        kit::run(&config).unwrap();
        let out = build.join("lib");
        let char_json = |corner: &str| build.join("char").join(corner).join(format!("{CLKBUF}.json"));
        let liberty = |corner: &str| out.join(corner).join(format!("{CLKBUF}.lib"));
        let merged = |name: &str| build.join("merged").join(format!("igrc_sky130_fd_sc_hd_{name}.lib"));
        let usage = build.join("bench/characterise-mixed.json");
        for path in [&char_json("tt"), &liberty("tt"), &merged("tt_025C_1v80"), &usage] {
            plant(path);
        }

        let folder = claim(&config, "mixed").unwrap();
        let mut mixed = paired(&[&format!("{CLKBUF}@ss"), &format!("{CLKBUF}@tt")]);
        mixed.out = Some(out.clone());
        mixed.merge = true;
        mixed.run = "mixed".into();
        let error = format!("{:#}", characterise(&config, &mixed, &pairs(&config, &mixed).unwrap(), "igrc", &folder).unwrap_err());
        assert!(error.contains("1 of 2 cell and corner pairs failed") && error.contains(&format!("{CLKBUF} at tt")), "{error}");

        for gone in [char_json("tt"), liberty("tt"), merged("tt_025C_1v80")] {
            assert!(!gone.exists(), "{} is left", gone.display());
        }
        let found: Characterised = serde_json::from_str(&std::fs::read_to_string(char_json("ss")).unwrap()).unwrap();
        assert_eq!((found.result.name.as_str(), found.result.corner.name.as_str()), (CLKBUF, "ss"));
        assert!(std::fs::read_to_string(liberty("ss")).unwrap().contains(&format!("cell (\"{CLKBUF}\")")));
        assert!(merged("ss_100C_1v60").exists());
        let steps: Vec<StepUsage> = serde_json::from_str(&std::fs::read_to_string(&usage).unwrap()).unwrap();
        assert!(!steps.is_empty() && steps.iter().all(|step| step.corner == "ss"), "{steps:?}");
        for folder in [build.join("char/ss"), out.join("ss"), build.join("merged"), build.join("bench")] {
            assert!(temporaries(&folder).is_empty(), "{}", folder.display());
        }
        let _ = std::fs::remove_dir_all(&build);
    }
}
