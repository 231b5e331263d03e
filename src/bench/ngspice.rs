use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The cards of one section of a kit's model library, with every file as an absolute path and
/// nested sections written out. `.lib FILE SECTION` is slow in ngspice (seconds per run), the
/// same files as plain `.include` lines load in a fraction of that.
pub fn model_section(library: &str, section: &str) -> Result<Vec<String>> {
    let (path, _) = crate::paths::read(library)?;
    let mut cards = Vec::new();
    expand_section(&path, section, &mut cards, 0)?;
    Ok(cards)
}

fn expand_section(path: &Path, section: &str, cards: &mut Vec<String>, depth: usize) -> Result<()> {
    if depth > 8 {
        crate::fail!("{}: sections nest deeper than 8 at '{section}'", path.display());
    }
    let text = crate::files::read(path)?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut found = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        if !inside {
            if first == ".lib" && words.len() == 2 && words[1].eq_ignore_ascii_case(section) {
                inside = true;
                found = true;
            }
            continue;
        }
        if first == ".endl" {
            return Ok(());
        }
        let place = |name: &str| folder.join(name.trim_matches(|c| c == '"' || c == '\''));
        match first.as_str() {
            ".lib" if words.len() == 3 => expand_section(&place(words[1]), words[2], cards, depth + 1)?,
            ".include" | ".inc" if words.len() == 2 => {
                let file = place(words[1]);
                if !file.is_file() {
                    crate::fail!("{}:{}: included file {} is missing", path.display(), index + 1, file.display());
                }
                cards.push(format!(".include {}", file.display()));
            }
            ".param" => cards.push(line.trim().to_string()),
            word if word.starts_with('.') => {
                crate::fail!("{}:{}: unexpected card in section {section}: {}", path.display(), index + 1, line.trim())
            }
            _ => {}
        }
    }
    if found {
        crate::fail!("{}: section {section} has no .endl", path.display());
    }
    crate::fail!("{}: no section '.lib {section}'", path.display())
}

/// The kit's start-up lines with $PDK_ROOT/$PDK made absolute, plus one thread per run.
pub fn spiceinit(kit_spinit: &str, kit_folder: &Path) -> Result<String> {
    let (_, text) = crate::paths::read(kit_spinit)?;
    let mut lines = vec!["set num_threads=1".to_string()];
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let absolute = trimmed.replace("$PDK_ROOT/$PDK", &kit_folder.display().to_string());
        if absolute.contains("$PDK") {
            crate::fail!("{kit_spinit}: '{trimmed}' names $PDK in a way udcap can't make absolute");
        }
        lines.push(absolute);
    }
    Ok(lines.join("\n") + "\n")
}

/// The .subckt blocks of the named cells, in the order asked, and each cell's ports.
pub fn cell_subcircuits(cells_file: &str, names: &[&str]) -> Result<(String, BTreeMap<String, Vec<String>>)> {
    let (_, text) = crate::paths::read(cells_file)?;
    let mut blocks = String::new();
    let mut ports = BTreeMap::new();
    for name in names {
        if ports.contains_key(*name) {
            continue;
        }
        let header = format!(".subckt {name} ");
        let Some(start) = text.lines().position(|line| line.to_ascii_lowercase().starts_with(&header.to_ascii_lowercase())) else {
            crate::fail!("{cells_file}: no subcircuit {name}");
        };
        let lines: Vec<&str> = text.lines().skip(start).collect();
        let Some(end) = lines.iter().position(|line| line.trim().to_ascii_lowercase().starts_with(".ends")) else {
            crate::fail!("{cells_file}:{}: subcircuit {name} has no .ends", start + 1);
        };
        ports.insert(name.to_string(), lines[0].split_whitespace().skip(2).map(str::to_string).collect());
        for line in &lines[..=end] {
            blocks.push_str(line);
            blocks.push('\n');
        }
    }
    Ok((blocks, ports))
}

/// What one ngspice run printed: values by name, and the measures that failed.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Printed {
    pub values: BTreeMap<String, f64>,
    pub failed: Vec<String>,
    pub unreadable: BTreeMap<String, String>,
}

impl Printed {
    pub fn get(&self, name: &str) -> Result<f64> {
        match self.values.get(name) {
            Some(value) => Ok(*value),
            None if self.failed.iter().any(|failed| failed == name) => crate::fail!("measure {name} failed"),
            None if self.unreadable.contains_key(name) => crate::fail!("ngspice printed '{}', which is not a number", self.unreadable[name]),
            None => crate::fail!("measure {name} is missing from the ngspice output"),
        }
    }

