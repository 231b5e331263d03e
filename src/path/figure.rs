use crate::error::Result;

/// The specification's bound on a whole timed path against direct transistor-level runs.
pub const BOUND_PCT: f64 = 10.0;

/// |sta - ngspice| / ngspice in %, from two delays in s.
pub fn error_pct(sta: f64, ngspice: f64) -> Result<f64> {
    if !(sta.is_finite() && ngspice.is_finite()) {
        crate::fail!("a path delay is not finite: OpenSTA {sta:e} s, ngspice {ngspice:e} s");
    }
    if ngspice <= 0.0 {
        crate::fail!("ngspice's path delay {ngspice:e} s is not positive, so the path's error has no meaning");
    }
    if sta <= 0.0 {
        crate::fail!("OpenSTA's path delay {sta:e} s is not positive");
    }
    Ok(100.0 * (sta - ngspice).abs() / ngspice)
}

pub fn within(error_pct: f64) -> bool {
    error_pct <= BOUND_PCT
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn just_past_ten_percent_on_either_side_misses() {
        let ngspice = 500e-12;
        for (sta, inside) in [(550e-12 * (1.0 - 1e-9), true), (550.001e-12, false), (450e-12 * (1.0 + 1e-9), true), (449.999e-12, false)] {
            let error = error_pct(sta, ngspice).unwrap();
            assert_eq!(within(error), inside, "OpenSTA {sta:e} against {ngspice:e}: {error} %");
        }
    }

    #[test]
    fn the_error_is_over_ngspice_not_over_opensta() {
        // a factor of 2 either way: 100 % slow, 50 % fast
        assert!((error_pct(2e-10, 1e-10).unwrap() - 100.0).abs() < 1e-9);
        assert!((error_pct(1e-10, 2e-10).unwrap() - 50.0).abs() < 1e-9);
    }

    #[test]
    fn a_delay_that_is_not_positive_or_finite_fails() {
        assert!(error_pct(1e-10, 0.0).is_err());
        assert!(error_pct(1e-10, -1e-10).is_err());
        assert!(error_pct(0.0, 1e-10).is_err());
        assert!(error_pct(f64::NAN, 1e-10).is_err());
        assert!(error_pct(1e-10, f64::INFINITY).is_err());
    }
}
