foyertimer layout
=================

The foyertimer macro is drawn from the kit's layers with klayout.db. Each leaf cell has its own
script (``layout/ft_iref.py``, ``layout/ft_trim.py``, ``layout/ft_ring.py``,
``layout/ft_schmitt.py``), and ``layout/foyertimer.py`` places the four leaves and draws the
top-level routes, the supplies and the pins. ``layout/drawing.py`` holds the kit's layer numbers
and the primitives every script shares (rectangles, cut arrays, vias, contact columns, transistor
strips, taps, MIM plates and labels). ``make layout`` writes every GDS to ``build/gds``, ``make
extract`` the extracted netlists and ``make lef`` the macro's abstract. The macro is 186.2
by 231.7 um, which is 43,143 um2 against the 45,000 um2 bound of the row macro_area.

.. image:: foyertimer_layout.png

``make layout_png`` draws this picture and the one of ft_ring below from the GDS.

Macro floor plan
----------------

ft_ring runs along the bottom. The lower left corner of its cell, below the ring's nwell and left
of its stage bus, is empty, and ft_schmitt is placed there at the left end of the q0 track. q0
therefore reaches the trigger over a few microns and clk leaves the macro's left edge. ft_iref and
ft_trim stand side by side 1.5 um above the ring, with a 9 um channel between them for the iref
route, its shields and two vss straps. A clear band of 1 um runs inside the boundary.

