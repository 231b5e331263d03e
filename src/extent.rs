use crate::arguments::{self, shown};
use crate::error::Result;
use crate::mesh;
use crate::section;
use crate::stack::Stack;

const BISECTIONS: usize = 200;
const RESOLUTION: f64 = 1e-9; // in ln

/// The walls stand 25 pitches out, so past about 900 times the smallest feature the wall interval
/// needs more than mesh::MAX_STEPS samples and the mesh refuses it.
pub fn held(stack: &Stack, layer: &str, lines: usize, width: f64, space: f64) -> bool {
    section::pattern(stack, layer, lines, width, space)
        .and_then(|section| mesh::samples(&section))
        .is_ok_and(|samples| samples <= mesh::MAX_STEPS)
}

pub fn check(stack: &Stack, layer: &str, lines: usize, width: f64, space: f64) -> Result<()> {
    arguments::lines(lines)?;
    arguments::width_space(width, space)?;
    let conductor = stack.conductor(layer)?;
    if held(stack, layer, lines, width, space) {
        return Ok(());
    }

    let options = ["width", "space"];
    let values = [width, space];
    let least = [conductor.min_width.value, conductor.min_spacing.value];
    let holds = |index: usize, value: f64| {
        let mut pair = values;
        pair[index] = value;
        held(stack, layer, lines, pair[0], pair[1])
    };

    // farther from its minimum first
    let distance = |index: usize| (values[index] / least[index]).ln().abs();
    let order = if distance(1) > distance(0) { [1, 0] } else { [0, 1] };
    for index in order {
        if !holds(index, least[index]) {
            continue;
        }
        let bound = boundary(least[index], values[index], |value| holds(index, value));
        let which = if values[index] > least[index] { "past the largest" } else { "under the smallest" };
        let other = 1 - index;
        crate::fail!(
            "--{} {} um is {which} the {layer} section can hold at --{} {} um, {} um",
            options[index],
            shown(values[index]),
            options[other],
            shown(values[other]),
            inward(bound, values[index])
        );
    }
    crate::fail!(
        "the {layer} section can hold neither --width {} um nor --space {} um, even with the other at its {layer} minimum",
        shown(width),
        shown(space)
    )
}

// bisection in ln
fn boundary(mut inside: f64, mut outside: f64, holds: impl Fn(f64) -> bool) -> f64 {
    for _ in 0..BISECTIONS {
        if (outside / inside).ln().abs() < RESOLUTION {
            break;
        }
        let middle = (0.5 * (inside.ln() + outside.ln())).exp();
        if holds(middle) {
            inside = middle;
        } else {
            outside = middle;
        }
    }
    inside
}

