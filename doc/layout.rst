ft_ring layout
==============

ft_ring is the drawn core of foyertimer. ``layout/ft_ring.py`` draws it from the kit's layers with
klayout.db, and ``make layout`` writes ``build/gds/ft_ring.gds``. The cell is 181.2 by 78.8 um
(14279 um2, ``ft_ring.area_um2``).

.. image:: ft_ring_layout.png

``make layout_png`` draws the picture above from the GDS.

Floor plan
----------

The mirror array fills the upper half and the three stages sit side by side below it, with the
diode's cascode pair at their left. Every PMOS shares one nwell, tapped to vdd along the top edge,
through the middle of the array and along the top of the stage row. A p-tap under the vss rail
runs along the bottom edge.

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
its right. Their top plates reach their nets through a 6 um corridor between the two
capacitors, by a via3 column at the capm edge, a short met4 strip and a via stack onto the n
segment or the q track. Each bottom plate reaches the vss rail through a met3 tongue.

Mirror array
------------

The diode and the three legs are eight identical units, W 40 L 16.5 each, drawn as two fingers of
W 20 with the drain between them. Adjacent units share their vdd sources. The order is
common-centroid about the centre of the array, and the lower row is the upper row turned by
180 degrees::

    upper row:  dummy  A  B  D  C  dummy
    lower row:  dummy  C  D  B  A  dummy

D is the diode (md), A, B and C are legs 0, 1 and 2 (ml0, ml1, ml2). Each dummy is one finger
with its gate, source and drain on vdd. All gate contacts face the iin bus between the rows, so
every gate sees the same gate line.

Each row carries its own four met2 drain tracks (md, ml0, ml1, ml2). One met3 line for each of md, ml0, ml1 and ml2 joins
the two rows' tracks and runs down to its cascode pair, so the long route from the array carries
the cascode's source rather than the trigger node.

Stages
------

The three stages are one drawing placed at x = 28, 72 and 116 um. Only the capacitor of stage 0
differs (18.9 by 17.44 um against 18.9 by 18.21), as in the schematic. The n capacitors were
18.9 by 18.9 um (stage 0 18.1) in the first cut. They were shortened on the first extraction to
re-centre the untrimmed frequency, which the wiring on n had moved 2.3 % slower at tt. Each leg's cascode pair
sits at the right of its stage, so n stays inside the stage: the cascode's shared drain, mpt's
drain, mnt's gate, mnr's drain and the capacitor's top plate meet on an 18.7 um met2 segment.

The channel holds the bus q0 q1 q2 qb0 qb1 qb2 across all three stages, so every q and qb track
has the same length. Each q floats while its stage charges, so vss shields separate the q tracks
from one another and from n. The qb tracks are driven and lie side by side.

Ports and labels
----------------

=======  =========  ==========================================
Port     Layer      Place
=======  =========  ==========================================
vdd      met1 pin   top rail, left end
vss      met1 pin   bottom rail, left end
iin      met1 pin   gate bus, centre of the array
q0       met2 pin   q0 track, left end
=======  =========  ==========================================

The inner nets n0 to n2, q1, q2, qb0 to qb2, md, ml0 to ml2, sn0 to sn2 and sp0 to sp2 carry
text labels on metal in the top cell, so an extraction keeps their names for probes and .ic.

Route capacitance
-----------------

The estimates are hand figures from the floor plan with the area, fringe and overlap
coefficients of the kit's Magic extraction. They were made after the first drawing had been
extracted, not before it. The extracted figures are the total wiring
capacitance of each net in the C-only extraction of ``signoff extract signoff/ft_ring.toml
ft_ring``, to every other net.

=======================  ================  ===========  =========================================
Net                      Estimate (fF)     Extracted    Main part
=======================  ================  ===========  =========================================
n0, n1, n2               8                 16.1 each    9 to vss, 1.8 to ml, 2.1-2.4 to own q
q0, q1, q2               15                40.5-44.0    31-35 to vss (shields and plates)
qb0, qb1, qb2            14                33.7-36.0    10 to each neighbouring qb track
iin                      40                272          143 to vdd, 28-30 to each of md and ml
ml0, ml1, ml2            33                52.6-54.5    28-30 to iin
md                       33                51.8         30 to iin
=======================  ================  ===========  =========================================

About 8 fF on n moves the period by 1 %. The extracted n is twice the estimate. Most of the
difference is to vss (9 fF), where the n segment runs between two shields under the q
capacitor's plate. It is the same in all three stages to within 0.1 fF, so the stages stay
alike. The capacitance on iin,
ml and md is not charged by the legs.

Results
-------

The own row of ``signoff/ft_ring.toml`` runs ft_ring alone from 9.8 nA (the trim's output at
code 28) with 100 GOhm in parallel, with q0 into ft_schmitt and its clock into a
sky130_fd_sc_hd__inv_1, and prints the frequency over two periods after an .ic start. The extracted
figures are from ``signoff run signoff/ft_ring.toml`` in a clean-clone run of ``.ci/run``, the
schematic ones from ``signoff sim signoff/ft_ring.toml ring_period --schematic``, both with the
re-centred capacitors:

=========  ===========  ==========  ==========  ====================
Corner     Schematic    Extracted   Change      Bounds (kHz)
=========  ===========  ==========  ==========  ====================
tt         8.224 kHz    8.025 kHz   -2.4 %      6.2 to 10.8
ss_cold    6.802 kHz    6.655 kHz   -2.2 %      6.2 to 10.8
ff_hot     10.516 kHz   10.232 kHz  -2.7 %      6.2 to 10.8
=========  ===========  ==========  ==========  ====================

The bounds are the first cut's schematic extremes (6.61 and 10.24 kHz) widened by 5 % on each
side, which is about 40 fF of wiring on each n. ``signoff run signoff/ft_ring.toml`` ends in
SIGNOFF PASS: zero DRC errors in KLayout and Magic, an LVS match in netgen, the row met at the
three corners on the extraction, and the planted fault ``cascode_gate_via`` (a via1 left out of
leg 1's cascode gate) caught by LVS.

The wiring is a larger share of the n capacitance where the MIM is at its low corner, so the
extraction slows ss with res and cap low more than ff with res and cap high. That narrows the
spread that the trim must cover at the passive crossings (see the note on the crossings).
