foyertimer datasheet
====================

foyertimer is an 8 kHz sleep-timer oscillator for SKY130 that draws about 250 nW from one 1.62 to
1.98 V supply. It times a radio's duty-cycled wake-ups while the rest of the chip is off. Three
CMOS thyristor stages form a ring. Each stage's trigger node is charged from 0 V by a mirrored
nanoamp current into a MIM capacitor, and the stage flips regeneratively when the node reaches the
thyristor's trip voltage. The current comes from a self-biased Vgs/R reference, so the period
follows R C times a ratio of two NMOS thresholds, and their temperature drifts largely cancel. A
6-bit trim sets the mirror ratio from 0.70 to 1.33, and a Schmitt trigger restores the output edge
for a standard-cell input. A 16-bit wake counter in SystemVerilog, clocked by the oscillator, raises
an interrupt every programmed number of periods.

The IP is delivered as:

- the hard macro foyertimer, 186.2 by 231.7 um (43,143 um2), with every block drawn. ``make
  layout`` writes its GDS (``build/gds/foyertimer.gds``), ``make lef`` its LEF abstract
  (``build/lef/foyertimer.lef``) and ``make extract`` its extracted netlist
  (``build/pex/foyertimer.spice``). The schematics are in ``spice/``, and ``spice/foyertimer.spice``
  gives the connectivity of the top level;
- the wake counter, ``rtl/ft_wake_counter.sv``, placed and routed by the stock OpenROAD flow
  (``flow/``);
- the trim search, ``rtl/ft_trim_search.sv``, which sets the trim code against a reference clock
  on a production tester or re-trims the part in the field against the radio's crystal clock,
  placed and routed by the same flow;
- the hard macro foyertimer_32k, the same macro at 32.768 kHz with the same pins and area
  (section foyertimer_32k);
- a timed real-number model of the oscillator, ``model/ft_osc_model.sv``, for system simulation.

None of the built views is committed. Each is made from the scripts by the make targets above.

Pins
----

Oscillator (foyertimer)

The pins are met2 shapes on the macro's edge, with the macro's lower left corner at (0, 0).

==============  =========  =================================  ==========================================
Pin             Direction  Place (um)                         Description
==============  =========  =================================  ==========================================
vdd             supply     top edge, x 166.42 to 168.42       1.62 to 1.98 V, one domain
vss             supply     top edge, x 183.2 to 185.2         Ground
trim0 to trim5  input      top edge, x 123.06 to 140.56,      Static trim code, trim5 is the MSB, rail
                           3.5 apart                          levels; ratio 0.70 + 0.01 code
clk             output     left edge, y 14.2 to 14.6          Full-swing clock into one sky130_fd_sc_hd
                                                              input
==============  =========  =================================  ==========================================

The LEF abstract obstructs met1 to met5 over the whole macro but the pins, because q0 and the
trigger nodes float while their stages charge and a wire routed over them would couple into the
period.

Wake counter (ft_wake_counter)

================  =========  ====================================================================
Pin               Direction  Description
================  =========  ====================================================================
clk               input      Oscillator clock
rst_n             input      Asynchronous reset, released through a two-stage synchroniser
en                input      Enable level, synchronised. interval is captured on its synchronised
                             rise, and the count is held at zero while it is low
interval[15:0]    input      Wake interval minus one, read only when en rises
running           output     Set on the edge that captures interval; acknowledges en
irq               output     Set when the count reaches interval, which also reloads the count
irq_clr           input      Clear request level, synchronised. irq clears once, on its rise
irq_ack           output     Follows the synchronised irq_clr; rises on the edge that clears irq
overrun           output     A wake-up came while irq was still set; clears with irq
count_gray[15:0]  output     Present count in Gray code, registered
================  =========  ====================================================================

Trim search (ft_trim_search)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  =========  ======================================================================
Pin             Direction  Description
==============  =========  ======================================================================
ref_clk         input      Reference clock, 1 to 32 MHz. The whole block runs on it
rst_n           input      Asynchronous reset, released through two flops on ref_clk
start           input      Level, synchronised. A search starts on its rise, and a rise during a
                           search is ignored
track           input      Static. Low: full search. High: tracking re-trim from the present code
osc_clk         input      foyertimer clk, synchronised by two flops; its rising edges are counted
target[19:0]    input      ref_clk cycles expected in PERIODS oscillator periods at the target
                           frequency, held while a search runs
settle[15:0]    input      ref_clk cycles waited at a new code before its count starts, at least
                           1 ms, held while a search runs
trim[5:0]       output     To the macro's trim pins. The code under test during a search, then
                           the result, held until the next search. RESET_CODE after reset
busy            output     High from the synchronised start rise until the result
done            output     Rises with the result and falls on the next start
error[20:0]     output     Signed count minus target at the result, for the tester's log
==============  =========  ======================================================================

==========  =======  ==================================================================
Parameter   Default  Description
==========  =======  ==================================================================
PERIODS     4        Oscillator periods in one count, 16 for foyertimer_32k
RESET_CODE  28       trim after reset, the centre of the range at tt
==========  =======  ==================================================================


