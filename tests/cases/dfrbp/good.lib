library (case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (inv_hv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0075;
    }
  }
  cell (dfrbp_hv_1) {
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.25;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.35, 0.45, 0.65", "0.4, 0.5, 0.7", "0.5, 0.6, 0.8");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.25, 0.31, 0.43", "0.3, 0.36, 0.48", "0.4, 0.46, 0.58");
        }
      }
    }
  }
}
