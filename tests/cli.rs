// ============================================================================
// cli.rs    walef command line on bad inputs and broken steps
// ============================================================================

use std::fs;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::thread;
use std::time::{Duration, Instant};

const WALEF: &str = env!("CARGO_BIN_EXE_walef");
const KIT: &str = "ihp-sg13g2";
const NETLIST: &str = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";

/// A walef run that hangs is killed and fails the test after this long.
const TIME_LIMIT: Duration = Duration::from_secs(120);

/// Smallest fit file that walef reads: one cell, a 2 x 2 grid and no arcs.
const FIT_FILE: &str = r#"{
  "generator": "walef test",
  "cell": "sg13g2_inv_1",
  "corner": "tt",
  "vdd": 1.2,
  "temp": 25.0,
  "area": 4.5,
  "inputs": [],
  "outputs": [],
  "domain": { "h_min": 0.25, "h_max": 8.0, "slew_min": 1e-11, "slew_max": 1e-10, "s_ref": 4e-11 },
  "grid": { "slew": [1e-11, 1e-10], "h": [0.25, 8.0] },
  "arcs": []
}
"#;

// ----------------------------------------------------------------------------
// Scratch folders
// ----------------------------------------------------------------------------

struct Scratch {
    root: PathBuf,
}

impl Scratch {
    fn new(test: &str) -> Scratch {
        let root = std::env::temp_dir().join(format!("walef-cli-{}-{test}", std::process::id()));
        let _ = fs::remove_dir_all(&root);
        fs::create_dir_all(&root).unwrap_or_else(|error| panic!("cannot make {}: {error}", root.display()));

        // the committed domains, where a fit started here looks for them
        let domains = root.join("domains");
        fs::create_dir_all(&domains).unwrap();
        for corner in ["tt", "ss", "ff"] {
            let committed = project().join("domains").join(format!("{corner}.toml"));
            if committed.is_file() {
                fs::copy(&committed, domains.join(format!("{corner}.toml"))).unwrap();
            }
        }
        // the sources of the model digest, which a fit reads from its folder
        for source in ["src", "decks"] {
            std::os::unix::fs::symlink(project().join(source), root.join(source)).unwrap();
        }
        fs::create_dir_all(root.join("tests/cases")).unwrap();
        std::os::unix::fs::symlink(project().join("tests/cases/cells.txt"), root.join("tests/cases/cells.txt")).unwrap();
        Scratch { root }
    }

    /// The committed model file of a corner, copied where walef looks for it.
    fn committed_model(&self, corner: &str) -> PathBuf {
        let target = self.path(&format!("lib/model/{corner}.json"));
        fs::create_dir_all(target.parent().unwrap()).unwrap();
        fs::copy(project().join(format!("lib/model/{corner}.json")), &target).unwrap();
        target
    }

    fn build(&self) -> PathBuf {
        self.root.join("build")
    }

    fn path(&self, relative: &str) -> PathBuf {
        self.root.join(relative)
    }

    fn write(&self, relative: &str, text: &str) -> PathBuf {
        let path = self.path(relative);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, text).unwrap_or_else(|error| panic!("cannot write {}: {error}", path.display()));
        path
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.root);
    }
}

// ----------------------------------------------------------------------------
// Kit and inputs
// ----------------------------------------------------------------------------

/// The PDK root of the suite. Tests that need the kit fail here when it is absent.
fn pdk_root() -> PathBuf {
    let root = match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => PathBuf::from(root),
        _ => panic!("PDK_ROOT is not set: these tests run walef on {KIT}, so set PDK_ROOT to the folder that holds it"),
    };
    let kit = root.join(KIT);
    assert!(kit.is_dir(), "PDK_ROOT is {}, but {} does not exist", root.display(), kit.display());
    root
}

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn bad_case(name: &str) -> PathBuf {
    project().join("tests/cases/bad").join(name)
}

fn text(path: &Path) -> String {
    path.to_str().unwrap().to_string()
}

/// Files of a folder with one extension; none where the folder is absent.
fn files_ending(folder: &Path, extension: &str) -> Vec<PathBuf> {
    let Ok(entries) = fs::read_dir(folder) else {
        return Vec::new();
    };
    entries
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|found| found == extension))
        .collect()
}

// ----------------------------------------------------------------------------
// Running walef
// ----------------------------------------------------------------------------

struct Outcome {
    status: ExitStatus,
    stdout: String,
    stderr: String,
}

/// walef with --build in the scratch folder, started from the scratch folder.
fn walef(scratch: &Scratch, arguments: &[&str]) -> Command {
    let mut command = Command::new(WALEF);
    command.arg("--build").arg(scratch.build()).args(arguments).current_dir(&scratch.root);
    command
}

/// As walef(), with PDK_ROOT set to the kit of the suite.
fn walef_kit(scratch: &Scratch, arguments: &[&str]) -> Command {
    let mut command = walef(scratch, arguments);
    command.env("PDK_ROOT", pdk_root());
    command
}

fn run(mut command: Command) -> Outcome {
    let shown = format!("{command:?}");
    command.stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::piped());
    let mut child = command.spawn().unwrap_or_else(|error| panic!("cannot start {shown}: {error}"));

    // Pipes are drained on their own threads so that a full pipe never stalls walef.
    let drain = |mut pipe: Box<dyn Read + Send>| {
        thread::spawn(move || {
            let mut bytes = Vec::new();
            let _ = pipe.read_to_end(&mut bytes);
            String::from_utf8_lossy(&bytes).into_owned()
        })
    };
    let stdout = drain(Box::new(child.stdout.take().unwrap()));
    let stderr = drain(Box::new(child.stderr.take().unwrap()));

    let deadline = Instant::now() + TIME_LIMIT;
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if Instant::now() > deadline {
            let _ = child.kill();
            let _ = child.wait();
            panic!("{shown} ran longer than {} s and was killed", TIME_LIMIT.as_secs());
        }
        thread::sleep(Duration::from_millis(20));
    };
    Outcome { status, stdout: stdout.join().unwrap(), stderr: stderr.join().unwrap() }
}

/// Runs walef, which must fail with a message on stderr that holds every needle.
fn fails(command: Command, needles: &[&str]) -> Outcome {
    let shown = format!("{command:?}");
    let outcome = run(command);
    let report = format!("{shown}\nstatus: {}\nstdout:\n{}\nstderr:\n{}", outcome.status, outcome.stdout, outcome.stderr);
    assert!(matches!(outcome.status.code(), Some(code) if code != 0), "walef did not fail\n{report}");
    assert!(!outcome.stderr.contains("panicked"), "walef panicked instead of reporting an error\n{report}");
    for needle in needles {
        assert!(outcome.stderr.contains(needle), "stderr does not say {needle:?}\n{report}");
    }
    outcome
}

fn succeeds(command: Command) -> Outcome {
    let shown = format!("{command:?}");
    let outcome = run(command);
    assert!(
        outcome.status.success(),
        "walef failed\n{shown}\nstatus: {}\nstdout:\n{}\nstderr:\n{}",
        outcome.status,
        outcome.stdout,
        outcome.stderr
    );
    outcome
}

// ----------------------------------------------------------------------------
// Kit
// ----------------------------------------------------------------------------

