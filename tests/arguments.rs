use std::path::{Path, PathBuf};
use std::process::Command;

const CELLS: &str = "(the configuration has sky130_fd_sc_hd__dlclkp_2, sky130_fd_sc_hd__sdlclkp_4, ";
const CORNERS: &str = "(the configuration has tt, ss, ff)";
const DRIVERS: &str = "not a wire driver of the configuration (sky130_fd_sc_hd__dlclkp_2, ";

// an empty project folder, so that anything a refused command makes shows up in it
fn project(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("igrc-arguments-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn refused(folder: &Path, args: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_igrc")).args(args).current_dir(folder).output().unwrap();
    let error = String::from_utf8_lossy(&output.stderr).to_string();
    assert_eq!(output.status.code(), Some(1), "{args:?}: {error}");
    let made: Vec<PathBuf> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().path()).collect();
    assert!(made.is_empty(), "{args:?} made {made:?}");
    error
}

#[test]
fn unknown_names_are_refused_before_any_folder_or_lock() {
    let folder = project("names");
    let flop = "sky130_fd_sc_hd__dfrtp_4";
    for (args, message) in [
        (vec!["characterise", "--cell", "sky130_fd_sc_hd__nokit_1"], format!("unknown cell sky130_fd_sc_hd__nokit_1 {CELLS}")),
        (vec!["characterise", "--corner", "typ"], format!("unknown corner typ {CORNERS}")),
        (vec!["characterise", "--pair", "sky130_fd_sc_hd__clkbuf_8@typ"], format!("unknown corner typ {CORNERS}")),
        (vec!["characterise", "--pair", "sky130_fd_sc_hd__nokit_1@tt"], format!("unknown cell sky130_fd_sc_hd__nokit_1 {CELLS}")),
        (vec!["wire-check", "--cell", "nokit"], format!("--cell nokit: {DRIVERS}")),
        (vec!["wire-check", "--corner", "typ"], format!("unknown corner typ {CORNERS}")),
        (vec!["reduce", "--cell", "nokit"], format!("--cell nokit: {DRIVERS}")),
        (vec!["reduce", "--set", "nokit"], "--set nokit: a wire set is training or unseen".to_string()),
        (vec!["wires", "--set", "nokit"], "--set nokit: a wire set is training or unseen".to_string()),
        (vec!["bench", "wire", "--cell", "nokit", "--corner", "tt", "--run-dir", "bench"], format!("--cell nokit: {DRIVERS}")),
        (vec!["bench", "wire", "--cell", flop, "--corner", "typ", "--run-dir", "bench"], format!("unknown corner typ {CORNERS}")),
        (
            vec!["bench", "wire", "--cell", flop, "--pin", "Q_N", "--corner", "tt", "--run-dir", "bench"],
            format!("--pin Q_N: not a wire driver pin of {flop}"),
        ),
    ] {
        let error = refused(&folder, &args);
        assert!(error.starts_with(&format!("igrc: {message}")), "{args:?}: {error}");
    }
    let _ = std::fs::remove_dir_all(&folder);
}
