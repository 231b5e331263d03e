use super::grid::IndexRange;
use super::model::{Arc, Cell, Conditions, Direction, InternalPower, Leakage, Library, PgPin, Pin, Sense, Table};
use super::syntax::{self, Attribute, Group};
use super::write::{self, HEADER};
use crate::error::{Error, Result};
use crate::kit::text::{located, number};
use nom::Parser;
use nom::character::complete::multispace0;
use nom::combinator::all_consuming;
use nom::sequence::delimited;
use std::collections::{BTreeMap, BTreeSet};

// library attributes that the model does not hold
const SKIPPED: &[&str] = &[
    "technology",
    "revision",
    "date",
    "comment",
    "define",
    "bus_naming_style",
    "current_unit",
    "pulling_resistance_unit",
    "in_place_swap_mode",
    "library_features",
    "simulation",
    "driver_model",
    "switching_power_split_model",
    "min_pulse_width_mode",
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_leakage_power_density",
    "default_wire_load",
    "default_wire_load_mode",
];

// the only thresholds the model's tables can mean
const THRESHOLDS: &[(&str, f64)] = &[
    ("input_threshold_pct_rise", 50.0),
    ("input_threshold_pct_fall", 50.0),
    ("output_threshold_pct_rise", 50.0),
    ("output_threshold_pct_fall", 50.0),
    ("slew_lower_threshold_pct_rise", 20.0),
    ("slew_lower_threshold_pct_fall", 20.0),
    ("slew_upper_threshold_pct_rise", 80.0),
    ("slew_upper_threshold_pct_fall", 80.0),
    ("slew_derate_from_library", 1.0),
];

// a written limit against the one its tables give, both read from seven digits
const LIMIT_ROUNDING: f64 = 1e-6;

/// SI per library unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub seconds: f64,
    pub farads: f64,
    pub watts: f64,
    pub volts: f64,
}

impl Units {
    fn joules(&self) -> f64 {
        self.farads * self.volts * self.volts
    }
}

struct Template {
    line: usize,
    variables: Vec<String>,
    two_axes: bool, // input transition by output load
    transitions: Option<Vec<f64>>,
    loads: Option<Vec<f64>>,
}

struct Context<'a> {
    file: &'a str,
    units: Units,
    templates: BTreeMap<String, Template>,
}

impl Context<'_> {
    fn fail(&self, line: usize, message: impl std::fmt::Display) -> Error {
        located(self.file, line, message)
    }
}

// VALUES

fn one<'a>(file: &str, attribute: &'a Attribute) -> Result<&'a str> {
    match attribute.values.as_slice() {
        [value] if !attribute.complex => Ok(value),
        _ => Err(located(file, attribute.line, format!("{} takes one value after a colon", attribute.name))),
    }
}

fn real(file: &str, attribute: &Attribute) -> Result<f64> {
    let text = one(file, attribute)?;
    parse_real(text).ok_or_else(|| located(file, attribute.line, format!("{} is not a number: `{text}`", attribute.name)))
}

fn parse_real(text: &str) -> Option<f64> {
    all_consuming(delimited(multispace0, number, multispace0)).parse(text).ok().map(|(_, value)| value)
}

fn reals(file: &str, line: usize, text: &str) -> Result<Vec<f64>> {
    text.split(',').map(|item| parse_real(item).ok_or_else(|| located(file, line, format!("`{}` is not a number", item.trim())))).collect()
}

/// `1ns`, `1pf`... as SI by the units' own table.
fn unit(file: &str, line: usize, text: &str, scales: &[(&str, f64)]) -> Result<f64> {
    for (suffix, scale) in scales {
        if let Some(count) = text.strip_suffix(suffix).and_then(parse_real) {
            return Ok(count * scale);
        }
    }
    Err(located(file, line, format!("unit `{text}` is not one of {}", scales.iter().map(|(s, _)| *s).collect::<Vec<_>>().join(", "))))
}

