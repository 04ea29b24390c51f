* SNARL snarl_trc_1 schematic, sg13_lv devices at 1.2 V

* Library name: snarl
* Cell name: snarl_trc_1
* View name: schematic
.subckt snarl_trc_1 X0 X1 Y0 Y1 Z0 Z1 VDD VSS
* Z0 = !(X0 & Y0 | X1 & Y1)
XN1 Z0 X0 na VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN2 na Y0 VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN3 Z0 X1 nb VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN4 nb Y1 VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP1 p0 X0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 p0 Y0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Z0 X1 p0 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 Z0 Y1 p0 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* Z1 = !(X0 & Y1 | X1 & Y0)
XN5 Z1 X0 nc VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN6 nc Y1 VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN7 Z1 X1 nd VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN8 nd Y0 VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP5 p1 X0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP6 p1 Y1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP7 Z1 X1 p1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP8 Z1 Y0 p1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
