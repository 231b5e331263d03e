use crate::error::Result;
use crate::kit::checks::{self, Kind};
use crate::kit::{self, Survey};
use crate::stack::Provenance;
use std::fmt::Write as _;
use std::path::Path;

/// One printed value and the lines behind it; `verdict` is set on cross-check rows.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub section: &'static str,
    pub layer: String,
    pub quantity: String,
    pub value: f64,
    pub unit: String,
    pub from: Vec<Provenance>,
    pub verdict: String,
}

pub fn run(kit: &str, layer: Option<&str>, csv: Option<&Path>) -> Result<()> {
    report(&kit::survey(kit)?, layer, csv)
}

/// The worst overlap and plate errors as `name = value` lines and nothing else, for signoff.
pub fn run_worst(kit: &str) -> Result<()> {
    print!("{}", worst(&kit::survey(kit)?)?);
    Ok(())
}

// every kind that holds a check, the held checks only
fn worst(survey: &Survey) -> Result<String> {
    let mut text = String::new();
    for (kind, name) in [(Kind::SheetResistance, "sheet"), (Kind::Overlap, "overlap"), (Kind::Plate, "plate")] {
        let held: Vec<_> = survey.compared.iter().filter(|each| each.kind == kind && each.check.held_pct.is_some()).cloned().collect();
        if held.is_empty() {
            continue;
        }
        let _ = writeln!(text, "stack_{name}_worst_pct = {:.6e}", checks::worst_pct(&held, kind)?);
    }
    if text.is_empty() {
        crate::fail!("kit {} holds no stack check to take the worst of", survey.kit.name);
    }
    Ok(text)
}

fn report(survey: &Survey, layer: Option<&str>, csv: Option<&Path>) -> Result<()> {
    if let Some(name) = layer {
        survey.stack.conductor(name)?;
    }
    let rows = rows(survey, layer);
    print!("{}", render(survey, &rows));

    // A held check outside its limit fails the command and writes no CSV.
    checks::held(&survey.stack.checks)?;
    if let Some(path) = csv {
        crate::files::write(path, to_csv(&rows))?;
        println!("wrote {} rows to {}", rows.len(), path.display());
    }
    Ok(())
}

// ROWS

fn row(section: &'static str, layer: &str, quantity: &str, value: f64, unit: &str, from: Vec<Provenance>) -> Row {
    Row {
        section,
        layer: layer.to_string(),
        quantity: quantity.to_string(),
        value,
        unit: unit.to_string(),
        from,
        verdict: String::new(),
    }
}

/// Ground, conductors (one or all), every dielectric, then the checks and readings of those conductors.
pub fn rows(survey: &Survey, layer: Option<&str>) -> Vec<Row> {
    let shown = |name: &str| layer.is_none_or(|only| only == name);
    let stack = &survey.stack;
    let mut rows = vec![row("ground", "substrate", "z", 0.0, "um", survey.ground.clone())];

    for conductor in stack.conductors.iter().filter(|c| shown(&c.name)) {
        let name = conductor.name.as_str();
        rows.push(row(
            "conductor",
            name,
            "z_bottom",
            conductor.z_bottom.value,
            "um",
            conductor.z_bottom.from.clone(),
        ));
        rows.push(row(
            "conductor",
            name,
            "thickness",
            conductor.thickness.value,
            "um",
            conductor.thickness.from.clone(),
        ));
        rows.push(row(
            "conductor",
            name,
            "sheet_resistance",
            conductor.sheet_resistance.value,
            "ohm/sq",
            conductor.sheet_resistance.from.clone(),
        ));
        rows.push(row(
            "conductor",
            name,
            "min_width",
            conductor.min_width.value,
            "um",
            conductor.min_width.from.clone(),
        ));
        rows.push(row(
            "conductor",
            name,
            "min_spacing",
            conductor.min_spacing.value,
            "um",
            conductor.min_spacing.from.clone(),
        ));
        for span in survey.spans.iter().filter(|span| span.conductor == name) {
            let mut spanned = row("conductor", name, "bands_spanned", span.bands.len() as f64, "", span.from.clone());
            spanned.verdict = format!("thicker than the band it sits in, so it runs through {}", span.bands.join(", "));
            rows.push(spanned);
        }
    }

    for (band, bounds) in stack.dielectrics.iter().zip(&survey.bounds) {
        let name = band.name.as_str();
        rows.push(row(
            "dielectric",
            name,
            "z_bottom",
            band.z_bottom,
            "um",
            vec![bounds.bottom.clone()],
        ));
        rows.push(row(
            "dielectric",
            name,
            "z_top",
            band.z_top,
            "um",
            vec![bounds.top.clone()],
        ));
        rows.push(row(
            "dielectric",
            name,
            "eps_r",
            band.eps_r.value,
            "",
            band.eps_r.from.clone(),
        ));
    }
    if let Some(top) = stack.dielectrics.last() {
        rows.push(row(
            "dielectric",
            "above the stack",
            "eps_r",
            top.eps_r.value,
            "",
            vec![stack.above_top.clone()],
        ));
    }

    for compared in survey.compared.iter().filter(|c| shown(&c.layer)) {
        let check = &compared.check;
        let mut from = compared.theirs_from.clone();
        from.extend(compared.ours_from.iter().cloned());
        let judged = match check.held_pct {
            Some(limit) if check.error_pct().abs() <= limit => format!("held within {limit} %: pass"),
            Some(limit) => format!("held within {limit} %: FAIL"),
            None => "reported only".to_string(),
        };
        let mut checked = row("check", &compared.layer, &check.name, check.ours, &check.unit, from);
        checked.verdict = format!(
            "against {} {}, {:+.2} %, {judged}; {}",
            figure(check.theirs),
            check.unit,
            check.error_pct(),
            check.note
        );
        rows.push(checked);
    }
    for reading in survey.readings.iter().filter(|r| shown(&r.layer)) {
        rows.push(row(
            "reading",
            &reading.layer,
            &reading.quantity,
            reading.value.value,
            &reading.unit,
            reading.value.from.clone(),
        ));
    }
    rows
}

