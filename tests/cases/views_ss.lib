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
  cell (tapline_sdff_1) {
    area : 70.7616;
    cell_leakage_power : 3380.81;
    leakage_power () {
      value : 3288;
      when : "!CK&!D&!Q";
    }
    leakage_power () {
      value : 3288.5;
      when : "CK&!D&!Q";
    }
    leakage_power () {
      value : 3851.5;
      when : "CK&D&!Q";
    }
    leakage_power () {
      value : 3927;
      when : "!CK&D&!Q";
    }
    leakage_power () {
      value : 3099.5;
      when : "CK&D&Q";
    }
    leakage_power () {
      value : 3284;
      when : "CK&!D&Q";
    }
    leakage_power () {
      value : 3208;
      when : "!CK&!D&Q";
    }
    leakage_power () {
      value : 3100;
      when : "!CK&D&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      rise_capacitance : 0.0039;
      fall_capacitance : 0.0041;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.123, 0.1485, 0.375" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.1995, 0.201, 0.405" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00872, 0.00848, 0.00888" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.01328, 0.01312, 0.0136" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00864, 0.0084, 0.0088" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0132, 0.01304, 0.01352" \
          );
        }
      }
      internal_power () {
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00872, 0.00848, 0.00888" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.01328, 0.01312, 0.0136" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "-0.045, -0.0315, 0.0435", \
            "-0.0705, -0.057, 0.02025", \
            "-0.192, -0.174, -0.0915" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "-0.0135, 0.009, 0.2295", \
            "-0.0375, -0.015, 0.2055", \
            "-0.1725, -0.1515, 0.0705" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "0.096, 0.0705, -0.03", \
            "0.1215, 0.096, -0.0075", \
            "0.261, 0.2325, 0.108" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "0.1125, 0.0825, -0.165", \
            "0.138, 0.1065, -0.144", \
            "0.306, 0.2775, 0.018" \
          );
        }
      }
      internal_power () {
        when : "CK";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "8e-05, -0.00016, 0.00024" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00456, 0.00448, 0.0048" \
          );
        }
      }
      internal_power () {
        when : "!CK";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0096, 0.00944, 0.0104" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0132, 0.01312, 0.0136" \
          );
        }
      }
      internal_power () {
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "8e-05, -0.00016, 0.00024" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00456, 0.00448, 0.0048" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.24, 0.249, 0.6", \
            "0.264, 0.2745, 0.6255", \
            "0.405, 0.4155, 0.765" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.03, 0.039, 0.522", \
            "0.03, 0.039, 0.522", \
            "0.03, 0.039, 0.522" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.27, 0.2805, 0.4905", \
            "0.2955, 0.306, 0.5175", \
            "0.435, 0.4455, 0.6555" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.0315, 0.039, 0.2685", \
            "0.0315, 0.039, 0.2685", \
            "0.0315, 0.039, 0.2685" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.0256, 0.0256, 0.0256", \
            "0.0256, 0.02544, 0.0256", \
            "0.0256, 0.0256, 0.0256" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.0276, 0.0276, 0.0276", \
            "0.0276, 0.02752, 0.0276", \
            "0.0276, 0.0276, 0.0276" \
          );
        }
      }
    }
  }
  cell (tapline_sdff_swapped_1) {
    area : 70.7616;
    cell_leakage_power : 3380.81;
    leakage_power () {
      value : 3288;
      when : "!CK&!D&!Q";
    }
    leakage_power () {
      value : 3288.5;
      when : "CK&!D&!Q";
    }
    leakage_power () {
      value : 3851.5;
      when : "CK&D&!Q";
    }
    leakage_power () {
      value : 3927;
      when : "!CK&D&!Q";
    }
    leakage_power () {
      value : 3099.5;
      when : "CK&D&Q";
    }
    leakage_power () {
      value : 3284;
      when : "CK&!D&Q";
    }
    leakage_power () {
      value : 3208;
      when : "!CK&!D&Q";
    }
    leakage_power () {
      value : 3100;
      when : "!CK&D&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      rise_capacitance : 0.0039;
      fall_capacitance : 0.0041;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.123, 0.1485, 0.375" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.1995, 0.201, 0.405" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00872, 0.00848, 0.00888" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.01328, 0.01312, 0.0136" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00864, 0.0084, 0.0088" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0132, 0.01304, 0.01352" \
          );
        }
      }
      internal_power () {
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00872, 0.00848, 0.00888" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.01328, 0.01312, 0.0136" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "-0.045, -0.0315, 0.0435", \
            "-0.0705, -0.057, 0.02025", \
            "-0.192, -0.174, -0.0915" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "-0.0135, 0.009, 0.2295", \
            "-0.0375, -0.015, 0.2055", \
            "-0.1725, -0.1515, 0.0705" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "0.1125, 0.0825, -0.165", \
            "0.138, 0.1065, -0.144", \
            "0.306, 0.2775, 0.018" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "0.096, 0.0705, -0.03", \
            "0.1215, 0.096, -0.0075", \
            "0.261, 0.2325, 0.108" \
          );
        }
      }
      internal_power () {
        when : "CK";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "8e-05, -0.00016, 0.00024" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00456, 0.00448, 0.0048" \
          );
        }
      }
      internal_power () {
        when : "!CK";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0096, 0.00944, 0.0104" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0132, 0.01312, 0.0136" \
          );
        }
      }
      internal_power () {
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "8e-05, -0.00016, 0.00024" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.00456, 0.00448, 0.0048" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.24, 0.249, 0.6", \
            "0.264, 0.2745, 0.6255", \
            "0.405, 0.4155, 0.765" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.03, 0.039, 0.522", \
            "0.03, 0.039, 0.522", \
            "0.03, 0.039, 0.522" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.27, 0.2805, 0.4905", \
            "0.2955, 0.306, 0.5175", \
            "0.435, 0.4455, 0.6555" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.0315, 0.039, 0.2685", \
            "0.0315, 0.039, 0.2685", \
            "0.0315, 0.039, 0.2685" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.0256, 0.0256, 0.0256", \
            "0.0256, 0.02544, 0.0256", \
            "0.0256, 0.0256, 0.0256" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.0276, 0.0276, 0.0276", \
            "0.0276, 0.02752, 0.0276", \
            "0.0276, 0.0276, 0.0276" \
          );
        }
      }
    }
  }
  cell (tapline_rx_1) {
    area : 145.152;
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
    pg_pin (VSSD) {
      pg_type : primary_ground;
      voltage_name : VSSD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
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
}
