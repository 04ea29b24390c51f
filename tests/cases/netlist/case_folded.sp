* case_folded
.subckt case_folded A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.41u l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=1 m=1
.ends
