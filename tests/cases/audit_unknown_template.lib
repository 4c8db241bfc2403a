/* Audit case: a delay table whose template the library does not define */
library (ervolt_audit_unknown_template) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2, 4");
  }
  cell (NOTEMPLATEx1) {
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
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
