use crate::error::{Error, Result};
use crate::spice::edge::Edge;

// What sta/path.tcl prints, read whole: report_units, then per input edge a marker line and one
// report_checks path, then the end line. Any other line fails, and so does a Warning or Error.

pub const EDGE_MARKER: &str = "udcap path: input ";
pub const END: &str = "udcap path: end of report";

const UNITS: [(&str, &str); 2] = [("time", "1ns"), ("capacitance", "1fF")]; // set by the script
const OTHER_UNITS: [&str; 5] = ["resistance", "voltage", "current", "power", "distance"];
const NS: f64 = 1e-9;
const FF: f64 = 1e-15;

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub capacitance: Option<f64>, // F, on driving pins
    pub slew: Option<f64>,        // s
    pub delay: f64,               // s, increment
    pub time: f64,                // s, arrival
    pub edge: Edge,
    pub pin: String, // vd/Y, vin, or "input external delay"
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    pub input: Edge,
    pub startpoint: String,
    pub endpoint: String,
    pub points: Vec<Point>,
    pub arrival: f64, // s
}

impl TimedPath {
    pub fn point(&self, pin: &str) -> Result<&Point> {
        self.points
            .iter()
            .find(|point| point.pin == pin)
            .ok_or_else(|| Error(format!("the input-{} path has no point at pin {pin}", self.input.word())))
    }
}

fn edge_mark(word: &str) -> Option<Edge> {
    match word {
        "^" => Some(Edge::Rise),
        "v" => Some(Edge::Fall),
        _ => None,
    }
}

fn number(word: &str, line: &str) -> Result<f64> {
    let value: f64 = word.parse().map_err(|_| Error(format!("not a number '{word}' in: {line}")))?;
    if !value.is_finite() {
        crate::fail!("not finite '{word}' in: {line}");
    }
    Ok(value)
}

// cap, slew, delay, time, edge, description; cap and slew may be absent
fn point(line: &str) -> Result<Point> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let Some(mark) = words.iter().position(|word| edge_mark(word).is_some()) else {
        crate::fail!("a path point without ^ or v: {line}");
    };
    let values = words[..mark].iter().map(|word| number(word, line)).collect::<Result<Vec<f64>>>()?;
    let (capacitance, slew, delay, time) = match values[..] {
        [delay, time] => (None, None, delay, time),
        [slew, delay, time] => (None, Some(slew), delay, time),
        [capacitance, slew, delay, time] => (Some(capacitance), Some(slew), delay, time),
        _ => crate::fail!("a path point with {} numbers, not 2 to 4: {line}", values.len()),
    };
    let description = words[mark + 1..].join(" ");
    if description.is_empty() {
        crate::fail!("a path point without a pin: {line}");
    }
    let pin = match description.split_once(" (") {
        Some((pin, _)) if description.ends_with(')') => pin.to_string(),
        _ => description,
    };
    Ok(Point {
        capacitance: capacitance.map(|value| value * FF),
        slew: slew.map(|value| value * NS),
        delay: delay * NS,
        time: time * NS,
        edge: edge_mark(words[mark]).unwrap(),
        pin,
    })
}

fn is_rule(line: &str) -> bool {
    line.len() >= 10 && line.chars().all(|c| c == '-')
}

struct Lines<'a> {
    lines: Vec<(usize, &'a str)>,
    at: usize,
}

impl<'a> Lines<'a> {
    fn next(&mut self, wanted: &str) -> Result<&'a str> {
        // blank lines carry nothing
        while self.at < self.lines.len() && self.lines[self.at].1.trim().is_empty() {
            self.at += 1;
        }
        match self.lines.get(self.at) {
            Some((_, line)) => {
                self.at += 1;
                Ok(line.trim())
            }
            None => crate::fail!("the report ends before {wanted}: truncated"),
        }
    }

    fn field(&mut self, label: &str) -> Result<String> {
        let line = self.next(label)?;
        match line.strip_prefix(label) {
            Some(rest) => Ok(rest.trim().to_string()),
            None => crate::fail!("expected '{label}', found: {line}"),
        }
    }

    fn exact(&mut self, wanted: &str) -> Result<()> {
        let line = self.next(wanted)?;
        if line != wanted {
            crate::fail!("expected '{wanted}', found: {line}");
        }
        Ok(())
    }
}

