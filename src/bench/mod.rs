pub mod chain;
pub mod sampling;
pub mod slow_clock;
pub mod steps;
pub mod taps;
