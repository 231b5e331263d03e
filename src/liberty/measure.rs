use crate::error::Result;
use crate::liberty::decks::{self, CellNetlist, Edge, PointRun, Setup};
use crate::liberty::model::Sense;
use std::collections::BTreeMap;

// ARCS

/// An input-to-output arc with the side inputs held.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcState {
    pub input: String,
    pub side: BTreeMap<String, bool>,
    pub sense: Sense,
    pub leakage: [f64; 2], // W at DC with the input high and with it low, taken off each edge's window
}

/// Figures of one (transition, load) point, SI.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PointFigures {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub rise_energy: f64, // supply energy of the output rise, less leakage and the load's C V^2
    pub fall_energy: f64,
}

impl PointFigures {
    pub fn timing(&self) -> [f64; 4] {
        [self.cell_rise, self.cell_fall, self.rise_transition, self.fall_transition]
    }

    pub fn energy(&self) -> [f64; 2] {
        [self.rise_energy, self.fall_energy]
    }
}

fn first_edge(sense: Sense) -> Edge {
    match sense {
        Sense::PositiveUnate => Edge::Rise,
        Sense::NegativeUnate => Edge::Fall,
    }
}

/// Each point is run as a pilot at a coarse step, which sets the window and step of its timing
/// runs: one per input edge, each from the DC operating point before that edge.
pub fn arc_points(setup: &Setup, cell: &CellNetlist, state: &ArcState, points: &[(f64, f64)], deck: &str) -> Result<Vec<PointFigures>> {
    let first = first_edge(state.sense);
    let title = format!("udcap lib {} {}: {} {} to {}, {} points", setup.corner, cell.name, side_words(&state.side), state.input, cell.output, points.len());
    let text = decks::arc_deck(setup, cell, &state.input, &state.side, first, points, PointRun::FromDc, &title)?;
    let printed = decks::run(setup, deck, &text)?;
    let value = |index: usize, name: &str| decks::value(&printed, deck, &format!("p{index}_{name}"));
    let mut figures = Vec::with_capacity(points.len());
    for (index, &(_, load)) in points.iter().enumerate() {
        for (run, leaves_high) in [("first", first == Edge::Fall), ("second", first == Edge::Rise)] {
            let initial = value(index, &format!("{run}_initial"))?;
            if level(initial, setup.vdd) != Some(leaves_high) {
                crate::fail!(
                    "{deck}: point {index}, {run} edge, starts with the output at {initial} V, not at the rail that a {} arc from {} leaves",
                    sense_word(state.sense),
                    state.input
                );
            }
        }
        let first_delay = value(index, "first_delay")?;
        let second_delay = value(index, "second_delay")?;
        let first_transition = positive(value(index, "first_transition")?, deck, index, "first_transition")?;
        let second_transition = positive(value(index, "second_transition")?, deck, index, "second_transition")?;
        let first_stop = value(index, "first_stop")?;
        let second_stop = value(index, "second_stop")?;
        for stop in [first_stop, second_stop] {
            after_start(stop).map_err(|error| crate::error::Error(format!("{deck}: point {index}: {error}")))?;
        }

        // ngspice counts a source's current from its + node through it, so a supply that delivers reads negative
        let window_energy = |charge: &str, leakage: f64, stop: f64| -> Result<f64> { Ok(-setup.vdd * value(index, charge)? - leakage * (stop - decks::START)) };
        let first_energy = window_energy("first_charge", state.leakage[0], first_stop)?;
        let second_energy = window_energy("second_charge", state.leakage[1], second_stop)?;
        let load_energy = load * setup.vdd * setup.vdd;
        figures.push(match first {
            Edge::Rise => PointFigures {
                cell_rise: first_delay,
                cell_fall: second_delay,
                rise_transition: first_transition,
                fall_transition: second_transition,
                rise_energy: first_energy - load_energy,
                fall_energy: second_energy,
            },
            Edge::Fall => PointFigures {
                cell_rise: second_delay,
                cell_fall: first_delay,
                rise_transition: second_transition,
                fall_transition: first_transition,
                rise_energy: second_energy - load_energy,
                fall_energy: first_energy,
            },
        });
    }
    Ok(figures)
}

