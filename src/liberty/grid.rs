use super::model::{Arc, Sense, Table};
use crate::error::Result;
use std::collections::{BTreeSet, HashMap};

pub const INITIAL_POINTS: usize = 7;

// miss bound on a midpoint: half of signoff's max(5 %, 2 ps)
const RELATIVE: f64 = 0.05 / 2.0;
const ABSOLUTE: f64 = 2e-12 / 2.0;

pub const FIGURES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// The four figures of one simulated point, in FIGURES order.
pub type Figures = [f64; 4];

/// Simulates a batch of (input transition, load) points at once.
pub type Measure<'a> = dyn FnMut(&[(f64, f64)]) -> Result<Vec<Figures>> + 'a;

/// The span of a kit's own index_1 (input transition, s) and index_2 (load, F).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct IndexRange {
    pub transition_min: f64,
    pub transition_max: f64,
    pub load_min: f64,
    pub load_max: f64,
}

/// A refined grid with the four figures (in FIGURES order) at every node, figures[transition][load].
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
    pub figures: Vec<Vec<Figures>>,
    pub rounds: usize,    // measure calls
    pub simulated: usize, // points measured in all
}

impl Grid {
    pub fn table(&self, figure: usize) -> Table {
        Table {
            transitions: self.transitions.clone(),
            loads: self.loads.clone(),
            values: self.figures.iter().map(|row| row.iter().map(|node| node[figure]).collect()).collect(),
        }
    }

    pub fn arc(&self, related_pin: &str, sense: Sense, when: Option<String>) -> Arc {
        Arc {
            related_pin: related_pin.to_string(),
            sense,
            when,
            cell_rise: self.table(0),
            cell_fall: self.table(1),
            rise_transition: self.table(2),
            fall_transition: self.table(3),
        }
    }
}

// INITIAL AXES

const RANGE_ROUNDING: f64 = 1e-9; // relative, for axis ends that equal the kit's

/// Every index point lies within the kit's index range of the cell.
pub fn check_inside(arc: &str, transitions: &[f64], loads: &[f64], range: &IndexRange) -> Result<()> {
    for (axis, points, low, high) in [("transition", transitions, range.transition_min, range.transition_max), ("load", loads, range.load_min, range.load_max)] {
        for point in points {
            if !(*point >= low * (1.0 - RANGE_ROUNDING) && *point <= high * (1.0 + RANGE_ROUNDING)) {
                crate::fail!("arc {arc}: {axis} {point:e} lies outside the kit's index range {low:e} to {high:e}");
            }
        }
    }
    Ok(())
}

/// INITIAL_POINTS geometrically spaced points a side, from the range's minimum to its maximum.
pub fn initial_axes(range: &IndexRange) -> Result<(Vec<f64>, Vec<f64>)> {
    Ok((geometric("transition", range.transition_min, range.transition_max)?, geometric("load", range.load_min, range.load_max)?))
}

fn geometric(axis: &str, low: f64, high: f64) -> Result<Vec<f64>> {
    if !(low.is_finite() && high.is_finite() && low > 0.0 && high > low) {
        crate::fail!("{axis} range {low:e} to {high:e} can't be spaced geometrically; it must be positive and rising");
    }
    let ratio = (high / low).powf(1.0 / (INITIAL_POINTS - 1) as f64);
    let mut points: Vec<f64> = (0..INITIAL_POINTS).map(|step| low * ratio.powi(step as i32)).collect();
    points[INITIAL_POINTS - 1] = high;
    Ok(points)
}

// INTERPOLATION

/// Bilinear as OpenSTA's two-axis tables: the interval is the nearest one, and the fraction may run
/// past 0 or 1, so a point outside the axes is extrapolated from the end interval. An axis of one
/// point holds the table constant along it.
pub fn interpolate(table: &Table, transition: f64, load: f64) -> Result<f64> {
    let rows = table.transitions.len();
    let columns = table.loads.len();
    if rows == 0 || columns == 0 || table.values.len() != rows || table.values.iter().any(|row| row.len() != columns) {
        crate::fail!("can't interpolate a table of {} rows for {rows} transitions and {columns} loads", table.values.len());
    }
    let (low_row, high_row, x) = interval(&table.transitions, transition);
    let (low_column, high_column, y) = interval(&table.loads, load);
    let values = &table.values;
    Ok((1.0 - x) * (1.0 - y) * values[low_row][low_column]
        + x * (1.0 - y) * values[high_row][low_column]
        + (1.0 - x) * y * values[low_row][high_column]
        + x * y * values[high_row][high_column])
}