/// Reads time, capacitance, leakage and voltage units of a library header.
pub fn units(file: &str, library: &Group) -> Result<Units> {
    let needed = |name: &str| {
        library.attribute(name).ok_or_else(|| located(file, library.line, format!("library {} has no {name}", library.name())))
    };
    let time = needed("time_unit")?;
    let seconds = unit(file, time.line, one(file, time)?, &[("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)])?;
    let leakage = needed("leakage_power_unit")?;
    let watts = unit(file, leakage.line, one(file, leakage)?, &[("pW", 1e-12), ("nW", 1e-9), ("uW", 1e-6), ("mW", 1e-3), ("W", 1.0)])?;
    let voltage = needed("voltage_unit")?;
    let volts = unit(file, voltage.line, one(file, voltage)?, &[("mV", 1e-3), ("V", 1.0)])?;
    let load = needed("capacitive_load_unit")?;
    let farads = match load.values.as_slice() {
        [count, name] if load.complex => {
            let scale = match name.to_ascii_lowercase().as_str() {
                "ff" => 1e-15,
                "pf" => 1e-12,
                _ => return Err(located(file, load.line, format!("capacitive_load_unit `{name}` is neither ff nor pf"))),
            };
            parse_real(count).ok_or_else(|| located(file, load.line, format!("capacitive_load_unit count `{count}`")))? * scale
        }
        _ => return Err(located(file, load.line, "capacitive_load_unit takes (count, unit)")),
    };
    Ok(Units { seconds, farads, watts, volts })
}

fn templates(file: &str, library: &Group, units: &Units) -> Result<BTreeMap<String, Template>> {
    let mut found = BTreeMap::new();
    for group in library.groups.iter().filter(|group| group.kind == "lu_table_template" || group.kind == "power_lut_template") {
        let variables: Vec<String> = ["variable_1", "variable_2", "variable_3"]
            .iter()
            .filter_map(|name| group.attribute(name))
            .map(|attribute| one(file, attribute).map(str::to_string))
            .collect::<Result<_>>()?;
        let two_axes = matches!(
            variables.iter().map(String::as_str).collect::<Vec<_>>().as_slice(),
            ["input_net_transition" | "input_transition_time", "total_output_net_capacitance"]
        );
        let axis = |name: &str, scale: f64| -> Result<Option<Vec<f64>>> {
            match group.attribute(name) {
                Some(attribute) if two_axes => Ok(Some(index(file, attribute, scale)?)),
                _ => Ok(None),
            }
        };
        let template = Template {
            line: group.line,
            variables: variables.clone(),
            two_axes,
            transitions: axis("index_1", units.seconds)?,
            loads: axis("index_2", units.farads)?,
        };
        found.insert(group.name().to_string(), template);
    }
    Ok(found)
}

fn index(file: &str, attribute: &Attribute, scale: f64) -> Result<Vec<f64>> {
    match attribute.values.as_slice() {
        [text] if attribute.complex => Ok(reals(file, attribute.line, text)?.into_iter().map(|value| value * scale).collect()),
        _ => Err(located(file, attribute.line, format!("{} takes one quoted list", attribute.name))),
    }
}

// TABLES

/// A table's template, which must run over input transition then output load.
fn template<'a>(context: &'a Context, group: &Group) -> Result<Option<&'a Template>> {
    if group.names.is_empty() || group.name() == "scalar" {
        return Ok(None);
    }
    match context.templates.get(group.name()) {
        None => Err(context.fail(group.line, format!("{} names the template {}, which the library lacks", group.kind, group.name()))),
        Some(template) if !template.two_axes => Err(context.fail(
            group.line,
            format!(
                "{} uses template {} of line {}, over {:?}, not input transition by output load",
                group.kind,
                group.name(),
                template.line,
                template.variables
            ),
        )),
        Some(template) => Ok(Some(template)),
    }
}

fn table(context: &Context, group: &Group, scale: f64) -> Result<Table> {
    let file = context.file;
    let template = template(context, group)?;
    for attribute in &group.attributes {
        if !["index_1", "index_2", "values"].contains(&attribute.name.as_str()) {
            return Err(context.fail(attribute.line, format!("{} {}: unknown attribute {}", group.kind, group.name(), attribute.name)));
        }
    }
    if let Some(inner) = group.groups.first() {
        return Err(context.fail(inner.line, format!("{} holds an unknown group {}", group.kind, inner.kind)));
    }
    let axis = |name: &str, scale: f64, from_template: Option<&Vec<f64>>| -> Result<Vec<f64>> {
        match (group.attribute(name), from_template) {
            (Some(attribute), _) => index(file, attribute, scale),
            (None, Some(points)) => Ok(points.clone()),
            (None, None) => Err(context.fail(group.line, format!("{} has no {name}, nor has its template {}", group.kind, group.name()))),
        }
    };
    let transitions = axis("index_1", context.units.seconds, template.and_then(|t| t.transitions.as_ref()))?;
    let loads = axis("index_2", context.units.farads, template.and_then(|t| t.loads.as_ref()))?;
    let Some(values) = group.attribute("values") else {
        return Err(context.fail(group.line, format!("{} has no values", group.kind)));
    };
    let rows: Vec<Vec<f64>> = values
        .values
        .iter()
        .map(|row| Ok(reals(file, values.line, row)?.into_iter().map(|value| value * scale).collect()))
        .collect::<Result<_>>()?;
    if rows.len() != transitions.len() || rows.iter().any(|row| row.len() != loads.len()) {
        return Err(context.fail(values.line, format!("{} values are not {} rows of {}", group.kind, transitions.len(), loads.len())));
    }
    Ok(Table { transitions, loads, values: rows })
}

// MODEL

/// Reads a Liberty library of the kind `write` writes. Anything the model can't hold fails with its line.
pub fn read(file: &str, text: &str) -> Result<Library> {
    let library = syntax::parse(file, text)?;
    if library.kind != "library" {
        return Err(located(file, library.line, format!("the file holds a {} group, not a library", library.kind)));
    }
    let units = units(file, &library)?;
    let context = Context { file, units, templates: templates(file, &library, &units)? };

    let command = text
        .trim_start()
        .strip_prefix(HEADER)
        .and_then(|rest| rest.split_once(" */"))
        .map(|(command, _)| command.to_string())
        .unwrap_or_default();

    let mut nominal = BTreeMap::new();
    let mut corner = None;
    let mut default_transition = None;
    let mut voltage_map = BTreeMap::new();
    let mut seen = BTreeSet::new();
    for attribute in &library.attributes {
        let name = attribute.name.as_str();
        if name != "voltage_map" && !seen.insert(name) {
            return Err(context.fail(attribute.line, format!("{name} is given twice")));
        }
        match name {
            "time_unit" | "voltage_unit" | "leakage_power_unit" | "capacitive_load_unit" => {}
            "delay_model" => {
                if one(file, attribute)? != "table_lookup" {
                    return Err(context.fail(attribute.line, "delay_model must be table_lookup"));
                }
            }
            "nom_process" | "nom_voltage" | "nom_temperature" => {
                nominal.insert(name, real(file, attribute)?);
            }
            "default_operating_conditions" => corner = Some(one(file, attribute)?.to_string()),
            "default_max_transition" => default_transition = Some((attribute.line, real(file, attribute)? * units.seconds)),
            "voltage_map" => match attribute.values.as_slice() {
                [supply, volts] => {
                    let volts =
                        parse_real(volts).ok_or_else(|| context.fail(attribute.line, format!("voltage_map {supply}: `{volts}`")))?;
                    voltage_map.insert(supply.clone(), volts * units.volts);
                }
                _ => return Err(context.fail(attribute.line, "voltage_map takes (name, volts)")),
            },
            _ if THRESHOLDS.iter().any(|(known, _)| *known == name) => {
                let expected = THRESHOLDS.iter().find(|(known, _)| *known == name).map(|(_, value)| *value).unwrap_or_default();
                if real(file, attribute)? != expected {
                    return Err(context.fail(attribute.line, format!("{name} must be {expected}, as udcap's tables are measured")));
                }
            }
            _ if SKIPPED.contains(&name) => {}
            _ => return Err(context.fail(attribute.line, format!("unknown library attribute {name}"))),
        }
    }
    for (name, _) in THRESHOLDS {
        if !seen.contains(name) {
            return Err(context.fail(library.line, format!("library {} has no {name}", library.name())));
        }
    }
    let nominal_value = |name: &str| {
        nominal.get(name).copied().ok_or_else(|| context.fail(library.line, format!("library {} has no {name}", library.name())))
    };
    let conditions = Conditions {
        process: nominal_value("nom_process")?,
        voltage: nominal_value("nom_voltage")?,
        temperature: nominal_value("nom_temperature")?,
    };
    let Some(corner) = corner else {
        return Err(context.fail(library.line, format!("library {} has no default_operating_conditions", library.name())));
    };

    let mut cells = Vec::new();
    for group in &library.groups {
        match group.kind.as_str() {
            "cell" => cells.push(cell(&context, group)?),
            "operating_conditions" => {
                if group.name() != corner {
                    return Err(context.fail(group.line, format!("operating_conditions {} is not the default {corner}", group.name())));
                }
            }
            "lu_table_template" | "power_lut_template" | "wire_load" | "normalized_driver_waveform" => {}
            other => return Err(context.fail(group.line, format!("unknown library group {other}"))),
        }
    }
    let Some((line, written)) = default_transition else {
        return Err(context.fail(library.line, format!("library {} has no default_max_transition", library.name())));
    };
    let derived = write::default_max_transition(&cells).map_err(|error| context.fail(line, error))?;
    same_limit(&context, line, "default_max_transition", written, derived, context.units.seconds)?;
    Ok(Library { name: library.name().to_string(), corner, conditions, command, voltage_map, cells })
}

fn single<'a>(context: &Context, group: &'a Group, name: &str) -> Result<Option<&'a Attribute>> {
    let mut found = group.attributes.iter().filter(|attribute| attribute.name == name);
    let first = found.next();
    if let Some(again) = found.next() {
        return Err(context.fail(again.line, format!("{} {}: {name} is given twice", group.kind, group.name())));
    }
    Ok(first)
}

