/* Audit case: Ervolt's own tables for the cells of audit_slew.lib */
library (ervolt_audit_own) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_template_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 15, 20, 40");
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
        when : "!B";
        cell_rise (delay_template_4x3) {
          values ("5, 6, 8", "5.5, 6.5, 8.5", "6, 7, 9", "7, 8, 10");
        }
        cell_fall (delay_template_4x3) {
          values ("5, 6, 8", "5.5, 6.5, 8.5", "6, 7, 9", "7, 8, 8");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_4x3) {
          values ("5, 6, 8", "9, 6.5, 8.5", "4.8, 7, 9", "7, 8, 10");
        }
        cell_fall (delay_template_4x3) {
          values ("5, 6, 8", "5.5, 6.5, 8.5", "6, 7, 9", "7, 8, 10");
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
        timing_type : combinational;
        cell_rise (delay_template_4x3) {
          index_2 ("1.5, 3, 6");
          values ("5, 6, 8", "5.5, 6.5, 8.5", "4, 7, 9", "7, 8, 10");
        }
      }
    }
  }
}
