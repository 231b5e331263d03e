pub mod build;
pub mod design;
pub mod line;
pub mod record;
pub mod spef;
