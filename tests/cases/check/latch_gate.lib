library ("cusp_tt_025C_1v80") {
    comment : "cusp char: netlist extracted, lib/netlists/CELL.spice of each cell (cusp extract). Constraints: setup, hold, recovery and min_pulse_width of CLK pass on a correct capture whose clock-to-Q (CLK at 50% to Q at 50%) is within 10% of its relaxed value, with Q past 50% from then on and within 10% of its rail at the end; where the side state makes the value captured at the judged clock edge the one stored before it (edfxtp_1 DE with D opposite the stored value), setup and hold pass when Q keeps that value (on its side of 50% from the clock edge on, within 10% of its rail at the end); removal passes when the clock edge leaves Q cleared (below 50% throughout, within 10% of VGND at the end), and min_pulse_width of RESET_B when the low pulse clears Q (below 50% from the pulse's end on, within 10% of VGND at the end). dlxtn_1 (latch, enable !GATE_N): setup_rising of D to GATE_N passes when Q takes D's new value with its D-to-Q delay (D at 50% to Q at 50%) within 10% of the transparent D-to-Q delay (D moving long before the closing edge), Q past 50% from then on and within 10% of its rail at the end; hold_rising of D passes when Q keeps the captured value within 10% of vdd of its rail from the start of GATE_N's closing edge to the end; min_pulse_width of GATE_N low passes when the transparent pulse makes Q take D's value, opposite the stored one, with GATE_N-to-Q (GATE_N at 50% to Q at 50%) within 10% of its relaxed value, Q past 50% from then on and within 10% of its rail at the end; min_pulse_width of GATE_N high passes when Q keeps the stored value on its side of 50% through the opaque pulse, D moving to the other level at the pulse's middle, and then takes D's new value with GATE_N-to-Q from the reopening edge within 10% of its relaxed value, past 50% from then on and within 10% of its rail at the end. dlclkp_2 (clock gate latch_posedge, the latch transparent while CLK is low, GCLK = CLK and the latch): setup_rising and hold_rising of GATE to CLK, and min_pulse_width of CLK low, pass by the value that the judged rising edge of CLK captures: enabling (1), GCLK rises with CLK-to-GCLK (CLK at 50% to GCLK at 50%) within 10% of its relaxed value, stays above 50% until CLK's falling edge starts and ends within 10% of VGND; disabling (0), GCLK's peak stays below 10% of vdd from the start of the rising edge to the end, so a runt pulse fails; min_pulse_width of CLK high passes when the pulse, GATE latched high, gives GCLK a rise with CLK-to-GCLK within 10% of its relaxed value and GCLK ends within 10% of VGND.";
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
    lu_table_template ("cusp_del_9x7_23106e13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
        index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
    }
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        area : 15.0144;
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
            capacitance : 0.00202359;
            rise_capacitance : 0.00202332;
            fall_capacitance : 0.00202386;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.176888, 0.249941, 0.263751", \
                        "0.0663187, 0.139057, 0.154083", \
                        "0.0105524, 0.0853831, 0.100487");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.119368, 0.293877, 0.496439", \
                        "0.0975865, 0.265886, 0.462569", \
                        "0.167318, 0.310509, 0.501666");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.163867, -0.23875, -0.253068", \
                        "-0.0545191, -0.130292, -0.144569", \
                        "0.000467912, -0.0770835, -0.0917521");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.11027, -0.286887, -0.491572", \
                        "-0.0745019, -0.248049, -0.451584", \
                        "-0.099095, -0.269994, -0.473966");
                }
            }
        }
        pin ("GATE_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.001984235;
            rise_capacitance : 0.00198513;
            fall_capacitance : 0.00198334;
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
                    values("0.25571, 0.834333, 2.501");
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
                    values("0.311695, 0.318977, 0.336114, 0.378416, 0.48709, 0.7693, 1.507", \
                        "0.316159, 0.32344, 0.340581, 0.382887, 0.491575, 0.773821, 1.51174", \
                        "0.326433, 0.333714, 0.350855, 0.393163, 0.501859, 0.784144, 1.52201", \
                        "0.345174, 0.352456, 0.369596, 0.411905, 0.520603, 0.802912, 1.541", \
                        "0.369517, 0.376799, 0.393939, 0.436247, 0.544943, 0.82724, 1.56534", \
                        "0.394155, 0.401438, 0.418579, 0.460886, 0.56958, 0.851865, 1.5899", \
                        "0.402046, 0.409329, 0.42647, 0.468776, 0.57747, 0.859748, 1.59776");
                }
                rise_transition ("cusp_del_7x7_a6e95811") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.0255568, 0.0329675, 0.0534483, 0.110362, 0.262824, 0.663551, 1.71462", \
                        "0.0255581, 0.0329633, 0.0534498, 0.11036, 0.262826, 0.663553, 1.71464", \
                        "0.0255506, 0.0329733, 0.0534474, 0.110366, 0.262827, 0.663548, 1.71465", \
                        "0.0255634, 0.0329675, 0.0534505, 0.110367, 0.262826, 0.663553, 1.71465", \
                        "0.0255517, 0.0329781, 0.0534482, 0.110367, 0.262825, 0.663552, 1.71464", \
                        "0.025548, 0.032976, 0.053449, 0.110361, 0.262828, 0.663557, 1.71465", \
                        "0.025567, 0.032976, 0.053455, 0.110361, 0.262828, 0.663557, 1.71464");
                }
                cell_fall ("cusp_del_7x7_a6e95811") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.211733, 0.217002, 0.228091, 0.250697, 0.300367, 0.422993, 0.73759", \
                        "0.216551, 0.221822, 0.232909, 0.255519, 0.305202, 0.427945, 0.743116", \
                        "0.229492, 0.23476, 0.245847, 0.268454, 0.318143, 0.441028, 0.756811", \
                        "0.261262, 0.266529, 0.277613, 0.300215, 0.349904, 0.473001, 0.789839", \
                        "0.323821, 0.329087, 0.340165, 0.362765, 0.412446, 0.535751, 0.854358", \
                        "0.425863, 0.431131, 0.442215, 0.464814, 0.514495, 0.637888, 0.958711", \
                        "0.593129, 0.598403, 0.609497, 0.632103, 0.681791, 0.805183, 1.12716");
                }
                fall_transition ("cusp_del_7x7_a6e95811") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.017601, 0.021345, 0.030251, 0.052099, 0.10998, 0.268854, 0.691813", \
                        "0.017591, 0.021336, 0.030245, 0.052094, 0.109978, 0.268863, 0.691827", \
                        "0.017596, 0.021338, 0.030257, 0.052095, 0.109978, 0.268856, 0.691818", \
                        "0.017585, 0.021336, 0.03025, 0.052098, 0.109976, 0.268851, 0.691828", \
                        "0.017608, 0.021354, 0.030264, 0.052098, 0.109974, 0.268856, 0.691824", \
                        "0.017631, 0.021367, 0.03028, 0.052115, 0.109989, 0.268859, 0.691837", \
                        "0.0177, 0.021437, 0.030346, 0.052158, 0.110008, 0.268856, 0.691819");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("cusp_del_8x7_ba258491") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.384431, 0.391742, 0.408916, 0.45121, 0.559849, 0.841982, 1.57932", \
                        "0.389369, 0.396682, 0.413856, 0.456155, 0.56481, 0.847002, 1.58475", \
                        "0.402099, 0.40941, 0.426586, 0.468888, 0.57755, 0.859775, 1.59768", \
                        "0.43341, 0.440725, 0.457901, 0.500206, 0.608876, 0.891124, 1.62916", \
                        "0.503157, 0.510471, 0.52765, 0.569955, 0.678622, 0.960878, 1.69901", \
                        "0.624777, 0.63209, 0.649269, 0.691573, 0.80024, 1.08247, 1.8205", \
                        "0.731624, 0.738937, 0.756118, 0.798427, 0.907096, 1.18933, 1.92737", \
                        "0.821413, 0.828727, 0.845912, 0.888228, 0.996905, 1.27914, 2.0172");
                }
                rise_transition ("cusp_del_8x7_ba258491") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.02561, 0.033069, 0.053528, 0.110384, 0.262818, 0.663551, 1.71465", \
                        "0.025611, 0.033071, 0.053531, 0.110379, 0.262824, 0.663551, 1.71464", \
                        "0.02562, 0.033072, 0.053531, 0.11037, 0.262816, 0.663551, 1.71464", \
                        "0.025615, 0.033069, 0.053535, 0.110378, 0.262816, 0.663552, 1.71464", \
                        "0.025599, 0.03306, 0.053531, 0.110387, 0.262825, 0.663554, 1.71465", \
                        "0.025606, 0.033053, 0.053532, 0.110386, 0.262828, 0.663556, 1.71465", \
                        "0.025593, 0.033054, 0.053528, 0.110385, 0.262826, 0.663557, 1.71464", \
                        "0.025575, 0.03303, 0.053521, 0.110383, 0.262826, 0.663559, 1.71464");
                }
                cell_fall ("cusp_del_8x7_ba258491") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.248377, 0.253752, 0.264946, 0.287626, 0.33731, 0.460549, 0.781847", \
                        "0.253363, 0.258734, 0.269931, 0.292616, 0.342315, 0.465617, 0.78732", \
                        "0.266156, 0.27153, 0.282725, 0.305411, 0.355114, 0.478447, 0.800317", \
                        "0.297655, 0.303024, 0.314218, 0.336902, 0.386605, 0.50995, 0.831926", \
                        "0.369334, 0.374708, 0.385902, 0.408584, 0.458282, 0.581622, 0.903608", \
                        "0.50192, 0.507304, 0.518511, 0.54121, 0.590902, 0.714238, 1.0362", \
                        "0.619481, 0.624878, 0.636113, 0.658849, 0.708597, 0.831908, 1.15385", \
                        "0.718126, 0.723553, 0.734816, 0.757593, 0.807374, 0.930687, 1.25261");
                }
                fall_transition ("cusp_del_8x7_ba258491") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.018149, 0.021847, 0.030621, 0.052295, 0.110057, 0.268865, 0.69184", \
                        "0.01815, 0.021853, 0.030617, 0.052301, 0.11005, 0.268865, 0.69182", \
                        "0.01814, 0.021842, 0.030619, 0.052303, 0.110049, 0.268867, 0.69183", \
                        "0.018152, 0.021841, 0.030613, 0.052294, 0.110052, 0.268867, 0.69182", \
                        "0.018152, 0.021861, 0.030627, 0.052302, 0.110051, 0.268865, 0.69183", \
                        "0.018247, 0.021952, 0.03071, 0.052364, 0.110081, 0.26886, 0.69183", \
                        "0.018379, 0.022088, 0.030829, 0.052454, 0.110128, 0.26888, 0.69184", \
                        "0.018514, 0.022218, 0.030937, 0.05253, 0.11015, 0.26889, 0.69183");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_2") {
        area : 18.768;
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
            capacitance : 0.00431453;
            rise_capacitance : 0.00432736;
            fall_capacitance : 0.0043017;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.0869333, 0.834333, 2.501");
                }
                fall_constraint ("cusp_mpw_3_84af30aa") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.259612, 0.834333, 2.501");
                }
            }
        }
        pin ("GATE") {
            clock_gate_enable_pin : "true";
            direction : "input";
            capacitance : 0.001893635;
            rise_capacitance : 0.00191373;
            fall_capacitance : 0.00187354;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.144596, 0.251744, 0.329218", \
                        "0.0886932, 0.192364, 0.264624", \
                        "0.176157, 0.274471, 0.343051");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.153678, 0.317085, 0.55263", \
                        "0.062154, 0.223887, 0.466686", \
                        "0.00549129, 0.172254, 0.412828");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.056071, -0.159952, -0.227819", \
                        "-0.0241856, -0.113496, -0.170327", \
                        "-0.0541029, -0.137538, -0.186925");
                }
                fall_constraint ("cusp_vio_3x3_d3bba55c") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.132552, -0.292339, -0.520917", \
                        "-0.0376902, -0.199559, -0.440177", \
                        "0.0115311, -0.154557, -0.392018");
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
                    values("0.109564, 0.115898, 0.131, 0.16603, 0.254416, 0.501557, 1.21437", \
                        "0.113774, 0.12011, 0.135212, 0.170254, 0.25869, 0.506018, 1.21856", \
                        "0.122195, 0.128531, 0.143636, 0.178661, 0.267079, 0.51441, 1.2275", \
                        "0.141204, 0.147529, 0.162605, 0.197549, 0.285881, 0.533299, 1.24653", \
                        "0.178982, 0.185695, 0.201434, 0.237134, 0.325672, 0.573125, 1.2865", \
                        "0.21086, 0.218071, 0.234675, 0.271366, 0.360713, 0.608371, 1.3218", \
                        "0.234637, 0.242399, 0.259929, 0.29767, 0.387483, 0.635506, 1.3489", \
                        "0.270969, 0.280025, 0.299914, 0.34028, 0.431433, 0.679316, 1.39311", \
                        "0.292259, 0.302411, 0.324608, 0.367924, 0.460687, 0.708401, 1.42246");
                }
                rise_transition ("cusp_del_9x7_23106e13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
                    values("0.0264042, 0.0316127, 0.0455682, 0.0844699, 0.201219, 0.550183, 1.56569", \
                        "0.0264104, 0.0316106, 0.0455721, 0.084466, 0.201229, 0.550188, 1.56568", \
                        "0.0264177, 0.0316266, 0.0455761, 0.0844701, 0.201228, 0.550196, 1.56568", \
                        "0.0264513, 0.0316763, 0.0456214, 0.0845146, 0.201246, 0.550201, 1.5657", \
                        "0.0290375, 0.0342229, 0.0479947, 0.086274, 0.201778, 0.550209, 1.56569", \
                        "0.0324099, 0.0375612, 0.051124, 0.088758, 0.203352, 0.550543, 1.5657", \
                        "0.036014, 0.041126, 0.054413, 0.09123, 0.204503, 0.551133, 1.5657", \
                        "0.04391, 0.049318, 0.06236, 0.097284, 0.207137, 0.552145, 1.56628", \
                        "0.050677, 0.056635, 0.070184, 0.10379, 0.210165, 0.552687, 1.56684");
                }
                cell_fall ("cusp_del_9x7_23106e13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
                    values("0.117965, 0.122922, 0.134006, 0.156419, 0.202665, 0.313756, 0.624255", \
                        "0.123431, 0.128391, 0.139478, 0.161905, 0.208192, 0.31948, 0.629764", \
                        "0.136584, 0.141539, 0.152615, 0.175038, 0.221344, 0.332712, 0.643525", \
                        "0.168036, 0.172985, 0.184029, 0.206404, 0.252731, 0.364185, 0.675257", \
                        "0.241463, 0.246474, 0.257589, 0.280038, 0.326504, 0.438124, 0.749435", \
                        "0.313407, 0.319262, 0.332031, 0.35663, 0.404857, 0.516971, 0.828381", \
                        "0.373627, 0.38018, 0.394434, 0.421403, 0.471992, 0.585678, 0.897052", \
                        "0.488458, 0.496253, 0.513262, 0.545083, 0.60121, 0.718079, 1.03028", \
                        "0.584431, 0.593139, 0.612262, 0.648042, 0.709537, 0.829838, 1.14241");
                }
                fall_transition ("cusp_del_9x7_23106e13") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00144863, 0.00419704, 0.0121599, 0.0352302, 0.102071, 0.295725");
                    values("0.0228148, 0.0256998, 0.0326064, 0.049405, 0.094322, 0.22842, 0.634461", \
                        "0.022803, 0.0256999, 0.0326058, 0.049413, 0.09432, 0.228417, 0.634485", \
                        "0.0228145, 0.0256976, 0.032602, 0.049418, 0.094314, 0.228392, 0.634486", \
                        "0.022807, 0.0257, 0.032642, 0.049482, 0.094347, 0.228408, 0.634482", \
                        "0.024159, 0.02691, 0.033564, 0.050082, 0.094618, 0.22846, 0.634486", \
                        "0.03021, 0.03315, 0.039837, 0.055382, 0.097733, 0.229254, 0.63453", \
                        "0.035506, 0.038709, 0.045827, 0.061301, 0.10241, 0.231422, 0.634678", \
                        "0.045817, 0.04954, 0.057699, 0.074029, 0.112987, 0.23696, 0.636195", \
                        "0.054374, 0.058513, 0.06759, 0.085167, 0.123373, 0.242441, 0.6379");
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
