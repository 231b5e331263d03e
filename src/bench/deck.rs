use crate::bench::cases::Cases;
use crate::bench::hand;
use crate::bench::stimulus::{self, Aggressor, Level};
use crate::error::{Error, Result};
use crate::kit::cells::{self, CellTable};
use crate::kit::corners::Corner;
use crate::net::build::Prepared;
use crate::net::geometry::Geometry;
use crate::net::line::{Element, RcNet};
use crate::net::settings::BenchSettings;
use crate::spice::edge::Edge;
use crate::spice::ngspice;
use crate::spice::template::{load, render};
use std::collections::BTreeMap;
use std::fmt::Write as _;

// KIT

pub struct Kit {
    pub(super) models: String,
    pub cells: String,
    pub spiceinit: String,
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
    pub kit: Kit,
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
    pub fn cells_table(&self) -> &CellTable {
        &self.table
    }

    fn instance(&self, kit: &str, name: &str, cell: &str, input: &str, output: &str) -> Result<String> {
        let pins = self.table.cell.get(cell).ok_or_else(|| Error(format!("benches/cells.toml has no pins for {cell}")))?;
        let power = self.table.power.get(kit).ok_or_else(|| Error(format!("benches/cells.toml has no power pins for {kit}")))?;
        let ports = self.ports.get(cell).ok_or_else(|| Error(format!("no subcircuit read for {cell}")))?;
        cells::instance(name, cell, ports, pins, power, input, output)
    }

    pub(super) fn inverting(&self, cell: &str) -> Result<bool> {
        self.table.cell.get(cell).map(|pins| pins.inverting).ok_or_else(|| Error(format!("benches/cells.toml has no pins for {cell}")))
    }
}

// STIMULUS AND TIMING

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

pub struct Timing {
    pub edge: f64,
    pub ramp: f64,
    pub stop: f64,
    pub step: f64,
}

impl Timing {
    pub(super) fn settle(&self) -> f64 {
        0.5 * self.edge
    }
}

pub(super) fn values(pairs: Vec<(&'static str, String)>) -> BTreeMap<&'static str, String> {
    pairs.into_iter().collect()
}

#[derive(Clone, Copy, PartialEq)]
pub enum Driver {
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
pub(super) fn line_cells(kit: &Kit, geometry: &Geometry, tag: &str) -> Result<Vec<(&'static str, String)>> {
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
        scenarios += &render(&load(template)?, &values(fields))?;
        scenarios.push('\n');
        measures += &render(&load("lumped_measures.sp")?, &values(vec![("tag", tag.clone())]))?;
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
            measures += &render(
                &load("hold_measures.sp")?,
                &values(vec![("tag", tag.clone()), ("step", hand::hold_tag(quiet, *percent)), ("time", format!("{:e}", begin + 0.9 * step_time))]),
            )?;
        }
        let listed: Vec<String> = steps.iter().map(f64::to_string).collect();
        scenarios += &render(
            &load("hold_scenario.sp")?,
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
        scenarios += &render(
            &load("drive_scenario.sp")?,
            &values(vec![
                ("tag", tag.clone()),
                ("cell", cell.clone()),
                ("edge", edge.word().into()),
                ("input", stimulus::dc(stimulus::input_level(target, kit.inverting(cell)?)).into()),
                ("driver", driver),
                ("forced", format!("pwl(0 {start} {move_from:e} {start} {move_to:e} {{vdd*0.5}})")),
            ]),
        )?;
        measures += &render(
            &load("drive_measures.sp")?,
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

pub fn glitch_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing) -> Result<String> {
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
            scenarios += &render(&load("glitch_scenario.sp")?, &values(fields))?;
            scenarios.push('\n');

            // second line, peaks only
            let template = if index == 0 { "glitch_measures.sp" } else { "peak_measures.sp" };
            measures += &render(
                &load(template)?,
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

pub fn delay_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing) -> Result<String> {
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
                scenarios += &render(&load("delay_scenario.sp")?, &values(fields))?;
                scenarios.push('\n');
                measures += &render(
                    &load("delay_measures.sp")?,
                    &values(vec![
                        ("tag", tag.clone()),
                        ("input_crossing", victim_input.crossing().into()),
                        ("output_crossing", victim_output.crossing().into()),
                    ]),
                )?;

                // primary line, quiet slew only
                if index == 0 && aggressor == Aggressor::Quiet {
                    let (first, second) = slew_levels(victim_output);
                    measures += &render(
                        &load("slew_measures.sp")?,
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

pub fn window_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing) -> Result<String> {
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

pub fn window_tag(role: Driver, edge: Edge) -> String {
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
    render(&load(template)?, &values(fields))
}

// RUN WRAPPER

// The decks carry no .temp, so that signoff can set its own, and this wrapper sets the corner's.
pub fn corner_wrapper(deck: &str, corner: &Corner, name: &str) -> String {
    format!("* udcap {deck} at corner {name} ({} V, {} C)\n.include {deck}\n.temp {}\n.end\n", corner.vdd, corner.temp, corner.temp)
}

// LINES

pub fn line_subcircuit(net: &RcNet, name: &str) -> Result<String> {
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
    render(
        &load("line.sp")?,
        &BTreeMap::from([("name", name.to_string()), ("ports", ports), ("elements", elements.trim_end().to_string())]),
    )
}
