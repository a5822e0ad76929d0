/* Test input for tests/test_views.py: one cell in the form of the kit's Liberty */
library (views_kit_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 525;
    leakage_power () {
      value : 450;
      when : "!A&Y";
    }
    leakage_power () {
      value : 600;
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
            "0.028, 0.098, 0.7", \
            "0.03668, 0.112, 0.728", \
            "0.084, 0.154, 0.84" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.014, 0.126, 1.4", \
            "0.01932, 0.14, 1.4", \
            "0.07, 0.168, 1.54" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0252, 0.084, 0.56", \
            "0.03052, 0.098, 0.588", \
            "0.07, 0.14, 0.7" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0126, 0.098, 1.12", \
            "0.01568, 0.112, 1.12", \
            "0.056, 0.14, 1.26" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0042, 0.0042, 0.0042", \
            "0.0042, 0.0042, 0.0042", \
            "0.0042, 0.0042, 0.0042" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0028, 0.0028, 0.0028", \
            "0.0028, 0.0028, 0.0028", \
            "0.0028, 0.0028, 0.0028" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0027;
    }
  }
}
