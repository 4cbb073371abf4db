/* Cells for the reader's tests. The two flip-flops differ only in quoting, the
   scan flip-flop carries a test_cell, and the clock gate a statetable. */

library (casework_cells) {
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
  operating_conditions (casework_cells) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  operating_conditions (casework_cold) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : casework_cells;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (casework_dff_bare) {
    area : 20.5;
    pin (Q) {
      direction : output;
      function : IQ;
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", \
                  "0.2, 0.3, 0.4", \
                  "0.3, 0.4, 0.5");
        }
        rise_transition (delay_3x3) {
          values ("0.1, 0.2, 0.3", \
                  "0.2, 0.3, 0.4", \
                  "0.3, 0.4, 0.5");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0015;
    }
    ff (IQ,IQN) {
      clocked_on : CLK;
      next_state : D;
      clear_preset_var1 : L;
    }
  }
  cell (casework_dff_quoted) {
    area : 20.5;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", \
                  "0.2, 0.3, 0.4", \
                  "0.3, 0.4, 0.5");
        }
        rise_transition (delay_3x3) {
          values ("0.1, 0.2, 0.3", \
                  "0.2, 0.3, 0.4", \
                  "0.3, 0.4, 0.5");
        }
      }
    }
    pin (CLK) {
      clock : "true";
      direction : "input";
      capacitance : 0.002;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0015;
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear_preset_var1 : "L";
    }
  }
  cell (casework_sdff) {
    area : 30;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
    }
    test_cell () {
      pin (D) {
        direction : input;
      }
      pin (Q) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      }
      ff (IQ,IQN) {
        clocked_on : "CLK";
        next_state : "D";
      }
    }
  }
  cell (casework_icg) {
    area : 25;
    clock_gating_integrated_cell : "latch_posedge";
    dont_use : true;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L,\
               L H : - : H,\
               H - : - : N";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * int_GATE";
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
    }
  }
}
