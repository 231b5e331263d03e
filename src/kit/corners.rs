use crate::error::{Error, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub vdd: f64,
    pub temp: f64,
    pub models: String,
    pub liberty: String, // the kit's cell timing at this corner, for OpenSTA
}

// The corners are the [corner.KIT] tables of benches/cases.toml. The bench's own tables in that
// file are read by bench::cases, so they are let through here.
#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Corners {
    pub corner: BTreeMap<String, BTreeMap<String, Corner>>,
}

impl Corners {
    pub fn corner(&self, kit: &str, name: &str) -> Result<&Corner> {
        find(&self.corner, kit, name)
    }
}

pub fn find<'a>(corners: &'a BTreeMap<String, BTreeMap<String, Corner>>, kit: &str, name: &str) -> Result<&'a Corner> {
    let corners = corners.get(kit).ok_or_else(|| Error(format!("benches/cases.toml names no corners for kit {kit}")))?;
    corners.get(name).ok_or_else(|| {
        Error(format!("unknown corner '{name}' for {kit}; known: {}", corners.keys().cloned().collect::<Vec<_>>().join(", ")))
    })
}

pub fn parse(text: &str, source: &str) -> Result<Corners> {
    toml::from_str(text).map_err(|error| Error(format!("{source}: {error}")))
}

pub fn load(path: &Path) -> Result<Corners> {
    let text = crate::files::read(path)?;
    parse(&text, &path.display().to_string())
}

pub fn load_default() -> Result<Corners> {
    load(&crate::paths::in_root("benches/cases.toml")?)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn project_corners_read() {
        let corners = load_default().unwrap();
        assert_eq!(corners.corner("sky130A", "ss").unwrap().vdd, 1.60);
        assert_eq!(corners.corner("sky130A", "ff").unwrap().temp, -40.0);
        assert_eq!(corners.corner("nokit", "tt").unwrap_err().0, "benches/cases.toml names no corners for kit nokit");
        assert_eq!(corners.corner("sky130A", "xx").unwrap_err().0, "unknown corner 'xx' for sky130A; known: ff, ss, tt");
    }

    #[test]
    fn a_garbled_or_missing_corner_table_fails_with_its_file() {
        let text = crate::files::read(crate::paths::in_root("benches/cases.toml").unwrap()).unwrap();
        assert!(parse(&text, "cases.toml").is_ok());
        for garbled in [
            text.replacen("vdd = 1.80", "vdd = \"1.80\"", 1),
            text.replacen("temp = 25,", "temp = 25, speling = 1,", 1),
            text.replacen("models = \"tt\", ", "", 1),
            text.replacen("[corner.sky130A]", "[corners.sky130A]", 1),
            text.replacen("[corner.sky130A]", "[corner.sky130A", 1),
        ] {
            assert_ne!(garbled, text);
            let error = parse(&garbled, "garbled.toml").unwrap_err();
            assert!(error.0.starts_with("garbled.toml: "), "{error}");
        }
        assert!(load(Path::new("tests/cases/no-such-file.toml")).unwrap_err().0.contains("no-such-file.toml"));
    }
}
