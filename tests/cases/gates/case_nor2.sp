* SNARL case_nor2 test gate (NOR2), sg13_lv devices at 1.2 V

* Library name: cases
* Cell name: case_nor2
* View name: schematic
.subckt case_nor2 A B Y VDD VSS
* pull-down
XN1 Y A VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN2 Y B VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
* pull-up stack
XP1 Y A p1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 p1 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
