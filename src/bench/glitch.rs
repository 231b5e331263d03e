use crate::bench::cases::{self, Case, Cases};
use crate::bench::deck::{self, Bench, Driver, Timing};
use crate::bench::hand::{self, Figure};
use crate::bench::{path_deck, report};
use crate::error::{Error, Result};
use crate::kit::cells::{self, CellTable};
use crate::kit::corner_liberty;
use crate::kit::corners::Corner;
use crate::net::build::{self, Prepared};
use crate::net::design::Design;
use crate::net::geometry::Role;
use crate::net::settings::BenchSettings;
use crate::sta;
use crate::net::record::{self, NetPath};
use crate::solve::table_level;
use crate::spice::edge::Edge;
use crate::spice::ngspice::{self, Printed};
use crate::spice::{run_folder, spice_number};
use crate::stack::Stack;
use std::path::{Path, PathBuf};

pub use crate::net::geometry::Geometry;

pub struct Request {
    pub victim: Option<String>,
    pub aggressor: Option<String>,
    pub len: Option<String>,
    pub layer: Option<String>,
    pub width: Option<f64>,
    pub space: Option<f64>,
    pub corner: String,
    pub segments: usize,
    pub decks: Option<PathBuf>,
    pub case: Option<String>,
    pub net: NetPath,
    pub out: PathBuf,
}

// CASES

