* SNARL case_nand2 test gate (NAND2), sg13_lv devices at 1.2 V

* Library name: cases
* Cell name: case_nand2
* View name: schematic
.subckt case_nand2 A B Y VDD VSS
* pull-down stack
XN1 Y A n1 VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
* pull-up
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
