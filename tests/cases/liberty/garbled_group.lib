/* The good header and one latch whose output pin lacks its closing brace,
   so that every brace after it closes one group early. */

library (casework_garbled) {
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
  operating_conditions (casework_garbled) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  operating_conditions (casework_cold) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : casework_garbled;
  cell (casework_latch) {
    area : 22;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      clock : true;
      direction : input;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
