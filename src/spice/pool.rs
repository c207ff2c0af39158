// ============================================================================
// pool.rs    worker processes, one ngspice instance each
// ============================================================================

use std::fs::{self, File, OpenOptions};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::engine::Engine;
use super::wave::Measure;

// ----------------------------------------------------------------------------
// Protocol
// ----------------------------------------------------------------------------

/// One run: the bench circuit, its parameters, one analysis and what to measure.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Request {
    pub circuit: Arc<Vec<String>>,
    pub alter: Vec<(String, f64)>,
    pub save: Vec<String>,
    pub analysis: String,
    /// Conditions on the saved vectors, all of which stop the analysis early,
    /// in ngspice's form `A > x when B < y`.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub stop: Option<String>,
    pub measures: Vec<Measure>,
}

#[derive(Serialize, Deserialize, Debug)]
enum Response {
    Done(Vec<f64>),
    Failed(String),
}

pub type Outcome = std::result::Result<Vec<f64>, String>;

// ----------------------------------------------------------------------------
// Worker side
// ----------------------------------------------------------------------------

/// Serves requests line by line. The parent has made the run folder the current one.
pub fn serve(folder: &Path) -> Result<()> {
    std::env::set_current_dir(folder).with_context(|| format!("cannot enter run folder {}", folder.display()))?;
    let mut engine = Engine::start()?;
    let stdin = std::io::stdin();
    let mut stdout = std::io::stdout().lock();

    for line in stdin.lock().lines() {
        let line = line.context("reading a request")?;
        if line.trim().is_empty() {
            continue;
        }
        let request: Request = serde_json::from_str(&line).context("a request is not valid JSON")?;
        let response = match handle(&mut engine, &request) {
            Ok(values) => Response::Done(values),
            Err(error) => Response::Failed(format!("{error:#}")),
        };

        // An instance that called its exit callback is not used again; the parent restarts it.
        if engine.is_dead() {
            bail!("ngspice called its exit callback: {:?}", response);
        }
        serde_json::to_writer(&mut stdout, &response)?;
        stdout.write_all(b"\n")?;
        stdout.flush()?;
    }
    Ok(())
}

fn handle(engine: &mut Engine, request: &Request) -> Result<Vec<f64>> {
    if !engine.is_loaded(&request.circuit) {
        engine.load(&request.circuit)?;
    }
    for (name, value) in &request.alter {
        engine.command(&format!("alterparam {name}={value:.12e}"))?;
    }
    engine.command("reset")?;
    if !request.save.is_empty() {
        engine.command(&format!("save {}", request.save.join(" ")))?;
    }
    if let Some(condition) = &request.stop {
        engine.command(&format!("stop when {condition}"))?;
    }
    let waves = engine.analyse(&request.analysis);
    if request.stop.is_some() {
        engine.command("delete all")?;
    }
    let values = waves.and_then(|waves| {
        request
            .measures
            .iter()
            .map(|measure| waves.measure(measure))
            .collect::<Result<Vec<f64>>>()
    });
    engine.command("destroy all")?;
    values
}

// ----------------------------------------------------------------------------
// Parent side
// ----------------------------------------------------------------------------

struct Worker {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
}

impl Worker {
    fn spawn(folder: &Path, program: &Path) -> Result<Worker> {
        let log = OpenOptions::new()
            .create(true)
            .append(true)
            .open(folder.join("worker.log"))
            .with_context(|| format!("cannot open the log of {}", folder.display()))?;
        let mut child = Command::new(program)
            .args(["worker", "--folder", "."])
            .current_dir(folder)
            .env("PDK", crate::kit::KIT)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(log))
            .spawn()
            .with_context(|| format!("cannot start a worker in {}", folder.display()))?;
        let input = child.stdin.take().ok_or_else(|| anyhow!("worker has no stdin"))?;
        let output = BufReader::new(child.stdout.take().ok_or_else(|| anyhow!("worker has no stdout"))?);
        Ok(Worker { child, input, output })
    }

    /// None where the worker died before it answered.
    fn ask(&mut self, request: &Request) -> Option<Outcome> {
        let mut line = serde_json::to_string(request).ok()?;
        line.push('\n');
        self.input.write_all(line.as_bytes()).ok()?;
        self.input.flush().ok()?;
        let mut answer = String::new();
        match self.output.read_line(&mut answer) {
            Ok(0) | Err(_) => None,
            Ok(_) => match serde_json::from_str::<Response>(&answer) {
                Ok(Response::Done(values)) => Some(Ok(values)),
                Ok(Response::Failed(reason)) => Some(Err(reason)),
                Err(error) => Some(Err(format!("garbled answer from a worker: {error}"))),
            },
        }
    }
}

impl Worker {
    /// How a worker that stopped answering ended.
    fn end(mut self) -> String {
        let _ = self.child.kill();
        match self.child.wait() {
            Ok(status) => format!("it ended with {status}"),
            Err(error) => format!("it could not be waited for: {error}"),
        }
    }
}

