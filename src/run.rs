use anyhow::{bail, Context, Result};
use indicatif::{MultiProgress, ProgressBar, ProgressDrawTarget, ProgressStyle};
use std::fs::{File, OpenOptions};
use std::io::{IsTerminal, Read, Write};
use std::os::fd::AsRawFd;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicBool, AtomicI32, AtomicPtr, AtomicU64, Ordering};
use std::sync::{Mutex, OnceLock};

// run folders

pub fn run_root(build: &Path, run: &str) -> Result<PathBuf> {
    let allowed = |c: char| c.is_ascii_alphanumeric() || matches!(c, '-' | '_' | '.');
    if run.is_empty() || run.starts_with('.') || !run.chars().all(allowed) {
        bail!("--run {run:?}: a run name is letters, digits, '-', '_' and '.', and does not begin with '.'");
    }
    Ok(build.join("run").join(run))
}

// the one place that names a run's folder
pub fn claim(build: &Path, run: &str) -> Result<RunFolder> {
    RunFolder::claim(&run_root(build, run)?)
}

pub fn pair_folder(command_root: &Path, corner: &str, cell: &str) -> PathBuf {
    command_root.join(corner).join(cell)
}

pub struct RunFolder {
    root: PathBuf,
    _lock: File,
}

impl RunFolder {
    // the flock goes with the open file, so it is released when the process ends however it ends
    pub fn claim(root: &Path) -> Result<RunFolder> {
        std::fs::create_dir_all(root).with_context(|| format!("{}: cannot make run folder", root.display()))?;
        let path = root.join("lock");
        let mut file = OpenOptions::new()
            .read(true)
            .write(true)
            .create(true)
            .truncate(false)
            .open(&path)
            .with_context(|| format!("{}: cannot open", path.display()))?;
        if unsafe { libc::flock(file.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) } != 0 {
            let error = std::io::Error::last_os_error();
            if error.raw_os_error() != Some(libc::EWOULDBLOCK) {
                return Err(error).with_context(|| format!("{}: cannot lock", path.display()));
            }
            let mut holder = String::new();
            let _ = file.read_to_string(&mut holder);
            let holder = match holder.trim() {
                "" => "another igrc process".to_string(),
                pid => format!("igrc process {pid}"),
            };
            bail!("{}: run folder in use by {holder}; wait for it to end or give another --run", root.display());
        }
        file.set_len(0).and_then(|_| writeln!(file, "{}", std::process::id())).with_context(|| format!("{}: cannot write", path.display()))?;
        Ok(RunFolder { root: root.to_path_buf(), _lock: file })
    }

    // a command's own folder, emptied of what an earlier run of the same name left there
    pub fn fresh(&self, command: &str) -> Result<PathBuf> {
        let folder = self.root.join(command);
        match std::fs::remove_dir_all(&folder) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("{}: cannot clear", folder.display()));
            }
            _ => {}
        }
        std::fs::create_dir_all(&folder).with_context(|| format!("{}: cannot make run folder", folder.display()))?;
        Ok(folder)
    }
}

// outputs

static TEMPORARIES: AtomicU64 = AtomicU64::new(0);

pub fn write(path: &Path, text: &str) -> Result<()> {
    write_with(path, |file| file.write_all(text.as_bytes()))
}

// the text goes to a hidden file beside the target, which is renamed over it only when complete
pub fn write_with(path: &Path, fill: impl FnOnce(&mut File) -> std::io::Result<()>) -> Result<()> {
    let name = path.file_name().with_context(|| format!("{}: no file name", path.display()))?.to_string_lossy();
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make folder", folder.display()))?;
    let temporary = folder.join(format!(".{name}.{}.{}.tmp", std::process::id(), TEMPORARIES.fetch_add(1, Ordering::Relaxed)));
    let written = OpenOptions::new().write(true).create_new(true).open(&temporary).and_then(|mut file| {
        fill(&mut file)?;
        file.sync_all()?;
        std::fs::rename(&temporary, path)
    });
    if let Err(error) = written {
        let _ = std::fs::remove_file(&temporary);
        return Err(error).with_context(|| format!("{}: cannot write", path.display()));
    }
    Ok(())
}

pub fn remove(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(error).with_context(|| format!("{}: cannot remove", path.display())),
        _ => Ok(()),
    }
}

