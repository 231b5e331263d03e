use super::SolveOptions;
use super::table_level::{self, Level};
use crate::error::{Error, Result};
use crate::stack::{Conductor, Stack};
use std::fmt::Write as _;
use std::path::Path;
use std::time::Instant;

/// Width and spacing as multiples of the LEF minimum.
pub const GEOMETRIES: [(f64, f64); 6] = [(1.0, 1.0), (1.5, 1.0), (1.0, 3.0), (3.0, 1.0), (4.0, 4.0), (4.0, 8.0)];

/// Largest distance of the table level from the Richardson value, percent.
pub const TARGET_PCT: f64 = 0.5;

/// A level's step must be this many times its charge error, or its order is not resolved.
pub const STEP_OVER_ERROR: f64 = 10.0;

/// The study's levels stop ten times tighter than a table solve, so the level steps stand well
/// clear of the stopping error at wide spacing, where c_couple is small.
pub const STUDY_TOL: f64 = super::DEFAULT_TOL / 10.0;

pub const CSV_COLUMNS: &str = "layer,w_mult,s_mult,width_um,space_um,setting,nodes,seconds,c_self,c_couple,order_self,order_couple";

/// One term at one geometry: three levels, their Richardson value and order, the table level.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Term {
    pub levels: [f64; 3],
    pub richardson: f64,
    pub order: f64,
    pub table: f64,
}

impl Term {
    pub fn distance_pct(&self) -> f64 {
        100.0 * (self.table - self.richardson) / self.richardson
    }
}

#[derive(Debug, Clone)]
pub struct Point {
    pub layer: String,
    pub w_mult: f64,
    pub s_mult: f64,
    pub width_um: f64,
    pub space_um: f64,
    pub nodes: [usize; 3],
    pub seconds: [f64; 3],
    pub table_nodes: usize,
    pub table_seconds: f64,
    pub c_self: Term,
    pub c_couple: Term,
}

/// The three levels and the table level at one geometry. Fails when a level is not monotone, an
/// order is not resolved by the solves' own error or a solve fails.
pub fn study_point(stack: &Stack, conductor: &Conductor, w_mult: f64, s_mult: f64) -> Result<Point> {
    let layer = conductor.name.as_str();
    let (width_um, space_um) = (w_mult * conductor.min_width.value, s_mult * conductor.min_spacing.value);
    let place = format!("{layer} {w_mult}/{s_mult} (w {width_um:.4} um, s {space_um:.4} um)");
    let section = crate::section::pattern(stack, layer, 4, width_um, space_um)?;

    let mut levels: Vec<Level> = Vec::with_capacity(3);
    for level in 0..3 {
        let solved = table_level::solve_level(&section, &SolveOptions { tol: STUDY_TOL, ..table_level::at_level(level) }, levels.last())
            .map_err(|error| Error(format!("{place}: {error}")))?;
        eprintln!(
            "{place} level {level}: {} nodes, sweeps {} {}, {:.2} s",
            solved.nodes, solved.sweeps[0], solved.sweeps[1], solved.seconds
        );
        levels.push(solved);
    }
    let table = table_level::pattern(stack, layer, width_um, space_um)?;
    eprintln!("{place} table level: {} nodes, {:.2} s", table.nodes, table.seconds);

    let charge_errors = [levels[0].charge_error, levels[1].charge_error, levels[2].charge_error];
    let term = |name: &str, values: [f64; 3], table: f64| -> Result<Term> {
        let in_place = |error: Error| Error(format!("{place} {name}: {error}"));
        let (richardson, order) = table_level::richardson(values).map_err(in_place)?;
        resolved(values, charge_errors).map_err(in_place)?;
        Ok(Term { levels: values, richardson, order, table })
    };
    let c_self = term("c_self", [levels[0].c_self, levels[1].c_self, levels[2].c_self], table.c_self)?;
    let c_couple = term("c_couple", [levels[0].c_couple, levels[1].c_couple, levels[2].c_couple], table.c_couple)?;

    Ok(Point {
        layer: layer.to_string(),
        w_mult,
        s_mult,
        width_um,
        space_um,
        nodes: [levels[0].nodes, levels[1].nodes, levels[2].nodes],
        seconds: [levels[0].seconds, levels[1].seconds, levels[2].seconds],
        table_nodes: table.nodes,
        table_seconds: table.seconds,
        c_self,
        c_couple,
    })
}

