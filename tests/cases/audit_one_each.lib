/* Audit case: one falling load row, one wrong sense and one arc related to an output */
library (ervolt_audit_one_each) {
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
  cell (ONEx1) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          values ("1, 2, 3", "4, 3.5, 6");
        }
        cell_fall (delay_template_2x3) {
          values ("1.5, 2.5, 3.5", "4.5, 5.5, 6.5");
        }
        rise_transition (delay_template_2x3) {
          values ("7, 8, 9", "10, 11, 12");
        }
        fall_transition (delay_template_2x3) {
          values ("7.5, 8.5, 9.5", "10.5, 11.5, 12.5");
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          values ("2, 3, 4", "5, 6, 7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          values ("2, 3, 4", "5, 6, 7");
        }
      }
      timing () {
        related_pin : "Y";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          values ("2, 3, 4", "5, 6, 7");
        }
      }
    }
  }
}
