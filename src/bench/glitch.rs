use crate::bench::cases::{self, BenchSettings, Case, Cases, Corner, Role};
use crate::bench::cells::{self, CellTable};
use crate::bench::hand::{self, Figure};
use crate::bench::ngspice::{self, Printed};
use crate::bench::record::{self, NetRecord};
use crate::bench::stimulus::{self, Aggressor, Edge, Level};
use crate::bench::{deck, spice_number};
use crate::error::{Error, Result};
use crate::net::line::{self, Element, PerMetre, RcNet};
use crate::solve::{self, SolveOptions, SolveStats};
use crate::stack::Stack;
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
    pub out: PathBuf,
}

/// One bench case with its geometry in um and metres.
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

/// The field-solved line of a case, and the net built from it.
pub struct Prepared {
    pub geometry: Geometry,
    pub stats: SolveStats,
    pub per_metre: PerMetre,
    pub net: RcNet,
    pub record: NetRecord,
}

const VICTIM: usize = 1;
const AGGRESSOR: usize = 2;

// CASES

pub fn kit_of(cell: &str) -> Result<String> {
    for kit in crate::kit::KNOWN {
        let config = crate::kit::config(kit)?;
        if cell.starts_with(&config.cell_prefix) {
            return Ok(kit.to_string());
        }
    }
    crate::fail!("cell {cell} belongs to none of the kits udcap knows ({})", crate::kit::KNOWN.join(", "))
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

fn tag_number(value: f64) -> String {
    format!("{value:.3}").trim_end_matches('0').trim_end_matches('.').replace('.', "p")
}

/// The kit both cells belong to, and its stack.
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

/// A case of benches/cases.toml with its kit's stack.
pub fn case_geometry(case: &Case) -> Result<(Geometry, Stack)> {
    let (_, stack) = cells_kit(&case.victim, &case.aggressor).map_err(|error| Error(format!("case {}: {error}", case.name)))?;
    Ok((geometry(case, &stack)?, stack))
}

/// A case from the command line; layer, width and space default to the gate case of the kit.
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
    for (what, value, least) in [("width", width_um, conductor.min_width.value), ("space", space_um, conductor.min_spacing.value)] {
        if !(value >= least * (1.0 - 1e-9)) {
            crate::fail!("--{what} {value} um is under the {layer} minimum of {least} um");
        }
    }
    let length_m = spice_number::length(len)?;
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

// FIELD SOLVE AND NET

pub fn prepare(geometry: &Geometry, stack: &Stack, settings: &BenchSettings, segments: usize) -> Result<Prepared> {
    let conductor = stack.conductor(&geometry.layer)?;
    let section = crate::section::pattern(stack, &geometry.layer, 4, geometry.width_um, geometry.space_um)?;
    let (matrix, stats) = solve::matrix(&section, &SolveOptions::default())?;
    let c = &matrix.farads_per_metre;
    let c_self = c[(VICTIM, VICTIM)];
    let c_couple = -c[(VICTIM, AGGRESSOR)];
    let per_metre = PerMetre {
        resistance: conductor.sheet_resistance.value / (geometry.width_um * 1e-6),
        ground: c_self - c_couple,
        coupling: c_couple,
    };
    let net = line::coupled_line(per_metre, geometry.length_m, segments)?;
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
        c_self,
        c_couple,
        c_aggressor_self: c[(AGGRESSOR, AGGRESSOR)],
        resistance: per_metre.resistance,
        hold_current: spice_number::parse(&settings.hold_current)?,
        width_floor_pct: settings.width_floor_pct,
        edge: spice_number::parse(&settings.edge)?,
        ramp: spice_number::parse(&settings.input_ramp)?,
        stop: 0.0,
    };
    Ok(Prepared { geometry: geometry.clone(), stats, per_metre, net, record })
}

fn line_subcircuit(net: &RcNet) -> Result<String> {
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
    deck::render(&deck::load("line.sp")?, &BTreeMap::from([("ports", ports), ("elements", elements.trim_end().to_string())]))
}

// DECKS

struct Kit {
    models: String,
    cells: String,
    spiceinit: String,
    ports: BTreeMap<String, Vec<String>>,
    table: CellTable,
}

