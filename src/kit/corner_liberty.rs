use crate::error::Result;
use crate::kit::corners::Corner;
use std::path::PathBuf;

const SAME_CONDITION: f64 = 1e-9; // Liberty nominal against the corner, V and C

/// The corner's Liberty, whose nominal voltage and temperature must be the corner's.
pub fn path(kit: &str, name: &str, corner: &Corner) -> Result<PathBuf> {
    let (path, text) = crate::paths::read(&corner.liberty)?;
    let shown = path.display().to_string();
    let (voltage, temperature) = nominal(&shown, &text)?;
    if (voltage - corner.vdd).abs() > SAME_CONDITION || (temperature - corner.temp).abs() > SAME_CONDITION {
        crate::fail!(
            "{shown}: nom_voltage {voltage} V and nom_temperature {temperature} C, but corner {name} of {kit} in benches/cases.toml is {} V and {} C",
            corner.vdd,
            corner.temp
        );
    }
    Ok(path)
}

// nom_voltage and nom_temperature before the first cell
pub fn nominal(file: &str, text: &str) -> Result<(f64, f64)> {
    let mut voltage = None;
    let mut temperature = None;
    for (index, line) in text.lines().enumerate() {
        let content = line.trim();
        if content.starts_with("cell") {
            break;
        }
        let Some((key, value)) = content.split_once(':') else { continue };
        let slot = match key.trim() {
            "nom_voltage" => &mut voltage,
            "nom_temperature" => &mut temperature,
            _ => continue,
        };
        let number = value.trim().trim_end_matches(';').trim();
        match number.parse::<f64>() {
            Ok(parsed) if parsed.is_finite() => *slot = Some(parsed),
            _ => crate::fail!("{file}:{}: '{content}' does not parse as a number", index + 1),
        }
    }
    match (voltage, temperature) {
        (Some(voltage), Some(temperature)) => Ok((voltage, temperature)),
        (None, _) => crate::fail!("{file}: no nom_voltage before the first cell"),
        (_, None) => crate::fail!("{file}: no nom_temperature before the first cell"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::corners;

    const HEADER: &str = "library (demo) {\n    nom_process : 1.0;\n    nom_temperature : 25.000000000;\n    nom_voltage : 1.8000000000;\n    cell (\"x\") {\n";

    #[test]
    fn the_nominal_conditions_read_before_the_first_cell() {
        assert_eq!(nominal("demo.lib", HEADER).unwrap(), (1.8, 25.0));
        let negative = HEADER.replace("25.000000000", "-40.0");
        assert_eq!(nominal("demo.lib", &negative).unwrap(), (1.8, -40.0));
        let late = HEADER.replace("    nom_voltage : 1.8000000000;\n    cell (\"x\") {\n", "    cell (\"x\") {\n    nom_voltage : 1.8;\n");
        assert_eq!(nominal("demo.lib", &late).unwrap_err().0, "demo.lib: no nom_voltage before the first cell");
        let garbled = HEADER.replace("25.000000000", "twenty five");
        assert_eq!(nominal("demo.lib", &garbled).unwrap_err().0, "demo.lib:3: 'nom_temperature : twenty five;' does not parse as a number");
        let missing = HEADER.replace("    nom_temperature : 25.000000000;\n", "");
        assert_eq!(nominal("demo.lib", &missing).unwrap_err().0, "demo.lib: no nom_temperature before the first cell");
    }

    #[test]
    fn every_corner_liberty_matches_its_corner() {
        let corners = corners::load_default().unwrap();
        let kit = &corners.corner["sky130A"];
        assert_eq!(kit.len(), 3);
        for (name, corner) in kit {
            let path = path("sky130A", name, corner).unwrap();
            assert!(path.is_absolute() && path.is_file(), "{}", path.display());
        }
    }

    #[test]
    fn a_liberty_of_another_corner_fails_naming_both() {
        let corners = corners::load_default().unwrap();
        let typical = corners.corner("sky130A", "tt").unwrap();
        let slow = Corner { liberty: typical.liberty.clone(), ..corners.corner("sky130A", "ss").unwrap().clone() };
        let error = path("sky130A", "ss", &slow).unwrap_err();
        assert!(
            error.0.ends_with("sky130_fd_sc_hd__tt_025C_1v80.lib: nom_voltage 1.8 V and nom_temperature 25 C, but corner ss of sky130A in benches/cases.toml is 1.6 V and 100 C"),
            "{error}"
        );
        let nowhere = Corner { liberty: "$PDK_ROOT/sky130A/libs.ref/absent.lib".into(), ..typical.clone() };
        assert!(path("sky130A", "tt", &nowhere).unwrap_err().0.contains("absent.lib"));
    }
}
