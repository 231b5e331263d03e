use crate::spice::edge::Edge;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    Low,
    High,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Aggressor {
    Quiet,
    Same,
    Opposite,
}

// input edge for an output edge
pub fn input_edge(output: Edge, inverting: bool) -> Edge {
    if inverting { output.opposite() } else { output }
}

// input level for an output level
pub fn input_level(output: Level, inverting: bool) -> Level {
    match (output, inverting) {
        (Level::Low, false) | (Level::High, true) => Level::Low,
        _ => Level::High,
    }
}

// aggressor edge against the quiet level
pub fn glitch_aggressor_output(victim_quiet: Level) -> Edge {
    match victim_quiet {
        Level::Low => Edge::Rise,
        Level::High => Edge::Fall,
    }
}

pub fn delay_aggressor_output(victim_output: Edge, aggressor: Aggressor) -> Option<Edge> {
    match aggressor {
        Aggressor::Quiet => None,
        Aggressor::Same => Some(victim_output),
        Aggressor::Opposite => Some(victim_output.opposite()),
    }
}

/// The aggressor driver's input edge for a wanted aggressor output edge.
pub fn aggressor_input(output: Edge, inverting: bool) -> Edge {
    input_edge(output, inverting)
}

/// A ramp source's PWL points, in terms of the deck parameter vdd.
pub fn ramp(edge: Edge, start: f64, ramp: f64) -> String {
    let (from, to) = match edge {
        Edge::Rise => ("0", "{vdd}"),
        Edge::Fall => ("{vdd}", "0"),
    };
    format!("pwl(0 {from} {start:e} {from} {:e} {to})", start + ramp)
}

pub fn dc(level: Level) -> &'static str {
    match level {
        Level::Low => "0",
        Level::High => "{vdd}",
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inverter_input_moves_against_output() {
        assert_eq!(input_edge(Edge::Rise, true), Edge::Fall);
        assert_eq!(input_edge(Edge::Rise, false), Edge::Rise);
        assert_eq!(input_level(Level::Low, true), Level::High);
        assert_eq!(input_level(Level::Low, false), Level::Low);
    }

    #[test]
    fn glitch_pushes_away_from_quiet_level() {
        assert_eq!(glitch_aggressor_output(Level::Low), Edge::Rise);
        assert_eq!(glitch_aggressor_output(Level::High), Edge::Fall);
        // a buffer aggressor rises with its input, an inverter against it
        assert_eq!(aggressor_input(Edge::Rise, false), Edge::Rise);
        assert_eq!(aggressor_input(Edge::Rise, true), Edge::Fall);
    }

    #[test]
    fn delay_senses() {
        assert_eq!(delay_aggressor_output(Edge::Rise, Aggressor::Same), Some(Edge::Rise));
        assert_eq!(delay_aggressor_output(Edge::Rise, Aggressor::Opposite), Some(Edge::Fall));
        assert_eq!(delay_aggressor_output(Edge::Fall, Aggressor::Quiet), None);
    }

    #[test]
    fn ramp_runs_between_rails() {
        assert_eq!(ramp(Edge::Rise, 1e-10, 5e-11), "pwl(0 0 1e-10 0 1.5e-10 {vdd})");
        assert_eq!(ramp(Edge::Fall, 1e-10, 5e-11), "pwl(0 {vdd} 1e-10 {vdd} 1.5e-10 0)");
    }
}
