/* A small Liberty header written for the corner tests: the attributes cusp.char.corner reads,
   with operating_conditions tt_025C_1v80 at 25 C and 1.8 V, and one cell after it.
   The tests copy it with TEMPERATURE and VOLTAGE replaced. */
library ("header_case_tt_025C_1v80") {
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
        voltage : VOLTAGE;
        process : 1.0000000000;
        temperature : TEMPERATURE;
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
    cell ("case_buf") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
    }
}
