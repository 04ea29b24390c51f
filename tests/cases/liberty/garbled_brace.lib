library (nokit_typ) {
  time_unit : "1ns";
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      capacitance : 0.0025;
  }
