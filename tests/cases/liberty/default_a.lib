library ("default_a") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    cell ("default__and2_1") {
        area : 6.25;
        pin ("A") {
            capacitance : 0.0015;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A&B";
            max_transition : 1.2;
        }
        pin ("B") {
            capacitance : 0.0016;
            direction : "input";
        }
    }
}
