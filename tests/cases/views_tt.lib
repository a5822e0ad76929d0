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
  cell (tapline_sdff_1) {
    area : 70.7616;
    cell_leakage_power : 676.163;
    leakage_power () {
      value : 657.6;
      when : "!CK&!D&!Q";
    }
    leakage_power () {
      value : 657.7;
      when : "CK&!D&!Q";
    }
    leakage_power () {
      value : 770.3;
      when : "CK&D&!Q";
    }
    leakage_power () {
      value : 785.4;
      when : "!CK&D&!Q";
    }
    leakage_power () {
      value : 619.9;
      when : "CK&D&Q";
    }
    leakage_power () {
      value : 656.8;
      when : "CK&!D&Q";
    }
    leakage_power () {
      value : 641.6;
      when : "!CK&!D&Q";
    }
    leakage_power () {
      value : 620;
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
            "0.082, 0.099, 0.25" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.133, 0.134, 0.27" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0109, 0.0106, 0.0111" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0166, 0.0164, 0.017" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0108, 0.0105, 0.011" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0165, 0.0163, 0.0169" \
          );
        }
      }
      internal_power () {
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0109, 0.0106, 0.0111" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0166, 0.0164, 0.017" \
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
            "-0.03, -0.021, 0.029", \
            "-0.047, -0.038, 0.0135", \
            "-0.128, -0.116, -0.061" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "-0.009, 0.006, 0.153", \
            "-0.025, -0.01, 0.137", \
            "-0.115, -0.101, 0.047" \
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
            "0.064, 0.047, -0.02", \
            "0.081, 0.064, -0.005", \
            "0.174, 0.155, 0.072" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "0.075, 0.055, -0.11", \
            "0.092, 0.071, -0.096", \
            "0.204, 0.185, 0.012" \
          );
        }
      }
      internal_power () {
        when : "CK";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0001, -0.0002, 0.0003" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0057, 0.0056, 0.006" \
          );
        }
      }
      internal_power () {
        when : "!CK";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.012, 0.0118, 0.013" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0165, 0.0164, 0.017" \
          );
        }
      }
      internal_power () {
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0001, -0.0002, 0.0003" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0057, 0.0056, 0.006" \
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
            "0.16, 0.166, 0.4", \
            "0.176, 0.183, 0.417", \
            "0.27, 0.277, 0.51" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.02, 0.026, 0.348", \
            "0.02, 0.026, 0.348", \
            "0.02, 0.026, 0.348" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.18, 0.187, 0.327", \
            "0.197, 0.204, 0.345", \
            "0.29, 0.297, 0.437" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.021, 0.026, 0.179", \
            "0.021, 0.026, 0.179", \
            "0.021, 0.026, 0.179" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.032, 0.032, 0.032", \
            "0.032, 0.0318, 0.032", \
            "0.032, 0.032, 0.032" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.0345, 0.0345, 0.0345", \
            "0.0345, 0.0344, 0.0345", \
            "0.0345, 0.0345, 0.0345" \
          );
        }
      }
    }
  }
  cell (tapline_sdff_swapped_1) {
    area : 70.7616;
    cell_leakage_power : 676.163;
    leakage_power () {
      value : 657.6;
      when : "!CK&!D&!Q";
    }
    leakage_power () {
      value : 657.7;
      when : "CK&!D&!Q";
    }
    leakage_power () {
      value : 770.3;
      when : "CK&D&!Q";
    }
    leakage_power () {
      value : 785.4;
      when : "!CK&D&!Q";
    }
    leakage_power () {
      value : 619.9;
      when : "CK&D&Q";
    }
    leakage_power () {
      value : 656.8;
      when : "CK&!D&Q";
    }
    leakage_power () {
      value : 641.6;
      when : "!CK&!D&Q";
    }
    leakage_power () {
      value : 620;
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
            "0.082, 0.099, 0.25" \
          );
        }
        fall_constraint (width_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.133, 0.134, 0.27" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0109, 0.0106, 0.0111" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0166, 0.0164, 0.017" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0108, 0.0105, 0.011" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0165, 0.0163, 0.0169" \
          );
        }
      }
      internal_power () {
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0109, 0.0106, 0.0111" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0166, 0.0164, 0.017" \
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
            "-0.03, -0.021, 0.029", \
            "-0.047, -0.038, 0.0135", \
            "-0.128, -0.116, -0.061" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "-0.009, 0.006, 0.153", \
            "-0.025, -0.01, 0.137", \
            "-0.115, -0.101, 0.047" \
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
            "0.075, 0.055, -0.11", \
            "0.092, 0.071, -0.096", \
            "0.204, 0.185, 0.012" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.02, 0.06, 0.4");
          values ( \
            "0.064, 0.047, -0.02", \
            "0.081, 0.064, -0.005", \
            "0.174, 0.155, 0.072" \
          );
        }
      }
      internal_power () {
        when : "CK";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0001, -0.0002, 0.0003" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0057, 0.0056, 0.006" \
          );
        }
      }
      internal_power () {
        when : "!CK";
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.012, 0.0118, 0.013" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0165, 0.0164, 0.017" \
          );
        }
      }
      internal_power () {
        rise_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0001, -0.0002, 0.0003" \
          );
        }
        fall_power (pin_energy_template_3) {
          index_1 ("0.02, 0.06, 0.4");
          values ( \
            "0.0057, 0.0056, 0.006" \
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
            "0.16, 0.166, 0.4", \
            "0.176, 0.183, 0.417", \
            "0.27, 0.277, 0.51" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.02, 0.026, 0.348", \
            "0.02, 0.026, 0.348", \
            "0.02, 0.026, 0.348" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.18, 0.187, 0.327", \
            "0.197, 0.204, 0.345", \
            "0.29, 0.297, 0.437" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.021, 0.026, 0.179", \
            "0.021, 0.026, 0.179", \
            "0.021, 0.026, 0.179" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.032, 0.032, 0.032", \
            "0.032, 0.0318, 0.032", \
            "0.032, 0.032, 0.032" \
          );
        }
        fall_power (energy_template_3x3) {
          index_1 ("0.02, 0.06, 0.4");
          index_2 ("0.001, 0.004, 0.15");
          values ( \
            "0.0345, 0.0345, 0.0345", \
            "0.0345, 0.0344, 0.0345", \
            "0.0345, 0.0345, 0.0345" \
          );
        }
      }
    }
  }
  cell (tapline_rx_1) {
    area : 145.152;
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
    pg_pin (VSSD) {
      pg_type : primary_ground;
      voltage_name : VSSD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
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
}
