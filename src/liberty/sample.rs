use super::boolean::Expr;
use super::model::{Arc, Cell, Conditions, Direction, InternalPower, Leakage, Library, PgPin, Pin, Sense, Table};
use super::sides::{sensitizing_states, when_string};
use std::collections::BTreeMap;

// made-up values of plausible size, none taken from a kit
pub fn table(transitions: &[f64], loads: &[f64], offset: f64, per_second: f64, per_farad: f64) -> Table {
    let values = transitions
        .iter()
        .enumerate()
        .map(|(row, t)| {
            loads
                .iter()
                .enumerate()
                .map(|(column, c)| offset * (1.0 + 1e-3 * (row * 17 + column) as f64) + per_second * t + per_farad * c * (1.0 + t / 2e-9))
                .collect()
        })
        .collect();
    Table { transitions: transitions.to_vec(), loads: loads.to_vec(), values }
}

// 8 transitions by 7 loads, so that a transposed table can't pass
fn axes() -> (Vec<f64>, Vec<f64>) {
    let transitions = vec![8e-12, 21e-12, 50e-12, 0.12e-9, 0.29e-9, 0.52e-9, 0.9e-9, 1.45e-9];
    let loads = vec![0.6e-15, 1.3e-15, 2.9e-15, 6.3e-15, 14.1e-15, 31.7e-15, 70.2e-15];
    (transitions, loads)
}

fn arc(related_pin: &str, sense: Sense, when: Option<String>, speed: f64) -> Arc {
    let (t, c) = axes();
    Arc {
        related_pin: related_pin.to_string(),
        sense,
        when,
        cell_rise: table(&t, &c, 21e-12 * speed, 0.31, 6.1e3 * speed),
        cell_fall: table(&t, &c, 14e-12 * speed, 0.22, 3.9e3 * speed),
        rise_transition: table(&t, &c, 18e-12 * speed, 0.41, 11.3e3 * speed),
        fall_transition: table(&t, &c, 11e-12 * speed, 0.37, 7.2e3 * speed),
    }
}

fn energy(related_pin: &str, when: Option<String>, size: f64) -> InternalPower {
    let (t, c) = axes();
    InternalPower {
        related_pin: related_pin.to_string(),
        when,
        rise_energy: table(&t, &c, 4.1e-15 * size, 2.1e-6, -0.07),
        fall_energy: table(&t, &c, 2.3e-15 * size, 1.3e-6, -0.11),
    }
}

fn pg_pins() -> Vec<PgPin> {
    [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
        .iter()
        .map(|(name, pg_type)| PgPin { name: name.to_string(), pg_type: pg_type.to_string(), voltage_name: name.to_string() })
        .collect()
}

fn input(name: &str, rise: f64, fall: f64) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Input,
        capacitance: Some(rise.max(fall)),
        rise_capacitance: Some(rise),
        fall_capacitance: Some(fall),
        function: None,
        arcs: Vec::new(),
        internal_power: Vec::new(),
    }
}

fn leakage(inputs: &[String], function: &str, base: f64) -> (Vec<Leakage>, f64) {
    let names: Vec<String> = inputs.to_vec();
    let expr = Expr::parse(function).unwrap();
    let states = super::boolean::vectors(&names);
    let leakage: Vec<Leakage> = states
        .iter()
        .enumerate()
        .map(|(index, state)| {
            let high = expr.eval(state).unwrap();
            Leakage { when: when_string(state), watts: base * (1.0 + 0.37 * index as f64) * if high { 1.9 } else { 1.0 } }
        })
        .collect();
    let mean = leakage.iter().map(|entry| entry.watts).sum::<f64>() / leakage.len() as f64;
    (leakage, mean)
}

pub fn inverter() -> Cell {
    let (leakage, cell_leakage) = leakage(&["A".to_string()], "!A", 0.43e-12);
    Cell {
        name: "sky130_fd_sc_hd__inv_2".to_string(),
        area_um2: 3.7536,
        pg_pins: pg_pins(),
        pins: vec![
            input("A", 4.61e-15, 4.27e-15),
            Pin {
                name: "Y".to_string(),
                direction: Direction::Output,
                capacitance: None,
                rise_capacitance: None,
                fall_capacitance: None,
                function: Some("!A".to_string()),
                arcs: vec![arc("A", Sense::NegativeUnate, None, 1.0)],
                internal_power: vec![energy("A", None, 1.0)],
            },
        ],
        leakage,
        cell_leakage,
    }
}

/// a21oi_1 as udcap lib will lay it out: one group per sensitizing state and one without `when`.
pub fn and_or_invert() -> Cell {
    let inputs: Vec<String> = ["A1", "A2", "B1"].iter().map(|name| name.to_string()).collect();
    let function = "!((A1&A2)|B1)";
    let mut arcs = Vec::new();
    let mut internal_power = Vec::new();
    for (place, pin) in inputs.iter().enumerate() {
        let states = sensitizing_states(function, pin, &inputs).unwrap();
        for (index, state) in states.iter().enumerate() {
            let speed = 1.3 + 0.1 * place as f64 + 0.03 * index as f64;
            let when = Some(when_string(state));
            arcs.push(arc(pin, Sense::NegativeUnate, when.clone(), speed));
            internal_power.push(energy(pin, when, speed));
        }
        let slowest = 1.3 + 0.1 * place as f64 + 0.03 * (states.len() - 1) as f64;
        arcs.push(arc(pin, Sense::NegativeUnate, None, slowest));
    }
    let (leakage, cell_leakage) = leakage(&inputs, function, 0.31e-12);
    let mut pins: Vec<Pin> =
        inputs.iter().enumerate().map(|(i, name)| input(name, 2.3e-15 + 0.1e-15 * i as f64, 2.2e-15 + 0.07e-15 * i as f64)).collect();
    pins.push(Pin {
        name: "Y".to_string(),
        direction: Direction::Output,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: Some(function.to_string()),
        arcs,
        internal_power,
    });
    Cell { name: "sky130_fd_sc_hd__a21oi_1".to_string(), area_um2: 5.0048, pg_pins: pg_pins(), pins, leakage, cell_leakage }
}

pub fn library(cells: Vec<Cell>) -> Library {
    let voltage_map: BTreeMap<String, f64> =
        [("VGND", 0.0), ("VNB", 0.0), ("VPB", 1.8), ("VPWR", 1.8)].iter().map(|(name, volts)| (name.to_string(), *volts)).collect();
    Library {
        name: "udcap_bench_sky130A_tt".to_string(),
        corner: "tt".to_string(),
        conditions: Conditions { process: 1.0, voltage: 1.8, temperature: 25.0 },
        command: "udcap lib --kit sky130A --corner tt".to_string(),
        voltage_map,
        cells,
    }
}
