//! Kit reading: where the kit's files are (paths), the Liberty
//! header and index grids of the kit's tt library (header), and cell sizes from the kit's LEF (lef).
//! Only header attributes and index values are read from the kit's Liberty; no table value is.

pub mod header;
pub mod lef;
pub mod mismatch;
pub mod paths;
