use crate::bench::cases::{self, BenchSettings, Case, Cases, Corner, Role};
use crate::bench::cells::{self, CellTable};
use crate::bench::hand::{self, Figure, Value};
use crate::bench::ngspice::{self, Printed};
use crate::bench::record::{self, FieldValues, LineRecord, NetPath, NetRecord, TableValues};
use crate::bench::run_folder;
use crate::bench::stimulus::{self, Aggressor, Edge, Level};
use crate::bench::{deck, spice_number};
use crate::error::{Error, Result};
use crate::net::line::{self, Element, PerMetre, RcNet};
use crate::solve::table_level::{self, PatternValues};
use crate::stack::Stack;
use crate::surrogate::table::{self, Table};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub struct Request {
    pub victim: Option<String>,
    pub aggressor: Option<String>,
    pub len: Option<String>,
    pub layer: Option<String>,
    pub width: Option<f64>,
    pub space: Option<f64>,
    pub corner: String,
    pub segments: usize,
    pub decks: Option<PathBuf>,
    pub case: Option<String>,
    pub net: NetPath,
    pub out: PathBuf,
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

// CASES

pub fn kit_of(cell: &str) -> Result<String> {
    for kit in crate::kit::KNOWN {
        let config = crate::kit::config(kit)?;
        if cell.starts_with(&config.cell_prefix) {
            return Ok(kit.to_string());
        }
    }
    Err(crate::kit::cell_without_kit(cell))
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

fn trimmed(value: f64) -> String {
    format!("{value:.3}").trim_end_matches('0').trim_end_matches('.').to_string()
}

// um to 1e-6, finer than any drawn geometry
fn name_number(value: f64) -> String {
    format!("{value:.6}").trim_end_matches('0').trim_end_matches('.').to_string()
}

fn tag_number(value: f64) -> String {
    name_number(value).replace('.', "p")
}

// kit of both cells
fn cells_kit(victim: &str, aggressor: &str) -> Result<(String, Stack)> {
    let kit = kit_of(victim)?;
    if kit_of(aggressor)? != kit {
        crate::fail!("victim {victim} and aggressor {aggressor} are cells of different kits");
    }
    let stack = crate::kit::load(&kit)?;
    Ok((kit, stack))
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

pub fn case_geometry(case: &Case) -> Result<(Geometry, Stack)> {
    let (_, stack) = cells_kit(&case.victim, &case.aggressor).map_err(|error| Error(format!("case {}: {error}", case.name)))?;
    Ok((geometry(case, &stack)?, stack))
}

// command-line case, gate-case defaults
fn requested(request: &Request, cases: &Cases) -> Result<(Geometry, Stack)> {
    if let Some(name) = &request.case {
        if request.victim.is_some() || request.aggressor.is_some() || request.len.is_some() {
            crate::fail!("--case names a whole case; give either it or --victim, --aggressor and --len");
        }
        return case_geometry(cases.find(name)?);
    }
    let (Some(victim), Some(aggressor), Some(len)) = (&request.victim, &request.aggressor, &request.len) else {
        crate::fail!("udcap glitch needs --victim, --aggressor and --len (or --case, or --decks DIR)");
    };
    let length_m = spice_number::length(len)?;
    let (kit, stack) = cells_kit(victim, aggressor)?;
    let default = cases
        .case
        .iter()
        .find(|case| case.role == Role::Gate && kit_of(&case.victim).ok().as_deref() == Some(kit.as_str()))
        .ok_or_else(|| Error(format!("benches/cases.toml has no gate case for {kit} to take defaults from")))?;
    let layer = request.layer.clone().unwrap_or_else(|| default.layer.clone());
    let conductor = stack.conductor(&layer)?;
    let width_um = request.width.unwrap_or(default.width * conductor.min_width.value);
    let space_um = request.space.unwrap_or(default.space * conductor.min_spacing.value);
    crate::arguments::width_space(width_um, space_um)?;
    for (what, value, least) in [("width", width_um, conductor.min_width.value), ("space", space_um, conductor.min_spacing.value)] {
        if value < least * (1.0 - 1e-9) {
            crate::fail!("--{what} {} um is under the {layer} minimum of {least} um", crate::arguments::shown(value));
        }
    }
    crate::extent::check(&stack, &layer, table_level::LINES, width_um, space_um)?;
    let name = format!(
        "{kit}-{}-{}-{layer}-w{}-s{}-{}u",
        short(victim),
        short(aggressor),
        tag_number(width_um),
        tag_number(space_um),
        tag_number(length_m * 1e6)
    );
    let found = Geometry {
        name,
        kit,
        victim: victim.clone(),
        aggressor: aggressor.clone(),
        layer,
        width_um,
        space_um,
        length_m,
        role: Role::Reported,
    };
    Ok((found, stack))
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
    let committed = table::read(&path)?;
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
        let net = line::coupled_line(per_metre, geometry.length_m, segments)?;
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

fn line_subcircuit(net: &RcNet, name: &str) -> Result<String> {
    let middle = net.segments / 2;
    let ports = [
        net.victim_node(0),
        net.victim_node(middle),
        net.victim_node(net.segments),
        net.aggressor_node(0),
        net.aggressor_node(middle),
        net.aggressor_node(net.segments),
    ]
    .join(" ");
    let mut elements = String::new();
    for element in &net.elements {
        match element {
            Element::Resistor { name, a, b, ohms } => writeln!(elements, "r{name} {a} {b} {ohms:.6e}"),
            Element::Capacitor { name, a, b, farads } => writeln!(elements, "c{name} {a} {b} {farads:.6e}"),
        }
        .map_err(|error| Error(error.to_string()))?;
    }
    deck::render(
        &deck::load("line.sp")?,
        &BTreeMap::from([("name", name.to_string()), ("ports", ports), ("elements", elements.trim_end().to_string())]),
    )
}

// DECKS

struct Kit {
    models: String,
    cells: String,
    spiceinit: String,
    ports: BTreeMap<String, Vec<String>>,
    table: CellTable,
}

fn kit_files(geometry: &Geometry, corner: &Corner, table: &CellTable) -> Result<Kit> {
    let config = crate::kit::config(&geometry.kit)?;
    let models = ngspice::model_section(&config.spice_models, &corner.models)?.join("\n");
    let folder = crate::paths::expand(&config.folder)?;
    let spiceinit = ngspice::spiceinit(&config.spiceinit, &folder)?;
    let mut kit = Kit { models, cells: String::new(), spiceinit, ports: BTreeMap::new(), table: table.clone() };

    // each cell found and placed
    for (role, cell) in [("victim", &geometry.victim), ("aggressor", &geometry.aggressor)] {
        let named = |error: Error| Error(format!("{role} {cell}: {error}"));
        if !kit.ports.contains_key(cell) {
            let (block, ports) = ngspice::cell_subcircuits(&config.spice_cells, &[cell]).map_err(named)?;
            kit.cells += &block;
            kit.ports.extend(ports);
        }
        kit.instance(&geometry.kit, "xcheck", cell, "in", "out").map_err(named)?;
    }
    Ok(kit)
}

/// Bench::new places both cells, so that an unknown or unmapped cell fails before any field solve.
pub struct Bench<'a> {
    kit: Kit,
    pub corner: &'a Corner,
    pub corner_name: &'a str,
    pub settings: &'a BenchSettings,
    pub environment: Vec<(String, Option<String>)>, // set (Some) or removed (None) for ngspice
}

impl<'a> Bench<'a> {
    pub fn new(geometry: &Geometry, cases: &'a Cases, corner_name: &'a str, table: &CellTable) -> Result<Bench<'a>> {
        let corner = cases.corner(&geometry.kit, corner_name)?;
        let kit = kit_files(geometry, corner, table)?;
        Ok(Bench { kit, corner, corner_name, settings: &cases.bench, environment: Vec::new() })
    }
}

impl Kit {
    fn instance(&self, kit: &str, name: &str, cell: &str, input: &str, output: &str) -> Result<String> {
        let pins = self.table.cell.get(cell).ok_or_else(|| Error(format!("benches/cells.toml has no pins for {cell}")))?;
        let power = self.table.power.get(kit).ok_or_else(|| Error(format!("benches/cells.toml has no power pins for {kit}")))?;
        let ports = self.ports.get(cell).ok_or_else(|| Error(format!("no subcircuit read for {cell}")))?;
        cells::instance(name, cell, ports, pins, power, input, output)
    }

    fn inverting(&self, cell: &str) -> Result<bool> {
        self.table.cell.get(cell).map(|pins| pins.inverting).ok_or_else(|| Error(format!("benches/cells.toml has no pins for {cell}")))
    }
}

fn level_word(level: Level) -> &'static str {
    match level {
        Level::Low => "low",
        Level::High => "high",
    }
}

fn slew_levels(edge: Edge) -> (&'static str, &'static str) {
    match edge {
        Edge::Rise => ("level_lo", "level_hi"),
        Edge::Fall => ("level_hi", "level_lo"),
    }
}

struct Timing {
    edge: f64,
    ramp: f64,
    stop: f64,
    step: f64,
}

impl Timing {
    fn settle(&self) -> f64 {
        0.5 * self.edge
    }
}

fn values(pairs: Vec<(&'static str, String)>) -> BTreeMap<&'static str, String> {
    pairs.into_iter().collect()
}

#[derive(Clone, Copy, PartialEq)]
enum Driver {
    Victim,
    Aggressor,
}

impl Driver {
    fn word(self) -> &'static str {
        match self {
            Driver::Victim => "victim",
            Driver::Aggressor => "aggressor",
        }
    }
}

fn driver_input(kit: &Kit, geometry: &Geometry, role: Driver, output: Edge) -> Result<Edge> {
    Ok(match role {
        Driver::Victim => stimulus::input_edge(output, kit.inverting(&geometry.victim)?),
        Driver::Aggressor => stimulus::aggressor_input(output, kit.inverting(&geometry.aggressor)?),
    })
}

fn role_cell(geometry: &Geometry, role: Driver) -> &str {
    match role {
        Driver::Victim => &geometry.victim,
        Driver::Aggressor => &geometry.aggressor,
    }
}

// SCENARIOS

// line ends and cells
fn line_cells(kit: &Kit, geometry: &Geometry, tag: &str) -> Result<Vec<(&'static str, String)>> {
    let place = |name: &str, cell: &str, input: &str, output: &str| {
        kit.instance(&geometry.kit, &format!("x{tag}_{name}"), cell, &format!("{tag}_{input}"), &format!("{tag}_{output}"))
    };
    Ok(vec![
        ("victim_driver", place("vd", &geometry.victim, "vin", "v0")?),
        ("aggressor_driver", place("ad", &geometry.aggressor, "ain", "a0")?),
        ("victim_receiver", place("vr", &geometry.victim, "vfar", "vrx")?),
        ("aggressor_receiver", place("ar", &geometry.aggressor, "afar", "arx")?),
    ])
}

// driver into lumped RC
// Only the window run adds the far-end receiver, which rivals the net on short wires. The decks
// leave it out, because the estimates take the net's C from net.toml alone.
struct Lumped {
    role: Driver,
    edge: Edge,
    tag: String,
    capacitance: f64,
    receiver: bool,
}

fn lumped_scenarios(kit: &Kit, prepared: &Prepared, lumped: &[Lumped], timing: &Timing) -> Result<(String, String)> {
    let geometry = &prepared.geometry;
    let record = &prepared.record;
    let mut scenarios = String::new();
    let mut measures = String::new();
    for Lumped { role, edge, tag, capacitance, receiver } in lumped {
        let cell = role_cell(geometry, *role);
        let input = driver_input(kit, geometry, *role, *edge)?;
        let mut fields = vec![
            ("tag", tag.clone()),
            ("cell", cell.to_string()),
            ("edge", edge.word().into()),
            ("resistance", format!("{:.6e}", record.resistance * record.length_m)),
            ("capacitance", format!("{capacitance:.6e}")),
            ("input", stimulus::ramp(input, timing.edge, timing.ramp)),
            ("driver", kit.instance(&geometry.kit, &format!("x{tag}_d"), cell, &format!("{tag}_in"), &format!("{tag}_out"))?),
        ];
        let template = if *receiver {
            fields.push(("receiver", kit.instance(&geometry.kit, &format!("x{tag}_r"), cell, &format!("{tag}_net"), &format!("{tag}_rx"))?));
            "window_scenario.sp"
        } else {
            "lumped_scenario.sp"
        };
        scenarios += &deck::render(&deck::load(template)?, &values(fields))?;
        scenarios.push('\n');
        measures += &deck::render(&deck::load("lumped_measures.sp")?, &values(vec![("tag", tag.clone())]))?;
    }
    Ok((scenarios, measures))
}

// hold staircase off each rail
// Each step is read at 90 % of its length, after the forced node has settled.
fn hold_scenarios(kit: &Kit, prepared: &Prepared, timing: &Timing) -> Result<(String, String)> {
    let geometry = &prepared.geometry;
    let cell = &geometry.victim;
    let steps = &prepared.record.hold_steps_pct;
    let start = timing.settle();
    let step_time = (timing.stop - start) / steps.len() as f64;
    let mut scenarios = String::new();
    let mut measures = String::new();
    for level in [Level::Low, Level::High] {
        let quiet = level_word(level);
        let tag = format!("hold_{quiet}");
        let voltage = |percent: f64| match level {
            Level::Low => format!("{{vdd*{}}}", percent / 100.0),
            Level::High => format!("{{vdd*(1-{})}}", percent / 100.0),
        };
        let mut points = vec![format!("0 {}", voltage(0.0))];
        for (index, percent) in steps.iter().enumerate() {
            let begin = start + index as f64 * step_time;
            points.push(format!("{begin:e} {}", voltage(if index == 0 { 0.0 } else { steps[index - 1] })));
            points.push(format!("{:e} {}", begin + 0.2 * step_time, voltage(*percent)));
            measures += &deck::render(
                &deck::load("hold_measures.sp")?,
                &values(vec![("tag", tag.clone()), ("step", hand::hold_tag(quiet, *percent)), ("time", format!("{:e}", begin + 0.9 * step_time))]),
            )?;
        }
        let listed: Vec<String> = steps.iter().map(f64::to_string).collect();
        scenarios += &deck::render(
            &deck::load("hold_scenario.sp")?,
            &values(vec![
                ("tag", tag.clone()),
                ("cell", cell.clone()),
                ("quiet", quiet.into()),
                ("steps", listed.join(", ")),
                ("input", stimulus::dc(stimulus::input_level(level, kit.inverting(cell)?)).into()),
                ("driver", kit.instance(&geometry.kit, &format!("x{tag}"), cell, &format!("{tag}_in"), &format!("{tag}_out"))?),
                ("forced", format!("pwl({})", points.join(" "))),
            ]),
        )?;
    }
    Ok((scenarios, measures))
}

// victim drive, rail and mid-swing
fn drive_scenarios(kit: &Kit, geometry: &Geometry, timing: &Timing) -> Result<(String, String)> {
    let mut scenarios = String::new();
    let mut measures = String::new();
    let cell = &geometry.victim;
    for edge in [Edge::Rise, Edge::Fall] {
        let tag = format!("drive_{}", edge.word());
        let (target, start) = match edge {
            Edge::Rise => (Level::High, Level::Low),
            Edge::Fall => (Level::Low, Level::High),
        };
        let (move_from, move_to) = (0.5 * timing.stop, 0.6 * timing.stop);
        let start = stimulus::dc(start);
        let driver = kit.instance(&geometry.kit, &format!("x{tag}"), cell, &format!("{tag}_in"), &format!("{tag}_out"))?;
        scenarios += &deck::render(
            &deck::load("drive_scenario.sp")?,
            &values(vec![
                ("tag", tag.clone()),
                ("cell", cell.clone()),
                ("edge", edge.word().into()),
                ("input", stimulus::dc(stimulus::input_level(target, kit.inverting(cell)?)).into()),
                ("driver", driver),
                ("forced", format!("pwl(0 {start} {move_from:e} {start} {move_to:e} {{vdd*0.5}})")),
            ]),
        )?;
        measures += &deck::render(
            &deck::load("drive_measures.sp")?,
            &values(vec![("tag", tag), ("settle", format!("{:e}", timing.settle())), ("late", format!("{:e}", 0.9 * timing.stop))]),
        )?;
    }
    Ok((scenarios, measures))
}

// aggressor into total C
fn lumped_aggressor(kit: &Kit, prepared: &Prepared, timing: &Timing) -> Result<(String, String)> {
    let record = &prepared.record;
    let lumped: Vec<Lumped> = [Edge::Rise, Edge::Fall]
        .into_iter()
        .map(|edge| Lumped {
            role: Driver::Aggressor,
            edge,
            tag: format!("lumped_{}", edge.word()),
            capacitance: record.field.c_aggressor_self * record.length_m,
            receiver: false,
        })
        .collect();
    lumped_scenarios(kit, prepared, &lumped, timing)
}

// Miller factors 0 and 2
fn lumped_switching_aggressor(kit: &Kit, prepared: &Prepared, timing: &Timing) -> Result<(String, String)> {
    let record = &prepared.record;
    let mut lumped = Vec::new();
    for victim in [Edge::Rise, Edge::Fall] {
        for (sense, aggressor, factor) in [("same", victim, 0.0), ("opp", victim.opposite(), 2.0)] {
            lumped.push(Lumped {
                role: Driver::Aggressor,
                edge: aggressor,
                tag: format!("lumped_{}_{sense}", victim.word()),
                capacitance: (record.field.c_aggressor_self + (factor - 1.0) * record.field.c_couple) * record.length_m,
                receiver: false,
            });
        }
    }
    lumped_scenarios(kit, prepared, &lumped, timing)
}

// DECK FILES

fn glitch_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing) -> Result<String> {
    let geometry = &prepared.geometry;
    let mut scenarios = String::new();
    let mut measures = String::new();
    let victim_inverting = kit.inverting(&geometry.victim)?;
    for (index, line) in prepared.record.line.iter().enumerate() {
        for quiet in [Level::Low, Level::High] {
            let tag = format!("{}{}", line.prefix, level_word(quiet));
            let aggressor_output = stimulus::glitch_aggressor_output(quiet);
            let mut fields = vec![
                ("tag", tag.clone()),
                ("quiet", level_word(quiet).to_string()),
                ("aggressor_edge", aggressor_output.word().into()),
                ("path", line.path.word().into()),
                ("line", line.subcircuit.clone()),
                ("victim_input", stimulus::dc(stimulus::input_level(quiet, victim_inverting)).into()),
                ("aggressor_input", stimulus::ramp(driver_input(kit, geometry, Driver::Aggressor, aggressor_output)?, timing.edge, timing.ramp)),
            ];
            fields.extend(line_cells(kit, geometry, &tag)?);
            scenarios += &deck::render(&deck::load("glitch_scenario.sp")?, &values(fields))?;
            scenarios.push('\n');

            // second line, peaks only
            let template = if index == 0 { "glitch_measures.sp" } else { "peak_measures.sp" };
            measures += &deck::render(
                &deck::load(template)?,
                &values(vec![
                    ("tag", tag),
                    ("settle", format!("{:e}", timing.settle())),
                    ("edge", format!("{:e}", timing.edge)),
                    ("stop", format!("{:e}", timing.stop)),
                ]),
            )?;
        }
    }
    for (more, more_measures) in [lumped_aggressor(kit, prepared, timing)?, hold_scenarios(kit, prepared, timing)?] {
        scenarios += &more;
        measures += &more_measures;
    }
    top_deck("glitch.sp", kit, prepared, corner, timing, scenarios, measures)
}

fn delay_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing) -> Result<String> {
    let geometry = &prepared.geometry;
    let mut scenarios = String::new();
    let mut measures = String::new();
    let aggressor_inverting = kit.inverting(&geometry.aggressor)?;
    for (index, line) in prepared.record.line.iter().enumerate() {
        for victim_output in [Edge::Rise, Edge::Fall] {
            let victim_input = driver_input(kit, geometry, Driver::Victim, victim_output)?;
            for (sense, aggressor) in [("quiet", Aggressor::Quiet), ("same", Aggressor::Same), ("opp", Aggressor::Opposite)] {
                let tag = format!("{}{}_{sense}", line.prefix, victim_output.word());
                let aggressor_source = match stimulus::delay_aggressor_output(victim_output, aggressor) {
                    Some(edge) => stimulus::ramp(driver_input(kit, geometry, Driver::Aggressor, edge)?, timing.edge, timing.ramp),
                    // quiet rests where opp starts
                    None => {
                        let resting = match victim_output {
                            Edge::Rise => Level::High,
                            Edge::Fall => Level::Low,
                        };
                        stimulus::dc(stimulus::input_level(resting, aggressor_inverting)).to_string()
                    }
                };
                let mut fields = vec![
                    ("tag", tag.clone()),
                    ("victim_edge", victim_output.word().into()),
                    ("aggressor", sense.into()),
                    ("path", line.path.word().into()),
                    ("line", line.subcircuit.clone()),
                    ("victim_input", stimulus::ramp(victim_input, timing.edge, timing.ramp)),
                    ("aggressor_input", aggressor_source),
                ];
                fields.extend(line_cells(kit, geometry, &tag)?);
                scenarios += &deck::render(&deck::load("delay_scenario.sp")?, &values(fields))?;
                scenarios.push('\n');
                measures += &deck::render(
                    &deck::load("delay_measures.sp")?,
                    &values(vec![
                        ("tag", tag.clone()),
                        ("input_crossing", victim_input.crossing().into()),
                        ("output_crossing", victim_output.crossing().into()),
                    ]),
                )?;

                // primary line, quiet slew only
                if index == 0 && aggressor == Aggressor::Quiet {
                    let (first, second) = slew_levels(victim_output);
                    measures += &deck::render(
                        &deck::load("slew_measures.sp")?,
                        &values(vec![
                            ("tag", tag.clone()),
                            ("output_crossing", victim_output.crossing().into()),
                            ("first", first.into()),
                            ("second", second.into()),
                        ]),
                    )?;
                }
            }
        }
    }
    for (more, more_measures) in [lumped_switching_aggressor(kit, prepared, timing)?, drive_scenarios(kit, geometry, timing)?] {
        scenarios += &more;
        measures += &more_measures;
    }
    top_deck("delay.sp", kit, prepared, corner, timing, scenarios, measures)
}

