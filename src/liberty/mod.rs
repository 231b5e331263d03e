pub mod boolean;
pub mod characterise;
pub mod decks;
pub mod grid;
pub mod header;
pub mod history;
pub mod logic;
pub mod measure;
pub mod model;
pub mod read;
pub mod sides;
pub mod syntax;
pub mod write;

#[cfg(test)]
mod sample;
#[cfg(test)]
mod tests;
