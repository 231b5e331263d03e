use crate::error::{Error, Result};
use nom::branch::alt;
use nom::bytes::complete::tag_no_case;
use nom::character::complete::alpha0;
use nom::combinator::{opt, value};
use nom::number::complete::recognize_float;
use nom::{IResult, Parser};

// meg and mil before m
fn scale(input: &str) -> IResult<&str, f64> {
    alt((
        value(1e6, tag_no_case("meg")),
        value(25.4e-6, tag_no_case("mil")),
        value(1e-18, tag_no_case("a")), // missing from the ngspice manual, but ngspice-45 reads 1a as 1e-18
        value(1e-15, tag_no_case("f")),
        value(1e-12, tag_no_case("p")),
        value(1e-9, tag_no_case("n")),
        value(1e-6, tag_no_case("u")),
        value(1e-3, tag_no_case("m")),
        value(1e3, tag_no_case("k")),
        value(1e9, tag_no_case("g")),
        value(1e12, tag_no_case("t")),
    ))
    .parse(input)
}

// SPICE number, trailing letters ignored
// Reject "5e", which ngspice reads as 5, to catch a cut-off exponent.
pub fn parse(text: &str) -> Result<f64> {
    let trimmed = text.trim();
    let fault = |why: String| {
        Error(format!(
            "'{text}' is not a SPICE number: {why} (a number, an optional scale factor a f p n u m k meg g t mil, then letters that are ignored)"
        ))
    };
    let (rest, digits) = match recognize_float::<&str, nom::error::Error<&str>>(trimmed) {
        Ok(parsed) => parsed,
        Err(nom::Err::Failure(_)) => return Err(fault("its exponent has no digits".into())),
        Err(_) if trimmed.is_empty() => return Err(fault("it is empty".into())),
        Err(_) => return Err(fault("it does not begin with a number".into())),
    };
    let number: f64 = digits.parse().map_err(|_| fault(format!("'{digits}' does not read as a number")))?;
    let (rest, factor) = opt(scale).parse(rest).map_err(|_| fault("no scale factor reads".into()))?;
    let (rest, _) = alpha0::<&str, nom::error::Error<&str>>(rest).map_err(|_| fault("no letters read".into()))?;
    if !rest.is_empty() {
        return Err(fault(format!("'{rest}' follows the number")));
    }
    let scaled = number * factor.unwrap_or(1.0);
    if !scaled.is_finite() {
        return Err(fault("it is past the range of a number".into()));
    }
    Ok(scaled)
}

pub const LENGTH_MIN_M: f64 = 1e-6;
pub const LENGTH_MAX_M: f64 = 10e-3;

// wire length in metres
pub fn length(text: &str) -> Result<f64> {
    let metres = parse(text)?;
    if !(LENGTH_MIN_M..=LENGTH_MAX_M).contains(&metres) {
        crate::fail!(
            "--len {text} is {} um; a wire length is a SPICE number in metres from 1u (1 um) to 10m (10 mm)",
            metres * 1e6
        );
    }
    Ok(metres)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64) -> bool {
        (value / expected - 1.0).abs() < 1e-12
    }

    #[test]
    fn suffixes_scale() {
        assert_eq!(parse("500u").unwrap(), 500e-6);
        assert_eq!(parse("2MEG").unwrap(), 2e6);
        assert_eq!(parse("1.5m").unwrap(), 1.5e-3);
        assert_eq!(parse("3e-12").unwrap(), 3e-12);
        assert!(close(parse("10f").unwrap(), 1e-14));
        assert!(close(parse("2mil").unwrap(), 50.8e-6));
        assert!(close(parse("3A").unwrap(), 3e-18));
        assert!(close(parse("1G").unwrap(), 1e9));
        assert!(close(parse("1t").unwrap(), 1e12));
        assert!(close(parse(".5u").unwrap(), 0.5e-6));
    }

    // Each matches what ngspice-45 gives for a resistor value (show r : resistance).
    #[test]
    fn letters_after_the_number_are_ignored() {
        assert_eq!(parse("500um").unwrap(), 500e-6);
        assert_eq!(parse("1mm").unwrap(), 1e-3);
        assert_eq!(parse("0.5mm").unwrap(), 0.5e-3);
        assert_eq!(parse("500uu").unwrap(), 500e-6);
        assert_eq!(parse("1Umeter").unwrap(), 1e-6);
        assert_eq!(parse("1megm").unwrap(), 1e6);
        assert!(close(parse("1milx").unwrap(), 25.4e-6));
        assert_eq!(parse("10Volts").unwrap(), 10.0);
        assert_eq!(parse("1Meter").unwrap(), 1e-3);
    }

    #[test]
    fn garbled_numbers_fail() {
        for text in ["", "  ", "u500", "five", "1e400", "5e", "5e-", "5eu", "500 um", "1.5.3", "500u2", "inf", "nan", "-", ".", "e5"] {
            assert!(parse(text).is_err(), "{text}");
        }
        assert!(parse("5e").unwrap_err().0.contains("its exponent has no digits"));
        assert!(parse("500 um").unwrap_err().0.contains("' um' follows the number"));
        assert!(parse("").unwrap_err().0.contains("it is empty"));
        assert!(parse("u500").unwrap_err().0.contains("does not begin with a number"));
        assert!(parse("1e400").unwrap_err().0.contains("past the range"));
    }

    #[test]
    fn length_is_metres_not_micrometres() {
        assert!((length("500u").unwrap() - 5e-4).abs() < 1e-18);
        // 500 m, past the range
        assert!(length("500").is_err());
    }

    #[test]
    fn length_reads_as_ngspice_does() {
        for text in ["500um", "500u", "5e-4", "0.5mm", "500UM", " 500u "] {
            assert!(close(length(text).unwrap(), 500e-6), "{text}");
        }
        let error = length("1meg").unwrap_err().0;
        assert_eq!(error, "--len 1meg is 1000000000000 um; a wire length is a SPICE number in metres from 1u (1 um) to 10m (10 mm)");
        for text in ["500 um", "u500", "", "5e"] {
            assert!(length(text).unwrap_err().0.contains("is not a SPICE number"), "{text}");
        }
    }

    #[test]
    fn length_range_edges() {
        assert!(length("1u").is_ok());
        assert!(length("0.99u").is_err());
        assert!(length("10m").is_ok());
        assert!(length("10.01m").is_err());
        assert!(length("1um").is_ok());
        assert!(length("10mm").is_ok());
        assert!(length("10.01mm").is_err());
    }
}
