* case_untouched
.subckt case_untouched A Y VDD VSS
XN0 Q Q VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP0 Q Q VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
