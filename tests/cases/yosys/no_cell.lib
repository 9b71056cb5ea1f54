library (no_cell) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0, pf);
}