fn window_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing) -> Result<String> {
    let record = &prepared.record;
    let mut lumped = Vec::new();
    for (role, per_metre) in [(Driver::Victim, record.field.c_self), (Driver::Aggressor, record.field.c_aggressor_self)] {
        for edge in [Edge::Rise, Edge::Fall] {
            lumped.push(Lumped { role, edge, tag: window_tag(role, edge), capacitance: per_metre * record.length_m, receiver: true });
        }
    }
    let (scenarios, measures) = lumped_scenarios(kit, prepared, &lumped, timing)?;
    top_deck("window.sp", kit, prepared, corner, timing, scenarios, measures)
}

fn window_tag(role: Driver, edge: Edge) -> String {
    format!("{}_{}", role.word(), edge.word())
}

fn top_deck(template: &str, kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing, scenarios: String, measures: String) -> Result<String> {
    let mut fields = vec![
        ("case", prepared.geometry.name.clone()),
        ("models", kit.models.clone()),
        ("vdd", format!("{}", corner.vdd)),
        ("scenarios", scenarios.trim_end().to_string()),
        ("step", format!("{:e}", timing.step)),
        ("stop", format!("{:e}", timing.stop)),
        ("settle", format!("{:e}", timing.settle())),
        ("measures", measures.trim_end().to_string()),
    ];
    if template != "window.sp" {
        let mut lines = Vec::new();
        for (built, line) in prepared.lines.iter().zip(&prepared.record.line) {
            lines.push(line_subcircuit(&built.net, &line.subcircuit)?);
        }
        fields.push(("lines", lines.join("\n\n")));
    }
    deck::render(&deck::load(template)?, &values(fields))
}

