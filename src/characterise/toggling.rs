use super::cells::{self, Kind};
use super::job::{charge_chgtol, Job, CHARGE_RELTOL, START};
use super::second::Check;
use super::stimulus::{Ramp, Wave};
use crate::spef::sta::tcl_word;
use crate::spice::runner::Usage;
use crate::spice::template::Params;
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write as _;
use std::path::Path;
use std::process::{Command, Stdio};

pub const POWER_SCRIPT: &str = "sta/report_power.tcl";
const DESIGN: &str = "toggling";
const INSTANCE: &str = "flop";
const CYCLES: usize = 2;
const DATA_PHASE: f64 = 0.75;

// The window opens and closes late in the low phase, after D has settled and well before the next clock edge.
const WINDOW_PHASE: f64 = 0.875;

// an output within this share of vdd of its rail holds its level
const RAIL_PCT: f64 = 10.0;

pub const MEASURES: [&str; 4] = ["supply_charge_over_cycles", "bias_charge_over_cycles", "output_level_at_window_start", "output_level_one_cycle_on"];

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Toggling {
    pub period: f64,
    pub slew: f64,
    pub load: f64,
}

impl Toggling {
    fn at(&self, cycles: f64) -> f64 {
        START + cycles * self.period
    }

    pub fn window(&self) -> (f64, f64) {
        (self.at(WINDOW_PHASE), self.at(WINDOW_PHASE + CYCLES as f64))
    }
}

// The first clock edge loads D's starting zero. D then toggles in every low phase, so Q and Q_N switch at every
// later rising edge.
pub fn toggling_waves(kind: &Kind, point: &Toggling) -> Result<Vec<Wave>> {
    let Kind::Flop { clock, data, .. } = kind else { bail!("only a flop without clear has a toggling plan") };
    let mut clock_wave = Wave::new(clock, false);
    let mut data_wave = Wave::new(data, false);
    for cycle in 0..=CYCLES {
        let start = cycle as f64;
        clock_wave = clock_wave.to(point.at(start), true, Ramp::Measured).to(point.at(start + 0.5), false, Ramp::Measured);
        data_wave = data_wave.to(point.at(start + DATA_PHASE), cycle % 2 == 0, Ramp::Measured);
    }
    Ok(vec![clock_wave, data_wave])
}

// Q is low at the window's start and high a cycle later
pub fn toggles(start: f64, later: f64, vdd: f64) -> Result<()> {
    let rail = RAIL_PCT / 100.0 * vdd;
    if !(start <= rail && later >= vdd - rail) {
        bail!("did not toggle, being at {start:.3} V as the window opened and at {later:.3} V a cycle later");
    }
    Ok(())
}

pub fn verilog(cell: &str, inputs: &[String], outputs: &[String]) -> String {
    let ports: Vec<&String> = inputs.iter().chain(outputs).collect();
    let mut text = format!("module {DESIGN} ({});\n", ports.iter().map(|port| port.as_str()).collect::<Vec<_>>().join(", "));
    for input in inputs {
        text.push_str(&format!("  input {input};\n"));
    }
    for output in outputs {
        text.push_str(&format!("  output {output};\n"));
    }
    let connections: Vec<String> = ports.iter().map(|port| format!(".{port}({port})")).collect();
    text.push_str(&format!("  {cell} {INSTANCE} ({});\nendmodule\n", connections.join(", ")));
    text
}

// total power of report_power's JSON between the markers, in W
pub fn total_power(output: &str) -> Result<f64> {
    let (_, rest) = output.split_once("igrc power\n").context("OpenSTA printed no power report")?;
    let (json, _) = rest.split_once("igrc end").context("the power report is cut short")?;
    let report: serde_json::Value = serde_json::from_str(json).context("the power report is not JSON")?;
    let part = |name: &str| -> Result<f64> {
        let value = report["Total"][name].as_f64().with_context(|| format!("the power report has no total {name} power"))?;
        ensure!(value.is_finite() && value >= 0.0, "the total {name} power is {value:e} W");
        Ok(value)
    };
    let total = part("total")?;
    let sum = part("internal")? + part("switching")? + part("leakage")?;
    ensure!(total > 0.0, "the total power is zero");
    ensure!((sum - total).abs() <= 1e-5 * total, "the total power {total:e} W is not the sum of its parts, {sum:e} W");
    Ok(total)
}

