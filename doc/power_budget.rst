Power budget of the ring and the restorer
=========================================

The ring draws a static current through its mirror diode and two of its three legs (one charging
its trigger node, one sunk by its reset device) and, at each flip, the charge that takes q, qb and
n of the flipping and the reset stage to their new levels. The restorer draws almost nothing
between edges and most of its power at the edges of q0. We budget both blocks from the loads of
the macro's flat extracted netlist, check the budget against the power bench's split by block,
and list the levers on q and qb with what each could save at 8 kHz and at 32.768 kHz.

How the budget is made
----------------------

``make power_budget`` runs the power bench at tt (``signoff sim signoff/foyertimer.toml power
--corner tt``) and then ``scripts/power_budget.py`` on its folder and on
``build/pex/foyertimer.spice``. The script takes:

- every capacitance on a switched node of the netlist: wiring capacitors, the MIM capacitors
  (2 fF/um2 with each side grown by 0.15 um, the nominal card) and the gate or junction of each
  MOSFET terminal. A coupling capacitor between two switched nodes counts on both.
- the charge of each device terminal from the kit's own model. Each distinct terminal is swept
  from 0 to VDD in one ngspice run, its other terminals at the rail its channel returns to and
  its gate off, and cgg (or cdd with capbd, css with capbs) is integrated along the node's swing.
- the standard-cell load on clk, 2.302 fF (sky130_fd_sc_hd__inv_1 pin A, tt Liberty).
- the static currents from the power bench: ft_iref's and ft_trim's block figures, and the
  ring's and restorer's quiet currents between flips, read from the block copy's supply current
  that the deck writes to ``power_blocks.txt``. The ring's quiet current is the diode and two
  legs, so Ileg is a third of it.

Each of q, qb, the restorer's inner nodes and clk takes C·VDD from the supply once a period. A
trigger node takes from its thyristor only the charge above its ramp, C·VDD minus Ileg·T/3,
because the leg's own current carries the ramp. The same charge balance gives the trip voltage,
0.492 V, which agrees with the level where n leaves its ramp in the power transient (about
0.48 V, seen in a rerun that saved n0).

What the loads leave of a block's figure is drawn at the flips beyond the switched charge. The
script takes it from the bench's current (the block's charge over the window less its quiet
current and its switched charge), and splits the ring's part by device in a rerun of the power
deck with a 0 V source in the supply side of each switching PMOS of the block copy's ring.

Budget at 8 kHz
---------------

Power run at tt (1.8 V, 27 C, code 28) on commit 94ef523, the block copy at 8.016 kHz; loads of
the macro's extraction from ``make build layout extract`` on the same commit, whose layout is
that of 3f4d133.

.. list-table::
   :header-rows: 1
   :widths: 40 16 18 14

   * - Ring (ft_ring)
     - C (fF)
     - Charge a period (fC)
     - Power (nW)
   * - Legs and diode, static (29.65 nA)
     -
     - 3699
     - 53.37
   * - q, three nodes
     - 1815
     - 3268
     - 47.15
   * - Schmitt input on q0
     - 37.3
     - 67
     - 0.97
   * - qb, three nodes
     - 153
     - 276
     - 3.98
   * - n above the trip, three nodes (C over a full swing)
     - 2870
     - 3932
     - 56.74
   * - Thyristor sources above the trip
     - 5.4
     - 7.5
     - 0.11
   * - Loads and static current
     -
     -
     - 162.31
   * - Excess at the flips
     -
     -
     - 25.99
   * - Power bench, ring_nw
     -
     -
     - 188.31

.. list-table::
   :header-rows: 1
   :widths: 40 16 18 14

   * - Restorer (ft_schmitt)
     - C (fF)
     - Charge a period (fC)
     - Power (nW)
   * - Static (0.065 nA)
     -
     - 8.4
     - 0.12
   * - Inner nodes (pm, nm, x, xb1, xb2)
     - 29.7
     - 53.5
     - 0.77
   * - clk with its load
     - 5.2
     - 9.4
     - 0.14
   * - Loads and static current
     -
     -
     - 1.03
   * - Crowbar at q0's edges
     -
     -
     - 3.96
   * - Power bench, schmitt_nw
     -
     -
     - 5.04

The loads and static currents explain 86.2 % of the ring and 20.4 % of the restorer. With the
excess at the flips they leave 0.00 % of the ring and 1.03 % of the restorer unaccounted for, and
the script fails if either is above 2 % or if the netlist's switched charge exceeds what the bench
draws at the flips. Note that the excess comes from the bench's current, so the 2 % closure
checks the accounting and its windows, while the netlist's own prediction is the 86 % and 20 %.
The loads are those of the macro's netlist and the bench's figures those of the block copy, whose
sum lies within 0.13 % of the macro's total.

One node of each kind, mean over the three stages and a full swing (fF):

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 12 56

   * - Node
     - MIM
     - Wiring
     - Junctions
     - Gates
   * - q
     - 521.6
     - 44.3
     - 11.7
     - cut-off NMOS 11.4, inverter pair 9.3, thyristor PMOS 4.7, reset PMOS 2.0, and the
       Schmitt trigger's 37.3 on q0 alone
   * - qb
     -
     - 35.2
     - 0.6
     - reset NMOS 10.5, cut-off PMOS 4.7
   * - n
     - 684.1
     - 16.1
     - 6.3
     - trip NMOS 250.1