// cpu time of this process, its thread or its waited-for children
pub fn cpu_seconds(who: libc::c_int) -> Result<f64> {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    if unsafe { libc::getrusage(who, &mut usage) } != 0 {
        return Err(std::io::Error::last_os_error()).context("getrusage");
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    Ok(seconds(usage.ru_utime) + seconds(usage.ru_stime))
}

// child processes

const SLOTS: usize = 1024;

// pids of live ngspice processes, each the leader of its own group; 0 is a free slot
static CHILDREN: [AtomicI32; SLOTS] = [const { AtomicI32::new(0) }; SLOTS];

pub struct Registered {
    slot: usize,
}

impl Registered {
    pub fn new(pid: i32) -> Option<Registered> {
        (0..SLOTS).find(|&slot| CHILDREN[slot].compare_exchange(0, pid, Ordering::SeqCst, Ordering::SeqCst).is_ok()).map(|slot| Registered { slot })
    }
}

impl Drop for Registered {
    fn drop(&mut self) {
        CHILDREN[self.slot].store(0, Ordering::SeqCst);
    }
}

// A terminal's interrupt no longer reaches a child in its own group, so igrc ends it. The parent-death
// signal covers a child that igrc has started but not yet registered when it is killed.
pub fn own_group(command: &mut Command) {
    let parent = std::process::id() as libc::pid_t;
    command.process_group(0);
    unsafe {
        command.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL) != 0 || libc::getppid() != parent {
                return Err(std::io::Error::from_raw_os_error(libc::ESRCH));
            }
            Ok(())
        });
    }
}

pub fn end_children() {
    end_groups(&CHILDREN);
}

// Only atomics, kill and waitpid, as a signal handler calls it. Other threads go on starting
// children while the handler runs, so it waits only for the groups it has killed. A child started
// later dies with igrc through its parent-death signal.
fn end_groups(slots: &[AtomicI32]) {
    let mut killed = [0; SLOTS];
    let count = kill_groups(slots, &mut killed);
    reap(&killed[..count]);
}

fn kill_groups(slots: &[AtomicI32], killed: &mut [i32]) -> usize {
    let mut count = 0;
    for slot in slots {
        let pid = slot.load(Ordering::SeqCst);
        if pid > 0 && count < killed.len() {
            unsafe { libc::kill(-pid, libc::SIGKILL) };
            killed[count] = pid;
            count += 1;
        }
    }
    count
}

fn reap(killed: &[i32]) {
    for &pid in killed {
        unsafe { libc::waitpid(pid, std::ptr::null_mut(), 0) };
    }
}

// what an interrupt leaves behind, said in one line before igrc exits
static NOTE: AtomicPtr<&'static [u8]> = AtomicPtr::new(std::ptr::null_mut());

// signals that arrive while an output is being put in place wait here
static HOLDING: AtomicBool = AtomicBool::new(false);
static HELD: AtomicI32 = AtomicI32::new(0);

// The note is leaked, because the handler may still be reading the one it replaces.
pub fn note_interrupt(note: &str) {
    let note = if note.is_empty() { std::ptr::null_mut() } else { Box::leak(Box::new(&*Box::leak(note.as_bytes().into()))) as *mut _ };
    NOTE.store(note, Ordering::SeqCst);
}

fn say(text: &[u8]) {
    unsafe { libc::write(libc::STDERR_FILENO, text.as_ptr().cast(), text.len()) };
}

// runs in the signal handler, so no allocation and no lock
fn stop(signal: libc::c_int) -> ! {
    end_children();
    say(if signal == libc::SIGINT { b"igrc: interrupted (SIGINT)" } else { b"igrc: interrupted (SIGTERM)" });
    let note = NOTE.load(Ordering::SeqCst);
    if !note.is_null() {
        say(b"; ");
        say(unsafe { *note });
    }
    say(b"\n");
    unsafe { libc::_exit(128 + signal) };
}

extern "C" fn on_signal(signal: libc::c_int) {
    if HOLDING.load(Ordering::SeqCst) {
        HELD.store(signal, Ordering::SeqCst);
        return;
    }
    stop(signal);
}

