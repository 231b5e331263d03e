pub mod design;
pub mod line;
pub mod spef;
