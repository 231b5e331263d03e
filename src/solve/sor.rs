use crate::error::Result;
use crate::mesh::{Mesh, Owner};
use crate::solve::charge::{ChargeLinks, Stencil};
use crate::worst;

/// Sweeps over which contractions are measured.
pub const WINDOW: usize = 16;
/// Every STRIDE-th sweep measures its change; summing the change costs as much as the sweep.
pub const STRIDE: usize = 4;

/// Lexicographic relaxation of the free nodes. The potential is held with `pad` zero nodes
/// before and after the grid, so every neighbour index is valid; a missing neighbour has weight 0.
pub struct Sweeper {
    nx: usize,
    pad: usize,
    nodes: usize,
    /// Free nodes as runs [start, end) along x
    runs: Vec<(usize, usize)>,
    /// East, west, north and south couplings over their sum
    weights: Vec<[f64; 4]>,
}

impl Sweeper {
    pub fn new(mesh: &Mesh, stencil: &Stencil) -> Sweeper {
        let nx = mesh.nx();
        let nodes = mesh.nodes();
        let mut runs = Vec::new();
        let mut weights = vec![[0.0; 4]; nodes];
        for k in 0..mesh.nz() {
            let mut start = None;
            for i in 0..=nx {
                let p = k * nx + i;
                let free = i < nx && mesh.owner[p] == Owner::Free;
                match (free, start) {
                    (true, None) => start = Some(p),
                    (false, Some(first)) => {
                        runs.push((first, p));
                        start = None;
                    }
                    _ => {}
                }
                if free {
                    let mut couplings = [0.0; 4];
                    for (q, coupling) in stencil.neighbours(p) {
                        let slot = if q == p + 1 {
                            0
                        } else if q + 1 == p {
                            1
                        } else if q > p {
                            2
                        } else {
                            3
                        };
                        couplings[slot] = coupling;
                    }
                    let sum: f64 = couplings.iter().sum();
                    weights[p] = couplings.map(|coupling| coupling / sum);
                }
            }
        }
        Sweeper { nx, pad: nx + 1, nodes, runs, weights }
    }

    pub fn free_nodes(&self) -> usize {
        self.runs.iter().map(|(start, end)| end - start).sum()
    }

    /// A padded potential from node values.
    pub fn padded(&self, potential: &[f64]) -> Vec<f64> {
        let mut padded = vec![0.0; self.nodes + 2 * self.pad];
        padded[self.pad..self.pad + self.nodes].copy_from_slice(potential);
        padded
    }

    pub fn nodes_of<'a>(&self, padded: &'a [f64]) -> &'a [f64] {
        &padded[self.pad..self.pad + self.nodes]
    }

    /// One sweep.
    pub fn sweep(&self, padded: &mut [f64], omega: f64) {
        self.sweep_with::<false>(padded, omega);
    }

    /// One sweep; returns the squared norms of the change and of the new free potential.
    pub fn sweep_measured(&self, padded: &mut [f64], omega: f64) -> (f64, f64) {
        self.sweep_with::<true>(padded, omega)
    }

    fn sweep_with<const MEASURE: bool>(&self, padded: &mut [f64], omega: f64) -> (f64, f64) {
        let (nx, pad) = (self.nx, self.pad);
        let keep = 1.0 - omega;
        let mut change = 0.0;
        let mut norm = 0.0;
        for &(start, end) in &self.runs {
            let row = &mut padded[start + pad - nx..end + pad + nx];
            let weights = &self.weights[start..end];
            // the west neighbour is the value just set, carried in a register
            let mut previous = row[nx - 1];
            for (offset, &[east, west, north, south]) in weights.iter().enumerate() {
                let q = offset + nx;
                let old = row[q];
                let rest = omega * (east * row[q + 1] + north * row[q + nx] + south * row[q - nx]) + keep * old;
                let next = rest + (omega * west) * previous;
                row[q] = next;
                previous = next;
                if MEASURE {
                    let step = next - old;
                    change += step * step;
                    norm += next * next;
                }
            }
        }
        (change, norm)
    }
}

/// Spectral radius mu of the Jacobi iteration and the Lanczos steps that measured it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct JacobiRadius {
    pub mu: f64,
    pub steps: usize,
}

const LANCZOS_MIN_STEPS: usize = 30;
const LANCZOS_CHECK_EVERY: usize = 10;
/// Settled when the estimate of 1 - mu is within this fraction of its value a third of the steps ago
const LANCZOS_SETTLED: f64 = 0.95;

