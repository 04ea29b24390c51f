Row template
============

SNARL cells sit on an 8-track row 3.36 um high, lower than the kit's 3.78 um
rows. The height is 8 Metal1 pitches of 0.42 um and 7 Metal2 pitches of
0.48 um. Rows are flipped in the usual way, so neighbouring rows share a rail.
The cells carry no well ties of their own, and ``snarl_tap`` ties the NWell and
the substrate instead.

Every number below is derived by ``snarl/template.py`` from the rule table that
``snarl/rules.py`` reads out of the kit's DRC deck. If the kit's rules stop
allowing a number, the template refuses to build and names the rule (for
example, raising Cnt.e to 0.235 um makes the gate band too tall and the error
names Cnt.e).

Site and rails
--------------

=========================  ==========================  =====================================
Item                       Value                       Reason
=========================  ==========================  =====================================
Site                       SnarlSite, 0.48 x 3.36 um,  width of the kit's CoreSite
                           symmetry Y
Rails                      Metal1, 0.30 um wide,       at 0.30 um the wide-line spacing
                           centred on y = 0 (VSS) and  M1.e does not apply
                           y = 3.36 um (VDD)
Router tracks              Metal1 and Metal3 at        for LEF and OpenROAD only
                           y = 0.42 k, Metal2 and
                           Metal4 at x = 0.24 + 0.48 k
Cell width                 whole sites
=========================  ==========================  =====================================

Heights
-------

The NMOS row sits on the VSS rail and the PMOS row hangs from the VDD rail.
Narrower devices keep to the rail side of their row, which puts more distance
between opposite-type diffusions across the gate band.

=====================  ===============  ===============================================
Item                   y (um)           Rules
=====================  ===============  ===============================================
NMOS active            0.31 to 1.01     rail edge + M1.b + M1.c1 to the first contact,
                                        Cnt.c to the active edge
NMOS contacts          0.38 to 0.92     the top is M1.b and M1.c1 below a band wire
Gate band              1.01 to 1.93     2 Cnt.e + 2 Cnt.a + 2 Cnt.d + Gat.b
Band rows              1.23 and 1.71    Cnt.e from the actives, poly pads Gat.b apart
NWell and pSD edge     1.47             NW.c, NW.d and pSD.d from both actives
PMOS contacts          2.02 to 2.98     mirror of the NMOS stack
PMOS active            1.93 to 3.05     mirror of the NMOS row
Poly endcaps           0.13 and 3.23    Gat.c, leaving 0.26 um (Gat.b) to a flipped
                                        neighbour's poly
=====================  ===============  ===============================================

A finger holds at most 0.70 um of NMOS or 1.12 um of PMOS, and at least
0.30 um, which is the least active that encloses a contact (Cnt.a + 2 Cnt.c).
Wider devices are folded into equal fingers.

NWell runs from 1.47 um to the top edge and 0.205 um past both side edges, so
that it encloses a PMOS active 0.105 um from the edge by NW.c. pSD covers the
same band and reaches 0.075 um past the side edges (pSD.c). Abutting cells
overlap these layers, and the fill cells carry them across gaps in a row.

In-cell grid
------------

The router tracks do not fit the transistors, so the synthesiser works on a
grid of its own.

=================================  ========  ==================================
Pitch between gate centres         um        Rules
=================================  ========  ==================================
Shared diffusion with a contact    0.51      Gat.a + 2 Cnt.f + Cnt.a
Shared diffusion without contact   0.31      Gat.a + Gat.b
Diffusion break                    1.02      two diffusion ends and Act.b
One side empty                     0.51      half a break
Gate to the cell edge              0.51      a diffusion end and half of Act.b
=================================  ========  ==================================

Contacts on diffusion sit 0.255 um from the gate centre. In the gate band, each
column can hold a poly contact in either row, and poly may run along a row to
reach a contact away from the gate. A column whose NMOS and PMOS gates are on
different nets is split in the band, with the NMOS contact in the lower row and
the PMOS contact in the upper one. When a cell does not route at its least
width, the synthesiser opens 0.255 um gaps between columns and tries the next
placements in order of width, keeping the narrowest one that routes, so a cell
can come out wider than its least width.

Metal1 strips over diffusion contacts span the whole contact stack (0.33 to
0.97 um and 1.97 to 3.03 um), which meets the Metal1 area rule (M1.d). A strip
on a signal pin is 0.21 um wide, so that a Via1 with its enclosure (V1.a,
V1.c) lands on it. The strip's x comes from the placement, so a pin is not in
general reached from the two Metal2 tracks that the plan asks for; this is
listed in signoff/pending.

Taps and fill
-------------

``snarl_tap`` is two sites wide. It holds a substrate tie (Activ in a pSD
island, 0.03 um enclosure by pSD.c1) in the NMOS row and an NWell tie (Activ
with pSD cut back by pSD.d1) in the PMOS row, each strapped to its rail. The tap
is placed every 30 um of a row, so no transistor is more than 15 um from a tie,
against the kit's 20 um (LU.a, LU.b). The fill cells are 1, 2, 4 and 8 sites
wide and hold only the rails, NWell and pSD.

Gate band choice
----------------

The plan compares this two-row band with a one-row band of 0.62 um on
snarl_dxor2_1, snarl_dcarry_1, snarl_trc_1 and snarl_sdfrq_1. Only
snarl_dxor2_1 exists so far, so the comparison is not made yet and stands in
signoff/pending.