// RUNS

// The decks carry no .temp, so that signoff can set its own, and this wrapper sets the corner's.
fn corner_wrapper(deck: &str, corner: &Corner, name: &str) -> String {
    format!("* udcap {deck} at corner {name} ({} V, {} C)\n.include {deck}\n.temp {}\n.end\n", corner.vdd, corner.temp, corner.temp)
}

fn run_deck(bench: &Bench, folder: &Path, deck: &str) -> Result<Printed> {
    run_deck_with(folder, deck, bench.corner, bench.corner_name, bench.environment.clone())
}

fn run_deck_with(folder: &Path, deck: &str, corner: &Corner, corner_name: &str, environment: Vec<(String, Option<String>)>) -> Result<Printed> {
    let wrapper = format!("run_{deck}");
    crate::files::write(folder.join(&wrapper), corner_wrapper(deck, corner, corner_name))?;
    let text = ngspice::run(&ngspice::Run { folder: folder.to_path_buf(), deck: wrapper, environment })?;
    ngspice::parse_output(&text).map_err(|error| Error(format!("{}/{deck}: {error}; {}", folder.display(), ngspice::excerpt(&text))))
}

const WINDOW_TRIES: usize = 12; // window runs, each with twice the last stop

// latest time, NaN fails
fn latest(times: &[f64]) -> Result<f64> {
    if let Some(time) = times.iter().find(|time| !time.is_finite()) {
        crate::fail!("a lumped crossing time came out {time} s");
    }
    crate::worst::greatest("lumped crossing times", times.iter().copied())
}

