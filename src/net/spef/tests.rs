use super::*;
use crate::error::Result;
use crate::net::design::{AGGRESSOR, Design, VICTIM};
use crate::net::line::{Element, RcNet};
use std::path::Path;
use crate::kit::cells;
use crate::net::line::{self, PerMetre};
use std::process::Command;

const LINE: PerMetre = PerMetre { resistance: 9.0e5, ground: 1.3e-10, coupling: 7.0e-11 };
const LENGTH: f64 = 500e-6;
const FILE: &str = "line.spef";

fn design(victim: &str) -> Design {
    Design::bench(victim, "sky130_fd_sc_hd__buf_8", &cells::load().unwrap()).unwrap()
}

// every element its own value
fn varied(segments: usize) -> RcNet {
    let mut net = line::coupled_line(LINE, LENGTH, segments).unwrap();
    for (index, element) in net.elements.iter_mut().enumerate() {
        let factor = 1.0 + 0.0137 * index as f64;
        match element {
            Element::Resistor { ohms, .. } => *ohms *= factor,
            Element::Capacitor { farads, .. } => *farads *= factor,
        }
    }
    net
}

fn written(segments: usize) -> (Design, RcNet, String) {
    let design = design("sky130_fd_sc_hd__inv_2");
    let net = varied(segments);
    let text = write(&design, &net).unwrap();
    (design, net, text)
}

fn read_back(text: &str, design: &Design) -> Result<RcNet> {
    coupled_line(&parse(text, Path::new(FILE))?, design, LENGTH)
}

fn digits(net: &RcNet) -> Vec<String> {
    net.elements
        .iter()
        .map(|element| match element {
            Element::Resistor { name, a, b, ohms } => format!("{name} {a} {b} {ohms:.6e}"),
            Element::Capacitor { name, a, b, farads } => format!("{name} {a} {b} {farads:.6e}"),
        })
        .collect()
}

// 1-based line of the first line holding needle, searched from the line holding after
fn line_of(text: &str, after: &str, needle: &str) -> usize {
    let start = text.lines().position(|line| line.contains(after)).unwrap();
    start + 1 + text.lines().skip(start).position(|line| line.contains(needle)).unwrap()
}

// rewrite the last word of the lines that match
fn rescale(text: &str, keep: impl Fn(&str, &str) -> bool, divisor: f64) -> String {
    let mut section = String::new();
    let mut lines = Vec::new();
    for line in text.lines() {
        if line.starts_with('*') {
            section = line.split_whitespace().next().unwrap().to_string();
        }
        let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
        if keep(&section, line) {
            let value: f64 = words.last().unwrap().parse().unwrap();
            *words.last_mut().unwrap() = format!("{:.6e}", value / divisor);
        }
        lines.push(if words.is_empty() { String::new() } else { words.join(" ") });
    }
    lines.join("\n") + "\n"
}

// ROUND TRIP

#[test]
fn write_then_read_keeps_every_element_to_the_written_digits() {
    for segments in [20, 2, 1] {
        let (design, net, text) = written(segments);
        let back = read_back(&text, &design).unwrap();
        assert_eq!(back.segments, segments);
        assert_eq!(back.length, net.length);
        assert_eq!(digits(&back), digits(&net));
    }
}

#[test]
fn side_nets_are_written_and_read() {
    let design = design("sky130_fd_sc_hd__a21oi_1");
    let net = varied(3);
    let text = write(&design, &net).unwrap();
    assert!(
        text.contains(
            "*CONN\n*P side_high I\n*I vd:A2 I *D sky130_fd_sc_hd__a21oi_1\n*I vr:A2 I *D sky130_fd_sc_hd__a21oi_1\n"
        ),
        "{text}"
    );
    assert!(text.contains("*RES\n1 side_low vd:B1 0.000000e0\n2 side_low vr:B1 0.000000e0\n*END"), "{text}");
    assert_eq!(digits(&read_back(&text, &design).unwrap()), digits(&net));
}

#[test]
fn the_file_is_the_same_on_every_write() {
    let (design, net, text) = written(4);
    assert_eq!(write(&design, &net).unwrap(), text);
    assert!(text.starts_with("*SPEF \"IEEE 1481-1998\"\n*DESIGN \"bench\"\n*DATE \"not recorded\"\n"), "{text}");
    assert!(!text.contains(" -"), "{text}");
    assert!(text.contains("*D_NET *3 0.000000e0\n"), "{text}");
    for unit in ["*T_UNIT 1 PS\n", "*C_UNIT 1 FF\n", "*R_UNIT 1 OHM\n", "*L_UNIT 1 HENRY\n"] {
        assert!(text.contains(unit), "{unit}");
    }
}

