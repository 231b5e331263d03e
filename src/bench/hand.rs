use crate::bench::ngspice::{self, Printed};
use crate::bench::record::{self, NetRecord};
use crate::error::{Error, Result};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: String,
    pub value: f64,
    pub unit: &'static str,
}

fn figure(name: impl Into<String>, value: f64, unit: &'static str) -> Figure {
    Figure { name: name.into(), value, unit }
}

// 10-90 % slew of a single-pole edge is ln 9 time constants; a linear ramp spends 80 % of its time there
const SLEW_TAUS: f64 = 2.197_224_577_336_219_6;
const SLEW_SHARE: f64 = 0.8;

/// The larger excursion from the quiet level, with its sign.
pub fn larger_excursion(up: f64, down: f64) -> f64 {
    if up.abs() >= down.abs() { up } else { down }
}

/// Lumped charge sharing: the victim, all its capacitance on one node held through `resistance`,
/// sees the aggressor's linear ramp of `ramp` seconds through the coupling capacitance.
pub fn glitch_peak(vdd: f64, coupling: f64, total: f64, resistance: f64, ramp: f64) -> f64 {
    let tau = resistance * total;
    vdd * (coupling / total) * (tau / ramp) * (1.0 - (-ramp / tau).exp())
}

/// The same lumped circuit: half-peak crossing on the ramp, then a single-pole decay after it.
pub fn glitch_width(resistance: f64, total: f64, ramp: f64) -> f64 {
    let tau = resistance * total;
    let rise = -tau * (1.0 - 0.5 * (1.0 - (-ramp / tau).exp())).ln();
    ramp - rise + tau * std::f64::consts::LN_2
}

pub struct Transition {
    pub t50: f64,
    pub slew: f64,
}

/// Share of the aggressor's swing made while the victim moves from its start to its 50 % point,
/// each edge taken as a linear ramp from its measured 50 % time and 10-90 % slew.
pub fn aggressor_share(victim: &Transition, aggressor: &Transition) -> f64 {
    let victim_start = victim.t50 - 0.5 * victim.slew / SLEW_SHARE;
    let ramp = aggressor.slew / SLEW_SHARE;
    let aggressor_start = aggressor.t50 - 0.5 * ramp;
    let progress = |time: f64| ((time - aggressor_start) / ramp).clamp(0.0, 1.0);
    progress(victim.t50) - progress(victim_start)
}

/// Miller estimate: the coupling charge moved by the aggressor while the victim reaches 50 %,
/// over the charge the victim needs, scales the RC part of the quiet delay (ln 2 time constants,
/// the time constant from the victim's quiet far-end slew). Positive for an opposite aggressor.
pub fn delta_delay(coupling_share: f64, far_slew: f64, share: f64, opposite: bool) -> f64 {
    let tau = far_slew / SLEW_TAUS;
    let sign = if opposite { 1.0 } else { -1.0 };
    sign * 2.0 * share * coupling_share * std::f64::consts::LN_2 * tau
}

fn quiet_check(tag: &str, quiet: f64, rail: f64, supply: f64) -> Result<()> {
    if (quiet - rail).abs() > 0.1 * supply {
        crate::fail!("victim {tag} sits at {quiet:.4} V before the edge, not at its {rail:.3} V rail: the cell's sense or the stimulus is wrong");
    }
    Ok(())
}

/// Glitch deck: peak with sign, width above the floor, holding resistance, hand estimates.
pub fn glitch(printed: &Printed, net: &NetRecord) -> Result<Vec<Figure>> {
    let supply = printed.get("supply")?;
    let mut figures = vec![figure("supply", supply, "V")];
    let total = net.c_self * net.length_m;
    let coupling = net.c_couple * net.length_m;
    let wire = net.resistance * net.length_m;

    for (tag, rail, sign) in [("low", 0.0, 1.0), ("high", supply, -1.0)] {
        let quiet = printed.get(&format!("{tag}_quiet"))?;
        quiet_check(tag, quiet, rail, supply)?;
        let up = printed.get(&format!("{tag}_max"))? - quiet;
        let down = printed.get(&format!("{tag}_min"))? - quiet;
        let peak = larger_excursion(up, down);
        let held = printed.get(&format!("hold_{tag}_v"))?;
        let hold = (held - rail).abs() / net.hold_current;
        let ramp = printed.get(&format!("{tag}_aslew"))? / SLEW_SHARE;
        let resistance = hold + 0.5 * wire;
        let estimate = sign * glitch_peak(supply, coupling, total, resistance, ramp);

        figures.push(figure(format!("peak_{tag}"), peak, "V"));
        figures.push(figure(format!("peak_{tag}_pct"), 100.0 * peak / supply, "% of VDD"));
        figures.push(figure(format!("hold_r_{tag}"), hold, "ohm"));
        figures.push(figure(format!("hand_peak_{tag}"), estimate, "V"));
        figures.push(figure(format!("peak_ratio_{tag}"), peak / estimate, "1"));

        if 100.0 * peak.abs() / supply > net.width_floor_pct {
            let (first, second) = if peak > 0.0 { ("up1", "up2") } else { ("dn1", "dn2") };
            let width = printed.get(&format!("{tag}_{second}"))? - printed.get(&format!("{tag}_{first}"))?;
            let estimate = glitch_width(resistance, total, ramp);
            figures.push(figure(format!("width_{tag}"), width, "s"));
            figures.push(figure(format!("hand_width_{tag}"), estimate, "s"));
            figures.push(figure(format!("width_ratio_{tag}"), width / estimate, "1"));
        }
    }
    Ok(figures)
}

