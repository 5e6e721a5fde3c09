use std::os::unix::process::CommandExt;
use std::path::PathBuf;
use std::process::{Child, Command, Stdio};
use std::time::Duration;

const POLLS: usize = 3000;
const POLL: Duration = Duration::from_millis(10);

fn manifest() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn small_config() -> PathBuf {
    manifest().join("tests/cases/sets/small.toml")
}

fn limits() -> String {
    manifest().join("signoff/igrc.limits.toml").display().to_string()
}

struct Project {
    folder: PathBuf,
    config: PathBuf,
}

impl Project {
    // its own build/ and out/, with the decks, Magic template, OpenSTA script and Liberty of this tree
    fn new(name: &str) -> Project {
        let folder = std::env::temp_dir().join(format!("igrc-sets-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        for linked in ["decks", "magic", "lib", "sta"] {
            std::os::unix::fs::symlink(manifest().join(linked), folder.join(linked)).unwrap();
        }
        let project = Project { folder, config: small_config() };
        project.succeeds(&["kit"], "kit");
        project
    }

    fn command(&self, args: &[&str], log: &str) -> Command {
        let mut command = Command::new(env!("CARGO_BIN_EXE_igrc"));
        command
            .arg("--config")
            .arg(&self.config)
            .args(args)
            .current_dir(&self.folder)
            .stdin(Stdio::null())
            .stdout(Stdio::null())
            .stderr(std::fs::File::create(self.folder.join(format!("{log}.err"))).unwrap());
        command
    }

    fn log(&self, log: &str) -> String {
        std::fs::read_to_string(self.folder.join(format!("{log}.err"))).unwrap()
    }

    fn succeeds(&self, args: &[&str], log: &str) {
        let status = self.command(args, log).status().unwrap();
        assert!(status.success(), "igrc {}: {}", args.join(" "), self.log(log));
    }

    // the message of a command that must fail
    fn fails(&self, args: &[&str], log: &str) -> String {
        let status = self.command(args, log).status().unwrap();
        let message = self.log(log);
        assert_eq!(status.code(), Some(1), "igrc {}: {message}", args.join(" "));
        message
    }

    fn path(&self, relative: &str) -> PathBuf {
        self.folder.join(relative)
    }

    fn wires(&self, run: &str) {
        self.succeeds(&["wires", "--set", "unseen", "--run", run, "--jobs", "2", "--out", "out"], run);
    }

    fn reduce_args(run: &str) -> Vec<&str> {
        vec!["reduce", "--set", "unseen", "--run", run, "--jobs", "2", "--out", "out"]
    }

    // a model header and a netlist of both cells, as signoff writes them
    fn bench_args(&self, run_dir: &str) -> Vec<String> {
        let models = std::fs::read_to_string(self.path("build/kit/tt/models.spice")).unwrap();
        std::fs::write(self.path("header.spice"), format!("* tt\n{models}\n.temp 25\n.param vdd=1.8\n")).unwrap();
        let mut cells = String::from("* the cells of the bench\n");
        for cell in ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__clkbuf_8"] {
            cells.push_str(&std::fs::read_to_string(self.path(&format!("build/kit/cells/{cell}.sp"))).unwrap());
        }
        std::fs::write(self.path("cells.spice"), cells).unwrap();
        ["bench", "wire", "--cell", "sky130_fd_sc_hd__dfrtp_4", "--corner", "tt", "--header", "header.spice", "--netlist", "cells.spice"]
            .iter()
            .map(|word| word.to_string())
            .chain(["--run-dir".into(), run_dir.into(), "--jobs".into(), "1".into(), "--limits".into(), limits()])
            .collect()
    }
}

impl Drop for Project {
    fn drop(&mut self) {
        if !std::thread::panicking() {
            let _ = std::fs::remove_dir_all(&self.folder);
        }
    }
}

fn has_child(parent: u32) -> bool {
    std::fs::read_dir("/proc").unwrap().flatten().any(|entry| {
        let Ok(stat) = std::fs::read_to_string(entry.path().join("stat")) else { return false };
        let Some((_, rest)) = stat.rsplit_once(')') else { return false };
        let fields: Vec<&str> = rest.split_whitespace().collect();
        fields.len() > 1 && fields[0] != "Z" && fields[1] == parent.to_string()
    })
}

