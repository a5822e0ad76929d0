/* Test input for tests/test_views.py: tapline cells in the form that scripts/characterise.py writes */
library (tapline_tt_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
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
    cell_leakage_power : 150;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    leakage_power () {
      value : 200;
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
      capacitance : 0.002;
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
            "0.02, 0.03, 0.09", \
            "0.031, 0.04149, 0.1", \
            "0.08, 0.09, 0.15" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.01, 0.02, 0.08", \
            "0.012, 0.022, 0.082", \
            "0.03, 0.04, 0.09" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.018, 0.025, 0.07", \
            "0.026, 0.03351, 0.08", \
            "0.07, 0.08, 0.12" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.008, 0.016, 0.06", \
            "0.01, 0.018, 0.062", \
            "0.025, 0.035, 0.07" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.004, 0.004, 0.004", \
            "0.004, 0.0041, 0.004", \
            "0.004, 0.004, 0.004" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ( \
            "0.005, 0.005, 0.005", \
            "0.005, 0.0052, 0.005", \
            "0.005, 0.005, 0.005" \
          );
        }
      }
    }
  }
  cell (tapline_nand2_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ("0.03, 0.04, 0.1", "0.04, 0.05, 0.11", "0.09, 0.1, 0.16");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ("0.03, 0.04, 0.1", "0.04, 0.045, 0.11", "0.09, 0.1, 0.16");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ("0.03, 0.04, 0.1", "0.04, 0.0551, 0.11", "0.09, 0.1, 0.16");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ("0.03, 0.04, 0.1", "0.04, 0.0404, 0.11", "0.09, 0.1, 0.16");
        }
      }
    }
  }
  cell (tapline_nofunc_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ("0.03, 0.04, 0.1", "0.04, 0.05, 0.11", "0.09, 0.1, 0.16");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ("0.03, 0.04, 0.1", "0.04, 0.05, 0.11", "0.09, 0.1, 0.16");
        }
      }
    }
  }
  cell (tapline_notable_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.025");
          values ("0.03, 0.04, 0.1", "0.04, 0.05, 0.11", "0.09, 0.1, 0.16");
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
