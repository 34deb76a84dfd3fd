library ("salix_three_tt_025C_1v80") {
    define(drive_note,cell,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    nom_process : 1.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    power_lut_template ("power_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("load_first_3_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("unused_2") {
        variable_1 : "input_net_transition";
        index_1("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0166666670", \
            "0.0000000000, 2.5000000000");
    }
    cell ("salix_three__inv_1") {
        area : 3.7536000000;
        drive_note : "one finger";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023860000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0071000000, 0.0080000000", \
                        "0.0090000000, 0.0110000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0291000000, 0.3980000000", \
                        "0.2440000000, 0.7010000000");
                }
            }
        }
    }
    cell ("salix_three__buf_1") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0017000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("load_first_3_2") {
                    index_1("0.0010000000, 0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 1.0000000000");
                    values("0.0500000000, 0.2000000000", \
                        "0.0700000000, 0.2600000000", \
                        "0.3100000000, 0.5300000000");
                }
            }
        }
    }
    cell ("salix_three__nand2_1") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023900000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023900000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0200000000, 0.3000000000", \
                        "0.2000000000, 0.6000000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0210000000, 0.3100000000", \
                        "0.2100000000, 0.6100000000");
                }
            }
        }
    }
}
