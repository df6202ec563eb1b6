Crossings
=========

The locked corners (tt, ss_cold and ff_hot) pair slow devices with slow passives and fast devices
with fast passives. The specification's ranges also allow the pairs the other way round, the
skewed processes, and a fast process that is hot at the low supply. Before the corners count as
closed, the shortest bench of each block was run once at those crossings. These runs stay out of
CI because startup alone takes several minutes a corner. The cases that CI must keep are
rows of ``signoff/crossings.toml``.

Every figure on this page is from the schematic with estimated wire loads, because no block is
drawn yet. The runs use the sign-off's own settings: ``signoff sim`` inlines the kit's corner
cards under the same ``.spiceinit`` as the sign-off runs, and ``benches/crossings_all.toml`` has
the same ``[library]`` and ``[spice]`` as ``signoff/foyertimer.toml``.

How the runs are made
---------------------

``make crossings`` runs ``scripts/crossings.py``, which calls, for each bench,

::

    signoff sim benches/crossings_all.toml BENCH --corner LIST -j 2 --out build/crossings/BENCH

and writes the figures to ``build/crossings/BENCH.csv``. ``python3 scripts/crossings.py osc``
reruns one bench. The script exits with 1 when signoff reports a missed row and with 2 when a
corner gives no figure.

.. list-table:: Benches
   :header-rows: 1
   :widths: 16 30 54

   * - Block
     - Bench
     - Corners
   * - ft_iref
     - iref_start, iref_loop
     - every crossing
   * - ft_trim, ft_ring, ft_schmitt
     - osc at code 28, reach at codes 0 and 63
     - osc at every crossing, reach at ss_rc_low and ff_rc_high
   * - ft_trim, ft_ring
     - char (trim fit and code, then 1.62 to 1.98 V and 0 to 70 C at that code)
     - sf_nominal, fs_nominal, one at a time with CHAR_JOBS=2
   * - whole circuit
     - startup (3 ms, two circuits)
     - ss_rc_low_cold, sf_cold, fs_cold, sf_hot, ff_rc_high_hot, ff_hot_1v62

Corners
-------

Each corner sets ``xhigh_tc`` to the res_xhigh_po card's factor at its temperature and sheet
resistance, as ``xhigh_tc(temp, res)`` in ``scripts/char_measure.py`` computes it, and a test
checks every corner of both configurations against it. The skewed processes keep typical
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
where the reference start missed. The short benches also ran at the other supply, because they
cost seconds. The reference start moved by at most 2.6 % between the two supplies and by up to
50 % between 0 and 70 C, so temperature is what sets it.

Reference
---------

``iref_start`` (settling to within 5 % from the zero-current state, at most 500 us) and
``iref_loop`` (phase margin, at least 45 deg), from ``make crossings``. The first column is the
cell before the mend below (PMOS mirror devices at L 20), run with the same command on a copy of
the tree.

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 18 18

   * - Corner
     - Start, L 20 (us)
     - Start (us)
     - Iref (nA)
     - Margin (deg)
   * - ss_rc_low
     - 312.1
     - 233.4
     - 12.68
     - 69.8
   * - ff_rc_high
     - 439.5
     - 327.6
     - 8.07
     - 73.8
   * - ss_rc_low_cold
     - 287.1
     - 215.8
     - 13.49
     - 68.0
   * - ff_rc_high_hot
     - **572.2**
     - 424.3
     - 6.59
     - 77.4
   * - sf_nominal
     - 405.8
     - 305.2
     - 8.98
     - 72.8
   * - sf_cold
     - 360.2
     - 272.5
     - 9.80
     - 70.8
   * - sf_cold_1v98
     - 354.1
     - 266.2
     - 9.80
     - 70.7
   * - sf_hot
     - **540.0**
     - 405.2
     - 7.18
     - 76.6
   * - sf_hot_1v62
     - **542.9**
     - 408.2
     - 7.17
     - 76.7
   * - fs_nominal
     - 344.3
     - 258.8
     - 11.05
     - 71.2
   * - fs_cold
     - 315.9
     - 238.3
     - 11.68
     - 69.4
   * - fs_cold_1v98
     - 309.7
     - 232.3
     - 11.68
     - 69.3
   * - fs_hot
     - 416.1
     - 311.2
     - 9.65
     - 74.3
   * - fs_hot_1v62
     - 419.7
     - 315.6
     - 9.65
     - 74.4
   * - ff_hot_1v62
     - 437.5
     - 329.8
     - 9.40
     - 73.8

