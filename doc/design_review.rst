Design review
=============

This is our record of the design review of the plan. Each finding has the case that fails, the fix now in the design and the test or run that covers it. Where the cover is not built yet, the row of ``signoff/pending`` that tracks it is named instead, so a finding can be closed by removing that row once its cover passes.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - R1
     - With cells routed on the 0.42 and 0.48 um router tracks, no track lies where a poly contact can sit 0.14 um from active (Cnt.e). The contacted gate pitch is 0.51 um, not 0.48 um.
     - serious
     - The synthesiser works on its own grid, derived from the rule table. Router tracks serve only the LEF and OpenROAD, and rails are 0.30 um wide.
     - ``tests/test_template.py``: a contact on every in-cell row and column, and a copied rule table with Cnt.e raised to 0.235 um fails naming Cnt.e. Signoff drc and abutment on the inverter and dcarry are not built yet (``snarl:drc:snarl_inv_1``, ``snarl:drc:snarl_dcarry_1``).
   * - R2
     - N2 and P2 share a poly column, so the A and A_N diffusions (P and P_N in the slice) end up 0.62 um apart. The narrowest placement leaves xp and xpn 0.64 um apart.
     - serious
     - The 1.0 um bound applies between an NMOS diffusion on one rail and a PMOS diffusion on the other. It is a hard placement constraint ranked ahead of width, and a gate pair may split into two columns.
     - Placer: ``tests/test_place.py`` and ``tests/test_layout.py`` (opposite-type diffusions at least 1.0 um apart on the drawn dxor2, a case at 0.99 um refused). Deck: not built yet (``snarl:spec:rail_drain_spacing``).
   * - R3
     - Characterisation with 10-step searches needs about 42 minutes on 2 cores, against the 15 minutes planned.
     - serious
     - Constraint searches start from the neighbouring point and bisect in 6 steps, with a 10 ps step from 0.5 ns before the edge. The fast corner leaves CI if that is still too slow.
     - Not built yet (``snarl:arcs``, ``ci:two_core_budget``).
   * - R4
     - The first injection campaign needs some 37,800 transients, 2 to 3 hours on 2 cores, and one adder run exceeds signoff's 30-minute limit.
     - serious
     - Critical charge at ss only, bracketed from the net's capacitance and bisected in 6 steps, one polarity, one ngspice process per net and one bench per cell. The planted fault gets its own cheap undriven bench.
     - Not built yet (``snarl:spec:adder_undetected``, ``ci:two_core_budget``).
   * - R5
     - The planned block leaves some row cells unused and ORFS deletes or resizes spare buffers and inverters, so signoff's routed check fails.
     - serious
     - Bit 0 is built from leaf cells, the scan-out passes every buffer and inverter drive, instances are dont_touch before the floorplan, and the flow stops if a listed cell is missing.
     - Not built yet (``snarl:routed``).
   * - R6
     - A verdict taken at one instant depends on that instant, because the checker's own delay appears as a short undetected interval in every correct slice.
     - serious
     - Strikes are classified from the whole waveform. Flagged and undetected must last longer than the capturing flip-flop's setup plus hold, and both durations are printed.
     - Not built yet (``snarl:spec:adder_undetected``).
   * - R7
     - Inner nodes of series stacks and weak pass levels stay where a push leaves them, so adder_undriven fails on a correct slice.
     - serious
     - Only nets that drive a gate or are cell outputs are judged, and stack nets are listed. A net counts as undriven if it is still on the wrong side 1 ns after a push past mid-rail.
     - Not built yet (``snarl:spec:adder_undriven``).
   * - R8
     - With N2 removed, the checker flags the fault in every word, so a fault entry on adder_undetected is never caught. A PMOS with no NMOS partner also crashed the planned placer.
     - serious
     - The patch edits the schematic, so layout and schematic lose N2 together. The placer leaves an empty slot, and the fault is caught by adder_undriven and table1_misses.
     - Placer: ``tests/test_place.py`` (dxor2 without N2 places with an empty slot). Fault entries: not built yet (``fault:dxor2_no_n2:adder_undriven``, ``fault:dxor2_no_n2:table1_misses``).
   * - R9
     - With ``legal`` on the cells, signoff's logic check applies no non-code word, so a model written as Z = A xor B passes although the transistors give Z = Z_N = 1 for A = A_N = 0.
     - serious
     - Functions are written in rail form over every input, and no cell carries ``legal``.
     - Model: ``tests/test_verilog.py`` (Verilog generated from the rail-form functions). The logic check itself is signoff's. The [[fault]] ``dxor2_xor_model`` writes Z = A ^ B into library.toml and fails signoff's item ``logic:snarl_dxor2_1/tt_1p20V_25C/verilog/Z``. The Liberty half is not built yet (``snarl:liberty``).
   * - R10
     - The kit platform draws 0.44 um Metal1 follow-pins, which over our 0.30 um rails leave 0.14 um to rail-side drains, short of M1.b. Its config.mk also names kit cells.
     - serious
     - The platform writer takes the follow-pin width from the template and replaces every kit cell name.
     - Not built yet (``snarl:routed``).
   * - R11
     - The checker tree read the error pairs before the result registers, so an upset in a result register leaves the error pair a code word.
     - serious
     - The tree reads the registered pairs, and the error arrives one cycle later.
     - Not built yet (``snarl:routed``).
   * - R12
     - The kit's rule file holds LBE_h as "No value", so a reader that checks every entry refuses the real kit.
     - minor
     - Only the rules SNARL uses are read and checked.
     - ``tests/test_rules.py``: a copy with M1_b set to "No value" fails naming M1.b, and the real file loads.
   * - R13
     - A bisection whose answer lies outside its bracket prints one of its ends as a result, for example x1.xp under the planted fault, which is wrong at zero charge.
     - minor
     - Both ends are simulated first, and a failed bracket is reported in words instead of a number.
     - Not built yet (``snarl:arcs``, ``snarl:spec:adder_undetected``).
   * - R14
     - Sums registered in enable flip-flops cannot be scanned.
     - minor
     - Results are registered in scan flip-flops and operands in enable flip-flops.
     - Not built yet (``snarl:routed``).
   * - R15
     - At 1.5 times a node-referred critical charge, S_N never crosses mid-rail, so every row reads masked.
     - minor
     - The critical charge is output-referred, and the strike is classified at 1.5 times that charge.
     - Not built yet (``snarl:spec:adder_undetected``).
   * - R16
     - Brute force over 8 pairs means about 2.6e9 placements, far too many for a test.
     - minor
     - An exact dynamic programme over (subset of pairs, last pair, orientation) is the reference.
     - ``tests/test_place.py``: the programme against brute force on 5 pairs and against CP-SAT on dxor2. The comparison on dcarry and trc is not built yet (``snarl:lvs:snarl_dcarry_1``, ``snarl:lvs:snarl_trc_1``).
   * - R17
     - Dropping the ties frees only about 0.05 um per rail, and a transmission gate needs 0.92 um of band to contact a split gate, so the flip-flop's fit on 3.36 um is unproven.
     - minor
     - The band holds two contact rows, the one-row band is built for comparison, and snarl_sdfrq_1 is placed and routed first as the feasibility case.
     - ``doc/template.rst`` records the band comparison in the next issue. Not built yet (``doc:template_bands``).

