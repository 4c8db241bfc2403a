/* Audit case: columns that fall as input slew grows */
library (ervolt_audit_slew) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4");
  }
  cell (SLEWx1) {
    area : 0.1;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("5, 6, 8", "4.5, 7, 9", "6, 8, 10");
        }
        cell_fall (delay_template_3x3) {
          values ("5, 6, 8", "6, 7, 9", "7, 8, 8.5");
        }
        rise_transition (delay_template_3x3) {
          values ("7, 8, 9", "8, 9, 10", "8.4, 8.5, 11");
        }
        fall_transition (delay_template_3x3) {
          values ("7, 8, 9", "8, 9, 10", "9, 10, 11");
        }
      }
    }
  }
  cell (SLEWx2) {
    area : 0.1;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) {
          values ("5, 6, 8", "4.5, 7, 9", "6, 8, 10");
        }
      }
    }
  }
  cell (SLEWx3) {
    area : 0.1;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) {
          values ("5, 6, 8", "4.5, 7, 9", "6, 8, 10");
        }
      }
    }
  }
}
