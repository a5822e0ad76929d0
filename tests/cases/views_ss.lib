/* Test input for tests/test_views.py: tapline cells in the form that scripts/characterise.py writes */
library (tapline_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.4");
    index_2 ("0.001, 0.004, 0.025");
  }
  power_lut_template (energy_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.4");
    index_2 ("0.001, 0.004, 0.025");
  }
  cell (tapline_inv_1) {
    area : 5.4432;
    cell_leakage_power : 600;
    leakage_power () {
      value : 400;
      when : "!A";
    }
    leakage_power () {
      value : 800;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.03, 0.045, 0.135", \
            "0.0465, 0.062235, 0.15", \
            "0.12, 0.135, 0.225" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.015, 0.03, 0.12", \
            "0.018, 0.033, 0.123", \
            "0.045, 0.06, 0.135" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.027, 0.0375, 0.105", \
            "0.039, 0.050265, 0.12", \
            "0.105, 0.12, 0.18" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.012, 0.024, 0.09", \
            "0.015, 0.027, 0.093", \
            "0.0375, 0.0525, 0.105" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.006, 0.006, 0.006", \
            "0.006, 0.00615, 0.006", \
            "0.006, 0.006, 0.006" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.0075, 0.0075, 0.0075", \
            "0.0075, 0.0078, 0.0075", \
            "0.0075, 0.0075, 0.0075" \
          );
        }
      }
    }
  }
  cell (tapline_tap_1) {
    area : 12.7008;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
