use super::model::{Kernel, Surrogate};
use crate::error::Result;
use rayon::prelude::*;

/// Candidate positions per axis, at k / 16 of each log axis.
pub const CANDIDATES_PER_AXIS: usize = 17;

/// Significant digits of a candidate's score before candidates are compared.
pub const SCORE_DIGITS: usize = 4;

/// Scores under this count as zero. A relative error of 1e-9 is far below the solve's own
/// tolerance, and below it only rounding noise would choose.
pub const SCORE_FLOOR: f64 = 1e-9;

pub const MIN_BUDGET: usize = 5;

/// Significant digits of every width, spacing and capacitance written.
pub const DIGITS: usize = 6;

/// Rounds to `digits` significant digits through the decimal text, so that every machine agrees.
pub fn round_significant(value: f64, digits: usize) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    format!("{:.*e}", digits - 1, value).parse().unwrap_or(f64::NAN)
}

/// Table range of one layer in um: width from the LEF minimum to 4x, spacing to 8x.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Range {
    pub width_min: f64,
    pub width_max: f64,
    pub space_min: f64,
    pub space_max: f64,
}

impl Range {
    pub fn from_minimum(width: f64, space: f64) -> Result<Range> {
        if !(width.is_finite() && width > 0.0 && space.is_finite() && space > 0.0) {
            crate::fail!("range: minimum width {width} um and spacing {space} um must be positive");
        }
        Ok(Range {
            width_min: round_significant(width, DIGITS),
            width_max: round_significant(4.0 * width, DIGITS),
            space_min: round_significant(space, DIGITS),
            space_max: round_significant(8.0 * space, DIGITS),
        })
    }

    /// Position on the unit square of (ln w, ln s).
    pub fn unit(&self, width: f64, space: f64) -> [f64; 2] {
        [
            (width / self.width_min).ln() / (self.width_max / self.width_min).ln(),
            (space / self.space_min).ln() / (self.space_max / self.space_min).ln(),
        ]
    }

    /// Width at a unit position, rounded as written.
    pub fn width_at(&self, u: f64) -> f64 {
        match u {
            0.0 => self.width_min,
            1.0 => self.width_max,
            _ => round_significant(self.width_min * (self.width_max / self.width_min).powf(u), DIGITS),
        }
    }

    pub fn space_at(&self, v: f64) -> f64 {
        match v {
            0.0 => self.space_min,
            1.0 => self.space_max,
            _ => round_significant(self.space_min * (self.space_max / self.space_min).powf(v), DIGITS),
        }
    }

    pub fn describe(&self) -> String {
        format!("width {} to {} um, space {} to {} um", self.width_min, self.width_max, self.space_min, self.space_max)
    }
}

/// One training solve, in solve order.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub candidate: usize,
    pub width_um: f64,
    pub space_um: f64,
    pub c_self: f64,
    pub c_couple: f64,
}

/// Candidate index: width position major, spacing position minor.
pub fn candidate_position(index: usize) -> [f64; 2] {
    let last = (CANDIDATES_PER_AXIS - 1) as f64;
    [(index / CANDIDATES_PER_AXIS) as f64 / last, (index % CANDIDATES_PER_AXIS) as f64 / last]
}

fn candidate_index(width_step: usize, space_step: usize) -> usize {
    width_step * CANDIDATES_PER_AXIS + space_step
}

/// Four corners, then the centre.
pub fn first_candidates() -> [usize; 5] {
    let last = CANDIDATES_PER_AXIS - 1;
    [candidate_index(0, 0), candidate_index(0, last), candidate_index(last, 0), candidate_index(last, last), candidate_index(last / 2, last / 2)]
}

/// ln c_self and ln c_couple, each a radial interpolant through every solve. The table uses the
/// thin-plate spline, which has no shape parameter to tune and is the interpolant of least bending
/// energy in two dimensions, so it neither oscillates nor needs a scale picked per layer.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub range: Range,
    pub c_self: Surrogate,
    pub c_couple: Surrogate,
}

impl Pair {
    pub fn fit(range: Range, samples: &[Sample], kernel: Kernel) -> Result<Pair> {
        let centres: Vec<[f64; 2]> = samples.iter().map(|sample| range.unit(sample.width_um, sample.space_um)).collect();
        let ln_self: Vec<f64> = samples.iter().map(|sample| sample.c_self.ln()).collect();
        let ln_couple: Vec<f64> = samples.iter().map(|sample| sample.c_couple.ln()).collect();
        Ok(Pair { range, c_self: Surrogate::fit(kernel, &centres, &ln_self)?, c_couple: Surrogate::fit(kernel, &centres, &ln_couple)? })
    }

