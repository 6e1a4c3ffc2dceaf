library (broken) {
  cell (nb_broken_1) {
    pin (A) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
