use super::table::{self, BlockLines, Table};
use crate::error::{Error, Result};
use std::path::Path;

const RANGE_FORM: &str = "kit KIT layer LAYER, range width A to B um, space C to D um";
const GRID_FORM: &str = "grid: N widths x M spacings = K nodes, S carry their own solve";

// header range line, um
struct Stated {
    kit: String,
    layer: String,
    widths: [f64; 2],
    spaces: [f64; 2],
    line: usize,
}

fn header_number(label: &str, line: usize, rule: &str, field: &str) -> Result<f64> {
    match field.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => crate::fail!("{label}:{line}: {rule} ('{field}' is not a finite number)"),
    }
}

fn range_fields(body: &str) -> Option<(&str, &str, [&str; 4])> {
    let (kit, rest) = body.split_once(" layer ")?;
    let (layer, rest) = rest.split_once(", range width ")?;
    let (width_min, rest) = rest.split_once(" to ")?;
    let (width_max, rest) = rest.split_once(" um, space ")?;
    let (space_min, rest) = rest.split_once(" to ")?;
    let (space_max, _) = rest.split_once(" um")?;
    Some((kit, layer, [width_min, width_max, space_min, space_max]))
}

fn stated_range(label: &str, header: &[&str]) -> Result<Stated> {
    let mut found: Option<Stated> = None;
    for (index, text) in header.iter().enumerate() {
        let line = index + 1;
        let Some(body) = text.strip_prefix("# kit ") else { continue };
        if let Some(first) = &found {
            crate::fail!("{label}:{line}: header range (a second range line, the first is line {})", first.line);
        }
        let Some((kit, layer, fields)) = range_fields(body) else {
            crate::fail!("{label}:{line}: header range ('{text}' does not read as '# {RANGE_FORM}')");
        };
        let mut values = [0.0; 4];
        for (value, field) in values.iter_mut().zip(fields) {
            *value = header_number(label, line, "header range", field)?;
        }
        found = Some(Stated { kit: kit.to_string(), layer: layer.to_string(), widths: [values[0], values[1]], spaces: [values[2], values[3]], line });
    }
    found.ok_or_else(|| Error(format!("{label}:1: header range (no line '# {RANGE_FORM}')")))
}

fn grid_fields(body: &str) -> Option<[&str; 4]> {
    let (widths, rest) = body.split_once(" widths x ")?;
    let (spaces, rest) = rest.split_once(" spacings = ")?;
    let (nodes, rest) = rest.split_once(" nodes, ")?;
    let (solved, _) = rest.split_once(" carry their own solve")?;
    Some([widths, spaces, nodes, solved])
}

// stack minima and grid counts
fn agreement(label: &str, header: &[&str], stated: &Stated, table: &Table) -> Result<()> {
    for (index, text) in header.iter().enumerate() {
        let line = index + 1;

        // stack minima
        if let Some(body) = text.strip_prefix("# stack: ") {
            let fields: Vec<&str> = body.split_whitespace().collect();
            let (minimum, axis) = match fields.get(1) {
                Some(&"min_width") => (stated.widths[0], "width"),
                Some(&"min_spacing") => (stated.spaces[0], "space"),
                _ => continue,
            };
            if fields[0] != stated.layer {
                crate::fail!(
                    "{label}:{line}: header agreement (the stack line names layer {}, the range on line {} layer {})",
                    fields[0],
                    stated.line,
                    stated.layer
                );
            }
            let value = header_number(label, line, "header agreement", fields.get(2).unwrap_or(&""))?;
            if value != minimum || fields.get(3) != Some(&"um") {
                crate::fail!(
                    "{label}:{line}: header agreement ({} {} {}, the range on line {} starts the {axis} axis at {minimum} um)",
                    fields[1],
                    fields[2],
                    fields.get(3).unwrap_or(&""),
                    stated.line
                );
            }
        }

        // grid counts
        if let Some(body) = text.strip_prefix("# grid: ").filter(|body| body.starts_with(|c: char| c.is_ascii_digit())) {
            let Some(fields) = grid_fields(body) else {
                crate::fail!("{label}:{line}: header agreement ('{text}' does not read as '# {GRID_FORM}')");
            };
            let solved = table.solved.iter().flatten().filter(|&&flag| flag).count();
            let counts = [("widths", table.widths.len()), ("spacings", table.spaces.len()), ("nodes", table.nodes()), ("solved nodes", solved)];
            for (field, (name, count)) in fields.into_iter().zip(counts) {
                if field.parse::<usize>().ok() != Some(count) {
                    crate::fail!("{label}:{line}: header agreement (the grid line gives {field} {name}, the table has {count})");
                }
            }
        }
    }
    Ok(())
}

