use crate::error::{Error, Result};
use crate::liberty::decks::{CellNetlist, Setup};
use crate::liberty::grid::{self, IndexRange};
use crate::liberty::measure::{self, ArcState, PointFigures, StateFigures};
use crate::liberty::model::{Arc, Cell, Direction, InternalPower, Leakage, Pin, PgPin, Sense, Table};
use crate::liberty::{logic, sides};
use rayon::prelude::*;
use std::collections::{BTreeMap, HashMap};
use std::path::Path;

pub const GRID_CAP: usize = 24; // points a side that grid refinement may reach

// KIT INDEX RANGE

/// The span of the first index_1 and index_2 of the cell's tables in the kit's Liberty, in s and F.
/// Only the index lines are read.
pub fn kit_range(file: &str, text: &str, cell: &str) -> Result<IndexRange> {
    let units = crate::kit::liberty_units::parse(file, text)?;
    let time = time_unit(file, text)?;
    let headers = [format!("cell (\"{cell}\")"), format!("cell ({cell})")];
    let mut lines = text.lines().skip_while(|line| !headers.iter().any(|header| line.trim().starts_with(header.as_str())));
    if lines.next().is_none() {
        crate::fail!("{file}: no cell {cell}");
    }
    let body: String = lines.take_while(|line| !line.trim().starts_with("cell (")).collect::<Vec<_>>().join("\n");
    let index = |name: &str| -> Result<(f64, f64)> {
        let at = body.find(&format!("{name}(\"")).ok_or_else(|| Error(format!("{file}: cell {cell} has no {name}")))?;
        let list = body[at + name.len() + 2..].split('"').next().unwrap_or("");
        let values: Vec<f64> = list
            .split(',')
            .map(|word| word.trim().parse::<f64>().map_err(|_| Error(format!("{file}: cell {cell}: {name} '{list}' does not parse"))))
            .collect::<Result<_>>()?;
        match (values.first(), values.last()) {
            (Some(low), Some(high)) if values.len() >= 2 => Ok((*low, *high)),
            _ => crate::fail!("{file}: cell {cell}: {name} '{list}' has fewer than two points"),
        }
    };
    let (transition_min, transition_max) = index("index_1")?;
    let (load_min, load_max) = index("index_2")?;
    let farad = units.capacitance_farad.value;
    Ok(IndexRange { transition_min: transition_min * time, transition_max: transition_max * time, load_min: load_min * farad, load_max: load_max * farad })
}

fn time_unit(file: &str, text: &str) -> Result<f64> {
    for line in text.lines().take_while(|line| !line.trim().starts_with("cell")) {
        let Some(value) = line.trim().strip_prefix("time_unit") else { continue };
        let unit = value.trim_start_matches([' ', ':']).trim().trim_end_matches(';').trim().trim_matches('"');
        return match unit {
            "1ns" => Ok(1e-9),
            "1ps" => Ok(1e-12),
            _ => crate::fail!("{file}: time_unit {unit} is neither 1ns nor 1ps"),
        };
    }
    crate::fail!("{file}: no time_unit before the first cell")
}

// CELL AREA

/// SIZE W BY H of the cell's MACRO in the kit's cell LEF, in um^2.
pub fn lef_area(file: &str, text: &str, cell: &str) -> Result<f64> {
    let header = format!("MACRO {cell}");
    let start = text.lines().position(|line| line.trim() == header).ok_or_else(|| Error(format!("{file}: no MACRO {cell}")))?;
    for line in text.lines().skip(start + 1) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"END") {
            break;
        }
        if let ["SIZE", width, "BY", height, ..] = words.as_slice() {
            let parse = |word: &str| word.parse::<f64>().map_err(|_| Error(format!("{file}: MACRO {cell}: SIZE '{}' does not parse", line.trim())));
            return Ok(parse(width)? * parse(height)?);
        }
    }
    crate::fail!("{file}: MACRO {cell} has no SIZE before its first END")
}

// The cell LEF sits next to the cell netlist: libs.ref/LIB/spice/LIB.spice and libs.ref/LIB/lef/LIB.lef.
fn cell_lef(kit: &str) -> Result<String> {
    let config = crate::kit::config(kit)?;
    let spice = crate::paths::expand(&config.spice_cells)?;
    let library = spice.file_stem().and_then(|stem| stem.to_str()).ok_or_else(|| Error(format!("{}: no file name", spice.display())))?;
    let folder = spice.parent().and_then(Path::parent).ok_or_else(|| Error(format!("{}: no library folder", spice.display())))?;
    Ok(folder.join("lef").join(format!("{library}.lef")).display().to_string())
}

