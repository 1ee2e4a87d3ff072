library ("unknown_dimension") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("unknown__buf_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            wire_budget_hint : 0.5;
        }
    }
}