    /// ln c_self and ln c_couple at a point in um.
    pub fn ln_values(&self, width: f64, space: f64) -> [f64; 2] {
        let point = self.range.unit(width, space);
        [self.c_self.value(point), self.c_couple.value(point)]
    }
}

/// The error estimate that picks the next solve. Two interpolants of the same solves with the same
/// linear trend, the thin-plate spline and the cubic r^3, agree at every solve and on any function
/// linear in (ln w, ln s); their gap at a candidate, the larger over ln c_self and ln c_couple
/// (a relative error of c), is taken as the estimated error there.
pub fn estimated_error(thin_plate: &Pair, cubic: &Pair, width: f64, space: f64) -> f64 {
    let a = thin_plate.ln_values(width, space);
    let b = cubic.ln_values(width, space);
    (a[0] - b[0]).abs().max((a[1] - b[1]).abs())
}

fn checked(candidate: usize, width_um: f64, space_um: f64, values: Result<(f64, f64)>) -> Result<Sample> {
    let (c_self, c_couple) = values?;
    if !(c_self.is_finite() && c_self > 0.0 && c_couple.is_finite() && c_couple > 0.0) {
        crate::fail!("fit: the solve at width {width_um} um, space {space_um} um gave c_self {c_self:e} and c_couple {c_couple:e} F/m; both must be positive");
    }
    Ok(Sample { candidate, width_um, space_um, c_self, c_couple })
}

