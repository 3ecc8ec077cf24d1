//! One libngspice in this process: loading, the callbacks, commands, background runs and vectors.
//!
//! libngspice keeps global state, so a process holds at most one live session; parallel work is
//! separate `utsig worker` processes (architecture section 3). The callbacks write into one
//! process-wide [`Shared`] record:
//! - SendChar: every output line goes to the worker's log; lines that start "stderr Error" are kept
//!   as errors of the command under way, which then fails;
//! - SendStat: the newest status string (progress), kept for messages;
//! - ControlledExit: ngspice asked to quit or hit a fatal error; the job fails, the process lives,
//!   and the session is marked dead so that the worker loads a fresh library before its next job;
//! - SendData: counts the points of a background run, which is halted past its point limit;
//! - SendInitData: counts the plots started;
//! - BGThreadRunning: the background thread's start and end, on which a run is waited for.
//!
//! A background run is waited on by its end event or by its point count, never by seconds.

use super::ffi::*;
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
}

/// What the callbacks record; one per process.
struct Shared {
    log: Mutex<Option<BufWriter<File>>>,
    recent: Mutex<Vec<String>>,
    errors: Mutex<Vec<String>>,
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

unsafe extern "C" fn bg_thread_running(not_running: NgBool, _id: c_int, _user: *mut c_void) -> c_int {
    let state = shared();
    let mut bg = state.bg.lock().unwrap();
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

/// A loaded libngspice with its entry points.
pub struct Session {
    // The entry points are copied out of the library, which must outlive them: it is dropped last.
    command_fn: NgSpiceCommand,
    circ_fn: NgSpiceCirc,
    vec_info_fn: NgGetVecInfo,
    cur_plot_fn: NgSpiceCurPlot,
    all_vecs_fn: NgSpiceAllVecs,
    running_fn: NgSpiceRunning,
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
                running_fn: *library.get(b"ngSpice_running\0").context("libngspice has no ngSpice_running")?,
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
            session
        };
        let mut session = session;
        let lines = session.command_output("version")?;
        let found = parse_version(&lines).ok_or_else(|| anyhow!("{} printed no version line for `version`", path.display()))?;
        if found != NGSPICE_VERSION {
            bail!("{} is ngspice {found}; Utsig needs ngspice {NGSPICE_VERSION} (set NGSPICE_LIBRARY_PATH to it)", path.display());
        }
        session.version = found;
        Ok(session)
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
        shared().errors.lock().unwrap().clear();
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
    /// and fails once it has sent more than `point_limit` points: a limit by count, not by seconds.
    pub fn run_background(&mut self, command: &str, point_limit: u64) -> Result<u64> {
        self.begin()?;
        let state = shared();
        state.points.store(0, Ordering::SeqCst);
        state.point_limit.store(point_limit, Ordering::SeqCst);
        state.over_limit.store(false, Ordering::SeqCst);
        let ended_before = state.bg.lock().unwrap().ended;
        let text = CString::new(format!("bg_{command}")).map_err(|_| anyhow!("command has a NUL byte: {command:?}"))?;
        // SAFETY: as in `command`.
        unsafe { (self.command_fn)(text.as_ptr() as *mut c_char) };
        let mut halted = false;
        {
            let mut bg = state.bg.lock().unwrap();
            loop {
                if bg.ended > ended_before || state.exited.load(Ordering::SeqCst) {
                    break;
                }
                if state.over_limit.load(Ordering::SeqCst) && !halted {
                    halted = true;
                    drop(bg);
                    let halt = CString::new("bg_halt").unwrap();
                    // SAFETY: as in `command`.
                    unsafe { (self.command_fn)(halt.as_ptr() as *mut c_char) };
                    bg = state.bg.lock().unwrap();
                    continue;
                }
                bg = state.bg_changed.wait(bg).unwrap();
            }
        }
        // The thread has said it ended; its flag may lag a moment behind the callback.
        // SAFETY: a plain query.
        while !state.exited.load(Ordering::SeqCst) && unsafe { (self.running_fn)() } {
            std::thread::yield_now();
        }
        let points = state.points.load(Ordering::SeqCst);
        state.point_limit.store(u64::MAX, Ordering::SeqCst);
        self.finish(&format!("`{command}`"))?;
        if halted {
            bail!("`{command}` was halted after {points} points, past its limit of {point_limit}");
        }
        if points == 0 {
            bail!("`{command}` computed no point; last output:\n{}", self.recent());
        }
        Ok(points)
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
    fn version_from_the_banner() {
        let lines = vec!["******".to_string(), "** ngspice-45 : Circuit level simulation program".to_string()];
        assert_eq!(parse_version(&lines).as_deref(), Some("45"));
        assert_eq!(parse_version(&["no banner".to_string()]), None);
    }
}
