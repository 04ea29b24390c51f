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
NMOS tracks            0.46 and 0.80    see the in-cell grid below
Gate band              1.01 to 1.93     2 Cnt.e + 2 Cnt.a + 2 Cnt.d + Gat.b
Band rows              1.23 and 1.71    Cnt.e from the actives, poly pads Gat.b apart
NWell and pSD edge     1.47             NW.c, NW.d and pSD.d from both actives
PMOS tracks            2.22 to 2.90     see the in-cell grid below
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
Shared contact, unequal widths     0.54      a diffusion end, Gat.d and half a
                                             gate
Shared diffusion without contact   0.31      Gat.a + Gat.b
Beside a split-gate column         0.48      a poly pad and Gat.b
Diffusion break                    1.02      two diffusion ends and Act.b
One side empty                     0.51      half a break
Gate to the cell edge              0.51      a diffusion end and half of Act.b
=================================  ========  ==================================

Contacts on diffusion sit 0.255 um from the gate centre. Where two fingers of
unequal width share a diffusion, the wide part stops 0.07 um (Gat.d) before the
narrow gate's poly, so that poly never runs beside an active it does not gate.
Its contacts then sit 0.255 um from the wide gate, and the pitch grows to
0.54 um to keep Cnt.c around them. A series node keeps the 0.31 um pitch, and
its wide part reaches 0.11 um past the wide gate.

Metal1 runs in seven horizontal rows: two tracks over the NMOS active, the two
band rows, and three tracks over the PMOS active.

===========  ========================  ==============================================
Rows         y (um)                    Rules
===========  ========================  ==============================================
NMOS tracks  0.46, 0.80                the lowest contact sits M1.b and M1.c1 above
                                       the rail, the pitch is M1.a + M1.b (0.34 um)
Band rows    1.23, 1.71                as above
PMOS tracks  2.22, 2.56, 2.90          mirror of the NMOS tracks, one more fits
===========  ========================  ==============================================

A diffusion is contacted on any track whose contact keeps 0.07 um of active
around it (Cnt.c). Narrower devices keep to the rail side of their row, so the
rail-side track holds a contact on every device, and the others need the widths
below.

=====================  ==========================  ==========================
Contacts on            NMOS                        PMOS
=====================  ==========================  ==========================
one track              0.30 um and up (0.46)       0.30 um and up (2.90)
two tracks             0.64 um and up (also 0.80)  0.64 um and up (also 2.56)
three tracks           no                          0.98 um and up (also 2.22)
=====================  ==========================  ==========================

A 0.60 um NMOS therefore holds one contact, and Metal1 can cross it on its
0.80 um track. Where a gate needs that track to route, sizing the NMOS at
0.64 um or more is the first remedy. Rails strap their diffusions on the track
next to the rail, so a strap closes only that track. Once a cell routes, every
diffusion is contacted on each further track that no other net needs.

Every column of the grid sits on a gate, a diffusion contact or a free slot
0.255 um from either. A poly contact lands on a band row, and in practice only
in its own gate's column or beside an end gate, because its pad keeps Gat.b
from the neighbouring gates.

Pin access
----------

A router reaches a pin by dropping a Via1 from a vertical Metal2 track
(x = 0.24 + 0.48 k um), so every signal pin carries Via1 pads (0.29 x 0.21 um,
V1.a with V1.c and V1.c1) centred on a track. A pad sits on a Metal1 row and joins
a grid column of the same row, within one track pitch, with a Metal1 bar. The
router negotiates pads like any other wire, and pads of one track on different
rows conflict between nets, so each pin gets a track from which no other pin is
reached. That is its own track, and a vertical Metal2 wire can come down or up it
to the pin without passing over another pin. A cell with at least twice as many
tracks as signal pins asks for a second track of each pin.

In a cell that uses Metal2, the LEF covers that Metal2 with OBS, so the wire to a
pad needs a clear corridor along its track, a wire width and a Metal2 space
either side, from the pad to the top or the bottom edge. Each pad is offered
twice, reached from below or from above, and conflicts with the cell's Metal2 in
its corridor, of its own net too.

``snarl/pins.py`` counts the tracks that reach each pin of a drawn cell and those
that reach no other pin, and ``snarl build`` prints both for every pin. Each
placement and gap state is routed first with one pad track per pin, and a state
that routes is routed again with two where its width asks for them, keeping the
drawing with fewer pins short. A drawing that leaves a pin without a track of its
own is not taken while the search has other placements and widths. The width
search stops at the cell's area goal (its kit counterparts' area, read from the
kit's LEF), unless the least placement is already past it. Where nothing routes
with pads on the tracks, the pads go off the tracks, as the last resort that keeps
the cell buildable, and the pins that miss are listed in signoff/pending.

A pad beside a contact of its own net can leave a gap under M1.b that the drawing
fills only as wide as the two shapes overlap. Such a neck is widened to M1.a where
other nets leave room, and otherwise the routing attempt fails there.

Take snarl_dcarry_1: ten signal pins on eleven tracks at 5.28 um. Its goal of
21.77 um2 allows 13 sites (6.24 um, 13 tracks), fewer than the 20 tracks that two
per pin would ask for, so the own track is the rule there. It is built at 5.28 um,
each pin on a track of its own.

