/* Own library case for the findings tests: an XNOR with both senses of its default arc */
library (ervolt_case_findings) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_template_1x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10");
    index_2 ("1, 2");
  }
  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.1
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A * B) + (!A * !B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_fall (delay_template_1x2) {
          values ("14.5, 16.25");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_template_1x2) {
          values ("7.25, 9");
        }
      }
    }
  }
}