/// Delays of one point with each input edge right after the opposite one, (cell_rise, cell_fall).
pub fn switched_delays(setup: &Setup, cell: &CellNetlist, state: &ArcState, points: &[(f64, f64)], deck: &str) -> Result<Vec<(f64, f64)>> {
    let first = first_edge(state.sense);
    let title = format!("udcap lib {} {}: {} {} to {}, {} points, each edge after the opposite one", setup.corner, cell.name, side_words(&state.side), state.input, cell.output, points.len());
    let text = decks::arc_deck(setup, cell, &state.input, &state.side, first, points, PointRun::Switched, &title)?;
    let printed = decks::run(setup, deck, &text)?;
    (0..points.len())
        .map(|index| {
            let after_fall = decks::value(&printed, deck, &format!("p{index}_switched_second_delay"))?;
            let after_rise = decks::value(&printed, deck, &format!("p{index}_switched_first_delay"))?;
            Ok(match first {
                Edge::Rise => (after_rise, after_fall),
                Edge::Fall => (after_fall, after_rise),
            })
        })
        .collect()
}

// a timing run's stop, which the pilot's settle time sets
fn after_start(stop: f64) -> Result<()> {
    if !(decks::START < stop && stop.is_finite()) {
        crate::fail!("a timing run stops at {stop:e} s, not after its input edge at {:e} s", decks::START);
    }
    Ok(())
}

fn sense_word(sense: Sense) -> &'static str {
    match sense {
        Sense::PositiveUnate => "positive-unate",
        Sense::NegativeUnate => "negative-unate",
    }
}

fn positive(value: f64, deck: &str, index: usize, name: &str) -> Result<f64> {
    if !(value > 0.0) {
        crate::fail!("{deck}: p{index}_{name} is {value} s; a transition must be positive");
    }
    Ok(value)
}

pub fn side_words(side: &BTreeMap<String, bool>) -> String {
    if side.is_empty() {
        return "no side inputs,".to_string();
    }
    let levels: Vec<String> = side.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
    format!("{},", levels.join(" "))
}

// PIN CAPACITANCE

/// Charge from the driving source over the swing, for the input ramping up and down: (rise, fall) in F.
pub fn pin_capacitance(setup: &Setup, cell: &CellNetlist, cases: &[(String, BTreeMap<String, bool>)], deck: &str) -> Result<Vec<(f64, f64)>> {
    let title = format!("udcap lib {} {}: input capacitance, {} cases", setup.corner, cell.name, cases.len());
    let text = decks::pin_deck(setup, cell, cases, &title)?;
    let printed = decks::run(setup, deck, &text)?;
    let mut capacitances = Vec::with_capacity(cases.len());
    for index in 0..cases.len() {
        let rise = -decks::value(&printed, deck, &format!("c{index}_rise_charge"))? / setup.vdd;
        let fall = decks::value(&printed, deck, &format!("c{index}_fall_charge"))? / setup.vdd;
        if !(rise > 0.0 && fall > 0.0) {
            crate::fail!("{deck}: case {index} ({}) gives {rise} F rising and {fall} F falling; both must be positive", cases[index].0);
        }
        capacitances.push((rise, fall));
    }
    Ok(capacitances)
}

// INPUT STATES

#[derive(Debug, Clone, PartialEq)]
pub struct StateFigures {
    pub inputs: BTreeMap<String, bool>,
    pub leakage: f64, // W
    pub output: f64,  // V
    pub level: Option<bool>,
}

pub const RAIL_SHARE: f64 = 0.1; // an output within this share of VDD of a rail is at that level

pub fn level(output: f64, vdd: f64) -> Option<bool> {
    if (output - vdd).abs() <= RAIL_SHARE * vdd {
        Some(true)
    } else if output.abs() <= RAIL_SHARE * vdd {
        Some(false)
    } else {
        None
    }
}

