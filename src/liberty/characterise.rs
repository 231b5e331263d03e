use crate::error::{Error, Result};
use crate::liberty::decks::{CellNetlist, Setup};
use crate::liberty::grid::{self, IndexRange};
use crate::liberty::measure::{self, ArcState, PointFigures, StateFigures};
use crate::liberty::model::{Arc, Cell, Direction, InternalPower, Leakage, PgPin, Pin, Sense, Table};
use crate::liberty::history::{History, HistoryPoint, Spread};
use crate::liberty::{header, logic, read, sides};
use rayon::prelude::*;
use std::collections::{BTreeMap, HashMap};
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

pub const GRID_CAP: usize = 24; // points a side that grid refinement may reach

// KIT FILES

// The cell LEF and Verilog sit next to the cell netlist: libs.ref/LIB/spice/LIB.spice, lef/LIB.lef and verilog/LIB.v.
fn kit_file(kit: &str, folder: &str, extension: &str) -> Result<String> {
    let config = crate::kit::config(kit)?;
    let spice = crate::paths::expand(&config.spice_cells)?;
    let library = spice.file_stem().and_then(|stem| stem.to_str()).ok_or_else(|| Error(format!("{}: no file name", spice.display())))?;
    let libraries = spice.parent().and_then(Path::parent).ok_or_else(|| Error(format!("{}: no library folder", spice.display())))?;
    Ok(libraries.join(folder).join(format!("{library}.{extension}")).display().to_string())
}

// PLAN

