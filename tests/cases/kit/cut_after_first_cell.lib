/* A made-up library cut off after its first cell, so the library group is never closed. */
library (cut) {
    time_unit : "1ns";
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.1");
    }
    cell (first) {
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