Second review
-------------

A second reading of the plan found four more cases. They come from reading only, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - S1
     - At 1.5 times the critical charge every adder strike can be masked, even with a dead checker, so adder_undetected passes without judging anything.
     - serious
     - Each net and word is classified at rising charges until the output stays wrong for longer than the window plus the checker's delay, and a strike counts as undetected at any charge.
     - Not built yet (``study:inject_charge_sweep``).
   * - S2
     - The two flip-flops of a dual-rail pair may abut in the block, which puts an NMOS diffusion of one rail about 0.94 um from a PMOS diffusion of the other.
     - serious
     - The rail-spacing deck runs on the routed block with the register pairs listed, and placement keeps the flip-flops of a pair apart.
     - Not built yet (``block:pair_spacing``).
   * - S3
     - The undriven bench can count a driven static latch node as undriven, because the push flips the forward inverter and the clocked feedback then holds the wrong value.
     - serious
     - A source holds the loop's other node at its stored level during the push and the 1 ns wait.
     - Not built yet (``study:undriven_latch_hold``).
   * - S4
     - One strike can meet both the flagged and the undetected condition, so its verdict depends on which is tested first.
     - serious
     - Undetected is tested before flagged, a strike that fits no outcome is an error, and snarl_trc_1 gets a delay target below the window at the slow corner.
     - Not built yet (``study:inject_outcome_order``).

Review of the routing retry
---------------------------

The synthesiser does not stop at the first placement any more. When the router
cannot finish, it opens 0.255 um gaps between columns and then asks CP-SAT for
the next placement, and it keeps the narrowest placement that routes. A fresh
reviewer was given the requirements and this change and looked for failing
cases. Its runs used the code before the fixes named below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - G1
     - The loop returned the first placement that routed, 4.80 um wide, although a placement it had not finished with routes snarl_dxor2_1 at 4.32 um.
     - serious
     - The loop goes on through the placements in order of width and keeps the narrowest routed one. It stops when the next placement is no narrower than the best.
     - ``snarl build snarl_dxor2_1`` gives 4.32 um, checked by the area figure in signoff's goals. The reviewer's search found nothing that routes at 3.84 um or less.
   * - G2
     - An AOI22 (one rail of the carry gate) does not route at all. The PMOS node between the two parallel pairs must cross the output's vertical Metal1, and a crossing in poly needs about 0.785 um from the gate to the contact. Even routed it would miss the 10.89 um2 of sg13g2_a22oi_1.
     - serious
     - Metal1 runs on two tracks over the NMOS active and three over the PMOS active, and a diffusion is contacted on one or more of them, so Metal1 crosses a diffusion on a track it leaves free.
     - ``tests/test_route.py::test_aoi22_routes_within_the_kit_area`` (2.88 x 3.36 um, 9.68 um2), and ``signoff run signoff/cases.toml`` (drc and lvs of ``snarl_aoi22``).
   * - G3
     - Excluding placements one at a time does not raise the width of a 16-device cell within 24 attempts, halves swapped between complementary inputs count as new placements, and a 32-device cell needs 18 to 33 s per placement.
     - serious
     - Widths are taken in whole sites, with up to four new placements of exactly each width from CP-SAT, one at a time. Signatures are written in nets, so interchangeable devices look alike, and placements equal under a mirror or a rail-pair swap that maps the circuit onto itself count once.
     - ``tests/test_place.py::test_mirror_and_rail_swap_count_once`` (both orders of the swap), ``tests/test_place.py::test_placements_of_an_exact_width``.
   * - G4
     - A gap opened at the cell's edge was centred away again, so the same failing grid was routed once more.
     - minor
     - Gaps are opened only at inner boundaries, and a single column stops the gap loop.
     - ``tests/test_layout.py::test_widen_opens_an_inner_boundary``.
   * - G5
     - The Metal1 area fix can grow a pad to 0.045 um from a piece of its own net, which M1.b catches and the own spacing check did not.
     - minor
     - Gaps within a net are closed again after the area fix, and the own check looks for notches and gaps inside each net too.
     - ``tests/test_layout.py::test_spacing_check_finds_a_notch_in_one_net``.
   * - G6
     - Only a routing failure started a retry. A pad under the area rule with no room to grow ended the build.
     - minor
     - Such a pad now opens a gap or moves to the next placement like a routing failure. Pin access on Metal2 tracks is measured and printed, not used to accept a layout.
     - ``snarl build snarl_dxor2_1`` reaches the retry on its way to 4.32 um. Track access is listed (``pins:via1_tracks``).
   * - G7
     - A long search prints nothing between the read and the draw lines.
     - minor
     - ``snarl build`` prints a line for every placement that CP-SAT gives and for every routing attempt, with its width, gaps, layers and outcome.
     - ``tests/test_layout.py::test_progress_line_per_placement``.
   * - G8
     - The first placement, and with it the whole layout, depends on the OR-Tools version, which pyproject left open.
     - minor
     - pyproject pins the versions of OR-Tools and KLayout.
     - ``tests/test_layout.py::test_build_is_byte_identical`` and signoff's rebuilt check on the committed LEF.

Review of the routing change
----------------------------

