use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

// Write the section out as plain .include lines with absolute paths, because ngspice loads
// .lib FILE SECTION far slower than the same files included.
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

// kit start-up lines, paths absolute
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

// subcircuits and ports of cells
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
        let is_card = |line: &str, card: &str| line.trim().to_ascii_lowercase().starts_with(card);
        let next = lines.iter().skip(1).position(|line| is_card(line, ".ends") || is_card(line, ".subckt")).map(|offset| offset + 1);
        let Some(end) = next.filter(|&end| is_card(lines[end], ".ends")) else {
            crate::fail!("{cells_file}:{}: subcircuit {name} has no .ends before the next .subckt or the end of the file", start + 1);
        };
        ports.insert(name.to_string(), header_ports(&lines[..end], name).map_err(|problem| Error(format!("{cells_file}:{}: {problem}", start + 1)))?);
        for line in &lines[..=end] {
            blocks.push_str(line);
            blocks.push('\n');
        }
    }
    Ok((blocks, ports))
}

// .subckt ports with continuations
fn header_ports(lines: &[&str], name: &str) -> std::result::Result<Vec<String>, String> {
    let mut words: Vec<&str> = lines[0].split_whitespace().skip(2).collect();
    for line in lines[1..].iter().take_while(|line| line.trim_start().starts_with('+')) {
        words.extend(line.trim_start()[1..].split_whitespace());
    }
    let mut ports: Vec<String> = Vec::new();
    for word in words {
        if word.contains('=') || word.eq_ignore_ascii_case("params:") {
            return Err(format!("subcircuit {name} takes parameters ({word}); the bench places cells by ports alone"));
        }
        if ports.iter().any(|port| port == word) {
            return Err(format!("subcircuit {name} names port {word} twice"));
        }
        ports.push(word.to_string());
    }
    if ports.is_empty() {
        return Err(format!("subcircuit {name} has no ports"));
    }
    Ok(ports)
}

// measures of one run
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Printed {
    pub values: BTreeMap<String, f64>,
    pub failed: Vec<String>,
}

impl Printed {
    pub fn get(&self, name: &str) -> Result<f64> {
        match self.values.get(name) {
            Some(value) => Ok(*value),
            None if self.failed.iter().any(|failed| failed == name) => crate::fail!("measure {name} failed"),
            None => crate::fail!("measure {name} is missing from the ngspice output"),
        }
    }

    pub fn optional(&self, name: &str) -> Option<f64> {
        self.values.get(name).copied()
    }
}

// batch run's closing note
pub const FINISHED: &str = "Note: Simulation executed from .control section";

// measures of ngspice's output
pub fn parse_output(text: &str) -> Result<Printed> {
    parse_named(text, "ngspice output")
}

// measures of a log file
pub fn read_log(path: &Path) -> Result<Printed> {
    parse_named(&crate::files::read(path)?, &path.display().to_string())
}

// The closing note must follow the last measure, because a log cut off inside a number still parses.
fn parse_named(text: &str, source: &str) -> Result<Printed> {
    let mut printed = Printed::default();
    let mut last_measure = None;
    let mut finished = false;
    for (index, line) in text.lines().enumerate() {
        let at = index + 1;
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if trimmed == FINISHED {
            finished = true;
            continue;
        }
        if lower.starts_with("meas") && lower.ends_with("failed!") {
            let Some(name) = trimmed.split_whitespace().nth(2) else {
                crate::fail!("{source}:{at}: a failed measure without a name: {trimmed}");
            };
            printed.failed.push(name.to_ascii_lowercase());
            (last_measure, finished) = (Some(at), false);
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
            crate::fail!("{source}:{at}: ngspice: {trimmed}");
        }
        let Some((name, rest)) = trimmed.split_once('=') else { continue };
        let name = name.trim();
        if !is_identifier(name) {
            continue;
        }
        let value = measure_value(rest).map_err(|problem| Error(format!("{source}:{at}: measure line '{trimmed}' {problem}")))?;
        printed.values.insert(name.to_ascii_lowercase(), value);
        (last_measure, finished) = (Some(at), false);
    }
    if !finished {
        let place = last_measure.map_or(source.to_string(), |line| format!("{source}:{line}"));
        let after = if last_measure.is_some() { "after its last measure" } else { "anywhere" };
        crate::fail!("{place}: the log has no '{FINISHED}' {after}, so the run did not finish");
    }
    Ok(printed)
}