fn kit_files(geometry: &Geometry, corner: &Corner) -> Result<Kit> {
    let config = crate::kit::config(&geometry.kit)?;
    let models = ngspice::model_section(&config.spice_models, &corner.models)?.join("\n");
    let (cells, ports) = ngspice::cell_subcircuits(&config.spice_cells, &[&geometry.victim, &geometry.aggressor])?;
    let folder = crate::paths::expand(&config.folder)?;
    let spiceinit = ngspice::spiceinit(&config.spiceinit, &folder)?;
    Ok(Kit { models, cells, spiceinit, ports, table: cells::load()? })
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

/// The line's two ends and cells, shared by the glitch and delay scenarios.
fn line_cells(kit: &Kit, geometry: &Geometry, tag: &str) -> Result<Vec<(&'static str, String)>> {
    Ok(vec![
        ("victim_driver", kit.instance(&geometry.kit, &format!("x{tag}_vd"), &geometry.victim, &format!("{tag}_vin"), &format!("{tag}_v0"))?),
        (
            "aggressor_driver",
            kit.instance(&geometry.kit, &format!("x{tag}_ad"), &geometry.aggressor, &format!("{tag}_ain"), &format!("{tag}_a0"))?,
        ),
        (
            "victim_receiver",
            kit.instance(&geometry.kit, &format!("x{tag}_vr"), &geometry.victim, &format!("{tag}_vfar"), &format!("{tag}_vrx"))?,
        ),
        (
            "aggressor_receiver",
            kit.instance(&geometry.kit, &format!("x{tag}_ar"), &geometry.aggressor, &format!("{tag}_afar"), &format!("{tag}_arx"))?,
        ),
    ])
}

fn hold_scenarios(kit: &Kit, geometry: &Geometry, timing: &Timing, cells: &[(&str, &str)], current: &str) -> Result<(String, String)> {
    let mut scenarios = String::new();
    let mut measures = String::new();
    for (prefix, cell) in cells {
        for level in [Level::Low, Level::High] {
            let tag = format!("{prefix}_{}", level_word(level));
            let input = stimulus::dc(stimulus::input_level(level, kit.inverting(cell)?));
            let out = format!("{tag}_out");
            // current into a low output, out of a high one
            let (from, to) = match level {
                Level::Low => ("0".to_string(), out.clone()),
                Level::High => (out.clone(), "0".to_string()),
            };
            let driver = kit.instance(&geometry.kit, &format!("x{tag}"), cell, &format!("{tag}_in"), &format!("{tag}_out"))?;
            scenarios += &deck::render(
                &deck::load("hold_scenario.sp")?,
                &values(vec![
                    ("tag", tag.clone()),
                    ("cell", cell.to_string()),
                    ("quiet", level_word(level).into()),
                    ("input", input.into()),
                    ("driver", driver),
                    ("current_from", from),
                    ("current_to", to),
                    ("current", current.to_string()),
                ]),
            )?;
            measures += &deck::render(&deck::load("hold_measures.sp")?, &values(vec![("tag", tag), ("settle", format!("{:e}", timing.settle()))]))?;
        }
    }
    Ok((scenarios, measures))
}

/// The victim driver's output current into a node held at the rail it moves away from.
fn drive_scenarios(kit: &Kit, geometry: &Geometry, timing: &Timing) -> Result<(String, String)> {
    let mut scenarios = String::new();
    let mut measures = String::new();
    let cell = &geometry.victim;
    for edge in [Edge::Rise, Edge::Fall] {
        let tag = format!("drive_{}", edge.word());
        let (target, forced) = match edge {
            Edge::Rise => (Level::High, Level::Low),
            Edge::Fall => (Level::Low, Level::High),
        };
        let driver = kit.instance(&geometry.kit, &format!("x{tag}"), cell, &format!("{tag}_in"), &format!("{tag}_out"))?;
        scenarios += &deck::render(
            &deck::load("drive_scenario.sp")?,
            &values(vec![
                ("tag", tag.clone()),
                ("cell", cell.clone()),
                ("edge", edge.word().into()),
                ("input", stimulus::dc(stimulus::input_level(target, kit.inverting(cell)?)).into()),
                ("driver", driver),
                ("forced", stimulus::dc(forced).into()),
            ]),
        )?;
        measures += &deck::render(&deck::load("drive_measures.sp")?, &values(vec![("tag", tag), ("settle", format!("{:e}", timing.settle()))]))?;
    }
    Ok((scenarios, measures))
}

fn glitch_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing, current: &str) -> Result<String> {
    let geometry = &prepared.geometry;
    let mut scenarios = String::new();
    let mut measures = String::new();
    let aggressor_inverting = kit.inverting(&geometry.aggressor)?;
    let victim_inverting = kit.inverting(&geometry.victim)?;
    for quiet in [Level::Low, Level::High] {
        let tag = level_word(quiet);
        let aggressor_output = stimulus::glitch_aggressor_output(quiet);
        let aggressor_input = stimulus::aggressor_input(aggressor_output, aggressor_inverting);
        let mut fields = vec![
            ("tag", tag.to_string()),
            ("quiet", tag.to_string()),
            ("aggressor_edge", aggressor_output.word().into()),
            ("victim_input", stimulus::dc(stimulus::input_level(quiet, victim_inverting)).into()),
            ("aggressor_input", stimulus::ramp(aggressor_input, timing.edge, timing.ramp)),
        ];
        fields.extend(line_cells(kit, geometry, tag)?);
        scenarios += &deck::render(&deck::load("glitch_scenario.sp")?, &values(fields))?;
        scenarios.push('\n');
        measures += &deck::render(
            &deck::load("glitch_measures.sp")?,
            &values(vec![
                ("tag", tag.to_string()),
                ("settle", format!("{:e}", timing.settle())),
                ("edge", format!("{:e}", timing.edge)),
                ("stop", format!("{:e}", timing.stop)),
            ]),
        )?;
    }
    let (hold, hold_measures) = hold_scenarios(kit, geometry, timing, &[("hold", &geometry.victim)], current)?;
    scenarios += &hold;
    measures += &hold_measures;
    top_deck("glitch.sp", kit, prepared, corner, timing, scenarios, measures)
}