/// Lanczos steps on D^-1/2 A D^-1/2 of the free nodes, started from the constant potential: its
/// smallest eigenvalue is 1 - mu, and mu^2 is the Gauss-Seidel contraction of this consistently
/// ordered system. The estimate comes from above and is taken once it has settled; one that has
/// not settled in `max_steps` fails.
// Ratios of Gauss-Seidel change norms over the first sweeps see the transient rather than the
// slowest mode and read far too low on graded meshes, so they are not used for omega.
pub fn jacobi_radius(mesh: &Mesh, stencil: &Stencil, max_steps: usize) -> Result<JacobiRadius> {
    let (nx, nodes) = (mesh.nx(), mesh.nodes());
    let pad = nx + 1;
    let free: Vec<bool> = mesh.owner.iter().map(|&owner| owner == Owner::Free).collect();
    let root: Vec<f64> = (0..nodes).map(|p| stencil.neighbours(p).map(|(_, coupling)| coupling).sum::<f64>().sqrt()).collect();
    let scaled = |couplings: &[f64], step: usize| -> Vec<f64> {
        (0..nodes)
            .map(|p| if p + step < nodes && free[p] && free[p + step] { couplings[p] / (root[p] * root[p + step]) } else { 0.0 })
            .collect()
    };
    let east = scaled(&stencil.east, 1);
    let north = scaled(&stencil.north, nx);
    let free_nodes: Vec<usize> = (0..nodes).filter(|&p| free[p]).collect();

    // padded vectors, node p at p + pad
    let apply = |x: &[f64], y: &mut [f64]| {
        for &p in &free_nodes {
            let q = p + pad;
            let west = if p >= 1 { east[p - 1] } else { 0.0 };
            let south = if p >= nx { north[p - nx] } else { 0.0 };
            y[q] = x[q] - (east[p] * x[q + 1] + west * x[q - 1] + north[p] * x[q + nx] + south * x[q - nx]);
        }
    };
    let mut v = vec![0.0; nodes + 2 * pad];
    for &p in &free_nodes {
        v[p + pad] = root[p];
    }
    let norm = v.iter().map(|x| x * x).sum::<f64>().sqrt();
    if norm == 0.0 {
        return Ok(JacobiRadius { mu: 0.0, steps: 0 });
    }
    v.iter_mut().for_each(|x| *x /= norm);

    let mut previous = vec![0.0; v.len()];
    let mut w = vec![0.0; v.len()];
    let mut alphas = Vec::new();
    let mut betas = Vec::new();
    let mut beta = 0.0;
    let mut estimates: Vec<f64> = Vec::new();
    for step in 1..=max_steps.max(LANCZOS_MIN_STEPS) {
        apply(&v, &mut w);
        let alpha: f64 = free_nodes.iter().map(|&p| w[p + pad] * v[p + pad]).sum();
        for &p in &free_nodes {
            let q = p + pad;
            w[q] -= alpha * v[q] + beta * previous[q];
        }
        alphas.push(alpha);
        beta = free_nodes.iter().map(|&p| w[p + pad] * w[p + pad]).sum::<f64>().sqrt();

        if step % LANCZOS_CHECK_EVERY == 0 || beta == 0.0 {
            let smallest = smallest_eigenvalue(&alphas, &betas);
            estimates.push(smallest);
            let settled = step >= LANCZOS_MIN_STEPS && smallest >= LANCZOS_SETTLED * estimates[(estimates.len() * 2 / 3).saturating_sub(1)];
            if settled || beta == 0.0 {
                return Ok(JacobiRadius { mu: 1.0 - smallest, steps: step });
            }
        }
        betas.push(beta);
        for &p in &free_nodes {
            let q = p + pad;
            previous[q] = v[q];
            v[q] = w[q] / beta;
        }
    }
    let last = estimates.last().map_or(String::from("none"), |estimate| format!("1 - mu = {estimate:.3e}"));
    crate::fail!("Lanczos estimate of the Jacobi contraction did not settle in {} steps (last {last}); no omega", alphas.len())
}

