/* tests/cases/into_kit: a three-cell kit in the shipped file's layout, its header carrying the shipped
   tt file's library level (define, default_*, wire_load, driver_model); tests/test_into_kit.py */
library ("ik_kit") {
    define(default_arc_mode, library, string);
    define(driver_model, library, string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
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
    }
    default_wire_load : "Small";
    default_wire_load_mode : top;
    lu_table_template ("del_1_2_2") {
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
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0166666670", \
            "0.0000000000, 2.5000000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    driver_model : "ramp";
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
    cell ("ik__buf_1") {
        area : 3.7536000000;
        cell_footprint : "ik__buf";
        cell_leakage_power : 0.0053266820;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1812840000;
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0250000000, 0.1500000000", \
                        "0.0800000000, 0.2500000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0300000000, 0.2000000000", \
                        "0.0900000000, 0.3000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0250000000, 0.1500000000", \
                        "0.0800000000, 0.2500000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0300000000, 0.2000000000", \
                        "0.0900000000, 0.3000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("ik__inv_1") {
        area : 3.7536000000;
        cell_footprint : "ik__inv";
        cell_leakage_power : 0.0053266820;
        pin ("A") {
            capacitance : 0.0023020000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1812840000;
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0140000000, 0.1200000000", \
                        "0.0470000000, 0.2100000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0200000000, 0.1800000000", \
                        "0.0800000000, 0.2900000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0140000000, 0.1200000000", \
                        "0.0470000000, 0.2100000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0200000000, 0.1800000000", \
                        "0.0800000000, 0.2900000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("ik__nand2_1") {
        area : 3.7536000000;
        cell_footprint : "ik__nand2";
        cell_leakage_power : 0.0053266820;
        pin ("A") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.1812840000;
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0200000000, 0.1400000000", \
                        "0.0600000000, 0.2300000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0250000000, 0.2000000000", \
                        "0.0850000000, 0.3100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0200000000, 0.1400000000", \
                        "0.0600000000, 0.2300000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0250000000, 0.2000000000", \
                        "0.0850000000, 0.3100000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0200000000, 0.1400000000", \
                        "0.0600000000, 0.2300000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0250000000, 0.2000000000", \
                        "0.0850000000, 0.3100000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0200000000, 0.1400000000", \
                        "0.0600000000, 0.2300000000");
                }
                related_pin : "B";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1812840000");
                    values("0.0250000000, 0.2000000000", \
                        "0.0850000000, 0.3100000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