fn delay_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing) -> Result<String> {
    let geometry = &prepared.geometry;
    let mut scenarios = String::new();
    let mut measures = String::new();
    let aggressor_inverting = kit.inverting(&geometry.aggressor)?;
    let victim_inverting = kit.inverting(&geometry.victim)?;
    for victim_output in [Edge::Rise, Edge::Fall] {
        let victim_input = stimulus::input_edge(victim_output, victim_inverting);
        for (sense, aggressor) in [("quiet", Aggressor::Quiet), ("same", Aggressor::Same), ("opp", Aggressor::Opposite)] {
            let tag = format!("{}_{sense}", victim_output.word());
            let aggressor_output = stimulus::delay_aggressor_output(victim_output, aggressor);
            let aggressor_source = match aggressor_output {
                Some(edge) => stimulus::ramp(stimulus::aggressor_input(edge, aggressor_inverting), timing.edge, timing.ramp),
                // a quiet aggressor rests where the opposite-direction aggressor starts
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
                ("victim_input", stimulus::ramp(victim_input, timing.edge, timing.ramp)),
                ("aggressor_input", aggressor_source),
            ];
            fields.extend(line_cells(kit, geometry, &tag)?);
            scenarios += &deck::render(&deck::load("delay_scenario.sp")?, &values(fields))?;
            scenarios.push('\n');
            let (first, second) = slew_levels(victim_output);
            measures += &deck::render(
                &deck::load("delay_measures.sp")?,
                &values(vec![
                    ("tag", tag.clone()),
                    ("input_crossing", victim_input.crossing().into()),
                    ("output_crossing", victim_output.crossing().into()),
                    ("first", first.into()),
                    ("second", second.into()),
                ]),
            )?;
            // the aggressor's crossings are taken in either direction, so that a wrong edge shows
            // in the figures instead of failing the measures
            if aggressor_output.is_some() {
                measures += &deck::render(&deck::load("delay_aggressor_measures.sp")?, &values(vec![("tag", tag.clone())]))?;
            }
        }
    }
    let (drive, drive_measures) = drive_scenarios(kit, geometry, timing)?;
    scenarios += &drive;
    measures += &drive_measures;
    top_deck("delay.sp", kit, prepared, corner, timing, scenarios, measures)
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
    if template != "hold.sp" {
        fields.push(("line", line_subcircuit(&prepared.net)?));
    }
    deck::render(&deck::load(template)?, &values(fields))
}

