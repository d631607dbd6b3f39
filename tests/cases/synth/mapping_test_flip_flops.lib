/* Hand-made test input for Yosys mapping, not a characterised model: the areas are the kit's and there is no timing. */
library (opvar_mapping_test_flip_flops) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";

  /* LATCHES */
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  cell (DLLx2_ASAP7_75t_R) {
    area : 0.23328;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "!CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  /* CLOCK GATES */
  cell (ICGx1_ASAP7_75t_R) {
    area : 0.26244;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L H - : - : H, \
               L - H : - : H, \
               H - - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
    }
  }

  /* FLIP-FLOPS */
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.30618;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  cell (SDFHx1_ASAP7_75t_R) {
    area : 0.3645;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(D & !SE) | (SI & SE)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (SE) {
      direction : input;
    }
    pin (SI) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
}
