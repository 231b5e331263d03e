use crate::error::{Error, Result};
use crate::kit::cells::{self, Power};
use crate::spice::ngspice::{self, Printed};
use crate::spice::template::render;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

// SETUP

/// One corner of one kit, with everything a deck needs.
#[derive(Debug, Clone)]
pub struct Setup {
    pub kit: String,
    pub corner: String,
    pub models: String, // model cards of the corner's section, includes absolute
    pub spiceinit: String,
    pub vdd: f64,
    pub temperature: f64,
    pub netlists: PathBuf, // build/extracted
    pub runs: PathBuf,     // one folder per worker below it
    pub power: Power,
    pub steps_per_slew: f64, // timing-run step: the pilot's faster output 20-80 % time over this
}

impl Setup {
    pub fn new(kit: &str, corner: &str, root: &Path, runs: &Path, steps_per_slew: f64) -> Result<Setup> {
        let corners = crate::kit::corners::load_default()?;
        let conditions = corners.corner(kit, corner)?;
        let config = crate::kit::config(kit)?;
        let models = ngspice::model_section(&config.spice_models, &conditions.models)?.join("\n");
        let spiceinit = ngspice::spiceinit(&config.spiceinit, &crate::paths::expand(&config.folder)?)?;
        let table = cells::load()?;
        let power = table.power.get(kit).cloned().ok_or_else(|| Error(format!("benches/cells.toml has no power pins for {kit}")))?;
        if !(steps_per_slew >= 1.0) {
            crate::fail!("steps per slew must be at least 1, not {steps_per_slew}");
        }
        Ok(Setup {
            kit: kit.to_string(),
            corner: corner.to_string(),
            models,
            spiceinit,
            vdd: conditions.vdd,
            temperature: conditions.temp,
            netlists: root.join("build/extracted"),
            runs: runs.to_path_buf(),
            power,
            steps_per_slew,
        })
    }

    pub fn cell(&self, name: &str, output: &str) -> Result<CellNetlist> {
        let path = self.netlists.join(format!("{name}.spice"));
        if !path.is_file() {
            crate::fail!(
                "{} is missing; write it with `signoff extract signoff/{}.toml {name}` from the project root",
                path.display(),
                self.kit
            );
        }
        let (_, mut ports) = ngspice::cell_subcircuits(&path.display().to_string(), &[name])?;
        let ports = ports.remove(name).ok_or_else(|| Error(format!("{}: no subcircuit {name}", path.display())))?;
        if !ports.iter().any(|port| port == output) {
            crate::fail!("{}: cell {name} has no output port {output}; its ports: {}", path.display(), ports.join(" "));
        }
        let inputs = ports.iter().filter(|port| *port != output && !self.is_power(port)).cloned().collect();
        Ok(CellNetlist { name: name.to_string(), path, ports, inputs, output: output.to_string() })
    }

    fn is_power(&self, port: &str) -> bool {
        self.power.vdd.iter().chain(&self.power.ground).any(|pin| pin == port)
    }

