use crate::error::{Error, Result};
use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

pub const SCRIPT: &str = "sta/read_spef.tcl";

pub const LOG: &str = "sta.log";

pub const END: &str = "udcap read_spef: end of report"; // last line of the script

pub const SPEF_CAP_TOLERANCE: f64 = 1e-3; // spef_cap_ratio off 1, design target

/// OpenSTA keeps capacitance in single precision, so the min and max of a wire of fixed
/// capacitors differ by about 1e-7 of their value. A larger spread means a derated or scaled net.
pub const SPREAD_TOLERANCE: f64 = 1e-6;

const FEMTO: f64 = 1e-15;

const UNITS: [&str; 7] = ["time", "capacitance", "resistance", "voltage", "current", "power", "distance"];

const CAPACITANCE_UNIT: &str = "1fF"; // set by the script

const TAIL_LINES: usize = 5;

const QUOTED_LINES: usize = 40; // of Warning, Error and Critical lines

const INPUTS: [&str; 3] = ["Liberty", "Verilog", "SPEF"]; // as read_spef takes them

// REPORT

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Range {
    pub min: f64, // F
    pub max: f64, // F
}

#[derive(Debug, Clone, PartialEq)]
pub struct NetReport {
    pub name: String,
    pub pin: Range,
    pub wire: Range,
    pub total: Range,
    pub drivers: usize,
    pub loads: usize,
    pub pins: usize,
    pub driver_pins: Vec<String>,
    pub load_pins: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaReport {
    pub victim: NetReport,
    pub aggressor: NetReport,
}

// RUNNER

/// One OpenSTA process in `folder`, which must be the run's own. Its output goes to sta.log there.
pub fn read_spef(folder: &Path, liberty: &Path, verilog: &Path, spef: &Path) -> Result<StaReport> {
    launch(folder, [liberty, verilog, spef], None)
}

fn launch(folder: &Path, inputs: [&Path; 3], search: Option<&Path>) -> Result<StaReport> {
    let spef = inputs[2].display().to_string();
    let script = crate::paths::in_root(SCRIPT)?;
    let named = [("UDCAP_LIBERTY", inputs[0]), ("UDCAP_VERILOG", inputs[1]), ("UDCAP_SPEF", inputs[2])];
    let (log, text) = run_in(folder, &script, &named, &[], &spef, search)?;
    complaints(&text, inputs)?;
    parse(&text, &log.display().to_string()).map_err(|error| Error(format!("OpenSTA's reading of {spef} fails: {error}")))
}

/// OpenSTA's Warning, Error and Critical lines, quoted whole under the inputs that they name. A
/// warning can come from any input, and a failed run's folder goes with its log.
fn complaints(text: &str, inputs: [&Path; 3]) -> Result<()> {
    let lines: Vec<&str> = text.lines().map(str::trim).filter(|line| is_complaint(line)).collect();
    if lines.is_empty() {
        return Ok(());
    }
    let mut named = Vec::new();
    for (kind, input) in INPUTS.iter().zip(inputs) {
        let shown = std::path::absolute(input).unwrap_or_else(|_| input.to_path_buf()).display().to_string();
        if lines.iter().any(|line| line.contains(&shown)) {
            named.push(format!("the {kind} {shown}"));
        }
    }
    let subject = if named.is_empty() {
        format!("{} with {} and {}", inputs[2].display(), inputs[0].display(), inputs[1].display())
    } else {
        named.join(" and ")
    };
    crate::fail!("OpenSTA's reading of {subject} fails; {}", printed(&lines))
}

fn printed(lines: &[&str]) -> String {
    let mut text = String::from("OpenSTA printed:");
    for line in lines.iter().take(QUOTED_LINES) {
        text += &format!("\n    {line}");
    }
    if lines.len() > QUOTED_LINES {
        text += &format!("\n    ({} more Warning, Error or Critical lines)", lines.len() - QUOTED_LINES);
    }
    text
}

/// One OpenSTA process on `script` in `folder`, which must be the run's own, with every input
/// named by its variable. Gives sta.log there and its text once sta exits with 0; `subject` names
/// what is read in the messages.
pub fn run_script(folder: &Path, script: &Path, inputs: &[(&str, &Path)], subject: &str) -> Result<(PathBuf, String)> {
    run_in(folder, script, inputs, &[], subject, None)
}

/// As run_script, with plain values beside the files, each named by its variable.
pub fn run_script_with(folder: &Path, script: &Path, inputs: &[(&str, &Path)], values: &[(&str, String)], subject: &str) -> Result<(PathBuf, String)> {
    run_in(folder, script, inputs, values, subject, None)
}

fn run_in(
    folder: &Path,
    script: &Path,
    inputs: &[(&str, &Path)],
    values: &[(&str, String)],
    subject: &str,
    search: Option<&Path>,
) -> Result<(PathBuf, String)> {
    if !folder.is_dir() {
        crate::fail!("can't run OpenSTA on {subject} in {}: no such folder", folder.display());
    }
    if !script.is_file() {
        crate::fail!("{}: the OpenSTA script is missing", script.display());
    }

    // inputs by absolute path, because sta runs in the folder
    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-threads", "1", "-exit"]).arg(script).current_dir(folder);
    for &(variable, path) in inputs {
        if !path.is_file() {
            crate::fail!("{}: no such file, so OpenSTA can't read it as ${variable}", path.display());
        }
        let absolute = std::path::absolute(path).map_err(|error| Error(format!("{}: {error}", path.display())))?;
        command.env(variable, absolute);
    }
    for (variable, value) in values {
        command.env(variable, value);
    }
    if let Some(search) = search {
        command.env("PATH", search);
    }

    // stdout and stderr into one log, in the order printed
    let log = folder.join(LOG);
    let file = std::fs::File::create(&log).map_err(|error| Error(format!("{}: {error}", log.display())))?;
    let copy = file.try_clone().map_err(|error| Error(format!("{}: {error}", log.display())))?;
    command.stdin(Stdio::null()).stdout(Stdio::from(copy)).stderr(Stdio::from(file));
    let status = command.status().map_err(|error| match error.kind() {
        std::io::ErrorKind::NotFound => Error(format!(
            "sta (OpenSTA) is not on PATH (needed to read {subject} in {}); PATH is {}",
            folder.display(),
            search_path(search)
        )),
        _ => Error(format!("can't start sta on {subject} in {}: {error}", folder.display())),
    })?;

    let text = crate::files::read(&log)?;
    if !status.success() {
        crate::fail!("OpenSTA exited with {status} reading {subject} in {}; {}", folder.display(), excerpt(&text));
    }
    Ok((log, text))
}

fn search_path(search: Option<&Path>) -> String {
    let path: Option<OsString> = match search {
        Some(search) => Some(search.as_os_str().to_owned()),
        None => std::env::var_os("PATH"),
    };
    match path {
        Some(path) if !path.is_empty() => format!("'{}'", PathBuf::from(path).display()),
        _ => "unset".to_string(),
    }
}

/// The log is quoted because a failed run's folder, log included, is removed.
fn excerpt(text: &str) -> String {
    let lines: Vec<&str> = text.lines().map(str::trim).filter(|line| !line.is_empty()).collect();
    let complaints: Vec<&str> = lines.iter().copied().filter(|line| is_complaint(line)).collect();
    if !complaints.is_empty() {
        return printed(&complaints);
    }
    if lines.is_empty() {
        return "its output is empty".to_string();
    }
    let tail: Vec<String> = lines[lines.len().saturating_sub(TAIL_LINES)..].iter().map(|line| format!("\n    {line}")).collect();
    format!("its output ends:{}", tail.concat())
}

/// A line that OpenSTA starts with Warning, Error or Critical.
pub fn is_complaint(line: &str) -> bool {
    let line = line.trim_start();
    ["Warning", "Error", "Critical"].iter().any(|word| line.starts_with(word))
}

// RATIO

/// OpenSTA's wire capacitance of the victim over c_self x L, from the mean of its min and max.
pub fn spef_cap_ratio(victim_wire: Range, c_self: f64, length: f64) -> Result<f64> {
    let Range { min, max } = victim_wire;
    if !(min.is_finite() && max.is_finite() && min > 0.0 && min <= max) {
        crate::fail!("victim wire capacitance {min:e} to {max:e} F is not a positive range");
    }
    let spread = (max - min) / max;
    if spread > SPREAD_TOLERANCE {
        crate::fail!(
            "victim wire capacitance {min:e} to {max:e} F: min and max differ by {spread:.2e} of max, more than {SPREAD_TOLERANCE:e}; a wire of fixed capacitors has one value"
        );
    }
    if !(c_self.is_finite() && c_self > 0.0 && length.is_finite() && length > 0.0) {
        crate::fail!("c_self {c_self:e} F/m and length {length:e} m must be positive");
    }
    Ok((min + max) / 2.0 / (c_self * length))
}

pub fn check_ratio(ratio: f64) -> Result<()> {
    if (ratio - 1.0).abs() <= SPEF_CAP_TOLERANCE {
        return Ok(());
    }
    crate::fail!("spef_cap_ratio {ratio:.7} is off 1 by more than {SPEF_CAP_TOLERANCE}: OpenSTA's wire capacitance of the victim is not c_self x L of the table")
}

// READER

/// Reads the output of sta/read_spef.tcl. Every line must parse, and the sections must come in the
/// script's order with the end line last.
pub fn parse(text: &str, source: &str) -> Result<StaReport> {
    let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim_end())).filter(|(_, line)| !line.is_empty()).collect();
    if let Some((at, line)) = lines.iter().find(|(_, line)| is_complaint(line)) {
        let others = lines.iter().filter(|(_, line)| is_complaint(line)).count() - 1;
        let more = if others > 0 { format!(" (and {others} more Warning, Error or Critical lines)") } else { String::new() };
        crate::fail!("{source}:{at}: OpenSTA: {}{more}", line.trim());
    }

    let mut reader = Reader { source, lines: &lines, at: 0 };
    reader.units()?;
    reader.annotation()?;
    let victim = reader.net("victim")?;
    let aggressor = reader.net("aggressor")?;
    reader.end()?;
    Ok(StaReport { victim, aggressor })
}

