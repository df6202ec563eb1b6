Crossings
=========

The locked corners (tt, ss_cold and ff_hot) pair slow devices with slow passives and fast devices
with fast passives. The specification's ranges also allow the pairs the other way round, the
skewed processes, and a fast process that is hot at the low supply. Before the corners count as
closed, the shortest bench of each block was run at those crossings on both macros, foyertimer
(8 kHz) and foyertimer_32k (32.768 kHz). These runs stay out of CI, and the cases that CI must keep
are rows of ``signoff/crossings.toml``.

The 8 kHz figures below come from one ``make crossings`` run on the circuits, layouts and decks
of commit 58e5ced, and the 32.768 kHz figures from its four calls for the variant rerun on the
final ring (commit 9883c60), since the variant's ring was resized after 58e5ced. Every whole-circuit bench simulates the
macro from its flat C-only extraction (``make extract``), and iref_start and iref_loop simulate
ft_iref and ft_trim from their own extractions. The runs use the sign-off's own settings:
``signoff sim`` inlines the kit's corner cards under the same ``.spiceinit`` as the sign-off runs,
and ``benches/crossings_all.toml`` and ``benches/crossings_all_32k.toml`` have the same
``[library]``, ``[[cell]]`` and ``[spice]`` as ``signoff/foyertimer.toml`` and
``signoff/foyertimer_32k.toml``. Every figure of that run meets its row. A first round on the
8 kHz schematic, before the layout and the mends below, is summarised at the end.

How the runs are made
---------------------

Both sets include one corner list, ``benches/crossings_corners.toml``, and a test checks that
neither has corners of its own. ``make crossings`` makes eight ``signoff sim`` calls, four for
each macro. They are the short benches at every crossing, the trim reach at the two passive
crossings, start-up at six crossings and char at sf and fs. The reference benches iref_start and
iref_loop run in the 8 kHz set alone, because foyertimer_32k takes the same ft_iref and ft_trim
with the same load on the reference (ft_trim at code 28, its output into a ring diode 0.8 V below
the supply), so they would give the same figures. Each call leaves its log in
``build/crossings/CALL.log``, ending with the call's wall and CPU time, and its figures in
``build/crossings/CALL/spec/values.csv``. A call that misses a row does not stop the others, and
the target fails at the end.

We kept to two cores: ``-j 2`` for the simulation calls, and ``-j 1`` with ``CHAR_JOBS=2`` for
char, which runs its own simulations two at a time. The variant's rerun used ``-j 4`` for
start-up and ``CHAR_JOBS=3`` for char. The machine carried other work at the same
time, about five of its eight cores, so the wall times below are those of a shared machine.
The first ``make crossings`` run took 52.4 minutes in all (3,143 s, with ``make layout extract``
first).

============  ===========================================  ============  =============
Call          Benches and corners                          Wall (s)      CPU (s)
============  ===========================================  ============  =============
short         iref_start, iref_loop, osc at 15 crossings   133           262
reach         reach at 2                                   39            69
startup       startup at 6                                 425           790
char          char at 2                                    310           547
osc_32k       osc at 15 crossings                          119           213
reach_32k     reach at 2                                   78            127
startup_32k   startup at 6                                 999           2,905
char_32k      char at 2                                    246           553
============  ===========================================  ============  =============

The variant's start-up deck costs about 520 s of CPU a corner, four times the 8 kHz one, because
it runs its two macros at reltol 1e-5 over 2.2 ms, about 72 of its periods.

Corners
-------