fn wait_until(running: &mut Child, what: &str, ready: impl Fn() -> bool) {
    for _ in 0..POLLS {
        if ready() {
            return;
        }
        assert!(running.try_wait().unwrap().is_none(), "igrc ended before {what}");
        std::thread::sleep(POLL);
    }
    panic!("no {what} within {POLLS} polls");
}

fn exit_code(running: &mut Child) -> i32 {
    for _ in 0..POLLS {
        if let Some(status) = running.try_wait().unwrap() {
            return status.code().expect("igrc ended on a signal it should have handled");
        }
        std::thread::sleep(POLL);
    }
    panic!("igrc still runs after the signal");
}

// SIGINT once igrc has started a child (Magic, ngspice or OpenSTA), to igrc alone or to its process group
fn interrupt_at_child(project: &Project, args: &[&str], log: &str, group: bool) -> (i32, String) {
    let mut command = project.command(args, log);
    command.process_group(0);
    let mut running = command.spawn().unwrap();
    let pid = running.id();
    wait_until(&mut running, "a child process", || has_child(pid));
    let target = if group { -(pid as i32) } else { pid as i32 };
    assert_eq!(unsafe { libc::kill(target, libc::SIGINT) }, 0);
    (exit_code(&mut running), project.log(log))
}

#[test]
fn an_interrupted_wires_run_says_so_and_its_set_is_refused() {
    let project = Project::new("wires");
    project.wires("sets-a");
    let record = project.path("build/wires/unseen.set.json");

    let reduce = Project::reduce_args("sets-r");
    for (group, run) in [(false, "sets-b"), (true, "sets-c")] {
        let args = ["wires", "--set", "unseen", "--run", run, "--jobs", "1", "--out", "out"];
        let (code, message) = interrupt_at_child(&project, &args, run, group);
        assert_eq!(code, 130, "{message}");
        assert_eq!(message, "igrc: interrupted (SIGINT); the wire set unseen has no set record, so igrc reduce will refuse it\n");
        assert!(!record.exists());
        let message = project.fails(&reduce, "reduce");
        assert!(message.contains("build/wires/unseen.set.json: no set record, so the wire set unseen is unfinished"), "{message}");
    }
}

// ladders of two runs side by side, from a run on fewer wires
#[test]
fn a_mixed_wire_set_is_refused() {
    let mut project = Project::new("mixed");
    project.wires("sets-a");
    let text = std::fs::read_to_string(small_config()).unwrap();
    let fewer = text.replace("legs_um = [[70.0], [300.0], [600.0, 200.0]]", "legs_um = [[600.0, 200.0]]");
    assert_ne!(fewer, text);
    let fewer_path = project.path("fewer.toml");
    std::fs::write(&fewer_path, fewer).unwrap();
    let full = std::mem::replace(&mut project.config, fewer_path);
    project.wires("sets-b");
    project.config = full;

    let message = project.fails(&Project::reduce_args("sets-r"), "reduce");
    for name in ["s70", "s300"] {
        let expected = format!(
            "build/wires/dfrtp_4_Q_met1_{name}.json: a ladder of run sets-a, where the set record build/wires/unseen.set.json is of run sets-b"
        );
        assert!(message.contains(&expected), "{message}");
    }
    assert!(message.contains("2 of 3 ladders"), "{message}");
}

#[test]
fn a_changed_magic_netlist_is_refused_with_both_paths() {
    let project = Project::new("netlist");
    project.wires("sets-a");
    let spice = project.path("build/wires/dfrtp_4_Q_met1_s300.spice");
    let netlist = std::fs::read_to_string(&spice).unwrap();
    let another = std::fs::read_to_string(project.path("build/wires/dfrtp_4_Q_met1_s70.spice")).unwrap();
    let value = netlist.lines().find(|line| line.starts_with('R')).unwrap().split_whitespace().last().unwrap().to_string();
    let garbled = netlist.replacen(&value, &format!("{value}0"), 1);
    assert_ne!(garbled, netlist);

    let expected = "build/wires/dfrtp_4_Q_met1_s300.spice: Magic's netlist differs from the one build/wires/dfrtp_4_Q_met1_s300.json was built from";
    for (changed, log) in [(&netlist[..netlist.len() / 2], "truncated"), (garbled.as_str(), "garbled"), (another.as_str(), "replaced")] {
        std::fs::write(&spice, changed).unwrap();
        let message = project.fails(&Project::reduce_args("sets-r"), log);
        assert!(message.contains(expected), "{log}: {message}");
    }
}