fn endpoints(label: &str, stated: &Stated, lines: &BlockLines, table: &Table) -> Result<()> {
    let (last_width, last_space) = (table.widths.len() - 1, table.spaces.len() - 1);
    let ends = [
        ("first width", table.widths[0], stated.widths[0], lines.rows[0]),
        ("last width", table.widths[last_width], stated.widths[1], lines.rows[last_width]),
        ("first spacing", table.spaces[0], stated.spaces[0], lines.axis),
        ("last spacing", table.spaces[last_space], stated.spaces[1], lines.axis),
    ];
    for (name, value, range_end, line) in ends {
        if value != range_end {
            crate::fail!("{label}:{line}: range endpoint ({name} {value} um, the range on line {} gives {range_end} um)", stated.line);
        }
    }
    Ok(())
}

// VALUE RULES

fn above_zero(label: &str, name: &str, block: &[Vec<f64>], lines: &BlockLines, table: &Table) -> Result<()> {
    for (i, row) in block.iter().enumerate() {
        if let Some(j) = row.iter().position(|&value| !(value > 0.0)) {
            crate::fail!("{label}:{}: {name} above zero (width {} um, space {} um: {:.5e} F/m)", lines.rows[i], table.widths[i], table.spaces[j], row[j]);
        }
    }
    Ok(())
}

fn couple_below_self(label: &str, lines: [&BlockLines; 2], table: &Table) -> Result<()> {
    for (i, (self_row, couple_row)) in table.c_self.iter().zip(&table.c_couple).enumerate() {
        if let Some(j) = (0..self_row.len()).find(|&j| !(couple_row[j] < self_row[j])) {
            crate::fail!(
                "{label}:{}: c_couple below c_self (width {} um, space {} um: c_couple {:.5e} F/m, c_self {:.5e} F/m on line {})",
                lines[1].rows[i],
                table.widths[i],
                table.spaces[j],
                couple_row[j],
                self_row[j],
                lines[0].rows[i]
            );
        }
    }
    Ok(())
}

fn falls_with_spacing(label: &str, name: &str, block: &[Vec<f64>], lines: &BlockLines, table: &Table) -> Result<()> {
    for (i, row) in block.iter().enumerate() {
        if let Some(j) = (1..row.len()).find(|&j| !(row[j] < row[j - 1])) {
            crate::fail!(
                "{label}:{}: {name} falls with spacing (width {} um: {:.5e} F/m at space {} um, not below {:.5e} F/m at space {} um)",
                lines.rows[i],
                table.widths[i],
                row[j],
                table.spaces[j],
                row[j - 1],
                table.spaces[j - 1]
            );
        }
    }
    Ok(())
}

fn rises_with_width(label: &str, name: &str, block: &[Vec<f64>], lines: &BlockLines, table: &Table) -> Result<()> {
    for i in 1..block.len() {
        if let Some(j) = (0..block[i].len()).find(|&j| !(block[i][j] > block[i - 1][j])) {
            crate::fail!(
                "{label}:{}: {name} rises with width (space {} um: {:.5e} F/m at width {} um, not above {:.5e} F/m at width {} um on line {})",
                lines.rows[i],
                table.spaces[j],
                block[i][j],
                table.widths[i],
                block[i - 1][j],
                table.widths[i - 1],
                lines.rows[i - 1]
            );
        }
    }
    Ok(())
}

// c ratio within width ratio
fn grows_no_faster_than_width(label: &str, name: &str, block: &[Vec<f64>], lines: &BlockLines, table: &Table) -> Result<()> {
    for i in 1..block.len() {
        let (narrow, wide) = (table.widths[i - 1], table.widths[i]);
        if let Some(j) = (0..block[i].len()).find(|&j| block[i][j] * narrow > block[i - 1][j] * wide) {
            let (lower, upper) = (block[i - 1][j], block[i][j]);
            crate::fail!(
                "{label}:{}: {name} grows no faster than width (space {} um: {lower:.5e} F/m at width {narrow} um on line {} \
                 to {upper:.5e} F/m at width {wide} um, ratio {:.7} over width ratio {:.7})",
                lines.rows[i],
                table.spaces[j],
                lines.rows[i - 1],
                upper / lower,
                wide / narrow
            );
        }
    }
    Ok(())
}

