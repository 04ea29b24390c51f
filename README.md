# SNARL

SNARL synthesises standard-cell layouts for the IHP SG13G2 kit and uses them to build a self-checking datapath library. It reads a transistor netlist and a row template, places and routes the devices on poly and Metal1, and draws a layout that the kit's own DRC and LVS decks accept. Every spacing and width comes from the kit's KLayout DRC deck at run time, so none is typed into the code. The library sits on an 8-track row of 3.36 um, lower than the kit's 3.78 um rows, and holds the differential XOR, carry gate, checker and full adder slice of "Pass Transistor Based Self-Checking Full Adder" together with the flip-flops, inverters, buffers, ties, tap and fill cells that a placed block needs.

## Set-up

    python3 -m pip install -e '.[test]'
    make

The kit is read where it is installed, at `$PDK_ROOT/ihp-sg13g2`. `make` runs `snarl build --all`, which writes each cell's GDS, LEF and Verilog into build/, and then copies the LEF and Verilog into lef/ and verilog/. Single cells are built with `snarl build CELL...`. The copies in lef/ and verilog/ are committed, because signoff compares them with a fresh build.

## Testing

    make check

This builds the cells, runs the unit tests in tests/ and then `signoff run signoff/snarl.toml`, and prints signoff/pending. `.ci/run` installs what is missing on a clean machine and runs the same command.

Only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending with its reason, and that list also holds the cells, benches and faults of the release that are not built yet.

## Figures

| cell | size | area | kit counterpart | ratio |
| --- | --- | --- | --- | --- |
| snarl_dxor2_1 | 4.32 x 3.36 um | 14.52 um2 | sg13g2_xor2_1 + sg13g2_xnor2_1, 29.03 um2 | 0.50 |

The area is the figure `snarl_dxor2_1.area_um2 = 14.515` of `signoff run signoff/snarl.toml` at commit 9e98875. The cell is 4.32 um wide against 7.68 um for the two kit cells side by side, at 0.89 of their height, so it lies well under the height ratio that the library aims for. It is the sixth placement that the synthesiser tried, and the narrowest one that routed (`snarl build` prints which).

`.ci/run` on a clean clone of commit 9e98875, on this machine with 8 cores, took 7 s to install and 138 s for `make check`. Within the check, `snarl build --all` took 20 to 28 s in earlier runs, the unit tests 81 s (195 tests and one listed miss), and signoff most of the remaining 35 to 40 s. No step has been timed on 2 cores.

## Tools

| tool | used for |
| --- | --- |
| Python 3.11 with KLayout (klayout.db) | the synthesiser and the drawn GDS |
| OR-Tools | CP-SAT placement |
| ngspice | characterisation and the study benches |
| Magic | Magic views, and extraction inside signoff |
| Netgen | LVS inside signoff |
| Icarus Verilog | simulation of the Verilog models |
| signoff | the project's sign-off command |

## Repository

| folder | contents |
| --- | --- |
| snarl/ | the synthesiser, characteriser and view writers |
| cells/ | schematics (CELL.sp) and library.toml (functions, pins, rail pairs) |
| klayout/ | KLayout macros and decks |
| magic/ | Magic Tcl scripts |
| benches/ | SPICE decks and the drivers of the studies |
| block/ | the datapath netlist writer, constraints, flow configuration and platform writer |
| lef/, lib/, verilog/ | committed views |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with their own inputs in cases/, inputs taken from elsewhere in fixtures/ and deliberate test bugs as patches in faults/ |
| doc/ | the template, cells, studies, design review and datasheets |
| build/ | everything built (never committed) |
