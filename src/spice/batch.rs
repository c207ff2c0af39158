// ============================================================================
// batch.rs    separate ngspice -b runs: decks, run folders and printed measures
// ============================================================================

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::{self, Kit};
use crate::spice::engine;

const NGSPICE: &str = "ngspice";

// ----------------------------------------------------------------------------
// Decks and runs
// ----------------------------------------------------------------------------

/// A run folder for ngspice -b, with the kit's .spiceinit.
pub fn run_folder(folder: &Path, kit: &Kit) -> Result<()> {
    fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let spiceinit = kit.spiceinit();
    fs::copy(&spiceinit, folder.join(".spiceinit"))
        .with_context(|| format!("cannot copy {} into {}", spiceinit.display(), folder.display()))?;
    Ok(())
}

/// The bench deck with a run's values written into its .param lines and the
/// given control lines placed before .end. Every value must land exactly once.
pub fn standalone(deck: &str, alter: &[(String, f64)], control: &[String]) -> Result<String> {
    let mut lines: Vec<String> = deck.lines().map(str::to_string).collect();
    if lines.last().map(|line| line.trim().to_ascii_lowercase()) != Some(".end".into()) {
        bail!("the bench deck does not end in .end");
    }
    lines.pop();

    let mut placed: BTreeMap<&str, usize> = alter.iter().map(|(name, _)| (name.as_str(), 0)).collect();
    for line in &mut lines {
        let mut words = line.split_whitespace();
        if !words.next().is_some_and(|word| word.eq_ignore_ascii_case(".param")) {
            continue;
        }
        let mut rewritten = vec![".param".to_string()];
        for word in words {
            let name = word.split('=').next().unwrap_or("");
            match alter.iter().find(|(wanted, _)| wanted.eq_ignore_ascii_case(name)) {
                Some((wanted, value)) => {
                    rewritten.push(format!("{name}={value:.12e}"));
                    *placed.get_mut(wanted.as_str()).unwrap() += 1;
                }
                None => rewritten.push(word.to_string()),
            }
        }
        *line = rewritten.join(" ");
    }
    if let Some((name, count)) = placed.iter().find(|(_, &count)| count != 1) {
        bail!("parameter {name} is set {count} times in the bench deck, not once");
    }

    lines.push(".control".into());
    lines.push("set num_threads=1".into());
    lines.extend(control.iter().cloned());
    lines.push(".endc".into());
    lines.push(".end".into());
    Ok(lines.join("\n") + "\n")
}

/// Lines of ngspice output that mean the run went wrong. A failed measure is
/// left to its own `failed!` line, so that the error names the measure.
fn faults(text: &str) -> Vec<&str> {
    text.lines()
        .filter(|line| !line.trim_start().to_ascii_lowercase().starts_with("error: measure") && engine::is_fault(line))
        .collect()
}

/// Writes `<name>.sp` and runs `ngspice -b` on it in its folder; gives standard output.
/// Both streams are kept in `<name>.log`.
pub fn batch(folder: &Path, name: &str, deck: &str) -> Result<String> {
    let deck_path = folder.join(format!("{name}.sp"));
    fs::write(&deck_path, deck).with_context(|| format!("cannot write {}", deck_path.display()))?;
    batch_file(folder, name)
}

/// Runs an existing `<name>.sp`.
pub fn batch_file(folder: &Path, name: &str) -> Result<String> {
    let output = Command::new(NGSPICE)
        .arg("-b")
        .arg(format!("{name}.sp"))
        .current_dir(folder)
        .env("PDK", kit::KIT)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .with_context(|| format!("cannot start {NGSPICE} in {}", folder.display()))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    let log = folder.join(format!("{name}.log"));
    fs::write(&log, format!("{stdout}\n{stderr}")).with_context(|| format!("cannot write {}", log.display()))?;

    if !output.status.success() {
        bail!("{NGSPICE} -b {name}.sp ended with {}: see {}", output.status, log.display());
    }
    let found: Vec<&str> = faults(&stdout).into_iter().chain(faults(&stderr)).collect();
    if !found.is_empty() {
        bail!("{NGSPICE} -b {name}.sp reported: {}", found.join(" / "));
    }
    Ok(stdout)
}

// ----------------------------------------------------------------------------
// Measure output
// ----------------------------------------------------------------------------

