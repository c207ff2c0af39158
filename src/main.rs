// ============================================================================
// main.rs    walef command line
// ============================================================================

mod cell;
mod cells;
mod check;
mod files;
mod fit;
mod kit;
mod liberty;
mod logic;
mod model;
mod model_file;
mod path;
mod plot;
mod spice;
mod tool;

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use check::{benchmark, crosscheck};
use fit::{characterise, devices, domain, io, misses};

#[derive(Parser)]
#[command(name = "walef", version, about = "Logical-effort delay calculator for the IHP SG13G2 standard cells")]
struct Cli {
    /// Process kit under $PDK_ROOT
    #[arg(long, global = true, default_value = kit::KIT)]
    kit: String,

    /// Build folder
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// K, µCox and Vth of the lv and hv devices from a diode-connected current sweep
    Devices {
        /// Device kinds, comma-separated: lv (cornerMOSlv.lib), hv (cornerMOShv.lib)
        #[arg(long, value_name = "KINDS", default_value = devices::KINDS)]
        devices: String,
        /// Model sections of the kinds' corner libraries, comma-separated (mos_tt,mos_ff,mos_ss)
        #[arg(long, default_value = "mos_tt")]
        corner: String,
        /// The two sweep currents of the formula
        #[arg(long, value_name = "ID1,ID2", default_value = devices::POINTS)]
        points: String,
        /// Degrees Celsius
        #[arg(long, default_value_t = devices::TEMP, allow_negative_numbers = true)]
        temp: f64,
        /// Parallel ngspice workers (default: $WALEF_JOBS, else the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Fit the level shifters of the io library at one corner and write their two-supply Liberty
    Io {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Parallel ngspice workers (default: $WALEF_JOBS, else the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// Leave out the comparison with the committed domain and model files (make libraries writes them)
        #[arg(long)]
        fresh: bool,
    },
    /// Find a corner's domain (s_ref, the slew and h ranges) over a cell list and write domains/CORNER.toml
    Domain {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Cells file (one name a line, # comments) or a comma-separated list of cells
        #[arg(long, default_value = "tests/cases/cells.txt")]
        cells: String,
        /// Domain file (default: domains/CORNER.toml)
        #[arg(long)]
        out: Option<PathBuf>,
        /// Repeats s_ref, the driver edge and the probes at s_max_drive, and fails where they differ from the domain file
        #[arg(long)]
        check: bool,
        /// Parallel ngspice workers (default: $WALEF_JOBS, else the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Characterise cells and fit g, p, the slew term and the output slew of every arc
    Fit {
        /// Cells file (one name a line, # comments) or a comma-separated list of cells
        #[arg(long)]
        cells: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Parallel ngspice workers (default: $WALEF_JOBS, else the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// Points per axis of the starting lattice
        #[arg(long, default_value_t = 8)]
        lattice: usize,
        /// Domain file (default: domains/CORNER.toml)
        #[arg(long)]
        domain: Option<PathBuf>,
        /// Most ngspice runs the fit may make; it stops before a round that would need more
        #[arg(long, default_value_t = 17_400)]
        budget: usize,
    },
    /// Write the corner's whole model file and one Liberty library per cell: the committed model file with a fresh fit's cells in place
    Liberty {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Committed model file (default: lib/model/CORNER.json)
        #[arg(long, value_name = "FILE")]
        model: Option<PathBuf>,
    },
    /// Hold every cell entry of a fresh fit's model file byte for byte to the committed model file
    Identity {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Committed model file (default: lib/model/CORNER.json)
        #[arg(long, value_name = "FILE")]
        model: Option<PathBuf>,
    },
    /// Merge the per-cell Liberty files of a corner into one library
    Merge {
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Compare the misses of a fit with the pending list
    Misses {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Check fitted figures at one point against separate ngspice -b runs
    Crosscheck {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Model file of the example path (default: lib/model/CORNER.json, committed)
        #[arg(long, value_name = "FILE")]
        model: Option<PathBuf>,
    },
    /// Delay and slew of a path of characterised cells, stage by stage, from a model file
    Delay {
        /// Stages as CELL:PIN>PIN separated by spaces; the sg13g2_ prefix may be left off
        #[arg(long, value_name = "STAGES")]
        path: String,
        /// Input slew of the first stage, in ps or ns (40ps)
        #[arg(long)]
        slew: String,
        /// Load of the last stage, in fF or pF (8fF)
        #[arg(long)]
        load: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Side inputs fixed at one stage, counting from 1 (3:A0=0,S=1); may be given again
        #[arg(long, value_name = "STAGE:PIN=LEVEL,...")]
        state: Vec<String>,
        /// Writes the stage delays as SDF 3.0, one file for each input edge (FILE.rise.sdf, FILE.fall.sdf)
        #[arg(long, value_name = "FILE")]
        sdf: Option<PathBuf>,
        /// Prints the tables as JSON
        #[arg(long)]
        json: bool,
        /// Model file (default: lib/model/CORNER.json, committed)
        #[arg(long, value_name = "FILE")]
        model: Option<PathBuf>,
    },
    /// Drive strengths of a path's free stages by logical effort, beside every combination of sizes
    Size {
        /// Stages as CELL:PIN>PIN (fixed) or FAMILY:PIN>PIN (free, such as nand2:B>Y); the first must be a cell
        #[arg(long, value_name = "STAGES")]
        path: String,
        /// Input slew of the first stage, in ps or ns (40ps)
        #[arg(long)]
        slew: String,
        /// Load of the last stage, in fF or pF (120fF)
        #[arg(long)]
        load: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Appends inverter pairs where f exceeds the domain's top or the best stage count exceeds n by two or more
        #[arg(long)]
        buffers: bool,
        /// Prints the sizing as JSON
        #[arg(long)]
        json: bool,
        /// Model file (default: lib/model/CORNER.json, committed)
        #[arg(long, value_name = "FILE")]
        model: Option<PathBuf>,
    },
    /// Time paths by the calculator, chained ngspice and sta; map, prove and time an adder
    Check {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Paths file: NAME SLEW LOAD STAGE... a line
        #[arg(long, default_value = "tests/cases/paths.txt")]
        paths: PathBuf,
        /// Sizing file: NAME SLEW LOAD STAGE... [buffers] a line, free stages by family (inv:A>Y)
        #[arg(long, default_value = "tests/cases/sizing.txt")]
        sizing: PathBuf,
        /// RTL of the adder that Yosys maps onto the library
        #[arg(long, default_value = "tests/cases/adder.v")]
        adder: PathBuf,
        /// Model file of the calculator (default: lib/model/CORNER.json, committed)
        #[arg(long, value_name = "FILE")]
        model: Option<PathBuf>,
        /// Liberty library that sta and Yosys read (default: lib/walef_sg13g2_CORNER.lib, committed)
        #[arg(long = "lib", value_name = "FILE")]
        library: Option<PathBuf>,
        /// Cells file of the sample fitted at the corners not fitted whole
        #[arg(long, default_value = "tests/cases/sample.txt")]
        sample: PathBuf,
        /// Folder of the sta and Yosys scripts
        #[arg(long, default_value = "tcl")]
        tcl: PathBuf,
        /// The sta program
        #[arg(long, default_value = "sta")]
        sta: String,
        /// The Yosys program
        #[arg(long, default_value = "yosys")]
        yosys: String,
        /// Parallel ngspice workers (default: $WALEF_JOBS, else the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// Leave out the driver-edge study, which is reported and not gated
        #[arg(long)]
        no_study: bool,
    },
    /// Time in-process runs against one ngspice -b process per deck
    Benchmark {
        #[arg(long, default_value = "sg13g2_inv_1")]
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Points per axis of the lattice timed
        #[arg(long, default_value_t = 8)]
        lattice: usize,
    },
    /// Serve ngspice runs over standard input and output (started by walef itself)
    #[command(hide = true)]
    Worker {
        /// Run folder of this worker
        #[arg(long)]
        folder: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let outcome = match cli.command {
        Command::Devices { devices, corner, points, temp, jobs } => devices::run(&cli.kit, &cli.build, &devices, &corner, &points, temp, jobs),
        Command::Io { corner, jobs, fresh } => io::run(&cli.kit, &cli.build, &io::Options { corner: &corner, jobs, fresh }),
        Command::Domain { corner, cells, out, check, jobs } => {
            let options = domain::Options { cells: &cells, out: out.as_deref(), check, jobs };
            domain::run(&cli.kit, &cli.build, &corner, &options)
        }
        Command::Fit { cells, corner, jobs, lattice, domain, budget } => {
            let options = characterise::Options { cells: &cells, corner: &corner, domain: domain.as_deref(), jobs, lattice, budget };
            characterise::run(&cli.kit, &cli.build, &options)
        }
        Command::Liberty { corner, model } => liberty::run_liberty(&cli.kit, &cli.build, &corner, model.as_deref()),
        Command::Identity { corner, model } => liberty::run_identity(&cli.build, &corner, model.as_deref()),
        Command::Merge { corner } => liberty::run_merge(&cli.build, &corner),
        Command::Misses { corner, pending } => misses::run(&cli.build, &corner, &pending),
        Command::Crosscheck { corner, model } => crosscheck::run(&cli.kit, &cli.build, &corner, model.as_deref()),
        Command::Delay { path, slew, load, corner, state, sdf, json, model } => {
            let request =
                path::delay::Request { model: model.as_deref(), path: &path, slew: &slew, load: &load, states: &state, sdf: sdf.as_deref(), json };
            path::delay::run(&corner, &request)
        }
        Command::Size { path, slew, load, corner, buffers, json, model } => {
            let request = path::size::Request { model: model.as_deref(), path: &path, slew: &slew, load: &load, buffers, json };
            path::size::run(&cli.kit, &corner, &request)
        }
        Command::Check { corner, paths, sizing, adder, model, library, sample, tcl, sta, yosys, jobs, no_study } => {
            let options = check::paths::Options {
                cases: &paths,
                sizing: &sizing,
                adder: &adder,
                model: model.as_deref(),
                library: library.as_deref(),
                sample: &sample,
                tcl: &tcl,
                sta: &sta,
                yosys: &yosys,
                jobs,
                study: !no_study,
            };
            check::paths::run(&cli.kit, &cli.build, &corner, &options)
        }
        Command::Benchmark { cell, corner, lattice } => benchmark::run(&cli.kit, &cli.build, &cell, &corner, lattice),
        Command::Worker { folder } => spice::pool::serve(&folder),
    };
    match outcome {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("walef: error: {error:#}");
            ExitCode::FAILURE
        }
    }
}
