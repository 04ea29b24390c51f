* SNARL snarl_dcarry_1 schematic, sg13_lv devices at 1.2 V

* Library name: snarl
* Cell name: snarl_dcarry_1
* View name: schematic
.subckt snarl_dcarry_1 A A_N B B_N P P_N C C_N CO CO_N VDD VSS
* CO_N, AOI22 on the true rails
XN1 CO_N A na VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN2 na B VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN3 CO_N P nc VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN4 nc C VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP1 pt A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 pt B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 CO_N P pt VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 CO_N C pt VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* CO, OAI22 on the complement rails
XN5 CO A_N nt VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN6 CO B_N nt VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN7 nt P_N VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN8 nt C_N VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP5 pa A_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP6 CO B_N pa VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP7 pc P_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP8 CO C_N pc VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