fn timed_path(lines: &mut Lines, input: Edge) -> Result<TimedPath> {
    let first = lines.next("Startpoint")?;
    if first == "No paths found." {
        crate::fail!("OpenSTA found no path for input {}", input.word());
    }
    let startpoint = match first.strip_prefix("Startpoint:") {
        Some(rest) => rest.trim().to_string(),
        None => crate::fail!("expected 'Startpoint:', found: {first}"),
    };
    let endpoint = lines.field("Endpoint:")?;
    lines.field("Path Group:")?;
    let kind = lines.field("Path Type:")?;
    if kind != "max" {
        crate::fail!("path type {kind}, not max");
    }
    let header = lines.next("the column header")?;
    if header.split_whitespace().collect::<Vec<_>>() != ["Cap", "Slew", "Delay", "Time", "Description"] {
        crate::fail!("expected the columns Cap Slew Delay Time Description, found: {header}");
    }
    let rule = lines.next("the rule under the header")?;
    if !is_rule(rule) {
        crate::fail!("expected a rule under the header, found: {rule}");
    }

    let mut points = Vec::new();
    let arrival = loop {
        let line = lines.next("data arrival time")?;
        if let Some(value) = line.strip_suffix("data arrival time") {
            break number(value.trim(), line)? * NS;
        }
        points.push(point(line)?);
    };
    let rule = lines.next("the closing rule")?;
    if !is_rule(rule) {
        crate::fail!("expected a rule after the arrival time, found: {rule}");
    }
    lines.exact("(Path is unconstrained)")?;

    // the arrival is the last point's time, and the first is the input's own edge
    let Some(last) = points.last() else { crate::fail!("the input-{} path has no points", input.word()) };
    if (last.time - arrival).abs() > 0.5e-6 * NS {
        crate::fail!("arrival {arrival:e} s is not the last point's time {:e} s", last.time);
    }
    let start_pin = startpoint.split_whitespace().next().unwrap_or_default();
    let Some(start) = points.iter().find(|point| point.pin == start_pin) else {
        crate::fail!("the input-{} path has no point at its startpoint {startpoint}", input.word());
    };
    if start.edge != input {
        crate::fail!("the path asked for input {} starts with a {} edge at {start_pin}", input.word(), start.edge.word());
    }
    Ok(TimedPath { input, startpoint, endpoint, points, arrival })
}

fn units(lines: &mut Lines) -> Result<()> {
    for (unit, wanted) in UNITS {
        let value = lines.field(unit)?;
        if value != wanted {
            crate::fail!("OpenSTA's {unit} unit is {value}, not {wanted}");
        }
    }
    for unit in OTHER_UNITS {
        lines.field(unit)?;
    }
    Ok(())
}

