pub mod boolean;
pub mod grid;
pub mod model;
pub mod sides;