============  ===============  ==========  =========================================
Cell          Size (um)        Area (um2)  Lower left corner in the macro (um)
============  ===============  ==========  =========================================
ft_ring       181.2 by 78.8    14,279      1.0, 1.0
ft_schmitt    19.6 by 7.5      147         3.0, 10.95 (inside ft_ring's cell)
ft_iref       89.2 by 122.2    10,900      1.0, 81.3
ft_trim       65.22 by 149.4   9,744       99.2, 81.3
============  ===============  ==========  =========================================

The sizes and places are measured on ``build/gds/foyertimer.gds``. The leaves cover 34,923 um2,
81 % of the macro. The width is set by ft_ring and the vss spine, the height by ft_trim. The
28.2 um above ft_iref and the 14.8 um between the two spines beside ft_trim are empty.

vdd and vss enter at the top edge on the right, each on a met2 spine 2 um wide:

- The vdd spine runs down beside ft_trim, takes ft_trim's top rail and lands on the ring's top
  n-tap rail.
- The vss spine runs down the ring's right side to its bottom rail and takes ft_trim's bottom
  rail on the way.
- ft_iref's rails meet ft_trim's across the channel. ft_iref is 27.2 um shorter, so its vdd rail
  steps up in the middle of the channel.
- ft_schmitt's rails reach the ring's through one met1 column at its left. vss runs down to the
  ring's bottom rail and vdd up to the ring's left vdd column, so the two never overlap.

Pins
----

All nine pins are on met2 at the macro's edge.

===============  =====  ===============================================================
Pin              Layer  Place (um)
===============  =====  ===============================================================
vdd              met2   top edge, x 166.42 to 168.42, end of the vdd spine
vss              met2   top edge, x 183.2 to 185.2, end of the vss spine
clk              met2   left edge, y 14.2 to 14.6
trim0            met2   top edge, x 122.86 to 123.26
trim1 to trim5   met2   top edge, 3.5 um pitch to the right of trim0 (trim5 at x 140.36)
===============  =====  ===============================================================

The trim pins are 0.4 um wide and stand straight above ft_trim's switches. vdd and vss are 2 um
wide.

Top-level routes
----------------

Three analog nets cross between the leaves. Each has a vss shield on both sides, on the route's
metal at 1 um centre to centre. The shields follow the route's corners at a fixed offset, so the
route sees the same coupling along its whole length.

- iref leaves ft_iref's iref track at its right edge (y 99.3), runs up the middle of the channel
  on met2 and enters ft_trim's iin pin at the height of its middle row (y 145.1), about 55 um in
  all. The shields drop to two met1 vss straps that run up the channel from the leaves' bottom
  rails.
- ringin leaves ft_trim's iout pin at its bottom edge (x 144.3) and drops 23.5 um on met3, over
  the ring's upper mirror row, onto the met1 gate bus between the mirror rows. Its shields reach
  vss at the top through ft_trim's bottom rail.
- q0 runs 4.6 um on met3 from a via at the left end of the ring's q0 track to ft_schmitt's in
  pin. It passes over the ring's vss joiner, and its shields drop onto the joiner.

clk leaves ft_schmitt's out on 3.5 um of met2 to the pin. It is driven by the output inverter
and has no shield.

The figures below are from ``build/extracted/foyertimer.spice``, Magic's C-only extraction of the
macro. The total is to every other net. The last column is the macro's figure less the sum of the
net's pieces in the leaves' own extractions, which is what the routes and the placement add.

=======  ==========  ============  ===========================
Net      Total (fF)  To vss (fF)   Added at top level (fF)
=======  ==========  ============  ===========================
iref     1047.6      277.7         7.0, of which 6.7 to vss
ringin   577.1       20.6          7.0, of which 6.4 to vss
q0       45.4        34.1          0.8, all to vss
clk      1.2         0.7           0.2
=======  ==========  ============  ===========================

iref and ringin are static bias lines. They carry no charge in a period, and their 7 fF are small
beside the gate lines of ft_trim and of the ring's mirror that they already carry. They act only
on settling at start-up or after a change of code. q0 floats while stage 0 charges, so its
wiring counts in the period like n's. With ft_schmitt's input wiring (4.4 fF) and the route, q0
has 45.4 fF of wiring against the 44.0 and 43.8 fF of q1 and q2 inside the ring. The placement
does not disturb the leaves' inner nets. n0 to n2, pd in ft_iref and xi in ft_trim have the same
capacitance in the macro as in their own cells to within 0.02 fF.

ft_iref
-------

ft_iref is 89.2 by 122.2 um. The resistor array fills the left side. On the right, the PMOS
stacks stand in one nwell above the NMOS row, with a channel of seven met2 tracks between them
(va, ng, nb, sb, s, pd and iref at a 0.8 um pitch, y 13.2 to 18.0). The two MIMs sit over the
PMOS stacks. iref leaves on its track at the right edge.

Resistor array
~~~~~~~~~~~~~~

The array holds 44 res_xhigh_po strips, W 0.35 at a 0.83 um pitch, from x 1.1 to 37.2:

- Strips 1 to 40 are the ten segments xr1 to xr10 of the schematic. Each is 434.5 um, drawn as
  four strips of 108.625 um joined in a serpentine by li and met1 bridges at alternate ends, so
  every segment ends at the bottom, where its tap (r1 to r9) is labelled. va is at the right,
  next to the NMOS row, and strip 1 ends on vss.
- Strips 41 and 42 are xrg, two strips of 50 um joined at the top, which brings both of its ends
  (nb and ng) to the bottom beside the NMOS core.
- Strips 0 and 43 are dummies of 108.625 um with both ends on vss, so every active strip has a
  neighbour on each side.

va, ng and nb leave the array on met2 to three met1 risers that climb to their channel tracks.
Magic's netlist has one resistor for each strip.

PMOS stacks
~~~~~~~~~~~

Each stack is a column of p-diffusion with its source at the top. Seven gate rows run across the
columns (six of L 16, then the drain-side L 1), each contacted at its right end under the met1
pd bus. Rows 5 to 7 stop short of the columns that end above them. A contact row between every
two gate rows gives each stack node metal for its label. The columns, left to right, are
F F SD A B B A:

=======  =============  ======  ===================================================
Column   x (um)         W (um)  Devices
=======  =============  ======  ===================================================
F        41.5, 46.2     3.5     feedback pair xmpf1 to xmpf4 and xmpfc, m=2
SD       50.9           0.5     start-up detector xmsd1 to xmsd5, through row 5
A        52.6, 77.2     7       diode composite xmpd1 to xmpd6 and xmpdc
B        60.8, 69.0     7       output composite xmpo1 to xmpo6 and xmpoc
=======  =============  ======  ===================================================

A and B are W 14 in the schematic. Each is split into two W 7 halves placed A B B A about
x 68.4, so a gradient across the array moves both composites alike. pd1 to pd6 join the two A
halves on met2, and po1 to po6 the two B halves on met1. F's L 1 device is its own poly below
pf4. xmip, the inverter's pull-up, sits below the F columns.

All stacks share one nwell (x 39.0 to 86.2, from y 19.3 to the top). The columns are 101.5 um
tall, and every p-diffusion must lie within 15 um of an n-tap against latch-up. Besides the tap
down the left side and the one under the vdd rail, each gap between columns therefore holds an
n-tap at every node row, tied up to the vdd tap row on li.

NMOS row and capacitors
~~~~~~~~~~~~~~~~~~~~~~~

The NMOS row (y 1.9 to 11.9) holds xmn1 as three fingers of W 10 L 2 with the drains between
them, the follower xmn2, xmsl as ten fingers of W 10 L 1 with their gates joined to vss by a poly
bar on the rail side, then xms and xmin. Gate pads face the channel, and every gate reaches its
track by a short stub.

xcs (25 by 25 um, y 22 to 47) and xcc (15 by 15 um, y 51 to 66) sit over the A B B A columns on
met3 and capm, both centred on the array, so their plates cover A and B alike. Each top plate is
reached by a column of three via3 at one edge, leaves on met4 to the left and drops on met3 to its
track (s and nb). No met4 sheet covers a plate, because Magic counts met4 over capm as coupling
to the met3 plate below. xcc's bottom plate reaches vss through xcs's, and xcs's through a met3
tongue to the rail.

Route capacitance
~~~~~~~~~~~~~~~~~

From ``build/extracted/ft_iref.spice``, the cell's own extraction:

======  ==========  ============  ==================================================
Net     Total (fF)  To vss (fF)   Main part
======  ==========  ============  ==================================================
pd      243.0       31.3          159.5 to vdd, 4.0 to each of pd1 to pd5
nb      21.5        5.9           3.9 to vdd, 3.4 to pd, 2.6 to each of ng and va
va      11.8        5.6           2.9 to ng, 2.6 to nb
ng      7.3         1.4           2.9 to va, 2.6 to nb
s       30.2        17.3          3.7 to each of pd and sb, 3.3 to vdd
sb      9.9         4.8           3.7 to s
iref    6.3         2.2           2.7 to pd
======  ==========  ============  ==================================================

Most of pd's is the gate rows over the nwell, which is on vdd. These are bias nets and carry no
charge in a period. They matter at start-up and in the
reference's loop. nb holds xcc, the loop's dominant pole, and s holds xcs, the boost timer, and
either MIM is far larger than the wiring on its net. pd's wiring adds to the gate area of the
PMOS stacks (1,344 um2 for each composite). The benches iref_current, iref_start and iref_loop
run ft_iref from its own extraction, and their figures include all of it.

ft_trim
-------

ft_trim is 65.22 by 149.4 um. The array has 5 rows by 47 columns of units at a 1.27 um pitch,
with rows 27.0 um apart. The six switches sit below the array, and the trim pins leave the top
edge straight above them. iin enters on met2 at the left edge at the height of the middle row,
and iout leaves at the bottom edge.

Units and order
~~~~~~~~~~~~~~~

A unit is one vertical strip of W 1 diffusion: the source band, the W 1 L 20 bottom device, then
the W 4 L 1 top device drawn as four W 1 L 1 fingers, with contacts alternating between the
middle node and the drain. A row's gates are poly lines across all its columns, contacted only in
a gap at each end (the iin straps). Every unit is therefore the same drawing, and the strips sit
at the minimum diffusion gap. The 233 units (input 100, base leg 70, binary legs 1 to 32) fill 235
slots. An odd count of rows and of columns gives the array a centre slot.

``unit_order()`` in the layout script places the groups. Each slot is paired with its mirror
through the centre and both hold the same group, so every group's centroid is the centre. Leg 1,
the only odd group, takes the centre slot. The pairs form three sets (rows 0 and 4, rows 1 and 3,
the middle row), and each group's pairs are shared among the sets in proportion. Within a set,
going outward from the centre column, each pair goes to the group furthest behind its share.
Input and output units then alternate along every row, and every group spreads alike over the
rows and from the centre to the ends. The base leg, for example, has 14 units in every row. The
two spare slots are dummies at the ends of the middle row. The order as placed, top row first
(I input, B base, a to f legs 1, 2, 4, 8, 16 and 32, dot dummy)::

    row 4  IfBeBIIBfBBfIIBfBBfIIBfIBIedBIIIIcBeIIIIdBfIIIB
    row 3  IIBeBfIBfIIeBfBIIIfBeBfIBIIIIBbBcIIIBdBIIBIIIfB
    row 2  .IBfIBIeBIBIfdIBIeBIfBIaIBfIBeIBIdfIBIBeIBIfBI.
    row 1  BfIIIBIIBdBIIIcBbBIIIIBIfBeBfIIIBfBeIIfBIfBeBII
    row 0  BIIIfBdIIIIeBcIIIIBdeIBIfBIIfBBfBIIfBBfBIIBeBfI

Dummies
~~~~~~~

A dummy column stands at each end of every row, and the 0.9 um gap between it and the array
holds the iin contacts. The gate lines beyond the active units are separate poly on vss. The
spare slots of the middle row are moved outward by the difference between the two gaps, so the
iin contacts move in with them and every active unit keeps its place.

The dummy rows above and below the array are partial. Below it, a foot row holds only the four
fingers, and above it a head row holds only the source band and 2 um of gate. Each holds the part
of a unit that faces the array. The rest of an L 20 dummy would lie 20 um from any active device
and would add 40 um of height. All dummy contacts and gates are on vss. The GDS holds 245 strips in
the array rows and 49 in each dummy row.

Buses and switches
~~~~~~~~~~~~~~~~~~

Up to sixteen met2 buses at a 0.8 um pitch run over each row's long gates, one for each net of the
groups in that row. iin's bus ends on the gate straps at both ends. Met3 trunks join the rows'
buses, and the middle-node trunks sit in mirrored pairs about the centre, xi opposite x70. Each
switch (W 0.5 L 2) sits under its trim pin with its leg's drain trunk over its source. The switches'
drains meet on a met1 iout line below them, and each gate rises on a met3 trunk through the array to
its pin.

Route capacitance
~~~~~~~~~~~~~~~~~

From ``build/extracted/ft_trim.spice``, the cell's own extraction:

=================  ==============  ============  ==============================================
Net                Total (fF)      To vss (fF)   Main part
=================  ==============  ============  ==============================================
iin                1034.3          268.9         308.1 to xi, 136.8 to x70, 103.8 to iout
xi                 417.0           4.9           308.1 to iin, 52.5 to iout
x70                287.1           3.8           136.8 to iin, 83.0 to iout
iout               298.5           5.0           103.8 to iin, 83.0 to x70, 52.5 to xi
x1 to x32          12.0 to 115.0   0.2 to 6.8    to its own leg's drain and to iin
y1 to y32          26.2 to 123.1   1.1 to 2.1    mostly to its own leg's middle node
trim0 to trim5     23.1 to 25.9    1.9 to 3.0    legs' buses and trunks along the array
=================  ==============  ============  ==============================================

Most of it is on iin, whose gate lines run under the met2 buses and over the field. All of these
nets sit at a bias in operation and the trim code is static, which means none of them carries
charge in a period. The capacitance acts only on settling after start-up or a change of code.

ft_ring
-------

ft_ring is the ring core. The cell is 181.2 by 78.8 um (14,279 um2, ``ft_ring.area_um2``). Its
pins are vdd (met1, top rail), vss (met1, bottom rail), iin (met1, gate bus at the centre of the
array) and q0 (met2, left end of the q0 track).

.. image:: ft_ring_layout.png

Floor plan
~~~~~~~~~~

The mirror array fills the upper half and the three stages sit side by side below it, with the
diode's cascode pair at their left. Every PMOS shares one nwell, tapped to vdd along the top edge,
through the middle of the array and along the top of the stage row. A p-tap under the vss rail
runs along the bottom edge. The heights are in the cell's own coordinates.

======================  ==========  ===========================================================
Region                  y (um)      Contents
======================  ==========  ===========================================================
Mirror array, top row   57.4-78.6   dummy A B D C dummy, n-tap and met1 vdd rail above it
Gate line               55.3-57.1   met1 iin bus over both rows' gate contacts and an n-tap
Mirror array, low row   35.0-55.0   dummy C D B A dummy
vdd rail, iin track     31.9-34.2   cascode straps, met2 iin track, n-tap and met1 vdd rail
Stage PMOS              22.4-31.6   mpt/mpc, mpr/mpi, the leg's cascode pair
Channel                 13.2-21.6   met2 bus and each stage's own n segment
Stage NMOS              2.0-12.6    mnt, mnc, mnr/mni
vss rail                0-0.8       p-tap and met1 vss rail
======================  ==========  ===========================================================

The capacitors sit over the stage row on met3 and met4, q's over the stage's devices and n's to
its right. Their top plates reach their nets through a 6 um corridor between the two capacitors,
by a via3 column at the capm edge, a short met4 strip and a via stack onto the n segment or the q
track. Each bottom plate reaches the vss rail through a met3 tongue.

Mirror array
~~~~~~~~~~~~

The diode and the three legs are eight identical units, W 40 L 16.5 each, drawn as two fingers of
W 20 with the drain between them. Adjacent units share their vdd sources. The order is
common-centroid about the centre of the array, and the lower row is the upper row turned by
180 degrees::

    upper row:  dummy  A  B  D  C  dummy
    lower row:  dummy  C  D  B  A  dummy

D is the diode (md), A, B and C are legs 0, 1 and 2 (ml0, ml1, ml2). Each dummy is one finger
with its gate, source and drain on vdd. All gate contacts face the iin bus between the rows, so
every gate sees the same gate line.

Each row carries its own four met2 drain tracks (md, ml0, ml1, ml2). One met3 line for each of
them joins the two rows' tracks and runs down to its cascode pair, so the long route from the
array carries the cascode's source rather than the trigger node.

Stages
~~~~~~

The three stages are one drawing placed at x = 28, 72 and 116 um. Only the capacitor of stage 0
differs (18.9 by 17.295 um against 18.9 by 18.06), as in the schematic. The n capacitors were
shortened from 18.9 um (stage 0 18.1) on the first extraction of ft_ring, to re-centre the
untrimmed frequency, which the wiring on n had moved 2.3 % slower at tt, and again by 0.8 % on
the first extraction of the whole macro, whose drawn reference and trim mirror ran it 0.6 %
slower (the note on design failures). Each leg's cascode pair sits at
the right of its stage, so n stays inside the stage. The cascode's shared drain, mpt's drain,
mnt's gate, mnr's drain and the capacitor's top plate meet on an 18.7 um met2 segment.

The channel holds the bus q0 q1 q2 qb0 qb1 qb2 across all three stages, so every q and qb track
has the same length. Each q floats while its stage charges, so vss shields separate the q tracks
from one another and from n. A met2 joiner at the left end of the bus ties the shields to the vss
rail. The qb tracks are driven and lie side by side.

Route capacitance
~~~~~~~~~~~~~~~~~

The estimates are hand figures from the floor plan with the area, fringe and overlap
coefficients of the kit's Magic extraction. They were made after the first drawing had been
extracted, not before it. The extracted figures are the total wiring capacitance of each net to
every other net in ``build/extracted/ft_ring.spice``, the C-only extraction of ``signoff extract
signoff/ft_ring.toml ft_ring``.

=======================  ================  ===========  =========================================
Net                      Estimate (fF)     Extracted    Main part
=======================  ================  ===========  =========================================
n0, n1, n2               8                 16.1 each    9 to vss, 1.8 to ml, 2.1-2.4 to own q
q0, q1, q2               15                40.2-44.0    31-35 to vss (shields and plates)
qb0, qb1, qb2            14                33.7-36.0    10 to each neighbouring qb track
iin                      40                272          143 to vdd, 28-30 to each of md and ml
ml0, ml1, ml2            33                52.6-54.5    28-30 to iin
md                       33                51.8         30 to iin
=======================  ================  ===========  =========================================

About 8 fF on n moves the period by 1 %. The extracted n is twice the estimate. Most of the
difference is to vss (9 fF), where the n segment runs between two shields under the q
capacitor's plate. It is the same in all three stages to within 0.1 fF, so the stages stay
alike. n and q float while their stage charges, so their wiring counts in the period. The
capacitance on iin, ml and md is not charged by the legs.

Results
~~~~~~~

The own row of ``signoff/ft_ring.toml`` runs ft_ring alone from 9.8 nA (the trim's output at
code 28) with 100 GOhm in parallel, with q0 into ft_schmitt and its clock into a
sky130_fd_sc_hd__inv_1, and prints the frequency over two periods after an .ic start. The
extracted figures are from ``signoff run signoff/ft_ring.toml`` in the clean-clone run of
``.ci/run`` at commit fda05fa, the schematic ones from ``signoff sim signoff/ft_ring.toml
ring_period --schematic``, both with the capacitors re-centred on the macro:

=========  ===========  ==========  ==========  ====================
Corner     Schematic    Extracted   Change      Bounds (kHz)
=========  ===========  ==========  ==========  ====================
tt         8.275 kHz    8.075 kHz   -2.4 %      6.2 to 10.8
ss_cold    6.845 kHz    6.697 kHz   -2.2 %      6.2 to 10.8
ff_hot     10.578 kHz   10.291 kHz  -2.7 %      6.2 to 10.8
=========  ===========  ==========  ==========  ====================

The bounds are the first cut's schematic extremes (6.61 and 10.24 kHz) widened by 5 % on each
side, which is about 40 fF of wiring on each n. The wiring is a larger share of the n capacitance
where the MIM is at its low corner, so the extraction slows ss with res and cap low more than ff
with res and cap high. That narrows the spread that the trim must cover at the passive crossings
(see the note on the crossings).

ft_schmitt
----------

ft_schmitt is one row of 19.6 by 7.5 um. The NMOS sit on the vss rail and the PMOS under the vdd
rail, and each gate is one poly column from the NMOS across a channel to the PMOS. The signal runs
from right to left: in at the right edge, the trigger, the three inverters, out at the left edge.
The gate contacts and the short links between stages lie on one met1 line in the channel. pm runs
above the PMOS and nm below the NMOS. The feedback pair's vss and vdd drains cross the other row on
met2 at opposite ends, so they never meet. The buffer widens stage by stage towards the
standard-cell load. Each row has one implant band as tall as its widest device, which leaves no
sliver of implant spacing between two strips.

q0 floats while stage 0 charges, so in keeps to the right of the input pair, away from x and the
buffer, on the shortest way to the edge. From ``build/extracted/ft_schmitt.spice``:

======  ==========  ============  ==========================================
Net     Total (fF)  To vss (fF)   Main part
======  ==========  ============  ==========================================
in      4.39        2.46          1.29 to vdd, 0.26 to pm, 0.16 to x
x       2.57        1.22          0.79 to vdd
out     0.96        0.45          0.34 to vdd, 0.17 to xb2
======  ==========  ============  ==========================================

in is part of q0 in the macro and adds to its floating capacitance. Only 0.16 fF couples the
trigger's swing on x back into q0. The wiring on x slows its fall a little, which the buffer
squares up.

Labels
------

The inner nets below carry text labels on metal in each cell's top cell:

============  ===============================================================================
Cell          Labelled inner nets
============  ===============================================================================
ft_ring       n0 to n2, q1, q2, qb0 to qb2, md, ml0 to ml2, sn0 to sn2, sp0 to sp2
ft_iref       va, ng, nb, sb, s, pd, pd1 to pd6, po1 to po6, pf1 to pf4, sd1 to sd4, r1 to r9
ft_trim       xi, x70, and the legs' middle nodes x1 to x32 and drains y1 to y32
ft_schmitt    x, pm, nm, xb1, xb2
foyertimer    iref, ringin, q0 (on the top-level routes)
============  ===============================================================================

Benches set or probe inner nets by name. Examples are the ring's start state (.ic on n, q and
qb), the stack nodes and bias lines from which iref_start and iref_current begin, the gate
resistor across which iref_loop injects, xi in trim_ratio, and the leakage probes of the
characterisation. Magic's extraction keeps the name of a net that is labelled in the top cell,
in the macro with the instance's prefix (xring_n0, xiref_pd, xtrim_xi). An unlabelled net is
named by its position, which no bench can know. ``tests/test_extracted_names.py`` reads every
bench and fails if a net that it reaches through an instance of a drawn cell is missing from that
cell's extraction. It also checks the characterisation's start state and probes against the
macro's extraction. r1 to r9 keep their names in ft_iref's own extraction but not in the
macro's, where the resistor's inner nodes are named by position. No bench reaches them there.

