use super::{EPS0, SolveOptions, System, driven_potential, matrix, sor};
use crate::error::{Error, Result};
use crate::mesh::{Mesh, Owner};
use crate::section::CrossSection;
use crate::stack::Stack;
use crate::worst::greatest;
use nalgebra::DMatrix;
use std::time::Instant;

// quiet, victim, aggressor, quiet
pub const VICTIM: usize = 1;
pub const AGGRESSOR: usize = 2;
pub const LINES: usize = 4;

// udcap refine on sky130A gave 72 orders from 1.47 to 1.79 with median 1.52 (c_self and c_couple,
// six geometries on each of six layers), and this is that median to one decimal.
pub const TABLE_ORDER: f64 = 1.5; // order of the level 0 to 1 step

// Level 0 read high on every term at all 36 geometries of that run, so a rising step is refused.
pub const STEP_SIGN: f64 = -1.0; // sign of the level 0 to 1 step

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PatternValues {
    pub c_self: f64,
    pub c_couple: f64,
    pub c_aggressor_self: f64,
    pub nodes: usize, // both meshes
    pub seconds: f64,
}

// table-level values, F/m
pub fn pattern(stack: &Stack, layer: &str, width_um: f64, space_um: f64) -> Result<PatternValues> {
    let started = Instant::now();
    let section = crate::section::pattern(stack, layer, LINES, width_um, space_um)?;
    let place = format!("{layer} w {width_um} um s {space_um} um");
    let coarse = solve_level(&section, &at_level(0), None).map_err(|error| Error(format!("table level, {place}: {error}")))?;
    let fine = solve_level(&section, &at_level(1), Some(&coarse)).map_err(|error| Error(format!("table level, {place}: {error}")))?;

    let extrapolate = |term: &str, coarse: f64, fine: f64| {
        two_level(coarse, fine, TABLE_ORDER).map_err(|error| Error(format!("table level, {place}, {term}: {error}")))
    };
    Ok(PatternValues {
        c_self: extrapolate("c_self", coarse.c_self, fine.c_self)?,
        c_couple: extrapolate("c_couple", coarse.c_couple, fine.c_couple)?,
        c_aggressor_self: extrapolate("c_aggressor_self", coarse.c_aggressor_self, fine.c_aggressor_self)?,
        nodes: coarse.nodes + fine.nodes,
        seconds: started.elapsed().as_secs_f64(),
    })
}

// EXTRAPOLATION

// two-level Richardson limit
pub fn two_level(coarse: f64, fine: f64, order: f64) -> Result<f64> {
    if !(order.is_finite() && order > 0.0) {
        crate::fail!("order {order} is not a finite positive number");
    }
    if !(coarse.is_finite() && fine.is_finite()) {
        crate::fail!("levels {coarse:e} and {fine:e} are not finite");
    }
    let step = fine - coarse;
    if step.signum() != STEP_SIGN || step == 0.0 {
        crate::fail!("level 0 to 1 step {step:e} does not have the sign of the study ({STEP_SIGN}); no extrapolation");
    }
    Ok(fine + step / (2f64.powf(order) - 1.0))
}

// order from three levels
pub fn observed_order(levels: [f64; 3]) -> Result<f64> {
    if let Some(bad) = levels.iter().find(|value| !value.is_finite()) {
        crate::fail!("level value {bad} is not finite");
    }
    let steps = [levels[1] - levels[0], levels[2] - levels[1]];
    if steps[0] * steps[1] < 0.0 {
        crate::fail!("not monotone: level steps {:e} and {:e}", steps[0], steps[1]);
    }
    let order = (steps[0] / steps[1]).log2();
    if !(order.is_finite() && order > 0.0) {
        crate::fail!("observed order {order} from steps {:e} and {:e} is not a finite positive number", steps[0], steps[1]);
    }
    Ok(order)
}

// returns (limit, order)
pub fn richardson(levels: [f64; 3]) -> Result<(f64, f64)> {
    let order = observed_order(levels)?;
    Ok((levels[2] + (levels[2] - levels[1]) / (2f64.powf(order) - 1.0), order))
}

