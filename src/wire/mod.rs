pub mod bench;
pub mod check;
pub mod deck;
pub mod elmore;
pub mod extracted;
pub mod histogram;
pub mod ladder;
pub mod layout;
pub mod magic;
pub mod nodeset;
pub mod second;
pub mod stimulus;
pub mod study;
pub mod tech;
pub mod wire_check;

use crate::config::{Config, Driver, WireSet};
use crate::kit;
use crate::kit::lef::CellLayout;
use crate::kit::record::{hash_bytes, hash_file};
use crate::nets::record;
use crate::report::figure;
use crate::run::RunFolder;
use anyhow::{bail, Context, Result};
use ladder::{Ladder, LadderFile};
use layout::Layout;
use rayon::prelude::*;
use std::path::{Path, PathBuf};

pub const SETS: [&str; 2] = ["training", "unseen"];

#[derive(Clone, Debug, PartialEq)]
pub struct Extracted {
    pub set: String,
    pub ladder: Ladder,
    pub cpu_seconds: f64,
    pub magic: String,
}

struct Job<'a> {
    set: &'static str,
    driver: &'a Driver,
    layer: String,
    legs_um: Vec<f64>,
}

struct Setup {
    template: String,
    kit_mag: PathBuf,
    magic_rc: PathBuf,
    tech: tech::Tech,
    sections: usize,
    ladders: PathBuf,
    run: String,
}

pub fn ladder_paths(build: &Path, name: &str) -> (PathBuf, PathBuf) {
    let folder = build.join("wires");
    (folder.join(format!("{name}.json")), folder.join(format!("{name}.spice")))
}

pub fn set_of<'a>(config: &'a Config, name: &str) -> &'a WireSet {
    if name == "training" {
        &config.wires.training
    } else {
        &config.wires.unseen
    }
}

pub fn sets(given: &[String]) -> Result<Vec<&'static str>> {
    if given.is_empty() {
        return Ok(SETS.to_vec());
    }
    let mut chosen = Vec::new();
    for name in given {
        let Some(set) = SETS.iter().find(|set| *set == name) else { bail!("--set {name}: a wire set is training or unseen") };
        if !chosen.contains(set) {
            chosen.push(*set);
        }
    }
    Ok(chosen)
}

fn extract_one(setup: &Setup, job: &Job, driver: &CellLayout, receiver: &CellLayout, config: &Config, root: &Path) -> Result<Extracted> {
    let receiver_pin = &config.wires.receiver.pin;
    let layout: Layout = layout::plan(driver, &job.driver.pin, receiver, receiver_pin, &job.layer, &job.legs_um)?;
    let name = &layout.name;
    let folder = root.join(name);
    std::fs::create_dir_all(&folder).with_context(|| format!("{name}: cannot make run folder {}", folder.display()))?;
    let folder = std::path::absolute(&folder).with_context(|| format!("{name}: {}", folder.display()))?;

    let script = magic::script(&setup.template, magic::TEMPLATE, &layout, &setup.kit_mag, &folder).with_context(|| name.clone())?;
    let extraction = magic::extract(name, &script, &setup.magic_rc, &folder)?;
    let file = extraction.spice.display().to_string();
    let text = std::fs::read_to_string(&extraction.spice).with_context(|| format!("{name}: cannot read {file}"))?;
    let netlist = extracted::parse(&text, &file).with_context(|| name.clone())?;
    let net = extracted::wire_net(&netlist, &file, layout.receiver_turned).with_context(|| name.clone())?;
    let ladder = ladder::build(&layout, &net, &setup.tech, setup.sections)?;

    let (json, spice) = ladder_paths(&setup.ladders, name);
    crate::run::write(&spice, &text)?;
    let file = LadderFile { ladder, run: setup.run.clone(), netlist_sha256: hash_bytes(text.as_bytes()) };
    crate::run::write(&json, &serde_json::to_string_pretty(&file)?)?;
    let ladder = file.ladder;
    Ok(Extracted { set: job.set.to_string(), ladder, cpu_seconds: extraction.cpu_seconds, magic: extraction.version })
}

