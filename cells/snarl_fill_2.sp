* SNARL snarl_fill_2 schematic, 2-site fill

* Library name: snarl
* Cell name: snarl_fill_2
* View name: schematic
.subckt snarl_fill_2 VDD VSS
.ends
* End of subcircuit definition.
