Design review
=============

The plan was broken by working concrete cases through it: headroom, range, start-up and
stability at the worst corner, the budgets, and the wake counter's sequences. Each row below is
a fault that was shown, what we changed, and the run or test that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The mismatch budget used a PMOS matching constant three times too small. With 40 to 50 um2
       mirror devices the frequency sigma is 3 to 3.7 %, and three sigma exceeds the trim's reach.
     - blocks the design
     - Mirrors sized from 5.856 mV um (PMOS) and 3.356 mV um (NMOS), with the sigma budget cut
       further by the second review below.
     - freq_sigma, goal trim_cover_pct
   * - Vtrip rises by n UT per e-fold of Ileg/C, so a T0 + K/r fit through codes 0 and 63 reads
       about 0.4 % short at code 28.
     - misses a row
     - Two fits: codes 0 and 63 give a first code c, then c - 4 and c + 4 set the fit and the code.
     - char (trim_freq), model_trim
   * - With the trip compression and the flip delay, the trim reaches only 2 to 3.5 % past the
       passive corners, and about 0.5 % at the crossings.
     - misses the coverage goal
     - Sigma budget cut, flip delay held under 1 % of the period, crossings listed.
     - trim_reach_low, trim_reach_high, goal trim_cover_pct, crossings (pending)
   * - The resistor's -2470 ppm/K balances only near Vgs1 = 0.30 V with Vtrip about 0.12 V above
       it. Devices of unequal width shift apart at ss and ff.
     - misses a row
     - Reference device near 0.30 V, trip device of the same width.
     - temp_dev
   * - The thyristor PMOS leaks into the charging node at ff, 70 C and 1.98 V, which makes the
       frequency 6 to 12 % fast when hot.
     - misses a row
     - The PMOS is long, and its leakage share of Ileg is printed.
     - own row leak (char.leak_pct at most 0.5 %)
   * - ngspice drops the resistor's temperature coefficient, so every plain deck runs R up to 11 %
       off silicon.
     - costs margin
     - The reference resistor's length is scaled by xhigh_tc, set by every corner and by char at
       each of its temperatures.
     - tests/test_xhigh_tc.py, startup, iref_start
   * - Mirror gates of 10 to 20 pF slew for 1 to 3 ms at 10 nA.
     - misses a row
     - ft_iref boosts the gate lines during start-up and releases the boost once its current is
       established.
     - startup, iref_start
   * - An 8 kHz synchroniser misses short strobes, an interval lowered below the count waits for
       a wrap, and a binary count read from another clock can tear.
     - loses wake-ups
     - Level inputs, running status, capture on the synchronised rise of en, Gray count.
     - counter_bench (short en and irq_clr pulses, interval changes while running, torn reads)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A ring that powers up in the symmetric mode runs at three times the frequency, and a
       start-up row that compares with its own last period passes it.
     - ships a wrong part
     - The start-up bench ramps every node from zero and compares the ramped ring's period with
       a copy at the same corner and code started with one stage on. A deliberate 4 % smaller
       capacitor in stage 0 leaves the symmetric mode.
     - startup, own row startup_mode
   * - A level irq_clr that acts on the edge of a new match loses that wake-up, and at interval 0
       irq never reads low, so software waits forever.
     - loses wake-ups
     - irq clears once on the synchronised rise of irq_clr, a coincident match keeps it set, and
       an acknowledge output follows the synchronised request.
     - counter_bench (clears on, before and after a match edge, interval 0), fault
       counter_clear_level
   * - running rises one clock before interval is captured, so a write made on seeing it can be
       captured instead, or torn.
     - loses wake-ups
     - running is set by the edge that captures interval.
     - counter_bench, planted slip counter_running_early in tests/test_counter_tb.py
   * - A reload from 7999 to 0 changes three Gray bits at once, so a read from another clock can
       decode to 8191 or 63.
     - wrong reads
     - count_gray is registered, and readers sample until two reads agree.
     - counter_bench (a 33 kHz reader at every reload), planted slip counter_gray_late
   * - The trim reaches about 2 % past the passive corners at either end, while a 1.0 % sigma
       needs 3 %.
     - misses the coverage goal
     - The mirrors are sized for 0.65 % in all. The schematic gives 0.53 % over 30 samples and a
       coverage of 2.9 % beyond three sigma. The reference's boost slews the gate lines, and
       start-up is 0.75 ms at worst.
     - freq_sigma, goal trim_cover_pct, startup