fn is_identifier(name: &str) -> bool {
    !name.is_empty()
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
        && name.chars().next().is_some_and(|c| !c.is_ascii_digit())
}

// value first, then key= pairs
fn measure_value(rest: &str) -> std::result::Result<f64, String> {
    let finite = |word: &str| match word.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("does not parse whole: '{word}' is not a finite number")),
    };
    let mut words = rest.split_whitespace();
    let value = finite(words.next().ok_or("has no value")?)?;
    while let Some(word) = words.next() {
        let Some((key, number)) = word.split_once('=') else {
            return Err(format!("does not parse whole: '{word}' follows the value"));
        };
        if !is_identifier(key) {
            return Err(format!("does not parse whole: '{word}' follows the value"));
        }
        let number = if number.is_empty() { words.next().ok_or(format!("has no number after '{key}='"))? } else { number };
        finite(number)?;
    }
    Ok(value)
}

pub struct Run {
    pub folder: PathBuf,
    pub deck: String,
    pub environment: Vec<(String, Option<String>)>, // set (Some) or removed (None) for this run
}

// SPICE_USERINIT_DIR makes ngspice read the folder's .spiceinit instead of the one in HOME.
pub fn run(run: &Run) -> Result<String> {
    let log = run.folder.join(format!("{}.log", run.deck.trim_end_matches(".sp")));
    if !run.folder.is_dir() {
        crate::fail!("can't run {} in {}: no such folder", run.deck, run.folder.display());
    }
    let mut command = Command::new("ngspice");
    command.arg("-b").arg(&run.deck).current_dir(&run.folder).env("SPICE_USERINIT_DIR", &run.folder).env("OMP_NUM_THREADS", "1");
    for (name, value) in &run.environment {
        match value {
            Some(value) => command.env(name, value),
            None => command.env_remove(name),
        };
    }
    let output = command.output().map_err(|error| match error.kind() {
        std::io::ErrorKind::NotFound => Error(format!(
            "ngspice is not on PATH (needed to run {} in {}); PATH is {}",
            run.deck,
            run.folder.display(),
            search_path(&run.environment)
        )),
        _ => Error(format!("can't start ngspice -b {} in {}: {error}", run.deck, run.folder.display())),
    })?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    crate::files::write(&log, &text)?;
    if !output.status.success() {
        crate::fail!("ngspice exited with {} on {} in {}; {}", output.status, run.deck, run.folder.display(), excerpt(&text));
    }
    Ok(text)
}

// PATH the run sees
fn search_path(environment: &[(String, Option<String>)]) -> String {
    let set = environment.iter().rev().find(|(name, _)| name == "PATH").map(|(_, value)| value.clone());
    match set.unwrap_or_else(|| std::env::var("PATH").ok()) {
        Some(path) if !path.is_empty() => format!("'{path}'"),
        _ => "unset".to_string(),
    }
}

const EXCERPT_LINES: usize = 3; // log lines quoted from the first error on
const TAIL_LINES: usize = 5; // last log lines quoted when there is no error line