/// Smallest eigenvalue of the symmetric tridiagonal matrix (diagonal, off-diagonal), by
/// bisection on the Sturm count; every eigenvalue here lies in [0, 2].
fn smallest_eigenvalue(diagonal: &[f64], off: &[f64]) -> f64 {
    let below = |x: f64| {
        let mut count = 0;
        let mut pivot = 1.0;
        for (index, &alpha) in diagonal.iter().enumerate() {
            let coupling = if index == 0 { 0.0 } else { off[index - 1] };
            pivot = alpha - x - if index == 0 { 0.0 } else { coupling * coupling / pivot };
            if pivot == 0.0 {
                pivot = -1e-300;
            }
            if pivot < 0.0 {
                count += 1;
            }
        }
        count
    };
    let (mut low, mut high) = (0.0, 2.0);
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if below(middle) >= 1 {
            high = middle;
        } else {
            low = middle;
        }
    }
    0.5 * (low + high)
}

/// Over-relaxation factor for a Gauss-Seidel contraction.
pub fn optimal_omega(rho_gauss_seidel: f64) -> f64 {
    2.0 / (1.0 + (1.0 - rho_gauss_seidel.clamp(0.0, 1.0)).sqrt())
}

/// SOR contraction for a consistently ordered system with Gauss-Seidel contraction rho_gs.
pub fn sor_contraction(rho_gauss_seidel: f64, omega: f64) -> f64 {
    let jacobi = rho_gauss_seidel.clamp(0.0, 1.0).sqrt();
    let discriminant = (omega * jacobi).powi(2) - 4.0 * (omega - 1.0);
    if discriminant <= 0.0 {
        (omega - 1.0).abs()
    } else {
        let root = 0.5 * (omega * jacobi + discriminant.sqrt());
        (root * root).max((omega - 1.0).abs())
    }
}

/// Sweeps for the relative change to fall from 1 to the stopping threshold at contraction rho.
pub fn predicted_sweeps(rho: f64, tol: f64) -> usize {
    if rho <= 0.0 {
        return 1;
    }
    if rho >= 1.0 {
        return usize::MAX;
    }
    ((tol * (1.0 - rho)).ln() / rho.ln()).ceil() as usize
}

#[derive(Debug, Clone, Copy)]
pub struct RowSettings {
    pub omega: f64,
    pub tol: f64,
    /// Contraction predicted from theory; the measured one is never taken below it
    pub rho_floor: f64,
    pub sweep_cap: usize,
}

#[derive(Debug, Clone)]
pub struct RowOutcome {
    pub potential: Vec<f64>,
    pub charges: Vec<f64>,
    /// Estimated remaining error of each charge, same unit
    pub charge_errors: Vec<f64>,
    pub sweeps: usize,
    pub rho: f64,
    pub relative_change: f64,
    pub converged: bool,
}

/// SOR until the relative change ||U(i+1) - U(i)|| / ||U(i+1)|| falls below tol (1 - rho),
/// rho the contraction of successive changes over the last WINDOW sweeps, or the cap is reached.
/// The relative change is equation (14) of "An Efficient Algorithm for the Parameter Extraction
/// of 3-D Interconnect Structures in the VLSI Circuits: Domain-Decomposition Method" (section
/// IV); the factor 1 - rho puts the remaining error, not the last step, below tol.
pub fn relax(sweeper: &Sweeper, links: &ChargeLinks, padded: &mut [f64], settings: RowSettings) -> Result<RowOutcome> {
    let samples = WINDOW / STRIDE;
    let mut changes: Vec<f64> = Vec::new();
    let mut charge_history: Vec<Vec<f64>> = Vec::new();
    let mut sweeps = 0;
    let mut rho = 1.0;
    let mut relative_change = f64::INFINITY;
    let mut converged = false;
    while sweeps < settings.sweep_cap {
        sweeps += 1;
        if sweeps % STRIDE != 0 {
            sweeper.sweep(padded, settings.omega);
            continue;
        }
        let (change, norm) = sweeper.sweep_measured(padded, settings.omega);
        changes.push(change.sqrt());
        charge_history.push(links.charges(sweeper.nodes_of(padded)));
        if charge_history.len() > samples + 1 {
            charge_history.remove(0);
        }
        relative_change = if norm > 0.0 { (change / norm).sqrt() } else { f64::INFINITY };
        if changes.len() > samples {
            let last = changes.len() - 1;
            rho = (changes[last] / changes[last - samples]).powf(1.0 / WINDOW as f64).max(settings.rho_floor);
            if rho < 1.0 && relative_change < settings.tol * (1.0 - rho) {
                converged = true;
                break;
            }
        }
    }

    let charges = links.charges(sweeper.nodes_of(padded));
    let amplification = if rho < 1.0 { rho / (1.0 - rho) } else { f64::INFINITY };
    let mut charge_errors = Vec::with_capacity(charges.len());
    for net in 0..charges.len() {
        charge_errors.push(charge_step(&charge_history, net)? * amplification);
    }
    Ok(RowOutcome { potential: sweeper.nodes_of(padded).to_vec(), charges, charge_errors, sweeps, rho, relative_change, converged })
}

