use crate::spice::measure::{error_line, parse_points, Point};
use crate::spice::template::Deck;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Usage {
    pub processes: u64,
    pub simulations: u64,
    pub cpu_seconds: f64,
    pub load_seconds: f64,
}

impl Usage {
    pub fn add(&mut self, other: &Usage) {
        self.processes += other.processes;
        self.simulations += other.simulations;
        self.cpu_seconds += other.cpu_seconds;
        self.load_seconds += other.load_seconds;
    }
}

pub struct Run {
    pub deck: PathBuf,
    pub log: String,
    pub usage: Usage,
}

impl Run {
    pub fn shown(&self) -> String {
        self.deck.display().to_string()
    }

    pub fn points(&self, names: &[&str], count: usize) -> Result<Vec<Point>> {
        parse_points(&self.log, &self.shown(), names, count)
    }
}

const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

pub fn run_deck(folder: &Path, name: &str, rendered: &Deck) -> Result<Run> {
    std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make run folder", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
    let deck = folder.join(format!("{name}.sp"));
    let log_path = folder.join(format!("{name}.log"));
    std::fs::write(&deck, &rendered.text)?;

    // a log left by an earlier run must never be read as this one's
    crate::run::remove(&log_path)?;
    crate::run::deck_started(folder);
    let waited = start_and_wait(folder, name, &deck);
    crate::run::deck_ended(folder);
    let (status, cpu_seconds) = waited?;
    let mut log = std::fs::read_to_string(&log_path).with_context(|| format!("{}: ngspice wrote no log", deck.display()))?;
    log.push_str(&std::fs::read_to_string(folder.join(format!("{name}.err"))).unwrap_or_default());
    if let Some(report) = first_error(&log, rendered, &deck) {
        bail!("{report}");
    }
    if status != 0 {
        bail!("{}: ngspice exited with status {status}; see {}", deck.display(), log_path.display());
    }

    // ngspice closes every analysis with its count of data rows
    let simulations = log.lines().filter(|line| line.trim_start().starts_with("No. of Data Rows")).count() as u64;
    let load_seconds = log
        .lines()
        .find_map(|line| line.trim().strip_prefix("Netlist loading time ="))
        .map(|value| value.trim().parse::<f64>())
        .transpose()
        .with_context(|| format!("{}: unreadable netlist loading time", log_path.display()))?
        .unwrap_or(f64::NAN);
    if !load_seconds.is_finite() {
        bail!("{}: the log has no netlist loading time, so the deck lacks its rusage line", log_path.display());
    }
    Ok(Run { deck, log, usage: Usage { processes: 1, simulations, cpu_seconds, load_seconds } })
}

// the measure that an error line and the two after it name
pub fn failed_measure(lines: &[&str]) -> Option<String> {
    lines.iter().take(3).find_map(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["Error:", "measure", name, ..] => Some(name.trim_end_matches(':').to_string()),
            [command, _, name, ..] if command.eq_ignore_ascii_case("meas") => Some(name.to_string()),
            _ => None,
        }
    })
}

// first error and its cause, traced to the template
pub fn first_error(log: &str, rendered: &Deck, deck: &Path) -> Option<String> {
    let lines: Vec<&str> = log.lines().collect();
    let index = lines.iter().position(|line| error_line(line))?;
    let shown: Vec<&str> = lines[index..].iter().take(2).map(|line| line.trim()).filter(|line| !line.is_empty()).collect();
    let measure = failed_measure(&lines[index..]);
    let place = match measure.as_deref().and_then(|name| rendered.measure_origin(name)) {
        Some((deck_line, origin)) => format!("{}:{} (generated as {}:{deck_line})", origin.file, origin.line, deck.display()),
        None => deck.display().to_string(),
    };
    Some(format!("{place}: ngspice reports at log line {}: {}", index + 1, shown.join(" / ")))
}