impl<'a> Job<'a> {
    pub fn toggling_params(&self, point: &Toggling) -> Result<Params> {
        let waves = toggling_waves(&self.kind, point)?;
        let (from, to) = point.window();
        let outputs = self.outputs();
        let loads: Vec<String> = outputs.iter().map(|output| format!("cload_{output} {output} 0 {{load}}")).collect();
        let mut params = self.common_params();
        params.insert("reltol".into(), CHARGE_RELTOL.into());
        params.insert("chgtol".into(), charge_chgtol(&self.kind).into());
        params.insert("sources".into(), self.sources(&waves));
        params.insert("loads".into(), loads.join("\n"));
        params.insert("output".into(), outputs[0].clone());
        params.insert("slew".into(), format!("{:e}", point.slew));
        params.insert("load".into(), format!("{:e}", point.load));
        params.insert("window_from".into(), format!("{from:.6e}"));
        params.insert("window_to".into(), format!("{to:.6e}"));
        params.insert("one_cycle_on".into(), format!("{:.6e}", from + point.period));
        params.insert("tstop".into(), format!("{to:.6e}"));
        Ok(params)
    }

    // supply energy per cycle, in J
    pub fn toggling_energy(&self, point: &Toggling) -> Result<(f64, Usage)> {
        let run = self.simulate_template("toggling_energy.sp", "toggling_energy", &self.toggling_params(point)?)?;
        let found = run.points(&MEASURES, 1)?.remove(0);
        let vdd = self.corner.vdd;
        let output = &self.outputs()[0];
        toggles(found["output_level_at_window_start"], found["output_level_one_cycle_on"], vdd)
            .with_context(|| format!("{}: {output}", run.shown()))?;
        let energy = -vdd * (found["supply_charge_over_cycles"] + found["bias_charge_over_cycles"]) / CYCLES as f64;
        ensure!(energy > 0.0, "{}: the supplies gave {energy:e} J a cycle", run.shown());
        Ok((energy, run.usage))
    }

