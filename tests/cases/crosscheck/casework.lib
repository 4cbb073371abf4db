/* A flip-flop with reset and a latch, with the dump in casework.json. */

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
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.25;
  operating_conditions (casework_typ) {
    process : 1;
    temperature : 27;
    voltage : 1.25;
  }
  default_operating_conditions : casework_typ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.4");
    index_2 ("0.002, 0.05");
  }
  lu_table_template (pulse_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.4");
  }
  cell (casework_dfrbp) {
    area : 41.25;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.21, 0.33", \
                  "0.27, 0.41");
        }
        cell_fall (delay_2x2) {
          values ("0.19, 0.30", \
                  "0.25, 0.38");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.16, 0.28", \
                  "0.22, 0.35");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.0031;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) {
          values ("0.12, 0.15");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0017;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0048;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
  cell (casework_dlhq) {
    area : 29.5;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.18, 0.29", \
                  "0.24, 0.36");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0022;
    }
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
}
