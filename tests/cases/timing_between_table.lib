library (between_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.04, 0.05, 0.07", \
            "0.03, 0.04, 0.06", \
            "0.01, 0.02, 0.04" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.050, 0.075, 0.310", \
            "0.062, 0.091, 0.334", \
            "0.118, 0.153, 0.402" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.021, 0.047, 0.392", \
            "0.036, 0.058, 0.401", \
            "0.124, 0.139, 0.455" \
          );
        }
      }
    }
  }
}