Each corner sets ``xhigh_tc`` to the res_xhigh_po card's factor at its temperature and sheet
resistance, as ``xhigh_tc(temp, res)`` in ``scripts/char_measure.py`` computes it, and a test
checks every corner of each configuration against it. The skewed processes keep typical
passives.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 18 14

   * - Corner
     - Process
     - Supply (V)
     - Temp (C)
     - Res and cap
     - xhigh_tc
   * - ss_rc_low
     - ss
     - 1.8
     - 27
     - low
     - 0.99537
   * - ff_rc_high
     - ff
     - 1.8
     - 27
     - high
     - 0.99477
   * - ss_rc_low_cold
     - ss
     - 1.62
     - 0
     - low
     - 1.05969
   * - ff_rc_high_hot
     - ff
     - 1.98
     - 70
     - high
     - 0.88757
   * - sf_nominal, fs_nominal
     - sf, fs
     - 1.8
     - 27
     - typical
     - 0.99507
   * - sf_cold, fs_cold
     - sf, fs
     - 1.62
     - 0
     - typical
     - 1.06344
   * - sf_cold_1v98, fs_cold_1v98
     - sf, fs
     - 1.98
     - 0
     - typical
     - 1.06344
   * - sf_hot, fs_hot
     - sf, fs
     - 1.98
     - 70
     - typical
     - 0.89432
   * - sf_hot_1v62, fs_hot_1v62
     - sf, fs
     - 1.62
     - 70
     - typical
     - 0.89432
   * - ff_hot_1v62
     - ff
     - 1.62
     - 70
     - low
     - 0.90107

The passive crossings are taken at 1.8 V and 27 C, where the specification states the trim range,
and again at the end of the range where each is slowest to start. The cold crossings run at
1.62 V, which leaves the least headroom, and the hot ones at 1.98 V, where leakage is highest and
where the reference start once missed. The short benches also ran at the other supply, because
they cost seconds. The reference start moved by at most 2.7 % between the two supplies and by up
to 45 % between 0 and 70 C, so temperature is what sets it.

Reference
---------

``iref_start`` (settling to within 5 % from the zero-current state with the start-up timer
discharged, at most 500 us) and ``iref_loop`` (phase margin, at least 45 deg), on ft_iref and
ft_trim as both macros take them.
The current is the settled output of iref_start.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Corner
     - Start (us)
     - Iref (nA)
     - Margin (deg)
   * - ss_rc_low
     - 239.57
     - 12.50
     - 71.9
   * - ff_rc_high
     - 335.90
     - 7.98
     - 75.5
   * - ss_rc_low_cold
     - 222.67
     - 13.22
     - 70.3
   * - ff_rc_high_hot
     - 426.30
     - 6.65
     - 78.5
   * - sf_nominal
     - 314.01
     - 8.90
     - 74.5
   * - sf_cold
     - 282.06
     - 9.64
     - 72.8
   * - sf_cold_1v98
     - 275.86
     - 9.64
     - 72.7
   * - sf_hot
     - 408.42
     - 7.28
     - 77.6
   * - sf_hot_1v62
     - 410.85
     - 7.27
     - 77.6
   * - fs_nominal
     - 266.21
     - 10.86
     - 73.2
   * - fs_cold
     - 246.18
     - 11.43
     - 71.7
   * - fs_cold_1v98
     - 239.75
     - 11.43
     - 71.6
   * - fs_hot
     - 316.47
     - 9.61
     - 75.9
   * - fs_hot_1v62
     - 321.34
     - 9.61
     - 75.9
   * - ff_hot_1v62
     - 332.74
     - 9.44
     - 75.3

The slowest start is 426 us at ff with res and cap high, hot, and the smallest margin 70.3 deg at
ss with res and cap low, cold.

Oscillator at code 28
---------------------

``osc`` at code 28 into the sky130_fd_sc_hd load (edge at most 1.5 ns; frequency and power
untrimmed, judged by no row), on each macro.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - 8 kHz macro (kHz)
     - Edge (ns)
     - Power (nW)
     - 32.768 kHz macro (kHz)
     - Edge (ns)
     - Power (nW)
   * - ss_rc_low
     - 10.632
     - 0.121
     - 304.7
     - 43.094
     - 0.108
     - 356.7
   * - ff_rc_high
     - 6.196
     - 0.097
     - 204.3
     - 25.498
     - 0.087
     - 235.1
   * - ss_rc_low_cold
     - 10.602
     - 0.143
     - 259.6
     - 43.126
     - 0.131
     - 302.7
   * - ff_rc_high_hot
     - 5.940
     - 0.090
     - 222.9
     - 24.210
     - 0.082
     - 258.1
   * - sf_nominal
     - 7.645
     - 0.114
     - 231.0
     - 31.166
     - 0.103
     - 267.2
   * - sf_cold
     - 7.720
     - 0.139
     - 199.6
     - 31.604
     - 0.130
     - 229.9
   * - sf_cold_1v98
     - 7.740
     - 0.091
     - 281.8
     - 31.675
     - 0.084
     - 327.2
   * - sf_hot
     - 7.182
     - 0.103
     - 247.4
     - 28.983
     - 0.094
     - 288.1
   * - sf_hot_1v62
     - 7.168
     - 0.145
     - 173.4
     - 28.963
     - 0.131
     - 200.7
   * - fs_nominal
     - 8.354
     - 0.102
     - 261.8
     - 34.267
     - 0.093
     - 305.1
   * - fs_cold
     - 8.271
     - 0.119
     - 221.8
     - 34.053
     - 0.107
     - 256.9
   * - fs_cold_1v98
     - 8.294
     - 0.086
     - 312.4
     - 34.130
     - 0.077
     - 364.7
   * - fs_hot
     - 8.284
     - 0.100
     - 295.8
     - 33.709
     - 0.088
     - 347.2
   * - fs_hot_1v62
     - 8.270
     - 0.131
     - 208.8
     - 33.683
     - 0.116
     - 243.2
   * - ff_hot_1v62
     - 9.822
     - 0.122
     - 221.7
     - 39.492
     - 0.108
     - 261.5

