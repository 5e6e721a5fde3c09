use std::path::{Path, PathBuf};
use std::process::Command;

fn libraries(corner: &Path) -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = std::fs::read_dir(corner)
        .unwrap_or_else(|error| panic!("{}: {error}", corner.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "lib"))
        .collect();
    found.sort();
    found
}

#[test]
fn async_reset_register_maps_to_dfrtp_4_with_every_liberty() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let design = root.join("tests/cases/yosys/async_reset.v");
    let mut corners: Vec<PathBuf> =
        std::fs::read_dir(root.join("lib")).expect("lib/ holds the written Liberty").map(|entry| entry.unwrap().path()).collect();
    corners.sort();
    assert!(!corners.is_empty(), "no corner folders under lib/");

    for corner in corners {
        let libs = libraries(&corner);
        assert!(!libs.is_empty(), "{}: no Liberty", corner.display());
        let out = std::env::temp_dir().join(format!("igrc-yosys-{}-{}.v", std::process::id(), corner.file_name().unwrap().to_string_lossy()));
        let mut script = format!("read_verilog {}; ", design.display());
        for lib in &libs {
            script.push_str(&format!("read_liberty -lib {}; ", lib.display()));
        }
        script.push_str("synth -top async_reset; dfflibmap");
        for lib in &libs {
            script.push_str(&format!(" -liberty {}", lib.display()));
        }
        script.push_str(&format!("; opt_clean; stat; write_verilog -noattr {}", out.display()));

        let run = Command::new("yosys").args(["-q", "-p", &script]).env("TMPDIR", "/tmp").output().expect("yosys must be installed");
        assert!(run.status.success(), "{}: yosys failed\n{}", corner.display(), String::from_utf8_lossy(&run.stderr));
        let netlist = std::fs::read_to_string(&out).unwrap();
        assert_eq!(netlist.matches("sky130_fd_sc_hd__dfrtp_4 ").count(), 4, "{}:\n{netlist}", corner.display());
        assert!(!netlist.contains("$_DFF"), "{}: unmapped register\n{netlist}", corner.display());
    }
}

fn yosys(script: &str, corner: &Path) {
    let run = Command::new("yosys").args(["-q", "-p", script]).env("TMPDIR", "/tmp").output().expect("yosys must be installed");
    assert!(run.status.success(), "{}: yosys failed\n{}", corner.display(), String::from_utf8_lossy(&run.stderr));
}

// the enable is registered on clk and gates the clock of four registers through a dlclkp_2 instance
#[test]
fn gated_clock_maps_and_opensta_times_the_gate_with_every_liberty() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let design = root.join("tests/cases/yosys/gated_clock.v");
    for corner in ["tt", "ss", "ff"].map(|name| root.join("lib").join(name)) {
        let libs = libraries(&corner);
        assert!(libs.iter().any(|lib| lib.ends_with("sky130_fd_sc_hd__dlclkp_2.lib")), "{}: no dlclkp_2", corner.display());
        let name = corner.file_name().unwrap().to_string_lossy().to_string();
        let out = std::env::temp_dir().join(format!("igrc-gated-{}-{name}.v", std::process::id()));
        let read: String = libs.iter().map(|lib| format!("read_liberty -lib {}; ", lib.display())).collect();
        let mapped: String = libs.iter().map(|lib| format!(" -liberty {}", lib.display())).collect();
        yosys(
            &format!(
                "{read}read_verilog {}; synth -top gated_clock; dfflibmap{mapped}; opt_clean; write_verilog -noattr {}",
                design.display(),
                out.display()
            ),
            &corner,
        );
        let netlist = std::fs::read_to_string(&out).unwrap();
        assert_eq!(netlist.matches("sky130_fd_sc_hd__dlclkp_2 ").count(), 1, "{name}:\n{netlist}");
        assert_eq!(netlist.matches("sky130_fd_sc_hd__dfrtp_4 ").count(), 5, "{name}:\n{netlist}");
        assert!(!netlist.contains("$_DFF"), "{name}: unmapped register\n{netlist}");

        let script = std::env::temp_dir().join(format!("igrc-gated-{}-{name}.tcl", std::process::id()));
        let mut tcl: String = libs.iter().map(|lib| format!("read_liberty {}\n", lib.display())).collect();
        tcl.push_str(&format!("read_verilog {}\nlink_design gated_clock\n", out.display()));
        tcl.push_str("create_clock -name clk -period 10 [get_ports clk]\nset_propagated_clock [all_clocks]\n");
        tcl.push_str("set_input_delay 1 -clock clk [get_ports {rst_n enable d[*]}]\nset_output_delay 1 -clock clk [get_ports {q[*]}]\n");
        tcl.push_str("report_checks -path_delay max -to [get_pins gate/GATE] -format full_clock_expanded\n");
        tcl.push_str("report_checks -path_delay min -to [get_pins gate/GATE] -format full_clock_expanded\n");
        tcl.push_str("report_checks -path_delay max -from [get_ports {d[0]}] -format full_clock_expanded\n");
        std::fs::write(&script, tcl).unwrap();
        let run = Command::new("sta").args(["-no_init", "-exit"]).arg(&script).output().expect("OpenSTA (sta) must be on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
        assert!(run.status.success() && !log.contains("Warning") && !log.contains("Error"), "{name}:\n{log}");
        // the ICG attributes make the gate an end point of a clock gating check, timed with the GATE setup and hold tables
        assert_eq!(log.matches("Endpoint: gate (rising clock gating-check end-point clocked by clk)").count(), 2, "{name}:\n{log}");
        assert!(log.contains("library setup time") && log.contains("library hold time"), "{name}:\n{log}");
        assert_eq!(log.matches("(MET)").count(), 3, "{name}:\n{log}");
        // the registers behind the gate take clk through GCLK
        assert!(log.contains("gate/GCLK (sky130_fd_sc_hd__dlclkp_2)"), "{name}:\n{log}");
        let _ = std::fs::remove_file(&out);
        let _ = std::fs::remove_file(&script);
    }
}

