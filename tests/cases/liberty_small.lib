/* Small library for the Liberty reader tests: one inverter with 2 by 3 tables */
library (ervolt_case_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.6);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.6;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P6V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.6;
  }
  default_operating_conditions : PVT_0P6V_25C;
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 2, 4");
  }
  cell (INVcase) {
    area : 0.05
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
        cell_fall (delay_template_2x3) {
          values ("1.5, 2.5, 3.5", "4.5, 5.5, 6.5");
        }
        rise_transition (delay_template_2x3) {
          index_2 ("2, 4, 8");
          values ("7, 8, 9", "10, 11, 12");
        }
        fall_transition (delay_template_2x3) {
          values ("7.5, 8.5, 9.5", "10.5, 11.5, 12.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
}
