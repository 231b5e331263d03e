use crate::error::{Error, Result};
use crate::kit::corners::{self, Corner};
use crate::net::geometry::{Geometry, Role};
use crate::net::settings::BenchSettings;
use crate::spice::spice_number;
use crate::stack::Stack;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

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

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cases {
    pub bench: BenchSettings,
    pub corner: BTreeMap<String, BTreeMap<String, Corner>>,
    pub case: Vec<Case>,
}

impl Cases {
    pub fn corner(&self, kit: &str, name: &str) -> Result<&Corner> {
        corners::find(&self.corner, kit, name)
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
    use crate::net::build::prepare;
    use crate::net::line::{self, Element, PerMetre};
    use crate::net::record::NetPath;
    use crate::solve::table_level;
    use crate::surrogate::table::{self, Table};
    use crate::surrogate::table_rules;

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

    fn gate_geometries() -> Vec<(Case, f64, f64, Table)> {
        let stack = crate::kit::load("sky130A").unwrap();
        let cases = load_default().unwrap();
        let mut found = Vec::new();
        for case in cases.case.into_iter().filter(|case| case.role == Role::Gate) {
            let conductor = stack.conductor(&case.layer).unwrap();
            let (width, space) = (case.width * conductor.min_width.value, case.space * conductor.min_spacing.value);
            let table = table_rules::read(&table::committed_path("sky130A", &case.layer).unwrap()).unwrap();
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

    // BUILT LINES

    // met1 reported line, 500 um, gate-case width and space unless given
    fn reported(width_um: Option<f64>, space_um: Option<f64>) -> (Geometry, Stack) {
        let cases = load_default().unwrap();
        let gate = cases.case.iter().find(|case| case.role == Role::Gate && case.layer == "met1").unwrap();
        let stack = crate::kit::load("sky130A").unwrap();
        let defaults = geometry(gate, &stack).unwrap();
        let geometry = Geometry {
            name: "sky130A-inv_2-buf_8-met1".into(),
            width_um: width_um.unwrap_or(defaults.width_um),
            space_um: space_um.unwrap_or(defaults.space_um),
            length_m: 500e-6,
            role: Role::Reported,
            ..defaults
        };
        (geometry, stack)
    }

    fn met1_table() -> Table {
        table_rules::read(&table::committed_path("sky130A", "met1").unwrap()).unwrap()
    }

    // table rounding, six digits
    fn half_unit(value: f64) -> f64 {
        0.5 * 10f64.powi(value.abs().log10().floor() as i32 - 5)
    }

    #[test]
    fn table_node_and_fresh_solve_build_the_same_net() {
        // inner met1 training node
        let committed = met1_table();
        let (row, column) = (1..committed.widths.len() - 1)
            .flat_map(|row| (1..committed.spaces.len() - 1).map(move |column| (row, column)))
            .find(|&(row, column)| committed.solved[row][column])
            .unwrap();
        let cases = load_default().unwrap();
        let (geometry, stack) = reported(Some(committed.widths[row]), Some(committed.spaces[column]));
        let table_built = prepare(&geometry, &stack, &cases.bench, 20, NetPath::Table).unwrap();
        let solved = table_level::pattern(&stack, "met1", geometry.width_um, geometry.space_um).unwrap();
        let conductor = stack.conductor("met1").unwrap();
        let resistance = conductor.sheet_resistance.value / (geometry.width_um * 1e-6);
        let per_metre = PerMetre { resistance, ground: solved.c_self - solved.c_couple, coupling: solved.c_couple };
        let field_built = line::coupled_line(per_metre, geometry.length_m, 20).unwrap();

        let (self_rounding, couple_rounding) = (half_unit(solved.c_self), half_unit(solved.c_couple));
        let built = &table_built.lines[0];
        assert_eq!(built.path, NetPath::Table);
        eprintln!("node width {} um, space {} um: table {:?}, solve {:?}", geometry.width_um, geometry.space_um, built.per_metre, per_metre);
        assert_eq!(built.per_metre.resistance, per_metre.resistance);
        assert!((built.per_metre.coupling - per_metre.coupling).abs() <= couple_rounding * (1.0 + 1e-9));
        assert!((built.per_metre.ground - per_metre.ground).abs() <= (self_rounding + couple_rounding) * (1.0 + 1e-9));

        // element by element
        let piece = geometry.length_m / 20.0;
        assert_eq!(built.net.elements.len(), field_built.elements.len());
        for (from_table, from_solve) in built.net.elements.iter().zip(&field_built.elements) {
            match (from_table, from_solve) {
                (Element::Resistor { name, ohms, .. }, Element::Resistor { ohms: solved_ohms, .. }) => assert_eq!(ohms, solved_ohms, "{name}"),
                (Element::Capacitor { name, farads, .. }, Element::Capacitor { farads: solved_farads, .. }) => {
                    let rounding = if name.starts_with("cc") { couple_rounding } else { self_rounding + couple_rounding };
                    assert!((farads - solved_farads).abs() <= rounding * piece * (1.0 + 1e-9), "{name}: {farads:e} against {solved_farads:e}");
                }
                (one, other) => panic!("{one:?} against {other:?}"),
            }
        }
    }

    #[test]
    fn gate_case_of_the_cases_file_on_a_node_fails() {
        let cases = load_default().unwrap();
        let stack = crate::kit::load("sky130A").unwrap();
        let mut case = cases.case.iter().find(|case| case.role == Role::Gate).unwrap().clone();
        // minimum width, first grid line
        case.width = 1.0;
        let geometry = geometry(&case, &stack).unwrap();
        let error = prepare(&geometry, &stack, &cases.bench, 20, NetPath::Field).err().unwrap();
        assert!(error.0.contains("width line at 0.14 um") && error.0.contains(&case.name), "{error}");
    }

    #[test]
    fn geometry_just_outside_the_table_fails_on_the_model_path() {
        let cases = load_default().unwrap();
        let committed = met1_table();
        let widest = committed.widths[committed.widths.len() - 1];
        let (geometry, stack) = reported(Some(widest * (1.0 + 1e-6)), None);
        let error = prepare(&geometry, &stack, &cases.bench, 20, NetPath::Table).err().unwrap();
        assert!(error.0.contains(&committed.describe_range()) && error.0.contains("tables/sky130A/met1.csv"), "{error}");
        // field path needs no table
        let prepared = prepare(&geometry, &stack, &cases.bench, 20, NetPath::Field).unwrap();
        assert!(prepared.record.table.is_none());
        let (geometry, stack) = reported(Some(widest), None);
        assert!(prepare(&geometry, &stack, &cases.bench, 20, NetPath::Table).is_ok());
    }
}
