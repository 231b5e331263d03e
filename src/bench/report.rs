use crate::bench::hand::{Figure, Value};
use crate::kit::corners::Corner;
use crate::net::build::Prepared;
use crate::net::record::{NetPath, NetRecord};
use crate::net::build::{SPEF, VERILOG};
use crate::solve::table_level;
use crate::sta::{self, Range};
use std::fmt::Write as _;
use std::path::PathBuf;

/// OpenSTA's reading of line.spef at the corner's kit Liberty.
pub struct SpefReading {
    pub liberty: PathBuf,
    pub path: NetPath, // line that the SPEF carries
    pub wire: Range,
    pub expected: f64, // c_self x L of that line, F
    pub ratio: f64,
}

fn trimmed(value: f64) -> String {
    format!("{value:.3}").trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn plain_length(metres: f64) -> String {
    let micrometres = metres * 1e6;
    if micrometres >= 1000.0 { format!("{} mm", trimmed(micrometres / 1000.0)) } else { format!("{} um", trimmed(micrometres)) }
}

pub fn plain(figure: &Figure) -> String {
    let value = match &figure.value {
        Value::Number(value) => *value,
        Value::NotJudged(why) => return why.clone(),
    };
    match figure.unit {
        "V" => format!("{value:.4} V"),
        "% of VDD" => format!("{value:.2} % of VDD"),
        "s" if value.abs() < 1e-8 => format!("{:.2} ps", value * 1e12),
        "s" => format!("{:.3} ns", value * 1e9),
        "A" => format!("{:.1} uA", value * 1e6),
        "ohm" => format!("{value:.0} ohm"),
        "1" => format!("{value:.3}"),
        unit => format!("{value:.4e} {unit}"),
    }
}

const FIGURE_NAMES: &[(&str, &str)] = &[
    ("supply", "supply voltage read in the run"),
    ("lumped_t50_X, lumped_slew_X", "50 % time and 20-80 % slew of the aggressor driving the line's R into the net's C (X = rise, fall), with its coupling charged 0 or 2 times beside a victim edge E moving the same or the opposite way (X = E_same, E_opp)"),
    ("peak_Q, peak_Q_pct", "largest excursion of the victim's far end from its quiet level Q (low, high), signed"),
    ("hold_r_Q", "victim driver's chord resistance at the estimated peak's own excursion"),
    ("hand_peak_Q", "lumped charge-sharing estimate of the peak"),
    ("width_Q, hand_width_Q", "time between the half-peak crossings, measured and estimated"),
    ("delay_E_quiet", "victim delay, driver input 50 % to far end 50 %, aggressor quiet, victim edge E (rise, fall)"),
    ("drive_E, drive_E_mid", "victim driver's current with its output held at the starting rail and at half of VDD"),
    ("hand_delay_E", "quiet-delay estimate from the mean of those two currents and 0.38 R C of the line"),
    ("slew_E_quiet", "victim's 10-90 % slew at the far end, aggressor quiet"),
    ("delay_E_S, dd_S_E", "delay with the aggressor switching the same (S = same) or opposite (S = opp) way, and its change from quiet"),
    ("hand_dd_S_E", "Miller estimate of that change from the hand quiet delay and the lumped aggressor edge"),
    ("peak_ratio_Q, width_ratio_Q, delay_ratio_E, dd_ratio_S_E", "measured figure over its estimate, judged by the [[spec]] rows of signoff/KIT.toml"),
    ("table_peak_Q, table_delay_E_S, table_dd_S_E", "the same figures on the table-built line of a gate case"),
    ("peak_diff_Q_pct", "|peak_table - peak_field| in % of VDD"),
    ("dd_bound_S_E", "|dd_table - dd_field| over the larger of 5 % of |dd_field| and 2 ps"),
];

pub fn report(prepared: &Prepared, corner_name: &str, corner: &Corner, reading: &SpefReading, figures: &[(String, Figure)]) -> String {
    let geometry = &prepared.geometry;
    let record = &prepared.record;
    let mut text = String::new();
    let _ = writeln!(text, "# Glitch bench {}\n", geometry.name);
    let _ = writeln!(
        text,
        "Victim {} and aggressor {} on {} {}, width {:.4} um, spacing {:.4} um, length {}, {} pi segments, corner {corner_name} ({} V, {} C). {}\n",
        geometry.victim,
        geometry.aggressor,
        geometry.kit,
        geometry.layer,
        geometry.width_um,
        geometry.space_um,
        plain_length(geometry.length_m),
        record.segments,
        corner.vdd,
        corner.temp,
        lines_sentence(record)
    );
    let _ = writeln!(text, "| quantity | value |\n|---|---|");
    let _ = writeln!(text, "| c_self, field solve | {:.4e} F/m |", record.field.c_self);
    let _ = writeln!(text, "| c_couple, field solve | {:.4e} F/m |", record.field.c_couple);
    if let Some(values) = &record.table {
        let _ = writeln!(text, "| c_self, {} | {:.4e} F/m |", values.file, values.c_self);
        let _ = writeln!(text, "| c_couple, {} | {:.4e} F/m |", values.file, values.c_couple);
    }
    let _ = writeln!(text, "| R | {:.4e} ohm/m |", record.resistance);
    let _ = writeln!(
        text,
        "| solve | table level (levels 0 and 1 extrapolated at order {}), {} nodes, {:.2} s |",
        table_level::TABLE_ORDER,
        prepared.solve.nodes,
        prepared.solve.seconds
    );
    let _ = writeln!(text, "| window | {:.3} ns |", record.stop * 1e9);
    let _ = writeln!(text, "\n{}\n", spef_sentence(reading));
    let _ = writeln!(text, "\n| deck | net | figure | value |\n|---|---|---|---|");
    for (group, figure) in figures {
        let _ = writeln!(text, "| {group} | {} | {} | {} |", figure.net, figure.name, plain(figure));
    }
    let _ = writeln!(
        text,
        "\nA peak ratio is judged only when both peaks reach {} % of VDD, a width ratio only when both peaks reach {} % of VDD, and a delay or delta-delay ratio only when both figures reach {} ps. A ratio under its floor is written as not judged and prints no number for signoff.",
        trimmed(record.peak_floor_pct),
        trimmed(record.width_floor_pct),
        trimmed(record.delay_floor * 1e12)
    );
    let _ = writeln!(text, "\n## Figure names\n\n| name | meaning |\n|---|---|");
    for (name, meaning) in FIGURE_NAMES {
        let _ = writeln!(text, "| {name} | {meaning} |");
    }
    text
}

fn spef_sentence(reading: &SpefReading) -> String {
    let carried = match reading.path {
        NetPath::Table => "the table-built line, which the decks build from this file as read back",
        NetPath::Field => "the field-solved line (the decks keep the matrix values)",
    };
    format!(
        "{SPEF} holds {carried}, with the cells of {VERILOG}. OpenSTA read both with {} and annotated every driver. It gives the victim a wire capacitance of {:.4} fF against c_self x L of {:.4} fF, so spef_cap_ratio is {:.6} (held to 1 within {}).",
        reading.liberty.display(),
        (reading.wire.min + reading.wire.max) / 2.0 * 1e15,
        reading.expected * 1e15,
        reading.ratio,
        sta::SPEF_CAP_TOLERANCE
    )
}

// path of each line
fn lines_sentence(record: &NetRecord) -> String {
    let built = |path: NetPath| match path {
        NetPath::Table => "from the committed table (the model path)",
        NetPath::Field => "from a fresh field solve of the four-line pattern at the table level (the reference path)",
    };
    match record.line.as_slice() {
        [only] => format!("The line's R, Cg and Cc come {}.", built(only.path)),
        lines => {
            let each: Vec<String> = lines.iter().map(|line| format!("{} {}", line.subcircuit, built(line.path))).collect();
            format!("The decks hold {} lines side by side with the same cells and stimulus: {}. The window and the hand estimates take the field-solved values.", lines.len(), each.join(", and "))
        }
    }
}

pub fn results_csv(prepared: &Prepared, corner_name: &str, figures: &[(String, Figure)]) -> String {
    let mut text = String::from("case,corner,group,net,figure,value,unit,note\n");
    for (group, figure) in figures {
        let (value, note) = match &figure.value {
            Value::Number(value) => (format!("{value:.6e}"), String::new()),
            Value::NotJudged(why) => (String::new(), format!("\"{why}\"")),
        };
        let _ = writeln!(text, "{},{corner_name},{group},{},{},{value},{},{note}", prepared.geometry.name, figure.net, figure.name, figure.unit);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn plain_units_in_the_report() {
        assert_eq!(plain_length(50e-6), "50 um");
        assert_eq!(plain_length(1e-6), "1 um");
        assert_eq!(plain_length(10e-3), "10 mm");
        let shown = |value: f64, unit: &'static str| plain(&Figure { name: "x".into(), value: Value::Number(value), unit, net: "field" });
        assert_eq!(shown(14.6612, "% of VDD"), "14.66 % of VDD");
        assert_eq!(shown(3.038e-10, "s"), "303.80 ps");
    }
}