// TEXT

/// Six significant figures, trailing zeros dropped.
pub fn figure(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let magnitude = value.abs().log10().floor() as i32;
    if (-3..6).contains(&magnitude) {
        let decimals = (5 - magnitude).max(0) as usize;
        let text = format!("{value:.decimals$}");
        if text.contains('.') {
            text.trim_end_matches('0').trim_end_matches('.').to_string()
        } else {
            text
        }
    } else {
        let text = format!("{value:.5e}");
        let (mantissa, exponent) = text.split_once('e').unwrap_or((&text, "0"));
        let mantissa = if mantissa.contains('.') {
            mantissa.trim_end_matches('0').trim_end_matches('.')
        } else {
            mantissa
        };
        format!("{mantissa}e{exponent}")
    }
}

fn render(survey: &Survey, rows: &[Row]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "kit {}: z = 0 at the ground reference, lengths in um",
        survey.kit.name
    );
    let _ = writeln!(text, "ground rule ({}): {}", survey.kit.name, survey.kit.ground.rule);
    let mut heading = String::new();
    for row in rows {
        let group = match row.section {
            "check" => "cross-checks".to_string(),
            "reading" => "as read, compared with nothing".to_string(),
            section => format!("{section} {}", row.layer),
        };
        if group != heading {
            let _ = writeln!(text, "\n{group}");
            heading = group;
        }
        if row.section == "check" || row.section == "reading" {
            let _ = writeln!(text, "  {}: {} {}", row.quantity, figure(row.value), row.unit);
        } else {
            let _ = writeln!(text, "  {:<17} {:>12} {}", row.quantity, figure(row.value), row.unit);
            text.truncate(text.trim_end().len());
            text.push('\n');
        }
        if !row.verdict.is_empty() {
            let _ = writeln!(text, "      {}", row.verdict);
        }
        for from in &row.from {
            let _ = writeln!(text, "      {}:{} ({})", from.file, from.line, from.rule);
        }
    }
    text
}

// CSV

