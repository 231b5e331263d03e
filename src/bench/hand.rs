use crate::error::Result;
use std::path::Path;

pub fn run(deck: &Path, log: &Path) -> Result<()> {
    let _ = (deck, log);
    unimplemented!()
}