fn interval(axis: &[f64], at: f64) -> (usize, usize, f64) {
    if axis.len() == 1 {
        return (0, 0, 0.0);
    }
    let last = axis.len() - 2;
    let index = axis[1..=last].iter().take_while(|point| at >= **point).count();
    (index, index + 1, (at - axis[index]) / (axis[index + 1] - axis[index]))
}

fn misses(simulated: f64, interpolated: f64) -> bool {
    (simulated - interpolated).abs() > (RELATIVE * simulated.abs()).max(ABSOLUTE)
}

// REFINEMENT

struct Probe {
    transition: f64,
    load: f64,
    splits_transition: bool,
    splits_load: bool,
    cell: (usize, usize),
}

/// Measures the nodes of the axes, then every cell's centre and edge midpoints, and adds a grid line
/// through each midpoint that misses bilinear interpolation of the nodes by more than half of
/// max(5 %, 2 ps). Rounds repeat until no midpoint misses. An axis that would pass `cap` points fails.
pub fn refine(arc: &str, transitions: &[f64], loads: &[f64], measure: &mut Measure, cap: usize) -> Result<Grid> {
    axis_check(arc, "transition", transitions, cap)?;
    axis_check(arc, "load", loads, cap)?;
    let mut transitions = transitions.to_vec();
    let mut loads = loads.to_vec();
    let mut known: HashMap<(u64, u64), Figures> = HashMap::new();
    let mut rounds = 0;

    loop {
        // nodes
        let nodes: Vec<(f64, f64)> = transitions.iter().flat_map(|t| loads.iter().map(move |c| (*t, *c))).collect();
        batch(arc, &nodes, &mut known, measure, &mut rounds)?;
        let figures = transitions.iter().map(|t| loads.iter().map(|c| known[&key(*t, *c)]).collect()).collect();
        let mut grid = Grid { transitions: transitions.clone(), loads: loads.clone(), figures, rounds, simulated: known.len() };
        let tables: Vec<Table> = (0..4).map(|figure| grid.table(figure)).collect();

        // midpoints
        let probes = midpoints(&transitions, &loads);
        let points: Vec<(f64, f64)> = probes.iter().map(|probe| (probe.transition, probe.load)).collect();
        batch(arc, &points, &mut known, measure, &mut rounds)?;

        let mut new_transitions = BTreeSet::new();
        let mut new_loads = BTreeSet::new();
        let mut centre_misses = Vec::new();
        for probe in &probes {
            let simulated = known[&key(probe.transition, probe.load)];
            let mut missed = false;
            for (figure, table) in tables.iter().enumerate() {
                missed |= misses(simulated[figure], interpolate(table, probe.transition, probe.load)?);
            }
            if !missed {
                continue;
            }
            match (probe.splits_transition, probe.splits_load) {
                (true, true) => centre_misses.push(probe),
                (true, false) => {
                    new_transitions.insert(probe.transition.to_bits());
                }
                (false, true) => {
                    new_loads.insert(probe.load.to_bits());
                }
                (false, false) => unreachable!(),
            }
        }

        // a centre miss splits its cell both ways unless an edge of that cell already splits it
        for probe in centre_misses {
            let (row, column) = probe.cell;
            let middle_transition = (transitions[row] + transitions[row + 1]) / 2.0;
            let middle_load = (loads[column] + loads[column + 1]) / 2.0;
            if !new_transitions.contains(&middle_transition.to_bits()) && !new_loads.contains(&middle_load.to_bits()) {
                new_transitions.insert(middle_transition.to_bits());
                new_loads.insert(middle_load.to_bits());
            }
        }

        if new_transitions.is_empty() && new_loads.is_empty() {
            grid.rounds = rounds;
            grid.simulated = known.len();
            return Ok(grid);
        }

        transitions.extend(new_transitions.iter().map(|bits| f64::from_bits(*bits)));
        loads.extend(new_loads.iter().map(|bits| f64::from_bits(*bits)));
        transitions.sort_by(f64::total_cmp);
        loads.sort_by(f64::total_cmp);
        if transitions.len() > cap || loads.len() > cap {
            crate::fail!(
                "arc {arc}: the grid needs {} transitions by {} loads to hold every midpoint within half of max(5 %, 2 ps), past the cap of {cap} a side",
                transitions.len(),
                loads.len()
            );
        }
    }
}

