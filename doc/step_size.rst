Maximum time step of the period runs
====================================

The char command fits the trim from periods at four codes and judges the supply and temperature
rows from nine more, so every period it measures must carry the same error. The period of the
ring converges slowly with the maximum time step of the transient, because the trip is reached
on a slow ramp of the trigger node. char used to scale its step with the expected period (109 to
224 ns), which gave its fit points unequal errors of up to about 0.2 %.

char now runs every period transient with one maximum step of 25 ns. Halving it moves the period
by 0.004 %, well under the 0.02 % that we allow.

Run
---

The periods below are from the schematic with estimated wire loads, at the tt corner (1.8 V,
27 C), code 28, in char's own deck and window (125 us times 1.25, mean of the whole periods from
the first rising edge). The header and netlist are those of a char run at tt::

    signoff sim signoff/foyertimer.toml char --corner tt -j 2 --out build/runs/char_tt_after
    run=build/runs/char_tt_after/spec/char/tt_temp_27_vdd_1.8
    mkdir -p build/step_study
    SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice SIGNOFF_DIR=build/step_study \
        SIGNOFF_RES=typ CHAR_JOBS=1 python3 scripts/step_study.py

.. list-table::
   :header-rows: 1

   * - Maximum step (ns)
     - Period (us)
     - Frequency (kHz)
     - Change from the step above (%)
   * - 200
     - 124.6485
     - 8.02256
     -
   * - 100
     - 124.8449
     - 8.00994
     - +0.1575
   * - 50
     - 124.8759
     - 8.00795
     - +0.0249
   * - 25
     - 124.9076
     - 8.00592
     - +0.0253
   * - 12.5
     - 124.9128
     - 8.00559
     - +0.0042
   * - 6.25
     - 124.9120
     - 8.00564
     - -0.0006
   * - 3.125
     - 124.9102
     - 8.00575
     - -0.0014

Below 25 ns the period stays within 0.004 % of 124.911 us. 50 ns is not enough, because halving
it still moves the period by 0.025 %. We ran this study at tt and code 28 only.

Effect on the char figures
--------------------------

The figures after the change are from ``signoff sim signoff/foyertimer.toml char --corner CORNER
-j 2`` with CHAR_JOBS=2. Those before it at tt are from the same command on the earlier char, and
at ss_cold and ff_hot from the earlier char run by hand on the header and netlist of the later
runs. All are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - trim_freq (kHz)
     - supply_sens (%/V)
     - temp_dev (%)
     - reach_low (%)
     - reach_high (%)
   * - tt, before
     - 28
     - 8.0099
     - 0.536
     - 4.497
     - 25.95
     - 32.02
   * - tt, after
     - 28
     - 8.0066
     - 0.438
     - 4.512
     - 26.17
     - 31.91
   * - ss_cold, before
     - 56
     - 8.0176
     - 0.570
     - 3.725
     - 41.12
     - 5.318
   * - ss_cold, after
     - 56
     - 8.0116
     - 0.577
     - 3.695
     - 41.21
     - 5.244
   * - ff_hot, before
     - 4
     - 8.0158
     - 0.235
     - 5.127
     - 4.343
     - 69.98
   * - ff_hot, after
     - 4
     - 8.0116
     - 0.215
     - 5.159
     - 4.754
     - 69.85

The trim codes did not move. At ff_hot the second fit runs through codes 0 and 8, and code 0 had
been run at 224 ns against 109 ns for code 8. Its T0 went from 16.8 to 12.5 us, in line with the
11.8 to 12.0 us of the other corners.

Cost
----

The code 28 run at 25 ns writes about four times the time points of the old one at 125 ns. The
whole char command at tt (``signoff sim signoff/foyertimer.toml char --corner tt -j 2`` with
CHAR_JOBS=2, on a shared machine) went from 99 s to 284 s of simulator CPU time, and from 54 s to
159 s of wall time. At ss_cold it took 275 s and at ff_hot 241 s of simulator CPU time. CI runs
char at three corners, three transients at a time.

The osc and startup benches keep their maximum step of 0.1 us. Their rows are far coarser than
0.1 %, and the startup figures compare two copies of the ring simulated with the same step.
