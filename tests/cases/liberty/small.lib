/* A small flip-flop library in the shipped sky130 layout: header, templates,
   one dff cell with setup/hold, clock-to-Q, internal and leakage power. */
library ("small") {
    define(sim_opt, timing, string);
    technology("cmos");
    delay_model : "table_lookup";
    comment : "a \"quoted\" word and a backslash \\";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("unused_3") {
        variable_1 : "input_net_transition";
        index_1("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    cell ("small__dff_1") {
        leakage_power () {
            value : 0.0150000000;
            when : "CLK&D&!Q";
        }
        area : 20.0192;
        cell_footprint : "small__dff";
        cell_leakage_power : 0.0120000000;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0017000000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0016000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0200000000, 0.0210000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0300000000, 0.0320000000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018000000;
        }
        pin ("D") {
            capacitance : 0.0017500000;
            direction : "input";
            fall_capacitance : 0.0016500000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018500000;
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1200000000, 0.3100000000", \
                        "-0.0500000000, 0.1400000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.0600000000, 0.2500000000", \
                        "-0.1100000000, 0.0800000000");
                }
                sim_opt : "runlvl=5";
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.0100000000, 0.0110000000", \
                        "0.0120000000, 0.0130000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.0200000000, 0.0210000000", \
                        "0.0220000000, 0.0230000000");
                }
            }
            max_capacitance : 0.3000000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.3000000000, 0.9000000000", \
                        "0.4000000000, 1.0000000000");
                }
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.2800000000, 0.8500000000", \
                        "0.3800000000, 0.9500000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.0400000000, 0.5000000000", \
                        "0.0500000000, 0.5100000000");
                }
                related_pin : "CLK";
                rise_transition ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.0500000000, 0.7000000000", \
                        "0.0600000000, 0.7100000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