#[test]
fn each_total_is_the_sum_of_its_caps() {
    let (_, net, text) = written(20);
    let spef = parse(&text, Path::new(FILE)).unwrap();
    assert_eq!(spef.nets.len(), 6);
    for found in &spef.nets {
        let sum: f64 = found.caps.iter().map(|cap| cap.farads).sum();
        assert!((found.total - sum).abs() <= 1e-6 * sum, "{}: {} against {sum}", found.name, found.total);
    }
    let victim = net.total_farads(|a, b| a.starts_with('v') || b.starts_with('v'));
    assert!((spef.nets[0].total / victim - 1.0).abs() < 1e-6);
    assert_eq!(spef.nets[2].total, 0.0);
}

#[test]
fn a_total_just_past_rounding_fails() {
    let (design, _, text) = written(2);
    let spef = parse(&text, Path::new(FILE)).unwrap();
    let victim = &spef.nets[0];
    let sum: f64 = victim.caps.iter().map(|cap| cap.farads).sum();
    let rounding: f64 = victim.caps.iter().map(|cap| cap.rounding).sum();
    let written_total = text.lines().find(|line| line.starts_with("*D_NET *1 ")).unwrap();
    for (step, holds) in [(0.9, true), (-0.9, true), (1.1, false), (-1.1, false)] {
        let total = (sum + step * rounding) * 1e15;
        let edited = text.replacen(written_total, &format!("*D_NET *1 {total:.12e}"), 1);
        let result = read_back(&edited, &design);
        assert_eq!(result.is_ok(), holds, "{step}: {result:?}");
        if !holds {
            let error = result.unwrap_err();
            assert!(error.0.starts_with(&format!("{FILE}:{}: ", line_of(&text, "*D_NET *1 ", ""))), "{error}");
            assert!(error.0.contains("differs from the sum"), "{error}");
        }
    }
}

// UNITS

#[test]
fn picofarad_and_kilohm_files_read_as_the_femtofarad_and_ohm_file() {
    let (design, _, text) = written(20);
    let femto = read_back(&text, &design).unwrap();
    let cap_lines = |section: &str, line: &str| {
        section == "*CAP" && !line.starts_with('*') && !line.is_empty() || line.starts_with("*D_NET")
    };
    let res_lines = |section: &str, line: &str| section == "*RES" && !line.starts_with('*') && !line.is_empty();
    let pico = rescale(&text, cap_lines, 1e3).replacen("*C_UNIT 1 FF", "*C_UNIT 1 PF", 1);
    let kilo = rescale(&text, res_lines, 1e3).replacen("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM", 1);
    let thousand = text.replacen("*C_UNIT 1 FF", "*C_UNIT 1000 FF", 1);
    assert_ne!(pico, text);
    assert_ne!(kilo, text);
    for (other, scale) in [(pico, 1.0), (kilo, 1.0), (thousand, 1e3)] {
        let read = read_back(&other, &design).unwrap();
        for (first, second) in femto.elements.iter().zip(&read.elements) {
            let (a, b) = match (first, second) {
                (Element::Resistor { ohms: a, .. }, Element::Resistor { ohms: b, .. }) => (*a, *b),
                (Element::Capacitor { farads: a, .. }, Element::Capacitor { farads: b, .. }) => (*a * scale, *b),
                _ => panic!("{first:?} {second:?}"),
            };
            assert!((a / b - 1.0).abs() < 1e-6, "{first:?} {second:?}");
        }
    }
}

