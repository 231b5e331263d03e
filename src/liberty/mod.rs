pub mod model;
pub mod decks;
pub mod measure;
