use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use udcap::spice::template::render;
use udcap::liberty::decks::{self, Setup, number};
use udcap::liberty::measure::{self, ArcState};
use udcap::liberty::model::{Direction, Library, Sense};
use udcap::liberty::write::pin_limits;

const SAMPLE: &str = "libs/sky130A/udcap_bench_sky130A_tt.lib";
const END: &str = "udcap liberty_use: end of report"; // last line of both scripts

// design-rule cases, as shares of each pin's own limit
const PAST: f64 = 1.001;
const INSIDE: f64 = 0.999;

/// OpenSTA takes a slack within 1e-15 of zero in SI units as zero, so a load less than 1 fF past
/// its max_capacitance is not flagged. The past case adds at least this much.
const LOAD_STEP: f64 = 2e-15;

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    project().join("tests/cases/liberty_use").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = project().join("target/test-scratch/liberty-use").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// UDCAP_USE_LIBERTY, from the project root when relative, or the committed sample
fn liberty() -> PathBuf {
    let named = std::env::var("UDCAP_USE_LIBERTY").ok().filter(|value| !value.is_empty()).unwrap_or_else(|| SAMPLE.to_string());
    let path = project().join(named);
    assert!(path.is_file(), "{}: no such library", path.display());
    path
}

fn read_library(path: &Path) -> Library {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    udcap::liberty::read::read(&path.display().to_string(), &text).unwrap_or_else(|error| panic!("{error}"))
}

fn sta(folder: &Path, script: &str, inputs: &[(&str, &Path)]) -> (PathBuf, String) {
    let library = liberty();
    let mut named = vec![("UDCAP_LIBERTY", library.as_path())];
    named.extend_from_slice(inputs);
    udcap::sta::run_script(folder, &case(script), &named, &library.display().to_string()).unwrap_or_else(|error| panic!("{error}"))
}

// OPENSTA OUTPUT

#[derive(Debug, Clone, Copy, PartialEq)]
struct Power {
    internal: f64, // W
    switching: f64,
    leakage: f64,
    total: f64,
}

#[derive(Debug, Clone, PartialEq)]
struct Violation {
    pin: String,
    limit: f64, // ns or pF, as the script sets
    value: f64,
}

struct Lines<'a> {
    lines: Vec<(usize, &'a str)>,
    at: usize,
}

impl<'a> Lines<'a> {
    // blank lines dropped; a Warning, Error or Critical line anywhere fails
    fn new(text: &'a str) -> Result<Lines<'a>, String> {
        let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim_end())).filter(|(_, line)| !line.is_empty()).collect();
        if let Some((at, line)) = lines.iter().find(|(_, line)| udcap::sta::is_complaint(line)) {
            return Err(format!("line {at}: OpenSTA: {}", line.trim()));
        }
        Ok(Lines { lines, at: 0 })
    }

    fn peek(&self) -> Option<&'a str> {
        self.lines.get(self.at).map(|(_, line)| *line)
    }

    fn next(&mut self, expecting: &str) -> Result<(usize, &'a str), String> {
        let found = self.lines.get(self.at).copied().ok_or_else(|| format!("the output ends where {expecting} was expected"))?;
        self.at += 1;
        Ok(found)
    }

    fn words(&mut self, expected: &[&str], expecting: &str) -> Result<(), String> {
        let (at, line) = self.next(expecting)?;
        if line.split_whitespace().collect::<Vec<_>>() != expected {
            return Err(format!("line {at}: unparsed '{line}' where {expecting} was expected"));
        }
        Ok(())
    }

    fn rule(&mut self, expecting: &str) -> Result<(), String> {
        let (at, line) = self.next(expecting)?;
        if !line.chars().all(|c| c == '-') {
            return Err(format!("line {at}: unparsed '{line}' where {expecting} was expected"));
        }
        Ok(())
    }

    fn end(&mut self) -> Result<(), String> {
        let (at, line) = self.next("the end line")?;
        if line != END {
            return Err(format!("line {at}: unparsed '{line}' where the end line was expected"));
        }
        match self.lines.get(self.at) {
            Some((at, line)) => Err(format!("line {at}: unparsed '{line}' after the end line")),
            None => Ok(()),
        }
    }
}

