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

// a linear ramp spends 80 % of its time between 10 and 90 %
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

/// Quiet delay to the far end: the driver's current at full swing moves the victim's half-swing
/// charge, and the line adds its distributed 50 % delay, 0.38 R C.
pub fn quiet_delay(vdd: f64, total: f64, current: f64, wire: f64) -> f64 {
    total * 0.5 * vdd / current.abs() + 0.38 * wire * total
}

/// An aggressor edge taken as a linear ramp through its measured 50 % time and 10-90 % slew.
pub struct Ramp {
    pub t50: f64,
    pub slew: f64,
}

impl Ramp {
    fn start(&self) -> f64 {
        self.t50 - 0.5 * self.duration()
    }

    fn duration(&self) -> f64 {
        self.slew / SLEW_SHARE
    }
}

/// Charge-based Miller estimate of the victim's 50 % crossing with a switching aggressor.
/// The driver delivers the victim's half-swing charge Ct VDD/2 evenly over the quiet delay; the
/// aggressor adds (opposite) or removes (same) Cc VDD p(t), p its share of the ramp made by time t.
/// The crossing is the first t past the input's 50 % point with
///     (t - input50) / quiet_delay >= 1 +/- 2 (Cc/Ct) p(t),
/// so only coupling charge moved before the victim's own crossing counts. Returns the delta delay.
pub fn delta_delay(coupling_share: f64, input50: f64, quiet_delay: f64, aggressor: &Ramp, opposite: bool) -> f64 {
    let sign = if opposite { 1.0 } else { -1.0 };
    let quiet = input50 + quiet_delay;
    let swing = sign * 2.0 * coupling_share * quiet_delay;
    let (start, duration) = (aggressor.start(), aggressor.duration());
    let short = |time: f64| time - quiet - swing * ((time - start) / duration).clamp(0.0, 1.0);

    // before the ramp, on it, after it: the first piece with a crossing holds the earliest one
    let crossing = if quiet <= start {
        quiet
    } else {
        let slope = 1.0 - swing / duration;
        let end = start + duration;
        if slope > 0.0 && short(end) >= 0.0 { start - short(start) / slope } else { (quiet + swing).max(end) }
    };
    crossing - quiet
}