#[test]
fn pdk_root_unset() {
    let scratch = Scratch::new("pdk_root_unset");
    let mut command = walef(&scratch, &["fit", "--cells", "sg13g2_inv_1"]);
    command.env_remove("PDK_ROOT");
    fails(command, &["PDK_ROOT"]);
    assert!(!scratch.build().exists(), "a fit without PDK_ROOT made {}", scratch.build().display());
}

#[test]
fn unknown_kit() {
    let scratch = Scratch::new("unknown_kit");
    fails(walef_kit(&scratch, &["--kit", "nokit", "fit", "--cells", "sg13g2_inv_1"]), &["nokit"]);
    fails(walef_kit(&scratch, &["--kit", "nokit", "liberty"]), &["nokit"]);
    assert!(!scratch.build().exists(), "a run on kit nokit made {}", scratch.build().display());
}

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

#[test]
fn devices_refuse_bad_input() {
    let scratch = Scratch::new("devices_refuse_bad_input");
    let cases: [(&[&str], &str); 10] = [
        (&["devices", "--corner", "mos_xx"], "unknown model section mos_xx"),
        (&["devices", "--devices", "xv"], "unknown device kind \"xv\"; the kinds are lv, hv"),
        (&["devices", "--devices", "hv", "--corner", "mos_xx"], "unknown model section mos_xx: cornerMOShv.lib holds mos_tt"),
        (&["devices", "--devices", "lv,hv", "--corner", "mos_tt,mos_xx"], "unknown model section mos_xx"),
        (&["--kit", "nokit", "devices", "--devices", "hv"], "nokit"),
        (&["devices", "--corner", "mos_tt,mos_xx"], "unknown model section mos_xx"),
        (&["devices", "--corner", "mos_tt,mos_tt"], "named twice"),
        (&["--kit", "nokit", "devices"], "nokit"),
        (&["devices", "--points", "105u,250u"], "105.0000 µA is not a point of the sweep"),
        (&["devices", "--points", "250u"], "give two currents"),
    ];
    for (arguments, needle) in cases {
        fails(walef_kit(&scratch, arguments), &[needle]);
        assert!(!scratch.path("build/devices").exists(), "walef {arguments:?} made build/devices");
    }
}

#[test]
fn devices_failed_sweeps_write_nothing() {
    let scratch = Scratch::new("devices_failed_sweeps_write_nothing");
    let root = quitting_kit(&scratch);
    let stale = scratch.write("build/devices/devices.csv", "section\nstale\n");

    let mut command = walef(&scratch, &["devices", "--corner", "mos_tt", "--jobs", "1"]);
    command.env("PDK_ROOT", &root);
    fails(command, &["4 of 4 device sweeps failed", "no figure was written", "died twice"]);
    assert!(!stale.exists(), "a devices run that failed left {}", stale.display());
    assert!(!scratch.path("build/devices/devices.md").exists());
}

/// A value that ngspice prints as `name = 4.241057e-01`.
fn printed(output: &str, name: &str) -> f64 {
    let values: Vec<f64> = output
        .lines()
        .filter_map(|line| line.split_once(" = "))
        .filter(|(left, _)| left.trim().eq_ignore_ascii_case(name))
        .map(|(_, right)| right.trim().parse().unwrap_or_else(|_| panic!("{name} printed {right:?}")))
        .collect();
    match values.as_slice() {
        [value] => *value,
        _ => panic!("ngspice printed {name} {} times, not once:\n{output}", values.len()),
    }
}

/// The figure of one sweep point of build/devices/sweeps.csv.
fn swept(csv: &str, device: &str, column: &str) -> f64 {
    let mut lines = csv.lines();
    let header: Vec<&str> = lines.next().expect("sweeps.csv is empty").split(',').collect();
    let at = |name: &str| header.iter().position(|found| *found == name).unwrap_or_else(|| panic!("sweeps.csv has no column {name}"));
    let rows: Vec<Vec<&str>> = lines
        .map(|line| line.split(',').collect::<Vec<&str>>())
        .filter(|row| row[at("section")] == "mos_tt" && row[at("device")] == device && row[at("geometry")] == "reference" && row[at("id_ua")] == "100.0")
        .collect();
    assert_eq!(rows.len(), 1, "sweeps.csv holds {} rows of {device} at 100 µA", rows.len());
    rows[0][at(column)].parse().unwrap()
}

