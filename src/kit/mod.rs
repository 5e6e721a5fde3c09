pub mod header;
pub mod lef;
pub mod netlist;
pub mod record;

use crate::config::Config;
use crate::model::{Header, KitCell};
use anyhow::{bail, Context, Result};
use serde::de::DeserializeOwned;
use std::path::{Path, PathBuf};

use header::{find_corner_liberty, read_header};
use lef::{cell_area, cell_layout, CellLayout};
use netlist::extract_subckt;
pub use record::verify;
use record::{hash_bytes, hash_file, made_for, model_files, remove_record, write_record, Hashed, Record};

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))
}

fn write_hashed(kit: &Path, path: &Path, text: &str, written: &mut Vec<Hashed>) -> Result<()> {
    crate::run::write(path, text)?;
    let relative = path.strip_prefix(kit).with_context(|| format!("{}: outside {}", path.display(), kit.display()))?;
    written.push(Hashed { path: relative.display().to_string(), sha256: hash_bytes(text.as_bytes()) });
    Ok(())
}

fn load<T: DeserializeOwned>(path: &Path) -> Result<T> {
    let text = read(path)?;
    serde_json::from_str(&text).with_context(|| format!("{}: not a valid kit record", path.display()))
}

fn has_section(models: &str, process: &str) -> bool {
    models.lines().any(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        matches!(words.as_slice(), [keyword, name] if keyword.eq_ignore_ascii_case(".lib") && *name == process)
    })
}

fn kit_dir(build: &Path) -> PathBuf {
    build.join("kit")
}

pub fn run(config: &Config) -> Result<()> {
    let models_path = config.kit_path(&config.models)?;
    let liberty_dir = config.kit_path(&config.kit_liberty_dir)?;
    let spice_path = config.kit_path(&config.kit_spice)?;
    let lef_path = config.kit_path(&config.kit_lef)?;
    let models = read(&models_path)?;
    let kit = kit_dir(&config.build_dir());

    // gather everything before writing
    let processes: Vec<String> = config.corners.iter().map(|corner| corner.process.clone()).collect();
    let mut sources = model_files(&models_path, &processes)?;
    let mut corners = Vec::new();
    for corner in &config.corners {
        if !has_section(&models, &corner.process) {
            bail!("{}: no .lib {} section for corner {}", models_path.display(), corner.process, corner.name);
        }
        let liberty = find_corner_liberty(&liberty_dir, corner)?;
        let header = read_header(&liberty)?;
        sources.push(liberty);
        let deck = format!(".lib \"{}\" {}\n", models_path.display(), corner.process);
        corners.push((corner.name.clone(), header, deck));
    }

    let spice = read(&spice_path)?;
    let lef = read(&lef_path)?;
    let mut cells = Vec::new();
    for name in &config.kit_cells() {
        let subckt = extract_subckt(&spice, name, &spice_path.display().to_string())?;
        let area_um2 = cell_area(&lef, name, &lef_path.display().to_string())?;
        let layout = cell_layout(&lef, name, &lef_path.display().to_string())?;
        let netlist = kit.join("cells").join(format!("{name}.sp"));
        let cell = KitCell { name: name.clone(), ports: subckt.ports, area_um2, netlist: netlist.display().to_string() };
        cells.push((cell, subckt.text, layout));
    }

    // Magic reads the layouts of the wire cells straight from the kit, so they and its setup are sources too
    let mag = config.kit_path(&config.wires.kit_mag)?;
    let wire_cells = config.wires.drivers.iter().chain([&config.wires.receiver]);
    sources.extend(wire_cells.map(|driver| mag.join(format!("{}.mag", driver.cell))));
    sources.push(config.kit_path(&config.wires.magic_rc)?);
    sources.push(config.kit_path(&config.wires.magic_tech)?);
    sources.push(spice_path);
    sources.push(lef_path);
    let mut sources: Vec<PathBuf> = sources.iter().map(|path| record::normal(path)).collect();
    sources.sort();
    sources.dedup();
    let sources = sources.iter().map(|path| Ok(Hashed { path: path.display().to_string(), sha256: hash_file(path)? })).collect::<Result<Vec<_>>>()?;

    // the record goes first and comes back last, so an interrupted step leaves none
    remove_record(&kit)?;
    let mut written = Vec::new();
    for (name, header, deck) in &corners {
        write_hashed(&kit, &kit.join(name).join("header.json"), &serde_json::to_string_pretty(header)?, &mut written)?;
        write_hashed(&kit, &kit.join(name).join("models.spice"), deck, &mut written)?;
    }
    for (cell, text, layout) in &cells {
        write_hashed(&kit, Path::new(&cell.netlist), text, &mut written)?;
        let json = serde_json::to_string_pretty(cell)?;
        write_hashed(&kit, &kit.join("cells").join(format!("{}.json", cell.name)), &json, &mut written)?;
        let json = serde_json::to_string_pretty(layout)?;
        write_hashed(&kit, &kit.join("cells").join(format!("{}.layout.json", cell.name)), &json, &mut written)?;
    }
    write_record(&kit, &Record { made_for: made_for(config)?, sources, written })
}

