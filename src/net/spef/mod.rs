mod ladder;
mod read;
mod write;

pub use ladder::coupled_line;
pub use read::{parse, read};
pub use write::write;

use std::path::PathBuf;

const DELIMITER: char = ':';

/// A header unit: the number and the power of ten of its word (FF is -15).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Unit {
    pub number: f64,
    pub exponent: i32,
}

impl Unit {
    // Divide by an exact power of ten rather than multiply by an inexact one, so that 1 FF
    // values come back to the same digits the deck writes.
    pub fn si(self, value: f64) -> f64 {
        let scaled = value * self.number;
        if self.exponent < 0 { scaled / 10f64.powi(-self.exponent) } else { scaled * 10f64.powi(self.exponent) }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time: Unit,
    pub capacitance: Unit,
    pub resistance: Unit,
    pub inductance: Unit,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: char, // I, O or B
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Connection {
    pub port: bool, // *P, else *I
    pub name: String,
    pub direction: char,
    pub cell: Option<String>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cap {
    pub node: String,
    pub other: Option<String>, // coupling
    pub farads: f64,
    pub rounding: f64, // half a unit in the last written digit, F
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub a: String,
    pub b: String,
    pub ohms: f64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub line: usize,
    pub total: f64,
    pub total_rounding: f64,
    pub connections: Vec<Connection>,
    pub caps: Vec<Cap>,
    pub resistors: Vec<Resistor>,
}

impl Net {
    fn names(&self, node: &str, delimiter: char) -> bool {
        self.connections.iter().any(|connection| connection.name == node) || internal(&self.name, node, delimiter)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spef {
    pub file: PathBuf,
    pub design: String,
    pub divider: char,
    pub delimiter: char,
    pub units: Units,
    pub ports: Vec<Port>,
    pub nets: Vec<Net>,
}

// NET:k
fn internal(net: &str, node: &str, delimiter: char) -> bool {
    node.strip_prefix(net).and_then(|rest| rest.strip_prefix(delimiter)).is_some_and(|suffix| !suffix.is_empty())
}

#[cfg(test)]
mod tests;
