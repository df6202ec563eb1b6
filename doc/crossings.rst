Crossings
=========

The locked corners (tt, ss_cold and ff_hot) pair slow devices with slow passives and fast devices
with fast passives. The specification's ranges also allow the pairs the other way round, the
skewed processes, and a fast process that is hot at the low supply. Before the corners count as
closed, the shortest bench of each block was run once at those crossings. These runs stay out of
CI, and the cases that CI must keep are rows of ``signoff/crossings.toml``.

The figures below come from ``make crossings`` on the final circuit, with ft_ring simulated from
its C-only extraction and the other blocks as schematics. The runs use the sign-off's own
settings: ``signoff sim`` inlines the kit's corner cards under the same ``.spiceinit`` as the
sign-off runs, and ``benches/crossings_all.toml`` has the same ``[library]``, ``[[cell]]`` and
``[spice]`` as ``signoff/foyertimer.toml``. ``make crossings`` took 5.4 minutes on 8 cores. A
first round on the schematic, before the layout and the two mends below, is summarised at the
end.

How the runs are made
---------------------

``make crossings`` calls ``signoff sim benches/crossings_all.toml BENCH --corner LIST`` four
times, for the short benches at every crossing, the trim reach at the two passive crossings,
start-up at six crossings and char at sf and fs. Each call leaves its log in
``build/crossings/*.log`` and its figures in ``build/crossings/*/spec/values.csv``.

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
where the reference start missed. The short benches also ran at the other supply, because they
cost seconds. The reference start moved by at most 2.6 % between the two supplies and by up to
50 % between 0 and 70 C, so temperature is what sets it.

Reference, oscillator at code 28
--------------------------------

``iref_start`` (settling to within 5 % from the zero-current state, at most 500 us),
``iref_loop`` (phase margin, at least 45 deg) and ``osc`` at code 28 into the
sky130_fd_sc_hd load (edge at most 1.5 ns; frequency and power untrimmed, judged by no row).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Start (us)
     - Iref (nA)
     - Margin (deg)
     - Code 28 (kHz)
     - Edge (ns)
     - Power (nW)
   * - ss_rc_low
     - 234.76
     - 12.58
     - 71.0
     - 10.619
     - 0.122
     - 307.3
   * - ff_rc_high
     - 327.86
     - 8.05
     - 74.8
     - 6.205
     - 0.100
     - 207.0
   * - ss_rc_low_cold
     - 218.49
     - 13.29
     - 69.4
     - 10.585
     - 0.154
     - 262.1
   * - ff_rc_high_hot
     - 413.75
     - 6.75
     - 77.8
     - 5.974
     - 0.092
     - 226.3
   * - sf_nominal
     - 305.12
     - 8.97
     - 73.8
     - 7.648
     - 0.119
     - 233.3
   * - sf_cold
     - 274.77
     - 9.70
     - 72.0
     - 7.714
     - 0.155
     - 201.6
   * - sf_cold_1v98
     - 268.24
     - 9.70
     - 71.9
     - 7.732
     - 0.096
     - 284.4
   * - sf_hot
     - 394.20
     - 7.37
     - 77.0
     - 7.209
     - 0.105
     - 250.3
   * - sf_hot_1v62
     - 397.14
     - 7.37
     - 77.1
     - 7.194
     - 0.149
     - 175.7
   * - fs_nominal
     - 260.57
     - 10.95
     - 72.4
     - 8.353
     - 0.104
     - 264.7
   * - fs_cold
     - 241.41
     - 11.51
     - 70.7
     - 8.262
     - 0.124
     - 224.4
   * - fs_cold_1v98
     - 235.25
     - 11.51
     - 70.6
     - 8.278
     - 0.087
     - 315.5
   * - fs_hot
     - 308.44
     - 9.72
     - 75.1
     - 8.304
     - 0.097
     - 299.7
   * - fs_hot_1v62
     - 312.92
     - 9.72
     - 75.1
     - 8.293
     - 0.130
     - 211.6
   * - ff_hot_1v62
     - 323.32
     - 9.57
     - 74.4
     - 9.871
     - 0.123
     - 225.2

Every figure meets its row. The slowest start is 414 us at ff with res and cap high, hot.

Trim reach
----------

``benches/reach.sp`` runs codes 0 and 63 as two transients from the stage-0-on state of
``benches/osc.sp``, at a fixed maximum step of 0.1 us, and takes each frequency over three whole
periods from the second rising edge. It prints reach_low_pct = 100 (8 - f(code 0)) / 8 and
reach_high_pct = 100 (f(code 63) - 8) / 8.

==========  ==============  ===============  ===============  ===============
Corner      Code 0 (kHz)    Code 63 (kHz)    Below 8 kHz (%)  Above 8 kHz (%)
==========  ==============  ===============  ===============  ===============
ss_rc_low   7.827           14.009           **2.158**        75.1
ff_rc_high  4.583           8.172            42.7             **2.150**
==========  ==============  ===============  ===============  ===============

The smaller reach, 2.15 %, is held against three sigma of the frequency at tt by the goal of
``signoff/crossings.toml``. With the 30-sample sigma of the extracted ring at tt (0.59 % in the
sign-off run of ``signoff/crossings.toml``), that leaves 0.38 %.

Start-up
--------

``startup`` (100 us supply ramp to the first full-swing period within 5 % of the settled one, at
most 2 ms; settled period against a one-stage-on start, 0.95 to 1.05; time until every later
period is within 0.1 %, at most 2 ms).

================  ==============  =============  ==============
Corner            Start-up (ms)   Period ratio   Settled (ms)
================  ==============  =============  ==============
ss_rc_low_cold    0.534           1.0000         0.722
sf_cold           0.668           1.0001         0.926
fs_cold           0.644           1.0000         0.765
sf_hot            0.791           1.0000         1.065
ff_rc_high_hot    0.948           0.9999         1.114
ff_hot_1v62       0.691           1.0000         0.993
================  ==============  =============  ==============

After trim at sf and fs
-----------------------

char at the skewed processes, at 1.8 V and 27 C with the supply and temperature swept by char
itself. The deviation row allows 8 % and the supply row 3 %/V.

==========  =====  ==================  ================  ===============
Corner      Code   After trim (kHz)    Supply (%/V)      Deviation (%)
==========  =====  ==================  ================  ===============
sf_nominal  33     7.989               0.92              **6.02**
fs_nominal  23     7.963               0.58              1.15
==========  =====  ==================  ================  ===============

What missed, and what was mended
--------------------------------

The first round ran on the schematic with estimated wire loads, before ft_ring was drawn.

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
  corner less. With the n capacitors re-centred on the extraction the reaches are 2.16 and
  2.15 %, and the goal is met.
- osc gave no figure at ff_rc_high and ff_rc_high_hot, because its 700 us window ended before the
  fifth rising edge near 6 kHz. The window is now 850 us.

The configuration in CI
-----------------------

``signoff/crossings.toml`` is of kind models with the same ``[library]``, ``[[cell]]`` and
``[spice]`` as ``signoff/foyertimer.toml``, and has rows of its own only.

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
