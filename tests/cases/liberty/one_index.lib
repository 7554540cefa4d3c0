library (one_index) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  power_lut_template (passive_3x1) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1, 1");
  }
  cell (demo) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      internal_power () {
        related_pin : "A";
        rise_power (passive_3x1) {
          values ("0.1, 0.2, 0.3");
        }
        fall_power (scalar) {
          values ("0.4");
        }
      }
    }
  }
}