/// Runs `point.sp` with ngspice -b in a folder of its own with the kit's
/// .spiceinit, and gives its standard output.
fn point_run(folder: &Path, deck: &str) -> String {
    fs::create_dir_all(folder).unwrap();
    fs::copy(pdk_root().join(KIT).join("libs.tech/ngspice/.spiceinit"), folder.join(".spiceinit")).unwrap();
    fs::write(folder.join("point.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "point.sp"])
        .current_dir(folder)
        .env("PDK", KIT)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH for this test");
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "ngspice -b point.sp failed:\n{stdout}\n{}", String::from_utf8_lossy(&output.stderr));
    stdout
}

/// Vgs at 100 µA against an operating point of a deck of its own, run by ngspice -b.
#[test]
fn devices_point_against_second_simulation() {
    let scratch = Scratch::new("devices_point_against_second_simulation");
    succeeds(walef_kit(&scratch, &["devices", "--corner", "mos_tt", "--jobs", "1"]));
    let csv = fs::read_to_string(scratch.path("build/devices/sweeps.csv")).unwrap();
    for file in ["devices.csv", "devices.md"] {
        assert!(scratch.path("build/devices").join(file).is_file(), "walef devices did not write {file}");
    }

    let kit = pdk_root().join(KIT);
    let folder = scratch.path("second");
    let models = kit.join("libs.tech/ngspice/models/cornerMOSlv.lib");
    let deck = format!(
        "* one point of the device sweep, as an operating point
.lib {} mos_tt
.temp 27
xn d d 0 0 sg13_lv_nmos w=10u l=0.5u
in 0 d dc 100u
vs s 0 1.5
xp g g s s sg13_lv_pmos w=10u l=0.5u
ip g 0 dc 100u
.control
op
print v(d) v(g) @n.xn.nsg13_lv_nmos[vth] @n.xp.nsg13_lv_pmos[vth]
.endc
.end
",
        models.display()
    );
    let stdout = point_run(&folder, &deck);

    // The pMOS source sits at 1.5 V here and at 1.2 V in walef's bench, so its Vgs is compared.
    let pairs = [
        ("nMOS Vgs", swept(&csv, "sg13g2_lv_nmos", "vgs_v"), printed(&stdout, "v(d)")),
        ("pMOS Vgs", swept(&csv, "sg13g2_lv_pmos", "vgs_v"), 1.5 - printed(&stdout, "v(g)")),
        ("nMOS PSP vth", swept(&csv, "sg13g2_lv_nmos", "psp_vth_v"), printed(&stdout, "@n.xn.nsg13_lv_nmos[vth]")),
        ("pMOS PSP vth", swept(&csv, "sg13g2_lv_pmos", "psp_vth_v"), printed(&stdout, "@n.xp.nsg13_lv_pmos[vth]")),
    ];
    for (figure, walef, second) in pairs {
        eprintln!("{figure} at 100 µA: walef {walef:.6} V, second simulation {second:.6} V");
        assert!((walef - second).abs() <= 1e-3, "{figure} at 100 µA: walef {walef:.6} V, second simulation {second:.6} V");
    }
}

/// The figures of one row of build/devices/devices.csv.
fn extracted(csv: &str, device: &str, geometry: &str) -> std::collections::BTreeMap<String, f64> {
    let mut lines = csv.lines();
    let header: Vec<&str> = lines.next().expect("devices.csv is empty").split(',').collect();
    let rows: Vec<Vec<&str>> = lines
        .map(|line| line.split(',').collect::<Vec<&str>>())
        .filter(|row| row[0] == "mos_tt" && row[2] == device && row[3] == geometry)
        .collect();
    assert_eq!(rows.len(), 1, "devices.csv holds {} rows of {device} {geometry} at mos_tt", rows.len());
    header.iter().zip(&rows[0]).filter_map(|(name, value)| value.parse().ok().map(|value| (name.to_string(), value))).collect()
}

/// The hv devices: Vgs at 100 µA against an operating point of a deck of its
/// own run by ngspice -b, K and Vth worked out again here from the two points
/// of the run, the level shifter's output geometry, and the lv block of the
/// report unchanged.
#[test]
fn devices_hv_against_second_simulation() {
    let scratch = Scratch::new("devices_hv_against_second_simulation");
    let both = succeeds(walef_kit(&scratch, &["devices", "--devices", "lv,hv", "--corner", "mos_tt", "--jobs", "1"]));
    let csv = fs::read_to_string(scratch.path("build/devices/sweeps.csv")).unwrap();
    let rows = fs::read_to_string(scratch.path("build/devices/devices.csv")).unwrap();

    let kit = pdk_root().join(KIT);
    let folder = scratch.path("second");
    let models = kit.join("libs.tech/ngspice/models/cornerMOShv.lib");
    let deck = format!(
        "* one point of the hv device sweep, as an operating point
.lib {} mos_tt
.temp 27
.option reltol=1e-6
xn d d 0 0 sg13_hv_nmos w=10u l=0.5u
in 0 d dc 100u
vs s 0 3.3
xp g g s s sg13_hv_pmos w=10u l=0.5u
ip g 0 dc 100u
.control
op
print v(d) v(g)
.endc
.end
",
        models.display()
    );
    let stdout = point_run(&folder, &deck);
    let pairs = [
        ("hv nMOS Vgs", swept(&csv, "sg13g2_hv_nmos", "vgs_v"), printed(&stdout, "v(d)")),
        ("hv pMOS Vgs", swept(&csv, "sg13g2_hv_pmos", "vgs_v"), 3.3 - printed(&stdout, "v(g)")),
    ];
    for (figure, walef, second) in pairs {
        eprintln!("{figure} at 100 µA: walef {walef:.6} V, second simulation {second:.6} V");
        assert!((walef - second).abs() <= 0.1e-3, "{figure} at 100 µA: walef {walef:.6} V, second simulation {second:.6} V");
    }

    // K and Vth of the hv nMOS from its two points: m = (sqrt Id1 - sqrt Id2) / (Vgs1 - Vgs2)
    let row = extracted(&rows, "sg13g2_hv_nmos", "reference");
    let (id1, vgs1, id2, vgs2) = (row["id1_ua"] * 1e-6, row["vgs1_v"], row["id2_ua"] * 1e-6, row["vgs2_v"]);
    let m = (id1.sqrt() - id2.sqrt()) / (vgs1 - vgs2);
    let (k, vth) = (m * m, vgs1 - id1.sqrt() / m);
    assert!((k - row["k_a_per_v2"]).abs() <= 1e-6 * k, "K {k:e} here, {:e} in devices.csv", row["k_a_per_v2"]);
    assert!((vth - row["vth_v"]).abs() <= 1e-6, "Vth {vth} here, {} in devices.csv", row["vth_v"]);
    assert!((row["ucox_a_per_v2"] - 2.0 * k * 0.5 / 10.0).abs() <= 1e-6 * k);

    // the level shifter's output inverter, from the kit's io netlist
    let shifter = extracted(&rows, "sg13g2_hv_nmos", "shifter");
    assert_eq!((shifter["w_um"], shifter["l_um"]), (1.9, 0.45));
    assert_eq!(extracted(&rows, "sg13g2_hv_pmos", "shifter")["w_um"], 3.9);

    // the lv block of the report is the report of the lv devices alone
    let lv = succeeds(walef_kit(&scratch, &["devices", "--corner", "mos_tt", "--jobs", "1"]));
    assert!(both.stdout.starts_with("lv devices (cornerMOSlv.lib, pMOS source and bulk at 1.2 V)\n\n"), "{}", both.stdout);
    assert!(both.stdout.contains(&lv.stdout), "{}\n---\n{}", both.stdout, lv.stdout);
    assert!(both.stdout.contains("hv devices (cornerMOShv.lib, pMOS source and bulk at 3.3 V)"), "{}", both.stdout);
    assert!(!lv.stdout.contains("hv"), "{}", lv.stdout);
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

#[test]
fn unknown_cell() {
    let scratch = Scratch::new("unknown_cell");
    fails(walef_kit(&scratch, &["fit", "--cells", "sg13g2_nocell_1"]), &["unknown cell sg13g2_nocell_1"]);
}

#[test]
fn garbled_cells_files() {
    let scratch = Scratch::new("garbled_cells_files");

    // file and line of the garbled line
    for (name, line) in [("two_words.txt", 3), ("semicolon.txt", 3)] {
        let path = text(&bad_case(name));
        fails(walef_kit(&scratch, &["fit", "--cells", &path]), &[&format!("{path}:{line}:")]);
    }

    // no cells at all
    for name in ["empty.txt", "comments.txt"] {
        let path = text(&bad_case(name));
        fails(walef_kit(&scratch, &["fit", "--cells", &path]), &[&path, "no cells"]);
    }
}

/// Both are refused while the cells are read, so no corner folder and no run exist.
#[test]
fn cells_refused_before_any_simulation() {
    let scratch = Scratch::new("cells_refused_before_any_simulation");
    for (name, needles) in [
        ("twice.txt", vec!["twice.txt:4:", "cell sg13g2_inv_1 is listed twice, first at line 2"]),
        ("sequential.txt", vec!["sg13g2_dfrbp_1 is not combinational", "latch or flip-flop"]),
    ] {
        let path = text(&bad_case(name));
        let outcome = fails(walef_kit(&scratch, &["fit", "--cells", &path]), &needles);
        assert!(!outcome.stderr.contains("walef: fit "), "{name} started a fit:\n{}", outcome.stderr);
        assert!(!scratch.build().join("tt").exists(), "{name} made a corner folder");
    }
}

#[test]
fn missing_cells_file() {
    let scratch = Scratch::new("missing_cells_file");
    let relative = "tests/cases/bad/none.txt";
    let project = Path::new(env!("CARGO_MANIFEST_DIR"));
    assert!(!project.join(relative).exists(), "{relative} must not exist for this test");

    // Started from the project so that the relative path is the one a user types.
    let mut command = walef_kit(&scratch, &["fit", "--cells", relative]);
    command.current_dir(project);
    fails(command, &[relative, "does not exist"]);
}

// ----------------------------------------------------------------------------
// Corner and lattice
// ----------------------------------------------------------------------------

#[test]
fn unknown_corner() {
    let scratch = Scratch::new("unknown_corner");
    fails(walef_kit(&scratch, &["fit", "--cells", "sg13g2_inv_1", "--corner", "xx"]), &["unknown corner xx"]);
}

// ----------------------------------------------------------------------------
// Domain file
// ----------------------------------------------------------------------------

/// Each is refused as the fit reads its domain, before any run folder exists.
#[test]
fn domain_file_refused_before_any_simulation() {
    let scratch = Scratch::new("domain_file_refused_before_any_simulation");
    let committed = fs::read_to_string(project().join("domains/tt.toml")).unwrap();
    let garbled = scratch.write("garbled.toml", &committed.replace("s_ref       =", "s_ref       = ="));
    let other_corner = scratch.write("other_corner.toml", &committed.replace("corner      = \"tt\"", "corner      = \"ss\""));
    let fewer_cells = scratch.write("fewer_cells.toml", &committed.replace("    \"sg13g2_nand3_1\",\n", ""));
    assert!(fs::read_to_string(&fewer_cells).unwrap() != committed, "the committed tt domain names no sg13g2_nand3_1");

    let missing = scratch.path("none.toml");
    let cases = [
        (text(&missing), "sg13g2_inv_1", vec!["cannot read domain file", "none.toml"]),
        (text(&garbled), "sg13g2_inv_1", vec!["garbled.toml is garbled"]),
        (text(&other_corner), "sg13g2_inv_1", vec!["is of corner ss", "not of tt"]),
        (text(&fewer_cells), "sg13g2_inv_1,sg13g2_nand3_1", vec!["made from another cell list, without sg13g2_nand3_1"]),
    ];
    for (domain, cells, needles) in cases {
        let outcome = fails(walef_kit(&scratch, &["fit", "--cells", cells, "--domain", &domain]), &needles);
        assert!(!outcome.stderr.contains("walef: fit "), "{domain} started a fit:\n{}", outcome.stderr);
        assert!(!scratch.build().join("tt").exists(), "{domain} made a corner folder");
    }

    // a corner without its committed file, named by the default path
    fs::remove_file(scratch.path("domains/ff.toml")).ok();
    fails(walef_kit(&scratch, &["fit", "--cells", "sg13g2_inv_1", "--corner", "ff"]), &["cannot read domain file domains/ff.toml"]);
}

/// A tt domain without the driver edge, or with a garbled or non-monotonic
/// one, is refused by the fit and by the domain step of another corner
/// before any run.
#[test]
fn driver_edge_refused_before_any_simulation() {
    let scratch = Scratch::new("driver_edge_refused_before_any_simulation");
    let committed = fs::read_to_string(project().join("domains/tt.toml")).unwrap();
    let start = committed.find("edge = [").expect("the committed tt domain holds the driver edge");
    let without = committed[..start].to_string();
    let garbled = committed.replacen("edge = [\n    [0.0000, 0.0],", "edge = [\n    [0.0000],", 1);
    let second = committed[start..].lines().nth(2).unwrap().to_string();
    let backwards = committed.replacen(&second, "    [9.9999, 0.025],", 1);
    assert!(garbled != committed && backwards != committed, "the committed edge has another layout");

    let cases = [
        (without, vec!["holds no driver edge"]),
        (garbled, vec!["garbled"]),
        (backwards, vec!["not monotonic at point 3"]),
    ];
    for (text, needles) in cases {
        scratch.write("domains/tt.toml", &text);
        for arguments in [vec!["fit", "--cells", "sg13g2_inv_1"], vec!["domain", "--cells", "sg13g2_inv_1", "--corner", "ss"]] {
            let outcome = fails(walef_kit(&scratch, &arguments), &needles);
            assert!(!outcome.stderr.contains("walef: fit ") && !outcome.stderr.contains("walef: domain of"), "{arguments:?} started:\n{}", outcome.stderr);
            assert!(!scratch.build().join("tt").exists() && !scratch.build().join("ss").exists(), "{arguments:?} made a corner folder");
        }
        fails(walef_kit(&scratch, &["domain", "--cells", "sg13g2_inv_1", "--check"]), &needles);
    }
}

/// The domain step reads its committed file before any run, and refuses a
/// missing or garbled one, an unknown corner and a garbled cell list.
#[test]
fn domain_step_refuses_bad_inputs_before_any_simulation() {
    let scratch = Scratch::new("domain_step_refuses_bad_inputs_before_any_simulation");
    let garbled = scratch.write("garbled.toml", "corner = \"tt\"\ns_ref = \n");
    let cells = text(&project().join("tests/cases/cells.txt"));
    let missing = text(&scratch.path("none.toml"));
    let cases = [
        (vec!["domain", "--cells", &cells, "--check", "--out", &missing], vec!["cannot read the committed domain file", "none.toml"]),
        (vec!["domain", "--cells", &cells, "--check", "--out", garbled.to_str().unwrap()], vec!["garbled.toml is garbled"]),
        (vec!["domain", "--cells", &cells, "--corner", "xx"], vec!["unknown corner xx"]),
        (vec!["domain", "--cells", "sg13g2_inv_1,sg13g2_nocell_1"], vec!["unknown cell sg13g2_nocell_1"]),
    ];
    for (arguments, needles) in cases {
        let outcome = fails(walef_kit(&scratch, &arguments), &needles);
        assert!(!outcome.stderr.contains("walef: domain of"), "{arguments:?} started the domain step:\n{}", outcome.stderr);
        assert!(!scratch.build().join("tt").exists(), "{arguments:?} made a corner folder");
    }
}

#[test]
fn lattice_limits() {
    let scratch = Scratch::new("lattice_limits");
    for lattice in ["1", "12"] {
        fails(walef_kit(&scratch, &["fit", "--cells", "sg13g2_inv_1", "--lattice", lattice]), &[&format!("--lattice {lattice}")]);
    }

    // The limits themselves pass the argument check. The unknown cell then
    // stops the fit before any simulation, and its error must be the one shown.
    for lattice in ["2", "11"] {
        let outcome = fails(walef_kit(&scratch, &["fit", "--cells", "sg13g2_nocell_1", "--lattice", lattice]), &["sg13g2_nocell_1"]);
        assert!(!outcome.stderr.contains("--lattice"), "--lattice {lattice} was refused:\n{}", outcome.stderr);
    }
}

// ----------------------------------------------------------------------------
// Stamps between steps
// ----------------------------------------------------------------------------

#[test]
fn later_steps_refuse_without_stamps() {
    let scratch = Scratch::new("later_steps_refuse_without_stamps");
    let build = scratch.build();
    fs::create_dir_all(&build).unwrap();
    let pending = scratch.write("pending", "# nothing pending\n");
    let cells = build.join("tt/cells");
    let merged = build.join("lib/tt");

    // empty build folder and no committed model file
    fails(walef_kit(&scratch, &["liberty"]), &["cannot read model file lib/model/tt.json"]);
    assert!(files_ending(&cells, "lib").is_empty(), "liberty without a model file wrote into {}", cells.display());
    fails(walef(&scratch, &["merge"]), &["liberty.done"]);
    assert!(files_ending(&merged, "lib").is_empty(), "merge without liberty.done wrote into {}", merged.display());
    fails(walef(&scratch, &["misses", "--pending", &text(&pending)]), &["misses.txt"]);
    fails(walef(&scratch, &["identity"]), &["fit.done"]);

    // Leftovers of an interrupted run, each step without the stamp of the one before
    scratch.write("build/tt/fit/sg13g2_inv_1.json", FIT_FILE);
    let leftover = "library (leftover) { }\n";
    scratch.write("build/tt/cells/sg13g2_inv_1.lib", leftover);
    fails(walef_kit(&scratch, &["liberty"]), &["cannot read model file lib/model/tt.json"]);
    assert_eq!(fs::read_to_string(cells.join("sg13g2_inv_1.lib")).unwrap(), leftover, "a refused liberty rewrote a library");
    assert!(!cells.join("liberty.done").exists(), "a refused liberty wrote liberty.done");
    fails(walef(&scratch, &["merge"]), &["liberty.done"]);
    assert!(files_ending(&merged, "lib").is_empty(), "merge without liberty.done wrote into {}", merged.display());

    // a finished fit that left no model file
    scratch.committed_model("tt");
    scratch.write("build/tt/fit.done", "walef fit sg13g2_inv_1 at tt\n");
    fails(walef_kit(&scratch, &["liberty"]), &["build/tt holds a finished fit", "cannot read model file", "build/tt/model.json"]);
    assert_eq!(fs::read_to_string(cells.join("sg13g2_inv_1.lib")).unwrap(), leftover, "a refused liberty rewrote a library");
    fails(walef(&scratch, &["identity"]), &["build/tt/model.json"]);
}

#[test]
fn bad_input_leaves_earlier_fit() {
    let scratch = Scratch::new("bad_input_leaves_earlier_fit");
    let stamp_text = "walef fit sg13g2_inv_1 at tt (before)\n";
    let stamp = scratch.write("build/tt/fit.done", stamp_text);
    let other = scratch.write("build/tt/fit/x.json", FIT_FILE);
    let reference = scratch.write("build/tt/fit/sg13g2_inv_1.json", FIT_FILE);
    let garbled = text(&bad_case("two_words.txt"));

    let mut cases: Vec<(Command, &str)> = vec![
        (walef_kit(&scratch, &["fit", "--cells", &garbled]), "two_words.txt:3:"),
        (walef_kit(&scratch, &["fit", "--cells", "sg13g2_inv_1,sg13g2_nocell_1"]), "sg13g2_nocell_1"),
        (walef_kit(&scratch, &["fit", "--cells", "sg13g2_inv_1", "--lattice", "12"]), "--lattice 12"),
        (walef_kit(&scratch, &["--kit", "nokit", "fit", "--cells", "sg13g2_inv_1"]), "nokit"),
    ];
    let mut unset = walef(&scratch, &["fit", "--cells", "sg13g2_inv_1"]);
    unset.env_remove("PDK_ROOT");
    cases.push((unset, "PDK_ROOT"));

    for (command, needle) in cases {
        fails(command, &[needle]);
        for (path, expected) in [(&stamp, stamp_text), (&other, FIT_FILE), (&reference, FIT_FILE)] {
            let found = fs::read_to_string(path).unwrap_or_else(|error| panic!("after a fit that stopped on {needle}, {}: {error}", path.display()));
            assert_eq!(found, expected, "a fit that stopped on {needle} changed {}", path.display());
        }
        assert!(!scratch.path("build/tt/run").exists(), "a fit that stopped on {needle} made run folders");
    }
}

/// A PDK root of symbolic links to the kit, except the cell netlist, whose
/// sg13g2_inv_1 nMOS names a model that does not exist.
fn broken_kit(scratch: &Scratch) -> PathBuf {
    let real = pdk_root().join(KIT);
    let root = scratch.path("pdk");
    link_tree(&real, &root.join(KIT), Path::new(NETLIST));

    let netlist = fs::read_to_string(real.join(NETLIST)).unwrap();
    let start = netlist.find(".subckt sg13g2_inv_1 ").expect("the kit netlist has no .subckt sg13g2_inv_1");
    let length = netlist[start..].find(".ends").expect("sg13g2_inv_1 has no .ends");
    let block = &netlist[start..start + length];
    assert_eq!(block.matches(" sg13_lv_nmos ").count(), 1, "sg13g2_inv_1 must hold exactly one sg13_lv_nmos:\n{block}");
    let broken = block.replace(" sg13_lv_nmos ", " sg13_lv_nmosx ");
    let text = format!("{}{broken}{}", &netlist[..start], &netlist[start + length..]);
    fs::write(root.join(KIT).join(NETLIST), text).unwrap();
    root
}

/// Mirrors `real` into `fake` by links. Folders on the way to `replaced` are
/// made and entered; the replaced file itself is left out for the caller.
fn link_tree(real: &Path, fake: &Path, replaced: &Path) {
    fs::create_dir_all(fake).unwrap();
    let mut parts = replaced.components();
    let Some(first) = parts.next() else { return };
    let rest = parts.as_path();
    for entry in fs::read_dir(real).unwrap() {
        let entry = entry.unwrap();
        let name = entry.file_name();
        if name == first.as_os_str() {
            if !rest.as_os_str().is_empty() {
                link_tree(&entry.path(), &fake.join(&name), rest);
            }
            continue;
        }
        std::os::unix::fs::symlink(entry.path(), fake.join(&name)).unwrap();
    }
}

#[test]
fn failed_fit_leaves_no_stamp() {
    let scratch = Scratch::new("failed_fit_leaves_no_stamp");
    let root = broken_kit(&scratch);
    let stamp = scratch.write("build/tt/fit.done", "walef fit sg13g2_inv_1 at tt (before)\n");
    scratch.write("build/tt/fit/x.json", FIT_FILE);

    let mut command = walef(&scratch, &["fit", "--cells", "sg13g2_inv_1", "--jobs", "1", "--lattice", "2"]);
    command.env("PDK_ROOT", &root);
    fails(command, &["of sg13g2_inv_1", "failed:", "sg13_lv_nmosx"]);
    assert!(!stamp.exists(), "a fit that failed left {}", stamp.display());

    // liberty then takes the committed model file alone, not the failed fit's leftovers
    let committed = scratch.committed_model("tt");
    let mut command = walef(&scratch, &["liberty"]);
    command.env("PDK_ROOT", &root);
    let outcome = succeeds(command);
    assert!(outcome.stderr.contains("holds no finished fit"), "{}", outcome.stderr);
    let written: serde_json::Value = serde_json::from_str(&fs::read_to_string(scratch.path("build/lib/tt/model.json")).unwrap()).unwrap();
    let held: serde_json::Value = serde_json::from_str(&fs::read_to_string(committed).unwrap()).unwrap();
    assert_eq!(written, held, "liberty after a failed fit did not write the committed model file unchanged");
    assert!(!scratch.path("build/tt/cells/x.lib").exists());
}

#[test]
fn complete_fit_writes_stamps() {
    let scratch = Scratch::new("complete_fit_writes_stamps");
    let build = scratch.build();

    // Lattices 2 to 4 leave the reference inverter outside its bound, so the
    // fit stops at the report. Lattice 5 is the quickest that completes.
    succeeds(walef_kit(&scratch, &["fit", "--cells", "sg13g2_inv_1", "--jobs", "2", "--lattice", "5"]));
    for file in ["tt/fit.done", "tt/fit/sg13g2_inv_1.json", "tt/misses.txt", "tt/model.json"] {
        assert!(build.join(file).is_file(), "a complete fit did not write {file}");
    }

    // the fresh inv_1 takes the place of the committed one, and no other cell's
    scratch.committed_model("tt");
    let outcome = succeeds(walef_kit(&scratch, &["liberty"]));
    assert!(outcome.stderr.contains("with the fresh fit of sg13g2_inv_1"), "{}", outcome.stderr);
    for file in ["tt/cells/sg13g2_inv_1.lib", "tt/cells/sg13g2_nand3_1.lib", "tt/cells/liberty.done", "lib/tt/model.json"] {
        assert!(build.join(file).is_file(), "liberty after a complete fit did not write {file}");
    }
    let read = |path: &Path| -> serde_json::Value { serde_json::from_str(&fs::read_to_string(path).unwrap()).unwrap() };
    let merged = read(&build.join("lib/tt/model.json"));
    let fresh = read(&build.join("tt/model.json"));
    let held = read(&scratch.path("lib/model/tt.json"));
    assert_eq!(merged["cells"]["sg13g2_inv_1"], fresh["cells"]["sg13g2_inv_1"]);
    assert_eq!(merged["cells"]["sg13g2_inv_1"]["grid"]["h"].as_array().unwrap().len(), 5);
    assert_eq!(merged["cells"]["sg13g2_nand3_1"], held["cells"]["sg13g2_nand3_1"]);
    assert_eq!(merged["fresh"]["cells"], serde_json::json!(["sg13g2_inv_1"]));

    // a lattice of 5 is not the committed fit, so the identity test names inv_1
    fails(walef(&scratch, &["identity"]), &["sg13g2_inv_1: line", "run make libraries"]);

    succeeds(walef(&scratch, &["merge"]));
    assert!(build.join("lib/tt/walef_sg13g2_tt.lib").is_file(), "merge did not write lib/tt/walef_sg13g2_tt.lib");
}

// ----------------------------------------------------------------------------
// Pending list
// ----------------------------------------------------------------------------

#[test]
fn accuracy_row_in_pending_list() {
    let scratch = Scratch::new("accuracy_row_in_pending_list");
    scratch.write("build/tt/fit/sg13g2_inv_1.json", FIT_FILE);
    scratch.write("build/tt/misses.txt", "");

    // control, the same folder with nothing pending
    let empty = scratch.write("empty", "# nothing pending\n");
    succeeds(walef(&scratch, &["misses", "--pending", &text(&empty)]));

    let pending = scratch.write("pending", "walef:accuracy  bound not met yet\n");
    let outcome = fails(walef(&scratch, &["misses", "--pending", &text(&pending)]), &[]);

    // The scratch path holds the word accuracy, so the row key is looked for.
    assert!(
        outcome.stderr.contains("walef:accuracy names an accuracy check"),
        "the error on stderr does not name the accuracy row\nstderr:\n{}\nstdout:\n{}",
        outcome.stderr,
        outcome.stdout
    );
}

/// A PDK root of symbolic links to the kit, except the ngspice start-up file,
/// which ends in `quit`, so that every ngspice instance exits as it starts.
fn quitting_kit(scratch: &Scratch) -> PathBuf {
    let real = pdk_root().join(KIT);
    let root = scratch.path("pdk");
    let start_up = Path::new("libs.tech/ngspice/.spiceinit");
    link_tree(&real, &root.join(KIT), start_up);
    let text = fs::read_to_string(real.join(start_up)).unwrap();
    fs::write(root.join(KIT).join(start_up), format!("{text}\nquit\n")).unwrap();
    root
}

#[test]
fn dead_worker_is_restarted_once() {
    let scratch = Scratch::new("dead_worker_is_restarted_once");
    let root = quitting_kit(&scratch);

    let mut command = walef(&scratch, &["fit", "--cells", "sg13g2_inv_1", "--jobs", "1", "--lattice", "2"]);
    command.env("PDK_ROOT", &root);
    fails(command, &["operating point of sg13g2_inv_1 failed", "died twice", "it ended with"]);
    assert!(!scratch.path("build/tt/fit.done").exists());
}

// ----------------------------------------------------------------------------
// Path calculator
// ----------------------------------------------------------------------------

/// A made-up inv_1 model: d = 10 ps + 3 ps/fF C + 0.1 s on both edges and a
/// constant 30 ps output slew, at C_in 2 fF.
fn inverter_model() -> (String, serde_json::Value) {
    made_up_model("sg13g2_inv_1", "Y", "!A", "negative_unate", 2e-15)
}

/// The same figures for another single-input cell and input capacitance, as a
/// cell entry of a model file.
fn made_up_model(cell: &str, output: &str, function: &str, sense: &str, c_in: f64) -> (String, serde_json::Value) {
    let worst = serde_json::json!({
        "ratio": 0.5, "percent": 2.0, "ps": 1.0, "h": 1.0, "slew": 4e-11, "source": "model", "kind": "grid"
    });
    let band = [900.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0];
    let slew: Vec<f64> = [&[10.0, 20.0][..], &band, &band].concat();
    let edge = serde_json::json!({
        "delay": { "form": "delay.v2", "params": [10.0, 3.0, 0.1, 0.0, 1.0, 0.0, 1.0] },
        "slew": { "form": "slew.v2", "params": slew },
        "delay_worst": worst, "slew_worst": worst, "accepted": true
    });
    let entry = serde_json::json!({
        "area": 4.5,
        "inputs": [{ "name": "A", "rise_capacitance": c_in, "fall_capacitance": c_in, "gate_width": 1.86e-6 }],
        "outputs": [{ "name": output, "function": function }],
        "grid": { "slew": [1e-11, 2e-10], "h": [0.25, 8.0] },
        "arcs": [{
            "arc": { "input": "A", "output": output, "sense": sense, "side": {} },
            "c_in": c_in, "edges": { "rise": edge, "fall": edge }, "hand_g": {}
        }]
    });
    (cell.to_string(), entry)
}

/// A model file of made-up cells at a corner, over the committed domain and
/// driver edge, which walef refuses it without.
fn model_file(corner: &str, cells: &[(String, serde_json::Value)]) -> String {
    let read = |name: &str| -> toml::Table { toml::from_str(&fs::read_to_string(project().join("domains").join(name)).unwrap()).unwrap() };
    let (own, tt) = (read(&format!("{corner}.toml")), read("tt.toml"));
    let key = |name: &str| own[name].as_float().unwrap();
    let edge: Vec<Vec<f64>> =
        tt["edge"].as_array().unwrap().iter().map(|point| point.as_array().unwrap().iter().map(|value| value.as_float().unwrap()).collect()).collect();
    let file = serde_json::json!({
        "format": "walef model 1", "generator": "walef test", "corner": corner, "vdd": own["vdd"].as_float().unwrap(),
        "temp": own["temp"].as_float().unwrap(), "digest": "sha256:test",
        "domain": { "h_min": key("h_min"), "h_max": key("h_max"), "slew_min": key("slew_min"), "slew_max": key("slew_max"), "s_ref": key("s_ref") },
        "edge": edge,
        "cells": cells.iter().cloned().collect::<serde_json::Map<String, serde_json::Value>>()
    });
    serde_json::to_string_pretty(&file).unwrap()
}

#[test]
fn delay_refuses_bad_input() {
    let scratch = Scratch::new("delay_refuses_bad_input");
    let delay = |path: &str, slew: &str, load: &str, more: &[&str]| {
        let mut arguments = vec!["delay", "--path", path, "--slew", slew, "--load", load];
        arguments.extend(more);
        walef(&scratch, &arguments)
    };

    // before any model file is read
    fails(delay("inv_1:A", "40ps", "8fF", &[]), &["stage 1 of the path", "'inv_1:A' is not CELL:PIN>PIN"]);
    fails(delay("", "40ps", "8fF", &[]), &["the path is empty"]);
    fails(delay("inv_1:A>Y", "40", "8fF", &[]), &["--slew", "time '40' is not a positive number in ps or ns"]);
    fails(delay("inv_1:A>Y", "40ps", "8uF", &[]), &["--load", "load '8uF' is not a positive number in fF or pF"]);
    fails(delay("inv_1:A>Y", "40ps", "8fF", &["--corner", "xx"]), &["unknown corner xx"]);
    fails(delay("inv_1:A>Y", "40ps", "8fF", &["--state", "1:A=2"]), &["state '1:A=2' is not"]);
    fails(delay("inv_1:A>Y", "40ps", "8fF", &[]), &["cannot read model file lib/model/tt.json"]);

    // a model file without the cell
    scratch.write("lib/model/tt.json", &model_file("tt", &[inverter_model()]));
    fails(delay("inv_1:A>Y nand9_1:A>Y", "40ps", "8fF", &[]), &["lib/model/tt.json has no model of sg13g2_nand9_1", "it holds inv_1"]);
    fails(delay("inv_1:A>Z", "40ps", "8fF", &[]), &["stage 1 (inv_1:A>Z)", "has no output Z"]);
    fails(delay("inv_1:A>Y", "40ps", "17fF", &[]), &["stage 1 (inv_1:A>Y", "h 8.5000", "outside the fitted domain"]);
    fails(delay("inv_1:A>Y", "5ps", "8fF", &[]), &["input slew 5.000 ps lies outside the fitted domain"]);
    fails(delay("inv_1:A>Y", "40ps", "8fF", &["--state", "2:B=1"]), &["the path has 1 stages"]);

    // a model file of another corner, and one given by --model
    let ss = scratch.write("ss.json", &model_file("ss", &[inverter_model()]));
    fails(delay("inv_1:A>Y", "40ps", "8fF", &["--model", &text(&ss)]), &["ss.json is of corner ss, not tt"]);
    succeeds(delay("inv_1:A>Y", "40ps", "8fF", &["--model", &text(&ss), "--corner", "ss"]));
    fails(delay("inv_1:A>Y", "40ps", "8fF", &["--model", "none.json"]), &["cannot read model file none.json"]);

    // a model file whose domain or driver edge is not the committed one
    let domain = model_file("tt", &[inverter_model()]);
    let mut value: serde_json::Value = serde_json::from_str(&domain).unwrap();
    value["domain"]["slew_max"] = serde_json::json!(value["domain"]["slew_max"].as_f64().unwrap() * 1.001);
    scratch.write("lib/model/tt.json", &serde_json::to_string_pretty(&value).unwrap());
    fails(delay("inv_1:A>Y", "40ps", "8fF", &[]), &["holds over another domain than domains/tt.toml", "slew_max"]);
    let mut value: serde_json::Value = serde_json::from_str(&domain).unwrap();
    value["edge"][3][0] = serde_json::json!(value["edge"][3][0].as_f64().unwrap() + 0.0001);
    scratch.write("lib/model/tt.json", &serde_json::to_string_pretty(&value).unwrap());
    fails(delay("inv_1:A>Y", "40ps", "8fF", &[]), &["driver edge", "differs from that of domains/tt.toml at point 4"]);

    // a garbled model file
    scratch.write("lib/model/tt.json", "{ \"format\": ");
    fails(delay("inv_1:A>Y", "40ps", "8fF", &[]), &["model file lib/model/tt.json is garbled"]);
    scratch.write("lib/model/tt.json", FIT_FILE);
    fails(delay("inv_1:A>Y", "40ps", "8fF", &[]), &["lib/model/tt.json is not a walef model file"]);
}

#[test]
fn liberty_puts_a_fresh_cell_in_place_of_the_committed_one() {
    let scratch = Scratch::new("liberty_puts_a_fresh_cell_in_place_of_the_committed_one");
    let buffer = made_up_model("sg13g2_buf_16", "X", "A", "positive_unate", 17e-15);
    scratch.write("lib/model/tt.json", &model_file("tt", &[inverter_model(), buffer.clone()]));
    let (name, mut entry) = inverter_model();
    entry["area"] = serde_json::json!(9.0);
    scratch.write("build/tt/model.json", &model_file("tt", &[(name, entry.clone())]));
    scratch.write("build/tt/fit.done", "walef fit sg13g2_inv_1 at tt\n");

    succeeds(walef_kit(&scratch, &["liberty"]));
    let merged: serde_json::Value = serde_json::from_str(&fs::read_to_string(scratch.path("build/lib/tt/model.json")).unwrap()).unwrap();
    assert_eq!(merged["cells"]["sg13g2_inv_1"], entry);
    assert_eq!(merged["cells"]["sg13g2_buf_16"], buffer.1);
    assert_eq!(merged["cells"].as_object().unwrap().len(), 2);
    assert!(merged["fresh"]["file"].as_str().unwrap().ends_with("build/tt/model.json"), "{}", merged["fresh"]);
    let inverter = fs::read_to_string(scratch.path("build/tt/cells/sg13g2_inv_1.lib")).unwrap();
    assert!(inverter.contains("area : 9.000000;"), "{inverter}");
    let buffer_lib = fs::read_to_string(scratch.path("build/tt/cells/sg13g2_buf_16.lib")).unwrap();
    assert!(buffer_lib.contains("area : 4.500000;"), "{buffer_lib}");

    // without the stamp the fresh file is not taken
    fs::remove_file(scratch.path("build/tt/fit.done")).unwrap();
    succeeds(walef_kit(&scratch, &["liberty"]));
    let alone: serde_json::Value = serde_json::from_str(&fs::read_to_string(scratch.path("build/lib/tt/model.json")).unwrap()).unwrap();
    assert_eq!(alone["cells"]["sg13g2_inv_1"]["area"], serde_json::json!(4.5));
    assert!(alone.get("fresh").is_none());
}

#[test]
fn large_cell_driving_a_unit_one_is_refused() {
    let scratch = Scratch::new("large_cell_driving_a_unit_one_is_refused");
    let buffer = made_up_model("sg13g2_buf_16", "X", "A", "positive_unate", 17e-15);
    scratch.write("lib/model/tt.json", &model_file("tt", &[inverter_model(), buffer]));
    let delay = |path: &str| walef(&scratch, &["delay", "--path", path, "--slew", "40ps", "--load", "8fF"]);

    // inv_1's 2 fF on buf_16's 17 fF is h = 0.1176, below the domain's 0.25
    fails(delay("buf_16:A>X inv_1:A>Y"), &["stage 1 (buf_16:A>X", "h 0.1176", "outside the fitted domain"]);

    // 4.25 fF on buf_16 is h = 0.25 exactly, the domain's edge
    succeeds(walef(&scratch, &["delay", "--path", "buf_16:A>X", "--slew", "40ps", "--load", "4.25fF"]));
    fails(walef(&scratch, &["delay", "--path", "buf_16:A>X", "--slew", "40ps", "--load", "4.2fF"]), &["h 0.2471"]);
}

#[test]
fn delay_prints_table_json_and_sdf() {
    let scratch = Scratch::new("delay_prints_table_json_and_sdf");
    scratch.write("lib/model/tt.json", &model_file("tt", &[inverter_model()]));

    // Stage 1 drives 2 fF: 10 + 6 + 4 = 20 ps, handing on 30 ps. Stage 2 drives
    // 0.008 pF: 10 + 24 + 3 = 37 ps. Total 57 ps on either input edge.
    let sdf = scratch.path("out/chain.sdf");
    fs::create_dir_all(sdf.parent().unwrap()).unwrap();
    let arguments = ["delay", "--path", "sg13g2_inv_1:A>Y inv_1:A>Y", "--slew", "0.04ns", "--load", "0.008pF", "--sdf", &text(&sdf)];
    let outcome = succeeds(walef(&scratch, &arguments));
    assert!(outcome.stdout.contains("Input rise: slowest whole path 57.00 ps, output rise with slew 30.00 ps"), "{}", outcome.stdout);
    assert!(outcome.stdout.contains("Input fall: slowest whole path 57.00 ps, output fall with slew 30.00 ps"), "{}", outcome.stdout);
    let rise = fs::read_to_string(scratch.path("out/chain.rise.sdf")).unwrap();
    assert!(rise.contains("(INSTANCE stage1)") && rise.contains("(IOPATH A Y () (20.0000))"), "{rise}");
    assert!(rise.contains("(INSTANCE stage2)") && rise.contains("(IOPATH A Y (37.0000) ())"), "{rise}");
    let fall = fs::read_to_string(scratch.path("out/chain.fall.sdf")).unwrap();
    assert!(fall.contains("(IOPATH A Y (20.0000) ())") && fall.contains("(IOPATH A Y () (37.0000))"), "{fall}");

    let outcome = succeeds(walef(&scratch, &["delay", "--path", "inv_1:A>Y inv_1:A>Y", "--slew", "40ps", "--load", "8fF", "--json"]));
    let json: serde_json::Value = serde_json::from_str(&outcome.stdout).unwrap_or_else(|error| panic!("{error}: {}", outcome.stdout));
    assert_eq!(json["edges"][0]["stages"][1]["cell"], "sg13g2_inv_1");
    assert!((json["edges"][1]["delay_ps"].as_f64().unwrap() - 57.0).abs() < 1e-9, "{json}");
}

#[test]
fn size_refuses_bad_input() {
    let scratch = Scratch::new("size_refuses_bad_input");
    scratch.committed_model("tt");
    let size = |path: &str, load: &str, more: &[&str]| {
        let mut arguments = vec!["size", "--path", path, "--slew", "40ps", "--load", load];
        arguments.extend(more);
        walef_kit(&scratch, &arguments)
    };
    fails(size("inv_1:A>Y nand9:A>Y", "120fF", &[]), &["stage 2 (nand9:A>Y)", "the kit has no family nand9", "the fitted families are"]);
    fails(size("inv_1:A>Y and2:A>X", "120fF", &[]), &["no size of family and2 is fitted at tt (the kit has and2_1, and2_2"]);
    fails(size("inv_1:A>Y nand2:B>Y inv", "120fF", &[]), &["stage 3 of the path", "'inv' is not CELL:PIN>PIN or FAMILY:PIN>PIN"]);
    fails(size("inv_1:A>Y inv_1:A>Y", "2pF", &[]), &["a load of 2000.000 fF puts the last stage (inv_1:A>Y) at h", "outside the domain's 0.25 to 8"]);
    fails(size("inv:A>Y inv:A>Y", "120fF", &[]), &["the first stage must be a cell"]);
    fails(size("inv_1:A>Y inv:A>Y", "120fF", &["--corner", "xx"]), &["unknown corner xx"]);
    fails(size("inv_1:A>Y inv:A>Y", "12", &[]), &["--load", "load '12' is not a positive number"]);
    fails(size("inv_1:A>Y inv:A>Y", "200fF", &[]), &["no combination of the effort sizing lies inside the domain", "--buffers"]);
}

#[test]
fn size_prints_the_sizing_and_json() {
    let scratch = Scratch::new("size_prints_the_sizing_and_json");
    scratch.committed_model("tt");
    let arguments = ["size", "--path", "inv_1:A>Y nand2:B>Y inv:A>Y", "--slew", "40ps", "--load", "120fF"];
    let outcome = succeeds(walef_kit(&scratch, &arguments));
    for needle in ["walef size at tt", "effort sizing: inv_1:A>Y nand2_", "smallest sizes:", "best of every size:", "ideal delay n f + P:"] {
        assert!(outcome.stdout.contains(needle), "{needle}\n{}", outcome.stdout);
    }
    let json_arguments = [&arguments[..], &["--json"]].concat();
    let outcome = succeeds(walef_kit(&scratch, &json_arguments));
    let json: serde_json::Value = serde_json::from_str(&outcome.stdout).unwrap_or_else(|error| panic!("{error}: {}", outcome.stdout));
    let given = &json["given"]["Ok"];
    assert_eq!(given["stages"].as_array().unwrap().len(), 3, "{json}");
    assert_eq!(given["stages"][0]["cell"], "sg13g2_inv_1");
    assert!(given["effort"]["rise_ps"].as_f64().unwrap() > 0.0, "{json}");

    // inv_1 then an inverter into 200 fF needs the buffers at tt
    let buffered = ["size", "--path", "inv_1:A>Y inv:A>Y", "--slew", "40ps", "--load", "200fF", "--buffers"];
    let outcome = succeeds(walef_kit(&scratch, &buffered));
    assert!(outcome.stdout.contains("Path as given: not sized") && outcome.stdout.contains("inverters appended"), "{}", outcome.stdout);
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

#[test]
fn check_refuses_a_missing_or_wrong_library() {
    let scratch = Scratch::new("check_refuses_a_missing_or_wrong_library");
    let source = |relative: &str| text(&project().join(relative));
    let (paths, adder, sample) = (source("tests/cases/paths.txt"), source("tests/cases/adder.v"), source("tests/cases/sample.txt"));
    let sizing = source("tests/cases/sizing.txt");
    let check = |more: &[&str]| {
        let mut arguments = vec!["check", "--corner", "ss", "--paths", &paths, "--sizing", &sizing, "--adder", &adder, "--sample", &sample];
        arguments.extend(more);
        walef(&scratch, &arguments)
    };

    fails(check(&[]), &["the library lib/walef_sg13g2_ss.lib (the committed library of the corner) cannot be found"]);
    fails(check(&["--lib", "none.lib"]), &["the library none.lib (given by --lib) cannot be found"]);
    let tt = source("lib/walef_sg13g2_tt.lib");
    fails(check(&["--lib", &tt]), &["the library is walef_sg13g2_tt, not walef_sg13g2_ss"]);
    let whole = source("lib/walef_sg13g2_ss.lib");
    let garbled = text(&bad_case("two_words.txt"));
    let arguments = ["check", "--corner", "ss", "--paths", &paths, "--sizing", &sizing, "--adder", &adder, "--lib", &whole, "--sample", &garbled];
    let mut command = walef(&scratch, &arguments);
    command.env("PDK_ROOT", pdk_root());
    fails(command, &["two_words.txt:3:"]);

    // model files: missing, and one of another corner
    fails(check(&["--lib", &whole]), &["cannot read model file lib/model/ss.json"]);
    let tt_model = source("lib/model/tt.json");
    fails(check(&["--lib", &whole, "--model", &tt_model]), &["lib/model/tt.json is of corner tt, not ss"]);
    assert!(!scratch.path("build/ss/check").exists(), "a refused check made its folder");
}
