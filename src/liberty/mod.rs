pub mod boolean;
pub mod decks;
pub mod grid;
pub mod characterise;
pub mod logic;
pub mod measure;
pub mod model;
pub mod sides;
