use super::text::{located, name, number};
use crate::error::{Error, Result};
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::all_consuming;
use nom::multi::many1;
use nom::sequence::preceded;
use nom::{IResult, Parser};

/// `set_layer_rc -layer L -capacitance C -resistance R`, in the platform's Liberty units per um.
#[derive(Debug, Clone, PartialEq)]
pub struct LayerRc {
    pub layer: String,
    pub line: usize,
    pub capacitance: Option<f64>,
    pub resistance: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SetRc {
    pub file: String,
    /// The comment naming the correlation run, when the file has one.
    pub fit_comment: Option<(usize, String)>,
    pub layers: Vec<LayerRc>,
}

fn option_pairs(input: &str) -> IResult<&str, Vec<(&str, &str)>> {
    let pair = (
        preceded(char('-'), name),
        preceded(space1, take_while1(|c: char| !c.is_whitespace())),
    );
    let (rest, (_, pairs, _)) =
        all_consuming((tag("set_layer_rc"), many1(preceded(space1, pair)), space0)).parse(input)?;
    Ok((rest, pairs))
}

pub fn parse(file: &str, text: &str) -> Result<SetRc> {
    let mut rc = SetRc {
        file: file.to_string(),
        fit_comment: None,
        layers: Vec::new(),
    };
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.trim();
        if let Some(comment) = content.strip_prefix('#') {
            if rc.fit_comment.is_none() && comment.contains("correlateRC") {
                rc.fit_comment = Some((line, content.to_string()));
            }
            continue;
        }
        if content.split_whitespace().next() != Some("set_layer_rc") {
            continue;
        }
        let garbled = |what: &str| located(file, line, format!("{what}: `{content}`"));
        let (_, pairs) =
            option_pairs(content).map_err(|_| garbled("does not parse as `set_layer_rc -OPTION VALUE ...`"))?;
        let Some((_, layer)) = pairs.iter().find(|(option, _)| *option == "layer") else {
            continue;
        };
        let mut layer_rc = LayerRc {
            layer: layer.to_string(),
            line,
            capacitance: None,
            resistance: None,
        };
        for (option, value) in &pairs {
            let slot = match *option {
                "capacitance" => &mut layer_rc.capacitance,
                "resistance" => &mut layer_rc.resistance,
                _ => continue,
            };
            let (_, parsed) = all_consuming(number)
                .parse(value)
                .map_err(|_| garbled(&format!("-{option} is not a number")))?;
            *slot = Some(parsed);
        }
        rc.layers.push(layer_rc);
    }
    Ok(rc)
}

impl SetRc {
    /// The layer's line, which must give both -capacitance and -resistance.
    pub fn layer(&self, layer: &str) -> Result<&LayerRc> {
        let found: Vec<&LayerRc> = self.layers.iter().filter(|rc| rc.layer == layer).collect();
        match found.as_slice() {
            [one] if one.capacitance.is_some() && one.resistance.is_some() => Ok(one),
            [one] => Err(located(
                &self.file,
                one.line,
                format!("set_layer_rc -layer {layer} lacks -capacitance or -resistance"),
            )),
            [] => Err(Error(format!("{}: no `set_layer_rc -layer {layer}` line", self.file))),
            many => Err(located(
                &self.file,
                many[1].line,
                format!("a second set_layer_rc -layer {layer} (first at line {})", many[0].line),
            )),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "# correlateRC.py demo\n# cap units pf/um\nset_layer_rc -layer m1 -capacitance 1.5e-04 -resistance 8.0e-04\nset_layer_rc -via v1 -resistance 4.5E-3\nset_wire_rc -signal -layer m1\n";

    #[test]
    fn reads_layer_lines() {
        let rc = parse("setRC.tcl", SAMPLE).unwrap();
        assert_eq!(rc.fit_comment.as_ref().map(|(line, _)| *line), Some(1));
        let m1 = rc.layer("m1").unwrap();
        assert_eq!(
            (m1.line, m1.capacitance, m1.resistance),
            (3, Some(1.5e-4), Some(8.0e-4))
        );
        assert_eq!(rc.layers.len(), 1);
    }

    #[test]
    fn faults_fail_with_line() {
        let garbled = SAMPLE.replace("-resistance 8.0e-04", "-resistance 8.0e-0x");
        let message = parse("setRC.tcl", &garbled).unwrap_err().0;
        assert!(
            message.starts_with("setRC.tcl:3: -resistance is not a number"),
            "{message}"
        );

        let dangling = SAMPLE.replace("-resistance 8.0e-04", "-resistance");
        assert!(
            parse("setRC.tcl", &dangling)
                .unwrap_err()
                .0
                .starts_with("setRC.tcl:3: does not parse")
        );

        let partial = SAMPLE.replace(" -capacitance 1.5e-04", "");
        let message = parse("setRC.tcl", &partial).unwrap().layer("m1").unwrap_err().0;
        assert!(
            message.starts_with("setRC.tcl:3: set_layer_rc -layer m1 lacks"),
            "{message}"
        );

        let rc = parse("setRC.tcl", SAMPLE).unwrap();
        assert_eq!(
            rc.layer("m2").unwrap_err().0,
            "setRC.tcl: no `set_layer_rc -layer m2` line"
        );
    }
}
