library ("merge_b_derate") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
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
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("merge__buf_2") {
        area : 3.75;
        cell_leakage_power : 0.002;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.01, 0.011", \
                        "0.012, 0.013");
                }
            }
            max_capacitance : 0.3;
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.1, 0.5", \
                        "0.2, 0.6");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
        }
    }
}
