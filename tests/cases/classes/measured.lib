library ("salix_pincap_tt_025C_1v80") {
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1.0, "pf") ;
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
            direction : input ;
            capacitance : 0.002 ;
            rise_capacitance : 0.003 ;
            fall_capacitance : 0.0015 ;
        }
        pin ("A1") {
            direction : input ;
            capacitance : 0.0005 ;
            rise_capacitance : 0.0005 ;
            fall_capacitance : 0.0005 ;
        }
        pin ("S") {
            direction : input ;
            capacitance : 0.003 ;
            rise_capacitance : 0.004 ;
            fall_capacitance : 0.002 ;
        }
        pin ("Y") {
            direction : output ;
            function : "(A)" ;
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") {
            direction : input ;
            capacitance : 0.001 ;
            rise_capacitance : 0.0012 ;
            fall_capacitance : 0.0008 ;
        }
        pin ("TE_B") {
            direction : input ;
            capacitance : 0.006 ;
            rise_capacitance : 0.007 ;
            fall_capacitance : 0.005 ;
        }
        pin ("Z") {
            direction : output ;
            function : "(A)" ;
            three_state : "(TE_B)" ;
            capacitance : 0.005 ;
            rise_capacitance : 0.0045 ;
            fall_capacitance : 0.0055 ;
        }
    }
    cell ("sky130_fd_sc_hd__fa_2") {
        pin ("A") {
            direction : input ;
            capacitance : 0.008 ;
            rise_capacitance : 0.008 ;
            fall_capacitance : 0.004 ;
        }
        pin ("B") {
            direction : input ;
            capacitance : 0.0025 ;
            rise_capacitance : 0.0025 ;
            fall_capacitance : 0.005 ;
        }
        pin ("CIN") {
            direction : input ;
            capacitance : 0.003 ;
            rise_capacitance : 0.003 ;
            fall_capacitance : 0.003 ;
        }
        pin ("COUT") {
            direction : output ;
            function : "(A)" ;
        }
        pin ("SUM") {
            direction : output ;
            function : "(A)" ;
        }
    }
}
