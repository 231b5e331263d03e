use crate::error::Result;
use std::path::Path;

pub fn run(kit: &str, layer: Option<&str>, csv: Option<&Path>) -> Result<()> {
    let _ = (kit, layer, csv);
    unimplemented!()
}
