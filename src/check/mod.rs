//! Checks of Utsig's own output, run on build/ after `utsig run`, and the list of accuracy checks.

pub mod accuracy;
pub mod device_lut;
pub mod full_digest;
pub mod full_points;
pub mod listed;
pub mod mean;
pub mod order;
pub mod side_states;
pub mod sigma;
