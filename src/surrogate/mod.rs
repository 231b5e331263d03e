pub mod fit;
pub mod heldout;
pub mod model;
pub mod sample;
pub mod table;
pub mod table_rules;