Oscillator at code 28
---------------------

``osc`` at code 28 into the sky130_fd_sc_hd load, from ``make crossings``. The edge row allows
1.5 ns at every corner. Frequency and power here are untrimmed and judged by no row.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Frequency (kHz)
     - Edge (ns)
     - Power (nW)
   * - ss_rc_low
     - 10.681
     - 0.122
     - 301.6
   * - ff_rc_high
     - no figure
     - no figure
     - no figure
   * - ss_rc_low_cold
     - 10.707
     - 0.153
     - 259.1
   * - ff_rc_high_hot
     - no figure
     - no figure
     - no figure
   * - sf_nominal
     - 7.623
     - 0.119
     - 227.6
   * - sf_cold
     - 7.749
     - 0.154
     - 198.6
   * - sf_cold_1v98
     - 7.763
     - 0.096
     - 279.5
   * - sf_hot
     - 7.032
     - 0.105
     - 238.0
   * - sf_hot_1v62
     - 7.021
     - 0.151
     - 167.3
   * - fs_nominal
     - 8.382
     - 0.104
     - 260.3
   * - fs_cold
     - 8.339
     - 0.124
     - 222.3
   * - fs_cold_1v98
     - 8.347
     - 0.086
     - 311.8
   * - fs_hot
     - 8.225
     - 0.097
     - 290.2
   * - fs_hot_1v62
     - 8.216
     - 0.131
     - 205.1
   * - ff_hot_1v62
     - 9.726
     - 0.125
     - 216.0

At ff with res and cap high the ring runs near 6.2 kHz at code 28, and the 700 us window of
``benches/osc.sp`` ends before its fifth rising edge, so that bench gives no figure there. The
output edge at those two corners is not measured by any bench.

Trim reach
----------

``benches/reach.sp`` runs codes 0 and 63 as two transients from the stage-0-on state of
``benches/osc.sp``, at a fixed maximum step of 0.1 us, and takes each frequency over three whole
periods from the second rising edge. It prints reach_low_pct = 100 (8 - f(code 0)) / 8 and
reach_high_pct = 100 (f(code 63) - 8) / 8. Both figures are from ``make crossings`` and from the
``signoff/crossings.toml`` run below, which agree.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Code 0 (kHz)
     - Code 63 (kHz)
     - Below 8 kHz (%)
     - Above 8 kHz (%)
     - Same, L 20 (%)
   * - ss_rc_low
     - 7.870
     - 14.092
     - **1.621**
     - 76.2
     - 1.737
   * - ff_rc_high
     - 4.562
     - 8.135
     - 43.0
     - **1.683**
     - 1.570

The two reaches add up to 3.30 % of 8 kHz, which is what the trim range has left beyond the two
passive crossings. Six sigma of mismatch is 3.31 % (0.552 % at tt), so the range cannot cover both
crossings plus three sigma at any centre. The goal of ``signoff/crossings.toml`` comes to
-0.035 % today. With the L 20 reference it was -0.007 % (sigma 0.526 %).

The layout of ft_ring will move the untrimmed centre. Each 0.1 % slower adds about 0.098 % to the
low reach and takes about 0.102 % off the high one. The best centre for the crossings is 0.03 %
slower than today, with both reaches near 1.65 %. About 4 fF on each n node makes the ring 0.5 %
slower, which would leave 1.18 % above 8 kHz at ff_rc_high (goal -0.48 %). A re-centre to a net
0.3 % slower than today would leave 1.38 % (goal -0.28 %). The centre was not moved here.

Start-up
--------