fn finite(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|value| value.is_finite())
}

fn share(word: &str) -> Option<f64> {
    word.strip_suffix('%').and_then(finite)
}

/// report_power's Total row. Every line must parse and the end line must come last.
fn total_power(text: &str) -> Result<Power, String> {
    let mut lines = Lines::new(text)?;
    lines.words(&["Group", "Internal", "Switching", "Leakage", "Total"], "report_power's heading")?;
    lines.words(&["Power", "Power", "Power", "Power", "(Watts)"], "report_power's second heading")?;
    lines.rule("a rule under the heading")?;

    // group rows, then the Total row under a rule
    let row = |at: usize, line: &str| -> Result<(String, Power), String> {
        let words: Vec<&str> = line.split_whitespace().collect();
        let values: Vec<f64> = words.iter().skip(1).take(4).filter_map(|word| finite(word)).collect();
        if words.len() != 6 || values.len() != 4 || share(words[5]).is_none() {
            return Err(format!("line {at}: unparsed '{line}' where a row of four powers and a share was expected"));
        }
        Ok((words[0].to_string(), Power { internal: values[0], switching: values[1], leakage: values[2], total: values[3] }))
    };
    let mut groups = 0;
    loop {
        let (at, line) = lines.next("a group row or the rule above Total")?;
        if line.chars().all(|c| c == '-') {
            break;
        }
        row(at, line)?;
        groups += 1;
    }
    if groups == 0 {
        return Err("report_power lists no group".to_string());
    }
    let (at, line) = lines.next("the Total row")?;
    let (name, total) = row(at, line)?;
    if name != "Total" {
        return Err(format!("line {at}: unparsed '{line}' where the Total row was expected"));
    }
    let (at, line) = lines.next("the shares under Total")?;
    let shares: Vec<&str> = line.split_whitespace().collect();
    if shares.len() != 3 || shares.iter().any(|word| share(word).is_none()) {
        return Err(format!("line {at}: unparsed '{line}' where three shares were expected"));
    }
    lines.end()?;

    // three digits a column
    let sum = total.internal + total.switching + total.leakage;
    if !((sum - total.total).abs() <= 0.015 * total.total.abs()) {
        return Err(format!("the Total row's parts add up to {sum:e} W, not its total {:e} W", total.total));
    }
    Ok(total)
}

/// Violations of report_check_types -violators by check ("max slew", "max capacitance").
fn violations(text: &str) -> Result<BTreeMap<String, Vec<Violation>>, String> {
    let mut lines = Lines::new(text)?;
    let mut found: BTreeMap<String, Vec<Violation>> = BTreeMap::new();
    while let Some(title) = lines.peek().filter(|line| *line != END) {
        let (at, _) = lines.next("a check")?;
        let column = match title {
            "max slew" => "Slew",
            "max capacitance" => "Cap",
            _ => return Err(format!("line {at}: unparsed '{title}' where a check's title was expected")),
        };
        if found.contains_key(title) {
            return Err(format!("line {at}: {title} comes twice"));
        }
        lines.words(&["Pin", "Limit", column, "Slack"], &format!("the {title} heading"))?;
        lines.rule(&format!("a rule under the {title} heading"))?;
        let mut rows = Vec::new();
        while let Some(line) = lines.peek().filter(|line| !["max slew", "max capacitance", END].contains(line)) {
            let (at, _) = lines.next("a violation")?;
            let words: Vec<&str> = line.split_whitespace().collect();
            let numbers: Vec<f64> = words.iter().skip(1).take(3).filter_map(|word| finite(word)).collect();
            if words.len() != 5 || numbers.len() != 3 || words[4] != "(VIOLATED)" || !(numbers[2] < 0.0) {
                return Err(format!("line {at}: unparsed '{line}' where a violation was expected"));
            }
            rows.push(Violation { pin: words[0].to_string(), limit: numbers[0], value: numbers[1] });
        }
        if rows.is_empty() {
            return Err(format!("line {at}: {title} lists no pin"));
        }
        found.insert(title.to_string(), rows);
    }
    lines.end()?;
    Ok(found)
}

