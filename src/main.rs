use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(
    name = "udcap",
    version,
    about = "Coupled-wire capacitance from 2-D field solves, proved by crosstalk glitch in ngspice",
    after_help = "Project files (kits/, tables/, benches/, decks/) are read from the project root, the nearest folder from the working folder upward that holds all four, else from $UDCAP_ROOT. Default outputs go under build/ in that root. A path given on the command line is taken from the working folder."
)]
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
        /// Print only the worst overlap and plate errors, as name = value
        #[arg(long, conflicts_with_all = ["layer", "csv"])]
        worst: bool,
    },
    /// Field-solve the capacitance matrix of parallel lines on one layer (F/m)
    Solve {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        layer: String,
        /// Parallel lines, 1 to 64
        #[arg(long, default_value_t = 4)]
        lines: usize,
        /// Line width in um
        #[arg(long, allow_hyphen_values = true)]
        width: f64,
        /// Line spacing in um
        #[arg(long, allow_hyphen_values = true)]
        space: f64,
        /// Mesh level: each level halves every cell
        #[arg(long, default_value_t = 0)]
        level: u32,
        /// Over-relaxation factor; measured from the Gauss-Seidel contraction when absent
        #[arg(long, allow_hyphen_values = true)]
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
        #[arg(long, allow_hyphen_values = true)]
        len: Option<String>,
        #[arg(long)]
        layer: Option<String>,
        /// Line width in um
        #[arg(long, allow_hyphen_values = true)]
        width: Option<f64>,
        /// Line spacing in um
        #[arg(long, allow_hyphen_values = true)]
        space: Option<f64>,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value_t = 20)]
        segments: usize,
        /// Write the decks of every case of benches/cases.toml (or of the one given) to this folder, taken from the working folder, and run nothing
        #[arg(long)]
        decks: Option<PathBuf>,
        /// A case of benches/cases.toml by name
        #[arg(long)]
        case: Option<String>,
        /// Build the line from the committed table (table) or from a fresh field solve (field); a gate case holds both
        #[arg(long, default_value = "table", value_parser = ["table", "field"])]
        net: String,
        /// Run folder, taken from the working folder [default: build/glitch under the project root]
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Read each case's SPEF in OpenSTA with the kit's Liberty at every corner and print spef_cap_ratio, the farthest from 1
    Sta {
        /// Folder of the decks that `udcap glitch --decks DIR` writes, taken from the working folder
        #[arg(long)]
        decks: PathBuf,
        /// A case of benches/cases.toml by name
        #[arg(long)]
        case: Option<String>,
        /// Folder of the OpenSTA run folders, taken from the working folder [default: build/sta under the project root]
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Solve every closed-form case of tests/cases/closed_form and print its error and the worst
    ClosedForm,
    /// Print the pending list; fail when an accuracy gate stands on it or a built gate's key does
    Pending {
        /// The pending list, taken from the working folder [default: signoff/pending under the project root]
        file: Option<PathBuf>,
        /// Folder of the sign-off configurations whose [[spec]] rows and corners implement the gates [default: signoff under the project root]
        configs: Option<PathBuf>,
    },
    /// Print a deck run's figures as name = value: hand estimates on the field-built line and, for a gate deck, the table-built line's bound figures
    Hand {
        /// The deck file (glitch.sp or delay.sp); net.toml is read from its folder
        #[arg(long)]
        deck: PathBuf,
        /// ngspice log of the run
        #[arg(long)]
        log: PathBuf,
    },
    /// Time the bench path in OpenSTA with udcap's Liberty of the corner and line.spef, against a run of path.sp, and write and read back its SDF; prints name = value
    Path {
        /// The path.sp deck; net.toml, bench.v and line.spef are read from its folder
        #[arg(long)]
        deck: PathBuf,
        /// ngspice log of the deck's run
        #[arg(long)]
        log: PathBuf,
        /// Corner of the Liberty [default: $SIGNOFF_CORNER]
        #[arg(long)]
        corner: Option<String>,
        /// Liberty file [default: build/lib/KIT/CORNER/udcap_bench_KIT_CORNER.lib under the project root]
        #[arg(long)]
        liberty: Option<PathBuf>,
        /// Folder of the two OpenSTA sessions [default: path-sta beside the log]
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Mesh refinement study: levels 0, 1, 2, their Richardson value and the table level at six geometries per layer
    Refine {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        layer: Option<String>,
        /// Output folder, taken from the working folder [default: build/refinement under the project root]
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Fit the width-by-spacing table of a layer from field solves; writes build/tables and build/fit under the project root, never tables/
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
    /// Characterise cells in ngspice on their extracted netlists and write a Liberty per kit and corner to build/lib/KIT/CORNER under the project root
    ///
    /// A run of the kit's whole cell list writes the library build/lib/KIT/CORNER/udcap_bench_KIT_CORNER.lib and report.md beside it. A run with --cell writes build/lib/KIT/CORNER/cells/CELL.lib and CELL.md for each cell given and leaves the library as it was. A netlist that build/extracted lacks is written first by `signoff extract signoff/KIT.toml CELL...` from the project root. A second run of the same kit and corner is refused while the first runs.
    #[command(group(clap::ArgGroup::new("corners").args(["corner", "all"]).required(true)))]
    Lib {
        /// Kit by name, as in kits/KIT.toml (sky130A)
        #[arg(long)]
        kit: String,
        /// Corner of the kit in benches/cases.toml (tt, ss or ff for sky130A)
        #[arg(long)]
        corner: Option<String>,
        /// Every corner of the kit in benches/cases.toml, one after another
        #[arg(long)]
        all: bool,
        /// A cell by full name, repeated for more; writes cells/CELL.lib and never the library [default: the kit's whole cell list]
        #[arg(long)]
        cell: Vec<String>,
        /// ngspice runs at a time, one thread each, 1 to 64 [default: the cores this process may run on]
        #[arg(long)]
        jobs: Option<usize>,
        /// Timing-run step: the faster output's 20-80 % time in the pilot run over this
        #[arg(long, default_value_t = udcap::lib_cmd::DEFAULT_STEPS_PER_SLEW)]
        steps_per_slew: f64,
    },
    /// Look up c_self and c_couple (F/m) in the committed table tables/KIT/LAYER.csv
    Table {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        layer: String,
        /// Line width in um
        #[arg(long, allow_hyphen_values = true)]
        width: f64,
        /// Line spacing in um
        #[arg(long, allow_hyphen_values = true)]
        space: f64,
    },
    /// Score the committed tables against fresh solves at points off every node and training point; writes build/fit under the project root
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

// Restore the default SIGPIPE action so that a print into a closed pipe (udcap stack | head -1)
// ends the program quietly. Rust ignores SIGPIPE, and the print would panic.
#[cfg(unix)]
fn end_quietly_on_a_closed_pipe() {
    unsafe extern "C" {
        fn signal(signum: i32, handler: usize) -> usize;
    }
    const SIGPIPE: i32 = 13;
    const SIG_DFL: usize = 0;
    unsafe {
        signal(SIGPIPE, SIG_DFL);
    }
}

fn main() -> ExitCode {
    #[cfg(unix)]
    end_quietly_on_a_closed_pipe();
    let cli = Cli::parse();
    let done = match cli.command {
        Command::Stack { kit, worst: true, .. } => udcap::stack_cmd::run_worst(&kit),
        Command::Stack { kit, layer, csv, .. } => udcap::stack_cmd::run(&kit, layer.as_deref(), csv.as_deref()),
        Command::Solve { kit, layer, lines, width, space, level, omega, csv } => {
            udcap::solve_cmd::run(&kit, &layer, lines, width, space, level, omega, csv.as_deref())
        }
        Command::Glitch { victim, aggressor, len, layer, width, space, corner, segments, decks, case, net, out } => {
            udcap::net::record::NetPath::parse(&net).and_then(|net| {
                let out = udcap::paths::given_or_in_root(out, "build/glitch")?;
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
                    net,
                    out,
                })
            })
        }
        Command::Sta { decks, case, out } => {
            udcap::paths::given_or_in_root(out, "build/sta").and_then(|out| udcap::sta_cmd::run(&decks, case.as_deref(), &out))
        }
        Command::Hand { deck, log } => udcap::bench::hand::run(&deck, &log),
        Command::Path { deck, log, corner, liberty, out } => udcap::path_cmd::run(&udcap::path_cmd::Request { deck, log, corner, liberty, out }),
        Command::ClosedForm => udcap::solve::closed_form::run(),
        Command::Pending { file, configs } => udcap::paths::given_or_in_root(file, "signoff/pending").and_then(|file| {
            let configs = udcap::paths::given_or_in_root(configs, "signoff")?;
            udcap::pending::run(&file, &configs)
        }),
        Command::Refine { kit, layer, out } => {
            udcap::paths::given_or_in_root(out, "build/refinement").and_then(|out| udcap::solve::refine::run(&kit, layer.as_deref(), &out))
        }
        Command::Fit { kit, layer, all: _, budget, jobs } => udcap::paths::root()
            .and_then(|out_root| udcap::surrogate::fit::run(&udcap::surrogate::fit::Request { kit, layer, budget, jobs, out_root })),
        Command::Lib { kit, corner, all: _, cell, jobs, steps_per_slew } => udcap::paths::root().and_then(|root| {
            let jobs = jobs.unwrap_or_else(udcap::lib_cmd::default_jobs);
            udcap::lib_cmd::run(&udcap::lib_cmd::Request { kit, corners: corner.into_iter().collect(), cells: cell, jobs, steps_per_slew, root })
        }),
        Command::Table { kit, layer, width, space } => udcap::table_cmd::run(&kit, &layer, width, space),
        Command::Heldout { kit, layer, seed, points, jobs } => udcap::paths::root()
            .and_then(|root| udcap::surrogate::heldout::run(&udcap::surrogate::heldout::Request { kit, layer, seed, points, jobs, root })),
    };
    match done {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("udcap: {error}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use clap::CommandFactory;

    #[test]
    fn negative_numbers_after_a_space_reach_udcap() {
        let cli = Cli::try_parse_from(["udcap", "glitch", "--len", "-5u", "--width", "-1"]).unwrap();
        let Command::Glitch { len, width, .. } = cli.command else { panic!("not glitch") };
        assert_eq!((len.as_deref(), width), (Some("-5u"), Some(-1.0)));
        let cli = Cli::try_parse_from(["udcap", "solve", "--kit", "sky130A", "--layer", "met1", "--width", "-0.14", "--space", "-1e-1"]).unwrap();
        let Command::Solve { width, space, .. } = cli.command else { panic!("not solve") };
        assert_eq!((width, space), (-0.14, -0.1));
    }

    #[test]
    fn glitch_builds_from_the_table_unless_told() {
        let cli = Cli::try_parse_from(["udcap", "glitch", "--case", "x"]).unwrap();
        let Command::Glitch { net, .. } = cli.command else { panic!("not glitch") };
        assert_eq!(net, "table");
        let cli = Cli::try_parse_from(["udcap", "glitch", "--case", "x", "--net", "field"]).unwrap();
        let Command::Glitch { net, .. } = cli.command else { panic!("not glitch") };
        assert_eq!(net, "field");
        assert!(Cli::try_parse_from(["udcap", "glitch", "--case", "x", "--net", "spef"]).is_err());
    }

    #[test]
    fn lines_help_names_the_cap() {
        let command = Cli::command();
        let solve = command.find_subcommand("solve").unwrap();
        let lines = solve.get_arguments().find(|argument| argument.get_id() == "lines").unwrap();
        let help = lines.get_help().unwrap().to_string();
        assert_eq!(help, format!("Parallel lines, 1 to {}", udcap::arguments::MAX_LINES));
    }

    #[test]
    fn lib_usage_names_all_and_help_names_kit_corner_and_the_jobs_cap() {
        let mut command = Cli::command();
        let lib = command.find_subcommand_mut("lib").unwrap();
        let usage = lib.render_usage().to_string();
        assert!(usage.contains("--kit <KIT> <--corner <CORNER>|--all>"), "{usage}");
        let help = |id: &str| lib.get_arguments().find(|argument| argument.get_id() == id).unwrap().get_help().map(ToString::to_string).unwrap_or_default();
        assert!(help("kit").starts_with("Kit by name"), "{}", help("kit"));
        assert!(help("corner").starts_with("Corner of the kit"), "{}", help("corner"));
        assert!(help("jobs").contains(&format!("1 to {}", udcap::lib_cmd::MAX_JOBS)), "{}", help("jobs"));
    }

    #[test]
    fn lib_takes_one_corner_or_all() {
        assert!(Cli::try_parse_from(["udcap", "lib", "--kit", "sky130A"]).is_err());
        assert!(Cli::try_parse_from(["udcap", "lib", "--kit", "sky130A", "--corner", "tt", "--all"]).is_err());
        assert!(Cli::try_parse_from(["udcap", "lib", "--kit", "sky130A", "--corner", "tt", "--corner", "ss"]).is_err());
        let cli = Cli::try_parse_from(["udcap", "lib", "--kit", "sky130A", "--all", "--cell", "a", "--cell", "b", "--jobs", "64"]).unwrap();
        let Command::Lib { corner, all, cell, jobs, .. } = cli.command else { panic!("not lib") };
        assert_eq!((corner, all, cell, jobs), (None, true, vec!["a".to_string(), "b".to_string()], Some(64)));
    }

    #[test]
    fn sta_needs_the_decks_folder() {
        assert!(Cli::try_parse_from(["udcap", "sta"]).is_err());
        let cli = Cli::try_parse_from(["udcap", "sta", "--decks", "build/decks", "--case", "x"]).unwrap();
        let Command::Sta { decks, case, out } = cli.command else { panic!("not sta") };
        assert_eq!((decks, case.as_deref(), out), (PathBuf::from("build/decks"), Some("x"), None));
        let cli = Cli::try_parse_from(["udcap", "sta", "--decks", "d", "--out", "runs"]).unwrap();
        let Command::Sta { out, .. } = cli.command else { panic!("not sta") };
        assert_eq!(out, Some(PathBuf::from("runs")));
    }

    #[test]
    fn pending_takes_the_list_and_the_configuration_folder() {
        let cli = Cli::try_parse_from(["udcap", "pending"]).unwrap();
        let Command::Pending { file, configs } = cli.command else { panic!("not pending") };
        assert_eq!((file, configs), (None, None));
        let cli = Cli::try_parse_from(["udcap", "pending", "list", "folder"]).unwrap();
        let Command::Pending { file, configs } = cli.command else { panic!("not pending") };
        assert_eq!((file, configs), (Some(PathBuf::from("list")), Some(PathBuf::from("folder"))));
    }
}