The charge that does not scale with C_N and C_Q is therefore about 83 fF on each q, 51 fF on each
qb and 22 fF on each n, with 37 fF more on q0. Wiring is most of it on q and qb: each qb route
runs beside the next (about 10 fF between qb0 and qb1 and between qb1 and qb2), and q and qb
wiring together cost 6.2 nW at 8 kHz, more than all the gate levers below.

Where the excess goes
---------------------

Supply charge a period of the block copy's switching PMOS (three of each), against the switched
charge of the node that each pulls up, from the same power run:

.. list-table::
   :header-rows: 1
   :widths: 30 15 17 15 13

   * - PMOS
     - Drawn (fC)
     - Switched charge (fC)
     - Excess (fC)
     - Excess (nW)
   * - Reset PMOS, pulls up q
     - 4735
     - 3335
     - 1400
     - 20.20
   * - Cut-off PMOS, feeds n through the thyristor PMOS
     - 4272
     - 3940
     - 332
     - 4.80
   * - Inverter PMOS, pulls up qb
     - 341
     - 276
     - 65
     - 0.94

The three add up to the ring's excess within 0.03 % of ring_nw.

- The reset PMOS draws about 470 fC a flip more than q needs. In the ring current around a flip
  (an exploratory rerun of the deck saving q0, n0 and the ring current) the ring draws up to
  50 uA while q0 is still within 0.3 V of ground, so most of it flows through the trip NMOS and
  cut-off NMOS of the stage being reset, which still conduct while the predecessor's q falls.
  We call it the reset race.
- The cut-off PMOS draws its 110 fC a flip at the flip, while n rises, and not at reset. Most
  likely it is the trip NMOS's gate charge as q falls under it, which the sweep misses because it
  holds the drain still.
- The inverter's 22 fC a flip is its crowbar.
- The restorer draws 226 fC at each rise of q0 and 111 fC at each fall, each with about 30 fC of
  switched charge, so its crowbar is mostly at the rise.

Levers on q and qb
------------------

The gate levers are the change of the gates' charge over a full swing on all three stages, at
the sizes given, from the same sweep. At 32.768 kHz the variant flips 4.088 times as often as this
8.016 kHz run with the same fixed gates, so its saving is 4.088 times as large. For the excesses,
the first figure at 32.768 kHz assumes that their charge a flip follows the edge that causes it
(q, whose capacitance falls to 0.362 of today's with C_Q scaled by 1/4.096, or the trip device,
scaled by 1/4.096), and the second that it stays as it is.

.. list-table::
   :header-rows: 1
   :widths: 30 18 12 14 26

   * - Lever
     - Change
     - 8 kHz (nW)
     - 32.768 kHz (nW)
     - Check before use
   * - Reset PMOS gate on q
     - W 0.42 L 1 to L 0.5
     - 0.07
     - 0.30
     - A stronger reset PMOS races harder, so this lever costs more than it saves
   * - Cut-off NMOS gate on q
     - W 4 to W 2, L 0.5
     - 0.44
     - 1.80
     - W/L stays above the trip device's 2.5
   * - Inverter gates on q
     - W 0.42 L 2 to L 1
     - 0.37
     - 1.50
     - More crowbar while q droops before the trip
   * - Cut-off PMOS gate on qb
     - W 2 to W 1, L 0.5
     - 0.18
     - 0.73
     - tflip within its 1 % at ss_cold
   * - Reset NMOS gate on qb
     - W 0.42 L 4 to L 2
     - 0.41
     - 1.68
     - Its leakage from n at ff_hot inside the leak row
   * - Reset race, removed
     - Reset PMOS on only once the cut-off NMOS is off
     - up to 20.20
     - 29.9 to 82.6
     -
   * - Cut-off PMOS excess, removed
     -
     - up to 4.80
     - 4.8 to 19.6
     -
   * - Inverter crowbar, removed
     -
     - up to 0.94
     - 1.4 to 3.8
     -
   * - Restorer with no crowbar
     -
     - up to 3.96
     - 5.9 to 16.2
     - No row of foyertimer may get worse

For the variant, the same netlist with C_N, C_Q and the trip gate scaled by 1/4.096 and every
current and the trip voltage unchanged gives 259.7 nW of loads and static current at 32.768 kHz,
and 301.6 to 381.9 nW with the excesses above. This is a first-order projection from the 8 kHz
netlist, not a run of the variant. The five gate levers together save 1.5 nW at 8 kHz and 6.0 nW
at 32.768 kHz, far short of the 52 to 132 nW that the projection puts above the 250 nW stretch
row. The reset race is the lever that matters, the restorer's crowbar comes next, and the loads
alone already exceed the stretch row by about 10 nW, so the fixed charge on q and qb, its wiring
first, must give some back as well.

Not run
-------

Only tt was run. The lever sizes are estimates from the device sweep and have not been simulated
in the ring, and the variant is not built. The split of the excess into a race and a gate charge
rests on the current waveform of one flip, as described above.
