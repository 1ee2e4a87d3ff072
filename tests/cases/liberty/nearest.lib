/* Six cells, for the five nearest names of an unknown one. */
library ("nearest") {
    cell ("near__dfxtp_1") {
        area : 1.0;
    }
    cell ("near__dfrtp_1") {
        area : 1.0;
    }
    cell ("near__inv_1") {
        area : 1.0;
    }
    cell ("near__dfxtp_4") {
        area : 1.0;
    }
    cell ("near__dfrtp_2") {
        area : 1.0;
    }
    cell ("near__dfxtp_2") {
        area : 1.0;
    }
}