impl Drop for Worker {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

/// The number of workers: --jobs, else $WALEF_JOBS, else the number of cores.
pub fn jobs(given: Option<usize>) -> Result<usize> {
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    choose_jobs(given, std::env::var("WALEF_JOBS").ok(), cores)
}

fn choose_jobs(given: Option<usize>, variable: Option<String>, cores: usize) -> Result<usize> {
    let count = match (given, variable) {
        (Some(count), _) => count,
        (None, Some(text)) => text.trim().parse().map_err(|_| anyhow!("WALEF_JOBS={text} is not a count of workers"))?,
        (None, None) => cores,
    };
    if count == 0 {
        bail!("the number of workers must be at least 1");
    }
    Ok(count)
}

pub struct Pool {
    folders: Vec<PathBuf>,
    /// Runs asked of the pool so far.
    runs: AtomicUsize,
    /// The walef executable that serves as worker.
    program: PathBuf,
}

impl Pool {
    /// Makes one run folder a worker, each with a copy of the kit's .spiceinit.
    pub fn new(base: &Path, jobs: usize, spiceinit: &Path) -> Result<Pool> {
        let mut folders = Vec::new();
        for index in 0..jobs {
            let folder = base.join(format!("worker-{index}"));
            fs::create_dir_all(&folder).with_context(|| format!("cannot make run folder {}", folder.display()))?;
            fs::copy(spiceinit, folder.join(".spiceinit"))
                .with_context(|| format!("cannot copy {} into {}", spiceinit.display(), folder.display()))?;
            File::create(folder.join("worker.log"))?;
            folders.push(folder);
        }
        let program = std::env::current_exe().context("cannot find the walef executable")?;
        Ok(Pool { folders, runs: AtomicUsize::new(0), program })
    }

    /// A pool served by the walef executable beside the test binary, which
    /// cannot serve as a worker itself.
    #[cfg(test)]
    pub fn for_tests(base: &Path, jobs: usize, spiceinit: &Path) -> Result<Pool> {
        let exe = std::env::current_exe()?;
        let program = exe.parent().and_then(Path::parent).map(|release| release.join("walef")).unwrap_or_default();
        if !program.is_file() {
            bail!("no walef executable at {}", program.display());
        }
        Ok(Pool { program, ..Pool::new(base, jobs, spiceinit)? })
    }

    pub fn runs(&self) -> usize {
        self.runs.load(Ordering::SeqCst)
    }

    /// Runs every request; a worker that dies is restarted and its request tried once more.
    pub fn run(&self, requests: &[Request], label: &str) -> Vec<Outcome> {
        let groups: Vec<&[Request]> = requests.chunks(1).collect();
        self.run_groups(&groups, label).into_iter().flatten().collect()
    }

    /// Runs groups of requests. One worker takes a whole group and runs it in
    /// order, so that the requests of a group that share a circuit load it once.
    pub fn run_groups(&self, groups: &[&[Request]], label: &str) -> Vec<Vec<Outcome>> {
        let total: usize = groups.iter().map(|group| group.len()).sum();
        self.runs.fetch_add(total, Ordering::SeqCst);
        let next = AtomicUsize::new(0);
        let done = AtomicUsize::new(0);
        let results: Mutex<Vec<Vec<Option<Outcome>>>> =
            Mutex::new(groups.iter().map(|group| vec![None; group.len()]).collect());
        let step = (total / 10).max(1);

        std::thread::scope(|scope| {
            for folder in self.folders.iter().take(groups.len().max(1)) {
                let (next, done, results, program) = (&next, &done, &results, &self.program);
                scope.spawn(move || {
                    let mut worker: Option<Worker> = None;
                    loop {
                        let group = next.fetch_add(1, Ordering::SeqCst);
                        if group >= groups.len() {
                            break;
                        }
                        for (index, request) in groups[group].iter().enumerate() {
                            let outcome = attempt(folder, program, &mut worker, request);
                            results.lock().unwrap()[group][index] = Some(outcome);
                            let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                            if count % step == 0 || count == total {
                                eprintln!("walef: {label}: {count}/{total} runs");
                            }
                        }
                    }
                });
            }
        });

        results
            .into_inner()
            .unwrap()
            .into_iter()
            .map(|group| {
                group
                    .into_iter()
                    .map(|outcome| outcome.unwrap_or_else(|| Err("the run was never made".into())))
                    .collect()
            })
            .collect()
    }
}

fn attempt(folder: &Path, program: &Path, worker: &mut Option<Worker>, request: &Request) -> Outcome {
    let mut last = String::new();
    for _ in 0..2 {
        if worker.is_none() {
            match Worker::spawn(folder, program) {
                Ok(started) => *worker = Some(started),
                Err(error) => return Err(format!("{error:#}")),
            }
        }
        if let Some(outcome) = worker.as_mut().and_then(|worker| worker.ask(request)) {
            return outcome;
        }
        let ending = worker.take().map(Worker::end).unwrap_or_default();
        last = format!("{ending}; {}", log_tail(&folder.join("worker.log")));
    }
    Err(format!("the ngspice worker died twice on this run: {last}"))
}

fn log_tail(path: &Path) -> String {
    let text = fs::read_to_string(path).unwrap_or_default();
    let lines: Vec<&str> = text.lines().collect();
    if lines.is_empty() {
        return format!("{} is empty", path.display());
    }
    lines[lines.len().saturating_sub(3)..].join(" / ")
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn jobs_come_from_the_option_then_the_variable_then_the_cores() {
        assert_eq!(choose_jobs(Some(3), Some("5".into()), 8).unwrap(), 3);
        assert_eq!(choose_jobs(None, Some(" 5 ".into()), 8).unwrap(), 5);
        assert_eq!(choose_jobs(None, None, 8).unwrap(), 8);
        assert!(choose_jobs(None, Some("many".into()), 8).is_err());
        assert!(choose_jobs(None, Some("0".into()), 8).is_err());
        assert!(choose_jobs(Some(0), None, 8).is_err());
    }
}
