//! Monte Carlo samples and their statistics.

pub mod stats;
pub mod sample;
