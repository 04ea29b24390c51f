* SNARL case_nand3 test gate (NAND3), sg13_lv devices at 1.2 V

* Library name: cases
* Cell name: case_nand3
* View name: schematic
.subckt case_nand3 A B C Y VDD VSS
* pull-down stack
XN1 Y A n1 VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN2 n1 B n2 VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN3 n2 C VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
* pull-up
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
