use crate::error::{Error, Result};
use crate::net::design::{AGGRESSOR, Design, Terminal, VICTIM};
use crate::net::line::{Element, RcNet};
use std::collections::BTreeMap;
use super::*;

type CapEntry = (String, Option<String>, f64); // node, coupled node, fF

fn femtofarads(name: &str, farads: f64) -> Result<f64> {
    if !farads.is_finite() || farads < 0.0 {
        crate::fail!("SPEF: capacitor {name} is {farads} F; it must be finite and not negative");
    }
    Ok(farads * 1e15)
}

pub fn write(design: &Design, line: &RcNet) -> Result<String> {
    let victim = design.net(VICTIM)?;
    let aggressor = design.net(AGGRESSOR)?;
    let index: BTreeMap<&str, usize> =
        design.nets.iter().enumerate().map(|(number, net)| (net.name.as_str(), number + 1)).collect();

    // Node names on both lines
    let mut nodes = BTreeMap::new();
    for (net, prefix) in [(victim, 'v'), (aggressor, 'a')] {
        let [receiver] = net.loads.as_slice() else {
            crate::fail!("SPEF: line {} must have exactly one receiver", net.name);
        };
        nodes.insert(format!("{prefix}0"), (net.name.as_str(), net.driver.spef_name(DELIMITER)));
        nodes.insert(format!("{prefix}{}", line.segments), (net.name.as_str(), receiver.spef_name(DELIMITER)));
        for k in 1..line.segments {
            nodes.insert(format!("{prefix}{k}"), (net.name.as_str(), format!("*{}{DELIMITER}{k}", index[net.name.as_str()])));
        }
    }
    let node = |name: &str, element: &str| match nodes.get(name) {
        Some(found) => Ok(found.clone()),
        None => Err(Error(format!("SPEF: element {element} has node {name}, which is not on the coupled line"))),
    };

    // Entries of the two lines
    let mut caps: BTreeMap<&str, Vec<CapEntry>> = BTreeMap::new();
    let mut resistors: BTreeMap<&str, Vec<(String, String, f64)>> = BTreeMap::new();
    for element in &line.elements {
        match element {
            Element::Resistor { name, a, b, ohms } => {
                if !ohms.is_finite() || *ohms < 0.0 {
                    crate::fail!("SPEF: resistor {name} is {ohms} ohm; it must be finite and not negative");
                }
                let ((net_a, a), (net_b, b)) = (node(a, name)?, node(b, name)?);
                if net_a != net_b {
                    crate::fail!("SPEF: resistor {name} joins nets {net_a} and {net_b}");
                }
                resistors.entry(net_a).or_default().push((a, b, *ohms));
            }
            Element::Capacitor { name, a, b, farads } => {
                let value = femtofarads(name, *farads)?;
                if a == "0" || b == "0" {
                    let (net, own) = node(if a == "0" { b } else { a }, name)?;
                    caps.entry(net).or_default().push((own, None, value));
                } else {
                    let ((net_a, a), (net_b, b)) = (node(a, name)?, node(b, name)?);
                    if net_a == net_b {
                        crate::fail!("SPEF: capacitor {name} joins two nodes of net {net_a}");
                    }
                    caps.entry(net_a).or_default().push((a.clone(), Some(b.clone()), value));
                    caps.entry(net_b).or_default().push((b, Some(a), value));
                }
            }
        }
    }

    // HEADER
    let mut text: Vec<String> = vec![
        "*SPEF \"IEEE 1481-1998\"".into(),
        format!("*DESIGN \"{}\"", design.module),
        // Fixed text, because a clock time would make every run's file differ.
        "*DATE \"not recorded\"".into(),
        "*VENDOR \"udcapsurrogate\"".into(),
        "*PROGRAM \"udcap\"".into(),
        format!("*VERSION \"{}\"", env!("CARGO_PKG_VERSION")),
        "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\" \"FULL_CONNECTIVITY\"".into(),
        "*DIVIDER /".into(),
        format!("*DELIMITER {DELIMITER}"),
        "*BUS_DELIMITER [ ]".into(),
        "*T_UNIT 1 PS".into(),
        "*C_UNIT 1 FF".into(),
        "*R_UNIT 1 OHM".into(),
        "*L_UNIT 1 HENRY".into(),
    ];

    // NAME MAP AND PORTS
    text.extend([String::new(), "*NAME_MAP".into()]);
    for net in &design.nets {
        text.push(format!("*{} {}", index[net.name.as_str()], net.name));
    }
    text.extend([String::new(), "*PORTS".into()]);
    for port in &design.ports {
        text.push(format!("{} {}", port.name, port.direction.letter()));
    }

    // NETS
    for net in &design.nets {
        let no_caps = Vec::new();
        let net_caps = caps.get(net.name.as_str()).unwrap_or(&no_caps);
        let total = net_caps.iter().fold(0.0, |total, (_, _, value)| total + value);
        text.extend([String::new(), format!("*D_NET *{} {total:.6e}", index[net.name.as_str()])]);
        text.extend([String::new(), "*CONN".into()]);
        for terminal in net.terminals() {
            match terminal {
                Terminal::Port(port) => {
                    text.push(format!("*P {} {}", port.name, port.direction.letter()));
                }
                Terminal::Pin(pin) => {
                    text.push(format!("*I {}{DELIMITER}{} {} *D {}", pin.instance, pin.pin, pin.direction.letter(), pin.cell));
                }
            }
        }

        if !net_caps.is_empty() {
            text.extend([String::new(), "*CAP".into()]);
            for (number, (own, other, value)) in net_caps.iter().enumerate() {
                let other = other.as_ref().map(|other| format!(" {other}")).unwrap_or_default();
                text.push(format!("{} {own}{other} {value:.6e}", number + 1));
            }
        }

        text.extend([String::new(), "*RES".into()]);
        match resistors.get(net.name.as_str()) {
            Some(line_resistors) => {
                for (number, (a, b, ohms)) in line_resistors.iter().enumerate() {
                    text.push(format!("{} {a} {b} {ohms:.6e}", number + 1));
                }
            }
            None => {
                // A 0 ohm resistor joins the driver to each load, so that OpenSTA annotates the net.
                let driver = net.driver.spef_name(DELIMITER);
                for (number, load) in net.loads.iter().enumerate() {
                    text.push(format!("{} {driver} {} {:.6e}", number + 1, load.spef_name(DELIMITER), 0.0));
                }
            }
        }
        text.push("*END".into());
    }
    Ok(text.join("\n") + "\n")
}