// Steps that must finish together, such as two renames, run with SIGINT and SIGTERM held back.
pub fn uninterrupted<T>(steps: impl FnOnce() -> T) -> T {
    HOLDING.store(true, Ordering::SeqCst);
    let done = steps();
    HOLDING.store(false, Ordering::SeqCst);
    let signal = HELD.swap(0, Ordering::SeqCst);
    if signal != 0 {
        stop(signal);
    }
    done
}

pub fn end_children_on_signals() -> Result<()> {
    let signals = [libc::SIGINT, libc::SIGTERM];
    for signal in signals {
        unsafe {
            let mut action: libc::sigaction = std::mem::zeroed();
            action.sa_sigaction = on_signal as extern "C" fn(libc::c_int) as libc::sighandler_t;
            libc::sigemptyset(&mut action.sa_mask);
            for other in signals {
                libc::sigaddset(&mut action.sa_mask, other);
            }
            if libc::sigaction(signal, &action, std::ptr::null_mut()) != 0 {
                return Err(std::io::Error::last_os_error()).context("cannot set the interrupt handler");
            }
        }
    }
    Ok(())
}

// progress

struct Display {
    bars: Option<MultiProgress>,
    pairs: Mutex<Vec<Pair>>,
}

struct Pair {
    folder: PathBuf,
    label: String,
    bar: ProgressBar,
    started: u64,
}

static DISPLAY: OnceLock<Display> = OnceLock::new();

// bars only on a terminal, and otherwise one plain line as each pair ends
pub fn show_progress() {
    DISPLAY.get_or_init(|| Display {
        bars: std::io::stderr().is_terminal().then(|| MultiProgress::with_draw_target(ProgressDrawTarget::stderr())),
        pairs: Mutex::new(Vec::new()),
    });
}

pub fn track(folder: &Path, label: &str, planned: u64) {
    let Some(display) = DISPLAY.get() else { return };
    let bar = match &display.bars {
        Some(bars) => {
            let bar = bars.add(ProgressBar::new(planned));
            let style = ProgressStyle::with_template("{prefix:<32} [{bar:30}] {pos}/{len} decks {msg}").expect("progress template");
            bar.set_style(style.progress_chars("=> "));
            bar.set_prefix(label.to_string());
            bar
        }
        None => ProgressBar::hidden(),
    };
    bar.set_length(planned);
    display.pairs.lock().unwrap().push(Pair { folder: folder.to_path_buf(), label: label.into(), bar, started: 0 });
}

fn with_pair(deck: &Path, action: impl FnOnce(&mut Pair)) {
    let Some(display) = DISPLAY.get() else { return };
    let mut pairs = display.pairs.lock().unwrap();
    if let Some(pair) = pairs.iter_mut().find(|pair| deck.starts_with(&pair.folder)) {
        action(pair);
    }
}

// a step that adds decks, such as a refinement between grid points, raises the count planned
pub fn deck_started(deck: &Path) {
    with_pair(deck, |pair| {
        pair.started += 1;
        if pair.started > pair.bar.length().unwrap_or(0) {
            pair.bar.set_length(pair.started);
        }
    });
}

pub fn deck_ended(deck: &Path) {
    with_pair(deck, |pair| pair.bar.inc(1));
}

