/* A bus and a bundle beside a plain pin, for cusp read --dump. */
library ("bus") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    type ("bus2") {
        base_type : array;
        data_type : bit;
        bit_width : 2;
        bit_from : 1;
        bit_to : 0;
        downto : true;
    }
    cell ("bus__reg_2") {
        area : 12.5;
        bus ("D") {
            bus_type : bus2;
            capacitance : 0.002;
            direction : "input";
            pin ("D[1]") {
                capacitance : 0.0021;
            }
            pin ("D[0]") {
                capacitance : 0.0019;
            }
        }
        bundle ("Q") {
            members(Q0, Q1);
            direction : "output";
            pin ("Q0") {
                max_capacitance : 0.1;
                timing () {
                    cell_rise ("scalar") {
                        values("0.2");
                    }
                    related_pin : "CLK";
                    timing_type : "rising_edge";
                    when : "D[0] & !D[1]";
                }
                timing () {
                    cell_rise ("scalar") {
                        values("0.25");
                    }
                    related_pin : "CLK";
                    timing_type : "rising_edge";
                    when : "D[1] & !D[0]";
                }
            }
            pin ("Q1") {
                function : "D[1]";
            }
        }
        pin ("CLK") {
            capacitance : 0.0017;
            clock : "true";
            direction : "input";
        }
    }
}