fn text_of(context: &Context, group: &Group, name: &str) -> Result<Option<String>> {
    single(context, group, name)?.map(|attribute| one(context.file, attribute).map(str::to_string)).transpose()
}

fn real_of(context: &Context, group: &Group, name: &str, scale: f64) -> Result<Option<f64>> {
    single(context, group, name)?.map(|attribute| real(context.file, attribute).map(|value| value * scale)).transpose()
}

fn required<T>(context: &Context, group: &Group, name: &str, found: Option<T>) -> Result<T> {
    found.ok_or_else(|| context.fail(group.line, format!("{} {} has no {name}", group.kind, group.name())))
}

fn known(context: &Context, group: &Group, attributes: &[&str], groups: &[&str]) -> Result<()> {
    if let Some(attribute) = group.attributes.iter().find(|attribute| !attributes.contains(&attribute.name.as_str())) {
        return Err(context.fail(attribute.line, format!("{} {}: unknown attribute {}", group.kind, group.name(), attribute.name)));
    }
    if let Some(inner) = group.groups.iter().find(|inner| !groups.contains(&inner.kind.as_str())) {
        return Err(context.fail(inner.line, format!("{} {}: unknown group {}", group.kind, group.name(), inner.kind)));
    }
    Ok(())
}

fn cell(context: &Context, group: &Group) -> Result<Cell> {
    known(context, group, &["area", "cell_leakage_power"], &["leakage_power", "pg_pin", "pin"])?;
    let watts = context.units.watts;
    let mut cell = Cell {
        name: group.name().to_string(),
        area_um2: required(context, group, "area", real_of(context, group, "area", 1.0)?)?,
        pg_pins: Vec::new(),
        pins: Vec::new(),
        leakage: Vec::new(),
        cell_leakage: required(context, group, "cell_leakage_power", real_of(context, group, "cell_leakage_power", watts)?)?,
    };
    for inner in &group.groups {
        match inner.kind.as_str() {
            "leakage_power" => {
                known(context, inner, &["when", "value"], &[])?;
                cell.leakage.push(Leakage {
                    when: required(context, inner, "when", text_of(context, inner, "when")?)?,
                    watts: required(context, inner, "value", real_of(context, inner, "value", watts)?)?,
                });
            }
            "pg_pin" => {
                known(context, inner, &["pg_type", "voltage_name", "related_bias_pin", "physical_connection"], &[])?;
                cell.pg_pins.push(PgPin {
                    name: inner.name().to_string(),
                    pg_type: required(context, inner, "pg_type", text_of(context, inner, "pg_type")?)?,
                    voltage_name: required(context, inner, "voltage_name", text_of(context, inner, "voltage_name")?)?,
                });
            }
            _ => cell.pins.push(pin(context, inner)?),
        }
    }
    check_limits(context, group, &cell)?;
    Ok(cell)
}