fn field(text: &str) -> String {
    if text.contains([',', '"', '\n']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

/// One row per value: its first source in file, line, rule; further sources in `also`.
pub fn to_csv(rows: &[Row]) -> String {
    let mut text = String::from("section,layer,quantity,value,unit,file,line,rule,also,verdict\n");
    for row in rows {
        let (file, line, rule) = match row.from.first() {
            Some(first) => (first.file.as_str(), first.line.to_string(), first.rule.as_str()),
            None => ("", String::new(), ""),
        };
        let also = crate::stack::describe(row.from.get(1..).unwrap_or(&[]));
        let fields = [
            field(row.section),
            field(&row.layer),
            field(&row.quantity),
            format!("{}", row.value),
            field(&row.unit),
            field(file),
            line,
            field(rule),
            field(&also),
            field(&row.verdict),
        ];
        text.push_str(&fields.join(","));
        text.push('\n');
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn scratch(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("udcap-stack-{}-{name}.csv", std::process::id()));
        let _ = std::fs::remove_file(&path);
        path
    }

    /// Splits one CSV record written by `to_csv`.
    fn split(record: &str) -> Vec<String> {
        let mut fields = vec![String::new()];
        let mut quoted = false;
        let mut chars = record.chars().peekable();
        while let Some(c) = chars.next() {
            match (c, quoted) {
                ('"', true) if chars.peek() == Some(&'"') => {
                    chars.next();
                    fields.last_mut().unwrap().push('"');
                }
                ('"', _) => quoted = !quoted,
                (',', false) => fields.push(String::new()),
                _ => fields.last_mut().unwrap().push(c),
            }
        }
        fields
    }

    #[test]
    fn csv_has_one_row_per_value_with_file_line_rule() {
        let path = scratch("met2");
        run("sky130A", Some("met2"), Some(&path)).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let _ = std::fs::remove_file(&path);
        let survey = kit::survey("sky130A").unwrap();
        let expected = rows(&survey, Some("met2"));

        let mut records = text.lines();
        assert_eq!(
            records.next(),
            Some("section,layer,quantity,value,unit,file,line,rule,also,verdict")
        );
        let records: Vec<Vec<String>> = records.map(split).collect();
        assert_eq!(records.len(), expected.len());
        for (record, row) in records.iter().zip(&expected) {
            assert_eq!(record.len(), 10, "{record:?}");
            assert_eq!(record[3].parse::<f64>().unwrap(), row.value);
            assert!(
                record[5].starts_with("$PDK_ROOT/") || record[5].starts_with("$FLOW_HOME/"),
                "{record:?}"
            );
            assert!(record[6].parse::<usize>().unwrap() > 0, "{record:?}");
            assert!(!record[7].is_empty(), "{record:?}");
        }

        // one conductor, every band, four checks and one reading of met2
        let count = |section: &str| records.iter().filter(|r| r[0] == section).count();
        assert_eq!(count("conductor"), 5);
        assert_eq!(count("dielectric"), 3 * survey.stack.dielectrics.len() + 1);
        assert_eq!(count("check"), 4);
        let overlap = records.iter().find(|r| r[2].starts_with("met2 over met1 overlap")).unwrap();
        assert!(overlap[9].contains("held within 0.5 %: pass"), "{overlap:?}");
        assert_eq!(count("reading"), 1);
        let width = records.iter().find(|r| r[1] == "met2" && r[2] == "min_width").unwrap();
        assert_eq!(width[3], "0.14");
        assert!(width[5].ends_with("/techlef/sky130_fd_sc_hd__nom.tlef"));
    }

    #[test]
    fn unknown_layer_fails_naming_known_layers() {
        let path = scratch("met9");
        let message = run("sky130A", Some("met9"), Some(&path)).unwrap_err().0;
        assert_eq!(
            message,
            "unknown layer 'met9' in kit sky130A; known layers: li1, met1, met2, met3, met4, met5"
        );
        assert!(!path.exists());
    }

    #[test]
    fn nokit_fails_naming_sky130a() {
        let message = run("nokit", None, None).unwrap_err().0;
        assert!(
            message.contains("unknown kit 'nokit'") && message.contains("sky130A"),
            "{message}"
        );
    }

    #[test]
    fn held_check_past_its_limit_fails_and_writes_nothing() {
        let label = "tests/cases/kit/nokit.toml";
        let kit = kit::parse_config(label, &kit::read(label).unwrap()).unwrap();
        let mut survey = kit::survey_of(&kit).unwrap();
        let path = scratch("held");
        report(&survey, None, Some(&path)).unwrap();
        assert!(path.exists());
        let _ = std::fs::remove_file(&path);

        let check = survey.stack.checks.iter_mut().find(|c| c.held_pct.is_some()).unwrap();
        check.ours = check.theirs * 1.0201;
        let message = report(&survey, None, Some(&path)).unwrap_err().0;
        assert!(
            message.starts_with("held cross-check missed: m1 sheet resistance"),
            "{message}"
        );
        assert!(!path.exists());
    }

    #[test]
    fn stack_fails_naming_the_overlap_check_when_a_band_moves_one_percent() {
        let mut survey = kit::survey("sky130A").unwrap();
        report(&survey, None, None).unwrap();
        let band = survey.stack.dielectrics.iter_mut().find(|b| b.name == "met1-met2").unwrap();
        band.eps_r.value *= 1.01;
        let survey = kit::recheck(survey).unwrap();

        let text = render(&survey, &rows(&survey, None));
        assert!(text.contains("against 133.86 aF/um^2, +1.00 %, held within 0.5 %: FAIL"), "{text}");
        let message = report(&survey, None, None).unwrap_err().0;
        assert!(
            message.starts_with("held cross-check missed: met2 over met1 overlap capacitance"),
            "{message}"
        );
    }

    fn figures(text: &str) -> Vec<(String, f64)> {
        text.lines()
            .map(|line| {
                let (name, value) = line.split_once(" = ").unwrap();
                (name.to_string(), value.parse::<f64>().unwrap())
            })
            .collect()
    }

    #[test]
    fn worst_prints_three_figures_and_nothing_else() {
        let survey = kit::survey("sky130A").unwrap();
        let printed = figures(&worst(&survey).unwrap());
        let names: Vec<&str> = printed.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["stack_sheet_worst_pct", "stack_overlap_worst_pct", "stack_plate_worst_pct"]);
        let printed = &printed[1..];

        let greatest = |kind: Kind| {
            survey
                .compared
                .iter()
                .filter(|c| c.kind == kind)
                .map(|c| c.check.error_pct().abs())
                .fold(0.0, f64::max)
        };
        assert!((printed[0].1 - greatest(Kind::Overlap)).abs() <= 1e-6 * greatest(Kind::Overlap));
        assert!((printed[1].1 - greatest(Kind::Plate)).abs() <= 1e-6 * greatest(Kind::Plate));
        assert!(printed[0].1 < 0.5 && printed[1].1 < 6.0, "{printed:?}");
    }

    #[test]
    fn worst_follows_a_halved_band_and_fails_on_nan() {
        let mut survey = kit::survey("sky130A").unwrap();
        let band = survey.stack.dielectrics.iter_mut().find(|b| b.name == "met1-met2").unwrap();
        band.eps_r.value *= 0.5;
        let survey = kit::recheck(survey).unwrap();
        let printed = figures(&worst(&survey).unwrap());
        assert!((printed[1].1 - 50.0).abs() < 1e-6, "{printed:?}");

        let mut broken = survey.clone();
        let plate = broken.compared.iter_mut().find(|c| c.kind == Kind::Plate).unwrap();
        plate.check.ours = f64::NAN;
        let message = worst(&broken).unwrap_err().0;
        assert!(message.starts_with("li1 plate capacitance"), "{message}");
        assert!(message.ends_with("is not a finite number"), "{message}");
    }

    #[test]
    fn figures_keep_six_digits() {
        assert_eq!(figure(2.0061), "2.0061");
        assert_eq!(figure(4.385232), "4.38523");
        assert_eq!(figure(0.125), "0.125");
        assert_eq!(figure(1.72375e-4), "1.72375e-4");
        assert_eq!(figure(0.0), "0");
        assert_eq!(figure(-0.1), "-0.1");
    }

    #[test]
    fn csv_quotes_fields() {
        assert_eq!(field("nwell,pwell"), "\"nwell,pwell\"");
        assert_eq!(field("a \"b\""), "\"a \"\"b\"\"\"");
        assert_eq!(field("plain"), "plain");
    }

    #[test]
    fn an_ihp_layer_outside_the_kit_fails_naming_its_layers() {
        let message = run("ihp-sg13g2", Some("Metal9"), None).unwrap_err().0;
        assert!(message.contains("unknown layer 'Metal9' in kit ihp-sg13g2"), "{message}");
        assert!(message.contains("Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2"), "{message}");
    }

    #[test]
    fn ihp_worst_prints_the_held_sheet_and_plate_checks() {
        let text = worst(&kit::survey("ihp-sg13g2").unwrap()).unwrap();
        let names: Vec<&str> = text.lines().map(|line| line.split(" = ").next().unwrap()).collect();
        assert_eq!(names, ["stack_sheet_worst_pct", "stack_plate_worst_pct"]);
    }
}