Extracted netlists
------------------

Magic's extraction is C-only, flat, with one capacitor for each pair of nets and the schematic's
net names. ``make extract`` writes it to ``build/extracted`` for every cell. For ft_iref, ft_trim
and the macro, ``scripts/pex_netlist.py`` then writes the project's netlist to ``build/pex``, and
their configurations simulate that one. ft_ring and ft_schmitt are simulated from Magic's own.

The script makes three changes and no others:

- Identical parallel MOSFETs become one instance with m=N mult=N. They must have the same model,
  W, L, gate and bulk, and the same two channel nets in either order. The junction areas and
  perimeters are averaged, because m multiplies them back to the units' sum. A unit array then
  simulates as fast as its schematic, and mult=N keeps the mismatch of N units.
- res_xhigh_po strips joined in series by a metal jumper that reaches nothing else become one body
  of their summed length, up to 500 um. The 40 strips of the reference resistor come back as its
  ten 434.5 um segments between va, r1 to r9 and vss, and the gate resistor's two 50 um strips as
  one 100 um body. The limit keeps each body short, because a single 4 mm body of the kit's
  resistor can converge to a false operating point. Each jumper's wiring capacitance is split
  half to each end of its body. The 44 strips had made every transient of the macro about 1.5 times
  slower than the eleven bodies of the schematic.
