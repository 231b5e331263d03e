use super::fit::{fit_folder, pool};
use super::sample::{round_significant, DIGITS};
use super::table::{self, Table};
use crate::error::{Error, Result};
use crate::files;
use crate::stack::Stack;
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub const DEFAULT_SEED: u64 = 1;
pub const DEFAULT_POINTS: usize = 16;

/// Axis-interval points and corner cells, placed before the Halton draws.
pub const PLACED_POINTS: usize = 8;

/// Most Halton draws tried for one layer before the placement fails.
pub const HALTON_DRAWS: u64 = 10_000;

/// Two sizes this close (relative) are taken as the same grid line or point.
const SAME: f64 = 1e-9;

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

/// Halton points in bases 2 and 3 under a seeded digit-permutation scramble: every digit position
/// of every base gets its own random permutation of the digits, drawn by Fisher-Yates from
/// SplitMix64. Positions run to below 1e-16, so the trailing zero digits are permuted too.
pub struct ScrambledHalton {
    bases: [u64; 2],
    permutations: [Vec<Vec<u64>>; 2],
}

impl ScrambledHalton {
    pub fn new(seed: u64) -> ScrambledHalton {
        let mut random = SplitMix64(seed);
        let bases = [2u64, 3];
        let permutations = bases.map(|base| {
            let positions = (16.0 / (base as f64).log10()).ceil() as usize;
            (0..positions)
                .map(|_| {
                    let mut digits: Vec<u64> = (0..base).collect();
                    for last in (1..digits.len()).rev() {
                        let pick = (random.next() % (last as u64 + 1)) as usize;
                        digits.swap(last, pick);
                    }
                    digits
                })
                .collect()
        });
        ScrambledHalton { bases, permutations }
    }

    /// Point `index` on the unit square.
    pub fn point(&self, index: u64) -> [f64; 2] {
        let mut point = [0.0; 2];
        for (axis, &base) in self.bases.iter().enumerate() {
            let mut rest = index;
            let mut scale = 1.0 / base as f64;
            for permutation in &self.permutations[axis] {
                point[axis] += permutation[(rest % base) as usize] as f64 * scale;
                rest /= base;
                scale /= base as f64;
            }
        }
        point
    }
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

/// Log-midpoint of the interval holding the axis' log-centre, the upper one where the centre is a line.
fn central_middle(axis: &[f64]) -> f64 {
    let centre = (axis[0] * axis[axis.len() - 1]).sqrt();
    let lower = axis.partition_point(|&line| line <= centre).clamp(1, axis.len() - 1) - 1;
    log_middle(axis[lower], axis[lower + 1])
}

/// Why a point may not be held out, if it may not.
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

/// The held-out points of a table: the log-midpoints of the first and last interval of each axis
/// (the other axis at `central_middle`), the centres of the four corner cells, then scrambled
/// Halton draws to `count` in all. Every point lies inside the table and off every grid line,
/// node and training point.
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

/// Index and signed value of the largest magnitude; a NaN or an empty list fails, ties go to the first.
pub fn worst(errors: &[f64]) -> Result<(usize, f64)> {
    if let Some(index) = errors.iter().position(|error| error.is_nan()) {
        crate::fail!("heldout: error {index} is NaN");
    }
    let mut found: Option<(usize, f64)> = None;
    for (index, &error) in errors.iter().enumerate() {
        if found.is_none_or(|(_, top)| error.abs() > top.abs()) {
            found = Some((index, error));
        }
    }
    found.ok_or_else(|| Error("heldout: no errors to pick from".into()))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Scored {
    pub point: Point,
    pub solved: [f64; 2],
    pub table: [f64; 2],
    /// 100 (table - solved) / solved
    pub error_pct: [f64; 2],
}

/// Solves every point side by side in the current pool, results in point order.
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

/// Training points of build/fit/KIT/LAYER/samples.csv: (width, space) in um.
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
    /// tables/ is read and build/ written under this folder
    pub root: PathBuf,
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
    let table = table::read(&table_file)?;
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
