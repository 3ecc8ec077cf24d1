//! One libngspice in this process: loading, the callbacks, commands, background runs and vectors.
//!
//! libngspice keeps global state, so a process holds at most one live session and parallel work
//! is separate `utsig worker` processes. The callbacks write into one process-wide [`Shared`].

use super::ffi::*;
use super::warnings;
use anyhow::{anyhow, bail, Context, Result};
use libloading::Library;
use std::ffi::{c_char, c_int, c_void, CStr, CString};
use std::fs::File;
use std::io::{BufWriter, Write};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicU64, Ordering};
use std::sync::{Condvar, Mutex, OnceLock};

/// The ngspice release this crate was written against; any other is refused at start.
pub const NGSPICE_VERSION: &str = "45";

/// How many recent output lines a failure message quotes.
const QUOTED_LINES: usize = 12;

#[derive(Default)]
struct BgState {
    started: u64,
    ended: u64,
    /// The kernel's id of the background thread, taken in its own callback.
    thread: Option<u64>,
}

/// What the callbacks record; one per process.
struct Shared {
    log: Mutex<Option<BufWriter<File>>>,
    recent: Mutex<Vec<String>>,
    errors: Mutex<Vec<String>>,
    harmless: Mutex<&'static [warnings::Harmless]>,
    /// Warning lines of the command under way that `harmless` does not cover.
    alarms: Mutex<Vec<String>>,
    /// The last alarm ended "from line", so the next line (the deck line) belongs to it.
    continued: AtomicBool,
    status: Mutex<String>,
    exited: AtomicBool,
    exit_detail: Mutex<String>,
    bg: Mutex<BgState>,
    bg_changed: Condvar,
    points: AtomicU64,
    point_limit: AtomicU64,
    over_limit: AtomicBool,
    plots: AtomicU64,
}

fn shared() -> &'static Shared {
    static SHARED: OnceLock<Shared> = OnceLock::new();
    SHARED.get_or_init(|| Shared {
        log: Mutex::new(None),
        recent: Mutex::new(Vec::new()),
        errors: Mutex::new(Vec::new()),
        harmless: Mutex::new(warnings::HARMLESS),
        alarms: Mutex::new(Vec::new()),
        continued: AtomicBool::new(false),
        status: Mutex::new(String::new()),
        exited: AtomicBool::new(false),
        exit_detail: Mutex::new(String::new()),
        bg: Mutex::new(BgState::default()),
        bg_changed: Condvar::new(),
        points: AtomicU64::new(0),
        point_limit: AtomicU64::new(u64::MAX),
        over_limit: AtomicBool::new(false),
        plots: AtomicU64::new(0),
    })
}

fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        return String::new();
    }
    // SAFETY: ngspice passes NUL-terminated strings that live for the call.
    unsafe { CStr::from_ptr(pointer) }.to_string_lossy().into_owned()
}

unsafe extern "C" fn send_char(line: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = text(line);
    let state = shared();
    if let Ok(mut log) = state.log.lock() {
        if let Some(file) = log.as_mut() {
            let _ = writeln!(file, "{line}");
        }
    }
    let lower = line.to_ascii_lowercase();
    if lower.starts_with("stderr error") || lower.starts_with("stderr fatal") {
        state.errors.lock().unwrap().push(line.clone());
    }

    // Unlisted warnings
    if state.continued.swap(false, Ordering::SeqCst) {
        if let Some(last) = state.alarms.lock().unwrap().last_mut() {
            last.push_str("\n    ");
            last.push_str(warnings::bare(&line));
        }
    } else if warnings::is_unlisted(*state.harmless.lock().unwrap(), &line) {
        state.alarms.lock().unwrap().push(warnings::bare(&line).to_string());
        state.continued.store(lower.trim_end().ends_with("from line"), Ordering::SeqCst);
        // Wakes the waiter, which halts a run under way.
        let _guard = state.bg.lock().unwrap();
        state.bg_changed.notify_all();
    }
    let mut recent = state.recent.lock().unwrap();
    recent.push(line);
    if recent.len() > 4 * QUOTED_LINES {
        let cut = recent.len() - QUOTED_LINES;
        recent.drain(..cut);
    }
    0
}

