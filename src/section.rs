use crate::error::Result;
use crate::stack::Stack;

/// Rectangle in the x-z plane, um.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rect {
    pub x0: f64,
    pub x1: f64,
    pub z0: f64,
    pub z1: f64,
}

/// Horizontal dielectric band, um.
#[derive(Debug, Clone, PartialEq)]
pub struct Band {
    pub z0: f64,
    pub z1: f64,
    pub eps_r: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub rects: Vec<Rect>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bottom {
    Ground,
    Neumann,
}

/// A 2-D cross-section: bands cover [z_min, z_max]; side and top walls are Neumann.
/// `grounded` rectangles are held at 0 V like the bottom plane.
#[derive(Debug, Clone, PartialEq)]
pub struct CrossSection {
    pub x_min: f64,
    pub x_max: f64,
    pub z_min: f64,
    pub z_max: f64,
    pub bottom: Bottom,
    pub bands: Vec<Band>,
    pub nets: Vec<Net>,
    pub grounded: Vec<Rect>,
}

/// Equal parallel lines of one layer, named line0.. from the left, in the kit's stack.
pub fn pattern(stack: &Stack, layer: &str, lines: usize, width: f64, space: f64) -> Result<CrossSection> {
    let _ = (stack, layer, lines, width, space);
    unimplemented!()
}
