library (charlib_ebufn_4) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s-%d";

  /* Units */
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1Ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit : "1pF";

  /* Slew characteristics */
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_lower_threshold_pct_fall : 20;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;

  /* Operating Conditions */
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;

  /* Table Templates */

  /* SKY130_FD_SC_HD__EBUFN_4 */
  cell (SKY130_FD_SC_HD__EBUFN_4) {
    area : 0;
    pin (TE_B) {
      direction : input;
      capacitance : 0.002000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (A) {
      direction : input;
      capacitance : 0.006000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
  }
}
