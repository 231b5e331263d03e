use super::Kit;
use super::derive::EPS0_AF_PER_UM;
use super::lef::TechLef;
use super::liberty_units::LibertyUnits;
use super::magic_tech::Extract;
use super::openroad_rc::SetRc;
use crate::error::{Error, Result};
use crate::stack::{Conductor, CrossCheck, Dielectric, Provenance, Sourced};

/// A cross-check with the lines of both sides.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub layer: String,
    pub check: CrossCheck,
    pub ours_from: Vec<Provenance>,
    pub theirs_from: Vec<Provenance>,
}

/// A value printed as read and compared with nothing.
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub layer: String,
    pub quantity: String,
    pub value: Sourced,
    pub unit: String,
}

fn cite(file: &str, line: usize, rule: impl Into<String>) -> Provenance {
    Provenance {
        file: file.to_string(),
        line,
        rule: rule.into(),
    }
}

/// Fails naming every held check outside its limit; a NaN error counts as outside.
pub fn held(checks: &[CrossCheck]) -> Result<()> {
    let missed: Vec<String> = checks
        .iter()
        .filter_map(|check| {
            let limit = check.held_pct?;
            let error = check.error_pct();
            if error.abs() <= limit {
                return None;
            }
            Some(format!(
                "{}: {} against {} {} is {:+.3} %, outside {} %",
                check.name, check.ours, check.theirs, check.unit, error, limit
            ))
        })
        .collect();
    if missed.is_empty() {
        Ok(())
    } else {
        Err(Error(format!("held cross-check missed: {}", missed.join("; "))))
    }
}

/// Series plate capacitance per area from z = 0 up to `z`, aF/um^2.
pub fn series_plate(bands: &[Dielectric], z: f64) -> f64 {
    let resistance: f64 = bands
        .iter()
        .filter(|band| band.z_bottom < z)
        .map(|band| (band.z_top.min(z) - band.z_bottom) / band.eps_r.value)
        .sum();
    EPS0_AF_PER_UM / resistance
}

// SHEET RESISTANCE

/// Magic nominal resist against LEF RESISTANCE RPERSQ, both the typical corner, held within 2%.
pub fn sheet_resistance(kit: &Kit, conductors: &[Conductor], lef: &TechLef) -> Result<Vec<Compared>> {
    let mut compared = Vec::new();
    for (layer, conductor) in kit.layers.iter().zip(conductors) {
        let rpersq = lef.rpersq(&layer.lef)?;
        compared.push(Compared {
            layer: layer.name.clone(),
            check: CrossCheck {
                name: format!("{} sheet resistance, Magic nominal against LEF RPERSQ", layer.name),
                ours: conductor.sheet_resistance.value,
                theirs: rpersq.value,
                unit: "ohm/sq".to_string(),
                held_pct: Some(2.0),
                note: "both the nominal corner".to_string(),
            },
            ours_from: conductor.sheet_resistance.from.clone(),
            theirs_from: vec![cite(
                &lef.file,
                rpersq.line,
                format!("LEF {} RESISTANCE RPERSQ, ohm/sq", layer.lef),
            )],
        });
    }
    Ok(compared)
}

// PLATE CAPACITANCE

/// The derived bands' series plate to z = 0 against Magic defaultareacap; reported only.
pub fn plate(kit: &Kit, conductors: &[Conductor], bands: &[Dielectric], magic: &Extract) -> Result<Vec<Compared>> {
    let mut compared = Vec::new();
    for (layer, conductor) in kit.layers.iter().zip(conductors) {
        let area = magic.areacap(&layer.magic_type, &layer.magic_plane)?;
        let z = conductor.z_bottom.value;
        let below: Vec<&Dielectric> = bands.iter().filter(|band| band.z_bottom < z).collect();
        let names: Vec<&str> = below.iter().map(|band| band.name.as_str()).collect();
        let ours_from = vec![cite(
            &magic.file,
            conductor.z_bottom.from[0].line,
            format!(
                "eps0 / sum(thickness / eps_r) over {} up to the bottom of {} at {} um",
                names.join(", "),
                layer.name,
                z
            ),
        )];
        compared.push(Compared {
            layer: layer.name.clone(),
            check: CrossCheck {
                name: format!(
                    "{} plate capacitance to z = 0, derived bands against Magic defaultareacap",
                    layer.name
                ),
                ours: series_plate(bands, z),
                theirs: area.af_per_um2,
                unit: "aF/um^2".to_string(),
                held_pct: None,
                note: if below.len() == 1 {
                    "equal by construction: the band below the lowest conductor is derived from this value".to_string()
                } else {
                    "the derived stack keeps one permittivity per gap, so the series plate differs".to_string()
                },
            },
            ours_from,
            theirs_from: vec![cite(
                &magic.file,
                area.line,
                format!(
                    "Magic defaultareacap {} {}, aF/um^2",
                    layer.magic_type, layer.magic_plane
                ),
            )],
        });
    }
    Ok(compared)
}

// OPENROAD

const FIT: &str = "set_layer_rc is a design-correlation fit";

fn fit_rule(rc: &SetRc) -> String {
    match &rc.fit_comment {
        Some((line, text)) => format!("{FIT} (line {line}: `{text}`)"),
        None => FIT.to_string(),
    }
}

