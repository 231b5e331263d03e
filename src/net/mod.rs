pub mod design;
pub mod line;
