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
     - ``logic``, ``tap`` or ``fill``
   * - ``inputs``, ``outputs``
     - logic
     - signal pins, each of which must be a port of the ``.subckt``
   * - ``functions``
     - logic
     - one expression per output over the inputs, with ``&``, ``|``, ``^``, ``!`` and parentheses
   * - ``rail_pairs``
     - logic
     - pairs of nets on complementary rails, which the placer keeps apart
   * - ``labels``
     - logic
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
