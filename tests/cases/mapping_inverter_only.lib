/* Small library for the mapping tests, written for this project */
library (mapping_inverter_only) {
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
}
