/* One made-up cell with LVF tables, for the reader of written libraries (src/kit/header.rs). */
library ("lvf_small") {
    time_unit : "1ns";
    lu_table_template ("utsig_delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("small_buf") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("utsig_delay_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.05, 0.4", \
                        "0.2, 0.6");
                }
                ocv_sigma_cell_rise ("utsig_delay_2x2") {
                    sigma_type : "early";
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.001, 0.008", \
                        "0.004, 0.012");
                }
                ocv_sigma_cell_rise ("utsig_delay_2x2") {
                    sigma_type : "late";
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.0015, 0.01", \
                        "0.005, 0.015");
                }
            }
        }
    }
}