const POWER_REPORT: &str = "Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Combinational          9.01e-08   2.38e-07   1.88e-11   3.28e-07 100.0%
Clock                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  9.01e-08   2.38e-07   1.88e-11   3.28e-07 100.0%
                          27.5%      72.5%       0.0%
udcap liberty_use: end of report
";

const CHECK_REPORT: &str = "max slew

Pin                                      Limit      Slew     Slack
------------------------------------------------------------------
u_buf/X                                 6.5690    6.5756   -0.0066 (VIOLATED)
u_inv/A                                 1.5000    1.5015   -0.0015 (VIOLATED)

max capacitance

Pin                                      Limit       Cap     Slack
------------------------------------------------------------------
u_buf/X                                 5.0000    5.0050   -0.0050 (VIOLATED)

udcap liberty_use: end of report
";

#[test]
fn a_power_report_gives_its_total() {
    let power = total_power(POWER_REPORT).unwrap();
    assert_eq!(power, Power { internal: 9.01e-8, switching: 2.38e-7, leakage: 1.88e-11, total: 3.28e-7 });
}

#[test]
fn a_power_report_without_its_total_fails() {
    let without = POWER_REPORT.replace("Total                  9.01e-08   2.38e-07   1.88e-11   3.28e-07 100.0%\n", "");
    assert_eq!(total_power(&without).unwrap_err(), "line 10: unparsed '                          27.5%      72.5%       0.0%' where a row of four powers and a share was expected");
    let empty_row = POWER_REPORT.replace("Total                  9.01e-08   2.38e-07   1.88e-11   3.28e-07 100.0%", "Total");
    assert!(total_power(&empty_row).unwrap_err().starts_with("line 10: unparsed 'Total'"));
    let garbled = POWER_REPORT.replace("3.28e-07 100.0%\n  ", "3.2xe-07 100.0%\n  ");
    assert!(total_power(&garbled).unwrap_err().starts_with("line 10: unparsed"));
    let other = POWER_REPORT.replace("Total                  9.01e-08   2.38e-07   1.88e-11   3.28e-07", "Total                  9.01e-08   2.38e-07   1.88e-11   6.56e-07");
    assert!(total_power(&other).unwrap_err().contains("not its total"));
    assert!(total_power(END).unwrap_err().starts_with("line 1: unparsed"));
}

#[test]
fn a_power_report_with_a_warning_or_critical_line_fails() {
    let warned = format!("Warning: two_inverters.v line 7, module sky130_fd_sc_hd__inv_2 not found.\n{POWER_REPORT}");
    assert_eq!(total_power(&warned).unwrap_err(), "line 1: OpenSTA: Warning: two_inverters.v line 7, module sky130_fd_sc_hd__inv_2 not found.");
    let critical = format!("Critical 226: InternalPower.cc line 166, unsupported table axes\n{POWER_REPORT}");
    assert!(total_power(&critical).unwrap_err().starts_with("line 1: OpenSTA: Critical 226"));
    let late = POWER_REPORT.replace(END, &format!("Error: power.tcl, 20 x\n{END}"));
    assert!(total_power(&late).unwrap_err().starts_with("line 12: OpenSTA: Error"));
}

#[test]
fn a_truncated_power_report_fails() {
    let cut = &POWER_REPORT[..POWER_REPORT.find("Total                  9.01").unwrap()];
    assert_eq!(total_power(cut).unwrap_err(), "the output ends where the Total row was expected");
    let no_end = POWER_REPORT.replace(&format!("{END}\n"), "");
    assert_eq!(total_power(&no_end).unwrap_err(), "the output ends where the end line was expected");
    assert!(total_power("").unwrap_err().starts_with("the output ends where report_power's heading"));
    let trailing = format!("{POWER_REPORT}spare\n");
    assert_eq!(total_power(&trailing).unwrap_err(), "line 13: unparsed 'spare' after the end line");
}

