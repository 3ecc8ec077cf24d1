/* A made-up kit Liberty whose clkbuf_4 cell_rise table has one axis, for src/cell/characterise.rs tests. */
library (one_axis) {
    lu_table_template ("slew_only") {
        variable_1 : "input_net_transition";
        index_1("0.01, 0.1, 1.0");
    }
    lu_table_template ("slew_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.001, 0.01, 0.1");
    }
    cell ("sky130_fd_sc_hd__clkbuf_4") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("slew_only") {
                    values("0.1, 0.2, 0.3");
                }
                cell_fall ("slew_load") {
                    values("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
                }
                rise_transition ("slew_load") {
                    values("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
                }
                fall_transition ("slew_load") {
                    values("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
                }
            }
        }
    }
}
