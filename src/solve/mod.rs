use crate::error::Result;
use crate::section::CrossSection;
use nalgebra::DMatrix;

/// Maxwell capacitance matrix per unit length, F/m, symmetrised.
#[derive(Debug, Clone, PartialEq)]
pub struct CapMatrix {
    pub names: Vec<String>,
    pub farads_per_metre: DMatrix<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SolveOptions {
    pub level: u32,
    /// Remaining relative error at which a row stops
    pub tol: f64,
    pub omega: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SolveStats {
    pub nodes: usize,
    pub level: u32,
    pub omega: f64,
    pub rho: f64,
    pub sweeps: Vec<usize>,
    pub sweep_cap: usize,
    pub error_estimate: f64,
    pub asymmetry: f64,
    pub seconds: f64,
}

pub fn matrix(section: &CrossSection, options: &SolveOptions) -> Result<(CapMatrix, SolveStats)> {
    let _ = (section, options);
    unimplemented!()
}