==================  =================  =====================================================
Parameter           Range              Note
==================  =================  =====================================================
Supply              1.62 to 1.98 V     One supply for the oscillator and the counter
Temperature         0 to 70 C
Process corners     tt, ss, ff         ss with resistors and capacitors high, ff with both low
clk load            1 input            One sky130_fd_sc_hd input
Trim code           0 to 63            Static while running
==================  =================  =====================================================

Characteristics
---------------

The figures come from the clean-clone CI run given at the end of this section, unless a row says
otherwise. The source column says what was simulated:

- X: the whole macro from its flat C-only extraction, every block drawn and the top-level wiring
  included, in the project's netlist (the note on the layout, section Extracted netlists);
- B: ft_iref with ft_trim as its load at code 28, each from its own extraction;
- M: the timed model against X;
- L: logic simulation of the RTL in Icarus around the model;
- F: the flow's routed layout, timed with the flow's extracted parasitics;
- C: the trim search's RTL in Icarus driving X in one ngspice run, each corner at its own supply
  and temperature.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The after-trim rows are taken at 1.8 V and
27 C at each process corner, with the code that the model's fit chooses there, and sweep 1.62 to
1.98 V and 0 to 70 C at that code.

.. list-table::
   :header-rows: 1
   :widths: 38 9 9 9 8 18 9

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Frequency before trim, code 28
     -
     - 8.019
     -
     - kHz
     - 7.6 to 8.4 (tt)
     - X
   * - Frequency sigma before trim, 30 mismatch samples
     -
     - 0.60
     -
     - %
     - at most 5
     - X
   * - Trim code chosen by the fit (ff_hot, tt, ss_cold)
     - 4
     - 28
     - 55
     -
     -
     - X, M
   * - Frequency after trim, 1.8 V, 27 C
     - 7.984
     - 8.013
     - 8.013
     - kHz
     - 7.88 to 8.12
     - X
   * - Supply sensitivity after trim, 1.62 to 1.98 V
     - 0.50
     - 0.82
     - 1.02
     - %/V
     - at most 3
     - X
   * - Deviation after trim over 0 to 70 C and 1.62 to 1.98 V
     - 2.48
     - 3.28
     - 3.83
     - %
     - at most 8
     - X
   * - Trim reach below 8 kHz at code 0
     - 4.99
     - 26.1
     - 41.0
     - %
     - at least 0
     - X
   * - Trim reach above 8 kHz at code 63
     - 5.59
     - 32.0
     - 69.4
     - %
     - at least 0
     - X
   * - Trim coverage of the corners plus three sigma (goal)
     - 3.20
     -
     -
     - %
     - at least 0
     - X
   * - Output transition, 10 to 90 %, at the load
     - 0.090
     - 0.107
     - 0.145
     - ns
     - at most 1.5
     - X
   * - Supply power, 1.8 V, 27 C
     -
     - 247.0
     -
     - nW
     - at most 500 (stretch 250)
     - X
   * - Start-up from a 100 us supply ramp
     - 0.646
     - 0.715
     - 0.798
     - ms
     - at most 2
     - X
   * - Every period within 0.1 % (own row)
     - 0.948
     - 0.964
     - 0.964
     - ms
     - at most 2
     - X
   * - Settled period over a one-stage-on start (own row)
     - 1.000
     - 1.000
     - 1.000
     -
     - 0.95 to 1.05
     - X
   * - Reference start from zero current, start-up timer discharged, to 95 %
     - 284
     - 285
     - 330
     - us
     - at most 500
     - B
   * - Reference loop phase margin
     - 73.8
     - 73.8
     - 75.3
     - deg
     - at least 45
     - B
   * - Thyristor PMOS leakage into n, 70 C, 1.98 V (own row)
     - 1.1e-5
     - 2.1e-5
     - 4.1e-5
     - % of Ileg
     - at most 0.5
     - X
   * - Period jitter, rms, estimate from .noise (stretch)
     -
     - 0.057
     -
     - %
     - at most 0.1
     - X
   * - Model period error at the trim point
     - 0.002
     - 0.049
     - 0.049
     - %
     - at most 0.3
     - M
   * - Model period error away from the trim point
     - 0.020
     - 0.103
     - 0.103
     - %
     - at most 2
     - M
   * - Model period error at code 0 (not judged)
     - 0.000
     - 0.408
     - 1.339
     - %
     -
     - M
   * - Model period error at code 63 (not judged)
     - 0.024
     - 0.364
     - 1.794
     - %
     -
     - M
   * - Counter bench failures, checks made
     -
     - 0, 869499
     -
     -
     - 0, at least 100
     - L
   * - Counter outputs unknown after reset
     -
     - 0
     -
     -
     - 0
     - L
   * - Counter setup slack, slow and fast corners, 5 % derate
     - 8.419
     -
     - 9.518
     - ns
     - at least 0
     - F
   * - Counter hold slack, slow and fast corners, 5 % derate
     - 0.179
     -
     - 0.338
     - ns
     - at least 0
     - F
   * - Counter router violations
     -
     - 0
     -
     -
     - 0
     - F
   * - Frequency after the trim search, 4 MHz reference, 4 periods, 1 ms settling
     - 7.970
     - 8.016
     - 8.016
     - kHz
     - 7.92 to 8.08 (own)
     - C
   * - Trim search time, full search
     - 12.26
     - 12.51
     - 12.74
     - ms
     -
     - C

