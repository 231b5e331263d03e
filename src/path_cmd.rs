use crate::error::{Error, Result};
use crate::liberty::model::Library;
use crate::net::build::{SPEF, VERILOG};
use crate::net::record::{self, NetRecord};
use crate::path::elmore;
use crate::path::figure;
use crate::path::report::{self, TimedPath};
use crate::path::sdf;
use crate::spice::edge::Edge;
use crate::spice::ngspice;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const WRITE_SCRIPT: &str = "sta/path.tcl";
pub const READ_SCRIPT: &str = "sta/sdf.tcl";
pub const SDF: &str = "path.sdf";

const SLEW_SPAN: f64 = 0.6; // a straight 0-100 % ramp's 20 to 80 % part, in the Liberty's own thresholds
const READ_BACK: f64 = 5e-15; // s: three increments each rounded to 1e-6 ns in the SDF
const SDF_WIRE: f64 = 1e-15; // s: the SDF's wire against the report's, both to 1e-6 ns

// instances of bench.v
const DRIVER: &str = "vd";
const RECEIVER: &str = "vr";

pub struct Request {
    pub deck: PathBuf,
    pub log: PathBuf,
    pub corner: Option<String>, // else $SIGNOFF_CORNER
    pub liberty: Option<PathBuf>,
    pub out: Option<PathBuf>,
}

pub struct PathEdge {
    pub input: Edge,
    pub ngspice: f64,
    pub sta: f64,
    pub error_pct: f64,
    pub wire: f64,   // OpenSTA's increment at the receiver's input
    pub elmore: f64, // from line.spef, with the receiver pin's capacitance of this edge
}

pub struct Timed {
    pub case: String,
    pub corner: String,
    pub liberty: PathBuf,
    pub edges: Vec<PathEdge>,
}

fn corner(given: &Option<String>) -> Result<String> {
    match given {
        Some(corner) => Ok(corner.clone()),
        None => match std::env::var("SIGNOFF_CORNER") {
            Ok(corner) if !corner.is_empty() => Ok(corner),
            _ => crate::fail!("no corner: give --corner, or run under signoff, which sets $SIGNOFF_CORNER"),
        },
    }
}

pub fn library(path: &Path, kit: &str, corner: &str) -> Result<Library> {
    if !path.is_file() {
        crate::fail!("{}: no such Liberty; `udcap lib --kit {kit} --corner {corner}` writes it", path.display());
    }
    crate::liberty::read::read(&path.display().to_string(), &crate::files::read(path)?)
}

// the victim cell's pins, from benches/cells.toml
fn pins(record: &NetRecord) -> Result<(String, String)> {
    let table = crate::kit::cells::load()?;
    let pins = table.cell.get(&record.victim).ok_or_else(|| Error(format!("benches/cells.toml has no pins for {}", record.victim)))?;
    Ok((pins.input.clone(), pins.output.clone()))
}

fn pin_capacitance(library: &Library, cell: &str, pin: &str, edge: Edge) -> Result<f64> {
    let found = library.cells.iter().find(|each| each.name == cell).and_then(|each| each.pins.iter().find(|each| each.name == pin));
    let Some(found) = found else { crate::fail!("{}: no pin {pin} on {cell}", library.name) };
    let value = match edge {
        Edge::Rise => found.rise_capacitance.or(found.capacitance),
        Edge::Fall => found.fall_capacitance.or(found.capacitance),
    };
    value.ok_or_else(|| Error(format!("{}: {cell} pin {pin} has no capacitance", library.name)))
}

fn fresh(folder: &Path) -> Result<()> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).map_err(|error| Error(format!("{}: {error}", folder.display())))?;
    }
    std::fs::create_dir_all(folder).map_err(|error| Error(format!("{}: {error}", folder.display())))
}

fn sessions(out: &Path, liberty: &Path, folder: &Path, transition_ns: f64, load_ff: f64) -> Result<(Vec<TimedPath>, Vec<TimedPath>, String)> {
    let (write, read) = (out.join("write"), out.join("read"));
    fresh(&write)?;
    fresh(&read)?;
    let sdf_path = std::path::absolute(write.join(SDF)).map_err(|error| Error(format!("{}: {error}", write.display())))?;
    let values = [("UDCAP_INPUT_TRANSITION_NS", format!("{transition_ns:.9}")), ("UDCAP_LOAD_FF", format!("{load_ff:.9}"))];

    let spef = folder.join(SPEF);
    let verilog = folder.join(VERILOG);
    let script = crate::paths::in_root(WRITE_SCRIPT)?;
    let (log, text) = crate::sta::run_script_with(
        &write,
        &script,
        &[("UDCAP_LIBERTY", liberty), ("UDCAP_VERILOG", &verilog), ("UDCAP_SPEF", &spef)],
        &[("UDCAP_SDF", sdf_path.display().to_string()), values[0].clone(), values[1].clone()],
        &spef.display().to_string(),
    )?;
    let written = report::parse(&text, &log.display().to_string())?;

    let script = crate::paths::in_root(READ_SCRIPT)?;
    let (log, text) = crate::sta::run_script_with(
        &read,
        &script,
        &[("UDCAP_LIBERTY", liberty), ("UDCAP_VERILOG", &verilog), ("UDCAP_SDF", &sdf_path)],
        &[values[0].clone(), values[1].clone()],
        &sdf_path.display().to_string(),
    )?;
    let read_back = report::parse(&text, &log.display().to_string())?;
    let sdf_text = crate::files::read(&sdf_path)?;
    Ok((written, read_back, sdf_text))
}

