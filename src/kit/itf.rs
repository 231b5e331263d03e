use super::text::located;
use crate::error::Result;
use std::collections::BTreeMap;

// An ITF lists its layers top to bottom. The same name may stand twice (sg13g2_typ.itf declares
// oxTopMetal2 twice), so entries are kept in file order and named by line, never looked up by name
// alone.

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Dielectric,
    Conductor,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub kind: Kind,
    pub name: String,
    pub line: usize,
    pub thickness: f64,            // um
    pub eps_r: Option<f64>,        // dielectrics
    pub rpsq: Option<f64>,         // conductors, ohm/sq
    pub layer_type: Option<String>, // GATE, DIFFUSION
}

#[derive(Debug, Clone, PartialEq)]
pub struct Itf {
    pub file: String,
    pub entries: Vec<Entry>, // top to bottom, as written
}

fn fields(file: &str, line: usize, body: &str) -> Result<BTreeMap<String, String>> {
    let mut map = BTreeMap::new();
    for word in body.split_whitespace() {
        let Some((key, value)) = word.split_once('=') else {
            return Err(located(file, line, format!("`{word}` is not KEY=VALUE")));
        };
        if key.is_empty() || value.is_empty() {
            return Err(located(file, line, format!("`{word}` is not KEY=VALUE")));
        }
        if map.insert(key.to_ascii_uppercase(), value.to_string()).is_some() {
            return Err(located(file, line, format!("{key} is given twice")));
        }
    }
    Ok(map)
}

fn number(file: &str, line: usize, map: &BTreeMap<String, String>, key: &str, name: &str) -> Result<Option<f64>> {
    let Some(text) = map.get(key) else { return Ok(None) };
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(Some(value)),
        _ => Err(located(file, line, format!("{name}: {key}={text} is not a number"))),
    }
}

pub fn parse(file: &str, text: &str) -> Result<Itf> {
    let mut entries = Vec::new();
    let mut statement = String::new();
    let mut first_line = 0;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if statement.is_empty() && (trimmed.is_empty() || trimmed.starts_with('$')) {
            continue;
        }
        if statement.is_empty() {
            first_line = line;
        } else if ["DIELECTRIC", "CONDUCTOR", "VIA", "TECHNOLOGY"].contains(&trimmed.split_whitespace().next().unwrap_or("")) {
            return Err(located(file, first_line, "a layer's `{` is never closed before the next layer"));
        }
        statement.push(' ');
        statement.push_str(trimmed);
        // a layer's braces may run over several lines
        if statement.contains('{') && !statement.contains('}') {
            continue;
        }
        let whole = std::mem::take(&mut statement);
        if let Some(entry) = entry(file, first_line, whole.trim())? {
            entries.push(entry);
        }
    }
    if !statement.is_empty() {
        return Err(located(file, first_line, "a layer's `{` is never closed: truncated?"));
    }
    if !entries.iter().any(|entry| entry.kind == Kind::Conductor) {
        return Err(located(file, text.lines().count().max(1), "no CONDUCTOR in the file"));
    }
    Ok(Itf { file: file.to_string(), entries })
}

