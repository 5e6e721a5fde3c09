use super::cells::Kind;
use super::job::Job;
use crate::config::Config;
use crate::kit::header::parse_header;
use crate::model::KitCell;
use crate::spice::template::{render_file, Params};
use std::path::{Path, PathBuf};

pub(crate) fn buffer() -> Kind {
    Kind::Buffer { input: "A".into(), output: "X".into() }
}

pub(crate) fn flop() -> Kind {
    Kind::FlopClear { clock: "CLK".into(), data: "D".into(), clear: "RESET_B".into(), output: "Q".into() }
}

pub(crate) fn plain_flop() -> Kind {
    Kind::Flop { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverted: None }
}

pub(crate) fn paired_flop() -> Kind {
    Kind::Flop { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverted: Some("Q_N".into()) }
}

pub(crate) fn latch() -> Kind {
    Kind::Latch { enable: "GATE".into(), data: "D".into(), output: "Q".into() }
}

pub(crate) fn gate() -> Kind {
    Kind::ClockGate { clock: "CLK".into(), enable: "GATE".into(), test: None, output: "GCLK".into() }
}

pub(crate) fn scan_gate() -> Kind {
    Kind::ClockGate { clock: "CLK".into(), enable: "GATE".into(), test: Some("SCE".into()), output: "GCLK".into() }
}

pub(crate) fn decks() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("decks")
}

// a job at tt from the fixture header, with no kit behind it
pub(crate) fn bare_job(config: &Config, kind: Kind) -> Job<'_> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/tt_025C_1v80_header.lib");
    let header = parse_header(&std::fs::read_to_string(&path).unwrap(), &path.display().to_string()).unwrap();
    let (name, ports) = match kind {
        Kind::Buffer { .. } => ("sky130_fd_sc_hd__clkbuf_8", vec!["A", "VGND", "VNB", "VPB", "VPWR", "X"]),
        Kind::FlopClear { .. } => ("sky130_fd_sc_hd__dfrtp_4", vec!["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]),
        Kind::Flop { inverted: None, .. } => ("sky130_fd_sc_hd__dfxtp_1", vec!["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]),
        Kind::Flop { inverted: Some(_), .. } => ("sky130_fd_sc_hd__dfxbp_1", vec!["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]),
        Kind::Latch { .. } => ("sky130_fd_sc_hd__dlxtp_1", vec!["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]),
        Kind::ClockGate { test: None, .. } => ("sky130_fd_sc_hd__dlclkp_2", vec!["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]),
        Kind::ClockGate { test: Some(_), .. } => ("sky130_fd_sc_hd__sdlclkp_4", vec!["CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]),
    };
    Job {
        config,
        corner: config.corner("tt").unwrap().clone(),
        header,
        cell: KitCell {
            name: name.into(),
            ports: ports.into_iter().map(String::from).collect(),
            area_um2: 1.0,
            netlist: format!("build/kit/cells/{name}.sp"),
        },
        kind,
        models: ".lib \"models.spice\" tt".into(),
        folder: std::env::temp_dir().join("igrc-bare-job"),
        decks: decks(),
    }
}

// a build folder of its own with the kit read into it
pub(crate) fn kit_build(name: &str) -> Config {
    let build = std::env::temp_dir().join(format!("igrc-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    let config = Config { build: build.display().to_string(), ..Config::default() };
    crate::kit::run(&config).unwrap();
    config
}

// the template renders with every parameter, and stops without any one of those named
pub(crate) fn needs_each(template: &str, params: &Params, keys: &[&str]) -> String {
    let path = decks().join(template);
    let text = render_file(&path, params).unwrap().text;
    for key in keys {
        let mut without = params.clone();
        assert!(without.remove(*key).is_some(), "{key} is no parameter of {template}");
        let error = render_file(&path, &without).unwrap_err();
        assert!(error.to_string().contains(&format!("unknown template parameter {key}")), "{error}");
    }
    text
}
