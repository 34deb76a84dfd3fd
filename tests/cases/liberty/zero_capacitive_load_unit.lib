library ("salix_zero_load_unit_tt_025C_1v80") {
    /* units and thresholds
       as the kit writes them */
    define(drive_note,cell,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(0, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_derate_from_library : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    nom_process : 1.0000000000;
    default_wire_load_mode : top
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("salix_zero_load_unit__inv_1") {
        area : 3.7536000000;
        drive_note : "one finger";
        pin ("A") {
            direction : "input";
            capacitance : 0.0023860000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0291000000, 0.0610000000, 0.3980000000", \
                        "0.0512000000, 0.0925000000, 0.4330000000", \
                        "0.2440000000, 0.3360000000, 0.7010000000");
                }
            }
        }
    }
}
