use super::fit::{fit_folder, pool};
use super::sample::{round_significant, DIGITS};
use super::table::Table;
use super::table_rules;
use crate::error::{Error, Result};
use crate::files;
use crate::stack::Stack;
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub const DEFAULT_SEED: u64 = 1;
pub const DEFAULT_POINTS: usize = 16;

pub const PLACED_POINTS: usize = 8; // axis intervals and corner cells

pub const HALTON_DRAWS: u64 = 10_000; // tries per layer

const SAME: f64 = 1e-9; // relative match of two sizes

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    FirstWidthInterval,
    LastWidthInterval,
    FirstSpaceInterval,
    LastSpaceInterval,
    CornerCell,
    Halton,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::FirstWidthInterval => "first_width_interval",
            Kind::LastWidthInterval => "last_width_interval",
            Kind::FirstSpaceInterval => "first_space_interval",
            Kind::LastSpaceInterval => "last_space_interval",
            Kind::CornerCell => "corner_cell",
            Kind::Halton => "halton",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub kind: Kind,
    pub width_um: f64,
    pub space_um: f64,
}

// SCRAMBLED HALTON

struct SplitMix64(u64);

impl SplitMix64 {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }
}

// Halton, bases 2 and 3, Owen scramble
pub struct ScrambledHalton {
    bases: [u64; 2],
    keys: [u64; 2],
}

impl ScrambledHalton {
    pub fn new(seed: u64) -> ScrambledHalton {
        let mut random = SplitMix64(seed);
        let keys = [random.next(), random.next()];
        ScrambledHalton { bases: [2, 3], keys }
    }

    pub fn point(&self, index: u64) -> [f64; 2] {
        let mut point = [0.0; 2];
        for axis in 0..2 {
            let base = self.bases[axis];
            let positions = (16.0 / (base as f64).log10()).ceil() as u64;
            let (mut rest, mut above, mut place) = (index, 0u64, 1u64);
            let mut scale = 1.0 / base as f64;
            for position in 0..positions {
                let digit = rest % base;
                // The permutation also depends on the digits above. With one per position, base 2 gives
                // every point of a seed the same offset in its sixteenth, and distant seeds share widths.
                let node = SplitMix64(self.keys[axis] ^ position).next() ^ above;
                point[axis] += permuted(base, digit, node) as f64 * scale;
                above += digit * place;
                place = place.saturating_mul(base);
                rest /= base;
                scale /= base as f64;
            }
        }
        point
    }
}

// Fisher-Yates at one tree node
fn permuted(base: u64, digit: u64, node: u64) -> u64 {
    let mut random = SplitMix64(node);
    let mut digits = [0, 1, 2];
    for last in (1..base as usize).rev() {
        let pick = (random.next() % (last as u64 + 1)) as usize;
        digits.swap(last, pick);
    }
    digits[digit as usize]
}

// PLACEMENT

fn log_middle(low: f64, high: f64) -> f64 {
    round_significant((low * high).sqrt(), DIGITS)
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= SAME * a.abs().max(b.abs())
}

fn on_line(axis: &[f64], x: f64) -> bool {
    axis.iter().any(|&line| same(line, x))
}

// middle of the central interval
fn central_middle(axis: &[f64]) -> f64 {
    let centre = (axis[0] * axis[axis.len() - 1]).sqrt();
    let lower = axis.partition_point(|&line| line <= centre).clamp(1, axis.len() - 1) - 1;
    log_middle(axis[lower], axis[lower + 1])
}

fn refusal(table: &Table, training: &[(f64, f64)], chosen: &[Point], width: f64, space: f64) -> Option<&'static str> {
    let (widths, spaces) = (&table.widths, &table.spaces);
    if !(width > widths[0] && width < widths[widths.len() - 1] && space > spaces[0] && space < spaces[spaces.len() - 1]) {
        Some("outside the table or on its edge")
    } else if training.iter().any(|&(w, s)| same(w, width) && same(s, space)) {
        Some("on a training point")
    } else if on_line(widths, width) || on_line(spaces, space) {
        Some("on a grid line")
    } else if chosen.iter().any(|point| same(point.width_um, width) && same(point.space_um, space)) {
        Some("on another held-out point")
    } else {
        None
    }
}