/// A wrapper that sets the corner's temperature: the decks carry none, so that signoff can set it.
fn corner_wrapper(deck: &str, corner: &Corner, name: &str) -> String {
    format!("* udcap {deck} at corner {name} ({} V, {} C)\n.include {deck}\n.temp {}\n.end\n", corner.vdd, corner.temp, corner.temp)
}

fn run_deck(folder: &Path, deck: &str, corner: &Corner, corner_name: &str) -> Result<Printed> {
    run_deck_with(folder, deck, corner, corner_name, Vec::new())
}

fn run_deck_with(folder: &Path, deck: &str, corner: &Corner, corner_name: &str, environment: Vec<(String, Option<String>)>) -> Result<Printed> {
    let wrapper = format!("run_{deck}");
    crate::files::write(folder.join(&wrapper), corner_wrapper(deck, corner, corner_name))?;
    let text = ngspice::run(&ngspice::Run { folder: folder.to_path_buf(), deck: wrapper, environment })?;
    ngspice::parse_output(&text).map_err(|error| Error(format!("{}/{deck}: {error}", folder.display())))
}

/// Stop time from the net: the slower driver's holding resistance times the total capacitance, plus
/// the wire's Elmore delay, times the margin. Holding resistance is measured at the deck's corner.
fn timing(kit: &Kit, prepared: &Prepared, corner: &Corner, corner_name: &str, settings: &BenchSettings, folder: &Path) -> Result<Timing> {
    let edge = spice_number::parse(&settings.edge)?;
    let ramp = spice_number::parse(&settings.input_ramp)?;
    let current = spice_number::parse(&settings.hold_current)?;
    let probe = Timing { edge, ramp, stop: 2.0 * edge, step: edge / 100.0 };
    let geometry = &prepared.geometry;
    let (scenarios, measures) =
        hold_scenarios(kit, geometry, &probe, &[("victim", &geometry.victim), ("aggressor", &geometry.aggressor)], &settings.hold_current)?;
    let text = top_deck("hold.sp", kit, prepared, corner, &probe, scenarios, measures)?;
    crate::files::write(folder.join("hold.sp"), text)?;
    let printed = run_deck(folder, "hold.sp", corner, corner_name)?;
    let supply = printed.get("supply")?;
    let mut driver: f64 = 0.0;
    for prefix in ["victim", "aggressor"] {
        let low = printed.get(&format!("{prefix}_low_v"))? / current;
        let high = (supply - printed.get(&format!("{prefix}_high_v"))?) / current;
        for resistance in [low, high] {
            if !(resistance.is_finite() && resistance > 0.0) {
                crate::fail!("holding resistance of the {prefix} driver came out {resistance} ohm; see {}/hold.log", folder.display());
            }
            driver = driver.max(resistance);
        }
    }
    let total = prepared.record.c_self.max(prepared.record.c_aggressor_self) * geometry.length_m;
    let wire = prepared.per_metre.resistance * geometry.length_m;
    let span = settings.window_margin * (driver * total + 0.5 * wire * total);
    let stop = edge + ramp + span;
    Ok(Timing { edge, ramp, stop, step: stop / settings.points as f64 })
}

/// Writes the run folder: start-up file, cells, net record and both decks. A folder made here is
/// removed again when a step fails, so that a failed case leaves nothing behind.
pub fn write_decks(prepared: &mut Prepared, corner: &Corner, corner_name: &str, settings: &BenchSettings, folder: &Path) -> Result<()> {
    let fresh = !folder.exists();
    crate::files::create_dir_all(folder)?;
    let written = fill_folder(prepared, corner, corner_name, settings, folder);
    if written.is_err() && fresh {
        let _ = std::fs::remove_dir_all(folder);
    }
    written
}

