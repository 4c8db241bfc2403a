/* Audit case: sense arcs with no effect, with a when of several terms, or that cannot be checked */
library (ervolt_audit_sense) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  cell (NOEFFECTx1) {
    area : 0.1;
    pin (A, B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
  }
  cell (SUMWHENx1) {
    area : 0.1;
    pin (A, B, C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A * !B) + (!A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "(B * C) + (!B * C)";
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!(!B + C)";
      }
    }
  }
  cell (BADFUNCTIONx1) {
    area : 0.1;
    pin (A, B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A + B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
      }
    }
  }
  cell (BADWHENx1) {
    area : 0.1;
    pin (A, B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "C";
      }
      timing () {
        related_pin : "A B";
        timing_sense : positive_unate;
      }
    }
  }
}
