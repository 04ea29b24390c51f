* SNARL snarl_dxor2_1 schematic, sg13_lv devices at 1.2 V

* Library name: snarl
* Cell name: snarl_dxor2_1
* View name: schematic
.subckt snarl_dxor2_1 A A_N B B_N Z Z_N VDD VSS
* pass network
XN1 xpn B A VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP1 xpn B A_N VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
XN2 xp B_N A VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP2 xp B_N A_N VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
* restoring inverters
XN3 Z xpn VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP3 Z xpn VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN4 Z_N xp VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP4 Z_N xp VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