// A failed or interrupted reduce leaves SPEF that the bench refuses, and the bench and the wire check
// get as far as ngspice on the SPEF of a complete reduce. The interrupted wire check keeps neither
// its report nor its histograms.
#[test]
fn spef_of_a_failed_or_interrupted_reduce_is_refused() {
    let project = Project::new("spef");
    project.wires("sets-a");
    let reduce = Project::reduce_args("sets-r");
    project.succeeds(&reduce, "reduce");
    let record = project.path("build/spef/unseen.set.json");
    let complete = std::fs::read_to_string(&record).ok();
    let bench = project.bench_args("build/run/bench");
    let bench: Vec<&str> = bench.iter().map(String::as_str).collect();

    // a reduce that fails on a ladder
    let ladder = project.path("build/wires/dfrtp_4_Q_met1_s300.json");
    let kept = std::fs::read_to_string(&ladder).unwrap();
    std::fs::write(&ladder, &kept[..kept.len() / 2]).unwrap();
    project.fails(&reduce, "failed");
    std::fs::write(&ladder, &kept).unwrap();
    let message = project.fails(&bench, "refused");
    assert!(message.contains("build/spef/unseen.set.json: no set record, so the SPEF of the unseen set is unfinished"), "{message}");

    // the record of the complete run put back
    std::fs::write(&record, complete.expect("a complete reduce writes its set record")).unwrap();
    let (code, message) = interrupt_at_child(&project, &bench, "bench", false);
    assert_eq!((code, message.as_str()), (130, "igrc: interrupted (SIGINT)\n"));

    for stale in ["out/wire_check.md", "out/wire_check/met1.svg", "out/wire_check/met4.svg"] {
        std::fs::create_dir_all(project.path(stale).parent().unwrap()).unwrap();
        std::fs::write(project.path(stale), "left by an earlier run").unwrap();
    }
    let limits = limits();
    let check =
        ["wire-check", "--cell", "sky130_fd_sc_hd__dfrtp_4", "--corner", "tt", "--jobs", "1", "--run", "sets-w", "--out", "out", "--limits", &limits];
    let (code, message) = interrupt_at_child(&project, &check, "check", false);
    assert_eq!(code, 130, "{message}");
    assert_eq!(message, "igrc: interrupted (SIGINT); the wire check left neither its report nor its histograms in out\n");
    assert!(!project.path("out/wire_check.md").exists() && !project.path("out/wire_check").exists());

    // a reduce interrupted once it has cleared its report
    std::fs::write(project.path("out/reduction.md"), "left by the complete run").unwrap();
    let mut running = project.command(&reduce, "interrupted").spawn().unwrap();
    wait_until(&mut running, "the report cleared", || !project.path("out/reduction.md").exists());
    assert_eq!(unsafe { libc::kill(running.id() as i32, libc::SIGINT) }, 0);
    let code = exit_code(&mut running);
    let message = project.log("interrupted");
    assert_eq!(code, 130, "{message}");
    assert_eq!(
        message,
        "igrc: interrupted (SIGINT); the SPEF of the unseen set has no set record, so igrc bench wire and igrc wire-check will refuse it\n"
    );
    let message = project.fails(&bench, "refused again");
    assert!(message.contains("build/spef/unseen.set.json: no set record"), "{message}");
}

#[test]
fn a_failed_wire_check_leaves_no_report_or_histograms() {
    let project = Project::new("check");
    for stale in ["out/wire_check.md", "out/wire_check/met1.svg", "out/wire_check/met4.svg"] {
        std::fs::create_dir_all(project.path(stale).parent().unwrap()).unwrap();
        std::fs::write(project.path(stale), "left by an earlier run").unwrap();
    }
    let message = project.fails(&["wire-check", "--run", "sets-w", "--out", "out", "--limits", "nokit.toml"], "check");
    assert!(message.contains("nokit.toml: cannot read the specification"), "{message}");
    assert!(!project.path("out/wire_check.md").exists() && !project.path("out/wire_check").exists());
}
