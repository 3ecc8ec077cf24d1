//! Writers of Utsig's outputs.

pub mod liberty;