#[test]
fn another_tools_spef_is_read() {
    // mapped instances, coordinates, pin loads, comments, PF, KOHM and NS
    let text = "\
*SPEF \"IEEE 1481-1998\"
*DESIGN \"bench\"
*DATE \"Thu Jan  1 00:00:00 1970\"
*VENDOR \"other\" // trailing comment
*PROGRAM \"other\"
*VERSION \"1\"
*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

// names
*NAME_MAP
*1 victim
*2 aggressor
*3 vd
*4 vr

*PORTS
vin I *C 0.0 0.0

*D_NET *1 0.0042
*CONN
*I *3:Y O *C 1.5 2.5 *L 0.0021 *D sky130_fd_sc_hd__inv_2
*I *4:A I *C 3.5 2.5 *L 0.0023
*CAP
1 *3:Y 0.001
2 *1:1 0.002
3 *4:A 0.0005
4 *1:1 *2:1 0.0005
*RES
1 *3:Y *1:1 0.05
2 *1:1 *4:A 0.05
*END

*D_NET *2 0.0005
*CONN
*I ad:X O
*CAP
1 *2:1 *1:1 0.0005
*RES
1 ad:X *2:1 0.07
*END
";
    let spef = parse(text, Path::new("other.spef")).unwrap();
    assert_eq!(spef.units.time.si(1.0), 1e-9);
    assert_eq!(spef.ports, [Port { name: "vin".into(), direction: 'I', line: 24 }]);
    let victim = &spef.nets[0];
    assert_eq!(victim.name, "victim");
    assert_eq!(victim.connections[0].name, "vd:Y");
    assert_eq!(victim.connections[0].cell.as_deref(), Some("sky130_fd_sc_hd__inv_2"));
    assert_eq!(victim.connections[1].cell, None);
    assert_eq!(
        victim.caps[3],
        Cap {
            node: "victim:1".into(),
            other: Some("aggressor:1".into()),
            farads: 0.0005 / 1e12,
            rounding: 0.5e-4 / 1e12,
            line: 34
        }
    );
    assert_eq!(victim.resistors[1], Resistor { a: "victim:1".into(), b: "vr:A".into(), ohms: 50.0, line: 37 });
    assert!((victim.total - 4.2e-15).abs() < 1e-27);
}

// GARBLED FILES

fn fails_at(text: &str, edited: String, line: usize, message: &str) {
    assert_ne!(edited, text, "{message}: the edit changed nothing");
    let error = read_back(&edited, &design("sky130_fd_sc_hd__inv_2")).unwrap_err();
    assert!(error.0.starts_with(&format!("{FILE}:{line}: ")), "{message}: {error}");
    assert!(error.0.contains(message), "{message}: {error}");
}

#[test]
fn garbled_files_fail_with_file_and_line() {
    let (_, _, text) = written(4);
    let lines = text.lines().count();
    let victim_cap = "4 *1:1 *2:1 ";
    let aggressor_cap = "4 *2:1 *1:1 ";
    let cases = [
        (text.replacen("*END\n", "", 1), line_of(&text, "*D_NET *2", "*D_NET") - 1, "*D_NET victim of line"),
        (text[..text.rfind("*END").unwrap()].to_string(), lines - 1, "the file ends inside *D_NET"),
        (
            text[..text.find("*D_NET").unwrap()].to_string(),
            line_of(&text, "*PORTS", "aout") + 1,
            "ends before its first *D_NET",
        ),
        (text[..text.find("*R_UNIT").unwrap()].to_string(), line_of(&text, "*C_UNIT", ""), "no *R_UNIT line"),
        (text.replacen("*C_UNIT 1 FF\n", "", 1), line_of(&text, "*NAME_MAP", "") - 1, "no *C_UNIT line"),
        (text.replacen("*C_UNIT 1 FF", "*C_UNIT 1 AF", 1), line_of(&text, "*C_UNIT", ""), "cannot read *C_UNIT 1 AF"),
        (text.replacen("3 *1:1 ", "3 vx:Y ", 1), line_of(&text, "*D_NET *1", "3 *1:1 "), "node vx:Y is not on net victim"),
        (
            text.replacen("1 vd:Y *1:1", "1 vd:Z *1:1", 1),
            line_of(&text, "*D_NET *1", "1 vd:Y *1:1"),
            "node vd:Z is not on net victim",
        ),
        (text.replacen(victim_cap, "4 *1:1 *2:1 -", 1), line_of(&text, "*D_NET *1", victim_cap), "is negative"),
        (text.replacen(victim_cap, "4 *1:1 *2:1 x", 1), line_of(&text, "*D_NET *1", victim_cap), "is not a number"),
        (text.replacen("*D_NET *1 ", "*D_NET *1 1.2.3", 1), line_of(&text, "*D_NET *1", ""), "is not a number"),
        (text.replacen(victim_cap, "4 *1:1 *9:1 ", 1), line_of(&text, "*D_NET *1", victim_cap), "*9 is not in the *NAME_MAP"),
        (
            text.replacen(victim_cap, "4 *1:1 nonet:1 ", 1),
            line_of(&text, "*D_NET *1", victim_cap),
            "to nonet:1, a node of no net",
        ),
        (
            text.replacen(victim_cap, "4 *1:1 *1:2 ", 1),
            line_of(&text, "*D_NET *1", victim_cap),
            "joins two nodes of net victim",
        ),
        (text.replacen("*RES\n", "*INDUC\n", 1), line_of(&text, "*D_NET *1", "*RES"), "unknown keyword *INDUC"),
        (text.replacen("*PORTS\n", "*PORTS\n// ports\nvin X\n", 1), line_of(&text, "*PORTS", "") + 2, "direction X"),
    ];
    for (edited, line, message) in cases {
        fails_at(&text, edited, line, message);
    }
    let victim_line = line_of(&text, "*D_NET *1", victim_cap);
    let aggressor_line = line_of(&text, "*D_NET *2", aggressor_cap);
    let whole = |number: usize| text.lines().nth(number - 1).unwrap().to_string() + "\n";
    fails_at(&text, text.replacen(&whole(victim_line), "", 1), aggressor_line - 1, "listed in net aggressor only");
    fails_at(&text, text.replacen(&whole(aggressor_line), "", 1), victim_line, "listed in net victim only");
}

