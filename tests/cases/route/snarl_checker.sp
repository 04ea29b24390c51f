* Two-pair two-rail checker as two AOI22 halves, Z0 = !(X0 & Y0 | X1 & Y1), Z1 = !(X0 & Y1 | X1 & Y0)

.subckt snarl_checker X0 X1 Y0 Y1 Z0 Z1 VDD VSS
* Z0 half
XN1 Z0 X0 a0 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN2 a0 Y0 VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN3 Z0 X1 a1 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN4 a1 Y1 VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP1 m0 X0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 m0 Y0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Z0 X1 m0 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 Z0 Y1 m0 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* Z1 half
XN5 Z1 X0 b0 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN6 b0 Y1 VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN7 Z1 X1 b1 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN8 b1 Y0 VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP5 m1 X0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP6 m1 Y1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP7 Z1 X1 m1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP8 Z1 Y0 m1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