/// The log is quoted in the error message because a failed run's folder, log included, is removed.
pub fn excerpt(text: &str) -> String {
    let lines: Vec<&str> = text.lines().map(str::trim_end).filter(|line| !line.trim().is_empty()).collect();
    let first_error = lines.iter().position(|line| {
        let lower = line.trim().to_ascii_lowercase();
        lower.starts_with("error") && !lower.starts_with("error: measure")
    });
    let (heading, quoted) = match first_error {
        Some(start) => ("the log's first error", &lines[start..lines.len().min(start + EXCERPT_LINES)]),
        None if lines.is_empty() => return "the log is empty".to_string(),
        None => ("the log ends", &lines[lines.len().saturating_sub(TAIL_LINES)..]),
    };
    let mut shown = format!("{heading}:");
    for line in quoted {
        shown += &format!("\n    {}", line.trim());
    }
    shown
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells;

    fn finished(text: &str) -> String {
        format!("{text}{FINISHED} \n")
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-ngspice-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    // MEASURES

    #[test]
    fn reads_measures_and_prints() {
        let text = "vmax                =  2.256353e-01 at=  4.195000e-10\nrh = 7.039510e+02\nNo. of Data Rows : 3014\n\
                    rise_delay = 4.319186e-10 targ=  5.569186e-10 trig=  1.250000e-10\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";
        let printed = parse_output(&finished(text)).unwrap();
        assert_eq!(printed.get("vmax").unwrap(), 0.2256353);
        assert_eq!(printed.get("rh").unwrap(), 703.951);
        assert_eq!(printed.get("rise_delay").unwrap(), 4.319186e-10);
        assert_eq!(printed.values.len(), 3);
    }

    #[test]
    fn failed_measure_is_recorded_not_defaulted() {
        let text = "Error: measure  sa  trig(TARG) : out of interval\n meas tran sa trig v(a) val=0.1 rise=1 targ v(a) val=1 rise=1 failed!\n";
        let printed = parse_output(&finished(text)).unwrap();
        assert_eq!(printed.failed, vec!["sa".to_string()]);
        assert!(printed.get("sa").is_err());
        assert!(printed.optional("sa").is_none());
    }

    #[test]
    fn other_errors_fail() {
        assert!(parse_output(&finished("Error: print: no such variable.\n")).is_err());
        let error = parse_output(&finished("a = 1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-10\n")).unwrap_err();
        assert!(error.0.starts_with("ngspice output:2: ngspice: doAnalyses"), "{error}");
    }

    #[test]
    fn a_measure_that_does_not_parse_whole_fails_with_its_line() {
        for (line, problem) in [
            ("peak = nan", "not a finite number"),
            ("peak = inf", "not a finite number"),
            ("peak = garbled", "not a finite number"),
            ("peak = 1.7e", "not a finite number"),
            ("peak = 1.7 volts", "'volts' follows the value"),
            ("peak = 1.8 at=", "no number after 'at='"),
            ("peak = 1.8 at= 1.9e-1x", "not a finite number"),
            ("peak =", "has no value"),
        ] {
            let error = parse_output(&finished(&format!("supply = 1.8\n{line}\n"))).unwrap_err();
            assert!(error.0.starts_with("ngspice output:2: measure line") && error.0.contains(problem), "{line}: {error}");
        }
        assert_eq!(parse_output(&finished("peak = 1.8 at=1.9e-10\n")).unwrap().get("peak").unwrap(), 1.8);
    }

    // FINISHED RUN

    #[test]
    fn a_log_cut_off_after_a_number_fails() {
        let error = parse_output("supply = 1.8\nhold_low_v = 7.0e-3\nhold_high_v = 1.7").unwrap_err();
        assert!(error.0.starts_with("ngspice output:3: the log has no 'Note: Simulation executed"), "{error}");
    }

    #[test]
    fn the_closing_note_must_follow_the_last_measure() {
        assert!(parse_output(&finished("a = 1\nb = 2\n")).is_ok());
        let error = parse_output(&format!("a = 1\n{FINISHED}\nb = 2\n")).unwrap_err();
        assert!(error.0.starts_with("ngspice output:3:"), "{error}");
        let failed_last = format!("a = 1\n{FINISHED}\nmeas tran b when v(x)=1 rise=1 failed!\n");
        assert!(parse_output(&failed_last).is_err());
        assert!(parse_output("").is_err());
        assert!(parse_output(&finished("")).unwrap().values.is_empty());
    }

    #[test]
    fn a_log_file_error_names_the_file_and_line() {
        let folder = scratch("log");
        let log = folder.join("run.log");
        std::fs::write(&log, finished("supply = 1.8\nhold_high_v = 1.7.3\n")).unwrap();
        let error = read_log(&log).unwrap_err();
        assert!(error.0.starts_with(&format!("{}:2: measure line", log.display())), "{error}");
        std::fs::write(&log, "supply = 1.8\nhold_high_v = 1.7").unwrap();
        let error = read_log(&log).unwrap_err();
        assert!(error.0.starts_with(&format!("{}:2: the log has no", log.display())), "{error}");
        std::fs::write(&log, finished("supply = 1.8\n")).unwrap();
        assert_eq!(read_log(&log).unwrap().get("supply").unwrap(), 1.8);
        let missing = folder.join("absent.log");
        assert!(read_log(&missing).unwrap_err().0.contains("absent.log"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn ngspice_not_on_path_is_named() {
        let folder = scratch("path");
        let run = Run { folder: folder.clone(), deck: "x.sp".into(), environment: vec![("PATH".into(), Some(folder.display().to_string()))] };
        let error = super::run(&run).unwrap_err();
        let expected = format!("ngspice is not on PATH (needed to run x.sp in {}); PATH is '{}'", folder.display(), folder.display());
        assert_eq!(error.0, expected);

        // missing folder, not missing ngspice
        let missing = Run { folder: folder.join("absent"), ..run };
        let error = super::run(&missing).unwrap_err();
        assert!(error.0.starts_with("can't run x.sp in") && error.0.ends_with("absent: no such folder"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_failed_run_quotes_its_log() {
        let folder = scratch("failed-run");
        std::fs::write(folder.join("bad.sp"), "bad deck\nv1 a 0 1\nr1 a 0 foo\n.control\nrun\n.endc\n.end\n").unwrap();
        let run = Run { folder: folder.clone(), deck: "bad.sp".into(), environment: Vec::new() };
        let error = super::run(&run).unwrap_err();
        assert!(error.0.starts_with("ngspice exited with exit status: 1 on bad.sp in"), "{error}");
        assert!(error.0.contains("the log's first error:\n    Error on line 3") && error.0.contains("\n    r1 a 0 foo"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_log_without_an_error_line_is_quoted_by_its_end() {
        let text = "Circuit: x\n\nError: measure  sa  trig(TARG) : out of interval\na\nb\nc\nd\ne\n";
        assert_eq!(excerpt(text), "the log ends:\n    a\n    b\n    c\n    d\n    e");
        assert_eq!(excerpt("one\n"), "the log ends:\n    one");
        assert_eq!(excerpt("\n \n"), "the log is empty");
        assert_eq!(excerpt("x\nERROR: fatal error in ngspice, exit(1)\n"), "the log's first error:\n    ERROR: fatal error in ngspice, exit(1)");
    }

    // KIT FILES

    #[test]
    fn missing_section_fails() {
        let dir = scratch("lib");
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

    #[test]
    fn a_subckt_without_ends_fails() {
        let dir = scratch("cells");
        let file = dir.join("cells.spice");
        let named = file.display().to_string();
        std::fs::write(&file, "* cells\n.subckt inv A Y\nm1 Y A 0 0 n\n.ends\n.subckt buf A X\nm1 X A 0 0 n\n.ends\n").unwrap();
        let (blocks, ports) = cell_subcircuits(&named, &["buf", "inv"]).unwrap();
        assert!(blocks.starts_with(".subckt buf A X\n") && blocks.ends_with(".ends\n"), "{blocks}");
        assert_eq!(blocks.lines().count(), 6);
        assert_eq!(ports["inv"], ["A", "Y"]);

        // buf runs to the end
        std::fs::write(&file, ".subckt inv A Y\nm1 Y A 0 0 n\n.ends\n.subckt buf A X\nm1 X A 0 0 n\n").unwrap();
        let error = cell_subcircuits(&named, &["buf"]).unwrap_err();
        assert!(error.0.starts_with(&format!("{named}:4: subcircuit buf has no .ends")), "{error}");

        // inv runs into buf
        std::fs::write(&file, ".subckt inv A Y\nm1 Y A 0 0 n\n.subckt buf A X\nm1 X A 0 0 n\n.ends\n").unwrap();
        let error = cell_subcircuits(&named, &["inv"]).unwrap_err();
        assert!(error.0.starts_with(&format!("{named}:1: subcircuit inv has no .ends")), "{error}");
        assert!(cell_subcircuits(&named, &["nand"]).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn ports_run_on_over_continuation_lines() {
        let dir = scratch("ports");
        let file = dir.join("cells.spice");
        let named = file.display().to_string();
        std::fs::write(&file, ".subckt aoi A1 A2\n+ B1 VGND\n+VPWR Y\nm1 Y A1 0 0 n\n+ w=1\n.ends\n").unwrap();
        let (_, ports) = cell_subcircuits(&named, &["aoi"]).unwrap();
        assert_eq!(ports["aoi"], ["A1", "A2", "B1", "VGND", "VPWR", "Y"]);
        for (header, problem) in [
            (".subckt aoi A1 A2 A1 Y", "names port A1 twice"),
            (".subckt aoi A1 Y PARAMS: w=1", "takes parameters (PARAMS:)"),
            (".subckt aoi A1 Y w=1", "takes parameters (w=1)"),
            (".subckt aoi \n+", "has no ports"),
        ] {
            std::fs::write(&file, format!("* cells\n{header}\nm1 Y A1 0 0 n\n.ends\n")).unwrap();
            let error = cell_subcircuits(&named, &["aoi"]).unwrap_err();
            assert!(error.0.starts_with(&format!("{named}:2: subcircuit aoi")) && error.0.contains(problem), "{header}: {error}");
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn the_kit_netlist_gives_the_bench_cells_their_port_order() {
        let config = crate::kit::config("sky130A").unwrap();
        let names = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__clkbuf_4"];
        let (blocks, ports) = cell_subcircuits(&config.spice_cells, &names).unwrap();
        assert_eq!(ports[names[0]], ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(ports[names[1]], ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
        assert_eq!(blocks.matches(".ends").count(), 2);
    }

    #[test]
    fn every_project_cell_places_against_the_kit_netlist() {
        let table = cells::load().unwrap();
        let config = crate::kit::config("sky130A").unwrap();
        let names: Vec<&str> = table.cell.keys().map(String::as_str).collect();
        assert_eq!(names.len(), 5);
        let (_, ports) = cell_subcircuits(&config.spice_cells, &names).unwrap();
        for (cell, pins) in &table.cell {
            let line = cells::instance("x1", cell, &ports[cell], pins, &table.power["sky130A"], "in", "out").unwrap();
            assert_eq!(line.split_whitespace().count(), ports[cell].len() + 2, "{line}");
        }
    }

    #[test]
    fn a_pdk_path_that_cannot_be_made_absolute_fails() {
        let dir = scratch("spinit");
        let file = dir.join("spinit");
        let named = file.display().to_string();
        let kit = Path::new("/kits/sky130A");
        std::fs::write(&file, "* start-up\nset ngbehavior=hsa\nosdi $PDK_ROOT/$PDK/libs.tech/x.osdi\n").unwrap();
        let text = spiceinit(&named, kit).unwrap();
        assert_eq!(text, "set num_threads=1\nset ngbehavior=hsa\nosdi /kits/sky130A/libs.tech/x.osdi\n");
        for line in ["osdi $PDK/libs.tech/x.osdi", "osdi $PDK_ROOT/libs.tech/x.osdi", "osdi $PDK_ROOT/${PDK}/x.osdi"] {
            std::fs::write(&file, format!("{line}\n")).unwrap();
            let error = spiceinit(&named, kit).unwrap_err();
            assert!(error.0.contains("can't make absolute"), "{line}: {error}");
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
