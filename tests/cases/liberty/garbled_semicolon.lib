library (nokit_typ) {
  time_unit : "1ns";
  cell (sg13g2_inv_1) {
    area : 5.4432
    cell_leakage_power : 50;
  }
}
