use crate::net::record::{self, LineRecord, NetPath, NetRecord};
use crate::error::{Error, Result};
use crate::spice::ngspice::{self, Printed};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Number(f64),
    NotJudged(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: String,
    pub value: Value,
    pub unit: &'static str,
    pub net: &'static str, // the line that made it: table, field, both, or none (supply)
}

impl Figure {
    pub fn number(&self) -> Option<f64> {
        match self.value {
            Value::Number(value) => Some(value),
            Value::NotJudged(_) => None,
        }
    }

    pub fn on(self, net: &'static str) -> Figure {
        Figure { net, ..self }
    }
}

fn figure(name: impl Into<String>, value: f64, unit: &'static str) -> Result<Figure> {
    let name = name.into();
    if !value.is_finite() {
        crate::fail!("figure {name} came out {value}");
    }
    Ok(Figure { name, value: Value::Number(value), unit, net: "" })
}

/// Measured over estimate. Under the floor either figure is mostly what the estimate leaves out
/// (the cells' own delay and capacitance), so the ratio is written down as not judged.
fn ratio(name: String, measured: f64, estimate: f64, floor: f64, shown: impl Fn(f64) -> String) -> Result<Figure> {
    for (what, value) in [("measured figure", measured), ("estimate", estimate), ("floor", floor)] {
        if !value.is_finite() {
            crate::fail!("{name}: the {what} came out {value}");
        }
    }
    if measured.abs() < floor || estimate.abs() < floor {
        let why = format!("not judged: measured {}, estimate {}, floor {}", shown(measured), shown(estimate), shown(floor));
        return Ok(Figure { name, value: Value::NotJudged(why), unit: "1", net: "" });
    }
    figure(name, measured / estimate, "1")
}

fn picoseconds(seconds: f64) -> String {
    format!("{:.2} ps", seconds * 1e12)
}

const SLEW_SHARE: f64 = 0.6; // share of a linear ramp between 20 and 80 %

const HALVINGS: usize = 60; // bisection steps for the peak's own excursion

// LUMPED MODELS

// larger excursion, signed
pub fn larger_excursion(up: f64, down: f64) -> Result<f64> {
    if !(up.is_finite() && down.is_finite()) {
        crate::fail!("glitch excursions {up} V up and {down} V down: both must be numbers");
    }
    Ok(if up.abs() >= down.abs() { up } else { down })
}

// lumped charge sharing, linear aggressor ramp
pub fn glitch_peak(vdd: f64, coupling: f64, total: f64, resistance: f64, ramp: f64) -> f64 {
    let tau = resistance * total;
    vdd * (coupling / total) * (tau / ramp) * (1.0 - (-ramp / tau).exp())
}

// half-peak crossing on the ramp, decay after it
pub fn glitch_width(resistance: f64, total: f64, ramp: f64) -> f64 {
    let tau = resistance * total;
    let rise = -tau * (1.0 - 0.5 * (1.0 - (-ramp / tau).exp())).ln();
    ramp - rise + tau * std::f64::consts::LN_2
}

/// The driver's average current over the first half of the swing moves the victim's half-swing
/// charge, and the line adds its distributed 50 % delay, 0.38 R C.
pub fn quiet_delay(vdd: f64, total: f64, current: f64, wire: f64) -> f64 {
    total * 0.5 * vdd / current + 0.38 * wire * total
}

// aggressor edge as a linear ramp
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub t50: f64,
    pub slew: f64,
}

impl Ramp {
    fn start(&self) -> f64 {
        self.t50 - 0.5 * self.duration()
    }

    pub fn duration(&self) -> f64 {
        self.slew / SLEW_SHARE
    }
}

/// Charge-based Miller estimate of the victim's 50 % crossing with a switching aggressor.
/// The driver delivers the victim's half-swing charge Ct VDD/2 evenly over the quiet delay; the
/// aggressor adds (opposite) or removes (same) Cc VDD p(t), p its share of the ramp made by time t.
/// The crossing is the first t past the input's 50 % point with
///     (t - input50) / quiet_delay >= 1 +/- 2 (Cc/Ct) p(t),
/// so only coupling charge moved before the victim's own crossing counts. Returns the delta delay.
pub fn delta_delay(coupling_share: f64, input50: f64, quiet_delay: f64, aggressor: &Ramp, opposite: bool) -> Result<f64> {
    let inputs = [coupling_share, input50, quiet_delay, aggressor.t50, aggressor.slew];
    if !inputs.iter().all(|value| value.is_finite()) || !(aggressor.slew > 0.0) {
        crate::fail!("delta-delay estimate given {inputs:?}");
    }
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
        let settled = quiet + swing;
        if slope > 0.0 && short(end) >= 0.0 {
            start - short(start) / slope
        } else if settled > end {
            settled
        } else {
            end
        }
    };
    Ok(crossing - quiet)
}

// HOLDING RESISTANCE

pub fn hold_tag(quiet: &str, percent: f64) -> String {
    format!("hold_{quiet}_{}", percent.to_string().replace('.', "p"))
}

/// Chord resistance of a holding driver: its excursion off the rail over the current it draws
/// back toward the rail. A current of the wrong sign fails here instead of passing through abs().
pub fn chord_resistance(excursion: f64, current: f64) -> Result<f64> {
    let resistance = excursion / current;
    if !(resistance.is_finite() && resistance > 0.0) {
        crate::fail!("holding resistance came out {resistance} ohm ({excursion} V off the rail, {current} A drawn back)");
    }
    Ok(resistance)
}

// chord resistance by excursion in volts
#[derive(Debug, Clone, PartialEq)]
pub struct Holding {
    steps: Vec<(f64, f64)>,
}

