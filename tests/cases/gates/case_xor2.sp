* SNARL case_xor2 test gate (XOR2), sg13_lv devices at 1.2 V

* Library name: cases
* Cell name: case_xor2
* View name: schematic
.subckt case_xor2 A B Y VDD VSS
* 10-transistor form: a NOR2 of A and B feeds an AOI21, Y = !(A & B | !(A | B))
* NOR2
XN1 nor_ab A VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XN2 nor_ab B VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XP1 nor_ab A p1 VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
XP2 p1 B VDD VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
* AOI21
XN3 Y A n1 VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN4 n1 B VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN5 Y nor_ab VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP3 p2 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 p2 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP5 Y nor_ab p2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
