use crate::error::{Error, Result};
use crate::liberty::characterise::{self, CellPlan, Characterised};
use crate::liberty::decks::Setup;
use crate::liberty::header;
use crate::liberty::model::{Conditions, Direction, Library};
use crate::spice::run_folder::{self, Claim};
use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

// A run is staged whole in build/lib/KIT/CORNER.partial, which is its lock, and replaces the
// corner folder when done. The library (udcap_bench_KIT_CORNER.lib, report.md, runs/) and each
// cell's --cell files (cells/CELL.lib, CELL.md, CELL.runs/) are separate entries, and a run copies
// in every earlier entry that it did not write, so neither kind of run loses the other's files.

// cells of each kit's library; nand2_1 gives ABC a two-input gate
const LIBRARY_CELLS: &[(&str, &[&str])] = &[(
    "sky130A",
    &["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__nand2_1"],
)];

pub const DEFAULT_STEPS_PER_SLEW: f64 = 20.0;

pub const MAX_JOBS: usize = 64; // ngspice runs at a time

const CELLS: &str = "cells";
const RUNS: &str = "runs";
const REPORT: &str = "report.md";

/// The corner's folder under the project root: build/lib/KIT/CORNER.
pub fn corner_folder(root: &Path, kit: &str, corner: &str) -> PathBuf {
    root.join("build/lib").join(kit).join(corner)
}

/// The library that a whole run of the kit and corner writes.
pub fn library_path(root: &Path, kit: &str, corner: &str) -> PathBuf {
    corner_folder(root, kit, corner).join(format!("udcap_bench_{kit}_{corner}.lib"))
}

pub struct Request {
    pub kit: String,
    pub corners: Vec<String>, // empty: every corner of the kit in benches/cases.toml (--all)
    pub cells: Vec<String>,   // empty: the kit's library cells, written as one library
    pub jobs: usize,
    pub steps_per_slew: f64,
    pub root: PathBuf,
}

// one corner, checked and planned
struct Corner {
    name: String,
    models: String, // section of the kit's combined models
    setup: Setup,
    plans: Vec<CellPlan>,
    folder: PathBuf,
}

pub fn run(request: &Request) -> Result<()> {
    let corners = prepare(request)?;

    let mut claims = Vec::new();
    for corner in &corners {
        claims.push(Claim::take(&corner.folder)?);
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(request.jobs).build().map_err(|error| Error(format!("thread pool: {error}")))?;
    eprintln!("udcap lib: {} on {} worker(s)", request.kit, request.jobs);

    for (corner, claim) in corners.iter().zip(claims) {
        let started = Instant::now();
        let written = match write_corner(request, corner, &pool, claim.staging()) {
            Ok(written) => written,
            Err(error) => return Err(claim.abandon(error)),
        };
        if let Err(error) = carry_over(claim.folder(), claim.staging()) {
            return Err(claim.abandon(error));
        }
        claim.finish()?;
        eprintln!(
            "udcap lib: {} {}: {} cells in {:.1} s on {} worker(s)",
            request.kit,
            corner.name,
            corner.plans.len(),
            started.elapsed().as_secs_f64(),
            request.jobs
        );
        for path in written {
            println!("{}", corner.folder.join(path).display());
        }
    }
    Ok(())
}

// CHECKS

/// Everything that can refuse a run is checked here, before any thread, file or folder is made
/// other than the netlists that `signoff extract` writes.
fn prepare(request: &Request) -> Result<Vec<Corner>> {
    crate::kit::config(&request.kit)?;
    library_cells(&request.kit)?;
    jobs(request.jobs)?;
    let table = crate::kit::corners::load_default()?;
    let names: Vec<String> = if request.corners.is_empty() {
        table.corner.get(&request.kit).map(|corners| corners.keys().cloned().collect()).unwrap_or_default()
    } else {
        request.corners.clone()
    };
    if names.is_empty() {
        crate::fail!("benches/cases.toml names no corners for kit {}", request.kit);
    }
    let cells = cells(request)?;
    for name in &names {
        table.corner(&request.kit, name)?;
    }

    // netlists that build/extracted lacks, once every option has been checked
    crate::extract::missing(&request.root, &request.kit, &cells)?;

    let mut corners = Vec::new();
    for name in names {
        let conditions = table.corner(&request.kit, &name)?;
        let folder = corner_folder(&request.root, &request.kit, &name);
        let staging = run_folder::places(&folder)?.staging;
        let setup = Setup::new(&request.kit, &name, &request.root, &staging.join(RUNS), request.steps_per_slew)?;
        let plans = characterise::plan(&setup, &cells, &conditions.liberty)?;
        corners.push(Corner { name, models: conditions.models.clone(), setup, plans, folder });
    }
    Ok(corners)
}

/// The cores this process may run on (its affinity under taskset), at most the cap.
pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map_or(1, |count| count.get()).min(MAX_JOBS)
}

