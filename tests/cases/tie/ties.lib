/* case library for the tie bench's load count: inv_hv_1's input and the ties' outputs as slow gives them */
library (yarrow_tie_case) {
  capacitive_load_unit (1, pf);
  cell (inv_hv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.00599095;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2366;
    }
  }
  cell (tiehi_hv) {
    pin (HI) {
      direction : output;
      function : "1";
      max_capacitance : 0.2;
    }
  }
  cell (tielo_hv) {
    pin (LO) {
      direction : output;
      function : "0";
      max_capacitance : 0.2;
    }
  }
}
