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

    /// One sweep of two potentials; per node, each gets the arithmetic of `sweep_with`.
    fn sweep_pair_with<const MEASURE: bool>(&self, first: &mut [f64], second: &mut [f64], omega: f64) -> [(f64, f64); 2] {
        let (nx, pad) = (self.nx, self.pad);
        let keep = 1.0 - omega;
        let mut change = [0.0; 2];
        let mut norm = [0.0; 2];
        for &(start, end) in &self.runs {
            let row_a = &mut first[start + pad - nx..end + pad + nx];
            let row_b = &mut second[start + pad - nx..end + pad + nx];
            let weights = &self.weights[start..end];
            let mut previous_a = row_a[nx - 1];
            let mut previous_b = row_b[nx - 1];
            for (offset, &[east, west, north, south]) in weights.iter().enumerate() {
                let q = offset + nx;
                let (old_a, old_b) = (row_a[q], row_b[q]);
                let rest_a = omega * (east * row_a[q + 1] + north * row_a[q + nx] + south * row_a[q - nx]) + keep * old_a;
                let rest_b = omega * (east * row_b[q + 1] + north * row_b[q + nx] + south * row_b[q - nx]) + keep * old_b;
                let next_a = rest_a + (omega * west) * previous_a;
                let next_b = rest_b + (omega * west) * previous_b;
                row_a[q] = next_a;
                row_b[q] = next_b;
                previous_a = next_a;
                previous_b = next_b;
                if MEASURE {
                    let (step_a, step_b) = (next_a - old_a, next_b - old_b);
                    change[0] += step_a * step_a;
                    change[1] += step_b * step_b;
                    norm[0] += next_a * next_a;
                    norm[1] += next_b * next_b;
                }
            }
        }
        [(change[0], norm[0]), (change[1], norm[1])]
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
const LANES: usize = 4;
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
    let west: Vec<f64> = (0..nodes).map(|p| if p >= 1 { east[p - 1] } else { 0.0 }).collect();
    let south: Vec<f64> = (0..nodes).map(|p| if p >= nx { north[p - nx] } else { 0.0 }).collect();

    // Padded vectors, node p at p + pad. Every coefficient of a fixed node is zero, so its
    // entries stay zero and each pass runs over the whole grid in one vectorisable loop.
    let mut v = vec![0.0; nodes + 2 * pad];
    for p in (0..nodes).filter(|&p| free[p]) {
        v[p + pad] = root[p];
    }
    let norm = v.iter().map(|x| x * x).sum::<f64>().sqrt();
    if norm == 0.0 {
        return Ok(JacobiRadius { mu: 0.0, steps: 0 });
    }
    v.iter_mut().for_each(|x| *x /= norm);

    let body = pad..pad + nodes;
    let mut previous = vec![0.0; v.len()];
    let mut w = vec![0.0; v.len()];
    let mut alphas = Vec::new();
    let mut betas = Vec::new();
    let mut beta = 0.0;
    let mut estimates: Vec<f64> = Vec::new();
    for step in 1..=max_steps.max(LANCZOS_MIN_STEPS) {
        {
            let (centre, out) = (&v[body.clone()], &mut w[body.clone()]);
            let (right, left) = (&v[pad + 1..pad + nodes + 1], &v[pad - 1..pad + nodes - 1]);
            let (up, down) = (&v[pad + nx..pad + nodes + nx], &v[pad - nx..pad + nodes - nx]);
            let (east, west, north, south) = (&east[..nodes], &west[..nodes], &north[..nodes], &south[..nodes]);
            for p in 0..nodes {
                out[p] = centre[p] - (east[p] * right[p] + west[p] * left[p] + north[p] * up[p] + south[p] * down[p]);
            }
        }
        let alpha = dot(&w[body.clone()], &v[body.clone()]);
        for ((next, &current), &before) in w[body.clone()].iter_mut().zip(&v[body.clone()]).zip(&previous[body.clone()]) {
            *next -= alpha * current + beta * before;
        }
        alphas.push(alpha);
        beta = dot(&w[body.clone()], &w[body.clone()]).sqrt();

        if step % LANCZOS_CHECK_EVERY == 0 || beta == 0.0 {
            let smallest = smallest_eigenvalue(&alphas, &betas);
            estimates.push(smallest);
            let settled = step >= LANCZOS_MIN_STEPS && smallest >= LANCZOS_SETTLED * estimates[(estimates.len() * 2 / 3).saturating_sub(1)];
            if settled || beta == 0.0 {
                return Ok(JacobiRadius { mu: 1.0 - smallest, steps: step });
            }
        }
        betas.push(beta);
        std::mem::swap(&mut previous, &mut v);
        let scale = 1.0 / beta;
        for (next, &value) in v[body.clone()].iter_mut().zip(&w[body.clone()]) {
            *next = value * scale;
        }
    }
    let last = estimates.last().map_or(String::from("none"), |estimate| format!("1 - mu = {estimate:.3e}"));
    crate::fail!("Lanczos estimate of the Jacobi contraction did not settle in {} steps (last {last}); no omega", alphas.len())
}

