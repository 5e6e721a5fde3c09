use crate::model::Corner;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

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
}

impl Default for Config {
    fn default() -> Self {
        let corner = |name: &str, vdd: f64, temp: f64| Corner {
            name: name.into(),
            process: name.into(),
            vdd,
            temp,
        };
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
            cells: vec!["sky130_fd_sc_hd__dfrtp_4".into(), "sky130_fd_sc_hd__clkbuf_8".into()],
            grid: Grid {
                slews: 8,
                slew_min_ns: 0.005,
                slew_max_ns: 1.5,
                loads: 8,
                load_min_ff: 0.5,
                max_output_slew_ns: 1.5,
                search_load_max_ff: 4096.0,
                search_steps: 14,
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
            },
        }
    }
}

impl Config {
    pub fn load(path: Option<&Path>) -> Result<Config> {
        let Some(path) = path else { return Ok(Config::default()) };
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        let config: Config = toml::from_str(&text).map_err(|error| anyhow::anyhow!("{}: {}", path.display(), error))?;
        Ok(config)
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
            None => bail!("unknown corner {name}"),
        }
    }

    pub fn build_dir(&self) -> PathBuf {
        PathBuf::from(&self.build)
    }

    pub fn jobs(&self) -> usize {
        if self.jobs > 0 {
            self.jobs
        } else {
            std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
        }
    }
}