// LEVEL SOLVE

// both rows at one level
#[derive(Debug, Clone)]
pub struct Level {
    pub level: u32,
    pub nodes: usize,
    pub seconds: f64,
    pub c_self: f64,
    pub c_couple: f64,
    pub c_aggressor_self: f64,
    pub charge_error: f64, // worse of the two rows, F/m
    pub sweeps: [usize; 2],
    mesh: Mesh,
    potentials: [Vec<f64>; 2],
}

pub fn at_level(level: u32) -> SolveOptions {
    SolveOptions { level, ..SolveOptions::default() }
}

/// Both rows run on the calling thread, started from the coarser level when one is given.
pub fn solve_level(section: &CrossSection, options: &SolveOptions, coarser: Option<&Level>) -> Result<Level> {
    let started = Instant::now();
    let level = options.level;
    let system = System::new(section, options)?;
    if section.nets.len() <= AGGRESSOR {
        crate::fail!("the section has {} nets, the pattern needs the aggressor at {AGGRESSOR}", section.nets.len());
    }

    let rows = [VICTIM, AGGRESSOR];
    let mut padded = Vec::with_capacity(2);
    for (slot, row) in rows.into_iter().enumerate() {
        let fixed = driven_potential(&system.mesh.owner, row);
        let start = match coarser {
            Some(coarser) => prolong(&coarser.mesh, &coarser.potentials[slot], &system.mesh, &fixed)?,
            None => fixed,
        };
        padded.push(system.sweeper.padded(&start));
    }
    let [first, second] = &mut padded[..] else { unreachable!() };
    let outcomes = sor::relax_pair(&system.sweeper, &system.links, first, second, system.settings)?;

    let mut raw = DMatrix::zeros(2, 2);
    let mut charge_error: f64 = 0.0;
    let mut relative_error: f64 = 0.0;
    let mut sweeps = [0; 2];
    let mut potentials = [Vec::new(), Vec::new()];
    for (slot, (row, outcome)) in rows.into_iter().zip(outcomes).enumerate() {
        if !outcome.converged {
            crate::fail!(
                "level {level}, row {row} ({}) reached the sweep cap of {} (rho {:.5}); no values",
                system.mesh.nets[row],
                system.settings.sweep_cap,
                outcome.rho
            );
        }
        raw[(0, slot)] = EPS0 * outcome.charges[VICTIM];
        raw[(1, slot)] = EPS0 * outcome.charges[AGGRESSOR];
        let worst = greatest(&format!("level {level} charge errors of row {row}"), outcome.charge_errors.iter().copied())?;
        charge_error = greatest("level charge error", [charge_error, EPS0 * worst])?;
        relative_error = greatest("level relative charge error", [relative_error, worst / outcome.charges[row]])?;
        sweeps[slot] = outcome.sweeps;
        potentials[slot] = outcome.potential;
    }

    if !charge_error.is_finite() {
        crate::fail!("level {level}: charge error estimate {charge_error} is not finite");
    }
    let checked = matrix::check(&raw, relative_error).map_err(|error| Error(format!("level {level}: {error}")))?;
    let c = &checked.symmetric;
    Ok(Level {
        level,
        nodes: system.mesh.nodes(),
        seconds: started.elapsed().as_secs_f64(),
        c_self: c[(0, 0)],
        c_couple: -c[(0, 1)],
        c_aggressor_self: c[(1, 1)],
        charge_error,
        sweeps,
        mesh: system.mesh,
        potentials,
    })
}

