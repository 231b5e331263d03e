use crate::bench::deck::{self, Kit, Timing, line_cells, values};
use crate::bench::stimulus::{self, Level};
use crate::error::{Error, Result};
use crate::kit::corners::Corner;
use crate::net::build::Prepared;
use crate::net::record::NetPath;
use crate::spice::edge::Edge;
use crate::spice::template::{load, render};

pub const DECK: &str = "path.sp";

// The timed path: the victim driver's input, through the driver and the table-built line that
// line.spef carried, to the receiver's output into a fixed load, with the aggressor held low. One
// scenario per input edge, tagged by that edge.
pub fn path_deck(kit: &Kit, prepared: &Prepared, corner: &Corner, timing: &Timing, load_farads: f64) -> Result<String> {
    let geometry = &prepared.geometry;
    let position = prepared.record.line.iter().position(|line| line.path == NetPath::Table).ok_or_else(|| {
        Error(format!("case {}: the timed path runs on the table-built line, and these decks hold none", geometry.name))
    })?;
    let line = &prepared.record.line[position];
    let victim_inverting = kit.inverting(&geometry.victim)?;
    let aggressor_inverting = kit.inverting(&geometry.aggressor)?;
    let load_text = format!("{load_farads:.6e}");

    let mut scenarios = String::new();
    let mut measures = String::new();
    for input in [Edge::Rise, Edge::Fall] {
        let tag = input.word().to_string();
        let on_line = if victim_inverting { input.opposite() } else { input };
        let output = if victim_inverting { on_line.opposite() } else { on_line };
        let mut fields = vec![
            ("tag", tag.clone()),
            ("input_edge", input.word().into()),
            ("aggressor_level", "low".into()),
            ("line", line.subcircuit.clone()),
            ("victim_input", stimulus::ramp(input, timing.edge, timing.ramp)),
            ("aggressor_input", stimulus::dc(stimulus::input_level(Level::Low, aggressor_inverting)).into()),
            ("load", load_text.clone()),
        ];
        fields.extend(line_cells(kit, geometry, &tag)?);
        scenarios += &render(&load("path_scenario.sp")?, &values(fields))?;
        scenarios.push('\n');
        measures += &render(
            &load("path_measures.sp")?,
            &values(vec![
                ("tag", tag),
                ("input_crossing", input.crossing().into()),
                ("line_crossing", on_line.crossing().into()),
                ("output_crossing", output.crossing().into()),
            ]),
        )?;
    }

    let fields = vec![
        ("case", geometry.name.clone()),
        ("load", load_text),
        ("models", kit.models.clone()),
        ("vdd", format!("{}", corner.vdd)),
        ("line", deck::line_subcircuit(&prepared.lines[position].net, &line.subcircuit)?),
        ("scenarios", scenarios.trim_end().to_string()),
        ("step", format!("{:e}", timing.step)),
        ("stop", format!("{:e}", timing.stop)),
        ("settle", format!("{:e}", timing.settle())),
        ("measures", measures.trim_end().to_string()),
    ];
    render(&load(DECK)?, &values(fields))
}
