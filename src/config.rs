use crate::characterise::grid::geometric;
use crate::model::Corner;
use crate::wire::layout::{leg_steps, GRID_UM, MAX_LEG_UM};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const DEFAULTS: &str = "built-in defaults";

pub const JOBS_HELP: &str = "workers, 0 for one per core (jobs of the configuration when left out)";

// no decade holds more than 9000 values of four significant digits, which bounds the grid built to test a count
fn collapses(first: f64, last: f64, count: usize) -> bool {
    let decades = (last / first).log10().ceil() + 1.0;
    count as f64 > 9000.0 * decades || geometric(first, last, count).is_err()
}

#[derive(Default)]
struct Rules {
    problems: Vec<String>,
}

impl Rules {
    fn check(&mut self, broken: bool, message: impl FnOnce() -> String) {
        if broken {
            self.problems.push(message());
        }
    }

    fn count(&mut self, key: &str, value: usize, least: usize) {
        self.check(value < least, || format!("{key} = {value} must be {least} or more, as the grid needs {least} points"));
    }

    fn positive(&mut self, key: &str, value: f64, unit: &str) {
        self.check(!(value.is_finite() && value > 0.0), || format!("{key} = {value} {unit} must be positive and finite"));
    }

    fn above(&mut self, (key, value): (&str, f64), (lower_key, lower): (&str, f64), unit: &str) {
        self.check(!(value.is_finite() && value > lower), || format!("{key} = {value} {unit} must be finite and above {lower_key} = {lower} {unit}"));
    }

    fn percentage(&mut self, key: &str, value: f64, most: f64) {
        self.check(!(value > 0.0 && value <= most), || format!("{key} = {value} % must be above 0 % and at most {most} %"));
    }