// placed points, then Halton draws
pub fn points(table: &Table, training: &[(f64, f64)], count: usize, seed: u64) -> Result<Vec<Point>> {
    if count < PLACED_POINTS {
        crate::fail!("heldout: {count} points asked for; the first {PLACED_POINTS} are placed, so at least {PLACED_POINTS} are needed");
    }
    let (widths, spaces) = (&table.widths, &table.spaces);
    let (rows, columns) = (widths.len(), spaces.len());
    if rows < 3 || columns < 3 {
        crate::fail!("heldout: a table of {rows} x {columns} nodes has no distinct first and last interval");
    }
    let width_first = log_middle(widths[0], widths[1]);
    let width_last = log_middle(widths[rows - 2], widths[rows - 1]);
    let space_first = log_middle(spaces[0], spaces[1]);
    let space_last = log_middle(spaces[columns - 2], spaces[columns - 1]);
    let (width_centre, space_centre) = (central_middle(widths), central_middle(spaces));
    let placed = [
        (Kind::FirstWidthInterval, width_first, space_centre),
        (Kind::LastWidthInterval, width_last, space_centre),
        (Kind::FirstSpaceInterval, width_centre, space_first),
        (Kind::LastSpaceInterval, width_centre, space_last),
        (Kind::CornerCell, width_first, space_first),
        (Kind::CornerCell, width_first, space_last),
        (Kind::CornerCell, width_last, space_first),
        (Kind::CornerCell, width_last, space_last),
    ];

    let mut chosen: Vec<Point> = Vec::with_capacity(count);
    for (kind, width, space) in placed {
        if let Some(reason) = refusal(table, training, &chosen, width, space) {
            crate::fail!("heldout: the {} point at width {width} um, space {space} um is {reason}", kind.name());
        }
        chosen.push(Point { kind, width_um: width, space_um: space });
    }

    let halton = ScrambledHalton::new(seed);
    let (width_span, space_span) = (widths[rows - 1] / widths[0], spaces[columns - 1] / spaces[0]);
    let mut draw = 1;
    while chosen.len() < count {
        if draw > HALTON_DRAWS {
            crate::fail!("heldout: {HALTON_DRAWS} Halton draws placed only {} of {count} points", chosen.len());
        }
        let [u, v] = halton.point(draw);
        draw += 1;
        let width = round_significant(widths[0] * width_span.powf(u), DIGITS);
        let space = round_significant(spaces[0] * space_span.powf(v), DIGITS);
        if refusal(table, training, &chosen, width, space).is_none() {
            chosen.push(Point { kind: Kind::Halton, width_um: width, space_um: space });
        }
    }
    Ok(chosen)
}

// SCORING

