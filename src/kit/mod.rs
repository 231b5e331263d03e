pub mod cells;
pub mod checks;
pub mod corner_liberty;
pub mod corners;
pub mod derive;
pub mod itf;
pub mod itf_stack;
pub mod lef;
pub mod liberty_units;
pub mod magic_tech;
pub mod openroad_rc;
pub mod text;

use crate::error::{Error, Result};
use crate::paths;
use crate::stack::{Provenance, Stack};
use checks::{Compared, Reading};
use derive::BandBounds;
use serde::Deserialize;

// kits with a kits/NAME.toml
pub const KNOWN: &[&str] = &["sky130A", "ihp-sg13g2"];

// kits whose bench cells stand on signoff/pending, cell prefix
pub const PLANNED: &[(&str, &str)] = &[("ihp-sg13g2", "sg13g2_")];

// contents of kits/NAME.toml
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
    #[serde(default)]
    pub itf: Option<String>, // the stack comes from the ITF where given, else from Magic heights
    pub magic_tech: String,
    pub tech_lef: String,
    pub openroad_rc: String,
    pub openroad_liberty: String,
    pub folder: String,    // $PDK_ROOT/KIT
    pub spiceinit: String, // ngspice start-up file
    pub spice_models: String,
    pub spice_cells: String,
    pub cell_prefix: String,
    pub ground: Ground,
    pub layers: Vec<LayerMap>, // bottom to top
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ground {
    #[serde(default)]
    pub magic_type: Option<String>,
    #[serde(default)]
    pub magic_plane: Option<String>,
    #[serde(default)]
    pub itf_dielectric: Option<String>, // z = 0 at its top
    pub rule: String,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LayerMap {
    pub name: String,
    #[serde(default)]
    pub itf: Option<String>, // default: the name
    pub magic_type: String,
    pub magic_plane: String,
    pub lef: String,
    #[serde(default)]
    pub openroad: Option<String>, // none where OpenROAD's set-up sets no value
}

// everything udcap stack prints
#[derive(Debug, Clone, PartialEq)]
pub struct Survey {
    pub kit: Kit,
    pub stack: Stack,
    pub ground: Vec<Provenance>,
    pub bounds: Vec<BandBounds>, // one per dielectric, in order
    pub compared: Vec<Compared>,
    pub readings: Vec<Reading>,
    pub spans: Vec<itf_stack::Span>,
}

pub fn parse_config(label: &str, text: &str) -> Result<Kit> {
    let kit: Kit = toml::from_str(text).map_err(|error| Error(format!("{label}: {error}")))?;
    if kit.layers.is_empty() {
        return Err(Error(format!("{label}: no [[layers]]")));
    }
    Ok(kit)
}

pub fn config(name: &str) -> Result<Kit> {
    if !KNOWN.contains(&name) {
        return Err(Error(format!("unknown kit '{name}'; known kits: {}", KNOWN.join(", "))));
    }
    let label = format!("kits/{name}.toml");
    let text = crate::files::read(paths::in_root(&label)?)?;
    let kit = parse_config(&label, &text)?;
    if kit.name != name {
        return Err(Error(format!("{label}: names kit '{}'", kit.name)));
    }
    Ok(kit)
}

/// A name starting with $PDK_ROOT or $FLOW_HOME is read from there, any other from the project root.
pub fn read(named: &str) -> Result<String> {
    Ok(paths::read(named)?.1)
}

// parsed stack sources
pub struct Sources {
    pub magic: magic_tech::Extract,
    pub lef: lef::TechLef,
    pub rc: openroad_rc::SetRc,
    pub units: liberty_units::LibertyUnits,
}

pub fn sources(kit: &Kit) -> Result<Sources> {
    Ok(Sources {
        magic: magic_tech::parse(&kit.magic_tech, &read(&kit.magic_tech)?)?,
        lef: lef::parse(&kit.tech_lef, &read(&kit.tech_lef)?)?,
        rc: openroad_rc::parse(&kit.openroad_rc, &read(&kit.openroad_rc)?)?,
        units: liberty_units::parse(&kit.openroad_liberty, &read(&kit.openroad_liberty)?)?,
    })
}

pub fn survey_of(kit: &Kit) -> Result<Survey> {
    let sources = sources(kit)?;
    let magic = &sources.magic;
    let (conductors, dielectrics, ground, spans) = match &kit.itf {
        Some(named) => {
            let itf = itf::parse(named, &read(named)?)?;
            let derived = itf_stack::derive(kit, &itf, &sources.lef, magic)?;
            (derived.conductors, derived.dielectrics, derived.ground, derived.spans)
        }
        None => {
            let conductors = derive::conductors(kit, magic, &sources.lef)?;
            let (ground_height, ground) = derive::ground(kit, magic)?;
            let dielectrics = derive::dielectrics(kit, magic, &conductors, &ground_height)?;
            (conductors, dielectrics, ground, Vec::new())
        }
    };

    let survey = Survey {
        kit: kit.clone(),
        stack: Stack {
            kit: kit.name.clone(),
            conductors,
            dielectrics: dielectrics.bands,
            above_top: dielectrics.above_top,
            checks: Vec::new(),
        },
        ground,
        bounds: dielectrics.bounds,
        compared: Vec::new(),
        readings: Vec::new(),
        spans,
    };
    checked(survey, &sources)
}

// checks redone on edited bands
pub fn recheck(survey: Survey) -> Result<Survey> {
    let sources = sources(&survey.kit)?;
    checked(survey, &sources)
}

fn checked(mut survey: Survey, sources: &Sources) -> Result<Survey> {
    let (kit, stack) = (&survey.kit, &survey.stack);
    let mut compared = Vec::new();
    if kit.itf.is_some() {
        compared.extend(checks::sheet_resistance_magic(kit, &stack.conductors, &sources.magic)?);
        compared.extend(checks::sheet_resistance_reported(kit, &stack.conductors, &sources.lef)?);
    } else {
        compared.extend(checks::sheet_resistance(kit, &stack.conductors, &sources.lef)?);
        compared.extend(checks::overlap(kit, stack, &sources.magic)?);
    }
    compared.extend(checks::plate(kit, stack, &sources.magic)?);
    let (openroad, readings) = checks::openroad(kit, &stack.conductors, &sources.rc, &sources.units)?;
    compared.extend(openroad);

    survey.stack.checks = compared.iter().map(|each| each.check.clone()).collect();
    survey.compared = compared;
    survey.readings = readings;
    Ok(survey)
}

// planned or unknown
pub fn cell_without_kit(cell: &str) -> Error {
    match PLANNED.iter().find(|(_, prefix)| cell.starts_with(prefix)) {
        Some((kit, _)) => Error(format!("cell {cell} is of kit {kit}, whose bench cells are not built yet (they stand on signoff/pending as udcap:cell:*)")),
        None => Error(format!("cell {cell} belongs to none of the kits udcap knows ({})", KNOWN.join(", "))),
    }
}

pub fn survey(name: &str) -> Result<Survey> {
    survey_of(&config(name)?)
}

// stack with provenance
pub fn load(kit: &str) -> Result<Stack> {
    Ok(survey(kit)?.stack)
}

#[cfg(test)]
mod tests {
    use super::*;
    use checks::Kind;
    use derive::EPS0_AF_PER_UM;

    fn nokit() -> Kit {
        let label = "tests/cases/kit/nokit.toml";
        parse_config(label, &read(label).unwrap()).unwrap()
    }

    fn line_of(named: &str, needle: &str) -> usize {
        read(named)
            .unwrap()
            .lines()
            .position(|line| line.contains(needle))
            .unwrap()
            + 1
    }

    fn line_equal(named: &str, whole: &str) -> usize {
        read(named)
            .unwrap()
            .lines()
            .position(|line| line.trim() == whole)
            .unwrap()
            + 1
    }

    fn close(value: f64, expected: f64, relative: f64) -> bool {
        ((value - expected) / expected).abs() <= relative
    }

    // SKY130A

    #[test]
    fn sky130a_resist_held_against_lef_on_every_conductor() {
        let stack = load("sky130A").unwrap();
        let held: Vec<&str> = stack
            .checks
            .iter()
            .filter(|c| c.held_pct == Some(2.0))
            .map(|c| c.name.as_str())
            .collect();
        assert_eq!(held.len(), stack.conductors.len());
        for conductor in &stack.conductors {
            assert!(
                held.iter()
                    .any(|name| name.starts_with(&format!("{} sheet resistance", conductor.name)))
            );
        }
        checks::held(&stack.checks).unwrap();
    }

    #[test]
    fn sky130a_li1_met1_permittivity_matches_hand_arithmetic() {
        let stack = load("sky130A").unwrap();
        let names: Vec<&str> = stack.dielectrics.iter().map(|band| band.name.as_str()).collect();
        assert_eq!(
            names,
            [
                "ground-li1",
                "li1-met1",
                "met1-met2",
                "met2-met3",
                "met3-met4",
                "met4-met5",
                "above-met5"
            ]
        );
        // defaultoverlap allm1 over allli 114.20 aF/um^2, gap 1.3761 - (0.9361 + 0.10) um
        let hand = 114.20 * 0.34 / 8.8541878128;
        let band = &stack.dielectrics[1];
        assert!(
            close(band.eps_r.value, hand, 1e-3),
            "{} against {hand}",
            band.eps_r.value
        );
        assert_eq!(
            (band.z_bottom, band.z_top),
            (stack.conductors[0].z_bottom.value, stack.conductors[1].z_bottom.value)
        );
    }

    #[test]
    fn sky130a_bands_are_contiguous_from_ground_to_top() {
        let stack = load("sky130A").unwrap();
        assert_eq!(stack.dielectrics[0].z_bottom, 0.0);
        for pair in stack.dielectrics.windows(2) {
            assert_eq!(pair[0].z_top, pair[1].z_bottom);
        }
        let highest = stack.conductors.last().unwrap();
        assert_eq!(stack.top(), highest.z_top());
        assert_eq!(stack.eps_at(stack.top() + 10.0), stack.dielectrics[5].eps_r.value);
        for conductor in &stack.conductors {
            for value in [
                &conductor.z_bottom,
                &conductor.thickness,
                &conductor.sheet_resistance,
                &conductor.min_width,
                &conductor.min_spacing,
            ] {
                assert!(
                    value
                        .from
                        .iter()
                        .all(|p| p.file.starts_with("$PDK_ROOT/") && p.line > 0 && !p.rule.is_empty())
                );
            }
        }
    }

    fn edited(edit: impl FnOnce(&mut Vec<crate::stack::Dielectric>)) -> Result<Survey> {
        let mut survey = survey("sky130A").unwrap();
        edit(&mut survey.stack.dielectrics);
        recheck(survey)
    }

    fn scaled(band: &str, factor: f64) -> Survey {
        edited(|bands| {
            let found = bands.iter_mut().find(|each| each.name == band).unwrap();
            found.eps_r.value *= factor;
        })
        .unwrap()
    }

    fn error_of(survey: &Survey, name_start: &str) -> f64 {
        let found: Vec<&Compared> = survey
            .compared
            .iter()
            .filter(|each| each.check.name.starts_with(name_start))
            .collect();
        assert_eq!(found.len(), 1, "{name_start}");
        found[0].check.error_pct()
    }

    const PAIRS: [(&str, &str, &str); 5] = [
        ("li1-met1", "li1", "met1"),
        ("met1-met2", "met1", "met2"),
        ("met2-met3", "met2", "met3"),
        ("met3-met4", "met3", "met4"),
        ("met4-met5", "met4", "met5"),
    ];

    #[test]
    fn sky130a_overlap_and_plate_held_on_every_pair_and_conductor() {
        let survey = survey("sky130A").unwrap();
        let held_as = |kind: Kind| -> Vec<(String, Option<f64>)> {
            survey
                .compared
                .iter()
                .filter(|each| each.kind == kind)
                .map(|each| (each.layer.clone(), each.check.held_pct))
                .collect()
        };
        let uppers: Vec<(String, Option<f64>)> = PAIRS
            .iter()
            .map(|(_, _, upper)| (upper.to_string(), Some(0.5)))
            .collect();
        assert_eq!(held_as(Kind::Overlap), uppers);
        let conductors: Vec<(String, Option<f64>)> = survey
            .stack
            .conductors
            .iter()
            .map(|c| (c.name.clone(), Some(6.0)))
            .collect();
        assert_eq!(held_as(Kind::Plate), conductors);
        checks::held(&survey.stack.checks).unwrap();

        // Magic lines cited
        for each in survey.compared.iter().filter(|c| matches!(c.kind, Kind::Overlap | Kind::Plate)) {
            let magic = &each.theirs_from[0];
            assert_eq!(magic.file, survey.kit.magic_tech);
            let keyword = if each.kind == Kind::Overlap { "defaultoverlap" } else { "defaultareacap" };
            let text = read(&magic.file).unwrap();
            let line = text.lines().nth(magic.line - 1).unwrap();
            assert!(line.trim_start().starts_with(keyword), "{line}");
            assert!(line.contains(&format!("{}", each.check.theirs)), "{line}");
        }
    }

    #[test]
    fn sky130a_band_changed_by_one_percent_fails_the_overlap_check() {
        for (band, lower, upper) in PAIRS {
            let name = format!("{upper} over {lower} overlap");
            for factor in [1.01, 0.99] {
                let survey = scaled(band, factor);
                let error = error_of(&survey, &name);
                assert!(((error / 100.0 + 1.0) / factor - 1.0).abs() < 1e-9, "{band} x {factor}: {error}");
                let message = checks::held(&survey.stack.checks).unwrap_err().0;
                assert!(message.contains(&name), "{message}");
                assert!(!message.contains("plate"), "{message}");
            }
            // 0.1 % inside the limit
            for factor in [1.004, 0.996] {
                let survey = scaled(band, factor);
                assert!(error_of(&survey, &name).abs() < 0.41);
                checks::held(&survey.stack.checks).unwrap();
            }
        }
    }

    #[test]
    fn sky130a_band_bound_moved_moves_the_overlap_check() {
        // li1-met1 boundary 10 % lower
        let survey = survey("sky130A").unwrap();
        let gap = survey.stack.conductors[1].z_bottom.value - survey.stack.conductors[0].z_top();
        let moved = edited(|bands| {
            bands[1].z_top -= 0.1 * gap;
            bands[2].z_bottom -= 0.1 * gap;
        })
        .unwrap();
        let error = error_of(&moved, "met1 over li1 overlap");
        let (own, above) = (
            survey.stack.dielectrics[1].eps_r.value,
            survey.stack.dielectrics[2].eps_r.value,
        );
        let expected = 100.0 * (1.0 / (0.9 / own + 0.1 / above) / own - 1.0);
        assert!((error - expected).abs() < 1e-9, "{error} against {expected}");
        assert!(error < -0.5, "{error}");
        let message = checks::held(&moved.stack.checks).unwrap_err().0;
        assert!(message.contains("met1 over li1 overlap"), "{message}");

        let split = edited(|bands| bands[2].z_bottom += 0.01).unwrap_err().0;
        assert!(
            split.starts_with("li1-met1 overlap check: band li1-met1 ends at 1.3761 um and band met1-met2 starts at 1.3861"),
            "{split}"
        );
    }

    #[test]
    fn sky130a_plate_just_past_six_percent_fails() {
        // ground-li1 enters no overlap
        for (factor, passes) in [(0.9399, false), (0.9401, true)] {
            let survey = scaled("ground-li1", factor);
            let error = error_of(&survey, "li1 plate");
            assert!((error - 100.0 * (factor - 1.0)).abs() < 1e-9, "{error}");
            let verdict = checks::held(&survey.stack.checks);
            if passes {
                verdict.unwrap();
            } else {
                let message = verdict.unwrap_err().0;
                assert!(message.starts_with("held cross-check missed: li1 plate capacitance"), "{message}");
                assert!(message.contains("is -6.010 %, outside 6 %"), "{message}");
                assert!(!message.contains("overlap"), "{message}");
            }
        }

        // upward, among other failures
        let survey = scaled("ground-li1", 1.0601);
        assert!((error_of(&survey, "li1 plate") - 6.01).abs() < 1e-9);
        let message = checks::held(&survey.stack.checks).unwrap_err().0;
        assert!(message.contains("li1 plate capacitance to z = 0, stack bands against Magic defaultareacap: "), "{message}");
        assert!(message.contains("is +6.010 %, outside 6 %"), "{message}");
    }

    #[test]
    fn sky130a_halved_permittivity_of_a_level_fails_the_overlap_check() {
        // Each band fills the level of its lower conductor, so halving it halves the overlap.
        for (band, lower, upper) in PAIRS {
            let survey = scaled(band, 0.5);
            let error = error_of(&survey, &format!("{upper} over {lower} overlap"));
            assert!((error + 50.0).abs() < 1e-9, "{band}: {error}");
            assert!((checks::worst_pct(&survey.compared, Kind::Overlap).unwrap() - 50.0).abs() < 1e-9);
            assert!(checks::held(&survey.stack.checks).is_err());
        }
    }

    #[test]
    fn missing_overlap_line_fails_naming_the_pair() {
        let file = "tests/cases/kit/missing_overlap.tech";
        let line = line_equal(file, "extract");
        let message = fails(Kit {
            magic_tech: file.to_string(),
            ..nokit()
        });
        assert!(
            message.starts_with(&format!(
                "{file}:{line}: no nominal defaultoverlap line for allm3 metal3 over allm2 metal2"
            )),
            "{message}"
        );

        // the overlap check itself
        let survey = survey_of(&nokit()).unwrap();
        let magic = magic_tech::parse(file, &read(file).unwrap()).unwrap();
        let message = checks::overlap(&survey.kit, &survey.stack, &magic).unwrap_err().0;
        assert!(
            message.starts_with(&format!(
                "m2-m3 overlap check: {file}:{line}: no nominal defaultoverlap line for allm3 metal3 over allm2 metal2"
            )),
            "{message}"
        );
    }

    #[test]
    fn every_known_kit_holds_its_plates() {
        for kit in KNOWN {
            assert!(checks::plate_held_pct(kit).is_some(), "{kit}");
        }
    }

    #[test]
    fn nokit_fails_naming_known_kits() {
        let message = load("nokit").unwrap_err().0;
        assert_eq!(message, "unknown kit 'nokit'; known kits: sky130A, ihp-sg13g2");
    }

    #[test]
    fn a_planned_kits_cells_are_not_built_yet() {
        let cell = cell_without_kit("sg13g2_inv_1").0;
        assert_eq!(cell, "cell sg13g2_inv_1 is of kit ihp-sg13g2, whose bench cells are not built yet (they stand on signoff/pending as udcap:cell:*)");
        assert_eq!(cell_without_kit("nokit_inv_1").0, "cell nokit_inv_1 belongs to none of the kits udcap knows (sky130A, ihp-sg13g2)");
    }

    #[test]
    fn planned_bench_cells_stand_on_the_pending_list() {
        let text = crate::files::read(paths::in_root("signoff/pending").unwrap()).unwrap();
        let rows = crate::pending::parse(&text, "signoff/pending").unwrap();
        for (kit, prefix) in PLANNED {
            assert!(KNOWN.contains(kit), "{kit}");
            assert!(rows.iter().any(|row| row.key.starts_with(&format!("udcap:cell:{prefix}"))), "{kit}");
        }
    }

    #[test]
    fn known_kits_are_the_kit_files() {
        let mut files: Vec<String> = std::fs::read_dir(paths::in_root("kits").unwrap())
            .unwrap()
            .filter_map(|entry| {
                entry
                    .unwrap()
                    .file_name()
                    .to_str()?
                    .strip_suffix(".toml")
                    .map(str::to_string)
            })
            .collect();
        files.sort();
        let mut known: Vec<&str> = KNOWN.to_vec();
        known.sort();
        assert_eq!(files, known);
    }

    // NOKIT

    #[test]
    fn nokit_stack_matches_hand_arithmetic() {
        let survey = survey_of(&nokit()).unwrap();
        let eps: Vec<f64> = survey.stack.dielectrics.iter().map(|band| band.eps_r.value).collect();
        let hand = [30.0 * 1.0, 100.0 * 0.5, 40.0 * 1.0, 40.0 * 1.0].map(|c_times_gap| c_times_gap / EPS0_AF_PER_UM);
        assert_eq!(eps.len(), hand.len());
        for (value, expected) in eps.iter().zip(hand) {
            assert!(close(*value, expected, 1e-12), "{value} against {expected}");
        }
        let m3 = survey.stack.conductor("m3").unwrap();
        assert_eq!(
            (m3.z_bottom.value, m3.thickness.value, m3.sheet_resistance.value),
            (3.5, 1.0, 0.04)
        );
        assert_eq!((m3.min_width.value, m3.min_spacing.value), (1.0, 0.8));
        assert_eq!(
            m3.min_spacing.from[0].line,
            line_of("tests/cases/kit/nokit.tlef", "WIDTH 0 0.8")
        );
        assert_eq!(survey.stack.top(), 4.5);
        checks::held(&survey.stack.checks).unwrap();
    }

    #[test]
    fn nokit_plate_check_is_the_series_of_bands() {
        let survey = survey_of(&nokit()).unwrap();
        let plate = survey
            .stack
            .checks
            .iter()
            .find(|c| c.name.starts_with("m2 plate"))
            .unwrap();
        // ground-m1 1 um at C = 30, m1-m2 1 um thick at C = 100 x 0.5 um gap / 1 um
        let hand = 1.0 / (1.0 / 30.0 + 1.0 / (100.0 * 0.5));
        assert!(close(plate.ours, hand, 1e-12), "{} against {hand}", plate.ours);
        assert_eq!(plate.theirs, 20.0);
        assert_eq!(plate.held_pct, None);
    }

    fn fails(kit: Kit) -> String {
        survey_of(&kit).unwrap_err().0
    }

    #[test]
    fn garbled_height_line_fails_with_file_and_line() {
        let file = "tests/cases/kit/garbled_height.tech";
        let message = fails(Kit {
            magic_tech: file.to_string(),
            ..nokit()
        });
        let line = line_of(file, "2.O");
        assert!(
            message.starts_with(&format!("{file}:{line}: does not parse as `height")),
            "{message}"
        );
    }

    #[test]
    fn truncated_extract_section_fails_with_file_and_line() {
        let file = "tests/cases/kit/truncated.tech";
        let message = fails(Kit {
            magic_tech: file.to_string(),
            ..nokit()
        });
        let line = line_equal(file, "extract");
        assert!(
            message.starts_with(&format!(
                "{file}:{line}: extract section has no closing `end`; the file ends at line 28"
            )),
            "{message}"
        );
    }

    #[test]
    fn missing_resist_block_fails_with_file_and_line() {
        let file = "tests/cases/kit/missing_resist.tech";
        let message = fails(Kit {
            magic_tech: file.to_string(),
            ..nokit()
        });
        let line = line_equal(file, "extract");
        assert!(
            message.starts_with(&format!("{file}:{line}: no nominal resist line for (allm1)/metal1")),
            "{message}"
        );
    }

    #[test]
    fn garbled_lef_width_fails_with_file_and_line() {
        let file = "tests/cases/kit/garbled_width.tlef";
        let message = fails(Kit {
            tech_lef: file.to_string(),
            ..nokit()
        });
        let line = line_of(file, "WIDTH 0.3.0");
        assert!(
            message.starts_with(&format!("{file}:{line}: does not parse as `WIDTH W ;`")),
            "{message}"
        );
    }

    #[test]
    fn truncated_lef_fails_with_file_and_line() {
        let file = "tests/cases/kit/truncated.tlef";
        let message = fails(Kit {
            tech_lef: file.to_string(),
            ..nokit()
        });
        let line = line_equal(file, "LAYER m2");
        assert!(
            message.starts_with(&format!("{file}:{line}: LAYER m2 has no END m2")),
            "{message}"
        );
    }

    #[test]
    fn missing_file_and_missing_layer_fail() {
        let message = fails(Kit {
            openroad_rc: "tests/cases/kit/absent.tcl".to_string(),
            ..nokit()
        });
        assert!(message.starts_with("tests/cases/kit/absent.tcl ("), "{message}");

        let mut kit = nokit();
        kit.layers[2].lef = "m9".to_string();
        assert_eq!(
            fails(kit),
            "tests/cases/kit/nokit.tlef: no LAYER m9; its layers: m1, v1, m2, m3"
        );

        let mut kit = nokit();
        kit.layers[1].magic_type = "allm9".to_string();
        let message = fails(kit);
        assert!(
            message.starts_with("tests/cases/kit/nokit.tech:7: no height line for type allm9"),
            "{message}"
        );

        let mut kit = nokit();
        kit.layers[0].openroad = Some("m9".to_string());
        assert_eq!(
            fails(kit),
            "tests/cases/kit/nokit_setRC.tcl: no `set_layer_rc -layer m9` line"
        );
    }

    #[test]
    fn ground_reference_must_start_at_zero() {
        let mut kit = nokit();
        kit.ground.magic_type = Some("allm1".to_string());
        let message = fails(kit);
        let line = line_of("tests/cases/kit/nokit.tech", "height allm1");
        assert!(
            message.starts_with(&format!(
                "tests/cases/kit/nokit.tech:{line}: ground reference: height of allm1 starts at 1"
            )),
            "{message}"
        );
    }

    #[test]
    fn layers_out_of_order_fail() {
        let mut kit = nokit();
        kit.layers.swap(0, 1);
        let message = fails(kit);
        assert!(
            message.contains("m1 starts at 1 um, not above the top of m2"),
            "{message}"
        );
    }

    #[test]
    fn kit_file_with_unknown_key_fails() {
        let text = read("tests/cases/kit/nokit.toml")
            .unwrap()
            .replace("cell_prefix", "cell_prefx");
        let message = parse_config("nokit.toml", &text).unwrap_err().0;
        assert!(
            message.starts_with("nokit.toml: ") && message.contains("cell_prefx"),
            "{message}"
        );
    }

    // IHP-SG13G2

    fn plate_errors(survey: &Survey) -> Vec<(String, f64, Option<f64>)> {
        survey.compared.iter().filter(|each| each.kind == Kind::Plate).map(|each| (each.layer.clone(), each.check.error_pct(), each.check.held_pct)).collect()
    }

    #[test]
    fn ihp_plates_hold_on_metal2_to_metal5_from_the_top_of_trench() {
        let survey = survey("ihp-sg13g2").unwrap();
        let errors = plate_errors(&survey);
        assert_eq!(errors.len(), 7);
        for (layer, error, held) in &errors {
            let inner = ["Metal2", "Metal3", "Metal4", "Metal5"].contains(&layer.as_str());
            assert_eq!(held.is_some(), inner, "{layer}");
            if inner {
                assert!(error.abs() < 0.2, "{layer} {error}");
            }
        }
        checks::held(&survey.stack.checks).unwrap();
    }

    // F9: the same bands with z = 0 at the bottom of Trench miss Magic by several percent
    #[test]
    fn ihp_ground_at_the_bottom_of_trench_misses_the_plate_check() {
        let mut moved = survey("ihp-sg13g2").unwrap();
        let trench = 0.4;
        for band in &mut moved.stack.dielectrics {
            band.z_bottom += trench;
            band.z_top += trench;
        }
        for conductor in &mut moved.stack.conductors {
            conductor.z_bottom.value += trench;
        }
        let mut below = moved.stack.dielectrics[0].clone();
        below.name = "Trench:43".into();
        below.z_bottom = 0.0;
        below.z_top = trench;
        below.eps_r.value = 8.85;
        moved.stack.dielectrics.insert(0, below);
        let moved = recheck(moved).unwrap();
        for (layer, error, held) in plate_errors(&moved) {
            eprintln!("{layer} plate from the bottom of Trench: {error:+.2} %");
            if held.is_some() {
                assert!(error < -3.0, "{layer}: {error} %");
            }
        }
        assert!(checks::held(&moved.stack.checks).unwrap_err().0.contains("Metal2 plate capacitance"));
    }

    #[test]
    fn ihp_topmetal2_spans_both_oxtopmetal2_bands_each_named_by_its_line() {
        let survey = survey("ihp-sg13g2").unwrap();
        let spans: Vec<(&str, Vec<&str>)> = survey.spans.iter().map(|span| (span.conductor.as_str(), span.bands.iter().map(String::as_str).collect())).collect();
        assert_eq!(spans, [("GatPoly", vec!["nitride:39", "dummyOx:38"]), ("TopMetal2", vec!["oxTopMetal2:24", "oxTopMetal2:22"])]);
        let names: Vec<&str> = survey.stack.dielectrics.iter().map(|band| band.name.as_str()).collect();
        assert_eq!(names.iter().filter(|name| name.starts_with("oxTopMetal2:")).count(), 2);
        let top = survey.stack.conductor("TopMetal1").unwrap();
        assert_eq!((top.min_width.value, top.min_spacing.value), (1.64, 1.64));
    }

    #[test]
    fn ihp_sheet_resistance_held_against_magic_and_lef_reported() {
        let survey = survey("ihp-sg13g2").unwrap();
        let held: Vec<&Compared> = survey.compared.iter().filter(|each| each.kind == Kind::SheetResistance).collect();
        assert_eq!(held.len(), 7);
        assert!(held.iter().all(|each| each.check.held_pct == Some(2.0) && each.check.error_pct().abs() < 1e-9));
        let lef: Vec<&Compared> = survey.compared.iter().filter(|each| each.check.name.contains("against LEF RPERSQ")).collect();
        assert_eq!(lef.len(), 7);
        assert!(lef.iter().all(|each| each.check.held_pct.is_none()));
    }

    #[test]
    fn ihp_conductor_with_no_band_to_sit_in_fails_with_file_and_line() {
        let kit = config("ihp-sg13g2").unwrap();
        let sources = sources(&kit).unwrap();
        let path = kit.itf.clone().unwrap();
        let text = read(&path).unwrap().replace("CONDUCTOR TopMetal2         {THICKNESS=3.0", "CONDUCTOR TopMetal2         {THICKNESS=9.0");
        let itf = itf::parse(&path, &text).unwrap();
        let message = itf_stack::derive(&kit, &itf, &sources.lef, &sources.magic).err().unwrap().0;
        assert!(message.contains("sg13g2_typ.itf:25") && message.contains("no band above it to sit in"), "{message}");
    }
}
