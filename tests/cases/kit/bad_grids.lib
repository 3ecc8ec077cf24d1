/* Made-up cells with broken timing tables, for src/kit/header.rs read_grids tests. */
library (bad_grids) {
    time_unit : "1ns";
    lu_table_template ("t2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("t3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "related_out_total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
        index_3("1, 2");
    }
    cell (three_axes) {
        pin (Y) {
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise ("t3") {
                    values("x");
                }
            }
        }
    }
    cell (no_index) {
        pin (Y) {
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise ("nowhere") {
                    values("x");
                }
            }
        }
    }
    cell (garbled_index) {
        pin (Y) {
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise ("t2") {
                    index_1("0.01, abc");
                    values("x");
                }
            }
        }
    }
    cell (decreasing_index) {
        pin (Y) {
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise ("t2") {
                    index_2("0.1, 0.01");
                    values("x");
                }
            }
        }
    }
    cell (no_timing_type) {
        pin (Y) {
            timing () {
                related_pin : "A";
                cell_rise ("t2") {
                    values("x");
                }
            }
        }
    }
    cell (twice) {
        area : 1;
    }
    cell (twice) {
        area : 2;
    }
}
