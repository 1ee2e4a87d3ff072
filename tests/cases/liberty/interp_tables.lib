/* Tables for lookup tests. cell_rise: 3x3, corners 1.0, 2.0, 1.5, 3.9 (none planar).
   The cell "bad" holds tables that lookup must refuse. */
library ("interp") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1("0.1, 0.3, 0.9");
    }
    cell ("interp__dff_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3") {
                    values("1.0, 2.0, 5.0");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_3_3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.03, 0.07");
                    values("1.0, 1.4, 2.0", \
                        "1.2, 1.8, 2.6", \
                        "1.5, 2.3, 3.9");
                }
                rise_transition ("del_3_3") {
                    index_1("0.5");
                    index_2("0.01, 0.03");
                    values("1.0, 3.0");
                }
                fall_transition ("scalar") {
                    values("0.25");
                }
            }
        }
    }
    cell ("interp__bad") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.1, 0.4, 0.2");
                    index_2("0.01, 0.03, 0.07");
                    values("1.0, 1.4, 2.0", \
                        "1.2, 1.8, 2.6", \
                        "1.5, 2.3, 3.9");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.03, 0.07");
                    values("1.0, 1.4, 2.0", \
                        "1.2, 1.8, 2.6");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.03");
                    values("0.1, nan", \
                        "0.2, 0.3");
                }
            }
        }
    }
}
