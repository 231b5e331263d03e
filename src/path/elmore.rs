use crate::error::{Error, Result};
use crate::net::spef::Net;
use std::collections::BTreeMap;

// The Elmore delay of a SPEF net from its driver pin to one load pin, with every coupling
// capacitor taken to ground (the aggressor held) and the load pins' own capacitance added where
// they sit. The net must be a tree of its resistors.

#[derive(Debug)]
pub struct Wire {
    pub elmore: f64,          // s
    pub resistance: f64,      // ohm, driver to load
    pub capacitance: f64,     // F, the net's capacitors with coupling grounded
    pub pin_capacitance: f64, // F, the pins added
}

pub fn elmore(net: &Net, driver: &str, load: &str, pins: &BTreeMap<String, f64>) -> Result<Wire> {
    let named = |message: String| Error(format!("net {}: {message}", net.name));

    // nodes and neighbours
    let mut neighbours: BTreeMap<&str, Vec<(&str, f64)>> = BTreeMap::new();
    for resistor in &net.resistors {
        if !(resistor.ohms.is_finite() && resistor.ohms >= 0.0) {
            return Err(named(format!("resistor {} to {} of {} ohm", resistor.a, resistor.b, resistor.ohms)));
        }
        neighbours.entry(&resistor.a).or_default().push((&resistor.b, resistor.ohms));
        neighbours.entry(&resistor.b).or_default().push((&resistor.a, resistor.ohms));
    }
    let mut node_capacitance: BTreeMap<&str, f64> = neighbours.keys().map(|node| (*node, 0.0)).collect();
    for cap in &net.caps {
        match node_capacitance.get_mut(cap.node.as_str()) {
            Some(total) => *total += cap.farads,
            None => return Err(named(format!("capacitor at {}, which no resistor reaches", cap.node))),
        }
    }
    let capacitance: f64 = node_capacitance.values().sum();
    let mut pin_capacitance = 0.0;
    for (pin, farads) in pins {
        match node_capacitance.get_mut(pin.as_str()) {
            Some(total) => *total += farads,
            None => return Err(named(format!("pin {pin} is not a node of the net"))),
        }
        pin_capacitance += farads;
    }
    for end in [driver, load] {
        if !neighbours.contains_key(end) {
            return Err(named(format!("{end} is not a node of the net")));
        }
    }

    // tree from the driver, parents before children
    let mut order = vec![driver];
    let mut parent: BTreeMap<&str, (&str, f64)> = BTreeMap::new();
    let mut at = 0;
    while at < order.len() {
        let node = order[at];
        at += 1;
        for &(next, ohms) in &neighbours[node] {
            if parent.get(node).is_some_and(|(from, _)| *from == next) {
                continue;
            }
            if next == driver || parent.contains_key(next) {
                return Err(named(format!("its resistors close a loop at {next}; the Elmore delay needs a tree")));
            }
            parent.insert(next, (node, ohms));
            order.push(next);
        }
    }
    if order.len() != neighbours.len() {
        return Err(named(format!("{} of its nodes are not joined to the driver {driver}", neighbours.len() - order.len())));
    }

    // capacitance below each node, then R times it along the way to the load
    let mut below: BTreeMap<&str, f64> = node_capacitance.clone();
    for node in order.iter().rev() {
        if let Some((up, _)) = parent.get(node) {
            let carried = below[node];
            *below.get_mut(up).unwrap() += carried;
        }
    }
    let (mut elmore, mut resistance) = (0.0, 0.0);
    let mut node = load;
    while let Some((up, ohms)) = parent.get(node) {
        elmore += ohms * below[node];
        resistance += ohms;
        node = up;
    }
    Ok(Wire { elmore, resistance, capacitance, pin_capacitance })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::spef::{Cap, Resistor};

    fn net(resistors: &[(&str, &str, f64)], caps: &[(&str, f64)]) -> Net {
        Net {
            name: "victim".into(),
            line: 1,
            total: caps.iter().map(|(_, farads)| farads).sum(),
            total_rounding: 0.0,
            connections: Vec::new(),
            caps: caps.iter().map(|(node, farads)| Cap { node: node.to_string(), other: None, farads: *farads, rounding: 0.0, line: 1 }).collect(),
            resistors: resistors.iter().map(|(a, b, ohms)| Resistor { a: a.to_string(), b: b.to_string(), ohms: *ohms, line: 1 }).collect(),
        }
    }

    #[test]
    fn a_two_segment_ladder_by_hand() {
        // 100 ohm to n1 (2 fF), 300 ohm to the load (1 fF and a 4 fF pin); the driver holds 5 fF
        let ladder = net(&[("vd:Y", "victim:1", 100.0), ("victim:1", "vr:A", 300.0)], &[("vd:Y", 5e-15), ("victim:1", 2e-15), ("vr:A", 1e-15)]);
        let pins = BTreeMap::from([("vr:A".to_string(), 4e-15)]);
        let wire = elmore(&ladder, "vd:Y", "vr:A", &pins).unwrap();
        let by_hand = 100.0 * (2e-15 + 1e-15 + 4e-15) + 300.0 * (1e-15 + 4e-15);
        assert!((wire.elmore - by_hand).abs() < 1e-24, "{} against {by_hand}", wire.elmore);
        assert_eq!((wire.resistance, wire.capacitance, wire.pin_capacitance), (400.0, 8e-15, 4e-15));
        // the far end of a branch sees only its own side's capacitance past the branch point
        let branched = net(&[("vd:Y", "n1", 100.0), ("n1", "vr:A", 300.0), ("n1", "x:A", 50.0)], &[("vr:A", 1e-15), ("x:A", 3e-15)]);
        let wire = elmore(&branched, "vd:Y", "vr:A", &BTreeMap::new()).unwrap();
        assert!((wire.elmore - (100.0 * 4e-15 + 300.0 * 1e-15)).abs() < 1e-24);
        let other = elmore(&branched, "vd:Y", "x:A", &BTreeMap::new()).unwrap();
        assert!((other.elmore - (100.0 * 4e-15 + 50.0 * 3e-15)).abs() < 1e-24);
    }

    #[test]
    fn a_loop_a_stray_node_or_a_missing_end_fails() {
        let ring = net(&[("a", "b", 1.0), ("b", "c", 1.0), ("c", "a", 1.0)], &[]);
        assert!(elmore(&ring, "a", "c", &BTreeMap::new()).unwrap_err().0.contains("loop"));
        let apart = net(&[("a", "b", 1.0), ("c", "d", 1.0)], &[]);
        assert!(elmore(&apart, "a", "b", &BTreeMap::new()).unwrap_err().0.contains("not joined"));
        let stray = net(&[("a", "b", 1.0)], &[("z", 1e-15)]);
        assert!(elmore(&stray, "a", "b", &BTreeMap::new()).unwrap_err().0.contains("capacitor at z"));
        let line = net(&[("a", "b", 1.0)], &[]);
        assert!(elmore(&line, "a", "q", &BTreeMap::new()).unwrap_err().0.contains("q is not a node"));
        let pins = BTreeMap::from([("q".to_string(), 1e-15)]);
        assert!(elmore(&line, "a", "b", &pins).unwrap_err().0.contains("pin q"));
        let negative = net(&[("a", "b", -1.0)], &[]);
        assert!(elmore(&negative, "a", "b", &BTreeMap::new()).is_err());
    }
}
