use crate::error::Result;
use crate::solve::SolveOptions;

/// Terms of the four-line pattern (quiet, victim, aggressor, quiet), F/m.
#[derive(Debug, Clone, PartialEq)]
pub struct PatternValues {
    pub c_self: f64,
    pub c_couple: f64,
    pub c_aggressor_self: f64,
    pub nodes: usize,
    pub seconds: f64,
}

/// The four-line pattern solved at the table level. This stand-in solves at level 0.
pub fn pattern(stack: &crate::stack::Stack, layer: &str, width_um: f64, space_um: f64) -> Result<PatternValues> {
    let section = crate::section::pattern(stack, layer, 4, width_um, space_um)?;
    let (matrix, stats) = crate::solve::matrix(&section, &SolveOptions::default())?;
    let c = &matrix.farads_per_metre;
    Ok(PatternValues { c_self: c[(1, 1)], c_couple: -c[(1, 2)], c_aggressor_self: c[(2, 2)], nodes: stats.nodes, seconds: stats.seconds })
}
