use crate::error::Result;

/// Per-metre values of the victim and aggressor, each line alike: series resistance (ohm/m),
/// capacitance to ground and to the quiet neighbour (F/m), coupling to the other line (F/m).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PerMetre {
    pub resistance: f64,
    pub ground: f64,
    pub coupling: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    Resistor { name: String, a: String, b: String, ohms: f64 },
    Capacitor { name: String, a: String, b: String, farads: f64 },
}

/// Victim nodes v0..vS, aggressor nodes a0..aS; 0 is ground.
#[derive(Debug, Clone, PartialEq)]
pub struct RcNet {
    pub segments: usize,
    pub length: f64,
    pub elements: Vec<Element>,
}

impl RcNet {
    pub fn victim_node(&self, index: usize) -> String {
        format!("v{index}")
    }

    pub fn aggressor_node(&self, index: usize) -> String {
        format!("a{index}")
    }

    pub fn total_farads(&self, between: impl Fn(&str, &str) -> bool) -> f64 {
        self.elements
            .iter()
            .filter_map(|element| match element {
                Element::Capacitor { a, b, farads, .. } if between(a, b) => Some(*farads),
                _ => None,
            })
            .sum()
    }
}

/// Pi sections: series R, half of each segment's ground and coupling capacitance at either end.
pub fn coupled_line(per_metre: PerMetre, length: f64, segments: usize) -> Result<RcNet> {
    if segments == 0 {
        crate::fail!("a coupled line needs at least one segment");
    }
    for (name, value) in [("resistance", per_metre.resistance), ("ground", per_metre.ground), ("coupling", per_metre.coupling)] {
        if !(value.is_finite() && value > 0.0) {
            crate::fail!("coupled line: {name} per metre is {value}; it must be positive");
        }
    }
    if !(length.is_finite() && length > 0.0) {
        crate::fail!("coupled line: length {length} m must be positive");
    }

    let piece = length / segments as f64;
    let resistance = per_metre.resistance * piece;
    let mut elements = Vec::new();

    // SERIES
    for k in 0..segments {
        for (line, prefix) in [("v", "rv"), ("a", "ra")] {
            elements.push(Element::Resistor {
                name: format!("{prefix}{k}"),
                a: format!("{line}{k}"),
                b: format!("{line}{}", k + 1),
                ohms: resistance,
            });
        }
    }

    // SHUNT AND COUPLING
    for node in 0..=segments {
        let share = if node == 0 || node == segments { 0.5 } else { 1.0 };
        for line in ["v", "a"] {
            elements.push(Element::Capacitor {
                name: format!("cg{line}{node}"),
                a: format!("{line}{node}"),
                b: "0".into(),
                farads: per_metre.ground * piece * share,
            });
        }
        elements.push(Element::Capacitor {
            name: format!("cc{node}"),
            a: format!("v{node}"),
            b: format!("a{node}"),
            farads: per_metre.coupling * piece * share,
        });
    }

    Ok(RcNet { segments, length, elements })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LINE: PerMetre = PerMetre { resistance: 9.0e5, ground: 1.3e-10, coupling: 7.0e-11 };

    #[test]
    fn totals_match_per_metre_values() {
        let net = coupled_line(LINE, 500e-6, 20).unwrap();
        let coupling = net.total_farads(|a, b| a.starts_with('v') && b.starts_with('a'));
        let victim_ground = net.total_farads(|a, b| a.starts_with('v') && b == "0");
        assert!((coupling / (LINE.coupling * 500e-6) - 1.0).abs() < 1e-12);
        assert!((victim_ground / (LINE.ground * 500e-6) - 1.0).abs() < 1e-12);
        let resistance: f64 = net
            .elements
            .iter()
            .filter_map(|e| match e {
                Element::Resistor { name, ohms, .. } if name.starts_with("rv") => Some(*ohms),
                _ => None,
            })
            .sum();
        assert!((resistance / (LINE.resistance * 500e-6) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn coupling_joins_victim_and_aggressor() {
        let net = coupled_line(LINE, 100e-6, 4).unwrap();
        let couplers: Vec<_> = net
            .elements
            .iter()
            .filter_map(|e| match e {
                Element::Capacitor { name, a, b, .. } if name.starts_with("cc") => Some((a.clone(), b.clone())),
                _ => None,
            })
            .collect();
        assert_eq!(couplers.len(), 5);
        assert!(couplers.iter().all(|(a, b)| a.starts_with('v') && b.starts_with('a')));
    }

    #[test]
    fn bad_values_fail() {
        assert!(coupled_line(LINE, 500e-6, 0).is_err());
        assert!(coupled_line(PerMetre { coupling: -1.0, ..LINE }, 500e-6, 20).is_err());
        assert!(coupled_line(PerMetre { resistance: f64::NAN, ..LINE }, 500e-6, 20).is_err());
        assert!(coupled_line(LINE, 0.0, 20).is_err());
    }
}
