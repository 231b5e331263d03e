use super::text::{Found, located, number, strip_comment};
use crate::error::{Error, Result};
use nom::bytes::complete::tag;
use nom::character::complete::{multispace0, multispace1};
use nom::combinator::{all_consuming, consumed};
use nom::multi::many1;
use nom::sequence::preceded;
use nom::{IResult, Offset, Parser};

/// One `;`-terminated statement; `text` keeps the line breaks so offsets map back to lines.
#[derive(Debug, Clone, PartialEq)]
pub struct Statement {
    pub line: usize,
    pub text: String,
}

impl Statement {
    fn keyword(&self) -> &str {
        self.text.split_whitespace().next().unwrap_or("")
    }

    fn line_at(&self, offset: usize) -> usize {
        self.line + self.text[..offset].matches('\n').count()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct LayerBlock {
    pub name: String,
    pub line: usize,
    pub end_line: usize,
    pub statements: Vec<Statement>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TechLef {
    pub file: String,
    pub layers: Vec<LayerBlock>,
}

// BLOCK READER

/// `LAYER NAME` opens a block (VIA blocks' `LAYER NAME ;` do not) and `END NAME` closes it.
pub fn parse(file: &str, text: &str) -> Result<TechLef> {
    let mut layers = Vec::new();
    let mut open: Option<LayerBlock> = None;
    let mut pending: Option<Statement> = None;
    let mut quoted = false;
    let mut last_line = 0;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        last_line = line;
        let content = strip_comment(raw);
        let words: Vec<&str> = content.split_whitespace().collect();

        let Some(block) = open.as_mut() else {
            if let ["LAYER", layer] = words.as_slice()
                && !layer.contains(';')
            {
                open = Some(LayerBlock {
                    name: layer.to_string(),
                    line,
                    end_line: 0,
                    statements: Vec::new(),
                });
            }
            continue;
        };

        if let ["END", closing] = words.as_slice() {
            if let Some(unclosed) = &pending {
                return Err(located(
                    file,
                    unclosed.line,
                    format!("statement in LAYER {} has no `;` before END at line {line}", block.name),
                ));
            }
            if *closing != block.name {
                return Err(located(
                    file,
                    line,
                    format!(
                        "END {closing} inside LAYER {} (opened at line {})",
                        block.name, block.line
                    ),
                ));
            }
            block.end_line = line;
            layers.extend(open.take());
            continue;
        }

        // Split at `;` outside quotes; a statement keeps one newline per line it spans.
        if let Some(statement) = pending.as_mut() {
            statement.text.push('\n');
        }
        for c in raw.chars() {
            if c == '"' {
                quoted = !quoted;
            }
            if !quoted && c == '#' {
                break;
            }
            if !quoted && c == ';' {
                if let Some(mut statement) = pending.take() {
                    statement.text.truncate(statement.text.trim_end().len());
                    block.statements.push(statement);
                }
                continue;
            }
            match pending.as_mut() {
                Some(statement) => statement.text.push(c),
                None if !c.is_whitespace() => {
                    pending = Some(Statement {
                        line,
                        text: c.to_string(),
                    })
                }
                None => {}
            }
        }
    }

    if let Some(block) = open {
        return Err(located(
            file,
            block.line,
            format!(
                "LAYER {} has no END {}; the file ends at line {last_line} (truncated?)",
                block.name, block.name
            ),
        ));
    }
    Ok(TechLef {
        file: file.to_string(),
        layers,
    })
}

// STATEMENT PARSERS

fn width_statement(input: &str) -> IResult<&str, f64> {
    let (rest, (_, _, width, _)) = all_consuming((tag("WIDTH"), multispace1, number, multispace0)).parse(input)?;
    Ok((rest, width))
}

fn rpersq_statement(input: &str) -> IResult<&str, f64> {
    let (rest, (_, _, _, _, value, _)) = all_consuming((
        tag("RESISTANCE"),
        multispace1,
        tag("RPERSQ"),
        multispace1,
        number,
        multispace0,
    ))
    .parse(input)?;
    Ok((rest, value))
}

/// Offset of the row in the statement, its width, its spacings.
type SpacingRow = (usize, f64, Vec<f64>);

/// Rows of `SPACINGTABLE PARALLELRUNLENGTH L... WIDTH W S... ...`.
fn spacing_table(input: &str) -> IResult<&str, Vec<SpacingRow>> {
    let lengths = many1(preceded(multispace1, number));
    let row = preceded(
        multispace1,
        consumed((tag("WIDTH"), multispace1, number, many1(preceded(multispace1, number)))),
    );
    let (rest, (_, _, _, _, rows, _)) = all_consuming((
        tag("SPACINGTABLE"),
        multispace1,
        tag("PARALLELRUNLENGTH"),
        lengths,
        many1(row),
        multispace0,
    ))
    .parse(input)?;
    let rows = rows
        .into_iter()
        .map(|(text, (_, _, width, spacings))| (input.offset(text), width, spacings))
        .collect();
    Ok((rest, rows))
}

// LOOKUPS

impl TechLef {
    pub fn layer(&self, layer: &str) -> Result<&LayerBlock> {
        let found: Vec<&LayerBlock> = self.layers.iter().filter(|block| block.name == layer).collect();
        match found.as_slice() {
            [one] => Ok(one),
            [] => {
                let known: Vec<&str> = self.layers.iter().map(|block| block.name.as_str()).collect();
                Err(Error(format!(
                    "{}: no LAYER {layer}; its layers: {}",
                    self.file,
                    known.join(", ")
                )))
            }
            many => Err(located(
                &self.file,
                many[1].line,
                format!("LAYER {layer} is given twice (also at line {})", many[0].line),
            )),
        }
    }

    fn statement<'a>(&self, block: &'a LayerBlock, keyword: &str) -> Result<&'a Statement> {
        let found: Vec<&'a Statement> = block.statements.iter().filter(|s| s.keyword() == keyword).collect();
        match found.as_slice() {
            [one] => Ok(one),
            [] => Err(located(
                &self.file,
                block.line,
                format!(
                    "LAYER {} (lines {}-{}) has no {keyword} statement",
                    block.name, block.line, block.end_line
                ),
            )),
            many => Err(located(
                &self.file,
                many[1].line,
                format!("LAYER {} has a second {keyword} statement", block.name),
            )),
        }
    }