// the set names are checked before the run folder is claimed, so a typo leaves an earlier run whole
pub fn command(config: &Config, given: &[String], run_name: &str, out: &Path) -> Result<()> {
    sets(given)?;
    let folder = crate::run::claim(&config.build_dir(), run_name)?;
    run(config, given, run_name, &folder, out)
}

pub fn run(config: &Config, given: &[String], run_name: &str, folder: &RunFolder, out: &Path) -> Result<()> {
    let chosen = sets(given)?;
    let report_path = out.join("wires.md");
    crate::run::remove(&report_path)?;
    kit::verify(config)?;

    let wires = &config.wires;
    let template = std::fs::read_to_string(magic::TEMPLATE).with_context(|| format!("{}: cannot read the Magic template", magic::TEMPLATE))?;
    let magic_rc = config.kit_path(&wires.magic_rc)?;
    let setup = Setup {
        template,
        kit_mag: config.kit_path(&wires.kit_mag)?,
        tech: tech::load(&config.kit_path(&wires.magic_tech)?)?,
        magic_rc: std::path::absolute(&magic_rc).with_context(|| magic_rc.display().to_string())?,
        sections: wires.sections,
        ladders: config.build_dir(),
        run: run_name.to_string(),
    };
    let build = config.build_dir();
    let receiver = kit::load_layout(&build, &wires.receiver.cell)?;
    let mut cells = Vec::new();
    for driver in &wires.drivers {
        cells.push(kit::load_layout(&build, &driver.cell)?);
    }

    let mut jobs = Vec::new();
    for set in &chosen {
        for (driver, cell) in wires.drivers.iter().zip(&cells) {
            for (layer, legs_um) in set_of(config, set).wires() {
                jobs.push((Job { set, driver, layer, legs_um }, cell));
            }
        }
    }
    let root = folder.fresh("wires")?;

    // no set record until every ladder of the set is written
    let records = record::wires_folder(&build);
    for set in &chosen {
        crate::run::remove(&record::path(&records, set))?;
    }
    crate::run::note_interrupt(&unrecorded(&chosen));

    // a layout that fails keeps no ladder from an earlier run
    let pool = rayon::ThreadPoolBuilder::new().num_threads(config.jobs()).build()?;
    let results: Vec<(String, Result<Extracted>)> = pool.install(|| {
        jobs.par_iter()
            .map(|(job, cell)| {
                let name = layout::layout_name(&cell.name, &job.driver.pin, &job.layer, &job.legs_um);
                let (json, spice) = ladder_paths(&build, &name);
                let cleared = crate::run::remove(&json).and_then(|_| crate::run::remove(&spice));
                let outcome = cleared.and_then(|_| extract_one(&setup, job, cell, &receiver, config, &root));
                if outcome.is_err() {
                    let _ = crate::run::remove(&json);
                    let _ = crate::run::remove(&spice);
                }
                (name, outcome)
            })
            .collect()
    });

    let mut done = Vec::new();
    let mut failed = Vec::new();
    for (_, outcome) in results {
        match outcome {
            Ok(extracted) => done.push(extracted),
            Err(error) => failed.push(format!("{error:#}")),
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} layouts failed, and no ladder was written for them:\n{}", failed.len(), jobs.len(), failed.join("\n"));
    }
    let text = report(&done, config, &chosen, run_name);
    crate::run::write(&report_path, &text)?;
    for (index, set) in chosen.iter().enumerate() {
        let mut ladders = std::collections::BTreeMap::new();
        for extracted in done.iter().filter(|extracted| extracted.set == *set) {
            let name = &extracted.ladder.name;
            ladders.insert(name.clone(), hash_file(&ladder_paths(&build, name).0)?);
        }
        record::write(&record::path(&records, set), &record::WireRecord { run: run_name.to_string(), set: set.to_string(), ladders })?;
        crate::run::note_interrupt(&unrecorded(&chosen[index + 1..]));
    }
    println!("{}", report_path.display());
    Ok(())
}

fn unrecorded(sets: &[&str]) -> String {
    match sets {
        [] => String::new(),
        [set] => format!("the wire set {set} has no set record, so igrc reduce will refuse it"),
        _ => format!("the wire sets {} have no set record, so igrc reduce will refuse them", sets.join(" and ")),
    }
}

