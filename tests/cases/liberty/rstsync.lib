/* reset synchroniser of two ffs: RST_B rises only on a clock edge and falls only on the clear; 3 x 3 tables */
library (yarrow_case_rstsync) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("1, 2, 3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.4, 1.6");
    index_2 ("0.05, 0.4, 1.6");
  }
  cell (rstsync_hv) {
    area : 199.987;
    ff (IQ1, IQ1N) {
      clocked_on : "CLK";
      next_state : "1";
      clear : "!RESET_B";
    }
    ff (IQ2, IQ2N) {
      clocked_on : "CLK";
      next_state : "IQ1";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00926;
      clock : true;
      min_pulse_width_high : 0.2675;
      min_pulse_width_low : 0.1925;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.01658;
      min_pulse_width_low : 0.2175;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.265, -0.3525, -0.495", \
            "-0.2625, -0.3575, -0.505", \
            "-0.0325, -0.1575, -0.33" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.355, 0.445, 0.5875", \
            "0.4425, 0.5275, 0.6725", \
            "0.77, 0.855, 1.005" \
          );
        }
      }
    }
    pin (RST_B) {
      direction : output;
      function : "IQ2";
      max_capacitance : 0.37;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "0.4601, 0.4981, 0.6033", \
            "0.4732, 0.5113, 0.6165", \
            "0.5254, 0.5635, 0.6687" \
          );
        }
        rise_transition (delay_3x3) {
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "0.0588, 0.1124, 0.2523", \
            "0.0591, 0.1126, 0.2525", \
            "0.0589, 0.1125, 0.2524" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "0.1872, 0.2416, 0.3947", \
            "0.2106, 0.2651, 0.4183", \
            "0.3202, 0.3749, 0.5283" \
          );
        }
        fall_transition (delay_3x3) {
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "0.0636, 0.1199, 0.2654", \
            "0.0635, 0.1197, 0.2652", \
            "0.0687, 0.1246, 0.2691" \
          );
        }
      }
    }
  }
}
