//! Monte Carlo samples and their statistics.

pub mod draws;
pub mod gate;
pub mod stats;
pub mod paired;
pub mod report;
pub mod sample;
