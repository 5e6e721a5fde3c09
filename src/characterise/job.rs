use super::cells::{self, ArcPlan, Kind};
use super::stimulus::Wave;
use crate::config::Config;
use crate::kit;
use crate::model::{Corner, Header, KitCell};
use crate::spice::runner::{run_deck, Run};
use crate::spice::template::{render_file, Deck, Params};
use anyhow::{Context, Result};
use std::path::{Path, PathBuf};

pub const START: f64 = 1e-9;
pub const TSTEP: &str = "50p";

// transient solver settings
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Solver {
    pub reltol: &'static str,
    pub tstep: &'static str,
}

pub const TABLE_SOLVER: Solver = Solver { reltol: "1e-3", tstep: TSTEP };
pub const FINE_SOLVER: Solver = Solver { reltol: "1e-5", tstep: "1p" };
pub const CHARGE_RELTOL: &str = "1e-4";

// Charge decks of the flops and clock gates run at chgtol 1e-18. At that setting a dfxtp_1 that loads a zero over a one stalls
// the time step at the clock edge, so the flops without clear and the latch take the table decks' 1e-16.
pub fn charge_chgtol(kind: &Kind) -> &'static str {
    match kind {
        Kind::Flop { .. } | Kind::Latch { .. } => "1e-16",
        Kind::Buffer { .. } | Kind::FlopClear { .. } | Kind::ClockGate { .. } => "1e-18",
    }
}

pub struct Job<'a> {
    pub config: &'a Config,
    pub corner: Corner,
    pub header: Header,
    pub cell: KitCell,
    pub kind: Kind,
    pub models: String,
    pub folder: PathBuf,
    pub decks: PathBuf,
}

