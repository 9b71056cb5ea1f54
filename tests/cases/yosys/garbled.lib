library (garbled) {
  time_unit : "1ns";
  cell (garbled_inv_1) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
