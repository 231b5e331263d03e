use crate::error::{Error, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while};
use nom::character::complete::{char, multispace0, multispace1, one_of, satisfy};
use nom::combinator::{all_consuming, map, peek, recognize};
use nom::multi::{many0, separated_list1};
use nom::sequence::{delimited, pair, preceded, terminated};
use nom::{IResult, Parser};
use std::collections::{BTreeMap, BTreeSet};

/// A Liberty pin function. Precedence follows Liberty: inversion, then `^`, then AND, then OR.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    Xor(Vec<Expr>),
    And(Vec<Expr>),
    Or(Vec<Expr>),
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        match all_consuming(delimited(multispace0, or_term, multispace0)).parse(text) {
            Ok((_, expr)) => Ok(expr),
            Err(_) => Err(Error(format!("`{text}` is not a Liberty boolean function"))),
        }
    }

    pub fn pins(&self) -> BTreeSet<String> {
        let mut found = BTreeSet::new();
        self.collect(&mut found);
        found
    }

    fn collect(&self, found: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => {
                found.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(found),
            Expr::Xor(terms) | Expr::And(terms) | Expr::Or(terms) => terms.iter().for_each(|term| term.collect(found)),
        }
    }

    /// Every pin of the expression must have a level in `levels`.
    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => match levels.get(name) {
                Some(level) => *level,
                None => crate::fail!("pin {name} has no level"),
            },
            Expr::Not(inner) => !inner.eval(levels)?,
            Expr::Xor(terms) => {
                let mut value = false;
                for term in terms {
                    value ^= term.eval(levels)?;
                }
                value
            }
            Expr::And(terms) => {
                let mut value = true;
                for term in terms {
                    value &= term.eval(levels)?;
                }
                value
            }
            Expr::Or(terms) => {
                let mut value = false;
                for term in terms {
                    value |= term.eval(levels)?;
                }
                value
            }
        })
    }

    /// Liberty text, with parentheses around every compound operand.
    pub fn liberty(&self) -> String {
        self.render(&["!", "^", "&", "|"], |name| name.to_string(), |name| format!("!{name}"))
    }

    /// SDF condition text as Verilog writes it, e.g. `A1 == 1'b1 && B1 == 1'b0`.
    pub fn sdf(&self) -> String {
        self.render(&["!", " ^ ", " && ", " || "], |name| format!("{name} == 1'b1"), |name| format!("{name} == 1'b0"))
    }

    fn render(&self, operators: &[&str; 4], high: impl Fn(&str) -> String + Copy, low: impl Fn(&str) -> String + Copy) -> String {
        let operand = |expr: &Expr| match expr {
            Expr::Xor(_) | Expr::And(_) | Expr::Or(_) => format!("({})", expr.render(operators, high, low)),
            _ => expr.render(operators, high, low),
        };
        let joined = |terms: &[Expr], operator: &str| terms.iter().map(operand).collect::<Vec<_>>().join(operator);
        match self {
            Expr::Constant(value) => if *value { "1" } else { "0" }.to_string(),
            Expr::Pin(name) => high(name),
            Expr::Not(inner) => match inner.as_ref() {
                Expr::Pin(name) => low(name),
                other => format!("{}{}", operators[0], operand(other)),
            },
            Expr::Xor(terms) => joined(terms, operators[1]),
            Expr::And(terms) => joined(terms, operators[2]),
            Expr::Or(terms) => joined(terms, operators[3]),
        }
    }
}

// GRAMMAR

fn pin_name(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']'),
    ))
    .parse(input)
}

fn primary(input: &str) -> IResult<&str, Expr> {
    alt((
        delimited(terminated(char('('), multispace0), or_term, preceded(multispace0, char(')'))),
        map(pin_name, |name: &str| Expr::Pin(name.to_string())),
        map(one_of("01"), |digit| Expr::Constant(digit == '1')),
    ))
    .parse(input)
}

// `!A` and Liberty's postfix `A'`
fn inversion(input: &str) -> IResult<&str, Expr> {
    let (rest, (prefixes, inner, postfixes)) =
        (many0(terminated(char('!'), multispace0)), primary, many0(preceded(multispace0, char('\'')))).parse(input)?;
    let mut expr = inner;
    for _ in 0..prefixes.len() + postfixes.len() {
        expr = Expr::Not(Box::new(expr));
    }
    Ok((rest, expr))
}

