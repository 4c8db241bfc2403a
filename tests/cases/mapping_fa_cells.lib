/* Small library with a full adder for the mapping tests, written for this project */
library (mapping_fa_cells) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1pW";
  nom_voltage : 0.7;
  nom_temperature : 25;
  nom_process : 1;
  cell (INVT) {
    area : 0.05;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("10");
        }
        cell_fall (scalar) {
          values ("10");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
    }
  }
  cell (NAND2T) {
    area : 0.10;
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
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("10");
        }
        cell_fall (scalar) {
          values ("10");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("10");
        }
        cell_fall (scalar) {
          values ("10");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
    }
  }
  cell (XNOR2T) {
    area : 0.10;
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
      function : "(A * B) + (!A * !B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("10");
        }
        cell_fall (scalar) {
          values ("10");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("10");
        }
        cell_fall (scalar) {
          values ("10");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
    }
  }
  cell (FAT) {
    area : 0.30;
    pin (A) {
      direction : input;
      capacitance : 0.8;
    }
    pin (B) {
      direction : input;
      capacitance : 0.8;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.8;
    }
    pin (CON) {
      direction : output;
      function : "(!A * !B) + (!A * !CI) + (!B * !CI)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("20");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("20");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("20");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
    }
    pin (SN) {
      direction : output;
      function : "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("20");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("20");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("20");
        }
        rise_transition (scalar) {
          values ("10");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
    }
  }
}
