//! The utsig command line.

use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "utsig", version, about = "Local-variation characterisation of sky130_fd_sc_hd cells through libngspice")]
struct Cli {
    /// The configuration; the project's root is its folder.
    #[arg(long, default_value = "utsig.toml", global = true)]
    config: PathBuf,
    /// Worker processes (default: the configuration's jobs, else the cores).
    #[arg(long, global = true)]
    jobs: Option<usize>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// The main job: characterise every configured cell, run its sensitivity path, and write the
    /// Liberty library.
    Run {
        /// Sigma of every cell on every grid point, written to build/lib/CORNER-full/.
        #[arg(long)]
        full: bool,
    },
    /// The sensitivity path of one characterised cell: early and late sigma of every arc's delay
    /// and transition (build/sigma/CORNER/CELL.json).
    Sigma {
        cell: String,
        /// Every grid point, even for a cell that [sigma] runs by points.
        #[arg(long)]
        full: bool,
    },
    /// The device layer: Id Monte Carlo of the kit's transistors, the sigma table and the
    /// Pelgrom lines (build/device/lut.json).
    Device {
        /// Build the table even when the one on disk matches the sweep.
        #[arg(long)]
        force: bool,
    },
    /// Characterise one cell (build/char/CORNER/CELL.json); the library is not rewritten.
    Char { cell: String },
    /// Monte Carlo of one cell's first arc at an off-grid point: mean and sigma with the 95% interval.
    Mc {
        cell: String,
        /// Samples, 2 to 100000.
        #[arg(long, default_value_t = 200)]
        samples: u64,
        /// Input slew in the library's time unit (default: an off-grid point of the kit's grid).
        #[arg(long)]
        slew: Option<f64>,
        /// Output load in the library's capacitance unit (default: an off-grid point of the kit's grid).
        #[arg(long)]
        load: Option<f64>,
    },
    /// Write the short report of the last run (tables only) from build/.
    Report {
        /// The run's name for the report: its commit and command.
        #[arg(long)]
        run: String,
        /// The device layer's report, from build/device/lut.json, instead of the cells'.
        #[arg(long)]
        device: bool,
        /// The sensitivity path's report of a `utsig run --full` on an empty cache, from
        /// build/sigma and build/lib/CORNER-full.
        #[arg(long, conflicts_with = "device")]
        sigma: bool,
        /// The Monte Carlo gate's report of a `utsig run --full`, from build/gate and the
        /// libraries it judged.
        #[arg(long, conflicts_with_all = ["device", "sigma"])]
        gate: bool,
        /// Default: reports/tt-first-cells.md, or reports/device.md with --device, reports/sigma.md
        /// with --sigma, reports/monte-carlo-gate.md with --gate.
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Checks of the output under build/.
    Check {
        #[command(subcommand)]
        check: Check,
    },
    /// Internal: serve ngspice jobs on standard input and output from one run folder.
    Worker {
        #[arg(long)]
        folder: PathBuf,
    },
}

#[derive(Subcommand)]
enum Check {
    /// Every written table of an arc with several side states is the slowest of their own tables.
    SideStates,
    /// The device table at its unseen sizes, the read-back draws against the kit's laws, and the
    /// hand calculation.
    DeviceLut,
    /// Early/late order: joint re-simulation along the late and early directions against the
    /// prediction, and the sign of the written late - early.
    Order,
    /// The committed --full library: this run's sigma points and nominal tables reproduce it.
    FullPoints,
    /// The digest of every input that decides the committed --full library against its report
    /// (lib/CORNER-full/full-run.md), with the `release:` row of signoff/pending.
    FullDigest,
    /// The written sigma_early and sigma_late of every delay and transition against the paired
    /// Monte Carlo estimate at the gate's off-grid points, and each device's draws against the
    /// sigma the sensitivity path stepped it by.
    Sigma,
    /// The Monte Carlo mean against the written nominal at each arc's smallest-load point.
    Mean,
}

fn main() {
    let cli = Cli::parse();
    let outcome: Result<()> = match cli.command {
        Command::Worker { folder } => {
            let stdin = std::io::stdin();
            let stdout = std::io::stdout();
            utsig::spice::worker::serve(&folder, stdin.lock(), stdout.lock())
        }
        Command::Run { full } => utsig::run::Context::open(&cli.config, cli.jobs).and_then(|context| context.run(full)),
        Command::Sigma { cell, full } => utsig::run::Context::open_for_cell(&cli.config, cli.jobs, &cell).and_then(|context| {
            let found = context.sigma_cell(&cell, full)?;
            utsig::sigma::report::print_screen(&found, &context.header.units);
            println!("wrote {}", context.sigma_path(&cell).display());
            Ok(())
        }),
        Command::Char { cell } => utsig::run::Context::open_for_cell(&cli.config, cli.jobs, &cell).and_then(|context| context.char_cell(&cell).map(|_| ())),
        Command::Report { run, gate: true, out, .. } => {
            let out = out.unwrap_or_else(|| PathBuf::from("reports/monte-carlo-gate.md"));
            utsig::config::load(&cli.config).and_then(|config| utsig::mc::report::write(&config, &run, &out))
        }
        Command::Report { run, sigma: true, out, .. } => {
            let out = out.unwrap_or_else(|| PathBuf::from("reports/sigma.md"));
            utsig::run::Context::open(&cli.config, cli.jobs).and_then(|context| utsig::sigma::report::write(&context, &run, &out))
        }
        Command::Report { run, device: false, out, .. } => {
            let out = out.unwrap_or_else(|| PathBuf::from("reports/tt-first-cells.md"));
            utsig::config::load(&cli.config).and_then(|config| utsig::report::write(&config.build, &config.corner, &run, &out))
        }
        Command::Report { run, device: true, out, .. } => {
            let out = out.unwrap_or_else(|| PathBuf::from("reports/device.md"));
            utsig::config::load(&cli.config).and_then(|config| utsig::device::report::write(&config, &run, &out))
        }
        Command::Check { check: Check::SideStates } => utsig::check::side_states::command(&cli.config),
        Command::Check { check: Check::DeviceLut } => utsig::check::device_lut::command(&cli.config),
        Command::Check { check: Check::Order } => utsig::check::order::command(&cli.config, cli.jobs),
        Command::Check { check: Check::FullPoints } => utsig::check::full_points::command(&cli.config),
        Command::Check { check: Check::FullDigest } => utsig::check::full_digest::command(&cli.config),
        Command::Check { check: Check::Sigma } => utsig::check::sigma::command(&cli.config),
        Command::Check { check: Check::Mean } => utsig::check::mean::command(&cli.config),
        Command::Device { force } => utsig::run::Context::open(&cli.config, cli.jobs).and_then(|context| context.device_stage(force).map(|_| ())),
        // The count is checked before the context opens, which makes the build folder
        Command::Mc { cell, samples, slew, load } => utsig::mc::sample::check_count(samples)
            .and_then(|()| utsig::run::Context::open_for_cell(&cli.config, cli.jobs, &cell))
            .and_then(|context| context.monte_carlo(&cell, samples, slew, load)),
    };
    if let Err(error) = outcome {
        eprintln!("utsig: {error:#}");
        std::process::exit(1);
    }
}
