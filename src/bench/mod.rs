pub mod cases;
pub mod deck;
pub mod glitch;
pub mod hand;
pub mod path_deck;
pub mod report;
pub mod stimulus;
