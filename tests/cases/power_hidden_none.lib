library (power_hidden_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (gated) {
    leakage_power () { when : "!A"; value : 10; }
    leakage_power () { when : "A"; value : 20; }
    pin (A) { direction : input; }
    pin (B) {
      direction : input;
    }
    pin (Y) { direction : output; }
  }
}
