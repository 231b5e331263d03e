use super::text::{Found, located, number};
use crate::error::{Error, Result};
use nom::branch::alt;
use nom::bytes::complete::tag;
use nom::character::complete::{char, space0};
use nom::combinator::{all_consuming, map, opt};
use nom::{IResult, Parser};

/// The library-level units of a Liberty file, which OpenROAD also applies to set_layer_rc.
#[derive(Debug, Clone, PartialEq)]
pub struct LibertyUnits {
    pub file: String,
    /// Ohms in one resistance unit.
    pub resistance_ohm: Found,
    pub resistance_name: String,
    /// Farads in one capacitance unit.
    pub capacitance_farad: Found,
    pub capacitance_name: String,
}

fn resistance_unit(input: &str) -> IResult<&str, f64> {
    let scale = alt((
        map(tag("Mohm"), |_| 1e6),
        map(tag("kohm"), |_| 1e3),
        map(tag("ohm"), |_| 1.0),
    ));
    let (rest, (_, _, _, _, _, count, scale, _, _, _)) = all_consuming((
        tag("pulling_resistance_unit"),
        space0,
        char(':'),
        space0,
        char('"'),
        number,
        scale,
        char('"'),
        space0,
        opt(char(';')),
    ))
    .parse(input)?;
    Ok((rest, count * scale))
}

fn capacitance_unit(input: &str) -> IResult<&str, f64> {
    let scale = alt((map(tag("pf"), |_| 1e-12), map(tag("ff"), |_| 1e-15)));
    let (rest, (_, _, _, _, count, _, _, _, _, scale, _, _, _, _, _)) = all_consuming((
        tag("capacitive_load_unit"),
        space0,
        char('('),
        space0,
        number,
        space0,
        char(','),
        space0,
        opt(char('"')),
        scale,
        opt(char('"')),
        space0,
        char(')'),
        space0,
        opt(char(';')),
    ))
    .parse(input)?;
    Ok((rest, count * scale))
}

/// Reads the header up to the first cell.
pub fn parse(file: &str, text: &str) -> Result<LibertyUnits> {
    let mut resistance = None;
    let mut capacitance = None;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.trim();
        if content.starts_with("cell") {
            break;
        }
        let garbled = |expected: &str| located(file, line, format!("does not parse as `{expected}`: `{content}`"));
        if content.starts_with("pulling_resistance_unit") {
            let (_, ohm) = resistance_unit(content).map_err(|_| garbled("pulling_resistance_unit : \"1kohm\" ;"))?;
            let name = content.split('"').nth(1).unwrap_or("").to_string();
            resistance = Some((Found { value: ohm, line }, name));
        } else if content.starts_with("capacitive_load_unit") {
            let (_, farad) = capacitance_unit(content).map_err(|_| garbled("capacitive_load_unit(1, \"pf\") ;"))?;
            let name = content.split(',').nth(1).unwrap_or("").trim().trim_end_matches(';').trim().trim_end_matches(')').trim().trim_matches('"').to_string();
            capacitance = Some((Found { value: farad, line }, name));
        }
    }
    let missing = |what: &str| Error(format!("{file}: no {what} line before the first cell"));
    let (resistance_ohm, resistance_name) = resistance.ok_or_else(|| missing("pulling_resistance_unit"))?;
    let (capacitance_farad, capacitance_name) = capacitance.ok_or_else(|| missing("capacitive_load_unit"))?;
    Ok(LibertyUnits {
        file: file.to_string(),
        resistance_ohm,
        resistance_name,
        capacitance_farad,
        capacitance_name,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_an_unquoted_unit_as_liberty_allows() {
        let text = "library (demo) {\n  capacitive_load_unit (1,pf);\n  pulling_resistance_unit : \"1kohm\";\n  cell (x) {\n";
        let units = parse("demo.lib", text).unwrap();
        assert_eq!((units.capacitance_farad.value, units.capacitance_name.as_str()), (1e-12, "pf"));
    }

    #[test]
    fn reads_units_and_refuses_garble() {
        let text = "library (demo) {\n    pulling_resistance_unit : \"1kohm\";\n    capacitive_load_unit(1.0000000000, \"pf\");\n  cell (x) {\n";
        let units = parse("demo.lib", text).unwrap();
        assert_eq!(units.resistance_ohm, Found { value: 1000.0, line: 2 });
        assert_eq!(units.capacitance_farad, Found { value: 1e-12, line: 3 });
        assert_eq!(
            (units.resistance_name.as_str(), units.capacitance_name.as_str()),
            ("1kohm", "pf")
        );

        let garbled = parse("demo.lib", &text.replace("1kohm", "1kilohm")).unwrap_err().0;
        assert!(garbled.starts_with("demo.lib:2: does not parse"), "{garbled}");
        let late = text.replace(
            "    capacitive_load_unit(1.0000000000, \"pf\");\n  cell (x) {\n",
            "  cell (x) {\n capacitive_load_unit(1, \"pf\");\n",
        );
        assert_eq!(
            parse("demo.lib", &late).unwrap_err().0,
            "demo.lib: no capacitive_load_unit line before the first cell"
        );
    }
}
