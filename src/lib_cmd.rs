use crate::error::Result;
use crate::liberty::{characterise, header};
use crate::liberty::decks::Setup;
use crate::liberty::model::{Conditions, Library};
use std::path::PathBuf;
use std::time::Instant;

pub const DEFAULT_CELLS: [&str; 5] = [
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__buf_8",
    "sky130_fd_sc_hd__clkbuf_4",
    "sky130_fd_sc_hd__a21oi_1",
    "sky130_fd_sc_hd__nand2_1",
];

pub const DEFAULT_STEPS_PER_SLEW: f64 = 20.0;

pub struct Request {
    pub kit: String,
    pub corners: Vec<String>, // empty: every corner of the kit in benches/cases.toml
    pub cells: Vec<String>,   // empty: DEFAULT_CELLS
    pub jobs: usize,
    pub steps_per_slew: f64,
    pub root: PathBuf,
}

pub fn run(request: &Request) -> Result<()> {
    let cases = crate::bench::cases::load_default()?;
    let corners: Vec<String> = if request.corners.is_empty() {
        cases.corner.get(&request.kit).map(|corners| corners.keys().cloned().collect()).unwrap_or_default()
    } else {
        request.corners.clone()
    };
    if corners.is_empty() {
        crate::fail!("benches/cases.toml names no corners for kit {}", request.kit);
    }
    let cells: Vec<String> = if request.cells.is_empty() { DEFAULT_CELLS.iter().map(|cell| cell.to_string()).collect() } else { request.cells.clone() };
    if request.jobs == 0 {
        crate::fail!("--jobs 0: at least one ngspice run at a time is needed");
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(request.jobs).build().map_err(|error| crate::error::Error(format!("thread pool: {error}")))?;

    for corner in &corners {
        let started = Instant::now();
        let conditions = cases.corner(&request.kit, corner)?;
        let runs = request.root.join("build/lib/runs").join(corner);
        if runs.exists() {
            crate::files::remove_dir_all(&runs)?;
        }
        let setup = Setup::new(&request.kit, corner, &request.root, &runs, request.steps_per_slew)?;
        let plans = characterise::plan(&setup, &cells, &conditions.liberty)?;
        let characterised = characterise::characterise(&setup, &plans, &pool)?;
        let library = Library {
            name: format!("udcap_bench_{}_{corner}", request.kit),
            corner: corner.clone(),
            conditions: Conditions { process: 1.0, voltage: setup.vdd, temperature: setup.temperature },
            command: command_line(request, corner),
            voltage_map: header::voltage_map(&characterised, setup.vdd)?,
            cells: characterised,
        };
        let folder = request.root.join("build/lib").join(corner);
        crate::files::create_dir_all(&folder)?;
        let written = write(&library, &folder)?;
        eprintln!(
            "udcap lib: {corner}: {} cells in {:.1} s on {} worker(s)",
            library.cells.len(),
            started.elapsed().as_secs_f64(),
            request.jobs
        );
        println!("{}", written.display());
    }
    Ok(())
}

fn write(library: &Library, folder: &std::path::Path) -> Result<PathBuf> {
    let path = folder.join(format!("{}.lib", library.name));
    crate::files::write(&path, crate::liberty::write::write(library)?)?;
    Ok(path)
}

// the command that rewrites this corner's file, whatever path or options ran it
fn command_line(request: &Request, corner: &str) -> String {
    let cells: String = request.cells.iter().map(|cell| format!(" --cell {cell}")).collect();
    format!("udcap lib --kit {} --corner {corner}{cells}", request.kit)
}
