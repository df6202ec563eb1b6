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

- the analog core, ``spice/foyertimer.spice`` with its four blocks, of which ft_ring is drawn
  (``layout/ft_ring.py``, 181.2 by 78.8 um, 14279 um2);
- the wake counter, ``rtl/ft_wake_counter.sv``, placed and routed by the stock OpenROAD flow
  (``flow/``);
- a timed real-number model of the oscillator, ``model/ft_osc_model.sv``, for system simulation.

Pins
----

Oscillator (foyertimer)

==============  =========  ======================================================================
Pin             Direction  Description
==============  =========  ======================================================================
vdd, vss        supply     1.62 to 1.98 V, one domain
trim5 to trim0  input      Static trim code, trim5 is the MSB, rail levels; ratio 0.70 + 0.01 code
clk             output     Full-swing clock into one sky130_fd_sc_hd input
==============  =========  ======================================================================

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

Operating conditions
--------------------

==================  =================  =====================================================
Parameter           Range              Note
==================  =================  =====================================================
Supply              1.62 to 1.98 V     One supply for the oscillator and the counter
Temperature         0 to 70 C
Process corners     tt, ss, ff         ss with resistors and capacitors high, ff with both low
clk load            one sky130_fd_sc_hd input
Trim code           0 to 63            Static while running
==================  =================  =====================================================

Characteristics
---------------

The figures come from the clean-clone CI run given at the end of this section, unless a row says
otherwise. The source column says what was simulated:

- X: ft_ring from its C-only extraction, with ft_iref, ft_trim and ft_schmitt as schematics with
  junction areas and estimated wire loads;
- M: the timed model against X;
- L: logic simulation of the RTL in Icarus around the model;
- F: the flow's routed layout, timed with the flow's extracted parasitics.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The after-trim rows are taken at 1.8 V and
27 C at each process corner, with the code that the model's fit chooses there, and sweep 1.62 to
1.98 V and 0 to 70 C at that code.

TABLE

Pending and unmet
-----------------

PENDING

Curves
------

.. image:: freq_supply_temp.png

Frequency after trim against supply at 0, 27 and 70 C, one panel for each process corner, each at
its own trim code (X, char runs of the CI run).

.. image:: trim_curve.png

Period against trim code at 1.8 V and 27 C (X, ``make trim_curve``), with the model's T0 + K/r from
each corner's second fit over it.

.. image:: startup.png

Start-up at tt from a 100 us supply ramp (X, ``signoff sim`` of the startup bench).

.. image:: ft_ring_layout.png

The drawn ft_ring.

Trim procedure
--------------

The period follows T = T0 + K / r, with r = 0.70 + 0.01 code, closely enough over eight codes to
set the trim from four period measurements at 1.8 V and 27 C:

1. Measure the period at codes 0 and 63. Fit T0 and K through the two points, and take the code
   c that gives 125 us, rounded to the nearest code.
2. Measure the period at c - 4 and c + 4. Near either end the pair is moved inward so that it stays
   eight codes apart (0 and 8, or 55 and 63).
3. Fit T0 and K again through the second pair, and take the code for 125 us from that fit, rounded
   and clamped to 0 to 63. This is the trim code.

A first fit alone misses by about 0.4 %, because the trip voltage rises with the logarithm of the
leg current, so the law bends over the whole range. ``model/ft_trim_fit.sv`` holds the fit and
the code choice. A tester may measure the period over 16 or more periods of clk, since the period
jitter estimate is under 0.1 %. The codes chosen at the corners were 28 (tt), 55 (ss_cold) and
4 (ff_hot).

Start-up and settling
---------------------

From a 100 us supply ramp, ft_iref boosts its mirror gate lines until its current is established,
and the ring starts with one stage on. Full-swing oscillation is reached within 0.72 ms at every
corner. The bias lines then settle for about another 0.2 ms, and the first periods run short. Every
period is within 0.1 % of the settled one after 0.92 ms at worst (own row startup_settle, 2 ms).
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

char runs the model in Icarus and compares its timed period with the transistors at the same
points. At the trim point the model must agree within 0.3 %. Away from it, model_err_max_pct is
taken over the four points at 1.62 or 1.98 V and 0 or 70 C, which set no parameter of the model.
The end codes are printed apart and are not judged.

MODEL

Wake counter
------------

COUNTER
