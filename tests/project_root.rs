use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use udcap::surrogate::table::Table;

mod common;
use common::{copy_tree, project};

const TABLE: &str = "tables/sky130A/met1.csv";

const LOOKUP: [&str; 9] = ["table", "--kit", "sky130A", "--layer", "met1", "--width", "0.19", "--space", "0.15"];

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("udcap-root-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// copy of the project markers
fn copy_project(name: &str) -> PathBuf {
    let folder = scratch(name);
    for marker in udcap::paths::MARKERS {
        copy_tree(&project().join(marker), &folder.join(marker));
    }
    folder
}

fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return files };
    for entry in entries {
        let path = entry.unwrap().path();
        if path.is_dir() {
            files.extend(snapshot(&path));
        } else {
            files.insert(path.clone(), std::fs::read(&path).unwrap());
        }
    }
    files
}

// scaled table that still reads
fn scale_table(path: &Path, factor: f64) {
    let text = std::fs::read_to_string(path).unwrap();
    let mut table = Table::parse(&path.display().to_string(), &text).unwrap();
    let header: Vec<String> = text.lines().take_while(|line| line.starts_with('#')).map(|line| line.strip_prefix("# ").unwrap().to_string()).collect();
    assert_eq!(table.render(&header), text, "{} is not as udcap fit writes it", path.display());
    for block in [&mut table.c_self, &mut table.c_couple] {
        for value in block.iter_mut().flatten() {
            *value *= factor;
        }
    }
    std::fs::write(path, table.render(&header)).unwrap();
}

fn udcap(folder: &Path, variable: Option<&Path>, args: &[&str]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_udcap"));
    command.args(args).current_dir(folder);
    match variable {
        Some(root) => command.env("UDCAP_ROOT", root),
        None => command.env_remove("UDCAP_ROOT"),
    };
    command.output().unwrap()
}

// values udcap table prints
fn lookup(folder: &Path, variable: Option<&Path>) -> [f64; 2] {
    let output = udcap(folder, variable, &LOOKUP);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "in {}: {}", folder.display(), String::from_utf8_lossy(&output.stderr));
    ["c_self = ", "c_couple = "].map(|name| {
        let line = stdout.lines().find_map(|line| line.strip_prefix(name)).unwrap_or_else(|| panic!("no '{name}' in {stdout}"));
        line.strip_suffix(" F/m").unwrap().parse().unwrap()
    })
}

fn fails_with(folder: &Path, variable: Option<&Path>, expected: &str) {
    let output = udcap(folder, variable, &LOOKUP);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "in {}: {}", folder.display(), String::from_utf8_lossy(&output.stdout));
    assert!(output.stdout.is_empty());
    assert_eq!(stderr.trim_end(), format!("udcap: {expected}"));
}

#[test]
fn each_copy_reads_its_own_table() {
    let first = copy_project("read-a");
    let second = copy_project("read-b");
    scale_table(&second.join(TABLE), 1.01);
    let outside = scratch("read-outside");

    let own = lookup(&first, None);
    let scaled = lookup(&second, None);
    // 2e-5 covers 6-digit rounding
    for (a, b) in own.into_iter().zip(scaled) {
        assert!((b / (1.01 * a) - 1.0).abs() < 2e-5, "A {a:e}, B {b:e}");
    }
    assert_eq!(lookup(&second.join("tables/sky130A"), None), scaled);
    assert_eq!(lookup(&second, Some(&first)), scaled);
    assert_eq!(lookup(&outside, Some(&first)), own);

    fails_with(
        &outside,
        None,
        &format!(
            "no udcap project in {} or any folder above it; a project root holds the folders kits/, tables/, benches/ and decks/ together, and UDCAP_ROOT can name one",
            outside.display()
        ),
    );
    let tables = second.join("tables");
    fails_with(
        &outside,
        Some(&tables),
        &format!(
            "UDCAP_ROOT={}: not a udcap project, it has no kits/, tables/, benches/, decks/; a project root holds the folders kits/, tables/, benches/ and decks/ together",
            tables.display()
        ),
    );
    for folder in [first, second, outside] {
        let _ = std::fs::remove_dir_all(folder);
    }
}

// least budget, five solves
#[test]
fn fit_writes_under_its_own_copy() {
    let first = copy_project("fit-a");
    let second = copy_project("fit-b");
    scale_table(&second.join(TABLE), 1.01);
    let project_outputs = ["build/tables/sky130A/met1.csv", "build/fit/sky130A/met1/samples.csv"].map(|name| std::fs::read(project().join(name)).ok());
    let first_files = snapshot(&first);
    let second_files = snapshot(&second);

    let output = udcap(&second, None, &["fit", "--kit", "sky130A", "--layer", "met1", "--budget", "5", "--jobs", "1"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let fitted = std::fs::read_to_string(second.join("build/tables/sky130A/met1.csv")).unwrap();
    assert!(fitted.contains("# command: udcap fit --kit sky130A --layer met1 --budget 5\n"), "{fitted}");
    assert_eq!(std::fs::read_to_string(second.join("build/fit/sky130A/met1/samples.csv")).unwrap().lines().count(), 6);
    let written: Vec<PathBuf> = snapshot(&second).into_keys().filter(|path| !second_files.contains_key(path)).collect();
    assert!(written.iter().all(|path| path.starts_with(second.join("build"))), "{written:?}");
    assert!(second_files.iter().all(|(path, bytes)| std::fs::read(path).unwrap() == *bytes));
    assert_eq!(snapshot(&first), first_files);
    assert!(!first.join("build").exists());
    assert_eq!(
        ["build/tables/sky130A/met1.csv", "build/fit/sky130A/met1/samples.csv"].map(|name| std::fs::read(project().join(name)).ok()),
        project_outputs
    );
    for folder in [first, second] {
        let _ = std::fs::remove_dir_all(folder);
    }
}

#[test]
fn pending_reads_the_root_signoff_from_a_subfolder() {
    let at_root = udcap(&project(), None, &["pending"]);
    let below = udcap(&project().join("tables/sky130A"), None, &["pending"]);
    assert!(at_root.status.success(), "{}", String::from_utf8_lossy(&at_root.stderr));
    assert_eq!((below.status, below.stdout, below.stderr), (at_root.status, at_root.stdout, at_root.stderr));
}
