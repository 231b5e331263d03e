use std::process::Command;

// stderr of a failing command
fn failing(arguments: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_udcap")).args(arguments).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    assert!(!output.status.success(), "udcap {} passed", arguments.join(" "));
    assert!(output.stdout.is_empty(), "udcap {} printed {}", arguments.join(" "), String::from_utf8_lossy(&output.stdout));
    String::from_utf8_lossy(&output.stderr).trim_end().to_string()
}

const UNKNOWN: &str = "udcap: unknown kit 'nokit'; known kits: sky130A, ihp-sg13g2";
const BENCH_NOT_BUILT: &str = "whose bench cells are not built yet (they stand on signoff/pending as udcap:cell:*)";

#[test]
fn an_unknown_kit_fails_on_every_command() {
    let commands: [&[&str]; 7] = [
        &["solve", "--kit", "nokit", "--layer", "Metal3", "--lines", "3", "--width", "0.5", "--space", "0.5"],
        &["stack", "--kit", "nokit"],
        &["fit", "--kit", "nokit", "--layer", "Metal3"],
        &["table", "--kit", "nokit", "--layer", "Metal3", "--width", "0.5", "--space", "0.5"],
        &["heldout", "--kit", "nokit"],
        &["refine", "--kit", "nokit", "--layer", "Metal3"],
        &["lib", "--kit", "nokit", "--corner", "tt"],
    ];
    for command in commands {
        assert_eq!(failing(command), UNKNOWN, "udcap {}", command.join(" "));
    }
}

#[test]
fn the_ihp_sg13g2_bench_and_its_cells_are_not_built_yet() {
    let error = failing(&["glitch", "--victim", "sg13g2_inv_1", "--aggressor", "sg13g2_buf_8", "--len", "500u"]);
    assert_eq!(error, format!("udcap: cell sg13g2_inv_1 is of kit ihp-sg13g2, {BENCH_NOT_BUILT}"));
    let error = failing(&["glitch", "--victim", "nokit_inv_1", "--aggressor", "nokit_buf_8", "--len", "500u"]);
    assert_eq!(error, "udcap: cell nokit_inv_1 belongs to none of the kits udcap knows (sky130A, ihp-sg13g2)");
    for corners in [&["--corner", "tt"][..], &["--all"], &["--corner", "xx", "--jobs", "0"]] {
        let mut arguments = vec!["lib", "--kit", "ihp-sg13g2"];
        arguments.extend_from_slice(corners);
        let error = failing(&arguments);
        assert!(error.starts_with("udcap: udcap names no library cells for kit ihp-sg13g2") && error.ends_with("(they stand on signoff/pending as udcap:cell:*)"), "{error}");
    }
}

#[test]
fn lines_past_the_cap_fail_naming_it() {
    let solve = |lines: &str| failing(&["solve", "--kit", "sky130A", "--layer", "met1", "--lines", lines, "--width", "0.14", "--space", "0.14"]);
    assert_eq!(solve("65"), "udcap: --lines 65 is over the cap of 64");
    assert_eq!(solve("100000"), "udcap: --lines 100000 is over the cap of 64");
    assert_eq!(solve("0"), "udcap: --lines 0: at least one line is needed");
}

#[test]
fn table_names_the_fault_of_a_width_or_space() {
    let table = |width: &str, space: &str| failing(&["table", "--kit", "sky130A", "--layer", "met1", "--width", width, "--space", space]);
    assert_eq!(table("NaN", "0.14"), "udcap: --width NaN is not a number");
    assert_eq!(table("0.14", "inf"), "udcap: --space inf um is not finite");
    assert_eq!(table("0", "0.14"), "udcap: --width 0 um must be positive");
    assert_eq!(table("0.14", "-0.14"), "udcap: --space -0.14 um must be positive");
    assert!(table("1e6", "0.14").contains("outside the table's range"));
}

#[test]
fn solve_names_the_fault_of_a_width_or_space() {
    let solve = |width: &str, space: &str| failing(&["solve", "--kit", "sky130A", "--layer", "met1", "--width", width, "--space", space]);
    assert_eq!(solve("NaN", "0.14"), "udcap: --width NaN is not a number");
    assert_eq!(solve("inf", "0.14"), "udcap: --width inf um is not finite");
    assert_eq!(solve("0.14", "-inf"), "udcap: --space -inf um is not finite");
    assert_eq!(solve("-0.14", "0.14"), "udcap: --width -0.14 um must be positive");
    assert_eq!(solve("0.14", "0"), "udcap: --space 0 um must be positive");
    assert_eq!(solve("1e6", "0.14"), "udcap: --width 1e6 um is past the largest the met1 section can hold at --space 0.14 um, 124.85 um");
}

#[test]
fn glitch_reads_a_length_as_ngspice_does() {
    let glitch = |len: &str| failing(&["glitch", "--victim", "sky130_fd_sc_hd__inv_2", "--aggressor", "sky130_fd_sc_hd__buf_8", "--len", len, "--width", "NaN"]);
    // valid lengths, width fails first
    for len in ["500um", "500u", "5e-4", "0.5mm"] {
        assert_eq!(glitch(len), "udcap: --width NaN is not a number", "--len {len}");
    }
    assert!(glitch("1meg").contains("--len 1meg is 1000000000000 um"));
    for len in ["500 um", "u500", "", "5e"] {
        assert!(glitch(len).contains("is not a SPICE number"), "--len {len}");
    }
}
