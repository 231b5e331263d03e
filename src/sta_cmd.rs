use crate::bench::cases::{self, Case, Cases};
use crate::kit::cells::{self, CellTable};
use crate::kit::corner_liberty;
use crate::net::design::Design;
use crate::net::{record, spef};
use crate::error::{Error, Result};
use crate::spice::run_folder;
use crate::sta;
use crate::surrogate::{table, table_rules};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const SPEF: &str = "line.spef";

pub const VERILOG: &str = "bench.v";

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub case: String,
    pub corner: String, // corner of the ratio farthest from 1
    pub ratio: f64,
}

/// Prints the figures of every case that read clean at each corner, then fails if any did not or
/// if a ratio is off 1 by more than sta::SPEF_CAP_TOLERANCE. The sign-off's spec rows judge the
/// printed figures as well.
pub fn run(decks: &Path, case: Option<&str>, runs: &Path) -> Result<()> {
    let cases = cases::load_default()?;
    let chosen: Vec<&Case> = match case {
        Some(name) => vec![cases.find(name)?],
        None => cases.case.iter().collect(),
    };
    let (figures, failures) = bench(&cases, &chosen, decks, runs)?;
    print!("{}", render(&figures));
    if !failures.is_empty() {
        let messages: Vec<String> = failures.iter().map(|failure| failure.0.clone()).collect();
        crate::fail!("{} of {} cases failed:\n{}", failures.len(), chosen.len(), messages.join("\n"));
    }
    Ok(())
}

/// A missing input stops the bench before any run; a failed run stops its own case only.
pub fn bench(cases: &Cases, chosen: &[&Case], decks: &Path, runs: &Path) -> Result<(Vec<Figure>, Vec<Error>)> {
    for case in chosen {
        inputs(decks, &case.name)?;
    }
    let table = cells::load()?;
    let mut figures = Vec::new();
    let mut failures = Vec::new();
    let mut libraries = Libraries::new();
    for case in chosen {
        match case_ratios(cases, &table, &case.name, decks, runs, &mut libraries) {
            Ok(ratios) => {
                let (corner, ratio) = farthest_from_one(&ratios).ok_or_else(|| Error(format!("case {}: no corners", case.name)))?;
                figures.push(Figure { case: case.name.clone(), corner: corner.clone(), ratio: *ratio });
                if let Err(error) = sta::check_ratio(*ratio) {
                    failures.push(Error(format!("case {}: {} at {corner}: {error}", case.name, decks.join(&case.name).join(SPEF).display())));
                }
            }
            Err(error) => failures.push(Error(format!("case {}: {error}", case.name))),
        }
    }
    Ok((figures, failures))
}

fn inputs(decks: &Path, case: &str) -> Result<PathBuf> {
    let folder = decks.join(case);
    for file in [SPEF, VERILOG, record::FILE] {
        if !folder.join(file).is_file() {
            crate::fail!("{} is missing; `udcap glitch --decks {}` writes it", folder.join(file).display(), decks.display());
        }
    }
    Ok(folder)
}

// checked Liberty path of each kit and corner; the kit's files are large, so each is read once
type Libraries = BTreeMap<(String, String), PathBuf>;

// (corner, ratio) at every corner of the case's kit
fn case_ratios(cases: &Cases, table: &CellTable, case: &str, decks: &Path, runs: &Path, libraries: &mut Libraries) -> Result<Vec<(String, f64)>> {
    let folder = inputs(decks, case)?;
    let net = record::read(&folder)?;
    if net.case != case {
        crate::fail!("{} is of case {}, not {case}", folder.join(record::FILE).display(), net.case);
    }

    // udcap's own reader first, as udcap glitch reads back the file it writes, because OpenSTA
    // takes the ground capacitors and never checks them against the *D_NET total
    let design = Design::bench(&net.victim, &net.aggressor, table)?;
    spef::coupled_line(&spef::read(folder.join(SPEF))?, &design, net.length_m)?;
    let committed = table::committed_path(&net.kit, &net.layer)?;
    let [c_self, _] = table_rules::read(&committed)?.lookup(net.width_um, net.space_um)?;

    let corners = cases.corner.get(&net.kit).ok_or_else(|| Error(format!("benches/cases.toml names no corners for kit {}", net.kit)))?;
    let mut ratios = Vec::new();
    for (name, corner) in corners {
        let key = (net.kit.clone(), name.clone());
        if !libraries.contains_key(&key) {
            libraries.insert(key.clone(), corner_liberty::path(&net.kit, name, corner)?);
        }
        let liberty = &libraries[&key];
        let run = runs.join(format!("{case}-{name}"));
        let report = run_folder::stage(&run, |staging| sta::read_spef(staging, liberty, &folder.join(VERILOG), &folder.join(SPEF)))?;
        let ratio = sta::spef_cap_ratio(report.victim.wire, c_self, net.length_m)?;
        eprintln!(
            "udcap sta: {case} at {name}: victim wire {:.6} fF, c_self x L {:.6} fF, spef_cap_ratio {ratio:.7}",
            (report.victim.wire.min + report.victim.wire.max) / 2.0 * 1e15,
            c_self * net.length_m * 1e15
        );
        ratios.push((name.clone(), ratio));
    }
    Ok(ratios)
}

