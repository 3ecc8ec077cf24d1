use serde::{Deserialize, Serialize};

/// A two-axis lookup table: index_1 is the input transition (library time unit), index_2 the
/// total output net capacitance (library capacitance unit), values[i][j] at (index_1[i], index_2[j]).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table2 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}
