/* One value or more of every dimension cusp scale converts, ccsn stages of the ccsnoise
   corners included (a vector with index_4), noise immunity indexed by input_noise_width. */
library ("scale_kinds") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("mpw_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    power_lut_template ("power_2_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    noise_lut_template ("noise_3_2") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.32, 5.12");
        index_2("0.0005, 0.2");
    }
    lu_table_template ("ccsn_dc") {
        variable_1 : "input_voltage";
        variable_2 : "output_voltage";
    }
    lu_table_template ("ccsn_ovrf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    lu_table_template ("ccsn_pnlh") {
        variable_1 : "input_noise_height";
        variable_2 : "input_noise_width";
        variable_3 : "total_output_net_capacitance";
        variable_4 : "time";
    }
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.8);
    wire_load ("small") {
        capacitance : 0.0002;
        resistance : 0.003;
        slope : 5.0;
        fanout_length(1, 10.0);
    }
    cell ("kinds__inv_1") {
        area : 3.75;
        cell_leakage_power : 0.012;
        leakage_power () {
            value : 0.015;
            when : "A";
        }
        pin ("A") {
            capacitance : 0.0025;
            direction : "input";
            fall_capacitance : 0.0024;
            max_transition : 1.5;
            rise_capacitance : 0.0026;
            timing () {
                related_pin : "A";
                rise_constraint ("mpw_2") {
                    index_1("0.01, 1.5");
                    values("0.125, 0.25");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.01, 0.011", \
                        "0.012, 0.013");
                }
            }
            max_capacitance : 0.2;
            timing () {
                ccsn_first_stage () {
                    dc_current ("ccsn_dc") {
                        index_1("-1.8, 0.0, 1.8");
                        index_2("0.0, 1.8");
                        values("9.4, 0.6", \
                            "0.05, 0.04", \
                            "-0.2, -0.3");
                    }
                    is_inverting : "true";
                    is_needed : "true";
                    miller_cap_fall : 0.0002;
                    miller_cap_rise : 0.0006;
                    output_voltage_fall () {
                        vector ("ccsn_ovrf") {
                            index_1("0.01");
                            index_2("0.001");
                            index_3("0.0121, 0.0223");
                            values("1.755, 1.365");
                        }
                    }
                    output_voltage_rise () {
                        vector ("ccsn_ovrf") {
                            index_1("0.01");
                            index_2("0.001");
                            index_3("0.1087, 0.1567");
                            values("0.195, 0.585");
                        }
                    }
                    propagated_noise_high () {
                        vector ("ccsn_pnlh") {
                            index_1("0.897");
                            index_2("0.947");
                            index_3("0.001");
                            index_4("0.4534, 0.4892");
                            values("1.692, 1.537");
                        }
                    }
                    propagated_noise_low () {
                        vector ("ccsn_pnlh") {
                            index_1("1.08");
                            index_2("10.69");
                            index_3("0.001");
                            index_4("5.182, 5.316");
                            values("0.0205, 0.0329");
                        }
                    }
                    stage_type : "both";
                }
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.1, 0.5", \
                        "0.2, 0.6");
                }
                noise_immunity_high ("noise_3_2") {
                    index_1("0.02, 0.32, 5.12");
                    index_2("0.0005, 0.2");
                    values("1.8, 1.8", \
                        "1.25, 1.3", \
                        "0.9, 0.95");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
