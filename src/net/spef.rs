use crate::error::{Error, Result};
use crate::kit::text::located;
use crate::net::design::{AGGRESSOR, Design, Terminal, VICTIM};
use crate::net::line::{Element, RcNet};
use nom::branch::alt;
use nom::bytes::complete::{take_till, take_till1};
use nom::character::complete::{char, digit1, multispace0};
use nom::combinator::{all_consuming, recognize};
use nom::multi::many0;
use nom::number::complete::recognize_float;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

const DELIMITER: char = ':';

type CapEntry = (String, Option<String>, f64); // node, coupled node, fF

/// A header unit: the number and the power of ten of its word (FF is -15).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Unit {
    pub number: f64,
    pub exponent: i32,
}

impl Unit {
    // Divide by an exact power of ten rather than multiply by an inexact one, so that 1 FF
    // values come back to the same digits the deck writes.
    pub fn si(self, value: f64) -> f64 {
        let scaled = value * self.number;
        if self.exponent < 0 { scaled / 10f64.powi(-self.exponent) } else { scaled * 10f64.powi(self.exponent) }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time: Unit,
    pub capacitance: Unit,
    pub resistance: Unit,
    pub inductance: Unit,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: char, // I, O or B
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Connection {
    pub port: bool, // *P, else *I
    pub name: String,
    pub direction: char,
    pub cell: Option<String>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cap {
    pub node: String,
    pub other: Option<String>, // coupling
    pub farads: f64,
    pub rounding: f64, // half a unit in the last written digit, F
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub a: String,
    pub b: String,
    pub ohms: f64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub line: usize,
    pub total: f64,
    pub total_rounding: f64,
    pub connections: Vec<Connection>,
    pub caps: Vec<Cap>,
    pub resistors: Vec<Resistor>,
}

impl Net {
    fn names(&self, node: &str, delimiter: char) -> bool {
        self.connections.iter().any(|connection| connection.name == node) || internal(&self.name, node, delimiter)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spef {
    pub file: PathBuf,
    pub design: String,
    pub divider: char,
    pub delimiter: char,
    pub units: Units,
    pub ports: Vec<Port>,
    pub nets: Vec<Net>,
}

// NET:k
fn internal(net: &str, node: &str, delimiter: char) -> bool {
    node.strip_prefix(net).and_then(|rest| rest.strip_prefix(delimiter)).is_some_and(|suffix| !suffix.is_empty())
}

// WRITER

fn femtofarads(name: &str, farads: f64) -> Result<f64> {
    if !farads.is_finite() || farads < 0.0 {
        crate::fail!("SPEF: capacitor {name} is {farads} F; it must be finite and not negative");
    }
    Ok(farads * 1e15)
}

pub fn write(design: &Design, line: &RcNet) -> Result<String> {
    let victim = design.net(VICTIM)?;
    let aggressor = design.net(AGGRESSOR)?;
    let index: BTreeMap<&str, usize> =
        design.nets.iter().enumerate().map(|(number, net)| (net.name.as_str(), number + 1)).collect();

    // Node names on both lines
    let mut nodes = BTreeMap::new();
    for (net, prefix) in [(victim, 'v'), (aggressor, 'a')] {
        let [receiver] = net.loads.as_slice() else {
            crate::fail!("SPEF: line {} must have exactly one receiver", net.name);
        };
        nodes.insert(format!("{prefix}0"), (net.name.as_str(), net.driver.spef_name(DELIMITER)));
        nodes.insert(format!("{prefix}{}", line.segments), (net.name.as_str(), receiver.spef_name(DELIMITER)));
        for k in 1..line.segments {
            nodes.insert(format!("{prefix}{k}"), (net.name.as_str(), format!("*{}{DELIMITER}{k}", index[net.name.as_str()])));
        }
    }
    let node = |name: &str, element: &str| match nodes.get(name) {
        Some(found) => Ok(found.clone()),
        None => Err(Error(format!("SPEF: element {element} has node {name}, which is not on the coupled line"))),
    };

    // Entries of the two lines
    let mut caps: BTreeMap<&str, Vec<CapEntry>> = BTreeMap::new();
    let mut resistors: BTreeMap<&str, Vec<(String, String, f64)>> = BTreeMap::new();
    for element in &line.elements {
        match element {
            Element::Resistor { name, a, b, ohms } => {
                if !ohms.is_finite() || *ohms < 0.0 {
                    crate::fail!("SPEF: resistor {name} is {ohms} ohm; it must be finite and not negative");
                }
                let ((net_a, a), (net_b, b)) = (node(a, name)?, node(b, name)?);
                if net_a != net_b {
                    crate::fail!("SPEF: resistor {name} joins nets {net_a} and {net_b}");
                }
                resistors.entry(net_a).or_default().push((a, b, *ohms));
            }
            Element::Capacitor { name, a, b, farads } => {
                let value = femtofarads(name, *farads)?;
                if a == "0" || b == "0" {
                    let (net, own) = node(if a == "0" { b } else { a }, name)?;
                    caps.entry(net).or_default().push((own, None, value));
                } else {
                    let ((net_a, a), (net_b, b)) = (node(a, name)?, node(b, name)?);
                    if net_a == net_b {
                        crate::fail!("SPEF: capacitor {name} joins two nodes of net {net_a}");
                    }
                    caps.entry(net_a).or_default().push((a.clone(), Some(b.clone()), value));
                    caps.entry(net_b).or_default().push((b, Some(a), value));
                }
            }
        }
    }

    // HEADER
    let mut text: Vec<String> = vec![
        "*SPEF \"IEEE 1481-1998\"".into(),
        format!("*DESIGN \"{}\"", design.module),
        // Fixed text, because a clock time would make every run's file differ.
        "*DATE \"not recorded\"".into(),
        "*VENDOR \"udcapsurrogate\"".into(),
        "*PROGRAM \"udcap\"".into(),
        format!("*VERSION \"{}\"", env!("CARGO_PKG_VERSION")),
        "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\" \"FULL_CONNECTIVITY\"".into(),
        "*DIVIDER /".into(),
        format!("*DELIMITER {DELIMITER}"),
        "*BUS_DELIMITER [ ]".into(),
        "*T_UNIT 1 PS".into(),
        "*C_UNIT 1 FF".into(),
        "*R_UNIT 1 OHM".into(),
        "*L_UNIT 1 HENRY".into(),
    ];

    // NAME MAP AND PORTS
    text.extend([String::new(), "*NAME_MAP".into()]);
    for net in &design.nets {
        text.push(format!("*{} {}", index[net.name.as_str()], net.name));
    }
    text.extend([String::new(), "*PORTS".into()]);
    for port in &design.ports {
        text.push(format!("{} {}", port.name, port.direction.letter()));
    }

    // NETS
    for net in &design.nets {
        let no_caps = Vec::new();
        let net_caps = caps.get(net.name.as_str()).unwrap_or(&no_caps);
        let total = net_caps.iter().fold(0.0, |total, (_, _, value)| total + value);
        text.extend([String::new(), format!("*D_NET *{} {total:.6e}", index[net.name.as_str()])]);
        text.extend([String::new(), "*CONN".into()]);
        for terminal in net.terminals() {
            match terminal {
                Terminal::Port(port) => {
                    text.push(format!("*P {} {}", port.name, port.direction.letter()));
                }
                Terminal::Pin(pin) => {
                    text.push(format!("*I {}{DELIMITER}{} {} *D {}", pin.instance, pin.pin, pin.direction.letter(), pin.cell));
                }
            }
        }

        if !net_caps.is_empty() {
            text.extend([String::new(), "*CAP".into()]);
            for (number, (own, other, value)) in net_caps.iter().enumerate() {
                let other = other.as_ref().map(|other| format!(" {other}")).unwrap_or_default();
                text.push(format!("{} {own}{other} {value:.6e}", number + 1));
            }
        }

        text.extend([String::new(), "*RES".into()]);
        match resistors.get(net.name.as_str()) {
            Some(line_resistors) => {
                for (number, (a, b, ohms)) in line_resistors.iter().enumerate() {
                    text.push(format!("{} {a} {b} {ohms:.6e}", number + 1));
                }
            }
            None => {
                // A 0 ohm resistor joins the driver to each load, so that OpenSTA annotates the net.
                let driver = net.driver.spef_name(DELIMITER);
                for (number, load) in net.loads.iter().enumerate() {
                    text.push(format!("{} {driver} {} {:.6e}", number + 1, load.spef_name(DELIMITER), 0.0));
                }
            }
        }
        text.push("*END".into());
    }
    Ok(text.join("\n") + "\n")
}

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
fn value(text: &str) -> Option<(f64, f64)> {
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

// COUPLED LINE

/// One line's ladder, indexed by node from driver (0) to receiver (segments).
struct Ladder<'a> {
    net: &'a Net,
    resistors: Vec<f64>,
    ground: Vec<f64>,
    coupling: Vec<Option<&'a Cap>>,
}

impl Spef {
    fn fail<T>(&self, line: usize, message: impl std::fmt::Display) -> Result<T> {
        Err(located(&self.file.display().to_string(), line, message))
    }

    fn net(&self, name: &str) -> Result<&Net> {
        match self.nets.iter().find(|net| net.name == name) {
            Some(net) => Ok(net),
            None => Err(Error(format!("{}: no *D_NET for net {name} of the bench", self.file.display()))),
        }
    }

    // node index from 0 (driver) to segments (receiver), if on the ladder
    fn index(&self, net: &Net, ends: &(String, String), segments: usize, node: &str) -> Option<usize> {
        if node == ends.0 {
            return Some(0);
        }
        if node == ends.1 {
            return Some(segments);
        }
        let suffix = node.strip_prefix(net.name.as_str())?.strip_prefix(self.delimiter)?;
        let index: usize = suffix.parse().ok()?;
        (index >= 1 && index < segments && suffix == index.to_string()).then_some(index)
    }

    fn ladder<'a>(&'a self, net: &'a Net, ends: &(String, String), other: &(&Net, (String, String))) -> Result<Ladder<'a>> {
        let segments = net.resistors.len();
        if segments == 0 {
            return self.fail(net.line, format!("net {} has no *RES", net.name));
        }
        let off_ladder = |line, node: &str| {
            self.fail(line, format!("node {node} is not on the ladder of net {} from {} to {}", net.name, ends.0, ends.1))
        };

        // SERIES
        let mut resistors = vec![None; segments];
        for resistor in &net.resistors {
            let a = self.index(net, ends, segments, &resistor.a).map_or_else(|| off_ladder(resistor.line, &resistor.a), Ok)?;
            let b = self.index(net, ends, segments, &resistor.b).map_or_else(|| off_ladder(resistor.line, &resistor.b), Ok)?;
            if a.abs_diff(b) != 1 {
                return self.fail(
                    resistor.line,
                    format!(
                        "resistor from {} to {} skips a node: a gap in the segments of net {}",
                        resistor.a, resistor.b, net.name
                    ),
                );
            }
            let slot = &mut resistors[a.min(b)];
            if slot.is_some() {
                return self.fail(resistor.line, format!("a second resistor between {} and {}", resistor.a, resistor.b));
            }
            *slot = Some(resistor.ohms);
        }
        let resistors: Vec<f64> = resistors.into_iter().flatten().collect();

        // SHUNT AND COUPLING
        let mut ground = vec![None; segments + 1];
        let mut coupling = vec![None; segments + 1];
        for cap in &net.caps {
            let node = self.index(net, ends, segments, &cap.node).map_or_else(|| off_ladder(cap.line, &cap.node), Ok)?;
            let slot = match &cap.other {
                None => &mut ground[node],
                Some(facing) => {
                    let (other_net, other_ends) = other;
                    if self.index(other_net, other_ends, segments, facing) != Some(node) {
                        return self.fail(
                            cap.line,
                            format!(
                                "coupling capacitor from {} to {facing}, which is not the facing node of net {}",
                                cap.node, other_net.name
                            ),
                        );
                    }
                    let slot = &mut coupling[node];
                    if slot.is_some() {
                        return self.fail(cap.line, format!("a second coupling capacitor on {}", cap.node));
                    }
                    *slot = Some(cap);
                    continue;
                }
            };
            if slot.is_some() {
                return self.fail(cap.line, format!("a second ground capacitor on {}", cap.node));
            }
            *slot = Some(cap.farads);
        }
        let Some(ground) = ground.iter().copied().collect::<Option<Vec<f64>>>() else {
            let missing = ground.iter().position(Option::is_none).unwrap_or(0);
            return self.fail(net.line, format!("node {missing} of net {} has no ground capacitor", net.name));
        };
        Ok(Ladder { net, resistors, ground, coupling })
    }

    // total against its caps, to the written digits
    fn check_total(&self, net: &Net) -> Result<()> {
        let sum: f64 = net.caps.iter().map(|cap| cap.farads).sum();
        let rounding: f64 = net.total_rounding + net.caps.iter().map(|cap| cap.rounding).sum::<f64>();
        if (net.total - sum).abs() > rounding + 1e-12 * sum {
            return self.fail(
                net.line,
                format!("*D_NET {} total {:.6e} F differs from the sum of its *CAP entries, {sum:.6e} F", net.name, net.total),
            );
        }
        Ok(())
    }

    // *PORTS and *CONN against the design
    fn check_pins(&self, design: &Design) -> Result<()> {
        for port in &self.ports {
            if !design.ports.iter().any(|known| known.name == port.name && known.direction.letter() == port.direction) {
                return self.fail(port.line, format!("port {} {} is not a port of the bench", port.name, port.direction));
            }
        }
        for known in &design.ports {
            if !self.ports.iter().any(|port| port.name == known.name) {
                return Err(Error(format!("{}: *PORTS lacks port {} of the bench", self.file.display(), known.name)));
            }
        }
        for net in &self.nets {
            let Ok(bench) = design.net(&net.name) else {
                return self.fail(net.line, format!("net {} is not a net of the bench", net.name));
            };
            for connection in &net.connections {
                let terminal = bench.terminals().find(|terminal| terminal.spef_name(self.delimiter) == connection.name);
                let fits = match terminal {
                    Some(Terminal::Port(port)) => connection.port && port.direction.letter() == connection.direction,
                    Some(Terminal::Pin(pin)) => {
                        !connection.port
                            && pin.direction.letter() == connection.direction
                            && connection.cell.as_ref().is_none_or(|cell| *cell == pin.cell)
                    }
                    None => false,
                };
                if !fits {
                    return self.fail(
                        connection.line,
                        format!(
                            "connection {} {} is not a pin of net {} in the bench",
                            connection.name, connection.direction, net.name
                        ),
                    );
                }
            }
            for terminal in bench.terminals() {
                let name = terminal.spef_name(self.delimiter);
                if !net.connections.iter().any(|connection| connection.name == name) {
                    return self.fail(net.line, format!("net {} has no *CONN for {name}", net.name));
                }
            }
        }
        Ok(())
    }
}

/// The RcNet of the victim and aggressor nets, named and ordered as net::line::coupled_line
/// names them. SPEF carries no length, so the caller gives it.
pub fn coupled_line(spef: &Spef, design: &Design, length: f64) -> Result<RcNet> {
    if !(length.is_finite() && length > 0.0) {
        crate::fail!("coupled line from {}: length {length} m must be positive", spef.file.display());
    }
    spef.check_pins(design)?;
    for net in &design.nets {
        let found = spef.net(&net.name)?;
        if net.name != VICTIM && net.name != AGGRESSOR {
            if let Some(cap) = found.caps.first() {
                return spef.fail(cap.line, format!("capacitance on net {}, which the bench holds at none", net.name));
            }
            if found.total != 0.0 {
                return spef.fail(found.line, format!("capacitance on net {}, which the bench holds at none", net.name));
            }
        }
    }

    // LADDERS
    let ends = |name: &str| -> Result<(&Net, (String, String))> {
        let net = design.net(name)?;
        let [receiver] = net.loads.as_slice() else {
            crate::fail!("bench net {name} must have exactly one receiver");
        };
        Ok((spef.net(name)?, (net.driver.spef_name(spef.delimiter), receiver.spef_name(spef.delimiter))))
    };
    let (victim, aggressor) = (ends(VICTIM)?, ends(AGGRESSOR)?);
    let segments = victim.0.resistors.len();
    if aggressor.0.resistors.len() != segments {
        return spef.fail(
            aggressor.0.line,
            format!("net {AGGRESSOR} has {} segments and net {VICTIM} has {segments}", aggressor.0.resistors.len()),
        );
    }
    let lines = [spef.ladder(victim.0, &victim.1, &aggressor)?, spef.ladder(aggressor.0, &aggressor.1, &victim)?];

    // COUPLING IN BOTH NETS
    let mut coupling = Vec::new();
    for node in 0..=segments {
        let pair = (lines[0].coupling[node], lines[1].coupling[node]);
        let farads = match pair {
            (Some(first), Some(second)) => {
                if (first.farads - second.farads).abs() > first.rounding + second.rounding + 1e-12 * first.farads {
                    return spef.fail(
                        second.line,
                        format!(
                            "coupling capacitor at node {node} is {:.6e} F here and {:.6e} F in net {VICTIM} (line {})",
                            second.farads, first.farads, first.line
                        ),
                    );
                }
                first.farads
            }
            (Some(only), None) | (None, Some(only)) => {
                let (listed, missing) = if pair.0.is_some() { (VICTIM, AGGRESSOR) } else { (AGGRESSOR, VICTIM) };
                return spef.fail(
                    only.line,
                    format!(
                        "coupling capacitor {} to {} is listed in net {listed} only, not in net {missing}",
                        only.node,
                        only.other.clone().unwrap_or_default()
                    ),
                );
            }
            (None, None) => return spef.fail(lines[0].net.line, format!("node {node} of the line has no coupling capacitor")),
        };
        coupling.push(farads);
    }

    for net in &spef.nets {
        spef.check_total(net)?;
    }

    // ELEMENTS IN coupled_line ORDER
    let node = |line: &str, index: usize| format!("{line}{index}");
    let mut elements = Vec::new();
    for k in 0..segments {
        for (line, prefix, ladder) in [("v", "rv", &lines[0]), ("a", "ra", &lines[1])] {
            elements.push(Element::Resistor {
                name: format!("{prefix}{k}"),
                a: node(line, k),
                b: node(line, k + 1),
                ohms: ladder.resistors[k],
            });
        }
    }
    for index in 0..=segments {
        for (line, ladder) in [("v", &lines[0]), ("a", &lines[1])] {
            elements.push(Element::Capacitor {
                name: format!("cg{line}{index}"),
                a: node(line, index),
                b: "0".into(),
                farads: ladder.ground[index],
            });
        }
        elements.push(Element::Capacitor {
            name: format!("cc{index}"),
            a: node("v", index),
            b: node("a", index),
            farads: coupling[index],
        });
    }
    Ok(RcNet { segments, length, elements })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::cells;
    use crate::net::line::{self, PerMetre};
    use std::process::Command;

    const LINE: PerMetre = PerMetre { resistance: 9.0e5, ground: 1.3e-10, coupling: 7.0e-11 };
    const LENGTH: f64 = 500e-6;
    const FILE: &str = "line.spef";

    fn design(victim: &str) -> Design {
        Design::bench(victim, "sky130_fd_sc_hd__buf_8", &cells::load().unwrap()).unwrap()
    }

    // every element its own value
    fn varied(segments: usize) -> RcNet {
        let mut net = line::coupled_line(LINE, LENGTH, segments).unwrap();
        for (index, element) in net.elements.iter_mut().enumerate() {
            let factor = 1.0 + 0.0137 * index as f64;
            match element {
                Element::Resistor { ohms, .. } => *ohms *= factor,
                Element::Capacitor { farads, .. } => *farads *= factor,
            }
        }
        net
    }

    fn written(segments: usize) -> (Design, RcNet, String) {
        let design = design("sky130_fd_sc_hd__inv_2");
        let net = varied(segments);
        let text = write(&design, &net).unwrap();
        (design, net, text)
    }

    fn read_back(text: &str, design: &Design) -> Result<RcNet> {
        coupled_line(&parse(text, Path::new(FILE))?, design, LENGTH)
    }

    fn digits(net: &RcNet) -> Vec<String> {
        net.elements
            .iter()
            .map(|element| match element {
                Element::Resistor { name, a, b, ohms } => format!("{name} {a} {b} {ohms:.6e}"),
                Element::Capacitor { name, a, b, farads } => format!("{name} {a} {b} {farads:.6e}"),
            })
            .collect()
    }

    // 1-based line of the first line holding needle, searched from the line holding after
    fn line_of(text: &str, after: &str, needle: &str) -> usize {
        let start = text.lines().position(|line| line.contains(after)).unwrap();
        start + 1 + text.lines().skip(start).position(|line| line.contains(needle)).unwrap()
    }

    // rewrite the last word of the lines that match
    fn rescale(text: &str, keep: impl Fn(&str, &str) -> bool, divisor: f64) -> String {
        let mut section = String::new();
        let mut lines = Vec::new();
        for line in text.lines() {
            if line.starts_with('*') {
                section = line.split_whitespace().next().unwrap().to_string();
            }
            let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
            if keep(&section, line) {
                let value: f64 = words.last().unwrap().parse().unwrap();
                *words.last_mut().unwrap() = format!("{:.6e}", value / divisor);
            }
            lines.push(if words.is_empty() { String::new() } else { words.join(" ") });
        }
        lines.join("\n") + "\n"
    }

    // ROUND TRIP

    #[test]
    fn write_then_read_keeps_every_element_to_the_written_digits() {
        for segments in [20, 2, 1] {
            let (design, net, text) = written(segments);
            let back = read_back(&text, &design).unwrap();
            assert_eq!(back.segments, segments);
            assert_eq!(back.length, net.length);
            assert_eq!(digits(&back), digits(&net));
        }
    }

    #[test]
    fn side_nets_are_written_and_read() {
        let design = design("sky130_fd_sc_hd__a21oi_1");
        let net = varied(3);
        let text = write(&design, &net).unwrap();
        assert!(
            text.contains(
                "*CONN\n*P side_high I\n*I vd:A2 I *D sky130_fd_sc_hd__a21oi_1\n*I vr:A2 I *D sky130_fd_sc_hd__a21oi_1\n"
            ),
            "{text}"
        );
        assert!(text.contains("*RES\n1 side_low vd:B1 0.000000e0\n2 side_low vr:B1 0.000000e0\n*END"), "{text}");
        assert_eq!(digits(&read_back(&text, &design).unwrap()), digits(&net));
    }

    #[test]
    fn the_file_is_the_same_on_every_write() {
        let (design, net, text) = written(4);
        assert_eq!(write(&design, &net).unwrap(), text);
        assert!(text.starts_with("*SPEF \"IEEE 1481-1998\"\n*DESIGN \"bench\"\n*DATE \"not recorded\"\n"), "{text}");
        assert!(!text.contains(" -"), "{text}");
        assert!(text.contains("*D_NET *3 0.000000e0\n"), "{text}");
        for unit in ["*T_UNIT 1 PS\n", "*C_UNIT 1 FF\n", "*R_UNIT 1 OHM\n", "*L_UNIT 1 HENRY\n"] {
            assert!(text.contains(unit), "{unit}");
        }
    }

    #[test]
    fn each_total_is_the_sum_of_its_caps() {
        let (_, net, text) = written(20);
        let spef = parse(&text, Path::new(FILE)).unwrap();
        assert_eq!(spef.nets.len(), 6);
        for found in &spef.nets {
            let sum: f64 = found.caps.iter().map(|cap| cap.farads).sum();
            assert!((found.total - sum).abs() <= 1e-6 * sum, "{}: {} against {sum}", found.name, found.total);
        }
        let victim = net.total_farads(|a, b| a.starts_with('v') || b.starts_with('v'));
        assert!((spef.nets[0].total / victim - 1.0).abs() < 1e-6);
        assert_eq!(spef.nets[2].total, 0.0);
    }

    #[test]
    fn a_total_just_past_rounding_fails() {
        let (design, _, text) = written(2);
        let spef = parse(&text, Path::new(FILE)).unwrap();
        let victim = &spef.nets[0];
        let sum: f64 = victim.caps.iter().map(|cap| cap.farads).sum();
        let rounding: f64 = victim.caps.iter().map(|cap| cap.rounding).sum();
        let written_total = text.lines().find(|line| line.starts_with("*D_NET *1 ")).unwrap();
        for (step, holds) in [(0.9, true), (-0.9, true), (1.1, false), (-1.1, false)] {
            let total = (sum + step * rounding) * 1e15;
            let edited = text.replacen(written_total, &format!("*D_NET *1 {total:.12e}"), 1);
            let result = read_back(&edited, &design);
            assert_eq!(result.is_ok(), holds, "{step}: {result:?}");
            if !holds {
                let error = result.unwrap_err();
                assert!(error.0.starts_with(&format!("{FILE}:{}: ", line_of(&text, "*D_NET *1 ", ""))), "{error}");
                assert!(error.0.contains("differs from the sum"), "{error}");
            }
        }
    }

    // UNITS

    #[test]
    fn picofarad_and_kilohm_files_read_as_the_femtofarad_and_ohm_file() {
        let (design, _, text) = written(20);
        let femto = read_back(&text, &design).unwrap();
        let cap_lines = |section: &str, line: &str| {
            section == "*CAP" && !line.starts_with('*') && !line.is_empty() || line.starts_with("*D_NET")
        };
        let res_lines = |section: &str, line: &str| section == "*RES" && !line.starts_with('*') && !line.is_empty();
        let pico = rescale(&text, cap_lines, 1e3).replacen("*C_UNIT 1 FF", "*C_UNIT 1 PF", 1);
        let kilo = rescale(&text, res_lines, 1e3).replacen("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM", 1);
        let thousand = text.replacen("*C_UNIT 1 FF", "*C_UNIT 1000 FF", 1);
        assert_ne!(pico, text);
        assert_ne!(kilo, text);
        for (other, scale) in [(pico, 1.0), (kilo, 1.0), (thousand, 1e3)] {
            let read = read_back(&other, &design).unwrap();
            for (first, second) in femto.elements.iter().zip(&read.elements) {
                let (a, b) = match (first, second) {
                    (Element::Resistor { ohms: a, .. }, Element::Resistor { ohms: b, .. }) => (*a, *b),
                    (Element::Capacitor { farads: a, .. }, Element::Capacitor { farads: b, .. }) => (*a * scale, *b),
                    _ => panic!("{first:?} {second:?}"),
                };
                assert!((a / b - 1.0).abs() < 1e-6, "{first:?} {second:?}");
            }
        }
    }

    #[test]
    fn another_tools_spef_is_read() {
        // mapped instances, coordinates, pin loads, comments, PF, KOHM and NS
        let text = "\
*SPEF \"IEEE 1481-1998\"
*DESIGN \"bench\"
*DATE \"Thu Jan  1 00:00:00 1970\"
*VENDOR \"other\" // trailing comment
*PROGRAM \"other\"
*VERSION \"1\"
*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

// names
*NAME_MAP
*1 victim
*2 aggressor
*3 vd
*4 vr

*PORTS
vin I *C 0.0 0.0

*D_NET *1 0.0042
*CONN
*I *3:Y O *C 1.5 2.5 *L 0.0021 *D sky130_fd_sc_hd__inv_2
*I *4:A I *C 3.5 2.5 *L 0.0023
*CAP
1 *3:Y 0.001
2 *1:1 0.002
3 *4:A 0.0005
4 *1:1 *2:1 0.0005
*RES
1 *3:Y *1:1 0.05
2 *1:1 *4:A 0.05
*END

*D_NET *2 0.0005
*CONN
*I ad:X O
*CAP
1 *2:1 *1:1 0.0005
*RES
1 ad:X *2:1 0.07
*END
";
        let spef = parse(text, Path::new("other.spef")).unwrap();
        assert_eq!(spef.units.time.si(1.0), 1e-9);
        assert_eq!(spef.ports, [Port { name: "vin".into(), direction: 'I', line: 24 }]);
        let victim = &spef.nets[0];
        assert_eq!(victim.name, "victim");
        assert_eq!(victim.connections[0].name, "vd:Y");
        assert_eq!(victim.connections[0].cell.as_deref(), Some("sky130_fd_sc_hd__inv_2"));
        assert_eq!(victim.connections[1].cell, None);
        assert_eq!(
            victim.caps[3],
            Cap {
                node: "victim:1".into(),
                other: Some("aggressor:1".into()),
                farads: 0.0005 / 1e12,
                rounding: 0.5e-4 / 1e12,
                line: 34
            }
        );
        assert_eq!(victim.resistors[1], Resistor { a: "victim:1".into(), b: "vr:A".into(), ohms: 50.0, line: 37 });
        assert!((victim.total - 4.2e-15).abs() < 1e-27);
    }

    // GARBLED FILES

    fn fails_at(text: &str, edited: String, line: usize, message: &str) {
        assert_ne!(edited, text, "{message}: the edit changed nothing");
        let error = read_back(&edited, &design("sky130_fd_sc_hd__inv_2")).unwrap_err();
        assert!(error.0.starts_with(&format!("{FILE}:{line}: ")), "{message}: {error}");
        assert!(error.0.contains(message), "{message}: {error}");
    }

    #[test]
    fn garbled_files_fail_with_file_and_line() {
        let (_, _, text) = written(4);
        let lines = text.lines().count();
        let victim_cap = "4 *1:1 *2:1 ";
        let aggressor_cap = "4 *2:1 *1:1 ";
        let cases = [
            (text.replacen("*END\n", "", 1), line_of(&text, "*D_NET *2", "*D_NET") - 1, "*D_NET victim of line"),
            (text[..text.rfind("*END").unwrap()].to_string(), lines - 1, "the file ends inside *D_NET"),
            (
                text[..text.find("*D_NET").unwrap()].to_string(),
                line_of(&text, "*PORTS", "aout") + 1,
                "ends before its first *D_NET",
            ),
            (text[..text.find("*R_UNIT").unwrap()].to_string(), line_of(&text, "*C_UNIT", ""), "no *R_UNIT line"),
            (text.replacen("*C_UNIT 1 FF\n", "", 1), line_of(&text, "*NAME_MAP", "") - 1, "no *C_UNIT line"),
            (text.replacen("*C_UNIT 1 FF", "*C_UNIT 1 AF", 1), line_of(&text, "*C_UNIT", ""), "cannot read *C_UNIT 1 AF"),
            (text.replacen("3 *1:1 ", "3 vx:Y ", 1), line_of(&text, "*D_NET *1", "3 *1:1 "), "node vx:Y is not on net victim"),
            (
                text.replacen("1 vd:Y *1:1", "1 vd:Z *1:1", 1),
                line_of(&text, "*D_NET *1", "1 vd:Y *1:1"),
                "node vd:Z is not on net victim",
            ),
            (text.replacen(victim_cap, "4 *1:1 *2:1 -", 1), line_of(&text, "*D_NET *1", victim_cap), "is negative"),
            (text.replacen(victim_cap, "4 *1:1 *2:1 x", 1), line_of(&text, "*D_NET *1", victim_cap), "is not a number"),
            (text.replacen("*D_NET *1 ", "*D_NET *1 1.2.3", 1), line_of(&text, "*D_NET *1", ""), "is not a number"),
            (text.replacen(victim_cap, "4 *1:1 *9:1 ", 1), line_of(&text, "*D_NET *1", victim_cap), "*9 is not in the *NAME_MAP"),
            (
                text.replacen(victim_cap, "4 *1:1 nonet:1 ", 1),
                line_of(&text, "*D_NET *1", victim_cap),
                "to nonet:1, a node of no net",
            ),
            (
                text.replacen(victim_cap, "4 *1:1 *1:2 ", 1),
                line_of(&text, "*D_NET *1", victim_cap),
                "joins two nodes of net victim",
            ),
            (text.replacen("*RES\n", "*INDUC\n", 1), line_of(&text, "*D_NET *1", "*RES"), "unknown keyword *INDUC"),
            (text.replacen("*PORTS\n", "*PORTS\n// ports\nvin X\n", 1), line_of(&text, "*PORTS", "") + 2, "direction X"),
        ];
        for (edited, line, message) in cases {
            fails_at(&text, edited, line, message);
        }
        let victim_line = line_of(&text, "*D_NET *1", victim_cap);
        let aggressor_line = line_of(&text, "*D_NET *2", aggressor_cap);
        let whole = |number: usize| text.lines().nth(number - 1).unwrap().to_string() + "\n";
        fails_at(&text, text.replacen(&whole(victim_line), "", 1), aggressor_line - 1, "listed in net aggressor only");
        fails_at(&text, text.replacen(&whole(aggressor_line), "", 1), victim_line, "listed in net victim only");
    }

    #[test]
    fn a_net_off_the_bench_ladder_fails_with_file_and_line() {
        let (_, _, text) = written(4);
        let victim = |needle: &str| line_of(&text, "*D_NET *1", needle);
        let conn = "*P vin I\n*I vd:A I *D sky130_fd_sc_hd__inv_2\n";
        let vin = text.find(conn).unwrap() + conn.len();
        let with_vin_cap = format!("{}*CAP\n1 vd:A 1.000000e0\n{}", &text[..vin], &text[vin..]);
        let cases = [
            (text.replacen("2 *1:1 *1:2 ", "2 *1:1 *1:3 ", 1), victim("2 *1:1 *1:2 "), "a gap in the segments of net victim"),
            (text.replacen("3 *1:1 ", "3 *1:9 ", 1), victim("3 *1:1 "), "node victim:9 is not on the ladder"),
            (text.replacen("3 *1:1 ", "3 *1:01 ", 1), victim("3 *1:1 "), "node victim:01 is not on the ladder"),
            (text.replacen("4 *1:1 *2:1 ", "4 *1:1 *2:2 ", 1), victim("4 *1:1 *2:1 "), "not the facing node"),
            (text.replacen("4 *1:1 *2:1 ", "4 *1:1 ar:A ", 1), victim("4 *1:1 *2:1 "), "not the facing node"),
            (with_vin_cap, line_of(&text, "*P vin I", "") + 3, "capacitance on net vin"),
            (
                text.replacen("*D_NET *3 0.000000e0", "*D_NET *3 1.000000e-3", 1),
                line_of(&text, "*D_NET *3", ""),
                "capacitance on net vin",
            ),
            (
                text.replacen("*I vr:A I *D sky130_fd_sc_hd__inv_2", "*I vr:A I *D sky130_fd_sc_hd__inv_4", 1),
                victim("*I vr:A"),
                "not a pin of net victim",
            ),
            (text.replacen("*I vr:A I", "*I vr:A O", 1), victim("*I vr:A"), "not a pin of net victim"),
            (text.replacen("*I vd:A I", "*I vd:A I\n*I vr:A I", 1), line_of(&text, "*P vin I", "") + 2, "not a pin of net vin"),
            (
                text.replacen("*P vin I\n*I vd:A", "*I vd:A", 1).replacen("1 vin vd:A", "1 vd:A vin:1", 1),
                line_of(&text, "*D_NET *3", ""),
                "net vin has no *CONN for vin",
            ),
            (
                text.replacen("\nvout O\n", "\nvout I\n", 1),
                line_of(&text, "*PORTS", "vout"),
                "port vout I is not a port of the bench",
            ),
            (text.replacen("*3 vin", "*3 vin2", 1), line_of(&text, "*D_NET *3", ""), "net vin2 is not a net of the bench"),
        ];
        for (edited, line, message) in cases {
            fails_at(&text, edited, line, message);
        }
    }

    #[test]
    fn coupling_values_must_agree_to_rounding_in_either_net() {
        let (design, _, text) = written(4);
        let victim = line_of(&text, "*D_NET *1", "4 *1:1 *2:1 ");
        let aggressor = line_of(&text, "*D_NET *2", "4 *2:1 *1:1 ");
        let value = text.lines().nth(victim - 1).unwrap().split_whitespace().last().unwrap().to_string();
        let (number, rounding) = super::value(&value).unwrap();
        for (steps, holds) in [(2.0, true), (-2.0, true), (4.0, false), (-4.0, false)] {
            let changed = format!("{:.6e}", number + steps * rounding);
            for (line, prefix) in [(victim, "4 *1:1 *2:1 "), (aggressor, "4 *2:1 *1:1 ")] {
                let edited = text.replacen(&format!("{prefix}{value}"), &format!("{prefix}{changed}"), 1);
                assert_ne!(edited, text);
                let result = read_back(&edited, &design);
                assert_eq!(result.is_ok(), holds, "{line} {changed}: {result:?}");
                if !holds {
                    let error = result.unwrap_err();
                    assert!(error.0.starts_with(&format!("{FILE}:{aggressor}: coupling capacitor at node 1 is ")), "{error}");
                }
            }
        }
    }

    #[test]
    fn bad_values_are_not_written() {
        let design = design("sky130_fd_sc_hd__inv_2");
        for (index, bad) in [(0, -1.0), (0, f64::NAN), (41, -1e-15), (43, f64::INFINITY)] {
            let mut net = varied(20);
            match &mut net.elements[index] {
                Element::Resistor { ohms, .. } => *ohms = bad,
                Element::Capacitor { farads, .. } => *farads = bad,
            }
            let error = write(&design, &net).unwrap_err();
            assert!(error.0.contains("must be finite and not negative"), "{error}");
        }
        let mut net = varied(2);
        if let Element::Capacitor { b, .. } = &mut net.elements[5] {
            *b = "x7".into();
        }
        assert!(write(&design, &net).unwrap_err().0.contains("node x7, which is not on the coupled line"));
    }

    #[test]
    fn a_missing_file_names_its_path() {
        let error = read("tests/cases/spef/no-such.spef").unwrap_err();
        assert!(error.0.contains("no-such.spef"), "{error}");
    }

    // OPENSTA AS A SECOND READER

    fn wire_femtofarads(report: &str, net: &str) -> f64 {
        let section = report
            .split("Net ")
            .find(|part| part.starts_with(&format!("{net}\n")))
            .unwrap_or_else(|| panic!("no report of net {net}:\n{report}"));
        let line = section
            .lines()
            .find(|line| line.trim_start().starts_with("Wire capacitance:"))
            .unwrap_or_else(|| panic!("no wire capacitance of {net}:\n{section}"));
        let value = line.split(':').nth(1).unwrap().split_whitespace().next().unwrap();
        value.parse().unwrap_or_else(|_| panic!("{line}"))
    }

    #[test]
    fn opensta_reads_the_written_files() {
        let kits = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits folder");
        for victim in ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__a21oi_1"] {
            let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-scratch/spef-opensta").join(victim);
            crate::files::create_dir_all(&folder).unwrap();
            let design = design(victim);
            let net = varied(20);
            crate::files::write(folder.join("bench.v"), design.verilog()).unwrap();
            crate::files::write(folder.join("line.spef"), write(&design, &net).unwrap()).unwrap();
            let script = format!(
                "read_liberty {kits}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib\n\
                 read_verilog bench.v\nlink_design bench\nread_spef line.spef\nset_cmd_units -capacitance fF\n\
                 report_parasitic_annotation -report_unannotated\nreport_net -digits 6 victim\nreport_net -digits 6 aggressor\n"
            );
            crate::files::write(folder.join("script.tcl"), script).unwrap();

            let output = Command::new("sta")
                .args(["-no_init", "-no_splash", "-exit", "script.tcl"])
                .current_dir(&folder)
                .output()
                .expect("sta must be on the path");
            let report = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
            eprintln!("{victim}:\n{report}");
            assert!(output.status.success(), "{report}");
            assert!(!report.lines().any(|line| line.starts_with("Warning") || line.starts_with("Error")), "{report}");
            assert!(report.contains("Found 0 unannotated drivers."), "{report}");
            assert!(report.contains("Found 0 partially unannotated drivers."), "{report}");

            for (name, line) in [(VICTIM, 'v'), (AGGRESSOR, 'a')] {
                let total = net.total_farads(|a, b| a.starts_with(line) || b.starts_with(line)) * 1e15;
                let read = wire_femtofarads(&report, name);
                assert!((read / total - 1.0).abs() < 1e-5, "{name}: OpenSTA {read} fF, line {total} fF");
            }
        }
    }
}
