use crate::error::Result;

/// A 64-line met1 solve at minimum pitch took 15 s and 41 MB on two threads at level 0.
pub const MAX_LINES: usize = 64;

pub fn lines(count: usize) -> Result<()> {
    if count == 0 {
        crate::fail!("--lines 0: at least one line is needed");
    }
    if count > MAX_LINES {
        crate::fail!("--lines {count} is over the cap of {MAX_LINES}");
    }
    Ok(())
}

// width or spacing, um
pub fn length(option: &str, value: f64) -> Result<()> {
    let text = shown(value);
    if value.is_nan() {
        crate::fail!("--{option} {text} is not a number");
    }
    if value.is_infinite() {
        crate::fail!("--{option} {text} um is not finite");
    }
    if value <= 0.0 {
        crate::fail!("--{option} {text} um must be positive");
    }
    Ok(())
}

pub fn width_space(width: f64, space: f64) -> Result<()> {
    length("width", width)?;
    length("space", space)
}

// plain or exponent form
pub fn shown(value: f64) -> String {
    if value != 0.0 && value.is_finite() && !(1e-4..1e6).contains(&value.abs()) {
        format!("{value:e}")
    } else {
        format!("{value}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn line_count_from_one_to_the_cap() {
        assert!(lines(1).is_ok());
        assert!(lines(MAX_LINES).is_ok());
        assert_eq!(lines(65).unwrap_err().0, "--lines 65 is over the cap of 64");
        assert!(lines(0).unwrap_err().0.contains("at least one line"));
        assert!(lines(100_000).is_err());
    }

    #[test]
    fn each_fault_of_a_length_is_named() {
        for option in ["width", "space"] {
            assert_eq!(length(option, f64::NAN).unwrap_err().0, format!("--{option} NaN is not a number"));
            assert_eq!(length(option, f64::INFINITY).unwrap_err().0, format!("--{option} inf um is not finite"));
            assert_eq!(length(option, f64::NEG_INFINITY).unwrap_err().0, format!("--{option} -inf um is not finite"));
            assert_eq!(length(option, 0.0).unwrap_err().0, format!("--{option} 0 um must be positive"));
            assert_eq!(length(option, -0.14).unwrap_err().0, format!("--{option} -0.14 um must be positive"));
            assert!(length(option, f64::MIN_POSITIVE).is_ok());
            assert!(length(option, f64::MAX).is_ok());
            assert_eq!(length(option, -1e300).unwrap_err().0, format!("--{option} -1e300 um must be positive"));
        }
    }

    #[test]
    fn width_is_checked_before_space() {
        assert!(width_space(f64::NAN, -1.0).unwrap_err().0.starts_with("--width"));
        assert!(width_space(0.14, -1.0).unwrap_err().0.starts_with("--space"));
        assert!(width_space(0.14, 0.14).is_ok());
    }

    #[test]
    fn large_and_small_values_show_an_exponent() {
        assert_eq!(shown(1e6), "1e6");
        assert_eq!(shown(999999.0), "999999");
        assert_eq!(shown(0.14), "0.14");
        assert_eq!(shown(1e-300), "1e-300");
        assert_eq!(shown(f64::NAN), "NaN");
    }
}