fn axis_check(arc: &str, axis: &str, points: &[f64], cap: usize) -> Result<()> {
    if points.len() < 2 {
        crate::fail!("arc {arc}: the {axis} axis needs at least 2 points, it has {}", points.len());
    }
    if points.len() > cap {
        crate::fail!("arc {arc}: the {axis} axis starts with {} points, past the cap of {cap}", points.len());
    }
    if points.iter().any(|point| !point.is_finite() || *point < 0.0) {
        crate::fail!("arc {arc}: the {axis} axis holds a negative or non-finite point: {points:?}");
    }
    if points.windows(2).any(|pair| pair[1] <= pair[0]) {
        crate::fail!("arc {arc}: the {axis} axis does not rise: {points:?}");
    }
    Ok(())
}

fn key(transition: f64, load: f64) -> (u64, u64) {
    (transition.to_bits(), load.to_bits())
}

// centres and edge midpoints, each shared edge once
fn midpoints(transitions: &[f64], loads: &[f64]) -> Vec<Probe> {
    let mut probes = Vec::new();
    for row in 0..transitions.len() - 1 {
        let middle_transition = (transitions[row] + transitions[row + 1]) / 2.0;
        for column in 0..loads.len() - 1 {
            let middle_load = (loads[column] + loads[column + 1]) / 2.0;
            let cell = (row, column);
            probes.push(Probe { transition: middle_transition, load: middle_load, splits_transition: true, splits_load: true, cell });
            probes.push(Probe { transition: middle_transition, load: loads[column], splits_transition: true, splits_load: false, cell });
            probes.push(Probe { transition: transitions[row], load: middle_load, splits_transition: false, splits_load: true, cell });
            if column == loads.len() - 2 {
                probes.push(Probe {
                    transition: middle_transition,
                    load: loads[column + 1],
                    splits_transition: true,
                    splits_load: false,
                    cell,
                });
            }
            if row == transitions.len() - 2 {
                probes.push(Probe {
                    transition: transitions[row + 1],
                    load: middle_load,
                    splits_transition: false,
                    splits_load: true,
                    cell,
                });
            }
        }
    }
    probes
}

