use super::boolean::{Expr, vectors};
use super::model::Arc;
use crate::error::Result;
use std::collections::BTreeMap;

/// Side-input states under which `input` alone moves the output of `function`.
/// States come in counting order of the other inputs, the first of `inputs` the most significant.
pub fn sensitizing_states(function: &str, input: &str, inputs: &[String]) -> Result<Vec<BTreeMap<String, bool>>> {
    let expr = Expr::parse(function)?;
    if !inputs.iter().any(|name| name == input) {
        crate::fail!("{input} is not one of the inputs {}", inputs.join(", "));
    }
    if let Some(stray) = expr.pins().into_iter().find(|pin| !inputs.contains(pin)) {
        crate::fail!("function `{function}` names {stray}, which is not one of the inputs {}", inputs.join(", "));
    }

    let sides: Vec<String> = inputs.iter().filter(|name| *name != input).cloned().collect();
    let mut states = Vec::new();
    for state in vectors(&sides) {
        let mut low = state.clone();
        low.insert(input.to_string(), false);
        let mut high = state.clone();
        high.insert(input.to_string(), true);
        if expr.eval(&low)? != expr.eval(&high)? {
            states.push(state);
        }
    }
    Ok(states)
}

/// The largest entry of an arc's cell_rise and cell_fall tables, the figure side states are ranked by.
pub fn worst_delay(arc: &Arc) -> Result<f64> {
    let mut worst = f64::NEG_INFINITY;
    for (name, table) in [("cell_rise", &arc.cell_rise), ("cell_fall", &arc.cell_fall)] {
        for value in table.values.iter().flatten() {
            if !value.is_finite() {
                crate::fail!("arc from {}: {name} holds {value}", arc.related_pin);
            }
            worst = worst.max(*value);
        }
    }
    if worst == f64::NEG_INFINITY {
        crate::fail!("arc from {}: cell_rise and cell_fall are empty", arc.related_pin);
    }
    Ok(worst)
}

/// Index of the side state whose arc has the largest delay anywhere in its cell_rise or cell_fall
/// table. The whole state is picked, so the unconditional group keeps one state's tables together.
/// On a tie the first state is kept.
pub fn slowest(states: &[Arc]) -> Result<usize> {
    if states.is_empty() {
        crate::fail!("no side state to pick from");
    }
    let mut pick = 0;
    let mut largest = worst_delay(&states[0])?;
    for (index, arc) in states.iter().enumerate().skip(1) {
        let delay = worst_delay(arc)?;
        if delay > largest {
            pick = index;
            largest = delay;
        }
    }
    Ok(pick)
}

/// A state as a Liberty `when`, pins in name order, e.g. `A1&!A2`.
pub fn when_string(state: &BTreeMap<String, bool>) -> String {
    state.iter().map(|(pin, level)| if *level { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

/// The `sdf_cond` that goes with a `when`, in Verilog's form.
pub fn sdf_cond(when: &str) -> Result<String> {
    Ok(Expr::parse(when)?.sdf())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::{Sense, Table};

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn whens(function: &str, input: &str, inputs: &[&str]) -> Vec<String> {
        sensitizing_states(function, input, &names(inputs)).unwrap().iter().map(when_string).collect()
    }

    #[test]
    fn a21oi_states() {
        let inputs = ["A1", "A2", "B1"];
        for function in ["!((A1&A2)|B1)", "(!A1&!B1) | (!A2&!B1)"] {
            assert_eq!(whens(function, "A1", &inputs), vec!["A2&!B1"]);
            assert_eq!(whens(function, "A2", &inputs), vec!["A1&!B1"]);
            assert_eq!(whens(function, "B1", &inputs), vec!["!A1&!A2", "!A1&A2", "A1&!A2"]);
        }
    }

    #[test]
    fn nand2_and_inverter_states() {
        assert_eq!(whens("!(A&B)", "A", &["A", "B"]), vec!["B"]);
        assert_eq!(whens("!(A&B)", "B", &["A", "B"]), vec!["A"]);
        let single = sensitizing_states("!A", "A", &names(&["A"])).unwrap();
        assert_eq!(single.len(), 1);
        assert_eq!(when_string(&single[0]), "");
    }

    #[test]
    fn xor_has_every_state() {
        assert_eq!(whens("A^B", "A", &["A", "B"]), vec!["!B", "B"]);
    }

    #[test]
    fn bad_inputs_fail() {
        assert!(sensitizing_states("!((A1&A2)|B1)", "C1", &names(&["A1", "A2", "B1"])).is_err());
        assert!(sensitizing_states("!((A1&A2)|B1)", "A1", &names(&["A1", "A2"])).is_err());
        assert!(sensitizing_states("!((A1&A2)|", "A1", &names(&["A1", "A2", "B1"])).is_err());
    }

    #[test]
    fn unused_input_has_no_state() {
        assert!(whens("A", "B", &["A", "B"]).is_empty());
    }

    fn arc(rise: f64, fall: f64) -> Arc {
        let table = |corner: f64| Table {
            transitions: vec![1e-11, 1e-10],
            loads: vec![1e-15, 1e-14],
            values: vec![vec![corner * 0.25, corner * 0.5], vec![corner * 0.75, corner]],
        };
        Arc {
            related_pin: "B1".to_string(),
            sense: Sense::NegativeUnate,
            when: None,
            cell_rise: table(rise),
            cell_fall: table(fall),
            rise_transition: table(1e-10),
            fall_transition: table(1e-10),
        }
    }

    #[test]
    fn slowest_in_both_orders() {
        let quick = arc(100e-12, 80e-12);
        let slow = arc(90e-12, 120e-12);
        assert_eq!(slowest(&[quick.clone(), slow.clone()]), Ok(1));
        assert_eq!(slowest(&[slow.clone(), quick.clone()]), Ok(0));
        let slower = arc(121e-12, 10e-12);
        assert_eq!(slowest(&[quick, slow, slower]), Ok(2));
    }

    #[test]
    fn slowest_keeps_the_first_of_a_tie() {
        assert_eq!(slowest(&[arc(1e-10, 1e-10), arc(1e-10, 1e-10)]), Ok(0));
    }

    #[test]
    fn slowest_refuses_nan_and_nothing() {
        let mut broken = arc(1e-10, 1e-10);
        broken.cell_fall.values[0][1] = f64::NAN;
        assert!(slowest(&[arc(1e-10, 1e-10), broken.clone()]).is_err());
        assert!(slowest(&[broken, arc(1e-10, 1e-10)]).is_err());
        assert!(slowest(&[]).is_err());
    }

    #[test]
    fn slowest_takes_negative_delays() {
        assert_eq!(slowest(&[arc(-2e-12, -3e-12), arc(-1e-12, -5e-12)]), Ok(1));
    }

    #[test]
    fn sdf_cond_of_a_state() {
        assert_eq!(sdf_cond("!A1&A2").unwrap(), "A1 == 1'b0 && A2 == 1'b1");
        assert!(sdf_cond("A1&").is_err());
    }
}
