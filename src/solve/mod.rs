pub mod charge;
pub mod closed_form;
pub mod matrix;
pub mod refine;
pub mod sor;
pub mod table_level;

use crate::error::{Error, Result};
use crate::mesh::{self, Mesh, Owner};
use crate::section::CrossSection;
use crate::worst;
use charge::{ChargeLinks, Stencil};
use nalgebra::DMatrix;
use rayon::prelude::*;
use sor::{RowSettings, Sweeper};
use std::fmt;
use std::time::Instant;

pub const EPS0: f64 = 8.8541878188e-12; // vacuum permittivity, F/m

// Stopping at this relative potential error moves C by under 0.05 % (met1 and closed-form cases).
pub const DEFAULT_TOL: f64 = 1e-4;

pub const MEASURING_STEPS: usize = 5000; // Lanczos steps for the Jacobi contraction

pub const CAP_FACTOR: usize = 3; // sweep cap over predicted sweeps

// Maxwell matrix, F/m, symmetrised
#[derive(Debug, Clone, PartialEq)]
pub struct CapMatrix {
    pub names: Vec<String>,
    pub farads_per_metre: DMatrix<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SolveOptions {
    pub level: u32,
    pub tol: f64,
    pub omega: Option<f64>,
    pub sweep_cap: Option<usize>, // replaces the predicted cap (tests)
    pub progress: bool,           // a line per finished row on stderr
}

impl Default for SolveOptions {
    fn default() -> Self {
        SolveOptions { level: 0, tol: DEFAULT_TOL, omega: None, sweep_cap: None, progress: false }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct SolveStats {
    pub nodes: usize,
    pub level: u32,
    pub omega: f64,
    pub rho: f64, // largest measured contraction of any row
    pub sweeps: Vec<usize>,
    pub sweep_cap: usize,
    pub error_estimate: f64, // relative to the driven net's charge
    pub asymmetry: f64,
    pub seconds: f64,
    pub rho_gauss_seidel: f64, // mu^2 of the measured Jacobi contraction mu
    pub lanczos_steps: usize,
    pub free_nodes: usize,
    pub tol: f64,
}

impl fmt::Display for SolveStats {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let sweeps: Vec<String> = self.sweeps.iter().map(|count| count.to_string()).collect();
        writeln!(f, "nodes           {} ({} free)", self.nodes, self.free_nodes)?;
        writeln!(f, "level           {}", self.level)?;
        writeln!(f, "omega           {:.4}", self.omega)?;
        writeln!(f, "rho             {:.5}", self.rho)?;
        writeln!(f, "rho_gs          {:.7} ({} Lanczos steps)", self.rho_gauss_seidel, self.lanczos_steps)?;
        writeln!(f, "sweeps per row  {}", sweeps.join(" "))?;
        writeln!(f, "sweep cap       {}", self.sweep_cap)?;
        writeln!(f, "tol             {:.1e}", self.tol)?;
        writeln!(f, "error estimate  {:.2e}", self.error_estimate)?;
        if self.asymmetry.is_nan() {
            writeln!(f, "asymmetry       not reached")?;
        } else {
            writeln!(f, "asymmetry       {:.2e}", self.asymmetry)?;
        }
        write!(f, "seconds         {:.3}", self.seconds)
    }
}

// driven net at 1 V
pub(crate) fn driven_potential(owner: &[Owner], driven: usize) -> Vec<f64> {
    owner.iter().map(|&node| if node == Owner::Net(driven) { 1.0 } else { 0.0 }).collect()
}

// discrete system and relaxation settings
struct System {
    mesh: Mesh,
    links: ChargeLinks,
    sweeper: Sweeper,
    settings: RowSettings,
    rho_gauss_seidel: f64,
    lanczos_steps: usize,
}

impl System {
    fn new(section: &CrossSection, options: &SolveOptions) -> Result<System> {
        if !(options.tol.is_finite() && options.tol > 0.0 && options.tol < 1.0) {
            crate::fail!("solve: tol {} is not in (0, 1)", options.tol);
        }
        if let Some(omega) = options.omega
            && !(omega > 0.0 && omega < 2.0)
        {
            crate::fail!("solve: omega {omega} is not in (0, 2)");
        }
        let mesh = mesh::build(section, options.level)?;
        let stencil = Stencil::new(&mesh);
        let links = ChargeLinks::new(&mesh, &stencil);
        let sweeper = Sweeper::new(&mesh, &stencil);

        // omega and sweep cap
        let radius = sor::jacobi_radius(&mesh, &stencil, MEASURING_STEPS)?;
        let rho_gauss_seidel = radius.mu * radius.mu;
        let omega = options.omega.unwrap_or_else(|| sor::optimal_omega(rho_gauss_seidel));
        let rho_predicted = sor::sor_contraction(rho_gauss_seidel, omega);
        let predicted = sor::predicted_sweeps(rho_predicted, options.tol);
        let sweep_cap = options.sweep_cap.unwrap_or(predicted.saturating_mul(CAP_FACTOR));
        let settings = RowSettings { omega, tol: options.tol, rho_floor: rho_predicted, sweep_cap };
        Ok(System { mesh, links, sweeper, settings, rho_gauss_seidel, lanczos_steps: radius.steps })
    }