    // title, conditions and kit lines of every deck
    fn common(&self, title: String, cell: &CellNetlist) -> Vec<(&'static str, String)> {
        vec![
            ("title", title),
            ("temp", number(self.temperature)),
            ("models", self.models.clone()),
            ("netlist", cell.path.display().to_string()),
        ]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellNetlist {
    pub name: String,
    pub path: PathBuf,
    pub ports: Vec<String>,  // subcircuit order
    pub inputs: Vec<String>, // ports that are neither power nor the output, in port order
    pub output: String,
}

impl CellNetlist {
    /// `nodes` names a node for every signal port; supply pins go to `supply`, ground pins to 0.
    pub fn instance(&self, setup: &Setup, name: &str, supply: &str, nodes: &BTreeMap<&str, String>) -> Result<String> {
        let mut line = vec![name.to_string()];
        for port in &self.ports {
            let node = if setup.power.vdd.contains(port) {
                supply.to_string()
            } else if setup.power.ground.contains(port) {
                "0".to_string()
            } else {
                nodes.get(port.as_str()).cloned().ok_or_else(|| Error(format!("cell {}: no node for port {port}", self.name)))?
            };
            line.push(node);
        }
        if let Some(extra) = nodes.keys().find(|pin| !self.ports.iter().any(|port| port == *pin)) {
            crate::fail!("cell {} has no port {extra}; its ports: {}", self.name, self.ports.join(" "));
        }
        line.push(self.name.clone());
        Ok(line.join(" "))
    }
}

// SPICE NUMBERS

pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

// RUNS

/// Runs a deck in the calling worker's folder and reads its printed values. A failed measure
/// fails the run with its name, before any later line that used it is read.
pub fn run(setup: &Setup, deck: &str, text: &str) -> Result<Printed> {
    let worker = rayon::current_thread_index().unwrap_or(0);
    let folder = setup.runs.join(format!("w{worker}"));
    crate::files::create_dir_all(&folder)?;
    let init = folder.join(".spiceinit");
    if !init.is_file() {
        crate::files::write(&init, &setup.spiceinit)?;
    }
    let file = format!("{deck}.sp");
    let path = folder.join(&file);
    crate::files::write(&path, text)?;
    let started = Instant::now();
    let shown = path.display();

    // ngspice exits with 1 once a later line uses a failed measure, so the log is read for it first
    let output = match ngspice::run(&ngspice::Run { folder: folder.clone(), deck: file, environment: Vec::new() }) {
        Ok(output) => output,
        // a log that can't be read leaves ngspice's own error to report
        Err(error) => match std::fs::read_to_string(folder.join(format!("{deck}.log"))).ok().as_deref().and_then(first_failed_measure) {
            Some(name) => crate::fail!("{shown}: measure {name} failed"),
            None => return Err(error),
        },
    };
    if let Some(name) = first_failed_measure(&output) {
        crate::fail!("{shown}: measure {name} failed");
    }
    let printed = ngspice::parse_output(&output).map_err(|error| Error(format!("{shown}: {error}")))?;
    eprintln!("udcap lib: {} {} {deck} done in {:.1} s", setup.kit, setup.corner, started.elapsed().as_secs_f64());
    Ok(printed)
}

pub fn first_failed_measure(output: &str) -> Option<String> {
    output.lines().map(str::trim).find(|line| line.starts_with("meas") && line.ends_with("failed!")).and_then(|line| {
        line.split_whitespace().nth(2).map(str::to_string)
    })
}

pub fn value(printed: &Printed, deck: &str, name: &str) -> Result<f64> {
    printed.get(name).map_err(|error| Error(format!("{deck}: {error}")))
}

// ARC DECK

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

pub const START: f64 = 100e-12; // first input edge
pub const PILOT_SETTLE: f64 = 40e-9; // pilot run: time allowed for each output edge to settle
const PILOT_STEPS: f64 = 40.0; // pilot run: largest step is its settle time over this
const SETTLE_FACTOR: f64 = 1.5; // timing run: an edge's window over the pilot's time to settle
pub const SETTLED: f64 = 0.01; // an output within this share of VDD of its rail has settled
pub const RAMP_PER_TRANSITION: f64 = 1.0 / 0.6; // a 20-80 % transition T is a 0-100 % ramp of T / 0.6

/// What each point of an arc deck runs after its pilot.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PointRun {
    FromDc,   // each input edge from its own DC operating point, as the tables are measured
    Switched, // each input edge right after the opposite one has settled
}

impl PointRun {
    fn template(self) -> &'static str {
        match self {
            PointRun::FromDc => "lib_arc_point.sp",
            PointRun::Switched => "lib_arc_history.sp",
        }
    }
}

