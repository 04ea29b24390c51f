* AOI22 test cell for the router, Z_N = !(A & B | C & D), sized like one rail of the carry gate

.subckt snarl_aoi22 A B C D Z_N VDD VSS
XN1 Z_N A n1 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN3 Z_N C n2 VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XN4 n2 D VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 p1 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Z_N C p1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 Z_N D p1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
