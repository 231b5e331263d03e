use super::text::{located, name, number, strip_comment};
use crate::error::{Error, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{all_consuming, map, opt};
use nom::multi::separated_list1;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

/// `height TYPES Z THICKNESS`, um.
#[derive(Debug, Clone, PartialEq)]
pub struct Height {
    pub line: usize,
    pub types: Vec<String>,
    pub z_bottom: f64,
    pub thickness: f64,
}

/// The `variants` line in force over a statement (the style line when none).
#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub line: usize,
    pub text: String,
}

/// `resist TYPES[/PLANE] VALUE [FRACTION]`; the value is None for `None`.
#[derive(Debug, Clone, PartialEq)]
pub struct Resist {
    pub line: usize,
    pub types: Vec<String>,
    pub plane: Option<String>,
    pub milliohm_per_square: Option<f64>,
    pub block: Block,
}

/// `defaultoverlap TYPES PLANE UNDER_TYPES UNDER_PLANE VALUE`, aF/um^2.
#[derive(Debug, Clone, PartialEq)]
pub struct Overlap {
    pub line: usize,
    pub types: Vec<String>,
    pub plane: String,
    pub under_types: Vec<String>,
    pub under_plane: String,
    pub af_per_um2: f64,
}

/// `defaultareacap TYPES PLANE [UNDER_TYPES UNDER_PLANE] VALUE`, aF/um^2.
#[derive(Debug, Clone, PartialEq)]
pub struct AreaCap {
    pub line: usize,
    pub types: Vec<String>,
    pub plane: String,
    pub under: Option<(Vec<String>, String)>,
    pub af_per_um2: f64,
}

/// The extract section of a Magic tech file, first style, nominal variant `()` only.
#[derive(Debug, Clone, PartialEq)]
pub struct Extract {
    pub file: String,
    pub first_line: usize,
    pub last_line: usize,
    pub units_line: usize,
    pub heights: Vec<Height>,
    pub resists: Vec<Resist>,
    pub overlaps: Vec<Overlap>,
    pub areacaps: Vec<AreaCap>,
}

// STATEMENT PARSERS

fn type_list(input: &str) -> IResult<&str, Vec<&str>> {
    separated_list1(char(','), name).parse(input)
}

fn height_statement(input: &str) -> IResult<&str, (Vec<&str>, f64, f64)> {
    let (rest, (_, _, types, _, z_bottom, _, thickness)) =
        all_consuming((tag("height"), space1, type_list, space1, number, space1, number)).parse(input)?;
    Ok((rest, (types, z_bottom, thickness)))
}

type ResistFields<'a> = (Vec<&'a str>, Option<&'a str>, Option<f64>);

fn resist_statement(input: &str) -> IResult<&str, ResistFields<'_>> {
    let types = alt((delimited(char('('), type_list, char(')')), type_list));
    let plane = opt(preceded(char('/'), name));
    let value = alt((map(tag("None"), |_| None), map(number, Some)));
    let fraction = opt(preceded(space1, number));
    let (rest, (_, _, types, plane, _, value, _)) =
        all_consuming((tag("resist"), space1, types, plane, space1, value, fraction)).parse(input)?;
    Ok((rest, (types, plane, value)))
}

type OverlapFields<'a> = (Vec<&'a str>, &'a str, Vec<&'a str>, &'a str, f64);

fn overlap_statement(input: &str) -> IResult<&str, OverlapFields<'_>> {
    let (rest, (_, _, types, _, plane, _, under_types, _, under_plane, _, value)) = all_consuming((
        tag("defaultoverlap"),
        space1,
        type_list,
        space1,
        name,
        space1,
        type_list,
        space1,
        name,
        space1,
        number,
    ))
    .parse(input)?;
    Ok((rest, (types, plane, under_types, under_plane, value)))
}

type AreaCapFields<'a> = (Vec<&'a str>, &'a str, Option<(Vec<&'a str>, &'a str)>, f64);

fn areacap_statement(input: &str) -> IResult<&str, AreaCapFields<'_>> {
    let plain = map(number, |value| (None, value));
    let under = map(
        (type_list, space1, name, space1, number),
        |(types, _, plane, _, value)| (Some((types, plane)), value),
    );
    let (rest, (_, _, types, _, plane, _, (under, value))) = all_consuming((
        tag("defaultareacap"),
        space1,
        type_list,
        space1,
        name,
        space1,
        alt((plain, under)),
    ))
    .parse(input)?;
    Ok((rest, (types, plane, under, value)))
}

