library ("cusp_tt_025C_1v80") {
    comment : "cusp char: netlist plain, the kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice. Header: the library level of the kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib apart from its templates and normalized_driver_waveform (units, thresholds, slew derate, operating_conditions, voltage_map, the define attributes, default_* values, *_mode attributes, driver_model, the wire_load groups). cell_leakage_power: the mean of the cell's leakage_power states, as the kit's files take it. Constraints: setup, hold, recovery and min_pulse_width of CLK pass on a correct capture whose clock-to-Q (CLK at 50% to Q at 50%) is within 10% of its relaxed value, with Q past 50% from then on and within 10% of its rail at the end; where the side state makes the value captured at the judged clock edge the one stored before it (edfxtp_1 DE with D opposite the stored value), setup and hold pass when Q keeps that value (on its side of 50% from the clock edge on, within 10% of its rail at the end); removal passes when the clock edge leaves Q cleared (below 50% throughout, within 10% of VGND at the end), and min_pulse_width of RESET_B when the low pulse clears Q (below 50% from the pulse's end on, within 10% of VGND at the end). dlxtn_1 (latch, enable !GATE_N): setup_rising of D to GATE_N passes when Q takes D's new value with its D-to-Q delay (D at 50% to Q at 50%) within 10% of the transparent D-to-Q delay (D moving long before the closing edge), Q past 50% from then on and within 10% of its rail at the end; hold_rising of D passes when Q keeps the captured value within 10% of vdd of its rail from the start of GATE_N's closing edge to the end; min_pulse_width of GATE_N low passes when the transparent pulse makes Q take D's value, opposite the stored one, with GATE_N-to-Q (GATE_N at 50% to Q at 50%) within 10% of its relaxed value, Q past 50% from then on and within 10% of its rail at the end; min_pulse_width of GATE_N high passes when Q keeps the stored value on its side of 50% through the opaque pulse, D moving to the other level at the pulse's middle, and then takes D's new value with GATE_N-to-Q from the reopening edge within 10% of its relaxed value, past 50% from then on and within 10% of its rail at the end. dlclkp_2 (clock gate latch_posedge, the latch transparent while CLK is low, GCLK = CLK and the latch): setup_rising and hold_rising of GATE to CLK, and min_pulse_width of CLK low, pass by the value that the judged rising edge of CLK captures: enabling (1), GCLK rises with CLK-to-GCLK (CLK at 50% to GCLK at 50%) within 10% of its relaxed value, stays above 50% until CLK's falling edge starts and ends within 10% of VGND; disabling (0), GCLK's peak stays below 10% of vdd from the start of the rising edge to the end, so a runt pulse fails; min_pulse_width of CLK high passes when the pulse, GATE latched high, gives GCLK a rise with CLK-to-GCLK within 10% of its relaxed value and GCLK ends within 10% of VGND.";
    define(def_sim_opt, library, string);
    define(default_arc_mode, library, string);
    define(default_constraint_arc_mode, library, string);
    define(driver_model, library, string);
    define(leakage_sim_opt, library, string);
    define(min_pulse_width_mode, library, string);
    define(simulator, library, string);
    define(switching_power_split_model, library, string);
    define(sim_opt, timing, string);
    define(violation_delay_degrade_pct, timing, string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    wire_load ("Small") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Medium") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Large") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Huge") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    default_wire_load : "Small";
    default_wire_load_mode : top;
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    lu_table_template ("cusp_del_7x7_a6e95811") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
    }
    lu_table_template ("cusp_del_8x7_ba258491") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
        index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
    }
    lu_table_template ("cusp_mpw_3_84af30aa") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.5, 1.5");
    }
    noise_lut_template ("cusp_noise_11x2_58947559") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.162058");
    }
    noise_lut_template ("cusp_noise_20x5_50410b99") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.0951365692, 0.1037471644, 0.113137085, 0.1345434264, 0.16, 0.1902731384, 0.22627417, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 2.56, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.00343455, 0.00900162, 0.0235923, 0.162058");
    }
    noise_lut_template ("cusp_noise_11x2_a232ca7c") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, 20.48");
        index_2("0.0005, 0.295725");
    }
    lu_table_template ("cusp_vio_3x3_d3bba55c") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    lu_table_template ("cusp_del_9x7_23106e13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
    }
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        area : 15.0144;
        cell_leakage_power : 0.009178795;
        leakage_power () {
            value : 0.00838214;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 0.00997732;
            when : "!D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.00994173;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 0.00835915;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.0125082;
            when : "D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.00590423;
            when : "!D&GATE_N&Q";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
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
        pin ("D") {
            direction : "input";
            capacitance : 0.00133149;
            rise_capacitance : 0.00133201;
            fall_capacitance : 0.00133097;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.136523, 0.182617, 0.168589", \
                        "0.0644541, 0.111217, 0.09677", \
                        "0.0581878, 0.105834, 0.0931358");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0795085, 0.226821, 0.396906", \
                        "0.0907265, 0.228896, 0.387411", \
                        "0.198648, 0.308135, 0.456769");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.130143, -0.177354, -0.162254", \
                        "-0.0587951, -0.105565, -0.0915773", \
                        "-0.0533081, -0.101732, -0.0883593");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0741374, -0.222868, -0.39144", \
                        "-0.0713691, -0.217953, -0.382216", \
                        "-0.128962, -0.275003, -0.437209");
                }
            }
        }
        pin ("GATE_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.001330405;
            rise_capacitance : 0.00132945;
            fall_capacitance : 0.00133136;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
                rise_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.0176667, 0.834333, 2.501");
                }
                fall_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.160102, 0.834333, 2.501");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("cusp_del_7x7_a6e95811") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.211672, 0.219094, 0.236123, 0.278358, 0.3868, 0.668761, 1.40636", \
                        "0.215892, 0.223315, 0.240343, 0.282581, 0.39103, 0.673039, 1.41097", \
                        "0.224703, 0.232125, 0.249153, 0.291391, 0.399842, 0.681839, 1.41965", \
                        "0.23704, 0.244462, 0.261491, 0.30373, 0.412181, 0.694177, 1.43201", \
                        "0.251138, 0.258562, 0.275588, 0.317821, 0.42627, 0.708261, 1.44606", \
                        "0.259914, 0.267334, 0.284363, 0.326592, 0.43504, 0.717028, 1.45482", \
                        "0.244064, 0.251486, 0.268515, 0.310743, 0.419189, 0.701178, 1.43897");
                }
                rise_transition ("cusp_del_7x7_a6e95811") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.0149145, 0.0225883, 0.0437066, 0.101442, 0.254208, 0.655147, 1.70631", \
                        "0.0149171, 0.0225881, 0.0437058, 0.101441, 0.254209, 0.655146, 1.70631", \
                        "0.0149131, 0.0225874, 0.043706, 0.101439, 0.254207, 0.655148, 1.70632", \
                        "0.0149178, 0.0225881, 0.043707, 0.101439, 0.254208, 0.655147, 1.70632", \
                        "0.0149197, 0.0225916, 0.0437048, 0.101439, 0.254209, 0.655148, 1.70632", \
                        "0.014921, 0.022589, 0.043704, 0.101439, 0.254209, 0.655147, 1.70632", \
                        "0.014928, 0.022594, 0.043706, 0.10144, 0.254209, 0.655146, 1.70632");
                }
                cell_fall ("cusp_del_7x7_a6e95811") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.138658, 0.144046, 0.154536, 0.175613, 0.223827, 0.34634, 0.66187", \
                        "0.143946, 0.149337, 0.159826, 0.180904, 0.229121, 0.351696, 0.667485", \
                        "0.157477, 0.162866, 0.173355, 0.194431, 0.242649, 0.365326, 0.681629", \
                        "0.186933, 0.192325, 0.202812, 0.223886, 0.272104, 0.394935, 0.712145", \
                        "0.236448, 0.241841, 0.252329, 0.273407, 0.321625, 0.444623, 0.763482", \
                        "0.317423, 0.322815, 0.333308, 0.354384, 0.402604, 0.525673, 0.846552", \
                        "0.455345, 0.460747, 0.47125, 0.492346, 0.540572, 0.663642, 0.985589");
                }
                fall_transition ("cusp_del_7x7_a6e95811") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.010519, 0.014296, 0.023134, 0.045155, 0.104403, 0.2649, 0.688208", \
                        "0.010515, 0.014294, 0.023135, 0.045154, 0.104403, 0.2649, 0.688209", \
                        "0.010518, 0.014295, 0.023133, 0.045154, 0.104403, 0.264899, 0.688209", \
                        "0.010522, 0.014295, 0.023135, 0.045154, 0.1044, 0.264901, 0.688211", \
                        "0.010531, 0.014306, 0.023145, 0.045164, 0.104404, 0.264898, 0.688206", \
                        "0.010553, 0.014329, 0.023164, 0.045175, 0.104409, 0.264898, 0.688207", \
                        "0.010618, 0.014385, 0.023212, 0.045207, 0.104422, 0.264902, 0.688205");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("cusp_del_8x7_ba258491") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.234012, 0.241464, 0.258519, 0.30074, 0.409146, 0.691046, 1.42866", \
                        "0.239216, 0.246669, 0.263725, 0.305946, 0.414356, 0.696273, 1.43396", \
                        "0.252481, 0.259935, 0.276991, 0.319215, 0.427628, 0.709561, 1.44732", \
                        "0.282846, 0.290302, 0.307361, 0.349591, 0.458016, 0.739964, 1.47772", \
                        "0.336187, 0.343643, 0.360706, 0.402941, 0.511378, 0.793346, 1.53115", \
                        "0.422231, 0.429687, 0.446755, 0.488997, 0.597445, 0.87943, 1.61725", \
                        "0.498478, 0.505936, 0.523006, 0.565254, 0.673709, 0.955702, 1.69355", \
                        "0.564452, 0.571908, 0.588982, 0.631235, 0.739694, 1.02169, 1.75954");
                }
                rise_transition ("cusp_del_8x7_ba258491") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.014933, 0.022658, 0.043756, 0.101445, 0.254207, 0.655145, 1.70631", \
                        "0.014935, 0.022655, 0.043756, 0.101446, 0.254206, 0.655146, 1.70632", \
                        "0.014938, 0.022656, 0.043757, 0.101447, 0.254206, 0.655145, 1.70632", \
                        "0.014939, 0.022658, 0.043757, 0.101446, 0.254208, 0.655147, 1.70632", \
                        "0.014934, 0.022655, 0.043758, 0.101446, 0.254208, 0.655148, 1.70632", \
                        "0.014923, 0.022651, 0.043754, 0.101442, 0.254206, 0.655145, 1.70632", \
                        "0.014916, 0.022644, 0.04375, 0.101442, 0.254206, 0.655145, 1.70632", \
                        "0.014899, 0.022635, 0.043743, 0.10144, 0.254207, 0.655147, 1.70632");
                }
                cell_fall ("cusp_del_8x7_ba258491") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.148183, 0.153696, 0.16426, 0.185342, 0.233474, 0.356345, 0.677987", \
                        "0.153418, 0.158931, 0.169495, 0.190578, 0.238715, 0.361608, 0.68335", \
                        "0.166722, 0.172236, 0.182799, 0.203884, 0.252024, 0.374931, 0.696737", \
                        "0.198157, 0.203674, 0.21424, 0.235328, 0.283475, 0.406388, 0.728216", \
                        "0.258661, 0.264184, 0.274757, 0.295856, 0.344014, 0.466941, 0.788788", \
                        "0.357848, 0.36338, 0.373964, 0.395084, 0.443264, 0.566198, 0.888035", \
                        "0.445231, 0.450774, 0.461373, 0.482517, 0.530719, 0.653668, 0.975506", \
                        "0.519644, 0.5252, 0.535813, 0.556983, 0.605194, 0.728157, 1.05");
                }
                fall_transition ("cusp_del_8x7_ba258491") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.01093, 0.014635, 0.023339, 0.04525, 0.104426, 0.264898, 0.68821", \
                        "0.010928, 0.014641, 0.023339, 0.045249, 0.104426, 0.264901, 0.6882", \
                        "0.010936, 0.014641, 0.023343, 0.045251, 0.104423, 0.264898, 0.68821", \
                        "0.010936, 0.014643, 0.023344, 0.045252, 0.104426, 0.264898, 0.68821", \
                        "0.010964, 0.014666, 0.023365, 0.045267, 0.104433, 0.264901, 0.68821", \
                        "0.011025, 0.014725, 0.023417, 0.045299, 0.104444, 0.26491, 0.68821", \
                        "0.011092, 0.014796, 0.023473, 0.045337, 0.104462, 0.26491, 0.68821", \
                        "0.011156, 0.014857, 0.023525, 0.04537, 0.10448, 0.26491, 0.68822");
                }
                noise_immunity_low ("cusp_noise_11x2_58947559") {
                    index_1("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.162058");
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
                noise_immunity_high ("cusp_noise_20x5_50410b99") {
                    index_1("0.02, 0.04, 0.08, 0.0951365692, 0.1037471644, 0.113137085, 0.1345434264, 0.16, 0.1902731384, 0.22627417, 0.2690868529, 0.32, 0.45254834, 0.64, 0.9050966799, 1.28, 2.56, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.00343455, 0.00900162, 0.0235923, 0.162058");
                    values("1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.8, 1.8, 1.8, 1.8, 1.8", \
                        "1.796484375, 1.8, 1.796484375, 1.8, 1.8", \
                        "1.75078125, 1.75078125, 1.75078125, 1.75078125, 1.761328125", \
                        "1.662890625, 1.662890625, 1.662890625, 1.662890625, 1.66640625", \
                        "1.5890625, 1.5890625, 1.5890625, 1.5890625, 1.5890625", \
                        "1.522265625, 1.522265625, 1.522265625, 1.522265625, 1.529296875", \
                        "1.466015625, 1.466015625, 1.466015625, 1.466015625, 1.466015625", \
                        "1.402734375, 1.402734375, 1.402734375, 1.40625, 1.41328125", \
                        "1.35, 1.35, 1.35, 1.35, 1.367578125", \
                        "1.265625, 1.265625, 1.265625, 1.265625, 1.27265625", \
                        "1.205859375, 1.205859375, 1.205859375, 1.205859375, 1.212890625", \
                        "1.16015625, 1.16015625, 1.16015625, 1.16015625, 1.16015625", \
                        "1.125, 1.125, 1.125, 1.125, 1.125", \
                        "1.072265625, 1.072265625, 1.072265625, 1.072265625, 1.072265625", \
                        "1.040625, 1.040625, 1.040625, 1.040625, 1.040625", \
                        "1.023046875, 1.023046875, 1.023046875, 1.023046875, 1.023046875", \
                        "1.008984375, 1.008984375, 1.008984375, 1.008984375, 1.008984375");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_2") {
        area : 18.768;
        cell_leakage_power : 0.01193225;
        leakage_power () {
            value : 0.0110629;
            when : "CLK&!GATE&!GCLK";
        }
        leakage_power () {
            value : 0.0126959;
            when : "!CLK&GATE&!GCLK";
        }
        leakage_power () {
            value : 0.0128294;
            when : "CLK&GATE&GCLK";
        }
        leakage_power () {
            value : 0.011055;
            when : "!CLK&!GATE&!GCLK";
        }
        leakage_power () {
            value : 0.0111167;
            when : "CLK&GATE&!GCLK";
        }
        leakage_power () {
            value : 0.0128336;
            when : "CLK&!GATE&GCLK";
        }
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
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
            clock_gate_clock_pin : "true";
            direction : "input";
            clock : "true";
            capacitance : 0.00249072;
            rise_capacitance : 0.00248817;
            fall_capacitance : 0.00249327;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.0644948, 0.834333, 2.501");
                }
                fall_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.1536, 0.834333, 2.501");
                }
            }
        }
        pin ("GATE") {
            clock_gate_enable_pin : "true";
            direction : "input";
            capacitance : 0.00127818;
            rise_capacitance : 0.00128548;
            fall_capacitance : 0.00127088;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0911133, 0.177554, 0.219743", \
                        "0.0697101, 0.145117, 0.17784", \
                        "0.176283, 0.249115, 0.279966");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.110286, 0.263765, 0.47739", \
                        "0.0377621, 0.195939, 0.41221", \
                        "0.0300994, 0.190895, 0.409696");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0380046, -0.120741, -0.150814", \
                        "-0.0386192, -0.0997836, -0.119994", \
                        "-0.0985365, -0.153526, -0.16762");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0922038, -0.24045, -0.434949", \
                        "-0.0298419, -0.184006, -0.396146", \
                        "-0.0246206, -0.183304, -0.39668");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("cusp_del_9x7_23106e13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
                    values("0.0804824, 0.0870625, 0.101852, 0.135685, 0.222929, 0.469634, 1.18229", \
                        "0.0843526, 0.0909303, 0.10572, 0.139559, 0.226839, 0.473742, 1.18643", \
                        "0.0925164, 0.0990896, 0.113869, 0.147671, 0.234933, 0.481852, 1.19481", \
                        "0.11121, 0.117811, 0.132589, 0.166316, 0.253528, 0.500554, 1.21353", \
                        "0.144386, 0.151643, 0.167396, 0.202016, 0.28954, 0.536627, 1.24981", \
                        "0.170036, 0.178075, 0.194947, 0.230611, 0.318518, 0.565782, 1.27901", \
                        "0.187772, 0.19665, 0.214751, 0.251519, 0.339777, 0.587181, 1.30036", \
                        "0.212127, 0.222673, 0.243741, 0.283394, 0.372704, 0.619841, 1.33327", \
                        "0.223625, 0.235443, 0.259142, 0.302047, 0.392741, 0.639675, 1.35319");
                }
                rise_transition ("cusp_del_9x7_23106e13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
                    values("0.0181346, 0.0234542, 0.0374204, 0.0766105, 0.194802, 0.544721, 1.5603", \
                        "0.0181052, 0.0234762, 0.037418, 0.0766065, 0.194803, 0.54473, 1.56031", \
                        "0.0181207, 0.0234692, 0.0374173, 0.0766212, 0.194811, 0.544727, 1.56029", \
                        "0.0184963, 0.0237892, 0.0376408, 0.0767364, 0.194827, 0.544731, 1.56029", \
                        "0.0214081, 0.0267475, 0.040395, 0.0786483, 0.195417, 0.544744, 1.56029", \
                        "0.0250411, 0.0303098, 0.0435937, 0.0808349, 0.196443, 0.545033, 1.5603", \
                        "0.028593, 0.033993, 0.04695, 0.083126, 0.197268, 0.545377, 1.5603", \
                        "0.03561, 0.041744, 0.05487, 0.088839, 0.19939, 0.54603, 1.5607", \
                        "0.041392, 0.048296, 0.062331, 0.095019, 0.201891, 0.546435, 1.56105");
                }
                cell_fall ("cusp_del_9x7_23106e13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
                    values("0.0890773, 0.0941853, 0.104682, 0.125066, 0.168091, 0.277014, 0.587293", \
                        "0.0947397, 0.0998473, 0.110345, 0.130743, 0.173809, 0.282924, 0.592975", \
                        "0.108217, 0.113319, 0.123807, 0.144195, 0.187282, 0.296477, 0.607043", \
                        "0.140119, 0.145205, 0.155648, 0.175995, 0.219121, 0.328412, 0.639309", \
                        "0.210345, 0.215957, 0.227167, 0.248166, 0.291657, 0.401107, 0.712151", \
                        "0.274319, 0.280962, 0.294085, 0.317494, 0.362997, 0.473123, 0.784195", \
                        "0.327734, 0.335198, 0.349954, 0.375758, 0.42326, 0.534396, 0.845491", \
                        "0.429697, 0.438576, 0.456288, 0.48692, 0.539246, 0.652346, 0.963928", \
                        "0.515339, 0.525233, 0.545185, 0.579711, 0.636803, 0.752214, 1.06362");
                }
                fall_transition ("cusp_del_9x7_23106e13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
                    values("0.0159393, 0.0188638, 0.0254505, 0.041674, 0.086678, 0.22334, 0.631263", \
                        "0.0159422, 0.0188652, 0.0254519, 0.041666, 0.086678, 0.223339, 0.631299", \
                        "0.0159438, 0.0188709, 0.02546, 0.041683, 0.086689, 0.223347, 0.631304", \
                        "0.015956, 0.018893, 0.025499, 0.04175, 0.086708, 0.223348, 0.631303", \
                        "0.019137, 0.021978, 0.028161, 0.043405, 0.087353, 0.223457, 0.63131", \
                        "0.024436, 0.027669, 0.034193, 0.048777, 0.090905, 0.224462, 0.631332", \
                        "0.029001, 0.032584, 0.039644, 0.054081, 0.094573, 0.226137, 0.631555", \
                        "0.037769, 0.041973, 0.050231, 0.065455, 0.103259, 0.229797, 0.632784", \
                        "0.044979, 0.049632, 0.058897, 0.075315, 0.11186, 0.23363, 0.63394");
                }
                noise_immunity_low ("cusp_noise_11x2_a232ca7c") {
                    index_1("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, 20.48");
                    index_2("0.0005, 0.295725");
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
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