// bilinear onto the next level
fn prolong(coarse: &Mesh, potential: &[f64], fine: &Mesh, fixed: &[f64]) -> Result<Vec<f64>> {
    let halves = |coarse: &[f64], fine: &[f64]| {
        fine.len() == 2 * coarse.len() - 1 && coarse.iter().enumerate().all(|(i, &line)| fine[2 * i] == line)
    };
    if !(halves(&coarse.x, &fine.x) && halves(&coarse.z, &fine.z)) || potential.len() != coarse.nodes() {
        crate::fail!("level {} mesh does not halve level {}; no starting guess", fine.level, coarse.level);
    }
    let (coarse_nx, fine_nx) = (coarse.nx(), fine.nx());
    let at = |i: usize, k: usize| potential[k * coarse_nx + i];
    let mut start = Vec::with_capacity(fine.nodes());
    for k in 0..fine.nz() {
        let (k0, k1) = (k / 2, k.div_ceil(2));
        for i in 0..fine_nx {
            let p = k * fine_nx + i;
            if fine.owner[p] != Owner::Free {
                start.push(fixed[p]);
                continue;
            }
            let (i0, i1) = (i / 2, i.div_ceil(2));
            start.push(0.25 * (at(i0, k0) + at(i1, k0) + at(i0, k1) + at(i1, k1)));
        }
    }
    Ok(start)
}

#[cfg(test)]
mod tests {
    use super::*;

    // limit + a h^order
    fn sequence(limit: f64, a: f64, order: f64) -> [f64; 3] {
        [0, 1, 2].map(|level| limit + a * 0.5f64.powi(level).powf(order))
    }

    fn met5_minimum() -> CrossSection {
        let stack = crate::kit::load("sky130A").unwrap();
        let conductor = stack.conductor("met5").unwrap();
        crate::section::pattern(&stack, "met5", 4, conductor.min_width.value, conductor.min_spacing.value).unwrap()
    }

    // EXTRAPOLATION

    #[test]
    fn richardson_recovers_a_known_order_and_limit() {
        for (limit, a, order) in [(2.0e-10, 3.0e-12, 1.5), (7.0e-11, 1.0e-12, 2.0), (1.0, -0.2, 1.0 / 3.0)] {
            let levels = sequence(limit, a, order);
            let (value, observed) = richardson(levels).unwrap();
            assert!((observed - order).abs() < 1e-9, "order {observed} against {order}");
            assert!((value - limit).abs() < 1e-9 * limit.abs(), "limit {value} against {limit}");
        }
    }

    #[test]
    fn two_levels_with_the_right_order_reach_the_limit() {
        let levels = sequence(2.0e-10, 3.0e-12, 1.5);
        let value = two_level(levels[0], levels[1], 1.5).unwrap();
        assert!((value - 2.0e-10).abs() < 1e-12 * 2.0e-10);

        // wrong order, known offset
        let off = two_level(levels[0], levels[1], 2.0).unwrap();
        let expected = levels[1] + (levels[1] - levels[0]) / 3.0;
        assert!((off - expected).abs() < 1e-12 * expected);
    }

    #[test]
    fn a_non_finite_or_non_positive_order_fails() {
        // order 0, then negative
        for levels in [[1.0, 0.9, 0.8], [1.0, 0.9, 0.7]] {
            let error = observed_order(levels).unwrap_err();
            assert!(error.0.contains("not a finite positive number"), "{levels:?}: {error}");
        }
        // infinite, NaN, minus infinity
        for levels in [[1.0, 0.9, 0.9], [1.0, 1.0, 1.0], [1.0, 1.0, 0.9]] {
            let error = observed_order(levels).unwrap_err();
            assert!(error.0.contains("not a finite positive number"), "{levels:?}: {error}");
        }
        for levels in [[f64::NAN, 0.9, 0.85], [1.0, f64::INFINITY, 0.85]] {
            assert!(observed_order(levels).is_err(), "{levels:?}");
            assert!(richardson(levels).is_err(), "{levels:?}");
        }
        for order in [0.0, -1.5, f64::NAN, f64::INFINITY] {
            assert!(two_level(1.0, 0.9, order).is_err(), "order {order}");
        }
        assert!(two_level(f64::NAN, 0.9, 1.5).is_err());
    }

    #[test]
    fn a_level_that_is_not_monotone_fails() {
        for levels in [[1.0, 0.9, 0.95], [0.9, 1.0, 0.95]] {
            let error = richardson(levels).unwrap_err();
            assert!(error.0.contains("not monotone"), "{levels:?}: {error}");
        }
    }

