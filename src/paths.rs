use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

/// The project's root: $UDCAP_ROOT, else the folder the binary was built from.
pub fn root() -> PathBuf {
    match std::env::var_os("UDCAP_ROOT") {
        Some(dir) if !dir.is_empty() => PathBuf::from(dir),
        _ => PathBuf::from(env!("CARGO_MANIFEST_DIR")),
    }
}

/// Expands a leading $PDK_ROOT or $FLOW_HOME; the variable must be set.
pub fn expand(named: &str) -> Result<PathBuf> {
    for variable in ["PDK_ROOT", "FLOW_HOME"] {
        let prefix = format!("${variable}");
        if let Some(rest) = named.strip_prefix(&prefix) {
            let base = std::env::var(variable)
                .ok()
                .filter(|value| !value.is_empty())
                .ok_or_else(|| Error(format!("{named}: ${variable} is not set")))?;
            return Ok(PathBuf::from(format!("{base}{rest}")));
        }
    }
    Ok(PathBuf::from(named))
}

pub fn read(named: &str) -> Result<(PathBuf, String)> {
    let path = expand(named)?;
    let text = std::fs::read_to_string(&path).map_err(|error| Error(format!("{named} ({}): {error}", path.display())))?;
    Ok((path, text))
}

pub fn in_root(relative: impl AsRef<Path>) -> PathBuf {
    root().join(relative)
}