``startup`` (100 us supply ramp to the first full-swing period within 5 % of the settled one, at
most 2 ms, and the settled period against a one-stage-on start, 0.95 to 1.05), from
``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Start-up (ms)
     - Period ratio
   * - ss_rc_low_cold
     - 0.515
     - 1.0000
   * - sf_cold
     - 0.646
     - 0.9999
   * - fs_cold
     - 0.625
     - 1.0000
   * - sf_hot
     - 0.922
     - 1.0000
   * - ff_rc_high_hot
     - 0.949
     - 1.0001
   * - ff_hot_1v62
     - 0.174
     - 1.0000

Temperature after trim at the skewed processes
----------------------------------------------

The untrimmed frequency of sf moved 9.3 % from 0 to 70 C (7.749 to 7.032 kHz), against 1.4 % for
fs, so the char command bench ran at sf and fs as well, from ``make crossings``. It chooses the code
at 1.8 V and 27 C and sweeps the supply and temperature at that code itself, with xhigh_tc set at
each temperature. Limits are the specification's: 7.88 to 8.12 kHz, 3 %/V and 8 %.

.. list-table::
   :header-rows: 1
   :widths: 20 12 22 22 24

   * - Corner
     - Code
     - After trim (kHz)
     - Supply (%/V)
     - From 27 C (%)
   * - sf_nominal
     - 33
     - 7.969
     - 0.60
     - **8.03**
   * - fs_nominal
     - 23
     - 7.995
     - 0.70
     - 1.83

At sf the frequency at code 33 is 8.106 to 8.121 kHz at 0 C and 7.329 to 7.340 kHz at 70 C over
the supply range, so the worst point is 70 C and 1.62 V (-8.03 %). It misses by 0.03 % and is kept
as the row cross_temp_dev, which stands in ``signoff/pending``.

What missed, and what was mended
--------------------------------

- The reference start missed 500 us at sf_hot (540 us), sf_hot_1v62 (543 us) and ff_rc_high_hot
  (572 us). After its boost the PMOS gate line of ft_iref returns to its operating point at the
  rate of the diode's transconductance, and the reference runs at only 6.6 to 7.2 nA hot. The
  diode, output, feedback and detector devices are now L 16 instead of L 20 with the same widths,
  so every mirror ratio is kept and the gate line is a fifth smaller. These crossings now settle in
  405, 408 and 424 us, and they are kept as the row cross_iref_start.
- At the locked corners the mend moved iref_start from 372, 367 and 435 us to 278, 275 and 327 us
  (tt, ss_cold, ff_hot), and iref_loop from 71.8, 71.8 and 73.5 deg to 72.0, 71.9 and 73.7 deg.
  At tt the frequency at code 28 went from 8.012 to 8.020 kHz, the edge from 0.111 to 0.110 ns and
  the power from 243.9 to 244.4 nW, from ``signoff sim signoff/foyertimer.toml BENCH --corner
  CORNER``. The frequency sigma at tt rose from 0.526 % to 0.552 % (30 samples, fixed seeds).
- The trim range does not cover the passive crossings plus three sigma (goal -0.035 %, above).
  Nothing was changed for it.
- At sf the deviation after trim over temperature is 8.03 % against 8 % (above). Nothing was
  changed for it.
- osc gives no figure at ff_rc_high and ff_rc_high_hot, because its window is too short for a
  ring near 6.2 kHz.

Every other figure met its row.

The configuration in CI
-----------------------

``signoff/crossings.toml`` is of kind models with the same ``[library]`` and ``[spice]`` as
``signoff/foyertimer.toml``, and has rows of its own only.

.. list-table::
   :header-rows: 1
   :widths: 22 30 18 30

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

The goal cross_cover_pct is min(cross_reach_low, cross_reach_high) - 300 cross_sigma, at least 0.
The tt corner serves the sigma row alone, because a goal sees only the figures of its own run.

``signoff run signoff/crossings.toml -j 2`` took 205 s of wall time and ended SIGNOFF OPEN. Its
figures are cross_reach_low 1.621 %, cross_reach_high 1.683 %, cross_sigma 0.00552,
cross_iref_start 405.2 to 424.3 us, cross_temp_dev 8.03 % (missed) and cross_cover_pct -0.035
(missed). The two misses stand in ``signoff/pending``.