/// Every pin's max_transition, and an output's max_capacitance, must be what the writer derives
/// from the tables just read.
fn check_limits(context: &Context, group: &Group, cell: &Cell) -> Result<()> {
    let derived = write::pin_limits(cell).map_err(|error| context.fail(group.line, error))?;
    for (inner, pin) in group.groups("pin").zip(&cell.pins) {
        let limits = derived[&pin.name];
        let expected = [("max_transition", Some(limits.max_transition), context.units.seconds), ("max_capacitance", limits.max_capacitance, context.units.farads)];
        for (name, derived, unit) in expected {
            let attribute = single(context, inner, name)?;
            match (attribute, derived) {
                (Some(attribute), Some(derived)) => same_limit(context, attribute.line, name, real(context.file, attribute)? * unit, derived, unit)?,
                (None, Some(_)) => return Err(context.fail(inner.line, format!("pin {} has no {name}", pin.name))),
                (Some(attribute), None) => return Err(context.fail(attribute.line, format!("pin {}: an input takes no {name}", pin.name))),
                (None, None) => {}
            }
        }
    }
    Ok(())
}

fn same_limit(context: &Context, line: usize, name: &str, written: f64, derived: f64, unit: f64) -> Result<()> {
    if !((written - derived).abs() <= LIMIT_ROUNDING * derived.abs()) {
        return Err(context.fail(
            line,
            format!("{name} is {}, but the tables give {}", write::number(written / unit), write::number(derived / unit)),
        ));
    }
    Ok(())
}

