use crate::error::Result;
use crate::liberty::boolean::Expr;
use std::collections::{BTreeMap, BTreeSet};

type Term = Vec<Option<bool>>; // one literal per input, None where the input does not matter

/// A Liberty function for a truth table in which every input state has a level: the sum of
/// products of the high states or the inverse of that of the low states, whichever is shorter.
pub fn function(inputs: &[String], table: &[(BTreeMap<String, bool>, bool)]) -> Result<String> {
    if inputs.iter().collect::<BTreeSet<_>>().len() != inputs.len() {
        crate::fail!("inputs {} name a pin twice", inputs.join(" "));
    }
    if table.len() != 1 << inputs.len() {
        crate::fail!("truth table of {} has {} states; {} inputs take {}", inputs.join(" "), table.len(), inputs.len(), 1usize << inputs.len());
    }
    let mut seen = BTreeSet::new();
    if let Some((state, _)) = table.iter().find(|(state, _)| !seen.insert(state)) {
        crate::fail!("truth table of {} gives {} twice", inputs.join(" "), describe(state));
    }
    let codes = |level: bool| -> Vec<Term> {
        table.iter().filter(|(_, output)| *output == level).map(|(state, _)| inputs.iter().map(|pin| state.get(pin).copied()).collect()).collect()
    };
    let (high, low) = (codes(true), codes(false));
    if high.iter().chain(&low).any(|term| term.iter().any(Option::is_none)) {
        crate::fail!("truth table of {} leaves an input without a level", inputs.join(" "));
    }
    if high.is_empty() || low.is_empty() {
        crate::fail!("the output of {} never moves, so the cell has no arc", inputs.join(" "));
    }
    let direct = sum_of_products(inputs, &cover(&high));
    let inverse = format!("!({})", sum_of_products(inputs, &cover(&low)));
    let chosen = if inverse.len() < direct.len() { inverse } else { direct };

    // the written function must give back every state
    let expr = Expr::parse(&chosen)?;
    for (state, output) in table {
        if expr.eval(state)? != *output {
            crate::fail!("function {chosen} disagrees with the truth table at {state:?}");
        }
    }
    Ok(chosen)
}

fn describe(state: &BTreeMap<String, bool>) -> String {
    state.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(" ")
}

// prime implicants, then a greedy cover of the minterms
fn cover(minterms: &[Term]) -> Vec<Term> {
    let mut primes: Vec<Term> = Vec::new();
    let mut current: Vec<Term> = minterms.to_vec();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next: Vec<Term> = Vec::new();
        for first in 0..current.len() {
            for second in first + 1..current.len() {
                if let Some(joined) = join(&current[first], &current[second]) {
                    merged[first] = true;
                    merged[second] = true;
                    if !next.contains(&joined) {
                        next.push(joined);
                    }
                }
            }
        }
        for (term, used) in current.iter().zip(&merged) {
            if !used && !primes.contains(term) {
                primes.push(term.clone());
            }
        }
        current = next;
    }
    let mut uncovered: Vec<&Term> = minterms.iter().collect();
    let mut chosen = Vec::new();
    while !uncovered.is_empty() {
        let best = primes.iter().max_by_key(|prime| (uncovered.iter().filter(|minterm| covers(prime, minterm)).count(), std::cmp::Reverse(literals(prime)))).unwrap();
        uncovered.retain(|minterm| !covers(best, minterm));
        chosen.push(best.clone());
    }
    chosen.sort_by_key(|term| term.iter().position(Option::is_some));
    chosen
}

fn join(first: &Term, second: &Term) -> Option<Term> {
    let differing: Vec<usize> = (0..first.len()).filter(|&index| first[index] != second[index]).collect();
    match differing.as_slice() {
        [index] if first[*index].is_some() && second[*index].is_some() => {
            let mut joined = first.clone();
            joined[*index] = None;
            Some(joined)
        }
        _ => None,
    }
}

fn covers(prime: &Term, minterm: &Term) -> bool {
    prime.iter().zip(minterm).all(|(literal, level)| literal.is_none() || literal == level)
}

fn literals(term: &Term) -> usize {
    term.iter().filter(|literal| literal.is_some()).count()
}