pub struct CellPlan {
    pub netlist: CellNetlist,
    pub range: IndexRange,
    pub area_um2: f64,
    pub pg_pins: Vec<PgPin>,
    pub kit_function: String, // output function of the kit's Verilog model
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
    history: History,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ArcRecord {
    pub side: String,  // side state as a Liberty boolean, also for the group that carries no when
    pub rounds: usize, // arc decks run
    pub points: usize, // grid points simulated, nodes and midpoints
    pub history: Spread,
    pub history_load: f64, // F, the smallest load, where the history is measured
}

/// A cell with a record of each timing group of its output, in the order of `Pin::arcs`.
pub struct Characterised {
    pub cell: Cell,
    pub records: Vec<ArcRecord>,
}

/// Outputs come from benches/cells.toml. The kit's Liberty gives the index range and pg_pins,
/// its LEF the area and its Verilog the function that the measured truth table must match.
pub fn plan(setup: &Setup, cells: &[String], kit_liberty: &str) -> Result<Vec<CellPlan>> {
    let table = crate::kit::cells::load()?;
    let (liberty_path, liberty_text) = crate::paths::read(kit_liberty)?;
    let liberty_file = liberty_path.display().to_string();
    let lef = kit_file(&setup.kit, "lef", "lef")?;
    let (_, lef_text) = crate::paths::read(&lef)?;
    let verilog = kit_file(&setup.kit, "verilog", "v")?;
    let (_, verilog_text) = crate::paths::read(&verilog)?;
    cells
        .iter()
        .map(|name| {
            let pins = table.cell.get(name).ok_or_else(|| Error(format!("benches/cells.toml has no entry for {name}")))?;
            Ok(CellPlan {
                netlist: setup.cell(name, &pins.output)?,
                range: read::kit_index_range(&liberty_file, &liberty_text, name)?,
                area_um2: header::cell_area(&lef, &lef_text, name)?,
                pg_pins: header::pg_pins(&liberty_file, &liberty_text, name)?,
                kit_function: header::verilog_function(&verilog, &verilog_text, name)?,
            })
        })
        .collect()
}

// RUN

pub fn characterise(setup: &Setup, plans: &[CellPlan], pool: &rayon::ThreadPool) -> Result<Vec<Characterised>> {
    let progress = |done: &AtomicUsize, of: usize, what: String| {
        let count = done.fetch_add(1, Ordering::SeqCst) + 1;
        eprintln!("udcap lib: {} {}: {what} done, {count} of {of}", setup.kit, setup.corner);
    };

    // levels, leakage and pin capacitance
    let facts_done = AtomicUsize::new(0);
    let facts: Vec<CellFacts> = pool.install(|| {
        plans
            .par_iter()
            .map(|plan| {
                let fact = cell_facts(setup, plan)?;
                progress(&facts_done, plans.len(), format!("facts of {}", plan.netlist.name));
                Ok(fact)
            })
            .collect::<Result<_>>()
    })?;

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
    let states = jobs.len();
    let states_done = AtomicUsize::new(0);
    let results: Vec<ArcResult> = pool.install(|| {
        jobs.into_par_iter()
            .map(|(cell, state)| {
                let result = arc(setup, &plans[cell], cell, state)?;
                let label = format!("arc state {} {}{}", plans[cell].netlist.name, result.state.input, side_label(&result.state.side));
                progress(&states_done, states, label);
                Ok(result)
            })
            .collect::<Result<_>>()
    })?;
    plans.iter().zip(facts).enumerate().map(|(index, (plan, fact))| assemble(plan, fact, results.iter().filter(|result| result.cell == index).collect())).collect()
}

fn cell_facts(setup: &Setup, plan: &CellPlan) -> Result<CellFacts> {
    let cell = &plan.netlist;
    let (states, function) = truth_function(setup, cell, &plan.kit_function)?;

    // every pin at every level of the others
    let mut cases = Vec::new();
    for pin in &cell.inputs {
        let others: Vec<String> = cell.inputs.iter().filter(|other| *other != pin).cloned().collect();
        for side in measure::every_state(&others) {
            cases.push((pin.clone(), side));
        }
    }
    let measured = measure::pin_capacitance(setup, cell, &cases, &format!("{}_pins", cell.name))?;
    let capacitance = largest_per_pin(cases.into_iter().map(|(pin, _)| pin).zip(measured));
    Ok(CellFacts { states, function, capacitance })
}

/// Levels and leakage of every input state, and the function their levels give, which must be
/// the function of the kit's Verilog model.
fn truth_function(setup: &Setup, cell: &CellNetlist, kit_function: &str) -> Result<(Vec<StateFigures>, String)> {
    let states = measure::input_states(setup, cell, &format!("{}_states", cell.name))?;
    let mut table = Vec::new();
    for state in &states {
        let Some(level) = state.level else {
            crate::fail!("{}: with {} the output settles at {} V, within 10 % of neither rail", cell.name, sides::when_string(&state.inputs), state.output);
        };
        table.push((state.inputs.clone(), level));
    }
    let function = logic::function(&cell.inputs, &table)?;
    let agrees = header::same_function(&function, kit_function, &cell.inputs).map_err(|error| Error(format!("{}: {error}", cell.name)))?;
    if !agrees {
        crate::fail!("{}: the measured truth table gives {function}, but the kit's Verilog model gives {kit_function}", cell.name);
    }
    Ok((states, function))
}

// rise and fall taken apart, each the largest over the pin's side states
fn largest_per_pin(measured: impl IntoIterator<Item = (String, (f64, f64))>) -> BTreeMap<String, (f64, f64)> {
    let mut capacitance: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    for (pin, (rise, fall)) in measured {
        let entry = capacitance.entry(pin).or_insert((rise, fall));
        *entry = (entry.0.max(rise), entry.1.max(fall));
    }
    capacitance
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
    grid::check_inside(&label, &grid.transitions, &grid.loads, &plan.range)?;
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
    let history = history(setup, plan, &state, &grid)?;
    Ok(ArcResult { cell, state, grid, energy, history })
}

// each node of the smallest load again, with every input edge right after the opposite one
fn history(setup: &Setup, plan: &CellPlan, state: &ArcState, grid: &grid::Grid) -> Result<History> {
    let load = grid.loads[0];
    let points: Vec<(f64, f64)> = grid.transitions.iter().map(|transition| (*transition, load)).collect();
    let deck = format!("{}_{}{}_history", plan.netlist.name, state.input, side_label(&state.side).replace([' ', '='], "_"));
    let switched = measure::switched_delays(setup, &plan.netlist, state, &points, &deck)?;
    let points = grid
        .transitions
        .iter()
        .zip(&grid.figures)
        .zip(switched)
        .map(|((transition, row), (rise, fall))| HistoryPoint { transition: *transition, from_dc: [row[0][0], row[0][1]], switched: [rise, fall] })
        .collect();
    Ok(History { load, points })
}

fn side_label(side: &BTreeMap<String, bool>) -> String {
    side.iter().map(|(pin, high)| format!(" {pin}={}", u8::from(*high))).collect()
}

// MODEL

fn assemble(plan: &CellPlan, fact: CellFacts, results: Vec<&ArcResult>) -> Result<Characterised> {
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
    let mut records = Vec::new();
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
            records.push(ArcRecord {
                side: sides::when_string(&result.state.side),
                rounds: result.grid.rounds,
                points: result.grid.simulated,
                history: result.history.widest()?,
                history_load: result.history.load,
            });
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
    let cell = Cell { name: cell.name.clone(), area_um2: plan.area_um2, pg_pins: plan.pg_pins.clone(), pins, leakage, cell_leakage };
    Ok(Characterised { cell, records })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::template::render;
    use crate::liberty::decks::{self, number};
    use std::path::PathBuf;

    const KIT: &str = "sky130A";

    fn pair(pin: &str, rise: f64, fall: f64) -> (String, (f64, f64)) {
        (pin.to_string(), (rise, fall))
    }

    // tt of the kit, with runs and any netlist copy in a scratch folder under target/, and the
    // kit's library cells extracted when build/extracted lacks them
    fn tt_setup(name: &str) -> (Setup, PathBuf) {
        let root = crate::paths::root().unwrap();
        let scratch = root.join("target/udcap-tests").join(format!("{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&scratch);
        crate::extract::library(&root, KIT).unwrap();
        let setup = Setup::new(KIT, "tt", &root, &scratch.join("runs"), 20.0).unwrap();
        (setup, scratch)
    }

    fn tt_plan(setup: &Setup, cell: &str) -> CellPlan {
        let corners = crate::kit::corners::load_default().unwrap();
        let liberty = corners.corner(KIT, "tt").unwrap().liberty.clone();
        plan(setup, &[cell.to_string()], &liberty).unwrap().remove(0)
    }

    fn template(name: &str) -> String {
        crate::files::read(crate::paths::in_root("tests/cases/liberty").unwrap().join(name)).unwrap()
    }

    // PICKS

    #[test]
    fn the_kept_capacitance_is_the_largest_of_each_edge() {
        let first = [pair("A", 1e-15, 3e-15), pair("B", 5e-15, 5e-15), pair("A", 2e-15, 2e-15)];
        let mut second = first.clone();
        second.reverse();
        for order in [first.to_vec(), second.to_vec()] {
            let kept = largest_per_pin(order);
            assert_eq!(kept["A"], (2e-15, 3e-15));
            assert_eq!(kept["B"], (5e-15, 5e-15));
            assert_eq!(kept.len(), 2);
        }
    }

    // CHECK AGAINST THE KIT

    // The ports stay in place and the nets A1 and B1 trade names inside the subcircuit.
    #[test]
    fn an_a21oi_netlist_with_two_inputs_swapped_fails_against_the_kit_verilog() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let (mut setup, scratch) = tt_setup("swapped");
        let extracted = crate::files::read(setup.netlists.join(format!("{cell}.spice"))).unwrap();
        let mut swapped = vec![format!("* Written by the characterise tests from build/extracted/{cell}.spice with nets A1 and B1 swapped")];
        for line in extracted.lines() {
            if line.starts_with(".subckt") || line.starts_with('*') {
                swapped.push(line.to_string());
                continue;
            }
            let words: Vec<&str> = line
                .split_whitespace()
                .map(|word| match word {
                    "A1" => "B1",
                    "B1" => "A1",
                    other => other,
                })
                .collect();
            swapped.push(words.join(" "));
        }
        let netlists = scratch.join("netlists");
        crate::files::create_dir_all(&netlists).unwrap();
        crate::files::write(netlists.join(format!("{cell}.spice")), swapped.join("\n") + "\n").unwrap();
        let kit_function = tt_plan(&setup, cell).kit_function;

        setup.netlists = netlists;
        let netlist = setup.cell(cell, "Y").unwrap();
        let error = truth_function(&setup, &netlist, &kit_function).unwrap_err();
        assert_eq!(
            error.0,
            format!("{cell}: the measured truth table gives !(A1 | (A2&B1)), but the kit's Verilog model gives {kit_function}")
        );
        let _ = std::fs::remove_dir_all(&scratch);
    }

    #[test]
    fn the_extracted_a21oi_agrees_with_the_kit_verilog() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let (setup, scratch) = tt_setup("agrees");
        let plan = tt_plan(&setup, cell);
        let (states, function) = truth_function(&setup, &plan.netlist, &plan.kit_function).unwrap();
        assert_eq!((states.len(), function.as_str()), (8, "!((A1&A2) | B1)"));
        let _ = std::fs::remove_dir_all(&scratch);
    }

    // HISTORY OF INTERNAL NODES

    // A2=1 B1=0, the one side state that sensitises A1 of a21oi_1
    fn a21oi_a1() -> ArcState {
        ArcState { input: "A1".into(), side: BTreeMap::from([("A2".into(), true), ("B1".into(), false)]), sense: Sense::NegativeUnate, leakage: [0.0, 0.0] }
    }

    const HOLD_STEP: f64 = 1e-12; // largest step of a run with a hold, a tenth of the 20-80 % time at this point

    // The output rise of A1 after `hold` at the opposite level, or from DC without one, at a step
    // far below the characteriser's near each edge.
    fn a1_rise(setup: &Setup, netlist: &CellNetlist, transition: f64, load: f64, hold: Option<f64>, deck: &str) -> f64 {
        let state = a21oi_a1();
        let mut nodes = BTreeMap::from([("A1", "in".to_string()), ("Y", "out".to_string())]);
        let mut sides = Vec::new();
        for (pin, high) in &state.side {
            nodes.insert(pin, format!("side_{pin}"));
            sides.push(format!("vside_{pin} side_{pin} 0 {}", number(if *high { setup.vdd } else { 0.0 })));
        }
        let ramp = transition * decks::RAMP_PER_TRANSITION;
        let (start, vdd) = (decks::START, setup.vdd);
        let input: Vec<(f64, f64)> = match hold {
            None => vec![(0.0, vdd), (start, vdd), (start + ramp, 0.0)],
            Some(hold) => vec![(0.0, 0.0), (start, 0.0), (start + ramp, vdd), (start + ramp + hold, vdd), (start + 2.0 * ramp + hold, 0.0)],
        };
        let fall_end = input.last().unwrap().0;
        let words: Vec<String> = input.iter().map(|(time, level)| format!("{} {}", number(*time), number(*level))).collect();
        let what = hold.map_or("from DC".to_string(), |hold| format!("after {hold:e} s high"));
        let values = BTreeMap::from([
            ("title", format!("udcap characterise test {}: A1 falls {what}, {transition:e} s into {load:e} F", netlist.name)),
            ("temp", number(setup.temperature)),
            ("models", setup.models.clone()),
            ("netlist", netlist.path.display().to_string()),
            ("vdd", number(vdd)),
            ("input", words.join(" ")),
            ("sides", sides.join("\n")),
            ("instance", netlist.instance(setup, "xcell", "vdd", &nodes).unwrap()),
            ("load", number(load)),
            ("step", number(ramp / 100.0)),
            ("largest_step", number(if hold.is_some() { HOLD_STEP } else { ramp / 100.0 })),
            ("stop", number(fall_end + 2e-9)),
            ("half", number(0.5 * vdd)),
            ("input_edge", "fall".to_string()),
            ("output_edge", "rise".to_string()),
        ]);
        let printed = decks::run(setup, deck, &render(&template("input_edges.sp"), &values).unwrap()).unwrap();
        decks::value(&printed, deck, "delay").unwrap()
    }

    fn bound(reference: f64) -> f64 {
        (0.05 * reference.abs()).max(2e-12)
    }

    // The point where a hold after the opposite edge read 67.84 ps against 74.4 ps from DC.
    #[test]
    fn a21oi_a1_rise_at_the_first_node_is_one_edge_from_dc() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let (setup, scratch) = tt_setup("history");
        let netlist = setup.cell(cell, "Y").unwrap();
        let (transition, load) = (10e-12, 0.5e-15);
        let table = measure::arc_points(&setup, &netlist, &a21oi_a1(), &[(transition, load)], "a21oi_a1_point").unwrap()[0].cell_rise;
        let single = a1_rise(&setup, &netlist, transition, load, None, "a21oi_a1_single");
        let switched = measure::switched_delays(&setup, &netlist, &a21oi_a1(), &[(transition, load)], "a21oi_a1_switched").unwrap()[0].0;
        eprintln!("a21oi_1 A1 rise at 10 ps, 0.5 fF: characteriser {table:e} s, single edge from DC {single:e} s, after the opposite edge {switched:e} s");
        assert!((table - single).abs() <= 0.1 * bound(single), "{table:e} s against {single:e} s");

        // the edge after the opposite one starts from other internal levels, and reads fast
        assert!(single - switched > bound(single), "{switched:e} s against {single:e} s");
        let _ = std::fs::remove_dir_all(&scratch);
    }