#[test]
fn a_net_off_the_bench_ladder_fails_with_file_and_line() {
    let (_, _, text) = written(4);
    let victim = |needle: &str| line_of(&text, "*D_NET *1", needle);
    let conn = "*P vin I\n*I vd:A I *D sky130_fd_sc_hd__inv_2\n";
    let vin = text.find(conn).unwrap() + conn.len();
    let with_vin_cap = format!("{}*CAP\n1 vd:A 1.000000e0\n{}", &text[..vin], &text[vin..]);
    let cases = [
        (text.replacen("2 *1:1 *1:2 ", "2 *1:1 *1:3 ", 1), victim("2 *1:1 *1:2 "), "a gap in the segments of net victim"),
        (text.replacen("3 *1:1 ", "3 *1:9 ", 1), victim("3 *1:1 "), "node victim:9 is not on the ladder"),
        (text.replacen("3 *1:1 ", "3 *1:01 ", 1), victim("3 *1:1 "), "node victim:01 is not on the ladder"),
        (text.replacen("4 *1:1 *2:1 ", "4 *1:1 *2:2 ", 1), victim("4 *1:1 *2:1 "), "not the facing node"),
        (text.replacen("4 *1:1 *2:1 ", "4 *1:1 ar:A ", 1), victim("4 *1:1 *2:1 "), "not the facing node"),
        (with_vin_cap, line_of(&text, "*P vin I", "") + 3, "capacitance on net vin"),
        (
            text.replacen("*D_NET *3 0.000000e0", "*D_NET *3 1.000000e-3", 1),
            line_of(&text, "*D_NET *3", ""),
            "capacitance on net vin",
        ),
        (
            text.replacen("*I vr:A I *D sky130_fd_sc_hd__inv_2", "*I vr:A I *D sky130_fd_sc_hd__inv_4", 1),
            victim("*I vr:A"),
            "not a pin of net victim",
        ),
        (text.replacen("*I vr:A I", "*I vr:A O", 1), victim("*I vr:A"), "not a pin of net victim"),
        (text.replacen("*I vd:A I", "*I vd:A I\n*I vr:A I", 1), line_of(&text, "*P vin I", "") + 2, "not a pin of net vin"),
        (
            text.replacen("*P vin I\n*I vd:A", "*I vd:A", 1).replacen("1 vin vd:A", "1 vd:A vin:1", 1),
            line_of(&text, "*D_NET *3", ""),
            "net vin has no *CONN for vin",
        ),
        (
            text.replacen("\nvout O\n", "\nvout I\n", 1),
            line_of(&text, "*PORTS", "vout"),
            "port vout I is not a port of the bench",
        ),
        (text.replacen("*3 vin", "*3 vin2", 1), line_of(&text, "*D_NET *3", ""), "net vin2 is not a net of the bench"),
    ];
    for (edited, line, message) in cases {
        fails_at(&text, edited, line, message);
    }
}