/// Dot product in LANES partial sums, so no single add chain bounds it.
fn dot(a: &[f64], b: &[f64]) -> f64 {
    let mut sums = [0.0; LANES];
    let (a_chunks, b_chunks) = (a.chunks_exact(LANES), b.chunks_exact(LANES));
    let tail: f64 = a_chunks.remainder().iter().zip(b_chunks.remainder()).map(|(x, y)| x * y).sum();
    for (x, y) in a_chunks.zip(b_chunks) {
        for lane in 0..LANES {
            sums[lane] += x[lane] * y[lane];
        }
    }
    (sums[0] + sums[1]) + (sums[2] + sums[3]) + tail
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
    let mut row = Stopping::new();
    while row.running(&settings) {
        row.step(sweeper, links, padded, &settings);
    }
    row.outcome(sweeper, links, padded)
}

/// Two rows of one system relaxed together, each by the rule and with exactly the arithmetic of
/// `relax`: while both run, one pass over the weights sweeps both potentials, which halves the
/// weight traffic and interleaves two dependency chains.
pub fn relax_pair(sweeper: &Sweeper, links: &ChargeLinks, first: &mut [f64], second: &mut [f64], settings: RowSettings) -> Result<[RowOutcome; 2]> {
    let mut rows = [Stopping::new(), Stopping::new()];
    loop {
        match [rows[0].running(&settings), rows[1].running(&settings)] {
            [true, true] if rows[0].measuring() => {
                let measured = sweeper.sweep_pair_with::<true>(first, second, settings.omega);
                rows[0].measured(measured[0], links.charges(sweeper.nodes_of(first)), &settings);
                rows[1].measured(measured[1], links.charges(sweeper.nodes_of(second)), &settings);
            }
            [true, true] => {
                sweeper.sweep_pair_with::<false>(first, second, settings.omega);
                rows.iter_mut().for_each(|row| row.sweeps += 1);
            }
            [true, false] => rows[0].step(sweeper, links, first, &settings),
            [false, true] => rows[1].step(sweeper, links, second, &settings),
            [false, false] => break,
        }
    }
    let [row_first, row_second] = rows;
    Ok([row_first.outcome(sweeper, links, first)?, row_second.outcome(sweeper, links, second)?])
}

/// Stopping state of one row.
struct Stopping {
    changes: Vec<f64>,
    charge_history: Vec<Vec<f64>>,
    sweeps: usize,
    rho: f64,
    relative_change: f64,
    converged: bool,
}

impl Stopping {
    fn new() -> Stopping {
        Stopping { changes: Vec::new(), charge_history: Vec::new(), sweeps: 0, rho: 1.0, relative_change: f64::INFINITY, converged: false }
    }

    fn running(&self, settings: &RowSettings) -> bool {
        !self.converged && self.sweeps < settings.sweep_cap
    }

    /// The next sweep measures its change.
    fn measuring(&self) -> bool {
        (self.sweeps + 1).is_multiple_of(STRIDE)
    }

    fn step(&mut self, sweeper: &Sweeper, links: &ChargeLinks, padded: &mut [f64], settings: &RowSettings) {
        if self.measuring() {
            let measured = sweeper.sweep_measured(padded, settings.omega);
            self.measured(measured, links.charges(sweeper.nodes_of(padded)), settings);
        } else {
            sweeper.sweep(padded, settings.omega);
            self.sweeps += 1;
        }
    }