fn xor_term(input: &str) -> IResult<&str, Expr> {
    map(separated_list1(delimited(multispace0, char('^'), multispace0), inversion), |terms| flat(terms, Expr::Xor)).parse(input)
}

// `&`, `*` or bare juxtaposition
fn and_term(input: &str) -> IResult<&str, Expr> {
    let starts_operand = peek(alt((tag("!"), tag("("), pin_name, recognize(one_of("01")))));
    let operator =
        alt((map(delimited(multispace0, one_of("&*"), multispace0), |_| ()), map(terminated(multispace1, starts_operand), |_| ())));
    map(separated_list1(operator, xor_term), |terms| flat(terms, Expr::And)).parse(input)
}

fn or_term(input: &str) -> IResult<&str, Expr> {
    map(separated_list1(delimited(multispace0, one_of("|+"), multispace0), and_term), |terms| flat(terms, Expr::Or)).parse(input)
}

fn flat(mut terms: Vec<Expr>, join: fn(Vec<Expr>) -> Expr) -> Expr {
    if terms.len() == 1 { terms.remove(0) } else { join(terms) }
}

// INPUT VECTORS

/// Every assignment of `pins`, the first pin the most significant.
pub fn vectors(pins: &[String]) -> Vec<BTreeMap<String, bool>> {
    let count = pins.len();
    (0..1usize << count)
        .map(|code| pins.iter().enumerate().map(|(place, pin)| (pin.clone(), code >> (count - 1 - place) & 1 == 1)).collect())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    fn truth(text: &str, pins: &[&str]) -> Vec<bool> {
        let expr = Expr::parse(text).unwrap();
        let pins: Vec<String> = pins.iter().map(|pin| pin.to_string()).collect();
        vectors(&pins).iter().map(|vector| expr.eval(vector).unwrap()).collect()
    }

    #[test]
    fn kit_forms_parse() {
        assert_eq!(truth("(!A1&!B1) | (!A2&!B1)", &["A1", "A2", "B1"]), truth("!((A1&A2)|B1)", &["A1", "A2", "B1"]));
        assert_eq!(truth("(!A) | (!B)", &["A", "B"]), vec![true, true, true, false]);
        assert_eq!(truth("(A&!B) | (!A&B)", &["A", "B"]), truth("A^B", &["A", "B"]));
        assert_eq!(truth("(CLK*M0)", &["CLK", "M0"]), truth("CLK&M0", &["CLK", "M0"]));
        assert_eq!(truth("A B + C", &["A", "B", "C"]), truth("(A&B)|C", &["A", "B", "C"]));
        assert_eq!(truth("A' B", &["A", "B"]), truth("!A&B", &["A", "B"]));
        assert_eq!(truth("!VPWR + VGND", &["VPWR", "VGND"]), vec![true, true, false, true]);
    }

    #[test]
    fn precedence_is_liberty_own() {
        // XOR binds tighter than AND, AND tighter than OR
        assert_eq!(truth("A&B^C", &["A", "B", "C"]), truth("A&(B^C)", &["A", "B", "C"]));
        assert_eq!(truth("A|B&C", &["A", "B", "C"]), truth("A|(B&C)", &["A", "B", "C"]));
        assert_eq!(truth("!A&B", &["A", "B"]), vec![false, true, false, false]);
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "A&", "(A|B", "A|B)", "A&&B", "1A", "A # B", "!"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn a_pin_without_level_fails() {
        let expr = Expr::parse("A&B").unwrap();
        assert!(expr.eval(&levels(&[("A", true)])).is_err());
        assert_eq!(expr.eval(&levels(&[("A", true), ("B", true)])), Ok(true));
    }

    #[test]
    fn printed_forms_read_back() {
        let expr = Expr::parse("!((A1&A2) | B1)").unwrap();
        assert_eq!(expr.liberty(), "!((A1&A2)|B1)");
        assert_eq!(Expr::parse(&expr.liberty()).unwrap(), expr);
        assert_eq!(Expr::parse("A1&!A2").unwrap().sdf(), "A1 == 1'b1 && A2 == 1'b0");
    }

    #[test]
    fn vectors_count_up() {
        let pins = vec!["A".to_string(), "B".to_string()];
        let order: Vec<(bool, bool)> = vectors(&pins).iter().map(|v| (v["A"], v["B"])).collect();
        assert_eq!(order, vec![(false, false), (false, true), (true, false), (true, true)]);
    }
}
