use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use udcap::liberty::model::Library;

const SAMPLE: &str = "libs/sky130A/udcap_bench_sky130A_tt.lib";
const BUILT: &str = "build/lib/sky130A"; // CORNER/udcap_bench_sky130A_CORNER.lib
const MODELS: &str = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v";

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = project().join("target/test-scratch/yosys-map").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// YOSYS

// A yosys that can't start or dies on a signal panics here, so that no test that expects yosys to
// fail can pass on it.
fn yosys(script: &str, environment: &[(&str, &Path)], folder: &Path) -> (bool, String) {
    let output = Command::new("yosys")
        .arg("-c")
        .arg(project().join("tests/cases/map").join(script))
        .envs(environment.iter().map(|(name, path)| (*name, path.as_os_str())))
        .current_dir(folder)
        .output()
        .unwrap_or_else(|error| panic!("yosys must be on the path: {error}"));
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    if output.status.code().is_none() {
        panic!("yosys -c {script} ended on a signal ({}):\n{log}", output.status);
    }
    (output.status.success(), log)
}

fn complaints(log: &str) -> Vec<&str> {
    log.lines().filter(|line| line.contains("Warning") || line.contains("ERROR")).collect()
}

fn map(liberty: &Path, folder: &Path) -> (bool, String, PathBuf) {
    let netlist = folder.join("compare4.mapped.v");
    let (success, log) = yosys("map.tcl", &[("LIBERTY", liberty), ("NETLIST", &netlist)], folder);
    std::fs::write(folder.join("map.log"), &log).unwrap();
    (success, log, netlist)
}

fn prove(netlist: &Path, folder: &Path) -> (bool, String) {
    let kits = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits folder");
    let models = Path::new(&kits).join(MODELS);
    assert!(models.is_file(), "the kit's cell models are missing: {}", models.display());
    let (success, log) = yosys("prove.tcl", &[("NETLIST", netlist)], folder);
    std::fs::write(folder.join("prove.log"), &log).unwrap();
    (success, log)
}

fn proved(log: &str) -> bool {
    log.contains("SAT proof finished - no model found: SUCCESS!") && complaints(log).is_empty()
}

fn disproved(log: &str) -> bool {
    log.contains("SAT proof finished - model found: FAIL!") && log.contains("ERROR: Called with -verify and proof did fail!")
}

// REPORT AND NETLIST

fn chip_area(log: &str) -> Result<f64, String> {
    let line = log.lines().find(|line| line.trim_start().starts_with("Chip area for module")).ok_or("no chip area in the stat report")?;
    let value = line.rsplit(':').next().unwrap().trim();
    value.parse().map_err(|_| format!("chip area not a number: {line}"))
}

// per-cell rows of the stat report, "count area name"
fn stat_counts(log: &str) -> Result<BTreeMap<String, usize>, String> {
    let report = log.rsplit("Printing statistics.").next().unwrap();
    let table = report.split("Chip area for module").next().unwrap();
    let mut counts = BTreeMap::new();
    for line in table.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [count, area, name] = words[..]
            && (name.starts_with("sky130_") || name.starts_with('$'))
        {
            area.parse::<f64>().map_err(|_| format!("stat row with no area: {line}"))?;
            counts.insert(name.to_string(), count.parse().map_err(|_| format!("stat row with no count: {line}"))?);
        }
    }
    if counts.is_empty() {
        return Err("no cell rows in the stat report".into());
    }
    Ok(counts)
}

