use crate::mesh::{Mesh, Owner};

/// Box-integration couplings between neighbouring nodes (Gauss's law on the dual cell, as in
/// "Domain Decomposition Approach for Capacitance Computation of Nonorthogonal Interconnect
/// Structures", section II): the dual-cell face, each half weighted by the permittivity of the
/// cell it crosses, over the edge length. Dimensionless (eps_r um / um); a wall gives no face, so
/// the walls are Neumann.
#[derive(Debug, Clone)]
pub struct Stencil {
    pub nx: usize,
    pub nz: usize,
    /// Coupling between node p and p + 1
    pub east: Vec<f64>,
    /// Coupling between node p and p + nx
    pub north: Vec<f64>,
}

impl Stencil {
    pub fn new(mesh: &Mesh) -> Stencil {
        let (nx, nz) = (mesh.nx(), mesh.nz());
        let cells_x = nx - 1;
        let eps = |i: usize, k: usize| mesh.cell_eps[k * cells_x + i];
        let mut east = vec![0.0; nx * nz];
        let mut north = vec![0.0; nx * nz];
        for k in 0..nz {
            for i in 0..nx {
                let p = k * nx + i;
                if i + 1 < nx {
                    let mut face = 0.0;
                    if k > 0 {
                        face += eps(i, k - 1) * 0.5 * (mesh.z[k] - mesh.z[k - 1]);
                    }
                    if k + 1 < nz {
                        face += eps(i, k) * 0.5 * (mesh.z[k + 1] - mesh.z[k]);
                    }
                    east[p] = face / (mesh.x[i + 1] - mesh.x[i]);
                }
                if k + 1 < nz {
                    let mut face = 0.0;
                    if i > 0 {
                        face += eps(i - 1, k) * 0.5 * (mesh.x[i] - mesh.x[i - 1]);
                    }
                    if i + 1 < nx {
                        face += eps(i, k) * 0.5 * (mesh.x[i + 1] - mesh.x[i]);
                    }
                    north[p] = face / (mesh.z[k + 1] - mesh.z[k]);
                }
            }
        }
        Stencil { nx, nz, east, north }
    }

    /// Neighbours of node p with their couplings.
    pub fn neighbours(&self, p: usize) -> impl Iterator<Item = (usize, f64)> + '_ {
        let (i, k) = (p % self.nx, p / self.nx);
        let west = (i > 0).then(|| (p - 1, self.east[p - 1]));
        let east = (i + 1 < self.nx).then(|| (p + 1, self.east[p]));
        let south = (k > 0).then(|| (p - self.nx, self.north[p - self.nx]));
        let north = (k + 1 < self.nz).then(|| (p + self.nx, self.north[p]));
        [west, east, south, north].into_iter().flatten()
    }

    /// Flux out of the dual cell of node p (discrete Gauss residual), per eps0.
    pub fn residual(&self, potential: &[f64], p: usize) -> f64 {
        self.neighbours(p).map(|(q, coupling)| coupling * (potential[p] - potential[q])).sum()
    }
}

/// The couplings that leave each net: the Gauss residual summed over a net's nodes reduces to
/// these, since couplings between two nodes of one net carry nothing.
#[derive(Debug, Clone)]
pub struct ChargeLinks {
    nets: usize,
    links: Vec<(usize, usize, usize, f64)>,
}

impl ChargeLinks {
    pub fn new(mesh: &Mesh, stencil: &Stencil) -> ChargeLinks {
        let mut links = Vec::new();
        for (p, owner) in mesh.owner.iter().enumerate() {
            if let Owner::Net(net) = *owner {
                for (q, coupling) in stencil.neighbours(p) {
                    if mesh.owner[q] != Owner::Net(net) {
                        links.push((net, p, q, coupling));
                    }
                }
            }
        }
        ChargeLinks { nets: mesh.nets.len(), links }
    }

    /// Charge on every net per eps0 (V, as eps_r um / um).
    pub fn charges(&self, potential: &[f64]) -> Vec<f64> {
        let mut charges = vec![0.0; self.nets];
        for &(net, p, q, coupling) in &self.links {
            charges[net] += coupling * (potential[p] - potential[q]);
        }
        charges
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mesh;
    use crate::section::{Band, Bottom, CrossSection, Net, Rect};

    fn two_layer_plate() -> CrossSection {
        CrossSection {
            x_min: 0.0,
            x_max: 2.0,
            z_min: 0.0,
            z_max: 2.0,
            bottom: Bottom::Ground,
            bands: vec![Band { z0: 0.0, z1: 0.4, eps_r: 2.0 }, Band { z0: 0.4, z1: 2.0, eps_r: 5.0 }],
            nets: vec![Net { name: "plate".into(), rects: vec![Rect { x0: 0.0, x1: 2.0, z0: 1.0, z1: 1.2 }] }],
            grounded: Vec::new(),
        }
    }

    #[test]
    fn couplings_weight_both_cells() {
        let mesh = mesh::build(&two_layer_plate(), 0).unwrap();
        let stencil = Stencil::new(&mesh);
        let k = mesh.z.iter().position(|&z| (z - 0.4).abs() < 1e-12).unwrap();
        let i = mesh.nx() / 2;
        let p = k * mesh.nx() + i;
        let below = mesh.z[k] - mesh.z[k - 1];
        let above = mesh.z[k + 1] - mesh.z[k];
        let expected = (2.0 * below / 2.0 + 5.0 * above / 2.0) / (mesh.x[i + 1] - mesh.x[i]);
        assert!((stencil.east[p] - expected).abs() < 1e-12 * expected);
        let vertical = 5.0 * 0.5 * (mesh.x[i + 1] - mesh.x[i - 1]) / above;
        assert!((stencil.north[p] - vertical).abs() < 1e-12 * vertical);
    }

    #[test]
    fn walls_carry_no_flux() {
        let mesh = mesh::build(&two_layer_plate(), 0).unwrap();
        let stencil = Stencil::new(&mesh);
        let nx = mesh.nx();
        for k in 0..mesh.nz() {
            assert_eq!(stencil.east[k * nx + nx - 1], 0.0);
        }
        assert!(stencil.north[(mesh.nz() - 1) * nx..].iter().all(|&c| c == 0.0));
        assert_eq!(stencil.neighbours(0).count(), 2);
    }

    #[test]
    fn charge_is_the_summed_residual() {
        let mesh = mesh::build(&two_layer_plate(), 0).unwrap();
        let stencil = Stencil::new(&mesh);
        let potential: Vec<f64> = (0..mesh.nodes()).map(|p| ((p * 7919) % 101) as f64 / 101.0).collect();
        let links = ChargeLinks::new(&mesh, &stencil);
        let summed: f64 = (0..mesh.nodes()).filter(|&p| mesh.owner[p] == Owner::Net(0)).map(|p| stencil.residual(&potential, p)).sum();
        let charges = links.charges(&potential);
        assert!((charges[0] - summed).abs() < 1e-9 * summed.abs().max(1.0));
    }
}
