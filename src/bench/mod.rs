pub mod glitch;
pub mod hand;