Repairs of the first cut
------------------------

These faults were found by reading the first cut and its runs. Each fix below held in the runs
named.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - char scaled its maximum step with the period (109 to 224 ns), and the period moves by
       about 0.2 % over that range, so the fit points carried unequal errors against the model's
       0.3 %.
     - misses a row
     - One fixed step of 25 ns for every period run. Halving it moves the period by 0.004 %.
     - the study in the note on the maximum time step, char rows
   * - After a 100 us ramp the bias lines take about a millisecond more to bring the period
       within 0.1 %, so a wake counter's first intervals run short.
     - costs margin
     - The startup bench prints settle_ms, and its window is cut from 3 to 2.5 ms.
     - own row startup_settle (at most 2 ms)
   * - The decks and char named the standard-cell SPICE by this machine's install path.
     - breaks elsewhere
     - The library comes from the configurations' [spice] include under $PDK_ROOT, and scripts
       fail when PDK_ROOT is unset.
     - tests/test_char.py, tests/test_xhigh_tc.py
   * - leak_pct probed two devices by schematic instance names, which an extracted ft_ring does
       not keep, so every char row would fail on the layout.
     - misses a row
     - char finds the devices in the simulated netlist by model and terminals, sums parallel
       fingers, and fails loudly where one is missing.
     - own row leak, on the extracted ring; tests/test_char.py with an extracted-form netlist
   * - iref_loop injected one voltage across the gate resistor, which reads the loop gain exactly
       only where the impedance behind the injection is far below the one ahead of it.
     - misreads a row
     - Voltage and current injection combined (Middlebrook's method). The margin read about 2 deg
       lower, and the worst corner stays tt.
     - iref_loop
   * - The locked corners do not bracket the frequency. ss with res and cap low and ff with res and
       cap high left 1.6 and 1.7 % of trim reach on the schematic, against three sigma of 1.66 %.
     - misses the coverage goal
     - The n capacitors were re-centred on the first extraction (18.21 um, stage 0 17.44 um),
       where the fixed wiring also narrows the passive spread, and again on the macro's
       extraction (18.06 um, stage 0 17.295 um).
     - signoff/crossings.toml rows cross_reach_low and cross_reach_high, goal cross_cover_pct
   * - ft_iref settled in 540 to 572 us from its zero-current state at sf and 70 C and at ff,
       70 C with res and cap high, against 500 us.
     - misses a row
     - The PMOS mirror devices of ft_iref are L 16 instead of L 20 with the same widths.
     - signoff/crossings.toml row cross_iref_start
   * - At sf the frequency after trim fell 8.25 % at 70 C and 1.62 V on the extracted ring, against
       8 %. Every corner ran slow when hot, so the trip's offset above Vgs1 over-compensated the
       resistor.
     - misses a row
     - xmn1 has three fingers instead of four, and the reference resistor is 4 % longer.
     - signoff/crossings.toml row cross_temp_dev, temp_dev

Review of the remaining plan
----------------------------

The layout, model and logic parts of the plan were reviewed against the built first cut. Five
faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model's row away from the trim point, counted over the end codes, fails by
       construction. T0 + K/r fitted over eight codes reads 3.3 % long at code 63 at ff_hot.
     - misses a row
     - model_else counts only the supply and temperature points at the chosen code. The end-code
       errors are printed unjudged, and the datasheet states the model's code range.
     - model_else, char's unjudged model_err_code0_pct and model_err_code63_pct, the datasheet's
       trim curve
   * - A re-centre on the schematic is undone by routing on the n nodes, where 4 fF moves the
       period 0.5 %.
     - misses the coverage goal
     - Each leg's cascode sits beside its stage, so the long route carries ml. The re-centre was
       made on the first extraction.
     - the note on the ft_ring layout, signoff/crossings.toml reach rows and goal
   * - A configuration of the crossings cannot hold coverage against a sigma that it does not
       measure, because a goal sees only its own run.
     - misses the coverage goal
     - signoff/crossings.toml has a tt corner for one 30-sample sigma row, the two-code reach
       bench at the crossing corners, and its own goal.
     - goal cross_cover_pct
   * - A 50 ns step everywhere doubles osc and startup, and with the extraction and two more
       configurations CI reaches 24 to 34 minutes.
     - costs CI time
     - The fine step runs in char's period runs alone, and the startup window is 2.5 ms.
     - CI's wall time
   * - No fault shows a model figure moving, because a fault reruns only its own row.
     - hides a fault
     - A second fault entry with the trim-leg patch fails trim_freq, where the model's code
       saturates at ss_cold.
     - fault trim_base_leg_60_model (trim_freq at ss_cold, 7.86 kHz at code 63)

Review of the drawn macro
-------------------------

The plan for drawing ft_iref, ft_trim and ft_schmitt and signing off the whole macro was worked
through against the sign-off tool's own help and the project as built. Five faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The planted circuit slips patch only the schematics of ft_trim and ft_iref. Once both are
       drawn, a row either reruns on the unchanged layout and catches nothing, or the patched
       schematic no longer matches the layout and the run fails as a crash.
     - hides a fault
     - Each slip is planted in the layout script and the schematic together, and its entry
       rebuilds with ``make layout extract``, so LVS still matches and the row moves.
     - faults trim_base_leg_60, trim_base_leg_60_model and iref_startup_gate in foyertimer.toml,
       trim_base_leg_60 in ft_trim.toml
   * - The top level's wire loads are ideal capacitors, on which LVS fails, so the macro could
       never match and a crossed pin could never be caught.
     - blocks the macro
     - ``spice/foyertimer.spice`` is connectivity only, and the extraction carries the real
       top-level wiring.
     - lvs of foyertimer_macro.toml, fault trim_pins_crossed
   * - A macro row held within 2 % of the leaves' figures cannot be computed, since one row has
       one bound at every corner, and a macro 1.5 % slower than its leaves would pass it yet miss
       8 kHz at ss_cold.
     - misses a row
     - foyertimer.toml lists the macro itself, so every binding row, char and the model run on
       the whole extracted macro. The leaves keep DRC, LVS and their own rows, and
       foyertimer_macro.toml checks the macro's DRC, flat LVS, LEF, area and clock.
     - every row of foyertimer.toml, foyertimer_macro.toml
   * - An unmerged ft_trim extraction holds over a thousand MOSFETs and would slow every
       transient about five times. The mixed-signal trim search would then be the longest run in
       CI.
     - costs CI time
     - The project's extracted netlist merges identical parallel units as m=N mult=N, so the
       mismatch stays that of N units. The search on the macro runs at 4 MHz with 4 periods
       (2,000 counts) and 8 settling periods from the settled start state, about 12 ms a search
       and under 5 minutes a corner.
     - tests/test_pex_netlist.py (the netlist differs from Magic's only in lengths and merged
       units, and the macro holds at most 140 MOSFET instances), search_cosim, CI's wall time
   * - Benches reach inside ft_iref by schematic names (jitter reads Rref from a device, iref_loop
       injects through an unscaled resistor copy, iref_start sets stack nodes by .ic), which an
       extraction renames or splits, and a resistor copy without xhigh_tc runs 6 to 11 % off
       at the cold and hot corners.
     - misses a row
     - Every net a bench sets or probes is labelled in the layout, jitter reads Rref from a
       scaled copy biased at the reference's own va, and every resistor copy carries xhigh_tc.
     - tests/test_extracted_names.py, tests/test_xhigh_tc.py (Iref at 70 C on the extraction
       against the schematic)

Two lesser findings were taken in as well. Ten straight 434.5 um strips would make ft_iref about
440 um long, so each segment is folded into four strips of 108.6 um joined in metal, all of one
orientation between two dummy strips. Magic's plain ``lef write`` leaves gaps over q0 and the
trigger nodes open to an SoC router, so the LEF is written with ``-hide`` (``make lef``).

Two lesser findings concern the trim search.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A search_freq row of 0.75 % keeps only 0.05 % over half the widest code step (about 0.65 %
       at the ends of the range) and one count, so the row would judge quantisation rather than
       the search.
     - costs margin
     - search_freq is 1 % on the macro, and the exact nearest-code choice is checked against an
       exhaustive scan of the model's codes in the bench around the model.
     - search_freq (search_cosim at tt, ss_cold and ff_hot), search_bench
   * - A full search in the field steps a running clock through codes 32 to c for tens of
       milliseconds, under a wake counter that is still counting.
     - loses wake-ups
     - A tracking mode (track high) moves one code per measurement from the present code until
       the count crosses the target, and keeps the nearer of the last two.
     - search_track_freq and search_track_step (search_cosim at tt from two codes off),
       search_bench (both modes)

Review of the 32.768 kHz variant
--------------------------------

The plan for foyertimer_32k was worked through by hand against the built 8 kHz macro before the
variant was drawn. Four findings were taken in, and a fifth fault was found on the drawn 8 kHz
macro in a 300-sample run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Eight settling periods are 244 us at 32.768 kHz, while the mirror gate lines settle in
       about 180 us, so a trial after a large code step carries part of the old code's period
       into its count and a search can end 2.5 codes off.
     - misses a row
     - The settling is counted in ref_clk cycles from each code change (the settle input, 1 ms).
       The model follows a code step with a first-order response whose time constant is bounded
       from the transistor step (code_step, 170 us at ff_hot). On the transistors the period
       overshoots its new value rather than lagging.
     - search_bench (both targets, with the response and the planted slip search_settle_edges),
       search_freq on foyertimer_32k at tt, ss_cold and ff_hot, search_settle
   * - The second trim fit through c - 4 and c + 4 leaves the code range for a first code below
       4 or above 59, and the 8 kHz macro chose 4 at ff_hot.
     - misses a row
     - The pair is kept 8 codes apart inside 0 to 63, so it is 0 and 8 or 55 and 63 at the ends,
       and char prints the chosen code (trim_code) at each corner of both macros.
     - tests/test_trim_fit.py (first codes 0 to 5 and 58 to 63 at both targets), trim_freq
   * - The jitter stretch is missed by the plan's own scaling, 0.057 % times the square root of
       4.096, and no lever was named.
     - misses a stretch row
     - The .noise result is split by source. The shared bias chain's noise falls off behind the
       mirror gate lines above 1 to 3 kHz, so a shorter period sees less of it, and the variant's
       estimate is 0.079 %. Neither filtering nor a larger Ileg T was taken.
     - jitter on foyertimer_32k (the split prints bias_share_pct and leg_share_pct)
   * - The charge that does not scale (q and qb wiring and gates, n junctions, the restorer's
       input) adds about 30 nW at 32.768 kHz, and the named lever reused nothing that could move.
     - misses a stretch row
     - The budget is taken from the netlist's loads (the power budget note). Gate-size levers on
       q and qb were simulated in the ring and save under 7 nW together. The binding 500 nW is met
       and the 250 nW stretch is not.
     - power and power_blocks on foyertimer_32k, power_stretch (printed)
   * - Sample 197 of a 300-sample osc run started from a false operating point (res_xhigh_po body
       nodes at megavolts), ran for 21 minutes and gave no clock edge.
     - times out CI
     - Every bench solves its operating point by source stepping alone (``.options gminsteps=0
       noopiter``), with no first Newton solve at full supply and no gmin stepping.
     - tests/test_operating_point.py over every deck, sample 197 rerun (8.077 kHz in 13.6 s),
       freq_sigma on both macros
