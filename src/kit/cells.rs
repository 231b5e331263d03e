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

// tie level of side inputs
#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Tie {
    High,
    Low,
}

impl Tie {
    fn node(self) -> &'static str {
        match self {
            Tie::High => "vdd",
            Tie::Low => "0",
        }
    }
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellPins {
    pub input: String,
    pub output: String,
    pub inverting: bool,
    #[serde(default)]
    pub side: BTreeMap<String, Tie>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellTable {
    pub power: BTreeMap<String, Power>,
    pub cell: BTreeMap<String, CellPins>,
}

pub fn parse(text: &str, source: &str) -> Result<CellTable> {
    let table: CellTable = toml::from_str(text).map_err(|error| Error(format!("{source}: {error}")))?;
    for (kit, power) in &table.power {
        if let Some(pin) = power.vdd.iter().find(|pin| power.ground.contains(pin)) {
            crate::fail!("{source}: power pin {pin} of {kit} is both a supply and a ground pin");
        }
    }
    let power_pins: Vec<&String> = table.power.values().flat_map(|power| power.vdd.iter().chain(&power.ground)).collect();
    for (cell, pins) in &table.cell {
        let mut roles = vec![("input", &pins.input), ("output", &pins.output)];
        roles.extend(pins.side.keys().map(|pin| ("side", pin)));
        for (index, (role, pin)) in roles.iter().enumerate() {
            if let Some((other, _)) = roles[..index].iter().find(|(_, earlier)| earlier == pin) {
                crate::fail!("{source}: cell {cell}: pin {pin} is named as its {other} and as a {role} pin");
            }
            if power_pins.contains(pin) {
                crate::fail!("{source}: cell {cell}: {role} pin {pin} is also a power pin");
            }
        }
    }
    Ok(table)
}

pub fn load_from(path: &Path) -> Result<CellTable> {
    parse(&crate::files::read(path)?, &path.display().to_string())
}

pub fn load() -> Result<CellTable> {
    load_from(&crate::paths::in_root("benches/cells.toml")?)
}

// instance line in port order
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
        } else if let Some(tie) = pins.side.get(port) {
            tie.node()
        } else if power.vdd.contains(port) {
            "vdd"
        } else if power.ground.contains(port) {
            "0"
        } else {
            crate::fail!(
                "cell {cell}: port {port} is neither its input {}, its output {}, a power pin nor a side pin with a level",
                pins.input,
                pins.output
            );
        };
        nodes.push(node);
    }
    for pin in [&pins.input, &pins.output].into_iter().chain(pins.side.keys()) {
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
        let pins = CellPins { input: "A".into(), output: "Y".into(), inverting: true, side: BTreeMap::new() };
        (ports, pins, power())
    }

    fn power() -> Power {
        Power { vdd: vec!["VPWR".into(), "VPB".into()], ground: vec!["VGND".into(), "VNB".into()] }
    }

    fn and_or_invert() -> (Vec<String>, CellPins) {
        let ports = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
        let side = BTreeMap::from([("A2".to_string(), Tie::High), ("B1".to_string(), Tie::Low)]);
        (ports, CellPins { input: "A1".into(), output: "Y".into(), inverting: true, side })
    }

    // PORTS

    #[test]
    fn ports_follow_subcircuit_order() {
        let (ports, pins, power) = inverter();
        let line = instance("x1", "inv", &ports, &pins, &power, "in", "out").unwrap();
        assert_eq!(line, "x1 in 0 0 vdd vdd out inv");
    }

    #[test]
    fn side_pins_tie_to_their_levels() {
        let (ports, pins) = and_or_invert();
        let line = instance("x1", "aoi", &ports, &pins, &power(), "in", "out").unwrap();
        assert_eq!(line, "x1 in vdd 0 0 0 vdd vdd out aoi");
    }

    #[test]
    fn unknown_port_fails() {
        let (mut ports, pins, power) = inverter();
        ports.push("B".into());
        let error = instance("x1", "inv", &ports, &pins, &power, "in", "out").unwrap_err();
        assert!(error.0.contains("port B is neither"), "{error}");
        let (ports, mut pins, power) = inverter();
        pins.output = "Z".into();
        assert!(instance("x1", "inv", &ports, &pins, &power, "in", "out").is_err());
    }

    #[test]
    fn a_side_pin_without_a_level_or_without_a_port_fails() {
        let (ports, mut pins) = and_or_invert();
        pins.side.remove("B1");
        let error = instance("x1", "aoi", &ports, &pins, &power(), "in", "out").unwrap_err();
        assert!(error.0.contains("port B1 is neither"), "{error}");
        let (ports, mut pins) = and_or_invert();
        pins.side.insert("C1".into(), Tie::Low);
        let error = instance("x1", "aoi", &ports, &pins, &power(), "in", "out").unwrap_err();
        assert!(error.0.contains("has no port C1"), "{error}");
    }

    // CELL FILE

    #[test]
    fn project_cells_read() {
        let table = load().unwrap();
        assert!(table.cell["sky130_fd_sc_hd__inv_2"].inverting);
        assert!(!table.cell["sky130_fd_sc_hd__buf_8"].inverting);
        assert!(!table.cell["sky130_fd_sc_hd__clkbuf_4"].inverting);
        let aoi = &table.cell["sky130_fd_sc_hd__a21oi_1"];
        assert!(aoi.inverting);
        assert_eq!(aoi.side, BTreeMap::from([("A2".to_string(), Tie::High), ("B1".to_string(), Tie::Low)]));
    }

    #[test]
    fn missing_and_garbled_cell_files_fail_with_their_name() {
        let error = load_from(Path::new("tests/cases/no-such-cells.toml")).unwrap_err();
        assert!(error.0.contains("no-such-cells.toml"), "{error}");
        let text = crate::files::read(crate::paths::in_root("benches/cells.toml").unwrap()).unwrap();
        for garbled in [
            text.replacen("inverting = true", "inverting = yes", 1),
            text.replacen("inverting = true", "inverting = true\ndrive = 2", 1),
            text.replacen("output = \"Y\"\n", "", 1),
            text.replacen("[cell.sky130_fd_sc_hd__inv_2]", "[cell.sky130_fd_sc_hd__inv_2", 1),
            text.replacen("B1 = \"low\"", "B1 = \"lo\"", 1),
            text.replacen("B1 = \"low\"", "B1 = 0", 1),
            text[..text.len() / 2].to_string(),
        ] {
            assert_ne!(garbled, text);
            let error = parse(&garbled, "garbled.toml").unwrap_err();
            assert!(error.0.starts_with("garbled.toml: "), "{error}");
        }
    }

    #[test]
    fn a_pin_named_twice_fails() {
        let text = crate::files::read(crate::paths::in_root("benches/cells.toml").unwrap()).unwrap();
        assert!(parse(&text, "cells.toml").is_ok());
        for (twice, message) in [
            (text.replacen("B1 = \"low\"", "A1 = \"low\"", 1), "pin A1 is named as its input and as a side pin"),
            (text.replacen("B1 = \"low\"", "Y = \"low\"", 1), "pin Y is named as its output and as a side pin"),
            (text.replacen("B1 = \"low\"", "VGND = \"low\"", 1), "side pin VGND is also a power pin"),
            (text.replacen("ground = [\"VGND\", \"VNB\"]", "ground = [\"VGND\", \"VPB\"]", 1), "VPB of sky130A is both"),
        ] {
            assert_ne!(twice, text);
            let error = parse(&twice, "twice.toml").unwrap_err();
            assert!(error.0.contains(message), "{error}");
        }
    }
}
