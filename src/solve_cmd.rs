use crate::error::Result;
use crate::solve::{self, CapMatrix, SolveOptions, SolveStats};
use crate::stack::Conductor;
use std::fmt::Write as _;
use std::path::Path;

#[allow(clippy::too_many_arguments)]
pub fn run(kit: &str, layer: &str, lines: usize, width: f64, space: f64, level: u32, omega: Option<f64>, csv: Option<&Path>) -> Result<()> {
    let stack = crate::kit::load(kit)?;
    crate::extent::check(&stack, layer, lines, width, space)?;
    let section = crate::section::pattern(&stack, layer, lines, width, space)?;
    let notes = under_minimum(stack.conductor(layer)?, width, space);
    let options = SolveOptions { level, omega, progress: true, ..SolveOptions::default() };
    let (matrix, stats) = solve::matrix(&section, &options)?;

    let mut command = format!("udcap solve --kit {kit} --layer {layer} --lines {lines} --width {width} --space {space} --level {level}");
    if let Some(omega) = omega {
        let _ = write!(command, " --omega {omega}");
    }
    print!("{}", report(&command, &notes, &matrix, &stats));
    if let Some(path) = csv {
        crate::files::write(path, table(&command, &notes, &matrix, &stats))?;
    }
    Ok(())
}

// A line under the LEF minimum is solved as given but noted, because glitch refuses it.
fn under_minimum(conductor: &Conductor, width: f64, space: f64) -> Vec<String> {
    let mut notes = Vec::new();
    for (what, value, least) in [("width", width, &conductor.min_width), ("space", space, &conductor.min_spacing)] {
        if value < least.value * (1.0 - 1e-9) {
            notes.push(format!(
                "note: --{what} {value} um is under the {} minimum of {} um; solved as given, but udcap glitch refuses it",
                conductor.name, least.value
            ));
        }
    }
    notes
}

fn report(command: &str, notes: &[String], matrix: &CapMatrix, stats: &SolveStats) -> String {
    let mut text = format!("{command}\n");
    for note in notes {
        let _ = writeln!(text, "{note}");
    }
    let _ = write!(text, "\ncapacitance matrix, F/m\n{:8}", "");
    for name in &matrix.names {
        let _ = write!(text, " {name:>12}");
    }
    text.push('\n');
    for (i, name) in matrix.names.iter().enumerate() {
        let _ = write!(text, "{name:8}");
        for j in 0..matrix.names.len() {
            let _ = write!(text, " {:>12.5e}", matrix.farads_per_metre[(i, j)]);
        }
        text.push('\n');
    }
    let _ = writeln!(text, "\n{stats}");
    text
}