// PLAN

pub struct CellPlan {
    pub netlist: CellNetlist,
    pub range: IndexRange,
    pub area_um2: f64,
}

struct CellFacts {
    states: Vec<StateFigures>,
    function: String,
    capacitance: BTreeMap<String, (f64, f64)>, // pin: largest rise and fall over the side states
}

struct ArcResult {
    cell: usize,
    state: ArcState,
    grid: grid::Grid,
    energy: Vec<Vec<[f64; 2]>>,
}

/// Outputs come from benches/cells.toml; the kit's Liberty gives the index range and its LEF the area.
pub fn plan(setup: &Setup, cells: &[String], kit_liberty: &str) -> Result<Vec<CellPlan>> {
    let table = crate::bench::cells::load()?;
    let (liberty_path, liberty_text) = crate::paths::read(kit_liberty)?;
    let liberty_file = liberty_path.display().to_string();
    let lef = cell_lef(&setup.kit)?;
    let (_, lef_text) = crate::paths::read(&lef)?;
    cells
        .iter()
        .map(|name| {
            let pins = table.cell.get(name).ok_or_else(|| Error(format!("benches/cells.toml has no entry for {name}")))?;
            Ok(CellPlan {
                netlist: setup.cell(name, &pins.output)?,
                range: kit_range(&liberty_file, &liberty_text, name)?,
                area_um2: lef_area(&lef, &lef_text, name)?,
            })
        })
        .collect()
}

// RUN

pub fn characterise(setup: &Setup, plans: &[CellPlan], pool: &rayon::ThreadPool) -> Result<Vec<Cell>> {
    // levels, leakage and pin capacitance
    let facts: Vec<CellFacts> = pool.install(|| plans.par_iter().map(|plan| cell_facts(setup, &plan.netlist)).collect::<Result<_>>())?;

    // every sensitizing side state of every input
    let mut jobs = Vec::new();
    for (index, (plan, fact)) in plans.iter().zip(&facts).enumerate() {
        for input in &plan.netlist.inputs {
            for side in sides::sensitizing_states(&fact.function, input, &plan.netlist.inputs)? {
                let sense = sense_of(fact, input, &side)?;
                let leakage = [leakage_of(fact, input, &side, true)?, leakage_of(fact, input, &side, false)?];
                jobs.push((index, ArcState { input: input.clone(), side, sense, leakage }));
            }
        }
    }
    let results: Vec<ArcResult> = pool.install(|| {
        jobs.into_par_iter().map(|(cell, state)| arc(setup, &plans[cell], cell, state)).collect::<Result<_>>()
    })?;
    plans.iter().zip(facts).enumerate().map(|(index, (plan, fact))| assemble(setup, plan, fact, results.iter().filter(|result| result.cell == index).collect())).collect()
}

fn cell_facts(setup: &Setup, cell: &CellNetlist) -> Result<CellFacts> {
    let states = measure::input_states(setup, cell, &format!("{}_states", cell.name))?;
    let mut table = Vec::new();
    for state in &states {
        let Some(level) = state.level else {
            crate::fail!("{}: with {} the output settles at {} V, within 10 % of neither rail", cell.name, sides::when_string(&state.inputs), state.output);
        };
        table.push((state.inputs.clone(), level));
    }
    let function = logic::function(&cell.inputs, &table)?;

    // every pin at every level of the others
    let mut cases = Vec::new();
    for pin in &cell.inputs {
        let others: Vec<String> = cell.inputs.iter().filter(|other| *other != pin).cloned().collect();
        for side in measure::every_state(&others) {
            cases.push((pin.clone(), side));
        }
    }
    let measured = measure::pin_capacitance(setup, cell, &cases, &format!("{}_pins", cell.name))?;
    let mut capacitance: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    for ((pin, _), (rise, fall)) in cases.iter().zip(measured) {
        let entry = capacitance.entry(pin.clone()).or_insert((rise, fall));
        *entry = (entry.0.max(rise), entry.1.max(fall));
    }
    Ok(CellFacts { states, function, capacitance })
}

