pub mod fit;
pub mod lut;
pub mod stats;
