* case_supply_untouched
.subckt case_supply_untouched A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
.ends