    fn garbled(&self, statement: &Statement, expected: &str) -> Error {
        located(
            &self.file,
            statement.line,
            format!(
                "does not parse as `{expected}`: `{}`",
                statement.text.replace('\n', " ")
            ),
        )
    }

    pub fn width(&self, layer: &str) -> Result<Found> {
        let statement = self.statement(self.layer(layer)?, "WIDTH")?;
        let (_, value) = width_statement(&statement.text).map_err(|_| self.garbled(statement, "WIDTH W ;"))?;
        Ok(Found {
            value,
            line: statement.line,
        })
    }

    /// The first spacing of the SPACINGTABLE row `WIDTH 0`, on the line of that row. A layer
    /// without a table gives its plain `SPACING S ;` statement.
    pub fn min_spacing(&self, layer: &str) -> Result<Found> {
        let block = self.layer(layer)?;
        if !block.statements.iter().any(|each| each.keyword() == "SPACINGTABLE") {
            let plain: Vec<&Statement> = block.statements.iter().filter(|each| each.keyword() == "SPACING" && width_statement(&each.text.replacen("SPACING", "WIDTH", 1)).is_ok()).collect();
            return match plain.as_slice() {
                [one] => {
                    let (_, value) = width_statement(&one.text.replacen("SPACING", "WIDTH", 1)).map_err(|_| self.garbled(one, "SPACING S ;"))?;
                    Ok(Found { value, line: one.line })
                }
                [] => Err(located(&self.file, block.line, format!("LAYER {} (lines {}-{}) has no SPACINGTABLE and no plain SPACING statement", block.name, block.line, block.end_line))),
                many => Err(located(&self.file, many[1].line, format!("LAYER {} has a second plain SPACING statement", block.name))),
            };
        }
        let statement = self.statement(block, "SPACINGTABLE")?;
        let (_, rows) = spacing_table(&statement.text)
            .map_err(|_| self.garbled(statement, "SPACINGTABLE PARALLELRUNLENGTH L... WIDTH W S... ;"))?;
        let (offset, width, spacings) = &rows[0];
        let line = statement.line_at(*offset);
        if *width != 0.0 {
            return Err(located(
                &self.file,
                line,
                format!("the first SPACINGTABLE row of {layer} is WIDTH {width}, not WIDTH 0"),
            ));
        }
        Ok(Found {
            value: spacings[0],
            line,
        })
    }