struct Reader<'a> {
    source: &'a str,
    lines: &'a [(usize, &'a str)],
    at: usize,
}

impl<'a> Reader<'a> {
    fn next(&mut self, expecting: &str) -> Result<(usize, &'a str)> {
        match self.lines.get(self.at) {
            Some(&(number, line)) => {
                self.at += 1;
                Ok((number, line))
            }
            None => crate::fail!("{}: the output ends where {expecting} was expected, so OpenSTA stopped early or its output was cut", self.source),
        }
    }

    // indented lines, or only those of one word
    fn indented(&mut self, one_word: bool) -> Vec<(usize, &'a str)> {
        let mut found = Vec::new();
        let wanted = |line: &str| line.starts_with(' ') && !(one_word && line.trim().contains(char::is_whitespace));
        while let Some(&(number, line)) = self.lines.get(self.at).filter(|(_, line)| wanted(line)) {
            found.push((number, line));
            self.at += 1;
        }
        found
    }

    fn unparsed(&self, at: usize, line: &str, expecting: &str) -> Error {
        Error(format!("{}:{at}: unparsed line '{line}' where {expecting} was expected", self.source))
    }

    fn units(&mut self) -> Result<()> {
        for unit in UNITS {
            let expecting = format!("the {unit} unit of report_units");
            let (at, line) = self.next(&expecting)?;
            let value = line.strip_prefix(' ').and_then(|rest| rest.strip_prefix(unit)).and_then(|rest| rest.strip_prefix(' '));
            let Some(value) = value.filter(|value| !value.is_empty() && !value.contains(char::is_whitespace)) else {
                return Err(self.unparsed(at, line, &expecting));
            };
            if unit == "capacitance" && value != CAPACITANCE_UNIT {
                crate::fail!("{}:{at}: capacitance unit {value}, not {CAPACITANCE_UNIT}; the report's capacitances are read as fF", self.source);
            }
        }
        Ok(())
    }

