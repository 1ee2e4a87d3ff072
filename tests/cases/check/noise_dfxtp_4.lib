/* Written for tests/test_check_playback.py from the check's own direct runs: the noise_immunity_low values
   are the heights (V) of cusp.check.playback's bisection at these grid points (dfxtp_4, CLK, extracted
   netlist, tt_025C_1v80). Widths 0.96..3.84 ns: from 3.84 ns to 5.76 ns the limit falls by 21 mV, so the
   clamp beyond the widest width holds within 25 mV. Header from constraint_dfxtp_4.lib (cusp char). */
library ("cusp_tt_025C_1v80") {
    comment : "cusp char: netlist extracted, lib/netlists/CELL.spice of each cell (cusp extract).";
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
    noise_lut_template ("cusp_noise_3x2_test") {
        variable_1 : input_noise_width;
        variable_2 : total_output_net_capacitance;
        index_1("0.96, 1.92, 3.84");
        index_2("0.0005, 0.0165315");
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
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                noise_immunity_low ("cusp_noise_3x2_test") {
                    index_1("0.96, 1.92, 3.84");
                    index_2("0.0005, 0.0165315");
                    values("1.040625, 1.040625", \
                        "0.9597656, 0.9597656", \
                        "0.9035156, 0.9035156");
                }
            }
        }
    }
}
