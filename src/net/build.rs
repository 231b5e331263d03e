use crate::error::{Error, Result};
use crate::net::design::Design;
use crate::net::geometry::{Geometry, Role};
use crate::net::line::{self, PerMetre, RcNet};
use crate::net::record::{FieldValues, LineRecord, NetPath, NetRecord, TableValues};
use crate::net::settings::BenchSettings;
use crate::net::spef;
use crate::solve::table_level::{self, PatternValues};
use crate::spice::spice_number;
use crate::stack::Stack;
use crate::surrogate::table::{self, Table};
use crate::surrogate::table_rules;
use std::path::Path;

pub const SPEF: &str = "line.spef";
pub const VERILOG: &str = "bench.v";

// deck line, record.line order
pub struct Built {
    pub path: NetPath,
    pub per_metre: PerMetre,
    pub net: RcNet,
}

pub struct Prepared {
    pub geometry: Geometry,
    pub solve: PatternValues,
    pub lines: Vec<Built>,
    pub record: NetRecord,
}

// TABLE CHECKS

pub const GRID_CLEARANCE: f64 = 1e-6; // least |ln(x / line)| of a gate case from a table grid line

// nearest grid line, ln distance
pub fn nearest_line(axis: &[f64], value: f64) -> Result<(f64, f64)> {
    let mut nearest: Option<(f64, f64)> = None;
    for line in axis {
        let distance = (value / line).ln().abs();
        if !distance.is_finite() {
            crate::fail!("{value} um has no distance in ln to the grid line at {line} um");
        }
        if nearest.is_none_or(|(_, least)| distance < least) {
            nearest = Some((*line, distance));
        }
    }
    nearest.ok_or_else(|| Error("a table axis with no grid lines".into()))
}

/// Every training node lies on a width line and a spacing line, so a case off every line is off every node.
pub fn off_the_grid(table: &Table, width: f64, space: f64) -> Result<()> {
    table.lookup(width, space)?;
    for (name, axis, value) in [("width", &table.widths, width), ("spacing", &table.spaces, space)] {
        let (line, distance) = nearest_line(axis, value)?;
        if !(distance > GRID_CLEARANCE) {
            crate::fail!(
                "{name} {value} um lies on the table's {name} line at {line} um ({distance:.2e} in ln, at most {GRID_CLEARANCE:e}); a gate case must lie off every grid line and training node"
            );
        }
    }
    Ok(())
}

// table values, off-grid gate check
fn table_values(geometry: &Geometry) -> Result<TableValues> {
    let path = table::committed_path(&geometry.kit, &geometry.layer)?;
    let shown = format!("tables/{}/{}.csv", geometry.kit, geometry.layer);
    let committed = table_rules::read(&path)?;
    let place = |error: Error| Error(format!("case {}: {shown}: {error}", geometry.name));
    if geometry.role == Role::Gate {
        off_the_grid(&committed, geometry.width_um, geometry.space_um).map_err(place)?;
    }
    let [c_self, c_couple] = committed.lookup(geometry.width_um, geometry.space_um).map_err(place)?;
    Ok(TableValues { c_self, c_couple, file: shown })
}

// FIELD SOLVE AND NETS

// judged line first
pub fn deck_paths(role: Role, chosen: NetPath) -> Vec<NetPath> {
    match role {
        Role::Gate => vec![NetPath::Field, NetPath::Table],
        Role::Reported => vec![chosen],
    }
}

pub fn prepare(geometry: &Geometry, stack: &Stack, settings: &BenchSettings, segments: usize, chosen: NetPath) -> Result<Prepared> {
    let conductor = stack.conductor(&geometry.layer)?;
    let paths = deck_paths(geometry.role, chosen);
    let table = if paths.contains(&NetPath::Table) { Some(table_values(geometry)?) } else { None };

    // Solve the field on either path, because the window and the hand estimates need it.
    let solve = table_level::pattern(stack, &geometry.layer, geometry.width_um, geometry.space_um)?;
    let field = FieldValues { c_self: solve.c_self, c_couple: solve.c_couple, c_aggressor_self: solve.c_aggressor_self };
    let resistance = conductor.sheet_resistance.value / (geometry.width_um * 1e-6);

    let mut lines = Vec::new();
    let mut line_records = Vec::new();
    for (index, path) in paths.into_iter().enumerate() {
        let (c_self, c_couple) = match (path, &table) {
            (NetPath::Field, _) => (field.c_self, field.c_couple),
            (NetPath::Table, Some(values)) => (values.c_self, values.c_couple),
            (NetPath::Table, None) => crate::fail!("case {}: a table-built line without table values", geometry.name),
        };
        let per_metre = PerMetre { resistance, ground: c_self - c_couple, coupling: c_couple };
        let net = deck_net(path, per_metre, geometry.length_m, segments)?;
        let prefix = if index == 0 { String::new() } else { format!("{}_", path.word()) };
        line_records.push(LineRecord { path, prefix, subcircuit: format!("coupled_line_{}", path.word()) });
        lines.push(Built { path, per_metre, net });
    }

    let record = NetRecord {
        case: geometry.name.clone(),
        kit: geometry.kit.clone(),
        victim: geometry.victim.clone(),
        aggressor: geometry.aggressor.clone(),
        layer: geometry.layer.clone(),
        width_um: geometry.width_um,
        space_um: geometry.space_um,
        length_m: geometry.length_m,
        segments,
        resistance,
        edge: spice_number::parse(&settings.edge)?,
        ramp: spice_number::parse(&settings.input_ramp)?,
        stop: 0.0,
        hold_steps_pct: hold_steps(&settings.hold_steps_pct)?,
        peak_floor_pct: settings.peak_floor_pct,
        width_floor_pct: settings.width_floor_pct,
        delay_floor: spice_number::parse(&settings.delay_floor)?,
        path_load: spice_number::parse(&settings.path_load)?,
        field,
        table,
        line: line_records,
    };
    Ok(Prepared { geometry: geometry.clone(), solve, lines, record })
}