fn start_and_wait(folder: &Path, name: &str, deck: &Path) -> Result<(i32, f64)> {
    // ngspice's own OpenMP loop would take every core, so each process is held to one thread
    let mut command = Command::new("ngspice");
    command
        .args(["-b", &format!("{name}.sp"), "-o", &format!("{name}.log")])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(Stdio::null())
        .stderr(Stdio::from(std::fs::File::create(folder.join(format!("{name}.err")))?));
    let ended = spawn_and_wait(&mut command, &deck.display().to_string(), "ngspice")?;
    let code = match ended.exit {
        Exit::Status(code) => code,
        Exit::Signal(signal) => 128 + signal,
    };
    Ok((code, ended.cpu_seconds))
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Exit {
    Status(i32),
    Signal(i32),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ended {
    pub exit: Exit,
    pub cpu_seconds: f64,
}

// own process group, tracked for interrupts
pub fn spawn_and_wait(command: &mut Command, label: &str, program: &str) -> Result<Ended> {
    crate::run::own_group(command);
    let child = command.spawn().with_context(|| format!("{label}: cannot start {program}"))?;
    let pid = child.id() as i32;
    let Some(registered) = crate::run::Registered::new(pid) else {
        unsafe { libc::kill(-pid, libc::SIGKILL) };
        let _ = wait_with_usage(pid, None);
        bail!("{label}: too many child processes at once to track");
    };
    wait_with_usage(pid, Some(registered)).with_context(|| format!("{label}: waiting for {program}"))
}

// The pid leaves the registry after the child has exited but before it is reaped, so that an
// interrupt never signals a pid that the system may have given to another process.
pub fn wait_with_usage(pid: i32, registered: Option<crate::run::Registered>) -> Result<Ended> {
    let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
    while unsafe { libc::waitid(libc::P_PID, pid as libc::id_t, &mut info, libc::WEXITED | libc::WNOWAIT) } != 0 {
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            bail!("waitid failed: {error}");
        }
    }
    drop(registered);

    let mut status: libc::c_int = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        let waited = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if waited == pid {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            bail!("wait4 failed: {error}");
        }
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    let cpu_seconds = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    let exit = if libc::WIFEXITED(status) { Exit::Status(libc::WEXITSTATUS(status)) } else { Exit::Signal(libc::WTERMSIG(status)) };
    Ok(Ended { exit, cpu_seconds })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("igrc-runner-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        path
    }

    fn deck(text: &str) -> Deck {
        crate::spice::template::render(text, &Default::default(), "decks/rc.sp").unwrap()
    }

    const RC: &str = "rc step\nv1 a 0 pwl(0 0 1n 0 1.01n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\nrusage everything\necho \"igrc_point 0\"\ntran 10p 5n\nmeas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\necho \"igrc_done\"\n.endc\n.end\n";

    #[test]
    fn runs_a_deck_and_counts_it() {
        let run = run_deck(&folder("good"), "rc", &deck(RC)).unwrap();
        assert_eq!(run.usage.processes, 1);
        assert_eq!(run.usage.simulations, 1);
        assert!(run.usage.cpu_seconds > 0.0);
        let points = crate::spice::measure::parse_points(&run.log, "rc.sp", &["delay"], 1).unwrap();
        let expected = 1e3 * 1e-12 * std::f64::consts::LN_2;
        assert!((points[0]["delay"] - expected).abs() < 0.02 * expected, "{}", points[0]["delay"]);
    }

    #[test]
    fn an_error_in_the_deck_stops_the_step() {
        let bad = RC.replace("r1 a b 1k", "r1 a b 1k\nq9 a b nomodel");
        let outcome = run_deck(&folder("bad"), "rc", &deck(&bad))
            .and_then(|run| crate::spice::measure::parse_points(&run.log, "rc.sp", &["delay"], 1).map(|_| ()));
        assert!(outcome.is_err());
    }

    #[test]
    fn a_non_zero_exit_stops_the_step() {
        let quitting = RC.replace("echo \"igrc_done\"", "quit 3");
        let error = run_deck(&folder("exit"), "rc", &deck(&quitting)).err().expect("a non-zero exit must fail");
        assert!(error.to_string().contains("exited with status"), "{error}");
    }

    #[test]
    fn a_misspelt_measure_names_its_template_line_and_the_cause() {
        let misspelt = RC.replace("meas tran delay trig", "meas tran delay trgi");
        let error = run_deck(&folder("misspelt"), "rc", &deck(&misspelt)).err().expect("a misspelt measure must fail").to_string();
        assert!(error.starts_with("decks/rc.sp:9 (generated as "), "{error}");
        assert!(error.contains("Error: measure  delay") && error.contains("no such function as 'trgi'"), "{error}");
    }
}
