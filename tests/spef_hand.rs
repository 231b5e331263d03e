use std::path::{Path, PathBuf};
use std::process::Command;

const CASE: &str = "sky130A-inv2-buf8-met1-w1p3-s1p4";
const LENGTH: f64 = 500e-6; // the case's len in benches/cases.toml

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn udcap(arguments: &[&str]) -> (String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_udcap")).args(arguments).current_dir(project()).output().unwrap();
    let (stdout, stderr) = (String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string());
    assert!(output.status.success(), "udcap {} failed:\n{stderr}", arguments.join(" "));
    (stdout, stderr)
}

// number after "NAME = " on a line of its own
fn named(text: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let line = text.lines().find_map(|line| line.strip_prefix(&prefix)).unwrap_or_else(|| panic!("no '{name} =' in:\n{text}"));
    line.split_whitespace().next().unwrap().parse().unwrap()
}

// *D_NET total of the victim, through the name map
fn victim_total(spef: &Path) -> f64 {
    let text = std::fs::read_to_string(spef).unwrap();
    assert!(text.contains("*C_UNIT 1 FF"), "{}", spef.display());
    let mapped = text.lines().find_map(|line| line.strip_suffix(" victim").filter(|key| key.starts_with('*'))).expect("victim in *NAME_MAP");
    let heading = format!("*D_NET {mapped} ");
    let total = text.lines().find_map(|line| line.strip_prefix(heading.as_str())).expect("victim *D_NET");
    total.trim().parse::<f64>().unwrap() * 1e-15
}

/// The ratio's two inputs against a hand product: the `udcap table` lookup times the length,
/// against the *D_NET total that the SPEF gives and the wire capacitance that OpenSTA reads.
#[test]
fn spef_cap_ratio_inputs_match_the_hand_product() {
    let scratch = project().join("target/test-scratch/spef-hand");
    let _ = std::fs::remove_dir_all(&scratch);
    let decks = scratch.join("decks");
    udcap(&["glitch", "--decks", decks.to_str().unwrap(), "--case", CASE]);

    // met1 at 1.3 and 1.4 times the 0.14 um minima
    let (table, _) = udcap(&["table", "--kit", "sky130A", "--layer", "met1", "--width", "0.182", "--space", "0.196"]);
    let hand = named(&table, "c_self") * LENGTH;
    let total = victim_total(&decks.join(CASE).join("line.spef"));
    eprintln!("hand c_self x L {:.6} fF, SPEF victim total {:.6} fF", hand * 1e15, total * 1e15);
    assert!((total / hand - 1.0).abs() < 1e-5, "SPEF total {total:e} F against hand {hand:e} F");

    let (figures, log) = udcap(&["sta", "--decks", decks.to_str().unwrap(), "--case", CASE, "--out", scratch.join("sta").to_str().unwrap()]);
    let ratio = named(&figures, "spef_cap_ratio_sky130A_inv2_buf8_met1_w1p3_s1p4");
    for line in log.lines().filter(|line| line.contains(" victim wire ")) {
        let wire: f64 = line.split(" victim wire ").nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap();
        assert!((wire * 1e-15 / total - 1.0).abs() < 1e-5, "{line}");
    }
    assert!((ratio - 1.0).abs() < 1e-5, "ratio {ratio}");

    // a factor of 2 in either input lies far outside these bounds
    assert!((2.0 * total / hand - 1.0).abs() > 0.5 && (total / (2.0 * hand) - 1.0).abs() > 0.4);
}
