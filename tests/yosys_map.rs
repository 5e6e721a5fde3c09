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
    let mut corners: Vec<PathBuf> = std::fs::read_dir(root.join("lib")).expect("lib/ holds the written Liberty").map(|entry| entry.unwrap().path()).collect();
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