// registers with and without reset, a latch and a clock buffer instance, mapped and read with every Liberty of a corner
#[test]
fn mixed_storage_maps_and_opensta_reads_every_liberty() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let design = root.join("tests/cases/yosys/mixed_storage.v");
    for corner in ["tt", "ss", "ff"].map(|name| root.join("lib").join(name)) {
        let libs = libraries(&corner);
        let name = corner.file_name().unwrap().to_string_lossy().to_string();
        let out = std::env::temp_dir().join(format!("igrc-mixed-{}-{name}.v", std::process::id()));
        let read: String = libs.iter().map(|lib| format!("read_liberty -lib {}; ", lib.display())).collect();
        let mapped: String = libs.iter().map(|lib| format!(" -liberty {}", lib.display())).collect();
        yosys(
            &format!(
                "{read}read_verilog {}; synth -top mixed_storage; dfflibmap{mapped}; opt_clean; write_verilog -noattr {}",
                design.display(),
                out.display()
            ),
            &corner,
        );
        let netlist = std::fs::read_to_string(&out).unwrap();
        for (cell, count) in [("dfrtp_4", 2), ("dfxtp_1", 2), ("dlxtp_1", 1), ("clkbuf_4", 1)] {
            assert_eq!(netlist.matches(&format!("sky130_fd_sc_hd__{cell} ")).count(), count, "{name} {cell}:\n{netlist}");
        }
        assert!(!netlist.contains("$_DFF") && !netlist.contains("$_DLATCH"), "{name}: unmapped storage\n{netlist}");

        let script = std::env::temp_dir().join(format!("igrc-mixed-{}-{name}.tcl", std::process::id()));
        let mut tcl: String = libs.iter().map(|lib| format!("read_liberty {}\n", lib.display())).collect();
        tcl.push_str(&format!("read_verilog {}\nlink_design mixed_storage\n", out.display()));
        tcl.push_str("create_clock -name clk -period 10 [get_ports clk]\n");
        tcl.push_str("set_input_delay 1 -clock clk [get_ports {rst_n enable d[*]}]\n");
        tcl.push_str("report_checks -path_delay max -from [get_ports {d[1]}] -group_path_count 2\n");
        std::fs::write(&script, tcl).unwrap();
        let run = Command::new("sta").args(["-no_init", "-exit"]).arg(&script).output().expect("OpenSTA (sta) must be on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
        assert!(run.status.success() && !log.contains("Warning") && !log.contains("Error"), "{name}:\n{log}");
        // d[1] reaches one register with and one without reset
        for cell in ["dfxtp_1", "dfrtp_4"] {
            assert!(log.contains(&format!("/CLK (sky130_fd_sc_hd__{cell})")), "{name} {cell}:\n{log}");
        }
        assert_eq!(log.matches("(MET)").count(), 2, "{name}:\n{log}");
        let _ = std::fs::remove_file(&out);
        let _ = std::fs::remove_file(&script);
    }
}
