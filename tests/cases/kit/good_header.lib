/* A made-up Liberty library for src/kit/header.rs tests. Every number in it is invented for the
   tests; none comes from a shipped library. The values of cell test_ff's tables are words, so a
   reader that tried to parse them as numbers would fail. */
library ("utsig_test_lib") {
    define(driver_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "ff");
    operating_conditions ("tc") {
        voltage : 1.8;
        temperature : -40;
    }
    lu_table_template ("tmpl_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.2, 2.0");
        index_2("0.002, 0.02");
    }
    lu_table_template ("tmpl_c3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("tmpl_c3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    lu_table_template ("wave_t") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    /* A bent (not straight) edge: row 0.3 is slow at first and in its last fifth. */
    normalized_driver_waveform ("wave_t") {
        index_1("0.05, 0.3");
        index_2("0, 0.2, 0.5, 0.8, 1");
        driver_waveform_name : "bent";
        values("0, 0.02, 0.05, 0.08, 0.1", \
            "0, 0.1, 0.16, 0.3, 0.5");
    }
    driver_model : "bent";
    input_threshold_pct_rise : 40;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 45;
    output_threshold_pct_fall : 55;
    nom_process : 1.0;
    nom_temperature : -40;
    nom_voltage : 1.8;
    slew_derate_from_library : 0.8;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 10;
    slew_upper_threshold_pct_fall : 90;
    slew_upper_threshold_pct_rise : 90;
    cell ("test_ff") {
        area : 5.0;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            internal_power () {
                rise_power ("tmpl_c3") {
                    index_1("0.1, 0.2, 0.3");
                    values("not, numbers, here");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("tmpl_c3") {
                    index_1("0.01, 0.5, 1.5");
                    values("never, read, here");
                }
            }
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("tmpl_c3x3") {
                    values("a, b, c", "d, e, f", "g, h, i");
                }
                fall_constraint ("tmpl_c3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("a, b, c", \
                        "d, e, f", \
                        "g, h, i");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("tmpl_3x2") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01");
                    values("p, q", "r, s", "t, u");
                }
                rise_transition ("tmpl_3x2") {
                    values("p, q", "r, s", "t, u");
                }
                cell_fall ("tmpl_3x2") {
                    index_1("0.03, 0.3");
                    values("p, q", "r, s");
                }
                fall_transition ("tmpl_3x2") {
                    values("p, q", "r, s", "t, u");
                }
            }
        }
    }
}
