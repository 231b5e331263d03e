use crate::error::Result;
use crate::worst;
use nalgebra::DMatrix;

/// Largest asymmetry max |C_ij - C_ji| / C_ii a solve may have.
pub const ASYMMETRY_LIMIT: f64 = 0.01;

#[derive(Debug, Clone, PartialEq)]
pub struct Checked {
    /// (C + C^T) / 2
    pub symmetric: DMatrix<f64>,
    pub asymmetry: f64,
}

/// max over i != j of |C_ij - C_ji| / C_ii; the diagonal must be positive.
pub fn asymmetry(raw: &DMatrix<f64>) -> Result<f64> {
    let size = raw.nrows();
    if size < 2 {
        return Ok(0.0);
    }
    let pairs = (0..size).flat_map(|i| (0..size).filter(move |&j| j != i).map(move |j| (i, j)));
    worst::greatest("capacitance matrix asymmetry", pairs.map(|(i, j)| (raw[(i, j)] - raw[(j, i)]).abs() / raw[(i, i)]))
}

/// The result checks of a solve. `error_estimate` is relative: term (i, j) counts as zero
/// within error_estimate x max(C_ii, C_jj).
pub fn check(raw: &DMatrix<f64>, error_estimate: f64) -> Result<Checked> {
    let size = raw.nrows();
    if size == 0 || raw.ncols() != size {
        crate::fail!("capacitance matrix is {} x {}, not square", raw.nrows(), raw.ncols());
    }
    if let Some(bad) = raw.iter().find(|value| !value.is_finite()) {
        crate::fail!("capacitance matrix holds {bad}");
    }
    if !(error_estimate.is_finite() && error_estimate >= 0.0) {
        crate::fail!("error estimate {error_estimate} is not a finite non-negative number");
    }
    for i in 0..size {
        if raw[(i, i)] <= 0.0 {
            crate::fail!("C[{i}][{i}] = {:e} F/m is not positive", raw[(i, i)]);
        }
    }

    let asymmetry = asymmetry(raw)?;
    if asymmetry > ASYMMETRY_LIMIT {
        crate::fail!("capacitance matrix asymmetry {:.3}% exceeds {:.0}%", 100.0 * asymmetry, 100.0 * ASYMMETRY_LIMIT);
    }
    let symmetric = (raw + raw.transpose()) * 0.5;

    for i in 0..size {
        for j in 0..size {
            let allowance = error_estimate * symmetric[(i, i)].max(symmetric[(j, j)]);
            if i != j && symmetric[(i, j)] > allowance {
                crate::fail!("C[{i}][{j}] = {:e} F/m is positive beyond the error estimate ({:e} F/m)", symmetric[(i, j)], allowance);
            }
        }
    }
    Ok(Checked { symmetric, asymmetry })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn three_lines() -> DMatrix<f64> {
        DMatrix::from_row_slice(3, 3, &[10.0, -3.0, -0.5, -3.0, 12.0, -3.0, -0.5, -3.0, 10.0])
    }

    #[test]
    fn a_good_matrix_passes_symmetrised() {
        let mut raw = three_lines();
        raw[(0, 1)] = -3.02;
        let checked = check(&raw, 1e-4).unwrap();

        // both halves of the pair take the mean, the other terms stay as solved
        assert!((checked.symmetric[(0, 1)] - -3.01).abs() < 1e-12);
        assert!((checked.symmetric[(1, 0)] - -3.01).abs() < 1e-12);
        for (i, j) in [(0, 0), (1, 1), (1, 2), (2, 1), (0, 2)] {
            assert_eq!(checked.symmetric[(i, j)], three_lines()[(i, j)], "C[{i}][{j}]");
        }
        assert!((checked.asymmetry - 0.002).abs() < 1e-12);
    }

    #[test]
    fn asymmetry_just_under_the_limit_passes_and_just_over_fails() {
        let mut raw = three_lines();
        raw[(0, 2)] = -0.5 + 0.0099 * 10.0;
        assert!(check(&raw, 1e-4).is_ok());
        raw[(0, 2)] = -0.5 + 0.0101 * 10.0;
        let error = check(&raw, 1e-4).unwrap_err();
        assert!(error.0.contains("asymmetry"), "{error}");
    }

    #[test]
    fn asymmetry_takes_the_worst_pair_in_either_order() {
        // the same difference over the smaller diagonal is the worse one
        let mut raw = DMatrix::from_row_slice(2, 2, &[10.0, -2.0, -2.0, 20.0]);
        raw[(0, 1)] = -2.05;
        assert!((asymmetry(&raw).unwrap() - 0.005).abs() < 1e-12);
        let mut swapped = DMatrix::from_row_slice(2, 2, &[20.0, -2.0, -2.0, 10.0]);
        swapped[(0, 1)] = -2.05;
        assert!((asymmetry(&swapped).unwrap() - 0.005).abs() < 1e-12);

        // two pairs, worst first or last
        let mut first = three_lines();
        first[(0, 1)] = -3.05;
        first[(1, 2)] = -3.02;
        let mut last = three_lines();
        last[(0, 1)] = -3.02;
        last[(1, 2)] = -3.05;
        assert!((asymmetry(&first).unwrap() - 0.005).abs() < 1e-12);
        assert!((asymmetry(&last).unwrap() - 0.05 / 10.0).abs() < 1e-12);
    }

    #[test]
    fn a_nan_term_fails_the_asymmetry() {
        let mut raw = three_lines();
        raw[(1, 2)] = f64::NAN;
        assert!(asymmetry(&raw).is_err());
        let mut raw = three_lines();
        raw[(2, 2)] = f64::NAN;
        assert!(asymmetry(&raw).is_err());
    }

    #[test]
    fn positive_coupling_within_the_estimate_passes_beyond_it_fails() {
        let mut raw = three_lines();
        raw[(0, 2)] = 0.9e-3;
        raw[(2, 0)] = 0.9e-3;
        assert!(check(&raw, 1e-4).is_ok());
        raw[(0, 2)] = 1.1e-3;
        raw[(2, 0)] = 1.1e-3;
        let error = check(&raw, 1e-4).unwrap_err();
        assert!(error.0.contains("C[0][2]"), "{error}");
    }

    #[test]
    fn a_non_positive_diagonal_fails() {
        for value in [0.0, -1.0] {
            let mut raw = three_lines();
            raw[(1, 1)] = value;
            let error = check(&raw, 1e-4).unwrap_err();
            assert!(error.0.contains("C[1][1]"), "{error}");
        }
    }

    #[test]
    fn a_broken_matrix_fails() {
        let mut raw = three_lines();
        raw[(2, 1)] = f64::NAN;
        assert!(check(&raw, 1e-4).is_err());
        assert!(check(&DMatrix::zeros(2, 3), 1e-4).is_err());
        assert!(check(&three_lines(), f64::NAN).is_err());
    }
}
