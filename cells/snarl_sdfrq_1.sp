* SNARL snarl_sdfrq_1 schematic, sg13_lv devices at 1.2 V

* Library name: snarl
* Cell name: snarl_sdfrq_1
* View name: schematic
.subckt snarl_sdfrq_1 D SI SE CLK RN Q VDD VSS
* clock phases
XN1 clkn CLK VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XP1 clkn CLK VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1 m=1
XN2 clkp clkn VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XP2 clkp clkn VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1 m=1
* scan select, x = !(SE ? SI : D)
XN3 sen SE VSS VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
XP3 sen SE VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1 m=1
XN4 x D nd VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN5 nd sen VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN6 x SI ns VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN7 ns SE VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP4 pd D VDD VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
XP5 x SE pd VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
XP6 ps SI VDD VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
XP7 x sen ps VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
* master, open while CLK is low
XN8 m1 clkn x VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XP8 m1 clkp x VDD sg13_lv_pmos w=800.00n l=130.00n ng=1 m=1
XN9 m2 m1 VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XP9 m2 m1 VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1 m=1
* master keeper, m1 = !(m2 & RN) while CLK is high
XN10 m1 clkp k1 VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
XN11 k1 m2 k2 VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
XN12 k2 RN VSS VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
XP10 m1 clkn k3 VDD sg13_lv_pmos w=400.00n l=130.00n ng=1 m=1
XP11 k3 m2 VDD VDD sg13_lv_pmos w=400.00n l=130.00n ng=1 m=1
XP12 k3 RN VDD VDD sg13_lv_pmos w=400.00n l=130.00n ng=1 m=1
* slave, open while CLK is high
XN13 s1 clkp m2 VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XP13 s1 clkn m2 VDD sg13_lv_pmos w=800.00n l=130.00n ng=1 m=1
XN14 s2 s1 k4 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN15 k4 RN VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP14 s2 s1 VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1 m=1
XP15 s2 RN VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1 m=1
* slave keeper, s1 = !s2 while CLK is low
XN16 s1 clkn k5 VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
XN17 k5 s2 VSS VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
XP16 s1 clkp k6 VDD sg13_lv_pmos w=400.00n l=130.00n ng=1 m=1
XP17 k6 s2 VDD VDD sg13_lv_pmos w=400.00n l=130.00n ng=1 m=1
* output
XN18 Q s2 VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP18 Q s2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
