use super::Kit;
use super::derive::{EPS0_AF_PER_UM, short};
use super::lef::TechLef;
use super::liberty_units::LibertyUnits;
use super::magic_tech::Extract;
use super::openroad_rc::SetRc;
use crate::error::{Error, Result};
use crate::stack::{Conductor, CrossCheck, Dielectric, Provenance, Sourced, Stack};

/// Overlap of an adjacent pair through the bands against Magic defaultoverlap, percent.
pub const OVERLAP_HELD_PCT: f64 = 0.5;

/// Series plate to z = 0 against Magic defaultareacap, percent, and the layers held (none listed:
/// every layer). The derived sky130A stack keeps one permittivity per gap, so its plates sit
/// +0.00 to +4.52 % above Magic (`udcap stack --kit sky130A`), and the limit is set above that.
/// On ihp-sg13g2 the ITF's own bands give Metal2 to Metal5 within 1 %; the other layers are
/// reported.
pub const PLATE_HELD: &[(&str, f64, &[&str])] = &[("sky130A", 6.0, &[]), ("ihp-sg13g2", 1.0, &["Metal2", "Metal3", "Metal4", "Metal5"])];

/// ITF sheet resistance against Magic's nominal resist, percent.
pub const SHEET_HELD_PCT: f64 = 2.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    SheetResistance,
    Overlap,
    Plate,
    OpenRoad,
}

impl Kind {
    pub fn label(self) -> &'static str {
        match self {
            Kind::SheetResistance => "sheet resistance",
            Kind::Overlap => "overlap",
            Kind::Plate => "plate",
            Kind::OpenRoad => "OpenROAD",
        }
    }
}

/// A cross-check with the lines of both sides.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub layer: String,
    pub kind: Kind,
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

/// The greatest absolute error of the checks of one kind, percent. A kind without checks, or an
/// error that is not a finite number, fails.
pub fn worst_pct(compared: &[Compared], kind: Kind) -> Result<f64> {
    let mut errors = Vec::new();
    for each in compared.iter().filter(|each| each.kind == kind) {
        let check = &each.check;
        let error = check.error_pct().abs();
        if !error.is_finite() {
            return Err(Error(format!(
                "{}: error of {} against {} {} is not a finite number",
                check.name, check.ours, check.theirs, check.unit
            )));
        }
        errors.push(error);
    }
    if errors.is_empty() {
        crate::fail!("no {} check to take the worst of", kind.label());
    }
    crate::worst::greatest(kind.label(), errors)
}

/// Series plate capacitance per area through the bands from `low` up to `high`, aF/um^2, and the
/// bands crossed. The bands must run bottom to top without gaps and cover the span.
pub fn series_between(bands: &[Dielectric], low: f64, high: f64) -> Result<(f64, Vec<&Dielectric>)> {
    if low.is_nan() || high.is_nan() || low >= high {
        return Err(Error(format!("series plate from {low} um to {high} um spans nothing")));
    }
    for pair in bands.windows(2) {
        if pair[0].z_top != pair[1].z_bottom {
            return Err(Error(format!(
                "band {} ends at {} um and band {} starts at {} um",
                pair[0].name, pair[0].z_top, pair[1].name, pair[1].z_bottom
            )));
        }
    }
    let (Some(first), Some(last)) = (bands.first(), bands.last()) else {
        return Err(Error("the stack has no dielectric band".to_string()));
    };
    if first.z_bottom > low || last.z_top < high {
        return Err(Error(format!(
            "the bands run from {} um to {} um, short of {low} um to {high} um",
            first.z_bottom, last.z_top
        )));
    }

    let mut resistance = 0.0;
    let mut crossed = Vec::new();
    for band in bands {
        let (bottom, top) = (band.z_bottom.max(low), band.z_top.min(high));
        if top <= bottom {
            continue;
        }
        let eps = band.eps_r.value;
        if !(eps.is_finite() && eps > 0.0) {
            return Err(Error(format!("band {} has eps_r {eps}", band.name)));
        }
        resistance += (top - bottom) / eps;
        crossed.push(band);
    }
    Ok((EPS0_AF_PER_UM / resistance, crossed))
}

fn band_lines(crossed: &[&Dielectric]) -> Vec<Provenance> {
    crossed
        .iter()
        .map(|band| {
            let mut line = band.eps_r.from[0].clone();
            line.rule = format!("band {} eps_r {}: {}", band.name, short(band.eps_r.value), line.rule);
            line
        })
        .collect()
}

fn names(crossed: &[&Dielectric]) -> String {
    crossed.iter().map(|band| band.name.as_str()).collect::<Vec<_>>().join(", ")
}