Placement and search
--------------------

Each PMOS finger shares a column with an NMOS finger where one fits. The halves of
a transmission gate (the same two diffusion nets) pair first, in a split-gate
column. Then fingers pair on their gate net within one channel-connected stage,
those that share an output first. The clock devices of a clocked inverter are left
over at that point, and since they share the output and touch no rail, they pair in
a split-gate column of their own. Only then do gate nets pair across stages. In a
flip-flop this keeps the master's keeper and the slave's keeper apart, where
pairing on the clock nets alone would put one device of each into every column.

A split-gate column uses both band rows for its two pads, so a neighbour one
series pitch (0.31 um) away has no row left for its own pad. The pitch beside a
split-gate column is therefore at least 0.48 um, a pad and Gat.b.

CP-SAT keeps every stage (units joined through a diffusion net other than a rail)
in one piece. A stage is entered once and left once. This costs a gate nothing,
because most gates are one stage, and keeps a flip-flop's nets inside their latch.
Where no placement keeps the stages whole, as for two transmission gates whose
halves cross, the stages are given up before the crossed split gates are allowed.

CP-SAT gives the least width first. The synthesiser then works through widths in
whole sites. At each width, the placements found so far are tried with the gaps
that now fit, and then up to four new placements of exactly that width come from
CP-SAT, one at a time. Placements that are equal under a mirror or under
swapping the rails of listed pairs (where the swap maps the circuit onto itself)
count once. Each placement is tried centred in its sites and with all of its
slack on either side, because a free column beside an end gate often takes a
poly contact that a net crossing the band pushes out of the gate's own column.

Two kinds of placement are refused before routing. The halves of a transmission
gate share a split-gate column, and two such columns whose gate nets change rows
are never placed side by side, because the nets would have to swap band rows
between pads one gate pitch apart. Where nothing else places, they are taken
anyway. CP-SAT also bounds the nets that cross each column boundary by the seven
Metal1 rows and the two band rows of poly, less one track for each rail strap at
the boundary. This bound is necessary, not sufficient, so routing decides.

After three widths without a route on poly and Metal1, the same placements are
routed again with Metal2 as well. Metal2 runs vertically in every column and
horizontally on the Metal1 rows that keep Mn.a + Mn.b (0.41 um) between them
(0.46, 1.23, 1.71, 2.22 and 2.90 um), with a Via1 from every Metal1 node. ``snarl
build`` prints the Metal2 area, and the LEF covers all Metal2 with OBS. Only a
cell that routes in neither stops the build, with its name.

A cell whose search does not finish in the synthesis budget keeps the placement
that routed in ``cells/CELL.place``, one unit per line (gate x, then the NMOS and
PMOS finger as device:left:right), and ``snarl build`` routes that placement
instead of searching. ``snarl build --store CELL`` writes the file, with a route
line (layers, negotiation and pad tracks) that says how the placement routed. The
build routes it that way first, and only when that no longer routes does it try
the stored placement on every layer and negotiation, with gaps up to the widths
and the goal. snarl_trc_1 and snarl_sdfrq_1 are built this way, and the file of
snarl_sdfrq_1 also says how its placement was first found.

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

The row can also be built with a one-row gate band (``snarl build --band one-row``).
Its band is 0.62 um, the least that keeps NW.c and NW.d to the well edge in the
middle, and the devices grow to 0.75 um (NMOS) and 1.37 um (PMOS). The single band
row sits at y = 1.37 um and the PMOS row gets a fourth Metal1 track at 1.88 um. A
column can then hold one poly pad only, so no column carries a split gate and
neighbouring gates keep 0.48 um, a pad and Gat.b, instead of 0.31 um. The tap
shrinks its tie actives so that their pSD edges keep pSD.a and pSD.b from the well
edge, which the narrow band brings 0.10 um closer.

The same schematics were built on both bands. The two-row figures are from
``snarl build --all`` and the one-row figures from ``snarl build --band one-row``,
both at the commit that added this table. Every cell built on either band passed
drc, lvs, pex, lef, abutment and original in signoff (the one-row build through a
scratch configuration of the same checks).

=================  ==========================  ==========================
Cell               Two-row band (0.92 um)      One-row band (0.62 um)
=================  ==========================  ==========================
snarl_dxor2_1      3.84 um, 12.90 um2          3.84 um, 12.90 um2
snarl_dcarry_1     5.28 um, 17.74 um2          5.76 um, 19.35 um2
snarl_trc_1        5.28 um, 17.74 um2          6.24 um, 20.97 um2
                   (2.75 um2 of Metal2)
snarl_sdfrq_1      15.84 um, 53.22 um2         not built
                   (10.59 um2 of Metal2)
total of three     48.38 um2                   53.22 um2
=================  ==========================  ==========================

These widths predate the pins on the Metal2 tracks, with which snarl_trc_1 is 5.76 um
and snarl_sdfrq_1 16.80 um on the two-row band. The one-row band was not built again.

We keep the two-row band. It is smaller on each of the three gates built on both,
and its split-gate columns are what the flip-flop's transmission gates and clocked
inverters need. snarl_sdfrq_1 is built from a stored placement with split-gate
columns, which a one-row band cannot hold, so it has no one-row figure, and
signoff/pending says so.
