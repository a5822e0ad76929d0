/* Test input for tests/test_views.py: one cell in the form of the kit's Liberty */
library (views_kit_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 105;
    leakage_power () {
      value : 90;
      when : "!A&Y";
    }
    leakage_power () {
      value : 120;
      when : "A&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.02, 0.07, 0.5", \
            "0.0262, 0.08, 0.52", \
            "0.06, 0.11, 0.6" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.01, 0.09, 1", \
            "0.0138, 0.1, 1", \
            "0.05, 0.12, 1.1" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.018, 0.06, 0.4", \
            "0.0218, 0.07, 0.42", \
            "0.05, 0.1, 0.5" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.009, 0.07, 0.8", \
            "0.0112, 0.08, 0.8", \
            "0.04, 0.1, 0.9" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.003, 0.003, 0.003", \
            "0.003, 0.003, 0.003", \
            "0.003, 0.003, 0.003" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002", \
            "0.002, 0.002, 0.002" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
  }
}