fn same_length(kit: &Kit, stack: &Stack) -> Result<()> {
    if kit.layers.len() != stack.conductors.len() {
        return Err(Error(format!(
            "kit {} lists {} layers and its stack {} conductors",
            kit.name,
            kit.layers.len(),
            stack.conductors.len()
        )));
    }
    Ok(())
}

// SHEET RESISTANCE

/// Magic nominal resist against LEF RESISTANCE RPERSQ, both the typical corner, held within 2%.
/// The ITF's RPSQ against Magic's nominal resist, held.
pub fn sheet_resistance_magic(kit: &Kit, conductors: &[Conductor], magic: &Extract) -> Result<Vec<Compared>> {
    let mut compared = Vec::new();
    for (layer, conductor) in kit.layers.iter().zip(conductors) {
        let (resist, milliohm) = magic.resist(&layer.magic_type, &layer.magic_plane)?;
        compared.push(Compared {
            layer: layer.name.clone(),
            kind: Kind::SheetResistance,
            check: CrossCheck {
                name: format!("{} sheet resistance, ITF RPSQ against Magic nominal resist", layer.name),
                ours: conductor.sheet_resistance.value,
                theirs: milliohm / 1000.0,
                unit: "ohm/sq".to_string(),
                held_pct: Some(SHEET_HELD_PCT),
                note: "both typical".to_string(),
            },
            ours_from: conductor.sheet_resistance.from.clone(),
            theirs_from: vec![cite(
                &magic.file,
                resist.line,
                format!("Magic resist ({})/{} {milliohm} milliohm/sq / 1000, nominal block `{}` of line {}", layer.magic_type, layer.magic_plane, resist.block.text, resist.block.line),
            )],
        });
    }
    Ok(compared)
}

/// The ITF's RPSQ against the LEF's RPERSQ, which is the high-resistance corner, reported only.
pub fn sheet_resistance_reported(kit: &Kit, conductors: &[Conductor], lef: &TechLef) -> Result<Vec<Compared>> {
    let mut compared = sheet_resistance(kit, conductors, lef)?;
    for each in &mut compared {
        each.check.name = format!("{} sheet resistance, ITF RPSQ against LEF RPERSQ", each.layer);
        each.check.held_pct = None;
        each.check.note = "the LEF gives the high-resistance corner".to_string();
        each.kind = Kind::OpenRoad;
    }
    Ok(compared)
}

