use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{copy_tree, project as root};

const PYTHON: &str = "/usr/bin/python3";

// fresh copy of tests/cases/sky130_corners, removed when dropped
struct Cases(PathBuf);

impl std::ops::Deref for Cases {
    type Target = Path;
    fn deref(&self) -> &Path {
        &self.0
    }
}

impl Drop for Cases {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn cases(name: &str) -> Cases {
    let folder = std::env::temp_dir().join(format!("udcap-corners-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    copy_tree(&root().join("tests/cases/sky130_corners"), &folder);
    Cases(folder)
}

fn study(arguments: &[&str]) -> Output {
    Command::new(PYTHON)
        .arg(root().join("scripts/sky130_corners/study.py"))
        .args(arguments)
        .current_dir(root())
        .output()
        .unwrap()
}

fn passes(arguments: &[&str]) -> String {
    let output = study(arguments);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn fails_with(arguments: &[&str], expected: &str) {
    let output = study(arguments);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{}", String::from_utf8_lossy(&output.stdout));
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.starts_with("sky130 corners: ") && stderr.contains(expected), "{stderr}");
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{from}");
    std::fs::write(path, text.replacen(from, to, 1)).unwrap();
}

fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

// SIGNOFF REFERENCE

#[test]
fn signed_medians_and_the_shift_from_tt_are_read_from_signoff_output() {
    let folder = cases("reference");
    let printed = passes(&["reference", text(&folder.join("signoff"))]);
    for line in [
        "| signoff | tt | 4.00 % | 12 | pass | +12.0 % | +0.0 % | +6.0 % | +2.0 % |",
        "| signoff | ss | 10.00 % | 12 | pass | -8.0 % | -20.0 % | +0.0 % | -11.0 % |",
        "| signoff | ff | 15.00 % | 12 | fail | +25.0 % | +5.0 % | +30.0 % | +9.0 % |",
        // hand: ss cell_rise 0.92 / 1.12 - 1, ff rise_transition 1.30 / 1.06 - 1
        "| signoff | ss | -17.9 % | -20.0 % | -5.7 % | -12.7 % |",
        "| signoff | ff | +11.6 % | +5.0 % | +22.6 % | +6.9 % |",
    ] {
        assert!(printed.lines().any(|printed| printed == line), "{line}\n{printed}");
    }
}

#[test]
fn a_median_within_the_agreement_of_signoffs_figure_is_read() {
    for figure in ["4.009", "3.991"] {
        let folder = cases(&format!("agree-{figure}"));
        edit(&folder.join("signoff/report.json"), "\"kit_median_error_tt_extracted_pct\": 4.0", &format!("\"kit_median_error_tt_extracted_pct\": {figure}"));
        passes(&["reference", text(&folder.join("signoff"))]);
    }
}

#[test]
fn a_median_just_past_the_agreement_with_signoffs_figure_fails() {
    for figure in ["4.011", "3.989"] {
        let folder = cases(&format!("disagree-{figure}"));
        edit(&folder.join("signoff/report.json"), "\"kit_median_error_tt_extracted_pct\": 4.0", &format!("\"kit_median_error_tt_extracted_pct\": {figure}"));
        fails_with(&["reference", text(&folder.join("signoff"))], &format!("gives a median of 4.0000 %, signoff's figure is {figure}0 %"));
    }
}

#[test]
fn a_missing_report_fails() {
    let folder = cases("no-report");
    std::fs::remove_file(folder.join("signoff/report.json")).unwrap();
    fails_with(&["reference", text(&folder.join("signoff"))], "report.json: No such file or directory");
}

#[test]
fn a_garbled_report_fails() {
    let folder = cases("garbled-report");
    edit(&folder.join("signoff/report.json"), "\"checks\": {", "\"checks\" {");
    fails_with(&["reference", text(&folder.join("signoff"))], "report.json: Expecting ':' delimiter");
}

#[test]
fn a_report_without_the_reference_check_fails() {
    let folder = cases("no-check");
    edit(&folder.join("signoff/report.json"), "\"reference\": {", "\"arcs\": {");
    fails_with(&["reference", text(&folder.join("signoff"))], "signoff ran no reference check");
}

#[test]
fn a_corner_missing_from_the_report_fails() {
    let folder = cases("no-corner");
    edit(&folder.join("signoff/report.json"), "\"ff/extracted\"", "\"ff/plain\"");
    fails_with(&["reference", text(&folder.join("signoff"))], "the reference check has no item ff/extracted");
}

#[test]
fn a_missing_table_file_fails() {
    let folder = cases("no-csv");
    std::fs::remove_file(folder.join("signoff/models/reference.ss.csv")).unwrap();
    fails_with(&["reference", text(&folder.join("signoff"))], "reference.ss.csv: No such file or directory");
}

#[test]
fn a_garbled_table_line_fails() {
    let folder = cases("garbled-csv");
    edit(&folder.join("signoff/models/reference.ss.csv"), "0 1,78,100", "0 1,78p,100");
    fails_with(&["reference", text(&folder.join("signoff"))], "reference.ss.csv:6: own_ps or kit_ps is not a number");
}

#[test]
fn a_table_line_with_a_field_missing_fails() {
    let folder = cases("short-csv");
    edit(&folder.join("signoff/models/reference.ff.csv"), "0 2,130,100", "0 2,130");
    fails_with(&["reference", text(&folder.join("signoff"))], "reference.ff.csv:4: 6 fields, not 7");
}

#[test]
fn a_table_kind_with_no_entry_fails() {
    let folder = cases("no-kind");
    let path = folder.join("signoff/models/reference.tt.csv");
    let kept: Vec<String> = std::fs::read_to_string(&path).unwrap().lines().filter(|line| !line.contains("fall_transition")).map(str::to_string).collect();
    std::fs::write(&path, kept.join("\n") + "\n").unwrap();
    fails_with(&["reference", text(&folder.join("signoff"))], "reference.tt.csv: no fall_transition entry");
}

// IDSAT

fn idsat(folder: &Path) -> Output {
    study(&["idsat-log", text(&folder.join("inv_2.spice")), text(&folder.join("idsat.log"))])
}

#[test]
fn idsat_of_one_finger_is_read_with_the_whole_cell_check() {
    let folder = cases("idsat");
    let output = idsat(&folder);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), "nfet=0.0001 nfet_check=1 pfet=5e-05 pfet_check=1");
}

#[test]
fn a_whole_cell_current_inside_one_percent_of_two_fingers_is_read() {
    for (from, to) in [("cell_nfet = 2.000000e-04", "cell_nfet = 2.019800e-04"), ("cell_nfet = 2.000000e-04", "cell_nfet = 1.980200e-04"), ("cell_pfet = 1.000000e-04", "cell_pfet = 1.009900e-04")] {
        let folder = cases(&format!("inside-{to}"));
        edit(&folder.join("idsat.log"), from, to);
        let output = idsat(&folder);
        assert!(output.status.success(), "{to}: {}", String::from_utf8_lossy(&output.stderr));
    }
}

#[test]
fn a_whole_cell_current_just_past_one_percent_of_two_fingers_fails() {
    for (from, to, ratio) in [
        ("cell_nfet = 2.000000e-04", "cell_nfet = 2.020200e-04", "nfet current is 1.0101"),
        ("cell_nfet = 2.000000e-04", "cell_nfet = 1.979800e-04", "nfet current is 0.9899"),
        ("cell_pfet = 1.000000e-04", "cell_pfet = 0.989900e-04", "pfet current is 0.9899"),
    ] {
        let folder = cases(&format!("outside-{to}"));
        edit(&folder.join("idsat.log"), from, to);
        let output = idsat(&folder);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success() && stderr.contains(ratio), "{to}: {stderr}");
    }
}

