* SNARL case_buf test gate (buffer), sg13_lv devices at 1.2 V

* Library name: cases
* Cell name: case_buf
* View name: schematic
.subckt case_buf A Y VDD VSS
* input stage
XN1 a_n A VSS VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
XP1 a_n A VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1 m=1
* output stage
XN2 Y a_n VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP2 Y a_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
