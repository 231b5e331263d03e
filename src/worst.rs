use crate::error::Result;

/// The greatest of the values and its position; the first wins a tie.
// f64::max drops a NaN and keeps the other side, so a NaN fails here instead.
pub fn greatest_at(what: &str, values: impl IntoIterator<Item = f64>) -> Result<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for (index, value) in values.into_iter().enumerate() {
        if value.is_nan() {
            crate::fail!("{what}: value {} of the set is NaN", index + 1);
        }
        if best.is_none_or(|(_, kept)| value > kept) {
            best = Some((index, value));
        }
    }
    best.ok_or_else(|| crate::error::Error(format!("{what}: no values to pick from")))
}

pub fn greatest(what: &str, values: impl IntoIterator<Item = f64>) -> Result<f64> {
    Ok(greatest_at(what, values)?.1)
}

/// The value of largest magnitude, with its sign and position; the first wins a tie.
pub fn largest_magnitude_at(what: &str, values: impl IntoIterator<Item = f64>) -> Result<(usize, f64)> {
    let values: Vec<f64> = values.into_iter().collect();
    let (index, _) = greatest_at(what, values.iter().map(|value| value.abs()))?;
    Ok((index, values[index]))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unequal_values_in_both_orders() {
        assert_eq!(greatest_at("x", [0.2, 0.7]).unwrap(), (1, 0.7));
        assert_eq!(greatest_at("x", [0.7, 0.2]).unwrap(), (0, 0.7));
        assert_eq!(greatest("x", [-3.0, -1.0, -2.0]).unwrap(), -1.0);
        assert_eq!(greatest("x", [f64::INFINITY, 1.0]).unwrap(), f64::INFINITY);
    }

    #[test]
    fn largest_magnitude_keeps_its_sign_in_either_order() {
        assert_eq!(largest_magnitude_at("x", [0.5, -2.0, 1.0]).unwrap(), (1, -2.0));
        assert_eq!(largest_magnitude_at("x", [-2.0, 0.5]).unwrap(), (0, -2.0));
        assert_eq!(largest_magnitude_at("x", [-1.5, 1.5]).unwrap(), (0, -1.5));
        assert!(largest_magnitude_at("x", [1.0, f64::NAN]).is_err());
        assert!(largest_magnitude_at("x", std::iter::empty()).is_err());
    }

    #[test]
    fn a_tie_keeps_the_first() {
        assert_eq!(greatest_at("x", [0.5, 0.5]).unwrap(), (0, 0.5));
    }

    #[test]
    fn a_nan_fails_wherever_it_stands() {
        for values in [[f64::NAN, 1.0, 2.0], [1.0, f64::NAN, 2.0], [1.0, 2.0, f64::NAN]] {
            let error = greatest("error estimate", values).unwrap_err();
            assert!(error.0.starts_with("error estimate: value") && error.0.contains("NaN"), "{error}");
        }
    }

    #[test]
    fn nothing_to_pick_fails() {
        assert!(greatest("x", std::iter::empty()).is_err());
    }
}
