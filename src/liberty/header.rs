use super::boolean::{Expr, vectors};
use super::model::{Cell, PgPin};
use super::read::kit_cell;
use crate::error::Result;
use crate::kit::text::{located, number};
use nom::Parser;
use nom::bytes::complete::tag;
use nom::character::complete::{char, space0, space1};
use nom::combinator::all_consuming;
use std::collections::BTreeMap;

// AREA

/// SIZE x BY y of a MACRO in a cell LEF, in um2.
pub fn cell_area(file: &str, lef: &str, cell: &str) -> Result<f64> {
    let mut inside = None;
    let mut size = None;
    for (index, raw) in lef.lines().enumerate() {
        let line = index + 1;
        let content = raw.split('#').next().unwrap_or("").trim();
        let words: Vec<&str> = content.split_whitespace().collect();
        match (inside, words.as_slice()) {
            (None, ["MACRO", name]) if *name == cell => inside = Some(line),
            (Some(_), ["END", name]) if *name == cell => {
                return match size {
                    Some((width, height)) => Ok(width * height),
                    None => Err(located(file, line, format!("MACRO {cell} has no SIZE"))),
                };
            }
            (Some(_), ["SIZE", ..]) => {
                if size.is_some() {
                    return Err(located(file, line, format!("MACRO {cell} has a second SIZE")));
                }
                let parsed = all_consuming((tag("SIZE"), space1, number, space1, tag("BY"), space1, number, space0, char(';')))
                    .parse(content)
                    .map_err(|_| located(file, line, format!("does not parse as `SIZE x BY y ;`: `{content}`")))?;
                let (_, (_, _, width, _, _, _, height, _, _)) = parsed;
                if !(width > 0.0 && height > 0.0) {
                    return Err(located(file, line, format!("MACRO {cell} SIZE {width} BY {height}")));
                }
                size = Some((width, height));
            }
            _ => {}
        }
    }
    match inside {
        Some(line) => Err(located(file, line, format!("MACRO {cell} has no END {cell}"))),
        None => crate::fail!("{file}: no MACRO {cell}"),
    }
}

// SUPPLY PINS

// power ahead of ground, each rail ahead of its well
const PG_ORDER: [&str; 4] = ["primary_power", "nwell", "primary_ground", "pwell"];

/// The cell's pg_pin names, types and voltage names as the kit's Liberty gives them, in PG_ORDER.
pub fn pg_pins(file: &str, kit_liberty: &str, cell: &str) -> Result<Vec<PgPin>> {
    let block = kit_cell(file, kit_liberty, cell)?;
    let mut found = Vec::new();
    for group in block.groups("pg_pin") {
        let text = |name: &str| match group.attribute(name).map(|attribute| attribute.values.as_slice()) {
            Some([value]) => Ok(value.clone()),
            _ => Err(located(file, group.line, format!("pg_pin {} of {cell} has no single {name}", group.name()))),
        };
        let pg_type = text("pg_type")?;
        let Some(rank) = PG_ORDER.iter().position(|known| *known == pg_type) else {
            return Err(located(file, group.line, format!("pg_pin {} of {cell}: pg_type {pg_type} is not one of {}", group.name(), PG_ORDER.join(", "))));
        };
        found.push((rank, PgPin { name: group.name().to_string(), pg_type, voltage_name: text("voltage_name")? }));
    }
    if found.is_empty() {
        return Err(located(file, block.line, format!("cell {cell} has no pg_pin")));
    }
    found.sort_by_key(|(rank, _)| *rank);
    Ok(found.into_iter().map(|(_, pg_pin)| pg_pin).collect())
}

/// Supply levels by pg_type: power and nwell at `vdd`, ground and pwell at 0.
pub fn voltage_map(cells: &[Cell], vdd: f64) -> Result<BTreeMap<String, f64>> {
    let mut map = BTreeMap::new();
    for cell in cells {
        for pg_pin in &cell.pg_pins {
            let volts = match pg_pin.pg_type.as_str() {
                "primary_power" | "nwell" => vdd,
                "primary_ground" | "pwell" => 0.0,
                other => crate::fail!("cell {} pg_pin {}: no supply level for pg_type {other}", cell.name, pg_pin.name),
            };
            if let Some(known) = map.insert(pg_pin.voltage_name.clone(), volts)
                && known != volts
            {
                crate::fail!("voltage_name {} is both {known} V and {volts} V", pg_pin.voltage_name);
            }
        }
    }
    Ok(map)
}

// FUNCTIONS