/// Every input state, in binary order of the cell's inputs (the first input is the highest bit).
pub fn every_state(inputs: &[String]) -> Vec<BTreeMap<String, bool>> {
    let count = inputs.len();
    (0..1usize << count)
        .map(|code| inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), code >> (count - 1 - bit) & 1 == 1)).collect())
        .collect()
}

/// Leakage (supply current times VDD) and output level at DC, for every input state.
pub fn input_states(setup: &Setup, cell: &CellNetlist, deck: &str) -> Result<Vec<StateFigures>> {
    let states = every_state(&cell.inputs);
    let title = format!("udcap lib {} {}: leakage and levels of {} input states", setup.corner, cell.name, states.len());
    let text = decks::state_deck(setup, cell, &states, &title)?;
    let printed = decks::run(setup, deck, &text)?;
    let mut figures = Vec::with_capacity(states.len());
    for (index, inputs) in states.into_iter().enumerate() {
        let current = decks::value(&printed, deck, &format!("s{index}_current"))?;
        let output = decks::value(&printed, deck, &format!("s{index}_output"))?;
        if !(current > 0.0) {
            crate::fail!("{deck}: state {index} draws {current} A from its supply; leakage must be positive");
        }
        figures.push(StateFigures { inputs, leakage: current * setup.vdd, output, level: level(output, setup.vdd) });
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_stop_before_its_edge_fails() {
        assert!(after_start(5e-9).is_ok());
        assert!(after_start(decks::START * 1.001).is_ok());
        assert!(after_start(decks::START).is_err());
        assert!(after_start(-5.97e-8).is_err());
        assert!(after_start(f64::NAN).is_err());
        assert!(after_start(f64::INFINITY).is_err());
    }
    use std::path::PathBuf;

    // a Setup with no device models, for the resistor cells of tests/cases/liberty
    fn resistor_setup(name: &str) -> Setup {
        let runs = std::env::temp_dir().join(format!("udcap-measure-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&runs);
        Setup {
            kit: "sky130A".into(),
            corner: "tt".into(),
            models: String::new(),
            spiceinit: "set num_threads=1\n".into(),
            vdd: 1.8,
            temperature: 25.0,
            netlists: crate::paths::in_root("tests/cases/liberty").unwrap(),
            runs,
            power: crate::kit::cells::Power { vdd: vec!["VPWR".into(), "VPB".into()], ground: vec!["VGND".into(), "VNB".into()] },
            steps_per_slew: 20.0,
        }
    }

    fn rising(sense: Sense) -> ArcState {
        ArcState { input: "A".into(), side: BTreeMap::new(), sense, leakage: [0.0, 0.0] }
    }

    // RC step response to a 0-100 % ramp of length ramp, as a share of the swing
    fn ramp_response(time: f64, ramp: f64, tau: f64) -> f64 {
        if time <= 0.0 {
            0.0
        } else if time <= ramp {
            (time - tau * (1.0 - (-time / tau).exp())) / ramp
        } else {
            1.0 - tau / ramp * (-time / tau).exp() * ((ramp / tau).exp() - 1.0)
        }
    }

    fn crossing(share: f64, ramp: f64, tau: f64) -> f64 {
        let (mut low, mut high) = (0.0, ramp + 50.0 * tau);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if ramp_response(middle, ramp, tau) < share { low = middle } else { high = middle }
        }
        0.5 * (low + high)
    }

    #[test]
    fn an_rc_load_gives_the_closed_form_delay_slew_and_energy() {
        let setup = resistor_setup("rc");
        let cell = setup.cell("rc_cell", "X").unwrap();
        let (transition, load) = (60e-12, 100e-15);
        let figures = arc_points(&setup, &cell, &rising(Sense::PositiveUnate), &[(transition, load)], "rc").unwrap();
        let ramp = transition / 0.6;
        let tau = 1e3 * load;
        let delay = crossing(0.5, ramp, tau) - 0.5 * ramp;
        let slew = crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau);
        let point = figures[0];
        for (name, measured, expected) in [
            ("cell_rise", point.cell_rise, delay),
            ("cell_fall", point.cell_fall, delay),
            ("rise_transition", point.rise_transition, slew),
            ("fall_transition", point.fall_transition, slew),
        ] {
            assert!((measured / expected - 1.0).abs() < 2e-3, "{name}: {measured} against {expected}");
        }

        // the resistor draws nothing from the supply, so only the load's C V^2 is taken off the rise
        let load_energy = load * 1.8 * 1.8;
        assert!((point.rise_energy / -load_energy - 1.0).abs() < 1e-3, "{}", point.rise_energy);
        assert!(point.fall_energy.abs() < 1e-3 * load_energy, "{}", point.fall_energy);
        let _ = std::fs::remove_dir_all(&setup.runs);
    }

    #[test]
    fn a_swapped_sense_fails() {
        let setup = resistor_setup("sense");
        let cell = setup.cell("rc_cell", "X").unwrap();
        let error = arc_points(&setup, &cell, &rising(Sense::NegativeUnate), &[(60e-12, 100e-15)], "sense").unwrap_err();
        // the pilot's settle search, which starts after the second input edge, finds no crossing
        assert!(error.0.ends_with("sense.sp: measure p0_pilot_second_end failed"), "{error}");
        let _ = std::fs::remove_dir_all(&setup.runs);
    }

    #[test]
    fn an_output_that_never_crosses_half_fails_naming_the_deck() {
        let setup = resistor_setup("divider");
        let cell = setup.cell("divider_cell", "X").unwrap();
        let error = arc_points(&setup, &cell, &rising(Sense::PositiveUnate), &[(60e-12, 10e-15)], "divider").unwrap_err();
        let deck: PathBuf = setup.runs.join("w0/divider.sp");
        assert_eq!(error.0, format!("{}: measure p0_pilot_first_slew failed", deck.display()));
        let _ = std::fs::remove_dir_all(&setup.runs);
    }

    #[test]
    fn a_slew_without_its_80_percent_point_fails() {
        let setup = resistor_setup("short");
        let cell = setup.cell("short_cell", "X").unwrap();
        let error = arc_points(&setup, &cell, &rising(Sense::PositiveUnate), &[(60e-12, 10e-15)], "short").unwrap_err();
        assert!(error.0.ends_with("short.sp: measure p0_pilot_first_slew failed"), "{error}");
        let _ = std::fs::remove_dir_all(&setup.runs);
    }

    #[test]
    fn a_missing_netlist_names_the_extract_command() {
        let setup = resistor_setup("missing");
        let error = setup.cell("sky130_fd_sc_hd__nokit_1", "Y").unwrap_err();
        assert!(error.0.ends_with("sky130_fd_sc_hd__nokit_1.spice is missing; write it with `signoff extract signoff/sky130A.toml sky130_fd_sc_hd__nokit_1` from the project root"), "{error}");
    }

    #[test]
    fn levels_hold_within_a_tenth_of_the_rails() {
        let vdd = 1.8;
        assert_eq!(level(1.8, vdd), Some(true));
        assert_eq!(level(1.63, vdd), Some(true));
        assert_eq!(level(1.61, vdd), None);
        assert_eq!(level(0.17, vdd), Some(false));
        assert_eq!(level(0.19, vdd), None);
        assert_eq!(level(-0.01, vdd), Some(false));
        assert_eq!(level(0.9, vdd), None);
    }

    #[test]
    fn states_count_up_from_the_first_input() {
        let inputs = vec!["A1".to_string(), "A2".to_string(), "B1".to_string()];
        let states = every_state(&inputs);
        assert_eq!(states.len(), 8);
        assert_eq!(states[1], BTreeMap::from([("A1".into(), false), ("A2".into(), false), ("B1".into(), true)]));
        assert_eq!(states[4], BTreeMap::from([("A1".into(), true), ("A2".into(), false), ("B1".into(), false)]));
        assert_eq!(every_state(&[]).len(), 1);
    }
}
