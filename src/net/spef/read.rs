use crate::error::Result;
use crate::kit::text::located;
use nom::branch::alt;
use nom::bytes::complete::{take_till, take_till1};
use nom::character::complete::{char, digit1, multispace0};
use nom::combinator::{all_consuming, recognize};
use nom::multi::many0;
use nom::number::complete::recognize_float;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use super::*;

// TOKENS

// outside quoted strings
fn strip_comment(line: &str) -> &str {
    let mut quoted = false;
    let bytes = line.as_bytes();
    for (at, byte) in bytes.iter().enumerate() {
        match byte {
            b'"' => quoted = !quoted,
            b'/' if !quoted && bytes.get(at + 1) == Some(&b'/') => return &line[..at],
            _ => {}
        }
    }
    line
}

fn token(input: &str) -> IResult<&str, &str> {
    delimited(
        multispace0,
        alt((recognize(delimited(char('"'), take_till(|c| c == '"'), char('"'))), take_till1(char::is_whitespace))),
        multispace0,
    )
    .parse(input)
}

fn tokens(line: &str) -> Option<Vec<&str>> {
    all_consuming(preceded(multispace0, many0(token))).parse(strip_comment(line)).ok().map(|(_, found)| found)
}

// *12 or *12:3
fn mapped(input: &str) -> IResult<&str, &str> {
    preceded(char('*'), digit1).parse(input)
}

/// A number with half a unit of its last written digit.
pub(super) fn value(text: &str) -> Option<(f64, f64)> {
    let (_, written) = all_consuming(recognize_float::<&str, nom::error::Error<&str>>).parse(text).ok()?;
    let number: f64 = written.parse().ok()?;
    if !number.is_finite() {
        return None;
    }
    let (mantissa, exponent) = match written.find(['e', 'E']) {
        Some(at) => (&written[..at], written[at + 1..].parse::<i32>().ok()?),
        None => (written, 0),
    };
    let decimals = mantissa.find('.').map(|at| mantissa.len() - at - 1).unwrap_or(0) as i32;
    Some((number, 0.5 * 10f64.powi(exponent - decimals)))
}

fn unit(words: &[&str]) -> Option<Unit> {
    let [number, word] = words else { return None };
    let (number, _) = value(number)?;
    let exponent = match *word {
        "FF" => -15,
        "PF" => -12,
        "OHM" | "HENRY" => 0,
        "KOHM" => 3,
        "PS" => -12,
        "NS" => -9,
        "MH" => -3,
        "UH" => -6,
        _ => return None,
    };
    (number > 0.0).then_some(Unit { number, exponent })
}

// READER

#[derive(Clone, Copy, PartialEq)]
enum Section {
    Header,
    NameMap,
    Ports,
    Net,
    Conn,
    Cap,
    Res,
}

const HEADER: [&str; 14] = [
    "*SPEF",
    "*DESIGN",
    "*DATE",
    "*VENDOR",
    "*PROGRAM",
    "*VERSION",
    "*DESIGN_FLOW",
    "*DIVIDER",
    "*DELIMITER",
    "*BUS_DELIMITER",
    "*T_UNIT",
    "*C_UNIT",
    "*R_UNIT",
    "*L_UNIT",
];

const UNITS: [(&str, &[&str]); 4] =
    [("*T_UNIT", &["PS", "NS"]), ("*C_UNIT", &["FF", "PF"]), ("*R_UNIT", &["OHM", "KOHM"]), ("*L_UNIT", &["HENRY", "MH", "UH"])];

struct Reader<'a> {
    file: String,
    line: usize,
    section: Section,
    spef: bool,
    design: String,
    divider: char,
    delimiter: char,
    units: BTreeMap<&'a str, Unit>,
    map: BTreeMap<String, String>,
    ports: Vec<Port>,
    nets: Vec<Net>,
    open: bool, // last net has no *END yet
    ids: BTreeSet<String>,
}

impl<'a> Reader<'a> {
    fn fail<T>(&self, message: impl std::fmt::Display) -> Result<T> {
        Err(located(&self.file, self.line, message))
    }

