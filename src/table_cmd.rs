use crate::error::{Error, Result};
use crate::surrogate::table;
use crate::surrogate::table_rules::read;

pub fn run(kit: &str, layer: &str, width: f64, space: f64) -> Result<()> {
    crate::arguments::width_space(width, space)?;
    table::check_names(kit, layer)?;
    let path = table::committed_path(kit, layer)?;
    let table = read(&path)?;
    let [c_self, c_couple] = table.lookup(width, space).map_err(|error| Error(format!("{}: {error}", path.display())))?;
    println!("{kit} {layer} width {width} um, space {space} um, from tables/{kit}/{layer}.csv");
    println!("c_self = {c_self:.5e} F/m");
    println!("c_couple = {c_couple:.5e} F/m");
    Ok(())
}
