* SNARL snarl_fill_4 schematic, 4-site fill

* Library name: snarl
* Cell name: snarl_fill_4
* View name: schematic
.subckt snarl_fill_4 VDD VSS
.ends
* End of subcircuit definition.