pub fn finish(folder: &Path, passed: bool) {
    let Some(display) = DISPLAY.get() else { return };
    let mut pairs = display.pairs.lock().unwrap();
    let Some(index) = pairs.iter().position(|pair| pair.folder == folder) else { return };
    let pair = pairs.remove(index);
    let verdict = if passed { "done" } else { "failed" };
    if display.bars.is_some() {
        pair.bar.abandon_with_message(verdict);
    } else {
        eprintln!("igrc: {}: {} of {} decks, {verdict}", pair.label, pair.bar.position(), pair.bar.length().unwrap_or(0));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // a child registered between the kill and the wait is left to its parent-death signal
    #[test]
    fn the_handler_waits_only_for_the_children_it_killed() {
        let slots: [AtomicI32; 4] = [const { AtomicI32::new(0) }; 4];
        let start = || {
            let mut command = Command::new("sleep");
            command.arg("30").process_group(0);
            command.spawn().unwrap().id() as i32
        };
        let first = start();
        slots[0].store(first, Ordering::SeqCst);
        let mut killed = [0; 4];
        let count = kill_groups(&slots, &mut killed);
        let late = start();
        slots[1].store(late, Ordering::SeqCst);
        reap(&killed[..count]);

        assert_eq!(&killed[..count], &[first]);
        assert_eq!(unsafe { libc::waitpid(late, std::ptr::null_mut(), libc::WNOHANG) }, 0, "the late child was waited for");
        unsafe { libc::kill(-late, libc::SIGKILL) };
        unsafe { libc::waitpid(late, std::ptr::null_mut(), 0) };
    }

    fn scratch(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("igrc-run-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    fn listing(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into()).collect();
        names.sort();
        names
    }

    #[test]
    fn run_names_are_one_path_component() {
        let build = Path::new("build");
        assert_eq!(run_root(build, "ci-20261219T224218Z").unwrap(), Path::new("build/run/ci-20261219T224218Z"));
        assert_eq!(run_root(build, "local_2.b").unwrap(), Path::new("build/run/local_2.b"));
        for bad in ["", ".", "..", ".hidden", "a/b", "../x", "a b"] {
            assert!(run_root(build, bad).is_err(), "{bad:?}");
        }
        let root = run_root(build, "local").unwrap();
        assert_eq!(
            pair_folder(&root.join("characterise"), "tt", "sky130_fd_sc_hd__dfrtp_4"),
            Path::new("build/run/local/characterise/tt/sky130_fd_sc_hd__dfrtp_4")
        );
    }

    #[test]
    fn a_held_run_folder_is_refused_with_the_holder_pid() {
        let root = scratch("lock").join("run").join("local");
        let held = RunFolder::claim(&root).unwrap();
        let error = RunFolder::claim(&root).err().expect("a second claim must be refused").to_string();
        assert!(error.contains(&format!("in use by igrc process {}", std::process::id())), "{error}");
        let other = RunFolder::claim(&root.with_file_name("other")).unwrap();
        drop(held);
        let again = RunFolder::claim(&root).unwrap();
        drop((other, again));
        let _ = std::fs::remove_dir_all(root.parent().unwrap().parent().unwrap());
    }

    #[test]
    fn a_fresh_command_folder_holds_nothing_from_an_earlier_run() {
        let root = scratch("fresh").join("run").join("local");
        let stale = root.join("characterise/tt/sky130_fd_sc_hd__clkbuf_8/leakage/leakage.log");
        std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
        std::fs::write(&stale, "stale").unwrap();
        std::fs::create_dir_all(root.join("check/tt")).unwrap();
        let run = RunFolder::claim(&root).unwrap();
        let folder = run.fresh("characterise").unwrap();
        assert_eq!(folder, root.join("characterise"));
        assert!(listing(&folder).is_empty());
        assert_eq!(listing(&root), ["characterise", "check", "lock"]);
        let _ = std::fs::remove_dir_all(root.parent().unwrap().parent().unwrap());
    }

    #[test]
    fn writes_leave_no_temporary_file() {
        let folder = scratch("write");
        let target = folder.join("deep/CELL.lib");
        write(&target, "library (a) {}\n").unwrap();
        write(&target, "library (b) {}\n").unwrap();
        assert_eq!(std::fs::read_to_string(&target).unwrap(), "library (b) {}\n");
        assert_eq!(listing(&folder.join("deep")), ["CELL.lib"]);
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_failed_write_keeps_the_old_target_whole() {
        let folder = scratch("partial");
        let target = folder.join("CELL.json");
        write(&target, "{\"old\": 1}").unwrap();
        let error = write_with(&target, |file| {
            file.write_all(b"{\"new\": ")?;
            Err(std::io::Error::other("stopped halfway"))
        })
        .unwrap_err();
        assert!(format!("{error:#}").contains("stopped halfway"), "{error:#}");
        assert_eq!(std::fs::read_to_string(&target).unwrap(), "{\"old\": 1}");
        assert_eq!(listing(&folder), ["CELL.json"]);

        // a folder in the target's place makes the rename fail
        let blocked = folder.join("blocked");
        std::fs::create_dir_all(blocked.join("inside")).unwrap();
        assert!(write(&blocked, "text").is_err());
        assert_eq!(listing(&folder), ["CELL.json", "blocked"]);
        assert!(write(Path::new(""), "text").is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn remove_takes_a_missing_file() {
        let folder = scratch("remove");
        remove(&folder.join("absent.json")).unwrap();
        std::fs::write(folder.join("present.json"), "[]").unwrap();
        remove(&folder.join("present.json")).unwrap();
        assert!(listing(&folder).is_empty());
        assert!(remove(&folder).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn ending_children_kills_their_whole_group() {
        let mut command = Command::new("sh");
        command.args(["-c", "sleep 60 & wait"]);
        own_group(&mut command);
        let pid = command.spawn().unwrap().id() as i32;

        // a registry of its own, as the shared one holds the ngspice processes of other tests
        let slots = [AtomicI32::new(0), AtomicI32::new(pid)];
        let mut polls = 0;
        while group_members(pid) < 2 {
            polls += 1;
            assert!(polls < 400, "sleep never started");
            std::thread::sleep(std::time::Duration::from_millis(5));
        }
        end_groups(&slots);
        let mut polls = 0;
        while group_members(pid) > 0 {
            polls += 1;
            assert!(polls < 400, "group {pid} outlived end_children");
            std::thread::sleep(std::time::Duration::from_millis(5));
        }
    }

    // A forked child takes the handler, so the test process keeps its own. The child empties its copy
    // of the registry first, because the slots may hold ngspice processes of other tests.
    fn interrupted_child(note: Option<&str>, steps: fn()) -> (i32, String) {
        let note = note.map_or(std::ptr::null_mut(), |note| Box::leak(Box::new(&*Box::leak(note.as_bytes().into()))) as *mut _);
        let mut pipe = [0; 2];
        assert_eq!(unsafe { libc::pipe(pipe.as_mut_ptr()) }, 0);
        let pid = unsafe { libc::fork() };
        if pid == 0 {
            for slot in &CHILDREN {
                slot.store(0, Ordering::SeqCst);
            }
            NOTE.store(note, Ordering::SeqCst);
            unsafe { libc::dup2(pipe[1], libc::STDERR_FILENO) };
            if end_children_on_signals().is_ok() {
                steps();
            }
            unsafe { libc::_exit(0) };
        }
        unsafe { libc::close(pipe[1]) };
        let mut text = String::new();
        unsafe { <File as std::os::fd::FromRawFd>::from_raw_fd(pipe[0]) }.read_to_string(&mut text).unwrap();
        let mut status = 0;
        assert_eq!(unsafe { libc::waitpid(pid, &mut status, 0) }, pid);
        assert!(libc::WIFEXITED(status), "status {status}");
        (libc::WEXITSTATUS(status), text)
    }

    #[test]
    fn a_signal_inside_uninterrupted_steps_waits_for_their_end() {
        let (code, text) = interrupted_child(Some("the test note"), || {
            if uninterrupted(|| 7) == 7 {
                say(b"quiet\n");
            }
            uninterrupted(|| {
                unsafe { libc::kill(libc::getpid(), libc::SIGINT) };
                say(b"steps done\n");
            });
            say(b"after the steps\n");
        });
        assert_eq!((code, text.as_str()), (130, "quiet\nsteps done\nigrc: interrupted (SIGINT); the test note\n"));

        let (code, text) = interrupted_child(None, || {
            unsafe { libc::kill(libc::getpid(), libc::SIGTERM) };
            say(b"not reached\n");
        });
        assert_eq!((code, text.as_str()), (143, "igrc: interrupted (SIGTERM)\n"));
    }

    // live members of a process group, zombies left out
    fn group_members(group: i32) -> usize {
        let mut count = 0;
        for entry in std::fs::read_dir("/proc").unwrap().flatten() {
            let Ok(stat) = std::fs::read_to_string(entry.path().join("stat")) else { continue };
            let Some((_, rest)) = stat.rsplit_once(')') else { continue };
            let fields: Vec<&str> = rest.split_whitespace().collect();
            if fields.len() > 2 && fields[0] != "Z" && fields[2] == group.to_string() {
                count += 1;
            }
        }
        count
    }

    #[test]
    fn registry_slots_are_taken_and_given_back() {
        let first = Registered::new(i32::MAX - 1).unwrap();
        let second = Registered::new(i32::MAX - 2).unwrap();
        assert_ne!(first.slot, second.slot);
        let slot = first.slot;
        drop(first);
        assert_eq!(CHILDREN[slot].load(Ordering::SeqCst), 0);
        assert_eq!(CHILDREN[second.slot].load(Ordering::SeqCst), i32::MAX - 2);
    }
}
