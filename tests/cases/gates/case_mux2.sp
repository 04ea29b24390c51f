* SNARL case_mux2 test gate (transmission-gate MUX2), sg13_lv devices at 1.2 V

* Library name: cases
* Cell name: case_mux2
* View name: schematic
.subckt case_mux2 A0 A1 S Y VDD VSS
* select inverter
XN1 s_n S VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XP1 s_n S VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1 m=1
* transmission gates: A1 passes while S is high, A0 while S is low
XN2 x s_n A0 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP2 x S A0 VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
XN3 x S A1 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP3 x s_n A1 VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
* output inverter: Y is the inverse of the passed input
XN4 Y x VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP4 Y x VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
