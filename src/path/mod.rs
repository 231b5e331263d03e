pub mod elmore;
pub mod figure;
pub mod report;
pub mod sdf;
