use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::time::Duration;

const POLLS: usize = 3000;
const POLL: Duration = Duration::from_millis(10);
const AFTER_EXIT: usize = 20;

fn igrc(folder: &Path, args: &[&str], log: &str) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_igrc"));
    command.args(args).current_dir(folder).stdin(Stdio::null()).stdout(Stdio::null()).stderr(std::fs::File::create(folder.join(log)).unwrap());
    command
}

// a project folder of its own: its own build/, and the decks of this tree
fn project(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("igrc-interrupt-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::os::unix::fs::symlink(Path::new(env!("CARGO_MANIFEST_DIR")).join("decks"), folder.join("decks")).unwrap();
    let status = igrc(&folder, &["kit"], "kit.err").status().unwrap();
    assert!(status.success(), "igrc kit: {}", std::fs::read_to_string(folder.join("kit.err")).unwrap());
    folder
}

struct Process {
    pid: i32,
    parent: i32,
    command: String,
    zombie: bool,
    cwd: Option<PathBuf>,
}

fn processes() -> Vec<Process> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<i32>() else { continue };
        let Ok(stat) = std::fs::read_to_string(entry.path().join("stat")) else { continue };
        let (Some(open), Some(close)) = (stat.find('('), stat.rfind(')')) else { continue };
        let fields: Vec<&str> = stat[close + 1..].split_whitespace().collect();
        if fields.len() < 2 {
            continue;
        }
        found.push(Process {
            pid,
            parent: fields[1].parse().unwrap_or(0),
            command: stat[open + 1..close].to_string(),
            zombie: fields[0] == "Z",
            cwd: std::fs::read_link(entry.path().join("cwd")).ok(),
        });
    }
    found
}

// ngspice processes that are alive and run in this project's folders
fn ngspice_in(folder: &Path) -> Vec<i32> {
    processes()
        .into_iter()
        .filter(|process| process.command == "ngspice" && !process.zombie && process.cwd.as_deref().is_some_and(|cwd| cwd.starts_with(folder)))
        .map(|process| process.pid)
        .collect()
}

fn wait_for_ngspice_child(igrc: &mut Child) -> i32 {
    for _ in 0..POLLS {
        if let Some(child) = processes().into_iter().find(|process| process.command == "ngspice" && process.parent == igrc.id() as i32) {
            return child.pid;
        }
        assert!(igrc.try_wait().unwrap().is_none(), "igrc ended before it started ngspice");
        std::thread::sleep(POLL);
    }
    panic!("igrc started no ngspice within {POLLS} polls");
}

fn interrupt(signal: i32, expected: i32) {
    let name = format!("signal{signal}");
    let folder = project(&name);
    let pair = ["characterise", "--pair", "sky130_fd_sc_hd__clkbuf_8@tt", "--jobs", "1", "--out", "lib", "--run", "held"];
    let mut running = igrc(&folder, &pair, "held.err").spawn().unwrap();
    let child = wait_for_ngspice_child(&mut running);
    let deck = processes().into_iter().find(|process| process.pid == child).and_then(|process| process.cwd).unwrap();
    assert!(deck.starts_with(folder.join("build/run/held/characterise/tt/sky130_fd_sc_hd__clkbuf_8")), "{}", deck.display());

    // a second run of the same name is refused while the first holds the folder
    let refused = igrc(&folder, &pair, "refused.err").status().unwrap();
    let message = std::fs::read_to_string(folder.join("refused.err")).unwrap();
    assert_eq!(refused.code(), Some(1), "{message}");
    assert!(message.contains(&format!("in use by igrc process {}", running.id())), "{message}");
    assert!(folder.join("build/run/held/characterise/tt/sky130_fd_sc_hd__clkbuf_8").exists());

    assert_eq!(unsafe { libc::kill(running.id() as i32, signal) }, 0);
    let mut status = None;
    for _ in 0..POLLS {
        status = running.try_wait().unwrap();
        if status.is_some() {
            break;
        }
        std::thread::sleep(POLL);
    }
    let status = status.expect("igrc still runs after the signal");
    assert_eq!(status.code(), Some(expected), "{}", std::fs::read_to_string(folder.join("held.err")).unwrap());

    // far fewer polls than the model loading of one deck takes, so ngspice cannot just have finished
    let mut left = ngspice_in(&folder);
    for _ in 0..AFTER_EXIT {
        if left.is_empty() {
            break;
        }
        std::thread::sleep(POLL);
        left = ngspice_in(&folder);
    }
    assert!(left.is_empty(), "ngspice outlived igrc: {left:?}");

    // the lock went with the process, so the next run gets as far as its own arguments
    let next = igrc(&folder, &["characterise", "--pair", "sky130_fd_sc_hd__clkbuf_8@nokit", "--run", "held"], "next.err").status().unwrap();
    let message = std::fs::read_to_string(folder.join("next.err")).unwrap();
    assert_eq!(next.code(), Some(1), "{message}");
    assert!(message.contains("unknown corner nokit"), "{message}");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn sigint_ends_ngspice_and_exits_130() {
    interrupt(libc::SIGINT, 130);
}

#[test]
fn sigterm_ends_ngspice_and_exits_143() {
    interrupt(libc::SIGTERM, 143);
}
