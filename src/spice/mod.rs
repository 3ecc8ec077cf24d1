//! The simulator layer: the binding to ngspice's shared API, the
//! worker processes that each hold one libngspice, and the measurements on its vectors.

pub mod deck;
pub mod ffi;
pub mod job;
pub mod measure;
pub mod pool;
pub mod session;
pub mod warnings;
pub mod worker;
