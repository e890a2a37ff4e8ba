library (case) {
  time_unit : "1ns";
  cell (rstsync_hv) {
    pin (RESET_B) {
      direction : input;
      min_pulse_width_low : 0.25;
    }
  }