impl Holding {
    pub fn new(steps: Vec<(f64, f64)>) -> Result<Holding> {
        if steps.is_empty() {
            crate::fail!("the holding ladder has no steps");
        }
        if !steps.windows(2).all(|pair| pair[0].0 < pair[1].0) || !(steps[0].0 > 0.0) {
            crate::fail!("holding ladder excursions must rise from above zero: {steps:?}");
        }
        Ok(Holding { steps })
    }

    pub fn top(&self) -> f64 {
        self.steps[self.steps.len() - 1].0
    }

    /// Linear between steps. Below the first step its value holds, because the device is still
    /// in its linear region there; past the last step nothing was measured, so it fails.
    pub fn at(&self, excursion: f64) -> Result<f64> {
        if !(excursion.is_finite() && excursion >= 0.0) {
            crate::fail!("holding resistance asked at an excursion of {excursion} V");
        }
        let (first, resistance) = self.steps[0];
        if excursion <= first {
            return Ok(resistance);
        }
        for pair in self.steps.windows(2) {
            let ((low, low_r), (high, high_r)) = (pair[0], pair[1]);
            if excursion <= high {
                return Ok(low_r + (high_r - low_r) * (excursion - low) / (high - low));
            }
        }
        crate::fail!("excursion {excursion:.4} V lies past the last holding step at {:.4} V", self.top())
    }
}

fn holding(printed: &Printed, net: &NetRecord, quiet: &str, toward_rail: f64, supply: f64) -> Result<Holding> {
    let mut steps = Vec::new();
    for percent in &net.hold_steps_pct {
        let tag = hold_tag(quiet, *percent);
        let current = toward_rail * printed.get(&format!("{tag}_i"))?;
        let excursion = percent / 100.0 * supply;
        let resistance = chord_resistance(excursion, current).map_err(|error| Error(format!("{tag}: {error}")))?;
        steps.push((excursion, resistance));
    }
    Holding::new(steps)
}

