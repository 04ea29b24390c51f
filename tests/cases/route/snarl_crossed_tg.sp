* Two transmission gates whose split gates change band rows, Z = S ? B : A with S_N its complement

.subckt snarl_crossed_tg A B S S_N Z VDD VSS
XN1 Z S_N A VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP1 Z S A VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
XN2 Z S B VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 m=1
XP2 Z S_N B VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 m=1
.ends