// last lumped 90 % crossing
fn settled(printed: &Printed) -> Result<Option<f64>> {
    let mut times = Vec::new();
    for role in [Driver::Victim, Driver::Aggressor] {
        for edge in [Edge::Rise, Edge::Fall] {
            for level in ["n10", "n90"] {
                let name = format!("{}_{level}", window_tag(role, edge));
                if printed.failed.contains(&name) {
                    return Ok(None);
                }
                times.push(printed.get(&name)?);
            }
        }
    }
    latest(&times).map(Some)
}

// window from the drivers' edges
// The first try allows 2.3 R C for the wire plus 1 ns for the drivers, and each unsettled try doubles the stop.
fn timing(bench: &Bench, prepared: &Prepared, folder: &Path) -> Result<Timing> {
    let settings = bench.settings;
    let edge = spice_number::parse(&settings.edge)?;
    let ramp = spice_number::parse(&settings.input_ramp)?;
    let record = &prepared.record;
    let lumped_rc = record.resistance * record.length_m * record.field.c_self * record.length_m;
    let mut stop = edge + ramp + 1e-9 + 2.3 * lumped_rc;
    let mut failed = Vec::new();
    for _ in 0..WINDOW_TRIES {
        let probe = Timing { edge, ramp, stop, step: stop / settings.points as f64 };
        crate::files::write(folder.join("window.sp"), window_deck(&bench.kit, prepared, bench.corner, &probe)?)?;
        let printed = run_deck(bench, folder, "window.sp")?;
        if let Some(last) = settled(&printed)? {
            let stop = edge + settings.window_margin * (last - edge);
            return Ok(Timing { edge, ramp, stop, step: stop / settings.points as f64 });
        }
        failed = printed.failed;
        stop = edge + 2.0 * (stop - edge);
    }
    crate::fail!(
        "the lumped drivers had not crossed 90 % by {stop:e} s after {WINDOW_TRIES} tries; the last try's failed measures: {}",
        failed.join(", ")
    )
}

// RUN FOLDERS

fn write_decks(prepared: &mut Prepared, bench: &Bench, folder: &Path) -> Result<()> {
    let kit = &bench.kit;
    crate::files::write(folder.join(".spiceinit"), &kit.spiceinit)?;
    crate::files::write(folder.join("cells.spice"), format!("* Subcircuits copied from the kit's cell netlist by udcap glitch\n{}", kit.cells))?;
    let timing = timing(bench, prepared, folder)?;
    prepared.record.stop = timing.stop;
    record::write(folder, &prepared.record)?;
    crate::files::write(folder.join("glitch.sp"), glitch_deck(kit, prepared, bench.corner, &timing)?)?;
    crate::files::write(folder.join("delay.sp"), delay_deck(kit, prepared, bench.corner, &timing)?)?;
    Ok(())
}

fn run_decks(prepared: &Prepared, bench: &Bench, folder: &Path) -> Result<Vec<(String, Figure)>> {
    let mut figures = Vec::new();
    for group in ["glitch", "delay"] {
        let printed = run_deck(bench, folder, &format!("{group}.sp"))?;
        let found = hand::evaluate(group, &printed, &prepared.record).map_err(|error| Error(format!("{}/{group}.sp: {error}", folder.display())))?;
        figures.extend(found.into_iter().map(|figure| (group.to_string(), figure)));
    }
    Ok(figures)
}

// decks only, for signoff
pub fn write_case(prepared: &mut Prepared, bench: &Bench, folder: &Path) -> Result<()> {
    run_folder::stage(folder, |staging| write_decks(prepared, bench, staging))
}

// decks, ngspice, results and report
pub fn run_case(prepared: &mut Prepared, bench: &Bench, folder: &Path) -> Result<Vec<(String, Figure)>> {
    run_folder::stage(folder, |staging| {
        write_decks(prepared, bench, staging)?;
        let figures = run_decks(prepared, bench, staging)?;
        crate::files::write(staging.join("results.csv"), results_csv(prepared, bench.corner_name, &figures))?;
        crate::files::write(staging.join("report.md"), report(prepared, bench.corner_name, bench.corner, &figures))?;
        Ok(figures)
    })
}

/// An option that changes the results must appear in the name, so that different runs do not share a folder.
pub fn run_name(geometry: &Geometry, request: &Request, settings: &BenchSettings) -> Result<String> {
    if request.case.is_none() {
        for (what, value) in [("--width", geometry.width_um), ("--space", geometry.space_um), ("--len", geometry.length_m * 1e6)] {
            let shown = crate::arguments::shown(value);
            let named: f64 = name_number(value).parse().map_err(|_| Error(format!("{what} {shown} um has no name")))?;
            if !((named - value).abs() <= 1e-9 * value.abs()) {
                crate::fail!("{what} {shown} um is finer than the run's folder name {}, which holds it to 0.000001 um", geometry.name);
            }
        }
    }
    let mut name = format!("{}-{}", geometry.name, request.corner);
    if request.segments != settings.segments {
        name += &format!("-seg{}", request.segments);
    }
    if deck_paths(geometry.role, request.net) == [NetPath::Field] {
        name += "-field";
    }
    Ok(name)
}

// Signoff runs these decks under their case names, so an option that would change them fails.
fn decks_request(request: &Request, settings: &BenchSettings) -> Result<()> {
    let geometry = [
        ("--victim", request.victim.is_some()),
        ("--aggressor", request.aggressor.is_some()),
        ("--len", request.len.is_some()),
        ("--layer", request.layer.is_some()),
        ("--width", request.width.is_some()),
        ("--space", request.space.is_some()),
    ];
    let given: Vec<&str> = geometry.iter().filter(|(_, given)| *given).map(|(option, _)| *option).collect();
    if !given.is_empty() {
        crate::fail!("--decks writes the cases of benches/cases.toml, so it takes no {}", given.join(", "));
    }
    if request.segments != settings.segments {
        crate::fail!(
            "--decks writes the decks that signoff runs, with the {} segments of benches/cases.toml; --segments {} would put other decks under the same case names",
            settings.segments,
            request.segments
        );
    }
    if request.net != NetPath::Table {
        crate::fail!("--decks writes the decks that signoff runs, with table-built lines; --net {} would put other decks under the same case names", request.net.word());
    }
    if request.corner != "tt" {
        crate::fail!("--decks writes tt decks, which signoff runs at its own corners; --corner {} is not taken with it", request.corner);
    }
    Ok(())
}

// REPORT

fn plain_length(metres: f64) -> String {
    let micrometres = metres * 1e6;
    if micrometres >= 1000.0 { format!("{} mm", trimmed(micrometres / 1000.0)) } else { format!("{} um", trimmed(micrometres)) }
}