// CHECKS

// first broken rule fails
pub fn check(label: &str, header: &[&str], lines: [&BlockLines; 2], table: &Table) -> Result<()> {
    let stated = stated_range(label, header)?;
    endpoints(label, &stated, lines[0], table)?;
    agreement(label, header, &stated, table)?;

    let [self_lines, couple_lines] = lines;
    above_zero(label, "c_self", &table.c_self, self_lines, table)?;
    above_zero(label, "c_couple", &table.c_couple, couple_lines, table)?;
    couple_below_self(label, lines, table)?;
    falls_with_spacing(label, "c_couple", &table.c_couple, couple_lines, table)?;
    rises_with_width(label, "c_self", &table.c_self, self_lines, table)?;

    // c_self is a plate term proportional to width plus fringe and coupling terms that grow slower.
    grows_no_faster_than_width(label, "c_self", &table.c_self, self_lines, table)?;

    // Wider lines at the same gap face each other over more fringe field.
    rises_with_width(label, "c_couple", &table.c_couple, couple_lines, table)?;

    // c_couple is a sidewall term fixed by thickness and gap plus fringe terms that grow slower than width.
    grows_no_faster_than_width(label, "c_couple", &table.c_couple, couple_lines, table)
}

// header against tables/KIT/LAYER.csv
pub fn check_file_name(label: &str, text: &str, path: &Path) -> Result<()> {
    let header: Vec<&str> = text.lines().take_while(|line| line.starts_with('#')).collect();
    let stated = stated_range(label, &header)?;
    let layer = path.file_stem().and_then(|stem| stem.to_str());
    let kit = path.parent().and_then(|folder| folder.file_name()).and_then(|name| name.to_str());
    if layer != Some(stated.layer.as_str()) || kit != Some(stated.kit.as_str()) {
        let (kit, layer) = (&stated.kit, &stated.layer);
        crate::fail!("{label}:{}: file name (the header names kit {kit} layer {layer}, so the file must be {kit}/{layer}.csv)", stated.line);
    }
    Ok(())
}

// READING

impl Table {
    /// Reads the format of `render` and holds it to the rules above. A fault names the file, line and rule.
    pub fn parse(label: &str, text: &str) -> Result<Table> {
        let (header, [self_lines, couple_lines], table) = table::read_blocks(label, text)?;
        check(label, &header, [&self_lines, &couple_lines], &table)?;
        Ok(table)
    }
}