// five digits, rounded to hold
fn inward(bound: f64, outside: f64) -> String {
    let decimals = 4 - bound.log10().floor() as i32;
    let scale = 10f64.powi(decimals);
    let rounded = if outside > bound { (bound * scale).floor() / scale } else { (bound * scale).ceil() / scale };
    if decimals >= 0 && rounded >= 1e-4 {
        format!("{rounded:.0$}", decimals as usize)
    } else {
        shown(rounded)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sky130a() -> Stack {
        crate::kit::load("sky130A").unwrap()
    }

    const PAST: f64 = 1.0 + 1e-6;

    #[test]
    fn met1_width_past_the_largest_names_it() {
        let stack = sky130a();
        let error = check(&stack, "met1", 4, 1e6, 0.14).unwrap_err().0;
        assert_eq!(error, "--width 1e6 um is past the largest the met1 section can hold at --space 0.14 um, 124.85 um");
        let error = check(&stack, "met1", 4, 0.14, 1e6).unwrap_err().0;
        assert_eq!(error, "--space 1e6 um is past the largest the met1 section can hold at --width 0.14 um, 124.85 um");
    }

    #[test]
    fn the_named_largest_holds_and_just_past_it_fails() {
        let stack = sky130a();
        for conductor in &stack.conductors {
            let (layer, width, space) = (conductor.name.as_str(), conductor.min_width.value, conductor.min_spacing.value);
            let widest = boundary(width, 1e6, |value| held(&stack, layer, 4, value, space));
            assert!(check(&stack, layer, 4, widest, space).is_ok(), "{layer} width {widest}");
            let error = check(&stack, layer, 4, widest * PAST, space).unwrap_err().0;
            assert!(error.starts_with(&format!("--width {} um is past the largest the {layer} section", shown(widest * PAST))), "{error}");

            let farthest = boundary(space, 1e6, |value| held(&stack, layer, 4, width, value));
            assert!(check(&stack, layer, 4, width, farthest).is_ok(), "{layer} space {farthest}");
            let error = check(&stack, layer, 4, width, farthest * PAST).unwrap_err().0;
            assert!(error.starts_with(&format!("--space {} um is past the largest the {layer} section", shown(farthest * PAST))), "{error}");
        }
    }

    #[test]
    fn the_mesh_builds_at_the_largest_and_fails_just_past_it() {
        let stack = sky130a();
        for conductor in &stack.conductors {
            let (layer, width, space) = (conductor.name.as_str(), conductor.min_width.value, conductor.min_spacing.value);
            let widest = boundary(width, 1e6, |value| held(&stack, layer, 4, value, space));
            let farthest = boundary(space, 1e6, |value| held(&stack, layer, 4, width, value));
            for (at, past) in [((widest, space), (widest * PAST, space)), ((width, farthest), (width, farthest * PAST))] {
                let section = section::pattern(&stack, layer, 4, at.0, at.1).unwrap();
                assert!(mesh::build(&section, 0).is_ok(), "{layer} {at:?}");
                let section = section::pattern(&stack, layer, 4, past.0, past.1).unwrap();
                let error = mesh::build(&section, 0).unwrap_err().0;
                assert!(error.contains("samples of its size field"), "{layer} {past:?}: {error}");
                eprintln!("{layer}: largest {at:?} um");
            }
        }
    }

    #[test]
    fn a_width_under_the_smallest_names_it() {
        let stack = sky130a();
        let error = check(&stack, "met1", 4, 1e-5, 0.14).unwrap_err().0;
        assert!(error.starts_with("--width 1e-5 um is under the smallest the met1 section can hold at --space 0.14 um, "), "{error}");
        let narrowest = boundary(0.14, 1e-5, |value| held(&stack, "met1", 4, value, 0.14));
        assert!(check(&stack, "met1", 4, narrowest, 0.14).is_ok());
        assert!(check(&stack, "met1", 4, narrowest / PAST, 0.14).is_err());
    }

    #[test]
    fn the_value_farther_from_its_minimum_is_blamed_in_either_order() {
        let stack = sky130a();
        let error = check(&stack, "met1", 4, 0.05, 124.0).unwrap_err().0;
        assert!(error.starts_with("--space 124 um is past the largest the met1 section can hold at --width 0.05 um"), "{error}");
        let error = check(&stack, "met1", 4, 124.0, 0.05).unwrap_err().0;
        assert!(error.starts_with("--width 124 um is past the largest the met1 section can hold at --space 0.05 um"), "{error}");
    }

    #[test]
    fn both_past_the_section_names_both() {
        let error = check(&sky130a(), "met1", 4, 1e6, 1e6).unwrap_err().0;
        assert_eq!(error, "the met1 section can hold neither --width 1e6 um nor --space 1e6 um, even with the other at its met1 minimum");
    }

    #[test]
    fn faults_of_the_arguments_come_first() {
        let stack = sky130a();
        assert_eq!(check(&stack, "met1", 4, f64::NAN, 0.14).unwrap_err().0, "--width NaN is not a number");
        assert_eq!(check(&stack, "met1", 4, 0.14, f64::INFINITY).unwrap_err().0, "--space inf um is not finite");
        assert_eq!(check(&stack, "met1", 4, 0.0, 0.14).unwrap_err().0, "--width 0 um must be positive");
        assert_eq!(check(&stack, "met1", 4, 0.14, -0.14).unwrap_err().0, "--space -0.14 um must be positive");
        assert_eq!(check(&stack, "met1", 65, 0.14, 0.14).unwrap_err().0, "--lines 65 is over the cap of 64");
        assert!(check(&stack, "nolayer", 4, 0.14, 0.14).unwrap_err().0.contains("met1"));
    }

    #[test]
    fn line_counts_one_and_the_cap_hold_and_past_the_cap_fails() {
        let stack = sky130a();
        assert!(check(&stack, "met1", 1, 0.14, 0.14).is_ok());
        assert!(check(&stack, "met1", 64, 0.14, 0.14).is_ok());
        assert!(check(&stack, "met1", 64, 124.85, 0.14).is_ok());
        assert_eq!(check(&stack, "met1", 65, 0.14, 0.14).unwrap_err().0, "--lines 65 is over the cap of 64");
        assert!(check(&stack, "met1", 0, 0.14, 0.14).unwrap_err().0.contains("at least one line"));
    }

    #[test]
    fn bounds_round_toward_the_values_that_hold() {
        assert_eq!(inward(124.859, 1e6), "124.85");
        assert_eq!(inward(0.00390612, 1e-5), "0.0039062");
        assert_eq!(inward(3.0, 1e6), "3.0000");
    }
}
