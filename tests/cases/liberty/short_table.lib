library (short_table) {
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
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (no_template) {
          index_1 ("0.01, 0.1");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
