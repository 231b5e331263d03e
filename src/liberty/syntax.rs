use crate::error::Result;
use crate::kit::text::located;
use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1, satisfy};
use nom::combinator::{eof, map, opt, recognize, value};
use nom::multi::{many0, separated_list0};
use nom::sequence::{delimited, pair, preceded, terminated};
use nom::{IResult, Parser};

/// `name : value ;` (simple) or `name (value, ...) ;` (complex). Quotes are removed from values.
#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<String>,
    pub complex: bool,
    pub line: usize,
}

/// `kind (names) { ... }`
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name == name)
    }

    pub fn name(&self) -> &str {
        self.names.first().map(String::as_str).unwrap_or("")
    }
}

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

// LEXICAL

/// Blanks, comments and backslash line continuations.
fn blank(input: &str) -> IResult<&str, ()> {
    value(
        (),
        many0(alt((
            multispace1,
            recognize((tag("/*"), take_until("*/"), tag("*/"))),
            recognize((tag("//"), take_while(|c| c != '\n'))),
            recognize(pair(char('\\'), take_while1(|c: char| c == '\n' || c == '\r' || c == ' ' || c == '\t'))),
        ))),
    )
    .parse(input)
}

fn identifier(input: &str) -> IResult<&str, &str> {
    recognize(pair(satisfy(|c| c.is_ascii_alphabetic() || c == '_'), take_while(|c: char| c.is_ascii_alphanumeric() || c == '_')))
        .parse(input)
}

// a string may run over lines with a backslash before the break
fn quoted(input: &str) -> IResult<&str, String> {
    map(delimited(char('"'), take_while(|c| c != '"'), char('"')), |text: &str| text.replace("\\\r\n", "").replace("\\\n", "")).parse(input)
}

fn bare(input: &str) -> IResult<&str, String> {
    map(take_while1(|c: char| !c.is_whitespace() && !";{}(),\":\\".contains(c)), str::to_string).parse(input)
}

fn argument(input: &str) -> IResult<&str, String> {
    alt((quoted, map(recognize(pair(bare, many0(pair(take_while1(|c| c == ' '), bare)))), str::to_string))).parse(input)
}

// STATEMENTS

fn statement(input: &str) -> IResult<&str, Statement> {
    let tail = input.len();
    let (rest, name) = terminated(identifier, blank).parse(input)?;

    // past its name a statement must parse, so an error deep inside a group is reported where it is
    body(rest, name.to_string(), tail).map_err(|error| match error {
        nom::Err::Error(inner) => nom::Err::Failure(inner),
        other => other,
    })
}

fn body(rest: &str, name: String, tail: usize) -> IResult<&str, Statement> {
    if let Ok((rest, value)) = delimited(terminated(char(':'), blank), alt((quoted, bare)), blank).parse(rest) {
        let (rest, _) = opt(char(';')).parse(rest)?;
        return Ok((rest, Statement::Attribute(Attribute { name, values: vec![value], complex: false, line: tail })));
    }

    let (rest, values) =
        delimited(terminated(char('('), blank), separated_list0(delimited(blank, char(','), blank), argument), preceded(blank, char(')')))
            .parse(rest)?;
    let (rest, _) = blank(rest)?;
    if let Ok((rest, _)) = char::<&str, nom::error::Error<&str>>('{').parse(rest) {
        let (rest, statements) = many0(preceded(blank, statement)).parse(rest)?;
        let (rest, _) = preceded(blank, char('}')).parse(rest)?;
        let mut group = Group { kind: name, names: values, line: tail, attributes: Vec::new(), groups: Vec::new() };
        for statement in statements {
            match statement {
                Statement::Attribute(attribute) => group.attributes.push(attribute),
                Statement::Group(inner) => group.groups.push(inner),
            }
        }
        return Ok((rest, Statement::Group(group)));
    }
    let (rest, _) = opt(char(';')).parse(rest)?;
    Ok((rest, Statement::Attribute(Attribute { name, values, complex: true, line: tail })))
}

// LINES

/// Turns the remaining-input lengths stored while parsing into line numbers.
struct Lines {
    breaks: Vec<usize>,
    length: usize,
    first: usize,
}

impl Lines {
    fn new(text: &str, first: usize) -> Lines {
        let breaks = text.bytes().enumerate().filter(|(_, byte)| *byte == b'\n').map(|(at, _)| at).collect();
        Lines { breaks, length: text.len(), first }
    }

    fn line(&self, tail: usize) -> usize {
        let offset = self.length - tail;
        self.first + self.breaks.partition_point(|at| *at < offset)
    }

    fn number(&self, group: &mut Group) {
        group.line = self.line(group.line);
        for attribute in &mut group.attributes {
            attribute.line = self.line(attribute.line);
        }
        for inner in &mut group.groups {
            self.number(inner);
        }
    }
}

fn failure(file: &str, text: &str, lines: &Lines, error: nom::Err<nom::error::Error<&str>>) -> crate::error::Error {
    let tail = match &error {
        nom::Err::Error(inner) | nom::Err::Failure(inner) => inner.input.len(),
        nom::Err::Incomplete(_) => 0,
    };
    let at = text.len() - tail;
    let excerpt: String = text[at..].chars().take(60).take_while(|c| *c != '\n').collect();
    located(file, lines.line(tail), format!("does not parse as Liberty: `{excerpt}`"))
}

// ENTRY POINTS

