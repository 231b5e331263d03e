use crate::error::{Error, Result};
use crate::spice::spice_number;
use crate::stack::Stack;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BenchSettings {
    pub segments: usize,
    pub edge: String,
    pub input_ramp: String,
    pub window_margin: f64,
    pub points: usize,
    pub hold_steps_pct: Vec<f64>,
    pub peak_floor_pct: f64,
    pub width_floor_pct: f64,
    pub delay_floor: String,
    pub path_load: String,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub vdd: f64,
    pub temp: f64,
    pub models: String,
    pub liberty: String, // the kit's cell timing at this corner, for OpenSTA
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Role {
    Reported,
    Gate,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub name: String,
    pub victim: String,
    pub aggressor: String,
    pub layer: String,
    pub width: f64, // in LEF minimum widths
    pub space: f64, // in LEF minimum spacings
    pub len: String,
    pub role: Role,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Geometry {
    pub name: String,
    pub kit: String,
    pub victim: String,
    pub aggressor: String,
    pub layer: String,
    pub width_um: f64,
    pub space_um: f64,
    pub length_m: f64,
    pub role: Role,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cases {
    pub bench: BenchSettings,
    pub corner: BTreeMap<String, BTreeMap<String, Corner>>,
    pub case: Vec<Case>,
}

impl Cases {
    pub fn corner(&self, kit: &str, name: &str) -> Result<&Corner> {
        let corners = self.corner.get(kit).ok_or_else(|| Error(format!("benches/cases.toml names no corners for kit {kit}")))?;
        corners.get(name).ok_or_else(|| {
            Error(format!("unknown corner '{name}' for {kit}; known: {}", corners.keys().cloned().collect::<Vec<_>>().join(", ")))
        })
    }

    pub fn find(&self, name: &str) -> Result<&Case> {
        self.case.iter().find(|case| case.name == name).ok_or_else(|| {
            Error(format!(
                "no case '{name}' in benches/cases.toml; known: {}",
                self.case.iter().map(|case| case.name.as_str()).collect::<Vec<_>>().join(", ")
            ))
        })
    }
}

pub fn parse(text: &str, source: &str) -> Result<Cases> {
    let cases: Cases = toml::from_str(text).map_err(|error| Error(format!("{source}: {error}")))?;
    let mut seen = std::collections::BTreeSet::new();
    for case in &cases.case {
        if !case.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '-' || c == '_') || case.name.is_empty() {
            crate::fail!("{source}: case name '{}' must be letters, digits, - and _", case.name);
        }
        if !seen.insert(case.name.clone()) {
            crate::fail!("{source}: case '{}' is named twice", case.name);
        }
        if !(case.width >= 1.0 && case.space >= 1.0) {
            crate::fail!("{source}: case {}: width and space are multiples of the minimum, at least 1", case.name);
        }
    }
    Ok(cases)
}

pub fn load(path: &Path) -> Result<Cases> {
    let text = crate::files::read(path)?;
    parse(&text, &path.display().to_string())
}

pub fn load_default() -> Result<Cases> {
    load(&crate::paths::in_root("benches/cases.toml")?)
}

pub fn geometry(case: &Case, stack: &Stack) -> Result<Geometry> {
    let conductor = stack.conductor(&case.layer)?;
    Ok(Geometry {
        name: case.name.clone(),
        kit: stack.kit.clone(),
        victim: case.victim.clone(),
        aggressor: case.aggressor.clone(),
        layer: case.layer.clone(),
        width_um: case.width * conductor.min_width.value,
        space_um: case.space * conductor.min_spacing.value,
        length_m: spice_number::length(&case.len)?,
        role: case.role,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn project_cases_read() {
        let cases = load_default().unwrap();
        assert!(cases.case.iter().any(|case| case.role == Role::Gate));
        assert_eq!(cases.corner("sky130A", "ss").unwrap().vdd, 1.60);
        assert!(cases.corner("nokit", "tt").is_err());
        assert!(cases.corner("sky130A", "xx").is_err());
    }

    #[test]
    fn garbled_case_file_fails_with_its_name() {
        let text = crate::files::read(crate::paths::in_root("benches/cases.toml").unwrap()).unwrap();
        let garbled = text.replacen("segments = 20", "segments = twenty", 1);
        let error = parse(&garbled, "garbled.toml").unwrap_err();
        assert!(error.0.contains("garbled.toml"), "{error}");
        // cut inside the last length
        let truncated = &text[..text.rfind("len = \"").unwrap() + 7];
        assert!(parse(truncated, "truncated.toml").is_err());
        let unknown = text.replacen("role = \"gate\"", "role = \"gate\"\nspeling = 1", 1);
        assert!(parse(&unknown, "unknown.toml").is_err());
        let twice = format!("{text}\n[[case]]\nname = \"sky130A-inv2-buf8-met1-minpitch\"\nvictim = \"a\"\naggressor = \"b\"\nlayer = \"met1\"\nwidth = 1.0\nspace = 1.0\nlen = \"1u\"\nrole = \"gate\"\n");
        assert!(parse(&twice, "twice.toml").is_err());
        assert!(load(Path::new("tests/cases/no-such-file.toml")).is_err());
    }

    #[test]
    fn a_case_just_under_the_minimum_fails_and_one_at_it_passes() {
        let text = crate::files::read(crate::paths::in_root("benches/cases.toml").unwrap()).unwrap();
        let at = text.replacen("width = 1.3", "width = 1.0", 1).replacen("space = 1.4", "space = 1.0", 1);
        assert!(parse(&at, "at.toml").is_ok());
        for under in [at.replacen("width = 1.0", "width = 0.999", 2), at.replacen("space = 1.0", "space = 0.999", 2)] {
            let error = parse(&under, "under.toml").unwrap_err();
            assert!(error.0.contains("at least 1"), "{error}");
        }
    }

    // GATE CASES

    fn gate_geometries() -> Vec<(Case, f64, f64, crate::surrogate::table::Table)> {
        let stack = crate::kit::load("sky130A").unwrap();
        let cases = load_default().unwrap();
        let mut found = Vec::new();
        for case in cases.case.into_iter().filter(|case| case.role == Role::Gate) {
            let conductor = stack.conductor(&case.layer).unwrap();
            let (width, space) = (case.width * conductor.min_width.value, case.space * conductor.min_spacing.value);
            let table = crate::surrogate::table::read(&crate::surrogate::table::committed_path("sky130A", &case.layer).unwrap()).unwrap();
            found.push((case, width, space, table));
        }
        found
    }

    // grid distance in ln, interval
    fn placement(value: f64, axis: &[f64]) -> (f64, usize) {
        let nearest = axis.iter().map(|line| (value.ln() - line.ln()).abs()).fold(f64::INFINITY, f64::min);
        (nearest, axis.partition_point(|&line| line < value))
    }

    #[test]
    fn every_table_has_a_gate_case_off_its_grid() {
        let gates = gate_geometries();
        let config = crate::kit::config("sky130A").unwrap();
        for layer in config.layers.iter().map(|map| map.name.as_str()) {
            assert!(gates.iter().any(|(case, ..)| case.layer == layer), "no gate case on {layer}");
        }
        for (case, width, space, table) in &gates {
            for (what, value, axis) in [("width", width, &table.widths), ("space", space, &table.spaces)] {
                let (nearest, interval) = placement(*value, axis);
                assert!(interval > 0 && interval < axis.len(), "{}: {what} {value} um is outside the table", case.name);
                assert!(nearest > 1e-3, "{}: {what} {value} um lies {nearest:.2e} in ln from a grid line", case.name);
            }
        }
    }

    #[test]
    fn a_met1_gate_case_sits_in_the_last_cell_of_both_axes() {
        let last = gate_geometries().into_iter().filter(|(case, ..)| case.layer == "met1").any(|(_, width, space, table)| {
            placement(width, &table.widths).1 == table.widths.len() - 1 && placement(space, &table.spaces).1 == table.spaces.len() - 1
        });
        assert!(last);
    }

    #[test]
    fn gate_cases_drive_with_every_bench_cell() {
        let gates = gate_geometries();
        assert!(gates.iter().any(|(case, ..)| case.aggressor == "sky130_fd_sc_hd__clkbuf_4"));
        assert!(gates.iter().any(|(case, ..)| case.victim == "sky130_fd_sc_hd__a21oi_1"));
    }

    #[test]
    fn gate_case_names_follow_their_fields() {
        let short = |cell: &str| cell.rsplit("__").next().unwrap().replace('_', "");
        let number = |value: f64| format!("{value}").replace('.', "p");
        for (case, ..) in gate_geometries() {
            let name = format!(
                "sky130A-{}-{}-{}-w{}-s{}",
                short(&case.victim),
                short(&case.aggressor),
                case.layer,
                number(case.width),
                number(case.space)
            );
            assert_eq!(case.name, name);
        }
    }
}
