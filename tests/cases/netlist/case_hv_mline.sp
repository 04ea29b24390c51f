* case_hv_mline
.subckt case_hv_mline A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.12u l=450.00n
.ends
