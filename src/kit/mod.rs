use crate::error::Result;
use crate::stack::Stack;

pub const KNOWN: &[&str] = &["sky130A"];

/// The stack of a kit named in kits/KIT.toml, every value with its file, line and rule.
pub fn load(kit: &str) -> Result<Stack> {
    let _ = kit;
    unimplemented!()
}
