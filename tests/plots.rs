use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{copy_tree, project as root};

// The system Python is named because Debian's python3-matplotlib installs only for it.
const PYTHON: &str = "/usr/bin/python3";

// fresh copy of tests/cases/plots
fn build_folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("udcap-plots-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    copy_tree(&root().join("tests/cases/plots"), &folder);
    folder
}

fn plots(build: &Path) -> Output {
    let has_matplotlib = Command::new(PYTHON)
        .args(["-c", "import matplotlib"])
        .status()
        .is_ok_and(|status| status.success());
    assert!(
        has_matplotlib,
        "{PYTHON} with matplotlib is needed (apt-get install python3-matplotlib)"
    );
    Command::new(PYTHON)
        .arg(root().join("scripts/plots.py"))
        .arg(build)
        .current_dir(root())
        .output()
        .unwrap()
}

fn fails_with(build: &Path, expected: &str) {
    let output = plots(build);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert_eq!(stderr.trim_end(), format!("plots: {expected}"));
    assert!(!build.join("plots").exists());
    let _ = std::fs::remove_dir_all(build);
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{from}");
    std::fs::write(path, text.replacen(from, to, 1)).unwrap();
}

#[test]
fn plots_of_the_samples_are_written() {
    let build = build_folder("samples");
    let output = plots(&build);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let names = [
        "met1_heldout.png",
        "met1_samples.png",
        "met2_heldout.png",
        "met2_samples.png",
        "met1_refinement.png",
    ];
    assert_eq!(stdout.lines().count(), names.len(), "{stdout}");
    for name in names {
        let path = build.join("plots/sky130A").join(name);
        assert!(stdout.contains(&format!("wrote {}", path.display())), "{stdout}");
        let bytes = std::fs::read(&path).unwrap();
        assert!(bytes.len() > 1000 && bytes.starts_with(b"\x89PNG"), "{}", path.display());
    }
    let _ = std::fs::remove_dir_all(&build);
}

#[test]
fn garbled_csv_fails_naming_the_file_and_line() {
    let build = build_folder("garbled");
    let heldout = build.join("fit/sky130A/met1/heldout.csv");
    edit(&heldout, ",0.18,-0.465", ",0.1.8,-0.465");
    fails_with(
        &build,
        &format!("{}:4: c_self_error_pct '0.1.8' is not a number", heldout.display()),
    );

    let build = build_folder("nan");
    let samples = build.join("fit/sky130A/met2/samples.csv");
    edit(&samples, "0.28,0.396,9.6e-11", "0.28,0.396,nan");
    fails_with(
        &build,
        &format!("{}:6: c_self 'nan' is not a finite number", samples.display()),
    );

    let build = build_folder("header");
    let study = build.join("refinement/sky130A.csv");
    edit(&study, "order_self,order_couple", "order_self");
    fails_with(
        &build,
        &format!(
            "{}:1: header is 'layer,w_mult,s_mult,width_um,space_um,setting,nodes,seconds,c_self,c_couple,order_self', not 'layer,w_mult,s_mult,width_um,space_um,setting,nodes,seconds,c_self,c_couple,order_self,order_couple'",
            study.display()
        ),
    );

    let build = build_folder("order");
    let study = build.join("refinement/sky130A.csv");
    edit(&study, "level1,38900,1.9,1.106e-10,4.62e-11,,", "level1,38900,1.9,1.106e-10,4.62e-11,1.5,");
    fails_with(
        &build,
        &format!("{}:3: order_self '1.5' is set on a level1 row", study.display()),
    );

    let build = build_folder("short");
    let samples = build.join("fit/sky130A/met1/samples.csv");
    edit(&samples, "5,0.2,0.2,1.14e-10,3.9e-11", "5,0.2,0.2,1.14e-10");
    fails_with(&build, &format!("{}:7: 4 fields, not 5", samples.display()));
}

#[test]
fn missing_csv_fails_naming_the_file() {
    let build = build_folder("missing");
    let samples = build.join("fit/sky130A/met2/samples.csv");
    std::fs::remove_file(&samples).unwrap();
    fails_with(&build, &format!("{}: missing (udcap fit --kit sky130A --layer met2 writes it)", samples.display()));

    let build = build_folder("missing-heldout");
    let heldout = build.join("fit/sky130A/met1/heldout.csv");
    std::fs::remove_file(&heldout).unwrap();
    fails_with(&build, &format!("{}: missing (udcap heldout --kit sky130A --layer met1 writes it)", heldout.display()));

    let build = build_folder("richardson");
    let study = build.join("refinement/sky130A.csv");
    let text = std::fs::read_to_string(&study).unwrap();
    let kept: Vec<&str> = text.lines().filter(|line| !line.starts_with("met1,4,8,0.56,1.12,richardson")).collect();
    std::fs::write(&study, kept.join("\n") + "\n").unwrap();
    fails_with(&build, &format!("{}: met1 4/8 has no richardson row", study.display()));

    let empty = std::env::temp_dir().join(format!("udcap-plots-{}-empty", std::process::id()));
    let _ = std::fs::remove_dir_all(&empty);
    std::fs::create_dir_all(&empty).unwrap();
    fails_with(
        &empty,
        &format!(
            "{}: no kit and layer under {} nor a study under {}",
            empty.display(),
            empty.join("fit").display(),
            empty.join("refinement").display()
        ),
    );
}
