library ("cusp_tt_025C_1v80") {
    comment : "cusp char: netlist plain, the kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice. Constraints: setup, hold, recovery and min_pulse_width of CLK pass on a correct capture whose clock-to-Q (CLK at 50% to Q at 50%) is within 10% of its relaxed value, with Q past 50% from then on and within 10% of its rail at the end; where the side state makes the value captured at the judged clock edge the one stored before it (edfxtp_1 DE with D opposite the stored value), setup and hold pass when Q keeps that value (on its side of 50% from the clock edge on, within 10% of its rail at the end); removal passes when the clock edge leaves Q cleared (below 50% throughout, within 10% of VGND at the end), and min_pulse_width of RESET_B when the low pulse clears Q (below 50% from the pulse's end on, within 10% of VGND at the end).";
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
}