/// Mean change of one charge per sweep, the largest over spans of half to all of the window,
/// so one oscillation cannot hide the drift. Infinite with fewer than two samples.
fn charge_step(history: &[Vec<f64>], net: usize) -> Result<f64> {
    let Some(last) = history.len().checked_sub(1).filter(|&last| last > 0) else {
        return Ok(f64::INFINITY);
    };
    let steps = (last.div_ceil(2)..=last).map(|span| (history[last][net] - history[last - span][net]).abs() / (span * STRIDE) as f64);
    worst::greatest(&format!("charge step of net {net}"), steps)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mesh;
    use crate::section::{Band, Bottom, CrossSection, Net, Rect};
    use nalgebra::DMatrix;

    fn small_section() -> CrossSection {
        CrossSection {
            x_min: 0.0,
            x_max: 3.0,
            z_min: 0.0,
            z_max: 2.0,
            bottom: Bottom::Ground,
            bands: vec![Band { z0: 0.0, z1: 0.7, eps_r: 3.9 }, Band { z0: 0.7, z1: 2.0, eps_r: 6.0 }],
            nets: vec![
                Net { name: "a".into(), rects: vec![Rect { x0: 0.8, x1: 1.3, z0: 0.7, z1: 1.0 }] },
                Net { name: "b".into(), rects: vec![Rect { x0: 1.8, x1: 2.3, z0: 0.7, z1: 1.0 }] },
            ],
            grounded: Vec::new(),
        }
    }

    #[test]
    fn omega_and_contraction_follow_the_sor_theory() {
        assert_eq!(optimal_omega(0.0), 1.0);
        assert!((optimal_omega(0.99) - 2.0 / 1.1).abs() < 1e-12);
        for rho_gauss_seidel in [0.5, 0.9, 0.999] {
            let best = optimal_omega(rho_gauss_seidel);
            assert!((sor_contraction(rho_gauss_seidel, best) - (best - 1.0)).abs() < 1e-6);
            assert!((sor_contraction(rho_gauss_seidel, 1.0) - rho_gauss_seidel).abs() < 1e-12);
            // either side of the best factor is slower
            assert!(sor_contraction(rho_gauss_seidel, best - 0.02) > best - 1.0);
            assert!(sor_contraction(rho_gauss_seidel, (best + 0.02).min(1.999)) > best - 1.0);
        }
    }

    #[test]
    fn predicted_sweeps_reach_the_threshold() {
        // 0.5^n < 1e-3 x 0.5 first at n = 11
        assert_eq!(predicted_sweeps(0.5, 1e-3), 11);
        assert_eq!(predicted_sweeps(1.0, 1e-3), usize::MAX);
        assert_eq!(predicted_sweeps(0.0, 1e-3), 1);
    }

    #[test]
    fn bisection_finds_the_smallest_eigenvalue() {
        let diagonal = [1.2, 0.9, 1.5, 0.4, 1.1];
        let off = [0.3, 0.2, 0.5, 0.1];
        let matrix = DMatrix::from_fn(5, 5, |i, j| {
            if i == j {
                diagonal[i]
            } else if i + 1 == j {
                off[i]
            } else if j + 1 == i {
                off[j]
            } else {
                0.0
            }
        });
        let smallest = matrix.symmetric_eigenvalues().iter().fold(f64::INFINITY, |low, &value| low.min(value));
        assert!((smallest_eigenvalue(&diagonal, &off) - smallest).abs() < 1e-12);
    }

    #[test]
    fn lanczos_finds_the_jacobi_radius_of_a_small_grid() {
        let mesh = mesh::build(&small_section(), 0).unwrap();
        let stencil = Stencil::new(&mesh);
        let free: Vec<usize> = (0..mesh.nodes()).filter(|&p| mesh.owner[p] == Owner::Free).collect();
        let position = |p: usize| free.iter().position(|&q| q == p);
        let diagonal: Vec<f64> = free.iter().map(|&p| stencil.neighbours(p).map(|(_, coupling)| coupling).sum()).collect();
        let mut scaled = DMatrix::identity(free.len(), free.len());
        for (row, &p) in free.iter().enumerate() {
            for (q, coupling) in stencil.neighbours(p) {
                if let Some(column) = position(q) {
                    scaled[(row, column)] = -coupling / (diagonal[row] * diagonal[column]).sqrt();
                }
            }
        }
        let smallest = scaled.symmetric_eigenvalues().iter().fold(f64::INFINITY, |low, &value| low.min(value));
        let radius = jacobi_radius(&mesh, &stencil, 5000).unwrap();
        let measured = 1.0 - radius.mu;
        assert!(
            measured >= smallest * (1.0 - 1e-9) && measured < smallest * 1.05,
            "Lanczos {measured}, dense {smallest}, {} steps",
            radius.steps
        );
    }

    #[test]
    fn relaxation_meets_gauss_law_at_every_free_node() {
        let mesh = mesh::build(&small_section(), 0).unwrap();
        let stencil = Stencil::new(&mesh);
        let links = ChargeLinks::new(&mesh, &stencil);
        let sweeper = Sweeper::new(&mesh, &stencil);
        let fixed = crate::solve::driven_potential(&mesh.owner, 0);
        let mut padded = sweeper.padded(&fixed);
        let radius = jacobi_radius(&mesh, &stencil, 5000).unwrap();
        let omega = optimal_omega(radius.mu * radius.mu);
        let settings = RowSettings { omega, tol: 1e-10, rho_floor: sor_contraction(radius.mu * radius.mu, omega), sweep_cap: 100_000 };
        let outcome = relax(&sweeper, &links, &mut padded, settings).unwrap();
        assert!(outcome.converged);
        assert!(outcome.charges[0] > 0.0 && outcome.charges[1] < 0.0);
        for (p, (owner, value)) in mesh.owner.iter().zip(&fixed).enumerate() {
            match owner {
                Owner::Free => assert!(stencil.residual(&outcome.potential, p).abs() < 1e-7),
                _ => assert_eq!(outcome.potential[p], *value),
            }
        }
    }

    #[test]
    fn a_row_stops_at_its_cap() {
        let mesh = mesh::build(&small_section(), 0).unwrap();
        let stencil = Stencil::new(&mesh);
        let links = ChargeLinks::new(&mesh, &stencil);
        let sweeper = Sweeper::new(&mesh, &stencil);
        let fixed = crate::solve::driven_potential(&mesh.owner, 1);
        let mut padded = sweeper.padded(&fixed);
        let settings = RowSettings { omega: 1.5, tol: 1e-10, rho_floor: 0.0, sweep_cap: 20 };
        let outcome = relax(&sweeper, &links, &mut padded, settings).unwrap();
        assert!(!outcome.converged);
        assert_eq!(outcome.sweeps, 20);
    }

    #[test]
    fn an_unsettled_lanczos_estimate_fails() {
        let stack = crate::kit::load("sky130A").unwrap();
        let section = crate::section::pattern(&stack, "met1", 4, 0.14, 0.14).unwrap();
        let mesh = mesh::build(&section, 0).unwrap();
        let stencil = Stencil::new(&mesh);
        let settled = jacobi_radius(&mesh, &stencil, 5000).unwrap();
        assert!(settled.steps > LANCZOS_MIN_STEPS, "settled in {} steps", settled.steps);
        assert_eq!(jacobi_radius(&mesh, &stencil, settled.steps).unwrap(), settled);
        let error = jacobi_radius(&mesh, &stencil, settled.steps - LANCZOS_CHECK_EVERY).unwrap_err();
        assert!(error.0.contains("did not settle"), "{error}");
    }

    #[test]
    fn the_charge_step_takes_the_largest_span_and_fails_on_nan() {
        // spans of 2 and 3 samples: the larger step comes from the shorter span here, the longer one there
        let samples = |charges: [f64; 4]| -> Vec<Vec<f64>> { charges.iter().map(|&charge| vec![charge]).collect() };
        assert_eq!(charge_step(&samples([0.0, 0.0, 4.0, 4.0]), 0).unwrap(), 4.0 / (2 * STRIDE) as f64);
        assert_eq!(charge_step(&samples([0.0, 4.0, 4.0, 4.0]), 0).unwrap(), 4.0 / (3 * STRIDE) as f64);
        assert!(charge_step(&samples([0.0, f64::NAN, 4.0, 4.0]), 0).is_err());
        assert!(charge_step(&samples([f64::NAN, 0.0, 4.0, 4.0]), 0).is_err());
        assert_eq!(charge_step(&samples([1.0, 2.0, 3.0, 4.0])[..1], 0).unwrap(), f64::INFINITY);
    }
}
