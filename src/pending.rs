use crate::error::{Error, Result};
use crate::files;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

// signoff checks that judge accuracy
pub const ACCURACY_CHECKS: &[&str] = &["spec", "reference", "arcs", "goals"];

// what implements a gate
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Built {
    SpecPrefix(&'static str), // [[spec]] name prefix
    CornerLib,                // [[corner]] with a Liberty lib, judged by signoff's reference check
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Gate {
    pub key: &'static str,
    pub built: Built,
}

// project accuracy gates
pub const GATES: &[Gate] = &[
    Gate { key: "udcap:heldout", built: Built::SpecPrefix("heldout_") },
    Gate { key: "udcap:model-path", built: Built::SpecPrefix("model_") },
    Gate { key: "udcap:timed-path", built: Built::SpecPrefix("timed_path_") },
    Gate { key: "udcap:kit-reference", built: Built::CornerLib },
];

pub const NOT_BUILT: &str = "not built:";

// PENDING LIST

pub fn parse(text: &str, source: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = trimmed.split_once(char::is_whitespace).unwrap_or((trimmed, ""));
        let reason = reason.trim();
        if key.split(':').count() < 2 || key.split(':').any(str::is_empty) {
            crate::fail!("{source}:{}: '{key}' is not a key NAME:CHECK or NAME:CHECK:ITEM", index + 1);
        }
        if reason.is_empty() {
            crate::fail!("{source}:{}: {key} has no reason", index + 1);
        }
        rows.push(Row { line: index + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

// rows on accuracy checks
pub fn signoff_gates(rows: &[Row]) -> Vec<&Row> {
    rows.iter()
        .filter(|row| row.key.split(':').nth(1).is_some_and(|check| ACCURACY_CHECKS.contains(&check)))
        .collect()
}

// gate of key or item
pub fn gate_of(key: &str) -> Option<&'static Gate> {
    GATES.iter().find(|gate| key == gate.key || key.strip_prefix(gate.key).is_some_and(|rest| rest.starts_with(':')))
}

// SIGN-OFF CONFIGURATIONS

// gate implementations with their files
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Configs {
    pub files: usize,
    pub specs: Vec<(String, String)>,
    pub corner_libs: Vec<(String, String)>,
}

impl Configs {
    // first implementation, as "FILE: what"
    pub fn implementing(&self, gate: &Gate) -> Option<String> {
        match gate.built {
            Built::SpecPrefix(prefix) => self
                .specs
                .iter()
                .find(|(_, name)| name.starts_with(prefix))
                .map(|(file, name)| format!("{file}: [[spec]] {name}")),
            Built::CornerLib => {
                self.corner_libs.first().map(|(file, corner)| format!("{file}: [[corner]] {corner} gives a lib for signoff's reference check"))
            }
        }
    }

    pub fn add(&mut self, text: &str, source: &str) -> Result<()> {
        let table: toml::Table = toml::from_str(text).map_err(|error| {
            let line = error.span().map_or(String::new(), |span| format!("{}:", 1 + text[..span.start.min(text.len())].matches('\n').count()));
            Error(format!("{source}:{line} {}", error.message().trim()))
        })?;
        for (index, spec) in entries(&table, "spec", source)?.iter().enumerate() {
            let Some(name) = spec.get("name").and_then(toml::Value::as_str) else {
                crate::fail!("{source}: [[spec]] number {} has no name", index + 1);
            };
            self.specs.push((source.to_string(), name.to_string()));
        }
        for (index, corner) in entries(&table, "corner", source)?.iter().enumerate() {
            if corner.contains_key("lib") {
                let name = corner.get("name").and_then(toml::Value::as_str).map_or(format!("number {}", index + 1), str::to_string);
                self.corner_libs.push((source.to_string(), name));
            }
        }
        self.files += 1;
        Ok(())
    }
}

// [[key]] tables, absent as empty
fn entries<'a>(table: &'a toml::Table, key: &str, source: &str) -> Result<Vec<&'a toml::Table>> {
    let Some(value) = table.get(key) else {
        return Ok(Vec::new());
    };
    let Some(array) = value.as_array() else {
        crate::fail!("{source}: {key} is not an array of tables [[{key}]]");
    };
    let mut tables = Vec::with_capacity(array.len());
    for entry in array {
        let Some(entry) = entry.as_table() else {
            crate::fail!("{source}: an entry of {key} is not a table");
        };
        tables.push(entry);
    }
    Ok(tables)
}

// every *.toml of the folder
pub fn read_configs(folder: &Path) -> Result<Configs> {
    let mut configs = Configs::default();
    for path in files::list(folder)? {
        if path.extension().is_some_and(|extension| extension == "toml") {
            configs.add(&files::read(&path)?, &path.display().to_string())?;
        }
    }
    if configs.files == 0 {
        crate::fail!("{}: no sign-off configuration (*.toml) to check the gates against", folder.display());
    }
    Ok(configs)
}

// CHECK

// faults with file and line
pub fn problems(rows: &[Row], configs: &Configs, source: &str) -> Vec<String> {
    let mut found = Vec::new();
    for row in signoff_gates(rows) {
        found.push(format!("{source}:{}: {} is an accuracy gate; it must pass, never stand on the pending list", row.line, row.key));
    }
    for row in rows {
        let Some(gate) = gate_of(&row.key) else { continue };
        if !row.reason.starts_with(NOT_BUILT) {
            found.push(format!(
                "{source}:{}: {} is an accuracy gate; it may stand here only as '{NOT_BUILT} ...', and a missed gate fails instead",
                row.line, row.key
            ));
        }
        if let Some(built) = configs.implementing(gate) {
            found.push(format!("{source}:{}: {} is built ({built}), so it must pass, never stand on the pending list", row.line, row.key));
        }
    }
    found
}

pub fn run(file: &Path, folder: &Path) -> Result<()> {
    let source = file.display().to_string();
    let rows = parse(&files::read(file)?, &source)?;
    let configs = read_configs(folder)?;
    println!("{} pending rows in {source}:", rows.len());
    for row in &rows {
        println!("  {:34} {}", row.key, row.reason);
    }
    let found = problems(&rows, &configs, &source);
    for problem in &found {
        eprintln!("{problem}");
    }
    if !found.is_empty() {
        crate::fail!("{} accuracy gate row(s) on the pending list that may not stand there", found.len());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn configs(text: &str) -> Configs {
        let mut configs = Configs::default();
        configs.add(text, "signoff/x.toml").unwrap();
        configs
    }

    const PLAIN: &str = "[[spec]]\nname = \"gate_peak_ratio_low\"\nmax = 1.5\n\n[[corner]]\nname = \"tt\"\nvdd = 1.8\n";

    fn problems_of(pending: &str, config: &str) -> Vec<String> {
        problems(&parse(pending, "pending").unwrap(), &configs(config), "pending")
    }

    // SIGNOFF KEYS

    #[test]
    fn signoff_gate_rows_are_caught() {
        let rows = parse("# note\nudcap:fit:sky130A  not built yet\n\nsky130A:spec:gate_peak_ratio_low  missed\n", "p").unwrap();
        assert_eq!(rows.len(), 2);
        let caught = signoff_gates(&rows);
        assert_eq!(caught.len(), 1);
        assert_eq!(caught[0].line, 4);
        assert!(signoff_gates(&parse("sky130A:reference  kit median\n", "p").unwrap()).len() == 1);
        assert!(signoff_gates(&parse("sky130A:faults:x  not built\n", "p").unwrap()).is_empty());
    }

    // PROJECT GATES

    #[test]
    fn a_gate_not_built_may_stand() {
        for key in ["udcap:heldout", "udcap:model-path", "udcap:timed-path", "udcap:kit-reference", "udcap:heldout:met1"] {
            assert!(problems_of(&format!("{key}  not built: comes later\n"), PLAIN).is_empty(), "{key}");
        }
    }

    #[test]
    fn a_gate_reason_just_past_not_built_fails() {
        assert!(problems_of("udcap:heldout  not built:\n", PLAIN).is_empty());
        for reason in ["not built yet", "not built", "Not built: later", "not  built: later", "missed by 0.3 %"] {
            let found = problems_of(&format!("udcap:heldout  {reason}\n"), PLAIN);
            assert_eq!(found.len(), 1, "{reason}");
            assert!(found[0].starts_with("pending:1: udcap:heldout is an accuracy gate"), "{}", found[0]);
        }
    }

    #[test]
    fn a_key_just_past_a_gate_is_no_gate() {
        for key in ["udcap:heldouts", "udcap:heldout-study", "udcap:model", "udcap:kit"] {
            assert!(problems_of(&format!("{key}  missed\n"), "[[spec]]\nname = \"heldout_met1_c_self\"\n").is_empty(), "{key}");
        }
    }

    #[test]
    fn a_gate_with_a_row_in_the_configuration_fails() {
        let cases = [
            ("udcap:heldout", "[[spec]]\nname = \"heldout_met1_c_self\"\n"),
            ("udcap:heldout:met1", "[[spec]]\nname = \"heldout_met1_c_couple\"\n"),
            ("udcap:model-path", "[[spec]]\nname = \"model_peak_met1\"\n"),
            ("udcap:timed-path", "[[spec]]\nname = \"timed_path_tt\"\n"),
            ("udcap:kit-reference", "[[corner]]\nname = \"tt\"\nlib = [\"build/lib/sky130A/tt/*.lib\"]\n"),
        ];
        for (key, config) in cases {
            let found = problems_of(&format!("# gates\n{key}  not built: comes later\n"), config);
            assert_eq!(found.len(), 1, "{key}: {found:?}");
            assert!(found[0].starts_with(&format!("pending:2: {key} is built (signoff/x.toml: ")), "{}", found[0]);
        }
    }

    #[test]
    fn a_row_just_past_a_gate_prefix_builds_nothing() {
        for config in [
            "[[spec]]\nname = \"heldou_met1\"\n",
            "[[spec]]\nname = \"met1_heldout_c_self\"\n",
            "[[spec]]\nname = \"models_peak\"\n",
            "[[spec]]\nname = \"timed_pat\"\n",
            "[[corner]]\nname = \"tt\"\nvdd = 1.8\n",
        ] {
            for gate in GATES {
                assert!(problems_of(&format!("{}  not built: later\n", gate.key), config).is_empty(), "{} with {config}", gate.key);
            }
        }
    }

    #[test]
    fn both_faults_of_one_row_are_named() {
        let found = problems_of("udcap:model-path  missed\n", "[[spec]]\nname = \"model_peak\"\n");
        assert_eq!(found.len(), 2, "{found:?}");
    }

    // GARBLED INPUT

    #[test]
    fn garbled_pending_lines_fail_with_line() {
        let error = parse("udcap:fit  fine\nnokey\n", "pending").unwrap_err();
        assert!(error.0.contains("pending:2"), "{error}");
        for text in ["udcap:fit:\n", "udcap::x  reason\n", "udcap:fit:sky130A\n", "udcap:heldout\n", "udcap heldout not built: x\n"] {
            assert!(parse(text, "p").is_err(), "{text}");
        }
    }

    #[test]
    fn garbled_configurations_fail_with_their_name() {
        let mut configs = Configs::default();
        for text in ["[[spec]\nname = \"a\"\n", "spec = 3\n", "spec = [1]\n", "[[spec]]\nmax = 1.5\n", "[[spec]]\nname = 3\n"] {
            let error = configs.add(text, "signoff/garbled.toml").unwrap_err();
            assert!(error.0.starts_with("signoff/garbled.toml:"), "{text}: {error}");
        }
        let error = configs.add("[[spec]]\nname = \"a\"\nmax = = 1\n", "signoff/garbled.toml").unwrap_err();
        assert!(error.0.starts_with("signoff/garbled.toml:3: "), "{error}");
    }

    #[test]
    fn missing_files_fail() {
        let project = crate::paths::in_root("signoff").unwrap();
        assert!(run(Path::new("tests/cases/no-such-pending"), &project).is_err());
        assert!(read_configs(Path::new("tests/cases/no-such-folder")).is_err());
        let error = read_configs(&crate::paths::in_root("decks").unwrap()).unwrap_err();
        assert!(error.0.contains("no sign-off configuration"), "{error}");
    }

    #[test]
    fn the_project_list_passes_against_its_configurations() {
        run(&crate::paths::in_root("signoff/pending").unwrap(), &crate::paths::in_root("signoff").unwrap()).unwrap();
    }
}
