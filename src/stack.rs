use std::fmt::Write as _;

/// Where a value came from: a file named from $PDK_ROOT or $FLOW_HOME, its line, and the rule applied.
#[derive(Debug, Clone, PartialEq)]
pub struct Provenance {
    pub file: String,
    pub line: usize,
    pub rule: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sourced {
    pub value: f64,
    pub from: Vec<Provenance>,
}

impl Sourced {
    pub fn new(value: f64, from: Vec<Provenance>) -> Self {
        Sourced { value, from }
    }
}

/// Lengths in um, sheet resistance in ohm per square.
#[derive(Debug, Clone, PartialEq)]
pub struct Conductor {
    pub name: String,
    pub z_bottom: Sourced,
    pub thickness: Sourced,
    pub sheet_resistance: Sourced,
    pub min_width: Sourced,
    pub min_spacing: Sourced,
}

impl Conductor {
    pub fn z_top(&self) -> f64 {
        self.z_bottom.value + self.thickness.value
    }
}

/// A horizontal band of one permittivity, z in um.
#[derive(Debug, Clone, PartialEq)]
pub struct Dielectric {
    pub name: String,
    pub z_bottom: f64,
    pub z_top: f64,
    pub eps_r: Sourced,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CrossCheck {
    pub name: String,
    pub ours: f64,
    pub theirs: f64,
    pub unit: String,
    /// Some(limit in percent) where a test holds the pair; None where it is reported only.
    pub held_pct: Option<f64>,
    pub note: String,
}

impl CrossCheck {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.ours - self.theirs) / self.theirs
    }
}

/// The ground reference sits at z = 0. Dielectrics run bottom to top without gaps from 0 to the
/// top of the highest conductor; above it the top band's permittivity continues (`above_top`).
#[derive(Debug, Clone, PartialEq)]
pub struct Stack {
    pub kit: String,
    pub conductors: Vec<Conductor>,
    pub dielectrics: Vec<Dielectric>,
    pub above_top: Provenance,
    pub checks: Vec<CrossCheck>,
}

impl Stack {
    pub fn conductor(&self, name: &str) -> crate::error::Result<&Conductor> {
        match self.conductors.iter().find(|c| c.name == name) {
            Some(found) => Ok(found),
            None => crate::fail!(
                "unknown layer '{}' in kit {}; known layers: {}",
                name,
                self.kit,
                self.conductors.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ")
            ),
        }
    }

    pub fn eps_at(&self, z: f64) -> f64 {
        for band in &self.dielectrics {
            if z >= band.z_bottom && z < band.z_top {
                return band.eps_r.value;
            }
        }
        self.dielectrics.last().map(|band| band.eps_r.value).unwrap_or(f64::NAN)
    }

    pub fn top(&self) -> f64 {
        self.dielectrics.last().map(|band| band.z_top).unwrap_or(0.0)
    }
}

pub fn describe(from: &[Provenance]) -> String {
    let mut text = String::new();
    for (index, p) in from.iter().enumerate() {
        if index > 0 {
            text.push_str("; ");
        }
        let _ = write!(text, "{}:{} ({})", p.file, p.line, p.rule);
    }
    text
}