    // report_power of the same activity, in J per cycle
    pub fn sta_toggling_energy(&self, program: &str, liberty: &[&Path], point: &Toggling) -> Result<f64> {
        let folder = std::path::absolute(self.folder.join("report_power"))?;
        std::fs::create_dir_all(&folder).with_context(|| format!("{}: cannot make the folder", folder.display()))?;
        let Kind::Flop { clock, data, .. } = &self.kind else { bail!("{}: only a flop without clear has a toggling plan", self.cell.name) };
        let outputs = self.outputs();
        let inputs: Vec<String> = cells::signal_ports(&self.cell).into_iter().filter(|port| !outputs.contains(port)).collect();
        let verilog_path = folder.join(format!("{DESIGN}.v"));
        crate::run::write(&verilog_path, &verilog(&self.cell.name, &inputs, &outputs))?;

        let template = std::fs::read_to_string(POWER_SCRIPT).with_context(|| format!("{POWER_SCRIPT}: cannot read the OpenSTA power script"))?;
        let absolute = |path: &Path| -> Result<String> { tcl_word(&std::path::absolute(path)?.display().to_string()) };
        let libraries: Vec<String> = liberty.iter().map(|path| absolute(path)).collect::<Result<_>>()?;
        let time = self.header.time_unit.si;
        let mut script = String::new();
        writeln!(script, "set libraries [list {}]", libraries.join(" "))?;
        writeln!(script, "set verilog {}", absolute(&verilog_path)?)?;
        writeln!(script, "set design {DESIGN}")?;
        writeln!(script, "set clock {clock}")?;
        writeln!(script, "set data {data}")?;
        writeln!(script, "set outputs {{{}}}", outputs.join(" "))?;
        writeln!(script, "set output_pins {{{}}}", outputs.iter().map(|output| format!("{INSTANCE}/{output}")).collect::<Vec<_>>().join(" "))?;
        writeln!(script, "set period {}", point.period / time)?;
        writeln!(script, "set slew {}", point.slew / time)?;
        writeln!(script, "set load {}", point.load / self.header.capacitive_load_unit.si)?;
        script.push_str(&template);

        let script_path = folder.join("report_power.tcl");
        let log_path = folder.join("report_power.log");
        crate::run::remove(&log_path)?;
        crate::run::write(&script_path, &script)?;
        let result = Command::new(program)
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script_path)
            .current_dir(&folder)
            .stdin(Stdio::null())
            .output()
            .with_context(|| format!("cannot start OpenSTA as '{program}'"))?;
        let stdout = String::from_utf8_lossy(&result.stdout).into_owned();
        let stderr = String::from_utf8_lossy(&result.stderr).into_owned();
        crate::run::write(&log_path, &format!("{stdout}{stderr}"))?;
        let place = log_path.display();
        ensure!(result.status.success(), "{place}: OpenSTA exited with {}", result.status);
        ensure!(stderr.trim().is_empty(), "{place}: OpenSTA wrote to stderr: {}", stderr.trim());
        if let Some(line) = stdout.lines().find(|line| line.starts_with("Warning") || line.starts_with("Error")) {
            bail!("{place}: {line}");
        }
        Ok(total_power(&stdout).with_context(|| format!("{place}"))? * point.period)
    }

    pub fn check_report_power(&self, program: &str, liberty: &Path, point: &Toggling, bound_pct: f64) -> Result<(Check, Usage)> {
        let (spice, usage) = self.toggling_energy(point)?;
        let sta = self.sta_toggling_energy(program, &[liberty], point)?;
        let check = Check {
            name: format!(
                "{} energy a cycle, D toggling once a cycle, {:e} s period, slew {:e} s, load {:e} F on each output",
                self.cell.name, point.period, point.slew, point.load
            ),
            product: sta,
            second: spice,
            unit: "J".into(),
            bound_pct,
            method: format!("OpenSTA report_power of {} against the supply energy of {CYCLES} cycles in ngspice", liberty.display()),
        };
        Ok((check, usage))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::testing::{bare_job, kit_build, needs_each, paired_flop, plain_flop};
    use crate::config::Config;

    const POINT: Toggling = Toggling { period: 1e-8, slew: 5e-12, load: 5e-16 };

    const REPORT: &str = "read\nigrc power\n{\n  \"Sequential\": {\n    \"internal\": 4.0e-06,\n    \"switching\": 1.0e-07,\n    \
\"leakage\": 2.0e-11,\n    \"total\": 4.10002e-06\n  },\n  \"Total\": {\n    \"internal\": 4.0e-06,\n    \"switching\": 1.0e-07,\n    \
\"leakage\": 2.0e-11,\n    \"total\": 4.10002e-06\n  }\n}\nigrc end\n";

    #[test]
    fn d_toggles_in_every_low_phase_and_q_follows_at_each_edge() {
        let waves = toggling_waves(&paired_flop(), &POINT).unwrap();
        let (clock, data) = (&waves[0], &waves[1]);
        assert_eq!((clock.node.as_str(), data.node.as_str()), ("CLK", "D"));
        let (from, to) = POINT.window();
        let inside = |wave: &Wave, high: bool| wave.edges.iter().filter(|edge| edge.0 > from && edge.0 < to && edge.1 == high).count();
        assert_eq!((inside(clock, true), inside(clock, false)), (CYCLES, CYCLES));
        assert_eq!(inside(data, true) + inside(data, false), CYCLES);
        assert!(data.edges.iter().all(|edge| !clock.level_at(edge.0)), "D moves with CLK high");
        assert!(waves.iter().flat_map(|wave| &wave.edges).all(|edge| edge.2 == Ramp::Measured));

        // D at each rising edge: the first loads 0, then Q rises and falls
        let rises: Vec<bool> = clock.edges.iter().filter(|edge| edge.1).map(|edge| data.level_at(edge.0)).collect();
        assert_eq!(rises, [false, true, false]);
        assert!(!clock.level_at(from) && !clock.level_at(to) && !clock.level_at(from + POINT.period));
        assert_eq!((from, to), (START + 0.875e-8, START + 2.875e-8));

        assert!(toggling_waves(&plain_flop(), &POINT).is_ok());
        let refusal = toggling_waves(&crate::characterise::testing::flop(), &POINT).unwrap_err();
        assert!(refusal.to_string().contains("only a flop without clear"), "{refusal}");
    }

    #[test]
    fn output_toggles_up_to_its_rail_limits() {
        assert!(toggles(0.18, 1.62, 1.8).is_ok());
        assert!(toggles(-0.01, 1.81, 1.8).is_ok());
        let low = toggles(0.181, 1.7, 1.8).unwrap_err();
        assert!(low.to_string().contains("did not toggle, being at 0.181 V as the window opened and at 1.700 V"), "{low}");
        assert!(toggles(0.1, 1.619, 1.8).is_err());
        assert!(toggles(1.7, 0.1, 1.8).is_err());
        assert!(toggles(f64::NAN, 1.7, 1.8).is_err());
        assert!(toggles(0.1, f64::NAN, 1.8).is_err());
    }

    #[test]
    fn one_flop_netlist() {
        let text = verilog("sky130_fd_sc_hd__dfxbp_1", &["CLK".into(), "D".into()], &["Q".into(), "Q_N".into()]);
        assert_eq!(
            text,
            "module toggling (CLK, D, Q, Q_N);\n  input CLK;\n  input D;\n  output Q;\n  output Q_N;\n  \
sky130_fd_sc_hd__dfxbp_1 flop (.CLK(CLK), .D(D), .Q(Q), .Q_N(Q_N));\nendmodule\n"
        );
    }

    #[test]
    fn total_power_from_the_report() {
        assert_eq!(total_power(REPORT).unwrap(), 4.10002e-06);
        let refused = |text: &str| format!("{:#}", total_power(text).unwrap_err());
        assert!(refused("read\n").contains("printed no power report"));
        assert!(refused(&REPORT.replace("igrc end\n", "")).contains("cut short"));
        assert!(refused(&REPORT.replace("\"Total\": {", "\"Total\": {{")).contains("not JSON"));
        assert!(refused(&REPORT.replace("\"Total\"", "\"Whole\"")).contains("no total total power"));
        assert!(refused(&REPORT.replacen("\"switching\": 1.0e-07", "\"switching\": -1.0e-07", 2)).contains("total switching power is -1e-7 W"));
        assert!(refused(&REPORT.replace("4.10002e-06", "4.2e-06")).contains("not the sum of its parts"));
        let zero = REPORT.replace("4.0e-06", "0.0").replace("1.0e-07", "0.0").replace("2.0e-11", "0.0").replace("4.10002e-06", "0.0");
        assert!(refused(&zero).contains("total power is zero"));
    }

    #[test]
    fn toggling_deck_loads_every_output() {
        let config = Config::default();
        let params = bare_job(&config, paired_flop()).toggling_params(&POINT).unwrap();
        assert_eq!(params["loads"], "cload_Q Q 0 {load}\ncload_Q_N Q_N 0 {load}");
        assert_eq!((params["window_from"].as_str(), params["window_to"].as_str()), ("9.750000e-9", "2.975000e-8"));
        assert_eq!((params["one_cycle_on"].as_str(), params["tstop"].as_str()), ("1.975000e-8", "2.975000e-8"));
        let keys = ["sources", "loads", "output", "slew", "load", "window_from", "window_to", "one_cycle_on", "reltol", "chgtol", "tstop"];
        let text = needs_each("toggling_energy.sp", &params, &keys);
        assert!(text.contains("meas tran output_level_one_cycle_on find v(Q) at=1.975000e-8"), "{text}");
    }

    // The Liberty of 800a39b, whose Q and Q_N each carry the whole event, must miss the bound that the committed one meets.
    #[test]
    fn dfxbp_1_report_power_agrees_with_ngspice() {
        let config = kit_build("toggling");
        let job = Job::new(&config, "sky130_fd_sc_hd__dfxbp_1", "tt", &config.build_dir().join("run")).unwrap();
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let point = Toggling { period: 1e-8, slew: config.grid.slew_min_ns * 1e-9, load: config.grid.load_min_ff * 1e-15 };
        let (spice, _) = job.toggling_energy(&point).unwrap();
        let judged = |liberty: &str| Check {
            name: liberty.into(),
            product: job.sta_toggling_energy("sta", &[&root.join(liberty)], &point).unwrap(),
            second: spice,
            unit: "J".into(),
            bound_pct: config.check.report_power_pct,
            method: String::new(),
        };
        let committed = judged("lib/tt/sky130_fd_sc_hd__dfxbp_1.lib");
        let twice = judged("tests/cases/power/sky130_fd_sc_hd__dfxbp_1_tt_counted_twice.lib");
        println!(
            "ngspice {spice:e} J, OpenSTA {:e} J ({:.1}%), counted twice {:e} J ({:.1}%)",
            committed.product,
            committed.error_pct(),
            twice.product,
            twice.error_pct()
        );
        assert!(committed.passes(), "{committed:?}");
        assert!(!twice.passes(), "{twice:?}");
        let _ = std::fs::remove_dir_all(config.build_dir());
    }
}
