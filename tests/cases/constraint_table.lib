library (unseen_case) {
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
          index_1 ("0.1, 0.2, 0.4, 0.8");
          index_2 ("0.1, 0.3, 0.9, 2.7");
          values ( \
            "0.10, 0.11, 0.13, 0.17", \
            "0.12, 0.14, 0.18, 0.26", \
            "0.15, 0.18, 0.24, 0.36", \
            "0.21, 0.26, 0.36, 0.56" \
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
          index_1 ("0.1, 0.2, 0.4, 0.8");
          values ( \
            "0.11, 0.13, 0.17, 0.25" \
          );
        }
      }
    }
  }
}