unsafe extern "C" fn send_stat(status: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    *shared().status.lock().unwrap() = text(status);
    0
}

unsafe extern "C" fn controlled_exit(status: c_int, unload: NgBool, quit: NgBool, _id: c_int, _user: *mut c_void) -> c_int {
    let state = shared();
    *state.exit_detail.lock().unwrap() =
        format!("ngspice exited (status {status}, {}{})", if quit { "quit requested" } else { "error" }, if unload { ", unload asked" } else { "" });
    state.exited.store(true, Ordering::SeqCst);
    // Wake a waiter: the background thread may never report its end after this.
    let _guard = state.bg.lock().unwrap();
    state.bg_changed.notify_all();
    0
}

unsafe extern "C" fn send_data(_values: *mut VecValuesAll, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    let state = shared();
    let points = state.points.fetch_add(1, Ordering::SeqCst) + 1;
    if points > state.point_limit.load(Ordering::SeqCst) && !state.over_limit.swap(true, Ordering::SeqCst) {
        let _guard = state.bg.lock().unwrap();
        state.bg_changed.notify_all();
    }
    0
}

unsafe extern "C" fn send_init_data(_info: *mut VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    shared().plots.fetch_add(1, Ordering::SeqCst);
    0
}

/// The kernel's id of the calling thread, from /proc/thread-self ("PID/task/TID").
fn thread_id() -> Option<u64> {
    std::fs::read_link("/proc/thread-self").ok()?.file_name()?.to_str()?.parse().ok()
}

unsafe extern "C" fn bg_thread_running(not_running: NgBool, _id: c_int, _user: *mut c_void) -> c_int {
    let state = shared();
    let thread = thread_id();
    let mut bg = state.bg.lock().unwrap();
    bg.thread = thread;
    if not_running {
        bg.ended += 1;
    } else {
        bg.started += 1;
    }
    state.bg_changed.notify_all();
    0
}

/// The libngspice to load: the given path, else $NGSPICE_LIBRARY_PATH, else the machine's.
pub fn library_path(given: Option<&Path>) -> PathBuf {
    if let Some(path) = given {
        return path.to_path_buf();
    }
    match std::env::var_os("NGSPICE_LIBRARY_PATH") {
        Some(path) if !path.is_empty() => PathBuf::from(path),
        _ => PathBuf::from("libngspice.so.0"),
    }
}

/// The version number in ngspice's banner line "** ngspice-45 : Circuit level simulation program".
pub fn parse_version(lines: &[String]) -> Option<String> {
    lines.iter().find_map(|line| {
        let at = line.find("ngspice-")? + "ngspice-".len();
        let digits: String = line[at..].chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '.').collect();
        (!digits.is_empty()).then_some(digits)
    })
}

/// Counts past which a background run is halted and failed; never seconds.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RunLimits {
    /// Accepted time points (SendData calls).
    pub points: u64,
    /// Time steps tried and rejected, read from ngspice's `rusage` once the run has ended. Each
    /// rejection cuts the step, and ngspice ends a run whose step falls below its minimum, so
    /// the rejections between two accepted points are bounded and the point limit bounds them
    /// all while the run goes on.
    pub rejected: u64,
}

/// What a finished background run took.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct RunCounts {
    pub points: u64,
    /// Time steps accepted and rejected, from `rusage`; zero for an analysis other than tran.
    pub steps: u64,
    pub rejected: u64,
}

/// ngspice's time-point counts of the loaded circuit.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Timepoints {
    pub accepted: u64,
    pub rejected: u64,
}

