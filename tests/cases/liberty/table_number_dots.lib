library ("salix_reader_tt_025C_1v80") {
    define(drive_note,cell,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    wire_load ("Small") {
        capacitance : 1.5e-05;
        resistance : 0.08;
        slope : 8.5;
        fanout_length( 1, 24.5);
        fanout_length( 2, 33.25);
        fanout_length( 4, 64.0974);
    }
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_3") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    cell ("salix_reader__inv_1") {
        area : 3.75;
        drive_note : "one finger";
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
            internal_power () {
                rise_power ("power_3") {
                    index_1("0.01, 0.1, 1.5");
                    values("0.0021, 0.0022, 0.0031");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("del_3_3") {
                    values("0.031, 0.062, 0.41", \
                        "0.052, 0.093, 0.44", \
                        "0.25, 0.34, 0.71");
                }
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.021, 0.043, 0.27", \
                        "0.048, 1.2.3, 0.30", \
                        "0.19, 0.26, 0.52");
                }
            }
        }
    }
}