The plan's own review of Metal1 over the diffusion rows found R18 to R21 before
any code existed. Each was then worked as a case on the new router.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - R18
     - The checker as two AOI22 halves, each in its own least-width order and 0.60/1.12 um devices, side by side at 5.28 um. The crossing bound accepts it, and the router refuses it on poly and Metal1.
     - serious
     - The bound is stated as necessary, not sufficient, and routing decides. The search passes over the refused placement to further placements and widths, and the checker routes with the Metal2 fallback, which is listed (``synth:metal1_routing``).
     - ``tests/test_route.py::test_checker_halves_are_refused_and_passed_over``; ``signoff run signoff/cases.toml`` (drc and lvs of ``snarl_checker``).
   * - R19
     - An OAI22 with 0.60 um NMOS in gate order A B C D boxes the output and the inner node onto the one NMOS contact track, and does not route at its least width of 3.36 um. At 0.70 um the same order routes.
     - serious
     - ``snarl/template.py`` gives the contact tracks for each width (0.64 and 0.98 um), and doc/template.rst names sizing at 0.64 um or more as the first remedy.
     - ``tests/test_template.py::test_contact_tracks_either_side_of_each_threshold``, ``tests/test_route.py::test_oai22_in_gate_order`` (0.60 um refused, 0.70 um routed).
   * - R20
     - The retry at 18 to 33 s per placement on a 32-device cell would overrun 3 minutes for the library on 2 cores.
     - serious
     - Placements come one at a time and only when the ones already found do not route, the crossing bound joins CP-SAT only when the placement found without it breaks it, and the router gives up a negotiation that has not improved for 15 passes.
     - ``snarl build --all`` on 2 cores, in the README with its run.
   * - R21
     - An exhausted placement count stopped the build.
     - serious
     - After the widths run out on poly and Metal1, the same placements are routed with Metal2 as well, reported as a figure and covered by OBS in the LEF. Only a cell that routes in neither stops, with its name.
     - ``tests/test_route.py::test_metal2_route_when_the_count_is_zero``, ``tests/test_route.py::test_a_cell_that_routes_in_neither_is_named``.

Review of the tracks and the placement search
---------------------------------------------

A fresh reviewer was given the requirements and the first commit of the tracks,
the search and the Metal2 fallback, and built cells of its own against them
(flip-flop and latch cores, a full adder, folded and unequal devices). Its runs
used the code before the fixes named below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - H1
     - A 22-device transmission-gate flip-flop stopped the build after 4 minutes with "least width not proven" from a search of one fixed width, before the Metal2 fallback ran.
     - serious
     - Within a window of one site count any feasible placement is taken. A search that finds none within its deterministic limit is reported and ends that width, and the search goes on.
     - ``tests/test_route.py::test_unresolved_width_search_moves_on``.
   * - H2
     - After an odd number of gaps, the "slack on the left" state of a C-element core put its last diffusion 0.100 um from the cell edge, which the abutment check refuses (Act.b).
     - serious
     - Each alignment shifts by the slack of its own side, as measured, not by the other side's.
     - ``tests/test_route.py::test_every_chain_state_keeps_both_end_margins``.
   * - H3
     - Two series stacks of three: the middle gate, 0.31 um from one neighbour and 0.51 um from the other, has no column where its poly pad keeps Gat.b, so every least-width placement fails on that net.
     - serious
     - No CP-SAT rule. The router refuses such a placement in its first pass, and the gap that the chain then opens frees a column beside the gate.
     - ``tests/test_route.py::test_gate_boxed_at_series_pitch_routes_after_a_gap`` (``snarl_stack3`` at 2.40 um on Metal1).
   * - H4
     - The crossing bound was added whenever it could bind in principle, never bound in practice, and doubled the solve time of a 28-device cell while worsening its density.
     - minor
     - The bound joins CP-SAT only when the placement found without it breaks it.
     - ``tests/test_place.py::test_crossing_bound_moves_the_placement``.
   * - H5
     - All placements of a width were solved before the first was routed, so a flip-flop printed nothing for a minute and three of four solves were wasted on cells that route at once.
     - minor
     - Placements are asked for one at a time, each with a progress line, and the choice of placements with crossed split gates is made once per cell.
     - ``tests/test_layout.py::test_progress_line_per_placement``.
   * - H6
     - The commit left the strict xfail of the AOI22 passing, so the unit tests failed, and the pending rows of both synthesiser findings were out of date.
     - minor
     - The test is plain, and the rows are gone.
     - ``make check``.
   * - H7
     - A NAND2 with three-finger devices and a transmission-gate latch route only with Metal2.
     - minor
     - None yet. The NAND2's 0.50 um NMOS fingers hold one contact track each (R19), and the latch has the split-gate crossings of the MUX2. Both are listed.
     - ``case_nand2_3f`` in ``signoff/cases.toml``, listed as ``synth:metal1_routing``.


Review of the band choice and the flip-flop placement
-----------------------------------------------------

The one-row gate band, the new column pairing, whole stages and the pad pitch beside
split-gate columns were given to a fresh reviewer with the plan's requirements only.
The reviewer built both bands through signoff's drc, lvs and abutment, ran CP-SAT
against the exact programme on 204 random cells per band, and found the faults
below. Everything else the reviewer tried held.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - J1
     - Whole stages were a hard constraint ahead of width. A mirror carry followed by a two-finger inverter placed at 4.90 um where the free order gives 4.39 um, and 7 of 204 random cells got wider. The exact programme had the same rule, so no test saw it.
     - serious
     - Width is solved on the free order. Whole stages are only asked for among the placements of that width, and the exact programme reports the free width.
     - ``tests/test_place.py::test_whole_stages_never_cost_width``.
   * - J2
     - Pairing on a shared output is greedy. A one-stage gate of 14 devices is 5.61 um wide, against 4.68 um with pairing on gate nets alone (6 of 204 random cells wider, 9 narrower).
     - minor
     - None yet. No library or gate-suite cell is affected. Listed as ``synth:pairing_width``.
     - ``tests/test_place.py::test_shared_net_pairing_costs_no_width``, a listed miss.
   * - J3
     - A flop input named ``preset`` or ``clear`` passed the library check and was refused by the Verilog writer only after placement and routing.
     - minor
     - The library check refuses it.
     - ``tests/test_netlist.py::test_flop_pin_named_as_a_model_signal_is_refused_early``.
   * - J4
     - snarl_sdfrq_1 on the one-row band with free order raised "least width not proven" instead of falling back.
     - minor
     - None. snarl_sdfrq_1 is built from its stored placement, which has split-gate columns, so it is not built on the one-row band. Listed as ``doc:template_bands``.
     - none


