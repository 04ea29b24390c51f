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
     - ``logic``, ``flop``, ``tap`` or ``fill``
   * - ``inputs``, ``outputs``
     - logic, flop
     - signal pins, each of which must be a port of the ``.subckt``
   * - ``functions``
     - logic, flop
     - one expression per output over the inputs, with ``&``, ``|``, ``^``, ``!`` and
       parentheses; in a flop it may name the state ``IQ``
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