fn hold_steps(steps: &[f64]) -> Result<Vec<f64>> {
    let rising = steps.windows(2).all(|pair| pair[0] < pair[1]);
    if steps.is_empty() || !rising || !(steps[0] > 0.0 && steps[steps.len() - 1] < 100.0) {
        crate::fail!("benches/cases.toml: hold_steps_pct must rise from above 0 to under 100 % of VDD, not {steps:?}");
    }
    Ok(steps.to_vec())
}

// RcNet of each path
fn deck_net(path: NetPath, per_metre: PerMetre, length_m: f64, segments: usize) -> Result<RcNet> {
    match path {
        NetPath::Table => model_net(per_metre, length_m, segments),
        NetPath::Field => line::coupled_line(per_metre, length_m, segments),
    }
}

// model path, table values to RcNet
pub fn model_net(per_metre: PerMetre, length_m: f64, segments: usize) -> Result<RcNet> {
    line::coupled_line(per_metre, length_m, segments)
}

// SPEF

/// The line that the SPEF carries: the table-built line where the decks hold one, else the only line.
pub fn spef_line(prepared: &Prepared) -> Result<&Built> {
    prepared
        .lines
        .iter()
        .find(|built| built.path == NetPath::Table)
        .or(prepared.lines.first())
        .ok_or_else(|| Error(format!("case {}: no line to write", prepared.geometry.name)))
}

/// Writes bench.v and line.spef into the folder and rebuilds the table-built line from the file
/// just written, so the model path's deck sees what a timing tool reads. A field-solved line keeps
/// its matrix values.
pub fn carry_through_spef(prepared: &mut Prepared, design: &Design, folder: &Path) -> Result<()> {
    let written = spef::write(design, &spef_line(prepared)?.net)?;
    crate::files::write(folder.join(VERILOG), design.verilog())?;
    crate::files::write(folder.join(SPEF), written)?;

    let read = spef::read(folder.join(SPEF))?;
    let length = prepared.geometry.length_m;
    for built in prepared.lines.iter_mut().filter(|built| built.path == NetPath::Table) {
        built.net = spef::coupled_line(&read, design, length)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn met1_table() -> Table {
        table_rules::read(&table::committed_path("sky130A", "met1").unwrap()).unwrap()
    }

    #[test]
    fn nearest_grid_line_in_either_order() {
        assert_eq!(nearest_line(&[0.1, 0.2, 0.4], 0.19).unwrap().0, 0.2);
        assert_eq!(nearest_line(&[0.4, 0.2, 0.1], 0.19).unwrap().0, 0.2);
        assert_eq!(nearest_line(&[0.1, 0.2, 0.4], 0.12).unwrap().0, 0.1);
        assert_eq!(nearest_line(&[0.4, 0.2, 0.1], 0.12).unwrap().0, 0.1);
        assert!(nearest_line(&[0.1, 0.2], f64::NAN).is_err());
        assert!(nearest_line(&[0.1, 0.2], 0.0).is_err());
        assert!(nearest_line(&[], 0.1).is_err());
    }

    #[test]
    fn gate_case_on_a_grid_line_fails() {
        let committed = met1_table();
        let (inner_width, inner_space) = (committed.widths[3], committed.spaces[4]);
        let off_width = (committed.widths[3] * committed.widths[4]).sqrt();
        let off_space = (committed.spaces[4] * committed.spaces[5]).sqrt();
        assert!(off_the_grid(&committed, off_width, off_space).is_ok());

        // width line, spacing line, node
        for (width, space, named) in [(inner_width, off_space, inner_width), (off_width, inner_space, inner_space), (inner_width, inner_space, inner_width)] {
            let error = off_the_grid(&committed, width, space).unwrap_err();
            assert!(error.0.contains(&format!("line at {named} um")), "{error}");
        }

        // both sides of GRID_CLEARANCE
        for (factor, clear) in [(1.0 + 1.001e-6, true), (1.0 - 1.001e-6, true), (1.0 + 0.999e-6, false), (1.0 - 0.999e-6, false)] {
            assert_eq!(off_the_grid(&committed, inner_width * factor, off_space).is_ok(), clear, "width x {factor}");
            assert_eq!(off_the_grid(&committed, off_width, inner_space * factor).is_ok(), clear, "space x {factor}");
        }
    }

    #[test]
    fn gate_case_outside_the_range_fails_naming_it() {
        let committed = met1_table();
        let (first, last) = (committed.widths[0], committed.widths[committed.widths.len() - 1]);
        let off_space = (committed.spaces[4] * committed.spaces[5]).sqrt();
        for width in [first * (1.0 - 1e-5), last * (1.0 + 1e-5)] {
            let error = off_the_grid(&committed, width, off_space).unwrap_err();
            assert!(error.0.contains(&committed.describe_range()), "{error}");
        }
    }
}