    fn resolve(&self, name: &str) -> Result<String> {
        let Ok((rest, index)) = mapped(name) else { return Ok(name.to_string()) };
        let Some(full) = self.map.get(index) else {
            return self.fail(format!("*{index} is not in the *NAME_MAP"));
        };
        if !(rest.is_empty() || rest.starts_with(self.delimiter)) {
            return self.fail(format!("cannot read the name {name}"));
        }
        Ok(format!("{full}{rest}"))
    }

    fn number(&self, text: &str, what: &str) -> Result<(f64, f64)> {
        match value(text) {
            Some((number, _)) if number < 0.0 || text.starts_with('-') => self.fail(format!("{what} {text} is negative")),
            Some(found) => Ok(found),
            None => self.fail(format!("{what} {text} is not a number")),
        }
    }

    fn unit(&self, keyword: &str) -> Result<Unit> {
        match self.units.get(keyword) {
            Some(unit) => Ok(*unit),
            None => self.fail(format!("the header has no {keyword} line")),
        }
    }

    fn units(&self) -> Result<Units> {
        Ok(Units {
            time: self.unit("*T_UNIT")?,
            capacitance: self.unit("*C_UNIT")?,
            resistance: self.unit("*R_UNIT")?,
            inductance: self.unit("*L_UNIT")?,
        })
    }

    fn net(&mut self) -> Result<&mut Net> {
        match (self.open, self.nets.last_mut()) {
            (true, Some(net)) => Ok(net),
            _ => Err(located(&self.file, self.line, "an entry outside a *D_NET")),
        }
    }