// header must match the path
pub fn read(path: &Path) -> Result<Table> {
    let label = path.display().to_string();
    let text = crate::files::read(path)?;
    let table = Table::parse(&label, &text)?;
    check_file_name(&label, &text, path)?;
    Ok(table)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::surrogate::table::committed_path;
    use crate::surrogate::table::tests::{header, sample_table};

    const LABEL: &str = "tables/sky130A/met1.csv";

    fn committed(layer: &str) -> String {
        crate::files::read(committed_path("sky130A", layer).unwrap()).unwrap()
    }

    fn layers() -> Vec<String> {
        crate::kit::load("sky130A").unwrap().conductors.iter().map(|conductor| conductor.name.clone()).collect()
    }

    // index of a block row
    fn row_index(text: &str, title: &str, row: usize) -> usize {
        text.lines().position(|line| line.starts_with(title)).unwrap() + 2 + row
    }

    // field rewritten, and its line
    fn edited(text: &str, title: &str, row: usize, field: usize, change: impl Fn(&str) -> String) -> (String, usize) {
        let index = row_index(text, title, row);
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        let mut fields: Vec<String> = lines[index].split(',').map(String::from).collect();
        fields[field] = change(&fields[field]);
        lines[index] = fields.join(",");
        (lines.join("\n") + "\n", index + 1)
    }

    fn node(text: &str, title: &str, row: usize, column: usize) -> f64 {
        text.lines().nth(row_index(text, title, row)).unwrap().split(',').nth(column + 1).unwrap().parse().unwrap()
    }

    fn set_node(text: &str, title: &str, row: usize, column: usize, value: f64) -> (String, usize) {
        edited(text, title, row, column + 1, |_| format!("{value:.5e}"))
    }

    fn fault(text: &str) -> String {
        Table::parse(LABEL, text).unwrap_err().0
    }

    fn assert_fault(text: &str, line: usize, rule: &str) {
        let error = fault(text);
        assert!(error.starts_with(&format!("{LABEL}:{line}: {rule} (")), "{error}");
    }

    const SELF: &str = "c_self,F/m";
    const COUPLE: &str = "c_couple,F/m";

    // 6-digit values either side
    fn bracket(value: f64) -> (f64, f64) {
        let step = 10f64.powi(value.log10().floor() as i32 - 5);
        let rounded: f64 = format!("{value:.5e}").parse().unwrap();
        let above = if rounded > value { rounded } else { rounded + step };
        let below = if rounded < value { rounded } else { rounded - step };
        (format!("{above:.5e}").parse().unwrap(), format!("{below:.5e}").parse().unwrap())
    }

    // COMMITTED TABLES

    #[test]
    fn every_committed_table_passes() {
        let layers = layers();
        assert_eq!(layers.len(), 6, "{layers:?}");
        for layer in layers {
            let table = read(&committed_path("sky130A", &layer).unwrap()).unwrap();
            assert!(table.nodes() >= 4, "{layer}");
        }
    }

    #[test]
    fn every_node_off_by_30_percent_or_10x_fails() {
        let mut escaped = Vec::new();
        let (mut tried, mut nodes) = (0, 0);
        for layer in layers() {
            let text = committed(&layer);
            let table = Table::parse(LABEL, &text).unwrap();
            nodes += table.nodes();
            for title in [SELF, COUPLE] {
                for row in 0..table.widths.len() {
                    for column in 0..table.spaces.len() {
                        for factor in [1.3, 10.0, 1.0 / 1.3, 0.1] {
                            let (damaged, _) = set_node(&text, title, row, column, factor * node(&text, title, row, column));
                            tried += 1;
                            if Table::parse(LABEL, &damaged).is_ok() {
                                escaped.push(format!("{layer} {title} width {} space {} x{factor:.3}", table.widths[row], table.spaces[column]));
                            }
                        }
                    }
                }
            }
        }
        assert_eq!(tried, 2 * 4 * nodes);
        assert!(escaped.is_empty(), "{} of {tried} damaged tables read: {escaped:#?}", escaped.len());
    }

    // EACH RULE JUST BROKEN

    #[test]
    fn a_couple_equal_to_self_fails() {
        let text = committed("met1");
        let (damaged, line) = set_node(&text, COUPLE, 4, 3, node(&text, SELF, 4, 3));
        assert_fault(&damaged, line, "c_couple below c_self");
        let (damaged, line) = set_node(&text, COUPLE, 0, 0, node(&text, SELF, 0, 0));
        assert_fault(&damaged, line, "c_couple below c_self");
    }

    #[test]
    fn a_value_at_zero_or_below_fails() {
        let text = committed("met1");
        for (title, value) in [(SELF, 0.0), (SELF, -2.9e-10), (COUPLE, 0.0), (COUPLE, -1.3e-10)] {
            let (damaged, line) = set_node(&text, title, 2, 5, value);
            assert_fault(&damaged, line, &format!("{} above zero", &title[..title.len() - 4]));
        }
    }

    #[test]
    fn a_couple_flat_across_spacing_fails() {
        let text = committed("met1");
        let (damaged, line) = set_node(&text, COUPLE, 3, 5, node(&text, COUPLE, 3, 4));
        assert_fault(&damaged, line, "c_couple falls with spacing");
        let (damaged, line) = set_node(&text, COUPLE, 0, 0, node(&text, COUPLE, 0, 1));
        assert_fault(&damaged, line, "c_couple falls with spacing");
    }

    #[test]
    fn a_self_flat_across_width_fails() {
        let text = committed("met1");
        let (damaged, line) = set_node(&text, SELF, 4, 2, node(&text, SELF, 3, 2));
        assert_fault(&damaged, line, "c_self rises with width");
        let (damaged, _) = set_node(&text, SELF, 3, 2, node(&text, SELF, 4, 2));
        assert_fault(&damaged, line, "c_self rises with width");
    }

    #[test]
    fn a_couple_flat_across_width_fails() {
        let text = committed("met1");
        let (damaged, line) = set_node(&text, COUPLE, 4, 2, node(&text, COUPLE, 3, 2));
        assert_fault(&damaged, line, "c_couple rises with width");
        let (damaged, _) = set_node(&text, COUPLE, 3, 2, node(&text, COUPLE, 4, 2));
        assert_fault(&damaged, line, "c_couple rises with width");
    }

    // last width, first spacing
    #[test]
    fn growth_just_over_the_width_ratio_fails_and_just_under_reads() {
        let text = committed("met1");
        let table = Table::parse(LABEL, &text).unwrap();
        let last = table.widths.len() - 1;
        let ratio = table.widths[last] / table.widths[last - 1];
        for (title, rule) in [(SELF, "c_self grows no faster than width"), (COUPLE, "c_couple grows no faster than width")] {
            let (over, under) = bracket(node(&text, title, last - 1, 0) * ratio);
            let (damaged, line) = set_node(&text, title, last, 0, over);
            assert_fault(&damaged, line, rule);
            let (damaged, _) = set_node(&text, title, last, 0, under);
            Table::parse(LABEL, &damaged).unwrap();
        }
    }

    #[test]
    fn a_range_endpoint_one_digit_off_fails() {
        let text = committed("met1");
        let c_self_axis = row_index(&text, SELF, 0) - 1;
        let first_row = row_index(&text, SELF, 0) + 1;
        let last_row = row_index(&text, SELF, 10) + 1;
        assert!(text.lines().nth(last_row - 1).unwrap().starts_with("0.56,"));
        let cases = [
            ("range width 0.14 to", "range width 0.13 to", first_row),
            ("range width 0.14 to", "range width 0.15 to", first_row),
            ("to 0.56 um", "to 0.55 um", last_row),
            ("to 0.56 um", "to 0.57 um", last_row),
            ("space 0.14 to", "space 0.13 to", c_self_axis + 1),
            ("space 0.14 to", "space 0.15 to", c_self_axis + 1),
            ("to 1.12 um", "to 1.11 um", c_self_axis + 1),
            ("to 1.12 um", "to 1.13 um", c_self_axis + 1),
        ];
        for (from, to, line) in cases {
            let damaged = text.replacen(from, to, 1);
            assert_ne!(damaged, text);
            assert_fault(&damaged, line, "range endpoint");
        }

        // axes moved, header kept
        let damaged = text.replace(",0.863638,1.12\n", ",0.863638,1.13\n");
        assert_eq!(damaged.matches(",1.13\n").count(), 3);
        assert_fault(&damaged, c_self_axis + 1, "range endpoint");
        let damaged = text.replace("\n0.56,", "\n0.55,");
        assert_eq!(damaged.matches("\n0.55,").count(), 3);
        assert_fault(&damaged, last_row, "range endpoint");
    }

    #[test]
    fn non_finite_and_garbled_numbers_fail() {
        let text = committed("met1");
        for (title, row, field, written, reason) in [
            (SELF, 3, 4, "NaN", "is not finite"),
            (SELF, 10, 10, "inf", "is not finite"),
            (COUPLE, 0, 1, "-inf", "is not finite"),
            (COUPLE, 5, 0, "nan", "is not finite"),
            (COUPLE, 5, 6, "4.53456e-1l", "is not a number"),
            (SELF, 2, 3, "", "is not a number"),
            (SELF, 2, 0, "0.18l558", "is not a number"),
        ] {
            let (damaged, line) = edited(&text, title, row, field, |_| written.to_string());
            let error = fault(&damaged);
            assert!(error.starts_with(&format!("{LABEL}:{line}: finite number ('{written}' {reason})")), "{error}");
        }
        let axis = row_index(&text, COUPLE, 0);
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[axis - 1] = lines[axis - 1].replace(",0.39598,", ",NaN,");
        let damaged = lines.join("\n") + "\n";
        assert_fault(&damaged, axis, "finite number");
    }

    #[test]
    fn a_missing_column_fails() {
        let text = committed("met1");
        let index = row_index(&text, COUPLE, 6);
        let mut lines: Vec<&str> = text.lines().collect();
        let shortened = lines[index].rsplit_once(',').unwrap().0.to_string();
        lines[index] = &shortened;
        let error = fault(&(lines.join("\n") + "\n"));
        assert!(error.starts_with(&format!("{LABEL}:{}: column count (9 values where the spacing axis has 10)", index + 1)), "{error}");
    }

    #[test]
    fn a_solved_flag_other_than_0_or_1_fails() {
        let text = committed("met1");
        for written in ["2", "0.5", "-1"] {
            let (damaged, line) = edited(&text, "solved,", 3, 4, |_| written.to_string());
            assert_fault(&damaged, line, "solved flag 0 or 1");
        }

        // cleared flag, stale header count
        let (damaged, _) = edited(&text, "solved,", 0, 1, |flag| {
            assert_eq!(flag, "1");
            "0".to_string()
        });
        assert_fault(&damaged, 10, "header agreement");
    }

    #[test]
    fn a_header_that_contradicts_the_table_fails() {
        let text = committed("met1");
        let cases = [
            ("met1 min_width 0.14 um", "met1 min_width 0.15 um", 13),
            ("met1 min_spacing 0.14 um", "met1 min_spacing 0.13 um", 14),
            ("met1 min_width 0.14 um", "met1 min_width 0.14 nm", 13),
            ("met1 min_width 0.14 um", "met1 min_width 0.1x4 um", 13),
            ("# stack: met1 min_spacing", "# stack: met2 min_spacing", 14),
            ("grid: 11 widths", "grid: 12 widths", 10),
            ("x 10 spacings", "x 9 spacings", 10),
            ("= 110 nodes", "= 111 nodes", 10),
            ("24 carry their own", "23 carry their own", 10),
            ("24 carry their own", "24 have their own", 10),
        ];
        for (from, to, line) in cases {
            let damaged = text.replacen(from, to, 1);
            assert_ne!(damaged, text);
            assert_fault(&damaged, line, "header agreement");
        }
    }

    #[test]
    fn a_missing_or_garbled_range_line_fails() {
        let text = committed("met1");
        let range = text.lines().nth(2).unwrap();
        assert!(range.starts_with("# kit sky130A layer met1, range "));

        let damaged = text.replacen(&format!("{range}\n"), "", 1);
        assert_fault(&damaged, 1, "header range");
        let damaged = text.replacen(&format!("{range}\n"), &format!("{range}\n{range}\n"), 1);
        assert_fault(&damaged, 4, "header range");
        for (from, to) in [("width 0.14 to 0.56 um", "width 0.14 0.56 um"), ("to 1.12 um", "to 1,12 um"), ("width 0.14 to", "width 0.1x4 to")] {
            assert_fault(&text.replacen(from, to, 1), 3, "header range");
        }
    }

    #[test]
    fn a_table_under_another_kit_or_layer_fails() {
        let text = committed("met1");
        let folder = std::env::temp_dir().join(format!("udcap-table-rules-{}", std::process::id()));
        for (kit, layer, passes) in [("sky130A", "met1", true), ("sky130A", "met2", false), ("nokit", "met1", false)] {
            let path = folder.join(kit).join(format!("{layer}.csv"));
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, &text).unwrap();
            match read(&path) {
                Ok(_) => assert!(passes, "{}", path.display()),
                Err(error) => {
                    assert!(!passes, "{error}");
                    assert!(error.0.starts_with(&format!("{}:3: file name (the header names kit sky130A layer met1", path.display())), "{error}");
                }
            }
        }
        let _ = std::fs::remove_dir_all(folder);
    }

    // GROSS ERRORS

    #[test]
    fn a_self_node_ten_times_or_30_percent_high_fails() {
        let text = committed("met1");
        let last = 10;
        let interior_next = row_index(&text, SELF, 6) + 1;
        for (row, factor, line, rule) in [
            (5, 10.0, interior_next, "c_self rises with width"),
            (5, 1.3, interior_next, "c_self rises with width"),
            (last, 10.0, row_index(&text, SELF, last) + 1, "c_self grows no faster than width"),
            (last, 1.3, row_index(&text, SELF, last) + 1, "c_self grows no faster than width"),
        ] {
            let (damaged, _) = set_node(&text, SELF, row, 4, factor * node(&text, SELF, row, 4));
            assert_fault(&damaged, line, rule);
        }
    }

    #[test]
    fn a_couple_above_self_fails() {
        let text = committed("met1");
        let (damaged, line) = set_node(&text, COUPLE, 5, 4, 1.01 * node(&text, SELF, 5, 4));
        assert_fault(&damaged, line, "c_couple below c_self");
    }

    // KNOWN MISS

    // The rules bound the shape of a table, not its level. Only a comparison with field solves finds this.
    #[test]
    fn miss_a_whole_table_or_block_scaled_30_percent_reads() {
        let text = committed("met1");
        let table = Table::parse(LABEL, &text).unwrap();
        for titles in [vec![SELF, COUPLE], vec![COUPLE]] {
            let mut damaged = text.clone();
            for title in titles {
                for row in 0..table.widths.len() {
                    for column in 0..table.spaces.len() {
                        damaged = set_node(&damaged, title, row, column, 1.3 * node(&damaged, title, row, column)).0;
                    }
                }
            }
            Table::parse(LABEL, &damaged).unwrap();
        }
    }

    // READER

    #[test]
    fn a_rendered_table_reads_back() {
        let table = sample_table();
        let text = table.render(&header());
        assert_eq!(Table::parse("test.csv", &text).unwrap(), table);
        assert!(text.contains("\nc_self,F/m\nwidth_um/space_um,0.14,0.4,1.12\n0.14,"));
    }

    // garbled copy read from file
    fn garbled(name: &str, change: impl Fn(&mut Vec<String>)) -> String {
        let mut lines: Vec<String> = sample_table().render(&header()).lines().map(String::from).collect();
        change(&mut lines);
        let folder = std::env::temp_dir().join(format!("udcap-table-{}", std::process::id()));
        let path = folder.join(name).join("sky130A/met1.csv");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, lines.join("\n") + "\n").unwrap();
        let error = read(&path).unwrap_err().0;
        assert!(error.starts_with(&path.display().to_string()), "{error}");
        error
    }

    fn line_of(needle: &str) -> usize {
        sample_table().render(&header()).lines().position(|line| line.starts_with(needle)).unwrap() + 1
    }

    #[test]
    fn a_garbled_table_fails_with_file_and_line() {
        let error = garbled("no_header", |lines| lines.retain(|line| !line.starts_with('#')));
        assert!(error.contains(".csv:1: no header"), "{error}");

        let row = line_of("0.2,");
        let error = garbled("non_numeric_width", |lines| lines[row - 1] = lines[row - 1].replacen("0.2,", "0.2x,", 1));
        assert!(error.contains(&format!(":{row}: finite number ('0.2x' is not a number)")), "{error}");

        let error = garbled("non_numeric_value", |lines| {
            let fields: Vec<String> = lines[row - 1].split(',').map(String::from).collect();
            lines[row - 1] = format!("{},{},abc,{}", fields[0], fields[1], fields[3]);
        });
        assert!(error.contains(&format!(":{row}: finite number ('abc' is not a number)")), "{error}");

        let axis = line_of("width_um/space_um");
        let error = garbled("spacing_order", |lines| lines[axis - 1] = "width_um/space_um,0.14,1.12,0.4".to_string());
        assert!(error.contains(&format!(":{axis}: spacing axis increasing (1.12 then 0.4)")), "{error}");

        let error = garbled("width_order", |lines| lines[row - 1] = lines[row - 1].replacen("0.2,", "0.35,", 1));
        assert!(error.contains(&format!(":{}: width axis increasing (0.35 then 0.3)", row + 1)), "{error}");

        let error = garbled("missing_column", |lines| {
            let fields: Vec<&str> = lines[row - 1].split(',').collect();
            lines[row - 1] = fields[..fields.len() - 1].join(",");
        });
        assert!(error.contains(&format!(":{row}: column count (2 values where the spacing axis has 3)")), "{error}");

        let couple = line_of("c_couple,F/m");
        let error = garbled("truncated", |lines| lines.truncate(couple + 2));
        assert!(error.contains(&format!(":{}:", couple + 3)) && error.contains("truncated"), "{error}");

        let error = garbled("truncated_block", |lines| lines.truncate(couple - 1));
        assert!(error.contains(&format!(":{couple}:")) && error.contains("truncated"), "{error}");

        let error = garbled("negative", |lines| lines[row - 1] = lines[row - 1].replacen(",", ",-", 1));
        assert!(error.contains(&format!(":{row}: c_self above zero (width 0.2 um, space 0.14 um: -")), "{error}");
        let _ = std::fs::remove_dir_all(std::env::temp_dir().join(format!("udcap-table-{}", std::process::id())));
    }

    #[test]
    fn a_missing_table_names_its_path() {
        let error = read(std::path::Path::new("tables/nokit/met1.csv")).unwrap_err();
        assert!(error.0.contains("tables/nokit/met1.csv"), "{error}");
    }
}