- Every res_xhigh_po length is multiplied by ``{xhigh_tc}``. The kit's behavioural body carries
  the resistor's temperature and sheet coefficient in a form that ngspice drops, and the corners
  restore it through xhigh_tc (0.99507 at tt, 1.06719 at ss_cold, 0.90107 at ff_hot). The
  netlist carries ``.param xhigh_tc=1`` ahead of the subcircuit, because the sign-off's match
  against the schematic reads no corner. Every simulation sets the corner's value after it, and
  the later .param wins. ft_trim has no resistor and its netlist carries neither.

MIMs and the wiring capacitors away from the jumpers are left as Magic wrote them.
``tests/test_pex_netlist.py`` checks that the project's netlist differs from Magic's only in
these ways: the same MOSFETs counted unit by unit, the same total resistor length with every
body between nets of Magic's netlist, the same other lines, and at least 99 % of the wiring
capacitance (a jumper's capacitance to its own body's ends is the part dropped). The MOSFET
instance lines, counted with ``grep -cE 'sky130_fd_pr__(nfet|pfet)'`` on each file:

============  ===============================  ==========================
Cell          Magic's (``build/extracted``)    Project's (``build/pex``)
============  ===============================  ==========================
foyertimer    1,600                            100
ft_iref       60                               30
ft_trim       1,476                            25
============  ===============================  ==========================