    fn header(&mut self, words: &[&'a str]) -> Result<()> {
        let keyword = words[0];
        if self.section != Section::Header {
            return self.fail(format!("{keyword} after the header"));
        }
        if !self.spef && keyword != "*SPEF" {
            return self.fail(format!("{keyword} before *SPEF; this is not a SPEF file"));
        }
        let single = |reader: &Self| -> Result<char> {
            let mut characters = words.get(1).map(|word| word.chars()).into_iter().flatten();
            match (words.len(), characters.next(), characters.next()) {
                (2, Some(character), None) => Ok(character),
                _ => reader.fail(format!("{keyword} takes one character")),
            }
        };
        match keyword {
            "*SPEF" => self.spef = true,
            "*DESIGN" => self.design = words.get(1).map(|name| name.trim_matches('"').to_string()).unwrap_or_default(),
            "*DIVIDER" => self.divider = single(self)?,
            "*DELIMITER" => self.delimiter = single(self)?,
            _ => {}
        }
        if let Some((_, known)) = UNITS.iter().find(|(name, _)| *name == keyword) {
            match unit(&words[1..]) {
                Some(found) if known.contains(&words[2]) => {
                    self.units.insert(keyword, found);
                }
                _ => {
                    return self.fail(format!(
                        "cannot read {}; it takes a positive number and one of {}",
                        words.join(" "),
                        known.join(" ")
                    ));
                }
            }
        }
        Ok(())
    }

    fn end_header(&mut self) -> Result<()> {
        if self.section == Section::Header {
            if !self.spef {
                return self.fail("no *SPEF line; this is not a SPEF file");
            }
            self.units()?;
        }
        Ok(())
    }

    fn keyword(&mut self, words: &[&'a str]) -> Result<()> {
        let keyword = words[0];
        if HEADER.contains(&keyword) {
            return self.header(words);
        }
        match keyword {
            "*NAME_MAP" | "*PORTS" => {
                self.end_header()?;
                if self.open || !self.nets.is_empty() {
                    return self.fail(format!("{keyword} after the first *D_NET"));
                }
                self.section = if keyword == "*PORTS" { Section::Ports } else { Section::NameMap };
            }
            "*D_NET" => {
                self.end_header()?;
                if self.open {
                    let net = self.nets.last().map(|net| (net.name.clone(), net.line)).unwrap_or_default();
                    return self.fail(format!("*D_NET {} of line {} has no *END", net.0, net.1));
                }
                let [_, name, total] = words else {
                    return self.fail("*D_NET takes a net name and its total capacitance");
                };
                let name = self.resolve(name)?;
                if self.nets.iter().any(|net| net.name == name) {
                    return self.fail(format!("a second *D_NET {name}"));
                }
                let (total, rounding) = self.number(total, "total capacitance")?;
                let scale = self.units()?.capacitance;
                self.nets.push(Net {
                    name,
                    line: self.line,
                    total: scale.si(total),
                    total_rounding: scale.si(rounding),
                    connections: Vec::new(),
                    caps: Vec::new(),
                    resistors: Vec::new(),
                });
                self.open = true;
                self.section = Section::Net;
            }
            "*CONN" | "*CAP" | "*RES" => {
                self.net()?;
                self.section = match keyword {
                    "*CONN" => Section::Conn,
                    "*CAP" => Section::Cap,
                    _ => Section::Res,
                };
                self.ids.clear();
            }
            "*END" => {
                self.net()?;
                self.open = false;
                self.section = Section::Net;
            }
            "*P" | "*I" if self.section == Section::Conn => self.connection(words)?,
            _ => return self.fail(format!("unknown keyword {keyword}")),
        }
        Ok(())
    }

    // *C x y, *L c, *S rise fall, *D cell
    fn attributes(&self, words: &[&str]) -> Result<Option<String>> {
        let mut cell = None;
        let mut at = 0;
        while at < words.len() {
            let count = match words[at] {
                "*C" | "*S" => 2,
                "*L" | "*D" => 1,
                other => return self.fail(format!("cannot read {other} in a connection")),
            };
            let Some(values) = words.get(at + 1..at + 1 + count) else {
                return self.fail(format!("{} takes {count} value(s)", words[at]));
            };
            if words[at] == "*D" {
                cell = Some(values[0].to_string());
            } else {
                for text in values {
                    value(text).map_or_else(|| self.fail(format!("{} value {text} is not a number", words[at])), |_| Ok(()))?;
                }
            }
            at += 1 + count;
        }
        Ok(cell)
    }

    fn direction(&self, word: &str) -> Result<char> {
        match word {
            "I" => Ok('I'),
            "O" => Ok('O'),
            "B" => Ok('B'),
            _ => self.fail(format!("direction {word} is not I, O or B")),
        }
    }

    fn port(&mut self, words: &[&str]) -> Result<()> {
        let [name, direction, rest @ ..] = words else {
            return self.fail("a port takes a name and a direction");
        };
        self.attributes(rest)?;
        let port = Port { name: self.resolve(name)?, direction: self.direction(direction)?, line: self.line };
        self.ports.push(port);
        Ok(())
    }

    fn connection(&mut self, words: &[&str]) -> Result<()> {
        let [kind, name, direction, rest @ ..] = words else {
            return self.fail(format!("{} takes a name and a direction", words[0]));
        };
        let connection = Connection {
            port: *kind == "*P",
            name: self.resolve(name)?,
            direction: self.direction(direction)?,
            cell: self.attributes(rest)?,
            line: self.line,
        };
        if connection.port && !self.ports.iter().any(|port| port.name == connection.name) {
            return self.fail(format!("port {} is not in *PORTS", connection.name));
        }
        if !connection.port && !connection.name.contains(self.delimiter) {
            return self.fail(format!("pin {} has no instance{}pin form", connection.name, self.delimiter));
        }
        self.net()?.connections.push(connection);
        Ok(())
    }

    fn own(&mut self, node: &str) -> Result<String> {
        let node = self.resolve(node)?;
        let delimiter = self.delimiter;
        let net = self.net()?;
        if !net.names(&node, delimiter) {
            let name = net.name.clone();
            return self.fail(format!("node {node} is not on net {name}: no *CONN names it and it is not {name}{delimiter}k"));
        }
        Ok(node)
    }

    fn entry(&mut self, words: &[&str]) -> Result<()> {
        let id = words[0].to_string();
        if !self.ids.insert(id.clone()) {
            return self.fail(format!("a second entry {id}"));
        }
        let scale = self.units()?;
        match (self.section, words) {
            (Section::Cap, [_, node, text]) | (Section::Cap, [_, node, _, text]) => {
                let node = self.own(node)?;
                let other = match words {
                    [_, _, other, _] => Some(self.resolve(other)?),
                    _ => None,
                };
                let (farads, rounding) = self.number(text, "capacitance")?;
                let cap = Cap {
                    node,
                    other,
                    farads: scale.capacitance.si(farads),
                    rounding: scale.capacitance.si(rounding),
                    line: self.line,
                };
                self.net()?.caps.push(cap);
            }
            (Section::Res, [_, a, b, text]) => {
                let (a, b) = (self.own(a)?, self.own(b)?);
                let (ohms, _) = self.number(text, "resistance")?;
                let resistor = Resistor { a, b, ohms: scale.resistance.si(ohms), line: self.line };
                self.net()?.resistors.push(resistor);
            }
            (Section::Cap, _) => return self.fail("a *CAP entry takes an id, one or two nodes and a value"),
            (Section::Res, _) => return self.fail("a *RES entry takes an id, two nodes and a value"),
            _ => return self.fail(format!("cannot read {}", words.join(" "))),
        }
        Ok(())
    }

    fn data(&mut self, words: &[&str]) -> Result<()> {
        match self.section {
            Section::NameMap => {
                let [index, name] = words else {
                    return self.fail("a *NAME_MAP entry takes *N and a name");
                };
                let Ok(("", number)) = mapped(index) else {
                    return self.fail(format!("*NAME_MAP index {index} is not *N"));
                };
                if self.map.insert(number.to_string(), name.to_string()).is_some() {
                    return self.fail(format!("*NAME_MAP names {index} twice"));
                }
                Ok(())
            }
            Section::Ports => self.port(words),
            Section::Cap | Section::Res => self.entry(words),
            _ => self.fail(format!("cannot read {}", words.join(" "))),
        }
    }

    // coupling to a node of another net
    fn check_coupling(&self) -> Result<()> {
        for net in &self.nets {
            for cap in &net.caps {
                let Some(other) = &cap.other else { continue };
                let message = match self.nets.iter().find(|candidate| candidate.names(other, self.delimiter)) {
                    Some(owner) if owner.name == net.name => format!("coupling capacitor joins two nodes of net {}", net.name),
                    Some(_) => continue,
                    None => format!("coupling capacitor to {other}, a node of no net in this file"),
                };
                return Err(located(&self.file, cap.line, message));
            }
        }
        Ok(())
    }
}

pub fn parse(text: &str, file: &Path) -> Result<Spef> {
    let mut reader = Reader {
        file: file.display().to_string(),
        line: 0,
        section: Section::Header,
        spef: false,
        design: String::new(),
        divider: '/',
        delimiter: DELIMITER,
        units: BTreeMap::new(),
        map: BTreeMap::new(),
        ports: Vec::new(),
        nets: Vec::new(),
        open: false,
        ids: BTreeSet::new(),
    };
    for (number, line) in text.lines().enumerate() {
        reader.line = number + 1;
        let Some(words) = tokens(line) else {
            return reader.fail("cannot split the line into words");
        };
        let Some(first) = words.first() else { continue };
        let keyword = first.starts_with('*') && first[1..].starts_with(|c: char| c.is_ascii_alphabetic());
        if keyword { reader.keyword(&words)? } else { reader.data(&words)? }
    }

    // END OF FILE
    reader.line = reader.line.max(1);
    reader.end_header()?;
    if reader.open {
        let net = reader.nets.last().map(|net| (net.name.clone(), net.line)).unwrap_or_default();
        return reader.fail(format!("the file ends inside *D_NET {} of line {}, which has no *END", net.0, net.1));
    }
    if reader.nets.is_empty() {
        return reader.fail("the file ends before its first *D_NET");
    }
    reader.check_coupling()?;

    Ok(Spef {
        file: file.to_path_buf(),
        design: reader.design.clone(),
        divider: reader.divider,
        delimiter: reader.delimiter,
        units: reader.units()?,
        ports: reader.ports,
        nets: reader.nets,
    })
}

pub fn read(path: impl AsRef<Path>) -> Result<Spef> {
    let path = path.as_ref();
    parse(&crate::files::read(path)?, path)
}
