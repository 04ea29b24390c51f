* case_mline
.subckt case_mline A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=700.00n l=130.00n
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
