// ============================================================================
// engine.rs    one in-process ngspice instance and its callbacks
// ============================================================================

use std::ffi::{CStr, CString};
use std::os::raw::{c_char, c_int, c_void};
use std::sync::Mutex;

use anyhow::{bail, Context, Result};

use super::ffi;
use super::wave::Waves;

// ----------------------------------------------------------------------------
// State shared with the callbacks
// ----------------------------------------------------------------------------

/// What the callbacks collect. libngspice keeps global state, so there is one per process.
struct Shared {
    lines: Vec<String>,
    faults: Vec<String>,
    exited: Option<(i32, bool)>,
    names: Vec<String>,
    data: Vec<Vec<f64>>,
}

static SHARED: Mutex<Shared> =
    Mutex::new(Shared { lines: Vec::new(), faults: Vec::new(), exited: None, names: Vec::new(), data: Vec::new() });

const KEPT_LINES: usize = 400;

fn shared() -> std::sync::MutexGuard<'static, Shared> {
    SHARED.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Lines that mean a run went wrong, though ngspice may still return 0.
pub fn is_fault(text: &str) -> bool {
    let lower = text.to_ascii_lowercase();
    ["error", "aborted", "timestep too small", "singular matrix", "can't find", "could not find", "unknown"]
        .iter()
        .any(|word| lower.contains(word))
}

extern "C" fn send_char(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if text.is_null() {
        return 0;
    }
    let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
    let mut state = shared();
    if let Some(rest) = line.strip_prefix("stderr ") {
        if is_fault(rest) {
            state.faults.push(rest.to_string());
        }
    }
    state.lines.push(line);
    if state.lines.len() > KEPT_LINES {
        let excess = state.lines.len() - KEPT_LINES;
        state.lines.drain(..excess);
    }
    0
}

extern "C" fn send_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn controlled_exit(status: c_int, _unload: bool, quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    shared().exited = Some((status, quit));
    0
}

extern "C" fn send_init_data(info: *mut ffi::vecinfoall, _id: c_int, _user: *mut c_void) -> c_int {
    let mut state = shared();
    state.names.clear();
    state.data.clear();
    if info.is_null() {
        return 0;
    }
    let info = unsafe { &*info };
    for index in 0..info.veccount.max(0) as usize {
        let vector = unsafe { &**info.vecs.add(index) };
        let name = unsafe { CStr::from_ptr(vector.vecname) }.to_string_lossy().into_owned();
        state.names.push(name);
        state.data.push(Vec::new());
    }
    0
}

extern "C" fn send_data(values: *mut ffi::vecvaluesall, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    if values.is_null() {
        return 0;
    }
    let values = unsafe { &*values };
    let mut state = shared();
    for index in 0..values.veccount.max(0) as usize {
        let value = unsafe { &**values.vecsa.add(index) };
        if index < state.data.len() {
            state.data[index].push(value.creal);
        }
    }
    0
}

extern "C" fn bg_running(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

// ----------------------------------------------------------------------------
// Engine
// ----------------------------------------------------------------------------

pub struct Engine {
    loaded: Option<Vec<String>>,
}

impl Engine {
    /// Starts ngspice, which reads .spiceinit from the current folder.
    pub fn start() -> Result<Engine> {
        let status = unsafe {
            ffi::ngSpice_Init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                Some(send_data),
                Some(send_init_data),
                Some(bg_running),
                std::ptr::null_mut(),
            )
        };
        let mut engine = Engine { loaded: None };
        engine.check("ngSpice_Init", status)?;

        // The OSDI models run on OpenMP threads unless told otherwise, and several
        // instances at once then oversubscribe the cores.
        engine.command("set num_threads=1")?;
        Ok(engine)
    }

    pub fn is_loaded(&self, circuit: &[String]) -> bool {
        self.loaded.as_deref() == Some(circuit)
    }

    /// Parses a circuit once; later runs change it by alterparam and reset.
    pub fn load(&mut self, circuit: &[String]) -> Result<()> {
        self.loaded = None;
        self.clear();
        let lines: Vec<CString> = circuit
            .iter()
            .map(|line| CString::new(line.as_str()))
            .collect::<Result<_, _>>()
            .context("a circuit line holds a NUL byte")?;
        let mut pointers: Vec<*mut c_char> = lines.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        let status = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        self.check("loading the circuit", status)?;
        self.loaded = Some(circuit.to_vec());
        Ok(())
    }

    pub fn command(&mut self, command: &str) -> Result<()> {
        self.clear();
        let text = CString::new(command).context("a command holds a NUL byte")?;
        let status = unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) };
        self.check(command, status)
    }

    /// Runs one analysis and returns the vectors that it streamed.
    pub fn analyse(&mut self, command: &str) -> Result<Waves> {
        {
            let mut state = shared();
            state.names.clear();
            state.data.clear();
        }
        self.command(command)?;
        let mut state = shared();
        let names = std::mem::take(&mut state.names);
        let data = std::mem::take(&mut state.data);
        if names.is_empty() || data.iter().all(|vector| vector.is_empty()) {
            bail!("{command}: ngspice streamed no data");
        }
        Ok(Waves::new(names, data))
    }

    fn clear(&mut self) {
        let mut state = shared();
        state.faults.clear();
        state.lines.clear();
    }

    /// Fails on a non-zero status, an error line or a call of the exit callback.
    fn check(&mut self, what: &str, status: c_int) -> Result<()> {
        let state = shared();
        if let Some((code, quit)) = state.exited {
            let reason = if quit { "quit" } else { "an error" };
            bail!("ngspice exited ({reason}, status {code}) during {what}: {}", tail(&state.lines));
        }
        if status != 0 {
            bail!("ngspice returned {status} for {what}: {}", tail(&state.lines));
        }
        if !state.faults.is_empty() {
            bail!("ngspice reported during {what}: {}", state.faults.join(" / "));
        }
        Ok(())
    }

    pub fn is_dead(&self) -> bool {
        shared().exited.is_some()
    }
}

fn tail(lines: &[String]) -> String {
    let start = lines.len().saturating_sub(6);
    lines[start..].join(" / ")
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fault_lines_are_told_from_notes() {
        assert!(is_fault("Error: no such vector y"));
        assert!(is_fault("doAnalyses: TRAN:  Timestep too small; time = 1e-10"));
        assert!(is_fault("simulation(s) aborted"));
        assert!(is_fault("Warning: singular matrix:  check node y"));
        assert!(!is_fault("Note: Simulation executed from .control section"));
        assert!(!is_fault("Reset re-loads circuit * walef cell bench"));
        assert!(!is_fault("Using SPARSE 1.3 as Direct Linear Solver"));
    }
}
