library ("garbled") {
    time_unit : "1ns";
    cell ("garbled__buf_1") {
        area : 3.75;
    }
    cell ("garbled__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