/// `first` is the output edge that follows the rising input, `second` the one that follows the falling input.
#[allow(clippy::too_many_arguments)]
pub fn arc_deck(setup: &Setup, cell: &CellNetlist, input: &str, side: &BTreeMap<String, bool>, first: Edge, points: &[(f64, f64)], run: PointRun, title: &str) -> Result<String> {
    let mut nodes: BTreeMap<&str, String> = BTreeMap::new();
    nodes.insert(input, "in".into());
    nodes.insert(&cell.output, "out".into());
    let mut sides = Vec::new();
    for (pin, high) in side {
        nodes.insert(pin, format!("side_{pin}"));
        sides.push(format!("vside_{pin} side_{pin} 0 {}", if *high { number(setup.vdd) } else { "0".into() }));
    }
    for pin in &cell.inputs {
        if !nodes.contains_key(pin.as_str()) {
            crate::fail!("cell {}: input {pin} is neither the arc's input {input} nor a side input", cell.name);
        }
    }
    let instance = cell.instance(setup, "xcell", "vdd", &nodes)?;
    let second = match first {
        Edge::Rise => Edge::Fall,
        Edge::Fall => Edge::Rise,
    };
    let vdd = setup.vdd;
    let (slew_low, slew_high) = (0.2 * vdd, 0.8 * vdd);
    let slew = |edge: Edge| match edge {
        Edge::Rise => (slew_low, slew_high),
        Edge::Fall => (slew_high, slew_low),
    };
    let settled = |edge: Edge| match edge {
        Edge::Rise => (1.0 - SETTLED) * vdd,
        Edge::Fall => SETTLED * vdd,
    };
    let pilot_template = crate::spice::template::load("lib_arc_pilot.sp")?;
    let point_template = crate::spice::template::load(run.template())?;
    let mut blocks = Vec::new();
    for (index, &(transition, load)) in points.iter().enumerate() {
        if !(transition > 0.0 && load > 0.0) {
            crate::fail!("{title}: point {index} has transition {transition} s and load {load} F; both must be positive");
        }
        let ramp = transition * RAMP_PER_TRANSITION;
        let pilot_width = PILOT_SETTLE;
        let pilot: BTreeMap<&str, String> = [
            ("index", index.to_string()),
            ("transition", number(transition)),
            ("load", number(load)),
            ("vdd", number(vdd)),
            ("start", number(START)),
            ("ramp", number(ramp)),
            ("pilot_width", number(pilot_width)),
            ("pilot_step", number(PILOT_SETTLE / PILOT_STEPS)),
            ("pilot_stop", number(START + 2.0 * (ramp + pilot_width))),
            ("pilot_second_start", number(START + ramp + pilot_width)),
            ("first", first.word().into()),
            ("second", second.word().into()),
            ("first_from", number(slew(first).0)),
            ("first_to", number(slew(first).1)),
            ("second_from", number(slew(second).0)),
            ("second_to", number(slew(second).1)),
            ("first_settled", number(settled(first))),
            ("second_settled", number(settled(second))),
            ("steps_per_slew", number(setup.steps_per_slew)),
            ("settle_factor", number(SETTLE_FACTOR)),
        ]
        .into_iter()
        .collect();
        let mut values: BTreeMap<&str, String> = [
            ("pilot", render(&pilot_template, &pilot)?),
            ("index", index.to_string()),
            ("vdd", number(vdd)),
            ("half", number(0.5 * vdd)),
            ("start", number(START)),
            ("ramp", number(ramp)),
            ("first", first.word().into()),
            ("second", second.word().into()),
        ]
        .into_iter()
        .collect();
        if run == PointRun::FromDc {
            for (name, value) in [
                ("first_from", number(slew(first).0)),
                ("first_to", number(slew(first).1)),
                ("second_from", number(slew(second).0)),
                ("second_to", number(slew(second).1)),
            ] {
                values.insert(name, value);
            }
        }
        blocks.push(render(&point_template, &values)?);
    }
    let mut values: BTreeMap<&str, String> = setup.common(title.to_string(), cell).into_iter().collect();
    values.insert("vdd", number(vdd));
    values.insert("start", number(START));
    values.insert("sides", sides.join("\n"));
    values.insert("instance", instance);
    values.insert("points", blocks.join("\n"));
    render(&crate::spice::template::load("lib_arc.sp")?, &values)
}

// PIN DECK

pub const PIN_TRANSITION: f64 = 100e-12; // input edge of the capacitance runs
pub const PIN_SETTLE: f64 = 5e-9; // time each edge of an unloaded cell is given
const PIN_STEPS: f64 = 50.0; // steps over the input ramp

pub struct PinTiming {
    pub start: f64,
    pub fall_start: f64,
    pub stop: f64,
}

pub fn pin_timing() -> PinTiming {
    let ramp = PIN_TRANSITION * RAMP_PER_TRANSITION;
    let fall_start = START + ramp + PIN_SETTLE;
    PinTiming { start: START, fall_start, stop: fall_start + ramp + PIN_SETTLE }
}