#[test]
fn coupling_values_must_agree_to_rounding_in_either_net() {
    let (design, _, text) = written(4);
    let victim = line_of(&text, "*D_NET *1", "4 *1:1 *2:1 ");
    let aggressor = line_of(&text, "*D_NET *2", "4 *2:1 *1:1 ");
    let value = text.lines().nth(victim - 1).unwrap().split_whitespace().last().unwrap().to_string();
    let (number, rounding) = super::read::value(&value).unwrap();
    for (steps, holds) in [(2.0, true), (-2.0, true), (4.0, false), (-4.0, false)] {
        let changed = format!("{:.6e}", number + steps * rounding);
        for (line, prefix) in [(victim, "4 *1:1 *2:1 "), (aggressor, "4 *2:1 *1:1 ")] {
            let edited = text.replacen(&format!("{prefix}{value}"), &format!("{prefix}{changed}"), 1);
            assert_ne!(edited, text);
            let result = read_back(&edited, &design);
            assert_eq!(result.is_ok(), holds, "{line} {changed}: {result:?}");
            if !holds {
                let error = result.unwrap_err();
                assert!(error.0.starts_with(&format!("{FILE}:{aggressor}: coupling capacitor at node 1 is ")), "{error}");
            }
        }
    }
}

#[test]
fn bad_values_are_not_written() {
    let design = design("sky130_fd_sc_hd__inv_2");
    for (index, bad) in [(0, -1.0), (0, f64::NAN), (41, -1e-15), (43, f64::INFINITY)] {
        let mut net = varied(20);
        match &mut net.elements[index] {
            Element::Resistor { ohms, .. } => *ohms = bad,
            Element::Capacitor { farads, .. } => *farads = bad,
        }
        let error = write(&design, &net).unwrap_err();
        assert!(error.0.contains("must be finite and not negative"), "{error}");
    }
    let mut net = varied(2);
    if let Element::Capacitor { b, .. } = &mut net.elements[5] {
        *b = "x7".into();
    }
    assert!(write(&design, &net).unwrap_err().0.contains("node x7, which is not on the coupled line"));
}

#[test]
fn a_missing_file_names_its_path() {
    let error = read("tests/cases/spef/no-such.spef").unwrap_err();
    assert!(error.0.contains("no-such.spef"), "{error}");
}

// OPENSTA AS A SECOND READER

fn wire_femtofarads(report: &str, net: &str) -> f64 {
    let section = report
        .split("Net ")
        .find(|part| part.starts_with(&format!("{net}\n")))
        .unwrap_or_else(|| panic!("no report of net {net}:\n{report}"));
    let line = section
        .lines()
        .find(|line| line.trim_start().starts_with("Wire capacitance:"))
        .unwrap_or_else(|| panic!("no wire capacitance of {net}:\n{section}"));
    let value = line.split(':').nth(1).unwrap().split_whitespace().next().unwrap();
    value.parse().unwrap_or_else(|_| panic!("{line}"))
}

#[test]
fn opensta_reads_the_written_files() {
    let kits = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits folder");
    for victim in ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__a21oi_1"] {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-scratch/spef-opensta").join(victim);
        crate::files::create_dir_all(&folder).unwrap();
        let design = design(victim);
        let net = varied(20);
        crate::files::write(folder.join("bench.v"), design.verilog()).unwrap();
        crate::files::write(folder.join("line.spef"), write(&design, &net).unwrap()).unwrap();
        let script = format!(
            "read_liberty {kits}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib\n\
             read_verilog bench.v\nlink_design bench\nread_spef line.spef\nset_cmd_units -capacitance fF\n\
             report_parasitic_annotation -report_unannotated\nreport_net -digits 6 victim\nreport_net -digits 6 aggressor\n"
        );
        crate::files::write(folder.join("script.tcl"), script).unwrap();

        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", "script.tcl"])
            .current_dir(&folder)
            .output()
            .expect("sta must be on the path");
        let report = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        eprintln!("{victim}:\n{report}");
        assert!(output.status.success(), "{report}");
        assert!(!report.lines().any(|line| line.starts_with("Warning") || line.starts_with("Error")), "{report}");
        assert!(report.contains("Found 0 unannotated drivers."), "{report}");
        assert!(report.contains("Found 0 partially unannotated drivers."), "{report}");

        for (name, line) in [(VICTIM, 'v'), (AGGRESSOR, 'a')] {
            let total = net.total_farads(|a, b| a.starts_with(line) || b.starts_with(line)) * 1e15;
            let read = wire_femtofarads(&report, name);
            assert!((read / total - 1.0).abs() < 1e-5, "{name}: OpenSTA {read} fF, line {total} fF");
        }
    }
}
