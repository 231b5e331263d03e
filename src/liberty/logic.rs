use crate::error::Result;
use crate::liberty::boolean::Expr;
use std::collections::BTreeMap;

type Term = Vec<Option<bool>>; // one literal per input, None where the input does not matter

/// A Liberty function for a truth table in which every input state has a level: the sum of
/// products of the high states or the inverse of that of the low states, whichever is shorter.
pub fn function(inputs: &[String], table: &[(BTreeMap<String, bool>, bool)]) -> Result<String> {
    if table.len() != 1 << inputs.len() {
        crate::fail!("truth table of {} has {} states; {} inputs take {}", inputs.join(" "), table.len(), inputs.len(), 1usize << inputs.len());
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
    fn a_constant_or_short_table_fails() {
        let (inputs, rows) = table(&["A", "B"], |_| true);
        assert!(function(&inputs, &rows).unwrap_err().0.contains("never moves"));
        let (inputs, rows) = table(&["A", "B"], |state| state["A"]);
        assert!(function(&inputs, &rows[..3]).unwrap_err().0.contains("has 3 states"));
    }
}