/// Variant names of a `variants` list; None stands for `*`.
fn variant_list(input: &str) -> IResult<&str, Option<Vec<&str>>> {
    let one = delimited(
        char('('),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
        char(')'),
    );
    let list = separated_list1((space0, char(','), space0), one);
    alt((map(char('*'), |_| None), map(list, Some))).parse(input)
}

fn variants_statement(input: &str) -> IResult<&str, Option<Vec<&str>>> {
    let (rest, (_, _, list)) = all_consuming((tag("variants"), space1, variant_list)).parse(input)?;
    Ok((rest, list))
}

type StyleFields<'a> = (&'a str, Option<Option<Vec<&'a str>>>);

fn style_statement(input: &str) -> IResult<&str, StyleFields<'_>> {
    let variants = opt(preceded((space1, tag("variants"), space1), variant_list));
    let (rest, (_, _, style, variants)) = all_consuming((tag("style"), space1, name, variants)).parse(input)?;
    Ok((rest, (style, variants)))
}

fn units_statement(input: &str) -> IResult<&str, &str> {
    let (rest, (_, _, units)) = all_consuming((tag("units"), space1, name)).parse(input)?;
    Ok((rest, units))
}

fn owned(list: &[&str]) -> Vec<String> {
    list.iter().map(|item| item.to_string()).collect()
}

// SECTION READER

/// Statements joined over trailing-backslash continuations, each with its first line number.
fn statements(lines: &[&str], first_index: usize) -> Vec<(usize, String)> {
    let mut joined = Vec::new();
    let mut pending: Option<(usize, String)> = None;
    for (offset, raw) in lines.iter().enumerate() {
        let content = strip_comment(raw).trim();
        let (text, continues) = match content.strip_suffix('\\') {
            Some(head) => (head.trim(), true),
            None => (content, false),
        };
        let entry = pending.get_or_insert_with(|| (first_index + offset + 1, String::new()));
        if !entry.1.is_empty() && !text.is_empty() {
            entry.1.push(' ');
        }
        entry.1.push_str(text);
        if !continues {
            joined.extend(pending.take());
        }
    }
    joined.extend(pending);
    joined.retain(|(_, text)| !text.is_empty());
    joined
}