The 32.768 kHz macro runs 4.02 to 4.12 times as fast as the 8 kHz one at every crossing.

Trim reach
----------

``benches/reach.sp`` and ``benches/reach_32k.sp`` run codes 0 and 63 as two transients from the
stage-0-on state of the osc decks, at a fixed maximum step of 0.1 us. reach takes each frequency
over three whole periods from the second rising edge, and reach_32k over ten at reltol 1e-5. Each
prints reach_low_pct = 100 (target - f(code 0)) / target and reach_high_pct = 100 (f(code 63) -
target) / target.

===========  ==========  ==============  ===============  ============  ============
Macro        Corner      Code 0 (kHz)    Code 63 (kHz)    Below (%)     Above (%)
===========  ==========  ==============  ===============  ============  ============
8 kHz        ss_rc_low   7.835           14.030           **2.065**     75.38
8 kHz        ff_rc_high  4.575           8.160            42.81         **1.998**
32.768 kHz   ss_rc_low   31.750          56.842           **3.105**     73.47
32.768 kHz   ff_rc_high  18.808          33.592           42.60         **2.513**
===========  ==========  ==============  ===============  ============  ============

Each macro's smaller reach is held against three sigma of its frequency at tt by a goal of
``signoff/crossings.toml``. In the run of that configuration on this commit (below), the
30-sample sigma of the 8 kHz macro was 0.596 %, which leaves cross_cover_pct at 0.21 %. The
32.768 kHz macro's sigma was 0.577 % in the sign-off run of ``signoff/foyertimer_32k.toml`` on
its final ring, which leaves 0.78 %. The variant reaches further than the 8 kHz macro at both
crossings (3.11 against 2.07 % below, 2.51 against 2.00 % above), and its coverage is set by the
fast crossing as well.

Start-up
--------

``startup`` and ``startup_32k`` (100 us supply ramp to the first full-swing period within 5 % of
the settled one, at most 2 ms; settled period against a one-stage-on start, 0.95 to 1.05; time
until every later period is within 0.1 %, at most 2 ms).

================  ==========  =======  =========  ==========  =======  =========
Corner            8 kHz (ms)  Ratio    Settled    32.768 kHz  Ratio    Settled
                                       (ms)       (ms)                 (ms)
================  ==========  =======  =========  ==========  =======  =========
ss_rc_low_cold    0.501       0.9999   0.782      0.235       0.9999   0.756
sf_cold           0.745       1.0000   0.874      0.584       1.0002   0.897
fs_cold           0.598       1.0000   0.838      0.507       1.0000   0.826
sf_hot            0.842       0.9999   1.397      0.772       0.9999   1.423
ff_rc_high_hot    1.022       1.0000   1.189      0.802       0.9999   1.169
ff_hot_1v62       0.166       0.9998   1.035      0.632       1.0000   1.033
================  ==========  =======  =========  ==========  =======  =========

No start-up figure comes near its 2 ms. The latest settling is at sf, hot, on both macros (1.40
and 1.42 ms), because the bias lines take the same absolute time at either frequency.

After trim at sf and fs
-----------------------