    fn annotation(&mut self) -> Result<()> {
        let expecting = "report_parasitic_annotation's count of unannotated drivers";
        let (at, line) = self.next(expecting)?;
        let unannotated = found(line, "unannotated drivers.").ok_or_else(|| self.unparsed(at, line, expecting))?;
        let names = self.indented(true);
        if names.len() != unannotated || names.iter().any(|(_, name)| name.starts_with("  ")) {
            crate::fail!("{}:{at}: '{line}' is followed by {} names, not one a line", self.source, names.len());
        }
        if unannotated > 0 {
            crate::fail!("{}:{at}: OpenSTA: {line} ({}); every net of the bench needs a *D_NET in the SPEF", self.source, listed(&names));
        }

        let expecting = "report_parasitic_annotation's count of partially unannotated drivers";
        let (at, line) = self.next(expecting)?;
        let partial = found(line, "partially unannotated drivers.").ok_or_else(|| self.unparsed(at, line, expecting))?;
        let names = self.indented(true);
        let drivers = names.iter().filter(|(_, name)| !name.starts_with("  ")).count();
        if drivers != partial || names.first().is_some_and(|(_, name)| name.starts_with("  ")) {
            crate::fail!("{}:{at}: '{line}' is followed by {drivers} drivers", self.source);
        }
        if partial > 0 {
            crate::fail!("{}:{at}: OpenSTA: {line} ({}); a *D_NET misses a pin of its net", self.source, listed(&names));
        }
        Ok(())
    }

