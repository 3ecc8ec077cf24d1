//! Liberty's own names and its two-axis table, below the kit's header reader and the writer.
//! Nothing here reads from the rest of the crate.

mod names;
mod table;

pub use names::{sigma_group_name, Edge, SigmaType, TableKind, TimingSense, TimingType};
pub use table::Table2;