    pub fn rpersq(&self, layer: &str) -> Result<Found> {
        let block = self.layer(layer)?;
        let found: Vec<&Statement> = block
            .statements
            .iter()
            .filter(|s| s.keyword() == "RESISTANCE" && s.text.split_whitespace().nth(1) == Some("RPERSQ"))
            .collect();
        let statement = match found.as_slice() {
            [one] => *one,
            [] => {
                return Err(located(
                    &self.file,
                    block.line,
                    format!(
                        "LAYER {layer} (lines {}-{}) has no RESISTANCE RPERSQ statement",
                        block.line, block.end_line
                    ),
                ));
            }
            many => {
                return Err(located(
                    &self.file,
                    many[1].line,
                    format!("LAYER {layer} has a second RESISTANCE RPERSQ"),
                ));
            }
        };
        let (_, value) =
            rpersq_statement(&statement.text).map_err(|_| self.garbled(statement, "RESISTANCE RPERSQ R ;"))?;
        Ok(Found {
            value,
            line: statement.line,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "VERSION 5.7 ;\nLAYER m1\n  TYPE ROUTING ;\n  WIDTH 0.2 ;   # rule 1\n  # SPACING 0.2 ;\n  SPACINGTABLE\n     PARALLELRUNLENGTH 0\n     WIDTH 0 0.21\n     WIDTH 3 0.4 ;\n  RESISTANCE RPERSQ 0.1 ;\nEND m1\n\nVIA v1 DEFAULT\n  LAYER m1 ;\nEND v1\n";

    #[test]
    fn reads_width_spacing_and_rpersq_with_lines() {
        let lef = parse("sample.lef", SAMPLE).unwrap();
        assert_eq!(lef.layers.len(), 1);
        assert_eq!(lef.width("m1").unwrap(), Found { value: 0.2, line: 4 });
        assert_eq!(lef.min_spacing("m1").unwrap(), Found { value: 0.21, line: 8 });
        assert_eq!(lef.rpersq("m1").unwrap(), Found { value: 0.1, line: 10 });
    }

    #[test]
    fn a_layer_without_a_table_gives_its_plain_spacing() {
        let plain = SAMPLE.replace("  SPACINGTABLE\n     PARALLELRUNLENGTH 0\n     WIDTH 0 0.21\n     WIDTH 3 0.4 ;\n", "  SPACING 1.64 ;\n  SPACING 2 ENDOFLINE 1 WITHIN 0.5 ;\n");
        let lef = parse("sample.lef", &plain).unwrap();
        assert_eq!(lef.min_spacing("m1").unwrap(), Found { value: 1.64, line: 6 });
        let none = plain.replace("  SPACING 1.64 ;\n", "");
        let message = parse("sample.lef", &none).unwrap().min_spacing("m1").unwrap_err().0;
        assert!(message.contains("sample.lef:2") && message.contains("no SPACINGTABLE and no plain SPACING"), "{message}");
        let twice = plain.replace("  SPACING 1.64 ;\n", "  SPACING 1.64 ;\n  SPACING 1.7 ;\n");
        let message = parse("sample.lef", &twice).unwrap().min_spacing("m1").unwrap_err().0;
        assert!(message.contains("sample.lef:7") && message.contains("second plain SPACING"), "{message}");
        // the table wins where both stand
        let both = SAMPLE.replace("  RESISTANCE", "  SPACING 0.5 ;\n  RESISTANCE");
        assert_eq!(parse("sample.lef", &both).unwrap().min_spacing("m1").unwrap().value, 0.21);
    }

    #[test]
    fn quoted_semicolon_and_hash_stay_in_the_statement() {
        let text = SAMPLE.replace(
            "  TYPE ROUTING ;\n",
            "  TYPE ROUTING ;\n  PROPERTY LEF58_TYPE \"TYPE A ; # B\" ;\n",
        );
        let lef = parse("sample.lef", &text).unwrap();
        let property = lef.layers[0]
            .statements
            .iter()
            .find(|s| s.keyword() == "PROPERTY")
            .unwrap();
        assert_eq!(property.text, "PROPERTY LEF58_TYPE \"TYPE A ; # B\"");
        assert_eq!(lef.layers[0].statements.len(), 5);
        assert_eq!(lef.width("m1").unwrap(), Found { value: 0.2, line: 5 });
    }

    #[test]
    fn faults_fail_with_file_and_line() {
        let garbled = SAMPLE.replace("WIDTH 0.2 ;", "WIDTH 0.2.1 ;");
        let message = parse("sample.lef", &garbled).unwrap().width("m1").unwrap_err().0;
        assert!(
            message.starts_with("sample.lef:4: does not parse as `WIDTH W ;`"),
            "{message}"
        );

        let first_row = SAMPLE.replace("WIDTH 0 0.21", "WIDTH 1 0.21");
        let message = parse("sample.lef", &first_row)
            .unwrap()
            .min_spacing("m1")
            .unwrap_err()
            .0;
        assert!(
            message.starts_with("sample.lef:8: the first SPACINGTABLE row of m1 is WIDTH 1"),
            "{message}"
        );

        let cut = &SAMPLE[..SAMPLE.find("END m1").unwrap()];
        let message = parse("sample.lef", cut).unwrap_err().0;
        assert!(
            message.starts_with("sample.lef:2: LAYER m1 has no END m1; the file ends at line 10"),
            "{message}"
        );

        let unclosed = SAMPLE.replace("RESISTANCE RPERSQ 0.1 ;", "RESISTANCE RPERSQ 0.1");
        let message = parse("sample.lef", &unclosed).unwrap_err().0;
        assert!(
            message.starts_with("sample.lef:10: statement in LAYER m1 has no `;`"),
            "{message}"
        );

        let lef = parse("sample.lef", SAMPLE).unwrap();
        let message = lef.width("m2").unwrap_err().0;
        assert!(message.contains("sample.lef: no LAYER m2; its layers: m1"), "{message}");
    }
}
