use crate::error::{Error, Result};
use crate::kit::text::located;
use crate::net::design::{AGGRESSOR, Design, Terminal, VICTIM};
use crate::net::line::{Element, RcNet};
use super::*;

/// One line's ladder, indexed by node from driver (0) to receiver (segments).
struct Ladder<'a> {
    net: &'a Net,
    resistors: Vec<f64>,
    ground: Vec<f64>,
    coupling: Vec<Option<&'a Cap>>,
}

impl Spef {
    fn fail<T>(&self, line: usize, message: impl std::fmt::Display) -> Result<T> {
        Err(located(&self.file.display().to_string(), line, message))
    }

    fn net(&self, name: &str) -> Result<&Net> {
        match self.nets.iter().find(|net| net.name == name) {
            Some(net) => Ok(net),
            None => Err(Error(format!("{}: no *D_NET for net {name} of the bench", self.file.display()))),
        }
    }

    // node index from 0 (driver) to segments (receiver), if on the ladder
    fn index(&self, net: &Net, ends: &(String, String), segments: usize, node: &str) -> Option<usize> {
        if node == ends.0 {
            return Some(0);
        }
        if node == ends.1 {
            return Some(segments);
        }
        let suffix = node.strip_prefix(net.name.as_str())?.strip_prefix(self.delimiter)?;
        let index: usize = suffix.parse().ok()?;
        (index >= 1 && index < segments && suffix == index.to_string()).then_some(index)
    }

    fn ladder<'a>(&'a self, net: &'a Net, ends: &(String, String), other: &(&Net, (String, String))) -> Result<Ladder<'a>> {
        let segments = net.resistors.len();
        if segments == 0 {
            return self.fail(net.line, format!("net {} has no *RES", net.name));
        }
        let off_ladder = |line, node: &str| {
            self.fail(line, format!("node {node} is not on the ladder of net {} from {} to {}", net.name, ends.0, ends.1))
        };

        // SERIES
        let mut resistors = vec![None; segments];
        for resistor in &net.resistors {
            let a = self.index(net, ends, segments, &resistor.a).map_or_else(|| off_ladder(resistor.line, &resistor.a), Ok)?;
            let b = self.index(net, ends, segments, &resistor.b).map_or_else(|| off_ladder(resistor.line, &resistor.b), Ok)?;
            if a.abs_diff(b) != 1 {
                return self.fail(
                    resistor.line,
                    format!(
                        "resistor from {} to {} skips a node: a gap in the segments of net {}",
                        resistor.a, resistor.b, net.name
                    ),
                );
            }
            let slot = &mut resistors[a.min(b)];
            if slot.is_some() {
                return self.fail(resistor.line, format!("a second resistor between {} and {}", resistor.a, resistor.b));
            }
            *slot = Some(resistor.ohms);
        }
        let resistors: Vec<f64> = resistors.into_iter().flatten().collect();

        // SHUNT AND COUPLING
        let mut ground = vec![None; segments + 1];
        let mut coupling = vec![None; segments + 1];
        for cap in &net.caps {
            let node = self.index(net, ends, segments, &cap.node).map_or_else(|| off_ladder(cap.line, &cap.node), Ok)?;
            let slot = match &cap.other {
                None => &mut ground[node],
                Some(facing) => {
                    let (other_net, other_ends) = other;
                    if self.index(other_net, other_ends, segments, facing) != Some(node) {
                        return self.fail(
                            cap.line,
                            format!(
                                "coupling capacitor from {} to {facing}, which is not the facing node of net {}",
                                cap.node, other_net.name
                            ),
                        );
                    }
                    let slot = &mut coupling[node];
                    if slot.is_some() {
                        return self.fail(cap.line, format!("a second coupling capacitor on {}", cap.node));
                    }
                    *slot = Some(cap);
                    continue;
                }
            };
            if slot.is_some() {
                return self.fail(cap.line, format!("a second ground capacitor on {}", cap.node));
            }
            *slot = Some(cap.farads);
        }
        let Some(ground) = ground.iter().copied().collect::<Option<Vec<f64>>>() else {
            let missing = ground.iter().position(Option::is_none).unwrap_or(0);
            return self.fail(net.line, format!("node {missing} of net {} has no ground capacitor", net.name));
        };
        Ok(Ladder { net, resistors, ground, coupling })
    }

    // total against its caps, to the written digits
    fn check_total(&self, net: &Net) -> Result<()> {
        let sum: f64 = net.caps.iter().map(|cap| cap.farads).sum();
        let rounding: f64 = net.total_rounding + net.caps.iter().map(|cap| cap.rounding).sum::<f64>();
        if (net.total - sum).abs() > rounding + 1e-12 * sum {
            return self.fail(
                net.line,
                format!("*D_NET {} total {:.6e} F differs from the sum of its *CAP entries, {sum:.6e} F", net.name, net.total),
            );
        }
        Ok(())
    }