/// 10-90 % time of the aggressor's first edge, whichever way it went.
fn aggressor_slew(printed: &Printed, tag: &str) -> Result<f64> {
    Ok((printed.get(&format!("{tag}_a90"))? - printed.get(&format!("{tag}_a10"))?).abs())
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
        let ramp = aggressor_slew(printed, tag)? / SLEW_SHARE;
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
    let input50 = net.edge + 0.5 * net.ramp;

    for edge in ["rise", "fall"] {
        let quiet = printed.get(&format!("{edge}_quiet_delay"))?;
        let current = printed.get(&format!("drive_{edge}_i"))?;
        let estimate = quiet_delay(supply, net.c_self * net.length_m, current, net.resistance * net.length_m);
        figures.push(figure(format!("delay_{edge}_quiet"), quiet, "s"));
        figures.push(figure(format!("drive_{edge}"), current.abs(), "A"));
        figures.push(figure(format!("hand_delay_{edge}"), estimate, "s"));
        figures.push(figure(format!("delay_ratio_{edge}"), quiet / estimate, "1"));
        figures.push(figure(format!("slew_{edge}_quiet"), printed.get(&format!("{edge}_quiet_vslew"))?, "s"));

        for (sense, opposite) in [("same", false), ("opp", true)] {
            let tag = format!("{edge}_{sense}");
            let delay = printed.get(&format!("{tag}_delay"))?;
            let aggressor = Ramp { t50: printed.get(&format!("{tag}_amt50"))?, slew: aggressor_slew(printed, &tag)? };
            let delta = delay - quiet;
            let estimate = delta_delay(coupling_share, input50, quiet, &aggressor, opposite);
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

/// `deck` is the deck file itself (glitch.sp or delay.sp); net.toml is read from its folder.
pub fn run(deck: &Path, log: &Path) -> Result<()> {
    if !deck.is_file() {
        crate::fail!("--deck {}: not a deck file; give the glitch.sp or delay.sp beside net.toml", deck.display());
    }
    let group = deck.file_stem().and_then(|stem| stem.to_str()).ok_or_else(|| Error(format!("{}: not a deck file", deck.display())))?;
    let net = record::read(deck.parent().unwrap_or(Path::new(".")))?;
    let printed = ngspice::read_log(log)?;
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
    fn quiet_delay_of_driver_and_line() {
        // 100 fF at 1 mA over 0.9 V is 90 ps; 1 kohm of line adds 0.38 x 100 ps
        let delay = quiet_delay(1.8, 100e-15, -1e-3, 1000.0);
        assert!((delay - 128e-12).abs() < 1e-18, "{delay}");
    }

    #[test]
    fn crossing_before_the_aggressor_moves_is_unchanged() {
        let late = Ramp { t50: 2e-9, slew: 1e-10 };
        assert_eq!(delta_delay(0.4, 1e-10, 2e-10, &late, true), 0.0);
        assert_eq!(delta_delay(0.4, 1e-10, 2e-10, &late, false), 0.0);
    }

    #[test]
    fn finished_aggressor_moves_the_whole_coupling_charge() {
        // a step long before the crossing: 2 Cc/Ct of the quiet delay, late for opposite, early for same
        let step = Ramp { t50: 1e-10, slew: 1e-15 };
        let opposite = delta_delay(0.25, 1e-10, 4e-10, &step, true);
        let same = delta_delay(0.25, 1e-10, 4e-10, &step, false);
        assert!((opposite - 2e-10).abs() < 1e-16, "{opposite}");
        assert!((same + 2e-10).abs() < 1e-16, "{same}");
    }

    #[test]
    fn same_direction_crossing_meets_the_moving_aggressor() {
        // quiet crossing at 500 ps; full help would pull it to 300 ps, but the ramp from 200 to 600 ps
        // has moved only p of its swing: t = 500 - 200 p with p = (t - 200)/400 gives t = 400 ps
        let ramp = Ramp { t50: 4e-10, slew: 0.8 * 4e-10 };
        let same = delta_delay(0.25, 1e-10, 4e-10, &ramp, false);
        assert!((same + 100e-12).abs() < 1e-16, "{same}");
    }

    #[test]
    fn opposite_steep_ramp_pushes_the_crossing_past_its_end() {
        // opposite, ramp from 200 to 300 ps and 2 Cc/Ct of the quiet delay = 200 ps: no crossing on
        // the ramp (slope 1 - 2 < 0), so the crossing lands at 500 + 200 ps
        let ramp = Ramp { t50: 2.5e-10, slew: 0.8e-10 };
        let opposite = delta_delay(0.25, 1e-10, 4e-10, &ramp, true);
        assert!((opposite - 2e-10).abs() < 1e-16, "{opposite}");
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
            "supply = 1.8\nlow_quiet = 0.0001\nlow_max = {low_max}\nlow_min = {low_min}\nhold_low_v = 0.007\nlow_a10 = 1e-10\nlow_a90 = 3e-10\n\
             low_up1 = 3e-10\nlow_up2 = 6e-10\nlow_dn1 = 3e-10\nlow_dn2 = 5e-10\n\
             high_quiet = 1.7999\nhigh_max = 1.81\nhigh_min = 1.6\nhold_high_v = 1.793\nhigh_a10 = 3e-10\nhigh_a90 = 1e-10\n\
             high_up1 = 3e-10\nhigh_up2 = 4e-10\nhigh_dn1 = 3e-10\nhigh_dn2 = 6e-10\n{}\n",
            ngspice::FINISHED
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

    #[test]
    fn run_takes_the_deck_file_and_a_finished_log() {
        let folder = std::env::temp_dir().join(format!("udcap-hand-run-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        record::write(&folder, &record()).unwrap();
        let deck = folder.join("glitch.sp");
        std::fs::write(&deck, "* deck\n").unwrap();
        let log = folder.join("run.log");
        std::fs::write(&log, glitch_output(0.2, -0.01)).unwrap();
        run(&deck, &log).unwrap();

        let error = run(&folder, &log).unwrap_err();
        assert!(error.0.contains("not a deck file"), "{error}");

        // cut off inside the last number: it still parses, the closing note is missing
        let whole = glitch_output(0.2, -0.01);
        let cut = &whole[..whole.find("high_dn2 = 6e-10").unwrap() + "high_dn2 = 6e".len() - 1];
        std::fs::write(&log, cut).unwrap();
        let error = run(&deck, &log).unwrap_err();
        let line = cut.lines().count();
        assert!(error.0.starts_with(&format!("{}:{line}: the log has no", log.display())), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
