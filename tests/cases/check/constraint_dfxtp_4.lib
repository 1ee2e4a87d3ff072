library ("cusp_tt_025C_1v80") {
    comment : "cusp char: netlist extracted, lib/netlists/CELL.spice of each cell (cusp extract). Constraints: setup, hold, recovery and min_pulse_width of CLK pass on a correct capture whose clock-to-Q (CLK at 50% to Q at 50%) is within 10% of its relaxed value, with Q past 50% from then on and within 10% of its rail at the end; where the side state makes the value captured at the judged clock edge the one stored before it (edfxtp_1 DE with D opposite the stored value), setup and hold pass when Q keeps that value (on its side of 50% from the clock edge on, within 10% of its rail at the end); removal passes when the clock edge leaves Q cleared (below 50% throughout, within 10% of VGND at the end), and min_pulse_width of RESET_B when the low pulse clears Q (below 50% from the pulse's end on, within 10% of VGND at the end).";
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    lu_table_template ("cusp_del_7x8_56c18494") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.03479525, 0.053059, 0.170297, 0.54658");
    }
    lu_table_template ("cusp_mpw_3_84af30aa") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.5, 1.5");
    }
    lu_table_template ("cusp_vio_3x3_d3bba55c") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        area : 23.7728;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.175712, 0.834333, 2.501");
                }
                fall_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.226442, 0.834333, 2.501");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0734538, 0.183593, 0.255156", \
                        "5.0776e-05, 0.0990644, 0.156614", \
                        "-0.00543222, 0.0883262, 0.139284");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.110286, 0.331002, 0.65816", \
                        "0.00882106, 0.22562, 0.548842", \
                        "-0.0539315, 0.15956, 0.473642");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0319824, -0.128368, -0.169712", \
                        "0.0228757, -0.0669414, -0.107137", \
                        "0.0242553, -0.0653411, -0.105124");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0355957, -0.236348, -0.489404", \
                        "0.0600456, -0.143717, -0.421569", \
                        "0.113998, -0.0879162, -0.367344");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("cusp_del_7x8_56c18494") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.03479525, 0.053059, 0.170297, 0.54658");
                    values("0.302034, 0.305751, 0.315763, 0.341093, 0.376658, 0.411026, 0.628265, 1.32135", \
                        "0.306788, 0.310505, 0.320516, 0.345847, 0.381416, 0.41579, 0.633088, 1.32602", \
                        "0.317772, 0.321488, 0.331498, 0.356826, 0.392393, 0.426765, 0.644087, 1.33715", \
                        "0.342782, 0.346497, 0.356504, 0.381823, 0.417378, 0.451742, 0.669045, 1.36212", \
                        "0.387202, 0.390917, 0.400919, 0.426226, 0.461769, 0.496126, 0.713418, 1.40668", \
                        "0.447315, 0.451036, 0.461025, 0.486307, 0.52184, 0.556189, 0.77346, 1.46668", \
                        "0.515487, 0.519208, 0.529217, 0.554505, 0.590027, 0.624363, 0.841602, 1.53483");
                }
            }
        }
    }
}
