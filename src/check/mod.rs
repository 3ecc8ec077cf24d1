//! Checks of Utsig's own output, run on build/ after `utsig run`.

pub mod accuracy;
