* Two series stacks of three on one output, the core of a three-input C-element

.subckt snarl_stack3 A B C Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN2 n1 B n2 VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XN3 n2 C VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP1 Y A p1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 p1 B p2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 p2 C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