fn sum_of_products(inputs: &[String], terms: &[Term]) -> String {
    let products: Vec<String> = terms
        .iter()
        .map(|term| {
            let factors: Vec<String> = inputs
                .iter()
                .zip(term)
                .filter_map(|(pin, literal)| literal.map(|high| if high { pin.clone() } else { format!("!{pin}") }))
                .collect();
            if factors.len() > 1 && terms.len() > 1 { format!("({})", factors.join("&")) } else { factors.join("&") }
        })
        .collect();
    products.join(" | ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::boolean::vectors;
    use crate::liberty::header::{same_function, verilog_function};

    fn table(inputs: &[&str], rule: impl Fn(&BTreeMap<String, bool>) -> bool) -> (Vec<String>, Vec<(BTreeMap<String, bool>, bool)>) {
        let inputs: Vec<String> = inputs.iter().map(|pin| pin.to_string()).collect();
        let rows = vectors(&inputs).into_iter().map(|state| {
            let output = rule(&state);
            (state, output)
        });
        (inputs, rows.collect())
    }

    #[test]
    fn the_bench_cells_get_their_functions() {
        let (inputs, rows) = table(&["A"], |state| !state["A"]);
        assert_eq!(function(&inputs, &rows).unwrap(), "!A");
        let (inputs, rows) = table(&["A"], |state| state["A"]);
        assert_eq!(function(&inputs, &rows).unwrap(), "A");
        let (inputs, rows) = table(&["A", "B"], |state| !(state["A"] && state["B"]));
        assert_eq!(function(&inputs, &rows).unwrap(), "!(A&B)");
        let (inputs, rows) = table(&["A1", "A2", "B1"], |state| !((state["A1"] && state["A2"]) || state["B1"]));
        assert_eq!(function(&inputs, &rows).unwrap(), "!((A1&A2) | B1)");
    }

    #[test]
    fn xor_comes_back() {
        let (inputs, rows) = table(&["A", "B"], |state| state["A"] ^ state["B"]);
        assert!(same_function(&function(&inputs, &rows).unwrap(), "A^B", &inputs).unwrap());
    }

    #[test]
    fn every_four_input_function_comes_back() {
        let inputs: Vec<String> = ["A", "B", "C", "D"].iter().map(|pin| pin.to_string()).collect();
        for code in (0u32..1 << 16).step_by(97).chain([0xffff]) {
            let rows: Vec<(BTreeMap<String, bool>, bool)> =
                vectors(&inputs).into_iter().enumerate().map(|(row, state)| (state, code >> row & 1 == 1)).collect();
            let constant = code == 0 || code == 0xffff;
            match function(&inputs, &rows) {
                Ok(text) if !constant => {
                    let expr = Expr::parse(&text).unwrap();
                    for (state, output) in &rows {
                        assert_eq!(expr.eval(state).unwrap(), *output, "{code:#06x}: {text}");
                    }
                }
                Err(error) if constant => assert!(error.0.contains("never moves"), "{error}"),
                other => panic!("{code:#06x}: {other:?}"),
            }
        }
    }

    #[test]
    fn a_constant_or_short_table_fails() {
        let (inputs, rows) = table(&["A", "B"], |_| true);
        assert!(function(&inputs, &rows).unwrap_err().0.contains("never moves"));
        let (inputs, rows) = table(&["A", "B"], |_| false);
        assert!(function(&inputs, &rows).unwrap_err().0.contains("never moves"));
        let (inputs, rows) = table(&["A", "B"], |state| state["A"]);
        assert!(function(&inputs, &rows[..3]).unwrap_err().0.contains("has 3 states"));
    }

    #[test]
    fn a_repeated_or_garbled_row_fails() {
        let (inputs, rows) = table(&["A1", "A2", "B1"], |state| !((state["A1"] && state["A2"]) || state["B1"]));
        let mut twice = rows.clone();
        twice[5] = twice[4].clone();
        assert!(function(&inputs, &twice).unwrap_err().0.contains("A1=1 A2=0 B1=0 twice"));
        let mut short = rows.clone();
        short[2].0.remove("B1");
        assert!(function(&inputs, &short).unwrap_err().0.contains("without a level"));
        assert!(function(&[], &[]).is_err());
        let doubled = vec!["A".to_string(), "A".to_string()];
        assert!(function(&doubled, &rows[..4]).unwrap_err().0.contains("name a pin twice"));
    }

    #[test]
    fn a21oi_with_two_pins_swapped_disagrees_with_the_kit_verilog() {
        let kits = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits folder");
        let file = format!("{kits}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v");
        let kit = verilog_function(&file, &crate::files::read(&file).unwrap(), "sky130_fd_sc_hd__a21oi_1").unwrap();
        let a21oi = |first: &str, second: &str, third: &str| {
            let (first, second, third) = (first.to_string(), second.to_string(), third.to_string());
            table(&["A1", "A2", "B1"], move |state| !((state[&first] && state[&second]) || state[&third]))
        };
        for (pins, agrees) in [(["A1", "A2", "B1"], true), (["A2", "A1", "B1"], true), (["A1", "B1", "A2"], false), (["B1", "A2", "A1"], false)] {
            let (inputs, rows) = a21oi(pins[0], pins[1], pins[2]);
            let text = function(&inputs, &rows).unwrap();
            assert_eq!(same_function(&text, &kit, &inputs).unwrap(), agrees, "{text} against {kit}");
        }
    }
}