/// Each level step must exceed STEP_OVER_ERROR times the charge error of either level.
pub fn resolved(values: [f64; 3], charge_errors: [f64; 3]) -> Result<()> {
    for level in 1..3 {
        let step = (values[level] - values[level - 1]).abs();
        let error = crate::worst::greatest("charge error of the two levels", [charge_errors[level - 1], charge_errors[level]])?;
        if !(step >= STEP_OVER_ERROR * error) {
            crate::fail!(
                "level {} to {level} step {step:.3e} F/m is not {STEP_OVER_ERROR} times the charge error {error:.3e} F/m",
                level - 1
            );
        }
    }
    Ok(())
}

/// Misses of the target, one line each.
pub fn misses(point: &Point) -> Vec<String> {
    let mut found = Vec::new();
    for (name, term) in [("c_self", &point.c_self), ("c_couple", &point.c_couple)] {
        let distance = term.distance_pct();
        if !(distance.abs() <= TARGET_PCT) {
            found.push(format!(
                "{} {}/{}: table level {name} is {distance:+.3}% from the Richardson value, target {TARGET_PCT}%",
                point.layer, point.w_mult, point.s_mult
            ));
        }
    }
    found
}

// OUTPUT

pub fn csv(points: &[Point]) -> String {
    let mut text = format!("{CSV_COLUMNS}\n");
    for point in points {
        let lead = format!("{},{},{},{},{}", point.layer, point.w_mult, point.s_mult, microns(point.width_um), microns(point.space_um));
        for level in 0..3 {
            let _ = writeln!(
                text,
                "{lead},level{level},{},{:.3},{:.8e},{:.8e},,",
                point.nodes[level], point.seconds[level], point.c_self.levels[level], point.c_couple.levels[level]
            );
        }
        let _ = writeln!(
            text,
            "{lead},richardson,,,{:.8e},{:.8e},{:.4},{:.4}",
            point.c_self.richardson, point.c_couple.richardson, point.c_self.order, point.c_couple.order
        );
        let _ = writeln!(
            text,
            "{lead},table,{},{:.3},{:.8e},{:.8e},,",
            point.table_nodes, point.table_seconds, point.c_self.table, point.c_couple.table
        );
    }
    text
}

