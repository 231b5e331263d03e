use super::{EPS0, SolveOptions, SolveStats};
use crate::error::Result;
use crate::section::{self, CrossSection};
use crate::{files, worst};
use std::path::{Path, PathBuf};

// plate over series bands
pub fn series_plate(section: &CrossSection) -> f64 {
    let plate = section.nets[0].rects[0];
    let width = section.x_max - section.x_min;
    let series: f64 = section.bands.iter().map(|band| (band.z1.min(plate.z0) - band.z0).max(0.0) / band.eps_r).sum();
    EPS0 * width / series
}

// two full-height plates
pub fn side_by_side(section: &CrossSection) -> f64 {
    let gap = section.nets[1].rects[0].x0 - section.nets[0].rects[0].x1;
    let parallel: f64 = section.bands.iter().map(|band| band.eps_r * (band.z1 - band.z0)).sum();
    EPS0 * parallel / gap
}

type Formula = fn(&CrossSection) -> f64;

// case file and its formula
pub const CASES: &[(&str, Formula)] = &[
    ("parallel_plate", series_plate),
    ("two_dielectric", series_plate),
    ("vertical_plates", side_by_side),
    ("vertical_plates_two_dielectric", side_by_side),
];

pub fn folder() -> Result<PathBuf> {
    crate::paths::in_root("tests/cases/closed_form")
}

// worst relative error of C
pub fn error(path: &Path, formula: Formula) -> Result<(f64, f64, SolveStats)> {
    let section = section::read_case(path)?;
    let expected = formula(&section);
    let (matrix, stats) = super::matrix(&section, &SolveOptions::default())?;
    let c = &matrix.farads_per_metre;
    let mut terms = vec![c[(0, 0)]];
    if c.nrows() == 2 {
        terms.extend([-c[(0, 1)], c[(1, 1)]]);
    }
    let worst = worst_error(expected, &terms)?;
    Ok((expected, worst, stats))
}

fn worst_error(expected: f64, terms: &[f64]) -> Result<f64> {
    worst::greatest("closed-form error", terms.iter().map(|term| (term - expected).abs() / expected.abs()))
}

// every case needs a formula
pub fn run() -> Result<()> {
    let folder = folder()?;
    for path in files::list(&folder)? {
        if path.extension().is_none_or(|extension| extension != "toml") {
            continue;
        }
        let known = path.file_stem().and_then(|stem| stem.to_str()).is_some_and(|stem| CASES.iter().any(|(name, _)| *name == stem));
        if !known {
            crate::fail!("{} has no closed-form formula in udcap", path.display());
        }
    }
    let mut errors = Vec::new();
    for (name, formula) in CASES {
        let (expected, error, _) = error(&folder.join(format!("{name}.toml")), *formula)?;
        println!("{name}_expected = {expected:.6e}");
        println!("{name}_error_pct = {:.6e}", 100.0 * error);
        errors.push(error);
    }
    println!("worst_pct = {:.6e}", 100.0 * worst::greatest("closed-form cases", errors)?);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn worst_error_in_either_order() {
        assert!((worst_error(10.0, &[10.1, 9.7]).unwrap() - 0.03).abs() < 1e-12);
        assert!((worst_error(10.0, &[9.7, 10.1]).unwrap() - 0.03).abs() < 1e-12);
        assert!((worst_error(-10.0, &[-10.2]).unwrap() - 0.02).abs() < 1e-12);
    }

    #[test]
    fn a_nan_term_fails() {
        assert!(worst_error(10.0, &[f64::NAN, 10.1]).is_err());
        assert!(worst_error(10.0, &[10.1, f64::NAN]).is_err());
        assert!(worst_error(f64::NAN, &[10.1]).is_err());
    }
}