Typ is the tt figure. Min and max are taken over tt, ss_cold and ff_hot, and only tt is run where
min and max are empty. The jitter is estimated from .noise of the whole macro with one stage held
charging, and the leakage share lies below the simulator's current resolution, so only its pass
is meaningful.

The counter bench's checks and the trim search's two rows come from runs at commit ce66331, named
in the sections Wake counter and Trim, because the model and the settling changed after the CI run
below. The counter's flow gave the same figures with its 12.5 us clock.

All other figures are from the clean-clone CI run (``.ci/run``) of commit 7b92b1a, which took
25.9 minutes on 8 cores. Every configuration ended SIGNOFF PASS: ``signoff/foyertimer.toml``
(the rows above, the trim search's own rows and the six planted faults),
``signoff/foyertimer_32k.toml`` (section foyertimer_32k), each macro's own configuration (DRC,
flat LVS, the LEF, the area of 43,143 um2, and the macro at code 28 at 8.02, 6.35 and 9.84 kHz, or
32.79, 26.23 and 39.49 kHz, at tt, ss_cold and ff_hot), the five blocks' own configurations (DRC,
LVS and their rows, listed in the README) and ``signoff/crossings.toml`` (the crossings of process
and passives listed in the README).

Power by block
~~~~~~~~~~~~~~

The macro's extraction is flat, so its blocks share one vdd. The power bench therefore builds the
macro again from its four blocks, each from its own extraction and connected as the top level
connects them, puts an ammeter in each block's vdd and averages over three whole periods of that
copy's own clock (tt, 1.8 V, 27 C, same CI run). The macro's total is taken over its own periods
in the same transient.

=========================  ========  =====================================================
Block                      Power nW  Note
=========================  ========  =====================================================
Reference (ft_iref)        54.1      Its two core branches, and the trim mirror's input
                                     current, which ft_iref sources
Trim mirror (ft_trim)      0.003     Sinks current only, so its output branch is paid in
                                     ft_ring's figure
Ring (ft_ring)             188.2     The three legs and the MIM capacitors' recharge
Restorer (ft_schmitt)      4.9       Schmitt trigger and its buffer
Sum of the blocks          247.1
Macro (X)                  247.0     The blocks' sum lies within 0.05 % of it (own row
                                     power_blocks, at most 1 %)
=========================  ========  =====================================================

The note Power budget of the ring and the restorer explains these figures from the loads of the
macro's netlist, and lists the levers on q and qb at 8 and 32.768 kHz.

Jitter by source
~~~~~~~~~~~~~~~~

The jitter bench's .noise run also writes each device's own output noise. Its post script refers
each to the current into the charging trigger node, weights it with the estimate's window of one
period and prints each source's share of the period jitter squared. The bias chain (ft_iref,
ft_trim and the ring's mirror diode) is common to the three legs. The figures are from the jitter
bench at tt on the extracted macro, on commit 94ef523 (``signoff sim signoff/foyertimer.toml
jitter --corner tt``). The second column puts the same noise through the estimate with the
variant's period (``--period-us 30.5176``), a first look at the variant before its own bench
exists.

=============================================  ==========  ==========
Source, share of the jitter squared (%)        125 us      30.5176 us
=============================================  ==========  ==========
ft_trim mirror                                 53.99       36.15
ft_iref                                        13.17       7.36
Ring's mirror diode                            9.02        6.64
Bias chain in all                              76.17       50.15
Charging leg                                   17.00       35.54
Reference resistor, 4kT/R added at the leg     6.82        14.28
Rest of the charging stage, other devices      0.01        0.03
Of all, from 1/f generators                    2.02        1.08
Period jitter, rms (%)                         0.05656     0.07936
=============================================  ==========  ==========

The bias chain's noise falls off above 1 to 3 kHz behind the mirror gate lines, while the leg's is
white at about 3.6e-14 A/rtHz, so a shorter window raises the jitter by 1.40 rather than by the
square root of 4.096. The resistor's 4kT/R is added white, although in the circuit it passes the
same gate lines, so its share at the shorter window is overstated. Note that the kit's model gives
the leg about 0.64 of the full shot-noise density, the square root of 2 q Ileg, in this band.

foyertimer_32k
--------------

foyertimer_32k is the same oscillator at 32.768 kHz, for an SoC that wants the customary sleep
clock of a real-time counter or a radio's low-frequency clock. It has the same pins in the same
places, the same supply and operating conditions, the same trim law (ratio 0.70 + 0.01 code) and
the same output. ft_iref, ft_trim and ft_schmitt are the 8 kHz macro's cells, and only the ring
differs. ft_ring_32k keeps the leg current and scales both capacitors and the trip device together,
so the trip voltage and the temperature balance stay where they are:

==========================  ==================  ==================
Ring device                 ft_ring (8 kHz)     ft_ring_32k
==========================  ==================  ==================
C_N (cap_mim_m3_1, um)      18.9 by 18.06       8.4 by 7.87
C_Q (cap_mim_m3_1, um)      16 by 16            7.05 by 7.05
Trip NMOS                   W 10, L 4           W 5, L 2
Reset NMOS on n             W 0.42, L 4         W 0.42, L 2
==========================  ==================  ==================

Stage 0's C_N is 4 % short in both rings, so the ring leaves the symmetric mode. The reset NMOS
is shorter because its channel charge, left on n as it turns off, is four times the share of a
stage's charge and sets the supply slope. Both capacitors were set on the macro's extraction, so
that code 28 is the centre of the trim range at tt. The macro is 186.2 by 231.7 um (43,143 um2),
the 8 kHz macro's floor plan with the smaller ring, and ``make layout`` and ``make lef`` write
``build/gds/foyertimer_32k.gds`` and ``build/lef/foyertimer_32k.lef``.

.. image:: foyertimer_32k_layout.png
   :width: 60%

The figures below come from the same clean-clone CI run of commit 7b92b1a as the section
Characteristics. Every row is met, and the sources are those of the 8 kHz table (X, M, C). The after-trim rows are taken
at 1.8 V and 27 C at each process corner with the code that the fit chooses there (28 at tt, 55 at
ss_cold and 5 at ff_hot), and sweep 1.62 to 1.98 V and 0 to 70 C at that code.

.. list-table::
   :header-rows: 1
   :widths: 38 9 9 9 8 18 9

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Frequency before trim, code 28
     -
     - 32.79
     -
     - kHz
     - 31.13 to 34.41
     - X
   * - Frequency before trim, code 28, at each corner's supply and temperature
     - 26.23
     - 32.79
     - 39.49
     - kHz
     -
     - X
   * - Frequency sigma over mean, 30 mismatch samples
     -
     - 0.58
     -
     - %
     - at most 5
     - X
   * - Frequency after trim
     - 32.782
     - 32.782
     - 32.865
     - kHz
     - 32.276 to 33.260
     - X
   * - Supply sensitivity after trim
     - 0.47
     - 0.83
     - 1.20
     - %/V
     - at most 3
     - X
   * - Deviation after trim over 0 to 70 C and supply
     - 3.12
     - 4.05
     - 4.82
     - %
     - at most 8
     - X
   * - Trim reach below 32.768 kHz at code 0
     - 5.95
     - 26.27
     - 40.79
     - %
     - at least 0
     - X
   * - Trim reach above 32.768 kHz at code 63
     - 6.12
     - 31.93
     - 67.95
     - %
     - at least 0
     - X
   * - Trim coverage of the corners plus three sigma (goal)
     -
     - 4.22
     -
     -
     - at least 0
     - X
   * - Model period against transistors at the trim point
     - 0.001
     - 0.038
     - 0.038
     - %
     - at most 0.3
     - M
   * - Model period against transistors, 1.62 or 1.98 V with 0 or 70 C
     - 0.050
     - 0.050
     - 0.072
     - %
     - at most 2
     - M
   * - Output edge, 10 to 90 %, at the load
     - 0.082
     - 0.096
     - 0.131
     - ns
     - at most 1.5
     - X
   * - Total supply power, 1.8 V, 27 C
     -
     - 285.3
     -
     - nW
     - at most 500 (stretch 250, missed)
     - X
   * - Start-up from a 100 us supply ramp
     - 0.582
     - 0.582
     - 0.625
     - ms
     - at most 2
     - X
   * - Time until every period is within 0.1 % (own row)
     - 0.945
     - 0.945
     - 0.976
     - ms
     - at most 2
     - X
   * - Thyristor PMOS leakage into n, 70 C, 1.98 V (own row)
     - 1.1e-5
     - 2.1e-5
     - 4.1e-5
     - % of Ileg
     - at most 0.5
     - X
   * - Period jitter, rms, estimate from .noise (stretch)
     -
     - 0.079
     -
     - %
     - at most 0.1
     - X
   * - Frequency after the trim search, 4 MHz, 16 periods, 1 ms settling
     - 32.710
     - 32.805
     - 32.811
     - kHz
     - 32.440 to 33.096
     - C

The trim search on foyertimer_32k takes target 1,953 (16 periods of 32.768 kHz at 4 MHz) and
settle 4,000. It found code 28 at tt (12.06 ms, count error -2), 55 at ss_cold (12.18 ms, -2) and
9 at ff_hot (11.92 ms, +4), each at its corner's own supply and temperature. The tracking re-trim
is shown on the 8 kHz macro only, because its logic is the same.

Power by block at tt (X for the macro, each block from its own extraction for its share):

==========================  ========  =============================================================
Block                       Power nW  Note
==========================  ========  =============================================================
Reference (ft_iref)         54.1      As in foyertimer
Trim mirror (ft_trim)       0.003     As in foyertimer
Ring (ft_ring_32k)          218.4     The legs, the capacitors' recharge, and the unscaled q, qb and n
                                      loads four times as often