/// The counts in `rusage accept rejected`'s lines "Accepted timepoints = N" and "Rejected
/// timepoints = N"; each must appear exactly once.
pub fn parse_timepoints(lines: &[String]) -> Result<Timepoints> {
    let count = |name: &str| -> Result<u64> {
        let found: Vec<&String> = lines.iter().filter(|line| line.trim_start().starts_with(name)).collect();
        let [line] = found.as_slice() else {
            bail!("`rusage` printed {} lines of {name:?}, where one was wanted: {lines:?}", found.len());
        };
        let value = line.split_once('=').map(|(_, value)| value.trim()).unwrap_or_default();
        value.parse().map_err(|_| anyhow!("`rusage` printed {line:?}, whose count does not parse"))
    };
    Ok(Timepoints { accepted: count("Accepted timepoints")?, rejected: count("Rejected timepoints")? })
}

/// A loaded libngspice with its entry points.
pub struct Session {
    // The entry points are copied out of the library, which must outlive them: it is dropped last.
    command_fn: NgSpiceCommand,
    circ_fn: NgSpiceCirc,
    vec_info_fn: NgGetVecInfo,
    cur_plot_fn: NgSpiceCurPlot,
    all_vecs_fn: NgSpiceAllVecs,
    version: String,
    dead: bool,
    path: PathBuf,
    _library: Library,
}

