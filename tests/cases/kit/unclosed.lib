/* A made-up library whose only cell is never closed, for src/kit/header.rs read_grids tests. */
library (unclosed) {
    time_unit : "1ns";
    cell (unclosed) {
        pin (Y) {
            direction : output;
        }
