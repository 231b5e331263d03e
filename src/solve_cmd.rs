use crate::error::Result;
use std::path::Path;

#[allow(clippy::too_many_arguments)]
pub fn run(kit: &str, layer: &str, lines: usize, width: f64, space: f64, level: u32, omega: Option<f64>, csv: Option<&Path>) -> Result<()> {
    let _ = (kit, layer, lines, width, space, level, omega, csv);
    unimplemented!()
}
