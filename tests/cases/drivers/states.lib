library ("states_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_1_4_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4");
    }
    /* a mux whose A0 arc holds only with S low, and an enabled inverter whose A arc holds only with TE high */
    cell ("sky130_fd_sc_hd__mux2i_2") {
        pin ("A0") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("A1") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("S") {
            capacitance : 0.0060000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!S";
                cell_rise ("del_1_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000, 0.1000000000");
                    values("0.0300000000, 0.0600000000, 0.1500000000, 0.6000000000", \
                           "0.0400000000, 0.0700000000, 0.1700000000, 0.6200000000", \
                           "0.0700000000, 0.1000000000, 0.2000000000, 0.6600000000", \
                           "0.2000000000, 0.2400000000, 0.3500000000, 0.8000000000");
                }
                cell_fall ("del_1_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000, 0.1000000000");
                    values("0.0200000000, 0.0400000000, 0.0900000000, 0.3500000000", \
                           "0.0300000000, 0.0500000000, 0.1100000000, 0.3700000000", \
                           "0.0600000000, 0.0800000000, 0.1400000000, 0.4100000000", \
                           "0.1500000000, 0.1800000000, 0.2500000000, 0.5300000000");
                }
                rise_transition ("del_1_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000, 0.1000000000");
                    values("0.0400000000, 0.0900000000, 0.2600000000, 1.1000000000", \
                           "0.0500000000, 0.0950000000, 0.2650000000, 1.1100000000", \
                           "0.0800000000, 0.1200000000, 0.2800000000, 1.1200000000", \
                           "0.1600000000, 0.2000000000, 0.3400000000, 1.1500000000");
                }
                fall_transition ("del_1_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0200000000, 0.1000000000");
                    values("0.0200000000, 0.0450000000, 0.1300000000, 0.5600000000", \
                           "0.0300000000, 0.0500000000, 0.1350000000, 0.5700000000", \
                           "0.0600000000, 0.0800000000, 0.1500000000, 0.5800000000", \
                           "0.1300000000, 0.1500000000, 0.2100000000, 0.6000000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__einvp_4") {
        pin ("A") {
            capacitance : 0.0090000000;
            direction : "input";
        }
        pin ("TE") {
            capacitance : 0.0050000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.0049000000;
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "TE";
                cell_rise ("del_1_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.0000000000");
                    index_2("0.0059000000, 0.0100000000, 0.0250000000, 0.1000000000");
                    values("0.0300000000, 0.0500000000, 0.1200000000, 0.4500000000", \
                           "0.0400000000, 0.0600000000, 0.1400000000, 0.4700000000", \
                           "0.0700000000, 0.0900000000, 0.1700000000, 0.5100000000", \
                           "0.1900000000, 0.2200000000, 0.3100000000, 0.6500000000");
                }
                cell_fall ("del_1_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.0000000000");
                    index_2("0.0059000000, 0.0100000000, 0.0250000000, 0.1000000000");
                    values("0.0200000000, 0.0350000000, 0.0800000000, 0.3000000000", \
                           "0.0300000000, 0.0450000000, 0.1000000000, 0.3200000000", \
                           "0.0600000000, 0.0750000000, 0.1300000000, 0.3600000000", \
                           "0.1500000000, 0.1700000000, 0.2400000000, 0.4800000000");
                }
                rise_transition ("del_1_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.0000000000");
                    index_2("0.0059000000, 0.0100000000, 0.0250000000, 0.1000000000");
                    values("0.0300000000, 0.0600000000, 0.1600000000, 0.7000000000", \
                           "0.0400000000, 0.0650000000, 0.1650000000, 0.7100000000", \
                           "0.0700000000, 0.0900000000, 0.1800000000, 0.7200000000", \
                           "0.1500000000, 0.1700000000, 0.2400000000, 0.7500000000");
                }
                fall_transition ("del_1_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.0000000000");
                    index_2("0.0059000000, 0.0100000000, 0.0250000000, 0.1000000000");
                    values("0.0200000000, 0.0350000000, 0.0900000000, 0.3800000000", \
                           "0.0300000000, 0.0400000000, 0.0950000000, 0.3900000000", \
                           "0.0600000000, 0.0700000000, 0.1100000000, 0.4000000000", \
                           "0.1300000000, 0.1400000000, 0.1700000000, 0.4200000000");
                }
            }
        }
    }
}