/// Index and signed value of the largest magnitude. A NaN or an empty list fails, and a tie goes to the first.
pub fn worst(errors: &[f64]) -> Result<(usize, f64)> {
    crate::worst::largest_magnitude_at("held-out error", errors.iter().copied())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Scored {
    pub point: Point,
    pub solved: [f64; 2],
    pub table: [f64; 2],
    pub error_pct: [f64; 2], // 100 (table - solved) / solved
}

// parallel in the current pool
pub fn score<F>(table: &Table, points: &[Point], solver: &F) -> Result<Vec<Scored>>
where
    F: Fn(f64, f64) -> Result<(f64, f64)> + Sync,
{
    let solved: Vec<Result<(f64, f64)>> = points.par_iter().map(|point| solver(point.width_um, point.space_um)).collect();
    let mut scored = Vec::with_capacity(points.len());
    for (point, values) in points.iter().zip(solved) {
        let (c_self, c_couple) = values?;
        if !(c_self > 0.0 && c_couple > 0.0 && c_self.is_finite() && c_couple.is_finite()) {
            crate::fail!("heldout: the solve at width {} um, space {} um gave c_self {c_self:e}, c_couple {c_couple:e} F/m", point.width_um, point.space_um);
        }
        let looked_up = table.lookup(point.width_um, point.space_um)?;
        let error_pct = [100.0 * (looked_up[0] - c_self) / c_self, 100.0 * (looked_up[1] - c_couple) / c_couple];
        scored.push(Scored { point: *point, solved: [c_self, c_couple], table: looked_up, error_pct });
    }
    Ok(scored)
}

pub fn heldout_csv(scored: &[Scored]) -> String {
    let mut text = String::from("index,kind,width_um,space_um,c_self_solved,c_couple_solved,c_self_table,c_couple_table,c_self_error_pct,c_couple_error_pct\n");
    for (index, row) in scored.iter().enumerate() {
        let _ = writeln!(
            text,
            "{index},{},{},{},{:.5e},{:.5e},{:.5e},{:.5e},{:.4},{:.4}",
            row.point.kind.name(),
            row.point.width_um,
            row.point.space_um,
            row.solved[0],
            row.solved[1],
            row.table[0],
            row.table[1],
            row.error_pct[0],
            row.error_pct[1]
        );
    }
    text
}

// training points of samples.csv
pub fn read_samples(path: &Path) -> Result<Vec<(f64, f64)>> {
    let label = path.display().to_string();
    let text = files::read(path)?;
    let mut lines = text.lines().enumerate();
    if lines.next().map(|(_, line)| line) != Some("index,width_um,space_um,c_self,c_couple") {
        crate::fail!("{label}:1: expected the header 'index,width_um,space_um,c_self,c_couple'");
    }
    let mut points = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let values: Vec<f64> = fields.iter().filter_map(|field| field.trim().parse::<f64>().ok()).filter(|value| value.is_finite()).collect();
        if fields.len() != 5 || values.len() != 5 || values[0] != points.len() as f64 {
            crate::fail!("{label}:{}: expected index {}, width, space, c_self and c_couple", number + 1, points.len());
        }
        points.push((values[1], values[2]));
    }
    if points.is_empty() {
        crate::fail!("{label}: no samples");
    }
    Ok(points)
}

// COMMAND

#[derive(Debug, Clone, PartialEq)]
pub struct Request {
    pub kit: String,
    pub layer: Option<String>,
    pub seed: u64,
    pub points: usize,
    pub jobs: Option<usize>,
    pub root: PathBuf, // holds tables/ and build/
}

fn training_of(table: &Table, samples: Option<Vec<(f64, f64)>>) -> Vec<(f64, f64)> {
    let mut training = samples.unwrap_or_default();
    for (i, row) in table.solved.iter().enumerate() {
        for (j, &solved) in row.iter().enumerate() {
            if solved {
                training.push((table.widths[i], table.spaces[j]));
            }
        }
    }
    training
}