/// Whether two functions agree on every input vector. Each may name only `inputs`.
pub fn same_function(a: &str, b: &str, inputs: &[String]) -> Result<bool> {
    let first = Expr::parse(a)?;
    let second = Expr::parse(b)?;
    for (text, expr) in [(a, &first), (b, &second)] {
        if let Some(stray) = expr.pins().into_iter().find(|pin| !inputs.contains(pin)) {
            crate::fail!("function `{text}` names {stray}, which is not one of {}", inputs.join(", "));
        }
    }
    for vector in vectors(inputs) {
        if first.eval(&vector)? != second.eval(&vector)? {
            return Ok(false);
        }
    }
    Ok(true)
}

// KIT VERILOG

/// The output function of a cell's gate-level Verilog model without power pins, as Liberty text.
/// Only the primitives and, nand, or, nor, xor, xnor, buf and not are read; anything else fails.
pub fn verilog_function(file: &str, verilog: &str, cell: &str) -> Result<String> {
    let header = format!("module {cell}");
    let module = verilog
        .match_indices(&header)
        .map(|(at, _)| at)
        .filter(|at| verilog[at + header.len()..].starts_with([' ', '\t', '\n', '(']))
        .find_map(|at| {
            let end = verilog[at..].find("endmodule")? + at;
            let text = &verilog[at..end];
            let ports = &text[..text.find(')')?];
            (!ports.split(|c: char| !c.is_ascii_alphanumeric() && c != '_').any(|word| word == "VPWR")).then_some((at, text))
        })
        .ok_or_else(|| crate::error::Error(format!("{file}: no module {cell} without power pins")))?;
    let (at, text) = module;
    let first_line = verilog[..at].matches('\n').count() + 1;
    let text = strip_comments(text);
    let text = match (text.find("specify"), text.find("endspecify")) {
        (Some(open), Some(close)) => format!("{}{}", &text[..open], &text[close + "endspecify".len()..]),
        _ => text,
    };

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    let mut drivers: BTreeMap<String, Expr> = BTreeMap::new();
    for statement in text.split(';').map(str::trim).filter(|statement| !statement.is_empty()) {
        let words: Vec<&str> =
            statement.split(|c: char| c.is_whitespace() || c == '(' || c == ')' || c == ',').filter(|w| !w.is_empty()).collect();
        let garbled = || located(file, first_line, format!("module {cell}: `{statement}` is not read"));
        match words.first().copied() {
            Some("module" | "wire" | "supply0" | "supply1") => {}
            Some("input") => inputs.extend(words[1..].iter().map(|word| word.to_string())),
            Some("output") => outputs.extend(words[1..].iter().map(|word| word.to_string())),
            Some(gate @ ("and" | "nand" | "or" | "nor" | "xor" | "xnor" | "buf" | "not")) => {
                let open = statement.find('(').ok_or_else(garbled)?;
                let close = statement.rfind(')').ok_or_else(garbled)?;
                let nets: Vec<&str> = statement[open + 1..close].split(',').map(str::trim).collect();
                if nets.len() < 2 || nets.iter().any(|net| net.is_empty()) {
                    return Err(garbled());
                }
                let operands: Vec<Expr> = nets[1..].iter().map(|net| Expr::Pin(net.to_string())).collect();
                let joined = |join: fn(Vec<Expr>) -> Expr| if operands.len() == 1 { operands[0].clone() } else { join(operands.clone()) };
                let expr = match gate {
                    "and" => joined(Expr::And),
                    "or" => joined(Expr::Or),
                    "xor" => joined(Expr::Xor),
                    "nand" => Expr::Not(Box::new(joined(Expr::And))),
                    "nor" => Expr::Not(Box::new(joined(Expr::Or))),
                    "xnor" => Expr::Not(Box::new(joined(Expr::Xor))),
                    _ if operands.len() == 1 && gate == "buf" => operands[0].clone(),
                    _ if operands.len() == 1 => Expr::Not(Box::new(operands[0].clone())),
                    _ => return Err(garbled()),
                };
                if drivers.insert(nets[0].to_string(), expr).is_some() {
                    return Err(located(file, first_line, format!("module {cell}: net {} has two drivers", nets[0])));
                }
            }
            _ => return Err(garbled()),
        }
    }
    let [output] = outputs.as_slice() else {
        return Err(located(file, first_line, format!("module {cell} has {} outputs, not one", outputs.len())));
    };
    let expr = resolve(output, &drivers, &inputs, &mut Vec::new())
        .map_err(|error| located(file, first_line, format!("module {cell}: {error}")))?;
    Ok(expr.liberty())
}

fn strip_comments(text: &str) -> String {
    let mut kept = String::new();
    let mut rest = text;
    while !rest.is_empty() {
        if let Some(after) = rest.strip_prefix("/*") {
            rest = after.find("*/").map(|end| &after[end + 2..]).unwrap_or("");
        } else if let Some(after) = rest.strip_prefix("//") {
            rest = after.find('\n').map(|end| &after[end..]).unwrap_or("");
        } else {
            let character = rest.chars().next().unwrap_or(' ');
            kept.push(character);
            rest = &rest[character.len_utf8()..];
        }
    }
    kept
}

