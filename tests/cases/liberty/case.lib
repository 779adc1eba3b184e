library ("case_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    /* a comment, with { and } inside */
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    cell ("case__buf_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0200000000, 0.0500000000, 0.3000000000", \
                           "0.0400000000, 0.0800000000, 0.3500000000", \
                           "0.2000000000, 0.2600000000, 0.6000000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0300000000, 0.0600000000, 0.3200000000", \
                           "0.0500000000, 0.0900000000, 0.3700000000", \
                           "0.2200000000, 0.2800000000, 0.6500000000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0150000000, 0.0700000000, 0.6000000000", \
                           "0.0250000000, 0.0750000000, 0.6100000000", \
                           "0.0900000000, 0.1200000000, 0.6500000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0120000000, 0.0600000000, 0.5000000000", \
                           "0.0220000000, 0.0650000000, 0.5100000000", \
                           "0.0800000000, 0.1100000000, 0.5500000000");
                }
            }
        }
    }
    cell ("case__einvp_1") {
        area : 6.25;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0010000000;
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "TE";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0020000000, 0.0110000000, 0.1010000000");
                    values("0.0200000000, 0.0500000000, 0.3000000000", \
                           "0.0400000000, 0.0800000000, 0.3500000000", \
                           "0.2000000000, 0.2600000000, 0.6000000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0020000000, 0.0110000000, 0.1010000000");
                    values("0.0300000000, 0.0600000000, 0.3200000000", \
                           "0.0500000000, 0.0900000000, 0.3700000000", \
                           "0.2200000000, 0.2800000000, 0.6500000000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0020000000, 0.0110000000, 0.1010000000");
                    values("0.0150000000, 0.0700000000, 0.6000000000", \
                           "0.0250000000, 0.0750000000, 0.6100000000", \
                           "0.0900000000, 0.1200000000, 0.6500000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0020000000, 0.0110000000, 0.1010000000");
                    values("0.0120000000, 0.0600000000, 0.5000000000", \
                           "0.0220000000, 0.0650000000, 0.5100000000", \
                           "0.0800000000, 0.1100000000, 0.5500000000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                when : "!A";
            }
        }
    }
}
