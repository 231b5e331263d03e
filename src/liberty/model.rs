use std::collections::BTreeMap;

// Values are SI throughout (s, F, W, J, V, C degrees); the writer converts to the library's units.

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Conditions {
    pub process: f64, // nom_process, 1 for every corner of the kit's own libraries
    pub voltage: f64,
    pub temperature: f64,
}

/// One lookup table over input transition (index_1, s) and total output capacitance (index_2, F).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>, // values[transition][load]
}

/// A timing group of an output pin. `when` is None for the group that carries the slowest side state.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub sense: Sense,
    pub when: Option<String>, // Liberty boolean of the side inputs, e.g. "A2&!B1"
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// Energy drawn from the supplies per output edge, less leakage and the load's C V^2 (J).
#[derive(Debug, Clone, PartialEq)]
pub struct InternalPower {
    pub related_pin: String,
    pub when: Option<String>,
    pub rise_energy: Table,
    pub fall_energy: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub capacitance: Option<f64>, // inputs: the larger of rise and fall
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub function: Option<String>, // outputs, Liberty syntax, e.g. "!((A1&A2) | B1)"
    pub arcs: Vec<Arc>,
    pub internal_power: Vec<InternalPower>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String, // primary_power, primary_ground, nwell, pwell
    pub voltage_name: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub watts: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area_um2: f64,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub leakage: Vec<Leakage>,
    pub cell_leakage: f64, // mean over the input states
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String, // udcap_bench_sky130A_tt
    pub corner: String,
    pub conditions: Conditions,
    pub command: String, // the command line that wrote it, for the header comment
    pub voltage_map: BTreeMap<String, f64>, // VPWR 1.8, VGND 0 ...
    pub cells: Vec<Cell>,
}