// a whole cell read as one finger, or the fingers of one polarity swapped with the other's
#[test]
fn a_factor_of_two_or_swapped_devices_fail_the_whole_cell_check() {
    for (from, to) in [("cell_nfet = 2.000000e-04", "cell_nfet = 1.000000e-04"), ("idsat_pfet = 5.000000e-05", "idsat_pfet = 1.000000e-04")] {
        let folder = cases(&format!("factor-{to}"));
        edit(&folder.join("idsat.log"), from, to);
        let output = idsat(&folder);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success() && stderr.contains("outside 1 +- 0.01"), "{to}: {stderr}");
    }
}

#[test]
fn a_log_missing_a_current_fails() {
    let folder = cases("no-current");
    edit(&folder.join("idsat.log"), "idsat_pfet = 5.000000e-05\n", "");
    fails_with(&["idsat-log", text(&folder.join("inv_2.spice")), text(&folder.join("idsat.log"))], "idsat.log: no idsat_pfet");
}

#[test]
fn a_garbled_current_fails() {
    let folder = cases("garbled-current");
    edit(&folder.join("idsat.log"), "idsat_nfet = 1.000000e-04", "idsat_nfet = 1.0e-04A");
    fails_with(&["idsat-log", text(&folder.join("inv_2.spice")), text(&folder.join("idsat.log"))], "idsat_nfet = 1.0e-04A is not a number");
}

