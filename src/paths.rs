use crate::error::{Error, Result};
use std::ffi::OsStr;
use std::path::{Path, PathBuf};

// PROJECT ROOT

/// A root must hold all four, so that a stray kits/ or tables/ is passed over.
pub const MARKERS: [&str; 4] = ["kits", "tables", "benches", "decks"];

const MARKED: &str = "the folders kits/, tables/, benches/ and decks/ together";

// nearest root upward, else $UDCAP_ROOT
pub fn root() -> Result<PathBuf> {
    let here = std::env::current_dir().map_err(|error| Error(format!("the working folder cannot be read ({error})")))?;
    find_root(&here, std::env::var_os("UDCAP_ROOT").as_deref())
}

// a relative UDCAP_ROOT joins start
pub fn find_root(start: &Path, variable: Option<&OsStr>) -> Result<PathBuf> {
    if let Some(found) = start.ancestors().find(|folder| missing_markers(folder).is_empty()) {
        return Ok(found.to_path_buf());
    }
    let Some(value) = variable.filter(|value| !value.is_empty()) else {
        crate::fail!(
            "no udcap project in {} or any folder above it; a project root holds {MARKED}, and UDCAP_ROOT can name one",
            start.display()
        );
    };
    let named = start.join(value);
    let missing = missing_markers(&named);
    if !missing.is_empty() {
        crate::fail!(
            "UDCAP_ROOT={}: not a udcap project, it has no {}; a project root holds {MARKED}",
            Path::new(value).display(),
            missing.iter().map(|marker| format!("{marker}/")).collect::<Vec<_>>().join(", ")
        );
    }
    Ok(named)
}

fn missing_markers(folder: &Path) -> Vec<&'static str> {
    MARKERS.into_iter().filter(|marker| !folder.join(marker).is_dir()).collect()
}

pub fn in_root(relative: impl AsRef<Path>) -> Result<PathBuf> {
    Ok(root()?.join(relative))
}

// default under the root
pub fn given_or_in_root(given: Option<PathBuf>, default: &str) -> Result<PathBuf> {
    match given {
        Some(path) => Ok(path),
        None => in_root(default),
    }
}

// KIT FILES

// leading $PDK_ROOT or $FLOW_HOME only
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
    if Path::new(named).is_absolute() {
        return Ok(PathBuf::from(named));
    }
    in_root(named)
}

pub fn read(named: &str) -> Result<(PathBuf, String)> {
    let path = expand(named)?;
    let text = crate::files::read(&path).map_err(|error| Error(format!("{named} ({error})")))?;
    Ok((path, text))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_the_two_roots_expand() {
        assert_eq!(expand("tests/cases/kit/nokit.toml").unwrap(), in_root("tests/cases/kit/nokit.toml").unwrap());
        assert_eq!(expand("/opt/x").unwrap(), PathBuf::from("/opt/x"));
        for named in ["$PDK/libs.tech/x", "$PDK_ROOTS/x", "$HOME/x", "$PDK_ROOT/$PDK/x", "kits/$PDK.toml"] {
            assert!(expand(named).is_err(), "{named}");
        }
    }

    #[test]
    fn a_given_path_is_kept_and_the_default_goes_under_the_root() {
        assert_eq!(given_or_in_root(Some(PathBuf::from("out")), "build/glitch").unwrap(), PathBuf::from("out"));
        assert_eq!(given_or_in_root(None, "build/glitch").unwrap(), root().unwrap().join("build/glitch"));
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-paths-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn project(folder: &Path, markers: &[&str]) {
        for marker in markers {
            std::fs::create_dir_all(folder.join(marker)).unwrap();
        }
    }

    #[test]
    fn a_folder_with_the_four_markers_is_the_root() {
        let folder = scratch("four");
        project(&folder, &MARKERS);
        assert_eq!(find_root(&folder, None).unwrap(), folder);
        let _ = std::fs::remove_dir_all(folder);
    }

    #[test]
    fn a_subfolder_finds_its_project() {
        let folder = scratch("sub");
        project(&folder, &MARKERS);
        let deep = folder.join("tables/sky130A/old");
        std::fs::create_dir_all(&deep).unwrap();
        assert_eq!(find_root(&deep, None).unwrap(), folder);
        let _ = std::fs::remove_dir_all(folder);
    }

    #[test]
    fn a_folder_with_some_markers_is_passed_over() {
        let folder = scratch("some");
        project(&folder, &MARKERS);
        let stray = folder.join("work");
        project(&stray, &["kits", "tables", "benches"]);
        assert_eq!(find_root(&stray, None).unwrap(), folder);

        // decks as a file
        let file = folder.join("other");
        project(&file, &["kits", "tables", "benches"]);
        std::fs::write(file.join("decks"), "").unwrap();
        assert_eq!(find_root(&file, None).unwrap(), folder);
        let _ = std::fs::remove_dir_all(folder);
    }

    #[test]
    fn no_project_above_fails_naming_the_search_and_the_markers() {
        let folder = scratch("none");
        project(&folder, &["kits", "tables", "benches"]);
        for variable in [None, Some(OsStr::new(""))] {
            let error = find_root(&folder, variable).unwrap_err().0;
            assert_eq!(
                error,
                format!(
                    "no udcap project in {} or any folder above it; a project root holds the folders kits/, tables/, benches/ and decks/ together, and UDCAP_ROOT can name one",
                    folder.display()
                )
            );
        }
        let _ = std::fs::remove_dir_all(folder);
    }

    #[test]
    fn udcap_root_is_read_outside_a_project_only() {
        let outside = scratch("outside");
        let named = scratch("named");
        project(&named, &MARKERS);
        let inside = scratch("inside");
        project(&inside, &MARKERS);
        assert_eq!(find_root(&outside, Some(named.as_os_str())).unwrap(), named);
        assert_eq!(find_root(&inside, Some(named.as_os_str())).unwrap(), inside);

        // relative to the working folder
        let relative = Path::new("..").join(named.file_name().unwrap());
        assert_eq!(find_root(&outside, Some(relative.as_os_str())).unwrap(), outside.join(&relative));
        for folder in [outside, named, inside] {
            let _ = std::fs::remove_dir_all(folder);
        }
    }

    #[test]
    fn udcap_root_without_the_markers_fails_naming_it() {
        let outside = scratch("bare-outside");
        let named = scratch("bare");
        project(&named, &["kits", "benches"]);
        let error = find_root(&outside, Some(named.as_os_str())).unwrap_err().0;
        assert_eq!(
            error,
            format!(
                "UDCAP_ROOT={}: not a udcap project, it has no tables/, decks/; a project root holds the folders kits/, tables/, benches/ and decks/ together",
                named.display()
            )
        );
        let absent = named.join("absent");
        let error = find_root(&outside, Some(absent.as_os_str())).unwrap_err().0;
        assert!(error.starts_with(&format!("UDCAP_ROOT={}: not a udcap project, it has no kits/, tables/, benches/, decks/;", absent.display())), "{error}");
        for folder in [outside, named] {
            let _ = std::fs::remove_dir_all(folder);
        }
    }
}
