library ("cusp_tt_025C_1v80") {
    comment : "cusp char: netlist extracted, lib/netlists/CELL.spice of each cell (cusp extract). Constraints: setup, hold, recovery and min_pulse_width of CLK pass on a correct capture whose clock-to-Q (CLK at 50% to Q at 50%) is within 10% of its relaxed value, with Q past 50% from then on and within 10% of its rail at the end; removal passes when the clock edge leaves Q cleared (below 50% throughout, within 10% of VGND at the end), and min_pulse_width of RESET_B when the low pulse clears Q (below 50% from the pulse's end on, within 10% of VGND at the end).";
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
    noise_lut_template ("cusp_noise_17x2_1010245d") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.16, 0.22627417, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 1.81019336, 2.56, 3.62038672, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.54658");
    }
    noise_lut_template ("cusp_noise_17x5_c1f9fb5d") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.113137085, 0.16, 0.1902731384, 0.22627417, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 2.56, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.00515068, 0.03479525, 0.053059, 0.54658");
    }
    noise_lut_template ("cusp_noise_11x2_323db442") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.174876");
    }
    noise_lut_template ("cusp_noise_16x2_663d2f3e") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.16, 0.22627417, 0.32, 0.3805462768, 0.45254834, 0.64, 0.9050966799, 1.28, 1.81019336, 2.56, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.174876");
    }
    noise_lut_template ("cusp_noise_18x5_bc75da37") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.16, 0.22627417, 0.2467537321, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 1.81019336, 2.56, 3.62038672, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.00352281, 0.00935082, 0.0248204, 0.174876");
    }
    noise_lut_template ("cusp_noise_19x5_202215b2") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.113137085, 0.123376866, 0.1345434264, 0.16, 0.1902731384, 0.22627417, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 2.56, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.00352281, 0.00935082, 0.0248204, 0.174876");
    }
    lu_table_template ("cusp_vio_3x3_d3bba55c") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    lu_table_template ("cusp_del_7x7_71ffde8f") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
    }
    lu_table_template ("cusp_del_9x10_1a70f65a") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2("0.0005, 0.00132718, 0.00352281, 0.006436815, 0.00935082, 0.01708561, 0.0248204, 0.0453514, 0.0658824, 0.174876");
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
            capacitance : 0.00203395;
            rise_capacitance : 0.00203233;
            fall_capacitance : 0.00203557;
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
                    values("0.183516, 0.834333, 2.501");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00169141;
            rise_capacitance : 0.00168839;
            fall_capacitance : 0.00169443;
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
                        "-0.0529315, 0.16062, 0.474766");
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
                rise_transition ("cusp_del_7x8_56c18494") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.03479525, 0.053059, 0.170297, 0.54658");
                    values("0.025127, 0.027814, 0.036067, 0.062568, 0.107542, 0.154166, 0.460286, 1.44676", \
                        "0.02512, 0.027806, 0.036068, 0.06257, 0.10754, 0.154166, 0.460268, 1.44676", \
                        "0.025126, 0.027807, 0.036067, 0.062569, 0.107541, 0.154166, 0.46027, 1.44677", \
                        "0.025129, 0.027807, 0.036059, 0.06257, 0.107543, 0.154165, 0.460275, 1.44678", \
                        "0.025118, 0.027811, 0.03606, 0.062575, 0.107543, 0.154165, 0.460285, 1.44678", \
                        "0.025139, 0.027844, 0.036093, 0.062595, 0.107551, 0.154171, 0.460284, 1.44678", \
                        "0.025222, 0.027921, 0.036164, 0.06264, 0.107572, 0.154183, 0.460283, 1.44677");
                }
                cell_fall ("cusp_del_7x8_56c18494") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.03479525, 0.053059, 0.170297, 0.54658");
                    values("0.321949, 0.325582, 0.335244, 0.356992, 0.381336, 0.401081, 0.50375, 0.807163", \
                        "0.326865, 0.330567, 0.340313, 0.361942, 0.386148, 0.405841, 0.508532, 0.811766", \
                        "0.338603, 0.342301, 0.351958, 0.373247, 0.397189, 0.416779, 0.519434, 0.822873", \
                        "0.364731, 0.368341, 0.377751, 0.398544, 0.422162, 0.441644, 0.544242, 0.847702", \
                        "0.408767, 0.412325, 0.421583, 0.442117, 0.465599, 0.485045, 0.587632, 0.891194", \
                        "0.466213, 0.469783, 0.479077, 0.4997, 0.523287, 0.542778, 0.645392, 0.948941", \
                        "0.529282, 0.532856, 0.542167, 0.562834, 0.586448, 0.605947, 0.708571, 1.01209");
                }
                fall_transition ("cusp_del_7x8_56c18494") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.03479525, 0.053059, 0.170297, 0.54658");
                    values("0.026991, 0.029021, 0.034385, 0.047552, 0.065864, 0.083428, 0.197817, 0.58891", \
                        "0.02699, 0.029024, 0.034388, 0.047555, 0.065867, 0.083428, 0.197823, 0.58891", \
                        "0.026989, 0.029019, 0.034387, 0.047553, 0.065871, 0.083429, 0.197823, 0.58892", \
                        "0.026989, 0.029022, 0.034386, 0.047555, 0.065868, 0.083428, 0.197819, 0.58891", \
                        "0.026989, 0.029027, 0.034391, 0.047557, 0.065866, 0.083428, 0.197817, 0.58889", \
                        "0.026996, 0.02903, 0.0344, 0.047561, 0.06587, 0.083431, 0.197823, 0.58889", \
                        "0.027006, 0.029042, 0.034413, 0.047571, 0.06588, 0.08342, 0.19783, 0.58889");
                }
                noise_immunity_low ("cusp_noise_17x5_c1f9fb5d") {
                    index_1("0.02, 0.04, 0.08, 0.113137085, 0.16, 0.1902731384, 0.22627417, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 2.56, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.00515068, 0.03479525, 0.053059, 0.54658");
                    values("1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.59609375, 1.59609375, 1.59609375, 1.59609375, 1.585546875", \
                        "1.501171875, 1.501171875, 1.501171875, 1.501171875, 1.494140625", \
                        "1.416796875, 1.416796875, 1.416796875, 1.416796875, 1.416796875", \
                        "1.35, 1.35, 1.35, 1.35, 1.346484375", \
                        "1.28671875, 1.28671875, 1.28671875, 1.28671875, 1.28671875", \
                        "1.18828125, 1.18828125, 1.18828125, 1.18828125, 1.18828125", \
                        "1.1109375, 1.1109375, 1.1109375, 1.1109375, 1.1109375", \
                        "1.051171875, 1.051171875, 1.051171875, 1.051171875, 1.051171875", \
                        "1.001953125, 1.001953125, 1.001953125, 1.001953125, 1.001953125", \
                        "0.931640625, 0.931640625, 0.931640625, 0.931640625, 0.931640625", \
                        "0.8859375, 0.8859375, 0.8859375, 0.8859375, 0.8859375", \
                        "0.8578125, 0.8578125, 0.8578125, 0.8578125, 0.8578125", \
                        "0.83671875, 0.83671875, 0.83671875, 0.83671875, 0.83671875");
                }
                noise_immunity_high ("cusp_noise_17x2_1010245d") {
                    index_1("0.02, 0.04, 0.08, 0.16, 0.22627417, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 1.81019336, 2.56, 3.62038672, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.54658");
                    values("1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.782421875, 1.7859375", \
                        "1.69453125, 1.698046875", \
                        "1.6171875, 1.6171875", \
                        "1.490625, 1.490625", \
                        "1.388671875, 1.388671875", \
                        "1.3078125, 1.3078125", \
                        "1.241015625, 1.241015625", \
                        "1.191796875, 1.191796875", \
                        "1.149609375, 1.149609375", \
                        "1.114453125, 1.114453125", \
                        "1.08984375, 1.08984375", \
                        "1.051171875, 1.051171875", \
                        "1.0265625, 1.0265625");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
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
            capacitance : 0.0020686;
            rise_capacitance : 0.00206615;
            fall_capacitance : 0.00207105;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.159127, 0.834333, 2.501");
                }
                fall_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.197174, 0.834333, 2.501");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00214896;
            rise_capacitance : 0.00214626;
            fall_capacitance : 0.00215166;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0769857, 0.191113, 0.268643", \
                        "0.00236198, 0.106154, 0.170505", \
                        "-0.00378312, 0.0950339, 0.153109");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.112305, 0.336326, 0.668854", \
                        "0.00961799, 0.226449, 0.552225", \
                        "-0.0572381, 0.154761, 0.477612");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0368001, -0.138542, -0.188316", \
                        "0.0207201, -0.0743177, -0.120406", \
                        "0.0257618, -0.0676139, -0.113937");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0259603, -0.223282, -0.460835", \
                        "0.0777259, -0.124249, -0.393444", \
                        "0.139069, -0.0594038, -0.332442");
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
                cell_rise ("cusp_del_7x7_71ffde8f") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.300096, 0.30935, 0.330045, 0.376966, 0.493006, 0.796238, 1.59875", \
                        "0.304853, 0.314108, 0.334803, 0.381726, 0.497783, 0.801066, 1.60347", \
                        "0.315921, 0.325175, 0.345868, 0.39279, 0.508844, 0.812155, 1.61477", \
                        "0.341305, 0.350558, 0.371248, 0.41816, 0.534202, 0.837499, 1.64011", \
                        "0.387677, 0.396929, 0.417614, 0.464514, 0.58054, 0.883834, 1.68653", \
                        "0.450951, 0.460204, 0.480892, 0.527785, 0.643797, 0.947083, 1.74976", \
                        "0.523743, 0.533004, 0.553709, 0.600615, 0.716602, 1.01989, 1.82256");
                }
                rise_transition ("cusp_del_7x7_71ffde8f") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.032408, 0.040739, 0.061915, 0.119047, 0.277856, 0.707508, 1.85056", \
                        "0.032416, 0.040742, 0.061918, 0.119049, 0.277857, 0.707509, 1.85056", \
                        "0.032418, 0.040749, 0.061919, 0.11905, 0.277857, 0.707508, 1.85056", \
                        "0.032425, 0.040742, 0.06192, 0.119054, 0.277858, 0.707505, 1.85057", \
                        "0.032434, 0.04075, 0.061929, 0.119054, 0.277859, 0.707505, 1.85056", \
                        "0.032455, 0.040784, 0.061954, 0.119065, 0.277861, 0.707511, 1.85057", \
                        "0.032518, 0.040846, 0.062002, 0.1191, 0.277876, 0.707512, 1.85057");
                }
                cell_fall ("cusp_del_7x7_71ffde8f") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.344925, 0.352986, 0.369853, 0.401964, 0.463661, 0.600441, 0.950811", \
                        "0.349633, 0.357902, 0.374879, 0.406864, 0.468422, 0.605227, 0.955554", \
                        "0.361211, 0.369518, 0.386368, 0.418053, 0.479339, 0.616127, 0.966601", \
                        "0.387326, 0.395496, 0.412051, 0.443295, 0.504253, 0.640998, 0.99154", \
                        "0.432921, 0.441001, 0.457368, 0.488362, 0.549175, 0.68591, 1.03653", \
                        "0.49338, 0.501481, 0.5179, 0.548997, 0.609911, 0.746658, 1.09727", \
                        "0.561707, 0.569826, 0.58627, 0.617406, 0.678351, 0.815087, 1.16569");
                }
                fall_transition ("cusp_del_7x7_71ffde8f") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values("0.02984, 0.034739, 0.04542, 0.069615, 0.129218, 0.292901, 0.74867", \
                        "0.029842, 0.034743, 0.045422, 0.069616, 0.129222, 0.292901, 0.74867", \
                        "0.029848, 0.034747, 0.045417, 0.069617, 0.129214, 0.292899, 0.74868", \
                        "0.029856, 0.034755, 0.04543, 0.069619, 0.12922, 0.292892, 0.74868", \
                        "0.029866, 0.034769, 0.045432, 0.069618, 0.129227, 0.292901, 0.74869", \
                        "0.029881, 0.034785, 0.045451, 0.069632, 0.129229, 0.292905, 0.74866", \
                        "0.029905, 0.034808, 0.045466, 0.069635, 0.12924, 0.2929, 0.74866");
                }
                noise_immunity_low ("cusp_noise_19x5_202215b2") {
                    index_1("0.02, 0.04, 0.08, 0.113137085, 0.123376866, 0.1345434264, 0.16, 0.1902731384, 0.22627417, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 2.56, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.00352281, 0.00935082, 0.0248204, 0.174876");
                    values("1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.761328125, 1.761328125, 1.761328125, 1.761328125, 1.75078125", \
                        "1.63828125, 1.63828125, 1.63828125, 1.63828125, 1.627734375", \
                        "1.536328125, 1.536328125, 1.536328125, 1.536328125, 1.529296875", \
                        "1.4484375, 1.4484375, 1.4484375, 1.4484375, 1.4484375", \
                        "1.374609375, 1.374609375, 1.374609375, 1.374609375, 1.374609375", \
                        "1.311328125, 1.311328125, 1.311328125, 1.311328125, 1.311328125", \
                        "1.205859375, 1.205859375, 1.205859375, 1.205859375, 1.205859375", \
                        "1.125, 1.125, 1.125, 1.125, 1.125", \
                        "1.06171875, 1.06171875, 1.06171875, 1.06171875, 1.06171875", \
                        "1.0125, 1.0125, 1.0125, 1.0125, 1.0125", \
                        "0.938671875, 0.938671875, 0.938671875, 0.938671875, 0.938671875", \
                        "0.89296875, 0.89296875, 0.89296875, 0.89296875, 0.89296875", \
                        "0.861328125, 0.861328125, 0.861328125, 0.861328125, 0.861328125", \
                        "0.840234375, 0.840234375, 0.840234375, 0.840234375, 0.840234375");
                }
                noise_immunity_high ("cusp_noise_16x2_663d2f3e") {
                    index_1("0.02, 0.04, 0.08, 0.16, 0.22627417, 0.32, 0.3805462768, 0.45254834, 0.64, 0.9050966799, 1.28, 1.81019336, 2.56, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.174876");
                    values("1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.6453125, 1.6453125", \
                        "1.571484375, 1.575", \
                        "1.51171875, 1.51171875", \
                        "1.40625, 1.40625", \
                        "1.321875, 1.321875", \
                        "1.2515625, 1.2515625", \
                        "1.198828125, 1.198828125", \
                        "1.156640625, 1.156640625", \
                        "1.093359375, 1.093359375", \
                        "1.0546875, 1.0546875", \
                        "1.030078125, 1.030078125");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("cusp_del_9x10_1a70f65a") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.006436815, 0.00935082, 0.01708561, 0.0248204, 0.0453514, 0.0658824, 0.174876");
                    values("0.160464, 0.168912, 0.186074, 0.204337, 0.220071, 0.254826, 0.283153, 0.350988, 0.42004, 0.772169", \
                        "0.16535, 0.173808, 0.190961, 0.209232, 0.22498, 0.259773, 0.288251, 0.355977, 0.425436, 0.775823", \
                        "0.177796, 0.186246, 0.203348, 0.221621, 0.237375, 0.272208, 0.300725, 0.368503, 0.438171, 0.788955", \
                        "0.20899, 0.217444, 0.234479, 0.252722, 0.268475, 0.303332, 0.331861, 0.399687, 0.469704, 0.82064", \
                        "0.284336, 0.292725, 0.309781, 0.327978, 0.343713, 0.378542, 0.407083, 0.474951, 0.545653, 0.896143", \
                        "0.367335, 0.376397, 0.394446, 0.413148, 0.429133, 0.464106, 0.492616, 0.561466, 0.631816, 0.98173", \
                        "0.438484, 0.4486, 0.468646, 0.489055, 0.506216, 0.542446, 0.571106, 0.641592, 0.71096, 1.06071", \
                        "0.575739, 0.587838, 0.611946, 0.635983, 0.655821, 0.695128, 0.724493, 0.799061, 0.867603, 1.21707", \
                        "0.691544, 0.705185, 0.732666, 0.759818, 0.782128, 0.824239, 0.85412, 0.932442, 1.00062, 1.35024");
                }
                fall_transition ("cusp_del_9x10_1a70f65a") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00132718, 0.00352281, 0.006436815, 0.00935082, 0.01708561, 0.0248204, 0.0453514, 0.0658824, 0.174876");
                    values("0.031849, 0.037223, 0.04913, 0.063368, 0.075723, 0.103404, 0.131006, 0.216696, 0.299605, 0.74912", \
                        "0.031872, 0.037245, 0.049148, 0.063385, 0.075729, 0.103395, 0.131034, 0.216722, 0.299632, 0.74906", \
                        "0.031894, 0.037269, 0.049155, 0.063409, 0.07573, 0.103428, 0.131051, 0.216737, 0.299579, 0.74904", \
                        "0.031895, 0.037258, 0.0492, 0.063443, 0.07581, 0.103497, 0.131189, 0.216765, 0.299484, 0.74873", \
                        "0.031933, 0.037341, 0.04931, 0.063565, 0.075883, 0.103465, 0.131727, 0.216813, 0.299189, 0.74788", \
                        "0.036254, 0.041414, 0.052575, 0.066006, 0.07767, 0.104269, 0.133366, 0.216866, 0.298767, 0.74723", \
                        "0.04181, 0.047368, 0.059043, 0.072468, 0.083471, 0.108027, 0.137791, 0.218292, 0.299055, 0.74701", \
                        "0.052737, 0.059224, 0.072439, 0.086608, 0.096623, 0.119362, 0.149249, 0.224404, 0.302573, 0.74705", \
                        "0.061903, 0.069174, 0.083944, 0.099125, 0.108383, 0.13101, 0.159707, 0.230111, 0.305889, 0.74758");
                }
                noise_immunity_low ("cusp_noise_11x2_323db442") {
                    index_1("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.174876");
                    values("1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8", \
                        "1.8, 1.8");
                }
                noise_immunity_high ("cusp_noise_18x5_bc75da37") {
                    index_1("0.02, 0.04, 0.08, 0.16, 0.22627417, 0.2467537321, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 1.81019336, 2.56, 3.62038672, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.00352281, 0.00935082, 0.0248204, 0.174876");
                    values("1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.7859375, 1.77890625, 1.775390625, 1.771875, 1.771875", \
                        "1.705078125, 1.705078125, 1.7015625, 1.698046875, 1.69453125", \
                        "1.571484375, 1.578515625, 1.575, 1.571484375, 1.571484375", \
                        "1.4625, 1.4765625, 1.473046875, 1.46953125, 1.466015625", \
                        "1.374609375, 1.388671875, 1.38515625, 1.381640625, 1.381640625", \
                        "1.304296875, 1.31484375, 1.31484375, 1.311328125, 1.311328125", \
                        "1.248046875, 1.255078125, 1.25859375, 1.255078125, 1.2515625", \
                        "1.198828125, 1.205859375, 1.209375, 1.205859375, 1.205859375", \
                        "1.16015625, 1.1671875, 1.1671875, 1.1671875, 1.163671875", \
                        "1.13203125, 1.135546875, 1.135546875, 1.13203125, 1.13203125", \
                        "1.086328125, 1.08984375, 1.08984375, 1.086328125, 1.086328125", \
                        "1.058203125, 1.058203125, 1.058203125, 1.058203125, 1.058203125");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.003765495;
            rise_capacitance : 0.00376513;
            fall_capacitance : 0.00376586;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.20153, -0.0679749, 0.254782", \
                        "-0.342281, -0.224491, 0.0485109", \
                        "-0.44384, -0.333375, -0.0870931");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.277083, 0.424339, 0.705091", \
                        "0.402527, 0.546927, 0.815828", \
                        "0.499048, 0.640397, 0.902836");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.300587, 0.834333, 2.501");
                }
            }
        }
    }
}
