library ("salix_case_warning") {
    delay_model : "table_lookup" ;
    time_unit : "1xs" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, "pf") ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    nom_process : 1 ;
    nom_temperature : 25 ;
    nom_voltage : 1.8 ;
    operating_conditions ("tt_025C_1v80") {
        process : 1 ;
        temperature : 25 ;
        voltage : 1.8 ;
    }
    default_operating_conditions : "tt_025C_1v80" ;
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.1, 1") ;
        index_2 ("0.001, 0.01, 0.1") ;
    }
    cell (salix_case_inv) {
        area : 3.75 ;
        pin (A) {
            direction : input ;
            capacitance : 0.0021 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            max_capacitance : 0.1 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 1") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.031, 0.074, 0.412", \
                        "0.052, 0.098, 0.437", \
                        "0.221, 0.305, 0.689") ;
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 1") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.022, 0.049, 0.301", \
                        "0.047, 0.081, 0.336", \
                        "0.193, 0.262, 0.571") ;
                }
                rise_transition (delay_3x3) {
                    index_1 ("0.01, 0.1, 1") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.018, 0.083, 0.715", \
                        "0.041, 0.096, 0.722", \
                        "0.274, 0.318, 0.809") ;
                }
                fall_transition (delay_3x3) {
                    index_1 ("0.01, 0.1, 1") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.014, 0.057, 0.498", \
                        "0.039, 0.071, 0.505", \
                        "0.236, 0.259, 0.577") ;
                }
            }
        }
    }
}