// quantity, row, column, value, unit
fn table(command: &str, notes: &[String], matrix: &CapMatrix, stats: &SolveStats) -> String {
    let mut text = format!("# {command}\n");
    for note in notes {
        let _ = writeln!(text, "# {note}");
    }
    text.push_str("quantity,row,column,value,unit\n");
    for (i, row) in matrix.names.iter().enumerate() {
        for (j, column) in matrix.names.iter().enumerate() {
            let _ = writeln!(text, "capacitance,{row},{column},{:.6e},F/m", matrix.farads_per_metre[(i, j)]);
        }
    }
    for (name, sweeps) in matrix.names.iter().zip(&stats.sweeps) {
        let _ = writeln!(text, "sweeps,{name},,{sweeps},");
    }
    let scalars = [
        ("nodes", stats.nodes.to_string(), ""),
        ("free_nodes", stats.free_nodes.to_string(), ""),
        ("level", stats.level.to_string(), ""),
        ("omega", format!("{:.6}", stats.omega), ""),
        ("rho", format!("{:.6}", stats.rho), ""),
        ("rho_gauss_seidel", format!("{:.8}", stats.rho_gauss_seidel), ""),
        ("lanczos_steps", stats.lanczos_steps.to_string(), ""),
        ("sweep_cap", stats.sweep_cap.to_string(), ""),
        ("tol", format!("{:e}", stats.tol), ""),
        ("error_estimate", format!("{:.3e}", stats.error_estimate), ""),
        ("asymmetry", format!("{:.3e}", stats.asymmetry), ""),
        ("seconds", format!("{:.3}", stats.seconds), "s"),
    ];
    for (name, value, unit) in scalars {
        let _ = writeln!(text, "{name},,,{value},{unit}");
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use nalgebra::DMatrix;

    fn sample() -> (CapMatrix, SolveStats) {
        let matrix = CapMatrix {
            names: vec!["line0".into(), "line1".into()],
            farads_per_metre: DMatrix::from_row_slice(2, 2, &[1e-10, -2e-11, -2e-11, 1e-10]),
        };
        let stats = SolveStats {
            nodes: 100,
            level: 0,
            omega: 1.9,
            rho: 0.95,
            sweeps: vec![300, 310],
            sweep_cap: 900,
            error_estimate: 1e-5,
            asymmetry: 2e-6,
            seconds: 0.1,
            rho_gauss_seidel: 0.99,
            lanczos_steps: 40,
            free_nodes: 80,
            tol: 1e-4,
        };
        (matrix, stats)
    }

    #[test]
    fn table_holds_every_term_and_statistic() {
        let (matrix, stats) = sample();
        let text = table("udcap solve", &[], &matrix, &stats);
        assert!(text.contains("capacitance,line0,line1,-2.000000e-11,F/m"));
        assert!(text.contains("sweeps,line1,,310,"));
        assert!(text.contains("sweep_cap,,,900,"));
        assert_eq!(text.lines().filter(|line| line.starts_with("capacitance,")).count(), 4);
    }

    #[test]
    fn report_prints_matrix_and_statistics() {
        let (matrix, stats) = sample();
        let text = report("udcap solve", &[], &matrix, &stats);
        assert!(text.contains("-2.00000e-11"));
        assert!(text.contains("sweeps per row  300 310"));
    }

    #[test]
    fn a_solve_writes_its_table() {
        let path = std::env::temp_dir().join(format!("udcap-solve-met1-{}.csv", std::process::id()));
        run("sky130A", "met1", 2, 0.14, 0.14, 0, None, Some(&path)).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("# udcap solve --kit sky130A --layer met1 --lines 2"));
        assert_eq!(text.lines().filter(|line| line.starts_with("capacitance,")).count(), 4);
        let _ = std::fs::remove_file(&path);
    }

    #[test]
    fn an_unknown_layer_writes_nothing() {
        let path = std::env::temp_dir().join(format!("udcap-solve-layer-{}.csv", std::process::id()));
        let error = run("sky130A", "nolayer", 4, 0.14, 0.14, 0, None, Some(&path)).unwrap_err();
        assert!(error.0.contains("met1"), "{error}");
        assert!(!path.exists());
    }

    #[test]
    fn lines_past_the_cap_and_a_width_past_the_section_write_nothing() {
        let path = std::env::temp_dir().join(format!("udcap-solve-cap-{}.csv", std::process::id()));
        let error = run("sky130A", "met1", 65, 0.14, 0.14, 0, None, Some(&path)).unwrap_err();
        assert_eq!(error.0, "--lines 65 is over the cap of 64");
        let error = run("sky130A", "met1", 4, 125.0, 0.14, 0, None, Some(&path)).unwrap_err();
        assert!(error.0.starts_with("--width 125 um is past the largest the met1 section can hold"), "{error}");
        assert!(!path.exists());
    }

    #[test]
    fn an_unknown_kit_writes_nothing() {
        let path = std::env::temp_dir().join(format!("udcap-solve-{}.csv", std::process::id()));
        let _ = std::fs::remove_file(&path);
        assert!(run("nokit", "met1", 4, 0.14, 0.14, 0, None, Some(&path)).is_err());
        assert!(!path.exists());
    }

    #[test]
    fn a_line_just_under_the_minimum_is_noted_and_one_at_it_is_not() {
        let stack = crate::kit::load("sky130A").unwrap();
        let met1 = stack.conductor("met1").unwrap();
        let (width, space) = (met1.min_width.value, met1.min_spacing.value);
        assert!(under_minimum(met1, width, space).is_empty());
        let narrow = under_minimum(met1, 0.999 * width, space);
        assert_eq!(narrow.len(), 1);
        assert!(narrow[0].starts_with("note: --width") && narrow[0].contains("under the met1 minimum"), "{narrow:?}");
        let close = under_minimum(met1, width, 0.999 * space);
        assert!(close.len() == 1 && close[0].starts_with("note: --space"), "{close:?}");
        assert_eq!(under_minimum(met1, 0.5 * width, 0.5 * space).len(), 2);
    }

    #[test]
    fn notes_go_into_the_report_and_the_table() {
        let (matrix, stats) = sample();
        let notes = vec!["note: --width 0.1 um is under the met1 minimum of 0.14 um".to_string()];
        assert!(report("udcap solve", &notes, &matrix, &stats).lines().nth(1) == Some(notes[0].as_str()));
        assert!(table("udcap solve", &notes, &matrix, &stats).lines().nth(1) == Some(format!("# {}", notes[0]).as_str()));
    }

    fn ihp_metal3(lines: usize) -> nalgebra::DMatrix<f64> {
        let stack = crate::kit::load("ihp-sg13g2").unwrap();
        let section = crate::section::pattern(&stack, "Metal3", lines, 0.5, 0.5).unwrap();
        solve::matrix(&section, &SolveOptions::default()).unwrap().0.farads_per_metre
    }

    // The specification's ihp-sg13g2 command, and the same pattern with a fourth line. A grounded
    // line added can only raise the victim's total and lower its other couplings, and the rise is
    // at most the new coupling.
    #[test]
    fn ihp_metal3_with_a_fourth_line_moves_the_victim_as_the_line_explains() {
        let three = ihp_metal3(3);
        assert_eq!(three.shape(), (3, 3));
        for i in 0..3 {
            assert!(three[(i, i)] > 0.0);
            for j in 0..3 {
                assert_eq!(three[(i, j)], three[(j, i)]);
                if i != j {
                    assert!(three[(i, j)] < 0.0);
                }
            }
        }
        let four = ihp_metal3(4);
        let (victim, new) = (1, 3);
        let rise = four[(victim, victim)] - three[(victim, victim)];
        let added = -four[(victim, new)];
        eprintln!("victim total {:.5e} to {:.5e} F/m, new coupling {added:.5e} F/m", three[(1, 1)], four[(1, 1)]);
        assert!(rise > 0.0 && rise <= added, "rise {rise:e} against the new coupling {added:e}");
        for other in [0, 2] {
            assert!(-four[(victim, other)] <= -three[(victim, other)] * (1.0 + 1e-3), "coupling to line {other}");
        }
    }
}