impl<'a> Job<'a> {
    pub fn new(config: &'a Config, cell: &str, corner: &str, run_root: &Path) -> Result<Job<'a>> {
        let build = config.build_dir();
        let corner = config.corner(corner)?.clone();
        let header = kit::load_header(&build, &corner.name)?;
        let kit_cell = kit::load_cell(&build, cell)?;
        let models_file = build.join("kit").join(&corner.name).join("models.spice");
        let models = std::fs::read_to_string(&models_file).with_context(|| format!("{}: missing, run igrc kit first", models_file.display()))?;
        let kind = cells::kind_of(&kit_cell)?;
        Ok(Job {
            config,
            folder: crate::run::pair_folder(run_root, &corner.name, cell),
            corner,
            header,
            cell: kit_cell,
            kind,
            models: models.trim().to_string(),
            decks: PathBuf::from("decks"),
        })
    }

    pub(crate) fn ramp_factor(&self, rising: bool) -> f64 {
        ramp_factor(&self.header, rising)
    }

    pub(crate) fn slot(&self, slew: f64, settle: f64) -> f64 {
        slew * self.ramp_factor(true).max(self.ramp_factor(false)) + settle
    }

    fn instance(&self) -> String {
        format!("xdut {} {}", self.cell.ports.join(" "), self.cell.name)
    }

    pub(crate) fn common_params(&self) -> Params {
        let mut params = threshold_params(&self.header, self.corner.vdd);
        params.insert("models".into(), self.models.clone());
        params.insert("netlist".into(), absolute(&self.cell.netlist));
        params.insert("temp".into(), format!("{}", self.corner.temp));
        params.insert("vdd".into(), format!("{}", self.corner.vdd));
        params.insert("ramp_rise".into(), format!("{:.9}", self.ramp_factor(true)));
        params.insert("ramp_fall".into(), format!("{:.9}", self.ramp_factor(false)));
        params.insert("instance".into(), self.instance());
        params.insert("tstep".into(), TSTEP.into());
        params
    }

    // inputs without a wave are tied low
    pub(crate) fn sources(&self, waves: &[Wave]) -> String {
        let side = self.config.grid.side_slew_ns * 1e-9;
        let mut lines: Vec<String> = waves.iter().map(|wave| wave.source(side * self.ramp_factor(true), side * self.ramp_factor(false))).collect();
        for port in cells::signal_ports(&self.cell) {
            let driven = waves.iter().any(|wave| wave.node == port);
            let output = self.outputs().contains(&port);
            if !driven && !output {
                lines.push(format!("v{port} {port} 0 0"));
            }
        }
        lines.join("\n")
    }

    pub(crate) fn outputs(&self) -> Vec<String> {
        cells::outputs(&self.kind)
    }

    // one slot length for every deck of an arc, so that its energy windows agree
    pub fn timed_plans(&self) -> Vec<ArcPlan> {
        self.plans_for(self.config.grid.slew_max_ns * 1e-9)
    }

    // plans whose slots hold an input ramp of this slew
    pub fn plans_for(&self, slew: f64) -> Vec<ArcPlan> {
        cells::arcs(&self.kind, START, self.slot(slew, self.config.grid.settle_ns * 1e-9))
    }

    pub fn simulate(&self, name: &str, deck: &Deck) -> Result<Run> {
        run_deck(&self.folder.join(name), name, deck)
    }

    pub fn simulate_template(&self, template: &str, name: &str, params: &Params) -> Result<Run> {
        self.simulate(name, &render_file(&self.decks.join(template), params)?)
    }
}

// 0 to 100% time of the input ramp per unit of Liberty slew
pub fn ramp_factor(header: &Header, rising: bool) -> f64 {
    let (lower, upper) = if rising {
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
    } else {
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    };
    1.0 / (header.slew_derate_from_library * (upper - lower) / 100.0)
}

pub fn threshold_params(header: &Header, vdd: f64) -> Params {
    let volts = |pct: f64| format!("{:.6}", vdd * pct / 100.0);
    let mut params = Params::new();
    params.insert("in_rise".into(), volts(header.input_threshold_pct_rise));
    params.insert("in_fall".into(), volts(header.input_threshold_pct_fall));
    params.insert("out_rise".into(), volts(header.output_threshold_pct_rise));
    params.insert("out_fall".into(), volts(header.output_threshold_pct_fall));
    params.insert("slew_lower_rise".into(), volts(header.slew_lower_threshold_pct_rise));
    params.insert("slew_upper_rise".into(), volts(header.slew_upper_threshold_pct_rise));
    params.insert("slew_lower_fall".into(), volts(header.slew_lower_threshold_pct_fall));
    params.insert("slew_upper_fall".into(), volts(header.slew_upper_threshold_pct_fall));
    params
}

pub fn list(values: &[f64]) -> String {
    values.iter().map(|value| format!("{value:e}")).collect::<Vec<_>>().join(" ")
}

// seven digits, the most that a measure window keeps
pub fn times(values: impl IntoIterator<Item = f64>) -> String {
    values.into_iter().map(|value| format!("{value:.6e}")).collect::<Vec<_>>().join(" ")
}

fn absolute(path: &str) -> String {
    std::fs::canonicalize(path).map(|p| p.display().to_string()).unwrap_or_else(|_| path.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::header::parse_header;

    fn header(file: &str) -> Header {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(file);
        parse_header(&std::fs::read_to_string(&path).unwrap(), &path.display().to_string()).unwrap()
    }

    fn deck_with(header: &Header) -> String {
        let mut params = threshold_params(header, 1.8);
        for key in [
            "models", "netlist", "temp", "vdd", "ramp_rise", "ramp_fall", "sources", "instance", "output", "related", "slews", "loads", "reltol",
            "tstep", "tstop", "window1_from", "window1_to", "window2_from", "window2_to",
        ] {
            params.insert(key.into(), "x".into());
        }
        render_file(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/combinational.sp"), &params).unwrap().text
    }

    #[test]
    fn decks_follow_the_header_thresholds() {
        let kit = deck_with(&header("tests/fixtures/kit/tt_025C_1v80_header.lib"));
        assert!(kit.contains("trig v(x) val=0.900000 rise=1 targ v(x) val=0.900000 rise=1"), "{kit}");
        assert!(kit.contains("trig v(x) val=0.360000 rise=1 targ v(x) val=1.440000 rise=1"), "{kit}");

        let other = header("tests/cases/kit/thresholds_header.lib");
        let deck = deck_with(&other);
        let volts = |pct: f64| format!("{:.6}", 1.8 * pct / 100.0);
        let lower = volts(other.slew_lower_threshold_pct_rise);
        let upper = volts(other.slew_upper_threshold_pct_rise);
        assert_ne!(lower, "0.360000");
        assert!(deck.contains(&format!("val={lower} rise=1 targ v(x) val={upper} rise=1")), "{deck}");
        let input = volts(other.input_threshold_pct_fall);
        let output = volts(other.output_threshold_pct_fall);
        assert!(deck.contains(&format!("trig v(x) val={input} fall=1 targ v(x) val={output} fall=1")), "{deck}");
    }

    #[test]
    fn ramp_follows_thresholds_and_derate() {
        let mut other = header("tests/fixtures/kit/tt_025C_1v80_header.lib");
        other.slew_lower_threshold_pct_rise = 30.0;
        other.slew_upper_threshold_pct_rise = 70.0;
        other.slew_derate_from_library = 0.5;
        assert!((ramp_factor(&other, true) - 5.0).abs() < 1e-12);
        assert!((ramp_factor(&other, false) - 1.0 / (0.5 * 0.6)).abs() < 1e-12);
    }

    #[test]
    fn lists_keep_their_digits() {
        assert_eq!(list(&[5e-12, 1.129e-11]), "5e-12 1.129e-11");
        assert_eq!(times([1e-9, 7.1666666e-9]), "1.000000e-9 7.166667e-9");
    }
}