// FIGURES

/// The first of equals is kept.
pub fn farthest_from_one(ratios: &[(String, f64)]) -> Option<&(String, f64)> {
    let mut farthest: Option<&(String, f64)> = None;
    for entry in ratios {
        if farthest.is_none_or(|kept| (entry.1 - 1.0).abs() > (kept.1 - 1.0).abs()) {
            farthest = Some(entry);
        }
    }
    farthest
}

pub fn figure_name(case: &str) -> String {
    format!("spef_cap_ratio_{}", case.replace(['-', '.'], "_"))
}

pub fn render(figures: &[Figure]) -> String {
    figures.iter().map(|figure| format!("{} = {:.6e}\n", figure_name(&figure.case), figure.ratio)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::line::PerMetre;
    use crate::net::record::tests::sample;

    const GATE: &str = "sky130A-inv2-buf8-met1-w1p3-s1p4";

    // FIGURES

    fn ratios(values: &[(&str, f64)]) -> Vec<(String, f64)> {
        values.iter().map(|(corner, ratio)| (corner.to_string(), *ratio)).collect()
    }

    fn picked(values: &[(&str, f64)]) -> (String, f64) {
        farthest_from_one(&ratios(values)).unwrap().clone()
    }

    #[test]
    fn the_ratio_farthest_from_one_is_picked_in_either_order() {
        // above 1
        assert_eq!(picked(&[("tt", 1.0002), ("ss", 1.0005)]), ("ss".to_string(), 1.0005));
        assert_eq!(picked(&[("ss", 1.0005), ("tt", 1.0002)]), ("ss".to_string(), 1.0005));

        // below 1
        assert_eq!(picked(&[("tt", 0.9998), ("ff", 0.9995)]), ("ff".to_string(), 0.9995));
        assert_eq!(picked(&[("ff", 0.9995), ("tt", 0.9998)]), ("ff".to_string(), 0.9995));

        // one each side
        assert_eq!(picked(&[("tt", 1.0003), ("ss", 0.9996)]), ("ss".to_string(), 0.9996));
        assert_eq!(picked(&[("ss", 0.9996), ("tt", 1.0003)]), ("ss".to_string(), 0.9996));
        assert_eq!(picked(&[("tt", 0.9997), ("ss", 1.0004)]), ("ss".to_string(), 1.0004));
        assert_eq!(picked(&[("ss", 1.0004), ("tt", 0.9997)]), ("ss".to_string(), 1.0004));
    }

    #[test]
    fn equal_distances_keep_the_first() {
        assert_eq!(picked(&[("ff", 1.5), ("ss", 0.5), ("tt", 1.5)]), ("ff".to_string(), 1.5));
        assert_eq!(picked(&[("tt", 1.0), ("ss", 1.0)]), ("tt".to_string(), 1.0));
        assert_eq!(farthest_from_one(&[]), None);
    }

    #[test]
    fn figure_lines_name_the_case_with_underscores() {
        let figures = [
            Figure { case: GATE.into(), corner: "tt".into(), ratio: 1.000123456 },
            Figure { case: "sky130A-x.y".into(), corner: "ss".into(), ratio: 0.99 },
        ];
        assert_eq!(render(&figures), "spef_cap_ratio_sky130A_inv2_buf8_met1_w1p3_s1p4 = 1.000123e0\nspef_cap_ratio_sky130A_x_y = 9.900000e-1\n");
    }

    // BENCH ON A FIXTURE

    /// Decks and runs under target/, left in place so that `udcap sta --decks` can be tried on them.
    fn fixture(name: &str) -> (PathBuf, PathBuf) {
        let base = crate::paths::in_root(format!("target/udcap-sta-{name}")).unwrap();
        let _ = std::fs::remove_dir_all(&base);
        (base.join("decks"), base.join("runs"))
    }

    /// net.toml and bench.v of the gate case, and the line of the committed table per metre.
    fn gate_record(decks: &Path) -> (PathBuf, PerMetre) {
        let stack = crate::kit::load("sky130A").unwrap();
        let cases = cases::load_default().unwrap();
        let case = cases.find(GATE).unwrap();
        let conductor = stack.conductor(&case.layer).unwrap();
        let net = record::NetRecord {
            case: GATE.into(),
            victim: case.victim.clone(),
            aggressor: case.aggressor.clone(),
            layer: case.layer.clone(),
            width_um: case.width * conductor.min_width.value,
            space_um: case.space * conductor.min_spacing.value,
            length_m: 500e-6,
            ..sample()
        };
        let folder = decks.join(GATE);
        std::fs::create_dir_all(&folder).unwrap();
        record::write(&folder, &net).unwrap();
        std::fs::write(folder.join(VERILOG), design(&net).verilog()).unwrap();
        let table = table_rules::read(&table::committed_path("sky130A", &case.layer).unwrap()).unwrap();
        let [c_self, c_couple] = table.lookup(net.width_um, net.space_um).unwrap();
        (folder, PerMetre { resistance: net.resistance, ground: c_self - c_couple, coupling: c_couple })
    }

    fn design(net: &record::NetRecord) -> Design {
        Design::bench(&net.victim, &net.aggressor, &cells::load().unwrap()).unwrap()
    }

    /// line.spef as udcap's writer gives it, every capacitor scaled by `scale`.
    fn write_spef(folder: &Path, per_metre: PerMetre, scale: f64) -> PathBuf {
        let net = record::read(folder).unwrap();
        let scaled = PerMetre { ground: scale * per_metre.ground, coupling: scale * per_metre.coupling, ..per_metre };
        let line = crate::net::line::coupled_line(scaled, net.length_m, net.segments).unwrap();
        let path = folder.join(SPEF);
        std::fs::write(&path, spef::write(&design(&net), &line).unwrap()).unwrap();
        path
    }

    fn gate_only() -> (Cases, Case) {
        let cases = cases::load_default().unwrap();
        let case = cases.find(GATE).unwrap().clone();
        (cases, case)
    }

    #[test]
    fn a_spef_of_c_self_times_length_gives_a_ratio_of_one_at_every_corner() {
        let (decks, runs) = fixture("fixture");
        let (folder, per_metre) = gate_record(&decks);
        write_spef(&folder, per_metre, 1.0);

        let (cases, case) = gate_only();
        let (figures, failures) = bench(&cases, &[&case], &decks, &runs).unwrap();
        assert!(failures.is_empty(), "{failures:?}");
        assert_eq!(figures.len(), 1);
        assert!((figures[0].ratio - 1.0).abs() < 1e-5, "{:?}", figures[0]);
        for corner in ["ff", "ss", "tt"] {
            assert!(runs.join(format!("{GATE}-{corner}")).join(sta::LOG).is_file(), "{corner}");
        }
    }

    // Every capacitor scaled alike keeps the totals whole, so only the ratio catches it.
    #[test]
    fn a_ratio_just_past_a_tenth_of_a_percent_is_printed_and_fails() {
        let (decks, runs) = fixture("off-one");
        let (folder, per_metre) = gate_record(&decks);
        let (cases, case) = gate_only();
        for scale in [1.0011, 0.9989, 1.0009] {
            let spef = write_spef(&folder, per_metre, scale);
            let (figures, failures) = bench(&cases, &[&case], &decks, &runs).unwrap();
            assert_eq!(figures.len(), 1, "{scale}");
            assert!((figures[0].ratio - scale).abs() < 1e-5, "{scale}: {:?}", figures[0]);
            if scale == 1.0009 {
                assert!(failures.is_empty(), "{failures:?}");
                continue;
            }
            assert_eq!(failures.len(), 1, "{scale}");
            let says = format!("case {GATE}: {} at {}: spef_cap_ratio {:.7} is off 1 by more than 0.001", spef.display(), figures[0].corner, figures[0].ratio);
            assert!(failures[0].0.starts_with(&says), "{scale}: {}", failures[0]);
        }
        let _ = std::fs::remove_dir_all(decks.parent().unwrap());
    }

    // Ground capacitors scaled by 1000 under the written *D_NET totals, and a SPEF of the two
    // lines alone: udcap's reader refuses both before OpenSTA runs.
    #[test]
    fn a_spef_that_udcaps_reader_refuses_fails_naming_the_file_before_opensta() {
        let (decks, runs) = fixture("refused");
        let (folder, per_metre) = gate_record(&decks);
        let spef = write_spef(&folder, per_metre, 1.0);
        let written = std::fs::read_to_string(&spef).unwrap();
        let earlier = runs.join(format!("{GATE}-tt"));
        let before = run_folder::earlier_run(&earlier);

        // ground entries are "N node value", coupling entries "N node node value"
        let mut in_caps = false;
        let mut scaled = Vec::new();
        for line in written.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            in_caps = match words.first() {
                Some(&"*CAP") => true,
                Some(word) if word.starts_with('*') => false,
                _ => in_caps,
            };
            if in_caps && words.len() == 3 {
                let value: f64 = words[2].parse().unwrap();
                scaled.push(format!("{} {} {}", words[0], words[1], value * 1000.0));
            } else {
                scaled.push(line.to_string());
            }
        }
        let ports: Vec<String> = written
            .lines()
            .filter_map(|line| line.split_once(' ').filter(|(_, name)| ["vin", "ain", "vout", "aout"].contains(name)).map(|(index, _)| format!("{index} ")))
            .collect();
        assert_eq!(ports.len(), 4, "{written}");
        let lines_only = written.split("\n*D_NET ").filter(|block| !ports.iter().any(|port| block.starts_with(port.as_str()))).collect::<Vec<_>>().join("\n*D_NET ");
        assert!(scaled.join("\n") != written.trim_end() && lines_only != written);

        let (cases, case) = gate_only();
        for (text, says) in [(scaled.join("\n") + "\n", "total"), (lines_only, "*D_NET")] {
            std::fs::write(&spef, &text).unwrap();
            let (figures, failures) = bench(&cases, &[&case], &decks, &runs).unwrap();
            assert!(figures.is_empty());
            assert_eq!(failures.len(), 1);
            assert!(failures[0].0.starts_with(&format!("case {GATE}: {}:", spef.display())) && failures[0].0.contains(says), "{}", failures[0]);
            let error = run(&decks, Some(GATE), &runs).unwrap_err();
            assert!(error.0.starts_with(&format!("1 of 1 cases failed:\ncase {GATE}: {}:", spef.display())), "{error}");
            assert_eq!(run_folder::contents(&earlier), before);
            assert_eq!(crate::files::list(&runs).unwrap(), [earlier.clone()]);
        }
        let _ = std::fs::remove_dir_all(decks.parent().unwrap());
    }

    // The receiver is renamed in bench.v alone, so udcap's reader takes the SPEF and OpenSTA does not.
    #[test]
    fn a_reading_that_opensta_refuses_gives_no_figure_and_keeps_the_earlier_run() {
        let (decks, runs) = fixture("unannotated");
        let (folder, per_metre) = gate_record(&decks);
        write_spef(&folder, per_metre, 1.0);
        let verilog = std::fs::read_to_string(folder.join(VERILOG)).unwrap();
        std::fs::write(folder.join(VERILOG), verilog.replace(" vr ", " vq ")).unwrap();
        let earlier = runs.join(format!("{GATE}-ff"));
        let before = run_folder::earlier_run(&earlier);

        let (cases, case) = gate_only();
        let (figures, failures) = bench(&cases, &[&case], &decks, &runs).unwrap();
        assert!(figures.is_empty());
        assert_eq!(failures.len(), 1);
        assert!(failures[0].0.starts_with(&format!("case {GATE}: OpenSTA's reading of the SPEF {}", folder.join(SPEF).display())), "{}", failures[0]);
        assert_eq!(run_folder::contents(&earlier), before);
        let _ = std::fs::remove_dir_all(decks.parent().unwrap());
    }

    #[test]
    fn a_missing_input_names_the_command_that_writes_it() {
        let (decks, runs) = fixture("missing");
        let (folder, per_metre) = gate_record(&decks);
        let (cases, case) = gate_only();
        let error = bench(&cases, &[&case], &decks, &runs).unwrap_err();
        assert_eq!(error.0, format!("{} is missing; `udcap glitch --decks {}` writes it", folder.join(SPEF).display(), decks.display()));

        write_spef(&folder, per_metre, 1.0);
        for file in [VERILOG, record::FILE] {
            let kept = std::fs::read(folder.join(file)).unwrap();
            std::fs::remove_file(folder.join(file)).unwrap();
            let error = bench(&cases, &[&case], &decks, &runs).unwrap_err();
            assert!(error.0.starts_with(&folder.join(file).display().to_string()) && error.0.contains("udcap glitch --decks"), "{error}");
            std::fs::write(folder.join(file), kept).unwrap();
        }
        assert!(!runs.exists());

        // a record of another case
        let other = record::NetRecord { case: "sky130A-other".into(), ..record::read(&folder).unwrap() };
        record::write(&folder, &other).unwrap();
        let (_, failures) = bench(&cases, &[&case], &decks, &runs).unwrap();
        assert!(failures[0].0.contains("is of case sky130A-other, not"), "{}", failures[0]);
        let _ = std::fs::remove_dir_all(decks.parent().unwrap());
    }
}
