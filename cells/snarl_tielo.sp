* SNARL snarl_tielo schematic, sg13_lv devices at 1.2 V

* Library name: snarl
* Cell name: snarl_tielo
* View name: schematic
.subckt snarl_tielo LO VDD VSS
* output device, gate held high by the keeper
XN1 LO hold VSS VSS sg13_lv_nmos w=700.00n l=130.00n ng=1 m=1
XP1 hold LO VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.