/// Both paths, rise first. `source` names the log in messages.
pub fn parse(text: &str, source: &str) -> Result<Vec<TimedPath>> {
    let named = |error: Error| Error(format!("{source}: {error}"));
    if let Some(complaint) = text.lines().find(|line| crate::sta::is_complaint(line)) {
        return Err(named(Error(format!("OpenSTA complained: {}", complaint.trim()))));
    }
    let mut lines = Lines { lines: text.lines().enumerate().collect(), at: 0 };
    let mut paths = Vec::new();
    units(&mut lines).map_err(named)?;
    for input in [Edge::Rise, Edge::Fall] {
        lines.exact(&format!("{EDGE_MARKER}{}", input.word())).map_err(named)?;
        paths.push(timed_path(&mut lines, input).map_err(named)?);
    }
    lines.exact(END).map_err(named)?;
    if let Ok(extra) = lines.next("nothing") {
        return Err(named(Error(format!("a line after the end of the report: {extra}"))));
    }
    Ok(paths)
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const REPORT: &str = include_str!("../../tests/cases/path/report.log");

    fn refused(text: &str) -> String {
        parse(text, "sta.log").unwrap_err().0
    }

    #[test]
    fn a_report_with_both_paths_reads_every_point() {
        let paths = parse(REPORT, "sta.log").unwrap();
        assert_eq!(paths.len(), 2);
        let rise = &paths[0];
        assert_eq!((rise.input, rise.startpoint.as_str(), rise.endpoint.as_str()), (Edge::Rise, "vin (input port)", "vout (output port)"));
        assert_eq!(rise.points.len(), 7);
        assert!((rise.arrival - 0.420214e-9).abs() < 1e-18, "{}", rise.arrival);
        let driver = rise.point("vd/Y").unwrap();
        assert_eq!(driver.edge, Edge::Fall);
        assert!((driver.capacitance.unwrap() - 133.875244e-15).abs() < 1e-21);
        assert!((driver.slew.unwrap() - 0.295658e-9).abs() < 1e-18);
        assert!((driver.delay - 0.217299e-9).abs() < 1e-18);
        let wire = rise.point("vr/A").unwrap();
        assert_eq!((wire.capacitance, wire.edge), (None, Edge::Fall));
        assert!((wire.delay - 0.027918e-9).abs() < 1e-18);
        assert_eq!(rise.points[0].pin, "input external delay");
        assert_eq!(rise.points[1].pin, "vin");
        let fall = &paths[1];
        assert_eq!(fall.input, Edge::Fall);
        assert!((fall.arrival - 0.637903e-9).abs() < 1e-18);
        assert_eq!(fall.point("vr/Y").unwrap().edge, Edge::Fall);
        assert!(fall.point("vd/X").unwrap_err().0.contains("no point at pin vd/X"));
    }

    #[test]
    fn a_report_without_a_path_fails() {
        let start = REPORT.find("udcap path: input fall").unwrap();
        let end = REPORT.find("udcap path: end of report").unwrap();
        let text = format!("{}udcap path: input fall\nNo paths found.\n{}", &REPORT[..start], &REPORT[end..]);
        assert!(refused(&text).contains("no path for input fall"), "{}", refused(&text));
    }

    #[test]
    fn a_report_with_a_warning_fails() {
        let text = REPORT.replacen("udcap path: input rise", "Warning 168: path.tcl line 1, unknown field nets.\nudcap path: input rise", 1);
        assert!(refused(&text).contains("OpenSTA complained: Warning 168"), "{}", refused(&text));
    }

    #[test]
    fn a_truncated_report_fails() {
        for cut in ["udcap path: end of report", "(Path is unconstrained)", "data arrival time", "vr/Y"] {
            let at = REPORT.rfind(cut).unwrap();
            let text = &REPORT[..at];
            let message = refused(text);
            assert!(message.contains("truncated") || message.contains("expected") || message.contains("a path point without"), "{cut}: {message}");
        }
        assert!(refused("").contains("truncated"));
    }

    #[test]
    fn an_unknown_line_fails() {
        let text = REPORT.replacen("(Path is unconstrained)", "(Path is unconstrained)\nslack 0.1", 1);
        assert!(refused(&text).contains("slack 0.1"), "{}", refused(&text));
        let text = REPORT.replacen("0.420214   data arrival time", "0.42x214   data arrival time", 1);
        assert!(refused(&text).contains("not a number"), "{}", refused(&text));
        let text = format!("{REPORT}extra\n");
        assert!(refused(&text).contains("after the end"), "{}", refused(&text));
    }

    #[test]
    fn another_time_unit_fails() {
        let text = REPORT.replacen(" time 1ns", " time 1ps", 1);
        assert!(refused(&text).contains("time unit is 1ps"), "{}", refused(&text));
    }

    #[test]
    fn an_arrival_that_is_not_the_last_time_fails() {
        let text = REPORT.replacen("0.420214   data arrival time", "0.430214   data arrival time", 1);
        assert!(refused(&text).contains("not the last point's time"), "{}", refused(&text));
    }

    #[test]
    fn a_path_starting_on_the_other_edge_fails() {
        let first = REPORT.find("^ vin (in)").unwrap();
        let mut text = REPORT.to_string();
        text.replace_range(first..first + 1, "v");
        assert!(refused(&text).contains("starts with a fall edge"), "{}", refused(&text));
    }
}
