library ("cusp_tt_025C_1v80") {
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
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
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
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("cusp_del_3x2_dcbde352") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.05, 0.2");
        index_2("0.0005, 0.004");
    }
    noise_lut_template ("cusp_noise_3x2_b0904c78") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.16, 0.64");
        index_2("0.0005, 0.5");
    }
    lu_table_template ("cusp_vio_2x2_100cd04f") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.2");
        index_2("0.01, 0.2");
    }
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        area : 21.27;
        cell_leakage_power : 0.0175;
        leakage_power () {
            value : 0.0105;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0245;
            when : "!CLK&!D&!Q";
        }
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
            capacitance : 0.00185;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0018;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00205;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.002;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("cusp_vio_2x2_100cd04f") {
                    index_1("0.01, 0.2");
                    index_2("0.01, 0.2");
                    values("0.01, 0.02", \
                        "0.03, 0.04");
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
                cell_rise ("cusp_del_3x2_dcbde352") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.0005, 0.004");
                    values("0.1, 0.101", \
                        "0.102, 0.103", \
                        "0.104, 0.105");
                }
                rise_transition ("cusp_del_3x2_dcbde352") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.0005, 0.004");
                    values("0.11, 0.111", \
                        "0.112, 0.113", \
                        "0.114, 0.115");
                }
                cell_fall ("cusp_del_3x2_dcbde352") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.0005, 0.004");
                    values("0.12, 0.121", \
                        "0.122, 0.123", \
                        "0.124, 0.125");
                }
                fall_transition ("cusp_del_3x2_dcbde352") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.0005, 0.004");
                    values("0.13, 0.131", \
                        "0.132, 0.133", \
                        "0.134, 0.135");
                }
                noise_immunity_low ("cusp_noise_3x2_b0904c78") {
                    index_1("0.02, 0.16, 0.64");
                    index_2("0.0005, 0.5");
                    values("1.7, 1.69", \
                        "1.6, 1.59", \
                        "1.5, 1.49");
                }
            }
        }
    }
}
