// ============================================================================
// tool.rs    sta and Yosys runs: run files, logs, endings
// ============================================================================

use std::fs;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};

use anyhow::{anyhow, bail, Context, Result};

/// A path as one braced Tcl word.
pub fn tcl_word(path: &Path) -> Result<String> {
    let text = path.to_str().ok_or_else(|| anyhow!("{} is not UTF-8", path.display()))?;
    if text.contains(['{', '}', '\\', '\n']) {
        bail!("{text} holds a brace, backslash or line break, which a Tcl run file cannot quote");
    }
    Ok(format!("{{{text}}}"))
}

pub fn canonical(path: &Path, what: &str) -> Result<PathBuf> {
    fs::canonicalize(path).with_context(|| format!("{what} {} cannot be found", path.display()))
}

/// A line that reports a warning or an error, in any case.
pub fn is_fault(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("warning") || lower.contains("error")
}

/// One finished run: standard output then standard error, as kept in its log.
pub struct Output {
    pub text: String,
    pub log: PathBuf,
    pub status: ExitStatus,
}

impl Output {
    /// Fails on a run that did not end with status 0, naming the first line
    /// that `fault` picks.
    pub fn ended_well(&self, tool: &str, run: &str, fault: impl Fn(&str) -> bool) -> Result<()> {
        if self.status.success() {
            return Ok(());
        }
        let ending = match (self.status.code(), self.status.signal()) {
            (Some(code), _) => format!("ended with exit status {code}"),
            (None, Some(signal)) => format!("crashed on signal {signal}"),
            (None, None) => format!("ended with {}", self.status),
        };
        let first = self.text.lines().find(|line| fault(line)).map(|line| format!(" ({})", line.trim()));
        bail!("{tool} {ending} on {run}{}: see {}", first.unwrap_or_default(), self.log.display())
    }
}

/// Runs `program` with `arguments` in `folder` and keeps its output in `log`.
/// A program that cannot be found is named as `tool`.
pub fn run(tool: &str, program: &str, arguments: &[&str], folder: &Path, log: &str, environment: &[(&str, &str)]) -> Result<Output> {
    let mut command = Command::new(program);
    command.args(arguments).current_dir(folder).stdin(Stdio::null());
    for (name, value) in environment {
        command.env(name, value);
    }
    let output = match command.output() {
        Ok(output) => output,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            bail!("{tool} was not found: cannot start '{program}', so it must be installed and on PATH")
        }
        Err(error) => return Err(error).with_context(|| format!("cannot start {program} in {}", folder.display())),
    };
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log = folder.join(log);
    fs::write(&log, &text).with_context(|| format!("cannot write {}", log.display()))?;
    Ok(Output { text, log, status: output.status })
}

/// The `name = value` lines of an sta run as (line, name, value), each name
/// known and given once. A warning, an error or any other line fails.
pub fn name_values<'a>(text: &'a str, known: impl Fn(&str) -> bool) -> Result<Vec<(usize, &'a str, &'a str)>> {
    let mut found: Vec<(usize, &str, &str)> = Vec::new();
    for (row, line) in (1..).zip(text.lines()) {
        let line = line.trim();
        if line.is_empty() {
            continue;
        }
        if is_fault(line) {
            bail!("sta reported on line {row}: {line}");
        }
        let parsed = line.split_once('=').map(|(name, written)| (name.trim(), written.trim()));
        let Some((name, written)) = parsed.filter(|(name, _)| known(name)) else {
            bail!("line {row} of the sta output is not `name = value` of a known name: {line}");
        };
        if found.iter().any(|(_, earlier, _)| *earlier == name) {
            bail!("sta printed {name} twice");
        }
        found.push((row, name, written));
    }
    Ok(found)
}
