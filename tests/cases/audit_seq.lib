/* Audit case: a flip-flop and a latch whose arcs the sense check cannot read */
library (ervolt_audit_seq) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40");
    index_2 ("10, 40");
  }
  lu_table_template (mpw_template_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("10, 40");
  }
  cell (FLOPx1) {
    area : 0.3;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_2) {
          values ("20, 30");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          values ("5, 6", "7, 8");
        }
        fall_constraint (constraint_template_2x2) {
          values ("5, 6", "7, 8");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          values ("5, 4", "3, 2");
        }
        fall_constraint (constraint_template_2x2) {
          values ("5, 6", "7, 8");
        }
      }
    }
    bundle (QN) {
      members (QN0);
      direction : output;
      function : "IQN";
      pin (QN0) {
        timing () {
          related_pin : "CLK";
          timing_sense : non_unate;
          timing_type : rising_edge;
          cell_rise (delay_template_2x2) {
            values ("20, 25", "22, 27");
          }
          rise_transition (delay_template_2x2) {
            values ("8, 15", "9, 16");
          }
        }
      }
    }
    bundle (QB) {
      members (QB0);
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
      }
      pin (QB0) {
      }
    }
  }
  cell (LATCHx1) {
    area : 0.2;
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK, D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          values ("20, 25", "22, 27");
        }
      }
    }
  }
}