    #[test]
    fn a_step_against_the_study_sign_fails() {
        assert!(two_level(1.00, 0.99, TABLE_ORDER).is_ok());
        for (coarse, fine) in [(0.99, 1.00), (1.0, 1.0)] {
            let error = two_level(coarse, fine, TABLE_ORDER).unwrap_err();
            assert!(error.0.contains("does not have the sign"), "{error}");
        }
    }

    // LEVEL SOLVE

    #[test]
    fn a_coarse_start_changes_no_value_beyond_the_error_estimate() {
        let section = met5_minimum();
        let coarse = solve_level(&section, &at_level(0), None).unwrap();
        let cold = solve_level(&section, &at_level(1), None).unwrap();
        let warm = solve_level(&section, &at_level(1), Some(&coarse)).unwrap();
        let allowed = cold.charge_error + warm.charge_error;
        eprintln!(
            "met5 level 1: sweeps cold {:?}, warm {:?}; c_self {:.6e} / {:.6e}, c_couple {:.6e} / {:.6e} F/m, allowed {allowed:.2e}",
            cold.sweeps, warm.sweeps, cold.c_self, warm.c_self, cold.c_couple, warm.c_couple
        );
        for (cold_value, warm_value) in
            [(cold.c_self, warm.c_self), (cold.c_couple, warm.c_couple), (cold.c_aggressor_self, warm.c_aggressor_self)]
        {
            assert!((cold_value - warm_value).abs() <= allowed, "{cold_value:e} against {warm_value:e}");
        }
        assert!(warm.sweeps.iter().zip(cold.sweeps).all(|(warm, cold)| *warm < cold));
    }

    #[test]
    fn a_start_from_a_mesh_that_is_not_halved_fails() {
        let section = met5_minimum();
        let coarse = solve_level(&section, &at_level(0), None).unwrap();
        let error = solve_level(&section, &at_level(2), Some(&coarse)).unwrap_err();
        assert!(error.0.contains("does not halve"), "{error}");
    }

    #[test]
    fn a_level_at_its_sweep_cap_fails() {
        let options = SolveOptions { sweep_cap: Some(5), ..at_level(0) };
        let error = solve_level(&met5_minimum(), &options, None).unwrap_err();
        assert!(error.0.contains("sweep cap of 5"), "{error}");
    }

    #[test]
    fn victim_and_aggressor_agree() {
        let solved = solve_level(&met5_minimum(), &at_level(0), None).unwrap();
        let mismatch = (solved.c_self - solved.c_aggressor_self).abs();
        assert!(mismatch <= solved.charge_error, "{mismatch:e} against {:e}", solved.charge_error);
    }

    // TABLE LEVEL

    // met5, fastest at level 2
    #[test]
    fn the_table_level_is_within_half_a_percent_of_level_two() {
        let stack = crate::kit::load("sky130A").unwrap();
        let conductor = stack.conductor("met5").unwrap();
        let (width, space) = (conductor.min_width.value, conductor.min_spacing.value);
        let table = pattern(&stack, "met5", width, space).unwrap();
        let section = met5_minimum();
        let mut fine = solve_level(&section, &at_level(0), None).unwrap();
        for level in 1..3 {
            fine = solve_level(&section, &at_level(level), Some(&fine)).unwrap();
        }
        for (term, table_value, level_two) in [
            ("c_self", table.c_self, fine.c_self),
            ("c_couple", table.c_couple, fine.c_couple),
            ("c_aggressor_self", table.c_aggressor_self, fine.c_aggressor_self),
        ] {
            let distance = 100.0 * (table_value - level_two) / level_two;
            eprintln!(
                "met5 w {width} um s {space} um {term}: table level {table_value:.6e}, level 2 {level_two:.6e} F/m, {distance:+.3}%, {:.2} s",
                table.seconds
            );
            assert!(distance.abs() < 0.5, "{term}: {distance}%");
        }
    }

    #[test]
    fn an_unknown_layer_fails() {
        let stack = crate::kit::load("sky130A").unwrap();
        assert!(pattern(&stack, "nolayer", 0.2, 0.2).is_err());
        assert!(pattern(&stack, "met1", 0.0, 0.2).is_err());
    }
}