pub fn parse(file: &str, text: &str) -> Result<Extract> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|line| strip_comment(line).trim() == "extract")
        .ok_or_else(|| {
            Error(format!(
                "{file}: no extract section (a line `extract`) in {} lines",
                lines.len()
            ))
        })?;
    let first_line = start + 1;
    let end = lines[start + 1..]
        .iter()
        .position(|line| strip_comment(line).trim() == "end")
        .map(|offset| start + 1 + offset)
        .ok_or_else(|| {
            located(
                file,
                first_line,
                format!(
                    "extract section has no closing `end`; the file ends at line {} (truncated?)",
                    lines.len()
                ),
            )
        })?;
    let last_line = end + 1;

    let mut extract = Extract {
        file: file.to_string(),
        first_line,
        last_line,
        units_line: 0,
        heights: Vec::new(),
        resists: Vec::new(),
        overlaps: Vec::new(),
        areacaps: Vec::new(),
    };
    let mut style_seen = false;
    let mut nominal = true;
    let mut block = Block {
        line: first_line,
        text: "extract".to_string(),
    };

    for (line, statement) in statements(&lines[start + 1..end], start + 1) {
        let keyword = statement.split_whitespace().next().unwrap_or("");
        let garbled = |expected: &str| located(file, line, format!("does not parse as `{expected}`: `{statement}`"));
        match keyword {
            "style" => {
                // Only the first style is Magic's default; later styles are not read.
                if style_seen {
                    break;
                }
                let (_, (_, variants)) =
                    style_statement(&statement).map_err(|_| garbled("style NAME [variants (),(...)]"))?;
                if let Some(Some(list)) = &variants
                    && !list.contains(&"")
                {
                    return Err(located(
                        file,
                        line,
                        "the first extract style has no nominal variant `()`",
                    ));
                }
                style_seen = true;
                nominal = true;
                block = Block {
                    line,
                    text: statement.clone(),
                };
            }
            "variants" => {
                let (_, list) = variants_statement(&statement).map_err(|_| garbled("variants (),(...) | *"))?;
                nominal = match list {
                    None => true,
                    Some(names) => names.contains(&""),
                };
                block = Block {
                    line,
                    text: statement.clone(),
                };
            }
            "units" => {
                let (_, units) = units_statement(&statement).map_err(|_| garbled("units NAME"))?;
                if units != "microns" {
                    return Err(located(
                        file,
                        line,
                        format!("extract units are `{units}`; only `microns` is read"),
                    ));
                }
                extract.units_line = line;
            }
            "height" if nominal => {
                let (_, (types, z_bottom, thickness)) =
                    height_statement(&statement).map_err(|_| garbled("height TYPES Z THICKNESS"))?;
                extract.heights.push(Height {
                    line,
                    types: owned(&types),
                    z_bottom,
                    thickness,
                });
            }
            "resist" if nominal => {
                let (_, (types, plane, value)) =
                    resist_statement(&statement).map_err(|_| garbled("resist TYPES[/PLANE] MILLIOHMS [FRACTION]"))?;
                extract.resists.push(Resist {
                    line,
                    types: owned(&types),
                    plane: plane.map(str::to_string),
                    milliohm_per_square: value,
                    block: block.clone(),
                });
            }
            "defaultoverlap" if nominal => {
                let (_, (types, plane, under_types, under_plane, value)) = overlap_statement(&statement)
                    .map_err(|_| garbled("defaultoverlap TYPES PLANE UNDER_TYPES UNDER_PLANE AF_PER_UM2"))?;
                extract.overlaps.push(Overlap {
                    line,
                    types: owned(&types),
                    plane: plane.to_string(),
                    under_types: owned(&under_types),
                    under_plane: under_plane.to_string(),
                    af_per_um2: value,
                });
            }
            "defaultareacap" if nominal => {
                let (_, (types, plane, under, value)) = areacap_statement(&statement)
                    .map_err(|_| garbled("defaultareacap TYPES PLANE [UNDER_TYPES UNDER_PLANE] AF_PER_UM2"))?;
                extract.areacaps.push(AreaCap {
                    line,
                    types: owned(&types),
                    plane: plane.to_string(),
                    under: under.map(|(types, plane)| (owned(&types), plane.to_string())),
                    af_per_um2: value,
                });
            }
            _ => {}
        }
    }

    if !style_seen {
        return Err(located(
            file,
            first_line,
            format!("extract section (lines {first_line}-{last_line}) has no style line"),
        ));
    }
    if extract.units_line == 0 {
        return Err(located(
            file,
            first_line,
            format!(
                "extract section (lines {first_line}-{last_line}) has no `units microns` line, so its heights are not in um"
            ),
        ));
    }
    Ok(extract)
}

// LOOKUPS

fn only_one<'a, T>(extract: &Extract, found: Vec<&'a T>, line_of: impl Fn(&T) -> usize, what: &str) -> Result<&'a T> {
    match found.as_slice() {
        [one] => Ok(one),
        [] => Err(located(
            &extract.file,
            extract.first_line,
            format!(
                "no {what} in the extract section (lines {}-{})",
                extract.first_line, extract.last_line
            ),
        )),
        many => {
            let lines: Vec<String> = many.iter().map(|item| line_of(item).to_string()).collect();
            Err(located(
                &extract.file,
                line_of(many[0]),
                format!("{what} is given on several lines: {}", lines.join(", ")),
            ))
        }
    }
}

fn has(list: &[String], item: &str) -> bool {
    list.iter().any(|entry| entry == item)
}

impl Extract {
    pub fn height(&self, magic_type: &str) -> Result<&Height> {
        let found = self.heights.iter().filter(|h| has(&h.types, magic_type)).collect();
        only_one(self, found, |h| h.line, &format!("height line for type {magic_type}"))
    }

    /// The nominal sheet resistance line of TYPE/PLANE and its milliohm/sq; `None` as its value is refused.
    pub fn resist(&self, magic_type: &str, plane: &str) -> Result<(&Resist, f64)> {
        let found = self
            .resists
            .iter()
            .filter(|r| has(&r.types, magic_type) && r.plane.as_deref() == Some(plane))
            .collect();
        let what = format!("nominal resist line for ({magic_type})/{plane}");
        let resist = only_one(self, found, |r| r.line, &what)?;
        match resist.milliohm_per_square {
            Some(value) => Ok((resist, value)),
            None => Err(located(
                &self.file,
                resist.line,
                format!("{what} gives no value (None)"),
            )),
        }
    }

    pub fn overlap(&self, upper: (&str, &str), lower: (&str, &str)) -> Result<&Overlap> {
        let found = self
            .overlaps
            .iter()
            .filter(|o| {
                has(&o.types, upper.0) && o.plane == upper.1 && has(&o.under_types, lower.0) && o.under_plane == lower.1
            })
            .collect();
        let what = format!(
            "nominal defaultoverlap line for {} {} over {} {}",
            upper.0, upper.1, lower.0, lower.1
        );
        only_one(self, found, |o| o.line, &what)
    }