    fn percentage_below(&mut self, key: &str, value: f64, limit: f64) {
        self.check(!(value > 0.0 && value < limit), || format!("{key} = {value} % must be above 0 % and below {limit} %"));
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub pdk_root: String,
    pub kit_liberty_dir: String,
    pub kit_spice: String,
    pub kit_lef: String,
    pub models: String,
    pub build: String,
    pub lib_out: String,
    pub jobs: usize,
    pub corners: Vec<Corner>,
    pub cells: Vec<String>,
    pub grid: Grid,
    pub check: CheckBounds,
    pub wires: Wires,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub slews: usize,
    pub slew_min_ns: f64,
    pub slew_max_ns: f64,
    pub loads: usize,
    pub load_min_ff: f64,
    pub max_output_slew_ns: f64,
    pub search_load_max_ff: f64,
    pub search_steps: usize,
    // per cell, at the ratio of the default search
    #[serde(default)]
    pub search_steps_of: BTreeMap<String, usize>,
    pub search_wait_slews: f64,
    pub end_slew_pct: f64,
    pub capacitance_slew_ns: f64,
    pub side_slew_ns: f64,
    pub settle_ns: f64,
    pub between_pct: f64,
    pub between_ps: f64,
    pub between_loads: usize,
    pub refinements: usize,
    pub constraint_slews: usize,
    pub constraint_resolution_ps: f64,
    pub constraint_range_ns: f64,
    pub degradation_pct: f64,
    pub glitch_pct: f64,
    pub leakage_settle_ns: f64,
    pub leakage_window_ns: f64,
    pub leakage_level_pct: f64,
    pub input_swing_pct: f64,
}

// igrc check bounds
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckBounds {
    pub capacitance_pct: f64,
    pub leakage_pct: f64,
    pub energy_pct: f64,
    pub report_power_pct: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub cell: String,
    pub pin: String,
}

// one leg is a straight wire and two legs an L, lengths in um from the driver
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Shapes {
    pub layers: Vec<String>,
    pub legs_um: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct WireSet {
    pub loads_ff: Vec<f64>,
    pub shapes: Vec<Shapes>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wires {
    pub kit_mag: String,
    pub magic_rc: String,
    pub magic_tech: String,
    pub receiver: Driver,
    pub drivers: Vec<Driver>,
    pub sections: usize,
    pub training: WireSet,
    pub unseen: WireSet,
}

pub const WIRE_LAYERS: [&str; 4] = ["met1", "met2", "met3", "met4"];

impl WireSet {
    // every wire of the set once, as a layer and its legs
    pub fn wires(&self) -> Vec<(String, Vec<f64>)> {
        let mut wires = Vec::new();
        for shapes in &self.shapes {
            for legs in &shapes.legs_um {
                for layer in &shapes.layers {
                    wires.push((layer.clone(), legs.clone()));
                }
            }
        }
        wires
    }
}

impl Default for Config {
    fn default() -> Self {
        let corner = |name: &str, vdd: f64, temp: f64| Corner { name: name.into(), process: name.into(), vdd, temp };
        Config {
            pdk_root: "$PDK_ROOT/sky130A".into(),
            kit_liberty_dir: "{pdk}/libs.ref/sky130_fd_sc_hd/lib".into(),
            kit_spice: "{pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice".into(),
            kit_lef: "{pdk}/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef".into(),
            models: "{pdk}/libs.tech/combined/sky130.lib.spice".into(),
            build: "build".into(),
            lib_out: "lib".into(),
            jobs: 0,
            corners: vec![corner("tt", 1.8, 25.0), corner("ss", 1.6, 100.0), corner("ff", 1.95, -40.0)],
            cells: ["dlclkp_2", "sdlclkp_4", "dfxtp_1", "dfrtp_4", "dlxtp_1", "dfxbp_1", "clkbuf_1", "clkbuf_2", "clkbuf_4", "clkbuf_8", "clkbuf_16"]
                .map(|cell| format!("sky130_fd_sc_hd__{cell}"))
                .to_vec(),
            grid: Grid {
                slews: 8,
                slew_min_ns: 0.005,
                slew_max_ns: 1.5,
                loads: 8,
                load_min_ff: 0.5,
                max_output_slew_ns: 1.5,
                search_load_max_ff: 4096.0,
                search_steps: 14,
                // the weak cells would not finish an edge into 4 pF within the search slot, and clkbuf_16 stays under 1.5 ns at ff
                search_steps_of: [("dfxtp_1", 11), ("dlxtp_1", 11), ("dfxbp_1", 11), ("clkbuf_1", 11), ("clkbuf_16", 15)]
                    .map(|(cell, load)| (format!("sky130_fd_sc_hd__{cell}"), load))
                    .into_iter()
                    .collect(),
                search_wait_slews: 32.0,
                end_slew_pct: 5.0,
                capacitance_slew_ns: 0.1,
                side_slew_ns: 0.05,
                settle_ns: 6.0,
                between_pct: 5.0,
                between_ps: 2.0,
                between_loads: 3,
                refinements: 2,
                constraint_slews: 3,
                constraint_resolution_ps: 1.0,
                constraint_range_ns: 3.0,
                degradation_pct: 10.0,
                glitch_pct: 10.0,
                leakage_settle_ns: 1.0e7,
                leakage_window_ns: 1.0e6,
                leakage_level_pct: 10.0,
                input_swing_pct: 10.0,
            },
            check: CheckBounds { capacitance_pct: 25.0, leakage_pct: 2.0, energy_pct: 2.0, report_power_pct: 25.0 },
            wires: Wires::default(),
        }
    }
}

impl Default for Wires {
    fn default() -> Self {
        let driver = |cell: &str, pin: &str| Driver { cell: format!("sky130_fd_sc_hd__{cell}"), pin: pin.into() };
        let layers = |names: &[&str]| names.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        let straight = |lengths: &[f64]| lengths.iter().map(|length| vec![*length]).collect::<Vec<_>>();
        let every = layers(&WIRE_LAYERS);
        let mut unseen = straight(&[70.0, 300.0, 1200.0]);
        unseen.extend([vec![150.0, 450.0], vec![600.0, 200.0]]);
        Wires {
            kit_mag: "{pdk}/libs.ref/sky130_fd_sc_hd/mag".into(),
            magic_rc: "{pdk}/libs.tech/magic/sky130A.magicrc".into(),
            magic_tech: "{pdk}/libs.tech/magic/sky130A.tech".into(),
            receiver: driver("clkbuf_8", "A"),
            drivers: vec![
                driver("dlclkp_2", "GCLK"),
                driver("sdlclkp_4", "GCLK"),
                driver("dfxtp_1", "Q"),
                driver("dfrtp_4", "Q"),
                driver("dlxtp_1", "Q"),
                driver("dfxbp_1", "Q"),
                driver("dfxbp_1", "Q_N"),
                driver("clkbuf_8", "X"),
            ],
            sections: 20,
            training: WireSet {
                loads_ff: vec![0.0, 10.0, 50.0],
                shapes: vec![Shapes { layers: every.clone(), legs_um: straight(&[25.0, 50.0, 100.0, 200.0, 400.0, 800.0, 1600.0]) }],
            },
            unseen: WireSet {
                loads_ff: vec![5.0, 25.0],
                shapes: vec![Shapes { layers: every, legs_um: unseen }, Shapes { layers: layers(&["met1", "met2"]), legs_um: straight(&[2400.0]) }],
            },
        }
    }
}

impl Wires {
    fn problems(&self, rules: &mut Rules) {
        for (key, value) in [("wires.kit_mag", &self.kit_mag), ("wires.magic_rc", &self.magic_rc), ("wires.magic_tech", &self.magic_tech)] {
            rules.check(value.trim().is_empty(), || format!("{key} is empty"));
        }
        let mut pins = vec![("wires.receiver".to_string(), &self.receiver)];
        rules.check(self.drivers.is_empty(), || "wires.drivers is empty, so there is no wire to lay out".into());
        pins.extend(self.drivers.iter().enumerate().map(|(index, driver)| (format!("wires.drivers[{index}]"), driver)));
        for (key, driver) in &pins {
            rules.check(driver.cell.trim().is_empty(), || format!("{key}.cell is empty"));
            rules.check(driver.pin.trim().is_empty(), || format!("{key}.pin is empty"));
        }
        for (index, driver) in self.drivers.iter().enumerate() {
            let first = self.drivers.iter().position(|other| other == driver);
            rules.check(first != Some(index), || {
                format!("wires.drivers[{index}] = {} {} repeats wires.drivers[{}]", driver.cell, driver.pin, first.unwrap_or(index))
            });
        }
        rules.check(self.sections < 1, || format!("wires.sections = {} must be 1 or more", self.sections));

        for (name, set) in [("training", &self.training), ("unseen", &self.unseen)] {
            let key = format!("wires.{name}");
            rules.check(set.loads_ff.is_empty(), || format!("{key}.loads_ff is empty"));
            for (index, load) in set.loads_ff.iter().enumerate() {
                rules.check(!(load.is_finite() && *load >= 0.0), || format!("{key}.loads_ff[{index}] = {load} fF must be finite and 0 or more"));
                let first = set.loads_ff.iter().position(|other| other == load);
                rules.check(first != Some(index), || {
                    format!("{key}.loads_ff[{index}] = {load} fF repeats {key}.loads_ff[{}]", first.unwrap_or(index))
                });
            }
            rules.check(set.shapes.is_empty(), || format!("{key}.shapes is empty"));
            for (index, shapes) in set.shapes.iter().enumerate() {
                let key = format!("{key}.shapes[{index}]");
                rules.check(shapes.layers.is_empty(), || format!("{key}.layers is empty"));
                for layer in &shapes.layers {
                    rules.check(!WIRE_LAYERS.contains(&layer.as_str()), || {
                        format!("{key}.layers holds {layer}, which is not one of {}", WIRE_LAYERS.join(", "))
                    });
                }
                rules.check(shapes.legs_um.is_empty(), || format!("{key}.legs_um is empty"));
                for (leg_index, legs) in shapes.legs_um.iter().enumerate() {
                    let key = format!("{key}.legs_um[{leg_index}]");
                    rules
                        .check(!(1..=2).contains(&legs.len()), || format!("{key} has {} legs, and a wire has one (straight) or two (L)", legs.len()));
                    for length in legs {
                        let long_enough = length.is_finite() && *length >= MIN_LEG_UM;
                        let drawable = long_enough && *length <= MAX_LEG_UM;
                        rules.check(!long_enough, || format!("{key} holds {length} um, and a leg must be finite and {MIN_LEG_UM} um or more"));
                        rules.check(long_enough && !drawable, || {
                            format!("{key} holds {length} um, and a leg must be {MAX_LEG_UM} um or less for Magic to draw it")
                        });
                        rules.check(drawable && leg_steps(*length).is_none(), || {
                            format!("{key} holds {length} um, which is not on the {GRID_UM} um layout grid")
                        });
                    }
                }
            }
            let wires = drawn(set);
            for (index, wire) in wires.iter().enumerate() {
                let first = wires.iter().position(|other| other.same(wire));
                rules.check(first != Some(index), || format!("{key} holds the {} wire {:?} um twice", wire.layer, wire.legs_um));
            }
        }

        // the unseen set must stay unseen
        let training = drawn(&self.training);
        for wire in drawn(&self.unseen) {
            rules.check(training.iter().any(|other| other.same(&wire)), || {
                format!("wires.unseen holds the {} wire {:?} um of wires.training", wire.layer, wire.legs_um)
            });
        }
    }
}

struct Drawn {
    layer: String,
    legs_um: Vec<f64>,
    steps: Vec<i64>,
}

impl Drawn {
    fn same(&self, other: &Drawn) -> bool {
        self.layer == other.layer && self.steps == other.steps
    }
}

// the wires of a set whose legs are all on the layout grid, so that wires compare as they are drawn
fn drawn(set: &WireSet) -> Vec<Drawn> {
    let mut found = Vec::new();
    for (layer, legs_um) in set.wires() {
        if let Some(steps) = legs_um.iter().map(|length| leg_steps(*length)).collect() {
            found.push(Drawn { layer, legs_um, steps });
        }
    }
    found
}

// a leg must clear the cell it leaves
pub const MIN_LEG_UM: f64 = 10.0;

// bisection steps of a constraint search over span at the given resolution
pub fn steps_for(span: f64, resolution: f64) -> Result<u32> {
    if !(span > 0.0 && resolution > 0.0 && span.is_finite()) {
        bail!("a search over {span:e} s at a resolution of {resolution:e} s has no steps");
    }
    let mut steps = 0;
    while span / (1u64 << steps) as f64 > resolution * (1.0 + 1e-9) {
        steps += 1;
        if steps > 40 {
            bail!("a search over {span:e} s at a resolution of {resolution:e} s needs more than 40 steps");
        }
    }
    Ok(steps)
}

impl Config {
    pub fn load(path: Option<&Path>) -> Result<Config> {
        let Some(path) = path else {
            let config = Config::default();
            config.validate(DEFAULTS)?;
            return Ok(config);
        };
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        Config::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<Config> {
        let config: Config = toml::from_str(text).map_err(|error| anyhow::anyhow!("{source}: {error}"))?;
        config.validate(source)?;
        Ok(config)
    }

    pub fn validate(&self, source: &str) -> Result<()> {
        let problems = self.problems();
        if !problems.is_empty() {
            let lines: Vec<String> = problems.iter().map(|problem| format!("{source}: {problem}")).collect();
            bail!("{}", lines.join("\n"));
        }
        Ok(())
    }

    fn problems(&self) -> Vec<String> {
        let mut rules = Rules::default();
        for (key, value) in [
            ("pdk_root", &self.pdk_root),
            ("kit_liberty_dir", &self.kit_liberty_dir),
            ("kit_spice", &self.kit_spice),
            ("kit_lef", &self.kit_lef),
            ("models", &self.models),
            ("build", &self.build),
            ("lib_out", &self.lib_out),
        ] {
            rules.check(value.trim().is_empty(), || format!("{key} is empty"));
        }

        rules.check(self.corners.is_empty(), || "corners is empty, so there is nothing to characterise".into());
        for (index, corner) in self.corners.iter().enumerate() {
            let key = format!("corners[{index}]");
            rules.check(corner.name.trim().is_empty(), || format!("{key}.name is empty"));
            rules.check(corner.process.trim().is_empty(), || format!("{key}.process is empty"));
            rules.positive(&format!("{key}.vdd"), corner.vdd, "V");
            rules.check(!corner.temp.is_finite(), || format!("{key}.temp = {} C must be finite", corner.temp));
            let first = self.corners.iter().position(|other| other.name == corner.name);
            rules.check(first != Some(index), || format!("{key}.name = \"{}\" repeats corners[{}].name", corner.name, first.unwrap_or(index)));
        }
        rules.check(self.cells.is_empty(), || "cells is empty, so there is nothing to characterise".into());
        for (index, cell) in self.cells.iter().enumerate() {
            rules.check(cell.trim().is_empty(), || format!("cells[{index}] is empty"));
            let first = self.cells.iter().position(|other| other == cell);
            rules.check(first != Some(index), || format!("cells[{index}] = \"{cell}\" repeats cells[{}]", first.unwrap_or(index)));
        }

        self.wires.problems(&mut rules);

        let grid = &self.grid;
        rules.count("grid.slews", grid.slews, 2);
        rules.positive("grid.slew_min_ns", grid.slew_min_ns, "ns");
        rules.above(("grid.slew_max_ns", grid.slew_max_ns), ("grid.slew_min_ns", grid.slew_min_ns), "ns");
        rules.count("grid.loads", grid.loads, 2);
        rules.positive("grid.load_min_ff", grid.load_min_ff, "fF");
        rules.positive("grid.max_output_slew_ns", grid.max_output_slew_ns, "ns");
        rules.above(("grid.search_load_max_ff", grid.search_load_max_ff), ("grid.load_min_ff", grid.load_min_ff), "fF");
        rules.count("grid.search_steps", grid.search_steps, 2);
        rules.positive("grid.search_wait_slews", grid.search_wait_slews, "output slews");
        rules.percentage("grid.end_slew_pct", grid.end_slew_pct, 100.0);
        rules.positive("grid.capacitance_slew_ns", grid.capacitance_slew_ns, "ns");
        rules.positive("grid.side_slew_ns", grid.side_slew_ns, "ns");
        rules.positive("grid.settle_ns", grid.settle_ns, "ns");
        rules.percentage("grid.between_pct", grid.between_pct, 100.0);
        rules.positive("grid.between_ps", grid.between_ps, "ps");

        // a count below 2 makes the pick return every midpoint
        let midpoints = grid.loads.saturating_sub(1);
        rules.check(grid.between_loads > midpoints || (grid.between_loads < 2 && grid.between_loads != midpoints), || {
            format!(
                "grid.between_loads = {} must lie from 2 up to the {midpoints} load midpoints of grid.loads = {}, or be 1 where grid.loads is 2",
                grid.between_loads, grid.loads
            )
        });
        rules.count("grid.constraint_slews", grid.constraint_slews, 2);
        rules.positive("grid.constraint_resolution_ps", grid.constraint_resolution_ps, "ps");
        rules.positive("grid.constraint_range_ns", grid.constraint_range_ns, "ns");
        rules.percentage("grid.degradation_pct", grid.degradation_pct, 100.0);
        rules.percentage_below("grid.glitch_pct", grid.glitch_pct, 50.0);
        rules.positive("grid.leakage_settle_ns", grid.leakage_settle_ns, "ns");
        rules.positive("grid.leakage_window_ns", grid.leakage_window_ns, "ns");
        rules.percentage_below("grid.leakage_level_pct", grid.leakage_level_pct, 50.0);
        rules.percentage_below("grid.input_swing_pct", grid.input_swing_pct, 50.0);
        rules.percentage("check.capacitance_pct", self.check.capacitance_pct, 100.0);
        rules.percentage("check.leakage_pct", self.check.leakage_pct, 100.0);
        rules.percentage("check.energy_pct", self.check.energy_pct, 100.0);
        rules.percentage("check.report_power_pct", self.check.report_power_pct, 100.0);
        if !rules.problems.is_empty() {
            return rules.problems;
        }

        // grids that rounding to four digits would collapse, and searches too fine to bisect
        for (key, count, first, last, unit, scale) in [
            ("grid.slews", grid.slews, grid.slew_min_ns, grid.slew_max_ns, "ns", 1e-9),
            ("grid.constraint_slews", grid.constraint_slews, grid.slew_min_ns, grid.slew_max_ns, "ns", 1e-9),
            ("grid.search_steps", grid.search_steps, grid.load_min_ff, grid.search_load_max_ff, "fF", 1e-15),
        ] {
            rules.check(collapses(first * scale, last * scale, count), || {
                format!("{key} = {count} repeats a value after rounding to four digits between {first} {unit} and {last} {unit}")
            });
        }
        for (cell, steps) in &grid.search_steps_of {
            rules.count(&format!("grid.search_steps_of.{cell}"), *steps, 2);
        }
        let span = 2.0 * grid.constraint_range_ns * 1e-9;
        rules.check(steps_for(span, grid.constraint_resolution_ps * 1e-12).is_err(), || {
            format!(
                "grid.constraint_resolution_ps = {} ps needs more than 40 halvings of twice grid.constraint_range_ns = {} ns",
                grid.constraint_resolution_ps, grid.constraint_range_ns
            )
        });
        rules.problems
    }

    pub fn pdk(&self) -> Result<PathBuf> {
        let mut text = self.pdk_root.clone();
        if text.contains("$PDK_ROOT") {
            let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
            text = text.replace("$PDK_ROOT", &root);
        }
        Ok(PathBuf::from(text))
    }

    pub fn kit_path(&self, pattern: &str) -> Result<PathBuf> {
        Ok(PathBuf::from(pattern.replace("{pdk}", &self.pdk()?.to_string_lossy())))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        match self.corners.iter().find(|corner| corner.name == name) {
            Some(corner) => Ok(corner),
            None => {
                let names: Vec<&str> = self.corners.iter().map(|corner| corner.name.as_str()).collect();
                bail!("unknown corner {name} (the configuration has {})", names.join(", "))
            }
        }
    }

    pub fn cell(&self, name: &str) -> Result<()> {
        if !self.cells.iter().any(|cell| cell == name) {
            bail!("unknown cell {name} (the configuration has {})", self.cells.join(", "));
        }
        Ok(())
    }

    // the cells of the wire drivers, each once
    pub fn driver_cells(&self) -> Vec<&str> {
        let mut cells: Vec<&str> = Vec::new();
        for driver in &self.wires.drivers {
            if !cells.contains(&driver.cell.as_str()) {
                cells.push(&driver.cell);
            }
        }
        cells
    }

    pub fn driver_cell(&self, name: &str) -> Result<()> {
        let cells = self.driver_cells();
        if !cells.contains(&name) {
            bail!("--cell {name}: not a wire driver of the configuration ({})", cells.join(", "));
        }
        Ok(())
    }

    pub fn build_dir(&self) -> PathBuf {
        PathBuf::from(&self.build)
    }

    // the characterised cells, then the wire drivers and the receiver, each once
    pub fn kit_cells(&self) -> Vec<String> {
        let mut cells = self.cells.clone();
        for driver in self.wires.drivers.iter().chain([&self.wires.receiver]) {
            if !cells.contains(&driver.cell) {
                cells.push(driver.cell.clone());
            }
        }
        cells
    }

    // the load search of one cell, which keeps the ratio of the default search and may stop short of it or run past it
    pub fn search_loads(&self, cell: &str) -> Result<Vec<f64>> {
        let grid = &self.grid;
        let (first, last) = (grid.load_min_ff * 1e-15, grid.search_load_max_ff * 1e-15);
        let Some(&steps) = grid.search_steps_of.get(cell) else { return geometric(first, last, grid.search_steps) };
        let ratio = (last / first).powf(1.0 / (grid.search_steps - 1) as f64);
        geometric(first, first * ratio.powi(steps as i32 - 1), steps)
    }

    pub fn jobs(&self) -> usize {
        if self.jobs > 0 {
            self.jobs
        } else {
            std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/config").join(name)
    }

    fn refusal(path: &Path) -> String {
        format!("{:#}", Config::load(Some(path)).unwrap_err())
    }

    // the defaults file with some keys set anew, written where the error can name it
    fn edited(name: &str, edits: &[(&str, &str)]) -> PathBuf {
        let edits: Vec<(String, String)> = edits
            .iter()
            .map(|(key, value)| {
                let text = std::fs::read_to_string(case("defaults.toml")).unwrap();
                let start = text.find(&format!("\n{key} = ")).unwrap_or_else(|| panic!("no key {key}"));
                let end = start + 1 + text[start + 1..].find('\n').unwrap();
                (text[start..end].to_string(), format!("\n{key} = {value}"))
            })
            .collect();
        let pairs: Vec<(&str, &str)> = edits.iter().map(|(from, to)| (from.as_str(), to.as_str())).collect();
        replaced(name, &pairs)
    }

    fn passes(name: &str, edits: &[(&str, &str)]) {
        let path = edited(name, edits);
        if let Err(error) = Config::load(Some(&path)) {
            panic!("{edits:?} should pass: {error:#}");
        }
    }

    fn fails(name: &str, edits: &[(&str, &str)], key: &str, unit: &str) {
        let path = edited(name, edits);
        let error = refusal(&path);
        assert!(error.starts_with(&format!("{}: {key} ", path.display())), "{edits:?}: {error}");
        assert!(error.contains(unit), "{edits:?}: no unit {unit} in {error}");
    }

    #[test]
    fn defaults_file_matches_the_built_in_defaults() {
        let config = Config::load(Some(&case("defaults.toml"))).unwrap();
        assert_eq!(serde_json::to_value(&config).unwrap(), serde_json::to_value(Config::default()).unwrap());
        Config::load(None).unwrap();
    }

    #[test]
    fn review_cases_name_file_key_and_unit() {
        for (file, key, unit) in [
            ("zero_load.toml", "grid.load_min_ff = 0 fF", "must be positive"),
            ("negative_slew.toml", "grid.slew_min_ns = -0.005 ns", "must be positive"),
            ("one_slew.toml", "grid.slews = 1", "must be 2 or more"),
            ("max_below_min.toml", "grid.slew_max_ns = 0.004 ns", "above grid.slew_min_ns = 0.005 ns"),
            ("no_cells.toml", "cells is empty", "nothing to characterise"),
            ("repeated_corner.toml", "corners[1].name = \"tt\"", "repeats corners[0].name"),
            ("corner_without_name.toml", "corners[2].name is empty", ""),
            ("negative_vdd.toml", "corners[1].vdd = -1.6 V", "must be positive"),
        ] {
            let path = case(file);
            let error = refusal(&path);
            assert!(error.starts_with(&format!("{}: {key}", path.display())), "{error}");
            assert!(error.contains(unit), "{error}");
            assert_eq!(error.lines().count(), 1, "{error}");
        }
    }

    #[test]
    fn missing_garbled_and_unknown_keys_name_the_file() {
        for (file, text) in [
            ("missing_key.toml", "missing field `glitch_pct`"),
            ("unknown_key.toml", "unknown field `refinement`"),
            ("garbled.toml", "TOML parse error"),
            ("nokit.toml", "cannot read"),
        ] {
            let path = case(file);
            let error = refusal(&path);
            assert!(error.starts_with(&format!("{}: ", path.display())), "{error}");
            assert!(error.contains(text), "{error}");
        }
    }

    #[test]
    fn built_in_defaults_are_named() {
        let mut config = Config::default();
        config.grid.slews = 1;
        config.grid.glitch_pct = 50.0;
        let error = config.validate(DEFAULTS).unwrap_err().to_string();
        assert_eq!(
            error,
            "built-in defaults: grid.slews = 1 must be 2 or more, as the grid needs 2 points\n\
             built-in defaults: grid.glitch_pct = 50 % must be above 0 % and below 50 %"
        );
    }

    #[test]
    fn counts_just_past_their_limits() {
        for key in ["grid.slews", "grid.search_steps", "grid.constraint_slews"] {
            let name = key.trim_start_matches("grid.");
            passes(name, &[(name, "2")]);
            fails(name, &[(name, "1")], key, "must be 2 or more");
            fails(name, &[(name, "0")], key, "must be 2 or more");
        }
        passes("loads", &[("loads", "2"), ("between_loads", "1")]);
        fails("loads", &[("loads", "1"), ("between_loads", "1")], "grid.loads", "must be 2 or more");
        passes("refinements", &[("refinements", "0")]);
        let error = refusal(&edited("refinements", &[("refinements", "-1")]));
        assert!(error.contains("refinements = -1"), "{error}");
    }

    #[test]
    fn between_loads_within_the_midpoints() {
        passes("between_loads", &[("between_loads", "2")]);
        passes("between_loads", &[("between_loads", "7")]);
        for value in ["8", "1", "0"] {
            fails("between_loads", &[("between_loads", value)], "grid.between_loads", "7 load midpoints of grid.loads = 8");
        }
        passes("between_loads", &[("loads", "2"), ("between_loads", "1")]);
        fails("between_loads", &[("loads", "2"), ("between_loads", "2")], "grid.between_loads", "1 load midpoints");
        fails("between_loads", &[("loads", "3"), ("between_loads", "1")], "grid.between_loads", "2 load midpoints");
    }

    #[test]
    fn times_and_capacitances_just_past_zero() {
        for (name, unit) in [
            ("slew_min_ns", "ns"),
            ("load_min_ff", "fF"),
            ("max_output_slew_ns", "ns"),
            ("capacitance_slew_ns", "ns"),
            ("side_slew_ns", "ns"),
            ("settle_ns", "ns"),
            ("between_ps", "ps"),
            ("constraint_resolution_ps", "ps"),
            ("constraint_range_ns", "ns"),
            ("leakage_settle_ns", "ns"),
            ("leakage_window_ns", "ns"),
            ("search_wait_slews", "output slews"),
        ] {
            let key = format!("grid.{name}");
            passes(name, &[(name, "0.001")]);
            fails(name, &[(name, "0.0")], &key, &format!("0 {unit} must be positive"));
            fails(name, &[(name, "-0.001")], &key, &format!("-0.001 {unit} must be positive"));
            fails(name, &[(name, "nan")], &key, unit);
            fails(name, &[(name, "inf")], &key, unit);
        }
    }

    #[test]
    fn maxima_just_above_minima() {
        passes("slew_max_ns", &[("slew_max_ns", "0.0051")]);
        fails("slew_max_ns", &[("slew_max_ns", "0.005")], "grid.slew_max_ns", "ns must be finite and above grid.slew_min_ns = 0.005 ns");
        fails("slew_max_ns", &[("slew_max_ns", "inf")], "grid.slew_max_ns", "ns");
        passes("search_load_max_ff", &[("search_load_max_ff", "0.51")]);
        fails(
            "search_load_max_ff",
            &[("search_load_max_ff", "0.5")],
            "grid.search_load_max_ff",
            "fF must be finite and above grid.load_min_ff = 0.5 fF",
        );
    }

    #[test]
    fn cell_searches_keep_the_ratio_of_the_default_search() {
        let config = Config::default();
        let full = config.search_loads("sky130_fd_sc_hd__clkbuf_8").unwrap();
        let short = config.search_loads("sky130_fd_sc_hd__clkbuf_1").unwrap();
        assert_eq!((full.len(), short.len()), (14, 11));
        assert_eq!(short[..], full[..11]);
        let long = config.search_loads("sky130_fd_sc_hd__clkbuf_16").unwrap();
        assert_eq!(long[..14], full[..]);
        assert_eq!(long[14], 8192e-15);
        let mut other = Config::default();
        other.grid.search_steps = 27;
        assert_eq!(other.search_loads("sky130_fd_sc_hd__clkbuf_1").unwrap().last(), Some(&16e-15));

        passes("search_steps_of", &[("\"sky130_fd_sc_hd__clkbuf_1\"", "2")]);
        fails("search_steps_of", &[("\"sky130_fd_sc_hd__clkbuf_1\"", "1")], "grid.search_steps_of.sky130_fd_sc_hd__clkbuf_1", "must be 2 or more");
    }

    #[test]
    fn percentages_in_range() {
        for key in [
            "grid.between_pct", "grid.degradation_pct", "grid.end_slew_pct", "check.capacitance_pct", "check.leakage_pct", "check.energy_pct",
            "check.report_power_pct",
        ] {
            let name = key.split_once('.').unwrap().1;
            passes(name, &[(name, "100.0")]);
            passes(name, &[(name, "0.01")]);
            fails(name, &[(name, "100.01")], key, "% must be above 0 % and at most 100 %");
            fails(name, &[(name, "0.0")], key, "%");
        }
        for name in ["glitch_pct", "leakage_level_pct", "input_swing_pct"] {
            let key = format!("grid.{name}");
            passes(name, &[(name, "49.9")]);
            passes(name, &[(name, "0.01")]);
            fails(name, &[(name, "50.0")], &key, "% must be above 0 % and below 50 %");
            fails(name, &[(name, "0.0")], &key, "%");
        }
    }

    #[test]
    fn grids_that_rounding_collapses() {
        passes("collapse", &[("slews", "1000")]);
        fails("collapse", &[("slews", "10000")], "grid.slews", "rounding to four digits between 0.005 ns and 1.5 ns");
        passes("collapse", &[("search_steps", "14"), ("search_load_max_ff", "0.51")]);
        fails("collapse", &[("search_steps", "200"), ("search_load_max_ff", "0.51")], "grid.search_steps", "fF");
        fails("collapse", &[("constraint_slews", "10000")], "grid.constraint_slews", "ns");
        fails("collapse", &[("slews", "4000000000")], "grid.slews", "ns");
    }

    #[test]
    fn collapse_bound_agrees_with_the_grid() {
        for (first, last) in [(5e-12, 1.5e-9), (0.5e-15, 4096e-15), (1.0, 1.001)] {
            for count in [2, 3, 10, 100, 1000, 5000, 20000] {
                assert_eq!(collapses(first, last, count), geometric(first, last, count).is_err(), "{first:e} {last:e} {count}");
            }
        }
        assert!(collapses(1.0, 1.001, 9000 * 2 + 1));
    }

    #[test]
    fn constraint_resolution_within_forty_halvings() {
        passes("resolution", &[("constraint_resolution_ps", "6e-9")]);
        fails("resolution", &[("constraint_resolution_ps", "5e-9")], "grid.constraint_resolution_ps", "ps needs more than 40 halvings");
    }

    #[test]
    fn corners_and_cells() {
        passes("corners", &[("vdd", "0.001")]);
        fails("corners", &[("vdd", "0.0")], "corners[0].vdd", "V must be positive");
        fails("corners", &[("temp", "inf")], "corners[0].temp", "C must be finite");
        fails("corners", &[("process", "\"\"")], "corners[0].process", "is empty");
        passes("cells", &[("cells", "[\"sky130_fd_sc_hd__clkbuf_8\"]")]);
        fails("cells", &[("cells", "[\"sky130_fd_sc_hd__clkbuf_8\", \"sky130_fd_sc_hd__clkbuf_8\"]")], "cells[1]", "repeats cells[0]");
        fails("cells", &[("cells", "[\"\"]")], "cells[0]", "is empty");
        fails("build", &[("build", "\"\"")], "build", "is empty");

        let path = edited("no_corners", &[]);
        let text = std::fs::read_to_string(&path).unwrap();
        let start = text.find("[[corners]]").unwrap();
        let end = text.find("[grid]").unwrap();
        std::fs::write(&path, format!("corners = []\n{}{}", &text[..start], &text[end..])).unwrap();
        let error = refusal(&path);
        assert!(error.starts_with(&format!("{}: corners is empty", path.display())), "{error}");
    }

    #[test]
    fn unknown_names_list_those_of_the_configuration() {
        let config = Config::default();
        assert_eq!(config.corner("typ").unwrap_err().to_string(), "unknown corner typ (the configuration has tt, ss, ff)");
        assert_eq!(config.corner("ss").unwrap().vdd, 1.6);
        let error = config.cell("sky130_fd_sc_hd__nokit_1").unwrap_err().to_string();
        assert!(error.starts_with("unknown cell sky130_fd_sc_hd__nokit_1 (the configuration has sky130_fd_sc_hd__dlclkp_2, "), "{error}");
        assert!(error.ends_with(", sky130_fd_sc_hd__clkbuf_16)"), "{error}");
        config.cell("sky130_fd_sc_hd__clkbuf_1").unwrap();

        // dfxbp_1 drives two pins and is listed once
        assert_eq!(config.driver_cells().len(), 7);
        let error = config.driver_cell("sky130_fd_sc_hd__clkbuf_1").unwrap_err().to_string();
        assert!(
            error.starts_with("--cell sky130_fd_sc_hd__clkbuf_1: not a wire driver of the configuration (sky130_fd_sc_hd__dlclkp_2, "),
            "{error}"
        );
        assert_eq!(error.matches("dfxbp_1").count(), 1, "{error}");
        config.driver_cell("sky130_fd_sc_hd__dfxbp_1").unwrap();
    }

    // the defaults file with pieces of text replaced, written where the error can name it
    fn replaced(name: &str, edits: &[(&str, &str)]) -> PathBuf {
        let mut text = std::fs::read_to_string(case("defaults.toml")).unwrap();
        for (from, to) in edits {
            assert!(text.contains(from), "no {from} in defaults.toml");
            text = text.replacen(from, to, 1);
        }
        let folder = std::env::temp_dir().join(format!("igrc_config_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, text).unwrap();
        path
    }

    fn wire_passes(name: &str, edits: &[(&str, &str)]) {
        let path = replaced(name, edits);
        if let Err(error) = Config::load(Some(&path)) {
            panic!("{edits:?} should pass: {error:#}");
        }
    }

    fn wire_fails(name: &str, edits: &[(&str, &str)], message: &str) {
        let path = replaced(name, edits);
        let error = refusal(&path);
        assert!(error.starts_with(&format!("{}: {message}", path.display())), "{edits:?}: {error}");
    }

    const UNSEEN: &str = "legs_um = [[70.0], [300.0], [1200.0], [150.0, 450.0], [600.0, 200.0]]";
    const LONGEST: &str = "legs_um = [[2400.0]]";

    #[test]
    fn wire_sets_hold_the_planned_wires() {
        let wires = Wires::default();
        assert_eq!(wires.training.wires().len(), 28);
        assert_eq!(wires.unseen.wires().len(), 22);
        assert_eq!(wires.drivers.len() * wires.unseen.wires().len(), 176);
        assert_eq!(wires.drivers.len() * wires.training.wires().len(), 224);
        assert_eq!(wires.training.loads_ff, [0.0, 10.0, 50.0]);
        assert_eq!(wires.unseen.loads_ff, [5.0, 25.0]);
        assert!(wires.unseen.wires().contains(&("met2".to_string(), vec![2400.0])));
        assert!(!wires.unseen.wires().contains(&("met3".to_string(), vec![2400.0])));
        assert!(wires.unseen.wires().contains(&("met4".to_string(), vec![600.0, 200.0])));
        let config = Config::default();
        assert_eq!(config.kit_cells(), config.cells);
    }

    #[test]
    fn wire_counts_and_lengths_just_past_their_limits() {
        wire_passes("sections", &[("sections = 20", "sections = 1")]);
        wire_fails("sections", &[("sections = 20", "sections = 0")], "wires.sections = 0 must be 1 or more");
        wire_passes("leg", &[(LONGEST, "legs_um = [[10.0]]")]);
        wire_fails(
            "leg",
            &[(LONGEST, "legs_um = [[9.99]]")],
            "wires.unseen.shapes[1].legs_um[0] holds 9.99 um, and a leg must be finite and 10 um or more",
        );
        wire_fails("leg", &[(LONGEST, "legs_um = [[nan]]")], "wires.unseen.shapes[1].legs_um[0] holds NaN um");
        wire_fails("legs", &[(LONGEST, "legs_um = [[100.0, 100.0, 100.0]]")], "wires.unseen.shapes[1].legs_um[0] has 3 legs");
        wire_fails("legs", &[(LONGEST, "legs_um = [[]]")], "wires.unseen.shapes[1].legs_um[0] has 0 legs");
        wire_fails("layer", &[("layers = [\"met1\", \"met2\"]", "layers = [\"met1\", \"met5\"]")], "wires.unseen.shapes[1].layers holds met5");
        wire_passes("load", &[("loads_ff = [5.0, 25.0]", "loads_ff = [0.0, 25.0]")]);
        wire_fails(
            "load",
            &[("loads_ff = [5.0, 25.0]", "loads_ff = [-0.001, 25.0]")],
            "wires.unseen.loads_ff[0] = -0.001 fF must be finite and 0 or more",
        );
        wire_fails(
            "load",
            &[("loads_ff = [5.0, 25.0]", "loads_ff = [25.0, 25.0]")],
            "wires.unseen.loads_ff[1] = 25 fF repeats wires.unseen.loads_ff[0]",
        );
        wire_fails("load", &[("loads_ff = [5.0, 25.0]", "loads_ff = []")], "wires.unseen.loads_ff is empty");
    }

    #[test]
    fn legs_off_the_layout_grid_or_past_the_longest_name_file_key_and_value() {
        for (file, message) in [
            ("twin_legs.toml", "wires.unseen.shapes[0].legs_um[1] holds 70.0000000001 um, which is not on the 0.005 um layout grid"),
            ("long_leg.toml", "wires.unseen.shapes[1].legs_um[0] holds 1000000000 um, and a leg must be 100000 um or less for Magic to draw it"),
        ] {
            let path = case(file);
            assert_eq!(refusal(&path), format!("{}: {message}", path.display()));
        }

        wire_passes("grid", &[(LONGEST, "legs_um = [[2400.005]]")]);
        wire_passes("grid", &[(LONGEST, "legs_um = [[10.235, 99999.995]]")]);
        wire_fails("grid", &[(LONGEST, "legs_um = [[2400.0025]]")], "wires.unseen.shapes[1].legs_um[0] holds 2400.0025 um, which is not on");
        wire_fails(
            "grid",
            &[(LONGEST, "legs_um = [[2399.9999999999]]")],
            "wires.unseen.shapes[1].legs_um[0] holds 2399.9999999999 um, which is not on",
        );
        wire_fails("grid", &[(LONGEST, "legs_um = [[100.0, 450.0000000001]]")], "wires.unseen.shapes[1].legs_um[0] holds 450.0000000001 um");

        // an unseen wire a hair off a training wire is refused, not taken as unseen
        wire_fails(
            "seen",
            &[(UNSEEN, "legs_um = [[70.0], [300.0], [1600.0000000001], [150.0, 450.0], [600.0, 200.0]]")],
            "wires.unseen.shapes[0].legs_um[2] holds 1600.0000000001 um, which is not on the 0.005 um layout grid",
        );

        wire_passes("longest", &[(LONGEST, "legs_um = [[100000.0]]")]);
        wire_passes("longest", &[(LONGEST, "legs_um = [[100000.0, 100000.0]]")]);
        for (legs, value) in [("[[100000.005]]", "100000.005"), ("[[10.0, 100000.005]]", "100000.005"), ("[[1.0e9]]", "1000000000")] {
            wire_fails(
                "longest",
                &[(LONGEST, &format!("legs_um = {legs}"))],
                &format!("wires.unseen.shapes[1].legs_um[0] holds {value} um, and a leg must be 100000 um or less for Magic to draw it"),
            );
        }
        wire_fails("longest", &[(LONGEST, "legs_um = [[inf]]")], "wires.unseen.shapes[1].legs_um[0] holds inf um, and a leg must be finite");
    }

    #[test]
    fn wire_drivers_and_sets_are_each_given_once() {
        let flop = "{ cell = \"sky130_fd_sc_hd__dfrtp_4\", pin = \"Q\" }";
        wire_fails(
            "driver",
            &[("{ cell = \"sky130_fd_sc_hd__dlxtp_1\", pin = \"Q\" }", flop)],
            "wires.drivers[4] = sky130_fd_sc_hd__dfrtp_4 Q repeats wires.drivers[3]",
        );
        wire_passes("driver", &[("pin = \"Q_N\"", "pin = \"D\"")]);
        wire_fails("driver", &[("pin = \"Q_N\"", "pin = \"\"")], "wires.drivers[6].pin is empty");
        wire_fails(
            "receiver",
            &[("receiver = { cell = \"sky130_fd_sc_hd__clkbuf_8\", pin = \"A\" }", "receiver = { cell = \"\", pin = \"A\" }")],
            "wires.receiver.cell is empty",
        );
        let start = "drivers = [\n";
        let text = std::fs::read_to_string(case("defaults.toml")).unwrap();
        let list = &text[text.find(start).unwrap()..];
        let list = &list[..list.find("]\n").unwrap() + 2];
        wire_fails("drivers", &[(list, "drivers = []\n")], "wires.drivers is empty, so there is no wire to lay out");

        wire_fails(
            "twice",
            &[(UNSEEN, "legs_um = [[70.0], [70.0], [1200.0], [150.0, 450.0], [600.0, 200.0]]")],
            "wires.unseen holds the met1 wire [70.0] um twice",
        );
        wire_fails(
            "seen",
            &[(UNSEEN, "legs_um = [[70.0], [300.0], [1600.0], [150.0, 450.0], [600.0, 200.0]]")],
            "wires.unseen holds the met1 wire [1600.0] um of wires.training",
        );
        wire_fails("path", &[("kit_mag = \"{pdk}/libs.ref/sky130_fd_sc_hd/mag\"", "kit_mag = \" \"")], "wires.kit_mag is empty");
    }
}
