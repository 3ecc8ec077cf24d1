//! Monte Carlo samples (architecture sections 3 and 4.5).

pub mod stats;
pub mod sample;