#[test]
fn a_check_report_gives_every_violation() {
    let found = violations(CHECK_REPORT).unwrap();
    let pins = |check: &str| found[check].iter().map(|violation| violation.pin.as_str()).collect::<Vec<_>>();
    assert_eq!(pins("max slew"), ["u_buf/X", "u_inv/A"]);
    assert_eq!(found["max capacitance"], [Violation { pin: "u_buf/X".to_string(), limit: 5.0, value: 5.005 }]);
    assert!(violations(END).unwrap().is_empty());
}

#[test]
fn a_check_report_that_is_garbled_warned_or_truncated_fails() {
    let garbled = CHECK_REPORT.replace("-0.0015 (VIOLATED)", "-0.0015");
    assert!(violations(&garbled).unwrap_err().starts_with("line 6: unparsed 'u_inv/A"), "{}", violations(&garbled).unwrap_err());
    let met = CHECK_REPORT.replace("-0.0015 (VIOLATED)", "0.0015 (VIOLATED)");
    assert!(violations(&met).unwrap_err().starts_with("line 6: unparsed"));
    let title = CHECK_REPORT.replace("max capacitance", "max fanout");
    assert!(violations(&title).unwrap_err().starts_with("line 8: unparsed 'max fanout'"));
    let warned = format!("Warning: every_cell.v line 3, port X not found.\n{CHECK_REPORT}");
    assert!(violations(&warned).unwrap_err().starts_with("line 1: OpenSTA: Warning"));
    let cut = &CHECK_REPORT[..CHECK_REPORT.find("------------------------------------------------------------------\nu_buf/X                                 5.0").unwrap()];
    assert_eq!(violations(cut).unwrap_err(), "the output ends where a rule under the max capacitance heading was expected");
    assert_eq!(violations("").unwrap_err(), "the output ends where the end line was expected");
    let empty = CHECK_REPORT.replace("u_buf/X                                 5.0000    5.0050   -0.0050 (VIOLATED)\n", "");
    assert!(violations(&empty).unwrap_err().contains("max capacitance lists no pin"));
}

// REPORT_POWER

#[test]
fn opensta_reports_the_power_of_two_inverters() {
    let folder = scratch("power");
    let (log, text) = sta(&folder, "power.tcl", &[("UDCAP_VERILOG", &case("two_inverters.v"))]);
    let power = total_power(&text).unwrap_or_else(|error| panic!("{}: {error}\n{text}", log.display()));
    eprintln!("two inv_2 in series, 100 ps in, 10 fF out: {power:?}");
    assert!(power.total.is_finite() && power.total > 0.0, "{power:?}");
    assert!(power.internal > 0.0 && power.switching > 0.0, "{power:?}");
}

// DESIGN RULES

struct Port {
    name: String,
    pin: String, // instance/pin as OpenSTA names it
    transition: Option<f64>,
    load: Option<f64>,
}

// one instance of every cell, each pin on a port of its own
fn every_cell(library: &Library) -> (String, Vec<Port>) {
    let mut ports = Vec::new();
    let mut declarations = Vec::new();
    let mut instances = Vec::new();
    for cell in &library.cells {
        let limits = pin_limits(cell).unwrap();
        let instance = format!("u_{}", cell.name);
        let mut connections = Vec::new();
        for pin in &cell.pins {
            let name = format!("{}_{}", cell.name, pin.name);
            let limit = limits[&pin.name];
            let (direction, transition, load) = match pin.direction {
                Direction::Input => ("input", Some(limit.max_transition), None),
                Direction::Output => ("output", None, limit.max_capacitance),
            };
            declarations.push(format!("  {direction} {name};"));
            connections.push(format!(".{}({name})", pin.name));
            ports.push(Port { name, pin: format!("{instance}/{}", pin.name), transition, load });
        }
        instances.push(format!("  {} {instance} ({});", cell.name, connections.join(", ")));
    }
    let names: Vec<&str> = ports.iter().map(|port| port.name.as_str()).collect();
    let verilog = format!(
        "// Written by tests/liberty_use.rs: one instance of every cell of {}.\nmodule every_cell ({});\n{}\n\n{}\nendmodule\n",
        library.name,
        names.join(", "),
        declarations.join("\n"),
        instances.join("\n")
    );
    (verilog, ports)
}