// one measure call for every point not yet known
fn batch(
    arc: &str,
    points: &[(f64, f64)],
    known: &mut HashMap<(u64, u64), Figures>,
    measure: &mut Measure,
    rounds: &mut usize,
) -> Result<()> {
    let wanted: Vec<(f64, f64)> = points.iter().copied().filter(|(t, c)| !known.contains_key(&key(*t, *c))).collect();
    if wanted.is_empty() {
        return Ok(());
    }
    *rounds += 1;
    let results = measure(&wanted)?;
    if results.len() != wanted.len() {
        crate::fail!("arc {arc}: {} points were simulated, {} results came back", wanted.len(), results.len());
    }
    for ((transition, load), figures) in wanted.into_iter().zip(results) {
        if let Some(figure) = figures.iter().position(|value| !value.is_finite()) {
            crate::fail!("arc {arc}: {} at transition {transition:e} s, load {load:e} F is {}", FIGURES[figure], figures[figure]);
        }
        known.insert(key(transition, load), figures);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CORNERS: [[f64; 2]; 2] = [[1.0, 2.0], [3.0, 7.0]];

    fn square() -> Table {
        Table { transitions: vec![0.0, 1.0], loads: vec![0.0, 1.0], values: CORNERS.iter().map(|row| row.to_vec()).collect() }
    }

    fn at(table: &Table, transition: f64, load: f64) -> f64 {
        interpolate(table, transition, load).unwrap()
    }

    fn exact(t: f64, c: f64) -> f64 {
        // bilinear through CORNERS: 1 + 2t + c + 3tc
        1.0 + 2.0 * t + c + 3.0 * t * c
    }

    #[test]
    fn interpolation_on_and_between_nodes() {
        let table = square();
        for (row, column) in [(0, 0), (0, 1), (1, 0), (1, 1)] {
            assert_eq!(at(&table, table.transitions[row], table.loads[column]), CORNERS[row][column]);
        }
        assert!((at(&table, 0.25, 0.75) - exact(0.25, 0.75)).abs() < 1e-12);
    }

    #[test]
    fn interpolation_extrapolates_in_both_axes() {
        let table = square();
        for (x, y) in [(1.5, 0.5), (0.5, 1.5), (-0.5, 0.5), (0.5, -0.5), (2.0, 3.0), (-1.0, -2.0)] {
            assert!((at(&table, x, y) - exact(x, y)).abs() < 1e-12, "{x} {y}");
        }
    }

    // 3 x 3, uneven spacing, bilinear only cell by cell, every corner different
    fn patchwork() -> Table {
        Table {
            transitions: vec![0.1, 0.4, 1.5],
            loads: vec![0.5, 1.2, 7.4],
            values: vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 11.0], vec![6.0, 13.0, 29.0]],
        }
    }

    // bilinear through the four corners of one cell, written out
    fn by_hand(table: &Table, row: usize, column: usize, transition: f64, load: f64) -> f64 {
        let (t0, t1) = (table.transitions[row], table.transitions[row + 1]);
        let (c0, c1) = (table.loads[column], table.loads[column + 1]);
        let v = |r: usize, c: usize| table.values[row + r][column + c];
        let low = v(0, 0) + (v(1, 0) - v(0, 0)) * (transition - t0) / (t1 - t0);
        let high = v(0, 1) + (v(1, 1) - v(0, 1)) * (transition - t0) / (t1 - t0);
        low + (high - low) * (load - c0) / (c1 - c0)
    }

    #[test]
    fn interpolation_in_the_last_interval() {
        let table = patchwork();
        let centre = 0.25 * 5.0 + 0.25 * 13.0 + 0.25 * 11.0 + 0.25 * 29.0;
        assert!((at(&table, 0.95, 4.3) - centre).abs() < 1e-12);
        for (x, y) in [(1.2, 2.0), (0.5, 7.0), (1.49, 7.39)] {
            assert!((at(&table, x, y) - by_hand(&table, 1, 1, x, y)).abs() < 1e-12, "{x} {y}");
        }
    }

    #[test]
    fn interpolation_off_the_grid_uses_the_end_cells() {
        let table = patchwork();
        for (x, y, row, column) in
            [(2.0, 9.0, 1, 1), (2.0, 0.8, 1, 0), (0.2, 9.0, 0, 1), (0.05, 0.1, 0, 0), (0.05, 3.0, 0, 1), (3.0, 0.2, 1, 0)]
        {
            assert!((at(&table, x, y) - by_hand(&table, row, column, x, y)).abs() < 1e-12, "{x} {y}");
        }
    }

    #[test]
    fn interpolation_of_a_single_point_axis_and_a_garbled_table() {
        let column = Table { transitions: vec![0.1, 0.4], loads: vec![1.0], values: vec![vec![2.0], vec![5.0]] };
        assert!((at(&column, 0.3, 7.0) - 4.0).abs() < 1e-12);
        let mut short = patchwork();
        short.values[2].pop();
        assert!(interpolate(&short, 0.2, 1.0).is_err());
        let empty = Table { transitions: Vec::new(), loads: vec![1.0], values: Vec::new() };
        assert!(interpolate(&empty, 0.2, 1.0).is_err());
    }

    fn surface(f: impl Fn(f64, f64) -> f64 + 'static) -> impl FnMut(&[(f64, f64)]) -> Result<Vec<Figures>> {
        move |points: &[(f64, f64)]| {
            Ok(points
                .iter()
                .map(|(t, c)| {
                    let value = f(*t, *c);
                    [value, 1.1 * value, 0.9 * value + 1e-12, value + 3e-12]
                })
                .collect())
        }
    }

    // 10 ps to 1.5 ns, 0.5 fF to 74 fF
    fn range() -> IndexRange {
        IndexRange { transition_min: 10e-12, transition_max: 1.5e-9, load_min: 0.5e-15, load_max: 74e-15 }
    }

    #[test]
    fn initial_axes_are_geometric_and_inside() {
        let (t, c) = initial_axes(&range()).unwrap();
        assert_eq!(t.len(), 7);
        assert_eq!(c.len(), 7);
        assert_eq!((t[0], t[6]), (10e-12, 1.5e-9));
        assert_eq!((c[0], c[6]), (0.5e-15, 74e-15));
        let ratio = t[1] / t[0];
        assert!(t.windows(2).all(|pair| (pair[1] / pair[0] / ratio - 1.0).abs() < 1e-9));
    }

    #[test]
    fn a_point_just_past_the_range_fails() {
        let range = range();
        let (transitions, loads) = initial_axes(&range).unwrap();
        assert!(check_inside("x A", &transitions, &loads, &range).is_ok());
        for factor in [1.0 + 1e-6, 1.0 - 1e-6] {
            let (low, high) = (factor < 1.0, factor > 1.0);
            let mut past = transitions.clone();
            if high {
                *past.last_mut().unwrap() *= factor;
            }
            if low {
                past[0] *= factor;
            }
            let error = check_inside("x A", &past, &loads, &range).unwrap_err();
            assert!(error.0.contains("arc x A: transition") && error.0.contains("outside"), "{error}");
            let mut past = loads.clone();
            if high {
                *past.last_mut().unwrap() *= factor;
            }
            if low {
                past[0] *= factor;
            }
            assert!(check_inside("x A", &transitions, &past, &range).unwrap_err().0.contains("load"));
        }
        assert!(check_inside("x A", &[f64::NAN], &loads, &range).is_err());
    }

    #[test]
    fn initial_axes_refuse_bad_ranges() {
        let mut zero = range();
        zero.load_min = 0.0;
        assert!(initial_axes(&zero).is_err());
        let mut falling = range();
        falling.transition_max = 5e-12;
        assert!(initial_axes(&falling).is_err());
        let mut nan = range();
        nan.load_max = f64::NAN;
        assert!(initial_axes(&nan).is_err());
    }

    #[test]
    fn a_plane_gains_no_point() {
        let (t, c) = initial_axes(&range()).unwrap();
        let mut measure = surface(|t, c| 20e-12 + 0.3 * t + 4000.0 * c);
        let grid = refine("inv_2 A", &t, &c, &mut measure, 20).unwrap();
        assert_eq!((grid.transitions.clone(), grid.loads.clone()), (t, c));
        assert_eq!(grid.rounds, 2);
        let arc = grid.arc("A", Sense::NegativeUnate, None);
        assert_eq!(arc.cell_fall.values[3][4], 1.1 * (20e-12 + 0.3 * grid.transitions[3] + 4000.0 * grid.loads[4]));
        assert_eq!(arc.fall_transition.values[6][0], 20e-12 + 0.3 * grid.transitions[6] + 4000.0 * grid.loads[0] + 3e-12);
    }

    #[test]
    fn a_bilinear_twist_gains_no_point() {
        let (t, c) = initial_axes(&range()).unwrap();
        let mut measure = surface(|t, c| 20e-12 + 0.3 * t + 4000.0 * c + 2e12 * t * c);
        let grid = refine("inv_2 A", &t, &c, &mut measure, 20).unwrap();
        assert_eq!((grid.transitions, grid.loads), (t, c));
    }

    #[test]
    fn a_bend_gains_points_at_the_bend_only() {
        // a kink in transition inside the fifth interval, flat in load
        let (t, c) = initial_axes(&range()).unwrap();
        let bend = 0.5 * (t[4] + t[5]) - 0.1 * (t[5] - t[4]);
        let mut measure = surface(move |t, c| 50e-12 + 0.1 * t + 2.0 * (t - bend).max(0.0) + 3000.0 * c);
        let grid = refine("a21oi_1 A1", &t, &c, &mut measure, 20).unwrap();
        assert_eq!(grid.loads, c);
        let added: Vec<f64> = grid.transitions.iter().copied().filter(|x| !t.contains(x)).collect();
        assert!(!added.is_empty());
        assert!(added.iter().all(|x| *x > t[4] && *x < t[5]), "{added:?}");
        assert!(grid.transitions.windows(2).all(|pair| pair[1] > pair[0]));
    }

    #[test]
    fn a_bend_in_load_gains_load_points_only() {
        let (t, c) = initial_axes(&range()).unwrap();
        let bend = 0.5 * (c[2] + c[3]) + 0.15 * (c[3] - c[2]);
        let mut measure = surface(move |t, c| 50e-12 + 0.1 * t + 1000.0 * c + 40000.0 * (c - bend).max(0.0));
        let grid = refine("nand2_1 B", &t, &c, &mut measure, 20).unwrap();
        assert_eq!(grid.transitions, t);
        let added: Vec<f64> = grid.loads.iter().copied().filter(|x| !c.contains(x)).collect();
        assert!(!added.is_empty());
        assert!(added.iter().all(|x| *x > c[2] && *x < c[3]), "{added:?}");
    }

    #[test]
    fn a_surface_past_the_cap_fails_naming_the_arc() {
        let (t, c) = initial_axes(&range()).unwrap();
        let mut measure = surface(|t, c| 50e-12 * (1.0 + (t * 4e10).sin().abs()) + 1000.0 * c);
        let error = refine("sky130_fd_sc_hd__a21oi_1 A1 rise", &t, &c, &mut measure, 12).unwrap_err();
        assert!(error.0.contains("sky130_fd_sc_hd__a21oi_1 A1 rise"), "{error}");
        assert!(error.0.contains("cap of 12"), "{error}");
    }

    #[test]
    fn just_inside_and_just_past_the_bound() {
        // one cell, a bump at the centre only: 2.4 % of the value stays, 2.6 % adds a line each way
        let t = vec![100e-12, 200e-12];
        let c = vec![1e-15, 2e-15];
        for (bump, size) in [(0.024, 2), (0.026, 3)] {
            let mut measure = surface(move |t, c| {
                let centre = (t - 150e-12).abs() < 1e-18 && (c - 1.5e-15).abs() < 1e-24;
                if centre { 1e-9 * (1.0 + bump) } else { 1e-9 }
            });
            let grid = refine("inv_2 A", &t, &c, &mut measure, 20).unwrap();
            assert_eq!((grid.transitions.len(), grid.loads.len()), (size, size), "{bump}");
        }
    }

    #[test]
    fn the_absolute_floor_is_one_picosecond() {
        // 20 ps values: 2.5 % is 0.5 ps, below the 1 ps floor
        let t = vec![100e-12, 200e-12];
        let c = vec![1e-15, 2e-15];
        for (bump, size) in [(0.9e-12, 2), (1.1e-12, 3)] {
            let mut measure = move |points: &[(f64, f64)]| -> Result<Vec<Figures>> {
                Ok(points
                    .iter()
                    .map(|(t, c)| {
                        let centre = (t - 150e-12).abs() < 1e-18 && (c - 1.5e-15).abs() < 1e-24;
                        let value = if centre { 20e-12 + bump } else { 20e-12 };
                        [30e-12, 30e-12, value, 30e-12]
                    })
                    .collect())
            };
            let grid = refine("inv_2 A", &t, &c, &mut measure, 20).unwrap();
            assert_eq!((grid.transitions.len(), grid.loads.len()), (size, size), "{bump}");
        }
    }

    #[test]
    fn every_round_is_one_batch() {
        let (t, c) = initial_axes(&range()).unwrap();
        let mut calls = Vec::new();
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Figures>> {
            calls.push(points.len());
            Ok(points.iter().map(|(t, c)| [*t + *c, *t, *c, 1e-10]).collect())
        };
        refine("inv_2 A", &t, &c, &mut measure, 7).unwrap();
        // 49 nodes, then 36 centres and 2 x 42 edge midpoints
        assert_eq!(calls, vec![49, 36 + 84]);
    }

    #[test]
    fn broken_measurements_fail() {
        let t = vec![1e-11, 1e-10];
        let c = vec![1e-15, 1e-14];
        let mut short = |_: &[(f64, f64)]| -> Result<Vec<Figures>> { Ok(vec![[1e-11; 4]]) };
        assert!(refine("inv_2 A", &t, &c, &mut short, 7).is_err());
        let mut nan = |points: &[(f64, f64)]| -> Result<Vec<Figures>> { Ok(vec![[1e-11, f64::NAN, 1e-11, 1e-11]; points.len()]) };
        let error = refine("inv_2 A", &t, &c, &mut nan, 7).unwrap_err();
        assert!(error.0.contains("cell_fall"), "{error}");
        let mut failing = |_: &[(f64, f64)]| -> Result<Vec<Figures>> { crate::fail!("ngspice stopped") };
        assert!(refine("inv_2 A", &t, &c, &mut failing, 7).is_err());
    }

    #[test]
    fn bad_axes_fail() {
        let mut measure = surface(|t, c| t + c);
        assert!(refine("inv_2 A", &[1e-11], &[1e-15, 1e-14], &mut measure, 7).is_err());
        assert!(refine("inv_2 A", &[1e-11, 1e-11], &[1e-15, 1e-14], &mut measure, 7).is_err());
        assert!(refine("inv_2 A", &[1e-11, 1e-10], &[-1e-15, 1e-14], &mut measure, 7).is_err());
        assert!(refine("inv_2 A", &[1e-11, 1e-10, 1e-9], &[1e-15, 1e-14], &mut measure, 2).is_err());
    }
}
