//! Cell arcs: one description per cell kind, the stimulus of each
//! arc, and the measured delay, slew and pin-capacitance tables.

pub mod characterise;
pub mod grid;
pub mod kinds;
pub mod model;
pub mod netlist;
pub mod stimulus;
