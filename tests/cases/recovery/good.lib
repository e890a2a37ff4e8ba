library (case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (dfrbp_hv_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ("-0.25, -0.3, -0.4", "-0.2, -0.27, -0.35", "-0.1, -0.15, -0.2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ("0.5, 0.55, 0.6", "0.45, 0.5, 0.55", "0.4, 0.45, 0.5");
        }
      }
    }
  }
  cell (rstsync_hv) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ("-0.35, -0.4, -0.5", "-0.3, -0.37, -0.45", "-0.2, -0.25, -0.3");
        }
      }
    }
  }
}
