use crate::error::{Error, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Power {
    pub vdd: Vec<String>,
    pub ground: Vec<String>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellPins {
    pub input: String,
    pub output: String,
    pub inverting: bool,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellTable {
    pub power: BTreeMap<String, Power>,
    pub cell: BTreeMap<String, CellPins>,
}

pub fn parse(text: &str, source: &str) -> Result<CellTable> {
    toml::from_str(text).map_err(|error| Error(format!("{source}: {error}")))
}

pub fn load_from(path: &Path) -> Result<CellTable> {
    parse(&crate::files::read(path)?, &path.display().to_string())
}

pub fn load() -> Result<CellTable> {
    load_from(&crate::paths::in_root("benches/cells.toml"))
}

/// One instance line: ports in the subcircuit's order, each tied by name.
pub fn instance(
    name: &str,
    cell: &str,
    ports: &[String],
    pins: &CellPins,
    power: &Power,
    input: &str,
    output: &str,
) -> Result<String> {
    let mut nodes = Vec::new();
    for port in ports {
        let node = if port == &pins.input {
            input
        } else if port == &pins.output {
            output
        } else if power.vdd.contains(port) {
            "vdd"
        } else if power.ground.contains(port) {
            "0"
        } else {
            crate::fail!("cell {cell}: port {port} is neither its input {}, its output {} nor a power pin", pins.input, pins.output);
        };
        nodes.push(node);
    }
    for pin in [&pins.input, &pins.output] {
        if !ports.contains(pin) {
            crate::fail!("cell {cell} has no port {pin}; its ports: {}", ports.join(" "));
        }
    }
    Ok(format!("{name} {} {cell}", nodes.join(" ")))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter() -> (Vec<String>, CellPins, Power) {
        let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
        let pins = CellPins { input: "A".into(), output: "Y".into(), inverting: true };
        let power = Power { vdd: vec!["VPWR".into(), "VPB".into()], ground: vec!["VGND".into(), "VNB".into()] };
        (ports, pins, power)
    }

    #[test]
    fn ports_follow_subcircuit_order() {
        let (ports, pins, power) = inverter();
        let line = instance("x1", "inv", &ports, &pins, &power, "in", "out").unwrap();
        assert_eq!(line, "x1 in 0 0 vdd vdd out inv");
    }

    #[test]
    fn unknown_port_fails() {
        let (mut ports, pins, power) = inverter();
        ports.push("B".into());
        assert!(instance("x1", "inv", &ports, &pins, &power, "in", "out").is_err());
        let (ports, mut pins, power) = inverter();
        pins.output = "Z".into();
        assert!(instance("x1", "inv", &ports, &pins, &power, "in", "out").is_err());
    }

    #[test]
    fn project_cells_read() {
        let table = load().unwrap();
        assert!(table.cell["sky130_fd_sc_hd__inv_2"].inverting);
        assert!(!table.cell["sky130_fd_sc_hd__buf_8"].inverting);
    }

    #[test]
    fn missing_and_garbled_cell_files_fail_with_their_name() {
        let error = load_from(Path::new("tests/cases/no-such-cells.toml")).unwrap_err();
        assert!(error.0.contains("no-such-cells.toml"), "{error}");
        let text = crate::files::read(crate::paths::in_root("benches/cells.toml")).unwrap();
        for garbled in [
            text.replacen("inverting = true", "inverting = yes", 1),
            text.replacen("inverting = true", "inverting = true\ndrive = 2", 1),
            text.replacen("output = \"Y\"\n", "", 1),
            text.replacen("[cell.sky130_fd_sc_hd__inv_2]", "[cell.sky130_fd_sc_hd__inv_2", 1),
            text[..text.len() / 2].to_string(),
        ] {
            assert_ne!(garbled, text);
            let error = parse(&garbled, "garbled.toml").unwrap_err();
            assert!(error.0.starts_with("garbled.toml: "), "{error}");
        }
    }
}