In ft_trim, Magic's 1,476 are the 1,165 devices of the 233 units (one L 20 device and four L 1
fingers each), the 6 switches and 305 dummies. The project's 25 are the bottom and top devices of
the eight groups, the switches and three lines of dummies. In ft_iref, the A, B and F halves,
xmn1's fingers and xmsl's fingers merge. The macro's 100 are ft_iref's 30, ft_trim's 25, 33 from
ft_ring's 52 and ft_schmitt's 12. The 44 resistor strips of ft_iref and of the macro become 13
bodies (the ten segments, the gate resistor and the two dummy strips, which stand alone), and the
MIMs (2 and 8) are kept.

LEF abstract
------------

``make lef`` runs Magic's ``lef write -hide`` through ``layout/lef.sh`` on the macro's GDS and
writes ``build/lef/foyertimer.lef``. It is a CLASS BLOCK of 186.2 by 231.7 um with the nine pins
on met2. We hide the inside because q0 and the trigger nodes float while their stages charge, and
an SoC router must not run a wire over them.

Magic's ``-hide`` obstructs each layer only over the extent of that layer's own shapes, which
in the first abstract left met2 along the left edge, met3 at both ends (over part of
ft_schmitt's input pair), met4 outside x 43.75 to 139.25 (over q0's capacitor and most of n2's)
and met5 everywhere open to a router. ``layout/lef.sh`` therefore paints Magic's obstruction
types obsm1 to obsm5 over the macro's whole boundary before writing, so every routing metal from
met1 to met5 is obstructed over the whole 186.2 by 231.7 um, and Magic cuts each pin out of it
by the metal's spacing. The pins are the met2 shapes at the edge (clk at x 0 to 0.6, each trim
pin over its top 0.6 um, and the two supply spines).

Checks
------

Each configuration runs DRC in the kit's KLayout deck and in Magic's full rules, and LVS, where
Magic extracts the flattened layout and netgen matches it against the schematic. Its simulated
rows run at tt, ss_cold and ff_hot on the netlist named above, and a planted fault must fail the
check that it names.

======================  ================================  ===================  ============
Configuration           Own rows                          Planted fault        Caught by
======================  ================================  ===================  ============
ft_iref.toml            iref_current                      none
ft_trim.toml            ratio_code0, ratio_code63         trim_base_leg_60     ratio_code0
ft_ring.toml            ring_freq                         cascode_gate_via     LVS
ft_schmitt.toml         rise_threshold, fall_threshold,   none
                        hysteresis
foyertimer_macro.toml   macro_area, macro_clk             trim_pins_crossed    LVS
======================  ================================  ===================  ============

foyertimer_macro.toml matches the flat macro against the top level and the four schematics, and
checks the LEF (its size, each pin on its own net's metal, and every piece of metal under a PIN
or an OBS). Where a configuration names the project's netlist, that netlist must match the
schematic and hold at least half of Magic's capacitance. Every row of the specification in
foyertimer.toml runs on the macro's extraction.
