/* own header and two ideal cells whose input capacitance is garbled, one spelling each */
library ("garbled_figures_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    cell ("capcell") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017S2778;
            rise_capacitance : 0.0100000;
            fall_capacitance : 0.0100000;
            rise_capacitance_range (0.0100000, 0.0100000);
            fall_capacitance_range (0.0100000, 0.0100000);
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("millercell") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0040000;
            fall_capacitance : 0.0040000;
            rise_capacitance_range (0.0030000, 0.0040000);
            fall_capacitance_range (0.0030000, 0.0040000);
            capacitance : 1.75e-3e2;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
