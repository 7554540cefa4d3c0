library (garbled) {
  time_unit : "1ns";
  cell (demo {
    area : 1;