/// OpenSTA's side of one case: both edges on line.spef with `liberty`, the SDF written and read
/// back in a second session, and the victim wire against its Elmore delay from the SPEF.
pub struct Sta {
    pub input: Edge,
    pub path: TimedPath,
    pub wire: f64,   // s, OpenSTA's increment at the receiver's input, equal to the SDF's
    pub elmore: f64, // s, from line.spef, with the receiver pin's capacitance of this edge
}

pub fn opensta(folder: &Path, record: &NetRecord, liberty: &Path, library: &Library, out: &Path) -> Result<Vec<Sta>> {
    let transition_ns = SLEW_SPAN * record.ramp * 1e9;
    let load_ff = record.path_load * 1e15;
    let (written, read_back, sdf_text) = sessions(out, liberty, folder, transition_ns, load_ff)?;

    // the victim net, driver pin to the receiver's input
    let (input_pin, output_pin) = pins(record)?;
    let spef = crate::net::spef::read(folder.join(SPEF))?;
    let net = spef.nets.iter().find(|net| net.name == crate::net::design::VICTIM).ok_or_else(|| Error(format!("{}: no victim net", spef.file.display())))?;
    let (driver_node, load_node) = (format!("{DRIVER}{}{output_pin}", spef.delimiter), format!("{RECEIVER}{}{input_pin}", spef.delimiter));
    let sdf_source = out.join("write").join(SDF).display().to_string();
    let wires = sdf::interconnect(&sdf_text, &format!("{DRIVER}/{output_pin}"), &format!("{RECEIVER}/{input_pin}"), &sdf_source)?;

    let mut timed = Vec::new();
    for (path, again) in written.into_iter().zip(&read_back) {
        let input = path.input;
        if (again.arrival - path.arrival).abs() > READ_BACK {
            crate::fail!("input {}: the SDF read back gives {:e} s, the SPEF session {:e} s", input.word(), again.arrival, path.arrival);
        }
        let wire_point = path.point(&format!("{RECEIVER}/{input_pin}"))?;
        let sdf_wire = match wire_point.edge {
            Edge::Rise => wires.rise,
            Edge::Fall => wires.fall,
        };
        if (sdf_wire - wire_point.delay).abs() > SDF_WIRE {
            crate::fail!("input {}: the SDF's victim wire {sdf_wire:e} s is not the report's {:e} s", input.word(), wire_point.delay);
        }
        let pin = pin_capacitance(library, &record.victim, &input_pin, wire_point.edge)?;
        let elmore = elmore::elmore(net, &driver_node, &load_node, &BTreeMap::from([(load_node.clone(), pin)]))?.elmore;
        let wire = wire_point.delay;
        timed.push(Sta { input, path, wire, elmore });
    }
    Ok(timed)
}

/// Both edges of one case at one corner: OpenSTA against the deck's ngspice run.
pub fn time(request: &Request) -> Result<Timed> {
    if !request.deck.is_file() {
        crate::fail!("--deck {}: not a deck file; give the path.sp beside net.toml", request.deck.display());
    }
    let folder = request.deck.parent().unwrap_or(Path::new(".")).to_path_buf();
    let record = record::read(&folder)?;
    let corner = corner(&request.corner)?;
    let liberty = match &request.liberty {
        Some(path) => path.clone(),
        None => crate::lib_cmd::library_path(&crate::paths::root()?, &record.kit, &corner),
    };
    let library = library(&liberty, &record.kit, &corner)?;
    let printed = ngspice::read_log(&request.log)?;
    let out = match &request.out {
        Some(out) => out.clone(),
        None => request.log.parent().unwrap_or(Path::new(".")).join("path-sta"),
    };
    let mut edges = Vec::new();
    for sta in opensta(&folder, &record, &liberty, &library, &out)? {
        let ngspice = printed.get(&format!("path_{}", sta.input.word()))?;
        let error_pct = figure::error_pct(sta.path.arrival, ngspice)?;
        edges.push(PathEdge { input: sta.input, ngspice, sta: sta.path.arrival, error_pct, wire: sta.wire, elmore: sta.elmore });
    }
    Ok(Timed { case: record.case, corner, liberty, edges })
}

pub fn run(request: &Request) -> Result<()> {
    let timed = time(request)?;
    eprintln!("udcap path: {} {} with {}", timed.case, timed.corner, timed.liberty.display());
    for edge in &timed.edges {
        let word = edge.input.word();
        println!("sta_{word} = {:.6e}", edge.sta);
        println!("err_{word}_pct = {:.6e}", edge.error_pct);
        println!("sta_wire_{word} = {:.6e}", edge.wire);
        println!("elmore_{word} = {:.6e}", edge.elmore);
        eprintln!(
            "udcap path: {} {} input {word}: OpenSTA {:.2} ps, ngspice {:.2} ps, {:.2} % ({}), wire {:.2} ps, Elmore {:.2} ps",
            timed.case,
            timed.corner,
            edge.sta * 1e12,
            edge.ngspice * 1e12,
            edge.error_pct,
            if figure::within(edge.error_pct) { "within 10 %" } else { "past 10 %" },
            edge.wire * 1e12,
            edge.elmore * 1e12
        );
    }
    Ok(())
}
