use crate::bench::cases::{self, Case, Cases};
use crate::kit::corner_liberty;
use crate::net::record;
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

/// Prints the figures of every case that read clean at each corner, then fails if any did not.
/// The ratios are not judged here; the sign-off's spec rows hold them.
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
    let mut figures = Vec::new();
    let mut failures = Vec::new();
    let mut libraries = Libraries::new();
    for case in chosen {
        match case_ratios(cases, &case.name, decks, runs, &mut libraries) {
            Ok(ratios) => {
                let (corner, ratio) = farthest_from_one(&ratios).ok_or_else(|| Error(format!("case {}: no corners", case.name)))?;
                figures.push(Figure { case: case.name.clone(), corner: corner.clone(), ratio: *ratio });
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
fn case_ratios(cases: &Cases, case: &str, decks: &Path, runs: &Path, libraries: &mut Libraries) -> Result<Vec<(String, f64)>> {
    let folder = inputs(decks, case)?;
    let net = record::read(&folder)?;
    if net.case != case {
        crate::fail!("{} is of case {}, not {case}", folder.join(record::FILE).display(), net.case);
    }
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

    /// net.toml at the gate case's geometry, and c_self x L of the committed table, F.
    fn gate_record(decks: &Path) -> (PathBuf, f64, f64) {
        let stack = crate::kit::load("sky130A").unwrap();
        let cases = cases::load_default().unwrap();
        let case = cases.find(GATE).unwrap();
        let conductor = stack.conductor(&case.layer).unwrap();
        let net = record::NetRecord {
            case: GATE.into(),
            layer: case.layer.clone(),
            width_um: case.width * conductor.min_width.value,
            space_um: case.space * conductor.min_spacing.value,
            length_m: 500e-6,
            ..sample()
        };
        let folder = decks.join(GATE);
        std::fs::create_dir_all(&folder).unwrap();
        record::write(&folder, &net).unwrap();
        std::fs::copy(crate::paths::in_root("tests/cases/sta/bench.v").unwrap(), folder.join(VERILOG)).unwrap();
        let table = table_rules::read(&table::committed_path("sky130A", &case.layer).unwrap()).unwrap();
        let [c_self, c_couple] = table.lookup(net.width_um, net.space_um).unwrap();
        (folder, c_self * net.length_m, c_couple * net.length_m)
    }

    // Ground split over three nodes, coupling at the middle node and listed in both nets.
    fn line_spef(ground: f64, couple: f64, port_nets: bool) -> String {
        let third = ground / 3.0 * 1e15;
        let couple = couple * 1e15;
        let total = third * 3.0 + couple;
        let mut text = String::from(
            "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"bench\"\n*DATE \"\"\n*VENDOR \"udcapsurrogate\"\n*PROGRAM \"sta_cmd tests\"\n*VERSION \"1\"\n\
             *DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n\
             *NAME_MAP\n*1 victim\n*2 aggressor\n\n*PORTS\nvin I\nain I\nvout O\naout O\n",
        );
        for (net, other, driver, driver_pin, load, cell) in
            [(1, 2, "vd", "Y", "vr", "sky130_fd_sc_hd__inv_2"), (2, 1, "ad", "X", "ar", "sky130_fd_sc_hd__buf_8")]
        {
            text += &format!(
                "\n*D_NET *{net} {total:.6}\n*CONN\n*I {driver}:{driver_pin} O *D {cell}\n*I {load}:A I *D {cell}\n*CAP\n\
                 1 {driver}:{driver_pin} {third:.6}\n2 *{net}:1 {third:.6}\n3 {load}:A {third:.6}\n4 *{net}:1 *{other}:1 {couple:.6}\n\
                 *RES\n1 {driver}:{driver_pin} *{net}:1 100\n2 *{net}:1 {load}:A 100\n*END\n"
            );
        }
        if port_nets {
            for (net, pin, cell) in [("vin", "vd:A", "sky130_fd_sc_hd__inv_2"), ("ain", "ad:A", "sky130_fd_sc_hd__buf_8")] {
                text += &format!("\n*D_NET {net} 0\n*CONN\n*P {net} I\n*I {pin} I *D {cell}\n*RES\n1 {net} {pin} 0\n*END\n");
            }
            for (net, pin, cell) in [("vout", "vr:Y", "sky130_fd_sc_hd__inv_2"), ("aout", "ar:X", "sky130_fd_sc_hd__buf_8")] {
                text += &format!("\n*D_NET {net} 0\n*CONN\n*I {pin} O *D {cell}\n*P {net} O\n*RES\n1 {pin} {net} 0\n*END\n");
            }
        }
        text
    }

    fn gate_only() -> (Cases, Case) {
        let cases = cases::load_default().unwrap();
        let case = cases.find(GATE).unwrap().clone();
        (cases, case)
    }

    #[test]
    fn a_spef_of_c_self_times_length_gives_a_ratio_of_one_at_every_corner() {
        let (decks, runs) = fixture("fixture");
        let (folder, c_self_length, c_couple_length) = gate_record(&decks);
        std::fs::write(folder.join(SPEF), line_spef(c_self_length - c_couple_length, c_couple_length, true)).unwrap();

        let (cases, case) = gate_only();
        let (figures, failures) = bench(&cases, &[&case], &decks, &runs).unwrap();
        assert!(failures.is_empty(), "{failures:?}");
        assert_eq!(figures.len(), 1);
        assert!((figures[0].ratio - 1.0).abs() < 1e-5, "{:?}", figures[0]);
        sta::check_ratio(figures[0].ratio).unwrap();
        for corner in ["ff", "ss", "tt"] {
            assert!(runs.join(format!("{GATE}-{corner}")).join(sta::LOG).is_file(), "{corner}");
        }
    }

    #[test]
    fn a_ratio_off_one_is_printed_not_judged() {
        let (decks, runs) = fixture("off-one");
        let (folder, c_self_length, c_couple_length) = gate_record(&decks);
        std::fs::write(folder.join(SPEF), line_spef(1.02 * (c_self_length - c_couple_length), 1.02 * c_couple_length, true)).unwrap();
        let (cases, case) = gate_only();
        let (figures, failures) = bench(&cases, &[&case], &decks, &runs).unwrap();
        assert!(failures.is_empty(), "{failures:?}");
        assert!((figures[0].ratio - 1.02).abs() < 1e-5, "{:?}", figures[0]);
        assert!(sta::check_ratio(figures[0].ratio).is_err());
        let _ = std::fs::remove_dir_all(decks.parent().unwrap());
    }

    #[test]
    fn a_failed_reading_gives_no_figure_and_keeps_the_earlier_run() {
        let (decks, runs) = fixture("unannotated");
        let (folder, c_self_length, c_couple_length) = gate_record(&decks);
        std::fs::write(folder.join(SPEF), line_spef(c_self_length - c_couple_length, c_couple_length, false)).unwrap();
        let earlier = runs.join(format!("{GATE}-ff"));
        let before = run_folder::earlier_run(&earlier);

        let (cases, case) = gate_only();
        let (figures, failures) = bench(&cases, &[&case], &decks, &runs).unwrap();
        assert!(figures.is_empty());
        assert_eq!(failures.len(), 1);
        assert!(failures[0].0.starts_with(&format!("case {GATE}: OpenSTA's reading of")), "{}", failures[0]);
        assert!(failures[0].0.contains("Found 4 unannotated drivers. (ain, vin, ar/X, vr/Y)"), "{}", failures[0]);
        assert_eq!(run_folder::contents(&earlier), before);
        let _ = std::fs::remove_dir_all(decks.parent().unwrap());
    }

    #[test]
    fn a_missing_input_names_the_command_that_writes_it() {
        let (decks, runs) = fixture("missing");
        let (folder, c_self_length, c_couple_length) = gate_record(&decks);
        let (cases, case) = gate_only();
        let error = bench(&cases, &[&case], &decks, &runs).unwrap_err();
        assert_eq!(error.0, format!("{} is missing; `udcap glitch --decks {}` writes it", folder.join(SPEF).display(), decks.display()));

        std::fs::write(folder.join(SPEF), line_spef(c_self_length - c_couple_length, c_couple_length, true)).unwrap();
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