/// One whole file holding one group.
pub fn parse(file: &str, text: &str) -> Result<Group> {
    let lines = Lines::new(text, 1);
    let (_, found) = delimited(blank, statement, (blank, eof)).parse(text).map_err(|error| failure(file, text, &lines, error))?;
    match found {
        Statement::Group(mut group) => {
            lines.number(&mut group);
            Ok(group)
        }
        Statement::Attribute(attribute) => Err(located(file, 1, format!("begins with the attribute {}, not a group", attribute.name))),
    }
}

/// One group that starts at byte `at` of `text`, which stands on line `line`.
pub fn parse_group_at(file: &str, text: &str, at: usize, line: usize) -> Result<Group> {
    let slice = &text[at..];
    let lines = Lines::new(slice, line);
    let (_, found) = statement(slice).map_err(|error| failure(file, slice, &lines, error))?;
    match found {
        Statement::Group(mut group) => {
            lines.number(&mut group);
            Ok(group)
        }
        Statement::Attribute(attribute) => Err(located(file, line, format!("{} is an attribute, not a group", attribute.name))),
    }
}

/// The library group's own statements before its first cell, with no cells.
pub fn parse_header(file: &str, text: &str) -> Result<Group> {
    let lines = Lines::new(text, 1);
    let garbled = |error| failure(file, text, &lines, error);
    let tail = text.len();
    let (mut rest, (_, kind, _, names, _, _)) = (
        blank,
        identifier,
        blank,
        delimited(char('('), separated_list0(delimited(blank, char(','), blank), argument), char(')')),
        blank,
        char('{'),
    )
        .parse(text)
        .map_err(garbled)?;
    let mut group = Group { kind: kind.to_string(), names, line: tail, attributes: Vec::new(), groups: Vec::new() };
    loop {
        let (next, _) = blank(rest).map_err(garbled)?;
        let starts_cell = terminated(identifier, blank).parse(next).is_ok_and(|(after, name)| name == "cell" && after.starts_with('('));
        if starts_cell || next.is_empty() || next.starts_with('}') {
            break;
        }
        let (after, found) = statement(next).map_err(garbled)?;
        match found {
            Statement::Attribute(attribute) => group.attributes.push(attribute),
            Statement::Group(inner) => group.groups.push(inner),
        }
        rest = after;
    }
    lines.number(&mut group);
    Ok(group)
}

/// Byte offset and line of `cell (NAME)` in a library, found by text search.
pub fn find_cell(text: &str, cell: &str) -> Option<(usize, usize)> {
    for (at, _) in text.match_indices(cell) {
        let before = text[..at].trim_end_matches('"').trim_end();
        let Some(before) = before.strip_suffix('(') else { continue };
        let before = before.trim_end();
        let Some(start) = before.strip_suffix("cell") else { continue };
        if !start.is_empty() && !start.ends_with(char::is_whitespace) {
            continue;
        }
        let after = text[at + cell.len()..].trim_start_matches('"').trim_start();
        if !after.starts_with(')') {
            continue;
        }
        let offset = start.len();
        let line = text[..offset].bytes().filter(|byte| *byte == b'\n').count() + 1;
        return Some((offset, line));
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "/* a header */\nlibrary (\"demo\") {\n  time_unit : \"1ns\" ;\n  capacitive_load_unit (1, \"pf\");\n  define(def_sim_opt,library,string);\n  delay_model : table_lookup\n  cell (\"inv\") {\n    area : 3.75;\n    pin (A) { direction : input; }\n    values (\"1, 2\", \\\n      \"3, 4\");\n  }\n}\n";

    #[test]
    fn groups_and_attributes_with_lines() {
        let library = parse("demo.lib", SAMPLE).unwrap();
        assert_eq!((library.kind.as_str(), library.name(), library.line), ("library", "demo", 2));
        let unit = library.attribute("capacitive_load_unit").unwrap();
        assert_eq!((unit.values.clone(), unit.complex, unit.line), (vec!["1".to_string(), "pf".to_string()], true, 4));
        assert_eq!(library.attribute("delay_model").unwrap().values, vec!["table_lookup"]);
        let cell = library.groups("cell").next().unwrap();
        assert_eq!((cell.name(), cell.line), ("inv", 7));
        let values = cell.attribute("values").unwrap();
        assert_eq!((values.values.clone(), values.line), (vec!["1, 2".to_string(), "3, 4".to_string()], 10));
        assert_eq!(cell.groups("pin").next().unwrap().attribute("direction").unwrap().values, vec!["input"]);
    }

    #[test]
    fn garble_fails_with_its_line() {
        let broken = SAMPLE.replace("area : 3.75;", "area : 3.75;\n    pin (A { }");
        let error = parse("demo.lib", &broken).unwrap_err();
        assert!(error.0.starts_with("demo.lib:9:"), "{error}");
        let unclosed = SAMPLE.trim_end().trim_end_matches('}');
        assert!(parse("demo.lib", unclosed).is_err());
        assert!(parse("demo.lib", "").is_err());
        assert!(parse("demo.lib", "library (x) { a : 1; } trailing").is_err());
    }

    #[test]
    fn header_stops_at_the_first_cell() {
        let header = parse_header("demo.lib", SAMPLE).unwrap();
        assert_eq!(header.attributes.len(), 4);
        assert!(header.groups.is_empty());
    }

    #[test]
    fn a_cell_is_found_by_name() {
        let (at, line) = find_cell(SAMPLE, "inv").unwrap();
        assert_eq!(line, 7);
        let cell = parse_group_at("demo.lib", SAMPLE, at, line).unwrap();
        assert_eq!((cell.name(), cell.line), ("inv", 7));
        assert_eq!(cell.groups("pin").next().unwrap().line, 9);
        assert!(find_cell(SAMPLE, "in").is_none());
        assert!(find_cell(SAMPLE, "demo").is_none());
    }
}