    /// After a measured sweep: its squared change and norm, and the charges it left.
    fn measured(&mut self, (change, norm): (f64, f64), charges: Vec<f64>, settings: &RowSettings) {
        let samples = WINDOW / STRIDE;
        self.sweeps += 1;
        self.changes.push(change.sqrt());
        self.charge_history.push(charges);
        if self.charge_history.len() > samples + 1 {
            self.charge_history.remove(0);
        }
        self.relative_change = if norm > 0.0 { (change / norm).sqrt() } else { f64::INFINITY };
        if self.changes.len() > samples {
            let last = self.changes.len() - 1;
            self.rho = (self.changes[last] / self.changes[last - samples]).powf(1.0 / WINDOW as f64).max(settings.rho_floor);
            if self.rho < 1.0 && self.relative_change < settings.tol * (1.0 - self.rho) {
                self.converged = true;
            }
        }
    }

    fn outcome(self, sweeper: &Sweeper, links: &ChargeLinks, padded: &[f64]) -> Result<RowOutcome> {
        let charges = links.charges(sweeper.nodes_of(padded));
        let amplification = if self.rho < 1.0 { self.rho / (1.0 - self.rho) } else { f64::INFINITY };
        let mut charge_errors = Vec::with_capacity(charges.len());
        for net in 0..charges.len() {
            charge_errors.push(charge_step(&self.charge_history, net)? * amplification);
        }
        Ok(RowOutcome {
            potential: sweeper.nodes_of(padded).to_vec(),
            charges,
            charge_errors,
            sweeps: self.sweeps,
            rho: self.rho,
            relative_change: self.relative_change,
            converged: self.converged,
        })
    }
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

    // ROWS IN PAIRS

    fn relaxed_apart_and_paired(settings: RowSettings) -> (Vec<RowOutcome>, [RowOutcome; 2]) {
        let mesh = mesh::build(&small_section(), 0).unwrap();
        let stencil = Stencil::new(&mesh);
        let links = ChargeLinks::new(&mesh, &stencil);
        let sweeper = Sweeper::new(&mesh, &stencil);
        let start = |row: usize| sweeper.padded(&crate::solve::driven_potential(&mesh.owner, row));
        let apart = (0..2).map(|row| relax(&sweeper, &links, &mut start(row), settings).unwrap()).collect();
        let paired = relax_pair(&sweeper, &links, &mut start(0), &mut start(1), settings).unwrap();
        (apart, paired)
    }

    #[test]
    fn paired_rows_match_rows_relaxed_apart_bit_for_bit() {
        let mesh = mesh::build(&small_section(), 0).unwrap();
        let radius = jacobi_radius(&mesh, &Stencil::new(&mesh), 5000).unwrap();
        let omega = optimal_omega(radius.mu * radius.mu);
        let converging = RowSettings { omega, tol: 1e-9, rho_floor: sor_contraction(radius.mu * radius.mu, omega), sweep_cap: 100_000 };
        let capped = RowSettings { omega: 1.5, tol: 1e-10, rho_floor: 0.0, sweep_cap: 21 };
        for settings in [converging, capped] {
            let (apart, paired) = relaxed_apart_and_paired(settings);
            for (alone, together) in apart.iter().zip(&paired) {
                assert_eq!(alone.sweeps, together.sweeps);
                assert_eq!(alone.converged, together.converged);
                assert_eq!(alone.potential, together.potential);
                assert_eq!(alone.charges, together.charges);
                assert_eq!(alone.charge_errors, together.charge_errors);
            }
        }
        // the two rows stop at different sweeps, so one runs on alone
        let (apart, _) = relaxed_apart_and_paired(converging);
        assert_ne!(apart[0].sweeps, apart[1].sweeps);
    }

    #[test]
    fn dot_matches_a_plain_sum_at_every_length() {
        for length in 0..11 {
            let a: Vec<f64> = (0..length).map(|index| 1.0 + 0.37 * index as f64).collect();
            let b: Vec<f64> = (0..length).map(|index| 2.0 - 0.11 * index as f64).collect();
            let plain: f64 = a.iter().zip(&b).map(|(x, y)| x * y).sum();
            assert!((dot(&a, &b) - plain).abs() <= 1e-12 * plain.abs().max(1.0), "length {length}");
        }
    }
}
