* case_fill_device
.subckt case_fill_device VDD VSS
XN0 VSS VSS VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
.ends