/// One `meas` result from ngspice's printed output, such as
/// `delay_fall          =  5.431712e-11 targ=  1.12e-10 trig=  5.81e-11`.
pub fn measured(output: &str, name: &str) -> Result<f64> {
    let mut found = None;
    for line in output.lines() {
        let text = line.trim();
        let words: Vec<&str> = text.split_whitespace().collect();
        let is_meas = words.first().is_some_and(|word| word.eq_ignore_ascii_case("meas") || word.eq_ignore_ascii_case(".meas"));
        if is_meas && words.get(2).is_some_and(|word| word.eq_ignore_ascii_case(name)) && text.ends_with("failed!") {
            bail!("measure {name} failed");
        }
        let Some((left, right)) = text.split_once('=') else { continue };
        if !left.trim().eq_ignore_ascii_case(name) {
            continue;
        }
        let word = right.split_whitespace().next().unwrap_or("");
        if word.eq_ignore_ascii_case("failed") {
            bail!("measure {name} failed");
        }
        let value: f64 = word.parse().map_err(|_| anyhow!("measure {name} printed {word:?}, not a number"))?;
        if !value.is_finite() {
            bail!("measure {name} printed {word}");
        }
        if found.is_some() {
            bail!("measure {name} was printed twice");
        }
        found = Some(value);
    }
    found.ok_or_else(|| anyhow!("ngspice printed no measure {name}"))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const PRINTED: &str = "\
No. of Data Rows : 3220
delay_fall          =  5.431712e-11 targ=  1.123978e-10 trig=  5.808067e-11
 meas tran slew_rise trig v(y) val=2.4e-01 rise=1 targ v(y) val=9.6e-01 rise=1 failed!
charge_rise         =  -3.52580e-15 from=  2.00000e-11 to=  9.61600e-11
slew_fall           =  failed
delay_rise          =  6.1103O9e-11 targ=  1.695345e-09 trig=  1.634242e-09
";

    #[test]
    fn reads_a_good_measure() {
        assert_eq!(measured(PRINTED, "delay_fall").unwrap(), 5.431712e-11);
        assert_eq!(measured(PRINTED, "charge_rise").unwrap(), -3.52580e-15);
        assert_eq!(measured(PRINTED, "DELAY_FALL").unwrap(), 5.431712e-11);
    }

    #[test]
    fn rejects_bad_measures() {
        let missing = measured(PRINTED, "charge_fall").unwrap_err().to_string();
        assert!(missing.contains("no measure charge_fall"), "{missing}");
        let failed = measured(PRINTED, "slew_rise").unwrap_err().to_string();
        assert!(failed.contains("failed"), "{failed}");
        assert!(measured(PRINTED, "slew_fall").unwrap_err().to_string().contains("failed"));
        let garbled = measured(PRINTED, "delay_rise").unwrap_err().to_string();
        assert!(garbled.contains("not a number"), "{garbled}");
        assert!(measured("delay_fall = nan targ= 1", "delay_fall").is_err());
        assert!(measured("delay_fall = 1e-11\ndelay_fall = 2e-11", "delay_fall").is_err());
        assert!(measured("", "delay_fall").is_err());
    }

    #[test]
    fn deck_values_land_once() {
        let deck = "* title\n.param t1=20p ramp1=60p\n.param from_a=0 to_a=0\n.param load_y=1f\nva a 0 0\n.end";
        let alter = vec![("ramp1".to_string(), 76e-12), ("to_a".to_string(), 1.2), ("load_y".to_string(), 4e-15)];
        let text = standalone(deck, &alter, &["tran 1e-12 1e-9".into()]).unwrap();
        assert!(text.contains(".param t1=20p ramp1=7.600000000000e-11"), "{text}");
        assert!(text.contains(".param from_a=0 to_a=1.200000000000e0"), "{text}");
        assert!(text.ends_with("set num_threads=1\ntran 1e-12 1e-9\n.endc\n.end\n"), "{text}");
        let unknown = vec![("ramp3".to_string(), 1e-12)];
        assert!(standalone(deck, &unknown, &[]).is_err());
        assert!(standalone("* title\n.param a=1", &[], &[]).is_err());
    }

    #[test]
    fn faults_leave_measures_to_their_lines() {
        assert!(faults("Error: measure  bad  trig(TRIG) : out of interval").is_empty());
        assert_eq!(faults("Note: ok\nError: unknown subckt: xdut").len(), 1);
        assert_eq!(faults("doAnalyses: TRAN:  Timestep too small").len(), 1);
    }
}
