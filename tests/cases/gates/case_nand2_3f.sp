* SNARL case_nand2_3f test gate, NAND2 with three-finger devices (0.50 um NMOS and 0.90 um PMOS fingers)

.subckt case_nand2_3f A B Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=1.50u l=130.00n ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=1.50u l=130.00n ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=2.70u l=130.00n ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=2.70u l=130.00n ng=1 m=1
.ends