/// Microns to six decimals, trailing zeros dropped, so 3 x 0.14 prints as 0.42.
fn microns(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn report(points: &[Point]) -> String {
    let mut text = String::from(
        "layer  w/s       level 0 %  level 1 %  level 2 %  order   table %   | level 0 %  level 1 %  level 2 %  order   table %   | table s  level 2 s\n",
    );
    let _ = writeln!(text, "{:16}{:^54}| {:^54}|", "", "c_self against Richardson", "c_couple against Richardson");
    for point in points {
        let _ = write!(text, "{:6} {:<9}", point.layer, format!("{}/{}", point.w_mult, point.s_mult));
        for term in [&point.c_self, &point.c_couple] {
            for value in term.levels {
                let _ = write!(text, " {:>+9.3}  ", 100.0 * (value - term.richardson) / term.richardson);
            }
            let _ = write!(text, "{:>5.2}  {:>+8.3}   | ", term.order, term.distance_pct());
        }
        let _ = writeln!(text, "{:>7.2}  {:>9.2}", point.table_seconds, point.seconds[2]);
    }
    text
}

/// Worst table-level distance per layer and term, percent, with the largest magnitude.
pub fn worst_per_layer(points: &[Point]) -> Vec<(String, f64, f64)> {
    let mut worst: Vec<(String, f64, f64)> = Vec::new();
    for point in points {
        let (self_pct, couple_pct) = (point.c_self.distance_pct(), point.c_couple.distance_pct());
        match worst.iter_mut().find(|(layer, _, _)| *layer == point.layer) {
            Some((_, worst_self, worst_couple)) => {
                *worst_self = larger_magnitude(*worst_self, self_pct);
                *worst_couple = larger_magnitude(*worst_couple, couple_pct);
            }
            None => worst.push((point.layer.clone(), self_pct, couple_pct)),
        }
    }
    worst
}

/// The value of larger magnitude; a NaN wins, so it cannot hide.
pub fn larger_magnitude(held: f64, next: f64) -> f64 {
    if held.is_nan() || next.is_nan() {
        f64::NAN
    } else if next.abs() > held.abs() {
        next
    } else {
        held
    }
}

// COMMAND

pub fn run(kit: &str, layer: Option<&str>, out: &Path) -> Result<()> {
    let started = Instant::now();
    let stack = crate::kit::load(kit)?;
    let conductors: Vec<&Conductor> = match layer {
        Some(name) => vec![stack.conductor(name)?],
        None => stack.conductors.iter().collect(),
    };

    let mut points = Vec::new();
    let mut failures = Vec::new();
    for conductor in &conductors {
        for &(w_mult, s_mult) in &GEOMETRIES {
            match study_point(&stack, conductor, w_mult, s_mult) {
                Ok(point) => {
                    failures.extend(misses(&point));
                    points.push(point);
                }
                Err(error) => {
                    eprintln!("{error}");
                    failures.push(error.0);
                }
            }
        }
    }

    crate::files::create_dir_all(out)?;
    let path = out.join(format!("{kit}.csv"));
    crate::files::write(&path, csv(&points))?;

    let mut command = format!("udcap refine --kit {kit}");
    if let Some(name) = layer {
        let _ = write!(command, " --layer {name}");
    }
    println!("{command}\n\ndistance from the Richardson value of levels 0, 1, 2 (percent)\n{}", report(&points));
    println!("worst table-level distance per layer (percent)");
    for (name, self_pct, couple_pct) in worst_per_layer(&points) {
        println!("  {name:6} c_self {self_pct:+.3}  c_couple {couple_pct:+.3}");
    }
    let mut table_seconds: Vec<f64> = points.iter().map(|point| point.table_seconds).collect();
    table_seconds.sort_by(f64::total_cmp);
    if let (Some(first), Some(last)) = (table_seconds.first(), table_seconds.last()) {
        println!(
            "table level seconds per solve: min {first:.2}, median {:.2}, max {last:.2} over {} geometries",
            median(&table_seconds),
            table_seconds.len()
        );
    }
    println!("wrote {}\nstudy time {:.1} s", path.display(), started.elapsed().as_secs_f64());

    if !failures.is_empty() {
        crate::fail!("refine: {} miss(es)\n  {}", failures.len(), failures.join("\n  "));
    }
    Ok(())
}

/// Median of sorted values.
fn median(sorted: &[f64]) -> f64 {
    let middle = sorted.len() / 2;
    if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn term(table_pct: f64) -> Term {
        Term { levels: [1.02, 1.007, 1.0025], richardson: 1.0, order: 1.5, table: 1.0 + table_pct / 100.0 }
    }

    fn point(layer: &str, self_pct: f64, couple_pct: f64) -> Point {
        Point {
            layer: layer.into(),
            w_mult: 4.0,
            s_mult: 8.0,
            width_um: 0.56,
            space_um: 1.12,
            nodes: [100, 400, 1600],
            seconds: [0.1, 0.4, 3.2],
            table_nodes: 500,
            table_seconds: 0.5,
            c_self: term(self_pct),
            c_couple: term(couple_pct),
        }
    }

    #[test]
    fn a_distance_just_past_the_target_is_a_miss() {
        assert!(misses(&point("met1", 0.499, -0.499)).is_empty());
        let found = misses(&point("met1", 0.501, -0.2));
        assert_eq!(found.len(), 1);
        assert!(found[0].contains("met1 4/8: table level c_self is +0.501%"), "{found:?}");
        let found = misses(&point("met1", 0.1, -0.501));
        assert!(found.len() == 1 && found[0].contains("c_couple is -0.501%"), "{found:?}");
        assert_eq!(misses(&point("met1", f64::NAN, 0.0)).len(), 1);
    }

    #[test]
    fn larger_magnitude_in_both_orders_and_with_a_nan() {
        assert_eq!(larger_magnitude(0.1, -0.3), -0.3);
        assert_eq!(larger_magnitude(-0.3, 0.1), -0.3);
        assert!(larger_magnitude(f64::NAN, 0.3).is_nan());
        assert!(larger_magnitude(0.3, f64::NAN).is_nan());
    }

    #[test]
    fn worst_per_layer_keeps_the_largest_distance() {
        let points = [point("li1", 0.1, -0.2), point("li1", -0.3, 0.05), point("met1", 0.01, 0.02), point("met1", f64::NAN, 0.0)];
        let worst = worst_per_layer(&points);
        assert_eq!(worst.len(), 2);
        assert_eq!(worst[0].0, "li1");
        assert!((worst[0].1 - -0.3).abs() < 1e-9 && (worst[0].2 - -0.2).abs() < 1e-9, "{worst:?}");
        assert!(worst[1].1.is_nan() && (worst[1].2 - 0.02).abs() < 1e-9, "{worst:?}");
    }

    #[test]
    fn a_step_under_ten_charge_errors_fails() {
        let values = [1.0e-10, 0.99e-10, 0.985e-10];
        let last_step = 0.005e-10;
        assert!(resolved(values, [0.0, last_step / 10.0 * 0.999, last_step / 10.0 * 0.999]).is_ok());
        let error = resolved(values, [0.0, 0.0, last_step / 10.0 * 1.001]).unwrap_err();
        assert!(error.0.contains("level 1 to 2 step"), "{error}");
        assert!(resolved(values, [f64::NAN, 0.0, 0.0]).is_err());
    }

    #[test]
    fn the_csv_has_five_settings_a_geometry_and_orders_on_richardson_only() {
        let text = csv(&[point("met1", 0.1, -0.2)]);
        let mut lines = text.lines();
        assert_eq!(lines.next(), Some(CSV_COLUMNS));
        let rows: Vec<Vec<&str>> = lines.map(|line| line.split(',').collect()).collect();
        let settings: Vec<&str> = rows.iter().map(|row| row[5]).collect();
        assert_eq!(settings, ["level0", "level1", "level2", "richardson", "table"]);
        for row in &rows {
            assert_eq!(row.len(), CSV_COLUMNS.split(',').count());
            assert_eq!(row[10].is_empty(), row[5] != "richardson", "{row:?}");
        }
        assert_eq!(rows[3][10], "1.5000");
        assert_eq!(rows[0][..5], ["met1", "4", "8", "0.56", "1.12"]);
    }

    #[test]
    fn microns_print_without_rounding_noise() {
        assert_eq!(microns(3.0 * 0.14), "0.42");
        assert_eq!(microns(1.5 * 0.17), "0.255");
        assert_eq!(microns(2.0), "2");
        assert_eq!(microns(12.8), "12.8");
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[1.0, 2.0, 5.0]), 2.0);
        assert_eq!(median(&[1.0, 2.0, 4.0, 5.0]), 3.0);
    }

    #[test]
    fn an_unknown_kit_or_layer_fails() {
        let out = std::env::temp_dir().join(format!("udcap-refine-{}", std::process::id()));
        assert!(run("nokit", None, &out).is_err());
        let error = run("sky130A", Some("nolayer"), &out).unwrap_err();
        assert!(error.0.contains("met1"), "{error}");
        assert!(!out.exists());
    }
}
