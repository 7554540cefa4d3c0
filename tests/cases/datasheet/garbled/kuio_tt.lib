/* garbled Liberty file: the pin group and the cell group are never closed */
library (kuio_tt) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (kuio_pre_nand2) {
    area : 7.2576;
    cell_leakage_power : 180.662;
    pin (A) {
      direction : input;
      capacitance : 0.00366807
