use crate::error::Result;
use nalgebra::{DMatrix, DVector};

/// Largest misfit at a training point, relative to max(1, |value|), that a fit accepts.
pub const THROUGH_TOLERANCE: f64 = 1e-9;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kernel {
    /// r^2 ln r
    ThinPlate,
    /// r^3
    Cubic,
}

impl Kernel {
    fn at(self, r: f64) -> f64 {
        match self {
            Kernel::ThinPlate if r > 0.0 => r * r * r.ln(),
            Kernel::ThinPlate => 0.0,
            Kernel::Cubic => r * r * r,
        }
    }
}

/// A linear trend plus a radial correction through every centre, on the unit square of
/// (ln w, ln s). Both kernels are conditionally positive definite of order 2, so the linear trend
/// makes the augmented system regular for any centres that are not all on one line.
#[derive(Debug, Clone, PartialEq)]
pub struct Surrogate {
    kernel: Kernel,
    centres: Vec<[f64; 2]>,
    weights: Vec<f64>,
    trend: [f64; 3],
}

fn distance(a: [f64; 2], b: [f64; 2]) -> f64 {
    ((a[0] - b[0]).powi(2) + (a[1] - b[1]).powi(2)).sqrt()
}

impl Surrogate {
    pub fn fit(kernel: Kernel, centres: &[[f64; 2]], values: &[f64]) -> Result<Surrogate> {
        let count = centres.len();
        if count < 3 {
            crate::fail!("surrogate: {count} points; at least 3 are needed");
        }
        if values.len() != count {
            crate::fail!("surrogate: {count} points but {} values", values.len());
        }
        if let Some(index) = values.iter().position(|value| !value.is_finite()) {
            crate::fail!("surrogate: value {index} is {}", values[index]);
        }
        for (index, centre) in centres.iter().enumerate() {
            if !(centre[0].is_finite() && centre[1].is_finite()) {
                crate::fail!("surrogate: point {index} is ({}, {})", centre[0], centre[1]);
            }
            if let Some(twin) = centres[..index].iter().position(|other| other == centre) {
                crate::fail!("surrogate: points {twin} and {index} coincide at ({}, {})", centre[0], centre[1]);
            }
        }

        // augmented system [A P; P^T 0]
        let size = count + 3;
        let mut system = DMatrix::<f64>::zeros(size, size);
        let mut right = DVector::<f64>::zeros(size);
        for i in 0..count {
            for j in 0..count {
                system[(i, j)] = kernel.at(distance(centres[i], centres[j]));
            }
            let basis = [1.0, centres[i][0], centres[i][1]];
            for (k, term) in basis.into_iter().enumerate() {
                system[(i, count + k)] = term;
                system[(count + k, i)] = term;
            }
            right[i] = values[i];
        }
        let solution = match system.lu().solve(&right) {
            Some(solution) if solution.iter().all(|x| x.is_finite()) => solution,
            _ => crate::fail!("surrogate: the interpolation system of {count} points is singular (all points on one line?)"),
        };
        let surrogate = Surrogate {
            kernel,
            centres: centres.to_vec(),
            weights: solution.rows(0, count).iter().copied().collect(),
            trend: [solution[count], solution[count + 1], solution[count + 2]],
        };

        // an ill-conditioned solve shows up as a miss at its own points
        for (index, (centre, value)) in centres.iter().zip(values).enumerate() {
            let miss = (surrogate.value(*centre) - value).abs();
            if miss > THROUGH_TOLERANCE * value.abs().max(1.0) {
                crate::fail!("surrogate: misses point {index} by {miss:e}; the system is ill-conditioned");
            }
        }
        Ok(surrogate)
    }

    pub fn value(&self, point: [f64; 2]) -> f64 {
        let radial: f64 = self.centres.iter().zip(&self.weights).map(|(centre, weight)| weight * self.kernel.at(distance(point, *centre))).sum();
        radial + self.trend[0] + self.trend[1] * point[0] + self.trend[2] * point[1]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scattered() -> Vec<[f64; 2]> {
        vec![[0.0, 0.0], [1.0, 0.0], [0.0, 1.0], [1.0, 1.0], [0.5, 0.5], [0.25, 0.75], [0.8, 0.3]]
    }

    #[test]
    fn passes_through_every_point() {
        let centres = scattered();
        let values: Vec<f64> = centres.iter().map(|p| (1.0 + p[0]).ln() * 3.0 - (p[1] * 2.0).exp()).collect();
        for kernel in [Kernel::ThinPlate, Kernel::Cubic] {
            let surrogate = Surrogate::fit(kernel, &centres, &values).unwrap();
            for (centre, value) in centres.iter().zip(&values) {
                assert!((surrogate.value(*centre) - value).abs() <= 1e-12 * value.abs().max(1.0));
            }
        }
    }

    #[test]
    fn a_linear_function_is_reproduced_everywhere() {
        let centres = scattered();
        let values: Vec<f64> = centres.iter().map(|p| 2.0 - 0.7 * p[0] + 1.3 * p[1]).collect();
        let surrogate = Surrogate::fit(Kernel::ThinPlate, &centres, &values).unwrap();
        for point in [[0.1, 0.9], [0.33, 0.41], [0.99, 0.01]] {
            assert!((surrogate.value(point) - (2.0 - 0.7 * point[0] + 1.3 * point[1])).abs() < 1e-12);
        }
    }

    #[test]
    fn bad_inputs_fail() {
        let on_a_line = [[0.0, 0.0], [0.5, 0.5], [1.0, 1.0]];
        assert!(Surrogate::fit(Kernel::ThinPlate, &on_a_line, &[1.0, 2.0, 3.0]).is_err());
        let twins = [[0.0, 0.0], [1.0, 0.0], [1.0, 0.0], [0.0, 1.0]];
        assert!(Surrogate::fit(Kernel::ThinPlate, &twins, &[1.0, 2.0, 2.0, 3.0]).unwrap_err().0.contains("coincide"));
        let corners = [[0.0, 0.0], [1.0, 0.0], [0.0, 1.0]];
        assert!(Surrogate::fit(Kernel::ThinPlate, &corners, &[1.0, f64::NAN, 3.0]).is_err());
        assert!(Surrogate::fit(Kernel::ThinPlate, &corners, &[1.0, 2.0]).is_err());
        assert!(Surrogate::fit(Kernel::ThinPlate, &corners[..2], &[1.0, 2.0]).is_err());
    }
}