/// Delay deck: delays, delta delays and their Miller estimates, victim rising and falling.
pub fn delay(printed: &Printed, net: &NetRecord) -> Result<Vec<Figure>> {
    let supply = printed.get("supply")?;
    let mut figures = vec![figure("supply", supply, "V")];
    let coupling_share = net.c_couple / net.c_self;

    for edge in ["rise", "fall"] {
        let quiet = printed.get(&format!("{edge}_quiet_delay"))?;
        figures.push(figure(format!("delay_{edge}_quiet"), quiet, "s"));
        let victim = Transition { t50: printed.get(&format!("{edge}_quiet_vmt50"))?, slew: printed.get(&format!("{edge}_quiet_vmslew"))? };
        let far_slew = printed.get(&format!("{edge}_quiet_vslew"))?;
        figures.push(figure(format!("slew_{edge}_quiet"), far_slew, "s"));

        for (sense, opposite) in [("same", false), ("opp", true)] {
            let tag = format!("{edge}_{sense}");
            let delay = printed.get(&format!("{tag}_delay"))?;
            let aggressor = Transition { t50: printed.get(&format!("{tag}_amt50"))?, slew: printed.get(&format!("{tag}_amslew"))? };
            let share = aggressor_share(&victim, &aggressor);
            let delta = delay - quiet;
            let estimate = delta_delay(coupling_share, far_slew, share, opposite);
            figures.push(figure(format!("delay_{tag}"), delay, "s"));
            figures.push(figure(format!("dd_{sense}_{edge}"), delta, "s"));
            figures.push(figure(format!("hand_dd_{sense}_{edge}"), estimate, "s"));
            figures.push(figure(format!("dd_ratio_{sense}_{edge}"), delta / estimate, "1"));
        }
    }
    Ok(figures)
}

pub fn evaluate(group: &str, printed: &Printed, net: &NetRecord) -> Result<Vec<Figure>> {
    match group {
        "glitch" => glitch(printed, net),
        "delay" => delay(printed, net),
        other => crate::fail!("no hand estimates for a deck named {other}.sp (glitch.sp or delay.sp)"),
    }
}

