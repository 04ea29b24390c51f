* SNARL snarl_fill_8 schematic, 8-site fill

* Library name: snarl
* Cell name: snarl_fill_8
* View name: schematic
.subckt snarl_fill_8 VDD VSS
.ends
* End of subcircuit definition.