pub fn jobs(count: usize) -> Result<()> {
    if count == 0 {
        crate::fail!("--jobs 0: at least one ngspice run at a time is needed");
    }
    if count > MAX_JOBS {
        crate::fail!("--jobs {count} is over the cap of {MAX_JOBS} ngspice runs at a time");
    }
    Ok(())
}

pub fn library_cells(kit: &str) -> Result<Vec<String>> {
    let (_, cells) = LIBRARY_CELLS.iter().find(|(name, _)| *name == kit).ok_or_else(|| Error(format!("udcap names no library cells for kit {kit}: its bench cells are not built yet (they stand on signoff/pending as udcap:cell:*)")))?;
    Ok(cells.iter().map(|cell| cell.to_string()).collect())
}

// given cells, each once, of the kit and of benches/cells.toml
fn cells(request: &Request) -> Result<Vec<String>> {
    if request.cells.is_empty() {
        return library_cells(&request.kit);
    }
    let mut seen = BTreeSet::new();
    if let Some(twice) = request.cells.iter().find(|cell| !seen.insert(cell.as_str())) {
        crate::fail!("--cell {twice} is given twice");
    }
    let prefix = crate::kit::config(&request.kit)?.cell_prefix;
    let table = crate::kit::cells::load()?;
    for cell in &request.cells {
        if !cell.starts_with(&prefix) {
            return Err(crate::kit::cell_without_kit(cell));
        }
        if !table.cell.contains_key(cell) {
            crate::fail!("benches/cells.toml has no entry for {cell}; its cells: {}", table.cell.keys().cloned().collect::<Vec<_>>().join(", "));
        }
    }
    Ok(request.cells.clone())
}

// RUN

// paths written under the staging folder
fn write_corner(request: &Request, corner: &Corner, pool: &rayon::ThreadPool, staging: &Path) -> Result<Vec<PathBuf>> {
    if request.cells.is_empty() {
        let started = Instant::now();
        let characterised = characterise::characterise(&corner.setup, &corner.plans, pool)?;
        let name = format!("udcap_bench_{}_{}", request.kit, corner.name);
        let library = PathBuf::from(format!("{name}.lib"));
        let command = format!("udcap lib --kit {} --corner {}", request.kit, corner.name);
        write_library(corner, &name, command, &characterised, &staging.join(&library))?;
        let report = report(request, corner, &characterised, &library, &folders(&staging.join(RUNS), Path::new(RUNS))?, started);
        crate::files::write(staging.join(REPORT), report)?;
        return Ok(vec![library, PathBuf::from(REPORT)]);
    }

    // one cell at a time, each in run folders of its own
    let mut written = Vec::new();
    for plan in &corner.plans {
        let started = Instant::now();
        let cell = &plan.netlist.name;
        let runs = PathBuf::from(format!("{cell}.runs"));
        let mut setup = corner.setup.clone();
        setup.runs = staging.join(CELLS).join(&runs);
        let characterised = characterise::characterise(&setup, std::slice::from_ref(plan), pool)?;
        let library = PathBuf::from(format!("{cell}.lib"));
        let command = format!("udcap lib --kit {} --corner {} --cell {cell}", request.kit, corner.name);
        let name = format!("udcap_bench_{}_{}_{cell}", request.kit, corner.name);
        write_library(corner, &name, command, &characterised, &staging.join(CELLS).join(&library))?;
        let report = report(request, corner, &characterised, &library, &folders(&setup.runs, &runs)?, started);
        let report_name = format!("{cell}.md");
        crate::files::write(staging.join(CELLS).join(&report_name), report)?;
        written.push(Path::new(CELLS).join(library));
        written.push(Path::new(CELLS).join(report_name));
    }
    Ok(written)
}