Review of the characteriser
---------------------------

The characteriser, the Liberty reader, the Verilog path delays and the kit comparison
were given to a fresh reviewer with the plan's characterisation requirements only. The
reviewer wrote a failing test for each fault below, several of them on real ngspice
runs of the extracted cells. The search's bracket, the units, OpenSTA's reading of the
three files, the Verilog delays' table entries, the side states of the carry gate and
the XOR, and the reproducibility of a rebuild held.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - The energy of a rising output depended on the window and went negative. On snarl_dcarry_1 A_N to CO at the fastest slew and 0.3 pF it read -9.5 fJ and +8.3 fJ at one and four times the window, because the supply current at the window's end, still charging the load, was taken as leakage over the whole window, and the load's full C VDD^2 was taken off an output that the settle check let stop 2 % short.
     - serious
     - Leakage is the operating-point current of the state before the edge up to the ramp's middle and of the state after it from there on, each from an operating point of its own, and the load's energy is C VDD times the swing it made. The case now reads 10.33 fJ at one, four and sixteen times the window.
     - ``tests/test_characterise.py::test_rise_energy_does_not_depend_on_the_window`` and ``test_energy_takes_off_only_the_charge_the_load_received``.
   * - K2
     - The energy of snarl_dxor2_1 A to Z falling grows with the window, 17, 30 and 46 fJ at four, sixteen and sixty-four times it, because the NMOS pass device leaves xpn near 0.69 V and the restoring inverter draws a current that decays over tens of nanoseconds.
     - serious
     - None in the characteriser. The tail belongs to the cell, whose pass levels also cost it its speed and leakage, and the Liberty holds the energy within the window that the table's point gives. Listed as ``liberty:dxor2_energy_tail`` and ``cells:dxor2_pass_levels``.
     - ``tests/test_characterise.py::test_dxor2_fall_energy_does_not_depend_on_the_window``, a listed miss.
   * - K3
     - max_capacitance returned the largest load of the tables when the transition stayed below the limit, an end of the search's bracket.
     - serious
     - No max_capacitance was written then, and a comment on the pin said in words how far the transition got. B1 replaced this with the largest load of the tables, named as such.
     - ``tests/test_characterise.py::test_max_capacitance_inside_and_past_the_table``.
   * - K4
     - The committed Liberty files came from an older writer.
     - minor
     - They are rebuilt with the characteriser of the commit that holds them, and signoff's rebuilt check holds them to a fresh run.
     - ``signoff run signoff/snarl.toml`` (rebuilt).
   * - K5
     - Every failed point was run again with a longer window, so a settled point whose delay measure failed passed on its second try.
     - serious
     - Only a point whose output has not settled is run again. Any other failure stops the run.
     - ``tests/test_characterise.py::test_a_failed_measure_stops_the_run_with_cell_arc_and_point`` and ``test_an_unsettled_point_is_tried_again_a_fixed_number_of_times``.
   * - K6
     - ngspice prints a failed alter on stderr only and exits 0, and the characteriser read stderr after the end mark, so the error went unseen.
     - minor
     - An error line on stderr stops the run, except a measure's own complaint, which stdout repeats for its point.
     - ``tests/test_characterise.py::test_an_error_on_stderr_stops_the_run``.
   * - K7
     - The slew table takes the slew of the side state with the longest delay, and another state with a 0.5 % shorter delay can have a slower edge (snarl_dcarry_1 C_N to CO, 197.6 against 231.9 ps at 1.263 ns and 1 fF).
     - minor
     - None. Signoff's arcs check holds the slew to the state of the slowest delay, and a static timer pairs each delay with its own slew.
     - ``signoff run signoff/snarl.toml`` (arcs).
   * - K8
     - The kit comparison was missing from doc/cells.rst, and its XOR leakage sets our mean over sixteen words, twelve of them no code word, against the kit's mean over four.
     - minor
     - The table is in doc/cells.rst, and the text says which words each mean covers.
     - doc/cells.rst.
   * - K9
     - A table value of nan was read as a number and written into a Verilog path delay.
     - minor
     - The reader refuses a number that is not finite.
     - ``tests/test_liberty_read.py::test_non_finite_number_is_refused``.

The reviewer also saw that a run of some cells wrote a one-cell library over build/lib,
which now only a run with ``--all`` does, and that an event switching both outputs of a
dual-rail cell put its whole energy into each output's arc, which is now shared among
the outputs that switched.

Review of the pin, block and flip-flop constraint changes
--------------------------------------------------------

