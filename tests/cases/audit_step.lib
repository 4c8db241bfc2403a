/* Audit case: a row that falls by the last digit and a row that stays flat */
library (ervolt_audit_step) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2, 4");
  }
  cell (STEPx1) {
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
        cell_rise (delay_template_2x3) {
          values ("1.0000, 0.9999, 1.2", "1.0000, 1.0000, 1.2");
        }
      }
    }
  }
}
