use std::path::{Path, PathBuf};
use std::process::Command;

use udcap::spice::edge::Edge;
use udcap::liberty::grid::interpolate;
use udcap::liberty::model::{Arc, Library};
use udcap::net::record::{self, NetRecord};
use udcap::path_cmd::{self, Sta};

// The li1 case, where the wire is a fifth of the path, so that a factor of 2 in it shows.
const WIRE_CASE: &str = "sky130A-a21oi1-buf8-li1-w1p04-s1p14";
const SAMPLE: &str = "libs/sky130A/udcap_bench_sky130A_tt.lib";
const LN_4: f64 = std::f64::consts::LN_2 * 2.0; // 20 to 80 % of a single pole, in time constants

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = project().join("target/test-scratch/timed-path").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn udcap(arguments: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_udcap")).args(arguments).current_dir(project()).env_remove("SIGNOFF_CORNER").output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn decks(folder: &Path, case: &str) -> PathBuf {
    let (success, _, stderr) = udcap(&["glitch", "--decks", folder.to_str().unwrap(), "--case", case]);
    assert!(success, "{stderr}");
    folder.join(case)
}

fn library() -> Library {
    path_cmd::library(&project().join(SAMPLE), "sky130A", "tt").unwrap()
}

fn timed(case_folder: &Path, out: &Path) -> (NetRecord, Vec<Sta>) {
    let record = record::read(case_folder).unwrap();
    let timed = path_cmd::opensta(case_folder, &record, &project().join(SAMPLE), &library(), out).unwrap();
    (record, timed)
}

// the arc of CELL from PIN, where the side inputs sit as benches/cells.toml ties them
fn arc<'a>(library: &'a Library, cell: &str, pin: &str) -> &'a Arc {
    let cell = library.cells.iter().find(|each| each.name == cell).unwrap();
    let arcs: Vec<&Arc> = cell.pins.iter().flat_map(|each| each.arcs.iter()).filter(|arc| arc.related_pin == pin).collect();
    assert_eq!(arcs.len(), 1, "one arc from {pin} of {}", cell.name);
    arcs[0]
}

struct Hand {
    driver: f64,
    wire: f64,
    receiver: f64,
}

// Liberty's driver delay into the whole net and the receiver's pin, the closed-form Elmore delay of
// the distributed line with that pin at its end, and the receiver's delay into the load at the far
// end's slew (the driver's slew widened by ln 4 Elmore delays).
fn hand_sum(record: &NetRecord, library: &Library, input: Edge) -> Hand {
    let (driver_cell, pin) = (record.victim.as_str(), if record.victim.ends_with("a21oi_1") { "A1" } else { "A" });
    let driver_arc = arc(library, driver_cell, pin);
    let receiver_arc = driver_arc;
    let slew_in = 0.6 * record.ramp;
    let length = record.length_m;
    let line_capacitance = record.table.as_ref().unwrap().c_self * length;
    let line_resistance = record.resistance * length;
    let receiver_pin = library.cells.iter().find(|cell| cell.name == driver_cell).unwrap().pins.iter().find(|each| each.name == pin).unwrap().capacitance.unwrap();
    let load = line_capacitance + receiver_pin;
    let (delay, slew, receiver_delay) = match input {
        Edge::Rise => (&driver_arc.cell_fall, &driver_arc.fall_transition, &receiver_arc.cell_rise),
        Edge::Fall => (&driver_arc.cell_rise, &driver_arc.rise_transition, &receiver_arc.cell_fall),
    };
    let driver = interpolate(delay, slew_in, load).unwrap();
    let driver_slew = interpolate(slew, slew_in, load).unwrap();
    let wire = line_resistance * (line_capacitance / 2.0 + receiver_pin);
    let far_slew = (driver_slew.powi(2) + (LN_4 * wire).powi(2)).sqrt();
    let receiver = interpolate(receiver_delay, far_slew, record.path_load).unwrap();
    Hand { driver, wire, receiver }
}

