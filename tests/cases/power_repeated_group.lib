library (power_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (case_cell) {
    leakage_power () { when : "!A"; value : 10; }
    leakage_power () { when : "A"; value : 20; }
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power (P) { index_1 ("0.1, 0.4"); index_2 ("0.001, 0.1"); values ("0.01, 0.02", "0.03, 0.05"); }
        fall_power (P) { index_1 ("0.1, 0.4"); index_2 ("0.001, 0.1"); values ("0.002, 0.004", "0.006, 0.009"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (P) { index_1 ("0.1, 0.4"); index_2 ("0.001, 0.1"); values ("0.01, 0.02", "0.03, 0.05"); }
        fall_power (P) { index_1 ("0.1, 0.4"); index_2 ("0.001, 0.1"); values ("0.002, 0.004", "0.006, 0.009"); }
      }
    }
  }
}