    // *PORTS and *CONN against the design
    fn check_pins(&self, design: &Design) -> Result<()> {
        for port in &self.ports {
            if !design.ports.iter().any(|known| known.name == port.name && known.direction.letter() == port.direction) {
                return self.fail(port.line, format!("port {} {} is not a port of the bench", port.name, port.direction));
            }
        }
        for known in &design.ports {
            if !self.ports.iter().any(|port| port.name == known.name) {
                return Err(Error(format!("{}: *PORTS lacks port {} of the bench", self.file.display(), known.name)));
            }
        }
        for net in &self.nets {
            let Ok(bench) = design.net(&net.name) else {
                return self.fail(net.line, format!("net {} is not a net of the bench", net.name));
            };
            for connection in &net.connections {
                let terminal = bench.terminals().find(|terminal| terminal.spef_name(self.delimiter) == connection.name);
                let fits = match terminal {
                    Some(Terminal::Port(port)) => connection.port && port.direction.letter() == connection.direction,
                    Some(Terminal::Pin(pin)) => {
                        !connection.port
                            && pin.direction.letter() == connection.direction
                            && connection.cell.as_ref().is_none_or(|cell| *cell == pin.cell)
                    }
                    None => false,
                };
                if !fits {
                    return self.fail(
                        connection.line,
                        format!(
                            "connection {} {} is not a pin of net {} in the bench",
                            connection.name, connection.direction, net.name
                        ),
                    );
                }
            }
            for terminal in bench.terminals() {
                let name = terminal.spef_name(self.delimiter);
                if !net.connections.iter().any(|connection| connection.name == name) {
                    return self.fail(net.line, format!("net {} has no *CONN for {name}", net.name));
                }
            }
        }
        Ok(())
    }
}

/// The RcNet of the victim and aggressor nets, named and ordered as net::line::coupled_line
/// names them. SPEF carries no length, so the caller gives it.
pub fn coupled_line(spef: &Spef, design: &Design, length: f64) -> Result<RcNet> {
    if !(length.is_finite() && length > 0.0) {
        crate::fail!("coupled line from {}: length {length} m must be positive", spef.file.display());
    }
    spef.check_pins(design)?;
    for net in &design.nets {
        let found = spef.net(&net.name)?;
        if net.name != VICTIM && net.name != AGGRESSOR {
            if let Some(cap) = found.caps.first() {
                return spef.fail(cap.line, format!("capacitance on net {}, which the bench holds at none", net.name));
            }
            if found.total != 0.0 {
                return spef.fail(found.line, format!("capacitance on net {}, which the bench holds at none", net.name));
            }
        }
    }

    // LADDERS
    let ends = |name: &str| -> Result<(&Net, (String, String))> {
        let net = design.net(name)?;
        let [receiver] = net.loads.as_slice() else {
            crate::fail!("bench net {name} must have exactly one receiver");
        };
        Ok((spef.net(name)?, (net.driver.spef_name(spef.delimiter), receiver.spef_name(spef.delimiter))))
    };
    let (victim, aggressor) = (ends(VICTIM)?, ends(AGGRESSOR)?);
    let segments = victim.0.resistors.len();
    if aggressor.0.resistors.len() != segments {
        return spef.fail(
            aggressor.0.line,
            format!("net {AGGRESSOR} has {} segments and net {VICTIM} has {segments}", aggressor.0.resistors.len()),
        );
    }
    let lines = [spef.ladder(victim.0, &victim.1, &aggressor)?, spef.ladder(aggressor.0, &aggressor.1, &victim)?];

    // COUPLING IN BOTH NETS
    let mut coupling = Vec::new();
    for node in 0..=segments {
        let pair = (lines[0].coupling[node], lines[1].coupling[node]);
        let farads = match pair {
            (Some(first), Some(second)) => {
                if (first.farads - second.farads).abs() > first.rounding + second.rounding + 1e-12 * first.farads {
                    return spef.fail(
                        second.line,
                        format!(
                            "coupling capacitor at node {node} is {:.6e} F here and {:.6e} F in net {VICTIM} (line {})",
                            second.farads, first.farads, first.line
                        ),
                    );
                }
                first.farads
            }
            (Some(only), None) | (None, Some(only)) => {
                let (listed, missing) = if pair.0.is_some() { (VICTIM, AGGRESSOR) } else { (AGGRESSOR, VICTIM) };
                return spef.fail(
                    only.line,
                    format!(
                        "coupling capacitor {} to {} is listed in net {listed} only, not in net {missing}",
                        only.node,
                        only.other.clone().unwrap_or_default()
                    ),
                );
            }
            (None, None) => return spef.fail(lines[0].net.line, format!("node {node} of the line has no coupling capacitor")),
        };
        coupling.push(farads);
    }

    for net in &spef.nets {
        spef.check_total(net)?;
    }

    // ELEMENTS IN coupled_line ORDER
    let node = |line: &str, index: usize| format!("{line}{index}");
    let mut elements = Vec::new();
    for k in 0..segments {
        for (line, prefix, ladder) in [("v", "rv", &lines[0]), ("a", "ra", &lines[1])] {
            elements.push(Element::Resistor {
                name: format!("{prefix}{k}"),
                a: node(line, k),
                b: node(line, k + 1),
                ohms: ladder.resistors[k],
            });
        }
    }
    for index in 0..=segments {
        for (line, ladder) in [("v", &lines[0]), ("a", &lines[1])] {
            elements.push(Element::Capacitor {
                name: format!("cg{line}{index}"),
                a: node(line, index),
                b: "0".into(),
                farads: ladder.ground[index],
            });
        }
        elements.push(Element::Capacitor {
            name: format!("cc{index}"),
            a: node("v", index),
            b: node("a", index),
            farads: coupling[index],
        });
    }
    Ok(RcNet { segments, length, elements })
}