    /// The nominal area capacitance of TYPE/PLANE to substrate (the three-field form).
    pub fn areacap(&self, magic_type: &str, plane: &str) -> Result<&AreaCap> {
        let found = self
            .areacaps
            .iter()
            .filter(|a| a.under.is_none() && has(&a.types, magic_type) && a.plane == plane)
            .collect();
        only_one(
            self,
            found,
            |a| a.line,
            &format!("nominal defaultareacap line for {magic_type} {plane}"),
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "tech\nend\n\nextract\n style demo variants (),(slow)\n units microns\n height allm1  1.0 0.5\n height allm2 \\\n   2.0 0.5\nvariants (slow)\n resist (allm1)/metal1 200\nvariants (),(fast)\n resist (allm1)/metal1 100 0.5\n defaultoverlap allm2 metal2 allm1 metal1 50.0\n defaultareacap allm1 metal1 30\n defaultareacap nwell well dnwell dwell 120\nvariants *\n resist blocktypes None\nend\n";

    #[test]
    fn reads_nominal_block_only() {
        let extract = parse("sample.tech", SAMPLE).unwrap();
        assert_eq!((extract.first_line, extract.last_line, extract.units_line), (4, 19, 6));
        let (resist, milliohm) = extract.resist("allm1", "metal1").unwrap();
        assert_eq!((milliohm, resist.line, resist.block.line), (100.0, 13, 12));
        let height = extract.height("allm2").unwrap();
        assert_eq!((height.line, height.z_bottom, height.thickness), (8, 2.0, 0.5));
        assert_eq!(
            extract
                .overlap(("allm2", "metal2"), ("allm1", "metal1"))
                .unwrap()
                .af_per_um2,
            50.0
        );
        assert_eq!(extract.areacap("allm1", "metal1").unwrap().line, 15);
        assert_eq!(extract.areacaps.len(), 2);
    }

    #[test]
    fn missing_and_doubled_lines_fail() {
        let extract = parse("sample.tech", SAMPLE).unwrap();
        let missing = extract.height("allm3").unwrap_err().0;
        assert!(
            missing.starts_with("sample.tech:4: no height line for type allm3"),
            "{missing}"
        );
        let none = extract.resist("blocktypes", "x").unwrap_err().0;
        assert!(none.contains("no nominal resist line"), "{none}");

        let doubled = SAMPLE.replace(
            " height allm1  1.0 0.5\n",
            " height allm1  1.0 0.5\n height allm1 1.1 0.5\n",
        );
        let message = parse("sample.tech", &doubled).unwrap().height("allm1").unwrap_err().0;
        assert!(
            message.contains("sample.tech:7: height line for type allm1 is given on several lines: 7, 8"),
            "{message}"
        );
    }

    #[test]
    fn garbled_lines_fail_with_line() {
        let cases = [
            (" height allm1  1.0 0.5\n", " height allm1  1.0x 0.5\n", 7),
            (" height allm1  1.0 0.5\n", " height allm1  1.0\n", 7),
            (" resist (allm1)/metal1 100 0.5\n", " resist (allm1)/metal1 1o0\n", 13),
            (
                " defaultareacap allm1 metal1 30\n",
                " defaultareacap allm1 metal1 3,0\n",
                15,
            ),
            (" units microns\n", " units lambda\n", 6),
        ];
        for (good, bad, line) in cases {
            let message = parse("sample.tech", &SAMPLE.replace(good, bad)).unwrap_err().0;
            assert!(message.starts_with(&format!("sample.tech:{line}: ")), "{message}");
        }
    }

    #[test]
    fn garbled_resist_outside_nominal_is_not_read() {
        let text = SAMPLE.replace(" resist (allm1)/metal1 200\n", " resist (allm1)/metal1 2x0\n");
        assert!(parse("sample.tech", &text).is_ok());
    }

    #[test]
    fn unclosed_section_fails() {
        let cut = &SAMPLE[..SAMPLE.find("variants *").unwrap()];
        let message = parse("sample.tech", cut).unwrap_err().0;
        assert!(
            message.starts_with("sample.tech:4: extract section has no closing `end`; the file ends at line 16"),
            "{message}"
        );
        assert!(
            parse("sample.tech", "tech\nend\n")
                .unwrap_err()
                .0
                .contains("no extract section")
        );
    }
}