/// One instance per (pin, side levels), each driven by its own source, outputs unloaded.
pub fn pin_deck(setup: &Setup, cell: &CellNetlist, cases: &[(String, BTreeMap<String, bool>)], title: &str) -> Result<String> {
    let timing = pin_timing();
    let ramp = PIN_TRANSITION * RAMP_PER_TRANSITION;
    let instance_template = crate::spice::template::load("lib_pin_instance.sp")?;
    let measure_template = crate::spice::template::load("lib_pin_measures.sp")?;
    let (mut instances, mut measures) = (Vec::new(), Vec::new());
    for (index, (pin, side)) in cases.iter().enumerate() {
        let mut nodes: BTreeMap<&str, String> = BTreeMap::new();
        nodes.insert(pin, format!("in{index}"));
        nodes.insert(&cell.output, format!("out{index}"));
        for (other, high) in side {
            nodes.insert(other, if *high { "vdd".into() } else { "0".into() });
        }
        let instance = cell.instance(setup, &format!("xcell{index}"), "vdd", &nodes)?;
        let values: BTreeMap<&str, String> = [
            ("index", index.to_string()),
            ("vdd", number(setup.vdd)),
            ("start", number(timing.start)),
            ("ramp", number(ramp)),
            ("width", number(PIN_SETTLE)),
            ("instance", instance),
        ]
        .into_iter()
        .collect();
        instances.push(render(&instance_template, &values)?);
        let values: BTreeMap<&str, String> = [
            ("index", index.to_string()),
            ("start", number(timing.start)),
            ("fall_start", number(timing.fall_start)),
            ("stop", number(timing.stop)),
        ]
        .into_iter()
        .collect();
        measures.push(render(&measure_template, &values)?);
    }
    let mut values: BTreeMap<&str, String> = setup.common(title.to_string(), cell).into_iter().collect();
    values.insert("vdd", number(setup.vdd));
    values.insert("instances", instances.join(""));
    values.insert("measures", measures.join(""));
    values.insert("step", number(ramp / PIN_STEPS));
    values.insert("stop", number(timing.stop));
    render(&crate::spice::template::load("lib_pin.sp")?, &values)
}

// STATE DECK

/// One instance per input state, each on its own supply, for its leakage and output level.
pub fn state_deck(setup: &Setup, cell: &CellNetlist, states: &[BTreeMap<String, bool>], title: &str) -> Result<String> {
    let instance_template = crate::spice::template::load("lib_state_instance.sp")?;
    let print_template = crate::spice::template::load("lib_state_prints.sp")?;
    let (mut instances, mut prints) = (Vec::new(), Vec::new());
    for (index, state) in states.iter().enumerate() {
        let supply = format!("vdd{index}");
        let mut nodes: BTreeMap<&str, String> = BTreeMap::new();
        nodes.insert(&cell.output, format!("out{index}"));
        for (pin, high) in state {
            nodes.insert(pin, if *high { supply.clone() } else { "0".into() });
        }
        let instance = cell.instance(setup, &format!("xcell{index}"), &supply, &nodes)?;
        let values: BTreeMap<&str, String> = [("index", index.to_string()), ("vdd", number(setup.vdd)), ("instance", instance)].into_iter().collect();
        instances.push(render(&instance_template, &values)?);
        let values: BTreeMap<&str, String> = [("index", index.to_string())].into_iter().collect();
        prints.push(render(&print_template, &values)?);
    }
    let mut values: BTreeMap<&str, String> = setup.common(title.to_string(), cell).into_iter().collect();
    values.insert("instances", instances.join(""));
    values.insert("prints", prints.join(""));
    render(&crate::spice::template::load("lib_states.sp")?, &values)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_first_failed_measure_is_named() {
        let log = "a = 1\nError: measure  p0_first_delay  trig(TRIG) : out of interval\n meas tran p0_first_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1 failed!\n meas tran p0_second_delay x failed!\n";
        assert_eq!(first_failed_measure(log).as_deref(), Some("p0_first_delay"));
        assert_eq!(first_failed_measure("a = 1\n"), None);
    }
}
