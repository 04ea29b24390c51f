# SNARL

SNARL synthesises standard-cell layouts for the IHP SG13G2 kit and uses them to build a self-checking datapath library. It reads a transistor netlist and a row template, places and routes the devices on poly and Metal1, and draws a layout that the kit's own DRC and LVS decks accept. Every spacing and width comes from the kit's KLayout DRC deck at run time, so none is typed into the code. The library sits on an 8-track row of 3.36 um, lower than the kit's 3.78 um rows, and holds the differential XOR, carry gate, checker and full adder slice of "Pass Transistor Based Self-Checking Full Adder" together with the flip-flops, inverters, buffers, ties, tap and fill cells that a placed block needs.

## Set-up

    python3 -m pip install -e '.[test]'
    make

The kit is read where it is installed, at `$PDK_ROOT/ihp-sg13g2`. `make` runs `snarl build --all`, which writes each cell's GDS, LEF and Verilog into build/, characterises the cells at three corners into build/lib/ (`python3 -m snarl.liberty --all`), and copies the LEF and Liberty into lef/ and lib/. It then writes the Verilog again with path delays from the typical Liberty (`snarl verilog --all --liberty lib/snarl_tt_1p20V_25C.lib`) and copies it into verilog/. Single cells are built with `snarl build CELL...` and characterised with `python3 -m snarl.liberty CELL... --corner NAME`. `snarl build` refuses a schematic it cannot draw, naming the cell and the device, port or parameter: an unknown device model, a floating gate, a port that no device touches, a gate length other than the template's 0.13 um (Gat.a), or a width or length that is not a number. The copies in lef/, lib/ and verilog/ are committed, because signoff compares them with a fresh build. Last, `make` places and routes the block (`make block`, below), which needs OpenROAD-flow-scripts at `$FLOW_HOME`.

## Testing

    make check

This builds the cells, their Liberty and Verilog views, the routed block and the gate suite, runs the unit tests in tests/, then `signoff run signoff/snarl.toml` and `signoff run signoff/cases.toml` on the drawn checks, and prints signoff/pending. `.ci/run` installs what is missing on a clean machine and runs the same command. Under CI (`CI=true`) `make lib` characterises the typical and slow corners only, and the committed fast-corner Liberty is still read and re-simulated by signoff's liberty and arcs checks. `make release` characterises every corner and runs `signoff run signoff/release.toml`, which compares the fast corner's Liberty with a fresh build as well (signoff/pending, `ci:fast_corner`).

Only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending with its reason, and that list also holds the cells, benches and faults of the release that are not built yet.

## Figures

