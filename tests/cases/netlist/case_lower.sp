* case_lower
.subckt case_lower a y vdd vss
xn0 y a vss vss sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
xp0 y a vdd vdd sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