    pub fn optional(&self, name: &str) -> Option<f64> {
        self.values.get(name).copied()
    }
}

/// Reads `name = number` lines; a failed measure is recorded, any other error line fails.
pub fn parse_output(text: &str) -> Result<Printed> {
    let mut printed = Printed::default();
    for line in text.lines() {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if lower.starts_with("meas") && lower.ends_with("failed!") {
            if let Some(name) = trimmed.split_whitespace().nth(2) {
                printed.failed.push(name.to_ascii_lowercase());
            }
            continue;
        }
        if lower.starts_with("error: measure") {
            continue;
        }
        if lower.starts_with("error")
            || lower.contains("timestep too small")
            || lower.contains("simulation(s) aborted")
            || lower.contains("no such vector")
            || lower.contains("unable to open")
            || lower.contains("undefined parameter")
        {
            crate::fail!("ngspice: {trimmed}");
        }
        let Some((name, rest)) = trimmed.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || name.chars().next().is_some_and(|c| c.is_ascii_digit()) {
            continue;
        }
        let Some(word) = rest.split_whitespace().next() else { continue };
        match word.parse::<f64>() {
            Ok(value) if value.is_finite() => {
                printed.values.insert(name.to_ascii_lowercase(), value);
            }
            _ => {
                printed.unreadable.insert(name.to_ascii_lowercase(), trimmed.to_string());
            }
        }
    }
    Ok(printed)
}

pub struct Run {
    pub folder: PathBuf,
    pub deck: String,
    /// Variables to set (Some) or remove (None) for this run only
    pub environment: Vec<(String, Option<String>)>,
}

/// ngspice -b in the run folder, with the folder's own .spiceinit and nothing from HOME.
pub fn run(run: &Run) -> Result<String> {
    let log = run.folder.join(format!("{}.log", run.deck.trim_end_matches(".sp")));
    let mut command = Command::new("ngspice");
    command.arg("-b").arg(&run.deck).current_dir(&run.folder).env("SPICE_USERINIT_DIR", &run.folder).env("OMP_NUM_THREADS", "1");
    for (name, value) in &run.environment {
        match value {
            Some(value) => command.env(name, value),
            None => command.env_remove(name),
        };
    }
    let output = command
        .output()
        .map_err(|error| Error(format!("can't start ngspice: {error}")))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    crate::files::write(&log, &text)?;
    if !output.status.success() {
        crate::fail!("ngspice exited with {} on {}; see {}", output.status, run.deck, log.display());
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_measures_and_prints() {
        let text = "vmax                =  2.256353e-01 at=  4.195000e-10\nrh = 7.039510e+02\nNo. of Data Rows : 3014\n";
        let printed = parse_output(text).unwrap();
        assert_eq!(printed.get("vmax").unwrap(), 0.2256353);
        assert_eq!(printed.get("rh").unwrap(), 703.951);
    }

    #[test]
    fn failed_measure_is_recorded_not_defaulted() {
        let text = "Error: measure  sa  trig(TARG) : out of interval\n meas tran sa trig v(a) val=0.1 rise=1 targ v(a) val=1 rise=1 failed!\n";
        let printed = parse_output(text).unwrap();
        assert_eq!(printed.failed, vec!["sa".to_string()]);
        assert!(printed.get("sa").is_err());
        assert!(printed.optional("sa").is_none());
    }

    #[test]
    fn other_errors_fail() {
        assert!(parse_output("Error: print: no such variable.\n").is_err());
        assert!(parse_output("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n").is_err());
        assert!(parse_output("peak = nan\n").unwrap().get("peak").is_err());
        assert!(parse_output("peak = garbled\n").unwrap().get("peak").is_err());
    }

    #[test]
    fn missing_section_fails() {
        let dir = std::env::temp_dir().join(format!("udcap-lib-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let file = dir.join("models.lib");
        std::fs::write(&file, ".lib tt\n.param a=1\n.include x.spice\n.endl tt\n").unwrap();
        std::fs::write(dir.join("x.spice"), "* x\n").unwrap();
        let named = file.display().to_string();
        assert_eq!(model_section(&named, "tt").unwrap().len(), 2);
        assert!(model_section(&named, "ss").is_err());
        std::fs::write(&file, ".lib tt\n.include y.spice\n.endl tt\n").unwrap();
        assert!(model_section(&named, "tt").is_err());
        std::fs::write(&file, ".lib tt\n.param a=1\n").unwrap();
        assert!(model_section(&named, "tt").is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