fn sense_of(fact: &CellFacts, input: &str, side: &BTreeMap<String, bool>) -> Result<Sense> {
    let level = |high: bool| -> Result<bool> {
        let mut inputs = side.clone();
        inputs.insert(input.to_string(), high);
        fact.states.iter().find(|state| state.inputs == inputs).and_then(|state| state.level).ok_or_else(|| Error(format!("no level for {inputs:?}")))
    };
    Ok(if level(true)? { Sense::PositiveUnate } else { Sense::NegativeUnate })
}

fn leakage_of(fact: &CellFacts, input: &str, side: &BTreeMap<String, bool>, high: bool) -> Result<f64> {
    let mut inputs = side.clone();
    inputs.insert(input.to_string(), high);
    fact.states.iter().find(|state| state.inputs == inputs).map(|state| state.leakage).ok_or_else(|| Error(format!("no leakage for {inputs:?}")))
}

fn arc(setup: &Setup, plan: &CellPlan, cell: usize, state: ArcState) -> Result<ArcResult> {
    let cell_name = &plan.netlist.name;
    let label = format!("{cell_name} {}{}", state.input, side_label(&state.side));
    let (transitions, loads) = grid::initial_axes(&plan.range)?;
    let mut known: HashMap<(u64, u64), PointFigures> = HashMap::new();
    let mut round = 0;
    let mut measure_batch = |points: &[(f64, f64)]| -> Result<Vec<[f64; 4]>> {
        let deck = format!("{}_{}{}_r{round}", cell_name, state.input, side_label(&state.side).replace([' ', '='], "_"));
        round += 1;
        let figures = measure::arc_points(setup, &plan.netlist, &state, points, &deck)?;
        for (point, figure) in points.iter().zip(&figures) {
            known.insert((point.0.to_bits(), point.1.to_bits()), *figure);
        }
        Ok(figures.iter().map(PointFigures::timing).collect())
    };
    let grid = grid::refine(&label, &transitions, &loads, &mut measure_batch, GRID_CAP)?;
    let energy = grid
        .transitions
        .iter()
        .map(|transition| {
            grid.loads
                .iter()
                .map(|load| known.get(&(transition.to_bits(), load.to_bits())).map(PointFigures::energy).ok_or_else(|| Error(format!("{label}: no energy at node ({transition:e}, {load:e})"))))
                .collect::<Result<Vec<_>>>()
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(ArcResult { cell, state, grid, energy })
}

fn side_label(side: &BTreeMap<String, bool>) -> String {
    side.iter().map(|(pin, high)| format!(" {pin}={}", u8::from(*high))).collect()
}

// MODEL

fn assemble(setup: &Setup, plan: &CellPlan, fact: CellFacts, results: Vec<&ArcResult>) -> Result<Cell> {
    let cell = &plan.netlist;
    let mut pins = Vec::new();
    for input in &cell.inputs {
        let (rise, fall) = fact.capacitance[input];
        pins.push(Pin {
            name: input.clone(),
            direction: Direction::Input,
            capacitance: Some(rise.max(fall)),
            rise_capacitance: Some(rise),
            fall_capacitance: Some(fall),
            function: None,
            arcs: Vec::new(),
            internal_power: Vec::new(),
        });
    }

    // one group per side state, the slowest without a when
    let mut arcs = Vec::new();
    let mut powers = Vec::new();
    for input in &cell.inputs {
        let states: Vec<&&ArcResult> = results.iter().filter(|result| result.state.input == *input).collect();
        let tables: Vec<Arc> = states
            .iter()
            .map(|result| Arc {
                related_pin: input.clone(),
                sense: result.state.sense,
                when: Some(sides::when_string(&result.state.side)).filter(|when| !when.is_empty()),
                cell_rise: result.grid.table(0),
                cell_fall: result.grid.table(1),
                rise_transition: result.grid.table(2),
                fall_transition: result.grid.table(3),
            })
            .collect();
        if tables.is_empty() {
            crate::fail!("{}: input {input} moves the output under no side state of {}", cell.name, fact.function);
        }
        let slowest = sides::slowest(&tables)?;
        for (index, (mut arc, result)) in tables.into_iter().zip(&states).enumerate() {
            let energy = |edge: usize| Table {
                transitions: result.grid.transitions.clone(),
                loads: result.grid.loads.clone(),
                values: result.energy.iter().map(|row| row.iter().map(|node| node[edge]).collect()).collect(),
            };
            if index == slowest {
                arc.when = None;
            }
            powers.push(InternalPower { related_pin: input.clone(), when: arc.when.clone(), rise_energy: energy(0), fall_energy: energy(1) });
            arcs.push(arc);
        }
    }
    pins.push(Pin {
        name: cell.output.clone(),
        direction: Direction::Output,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: Some(fact.function.clone()),
        arcs,
        internal_power: powers,
    });

    let leakage: Vec<Leakage> = fact.states.iter().map(|state| Leakage { when: sides::when_string(&state.inputs), watts: state.leakage }).collect();
    let cell_leakage = leakage.iter().map(|state| state.watts).sum::<f64>() / leakage.len() as f64;
    Ok(Cell { name: cell.name.clone(), area_um2: plan.area_um2, pg_pins: pg_pins(setup), pins, leakage, cell_leakage })
}

// The first supply and ground pins are the rails and the rest are the wells, as in benches/cells.toml.
pub fn pg_pins(setup: &Setup) -> Vec<PgPin> {
    let mut pins = Vec::new();
    for (names, rail, well) in [(&setup.power.vdd, "primary_power", "nwell"), (&setup.power.ground, "primary_ground", "pwell")] {
        for (index, name) in names.iter().enumerate() {
            let pg_type = if index == 0 { rail } else { well };
            pins.push(PgPin { name: name.clone(), pg_type: pg_type.into(), voltage_name: name.clone() });
        }
    }
    pins
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBERTY: &str = "library (demo) {\n    time_unit : \"1ns\";\n    pulling_resistance_unit : \"1kohm\";\n    capacitive_load_unit(1.0000000000, \"pf\");\n    cell (\"x_1\") {\n        index_1(\"0.01, 0.1, 1.5\");\n        index_2(\"0.0005, 0.01, 0.33\");\n    }\n    cell (\"y_1\") {\n        index_1(\"0.02, 1.0\");\n    }\n}\n";

    #[test]
    fn the_kit_range_is_read_in_si() {
        let range = kit_range("demo.lib", LIBERTY, "x_1").unwrap();
        assert_eq!(range, IndexRange { transition_min: 0.01 * 1e-9, transition_max: 1.5 * 1e-9, load_min: 0.0005 * 1e-12, load_max: 0.33 * 1e-12 });
    }

    #[test]
    fn a_missing_or_garbled_index_fails() {
        assert_eq!(kit_range("demo.lib", LIBERTY, "y_1").unwrap_err().0, "demo.lib: cell y_1 has no index_2");
        assert_eq!(kit_range("demo.lib", LIBERTY, "z_1").unwrap_err().0, "demo.lib: no cell z_1");
        let garbled = LIBERTY.replace("0.1, 1.5", "0.1, 1.5x");
        assert!(kit_range("demo.lib", &garbled, "x_1").unwrap_err().0.contains("does not parse"));
        let picoseconds = LIBERTY.replace("1ns", "1ps");
        assert_eq!(kit_range("demo.lib", &picoseconds, "x_1").unwrap().transition_max, 1.5e-12);
        let minutes = LIBERTY.replace("1ns", "1min");
        assert!(kit_range("demo.lib", &minutes, "x_1").unwrap_err().0.contains("time_unit 1min"));
    }

    #[test]
    fn the_area_is_the_macro_size() {
        let lef = "MACRO a_1\n  SIZE 0.460 BY 2.720 ;\nEND a_1\nMACRO b_1\n  CLASS CORE ;\nEND b_1\nMACRO c_1\n  SIZE 1.380 BY 2.720 ;\nEND c_1\n";
        assert!((lef_area("x.lef", lef, "c_1").unwrap() - 3.7536).abs() < 1e-12);
        assert!((lef_area("x.lef", lef, "a_1").unwrap() - 1.2512).abs() < 1e-12);
        assert_eq!(lef_area("x.lef", lef, "b_1").unwrap_err().0, "x.lef: MACRO b_1 has no SIZE before its first END");
        assert_eq!(lef_area("x.lef", lef, "d_1").unwrap_err().0, "x.lef: no MACRO d_1");
    }
}