fn layer_report(stack: &Stack, layer: &str, request: &Request) -> Result<String> {
    let started = Instant::now();
    let kit = &stack.kit;
    let table_file = request.root.join(format!("tables/{kit}/{layer}.csv"));
    let table = table_rules::read(&table_file)?;
    let samples_file = fit_folder(&request.root, kit, layer).join("samples.csv");
    let samples = if samples_file.exists() { Some(read_samples(&samples_file)?) } else { None };
    let points = points(&table, &training_of(&table, samples), request.points, request.seed)?;

    let solver = |width: f64, space: f64| -> Result<(f64, f64)> {
        let values = crate::solve::table_level::pattern(stack, layer, width, space)
            .map_err(|error| Error(format!("heldout {kit} {layer}: solve at width {width} um, space {space} um: {error}")))?;
        eprintln!(
            "heldout {kit} {layer}: solved width {width} um space {space} um: c_self {:.5e} c_couple {:.5e} F/m, {:.2} s",
            values.c_self, values.c_couple, values.seconds
        );
        Ok((values.c_self, values.c_couple))
    };
    let scored = score(&table, &points, &solver)?;
    let folder = fit_folder(&request.root, kit, layer);
    files::create_dir_all(&folder)?;
    files::write(folder.join("heldout.csv"), heldout_csv(&scored))?;

    // worst of each term
    let (self_at, self_worst) = worst(&scored.iter().map(|row| row.error_pct[0]).collect::<Vec<f64>>())?;
    let (couple_at, couple_worst) = worst(&scored.iter().map(|row| row.error_pct[1]).collect::<Vec<f64>>())?;
    Ok(format!(
        "heldout {kit} {layer}: {} points, seed {}, worst c_self {self_worst:+.4} % at point {self_at} ({}), worst c_couple {couple_worst:+.4} % at point {couple_at} ({}), {:.1} s\n\
         heldout_{layer}_c_self_pct = {:.4}\nheldout_{layer}_c_couple_pct = {:.4}\n",
        scored.len(),
        request.seed,
        scored[self_at].point.kind.name(),
        scored[couple_at].point.kind.name(),
        started.elapsed().as_secs_f64(),
        self_worst.abs(),
        couple_worst.abs()
    ))
}