char at the skewed processes, at 1.8 V and 27 C with the supply and temperature swept by char
itself (``scripts/char.py``, and for the variant ``--macro foyertimer_32k --target-khz 32.768``).
The deviation row allows 8 % and the supply row 3 %/V. The trim window is 7.88 to 8.12 kHz and
32.276 to 33.260 kHz.

===========  ==========  =====  ================  ============  =============  ==========
Macro        Corner      Code   After trim (kHz)  Supply (%/V)  Deviation (%)  Leak (%)
===========  ==========  =====  ================  ============  =============  ==========
8 kHz        sf_nominal  33     7.987             0.89          **6.39**       5.3e-6
8 kHz        fs_nominal  23     7.964             0.82          1.06           8.3e-5
32.768 kHz   sf_nominal  34     32.854            0.80          **7.21**       5.2e-6
32.768 kHz   fs_nominal  23     32.673            0.78          1.60           8.3e-5
===========  ==========  =====  ================  ============  =============  ==========

The variant is the closer to the deviation limit at sf, 0.82 % above the 8 kHz macro's. Its
supply sensitivity is that of the 8 kHz macro (0.78 to 0.80 %/V against 0.82 to 0.89 %/V), so it
keeps no supply row here.

False operating point in the variant's sigma run
------------------------------------------------

On the ring before its final sizing (commit 58e5ced), mismatch sample 23 of osc_32k at tt gave no
clock in the run of ``signoff/crossings.toml``, and cross_32k_sigma and cross_32k_cover_pct had no
value. The deck reached its operating point by source stepping, as every deck does, but at a false
one: va of ft_iref at 7.68e7 V, nb at -0.84 V and pd at 2.71 V, against 0.316, 0.793 and 0.800 V
in the other samples. The ring never started, and the transient stopped at 41.3 us with a time
step too small in the NMOS whose gate is va. Rerun with ngspice on its own under the sign-off's
``.spiceinit``, it gave the same false point, and with reltol 1e-4 in place of the deck's 1e-5 it
found va at 0.315 V. On the final ring the osc_32k deck, cut to a 10 ns transient, started with
va between 0.25 and 0.35 V in samples 1 to 300 at both reltols, and the sign-off run of
``signoff/foyertimer_32k.toml`` gave all 30 of its samples. The rows of ``signoff/crossings.toml``
stand, and nothing is pending.

What missed on the 8 kHz schematic, and what was mended
-------------------------------------------------------

The first round ran on the 8 kHz schematic with estimated wire loads, before ft_ring was drawn.

- The reference start missed 500 us at sf and 70 C (540 us at 1.98 V, 543 us at 1.62 V) and at ff,
  70 C, 1.98 V with res and cap high (572 us). After its boost the PMOS gate line of ft_iref
  returns to its operating point at the rate of the diode's transconductance, and hot the
  reference runs at only 6.6 to 7.2 nA. The diode, output, feedback and detector devices are now
  L 16 instead of L 20 with the same widths, so every mirror ratio is kept and the gate line is a
  fifth smaller. These crossings are kept as the row cross_iref_start.
- The frequency after trim at sf fell 8.03 % at 70 C and 1.62 V (8.25 % once the ring was
  extracted), against 8 %. Every corner ran slow when hot and barely moved when cold, so the
  trip's offset above Vgs1 over-compensated the resistor. xmn1 of ft_iref has three fingers instead
  of four and the reference resistor is 4 % longer. The case is kept as the row cross_temp_dev.
- The trim reached 1.62 % below 8 kHz at ss_rc_low and 1.68 % above at ff_rc_high, which together
  fall short of six sigma (3.31 %), so no centre could meet the coverage goal. The extraction
  slows the fast crossing more than the slow one, because the fixed wiring on n is a larger share
  of a low-corner MIM, and the smaller temperature compensation makes the ring follow the process
  corner less. With the n capacitors re-centred on the extraction the reaches were 2.16 and
  2.15 %, and the goal was met. The drawn macro needed the n capacitors 0.8 % shorter again
  (Design failures, Trim coverage at the passive crossings, on the macro), which gives the
  reaches above.
- osc gave no figure at ff_rc_high and ff_rc_high_hot, because its 700 us window ended before the
  fifth rising edge near 6 kHz. The window is now 850 us.

The configuration in CI
-----------------------