    // rows in parallel, net order
    fn rows(&self, progress: bool, started: Instant) -> Result<Vec<sor::RowOutcome>> {
        let nets = self.mesh.nets.len();
        (0..nets)
            .into_par_iter()
            .map(|row| {
                let mut padded = self.sweeper.padded(&driven_potential(&self.mesh.owner, row));
                let outcome = sor::relax(&self.sweeper, &self.links, &mut padded, self.settings)?;
                if progress {
                    eprintln!(
                        "row {}/{nets} {}: {} sweeps, rho {:.5}, {:.2} s",
                        row + 1,
                        self.mesh.nets[row],
                        outcome.sweeps,
                        outcome.rho,
                        started.elapsed().as_secs_f64()
                    );
                }
                Ok(outcome)
            })
            .collect()
    }
}

pub fn matrix(section: &CrossSection, options: &SolveOptions) -> Result<(CapMatrix, SolveStats)> {
    let started = Instant::now();
    let system = System::new(section, options)?;
    let outcomes = system.rows(options.progress, started)?;
    let nets = outcomes.len();

    let mut stats = SolveStats {
        nodes: system.mesh.nodes(),
        level: options.level,
        omega: system.settings.omega,
        rho: largest_contraction(&outcomes)?,
        sweeps: outcomes.iter().map(|outcome| outcome.sweeps).collect(),
        sweep_cap: system.settings.sweep_cap,
        error_estimate: error_estimate(&outcomes)?,
        asymmetry: f64::NAN,
        seconds: started.elapsed().as_secs_f64(),
        rho_gauss_seidel: system.rho_gauss_seidel,
        lanczos_steps: system.lanczos_steps,
        free_nodes: system.sweeper.free_nodes(),
        tol: options.tol,
    };
    if let Some(row) = outcomes.iter().position(|outcome| !outcome.converged) {
        crate::fail!("solve: row {row} ({}) reached the sweep cap of {}; no matrix\n{stats}", system.mesh.nets[row], stats.sweep_cap);
    }

    // column j drives net j
    let raw = DMatrix::from_fn(nets, nets, |i, j| EPS0 * outcomes[j].charges[i]);
    let checked = matrix::check(&raw, stats.error_estimate).map_err(|error| Error(format!("solve: {error}\n{stats}")))?;
    stats.asymmetry = checked.asymmetry;
    stats.seconds = started.elapsed().as_secs_f64();
    Ok((CapMatrix { names: system.mesh.nets.clone(), farads_per_metre: checked.symmetric }, stats))
}

fn largest_contraction(outcomes: &[sor::RowOutcome]) -> Result<f64> {
    worst::greatest("contraction of the rows", outcomes.iter().map(|outcome| outcome.rho))
}

// worst relative charge error
fn error_estimate(outcomes: &[sor::RowOutcome]) -> Result<f64> {
    let mut rows = Vec::with_capacity(outcomes.len());
    for (row, outcome) in outcomes.iter().enumerate() {
        rows.push(worst::greatest(&format!("charge errors of row {row}"), outcome.charge_errors.iter().copied())? / outcome.charges[row]);
    }
    worst::greatest("error estimate", rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::section::{self, Domain};
    use std::path::Path;

    fn case(name: &str) -> CrossSection {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/closed_form").join(format!("{name}.toml"));
        section::read_case(&path).unwrap()
    }

    fn met1(domain: Domain) -> CrossSection {
        let stack = crate::kit::load("sky130A").unwrap();
        section::pattern_in(&stack, "met1", 4, 0.14, 0.14, domain).unwrap()
    }

    fn relative(value: f64, reference: f64) -> f64 {
        (value - reference).abs() / reference.abs()
    }

    // CLOSED FORM

    #[test]
    fn closed_form_cases_within_one_percent() {
        for (name, formula) in closed_form::CASES {
            let (expected, worst, stats) = closed_form::error(&closed_form::folder().unwrap().join(format!("{name}.toml")), *formula).unwrap();
            eprintln!(
                "{name}: formula {expected:.6e} F/m, worst error {worst:.2e}, error estimate {:.2e}, {} nodes",
                stats.error_estimate, stats.nodes
            );
            assert!(worst <= 0.01, "{name}: worst error {worst}");

            // The discrete solution is exact for these cases, so all error left is stopping error.
            assert!(worst <= 5e-4 && worst <= stats.error_estimate, "{name}: stopping moved C by {worst}");
        }
    }

    // MESH CONVERGENCE

    #[test]
    fn met1_converges_monotonically_over_three_levels() {
        let section = met1(Domain::DEFAULT);
        let options = SolveOptions { tol: 1e-4, ..SolveOptions::default() };
        let mut solved = Vec::new();
        for level in 0..3 {
            let (matrix, stats) = super::matrix(&section, &SolveOptions { level, ..options.clone() }).unwrap();
            let c = &matrix.farads_per_metre;
            eprintln!(
                "met1 w = s = 0.14 um, level {level}: {} nodes, c_self {:.6e} F/m, c_couple {:.6e} F/m, error estimate {:.1e}, {:.2} s",
                stats.nodes,
                c[(1, 1)],
                -c[(1, 2)],
                stats.error_estimate,
                stats.seconds
            );
            solved.push((c[(1, 1)], -c[(1, 2)], stats.error_estimate));
        }
        for (term, pick) in [("c_self", 0), ("c_couple", 1)] {
            let value = |level: usize| if pick == 0 { solved[level].0 } else { solved[level].1 };
            let steps = [value(1) - value(0), value(2) - value(1)];
            assert!(steps[0].signum() == steps[1].signum() && steps[1].abs() < steps[0].abs(), "{term} not monotone: {steps:?}");
            let smallest_step = steps[1].abs() / value(2);
            for (level, (_, _, estimate)) in solved.iter().enumerate() {
                assert!(*estimate <= smallest_step / 10.0, "{term} level {level}: estimate {estimate} against step {smallest_step}");
            }
        }
    }

    // DOMAIN

    #[test]
    fn doubling_the_domain_moves_capacitance_little() {
        let options = SolveOptions { tol: 1e-4, ..SolveOptions::default() };
        let doubled = Domain { lateral: 2.0 * Domain::DEFAULT.lateral, top: 2.0 * Domain::DEFAULT.top };
        let (base, _) = super::matrix(&met1(Domain::DEFAULT), &options).unwrap();
        let (wide, _) = super::matrix(&met1(doubled), &options).unwrap();
        let (b, w) = (&base.farads_per_metre, &wide.farads_per_metre);
        let moves = [relative(w[(1, 1)], b[(1, 1)]), relative(w[(1, 2)], b[(1, 2)])];
        eprintln!("met1 domain doubled: c_self moves {:.3}%, c_couple {:.3}%", 100.0 * moves[0], 100.0 * moves[1]);
        assert!(moves.iter().all(|&moved| moved < 1e-3), "{moves:?}");
    }

    // DIRECT SOLVE

    // banded Cholesky reference solve
    struct Banded {
        width: usize,
        factor: Vec<f64>,
    }

    impl Banded {
        fn new(mesh: &Mesh, stencil: &Stencil) -> Banded {
            let (nodes, width) = (mesh.nodes(), mesh.nx());
            let at = |p: usize, q: usize| p * (width + 1) + (p - q);
            let mut factor = vec![0.0; nodes * (width + 1)];
            for p in 0..nodes {
                if mesh.owner[p] != Owner::Free {
                    factor[at(p, p)] = 1.0;
                    continue;
                }
                for (q, coupling) in stencil.neighbours(p) {
                    factor[at(p, p)] += coupling;
                    if q < p && mesh.owner[q] == Owner::Free {
                        factor[at(p, q)] = -coupling;
                    }
                }
            }
            for p in 0..nodes {
                let first = p.saturating_sub(width);
                for j in first..=p {
                    let mut sum = factor[at(p, j)];
                    for k in first.max(j.saturating_sub(width))..j {
                        sum -= factor[at(p, k)] * factor[at(j, k)];
                    }
                    factor[at(p, j)] = if j == p { sum.sqrt() } else { sum / factor[at(j, j)] };
                }
            }
            Banded { width, factor }
        }

        fn solve(&self, mesh: &Mesh, stencil: &Stencil, fixed: &[f64]) -> Vec<f64> {
            let (nodes, width) = (fixed.len(), self.width);
            let at = |p: usize, q: usize| p * (width + 1) + (p - q);
            let mut x: Vec<f64> = (0..nodes)
                .map(|p| match mesh.owner[p] {
                    Owner::Free => {
                        stencil.neighbours(p).filter(|&(q, _)| mesh.owner[q] != Owner::Free).map(|(q, coupling)| coupling * fixed[q]).sum()
                    }
                    _ => fixed[p],
                })
                .collect();
            for p in 0..nodes {
                let sum: f64 = (p.saturating_sub(width)..p).map(|k| self.factor[at(p, k)] * x[k]).sum();
                x[p] = (x[p] - sum) / self.factor[at(p, p)];
            }
            for p in (0..nodes).rev() {
                let sum: f64 = (p + 1..(p + width + 1).min(nodes)).map(|k| self.factor[at(k, p)] * x[k]).sum();
                x[p] = (x[p] - sum) / self.factor[at(p, p)];
            }
            x
        }
    }

    #[test]
    fn sor_matches_a_direct_solve() {
        let section = met1(Domain::DEFAULT);
        let options = SolveOptions::default();
        let system = System::new(&section, &options).unwrap();
        let outcomes = system.rows(false, Instant::now()).unwrap();
        let stencil = Stencil::new(&system.mesh);
        let banded = Banded::new(&system.mesh, &stencil);
        let free: Vec<usize> = (0..system.mesh.nodes()).filter(|&p| system.mesh.owner[p] == Owner::Free).collect();

        let mut direct = DMatrix::zeros(outcomes.len(), outcomes.len());
        for (row, outcome) in outcomes.iter().enumerate() {
            let exact = banded.solve(&system.mesh, &stencil, &driven_potential(&system.mesh.owner, row));
            let error: f64 = free.iter().map(|&p| (outcome.potential[p] - exact[p]).powi(2)).sum::<f64>().sqrt();
            let size: f64 = free.iter().map(|&p| exact[p].powi(2)).sum::<f64>().sqrt();
            eprintln!(
                "row {row}: potential error {:.2e} of its norm after {} sweeps (tol {:.0e})",
                error / size,
                outcome.sweeps,
                options.tol
            );
            assert!(error / size < options.tol, "row {row}: potential error {}", error / size);
            for (net, charge) in system.links.charges(&exact).iter().enumerate() {
                direct[(net, row)] = EPS0 * charge;
            }
        }

        let (solved, stats) = super::matrix(&section, &options).unwrap();
        let direct = (&direct + direct.transpose()) * 0.5;
        let mut worst: f64 = 0.0;
        for i in 0..direct.nrows() {
            for j in 0..direct.ncols() {
                worst = worst.max((solved.farads_per_metre[(i, j)] - direct[(i, j)]).abs() / direct[(i, i)].min(direct[(j, j)]));
            }
        }
        eprintln!(
            "met1 level 0: SOR against banded Cholesky, worst term {worst:.2e} of the diagonal, error estimate {:.2e}",
            stats.error_estimate
        );
        assert!(worst < 5e-4, "stopping moved a term by {worst}");
        assert!(worst <= stats.error_estimate, "error estimate {} below the error {worst}", stats.error_estimate);
    }

    // CAP, SYMMETRY

    #[test]
    fn reaching_the_sweep_cap_gives_no_matrix() {
        let options = SolveOptions { sweep_cap: Some(5), ..SolveOptions::default() };
        let error = super::matrix(&case("vertical_plates"), &options).unwrap_err();
        assert!(error.0.contains("sweep cap of 5; no matrix"), "{error}");
        assert!(error.0.contains("sweeps per row  5 5"), "{error}");
    }

    #[test]
    fn a_cap_of_the_sweeps_taken_converges_and_one_less_fails() {
        let section = case("two_dielectric");
        let (_, stats) = super::matrix(&section, &SolveOptions::default()).unwrap();
        let taken = *stats.sweeps.iter().max().unwrap();
        assert!(taken < stats.sweep_cap, "{taken} sweeps against the cap of {}", stats.sweep_cap);
        let (_, capped) = super::matrix(&section, &SolveOptions { sweep_cap: Some(taken), ..SolveOptions::default() }).unwrap();
        assert_eq!(capped.sweeps, stats.sweeps);
        let error = super::matrix(&section, &SolveOptions { sweep_cap: Some(taken - 1), ..SolveOptions::default() }).unwrap_err();
        assert!(error.0.contains(&format!("sweep cap of {}; no matrix", taken - 1)), "{error}");
    }

    // WORST PICKS

    fn outcome(rho: f64, charge: f64, charge_errors: [f64; 2]) -> sor::RowOutcome {
        sor::RowOutcome {
            potential: Vec::new(),
            charges: vec![charge, charge],
            charge_errors: charge_errors.to_vec(),
            sweeps: 100,
            rho,
            relative_change: 1e-6,
            converged: true,
        }
    }

    #[test]
    fn the_error_estimate_is_the_worst_row_in_either_order() {
        // row errors 0.03 and 0.05
        let rows = [outcome(0.9, 10.0, [0.1, 0.3]), outcome(0.9, 4.0, [0.2, 0.05])];
        assert!((error_estimate(&rows).unwrap() - 0.05).abs() < 1e-15);
        let reversed = [rows[1].clone(), rows[0].clone()];
        assert!((error_estimate(&reversed).unwrap() - 0.05).abs() < 1e-15);
        let swapped = [outcome(0.9, 10.0, [0.3, 0.1]), outcome(0.9, 4.0, [0.05, 0.2])];
        assert!((error_estimate(&swapped).unwrap() - 0.05).abs() < 1e-15);
    }

    #[test]
    fn a_nan_charge_error_fails_the_estimate() {
        for errors in [[f64::NAN, 0.1], [0.1, f64::NAN]] {
            let rows = [outcome(0.9, 10.0, [0.1, 0.3]), outcome(0.9, 4.0, errors)];
            assert!(error_estimate(&rows).is_err(), "{errors:?}");
        }
        assert!(error_estimate(&[outcome(0.9, f64::NAN, [0.1, 0.1])]).is_err());
    }

    #[test]
    fn the_contraction_is_the_largest_row_in_either_order() {
        let rows = [outcome(0.95, 1.0, [0.0, 0.0]), outcome(0.99, 1.0, [0.0, 0.0])];
        assert_eq!(largest_contraction(&rows).unwrap(), 0.99);
        assert_eq!(largest_contraction(&[rows[1].clone(), rows[0].clone()]).unwrap(), 0.99);
        assert!(largest_contraction(&[rows[0].clone(), outcome(f64::NAN, 1.0, [0.0, 0.0])]).is_err());
        assert!(largest_contraction(&[outcome(f64::NAN, 1.0, [0.0, 0.0]), rows[0].clone()]).is_err());
    }

    #[test]
    fn victim_and_aggressor_agree_within_the_error_estimate() {
        let (matrix, stats) = super::matrix(&met1(Domain::DEFAULT), &SolveOptions::default()).unwrap();
        let c = &matrix.farads_per_metre;
        let mismatch = relative(c[(2, 2)], c[(1, 1)]);
        eprintln!("met1 quiet, victim, aggressor, quiet: |C11 - C22| / C11 = {mismatch:.2e}, error estimate {:.2e}", stats.error_estimate);
        assert!(mismatch <= stats.error_estimate);
    }

    #[test]
    fn bad_options_fail() {
        let section = case("parallel_plate");
        for options in [
            SolveOptions { tol: 0.0, ..SolveOptions::default() },
            SolveOptions { tol: f64::NAN, ..SolveOptions::default() },
            SolveOptions { omega: Some(2.0), ..SolveOptions::default() },
            SolveOptions { omega: Some(0.0), ..SolveOptions::default() },
        ] {
            assert!(super::matrix(&section, &options).is_err(), "{options:?}");
        }
    }

    #[test]
    fn a_given_omega_is_used() {
        let options = SolveOptions { omega: Some(1.7), ..SolveOptions::default() };
        let (_, stats) = super::matrix(&case("parallel_plate"), &options).unwrap();
        assert_eq!(stats.omega, 1.7);
    }
}