fn check_types(name: &str, library: &Library, ports: &[Port], verilog: &str, past: bool) -> BTreeMap<String, Vec<Violation>> {
    let folder = scratch(name);
    let mut constraints = vec![format!("# Written by tests/liberty_use.rs: every port {} its limit, in ns and pF", if past { "just past" } else { "just inside" })];
    for port in ports {
        if let Some(seconds) = port.transition {
            let seconds = if past { seconds * PAST } else { seconds * INSIDE };
            constraints.push(format!("set_input_transition {:.9} [get_ports {}]", seconds / 1e-9, port.name));
        }
        if let Some(farads) = port.load {
            let farads = if past { (farads * PAST).max(farads + LOAD_STEP) } else { farads * INSIDE };
            constraints.push(format!("set_load {:.9} [get_ports {}]", farads / 1e-12, port.name));
        }
    }
    let netlist = folder.join("every_cell.v");
    let sdc = folder.join("constraints.tcl");
    std::fs::write(&netlist, verilog).unwrap();
    std::fs::write(&sdc, constraints.join("\n") + "\n").unwrap();
    let (log, text) = sta(&folder, "design_rules.tcl", &[("UDCAP_VERILOG", &netlist), ("UDCAP_CONSTRAINTS", &sdc)]);
    eprintln!("{} {name}:\n{text}", library.name);
    violations(&text).unwrap_or_else(|error| panic!("{}: {error}\n{text}", log.display()))
}

#[test]
fn every_cell_past_its_limits_is_flagged_by_pin() {
    let library = read_library(&liberty());
    for cell in &library.cells {
        for (pin, limit) in pin_limits(cell).unwrap() {
            eprintln!("{} {pin}: max_transition {:.4} ns, max_capacitance {:?} pF", cell.name, limit.max_transition / 1e-9, limit.max_capacitance.map(|farads| farads / 1e-12));
        }
    }
    let (verilog, ports) = every_cell(&library);
    let found = check_types("past", &library, &ports, &verilog, true);
    let flagged = |check: &str| -> BTreeSet<String> { found.get(check).map(|rows| rows.iter().map(|row| row.pin.clone()).collect()).unwrap_or_default() };
    let slew = flagged("max slew");
    let capacitance = flagged("max capacitance");
    for port in &ports {
        if port.transition.is_some() {
            assert!(slew.contains(&port.pin), "{} is driven past its max_transition and not flagged: {slew:?}", port.pin);
        }
        if port.load.is_some() {
            assert!(capacitance.contains(&port.pin), "{} is loaded past its max_capacitance and not flagged: {capacitance:?}", port.pin);
        }
    }
    let known: BTreeSet<String> = ports.iter().map(|port| port.pin.clone()).collect();
    assert!(slew.union(&capacitance).all(|pin| known.contains(pin)), "{found:?}");
}

#[test]
fn every_cell_inside_its_limits_is_not_flagged() {
    let library = read_library(&liberty());
    let (verilog, ports) = every_cell(&library);
    assert!(ports.iter().any(|port| port.load.is_some()) && ports.iter().any(|port| port.transition.is_some()));
    let found = check_types("inside", &library, &ports, &verilog, false);
    assert!(found.is_empty(), "{found:?}");
}

// INTERNAL ENERGY

const TRANSITION: f64 = 100e-12;
const LOAD: f64 = 10e-15;
const ENERGY_BOUND: f64 = 0.05;

