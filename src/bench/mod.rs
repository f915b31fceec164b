pub mod chain;
pub mod sampling;
pub mod steps;
pub mod taps;