fn plain(figure: &Figure) -> String {
    let value = match &figure.value {
        Value::Number(value) => *value,
        Value::NotJudged(why) => return why.clone(),
    };
    match figure.unit {
        "V" => format!("{value:.4} V"),
        "% of VDD" => format!("{value:.2} % of VDD"),
        "s" if value.abs() < 1e-8 => format!("{:.2} ps", value * 1e12),
        "s" => format!("{:.3} ns", value * 1e9),
        "A" => format!("{:.1} uA", value * 1e6),
        "ohm" => format!("{value:.0} ohm"),
        "1" => format!("{value:.3}"),
        unit => format!("{value:.4e} {unit}"),
    }
}

const FIGURE_NAMES: &[(&str, &str)] = &[
    ("supply", "supply voltage read in the run"),
    ("lumped_t50_X, lumped_slew_X", "50 % time and 20-80 % slew of the aggressor driving the line's R into the net's C (X = rise, fall), with its coupling charged 0 or 2 times beside a victim edge E moving the same or the opposite way (X = E_same, E_opp)"),
    ("peak_Q, peak_Q_pct", "largest excursion of the victim's far end from its quiet level Q (low, high), signed"),
    ("hold_r_Q", "victim driver's chord resistance at the estimated peak's own excursion"),
    ("hand_peak_Q", "lumped charge-sharing estimate of the peak"),
    ("width_Q, hand_width_Q", "time between the half-peak crossings, measured and estimated"),
    ("delay_E_quiet", "victim delay, driver input 50 % to far end 50 %, aggressor quiet, victim edge E (rise, fall)"),
    ("drive_E, drive_E_mid", "victim driver's current with its output held at the starting rail and at half of VDD"),
    ("hand_delay_E", "quiet-delay estimate from the mean of those two currents and 0.38 R C of the line"),
    ("slew_E_quiet", "victim's 10-90 % slew at the far end, aggressor quiet"),
    ("delay_E_S, dd_S_E", "delay with the aggressor switching the same (S = same) or opposite (S = opp) way, and its change from quiet"),
    ("hand_dd_S_E", "Miller estimate of that change from the hand quiet delay and the lumped aggressor edge"),
    ("peak_ratio_Q, width_ratio_Q, delay_ratio_E, dd_ratio_S_E", "measured figure over its estimate, judged by the [[spec]] rows of signoff/KIT.toml"),
    ("table_peak_Q, table_delay_E_S, table_dd_S_E", "the same figures on the table-built line of a gate case"),
    ("peak_diff_Q_pct", "|peak_table - peak_field| in % of VDD"),
    ("dd_bound_S_E", "|dd_table - dd_field| over the larger of 5 % of |dd_field| and 2 ps"),
];

fn report(prepared: &Prepared, corner_name: &str, corner: &Corner, figures: &[(String, Figure)]) -> String {
    let geometry = &prepared.geometry;
    let record = &prepared.record;
    let mut text = String::new();
    let _ = writeln!(text, "# Glitch bench {}\n", geometry.name);
    let _ = writeln!(
        text,
        "Victim {} and aggressor {} on {} {}, width {:.4} um, spacing {:.4} um, length {}, {} pi segments, corner {corner_name} ({} V, {} C). {}\n",
        geometry.victim,
        geometry.aggressor,
        geometry.kit,
        geometry.layer,
        geometry.width_um,
        geometry.space_um,
        plain_length(geometry.length_m),
        record.segments,
        corner.vdd,
        corner.temp,
        lines_sentence(record)
    );
    let _ = writeln!(text, "| quantity | value |\n|---|---|");
    let _ = writeln!(text, "| c_self, field solve | {:.4e} F/m |", record.field.c_self);
    let _ = writeln!(text, "| c_couple, field solve | {:.4e} F/m |", record.field.c_couple);
    if let Some(values) = &record.table {
        let _ = writeln!(text, "| c_self, {} | {:.4e} F/m |", values.file, values.c_self);
        let _ = writeln!(text, "| c_couple, {} | {:.4e} F/m |", values.file, values.c_couple);
    }
    let _ = writeln!(text, "| R | {:.4e} ohm/m |", record.resistance);
    let _ = writeln!(
        text,
        "| solve | table level (levels 0 and 1 extrapolated at order {}), {} nodes, {:.2} s |",
        table_level::TABLE_ORDER,
        prepared.solve.nodes,
        prepared.solve.seconds
    );
    let _ = writeln!(text, "| window | {:.3} ns |", record.stop * 1e9);
    let _ = writeln!(text, "\n| deck | net | figure | value |\n|---|---|---|---|");
    for (group, figure) in figures {
        let _ = writeln!(text, "| {group} | {} | {} | {} |", figure.net, figure.name, plain(figure));
    }
    let _ = writeln!(
        text,
        "\nA peak ratio is judged only when both peaks reach {} % of VDD, a width ratio only when both peaks reach {} % of VDD, and a delay or delta-delay ratio only when both figures reach {} ps. A ratio under its floor is written as not judged and prints no number for signoff.",
        trimmed(record.peak_floor_pct),
        trimmed(record.width_floor_pct),
        trimmed(record.delay_floor * 1e12)
    );
    let _ = writeln!(text, "\n## Figure names\n\n| name | meaning |\n|---|---|");
    for (name, meaning) in FIGURE_NAMES {
        let _ = writeln!(text, "| {name} | {meaning} |");
    }
    text
}

// path of each line
fn lines_sentence(record: &NetRecord) -> String {
    let built = |path: NetPath| match path {
        NetPath::Table => "from the committed table (the model path)",
        NetPath::Field => "from a fresh field solve of the four-line pattern at the table level (the reference path)",
    };
    match record.line.as_slice() {
        [only] => format!("The line's R, Cg and Cc come {}.", built(only.path)),
        lines => {
            let each: Vec<String> = lines.iter().map(|line| format!("{} {}", line.subcircuit, built(line.path))).collect();
            format!("The decks hold {} lines side by side with the same cells and stimulus: {}. The window and the hand estimates take the field-solved values.", lines.len(), each.join(", and "))
        }
    }
}

fn results_csv(prepared: &Prepared, corner_name: &str, figures: &[(String, Figure)]) -> String {
    let mut text = String::from("case,corner,group,net,figure,value,unit,note\n");
    for (group, figure) in figures {
        let (value, note) = match &figure.value {
            Value::Number(value) => (format!("{value:.6e}"), String::new()),
            Value::NotJudged(why) => (String::new(), format!("\"{why}\"")),
        };
        let _ = writeln!(text, "{},{corner_name},{group},{},{},{value},{},{note}", prepared.geometry.name, figure.net, figure.name, figure.unit);
    }
    text
}

// COMMAND

pub fn run(request: Request) -> Result<()> {
    run_with(&request, &cases::load_default()?, &cells::load()?)
}

