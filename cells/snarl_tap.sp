* SNARL snarl_tap schematic, well ties only

* Library name: snarl
* Cell name: snarl_tap
* View name: schematic
.subckt snarl_tap VDD VSS
.ends
* End of subcircuit definition.