Restorer (ft_schmitt)       13.5      Its crowbar and edges at 32.768 kHz
Sum of the blocks           285.9
Macro (X)                   285.3     The blocks' sum lies within 0.21 % of it (own row power_blocks)
==========================  ========  =============================================================

The 250 nW stretch is missed by 35 nW. About 83 fF on each q and 51 fF on each qb are routes and
gates that do not scale with C_Q (the note Power budget of the ring and the restorer), and the
ring's supply current follows the charge on q and n closely. Smaller gates on q and qb were
simulated on an earlier sizing of ft_ring_32k alone: a W 2 cut-off NMOS saved 4.1 nW and L 1 inverters 2.7 nW, while
a weaker or later reset PMOS cost 0.3 to 7 nW. Together they would leave the stretch about 28 nW
short, so the drawn stage was kept. The jitter stretch is met at 0.079 %. Its split by source
(section Jitter by source) shows the shared bias chain at 50 % of the variance at this period,
against 76 % at 8 kHz, because the gate lines filter its noise above 1 to 3 kHz, so neither a
filter on the bias chain nor a larger Ileg T (about 40 nW more) was taken.

Choosing a macro
~~~~~~~~~~~~~~~~

Both macros have the same pins, area, supply, trim and search, and both meet every row of the
specification at their own frequency.

- foyertimer (8 kHz) draws 247 nW, the lower power, and its jitter estimate is 0.057 %. Use it
  when the wake interval is the only use of the clock.
- foyertimer_32k (32.768 kHz) draws 285 nW. Use it where an RTC, a radio's low-frequency clock or
  a standard 32.768 kHz counter needs that frequency, or where a finer wake-up resolution
  (30.5 us) is needed. The 16-bit wake counter then reaches 2.0 s between wake-ups, against
  8.2 s at 8 kHz.

Pending and unmet
-----------------

No row of the specification or of the trim search is unmet on either extracted macro, and
nothing is pending. Both stretch rows of foyertimer are met: power at 247.0 nW against 250 nW,
and the jitter estimate at 0.057 % against 0.1 %. Of foyertimer_32k's, the jitter estimate is met
at 0.079 % and the power stretch is missed at 285.3 nW (section foyertimer_32k). The jitter is an estimate from .noise with one stage held charging, because ngspice has no
periodic noise analysis and its devices are silent in transient.

Not checked by the sign-off: antenna and density rules on any cell. The crossings outside CI
(``make crossings``) were last run on both macros' extractions, and those in
``signoff/crossings.toml`` run on the macros. The fast Liberty view of the counter stops at 1.95 V,
30 mV below the top supply.

Curves
------

.. image:: freq_supply_temp.png

