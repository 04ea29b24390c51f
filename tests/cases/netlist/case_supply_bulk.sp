* case_supply_bulk
.subckt case_supply_bulk A S S_N Y VDD VSS
XN0 Y S A VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP0 Y S_N A VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