/// "1kohm" reads as "kohm".
fn unit_name(name: &str) -> &str {
    match name.strip_prefix('1') {
        Some(rest) if rest.starts_with(|c: char| c.is_ascii_alphabetic()) => rest,
        _ => name,
    }
}

/// OpenROAD resistance per um against sheet / min width, reported only, and its capacitance as read.
pub fn openroad(
    kit: &Kit,
    conductors: &[Conductor],
    rc: &SetRc,
    units: &LibertyUnits,
) -> Result<(Vec<Compared>, Vec<Reading>)> {
    let mut compared = Vec::new();
    let mut readings = Vec::new();
    let ohm = units.resistance_ohm;
    let resistance_unit = format!("{}/um", unit_name(&units.resistance_name));
    let capacitance_unit = format!("{}/um", unit_name(&units.capacitance_name));
    let unit_line = cite(
        &units.file,
        ohm.line,
        format!(
            "set_layer_rc resistance unit: Liberty pulling_resistance_unit {} = {} ohm",
            units.resistance_name, ohm.value
        ),
    );
    for (layer, conductor) in kit.layers.iter().zip(conductors) {
        let layer_rc = rc.layer(&layer.openroad)?;
        let (Some(resistance), Some(capacitance)) = (layer_rc.resistance, layer_rc.capacitance) else {
            return Err(Error(format!(
                "{}:{}: set_layer_rc -layer {} lacks a value",
                rc.file, layer_rc.line, layer.openroad
            )));
        };
        let per_um = conductor.sheet_resistance.value / conductor.min_width.value / ohm.value;
        let mut ours_from = vec![
            conductor.sheet_resistance.from[0].clone(),
            conductor.min_width.from[0].clone(),
            unit_line.clone(),
        ];
        ours_from[0].rule = format!(
            "sheet / min width = {} / {} / {}: {}",
            conductor.sheet_resistance.value, conductor.min_width.value, ohm.value, ours_from[0].rule
        );
        compared.push(Compared {
            layer: layer.name.clone(),
            check: CrossCheck {
                name: format!(
                    "{} resistance per um, sheet / min width against OpenROAD set_layer_rc",
                    layer.name
                ),
                ours: per_um,
                theirs: resistance,
                unit: resistance_unit.clone(),
                held_pct: None,
                note: FIT.to_string(),
            },
            ours_from,
            theirs_from: vec![cite(
                &rc.file,
                layer_rc.line,
                format!("set_layer_rc -layer {} -resistance; {}", layer.openroad, fit_rule(rc)),
            )],
        });
        readings.push(Reading {
            layer: layer.name.clone(),
            quantity: format!("{} OpenROAD capacitance", layer.name),
            value: Sourced::new(
                capacitance,
                vec![
                    cite(
                        &rc.file,
                        layer_rc.line,
                        format!(
                            "set_layer_rc -layer {} -capacitance, as read, not compared; {}",
                            layer.openroad,
                            fit_rule(rc)
                        ),
                    ),
                    cite(
                        &units.file,
                        units.capacitance_farad.line,
                        format!(
                            "capacitance unit: Liberty capacitive_load_unit {} = {:e} F",
                            units.capacitance_name, units.capacitance_farad.value
                        ),
                    ),
                ],
            ),
            unit: capacitance_unit.clone(),
        });
    }
    Ok((compared, readings))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(ours: f64, theirs: f64) -> CrossCheck {
        CrossCheck {
            name: "synthetic".to_string(),
            ours,
            theirs,
            unit: "ohm/sq".to_string(),
            held_pct: Some(2.0),
            note: String::new(),
        }
    }

    #[test]
    fn held_limit_both_sides() {
        assert!(held(&[check(101.99, 100.0), check(98.01, 100.0)]).is_ok());
        let above = held(&[check(102.01, 100.0)]).unwrap_err().0;
        assert!(
            above.contains("synthetic: 102.01 against 100 ohm/sq is +2.010 %"),
            "{above}"
        );
        let below = held(&[check(97.99, 100.0)]).unwrap_err().0;
        assert!(below.contains("is -2.010 %"), "{below}");
        let swapped = held(&[check(100.0, 102.05)]).unwrap_err().0;
        assert!(swapped.contains("-2.009 %"), "{swapped}");
        assert!(held(&[check(f64::NAN, 100.0)]).is_err());
        assert!(held(&[check(1.0, 0.0)]).is_err());
        let reported = CrossCheck {
            held_pct: None,
            ..check(150.0, 100.0)
        };
        assert!(held(&[reported]).is_ok());
    }

    #[test]
    fn series_plate_of_two_bands() {
        let band = |z_bottom, z_top, eps| Dielectric {
            name: String::new(),
            z_bottom,
            z_top,
            eps_r: Sourced::new(eps, Vec::new()),
        };
        let bands = [band(0.0, 1.0, 4.0), band(1.0, 3.0, 2.0)];
        // 1/4 + 1/2 um over eps_r
        assert!((series_plate(&bands, 2.0) - EPS0_AF_PER_UM / 0.75).abs() < 1e-12);
        assert!((series_plate(&bands, 1.0) - EPS0_AF_PER_UM / 0.25).abs() < 1e-12);
    }
}
