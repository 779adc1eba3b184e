library ("derated_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hdll__buf_8") {
        area : 16.26;
        pin ("A") {
            capacitance : 0.0068;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0040;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
                cell_rise ("del_1_3_2") {
                    index_1("0.0010000000, 0.0050000000, 0.0100000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1, 0.2", "0.1, 0.2", "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_2") {
                    index_1("0.0200000000, 0.0400000000, 0.0800000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1, 0.2", "0.15, 0.25", "0.2, 0.3");
                }
                cell_fall ("del_1_3_2") {
                    index_1("0.0200000000, 0.0400000000, 0.0800000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1, 0.2", "0.15, 0.25", "0.2, 0.3");
                }
                rise_transition ("del_1_3_2") {
                    index_1("0.0200000000, 0.0400000000, 0.0800000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1, 0.2", "0.15, 0.25", "0.2, 0.3");
                }
                fall_transition ("del_1_3_2") {
                    index_1("0.0200000000, 0.0400000000, 0.0800000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1, 0.2", "0.15, 0.25", "0.2, 0.3");
                }
            }
        }
    }
}