fn write_library(corner: &Corner, name: &str, command: String, characterised: &[Characterised], path: &Path) -> Result<()> {
    let cells: Vec<_> = characterised.iter().map(|each| each.cell.clone()).collect();
    let library = Library {
        name: name.to_string(),
        corner: corner.name.clone(),
        conditions: Conditions { process: 1.0, voltage: corner.setup.vdd, temperature: corner.setup.temperature },
        command,
        voltage_map: header::voltage_map(&cells, corner.setup.vdd)?,
        cells,
    };
    if let Some(parent) = path.parent() {
        crate::files::create_dir_all(parent)?;
    }
    crate::files::write(path, crate::liberty::write::write(&library)?)
}

// worker folders under runs, named as the report shows them
fn folders(runs: &Path, shown: &Path) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for entry in crate::files::list(runs)? {
        if entry.is_dir()
            && let Some(name) = entry.file_name()
        {
            found.push(shown.join(name).display().to_string());
        }
    }
    Ok(found)
}

// KEEPING THE EARLIER RUN

/// Copies every entry of the earlier corner folder that the staging folder lacks, taking cells/
/// entry by entry. Copies, not moves, so that a run stopped here leaves the earlier folder whole.
fn carry_over(earlier: &Path, staging: &Path) -> Result<()> {
    if !earlier.is_dir() {
        return Ok(());
    }
    for entry in crate::files::list(earlier)? {
        let name = entry.file_name().ok_or_else(|| Error(format!("{}: no file name", entry.display())))?;
        let target = staging.join(name);
        if name == run_folder::OWNER {
            continue;
        }
        if name == CELLS && entry.is_dir() {
            crate::files::create_dir_all(&target)?;
            for cell_entry in crate::files::list(&entry)? {
                let cell_target = target.join(cell_entry.file_name().unwrap_or_default());
                if !cell_target.exists() {
                    copy(&cell_entry, &cell_target)?;
                }
            }
        } else if !target.exists() {
            copy(&entry, &target)?;
        }
    }
    Ok(())
}

fn copy(from: &Path, to: &Path) -> Result<()> {
    let named = |error: std::io::Error| Error(format!("{} -> {}: {error}", from.display(), to.display()));
    let kind = std::fs::symlink_metadata(from).map_err(named)?.file_type();
    if kind.is_dir() {
        crate::files::create_dir_all(to)?;
        for entry in crate::files::list(from)? {
            copy(&entry, &to.join(entry.file_name().unwrap_or_default()))?;
        }
        Ok(())
    } else if kind.is_file() {
        std::fs::copy(from, to).map(|_| ()).map_err(named)
    } else {
        crate::fail!("{}: neither a file nor a folder, so it can't be kept; remove it or move it out of {}", from.display(), from.parent().unwrap_or(from).display())
    }
}

// REPORT

// the command as given, every option that was set
fn invoked(request: &Request) -> String {
    let mut command = format!("udcap lib --kit {}", request.kit);
    if request.corners.is_empty() {
        command.push_str(" --all");
    }
    for corner in &request.corners {
        let _ = write!(command, " --corner {corner}");
    }
    for cell in &request.cells {
        let _ = write!(command, " --cell {cell}");
    }
    let _ = write!(command, " --jobs {}", request.jobs);
    if request.steps_per_slew != DEFAULT_STEPS_PER_SLEW {
        let _ = write!(command, " --steps-per-slew {}", request.steps_per_slew);
    }
    command
}

