* SNARL case_oai22 test gate (OAI22), sg13_lv devices at 1.2 V

* Library name: cases
* Cell name: case_oai22
* View name: schematic
.subckt case_oai22 A1 A2 B1 B2 Y VDD VSS
* pull-down
XN1 n1 A1 VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN2 n1 A2 VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN3 Y B1 n1 VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN4 Y B2 n1 VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
* pull-up
XP1 Y A1 p1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Y B1 p2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 p2 B2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
