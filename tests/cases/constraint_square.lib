library (unseen_square) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.052, 0.013, -0.041, -0.118", \
            "0.161, 0.127, 0.069, -0.012", \
            "0.318, 0.276, 0.238, 0.147", \
            "0.587, 0.559, 0.497, 0.431" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.081, 0.137, 0.212, 0.346" \
          );
        }
      }
    }
  }
}
