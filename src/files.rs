use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

fn named(path: &Path, error: std::io::Error) -> Error {
    Error(format!("{}: {error}", path.display()))
}

pub fn read(path: impl AsRef<Path>) -> Result<String> {
    let path = path.as_ref();
    std::fs::read_to_string(path).map_err(|error| named(path, error))
}

pub fn write(path: impl AsRef<Path>, text: impl AsRef<[u8]>) -> Result<()> {
    let path = path.as_ref();
    std::fs::write(path, text).map_err(|error| named(path, error))
}

pub fn create_dir_all(path: impl AsRef<Path>) -> Result<()> {
    let path = path.as_ref();
    std::fs::create_dir_all(path).map_err(|error| named(path, error))
}

pub fn remove_dir_all(path: impl AsRef<Path>) -> Result<()> {
    let path = path.as_ref();
    std::fs::remove_dir_all(path).map_err(|error| named(path, error))
}

pub fn remove_file(path: impl AsRef<Path>) -> Result<()> {
    let path = path.as_ref();
    std::fs::remove_file(path).map_err(|error| named(path, error))
}

pub fn rename(from: impl AsRef<Path>, to: impl AsRef<Path>) -> Result<()> {
    let (from, to) = (from.as_ref(), to.as_ref());
    std::fs::rename(from, to).map_err(|error| Error(format!("{} -> {}: {error}", from.display(), to.display())))
}

// folder entries, sorted by name
pub fn list(folder: impl AsRef<Path>) -> Result<Vec<PathBuf>> {
    let folder = folder.as_ref();
    let mut entries = Vec::new();
    for entry in std::fs::read_dir(folder).map_err(|error| named(folder, error))? {
        entries.push(entry.map_err(|error| named(folder, error))?.path());
    }
    entries.sort();
    Ok(entries)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn errors_name_the_path() {
        let missing = Path::new("tests/cases/no-such-folder/file.txt");
        for error in [read(missing).unwrap_err(), write(missing, "x").unwrap_err(), list(missing).unwrap_err()] {
            assert!(error.0.contains("no-such-folder"), "{error}");
        }
    }
}
