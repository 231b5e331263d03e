use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

/// The project's root: $UDCAP_ROOT, else the folder the binary was built from.
pub fn root() -> PathBuf {
    match std::env::var_os("UDCAP_ROOT") {
        Some(dir) if !dir.is_empty() => PathBuf::from(dir),
        _ => PathBuf::from(env!("CARGO_MANIFEST_DIR")),
    }
}

/// Expands a leading $PDK_ROOT or $FLOW_HOME; the variable must be set. Any other variable fails.
pub fn expand(named: &str) -> Result<PathBuf> {
    if named.rfind('$').is_some_and(|last| last > 0) {
        crate::fail!("{named}: udcap expands only a leading $PDK_ROOT or $FLOW_HOME");
    }
    for variable in ["PDK_ROOT", "FLOW_HOME"] {
        let prefix = format!("${variable}");
        if let Some(rest) = named.strip_prefix(&prefix).filter(|rest| rest.is_empty() || rest.starts_with('/')) {
            let base = std::env::var(variable)
                .ok()
                .filter(|value| !value.is_empty())
                .ok_or_else(|| Error(format!("{named}: ${variable} is not set")))?;
            return Ok(PathBuf::from(format!("{base}{rest}")));
        }
    }
    if named.contains('$') {
        crate::fail!("{named}: udcap expands only a leading $PDK_ROOT or $FLOW_HOME");
    }
    Ok(PathBuf::from(named))
}

pub fn read(named: &str) -> Result<(PathBuf, String)> {
    let path = expand(named)?;
    let text = crate::files::read(&path).map_err(|error| Error(format!("{named} ({error})")))?;
    Ok((path, text))
}

pub fn in_root(relative: impl AsRef<Path>) -> PathBuf {
    root().join(relative)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_the_two_roots_expand() {
        assert_eq!(expand("tests/cases/kit/nokit.toml").unwrap(), PathBuf::from("tests/cases/kit/nokit.toml"));
        for named in ["$PDK/libs.tech/x", "$PDK_ROOTS/x", "$HOME/x", "$PDK_ROOT/$PDK/x", "kits/$PDK.toml"] {
            assert!(expand(named).is_err(), "{named}");
        }
    }
}