pub fn load_header(build: &Path, corner: &str) -> Result<Header> {
    load(&kit_dir(build).join(corner).join("header.json"))
}

pub fn load_cell(build: &Path, cell: &str) -> Result<KitCell> {
    load(&kit_dir(build).join("cells").join(format!("{cell}.json")))
}

pub fn load_layout(build: &Path, cell: &str) -> Result<CellLayout> {
    load(&kit_dir(build).join("cells").join(format!("{cell}.layout.json")))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("igrc_kit_{}_{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        dir
    }

    fn config(build: &Path) -> Config {
        assert!(std::env::var("PDK_ROOT").is_ok(), "PDK_ROOT must point at the PDK install");
        Config { build: build.display().to_string(), ..Config::default() }
    }

    #[test]
    fn writes_and_loads_kit() {
        let build = scratch("run");
        let config = config(&build);
        run(&config).unwrap();

        let header = load_header(&build, "ss").unwrap();
        assert_eq!(header.library, "sky130_fd_sc_hd__ss_100C_1v60");
        let deck = std::fs::read_to_string(build.join("kit/ff/models.spice")).unwrap();
        let models = config.kit_path(&config.models).unwrap();
        assert_eq!(deck, format!(".lib \"{}\" ff\n", models.display()));

        let cell = load_cell(&build, "sky130_fd_sc_hd__clkbuf_8").unwrap();
        assert_eq!(cell.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
        assert!((cell.area_um2 - 13.7632).abs() < 1e-9);
        let netlist = std::fs::read_to_string(&cell.netlist).unwrap();
        let fixture = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/cells.spice"));
        assert!(fixture.unwrap().contains(&netlist));

        let flop = load_cell(&build, "sky130_fd_sc_hd__dfrtp_4").unwrap();
        assert_eq!(flop.ports, ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]);
        let layout = load_layout(&build, "sky130_fd_sc_hd__dfrtp_4").unwrap();
        assert!(layout.pins["Q"].contains(&lef::Rect { x0: 10.03, y0: 0.905, x1: 10.44, y1: 1.455 }));
        std::fs::remove_dir_all(&build).unwrap();
    }

    // the wire drivers need not be characterised, but their netlists and pins must be in the kit
    #[test]
    fn wire_drivers_join_the_kit_without_joining_the_characterised_cells() {
        let build = scratch("drivers");
        let config = config(&build);
        run(&config).unwrap();
        for driver in &config.wires.drivers {
            let cell = load_cell(&build, &driver.cell).unwrap();
            assert!(cell.ports.contains(&driver.pin), "{} has no {}", driver.cell, driver.pin);
            assert!(std::fs::read_to_string(&cell.netlist).unwrap().starts_with(&format!(".subckt {} ", driver.cell)));
            let layout = load_layout(&build, &driver.cell).unwrap();
            assert!(!layout.pins[&driver.pin].is_empty(), "{} {} has no li1 rectangle", driver.cell, driver.pin);
        }
        assert_eq!(config.cells.len(), 11);
        assert_eq!(config.kit_cells(), config.cells);
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn unknown_wire_driver_is_named() {
        let build = scratch("nodriver");
        let mut config = config(&build);
        config.wires.drivers[0].cell = "sky130_fd_sc_hd__nokit_1".into();
        let error = run(&config).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__nokit_1"), "{error}");
        assert!(!build.exists());
    }

    #[test]
    fn unknown_cell_is_named() {
        let build = scratch("nokit");
        let mut config = config(&build);
        config.cells = vec!["sky130_fd_sc_hd__nokit_1".into()];
        let error = run(&config).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__nokit_1"), "{error}");
        assert!(!build.exists());
    }

    #[test]
    fn missing_kit_file_is_named() {
        let build = scratch("missing");
        let mut config = config(&build);
        config.kit_lef = "{pdk}/libs.ref/sky130_fd_sc_hd/lef/nokit.lef".into();
        let error = run(&config).unwrap_err().to_string();
        assert!(error.contains("nokit.lef: cannot read"), "{error}");
    }

    #[test]
    fn model_sections() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/models_tt.lib.spice");
        let models = std::fs::read_to_string(path).unwrap();
        assert!(has_section(&models, "tt"));
        assert!(!has_section(&models, "ss"));
    }

    #[test]
    fn bad_records_are_named() {
        let build = scratch("records");
        let error = load_header(&build, "tt").unwrap_err().to_string();
        assert!(error.contains("kit/tt/header.json: cannot read"), "{error}");

        crate::run::write(&build.join("kit/cells/sky130_fd_sc_hd__clkbuf_8.json"), "{ \"name\": ").unwrap();
        let error = load_cell(&build, "sky130_fd_sc_hd__clkbuf_8").unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__clkbuf_8.json"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
    }
}