#[test]
fn a_current_printed_twice_fails() {
    let folder = cases("twice");
    edit(&folder.join("idsat.log"), "cell_pfet = 1.000000e-04", "cell_pfet = 1.000000e-04\ncell_pfet = 1.000000e-04");
    fails_with(&["idsat-log", text(&folder.join("inv_2.spice")), text(&folder.join("idsat.log"))], "cell_pfet is printed twice");
}

#[test]
fn a_current_of_the_wrong_sign_fails() {
    let folder = cases("sign");
    edit(&folder.join("idsat.log"), "idsat_nfet = 1.000000e-04", "idsat_nfet = -1.000000e-04");
    fails_with(&["idsat-log", text(&folder.join("inv_2.spice")), text(&folder.join("idsat.log"))], "idsat_nfet = -0.0001, a positive current was expected");
}

// NETLIST

#[test]
fn fingers_of_unequal_width_fail() {
    let folder = cases("fingers");
    edit(&folder.join("inv_2.spice"), "ps=0.92 w=0.65", "ps=0.92 w=0.42");
    fails_with(&["idsat-log", text(&folder.join("inv_2.spice")), text(&folder.join("idsat.log"))], "the nfet fingers of sky130_fd_sc_hd__inv_2 differ");
}

#[test]
fn a_netlist_without_a_pfet_fails() {
    let folder = cases("no-pfet");
    let path = folder.join("inv_2.spice");
    let kept: Vec<String> = std::fs::read_to_string(&path).unwrap().lines().filter(|line| !line.contains("pfet")).map(str::to_string).collect();
    std::fs::write(&path, kept.join("\n") + "\n").unwrap();
    fails_with(&["idsat-log", text(&path), text(&folder.join("idsat.log"))], "sky130_fd_sc_hd__inv_2 has no pfet");
}

#[test]
fn a_netlist_with_a_resistor_fails() {
    let folder = cases("resistor");
    edit(&folder.join("inv_2.spice"), "Cw0 A VGND 6.86e-17", "Rw0 Y Y_1 12.5");
    fails_with(&["idsat-log", text(&folder.join("inv_2.spice")), text(&folder.join("idsat.log"))], "inv_2.spice:7: not a transistor or a capacitor");
}

#[test]
fn a_netlist_without_the_cell_fails() {
    let folder = cases("no-cell");
    edit(&folder.join("inv_2.spice"), ".subckt sky130_fd_sc_hd__inv_2 ", ".subckt sky130_fd_sc_hd__inv_1 ");
    fails_with(&["idsat-log", text(&folder.join("inv_2.spice")), text(&folder.join("idsat.log"))], "no subcircuit sky130_fd_sc_hd__inv_2");
}

// DECK

#[test]
fn the_idsat_deck_takes_the_corner_and_the_netlist_sizes() {
    let folder = cases("deck");
    let deck = passes(&["render", text(&folder.join("inv_2.spice")), "/kit/libs.tech/ngspice/sky130.lib.spice", "ss"]);
    for line in [
        ".options temp=100",
        ".lib \"/kit/libs.tech/ngspice/sky130.lib.spice\" ss",
        "vsupply supply 0 1.6",
        "xnfet nfet_drain supply 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "xpfet pfet_drain 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "xpull_down supply 0 0 supply supply pull_down sky130_fd_sc_hd__inv_2",
        "xpull_up 0 0 0 supply supply pull_up sky130_fd_sc_hd__inv_2",
    ] {
        assert!(deck.lines().any(|printed| printed == line), "{line}\n{deck}");
    }
    assert!(deck.starts_with("* Idsat of the sky130_fd_sc_hd__inv_2 transistors, ngspice models"), "{deck}");
}

#[test]
fn a_placeholder_without_a_value_fails() {
    let folder = cases("placeholder");
    let template = folder.join("idsat.sp");
    std::fs::copy(root().join("decks/idsat.sp"), &template).unwrap();
    edit(&template, ".options temp={{temp}}", ".options temp={{temp}} gmin={{gmin}}");
    fails_with(&["render", text(&folder.join("inv_2.spice")), "/kit/sky130.lib.spice", "tt", "--template", text(&template)], "no value for placeholder {{gmin}}");
}

#[test]
fn a_value_without_a_placeholder_fails() {
    let folder = cases("value");
    let template = folder.join("idsat.sp");
    std::fs::copy(root().join("decks/idsat.sp"), &template).unwrap();
    edit(&template, "{{pull_up}}", "");
    fails_with(&["render", text(&folder.join("inv_2.spice")), "/kit/sky130.lib.spice", "tt", "--template", text(&template)], "value 'pull_up' has no placeholder");
}
