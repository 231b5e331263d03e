use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "udcap", version, about = "Coupled-wire capacitance from 2-D field solves, proved by crosstalk glitch in ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Print a kit's metal and dielectric stack with the file and line of every value
    Stack {
        #[arg(long)]
        kit: String,
        /// Print one layer only (all layers are still derived)
        #[arg(long)]
        layer: Option<String>,
        /// Write the rows to this CSV file
        #[arg(long)]
        csv: Option<PathBuf>,
    },
    /// Field-solve the capacitance matrix of parallel lines on one layer (F/m)
    Solve {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        layer: String,
        #[arg(long, default_value_t = 4)]
        lines: usize,
        /// Line width in um
        #[arg(long)]
        width: f64,
        /// Line spacing in um
        #[arg(long)]
        space: f64,
        /// Mesh level: each level halves every cell
        #[arg(long, default_value_t = 0)]
        level: u32,
        /// Over-relaxation factor; measured from the Gauss-Seidel contraction when absent
        #[arg(long)]
        omega: Option<f64>,
        #[arg(long)]
        csv: Option<PathBuf>,
    },
    /// Build the coupled line, write the glitch and delay decks and run them in ngspice
    Glitch {
        #[arg(long)]
        victim: Option<String>,
        #[arg(long)]
        aggressor: Option<String>,
        /// Wire length, a SPICE number in metres (500u is 500 um)
        #[arg(long)]
        len: Option<String>,
        #[arg(long)]
        layer: Option<String>,
        /// Line width in um
        #[arg(long)]
        width: Option<f64>,
        /// Line spacing in um
        #[arg(long)]
        space: Option<f64>,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value_t = 20)]
        segments: usize,
        /// Write the decks of every case of benches/cases.toml (or of the one given) here and run nothing
        #[arg(long)]
        decks: Option<PathBuf>,
        /// A case of benches/cases.toml by name
        #[arg(long)]
        case: Option<String>,
        #[arg(long, default_value = "build/glitch")]
        out: PathBuf,
    },
    /// Solve every closed-form case of tests/cases/closed_form and print its error and the worst
    ClosedForm,
    /// Print the pending list; fail when an accuracy gate stands on it
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
    /// Hand estimates for a deck's run: reads the run's log and the deck folder's net.toml, prints name = value
    Hand {
        /// Folder of the deck (holds net.toml)
        #[arg(long)]
        deck: PathBuf,
        /// ngspice log of the run
        #[arg(long)]
        log: PathBuf,
    },
    /// Fit the width-by-spacing table of a layer from field solves; writes build/tables and build/fit, never tables/
    Fit {
        #[arg(long)]
        kit: String,
        #[arg(long, required_unless_present = "all", conflicts_with = "all")]
        layer: Option<String>,
        /// Every conductor layer of the kit, side by side
        #[arg(long)]
        all: bool,
        /// Training solves per layer
        #[arg(long, default_value_t = 24)]
        budget: usize,
        /// Worker threads, one solve each (default: every core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Look up c_self and c_couple (F/m) in the committed table tables/KIT/LAYER.csv
    Table {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        layer: String,
        /// Line width in um
        #[arg(long)]
        width: f64,
        /// Line spacing in um
        #[arg(long)]
        space: f64,
    },
    /// Score the committed tables against fresh solves at points off every node and training point
    Heldout {
        #[arg(long)]
        kit: String,
        /// One layer (default: every conductor of the kit)
        #[arg(long)]
        layer: Option<String>,
        /// Seed of the scrambled Halton draws; another seed is a score run, not the gate
        #[arg(long, default_value_t = udcap::surrogate::heldout::DEFAULT_SEED)]
        seed: u64,
        #[arg(long, default_value_t = udcap::surrogate::heldout::DEFAULT_POINTS)]
        points: usize,
        #[arg(long)]
        jobs: Option<usize>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let done = match cli.command {
        Command::Stack { kit, layer, csv } => udcap::stack_cmd::run(&kit, layer.as_deref(), csv.as_deref()),
        Command::Solve { kit, layer, lines, width, space, level, omega, csv } => {
            udcap::solve_cmd::run(&kit, &layer, lines, width, space, level, omega, csv.as_deref())
        }
        Command::Glitch { victim, aggressor, len, layer, width, space, corner, segments, decks, case, out } => {
            udcap::bench::glitch::run(udcap::bench::glitch::Request {
                victim,
                aggressor,
                len,
                layer,
                width,
                space,
                corner,
                segments,
                decks,
                case,
                out,
            })
        }
        Command::Hand { deck, log } => udcap::bench::hand::run(&deck, &log),
        Command::ClosedForm => udcap::solve::closed_form::run(),
        Command::Pending { file } => udcap::pending::run(&file),
        Command::Fit { kit, layer, all: _, budget, jobs } => {
            udcap::surrogate::fit::run(&udcap::surrogate::fit::Request { kit, layer, budget, jobs, out_root: udcap::paths::root() })
        }
        Command::Table { kit, layer, width, space } => udcap::surrogate::table::run(&kit, &layer, width, space),
        Command::Heldout { kit, layer, seed, points, jobs } => {
            udcap::surrogate::heldout::run(&udcap::surrogate::heldout::Request { kit, layer, seed, points, jobs, root: udcap::paths::root() })
        }
    };
    match done {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("udcap: {error}");
            ExitCode::FAILURE
        }
    }
}