/// Spends exactly `budget` solves: the corners and the centre side by side in the current rayon
/// pool, then one at a time at the candidate with the largest estimated error.
pub fn choose<F>(range: Range, budget: usize, solver: &F) -> Result<Vec<Sample>>
where
    F: Fn(f64, f64) -> Result<(f64, f64)> + Sync,
{
    let candidates = CANDIDATES_PER_AXIS * CANDIDATES_PER_AXIS;
    if budget < MIN_BUDGET {
        crate::fail!("fit: budget {budget} is under {MIN_BUDGET} (four corners and the centre)");
    }
    if budget > candidates {
        crate::fail!("fit: budget {budget} is over the {candidates} candidates");
    }
    let geometry = |index: usize| {
        let position = candidate_position(index);
        (range.width_at(position[0]), range.space_at(position[1]))
    };

    // corners and centre
    let first: Vec<Result<Sample>> = first_candidates()
        .par_iter()
        .map(|&index| {
            let (width, space) = geometry(index);
            checked(index, width, space, solver(width, space))
        })
        .collect();
    let mut samples = first.into_iter().collect::<Result<Vec<Sample>>>()?;

    // largest estimated error
    let mut trained = vec![false; candidates];
    for sample in &samples {
        trained[sample.candidate] = true;
    }
    while samples.len() < budget {
        let thin_plate = Pair::fit(range, &samples, Kernel::ThinPlate)?;
        let cubic = Pair::fit(range, &samples, Kernel::Cubic)?;
        let mut best: Option<(usize, f64)> = None;
        for index in (0..candidates).filter(|&index| !trained[index]) {
            let (width, space) = geometry(index);
            let estimate = estimated_error(&thin_plate, &cubic, width, space);
            if estimate.is_nan() {
                crate::fail!("fit: the estimated error at candidate {index} is NaN");
            }
            let score = if estimate < SCORE_FLOOR { 0.0 } else { round_significant(estimate, SCORE_DIGITS) };
            if best.is_none_or(|(_, top)| score > top) {
                best = Some((index, score));
            }
        }
        let Some((index, _)) = best else { crate::fail!("fit: no candidate left") };
        let (width, space) = geometry(index);
        samples.push(checked(index, width, space, solver(width, space))?);
        trained[index] = true;
    }
    Ok(samples)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn range() -> Range {
        Range::from_minimum(0.14, 0.14).unwrap()
    }

    /// c = a w^p s^-q + b w, F/m with w and s in um
    fn known(width: f64, space: f64, a: f64, p: f64, q: f64, b: f64) -> f64 {
        a * width.powf(p) * space.powf(-q) + b * width
    }

    fn known_pair(width: f64, space: f64) -> (f64, f64) {
        (known(width, space, 6.0e-11, 0.4, 0.35, 2.0e-10), known(width, space, 2.5e-11, 0.6, 0.8, 4.0e-12))
    }

    fn solver(width: f64, space: f64) -> Result<(f64, f64)> {
        Ok(known_pair(width, space))
    }

    #[test]
    fn rounding_keeps_six_digits() {
        assert_eq!(round_significant(0.1518294, 6), 0.151829);
        assert_eq!(round_significant(2.885325e-10, 6), 2.88533e-10);
        assert_eq!(round_significant(0.0, 6), 0.0);
    }

    #[test]
    fn range_runs_to_four_and_eight_times() {
        let range = range();
        assert_eq!((range.width_min, range.width_max, range.space_min, range.space_max), (0.14, 0.56, 0.14, 1.12));
        assert_eq!(range.unit(0.56, 0.14), [1.0, 0.0]);
        assert!(Range::from_minimum(0.0, 0.14).is_err());
        assert!(Range::from_minimum(0.14, f64::NAN).is_err());
    }

    #[test]
    fn a_budget_under_five_fails() {
        let error = choose(range(), 4, &solver).unwrap_err();
        assert!(error.0.contains("budget 4"), "{error}");
        assert_eq!(choose(range(), 5, &solver).unwrap().len(), 5);
    }

    #[test]
    fn a_failed_solve_fails_the_fit() {
        let failing = |width: f64, space: f64| -> Result<(f64, f64)> {
            if width > 0.3 && space > 0.3 { crate::error::err("reached the sweep cap") } else { solver(width, space) }
        };
        assert!(choose(range(), 8, &failing).unwrap_err().0.contains("sweep cap"));
        let negative = |_: f64, _: f64| -> Result<(f64, f64)> { Ok((1e-10, -1e-12)) };
        assert!(choose(range(), 5, &negative).is_err());
    }

    #[test]
    fn the_budget_is_spent_exactly_on_distinct_candidates() {
        let samples = choose(range(), 24, &solver).unwrap();
        assert_eq!(samples.len(), 24);
        let mut seen: Vec<usize> = samples.iter().map(|sample| sample.candidate).collect();
        assert_eq!(&seen[..5], &first_candidates());
        seen.sort();
        seen.dedup();
        assert_eq!(seen.len(), 24);
    }

    #[test]
    fn fits_a_known_function_from_24_points() {
        let range = range();
        let samples = choose(range, 24, &solver).unwrap();
        let surrogate = Pair::fit(range, &samples, Kernel::ThinPlate).unwrap();

        // off-grid points: a 9 x 9 lattice at odd 1/18ths of each log axis, none a candidate
        let mut worst: f64 = 0.0;
        for i in 0..9 {
            for j in 0..9 {
                let (u, v) = ((2 * i + 1) as f64 / 18.0, (2 * j + 1) as f64 / 18.0);
                let width = 0.14 * 4f64.powf(u);
                let space = 0.14 * 8f64.powf(v);
                let ln = surrogate.ln_values(width, space);
                let (c_self, c_couple) = known_pair(width, space);
                worst = worst.max((ln[0].exp() / c_self - 1.0).abs()).max((ln[1].exp() / c_couple - 1.0).abs());
            }
        }
        assert!(worst < 1e-3, "worst relative error {worst:e}");
    }

    #[test]
    fn the_surrogate_passes_through_its_solves() {
        let range = range();
        let samples = choose(range, 24, &solver).unwrap();
        let surrogate = Pair::fit(range, &samples, Kernel::ThinPlate).unwrap();
        for sample in &samples {
            let ln = surrogate.ln_values(sample.width_um, sample.space_um);
            assert!((ln[0].exp() / sample.c_self - 1.0).abs() < 1e-9);
            assert!((ln[1].exp() / sample.c_couple - 1.0).abs() < 1e-9);
        }
    }

    #[test]
    fn equal_scores_go_to_the_lower_candidate() {
        // a power law is linear in (ln w, ln s): every estimate is zero and the order is the index order
        let power = |width: f64, space: f64| -> Result<(f64, f64)> { Ok((1e-10 * width.powf(0.3), 2e-11 / space)) };
        let samples = choose(range(), 8, &power).unwrap();
        let later: Vec<usize> = samples[5..].iter().map(|sample| sample.candidate).collect();
        assert_eq!(later, vec![1, 2, 3]);
    }
}