pub fn run(request: &Request) -> Result<()> {
    let stack = crate::kit::load(&request.kit)?;
    let layers: Vec<String> = match &request.layer {
        Some(layer) => vec![stack.conductor(layer)?.name.clone()],
        None => stack.conductors.iter().map(|conductor| conductor.name.clone()).collect(),
    };
    let missing: Vec<String> = layers
        .iter()
        .map(|layer| request.root.join(format!("tables/{}/{layer}.csv", request.kit)))
        .filter(|path| !path.exists())
        .map(|path| path.display().to_string())
        .collect();
    if !missing.is_empty() {
        crate::fail!("heldout: no committed table: {}", missing.join(", "));
    }
    if request.points < PLACED_POINTS {
        crate::fail!("heldout: --points {} is under {PLACED_POINTS}", request.points);
    }

    let reports: Vec<Result<String>> = pool(request.jobs)?.install(|| layers.par_iter().map(|layer| layer_report(&stack, layer, request)).collect());
    let mut failures = Vec::new();
    for report in reports {
        match report {
            Ok(text) => print!("{text}"),
            Err(error) => failures.push(error.0),
        }
    }
    if !failures.is_empty() {
        crate::fail!("{}", failures.join("\n"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::surrogate::fit::tests::known;
    use crate::surrogate::fit::{fit_with, Fitted};
    use crate::surrogate::sample::Range;

    fn fitted() -> Fitted {
        fit_with(Range::from_minimum(0.14, 0.14).unwrap(), 24, &known).unwrap()
    }

    fn training(fitted: &Fitted) -> Vec<(f64, f64)> {
        fitted.samples.iter().map(|sample| (sample.width_um, sample.space_um)).collect()
    }

    fn inside(axis: &[f64], interval: usize, x: f64) -> bool {
        x > axis[interval] && x < axis[interval + 1]
    }

    #[test]
    fn points_cover_the_end_intervals_and_corner_cells() {
        let fitted = fitted();
        let table = &fitted.table;
        let points = points(table, &training(&fitted), DEFAULT_POINTS, DEFAULT_SEED).unwrap();
        assert_eq!(points.len(), 16);
        let (last_width, last_space) = (table.widths.len() - 2, table.spaces.len() - 2);
        let held = |width_interval: usize, space_interval: Option<usize>| {
            points.iter().any(|point| {
                inside(&table.widths, width_interval, point.width_um) && space_interval.is_none_or(|j| inside(&table.spaces, j, point.space_um))
            })
        };
        assert!(held(0, None) && held(last_width, None));
        assert!(points.iter().any(|point| inside(&table.spaces, 0, point.space_um)));
        assert!(points.iter().any(|point| inside(&table.spaces, last_space, point.space_um)));
        for (i, j) in [(0, 0), (0, last_space), (last_width, 0), (last_width, last_space)] {
            assert!(held(i, Some(j)), "corner cell {i} {j}");
        }
        assert_eq!(points.iter().filter(|point| point.kind == Kind::Halton).count(), 8);
    }

    #[test]
    fn points_avoid_every_node_line_and_training_point() {
        let fitted = fitted();
        let table = &fitted.table;
        let training = training(&fitted);
        for seed in [DEFAULT_SEED, 2, 77] {
            let points = points(table, &training, 40, seed).unwrap();
            for (index, point) in points.iter().enumerate() {
                assert!(!table.is_node(point.width_um, point.space_um));
                assert!(!table.widths.contains(&point.width_um) && !table.spaces.contains(&point.space_um));
                assert!(!training.iter().any(|&(w, s)| w == point.width_um && s == point.space_um));
                assert!(!points[..index].contains(point));
                assert!(table.lookup(point.width_um, point.space_um).is_ok());
            }
        }
    }

    #[test]
    fn a_training_point_off_the_grid_is_avoided() {
        let fitted = fitted();
        let table = &fitted.table;
        let first = points(table, &[], DEFAULT_POINTS, DEFAULT_SEED).unwrap();
        let error = points(table, &[(first[0].width_um, first[0].space_um)], DEFAULT_POINTS, DEFAULT_SEED).unwrap_err();
        assert!(error.0.contains("on a training point"), "{error}");

        // a Halton draw moves on
        let halton = first.iter().find(|point| point.kind == Kind::Halton).unwrap();
        let moved = points(table, &[(halton.width_um, halton.space_um)], DEFAULT_POINTS, DEFAULT_SEED).unwrap();
        assert!(!moved.contains(halton));
        assert_eq!(moved.len(), DEFAULT_POINTS);
    }

    #[test]
    fn fewer_than_the_placed_points_fails() {
        let fitted = fitted();
        assert!(points(&fitted.table, &[], PLACED_POINTS - 1, DEFAULT_SEED).is_err());
        assert_eq!(points(&fitted.table, &[], PLACED_POINTS, DEFAULT_SEED).unwrap().len(), PLACED_POINTS);
    }

    #[test]
    fn the_scramble_is_seeded_and_keeps_the_strata() {
        let first = ScrambledHalton::new(DEFAULT_SEED);
        let again = ScrambledHalton::new(DEFAULT_SEED);
        let other = ScrambledHalton::new(DEFAULT_SEED + 1);
        assert_eq!(first.point(5), again.point(5));
        assert_ne!(first.point(5), other.point(5));

        // sixteenths and ninths once each
        let mut sixteenths = [0; 16];
        let mut ninths = [0; 9];
        for index in 0..16 {
            let [u, v] = first.point(index);
            assert!((0.0..1.0).contains(&u) && (0.0..1.0).contains(&v));
            sixteenths[(u * 16.0) as usize] += 1;
            if index < 9 {
                ninths[(v * 9.0) as usize] += 1;
            }
        }
        assert_eq!(sixteenths, [1; 16]);
        assert_eq!(ninths, [1; 9]);

        // 16 x 9 cells, once
        for seed in [DEFAULT_SEED, 2, 90417] {
            let halton = ScrambledHalton::new(seed);
            let mut cells = [[0; 9]; 16];
            for index in 0..144 {
                let [u, v] = halton.point(index);
                cells[(u * 16.0) as usize][(v * 9.0) as usize] += 1;
            }
            assert_eq!(cells, [[1; 9]; 16], "seed {seed}");
        }
    }

    #[test]
    fn a_new_seed_moves_every_scrambled_point_in_both_axes() {
        for (first, second) in [(1, 2), (1, 5), (1, 90417), (2, 4)] {
            let (first_halton, second_halton) = (ScrambledHalton::new(first), ScrambledHalton::new(second));
            for index in 0..256 {
                let ([u1, v1], [u2, v2]) = (first_halton.point(index), second_halton.point(index));
                assert!(u1 != u2 && v1 != v2, "seeds {first} and {second}, point {index}: ({u1}, {v1}) and ({u2}, {v2})");
            }
        }
    }

    #[test]
    fn every_point_has_its_own_offset_within_its_stratum() {
        let distinct = |mut offsets: Vec<f64>| {
            offsets.sort_by(f64::total_cmp);
            offsets.windows(2).all(|pair| pair[1] - pair[0] > 1e-9)
        };
        for seed in [DEFAULT_SEED, 2, 4, 5, 90417] {
            let halton = ScrambledHalton::new(seed);
            let sixteenths: Vec<f64> = (0..16).map(|index| (halton.point(index)[0] * 16.0).fract()).collect();
            let ninths: Vec<f64> = (0..9).map(|index| (halton.point(index)[1] * 9.0).fract()).collect();
            assert!(distinct(sixteenths.clone()), "seed {seed}: offsets within the sixteenths {sixteenths:?}");
            assert!(distinct(ninths.clone()), "seed {seed}: offsets within the ninths {ninths:?}");
        }
    }

    fn shared(first: &[f64], second: &[f64]) -> usize {
        let close = |x: f64, y: f64| (x - y).abs() <= 0.01 * x.max(y);
        let count = |a: &[f64], b: &[f64]| a.iter().filter(|&&x| b.iter().any(|&y| close(x, y))).count();
        count(first, second).max(count(second, first))
    }

    #[test]
    fn shared_counts_sizes_within_one_percent_in_both_directions() {
        assert_eq!(shared(&[1.0, 2.0, 3.0], &[1.0099, 2.021, 5.0]), 1);
        assert_eq!(shared(&[1.0099, 2.021, 5.0], &[1.0, 2.0, 3.0]), 1);
        assert_eq!(shared(&[1.0, 1.005], &[1.0]), 2);
        assert_eq!(shared(&[1.0], &[1.0, 1.005]), 2);
        assert_eq!(shared(&[1.0], &[]), 0);
    }

    #[test]
    fn seeds_share_at_most_three_scrambled_widths_or_spaces_on_met1() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tables/sky130A/met1.csv");
        let table = table_rules::read(&path).unwrap();
        let training = training_of(&table, None);
        let scrambled = |seed| {
            let points = points(&table, &training, DEFAULT_POINTS, seed).unwrap();
            let halton: Vec<&Point> = points.iter().filter(|point| point.kind == Kind::Halton).collect();
            assert_eq!(halton.len(), 8, "seed {seed}");
            let widths: Vec<f64> = halton.iter().map(|point| point.width_um).collect();
            let spaces: Vec<f64> = halton.iter().map(|point| point.space_um).collect();
            (widths, spaces)
        };
        for (first, second) in [(1, 5), (1, 90417), (2, 4)] {
            let ((first_widths, first_spaces), (second_widths, second_spaces)) = (scrambled(first), scrambled(second));
            let widths = shared(&first_widths, &second_widths);
            let spaces = shared(&first_spaces, &second_spaces);
            assert!(widths <= 3, "seeds {first} and {second} share {widths} of 8 widths: {first_widths:?} {second_widths:?}");
            assert!(spaces <= 3, "seeds {first} and {second} share {spaces} of 8 spaces: {first_spaces:?} {second_spaces:?}");
        }
    }

    #[test]
    fn worst_picks_the_largest_magnitude_in_either_order() {
        assert_eq!(worst(&[0.5, -2.0, 1.0]).unwrap(), (1, -2.0));
        assert_eq!(worst(&[-2.0, 0.5, 1.0]).unwrap(), (0, -2.0));
        assert_eq!(worst(&[1.0, 3.0]).unwrap(), (1, 3.0));
        assert_eq!(worst(&[3.0, 1.0]).unwrap(), (0, 3.0));
        assert_eq!(worst(&[-1.5, 1.5]).unwrap(), (0, -1.5));
    }

    #[test]
    fn worst_fails_on_a_nan_or_nothing() {
        assert!(worst(&[1.0, f64::NAN, 2.0]).unwrap_err().0.contains("value 2 of the set is NaN"));
        assert!(worst(&[f64::NAN]).is_err());
        assert!(worst(&[2.0, f64::NAN]).is_err());
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn scoring_gives_signed_errors_of_the_table() {
        let fitted = fitted();
        let points = points(&fitted.table, &training(&fitted), DEFAULT_POINTS, DEFAULT_SEED).unwrap();
        let scored = score(&fitted.table, &points, &known).unwrap();
        for row in &scored {
            let (c_self, c_couple) = known(row.point.width_um, row.point.space_um).unwrap();
            assert_eq!(row.solved, [c_self, c_couple]);
            assert_eq!(row.error_pct[0], 100.0 * (row.table[0] - c_self) / c_self);
            assert!(row.error_pct[0].abs() < 0.5 && row.error_pct[1].abs() < 0.5, "{row:?}");
        }
        let text = heldout_csv(&scored);
        assert!(text.starts_with("index,kind,width_um,space_um,c_self_solved,c_couple_solved,c_self_table,c_couple_table,c_self_error_pct,c_couple_error_pct\n0,first_width_interval,"));
        assert_eq!(text.lines().count(), 17);

        let failing = |_: f64, _: f64| -> Result<(f64, f64)> { crate::error::err("reached the sweep cap") };
        assert!(score(&fitted.table, &points, &failing).is_err());
        let zero = |_: f64, _: f64| -> Result<(f64, f64)> { Ok((1e-10, 0.0)) };
        assert!(score(&fitted.table, &points, &zero).is_err());
    }

    #[test]
    fn samples_are_read_strictly() {
        let folder = std::env::temp_dir().join(format!("udcap-samples-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let header = "index,width_um,space_um,c_self,c_couple\n";
        let cases = [
            ("good", format!("{header}0,0.14,0.14,2.9e-10,1.3e-10\n1,0.56,1.12,1.2e-10,3.4e-11\n"), None),
            ("no_header", "0,0.14,0.14,2.9e-10,1.3e-10\n".to_string(), Some(":1:")),
            ("non_numeric", format!("{header}0,0.14,0.1x4,2.9e-10,1.3e-10\n"), Some(":2:")),
            ("missing_column", format!("{header}0,0.14,0.14,2.9e-10,1.3e-10\n1,0.56,1.12,1.2e-10\n"), Some(":3:")),
            ("index_skipped", format!("{header}0,0.14,0.14,2.9e-10,1.3e-10\n2,0.56,1.12,1.2e-10,3.4e-11\n"), Some(":3:")),
            ("empty", header.to_string(), Some("no samples")),
        ];
        for (name, text, fault) in cases {
            let path = folder.join(format!("{name}.csv"));
            std::fs::write(&path, text).unwrap();
            match fault {
                None => assert_eq!(read_samples(&path).unwrap(), vec![(0.14, 0.14), (0.56, 1.12)]),
                Some(needle) => {
                    let error = read_samples(&path).unwrap_err().0;
                    assert!(error.contains(&path.display().to_string()) && error.contains(needle), "{error}");
                }
            }
        }
        let _ = std::fs::remove_dir_all(folder);
    }

    #[test]
    fn a_layer_without_a_committed_table_fails() {
        let root = std::env::temp_dir().join(format!("udcap-heldout-{}", std::process::id()));
        let request = Request { kit: "sky130A".into(), layer: Some("met2".into()), seed: DEFAULT_SEED, points: DEFAULT_POINTS, jobs: Some(1), root: root.clone() };
        let error = run(&request).unwrap_err();
        assert!(error.0.contains("no committed table") && error.0.contains("tables/sky130A/met2.csv"), "{error}");
        assert!(!root.exists());
        let unknown = Request { kit: "nokit".into(), ..request };
        assert!(run(&unknown).unwrap_err().0.contains("nokit"));
    }
}
