* SNARL snarl_fill_1 schematic, 1-site fill

* Library name: snarl
* Cell name: snarl_fill_1
* View name: schematic
.subckt snarl_fill_1 VDD VSS
.ends
* End of subcircuit definition.