// Every instance must be a library cell, and every assign a bare connection. write_verilog runs with
// -noexpr, so a Yosys internal cell left unmapped appears as an instance of $_AND_ and the like.
fn netlist_counts(text: &str, library: &Library) -> Result<BTreeMap<String, usize>, String> {
    let mut counts = BTreeMap::new();
    for line in text.lines().map(str::trim) {
        if let Some(assign) = line.strip_prefix("assign ") {
            if assign.contains(['&', '|', '^', '~', '?', '+', '-', '!']) {
                return Err(format!("logic left in an assign: {line}"));
            }
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [kind, _, "("] = words[..] {
            if !library.cells.iter().any(|cell| cell.name == kind) {
                return Err(format!("{kind} is not a cell of {}", library.name));
            }
            *counts.entry(kind.to_string()).or_insert(0) += 1;
        }
    }
    if counts.is_empty() {
        return Err("no cell instances in the netlist".into());
    }
    Ok(counts)
}

fn library(path: &Path) -> Library {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    udcap::liberty::read::read(&path.display().to_string(), &text).unwrap()
}

// Liberty areas times the netlist's own counts
fn summed_area(counts: &BTreeMap<String, usize>, library: &Library) -> f64 {
    counts.iter().map(|(name, count)| *count as f64 * library.cells.iter().find(|cell| &cell.name == name).unwrap().area_um2).sum()
}

// NETLIST EDITS

// the first instance of KIND, from its type to its closing ");"
fn first_instance(text: &str, kind: &str) -> std::ops::Range<usize> {
    let start = text.find(&format!("  {kind} ")).unwrap_or_else(|| panic!("no {kind} in the netlist"));
    let end = start + text[start..].find(");").unwrap() + 2;
    start..end
}

fn swap_pins(text: &str, kind: &str, first: &str, second: &str) -> String {
    let range = first_instance(text, kind);
    let instance = &text[range.clone()];
    let net = |pin: &str| {
        let open = format!(".{pin}(");
        let start = instance.find(&open).unwrap_or_else(|| panic!("no pin {pin} on {kind}")) + open.len();
        instance[start..start + instance[start..].find(')').unwrap()].to_string()
    };
    let (first_net, second_net) = (net(first), net(second));
    let swapped = instance
        .replace(&format!(".{first}({first_net})"), ".FIRST")
        .replace(&format!(".{second}({second_net})"), &format!(".{second}({first_net})"))
        .replace(".FIRST", &format!(".{first}({second_net})"));
    format!("{}{swapped}{}", &text[..range.start], &text[range.end..])
}

fn replace_cell(text: &str, kind: &str, by: &str) -> String {
    let range = first_instance(text, kind);
    let instance = text[range.clone()].replacen(kind, by, 1);
    format!("{}{instance}{}", &text[..range.start], &text[range.end..])
}

fn without_cell(text: &str, name: &str) -> String {
    let start = text.find(&format!("  cell (\"{name}\")")).unwrap();
    let end = text[start + 1..].find("\n  cell (").map(|offset| start + 2 + offset).unwrap_or_else(|| text.rfind("\n}").unwrap() + 1);
    format!("{}{}", &text[..start], &text[end..])
}

// MAPPING AND PROOF

fn map_and_prove(liberty: &Path, folder: &Path) {
    let library = library(liberty);
    assert_eq!(library.cells.len(), 5, "{}", liberty.display());

    let (success, log, netlist) = map(liberty, folder);
    assert!(success, "yosys failed to map onto {}:\n{log}", liberty.display());
    assert!(complaints(&log).is_empty(), "{:#?}", complaints(&log));

    let text = std::fs::read_to_string(&netlist).unwrap();
    let counts = netlist_counts(&text, &library).unwrap();
    assert_eq!(stat_counts(&log).unwrap(), counts, "stat and the netlist disagree");
    let area = chip_area(&log).unwrap();
    let summed = summed_area(&counts, &library);
    eprintln!("{}: cells {counts:?}, chip area {area:.6} um2, Liberty sum {summed:.6} um2", liberty.display());
    assert!(area > 0.0);

    // stat prints six decimals
    assert!((area - summed).abs() < 1e-5, "chip area {area} against {summed} from the Liberty");

    let (success, log) = prove(&netlist, folder);
    assert!(success && proved(&log), "the mapped netlist is not proved equal to the RTL:\n{log}");
}

fn mapped_sample(folder: &Path) -> String {
    let (success, log, netlist) = map(&project().join(SAMPLE), folder);
    assert!(success, "{log}");
    std::fs::read_to_string(netlist).unwrap()
}

fn edited_proof(name: &str, edit: impl Fn(&str) -> String) -> (bool, String) {
    let folder = scratch(name);
    let text = mapped_sample(&folder);
    let edited = edit(&text);
    assert_ne!(edited, text);
    let netlist = folder.join("compare4.edited.v");
    std::fs::write(&netlist, edited).unwrap();
    prove(&netlist, &folder)
}

#[test]
fn committed_sample_maps_onto_its_cells_and_proves_equal() {
    map_and_prove(&project().join(SAMPLE), &scratch("sample"));
}

// The libraries are built after the tests, so .ci/run runs these on their own after `udcap lib`.
fn built_library_of(corner: &str) {
    let built = project().join(BUILT).join(corner).join(format!("udcap_bench_sky130A_{corner}.lib"));
    assert!(built.is_file(), "{} is missing; `udcap lib --kit sky130A --corner {corner}` writes it", built.display());
    map_and_prove(&built, &scratch(&format!("built-{corner}")));
}

#[test]
#[ignore = "needs build/lib/sky130A/tt from `udcap lib --kit sky130A --corner tt`; .ci/run runs it with --ignored after that"]
fn built_tt_library_maps_onto_its_cells_and_proves_equal() {
    built_library_of("tt");
}

#[test]
#[ignore = "needs build/lib/sky130A/ss from `udcap lib --kit sky130A --corner ss`; .ci/run runs it with --ignored after that"]
fn built_ss_library_maps_onto_its_cells_and_proves_equal() {
    built_library_of("ss");
}

#[test]
#[ignore = "needs build/lib/sky130A/ff from `udcap lib --kit sky130A --corner ff`; .ci/run runs it with --ignored after that"]
fn built_ff_library_maps_onto_its_cells_and_proves_equal() {
    built_library_of("ff");
}

#[test]
fn a21oi_with_a1_and_b1_swapped_fails_the_proof() {
    let (success, log) = edited_proof("a21oi-swapped", |text| swap_pins(text, "sky130_fd_sc_hd__a21oi_1", "A1", "B1"));
    assert!(!success && disproved(&log), "{log}");
}

#[test]
fn nand2_replaced_by_nor2_fails_the_proof() {
    let (success, log) = edited_proof("nor2", |text| replace_cell(text, "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"));
    assert!(!success && disproved(&log), "{log}");
}

// A and B of nand2 commute, so this edit must still prove.
#[test]
fn nand2_with_its_inputs_swapped_still_proves() {
    let (success, log) = edited_proof("nand2-swapped", |text| swap_pins(text, "sky130_fd_sc_hd__nand2_1", "A", "B"));
    assert!(success && proved(&log), "{log}");
}

#[test]
fn missing_netlist_fails_the_proof() {
    let folder = scratch("no-netlist");
    let (success, log) = prove(&folder.join("absent.v"), &folder);
    assert!(!success && log.contains("ERROR: File") && !proved(&log), "{log}");
}

// BAD LIBRARIES

// Without nand2_1 ABC has no two-input gate and stops.
#[test]
fn library_of_the_four_bench_cells_fails_to_map() {
    let folder = scratch("four-cells");
    let text = std::fs::read_to_string(project().join(SAMPLE)).unwrap();
    let four = folder.join("four.lib");
    std::fs::write(&four, without_cell(&text, "sky130_fd_sc_hd__nand2_1")).unwrap();
    assert_eq!(library(&four).cells.len(), 4);
    let (success, log, _) = map(&four, &folder);
    assert!(!success && log.contains("ERROR: ABC failed"), "{log}");
}

#[test]
fn truncated_library_fails_to_map() {
    let folder = scratch("truncated");
    let text = std::fs::read_to_string(project().join(SAMPLE)).unwrap();
    let truncated = folder.join("truncated.lib");
    std::fs::write(&truncated, &text[..text.len() / 2]).unwrap();
    let (success, log, _) = map(&truncated, &folder);
    assert!(!success && log.contains("ERROR: Syntax error in liberty file"), "{log}");
}

#[test]
fn missing_library_fails_to_map() {
    let folder = scratch("absent");
    let (success, log, _) = map(&folder.join("absent.lib"), &folder);
    assert!(!success && log.contains("not found"), "{log}");
}

// REPORT READERS

#[test]
fn chip_area_line_missing_or_garbled_is_refused() {
    assert_eq!(chip_area("   Chip area for module '\\compare4': 277.766400\n").unwrap(), 277.7664);
    assert!(chip_area("=== compare4 ===\n").is_err());
    assert!(chip_area("   Chip area for module '\\compare4': n/a\n").is_err());
}

#[test]
fn stat_rows_and_netlist_are_read_strictly() {
    let rows = "Printing statistics.\n       74  282.771 cells\n        4   20.019   sky130_fd_sc_hd__a21oi_1\n   Chip area for module '\\x': 20.019\n";
    assert_eq!(stat_counts(rows).unwrap()["sky130_fd_sc_hd__a21oi_1"], 4);
    assert!(stat_counts("Printing statistics.\n   Chip area for module '\\x': 0\n").is_err());
    assert!(stat_counts("Printing statistics.\n        4   n/a   sky130_fd_sc_hd__a21oi_1\n").is_err());

    let library = library(&project().join(SAMPLE));
    let good = "  sky130_fd_sc_hd__inv_2 _1_ (\n    .A(a),\n    .Y(y)\n  );\n  assign z = y;\n";
    assert_eq!(netlist_counts(good, &library).unwrap()["sky130_fd_sc_hd__inv_2"], 1);
    assert!(netlist_counts("  \\$_AND_ _1_ (\n", &library).unwrap_err().contains("$_AND_"));
    assert!(netlist_counts("  sky130_fd_sc_hd__nor2_1 _1_ (\n", &library).is_err());
    assert!(netlist_counts("  assign y = a & b;\n", &library).is_err());
    assert!(netlist_counts("", &library).is_err());
}

#[test]
fn liberty_sum_catches_a_doubled_count() {
    let library = library(&project().join(SAMPLE));
    let counts = BTreeMap::from([("sky130_fd_sc_hd__nand2_1".to_string(), 2), ("sky130_fd_sc_hd__a21oi_1".to_string(), 1)]);

    // hand sum from the sample's own area lines, 3.7536 and 5.0048 um2
    assert!((summed_area(&counts, &library) - (2.0 * 3.7536 + 5.0048)).abs() < 1e-9);
    let doubled = BTreeMap::from([("sky130_fd_sc_hd__nand2_1".to_string(), 4), ("sky130_fd_sc_hd__a21oi_1".to_string(), 2)]);
    assert!((summed_area(&doubled, &library) - 12.512).abs() > 1e-5);
}
