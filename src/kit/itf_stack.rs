use super::Kit;
use super::derive::{self, BandBounds, Dielectrics, short};
use super::itf::{Entry, Itf, Kind};
use super::lef::TechLef;
use super::magic_tech::Extract;
use super::text::located;
use crate::error::{Error, Result};
use crate::stack::{Conductor, Dielectric, Provenance, Sourced};

/// A conductor whose thickness runs through more than the one band it sits in.
#[derive(Debug, Clone, PartialEq)]
pub struct Span {
    pub conductor: String,
    pub bands: Vec<String>,
    pub from: Vec<Provenance>, // the conductor's line, then each band's
}

pub struct Derived {
    pub conductors: Vec<Conductor>,
    pub dielectrics: Dielectrics,
    pub ground: Vec<Provenance>,
    pub spans: Vec<Span>,
}

fn cite(file: &str, line: usize, rule: impl Into<String>) -> Provenance {
    Provenance { file: file.to_string(), line, rule: rule.into() }
}

// bands are named by line, because a name may stand twice
fn band_name(entry: &Entry) -> String {
    format!("{}:{}", entry.name, entry.line)
}

// the one dielectric whose top is z = 0
fn ground_index(kit: &Kit, itf: &Itf) -> Result<usize> {
    let Some(name) = kit.ground.itf_dielectric.as_deref() else {
        return Err(Error(format!("kits/{}.toml: [ground] names no itf_dielectric for the ITF stack", kit.name)));
    };
    let found: Vec<usize> = (0..itf.entries.len()).filter(|&index| itf.entries[index].kind == Kind::Dielectric && itf.entries[index].name == name).collect();
    match found[..] {
        [index] => Ok(index),
        [] => Err(Error(format!("{}: no DIELECTRIC {name}, which [ground] of kits/{}.toml names", itf.file, kit.name))),
        _ => Err(located(&itf.file, itf.entries[found[1]].line, format!("DIELECTRIC {name} stands more than once, so the ground reference is not one band"))),
    }
}

/// Bands from the top of the ground dielectric up, each conductor on the band below it, and the
/// kit's layers among the conductors, bottom to top.
pub fn derive(kit: &Kit, itf: &Itf, lef: &TechLef, magic: &Extract) -> Result<Derived> {
    let file = &itf.file;
    let ground_at = ground_index(kit, itf)?;
    let ground_entry = &itf.entries[ground_at];
    let mut ground = vec![cite(file, ground_entry.line, format!("z = 0: the top of DIELECTRIC {}", ground_entry.name))];
    if let (Some(ground_type), Some(ground_plane)) = (kit.ground.magic_type.as_deref(), kit.ground.magic_plane.as_deref()) {
        ground.extend(derive::areacap_to_plane(kit, magic, ground_type, ground_plane)?);
    }

    // bottom-up walk
    let mut bands = Vec::new();
    let mut bounds = Vec::new();
    let mut placed: Vec<(&Entry, f64, Provenance)> = Vec::new(); // conductor, bottom z, its support
    let mut z = 0.0;
    let mut below = ground[0].clone();
    for entry in itf.entries[..ground_at].iter().rev() {
        match entry.kind {
            Kind::Conductor => placed.push((entry, z, below.clone())),
            Kind::Dielectric => {
                let eps = entry.eps_r.expect("the reader requires ER");
                let top = cite(file, entry.line, format!("band top: {} um below plus THICKNESS {} um", short(z), entry.thickness));
                bands.push(Dielectric {
                    name: band_name(entry),
                    z_bottom: z,
                    z_top: z + entry.thickness,
                    eps_r: Sourced::new(eps, vec![cite(file, entry.line, format!("ER of DIELECTRIC {}", entry.name))]),
                });
                bounds.push(BandBounds { bottom: below.clone(), top: top.clone() });
                z += entry.thickness;
                below = cite(file, entry.line, format!("the top of DIELECTRIC {} at {} um", entry.name, short(z)));
            }
        }
    }
    let Some(top_entry) = itf.entries[..ground_at].iter().find(|entry| entry.kind == Kind::Dielectric) else {
        return Err(located(file, ground_entry.line, "no DIELECTRIC above the ground reference"));
    };
    let above_top = cite(file, top_entry.line, format!("above the ITF's top layer {} its permittivity continues", top_entry.name));

    // each conductor inside the bands above its bottom
    let mut spans = Vec::new();
    for (entry, bottom, _) in &placed {
        let top = bottom + entry.thickness;
        let crossed: Vec<&Dielectric> = bands.iter().filter(|band| band.z_top > *bottom && band.z_bottom < top).collect();
        if crossed.is_empty() || crossed.last().unwrap().z_top < top - 1e-9 {
            return Err(located(file, entry.line, format!("CONDUCTOR {} ({} um from {} um) has no band above it to sit in", entry.name, entry.thickness, short(*bottom))));
        }
        if crossed.len() > 1 {
            let mut from = vec![cite(file, entry.line, format!("CONDUCTOR {} from {} to {} um", entry.name, short(*bottom), short(top)))];
            from.extend(crossed.iter().map(|band| band.eps_r.from[0].clone()));
            spans.push(Span { conductor: entry.name.clone(), bands: crossed.iter().map(|band| band.name.clone()).collect(), from });
        }
    }

    // the kit's layers
    let mut conductors = Vec::new();
    for layer in &kit.layers {
        let itf_name = layer.itf.as_deref().unwrap_or(&layer.name);
        let found: Vec<&(&Entry, f64, Provenance)> = placed.iter().filter(|(entry, _, _)| entry.name == itf_name).collect();
        let (entry, bottom, support) = match found[..] {
            [one] => one,
            [] => return Err(Error(format!("{file}: no CONDUCTOR {itf_name} above the ground reference for layer {}", layer.name))),
            _ => return Err(located(file, found[1].0.line, format!("CONDUCTOR {itf_name} stands more than once"))),
        };
        if let Some(previous) = conductors.last()
            && *bottom < Conductor::z_top(previous)
        {
            return Err(located(file, entry.line, format!("{} starts below the top of {}; layers of the kit file run bottom to top", layer.name, previous.name)));
        }
        let width = lef.width(&layer.lef)?;
        let spacing = lef.min_spacing(&layer.lef)?;
        let mut z_from = vec![cite(file, entry.line, format!("CONDUCTOR {} sits on the band below it", entry.name))];
        z_from.push(support.clone());
        conductors.push(Conductor {
            name: layer.name.clone(),
            z_bottom: Sourced::new(*bottom, z_from),
            thickness: Sourced::new(entry.thickness, vec![cite(file, entry.line, format!("CONDUCTOR {} THICKNESS, um", entry.name))]),
            sheet_resistance: Sourced::new(entry.rpsq.expect("the reader requires RPSQ"), vec![cite(file, entry.line, format!("CONDUCTOR {} RPSQ, ohm/sq", entry.name))]),
            min_width: Sourced::new(width.value, vec![cite(&lef.file, width.line, format!("LEF {} WIDTH, um", layer.lef))]),
            min_spacing: Sourced::new(spacing.value, vec![cite(&lef.file, spacing.line, format!("LEF {} minimum spacing, um", layer.lef))]),
        });
    }
    Ok(Derived { conductors, dielectrics: Dielectrics { bands, bounds, above_top }, ground, spans })
}
