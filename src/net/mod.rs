pub mod build;
pub mod design;
pub mod geometry;
pub mod line;
pub mod record;
pub mod settings;
pub mod spef;
