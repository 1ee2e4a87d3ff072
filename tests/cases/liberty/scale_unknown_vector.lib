/* A CCS vector in output_current_rise, a group whose values' dimension cusp scale does not
   know; it stands in the second cell, after values it converts. */
library ("unknown_vector") {
    time_unit : "1ns";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("ccs_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    cell ("unknown__buf_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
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
    cell ("unknown__buf_2") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0018;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                output_current_rise () {
                    vector ("ccs_3") {
                        index_1("0.01");
                        index_2("0.0005");
                        index_3("0.01, 0.02, 0.03");
                        values("0.1, 0.3, 0.1");
                    }
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
        }
    }
}
