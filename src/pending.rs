use crate::error::Result;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// signoff's checks that judge accuracy; a key NAME:CHECK[:ITEM] on one of them may never be pending.
pub const ACCURACY_CHECKS: &[&str] = &["spec", "reference", "arcs", "goals"];

pub fn parse(text: &str, source: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let mut parts = trimmed.splitn(2, char::is_whitespace);
        let key = parts.next().unwrap_or_default().to_string();
        let reason = parts.next().unwrap_or_default().trim().to_string();
        if key.split(':').count() < 2 || key.split(':').any(str::is_empty) {
            crate::fail!("{source}:{}: '{key}' is not a key NAME:CHECK or NAME:CHECK:ITEM", index + 1);
        }
        if reason.is_empty() {
            crate::fail!("{source}:{}: {key} has no reason", index + 1);
        }
        rows.push(Row { line: index + 1, key, reason });
    }
    Ok(rows)
}

/// Rows that hold an accuracy gate of a built part: signoff's accuracy checks by their key.
pub fn gates(rows: &[Row]) -> Vec<&Row> {
    rows.iter()
        .filter(|row| row.key.split(':').nth(1).is_some_and(|check| ACCURACY_CHECKS.contains(&check)))
        .collect()
}

pub fn run(file: &Path) -> Result<()> {
    let text = crate::files::read(file)?;
    let rows = parse(&text, &file.display().to_string())?;
    println!("{} pending rows in {}:", rows.len(), file.display());
    for row in &rows {
        println!("  {:34} {}", row.key, row.reason);
    }
    let listed = gates(&rows);
    if !listed.is_empty() {
        for row in &listed {
            eprintln!("{}:{}: {} is an accuracy gate; it must pass, never stand on the pending list", file.display(), row.line, row.key);
        }
        crate::fail!("{} accuracy gate(s) on the pending list", listed.len());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn project_rows_pass_and_gate_rows_are_caught() {
        let rows = parse("# note\nudcap:fit:sky130A  not built yet\n\nsky130A:spec:gate_peak_ratio_low  missed\n", "p").unwrap();
        assert_eq!(rows.len(), 2);
        let caught = gates(&rows);
        assert_eq!(caught.len(), 1);
        assert_eq!(caught[0].line, 4);
        assert!(gates(&parse("sky130A:reference  kit median\n", "p").unwrap()).len() == 1);
        assert!(gates(&parse("sky130A:faults:x  not built\n", "p").unwrap()).is_empty());
    }

    #[test]
    fn garbled_rows_fail_with_line() {
        let error = parse("udcap:fit  fine\nnokey\n", "pending").unwrap_err();
        assert!(error.0.contains("pending:2"), "{error}");
        assert!(parse("udcap:fit:\n", "p").is_err());
        assert!(parse("udcap::x  reason\n", "p").is_err());
        assert!(parse("udcap:fit:sky130A\n", "p").is_err());
    }

    #[test]
    fn missing_file_fails() {
        assert!(run(Path::new("tests/cases/no-such-pending")).is_err());
    }
}
