* SNARL case_inv test gate (inverter), sg13_lv devices at 1.2 V

* Library name: cases
* Cell name: case_inv
* View name: schematic
.subckt case_inv A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