pub fn shape(legs_um: &[f64]) -> String {
    let lengths: Vec<String> = legs_um.iter().map(|length| format!("{length}")).collect();
    format!("{}{}", if legs_um.len() == 1 { "s" } else { "L" }, lengths.join("_"))
}

pub fn report(done: &[Extracted], config: &Config, sets: &[&str], run_name: &str) -> String {
    let mut versions: Vec<&str> = done.iter().map(|extracted| extracted.magic.as_str()).collect();
    versions.sort();
    versions.dedup();
    let cpu: f64 = done.iter().map(|extracted| extracted.cpu_seconds).sum();
    let pins = config.wires.drivers.len();
    let counts: Vec<String> = sets.iter().map(|set| format!("{} {set} wires", set_of(config, set).wires().len())).collect();

    let mut text = String::from("# Wires\n\n");
    text.push_str(&format!("Written by `igrc wires` (src/wire/ and magic/wire.tcl) in run {run_name}, with Magic {}.\n\n", versions.join(" and ")));
    text.push_str(&format!(
        "{} layouts were extracted, {pins} driver pins each with {}. Magic took {:.1} CPU-seconds ({:.2} CPU-minutes) in all.\n\n",
        done.len(),
        counts.join(" and "),
        cpu,
        cpu / 60.0
    ));
    text.push_str(
        "R is Magic's resistance between the two pins and C its capacitance on the nodes between them. \
         Each gives the least and the greatest value over the driver pins. \
         R per um is the resistance of the legs alone over the wire length. \
         C per um is the whole of C over the wire length, because Magic gives the ground capacitance of a net as one figure, \
         so the pads and the cells' pins weigh most on the short wires. Both per um figures are means over the driver pins.\n",
    );

    for set in sets {
        text.push_str(&format!("\n## {} set\n\n", if *set == "training" { "Training" } else { "Unseen" }));
        text.push_str("| layer | wire | R least (ohm) | R greatest (ohm) | C least (fF) | C greatest (fF) | R per um (ohm) | C per um (fF) |\n");
        text.push_str("| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |\n");
        for (layer, legs_um) in set_of(config, set).wires() {
            let found: Vec<&Ladder> = done
                .iter()
                .filter(|extracted| extracted.set == *set)
                .map(|extracted| &extracted.ladder)
                .filter(|ladder| ladder.layer == layer && ladder.legs.iter().map(|leg| leg.length_um).collect::<Vec<_>>() == legs_um)
                .collect();
            if found.is_empty() {
                continue;
            }
            let least = |values: Vec<f64>| values.iter().cloned().fold(f64::INFINITY, f64::min);
            let greatest = |values: Vec<f64>| values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
            let ohms: Vec<f64> = found.iter().map(|ladder| ladder.magic_ohm).collect();
            let farads: Vec<f64> = found.iter().map(|ladder| ladder.magic_farad * 1e15).collect();
            let count = found.len() as f64;
            let ohm_per_um = found.iter().map(|ladder| ladder.legs.iter().map(|leg| leg.ohm).sum::<f64>() / ladder.length_um()).sum::<f64>() / count;
            let farad_per_um = found.iter().map(|ladder| ladder.magic_farad * 1e15 / ladder.length_um()).sum::<f64>() / count;
            text.push_str(&format!(
                "| {layer} | {} | {} | {} | {} | {} | {} | {} |\n",
                shape(&legs_um),
                figure(least(ohms.clone())),
                figure(greatest(ohms)),
                figure(least(farads.clone())),
                figure(greatest(farads)),
                figure(ohm_per_um),
                figure(farad_per_um)
            ));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Shapes;
    use crate::wire::extracted::WireNet;
    use crate::wire::magic::Extraction;
    use std::collections::BTreeMap;

    fn pdk() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install")).join("sky130A")
    }

    fn kit_layout(cell: &str) -> CellLayout {
        let path = pdk().join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        crate::kit::lef::cell_layout(&std::fs::read_to_string(&path).unwrap(), cell, "sky130_fd_sc_hd.lef").unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("igrc-wire-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    fn setup(ladders: &Path) -> Setup {
        let pdk = pdk();
        Setup {
            template: std::fs::read_to_string(magic::TEMPLATE).unwrap(),
            kit_mag: pdk.join("libs.ref/sky130_fd_sc_hd/mag"),
            magic_rc: pdk.join("libs.tech/magic/sky130A.magicrc"),
            tech: tech::load(&pdk.join("libs.tech/magic/sky130A.tech")).unwrap(),
            sections: 20,
            ladders: ladders.to_path_buf(),
            run: "test".into(),
        }
    }

    struct Done {
        layout: Layout,
        net: WireNet,
        ladder: Ladder,
        extraction: Extraction,
    }

    // the steps of extract_one, with every intermediate kept for the checks
    fn extract(root: &Path, cell: &str, pin: &str, layer: &str, legs_um: &[f64]) -> Done {
        let setup = setup(root);
        let layout = layout::plan(&kit_layout(cell), pin, &kit_layout("sky130_fd_sc_hd__clkbuf_8"), "A", layer, legs_um).unwrap();
        let folder = root.join(&layout.name);
        std::fs::create_dir_all(&folder).unwrap();
        let script = magic::script(&setup.template, magic::TEMPLATE, &layout, &setup.kit_mag, &folder).unwrap();
        let extraction = magic::extract(&layout.name, &script, &setup.magic_rc, &folder).unwrap();
        let file = extraction.spice.display().to_string();
        let netlist = extracted::parse(&std::fs::read_to_string(&extraction.spice).unwrap(), &file).unwrap();
        let net = extracted::wire_net(&netlist, &file, layout.receiver_turned).unwrap();
        let ladder = ladder::build(&layout, &net, &setup.tech, 20).unwrap();
        Done { layout, net, ladder, extraction }
    }

    fn listing(folder: &Path) -> BTreeMap<String, (u64, std::time::SystemTime)> {
        std::fs::read_dir(folder)
            .unwrap()
            .map(|entry| {
                let entry = entry.unwrap();
                let meta = entry.metadata().unwrap();
                (entry.file_name().to_string_lossy().into(), (meta.len(), meta.modified().unwrap()))
            })
            .collect()
    }

    fn near(value: f64, expected: f64, share: f64) -> bool {
        (value - expected).abs() <= share * expected.abs()
    }

    #[test]
    fn magic_extracts_a_straight_and_an_l_wire_and_writes_nothing_under_the_kit() {
        let root = scratch("real");
        let mag = pdk().join("libs.ref/sky130_fd_sc_hd/mag");
        let before = listing(&mag);
        let tech = setup(&root).tech;

        let straight = extract(&root, "sky130_fd_sc_hd__dfrtp_4", "Q", "met1", &[300.0]);
        assert_eq!(straight.net.pieces_ohm.len(), 3);
        assert_eq!(straight.ladder.legs.len(), 1);
        assert!(near(straight.ladder.near_via_ohm, 9.3, 1e-3) && near(straight.ladder.far_via_ohm, 9.3, 1e-3), "{:?}", straight.ladder);
        assert!(near(straight.ladder.legs[0].ohm, 300.0 / 0.14 * 0.125, 5e-3), "{:?}", straight.ladder);
        assert!(straight.extraction.cpu_seconds > 0.0);
        assert_eq!(straight.extraction.version, "8.3.629");

        let turned = extract(&root, "sky130_fd_sc_hd__dfxbp_1", "Q_N", "met2", &[600.0, 200.0]);
        assert!(turned.layout.receiver_turned);
        assert_eq!(turned.net.pieces_ohm.len(), 4);
        let ladder = &turned.ladder;
        assert!(near(ladder.near_via_ohm, 9.3 + 4.5, 1e-3) && near(ladder.far_via_ohm, 9.3 + 4.5, 1e-3), "{ladder:?}");
        for (leg, length) in ladder.legs.iter().zip([600.0, 200.0]) {
            assert!(near(leg.ohm, length / 0.14 * 0.125, 5e-3), "{ladder:?}");
            let drawn = ladder::drawn_farad(&tech, "met2", length, 0.14).unwrap();
            assert!(leg.farad > drawn, "{ladder:?}");
        }

        // totals of the expanded ladder equal Magic's
        for done in [&straight, &turned] {
            let network = ladder::expand(&done.ladder).unwrap();
            assert!(near(network.total_ohm(), done.net.magic_ohm, 1e-12), "{}", done.layout.name);
            assert!(near(network.total_farad(), done.net.magic_farad, 1e-12), "{}", done.layout.name);
            assert_eq!(network.nodes.len(), 3 + 20 * done.ladder.legs.len());
        }

        assert_eq!(listing(&mag), before, "Magic wrote under {}", mag.display());
        let _ = std::fs::remove_dir_all(&root);
    }

    // Magic locks every cell file it opens for editing. In run repeat-6 a layout lost the race for a
    // lock that another layout had just taken, printed EAGAIN on stderr and failed, so the template
    // turns locking off. A lock held here makes Magic log that it found one.
    #[test]
    fn layouts_neither_take_nor_heed_the_kit_cells_locks() {
        use std::os::fd::AsRawFd;
        let root = scratch("locked");
        let cell = pdk().join("libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dfrtp_4.mag");
        let held = std::fs::File::open(&cell).unwrap();
        let lock = libc::flock { l_type: libc::F_RDLCK as i16, l_whence: libc::SEEK_SET as i16, l_start: 0, l_len: 0, l_pid: 0 };
        assert_eq!(unsafe { libc::fcntl(held.as_raw_fd(), libc::F_SETLK, &lock) }, 0);

        let done = extract(&root, "sky130_fd_sc_hd__dfrtp_4", "Q", "met1", &[70.0]);
        drop(held);
        let log = std::fs::read_to_string(root.join(&done.layout.name).join("magic.log")).unwrap();
        assert!(!log.contains("already locked"), "{log}");
        assert_eq!(done.ladder.legs.len(), 1);
        let _ = std::fs::remove_dir_all(&root);
    }

    // Magic's resistance of a leg against the sheet resistance times the squares, and its capacitance
    // against the area and perimeter values times the drawn wire, on long wires where pads and pins weigh least
    #[test]
    fn hand_calculation_of_a_straight_met1_and_met3_wire() {
        let root = scratch("hand");
        let tech = setup(&root).tech;
        for (layer, width) in [("met1", 0.14), ("met3", 0.30)] {
            let done = extract(&root, "sky130_fd_sc_hd__dfrtp_4", "Q", layer, &[1600.0]);
            let metal = tech.metal(layer).unwrap();
            let hand_ohm = metal.sheet_ohm * 1600.0 / width;
            let hand_farad = ladder::drawn_farad(&tech, layer, 1600.0, width).unwrap();
            let ladder = &done.ladder;
            assert!(near(ladder.legs[0].ohm, hand_ohm, 0.02), "{layer}: Magic {} ohm, hand {hand_ohm} ohm", ladder.legs[0].ohm);
            assert!(near(ladder.magic_farad, hand_farad, 0.02), "{layer}: Magic {} F, hand {hand_farad} F", ladder.magic_farad);
            let contacts: f64 =
                tech.metals[..=crate::wire::tech::METALS.iter().position(|name| *name == layer).unwrap()].iter().map(|metal| metal.contact_ohm).sum();
            assert!(near(ladder.near_via_ohm, contacts, 0.02), "{layer}: Magic {} ohm, contacts {contacts} ohm", ladder.near_via_ohm);
        }
        let _ = std::fs::remove_dir_all(&root);
    }

    fn straight_layout() -> Layout {
        layout::plan(&kit_layout("sky130_fd_sc_hd__dfrtp_4"), "Q", &kit_layout("sky130_fd_sc_hd__clkbuf_8"), "A", "met1", &[70.0]).unwrap()
    }

    #[test]
    fn a_layout_on_which_magic_fails_is_named() {
        let root = scratch("fails");
        let setup = setup(&root);
        let mut driver = kit_layout("sky130_fd_sc_hd__dfrtp_4");
        driver.name = "sky130_fd_sc_hd__nokit_1".into();
        let layout = layout::plan(&driver, "Q", &kit_layout("sky130_fd_sc_hd__clkbuf_8"), "A", "met1", &[70.0]).unwrap();
        let folder = root.join(&layout.name);
        std::fs::create_dir_all(&folder).unwrap();
        let script = magic::script(&setup.template, magic::TEMPLATE, &layout, &setup.kit_mag, &folder).unwrap();
        let error = magic::extract(&layout.name, &script, &setup.magic_rc, &folder).unwrap_err().to_string();
        assert!(error.starts_with("nokit_1_Q_met1_s70: Magic reports at "), "{error}");
        assert!(error.contains("Cell sky130_fd_sc_hd__nokit_1 couldn't be read"), "{error}");
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn a_crash_a_script_error_or_a_missing_output_fails_with_the_layout_name() {
        let root = scratch("broken");
        let setup = setup(&root);
        let layout = straight_layout();
        let folder = root.join(&layout.name);
        std::fs::create_dir_all(&folder).unwrap();
        let script = magic::script(&setup.template, magic::TEMPLATE, &layout, &setup.kit_mag, &folder).unwrap();

        let crashing = script.replace("extresist all\n", "extresist all\nexec kill -SEGV [pid]\n");
        let error = magic::extract(&layout.name, &crashing, &setup.magic_rc, &folder).unwrap_err().to_string();
        assert!(error.starts_with("dfrtp_4_Q_met1_s70: Magic ended on signal 11"), "{error}");

        let wrong = script.replace("extract all\n", "extract all\nnocommand\n");
        let error = magic::extract(&layout.name, &wrong, &setup.magic_rc, &folder).unwrap_err().to_string();
        assert!(error.starts_with("dfrtp_4_Q_met1_s70: Magic reports at ") && error.contains("nocommand"), "{error}");

        let silent = script.replace(&format!("ext2spice -p \"{}\"\n", folder.display()), "");
        assert_ne!(silent, script);
        let error = magic::extract(&layout.name, &silent, &setup.magic_rc, &folder).unwrap_err().to_string();
        assert_eq!(error, format!("dfrtp_4_Q_met1_s70: Magic wrote no {}", folder.join("wire.spice").display()));

        let unfinished = script.replace("puts \"igrc_done\"\n", "");
        let error = magic::extract(&layout.name, &unfinished, &setup.magic_rc, &folder).unwrap_err().to_string();
        assert!(error.starts_with("dfrtp_4_Q_met1_s70: Magic stopped before the end of "), "{error}");
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn a_missing_run_folder_fails_with_the_layout_name() {
        let root = scratch("nofolder");
        let setup = setup(&root);
        let layout = straight_layout();
        let folder = root.join("absent");
        let script = magic::script(&setup.template, magic::TEMPLATE, &layout, &setup.kit_mag, &folder).unwrap();
        let error = magic::extract(&layout.name, &script, &setup.magic_rc, &folder).unwrap_err().to_string();
        assert_eq!(error, format!("dfrtp_4_Q_met1_s70: run folder {} does not exist", folder.display()));
        assert!(!folder.exists());
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn a_script_takes_no_path_that_tcl_would_substitute() {
        let setup = setup(Path::new("build"));
        let layout = straight_layout();
        let error = magic::script(&setup.template, magic::TEMPLATE, &layout, &setup.kit_mag, Path::new("/tmp/$HOME")).unwrap_err().to_string();
        assert!(error.starts_with("/tmp/$HOME: Magic's script cannot take a path"), "{error}");
        let script = magic::script(&setup.template, magic::TEMPLATE, &layout, &setup.kit_mag, Path::new("/tmp/run")).unwrap();
        assert!(script.contains("getcell sky130_fd_sc_hd__clkbuf_8 0\n"), "{script}");
        assert!(script.contains("label $name c -$layer"));
        assert!(!script.contains("{{"));
    }

    fn small_config(build: &Path, legs_um: Vec<Vec<f64>>) -> Config {
        let mut config = Config { build: build.display().to_string(), jobs: 1, ..Config::default() };
        config.wires.drivers.truncate(1);
        config.wires.unseen.shapes = vec![Shapes { layers: vec!["met1".into()], legs_um }];
        config
    }

    #[test]
    fn a_run_writes_ladders_and_its_report_and_a_failed_layout_keeps_neither() {
        let build = scratch("run");
        let config = small_config(&build, vec![vec![70.0]]);
        kit::run(&config).unwrap();
        let out = build.join("reports");
        let unseen = vec!["unseen".to_string()];
        let folder = RunFolder::claim(&build.join("run/test")).unwrap();
        run(&config, &unseen, "test", &folder, &out).unwrap();
        let (json, spice) = ladder_paths(&build, "dlclkp_2_GCLK_met1_s70");
        let ladder: Ladder = serde_json::from_str(&std::fs::read_to_string(&json).unwrap()).unwrap();
        assert_eq!((ladder.driver.as_str(), ladder.pin.as_str(), ladder.sections), ("sky130_fd_sc_hd__dlclkp_2", "GCLK", 20));
        assert!(std::fs::read_to_string(&spice).unwrap().starts_with("* SPICE3 file created from wire.ext"));
        assert!(build.join("run/test/wires/dlclkp_2_GCLK_met1_s70/wire.res.ext").is_file());
        let text = std::fs::read_to_string(out.join("wires.md")).unwrap();
        assert!(text.contains("in run test, with Magic 8.3.629") && text.contains("| met1 | s70 |"), "{text}");

        // a length off Magic's grid passes the configuration but not the layout
        let failing = small_config(&build, vec![vec![100.0021]]);
        let (stale_json, stale_spice) = ladder_paths(&build, "dlclkp_2_GCLK_met1_s100.0021");
        for path in [&stale_json, &stale_spice] {
            std::fs::write(path, "left by an earlier run").unwrap();
        }
        let error = format!("{:#}", run(&failing, &unseen, "test", &folder, &out).unwrap_err());
        assert!(
            error.contains("1 of 1 layouts failed")
                && error.contains("dlclkp_2_GCLK_met1_s100.0021: leg = 100.0021 um is not on Magic's 0.005 um grid"),
            "{error}"
        );
        assert!(!stale_json.exists() && !stale_spice.exists() && !out.join("wires.md").exists());
        assert!(json.exists(), "a ladder of another layout is kept");
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn sets_are_named_and_taken_once() {
        assert_eq!(sets(&[]).unwrap(), ["training", "unseen"]);
        assert_eq!(sets(&["unseen".into(), "unseen".into()]).unwrap(), ["unseen"]);
        let error = sets(&["validation".into()]).unwrap_err().to_string();
        assert_eq!(error, "--set validation: a wire set is training or unseen");
    }

    #[test]
    fn report_gives_least_and_greatest_over_the_drivers() {
        let mut config = Config::default();
        config.wires.drivers.truncate(2);
        config.wires.unseen.shapes = vec![Shapes { layers: vec!["met2".into()], legs_um: vec![vec![300.0]] }];
        let ladder = |driver: &str, ohm: f64, farad: f64| Ladder {
            name: format!("{driver}_GCLK_met2_s300"),
            driver: format!("sky130_fd_sc_hd__{driver}"),
            pin: "GCLK".into(),
            layer: "met2".into(),
            legs: vec![ladder::Leg { length_um: 300.0, ohm: ohm - 20.0, farad }],
            near_via_ohm: 10.0,
            far_via_ohm: 10.0,
            near_farad: 0.0,
            far_farad: 0.0,
            sections: 20,
            magic_ohm: ohm,
            magic_farad: farad,
        };
        for order in [[0, 1], [1, 0]] {
            let found = [ladder("dlclkp_2", 300.0, 30e-15), ladder("sdlclkp_4", 290.0, 33e-15)];
            let done: Vec<Extracted> = order
                .iter()
                .map(|index| Extracted { set: "unseen".into(), ladder: found[*index].clone(), cpu_seconds: 0.5, magic: "8.3.629".into() })
                .collect();
            let text = report(&done, &config, &["unseen"], "ci-1");
            assert!(text.contains("2 layouts were extracted, 2 driver pins each with 1 unseen wires. Magic took 1.0 CPU-seconds"), "{text}");
            assert!(text.contains("| met2 | s300 | 290.0 | 300.0 | 30.00 | 33.00 | 0.9167 | 0.1050 |"), "{text}");
            assert!(!text.contains("Training"));
        }
    }
}
