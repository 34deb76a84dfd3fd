library ("salix_case_ps") {
    delay_model : "table_lookup" ;
    time_unit : "1ps" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, "ff") ;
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
        index_1 ("10, 100, 1000") ;
        index_2 ("1, 10, 100") ;
    }
    cell (salix_case_inv) {
        area : 3.75 ;
        pin (A) {
            direction : input ;
            capacitance : 2.1 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            max_capacitance : 100 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_3x3) {
                    index_1 ("10, 100, 1000") ;
                    index_2 ("1, 10, 100") ;
                    values ("31, 74, 412", \
                        "52, 98, 437", \
                        "221, 305, 689") ;
                }
                cell_fall (delay_3x3) {
                    index_1 ("10, 100, 1000") ;
                    index_2 ("1, 10, 100") ;
                    values ("22, 49, 301", \
                        "47, 81, 336", \
                        "193, 262, 571") ;
                }
                rise_transition (delay_3x3) {
                    index_1 ("10, 100, 1000") ;
                    index_2 ("1, 10, 100") ;
                    values ("18, 83, 715", \
                        "41, 96, 722", \
                        "274, 318, 809") ;
                }
                fall_transition (delay_3x3) {
                    index_1 ("10, 100, 1000") ;
                    index_2 ("1, 10, 100") ;
                    values ("14, 57, 498", \
                        "39, 71, 505", \
                        "236, 259, 577") ;
                }
            }
        }
    }
}
