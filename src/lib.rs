//! Utsig: local (mismatch) variation of sky130_fd_sc_hd registers and clock gates,
//! characterised through libngspice and written as Liberty with LVF.
//!
//! The modules follow the data flow: kit reading, cell arcs, Monte Carlo samples, writers and
//! checks. Every stage reads what the previous one wrote. Liberty's own names (`liberty`) and the
//! file helpers (`files`) sit below all of them and import nothing else from the crate.

pub mod cache;
pub mod cell;
pub mod check;
pub mod config;
pub mod digest;
pub mod files;
pub mod left_out;
pub mod device;
pub mod kit;
pub mod liberty;
pub mod mc;
pub mod report;
pub mod run;
pub mod sigma;
pub mod spice;
pub mod table;
pub mod write;