fn fill_folder(prepared: &mut Prepared, corner: &Corner, corner_name: &str, settings: &BenchSettings, folder: &Path) -> Result<()> {
    let kit = kit_files(&prepared.geometry, corner)?;
    crate::files::write(folder.join(".spiceinit"), &kit.spiceinit)?;
    crate::files::write(folder.join("cells.spice"), format!("* Subcircuits copied from the kit's cell netlist by udcap glitch\n{}", kit.cells))?;
    let timing = timing(&kit, prepared, corner, corner_name, settings, folder)?;
    prepared.record.stop = timing.stop;
    record::write(folder, &prepared.record)?;
    crate::files::write(folder.join("glitch.sp"), glitch_deck(&kit, prepared, corner, &timing, &settings.hold_current)?)?;
    crate::files::write(folder.join("delay.sp"), delay_deck(&kit, prepared, corner, &timing)?)?;
    Ok(())
}

pub fn run_decks(prepared: &Prepared, corner: &Corner, corner_name: &str, folder: &Path) -> Result<Vec<(String, Figure)>> {
    let mut figures = Vec::new();
    for group in ["glitch", "delay"] {
        let printed = run_deck(folder, &format!("{group}.sp"), corner, corner_name)?;
        for figure in hand::evaluate(group, &printed, &prepared.record)? {
            figures.push((group.to_string(), figure));
        }
    }
    Ok(figures)
}

// REPORT

fn results_csv(prepared: &Prepared, corner_name: &str, figures: &[(String, Figure)]) -> String {
    let mut text = String::from("case,corner,group,figure,value,unit\n");
    for (group, figure) in figures {
        let _ = writeln!(text, "{},{corner_name},{group},{},{:.6e},{}", prepared.geometry.name, figure.name, figure.value, figure.unit);
    }
    text
}

fn report(prepared: &Prepared, corner_name: &str, corner: &Corner, figures: &[(String, Figure)]) -> String {
    let g = &prepared.geometry;
    let r = &prepared.record;
    let find = |name: &str| figures.iter().find(|(_, f)| f.name == name).map(|(_, f)| f.value);
    let mut text = String::new();
    let _ = writeln!(text, "# Glitch bench {}\n", g.name);
    let _ = writeln!(
        text,
        "Victim {} and aggressor {} on {} {}, width {:.4} um, spacing {:.4} um, length {:.1} um, {} pi segments, corner {corner_name} ({} V, {} C). Reference path: the line's R, Cg and Cc come from a fresh field solve of the four-line pattern.\n",
        g.victim, g.aggressor, g.kit, g.layer, g.width_um, g.space_um, g.length_m * 1e6, r.segments, corner.vdd, corner.temp
    );
    let _ = writeln!(text, "| quantity | value |\n|---|---|");
    let _ = writeln!(text, "| c_self | {:.4e} F/m |", r.c_self);
    let _ = writeln!(text, "| c_couple | {:.4e} F/m |", r.c_couple);
    let _ = writeln!(text, "| R | {:.4e} ohm/m |", r.resistance);
    let sweeps: Vec<String> = prepared.stats.sweeps.iter().map(usize::to_string).collect();
    let _ = writeln!(
        text,
        "| solve | {} nodes, sweeps per row {}, error estimate {:.2e} |",
        prepared.stats.nodes,
        sweeps.join(" "),
        prepared.stats.error_estimate
    );
    let _ = writeln!(text, "\n| figure | value | unit |\n|---|---|---|");
    for (_, figure) in figures {
        let _ = writeln!(text, "| {} | {:.4e} | {} |", figure.name, figure.value, figure.unit);
    }
    if let (Some(low), Some(high)) = (find("peak_low_pct"), find("peak_high_pct")) {
        let _ = writeln!(text, "\nGlitch peak {low:.2} % of VDD (quiet low, rising aggressor) and {high:.2} % (quiet high, falling aggressor).");
    }
    let _ = writeln!(
        text,
        "Ratios are measured over hand estimate; the signoff rows in signoff/{}.toml judge them. The glitch width is judged only above {} % of VDD.",
        g.kit, r.width_floor_pct
    );
    text
}