    fn net(&mut self, name: &str) -> Result<NetReport> {
        let expecting = format!("report_net of {name}");
        let (at, line) = self.next(&expecting)?;
        if line != format!("Net {name}") {
            return Err(self.unparsed(at, line, &expecting));
        }
        let pin = self.range(name, "Pin capacitance")?;
        let wire = self.range(name, "Wire capacitance")?;
        let total = self.range(name, "Total capacitance")?;
        let drivers = self.count(name, "Number of drivers")?;
        let loads = self.count(name, "Number of loads")?;
        let pins = self.count(name, "Number of pins")?;
        let driver_pins = self.pins(name, "Driver pins", drivers, false)?;
        let load_pins = self.pins(name, "Load pins", loads, true)?;
        Ok(NetReport { name: name.to_string(), pin, wire, total, drivers, loads, pins, driver_pins, load_pins })
    }

    fn field(&mut self, net: &str, label: &str) -> Result<(usize, &'a str, &'a str)> {
        let expecting = format!("the {label} of net {net}");
        let (at, line) = self.next(&expecting)?;
        match line.strip_prefix(' ').and_then(|rest| rest.strip_prefix(label)).and_then(|rest| rest.strip_prefix(": ")) {
            Some(value) => Ok((at, line, value)),
            None => Err(self.unparsed(at, line, &expecting)),
        }
    }

    fn range(&mut self, net: &str, label: &str) -> Result<Range> {
        let (at, line, value) = self.field(net, label)?;
        self.parse_range(at, line, value)
    }

    fn parse_range(&self, at: usize, line: &str, value: &str) -> Result<Range> {
        let Some(range) = femtofarads(value) else {
            return Err(self.unparsed(at, line, "a capacitance min-max in fF"));
        };
        if range.min > range.max {
            crate::fail!("{}:{at}: min above max in '{}'", self.source, line.trim());
        }
        Ok(range)
    }

    fn count(&mut self, net: &str, label: &str) -> Result<usize> {
        let (at, line, value) = self.field(net, label)?;
        value.parse().map_err(|_| self.unparsed(at, line, &format!("the {label} of net {net}")))
    }

    // pin, direction, (cell) and, on a load, its capacitance
    fn pins(&mut self, net: &str, heading: &str, count: usize, loads: bool) -> Result<Vec<String>> {
        let expecting = format!("the {heading} of net {net}");
        let (at, line) = self.next(&expecting)?;
        if line != heading {
            return Err(self.unparsed(at, line, &expecting));
        }
        let listed = self.indented(false);
        if listed.len() != count {
            crate::fail!("{}:{at}: net {net} lists {} {heading}, but its count is {count}", self.source, listed.len());
        }
        let mut names = Vec::new();
        for (at, line) in listed {
            let words: Vec<&str> = line.split_whitespace().collect();
            let cell = words.get(2).is_some_and(|cell| cell.len() > 2 && cell.starts_with('(') && cell.ends_with(')'));
            if !line.starts_with(" ") || line.starts_with("  ") || !cell || words.len() != 3 + usize::from(loads) {
                return Err(self.unparsed(at, line, &format!("a pin of the {heading} of net {net}")));
            }
            if loads {
                self.parse_range(at, line, words[3])?;
            }
            names.push(words[0].to_string());
        }
        Ok(names)
    }

    fn end(&mut self) -> Result<()> {
        let expecting = format!("the end line '{END}'");
        let (at, line) = self.next(&expecting)?;
        if line != END {
            return Err(self.unparsed(at, line, &expecting));
        }
        if let Some(&(at, line)) = self.lines.get(self.at) {
            return Err(self.unparsed(at, line, "nothing after the end line"));
        }
        Ok(())
    }
}

// "Found N WHAT"
fn found(line: &str, what: &str) -> Option<usize> {
    line.strip_prefix("Found ")?.strip_suffix(what)?.strip_suffix(' ')?.parse().ok()
}

fn listed(names: &[(usize, &str)]) -> String {
    names.iter().map(|(_, name)| name.trim()).collect::<Vec<_>>().join(", ")
}

// "a-b" or "a", in F
fn femtofarads(value: &str) -> Option<Range> {
    let number = |word: &str| word.parse::<f64>().ok().filter(|number| number.is_finite()).map(|number| number * FEMTO);
    let split = value.char_indices().skip(1).find(|&(index, c)| c == '-' && value[..index].ends_with(|before: char| before.is_ascii_digit() || before == '.'));
    match split {
        Some((index, _)) => Some(Range { min: number(&value[..index])?, max: number(&value[index + 1..])? }),
        None => number(value).map(|single| Range { min: single, max: single }),
    }
}

