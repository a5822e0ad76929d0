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
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 510.5;
    leakage_power () {
      value : 444.6;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 446.7;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 443.2;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 445.3;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 569.7;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 474;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 548.1;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 593.7;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 556.2;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 478.5;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 566.7;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 559.5;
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
            "0.17, 0.23, 0.9", \
            "0.185, 0.246, 0.92", \
            "0.25, 0.31, 1" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.015, 0.1, 1.1", \
            "0.015, 0.1, 1.1", \
            "0.015, 0.1, 1.1" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.17, 0.225, 0.8", \
            "0.182, 0.233, 0.81", \
            "0.24, 0.3, 0.9" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.014, 0.08, 0.8", \
            "0.014, 0.08, 0.8", \
            "0.014, 0.08, 0.8" \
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
            "0.3, 0.35, 0.9", \
            "0.3, 0.35, 0.9", \
            "0.3, 0.35, 0.9" \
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
            "0.0926, 0.156, 0.85" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          values ( \
            "0.131, 0.191, 0.85" \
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
            "-0.059, -0.07, -0.19", \
            "-0.059, -0.07, -0.19", \
            "-0.059, -0.07, -0.19" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.0186, 0.06, 0.5");
          values ( \
            "-0.034, -0.039, -0.19", \
            "-0.034, -0.039, -0.19", \
            "-0.034, -0.039, -0.19" \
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
            "0.11, 0.12, 0.3", \
            "0.11, 0.12, 0.3", \
            "0.11, 0.12, 0.3" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.06, 0.5");
          index_2 ("0.0186, 0.06, 0.5");
          values ( \
            "0.11, 0.117, 0.35", \
            "0.11, 0.117, 0.35", \
            "0.11, 0.117, 0.35" \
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