fn report(request: &Request, corner: &Corner, characterised: &[Characterised], library: &Path, folders: &[String], started: Instant) -> String {
    let setup = &corner.setup;
    let cells: Vec<&str> = characterised.iter().map(|each| each.cell.name.as_str()).collect();
    let mut text = String::new();
    let _ = writeln!(text, "# udcap lib, {} {}\n", request.kit, corner.name);
    let _ = writeln!(text, "| item | value |\n|---|---|");
    let _ = writeln!(text, "| command | `{}` |", invoked(request));
    let _ = writeln!(text, "| kit | {} |", request.kit);
    let _ = writeln!(text, "| corner | {} |", corner.name);
    let _ = writeln!(text, "| process | models section {} of the kit's combined models |", corner.models);
    let _ = writeln!(text, "| VDD | {} V |", setup.vdd);
    let _ = writeln!(text, "| temperature | {} C |", setup.temperature);
    let _ = writeln!(text, "| cells | {} |", cells.join(", "));
    let _ = writeln!(text, "| Liberty | {} |", library.display());
    let _ = writeln!(text, "| ngspice run folders | {} |", folders.join(", "));
    let _ = writeln!(text, "| time | {:.1} s on {} worker(s) |", started.elapsed().as_secs_f64(), request.jobs);

    let _ = writeln!(text, "\n## Arcs\n");
    let _ = writeln!(text, "Each row is one timing group of the Liberty. The group without `when` carries the slowest side state of its");
    let _ = writeln!(text, "input. A grid is transitions x loads, a round is one arc deck, and the points simulated count the nodes and");
    let _ = writeln!(text, "midpoints of every round. The tables hold each input edge from its DC operating point. The history spread");
    let _ = writeln!(text, "is the widest change of a delay at the smallest load when the edge follows the opposite one instead, with");
    let _ = writeln!(text, "the table and the transition where it lies; it is information only and in no table.\n");
    let _ = writeln!(text, "| cell | output | input | side state | when | sense | grid | rounds | points simulated | history spread |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|");
    for each in characterised {
        for pin in each.cell.pins.iter().filter(|pin| pin.direction == Direction::Output) {
            for (arc, record) in pin.arcs.iter().zip(&each.records) {
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | {} | {} | {} | {} x {} | {} | {} | {:+.1} % on cell_{} at {:.4} ns, {:.4} pF |",
                    each.cell.name,
                    pin.name,
                    arc.related_pin,
                    if record.side.is_empty() { "none" } else { &record.side },
                    arc.when.as_deref().unwrap_or("none"),
                    crate::liberty::write::timing_sense(arc.sense),
                    arc.cell_rise.transitions.len(),
                    arc.cell_rise.loads.len(),
                    record.rounds,
                    record.points,
                    100.0 * record.history.relative(),
                    record.history.edge,
                    record.history.transition * 1e9,
                    record.history_load * 1e12
                );
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::characterise::ArcRecord;
    use crate::liberty::history::Spread;
    use crate::spice::run_folder::contents;

    fn spread(transition: f64, edge: &'static str, from_dc: f64, switched: f64) -> Spread {
        Spread { transition, edge, from_dc, switched }
    }
    use crate::liberty::model::{Arc, Cell, Pin, Sense, Table};
    use std::collections::BTreeMap;

    const KIT: &str = "sky130A";
    const INV: &str = "sky130_fd_sc_hd__inv_2";
    const BUF: &str = "sky130_fd_sc_hd__buf_8";

    fn request(cells: &[&str], jobs: usize) -> Request {
        Request {
            kit: KIT.into(),
            corners: vec!["tt".into()],
            cells: cells.iter().map(|cell| cell.to_string()).collect(),
            jobs,
            steps_per_slew: DEFAULT_STEPS_PER_SLEW,
            root: crate::paths::root().unwrap(),
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-lib-cmd-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn put(path: &Path, text: &str) {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
    }

    // CHECKS

    #[test]
    fn jobs_run_from_one_to_the_cap() {
        assert!(jobs(1).is_ok());
        assert!(jobs(MAX_JOBS).is_ok());
        assert_eq!(jobs(65).unwrap_err().0, "--jobs 65 is over the cap of 64 ngspice runs at a time");
        assert!(jobs(0).unwrap_err().0.contains("at least one"));
        assert!(jobs(100_000).is_err());
    }

    #[test]
    fn a_cell_given_twice_is_named() {
        for cells in [[INV, BUF, INV], [BUF, INV, INV], [INV, INV, BUF]] {
            assert_eq!(self::cells(&request(&cells, 1)).unwrap_err().0, format!("--cell {INV} is given twice"));
        }
        assert_eq!(self::cells(&request(&[BUF, INV], 1)).unwrap(), vec![BUF.to_string(), INV.to_string()]);
    }

    #[test]
    fn cells_outside_the_kit_or_the_bench_table_fail() {
        let error = self::cells(&request(&["sky130_fd_sc_hd__nor2_1"], 1)).unwrap_err();
        assert!(error.0.starts_with("benches/cells.toml has no entry for sky130_fd_sc_hd__nor2_1; its cells: "), "{error}");
        let error = self::cells(&request(&[INV, "nokit_inv_1"], 1)).unwrap_err();
        assert_eq!(error.0, "cell nokit_inv_1 belongs to none of the kits udcap knows (sky130A, ihp-sg13g2)");
        assert!(self::cells(&request(&["sg13g2_inv_1"], 1)).unwrap_err().0.contains("is of kit ihp-sg13g2, whose bench cells are not built yet"));
    }

    #[test]
    fn no_cell_given_is_the_whole_library() {
        let cells = self::cells(&request(&[], 1)).unwrap();
        assert_eq!(cells.len(), 5);
        assert_eq!(cells[4], "sky130_fd_sc_hd__nand2_1");
        assert!(library_cells("nokit").is_err());
    }

    #[test]
    fn a_corner_stages_under_its_kit_and_planning_writes_nothing() {
        let mut given = request(&[INV], 1);
        let netlist = format!("build/extracted/{INV}.spice");
        crate::extract::library(&given.root, KIT).unwrap();
        let root = scratch("folders");
        put(&root.join(&netlist), &crate::files::read(given.root.join(&netlist)).unwrap());
        let before = contents(&root);
        given.root = root.clone();
        let corners = prepare(&given).unwrap();
        assert_eq!(corners[0].folder, root.join("build/lib/sky130A/tt"));
        assert_eq!(corners[0].setup.runs, root.join("build/lib/sky130A/tt.partial/runs"));
        assert_eq!(contents(&root), before);
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn the_command_names_every_option_set() {
        let mut given = request(&[INV, BUF], 2);
        assert_eq!(invoked(&given), format!("udcap lib --kit sky130A --corner tt --cell {INV} --cell {BUF} --jobs 2"));
        given.corners.clear();
        given.cells.clear();
        given.steps_per_slew = 10.0;
        assert_eq!(invoked(&given), "udcap lib --kit sky130A --all --jobs 2 --steps-per-slew 10");
    }

    // KEEPING THE EARLIER RUN

    fn earlier_corner(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
        put(&folder.join("udcap_bench_sky130A_tt.lib"), "library (earlier) {}\n");
        put(&folder.join(REPORT), "# earlier library\n");
        put(&folder.join("runs/w0/a.log"), "earlier w0\n");
        put(&folder.join("runs/w2/a.log"), "earlier w2\n");
        put(&folder.join(format!("cells/{INV}.lib")), "library (earlier inv) {}\n");
        put(&folder.join(format!("cells/{INV}.md")), "# earlier inv\n");
        put(&folder.join(format!("cells/{INV}.runs/w0/a.log")), "earlier inv w0\n");
        put(&folder.join(format!("cells/{BUF}.lib")), "library (earlier buf) {}\n");
        put(&folder.join(format!("cells/{BUF}.runs/w1/a.log")), "earlier buf w1\n");
        put(&folder.join("notes.txt"), "kept\n");
        contents(folder)
    }

    // every file under folder, as a path below it
    fn files(folder: &Path) -> BTreeMap<String, Vec<u8>> {
        contents(folder)
            .into_iter()
            .filter(|(path, _)| path.is_file())
            .map(|(path, bytes)| (path.strip_prefix(folder).unwrap().display().to_string(), bytes))
            .collect()
    }

    #[test]
    fn a_library_run_keeps_every_cell_file() {
        let base = scratch("carry-library");
        let (earlier, staging) = (base.join("tt"), base.join("tt.partial"));
        let before = earlier_corner(&earlier);
        put(&staging.join("udcap_bench_sky130A_tt.lib"), "library (new) {}\n");
        put(&staging.join(REPORT), "# new library\n");
        put(&staging.join("runs/w0/a.log"), "new w0\n");
        carry_over(&earlier, &staging).unwrap();

        let mut expected = files(&earlier);
        expected.retain(|path, _| path.starts_with("cells/") || path == "notes.txt");
        expected.insert("udcap_bench_sky130A_tt.lib".into(), b"library (new) {}\n".to_vec());
        expected.insert(REPORT.into(), b"# new library\n".to_vec());
        expected.insert("runs/w0/a.log".into(), b"new w0\n".to_vec());
        assert_eq!(files(&staging), expected);
        assert_eq!(contents(&earlier), before);
        let _ = std::fs::remove_dir_all(&base);
    }

    #[test]
    fn a_cell_run_keeps_the_library_and_the_other_cells() {
        let base = scratch("carry-cell");
        let (earlier, staging) = (base.join("tt"), base.join("tt.partial"));
        let before = earlier_corner(&earlier);
        put(&staging.join(format!("cells/{INV}.lib")), "library (new inv) {}\n");
        put(&staging.join(format!("cells/{INV}.md")), "# new inv\n");
        put(&staging.join(format!("cells/{INV}.runs/w1/a.log")), "new inv w1\n");
        carry_over(&earlier, &staging).unwrap();

        let mut expected = files(&earlier);
        expected.retain(|path, _| !path.starts_with(&format!("cells/{INV}")));
        expected.insert(format!("cells/{INV}.lib"), b"library (new inv) {}\n".to_vec());
        expected.insert(format!("cells/{INV}.md"), b"# new inv\n".to_vec());
        expected.insert(format!("cells/{INV}.runs/w1/a.log"), b"new inv w1\n".to_vec());
        assert_eq!(files(&staging), expected);
        assert_eq!(contents(&earlier), before);
        let _ = std::fs::remove_dir_all(&base);
    }

    #[test]
    fn no_earlier_corner_carries_nothing() {
        let base = scratch("carry-none");
        put(&base.join("tt.partial/report.md"), "# new\n");
        carry_over(&base.join("tt"), &base.join("tt.partial")).unwrap();
        assert_eq!(files(&base.join("tt.partial")), BTreeMap::from([(REPORT.to_string(), b"# new\n".to_vec())]));
        let _ = std::fs::remove_dir_all(&base);
    }

    #[test]
    fn an_entry_that_is_no_file_or_folder_fails() {
        let base = scratch("carry-link");
        let earlier = base.join("tt");
        earlier_corner(&earlier);
        std::os::unix::fs::symlink("/nonexistent", earlier.join("cells/link.lib")).unwrap();
        let error = carry_over(&earlier, &base.join("tt.partial")).unwrap_err();
        assert!(error.0.contains("cells/link.lib: neither a file nor a folder"), "{error}");
        let _ = std::fs::remove_dir_all(&base);
    }

    // REPORT

    fn table(transitions: usize, loads: usize) -> Table {
        Table { transitions: vec![1e-12; transitions], loads: vec![1e-15; loads], values: vec![vec![1e-12; loads]; transitions] }
    }

    fn arc(input: &str, when: Option<&str>, sense: Sense, transitions: usize, loads: usize) -> Arc {
        let grid = table(transitions, loads);
        Arc {
            related_pin: input.into(),
            sense,
            when: when.map(str::to_string),
            cell_rise: grid.clone(),
            cell_fall: grid.clone(),
            rise_transition: grid.clone(),
            fall_transition: grid,
        }
    }

    fn pin(name: &str, direction: Direction, arcs: Vec<Arc>) -> Pin {
        Pin { name: name.into(), direction, capacitance: None, rise_capacitance: None, fall_capacitance: None, function: None, arcs, internal_power: Vec::new() }
    }

    #[test]
    fn the_report_gives_every_arc_in_liberty_order() {
        let root = crate::paths::root().unwrap();
        let setup = Setup::new(KIT, "ss", &root, &root.join("target/unused"), DEFAULT_STEPS_PER_SLEW).unwrap();
        let corner = Corner { name: "ss".into(), models: "ss".into(), setup, plans: Vec::new(), folder: PathBuf::new() };
        let arcs = vec![arc("A1", Some("A2&!B1"), Sense::NegativeUnate, 9, 8), arc("B1", None, Sense::PositiveUnate, 7, 12)];
        let cell = Cell {
            name: "sky130_fd_sc_hd__a21oi_1".into(),
            area_um2: 5.0,
            pg_pins: Vec::new(),
            pins: vec![pin("A1", Direction::Input, Vec::new()), pin("Y", Direction::Output, arcs)],
            leakage: Vec::new(),
            cell_leakage: 0.0,
        };
        let records = vec![
            ArcRecord { side: "A2&!B1".into(), rounds: 4, points: 190, history: spread(10e-12, "rise", 74.4e-12, 67.84e-12), history_load: 0.5e-15 },
            ArcRecord { side: "!A1&A2".into(), rounds: 2, points: 85, history: spread(1.2877e-9, "fall", 100e-12, 100e-12), history_load: 0.5e-15 },
        ];
        let mut given = request(&["sky130_fd_sc_hd__a21oi_1"], 2);
        given.corners = vec!["ss".into()];
        let text = report(&given, &corner, &[Characterised { cell, records }], Path::new("x.lib"), &["x.runs/w0".into()], Instant::now());

        assert!(text.starts_with("# udcap lib, sky130A ss\n"), "{text}");
        for line in [
            "| command | `udcap lib --kit sky130A --corner ss --cell sky130_fd_sc_hd__a21oi_1 --jobs 2` |",
            "| process | models section ss of the kit's combined models |",
            "| VDD | 1.6 V |",
            "| temperature | 100 C |",
            "| ngspice run folders | x.runs/w0 |",
            "| sky130_fd_sc_hd__a21oi_1 | Y | A1 | A2&!B1 | A2&!B1 | negative_unate | 9 x 8 | 4 | 190 | -8.8 % on cell_rise at 0.0100 ns, 0.0005 pF |",
            "| sky130_fd_sc_hd__a21oi_1 | Y | B1 | !A1&A2 | none | positive_unate | 7 x 12 | 2 | 85 | +0.0 % on cell_fall at 1.2877 ns, 0.0005 pF |",
        ] {
            assert!(text.lines().any(|row| row == line), "no line {line} in\n{text}");
        }
        let rows: Vec<&str> = text.lines().filter(|row| row.starts_with("| sky130_fd_sc_hd__a21oi_1 |")).collect();
        assert_eq!(rows.len(), 2);
        assert!(rows[0].contains("| A1 |") && rows[1].contains("| B1 |"));
    }
}
