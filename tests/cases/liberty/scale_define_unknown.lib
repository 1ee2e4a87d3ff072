/* A string the library defines that reads as a number of unknown dimension. */
library ("define_unknown") {
    define(settle_hint, library, string);
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    settle_hint : "0.5";
    cell ("define__buf_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
    }
}