fn pin(context: &Context, group: &Group) -> Result<Pin> {
    let attributes = [
        "direction",
        "capacitance",
        "rise_capacitance",
        "fall_capacitance",
        "max_transition",
        "max_capacitance",
        "function",
        "related_power_pin",
        "related_ground_pin",
    ];
    known(context, group, &attributes, &["timing", "internal_power"])?;
    let direction = match required(context, group, "direction", text_of(context, group, "direction")?)?.as_str() {
        "input" => Direction::Input,
        "output" => Direction::Output,
        other => return Err(context.fail(group.line, format!("pin {}: direction {other} is neither input nor output", group.name()))),
    };
    let farads = context.units.farads;
    let mut pin = Pin {
        name: group.name().to_string(),
        direction,
        capacitance: real_of(context, group, "capacitance", farads)?,
        rise_capacitance: real_of(context, group, "rise_capacitance", farads)?,
        fall_capacitance: real_of(context, group, "fall_capacitance", farads)?,
        function: text_of(context, group, "function")?,
        arcs: Vec::new(),
        internal_power: Vec::new(),
    };
    for inner in &group.groups {
        if inner.kind == "timing" {
            pin.arcs.push(arc(context, inner)?);
        } else {
            pin.internal_power.push(power(context, inner)?);
        }
    }
    Ok(pin)
}

fn arc(context: &Context, group: &Group) -> Result<Arc> {
    let tables = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
    known(context, group, &["related_pin", "timing_sense", "timing_type", "when", "sdf_cond"], &tables)?;
    let sense = match required(context, group, "timing_sense", text_of(context, group, "timing_sense")?)?.as_str() {
        "positive_unate" => Sense::PositiveUnate,
        "negative_unate" => Sense::NegativeUnate,
        other => return Err(context.fail(group.line, format!("timing_sense {other} is neither positive_unate nor negative_unate"))),
    };
    if let Some(kind) = text_of(context, group, "timing_type")?
        && kind != "combinational"
    {
        return Err(context.fail(group.line, format!("timing_type {kind} is not combinational")));
    }
    let seconds = context.units.seconds;
    let table_of = |kind: &str| -> Result<Table> {
        let mut found = group.groups(kind);
        let Some(first) = found.next() else {
            return Err(context.fail(group.line, format!("timing group has no {kind}")));
        };
        if let Some(again) = found.next() {
            return Err(context.fail(again.line, format!("{kind} is given twice")));
        }
        table(context, first, seconds)
    };
    Ok(Arc {
        related_pin: required(context, group, "related_pin", text_of(context, group, "related_pin")?)?,
        sense,
        when: text_of(context, group, "when")?,
        cell_rise: table_of("cell_rise")?,
        cell_fall: table_of("cell_fall")?,
        rise_transition: table_of("rise_transition")?,
        fall_transition: table_of("fall_transition")?,
    })
}

fn power(context: &Context, group: &Group) -> Result<InternalPower> {
    known(context, group, &["related_pin", "when"], &["rise_power", "fall_power"])?;
    let joules = context.units.joules();
    let table_of = |kind: &str| -> Result<Table> {
        let mut found = group.groups(kind);
        let Some(first) = found.next() else {
            return Err(context.fail(group.line, format!("internal_power has no {kind}")));
        };
        if let Some(again) = found.next() {
            return Err(context.fail(again.line, format!("{kind} is given twice")));
        }
        table(context, first, joules)
    };
    Ok(InternalPower {
        related_pin: required(context, group, "related_pin", text_of(context, group, "related_pin")?)?,
        when: text_of(context, group, "when")?,
        rise_energy: table_of("rise_power")?,
        fall_energy: table_of("fall_power")?,
    })
}

// KIT LIBRARY

