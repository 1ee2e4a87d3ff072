library ("default_b") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    default_max_transition : 0.75;
    default_input_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    cell ("default__or2_1") {
        area : 6.25;
        pin ("A") {
            capacitance : 0.0014;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0015;
            direction : "input";
            max_transition : 1.0;
        }
        pin ("X") {
            direction : "output";
            function : "A|B";
        }
    }
}