pub fn run(request: Request) -> Result<()> {
    let cases = cases::load_default()?;
    let settings = &cases.bench;

    if let Some(folder) = &request.decks {
        let selected: Vec<&Case> = match &request.case {
            Some(name) => vec![cases.find(name)?],
            None => cases.case.iter().collect(),
        };
        for case in selected {
            let (geometry, stack) = case_geometry(case)?;
            let corner = cases.corner(&geometry.kit, "tt")?;
            let mut prepared = prepare(&geometry, &stack, settings, request.segments)?;
            let place = folder.join(&geometry.name);
            write_decks(&mut prepared, corner, "tt", settings, &place)?;
            eprintln!("udcap glitch: wrote {}/glitch.sp and delay.sp", place.display());
        }
        return Ok(());
    }

    let (geometry, stack) = requested(&request, &cases)?;
    let corner = cases.corner(&geometry.kit, &request.corner)?;
    eprintln!(
        "udcap glitch: {} on {} {}, width {:.4} um, spacing {:.4} um, length {} um ({} m), corner {}",
        geometry.victim,
        geometry.kit,
        geometry.layer,
        geometry.width_um,
        geometry.space_um,
        geometry.length_m * 1e6,
        geometry.length_m,
        request.corner
    );
    let mut prepared = prepare(&geometry, &stack, settings, request.segments)?;
    eprintln!("udcap glitch: field solve done, c_self {:.4e} F/m, c_couple {:.4e} F/m", prepared.record.c_self, prepared.record.c_couple);
    let folder = request.out.join(format!("{}-{}", geometry.name, request.corner));
    write_decks(&mut prepared, corner, &request.corner, settings, &folder)?;
    let figures = run_decks(&prepared, corner, &request.corner, &folder)?;
    crate::files::write(folder.join("results.csv"), results_csv(&prepared, &request.corner, &figures))?;
    let text = report(&prepared, &request.corner, corner, &figures);
    crate::files::write(folder.join("report.md"), &text)?;
    for (group, figure) in &figures {
        println!("{group:6} {:22} {:>13.5e} {}", figure.name, figure.value, figure.unit);
    }
    eprintln!("udcap glitch: results in {}/results.csv and report.md", folder.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    fn gate_case(segments: usize, folder: &Path) -> Prepared {
        let cases = cases::load_default().unwrap();
        let case = cases.case.iter().find(|case| case.role == Role::Gate).unwrap();
        let (geometry, stack) = case_geometry(case).unwrap();
        let mut prepared = prepare(&geometry, &stack, &cases.bench, segments).unwrap();
        let corner = cases.corner(&prepared.geometry.kit, "tt").unwrap().clone();
        write_decks(&mut prepared, &corner, "tt", &cases.bench, folder).unwrap();
        prepared
    }

    fn tt() -> Corner {
        let cases = cases::load_default().unwrap();
        cases.corner("sky130A", "tt").unwrap().clone()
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
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn doubling_segments_moves_peak_and_delay_little() {
        let figures: Vec<Vec<(String, Figure)>> = [20, 40]
            .iter()
            .map(|segments| {
                let folder = scratch(&format!("segments{segments}"));
                let prepared = gate_case(*segments, &folder);
                let figures = run_decks(&prepared, &tt(), "tt", &folder).unwrap();
                std::fs::remove_dir_all(&folder).unwrap();
                figures
            })
            .collect();
        let value = |set: &[(String, Figure)], name: &str| set.iter().find(|(_, f)| f.name == name).unwrap().1.value;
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

    #[test]
    fn failed_case_leaves_no_folder() {
        let cases = cases::load_default().unwrap();
        let case = cases.case.iter().find(|case| case.role == Role::Gate).unwrap();
        let (geometry, stack) = case_geometry(case).unwrap();
        let mut prepared = prepare(&geometry, &stack, &cases.bench, 20).unwrap();
        prepared.geometry.victim = "sky130_fd_sc_hd__no_such_cell".into();
        let folder = scratch("failed");
        assert!(write_decks(&mut prepared, &tt(), "tt", &cases.bench, &folder).is_err());
        assert!(!folder.exists());
    }

    #[test]
    fn wrong_kit_and_length_fail() {
        assert!(kit_of("nokit_inv_2").is_err());
        let request = |len: &str| Request {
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
            out: scratch("unused"),
        };
        let cases = cases::load_default().unwrap();
        let (found, _) = requested(&request("500u"), &cases).unwrap();
        assert!((found.length_m - 500e-6).abs() < 1e-15);
        assert!(requested(&request("500"), &cases).is_err());
        let narrow = Request { width: Some(0.1), ..request("500u") };
        assert!(requested(&narrow, &cases).is_err());
    }
}