pub fn run_with(request: &Request, cases: &Cases, table: &CellTable) -> Result<()> {
    let settings = &cases.bench;

    if let Some(folder) = &request.decks {
        decks_request(request, settings)?;
        let selected: Vec<&Case> = match &request.case {
            Some(name) => vec![cases.find(name)?],
            None => cases.case.iter().collect(),
        };
        // place every case's cells first
        let mut planned = Vec::new();
        for case in selected {
            let (geometry, stack) = case_geometry(case)?;
            let bench = Bench::new(&geometry, cases, "tt", table).map_err(|error| Error(format!("case {}: {error}", case.name)))?;
            planned.push((geometry, stack, bench));
        }
        for (geometry, stack, bench) in planned {
            let mut prepared = prepare(&geometry, &stack, settings, request.segments, request.net)?;
            let place = folder.join(&geometry.name);
            write_case(&mut prepared, &bench, &place)?;
            eprintln!("udcap glitch: wrote {}/glitch.sp and delay.sp", place.display());
        }
        return Ok(());
    }

    let (geometry, stack) = requested(request, cases)?;
    let bench = Bench::new(&geometry, cases, &request.corner, table)?;
    let folder = request.out.join(run_name(&geometry, request, settings)?);
    eprintln!(
        "udcap glitch: {} and {} on {} {}, width {:.4} um, spacing {:.4} um, length {}, corner {}",
        geometry.victim,
        geometry.aggressor,
        geometry.kit,
        geometry.layer,
        geometry.width_um,
        geometry.space_um,
        plain_length(geometry.length_m),
        request.corner
    );
    let mut prepared = prepare(&geometry, &stack, settings, request.segments, request.net)?;
    let field = &prepared.record.field;
    eprintln!("udcap glitch: field solve done, c_self {:.4e} F/m, c_couple {:.4e} F/m", field.c_self, field.c_couple);
    if let Some(values) = &prepared.record.table {
        eprintln!("udcap glitch: {}, c_self {:.4e} F/m, c_couple {:.4e} F/m", values.file, values.c_self, values.c_couple);
    }
    let paths: Vec<&str> = prepared.record.line.iter().map(|line| line.path.word()).collect();
    eprintln!("udcap glitch: decks hold the {}-built line{}", paths.join("- and "), if paths.len() > 1 { "s" } else { "" });
    let figures = run_case(&mut prepared, &bench, &folder)?;
    for (group, figure) in &figures {
        println!("{group:6} {:18} {:26} {}", figure.net, figure.name, plain(figure));
    }
    eprintln!("udcap glitch: results in {}/results.csv and report.md", folder.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-{name}-{}", std::process::id()));
        for old in [folder.clone(), folder.with_file_name(format!("udcap-{name}-{}.partial", std::process::id()))] {
            let _ = std::fs::remove_dir_all(old);
        }
        folder
    }

    fn remove(folder: &Path) {
        let _ = std::fs::remove_dir_all(folder);
        let _ = std::fs::remove_dir_all(staging_name(folder));
    }

    fn staging_name(folder: &Path) -> PathBuf {
        run_folder::places(folder).unwrap().staging
    }

    fn all_cases() -> &'static Cases {
        static CASES: std::sync::OnceLock<Cases> = std::sync::OnceLock::new();
        CASES.get_or_init(|| cases::load_default().unwrap())
    }

    fn bench(geometry: &Geometry) -> Bench<'static> {
        Bench::new(geometry, all_cases(), "tt", &cells::load().unwrap()).unwrap()
    }

    fn gate_prepared(segments: usize) -> Prepared {
        let cases = cases::load_default().unwrap();
        let case = cases.case.iter().find(|case| case.role == Role::Gate).unwrap();
        let (geometry, stack) = case_geometry(case).unwrap();
        prepare(&geometry, &stack, &cases.bench, segments, NetPath::Table).unwrap()
    }

    fn gate_case(segments: usize, folder: &Path) -> Prepared {
        let mut prepared = gate_prepared(segments);
        let bench = bench(&prepared.geometry);
        write_case(&mut prepared, &bench, folder).unwrap();
        prepared
    }

    fn tt() -> Corner {
        let cases = cases::load_default().unwrap();
        cases.corner("sky130A", "tt").unwrap().clone()
    }

    fn request(len: &str) -> Request {
        Request {
            victim: Some("sky130_fd_sc_hd__inv_2".into()),
            aggressor: Some("sky130_fd_sc_hd__buf_8".into()),
            len: Some(len.into()),
            layer: None,
            width: None,
            space: None,
            corner: "tt".into(),
            segments: 20,
            decks: None,
            case: None,
            net: NetPath::Table,
            out: scratch("unused"),
        }
    }

    #[test]
    fn same_measures_whatever_pdk_and_home_say() {
        let folder = scratch("environment");
        gate_case(20, &folder);
        let empty_home = folder.join("home");
        std::fs::create_dir_all(&empty_home).unwrap();
        let settings: [Vec<(String, Option<String>)>; 3] = [
            vec![("PDK".into(), Some("sky130A".into()))],
            vec![("PDK".into(), None)],
            vec![("HOME".into(), Some(empty_home.display().to_string()))],
        ];
        let runs: Vec<Printed> = settings.into_iter().map(|environment| run_deck_with(&folder, "glitch.sp", &tt(), "tt", environment).unwrap()).collect();
        assert!(runs[0].values.len() > 10);
        assert_eq!(runs[0].values, runs[1].values);
        assert_eq!(runs[0].values, runs[2].values);
        remove(&folder);
    }

    #[test]
    fn doubling_segments_moves_peak_and_delay_little() {
        let figures: Vec<Vec<(String, Figure)>> = [20, 40]
            .iter()
            .map(|segments| {
                let folder = scratch(&format!("segments{segments}"));
                let prepared = gate_case(*segments, &folder);
                let figures = run_decks(&prepared, &bench(&prepared.geometry), &folder).unwrap();
                remove(&folder);
                figures
            })
            .collect();
        let value = |set: &[(String, Figure)], name: &str| set.iter().find(|(_, f)| f.name == name).unwrap().1.number().unwrap();
        let supply = value(&figures[0], "supply");
        for peak in ["peak_low", "peak_high"] {
            let moved = (value(&figures[1], peak) - value(&figures[0], peak)).abs() / supply;
            eprintln!("{peak}: moved {:.4} % of VDD", 100.0 * moved);
            assert!(moved < 0.002, "{peak} moved {moved} of VDD");
        }
        for edge in ["rise", "fall"] {
            for sense in ["quiet", "same", "opp"] {
                let name = format!("delay_{edge}_{sense}");
                let moved = (value(&figures[1], &name) / value(&figures[0], &name) - 1.0).abs();
                eprintln!("{name}: moved {:.4} %", 100.0 * moved);
                assert!(moved < 0.005, "{name} moved {moved}");
            }
        }
    }

    // RUN FOLDERS

    #[test]
    fn failed_case_leaves_no_folder() {
        let mut prepared = gate_prepared(20);
        let bench = bench(&prepared.geometry);
        prepared.geometry.victim = "sky130_fd_sc_hd__no_such_cell".into();
        let folder = scratch("failed");
        let error = write_case(&mut prepared, &bench, &folder).unwrap_err();
        assert!(error.0.ends_with(&format!("{} holds no earlier run", folder.display())), "{error}");
        assert!(!folder.exists() && !staging_name(&folder).exists());
    }

    #[test]
    fn a_failing_rerun_keeps_the_earlier_run_and_removes_its_staging() {
        // aggressor unknown after the check
        let folder = scratch("rerun");
        let before = run_folder::earlier_run(&folder);
        for rerun in [true, false] {
            let mut prepared = gate_prepared(20);
            let bench = bench(&prepared.geometry);
            prepared.geometry.aggressor = "sky130_fd_sc_hd__no_such_cell".into();
            let failed = if rerun { run_case(&mut prepared, &bench, &folder).map(|_| ()) } else { write_case(&mut prepared, &bench, &folder) };
            let error = failed.unwrap_err();
            assert!(error.0.starts_with("benches/cells.toml has no pins for sky130_fd_sc_hd__no_such_cell"), "{error}");
            let said = format!("removed the staging folder {}; the earlier run in {} is kept", staging_name(&folder).display(), folder.display());
            assert!(error.0.ends_with(&said), "{error}");
            assert_eq!(run_folder::contents(&folder), before);
            assert!(!staging_name(&folder).exists());
        }
        remove(&folder);
    }

    #[test]
    fn ngspice_missing_keeps_the_earlier_run() {
        let folder = scratch("no-ngspice");
        let before = run_folder::earlier_run(&folder);
        let empty = scratch("no-ngspice-path");
        std::fs::create_dir_all(&empty).unwrap();
        let mut prepared = gate_prepared(20);
        let mut bench = bench(&prepared.geometry);
        bench.environment = vec![("PATH".into(), Some(empty.display().to_string()))];
        let error = run_case(&mut prepared, &bench, &folder).unwrap_err();
        let staging = staging_name(&folder);
        let missing = format!("ngspice is not on PATH (needed to run run_window.sp in {}); PATH is '{}'", staging.display(), empty.display());
        assert!(error.0.starts_with(&missing), "{error}");
        assert!(error.0.ends_with(&format!("the earlier run in {} is kept", folder.display())), "{error}");
        assert_eq!(run_folder::contents(&folder), before);
        assert!(!staging.exists());
        remove(&folder);
        remove(&empty);
    }

    // folder holding an earlier run
    fn run_over_an_earlier_one(request: &Request) -> (PathBuf, std::collections::BTreeMap<PathBuf, Vec<u8>>) {
        let (geometry, _) = requested(request, all_cases()).unwrap();
        let folder = request.out.join(run_name(&geometry, request, &all_cases().bench).unwrap());
        (folder.clone(), run_folder::earlier_run(&folder))
    }

    #[test]
    fn unknown_cell_fails_before_the_field_solve() {
        let unknown = "sky130_fd_sc_hd__no_such_cell";
        let table = cells::load().unwrap();
        for role in ["victim", "aggressor"] {
            let mut request = Request { out: scratch(&format!("unknown-{role}")), ..request("500u") };
            match role {
                "victim" => request.victim = Some(unknown.into()),
                _ => request.aggressor = Some(unknown.into()),
            }
            let (folder, before) = run_over_an_earlier_one(&request);
            let error = run_with(&request, all_cases(), &table).unwrap_err();
            assert!(error.0.starts_with(&format!("{role} {unknown}: ")) && error.0.ends_with(&format!("no subcircuit {unknown}")), "{error}");
            assert_eq!(run_folder::contents(&folder), before);
            assert!(!staging_name(&folder).exists());
            remove(&request.out);
        }
    }

    #[test]
    fn unmapped_cell_fails_before_the_field_solve() {
        let mut table = cells::load().unwrap();
        table.cell.remove("sky130_fd_sc_hd__inv_2").unwrap();
        let single = Request { out: scratch("unmapped"), ..request("500u") };
        let (folder, before) = run_over_an_earlier_one(&single);
        let error = run_with(&single, all_cases(), &table).unwrap_err();
        assert_eq!(error.0, "victim sky130_fd_sc_hd__inv_2: benches/cells.toml has no pins for sky130_fd_sc_hd__inv_2");
        assert_eq!(run_folder::contents(&folder), before);
        assert!(!staging_name(&folder).exists());
        remove(&single.out);

        // --decks, li1 victim unmapped
        let mut table = cells::load().unwrap();
        table.cell.remove("sky130_fd_sc_hd__a21oi_1").unwrap();
        let decks = scratch("unmapped-decks");
        let every = Request { victim: None, aggressor: None, len: None, decks: Some(decks.clone()), ..request("500u") };
        let error = run_with(&every, all_cases(), &table).unwrap_err();
        assert!(error.0.starts_with("case sky130A-a21oi1-buf8-li1-w1p04-s1p14: victim sky130_fd_sc_hd__a21oi_1: "), "{error}");
        assert!(!decks.exists());
    }

    #[test]
    fn options_that_change_the_results_name_the_folder() {
        let settings = &all_cases().bench;
        let (geometry, _) = requested(&request("500u"), all_cases()).unwrap();
        let name = |request: &Request| run_name(&geometry, request, settings).unwrap();
        let default = name(&request("500u"));
        assert_eq!(default, "sky130A-inv_2-buf_8-met1-w0p182-s0p196-500u-tt");
        let one = name(&Request { segments: 1, ..request("500u") });
        let field = name(&Request { net: NetPath::Field, ..request("500u") });
        let slow = name(&Request { corner: "ss".into(), ..request("500u") });
        assert_eq!(one, format!("{default}-seg1"));
        assert_eq!(field, format!("{default}-field"));
        assert_eq!(slow, "sky130A-inv_2-buf_8-met1-w0p182-s0p196-500u-ss");
        assert_eq!(name(&Request { segments: 20, net: NetPath::Table, ..request("500u") }), default);

        // gate case, --net ignored
        let gate = all_cases().case.iter().find(|case| case.role == Role::Gate).unwrap();
        let (gate_geometry, _) = case_geometry(gate).unwrap();
        let by_case = |net: NetPath, segments: usize| {
            let request = Request { victim: None, aggressor: None, len: None, case: Some(gate.name.clone()), net, segments, ..request("500u") };
            run_name(&gate_geometry, &request, settings).unwrap()
        };
        assert_eq!(by_case(NetPath::Table, 20), format!("{}-tt", gate.name));
        assert_eq!(by_case(NetPath::Field, 20), format!("{}-tt", gate.name));
        assert_eq!(by_case(NetPath::Table, 1), format!("{}-tt-seg1", gate.name));
    }

    #[test]
    fn a_width_finer_than_the_folder_name_fails() {
        let settings = &all_cases().bench;
        for (request, what) in [
            (Request { width: Some(0.14040004), ..request("500u") }, "--width 0.14040004 um"),
            (Request { space: Some(0.19960004), ..request("500u") }, "--space 0.19960004 um"),
            (request("1.0000004u"), "--len 1.0000004 um"),
        ] {
            let (geometry, _) = requested(&request, all_cases()).unwrap();
            let error = run_name(&geometry, &request, settings).unwrap_err();
            assert!(error.0.starts_with(what) && error.0.contains("holds it to 0.000001"), "{error}");
        }

        // widths 0.1 nm apart, each its own folder
        let names: Vec<String> = [0.1401, 0.1404, 0.140401]
            .into_iter()
            .map(|width| {
                let request = Request { width: Some(width), ..request("500u") };
                let (geometry, _) = requested(&request, all_cases()).unwrap();
                run_name(&geometry, &request, settings).unwrap()
            })
            .collect();
        assert_eq!(names[0], "sky130A-inv_2-buf_8-met1-w0p1401-s0p196-500u-tt");
        assert!(names[0] != names[1] && names[1] != names[2], "{names:?}");
        for request in [Request { width: Some(0.145), ..request("500u") }, request("500.001u")] {
            let (geometry, _) = requested(&request, all_cases()).unwrap();
            assert!(run_name(&geometry, &request, settings).is_ok());
        }
    }

    #[test]
    fn decks_refuse_options_that_would_change_them() {
        let table = cells::load().unwrap();
        let decks = scratch("decks-options");
        let plain = || Request { victim: None, aggressor: None, len: None, decks: Some(decks.clone()), ..request("500u") };
        for (request, said) in [
            (Request { segments: 1, ..plain() }, "--segments 1 would put other decks"),
            (Request { net: NetPath::Field, ..plain() }, "--net field would put other decks"),
            (Request { corner: "ss".into(), ..plain() }, "--corner ss is not taken"),
            (Request { len: Some("500u".into()), layer: Some("met2".into()), ..plain() }, "it takes no --len, --layer"),
        ] {
            let error = run_with(&request, all_cases(), &table).unwrap_err();
            assert!(error.0.contains(said), "{error}");
            assert!(!decks.exists());
        }
    }

    #[test]
    fn latest_time_in_either_order_and_nan_fails() {
        assert_eq!(latest(&[1e-9, 2e-9]).unwrap(), 2e-9);
        assert_eq!(latest(&[2e-9, 1e-9]).unwrap(), 2e-9);
        assert!(latest(&[f64::NAN, 1e-9]).is_err());
        assert!(latest(&[1e-9, f64::NAN]).is_err());
        assert!(latest(&[]).is_err());
    }

    #[test]
    fn wrong_kit_and_length_fail() {
        assert!(kit_of("nokit_inv_2").is_err());
        let cases = cases::load_default().unwrap();
        let (found, _) = requested(&request("500u"), &cases).unwrap();
        assert!((found.length_m - 500e-6).abs() < 1e-15);
        assert!(requested(&request("500"), &cases).is_err());
    }

    #[test]
    fn command_line_width_and_space_at_the_lef_minimum() {
        // LEF minimum, 0.14 um both
        let cases = cases::load_default().unwrap();
        let stack = crate::kit::load("sky130A").unwrap();
        let conductor = stack.conductor("met1").unwrap();
        let (width, space) = (conductor.min_width.value, conductor.min_spacing.value);
        assert!(requested(&Request { width: Some(width), space: Some(space), ..request("500u") }, &cases).is_ok());
        assert!(requested(&Request { width: Some(width * (1.0 - 1e-6)), ..request("500u") }, &cases).is_err());
        assert!(requested(&Request { space: Some(space * (1.0 - 1e-6)), ..request("500u") }, &cases).is_err());
    }

    #[test]
    fn command_line_width_and_space_faults_are_named() {
        let cases = cases::load_default().unwrap();
        let fault = |width: f64, space: f64| requested(&Request { width: Some(width), space: Some(space), ..request("500u") }, &cases).unwrap_err().0;
        for (option, at) in [("width", 0), ("space", 1)] {
            let pair = |value: f64| if at == 0 { (value, 0.14) } else { (0.14, value) };
            let (width, space) = pair(f64::NAN);
            assert_eq!(fault(width, space), format!("--{option} NaN is not a number"));
            let (width, space) = pair(f64::INFINITY);
            assert_eq!(fault(width, space), format!("--{option} inf um is not finite"));
            let (width, space) = pair(0.0);
            assert_eq!(fault(width, space), format!("--{option} 0 um must be positive"));
            let (width, space) = pair(-0.14);
            assert_eq!(fault(width, space), format!("--{option} -0.14 um must be positive"));
            let (width, space) = pair(0.1);
            assert_eq!(fault(width, space), format!("--{option} 0.1 um is under the met1 minimum of 0.14 um"));
            let (width, space) = pair(1e6);
            let other = if at == 0 { "space" } else { "width" };
            assert_eq!(fault(width, space), format!("--{option} 1e6 um is past the largest the met1 section can hold at --{other} 0.14 um, 124.85 um"));
        }
    }

    #[test]
    fn case_width_and_space_at_least_one_minimum() {
        let text = std::fs::read_to_string(crate::paths::in_root("benches/cases.toml").unwrap()).unwrap();
        let minimum = "width = 1.0\nspace = 1.0";
        assert!(text.contains(minimum));
        assert!(cases::parse(&text, "cases.toml").is_ok());
        for under in ["width = 0.999\nspace = 1.0", "width = 1.0\nspace = 0.999"] {
            assert!(cases::parse(&text.replacen(minimum, under, 1), "cases.toml").is_err(), "{under}");
        }
    }

    #[test]
    fn plain_units_in_the_report() {
        assert_eq!(plain_length(50e-6), "50 um");
        assert_eq!(plain_length(1e-6), "1 um");
        assert_eq!(plain_length(10e-3), "10 mm");
        let shown = |value: f64, unit: &'static str| plain(&Figure { name: "x".into(), value: Value::Number(value), unit, net: "field" });
        assert_eq!(shown(14.6612, "% of VDD"), "14.66 % of VDD");
        assert_eq!(shown(3.038e-10, "s"), "303.80 ps");
    }

    // MODEL PATH

    fn met1_table() -> Table {
        table::read(&table::committed_path("sky130A", "met1").unwrap()).unwrap()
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
        let cases = cases::load_default().unwrap();
        let at_node = Request { width: Some(committed.widths[row]), space: Some(committed.spaces[column]), ..request("500u") };
        let (geometry, stack) = requested(&at_node, &cases).unwrap();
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

    #[test]
    fn gate_case_of_the_cases_file_on_a_node_fails() {
        let cases = cases::load_default().unwrap();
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
        let cases = cases::load_default().unwrap();
        let committed = met1_table();
        let widest = committed.widths[committed.widths.len() - 1];
        let outside = Request { width: Some(widest * (1.0 + 1e-6)), ..request("500u") };
        let (geometry, stack) = requested(&outside, &cases).unwrap();
        let error = prepare(&geometry, &stack, &cases.bench, 20, NetPath::Table).err().unwrap();
        assert!(error.0.contains(&committed.describe_range()) && error.0.contains("tables/sky130A/met1.csv"), "{error}");
        // field path needs no table
        let prepared = prepare(&geometry, &stack, &cases.bench, 20, NetPath::Field).unwrap();
        assert!(prepared.record.table.is_none());
        let inside = Request { width: Some(widest), ..request("500u") };
        let (geometry, stack) = requested(&inside, &cases).unwrap();
        assert!(prepare(&geometry, &stack, &cases.bench, 20, NetPath::Table).is_ok());
    }

    #[test]
    fn gate_decks_hold_both_lines_and_a_reported_case_one() {
        let folder = scratch("both-lines");
        let prepared = gate_case(20, &folder);
        let paths: Vec<NetPath> = prepared.record.line.iter().map(|line| line.path).collect();
        assert_eq!(paths, [NetPath::Field, NetPath::Table]);
        assert_eq!(record::read(&folder).unwrap(), prepared.record);
        for deck in ["glitch.sp", "delay.sp"] {
            let text = std::fs::read_to_string(folder.join(deck)).unwrap();
            for line in [".subckt coupled_line_field ", ".subckt coupled_line_table ", " coupled_line_field\n", " coupled_line_table\n"] {
                assert!(text.contains(line), "{deck}: {line}");
            }
        }
        let glitch = std::fs::read_to_string(folder.join("glitch.sp")).unwrap();
        assert!(glitch.contains("meas tran table_high_max MAX") && glitch.contains("meas tran low_up1 WHEN"));
        assert!(!glitch.contains("table_low_up1"));
        let delay = std::fs::read_to_string(folder.join("delay.sp")).unwrap();
        assert!(delay.contains("meas tran table_fall_opp_delay TRIG") && delay.contains("meas tran fall_quiet_vslew TRIG"));
        assert!(!delay.contains("table_fall_quiet_vslew") && !delay.contains("fall_opp_vslew"));
        remove(&folder);

        let cases = cases::load_default().unwrap();
        let reported = cases.case.iter().find(|case| case.role == Role::Reported).unwrap();
        let (geometry, stack) = case_geometry(reported).unwrap();
        for path in [NetPath::Table, NetPath::Field] {
            let prepared = prepare(&geometry, &stack, &cases.bench, 20, path).unwrap();
            assert_eq!(prepared.record.line.len(), 1);
            assert_eq!((prepared.record.line[0].path, prepared.record.line[0].prefix.as_str()), (path, ""));
        }
    }

    #[test]
    fn window_ignores_the_table_built_line() {
        // 1000 times heavier table line
        let folder = scratch("window-clean");
        let clean = gate_case(20, &folder);
        remove(&folder);
        let mut faulted = gate_prepared(20);
        let table_line = faulted.lines.iter_mut().find(|built| built.path == NetPath::Table).unwrap();
        let heavy = PerMetre { ground: 1000.0 * table_line.per_metre.ground, coupling: 1000.0 * table_line.per_metre.coupling, ..table_line.per_metre };
        table_line.net = line::coupled_line(heavy, faulted.geometry.length_m, 20).unwrap();
        if let Some(values) = faulted.record.table.as_mut() {
            values.c_self *= 1000.0;
            values.c_couple *= 1000.0;
        }
        let bench = bench(&faulted.geometry);
        write_case(&mut faulted, &bench, &folder).unwrap();
        assert_eq!(faulted.record.stop, clean.record.stop);
        remove(&folder);
    }

    fn run_length(len: &str) -> Vec<(String, Figure)> {
        let cases = cases::load_default().unwrap();
        let (geometry, stack) = requested(&request(len), &cases).unwrap();
        let mut prepared = prepare(&geometry, &stack, &cases.bench, 20, NetPath::Table).unwrap();
        let folder = scratch(&format!("length{len}"));
        let figures = run_case(&mut prepared, &bench(&geometry), &folder).unwrap();
        assert!(folder.join("results.csv").exists());
        remove(&folder);
        figures
    }

    fn judged(figures: &[(String, Figure)], name: &str) -> bool {
        figures.iter().find(|(_, f)| f.name == name).unwrap().1.number().is_some()
    }

    #[test]
    fn shortest_wire_runs_with_delay_ratios_not_judged() {
        let figures = run_length("1u");
        for name in ["delay_ratio_rise", "dd_ratio_same_rise", "dd_ratio_opp_fall"] {
            assert!(!judged(&figures, name), "{name}");
        }
    }

    #[test]
    fn ten_micrometre_wire_runs() {
        let figures = run_length("10u");
        assert!(judged(&figures, "peak_ratio_low"));
        assert!(!judged(&figures, "width_ratio_low"));
    }

    #[test]
    fn fifty_micrometre_wire_runs() {
        let figures = run_length("50u");
        assert!(judged(&figures, "width_ratio_low"));
    }

    #[test]
    fn longest_wire_runs() {
        let figures = run_length("10m");
        assert!(judged(&figures, "dd_ratio_opp_rise"));
    }
}
