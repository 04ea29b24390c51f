* SNARL snarl_tiehi schematic, sg13_lv devices at 1.2 V

* Library name: snarl
* Cell name: snarl_tiehi
* View name: schematic
.subckt snarl_tiehi HI VDD VSS
* output device, gate held low by the keeper
XP1 HI hold VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 hold HI VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
