use serde::Deserialize;

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BenchSettings {
    pub segments: usize,
    pub edge: String,
    pub input_ramp: String,
    pub window_margin: f64,
    pub points: usize,
    pub hold_steps_pct: Vec<f64>,
    pub peak_floor_pct: f64,
    pub width_floor_pct: f64,
    pub delay_floor: String,
    pub path_load: String,
}