/// The path's delay against a hand sum of Liberty table values and the line's Elmore delay, at
/// one case, both edges. The driver's delay at the whole net's capacitance bounds its delay into
/// the resistive net from above (OpenSTA's effective capacitance is smaller), so the sum lies above
/// OpenSTA's path by a part of the wire. The window, 0.1 to 0.75 of the Elmore delay, was set
/// after the first run measured 0.447 (rise) and 0.530 (fall), as the widest that still puts the
/// sum outside when either OpenSTA's wire or the hand sum's is doubled or halved.
#[test]
fn the_li1_path_is_the_hand_sum_of_its_liberty_delays_and_the_line_elmore_delay() {
    let folder = scratch("hand");
    let case = decks(&folder.join("decks"), WIRE_CASE);
    let (record, timed) = timed(&case, &folder.join("sta"));
    let library = library();
    let inside = |sum: f64, arrival: f64, wire: f64| (0.1 * wire..=0.75 * wire).contains(&(sum - arrival));
    for sta in &timed {
        let hand = hand_sum(&record, &library, sta.input);
        let sum = hand.driver + hand.wire + hand.receiver;
        let arrival = sta.path.arrival;
        eprintln!(
            "input {}: OpenSTA {:.2} ps (wire {:.2} ps), hand sum {:.2} ps = driver {:.2} + Elmore {:.2} + receiver {:.2} ps, {:.3} of the Elmore delay above",
            sta.input.word(),
            arrival * 1e12,
            sta.wire * 1e12,
            sum * 1e12,
            hand.driver * 1e12,
            hand.wire * 1e12,
            hand.receiver * 1e12,
            (sum - arrival) / hand.wire
        );
        assert!(hand.wire > 0.15 * sum, "the wire must be a large part of the path here: {:e} of {sum:e}", hand.wire);
        assert!(inside(sum, arrival, hand.wire), "input {}: hand sum {sum:e} s against OpenSTA {arrival:e} s", sta.input.word());
        for factor in [2.0, 0.5] {
            let moved = hand.driver + factor * hand.wire + hand.receiver;
            assert!(!inside(moved, arrival, hand.wire), "hand wire x {factor}: {moved:e} against {arrival:e}");
            let opensta = arrival + (factor - 1.0) * sta.wire;
            assert!(!inside(sum, opensta, hand.wire), "OpenSTA wire x {factor}: {sum:e} against {opensta:e}");
        }
    }
}

/// The SDF's interconnect delay of the victim net, which the command holds equal to the report's
/// wire increment, against the closed-form Elmore delay of the same line from net.toml, and the
/// command's own Elmore delay from the SPEF's 20 segments against the same closed form. OpenSTA
/// takes the wire as a single pole of the Elmore time constant driven by the driver's ramp, whose
/// 50 % delay lies between ln 2 (a step) and 1 (a slow ramp) of that constant; a factor of 2
/// lies outside.
#[test]
fn the_sdf_wire_of_the_victim_is_the_elmore_delay_of_the_line() {
    let folder = scratch("sdf");
    let case = decks(&folder.join("decks"), WIRE_CASE);
    let (record, timed) = timed(&case, &folder.join("sta"));
    let library = library();
    let sdf = std::fs::read_to_string(folder.join("sta/write").join(path_cmd::SDF)).unwrap();
    let interconnect = udcap::path::sdf::interconnect(&sdf, "vd/Y", "vr/A1", "path.sdf").unwrap();
    let line_resistance = record.resistance * record.length_m;
    let line_capacitance = record.table.as_ref().unwrap().c_self * record.length_m;
    let a1 = library.cells.iter().find(|cell| cell.name == record.victim).unwrap().pins.iter().find(|pin| pin.name == "A1").unwrap();
    for sta in &timed {
        // the victim wire rises for input fall
        let (sdf_wire, pin) = match sta.input {
            Edge::Rise => (interconnect.fall, a1.fall_capacitance.unwrap()),
            Edge::Fall => (interconnect.rise, a1.rise_capacitance.unwrap()),
        };
        let hand = line_resistance * (line_capacitance / 2.0 + pin);
        let ratio = sdf_wire / hand;
        eprintln!("input {}: SDF wire {:.3} ps, closed-form Elmore {:.3} ps ({ratio:.4}), from the SPEF {:.3} ps", sta.input.word(), sdf_wire * 1e12, hand * 1e12, sta.elmore * 1e12);
        assert!((std::f64::consts::LN_2..=1.001).contains(&ratio), "SDF {sdf_wire:e} s against {hand:e} s");
        assert!((sta.elmore / hand - 1.0).abs() < 0.01, "SPEF Elmore {:e} s against {hand:e} s", sta.elmore);
    }
}

