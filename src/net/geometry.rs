use serde::Deserialize;

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Role {
    Reported,
    Gate,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Geometry {
    pub name: String,
    pub kit: String,
    pub victim: String,
    pub aggressor: String,
    pub layer: String,
    pub width_um: f64,
    pub space_um: f64,
    pub length_m: f64,
    pub role: Role,
}