Before the routed block and the flip-flops' Liberty, the plan gained a pin rule (a
Via1 on a Metal2 track, and a track of each pin's own), antenna areas in the LEF and
a constraint search for the flip-flops. A reviewer worked cases through those parts
with the kit's sg13g2_dfrbpq_1 schematic standing in for our flip-flops in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - P1
     - The kit's dfrbpq_1 at tt fails to capture at 91.6 ps of setup and captures at 91.8 ps, where clock to Q is 307 ps against 167 ps with ample setup (602 against 257 ps at ss). A setup stated at the edge of failure starts the next stage 140 to 345 ps late in a block closed at zero slack.
     - serious
     - A constraint is the least setup, hold, recovery or removal at which Q is correct with no glitch and clock to Q is pushed out by no more than the criterion of signoff's arcs check. The criterion lives in one function, and the failure edge is searched too.
     - ``tests/test_flop.py::test_every_constraint_lies_above_where_the_flop_fails`` holds every constraint of the committed Liberty above the failure edge written beside it, at each corner, and ``test_working_just_inside_and_past_the_push_out`` holds the criterion. signoff's arcs check passed every constraint of snarl_sdfrq_1 at its own point at three corners (commit 5d8041a). ``tests/test_kit_second_run.py`` runs the kit's sg13g2_sdfrbpq_1 through the same search.
   * - P2
     - At tt the setup moves from 91.7 ps to about 242 ps between the first two data slews, so a 100 ps bracket around the neighbouring point has both ends failing and no sequential Liberty can be written.
     - serious
     - Each point is bracketed around the value extrapolated from the two points before it on its axis, the bracket is doubled until its ends disagree, and bisection runs to 1.6 ps.
     - ``tests/test_flop.py::test_answer_that_jumps_past_200_ps_between_grid_points_is_found`` and the bracket tests beside it (known answer, a bracket that never closes names the point, the count of steps).
   * - P3
     - A strike on x2.xp of the fault-free slice leaves S_N wrong beside a code word for 83 ps at tt, about the checker's own delay, which is longer than the flip-flop's setup plus hold window, so adder_undetected fails on a correct design.
     - serious
     - Undetected means an output pair holds the wrong code word, both rails flipped, while the checker's pair is a code word for longer than the window. A single wrong rail is a non-code pair, which the block's checker tree flags once registered.
     - Not built yet (``snarl:spec:adder_undetected``, ``study:inject_outcome_order``).
   * - P4
     - signoff's routed check judges neither antennas nor density, and a 4-bit block inside a 17.5 um core margin holds about 4 % Activ against the kit's 35 % minimum, while the library has no antenna diode cell.
     - serious
     - The block flow fails on any violation that OpenROAD's check_antennas reports, runs the kit's fill and then its density rules on the final GDS and prints each layer's density. What the block cannot meet is a pending row with its figures. The LEF now carries ANTENNAGATEAREA and ANTENNADIFFAREA on the signal pins for OpenROAD's antenna repair.
     - Block: ``make block`` (block/report.py) with ``tests/test_block_checks.py`` (the antenna step fails on a committed report with one violation and on a garbled one, and the density step fails on a small layout with too little Metal1, naming the layer and its density). The densities that snarl_adder4 cannot meet are the pending rows ``block:density:*``. LEF: ``tests/test_lef.py`` (snarl_inv_1's A at 0.2366 um2 and Y from the drawn Activ, each against a hand calculation).
   * - P5
     - snarl_dcarry_1 has ten pins on eleven tracks. Ten own tracks leave one, which would need a landing from every pin, but a track holds at most seven Via1 between the rails, and widening to 14 sites breaks the 21.77 um2 goal.
     - minor
     - The own track is the rule, and a second track is asked for only where a cell has at least twice as many tracks as signal pins. The width search stops at the area goal.
     - ``snarl build`` prints tracks and own tracks of every pin; the README's pin table and doc/template.rst give snarl_dcarry_1 at 5.28 um with an own track for each pin. ``tests/test_pins.py`` and ``tests/test_goals.py``.

Review of the pin access change
-------------------------------

The pads on the Metal2 tracks, the pin counter, the Metal2 corridors and the area
goals of the width search were given to a fresh reviewer with the plan's pin rule
only. The reviewer wrote a failing test for each case below. The Via1 landing agreed
with a brute-force fit on 300 random Metal1 shapes, an x mirror of two gates kept every
own track a track, and the router's pads agreed with the counter on 25 cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - cover
   * - T1
     - The kit's LEF read with ``SIZE -1.44 BY 3.78`` (or 0, nan, inf) gave a negative goal width, and the width search quietly stopped at the least width.
     - serious
     - A SIZE that is not a finite length above 0 is refused, naming the macro.
     - ``tests/test_review_pins.py::test_size_that_is_no_length_fails`` and ``test_negative_goal_width_is_refused``.
   * - T2
     - A last macro without its END line was dropped, so its cell's goal failed with the wrong message.
     - minor
     - A MACRO line without its END is refused.
     - ``tests/test_review_pins.py::test_truncated_or_repeated_macro_fails``.
   * - T3
     - A macro defined twice kept the last SIZE.
     - minor
     - A macro defined twice is refused.
     - ``tests/test_review_pins.py::test_truncated_or_repeated_macro_fails``.
   * - T4
     - ``shortfalls`` with ``need=0`` applied the width's own rule.
     - minor
     - Only a need of None takes the width's rule.
     - ``tests/test_review_pins.py::test_shortfalls_with_need_zero_asks_only_the_own_track``.
   * - T5
     - A width that is no whole number of sites (0.24 or 0.72 um) got a track on its right edge.
     - minor
     - A track keeps the track offset from both edges.
     - ``tests/test_review_pins.py::test_no_track_on_the_cell_edge``.
   * - T6
     - snarl_buf_1 at 1.92 um has four tracks for two pins, so the rule asks two tracks of each, and each pin gets one. Its goal of 7.26 um2 allows no wider cell. The patient negotiation and a gap did not route two tracks per pin either.
     - serious
     - None yet. Each pin has a track of its own, and the second track is listed as ``pins:second_track:snarl_buf_1``.
     - ``tests/test_review_pins.py::test_buf_1_gives_every_pin_two_tracks``, a listed miss.
   * - T7
     - case_nand2_3f is already past its goal at the least width, so the cap left one width to try, and with nothing routing there on the tracks its pads went off the tracks.
     - minor
     - A cell past its goal at the least width searches the widths it would search without a goal.
     - ``tests/test_route.py::test_cell_past_its_goal_searches_as_without_one``.

Review of the routed block
--------------------------

snarl_adder4 is the first block that OpenROAD-flow-scripts places and routes with our
cells alone, on a platform that block/platform.py writes from the kit's. B1 to B3 came
up while the flow was first run. A fresh reviewer was then given the requirements and
the first commit of the block (467b68e), ran the flow again into a folder of its own
and found B4 to B10, each with a test in ``tests/test_review_block.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - B1
     - CTS stopped with CTS-0111 on snarl_buf_2, because no inverter or buffer had a max_capacitance at tt. The fix of K3 wrote none where the output transition stays below 1.263 ns up to the largest load.
     - serious
     - The largest load of the tables is written there, as the kit's Liberty does for sg13g2_buf_1 (0.3 pF), with a comment on the pin that says how far the transition got. This replaces the fix of K3.
     - ``tests/test_characterise.py::test_max_capacitance_inside_and_past_the_table``; the block's CTS step in ``make block``.
   * - B2
     - global_connect skips instances marked dont_touch, so every logic cell's VDD and VSS would have stayed unconnected.
     - serious
     - The floorplan hook (block/dont_touch.tcl) joins the supplies first and then marks every instance and signal net dont_touch. The supply nets are left free for the PDN.
     - signoff's routed lvs on the block (268 devices match).
   * - B3
     - The flow's density_fill covers only the core, so the 17.5 um margin under the power ring held no fill and every metal stayed under 11 %. Filling the die before the flow's own fill put the two passes' shapes too close (M2Fil.a1, M3Fil.b, M4Fil.a1 and M5Fil.b in signoff's drc).
     - serious
     - The kit's fill rules are run once over the whole die (block/fill.tcl), in place of the flow's fill. Metal5 now passes and Metal1 to Metal4 rose to between 25 and 33 %. What is still short is listed (``block:density:*``).
     - signoff's routed drc; the density lines of ``make block``.
   * - B4
     - With a Liberty that lacks snarl_dxor2_1, STA timed the block in silence and the ss figure fell from 4.405 to 1.857 ns.
     - serious
     - Before each corner's STA, every placed cell but the tap and fills must be a cell of that corner's Liberty, or the block fails naming it.
     - ``tests/test_review_block.py::test_sta_refuses_a_liberty_that_lacks_a_placed_cell``.
   * - B5
     - ``make block`` passed while the ss path was 0.405 ns over the 4.0 ns max_delay, with eight max_slew and eight max_capacitance violations on the sum outputs, none of them printed.
     - serious
     - Slack and the max_slew, max_capacitance and max_fanout violators are read at every corner, an unread line fails, and each miss is failed unless a pending row lists it (``block:sta:ss:*``).
     - ``tests/test_review_block.py::test_ss_timing_misses_are_failed_or_listed``; ``tests/test_block_report.py`` (limit checks).
   * - B6
     - ``tapcell -distance 15`` staggers one tap per 30 um over pairs of rows and puts none at the row ends, so a cell in row 1 was 29.28 um from its row's only tap.
     - minor
     - The tap is also the end cap, so every row starts and ends with one and the stagger fills in between.
     - ``tests/test_review_block.py::test_every_row_has_a_tap_within_15_um_of_every_cell``.
   * - B7
     - A pending density row was matched by its key alone, so a row whose figure no longer matched the run still counted as listed.
     - minor
     - A listed density, slack or limit miss must quote the run's figure in its row, or the block fails.
     - ``tests/test_review_block.py::test_pending_density_row_with_wrong_figures_fails``; ``tests/test_block_report.py::test_a_listed_row_must_give_the_figure_of_the_run``.
   * - B8
     - The M1.j row said the kit's fill placed 101 shapes on seven layers. The run placed 100 on six, none of them on Metal1.
     - minor
     - The row was written again after B3, with the run's figure, which B7 now holds to the run.
     - As B7.
   * - B9
     - The TopMetal tracks were typed into block/platform.py, with offsets of 1.64 um where the kit has 1.46 um, and fastroute.tcl was the kit's two lines typed again.
     - minor
     - Both are taken from the kit's files at run time.
     - ``tests/test_review_block.py::test_top_metal_tracks_are_the_kits``.
   * - B10
     - The comment on the CTS buffer said only snarl_buf_1 had a max_capacitance, which B1 made untrue.
     - minor
     - The CTS buffer setting and its comment are gone, as every buffer now has a limit.
     - None needed.

