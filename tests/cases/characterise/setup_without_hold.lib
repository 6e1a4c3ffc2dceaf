library (nb_cells_tt) {
  cell (nb_bitlatch_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.06", "0.07, 0.08");
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.06", "0.07, 0.08");
        }
      }
    }
    pin (P) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch (IQ, IQN) {
      enable : "P";
      data_in : "D";
    }
  }
}