/// The lumped peak with the holding resistance taken at the peak's own excursion, because the
/// holding device bends over well before the rail and its small-signal value reads too low.
/// Solves e = peak(R(e)) by bisection between the rail and the last holding step.
pub fn peak_at_own_excursion(holding: &Holding, series: f64, vdd: f64, coupling: f64, total: f64, ramp: f64) -> Result<(f64, f64)> {
    let excess = |excursion: f64| -> Result<f64> {
        let peak = glitch_peak(vdd, coupling, total, holding.at(excursion)? + series, ramp);
        if !peak.is_finite() {
            crate::fail!("lumped glitch peak came out {peak} V at an excursion of {excursion} V");
        }
        Ok(peak - excursion)
    };
    let (mut low, mut high) = (0.0, holding.top());
    if excess(high)? > 0.0 {
        crate::fail!("the lumped glitch peak lies past the last holding step at {:.4} V", holding.top());
    }
    for _ in 0..HALVINGS {
        let middle = 0.5 * (low + high);
        if excess(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((high, holding.at(high)?))
}

// MEASURES

/// The aggressor's edge on the capacitor of its lumped scenario. That node's voltage is the
/// net's whole charge over its capacitance, the lumped stand-in for the line's mean voltage,
/// and the coupling current into the victim summed along the line is Cc times its slope.
/// The ramp runs through the 20 and 80 % crossings, the slew trip points of the kit's Liberty,
/// because the edge creeps to the rail at either end and those tails carry little current.
fn lumped_ramp(printed: &Printed, edge: &str) -> Result<Ramp> {
    let tag = format!("lumped_{edge}");
    let slew = (printed.get(&format!("{tag}_n80"))? - printed.get(&format!("{tag}_n20"))?).abs();
    if !(slew > 0.0) {
        crate::fail!("{tag}: the lumped aggressor's 20-80 % slew came out {slew} s");
    }
    Ok(Ramp { t50: printed.get(&format!("{tag}_n50"))?, slew })
}

fn lumped_figures(printed: &Printed, tags: &[&str], figures: &mut Vec<Figure>) -> Result<()> {
    for tag in tags {
        let ramp = lumped_ramp(printed, tag)?;
        figures.push(figure(format!("lumped_t50_{tag}"), ramp.t50, "s")?.on(ESTIMATE));
        figures.push(figure(format!("lumped_slew_{tag}"), ramp.slew, "s")?.on(ESTIMATE));
    }
    Ok(())
}

fn quiet_check(tag: &str, quiet: f64, rail: f64, supply: f64) -> Result<()> {
    if !((quiet - rail).abs() <= 0.1 * supply) {
        crate::fail!("victim {tag} sits at {quiet:.4} V before the edge, not at its {rail:.3} V rail: the cell's sense or the stimulus is wrong");
    }
    Ok(())
}

// MODEL AGAINST REFERENCE

pub const PEAK_DIFF_LIMIT_PCT: f64 = 2.0; // of VDD, the specification's glitch bound
pub const DD_SHARE: f64 = 0.05; // of |dd_field|
pub const DD_FLOOR: f64 = 2e-12; // s

/// |peak_table - peak_field| in % of VDD.
pub fn peak_difference_pct(table: f64, field: f64, supply: f64) -> Result<f64> {
    if !(table.is_finite() && field.is_finite() && supply.is_finite() && supply > 0.0) {
        crate::fail!("peak difference given table {table} V, field {field} V, supply {supply} V");
    }
    Ok(100.0 * (table - field).abs() / supply)
}

/// |dd_table - dd_field| over the larger of 5 % of |dd_field| and 2 ps; at most 1 meets the
/// specification's delta-delay bound.
pub fn dd_bound(table: f64, field: f64) -> Result<f64> {
    if !(table.is_finite() && field.is_finite()) {
        crate::fail!("delta-delay bound given table {table} s, field {field} s");
    }
    let allowed = if DD_SHARE * field.abs() > DD_FLOOR { DD_SHARE * field.abs() } else { DD_FLOOR };
    Ok((table - field).abs() / allowed)
}

// FIGURES

/// Label of figures that compare the two lines.
pub const BOTH: &str = "table against field";

/// Label of estimates and lumped figures: they read the field values of net.toml.
const ESTIMATE: &str = "field";

/// Signed peak of one line's glitch scenario, after its quiet-level check.
fn line_peak(printed: &Printed, prefix: &str, quiet: &str, rail: f64, supply: f64) -> Result<f64> {
    let tag = format!("{prefix}{quiet}");
    let level = printed.get(&format!("{tag}_quiet"))?;
    quiet_check(&tag, level, rail, supply)?;
    larger_excursion(printed.get(&format!("{tag}_max"))? - level, printed.get(&format!("{tag}_min"))? - level)
}

fn bound_lines(net: &NetRecord) -> Option<(&LineRecord, &LineRecord)> {
    Some((net.line_of(NetPath::Table)?, net.line_of(NetPath::Field)?))
}

// glitch deck figures
pub fn glitch(printed: &Printed, net: &NetRecord) -> Result<Vec<Figure>> {
    let supply = printed.get("supply")?;
    let mut figures = vec![figure("supply", supply, "V")?];
    lumped_figures(printed, &["rise", "fall"], &mut figures)?;
    let primary = net.primary()?;
    let measured = primary.path.word();
    let total = net.field.c_self * net.length_m;
    let coupling = net.field.c_couple * net.length_m;
    let wire = net.resistance * net.length_m;
    let percent = |volts: f64| format!("{:.2} % of VDD", 100.0 * volts / supply);
    let peak_floor = net.peak_floor_pct / 100.0 * supply;
    let width_floor = net.width_floor_pct / 100.0 * supply;
    let levels = [("low", 0.0), ("high", supply)];

    // quiet low: rising aggressor, nmos draws current back; quiet high: falling, pmos
    for (tag, rail, sign, aggressor) in [("low", 0.0, 1.0, "rise"), ("high", supply, -1.0, "fall")] {
        let peak = line_peak(printed, "", tag, rail, supply)?;
        let ramp = lumped_ramp(printed, aggressor)?.duration();
        let holding = holding(printed, net, tag, -sign, supply)?;
        let (excursion, hold) = peak_at_own_excursion(&holding, 0.5 * wire, supply, coupling, total, ramp)?;
        let estimate = sign * excursion;

        figures.push(figure(format!("peak_{tag}"), peak, "V")?.on(measured));
        figures.push(figure(format!("peak_{tag}_pct"), 100.0 * peak / supply, "% of VDD")?.on(measured));
        figures.push(figure(format!("hold_r_{tag}"), hold, "ohm")?.on(ESTIMATE));
        figures.push(figure(format!("hand_peak_{tag}"), estimate, "V")?.on(ESTIMATE));
        figures.push(ratio(format!("peak_ratio_{tag}"), peak, estimate, peak_floor, percent)?.on(measured));

        let name = format!("width_ratio_{tag}");
        if peak.abs() < width_floor || excursion < width_floor {
            let why = format!("not judged: peak {}, estimate {}, floor {}", percent(peak), percent(estimate), percent(width_floor));
            figures.push(Figure { name, value: Value::NotJudged(why), unit: "1", net: measured });
            continue;
        }
        let (first, second) = if peak > 0.0 { ("up1", "up2") } else { ("dn1", "dn2") };
        let width = printed.get(&format!("{tag}_{second}"))? - printed.get(&format!("{tag}_{first}"))?;
        let estimate = glitch_width(hold + 0.5 * wire, total, ramp);
        figures.push(figure(format!("width_{tag}"), width, "s")?.on(measured));
        figures.push(figure(format!("hand_width_{tag}"), estimate, "s")?.on(ESTIMATE));
        figures.push(figure(name, width / estimate, "1")?.on(measured));
    }

    for line in &net.line[1..] {
        for (tag, rail) in levels {
            let peak = line_peak(printed, &line.prefix, tag, rail, supply)?;
            figures.push(figure(format!("{}peak_{tag}", line.prefix), peak, "V")?.on(line.path.word()));
            figures.push(figure(format!("{}peak_{tag}_pct", line.prefix), 100.0 * peak / supply, "% of VDD")?.on(line.path.word()));
        }
    }

    if let Some((table, field)) = bound_lines(net) {
        for (tag, rail) in levels {
            let difference = peak_difference_pct(
                line_peak(printed, &table.prefix, tag, rail, supply)?,
                line_peak(printed, &field.prefix, tag, rail, supply)?,
                supply,
            )?;
            figures.push(figure(format!("peak_diff_{tag}_pct"), difference, "% of VDD")?.on(BOTH));
        }
    }
    Ok(figures)
}

// drive current along the edge
fn drive_current(printed: &Printed, tag: &str, edge: &str) -> Result<f64> {
    let current = printed.get(&format!("{tag}_i"))?;
    let along = if edge == "rise" { current } else { -current };
    if !(along > 0.0) {
        crate::fail!("{tag}_i is {current} A: the victim driver pushes against its own {edge} edge");
    }
    Ok(along)
}

const SENSES: [(&str, bool); 2] = [("same", false), ("opp", true)];

// delay and delta delay of one line's scenario
fn line_delay(printed: &Printed, prefix: &str, edge: &str, sense: &str) -> Result<(f64, f64)> {
    let quiet = printed.get(&format!("{prefix}{edge}_quiet_delay"))?;
    let delay = printed.get(&format!("{prefix}{edge}_{sense}_delay"))?;
    Ok((delay, delay - quiet))
}

// delay deck figures
pub fn delay(printed: &Printed, net: &NetRecord) -> Result<Vec<Figure>> {
    let supply = printed.get("supply")?;
    let mut figures = vec![figure("supply", supply, "V")?];
    lumped_figures(printed, &["rise_same", "rise_opp", "fall_same", "fall_opp"], &mut figures)?;
    let primary = net.primary()?;
    let measured = primary.path.word();
    let coupling_share = net.field.c_couple / net.field.c_self;
    let input50 = net.edge + 0.5 * net.ramp;

    for edge in ["rise", "fall"] {
        let quiet = printed.get(&format!("{edge}_quiet_delay"))?;
        let start = drive_current(printed, &format!("drive_{edge}"), edge)?;
        let half = drive_current(printed, &format!("drive_{edge}_mid"), edge)?;
        let current = 0.5 * (start + half);
        let estimate = quiet_delay(supply, net.field.c_self * net.length_m, current, net.resistance * net.length_m);
        figures.push(figure(format!("delay_{edge}_quiet"), quiet, "s")?.on(measured));
        figures.push(figure(format!("drive_{edge}"), start, "A")?.on(ESTIMATE));
        figures.push(figure(format!("drive_{edge}_mid"), half, "A")?.on(ESTIMATE));
        figures.push(figure(format!("hand_delay_{edge}"), estimate, "s")?.on(ESTIMATE));
        figures.push(ratio(format!("delay_ratio_{edge}"), quiet, estimate, net.delay_floor, picoseconds)?.on(measured));
        figures.push(figure(format!("slew_{edge}_quiet"), printed.get(&format!("{edge}_quiet_vslew"))?, "s")?.on(measured));

        for (sense, opposite) in SENSES {
            let tag = format!("{edge}_{sense}");
            let (delay, delta) = line_delay(printed, "", edge, sense)?;
            let hand = delta_delay(coupling_share, input50, estimate, &lumped_ramp(printed, &tag)?, opposite)?;
            figures.push(figure(format!("delay_{tag}"), delay, "s")?.on(measured));
            figures.push(figure(format!("dd_{sense}_{edge}"), delta, "s")?.on(measured));
            figures.push(figure(format!("hand_dd_{sense}_{edge}"), hand, "s")?.on(ESTIMATE));
            figures.push(ratio(format!("dd_ratio_{sense}_{edge}"), delta, hand, net.delay_floor, picoseconds)?.on(measured));
        }
    }

    for line in &net.line[1..] {
        let (prefix, path) = (&line.prefix, line.path.word());
        for edge in ["rise", "fall"] {
            let quiet = printed.get(&format!("{prefix}{edge}_quiet_delay"))?;
            figures.push(figure(format!("{prefix}delay_{edge}_quiet"), quiet, "s")?.on(path));
            for (sense, _) in SENSES {
                let (delay, delta) = line_delay(printed, prefix, edge, sense)?;
                figures.push(figure(format!("{prefix}delay_{edge}_{sense}"), delay, "s")?.on(path));
                figures.push(figure(format!("{prefix}dd_{sense}_{edge}"), delta, "s")?.on(path));
            }
        }
    }

    if let Some((table, field)) = bound_lines(net) {
        for edge in ["rise", "fall"] {
            for (sense, _) in SENSES {
                let (_, table_dd) = line_delay(printed, &table.prefix, edge, sense)?;
                let (_, field_dd) = line_delay(printed, &field.prefix, edge, sense)?;
                figures.push(figure(format!("dd_bound_{sense}_{edge}"), dd_bound(table_dd, field_dd)?, "1")?.on(BOTH));
            }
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
        // a figure under its floor prints no number, so signoff fails its row
        match &figure.value {
            Value::Number(value) => println!("{} = {value:.6e}", figure.name),
            Value::NotJudged(why) => eprintln!("udcap hand: {} {why}", figure.name),
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::record::tests::sample;

    #[test]
    fn larger_excursion_keeps_sign_in_either_order() {
        assert_eq!(larger_excursion(0.3, -0.1).unwrap(), 0.3);
        assert_eq!(larger_excursion(0.1, -0.3).unwrap(), -0.3);
        assert_eq!(larger_excursion(-0.1, 0.3).unwrap(), 0.3);
        assert_eq!(larger_excursion(-0.3, 0.1).unwrap(), -0.3);
        assert!(larger_excursion(f64::NAN, -0.1).is_err());
        assert!(larger_excursion(0.1, f64::NAN).is_err());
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
        let delay = quiet_delay(1.8, 100e-15, 1e-3, 1000.0);
        assert!((delay - 128e-12).abs() < 1e-18, "{delay}");
    }

    #[test]
    fn crossing_before_the_aggressor_moves_is_unchanged() {
        let late = Ramp { t50: 2e-9, slew: 1e-10 };
        assert_eq!(delta_delay(0.4, 1e-10, 2e-10, &late, true).unwrap(), 0.0);
        assert_eq!(delta_delay(0.4, 1e-10, 2e-10, &late, false).unwrap(), 0.0);
    }

    #[test]
    fn finished_aggressor_moves_the_whole_coupling_charge() {
        // a step long before the crossing: 2 Cc/Ct of the quiet delay, late for opposite, early for same
        let step = Ramp { t50: 1e-10, slew: 1e-15 };
        let opposite = delta_delay(0.25, 1e-10, 4e-10, &step, true).unwrap();
        let same = delta_delay(0.25, 1e-10, 4e-10, &step, false).unwrap();
        assert!((opposite - 2e-10).abs() < 1e-16, "{opposite}");
        assert!((same + 2e-10).abs() < 1e-16, "{same}");
    }

    #[test]
    fn same_direction_crossing_meets_the_moving_aggressor() {
        // quiet crossing at 500 ps; full help would pull it to 300 ps, but the ramp from 200 to 600 ps
        // has moved only p of its swing: t = 500 - 200 p with p = (t - 200)/400 gives t = 400 ps
        let ramp = Ramp { t50: 4e-10, slew: 0.8 * 4e-10 };
        let same = delta_delay(0.25, 1e-10, 4e-10, &ramp, false).unwrap();
        assert!((same + 100e-12).abs() < 1e-16, "{same}");
    }

    #[test]
    fn opposite_steep_ramp_pushes_the_crossing_past_its_end() {
        // opposite, ramp from 200 to 300 ps and 2 Cc/Ct of the quiet delay = 200 ps: no crossing on
        // the ramp (slope 1 - 2 < 0), so the crossing lands at 500 + 200 ps
        let ramp = Ramp { t50: 2.5e-10, slew: 0.8e-10 };
        let opposite = delta_delay(0.25, 1e-10, 4e-10, &ramp, true).unwrap();
        assert!((opposite - 2e-10).abs() < 1e-16, "{opposite}");
    }

    #[test]
    fn delta_delay_of_garbled_inputs_fails() {
        let ramp = Ramp { t50: 2.5e-10, slew: 0.8e-10 };
        assert!(delta_delay(f64::NAN, 1e-10, 4e-10, &ramp, true).is_err());
        assert!(delta_delay(0.25, 1e-10, f64::NAN, &ramp, true).is_err());
        assert!(delta_delay(0.25, 1e-10, 4e-10, &Ramp { t50: f64::NAN, slew: 0.8e-10 }, false).is_err());
        assert!(delta_delay(0.25, 1e-10, 4e-10, &Ramp { t50: 2.5e-10, slew: 0.0 }, false).is_err());
    }

    #[test]
    fn holding_resistance_must_be_positive() {
        assert!((chord_resistance(0.18, 1e-4).unwrap() - 1800.0).abs() < 1e-9);
        assert!(chord_resistance(0.0, 1e-4).is_err());
        assert!(chord_resistance(0.18, 0.0).is_err());
        assert!(chord_resistance(0.18, -1e-4).is_err());
        assert!(chord_resistance(f64::NAN, 1e-4).is_err());
        assert!(chord_resistance(0.18, f64::NAN).is_err());
    }

    #[test]
    fn holding_ladder_interpolates_and_stops_at_its_top() {
        let ladder = Holding::new(vec![(0.1, 1000.0), (0.2, 1200.0), (0.4, 2000.0)]).unwrap();
        assert_eq!(ladder.at(0.0).unwrap(), 1000.0);
        assert_eq!(ladder.at(0.05).unwrap(), 1000.0);
        assert!((ladder.at(0.15).unwrap() - 1100.0).abs() < 1e-9);
        // last interval, off its ends
        assert!((ladder.at(0.35).unwrap() - 1800.0).abs() < 1e-9);
        assert_eq!(ladder.at(0.4).unwrap(), 2000.0);
        assert!(ladder.at(0.4001).is_err());
        assert!(ladder.at(-0.01).is_err());
        assert!(ladder.at(f64::NAN).is_err());
        assert!(Holding::new(vec![]).is_err());
        assert!(Holding::new(vec![(0.2, 1000.0), (0.1, 900.0)]).is_err());
        assert!(Holding::new(vec![(0.0, 1000.0), (0.1, 900.0)]).is_err());
    }

    #[test]
    fn peak_takes_the_resistance_at_its_own_excursion() {
        let (vdd, coupling, total, ramp) = (1.8, 40e-15, 100e-15, 1e-10);
        let flat = Holding::new(vec![(0.018, 2000.0), (0.9, 2000.0)]).unwrap();
        let (peak, resistance) = peak_at_own_excursion(&flat, 100.0, vdd, coupling, total, ramp).unwrap();
        assert_eq!(resistance, 2000.0);
        assert!((peak - glitch_peak(vdd, coupling, total, 2100.0, ramp)).abs() < 1e-12, "{peak}");

        let bending = Holding::new(vec![(0.018, 2000.0), (0.3, 2500.0), (0.6, 3500.0), (0.9, 5000.0)]).unwrap();
        let (peak, resistance) = peak_at_own_excursion(&bending, 100.0, vdd, coupling, total, ramp).unwrap();
        assert!((resistance - bending.at(peak).unwrap()).abs() < 1e-9);
        assert!((peak - glitch_peak(vdd, coupling, total, resistance + 100.0, ramp)).abs() < 1e-12, "{peak}");
        assert!(resistance > 2500.0, "{resistance}");

        let short = Holding::new(vec![(0.018, 2000.0), (0.1, 2000.0)]).unwrap();
        assert!(peak_at_own_excursion(&short, 100.0, vdd, coupling, total, ramp).is_err());
    }

    #[test]
    fn floors_decide_what_is_judged() {
        let shown = |value: f64| format!("{value}");
        let judged = |measured: f64, estimate: f64| ratio("r".into(), measured, estimate, 1e-12, shown).unwrap().number();
        assert!(judged(0.999e-12, 5e-12).is_none());
        assert!(judged(5e-12, 0.999e-12).is_none());
        assert!(judged(-0.999e-12, -5e-12).is_none());
        assert_eq!(judged(1.001e-12, 1.001e-12), Some(1.0));
        assert_eq!(judged(-2.002e-12, -1.001e-12), Some(2.0));
        assert!(judged(0.0, 0.0).is_none());
        assert!(ratio("r".into(), f64::INFINITY, 1.0, 1e-12, shown).is_err());
        assert!(ratio("r".into(), 1.0, f64::NAN, 1e-12, shown).is_err());
        assert!(figure("x", f64::NEG_INFINITY, "s").is_err());
    }

    #[test]
    fn quiet_rail_check_at_ten_percent() {
        let margin = 0.1 * 1.8;
        assert!(quiet_check("low", margin * 0.999, 0.0, 1.8).is_ok());
        assert!(quiet_check("low", margin * 1.001, 0.0, 1.8).is_err());
        assert!(quiet_check("low", -margin * 1.001, 0.0, 1.8).is_err());
        assert!(quiet_check("high", 1.8 - margin * 0.999, 1.8, 1.8).is_ok());
        assert!(quiet_check("high", 1.8 - margin * 1.001, 1.8, 1.8).is_err());
        assert!(quiet_check("high", 1.8 + margin * 1.001, 1.8, 1.8).is_err());
        assert!(quiet_check("low", f64::NAN, 0.0, 1.8).is_err());
    }

    fn lumped_lines(tags: &[(&str, bool)]) -> String {
        let mut text = String::new();
        for (tag, rising) in tags {
            let (early, late) = if *rising { ("n20", "n80") } else { ("n80", "n20") };
            text += &format!("lumped_{tag}_{early} = 1.5e-10\nlumped_{tag}_n50 = 2.0e-10\nlumped_{tag}_{late} = 3.1e-10\n");
        }
        text
    }

    /// Holding currents of a 700 ohm nmos and a 2100 ohm pmos, each with its ngspice sign.
    fn hold_lines(high_sign: f64) -> String {
        let mut text = String::new();
        for percent in sample().hold_steps_pct {
            let volts = percent / 100.0 * 1.8;
            text += &format!("{}_i = {:e}\n", hold_tag("low", percent), -volts / 700.0);
            text += &format!("{}_i = {:e}\n", hold_tag("high", percent), high_sign * volts / 2100.0);
        }
        text
    }

    fn glitch_output(low_max: f64, low_min: f64) -> String {
        glitch_output_with(low_max, low_min, low_max + 0.01)
    }

    /// The table-built line sits beside the field-built one, its quiet-low peak at `table_low_max`.
    fn glitch_output_with(low_max: f64, low_min: f64, table_low_max: f64) -> String {
        format!(
            "supply = 1.8\nlow_quiet = 0.0001\nlow_max = {low_max}\nlow_min = {low_min}\n\
             low_up1 = 3e-10\nlow_up2 = 6e-10\nlow_dn1 = 3e-10\nlow_dn2 = 5e-10\n\
             high_quiet = 1.7999\nhigh_max = 1.81\nhigh_min = 1.6\n\
             high_up1 = 3e-10\nhigh_up2 = 4e-10\nhigh_dn1 = 3e-10\nhigh_dn2 = 6e-10\n\
             table_low_quiet = 0.0001\ntable_low_max = {table_low_max}\ntable_low_min = {low_min}\n\
             table_high_quiet = 1.7999\ntable_high_max = 1.81\ntable_high_min = 1.55\n{}{}{}\n",
            lumped_lines(&[("rise", true), ("fall", false)]),
            hold_lines(1.0),
            ngspice::FINISHED
        )
    }

    fn value(figures: &[Figure], name: &str) -> f64 {
        figures.iter().find(|f| f.name == name).unwrap().number().unwrap()
    }

    #[test]
    fn glitch_figures_from_measures() {
        let printed = ngspice::parse_output(&glitch_output(0.2, -0.01)).unwrap();
        let figures = glitch(&printed, &sample()).unwrap();
        assert!((value(&figures, "peak_low") - 0.1999).abs() < 1e-9);
        assert!((value(&figures, "peak_high") + 0.1999).abs() < 1e-9);
        assert!((value(&figures, "hold_r_low") - 700.0).abs() < 1e-6);
        assert!((value(&figures, "hold_r_high") - 2100.0).abs() < 1e-6);
        assert!(value(&figures, "hand_peak_low") > 0.0 && value(&figures, "hand_peak_high") < 0.0);
        assert!((value(&figures, "width_low") - 3e-10).abs() < 1e-18);
        assert!((value(&figures, "lumped_slew_rise") - 1.6e-10).abs() < 1e-18);
    }

    #[test]
    fn reversed_holding_current_fails() {
        let text = glitch_output(0.2, -0.01).replace(&hold_lines(1.0), &hold_lines(-1.0));
        let printed = ngspice::parse_output(&text).unwrap();
        assert!(glitch(&printed, &sample()).is_err());
    }

    #[test]
    fn swapped_glitch_gives_negative_ratio() {
        let printed = ngspice::parse_output(&glitch_output(0.01, -0.2)).unwrap();
        let figures = glitch(&printed, &sample()).unwrap();
        assert!(value(&figures, "peak_ratio_low") < 0.0);
    }

    #[test]
    fn glitch_ratios_judged_only_above_their_floors() {
        // 1 % of 1.8 V is 18 mV and 5 % is 90 mV; quiet sits at 0.1 mV
        let judged = |low_max: f64, name: &str| {
            let printed = ngspice::parse_output(&glitch_output(low_max, -0.001)).unwrap();
            glitch(&printed, &sample()).unwrap().iter().find(|f| f.name == name).unwrap().number().is_some()
        };
        assert!(!judged(0.0179, "peak_ratio_low"));
        assert!(judged(0.0183, "peak_ratio_low"));
        assert!(!judged(0.0899, "width_ratio_low"));
        assert!(judged(0.0903, "width_ratio_low"));
    }

    #[test]
    fn width_above_floor_needs_its_crossings() {
        let text = glitch_output(0.2, -0.01).replace("low_up2 = 6e-10\n", "meas tran low_up2 when v(x)=0.1 fall=1 failed!\n");
        let printed = ngspice::parse_output(&text).unwrap();
        assert!(glitch(&printed, &sample()).is_err());
    }

    #[test]
    fn victim_off_its_rail_fails() {
        let text = glitch_output(0.2, -0.01).replace("low_quiet = 0.0001", "low_quiet = 1.79");
        let printed = ngspice::parse_output(&text).unwrap();
        assert!(glitch(&printed, &sample()).is_err());
    }

    #[test]
    fn missing_measure_fails() {
        for name in ["low_max", "lumped_fall_n50", "hold_high_40_i"] {
            let text: String = glitch_output(0.2, -0.01).lines().filter(|line| !line.starts_with(name)).map(|line| format!("{line}\n")).collect();
            let printed = ngspice::parse_output(&text).unwrap();
            assert!(glitch(&printed, &sample()).is_err(), "{name}");
        }
        let printed = ngspice::parse_output(&glitch_output(0.2, -0.01)).unwrap();
        assert!(evaluate("other", &printed, &sample()).is_err());
    }

    fn delay_output(same_rise: f64) -> String {
        delay_output_with(same_rise, same_rise - 1.9e-12)
    }

    /// Delays of the field-built line, then of the table-built one; only rise_same differs
    /// between them.
    fn delay_output_with(same_rise: f64, table_same_rise: f64) -> String {
        let mut text = format!(
            "supply = 1.8\ndrive_rise_i = 2.5e-4\ndrive_rise_mid_i = 2e-4\ndrive_fall_i = -5e-4\ndrive_fall_mid_i = -4e-4\n{}",
            lumped_lines(&[("rise_same", true), ("rise_opp", false), ("fall_same", false), ("fall_opp", true)])
        );
        for prefix in ["", "table_"] {
            for (edge, quiet) in [("rise", 4.7e-10), ("fall", 2.1e-10)] {
                let same = match (edge, prefix) {
                    ("rise", "") => same_rise,
                    ("rise", _) => table_same_rise,
                    _ => quiet - 8e-11,
                };
                text += &format!("{prefix}{edge}_quiet_delay = {quiet:e}\n{prefix}{edge}_same_delay = {same:e}\n");
                text += &format!("{prefix}{edge}_opp_delay = {:e}\n", quiet + 1.4e-10);
                if prefix.is_empty() {
                    text += &format!("{edge}_quiet_vslew = 5e-10\n");
                }
            }
        }
        text + ngspice::FINISHED + "\n"
    }

    #[test]
    fn delay_figures_from_measures() {
        let printed = ngspice::parse_output(&delay_output(2e-10)).unwrap();
        let figures = delay(&printed, &sample()).unwrap();
        assert!((value(&figures, "dd_same_rise") + 2.7e-10).abs() < 1e-18);
        assert!(value(&figures, "hand_dd_same_rise") < 0.0 && value(&figures, "hand_dd_opp_rise") > 0.0);
        assert!(value(&figures, "dd_ratio_opp_fall") > 0.0);
        assert!((value(&figures, "drive_fall") - 5e-4).abs() < 1e-12);
    }

    #[test]
    fn delta_delay_judged_only_above_one_picosecond() {
        let judged = |same: f64| {
            let printed = ngspice::parse_output(&delay_output(same)).unwrap();
            delay(&printed, &sample()).unwrap().iter().find(|f| f.name == "dd_ratio_same_rise").unwrap().number().is_some()
        };
        assert!(!judged(4.7e-10 - 0.999e-12));
        assert!(judged(4.7e-10 - 1.001e-12));
    }

    #[test]
    fn drive_current_against_the_edge_fails() {
        for (from, to) in [
            ("drive_rise_i = 2.5e-4", "drive_rise_i = -2.5e-4"),
            ("drive_fall_i = -5e-4", "drive_fall_i = 5e-4"),
            ("drive_rise_mid_i = 2e-4", "drive_rise_mid_i = -2e-4"),
            ("drive_fall_mid_i = -4e-4", "drive_fall_mid_i = 0"),
        ] {
            let printed = ngspice::parse_output(&delay_output(2e-10).replace(from, to)).unwrap();
            assert!(delay(&printed, &sample()).is_err(), "{to}");
        }
    }

    #[test]
    fn peak_difference_just_past_two_percent_of_vdd() {
        // 2 % of 1.8 V is 36 mV
        let over = peak_difference_pct(0.2 + 0.03602, 0.2, 1.8).unwrap();
        let under = peak_difference_pct(0.2 + 0.03598, 0.2, 1.8).unwrap();
        assert!(over > PEAK_DIFF_LIMIT_PCT && over < 2.002, "{over}");
        assert!(under < PEAK_DIFF_LIMIT_PCT && under > 1.998, "{under}");
        // either order and either sign give the same non-negative figure
        assert_eq!(peak_difference_pct(0.2, 0.2 + 0.03602, 1.8).unwrap(), over);
        assert_eq!(peak_difference_pct(-0.2 - 0.03602, -0.2, 1.8).unwrap(), over);
        assert_eq!(peak_difference_pct(0.3, 0.3, 1.8).unwrap(), 0.0);
        assert!(peak_difference_pct(f64::NAN, 0.2, 1.8).is_err());
        assert!(peak_difference_pct(0.2, f64::NAN, 1.8).is_err());
        assert!(peak_difference_pct(0.2, 0.2, f64::NAN).is_err());
        assert!(peak_difference_pct(0.2, 0.2, 0.0).is_err());
    }

    #[test]
    fn delta_delay_bound_at_two_picoseconds_under_forty() {
        // |dd_field| under 40 ps: 5 % is under 2 ps, so 2 ps is allowed
        for field in [30e-12, -30e-12, 39e-12, -39e-12] {
            for sign in [1.0, -1.0] {
                let inside = dd_bound(field + sign * 1.9e-12, field).unwrap();
                let outside = dd_bound(field + sign * 2.1e-12, field).unwrap();
                assert!((inside - 0.95).abs() < 1e-9, "{field} {sign}: {inside}");
                assert!((outside - 1.05).abs() < 1e-9, "{field} {sign}: {outside}");
            }
        }
    }

    #[test]
    fn delta_delay_bound_at_five_percent_above_forty() {
        for field in [100e-12f64, -100e-12, 41e-12, -41e-12] {
            for sign in [1.0, -1.0] {
                let inside = dd_bound(field + sign * 0.049 * field.abs(), field).unwrap();
                let outside = dd_bound(field + sign * 0.051 * field.abs(), field).unwrap();
                assert!((inside - 0.98).abs() < 1e-9, "{field} {sign}: {inside}");
                assert!((outside - 1.02).abs() < 1e-9, "{field} {sign}: {outside}");
            }
        }
        // the table's figure does not set the allowance
        assert!((dd_bound(300e-12, 100e-12).unwrap() - 40.0).abs() < 1e-9);
        assert!((dd_bound(100e-12, 300e-12).unwrap() - 200.0 / 15.0).abs() < 1e-9);
        assert!(dd_bound(f64::NAN, 100e-12).is_err());
        assert!(dd_bound(100e-12, f64::NAN).is_err());
        assert!(dd_bound(100e-12, f64::INFINITY).is_err());
    }

    #[test]
    fn bound_figures_from_both_lines() {
        // table peak 10 mV above the field peak: 0.556 % of VDD; quiet high 50 mV further down
        let printed = ngspice::parse_output(&glitch_output(0.2, -0.01)).unwrap();
        let figures = glitch(&printed, &sample()).unwrap();
        assert!((value(&figures, "peak_diff_low_pct") - 100.0 * 0.01 / 1.8).abs() < 1e-9);
        assert!((value(&figures, "peak_diff_high_pct") - 100.0 * 0.05 / 1.8).abs() < 1e-9);
        assert!((value(&figures, "table_peak_low") - 0.2099).abs() < 1e-9);
        assert_eq!(figures.iter().find(|f| f.name == "peak_diff_low_pct").unwrap().net, BOTH);
        assert_eq!(figures.iter().find(|f| f.name == "table_peak_high_pct").unwrap().net, "table");
        assert_eq!(figures.iter().find(|f| f.name == "peak_ratio_low").unwrap().net, "field");

        let printed = ngspice::parse_output(&delay_output(2e-10)).unwrap();
        let figures = delay(&printed, &sample()).unwrap();
        // dd_same_rise -270 ps on the field-built line, allowing 13.5 ps
        assert!((value(&figures, "dd_bound_same_rise") - 1.9 / 13.5).abs() < 1e-6);
        assert_eq!(value(&figures, "dd_bound_opp_rise"), 0.0);
        assert!((value(&figures, "table_dd_same_rise") - (2e-10 - 1.9e-12 - 4.7e-10)).abs() < 1e-18);
    }

    #[test]
    fn one_line_decks_print_no_bound() {
        let printed = ngspice::parse_output(&glitch_output(0.2, -0.01)).unwrap();
        let figures = glitch(&printed, &record::tests::field_only()).unwrap();
        assert!(!figures.iter().any(|f| f.name.starts_with("table_") || f.name.starts_with("peak_diff")));
        let printed = ngspice::parse_output(&delay_output(2e-10)).unwrap();
        let figures = delay(&printed, &record::tests::field_only()).unwrap();
        assert!(!figures.iter().any(|f| f.name.starts_with("table_") || f.name.starts_with("dd_bound")));
    }

    fn failing(text: &str, name: &str) -> String {
        let kept: String = text.lines().filter(|line| !line.starts_with(&format!("{name} "))).map(|line| format!("{line}\n")).collect();
        let finished = format!("{}\n", ngspice::FINISHED);
        kept.replace(&finished, &format!("meas tran {name} when v(x)=0.9 rise=1 failed!\n{finished}"))
    }

    #[test]
    fn a_failed_measure_on_either_line_fails() {
        for name in ["low_max", "high_quiet", "table_low_max", "table_high_min", "table_low_quiet"] {
            let printed = ngspice::parse_output(&failing(&glitch_output(0.2, -0.01), name)).unwrap();
            assert!(printed.failed.contains(&name.to_string()), "{name}");
            let error = glitch(&printed, &sample()).unwrap_err();
            assert!(error.0.contains(name), "{error}");
        }
        for name in ["rise_opp_delay", "fall_quiet_delay", "table_rise_opp_delay", "table_fall_quiet_delay", "table_fall_same_delay"] {
            let printed = ngspice::parse_output(&failing(&delay_output(2e-10), name)).unwrap();
            assert!(printed.failed.contains(&name.to_string()), "{name}");
            let error = delay(&printed, &sample()).unwrap_err();
            assert!(error.0.contains(name), "{error}");
        }
    }

    #[test]
    fn the_post_step_fails_on_a_failed_table_measure() {
        let folder = std::env::temp_dir().join(format!("udcap-hand-failed-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        record::write(&folder, &sample()).unwrap();
        let log = folder.join("run.log");
        for (deck, text) in [("glitch.sp", failing(&glitch_output(0.2, -0.01), "table_high_max")), ("delay.sp", failing(&delay_output(2e-10), "table_rise_same_delay"))] {
            std::fs::write(folder.join(deck), "* deck\n").unwrap();
            std::fs::write(&log, text).unwrap();
            let error = run(&folder.join(deck), &log).unwrap_err();
            assert!(error.0.contains("failed"), "{deck}: {error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn table_line_off_its_rail_fails() {
        let text = glitch_output(0.2, -0.01).replace("table_high_quiet = 1.7999", "table_high_quiet = 0.9");
        let printed = ngspice::parse_output(&text).unwrap();
        let error = glitch(&printed, &sample()).unwrap_err();
        assert!(error.0.contains("table_high"), "{error}");
    }

    #[test]
    fn run_takes_the_deck_file_and_a_finished_log() {
        let folder = std::env::temp_dir().join(format!("udcap-hand-run-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        record::write(&folder, &sample()).unwrap();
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