Review of the flip-flop Liberty
-------------------------------

snarl_sdfrq_1 is the first cell with setup, hold, recovery, removal and pulse width
tables. A fresh reviewer was given the requirements of its Liberty and Verilog and
the change as merged at commit 3f67f30, ran the characteriser's own trials in
ngspice at other simulator settings, windows and points, and found F1 to F9. Each
has a case in ``tests/test_review_flop.py``, with the scripts and logs of the runs
behind them in ``tests/cases/review_flop/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - F1
     - Probes ran with a 50 ps largest step. Judged with the tables' options and a 10 ps step, the stated setup of D rising at tt (138.3 ps at both slews 0.0186 ns) pushed Q out by 13.0 %, and setup of D falling, hold of D falling and recovery by 11 to 14 %. The RN pulse stated at 405.9 ps did not clear Q at all.
     - serious
     - Probes take a 10 ps largest step, and the upper end of every bracket is probed again with the tables' options against a delay with ample margin taken with the same options. Where it fails there, the search goes on upward with those options. The run time grew from 388 to 1027 s on 2 cores and is listed (``liberty:flop_budget``).
     - ``tests/test_review_flop.py::test_stated_constraint_holds_with_a_10_ps_step`` (four constraints) and ``test_stated_clear_pulse_clears_with_a_10_ps_step``; ``tests/test_flop.py::test_stated_constraint_holds_with_the_tables_options_in_both_orders`` and ``test_failure_edge_lies_above_a_margin_seen_wrong_with_the_tables_options``.
   * - F2
     - Between their points the 3 by 3 tables read below the least working value by linear interpolation. At tt with D at 0.0186 ns and CLK at 0.0966 ns, hold of D falling reads -3.7 ps, where Q is pushed out by 11.5 %, and setup of D rising at D 0.6408 ns reads 335.1 ps, where Q is pushed out by 19.8 %.
     - serious
     - At first none within the plan's 3 by 3 tables. Since Q3 the centre of every cell is searched and the cell's corners raised where interpolation reads low there, which mends hold of D falling. The other two cases lie on a cell's edge away from its centre and stay listed with their figures (``liberty:sdfrq_between_points``).
     - ``tests/test_review_flop.py::test_interpolated_constraint_holds_between_grid_points`` (four cases), two passing and two listed misses.
   * - F3
     - A switching race was judged only 1.5 reference delays after its last edge and never for a return after Q's crossing. RN low for 217.5 ps with CLK high held, and then Q climbed back by 17 % of the swing, because the master was never cleared.
     - serious
     - After Q comes within 2 % of its new rail, its return towards the old level is judged with ``standing()``, and a probe runs for at least the settling time after its last edge (``judged_for()``). A return that was not measured stops the run.
     - ``tests/test_review_flop.py::test_clear_pulse_that_holds_leaves_q_low`` (217.5 ps must not hold, and at the stated width Q stays low for 3 ns); ``tests/test_flop.py::test_runt_after_the_crossing_just_inside_and_past_the_glitch``, ``test_runt_is_measured_from_the_arrival_on_the_rail``, ``test_switching_probe_is_judged_until_the_master_has_settled`` and ``test_outcome_refuses_a_start_that_was_not_reached_or_not_measured``.
   * - F4
     - The Verilog model took negative hold and recovery limits but stored from the pins themselves. With RN released 100 ps after CLK, which the recovery of -164 ps allows, the cell stores D and the model kept the clear. With D rising 100 ps before CLK inside the negative hold, the cell keeps 0 and the model stored 1.
     - serious
     - The state is stored from the delayed copies that ``$setuphold`` and ``$recrem`` drive, as in the kit's models, and Yosys reads plain copies under ``SYNTHESIS``. Icarus, the one Verilog simulator here, makes the delayed copies plain copies, so the two cases still fail in it and are listed (``view:verilog_negative_checks``).
     - ``tests/test_verilog_flop.py::test_state_follows_the_delayed_copies`` and ``test_yosys_reads_the_model``; the two ``test_model_captures_*`` cases of ``tests/test_review_flop.py``, listed misses.
   * - F5
     - The clock-to-Q ``rise_power`` at tt, clock slew 0.0186 ns and 0.3 pF was -7.89 fJ, where a longer window gives 13.50 fJ. The leakage taken off a window came from the supply current at its end, which still carried the load's charging tail.
     - serious
     - The leakage of a window comes from the operating points of the states before and after its edge. The ``rise_power`` there is now 13.58 fJ.
     - ``tests/test_review_flop.py::test_clock_to_q_rise_energy_at_the_largest_load_is_that_of_a_settled_window``; ``tests/test_flop.py::test_window_leakage_comes_from_the_states_before_and_after_the_edge`` and ``test_energy_of_every_clock_and_clear_arc_is_positive``.
   * - F6
     - Three of the project's tests failed on the merged tree. The kit's flip-flop in our testbench called a function that the characteriser no longer had, and the Verilog delay test looked for ``cell_rise`` in the flop's constraint groups.
     - serious
     - Both kit tests go through the characteriser's own tasks, and the Verilog delay test takes the combinational groups, as ``tests/test_verilog_flop.py`` holds the flop's entries.
     - ``tests/test_kit_second_run.py`` and ``tests/test_verilog.py`` in ``.ci/run``.
   * - F7
     - On a made-up cell that is wrong from 125 to 140 ps and late below, the constraint came out at 140.3 ps but the failure edge at 99.0 ps.
     - minor
     - The failure search starts from the highest margin seen wrong, and the stated edge lies above every probe that saw Q wrong.
     - ``tests/test_review_flop.py::test_failure_edge_is_not_below_a_margin_where_q_was_seen_wrong``; ``tests/test_flop.py::test_failure_edge_lies_above_every_margin_seen_wrong``.
   * - F8
     - The characteriser took a clear of two pins (``!RN & !SE``), holding SE high as the released level in every trial, and a clear on D, leaving out D's races.
     - minor
     - ``read_flop`` refuses a clear of more than one pin, or of a pin that ``next_state`` uses, naming the cell.
     - ``tests/test_review_flop.py::test_clear_sharing_a_pin_with_next_state_is_refused_with_the_cell_named``; ``tests/test_flop.py::test_clear_that_the_races_cannot_release_alone_is_refused``.
   * - F9
     - The README had neither the flip-flop's run time nor a ``.ci/run`` time measured with it.
     - minor
     - Both are in the README's build and check times, with their commits.
     - The README.
   * - F10
     - Tables held in one side word and history. Setup ran 38 % short with the other data pin high.
     - serious
     - Races run under every side word, SE after a scan shift, recovery after a clock in reset.
     - ``test_review_flop.py`` input-state cases.