Frequency after trim against supply at 0, 27 and 70 C, one panel for each process corner, each at
its own trim code (X, char's runs in the CI run of fda05fa).

.. image:: trim_curve.png

Period against trim code at 1.8 V and 27 C (X, ``make trim_curve`` on the circuit of fda05fa),
with the model's T0 + K/r from each corner's second fit in the CI run over it.

.. image:: startup.png

Start-up at tt from a 100 us supply ramp (X, the startup bench at tt on the circuit of fda05fa,
``signoff sim signoff/foyertimer.toml startup --corner tt``).

.. image:: foyertimer_layout.png

The drawn macro: ft_ring along the bottom with ft_schmitt in its lower left corner, ft_iref (the
resistor array at the left and the PMOS columns) and ft_trim (the unit array) above it.

Trim
----

Production trim
~~~~~~~~~~~~~~~

A part is trimmed by ft_trim_search against the tester's reference clock. Connect trim[5:0] to
the macro's trim pins and the macro's clk, after its standard-cell load, to osc_clk. Set target
to the ref_clk cycles in PERIODS periods of the target frequency, and settle to the cycles in
1 ms,

    target = round(f_ref x PERIODS / f_target),    settle = ceil(f_ref x 1 ms),

which are 2,000 and 4,000 at 4 MHz and 4 periods of 8 kHz. foyertimer_32k takes PERIODS 16, so
that its count spans about the same time (1,953 at 4 MHz). Raise start with track low. Each
measurement waits settle cycles from the code change and then counts ref_clk cycles across
PERIODS periods from the next rising edge of osc_clk. A count above target means the period is
long, and the frequency rises with the code, so the bit under test stays set. The search sets
trim5 first and works down to trim0. Successive approximation ends on the code c below the
crossing, up to a whole step off, so c and c + 1 are then both measured and the one whose count
is nearer the target is kept (the lower on a tie). done rises with the result, trim and error hold
until the next start, and the code can be read from trim and written to the part's fuses or
non-volatile memory.

A search makes eight measurements of the settling time, up to a period to align and PERIODS
periods, about 12.5 ms with the defaults at either frequency. The result lies within half a local
code step and one count of the target, at most about 0.65 % at the ends of the range. The count's
resolution is one reference cycle in PERIODS periods (0.05 % at 4 MHz and 4 periods). A stopped
oscillator ends each measurement when a 20-bit timer fills, so a search always ends, on code 63
with the largest error.

The settling is timed by the reference, because the mirror gate lines take the same time to
settle at either frequency. Eight periods, the rule of the first design, are 1 ms at 8 kHz but
only 244 us at 32.768 kHz. The time is sized from a transistor run of the largest code step
(``code_step`` bench, X): the macro is settled at code 0 or 63 and stepped to the other end. The
leg current overshoots its new value and returns to it, so the periods run short after the step
up and long after the step down (after one short period at the start of the step down), and every
period is within one count of the settled one 0.6 to 0.9 ms after the step. The count over 4
periods that starts at the first rising edge 1 ms after the step is within 0.0008 % (tt),
0.0022 % (ss_cold) and 0.0015 % (ff_hot) of the settled period, against one count (0.05 %, own
row search_settle). Eight edges gave 0.004 %, 0.003 % and 0.027 % in the CI run of aa9f8f3. The
runs are ``signoff sim signoff/foyertimer.toml code_step --corner tt``, and the same at ss_cold and
ff_hot, on the circuit of commit 3f4d133.

Field re-trim
~~~~~~~~~~~~~

A radio SoC can run the same logic against its crystal clock, at the present supply and
temperature. With track high, the search measures the present code and steps one code at a time
toward the target until the count crosses it, then keeps the nearer of the last two codes. A wake
counter running on the clock therefore never sees more than one code step at a time, and a part
that has drifted by k codes is re-trimmed in about k + 2 measurements.

Search on the macro
~~~~~~~~~~~~~~~~~~~

The search was run on the whole extracted macro with the RTL in one ngspice run (C: the logic in
Icarus through ngspice's d_cosim, the macro as in X). The reference clock is 4 MHz, with PERIODS 4
(2,000 counts) and settle 4,000 (1 ms). The trim outputs reach the trim pins through bridges with
1 ns edges and 1 kOhm, and osc_clk is taken after the load inverter. Each corner runs at its own
supply and temperature, so ss_cold and ff_hot show a re-trim at 0 C and 70 C. The frequency after
the search is measured on the macro's clk as the search measures it, over 4 periods from the first
rising edge 1 ms after done. The operating point is solved with the trim pins low, so the first
measurement follows a step from code 0 to 32.

========================  ======  =====  =====  =====  ========  =========  ===========
Run                       Supply  Temp   Start  Code   After     Search     Count
                          V       C      code   found  kHz       ms         error
========================  ======  =====  =====  =====  ========  =========  ===========
tt, full search           1.80    27     28     28     8.0157    12.505     -4
ss_cold, full search      1.62    0      28     56     7.9983    12.744     +1
ff_hot, full search       1.98    70     28     7      7.9696    12.255     +8
tt, tracking re-trim      1.80    27     30     28     8.0157    6.403      -4
========================  ======  =====  =====  =====  ========  =========  ===========

Every result lies within 1 % of 8 kHz (own row search_freq), the worst 0.38 % low at ff_hot. The
tracking run moved the code one step at a time (30, 29, 28, 27, then back to 28; own rows
search_track_freq and search_track_step). These figures are from ``signoff sim
signoff/foyertimer.toml search_cosim --corner tt``, and the same at ss_cold and ff_hot, at commit
ce66331. With eight settling edges (CI run of aa9f8f3) the codes were the same, the frequencies
within 0.01 %, and the searches took 0.3 to 0.8 ms less.

A 27 C trim leaves the part up to 3.30 % (tt) and 3.84 % (ff_hot) off over 0 to 70 C and the
supply range (temp_dev). Re-trimmed at 0 C and 1.62 V on an ss part, and at 70 C and 1.98 V on an
ff part, it runs within 0.02 % and 0.38 % of 8 kHz, which is the resolution of the trim itself.

When ngspice takes back a rejected time step, the Icarus side stays ahead by up to 70 ns in these
runs, and the shim prints a time reversal error and goes on. An osc_clk edge then reaches the
logic late by at most that gap, under one 250 ns reference cycle, so a count can be one high or
low. The runs print how often this happened (4 to 7 times a run).

Logic
~~~~~

The self-checking bench (L, ``tb/ft_trim_search_tb.sv``) runs the search around the timed model
over 52 runs at both targets: 8 kHz with PERIODS 4 (2,000 counts at 4 MHz) and 32.768 kHz with
PERIODS 16 (1,953), each with a settle of 1 ms. The corners tt, ss_cold and ff_hot are
characterised from the transistor periods of the trim curve, which for 32.768 kHz are scaled by
30.5176 / 125 until the variant's own curve exists. The runs take mismatch offsets of -1.8, 0
and +1.8 % (three sigma) and offsets that put the target out of reach at either end, supplies and
temperatures at their extremes, reference clocks of 1, 4, 13 and 32 MHz, and both modes, with
tracking started two to five codes off on either side. The model follows every code step with its
step response. Seven runs take a part that sat at code 0 and put its target at code 29.5 or 32.7,
under the model's overshoot and under a lag of 180 us behind the step.

Every result is checked against a scan of the model's 64 codes, and the nearest code must be
found exactly unless two codes lie within two counts of the same distance (13 such ties in 360
searches). Every result within reach must lie within 1 % of the target, and the worst was 0.68 %
at 8 kHz and 0.46 % at 32.768 kHz. Every count must start settle cycles or more after its code
change and lie within one count and 0.05 % of the settled count at its code, and the worst lay
0.018 % beyond one count. The bench also checks that a start during a search is ignored, that
the result holds after done while the temperature moves, that tracking moves one code at a time,
that a reset in the middle of a search leaves no output unknown, and that a stopped oscillator
ends the search on code 63. It made 11073 checks with no failure and no unknown output (``make
search_tb`` at commit ce66331). With a settle of 244 us, eight periods at 32.768 kHz, every run of
the short set in the project's tests fails, and the part at code 29.5 under the lag ends on code
32, 2.2 % off. The planted slips search_bit_wrong_side, which keeps the bit on the wrong side of the
compare, and search_settle_edges, which counts the settling as eight oscillator edges, are caught
by it.

The stock OpenROAD flow on sky130hd (F) places and routes ft_trim_search with ref_clk at 32 MHz,
timed at the counter's slow and fast corners with a 5 % derate: setup slack 7.959 and 9.453 ns,
hold slack 0.134 and 0.105 ns, no router violation, in a 165.4 by 165.4 um die (``signoff sim
signoff/foyertimer.toml search_flow --corner tt`` at commit ce66331). The note on the logic flow has
its settings and constraints.

Model's trim fit
~~~~~~~~~~~~~~~~

The timed model chooses its code by a fit of four period measurements. The period follows
T = T0 + K / r, with r = 0.70 + 0.01 code, closely enough over eight codes to set the trim from
four period measurements at 1.8 V and 27 C:

1. Measure the period at codes 0 and 63. Fit T0 and K through the two points, and take the code
   c that gives the target period (125 us, or 30.5176 us for foyertimer_32k), rounded to the
   nearest code.
2. Measure the period at c - 4 and c + 4. Near either end the pair is moved inward so that it stays
   eight codes apart: a first code from 0 to 4 takes 0 and 8, and one from 59 to 63 takes 55
   and 63.
3. Fit T0 and K again through the second pair, and take the code for the target from that fit,
   rounded and clamped to 0 to 63. This is the trim code.

A first fit alone misses by about 0.4 %, because the trip voltage rises with the logarithm of the
leg current, so the law bends over the whole range. ``model/ft_trim_fit.sv`` holds the fit and
the code choice. Each period should be averaged over 16 or more periods of clk, which brings the
estimated jitter of 0.057 % rms a period under 0.02 %. char prints the chosen code at each corner
as trim_code: 28 (tt), 55 (ss_cold) and 4 (ff_hot).

Start-up and settling
---------------------

From a 100 us supply ramp, ft_iref boosts its mirror gate lines until its current is established.
The boost fires only while its timer capacitor is discharged, as after a supply ramp from 0 V.
From zero current with the timer still charged, the reference fails to start within 500 us and
waits until the timer has leaked below the inverter's threshold.
The ring starts from every node at zero, and leaves that symmetric state because stage 0's
capacitor is 4 % smaller than the others. Full-swing oscillation is reached within 0.80 ms at every
corner. The bias lines then settle for about another 0.2 ms, and the first periods run short. Every
period is within 0.1 % of the settled one after 0.96 ms at worst (own row startup_settle, 2 ms).
A wake counter enabled after 2 ms counts periods within a third of the model's 0.3 % agreement.

Timed model
-----------

``ft_osc_model`` has real inputs vdd and temp, the trim pins, and the output clk. Its period is

    T = (T0 + K / r) (1 + s_v (VDD - 1.8 V)) (1 + s_t (temp - 27 C))

with s_t the cold slope below 27 C and the hot slope above. T0 and K come from the periods at the
second fit's two codes, and the model chooses its code from them as the trim procedure does. The
supply slope is the period change from 1.62 to 1.98 V over the 1.8 V period, at 27 C and the chosen
code. The cold and hot slopes are the changes from 27 C to 0 C and to 70 C, at 1.8 V. The char
bench passes these figures from its own transistor runs at each corner as plusargs, and the
defaults are the tt figures, so that the model runs alone.

The target period is the parameter TARGET_PERIOD_US (125 us, or 30.5176 us for foyertimer_32k) or
the plusarg +target_us, and the model chooses its code for it. At another target the default
periods are the 8 kHz figures scaled to it, until char has run on the variant's extraction.

After a code step the ratio does not jump to the new code's. The transistors' leg current
overshoots its new value and returns to it, and the model follows

    r(t) = r_new + s (r_old - r_new) exp(-t / tau)

from the step, with s = -1 (the whole step as overshoot) and tau = 170.4 us. That pair bounds the
code_step runs above: at ff_hot no shorter time constant keeps the model at least as far off as
the transistors in every period after a step between codes 0 and 63 (111.8 us at tt and 100.5 us
at ss_cold). Once the first period after the step has passed, the transistors' periods decay with
85 to 125 us. The plusargs +step_tau_us and +step_share set other values, and s = +1 lags behind
the step instead. While a step decays, the phase is integrated in slices of a quarter time
constant.

char runs the model in Icarus and compares its timed period with the transistors at the same
points. At the trim point the model must agree within 0.3 %. Away from it, model_err_max_pct is
taken over the four points at 1.62 or 1.98 V and 0 or 70 C, which set no parameter of the model.
The end codes are printed apart and are not judged.

The errors below are model minus transistors over transistors, from the same CI run (M against X).
At ff_hot the chosen code is 4, so the second fit's pair is 0 and 8, and code 0 sets T0 and K.

==========  ====  ==========  ==============  ==============  ==============
Corner      Code  Trim point  Largest of the  Code 0          Code 63
                              four judged     (not judged)    (not judged)
==========  ====  ==========  ==============  ==============  ==============
tt          28    -0.020 %    -0.053 %        +0.330 %        +0.498 %
ss_cold     55    +0.010 %    +0.023 %        +1.206 %        +0.062 %
ff_hot      4     -0.002 %    +0.032 %        0 (fit point)   +1.805 %
==========  ====  ==========  ==============  ==============  ==============

The trim curve above measures nine codes from 0 to 63 at each corner (X, ``make trim_curve``),
and the model holds 2 % over the whole code range at all three corners. The largest error is
+1.81 % at ff_hot, code 63, where the fit through codes 0 and 8 is furthest from its points.
Away from the chosen code the model runs long, because the trip voltage rises with the logarithm
of the leg current and T0 + K / r has no term for it.

The model is valid from 1.62 to 1.98 V and 0 to 70 C. The supply and temperature terms are
linear on each side of 27 C. A change of vdd or temp acts at the next half period, or the next
slice while a step decays, and a change of trim acts at once. An unknown trim bit drives clk
unknown until the trim is known again.

The model's clk toggles every half period, so its duty is 50 %. The macro's clk is low while
stage 0 is on, one third of the period, and high for the other two thirds (66.2 % high at tt, X,
the startup bench's settled copy in the CI run). Only the rising edges are timed: the model
matches the transistors' period from rise to rise, and a design clocked by it must use the
rising edge alone, as the wake counter does.

Wake counter
------------

``ft_wake_counter`` counts clk periods and raises irq every interval + 1 periods. The
always-on domain drives en and irq_clr as levels and holds each until its acknowledge follows,
because an 8 kHz synchroniser misses a short pulse:

1. Write interval, then raise en. running rises on the clk edge that captures interval, about
   three periods later. The next interval may be written once running reads high, and acts only
   after en falls and rises again.
2. On irq, raise irq_clr and hold it until irq_ack is high, then release it. irq clears once,
   on the synchronised rise of irq_clr. A wake-up on that same edge keeps irq set as a new
   wake-up and sets no overrun.
3. overrun is set when a wake-up comes while irq is still set, and clears with irq.
4. To read the count from another clock, read count_gray until two reads agree, then decode.
   A reload or a disable changes several bits at once.

While en is low the count is held at zero. rst_n is asserted at once and released through a
two-stage synchroniser, so the counter starts two clk edges after rst_n rises.

The counter runs on either macro's clock. The longest interval, 65535, gives a wake-up every
65536 periods, 8.19 s at 8 kHz and 2.000 s at 32.768 kHz.

The self-checking bench (L, ``tb/ft_wake_counter_tb.sv``) runs the counter on the model at tt.
It compares every output against its own reference of the rules above at every period, and reads
count_gray from a drifting 33 kHz clock. It covers interval changes while running, en and irq_clr
pulses shorter than one period and held ones, clears on, before and after a wake-up edge,
intervals 0, 1, 9 and 65535, overrun, and rst_n in the middle of an interval. A second counter
on a model of foyertimer_32k runs interval 65535 twice, and each wake-up must come 65536 periods
and 2 s within 1 % after the last (1.9955 s at the model's code 28). It made 869499 checks with
no failure, and no output was unknown after reset (``make counter_tb`` at commit ce66331). The
planted slip counter_clear_level (irq cleared on the level of irq_clr) gave 322 failures, and
nine more slips in the project's tests are all caught.

The stock OpenROAD flow on sky130hd (F, ``flow/``) places and routes the counter in an 87 by 87 um
die at 35 % utilisation, with a 12.5 us clock, below the shortest period of either macro over trim
and corners (74 us, and about 18 us at 32.768 kHz). It is timed at ss, 1.60 V, -40 C and at ff,
1.95 V, -40 C with a 5 % derate: setup slack 8.42 and 9.52 ns, hold slack 0.338 and 0.179 ns, no
router violation (the same at 50 us and at 12.5 us, ``signoff sim signoff/foyertimer.toml
counter_flow --corner tt`` at commit 5d3311a). The note on the counter flow has its settings.
