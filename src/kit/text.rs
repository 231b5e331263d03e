use crate::error::Error;
use nom::bytes::complete::take_while1;
use nom::combinator::map_res;
use nom::number::complete::recognize_float;
use nom::{IResult, Parser};
use std::fmt::Display;

/// A number read from a file with the line it stands on.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub value: f64,
    pub line: usize,
}

pub fn located(file: &str, line: usize, message: impl Display) -> Error {
    Error(format!("{file}:{line}: {message}"))
}

pub fn strip_comment(line: &str) -> &str {
    match line.find('#') {
        Some(at) => &line[..at],
        None => line,
    }
}

/// A finite decimal number; nan and inf are refused.
pub fn number(input: &str) -> IResult<&str, f64> {
    map_res(recognize_float, |text: &str| match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(()),
    })
    .parse(input)
}

/// A layer or type name: letters, digits, '_' and '*'.
pub fn name(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '*').parse(input)
}

#[cfg(test)]
mod tests {
    use super::*;
    use nom::combinator::all_consuming;

    #[test]
    fn number_refuses_words_and_garble() {
        assert_eq!(all_consuming(number).parse("0.2062").map(|(_, v)| v), Ok(0.2062));
        assert_eq!(
            all_consuming(number).parse("36.9866E-6").map(|(_, v)| v),
            Ok(36.9866e-6)
        );
        assert!(all_consuming(number).parse("inf").is_err());
        assert!(all_consuming(number).parse("nan").is_err());
        assert!(all_consuming(number).parse("1.37x61").is_err());
        assert!(all_consuming(number).parse("").is_err());
    }

    #[test]
    fn comment_is_cut() {
        assert_eq!(strip_comment("WIDTH 0.17 ;  # LI 1"), "WIDTH 0.17 ;  ");
        assert_eq!(strip_comment("# all"), "");
    }
}