/// A cell's block of a large library, found by name and parsed alone.
pub fn kit_cell(file: &str, text: &str, cell: &str) -> Result<Group> {
    let Some((at, line)) = syntax::find_cell(text, cell) else {
        crate::fail!("{file}: no cell {cell}");
    };
    syntax::parse_group_at(file, text, at, line)
}

/// The span of index_1 and index_2 over a cell's delay and slew tables in the kit's Liberty, in SI.
/// Only the indices are read, never a value.
pub fn kit_index_range(file: &str, text: &str, cell: &str) -> Result<IndexRange> {
    let header = syntax::parse_header(file, text)?;
    let units = units(file, &header)?;
    let context = Context { file, units, templates: templates(file, &header, &units)? };
    let block = kit_cell(file, text, cell)?;

    let mut transitions: Vec<f64> = Vec::new();
    let mut loads: Vec<f64> = Vec::new();
    for pin in block.groups("pin") {
        for timing in pin.groups("timing") {
            for group in timing
                .groups
                .iter()
                .filter(|group| ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].contains(&group.kind.as_str()))
            {
                let template = template(&context, group)?;
                let axis = |name: &str, scale: f64, from_template: Option<&Vec<f64>>| -> Result<Vec<f64>> {
                    match (group.attribute(name), from_template) {
                        (Some(attribute), _) => index(file, attribute, scale),
                        (None, Some(points)) => Ok(points.clone()),
                        (None, None) => Err(context.fail(group.line, format!("{} has no {name}", group.kind))),
                    }
                };
                transitions.extend(axis("index_1", units.seconds, template.and_then(|t| t.transitions.as_ref()))?);
                loads.extend(axis("index_2", units.farads, template.and_then(|t| t.loads.as_ref()))?);
            }
        }
    }
    if transitions.is_empty() || loads.is_empty() {
        return Err(context.fail(block.line, format!("cell {cell} has no delay or slew table with index_1 and index_2")));
    }
    let span =
        |points: &[f64]| points.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), point| (low.min(*point), high.max(*point)));
    let (transition_min, transition_max) = span(&transitions);
    let (load_min, load_max) = span(&loads);
    Ok(IndexRange { transition_min, transition_max, load_min, load_max })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::sample::{inverter, library};
    use crate::liberty::write::write;
    use std::time::Instant;

    fn written() -> String {
        write(&library(vec![inverter()])).unwrap()
    }

    fn line_of(text: &str, needle: &str) -> usize {
        text.lines().position(|line| line.contains(needle)).unwrap() + 1
    }

    fn refused(text: &str) -> String {
        read("inv.lib", text).unwrap_err().0
    }

    #[test]
    fn garbled_numbers_fail_with_file_and_line() {
        let text = written().replacen("0.02715464, ", "0.0271x464, ", 1);
        let message = refused(&text);
        assert!(message.starts_with(&format!("inv.lib:{}:", line_of(&text, "0.0271x464"))), "{message}");
    }

    #[test]
    fn a_syntax_error_fails_with_its_line() {
        let text = written().replacen("timing () {", "timing () {\n        related_pin \"A\";", 1);
        let message = refused(&text);
        assert!(message.starts_with(&format!("inv.lib:{}:", line_of(&text, "related_pin \"A\";"))), "{message}");
        assert!(refused("").starts_with("inv.lib:1:"));
    }

    #[test]
    fn unknown_attributes_and_groups_fail_with_their_line() {
        let text = written().replacen("direction : output;", "direction : output;\n      max_fanout : 4;", 1);
        let message = refused(&text);
        assert!(message.starts_with(&format!("inv.lib:{}:", line_of(&text, "max_fanout"))), "{message}");
        assert!(message.contains("unknown attribute max_fanout"), "{message}");

        let text = written().replacen("timing () {", "timing () {\n        rise_constraint (\"delay_1\") { values (\"1\"); }", 1);
        assert!(refused(&text).contains("unknown group rise_constraint"));
        let text = written().replacen("delay_model", "lu_table_template (\"x\") { }\n  bogus_attribute : 1;\n  delay_model", 1);
        assert!(refused(&text).contains("unknown library attribute bogus_attribute"));
    }

    #[test]
    fn a_missing_table_or_a_wrong_shape_fails() {
        let text = written();
        let start = text.find("        cell_fall (").unwrap();
        let end = start + text[start..].find("        }\n").unwrap() + "        }\n".len();
        let without = format!("{}{}", &text[..start], &text[end..]);
        assert!(refused(&without).contains("timing group has no cell_fall"));

        let short = text.replacen("0.02715464, ", "", 1);
        assert!(refused(&short).contains("values are not 8 rows of 7"));
    }

    #[test]
    fn a_limit_off_its_tables_fails_with_its_line() {
        let text = written();
        assert!(text.contains("      max_transition : 1.450000;\n"));
        let near = text.replacen("      max_transition : 1.450000;", "      max_transition : 1.450001;", 1);
        assert!(read("inv.lib", &near).is_ok());
        let off = text.replacen("      max_transition : 1.450000;", "      max_transition : 1.450002;", 1);
        let message = refused(&off);
        assert_eq!(message, format!("inv.lib:{}: max_transition is 1.450002, but the tables give 1.450000", line_of(&off, "1.450002")));

        let off = text.replacen("max_capacitance : 0.07020000;", "max_capacitance : 0.006300000;", 1);
        assert!(refused(&off).contains("max_capacitance is 0.006300000, but the tables give 0.07020000"), "{}", refused(&off));
        let off = text.replacen("default_max_transition : 1.450000;", "default_max_transition : 1.500000;", 1);
        assert!(refused(&off).starts_with(&format!("inv.lib:{}: default_max_transition is 1.500000", line_of(&off, "default_max_transition"))));
    }

    #[test]
    fn a_missing_or_misplaced_limit_fails() {
        let text = written();
        let without = text.replacen("      max_capacitance : 0.07020000;\n", "", 1);
        assert!(refused(&without).contains("pin Y has no max_capacitance"), "{}", refused(&without));
        let without = text.replacen("      max_transition : 1.450000;\n", "", 1);
        assert!(refused(&without).contains("pin A has no max_transition"), "{}", refused(&without));
        let without = text.replacen("  default_max_transition : 1.450000;\n", "", 1);
        assert!(refused(&without).contains("has no default_max_transition"), "{}", refused(&without));
        let input = text.replacen("      max_transition : 1.450000;", "      max_transition : 1.450000;\n      max_capacitance : 0.07;", 1);
        assert!(refused(&input).contains("pin A: an input takes no max_capacitance"), "{}", refused(&input));
    }

    #[test]
    fn other_thresholds_fail() {
        let text = written().replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;");
        assert!(refused(&text).contains("slew_lower_threshold_pct_rise must be 20"));
        let text = written().replace("  slew_derate_from_library : 1;\n", "");
        assert!(refused(&text).contains("no slew_derate_from_library"));
    }

    #[test]
    fn units_scale_what_is_read() {
        let text = written()
            .replace("time_unit : \"1ns\";", "time_unit : \"1ps\";")
            .replace("capacitive_load_unit (1, \"pf\");", "capacitive_load_unit (1, \"ff\");");
        let scaled = read("inv.lib", &text).unwrap();
        let original = read("inv.lib", &written()).unwrap();
        let ratio = |a: f64, b: f64| a / b * 1e3;
        let pin = &scaled.cells[0].pins[0];
        assert!((ratio(pin.capacitance.unwrap(), original.cells[0].pins[0].capacitance.unwrap()) - 1.0).abs() < 1e-12);
        let arc = &scaled.cells[0].pins[1].arcs[0];
        let before = &original.cells[0].pins[1].arcs[0];
        assert!((ratio(arc.cell_rise.values[3][2], before.cell_rise.values[3][2]) - 1.0).abs() < 1e-12);
        assert!((ratio(arc.cell_rise.loads[2], before.cell_rise.loads[2]) - 1.0).abs() < 1e-12);
        let energy = &scaled.cells[0].pins[1].internal_power[0].rise_energy;
        let energy_before = &original.cells[0].pins[1].internal_power[0].rise_energy;
        assert!((ratio(energy.values[1][1], energy_before.values[1][1]) - 1.0).abs() < 1e-12);

        let unknown = written().replace("time_unit : \"1ns\";", "time_unit : \"1fortnight\";");
        assert!(refused(&unknown).contains("unit `1fortnight`"));
        let missing = written().replace("  leakage_power_unit : \"1nW\";\n", "");
        assert!(refused(&missing).contains("no leakage_power_unit"));
    }

    const KIT_LIKE: &str = r#"library (mini) {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  wire_load ("Small") { capacitance : 1.0e-05 ; fanout_length ( 1, 23.5 ) ; }
  lu_table_template (del_3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.2, 1.1") ;
    index_2 ("0.001, 0.01, 0.05") ;
  }
  lu_table_template (waveform) {
    variable_1 : input_net_transition ;
    variable_2 : normalized_voltage ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (other_cell) {
    pin (Y) { timing () { cell_rise (del_3) { index_1 ("0.001, 9") ; values ("1, 2, 3", "1, 2, 3") ; } } }
  }
  cell (mini_inv) {
    area : 3 ;
    pin (A) { direction : input ; capacitance : 0.002 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (del_3) { values ("1, 2, 3", "1, 2, 3", "1, 2, 3") ; }
        cell_fall (del_3) { index_2 ("0.002, 0.08") ; values ("1, 2", "1, 2", "1, 2") ; }
        rise_constraint (del_3) { index_1 ("0.0001, 7") ; values ("1, 2, 3", "1, 2, 3") ; }
      }
    }
  }
}
"#;

    #[test]
    fn kit_range_takes_templates_and_table_indices() {
        let near = |a: f64, b: f64| (a / b - 1.0).abs() < 1e-12;
        let range = kit_index_range("mini.lib", KIT_LIKE, "mini_inv").unwrap();
        assert!(near(range.transition_min, 0.02e-9) && near(range.transition_max, 1.1e-9), "{range:?}");
        assert!(near(range.load_min, 0.001e-12) && near(range.load_max, 0.08e-12), "{range:?}");
        let other = kit_index_range("mini.lib", KIT_LIKE, "other_cell").unwrap();
        assert!(near(other.transition_min, 0.001e-9) && near(other.transition_max, 9e-9), "{other:?}");
    }

    #[test]
    fn kit_range_of_a_missing_or_tableless_cell_fails() {
        assert!(kit_index_range("mini.lib", KIT_LIKE, "nokit_inv").unwrap_err().0.contains("no cell nokit_inv"));
        assert!(kit_index_range("mini.lib", KIT_LIKE, "mini").is_err());
        let bare = KIT_LIKE.replace("cell_rise (del_3) { values", "cell_rise (waveform) { values");
        assert!(kit_index_range("mini.lib", &bare, "mini_inv").unwrap_err().0.contains("normalized_voltage"));
        let tableless = KIT_LIKE.replace("timing ()", "internal_power ()");
        assert!(kit_index_range("mini.lib", &tableless, "mini_inv").unwrap_err().0.contains("no delay or slew table"));
    }

    #[test]
    fn kit_range_of_a_table_without_loads_fails() {
        let loadless = KIT_LIKE.replace("index_2 (\"0.001, 0.01, 0.05\") ;", "");
        assert!(kit_index_range("mini.lib", &loadless, "mini_inv").unwrap_err().0.contains("cell_rise has no index_2"));
        let garbled = KIT_LIKE.replace("index_2 (\"0.002, 0.08\")", "index_2 (\"0.002, 0.08x\")");
        assert!(kit_index_range("mini.lib", &garbled, "mini_inv").unwrap_err().0.contains("`0.08x` is not a number"));
    }

    #[test]
    fn kit_range_follows_the_time_unit() {
        let picoseconds = KIT_LIKE.replace("time_unit : \"1ns\"", "time_unit : \"1ps\"");
        let range = kit_index_range("mini.lib", &picoseconds, "mini_inv").unwrap();
        assert!((range.transition_max / 1.1e-12 - 1.0).abs() < 1e-12, "{range:?}");
        let minutes = KIT_LIKE.replace("time_unit : \"1ns\"", "time_unit : \"1min\"");
        assert!(kit_index_range("mini.lib", &minutes, "mini_inv").unwrap_err().0.contains("unit `1min`"));
    }

    #[test]
    fn kit_range_of_the_bench_cells() {
        let kits = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits folder");
        let file = format!("{kits}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let text = crate::files::read(&file).unwrap();
        let started = Instant::now();
        for cell in ["inv_2", "buf_8", "clkbuf_4", "a21oi_1", "nand2_1"] {
            let range = kit_index_range(&file, &text, &format!("sky130_fd_sc_hd__{cell}")).unwrap();
            eprintln!("{cell}: {range:?}");
            assert!(range.transition_min > 1e-12 && range.transition_max < 10e-9 && range.transition_min < range.transition_max);
            assert!(range.load_min > 1e-17 && range.load_max < 10e-12 && range.load_min < range.load_max);
        }
        assert!(started.elapsed().as_secs_f64() < 5.0, "{:?}", started.elapsed());
    }
}
