/* tests/cases/into_kit: a written library of one cell, ik__inv_1 with its own values and template, its
   header carrying the kit's library level; tests/test_into_kit.py */
library ("ik_written") {
    comment : "written by hand for the tests";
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
    lu_table_template ("ik_del_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 1.5");
        index_2("0.0005, 0.01, 0.181284");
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
    cell ("ik__inv_1") {
        area : 3.7536000000;
        cell_footprint : "ik__inv";
        cell_leakage_power : 0.0053266820;
        pin ("A") {
            capacitance : 0.00231;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1812840000;
            timing () {
                cell_fall ("ik_del_2x3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.181284");
                    values("0.015, 0.04, 0.121", \
                        "0.048, 0.08, 0.211");
                }
                cell_rise ("ik_del_2x3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.181284");
                    values("0.021, 0.05, 0.181", \
                        "0.081, 0.11, 0.291");
                }
                fall_transition ("ik_del_2x3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.181284");
                    values("0.015, 0.04, 0.121", \
                        "0.048, 0.08, 0.211");
                }
                related_pin : "A";
                rise_transition ("ik_del_2x3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.181284");
                    values("0.021, 0.05, 0.181", \
                        "0.081, 0.11, 0.291");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