/// A copy of the kit's tt Liberty in `folder` with inv_2's first index_1 value replaced by the word
/// garbled, and the line number of that index.
#[cfg(test)]
pub fn garbled_liberty(folder: &Path) -> (PathBuf, usize) {
    let kit = crate::paths::expand("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").unwrap();
    let text = crate::files::read(&kit).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let cell = lines.iter().position(|line| line.trim() == "cell (\"sky130_fd_sc_hd__inv_2\") {").unwrap();
    let at = cell + lines[cell..].iter().position(|line| line.trim_start().starts_with("index_1(\"")).unwrap();
    let (head, tail) = lines[at].split_once("index_1(\"").unwrap();
    let rest = tail.split_once(',').unwrap().1;
    lines[at] = format!("{head}index_1(\"garbled,{rest}");
    let path = folder.join("sky130_fd_sc_hd__tt_025C_1v80.garbled.lib");
    crate::files::write(&path, lines.join("\n") + "\n").unwrap();
    (path, at + 1)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = " time 1ns
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1nW
 distance 1um
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
Net victim
 Pin capacitance: 4.276000-4.642000
 Wire capacitance: 20.417999-20.417999
 Total capacitance: 24.693998-25.059999
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 vd/Y output (sky130_fd_sc_hd__inv_2)

Load pins
 vr/A input (sky130_fd_sc_hd__inv_2) 4.276000-4.642000

Net aggressor
 Pin capacitance: 6.676000-7.337000
 Wire capacitance: 15.417998-15.418000
 Total capacitance: 22.093998-22.755001
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 ad/X output (sky130_fd_sc_hd__buf_8)

Load pins
 ar/A input (sky130_fd_sc_hd__buf_8) 6.676000-7.337000

udcap read_spef: end of report
";

    fn failing(text: &str) -> String {
        parse(text, "sta.log").unwrap_err().0
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    // READER

    #[test]
    fn a_clean_report_reads_in_farads() {
        let report = parse(CLEAN, "sta.log").unwrap();
        let victim = &report.victim;
        assert!(close(victim.wire.min, 20.417999e-15) && close(victim.wire.max, 20.417999e-15), "{victim:?}");
        assert!(close(victim.pin.min, 4.276e-15) && close(victim.pin.max, 4.642e-15));
        assert!(close(victim.total.max, 25.059999e-15));
        assert_eq!((victim.drivers, victim.loads, victim.pins), (1, 1, 2));
        assert_eq!((victim.driver_pins.as_slice(), victim.load_pins.as_slice()), (&["vd/Y".to_string()][..], &["vr/A".to_string()][..]));
        assert!(close(report.aggressor.wire.min, 15.417998e-15) && close(report.aggressor.wire.max, 15.418e-15));
        assert_eq!(report.aggressor.name, "aggressor");
    }

    #[test]
    fn a_warning_or_error_line_fails_quoting_it() {
        let warned = format!("Warning 1647: line.spef line 31, pin vr:Q not found.\n{CLEAN}");
        assert_eq!(failing(&warned), "sta.log:1: OpenSTA: Warning 1647: line.spef line 31, pin vr:Q not found.");
        let twice = format!("Warning 1652: x\n{CLEAN}Error: 1570 No network has been linked.\n");
        assert_eq!(failing(&twice), "sta.log:1: OpenSTA: Warning 1652: x (and 1 more Warning, Error or Critical lines)");
        let late = CLEAN.replace("Net aggressor\n", "Error: read_spef.tcl, 22 net aggressor not found.\n");
        assert!(failing(&late).starts_with("sta.log:24: OpenSTA: Error: read_spef.tcl, 22"), "{}", failing(&late));
        let critical = format!("Critical 226: InternalPower.cc line 166, unsupported table axes\n{CLEAN}");
        assert_eq!(failing(&critical), "sta.log:1: OpenSTA: Critical 226: InternalPower.cc line 166, unsupported table axes");
    }

    #[test]
    fn unannotated_drivers_fail_with_their_names() {
        let text = CLEAN.replace("Found 0 unannotated drivers.\n", "Found 4 unannotated drivers.\n ain\n vin\n ar/X\n vr/Y\n");
        assert_eq!(
            failing(&text),
            "sta.log:8: OpenSTA: Found 4 unannotated drivers. (ain, vin, ar/X, vr/Y); every net of the bench needs a *D_NET in the SPEF"
        );

        // count and names disagree
        let short = CLEAN.replace("Found 0 unannotated drivers.\n", "Found 4 unannotated drivers.\n ain\n");
        assert!(failing(&short).contains("followed by 1 names"), "{}", failing(&short));
    }

    #[test]
    fn a_partially_unannotated_driver_fails() {
        let text = CLEAN.replace("Found 0 partially unannotated drivers.\n", "Found 1 partially unannotated drivers.\n vd/Y\n  vr/A\n");
        assert_eq!(failing(&text), "sta.log:9: OpenSTA: Found 1 partially unannotated drivers. (vd/Y, vr/A); a *D_NET misses a pin of its net");
        let loads_only = CLEAN.replace("Found 0 partially unannotated drivers.\n", "Found 1 partially unannotated drivers.\n  vr/A\n");
        assert!(failing(&loads_only).contains("is followed by 0 drivers"), "{}", failing(&loads_only));
    }

    #[test]
    fn a_truncated_report_fails() {
        let no_end = CLEAN.replace(&format!("{END}\n"), "");
        assert_eq!(
            failing(&no_end),
            format!("sta.log: the output ends where the end line '{END}' was expected, so OpenSTA stopped early or its output was cut")
        );

        // cut inside the aggressor's block
        let cut = &CLEAN[..CLEAN.find(" Wire capacitance: 15.4").unwrap() + 10];
        assert!(failing(cut).starts_with("sta.log:26: unparsed line ' Wire capa' where the Wire capacitance of net aggressor"), "{}", failing(cut));
        let cut = &CLEAN[..CLEAN.find("Net aggressor").unwrap() + 14];
        assert!(failing(cut).starts_with("sta.log: the output ends where the Pin capacitance of net aggressor"), "{}", failing(cut));

        // sections missing
        for (section, expected) in [
            (" time 1ns\n", "sta.log:1: unparsed line ' capacitance 1fF' where the time unit"),
            ("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n", "sta.log:8: unparsed line 'Net victim' where report_parasitic_annotation's count of unannotated"),
            ("Net victim\n", "sta.log:10: unparsed line ' Pin capacitance: 4.276000-4.642000' where report_net of victim"),
        ] {
            let text = CLEAN.replacen(section, "", 1);
            assert!(failing(&text).starts_with(expected), "{}", failing(&text));
        }
        assert!(failing("").starts_with("sta.log: the output ends where the time unit"));
        let aggressor_gone = &CLEAN[..CLEAN.find("Net aggressor").unwrap()];
        assert!(failing(aggressor_gone).starts_with("sta.log: the output ends where report_net of aggressor"));
    }

    #[test]
    fn a_garbled_line_fails_quoting_it() {
        for (good, garbled, at) in [
            (" Wire capacitance: 20.417999-20.417999", " Wire capacitance: 20.41x999-20.417999", 12),
            (" Wire capacitance: 20.417999-20.417999", " Wire capacitance: 20.417999-", 12),
            (" Number of loads: 1\n Number of pins: 2\n\nDriver", " Number of loads: one\n Number of pins: 2\n\nDriver", 15),
            (" vd/Y output (sky130_fd_sc_hd__inv_2)", " vd/Y output sky130_fd_sc_hd__inv_2", 19),
            (" power 1nW", " power 1 nW", 6),
            ("Found 0 partially", "Found no partially", 9),
        ] {
            let text = CLEAN.replacen(good, garbled, 1);
            assert!(failing(&text).starts_with(&format!("sta.log:{at}: unparsed line")), "{garbled}: {}", failing(&text));
        }
        let trailing = format!("{CLEAN}spare\n");
        assert!(failing(&trailing).contains("unparsed line 'spare' where nothing after the end line"));
        let extra_load = CLEAN.replacen(" vr/A input (sky130_fd_sc_hd__inv_2) 4.276000-4.642000\n", " vr/A input (sky130_fd_sc_hd__inv_2) 4.276000-4.642000\n vx/A input (x) 1-1\n", 1);
        assert!(failing(&extra_load).contains("net victim lists 2 Load pins, but its count is 1"));
    }

    #[test]
    fn a_capacitance_unit_other_than_femtofarads_fails() {
        for unit in ["1pF", "10fF", "1F"] {
            let text = CLEAN.replace(" capacitance 1fF", &format!(" capacitance {unit}"));
            assert_eq!(failing(&text), format!("sta.log:2: capacitance unit {unit}, not 1fF; the report's capacitances are read as fF"));
        }
    }

    #[test]
    fn min_above_max_fails() {
        let text = CLEAN.replace("Wire capacitance: 15.417998-15.418000", "Wire capacitance: 15.418001-15.418000");
        assert_eq!(failing(&text), "sta.log:26: min above max in 'Wire capacitance: 15.418001-15.418000'");
        let load = CLEAN.replace("(sky130_fd_sc_hd__inv_2) 4.276000-4.642000", "(sky130_fd_sc_hd__inv_2) 4.642000-4.276000");
        assert!(failing(&load).starts_with("sta.log:22: min above max"), "{}", failing(&load));
    }

    #[test]
    fn ranges_read_with_signs_and_single_values() {
        let range = |value: &str| femtofarads(value).map(|range| (range.min / FEMTO, range.max / FEMTO));
        let near = |found: Option<(f64, f64)>, min: f64, max: f64| found.is_some_and(|(low, high)| close(low, min) && close(high, max));
        assert!(near(range("4.276000-4.642000"), 4.276, 4.642));
        assert!(near(range("-1.5--0.5"), -1.5, -0.5));
        assert!(near(range("-1.5-2"), -1.5, 2.0));
        assert!(near(range("20.418"), 20.418, 20.418));
        for garbled in ["", "-", "1-", "-1-", "1--", "nan-1", "inf", "1-2-3", "1e-"] {
            assert_eq!(range(garbled), None, "{garbled}");
        }
    }

    // RATIO

    #[test]
    fn the_ratio_is_the_mean_wire_capacitance_over_c_self_times_length() {
        let wire = Range { min: 115.0e-15, max: 115.0001e-15 };
        let ratio = spef_cap_ratio(wire, 2.3e-10, 500e-6).unwrap();
        assert!(close(ratio, 115.00005 / 115.0), "{ratio}");
    }

    #[test]
    fn min_and_max_must_agree_to_a_millionth() {
        let inside = Range { min: 1e-13 * (1.0 - 0.9e-6), max: 1e-13 };
        assert!(spef_cap_ratio(inside, 2e-10, 500e-6).is_ok());
        let past = Range { min: 1e-13 * (1.0 - 1.1e-6), max: 1e-13 };
        let error = spef_cap_ratio(past, 2e-10, 500e-6).unwrap_err();
        assert!(error.0.contains("min and max differ by 1.10e-6 of max, more than 1e-6"), "{error}");
    }

    #[test]
    fn a_ratio_from_bad_numbers_fails() {
        let wire = Range { min: 1e-13, max: 1e-13 };
        for (wire, c_self, length) in [
            (Range { min: 0.0, max: 0.0 }, 2e-10, 5e-4),
            (Range { min: 2e-13, max: 1e-13 }, 2e-10, 5e-4),
            (Range { min: f64::NAN, max: 1e-13 }, 2e-10, 5e-4),
            (wire, 0.0, 5e-4),
            (wire, 2e-10, f64::INFINITY),
            (wire, f64::NAN, 5e-4),
        ] {
            assert!(spef_cap_ratio(wire, c_self, length).is_err(), "{wire:?} {c_self} {length}");
        }
    }

    #[test]
    fn a_ratio_just_past_a_tenth_of_a_percent_fails() {
        for ratio in [1.0011, 0.9989, f64::NAN, f64::INFINITY] {
            let error = check_ratio(ratio).unwrap_err();
            assert!(error.0.contains("off 1 by more than 0.001"), "{error}");
        }
        for ratio in [1.0009, 0.9991, 1.0] {
            assert!(check_ratio(ratio).is_ok(), "{ratio}");
        }
    }

    // RUNNER

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-sta-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn typical_liberty() -> PathBuf {
        crate::paths::expand("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").unwrap()
    }

    fn case_file(name: &str) -> PathBuf {
        crate::paths::in_root(format!("tests/cases/sta/{name}")).unwrap()
    }

    fn read_case(folder: &Path, spef: &str) -> Result<StaReport> {
        read_spef(folder, &typical_liberty(), &case_file("bench.v"), &case_file(spef))
    }

    #[test]
    fn opensta_reads_the_clean_spef_and_gives_its_wire_capacitance() {
        let folder = scratch("clean");
        let report = read_case(&folder, "line.spef").unwrap();

        // 5 + 5 + 5 fF to ground and 5.418 fF coupling, as written in line.spef
        let written = 20.418e-15;
        for value in [report.victim.wire.min, report.victim.wire.max] {
            assert!((value / written - 1.0).abs() < 1e-6, "{value:e}");
        }
        let log = std::fs::read_to_string(folder.join(LOG)).unwrap();
        assert!(log.ends_with(&format!("{END}\n")));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_pin_that_the_bench_lacks_warns_while_the_annotation_is_whole_and_fails() {
        let folder = scratch("unknown-pin");
        let error = read_case(&folder, "unknown_pin.spef").unwrap_err();
        let spef = case_file("unknown_pin.spef");
        assert_eq!(
            error.0,
            format!("OpenSTA's reading of the SPEF {} fails; OpenSTA printed:\n    Warning 1647: {} line 31, pin vr:Q not found.", spef.display(), spef.display())
        );

        // the warning alone catches it
        let log = std::fs::read_to_string(folder.join(LOG)).unwrap();
        assert!(log.contains("\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"), "{log}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // inv_2's first index_1, whose table then has one row more than its axis
    #[test]
    fn a_garbled_liberty_index_fails_quoting_opensta_and_naming_the_liberty() {
        let folder = scratch("garbled-liberty");
        let (liberty, at) = garbled_liberty(&folder);
        let error = read_spef(&folder, &liberty, &case_file("bench.v"), &case_file("line.spef")).unwrap_err();
        let shown = liberty.display();
        assert!(error.0.starts_with(&format!("OpenSTA's reading of the Liberty {shown} fails; OpenSTA printed:\n")), "{error}");
        assert!(error.0.contains(&format!("\n    Warning 1310: {shown} line {at}, garbled is not a float.\n")), "{error}");
        assert!(error.0.lines().skip(1).all(|line| line.starts_with(&format!("    Warning 1261: {shown} line ")) || line.contains("garbled")), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn every_complaint_is_quoted_whole_up_to_the_cap() {
        let lines: Vec<String> = (0..QUOTED_LINES + 2).map(|index| format!("Warning {index}: x.lib line {index}, a b  c.")).collect();
        let text = lines.join("\n") + "\n" + CLEAN;
        let inputs = [Path::new("/x.lib"), Path::new("/bench.v"), Path::new("/line.spef")];
        let error = complaints(&text, inputs).unwrap_err();
        assert!(error.0.starts_with("OpenSTA's reading of /line.spef with /x.lib and /bench.v fails; OpenSTA printed:\n    Warning 0: x.lib line 0, a b  c.\n"), "{error}");
        assert!(error.0.ends_with(&format!("\n    Warning {}: x.lib line {}, a b  c.\n    (2 more Warning, Error or Critical lines)", QUOTED_LINES - 1, QUOTED_LINES - 1)), "{error}");
        assert!(complaints(CLEAN, inputs).is_ok());

        // both inputs named
        let text = format!("Warning 1: /x.lib line 4, y.\nError 2: /line.spef line 9, z.\n{CLEAN}");
        assert!(complaints(&text, inputs).unwrap_err().0.starts_with("OpenSTA's reading of the Liberty /x.lib and the SPEF /line.spef fails;"));
    }

    #[test]
    fn a_spef_of_the_two_lines_only_leaves_drivers_unannotated_and_fails() {
        let folder = scratch("lines-only");
        let error = read_case(&folder, "lines_only.spef").unwrap_err();
        assert!(error.0.contains(": OpenSTA: Found 4 unannotated drivers. (ain, vin, ar/X, vr/Y)"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn an_opensta_error_fails_with_its_exit_and_line() {
        let folder = scratch("error");
        let error = read_spef(&folder, &case_file("bench.v"), &case_file("bench.v"), &case_file("line.spef")).unwrap_err();
        assert!(error.0.starts_with("OpenSTA exited with exit status: 1 reading"), "{error}");
        assert!(error.0.contains("OpenSTA printed:\n    Error"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn sta_not_on_path_is_named() {
        let folder = scratch("path");
        let inputs = [typical_liberty(), case_file("bench.v"), case_file("line.spef")];
        let error = launch(&folder, [&inputs[0], &inputs[1], &inputs[2]], Some(&folder)).unwrap_err();
        let expected = format!(
            "sta (OpenSTA) is not on PATH (needed to read {} in {}); PATH is '{}'",
            inputs[2].display(),
            folder.display(),
            folder.display()
        );
        assert_eq!(error.0, expected);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_input_or_folder_fails_naming_it() {
        let folder = scratch("missing");
        let absent = folder.join("absent.spef");
        let error = read_spef(&folder, &typical_liberty(), &case_file("bench.v"), &absent).unwrap_err();
        assert_eq!(error.0, format!("{}: no such file, so OpenSTA can't read it as $UDCAP_SPEF", absent.display()));
        let error = read_case(&folder.join("absent"), "line.spef").unwrap_err();
        assert!(error.0.ends_with("absent: no such folder"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