| cell | size | area | Metal2 | kit counterpart | ratio |
| --- | --- | --- | --- | --- | --- |
| snarl_dxor2_1 | 3.84 x 3.36 um | 12.90 um2 | none | sg13g2_xor2_1 + sg13g2_xnor2_1, 29.03 um2 | 0.44 |
| snarl_dcarry_1 | 5.28 x 3.36 um | 17.74 um2 | none | two sg13g2_a22oi_1, 21.77 um2 | 0.81 |
| snarl_trc_1 | 5.76 x 3.36 um | 19.35 um2 | 2.38 um2 | two sg13g2_a22oi_1, 21.77 um2 | 0.89 |
| snarl_sdfrq_1 | 16.80 x 3.36 um | 56.45 um2 | 11.77 um2 | sg13g2_sdfrbpq_1, 63.50 um2 | 0.89 |
| snarl_inv_1 | 1.44 x 3.36 um | 4.84 um2 | none | sg13g2_inv_1, 5.44 um2 | 0.89 |
| snarl_inv_2 | 1.92 x 3.36 um | 6.45 um2 | none | sg13g2_inv_2, 7.26 um2 | 0.89 |
| snarl_inv_4 | 2.88 x 3.36 um | 9.68 um2 | none | sg13g2_inv_4, 10.89 um2 | 0.89 |
| snarl_inv_8 | 4.80 x 3.36 um | 16.13 um2 | none | sg13g2_inv_8, 18.14 um2 | 0.89 |
| snarl_buf_1 | 1.92 x 3.36 um | 6.45 um2 | none | sg13g2_buf_1, 7.26 um2 | 0.89 |
| snarl_buf_2 | 2.40 x 3.36 um | 8.06 um2 | none | sg13g2_buf_2, 9.07 um2 | 0.89 |
| snarl_buf_4 | 3.84 x 3.36 um | 12.90 um2 | none | sg13g2_buf_4, 14.52 um2 | 0.89 |
| snarl_buf_8 | 6.24 x 3.36 um | 20.97 um2 | none | sg13g2_buf_8, 23.59 um2 | 0.89 |
| snarl_tiehi | 1.92 x 3.36 um | 6.45 um2 | none | sg13g2_tiehi, 7.26 um2 | 0.89 |
| snarl_tielo | 1.92 x 3.36 um | 6.45 um2 | none | sg13g2_tielo, 7.26 um2 | 0.89 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/snarl.toml` at commit 4499a6e, which put the pins on the Metal2 tracks, and the Metal2 areas are from `snarl build` in the same tree. Every cell of the table passes drc, lvs, pex, lef, abutment, original and logic at all three corners there, and every one but snarl_sdfrq_1 passes liberty and arcs at all three corners. snarl_sdfrq_1 got its Liberty later, and `signoff run signoff/snarl.toml` at commit 74deb08 passed all 16 liberty items and 114 arcs items of it at the three corners, among them every setup, hold, recovery, removal and pulse width at its own point. At commit 075c360, whose Liberty has span-limited table steps and constraint tables raised for their cell centres, the same run passed every liberty and arcs item of all 14 characterised cells at the three corners. All are built on the two-row gate band, which doc/template.rst compares with the one-row band.

doc/cells.rst describes how the Liberty is characterised, with the cost of each cell and of each purpose of the flip-flop's trials, and compares the inverters, buffers and snarl_dxor2_1 with the kit's cells in delay, slew, energy, input capacitance and leakage, and snarl_sdfrq_1 with sg13g2_sdfrbpq_1 in clock-to-Q, setup, hold, clock energy, leakage and area.

snarl_trc_1 and snarl_sdfrq_1 use Metal2 because poly and Metal1 alone do not route them (signoff/pending, `synth:metal1_routing`). Their LEF covers every Metal2 shape with OBS. Both are routed from stored placements, `cells/snarl_trc_1.place` and `cells/snarl_sdfrq_1.place`, which `snarl build --store` wrote with the way each routed, so that the build does not pay for their search. The placement of snarl_sdfrq_1 was first found by a one-off search outside `snarl build`, and the synthesiser's own search does not yet route it (`synth:sdfrq_search`).

### Pin access

A router reaches a pin by dropping a Via1 from a vertical Metal2 track (x = 0.24 + 0.48 k um), so every signal pin holds Via1 pads centred on tracks, and each pin has a track of its own, from which no other pin is reached. A cell with at least twice as many tracks as signal pins asks two tracks of each pin. doc/template.rst explains how the router places the pads and what happens when a cell cannot meet the rule within its area goal. Two cells grew by the rule: snarl_trc_1 from 5.28 to 5.76 um, because nothing routed at 5.28 um with its pads on the tracks, and snarl_sdfrq_1 from 15.84 to 16.80 um, because its stored placement routed on the tracks only with three gaps opened. Both stay within their area goals.

The table gives the tracks over each cell and, for every pin, the tracks that reach it and those of them that are its own, as `snarl build --all` printed them at commit 4499a6e. snarl_dcarry_1 has ten pins on eleven tracks, so the own track is its rule, and its goal of 21.77 um2 allows no width with two tracks for every pin.

| cell | tracks | asked per pin | pins, tracks/own | met |
| --- | --- | --- | --- | --- |
| snarl_dxor2_1 | 8 | 1 | A 1/1, A_N 1/1, B 1/1, B_N 1/1, Z 1/1, Z_N 1/1 | yes |
| snarl_dcarry_1 | 11 | 1 | A 1/1, A_N 1/1, B 1/1, B_N 1/1, P 1/1, P_N 1/1, C 1/1, C_N 1/1, CO 1/1, CO_N 1/1 | yes |
| snarl_trc_1 | 12 | 2 | X0 1/1, X1 1/1, Y0 1/1, Y1 1/1, Z0 1/1, Z1 1/1 | own track only |
| snarl_sdfrq_1 | 35 | 2 | D 1/1, SI 1/1, SE 1/1, CLK 1/1, RN 1/1, Q 1/1 | own track only |
| snarl_inv_1 | 3 | 1 | A 1/1, Y 1/1 | yes |
| snarl_inv_2 | 4 | 2 | A 2/2, Y 2/2 | yes |
| snarl_inv_4 | 6 | 2 | A 2/2, Y 2/2 | yes |
| snarl_inv_8 | 10 | 2 | A 2/2, Y 2/2 | yes |
| snarl_buf_1 | 4 | 2 | A 1/1, X 1/1 | own track only |
| snarl_buf_2 | 5 | 2 | A 2/2, X 2/2 | yes |
| snarl_buf_4 | 8 | 2 | A 2/2, X 2/2 | yes |
| snarl_buf_8 | 13 | 2 | A 2/2, X 2/2 | yes |
| snarl_tiehi | 4 | 2 | HI 2/2 | yes |
| snarl_tielo | 4 | 2 | LO 2/2 | yes |

snarl_buf_1, snarl_trc_1 and snarl_sdfrq_1 give every pin one track of its own but not the second that their widths ask for (signoff/pending, `pins:second_track:*`). `tests/test_pins.py` reads the committed LEF back and holds every cell to the rule, with those three as the listed exceptions.

The LEF written by `snarl build` gives each signal pin its antenna areas in the kit's keywords, so that OpenROAD's antenna repair can use them. ANTENNAGATEAREA is W x L summed over the gates on the pin's net, taken from the schematic, and ANTENNADIFFAREA is the source and drain Activ on the net, taken from the placement and counted once where two fingers share it. A pin on a pass transistor's source (A and A_N of snarl_dxor2_1) has only diffusion, and the output of a tie cell has both. `snarl/antenna.py` works the areas out and refuses a signal pin that reaches neither a gate nor a diffusion.

### Gate suite

`tests/cases/gates/` holds common static gates of our own, sized for the _1 drive of our row, and two of the router cases in `tests/cases/route/` join them. `make cases` builds them and `signoff run signoff/cases.toml` judges them. The figures below are from `snarl build` and `signoff run signoff/cases.toml --only lock,drc,abutment,lvs,pex,lef,original,logic` at commit 4499a6e, which put the pins on the Metal2 tracks. That run passed drc, lvs, abutment, pex, lef, original and logic for every cell. The kit's area is its cell's width times 3.78 um.

| cell | devices | width | area | Metal2 | kit counterpart | kit area | drc | lvs |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| case_inv | 2 | 1.44 um | 4.84 um2 | none | sg13g2_inv_1 | 5.44 um2 | pass | pass |
| case_inv_2f | 2, two fingers each | 1.92 um | 6.45 um2 | none | sg13g2_inv_2 | 7.26 um2 | pass | pass |
| case_nand2 | 4 | 1.92 um | 6.45 um2 | none | sg13g2_nand2_1 | 7.26 um2 | pass | pass |
| case_nand3 | 6 | 2.40 um | 8.06 um2 | none | sg13g2_nand3_1 | 9.07 um2 | pass | pass |
| case_nand4 | 8 | 2.88 um | 9.68 um2 | none | sg13g2_nand4_1 | 10.89 um2 | pass | pass |
| case_nor2 | 4 | 1.92 um | 6.45 um2 | none | sg13g2_nor2_1 | 7.26 um2 | pass | pass |
| case_nor3 | 6 | 2.40 um | 8.06 um2 | none | sg13g2_nor3_1 | 9.07 um2 | pass | pass |
| case_aoi21 | 6 | 2.40 um | 8.06 um2 | none | sg13g2_a21oi_1 | 9.07 um2 | pass | pass |
| case_oai21 | 6 | 2.40 um | 8.06 um2 | none | sg13g2_o21ai_1 | 9.07 um2 | pass | pass |
| case_aoi22 | 8 | 2.88 um | 9.68 um2 | none | sg13g2_a22oi_1 | 10.89 um2 | pass | pass |
| case_oai22 | 8 | 2.88 um | 9.68 um2 | none | none in the kit | | pass | pass |
| case_aoi221 | 10 | 3.84 um | 12.90 um2 | none | sg13g2_a221oi_1 | 14.52 um2 | pass | pass |
| case_mux2 | 8, inverting | 4.80 um | 16.13 um2 | 2.53 um2 | sg13g2_mux2_1 (12 devices) | 18.14 um2 | pass | pass |
| case_xor2 | 10 | 3.84 um | 12.90 um2 | none | sg13g2_xor2_1 | 14.52 um2 | pass | pass |
| case_buf | 4, unequal stages | 1.92 um | 6.45 um2 | none | sg13g2_buf_1 | 7.26 um2 | pass | pass |
| case_nand2_3f | 4, three fingers each | 4.32 um | 14.52 um2 | 1.13 um2 | sg13g2_nand2_2 | 10.89 um2 | pass | pass |
| snarl_aoi22 | 8, 0.60 um NMOS | 2.88 um | 9.68 um2 | none | sg13g2_a22oi_1 | 10.89 um2 | pass | pass |
| snarl_checker | 16 | 5.76 um | 19.35 um2 | 3.16 um2 | two sg13g2_a22oi_1 | 21.77 um2 | pass | pass |

Three cases route only with the Metal2 fallback, and case_nand2_3f is larger than its kit counterpart. With the pins on the Metal2 tracks, case_nand2_3f grew from 3.84 to 4.32 um and snarl_checker from 5.28 to 5.76 um, and case_mux2 no longer has its Metal1 piece under M1.a, since the drawing now widens any neck of a net's Metal1 under M1.a where other nets leave room. snarl_checker is routed from a placement that `snarl build --store` wrote. Every case gives each pin a track of its own, and case_mux2, case_buf, case_nand2_3f and snarl_checker miss the second track that their widths ask for (signoff/pending, `pins:second_track:*`). The Metal2 cases are listed in signoff/pending (`synth:metal1_routing`). The suite's run is partial by design, because signoff cannot leave liberty, arcs and routed out of a cells configuration, and the test gates have no Liberty and no block.

### Routed block

snarl_adder4 is the 4-bit dual-rail adder of the plan without its registers, placed and routed by OpenROAD-flow-scripts with SNARL cells alone. `make block` writes its structural Verilog (`block/make_netlist.py`), writes the flow's platform into build/block/platform from the kit's ihp-sg13g2 platform (`block/platform.py`), runs the flow with `block/config.mk` and `block/constraint.sdc`, and judges the result (`block/report.py`). Each bit is two snarl_dxor2_1, a snarl_dcarry_1 and a snarl_trc_1 that compares the sum pair with the carry-out pair, three more checkers reduce the four error pairs to one, and E0 and E1 leave through the inverter and buffer chains. The carry-in pair comes from snarl_tielo and snarl_tiehi. snarl_sdfrq_1 is left out until the block gets its registers with the set and enable flip-flops (signoff/pending, `snarl:routed:uses/snarl_sdfrq_1`).

The platform keeps the kit's technology LEF, layer map, fill and extraction rules and its power ring, and puts in our LEF, Liberty (tt, ss and ff), GDS, SnarlSite, the template's tracks, 0.30 um Metal1 follow-pins on 3.36 um rows, and snarl_tap as tap and end cap at 15 um, so each row has a tap at both ends and at least every 30 um. Every instance and signal net is dont_touch before the floorplan, and the kit's fill rules are run once over the whole die. `make block` stops if a listed cell is missing from the final database, if detailed routing leaves a violation, or on any antenna, density, slack or electrical-limit miss that signoff/pending does not list with the run's figure.

| figure | value |
| --- | --- |
| core | 31.68 x 26.88 um, 851.56 um2, in a die of 4480.96 um2 |
| cell area, utilisation | 491.90 um2 (taps included, fill cells not), 57.8 % |
| instances | 112: 8 snarl_dxor2_1, 4 snarl_dcarry_1, 7 snarl_trc_1, one each of snarl_inv_1, _2, _4, _8, snarl_buf_1, _2, _4, _8, snarl_tiehi and snarl_tielo, 26 snarl_tap, and 13, 15, 13 and 16 of snarl_fill_1, _2, _4 and _8 |
| total wirelength | 1145 um |
| detailed route violations | 0 |
| antenna violations | 0 |
| density after fill | Activ 4.41 %, GatPoly 1.69 %, Metal1 32.40 %, Metal2 25.35 %, Metal3 29.96 %, Metal4 31.57 %, Metal5 39.36 %, TopMetal1 45.92 %, TopMetal2 42.48 % |
| worst path, tt | 2.3714 ns, B_N[1] to E1 (max_delay 4.0 ns) |
| worst path, ss | 4.3512 ns, B_N[1] to E1, with 8 max_slew and 6 max_capacitance violations on the sum outputs of snarl_dxor2_1 |
| flow wall time on 2 cores | 71 s at commit e4f4829 (the flow alone, `taskset -c 0,1 make block`) |

![snarl_adder4 after routing and fill](doc/snarl_adder4_routed.png)

The picture is the routing view that the flow's final report draws (`make block` copies it to build/block/snarl_adder4_routed.png), from the run at commit e4f4829. The fill shapes on every metal cover most of the picture.

The figures are those that `make block` printed in the `.ci/run` of commit 075c360 below, held to 2 cores, except the flow's wall time. The Liberty of that commit moved the routing, so the density of Metal2 to Metal4 and the worst paths differ from the run at commit e4f4829, which the picture shows. signoff's routed check passes the block in DRC and LVS (268 devices match) and finds every drawn row cell but snarl_sdfrq_1 in it. Activ and GatPoly have no fill in the kit's fill rules, and Metal1 to Metal4 stay under the kit's 35 % minimum, so those density rules are listed (`block:density:*`), as are the ss slack and limit violations (`block:sta:ss:*`). At ss, 1.08 V and -40 C, which no Liberty covers, the block is far slower still and fails its max_delay. The STA figure has not yet been compared with an ngspice run of the same path (`block:sta_vs_ngspice`).

### Build and check times

`snarl build --all` took 32 s on 2 cores (`taskset -c 2,3`, GNU time, wall clock) at commit d49ca53, against a budget of 3 minutes. snarl_trc_1 and snarl_sdfrq_1 are routed from their stored placements, not searched, and `make cases` took 111 s in the same way.

The characterisation at three corners (`python3 -m snarl.liberty --all` under `taskset -c 0,1` with nothing else running, GNU time, wall clock) took 2200 s at commit a50f3b9, 1371 s of it for snarl_sdfrq_1, against budgets of 900 s and 450 s (signoff/pending, `liberty:logic_budget` and `liberty:flop_budget`). Earlier sessions measured 1982 s for the same command and 1027 s for the flip-flop alone (commits a10eb33 and 3632967), but times on this machine drift by a fifth or more between runs, so doc/cells.rst gives the cost by cell and by purpose from one run rather than a ratio. On one core at the typical corner, the combinational cells took 0.61 times the simulation time of commit 942c0c7 once the table transients took their largest step from their span. With its races under every side word and after a scan shift or a clock in reset (commit 516b0c8), snarl_sdfrq_1 alone took 1155 s on cores 0 and 1, against 1066 s for the races before, timed in turn on the same day (`python3 -m snarl.liberty snarl_sdfrq_1 -j 2`).

`.ci/run` on a clean clone of commit c03af3a, held to 2 cores with `taskset -c 0,1` and run with an empty HOME and `CI=true`, took 12 s to install and 2188 s for `make check` (36 min 40 s in all, against the limit of 60 minutes). Within the check, the characterisation at the typical and slow corners took 1016 s, 634 s of it for the flip-flop (as `python3 -m snarl.liberty` printed them), the block's flow 88 s (as `make block` printed it) and the unit tests 521 s (912 tests passed and eight listed misses). The same command on commit 411029b, with the same searches, had taken 43 min 10 s an hour earlier, so times on this machine moved by a sixth within the day. The builds and the two signoff runs were not timed apart. Its signoff run passed every liberty and arcs item of the 14 characterised cells at the three corners, and rebuilt on the typical and slow corners. The same command had taken 54 min 14 s at commit 075c360, when the machine ran slower (the flip-flop's 5290 transients of commit a50f3b9 took 1371 s then and 1066 s on the day of this run), so the two totals do not compare the commits. With the fast corner in CI, `.ci/run` at commit ba364f2 had taken 2510 s by the end of `make block`, 2323 s of it characterisation, with the unit tests and both signoff runs still to come, past the plan's 50 minutes, so CI leaves the fast corner out (signoff/pending, `ci:fast_corner`). The set and enable flip-flops and the studies are not built yet (`ci:two_core_budget`).

## Tools

| tool | used for |
| --- | --- |
| Python 3.11 with KLayout (klayout.db) | the synthesiser and the drawn GDS |
| OR-Tools | CP-SAT placement |
| ngspice | characterisation and the study benches |
| Magic | Magic views, and extraction inside signoff |
| Netgen | LVS inside signoff |
| Icarus Verilog | simulation of the Verilog models |
| Yosys | reading the block's netlist back with the Liberty, and the flow's synthesis step |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD | placing and routing the block |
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
