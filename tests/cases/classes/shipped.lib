library ("shipped_tt_025C_1v80") {
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, "ff") ;
    input_threshold_pct_rise : 50.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_derate_from_library : 1.0 ;
    nom_process : 1.0 ;
    nom_temperature : 25.0 ;
    nom_voltage : 1.8 ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8 ;
        process : 1.0 ;
        temperature : 25.0 ;
    }
    default_operating_conditions : "tt_025C_1v80" ;
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") {
            direction : "input" ;
            capacitance : 1.0 ;
            rise_capacitance : 2.0 ;
            fall_capacitance : 2.0 ;
        }
        pin ("A1") {
            direction : "input" ;
            capacitance : 0.5 ;
            rise_capacitance : 0.5 ;
            fall_capacitance : 0.5 ;
        }
        pin ("S") {
            direction : "input" ;
            capacitance : 2.0 ;
            rise_capacitance : 2.0 ;
            fall_capacitance : 2.0 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(A)" ;
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") {
            direction : "input" ;
            capacitance : 2.0 ;
            rise_capacitance : 2.0 ;
            fall_capacitance : 2.0 ;
        }
        pin ("TE_B") {
            direction : "input" ;
            capacitance : 4.0 ;
            rise_capacitance : 4.0 ;
            fall_capacitance : 4.0 ;
        }
        pin ("Z") {
            direction : "output" ;
            function : "(A)" ;
            three_state : "(TE_B)" ;
            capacitance : 5.0 ;
            rise_capacitance : 5.0 ;
            fall_capacitance : 5.0 ;
        }
    }
    cell ("sky130_fd_sc_hd__fa_2") {
        pin ("A") {
            direction : "input" ;
            capacitance : 2.0 ;
            rise_capacitance : 4.0 ;
            fall_capacitance : 4.0 ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 2.0 ;
            rise_capacitance : 2.5 ;
            fall_capacitance : 2.5 ;
        }
        pin ("CIN") {
            direction : "input" ;
            capacitance : 3.0 ;
            rise_capacitance : 3.0 ;
            fall_capacitance : 3.0 ;
        }
        pin ("COUT") {
            direction : "output" ;
            function : "(A)" ;
        }
        pin ("SUM") {
            direction : "output" ;
            function : "(A)" ;
        }
    }
}