// inv_2's rise and fall energy at one point by a deck of its own: one instance an edge, each on its
// own supply and started from DC, the supply charge from the edge to the end, less the end state's
// leakage over that window and, on the rise, the load's C V^2
fn second_energy(setup: &Setup, cell: &decks::CellNetlist) -> [f64; 2] {
    let edge = 0.2e-9;
    let ramp = TRANSITION / 0.6; // 20-80 % of a linear ramp
    let stop = edge + 4e-9;
    let tail = stop - 1e-9;
    let instance = |edge: &str| {
        let nodes = BTreeMap::from([("A", format!("in_{edge}")), ("Y", format!("out_{edge}"))]);
        cell.instance(setup, &format!("x{edge}"), &format!("vdd_{edge}"), &nodes).unwrap()
    };
    let values = BTreeMap::from([
        ("title", format!("udcap liberty_use test {}: internal energy at {TRANSITION:e} s and {LOAD:e} F", cell.name)),
        ("temp", number(setup.temperature)),
        ("models", setup.models.clone()),
        ("netlist", cell.path.display().to_string()),
        ("vdd", number(setup.vdd)),
        ("edge", number(edge)),
        ("edge_end", number(edge + ramp)),
        ("load", number(LOAD)),
        ("rise_instance", instance("rise")),
        ("fall_instance", instance("fall")),
        ("step", number(1e-12)),
        ("stop", number(stop)),
        ("tail", number(tail)),
    ]);
    let template = std::fs::read_to_string(case("energy.sp")).unwrap();
    let deck = "inv_2_energy";
    let printed = decks::run(setup, deck, &render(&template, &values).unwrap()).unwrap();
    let value = |name: &str| decks::value(&printed, deck, name).unwrap();
    assert!(value("rise_final") > 0.99 * setup.vdd && value("fall_final") < 0.01 * setup.vdd, "{printed:?}");

    // ngspice counts a supply that delivers as negative current
    let window = stop - edge;
    let energy = |edge: &str| -setup.vdd * value(&format!("{edge}_charge")) + setup.vdd * value(&format!("{edge}_current")) * window;
    [energy("rise") - LOAD * setup.vdd * setup.vdd, energy("fall")]
}

#[test]
fn inv_2_internal_energy_matches_a_second_simulation() {
    let cell_name = "sky130_fd_sc_hd__inv_2";
    let root = udcap::paths::root().unwrap();
    let runs = root.join("target/udcap-tests").join(format!("liberty-use-energy-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&runs);
    udcap::extract::library(&root, "sky130A").unwrap();
    let setup = Setup::new("sky130A", "tt", &root, &runs, 20.0).unwrap();
    let cell = setup.cell(cell_name, "Y").unwrap();

    let states = measure::input_states(&setup, &cell, "inv_2_states").unwrap();
    let leakage = |high: bool| states.iter().find(|state| state.inputs["A"] == high).unwrap().leakage;
    let state = ArcState { input: "A".to_string(), side: BTreeMap::new(), sense: Sense::NegativeUnate, leakage: [leakage(true), leakage(false)] };
    let figures = measure::arc_points(&setup, &cell, &state, &[(TRANSITION, LOAD)], "inv_2_energy_arc").unwrap()[0];
    let [rise, fall] = second_energy(&setup, &cell);
    eprintln!(
        "inv_2 at {TRANSITION:e} s, {LOAD:e} F: rise {:e} J against {rise:e} J, fall {:e} J against {fall:e} J",
        figures.rise_energy, figures.fall_energy
    );

    // a swap must show as a miss, so rise and fall must differ by more than twice the bound
    assert!((rise / fall - 1.0).abs() > 2.0 * ENERGY_BOUND, "rise {rise:e} J and fall {fall:e} J are too close to tell apart");
    for (edge, measured, second) in [("rise", figures.rise_energy, rise), ("fall", figures.fall_energy, fall)] {
        assert!((measured / second - 1.0).abs() <= ENERGY_BOUND, "{edge}: {measured:e} J against {second:e} J");
    }
    let _ = std::fs::remove_dir_all(&runs);
}
