/* clk_width as the ss corners write it: a string the library defines, holding seconds. */
library ("define") {
    define(clk_width, library, string);
    define(sim_opt, timing, string);
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    clk_width : "0.0000000400";
    cell ("define__buf_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
            max_transition : 1.5;
        }
    }
}
