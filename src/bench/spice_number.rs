use crate::error::{Error, Result};
use nom::branch::alt;
use nom::bytes::complete::tag_no_case;
use nom::combinator::{all_consuming, opt, value};
use nom::number::complete::double;
use nom::{IResult, Parser};

fn scale(input: &str) -> IResult<&str, f64> {
    alt((
        value(1e6, tag_no_case("meg")),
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

/// A SPICE number with an optional scale suffix and nothing after it: "500u", "1.5e-4", "2MEG".
pub fn parse(text: &str) -> Result<f64> {
    let trimmed = text.trim();
    let parsed = all_consuming((double, opt(scale))).parse(trimmed);
    match parsed {
        Ok((_, (number, factor))) if number.is_finite() => Ok(number * factor.unwrap_or(1.0)),
        _ => Err(Error(format!("'{text}' is not a SPICE number (digits with an optional suffix f p n u m k meg g t)"))),
    }
}

pub const LENGTH_MIN_M: f64 = 1e-6;
pub const LENGTH_MAX_M: f64 = 10e-3;

/// A wire length in metres, within 1 um to 10 mm.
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

    #[test]
    fn suffixes_scale() {
        assert_eq!(parse("500u").unwrap(), 500e-6);
        assert_eq!(parse("2MEG").unwrap(), 2e6);
        assert_eq!(parse("1.5m").unwrap(), 1.5e-3);
        assert_eq!(parse("3e-12").unwrap(), 3e-12);
        assert!((parse("10f").unwrap() / 1e-14 - 1.0).abs() < 1e-12);
    }

    #[test]
    fn garbled_numbers_fail() {
        for text in ["", "u500", "500uu", "500um", "five", "1e400"] {
            assert!(parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn length_is_metres_not_micrometres() {
        assert!((length("500u").unwrap() - 5e-4).abs() < 1e-18);
        // 500 read as um would be 0.5 nm; as metres it is past the range
        assert!(length("500").is_err());
    }

    #[test]
    fn length_range_edges() {
        assert!(length("1u").is_ok());
        assert!(length("0.99u").is_err());
        assert!(length("10m").is_ok());
        assert!(length("10.01m").is_err());
    }
}
