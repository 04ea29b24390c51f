Cells
=====

Every SNARL cell starts as a hand-written schematic in ``cells/CELL.sp`` and an
entry in ``cells/library.toml``. The schematic holds the transistors, written as
calls of the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` models in the same form
as the kit's own netlists. The library entry holds what the schematic cannot say:
which ports are inputs and outputs, the logic function of each output, the nets
that form complementary rails, and the nets that are labelled in the layout.
``snarl/netlist.py`` reads both and refuses a cell that the synthesiser cannot
build, and ``snarl/verilog.py`` writes the Verilog view from the library entry.

Power is ``VDD`` and ground is ``VSS`` in every cell.


Library entries
---------------

.. list-table::
   :header-rows: 1

   * - key
     - cells
     - meaning
   * - ``kind``
     - all
     - ``logic``, ``flop``, ``tie``, ``tap`` or ``fill``
   * - ``inputs``, ``outputs``
     - logic, flop (a tie cell has one output and no inputs)
     - signal pins, each of which must be a port of the ``.subckt``
   * - ``functions``
     - logic, flop, tie
     - one expression per output over the inputs, with ``&``, ``|``, ``^``, ``!`` and
       parentheses; in a flop it may name the state ``IQ``, and a tie output is
       ``"0"`` or ``"1"``
   * - ``drive``
     - logic
     - drive strength (default 1), which scales the loads of the Liberty tables
   * - ``clock``
     - flop
     - the input whose rising edge loads the state
   * - ``next_state``
     - flop
     - the state loaded at the clock edge, over the other inputs and ``IQ``
   * - ``clear``, ``preset``
     - flop
     - optional asynchronous expressions that force ``IQ`` to 0 or 1; clear wins
   * - ``rail_pairs``
     - logic, flop
     - pairs of nets on complementary rails, which the placer keeps apart
   * - ``labels``
     - logic, flop
     - internal nets that are given a text label in the layout
   * - ``sites``
     - tap, fill
     - width in placement sites
   * - ``counterpart``
     - any
     - the kit cells used for comparison

Functions are written in rail form and hold for every input word, code word or
not. No cell restricts its inputs to code words, so the logic check of signoff
applies all of them, and a model that turns a non-code input into a code word
fails there.


Differential XOR (snarl_dxor2_1)
--------------------------------

The differential XOR takes both operands on two rails and gives the XOR and the
XNOR on two rails. Four pass transistors select between ``A`` and ``A_N`` onto
the pass nodes ``xp`` and ``xpn``, and two inverters restore the levels and drive
the outputs. Every input word drives both pass nodes through one of their two
pass devices, so neither node floats, even for a non-code word.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - ``A``, ``A_N``
     - input
     - first operand and its complement, which drive channels
   * - ``B``, ``B_N``
     - input
     - second operand and its complement, which drive gates
   * - ``Z``
     - output
     - XOR for a code word
   * - ``Z_N``
     - output
     - XNOR for a code word
   * - ``VDD``, ``VSS``
     - supply
     - power and ground

The pass nodes are ``xp = B_N ? A : A_N`` and ``xpn = B ? A : A_N``, and the
outputs are their inverses::

    Z   = !xpn = (B & !A) | (!B & !A_N)
    Z_N = !xp  = (B_N & !A) | (!B_N & !A_N)

For a code word (``A_N = !A``, ``B_N = !B``) this gives ``Z = A ^ B`` and
``Z_N = !Z``. A non-code input gives a non-code output rather than a valid
word. For example, ``A = 0``, ``A_N = 0``, ``B = 0``, ``B_N = 1`` gives
``Z = Z_N = 1``.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - source
     - drain
     - gate
     - width (um)
   * - N1
     - nmos
     - ``A``
     - ``xpn``
     - ``B``
     - 0.60
   * - P1
     - pmos
     - ``A_N``
     - ``xpn``
     - ``B``
     - 0.90
   * - N2
     - nmos
     - ``A``
     - ``xp``
     - ``B_N``
     - 0.60
   * - P2
     - pmos
     - ``A_N``
     - ``xp``
     - ``B_N``
     - 0.90
   * - N3
     - nmos
     - ``VSS``
     - ``Z``
     - ``xpn``
     - 0.70
   * - P3
     - pmos
     - ``VDD``
     - ``Z``
     - ``xpn``
     - 1.12
   * - N4
     - nmos
     - ``VSS``
     - ``Z_N``
     - ``xp``
     - 0.70
   * - P4
     - pmos
     - ``VDD``
     - ``Z_N``
     - ``xp``
     - 1.12

All devices are 1.2 V ``sg13_lv`` transistors of 0.13 um length with their bulk
on ``VSS`` or ``VDD``. The two inverters are sized close to the kit's
``sg13g2_inv_1`` (0.74 um NMOS, 1.12 um PMOS), cut down to the largest single
finger that our row template holds, so the outputs have about the drive of a
kit inverter.

The pass devices are narrower than the template allows because of the rail
spacing limit (``rail_drain_spacing``, 1.0 um). An NMOS diffusion on one rail of
``A``/``A_N`` or ``xp``/``xpn`` must stay that far from every PMOS diffusion on
the other rail. Full-height devices would sit only the gate band, 0.92 um, apart.
With each pass device drawn against the outer edge of its active row, a 0.60 um
NMOS ends at y = 0.91 um and a 0.90 um PMOS begins at y = 2.15 um, so the limit
is met vertically in any column order. The inverter diffusions of ``Z`` and
``Z_N`` are full height, and the placer must keep N3 and P4 (and N4 and P3)
apart horizontally.

The inputs ``A`` and ``A_N`` drive channels, not gates, so they must come from a
full-swing cell output, never from a pass node of another cell. The pass nodes
``xp`` and ``xpn`` are labelled in the layout, so the benches and the injection
campaign can reach them by name after extraction.


Differential carry gate (snarl_dcarry_1)
----------------------------------------

The carry gate takes the four operands of a slice on two rails each and gives the
carry on two rails. The paper's figure of this gate is missing from our copy of
"Pass Transistor Based Self-Checking Full Adder", so the circuit here is our own
derivation. Each rail is one static complex gate with its own eight transistors:

    CO_N = !(A & B | P & C)               AOI22 on the true rails
    CO   = !((A_N | B_N) & (P_N | C_N))   OAI22 on the complement rails

CO is the dual of CO_N taken on the complement rails, so for a code word it is
``A & B | P & C``, the carry. ``P`` and ``P_N`` are the restored outputs of the
slice's first XOR. No transistor serves both rails, so a single upset inside the
cell moves only one rail and the checker sees a non-code word. We chose static
gates over pass logic so that every input is a gate and every output is driven in
every input word, code word or not, which keeps the undriven benches simple and
gives full-swing outputs without restoring inverters. That costs 16 transistors,
twice a single AOI22.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - ``A``, ``A_N``, ``B``, ``B_N``
     - input
     - operands and their complements
   * - ``P``, ``P_N``
     - input
     - propagate and its complement, from the first XOR
   * - ``C``, ``C_N``
     - input
     - carry in and its complement
   * - ``CO``, ``CO_N``
     - output
     - carry out and its complement, a listed rail pair

Every NMOS is 0.70 um and every PMOS 1.12 um, the widest single fingers of the
two-row band. The kit's ``sg13g2_a22oi_1`` uses 0.74 and 1.12 um, so each rail has
nearly the drive of that cell. At 0.70 um every NMOS holds diffusion contacts on
both NMOS tracks, which the router needs for the OAI22 rail.


Two-pair two-rail checker (snarl_trc_1)
---------------------------------------

The checker compares two rail pairs and gives a pair that is complementary only
when both inputs are::

    Z0 = !(X0 & Y0 | X1 & Y1)
    Z1 = !(X0 & Y1 | X1 & Y0)

When both input pairs are complementary, so are ``Z0`` and ``Z1``. When either
pair is 00 or 11, ``Z0`` equals ``Z1``. Each output is an AOI22 of its own, with
the same 0.70 and 1.12 um devices as the carry gate.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - ``X0``, ``X1``
     - input
     - first rail pair
   * - ``Y0``, ``Y1``
     - input
     - second rail pair
   * - ``Z0``, ``Z1``
     - output
     - checker output, a listed rail pair


Scan flip-flop (snarl_sdfrq_1)
------------------------------

The scan flip-flop is a static master-slave flip-flop with clocked feedback, a
scan multiplexer in front of the master and an asynchronous active-low reset. It
has 36 transistors.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - ``D``
     - input
     - data, loaded on the rising edge of ``CLK`` while ``SE`` is low
   * - ``SI``
     - input
     - scan data, loaded while ``SE`` is high
   * - ``SE``
     - input
     - scan enable
   * - ``CLK``
     - input
     - clock, rising edge
   * - ``RN``
     - input
     - reset, active low and asynchronous
   * - ``Q``
     - output
     - state

Two inverters make the clock phases ``clkn`` and ``clkp``, and one makes ``sen``
from ``SE``. The multiplexer is an inverting AOI22-like gate, ``x = !(SE ? SI : D)``.
While ``CLK`` is low, a transmission gate passes ``x`` into the master node ``m1``,
and an inverter drives ``m2``. While ``CLK`` is high, the transmission gate is off
and a clocked NAND holds ``m1 = !(m2 & RN)``, and a second transmission gate
passes ``m2`` into the slave node ``s1``. The slave NAND gives
``s2 = !(s1 & RN)``, a clocked inverter holds ``s1 = !s2`` while ``CLK`` is low,
and the output inverter drives ``Q`` from ``s2``. Each storage node (``m1``, ``s1``)
is driven by its transmission gate in one phase and by its keeper in the other,
and ``m2``, ``s2`` and ``x`` are static, so no node that drives a gate floats.

Reset acts on both latches. With ``RN`` low, the slave NAND forces ``s2`` high and
``Q`` low at once. While ``CLK`` is high, the master's keeper forces ``m1`` high
and so ``m2`` low, which the open slave passes on, so ``Q`` stays low after ``RN``
rises until the next rising clock edge, as the Liberty ``clear`` of an ``ff``
group says.

The keepers use 0.40 um devices, because with clocked feedback they never fight
the transmission gates. The clock inverters and transmission gates use 0.50 and
0.80 um, the multiplexer 0.60 and 0.90 um and the output inverter 0.70 and
1.12 um, the drive of the kit's ``sg13g2_inv_1``.


Inverters and buffers (snarl_inv_1 to _8, snarl_buf_1 to _8)
-------------------------------------------------------------

The inverters and buffers are the cells that OpenROAD inserts for drive and for
the clock tree. Every output finger is 0.70 um NMOS and 1.12 um PMOS, the widest
single fingers of the two-row band, and a drive of N has N of them in parallel.
The kit's cells use 0.74 and 1.12 um fingers, so our pull-down is about 5 %
weaker at the same drive and our pull-up is the same. The first stage of each
buffer keeps about the kit's ratio to its output stage.

.. list-table::
   :header-rows: 1

   * - cell
     - first stage (NMOS / PMOS)
     - output stage (NMOS / PMOS)
     - width
     - area
     - kit area
   * - snarl_inv_1
     -
     - 0.70 / 1.12 um
     - 1.44 um
     - 4.84 um2
     - 5.44 um2
   * - snarl_inv_2
     -
     - 2 x 0.70 / 2 x 1.12 um
     - 1.92 um
     - 6.45 um2
     - 7.26 um2
   * - snarl_inv_4
     -
     - 4 x 0.70 / 4 x 1.12 um
     - 2.88 um
     - 9.68 um2
     - 10.89 um2
   * - snarl_inv_8
     -
     - 8 x 0.70 / 8 x 1.12 um
     - 4.80 um
     - 16.13 um2
     - 18.14 um2
   * - snarl_buf_1
     - 0.50 / 0.80 um
     - 0.70 / 1.12 um
     - 1.92 um
     - 6.45 um2
     - 7.26 um2
   * - snarl_buf_2
     - 0.64 / 1.00 um
     - 2 x 0.70 / 2 x 1.12 um
     - 2.40 um
     - 8.06 um2
     - 9.07 um2
   * - snarl_buf_4
     - 2 x 0.50 / 2 x 0.84 um
     - 4 x 0.70 / 4 x 1.12 um
     - 3.84 um
     - 12.90 um2
     - 14.52 um2
   * - snarl_buf_8
     - 3 x 0.70 / 3 x 1.12 um
     - 8 x 0.70 / 8 x 1.12 um
     - 6.24 um
     - 20.97 um2
     - 23.59 um2

Every one is as wide as its kit counterpart, so each area is 0.889 of the kit's,
the ratio of the row heights. The widths and areas are from ``snarl build`` and
the figures ``CELL.area_um2`` of ``signoff run signoff/snarl.toml`` at the commit
that added these cells.


Tie cells (snarl_tiehi, snarl_tielo)
------------------------------------

A tie cell holds a constant on its output without tying a gate to a rail. In
``snarl_tiehi`` a 1.12 um PMOS drives ``HI`` from ``VDD``, and its gate ``hold``
is pulled to ``VSS`` by a 0.50 um NMOS whose gate is ``HI`` itself, so each device
keeps the other on. ``snarl_tielo`` is the mirror, with a 0.70 um NMOS driving
``LO`` and a 0.50 um PMOS keeper. The only DC solution has the output at its rail,
because the keeper node has no path to the other rail. Both cells are 1.92 um
wide (6.45 um2, against 7.26 um2 for ``sg13g2_tiehi`` and ``sg13g2_tielo``), and
their library entries are of kind ``tie``, with one output and a constant
function.


Tap cell (snarl_tap)
--------------------

The logic cells carry no well ties. The tap cell holds the NWell tie to ``VDD`` and the substrate tie to ``VSS`` for its
neighbours, and it must be placed along every row often enough that each
transistor stays within the kit's latch-up distance of a tie (LU.a, LU.b). It
is two sites wide.

Its schematic has the two supply ports and no devices, because the ties extract
as plain connections between the wells and the rails. Its Verilog module has no
ports, as the kit's fill cells do.


Fill cells (snarl_fill_1, _2, _4, _8)
-------------------------------------

The fill cells are 1, 2, 4 and 8 sites wide. They continue the rails, NWell and
pSD across gaps in a row so that neighbouring cells meet the well and implant
rules, and they hold no active area and no devices. Like the tap cell, their
schematics have only ``VDD`` and ``VSS`` and their Verilog modules are empty.


Liberty views
-------------

``make lib`` writes one Liberty file per corner into ``build/lib``, and the copies
in ``lib/`` are committed. Every combinational cell is characterised with our own
ngspice decks (``snarl/liberty/``) on the netlist that ``signoff extract`` writes
from the layout, with the kit's transistor models of the corner, and so is the
flip-flop (next section). The tap and fill cells are in the files with their area
only.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply
     - temperature
   * - tt_1p20V_25C
     - ``mos_tt``
     - 1.20 V
     - 25 C
   * - ss_1p08V_125C
     - ``mos_ss``
     - 1.08 V
     - 125 C
   * - ff_1p32V_m40C
     - ``mos_ff``
     - 1.32 V
     - -40 C

The Liberty covers these three corners only. The slow corner does not bound delay
when cold, because the pass devices of ``snarl_dxor2_1`` are slowest at low
temperature. At ss, 1.08 V and -40 C, ``snarl_dxor2_1`` and every path through it
are far slower than the slow Liberty, and ``snarl_adder4`` fails its 4.0 ns
max_delay there.

Delay and output slew tables hold 5 input slews (0.0186, 0.0966, 0.3294, 0.6408
and 1.263 ns) by 5 loads (0.001, 0.0234, 0.0648, 0.18 and 0.3 pF, times the
cell's ``drive``). Delays are taken at 50 % of the supply and slews from 20 % to
80 %, as in the kit's Liberty, and the input is a straight ramp whose 20 to 80 %
time is the table's slew. Each edge is a transient of its own that starts from the
operating point 0.5 ns before the ramp, with a largest step of a fiftieth of its
length and at most 25 ps. At the slowest slew into the largest load this moves
delays and slews by under 1 ps and energies by at most 3.3 % against 10 ps
(``tests/test_table_step.py``). A 50 ps cap moved the small energies of edges whose
output falls by up to 9.6 %. The buffers keep the 10 ps step, because at 25 ps the
rise energy of ``snarl_buf_2`` at 0.6408 ns into 0.0468 pF came out 6.2 % low.
Some energies under 1 fJ, all of them of edges whose output falls and half of them
slightly negative, move by more than 5 % of themselves but by no more than 0.09 fJ
(``liberty:table_step_small_energies``). The transient runs on for 0.5 ns plus 20 ns/pF times the load over the drive (twice
that at the slow corner), and a point whose output has not come within 2 % of its
rail by then is simulated again with four times that time, up to three times. A point that still fails, a measure
that does not resolve or an ngspice run that stops early ends the characterisation
with the cell, arc, side state and point named, and no file is written.

An arc runs from each input to each output whose function uses it. Its side
states are the levels of the other inputs that reach the output's stages, through
a gate or a channel, under which the input switches the output. For
``snarl_dxor2_1`` that takes in all four inputs, because ``A`` and ``A_N`` feed
both pass nodes, and for ``snarl_dcarry_1`` only the four inputs of the rail's
own gate. Each side state is one ngspice process with the whole sweep in its
control section, and the processes are spread over the cores, one thread each.
The tables give, point by point, the delay and slew of the slowest side state, so
a Liberty arc has no ``when``. An arc whose input switches the output both ways
(``B`` to ``Z`` of the XOR) is ``non_unate``.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``rise_power``, ``fall_power``
     - energy drawn from ``VDD`` over the transient, less the leakage of the
       states before and after the edge (each from an operating point of its own,
       split at the middle of the ramp) and less ``VDD`` times the charge that
       went onto a load that rose; an event that switches both outputs of a
       dual-rail cell is shared between them, and the table holds the mean over
       the side states that give that output edge
   * - input ``capacitance``
     - charge delivered by the input's source over the whole transient, over the
       swing, at 0.0966 ns and 0.0234 pF times the drive, as the mean over all
       side states of all arcs of the pin; ``rise_capacitance`` and
       ``fall_capacitance`` for each input edge
   * - ``leakage_power``
     - power delivered by every source in each input word, at the operating
       point; ``cell_leakage_power`` is their mean over every input word, code
       word or not
   * - ``max_capacitance``
     - the load at which the slower output transition at the fastest input slew
       reaches 1.263 ns, the library's ``default_max_transition``, found in the
       tables by a bracketed search; where the transition stays below that up to
       the largest load, the largest load is written, as the kit's Liberty does,
       and a comment on the pin says how far the transition got there

The inputs ``A`` and ``A_N`` of ``snarl_dxor2_1`` drive the channels of the pass
network, not gates. Their Liberty pins carry a comment that says so, and their
capacitance is the charge that a driver delivers through the pass devices, which
includes the pass node and the gate of the restoring inverter behind it.

Our cells carry no well ties, and in a row the tap cell holds the NWell at
``VDD``. By default signoff simulates each cell alone with its NWell as a floating
node, which settles near 0.97 V at the typical corner and makes every PMOS
stronger. The rising delay of ``snarl_inv_1`` at 0.0966 ns and 1 fF was 34.2 ps
in signoff's simulation against 39.3 ps in ours, with the well on ``VDD``, in a run
of ``signoff run --only liberty,arcs`` with a configuration of ``snarl_inv_1`` and
``snarl_dxor2_1`` alone, without ``extracted``, on the working tree before the
commit that added the Liberty views. The
configuration therefore names the netlists of ``signoff extract`` (``extracted``
in ``signoff/snarl.toml``), in which the wells and the substrate are on the rails,
so that signoff's logic and arcs checks simulate the netlist that we characterise.

The Verilog views take their ``specify`` delays from the typical Liberty. Each
path delay is the arc's ``cell_rise`` and ``cell_fall`` at 0.0966 ns and 0.0234 pF
times the drive, written with 4 decimals in ns, and a comment in the module names
that point.

The flip-flop's view gets its delays and timing checks in the same way once
``snarl_sdfrq_1`` is in the Liberty, and until then it is written without a
``specify`` block. The clock arc becomes the edge-sensitive path
``(posedge CLK => (Q +: (SE & SI) | (~SE & D)))`` and the clear arc
``(negedge RN => (Q +: 1'b0))``, both at the same point as the logic cells. The
checks are listed below. Each is taken at the second index point of its table,
which for the 3x3 constraint tables is the middle slew of the data or reset pin
and of the clock, and the module's comment names those slews. Negative values are
written as they are.

.. list-table::
   :header-rows: 1

   * - Liberty timing
     - Verilog check
   * - ``setup_rising`` and ``hold_rising`` of ``D``, ``SI`` and ``SE``
     - ``$setuphold(posedge CLK, posedge D, ...)`` from ``rise_constraint``, and
       ``negedge D`` from ``fall_constraint``
   * - ``recovery_rising`` and ``removal_rising`` of ``RN``
     - ``$recrem(posedge RN, posedge CLK, ...)`` from ``rise_constraint``
   * - ``min_pulse_width`` of ``CLK``
     - ``$width(posedge CLK, ...)`` from ``rise_constraint``, ``$width(negedge CLK, ...)``
       from ``fall_constraint``
   * - ``min_pulse_width`` of ``RN``
     - ``$width(negedge RN, ...)`` from ``fall_constraint``

A pulse width table can be scalar or a table over the pin's slew. A failed check
toggles ``notifier``, which sets the state to x. Icarus Verilog 13 does not carry
out timing checks, so in our simulations the notifier never toggles by itself, and
``tests/cases/verilog/sdfrq_timing_tb.v`` toggles it from the testbench. A missing
timing group or table is refused with the cell and the group named.


Flip-flop Liberty
-----------------

``snarl/liberty/flop.py`` characterises ``snarl_sdfrq_1`` on the same extracted
netlist and at the same corners. The ``ff (IQ, IQN)`` group is written from the
library entry, with ``next_state``, ``clocked_on`` and ``clear`` turned into
Liberty's syntax (``"(SE&SI)|(!SE&D)"``, ``"CLK"``, ``"!RN"``), and ``Q`` has
``function : "IQ"``. Every transient starts from an operating point with the clear
asserted, so no inner node of the cell has to be named. The clear is released, a
rising clock edge stores the level that the transient starts from where the clear
does not leave it, and the inputs are then set to the transient's own levels. Each transient checks that ``Q`` is at the expected
level before its own edges.

The clock-to-``Q`` arc (``rising_edge``) and the clear arc (``RN`` to ``Q``,
``clear``, ``positive_unate``, falling only) have the 5 by 5 tables of the
combinational cells. One transient at each slew and load stores 1, stores 0,
stores 1 again and clears. Each edge has a window of its own, half as long as that
of a combinational edge into the same load, since ``Q`` comes within 2 % of its
rail in under half of that, and a window that is still short is simulated again,
longer. The data side of the clock edges is ``D`` with ``SE`` low.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``internal_power`` of ``CLK``
     - ``rise_power`` is a clock edge that stores the level already held, the mean
       of ``Q`` low and high, and ``fall_power`` the mean of the falling clock
       edges, by the clock's slew
   * - ``internal_power`` of ``Q``
     - energy of the window of each edge that switches ``Q``, less the leakage of
       the states before and after the edge and the load's charge, and less the
       clock's own ``rise_power`` (or the clear's own ``fall_power``), so that a
       power tool that adds the pin's and the arc's energy counts it once
   * - ``internal_power`` of ``D``, ``SI``, ``SE``, ``RN``
     - edges that store nothing, the mean over the clock low and high; the
       ``rise_power`` of ``RN`` is negative (-3.7 fJ at the typical corner and the
       fastest slew), because its rising edge returns charge to the supply through
       the gate capacitance that the driver charged, and its ``fall_power`` (+3.9 fJ)
       makes the sum of the two positive
   * - input ``capacitance``
     - charge over swing at 0.0966 ns, the mean over those edges, and over the
       clock edges of the transient at 0.0966 ns and 0.0234 pF for ``CLK``
   * - ``leakage_power``
     - every input word and stored level, 48 states with ``when`` over the inputs
       and ``IQ``; a transient walks through the states, and the operating point of
       each state starts from the node voltages that the walk reached, because the
       two latches make it bistable; ``cell_leakage_power`` is the mean

The leakage that is taken off a window comes from these operating points, for
the state before the edge and the state after it. The supply current at the end
of the window cannot stand for it, because into a large load ``Q`` is within 2 %
of its rail there but the load still draws a tail of charge. At 0.3 pF that tail,
counted as leakage over the window, gave the ``rise_power`` of ``CLK`` to ``Q``
at the fastest clock as -7.9 fJ, where a window four times as long gives 13.5 fJ.

Setup and hold of ``D``, ``SI`` and ``SE``, recovery and removal of ``RN``, all
``_rising`` against ``CLK``, are 3 by 3 tables (``constraint_3x3``) of the
constrained pin's slew by the clock's slew, at 0.0186, 0.3294 and 1.263 ns. A
``rise_constraint`` is for the constrained pin rising and a ``fall_constraint`` for
it falling. ``min_pulse_width`` of ``CLK`` (high as ``rise_constraint``, low as
``fall_constraint``) and of ``RN`` (low, ``fall_constraint``) are tables by the
pin's own slew (``pulse_3``). All are taken with 0.001 pF on ``Q``.

A constraint is not the edge of failure. Close to that edge the flop still stores
the right level, but its clock-to-``Q`` delay grows without bound. Each value is
therefore the least margin at which ``Q`` ends right, crosses mid-rail only where
it should, and is delayed by no more than 10 % over its delay with ample margin
(``working()`` in ``snarl/liberty/flop.py``, the one place that states it). The
report of signoff's arcs check states no criterion of its own for a working
constraint: for each constraint it gives the table's value, a margin at which the
cell works and one at which it is disturbed. The 10 % is therefore the project's
own default. Removal leaves ``Q`` low, and there ``Q`` may move by no more than
10 % of the swing (``standing()``). Where ``Q`` switches, it may likewise come
back towards its old level by no more than 10 % of the swing once it has come
within 2 % of its new rail. Such a runt comes from a master that was left short.
With ``CLK`` high, ``RN`` low for 217.5 ps clears ``Q`` within 89 ps, but the
master keeps its 1, and once ``RN`` rises the open slave lifts ``Q`` again by 30 %
of the swing, about 225 ps after ``RN`` has risen. A probe is therefore judged one
and a half times the delay with ample margin after its last edge, and no sooner
than the settling time (0.3 ns, 0.6 ns at the slow corner). ``holds()`` puts the
three rules together.

The edge of failure, the least margin at which ``Q`` is still right, is searched
to 5 ps at one point of every table at the typical corner, with both slews at
0.0186 ns (a pulse at its fastest slew), and a comment after the table gives its
bracket. Where the probes are not monotonic in the margin, the stated edge still
lies above every probe that saw ``Q`` wrong. Everywhere else a comment gives, point
by point, the greatest margin at which the search saw the race fail, with ``Q``
wrong or late, so that every stated value can be held above the search's own
probes. For example, at the typical corner with both slews at 0.0186 ns, ``D``
rising is stated at 156.1 ps of setup, and the edge lies between 126.1 and
128.9 ps.

A constraint table has no ``when``, so it must hold in every state that ordinary
use leaves the cell in. Setup and hold of a data pin are therefore searched as
races under every word of the other data pins in which that pin decides what is
stored. ``D`` runs with ``SI`` low and high (``SE`` low), ``SI`` with ``D`` low
and high (``SE`` high), and ``SE`` with ``D`` and ``SI`` apart, which stores 1 in
one word and 0 in the other. The side word matters. With ``SE`` low and ``SI``
high, N6 joins its stack node to the mux output ``x``, which then moves more
slowly in both directions. The setup of ``D`` comes out 6.4 to 34.8 ps longer with
``SI`` high than with ``SI`` low, and its hold is mostly the longer with ``SI``
low, by up to 31.4 ps.

Before a race, the clear leaves a 0 in the cell, and a 1 is stored by a clock edge
with ``D`` high and ``SI`` and ``SE`` low. The floating stack nodes keep the charge
of earlier phases, so two more histories are run. Every race of ``SE`` is run again
after the level before it was shifted in with ``SE`` high, as a scan shift before
the capture leaves it. The node between P6 and P7 is then left low, and the hold
of ``SE`` rising comes out up to 26.4 ps longer. Recovery and removal are run again
after a clock pulse with ``RN`` low, as a clock that runs during reset gives. The
stack nodes of the master keeper are then left charged, where the operating point
has them at ground, and recovery comes out up to 16.2 ps longer. Each table
takes the greatest of its races at every point. The pulses of ``CLK`` take the
worse of storing 0 and 1, and the pulse of ``RN`` the worse of the clock low and
high. Other histories are not run. A 0 stored by a clock edge, captured through
``D`` or shifted in through ``SI``, also leaves other charge than the clear, and the
hold of ``D`` falling then needs up to 6.4 ps more than its table states. Run with
those histories, 60 races came within 3.2 ps of their tables' worst, and the
flip-flop took 1821 s on two cores against 1066 s, so they stay out of the
characterisation (``liberty:sdfrq_input_states``).

Searching all 42 races took 9081 transients at the three corners (682 s on six
cores), against 5290 for the 24 races before, so ``cells/snarl_sdfrq_1.races``
tells the characteriser how to treat each race. ``python3 -m snarl.liberty
snarl_sdfrq_1 --every-race`` searches every race at every corner and writes the
file. In each table, the race
that is the worst at the most grid points is searched as described below. Any
other race that came within 3.2 ps (twice the search's resolution) of the worst of
the others at some grid point is checked. At each point it is probed once with the
tables' options at the searched race's value, and searched upward from there only
where it fails. A race that stayed more than 3.2 ps below the worst of the others at
every grid point of every corner is left out, and the file gives its least
distance. The run at commit 516b0c8 left out these races:

.. list-table::
   :header-rows: 1

   * - race left out
     - least distance below the others
   * - setup of ``D``, rising and falling, with ``SI`` low
     - 6.4 ps
   * - setup of ``SI``, rising and falling, with ``D`` low
     - 5.7 ps
   * - hold of ``D`` falling with ``SI`` high
     - 5.6 ps
   * - hold of ``SI`` falling with ``D`` high
     - 6.4 ps
   * - hold of ``SE`` rising with ``D`` low and ``SI`` high, from the usual history
     - 4.2 ps
   * - hold of ``SE`` falling with ``D`` high and ``SI`` low, in both histories
     - 30.0 ps
   * - removal after a clock pulse in the clear
     - 4.8 ps

The file records the corners of its run and a fingerprint of the extracted netlist
and of the search's settings. Characterisation stops when the file is missing, was
written for another netlist or settings or without a corner being characterised,
leaves a race without a role or out without its distance, or does not search
exactly one race of a table. A change to the cell's layout therefore needs a new
run of every race. The races left out are not probed at the cell centres during
characterisation, but ``tests/test_flop_centres.py`` re-simulates every race, left
out or not, at every centre of the committed tables at the typical and slow
corners.

Each point is searched with ``search.closing``, a root finder on the push-out. The
figure of a probe is its push-out over the 10 % criterion, or its runt or excursion
over the 10 % glitch where that is worse (``push_out()``), so it is at most zero
exactly where ``holds()`` passes. A probe at which ``Q`` is wrong counts as pushed
out over its whole window and moved by the whole swing, which gives the finder a
value on the failing side too. A bracket either side of a guess is widened until
its ends disagree, doubling its reach with every probe, at most 10 times. Where
both ends fail, or both pass, with different figures, the next end goes a
resolution past where the line through them reaches zero instead, if that is
nearer. The bracket is then closed to 1.6 ps by false position with the Illinois
step. Each probe goes half a resolution above the estimate, so that a good
estimate closes the bracket in two probes, and within four resolutions a probe a
resolution in from one end closes it or takes it in by a resolution. Probes come in
pairs, and the second of a pair bisects where the first has not halved the
bracket, so a search takes at most twice the probes of bisection. The stated value
is the upper end. A bracket that never closes, or a figure that is not a number,
stops the run with the cell, pin, edge and point named.

The first point of a table starts from a share of the delay with ample margin
(half of it for setup and recovery, all of it for a pulse, zero for hold and
removal), with a bracket of 20 % of that delay either side. Down the first column
and along the first row a point is extrapolated from the points before it. Such a
guess is often 50 to 200 ps off, so its bracket is a tenth of the delay with ample
margin where one point goes before it, and a quarter of the extrapolated step
otherwise. Along the other rows a point takes the point before it plus the step
that the row above makes, with a bracket of 3.2 ps either side. The searched races
of ``SI`` and ``SE`` follow the searched race of ``D`` of the same kind that stores
the same level, and a point takes the point before it plus the step that ``D``'s
table makes there. At the slow and fast corners the other races follow themselves at the
typical corner in the same way, with a bracket of a quarter of that step, and their
first point starts from the typical one scaled by the ratio of the delays with
ample margin.

Probes take a relative tolerance of 3e-3, a charge tolerance of 1e-15 and a
``trtol`` of 7, against 1e-3, 1e-16 and 0.5 for the tables, and the same largest
step of 10 ps. Against the tables' options the delays move by up to about 3 ps,
and a push-out near 10 % by up to 0.5 % of the reference either way, which is
about one step of the search. The upper end of every bracket is therefore probed
again with the tables' options, against a delay with ample margin taken with the
same options, and where it fails there the search goes on upward with those
options. A largest step of 50 ps, as the probes once had, stated the setup of
``D`` rising at 138.3 ps, where the tables' options put ``Q`` 13 % late. The long
transients of the tables take a largest step of 50 ps. Searching with the tables'
options alone would leave out the probes again but make every probe dearer. In a
trial run just before commit 57015db of five races (setup of ``D`` and ``SI`` rising, hold
of ``D`` falling, recovery of ``RN`` and the high pulse of ``CLK`` storing 1) at the
typical and slow corners on two cores, it took 5 to 24 % more ngspice time than the
looser probes with their checks, so the probes stay.

The looser options can make a probe pass below one that fails, and the search then
takes the upper edge. Every corner has one ngspice process per core that keeps the
circuit loaded (``ngspice -p``), and each search hands its next probe on as soon
as its last one is done, so no core waits for another. The result of a transient
does not depend on what ran before it on the same process, so the tables do not
depend on the order either.

Linear interpolation between the points of a table reads low where the
constraint is concave along an axis, as setup is along the data slew. After the
grid of a table, the least working value at the centre of each of its cells, at
the mean of the two slews on each axis, is searched with the tables' options. The
search starts at the interpolated value, which is the mean of the cell's four
corners, and goes upward only where that fails, since a least working value below
interpolation leaves the table as it is. Where interpolation reads low, the cell's
four corners are raised by the shortfall, a point that bounds several cells takes
the greatest of their shortfalls, and every centre that a raise moves is probed
again at its new value, for up to four rounds. A comment after the table gives each
cell's shortfall, and the values are written rounded up to their 6 digits. A raise
serves the centre of a cell. On the edge of a cell, away from its centre, the chord
can still read low: at the typical corner with ``D`` at 0.0186 ns and ``CLK`` at
0.0966 ns, hold of ``D`` rising reads -34.0 ps, where ``Q`` is pushed out by
11.5 %, and setup of ``D`` rising at ``D`` 0.6408 ns and ``CLK`` 0.0186 ns
reads 355.4 ps, where ``Q`` is pushed out by 17.0 % with ``SI`` high
(``liberty:sdfrq_between_points``). Searching the middle of every cell edge as well
would add three times the probes of the centres.

Characterisation cost
---------------------

``python3 -m snarl.liberty --all`` at the three corners, held to two cores with
``taskset -c 0,1`` and nothing else running, took 2200 s of wall clock (GNU time,
4256 s user) at commit a50f3b9. The flip-flop took 1371 s of it and the 13
combinational cells with their extraction the rest. Both are over their budgets of
15 core-seconds per combinational cell and corner and 300 per flip-flop and corner
(``liberty:flop_budget``, ``liberty:logic_budget``). Times on this machine drift by
a fifth or more between runs of the same commands, so the figures below are shares
of one run rather than rates to carry over.

The combinational cells spend nearly all of their time in the three dual-rail
cells, whose arcs run over every side state of the other inputs of their gates.
The table gives the ngspice time of each cell in that run, from the time each deck
was written to the time its log was, in core-seconds.

.. list-table::
   :header-rows: 1

   * - cell
     - tt
     - ss
     - ff
   * - ``snarl_dcarry_1``
     - 162
     - 198
     - 152
   * - ``snarl_trc_1``
     - 133
     - 191
     - 184
   * - ``snarl_dxor2_1``, of which re-runs of unsettled points
     - 145, 73
     - 249, 140
     - 82, 0
   * - ``snarl_inv_1`` to ``_8``, ``snarl_buf_1`` to ``_8`` and the ties
     - 39
     - 61
     - 42

On one core at the typical corner, the 13 combinational cells took 718 core-seconds
of simulation before the table transients took their largest step from their span
(commit 942c0c7) and 438 after it (commit 1967aa8), in runs of ``python3 -m
snarl.liberty CELL --corner tt_1p20V_25C -j 1`` under ``taskset -c 6`` one after the
other. The rest of the gain the plan counted on is not there, because the dual-rail
cells settle slowly into the larger loads, and ``snarl_dxor2_1`` re-runs about half
of its points with four times the window.

The flip-flop's run prints its trials by purpose, with the time of each batch shared
among its trials by their count of largest steps. The table is from a run of the
flip-flop alone at the three corners on cores 0 and 1 (``python3 -m snarl.liberty
snarl_sdfrq_1 -j 2``), with the races and roles of commit 516b0c8 before its race
file had its fingerprint line, while other work ran on the other cores:

.. list-table::
   :header-rows: 1

   * - purpose
     - tt trials
     - tt s
     - ss trials
     - ss s
     - ff trials
     - ff s
   * - clock and clear tables, input edges, leakage walks
     - 34
     - 54
     - 34
     - 61
     - 34
     - 58
   * - delays with ample margin
     - 226
     - 106
     - 211
     - 123
     - 211
     - 103
   * - probes of the searched races
     - 854
     - 298
     - 773
     - 291
     - 790
     - 279
   * - upper ends again with the tables' options
     - 174
     - 65
     - 165
     - 58
     - 193
     - 69
   * - probes of the checked races
     - 240
     - 103
     - 219
     - 87
     - 228
     - 106
   * - edge of failure
     - 156
     - 26
     - 0
     - 0
     - 0
     - 0
   * - centres
     - 278
     - 121
     - 319
     - 138
     - 255
     - 104

That run took 5394 transients and 1155 s. The run before it, on the same cores
with the code of commit 11057fe, searched the 24 races of one side word and one
history in 5290 transients and 1066 s, so the races of every side word and the two
histories cost 8.3 % more wall clock (the two runs were timed as whole processes,
1164 s against 1074 s). The 17 searched races take fewer probes than the 24 did, and
the 15 checked races, their delays with ample margin and the centres of both take
the rest. Commit 3632967 took 7238 transients, when about 5 of the 12 probes of
every point went to the failure edge. A point of a searched race takes about 6
probes for its constraint. In the trial run of five races made just before commit
57015db, the guesses at the slow corner along the first row and column of a race
that follows its own table at the typical corner were 20 to 80 ps off.

On the Liberty of commit cfb61eb, ``signoff run signoff/snarl.toml --only
liberty,arcs`` passed every liberty and arcs item of the 14 characterised cells at
the three corners (279 of 288 liberty items and 1325 of 1334 arcs items, the others
being the cells that are not built yet).


Comparison with the kit's cells
-------------------------------

The table holds our figure over the kit's at the typical corner, for one point
that both sets of tables hold: an input slew of 0.0966 ns and a load of 0.0234 pF
times the drive. Energy is the mean of ``rise_power`` and ``fall_power`` of the
arc, so the split of the load's charge between the two edges does not matter.
The XOR is set against ``sg13g2_xor2_1`` with ``Z`` taken as its output, and
its arcs are those without ``when`` on both sides. The table was printed by
``python3 -m snarl.liberty.compare --ratios lib/snarl_tt_1p20V_25C.lib`` with the
kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``, on the Liberty of commit cfb61eb. Against
the table that stood here before, printed at the commit that added the Liberty
views, three ratios moved by more than 3 %. The energy of ``snarl_inv_2`` went from
0.95 to 0.92 with this Liberty, the one ratio that the longer largest step of the
table transients moved that far. The input capacitance of ``snarl_buf_2`` (1.09 to
1.15) and of ``A`` of ``snarl_dxor2_1`` (1.20 to 1.24) had already moved in the
Liberty of commit 942c0c7, before this change, and this Liberty keeps them.

.. list-table:: Ours over the kit's at input slew 0.0966 ns and load 0.0234 pF times the drive
   :header-rows: 1

   * - Cell
     - Kit cell
     - Arc
     - Delay rise
     - Delay fall
     - Slew rise
     - Slew fall
     - Energy
     - Input cap.
     - Leakage
   * - snarl_inv_1
     - sg13g2_inv_1
     - A -> Y
     - 0.91
     - 0.90
     - 0.94
     - 0.93
     - 0.98
     - 1.04
     - 0.90
   * - snarl_inv_2
     - sg13g2_inv_2
     - A -> Y
     - 0.90
     - 0.90
     - 0.93
     - 0.91
     - 0.92
     - 1.03
     - 0.90
   * - snarl_inv_4
     - sg13g2_inv_4
     - A -> Y
     - 0.90
     - 0.90
     - 0.93
     - 0.92
     - 0.97
     - 1.03
     - 0.90
   * - snarl_inv_8
     - sg13g2_inv_8
     - A -> Y
     - 0.90
     - 0.89
     - 0.93
     - 0.91
     - 0.94
     - 1.03
     - 0.90
   * - snarl_buf_1
     - sg13g2_buf_1
     - A -> X
     - 0.96
     - 0.97
     - 1.00
     - 1.05
     - 0.94
     - 1.11
     - 0.87
   * - snarl_buf_2
     - sg13g2_buf_2
     - A -> X
     - 0.90
     - 0.92
     - 0.98
     - 1.03
     - 0.86
     - 1.15
     - 0.90
   * - snarl_buf_4
     - sg13g2_buf_4
     - A -> X
     - 0.80
     - 0.89
     - 0.96
     - 1.01
     - 0.84
     - 1.23
     - 0.91
   * - snarl_buf_8
     - sg13g2_buf_8
     - A -> X
     - 0.90
     - 0.89
     - 0.99
     - 1.01
     - 0.86
     - 1.04
     - 0.90
   * - snarl_dxor2_1
     - sg13g2_xor2_1
     - A -> Z
     - 0.63
     - 4.22
     - 0.47
     - 5.63
     - 1.39
     - 1.24
     - 8.23
   * - snarl_dxor2_1
     - sg13g2_xor2_1
     - B -> Z
     - 3.40
     - 4.55
     - 3.77
     - 5.55
     - 1.32
     - 0.38
     - 8.23

The inverters and buffers are about a tenth faster than the kit's and draw about
a tenth less leakage, with slews within a tenth and energy a little lower. Their
NMOS fingers are 0.70 um against the kit's 0.74 um, which accounts for the lower
leakage but not for the speed, and we have not traced the rest. The input
capacitance of ``snarl_buf_4`` is a fifth higher, because its first stage has a
wider NMOS than the kit's.

The XOR is far slower than ``sg13g2_xor2_1`` wherever the pass network passes a
weak level. An NMOS pass device lifts its node only to about a threshold below
``VDD``, so the restoring inverter's output falls slowly (``A`` to ``Z`` falling),
and the same holds for a PMOS passing a low level. Its arcs are also the slowest
over every side state, non-code words included. Its leakage, the mean over all
sixteen input words, is eight times the kit's, because weak pass levels leave
both devices of a restoring inverter partly on. The kit's cell is a static XOR of
ten devices.

The kit's own inverter was simulated from its CDL in our testbench at the same
point (``tests/test_kit_second_run.py``). Its delays and slews came out 8 to 14 %
below the kit's Liberty, because the CDL has no wiring, its energy and leakage
within 5 %, and its input capacitance 31 % above. The kit's Liberty takes less
input charge than the charge over swing that we and signoff take, so the
capacitance ratios above carry that difference.


Flip-flop against the kit
-------------------------

``snarl_sdfrq_1`` is set against the kit's ``sg13g2_sdfrbpq_1``, which has the
same function, a scan multiplexer in front of a rising-edge flip-flop with an
active-low clear. The kit names the pins differently:

.. list-table::
   :header-rows: 1

   * - ours
     - kit
   * - ``D``
     - ``D``
   * - ``SI``
     - ``SCD``
   * - ``SE``
     - ``SCE``
   * - ``CLK``
     - ``CLK``
   * - ``RN``
     - ``RESET_B``
   * - ``Q``
     - ``Q``

Every figure is read at a point of both grids, so none is interpolated. The
clock-to-Q delays and the clock pin's own energy are read at a clock slew of
0.0966 ns and a load of 0.0234 pF, as for the other cells. Our constraint tables
have the slews 0.0186, 0.3294 and 1.263 ns and the kit's 0.0186, 0.51636, 1.263 and
2.5074 ns, so setup and hold are read with the data and the clock both at 0.0186
ns, the shared point nearest the slew of the other figures. Arcs and pin power
are the groups without ``when`` on both sides. A hold can be negative, so the
constraints are set against the kit's as a difference and carry no ratio. At
this point the kit's Liberty gives ``SCD`` the same setup as ``D``.

The table was printed by ``python3 -m snarl.liberty.compare --flop
snarl_tt_1p20V_25C.lib sg13g2_stdcell_typ_1p20V_25C.lib``, with the typical
Liberty of commit 516b0c8. Against the table of commit cfb61eb, the setups of ``D``
and ``SI`` went up by 9.4 to 12.6 ps, because their tables now take the other data
pin high, and no other figure moved.

.. list-table:: Our flip-flops against the kit's
   :header-rows: 1

   * - Cell
     - Kit cell
     - Arc
     - Kit arc
     - Figure
     - Point
     - Ours
     - Kit
     - Ours - kit
     - Ours/kit
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> Q
     - CLK -> Q
     - cell_rise
     - clock 0.0966 ns, load 0.0234 pF
     - 0.3271 ns
     - 0.286 ns
     - +0.04104 ns
     - 1.143
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> Q
     - CLK -> Q
     - cell_fall
     - clock 0.0966 ns, load 0.0234 pF
     - 0.3576 ns
     - 0.2864 ns
     - +0.07126 ns
     - 1.249
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> D
     - CLK -> D
     - setup_rising rise_constraint
     - data and clock 0.0186 ns
     - 0.156 ns
     - 0.1907 ns
     - -0.0347 ns
     -
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> D
     - CLK -> D
     - setup_rising fall_constraint
     - data and clock 0.0186 ns
     - 0.1594 ns
     - 0.2127 ns
     - -0.05333 ns
     -
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> D
     - CLK -> D
     - hold_rising rise_constraint
     - data and clock 0.0186 ns
     - -0.04626 ns
     - -0.1467 ns
     - +0.1004 ns
     -
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> D
     - CLK -> D
     - hold_rising fall_constraint
     - data and clock 0.0186 ns
     - -0.02917 ns
     - -0.1492 ns
     - +0.12 ns
     -
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> SI
     - CLK -> SCD
     - setup_rising rise_constraint
     - data and clock 0.0186 ns
     - 0.148 ns
     - 0.1907 ns
     - -0.0427 ns
     -
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> SI
     - CLK -> SCD
     - setup_rising fall_constraint
     - data and clock 0.0186 ns
     - 0.153 ns
     - 0.2127 ns
     - -0.05973 ns
     -
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> SI
     - CLK -> SCD
     - hold_rising rise_constraint
     - data and clock 0.0186 ns
     - -0.04212 ns
     - -0.1467 ns
     - +0.1046 ns
     -
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK -> SI
     - CLK -> SCD
     - hold_rising fall_constraint
     - data and clock 0.0186 ns
     - -0.02609 ns
     - -0.1467 ns
     - +0.1206 ns
     -
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK
     - CLK
     - pin rise_power
     - clock 0.0966 ns
     - 12.85 fJ
     - 10.46 fJ
     - +2.39 fJ
     - 1.229
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     - CLK
     - CLK
     - pin fall_power
     - clock 0.0966 ns
     - 16.89 fJ
     - 10.71 fJ
     - +6.181 fJ
     - 1.577
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     -
     -
     - cell_leakage_power
     -
     - 463.5 pW
     - 720.8 pW
     - -257.3 pW
     - 0.643
   * - snarl_sdfrq_1
     - sg13g2_sdfrbpq_1
     -
     -
     - area
     -
     - 56.45 um2
     - 63.5 um2
     - -7.056 um2
     - 0.889

Our setup and hold are the least margins at which Q is right and its clock-to-Q
is pushed out by no more than 10 %. The kit's Liberty does not say what criterion
its constraints follow, so the two columns of a constraint are not measured alike.
To see how far apart the criteria are, the kit's cell was read from its CDL and run
in our own flip-flop testbench (``tests/test_kit_second_run.py``), with no wiring:

.. list-table::
   :header-rows: 1

   * - figure of ``sg13g2_sdfrbpq_1``
     - kit's Liberty
     - kit's CDL in our testbench
   * - clock-to-Q, Q rising (0.0966 ns, 0.0234 pF)
     - 286 ps
     - 271 ps
   * - clock-to-Q, Q falling (0.0966 ns, 0.0234 pF)
     - 286 ps
     - 267 ps
   * - setup of ``D`` rising (0.0186 ns, 0.0186 ns)
     - 191 ps
     - Q wrong at 169 ps; our criterion gives 198 ps

The clock-to-Q comes out 5 to 7 % below the kit's Liberty, because the CDL has no
wiring, as with the kit's inverter. The kit's setup lies between where the cell
fails and our constraint. At the kit's 191 ps, Q came 185 ps after the clock in our
testbench against 162 ps with ample margin, so the kit's setup allows about 15 %
of push-out where ours allows 10 %. For the setup of ``D`` rising, our criterion
is therefore the stricter by about 9 ps on the kit's own cell. The other
constraints have not been run in this way.
