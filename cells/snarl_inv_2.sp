* SNARL snarl_inv_2 schematic, sg13_lv devices at 1.2 V

* Library name: snarl
* Cell name: snarl_inv_2
* View name: schematic
.subckt snarl_inv_2 A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1.40u l=130.00n ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