fn resolve(net: &str, drivers: &BTreeMap<String, Expr>, inputs: &[String], path: &mut Vec<String>) -> Result<Expr> {
    if inputs.iter().any(|input| input == net) {
        return Ok(Expr::Pin(net.to_string()));
    }
    if path.iter().any(|seen| seen == net) {
        crate::fail!("net {net} drives itself");
    }
    let Some(expr) = drivers.get(net) else {
        crate::fail!("net {net} has no driver");
    };
    path.push(net.to_string());
    let resolved = substitute(expr, drivers, inputs, path)?;
    path.pop();
    Ok(resolved)
}

fn substitute(expr: &Expr, drivers: &BTreeMap<String, Expr>, inputs: &[String], path: &mut Vec<String>) -> Result<Expr> {
    let all = |terms: &[Expr], path: &mut Vec<String>| {
        terms.iter().map(|term| substitute(term, drivers, inputs, path)).collect::<Result<Vec<_>>>()
    };
    Ok(match expr {
        Expr::Pin(net) => resolve(net, drivers, inputs, path)?,
        Expr::Constant(value) => Expr::Constant(*value),
        Expr::Not(inner) => Expr::Not(Box::new(substitute(inner, drivers, inputs, path)?)),
        Expr::Xor(terms) => Expr::Xor(all(terms, path)?),
        Expr::And(terms) => Expr::And(all(terms, path)?),
        Expr::Or(terms) => Expr::Or(all(terms, path)?),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn kit_file(folder: &str, name: &str) -> (String, String) {
        let kits = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits folder");
        let file = format!("{kits}/sky130A/libs.ref/sky130_fd_sc_hd/{folder}/{name}");
        let text = crate::files::read(&file).unwrap();
        (file, text)
    }

    #[test]
    fn same_function_over_every_vector() {
        let inputs = names(&["A1", "A2", "B1"]);
        assert!(same_function("!((A1&A2)|B1)", "(!A1&!B1) | (!A2&!B1)", &inputs).unwrap());
        assert!(!same_function("!((A1&A2)|B1)", "!((A1&B1)|A2)", &inputs).unwrap());
        assert!(!same_function("!((A1&A2)|B1)", "!((A1&A2)|B1) ^ (A1&A2&B1)", &inputs).unwrap());
        assert!(same_function("!A1", "!A1", &names(&["A1", "A2"])).unwrap());
        assert!(same_function("!A1", "!C1", &inputs).is_err());
        assert!(same_function("!A1", "!(A1", &inputs).is_err());
    }

    #[test]
    fn kit_verilog_of_the_bench_cells() {
        let (file, verilog) = kit_file("verilog", "sky130_fd_sc_hd.v");
        for (cell, inputs, expected) in [
            ("inv_2", vec!["A"], "!A"),
            ("buf_8", vec!["A"], "A"),
            ("clkbuf_4", vec!["A"], "A"),
            ("nand2_1", vec!["A", "B"], "!(A&B)"),
            ("a21oi_1", vec!["A1", "A2", "B1"], "(!A1&!B1) | (!A2&!B1)"),
        ] {
            let function = verilog_function(&file, &verilog, &format!("sky130_fd_sc_hd__{cell}")).unwrap();
            assert!(same_function(&function, expected, &names(&inputs)).unwrap(), "{cell}: {function}");
        }
        assert!(verilog_function(&file, &verilog, "sky130_fd_sc_hd__nokit_1").is_err());
    }

    #[test]
    fn verilog_the_reader_does_not_know_fails() {
        let latch = "module demo (Q, D, G);\n output Q;\n input D;\n input G;\n reg Q;\n always @(*) if (G) Q = D;\nendmodule\n";
        assert!(verilog_function("demo.v", latch, "demo").unwrap_err().0.contains("is not read"));
        let loop_ = "module demo (Y, A);\n output Y;\n input A;\n wire n;\n and a0 (n, A, Y);\n buf b0 (Y, n);\nendmodule\n";
        assert!(verilog_function("demo.v", loop_, "demo").unwrap_err().0.contains("drives itself"));
        let floating = "module demo (Y, A);\n output Y;\n input A;\n and a0 (Y, A, n);\nendmodule\n";
        assert!(verilog_function("demo.v", floating, "demo").unwrap_err().0.contains("no driver"));
    }

    #[test]
    fn area_from_the_cell_lef() {
        let (file, lef) = kit_file("lef", "sky130_fd_sc_hd.lef");
        let area = cell_area(&file, &lef, "sky130_fd_sc_hd__a21oi_1").unwrap();
        assert!((area - 1.84 * 2.72).abs() < 1e-9, "{area}");
        assert!(cell_area(&file, &lef, "sky130_fd_sc_hd__nokit_1").unwrap_err().0.contains("no MACRO"));
    }

    #[test]
    fn broken_macros_fail_with_their_line() {
        let good = "MACRO demo_inv\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND demo_inv\n";
        assert!((cell_area("demo.lef", good, "demo_inv").unwrap() - 1.38 * 2.72).abs() < 1e-12);
        let garbled = good.replace("SIZE 1.380 BY", "SIZE 1.380 X");
        assert!(cell_area("demo.lef", &garbled, "demo_inv").unwrap_err().0.starts_with("demo.lef:3:"));
        let sizeless = good.replace("  SIZE 1.380 BY 2.720 ;\n", "");
        assert!(cell_area("demo.lef", &sizeless, "demo_inv").unwrap_err().0.contains("no SIZE"));
        let unclosed = good.replace("END demo_inv\n", "");
        assert!(cell_area("demo.lef", &unclosed, "demo_inv").unwrap_err().0.starts_with("demo.lef:1:"));
        let twice = good.replace("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY 2.720 ;\n  SIZE 1.380 BY 2.720 ;");
        assert!(cell_area("demo.lef", &twice, "demo_inv").is_err());
        let zero = good.replace("1.380", "0");
        assert!(cell_area("demo.lef", &zero, "demo_inv").is_err());
    }

    #[test]
    fn the_area_is_that_of_the_named_macro() {
        let lef = "MACRO a_1\n  SIZE 0.460 BY 2.720 ;\nEND a_1\nMACRO b_1\n  CLASS CORE ;\nEND b_1\nMACRO c_1\n  SIZE 1.380 BY 2.720 ;\nEND c_1\n";
        assert!((cell_area("x.lef", lef, "c_1").unwrap() - 3.7536).abs() < 1e-12);
        assert!((cell_area("x.lef", lef, "a_1").unwrap() - 1.2512).abs() < 1e-12);
        assert!(cell_area("x.lef", lef, "b_1").unwrap_err().0.contains("no SIZE"));
        assert_eq!(cell_area("x.lef", lef, "d_1").unwrap_err().0, "x.lef: no MACRO d_1");
    }

    #[test]
    fn pg_pins_from_the_kit_liberty() {
        let (file, text) = kit_file("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib");
        let found = pg_pins(&file, &text, "sky130_fd_sc_hd__a21oi_1").unwrap();
        let pairs: Vec<(&str, &str, &str)> = found.iter().map(|p| (p.name.as_str(), p.pg_type.as_str(), p.voltage_name.as_str())).collect();
        assert_eq!(
            pairs,
            vec![("VPWR", "primary_power", "VPWR"), ("VPB", "nwell", "VPB"), ("VGND", "primary_ground", "VGND"), ("VNB", "pwell", "VNB")]
        );
        assert!(pg_pins(&file, &text, "sky130_fd_sc_hd__nokit_1").is_err());

        let block = crate::liberty::syntax::find_cell(&text, "sky130_fd_sc_hd__a21oi_1").unwrap().0;
        let odd = format!("{}{}", &text[..block], text[block..].replacen("pg_type : \"nwell\"", "pg_type : \"deepnwell\"", 1));
        assert!(pg_pins(&file, &odd, "sky130_fd_sc_hd__a21oi_1").unwrap_err().0.contains("pg_type deepnwell"));
    }

    #[test]
    fn voltage_map_by_pg_type() {
        let cell = Cell {
            name: "demo".to_string(),
            area_um2: 1.0,
            pg_pins: ["VGND:primary_ground", "VNB:pwell", "VPB:nwell", "VPWR:primary_power"]
                .iter()
                .map(|pair| {
                    let (name, pg_type) = pair.split_once(':').unwrap();
                    PgPin { name: name.to_string(), pg_type: pg_type.to_string(), voltage_name: name.to_string() }
                })
                .collect(),
            pins: Vec::new(),
            leakage: Vec::new(),
            cell_leakage: 0.0,
        };
        let map = voltage_map(std::slice::from_ref(&cell), 1.6).unwrap();
        assert_eq!(
            map.into_iter().collect::<Vec<_>>(),
            vec![("VGND".to_string(), 0.0), ("VNB".to_string(), 0.0), ("VPB".to_string(), 1.6), ("VPWR".to_string(), 1.6)]
        );
        let mut odd = cell.clone();
        odd.pg_pins[0].pg_type = "backup_power".to_string();
        assert!(voltage_map(&[odd], 1.6).is_err());
        let mut clash = cell.clone();
        clash.pg_pins[1].voltage_name = "VPWR".to_string();
        assert!(voltage_map(&[clash], 1.6).is_err());
    }
}