Review of the characterisation cost
-----------------------------------

Before characterisation was made cheaper, the plan's own review worked the cost and
the constraint searches through against the measured run times and the kit's
``sg13g2_dfrbpq_1`` Liberty. Q1, Q2, Q3 and Q5 concern the characteriser and are
answered here. Q4 concerns the registered block and is answered with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - Q1
     - The plan's characterisation budget did not add up. At 35 core-seconds per combinational cell and corner and 685 per flip-flop and corner, CI with the set and enable flip-flops would take about 65 minutes on 2 cores.
     - serious
     - Table transients take their largest step from their span, at most 25 ps for the combinational tables and 50 ps for the flip-flop's long transients. The constraint searches close on the push-out with a root finder, and the failure edge is searched at one point of every table at tt only.
     - ``tests/test_table_step.py`` (one table point of each cell kind again at 10 ps); the measured run times in the README and ``ci:two_core_budget``; ``liberty:flop_budget`` where the flip-flop is still over its share.
   * - Q2
     - The failure edge cannot come from the probes of a push-out search, because where the doubling stops on a late but right Q no probe below it saw Q wrong, and where the low end is wrong there is no push-out to close on.
     - serious
     - A probe at which Q is wrong counts as a push-out over its whole window (``push_out()``). The failure edge is searched to 5 ps at one point of every table at tt, and elsewhere the Liberty comment gives the greatest margin at which the search saw the constraint fail.
     - ``tests/test_flop.py``: ``test_push_out_just_inside_and_past_the_criterion``, ``test_root_finder_with_a_failure_just_past_the_crossing``, ``test_point_without_the_edge_gives_the_greatest_margin_seen_failing`` and ``test_every_constraint_lies_above_where_the_flop_fails`` on the committed Liberty at three corners.
   * - Q3
     - On a concave axis the chord between two grid points reads below the least working value at a cell's centre, so STA can time a register with a setup or hold that pushes Q out past the criterion.
     - serious
     - After the grid, the least working value at the centre of every table cell is searched with the tables' options, and where interpolation reads below it the cell's four corners are raised by the shortfall. Centres that a raise moves are probed again. Points on a cell's edge away from its centre can still read low, and two such cases are listed (``liberty:sdfrq_between_points``).
     - ``tests/test_flop_centres.py`` (every centre of the committed tables at tt and ss, and a 10.5 % push-out that its judge must refuse); ``tests/test_flop.py`` centre cases, among them a centre 10.5 % late that must be raised; ``tests/test_review_flop.py::test_interpolated_constraint_holds_between_grid_points``, one case passing and two listed.
   * - Q5
     - Neither Brent's method nor regula falsi with the Illinois step is bounded by bisection's probe count.
     - minor
     - Probes come in pairs, and the second of a pair bisects where the first has not halved the bracket.
     - ``tests/test_flop.py``: ``test_root_finder_on_an_adversarial_curve_stays_within_twice_bisection`` and ``test_root_finder_on_a_smooth_curve_takes_fewer_probes_than_bisection``.

