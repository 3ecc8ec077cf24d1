pub mod fit;
pub mod lut;
pub mod report;
pub mod stats;
pub mod sweep;
pub mod table;