fn entry(file: &str, line: usize, statement: &str) -> Result<Option<Entry>> {
    let keyword = statement.split_whitespace().next().unwrap_or("");
    let kind = match keyword {
        "DIELECTRIC" => Kind::Dielectric,
        "CONDUCTOR" => Kind::Conductor,
        "VIA" => return Ok(None),
        "TECHNOLOGY" => return Ok(None),
        _ => return Err(located(file, line, format!("unknown statement `{statement}`"))),
    };
    let (head, body) = match (statement.find('{'), statement.rfind('}')) {
        (Some(open), Some(close)) if open < close && statement[close + 1..].trim().is_empty() => (&statement[..open], &statement[open + 1..close]),
        _ => return Err(located(file, line, format!("`{statement}` is not `{keyword} NAME {{KEY=VALUE ...}}`"))),
    };
    let words: Vec<&str> = head.split_whitespace().collect();
    let [_, name] = words[..] else {
        return Err(located(file, line, format!("`{statement}` names no single layer")));
    };
    let map = fields(file, line, body)?;
    let Some(thickness) = number(file, line, &map, "THICKNESS", name)? else {
        return Err(located(file, line, format!("{name} has no THICKNESS")));
    };
    if thickness <= 0.0 {
        return Err(located(file, line, format!("{name}: THICKNESS={thickness} is not positive")));
    }
    let eps_r = number(file, line, &map, "ER", name)?;
    let rpsq = number(file, line, &map, "RPSQ", name)?;
    match kind {
        Kind::Dielectric if eps_r.is_none() => return Err(located(file, line, format!("dielectric {name} has no ER"))),
        Kind::Dielectric if eps_r.is_some_and(|eps| eps < 1.0) => {
            return Err(located(file, line, format!("dielectric {name}: ER={} is below 1", eps_r.unwrap())));
        }
        Kind::Conductor if rpsq.is_none() => return Err(located(file, line, format!("conductor {name} has no RPSQ"))),
        _ => {}
    }
    Ok(Some(Entry { kind, name: name.to_string(), line, thickness, eps_r, rpsq, layer_type: map.get("LAYER_TYPE").cloned() }))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "$ comment\nTECHNOLOGY = t\n\nDIELECTRIC air {THICKNESS=5.0 ER=1.0}\nDIELECTRIC ox2 {THICKNESS=1.5 ER=4.1}\nDIELECTRIC ox2 {THICKNESS=1.5 ER=4.1}\nCONDUCTOR M2 {THICKNESS=3.0 WMIN=2 SMIN=2 RPSQ=0.011}\nDIELECTRIC ox1 {THICKNESS=1.0\n   ER=3.9}\nCONDUCTOR M1 {THICKNESS=0.5 RPSQ=0.1}\nDIELECTRIC base {THICKNESS=0.4 ER=8.85}\nVIA V1 { FROM=M1 TO=M2 AREA=1 RPV=1 }\n";

    fn refused(text: &str) -> String {
        parse("t.itf", text).unwrap_err().0
    }

    #[test]
    fn a_name_given_twice_stays_twice_in_order_with_its_lines() {
        let itf = parse("t.itf", SMALL).unwrap();
        let names: Vec<(&str, usize)> = itf.entries.iter().map(|entry| (entry.name.as_str(), entry.line)).collect();
        assert_eq!(names, [("air", 4), ("ox2", 5), ("ox2", 6), ("M2", 7), ("ox1", 8), ("M1", 10), ("base", 11)]);
        assert_eq!(itf.entries[4].eps_r, Some(3.9));
        assert_eq!(itf.entries[3].rpsq, Some(0.011));
    }

    #[test]
    fn the_real_file_reads_both_top_oxides() {
        let Ok(root) = std::env::var("PDK_ROOT") else { panic!("PDK_ROOT must name the kits folder") };
        let path = format!("{root}/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf");
        let itf = parse(&path, &std::fs::read_to_string(&path).unwrap()).unwrap();
        let twice: Vec<usize> = itf.entries.iter().filter(|entry| entry.name == "oxTopMetal2").map(|entry| entry.line).collect();
        assert_eq!(twice.len(), 2, "{twice:?}");
        assert!(twice[0] < twice[1]);
    }

    #[test]
    fn a_missing_er_or_rpsq_or_thickness_fails_with_file_and_line() {
        let message = refused(&SMALL.replace("DIELECTRIC ox2 {THICKNESS=1.5 ER=4.1}\nCONDUCTOR", "DIELECTRIC ox2 {THICKNESS=1.5}\nCONDUCTOR"));
        assert!(message.contains("t.itf:6") && message.contains("ox2 has no ER"), "{message}");
        let message = refused(&SMALL.replace("RPSQ=0.1}", "}"));
        assert!(message.contains("t.itf:10") && message.contains("M1 has no RPSQ"), "{message}");
        let message = refused(&SMALL.replace("THICKNESS=0.4 ER=8.85", "ER=8.85"));
        assert!(message.contains("t.itf:11") && message.contains("base has no THICKNESS"), "{message}");
    }

    #[test]
    fn a_thickness_that_is_not_a_number_fails_with_file_and_line() {
        let message = refused(&SMALL.replace("THICKNESS=3.0", "THICKNESS=3.O"));
        assert!(message.contains("t.itf:7") && message.contains("THICKNESS=3.O is not a number"), "{message}");
        let message = refused(&SMALL.replace("THICKNESS=3.0", "THICKNESS=-3"));
        assert!(message.contains("t.itf:7") && message.contains("not positive"), "{message}");
    }

    #[test]
    fn garbled_or_cut_off_files_fail() {
        assert!(refused(&SMALL.replace("CONDUCTOR M1", "CONDUCTER M1")).contains("t.itf:10: unknown statement"));
        assert!(refused(&SMALL.replace("RPSQ=0.1}", "RPSQ=0.1")).contains("never closed"));
        assert!(refused(&SMALL.replace("WMIN=2 ", "WMIN ")).contains("`WMIN` is not KEY=VALUE"));
        assert!(refused("DIELECTRIC air {THICKNESS=5 ER=1}\n").contains("no CONDUCTOR"));
        assert!(refused("").contains("no CONDUCTOR"));
    }
}