impl Session {
    /// Load libngspice, initialise it with the callbacks, and check that it is ngspice 45.
    /// Output lines go to `log` when given.
    pub fn open(library: Option<&Path>, log: Option<&Path>) -> Result<Session> {
        let path = library_path(library);
        let state = shared();
        if let Some(log) = log {
            let file = File::options().create(true).append(true).open(log).with_context(|| format!("cannot open the ngspice log {}", log.display()))?;
            *state.log.lock().unwrap() = Some(BufWriter::new(file));
        }
        state.exited.store(false, Ordering::SeqCst);
        warnings::check(warnings::HARMLESS).context("in the list of harmless ngspice warnings (spice/warnings.rs)")?;
        state.errors.lock().unwrap().clear();
        *state.harmless.lock().unwrap() = warnings::HARMLESS;
        state.alarms.lock().unwrap().clear();
        state.continued.store(false, Ordering::SeqCst);
        // SAFETY: loading a shared library runs its initialisers; libngspice's are plain C.
        let library = unsafe { Library::new(&path) }.map_err(|error| {
            anyhow!("cannot load libngspice from {}: {error} (set NGSPICE_LIBRARY_PATH to the ngspice {NGSPICE_VERSION} shared library)", path.display())
        })?;
        // SAFETY: each symbol is declared with its sharedspice.h signature.
        let session = unsafe {
            let init: NgSpiceInit = *library.get(b"ngSpice_Init\0").context("libngspice has no ngSpice_Init")?;
            let session = Session {
                command_fn: *library.get(b"ngSpice_Command\0").context("libngspice has no ngSpice_Command")?,
                circ_fn: *library.get(b"ngSpice_Circ\0").context("libngspice has no ngSpice_Circ")?,
                vec_info_fn: *library.get(b"ngGet_Vec_Info\0").context("libngspice has no ngGet_Vec_Info")?,
                cur_plot_fn: *library.get(b"ngSpice_CurPlot\0").context("libngspice has no ngSpice_CurPlot")?,
                all_vecs_fn: *library.get(b"ngSpice_AllVecs\0").context("libngspice has no ngSpice_AllVecs")?,
                version: String::new(),
                dead: false,
                path: path.clone(),
                _library: library,
            };
            init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                Some(send_data),
                Some(send_init_data),
                Some(bg_thread_running),
                std::ptr::null_mut(),
            );
            // No ngSpice_Init_Sync: once a sync callback is registered, ngspice's step control
            // takes another path, and runs from a 10 ps step up ended in "Timestep too small".
            session
        };
        let mut session = session;
        session.finish("starting ngspice")?;
        let lines = session.command_output("version")?;
        let found = parse_version(&lines).ok_or_else(|| anyhow!("{} printed no version line for `version`", path.display()))?;
        if found != NGSPICE_VERSION {
            bail!("{} is ngspice {found}; Utsig needs ngspice {NGSPICE_VERSION} (set NGSPICE_LIBRARY_PATH to it)", path.display());
        }
        session.version = found;
        Ok(session)
    }

    /// Accept the warnings of `list` instead of [`warnings::HARMLESS`] until the session closes.
    pub fn set_harmless(&mut self, list: &'static [warnings::Harmless]) -> Result<()> {
        warnings::check(list)?;
        *shared().harmless.lock().unwrap() = list;
        Ok(())
    }

    pub fn version(&self) -> &str {
        &self.version
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    /// Whether ngspice asked to exit or reported an error; a dead session takes no more commands
    /// and must be loaded again.
    pub fn is_dead(&self) -> bool {
        self.dead || shared().exited.load(Ordering::SeqCst)
    }

    fn begin(&self) -> Result<()> {
        if self.is_dead() {
            bail!("this ngspice session has exited or failed; it must be loaded again");
        }
        let state = shared();
        state.errors.lock().unwrap().clear();
        state.alarms.lock().unwrap().clear();
        state.continued.store(false, Ordering::SeqCst);
        Ok(())
    }

    fn finish(&mut self, what: &str) -> Result<()> {
        let state = shared();
        if state.exited.load(Ordering::SeqCst) {
            self.dead = true;
            bail!("{what}: {}; last output:\n{}", state.exit_detail.lock().unwrap(), self.recent());
        }
        let errors = std::mem::take(&mut *state.errors.lock().unwrap());
        if !errors.is_empty() {
            // ngspice's state after an error is not to be trusted (an alter or a quit after a deck
            // that failed to parse was seen to corrupt its heap): the library is loaded afresh.
            self.dead = true;
            bail!("{what}: ngspice reported an error:\n{}", errors.join("\n"));
        }
        let alarms = std::mem::take(&mut *state.alarms.lock().unwrap());
        if !alarms.is_empty() {
            // Treated like an error: the deck is suspect, and so is ngspice's state after it.
            self.dead = true;
            bail!("{what}: ngspice printed a warning that is not on the harmless list:\n{}", alarms.join("\n"));
        }
        Ok(())
    }

    /// The newest output lines, for messages.
    pub fn recent(&self) -> String {
        let recent = shared().recent.lock().unwrap();
        let from = recent.len().saturating_sub(QUOTED_LINES);
        recent[from..].join("\n")
    }

    /// Run one command in the foreground; an error line or an exit fails it.
    pub fn command(&mut self, command: &str) -> Result<()> {
        self.begin()?;
        let text = CString::new(command).map_err(|_| anyhow!("command has a NUL byte: {command:?}"))?;
        // SAFETY: ngspice copies the command; the pointer lives for the call.
        unsafe { (self.command_fn)(text.as_ptr() as *mut c_char) };
        self.finish(&format!("`{command}`"))
    }

    /// Run one command and return the lines it printed (without the stdout/stderr prefix).
    pub fn command_output(&mut self, command: &str) -> Result<Vec<String>> {
        let before = {
            let mut recent = shared().recent.lock().unwrap();
            recent.clear();
            0
        };
        self.command(command)?;
        let recent = shared().recent.lock().unwrap();
        Ok(recent[before..]
            .iter()
            .map(|line| line.strip_prefix("stdout ").or_else(|| line.strip_prefix("stderr ")).unwrap_or(line).to_string())
            .collect())
    }

    /// Load a circuit from its lines (title first, `.end` last) by ngSpice_Circ.
    pub fn load_circuit(&mut self, lines: &[String]) -> Result<()> {
        self.begin()?;
        let owned: Vec<CString> = lines
            .iter()
            .map(|line| CString::new(line.as_str()).map_err(|_| anyhow!("deck line has a NUL byte: {line:?}")))
            .collect::<Result<_>>()?;
        let mut pointers: Vec<*mut c_char> = owned.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        // SAFETY: a NULL-terminated array of NUL-terminated lines, alive for the call; ngspice copies them.
        let status = unsafe { (self.circ_fn)(pointers.as_mut_ptr()) };
        self.finish("loading the circuit")?;
        if status != 0 {
            bail!("ngspice could not load the circuit (ngSpice_Circ returned {status}); last output:\n{}", self.recent());
        }
        // ngspice reports a deck it could not parse only in its output.
        let recent = self.recent();
        if recent.contains("Error: circuit not parsed") || recent.contains("no circuit loaded") {
            bail!("ngspice could not parse the circuit; last output:\n{recent}");
        }
        Ok(())
    }

    /// Run `command` in ngspice's background thread and wait for its end event. The run is halted
    /// and fails past either limit of `limits`, or at its first unlisted warning.
    pub fn run_background(&mut self, command: &str, limits: RunLimits) -> Result<RunCounts> {
        let transient = command.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case("tran"));
        // ngspice's counts add up over the runs of a loaded circuit
        let before = if transient { self.timepoints()? } else { Timepoints::default() };
        self.begin()?;
        let state = shared();
        state.points.store(0, Ordering::SeqCst);
        state.point_limit.store(limits.points, Ordering::SeqCst);
        state.over_limit.store(false, Ordering::SeqCst);
        let ended_before = state.bg.lock().unwrap().ended;
        let text = CString::new(format!("bg_{command}")).map_err(|_| anyhow!("command has a NUL byte: {command:?}"))?;
        let halt = CString::new("bg_halt").unwrap();
        // SAFETY: as in `command`.
        unsafe { (self.command_fn)(text.as_ptr() as *mut c_char) };

        // Wait for the end, halting on a limit or a warning
        let mut halted = false;
        {
            let mut bg = state.bg.lock().unwrap();
            loop {
                if bg.ended > ended_before || state.exited.load(Ordering::SeqCst) {
                    break;
                }
                let alarmed = !state.alarms.lock().unwrap().is_empty();
                if (state.over_limit.load(Ordering::SeqCst) || alarmed) && !halted {
                    halted = true;
                    drop(bg);
                    // SAFETY: as in `command`.
                    unsafe { (self.command_fn)(halt.as_ptr() as *mut c_char) };
                    bg = state.bg.lock().unwrap();
                    continue;
                }
                bg = state.bg_changed.wait(bg).unwrap();
            }
        }

        // The thread runs on in the library for a few instructions after its end callback. We
        // wait here until it has gone, because unloading the library before then crashes the
        // process (seen in workers that reload after a failed job).
        let thread = state.bg.lock().unwrap().thread.take();
        match thread {
            Some(id) => {
                let task = PathBuf::from(format!("/proc/self/task/{id}"));
                while task.exists() {
                    std::thread::yield_now();
                }
            }
            None if !state.exited.load(Ordering::SeqCst) => {
                self.dead = true;
                bail!("`{command}`: ngspice's background thread could not be identified, so it cannot be waited for");
            }
            None => {}
        }

        let points = state.points.load(Ordering::SeqCst);
        state.point_limit.store(u64::MAX, Ordering::SeqCst);
        self.finish(&format!("`{command}`"))?;
        if points > limits.points {
            bail!("`{command}` was halted after {points} points, past its limit of {}", limits.points);
        }
        if halted {
            bail!("`{command}` was halted; last output:\n{}", self.recent());
        }
        if points == 0 {
            bail!("`{command}` computed no point; last output:\n{}", self.recent());
        }
        if !transient {
            return Ok(RunCounts { points, steps: 0, rejected: 0 });
        }

        // Rejected steps, judged once the run is over
        let after = self.timepoints()?;
        let (accepted, rejected) = (after.accepted.checked_sub(before.accepted), after.rejected.checked_sub(before.rejected));
        let (Some(accepted), Some(rejected)) = (accepted, rejected) else {
            bail!("`{command}`: ngspice's time-point counts went down over the run ({before:?} before, {after:?} after)");
        };
        // Every accepted time point is sent as a point, the one at t = 0 too.
        if accepted != points {
            bail!("`{command}` sent {points} points but ngspice counted {accepted} accepted time points, so its rejected steps cannot be trusted");
        }
        if rejected > limits.rejected {
            bail!("`{command}` had {rejected} rejected time steps ({points} points), past its limit of {}", limits.rejected);
        }
        Ok(RunCounts { points, steps: accepted + rejected, rejected })
    }

    /// ngspice's accepted and rejected time points of the loaded circuit, summed over its runs.
    fn timepoints(&mut self) -> Result<Timepoints> {
        let lines = self.command_output("rusage accept rejected")?;
        parse_timepoints(&lines)
    }

    /// Write a line of our own into the ngspice log, marked "utsig".
    pub fn note(&self, text: &str) {
        if let Ok(mut log) = shared().log.lock() {
            if let Some(file) = log.as_mut() {
                // Flushed at once: a worker is killed, not dropped, when its pool ends.
                let _ = writeln!(file, "utsig {text}");
                let _ = file.flush();
            }
        }
    }

    /// A real vector of the current plot, copied out.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        let text = CString::new(name).map_err(|_| anyhow!("vector name has a NUL byte"))?;
        // SAFETY: ngspice returns a pointer into its own plot, or NULL; we copy before any other call.
        unsafe {
            let info = (self.vec_info_fn)(text.as_ptr() as *mut c_char);
            if info.is_null() {
                bail!("ngspice has no vector {name} in plot {}", self.current_plot());
            }
            let info = &*info;
            if info.v_realdata.is_null() {
                bail!("vector {name} is not real");
            }
            let length = usize::try_from(info.v_length).unwrap_or(0);
            Ok(std::slice::from_raw_parts(info.v_realdata, length).to_vec())
        }
    }

    pub fn current_plot(&self) -> String {
        // SAFETY: a string owned by ngspice.
        text(unsafe { (self.cur_plot_fn)() })
    }

    /// The names of the vectors of a plot.
    pub fn vector_names(&self, plot: &str) -> Vec<String> {
        let Ok(name) = CString::new(plot) else { return Vec::new() };
        let mut found = Vec::new();
        // SAFETY: a NULL-terminated array owned by ngspice.
        unsafe {
            let list = (self.all_vecs_fn)(name.as_ptr() as *mut c_char);
            if list.is_null() {
                return found;
            }
            let mut at = 0;
            while !(*list.add(at)).is_null() {
                found.push(text(*list.add(at)));
                at += 1;
            }
        }
        found
    }

    /// Plots started since the library was loaded (SendInitData).
    pub fn plots_started(&self) -> u64 {
        shared().plots.load(Ordering::SeqCst)
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Ok(mut log) = shared().log.lock() {
            if let Some(file) = log.as_mut() {
                let _ = file.flush();
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn timepoints_from_rusage() {
        let lines: Vec<String> = ["Accepted timepoints = 518", "Rejected timepoints = 3"].iter().map(|line| line.to_string()).collect();
        assert_eq!(parse_timepoints(&lines).unwrap(), Timepoints { accepted: 518, rejected: 3 });
        let missing = vec![lines[0].clone()];
        assert!(parse_timepoints(&missing).is_err());
        let garbled = vec![lines[0].clone(), "Rejected timepoints = three".to_string()];
        assert!(parse_timepoints(&garbled).is_err());
        let twice = vec![lines[0].clone(), lines[1].clone(), lines[1].clone()];
        assert!(parse_timepoints(&twice).is_err());
    }

    #[test]
    fn version_from_the_banner() {
        let lines = vec!["******".to_string(), "** ngspice-45 : Circuit level simulation program".to_string()];
        assert_eq!(parse_version(&lines).as_deref(), Some("45"));
        assert_eq!(parse_version(&["no banner".to_string()]), None);
    }
}
