* SNARL snarl_buf_4 schematic, sg13_lv devices at 1.2 V

* Library name: snarl
* Cell name: snarl_buf_4
* View name: schematic
.subckt snarl_buf_4 A X VDD VSS
* input stage
XN1 a_n A VSS VSS sg13_lv_nmos w=1.00u l=130.00n ng=1 m=1
XP1 a_n A VDD VDD sg13_lv_pmos w=1.68u l=130.00n ng=1 m=1
* output stage
XN2 X a_n VSS VSS sg13_lv_nmos w=2.80u l=130.00n ng=1 m=1
XP2 X a_n VDD VDD sg13_lv_pmos w=4.48u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
