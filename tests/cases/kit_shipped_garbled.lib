library (kit_shipped_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (gated) {
    pin (A) { direction : input; }
    pin (B) {
      direction : input;
      internal_power () {
        when : "!A";
        rise_power (H) { index_1 ("0.1, 0.4, 1.6"); values ("0.004, 0.005, 0.006"); }
        fall_power (H) { index_1 ("0.1, 0.4, 1.6"); values ("0.008, 0.009, 0.010"); }
      }
      internal_power () {
        when : "(A * Y)";
        rise_power (scalar) { values ("0"); }
        fall_power (H) { index_1 ("0.1, 0.4, 1.6"); values ("0.006, 0.006, x"); }
      }
      internal_power () {
        rise_power (H) { index_1 ("0.1, 0.4, 1.6"); values ("0.004, 0.005, 0.006"); }
        fall_power (H) { index_1 ("0.1, 0.4, 1.6"); values ("0.008, 0.009, 0.010"); }
      }
    }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "B";
        rise_power (P) { index_1 ("0.1, 0.4"); index_2 ("0.001, 0.1"); values ("0.01, 0.02", "0.03, 0.05"); }
        fall_power (P) { index_1 ("0.1, 0.4"); index_2 ("0.001, 0.1"); values ("0.002, 0.004", "0.006, 0.009"); }
      }
    }
  }
}
