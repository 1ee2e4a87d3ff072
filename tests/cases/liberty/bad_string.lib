library ("garbled") {
    time_unit : "1ns";
    cell ("garbled__buf_1") {
        area : 3.75;
        cell_footprint : "garbled__buf;
        pin ("A") {
            direction : "input";
        }
    }
}
