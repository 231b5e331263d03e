use super::Kit;
use super::lef::TechLef;
use super::magic_tech::{Extract, Height};
use super::text::located;
use crate::error::Result;
use crate::stack::{Conductor, Dielectric, Provenance, Sourced};

/// Vacuum permittivity, aF/um (CODATA 2018).
pub const EPS0_AF_PER_UM: f64 = 8.8541878128;

/// The source lines of a band's bottom and top.
#[derive(Debug, Clone, PartialEq)]
pub struct BandBounds {
    pub bottom: Provenance,
    pub top: Provenance,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Dielectrics {
    pub bands: Vec<Dielectric>,
    pub bounds: Vec<BandBounds>,
    pub above_top: Provenance,
}

fn cite(file: &str, line: usize, rule: impl Into<String>) -> Provenance {
    Provenance {
        file: file.to_string(),
        line,
        rule: rule.into(),
    }
}

/// Four significant figures for rule text.
pub fn short(value: f64) -> String {
    format!("{}", format!("{value:.4e}").parse::<f64>().unwrap_or(value))
}

// GROUND REFERENCE

/// z = 0 with its supporting lines: the ground type's height line starts at 0.0, and every
/// conductor's defaultareacap equals its defaultoverlap over the ground type and plane.
pub fn ground(kit: &Kit, magic: &Extract) -> Result<(Height, Vec<Provenance>)> {
    let file = &magic.file;
    let (Some(ground_type), Some(ground_plane)) = (kit.ground.magic_type.as_deref(), kit.ground.magic_plane.as_deref()) else {
        return Err(crate::error::Error(format!("kits/{}.toml: [ground] names no magic_type and magic_plane for the Magic stack", kit.name)));
    };
    let height = magic.height(ground_type)?;
    if height.z_bottom != 0.0 {
        return Err(located(
            file,
            height.line,
            format!(
                "ground reference: height of {} starts at {}, not 0.0 as [ground] of the kit file says",
                ground_type, height.z_bottom
            ),
        ));
    }
    let mut from = vec![cite(
        file,
        height.line,
        format!(
            "z = 0: height {} starts at 0.0, the substrate top",
            height.types.join(",")
        ),
    )];
    from.extend(areacap_to_plane(kit, magic, ground_type, ground_plane)?);
    Ok((height.clone(), from))
}

/// Every layer's defaultareacap equals its defaultoverlap over the ground type and plane, so Magic
/// takes area capacitance to that plane; the lines that show it.
pub fn areacap_to_plane(kit: &Kit, magic: &Extract, ground_type: &str, ground_plane: &str) -> Result<Vec<Provenance>> {
    let file = &magic.file;
    let mut from = Vec::new();
    for layer in &kit.layers {
        let area = magic.areacap(&layer.magic_type, &layer.magic_plane)?;
        let overlap = magic.overlap(
            (&layer.magic_type, &layer.magic_plane),
            (ground_type, ground_plane),
        )?;
        if area.af_per_um2 != overlap.af_per_um2 {
            return Err(located(
                file,
                overlap.line,
                format!(
                    "ground reference not supported: defaultoverlap of {} over {} {} is {}, defaultareacap (line {}) is {}",
                    layer.magic_type,
                    ground_type,
                    ground_plane,
                    overlap.af_per_um2,
                    area.line,
                    area.af_per_um2
                ),
            ));
        }
        from.push(cite(
            file,
            overlap.line,
            format!(
                "{} defaultoverlap over {} {} equals its defaultareacap {} aF/um^2 (line {}), so areacap is to this plane",
                layer.name,
                overlap.under_types.join(","),
                overlap.under_plane,
                area.af_per_um2,
                area.line
            ),
        ));
    }
    Ok(from)
}

// CONDUCTORS

pub fn conductors(kit: &Kit, magic: &Extract, lef: &TechLef) -> Result<Vec<Conductor>> {
    let file = &magic.file;
    let mut conductors: Vec<Conductor> = Vec::new();
    let mut lines: Vec<usize> = Vec::new();
    for layer in &kit.layers {
        let height = magic.height(&layer.magic_type)?;
        if height.thickness <= 0.0 {
            return Err(located(
                file,
                height.line,
                format!("height of {} has thickness {} um", layer.magic_type, height.thickness),
            ));
        }
        if let (Some(below), Some(&below_line)) = (conductors.last(), lines.last())
            && height.z_bottom <= below.z_top()
        {
            return Err(located(
                file,
                height.line,
                format!(
                    "{} starts at {} um, not above the top of {} ({} um, line {below_line}); layers of the kit file run bottom to top without overlap",
                    layer.name,
                    height.z_bottom,
                    below.name,
                    below.z_top()
                ),
            ));
        }

        let (resist, milliohm) = magic.resist(&layer.magic_type, &layer.magic_plane)?;
        let width = lef.width(&layer.lef)?;
        let spacing = lef.min_spacing(&layer.lef)?;
        let units = magic.units_line;

        conductors.push(Conductor {
            name: layer.name.clone(),
            z_bottom: Sourced::new(
                height.z_bottom,
                vec![cite(
                    file,
                    height.line,
                    format!(
                        "Magic height {}: bottom z, um (units microns, line {units})",
                        layer.magic_type
                    ),
                )],
            ),
            thickness: Sourced::new(
                height.thickness,
                vec![cite(
                    file,
                    height.line,
                    format!("Magic height {}: thickness, um", layer.magic_type),
                )],
            ),
            sheet_resistance: Sourced::new(
                milliohm / 1000.0,
                vec![cite(
                    file,
                    resist.line,
                    format!(
                        "Magic resist ({})/{} {milliohm} milliohm/sq / 1000, nominal block `{}` of line {}",
                        layer.magic_type, layer.magic_plane, resist.block.text, resist.block.line
                    ),
                )],
            ),
            min_width: Sourced::new(
                width.value,
                vec![cite(&lef.file, width.line, format!("LEF {} WIDTH, um", layer.lef))],
            ),
            min_spacing: Sourced::new(
                spacing.value,
                vec![cite(
                    &lef.file,
                    spacing.line,
                    format!("LEF {} SPACINGTABLE row WIDTH 0, first spacing, um", layer.lef),
                )],
            ),
        });
        lines.push(height.line);
    }
    Ok(conductors)
}

// DIELECTRICS

/// One band per gap: from the lower conductor's bottom to the upper conductor's bottom,
/// eps_r = C_overlap x gap / eps0. Below the lowest conductor, from z = 0 with its defaultareacap.
/// Above the highest conductor's bottom the last value continues.
pub fn dielectrics(kit: &Kit, magic: &Extract, conductors: &[Conductor], ground: &Height) -> Result<Dielectrics> {
    let file = &magic.file;
    let (Some(lowest), Some(highest)) = (conductors.first(), conductors.last()) else {
        return Err(crate::error::Error(format!(
            "{}: the kit file lists no layers",
            kit.name
        )));
    };
    let mut bands = Vec::new();
    let mut bounds = Vec::new();

    let lowest_map = &kit.layers[0];
    let area = magic.areacap(&lowest_map.magic_type, &lowest_map.magic_plane)?;
    let floor = lowest.z_bottom.value;
    let eps = area.af_per_um2 * floor / EPS0_AF_PER_UM;
    let below = cite(
        file,
        lowest.z_bottom.from[0].line,
        format!("band top: bottom of {} = {} um", lowest.name, floor),
    );
    let ground_line = cite(
        file,
        ground.line,
        format!("band bottom: z = 0, height {} starts at 0.0", ground.types.join(",")),
    );
    let rule = format!(
        "eps_r = C_area x z / eps0 = {} aF/um^2 x {} um / {EPS0_AF_PER_UM} aF/um, C_area from defaultareacap {} {}",
        area.af_per_um2, floor, lowest_map.magic_type, lowest_map.magic_plane
    );
    bands.push(band(
        file,
        &format!("ground-{}", lowest.name),
        0.0,
        floor,
        eps,
        cite(file, area.line, rule),
        &[&ground_line, &below],
    )?);
    bounds.push(BandBounds {
        bottom: ground_line,
        top: below,
    });

    for (index, pair) in conductors.windows(2).enumerate() {
        let (lower, upper) = (&pair[0], &pair[1]);
        let (lower_map, upper_map) = (&kit.layers[index], &kit.layers[index + 1]);
        let overlap = magic.overlap(
            (&upper_map.magic_type, &upper_map.magic_plane),
            (&lower_map.magic_type, &lower_map.magic_plane),
        )?;
        let gap = upper.z_bottom.value - lower.z_top();
        let eps = overlap.af_per_um2 * gap / EPS0_AF_PER_UM;
        let rule = format!(
            "eps_r = C_overlap x gap / eps0 = {} aF/um^2 x {} um / {EPS0_AF_PER_UM} aF/um, C_overlap from defaultoverlap {} {} {} {}",
            overlap.af_per_um2,
            short(gap),
            upper_map.magic_type,
            upper_map.magic_plane,
            lower_map.magic_type,
            lower_map.magic_plane
        );
        let bottom = cite(
            file,
            lower.z_bottom.from[0].line,
            format!(
                "band bottom: bottom of {} = {} um; gap bottom: its top = {} um",
                lower.name,
                lower.z_bottom.value,
                short(lower.z_top())
            ),
        );
        let top = cite(
            file,
            upper.z_bottom.from[0].line,
            format!(
                "band top and gap top: bottom of {} = {} um",
                upper.name, upper.z_bottom.value
            ),
        );
        let name = format!("{}-{}", lower.name, upper.name);
        bands.push(band(
            file,
            &name,
            lower.z_bottom.value,
            upper.z_bottom.value,
            eps,
            cite(file, overlap.line, rule),
            &[&bottom, &top],
        )?);
        bounds.push(BandBounds { bottom, top });
    }

    let last = bands[bands.len() - 1].clone();
    let continued_line = last.eps_r.from[0].line;
    let bottom = cite(
        file,
        highest.z_bottom.from[0].line,
        format!(
            "band bottom: bottom of {} = {} um",
            highest.name, highest.z_bottom.value
        ),
    );
    let top = cite(
        file,
        highest.z_bottom.from[0].line,
        format!("band top: top of {} = {} um", highest.name, short(highest.z_top())),
    );
    let continued = cite(
        file,
        continued_line,
        format!(
            "continued: no conductor above {}, so the {} value {} holds above its bottom",
            highest.name,
            last.name,
            short(last.eps_r.value)
        ),
    );
    bands.push(Dielectric {
        name: format!("above-{}", highest.name),
        z_bottom: highest.z_bottom.value,
        z_top: highest.z_top(),
        eps_r: Sourced::new(last.eps_r.value, vec![continued, bottom.clone(), top.clone()]),
    });
    bounds.push(BandBounds { bottom, top });
    let above_top = cite(
        file,
        continued_line,
        format!(
            "above the top of {} ({} um) the {} value {} continues without end",
            highest.name,
            short(highest.z_top()),
            last.name,
            short(last.eps_r.value)
        ),
    );
    Ok(Dielectrics {
        bands,
        bounds,
        above_top,
    })
}

fn band(
    file: &str,
    name: &str,
    z_bottom: f64,
    z_top: f64,
    eps: f64,
    rule: Provenance,
    also: &[&Provenance],
) -> Result<Dielectric> {
    if z_top <= z_bottom {
        return Err(located(
            file,
            rule.line,
            format!("band {name} is empty: {z_bottom} to {z_top} um"),
        ));
    }
    if eps.is_nan() || eps < 1.0 {
        return Err(located(
            file,
            rule.line,
            format!("band {name} has eps_r {eps}, below vacuum; {}", rule.rule),
        ));
    }
    let mut from = vec![rule];
    from.extend(also.iter().map(|p| (*p).clone()));
    Ok(Dielectric {
        name: name.to_string(),
        z_bottom,
        z_top,
        eps_r: Sourced::new(eps, from),
    })
}
