/* written capacitances with known errors against a direct value of 10 fF (P1, P2) or 0.5 fF (P3, P4) */
library ("known_errors") {
    capacitive_load_unit (1, "pf") ;
    cell ("known") {
        pin ("P1") {
            direction : input ;
            capacitance : 0.01049 ;
            rise_capacitance : 0.01049 ;
            fall_capacitance : 0.01049 ;
            rise_capacitance_range (0.01049, 0.01049) ;
            fall_capacitance_range (0.01049, 0.01049) ;
        }
        pin ("P2") {
            direction : input ;
            capacitance : 0.01051 ;
            rise_capacitance : 0.01051 ;
            fall_capacitance : 0.01051 ;
            rise_capacitance_range (0.01051, 0.01051) ;
            fall_capacitance_range (0.01051, 0.01051) ;
        }
        pin ("P3") {
            direction : input ;
            capacitance : 0.000549 ;
            rise_capacitance : 0.000549 ;
            fall_capacitance : 0.000549 ;
            rise_capacitance_range (0.000549, 0.000549) ;
            fall_capacitance_range (0.000549, 0.000549) ;
        }
        pin ("P4") {
            direction : input ;
            capacitance : 0.000451 ;
            rise_capacitance : 0.000451 ;
            fall_capacitance : 0.000451 ;
            rise_capacitance_range (0.000451, 0.000451) ;
            fall_capacitance_range (0.000451, 0.000451) ;
        }
    }
    cell ("garbled") {
        pin ("P5") {
            direction : input ;
            capacitance : 0.0005 ;
            rise_capacitance : 0.0005 ;
            fall_capacitance : 0.0005 ;
            rise_capacitance_range (0.0005, 0.0005, 0.0005) ;
            fall_capacitance_range (0.0005, 0.0005) ;
        }
    }
}