pub fn kit_of(cell: &str) -> Result<String> {
    if crate::kit::PLANNED.iter().any(|(_, prefix)| cell.starts_with(prefix)) {
        return Err(crate::kit::cell_without_kit(cell));
    }
    for kit in crate::kit::KNOWN {
        let config = crate::kit::config(kit)?;
        if cell.starts_with(&config.cell_prefix) {
            return Ok(kit.to_string());
        }
    }
    Err(crate::kit::cell_without_kit(cell))
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

// um to 1e-6, finer than any drawn geometry
fn name_number(value: f64) -> String {
    format!("{value:.6}").trim_end_matches('0').trim_end_matches('.').to_string()
}

fn tag_number(value: f64) -> String {
    name_number(value).replace('.', "p")
}

// kit of both cells
fn cells_kit(victim: &str, aggressor: &str) -> Result<(String, Stack)> {
    let kit = kit_of(victim)?;
    if kit_of(aggressor)? != kit {
        crate::fail!("victim {victim} and aggressor {aggressor} are cells of different kits");
    }
    let stack = crate::kit::load(&kit)?;
    Ok((kit, stack))
}

pub fn case_geometry(case: &Case) -> Result<(Geometry, Stack)> {
    let (_, stack) = cells_kit(&case.victim, &case.aggressor).map_err(|error| Error(format!("case {}: {error}", case.name)))?;
    Ok((cases::geometry(case, &stack)?, stack))
}

// command-line case, gate-case defaults
fn requested(request: &Request, cases: &Cases) -> Result<(Geometry, Stack)> {
    if let Some(name) = &request.case {
        if request.victim.is_some() || request.aggressor.is_some() || request.len.is_some() {
            crate::fail!("--case names a whole case; give either it or --victim, --aggressor and --len");
        }
        return case_geometry(cases.find(name)?);
    }
    let (Some(victim), Some(aggressor), Some(len)) = (&request.victim, &request.aggressor, &request.len) else {
        crate::fail!("udcap glitch needs --victim, --aggressor and --len (or --case, or --decks DIR)");
    };
    let length_m = spice_number::length(len)?;
    let (kit, stack) = cells_kit(victim, aggressor)?;
    let default = cases
        .case
        .iter()
        .find(|case| case.role == Role::Gate && kit_of(&case.victim).ok().as_deref() == Some(kit.as_str()))
        .ok_or_else(|| Error(format!("benches/cases.toml has no gate case for {kit} to take defaults from")))?;
    let layer = request.layer.clone().unwrap_or_else(|| default.layer.clone());
    let conductor = stack.conductor(&layer)?;
    let width_um = request.width.unwrap_or(default.width * conductor.min_width.value);
    let space_um = request.space.unwrap_or(default.space * conductor.min_spacing.value);
    crate::arguments::width_space(width_um, space_um)?;
    for (what, value, least) in [("width", width_um, conductor.min_width.value), ("space", space_um, conductor.min_spacing.value)] {
        if value < least * (1.0 - 1e-9) {
            crate::fail!("--{what} {} um is under the {layer} minimum of {least} um", crate::arguments::shown(value));
        }
    }
    crate::extent::check(&stack, &layer, table_level::LINES, width_um, space_um)?;
    let name = format!(
        "{kit}-{}-{}-{layer}-w{}-s{}-{}u",
        short(victim),
        short(aggressor),
        tag_number(width_um),
        tag_number(space_um),
        tag_number(length_m * 1e6)
    );
    let found = Geometry {
        name,
        kit,
        victim: victim.clone(),
        aggressor: aggressor.clone(),
        layer,
        width_um,
        space_um,
        length_m,
        role: Role::Reported,
    };
    Ok((found, stack))
}

// RUNS

fn run_deck(bench: &Bench, folder: &Path, deck: &str) -> Result<Printed> {
    run_deck_with(folder, deck, bench.corner, bench.corner_name, bench.environment.clone())
}

fn run_deck_with(folder: &Path, deck: &str, corner: &Corner, corner_name: &str, environment: Vec<(String, Option<String>)>) -> Result<Printed> {
    let wrapper = format!("run_{deck}");
    crate::files::write(folder.join(&wrapper), deck::corner_wrapper(deck, corner, corner_name))?;
    let text = ngspice::run(&ngspice::Run { folder: folder.to_path_buf(), deck: wrapper, environment })?;
    ngspice::parse_output(&text).map_err(|error| Error(format!("{}/{deck}: {error}; {}", folder.display(), ngspice::excerpt(&text))))
}

const WINDOW_TRIES: usize = 12; // window runs, each with twice the last stop

// latest time, NaN fails
fn latest(times: &[f64]) -> Result<f64> {
    if let Some(time) = times.iter().find(|time| !time.is_finite()) {
        crate::fail!("a lumped crossing time came out {time} s");
    }
    crate::worst::greatest("lumped crossing times", times.iter().copied())
}

// last lumped 90 % crossing
fn settled(printed: &Printed) -> Result<Option<f64>> {
    let mut times = Vec::new();
    for role in [Driver::Victim, Driver::Aggressor] {
        for edge in [Edge::Rise, Edge::Fall] {
            for level in ["n10", "n90"] {
                let name = format!("{}_{level}", deck::window_tag(role, edge));
                if printed.failed.contains(&name) {
                    return Ok(None);
                }
                times.push(printed.get(&name)?);
            }
        }
    }
    latest(&times).map(Some)
}

// window from the drivers' edges
// The first try allows 2.3 R C for the wire plus 1 ns for the drivers, and each unsettled try doubles the stop.
fn timing(bench: &Bench, prepared: &Prepared, folder: &Path) -> Result<Timing> {
    let settings = bench.settings;
    let edge = spice_number::parse(&settings.edge)?;
    let ramp = spice_number::parse(&settings.input_ramp)?;
    let record = &prepared.record;
    let lumped_rc = record.resistance * record.length_m * record.field.c_self * record.length_m;
    let mut stop = edge + ramp + 1e-9 + 2.3 * lumped_rc;
    let mut failed = Vec::new();
    for _ in 0..WINDOW_TRIES {
        let probe = Timing { edge, ramp, stop, step: stop / settings.points as f64 };
        crate::files::write(folder.join("window.sp"), deck::window_deck(&bench.kit, prepared, bench.corner, &probe)?)?;
        let printed = run_deck(bench, folder, "window.sp")?;
        if let Some(last) = settled(&printed)? {
            let stop = edge + settings.window_margin * (last - edge);
            return Ok(Timing { edge, ramp, stop, step: stop / settings.points as f64 });
        }
        failed = printed.failed;
        stop = edge + 2.0 * (stop - edge);
    }
    crate::fail!(
        "the lumped drivers had not crossed 90 % by {stop:e} s after {WINDOW_TRIES} tries; the last try's failed measures: {}",
        failed.join(", ")
    )
}

// RUN FOLDERS

fn write_decks(prepared: &mut Prepared, bench: &Bench, folder: &Path) -> Result<()> {
    let kit = &bench.kit;
    crate::files::write(folder.join(".spiceinit"), &kit.spiceinit)?;
    crate::files::write(folder.join("cells.spice"), format!("* Subcircuits copied from the kit's cell netlist by udcap glitch\n{}", kit.cells))?;
    let design = Design::bench(&prepared.geometry.victim, &prepared.geometry.aggressor, bench.kit.cells_table())?;
    build::carry_through_spef(prepared, &design, folder)?;
    let timing = timing(bench, prepared, folder)?;
    prepared.record.stop = timing.stop;
    record::write(folder, &prepared.record)?;
    crate::files::write(folder.join("glitch.sp"), deck::glitch_deck(kit, prepared, bench.corner, &timing)?)?;
    crate::files::write(folder.join("delay.sp"), deck::delay_deck(kit, prepared, bench.corner, &timing)?)?;
    if prepared.record.line.iter().any(|line| line.path == NetPath::Table) {
        crate::files::write(folder.join(path_deck::DECK), path_deck::path_deck(kit, prepared, bench.corner, &timing, prepared.record.path_load)?)?;
    }
    Ok(())
}

fn run_decks(prepared: &Prepared, bench: &Bench, folder: &Path) -> Result<Vec<(String, Figure)>> {
    let mut figures = Vec::new();
    for group in ["glitch", "delay"] {
        let printed = run_deck(bench, folder, &format!("{group}.sp"))?;
        let found = hand::evaluate(group, &printed, &prepared.record).map_err(|error| Error(format!("{}/{group}.sp: {error}", folder.display())))?;
        figures.extend(found.into_iter().map(|figure| (group.to_string(), figure)));
    }
    Ok(figures)
}

// OpenSTA at the corner's kit Liberty
fn read_spef(prepared: &Prepared, bench: &Bench, folder: &Path) -> Result<report::SpefReading> {
    let liberty = corner_liberty::path(&prepared.geometry.kit, bench.corner_name, bench.corner)?;
    let sta = sta::read_spef(folder, &liberty, &folder.join(build::VERILOG), &folder.join(build::SPEF))?;
    let carried = build::spef_line(prepared)?;
    let c_self = carried.per_metre.ground + carried.per_metre.coupling;
    let ratio = sta::spef_cap_ratio(sta.victim.wire, c_self, prepared.geometry.length_m)?;
    sta::check_ratio(ratio).map_err(|error| Error(format!("{}/{}: {error}", folder.display(), build::SPEF)))?;
    Ok(report::SpefReading { liberty, path: carried.path, wire: sta.victim.wire, expected: c_self * prepared.geometry.length_m, ratio })
}

// decks only, for signoff
pub fn write_case(prepared: &mut Prepared, bench: &Bench, folder: &Path) -> Result<()> {
    run_folder::stage(folder, |staging| write_decks(prepared, bench, staging))
}

// decks, ngspice, results and report
pub fn run_case(prepared: &mut Prepared, bench: &Bench, folder: &Path) -> Result<Vec<(String, Figure)>> {
    run_folder::stage(folder, |staging| {
        write_decks(prepared, bench, staging)?;
        let reading = read_spef(prepared, bench, staging)?;
        let figures = run_decks(prepared, bench, staging)?;
        crate::files::write(staging.join("results.csv"), report::results_csv(prepared, bench.corner_name, &figures))?;
        crate::files::write(staging.join("report.md"), report::report(prepared, bench.corner_name, bench.corner, &reading, &figures))?;
        Ok(figures)
    })
}

/// An option that changes the results must appear in the name, so that different runs do not share a folder.
pub fn run_name(geometry: &Geometry, request: &Request, settings: &BenchSettings) -> Result<String> {
    if request.case.is_none() {
        for (what, value) in [("--width", geometry.width_um), ("--space", geometry.space_um), ("--len", geometry.length_m * 1e6)] {
            let shown = crate::arguments::shown(value);
            let named: f64 = name_number(value).parse().map_err(|_| Error(format!("{what} {shown} um has no name")))?;
            if !((named - value).abs() <= 1e-9 * value.abs()) {
                crate::fail!("{what} {shown} um is finer than the run's folder name {}, which holds it to 0.000001 um", geometry.name);
            }
        }
    }
    let mut name = format!("{}-{}", geometry.name, request.corner);
    if request.segments != settings.segments {
        name += &format!("-seg{}", request.segments);
    }
    if build::deck_paths(geometry.role, request.net) == [NetPath::Field] {
        name += "-field";
    }
    Ok(name)
}

// Signoff runs these decks under their case names, so an option that would change them fails.
fn decks_request(request: &Request, settings: &BenchSettings) -> Result<()> {
    let geometry = [
        ("--victim", request.victim.is_some()),
        ("--aggressor", request.aggressor.is_some()),
        ("--len", request.len.is_some()),
        ("--layer", request.layer.is_some()),
        ("--width", request.width.is_some()),
        ("--space", request.space.is_some()),
    ];
    let given: Vec<&str> = geometry.iter().filter(|(_, given)| *given).map(|(option, _)| *option).collect();
    if !given.is_empty() {
        crate::fail!("--decks writes the cases of benches/cases.toml, so it takes no {}", given.join(", "));
    }
    if request.segments != settings.segments {
        crate::fail!(
            "--decks writes the decks that signoff runs, with the {} segments of benches/cases.toml; --segments {} would put other decks under the same case names",
            settings.segments,
            request.segments
        );
    }
    if request.net != NetPath::Table {
        crate::fail!("--decks writes the decks that signoff runs, with table-built lines; --net {} would put other decks under the same case names", request.net.word());
    }
    if request.corner != "tt" {
        crate::fail!("--decks writes tt decks, which signoff runs at its own corners; --corner {} is not taken with it", request.corner);
    }
    Ok(())
}

// COMMAND

pub fn run(request: Request) -> Result<()> {
    run_with(&request, &cases::load_default()?, &cells::load()?)
}

pub fn run_with(request: &Request, cases: &Cases, table: &CellTable) -> Result<()> {
    let settings = &cases.bench;

    if let Some(folder) = &request.decks {
        decks_request(request, settings)?;
        let selected: Vec<&Case> = match &request.case {
            Some(name) => vec![cases.find(name)?],
            None => cases.case.iter().collect(),
        };
        // place every case's cells first
        let mut planned = Vec::new();
        for case in selected {
            let (geometry, stack) = case_geometry(case)?;
            let bench = Bench::new(&geometry, cases, "tt", table).map_err(|error| Error(format!("case {}: {error}", case.name)))?;
            planned.push((geometry, stack, bench));
        }
        for (geometry, stack, bench) in planned {
            let mut prepared = build::prepare(&geometry, &stack, settings, request.segments, request.net)?;
            let place = folder.join(&geometry.name);
            write_case(&mut prepared, &bench, &place)?;
            eprintln!("udcap glitch: wrote {}/glitch.sp, delay.sp, path.sp, line.spef and bench.v", place.display());
        }
        return Ok(());
    }

    let (geometry, stack) = requested(request, cases)?;
    let bench = Bench::new(&geometry, cases, &request.corner, table)?;
    let folder = request.out.join(run_name(&geometry, request, settings)?);
    eprintln!(
        "udcap glitch: {} and {} on {} {}, width {:.4} um, spacing {:.4} um, length {}, corner {}",
        geometry.victim,
        geometry.aggressor,
        geometry.kit,
        geometry.layer,
        geometry.width_um,
        geometry.space_um,
        report::plain_length(geometry.length_m),
        request.corner
    );
    let mut prepared = build::prepare(&geometry, &stack, settings, request.segments, request.net)?;
    let field = &prepared.record.field;
    eprintln!("udcap glitch: field solve done, c_self {:.4e} F/m, c_couple {:.4e} F/m", field.c_self, field.c_couple);
    if let Some(values) = &prepared.record.table {
        eprintln!("udcap glitch: {}, c_self {:.4e} F/m, c_couple {:.4e} F/m", values.file, values.c_self, values.c_couple);
    }
    let paths: Vec<&str> = prepared.record.line.iter().map(|line| line.path.word()).collect();
    eprintln!("udcap glitch: decks hold the {}-built line{}", paths.join("- and "), if paths.len() > 1 { "s" } else { "" });
    let figures = run_case(&mut prepared, &bench, &folder)?;
    for (group, figure) in &figures {
        println!("{group:6} {:18} {:26} {}", figure.net, figure.name, report::plain(figure));
    }
    eprintln!("udcap glitch: results in {}/results.csv and report.md", folder.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::{CellPins, Power, Tie};
    use crate::net::line::{self, PerMetre};

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-{name}-{}", std::process::id()));
        for old in [folder.clone(), folder.with_file_name(format!("udcap-{name}-{}.partial", std::process::id()))] {
            let _ = std::fs::remove_dir_all(old);
        }
        folder
    }

    fn remove(folder: &Path) {
        let _ = std::fs::remove_dir_all(folder);
        let _ = std::fs::remove_dir_all(staging_name(folder));
    }

    fn staging_name(folder: &Path) -> PathBuf {
        run_folder::places(folder).unwrap().staging
    }

    fn all_cases() -> &'static Cases {
        static CASES: std::sync::OnceLock<Cases> = std::sync::OnceLock::new();
        CASES.get_or_init(|| cases::load_default().unwrap())
    }

    fn bench(geometry: &Geometry) -> Bench<'static> {
        Bench::new(geometry, all_cases(), "tt", &cells::load().unwrap()).unwrap()
    }

    fn gate_prepared(segments: usize) -> Prepared {
        let cases = cases::load_default().unwrap();
        let case = cases.case.iter().find(|case| case.role == Role::Gate).unwrap();
        let (geometry, stack) = case_geometry(case).unwrap();
        build::prepare(&geometry, &stack, &cases.bench, segments, NetPath::Table).unwrap()
    }

    fn gate_case(segments: usize, folder: &Path) -> Prepared {
        let mut prepared = gate_prepared(segments);
        let bench = bench(&prepared.geometry);
        write_case(&mut prepared, &bench, folder).unwrap();
        prepared
    }

    fn tt() -> Corner {
        let cases = cases::load_default().unwrap();
        cases.corner("sky130A", "tt").unwrap().clone()
    }

    fn request(len: &str) -> Request {
        Request {
            victim: Some("sky130_fd_sc_hd__inv_2".into()),
            aggressor: Some("sky130_fd_sc_hd__buf_8".into()),
            len: Some(len.into()),
            layer: None,
            width: None,
            space: None,
            corner: "tt".into(),
            segments: 20,
            decks: None,
            case: None,
            net: NetPath::Table,
            out: scratch("unused"),
        }
    }

    #[test]
    fn same_measures_whatever_pdk_and_home_say() {
        let folder = scratch("environment");
        gate_case(20, &folder);
        let empty_home = folder.join("home");
        std::fs::create_dir_all(&empty_home).unwrap();
        let settings: [Vec<(String, Option<String>)>; 3] = [
            vec![("PDK".into(), Some("sky130A".into()))],
            vec![("PDK".into(), None)],
            vec![("HOME".into(), Some(empty_home.display().to_string()))],
        ];
        let runs: Vec<Printed> = settings.into_iter().map(|environment| run_deck_with(&folder, "glitch.sp", &tt(), "tt", environment).unwrap()).collect();
        assert!(runs[0].values.len() > 10);
        assert_eq!(runs[0].values, runs[1].values);
        assert_eq!(runs[0].values, runs[2].values);
        remove(&folder);
    }

    #[test]
    fn doubling_segments_moves_peak_and_delay_little() {
        let figures: Vec<Vec<(String, Figure)>> = [20, 40]
            .iter()
            .map(|segments| {
                let folder = scratch(&format!("segments{segments}"));
                let prepared = gate_case(*segments, &folder);
                let figures = run_decks(&prepared, &bench(&prepared.geometry), &folder).unwrap();
                remove(&folder);
                figures
            })
            .collect();
        let value = |set: &[(String, Figure)], name: &str| set.iter().find(|(_, f)| f.name == name).unwrap().1.number().unwrap();
        let supply = value(&figures[0], "supply");
        for peak in ["peak_low", "peak_high"] {
            let moved = (value(&figures[1], peak) - value(&figures[0], peak)).abs() / supply;
            eprintln!("{peak}: moved {:.4} % of VDD", 100.0 * moved);
            assert!(moved < 0.002, "{peak} moved {moved} of VDD");
        }
        for edge in ["rise", "fall"] {
            for sense in ["quiet", "same", "opp"] {
                let name = format!("delay_{edge}_{sense}");
                let moved = (value(&figures[1], &name) / value(&figures[0], &name) - 1.0).abs();
                eprintln!("{name}: moved {:.4} %", 100.0 * moved);
                assert!(moved < 0.005, "{name} moved {moved}");
            }
        }
    }

    // RUN FOLDERS

    #[test]
    fn failed_case_leaves_no_folder() {
        let mut prepared = gate_prepared(20);
        let bench = bench(&prepared.geometry);
        prepared.geometry.victim = "sky130_fd_sc_hd__no_such_cell".into();
        let folder = scratch("failed");
        let error = write_case(&mut prepared, &bench, &folder).unwrap_err();
        assert!(error.0.ends_with(&format!("{} holds no earlier run", folder.display())), "{error}");
        assert!(!folder.exists() && !staging_name(&folder).exists());
    }

    #[test]
    fn a_failing_rerun_keeps_the_earlier_run_and_removes_its_staging() {
        // aggressor unknown after the check
        let folder = scratch("rerun");
        let before = run_folder::earlier_run(&folder);
        for rerun in [true, false] {
            let mut prepared = gate_prepared(20);
            let bench = bench(&prepared.geometry);
            prepared.geometry.aggressor = "sky130_fd_sc_hd__no_such_cell".into();
            let failed = if rerun { run_case(&mut prepared, &bench, &folder).map(|_| ()) } else { write_case(&mut prepared, &bench, &folder) };
            let error = failed.unwrap_err();
            // the bench design is built first, so it names the cell
            assert!(error.0.starts_with("cell sky130_fd_sc_hd__no_such_cell is not in benches/cells.toml"), "{error}");
            let said = format!("removed the staging folder {}; the earlier run in {} is kept", staging_name(&folder).display(), folder.display());
            assert!(error.0.ends_with(&said), "{error}");
            assert_eq!(run_folder::contents(&folder), before);
            assert!(!staging_name(&folder).exists());
        }
        remove(&folder);
    }

    #[test]
    fn ngspice_missing_keeps_the_earlier_run() {
        let folder = scratch("no-ngspice");
        let before = run_folder::earlier_run(&folder);
        let empty = scratch("no-ngspice-path");
        std::fs::create_dir_all(&empty).unwrap();
        let mut prepared = gate_prepared(20);
        let mut bench = bench(&prepared.geometry);
        bench.environment = vec![("PATH".into(), Some(empty.display().to_string()))];
        let error = run_case(&mut prepared, &bench, &folder).unwrap_err();
        let staging = staging_name(&folder);
        let missing = format!("ngspice is not on PATH (needed to run run_window.sp in {}); PATH is '{}'", staging.display(), empty.display());
        assert!(error.0.starts_with(&missing), "{error}");
        assert!(error.0.ends_with(&format!("the earlier run in {} is kept", folder.display())), "{error}");
        assert_eq!(run_folder::contents(&folder), before);
        assert!(!staging.exists());
        remove(&folder);
        remove(&empty);
    }

    // OpenSTA warns at the garbled index after the window runs, and its lines must be in the
    // message, because the staging folder with sta.log is removed
    #[test]
    fn a_garbled_kit_liberty_fails_quoting_opensta_and_naming_the_liberty() {
        let folder = scratch("garbled-liberty");
        let copies = scratch("garbled-liberty-copy");
        std::fs::create_dir_all(&copies).unwrap();
        let (liberty, at) = crate::sta::garbled_liberty(&copies);
        let garbled = Corner { liberty: liberty.display().to_string(), ..tt() };
        let mut prepared = gate_prepared(20);
        let mut bench = bench(&prepared.geometry);
        bench.corner = &garbled;
        let error = run_case(&mut prepared, &bench, &folder).unwrap_err();
        let shown = liberty.display();
        assert!(error.0.starts_with(&format!("OpenSTA's reading of the Liberty {shown} fails; OpenSTA printed:\n")), "{error}");
        assert!(error.0.contains(&format!("\n    Warning 1310: {shown} line {at}, garbled is not a float.\n")), "{error}");
        let removed = format!("removed the staging folder {}; {} holds no earlier run", staging_name(&folder).display(), folder.display());
        assert!(error.0.ends_with(&removed), "{error}");
        assert!(!folder.exists() && !staging_name(&folder).exists());
        remove(&copies);
    }

    // folder holding an earlier run
    fn run_over_an_earlier_one(request: &Request) -> (PathBuf, std::collections::BTreeMap<PathBuf, Vec<u8>>) {
        let (geometry, _) = requested(request, all_cases()).unwrap();
        let folder = request.out.join(run_name(&geometry, request, &all_cases().bench).unwrap());
        (folder.clone(), run_folder::earlier_run(&folder))
    }

    #[test]
    fn unknown_cell_fails_before_the_field_solve() {
        let unknown = "sky130_fd_sc_hd__no_such_cell";
        let table = cells::load().unwrap();
        for role in ["victim", "aggressor"] {
            let mut request = Request { out: scratch(&format!("unknown-{role}")), ..request("500u") };
            match role {
                "victim" => request.victim = Some(unknown.into()),
                _ => request.aggressor = Some(unknown.into()),
            }
            let (folder, before) = run_over_an_earlier_one(&request);
            let error = run_with(&request, all_cases(), &table).unwrap_err();
            assert!(error.0.starts_with(&format!("{role} {unknown}: ")) && error.0.ends_with(&format!("no subcircuit {unknown}")), "{error}");
            assert_eq!(run_folder::contents(&folder), before);
            assert!(!staging_name(&folder).exists());
            remove(&request.out);
        }
    }

    #[test]
    fn unmapped_cell_fails_before_the_field_solve() {
        let mut table = cells::load().unwrap();
        table.cell.remove("sky130_fd_sc_hd__inv_2").unwrap();
        let single = Request { out: scratch("unmapped"), ..request("500u") };
        let (folder, before) = run_over_an_earlier_one(&single);
        let error = run_with(&single, all_cases(), &table).unwrap_err();
        assert_eq!(error.0, "victim sky130_fd_sc_hd__inv_2: benches/cells.toml has no pins for sky130_fd_sc_hd__inv_2");
        assert_eq!(run_folder::contents(&folder), before);
        assert!(!staging_name(&folder).exists());
        remove(&single.out);

        // --decks, li1 victim unmapped
        let mut table = cells::load().unwrap();
        table.cell.remove("sky130_fd_sc_hd__a21oi_1").unwrap();
        let decks = scratch("unmapped-decks");
        let every = Request { victim: None, aggressor: None, len: None, decks: Some(decks.clone()), ..request("500u") };
        let error = run_with(&every, all_cases(), &table).unwrap_err();
        assert!(error.0.starts_with("case sky130A-a21oi1-buf8-li1-w1p04-s1p14: victim sky130_fd_sc_hd__a21oi_1: "), "{error}");
        assert!(!decks.exists());
    }

    #[test]
    fn options_that_change_the_results_name_the_folder() {
        let settings = &all_cases().bench;
        let (geometry, _) = requested(&request("500u"), all_cases()).unwrap();
        let name = |request: &Request| run_name(&geometry, request, settings).unwrap();
        let default = name(&request("500u"));
        assert_eq!(default, "sky130A-inv_2-buf_8-met1-w0p182-s0p196-500u-tt");
        let one = name(&Request { segments: 1, ..request("500u") });
        let field = name(&Request { net: NetPath::Field, ..request("500u") });
        let slow = name(&Request { corner: "ss".into(), ..request("500u") });
        assert_eq!(one, format!("{default}-seg1"));
        assert_eq!(field, format!("{default}-field"));
        assert_eq!(slow, "sky130A-inv_2-buf_8-met1-w0p182-s0p196-500u-ss");
        assert_eq!(name(&Request { segments: 20, net: NetPath::Table, ..request("500u") }), default);

        // gate case, --net ignored
        let gate = all_cases().case.iter().find(|case| case.role == Role::Gate).unwrap();
        let (gate_geometry, _) = case_geometry(gate).unwrap();
        let by_case = |net: NetPath, segments: usize| {
            let request = Request { victim: None, aggressor: None, len: None, case: Some(gate.name.clone()), net, segments, ..request("500u") };
            run_name(&gate_geometry, &request, settings).unwrap()
        };
        assert_eq!(by_case(NetPath::Table, 20), format!("{}-tt", gate.name));
        assert_eq!(by_case(NetPath::Field, 20), format!("{}-tt", gate.name));
        assert_eq!(by_case(NetPath::Table, 1), format!("{}-tt-seg1", gate.name));
    }

    #[test]
    fn a_width_finer_than_the_folder_name_fails() {
        let settings = &all_cases().bench;
        for (request, what) in [
            (Request { width: Some(0.14040004), ..request("500u") }, "--width 0.14040004 um"),
            (Request { space: Some(0.19960004), ..request("500u") }, "--space 0.19960004 um"),
            (request("1.0000004u"), "--len 1.0000004 um"),
        ] {
            let (geometry, _) = requested(&request, all_cases()).unwrap();
            let error = run_name(&geometry, &request, settings).unwrap_err();
            assert!(error.0.starts_with(what) && error.0.contains("holds it to 0.000001"), "{error}");
        }

        // widths 0.1 nm apart, each its own folder
        let names: Vec<String> = [0.1401, 0.1404, 0.140401]
            .into_iter()
            .map(|width| {
                let request = Request { width: Some(width), ..request("500u") };
                let (geometry, _) = requested(&request, all_cases()).unwrap();
                run_name(&geometry, &request, settings).unwrap()
            })
            .collect();
        assert_eq!(names[0], "sky130A-inv_2-buf_8-met1-w0p1401-s0p196-500u-tt");
        assert!(names[0] != names[1] && names[1] != names[2], "{names:?}");
        for request in [Request { width: Some(0.145), ..request("500u") }, request("500.001u")] {
            let (geometry, _) = requested(&request, all_cases()).unwrap();
            assert!(run_name(&geometry, &request, settings).is_ok());
        }
    }

    #[test]
    fn decks_refuse_options_that_would_change_them() {
        let table = cells::load().unwrap();
        let decks = scratch("decks-options");
        let plain = || Request { victim: None, aggressor: None, len: None, decks: Some(decks.clone()), ..request("500u") };
        for (request, said) in [
            (Request { segments: 1, ..plain() }, "--segments 1 would put other decks"),
            (Request { net: NetPath::Field, ..plain() }, "--net field would put other decks"),
            (Request { corner: "ss".into(), ..plain() }, "--corner ss is not taken"),
            (Request { len: Some("500u".into()), layer: Some("met2".into()), ..plain() }, "it takes no --len, --layer"),
        ] {
            let error = run_with(&request, all_cases(), &table).unwrap_err();
            assert!(error.0.contains(said), "{error}");
            assert!(!decks.exists());
        }
    }

    #[test]
    fn latest_time_in_either_order_and_nan_fails() {
        assert_eq!(latest(&[1e-9, 2e-9]).unwrap(), 2e-9);
        assert_eq!(latest(&[2e-9, 1e-9]).unwrap(), 2e-9);
        assert!(latest(&[f64::NAN, 1e-9]).is_err());
        assert!(latest(&[1e-9, f64::NAN]).is_err());
        assert!(latest(&[]).is_err());
    }

    #[test]
    fn wrong_kit_and_length_fail() {
        assert!(kit_of("nokit_inv_2").is_err());
        let cases = cases::load_default().unwrap();
        let (found, _) = requested(&request("500u"), &cases).unwrap();
        assert!((found.length_m - 500e-6).abs() < 1e-15);
        assert!(requested(&request("500"), &cases).is_err());
    }

    #[test]
    fn command_line_width_and_space_at_the_lef_minimum() {
        // LEF minimum, 0.14 um both
        let cases = cases::load_default().unwrap();
        let stack = crate::kit::load("sky130A").unwrap();
        let conductor = stack.conductor("met1").unwrap();
        let (width, space) = (conductor.min_width.value, conductor.min_spacing.value);
        assert!(requested(&Request { width: Some(width), space: Some(space), ..request("500u") }, &cases).is_ok());
        assert!(requested(&Request { width: Some(width * (1.0 - 1e-6)), ..request("500u") }, &cases).is_err());
        assert!(requested(&Request { space: Some(space * (1.0 - 1e-6)), ..request("500u") }, &cases).is_err());
    }

    #[test]
    fn command_line_width_and_space_faults_are_named() {
        let cases = cases::load_default().unwrap();
        let fault = |width: f64, space: f64| requested(&Request { width: Some(width), space: Some(space), ..request("500u") }, &cases).unwrap_err().0;
        for (option, at) in [("width", 0), ("space", 1)] {
            let pair = |value: f64| if at == 0 { (value, 0.14) } else { (0.14, value) };
            let (width, space) = pair(f64::NAN);
            assert_eq!(fault(width, space), format!("--{option} NaN is not a number"));
            let (width, space) = pair(f64::INFINITY);
            assert_eq!(fault(width, space), format!("--{option} inf um is not finite"));
            let (width, space) = pair(0.0);
            assert_eq!(fault(width, space), format!("--{option} 0 um must be positive"));
            let (width, space) = pair(-0.14);
            assert_eq!(fault(width, space), format!("--{option} -0.14 um must be positive"));
            let (width, space) = pair(0.1);
            assert_eq!(fault(width, space), format!("--{option} 0.1 um is under the met1 minimum of 0.14 um"));
            let (width, space) = pair(1e6);
            let other = if at == 0 { "space" } else { "width" };
            assert_eq!(fault(width, space), format!("--{option} 1e6 um is past the largest the met1 section can hold at --{other} 0.14 um, 124.85 um"));
        }
    }

    #[test]
    fn case_width_and_space_at_least_one_minimum() {
        let text = std::fs::read_to_string(crate::paths::in_root("benches/cases.toml").unwrap()).unwrap();
        let minimum = "width = 1.0\nspace = 1.0";
        assert!(text.contains(minimum));
        assert!(cases::parse(&text, "cases.toml").is_ok());
        for under in ["width = 0.999\nspace = 1.0", "width = 1.0\nspace = 0.999"] {
            assert!(cases::parse(&text.replacen(minimum, under, 1), "cases.toml").is_err(), "{under}");
        }
    }

    // MODEL PATH

    #[test]
    fn gate_decks_hold_both_lines_and_a_reported_case_one() {
        let folder = scratch("both-lines");
        let prepared = gate_case(20, &folder);
        let paths: Vec<NetPath> = prepared.record.line.iter().map(|line| line.path).collect();
        assert_eq!(paths, [NetPath::Field, NetPath::Table]);
        assert_eq!(record::read(&folder).unwrap(), prepared.record);
        for deck in ["glitch.sp", "delay.sp"] {
            let text = std::fs::read_to_string(folder.join(deck)).unwrap();
            for line in [".subckt coupled_line_field ", ".subckt coupled_line_table ", " coupled_line_field\n", " coupled_line_table\n"] {
                assert!(text.contains(line), "{deck}: {line}");
            }
        }
        let glitch = std::fs::read_to_string(folder.join("glitch.sp")).unwrap();
        assert!(glitch.contains("meas tran table_high_max MAX") && glitch.contains("meas tran low_up1 WHEN"));
        assert!(!glitch.contains("table_low_up1"));
        let delay = std::fs::read_to_string(folder.join("delay.sp")).unwrap();
        assert!(delay.contains("meas tran table_fall_opp_delay TRIG") && delay.contains("meas tran fall_quiet_vslew TRIG"));
        assert!(!delay.contains("table_fall_quiet_vslew") && !delay.contains("fall_opp_vslew"));
        remove(&folder);

        let cases = cases::load_default().unwrap();
        let reported = cases.case.iter().find(|case| case.role == Role::Reported).unwrap();
        let (geometry, stack) = case_geometry(reported).unwrap();
        for path in [NetPath::Table, NetPath::Field] {
            let prepared = build::prepare(&geometry, &stack, &cases.bench, 20, path).unwrap();
            assert_eq!(prepared.record.line.len(), 1);
            assert_eq!((prepared.record.line[0].path, prepared.record.line[0].prefix.as_str()), (path, ""));
        }
    }

    #[test]
    fn the_table_line_of_the_decks_is_the_spef_read_back() {
        let folder = scratch("spef-line");
        let prepared = gate_case(20, &folder);
        let design = crate::net::design::Design::bench(&prepared.geometry.victim, &prepared.geometry.aggressor, &cells::load().unwrap()).unwrap();
        assert_eq!(std::fs::read_to_string(folder.join(build::VERILOG)).unwrap(), design.verilog());
        let read = crate::net::spef::read(folder.join(build::SPEF)).unwrap();
        let from_file = crate::net::spef::coupled_line(&read, &design, prepared.geometry.length_m).unwrap();
        let table_line = prepared.lines.iter().find(|built| built.path == NetPath::Table).unwrap();
        let field_line = prepared.lines.iter().find(|built| built.path == NetPath::Field).unwrap();
        assert_eq!(table_line.net, from_file);
        assert_ne!(field_line.net, from_file);
        for deck in ["glitch.sp", "delay.sp"] {
            let text = std::fs::read_to_string(folder.join(deck)).unwrap();
            assert!(text.contains(&deck::line_subcircuit(&from_file, "coupled_line_table").unwrap()), "{deck}");
            assert!(text.contains(&deck::line_subcircuit(&field_line.net, "coupled_line_field").unwrap()), "{deck}");
        }
        remove(&folder);
    }

    #[test]
    fn window_ignores_the_table_built_line() {
        // 1000 times heavier table line
        let folder = scratch("window-clean");
        let clean = gate_case(20, &folder);
        remove(&folder);
        let mut faulted = gate_prepared(20);
        let table_line = faulted.lines.iter_mut().find(|built| built.path == NetPath::Table).unwrap();
        let heavy = PerMetre { ground: 1000.0 * table_line.per_metre.ground, coupling: 1000.0 * table_line.per_metre.coupling, ..table_line.per_metre };
        table_line.net = line::coupled_line(heavy, faulted.geometry.length_m, 20).unwrap();
        if let Some(values) = faulted.record.table.as_mut() {
            values.c_self *= 1000.0;
            values.c_couple *= 1000.0;
        }
        let bench = bench(&faulted.geometry);
        write_case(&mut faulted, &bench, &folder).unwrap();
        assert_eq!(faulted.record.stop, clean.record.stop);
        remove(&folder);
    }

    fn run_length(len: &str) -> Vec<(String, Figure)> {
        let cases = cases::load_default().unwrap();
        let (geometry, stack) = requested(&request(len), &cases).unwrap();
        let mut prepared = build::prepare(&geometry, &stack, &cases.bench, 20, NetPath::Table).unwrap();
        let folder = scratch(&format!("length{len}"));
        let figures = run_case(&mut prepared, &bench(&geometry), &folder).unwrap();
        assert!(folder.join("results.csv").exists());
        remove(&folder);
        figures
    }

    fn judged(figures: &[(String, Figure)], name: &str) -> bool {
        figures.iter().find(|(_, f)| f.name == name).unwrap().1.number().is_some()
    }

    #[test]
    fn shortest_wire_runs_with_delay_ratios_not_judged() {
        let figures = run_length("1u");
        for name in ["delay_ratio_rise", "dd_ratio_same_rise", "dd_ratio_opp_fall"] {
            assert!(!judged(&figures, name), "{name}");
        }
    }

    #[test]
    fn ten_micrometre_wire_runs() {
        let figures = run_length("10u");
        assert!(judged(&figures, "peak_ratio_low"));
        assert!(!judged(&figures, "width_ratio_low"));
    }

    #[test]
    fn fifty_micrometre_wire_runs() {
        let figures = run_length("50u");
        assert!(judged(&figures, "width_ratio_low"));
    }

    #[test]
    fn longest_wire_runs() {
        let figures = run_length("10m");
        assert!(judged(&figures, "dd_ratio_opp_rise"));
    }

    // WRONG SIDE LEVEL

    // cell instances with other pins
    fn replace_instances(deck: &str, cell: &str, ports: &[String], right: &CellPins, wrong: &CellPins, power: &Power) -> (String, usize) {
        let input = ports.iter().position(|port| port == &right.input).unwrap();
        let output = ports.iter().position(|port| port == &right.output).unwrap();
        let mut count = 0;
        let lines: Vec<String> = deck
            .lines()
            .map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                if words.len() != ports.len() + 2 || words[words.len() - 1] != cell {
                    return line.to_string();
                }
                let (name, nodes) = (words[0], &words[1..=ports.len()]);
                assert_eq!(cells::instance(name, cell, ports, right, power, nodes[input], nodes[output]).unwrap(), line);
                count += 1;
                cells::instance(name, cell, ports, wrong, power, nodes[input], nodes[output]).unwrap()
            })
            .collect();
        (lines.join("\n") + "\n", count)
    }

    #[test]
    fn a21oi_with_b1_held_high_fails_on_the_quiet_level() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let all = cases::load_default().unwrap();
        let case = all.case.iter().find(|case| case.victim == cell && case.role == Role::Gate).unwrap();
        let (mut geometry, stack) = case_geometry(case).unwrap();
        geometry.length_m = 100e-6;
        let mut prepared = crate::net::build::prepare(&geometry, &stack, &all.bench, 20, crate::net::record::NetPath::Table).unwrap();
        let folder = std::env::temp_dir().join(format!("udcap-cells-side-{}", std::process::id()));
        let bench = Bench::new(&geometry, &all, "tt", &cells::load().unwrap()).unwrap();
        write_case(&mut prepared, &bench, &folder).unwrap();

        let table = cells::load().unwrap();
        let config = crate::kit::config("sky130A").unwrap();
        let (_, ports) = ngspice::cell_subcircuits(&config.spice_cells, &[cell]).unwrap();
        let right = &table.cell[cell];
        let mut wrong = right.clone();
        wrong.side.insert("B1".into(), Tie::High);
        let deck = crate::files::read(folder.join("glitch.sp")).unwrap();
        let (held_high, count) = replace_instances(&deck, cell, &ports[cell], right, &wrong, &table.power["sky130A"]);
        assert!(count >= 6, "{count} instances of {cell}");

        // right deck, then B1 high
        for (text, name) in [(deck, "right.sp"), (held_high, "wrong.sp")] {
            crate::files::write(folder.join(name), text).unwrap();
            let log = ngspice::run(&ngspice::Run { folder: folder.clone(), deck: name.into(), environment: Vec::new() });
            assert!(log.is_ok(), "{log:?}");
            let net = crate::net::record::read(&folder).unwrap();
            let printed = ngspice::read_log(&folder.join(name.replace(".sp", ".log"))).unwrap();
            let judged = hand::evaluate("glitch", &printed, &net);
            if name == "right.sp" {
                assert!(judged.is_ok(), "{judged:?}");
            } else {
                let error = judged.unwrap_err();
                eprintln!("B1 held high: {error}");
                assert!(error.0.starts_with("victim high sits at") && error.0.contains("not at its"), "{error}");
            }
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
