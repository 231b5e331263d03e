pub mod build;
pub mod line;
pub mod record;
