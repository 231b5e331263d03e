use crate::error::{Error, Result};

// The interconnect delay of one net's driver-to-load pair in an SDF that OpenSTA's write_sdf
// writes: (TIMESCALE 1ns) and (INTERCONNECT FROM TO (r::r) (f::f)), each triple min::max. The min
// and max of a wire differ where the driver's min and max slews do.

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Interconnect {
    pub rise: f64, // s, the load pin rising
    pub fall: f64, // s
}

fn timescale(text: &str, source: &str) -> Result<f64> {
    let Some(start) = text.find("(TIMESCALE") else { crate::fail!("{source}: no TIMESCALE") };
    let rest = &text[start + "(TIMESCALE".len()..];
    let Some(end) = rest.find(')') else { crate::fail!("{source}: TIMESCALE is not closed") };
    let value = rest[..end].trim();
    let (number, unit) = value.split_at(value.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(value.len()));
    let number: f64 = number.trim().parse().map_err(|_| Error(format!("{source}: TIMESCALE {value} has no number")))?;
    let scale = match unit {
        "ns" => 1e-9,
        "ps" => 1e-12,
        "us" => 1e-6,
        _ => crate::fail!("{source}: TIMESCALE {value} has no unit of ns, ps or us"),
    };
    Ok(number * scale)
}

// (min::max) or (min:typ:max), the max, which the path report's max path uses
fn triple(word: &str, source: &str) -> Result<f64> {
    let inner = word.strip_prefix('(').and_then(|word| word.strip_suffix(')')).ok_or_else(|| Error(format!("{source}: not a delay triple: {word}")))?;
    let parts: Vec<&str> = inner.split(':').collect();
    if parts.len() != 3 {
        crate::fail!("{source}: not a delay triple: {word}");
    }
    let values = parts.iter().filter(|part| !part.is_empty()).map(|part| part.parse::<f64>()).collect::<std::result::Result<Vec<f64>, _>>();
    match values {
        Ok(values) if !values.is_empty() && values.iter().all(|value| value.is_finite()) => {
            Ok(values.iter().cloned().fold(f64::NEG_INFINITY, f64::max))
        }
        _ => crate::fail!("{source}: not a delay triple: {word}"),
    }
}

pub fn interconnect(text: &str, from: &str, to: &str, source: &str) -> Result<Interconnect> {
    let scale = timescale(text, source)?;
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"(INTERCONNECT") && words.get(1) == Some(&from) && words.get(2) == Some(&to) {
            found.push(words);
        }
    }
    let words = match &found[..] {
        [words] => words,
        [] => crate::fail!("{source}: no INTERCONNECT from {from} to {to}"),
        _ => crate::fail!("{source}: {} INTERCONNECT entries from {from} to {to}", found.len()),
    };
    // rise and fall, the last closing the entry
    let (rise, fall) = match &words[3..] {
        [rise, fall] => (*rise, fall.strip_suffix(')').unwrap_or("")),
        _ => crate::fail!("{source}: the INTERCONNECT from {from} to {to} is not one rise and one fall triple"),
    };
    Ok(Interconnect { rise: triple(rise, source)? * scale, fall: triple(fall, source)? * scale })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SDF: &str = include_str!("../../tests/cases/path/path.sdf");

    #[test]
    fn the_victim_net_reads_rise_and_fall_in_seconds() {
        let wire = interconnect(SDF, "vd/Y", "vr/A", "path.sdf").unwrap();
        assert!((wire.rise - 0.028237e-9).abs() < 1e-18, "{wire:?}");
        assert!((wire.fall - 0.027918e-9).abs() < 1e-18, "{wire:?}");
        let aggressor = interconnect(SDF, "ad/X", "ar/A", "path.sdf").unwrap();
        assert!(aggressor.rise > aggressor.fall);
    }

    #[test]
    fn the_larger_of_min_and_max_is_taken_in_either_order() {
        for (triple, max) in [("(0.01::0.03)", 0.03e-9), ("(0.03::0.01)", 0.03e-9), ("(0.01:0.02:0.03)", 0.03e-9)] {
            let text = SDF.replace("(INTERCONNECT vd/Y vr/A (0.028237::0.028237)", &format!("(INTERCONNECT vd/Y vr/A {triple}"));
            let wire = interconnect(&text, "vd/Y", "vr/A", "path.sdf").unwrap();
            assert!((wire.rise - max).abs() < 1e-20, "{triple}: {wire:?}");
        }
    }

    #[test]
    fn a_picosecond_timescale_scales() {
        let text = SDF.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)");
        let wire = interconnect(&text, "vd/Y", "vr/A", "path.sdf").unwrap();
        assert!((wire.rise - 0.028237e-12).abs() < 1e-21);
    }

    #[test]
    fn a_missing_or_garbled_entry_fails() {
        assert!(interconnect(SDF, "vd/Y", "vr/B", "path.sdf").unwrap_err().0.contains("no INTERCONNECT from vd/Y to vr/B"));
        let text = SDF.replace("(TIMESCALE 1ns)", "");
        assert!(interconnect(&text, "vd/Y", "vr/A", "path.sdf").unwrap_err().0.contains("no TIMESCALE"));
        let text = SDF.replace("(INTERCONNECT vd/Y vr/A (0.028237::0.028237)", "(INTERCONNECT vd/Y vr/A (0.02x237::0.028237)");
        assert!(interconnect(&text, "vd/Y", "vr/A", "path.sdf").unwrap_err().0.contains("not a delay triple"));
        let text = SDF.replace(" (0.027918::0.027918))", ")");
        assert!(interconnect(&text, "vd/Y", "vr/A", "path.sdf").unwrap_err().0.contains("not one rise and one fall"));
        let twice = SDF.replace("    (INTERCONNECT vr/Y vout", "    (INTERCONNECT vd/Y vr/A (0.1::0.1) (0.1::0.1))\n    (INTERCONNECT vr/Y vout");
        assert!(interconnect(&twice, "vd/Y", "vr/A", "path.sdf").unwrap_err().0.contains("2 INTERCONNECT"));
    }
}