fn scale_victim_resistors(spef: &Path, factor: f64) {
    let text = std::fs::read_to_string(spef).unwrap();
    let mut out = String::new();
    let mut in_victim = false;
    let mut in_res = false;
    for line in text.lines() {
        if line.starts_with("*D_NET") {
            in_victim = line.split_whitespace().nth(1) == Some("*1");
            in_res = false;
        } else if line.starts_with("*RES") {
            in_res = true;
        } else if line.starts_with('*') {
            in_res = false;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if in_victim && in_res && words.len() == 4 {
            let ohms: f64 = words[3].parse().unwrap();
            out += &format!("{} {} {} {:.6e}\n", words[0], words[1], words[2], ohms * factor);
        } else {
            out += line;
            out.push('\n');
        }
    }
    assert!(text.contains("*1 victim"), "the victim is *1 in the name map");
    std::fs::write(spef, out).unwrap();
}

/// A SPEF whose victim resistors are doubled doubles OpenSTA's wire delay, so the line of the SPEF
/// reaches the path.
#[test]
fn doubled_victim_resistance_doubles_the_wire_delay() {
    let folder = scratch("doubled");
    let case = decks(&folder.join("decks"), WIRE_CASE);
    let (_, plain) = timed(&case, &folder.join("plain"));
    scale_victim_resistors(&case.join("line.spef"), 2.0);
    let (_, doubled) = timed(&case, &folder.join("doubled"));
    for (plain, doubled) in plain.iter().zip(&doubled) {
        let ratio = doubled.wire / plain.wire;
        let elmore = doubled.elmore / plain.elmore;
        eprintln!("input {}: wire {:.3} to {:.3} ps, ratio {ratio:.4}; Elmore ratio {elmore:.4}", plain.input.word(), plain.wire * 1e12, doubled.wire * 1e12);
        assert!((ratio - 2.0).abs() < 0.2, "wire ratio {ratio}");
        assert!((elmore - 2.0).abs() < 1e-6, "Elmore ratio {elmore}");
        assert!(doubled.path.arrival > plain.path.arrival + 0.5 * plain.wire);
    }
}

// COMMAND

fn log_with(folder: &Path, name: &str, lines: &str) -> PathBuf {
    let log = folder.join(name);
    std::fs::write(&log, format!("{lines}\n{}\n", udcap::spice::ngspice::FINISHED)).unwrap();
    log
}

#[test]
fn the_command_needs_a_corner_a_liberty_and_both_measures() {
    let folder = scratch("command");
    let case = decks(&folder.join("decks"), WIRE_CASE);
    let deck = case.join("path.sp");
    let deck = deck.to_str().unwrap();

    let log = log_with(&folder, "both.log", "path_rise = 5.8e-10\npath_fall = 7.1e-10");
    let (success, _, stderr) = udcap(&["path", "--deck", deck, "--log", log.to_str().unwrap(), "--liberty", SAMPLE]);
    assert!(!success && stderr.contains("no corner"), "{stderr}");

    let (success, _, stderr) = udcap(&["path", "--deck", deck, "--log", log.to_str().unwrap(), "--corner", "tt", "--liberty", "libs/sky130A/none.lib"]);
    assert!(!success && stderr.contains("none.lib: no such Liberty"), "{stderr}");

    let half = log_with(&folder, "rise.log", "path_rise = 5.8e-10");
    let (success, _, stderr) = udcap(&["path", "--deck", deck, "--log", half.to_str().unwrap(), "--corner", "tt", "--liberty", SAMPLE]);
    assert!(!success && stderr.contains("path_fall"), "{stderr}");

    let (success, stdout, stderr) = udcap(&["path", "--deck", deck, "--log", log.to_str().unwrap(), "--corner", "tt", "--liberty", SAMPLE]);
    assert!(success, "{stderr}");
    for name in ["sta_rise", "err_rise_pct", "sta_wire_rise", "elmore_rise", "sta_fall", "err_fall_pct", "sta_wire_fall", "elmore_fall"] {
        assert!(stdout.lines().any(|line| line.starts_with(&format!("{name} = "))), "{name} in:\n{stdout}");
    }
}