pub fn sheet_resistance(kit: &Kit, conductors: &[Conductor], lef: &TechLef) -> Result<Vec<Compared>> {
    let mut compared = Vec::new();
    for (layer, conductor) in kit.layers.iter().zip(conductors) {
        let rpersq = lef.rpersq(&layer.lef)?;
        compared.push(Compared {
            layer: layer.name.clone(),
            kind: Kind::SheetResistance,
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

// OVERLAP CAPACITANCE

/// Each adjacent pair through the stack's bands, from the lower conductor's top to the upper
/// one's bottom, against Magic defaultoverlap of the pair.
pub fn overlap(kit: &Kit, stack: &Stack, magic: &Extract) -> Result<Vec<Compared>> {
    same_length(kit, stack)?;
    let mut compared = Vec::new();
    for (index, pair) in stack.conductors.windows(2).enumerate() {
        let (lower, upper) = (&pair[0], &pair[1]);
        let (lower_map, upper_map) = (&kit.layers[index], &kit.layers[index + 1]);
        let named = |error: Error| Error(format!("{}-{} overlap check: {error}", lower.name, upper.name));
        let theirs = magic
            .overlap(
                (&upper_map.magic_type, &upper_map.magic_plane),
                (&lower_map.magic_type, &lower_map.magic_plane),
            )
            .map_err(named)?;
        let (low, high) = (lower.z_top(), upper.z_bottom.value);
        let (ours, crossed) = series_between(&stack.dielectrics, low, high).map_err(named)?;

        let mut ours_from = vec![
            cite(
                &lower.z_bottom.from[0].file,
                lower.z_bottom.from[0].line,
                format!(
                    "eps0 / sum(thickness / eps_r) over {} from the top of {} at {} um",
                    names(&crossed),
                    lower.name,
                    short(low)
                ),
            ),
            cite(
                &upper.z_bottom.from[0].file,
                upper.z_bottom.from[0].line,
                format!("to the bottom of {} at {} um", upper.name, short(high)),
            ),
        ];
        ours_from.extend(band_lines(&crossed));
        compared.push(Compared {
            layer: upper.name.clone(),
            kind: Kind::Overlap,
            check: CrossCheck {
                name: format!(
                    "{} over {} overlap capacitance, stack bands against Magic defaultoverlap",
                    upper.name, lower.name
                ),
                ours,
                theirs: theirs.af_per_um2,
                unit: "aF/um^2".to_string(),
                held_pct: Some(OVERLAP_HELD_PCT),
                note: "the band between the two is derived from this value, so only a wrong band moves it".to_string(),
            },
            ours_from,
            theirs_from: vec![cite(
                &magic.file,
                theirs.line,
                format!(
                    "Magic defaultoverlap {} {} {} {}, aF/um^2",
                    upper_map.magic_type, upper_map.magic_plane, lower_map.magic_type, lower_map.magic_plane
                ),
            )],
        });
    }
    Ok(compared)
}

// PLATE CAPACITANCE

/// The plate limit of a kit, percent; None where the kit has none and the check is reported only.
pub fn plate_held_pct(kit: &str) -> Option<f64> {
    PLATE_HELD.iter().find(|(name, _, _)| *name == kit).map(|(_, limit, _)| *limit)
}

fn plate_held_for(kit: &str, layer: &str) -> Option<f64> {
    let (_, limit, layers) = PLATE_HELD.iter().find(|(name, _, _)| *name == kit)?;
    (layers.is_empty() || layers.contains(&layer)).then_some(*limit)
}

/// Each conductor's series plate through the stack's bands to z = 0 against Magic defaultareacap.
pub fn plate(kit: &Kit, stack: &Stack, magic: &Extract) -> Result<Vec<Compared>> {
    same_length(kit, stack)?;
    let mut compared = Vec::new();
    for (layer, conductor) in kit.layers.iter().zip(&stack.conductors) {
        let held_pct = plate_held_for(&kit.name, &layer.name);
        let named = |error: Error| Error(format!("{} plate check: {error}", layer.name));
        let area = magic.areacap(&layer.magic_type, &layer.magic_plane).map_err(named)?;
        let z = conductor.z_bottom.value;
        let (ours, crossed) = series_between(&stack.dielectrics, 0.0, z).map_err(named)?;
        let mut ours_from = vec![cite(
            &conductor.z_bottom.from[0].file,
            conductor.z_bottom.from[0].line,
            format!(
                "eps0 / sum(thickness / eps_r) over {} up to the bottom of {} at {} um",
                names(&crossed),
                layer.name,
                short(z)
            ),
        )];
        ours_from.extend(band_lines(&crossed));
        let why = if kit.itf.is_some() {
            "the ITF's own bands"
        } else if crossed.len() == 1 {
            "the one band below is derived from this value"
        } else {
            "the derived stack keeps one permittivity per gap, so the series plate differs"
        };
        let note = match held_pct {
            Some(_) => why.to_string(),
            None => format!("{why}; kit {} holds no plate limit on {}", kit.name, layer.name),
        };
        compared.push(Compared {
            layer: layer.name.clone(),
            kind: Kind::Plate,
            check: CrossCheck {
                name: format!(
                    "{} plate capacitance to z = 0, stack bands against Magic defaultareacap",
                    layer.name
                ),
                ours,
                theirs: area.af_per_um2,
                unit: "aF/um^2".to_string(),
                held_pct,
                note,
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
        let Some(openroad) = layer.openroad.as_deref() else { continue };
        let layer_rc = rc.layer(openroad)?;
        let (Some(resistance), Some(capacitance)) = (layer_rc.resistance, layer_rc.capacitance) else {
            return Err(Error(format!(
                "{}:{}: set_layer_rc -layer {} lacks a value",
                rc.file, layer_rc.line, openroad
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
            kind: Kind::OpenRoad,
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
                format!("set_layer_rc -layer {} -resistance; {}", openroad, fit_rule(rc)),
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
                            openroad,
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

    fn band(name: &str, z_bottom: f64, z_top: f64, eps: f64) -> Dielectric {
        Dielectric {
            name: name.to_string(),
            z_bottom,
            z_top,
            eps_r: Sourced::new(eps, Vec::new()),
        }
    }

    #[test]
    fn series_plate_through_bands() {
        let bands = [band("low", 0.0, 1.0, 4.0), band("high", 1.0, 3.0, 2.0)];
        let within = |low, high| series_between(&bands, low, high).unwrap().0;

        // 1/4 + 1/2 um over eps_r
        assert!((within(0.0, 2.0) - EPS0_AF_PER_UM / 0.75).abs() < 1e-12);
        assert!((within(0.0, 1.0) - EPS0_AF_PER_UM / 0.25).abs() < 1e-12);

        // 0.5/4 + 2/2 um, across the boundary and ending at the top
        assert!((within(0.5, 3.0) - EPS0_AF_PER_UM / 1.125).abs() < 1e-12);
        let crossed: Vec<&str> = series_between(&bands, 0.5, 3.0)
            .unwrap()
            .1
            .iter()
            .map(|b| b.name.as_str())
            .collect();
        assert_eq!(crossed, ["low", "high"]);
        assert_eq!(series_between(&bands, 1.0, 2.0).unwrap().1.len(), 1);
    }

    #[test]
    fn series_plate_refuses_a_broken_stack() {
        let gap = [band("low", 0.0, 1.0, 4.0), band("high", 1.1, 3.0, 2.0)];
        let message = series_between(&gap, 0.0, 2.0).unwrap_err().0;
        assert_eq!(message, "band low ends at 1 um and band high starts at 1.1 um");

        let bands = [band("low", 0.0, 1.0, 4.0), band("high", 1.0, 3.0, 2.0)];
        let message = series_between(&bands, 0.0, 3.5).unwrap_err().0;
        assert_eq!(message, "the bands run from 0 um to 3 um, short of 0 um to 3.5 um");
        assert!(series_between(&bands, 2.0, 2.0).is_err());
        assert!(series_between(&bands, 2.0, 1.0).is_err());
        assert!(series_between(&bands, f64::NAN, 1.0).is_err());
        assert!(series_between(&[], 0.0, 1.0).is_err());

        for eps in [f64::NAN, 0.0, -4.0] {
            let bands = [band("low", 0.0, 1.0, 4.0), band("high", 1.0, 3.0, eps)];
            let message = series_between(&bands, 0.0, 2.0).unwrap_err().0;
            assert_eq!(message, format!("band high has eps_r {eps}"));
            assert!(series_between(&bands, 0.0, 1.0).is_ok());
        }
    }

    fn error_of(kind: Kind, layer: &str, error_pct: f64) -> Compared {
        Compared {
            layer: layer.to_string(),
            kind,
            check: CrossCheck {
                name: format!("{layer} synthetic"),
                ours: 100.0 + error_pct,
                ..check(0.0, 100.0)
            },
            ours_from: Vec::new(),
            theirs_from: Vec::new(),
        }
    }

    #[test]
    fn worst_is_the_greatest_magnitude_in_either_order() {
        let small = error_of(Kind::Plate, "a", 1.5);
        let large = error_of(Kind::Plate, "b", -4.25);
        let other = error_of(Kind::Overlap, "c", 9.0);
        for order in [
            vec![small.clone(), large.clone(), other.clone()],
            vec![other.clone(), large.clone(), small.clone()],
        ] {
            assert!((worst_pct(&order, Kind::Plate).unwrap() - 4.25).abs() < 1e-9);
            assert!((worst_pct(&order, Kind::Overlap).unwrap() - 9.0).abs() < 1e-9);
        }
        let positive = error_of(Kind::Plate, "d", 4.5);
        for order in [vec![positive.clone(), large.clone()], vec![large.clone(), positive.clone()]] {
            assert!((worst_pct(&order, Kind::Plate).unwrap() - 4.5).abs() < 1e-9);
        }
    }

    #[test]
    fn worst_fails_on_nan_infinity_or_no_check() {
        let nan = Compared {
            check: check(f64::NAN, 100.0),
            ..error_of(Kind::Overlap, "n", 0.0)
        };
        for order in [
            vec![nan.clone(), error_of(Kind::Overlap, "a", 0.2)],
            vec![error_of(Kind::Overlap, "a", 0.2), nan.clone()],
        ] {
            let message = worst_pct(&order, Kind::Overlap).unwrap_err().0;
            assert_eq!(
                message,
                "synthetic: error of NaN against 100 ohm/sq is not a finite number"
            );
        }
        let zero = Compared {
            check: check(1.0, 0.0),
            ..error_of(Kind::Plate, "z", 0.0)
        };
        assert!(worst_pct(&[zero], Kind::Plate).is_err());
        let message = worst_pct(&[error_of(Kind::Plate, "a", 1.0)], Kind::Overlap)
            .unwrap_err()
            .0;
        assert_eq!(message, "no overlap check to take the worst of");
    }

    #[test]
    fn plate_limits_per_kit() {
        assert_eq!(plate_held_pct("sky130A"), Some(6.0));
        assert_eq!(plate_held_pct("nokit"), None);
    }
}