Review of the constraint search
-------------------------------

The root finder, the failure edge at one point of every table and the centre searches
were given to a fresh reviewer with the plan's requirements only, at commit f13b982.
The reviewer drove the searches with made-up cells through their generator protocol,
ran 300,000 random figures through the root finder, and ran centre searches of
``snarl_sdfrq_1`` in ngspice, and found C1 to C5. Each has a case in
``tests/test_review_search.py``, which failed on that commit and passes after the fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - C1
     - A widening step taken a resolution past the line through two ends could grow the reach by as little as 1.25 times a step, so ten steps reached about 48 ps where doubling reaches 3.3 ns. On a convex push-out crossing at 300 ps from a guess of 10 ps, the search stopped at 275.5 to 296.2 ps, still saying "10 doublings".
     - serious
     - The reach doubles with every probe whether or not the probe went to the line's crossing, and the last probe goes to the whole reach.
     - ``test_widening_reaches_as_far_as_doubling_on_a_convex_push_out``
   * - C2
     - The centres probed in the last of the four rounds were never checked, so a run whose fourth round held everywhere still stopped, saying the centres had moved.
     - minor
     - A last check follows the last round.
     - ``test_centres_that_hold_in_the_last_round_are_accepted``
   * - C3
     - Values were written to 6 significant digits rounded to nearest, so a raised cell could read 0.225 fs below the value that held at its centre.
     - minor
     - Constraint values are written rounded up.
     - ``test_written_raise_reads_at_least_the_centre_value``
   * - C4
     - A runt that was not a number counted as a plain failure, and the search went on.
     - minor
     - ``push_out()`` passes such a figure on as nan, and the root finder stops with the point named.
     - ``test_garbled_runt_stops_the_search``
   * - C5
     - A wrong Q scored 0.45 at 116 ps, below a right Q at 118 ps with a runt of 1.022 that scored 0.92, so the figure was not monotonic across the failure edge.
     - minor
     - A wrong Q scores at least the whole swing over the glitch, and a runt counts at most the whole swing, so no right Q scores above a wrong one.
     - ``test_wrong_q_scores_at_least_a_right_q_with_a_runt``

Review of the input states and histories
----------------------------------------

The constraint races of ``snarl_sdfrq_1`` now run under every word of the other
data pins, with a scan shift before the races of ``SE`` and a clock pulse in the
clear before recovery and removal, and a race file tells the characteriser which
races to search, check or leave out. A fresh reviewer was given the requirements
and this change before its Liberty was regenerated, read the code and the race
file, and ran about 15 minutes of ngspice on the extracted netlist with its own
bisection to 1 ps, and found S1 to S8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - S1
     - A 0 stored by a clock edge, captured through ``D`` or shifted in through ``SI``, leaves other charge than the clear, from which the races start. At tt with both slews at 0.0186 ns, hold of ``D`` falling after a 0 shifted in needs 6.4 ps more than its table, which pushes ``Q`` out by 12.9 %.
     - serious
     - None in this change. A run of every race with those histories, and with recovery and removal under every word that stores 1, kept 60 of 82 races, 43 of them checked, and characterisation with them took 1821 s on two cores against 1066 s, over the tenth that the budget allows. Listed (``liberty:sdfrq_input_states``).
     - ``tests/test_review_flop.py::test_stated_hold_of_d_falling_holds_after_a_0_shifted_in``, a listed miss.
   * - S2
     - The race file was not tied to what it was planned on. A file with the roles of one table swapped, a negative distance or text after a name was read as it stood, and a change to the layout would have kept the old roles.
     - serious
     - The file carries a fingerprint of the extracted netlist and of the search's settings, a race left out must carry a distance past the margin, and no other line may carry anything after its race.
     - ``tests/test_flop.py``: ``test_garbled_race_file_is_refused``, ``test_race_file_of_another_netlist_is_refused``, ``test_fingerprint_follows_the_netlist_and_the_search_settings`` and ``test_race_file_was_planned_on_this_netlist_and_search``.
   * - S3
     - The Liberty, the Verilog timing checks and the documents were not regenerated, and the kit's second run and the centre test expected one race a table.
     - serious
     - All are regenerated, and the kit's second run takes the race with the scan pins low from the clear, as its figures were measured.
     - ``tests/test_kit_second_run.py``, ``tests/test_flop_centres.py`` and signoff's rebuilt check in CI.
   * - S4
     - The cost of the change was not measured.
     - serious
     - Measured on two cores, 1155 s against 1066 s for the races before, 8.3 % more.
     - doc/cells.rst and ``liberty:flop_budget``.
   * - S5
     - A race is left out on its distance at the grid points, and left-out races are never probed at the cell centres.
     - minor
     - No change to the characteriser. The centre test re-simulates every race, left out or not.
     - ``tests/test_flop_centres.py`` at tt and ss, every centre of every race.
   * - S6
     - A race can be left out for its distance below a checked race, whose stated value in a later run is the searched race's value or its own upward search, not its value in the run of every race.
     - minor
     - None needed. A checked race's stated value lies within one resolution of its least working value or above it, and the margin is two resolutions, so a race left out still lies below the stated value.
     - ``tests/test_flop.py::test_plan_leaves_out_a_race_just_past_the_margin_and_checks_one_just_inside``.
   * - S7
     - Recovery and removal ran in one word of the data pins, with no run to show that the others cannot be worse.
     - minor
     - The run of every race under S1 took every word that stores 1. The other words came within 1.7 ps of the usual one, inside the search's resolution, so they are checked races, which the budget does not allow (``liberty:sdfrq_input_states``).
     - The run of every race named under S1.
   * - S8
     - ``--every-race`` at some corners wrote a race file that every later run at the other corners refused.
     - minor
     - ``--every-race`` takes no ``--corner``.
     - ``tests/test_flop.py::test_every_race_run_at_some_corners_is_refused``.
