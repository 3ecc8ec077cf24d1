//! Checks of Utsig's own output, run on build/ after `utsig run`, and the list of accuracy checks.

pub mod accuracy;
pub mod device_lut;
pub mod side_states;
