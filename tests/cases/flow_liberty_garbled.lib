library (garbled) {
  time_unit : "1ns";
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