``signoff/crossings.toml`` is of kind models and lists both macros, each from its flat
extraction, with the blocks of foyertimer.toml and foyertimer_32k.toml. It has rows of its own
only. We kept a crossing as a row where its figure reached about four fifths of its limit or
more, or where a goal needs it. Start-up stays furthest from its limits on both macros (at most
1.02 ms to the first good period and 1.42 ms to settle, against 2 ms) and costs the most, so it
has no row.

.. list-table::
   :header-rows: 1
   :widths: 24 30 16 30

   * - Row
     - Figure
     - Limit
     - Corners
   * - cross_reach_low
     - reach.reach_low_pct
     - at least 0 %
     - ss_rc_low
   * - cross_reach_high
     - reach.reach_high_pct
     - at least 0 %
     - ff_rc_high
   * - cross_sigma
     - osc.freq_khz, sigma/mean of 30 samples
     - at most 0.05
     - tt
   * - cross_iref_start
     - iref_start.settle_us
     - at most 500 us
     - sf_hot, sf_hot_1v62, ff_rc_high_hot
   * - cross_temp_dev
     - char.temp_dev_pct
     - at most 8 %
     - sf_nominal
   * - cross_32k_reach_low
     - reach_32k.reach_low_pct
     - at least 0 %
     - ss_rc_low
   * - cross_32k_reach_high
     - reach_32k.reach_high_pct
     - at least 0 %
     - ff_rc_high
   * - cross_32k_sigma
     - osc_32k.freq_khz, sigma/mean of 30 samples
     - at most 0.05
     - tt
   * - cross_32k_temp_dev
     - char_32k.temp_dev_pct
     - at most 8 %
     - sf_nominal

The goal cross_cover_pct is min(cross_reach_low, cross_reach_high) - 300 cross_sigma, and
cross_32k_cover_pct is the same on the variant's rows, each at least 0. The tt corner serves the
sigma rows alone, because a goal sees only the figures of its own run. A supply row for the
32.768 kHz macro at sf was dropped once its final ring gave 0.80 %/V there. The reference rows are not repeated for the variant, whose ft_iref and ft_trim are
the 8 kHz macro's with the same load.

CPU time of each row's runs, from ``signoff sim signoff/crossings.toml BENCH --corner CORNER -j 1``
on commit db4ee5f (the variant's earlier ring), one call a line. Each includes signoff's own preparation of the netlists, about
3 s a call, and the sigma rows are two samples' time scaled to 30.

=============  ===============  ========  =================================
Bench          Corner           CPU (s)   Rows
=============  ===============  ========  =================================
osc            tt, 30 samples   436       cross_sigma
reach          ss_rc_low        40        cross_reach_low
reach          ff_rc_high       31        cross_reach_high
iref_start     sf_hot           4         cross_iref_start
iref_start     sf_hot_1v62      4         cross_iref_start
iref_start     ff_rc_high_hot   4         cross_iref_start
char           sf_nominal       276       cross_temp_dev
osc_32k        tt, 30 samples   470       cross_32k_sigma
reach_32k      ss_rc_low        82        cross_32k_reach_low
reach_32k      ff_rc_high       55        cross_32k_reach_high
char_32k       sf_nominal       274       cross_32k_temp_dev
=============  ===============  ========  =================================

The rows cost about 1,680 s of CPU, of which the variant adds about 880 s, more than half of it
in its sigma row. ``signoff run signoff/crossings.toml -j 2`` on commit db4ee5f took 698 s wall
and 1,606 s CPU, with char at its default of three simulations at a time, and failed on
cross_32k_sigma and cross_32k_cover_pct alone (the section above). The CI run named in the README
runs it on the final rings.

What was not run
----------------

- iref_start and iref_loop on the 32.768 kHz macro, for the reason above.
- char at the passive crossings and at the other temperature and supply crossings, since char
  sweeps 0 to 70 C and 1.62 to 1.98 V itself from sf_nominal and fs_nominal.
- The trim reach at crossings other than ss_rc_low and ff_rc_high, and start-up at the nine
  crossings left out of its list.
- Mismatch samples at any crossing. The sigma is taken at tt alone, as the specification states it.
- The power, jitter, code_step and search_cosim benches at any crossing.
- A whole ``signoff run`` of ``signoff/foyertimer.toml`` or ``signoff/foyertimer_32k.toml``.
