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
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 2399.35;
    leakage_power () {
      value : 2089.62;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2099.49;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2083.04;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2092.91;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2677.59;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2227.8;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2576.07;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2790.39;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2614.14;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2248.95;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2663.49;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2629.65;
      when : "CLK&D&RESET_B&!Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.255, 0.345, 1.35", \
            "0.2775, 0.369, 1.38", \
            "0.375, 0.465, 1.5" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0225, 0.15, 1.65", \
            "0.0225, 0.15, 1.65", \
            "0.0225, 0.15, 1.65" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.255, 0.3375, 1.2", \
            "0.273, 0.3495, 1.215", \
            "0.36, 0.45, 1.35" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.021, 0.12, 1.2", \
            "0.021, 0.12, 1.2", \
            "0.021, 0.12, 1.2" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.45, 0.525, 1.35", \
            "0.45, 0.525, 1.35", \
            "0.45, 0.525, 1.35" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.025, 0.025, 0.025", \
            "0.025, 0.025, 0.025", \
            "0.025, 0.025, 0.025" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0258, 0.0258, 0.0258", \
            "0.0258, 0.0258, 0.0258", \
            "0.0258, 0.0258, 0.0258" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00277;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.1389, 0.234, 1.275" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.1965, 0.2865, 1.275" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.0207, 0.0203, 0.022" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.011, 0.0107, 0.012" \
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.0211, 0.0206, 0.022" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.011, 0.0107, 0.012" \
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.0211, 0.0206, 0.022" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00142;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.0186, 0.06, 0.5");
          values ( \
            "-0.0885, -0.105, -0.285", \
            "-0.0885, -0.105, -0.285", \
            "-0.0885, -0.105, -0.285" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.0186, 0.06, 0.5");
          values ( \
            "-0.051, -0.0585, -0.285", \
            "-0.051, -0.0585, -0.285", \
            "-0.051, -0.0585, -0.285" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.0186, 0.06, 0.5");
          values ( \
            "0.165, 0.18, 0.45", \
            "0.165, 0.18, 0.45", \
            "0.165, 0.18, 0.45" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.0186, 0.06, 0.5");
          values ( \
            "0.165, 0.1755, 0.525", \
            "0.165, 0.1755, 0.525", \
            "0.165, 0.1755, 0.525" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.0015, 0.0014, 0.002" \
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.0011, 0.0012, 0.002" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.0015, 0.0014, 0.002" \
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.0011, 0.0012, 0.002" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00509;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