    // The internal node between the A and B pull-ups leaks back to its DC level for about 100 us
    // after the opposite edge, so a longer hold moves the reading towards DC but never reaches it.
    #[test]
    fn a21oi_a1_rise_after_a_hold_creeps_towards_the_dc_reading() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let (setup, scratch) = tt_setup("hold-study");
        let netlist = setup.cell(cell, "Y").unwrap();
        let (transition, load) = (10e-12, 0.5e-15);
        let from_dc = a1_rise(&setup, &netlist, transition, load, None, "hold_dc");
        let mut readings = Vec::new();
        for hold in [0.148e-9, 1e-9, 16e-9, 256e-9] {
            let delay = a1_rise(&setup, &netlist, transition, load, Some(hold), &format!("hold_{:.0}ps", hold * 1e12));
            eprintln!("a21oi_1 A1 rise at 10 ps, 0.5 fF after {:>9.3} ns high: {:.3} ps, {:+.2} % from DC ({:.3} ps)", hold * 1e9, delay * 1e12, 100.0 * (delay / from_dc - 1.0), from_dc * 1e12);
            readings.push(delay);
        }
        assert!(readings.windows(2).all(|pair| pair[0] < pair[1]), "{readings:?}");
        assert!(readings.iter().all(|delay| *delay < from_dc), "{readings:?} against {from_dc:e}");
        assert!(from_dc - readings[0] > bound(from_dc), "{readings:?} against {from_dc:e}");
        let _ = std::fs::remove_dir_all(&scratch);
    }

    // An off-grid point of the committed sample, read as signoff's arcs check reads it.
    #[test]
    fn a21oi_a1_rise_of_the_committed_sample_holds_off_the_grid() {
        let cell = "sky130_fd_sc_hd__a21oi_1";
        let (setup, scratch) = tt_setup("history-sample");
        let netlist = setup.cell(cell, "Y").unwrap();
        let (path, text) = crate::paths::read("libs/sky130A/udcap_bench_sky130A_tt.lib").unwrap();
        let library = read::read(&path.display().to_string(), &text).unwrap();
        let output = library.cells.iter().find(|each| each.name == cell).unwrap().pins.iter().find(|pin| pin.name == "Y").unwrap();
        let arc = output.arcs.iter().find(|arc| arc.related_pin == "A1" && arc.when.is_none()).unwrap();
        let (transition, load) = (0.059e-9, 0.66e-15);
        let written = grid::interpolate(&arc.cell_rise, transition, load).unwrap();
        let single = a1_rise(&setup, &netlist, transition, load, None, "a21oi_a1_off_grid");
        eprintln!("a21oi_1 A1 rise at 59 ps, 0.66 fF: committed sample {written:e} s, single edge from DC {single:e} s");
        assert!((written - single).abs() <= bound(single), "{written:e} s against {single:e} s");
        let _ = std::fs::remove_dir_all(&scratch);
    }

    // SECOND SIMULATIONS

    // Small-signal capacitance at DC biases across the swing, integrated over the bias. The input
    // charge depends only on the node voltages, so its change over a full edge equals the integral
    // of the low-frequency capacitance along the DC transfer curve, Miller charge included.
    #[test]
    fn inv_2_pin_capacitance_matches_an_ac_sweep_over_bias() {
        let cell = "sky130_fd_sc_hd__inv_2";
        let (setup, scratch) = tt_setup("pin-ac");
        let plan = tt_plan(&setup, cell);
        let (rise, fall) = cell_facts(&setup, &plan).unwrap().capacitance["A"];

        const STEPS: usize = 180;
        const FREQUENCY: f64 = 1e6;
        let netlist = &plan.netlist;
        let instance_template = template("pin_ac_instance.sp");
        let mut instances = Vec::new();
        let mut prints = Vec::new();
        let mut biases = Vec::new();
        for index in 0..=STEPS {
            let bias = setup.vdd * index as f64 / STEPS as f64;
            let nodes = BTreeMap::from([("A", format!("in{index}")), ("Y", format!("out{index}"))]);
            let values = BTreeMap::from([
                ("index", index.to_string()),
                ("bias", number(bias)),
                ("instance", netlist.instance(&setup, &format!("xcell{index}"), "vdd", &nodes).unwrap()),
            ]);
            instances.push(render(&instance_template, &values).unwrap());
            prints.push(format!("let q{index} = -imag(i(vin{index}))\nprint q{index}"));
            biases.push(bias);
        }
        let values = BTreeMap::from([
            ("title", format!("udcap characterise test {cell}: input capacitance by AC over {} biases", STEPS + 1)),
            ("temp", number(setup.temperature)),
            ("models", setup.models.clone()),
            ("netlist", netlist.path.display().to_string()),
            ("vdd", number(setup.vdd)),
            ("frequency", number(FREQUENCY)),
            ("instances", instances.join("")),
            ("prints", prints.join("\n")),
        ]);
        let deck = "inv_2_pin_ac";
        let printed = decks::run(&setup, deck, &render(&template("pin_ac.sp"), &values).unwrap()).unwrap();
        let capacitance: Vec<f64> = (0..=STEPS)
            .map(|index| decks::value(&printed, deck, &format!("q{index}")).unwrap() / (2.0 * std::f64::consts::PI * FREQUENCY))
            .collect();
        let charge: f64 = biases.windows(2).zip(capacitance.windows(2)).map(|(bias, c)| 0.5 * (c[0] + c[1]) * (bias[1] - bias[0])).sum();
        let swept = charge / setup.vdd;
        eprintln!("inv_2 A: transient rise {rise:e} F, fall {fall:e} F, AC over bias {swept:e} F, AC at 0 V {:e} F, at VDD {:e} F", capacitance[0], capacitance[STEPS]);
        for (edge, measured) in [("rise", rise), ("fall", fall)] {
            assert!((measured / swept - 1.0).abs() < 0.15, "{edge}: {measured:e} F against {swept:e} F");
        }
        let _ = std::fs::remove_dir_all(&scratch);
    }

    // The supply side is what the state deck reads, so here the current returned through the
    // ground pins is read, with each input on a source of its own.
    #[test]
    fn nand2_1_leakage_matches_the_ground_current_of_an_op() {
        let cell = "sky130_fd_sc_hd__nand2_1";
        let (setup, scratch) = tt_setup("leakage-op");
        let netlist = setup.cell(cell, "Y").unwrap();
        let states = measure::input_states(&setup, &netlist, "nand2_1_states").unwrap();
        let levels = BTreeMap::from([("A".to_string(), true), ("B".to_string(), false)]);
        let state = states.iter().find(|state| state.inputs == levels).unwrap();

        let mut line = vec!["xcell".to_string()];
        for port in &netlist.ports {
            line.push(match port.as_str() {
                "VPWR" | "VPB" => "rail".to_string(),
                "VGND" | "VNB" => "ground".to_string(),
                "Y" => "out".to_string(),
                input => input.to_ascii_lowercase(),
            });
        }
        line.push(cell.to_string());
        let level = |pin: &str| number(if levels[pin] { setup.vdd } else { 0.0 });
        let values = BTreeMap::from([
            ("title", format!("udcap characterise test {cell}: ground current at A=1 B=0")),
            ("temp", number(setup.temperature)),
            ("models", setup.models.clone()),
            ("netlist", netlist.path.display().to_string()),
            ("vdd", number(setup.vdd)),
            ("a", level("A")),
            ("b", level("B")),
            ("instance", line.join(" ")),
        ]);
        let deck = "nand2_1_leakage_op";
        let printed = decks::run(&setup, deck, &render(&template("leakage_op.sp"), &values).unwrap()).unwrap();
        let returned = decks::value(&printed, deck, "returned").unwrap() * setup.vdd;
        let others: Vec<f64> = states.iter().filter(|other| other.inputs != levels).map(|other| other.leakage).collect();
        eprintln!("nand2_1 A=1 B=0: state deck {:e} W, ground return {returned:e} W, other states {others:?} W", state.leakage);
        assert!((state.leakage / returned - 1.0).abs() < 0.05, "{:e} W against {returned:e} W", state.leakage);

        // a state taken for another would show
        assert!(others.iter().all(|other| (other / returned - 1.0).abs() > 0.05), "{others:?}");
        let _ = std::fs::remove_dir_all(&scratch);
    }
}