pub fn run(deck: &Path, log: &Path) -> Result<()> {
    let group = deck.file_stem().and_then(|stem| stem.to_str()).ok_or_else(|| Error(format!("{}: not a deck file", deck.display())))?;
    let folder = deck.parent().unwrap_or(Path::new("."));
    let net = record::read(folder)?;
    let text = std::fs::read_to_string(log).map_err(|error| Error(format!("{}: {error}", log.display())))?;
    let printed = ngspice::parse_output(&text)?;
    for figure in evaluate(group, &printed, &net)? {
        println!("{} = {:.6e}", figure.name, figure.value);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn larger_excursion_keeps_sign_in_either_order() {
        assert_eq!(larger_excursion(0.3, -0.1), 0.3);
        assert_eq!(larger_excursion(0.1, -0.3), -0.3);
        assert_eq!(larger_excursion(-0.1, 0.3), 0.3);
    }

    #[test]
    fn peak_limits() {
        // slow ramp: the victim follows the ramp's current, V = R Cc VDD / T
        let slow = glitch_peak(1.8, 30e-15, 100e-15, 1000.0, 1e-9);
        assert!((slow / (1000.0 * 30e-15 * 1.8 / 1e-9) - 1.0).abs() < 1e-3, "{slow}");
        // fast ramp: charge sharing, Cc / Ct of the swing
        let fast = glitch_peak(1.8, 30e-15, 100e-15, 1000.0, 1e-14);
        assert!((fast / (0.3 * 1.8) - 1.0).abs() < 1e-3, "{fast}");
    }

    #[test]
    fn width_of_a_fast_ramp_is_the_decay() {
        // a step: half-peak crossings at 0 and tau ln 2
        let width = glitch_width(1000.0, 100e-15, 1e-16);
        assert!((width / (1e-10 * std::f64::consts::LN_2) - 1.0).abs() < 1e-3, "{width}");
    }

    #[test]
    fn aggressor_share_of_aligned_equal_edges() {
        let victim = Transition { t50: 1e-9, slew: 0.8e-10 };
        let aggressor = Transition { t50: 1e-9, slew: 0.8e-10 };
        assert!((aggressor_share(&victim, &aggressor) - 0.5).abs() < 1e-12);
        // an aggressor done before the victim starts moves nothing while it moves
        let early = Transition { t50: 0.5e-9, slew: 0.8e-10 };
        assert_eq!(aggressor_share(&victim, &early), 0.0);
    }

    #[test]
    fn miller_estimate_senses() {
        // equal slews aligned: Miller factor 2 opposite, 0 same: one coupling share of ln 2 tau either way
        let tau = 1e-10;
        let opposite = delta_delay(0.3, tau * SLEW_TAUS, 0.5, true);
        let same = delta_delay(0.3, tau * SLEW_TAUS, 0.5, false);
        assert!((opposite - 0.3 * std::f64::consts::LN_2 * tau).abs() < 1e-20);
        assert_eq!(same, -opposite);
    }

    fn record() -> NetRecord {
        NetRecord {
            case: "test".into(),
            kit: "sky130A".into(),
            victim: "v".into(),
            aggressor: "a".into(),
            layer: "met1".into(),
            width_um: 0.14,
            space_um: 0.14,
            length_m: 500e-6,
            segments: 20,
            c_self: 2e-10,
            c_couple: 7e-11,
            c_aggressor_self: 2e-10,
            resistance: 9e5,
            hold_current: 10e-6,
            width_floor_pct: 5.0,
            edge: 1e-10,
            ramp: 5e-11,
            stop: 3e-9,
        }
    }

    fn glitch_output(low_max: f64, low_min: f64) -> String {
        format!(
            "supply = 1.8\nlow_quiet = 0.0001\nlow_max = {low_max}\nlow_min = {low_min}\nhold_low_v = 0.007\nlow_aslew = 2e-10\n\
             low_up1 = 3e-10\nlow_up2 = 6e-10\nlow_dn1 = 3e-10\nlow_dn2 = 5e-10\n\
             high_quiet = 1.7999\nhigh_max = 1.81\nhigh_min = 1.6\nhold_high_v = 1.793\nhigh_aslew = 2e-10\n\
             high_up1 = 3e-10\nhigh_up2 = 4e-10\nhigh_dn1 = 3e-10\nhigh_dn2 = 6e-10\n"
        )
    }

    #[test]
    fn glitch_figures_from_measures() {
        let printed = ngspice::parse_output(&glitch_output(0.2, -0.01)).unwrap();
        let figures = glitch(&printed, &record()).unwrap();
        let value = |name: &str| figures.iter().find(|f| f.name == name).unwrap().value;
        assert!((value("peak_low") - 0.1999).abs() < 1e-9);
        assert!((value("peak_high") + 0.1999).abs() < 1e-9);
        assert!((value("hold_r_low") - 700.0).abs() < 1e-6);
        assert!(value("hand_peak_low") > 0.0 && value("hand_peak_high") < 0.0);
        assert!((value("width_low") - 3e-10).abs() < 1e-18);
    }

    #[test]
    fn swapped_glitch_gives_negative_ratio() {
        let printed = ngspice::parse_output(&glitch_output(0.01, -0.2)).unwrap();
        let figures = glitch(&printed, &record()).unwrap();
        let ratio = figures.iter().find(|f| f.name == "peak_ratio_low").unwrap().value;
        assert!(ratio < 0.0);
    }

    #[test]
    fn width_not_judged_below_floor() {
        // 0.0899 V is just under 5 % of 1.8 V
        let printed = ngspice::parse_output(&glitch_output(0.09, -0.001)).unwrap();
        let figures = glitch(&printed, &record()).unwrap();
        assert!(!figures.iter().any(|f| f.name == "width_low"));
        let printed = ngspice::parse_output(&glitch_output(0.0912, -0.001)).unwrap();
        let figures = glitch(&printed, &record()).unwrap();
        assert!(figures.iter().any(|f| f.name == "width_low"));
    }

    #[test]
    fn width_above_floor_needs_its_crossings() {
        let text = glitch_output(0.2, -0.01).replace("low_up2 = 6e-10\n", "meas tran low_up2 when v(x)=0.1 fall=1 failed!\n");
        let printed = ngspice::parse_output(&text).unwrap();
        assert!(glitch(&printed, &record()).is_err());
    }

    #[test]
    fn victim_off_its_rail_fails() {
        let text = glitch_output(0.2, -0.01).replace("low_quiet = 0.0001", "low_quiet = 1.79");
        let printed = ngspice::parse_output(&text).unwrap();
        assert!(glitch(&printed, &record()).is_err());
    }

    #[test]
    fn missing_measure_fails() {
        let text = glitch_output(0.2, -0.01).replace("hold_low_v = 0.007\n", "");
        let printed = ngspice::parse_output(&text).unwrap();
        assert!(glitch(&printed, &record()).is_err());
        assert!(evaluate("other", &printed, &record()).is_err());
    }
}
