/* Header for the reader's tests: units, thresholds, two operating
   conditions and two table templates, and no cell. */

library (casework_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (casework_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  operating_conditions (casework_cold) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : casework_typ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.5");
  }
}
