library (no_function) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (demo) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
    }
  }
}
